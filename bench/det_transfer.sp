det_transfer: peak detector and comparator decision against the tone amplitude at a2
* One trial per amplitude, timed as the sequencer's: det_en on, quench/sample cycle (20-40 ns,
* tails off: a2/b2 DC +40 mV), release (40 ns: DC back down), wait, strobe at 160-180 ns; q read
* at 179 ns. Resonator 2 ends stand in as 150-ohm sources. The 6 GHz tone (amp on a2, opposite
* phase on b2, phase counted from t = 0) is on from 125 to 164 ns only: outp follows the hold
* node through R_iso with ~3.6 ns, and a fixed 4 ps gear run with the tone from 125 ns read the
* 45 mV trial as the tone from 40 ns did, to 0.1 uV; the latch had decided by 162 ns (tt).
* Prints per amplitude (mV at a2): det_mv_A (hold node minus sampled baseline, mV),
* marg_mv_A (comparator input outp - outn at the strobe, mV), cmp_A (0/1); trip_mv (amplitude
* where marg crosses 0, interpolated); cmp_dcstep (-40 mV, no tone: the amplitude-0 trial),
* cmp_dcstep_pos (+40 mV); cmp_idle_na: the comparator's supply current in the amplitude-0 trial,
* averaged over 105 to 115 ns: clock low, after 105 ns of reset from a defined latch state
* (design review J2).
* Steps: trapezoidal, trtol = 1, at most 100 ps (the baseline sample at slow_cold needs them);
* from 142 to 160.5 ns a step pilot holds them at 6 to 7 ps. Gear on steps of its own choosing
* read the 45 mV level 0.2 to 0.6 mV low; fixed 4 ps gear steps cost 410,000 points a run,
* these about 39,000. Against fixed 4 ps and 3 ps gear runs at tt, slow_hot, slow_cold and
* fast_cold: decisions equal, quiet levels within 0.7 uV, the others within half the 4 ps run's
* own step error (16/7 of its difference from the 3 ps run), trip_mv within 0.018 mV (design
* notes D8).
.include ../design/peak_det.spice
.include ../design/strongarm.spice
.param amp = 0
.param dstep = 0.04
.param fsig = 6e9
* step pilot at 4/3 of the tone (one at 6 GHz left the steps coarse at the tone peaks)
.param fpil = 8e9
.param pil = 0
Vdd vdd 0 {vdd}
* resonator-2 ends: DC at VDD - 60 mV with tails on, VDD - 20 mV in quench (1 ns edges)
Vqu qu 0 pwl(0 0 20n 0 21n 1 40n 1 41n 0)                ; quench step; a source's corners are breakpoints
Vtone tone 0 pwl(0 0 125n 0 126n 1 164n 1 165n 0)        ; tone envelope: 35 ns (~10 tau_iso) before the strobe
Bsa sa 0 V = {vdd} - 0.06 + {dstep}*v(qu) + {amp}*v(tone)*sin(2*pi*{fsig}*time)
Bsb sb 0 V = {vdd} - 0.06 + {dstep}*v(qu) - {amp}*v(tone)*sin(2*pi*{fsig}*time)
Rsa sa a2 150                  ; resonator end impedance
Rsb sb b2 150
Cla a2 0 30f                   ; rest of resonator node
Clb b2 0 30f
* step pilot, tied to no circuit node: an 8 GHz pair in quadrature on 1 fF holds 2.6 fC, under
* chgtol (10 fC), so the truncation-error step it allows is nearly the same at every phase
Vpw pw 0 pwl(0 0 142n 0 143n 1 160.5n 1 161n 0)          ; the last 18 ns (5 tau_iso) before the strobe
Bpa pa 0 V = {pil}*v(pw)*sin(2*pi*{fpil}*time)           ; pil = 2.6 V in trials with a tone, else 0
Bpb pb 0 V = {pil}*v(pw)*cos(2*pi*{fpil}*time)
Cpa pa 0 1f
Cpb pb 0 1f
* digital inputs: 0/VDD, 80 ps edges, 100-ohm drivers (kit buffer stand-in)
Ven en0 0 pulse(0 {vdd} 1n 80p 80p 1u 2u)
Vsm sm0 0 pulse(0 {vdd} 20n 80p 80p 19.92n 1u)
Vst st0 0 pulse(0 {vdd} 160n 80p 80p 19.92n 1u)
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
.save i(vddc) v(a2) v(b2) v(outp) v(outn) v(q) v(xdet.h) v(st) v(sm)
.options method=trap reltol=1e-4 trtol=1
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
let cmps = vector(7)
let k = 0
while k < 7
  let a = amps[k]/1000
  let p = 2.6*(a gt 0)
  alterparam amp = $&a
  alterparam pil = $&p
  alterparam dstep = 0.04
  reset
  tran 4p 182n 0 100p
  meas tran hs find v(xdet.h) at=159.9n
  meas tran bs find v(outn) at=159.9n
  meas tran ps find v(outp) at=159.9n
  meas tran qs find v(q) at=179n
  if k eq 0
    meas tran icq avg i(vddc) from=105n to=115n
    let cmp_idle_na = -icq*1e9
    echo "cmp_idle_na = $&cmp_idle_na"
  end
  let det = (hs - bs)*1000
  let mg = (ps - bs)*1000
  let margs[k] = mg
  let cq = qs gt 0.5
  let cmps[k] = cq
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
* common-mode steps at tail switch-on, no tone: -40 mV is the amplitude-0 trial above
let dcstep = cmps[0]
echo "cmp_dcstep = $&dcstep"
alterparam amp = 0
alterparam pil = 0
alterparam dstep = -0.04
reset
tran 4p 182n 0 100p
meas tran qs find v(q) at=179n
let cq = qs gt 0.5
echo "cmp_dcstep_pos = $&cq"
.endc
.end
