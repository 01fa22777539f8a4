#!/usr/bin/env python3
"""flow: sikar_seq through the stock ORFS flow (flow/config.mk), judged at the slow and fast corners.

Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk finish` in $SIGNOFF_DIR (else
build/flow/), every ORFS output under it (WORK_HOME), on 2 cores, after emptying the folders of an
earlier run. Then reads the flow's own reports and prints, one a line, "name = number":
  violations       routing DRC violations (5_route_drc.rpt, equal to the router's metric)
                   + antenna-violating nets (detailed route's check_antennas metric)
                   + unrouted signal nets in 6_final.odb
  setup_slack_ns, hold_slack_ns and per corner setup_slack_slow_ns ... hold_slack_fast_ns:
                   OpenROAD's timer on 6_final.odb and 6_final.spef, one corner loaded a run,
                   with flow/sikar_seq.sdc (its 5 % derate); worst of the two corners
  cells, area_um2, core_area_um2   standard cells other than fillers, their area, the core (6_report.json)
A failed step, a missing report or metric, or an unparsed line: the reason on stderr, exit 1.
"""
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIB = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
SUB = os.path.join("ihp-sg13g2", "sikar_seq", "base")   # PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT
FLOW_GUARD_S = 35 * 60   # a hung flow fails; it takes about 2 minutes
STA_GUARD_S = 10 * 60

NUM = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
WORST = re.compile(r"^worst slack (max|min) " + NUM + r"$")
UNROUTED = re.compile(r"^unrouted nets (\d+)$")

# One corner loaded: its Liberty, the routed block, the SDC, then the extracted parasitics.
STA_TCL = """read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set n 0
foreach net [[ord::get_db_block] getNets] {{
  if {{[$net getSigType] ne "SIGNAL"}} continue
  if {{[llength [$net getITerms]] + [llength [$net getBTerms]] < 2}} continue
  if {{[$net getWire] eq "NULL"}} {{ incr n }}
}}
puts "unrouted nets $n"
"""


class FlowError(RuntimeError):
    pass


def worst_slacks(text):
    """{'max': setup ns, 'min': hold ns} from OpenSTA's report_worst_slack lines; exactly one each."""
    found = {}
    for line in text.splitlines():
        if line.startswith("worst slack"):
            m = WORST.match(line.strip())
            if not m:
                raise FlowError(f"unparsed slack line: {line!r}")
            if m.group(1) in found:
                raise FlowError(f"two 'worst slack {m.group(1)}' lines")
            found[m.group(1)] = float(m.group(2))
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line (no constrained path, or the timer failed)")
    return found


def unrouted_nets(text):
    counts = [int(m.group(1)) for m in map(UNROUTED.match, text.splitlines()) if m]
    if len(counts) != 1:
        raise FlowError("no single 'unrouted nets N' line in the timer's log")
    return counts[0]


def drc_count(text):
    """Violations in the detailed router's DRC report: one 'violation type:' line each; an empty
    report is a clean route, any other text without one is unparsed."""
    n = len(re.findall(r"^\s*violation type:", text, re.M))
    if n == 0 and text.strip():
        raise FlowError("the DRC report holds text but no 'violation type:' entry")
    return n


def metric(metrics, key, integer=False):
    if key not in metrics:
        raise FlowError(f"metric {key} missing")
    v = metrics[key]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or (integer and v != int(v)) or v < 0:
        raise FlowError(f"metric {key} is not a count or size: {v!r}")
    return int(v) if integer else float(v)


def worst_of(per_corner):
    """Worst setup and hold over the corners, from {corner: {'max': s, 'min': h}}."""
    if not per_corner:
        raise FlowError("no corner timed")
    return (min(s["max"] for s in per_corner.values()), min(s["min"] for s in per_corner.values()))


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path) as f:
        return f.read()


def run_flow(work):
    makefile = os.path.join(FLOW_HOME, "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"no ORFS Makefile at {makefile}")
    for d in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, d), ignore_errors=True)
    env = dict(os.environ, WORK_HOME=work, FLOW_VARIANT="base", NUM_CORES="2", TMPDIR="/tmp")
    cmd = ["make", "-f", makefile, "DESIGN_CONFIG=" + os.path.join(ROOT, "flow", "config.mk"), "finish"]
    with open(os.path.join(work, "flow.log"), "w") as log:
        try:
            rc = subprocess.run(cmd, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT,
                                timeout=FLOW_GUARD_S).returncode
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_GUARD_S} s")
    if rc != 0:
        tail = read(os.path.join(work, "flow.log")).splitlines()[-15:]
        raise FlowError(f"the flow failed (make exit {rc}); flow.log ends:\n" + "\n".join(tail))


def time_corner(work, corner):
    res = os.path.join(work, "results", SUB)
    tcl = os.path.join(work, f"sta_{corner}.tcl")
    with open(tcl, "w") as f:
        f.write(STA_TCL.format(lib=os.path.join(LIB, CORNERS[corner]), odb=os.path.join(res, "6_final.odb"),
                               sdc=os.path.join(ROOT, "flow", "sikar_seq.sdc"),
                               spef=os.path.join(res, "6_final.spef")))
    for need in ("6_final.odb", "6_final.spef"):
        if not os.path.isfile(os.path.join(res, need)):
            raise FlowError(f"missing {os.path.join(res, need)}")
    try:
        p = subprocess.run(["openroad", "-no_init", "-exit", tcl], cwd=work, capture_output=True,
                           text=True, timeout=STA_GUARD_S, env=dict(os.environ, TMPDIR="/tmp"))
    except (OSError, subprocess.TimeoutExpired) as e:
        raise FlowError(f"openroad at the {corner} corner: {e}")
    with open(os.path.join(work, f"sta_{corner}.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"^\[ERROR", p.stdout + p.stderr, re.M):
        raise FlowError(f"openroad at the {corner} corner failed (exit {p.returncode}); see sta_{corner}.log")
    return worst_slacks(p.stdout), unrouted_nets(p.stdout)


def figures(work):
    logs, reps = os.path.join(work, "logs", SUB), os.path.join(work, "reports", SUB)
    route = json.loads(read(os.path.join(logs, "5_2_route.json")))
    final = json.loads(read(os.path.join(logs, "6_report.json")))
    drc = drc_count(read(os.path.join(reps, "5_route_drc.rpt")))
    if drc != metric(route, "detailedroute__route__drc_errors", True):
        raise FlowError("the DRC report and the router's metric disagree")
    antenna = metric(route, "detailedroute__antenna__violating__nets", True)
    per, unrouted = {}, None
    for corner in CORNERS:
        per[corner], unrouted = time_corner(work, corner)
    setup, hold = worst_of(per)
    out = {"violations": drc + antenna + unrouted, "setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner, s in per.items():
        out[f"setup_slack_{corner}_ns"] = s["max"]
        out[f"hold_slack_{corner}_ns"] = s["min"]
    out["cells"] = metric(final, "finish__design__instance__count__stdcell", True)
    out["area_um2"] = metric(final, "finish__design__instance__area__stdcell")
    out["core_area_um2"] = metric(final, "finish__design__core__area")
    for key in ("cells", "area_um2", "core_area_um2"):
        if out[key] <= 0:
            raise FlowError(f"{key} reads {out[key]}")
    return out


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    os.makedirs(work, exist_ok=True)
    t0 = time.time()
    try:
        run_flow(work)
        out = figures(work)
    except FlowError as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow: done in {time.time() - t0:.0f} s, in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
