# Sikar: Q-enhanced 6.0 GHz bandpass filter, IHP SG13G2 (datasheet)

## 1. Description

Sikar is a second-order bandpass filter IP for the 6 GHz receive path of a radio chip on IHP
SG13G2 (sg13_lv devices, 1.2 V). Two lossy half-wavelength lines (Q 3.4 at 6.53 GHz, 34.2 ohm),
coupled to each other and to 50 ohm ports by cap_cmim J-inverters (C01 = C23 = 387 fF, C12 =
204 fF), form the filter; an nMOS
cross-coupled pair across each line cancels most of its loss. A production test mode trims each
die without RF equipment: a successive-approximation sequencer finds the tail current at which the
filter starts to oscillate, and in normal mode the tails carry a fraction of the current of that
code that falls gently with the code, k = (3/7)(15 + code)/(11 + code), 0.51 to 0.48 (the code
carries the process: design notes B12), a margin below the onset. The tester reads a flag and a 5-bit code, and the code is stored
(fuses) and loaded at every power-up.

| feature | value (tt unless named) | source |
|---|---|---|
| passband centre after the trim | 6.09 to 6.17 GHz over the four corners | extracted, CI |
| insertion loss at the centre | 2.42 to 3.13 dB over the four corners (max 5 dB) | extracted, CI |
| 3 dB bandwidth | 1.19 to 1.39 GHz (0.8 to 1.6 GHz) | extracted, CI |
| kick decay to 1 % | 1.5 to 1.8 ns (max 200 ns) | extracted, CI |
| stable with other terminations | any passive termination within \|Gamma\| <= 0.8 at both ports at once (0.844 to 0.918 over the four corners); not unconditionally stable; `idle` for an open port | extracted, CI |
| supply current, normal mode | 3.75 mA at tt (max 13 mA) | extracted, CI |
| noise figure at the centre (estimate, .noise) | 9.3 to 12.9 dB | extracted, CI |
| input 1 dB compression | -13.7 dBm at tt | extracted, CI |
| supply, temperature | 1.08 to 1.32 V, -40 to 105 C | specification |
| trim | 5 bits, at 27 C and 1.2 V; 0.98 us (1.14 us with the code-0 trial) at 50 MHz | RTL |
| sequencer | 289 cells, 3856 um2 of standard cells (sg13g2_stdcell) | stock OpenROAD flow |

"Extracted" figures come from runs in which every leaf block of the die is its drawn layout
(Magic C-only extraction after an LVS match, reduced by `layout/reduce.py` where it holds
transistors: the pair, DAC array, fraction mirror with the tails, reference, detector,
comparator, kick switch and J-inverter cells) and the kit's buffers and tie cells are their own
layout, extracted. Note that the kit's MOS models give a device merged from ng fingers 1/ng of the
outer-fringe capacitance that its fingers have as separate devices. Simulated with its fingers as
extracted, the same layout centres lower and loses more than these figures, and it misses the noise
figure's stretch limit at slow_hot. "CI" is the CI run named in section 8.

## 2. Block diagram

```
 port1 -C01-+            +-C12-+             +-C23- port2         (J-inverter cells, cap_cmim)
  50 ohm    a1 == line1 == b1   a2 == line2 == b2     50 ohm       (lambda/2 lines, fed at the centre)
            |             |     |             |
            +--[pair1]----+     +--[pair2]----+--- peak_det --- strongarm --> cmp
                 | tail1             | tail2
 kick switch on a1      tails <- frac_mirror (x20 test, x60/7 normal) <- dac I_u(11+code), I_u(15+code) normal <- cgm_ref
                        quench: tail current steered off the pairs

 tester: clk rst_n test_en load code_in[4:0]  -->  sikar_seq  -->  code[4:0] normal quench kick
 chip control: idle                          flag <--            det_en sample strobe (kit buffers)
```

