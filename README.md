# Sikar: Q-enhanced 6.0 GHz bandpass filter on IHP SG13G2

Sikar is a second-order bandpass filter at 6.0 GHz for the receive path of a radio chip on IHP
SG13G2 (sg13_lv devices, 1.2 V). Two lossy half-wavelength resonators (Q 3.4) are coupled by
cap_cmim J-inverters; an nMOS cross-coupled pair across each resonator cancels most of its loss.
The pairs' negative conductance follows current, mobility and supply, so a production test mode
finds each die's oscillation onset: a sequencer runs a successive-approximation search over a
5-bit current DAC, kicking the filter, waiting 100 ns and reading a peak detector through a
StrongARM comparator at each step, and then sets the pairs' tails a fixed fraction below the onset
current. The tester reads only a flag and a code. Everything analog is hand-written ngspice SPICE at
transistor level, and every leaf block of the die (the pair, the DAC array, the fraction mirror
with the tails, the reference, the peak detector, the comparator, the kick switch and the
J-inverter capacitors) is drawn by a Magic Tcl script on the kit's device generators; the
sequencer is synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow. A
real-number SystemVerilog model of the die (`model/sikar_model.sv`), fitted from block runs at
each corner, serves the chip's simulations and the sequencer's bench. The datasheet is
doc/datasheet.md.

```
 port1 -C01-+            +-C12-+             +-C23- port2         (J-inverter cells, cap_cmim)
  50 ohm    a1 == line1 == b1   a2 == line2 == b2     50 ohm       (lambda/2 lines: fixture)
            |             |     |             |
            +--[pair1]----+     +--[pair2]----+--- peak_det --- strongarm --> cmp
                 | tail1             | tail2
 kick switch on a1      tails <- frac_mirror (x20 test, x60/7 normal) <- dac I_u(11+code), I_u(15+code) normal <- cgm_ref
                        quench: tail current steered off the pairs
 sequencer (rtl/sikar_seq.sv): code[4:0] normal quench kick det_en sample strobe flag
```

## Results

Every figure is taken after the die's own test-mode trim at 27 C and 1.2 V with each corner's
process, the code then loaded or held at the corner's supply and temperature. **Extracted** means
that every leaf block of the die is its drawn layout (Magic C-only extraction after an LVS match,
reduced by `layout/reduce.py` where it holds transistors) and the kit's buffers and tie cells
their own layout, extracted (`parasitics = "c"`); only the top level, which places the leaves,
and the resonator fixture are netlists. Note that the kit's MOS models give a device merged from ng
fingers 1/ng of the outer-fringe capacitance that its fingers have as separate devices. Simulated
with its fingers as extracted, the same layout centres lower and loses more than these figures, and
it misses the noise figure's stretch limit at slow_hot. **Schematic** means every block as its
schematic. **Model** is the real-number model (`model/sikar_model.sv`) fitted from block runs at
the corner.

Figures are from the CI run of `make test` (`.ci/run` on a clean clone of commit 63c0e9b,
2026-12-24: `signoff run signoff/sikar.toml`, extracted), except the schematic lines of the
passband rows, which come from schematic runs of `trimmed` on the same circuits (design notes T8,
attempt 2). One trim a die serves every figure of that die: `trimmed` prints the passband, decay,
current, noise figure, the onset at the trim point, the decision's margins from its own trial
steps and the stability with other terminations (two-port S from 1 to 14 GHz, the stable |Gamma|
region, mu, kicks at |Gamma| = 0.8 and with both ports open). The trimmed Q is held over
temperature (design review K2): in normal mode the fraction follows the trim code, k = (3/7)(15 +
code)/(11 + code), the DAC runs at half its current for headroom at 1.08 V, and the reference has
a small temperature term (design notes B12 to B14, T8; the spread record, doc/records/spread.md).
The datasheet (doc/datasheet.md) has the full tables and plots.

