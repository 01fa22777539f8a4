#!/usr/bin/env python3
"""reset: the sequencer's Icarus reset test, which fails on any unknown output.

Compiles rtl/sikar_seq.sv with tests/rtl/tb_reset.sv (iverilog -g2012 -Wall) into the run folder
($SIGNOFF_DIR, else build/reset/), runs it with vvp -n (log reset.log there) and prints
  unknowns = N   output bits seen x or z at the test's check points after reset
and the lines of the log that name each unknown (instance.signal[bit], time, phase).
Exits non-zero, printing no figure, when iverilog or vvp fails or the log does not hold exactly
one well-formed "unknowns = N" line and a non-empty count of check points.
  --rtl FILE   the sequencer source to test in place of rtl/sikar_seq.sv
"""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = os.path.join(ROOT, "rtl", "sikar_seq.sv")
TB = os.path.join(ROOT, "tests", "rtl", "tb_reset.sv")
GUARD_S = 600   # a hung tool fails; the test itself is a fixed number of cycles (~12 us)

UNKNOWNS = re.compile(r"^unknowns = (\d+)$")
CANDIDATE = re.compile(r"^\s*unknowns\b")           # any line that tries to say the figure
POINTS = re.compile(r"^check points: (\d+), output bits checked: (\d+)$")
NAMED = re.compile(r"^unknown \S+ ")


class ResetTestError(RuntimeError):
    pass


def parse_log(text):
    """(unknowns, lines naming them) from the test's log; ResetTestError unless the log holds
    exactly one well-formed figure line and a non-zero count of check points."""
    lines = text.splitlines()
    cands = [ln for ln in lines if CANDIDATE.match(ln)]
    if not cands:
        raise ResetTestError("the log has no 'unknowns = N' line (the test did not finish)")
    if len(cands) > 1:
        raise ResetTestError(f"the log has {len(cands)} 'unknowns' lines, not one: "
                             + "; ".join(c.strip() for c in cands))
    m = UNKNOWNS.match(cands[0].strip())
    if not m:
        raise ResetTestError(f"unparsed figure line: {cands[0]!r}")
    n = int(m.group(1))
    pts = [POINTS.match(ln.strip()) for ln in lines]
    pts = [p for p in pts if p]
    if len(pts) != 1 or int(pts[0].group(1)) == 0 or int(pts[0].group(2)) == 0:
        raise ResetTestError("the log does not give one non-zero count of check points")
    named = [ln.strip() for ln in lines if NAMED.match(ln.strip())]
    if len(named) != n:
        raise ResetTestError(f"the log names {len(named)} unknowns, its figure says {n}")
    return n, named


def run(cmd, cwd, what):
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=GUARD_S)
    except FileNotFoundError:
        raise ResetTestError(f"{what}: {cmd[0]} not found")
    except subprocess.TimeoutExpired:
        raise ResetTestError(f"{what}: no end after {GUARD_S} s")
    if p.returncode != 0:
        sys.stderr.write(p.stdout + p.stderr)
        raise ResetTestError(f"{what} exited with {p.returncode}")
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=RTL, help="sequencer source (default rtl/sikar_seq.sv)")
    args = ap.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "reset")
    os.makedirs(folder, exist_ok=True)
    rtl = os.path.abspath(args.rtl)
    for f in (rtl, TB):
        if not os.path.isfile(f):
            raise ResetTestError(f"missing source {f}")
    vvp_file = os.path.join(folder, "tb_reset.vvp")
    if os.path.exists(vvp_file):
        os.remove(vvp_file)
    c = run(["iverilog", "-g2012", "-Wall", "-o", vvp_file, rtl, TB], folder, "iverilog")
    if c.stderr.strip():
        sys.stderr.write(c.stderr)
    if not os.path.isfile(vvp_file):
        raise ResetTestError("iverilog wrote no executable")
    r = run(["vvp", "-n", vvp_file], folder, "vvp")
    text = r.stdout + r.stderr
    with open(os.path.join(folder, "reset.log"), "w") as f:
        f.write(text)
    n, named = parse_log(r.stdout)
    for ln in named:
        print(ln)
    print(f"unknowns = {n}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ResetTestError as e:
        print(f"reset_test: {e}", file=sys.stderr)
        sys.exit(1)
