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

### W11. A trim run stopped at 13 ns with its time step too small
- Seen: with the DAC's normal-mode pedestal at 15 units (B12), `trimmed` at tt and tt_hot_high
  (the same trim) failed: the power-up ramp stopped at 13.2 ns ("Timestep too small"); the same
  deck with 16 units, or with `method=gear`, or with every node given 1 Tohm to ground, ran.
- Cause: a node without a DC path while the supply ramps through 0.8 V (the trim deck, unlike the
  held decks, had no shunt); which netlist trips it is numerical luck.
- Fix: `.option rshunt=1e12` in the trim deck and in `whole`'s deck, as the held decks have had
  (bench/trimlib.py, bench/whole.py); 1 Tohm is far below any figure.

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

### B12. The normal-mode fraction follows the trim code (design review K6)
- Seen: the spread record on the drawn leaves of 6a947e0 (`make spread-record`, bench/spread.py,
  doc/records/spread_before.md: x on transistors at the onset code, held in normal mode at the
  trim point): x = 1.053 at ss (code 21), 0.987 at tt (15), 0.955 at ff (10). At the passives
  crossings, where the resistor corner moves the code and the MOS process does not follow it,
  x went with the code: 0.965 for ss MOS at code 10 (res bcs), 1.025 for ff MOS at code 20 (res
  wcs). About +0.9 % of x a code, whatever set the code.
- Cause: k = 3/6 is the same fraction of the onset current at every code, while x after the trim
  rises with the current level at which the onset falls.
- Fix: a normal-mode pedestal in the DAC: 4 more units switched on by `normal` (15 in normal mode,
  11 in test mode) and 7 diode units in normal mode instead of 6: k = (3/7)(15 + code)/(11 + code),
  0.51 / 0.49 / 0.48 at codes 10 / 15 / 21. Test mode, the trim point and the search are
  unchanged. New rows: dac_normal_pedestal (signoff/dac.toml, 15 units within half an LSB);
  frac_mirror's k_ratio window re-derived for 3/7 from the k table (T2, signoff/frac_mirror.toml).
- The DAC's normal-mode pedestal was chosen between 16 and 15 units from schematic runs of
  `trimmed` at the four corners and four crossings (T8).

### B13. The DAC ran out of headroom at 1.08 V when hot (design review K7, R8)
- Seen: the spread record of 6a947e0 at slow_hot: the step from 1.2 to 1.08 V cut the tail
  current 8.2 %, of which the DAC's headroom 4.6 %, the reference 3.0 % and the mirror 0.8 %; iin
  sat at 0.285 V, where the DAC sinks 6 % less than at 0.6 V (a DC sweep of the DAC alone).
- Cause: the pMOS diode's VSG (0.8 V at ss and 105 C with W/L 400) and the DAC units' own Vdsat at
  I_u ~ 13 uA (B10).
- Fix: the DAC sinks half the current. cgm_ref's replica is 16 DAC units fed 8 I_ref (I_u =
  I_ref / 2), and frac_mirror's pMOS mirror is 1:2 (16 output units against 8 input, the cascode
  branch 4 units), so the tails carry what they did. The input's VSG falls and the units' Vdsat
  with it: iin 0.348 V at slow_hot, where the DAC's part of the supply step is -0.6 %. bias_supply
  on the schematic: 2.58 / 4.52 / 3.25 / 2.46 % at tt / slow_hot / slow_cold / fast_cold (2.70 /
  6.46 / 3.45 / 2.57 % before, CI run of 7d77f3b); the rest at slow_hot is the reference's own
  (its cascode MC2 leaves saturation at 1.08 V and 105 C), not touched here.
- Not taken: DAC units at W/L 4 (8u/2u) kept the current at 0.285 V within 4 % but lost output
  resistance (-1.4 % from 1.32 to 1.2 V at tt), which would break bias_supply at tt and fast_cold;
  a level-shifted pMOS diode (a source follower from iin to the mirror's gate) puts a second pole
  on a gate line of about 10 pF, unstable without some 60 pF of compensation.

### B14. A temperature term in the reference (design review K6, K8)
- Seen: with B12 and B13 alone (schematic spread runs), x at the onset code was 1.050 at slow_cold
  and 0.989 at slow_hot: the same die, 6 % apart, from its temperature step (the reference's I_u
  rises 35 % from 27 to 105 C, the lines' loss 14 % and the pair's -G at a fixed current falls
  11 %).
- Fix: 8 % of the reference's R in rhigh (0.6 kohm, w 1 um, l 0.5 um, the kit's shortest, -2300
  ppm/K) in series with rppd (21.5 um), so that I_u rises faster with temperature: 4.17 / 5.75 /
  8.08 uA at -40 / 27 / 105 C at tt (4.31 / 5.75 / 7.78 before), the same 5.75 uA at 27 C. It acts
  in both modes and is zero at the trim point; rhigh's own corner spread (+-25 %) moves the onset
  code at ff from 10 to 9, which B12's fraction follows. Design notes T3 had tried 10 % in rhigh
  without B12, when the onset code's move at ff cost loss.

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

### D9. Two detector benches started with the latch half-way (design review J2)
- Seen: `det_transfer` and `det_hold` started from the operating point with the StrongARM's SR
  latch metastable (qi = qb) until their first strobe; the comparator bench's old idle reading
  (1659 nA at slow_cold) was such a latch, not leakage.
