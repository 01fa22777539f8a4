det_transfer: peak detector and comparator decision against the tone amplitude at a2
* One trial per amplitude: det_en on, quench/sample cycle (20-40 ns, tails off: a2/b2 DC +40 mV),
* release (40 ns: DC back down, 6 GHz tone of amplitude amp on a2, opposite phase on b2),
* wait, strobe at 160-180 ns; q read at 179 ns. Resonator 2 ends stand in as 150-ohm sources.
* Prints per amplitude (mV at a2): det_mv_A (hold node minus sampled baseline, mV),
* marg_mv_A (comparator input outp - outn at the strobe, mV), cmp_A (0/1); trip_mv (amplitude
* where marg crosses 0, interpolated); cmp_dcstep (-40 mV, no tone), cmp_dcstep_pos (+40 mV).
.include ../design/peak_det.spice
.include ../design/strongarm.spice
.param amp = 0
.param dstep = 0.04
.param fsig = 6e9
Vdd vdd 0 {vdd}
* resonator-2 ends: DC at VDD - 60 mV with tails on, VDD - 20 mV in quench (1 ns edges)
Bsa sa 0 V = {vdd} - 0.06 + {dstep}*pwl(time, 0, 0, 20n, 0, 21n, 1, 40n, 1, 41n, 0, 10u, 0) + {amp}*min(1, max(0, (time-40n)/1n))*sin(2*pi*{fsig}*time)
Bsb sb 0 V = {vdd} - 0.06 + {dstep}*pwl(time, 0, 0, 20n, 0, 21n, 1, 40n, 1, 41n, 0, 10u, 0) - {amp}*min(1, max(0, (time-40n)/1n))*sin(2*pi*{fsig}*time)
Rsa sa a2 150                  ; resonator end impedance
Rsb sb b2 150
Cla a2 0 30f                   ; rest of resonator node
Clb b2 0 30f
* digital inputs: 0/VDD, 80 ps edges, 100-ohm drivers (kit buffer stand-in)
Ven en0 0 pulse(0 {vdd} 1n 80p 80p 1u 2u)
Vsm sm0 0 pulse(0 {vdd} 20n 80p 80p 19.92n 1u)
Vst st0 0 pulse(0 {vdd} 160n 80p 80p 19.92n 1u)
Ren en0 en 100
Rsm sm0 sm 100
Rst st0 st 100
Xdet a2 b2 en sm outp outn vdd 0 peak_det
Xcmp outp outn st q vdd 0 strongarm
Cq q 0 5f                      ; sequencer flip-flop input
.save v(a2) v(b2) v(outp) v(outn) v(q) v(xdet.h) v(st) v(sm)
.options method=gear reltol=1e-4
.control
let amps = vector(7)
let amps[0] = 0
let amps[1] = 15
let amps[2] = 25
let amps[3] = 30
let amps[4] = 35
let amps[5] = 45
let amps[6] = 60
let margs = vector(7)
let k = 0
while k < 7
  let a = amps[k]/1000
  alterparam amp = $&a
  alterparam dstep = 0.04
  reset
  tran 4p 182n 0 4p
  meas tran hs find v(xdet.h) at=159.9n
  meas tran bs find v(outn) at=159.9n
  meas tran ps find v(outp) at=159.9n
  meas tran qs find v(q) at=179n
  let det = (hs - bs)*1000
  let mg = (ps - bs)*1000
  let margs[k] = mg
  let cq = qs gt 0.5
  let ai = amps[k]
  echo "det_mv_$&ai = $&det"
  echo "marg_mv_$&ai = $&mg"
  echo "cmp_$&ai = $&cq"
  destroy all
  let k = k + 1
end
* interpolated trip amplitude: first sign change of the margin
let trip = -1
let k = 1
while k < 7
  if (margs[k-1] < 0) & (margs[k] >= 0) & (trip < 0)
    let trip = amps[k-1] + (amps[k] - amps[k-1])*(0 - margs[k-1])/(margs[k] - margs[k-1])
  end
  let k = k + 1
end
echo "trip_mv = $&trip"
* common-mode steps at tail switch-on, no tone
alterparam amp = 0
alterparam dstep = 0.04
reset
tran 4p 182n 0 4p
meas tran qs find v(q) at=179n
let cq = qs gt 0.5
echo "cmp_dcstep = $&cq"
destroy all
alterparam amp = 0
alterparam dstep = -0.04
reset
tran 4p 182n 0 4p
meas tran qs find v(q) at=179n
let cq = qs gt 0.5
echo "cmp_dcstep_pos = $&cq"
.endc
.end
