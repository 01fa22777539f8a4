#!/usr/bin/env python3
"""spread_record: the spread record (make spread-record, tools/records.sh spread) as Markdown on
stdout, from the runs below ROOT:

  spread.CORNER    bench/spread.py: x on transistors at the held code and the parts of its drift
                   (block runs, no trim run), at the four corners, the crossings, tt and ff hot
                   at high supply, and the points of the temperature table;
  trimmed.CORNER   the trimmed die at the four corners, the crossings where it is trimmed and the
                   points of the temperature table: insertion loss, noise figure and stable_gamma
                   for the goals and the table;
  bias_vdd.CORNER  the tail current over the supply at the held code (bias_supply).

Usage: spread_record.py ROOT [--design TEXT]; TEXT names the design the runs are of, when it is not
the checkout's (a record of an earlier design, kept beside the current one).
Each run is a folder ROOT/BENCH.CORNER/spec/BENCH/CORNER/ with command.log (a command bench) or
run.log (a plain deck) holding `name = value` lines. The process part at the trim point is x_trim
over tt's x_trim. The goals are the design's targets for the trimmed Q's spread; each line says met
or missed. A run that is missing, printed no figures, or lacks a figure that the record needs is
written as missing, and the command then exits 1 after writing the record.
"""
import datetime
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench"))
import meas  # noqa: E402
import trimlib  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import side_by_side  # noqa: E402


CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
CROSSINGS = ("fast_hot_low", "slow_cold_high", "ss_passives_bcs", "ff_passives_wcs",
             "tt_hot_high", "ff_hot_high")
TRIMMED_CROSSINGS = ("fast_hot_low", "slow_cold_high", "tt_hot_high", "ff_hot_high")
# x, the loss and the stable region against temperature at each process, at its corners' supply
GRID = (("ss", 1.08, ("slow_cold", "ss_mid_low", "slow_hot")),
        ("tt", 1.2, ("tt_cold", "tt", "tt_hot")),
        ("ff", 1.32, ("fast_cold", "ff_mid_high", "ff_hot_high")))
GRID_TEMPS = (-40, 27, 105)
GRID_ONLY = ("ss_mid_low", "tt_cold", "tt_hot", "ff_mid_high")
ABOUT = {
    "tt": "tt, 1.2 V, 27 C", "slow_hot": "ss, 1.08 V, 105 C", "slow_cold": "ss, 1.08 V, -40 C",
    "fast_cold": "ff, 1.32 V, -40 C", "fast_hot_low": "ff, 1.08 V, 105 C",
    "slow_cold_high": "ss, 1.32 V, -40 C", "ss_passives_bcs": "ss MOS, res and cap bcs, 1.2 V, 27 C",
    "ff_passives_wcs": "ff MOS, res and cap wcs, 1.2 V, 27 C", "tt_hot_high": "tt, 1.32 V, 105 C",
    "ff_hot_high": "ff, 1.32 V, 105 C", "ss_mid_low": "ss, 1.08 V, 27 C", "tt_cold": "tt, 1.2 V, -40 C",
    "tt_hot": "tt, 1.2 V, 105 C", "ff_mid_high": "ff, 1.32 V, 27 C",
}
# The goals (design review K2): x's spread over the four corners, and at every corner the loss,
# the stable region and the noise figure; stable_gamma at every crossing where the die is trimmed
SPREAD_MAX = 1.05
IL_MAX, GAMMA_MIN, NF_MAX, GAMMA_CROSSING_MIN = 3.3, 0.85, 13.0, 0.8
# bias_supply (design review R8) on the drawn leaves of 6a947e0 (bias_vdd in its spread record,
# doc/records/spread_before.md; 2.70 / 6.46 / 3.45 / 2.57 % in the CI run of 7d77f3b, the same
# circuits): no worse at any corner
BIAS_SUPPLY_BEFORE = {"tt": 2.69936, "slow_hot": 6.45866, "slow_cold": 3.45058, "fast_cold": 2.57062}


class RecordError(RuntimeError):
    pass