| block | file | function |
|---|---|---|
| pair (x2) | design/pair.spice | 2 x sg13_lv_nmos 32 um / 0.13 um, cross-coupled: the negative conductance (drawn) |
| jinv387 (x2), jinv204 | design/jinv387.spice, jinv204.spice | the J-inverters C01 = C23 = 387 fF and C12 = 204 fF, cap_cmim with their stubs, bottom plates on the ports and on a2 (drawn) |
| cgm_ref | design/cgm_ref.spice | constant-gm beta multiplier on rppd (5.6 kohm) and rhigh (0.6 kohm) in series, with start-up; a 16-unit replica sets I_u = I_ref / 2: I_u = 4.95 / 5.75 / 6.79 uA at ss / tt / ff, 27 C (cgm_iu, sch) (drawn) |
| dac | design/dac.spice | 5-bit binary nMOS current DAC, pedestal of 11 units and 4 more in normal mode: I_u (11 + code) in test mode, I_u (15 + code) in normal mode (drawn, 46-unit common-centroid array) |
| frac_mirror | design/frac_mirror.spice | pMOS 1:2 mirror, nMOS diode array of 3 units (test) or 7 (normal), two tails of 30 cascoded units: I_tail = 2 (30/N) I_dac (drawn) |
| kick | design/kick.spice | nMOS switch and rppd: a 0.33 mA step into a1 to start a trial (drawn) |
| peak_det | design/peak_det.spice | AC-coupled source followers on a2/b2, hold node, baseline sampled each quench, threshold I_b R_d ~ 6 mV (drawn) |
| strongarm | design/strongarm.spice | latched comparator with SR latch, clocked by strobe (drawn) |
| sikar_seq | rtl/sikar_seq.sv | SAR sequencer, code holder; `load` puts code_in on the DAC with no clock |
| lines, ports | fixture/ | the resonators (16-section lossy ladder, outside the drawn core) and 50 ohm ports |

## 3. Ports

Analog die (`sikar_core` in design/sikar.spice; `sikar` adds the two lines):

