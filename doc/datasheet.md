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
| passband centre after the trim | 6.10 to 6.17 GHz over the four corners | extracted, CI |
| insertion loss at the centre | 1.88 to 3.84 dB over the four corners (max 5 dB) | extracted, CI |
| 3 dB bandwidth | 1.21 to 1.43 GHz (0.8 to 1.6 GHz) | extracted, CI |
| kick decay to 1 % | 1.1 to 1.7 ns (max 200 ns) | extracted, CI |
| stable with other terminations | any passive termination within \|Gamma\| <= 0.8 at both ports at once (0.831 to 0.929 over the four corners); not unconditionally stable; `idle` for an open port | extracted, CI |
| supply current, normal mode | 3.81 mA at tt (max 13 mA) | extracted, CI |
| noise figure at the centre (estimate, .noise) | 9.1 to 13.1 dB | extracted, CI |
| input 1 dB compression | -13.7 dBm at tt | extracted, CI |
| supply, temperature | 1.08 to 1.32 V, -40 to 105 C | specification |
| trim | 5 bits, at 27 C and 1.2 V; 0.98 us (1.14 us with the code-0 trial) at 50 MHz | RTL |
| sequencer | 289 cells, 3856 um2 of standard cells (sg13g2_stdcell) | stock OpenROAD flow |

"Extracted" figures come from runs in which every leaf block of the die is its drawn layout
(Magic C-only extraction after an LVS match, reduced by `layout/reduce.py` where it holds
transistors: the pair, DAC array, fraction mirror with the tails, reference, detector,
comparator, kick switch and J-inverter cells) and the kit's buffers and tie cells are their own
layout, extracted. "CI" is the CI run named in section 8.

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
  leaf extracted, k = 3/6): with port 1 open or both ports open, the held code gives 7.5 to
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
in the CI run of 7d77f3b (section 8); **rec drawn** = the drawn-leaves record (`make drawn-record`,
doc/records/drawn.md), whose schematic side is `signoff sim ... trimmed --schematic` on the same
circuits; **rec** = the record named.

### 6.1 Passband after the trim (specification rows)

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|---|
| trim code, flag | | 15, 1 | 21, 1 | 21, 1 | 10, 1 | ext | CI (trimmed) |
| | | 16, 1 | 22, 1 | 22, 1 | 10, 1 | sch | rec drawn |
| centre frequency (GHz) | 5.7 to 6.3 | 6.132 | 6.096 | 6.123 | 6.173 | ext | CI (trimmed) |
| | | 6.103 | 6.069 | 6.098 | 6.141 | sch | rec drawn |
| insertion loss at the centre (dB) | <= 5 | 3.02 | 3.84 | 1.88 | 3.36 | ext | CI (trimmed) |
| | | 2.71 | 3.64 | 1.68 | 3.55 | sch | rec drawn |
| 3 dB bandwidth (GHz) | 0.8 to 1.6 | 1.279 | 1.426 | 1.346 | 1.208 | ext | CI (trimmed) |
| | | 1.240 | 1.397 | 1.316 | 1.198 | sch | rec drawn |
| kick decay to 1 % of peak, 1 mA kick (ns) | <= 200 | 1.63 | 1.13 | 1.64 | 1.36 | ext | CI (trimmed) |
| whole circuit: 6.0 GHz tone gain, fused code loaded, clock stopped (dB) | >= -8 | -3.19 | -3.99 | -2.26 | -3.70 | ext | CI (whole) |
| small-signal onset code at the trim point | 4 to 27 | 15 | 21 | 21 (= slow_hot) | 10 | ext | CI (trimmed) |
| trim code minus onset code | <= 1 | 0 | 0 | 0 | 0 | ext | CI (trimmed) |

With 8 fixed-seed mismatch samples at tt (CI, ext): insertion loss 2.64 to 2.94 dB (codes 15 to
16), kick decay 1.63 to 1.72 ns, trim code minus onset 0 to 1, the trim's trials below the onset at
least 6.57 to 7.50 mV below the decision threshold (at least 4 mV; read from each die's own trim,
design notes W10). The schematic lines (sch) are the same circuits with every leaf from its
schematic: drawing moved fc by +25 to +32 MHz and trims one code lower at tt and the slow
corners (design notes L9).

S21 after the trim at each corner (record `make datasheet`, doc/records/datasheet.md, ext; the
same figures as the CI run):

