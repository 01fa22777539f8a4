* pair_y: differential admittance of the cross-coupled pair at 6.0 and 6.53 GHz
.include ../design/pair.spice
* tail currents a pair: the terminated onset and normal mode (IL 2 dB), from bench/filter_ac.sp at tt
.param ion=2.98m inorm=1.71m
VDD vdd 0 {vdd}
* DC feed as in the resonator fixture (2 x 9.4 ohm choke + 13.4 ohm half line = 32 ohm a side
* at I/2), through bench chokes that are open at 6 GHz
Rfa vdd fa 32
Lfa fa a 1u
Rfb vdd fb 32
Lfb fb b 1u
* differential probe: 1 A AC into a, out of b
Iprobe b a dc 0 ac 1
XDUT a b tail 0 pair
* tail: bench current sink with a real output impedance (a saturated nMOS tail array, ~10 kohm, ~60 fF)
Itail tail 0 dc {inorm}
Rtail tail 0 10k
Ctail tail 0 60f
.csparam ion={ion}
.csparam inorm={inorm}
.save a b tail
.control
* G_L: the resonator's loss conductance at 6.53 GHz (architecture section 1); x = -Re Y / G_L
let gl = 3.38e-3
* --- onset current
alter @itail[dc] = ion
op
let vtl = v(tail)
echo "vtail_on_v = $&vtl"
ac lin 54 6.0e9 6.53e9
let y = 1/(v(a)-v(b))
let r600 = real(y[0])*1e3
let r653 = real(y[53])*1e3
let xop = -real(y[53])/const.gl
echo "rey_on_ms = $&r653"
echo "rey_on_600_ms = $&r600"
echo "x_on = $&xop"
destroy all
* --- normal-mode current
alter @itail[dc] = inorm
op
let vtl = v(tail)
let vdr = v(a)
echo "vtail_norm_v = $&vtl"
echo "vdrain_norm_v = $&vdr"
ac lin 54 6.0e9 6.53e9
let y = 1/(v(a)-v(b))
let r600 = real(y[0])*1e3
let r653 = real(y[53])*1e3
let xop = -real(y[53])/const.gl
let cd = imag(y[53])/(2*pi*6.53e9)*1e15
echo "rey_norm_ms = $&r653"
echo "rey_norm_600_ms = $&r600"
echo "x_norm = $&xop"
echo "cdiff_ff = $&cd"
.endc
.end