| port | direction | description |
|---|---|---|
| p1 | RF in | port 1, 50 ohm, AC-coupled through C01 (387 fF); DC free |
| p2 | RF out | port 2, into a 50 ohm load (the LNA input on chip), AC-coupled through C23 |
| a1, b1, a2, b2 | analog | the two lambda/2 lines' ends (line 1: a1-b1, line 2: a2-b2); each line's centre is fed from vdd through its RF choke |
| code0..code4 | in | DAC bits (b0 LSB), from the sequencer through sg13g2_buf_1 |
| normal | in | 1: normal mode (the DAC's 4 normal-mode pedestal units on, 7 diode units in the fraction mirror), 0: test mode (3 units) |
| quench, kick, det_en, sample, strobe | in | test-mode controls: tails off, kick, detector bias, baseline sample, comparator clock |
| cmp | out | comparator, 1 = the filter oscillates; to the sequencer through sg13g2_buf_1 |
| vdd, vss | supply | 1.08 to 1.32 V; vss the ground plane of the lines |

Sequencer (`sikar_seq`):

| port | direction | description |
|---|---|---|
| clk | in | tester clock, 50 MHz (timed at 100 MHz); may stop in normal mode |
| rst_n | in | asynchronous reset, active low: code 0, normal mode (the lowest Q, never oscillates) |
| test_en | in | 1: run the trim search once; 0: return to normal mode |
| load, code_in[4:0] | in | load = 1 puts code_in on code at once, with no clock edge (the fused code) |
| idle | in | 1 in normal mode (a loaded code too): quench = 1 at once, with no clock edge, the code held and nothing else changed; ignored during a search |
| cmp | in | from the die's comparator |
| code[4:0], normal, quench, kick, det_en, sample, strobe | out | to the die |
| flag | out | 1: the search ended with the onset inside the span; 0 otherwise (see 5.3) |

## 4. Operating conditions

| condition | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V | one supply for the die and the logic |
| temperature | -40 | 27 | 105 | C | |
| port terminations, normal mode | | 50 | | ohm | any passive termination within \|Gamma\| <= 0.8 (VSWR 9:1) at both ports at once, 1 to 14 GHz, any phase; `idle` = 1 otherwise (6.5) |
| port terminations, trim | | 50 | | ohm | 50 ohm at both ports during the trim (5.2) |
| trim supply and temperature | | 1.2 / 27 | | V / C | the trim point; the code is then held over the whole range |
| tester clock | | 50 | 100 | MHz | the logic closes timing at 100 MHz at both corners (section 7) |
| process corners checked | ss, tt, ff MOS; res, cap wcs, typ, bcs | | | | corners of the specification (section 6) |

## 5. Test mode: the trim

### 5.1 Procedure and timing

1. Power up with `rst_n` low, `load` = 0, `test_en` = 0. **Raise `test_en` no earlier than
   0.6 us after the supply ramp starts** (the benches: a 20 ns ramp, `test_en` at 0.6 us). The
   first trial follows one idle step (160 ns) later, at 0.76 us. The reference settles in
   0.57 us at tt after a 10 ns ramp (`startup`, settle_ns, extracted, CI) and in 0.46 to 0.76 us
   over the four corners, the slow ones at -40 and 105 C being the slowest; at the trim point it
   settles in 0.61 us at ss with bcs passives (record `make crossings`, on the drawn leaves). The reference's
   settling at ss with wcs passives at 27 C was not measured on its own; the trims at that
   process and those passives (onset, whole and trimmed at slow_hot, CI) find the onset with
   this timing.
2. Release `rst_n`, run `clk` at 50 MHz, raise `test_en`.
3. The sequencer runs (one step = 8 cycles = 160 ns at 50 MHz):
   - one idle step: detector biased (`det_en`), tails quenched, code 16 set;
   - five trials, bit 4 down to bit 0: quench and sample the baseline (1 cycle), release and
     kick (1 cycle), wait 100 ns (5 cycles), strobe the comparator (1 cycle); the bit is kept
     when the trial is quiet;
   - one more trial at code 0 only when the search ended at code 1;
   - one quench cycle with the final code, then `normal` = 1.
   The search takes 49 cycles (0.98 us), or 57 cycles (1.14 us) with the code-0 trial.
4. Read `code[4:0]` and `flag` once `normal` is 1 (at least 1.2 us after `test_en`), store the
   code, and lower `test_en`.
5. At every later power-up: `load` = 1 with `code_in` = the stored code, `clk` may stay stopped.

One trim at tt (figure `doc/img/trim_waveform_tt.png`, transistors with every leaf extracted;
record `make datasheet`, trimmed_wave at tt, doc/records/datasheet.md): the code steps 16, 8, 12,
14, 15 and ends at 15 with flag 1; the comparator reads 1 after the trials at 16 and 15 (before
the first strobe its latch holds its power-up state).

![One trim at tt](img/trim_waveform_tt.png)

### 5.2 Interface conditions of the trim

- **Ports at 50 ohm during the trim** (design review R4): port 2 sees the LNA input on chip, and
  port 1 must be terminated on the probe card. An open port lowers the onset: the trim then
  lands low, never at oscillation. Record `make review-r4` (doc/records/r4.md, transistors with every
  leaf extracted, on the design before the held trim, k = 3/6): with port 1 open or both ports open, the held code gives 7.5 to
  10.2 dB of insertion loss at tt and slow_hot, against 3.02 and 3.84 dB after a trim at 50 ohm.
- **Trim at 27 C and 1.2 V** (design review G1). A trim at a corner's own supply and
  temperature also worked in the record `make trim-own` (doc/records/trim_own.md), but only the
  trim point is specified.
- **A stable supply** during the trim: the onset is found at the supply of the trim.

### 5.3 Flag and code

| die | code | flag |
|---|---|---|
| onset at code c, 1 <= c <= 31 | c (c + 1 when the detector trips one code late) | 1 |
| oscillates at every code (onset 0) | 0 | 0 |
| oscillates at no code | 31 | 0 |

The sequencer bench around the model checks these rules with onsets at 0, 1, 2, 16, 29, 30, 31
and none at the fitted parameters of each process corner (section 7).

## 6. Electrical characteristics

Every figure is taken after the die's own trim at 27 C and 1.2 V with the corner's process, the
code then held or loaded at the corner's supply and temperature. Corners: tt (tt, 1.2 V, 27 C),
slow_hot (ss, res/cap wcs, 1.08 V, 105 C), slow_cold (ss, wcs, 1.08 V, -40 C), fast_cold (ff,
res/cap bcs, 1.32 V, -40 C).

Source column: **ext** = transistors with every leaf extracted (section 1); **sch** = every block
its schematic; **model** = the real-number model. Runs: **CI** = `signoff run signoff/sikar.toml`
in the CI run of 63c0e9b (section 8); **sch T8** = `signoff sim signoff/records/records.toml
trimmed --corner C --schematic` on the same circuits (design notes T8, attempt 2); **rec** = the
record named.

### 6.1 Passband after the trim (specification rows)

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|---|
| trim code, flag | | 15, 1 | 22, 1 | 22, 1 | 10, 1 | ext | CI (trimmed) |
| | | 15, 1 | 22, 1 | 22, 1 | 10, 1 | sch | sch T8 |
| centre frequency (GHz) | 5.7 to 6.3 | 6.132 | 6.089 | 6.124 | 6.172 | ext | CI (trimmed) |
| | | 6.105 | 6.064 | 6.099 | 6.140 | sch | sch T8 |
| insertion loss at the centre (dB) | <= 5 | 3.01 | 3.00 | 2.42 | 3.13 | ext | CI (trimmed) |
| | | 3.15 | 3.08 | 2.54 | 3.32 | sch | sch T8 |
| 3 dB bandwidth (GHz) | 0.8 to 1.6 | 1.279 | 1.352 | 1.390 | 1.194 | ext | CI (trimmed) |
| | | 1.273 | 1.348 | 1.384 | 1.185 | sch | sch T8 |
| kick decay to 1 % of peak, 1 mA kick (ns) | <= 200 | 1.63 | 1.49 | 1.55 | 1.78 | ext | CI (trimmed) |
| whole circuit: 6.0 GHz tone gain, fused code loaded, clock stopped (dB) | >= -8 | -3.19 | -3.15 | -2.78 | -3.48 | ext | CI (whole) |
| small-signal onset code at the trim point | 4 to 27 | 15 | 21 | 21 (= slow_hot) | 9 | ext | CI (trimmed) |
| trim code minus onset code | <= 1 | 0 | 1 | 1 | 1 | ext | CI (trimmed) |

With 8 fixed-seed mismatch samples at tt (CI, ext): insertion loss 2.57 to 3.16 dB (codes 15 to
17), kick decay 1.55 to 1.73 ns, trim code minus onset 0 to 1, the trim's trials below the onset at
least 6.24 to 7.09 mV below the decision threshold (at least 4 mV; read from each die's own trim,
design notes W10; sample 1, whose search tried no code below its onset, from one trial step at
onset - 1 on the held die, design review K3). The schematic lines (sch) are the same circuits with
every leaf from its schematic.

S21 after the trim at each corner (record `make datasheet`, doc/records/datasheet.md, ext; the
same figures as the CI run):

![S21 after the trim](img/s21_trimmed_corners.png)

### 6.2 Supply current

| mode | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|
| normal, at the trimmed code (mA; limit 13 at tt) | 3.75 | 5.33 | 2.74 | 2.77 | ext | CI (trimmed) |
| bias chain alone, code 14, test mode (mA) | 0.62 | | 0.38 | 0.54 | ext | CI (bias_dc, ichain_test_c14) |
| test mode, one tail at code 14 (mA) | 2.93 | | 1.75 | 2.60 | ext | CI (bias_dc, itail_test_c14) |
| test mode during a trial at the onset code, estimate (mA) | 6.7 | | | | | 2 x 3.03 mA (model bench, itail_test_ma at code 15) + 0.62 mA (bias_dc) |

The test-mode figure is an estimate from block runs, not a whole-circuit measurement; the
detector and comparator add tens of microamperes. The sequencer's own current was not simulated;
its clock may stop in normal mode. During a quench the tails keep sinking their current through
the quench switches.

### 6.3 Noise and compression (stretch rows)

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|---|
| noise figure at the centre (dB), estimated from .noise at the held code | <= 13 (stretch) | 11.42 | 12.90 | 9.25 | 10.02 | ext | CI (trimmed) |
| input 1 dB compression (dBm), tone at 6.0 GHz | >= -18 (stretch) | -13.7 | | | | ext | CI (compression) |

The noise figure's stretch limit is met at every corner on the reduced netlist (12.90 dB at
slow_hot, 13.10 dB before the trimmed Q was held over temperature, section 6.6). With the pair's
fingers as extracted, it is missed at slow_hot. It is set mostly by the temperature (13.1 to
13.3 dB at the hot crossings, doc/records/spread.md). ngspice has no periodic noise analysis and its devices are silent in transient: the noise figure is
the small-signal noise of the die with the code held in normal mode (a linear estimate), not a
measurement of the clocked circuit.

