bias_vdd: tail current against supply, code 14 held, both modes (review R8)
* The chain loaded by the two pairs, drains and gates at VDD (the resonators' DC state); VDD swept
* 1.08..1.32 V. Code 14 (01110) and the mode reach the chain from VDD-referred bench sources
* through 200 ohm. Prints the tail current at 1.2 V and itail_vdd_pct: the largest deviation of
* either tail, in either mode, from its value at 1.2 V.
.include ../design/sikar_bias.spice
.include ../design/pair.spice

vdd   vdd   0 1.2
vld1  vdd vl1 0                         ; ammeter: pair 1 current = tail 1
vld2  vdd vl2 0                         ; ammeter: pair 2 current = tail 2
Xp1   vl1 vl1 tail1 0 pair              ; load: pair 1, drains and gates at VDD
Xp2   vl2 vl2 tail2 0 pair              ; load: pair 2
Xb    tail1 tail2 b0 b1 b2 b3 b4 nrm qch vdd 0 sikar_bias
vmode mode 0 0                          ; mode, swept: 0 test, 1 normal
Bnm   snm  0 V = v(vdd)*v(mode)
rb0 0   b0 200                          ; code 14: b0 = 0
rb1 vdd b1 200                          ; b1 = 1
rb2 vdd b2 200                          ; b2 = 1
rb3 vdd b3 200                          ; b3 = 1
rb4 0   b4 200                          ; b4 = 0
rnm snm nrm 200
rqc 0   qch 200                         ; quench off
.save i(vld1) i(vld2)

.control
dc vdd 1.08 1.32 0.02 vmode 0 1 1
* 13 points a mode: index 6 is 1.2 V
let it1 = i(vld1)
let it2 = i(vld2)
let t1 = it1[0,12]
let t2 = it2[0,12]
let n1 = it1[13,25]
let n2 = it2[13,25]
let d1 = vecmax(abs(t1/t1[6] - 1))
let d2 = vecmax(abs(t2/t2[6] - 1))
let d3 = vecmax(abs(n1/n1[6] - 1))
let d4 = vecmax(abs(n2/n2[6] - 1))
let dm = d1
if d2 gt dm
  let dm = d2
end
if d3 gt dm
  let dm = d3
end
if d4 gt dm
  let dm = d4
end
let a = 1000*t1[6]
echo "itail_test_1v2_ma = $&a"
let a = 1000*n1[6]
echo "itail_norm_1v2_ma = $&a"
let a = 100*d1
echo "itail_vdd_test_pct = $&a"
let a = 100*d3
echo "itail_vdd_norm_pct = $&a"
let a = 100*dm
echo "itail_vdd_pct = $&a"
let a = 100*(t1[12]/t1[0] - 1)
echo "itail_test_slope_pct = $&a"
.endc
.end
