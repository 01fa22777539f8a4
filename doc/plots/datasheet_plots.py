#!/usr/bin/env python3
"""Draws the datasheet's curves (doc/img/*.png) from the data files of the last record runs.

Usage: python3 doc/plots/datasheet_plots.py [--root build] [--out doc/img]
  s21_vs_code_tt.png        the model's S21 at every code 0..31, tt, normal mode (make model-records)
  s21_trimmed_corners.png   the transistors' S21 after the trim at four corners (make datasheet)
  trim_waveform_tt.png      one trim at tt: code, detector outputs, comparator (make datasheet)
  model_temperature.png     the model's loss and bandwidth over temperature after the 27 °C trim
  stability_corners.png     mu and the stable |Gamma| against frequency after the trim, four corners
                            (the same runs as s21_trimmed_corners)
  temperature_x.png         x, the loss and the stable region against temperature at ss / tt / ff,
                            this design against the one before it (doc/records/spread.md and
                            spread_before.md, make spread-record)
A plot whose data file is missing or garbled is not drawn; the script names it and exits 1.
"""
import argparse
import datetime
import os
import re
import sys

import numpy as np
from PIL import Image
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import meas  # noqa: E402  (the benches' wrdata reader and the stability measurements)
import trimlib  # noqa: E402  (the two-port files' reader)
TEMPS = (-40, -20, 0, 27, 50, 75, 105)
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_cold")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class DataError(RuntimeError):
    """A data file missing or garbled."""


def run_dir(root, record, bench, corner):
    """The folder of a record run's bench files."""
    return os.path.join(root, "records", record, f"{bench}.{corner}", "spec", bench, corner)


def table(path, ncol):
    """A numeric text table (bench/meas.py's wrdata reader) of ncol columns, every value finite."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    try:
        d = meas.read_wrdata(path)
    except meas.MeasureError as e:
        raise DataError(f"garbled {e}") from None
    if d.shape[0] < 2 or d.shape[1] != ncol:
        raise DataError(f"garbled {path}: {d.shape[0]} rows of {d.shape[1]} columns, {ncol} expected")
    if not np.all(np.isfinite(d)):
        raise DataError(f"garbled {path}: a value not finite in row {np.argwhere(~np.isfinite(d))[0][0] + 1}")
    return d


def figures(path, names):
    """The named figures of a command.log (lines "name = value")."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    with open(path) as fh:
        figs = dict(m.groups() for m in map(FIGURE.match, fh) if m)
    try:
        return {n: float(figs[n]) for n in names}
    except (KeyError, ValueError) as e:  # a figure missing, or not a number
        raise DataError(f"garbled {path}: figure missing or not a number: {e}") from None


def netlists(run):
    """What the run simulated (trimlib.cells_simulated)."""
    try:
        return trimlib.cells_simulated(run)
    except trimlib.BenchError as e:
        raise DataError(str(e)) from None


def source(kind, record, runs, path):
    day = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).date()
    return f"source: {kind}; record {record} ({runs}), {day}"


def finish(fig, axs, title, caption, png):
    for a in axs:
        a.grid(alpha=0.4)
    axs[0].set_title(f"{title}\n{caption}", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)
    Image.open(png).convert("RGB").quantize(256).save(png, optimize=True)  # 256 colours: small files
    print(f"wrote {png} ({os.path.getsize(png) / 1024:.0f} kB)")