The extracted blocks (ext) are also those of the deck benches: the sign-off tool substitutes the
drawn blocks' reduced extracted netlists wherever a bench instantiates them.

Each drawn block's own row, the block alone (`signoff run signoff/BLOCK.toml`, CI; drawn against
its schematic in doc/records/drawn.md):

| block, row | limit | tt | slow_hot | slow_cold | fast_cold | schematic (tt) |
|---|---|---|---|---|---|---|
| cgm_ref, reference current I_u at 27 C and 1.2 V (uA) | 4.17 to 9.04 | 5.747 | 4.951 | | 6.786 | 5.75 |
| frac_mirror, the mirror's share of k, normal over test mode | 0.36 to 0.451 | 0.431 | 0.441 | | 0.429 | 0.430 |
| dac, DNL over 30 mismatch samples (LSB); normal-mode pedestal (LSB) | <= 0.5; 14.5 to 15.5 | 0.100; 14.92 to 15.06 | 0.077; 14.95 to 15.06 | | 0.127; 14.90 to 15.07 | |
| peak_det, quiet level outp - outn, no tone (mV) | -9 to -4 | -6.99 | -6.01 | | -8.13 | -6.94 |
| strongarm, input offset (mV) | -3 to 3 | -0.017 | 0.233 | | -0.017 | -0.017 |
| kick, current step at 27 C and 1.2 V (mA) | 0.11 to 1.0 | 0.335 | 0.284 | | 0.397 | 0.335 |
| jinv387, C at 6 GHz against the bare device (%) | -3 to 3 | +0.38 | +0.35 | | +0.43 | 0 |
| jinv204, the same (%) | -3 to 3 | +0.57 | +0.52 | | +0.64 | 0 |

