* fixture_law_constq: the line with another loss law (fixture/resonator_constq.spice, series R' grows as f, constant Q, Q = 3.4 at 6.53 GHz): Z0, Q at 6.53 GHz and f(lambda/2) as bench/fixture.sp computes them, and the differential conductance between the line's ends from 1 to 14 GHz (line-loss record; fixture_law_flat.sp is the same deck on the design's line)
.include ../fixture/resonator_constq.spice
VDD vdd 0 {vdd}
Lfeed1 vdd vdd_rf1 1u    ; bench feeds, open at RF, one a line: the centre tap floats in common mode
Lfeed2 vdd vdd_rf2 1u
* differential drive: the centre is a virtual short, each half a shorted stub: Zdd = 2 Zc tanh(theta)
XL1 a1 b1 vdd_rf1 0 resonator
Ip1 b1 a1 dc 0 ac 1
* common-mode drive (0.5 A into each end): each half an open stub: Zcm = Zc coth(theta) / 2
XL2 a2 b2 vdd_rf2 0 resonator
Ip2a 0 a2 dc 0 ac 0.5
Ip2b 0 b2 dc 0 ac 0.5
.save a1 b1 a2 b2
.control
* one point at 6.53 GHz: theta = gamma l/2 of each half line (as bench/fixture.sp)
ac lin 1 6.53e9 6.53e9
let zdd = v(a1)-v(b1)
let zcm = v(a2)
* ngspice's complex sqrt may return either root: keep Re(Zc) > 0 and Re(theta) > 0
let zc = sqrt(zdd*zcm)
let zc = zc*real(zc)/abs(real(zc))
let t = sqrt(zdd/(4*zcm))
let th = 0.5*ln((1+t)/(1-t))
let th = th*real(th)/abs(real(th))
* half line: Zc theta = R' + j w L', theta/Zc = G' + j w C'
let zser = zc*th
let ysh = th/zc
let q653 = imag(zser)/real(zser)
let z0 = sqrt(imag(zser)/imag(ysh))
let tauh = sqrt(imag(zser)*imag(ysh))/(2*pi*6.53e9)
let fhalf = 1/(4*tauh)/1e9
echo "z0_ohm = $&z0"
echo "q_653 = $&q653"
echo "f_half_ghz = $&fhalf"
* the lossy line's differential resonance (Im Y = 0), for reference
ac lin 3001 4e9 10e9
let imy = imag(1/(v(a1)-v(b1)))
meas ac fres when imy=0 cross=1
let fresg = fres/1e9
echo "f_res_ghz = $&fresg"
* the differential conductance between the ends, G = Re(1/Zdd) in mS, on a 0.1 GHz grid
ac lin 131 1e9 14e9
let gdd = 1e3*real(1/(v(a1)-v(b1)))
meas ac g_ms_1 find gdd at=1e9
meas ac g_ms_2 find gdd at=2e9
meas ac g_ms_4 find gdd at=4e9
meas ac g_ms_6 find gdd at=6e9
meas ac g_ms_6p5 find gdd at=6.5e9
meas ac g_ms_7 find gdd at=7e9
meas ac g_ms_8 find gdd at=8e9
meas ac g_ms_9 find gdd at=9e9
meas ac g_ms_10 find gdd at=10e9
meas ac g_ms_12 find gdd at=12e9
meas ac g_ms_14 find gdd at=14e9
.endc
.end
