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
and the resonator fixture are netlists. **Schematic** means every block as its schematic. **Model**
is the real-number model (`model/sikar_model.sv`) fitted from block runs at the corner.

Figures are from the CI run of `make test` (`.ci/run` on a clean clone of commit 7d77f3b,
2026-12-24: `signoff run signoff/sikar.toml`, extracted), except the schematic lines of the
passband rows, which come from the drawn-leaves record (`make drawn-record`,
doc/records/drawn.md: the same circuits with every leaf from its schematic). One trim a die serves every figure of that die: `trimmed` prints
the passband, decay, current, noise figure, the onset at the trim point, the decision's margins
from its own trial steps and the stability with other terminations (two-port S from 1 to 14 GHz,
the stable |Gamma| region, mu, kicks at |Gamma| = 0.8 and with both ports open). The
normal-mode fraction is k = 3/6 (design notes T1, T2). Drawing the leaves moved the figures that
the strays set (the inverters' loads at the line ends, the detector's decision): the design was
re-centred, C01 = C23 = 387 fF and the detector's coupling ratio restored (design
notes L6 to L9). The datasheet (doc/datasheet.md) has the full tables and plots.

| row | limit | tt | slow_hot | slow_cold | fast_cold | netlist | status |
|---|---|---|---|---|---|---|---|
| function_tt: whole.gain_db | >= -8 dB | -3.19 (code 15, flag 1) | | | | extracted | met |
| function: whole.gain_db (trim at 27 C, code loaded at the corner) | >= -8 dB | -3.19 | -3.99 (code 21) | -2.26 (code 21) | -3.70 (code 10) | extracted | met |
| centre: trimmed.fc_ghz | 5.7 to 6.3 GHz | 6.132 | 6.096 | 6.123 | 6.173 | extracted | met |
| | | 6.103 | 6.069 | 6.098 | 6.141 | schematic | |
| insertion_loss: trimmed.il_db | <= 5 dB | 3.02 | 3.84 | 1.88 | 3.36 | extracted | met |
| | | 2.71 | 3.64 | 1.68 | 3.55 | schematic | |
| bandwidth: trimmed.bw_ghz | 0.8 to 1.6 GHz | 1.279 | 1.426 | 1.346 | 1.208 | extracted | met |
| | | 1.240 | 1.397 | 1.316 | 1.198 | schematic | |
| stability: trimmed.decay_ns (1 mA kick) | <= 200 ns | 1.63 | 1.13 | 1.64 | 1.36 | extracted | met |
| | | 1.72 | 1.14 | 1.73 | 1.37 | schematic | |
| stability_mismatch: 8 samples at tt | <= 200 ns | 1.63 to 1.72 | | | | extracted | met |
| insertion_loss_mismatch: 8 samples at tt | <= 5 dB | 2.64 to 2.94 (codes 15 to 16) | | | | extracted | met |
| trim_accuracy: trimmed.code_error (onset at 27 C, 1.2 V) | <= 1 code | 0 (15 against 15) | 0 (21 against 21) | 0 (= slow_hot) | 0 (10 against 10) | extracted | met |
| dac_span: trimmed.onset_code (27 C, 1.2 V) | 4 to 27 | 15 | 21 | 21 | 10 | extracted | met |
| supply_current: trimmed.idd_ma | <= 13 mA | 3.81 | | | | extracted | met |
| startup: startup.iref_ratio | >= 0.98 | 1.000 | 1.000 | 1.000 | 1.000 | extracted | met |
| model_agreement: model.s21_error_db (model against transistors at the model's code) | <= 1 dB | 0.063 | 0.274 | 0.074 | 0.064 | model; extracted | met |
| sequencer_bench: sequencer.failures (26 cases around the model) | 0 | 0 | | | | model, RTL | met |
| sequencer_reset: reset.unknowns (Icarus) | 0 | 0 | | | | RTL | met |
| flow_violations: flow.violations (stock OpenROAD flow) | 0 | 0 | | | | routed | met |
| flow_setup_slack, flow_hold_slack (slow and fast, 5 % derate, 100 MHz) | >= 0 ns | setup 2.651, hold 0.129 | | | | routed | met |
| noise_figure (stretch): trimmed.nf_db, estimated from .noise at the held code | <= 13 dB | 11.42 | 13.10 | 9.13 | 10.08 | extracted | missed at slow_hot (stretch; listed) |
| compression (stretch): compression.ip1db_dbm | >= -18 dBm | -13.7 | | | | extracted | met |

The project's own rows (design review; the same CI run):

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| trim_accuracy_mismatch: trimmed.code_error, 8 samples (F4) | <= 1 code | 0 to 1 | | | | met |
| quiet_margin_mismatch: trimmed.quiet_margin_mv, the trim's trials below the onset, 8 samples (G4) | >= 4 mV | 6.57 to 7.50 | | | | met |
| decision_at_onset: trimmed.flip_error (R1, whole die) | 0 to 1 code | 0 | 0 | 0 | 0 | met |
| comparator_offset: cmp_offset.os_mv (R1 offset budget) | -3 to 3 mV | -0.02 | 0.23 | 0.23 | -0.02 | met |
| stable_gamma: trimmed.stable_gamma, the largest \|Gamma\| both ports may present at once, 1 to 14 GHz (H6) | >= 0.8 | 0.882 | 0.892 | 0.831 | 0.929 | met |
| stable_gamma_mismatch: the same, 8 samples (H6) | >= 0.8 | 0.860 to 0.878 | | | | met |
| gamma_kick: trimmed.gamma_decay_ns, both ports at \|Gamma\| = 0.8, worst phases (H6) | <= 40 ns | 4.46 | 4.08 | 4.43 | 3.55 | met |
| mu_min (stretch): trimmed.mu_min, Edwards-Sinsky, 1 to 14 GHz (H6) | >= 1 | -0.30 | -0.12 | -0.33 | -0.14 | missed (stretch; listed) |
| open_ports_kick: trimmed.open_decay_ns, both ports open (H6) | <= 20 ns | never settles | 17.43 | never settles | 9.22 | open (pending) |
| idle_open_kick: idle.idle_decay_ns, `idle` = 1, both ports open, code 31 (H6) | <= 20 ns | 1.86 | 1.65 | 1.90 | 1.87 | met |
| tail_margin_normal: tail_margin.margin_normal_mv (G2) | >= 0 mV | 226 | 87 | 185 | 298 | met |
| tail_margin_test: tail_margin.margin_test_mv, 27 C 1.2 V (G2) | >= 0 mV | 157 | 141 | | 175 | met |
| model_x_window: model.x_norm, loss cancelled in normal mode (R7, model) | 0.72 to 1.30 | 0.984 | 0.921 | 1.024 | 0.961 | met |
| bias_monotonic (R3) | 1 | 1 | | 1 | 1 | met |
| bias_ratio: bias_dc.ratio_err_pct (R3) | <= 2 % | 3.19 | | 2.89 | 2.98 | open (pending) |
| bias_supply: bias_vdd.itail_vdd_pct (R8) | <= 3 % | 2.70 | 6.46 | 3.45 | 2.57 | open (pending) |
| detector_trip: det_transfer.trip_mv (R1, block level) | 20 to 35 mV | 46.7 | 42.2 | 21.8 | 52.5 | open (pending) |
| detector_dc_step, hold_forgets (R1, R2) | 0 | 0 | 0 | 0 | 0 | met |
| fixture_z0, fixture_q, fixture_f_half (f(lambda/2) = 1/(2 td)) | 33.9 to 34.6 ohm; 3.33 to 3.47; 7.9 to 8.1 GHz | 34.32; 3.379; 7.995 | | | | met |

Each drawn block's own row (its configuration, the block alone; SIGNOFF PASS in the same CI run):

| block: row | limit | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| pair: -Re Y at 6 GHz, 2.5 mA | >= 3.38 mS | 4.73 | 4.23 | 5.08 |
| dac: DNL over 30 mismatch samples a corner (worst of the three corners 0.108 LSB), monotonic | <= 0.5 LSB | met | met | met |
| frac_mirror: k, normal over test mode | 0.475 to 0.52 | 0.502 | 0.510 | 0.500 |
| cgm_ref: reference current I_u at 27 C, 1.2 V | 8.45 to 18.44 uA | 11.43 | 10.03 | 13.18 |
| peak_det: quiet level outp - outn, no tone | -9 to -4 mV | -6.99 | -6.01 | -8.13 |
| strongarm: input offset | -3 to 3 mV | -0.02 | 0.23 | -0.02 |
| kick: current step at 27 C, 1.2 V | 0.11 to 1.0 mA | 0.335 | 0.284 | 0.397 |
| jinv (387 fF, 204 fF): C at 6 GHz, wiring included, against the bare device | -3 to 3 % | +0.38, +0.57 | +0.35, +0.52 | +0.43, +0.64 |

The sequencer, with its `idle` input (design review H6: the idle state for a port left
unterminated), costs 289 standard cells and 3856 um2 of sg13g2_stdcell area, in a core of
11532 um2 (stock OpenROAD flow, the same CI run).

With other terminations (design review H6): the trimmed die is stable with any passive
terminations whose |Gamma| stays within 0.8 (VSWR 9:1) at both ports at once, at every corner
and mismatch sample, and a kick at that |Gamma| with the worst phases settles in about 5 ns; it
is not unconditionally stable (mu_min -0.17 to -0.45 near 7.7 to 7.8 GHz), and with both ports
open it rings on at tt and slow_cold. Three attempts at mu >= 1 are recorded (design notes T5;
`make stability-attempts`): a port absorber reaches it on transistors but costs 5.2 dB of loss at
slow_hot. The product's answer for a port that may be left open is the `idle` input (the pairs
quenched: 1.6 to 1.9 ns ring-down with both ports open). At the crossing ss / 1.32 V / -40 C the
stable region is 0.7997, listed (record).