### 6.4 Start-up and bias

| parameter | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|
| reference settling after a 10 ns supply ramp (ns) | 567 | 735 | 754 | 456 | ext | CI (startup) |
| reference current, ramp against forced start (ratio; >= 0.98) | 1.000 | 1.000 | 1.000 | 1.000 | ext | CI (startup) |
| tail node margin, normal mode, code 24 (mV; >= 0) | 227 | 68 | 191 | 302 | ext | CI (tail_margin) |
| tail node margin, test mode at 27 C / 1.2 V (mV; >= 0) | 156 | 142 | | 170 | ext | CI (tail_margin) |
| tail current against the design ratio (%; 2 % asked, open) | 2.74 | | 2.62 | 2.55 | ext | CI (bias_dc) |
| tail current over VDD 1.08 to 1.32 V (%; 3 % asked, open) | 2.65 | 4.56 | 3.40 | 2.54 | ext | CI (bias_vdd) |

### 6.5 Stability with other terminations (design review H6)

The filter is stable with both ports at 50 ohm at every corner (the kick rows above). A port of a
receive path may present other impedances: the LNA's input, a switch, a bond wire. The figures
below are from the two-port S of the trimmed die held at its code in normal mode, 1 to 14 GHz
(each port driven in turn through 50 ohm), and from kicks with other terminations.

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|---|
| stable region: largest \|Gamma\| that both ports may present at once, any phase, 1 to 14 GHz (where it binds) | >= 0.8 | 0.882 (7.16 GHz) | 0.844 (7.05) | 0.871 (7.13) | 0.918 (7.28) | ext | CI (trimmed) |
| 1 mA kick, both ports at \|Gamma\| = 0.8 with the worst phases: decay to 1 % (ns) | <= 40 | 4.53 | 5.76 | 5.12 | 3.81 | ext | CI (trimmed) |
| Edwards-Sinsky mu, smallest from 1 to 14 GHz (where) | >= 1 (stretch) | -0.30 (7.77 GHz) | -0.35 (7.73) | -0.20 (7.77) | -0.23 (7.80) | ext | CI (trimmed) |
| 1 mA kick, both ports open: decay to 1 % (ns), peak-to-peak on line 1 after 30 ns (mV) | <= 20 (open) | never settles, 1.6 mV | never settles, 544 mV | never settles, 3.9 mV | 11.4, 0 mV | ext | CI (trimmed) |
| idle (`idle` = 1, pairs quenched, code 31), both ports open: kick decay (ns) | <= 20 | 1.86 | 1.65 | 1.90 | 1.87 | ext | CI (idle) |
| supply current in idle, code 31 (mA) | | 5.73 | 6.67 | 3.44 | 5.03 | ext | CI (idle) |

With 8 fixed-seed mismatch samples at tt (CI, ext): stable region 0.855 to 0.890 (trim codes 15 to 17).

![Stability after the trim](img/stability_corners.png)

**Interface conditions in normal mode.**
- Each port may be terminated by any passive network whose reflection, referred to 50 ohm, stays
  within |Gamma| <= 0.8 (VSWR 9:1) at every frequency from 1 to 14 GHz, at both ports at once and
  at any phase: the stable-region row above, a bound that is exact for the small-signal die
  (design notes T4) and checked by a kick at its worst phases.
- The filter is not unconditionally stable (mu < 1 at 6.6 to 8.5 GHz, the region above the
  band where the lines' loss falls and the pairs over-cancel it; design notes T1, T5): a port left
  open or driven from a near-short (a low-impedance source behind a bond wire) may make it
  oscillate. Whenever a port may leave its termination (the LNA switched off, the antenna path
  switched away), hold `idle` = 1 first and release it after the port is terminated again. In
  idle the sequencer holds `quench`: the pairs are cut off, the lines keep their own loss (Q 3.4),
  the code is kept, and the die rings down in about 2 ns with both ports open (row above). The
  tails keep sinking their current through the quench switches.
- During the trim both ports must be at 50 ohm (5.2).

### 6.6 Over temperature after the one trim (design review K2)

The die is trimmed once, at 27 C and 1.2 V; the trim's code then serves from -40 to 105 C and from
1.08 to 1.32 V. What moves is x = -Re Y_pair / G_L, the share of the lines' loss that the pairs
cancel. In normal mode the fraction of the onset current follows the trim code, k = (3/7)(15 +
code)/(11 + code), because the code carries the process (design notes B12); the DAC runs at half
its current so that it keeps its headroom at 1.08 V when hot (B13); the reference has a small
temperature term, zero at 27 C (B14). Test mode, the trim point and the search are unchanged.

x on transistors at the trimmed die's held code (`bench/spread.py`: the chain and the pairs as
the die composes them, block runs; rec spread, ext), and the trimmed die's loss and stable region
(`trimmed`, rec spread, ext), at each process at its corners' supply:

