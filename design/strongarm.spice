* strongarm: StrongARM latched comparator, pMOS input pair, SR output latch.
* Ports: inp inn (0.45..0.7 V, from peak_det)  clk (0 reset, 1 evaluate)  q (1: inp > inn, held
*        while clk is low)  vdd vss
* sigma_os ~ 2.2 mV um/sqrt(W L) sqrt(2) = 0.7 mV for the input pair (cmp_offset).
.subckt strongarm inp inn clk q vdd vss
XMCP clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; clock inverter: drives tail and reset gates
XMCN clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1      ; clock inverter
XMT tail clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4      ; tail switch: on while clk = 1
XM1 p1 inp tail vdd sg13_lv_pmos w=20u l=1u ng=8          ; input pair: W*L = 20 um^2 for sigma_os ~ 0.7 mV
XM2 p2 inn tail vdd sg13_lv_pmos w=20u l=1u ng=8          ; matched to XM1
XM3 x1 x2 p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; cross-coupled pMOS of the latch
XM4 x2 x1 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1           ; matched to XM3
XM5 x1 x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; cross-coupled nMOS of the latch
XM6 x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; matched to XM5
XMR1 x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; reset x1 low while clk = 0
XMR2 x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; reset x2 low
XMR3 p1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; reset p1 low: input pair off in reset
XMR4 p2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; reset p2 low
XMR5 tail clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; reset tail low: the input pair's channel charge is fixed at once, no slow drift onto the held inputs
* SR latch of NOR gates: x2 = 1 (inp > inn) sets, x1 = 1 resets, both 0 (reset) holds
XMA1 na x1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; NOR(x1, qb) -> qi, series pMOS
XMA2 qi qb na vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; NOR series pMOS
XMA3 qi x1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; NOR pull-down
XMA4 qi qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; NOR pull-down
XMB1 nb x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; NOR(x2, qi) -> qb, series pMOS
XMB2 qb qi nb vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; NOR series pMOS
XMB3 qb x2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; NOR pull-down
XMB4 qb qi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; NOR pull-down
XMOP q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; output inverter: q = not qb, isolates the latch from the load
XMON q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1        ; output inverter
.ends strongarm
