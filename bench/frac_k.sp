frac_k: fraction mirror alone, tail current in normal mode over test mode (drawn 3/7)
* The DAC's level (150 uA) is sunk from iin by a current source with the DAC's output
* resistance beside it; both tails are held at 0.45 V (the pair sources' level) by sources
* whose currents are the tail currents; normal comes from a {vdd}-level source through 200 ohm.
* Prints k_ratio = I_tail1(normal)/I_tail1(test) at the same input (the mirror's share of k; the
* DAC's normal-mode pedestal gives the rest), the tail-to-input ratios (20 in test mode, 60/7 in
* normal) and the tail1/tail2 mismatch in both modes.
.include ../design/frac_mirror.spice

vdd  vdd 0 {vdd}
Idac iin 0 dc 150u                      ; DAC level: sinks 150 uA from iin
Rdac iin 0 1meg                         ; DAC output resistance (cascoded sink)
vt1  tail1 0 0.45                       ; tail 1 held at the pair-source level
vt2  tail2 0 0.45                       ; tail 2
vmode mode 0 0                          ; swept: 0 test, 1 normal
Bnm  snm 0 V = {vdd}*v(mode)
rnm  snm normal 200
Xdut iin tail1 tail2 normal vdd 0 frac_mirror
.save i(vt1) i(vt2) v(iin)

.control
dc vmode 0 1 1
let it1 = -i(vt1)
let it2 = -i(vt2)
let ia = 150e-6
let k = it1[1]/it1[0]
let rt = it1[0]/ia
let rn = it1[1]/ia
let mt = 100*(it1[0] - it2[0])/(0.5*(it1[0] + it2[0]))
let mn = 100*(it1[1] - it2[1])/(0.5*(it1[1] + it2[1]))
let a = 1000*it1[0]
let b = 1000*it1[1]
let vi = v(iin)[1]
echo "k_ratio = $&k"
echo "tail_in_test = $&rt"
echo "tail_in_normal = $&rn"
echo "itail1_test_ma = $&a"
echo "itail1_normal_ma = $&b"
echo "tail_mismatch_test_pct = $&mt"
echo "tail_mismatch_normal_pct = $&mn"
echo "viin_normal_v = $&vi"
.endc
.end