| process, supply | quantity | -40 C | 27 C | 105 C | before: -40 / 27 / 105 C |
|---|---|---|---|---|---|
| ss, 1.08 V | x | 1.015 | 1.027 | 0.998 | 1.051 / 1.036 / 0.954 |
| ss, 1.08 V | insertion loss (dB) | 2.42 | 2.34 | 3.00 | 1.88 / 2.18 / 3.84 |
| ss, 1.08 V | stable region | 0.871 | 0.835 | 0.844 | 0.831 / 0.823 / 0.892 |
| tt, 1.2 V | x | 0.965 | 0.987 | 1.002 | 0.989 / 0.987 / 0.970 |
| tt, 1.2 V | insertion loss (dB) | 3.16 | 3.01 | 2.89 | 2.79 / 3.02 / 3.56 |
| tt, 1.2 V | stable region | 0.918 | 0.882 | 0.842 | 0.898 / 0.882 / 0.880 |
| ff, 1.32 V | x | 0.970 | 0.998 | 1.039 | 0.956 / 0.959 / 0.972 |
| ff, 1.32 V | insertion loss (dB) | 3.13 | 2.81 | 1.93 | 3.36 / 3.56 / 3.54 |
| ff, 1.32 V | stable region | 0.918 | 0.873 | 0.784 | 0.929 / 0.913 / 0.881 |

"Before" is the design of 6a947e0 (k = 3/6, the DAC at I_ref, the reference on rppd alone; rec
spread, doc/records/spread_before.md). x's spread over the four corners at the trimmed dice's
codes is 1.046 (1.10 before); at the onset codes, where a die that lands at its onset would sit,
1.057. The goals of the change (design notes T8), in the CI run of 63c0e9b: insertion loss at
most 3.3 dB at every corner (met: 2.42 to 3.13 dB), the noise figure at most 13 dB (met: 12.90 dB
at slow_hot), stable_gamma at least 0.85 at every corner (missed at slow_hot: 0.844) and at least
0.8 at every crossing where the die is trimmed (missed at ff / 1.32 V / 105 C: 0.784, where the
ff die is over-cancelled when hot). Both misses and their attempts are listed in signoff/pending.
The stable region is not a function of x alone: a hot die needs more loss for the same region
(design notes T8).

![x, loss and the stable region against temperature](img/temperature_x.png)

## 7. Model and logic

### 7.1 Real-number model (model/sikar_model.sv)

The model gives the tail current against code and mode (I_u, pedestal P, N_tail = 30,
N_test = 3, N_norm), the pairs' negative conductance and common-mode shunt against tail current,
the onset code, the resonators' and the filter's Q against code, and S21(f) of the two lines with
their J-inverters, the detector and kick loads, and 50 ohm ports (nodal analysis). It takes the
sequencer's outputs and gives `cmp`, so a chip simulation trims it. The `model` bench fits it at
each corner from block runs (the bias chain with both pairs, pair 1's 2-port, the kick switch, the
detector, the J-inverters), trims it with the sequencer's RTL at the trim point, and compares its
S21 in normal mode at the corner with the transistors' (ext) held at the same code.

