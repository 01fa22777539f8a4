# Sikar design notes

One entry a design failure met: what was seen, the cause, the fix, and the run that showed it
fixed. Runs are `signoff sim signoff/sikar.toml BENCH --corner CORNER` on the schematic unless
an entry says otherwise.

## Whole circuit

### W1. The trim landed ten codes above the onset (code 25 against ~15)
- Seen: `whole` at tt trimmed to code 25 with flag 1 and a gain of +2.9 dB; `trimmed` then read a
  bandwidth of 0.69 GHz (limit 0.8 to 1.6 GHz): the filter sat close to oscillation.
- Cause 1, the bench's logic interface: an `adc_bridge` output is unknown (X) while its input lies
  between its thresholds, so each rising clock reached the RTL as 0 -> X -> 1, two posedges. The
  sequencer ran 10 ns cycles: 80 ns steps, a quench of 0.1 ns and a 40 ns wait.
- Fix 1: the bench-side wrapper (`bench/sikar_seq_cosim.sv`) takes each input as 1 only when it is
  a clean 1. A debug run of the whole deck then showed 160 ns steps and a 20 ns quench.
- Cause 2, the quench: it pulled the tail gate line to ground. That line carries both tail
  arrays' gates (~15 pF) and is charged by the DAC current alone (~0.3 mA), so the tails took
  30 to 80 ns to return: the kick (cycle 1) landed on a dead resonator, and with noiseless devices
  nothing was left to grow. Trials within a few codes of onset read quiet.
- Fix 2: the quench now steers the tail current instead of stopping it: two pMOS switches pull
  the tail nodes to ~0.9 V, which cuts off the pairs while the tails keep sinking their current
  (`design/sikar_bias.spice`). The gate lines never move, and on release the tail node falls back
  in well under 1 ns (4 mA into ~2 pF of tail-node capacitance). The tail-gate pull-down in
  `frac_mirror` was removed.

### W2. One whole-circuit run took about 15 minutes
- Seen: 66 s of CPU for the first 100 ns of `whole` (design review R9 asks at most 5 minutes for
  a trimmed run of ~1.2 us).
- Cause: ~570 PSP devices, most of them parallel units (76 unit pairs a tail, 4 + 4 mirror units,
  8 diode units, 42 self-cascode DAC units), and a forced 10 ps step with reltol 1e-4.
- Fix: parallel units merged into one device of the summed width where they share every node
  (each tail, the pMOS mirror, each diode group; the same mismatch, sigma ~ 1/sqrt(WL), and the
  layout still draws unit arrays). The DAC keeps its 42 current-setting units as separate
  instances (their own draws) and shares one self-cascode device and one switch a group. The
  step is left to ngspice's error control (20 ps at most) at the default reltol. `whole` at tt
  then ran in about 4 minutes.

### W3. A missing compiled sequencer is only a warning
- Seen: a debug copy of the whole deck ran to the end with the logic silent: ngspice printed
  `Unable to open input file` and `mismatched XSPICE/co-simulator input counts` as warnings.
- Fix: the command benches' ngspice runner (`bench/trimlib.py`) fails on both messages; in
  `whole` a silent sequencer leaves flag = 0, so gain_db is not counted.

### W4. The first trial ran on a bias that was still starting
- Seen: with W1 fixed, `onset` at tt gave trim code 17 against a small-signal onset of 16, while a
  single trial step at code 16 from a settled operating point (`det_onset`) read oscillating with
  8.4 mV of margin. A debug run of the trim showed the tail gate line at 0.07 V until the first
  trial and rising through it.