![S21 after the trim](img/s21_trimmed_corners.png)

### 6.2 Supply current

| mode | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|
| normal, at the trimmed code (mA; limit 13 at tt) | 3.81 | 5.05 | 2.94 | 2.76 | ext | CI (trimmed) |
| bias chain alone, code 14 (mA) | 0.76 | | 0.49 | 0.67 | ext | CI (bias_dc, ichain) |
| test mode, one tail at code 14 (mA) | 2.90 | | 1.83 | 2.59 | ext | CI (bias_dc, itail_test_c14) |
| test mode during a trial at the onset code, estimate (mA) | 6.8 | | | | | 2 x 3.00 mA (model bench, itail_test_ma at code 15) + 0.76 mA (bias_dc) |

The test-mode figure is an estimate from block runs, not a whole-circuit measurement; the
detector and comparator add tens of microamperes. The sequencer's own current was not simulated;
its clock may stop in normal mode. During a quench the tails keep sinking their current through
the quench switches.

### 6.3 Noise and compression (stretch rows)

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|---|
| noise figure at the centre (dB), estimated from .noise at the held code | <= 13 (stretch) | 11.42 | 13.10 | 9.13 | 10.08 | ext | CI (trimmed) |
| input 1 dB compression (dBm), tone at 6.0 GHz | >= -18 (stretch) | -14.3 | | | | ext | CI (compression) |

The noise figure's stretch limit is missed at slow_hot (13.10 dB, listed in signoff/pending): the
normal-mode fraction k = 3/6 leaves more of the lines' loss than 3/5 did (12.55 dB), the price of
the stable region (6.5). ngspice has no periodic noise analysis and its devices are silent in transient: the noise figure is
the small-signal noise of the die with the code held in normal mode (a linear estimate), not a
measurement of the clocked circuit.

The extracted blocks (ext) are also those of the deck benches: the sign-off tool substitutes the
drawn blocks' reduced extracted netlists wherever a bench instantiates them.

Each drawn block's own row, the block alone (`signoff run signoff/BLOCK.toml`, CI; drawn against
its schematic in doc/records/drawn.md):

| block, row | limit | tt | slow_hot | slow_cold | fast_cold | schematic (tt) |
|---|---|---|---|---|---|---|
| cgm_ref, reference current I_u at 27 C and 1.2 V (uA) | 8.45 to 18.44 | 11.43 | 10.03 | | 13.18 | 11.43 |
| peak_det, quiet level outp - outn, no tone (mV) | -9 to -4 | -6.99 | -6.01 | | -8.13 | -6.94 |
| strongarm, input offset (mV) | -3 to 3 | -0.017 | 0.233 | | -0.017 | -0.017 |
| kick, current step at 27 C and 1.2 V (mA) | 0.11 to 1.0 | 0.335 | 0.284 | | 0.397 | 0.335 |
| jinv387, C at 6 GHz against the bare device (%) | -3 to 3 | +0.38 | +0.35 | | +0.43 | 0 |
| jinv204, the same (%) | -3 to 3 | +0.57 | +0.52 | | +0.64 | 0 |

### 6.4 Start-up and bias

| parameter | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|
| reference settling after a 10 ns supply ramp (ns) | 573 | 745 | 756 | 461 | ext | CI (startup) |
| reference current, ramp against forced start (ratio; >= 0.98) | 1.000 | 1.000 | 1.000 | 1.000 | ext | CI (startup) |
| tail node margin, normal mode, code 24 (mV; >= 0) | 226 | 87 | 185 | 298 | ext | CI (tail_margin) |
| tail node margin, test mode at 27 C / 1.2 V (mV; >= 0) | 157 | 141 | | 175 | ext | CI (tail_margin) |
| tail current against the design ratio (%; 2 % asked, open) | 3.19 | | 2.89 | 2.98 | ext | CI (bias_dc) |
| tail current over VDD 1.08 to 1.32 V (%; 3 % asked, open) | 2.70 | 6.46 | 3.45 | 2.57 | ext | CI (bias_vdd) |

### 6.5 Stability with other terminations (design review H6)

The filter is stable with both ports at 50 ohm at every corner (the kick rows above). A port of a
receive path may present other impedances: the LNA's input, a switch, a bond wire. The figures
below are from the two-port S of the trimmed die held at its code in normal mode, 1 to 14 GHz
(each port driven in turn through 50 ohm), and from kicks with other terminations.

