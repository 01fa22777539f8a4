#!/usr/bin/env python3
"""noise: Sikar's noise figure at the passband centre, after its own test-mode trim.

ngspice has no periodic noise analysis, and its devices are silent in transient: the figure is
an estimate from a small-signal .noise analysis of the filter held at its trimmed code in normal
mode (the operating point of the pairs at that code), not a measurement of the running die.

The sequencer trims the die at the trim supply and temperature (corner params) with the
corner's process; the code is then held through tie cells and the same die is analysed at the
corner's supply and temperature (bench/trimlib.py):
  fc_ghz  centre of the S21 passband from .ac (bench/meas.py, mid-point of the -3 dB edges);
  nf_db   noise figure at fc from `.noise v(p2) vp1` (default solver: KLU breaks .noise), in
          the standard definition (bench/meas_extra.py): F = 1 + (F_T - 1) T / 290 K, with
          F_T = (total output noise - that of the port-2 termination) / (that of the 50 ohm
          source resistor rp1), all at the simulation temperature T. The port-2 termination
          stands for the next stage, whose noise is its own figure.
Also printed: code and flag of the trim. On stderr: the ratio F_T with the termination counted,
the gain from the source EMF, and the shares of the kit resistors (they must make noise).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import meas_extra as MX  # noqa: E402
import trimlib as T  # noqa: E402

R_SRC = 50.0  # rp1 in the held deck
# Output-noise vectors of .noise written in this order: total, source resistor, input-referred,
# port-2 termination, the reference's rppd and the detector's rhigh gate resistor on a2 (kit
# resistors in the circuit).
VECTORS = ["onoise_spectrum", "onoise_rp1", "inoise_spectrum", "onoise_r.xport2.r1",
           "onoise_n.xdut.xcore.xbias.xref.xrp.nr1", "onoise_n.xdut.xcore.xdet.xrba.nr1"]


def main():
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    temp_c = float(T.env("SIGNOFF_TEMP"))
    control = f"""ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21.txt db(s21)
noise v(p2) vp1 dec 200 4e9 8e9 1
setplot noise1
wrdata noise.txt {' '.join(VECTORS)}"""
    b, log = T.run_ngspice(folder, "noise", T.held_deck(code, 1, vdd, control))
    T.same_die(a, b)
    if "KLU" in log:
        raise T.BenchError("the noise analysis ran on KLU, which breaks .noise")
    s = meas.read_wrdata(os.path.join(folder, "s21.txt"))
    pb = meas.s21_passband(s[:, 0], s[:, 1])
    n = meas.read_wrdata(os.path.join(folder, "noise.txt"))
    if n.shape[1] != 2 * len(VECTORS):
        raise meas.MeasureError(f"noise.txt has {n.shape[1]} columns, not {2 * len(VECTORS)}")
    f, on, osrc, inn, oload, orppd, orhigh = (n[:, 0],) + tuple(n[:, 2 * i + 1] for i in range(6))
    if not (np.max(orppd) > 0 and np.max(orhigh) > 0):
        raise T.BenchError("a kit resistor (rppd or rhigh) makes no noise in .noise")
    fc = pb["fc_ghz"] * 1e9
    r = MX.noise_figure(f, on, osrc, inn, fc, R_SRC, temp_c, onoise_load=oload)
    r_all = MX.noise_figure(f, on, osrc, inn, fc, R_SRC, temp_c)
    on2 = float(np.interp(fc, f, on ** 2))
    print(f"noise at {fc / 1e9:.3f} GHz, {temp_c:g} C: F_T with the termination counted "
          f"{r_all['f_t']:.3f}, without {r['f_t']:.3f}; gain from EMF {r['gain_db']:.2f} dB; "
          f"shares of total: rp1 {np.interp(fc, f, osrc ** 2) / on2:.3%}, "
          f"termination {np.interp(fc, f, oload ** 2) / on2:.3%}, "
          f"rppd {np.interp(fc, f, orppd ** 2) / on2:.2e}, "
          f"rhigh {np.interp(fc, f, orhigh ** 2) / on2:.2e}", file=sys.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"fc_ghz = {pb['fc_ghz']:.4f}")
    print(f"nf_db = {r['nf_db']:.3f}")


if __name__ == "__main__":
    T.run_bench("noise", main)
