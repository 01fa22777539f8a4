#!/usr/bin/env python3
"""det_onset: the detector's decision against the small-signal onset, on the whole die
(design review R1): the full sweep onset-2 ... onset+4, a design bench (make detector-sweep);
the sign-off's rows read the decision from the trimmed bench's own trim.

First the small-signal onset code: codes held in test mode, a differential AC probe across
resonator 1, swept from code 16 until bracketed (trimlib.onset_probe, without a trim). Then,
for codes onset-2 ... onset+4, one trial step as the sequencer runs it, with the code held by tie
cells and the step's controls from bench sources through the logic's 300 ohm with 50 ps edges:
quench and sample for 40 ns (tails settle, baseline sampled), kick for 20 ns, a 100 ns wait,
strobe for 20 ns. Printed per code: the held level (outp - outn, mV) just before the strobe and
cmp after it; then flip_code (the lowest code that reads oscillating, with every code above it
reading so too) and flip_error = flip_code - onset_code (R1 asks 0 or 1); quiet_margin_mv, the
held level of the last quiet code (onset-1) below the decision threshold, trip_margin_mv, that of
onset+1 above it, and gap_mv, their sum (the quiet-to-oscillating gap that the offsets of the
path must stay inside).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trimlib as T  # noqa: E402

def main():
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    onset = T.bracket_onset(T.onset_probe(folder, vdd), 16)
    cmp, held_at = {}, {}
    for code in range(max(0, onset - 2), min(31, onset + 4) + 1):
        held, q = T.held_trial(folder, code, vdd, None)
        cmp[code] = q
        held_at[code] = held
        print(f"code {code}: held {held:.2f} mV, cmp {q}", file=sys.stderr)
        rel = f"{code - onset:+d}".replace("+", "p").replace("-", "m")  # onset-2: cm2
        print(f"held_mv_c{rel} = {held:.3f}")
        print(f"cmp_c{rel} = {q}")
    ones = [k for k in sorted(cmp) if cmp[k]]
    if not ones:
        raise T.BenchError("no code up to onset+4 reads oscillating")
    flip = ones[0]
    if any(not cmp[k] for k in cmp if k > flip):
        raise T.BenchError("the decision is not monotonic in the code")
    if onset - 1 not in held_at or onset + 1 not in held_at:
        raise T.BenchError("the onset lies at the DAC's edge: no quiet code below it to judge")
    quiet = -held_at[onset - 1]          # the last quiet code: how far below the threshold
    trip = held_at[onset + 1]            # one code above the onset: how far above it
    print(f"quiet_margin_mv = {quiet:.3f}")
    print(f"trip_margin_mv = {trip:.3f}")
    print(f"gap_mv = {trip + quiet:.3f}")
    print(f"onset_code = {onset}")
    print(f"flip_code = {flip}")
    print(f"flip_error = {flip - onset}")


if __name__ == "__main__":
    T.run_bench("det_onset", main)
