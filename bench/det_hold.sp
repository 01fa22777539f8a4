det_hold: the hold node forgets the previous trial (quench reset and baseline sample each step)
* Five SAR steps of 160 ns (quench/sample, release, wait, strobe), as the sequencer runs them:
*   step1 oscillating (70 mV at a2, about the limit cycle two codes above the onset), step2
*   quiet, step3 oscillating (70 mV), step4 decaying (80 mV at release, envelope tau 7 ns, as
*   one code below onset), step5 oscillating near the threshold (55 mV, about onset+1).
* Prints per step: hold_mv_stepN (hold node minus sampled baseline at the strobe, mV),
* marg_mv_stepN (outp - outn at the strobe, mV), cmp_stepN (0/1).
.include ../design/peak_det.spice
.include ../design/strongarm.spice
.param fsig = 6e9
.param dstep = 0.04
Vdd vdd 0 {vdd}
Bsa sa 0 V = {vdd} - 0.06 + {dstep}*pwl(time, 0,0, 20n,0, 21n,1, 40n,1, 41n,0, 180n,0, 181n,1, 200n,1, 201n,0, 340n,0, 341n,1, 360n,1, 361n,0, 500n,0, 501n,1, 520n,1, 521n,0, 660n,0, 661n,1, 680n,1, 681n,0, 10u,0) + v(env)*sin(2*pi*{fsig}*time)
Bsb sb 0 V = {vdd} - 0.06 + {dstep}*pwl(time, 0,0, 20n,0, 21n,1, 40n,1, 41n,0, 180n,0, 181n,1, 200n,1, 201n,0, 340n,0, 341n,1, 360n,1, 361n,0, 500n,0, 501n,1, 520n,1, 521n,0, 660n,0, 661n,1, 680n,1, 681n,0, 10u,0) - v(env)*sin(2*pi*{fsig}*time)
* tone envelope (V at a2): steady trials, and one decaying trial
Benv env 0 V = pwl(time, 0,0, 40n,0, 41n,0.07, 180n,0.07, 181n,0, 360n,0, 361n,0.07, 500n,0.07, 501n,0, 680n,0, 681n,0.055, 10u,0.055) + ((time > 520n) && (time < 660n) ? 0.08*exp(-(time-520n)/7n) : 0)
Rsa sa a2 150                  ; resonator end impedance
Rsb sb b2 150
Cla a2 0 30f                   ; rest of resonator node
Clb b2 0 30f
* digital inputs: 0/VDD, 80 ps edges, 100-ohm drivers (kit buffer stand-in)
Ven en0 0 pulse(0 {vdd} 1n 80p 80p 10u 20u)
Vsm sm0 0 pulse(0 {vdd} 20n 80p 80p 19.92n 160n)
Vst st0 0 pulse(0 {vdd} 160n 80p 80p 19.92n 160n)
Ren en0 en 100
Rsm sm0 sm 100
Rst st0 st 100
Xdet a2 b2 en sm outp outn vdd 0 peak_det
Xcmp outp outn st q vdd 0 strongarm
Cq q 0 5f                      ; sequencer flip-flop input
.save v(outp) v(outn) v(q) v(xdet.h)
.options method=gear reltol=1e-4
.control
tran 4p 822n 0 4p
let k = 1
while k <= 5
  let ts = 160n*k - 0.1n
  let tq = 160n*k + 19n
  meas tran hs find v(xdet.h) at=$&ts
  meas tran bs find v(outn) at=$&ts
  meas tran ps find v(outp) at=$&ts
  meas tran qs find v(q) at=$&tq
  let hm = (hs - bs)*1000
  let mg = (ps - bs)*1000
  let cq = qs gt 0.5
  echo "hold_mv_step$&k = $&hm"
  echo "marg_mv_step$&k = $&mg"
  echo "cmp_step$&k = $&cq"
  let k = k + 1
end
.endc
.end