def s21_vs_code(root, png):
    d = run_dir(root, "model", "model_codes", "tt")
    data = table(os.path.join(d, "s21_codes.txt"), 3)
    codes = np.unique(data[:, 0]).astype(int)
    if list(codes) != list(range(32)) or data.shape[0] != 32 * 601:
        raise DataError(f"garbled {d}/s21_codes.txt: not 601 points at each code 0..31")
    try:
        trim = int(figures(os.path.join(d, "command.log"), ["code"])["code"])
        if trim not in codes:
            raise DataError(f"garbled {d}/command.log: code = {trim}")
    except DataError as e:
        trim = None
        print(f"note: trimmed code not known ({e}); drawn without it")
    fig, ax = plt.subplots(figsize=(8, 5))
    cmap = plt.get_cmap("viridis")
    band = (data[:, 1] >= 4e9) & (data[:, 1] <= 8e9)
    for c in codes:
        s = data[band & (data[:, 0] == c)]
        ax.plot(s[:, 1] / 1e9, s[:, 2], lw=0.7, color=cmap(c / 31))
    if trim is not None:
        s = data[band & (data[:, 0] == trim)]
        ax.plot(s[:, 1] / 1e9, s[:, 2], lw=2.2, color="crimson", label=f"trimmed code {trim}")
    ax.plot([], [], lw=0.7, color=cmap(0.5), label="codes 0 to 31 (colour bar)")
    sm = plt.cm.ScalarMappable(cmap=cmap, norm=plt.Normalize(0, 31))
    fig.colorbar(sm, ax=ax, label="DAC code", ticks=range(0, 32, 4))
    ax.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(4, 8))
    ax.legend(loc="upper left", fontsize=8)
    finish(fig, [ax], "S21 against the DAC code, tt, normal mode",
           source("model", "model", "model_codes.tt", os.path.join(d, "s21_codes.txt")), png)


def s21_trimmed(root, png):
    paths = [os.path.join(run_dir(root, "datasheet", "trimmed_wave" if c == "tt" else "trimmed", c),
                          "s21.txt") for c in CORNERS]
    curves = [(c, table(p, 2)) for c, p in zip(CORNERS, paths)]
    fig, ax = plt.subplots(figsize=(8, 5))
    ax.axvspan(5.7, 6.3, color="0.6", alpha=0.15, lw=0, label="specified centre 5.7 to 6.3 GHz")
    ax.axhline(-5, color="0.5", ls="--", lw=0.8, label="-5 dB (insertion loss at most 5 dB)")
    for c, s in curves:
        ax.plot(s[:, 0] / 1e9, s[:, 1], lw=1.3, label=c)
    ax.set(xlabel="frequency (GHz)", ylabel="S21 (dB)", xlim=(3, 9))
    ax.legend(loc="lower center", fontsize=8)
    finish(fig, [ax], "S21 after the trim (27 °C, 1.2 V), measured at each corner",
           source(netlists(os.path.dirname(paths[0])), "datasheet", "trimmed_wave.tt, trimmed.*", paths[0]), png)