- Cause: after the supply ramp the reference takes ~0.5 us to settle (its output drove the DAC's
  ~10 pF gate line with one unit's 10 uA), and the tail cascode line (~25 pF) follows the DAC
  current; the bench started the search 60 ns after the ramp, and the first trial's code only
  reached the DAC at the trial's own quench.
- Fix: the reference's output branch now carries eight units' current into an eight-unit diode
  (the same density, so the same I_u; the gate line charges eight times faster); the sequencer
  puts the first trial's code on the DAC for the whole idle step before it; and the tester starts
  test mode 0.6 us after the supply ramp (a start-up requirement of the trim, for the datasheet).
  Faster start-up of the reference itself is still to do.

### W5. The whole-circuit row trimmed at the corner's own supply and temperature
- Seen: `whole` at slow_hot and slow_cold gave flag 0 (no onset up to code 31): at ss/105 C/1.08 V
  the onset needs about 8 mA a tail, which no pair here can take (design review G1).
- Cause: the deck ran the search at the corner; the specification trims at 27 C and 1.2 V.
- Fix: `whole` is a command bench (`bench/whole.py`) that follows the product's sequence: the
  sequencer trims at the trim point with the corner's process, then the same die powers up at the
  corner with the code on code_in and load = 1, the clock stopped, and passes the tone. The old
  deck stays as `bench/whole_own.sp`, a record (`make trim-own`) of where a trim at a corner's own
  conditions still works.

### W6. Probe devices vanished when the pair was drawn
- Seen: with the pair's layout in the configuration, every command bench failed with "no such
  device" on `xpair1.xm1`: extracted devices are renumbered.
- Fix: the same-die probes are devices of blocks that stay schematic (the reference, the kick
  switch, a detector follower, the comparator input).

### W7. A search that ended at code 0 ran past the trim run
- Seen: two of eight mismatch samples at tt (before D7) read every trial as oscillating; the
  sequencer's extra step at code 0 ended after the run's 1.62 us, and the bench failed.
- Fix: the trim run lasts 1.76 us, the whole search with its code-0 step (D7 removed the cause).

### W8. A bench's own time-out failed runs that were only slow
- Seen: with 27 runs at once on 8 cores, six of eight mismatch samples of `onset` and `trimmed`
  failed with "ngspice did not finish in 900 s" while their trims were still running.
- Fix: the command benches' ngspice runner has no time-out of its own; the sign-off tool's bench
  limit (`minutes`, 30 for the trim benches) ends a run that hangs.

### W9. A trim run wrote 113,312 time points, and lifting its step limit broke a decision
- Seen: the trim run's transient (`tran 20p 1760n`) stepped at 20 ps throughout, also through the
  0.6 us of bias settling, the quench phases and the decayed trials: 113,312 points at tt,
  125,841 at slow_hot and 137,260 at fast_cold, 4 to 6 minutes a run (design review H5).
- Tried (scratch decks made from a trim run's deck with the corner's header; levels are the held
  detector level 1 ns before each of the five strobes):
  - step limit 100 ps and 500 ps (`tran 20p 1760n 0 TMAX`): 55,698 and 45,119 points at tt,
    62,804 at slow_hot and 73,639 at fast_cold at 500 ps, the same codes and every level within
    0.02 mV of the 20 ps runs. What is left is the oscillating trials: XSPICE holds ngspice's
    trtol at 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the truncation-error control
    steps a 6 GHz limit cycle at 5 to 6 ps (30 points a period) whatever the limit, 14,000 to
    17,000 points for each oscillating trial's 140 ns.
  - `set xtrtol` 2, 3 and 7 (the truncation tolerance of a circuit without XSPICE devices is 7):
    22,721 to 57,310 points, but the oscillating trials' levels fell by up to 1.9 mV (6 %), the
    onset-code trial at slow_hot moved 0.37 mV towards the threshold, and the StrongARM misread
    trials: at 3 a trial at -5.4 mV read oscillating at slow_hot, at 7 the code-10 trial at
    fast_cold read quiet (code 11 against 10). Refused: the decision is the trim's product.
  - At 500 ps the first whole set of samples showed the same failure in sample 5 at tt: its trial
    at code 14 held -6.32 mV and read oscillating, and the trim ended at code 14 against an onset
    of 16 (code_error 2; at 20 ps it trims to 16). Cause: the StrongARM's regeneration from a few
    mV passes the truncation test at 250 ps steps (the kickback halves the input in the first
    nanosecond and the latch decides 1.5 ns after the edge), and the error of those steps is
    larger than the input.
- Fix: step limit 500 ps, and a step guard in the trim run (bench/trimlib.py, bench-side, no part
  of the die): a PWL source on a node of its own with a breakpoint every 50 ps for 5 ns from
  each strobe's start, which keeps the step at 26 ps or less (median 8.5 ps) while the comparator
  decides. The trials' reader fails when a strobe edge falls outside the guard's windows. Points
  at tt: 47,429; samples at tt: 38,655 to 91,187; slow_hot 65,149; fast_cold 75,993 (runs
  `signoff sim signoff/sikar.toml trimmed --corner tt` and `--corner slow_hot,fast_cold`, 2026-12-23).
  Every code, onset and trial decision equals the 20 ps runs'; the side-by-side record is
  `make step-limit` (doc/records/step_limit.md). The budget of 60,000 points a trim run is met
  at tt and in seven of eight samples, not at slow_hot, fast_cold and sample 1 (three or four
  oscillating trials), listed in signoff/pending.
- The measurement run's transient (the kick, `tran 10p 300n 0 10p`) keeps its 10 ps: at a 20 ps
  limit the kick's few-mV ring at port 2 passes the truncation test at half-period steps, where
  gear damps it, and decay_ns read 1.41 ns against 2.00 (scratch deck at tt). The whole
  circuit's use run (`whole`) keeps its 20 ps, since its gain is a peak-to-peak over the points.

### W10. The trim's last quiet trial is the onset code when the trim lands one above it
- Seen: read from the trim run's own trials, the held level of the last quiet trial (the code
  below the one found) sat 0.19 mV below the threshold at tt, against 6.65 mV for code 14 in the
  former detector bench (`det_onset`, the code below the onset).
