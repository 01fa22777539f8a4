#!/usr/bin/env python3
"""side_by_side: two sets of bench runs, figure by figure, as a Markdown record (doc/records/).

  side_by_side.py step ROOT
      The step-limit record (make step-limit, tools/records.sh step): below ROOT, each sign-off
      run of `trimmed` and `whole` beside the same bench run with the trim stepped at 20 ps
      throughout (`trimmed_ref`, `whole_ref`), matched by corner or sample.
  side_by_side.py moved OLD NEW [OLD_LABEL NEW_LABEL]
      The figures that moved bench when one trim came to serve every figure of its die: below OLD,
      runs of `onset`, `det_onset`, `noise` and `trimmed` as the sign-off ran them before; below
      NEW, runs of `trimmed`; matched by corner and sample (an old run at temp=27 vdd=1.2 stands
      for the trim point of that corner's process).

  side_by_side.py drawn SCH DRAWN
      The drawn leaves against their schematics (make drawn-record, tools/records.sh drawn): below
      SCH, runs with every leaf from its schematic (`signoff sim --schematic`); below DRAWN, the
      same runs with every drawn leaf extracted; `trimmed` at four corners and 8 samples, and
      each drawn block's own row at its corners. A figure that moved beyond the runs' own noise
      (NOISE: the step-limit record's largest difference for the detector's levels, else any
      change in the printed digits) is listed under its run.

A run is a folder .../spec/BENCH/RUN/ with the bench's command.log (its figures, `name = value`
lines), or run.log for a plain deck, and, for a trim, trim.log (the trim transient's data rows). The record is written to
stdout. A pair with a side missing, a run with no figures, or a figure that one side lacks is
written as missing, and the command then exits 1 after writing the record (a record that could
not compare everything says so).
"""
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$")


class RecordError(RuntimeError):
    pass


def read_figures(path):
    """The figures a bench printed (name = number lines of its command.log, or of run.log for a
    plain deck)."""
    figs = {}
    with open(path) as fh:
        for ln in fh:
            m = FIGURE.match(ln)
            if m:
                figs[m.group(1).lower()] = float(m.group(2))
    if not figs:
        raise RecordError(f"{path}: no figures")
    return figs


def trim_rows(folder):
    """Data rows of the trim transient (trim.log), or None when the run has no trim."""
    path = os.path.join(folder, "trim.log")
    if not os.path.exists(path):
        return None
    with open(path) as fh:
        rows = [int(m.group(1)) for m in map(ROWS.match, fh) if m]
    if len(rows) != 1:
        raise RecordError(f"{path}: {len(rows)} data-rows lines, not 1")
    return rows[0]


def run_key(name):
    """A run folder's name as (corner, sample): tt_sample_3 -> (tt, 3); an old run at the trim
    point, slow_hot_temp_27_vdd_1.2_sample_2 -> (slow_hot, 2); a corner alone -> (corner, 0)."""
    m = re.fullmatch(r"([a-z_]+?)(?:_temp_[-0-9.]+_vdd_[0-9.]+)?(?:_sample_(\d+))?", name)
    if not m:
        raise RecordError(f"run folder {name!r} names no corner")
    return m.group(1), int(m.group(2) or 0)


def collect(root):
    """{bench: {(corner, sample): {"figs": ..., "rows": ...}}} for every run below root, the
    planted faults' reruns (below a folder `faults`) left out."""
    out = {}
    for dirpath, _, files in os.walk(root):
        log = "command.log" if "command.log" in files else "run.log" if "run.log" in files else None
        if log is None:
            continue
        parts = os.path.normpath(dirpath).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        if "faults" in os.path.relpath(dirpath, root).split(os.sep):
            continue            # a planted fault's copy reruns a row: not the design's figures
        bench, run = parts[-2], parts[-1]
        key = run_key(run)
        if key in out.setdefault(bench, {}):
            raise RecordError(f"two runs of {bench} at {key} below {root}")
        try:
            figs = read_figures(os.path.join(dirpath, log))
        except RecordError:
            figs = None
        out[bench][key] = {"figs": figs, "rows": trim_rows(dirpath), "folder": dirpath}
    if not out:
        raise RecordError(f"no bench run below {root}")
    return out


def where(key):
    corner, sample = key
    return f"{corner} sample {sample}" if sample else corner


def fmt(v):
    if v is None:
        return "missing"
    if float(v).is_integer() and abs(v) < 1e6:
        return f"{int(v)}"
    return f"{v:.4g}"