| row | limit | tt | slow_hot | slow_cold | fast_cold | netlist | status |
|---|---|---|---|---|---|---|---|
| function_tt: whole.gain_db | >= -8 dB | -3.19 (code 15, flag 1) | | | | extracted | met |
| function: whole.gain_db (trim at 27 C, code loaded at the corner) | >= -8 dB | -3.19 | -3.15 (code 22) | -2.78 (code 22) | -3.48 (code 10) | extracted | met |
| centre: trimmed.fc_ghz | 5.7 to 6.3 GHz | 6.132 | 6.089 | 6.124 | 6.172 | extracted | met |
| | | 6.105 | 6.064 | 6.099 | 6.140 | schematic | |
| insertion_loss: trimmed.il_db | <= 5 dB | 3.01 | 3.00 | 2.42 | 3.13 | extracted | met |
| | | 3.15 | 3.08 | 2.54 | 3.32 | schematic | |
| bandwidth: trimmed.bw_ghz | 0.8 to 1.6 GHz | 1.279 | 1.352 | 1.390 | 1.194 | extracted | met |
| | | 1.273 | 1.348 | 1.384 | 1.185 | schematic | |
| stability: trimmed.decay_ns (1 mA kick) | <= 200 ns | 1.63 | 1.49 | 1.55 | 1.78 | extracted | met |
| stability_mismatch: 8 samples at tt | <= 200 ns | 1.55 to 1.73 | | | | extracted | met |
| insertion_loss_mismatch: 8 samples at tt | <= 5 dB | 2.57 to 3.16 (codes 15 to 17) | | | | extracted | met |
| trim_accuracy: trimmed.code_error (onset at 27 C, 1.2 V) | <= 1 code | 0 (15 against 15) | 1 (22 against 21) | 1 (= slow_hot) | 1 (10 against 9) | extracted | met |
| dac_span: trimmed.onset_code (27 C, 1.2 V) | 4 to 27 | 15 | 21 | 21 | 9 | extracted | met |
| supply_current: trimmed.idd_ma | <= 13 mA | 3.75 | | | | extracted | met |
| startup: startup.iref_ratio | >= 0.98 | 1.000 | 1.000 | 1.000 | 1.000 | extracted | met |
| model_agreement: model.s21_error_db (model against transistors at the model's code) | <= 1 dB | 0.029 | 0.199 | 0.041 | 0.093 | model; extracted | met |
| sequencer_bench: sequencer.failures (26 cases around the model) | 0 | 0 | | | | model, RTL | met |
| sequencer_reset: reset.unknowns (Icarus) | 0 | 0 | | | | RTL | met |
| flow_violations: flow.violations (stock OpenROAD flow) | 0 | 0 | | | | routed | met |
| flow_setup_slack, flow_hold_slack (slow and fast, 5 % derate, 100 MHz) | >= 0 ns | setup 2.651, hold 0.129 | | | | routed | met |
| noise_figure (stretch): trimmed.nf_db, estimated from .noise at the held code | <= 13 dB | 11.42 | 12.90 | 9.25 | 10.02 | extracted | met (stretch) |
| compression (stretch): compression.ip1db_dbm | >= -18 dBm | -13.7 | | | | extracted | met |

The project's own rows (design review; the same CI run):

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| trim_accuracy_mismatch: trimmed.code_error, 8 samples (F4) | <= 1 code | 0 to 1 | | | | met |
| quiet_margin_mismatch: trimmed.quiet_margin_mv, the trim's trials below the onset, 8 samples (G4, K3) | >= 4 mV | 6.24 to 7.09 | | | | met |
| decision_at_onset: trimmed.flip_error (R1, whole die) | 0 to 1 code | 0 | 1 | 1 | 1 | met |
| comparator_offset: cmp_offset.os_mv (R1 offset budget) | -3 to 3 mV | -0.02 | 0.23 | 0.23 | -0.02 | met |
| stable_gamma: trimmed.stable_gamma, the largest \|Gamma\| both ports may present at once, 1 to 14 GHz (H6) | >= 0.8 | 0.882 | 0.844 | 0.871 | 0.918 | met |
| stable_gamma_mismatch: the same, 8 samples (H6) | >= 0.8 | 0.855 to 0.890 | | | | met |
| gamma_kick: trimmed.gamma_decay_ns, both ports at \|Gamma\| = 0.8, worst phases (H6) | <= 40 ns | 4.53 | 5.76 | 5.12 | 3.81 | met |
| mu_min (stretch): trimmed.mu_min, Edwards-Sinsky, 1 to 14 GHz (H6) | >= 1 | -0.30 | -0.35 | -0.20 | -0.23 | missed (stretch; listed) |
| open_ports_kick: trimmed.open_decay_ns, both ports open (H6) | <= 20 ns | never settles | never settles | never settles | 11.38 | open (pending) |
| idle_open_kick: idle.idle_decay_ns, `idle` = 1, both ports open, code 31 (H6) | <= 20 ns | 1.86 | 1.65 | 1.90 | 1.87 | met |
| tail_margin_normal: tail_margin.margin_normal_mv (G2) | >= 0 mV | 227 | 68 | 191 | 302 | met |
| tail_margin_test: tail_margin.margin_test_mv, 27 C 1.2 V (G2) | >= 0 mV | 156 | 142 | | 170 | met |
| model_x_window: model.x_norm, loss cancelled in normal mode (R7, model) | 0.72 to 1.30 | 0.987 | 0.971 | 0.993 | 0.950 | met |
| bias_monotonic (R3) | 1 | 1 | | 1 | 1 | met |
| bias_ratio: bias_dc.ratio_err_pct (R3) | <= 2 % | 2.74 | | 2.62 | 2.55 | open (pending) |
| bias_supply: bias_vdd.itail_vdd_pct (R8) | <= 3 % | 2.65 | 4.56 | 3.40 | 2.54 | open (pending) |
| detector_trip: det_transfer.trip_mv (R1, block level) | 20 to 35 mV | 46.7 | 42.2 | 21.8 | 52.5 | open (pending) |
| detector_dc_step, hold_forgets (R1, R2) | 0 | 0 | 0 | 0 | 0 | met |
| fixture_z0, fixture_q, fixture_f_half (f(lambda/2) = 1/(2 td)) | 33.9 to 34.6 ohm; 3.33 to 3.47; 7.9 to 8.1 GHz | 34.32; 3.379; 7.995 | | | | met |

Each drawn block's own row (its configuration, the block alone; SIGNOFF PASS in the same CI run):

| block: row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| pair: -Re Y at 6 GHz, 2.5 mA | >= 3.38 mS | 4.73 | 4.23 | 5.08 |
| dac: DNL over 30 mismatch samples a corner, monotonic | <= 0.5 LSB | 0.100 | 0.077 | 0.127 |
| dac: normal-mode pedestal, 30 mismatch samples a corner | 14.5 to 15.5 LSB | 14.92 to 15.06 | 14.95 to 15.06 | 14.90 to 15.07 |
| frac_mirror: the mirror's share of k, normal over test mode | 0.36 to 0.451 | 0.431 | 0.441 | 0.429 |
| cgm_ref: reference current I_u at 27 C, 1.2 V | 4.17 to 9.04 uA | 5.747 | 4.951 | 6.786 |
| peak_det: quiet level outp - outn, no tone | -9 to -4 mV | -6.99 | -6.01 | -8.13 |
| strongarm: input offset | -3 to 3 mV | -0.02 | 0.23 | -0.02 |
| kick: current step at 27 C, 1.2 V | 0.11 to 1.0 mA | 0.335 | 0.284 | 0.397 |
| jinv (387 fF, 204 fF): C at 6 GHz, wiring included, against the bare device | -3 to 3 % | +0.38, +0.57 | +0.35, +0.52 | +0.43, +0.64 |

The sequencer, with its `idle` input (design review H6: the idle state for a port left
unterminated), costs 289 standard cells and 3856 um2 of sg13g2_stdcell area, in a core of
11532 um2 (stock OpenROAD flow, the same CI run).

With other terminations (design review H6): the trimmed die is stable with any passive
terminations whose |Gamma| stays within 0.8 (VSWR 9:1) at both ports at once, at every corner
and mismatch sample (0.844 to 0.918), and a kick at that |Gamma| with the worst phases settles in
about 6 ns; it is not unconditionally stable (mu_min -0.20 to -0.35 near 7.7 to 7.8 GHz), and with
both ports open it rings on at tt, slow_hot and slow_cold. Three attempts at mu >= 1 are recorded
(design notes T5; `make stability-attempts`, and `make absorber-record` for the port absorber on
this design: mu 1.02 to 1.04 at every corner, but 5.8 to 6.6 dB of loss, over the 5 dB row). The product's answer for a port that may be left open is the `idle` input (the
pairs quenched: 1.6 to 1.9 ns ring-down with both ports open).