- Cause: at tt the trim lands one code above the onset (16 against 15), so its last quiet trial is
  the onset code itself, which is small-signal unstable and grows too slowly to trip within the
  100 ns wait. A trial at the onset code may read either way (the trim then lands at the onset or
  one above, both within design review R1), and its level sits at the threshold by nature
  (-4.3 to +5.6 mV over the 8 samples in the detector sweep): it measures no margin.
- Fix: `trimmed` prints as quiet_margin_mv the smallest margin below the threshold of the
  trials at codes below the small-signal onset (design review G4: a quiet code must not read
  oscillating; one that did would give a negative margin), with the code of that trial
  (quiet_code); the last quiet trial's level is printed beside it as last_quiet_mv. Over the 8
  samples at tt: 6.23 to 7.34 mV (row quiet_margin_mismatch, 4 mV). When a search tries no code
  below the onset (an onset at a power of two, trimmed one above) there is no such trial, the
  figure is not printed, and the row fails: none of the sign-off's dice does that today.
- Against the former bench's figure (onset-1 in `det_onset`, one trial step from a settled
  operating point with the step's controls from bench sources), the new one reads -0.004 to
  +0.28 mV more (doc/records/one_trim.md, CI run of 7f38ba3 against runs of 72a367f): the same code
  sits further below the threshold in the search itself (code 14 at tt: -6.86 mV in the trim,
  -6.65 mV in the single step), and the smallest margin can be a lower code's (code 12 at tt,
  -6.79 mV). Why the single step reads 0.2 mV higher was not traced further.

## Pair, resonator and inverters

### P1. Fixture bench read Z0 = 37.2 ohm and Q = 2.69
- Cause: the two probe lines shared one bench feed node, so common-mode drive leaked through both
  chokes. Fix: a separate 1 uH feed for each line; the bench then reads 34.3 ohm and 3.38.

### P2. Sign of a complex square root
- Cause: ngspice's complex sqrt returned the negative root. Fix: the fixture bench forces
  Re(Zc) > 0 and Re(theta) > 0.

### P3. Q from the slope at the Im Y = 0 frequency read 3.03
- Cause: at Q 3.4 the series loss moves the zero crossing (w ~ w0 sqrt(1 - 1/Q^2)). Fix: Z0 and Q
  come from the line's propagation constant at 6.53 GHz.

### P4. The plan's fraction k = I_norm/I_on ~ 0.63 was wrong
- Cause: -Re Y_pair grows like I^0.55..0.75 in short-channel moderate inversion, not linearly.
  `filter_ac` at tt gives the terminated onset at 4.07 mA a pair and 2 dB loss at 2.05 mA: k = 0.50
  (0.43 at ss and 0.55 at ff, both at 27 C). Fix: N_n/N_t = 10/5 in `frac_mirror`; the spread of k
  with process is a corner item.

### P5. filter_ac voided at slow_hot ("argument out of range for divide")
- Cause: no onset inside the current sweep. Fix: sweep 0.6 to 7.0 mA with a guarded
  `onset_in_sweep` flag.