| parameter | limit | tt | slow_hot | slow_cold | fast_cold | source | run |
|---|---|---|---|---|---|---|---|
| stable region: largest \|Gamma\| that both ports may present at once, any phase, 1 to 14 GHz (where it binds) | >= 0.8 | 0.882 (7.16 GHz) | 0.892 (7.29) | 0.831 (6.97) | 0.929 (7.37) | ext | CI (trimmed) |
| 1 mA kick, both ports at \|Gamma\| = 0.8 with the worst phases: decay to 1 % (ns) | <= 40 | 4.46 | 4.08 | 4.43 | 3.55 | ext | CI (trimmed) |
| Edwards-Sinsky mu, smallest from 1 to 14 GHz (where) | >= 1 (stretch) | -0.30 (7.77 GHz) | -0.12 (7.68) | -0.33 (7.81) | -0.14 (7.79) | ext | CI (trimmed) |
| 1 mA kick, both ports open: decay to 1 % (ns), peak-to-peak on line 1 after 30 ns (mV) | <= 20 (open) | never settles, 1.5 mV | 17.4, 0.3 mV | never settles, 432 mV | 9.2, 0 mV | ext | CI (trimmed) |
| idle (`idle` = 1, pairs quenched, code 31), both ports open: kick decay (ns) | <= 20 | 1.86 | 1.65 | 1.90 | 1.87 | ext | CI (idle) |
| supply current in idle, code 31 (mA) | | 6.11 | 6.41 | 3.88 | 5.42 | ext | CI (idle) |

With 8 fixed-seed mismatch samples at tt (CI, ext): stable region 0.860 to 0.878 (trim codes 15 to 16).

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
| model's trim code, flag | 15, 1 | 20, 1 | 20, 1 | 10, 1 | model | CI (model) |
| model's onset code at the trim point | 15 | 20 | 20 | 10 | model | CI (model) |
| S21 at the transistors' centre, model against transistors (dB; <= 1) | 0.063 | 0.274 | 0.074 | 0.064 | model, ext | CI (model) |
| insertion loss at the held code: model / transistors (dB) | 3.00 / 3.02 | 4.37 / 4.15 | 2.20 / 2.20 | 3.21 / 3.36 | model, ext | CI (model) |
| bandwidth: model / transistors (GHz) | 1.280 / 1.279 | 1.480 / 1.453 | 1.380 / 1.372 | 1.201 / 1.208 | model, ext | CI (model) |
| loss cancelled in normal mode, x (design review R7: 0.72 to 1.30) | 0.984 | 0.921 | 1.024 | 0.961 | model | CI (model) |
| x at the onset, test mode | 1.559 | 1.598 | 1.598 | 1.509 | model | CI (model) |
| filter's loaded Q, f_c / BW | 4.82 | 4.15 | 4.46 | 5.16 | model | CI (model) |
| fitted I_u at the trim point (uA) | 11.25 | 9.78 | 9.78 | 13.08 | model fit | CI (model) |
| fitted pedestal P | 11.65 | 11.66 | 11.66 | 11.58 | model fit | CI (model) |
| fitted N_norm at the corner (diode units, normal mode; design 6) | 5.95 | 5.76 | 5.95 | 5.99 | model fit | CI (model) |
| pair g_1 at 1 mA (mS), exponent n_g (trim point) | 5.25, 0.640 | 5.35, 0.627 | 5.35, 0.627 | 5.33, 0.631 | model fit | CI (model) |

