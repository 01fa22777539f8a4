#!/usr/bin/env python3
"""noise: Sikar's noise figure at the passband centre, after its own test-mode trim (a design
bench: the sign-off's noise_figure row takes the same figure from the trimmed bench).

ngspice has no periodic noise analysis, and its devices are silent in transient: the figure is
an estimate from a small-signal .noise analysis of the filter held at its trimmed code in normal
mode (the operating point of the pairs at that code), not a measurement of the running die.

The sequencer trims the die at the trim supply and temperature (corner params) with the
corner's process; the code is then held through tie cells and the same die is analysed at the
corner's supply and temperature (bench/trimlib.py):
  fc_ghz  centre of the S21 passband from .ac (bench/meas.py, mid-point of the -3 dB edges);
  nf_db   noise figure at fc from `.noise v(p2) vp1` (default solver: KLU breaks .noise), in
          the standard definition (bench/meas_nf_tone.py): F = 1 + (F_T - 1) T / 290 K, with
          F_T = (total output noise - that of the port-2 termination) / (that of the 50 ohm
          source resistor rp1), all at the simulation temperature T. The port-2 termination
          stands for the next stage, whose noise is its own figure.
Also printed: code and flag of the trim. On stderr: the ratio F_T with the termination counted,
the gain from the source EMF, and the shares of the kit resistors (they must make noise).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import trimlib as T  # noqa: E402


def main():
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    temp_c = float(T.env("SIGNOFF_TEMP"))
    control = f"""ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21.txt db(s21)
{T.noise_control()}"""
    b, log = T.run_ngspice(folder, "noise", T.held_deck(code, 1, vdd, control))
    T.same_die(a, b)
    s = meas.read_wrdata(os.path.join(folder, "s21.txt"))
    pb = meas.s21_passband(s[:, 0], s[:, 1])
    r = T.noise_figure(folder, log, pb["fc_ghz"] * 1e9, temp_c)
    print(f"noise at {pb['fc_ghz']:.3f} GHz, {temp_c:g} C: F_T with the termination counted "
          f"{r['f_t_all']:.3f}, without {r['f_t']:.3f}; gain from EMF {r['gain_db']:.2f} dB; shares "
          + ", ".join(f"{n} {v:.2e}" for n, v in r["shares"].items()), file=sys.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"fc_ghz = {pb['fc_ghz']:.4f}")
    print(f"nf_db = {r['nf_db']:.3f}")


if __name__ == "__main__":
    T.run_bench("noise", main)
