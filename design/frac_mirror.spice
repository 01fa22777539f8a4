* frac_mirror: DAC current to the two pair tails, 3/7 of the test-mode gain in normal mode.
* Ports: iin (DAC sink node, ~VDD-0.65 V)  tail1 tail2 (pair sources, >= 0.25 V)
*        normal (0 test, VDD normal)  vdd  vss
* I_tail = 2*(30/N)*I_dac: the pMOS mirror gives 2 x I_dac, N = 3 diode units (test) or 7 (normal);
* unit = MT 60u/0.5u + MC 60u/0.5u x2. With the DAC's normal-mode pedestal (15 units against 11 in
* test mode) the normal-mode fraction is k = (3/7)(15 + code)/(11 + code): 0.49 at tt's code 15,
* near the 3/6 it replaces, which keeps the stable-|Gamma| bound >= 0.8 with the loss within its
* limit; falling with the code, which carries the process (design notes T2, B12). Test mode (3 units,
* x20 of the DAC's current, which is half of what it was: design notes B13) unchanged in its tails.
.subckt frac_mirror iin tail1 tail2 normal vdd vss
* pMOS 1:2 mirror (lower sets the current, upper on the same gate holds its drain). The DAC sinks
* half the current a 1:1 mirror would need: the input's VSG and the DAC units' own Vdsat both fall,
* which gives the DAC its headroom at 1.08 V and 105 C (design notes B10, B13)
XMPIA pi0  iin vdd  vdd sg13_lv_pmos w=400u l=1u  ng=8   ; input, lower: 8 units of 50u; W/L 400 at half the current: VSG ~0.7 V at ss/105 C
XMPIB iin  iin pi0  vdd sg13_lv_pmos w=400u l=0.5u ng=8  ; input, upper (self-cascode diode)
XMPOA po0  iin vdd  vdd sg13_lv_pmos w=800u l=1u  ng=16  ; output, lower: 16 units, 1:2 with MPIA, interdigitated
XMPOB tgate iin po0 vdd sg13_lv_pmos w=800u l=0.5u ng=16 ; output, upper
* cascode gate line: I_dac/2 into MB at a test-mode cascode unit's current density
XMPBA pb   iin vdd vdd sg13_lv_pmos w=200u l=1u  ng=4     ; four mirror units: I_dac/2
XMPBB tcas iin pb  vdd sg13_lv_pmos w=200u l=0.5u ng=4    ; upper, as in the mirror units
XMB   tcas tcas y  vss sg13_lv_nmos w=90u l=0.5u ng=2    ; 3/4 of a test-mode MC: VGS(MB) = VGS(MC)
XMX   y    tcas vss vss sg13_lv_nmos w=20u l=1u ng=2     ; triode: y ~ 0.1 V, the units' inner drain level
* diode units, test mode: 3 always on
XMD0  x0   tgate vss vss sg13_lv_nmos w=180u l=0.5u ng=3 ; 3 units MT: L 0.5 um, Vdsat ~0.1 V
XMCD0 tgate tcas  x0  vss sg13_lv_nmos w=360u l=0.5u ng=6 ; their cascodes (= tail MC)
* normal mode: 4 more units, cascode gates on tcs (3/7 of the test-mode gain)
XMD1  x1   tgate vss vss sg13_lv_nmos w=240u l=0.5u ng=4 ; 4 units MT
XMCD1 tgate tcs   x1  vss sg13_lv_nmos w=480u l=0.5u ng=8 ; their cascodes, switched: no DC in the switch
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
