* filter_ac: the passive path with both pairs: S21 against tail current, and the terminated onset
.include ../design/pair.spice
.include ../fixture/resonator.spice
.include ../fixture/port50.spice
* J-inverters: the drawn cells (jinv387: C01 = C23 = 387 fF; jinv204: C12), bottom plates on the
* ports and on resonator 2's a2, their plates' and stubs' capacitance to vss as extracted.
.include ../design/jinv387.spice
.include ../design/jinv204.spice
* held tail currents from the tt run: ifix (normal current) and kt (its fraction of the onset), for corner runs
.param ifix=2.05m kt=0.503
.csparam ifix={ifix}
.csparam kt={kt}
VDD vdd 0 {vdd}
* port 1: 50 ohm source (2 V AC EMF: S21 = v(p2)), AC-coupled by C01
Vs s1 0 dc 0 ac 2
Rs s1 p1 50
XC01 a1 p1 0 jinv387                         ; C01 = 387 fF: external Q ~ 7 with 50 ohm
XR1 a1 b1 vdd 0 resonator
XP1 a1 b1 t1 0 pair
It1 t1 0 dc 2m                               ; tail 1 (bench source, stands for the tail mirror)
XC12 b1 a2 0 jinv204                         ; C12 = 204 fF: coupling for a 1.2 GHz band
XR2 a2 b2 vdd 0 resonator
XP2 a2 b2 t2 0 pair
It2 t2 0 dc 2m                               ; tail 2
XC23 b2 p2 0 jinv387                         ; C23 = C01
XPO p2 0 port50                              ; port 2: the LNA input
* differential probe across resonator 1 (admittance runs) and kick (transient runs)
Iprobe b1 a1 dc 0 ac 0 pulse(0 20u 1n 20p 20p 50p 1)
* replica pair alone, fed as in the fixture (2 x 9.4 ohm choke + 13.4 ohm half line = 32 ohm a side), for x = -Re Y / G_L
Rfa vdd fa 32
Lfa fa ar 1u
Rfb vdd fb 32
Lfb fb br 1u
XPR ar br tr 0 pair
Itr tr 0 dc 2m
Ipr br ar dc 0 ac 1
.save p2 a1 b1 a2 b2 t1 ar br
.control
let gl = 3.38e-3
let n = 65
let ilist = 0.6e-3 + 0.1e-3*vector(n)
let ilmx = vector(n)
let rmn = vector(n)
let xr = vector(n)
let k = 0
* --- sweep of the tail current (both pairs alike)
while k < n
  let itv = const.ilist[const.k]
  alter @it1[dc] = itv
  alter @it2[dc] = itv
  alter @itr[dc] = itv
  alter @vs[acmag] = 2
  alter @iprobe[acmag] = 0
  ac lin 601 3e9 9e9
  let const.ilmx[const.k] = -vecmax(db(v(p2)))
  let yr = 1/(v(ar)-v(br))
  let const.xr[const.k] = -real(yr[300])/const.gl
  alter @vs[acmag] = 0
  alter @iprobe[acmag] = 1
  ac lin 601 3e9 9e9
  * admittance seen across a1-b1: Re Y at the frequencies where Im Y changes sign; the least of them
  * falls through zero where a pole of the terminated filter crosses into the right half plane
  let y = 1/(v(a1)-v(b1))
  let iy = imag(y)
  let pr = iy[0,599]*iy[1,600]
  let ry = real(y[0,599])*1e3
  let msk = pr lt 0
  let const.rmn[const.k] = vecmin(ry + 1e3*(1-msk))
  destroy all
  let k = k + 1
end
* --- interpolate: onset (Re Y = 0), normal (IL 2 dB), the IL 5 dB edge, and x at each
let ion = 0
let inorm = 0
let i5 = 0
let xon = 0
let xnorm = 0
let k = 1
while k < n
  let r0 = rmn[k-1]
  let r1 = rmn[k]
  if r0 > 0
    if r1 <= 0
      let fr = r0/(r0-r1)
      let ion = ilist[k-1] + fr*(ilist[k]-ilist[k-1])
      let xon = xr[k-1] + fr*(xr[k]-xr[k-1])
    end
  end
  let l0 = ilmx[k-1]
  let l1 = ilmx[k]
  if l0 > 2
    if l1 <= 2
      let fr = (l0-2)/(l0-l1)
      let inorm = ilist[k-1] + fr*(ilist[k]-ilist[k-1])
      let xnorm = xr[k-1] + fr*(xr[k]-xr[k-1])
    end
  end
  if l0 > 5
    if l1 <= 5
      let i5 = ilist[k-1] + (l0-5)/(l0-l1)*(ilist[k]-ilist[k-1])
    end
  end
  let k = k + 1