def cell(a, b, name):
    """'old / new' for one figure, with the difference where both are there."""
    va, vb = a.get(name), b.get(name)
    if va is None or vb is None:
        return f"{fmt(va)} / {fmt(vb)}", False
    d = vb - va
    same = d == 0
    return (f"{fmt(va)} / {fmt(vb)}" if same else f"{fmt(va)} / {fmt(vb)} ({d:+.3g})"), True


def table(pairs, columns, left, right):
    """Markdown rows for [(label, runA, runB)] over columns [(heading, figure or callable)]."""
    lines = ["| run | " + " | ".join(h for h, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    ok = True
    for label, ra, rb in pairs:
        if ra is None or rb is None or ra["figs"] is None or rb["figs"] is None:
            lines.append(f"| {label} | " + " | ".join(["missing"] * len(columns)) + " |")
            ok = False
            continue
        cells = []
        for _, col in columns:
            if callable(col):
                text, fine = col(ra, rb)
            else:
                text, fine = cell(ra["figs"], rb["figs"], col)
            ok &= fine
            cells.append(text)
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    lines.append("")
    lines.append(f"Each cell: {left} / {right}, and the difference where they differ.")
    return lines, ok


def trial_levels(ra, rb):
    """Largest difference of the trials' held levels, with the trials' codes compared."""
    fa, fb = ra["figs"], rb["figs"]
    n = 1
    worst, codes_same = 0.0, True
    while f"trial{n}_mv" in fa or f"trial{n}_mv" in fb:
        for f in (fa, fb):
            if f"trial{n}_mv" not in f or f"trial{n}_code" not in f:
                return "missing", False
        codes_same &= fa[f"trial{n}_code"] == fb[f"trial{n}_code"]
        worst = max(worst, abs(fa[f"trial{n}_mv"] - fb[f"trial{n}_mv"]))
        n += 1
    if n == 1:
        return "missing", False
    return f"{n - 1} trials, codes {'equal' if codes_same else 'DIFFER'}, max {worst:.3f} mV", True


def rows_cell(ra, rb):
    return f"{fmt(ra['rows'])} / {fmt(rb['rows'])}", ra["rows"] is not None and rb["rows"] is not None


def step(root):
    runs = collect(root)
    out = ["# Record: step limits of the trim run", "",
           f"Generated by tools/side_by_side.py step {root}, from the runs that `make step-limit` "
           "makes (tools/records.sh step: `signoff sim` of these benches at tt with the mismatch rows' "
           "8 samples, slow_hot and fast_cold). Each run of the sign-off's `trimmed` and `whole` "
           "beside the same bench with the "
           "trim run stepped at 20 ps throughout (`trimmed_ref`, `whole_ref`: `--trim-tmax 20`), the "
           "same die (corner, seed, device order); the drawn blocks extracted, the others schematic.",
           ""]
    ok = True
    for bench, ref, columns in (
            ("trimmed", "trimmed_ref", [
                ("code", "code"), ("trials", trial_levels), ("onset", "onset_code"),
                ("quiet margin mV", "quiet_margin_mv"), ("fc GHz", "fc_ghz"), ("IL dB", "il_db"),
                ("BW GHz", "bw_ghz"), ("NF dB", "nf_db"), ("decay ns", "decay_ns"),
                ("trim rows", rows_cell)]),
            ("whole", "whole_ref", [("code", "code"), ("flag", "flag"), ("gain dB", "gain_db"),
                                    ("quiet uV", "quiet_uv"), ("trim rows", rows_cell)])):
        keys = sorted(set(runs.get(bench, {})) | set(runs.get(ref, {})))
        pairs = [(where(k), runs.get(ref, {}).get(k), runs.get(bench, {}).get(k)) for k in keys]
        out += [f"## {bench}", ""]
        if not pairs:
            out += [f"No run of {bench} or {ref}: missing.", ""]
            ok = False
            continue
        lines, fine = table(pairs, columns, "20 ps throughout", "the sign-off's step limit")
        out += lines + [""]
        ok &= fine
    return out, ok


# old bench.figure -> new trimmed figure
MOVED = [
    ("onset", "code", "code"), ("onset", "onset_code", "onset_code"),
    ("onset", "code_error", "code_error"), ("det_onset", "onset_code", "onset_code"),
    ("det_onset", "flip_error", "flip_error"), ("det_onset", "quiet_margin_mv", "quiet_margin_mv"),
    ("noise", "fc_ghz", "fc_ghz"), ("noise", "nf_db", "nf_db"),
    ("trimmed", "fc_ghz", "fc_ghz"), ("trimmed", "il_db", "il_db"), ("trimmed", "bw_ghz", "bw_ghz"),
    ("trimmed", "decay_ns", "decay_ns"), ("trimmed", "idd_ma", "idd_ma"),
]
SAME_PROCESS = {"slow_cold": "slow_hot"}   # the trim point of slow_cold is that of slow_hot


def moved(old_root, new_root, old_label=None, new_label=None):
    old, new = collect(old_root), collect(new_root)
    if "trimmed" not in new:
        raise RecordError(f"no run of trimmed below {new_root}")
    out = ["# Record: figures that moved bench (one trim a die)", "",
           f"Generated by tools/side_by_side.py moved {old_root} {new_root}. Before"
           + (f" ({old_label})" if old_label else "") + ": the sign-off's "
           "benches `onset`, `det_onset` (both at 27 C and 1.2 V), `noise` and `trimmed`, each with a "
           "trim of its own. After" + (f" ({new_label})" if new_label else "") + ": `trimmed` alone, "
           "whose one trim serves every figure. The same "
           "dice (corner, seed, device order); the drawn blocks extracted, the others schematic. An "
           "old run at the trim point stands for each corner of its process (slow_cold: slow_hot's); "
           "`noise` ran no mismatch samples, so the samples have no noise figure before.", ""]
    ok = True
    lines = ["| run | figure | before (bench) | after (trimmed) | difference |", "|---|---|---|---|---|"]
    for key in sorted(new["trimmed"]):
        nr = new["trimmed"][key]
        for ob, of, nf in MOVED:
            if ob == "noise" and key[1]:
                continue
            k = (SAME_PROCESS.get(key[0], key[0]), key[1]) if ob in ("onset", "det_onset") else key
            orun = old.get(ob, {}).get(k)
            ov = orun["figs"].get(of) if orun and orun["figs"] else None
            nv = nr["figs"].get(nf) if nr["figs"] else None
            ok &= ov is not None and nv is not None
            d = "" if ov is None or nv is None or nv == ov else f"{nv - ov:+.3g}"
            lines.append(f"| {where(key)} | {nf} | {fmt(ov)} ({ob}) | {fmt(nv)} | {d} |")
    out += lines
    return out, ok


# trimmed's figures in the drawn-leaves record: (heading, figure, noise). The noise is the runs'
# own: the step-limit record (doc/records/step_limit.md) moved the trials' held levels by at most
# 0.018 mV and left every normal-mode figure unchanged in its printed digits
DRAWN_TRIM = [("code", "code", 0), ("onset", "onset_code", 0), ("flip", "flip_error", 0),
              ("quiet margin mV", "quiet_margin_mv", 0.02), ("fc GHz", "fc_ghz", 0),
              ("IL dB", "il_db", 0), ("BW GHz", "bw_ghz", 0), ("NF dB", "nf_db", 0),
              ("decay ns", "decay_ns", 0), ("Idd mA", "idd_ma", 0),
              ("stable Gamma", "stable_gamma", 0), ("mu min", "mu_min", 0),
              ("Gamma kick ns", "gamma_decay_ns", 0), ("open kick ns", "open_decay_ns", 0)]
# each drawn block's own row, and the detector benches of the whole die: (bench, figures)
DRAWN_BLOCKS = [("cgm_iu", ["iu_ua"]), ("det_quiet", ["quiet_mv"]), ("cmp_offset", ["os_mv"]),
                ("kick_step", ["kick_ma"]), ("jinv_c", ["c387_err_pct", "c204_err_pct"]),
                ("det_transfer", ["trip_mv", "marg_mv_0", "cmp_idle_na"]),
                ("det_hold", ["marg_mv_step2", "cmp_step2", "cmp_idle0_na", "cmp_idle1_na"])]


def printed(v):
    """A figure as the record prints it (4 significant digits)."""
    return float(f"{v:.4g}")


def drawn(sch_root, drawn_root):
    sch, drw = collect(sch_root), collect(drawn_root)
    out = ["# Record: the die on its drawn leaves against its schematics", "",
           f"Generated by tools/side_by_side.py drawn {sch_root} {drawn_root}, from the runs that "
           "`make drawn-record` makes (tools/records.sh drawn). Schematic: every leaf from its "
           "SPICE netlist, the kit's cells from the kit's SPICE (`signoff sim --schematic`). Drawn: "
           "every leaf extracted (C only), the kit's cells from their own layout, extracted. At the "
           "four corners both sides are the same die (no mismatch). The samples draw the same seed "
           "over other device lists (the extraction merges and renames devices), so sample N drawn "
           "is another die than sample N schematic: their spread over the 8 samples is compared "
           "below the table, not sample by sample. A figure that moved beyond the runs' own noise "
           "(the detector's levels: 0.02 mV, the largest difference of the step-limit record; every "
           "other figure: any change in its printed digits) is listed in the last column; the "
           "design notes (section L, drawn leaves) give each move its cause.", ""]
    ok = True
    runs_s, runs_d = sch.get("trimmed", {}), drw.get("trimmed", {})
    keys = sorted(set(runs_s) | set(runs_d))
    out += ["## trimmed", ""]
    if not keys:
        out += ["No run of trimmed: missing.", ""]
        ok = False
    lines = ["| run | " + " | ".join(h for h, _, _ in DRAWN_TRIM) + " | moved beyond noise |",
             "|---|" + "---|" * (len(DRAWN_TRIM) + 1)]
    for k in keys:
        ra, rb = runs_s.get(k), runs_d.get(k)
        if not ra or not rb or ra["figs"] is None or rb["figs"] is None:
            lines.append(f"| {where(k)} | " + " | ".join(["missing"] * (len(DRAWN_TRIM) + 1)) + " |")
            ok = False
            continue
        cells, moved_ = [], []
        for head, fig, noise in DRAWN_TRIM:
            text, fine = cell(ra["figs"], rb["figs"], fig)
            ok &= fine
            cells.append(text)
            if fine and abs(printed(rb["figs"][fig]) - printed(ra["figs"][fig])) > noise:
                moved_.append(head)
        lines.append(f"| {where(k)} | " + " | ".join(cells) + " | " + (", ".join(moved_) or "none") + " |")
    out += lines + ["", "Each cell: schematic leaves / drawn leaves, and the difference where they differ.", ""]
    samples = [k for k in keys if k[1]]
    if samples:
        out += ["Spread over the samples (lowest to highest), schematic leaves / drawn leaves:", ""]
        for head, fig, _ in DRAWN_TRIM:
            sides = []
            for runs in (runs_s, runs_d):
                vals = [runs[k]["figs"][fig] for k in samples
                        if runs.get(k) and runs[k]["figs"] and fig in runs[k]["figs"]]
                sides.append(f"{fmt(min(vals))} to {fmt(max(vals))}" if len(vals) == len(samples) else "missing")
                ok &= len(vals) == len(samples)
            out.append(f"- {head}: {sides[0]} / {sides[1]}")
        out.append("")
    out += ["## block rows", "", "| bench | figure | run | schematic | drawn | difference |",
            "|---|---|---|---|---|---|"]
    for bench, figs in DRAWN_BLOCKS:
        ks = sorted(set(sch.get(bench, {})) | set(drw.get(bench, {})))
        if not ks:
            out.append(f"| {bench} | | | missing | missing | |")
            ok = False
        for k in ks:
            ra, rb = sch.get(bench, {}).get(k), drw.get(bench, {}).get(k)
            for fig in figs:
                va = ra["figs"].get(fig) if ra and ra["figs"] else None
                vb = rb["figs"].get(fig) if rb and rb["figs"] else None
                ok &= va is not None and vb is not None
                d = "" if va is None or vb is None or va == vb else f"{vb - va:+.3g}"
                out.append(f"| {bench} | {fig} | {where(k)} | {fmt(va)} | {fmt(vb)} | {d} |")
    return out, ok


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "step":
            out, ok = step(argv[1])
        elif len(argv) in (3, 5) and argv[0] == "moved":
            out, ok = moved(*argv[1:])
        elif len(argv) == 3 and argv[0] == "drawn":
            out, ok = drawn(*argv[1:])
        else:
            raise RecordError("usage: side_by_side.py step ROOT | moved OLD NEW [OLD_LABEL NEW_LABEL]"
                              " | drawn SCH DRAWN")
    except (RecordError, OSError) as exc:
        print(f"side_by_side: {exc}", file=sys.stderr)
        return 1
    print("\n".join(out))
    if not ok:
        print("side_by_side: some figures are missing (written as missing)", file=sys.stderr)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
