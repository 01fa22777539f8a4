#!/usr/bin/env python3
"""runcost: the simulation cost of the last sign-off runs, held to the CI budget (design review H5).

Reads every run folder below ROOT (default build/signoff), one folder a configuration:
  ROOT/CONFIG/spec/BENCH/RUN/   the configuration's own runs (RUN: a corner or a sample)
  any other .../spec/BENCH/RUN/ below ROOT/CONFIG/ or ROOT/CONFIG.SOMETHING/: a run of a
                                [[fault]] in a copy of the project, reported apart
A run folder holds run.log with run.log.cmd (a plain deck; run.log is ngspice's output) or
command.log with command.log.cmd (a command bench: a script that writes its decks NAME.sp and
ngspice logs NAME.log in the folder; command.log is the script's own output). The .cmd file is
written at a run's start and the log at its end:
  wall time      = mtime(log) - mtime(log.cmd)
  data rows      = the sum of 'No. of Data Rows : N' (the points each ngspice analysis wrote)
                   over run.log (plain deck) or over the folder's ngspice logs (command bench)
  trim-class run = a run folder with trim.log (the transistor-level trim transient); its own
                   rows are those of trim.log alone
  core-minutes   = sum of wall seconds / 60 (each run is one single-threaded ngspice at a time)
An ngspice log is told by its content (ngspice's banner, its 'Circuit:' and compatibility lines,
or a data-rows line); a NAME.log beside its deck NAME.sp must be one.

Prints each run (sorted by wall time), each configuration's count of runs and trim-class runs,
its largest trim run and its core-minutes, and the total core-minutes. Exits 1, naming the
reason, when no run folder is found, a log or its .cmd is missing, a log is empty, an ngspice
log has no data-rows line or an unparsed one, or a budget is exceeded:
  --max-trim-runs [CONFIG=]N   trim-class runs of a configuration, fault copies included
                               (default sikar=17; N alone: every configuration)
  --max-trim-rows [CONFIG=]N   rows of any trim.log (default 60000 in every configuration)
Repeat an option for several configurations; a named configuration that has no run folder fails.
A budget's miss stands open, printed and not failing, while signoff/pending (--pending) lists its
key (review_h5_runs, review_h5_points); a key listed while its budget is met fails.
"""
import argparse
import os
import re
import sys

PROJECT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
DEFAULT_ROOT = os.path.join(PROJECT, "build", "signoff")
DEFAULT_TRIM_RUNS = ["sikar=17"]     # H5: one trim a corner and a sample, faults on short benches
DEFAULT_TRIM_ROWS = ["60000"]        # H5: tran with TMAX 100 ps wrote 55,673 points at tt

PLAIN, COMMAND = "run.log", "command.log"
TRIM = "trim.log"
ROWS = re.compile(r"^\s*No\. of Data Rows\s*:\s*(\d+)\s*$")
ROWS_ANY = re.compile(r"no\.?\s*of\s*data\s*rows", re.I)           # any line that tries to say it
NGSPICE = re.compile(r"^(\*+\s*ngspice-\d+|Circuit: |Note: No compatibility mode selected!)")
BUDGET = re.compile(r"(?:([^=\s]+)=)?(\d+)")
HEAD_LINES = 60                      # ngspice's banner and 'Circuit:' line come first


class RunCostError(RuntimeError):
    pass


def is_ngspice_log(text):
    """True when the text is ngspice's output: a data-rows line anywhere, or ngspice's banner,
    'Circuit:' or compatibility note among its first lines."""
    lines = text.splitlines()
    if any(ROWS_ANY.search(ln) for ln in lines):
        return True
    return any(NGSPICE.match(ln) for ln in lines[:HEAD_LINES])