Over temperature (design review K2; `make spread-record`, doc/records/spread.md, and the
datasheet's section 6.6): x, the loss cancelled after the one trim at 27 C, measured on
transistors at the held code, its spread over the four corners, and its parts; the goals that
stay missed are listed in `signoff/pending`.

Four planted faults are [[fault]] entries that the sign-off catches, each on a short bench: two
in circuits (the comparator's inputs swapped in its schematic and its layout alike, so that LVS
still matches, caught by comparator_offset on the comparator's own bench in seconds; the fraction
mirror's mode pin on the quench net, which moves the model's fitted N_norm from 7 to 3 and x
above 1.3, caught by model_x_window), one in the layout (a cross-over strap of the pair on the
wrong track, caught by LVS in `signoff/pair.toml`) and one in the logic (the search keeps the
wrong bit, caught by sequencer_bench).

Every leaf block's own configuration (kind analog: KLayout DRC, netgen LVS, C extraction and one
block row at tt, ss/1.08 V/105 C and ff/1.32 V/-40 C, table above) ends **SIGNOFF PASS** in the
same run: `pair`, `dac`, `frac_mirror`, `cgm_ref`, `peak_det`, `strongarm`, `kick` and `jinv` (the
two J-inverter cells). Their areas and pictures are in the datasheet (section 9). Records outside
CI (the drawn leaves against their schematics, crossings, open ports during the trim, the
line-loss TC bracket, the model's sweeps, the datasheet's curves; the older ones name their
netlists) are in doc/records/, and their findings in doc/design_review.rst. The simulation's
budgets are counts, not minutes (design review H5, K4): the CI run of 63c0e9b ran 17
trim-class runs (`whole` 4, `trimmed` 12, `compression` 1; `make runtimes` prints each run's time
points, and its wall time and the core-minutes as information: 23 min 58 s on 8 cores, 125.4 core-minutes (the same figures and time points as the CI run of 68ef20a, which took 45 min 21 s while record runs shared the machine)). A trim
run writes 34,142 to 100,093 time points (53,436 at tt), about 20,000 to 29,000 for each
oscillating trial: the budget of 60,000 is met at tt and in six of the eight samples, not at
slow_hot and slow_cold (61,404), fast_cold (87,124) and samples 3 and 1 (65,199 and 100,093, a
search with four oscillating trials) (pending, design notes W9). Open items (unmet rows) are
listed in `signoff/pending`, which CI prints.