def trim_waveform(root, png, t0_ns=550.0):
    path = os.path.join(run_dir(root, "datasheet", "trimmed_wave", "tt"), "trim_wave.txt")
    w = table(path, 14)
    w = w[w[:, 0] >= t0_ns * 1e-9]
    if (w.shape[0] < 2 or np.any(w[:, 0::2] != w[:, :1]) or np.any(np.diff(w[:, 0]) < 0)
            or np.ptp(w[:, 9]) <= 0):
        raise DataError(f"garbled {path}: after {t0_ns:g} ns no common, non-decreasing time (ngspice repeats a time point at breakpoints), or no strobe")
    t = w[:, 0] * 1e9
    code, outp, outn, cmp_, strobe = w[:, 1], w[:, 3], w[:, 5], w[:, 7], w[:, 9]
    hi = strobe > 0.5 * strobe.max()
    edges = t[1:][hi[1:] & ~hi[:-1]]
    k = max(1, t.size // 4000)  # a decimated copy for drawing; edges from the full run
    fig, axs = plt.subplots(3, 1, sharex=True, figsize=(8, 5), gridspec_kw={"height_ratios": (1, 1.4, 1)})
    axs[0].plot(t[::k], code[::k], color="C0", label="DAC code")
    axs[0].set(ylabel="code", ylim=(-1, 32), yticks=(0, 8, 16, 24, 31))
    axs[1].plot(t[::k], outp[::k], color="C1", label="outp")
    axs[1].plot(t[::k], outn[::k], color="C2", label="outn")
    for i, e in enumerate(edges):
        axs[1].axvline(e, color="0.5", lw=0.6, ls=":", label="strobe" if i == 0 else None)
    axs[1].set(ylabel="detector (V)")
    axs[2].plot(t[::k], cmp_[::k], color="C3", label="cmp")
    axs[2].set(ylabel="cmp (V)", xlabel="time (ns)", xlim=(t[0], t[-1]))
    for a in axs:
        a.legend(loc="upper left", fontsize=7, ncol=3)
    finish(fig, axs, "One trim at tt by the sequencer: code, detector outputs, comparator",
           source(netlists(os.path.dirname(path)), "datasheet", "trimmed_wave.tt", path), png)


def model_temperature(root, png):
    corners = ("tt", "slow_hot", "fast_cold")
    labs = [f"m{-t}" if t < 0 else str(t) for t in TEMPS]
    data = {}
    for c in corners:
        log = os.path.join(run_dir(root, "model", "model_temps", c), "command.log")
        f = figures(log, [f"il_t{lab}_db" for lab in labs] + [f"bw_t{lab}_ghz" for lab in labs])
        data[c] = ([f[f"il_t{lab}_db"] for lab in labs], [f[f"bw_t{lab}_ghz"] for lab in labs])
    fig, axs = plt.subplots(2, 1, sharex=True, figsize=(8, 5))
    axs[0].axhline(5, color="0.5", ls="--", lw=0.8, label="limit 5 dB")
    axs[1].axhspan(0.8, 1.6, color="0.6", alpha=0.15, lw=0, label="specified 0.8 to 1.6 GHz")
    for c in corners:
        for a, y in zip(axs, data[c]):
            a.plot(TEMPS, y, "o-", ms=3, label=c)
    for a in axs:
        a.axvline(27, color="0.3", lw=0.8, ls=":", label="trim at 27 °C")
        a.legend(loc="best", fontsize=7, ncol=3)
    axs[0].set(ylabel="insertion loss (dB)")
    axs[1].set(ylabel="3 dB bandwidth (GHz)", xlabel="temperature (°C)", xlim=(-45, 110))
    finish(fig, axs, "Insertion loss and bandwidth over temperature after the trim at 27 °C, 1.2 V",
           source("model", "model", "model_temps.*", log), png)


def temperature_table(path):
    """The spread record's table against temperature (tools/spread_record.py): {process:
    {quantity: [values at -40, 27, 105 C]}} for x, the insertion loss and stable_gamma, and the
    record's first lines (what was simulated)."""
    if not os.path.isfile(path):
        raise DataError(f"missing {path}")
    with open(path) as fh:
        text = fh.read()
    if "## Against temperature" not in text:
        raise DataError(f"garbled {path}: no table against temperature")
    sec = text.split("## Against temperature", 1)[1].split("\n## ", 1)[0]
    out = {}
    for ln in sec.splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != 5 or not re.match(r"^(ss|tt|ff), ", cells[0]):
            continue
        try:
            vals = [float(v) for v in cells[2:]]
        except ValueError:
            raise DataError(f"garbled {path}: {ln.strip()}") from None
        out.setdefault(cells[0].split(",")[0], {})[cells[1]] = vals
    for proc in ("ss", "tt", "ff"):
        for q in ("x", "insertion loss dB", "stable_gamma"):
            if q not in out.get(proc, {}):
                raise DataError(f"garbled {path}: no {q} row for {proc}")
    return out, text.split("\n\n", 2)[1]


def temperature(root, png):
    """x, the loss and the stable region against temperature at ss / tt / ff, the design against
    the one before it (doc/records/spread.md and spread_before.md, make spread-record)."""
    recs = os.path.join(ROOT, "doc", "records")
    after, head = temperature_table(os.path.join(recs, "spread.md"))
    before, head_b = temperature_table(os.path.join(recs, "spread_before.md"))
    m = re.search(r"These runs are of the design of commit ([0-9a-f]+)",
                  open(os.path.join(recs, "spread_before.md")).read())
    if not m:
        raise DataError("garbled doc/records/spread_before.md: it does not name its design")
    net = re.search(r"^Netlists: (transistors[^(;]*)", open(os.path.join(recs, "spread.md")).read(), re.M)
    if not net:
        raise DataError("garbled doc/records/spread.md: it does not name its netlists")
    temps = (-40, 27, 105)
    fig, axs = plt.subplots(3, 1, sharex=True, figsize=(8, 7))
    rows = (("x", "x = -Re Y / G_L"), ("insertion loss dB", "insertion loss (dB)"),
            ("stable_gamma", "stable |Gamma| at both ports"))
    axs[1].axhline(3.3, color="0.5", ls="--", lw=0.8, label="goal 3.3 dB")
    axs[2].axhline(0.85, color="0.5", ls="--", lw=0.8, label="goal 0.85")
    for k, (proc, vdd) in enumerate((("ss", "1.08 V"), ("tt", "1.2 V"), ("ff", "1.32 V"))):
        for a, (q, lab) in zip(axs, rows):
            a.plot(temps, after[proc][q], "o-", color=f"C{k}", ms=4, label=f"{proc}, {vdd}")
            a.plot(temps, before[proc][q], "s--", color=f"C{k}", ms=3, lw=0.9, alpha=0.7,
                   label=f"{proc}, before" if q == "x" else None)
            a.set(ylabel=lab)
    for a in axs:
        a.axvline(27, color="0.3", lw=0.8, ls=":")
        a.legend(loc="best", fontsize=7, ncol=3)
    axs[2].set(xlabel="temperature (°C), trim at 27 °C and 1.2 V", xlim=(-50, 115))
    finish(fig, axs, "After the one trim: x, the loss and the stable region against temperature",
           f"source: {net.group(1).strip()}; records spread (solid) and spread_before "
           f"(design of {m.group(1)}, dashed)", png)


def stability(root, png):
    curves = []
    for c in CORNERS:
        d = run_dir(root, "datasheet", "trimmed_wave" if c == "tt" else "trimmed", c)
        try:
            f, s = trimlib.two_port_read(d, "sp")
            mu = meas.mu_edwards_sinsky(s)
            g, _, _ = meas.structured_gain(s)
        except (OSError, trimlib.BenchError, meas.MeasureError) as e:
            raise DataError(f"missing or garbled two-port files in {d}: {e}") from None
        curves.append((c, f / 1e9, mu, 1 / g))
    fig, axs = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5))
    axs[0].axhline(1, color="0.5", ls="--", lw=0.8, label="mu = 1: stable with any passive terminations")
    axs[1].axhline(0.8, color="0.5", ls="--", lw=0.8, label="|Gamma| 0.8 (VSWR 9:1) at both ports")
    for c, f, mu, r in curves:
        axs[0].plot(f, mu, lw=1.2, label=c)
        axs[1].plot(f, np.minimum(r, 1.5), lw=1.2, label=f"{c}: {r.min():.3f} at {f[np.argmin(r)]:.2f} GHz")
    axs[0].set(ylabel="Edwards-Sinsky mu", ylim=(-1, 3))
    axs[1].set(ylabel="stable |Gamma| at both ports", xlabel="frequency (GHz)", xlim=(1, 14), ylim=(0.5, 1.5))
    axs[0].legend(loc="upper left", fontsize=7, ncol=3)
    axs[1].legend(loc="upper left", fontsize=7, ncol=2)
    finish(fig, axs, "Stability with other terminations after the trim (27 °C, 1.2 V), at each corner",
           source(netlists(run_dir(root, "datasheet", "trimmed_wave", "tt")), "datasheet",
                  "trimmed_wave.tt, trimmed.*",
                  os.path.join(run_dir(root, "datasheet", "trimmed_wave", "tt"), "sp_fwd.txt")), png)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=os.path.join(ROOT, "build"), help="build folder (build)")
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "img"), help="PNG folder (doc/img)")
    args = ap.parse_args()
    os.makedirs(args.out, exist_ok=True)
    failed = 0
    for name, plot in (("s21_vs_code_tt", s21_vs_code), ("s21_trimmed_corners", s21_trimmed),
                       ("trim_waveform_tt", trim_waveform), ("model_temperature", model_temperature),
                       ("stability_corners", stability), ("temperature_x", temperature)):
        try:
            plot(args.root, os.path.join(args.out, name + ".png"))
        except DataError as e:
            print(f"{name}.png not drawn: {e}", file=sys.stderr)
            failed += 1
    print(f"datasheet_plots: {6 - failed} of 6 plots drawn", file=sys.stderr if failed else sys.stdout)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
