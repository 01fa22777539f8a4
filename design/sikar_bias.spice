* sikar_bias: the bias chain, cgm_ref -> dac -> frac_mirror -> two tail arrays.
* Ports: tail1 tail2 (tail drains = the pairs' common sources, >= 0.25 V)  b0..b4 (DAC code,
*        0 / VDD, b0 = LSB)  normal (0 test / VDD normal)  quench (VDD: pairs off)  vdd  vss
* I_tail = (N_tail/N_t)*I_u*(11 + code) in test mode, (N_tail/N_n)*I_u*(11 + code) in normal mode;
* N_tail = 85 units a tail, N_t = 5, N_n = 10, I_u ~ 10 uA (set by cgm_ref's R):
* code 14: 4.07 mA (test, the terminated onset at typical), 2.04 mA (normal, k = 0.5) per tail.
* A tail's 85 units (MT 20u/0.5u on tgate, MC 40u/0.5u on tcas) are merged into one device pair of
* the summed width: the same mismatch (sigma ~ 1/sqrt(WL)) as 85 separate units, each tail its own
* draw, and far fewer devices to simulate. Drawn as unit arrays.
.include cgm_ref.spice
.include dac.spice
.include frac_mirror.spice


.subckt sikar_bias tail1 tail2 b0 b1 b2 b3 b4 normal quench vdd vss
Xref  nbias vdd vss cgm_ref                                   ; I_u reference
Xdac  idac nbias b0 b1 b2 b3 b4 vss dac                       ; I_u*(11 + code)
Xfm   idac tgate tcas normal vdd vss frac_mirror              ; pMOS 1:1, diode array
* tails: 85 units each (MT 20u/0.5u: Vdsat ~ 0.1 V at 48 uA a unit; MC 40u/0.5u cascode)
XMT1 x1    tgate vss vss sg13_lv_nmos w=1700u l=0.5u ng=340  ; tail 1: 85 units, L >= 0.5 um
XMC1 tail1 tcas  x1  vss sg13_lv_nmos w=3400u l=0.5u ng=680  ; tail 1 cascode: current no longer follows the tail node
XMT2 x2    tgate vss vss sg13_lv_nmos w=1700u l=0.5u ng=340  ; tail 2: as tail 1, own draw
XMC2 tail2 tcas  x2  vss sg13_lv_nmos w=3400u l=0.5u ng=680  ; tail 2 cascode
* quench: pMOS switches pull both tail nodes to ~0.9 V, which cuts off the pairs (gates ~VDD - 0.06 V)
* while the tails keep sinking their current: the resonators die in < 1 ns, and on release the
* tail node falls back in < 1 ns (4 mA into ~2 pF). The gate lines tgate/tcas (~15 pF) never move,
* so the tails are at their new code's current when the kick comes.
XMQI qb quench vss vss sg13_lv_nmos w=2u l=0.13u            ; quench inverter, nMOS
XMQIP qb quench vdd vdd sg13_lv_pmos w=4u l=0.13u           ; quench inverter, pMOS: ~100 fF load, 0.1 ns edges
XMQ1 tail1 qb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8       ; steers up to 6 mA at VSD ~0.3 V (Ron ~ 50 ohm)
XMQ2 tail2 qb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8       ; as XMQ1, tail 2
Cw_tgate tgate vss 200f                                       ; estimated wire load: gate line to both tail arrays
Cw_tcas  tcas  vss 200f                                       ; estimated wire load: cascode gate line
Cw_t1    tail1 vss 30f                                        ; estimated wire load: tail 1 to pair 1
Cw_t2    tail2 vss 30f                                        ; estimated wire load: tail 2 to pair 2
.ends sikar_bias