### P6. C12 of the plan (~45 fF) gave a coupling of 0.04
- Cause: a line end's single-ended slope parameter is 4 x 11.5 mS, not 11.5 mS. Fix: C12 = 204 fF
  (11.6 um square cap_cmim) for a 1.2 GHz band.

### P7. The pair left the cascoded tail no headroom at the slow corners (review F2, G2)
- Seen: with 20 um devices the pair's source node sat at 0.20 V at the ss onset (27 C) and
  0.17 V at ss/-40 C/1.08 V (`filter_ac`, ideal tails), under the ~0.25 V that a cascoded tail
  needs.
- Fix: 32 um devices (2 um fingers). `filter_ac` (ideal tails, 27 C, 1.2 V) then gives onset
  currents of 3.16 / 2.98 / 2.78 mA at ss / tt / ff (was 4.86 / 4.07 / 3.63), a 1.14 spread,
  and a source node of 0.36 V at the ss onset; gm/Id 8.9 at the normal current (`pair_y`, tt).
  The wider pair loads the line with ~10 fF more: the line delay went from 64.9 to 62.5 ps.

## Bias chain

### B1. Tails followed the tail node
- Seen: a plain L = 0.5 um tail mirror varied 12 % between 0.3 and 0.5 V of drain voltage.
- Cause: sg13_lv nMOS output conductance (gds/Id 0.2 to 0.6 /V at any L from 0.5 to 4 um).
- Fix: a cascode on each tail and diode unit, biased from a line that tracks the unit's current
  density.

### B2. Cascode bias too high
- Seen: the tail cascode went into triode at code 31 (tail node 0.29 V, inner node 0.235 V).
- Fix: MX 5u/1u and wider cascodes.

### B3. DAC unit drain sensitivity
- Seen: the unit current fell 2.9 % over the codes as iout moved from 0.70 to 0.54 V.
- Fix: self-cascode units; the spread is now 0.6 %.

### B4. pMOS mirror error
- Seen: 1.1 % from the different drain voltages on its two sides. Fix: self-cascode units (0.8 %).

### B5. Reference followed VDD
- Seen: +3.5 % over 1.08 to 1.32 V. Fix: self-cascode pMOS in the reference and 2 um cascodes
  (1.9 %).

### B6. A strong-inversion reference was tried and reverted
- Seen: M1 at W/L 1 tracked temperature no better (I_u slow_cold/tt 0.47 against 0.46), squeezed
  MC2 at 1.08 V and 105 C and worsened the supply error (3.5 % at tt, 13.5 % at slow_hot).

### B7. The reference ran against the pair over process (review F1, F5)
- Seen: with 80 % of R in rhigh, I_u was 7.4 / 9.7 / 13.7 uA at ss / tt / ff (27 C) while the
  onset needed the most current at ss: onset code 6 at ff, beyond 31 at ss.
- Cause: rhigh's corner spread (+-25 %) and I ~ 1/R^2.
- Fix: R on rppd alone (6.5 kohm, +-10 %), as the specification says. `bias_dc`: I_u 9.7 / 11.2 /
  13.0 uA at ss / tt / ff (27 C, 1.2 V); drift to 105 C (1.08 V) 1.29 x at ss and 1.37 x at ff,
  to -40 C 0.73 x at ss and 0.77 x at ff. With the wider pair (P7) the onset codes at the trim
  point are 22 / 15 / 9 (`onset`), inside 4..27 with five codes to spare at each end. The gm
  device was not given the pair's L: the corner runs centre the onset without it.

### B8. The fraction and the tails (review G3, G5; layout)
- Fix: the tails moved into `frac_mirror`, so that they are drawn with the diode units they
  match: 30 units a tail (unit MT 60u/0.5u, MC 2 x 60u/0.5u), 3 diode units in test mode and 5 in
  normal mode, k = 3/5 (0.60 by `bias_dc` at code 14, tt). k was chosen from `filter_ac`: the
  current fraction for 2 dB loss is 0.53 / 0.58 / 0.61 at ss / tt / ff with the 32 um pair, and
  the trim lands +0.7 LSB above the onset on average; at 0.6 the normal-mode tail stays above the
  5 dB current at ff/105 C/1.08 V (2.25 mA against 1.91 mA) and below 0.65 of the onset current
  at ss/-40 C.