The model's code is the onset code itself (it decides at the small-signal onset); the die's
detector trips at the onset or one code above (design review R1; at the onset at every corner in
the CI run), so the
transistors in this comparison hold the model's code. The model's onset is the transistors'
small-signal onset at tt and ff (15, 10) and one code below it at ss (20 against 21, CI onset).
At slow_hot the bias fit's worst point is
9 % off the straight line (the DAC's headroom at 1.08 V and 105 C, design notes B10); the
agreement there is still 0.27 dB.

Records from the model (`make model-records`, doc/records/model.md):

![S21 against the code at tt, model](img/s21_vs_code_tt.png)

![The trimmed die over temperature, model](img/model_temperature.png)

Trimmed at 27 C and 1.2 V, then used from -40 to 105 C at the corner's supply (model, k = 3/6):
insertion loss 2.74 to 3.64 dB at tt, 2.20 to 4.37 dB at slow_hot's process and supply, 3.21 to
3.59 dB at fast_cold's; bandwidth 1.15 to 1.48 GHz; stable with both ports at 50 ohm at every
temperature (the model's own check; it does not compute the stable region).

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
| CI of 7d77f3b | `.ci/run` on a clean clone (empty HOME): `make test`, `signoff run` on signoff/sikar.toml (SIGNOFF OPEN: only pending rows fail) and on the drawn blocks' configurations pair, dac, frac_mirror, cgm_ref, peak_det, strongarm, kick and jinv (SIGNOFF PASS), in 22 min 21 s (114.2 core-minutes of simulation; two more clean-clone runs, the same figures: 47ae7a7 in 25 min 42 s and 131.2 core-minutes, 84ac624 in 21 min 28 s and 103.6); one trim a die serves every figure of `trimmed`, including the stability with other terminations; k = 3/6 | every leaf extracted, the kit's cells from their layout |
| rec drawn | `make drawn-record` (doc/records/drawn.md): `trimmed` at the four corners and 8 samples, each drawn block's row and the detector benches, once with every leaf from its schematic (`--schematic`) and once drawn | schematic and extracted, side by side |
| rec datasheet | `make datasheet` (doc/records/datasheet.md): trimmed at the four corners, the trim waveform at tt | extracted as CI |
| rec model | `make model-records` (doc/records/model.md): the model's S21 against the code, and over temperature | model fitted from extracted-as-CI block runs |
| rec crossings, r6, r4 | `make crossings`, `make review-r6`, `make review-r4` (doc/records/), rerun on the drawn leaves | extracted as CI |
| rec trim_own, detector, step, ktable, loss_law, stability_attempts | `make trim-own`, `make detector-sweep`, `make step-limit`, `make k-tradeoff`, `make loss-law` (doc/records/): not rerun on the drawn leaves; they were made with the pair, DAC array and fraction mirror extracted and the other blocks schematic (detector and step also before k = 3/6); `make stability-attempts` is on ideal elements | as named in each record |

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
| dac | the 5-bit DAC array | 87.66 x 50.10 | 4392 | 1 | 4392 | ![dac](img/layout_dac.png) |
| frac_mirror | the fraction mirror with both tails | 278.90 x 156.50 | 43648 | 1 | 43648 | ![frac_mirror](img/layout_frac_mirror.png) |
| cgm_ref | the constant-gm reference | 84.00 x 70.70 | 5939 | 1 | 5939 | ![cgm_ref](img/layout_cgm_ref.png) |
| peak_det | the peak detector | 42.00 x 66.00 | 2772 | 1 | 2772 | ![peak_det](img/layout_peak_det.png) |
| strongarm | the StrongARM comparator | 28.75 x 22.85 | 657 | 1 | 657 | ![strongarm](img/layout_strongarm.png) |
| kick | the kick switch | 4.78 x 11.18 | 53 | 1 | 53 | ![kick](img/layout_kick.png) |
| jinv387 | C01 and C23, 387 fF (two instances) | 31.50 x 20.80 | 655 | 2 | 1310 | ![jinv387](img/layout_jinv387.png) |
| jinv204 | C12, 204 fF | 27.10 x 16.40 | 444 | 1 | 444 | ![jinv204](img/layout_jinv204.png) |
| sum | | | | 11 | 59401 | |

## 10. Open items

The rows that the design does not meet, each listed in `signoff/pending` with its attempts:
tail current against the design ratio (3.19 % against 2 %, design review R3); tail current
over the supply at slow_hot (6.46 % against 3 %, R8); the detector's block-level trip
amplitude (R1; the whole-die decision rows are met); the CI and trimmed-run times (R9) and the
trim run's time points (H5); the kick with both ports open (it rings on at tt and slow_cold: the
filter is not unconditionally stable, 6.5); the stretch rows mu_min (-0.12 to -0.33 against 1)
and the noise figure at slow_hot (13.10 dB against 13); the stable region at the crossing ss /
1.32 V / -40 C (0.7954 against 0.8, record on the drawn leaves); and the line-loss TC bracket
(R6 record on the drawn leaves: at TC 0 the loss at fast_cold is 5.72 dB, at +0.353 %/K the loss
at slow_hot is 6.11 dB).
