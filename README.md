# Sikar: Q-enhanced 6.0 GHz bandpass filter on IHP SG13G2

Sikar is a second-order bandpass filter at 6.0 GHz for the receive path of a radio chip on IHP
SG13G2 (sg13_lv devices, 1.2 V). Two lossy half-wavelength resonators (Q 3.4) are coupled by
cap_cmim J-inverters; an nMOS cross-coupled pair across each resonator cancels most of its loss.
The pairs' negative conductance follows current, mobility and supply, so a production test mode
finds each die's oscillation onset: a sequencer runs a successive-approximation search over a
5-bit current DAC, kicking the filter, waiting 100 ns and reading a peak detector through a
StrongARM comparator at each step, and then sets the pairs' tails a fixed fraction below the onset
current. The tester reads only a flag and a code. Everything analog is hand-written ngspice SPICE at
transistor level; the sequencer is synthesisable SystemVerilog.

```
 port1 -C01-+            +-C12-+             +-C23- port2         (cap_cmim J-inverters)
  50 ohm    a1 == line1 == b1   a2 == line2 == b2     50 ohm       (lambda/2 lines: fixture)
            |             |     |             |
            +--[pair1]----+     +--[pair2]----+--- peak_det --- strongarm --> cmp
                 | tail1             | tail2
 kick switch on a1      tails <- frac_mirror (test N_t / normal N_n) <- dac I_u(11+code) <- cgm_ref
                        quench: tail current steered off the pairs
 sequencer (rtl/sikar_seq.sv): code[4:0] normal quench kick det_en sample strobe flag
```

## Results

Every figure is after the die's own test-mode trim (at 27 C and 1.2 V for each process corner,
then held; `whole` trims at the corner itself), on the transistor-level **schematic**: no block is
drawn yet, so nothing here is from an extracted layout, and the model is not built. Single figures
can be re-made with `signoff sim signoff/sikar.toml BENCH --corner CORNER`.
Figures below are from the CI run of `make test` on this tree (`signoff run signoff/sikar.toml`,
2026-12-22), all on the **schematic**; noise is an estimate from `.noise` at the held code.

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| function_tt: whole.gain_db (own trim at the corner, 6.0 GHz tone) | >= -8 dB | -1.98 (code 15, flag 1) | - | - | - | met |
| function: whole.gain_db | >= -8 dB | -1.98 | not counted (flag 0: no onset up to code 31) | not counted (flag 0) | -2.47 (code 9) | open |
| centre: trimmed.fc_ghz | 5.7 to 6.3 GHz | 5.992 | 5.944 | 5.990 | 6.045 | met (schematic) |
| insertion_loss: trimmed.il_db | <= 5 dB | 2.14 | 2.04 | 1.72 | 4.27 | met (schematic) |
| bandwidth: trimmed.bw_ghz | 0.8 to 1.6 GHz | 1.177 | 1.218 | 1.293 | 1.226 | met (schematic) |
| stability: trimmed.decay_ns (1 mA kick) | <= 200 ns | 1.84 | 1.70 | 1.76 | 1.38 | met (schematic) |
| stability_mismatch: 8 samples at tt | <= 200 ns | 1.25 to 1.85 | | | | met |
| insertion_loss_mismatch: 8 samples at tt | <= 5 dB | 1.71 to 4.54 (codes 9 to 18) | | | | met |
| trim_accuracy: onset.code_error (27 C, 1.2 V) | <= 1 code | 0 (15 against 15) | 1 (31; onset beyond 31) | - | 0 (6 against 6) | met |
| dac_span: onset.onset_code (27 C, 1.2 V) | 4 to 27 | 15 | 32 (beyond the DAC) | - | 6 | open |
| supply_current: trimmed.idd_ma | <= 13 mA | 4.86 | - | - | - | met |
| startup: startup.iref_ratio | >= 0.98 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| noise_figure (stretch): noise.nf_db | <= 13 dB | 11.19 | 12.82 | 9.10 | 10.32 | met |
| compression (stretch): compression.ip1db_dbm | >= -18 dBm | -13.8 | - | - | - | met |
| model_agreement, sequencer_bench, sequencer_reset, flow_* | | not built | | | | open |

Open items (unmet rows, parts not built yet) are listed in `signoff/pending`, which CI prints.
The datasheet (per-corner tables and plots) is not written yet.

## Use

Tools needed on PATH: **`signoff`** (the project's sign-off: it runs the benches at every corner
and holds each figure to the specification), ngspice 45 with XSPICE d_cosim, Icarus Verilog 13,
Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line
**SIGNOFF PASS** from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list.

- `make`: builds the sequencer for co-simulation and runs the whole circuit at typical (power-up,
  trim by its own sequencer, normal mode, a -30 dBm tone at 6.0 GHz); prints the trim code, the
  flag and the gain.
- `make test`: everything CI runs: the project's own tests (measurement code, sequencer edge
  cases), then `signoff run` on each configuration in `signoff/`, then the pending list.

## Layout of the repository

- `design/`: one block a file (pair, cgm_ref, dac, frac_mirror, peak_det, strongarm, kick), the bias
  composition `sikar_bias.spice` (reference, DAC, mirror, tails, quench switches) and the top level
  `sikar.spice` (J-inverters, kit buffers between logic and analog, the die and its resonators).
- `fixture/`: the lambda/2 line as a 16-section lossy ladder with its centre feed, and the 50 ohm port.
- `rtl/sikar_seq.sv`: the sequencer. `bench/sikar_seq_cosim.sv`: its d_cosim wrapper.
- `bench/`: plain ngspice decks (`whole`, block benches), the command benches `trimmed.py` and
  `onset.py`, their shared `trimlib.py` and the measurements `meas.py`; `tester.spice` is the test
  set-up shared by the whole-circuit deck and the trim runs.
- `tests/`: tests of the measurement code and the sequencer's edge cases (`tests/cases/`).
- `signoff/`: the configuration, the locked limits (an identical copy) and the pending list.
- `doc/`: `review.md` (design review findings and their runs), `design-notes.md` (each design
  failure, cause and fix), `design_review.rst` (the second review's cases).
