dac_lin: DAC transfer, sunk current against code 0..31 (the dac alone)
* nbias comes from 6 uA into a replica of one unit with its cascode share (4u/4u under
* 16u/1u, diode-connected), so the unit current is I_u = 6 uA (cgm_ref sets 5 to 7 uA at the trim
* point). iout is held at 0.5 V (the middle of frac_mirror's pMOS diode range) through 50 ohm; the
* bits come from VDD-level sources through 200 ohm, decoded from a swept code voltage; normal
* (the normal-mode pedestal's switch) from a VDD-level source through 200 ohm, low for the sweep.
* Prints, from the 32 codes in test mode: dnl_lsb, the worst |step/LSB - 1| with LSB =
* (I(31) - I(0))/31; monotonic (1 when every step is positive); inl_lsb, the worst end-point
* deviation; iu_ua, the LSB; ped_lsb, the code-0 current in LSB (11 drawn units); and from the
* same sweep in normal mode, ped_normal_lsb, its code-0 current in the test-mode LSB (15 drawn
* units), and dnl_normal_lsb.
.include ../design/dac.spice

vdd   vdd 0 {vdd}
iref  vdd nbias 6u                      ; bench reference current
XR1   mr    nbias 0  0 sg13_lv_nmos w=4u  l=4u   ; replica unit
XR2   nbias nbias mr 0 sg13_lv_nmos w=16u l=1u   ; replica cascode share, diode
vo    io 0 0.5                          ; iout level
ro    io iout 50
vnm   mode 0 0                          ; normal: 0 (test mode), then 1 (VDD)
Bnm   snm 0 V = {vdd}*v(mode)
rnm   snm nm 200
Xd    iout nbias b0 b1 b2 b3 b4 nm 0 dac
vcode code 0 0                          ; code, swept 0..31
Bb0 sb0 0 V = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
Bb1 sb1 0 V = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
Bb2 sb2 0 V = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
Bb3 sb3 0 V = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
Bb4 sb4 0 V = {vdd}*floor(floor(v(code)+0.5)/16)
rb0 sb0 b0 200
rb1 sb1 b1 200
rb2 sb2 b2 200
rb3 sb3 b3 200
rb4 sb4 b4 200
.save i(vo)

.control
dc vcode 0 31 1
let id = -i(vo)
let st = id[1,31] - id[0,30]
let lsb = (id[31] - id[0])/31
let dnl = vecmax(abs(st/lsb - 1))
let k = vector(32)
let inl = vecmax(abs((id - id[0])/lsb - k))
let mono = vecmin(st) gt 0
let iu = 1e6*lsb
let ped = id[0]/lsb
echo "dnl_lsb = $&dnl"
echo "monotonic = $&mono"
echo "inl_lsb = $&inl"
echo "iu_ua = $&iu"
echo "ped_lsb = $&ped"
alter vnm dc = 1
dc vcode 0 31 1
let idn = -i(vo)
let stn = idn[1,31] - idn[0,30]
let lsbn = (idn[31] - idn[0])/31
let dnln = vecmax(abs(stn/lsbn - 1))
let pedn = idn[0]/dc1.lsb
echo "ped_normal_lsb = $&pedn"
echo "dnl_normal_lsb = $&dnln"
.endc
.end
