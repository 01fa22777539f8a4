#!/usr/bin/env python3
"""onset: Sikar's trim code against the small-signal onset code (a design bench: the sign-off's
rows take the same figures from the trimmed bench, which serves every figure of its die).

The sequencer trims the die (trim supply and temperature, corner process). Then, for codes
around the trimmed one, the code is held in test mode (normal = 0, the fraction the search uses)
at the trim supply and temperature, and a differential AC current probe across resonator 1
(a1-b1) gives the admittance Y(f) of the whole filter, both ports 50 ohm (trimlib.onset_probe). A
code oscillates when Re Y < 0 where Im Y rises through zero (bench/meas.py). The onset code is
the lowest code that oscillates, swept until bracketed (trimlib.bracket_onset). Prints code
(trim), onset_code, code_error = |code - onset_code|. With no code up to 31 oscillating the onset
is unknown and the bench fails (no figure).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trimlib as T  # noqa: E402


def main():
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vt, temp_trim = float(T.env("SIGNOFF_TRIM_VDD")), float(T.env("SIGNOFF_TRIM_TEMP"))
    onset = T.bracket_onset(T.onset_probe(folder, vt, temp_trim, a), code)
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"onset_code = {onset}")
    print(f"code_error = {abs(code - onset)}")


if __name__ == "__main__":
    T.run_bench("onset", main)
