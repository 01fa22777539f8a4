bias_dc: bias chain DC transfer, tail current against code in test and normal mode (review R3)
* The chain (cgm_ref, dac, frac_mirror, two tail arrays) loaded by the pairs themselves, each with
* both drains at VDD (the DC state of the resonators' centre-tap feed): a stand-in for the
* resonator, which carries no DC drop. Code bits come from a swept code voltage
* through a bench-side bit decoder, and reach the chain with the mode through 200 ohm.
* Prints the tail current at codes 0, 14, 31 in both modes, monotonic (1/0), and ratio_err_pct:
* the worst |I_tail/(2*(N_tail/N_mode)*I_u*(P_mode + code)) - 1| over all 64 points, with I_u taken
* from the test-mode code-0 point (the pMOS mirror's 2; N_tail/N_t = 30/3 with the DAC's pedestal
* P_t = 11 in test mode, N_tail/N_n = 30/7 with P_n = 15 in normal mode).
.include ../design/sikar_bias.spice
.include ../design/pair.spice

vdd   vdd   0 {vdd}
vld1  vl1   0 {vdd}                     ; pair 1 supply: its current is tail 1's
vld2  vl2   0 {vdd}                     ; pair 2 supply
Xp1   vl1 vl1 tail1 0 pair              ; load: pair 1, drains and gates at VDD
Xp2   vl2 vl2 tail2 0 pair              ; load: pair 2
Xb    tail1 tail2 b0 b1 b2 b3 b4 nrm qch vdd 0 sikar_bias
vcode code 0 0                          ; code, swept 0..31
vmode mode 0 0                          ; mode, swept: 0 test, 1 normal
Bnm   snm  0 V = {vdd}*v(mode)
vqc   sqc  0 0                          ; quench off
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
rnm snm nrm 200
rqc sqc qch 200
.save i(vld1) i(vld2) i(vdd)

.control
dc vcode 0 31 1 vmode 0 1 1
let it1 = -i(vld1)
let it2 = -i(vld2)
let ich = -i(vdd)
let c = vector(32)
let t1 = it1[0,31]
let n1 = it1[32,63]
let t2 = it2[0,31]
let n2 = it2[32,63]
let iu = t1[0]/(20*11)
let e1 = abs(t1/(20*iu*(11+c)) - 1)
let e2 = abs(t2/(20*iu*(11+c)) - 1)
let e3 = abs(n1/(60/7*iu*(15+c)) - 1)
let e4 = abs(n2/(60/7*iu*(15+c)) - 1)
let em = vecmax(e1)
let em2 = vecmax(e2)
let em3 = vecmax(e3)
let em4 = vecmax(e4)
let emax = 100*em
if em2 gt em
  let emax = 100*em2
end
if em3*100 gt emax
  let emax = 100*em3
end
if em4*100 gt emax
  let emax = 100*em4
end
let d1 = vecmin(t1[1,31] - t1[0,30])
let d2 = vecmin(t2[1,31] - t2[0,30])
let d3 = vecmin(n1[1,31] - n1[0,30])
let d4 = vecmin(n2[1,31] - n2[0,30])
let mono = (d1 gt 0) & (d2 gt 0) & (d3 gt 0) & (d4 gt 0)
let a = 1000*t1[0]
echo "itail_test_c0_ma = $&a"
let a = 1000*t1[14]
echo "itail_test_c14_ma = $&a"
let a = 1000*t1[31]
echo "itail_test_c31_ma = $&a"
let a = 1000*n1[0]
echo "itail_norm_c0_ma = $&a"
let a = 1000*n1[14]
echo "itail_norm_c14_ma = $&a"
let a = 1000*n1[31]
echo "itail_norm_c31_ma = $&a"
let a = 1000*ich[14]
echo "ichain_test_c14_ma = $&a"
let a = 1000*ich[46]
echo "ichain_norm_c14_ma = $&a"
let a = 1e6*iu
echo "iu_ua = $&a"
echo "monotonic = $&mono"
echo "ratio_err_pct = $&emax"
.endc
.end
