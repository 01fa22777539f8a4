Sikar: cases from the second review of the plan
================================================

Four cases found by reading the plan and the specification. Each that held for the plan is
entered here, with what now answers it.

1. The detector's baseline hid the oscillation behind the line's DC drop
--------------------------------------------------------------------------

The plan sampled the detector's baseline in quench, with the tails off and a2/b2 at VDD, and
decided with the tails on. The line's series resistance (about 16 ohm from the centre feed to each
end) and the choke drop a2/b2 by 20 to 60 mV when the tails conduct, more than the ~10 mV that the
followers rectify from a +-30 mV limit cycle, so an oscillating trial would read quiet.

Held for the plan. The followers are now AC-coupled (60 fF cap_cmim) with their gates biased from
a fixed level through 30 kohm (about 2 ns), so the DC step at a2/b2 when the pairs take the tail
current again after the quench settles within the quench cycle and the wait. Shown by ``det_transfer`` (a -40 mV and a +40 mV common-mode step at a2/b2 do not
trip; rows detector_dc_step) and by the whole circuit at tt (trim within one code of the
small-signal onset, row trim_accuracy).

2. Loading the fused code needed a clock that the product does not have
-----------------------------------------------------------------------

Held for the plan: with ``load`` as a clocked register, a die whose tester clock is stopped would
keep code 0 after power-up. The sequencer now puts ``code_in`` on ``code`` and selects normal mode
combinationally while ``load`` = 1, with no clock edge. Shown by the sequencer bench case
``load_no_clock`` in ``tests/rtl/tb_seq_edges.sv`` (clock stopped from power-up; code follows
code_in at once), run by ``make test``.

3. The whole-circuit row passed with a failed trim and an oscillating filter
----------------------------------------------------------------------------

Held for the plan: an oscillating filter puts more signal on port 2 than a -30 dBm tone at 0 dB,
so the row's bound alone would pass it. The ``whole`` bench now counts its gain only when the
sequencer's flag is 1 and, in normal mode before the tone starts, the port-2 amplitude is below
1 % of the tone's matched level (100 uV); otherwise it prints gain_db = -99.

4. Mismatch samples could trim one die and measure another
----------------------------------------------------------

Held for the plan: the trim run and the measurement run are two netlists, and ngspice draws the
mismatch in expansion order. The command benches (``trimmed``, ``onset``) now expand the identical
die first in both decks, from the same header and seed, with the tester (sequencer, bridges) or
the tie cells after it; both decks print the drawn threshold shift of probe devices in each pair,
the DAC and the comparator, and the bench fails unless they agree (``bench/trimlib.py``,
``same_die``).