## Use

Tools needed on PATH: **`signoff`** (the project's sign-off: it runs the benches at every corner
and holds each figure to the specification; for a drawn block it runs KLayout DRC, netgen LVS and
Magic's extraction), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13, Magic, netgen, KLayout,
Yosys and OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with NumPy and
pytest (matplotlib for `make datasheet` only), and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

- `make`: builds the sequencer for co-simulation and runs the whole circuit at typical (power-up,
  trim by its own sequencer, normal mode, a -30 dBm tone at 6.0 GHz); prints the trim code, the
  flag and the gain.
- `make test`: everything CI runs: the project's own tests (measurement code, netlist reduction,
  sequencer edge cases), the nine layouts and their extracted netlists (reduced where they hold
  transistors), then `signoff run` on each configuration in `signoff/` (`sikar.toml`, kind
  models; `pair.toml`, `dac.toml`, `frac_mirror.toml`, `cgm_ref.toml`, `peak_det.toml`,
  `strongarm.toml`, `kick.toml` and `jinv.toml`, kind analog), the simulation's cost (`make runtimes`,
  `tools/runcost.py`: each run's time points and the trim-class runs, held to design review H5's
  budgets, which are counts; each run's wall time and the core-minutes are printed as
  information, machines differ in speed) and the pending list.