def read_figures(root, bench, corner):
    """The figures of a run (side_by_side.read_figures on its command.log, or run.log for a deck)."""
    base = os.path.join(root, f"{bench}.{corner}", "spec", bench, corner)
    for name in ("command.log", "run.log"):
        path = os.path.join(base, name)
        if os.path.exists(path):
            try:
                return side_by_side.read_figures(path)
            except side_by_side.RecordError as e:
                raise RecordError(f"{bench} at {corner}: {e}") from None
    raise RecordError(f"{bench} at {corner}: no run below {base}")


def need(figs, key, what):
    if key not in figs or not math.isfinite(figs[key]):
        raise RecordError(f"{what} printed no {key}")
    return figs[key]


def held_x(spread, trimmed, points, missing):
    """x at the trimmed die's held code: the onset's, or one code up's where the trim landed
    there (decision_at_onset); a trim elsewhere, or one code up not run, is listed as missing."""
    held = {}
    for c in points:
        if c in spread and c in trimmed:
            step = int(round(trimmed[c]["code"] - spread[c]["code"]))
            if step == 0:
                held[c] = spread[c]["x"]
            elif step == 1 and "x_p1" in spread[c]:
                held[c] = spread[c]["x_p1"]
            else:
                missing.append(f"trimmed at {c} holds code {trimmed[c]['code']:.0f}, not the onset "
                               f"{spread[c]['code']:.0f} or one above where x was run: x not measured there")
    return held


def fmt(v, nd=2):
    return f"{v:+.{nd}f}"


