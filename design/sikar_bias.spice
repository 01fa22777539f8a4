* sikar_bias: bias chain cgm_ref -> dac -> frac_mirror (with the tails), and the quench switches.
* Ports: tail1 tail2 (pair sources)  b0..b4 (DAC code, b0 LSB)  normal  quench (VDD: pairs off)  vdd vss
* I_tail = 20*I_u*(11 + code) in test mode, (60/7)*I_u*(15 + code) in normal mode (I_u ~5.7 uA at tt).
.include cgm_ref.spice
.include dac.spice
.include frac_mirror.spice

.subckt sikar_bias tail1 tail2 b0 b1 b2 b3 b4 normal quench vdd vss
Xref  nbias vdd vss cgm_ref                                 ; I_u reference
Xdac  idac nbias b0 b1 b2 b3 b4 normal vss dac              ; I_u*(11 + code), I_u*(15 + code) in normal mode
Xfm   idac tail1 tail2 normal vdd vss frac_mirror           ; x20 (test) or x60/7 (normal) into each tail
* quench: pMOS switches lift both tail nodes, which cuts the pairs off while the tails keep
* sinking: the gate lines never move, so a trial starts at its code's current
XMQI  qb quench vss vss sg13_lv_nmos w=2u l=0.13u           ; quench inverter, nMOS
XMQIP qb quench vdd vdd sg13_lv_pmos w=4u l=0.13u           ; quench inverter, pMOS: 0.1 ns edges into ~100 fF
XMQ1 tail1 qb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8       ; steers up to 6 mA at VSD ~0.3 V
XMQ2 tail2 qb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8       ; as XMQ1
.ends sikar_bias