| figure | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|
| model's trim code, flag | 15, 1 | 21, 1 | 21, 1 | 9, 1 | model | CI (model) |
| model's onset code at the trim point | 15 | 21 | 21 | 9 | model | CI (model) |
| S21 at the transistors' centre, model against transistors (dB; <= 1) | 0.029 | 0.199 | 0.041 | 0.093 | model, ext | CI (model) |
| insertion loss at the held code: model / transistors (dB) | 2.96 / 3.01 | 3.46 / 3.32 | 2.65 / 2.68 | 3.40 / 3.57 | model, ext | CI (model) |
| bandwidth: model / transistors (GHz) | 1.276 / 1.279 | 1.398 / 1.380 | 1.417 / 1.410 | 1.213 / 1.221 | model, ext | CI (model) |
| loss cancelled in normal mode, x (design review R7: 0.72 to 1.30) | 0.987 | 0.971 | 0.993 | 0.950 | model | CI (model) |
| x at the onset, test mode | 1.569 | 1.622 | 1.622 | 1.494 | model | CI (model) |
| filter's loaded Q, f_c / BW | 4.83 | 4.38 | 4.34 | 5.12 | model | CI (model) |
| fitted I_u at the trim point (uA; the pMOS mirror's 2 included) | 11.41 | 9.74 | 9.74 | 13.58 | model fit | CI (model) |
| fitted pedestals, test / normal mode (design 11 / 15) | 11.57 / 15.52 | 11.59 / 15.78 | 11.59 / 15.46 | 11.48 / 15.42 | model fit | CI (model) |
| fitted N_norm at the corner (diode units, normal mode; design 7) | 6.91 | 6.33 | 6.92 | 6.96 | model fit | CI (model) |
| bias law's error at the operating code (%; design review K9: at most 2) | 0.18 | 1.53 | 0.07 | 0.13 | model fit | CI (model) |
| pair g_1 at 1 mA (mS), exponent n_g (trim point) | 5.28, 0.634 | 5.36, 0.622 | 5.36, 0.622 | 5.38, 0.622 | model fit | CI (model) |

The model's code is the onset code itself (it decides at the small-signal onset); the die's
detector trips at the onset or one code above (design review R1; one above at slow_hot, slow_cold
and fast_cold in the CI run), so the transistors in this comparison hold the model's code, and
their loss here differs from section 6.1's at those corners. The model's onset equals the
transistors' small-signal onset at every corner (15, 21, 9). The bias law has a pedestal of its
own in normal mode (design review K9); at slow_hot its worst point over every code is 5.6 % off
the straight line (8.9 % before the DAC ran at half its current), 1.5 % at the operating code.

Records from the model (`make model-records`, doc/records/model.md):

![S21 against the code at tt, model](img/s21_vs_code_tt.png)

![The trimmed die over temperature, model](img/model_temperature.png)

Trimmed at 27 C and 1.2 V, then used from -40 to 105 C at the corner's supply: the figures are in
doc/records/model.md (model); the die's own, on transistors, are in section 6.6. The model checks
stability with both ports at 50 ohm; it does not compute the stable region.

### 7.2 Sequencer

| figure | value | limit | run |
|---|---|---|---|
| sequencer bench around the model: failures | 0 of 26 cases (onsets 0, 1, 2, 16, 29, 30, 31, none at ss, tt and ff parameters; cmp stuck at 1 and 0; load with the clock stopped) | 0 | CI (sequencer) |
| Icarus reset test: unknown output bits after reset | 0 | 0 | CI (reset) |
| stock OpenROAD flow: routing DRC, antenna and unrouted nets | 0 | 0 | CI (flow) |
| worst setup slack at 100 MHz, 5 % derate (ns): slow / fast | 2.651 / 3.302 | >= 0 | CI (flow) |
| worst hold slack, 5 % derate (ns): slow / fast | 0.371 / 0.129 | >= 0 | CI (flow) |
| standard cells (without fillers) | 289 (252 after synthesis, 30 flip-flops) | | CI (flow) |
| standard-cell area / core area (um2) | 3856 / 11532 | | CI (flow) |

Flow: ORFS on `rtl/sikar_seq.sv` with sg13g2_stdcell, CORNERS = slow (1.08 V, 125 C) and fast
(1.32 V, -40 C), each corner's slack read by OpenSTA with that corner's Liberty alone on the
routed database and its parasitics (`flow/flow.py`).

## 8. Runs that made these figures

| run | what | netlists |
|---|---|---|
| CI of 63c0e9b | `.ci/run` on a clean clone (empty HOME): `make test`, `signoff run` on signoff/sikar.toml (SIGNOFF OPEN: only pending rows fail) and on the drawn blocks' configurations pair, dac, frac_mirror, cgm_ref, peak_det, strongarm, kick and jinv (SIGNOFF PASS), 23 min 58 s on 8 cores, 125.4 core-minutes (the same figures and time points as the CI run of 68ef20a, which took 45 min 21 s while record runs shared the machine); 17 trim-class runs (budgets are counts: design review H5, K4); one trim a die serves every figure of `trimmed`, including the stability with other terminations | every leaf extracted, the kit's cells from their layout |
| sch T8 | `signoff sim signoff/records/records.toml trimmed --corner C --schematic` on the circuits of 68ef20a (design notes T8, attempt 2; at slow_hot, slow_cold and fast_cold the trim deck did not yet have its 1 Tohm shunts, design notes W11) | every leaf from its schematic |
| rec spread | `make spread-record` (doc/records/spread.md): `bench/spread.py` (x on transistors at the held code, block runs) and `trimmed` at the four corners, the crossings and -40 / 27 / 105 C at each process; doc/records/spread_before.md, the same runs on the design of 6a947e0 | extracted as CI |
| rec datasheet | `make datasheet` (doc/records/datasheet.md) on 68ef20a: trimmed at the four corners, the trim waveform at tt | extracted as CI |
| rec model | `make model-records` (doc/records/model.md) on 68ef20a: the model's S21 against the code, and over temperature | model fitted from extracted-as-CI block runs |
| rec crossings, r6, ktable, absorber | `make crossings`, `make review-r6`, `make k-tradeoff`, `make absorber-record` (doc/records/), rerun on the design of 68ef20a | extracted as CI |
| rec r4, drawn | `make review-r4`, `make drawn-record` (doc/records/; the drawn-leaves record sets `trimmed` at the four corners and 8 samples and each drawn block's row once on schematics and once drawn): on the design before the held trim (k = 3/6), not rerun | as named in each record |
| rec trim_own, detector, step, loss_law, stability_attempts | `make trim-own`, `make detector-sweep`, `make step-limit`, `make loss-law` (doc/records/): not rerun on the drawn leaves or on this design; they were made with the pair, DAC array and fraction mirror extracted and the other blocks schematic (detector and step also before k = 3/6); `make stability-attempts` is on ideal elements | as named in each record |

## 9. Layout

Every leaf block of the die is drawn: a Magic Tcl script a block on the kit's device generators
(layout/), KLayout DRC clean and netgen LVS matched in the block's own configuration
(`signoff run signoff/BLOCK.toml`; the J-inverter cells share signoff/jinv.toml), each with one
row on the block alone. Sizes are the cells' bounding boxes (the GDS that `make layout` writes);
the sum counts each instance of the die and leaves out the wiring between blocks, the kit's
buffers and the sequencer (11532 um2 of core, section 7.2), which no script places yet.

| block | what | width x height (um) | area (um2) | instances | on the die (um2) | picture |
|---|---|---|---|---|---|---|
| pair | the cross-coupled pair (two instances) | 19.92 x 4.66 | 93 | 2 | 186 | ![pair](img/layout_pair.png) |
| dac | the 5-bit DAC array with its normal-mode pedestal | 99.44 x 50.10 | 4982 | 1 | 4982 | ![dac](img/layout_dac.png) |
| frac_mirror | the fraction mirror with both tails | 312.90 x 156.50 | 48969 | 1 | 48969 | ![frac_mirror](img/layout_frac_mirror.png) |
| cgm_ref | the constant-gm reference | 94.00 x 70.70 | 6646 | 1 | 6646 | ![cgm_ref](img/layout_cgm_ref.png) |
| peak_det | the peak detector | 42.00 x 66.00 | 2772 | 1 | 2772 | ![peak_det](img/layout_peak_det.png) |
| strongarm | the StrongARM comparator | 28.75 x 22.85 | 657 | 1 | 657 | ![strongarm](img/layout_strongarm.png) |
| kick | the kick switch | 4.78 x 11.18 | 53 | 1 | 53 | ![kick](img/layout_kick.png) |
| jinv387 | C01 and C23, 387 fF (two instances) | 31.50 x 20.80 | 655 | 2 | 1310 | ![jinv387](img/layout_jinv387.png) |
| jinv204 | C12, 204 fF | 27.10 x 16.40 | 444 | 1 | 444 | ![jinv204](img/layout_jinv204.png) |
| sum | | | | 11 | 66019 | |

## 10. Open items

The rows that the design does not meet, each listed in `signoff/pending` with its attempts:
tail current against the design ratio (2.74 % against 2 %, design review R3); tail current over
the supply at slow_hot and slow_cold (4.56 and 3.40 % against 3 %, R8); the detector's
block-level trip amplitude (R1; the whole-die decision rows are met); the trim run's time points
(H5); the kick with both ports open (it rings on at tt, slow_hot and slow_cold: the filter is not
unconditionally stable, 6.5); the stretch row mu_min (-0.20 to -0.35 against 1); the stable
region at the crossing ff / 1.32 V / 105 C (0.784 against 0.8, crossings record); the goals of
the held trim that stay missed (section 6.6, review_k2_goals); the line-loss TC bracket (R6
record, review_r6_bracket); and the third-order mode, not built yet.
