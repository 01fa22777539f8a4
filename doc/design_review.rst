Sikar: design review table
==========================

The project's one table of review findings: the architecture review (R1 to R10), the second
review of the plan (C1 to C4), the review of the first whole circuit (F1 to F6), the review of
the revised bias chain (G1 to G5), the review of the signed-off second order and of the plan for
the third-order mode (H1 to H6), the review of the single-trim sign-off (J1 to J3) and the
review of the trimmed Q over temperature (K1 to K10, K11 on the drawn leaves' reduced
netlists and K12 on the DAC's drawn Metal1). Each row
gives the failing case, its severity (high: a specification row or the trim fails; medium: a
budget or a corner loses its margin; low: a document or a minor figure), the fix or the reason
for none, the test or run that covers it, and its result today.

Runs are ``signoff sim signoff/sikar.toml BENCH --corner CORNER`` or the CI run of
``make test`` (``signoff run``), on every leaf's extracted layout (C only, reduced by
``layout/reduce.py``; the kit's cells from their own layout, extracted) unless a row says
otherwise; rows closed before the leaves were drawn name the runs of their time, with the pair,
the DAC array and the fraction mirror extracted and the other blocks schematic. "Held" means a code held through tie cells after the die's own trim at 27 C and 1.2 V.
The figures are those of the runs named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 24 20 22

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - result today
   * - R1
     - The detector trips several codes above the onset: a small limit cycle rectifies under
       the threshold.
     - high
     - Baseline sampled in each quench, AC-coupled followers near weak inversion, threshold
       delta_h = I_b R_d set midway between the quiet level and onset+1 on the whole die
       (design notes D7). No gain stage: the gap met its budget without one (G4).
     - ``det_transfer`` (rows detector_trip, detector_dc_step); ``trimmed`` (rows
       decision_at_onset and trim_accuracy, the whole die's own trim against the onset at the
       trim point); ``make detector-sweep`` (record: codes onset-2 to onset+4 on the whole die)
     - The trim lands at the onset or one code above at every corner and sample (flip_error 0 /
       1 / 0 / 0 at slow_hot / tt / slow_cold / fast_cold; 0 to 1 over the 8 samples). The block-level row
       detector_trip (20 to 35 mV at a2, set for the first 20 um pair) reads 45 mV at tt and
       41 to 52 mV at slow_hot and fast_cold: unmet, listed in signoff/pending (the threshold
       moved with G4)
   * - R2
     - The hold node remembers the previous trial.
     - high
     - The quench resets the hold node and samples the baseline in every step; det_en rises one
       idle step before the first trial.
     - ``det_hold`` (row hold_forgets: oscillating, quiet, oscillating, decaying, near-threshold
       steps)
     - Quiet steps after oscillating ones read 0 at all four corners (row met)
   * - R3
     - The DAC current pointed the wrong way (nMOS DAC into an nMOS diode).
     - high
     - A pMOS 1:1 self-cascode mirror sources the DAC current into the diode array.
     - ``bias_dc`` (codes 0 to 31, both modes; rows bias_ratio, bias_monotonic)
     - Monotonic at every corner. Ratio error 2.74 % (tt), 2.62 % (slow_cold), 2.55 %
       (fast_cold) against 2 % with the 1:2 mirror and the normal-mode pedestal (3.19 / 2.89 /
       2.98 % before; design notes B13): unmet after the attempts B1, B3/B4, B10, B13, listed in
       signoff/pending
   * - R4
     - The trim depends on the port terminations: open pads lower the onset.
     - medium
     - The trim's interface condition is each port at 50 ohm (datasheet); an open port errs to
       low Q, never to oscillation.
     - ``make review-r4`` (record, doc/records/r4.md): trim with port 1 open, both open, both
       at 50 ohm; held and measured at 50 ohm at tt and slow_hot
     - Both ports at 50 ohm: codes 16 / 21, IL 2.68 / 3.97 dB at tt / slow_hot (k = 3/6).
       Port 1 open during the trim: codes 5 / 7, IL 7.6 / 8.5 dB; both open: codes 2 / 3, IL
       8.9 / 10.0 dB and bandwidth up to 2.00 GHz. The filter never oscillates (decay 1.1 to
       1.2 ns; mu >= 1.02 at those low codes), but the IL, and with both open the bandwidth,
       miss their limits: the trim is valid only with the ports at 50 ohm, an interface
       condition of the datasheet (record, doc/records/r4.md, rerun with k = 3/6)
   * - R5
     - The search ends wrong at the span's edges (no code 0 trial, wrap at 31).
     - high
     - No wrap: no oscillation keeps 31 with flag 0; a search ending at 1 tries code 0.
     - ``tests/rtl/tb_seq_edges.sv`` with ``tests/cases/seq_edges.txt`` in ``make test``
     - 50 passed, 0 failed (edge cases). Around the model (``sequencer``, row sequencer_bench):
       0 failures in 26 cases, onsets 0, 1, 2, 16, 29, 30, 31 and none at the ss, tt and ff
       fits, cmp stuck at 1 and at 0, load with the clock stopped; the planted logic fault
       (the search keeps the wrong bit) fails it. Icarus reset test (``reset``): 0 unknown
       output bits (CI run of 2c811eb)
   * - R6
     - Line loss rises with temperature and the pairs' gm does not.
     - high
     - Fixture loss +0.18 %/K; a constant-gm reference on rppd, whose current rises with
       temperature through the mobility (B7); k = 3/5 chosen with the hot drift in view (B8),
       3/6 since design review H6 (design notes T1, T2).
     - ``trimmed`` at slow_hot and fast_cold (rows insertion_loss, bandwidth, stability);
       ``make review-r6`` (record, doc/records/r6.md): TC 0 and +0.353 %/K
     - With the held trim (K2, CI run of 63c0e9b): IL 3.00 dB at slow_hot, 3.13 dB at fast_cold
       (TC +0.18 %/K). Bracket (record, rerun on 68ef20a): TC 0 gives IL 0.23 / 5.51 dB at
       slow_hot / fast_cold and stable_gamma 0.662 at slow_hot; TC +0.353 %/K gives IL 5.36 dB at
       slow_hot and stable_gamma 0.748 at fast_cold: the line's TC moves x after the 27 C trim as
       the corners' own drift does; listed (signoff/pending review_r6_bracket)
   * - R7
     - The operating-point budget left out the pair's own loss and the MIM corner.
     - medium
     - Budget on the net Re Y_pair; k from the filter runs (B8); the passives-against-
       transistors crossings run.
     - ``pair_y``, ``filter_ac``; ``make crossings`` (doc/records/crossings.md)
     - At tt: Re Y_pair -5.28 mS at the onset current 2.98 mA, -3.70 mS at 1.71 mA (drawn pair).
       Passives against transistors (ss MOS with res/cap bcs, ff MOS with wcs): every block
       works; bias_vdd reads 5.7 % at ss with bcs passives (doc/records/crossings.md). The
       model (row model_x_window, new with the model): x in normal mode after the trim 1.11 /
       1.03 / 1.16 / 1.09 at tt / slow_hot / slow_cold / fast_cold, inside 0.72 to 1.30 but
       above the plan's nominal 0.90; the terminated onset is at x = 1.51 to 1.60, so the
       filter keeps its stability margin (kick decay 1.7 to 2.1 ns). The planted fault of the
       fraction mirror's mode pin on the quench net (N_norm 3) reads x = 1.56 and fails the row
       (CI run of 2c811eb)
   * - R8
     - The tail current follows the supply.
     - medium
     - Mirrors L >= 0.5 um with cascodes, the reference's drains equalised.
     - ``bias_vdd`` (VDD 1.08 to 1.32 V at code 14; row bias_supply)
     - 2.65 % at tt, 2.54 % at fast_cold; 3.40 % at slow_cold and 4.56 % at slow_hot (6.46 %
       before the DAC ran at half its current, design notes B13; the rest at slow_hot is the
       reference's cascode at 1.08 V and 105 C): unmet after the attempts B5, B9, B10, B13,
       listed in signoff/pending
   * - R9
     - CI time counted one trim where the rows need about 33.
     - medium
     - One ``trimmed`` run a corner serves five rows; the extracted netlists are reduced
       (parallel fingers merged, dummies dropped) so that the drawn blocks cost no more than
       their schematics. The budget is H5's counts, not minutes (K4): machines differ in speed.
     - The count of trim-class runs and each trim run's time points, printed by CI (``make
       runtimes``, ``tools/runcost.py``, which prints wall times and core-minutes as information)
     - Answered by H5's counts (K4): 17 trim-class runs in the CI run of 63c0e9b; the time points
       a trim run are H5's row
   * - R10
     - P1dB (stretch) short at gm/Id 10.
     - low
     - The pair sits at gm/Id 9 in normal mode (32 um devices, design notes P7).
     - ``compression`` (stretch row) at tt
     - Input P1dB -16.4 dBm at tt (stretch row met; the CI run of 2c811eb)
   * - C1
     - The detector's baseline hid the oscillation behind the line's DC drop when the tails
       return after the quench.
     - high
     - Followers AC-coupled (60 fF) with a fixed gate bias through 30 kohm (about 2 ns).
     - ``det_transfer`` (row detector_dc_step: a -40 mV common-mode step does not trip)
     - Met at all four corners. A +40 mV step (not met in use: the tails' return lowers a2)
       trips at slow_cold (printed as cmp_dcstep_pos)
   * - C2
     - Loading the fused code needed a clock that the product does not have.
     - high
     - ``load`` = 1 puts code_in on code and selects normal mode combinationally.
     - Sequencer case ``load_no_clock`` (tests/rtl); ``whole`` loads the trimmed code with the
       clock stopped
     - Passed; ``whole`` reads the loaded code on the DAC at all four corners
   * - C3
     - The whole-circuit row passed with a failed trim and an oscillating filter.
     - high
     - ``whole`` counts its gain only with flag = 1 and port 2 quiet (below 1 % of the tone's
       level) before the tone.
     - ``whole`` (rows function_tt, function)
     - Flag 1 and port 2 quiet (under 0.2 uV) at all four corners
   * - C4
     - Mismatch samples could trim one die and measure another.
     - high
     - The command benches expand the identical die first in every deck and compare probe
       devices' drawn mismatch (``trimlib.same_die``); the probes are devices that stay
       schematic (design notes W6).
     - ``tests/test_trimlib.py``; every command bench's run
     - Passed
   * - F1
     - The reference ran against the pair over process: onset code about 5 at ff, beyond 31 at
       ss.
     - high
     - Reference on rppd alone (B7), pair 1.6 x wider (P7), I_u re-centred.
     - ``trimmed`` (rows dac_span, trim_accuracy: the onset at the trim point); ``whole`` at all
       four corners
     - Onset codes 21 / 15 / 10 at ss / tt / ff, inside 4..27 with at least five codes to
       spare; function met at all four corners
   * - F2
     - No headroom for the onset at the slow corners; the whole bench trimmed at its own corner.
     - high
     - Trim at the trim point only (G1); pair 32 um; cascode bias device MX widened (B9).
     - ``whole`` at all four corners; ``tail_margin`` (rows tail_margin_normal at every
       corner, tail_margin_test at the trim point)
     - Function met at all four corners; the tail node can fall at least 71 mV (normal mode,
       slow_hot) and 141 mV (test mode, trim point) before the tail current drops 1 %
   * - F3
     - An undecided onset passed trim_accuracy (code_error ``|31 - 32|`` = 1).
     - high
     - With no code up to 31 oscillating the onset sweep fails: no figure.
     - ``tests/test_trimlib.py::test_bracket_onset_no_oscillating_code_fails`` (the sweep of
       ``trimlib.bracket_onset``, which ``trimmed`` runs)
     - Passed; the onset is bracketed at every corner and sample
   * - F4
     - A quiet trial read as oscillating under mismatch: one die trimmed five codes low.
     - high
     - Threshold midway between the quiet level and onset+1 (D7).
     - Rows trim_accuracy_mismatch and quiet_margin_mismatch (``trimmed``, 8 samples at tt:
       the die's own trim and its trials)
     - Trim error 0 or 1 code in all 8 samples (trim codes 14 to 17 against onsets 14 to 17); no
       sample off by more than one code. The trials below the onset sit 6.2 to 7.3 mV below the
       threshold in all 8 samples (row met; design notes W10)
   * - F5
     - Tail current fell too far at cold (fast_cold IL 4.27 dB).
     - medium
     - Follows from F1: the rppd reference gives 0.77 x at -40 C (ff).
     - ``trimmed`` at fast_cold and slow_hot (row insertion_loss)
     - IL 1.21 dB at fast_cold, 1.77 dB at slow_hot: more than 3 dB of margin
   * - F6
     - The review table was in two files and had no severity.
     - low
     - This one table; the earlier review file is merged into it.
     - Read at review
     - Done
   * - G1
     - A trim at slow_hot's own supply and temperature cannot find the onset.
     - high
     - ``whole`` trims at 27 C and 1.2 V and powers the same die up at the corner through
       ``load``; the datasheet states where a trim is valid.
     - ``whole`` (row function); ``make trim-own`` (record, doc/records/trim_own.md)
     - Function met at all four corners. A trim at each corner's own supply and temperature
       (record) also finds the onset with the 32 um pair: codes 16 / 29 / 23 / 11 at tt /
       slow_hot / slow_cold / fast_cold, gain -0.17 / +1.42 / +0.69 / -1.06 dB; the product
       still trims at 27 C and 1.2 V only
   * - G2
     - Normal mode at slow_hot runs the tail out of saturation.
     - high
     - Pair 32 um, MX 20u/1u (B9).
     - ``tail_margin`` (rows tail_margin_normal, tail_margin_test)
     - 71 mV at slow_hot, 171 mV at slow_cold, 216 mV at tt, 287 mV at fast_cold (normal mode,
       code 24)
   * - G3
     - A fixed k = 0.5 and the hot drift of an rppd reference meet at ff/105 C/1.08 V.
     - medium
     - k = 3/5 (B8), no temperature term: the measured drift (1.29 x at ss, 1.37 x at ff from
       27 to 105 C) left the loss inside the limit with margin. Since design review H6, k = 3/6;
       a temperature term (10 % rhigh) was tried and not taken (design notes T3).
     - ``trimmed`` at slow_hot (row insertion_loss); ``make crossings`` (fast_hot_low)
     - With k = 3/6: IL 3.97 dB at slow_hot; 3.43 dB at the crossing ff/105 C/1.08 V
       (fast_hot_low; 1.36 dB at k = 3/5), whose noise figure is 13.50 dB (stretch 13); at
       ss/-40 C/1.32 V (slow_cold_high) the kick decays in 1.73 ns and stable_gamma is 0.7997
       against 0.8, listed (signoff/pending review_h6_crossing). Runs: ``signoff sim
       signoff/records/records.toml trimmed --corner fast_hot_low`` (and slow_cold_high) and
       ``make crossings`` (doc/records/crossings.md)
   * - G4
     - The decision's budget did not hold under mismatch.
     - high
     - Gap between the last quiet code and onset+1 of 14 to 19 mV at tt, threshold midway: at
       least 6 mV a side against about 1 mV of offset (comparator 0.7 mV sigma); no gain stage.
     - Row quiet_margin_mismatch (``trimmed``, 8 samples at tt, from the trim's own trials);
       ``make detector-sweep`` (record)
     - Quiet margin 6.2 to 7.3 mV over the trials below the onset (8 samples; 5.9 to 7.2 mV at
       onset-1 in the former detector bench); the trim lands at the onset or one code above in
       every sample
   * - G5
     - One LSB is larger at the low-code end; the mean decision offset was not in k.
     - low
     - The trim lands at the onset or one code above (mean about +0.5 code at tt); k (3/5, then
       3/6 since design review H6) was chosen with it. At the ff onset (code 10) one LSB is 1/21 = 4.8 % of the current.
     - ``trimmed`` at fast_cold (row trim_accuracy: the onset at the trim point)
     - Trim code 10 against onset 10 at ff
   * - H1
     - Zeros placed by normalised frequency miss the rejection points of the third-order mode.
     - high
     - Zeros to be placed by frequency just outside 4.5 and 7.5 GHz, the band near 1.0 to
       1.1 GHz.
     - Rejection and zero rows of ``sikar3``
     - Open: the third-order mode (not built; signoff/pending review_h1_h4)
   * - H2
     - The zeros ride on paths that neither the coupling matrix nor the fixture holds (even
       mode, strays, C13's wire).
     - high
     - Couplings fitted on the fixture's own two-mode response; a record bracketing strays.
     - That record run (zero frequencies and rejection at tt)
     - Open: the third-order mode (not built; signoff/pending review_h1_h4)
   * - H3
     - A detector on the last resonator decides too late in the third-order mode.
     - high
     - Detector on R2, its load counted in R2's tuning.
     - trim_accuracy and quiet_margin_mismatch on ``sikar3``
     - Open: the third-order mode (not built; signoff/pending review_h1_h4)
   * - H4
     - The third-order mode's onset leaves the DAC's span.
     - high
     - ``frac_mirror3`` with its own test ratio.
     - dac_span and trim_accuracy on ``sikar3``; the frac_mirror3 k row
     - Open: the third-order mode (not built; signoff/pending review_h1_h4)
   * - H5
     - CI could not absorb a second mode: 43 trim-class runs, faults on long benches.
     - high
     - One trim a die serves every figure: ``trimmed`` prints the onset at the trim point, the
       decision's margins from its own trials and the noise figure, so ``onset``, ``det_onset``
       and ``noise`` are design benches no row uses; the trim run steps at up to 500 ps outside
       the oscillating trials, with a step guard at each strobe (design notes W9); the comparator
       fault on a bench of seconds; the detector's block benches cut to a few thousand points.
     - The count of trim-class runs and each run's time points, printed by CI
       (``make runtimes``, ``tools/runcost.py``); ``make step-limit`` (record,
       doc/records/step_limit.md); doc/records/one_trim.md (the figures that moved bench)
     - CI run of 7f38ba3: 17 trim-class runs (``whole`` 4, ``trimmed`` 12, ``compression`` 1;
       43 before), 2.8 to 5.5 minutes each; CI 16 min 3 s on 8 cores, 85.1 core-minutes of
       simulation (34 min 48 s and 434 core-minutes before, by the review's count). Every
       code, onset and decision equals the 20 ps runs' and the former benches'
       (doc/records/step_limit.md, doc/records/one_trim.md). A trim run writes 34,142 to 100,093
       time points in the CI run of 63c0e9b (53,436 at tt; about 20,000 to 29,000 an oscillating
       trial, so a search with four oscillating trials, sample 1 at tt, writes the most): the
       budget of 60,000 is missed at slow_hot, slow_cold, fast_cold and samples 1 and 3, listed in
       signoff/pending (design notes W9). The
       comparator fault is caught in 5 to 6 s a corner (comparator_offset); ``det_transfer``,
       ``det_hold`` and ``cmp_offset`` write about 39,000, 27,600 and 12,000 points (410,000,
       206,000, 201,000 before; design notes D8), more than the few thousand asked
   * - H6
     - The filter is only conditionally stable in normal mode: reflection gain above the band,
       oscillation with both ports open or behind a bond-wire source.
     - high
     - The normal-mode fraction k from 3/5 to 3/6, chosen from the k trade-off at the four
       corners (design notes T1, T2; ``make k-tradeoff``); three attempts at mu >= 1 recorded,
       none taken (T5: a resonant damper or trap, a narrowband -G, a port absorber); the loss law
       examined and bracketed with the constant-R' fixture kept as the design's model (T6); an
       ``idle`` input on the sequencer that holds quench in normal mode, the idle state for a
       port left unterminated, and the interface condition in the datasheet (6.5).
     - Rows stable_gamma (corners and 8 samples), gamma_kick, idle_open_kick, open_ports_kick
       and the stretch row mu_min, all from ``trimmed``'s held die and ``idle``;
       ``make stability-attempts``, ``make k-tradeoff``, ``make loss-law`` (records)
     - Partly met (CI run of 63c0e9b, every leaf extracted, with the held trim of K2):
       stable_gamma 0.882 / 0.844 / 0.871 / 0.918 at tt / slow_hot / slow_cold / fast_cold and
       0.855 to 0.890 over 8 samples (0.882 / 0.892 / 0.831 / 0.929 in the CI run of 7d77f3b);
       the kick at ``|Gamma|`` = 0.8 with the worst phases settles in 3.8 to 5.8 ns; idle with
       both ports open 1.65 to 1.90 ns. Insertion loss 2.42 to 3.13 dB, noise figure at most
       12.90 dB (K2). Not met: mu_min -0.20 to -0.35 (stretch), the both-ports-open kick rings on
       at tt, slow_hot and slow_cold (it settled at slow_hot before K2's higher x there); the
       crossings in the crossings record; all listed in signoff/pending
   * - J1
     - No whole-die row is met on a drawn die: four leaves and the kit's cells ran from SPICE,
       the J-inverters carried an estimated 10 % bottom-plate load.
     - high
     - Every leaf drawn, each with its matching (layout/cgm_ref.tcl, peak_det.tcl,
       strongarm.tcl, kick.tcl, jinv387.tcl and jinv204.tcl on lib/jinv.tcl) and a
       kind-analog configuration with one row on the block alone; the kit's cells with
       ``parasitics = "c"``; the schematics' estimated loads and the top level's Cb01/Cb12/Cb23
       removed. Re-centred by design (design notes L6 to L8): the comparator's and detector's
       wiring balanced to their schematics' offset and quiet level, C01 = C23 = 387 fF for the
       drawn plates' load, the detector's coupling ratio restored (Cc 72.5 fF, shorter gate
       routes, plates turned round).
     - Block rows ref_current, quiet_level, offset, kick_current, c387 and c204; every row of
       ``signoff/sikar.toml`` on the extracted leaves; ``make drawn-record``
       (doc/records/drawn.md: schematic against drawn leaves, four corners and 8 samples)
     - Met: the block configurations end SIGNOFF PASS (reference 11.43 uA at tt, the
       detector's quiet level within 0.12 mV of its schematic's, the comparator's offset and
       the kick current equal to theirs, the inverters within 0.64 % of the bare devices); the
       whole-die rows are met on the drawn die where they were met before (figures in the
       README's results table); every move in the record has its cause (design notes L9)
   * - J2
     - det_transfer and det_hold started with the StrongARM's latch half-way.
     - low
     - Both benches start the SR latch from q = 0 with 160 ns of reset before the first
       decision, on a supply of the comparator's own; idle currents as 10 ns means with the
       clock low and no tone (design notes D9).
     - ``det_transfer``, ``det_hold`` (rows detector_trip, detector_dc_step, hold_forgets)
     - Done: idle 0.60 / 3.81 / 0.010 / 0.73 nA at tt / slow_hot / slow_cold / fast_cold before
       the first decision, within 0.05 nA after it; decisions unchanged (doc/records/drawn.md)
   * - J3
     - A trim run still takes up to 91,187 time points.
     - medium
     - Stays pending with its attempts (design notes W9); the budget is not eased.
     - Time points of each trim run, printed by CI (``make runtimes``)
     - Open: see signoff/pending review_h5_points for the counts of the last CI run. The drawn
       leaves' cost budget in core-minutes left the pending list with K4: the same circuits
       measured 91.1 to 131.2 core-minutes on machines of one kind
   * - K1
     - The stable region cost selectivity: S21 4.5 GHz 12.0 to 17.1 dB and 7.5 GHz 7.8 to 9.7 dB
       below its peak.
     - high
     - The third-order mode ``sikar3`` with a zero on each side (architecture section 6).
     - The rejection and zero rows of ``sikar3``
     - Open: ``sikar3`` is not built yet (signoff/pending review_h1_h4); this row belongs to it
   * - K2
     - The spread of x after the one trim caps every trade in both modes (x 1.10 from slow_hot to
       slow_cold on transistors, doc/records/spread_before.md).
     - high
     - Decomposed by ``bench/spread.py`` (``make spread-record``); its largest parts cut in
       normal mode only: the fraction follows the trim code (design notes B12), the DAC runs at
       half its current (B13), a temperature term in the reference (B14); the trim point, test
       mode, the codes and the search unchanged (onset codes 21 / 15 / 9; ff moved from 10 by
       rhigh's corner).
     - The spread record (doc/records/spread.md) and ``trimmed`` at the four corners in the CI
       run of 68ef20a
     - Partly met (design notes T8, three attempts): loss 3.01 / 3.00 / 2.42 / 3.13 dB at tt /
       slow_hot / slow_cold / fast_cold (at most 3.3: met; 3.84 at slow_hot and 3.36 at
       fast_cold before), noise figure 11.42 / 12.90 / 9.25 / 10.02 dB (at most 13: met, the
       stretch row off the pending list), stable_gamma 0.882 / 0.844 / 0.871 / 0.918 (0.85 missed
       at slow_hot, where the window is narrower than a code); x's spread over the four corners
       1.046 at the trimmed dice's codes (1.057 at the onset codes; 1.10 before); crossings 0.784
       to 0.844 (0.784 at ff / 1.32 V / 105 C missed); what stays missed is listed in
       signoff/pending (review_k2_goals, review_h6_crossing)
   * - K3
     - A die whose onset is the first trial's code had no quiet-margin figure.
     - high
     - When the search tried no code below the onset, ``trimmed`` runs one trial step at
       onset - 1 on the same die held at the trim point (``trimlib.held_trial``) and takes its
       margin; an onset at code 0 is an error, never an empty figure.
     - ``tests/test_meas.py`` (the trial reader with the held-out sample's trial list: 16 quiet,
       then 24, 20, 18, 17); quiet_margin_mismatch over 8 samples
     - Done: in the CI run of 63c0e9b sample 1 at tt is such a die (onset 16, first trial 16
       quiet, trimmed to 17): its margin, measured at code 15, is 6.24 mV; 6.24 to 7.09 mV over
       the 8 samples (at least 4)
   * - K4
     - Two cost budgets were limits by seconds.
     - medium
     - Budgets are counts only: at most 17 trim-class runs and 60,000 time points a trim run
       (H5); review_j1_cost and review_r9 left the pending list. CI still prints wall times and
       core-minutes, as information.
     - ``make runtimes`` (``tools/runcost.py``), printed by CI
     - Done: 17 trim-class runs in the CI run of 63c0e9b; the time points stay open
       (review_h5_points)
   * - K5
     - The datasheet plots named an older netlist.
     - low
     - Each plot's source line is read from its run's netlists (``trimlib.cells_simulated``:
       the cells' header lines that the sign-off tool writes), and the spread record names them
       too.
     - ``tests/test_trimlib.py`` (extracted, schematic, mixed, missing); the regenerated plots
     - Done: the plots of ``make datasheet`` on 68ef20a read "every leaf extracted" with the
       cells named
   * - K6
     - At -40 C the spread is process, which no temperature or supply term sees.
     - high
     - A normal-mode pedestal: k = (3/7)(15 + code)/(11 + code), from the trim code (design
       notes B12); checked at the passives crossings, where the resistor corner moves the code.
     - The spread record at the four corners and the crossings
     - Done in normal mode: x at the trim point on transistors 1.023 / 0.987 / 0.966 at ss / tt /
       ff (1.053 / 0.987 / 0.955 before); at the passives crossings 0.974 (code 9) and 0.999
       (code 20), 0.965 and 1.025 before (spread record)
   * - K7
     - The supply lever breaks rows that hold today.
     - high
     - No supply term; the DAC's headroom fixed (half its current, B13) in the same change as the
       cold-side lever of K6; bias_supply judged in the same run.
     - bias_supply at every corner, stable_gamma at slow_cold and at ss / 1.32 V / -40 C
     - Met: bias_supply 2.65 / 4.56 / 3.40 / 2.54 % (no worse at any corner than 2.70 / 6.46 /
       3.45 / 2.57 %); stable_gamma 0.871 at slow_cold and 0.844 at ss / 1.32 V / -40 C (0.831 and
       0.795 before; crossings record)
   * - K8
     - A hot-side term sized on slow_hot over-corrects tt and ff when hot.
     - high
     - tt and ff at 105 C / 1.32 V in the crossings and spread records; the hot correction is the
       DAC's headroom at low supply (B13); the temperature term (B14) is small, acts cold too,
       and was sized with the crossings in view (T8).
     - The crossings record and the spread record
     - Partly met: the over-correction at ff and 105 C is frac_mirror's normal-mode gain there
       (+13.6 % over 60/7, design notes T8), not cured; figures in the records, listed in
       signoff/pending (review_k2_goals)
   * - K9
     - The spread was judged on a model fit whose error was as large as the goal.
     - medium
     - x measured on transistors at the held code (``bench/spread.py``); the model's bias law has
       the normal-mode pedestal P_norm, and its fit error at the operating code is printed.
     - The spread record; the model bench's bias_fit_err_code_op_pct
     - Met: fit error at the operating code 0.18 / 1.53 / 0.07 / 0.13 % at tt / slow_hot /
       slow_cold / fast_cold (at most 2; over every code 5.57 % at slow_hot, 8.90 before);
       model_agreement 0.029 to 0.199 dB
   * - K10
     - The ``sikar3`` bound leaves out the code step and the die's extra loss per resonator.
     - medium
     - The bound recomputed with +-1 code and the die's loss per resonator before building.
     - The recomputed bound in the design notes; the rows of ``sikar3``
     - Open: belongs to the third-order mode, not built yet (review_h1_h4)
   * - K11
     - Extracted figures hold only on finger-merged netlists: merging cuts outer-fringe
       capacitance (kit cfrw/ng).
     - low
     - None in the circuit; README Results, datasheet sections 1 and 6.3 state it.
     - None in CI
     - Stated; noise stretch missed at slow_hot on unmerged fingers.
   * - K12
     - The DAC's drawn Metal1 broke the kit's M1.e beside its tap ring (a 0.20 um notch over
       47.5 um); the kit's deck, as the sign-off runs it, did not report it.
     - high
     - The first row's vss line reaches into the ring (layout/dac.tcl; design notes L11).
     - ``signoff run signoff/dac.toml``; the CI run of 81f4357
     - Met: no violation, LVS matched, DNL 0.100526 LSB worst at tt as before (extracted). No
       check in CI finds a notch that the deck's M1.e misses.
