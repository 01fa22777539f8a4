# Sikar review table

One line per finding of the design review of the architecture (R1 to R10): the run or test that
answers it, and its result today. "Schematic" means the transistor-level schematic netlists; no
block is drawn yet. Runs are `signoff sim signoff/sikar.toml BENCH --corner CORNER` unless named
otherwise; CI runs every bench at every corner its rows name (`make test`).

| # | finding | run or test | result today |
|---|---|---|---|
| R1 | detector trips several codes above onset | `det_transfer` (block level: 6 GHz tone of stepped amplitude on a2/b2, rows detector_trip and detector_dc_step); `det_onset` (row decision_at_onset); `onset` (row trim_accuracy) | block level at tt: trips at 30.4 mV at a2, a -40 mV common-mode step does not trip. `det_onset` (whole die, codes held by tie cells, one trial step each): the decision flips at the small-signal onset code at tt (15) and fast_cold (6); slow_hot has no onset in the span. `onset`: trim code equal to the onset at tt and fast_cold (schematic). Block level at slow_hot 26.7 mV, fast_cold 34.6 mV, slow_cold 17.0 mV (below the project's 20 mV row: open). The sweep holds codes through tie cells rather than `load`, since `load` selects normal mode |
| R2 | hold node remembers the past | `det_hold` (block level: oscillating, quiet, oscillating, quiet, decaying steps; row hold_forgets) | at tt: cmp per step 1, 0, 1, 0, 1; the quiet steps after oscillating ones read 0 (schematic). The whole-circuit trim printing the hold node at each strobe is not built as a bench; a debug run of the whole deck showed the hold node reset in each quench |
| R3 | DAC current points the wrong way | `bias_dc` (codes 0..31, both modes; rows bias_ratio, bias_monotonic) | monotonic at tt, slow_cold and fast_cold; ratio error 3.92 % (tt), 2.85 % (slow_cold), 2.95 % (fast_cold) against 2 %: unmet, in signoff/pending (finite cascode gain of the tail mirror ~1.9 %, pMOS mirror 0.8 %, DAC 0.6 %) |
| R4 | trim depends on the port terminations | robustness run with open ports (make target) | not built yet |
| R5 | search ends wrong at the span's edges | `tests/rtl/tb_seq_edges.sv` with `tests/cases/seq_edges.txt` (cmp stuck at 1 and at 0, onsets 0, 1, 2, 14, 16, 30, 31; load with the clock stopped; load during a search), in `make test` | 50 passed, 0 failed. The Icarus reset test (row sequencer_reset) is not built yet |
| R6 | line loss rises with temperature, gm does not | `trimmed` at slow_hot and fast_cold with the +0.18 %/K fixture (rows insertion_loss, bandwidth, stability); bracket runs at TC 0 and 0.353 %/K | with the +0.18 %/K fixture: IL 2.04 dB and bandwidth 1.22 GHz at slow_hot, 4.27 dB and 1.23 GHz at fast_cold, decay under 2 ns at every corner (schematic; but at ss the trim finds no onset, flag 0). Bracket runs not built yet |
| R7 | operating point left out the pair's loss and the MIM corner | `pair_y` (Re Y_pair at I_on and k*I_on), `filter_ac` | at tt: Re Y_pair -5.16 mS at the onset current 4.07 mA, -3.51 mS at 2.05 mA; k = 0.50 (not the planned 0.63: design note P4). The ff/105 C/1.08 V/cap-bcs crossing is not run |
| R8 | tail current follows the supply | `bias_vdd` (VDD 1.08..1.32 V at code 14; row bias_supply) | 2.65 % at tt, 2.42 % at fast_cold; 3.11 % at slow_cold and 8.63 % at slow_hot (tail headroom at 1.08 V): unmet there, in signoff/pending |
| R9 | CI time counted one trim where the rows need ~33 | per-run times in the sign-off report, CI time printed by `.ci/run` | a trimmed run takes ~4 min alone and 6 to 7.6 min when eight run at once (`make runtimes`, printed by CI): unmet, in signoff/pending. The whole CI took about 20 minutes on 8 cores |
| R10 | P1dB (stretch) short at gm/Id 10 | `compression` (stretch row) | pair at gm/Id 7.1 in normal mode; `compression` at tt: input P1dB -13.8 dBm (stretch row met, schematic) |