- Fix: both benches give the comparator its own supply and start the SR latch at q = 0 (`.ic`),
  the StrongARM in reset (clock low) for the 160 ns before the first decision. Their idle
  currents are means over 10 ns with the clock low and no tone: before the first decision
  (105 to 115 ns) and, in `det_hold`, after it (290 to 300 ns). A first reading at one instant in
  `det_hold` (150 ns) gave 8.75 nA at tt: step 1's tone was already on and moved the inputs.
- Re-read on the drawn leaves (doc/records/drawn.md): the comparator idles at 0.60 nA (tt), 3.81 nA
  (slow_hot, 105 C), 0.010 nA (slow_cold) and 0.73 nA (fast_cold) before its first decision, and
  within 0.05 nA of that after it; the decisions and levels of both benches are in the record
  (trip_mv 46.7 mV at tt drawn, 44.4 on the schematic leaves: detector_trip stays pending).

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

### L3. Every leaf drawn: the resistors' marks (design review J1)
- Seen: the first kick and reference layouts failed LVS: "the resistor ... has no EXTBlock
  (111/0), so it is no device"; the kit's DRC deck recognises rppd and rhigh by the same mark.
- Cause: the kit's Magic output rule for EXTBlock (`bloat-all` from the resistor types) writes
  nothing, and there is no Magic output rule for rhigh's nSD (7/0).
- Fix: the kick and the reference give EXTBlock as the MASKHINTS_EXTBLOCK property of the top
  cell (the resistor's poly, heads included, grown by 0.18 um: Rppd.d), which the rule's
  `mask-hints` writes from Magic itself; the detector, with rhigh, adds EXTBlock and nSD over
  each resistor body with KLayout after Magic has written the GDS (layout/peak_det.tcl).

### L4. Layout traps met drawing the reference and the detector
- Dummy plates shorted nbias, vdd and vss: each end dummy's Metal1 plate spanned the column from
  the upper device's drain to the lower one's source, and at 3 and 5 um pitches reached the next
  column's drain. Fix: a plate a device, stopping 0.35 um short of the other band (cgm_ref).
- Metal notches: a 0.3 um Metal2 strap under a 0.86 um resistor head pad left 0.075 um notches
  (M2.b); 0.26 um lines under 0.3 um via pads left 0.02 um ones. Fix: straps as wide as the pads.
- Minimum metal area (0.144 um^2) on Metal2 to Metal4 via-stack pads of 0.3 x 0.3 um: 0.3 x 0.5 um
  pads in the middle of every stack and on resistor ends reached only by a via.
- A via stack that started at Metal4 left XCVB's top plate on a net of its own (LVS): stacks run
  from Metal2 to Metal5 under every TopVia1.
- A gate contact pad 0.14 um from a 0.3 um drain's via pad (M1 space), a 5 nm Metal1 neck at a
  dummy tie, and a TopMetal1 sliver under 1.64 um at an off-centre strap: each moved or centred.

### L5. Probe devices renamed on every drawn leaf
- Seen: with the kick drawn, `trimmed` failed: "no such device ... xkick.xmk": the same-die probes
  (design notes W6) had moved to blocks that stayed schematic, and none is left.
- Fix: bench/trimlib.py finds each probe device, and the two kit resistors of the noise run, by
  its nets in the cell's netlist as the sign-off supplies it (the gate and the drain and source
  nets; a resistor's two ends), schematic or extracted alike (`find_device`, with tests).

### L6. The drawn comparator's offset came from its wiring
- Seen: the first drawn StrongARM read os_mv +1.48 mV at tt against -0.02 mV on its schematic
  (bench/cmp_offset.sp); after symmetry fixes a finer ramp (0.0625 mV a strobe, a scratch copy of
  the deck) still read 0.27 mV against 0.02 mV.
- Cause: dynamic offset from unequal strays. clkb, which steps as the decision starts, coupled
  0.029 fF more to x2 than to x1 (the clock inverter and XMR5 off the axis, a Metal3 clkb line
  facing x2's crossing); on the schematic 0.03 fF more from x1 to clkb moves os_mv by -0.6 mV,
  0.5 fF more on p1 by -5 mV. Magic couples each edge to neighbours up to 8 um away, so p1's
  track, below the reset and pMOS rows, carried 0.027 fF more than p2's; and x2 takes 0.03 to
  0.04 fF of static load from the SR latch side.
- Fix (layout/strongarm.tcl): XMR5 and the clock inverter on the axis, turned by 90 degrees so
  that each is its own mirror image; clkb on Metal4, clear of the cross-coupling; Metal2 on the
  input row's tap ring so that p1 and p2 see the same neighbours (within 0.001 fF); x1 on Metal3
  for the bridge's length and one named trim (xTrim: a vss strip 0.21 um from x1's riser) for
  the latch side's load. The drawn block reads the schematic's os_mv at tt, slow_hot and
  fast_cold (-0.017, 0.233, -0.017 mV), also on the finer ramp.

### L7. The drawn detector's baseline sat 0.5 mV low
- Seen: the drawn peak_det's quiet level (bench/det_quiet.sp) read 0.35 to 0.54 mV more
  negative than its schematic (tt -7.28 against -6.76 mV; fast_cold -8.62, 0.38 mV from the
  row's -9 mV bound). h and outp were unchanged; outn, the held baseline, had moved.
- Cause: the baseline's wiring (the bs route to XCS and outn's riser) crossed the sampb line but
  not the sample line: C(bs, sampb) 0.089 fF against C(bs, sample) 0.037 fF. When the sample
  phase ends, sample falls and sampb rises by VDD, and the difference stays on the ~0.25 pF held
  node: about 4.8 mV per fF.
- Fix (layout/peak_det.tcl): both wires also cross the sample line and run along it (tabs T_BS =
  2.0 um, T_OUT = 1.9 um, mirrored on outp): outn 0.071 / 0.072 fF, bs 0.109 / 0.090 fF; the
  0.019 fF left on bs offsets about 0.1 mV from the held side's wiring to vss. The drawn level is
  within 0.06 mV of the schematic's at tt, slow_hot and fast_cold (-6.82, -5.85, -8.07 mV).
  Tried before it: crossing only (-7.06 mV at tt), 0.5 um tabs (-7.00), exact balance (0.15 mV
  off at tt).

### L8. The die on its drawn leaves: what moved, and the re-centring
- Seen: with every leaf drawn (first cut), `trimmed` at tt read fc 6.118 GHz and BW 1.297 GHz
  against 6.111 and 1.242 on the CI run of 21686fc, the onset one code higher (16 against 15);
  at slow_cold the trim landed at code 23 against an onset of 22 (the trial at the onset read
  quiet, -1.5 mV) and stable_gamma fell to 0.779 (row 0.8).
- Cause 1, the inverters: the schematic's estimated bottom-plate loads (Cb01 = Cb23 = 41 fF on the
  ports, Cb12 = 20 fF on a2) were ten times the drawn plates' (4.6 fF and 3.0 fF, extracted). Seen
  from the line end, the port is G ~ w^2 C01^2 R / (1 + (w R (C01 + Cb))^2): 8 % more port loading
  with 4.6 fF than with 41 fF, so the bandwidth rose and the onset needed one code more.
