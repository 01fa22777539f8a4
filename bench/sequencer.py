#!/usr/bin/env python3
"""sequencer: the self-checking bench of the sequencer around the real-number model.

Compiles rtl/sikar_seq.sv, model/sikar_model.sv and tests/rtl/tb_seq_model.sv (iverilog -g2012
-Wall) into the run folder ($SIGNOFF_DIR, else build/sequencer/), runs it with vvp -n on the
cases of tests/cases/seq_model.txt (log seq_model.log there) and prints the bench's lines of
failures and of figures a case, then
  failures = N   failed checks (code and flag against the onset, normal-mode Q, load with the
                 clock stopped; a case that cannot be set up counts one)
Exits non-zero, printing no figure, when iverilog or vvp is missing or fails, the model or the
bench stops with $fatal, or the log does not hold exactly one well-formed "failures = N" line,
as many "FAIL" lines as N and a non-zero count of cases run.
  --rtl FILE     the sequencer source to test in place of rtl/sikar_seq.sv
  --cases FILE   the cases in place of tests/cases/seq_model.txt (parameter files in it are
                 paths from the project root unless absolute)
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "sikar_seq.sv")
MODEL = os.path.join(ROOT, "model", "sikar_model.sv")
TB = os.path.join(ROOT, "tests", "rtl", "tb_seq_model.sv")
CASES = os.path.join(ROOT, "tests", "cases", "seq_model.txt")
GUARD_S = 1200  # a hung tool fails; the bench is a fixed count of cases (~70 s for 26 cases)

FAILURES = re.compile(r"^failures = (\d+)$")
CANDIDATE = re.compile(r"^\s*failures\b")        # any line that tries to say the figure
CASES_RUN = re.compile(r"^cases run: (\d+)$")
CASES_CAND = re.compile(r"^\s*cases run\b")
FAIL = re.compile(r"^FAIL \S+: \S")
FATAL = re.compile(r"^\s*(FATAL|ERROR|VVP error)", re.IGNORECASE)


class SequencerBenchError(RuntimeError):
    pass


def parse_log(text):
    """(failures, FAIL lines, case lines) from the bench's log; SequencerBenchError unless the log
    holds exactly one well-formed figure line, one non-zero count of cases run, as many FAIL lines
    as the figure says, and no fatal or error line."""
    lines = text.splitlines()
    fatal = [ln.strip() for ln in lines if FATAL.match(ln)]
    if fatal:
        raise SequencerBenchError("the bench stopped on an error: " + "; ".join(fatal))
    cands = [ln for ln in lines if CANDIDATE.match(ln)]
    if not cands:
        raise SequencerBenchError("the log has no 'failures = N' line (the bench did not finish)")
    if len(cands) > 1:
        raise SequencerBenchError(f"the log has {len(cands)} 'failures' lines, not one: "
                                  + "; ".join(c.strip() for c in cands))
    m = FAILURES.match(cands[0].strip())
    if not m:
        raise SequencerBenchError(f"unparsed figure line: {cands[0]!r}")
    n = int(m.group(1))
    runs = [ln for ln in lines if CASES_CAND.match(ln)]
    if len(runs) != 1:
        raise SequencerBenchError(f"the log has {len(runs)} 'cases run' lines, not one")
    r = CASES_RUN.match(runs[0].strip())
    if not r:
        raise SequencerBenchError(f"unparsed line: {runs[0]!r}")
    if int(r.group(1)) == 0:
        raise SequencerBenchError("the bench ran no case")
    fails = [ln.strip() for ln in lines if FAIL.match(ln.strip())]
    if len(fails) != n:
        raise SequencerBenchError(f"the log has {len(fails)} FAIL lines, its figure says {n}")
    case_lines = [ln.strip() for ln in lines if ln.startswith("case ")]
    return n, fails, case_lines


def run(cmd, cwd, what, log=None):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=GUARD_S)
    except FileNotFoundError:
        raise SequencerBenchError(f"{what}: {cmd[0]} not found")
    except subprocess.TimeoutExpired:
        raise SequencerBenchError(f"{what}: no end after {GUARD_S} s")
    if log:
        with open(log, "w") as f:
            f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        sys.stderr.write(p.stdout + p.stderr)
        raise SequencerBenchError(f"{what} exited with {p.returncode}")
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=RTL, help="sequencer source (default rtl/sikar_seq.sv)")
    ap.add_argument("--cases", default=CASES, help="cases (default tests/cases/seq_model.txt)")
    args = ap.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sequencer")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    rtl = os.path.abspath(args.rtl)
    cases = os.path.abspath(args.cases)
    for f in (rtl, MODEL, TB, cases):
        if not os.path.isfile(f):
            raise SequencerBenchError(f"missing source {f}")
    vvp_file = os.path.join(folder, "tb_seq_model.vvp")
    if os.path.exists(vvp_file):
        os.remove(vvp_file)
    c = run(["iverilog", "-g2012", "-Wall", "-o", vvp_file, rtl, MODEL, TB], folder, "iverilog")
    if c.stderr.strip():
        sys.stderr.write(c.stderr)
    if not os.path.isfile(vvp_file):
        raise SequencerBenchError("iverilog wrote no executable")
    r = run(["vvp", "-n", vvp_file, f"+cases={cases}", f"+root={ROOT}"], folder, "vvp",
            log=os.path.join(folder, "seq_model.log"))
    text = r.stdout + r.stderr
    n, fails, case_lines = parse_log(text)
    for ln in fails + case_lines:
        print(ln)
    print(f"failures = {n}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SequencerBenchError as e:
        print(f"sequencer: {e}", file=sys.stderr)
        sys.exit(1)
