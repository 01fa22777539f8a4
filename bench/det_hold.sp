det_hold: the hold node forgets the previous trial (quench reset and baseline sample each step)
* Five SAR steps of 160 ns (quench/sample, release, wait, strobe), as the sequencer runs them:
*   step1 oscillating (70 mV at a2, about the limit cycle two codes above the onset), step2
*   quiet, step3 oscillating (70 mV), step4 decaying (80 mV at release, envelope tau 7 ns, as
*   one code below onset), step5 oscillating near the threshold (55 mV, about onset+1).
* The steady tones start 35 ns before their strobe (outp follows the hold node through R_iso
* with ~3.6 ns); steps 1 and 3 keep theirs until the next quench begins, so each quench must
* clear a pumped hold node; step 5's stops 4 ns after its strobe; step 4's starts at release.
* Prints per step: hold_mv_stepN (hold node minus sampled baseline at the strobe, mV),
* marg_mv_stepN (outp - outn at the strobe, mV), cmp_stepN (0/1); cmp_idle0_na and cmp_idle1_na,
* the comparator's supply current with its clock low and no tone, averaged over 105 to 115 ns
* (after the reset phase from a defined latch state, design review J2) and over 290 to 300 ns
* (after the first decision).
* Steps: trapezoidal, trtol = 1, at most 100 ps; a step pilot holds them at 6 to 7 ps over the
* last 18 ns before each oscillating strobe and, in steps 1 and 3, on to the quench (with a
* pilot that stopped at the strobe, step 2 read 2.7 uV low at fast_cold); step 4's decaying tone
* runs on the truncation-error steps. Fixed 4 ps gear steps cost 205,600 points a run, these
* about 27,600. Against fixed 4 ps and 3 ps gear runs at tt, slow_hot, slow_cold and fast_cold:
* decisions equal, quiet levels within 0.7 uV, the others within half the 4 ps run's own step
* error (16/7 of its difference from the 3 ps run) (design notes D8).
.include ../design/peak_det.spice
.include ../design/strongarm.spice
.param fsig = 6e9
* step pilot at 4/3 of the tone (one at 6 GHz left the steps coarse at the tone peaks)
.param fpil = 8e9
.param dstep = 0.04
Vdd vdd 0 {vdd}
* quench: tails off 20-40 ns of each step (a2/b2 DC +40 mV, 1 ns edges)
Vqu qu 0 pwl(0 0 20n 0 21n 1 40n 1 41n 0 180n 0 181n 1 200n 1 201n 0 340n 0 341n 1 360n 1 361n 0 500n 0 501n 1 520n 1 521n 0 660n 0 661n 1 680n 1 681n 0)
Bsa sa 0 V = {vdd} - 0.06 + {dstep}*v(qu) + v(env)*sin(2*pi*{fsig}*time)
Bsb sb 0 V = {vdd} - 0.06 + {dstep}*v(qu) - v(env)*sin(2*pi*{fsig}*time)
* tone envelope (V at a2): steady trials, and one decaying trial
Vens ens 0 pwl(0 0 125n 0 126n 0.07 180n 0.07 181n 0 445n 0 446n 0.07 500n 0.07 501n 0 765n 0 766n 0.055 804n 0.055 805n 0) ; steps 1, 3, 5
Benv env 0 V = v(ens) + ((time > 520n) && (time < 660n) ? 0.08*exp(-(time-520n)/7n) : 0)
Rsa sa a2 150                  ; resonator end impedance
Rsb sb b2 150
Cla a2 0 30f                   ; rest of resonator node
Clb b2 0 30f
* step pilot, tied to no circuit node: an 8 GHz pair in quadrature on 1 fF holds 2.6 fC, under
* chgtol (10 fC), so the truncation-error step it allows is nearly the same at every phase
Vpw pw 0 pwl(0 0 142n 0 143n 1 181n 1 181.5n 0 462n 0 463n 1 501n 1 501.5n 0 782n 0 783n 1 800.5n 1 801n 0) ; steps 1, 3, 5
Bpa pa 0 V = 2.6*v(pw)*sin(2*pi*{fpil}*time)
Bpb pb 0 V = 2.6*v(pw)*cos(2*pi*{fpil}*time)
Cpa pa 0 1f
Cpb pb 0 1f
* digital inputs: 0/VDD, 80 ps edges, 100-ohm drivers (kit buffer stand-in)
Ven en0 0 pulse(0 {vdd} 1n 80p 80p 10u 20u)
Vsm sm0 0 pulse(0 {vdd} 20n 80p 80p 19.92n 160n)
Vst st0 0 pulse(0 {vdd} 160n 80p 80p 19.92n 160n)
Ren en0 en 100
Rsm sm0 sm 100
Rst st0 st 100
Xdet a2 b2 en sm outp outn vdd 0 peak_det
Vddc vddc 0 {vdd}                ; the comparator's own supply: its idle current
Xcmp outp outn st q vddc 0 strongarm
* defined start (design review J2): the SR latch from q = 0 (from the operating point alone it sat
* metastable, qi = qb, until the first strobe), and the StrongARM held in reset (clk low) for
* the 160 ns before the first decision
.ic v(xcmp.qi)=0 v(xcmp.qb)={vdd}
Cq q 0 5f                      ; sequencer flip-flop input
.save i(vddc) v(outp) v(outn) v(q) v(xdet.h)
.options method=trap reltol=1e-4 trtol=1
.control
tran 4p 822n 0 100p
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
* the comparator's idle current, clock low and no tone: its mean over 105 to 115 ns (after the
* reset phase, before the first decision and before step 1's tone) and over 290 to 300 ns (after
* the first decision and its reset, in quiet step 2)
meas tran icq0 avg i(vddc) from=105n to=115n
meas tran icq1 avg i(vddc) from=290n to=300n
let cmp_idle0_na = -icq0*1e9
let cmp_idle1_na = -icq1*1e9
echo "cmp_idle0_na = $&cmp_idle0_na"
echo "cmp_idle1_na = $&cmp_idle1_na"
.endc
.end
