* frac_mirror: DAC current to the two pair tails, 3/6 of it in normal mode (k = 0.5).
* Ports: iin (DAC sink node, ~VDD-0.7 V)  tail1 tail2 (pair sources, >= 0.25 V)
*        normal (0 test, VDD normal)  vdd  vss
* I_tail = (30/N)*I_dac, N = 3 diode units (test) or 6 (normal); unit = MT 60u/0.5u + MC 60u/0.5u x2.
* k = 3/6, not 3/5: at 0.6 the trimmed filter over-cancels the line loss just above the passband
* and can oscillate with port terminations other than 50 ohm; 0.5 keeps the stable-|Gamma| bound
* >= 0.8 at slow_cold for ~3.8 dB IL at slow_hot (limit 5). Test mode (3 units, x10) unchanged.
.subckt frac_mirror iin tail1 tail2 normal vdd vss
* pMOS 1:1 mirror (lower sets the current, upper on the same gate holds its drain)
XMPIA pi0  iin vdd  vdd sg13_lv_pmos w=400u l=1u  ng=8   ; input, lower: 8 units of 50u; W/L 400 keeps VSG ~0.8 V at ss/105 C for the DAC's headroom
XMPIB iin  iin pi0  vdd sg13_lv_pmos w=400u l=0.5u ng=8  ; input, upper (self-cascode diode)
XMPOA po0  iin vdd  vdd sg13_lv_pmos w=400u l=1u  ng=8   ; output, lower: 1:1 with MPIA, interdigitated
XMPOB tgate iin po0 vdd sg13_lv_pmos w=400u l=0.5u ng=8  ; output, upper
* cascode gate line: I_dac/4 into MB at a cascode unit's current density
XMPBA pb   iin vdd vdd sg13_lv_pmos w=100u l=1u  ng=2     ; two mirror units: I_dac/4
XMPBB tcas iin pb  vdd sg13_lv_pmos w=100u l=0.5u ng=2    ; upper, as in the mirror units
XMB   tcas tcas y  vss sg13_lv_nmos w=90u l=0.5u ng=2    ; 3/4 of a test-mode MC: VGS(MB) = VGS(MC)
XMX   y    tcas vss vss sg13_lv_nmos w=20u l=1u ng=2     ; triode: y ~ 0.1 V, the units' inner drain level
* diode units, test mode: 3 always on
XMD0  x0   tgate vss vss sg13_lv_nmos w=180u l=0.5u ng=3 ; 3 units MT: L 0.5 um, Vdsat ~0.1 V
XMCD0 tgate tcas  x0  vss sg13_lv_nmos w=360u l=0.5u ng=6 ; their cascodes (= tail MC)
* normal mode: 3 more units, cascode gates on tcs (k = 3/6)
XMD1  x1   tgate vss vss sg13_lv_nmos w=180u l=0.5u ng=3 ; 3 units MT
XMCD1 tgate tcs   x1  vss sg13_lv_nmos w=360u l=0.5u ng=6 ; their cascodes, switched: no DC in the switch
* tails: 30 units each, interdigitated with the diode units when drawn
XMT1  xt1   tgate vss vss sg13_lv_nmos w=1800u l=0.5u ng=30 ; tail 1: 30 units (~50-150 uA each)
XMC1  tail1 tcas  xt1 vss sg13_lv_nmos w=3600u l=0.5u ng=60 ; cascode: current no longer follows the tail node
XMT2  xt2   tgate vss vss sg13_lv_nmos w=1800u l=0.5u ng=30 ; tail 2: as tail 1, own draw
XMC2  tail2 tcas  xt2 vss sg13_lv_nmos w=3600u l=0.5u ng=60 ; cascode
* tcs = tcas in normal mode, vss in test mode
XMIP  nb   normal vdd vdd sg13_lv_pmos w=1u l=0.13u      ; inverter: normal_b
XMIN  nb   normal vss vss sg13_lv_nmos w=0.5u l=0.13u    ; inverter
XMTN  tcas normal tcs vss sg13_lv_nmos w=2u l=0.13u      ; pass gate, nMOS half
XMTP  tcas nb     tcs vdd sg13_lv_pmos w=4u l=0.13u      ; pass gate, pMOS half: VSG ~0.6 V when on
XMTO  tcs  nb     vss vss sg13_lv_nmos w=1u l=0.13u      ; test mode: normal-mode cascodes off
.ends frac_mirror