- Cause 2, the detector: its follower gates carried 4.9 fF of stray each (a 30 um Metal2 route,
  the gate contacts, the coupling caps' plates) against 1 fF estimated; the coupling ratio k fell
  from 0.81 to 0.77 and the held level at a given tone by (0.77/0.81)^2, so a trial just above the
  onset read quiet at the slow corners, and the trim sat one code higher, where the stable region
  is smaller.
- Fix, by design: C01 = C23 = 387 fF (16 um, jinv387), which gives the same port conductance at the
  line end as 411 fF with the estimated load; the detector's coupling caps turned round (bottom
  plate on a2/b2), its gate routes shortened (Metal5) and Cc raised from 60 to 72.5 fF (drawn k
  0.81). The limits were not touched; C12 (204 fF) and the lines are unchanged.
- Result (`make drawn-record`, doc/records/drawn.md: schematic leaves / drawn leaves, the same
  circuits): every corner trims at its onset (tt 15, slow 21, fast_cold 10; the schematic leaves
  trim one code above it at tt and slow), stable_gamma 0.882 / 0.892 / 0.831 / 0.929 at tt /
  slow_hot / slow_cold / fast_cold, BW 1.208 to 1.426 GHz, fc 6.096 to 6.173 GHz.

### L9. Causes of the moves in the drawn-leaves record
Every figure of `trimmed` moved beyond the runs' own noise at every corner (doc/records/drawn.md),
from four causes:
- The trim code (tt, slow_hot, slow_cold: one code lower drawn, at the onset). Both sides have
  the same onset code; the trial at the onset code, the decision nearest the threshold, read
  -1.44 mV (quiet) on the schematic leaves and +0.89 mV (oscillating) drawn at tt, so the drawn
  die trims at its onset and the schematic one a code above it. That trial grows from just above
  x = 1, and where within the code the crossing falls moves with the strays at the line ends; one
  code above it the two sides read within 4 % (13.16 and 13.67 mV at tt). Where the code is one
  lower, the normal-mode current is 3 % lower: Idd falls 0.09 to 0.14 mA, the loss rises 0.2 to
  0.3 dB, the bandwidth widens, stable_gamma rises 0.012 to 0.020 and mu_min by 0.05 to 0.09,
  and the |Gamma| = 0.8 kick settles sooner; with both ports open the die now settles at
  slow_hot (17.4 ns) but still not at tt and slow_cold.
- fc, 25 to 32 MHz higher drawn at every corner and sample: the inverters' loads at the line ends
  (C01 = 387 fF with its plate's 4.6 fF, against 411 fF drawn as a bare device on the schematic
  side; the drawn plates and stubs, 2.5 to 3.2 fF on the top side) and the detector's drawn
  strays on a2/b2. A 0.5 % move inside the 5 % window; not re-centred further.
- fast_cold, at the same code on both sides: the extracted strays alone; loss 0.19 dB lower,
  stable_gamma 0.007 lower, the open-ports kick 0.8 ns longer.
- The samples: drawn and schematic samples are other dice (the extraction merges fingers into
  one device a group, with one mismatch draw of the summed area, and renames every device), so
  their codes and margins move by one or two codes either way; the spreads agree (quiet margin
  6.41 to 7.28 mV schematic, 6.57 to 7.50 mV drawn; stable_gamma 0.851 to 0.888 and 0.860 to
  0.878).
