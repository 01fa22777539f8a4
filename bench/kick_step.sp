kick_step: the kick switch alone, its current step into a1 when en rises
* a1 is held at VDD - 60 mV (the resonator end's DC level with the tails on) by a source whose
* current is the kick's; en rises 0 -> VDD with an 80 ps edge through 100 ohm (a kit buffer
* stand-in), at 1 ns. Prints kick_ma (the current 5 ns after the edge, settled), kick_off_na
* (the current before the edge: the switch's leakage), t90_ps (from the edge's midpoint to 90 %
* of kick_ma) and kick_vdd_pct (kick_ma with a1 at VDD - 20 mV, the quench level, against
* VDD - 60 mV: the step's dependence on the line's DC level).
.include ../design/kick.spice
Va1 a1 0 {vdd - 0.06}
Vq1 q1 0 {vdd - 0.02}                  ; a second copy at the quench level
Ven en0 0 pulse(0 {vdd} 1n 80p 80p 20n 40n)
Ren en0 en 100
Ren2 en0 en2 100
Xk a1 en 0 kick
Xq q1 en2 0 kick
.save i(va1) i(vq1)
.options method=gear reltol=1e-4
.control
tran 2p 8n 0 10p
let ik = -i(va1)
meas tran i_on find ik at=6.04n
meas tran i_off find ik at=0.9n
let kick_ma = i_on*1000
let kick_off_na = i_off*1e9
let i90 = 0.9*i_on
meas tran t90 when ik=$&i90 rise=1
let t90_ps = (t90 - 1.04n)*1e12
echo "kick_ma = $&kick_ma"
echo "kick_off_na = $&kick_off_na"
echo "t90_ps = $&t90_ps"
let ik2 = -i(vq1)
meas tran i_on2 find ik2 at=6.04n
let kick_vdd_pct = 100*(i_on2/i_on - 1)
echo "kick_vdd_pct = $&kick_vdd_pct"
.endc
.end
