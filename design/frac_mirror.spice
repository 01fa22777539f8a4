* frac_mirror: turns the DAC's sunk current into the tails' gate line, with the test/normal fraction.
* Ports: iin (node the DAC sinks from, ~VDD-0.7 V)  tgate (tail gate line, ~0.4 V)
*        tcas (tail cascode gate line, ~0.6 V)  normal (0 test / VDD normal)
*        vdd  vss
* pMOS 1:1 mirror (4 + 4 self-cascode units, L = 2 um) sources I_dac into a cascoded nMOS diode array on tgate.
* Tail unit = MT (tgate) + MC (tcas), same sizes as a diode unit MD + MCD, so
*   I_tail = (N_tail/N_t)*I_dac (test, N_t = 5 units)   I_tail = (N_tail/N_n)*I_dac (normal, N_n = 10).
* The cascodes (MC/MCD on tcas) hold every unit's drain at the same ~0.15 V whatever the tail node
* does (sg13_lv gds/Id is 0.2..0.6 /V at any L here): ratio and supply errors fall by gm*ro ~ 20.
* tcas = VGS(MB) + V(y): MB at a tail unit's current density (I_dac/N_t from MPB), MX in triode
* sets V(y) ~ 0.15 V: tail node >= V(y) + Vdsat(MC) ~ 0.25 V (slow_cold, 1.08 V).
* Normal mode switches 5 more diode units in by their cascode gates (TG from tcas; off: to vss):
* the switch carries no DC current, so it adds no ratio error.
* Units in parallel are merged into one device of the summed width (the same mismatch, and far
* fewer devices to simulate); drawn as unit arrays. N_tail: the tail arrays in sikar_bias.
.subckt frac_mirror iin tgate tcas normal vdd vss
* pMOS 1:1 mirror, each side 4 units (interdigitated when drawn) merged here into one self-cascode
* pair (parallel units: one device of the summed width has the same mismatch, sigma ~ 1/sqrt(WL)):
* lower 200u/2u sets the current, upper 200u/0.5u (same gate) holds its drain: the output follows
* VDD - tgate 4x less than a plain 2 um device (4.5 %/V), and the DAC still sees iout >= 0.3 V.
XMPIA pi0  iin vdd  vdd sg13_lv_pmos w=200u l=2u  ng=20  ; input, lower: L 2 um for matching
XMPIB iin  iin pi0  vdd sg13_lv_pmos w=200u l=0.5u ng=20 ; input, upper: self-cascode, diode
XMPOA po0  iin vdd  vdd sg13_lv_pmos w=200u l=2u  ng=20  ; output, lower: 1:1 with MPIA
XMPOB tgate iin po0 vdd sg13_lv_pmos w=200u l=0.5u ng=20 ; output, upper
* cascode bias: I_dac/N_t into MB (a cascode unit's density) over MX (triode)
XMPBA pb    iin vdd vdd sg13_lv_pmos w=40u l=2u  ng=4   ; 40/200 of the input: I_dac/5, a diode unit's test-mode current
XMPBB tcas  iin pb  vdd sg13_lv_pmos w=40u l=0.5u ng=4  ; upper, as in the mirror units
XMB   tcas tcas y   vss sg13_lv_nmos w=40u l=0.5u ng=8 ; = MC: VGS(MB) = VGS(MC) at the unit current
XMX   y    tcas vss vss sg13_lv_nmos w=5u  l=1u ng=1   ; triode: V(y) ~ 0.15 V = the units' inner drain voltage
* diode array, test mode: N_t = 5 units always on (merged: 5 x 20u, 5 x 40u)
XMD0  x0   tgate vss vss sg13_lv_nmos w=100u l=0.5u ng=20 ; 5 diode units: = 5 tail units MT
XMCD0 tgate tcas  x0  vss sg13_lv_nmos w=200u l=0.5u ng=40 ; their cascodes: = 5 tail cascodes MC
* diode array, normal mode: N_n - N_t = 5 more units (N_n = 10: k = N_t/N_n = 0.5 from the pair
* bench, x = 0.9 of the terminated onset current), cascode gates on tcs
XMD1  x1   tgate vss vss sg13_lv_nmos w=100u l=0.5u ng=20 ; 5 normal-mode units: = 5 tail units MT
XMCD1 tgate tcs   x1  vss sg13_lv_nmos w=200u l=0.5u ng=40 ; their cascodes, switched by tcs
* tcs = tcas in normal mode, vss in test mode
XMIP  nb   normal vdd vdd sg13_lv_pmos w=1u l=0.13u    ; inverter: normal_b for the pass gate
XMIN  nb   normal vss vss sg13_lv_nmos w=0.5u l=0.13u  ; inverter
XMTN  tcas normal tcs vss sg13_lv_nmos w=2u l=0.13u    ; pass gate, nMOS half (no DC current)
XMTP  tcas nb     tcs vdd sg13_lv_pmos w=4u l=0.13u    ; pass gate, pMOS half: VSG ~0.6 V when on
XMTO  tcs  nb     vss vss sg13_lv_nmos w=1u l=0.13u    ; test mode: cascodes of the normal-mode units off
* (The trim's quench steers the tail current in sikar_bias: the gate lines here stay settled.)
Cw_tg  tgate vss 50f                                   ; estimated wire load: gate line within the block
Cw_tc  tcas  vss 50f                                   ; estimated wire load
Cw_iin iin   vss 30f                                   ; estimated wire load
.ends frac_mirror