### B9. The tail cascode ran out of saturation at the fast, hot corner
- Seen: at ff/105 C/1.08 V the triode device MX sat in saturation (y = 0.34 V instead of
  ~0.15 V), so the tail unit's inner node rose and the cascode had 0.11 V against a 0.15 V
  saturation voltage; the tail node could fall only 23 mV before the current dropped 1 %
  (`tail_margin`).
- Fix: MX 20u/1u (was 5u/1u). `tail_margin` at code 24: 75 / 133 mV (test / normal) at ff/105 C/
  1.08 V, at least 61 mV at every corner of the specification.

### B10. The DAC lost its headroom at the slow, hot corner
- Seen: `trimmed` at slow_hot read IL 5.82 dB (limit 5). `bias_dc` at slow_hot: the normal-mode
  tail current at code 22 was 30 % under its ideal value; an operating point showed the pMOS
  diode at VSG 0.93 V, leaving the DAC 0.16 V at iin (its self-cascode units need ~0.3 V).
- Fix: the pMOS mirror's units 50u/1u + 50u/0.5u, 8 a side (was 4 units of 50u/2u + 50u/0.5u):
  VSG 0.74 V and 0.34 V of headroom at slow_hot (`frac_k` on the extracted block). `trimmed` at
  slow_hot then read IL 1.77 dB. The layout was redrawn with it.
- Left: the chain still compresses at high codes at 1.08 V and 105 C (`bias_dc` at slow_hot,
  11 % at code 31), and its ratio and supply errors stay above the review's 2 % and 3 %
  (bias_ratio 3.3 % at tt, bias_supply 6.4 % at slow_hot). Attempts recorded: the cascoded
  diode and tail units (B1, 3.9 %), self-cascode DAC and mirror units (B3, B4, 3.9 % at tt
  after B5), and this wider mirror (3.3 %). The rest is the DAC units' own Vdsat (W/L 1 at
  I_u) against iin, which a wider unit would lower; the DAC array is drawn at 4u/4u.

### B11. Cascode fingers of another width gave another current
- Seen: the drawn DAC's unit current came out 2.4 % above the schematic's (10.0 against
  9.77 uA): its cascodes were drawn in 16 um fingers, the schematic's ng gave 8 um ones, and the
  kit's model depends on the finger width.
- Fix: the schematic's cascodes and the reference's replica (MUB) in 16 um fingers (ng), as
  drawn.

## Detector, comparator and kick

### D1. Coupling weaker than estimated
- Seen: with 20 fF coupling caps the follower gate saw 0.6 of the a2 amplitude (gate ~13 fF).
- Fix: 60 fF caps (0.8); the load on a2 stays ~10 fF.

### D2. The baseline was upset by the tails' step
- Seen: a 19 kohm divider with 100 fF set the gate bias; the +-40 mV step at a2 moved it through
  the coupling caps and left a ~2 mV baseline error. Fix: a 4.7 kohm divider (32 uA) and 30 kohm
  gate resistors.

### D3. The sampled node was too slow
- Seen: while sampling, h carried ~0.8 pF (4 ns), so the baseline was sampled 1.5 to 3 mV low.
- Fix: Ch = Cs = 150 fF and a 1.5 ns reset pulse.

### D4. Comparator kickback made an offset
- Seen: the StrongARM kicks both inputs up ~90 mV; the bleed pulled outp back during the decision
  while outn held: cmp read 0 at a +1.7 mV margin. Fix: matched 20 kohm + 50 fF isolation on
  both inputs, shorted by the sample switches while sampling.

### D5. Drift after each strobe
- Seen: the comparator's tail node floated after reset and decayed over ~100 ns, moving the input
  pair's gate charge: quiet steps after a strobe read +2.5 mV. Fix: a tail reset nMOS (XMR5);
  quiet steps now read 0.92 mV, as a first step does.

### D6. Bench traps
- A `pwl` in a B-source extrapolates past its last point (a2 ramped to -0.4 V): a final point
  at 10 us. In `.control`, `let x = a > b` redirects output: use `gt`; `c` is the speed of light,
  not a free vector name.

### D7. A quiet trial read as oscillating under mismatch (review F4, G4)
- Seen: with the 32 um pair, `det_onset` at tt held quiet codes 2.9 mV below the threshold and
  the onset code 5.8 mV above it; two of eight mismatch samples of `trimmed` read every trial as
  oscillating (code 0, flag 0), one trimmed four codes low.
