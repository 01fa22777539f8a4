tail_margin: how far each tail node can fall before its current drops 1 % (design review G2)
* The bias chain at a held code, loaded by the two pairs, whose drains are fed from VDD through
* the resonator's DC drop (16 ohm, the choke and half line). Code 24 (11000), the highest
* trim code at 27 C over process plus two codes, reaches the chain with the mode from
* VDD-referred bench sources through 200 ohm. The pairs' drain supply vl is then lowered
* from VDD by vdrop: the tail node follows it (the pairs' VGS is set by their current), and the knee is
* where the tail current has fallen 1 % from its value at vl = VDD.
* Prints per mode (test, normal) vtail_*_v, the tail node in use, and margin_*_mv = the tail
* node in use minus the tail node at the knee (the smaller of the two tails).
.include ../design/sikar_bias.spice
.include ../design/pair.spice

vdd  vdd 0 {vdd}
vdrop vdd vl 0                          ; the pairs' drain supply is VDD less vdrop, swept from 0 up
vm1  vl  f1  0                          ; ammeter: tail 1
vm2  vl  f2  0                          ; ammeter: tail 2
rf1  f1  d1  16                         ; resonator 1 DC drop (choke 9.4 ohm + half line)
rf2  f2  d2  16                         ; resonator 2
Xp1  d1 d1 tail1 0 pair                 ; pair 1, both drains at the line end's DC level
Xp2  d2 d2 tail2 0 pair                 ; pair 2
Xb   tail1 tail2 b0 b1 b2 b3 b4 nrm qch vdd 0 sikar_bias
vmode mode 0 0                          ; 0 test, 1 normal
Bnm  snm 0 V = {vdd}*v(mode)
rnm  snm nrm 200
rb0  0   b0 200                         ; code 24: b0 = 0
rb1  0   b1 200                         ; b1 = 0
rb2  0   b2 200                         ; b2 = 0
rb3  vdd b3 200                         ; b3 = 1
rb4  vdd b4 200                         ; b4 = 1
rqc  0   qch 200                        ; quench off
.save i(vm1) i(vm2) tail1 tail2

.control
alter vmode dc = 0
dc vdrop 0 0.7 0.002
alter vmode dc = 1
dc vdrop 0 0.7 0.002
setplot dc1
let lv1 = 0.99*i(vm1)[0]
let lv2 = 0.99*i(vm2)[0]
meas dc vk1 when i(vm1)=lv1 fall=1
meas dc vk2 when i(vm2)=lv2 fall=1
let mmv = 1000*vk1
if vk2 lt vk1
  let mmv = 1000*vk2
end
let vt0 = v(tail1)[0]
if v(tail2)[0] lt vt0
  let vt0 = v(tail2)[0]
end
echo "vtail_test_v = $&vt0"
echo "margin_test_mv = $&mmv"
setplot dc2
let lv1 = 0.99*i(vm1)[0]
let lv2 = 0.99*i(vm2)[0]
meas dc vk1 when i(vm1)=lv1 fall=1
meas dc vk2 when i(vm2)=lv2 fall=1
let mmv = 1000*vk1
if vk2 lt vk1
  let mmv = 1000*vk2
end
let vt0 = v(tail1)[0]
if v(tail2)[0] lt vt0
  let vt0 = v(tail2)[0]
end
echo "vtail_normal_v = $&vt0"
echo "margin_normal_mv = $&mmv"
.endc
.end