def data_rows(text, where):
    """Sum of the data rows of every analysis in one ngspice log; RunCostError when it has no
    data-rows line or one that does not read 'No. of Data Rows : N'."""
    total, seen = 0, 0
    for n, ln in enumerate(text.splitlines(), 1):
        if not ROWS_ANY.search(ln):
            continue
        m = ROWS.match(ln)
        if not m:
            raise RunCostError(f"{where}:{n}: unparsed data-rows line: {ln.strip()!r}")
        total += int(m.group(1))
        seen += 1
    if not seen:
        raise RunCostError(f"{where}: ngspice log with no 'No. of Data Rows' line "
                           "(a run that failed, or one still going)")
    return total


def read_text(path):
    with open(path, errors="replace") as f:
        return f.read()


class Run:
    """One run folder: wall seconds, data rows over its ngspice logs (n_logs of them), and the
    rows of trim.log (None when the run is not trim-class)."""

    def __init__(self, folder, label, config, copy):
        self.folder, self.label, self.config, self.copy = folder, label, config, copy
        names = set(os.listdir(folder))
        kinds = [k for k in (PLAIN, COMMAND) if k in names or k + ".cmd" in names]
        if len(kinds) != 1:
            raise RunCostError(f"{label}: holds both {PLAIN} and {COMMAND}" if kinds
                               else f"{label}: no {PLAIN} or {COMMAND}")
        log = kinds[0]
        self.kind = "deck" if log == PLAIN else "command"
        for f in (log, log + ".cmd"):
            if f not in names:
                raise RunCostError(f"{label}: {f} missing (a run not finished, or lost)")
        log_path = os.path.join(folder, log)
        if os.path.getsize(log_path) == 0:
            raise RunCostError(f"{label}: {log} is empty")
        self.wall_s = os.stat(log_path).st_mtime - os.stat(log_path + ".cmd").st_mtime
        if self.wall_s < 0:
            raise RunCostError(f"{label}: {log} is older than {log}.cmd")
        if self.kind == "deck":
            text = read_text(log_path)
            if not is_ngspice_log(text):
                raise RunCostError(f"{label}: {log} is not an ngspice log")
            logs = {log: text}
        else:
            logs = self._ngspice_logs(names)
        self.rows = sum(data_rows(t, f"{label}/{n}") for n, t in sorted(logs.items()))
        self.n_logs = len(logs)
        self.trim_rows = None
        if TRIM in names:
            if TRIM not in logs:
                raise RunCostError(f"{label}: {TRIM} is not an ngspice log")
            self.trim_rows = data_rows(logs[TRIM], f"{label}/{TRIM}")

    def _ngspice_logs(self, names):
        """The command bench's ngspice logs by content; a NAME.log beside NAME.sp must be one."""
        logs = {}
        for n in sorted(names):
            path = os.path.join(self.folder, n)
            if not n.endswith(".log") or n == COMMAND or not os.path.isfile(path):
                continue
            text = read_text(path)
            has_deck = n[:-4] + ".sp" in names
            if is_ngspice_log(text):
                logs[n] = text
            elif has_deck or n == TRIM:
                what = "empty" if not text.strip() else "not an ngspice log"
                raise RunCostError(f"{self.label}: {n} (the log of {n[:-4]}.sp) is {what}")
        return logs


def find_runs(root):
    """(own, copies, others): run folders below root as (folder, label, config). Own runs are
    CONFIG/spec/BENCH/RUN; a fault copy's are any other .../spec/BENCH/RUN below a configuration's
    folder; others are folders with run logs elsewhere (the sign-off's own logs, such as a fault's
    patch and run logs)."""
    if not os.path.isdir(root):
        raise RunCostError(f"{root}: no such folder")
    own, copies, others = [], [], []
    for folder, dirs, files in os.walk(root):
        dirs.sort()
        if not {PLAIN, COMMAND, PLAIN + ".cmd", COMMAND + ".cmd"} & set(files):
            continue
        label = os.path.relpath(folder, root)
        parts = label.split(os.sep)
        config = parts[0].split(".")[0]
        item = (folder, label, config)
        if len(parts) == 4 and parts[1] == "spec" and "." not in parts[0]:
            own.append(item)
        elif len(parts) >= 4 and parts[-3] == "spec":
            copies.append(item)
        else:
            others.append(item)
    return own, copies, others