- `make layout`: the drawn blocks (Magic Tcl on the kit's generators) into build/layout/;
  `make extracted`: each block's LVS match and C-only extraction (`signoff extract`), reduced by
  `layout/reduce.py` (parallel fingers merged, dummies dropped) for the whole-circuit runs.
- Records outside CI, written to doc/records/: `make drawn-record` (the die on its drawn leaves
  against its schematics: `trimmed` at the four corners and 8 samples, each drawn block's own
  row and the detector benches, `tools/side_by_side.py drawn`), `make crossings` (each block's shortest bench at
  the crossings of the specification's ranges), `make review-r4` (trim with open ports),
  `make review-r6` (line-loss TC bracket), `make trim-own` (trim at each corner's own supply and
  temperature), `make detector-sweep` (the detector's decision at codes onset-2 to onset+4 on
  the whole die), `make step-limit` (the trim run's step limits against 20 ps throughout),
  `make model-records` (the model's S21 against the code, and the trimmed die over
  temperature), and for the stability with other terminations (design review H6):
  `make k-tradeoff` (the normal-mode fraction k against loss, bandwidth, mu and the stable
  region at the four corners), `make loss-law` (the lines with R' constant, as sqrt(f) and as f,
  each with Q 3.4 at 6.53 GHz, and the trimmed die on each), `make stability-attempts` (the
  attempts at mu >= 1 on ideal elements, `bench/stability_ideal.py`), `make absorber-record`
  (the port absorber, the attempt that came closest, on the die), and for the trimmed Q over
  temperature (design review K2): `make spread-record` (`bench/spread.py`: x on transistors at
  the held code and the parts of its drift from the trim point, at the four corners, the
  crossings and -40 / 27 / 105 C at each process, with the goals, `tools/spread_record.py`).
- `make datasheet`: the datasheet's record runs (the trimmed S21 at each corner, a trim
  waveform), then its plots (`doc/plots/datasheet_plots.py`, matplotlib) and the layout pictures
  (`doc/plots/layout_png.py`, run with `$PYTHON_EXE`, which has the klayout module) into doc/img/;
  the model's curves come from the last `make model-records`.
- `make model-params`: the sequencer bench's plant parameters (tests/cases/model_params_*.txt,
  generated): the model bench's trim-point fit at tt, slow_hot (ss) and fast_cold (ff).

## Layout of the repository

- `design/`: one block a file (pair, cgm_ref, dac, frac_mirror, peak_det, strongarm, kick, and
  the J-inverter cells jinv387 and jinv204), the
  bias composition `sikar_bias.spice` (reference, DAC, fraction mirror with the tails, quench
  switches) and the top level `sikar.spice` (J-inverters, kit buffers between logic and analog, the die and its resonators).
- `fixture/`: the lambda/2 line as a 16-section lossy ladder with its centre feed, and the 50 ohm port;
  for the loss-law record, the same line with R' as sqrt(f) and as f (`resonator_sqrtf.spice`,
  `resonator_constq.spice`, generated by `line_law.py`).
- `rtl/sikar_seq.sv`: the sequencer. `bench/sikar_seq_cosim.sv`: its d_cosim wrapper.
- `model/`: the real-number model of the die (`sikar_model.sv`) and the product's sequence on it
  (`tb_model_trim.sv`: trim at the trim point, code loaded at the corner, S21).
- `flow/`: the sequencer through the kit's stock OpenROAD flow (`config.mk`, `sikar_seq.sdc`) and
  the script that runs it and reads its reports (`flow.py`, the `flow` bench).
- `layout/`: one Magic Tcl script a drawn block (`pair`, `dac`, `frac_mirror`, `cgm_ref`,
  `peak_det`, `strongarm`, `kick`, and the J-inverter cells `jinv387` and `jinv204` on
  `lib/jinv.tcl`), the drawing procedures they share (`lib/draw.tcl`) and `reduce.py`.
- `bench/`: plain ngspice decks (block benches, `whole_own.sp`), the command benches (`whole.py`,
  `trimmed.py`, `idle.py`, `compression.py`, `model.py`, and the design benches `onset.py`,
  `det_onset.py`, `noise.py`, which no row uses; the record benches `k_tradeoff.py`,
  `spread.py`, `stability_ideal.py`, `fixture_law_*.sp`), their shared `trimlib.py`, the
  measurements `meas.py` (passband, decay, onset, trials, the spread of x and its parts, and the
  two-port stability: mu, the stable |Gamma|),
  the noise figure and the tone's amplitude `meas_nf_tone.py`, the model's fits `modelfit.py`,
  the logic's benches (`sequencer.py` around the model, `reset_test.py`); `tester.spice` is the
  test set-up shared by the trim runs.
- `tools/`: reports that are not benches: the cost report `runcost.py`, the record runner
  `records.sh`, the side-by-side records' writer `side_by_side.py` and the spread record's
  writer `spread_record.py`.
- `tests/`: tests of the measurement code, the model's fits, the benches' own checks and log
  readers, the flow's report reader, the netlist reduction and the sequencer's edge cases;
  `tests/rtl/`: the sequencer's benches (edge cases, around the model, reset);
  `tests/cases/`: the project's test inputs; `tests/faults/`: the planted faults (patches: two in
  circuits, one in the logic; the layout fault is in `signoff/pair.toml`).
- `signoff/`: the configurations, the locked limits (an identical copy), the pending list, and
  `records/records.toml` (the record runs' corners and benches).
- `doc/`: `datasheet.md`, `design_review.rst` (every review finding: severity, fix, run,
  result), `design-notes.md` (each design failure, cause and fix), `records/` (record runs,
  generated), `img/` (the datasheet's plots and layout pictures, generated by `make datasheet`)
  and `plots/` (their scripts).