def main(argv):
    design = None
    if len(argv) == 4 and argv[2] == "--design":
        design = argv[3]
    elif len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    root = argv[1]
    missing = []
    out = []
    w = out.append
    w("# Record: spread")
    w("")
    how = ("Generated by tools/spread_record.py from the runs named below" if design else
           "Generated by `make spread-record` (tools/records.sh spread, tools/spread_record.py)")
    w(f"{how} on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d}, from the sign-off's "
      "configuration (signoff/records/records.toml on signoff/sikar.toml). x = -Re Y / G_L after the one trim at 27 C and 1.2 V (design review K2, K6 to K9): "
      "bench/spread.py holds the trim point's small-signal onset code in normal mode and measures, "
      "on transistors (block runs, no trim run), the tail current and node, the pair's -Re Y at "
      "f_q across its drains, and the fixture line's G_L at the run's temperature; its drift from "
      "the trim point is split into exact factors, in %: the temperature step (27 C to the "
      "corner's, at 1.2 V) and the supply step (1.2 V to the corner's), each into the lines' loss, "
      "the pair's -G at a fixed tail current, and the tail current's effect; the tail current's "
      "own steps into the reference (I_u), the DAC's headroom and the mirror. The process part is "
      "x_trim over tt's.")
    if design:
        w("")
        w(f"These runs are of {design}.")
    try:
        w("")
        w("Netlists: " + trimlib.cells_simulated(
            os.path.join(root, "trimmed.tt", "spec", "trimmed", "tt")) + " (trimmed at tt).")
    except trimlib.BenchError as e:
        missing.append(f"the netlists simulated: {e}")
    w("")
    spread = {}
    for c in CORNERS + CROSSINGS + GRID_ONLY:
        try:
            spread[c] = read_figures(root, "spread", c)
            for k in ("code", "x_trim", "x", "itail_corner_ma", "vtail_corner_v", "g_corner_ms",
                      "gl_corner_ms", "temp_pct", "supply_pct"):
                need(spread[c], k, f"spread at {c}")
        except RecordError as e:
            missing.append(str(e))
            spread.pop(c, None)
    x_tt = spread.get("tt", {}).get("x_trim")
    w("## x on transistors at the held code")
    w("")
    w("| point | process, supply, temperature | code | tail current mA, trim point / here | "
      "tail node V here | -Re Y mS | G_L mS | x at the trim point | x here | x here, one code up |")
    w("|---|---|---|---|---|---|---|---|---|---|")
    for c in CORNERS + CROSSINGS:
        f = spread.get(c)
        if f is None:
            w(f"| {c} | {ABOUT[c]} | missing | | | | | | | |")
            continue
        w(f"| {c} | {ABOUT[c]} | {f['code']:.0f} | {f['itail_trim_ma']:.3f} / "
          f"{f['itail_corner_ma']:.3f} | {f['vtail_corner_v']:.3f} | {f['g_corner_ms']:.3f} | "
          f"{f['gl_corner_ms']:.3f} | {f['x_trim']:.4f} | {f['x']:.4f} | "
          f"{f['x_p1']:.4f} |" if 'x_p1' in f else
          f"| {c} | {ABOUT[c]} | {f['code']:.0f} | {f['itail_trim_ma']:.3f} / "
          f"{f['itail_corner_ma']:.3f} | {f['vtail_corner_v']:.3f} | {f['g_corner_ms']:.3f} | "
          f"{f['gl_corner_ms']:.3f} | {f['x_trim']:.4f} | {f['x']:.4f} | not run |")
    w("")
    w("## The drift from the trim point, in %")
    w("")
    w("Process: x_trim over tt's. Temperature and supply: each step's change of x, and within it "
      "line / pair at a fixed current / tail current; the tail current's step: reference / DAC "
      "headroom / mirror. pair_slope: d ln(-G) / d ln I at the point.")
    w("")
    w("| point | x | process | temperature: all (line / pair / tail) | tail current (ref / DAC / "
      "mirror) | supply: all (line / pair / tail) | tail current (ref / DAC / mirror) | "
      "pair_slope |")
    w("|---|---|---|---|---|---|---|---|")
    for c in CORNERS + CROSSINGS:
        f = spread.get(c)
        if f is None:
            w(f"| {c} | missing | | | | | | |")
            continue
        proc = "" if x_tt is None else fmt(100 * (f["x_trim"] / x_tt - 1))
        row = [c, f"{f['x']:.4f}", proc]
        try:
            for step in ("temp", "supply"):
                row.append(f"{fmt(f[step + '_pct'])} ({fmt(need(f, step + '_line_pct', c))} / "
                           f"{fmt(need(f, step + '_pair_pct', c))} / {fmt(need(f, step + '_tail_pct', c))})")
                row.append(f"{fmt(need(f, step + '_itail_pct', c))} ({fmt(need(f, step + '_iref_pct', c))} / "
                           f"{fmt(need(f, step + '_idac_pct', c))} / {fmt(need(f, step + '_imirror_pct', c))})")
            row.append(f"{need(f, 'pair_slope', c):.3f}")
        except RecordError as e:
            missing.append(str(e))
            row += [""] * (8 - len(row))
        w("| " + " | ".join(row) + " |")
    w("")
    trimmed = {}
    for c in CORNERS + TRIMMED_CROSSINGS + GRID_ONLY:
        try:
            f = read_figures(root, "trimmed", c)
            for k in ("code", "il_db", "nf_db", "stable_gamma", "fc_ghz", "bw_ghz"):
                need(f, k, f"trimmed at {c}")
            trimmed[c] = f
        except RecordError as e:
            missing.append(str(e))
    bias = {}
    for c in CORNERS:
        try:
            bias[c] = need(read_figures(root, "bias_vdd", c), "itail_vdd_pct", f"bias_vdd at {c}")
        except RecordError as e:
            missing.append(str(e))
    w("## The goals")
    w("")
    w("| goal | figure | met |")
    w("|---|---|---|")

    def goal(text, fig, ok):
        w(f"| {text} | {fig} | {'met' if ok else 'missed'} |")

    xs = {c: spread[c]["x"] for c in CORNERS if c in spread}
    if len(xs) == len(CORNERS):
        ratio, hi, lo = meas.x_spread(xs)
        goal(f"x's spread over the four corners at most {SPREAD_MAX}, at the onset code",
             f"{ratio:.4f} ({hi} {xs[hi]:.4f} over {lo} {xs[lo]:.4f})", ratio <= SPREAD_MAX)
    else:
        goal(f"x's spread over the four corners at most {SPREAD_MAX}, at the onset code",
             "not measured: a corner is missing", False)
    held = held_x(spread, trimmed, CORNERS, missing)
    if len(held) == len(CORNERS):
        ratio, hi, lo = meas.x_spread(held)
        goal(f"x's spread over the four corners at most {SPREAD_MAX}, at the trimmed dice's codes",
             f"{ratio:.4f} ({hi} {held[hi]:.4f} over {lo} {held[lo]:.4f})", ratio <= SPREAD_MAX)
    else:
        goal(f"x's spread over the four corners at most {SPREAD_MAX}, at the trimmed dice's codes",
             "not measured: a corner is missing", False)
    for c in CORNERS:
        f = trimmed.get(c)
        if f is None:
            goal(f"{c}: the trimmed die's loss, stable region and noise figure", "not measured", False)
            continue
        goal(f"{c}: insertion loss at most {IL_MAX} dB", f"{f['il_db']:.2f} dB (code {f['code']:.0f})",
             f["il_db"] <= IL_MAX)
        goal(f"{c}: stable_gamma at least {GAMMA_MIN}", f"{f['stable_gamma']:.3f}",
             f["stable_gamma"] >= GAMMA_MIN)
        goal(f"{c}: noise figure at most {NF_MAX} dB", f"{f['nf_db']:.2f} dB", f["nf_db"] <= NF_MAX)
    for c in TRIMMED_CROSSINGS:
        f = trimmed.get(c)
        if f is None:
            goal(f"{c} ({ABOUT[c]}): stable_gamma at least {GAMMA_CROSSING_MIN}", "not measured", False)
            continue
        goal(f"{c} ({ABOUT[c]}): stable_gamma at least {GAMMA_CROSSING_MIN}",
             f"{f['stable_gamma']:.3f} (loss {f['il_db']:.2f} dB)", f["stable_gamma"] >= GAMMA_CROSSING_MIN)
    for c in CORNERS:
        if c not in bias:
            goal(f"{c}: bias_supply no worse than {BIAS_SUPPLY_BEFORE[c]} %", "not measured", False)
            continue
        goal(f"{c}: bias_supply no worse than {BIAS_SUPPLY_BEFORE[c]:.3f} % (the design of 6a947e0)",
             f"{bias[c]:.3f} %", bias[c] <= BIAS_SUPPLY_BEFORE[c])
    w("")
    if trimmed:
        w("## The trimmed die")
        w("")
        w("| point | code | fc GHz | bw GHz | loss dB | noise figure dB | stable_gamma |")
        w("|---|---|---|---|---|---|---|")
        for c in CORNERS + TRIMMED_CROSSINGS:
            f = trimmed.get(c)
            if f is not None:
                w(f"| {c} | {f['code']:.0f} | {f['fc_ghz']:.3f} | {f['bw_ghz']:.3f} | {f['il_db']:.2f} | "
                  f"{f['nf_db']:.2f} | {f['stable_gamma']:.3f} |")
        w("")
    w("## Against temperature")
    w("")
    w("The trimmed die (trimmed at 27 C and 1.2 V) at each process and its corners' supply: x on "
      "transistors at the held code (bench/spread.py), and the trimmed die's loss and stable region "
      "(trimmed).")
    w("")
    w("| process, supply | quantity | " + " | ".join(f"{t} C" for t in GRID_TEMPS) + " |")
    w("|---|---|" + "---|" * len(GRID_TEMPS))
    xheld = {c: {"x": v} for c, v in held_x(spread, trimmed, [p for g in GRID for p in g[2]], []).items()}
    for proc, vdd, pts in GRID:
        for label, src, key, nd in (("x", xheld, "x", 4), ("insertion loss dB", trimmed, "il_db", 2),
                                    ("stable_gamma", trimmed, "stable_gamma", 3)):
            cells = [f"{src[c][key]:.{nd}f}" if c in src else "missing" for c in pts]
            w(f"| {proc}, {vdd:g} V | {label} | " + " | ".join(cells) + " |")
    w("")
    if missing:
        w("## Missing")
        w("")
        for m in missing:
            w(f"- {m}")
        w("")
    print("\n".join(out))
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