def parse_budget(values, option):
    """(budget for every configuration or None, {config: budget}) from N and CONFIG=N values."""
    every, named = None, {}
    for v in values:
        m = BUDGET.fullmatch(v.strip())
        if not m:
            raise RunCostError(f"{option} {v!r}: expected N or CONFIG=N")
        if m.group(1):
            named[m.group(1)] = int(m.group(2))
        else:
            every = int(m.group(2))
    return every, named


def summarise(runs):
    """Per configuration: runs, of them in copies, trim-class runs (copies included), of them in
    copies, the largest trim rows (None without a trim run), core-minutes and those of copies."""
    per = {}
    for r in runs:
        s = per.setdefault(r.config, {"runs": 0, "runs_copy": 0, "trim": 0, "trim_copy": 0,
                                      "max_trim_rows": None, "core_min": 0.0, "core_min_copy": 0.0})
        s["runs"] += 1
        s["core_min"] += r.wall_s / 60.0
        if r.copy:
            s["runs_copy"] += 1
            s["core_min_copy"] += r.wall_s / 60.0
        if r.trim_rows is not None:
            s["trim"] += 1
            s["trim_copy"] += r.copy
            s["max_trim_rows"] = max(s["max_trim_rows"] or 0, r.trim_rows)
    return per


# Keys of signoff/pending under which a budget's miss stands open (design review H5)
PENDING_KEYS = {"--max-trim-runs": "review_h5_runs", "--max-trim-rows": "review_h5_points"}


def pending_keys(path):
    """The keys (first word of each row) of the pending list; a missing file fails."""
    keys = set()
    with open(path) as fh:
        for ln in fh:
            if ln.strip() and not ln.lstrip().startswith("#"):
                keys.add(ln.split()[0])
    return keys


def judge(fails, listed):
    """(open, failures): a budget's misses stand open when the pending list holds its key (and
    fail when it does not); a key listed while its budget is met fails too (a row under which
    nothing fails must be removed)."""
    open_, out = [], []
    for option, key in PENDING_KEYS.items():
        mine = [f for o, f in fails if o == option]
        if key in listed:
            if mine:
                open_ += [f"{f} (open: signoff/pending {key})" for f in mine]
            else:
                out.append(f"signoff/pending lists {key}, but {option} is met: remove the row")
        else:
            out += mine
    out += [f for o, f in fails if o not in PENDING_KEYS]
    return open_, out


def budget_failures(runs, per, trim_runs, trim_rows):
    """(option, reason) pairs, one a budget exceeded or a budget that names a configuration
    with no run (option None: no pending row can stand for that)."""
    fails = []
    for option, (_, named) in (("--max-trim-runs", trim_runs), ("--max-trim-rows", trim_rows)):
        for name in sorted(set(named) - set(per)):
            fails.append((None, f"{option} {name}={named[name]}: no run folder of configuration {name}"))
    every, named = trim_runs
    for config, s in sorted(per.items()):
        limit = named.get(config, every)
        if limit is not None and s["trim"] > limit:
            fails.append(("--max-trim-runs", f"{config}: {s['trim']} trim-class runs ({s['trim_copy']} in "
                          f"fault copies), above the budget of {limit} (--max-trim-runs)"))
    every, named = trim_rows
    for r in runs:
        limit = named.get(r.config, every)
        if r.trim_rows is not None and limit is not None and r.trim_rows > limit:
            fails.append(("--max-trim-rows", f"{r.label}: {TRIM} wrote {r.trim_rows} data rows, above "
                          f"the budget of {limit} (--max-trim-rows)"))
    return fails


def run_lines(runs):
    out = [f"{'wall_s':>8} {'rows':>9} {'trim_rows':>9} {'logs':>4}  folder"]
    for r in sorted(runs, key=lambda r: (r.wall_s, r.label)):
        trim = "-" if r.trim_rows is None else str(r.trim_rows)
        out.append(f"{r.wall_s:8.1f} {r.rows:9d} {trim:>9} {r.n_logs:4d}  {r.label}")
    return out