end
* no onset within the sweep (the pairs' headroom runs out first): report the sweep's top, flagged
let onset_in_sweep = 1
if ion = 0
  let onset_in_sweep = 0
  let ion = ilist[n-1]
  let xon = xr[n-1]
end
echo "onset_in_sweep = $&onset_in_sweep"
let ionm = ion*1e3
let inormm = inorm*1e3
let i5m = i5*1e3
let kr = inorm/ion
let k5 = i5/ion
echo "ion_ma = $&ionm"
echo "inorm_ma = $&inormm"
echo "k_ratio = $&kr"
echo "i5db_ma = $&i5m"
echo "k5db_ratio = $&k5"
echo "x_on = $&xon"
echo "x_norm = $&xnorm"
* --- the filter at the normal current (IL 2 dB): centre, bandwidth, loss at centre
let ith = inorm
alter @it1[dc] = ith
alter @it2[dc] = ith
alter @vs[acmag] = 2
alter @iprobe[acmag] = 0
ac lin 1201 3e9 9e9
let s21 = db(v(p2))
let mx = vecmax(s21)
let lv = mx - 3
meas ac fl when s21=lv rise=1
meas ac fh when s21=lv fall=last
let fcz = (fl+fh)/2
meas ac s21c find s21 at=$&fcz
let fc = fcz/1e9
let bw = (fh-fl)/1e9
let il = -s21c
let rip = mx - s21c
echo "fc_ghz = $&fc"
echo "bw_ghz = $&bw"
echo "il_db = $&il"
echo "ripple_db = $&rip"
destroy all
* --- the same at the held tt normal current (no trim)
let ith = ifix
alter @it1[dc] = ith
alter @it2[dc] = ith
alter @vs[acmag] = 2
alter @iprobe[acmag] = 0
ac lin 1201 3e9 9e9
let s21 = db(v(p2))
let mx = vecmax(s21)
let lv = mx - 3
meas ac fl when s21=lv rise=1
meas ac fh when s21=lv fall=last
let fcz = (fl+fh)/2
meas ac s21c find s21 at=$&fcz
let fc = fcz/1e9
let bw = (fh-fl)/1e9
let il = -s21c
let rip = mx - s21c
echo "fc_fix_ghz = $&fc"
echo "bw_fix_ghz = $&bw"
echo "il_fix_db = $&il"
echo "ripple_fix_db = $&rip"
destroy all
* --- the same at the tt fraction of this run's onset (a trim at this corner)
let ith = kt*ion
alter @it1[dc] = ith
alter @it2[dc] = ith
alter @vs[acmag] = 2
alter @iprobe[acmag] = 0
ac lin 1201 3e9 9e9
let s21 = db(v(p2))
let mx = vecmax(s21)
let lv = mx - 3
meas ac fl when s21=lv rise=1
meas ac fh when s21=lv fall=last
let fcz = (fl+fh)/2
meas ac s21c find s21 at=$&fcz
let fc = fcz/1e9
let bw = (fh-fl)/1e9
let il = -s21c
let rip = mx - s21c
echo "fc_k_ghz = $&fc"
echo "bw_k_ghz = $&bw"
echo "il_k_db = $&il"
echo "ripple_k_db = $&rip"
destroy all
* --- DC at the onset current (the test mode's largest): line and choke drop, tail headroom
alter @it1[dc] = ion
alter @it2[dc] = ion
op
let va = v(a1)
let vb = v(b1)
let vt = v(t1)
echo "va1_on_v = $&va"
echo "vb1_on_v = $&vb"
echo "vtail_on_v = $&vt"
destroy all
* --- the onset by its transient: a 1.4 fC kick (20 uA, 70 ps) across resonator 1; envelope growth rate (1/us) at 3 % either side of the onset
option method=gear reltol=1e-4
let ilo = 0.97*ion
let ihi = 1.03*ion
alter @it1[dc] = ilo
alter @it2[dc] = ilo
tran 2p 40n 0 4p
let vd = v(a2)-v(b2)
meas tran pa max vd from=8n to=12n
meas tran pb max vd from=34n to=38n
let gr = ln(pb/pa)/26e-9/1e6
echo "growth_below_per_us = $&gr"
destroy all
alter @it1[dc] = ihi
alter @it2[dc] = ihi
tran 2p 40n 0 4p
let vd = v(a2)-v(b2)
meas tran pa max vd from=8n to=12n
meas tran pb max vd from=34n to=38n
let gr = ln(pb/pa)/26e-9/1e6
echo "growth_above_per_us = $&gr"
.endc
.end
