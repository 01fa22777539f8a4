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