- Cause: the threshold delta_h = I_b R_d (2.9 mV) sat near the quiet level, not midway to the
  oscillating one; the path's offsets (comparator alone ~0.7 mV sigma) crossed it.
- Fix: R_d 1.0 kohm (was 0.53): delta_h ~6 mV. `det_onset` at tt with 8 mismatch samples: the
  last quiet code sits 6.3 to 7.1 mV below the threshold, onset+1 7.1 to 12.5 mV above it, and
  the decision flips at the onset or one code above.

### D8. Block benches stepped at 4 ps throughout
- Seen: `det_transfer`, `det_hold` and `cmp_offset` took fixed 4 or 5 ps steps (409,842,
  205,610 and 200,596 points; 3.5, 2 and 1 minutes a corner). Lifting only the step limit broke
  their figures: with gear on truncation-error steps the 45 mV level at tt read 0.2 to 0.6 mV
  low; with 1 ns steps the sampled baseline moved 26 to 37 uV at slow_hot and slow_cold; in
  `cmp_offset` the SR latch stayed metastable from the operating point until the first strobe.
- Cause: the peak detector rectifies at the tone's peaks, which gear and long steps misjudge;
  outp follows the hold node through R_iso with about 3.6 ns, so the tone must run about 35 ns
  before the strobe. The latch had only ever settled through the small steps' numerical noise
  (q = 1 at tt, q = 0 at slow_hot and fast_cold, not by the idle reading at slow_cold, which
  therefore read 1.66 uA).
- Fix: trapezoidal integration, steps of at most 100 ps (1 ns in `cmp_offset`), the tone from
  35 ns before the strobe, and a step pilot (an 8 GHz pair in quadrature on 1 fF, on nodes of its
  own) that holds the steps at 6 to 7 ps over the last 18 ns; in `det_hold` the pilot runs on to
  each quench after an oscillating step. In `cmp_offset` an `.ic` starts the latch at q = 0.
- Runs: `signoff sim signoff/sikar.toml det_transfer|det_hold|cmp_offset --corner C` at tt,
  slow_hot, slow_cold and fast_cold against fixed 4 ps and 3 ps gear runs of the former decks:
  decisions equal, quiet levels within 0.7 uV, tone levels within half of the 4 ps runs' own step
  error, trip_mv within 0.018 mV; 38,867 to 39,115, 27,543 to 27,843 and 11,549 to 12,728 points,
  26, 18 and 6 s a corner. In `cmp_offset` idle_na now reads the q = 0 state (0.618 nA against
  0.586 at tt, 0.019 nA against 1659 at slow_cold) and avg_ua is 0.011 uA lower at tt.
