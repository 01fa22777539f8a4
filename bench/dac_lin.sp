dac_lin: DAC transfer, sunk current against code 0..31 (the dac alone)
* nbias comes from 10 uA into a replica of one unit with its cascode share (4u/4u under
* 16u/1u, diode-connected), so the unit current is I_u = 10 uA. iout is held at 0.5 V (the
* middle of frac_mirror's pMOS diode range) through 50 ohm; the bits come from VDD-level
* sources through 200 ohm, decoded from a swept code voltage.
* Prints, from the 32 codes: dnl_lsb, the worst |step/LSB - 1| with LSB = (I(31) - I(0))/31;
* monotonic (1 when every step is positive); inl_lsb, the worst end-point deviation; iu_ua,
* the LSB; ped_lsb, the code-0 current in LSB (11 drawn units).
.include ../design/dac.spice

vdd   vdd 0 {vdd}
iref  vdd nbias 10u                     ; bench reference current
XR1   mr    nbias 0  0 sg13_lv_nmos w=4u  l=4u   ; replica unit
XR2   nbias nbias mr 0 sg13_lv_nmos w=16u l=1u   ; replica cascode share, diode
vo    io 0 0.5                          ; iout level
ro    io iout 50
Xd    iout nbias b0 b1 b2 b3 b4 0 dac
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
.endc
.end