- The block rows: the reference, comparator and kick read their schematics' figures to the 4th
  digit (an operating point, a decision on balanced strays, a current set by the resistor); the
  detector's quiet level is within 0.12 mV (L7); the J-inverter cells carry 0.35 to 0.64 % more
  than the bare device (their stubs' t-to-b coupling). The whole-die detector bench's trip
  amplitude moves by -2.3 to +2.7 mV with the drawn detector's gain (a rise above the quiet
  level 6.6 % higher than at Cc = 60 fF where 10 % was expected, L8), its quiet level by under
  0.7 mV.

### L10. The DAC's wider array broke the latch-up rule
- Seen: the DAC drawn with its normal-mode pedestal (B12: 46 units, a 7 x 7 core in a 9 x 9 ring
  of dummies) failed the kit's LU.b: the centre unit's n+ lay 21.4 um from the nearest substrate
  tie (at most 20 um).
- Fix: a p+ tie strip in every gap between rows, from the ring to the tap bar, under each row's
  vss line; every unit still has the same strips above and below it (layout/dac.tcl).
  `signoff run signoff/dac.toml` then ended SIGNOFF PASS: DNL 0.100 / 0.077 / 0.127 LSB worst
  over 30 mismatch samples at tt / slow_hot / fast_cold, the normal-mode pedestal 14.90 to 15.07
  LSB; without mismatch the extracted DNL is within 0.003 LSB of the schematic's.

### L11. A Metal1 notch beside the DAC's tap ring (M1.e)
- Seen: 0.20 um of Metal1 space between the tap ring's 0.5 um Metal1 and the first row's
  0.38 um vss line, over the 47.5 um from the ring's left side to the tap bar, midpoint (20.8,
  -23.5) um; M1.e asks 0.22 um beside a line wider than 0.3 um over a run of more than 1.0 um.
  The kit's KLayout deck, as `signoff run signoff/dac.toml` runs it, reported no violation.
- Cause: the line joins the ring at both ends, so the gap is a notch within one polygon. The
  deck's M1.e is a two-layer separation, Metal1 against Metal1's wide part, and on this GDS it
  returns nothing; a one-layer space check of Metal1 with M1.e's figures returns the pair.
- Fix: the first row's vss line reaches down into the ring (layout/dac.tcl). The one-layer check
  then returns no pair, and `signoff run signoff/dac.toml` ends SIGNOFF PASS with the figures
  of L10 (worst DNL at tt 0.100526 LSB, as before the fix).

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

### N5. The noise figure could not find the reference's resistor
- Seen: every `trimmed` run failed after its trim: "0 devices rppd on {'s2', 'vss'} in cgm_ref".
- Cause: B14 split the reference's R; the rppd now runs from s2 to rh.
- Fix: the noise bench finds it on s2 and rh (bench/trimlib.py NOISE_RESISTORS); the extracted
  reference keeps the label rh.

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

## Stability with other terminations

### T1. The trimmed filter was only conditionally stable (design review H6)
- Seen (design review H6; k = 3/5): two-port S of the trimmed die held at its code, each port
  50 ohm: Edwards-Sinsky mu from 1 to 14 GHz as low as -0.68 / -0.58 / -0.61 / -0.63 at tt /
  slow_hot / slow_cold / fast_cold, near 7.9 GHz; reflection gain at both ports from about 6.6
  to 8.5 GHz (|S11| up to 1.17); a kick with both ports open grew into a sustained 0.5 to 0.7 V
  peak-to-peak oscillation. The stable region, the largest |Gamma| that both ports may present
  at once (bench/meas.py stable_gamma), was 0.633 at tt, binding at 6.55 GHz, the upper band
  edge (held-die scratch run of the k = 3/5 die at its trim code 16).
- Cause: the fixture's line has a series R' constant over frequency, so its differential
  conductance falls with frequency (3.83 mS at 6.0 GHz, 3.05 at 7, 2.63 at 8, 2.47 at 9; T6);
  the pairs' negative conductance is nearly flat, so a trim that cancels the loss at the centre
  (x = 1.03 to 1.16, model) over-cancels it from the upper band edge up, and the filter then
  leans on its ports above the band.
