#!/usr/bin/env python3
"""compression: Sikar's input 1 dB compression point at 6.0 GHz, after its own test-mode trim.

The sequencer trims the die at the trim supply and temperature (corner params) with the
corner's process; the code is then held through tie cells in normal mode and the same die is
driven at the corner (bench/trimlib.py). Port 1 is a 6.0 GHz tone through the 50 ohm rp1: the
EMF's amplitude steps in time (a PWL envelope with 0.5 ns ramps, the phase continuous) through
a small-signal level, -40 dBm, then -30 to -10 dBm available power in 2 dB steps, 8 ns a level;
port 2 is the 50 ohm LNA input. In each level's last 5 ns (30 periods, after 2.5 ns of
settling; the loaded resonators settle in about 0.5 ns) the 6.0 GHz component of the port-2
voltage and of the EMF give the gain 2 V2 / EMF (bench/meas_nf_tone.py):
  gain_ss_db  the gain at -40 dBm, the small-signal gain; it must agree with the .ac S21 at
              6.0 GHz within 0.3 dB, a check on the transient's accuracy (trapezoidal, 2 ps);
  ip1db_dbm   the available input power at which the gain first falls 1 dB below gain_ss_db,
              interpolated linearly between levels; if no level reaches the drop, the top of
              the sweep (-10 dBm) is printed and stderr says so.
Also printed: code and flag of the trim. The gain at each level is written to compression.csv.
Exits non-zero when a run or a measurement fails.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import meas_nf_tone as MX  # noqa: E402
import trimlib as T  # noqa: E402

F_TONE = 6.0e9
P_SMALL = -40.0                                  # small-signal reference level, dBm
LEVELS = [float(p) for p in range(-30, -9, 2)]   # the sweep, dBm
T_START, DWELL, RAMP, WINDOW = 5e-9, 8e-9, 0.5e-9, 5e-9
AGREE_DB = 0.3        # transient small-signal gain against .ac
SETTLE_DB = 0.05      # warn when the two halves of a window differ by more
PORT1 = "vp1 p1s 0 dc 0 ac 1\n"


def envelope(levels):
    """PWL points of the EMF amplitude: each level from T_START + i*DWELL, 0.5 ns ramps."""
    pts, prev, t = ["0 0"], 0.0, T_START
    for p in levels:
        e = MX.emf_peak(p)
        pts += [f"{t:.6g} {prev:.6g}", f"{t + RAMP:.6g} {e:.6g}"]
        prev, t = e, t + DWELL
    return " ".join(pts), t


def main():
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    levels = [P_SMALL] + LEVELS
    pwl, t_end = envelope(levels)
    control = f"""save v(p2) v(p1s)
ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21.txt db(s21)
option method=trap reltol=1e-4
tran 2p {(t_end + 1e-9) * 1e9:.3f}n 0 2p
wrdata tone.txt v(p2) v(p1s)"""
    deck = T.held_deck(code, 1, vdd, control)
    if deck.count(PORT1) != 1:
        raise T.BenchError("the held deck's port-1 source is not where this bench expects it")
    # vp1 stays the .ac source (0 V in the transient); the tone's EMF is in series with it
    tone = (f"vp1 p1s ptone dc 0 ac 1\n"
            f"btone ptone 0 v = v(amp) * sin({2 * math.pi * F_TONE:.10g} * time)\n"
            f"vamp amp 0 pwl({pwl})\n")
    b, _ = T.run_ngspice(folder, "compression", deck.replace(PORT1, tone))
    T.same_die(a, b)
    s = meas.read_wrdata(os.path.join(folder, "s21.txt"))
    g_ac = float(np.interp(F_TONE, s[:, 0], s[:, 1]))
    w = meas.read_wrdata(os.path.join(folder, "tone.txt"))
    t, v2, emf = w[:, 0], w[:, 1], w[:, 3]
    gains = []
    rows = ["p_in_dbm,emf_v,v2_v,gain_db"]
    for i, p in enumerate(levels):
        te = T_START + (i + 1) * DWELL
        a2 = MX.tone_amplitude(t, v2, F_TONE, te - WINDOW, te)
        ae = MX.tone_amplitude(t, emf, F_TONE, te - WINDOW, te)
        if abs(ae / MX.emf_peak(p) - 1) > 0.01:
            raise meas.MeasureError(f"EMF at {p:g} dBm is {ae:.5g} V, not {MX.emf_peak(p):.5g} V")
        first = MX.tone_amplitude(t, v2, F_TONE, te - WINDOW, te - WINDOW / 2)
        last = MX.tone_amplitude(t, v2, F_TONE, te - WINDOW / 2, te)
        drift = 20 * math.log10(last / first)
        if abs(drift) > SETTLE_DB:
            print(f"compression: at {p:g} dBm the output still moves {drift:+.3f} dB in the window",
                  file=sys.stderr)
        g = meas.gain_db(2 * a2, ae)
        gains.append(g)
        rows.append(f"{p:g},{ae:.6g},{a2:.6g},{g:.4f}")
    with open(os.path.join(folder, "compression.csv"), "w") as fh:
        fh.write("\n".join(rows) + "\n")
    g_ss = gains[0]
    if abs(g_ss - g_ac) > AGREE_DB:
        raise T.BenchError(f"transient small-signal gain {g_ss:.3f} dB disagrees with .ac "
                           f"{g_ac:.3f} dB at {F_TONE / 1e9:g} GHz")
    p1db, reached = MX.p1db_input(LEVELS, gains[1:], g_ss)
    print("compression: " + ", ".join(f"{p:g} dBm {g - g_ss:+.2f} dB"
                                       for p, g in zip(levels, gains)), file=sys.stderr)
    if not reached:
        print(f"compression: the gain does not fall 1 dB up to {LEVELS[-1]:g} dBm; ip1db_dbm is "
              "the top of the sweep, a lower bound", file=sys.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"gain_ss_db = {g_ss:.3f}")
    print(f"ip1db_dbm = {p1db:.2f}")


if __name__ == "__main__":
    T.run_bench("compression", main)
