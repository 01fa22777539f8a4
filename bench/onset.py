#!/usr/bin/env python3
"""onset: Sikar's trim code against the small-signal onset code.

The sequencer trims the die (trim supply and temperature, corner process). Then, for codes
around the trimmed one, the code is held through tie cells in test mode (normal = 0, the
fraction the search uses) and a differential AC current probe across resonator 1 (a1-b1) gives
the admittance Y(f) of the whole filter, both ports 50 ohm. A code oscillates when Re Y < 0 where
Im Y rises through zero (bench/meas.py). The onset code is the lowest code that oscillates, swept
until bracketed. Prints code (trim), onset_code, code_error = |code - onset_code|. With no code
up to 31 oscillating the onset is unknown and the bench fails (no figure).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import trimlib as T  # noqa: E402


def unstable_at(folder, code, vdd, a):
    control = """ac lin 701 3e9 10e9
let z = v(a1) - v(b1)
let y = 1 / z
wrdata y_code.txt real(y) imag(y)"""
    extra = "iprobe b1 a1 dc 0 ac 1"
    b, _ = T.run_ngspice(folder, f"onset_{code}", T.held_deck(code, 0, vdd, control, extra))
    if a is not None:  # after a trim: the same die
        T.same_die(a, b)
    y = meas.read_wrdata(os.path.join(folder, "y_code.txt"))
    # wrdata of two real vectors: f re f im
    unstable, modes, gs = meas.oscillates(y[:, 0], y[:, 1], y[:, 3])
    print(f"code {code}: modes " + ", ".join(f"{f / 1e9:.3f} GHz G={g * 1e3:+.3f} mS"
                                             for f, g in zip(modes, gs)), file=sys.stderr)
    return unstable


def bracket_onset(unstable, start):
    """The small-signal onset code, searched outward from the trim code `start` with the probe
    `unstable(code) -> bool`: the codes start-2 ... start+2, then upward while nothing oscillates
    and downward while the lowest code swept oscillates. An onset that is not bracketed inside
    the DAC (no code up to 31 oscillates) is unknown: meas.onset_code raises, and the bench fails
    rather than print a figure."""
    res = {}
    lo, hi = max(0, start - 2), min(31, start + 2)
    for c in range(lo, hi + 1):
        res[c] = unstable(c)
    while not any(res.values()) and hi < 31:
        hi += 1
        res[hi] = unstable(hi)
    while res[min(res)] and lo > 0:
        lo -= 1
        res[lo] = unstable(lo)
    return meas.onset_code(res)


def main():
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    onset = bracket_onset(lambda c: unstable_at(folder, c, vdd, a), code)
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"onset_code = {onset}")
    print(f"code_error = {abs(code - onset)}")


if __name__ == "__main__":
    T.run_bench("onset", main)