Four planted faults are [[fault]] entries that the sign-off catches, each on a short bench: two
in circuits (the comparator's inputs swapped in its schematic and its layout alike, so that LVS
still matches, caught by comparator_offset on the comparator's own bench in seconds; the fraction
mirror's mode pin on the quench net, which moves the model's fitted N_norm from 6 to 3 and x to
about 1.56, caught by model_x_window), one in the layout (a cross-over strap of the pair on the
wrong track, caught by LVS in `signoff/pair.toml`) and one in the logic (the search keeps the
wrong bit, caught by sequencer_bench).

Every leaf block's own configuration (kind analog: KLayout DRC, netgen LVS, C extraction and one
block row at tt, ss/1.08 V/105 C and ff/1.32 V/-40 C, table above) ends **SIGNOFF PASS** in the
same run: `pair`, `dac`, `frac_mirror`, `cgm_ref`, `peak_det`, `strongarm`, `kick` and `jinv` (the
two J-inverter cells). Their areas and pictures are in the datasheet (section 9). Records outside
CI (the drawn leaves against their schematics, crossings, open ports during the trim, the
line-loss TC bracket, the model's sweeps, the datasheet's curves; the older ones name their
netlists) are in doc/records/, and their findings in doc/design_review.rst. In the CI run of
7d77f3b, with the machine to itself, CI took 22 min 21 s on 8 cores and 114.2 core-minutes of
simulation (110.8 of them for `sikar`; 98.8 in the CI run of 20b141d, before the leaves
were drawn: a budget of 128.4 at 1.3 times); two more clean-clone CI runs on the same machine gave the
same figures and time points in 25 min 42 s and 131.2 core-minutes (47ae7a7), over that budget,
and in 21 min 28 s and 103.6 core-minutes (84ac624): run times differ by up to 30 % between runs
(listed in `signoff/pending`), with 17 trim-class runs (`whole` 4, `trimmed` 12,
`compression` 1) of 4.4 to 6.6 minutes each (`make runtimes`, which prints each run's time and
time points). A trim run writes 34,569 to 75,847 (48,737 at tt) time points: the budget of 60,000 (design review H5)
is met at tt and in all eight samples (34,569 to 58,597), not at slow_hot and slow_cold (65,200) and fast_cold (75,847), whose oscillating trials are stepped at 5 to 6 ps (pending, design notes W9). Open
items (unmet rows) are listed in `signoff/pending`, which CI prints.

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