def report(root, trim_runs=DEFAULT_TRIM_RUNS, trim_rows=DEFAULT_TRIM_ROWS, shown=None):
    """(lines, failures) of the cost report of the run folders below root."""
    budgets = (parse_budget(trim_runs, "--max-trim-runs"), parse_budget(trim_rows, "--max-trim-rows"))
    own, copies, others = find_runs(root)
    shown = shown or root
    if not own and not copies:
        raise RunCostError(f"{shown}: no run folder (CONFIG/spec/BENCH/RUN with {PLAIN} or {COMMAND})")
    runs, errors = [], []
    for items, copy in ((own, False), (copies, True)):
        for folder, label, config in items:
            try:
                runs.append(Run(folder, label, config, copy))
            except (RunCostError, OSError) as e:
                errors.append(str(e))
    lines = [f"== simulation cost of the last sign-off runs under {shown} "
             "(wall s, ngspice data rows, trim.log rows, ngspice logs)"]
    lines += run_lines([r for r in runs if not r.copy])
    lines.append("== runs in fault copies (run folders below a configuration's folder, "
                 "outside CONFIG/spec/BENCH/RUN)")
    fault_runs = [r for r in runs if r.copy]
    lines += run_lines(fault_runs) if fault_runs else [f"none found below {shown}"]
    for config in sorted({c for _, _, c in others}):
        mine = [lb for _, lb, c in others if c == config]
        lines.append(f"note: {config}: {len(mine)} folders with run logs outside spec/BENCH/RUN "
                     f"(the sign-off's own logs, such as a fault's patch and run logs: no bench run, not counted), e.g. {mine[0]}")
    if errors:
        return lines, [(None, e) for e in errors] + [(None, f"{len(errors)} run folders unread: no totals")]
    per = summarise(runs)
    lines.append("== per configuration (core-minutes: wall seconds / 60, one ngspice thread a run)")
    for config, s in sorted(per.items()):
        big = "-" if s["max_trim_rows"] is None else str(s["max_trim_rows"])
        lines.append(f"{config}: {s['runs']} runs ({s['runs_copy']} in fault copies), "
                     f"{s['trim']} trim-class ({s['trim_copy']} in fault copies), "
                     f"largest trim run {big} rows, {s['core_min']:.1f} core-minutes "
                     f"({s['core_min_copy']:.1f} in fault copies)")
    total = sum(s["core_min"] for s in per.values())
    lines.append(f"total: {total:.1f} core-minutes over {len(per)} configurations")
    return lines, budget_failures(runs, per, *budgets)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=None,
                    help="folder holding the configurations' folders (build/signoff)")
    ap.add_argument("--max-trim-runs", action="append", metavar="[CONFIG=]N",
                    help="trim-class runs of a configuration, faults included (sikar=17)")
    ap.add_argument("--max-trim-rows", action="append", metavar="[CONFIG=]N",
                    help="data rows of any trim.log (60000)")
    ap.add_argument("--pending", default=os.path.join(PROJECT, "signoff", "pending"),
                    help="the pending list: a budget's miss stands open under its key there "
                         "(review_h5_runs, review_h5_points)")
    a = ap.parse_args(argv)
    root = a.root or DEFAULT_ROOT
    open_ = []
    try:
        listed = pending_keys(a.pending)
        lines, fails = report(root, a.max_trim_runs or DEFAULT_TRIM_RUNS,
                              a.max_trim_rows or DEFAULT_TRIM_ROWS, shown=a.root or "build/signoff")
        open_, fails = judge(fails, listed)
    except (RunCostError, OSError) as e:
        lines, fails = [], [str(e)]
    if lines:
        print("\n".join(lines), flush=True)
    for f in open_:
        print(f"runcost: over budget, listed: {f}", flush=True)
    for f in fails:
        print(f"runcost: FAIL: {f}", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