- The comparator's swapped inputs (the planted circuit fault) move os_mv to -6.02 mV at all four
  corners: the new row comparator_offset (|os_mv| <= 3 mV, design review R1's offset budget)
  catches it in about 6 s a corner; detector_dc_step fails with it too.

## Layout

### L1. The drawn blocks multiplied the devices of every whole-circuit run
- Seen: the extracted pair, DAC and fraction mirror hold 34, 120 and 249 devices (one a finger,
  dummies included) against 2, 53 and 21 in their schematics; a trimmed run at tt with the pair and
  the DAC extracted was still in its trim after 7.5 minutes, where the same run on the
  schematic had finished its trim in 6.5 minutes (both with eight other runs on 8 cores).
- Fix: `layout/reduce.py` merges parallel fingers of the extracted netlists (same nets, model
  and L: summed W and junctions, ng = the finger count) and drops dummies, keeping every wiring
  capacitor; `make extracted` runs each block's own `signoff extract` and then the reduction,
  and `signoff/sikar.toml` names the reduced netlists as the blocks' extracted views. The
  drawn blocks then cost 2, 17 and 21 devices.

### L2. Generator and writer traps met while drawing
- The kit's `sg13_lv_*_draw` procedures draw at the origin: units are made with
  `magic::gencell_makecell` and placed with `getcell ... child 0 0 parent x y`, then flattened.
- A one-sided gate contact shifts the device by 0.095 um; multi-finger devices leave their
  gates unjoined unless `conn_gates 1` or a metal bar joins them.
- Saving a .mag with a path renames the cell: the GDS is written first (or from the output
  folder). `units internal` with coordinates on the 5 nm grid, or the via procedures refuse.
- A tap strip with no metal to vss reads as a source tied only through the substrate in LVS.
- The fraction mirror's two cascode-bias columns each had their own inner node until an M2
  line joined them (LVS: 10 pMOS against 8).

## Noise and compression benches

### N1. Gear integration read the transient gain 0.17 dB high
- Seen: at a 4 ps step with gear integration the compression bench's small-signal gain sat
  ~0.17 dB above `.ac`, enough to move P1dB by ~0.3 dB.
- Fix: trapezoidal integration at 2 ps (agrees with `.ac` within 0.02 dB), and the bench now
  fails unless its -40 dBm transient gain agrees with `.ac` within 0.3 dB.

### N2. `noise` without points per summary gives only totals
- Seen: no per-generator vector (onoise_rp1) to separate the source's noise.
- Fix: `noise ... 1`.

### N3. A window ending at the run's last instant fell past the last sample
- Cause: float rounding. Fix: the transient runs 1 ns past the last window.

### N4. The noise bench named a resistor that the reference no longer has
- Seen: in the CI run of 1ff18f9 `noise` failed at every corner ("no such vector
  onoise_n.xdut.xcore.xbias.xref.xrh.nr1"): its check that kit resistors make noise in .noise
  read the reference's rhigh, which B7 removed.
- Fix: the check reads the reference's rppd and the detector's rhigh gate resistor on a2.

## Model

### M1. The model's lines had half their loss
- Seen: the first model bench at tt put the model's onset at code 3 against the transistors' 15,
  and its S21 at the held code 8.3 dB above the transistors' (a gain of 1.1 dB against a loss of
  7.2 dB).
- Cause: each half line's series resistance was written as pi f_q z0 td / (2 q0), half of the
  fixture ladder's 8 R' = pi f_q z0 td / q0.
- Fix: R_h = pi f_q z0 td / q0 in model/sikar_model.sv; the model's onset code then equals the
  transistors' small-signal onset at tt and ff (15, 10) and is one code below it at ss (20
  against 21), and its S21 agrees within 0.41 dB (model bench, CI run of 2c811eb).

### M2. The pair's common mode is a conductance as large as its negative one
- Seen: at 3 mA a tail, pair 1's Y11 + Y21 (the shunt from each drain to ground) read 10.8 mS
  with an imaginary part of 3.5 mS, about the size of the cross-coupled element's -10.7 mS.
- Cause: the tails' cascode drains (the wide MC arrays) are an AC ground at 6 GHz, so in common
  mode each device is a transconductance to ground, not a current source.
- Fix: the model stamps that shunt at both ends, as a power law in the tail current
  (g_c1 (I / 1 mA)^n_c: a straight line in I missed by about 10 % at the ends of the span), and
  x is the net conductance that a probe across the pair sees (y + y_c / 2) over G_L, as in the
  pair bench: 1.51 to 1.60 at the onset, 1.03 to 1.16 in normal mode after the trim.

### M3. Icarus traps met in the model
- `solve` is a SystemVerilog keyword; a function takes only inputs, so a complex value is one
  128-bit vector of two doubles ($realtobits); a `case` on strings never matched (an if chain
  reads the parameters); `break` and `continue` need Icarus 13, which CI checks for.
- One stability check (a 3 to 10 GHz scan of the probe admittance with bisection at each
  crossing) took 1.1 s; eliminating the lines' centre nodes (6 nodes, not 8) and solving on plain
  real arrays made it 0.09 s, which the sequencer bench's 26 cases need.

## Logic checks and records

### S1. CI's Icarus check stopped CI on a good Icarus
- Seen: `.ci/run` stopped at its Icarus 13 check on a machine with Icarus 13 (commit 0d905f9).
- Cause: `iverilog -V` with no source exits 1 after printing its version, and under `set -o
  pipefail` the pipe into `grep` took that status.
- Fix: the version line is read first (`|| true`) and matched in bash (commit 2c811eb).

### S2. The trim-waveform plot refused a good waveform
- Seen: `make datasheet` refused the trim run's trim_wave.txt as garbled.
- Cause: the plot asked for strictly rising time, and ngspice writes a time point twice at a
  source's breakpoint.
- Fix: time must not fall; the common-time and strobe checks stay (doc/plots/datasheet_plots.py).
