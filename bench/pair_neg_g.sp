* pair_neg_g: differential negative conductance of the cross-coupled pair at 6.0 GHz, 2.5 mA tail
.include ../design/pair.spice
.param itail=2.5m
VDD vdd 0 {vdd}
* DC feed as in the resonator fixture (32 ohm a side: 2 x 9.4 ohm choke + 13.4 ohm half line),
* through bench chokes that are open at 6 GHz
Rfa vdd fa 32
Lfa fa a 1u
Rfb vdd fb 32
Lfb fb b 1u
* differential probe: 1 A AC into a, out of b, so Y(a,b) = 1/(v(a)-v(b))
Iprobe b a dc 0 ac 1
XDUT a b tail 0 pair
* tail: bench current sink with a real output impedance (a saturated nMOS tail array)
Itail tail 0 dc {itail}
Rtail tail 0 10k
Ctail tail 0 60f
.save a b tail
.control
op
let vtl = v(tail)
let vdr = v(a)
echo "vtail_v = $&vtl"
echo "vdrain_v = $&vdr"
ac lin 1 6.0e9 6.0e9
let y = 1/(v(a)-v(b))
let ng = -real(y)*1e3
let cd = imag(y)/(2*pi*6.0e9)*1e15
echo "neg_g_ms = $&ng"
echo "cdiff_ff = $&cd"
.endc
.end