- Fix: the normal-mode fraction k from 3/5 to 3/6 (frac_mirror: 3 normal-mode diode units, not
  2; layout redrawn with a dummy at the centre so that both diode groups and both tails share
  one centroid). The test mode and the trim are unchanged. x falls by 1/6 (model fit: 0.92 to
  0.98 at tt, ss and ff, `make model-params`), stable_gamma rises to 0.835 (slow_cold) to
  0.896 (slow_hot), and the kick at |Gamma| = 0.8 with the worst phases settles in 6 to 13 ns.
  The cost is loss: the insertion loss rises by 1.8 to 2.8 dB (2.68 / 3.97 / 1.98 / 2.96 dB at
  tt / slow_hot / slow_cold / fast_cold against -0.10 / 1.77 / -0.25 / 1.21), and the noise
  figure's stretch row (13 dB) is missed at slow_hot (13.08 dB). Figures: `signoff sim
  signoff/sikar.toml trimmed --corner C` on the design of commit 78f8609 (extracted pair, DAC
  array and fraction mirror), equal to the CI run of 21686fc. The redrawn fraction mirror moved
  fast_cold's trim from code 10 to 11 (onset 10; its trial at code 10 read +0.23 mV, below the
  threshold: a decision at the onset code goes either way, within decision_at_onset).
- mu >= 1 is not reached: mu_min -0.17 to -0.45 (T5), and with both ports open the kick still
  rings at tt and slow_cold after 30 ns (open_ports_kick, pending). The idle state (T7) is the
  product's answer for a port left unterminated.

### T2. The fraction k against loss and the stable region
- The trade-off at the four corners, `make k-tradeoff` (bench/k_tradeoff.py,
  doc/records/ktable.md): the die of this design trimmed at 27 C and 1.2 V, then held in normal
  mode at the codes that give k = 0.40 to 0.60 of the test-mode current at the trim code (the
  fraction that whole code gives is within 0.01 of k, 0.59 for 0.60). Corners in the order tt /
  slow_hot / slow_cold / fast_cold:

  | k | insertion loss (dB) | bandwidth (GHz) | mu_min, 1 to 14 GHz | stable_gamma |
  |---|---|---|---|---|
  | 0.40 | 4.95 / 5.85 / 3.88 / 5.01 | 1.41 / 1.58 / 1.48 / 1.30 | 0.79 / 0.91 / 0.54 / 0.94 | 0.966 / 0.974 / 0.951 / 0.984 |
  | 0.45 | 4.06 / 4.90 / 2.94 / 3.99 | 1.34 / 1.50 / 1.41 / 1.24 | 0.02 / 0.39 / -0.10 / 0.13 | 0.932 / 0.939 / 0.903 / 0.953 |
  | 0.50 (drawn) | 2.68 / 3.97 / 1.98 / 2.96 | 1.24 / 1.42 / 1.34 / 1.18 | -0.45 / -0.17 / -0.38 / -0.37 | 0.858 / 0.896 / 0.835 / 0.907 |
  | 0.55 | 1.23 / 3.07 / 0.99 / 1.91 | 1.12 / 1.34 / 1.25 / 1.11 | -0.61 / -0.41 / -0.52 / -0.56 | 0.746 / 0.846 / 0.747 / 0.835 |
  | 0.60 | 0.16 / 2.20 / -0.07 / 0.79 | 1.02 / 1.26 / 1.15 / 1.02 | -0.67 / -0.53 / -0.60 / -0.66 | 0.655 / 0.787 / 0.647 / 0.733 |
- k is chosen from the two binding corners: stable_gamma at slow_cold (the highest x after the
  27 C trim: the reference's current falls less than the pairs' need at -40 C) and the insertion
  loss at slow_hot (the lowest x). Only whole diode units give k (k = 3/N): 3/5 misses
  stable_gamma (0.65 to 0.79 above), 3/6 meets it with 0.035 to spare at slow_cold and leaves
  1.0 dB of loss margin at slow_hot, and 3/7 (0.43) would put slow_hot's loss near 5.3 dB, past
  the limit. No k between 0.40 and 0.60 reaches mu >= 1 at every corner within 5 dB.

- Rerun on the held trim's design (k = (3/7)(15 + code)/(11 + code), drawn k 0.495 / 0.481 /
  0.481 / 0.510 at the trim codes; `make k-tradeoff` on 68ef20a, doc/records/ktable.md), loss and
  stable_gamma at tt / slow_hot / slow_cold / fast_cold: k near 0.45, 4.20 / 3.64 / 2.93 /
  4.45 dB and 0.940 / 0.881 / 0.905 / 0.970; k near 0.50 (the drawn), 3.01 / 2.35 / 1.89 /
  3.13 dB and 0.882 / 0.802 / 0.831 / 0.918 (the held codes of the k table differ from the
  trim's at the slow corners, so these are not the CI's figures); k near 0.55, 1.78 / 1.36 /
  1.09 / 2.23 dB and 0.797 / 0.729 / 0.760 / 0.864. slow_hot's stable region now binds the upper
  end, no longer slow_cold's, and its loss still the lower end; frac_mirror's k_ratio window is
  taken from this table (signoff/frac_mirror.toml).

### T3. Other changes tried for the same stable region (not taken)
- Stronger port coupling (C01 = C23 x 1.1 and x 1.2 in area; scratch held-die runs at the onset
  code, k = 3/6): the trim finds its onset with the same ports, so the onset code rises (21 to 23
  and 25 at ss) and x after the trim is the same fraction of a larger onset: the loss falls
  (slow_hot 3.97 to 3.50 and 3.09 dB) and stable_gamma falls with it (slow_cold 0.835 to 0.785
  and 0.737). A weaker C12 (x 0.9) narrowed the band and left stable_gamma unchanged.
- A temperature term in the reference (10 % of R in rhigh, -2150 ppm/K, so that I_u rises
  faster with temperature and the normal-mode x spreads less between slow_cold and slow_hot;
  scratch held-die runs): slow_cold stable_gamma 0.835 to 0.867, but slow_hot's loss only 3.97 to
  3.88 dB, and rhigh's process spread moved fast_cold's onset to code 9, where the held die
  loses 4.03 dB. Not taken.

### T4. The stable region's figure
- stable_gamma is the largest |Gamma| that both ports may present at once, at any phase and
  frequency from 1 to 14 GHz, with no natural mode in the loop: 1 / max over f of the structured
  singular value of S for a diagonal termination. For two scalar blocks this equals its
  D-scaled bound, which has a closed form (bench/meas.py structured_gain); the worst phases come
  from a phase search that must meet it (a disagreement is an error, not a figure). The die is
  reciprocal, so the figure equals the small-gain bound 1 / max sigma_max(S) (the scratch runs of
  T1 to T3 printed both, equal to the third decimal); it is exact, not only sufficient.
- The check by a kick: both ports terminated at |Gamma| = 0.8 (the row's bound) with the phases
  that close the loop where the bound binds, each as a matched T attenuator into a lossless
  reactance to ground (the same |Gamma| at every frequency, bench/meas.py gamma_termination),
  and the 1 mA kick of the stability row. At k = 3/5 that kick never settled (tt, 150 ns); at
  k = 3/6 it settles in 6 to 13 ns.
- The first termination put the phase in a shorted lossless 50 ohm line (ngspice's T element)
  behind the pad. At the crossing ff / 1.08 V / 105 C its run had not finished after 8 minutes
  (the same deck with the equivalent inductance: 25 s, 11,227 points; the other corners took
  about a minute with the line). A lumped L or C behind the pad gives the same |Gamma| at every
  frequency, so the line was dropped.
- Cost: the kick with both ports open oscillates at some corners and is then stepped at about
  2 ps (71,622 points for 150 ns at tt, k = 3/5), so its run is 30 ns after the kick, and the
  |Gamma| kick's 60 ns; a first version with 150 ns runs took 10 minutes of measurement a die.

### T5. Three attempts at mu >= 1 (design review H6)
Each attempt was first run on ideal elements (`make stability-attempts`, bench/stability_ideal.py,
doc/records/stability_attempts.md: the fixture's lines, plain C inverters, an ideal -x G_L with
31 fF across each line, the pairs' common-mode shunt left out), then on the die's transistors
(scratch held-die runs: the onset found at the trim point with the elements added, then onset and
onset + 1 held in normal mode at the corner). Goal: mu >= 1 from 1 to 14 GHz at every corner with
the insertion loss at most 5 dB (3 dB as the goal), centre and bandwidth in their windows.
- Baseline (ideal, flat -x G_L): a flat negative conductance is stable with any termination only
  below the lines' lowest conductance (2.47 mS at 9 GHz, 0.73 G_L); mu reaches 1 at x = 0.82,
  where the loss is 5.75 dB. Lowering k alone does not reach it within 5 dB (tt: mu 0.79 at
  k = 0.41, 4.95 dB; doc/records/ktable.md).
- Attempt 1, a resonant damper across each line. A series R-L-C tuned to 8 or 9 GHz (3 nH, Q 12)
  has no selectivity there (a 3 nH spiral has 150 to 170 ohm of reactance against R ~ 400 ohm):
  5.5 to 5.9 dB at mu = 1; a low R shorts the line and cannot be re-centred. A lambda/2 stub:
  5.1 to 6.1 dB. The dual form, a resistor behind a parallel L-C trap at the band centre (open at
  6 GHz, loading the line on both sides), reaches mu >= 1 at 0.9 to 2.7 dB on ideal elements but
  narrows the band (0.58 to 0.80 GHz unless the inverters are widened). On transistors (rppd
  404 ohm, 3 nH with Q 12 as an ideal L and series R, since the kit has no inductor model;
  cap_cmim 227 fF): mu >= 1 only at k = 0.5, with 3.1 to 5.3 dB (slow_hot 5.03 to 5.30 dB), and
  its loss raises the onset at the slow corners to code 31, past dac_span's 27. Not taken.
- Attempt 2, a narrowband negative conductance -G0 H(f), H a band-pass at 6.0 GHz of quality Qn
  (ideal): Qn = 1 reaches mu >= 1 at 2.90 dB with a 1.01 GHz band; Qn = 2 at 1.12 dB but a
  0.72 GHz band (1.18 dB and 0.85 GHz with wider inverters); Qn of 4 and more narrows the band to
  0.27 to 0.47 GHz. Qn of 1 to 2 needs a pair whose gates are fed from the opposite drains
  through a tuned network (an L-C tank of 2 to 3 nH resonated with the gate capacitance, or a
  transformer): two spirals a pair, more tail current for H(f0) < 1, and a re-scaled DAC; an
  R-C band-pass reaches only Qn 0.5 (4.6 dB). Not run on transistors: it is a new pair topology,
  not an added element. Not taken.
- Attempt 3, port coupling that loads the resonators more above the band. A series C into
  50 ohm to ground at each port bounds the impedance that any termination can present above the
  band, where a termination would pull a resonance up towards the lines' conductance minimum:
  200 fF (-j130 ohm at 6 GHz) reaches mu >= 1 at 2.37 dB on ideal elements. On transistors
  (cap_cmim 11.5 um square, rppd 49.9 ohm, at p1 and p2), k = 3/5: mu 1.025 to 1.041 at every
  corner (the onset falls by 3 to 4 codes: the inverters then load the resonators less), band
  0.91 to 1.14 GHz, but the loss at slow_hot is 4.74 dB at onset + 1 and 5.20 dB at the onset
  code, where the trim may land (decision_at_onset allows 0 or 1): the insertion_loss row would
  fail. At k = 3/6: 5.3 to 6.9 dB. Its noise cost (a 50 ohm resistor at the input) was not run.
  Not taken: the design meets stable_gamma with less loss (T1), and mu >= 1 stays a stretch row,
  unmet (-0.17 to -0.45).
- What limits every attempt is the spread of x over the corners after one trim at 27 C (about
  1.12 between slow_cold and slow_hot): a window of x that is stable with any termination and
  within 5 dB of loss at both ends is narrower than that spread.
- Attempt 3 rerun on the held trim's design (`make absorber-record`, doc/records/absorber.md,
  every leaf extracted; the absorbers in the trim and the measurement): mu_min 1.030 / 1.038 /
  1.035 / 1.023 at tt / slow_hot / slow_cold / fast_cold and both-ports-open decays of 2.0 to 2.4
  ns, but the onset falls by 4 to 5 codes (11 / 16 / 16 / 7) and the loss is 5.97 / 6.64 / 5.77 /
  6.03 dB, over the 5 dB row at every corner: the narrower spread (T8) did not open a window for
  it at k near 0.5. Not taken.

### T6. The loss law of the lines (design review H6)
- A top-metal line's conductor loss follows the skin effect: the kit's parasitics file
  ($PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf) gives TopMetal2 3.0 um thick at
  0.011 ohm/sq (TopMetal1 2.0 um at 0.018 ohm/sq) over 4.8 um of oxide, a resistivity of
  3.3 uohm cm: the skin depth is 2.9 um at 1 GHz, 1.2 um at 6 GHz and 0.77 um at 14 GHz, below
  half the thickness above about 3.7 GHz, so R' grows like sqrt(f) from about 4 GHz (and more
  with edge crowding). Substrate loss is a shunt conductance through the oxide into the lossy
  silicon, growing as (w C_ox)^2 R_sub while w C_ox R_sub << 1, unless a metal plane screens it;
  no substrate resistivity was found in the kit's text files. Either mechanism makes the loss
  grow with frequency.
- Lines alone (bench/fixture_law_*.sp through `make loss-law`, each law with Q = 3.4 at
  6.53 GHz and the same Z0 and f(lambda/2)): the differential conductance between the ends at 6,
  8 and 9 GHz is 3.83, 2.63, 2.47 mS with R' constant (the design's fixture); 3.61, 3.01, 3.02 mS
  with R' as sqrt(f); 3.46, 3.35, 3.57 mS with constant Q. The constant-R' fixture is the least
  damped above the band, and it stays the design's model: no gate moves to a kinder law.
- The trimmed die on each law (`make loss-law`, doc/records/loss_law.md; extracted pair, DAC
  array and fraction mirror, k = 3/6; each law trims its own die at 27 C and 1.2 V). Corners in
  the order tt / slow_hot / slow_cold / fast_cold:

  | line law | stable_gamma | mu_min | both ports open: decay (ns; 30 = never) | insertion loss (dB) | fc (GHz) |
  |---|---|---|---|---|---|
  | R' constant (the design) | 0.858 / 0.896 / 0.835 / 0.907 | -0.45 / -0.17 / -0.38 / -0.37 | 30 / 8.5 / 30 / 10.1 | 2.68 / 3.97 / 1.98 / 2.96 | 6.11 / 6.07 / 6.10 / 6.15 |
  | R' as sqrt(f) | 0.945 / 0.976 / 0.912 / 0.983 | 0.48 / 0.92 / 0.24 / 0.94 | 7.2 / 4.2 / 11.5 / 5.0 | 2.48 / 3.37 / 1.81 / 2.93 | 5.94 / 5.85 / 5.94 / 6.02 |
  | constant Q | 1.019 / 1.025 / 0.958 / 1.014 | 1.02 / 1.03 / 0.81 / 1.02 | 5.5 / 4.5 / 8.1 / 5.0 | 2.12 / 2.38 / 1.20 / 2.28 | 5.84 / 5.72 / 5.84 / 5.94 |

  With a loss that grows with frequency the stable region widens and the die is stable with both
  ports open at every corner; with constant Q it is unconditionally stable but at slow_cold. The
  lower fc on those laws is the line's inductance, which a causal loss law moves with it (+1.2 and
  +1.6 % at 6 GHz against 6.53 GHz, fixture/line_law.py), not the loss: a die on such a line would
  be re-centred by its length. The gates stay on the constant-R' fixture.

### T7. The idle state with both ports open
- `idle` = 1 holds quench in normal mode (rtl/sikar_seq.sv): the quench switches lift both tail
  nodes, the pairs are cut off and the lines keep their own loss. `bench/idle.py` (row
  idle_open_kick) holds the die quenched at code 31 with both ports open and kicks it: the ring
  settles to 1 % in 1.63 / 1.63 / 1.89 / 1.86 ns at tt / slow_hot / slow_cold / fast_cold (row
  at most 20 ns), with 6.1 / 6.4 / 3.9 / 5.4 mA of supply current (the tails still sink their
  code's current, through the quench switches). Runs: `signoff sim signoff/sikar.toml idle
  --corner C` on the design of commit 21686fc.

### T8. The spread of x after the one trim, and its goals (design review K2, K6 to K9)
- Seen: the spread record of 6a947e0 (doc/records/spread_before.md, every leaf extracted): x at
  the onset code 0.987 / 0.954 / 1.051 / 0.956 at tt / slow_hot / slow_cold / fast_cold, a spread
  of 1.10. Its parts: process at the trim point +6.7 % at ss and -3.2 % at ff (the code, B12);
  temperature at ss -5.0 % hot and +1.3 % cold (at tt -1.7 % hot, at ff +1.3 %); the supply step
  to 1.08 V at slow_hot -4.6 % (the DAC's headroom -4.6 % and the reference -3.0 % of tail
  current, B13). The trimmed die: loss 3.84 dB at slow_hot and 3.36 dB at fast_cold, stable_gamma
  0.831 at slow_cold, the noise figure 13.10 dB at slow_hot, stable_gamma 0.795 at ss / 1.32 V /
  -40 C.
- Goals, in one run: spread at most 1.05 over the four corners, loss at most 3.3 dB, stable_gamma
  at least 0.85 and the noise figure at most 13 dB at every corner; stable_gamma at least 0.8 at
  every crossing where the die is trimmed; bias_supply no worse.
- What binds: stable_gamma is not a function of x alone. Over the runs below, at the same loss the
  hot dice have about 0.03 less stable region than the cold ones: for 0.85 a cold die needs about
  2.1 dB of loss, a die at 27 C 2.5 dB and a hot one 3.1 dB. At slow_hot the window between 3.1
  and 3.3 dB is about 1.5 % of x, less than one code (about 2 % of x at code 21), and the trim
  lands at the onset or one code above it (decision_at_onset): no fraction holds both goals there
  on every die. A flat x (spread 1.0) is not what the stable region wants: x should fall by about
  4 % from -40 to 105 C.
- Attempt 1 (B12 with a normal-mode pedestal of 16 units, B13, B14; schematic runs of
  `signoff sim signoff/records/records.toml trimmed --corner C --schematic` and of `spread`):
  x at the onset code 1.009 / 1.000 / 1.013 / 0.968 (spread 1.046); the trimmed die (codes 15 /
  22 / 22 / 10, one above the onset at ss and ff): loss 2.75 / 2.76 / 2.28 / 2.87 dB,
  stable_gamma 0.865 / 0.828 / 0.860 / 0.903, noise figure 11.47 / 12.94 / 9.32 / 10.08 dB; at
  the crossings stable_gamma 0.830 (slow_cold_high), 0.772 (fast_hot_low), 0.739 (ff_hot_high),
  0.806 (tt_hot_high): the hot dice over-cancelled, most at ff (design review K8), where the
  mirror's normal-mode gain rises 8 % from 27 to 105 C (below).
- Attempt 2 (the pedestal at 15 units, the design; the same schematic runs, the trim deck without
  its 1 Tohm shunts but at tt, W11): x at the onset code
  0.987 / 0.984 / 0.995 / 0.941 (spread 1.057); the trimmed die (codes 15 / 22 / 22 / 10): loss
  3.15 / 3.08 / 2.54 / 3.32 dB, stable_gamma 0.889 / 0.848 / 0.878 / 0.926, noise figure 11.57 /
  13.02 / 9.38 / 10.19 dB; crossings 0.852 / 0.817 / 0.790 / 0.837. Every goal within 0.02 of its
  bound or met, three just missed (slow_hot's stable region and noise figure, fast_cold's loss)
  and the crossing ff_hot_high.
- Attempt 3: the same design with every leaf drawn and extracted (CI run of 63c0e9b and `make
  spread-record`, doc/records/spread.md): x at the trimmed dice's codes 0.987 / 0.998 / 1.015 /
  0.970, a spread of 1.046 (1.057 at the onset codes); the trimmed die (codes 15 / 22 / 22 / 10):
  loss 3.01 / 3.00 / 2.42 / 3.13 dB, stable_gamma 0.882 / 0.844 / 0.871 / 0.918, noise figure
  11.42 / 12.90 / 9.25 / 10.02 dB; crossings 0.844 (slow_cold_high), 0.811 (fast_hot_low), 0.784
  (ff_hot_high), 0.834 (tt_hot_high); bias_supply 2.65 / 4.56 / 3.40 / 2.54 %. Met: the spread,
  the loss and the noise figure at every corner, bias_supply. Missed, listed in signoff/pending:
  stable_gamma at slow_hot (0.844) and at ff_hot_high (0.784).
- Left: the ff die's hot over-cancellation is frac_mirror's normal-mode gain, +13.6 % over 60/7 at
  ff and 105 C against +2.9 % at tt and 27 C (a DC run of the chain at code 9): the normal-mode
  diode units sit at VGS 0.14 V there (weak inversion, L 0.5 um), below the y + Vdsat their
  cascodes need, so the diode units' drains sit at 0.13 V against the tails' 0.23 V. Curing it
  needs units in moderate inversion (about 16 times the density: narrower or longer units),
  which costs the tails' headroom at slow_hot (tail_margin_normal 59 mV on the schematic); not
  tried here.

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

### S3. The spread bench's DAC bits shorted the probe pair's drains
- Seen: the first spread runs read the pair's -Re Y as -0.29 mS on the chain's tail and +3.3 mS
  on a fixed one at the same current.
- Cause: the DAC's bit sources were named b1 ... b4, the same nodes as the probe pairs' drains, so
  three drains sat on DC sources.
- Fix: the bits are c0 ... c4 (bench/spread.py).
