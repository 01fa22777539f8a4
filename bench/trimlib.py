"""Shared parts of Sikar's command benches (trimmed, whole, compression and the design benches
onset, det_onset, noise): they trim the filter with its own sequencer at the trim supply and
temperature, then hold the code through tie cells and measure.

The sign-off tool gives each run a header (models, corner, seed) and the listed cells'
netlists; the benches write their decks around them in $SIGNOFF_DIR and run ngspice there.
A trim and its measurement are the same die: both decks expand the identical core first
(`xdut`), from the same header and seed, and both print the drawn mismatch parameters of
probe devices in the core; a bench fails unless they agree.
"""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
import meas  # noqa: E402
import meas_nf_tone as MX  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# Timing of the trim run (ns): supply ramp, reset, test mode (after the bias has settled from
# power-up: the reference and the tail gate lines take ~0.5 us), end of the run.
T_RAMP, T_RST, T_TEST, T_TRIM_END = 20, 60, 600, 1760
CLK_NS = 20.0
# Step limit of the trim run's transient (ps). The truncation-error control sets the step while
# the resonators ring (5 to 6 ps for a 6 GHz limit cycle, whatever the limit: XSPICE holds trtol
# at 1); the limit only caps the step in the quiet phases: bias settling, quench, decayed trials.
# The StrongARM's decision is the exception: its regeneration from a few mV passes the truncation
# test at steps of 250 ps, and one sample then read a trial at -6.3 mV as oscillating. So a step
# guard puts breakpoints every GUARD_STEP_PS for GUARD_NS from each strobe's start (the edge
# comes 1.2 ns later, the decision within about 2 ns of it): after each breakpoint ngspice starts
# again at a tenth of the spacing and at most doubles its step, so the step stays at 26 ps or
# less there (median 8.5 ps at tt), four to six points a breakpoint. Chosen against runs at 20 ps
# throughout at tt, slow_hot, fast_cold and 8 mismatch samples (design notes W9).
TRIM_TMAX_PS = 500
GUARD_STEP_PS, GUARD_NS = 50, 5
# The strobes of a search (bench/tester.spice clock, rtl/sikar_seq.sv): test_en is taken at the
# first clock edge after T_TEST (10 ns later), the idle step lasts 8 cycles and each trial's
# strobe starts its 8th cycle: the strobes start at T_TEST + 310 ns + k x 160 ns, k = 0 ... 5
# (five trials and the code-0 trial).
STROBES_NS = tuple(T_TEST + 10 + 300 + 160 * k for k in range(6))
# The trials of a trim run read from its waveform (bench/meas.py strobe_trials): the held level
# 1 ns before each strobe edge, the comparator 15 ns after it (the sequencer samples it at the
# end of the strobe's 20 ns cycle).
HELD_BEFORE_NS, CMP_AFTER_NS = 1.0, 15.0

# Devices whose drawn mismatch parameters show that two decks expand the same die, in the
# reference, the kick switch, a detector follower and the comparator input: (instance path of
# the block, its cell, device model, gate net, the drain and source nets). Every leaf is drawn
# and its extracted devices are renamed (and parallel fingers merged), so each probe is found
# by its nets in the cell's netlist as supplied (find_device), schematic or extracted alike.
PROBES = [
    ("xdut.xcore.xbias.xref", "cgm_ref", "sg13_lv_nmos", "n1", {"n1", "vss"}),   # M1, the diode
    ("xdut.xcore.xkick", "kick", "sg13_lv_nmos", "en", {"a1", "sk"}),           # the switch
    ("xdut.xcore.xdet", "peak_det", "sg13_lv_nmos", "ga", {"vdd", "h"}),         # follower XMF1
    ("xdut.xcore.xcmp", "strongarm", "sg13_lv_pmos", "inp", {"p1", "tail"}),     # input XM1
]


class BenchError(RuntimeError):
    pass


def env(name):
    v = os.environ.get(name)
    if v is None or v == "":
        raise BenchError(f"${name} is not set: run this bench through the sign-off tool")
    return v


def cell_files():
    """Names of the leaf cells whose netlists the sign-off tool supplies."""
    names = set()
    with open(env("SIGNOFF_NETLIST")) as fh:
        for line in fh:
            m = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if m:
                names.add(m.group(1).lower())
    return names


def inline(path, cells, seen=None):
    """Text of a composition file with its .include lines inlined, leaving out the files of
    listed cells (the sign-off tool supplies those, schematic or extracted)."""
    seen = seen if seen is not None else set()
    path = os.path.abspath(path)
    if path in seen:
        return ""
    seen.add(path)
    out = []
    with open(path) as fh:
        for line in fh:
            m = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
            if m:
                inc = os.path.join(os.path.dirname(path), m.group(1))
                stem = os.path.splitext(os.path.basename(inc))[0].lower()
                if stem in cells:
                    out.append(f"* {m.group(1)}: supplied by the sign-off netlist\n")
                    continue
                out.append(inline(inc, cells, seen))
            else:
                out.append(line)
    return "".join(out)


def spiceinit(folder):
    """ngspice start-up file for the run folder: the kit's compiled device models, one thread."""
    pdk = os.path.join(env("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        p = os.path.join(pdk, f)
        if not os.path.exists(p):
            raise BenchError(f"missing {p}")
        lines.append(f"osdi {p}")
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")


def run_ngspice(folder, name, text):
    """Write and run one deck; return its figures and log. Any ngspice error fails. The run has
    no time-out of its own: the sign-off tool's bench limit (minutes) ends a run that hangs."""
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as fh:
        fh.write(text)
    p = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(folder, name + ".log"), "w") as fh:
        fh.write(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|failed|no such vector|timestep too small|aborted|unable to open|mismatched", ln, re.I)
           and "gmin stepping" not in ln and "source stepping" not in ln]
    if p.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {p.returncode}): " + "; ".join(bad[:5]))
    figs = {}
    for ln in log.splitlines():
        m = FIGURE.match(ln)
        if m:
            figs[m.group(1).lower()] = float(m.group(2))
    return figs, log


def header(temp_c=None):
    """The corner's header; at another temperature the .temp line is replaced (the trim runs
    at the trim temperature with the corner's process, models and seed)."""
    with open(env("SIGNOFF_HEADER")) as fh:
        text = fh.read()
    if temp_c is not None:
        text, n = re.subn(r"^\.temp\s+\S+", f".temp {temp_c:g}", text, flags=re.M)
        if n != 1:
            raise BenchError("the header has no single .temp line")
    return text


# Record runs (make targets, not sign-off rows) change the set-up around the die:
#   --trim-ports 50|open1|open  port terminations during the trim (design review R4): both 50 ohm,
#                               port 1 open, both open; the measurement is always at 50 ohm
#   --line-tc X                 the resonators' loss temperature coefficient, 1/K (review R6)
#   --line-law flat|sqrtf|constq  the resonators' loss law (line-loss record, review H6): the
#                               design's fixture (series R' constant, Q proportional to f), R'
#                               growing as sqrt(f) (skin effect) or as f (constant Q), each with
#                               Q = 3.4 at 6.53 GHz (fixture/resonator_LAW.spice in place of
#                               fixture/resonator.spice)
#   --wave                      the trim run also writes its waveform (trim_wave.txt: code,
#                               detector outputs, comparator, strobe, a2) for the datasheet
#   --trim-tmax PS              the trim run's step limit in ps in place of TRIM_TMAX_PS
#   --meas-tmax PS              the measurement run's step limit in ps in place of the bench's
#                               own (the step-limit record compares the former limits with these)
RECORD = {"trim_ports": "50", "line_tc": None, "line_law": "flat", "wave": False, "trim_tmax_ps": None,
          "meas_tmax_ps": None, "port_absorber": False}
# The port absorber of design notes T5 (attempt 3 at mu >= 1, a record, not the design): a series
# cap_cmim (11.5 um square, ~230 fF) into rppd (49.9 ohm) to ground at each port, in the trim run
# and the measurement alike
PORT_ABSORBER = """* port absorber (record option --port-absorber; design notes T5)
xabc1 p1 pab1 cap_cmim w=11.5u l=11.5u
xabr1 pab1 0 0 rppd w=4u l=0.5u
xabc2 p2 pab2 cap_cmim w=11.5u l=11.5u
xabr2 pab2 0 0 rppd w=4u l=0.5u
"""
LINE_LAWS = ("flat", "sqrtf", "constq")
TMAX_OPTIONS = {"--trim-tmax": "trim_tmax_ps", "--meas-tmax": "meas_tmax_ps"}


def parse_record_args(argv):
    """Reads the record options; anything else on the command line is an error."""
    args = list(argv)
    while args:
        key = args.pop(0)
        if key == "--wave":
            RECORD["wave"] = True
            continue
        if key == "--port-absorber":
            RECORD["port_absorber"] = True
            continue
        if key not in ("--trim-ports", "--line-tc", "--line-law", *TMAX_OPTIONS) or not args:
            raise BenchError(f"unknown or incomplete option {key!r}")
        val = args.pop(0)
        if key in TMAX_OPTIONS:
            try:
                ps = float(val)
            except ValueError as exc:
                raise BenchError(f"{key} takes a number of ps, not {val!r}") from exc
            if not ps > 0:
                raise BenchError(f"{key} must be positive, not {val!r}")
            RECORD[TMAX_OPTIONS[key]] = ps
        elif key == "--trim-ports":
            if val not in ("50", "open1", "open"):
                raise BenchError(f"--trim-ports takes 50, open1 or open, not {val!r}")
            RECORD["trim_ports"] = val
        elif key == "--line-law":
            if val not in LINE_LAWS:
                raise BenchError(f"--line-law takes {', '.join(LINE_LAWS)}, not {val!r}")
            RECORD["line_law"] = val
        else:
            try:
                RECORD["line_tc"] = float(val)
            except ValueError as exc:
                raise BenchError(f"--line-tc takes a number, not {val!r}") from exc


def core_text():
    """The filter's netlist: listed cells from the sign-off tool, composition files inlined."""
    cells = cell_files()
    with open(env("SIGNOFF_NETLIST")) as fh:
        net = fh.read()
    fixture = inline(os.path.join(ROOT, "design", "sikar.spice"), cells)
    if RECORD["line_law"] != "flat":
        fixture = swap_line_law(fixture, RECORD["line_law"], cells)
    if RECORD["line_tc"] is not None:
        fixture, n = re.subn(r"(\.subckt resonator .*?)tc=[0-9.eE+-]+", rf"\g<1>tc={RECORD['line_tc']:g}",
                             fixture, flags=re.I)
        if n != 1:
            raise BenchError("the resonator's tc parameter was not found")
    extra = PORT_ABSORBER if RECORD["port_absorber"] else ""
    return net + "\n" + fixture + inline(os.path.join(ROOT, "fixture", "port50.spice"), cells) + extra


def swap_line_law(text, law, cells):
    """The composition's text with the design's line (fixture/resonator.spice, inlined once)
    replaced by the line of another loss law (fixture/resonator_LAW.spice)."""
    flat = inline(os.path.join(ROOT, "fixture", "resonator.spice"), cells)
    other = inline(os.path.join(ROOT, "fixture", f"resonator_{law}.spice"), cells)
    if text.count(flat) != 1:
        raise BenchError(f"fixture/resonator.spice is not inlined once: the {law} line cannot replace it")
    if not re.search(r"^\.subckt resonator a b vdd vss ", other, flags=re.I | re.M):
        raise BenchError(f"fixture/resonator_{law}.spice defines no resonator with the fixture's ports")
    return text.replace(flat, other)


def subckt_body(text, cell):
    """The lines of `.subckt CELL` in a netlist text (BenchError when it is not there once)."""
    m = re.findall(rf"^\s*\.subckt\s+{re.escape(cell)}\s.*?^\s*\.ends\b", text, re.I | re.M | re.S)
    if len(m) != 1:
        raise BenchError(f"the netlist defines .subckt {cell} {len(m)} times, not once")
    return m[0].splitlines()[1:-1]


def find_device(text, cell, model, pins):
    """Name (lower case) of the one device of `cell` with this model and these terminals: for a
    MOS pins = (gate, {drain, source}), for a two-terminal resistor pins = {end, end}."""
    found = []
    for line in subckt_body(text, cell):
        f = line.split()
        if not f or f[0][0] not in "Xx" or len(f) < 5:
            continue
        if model.startswith("sg13_lv_") and len(f) > 5 and f[5].lower() == model:
            gate, ends = pins
            if f[2].lower() == gate and {f[1].lower(), f[3].lower()} == ends:
                found.append(f[0].lower())
        elif f[4].lower() == model and {f[1].lower(), f[2].lower()} == pins:
            found.append(f[0].lower())
    if len(found) != 1:
        raise BenchError(f"{len(found)} devices {model} on {pins} in {cell}, not one")
    return found[0]


def netlist_text():
    """The leaf cells' netlists as the sign-off tool supplies them (schematic or extracted)."""
    with open(env("SIGNOFF_NETLIST")) as fh:
        return fh.read()


def probe_lines(text=None):
    text = netlist_text() if text is None else text
    out = []
    for i, (path, cell, model, gate, ends) in enumerate(PROBES):
        dev = find_device(text, cell, model, (gate, ends))
        out.append(f"let probe{i} = @n.{path}.{dev}.n{model}[delvto]")
        out.append(f'echo "probe{i}_delvto = $&probe{i}"')
    return out


def same_die(a, b):
    """Both decks drew the same mismatch for every probe device."""
    for i in range(len(PROBES)):
        k = f"probe{i}_delvto"
        if k not in a or k not in b:
            raise BenchError(f"{k} missing: the die cannot be compared")
        if abs(a[k] - b[k]) > 1e-9 * max(1.0, abs(a[k])):
            raise BenchError(f"trim and measurement drew different dice: {k} {a[k]} != {b[k]}")


DIE = ("xdut p1 p2 a1 b1 a2 b2 code0 code1 code2 code3 code4 normal quench kick det_en sample"
       " strobe cmp vdd 0 sikar")


def tester(folder, vt, load_code=None, t_test_ns=T_TEST, tone_amp=0.0, t_tone_ns=None, ports="50"):
    """The die and its test set-up (bench/tester.spice), with the sequencer's compiled RTL
    linked into the run folder under a lower-case name (ngspice lowers sim_args' case)."""
    vvp = os.path.join(ROOT, "build", "rtl", "sikar_seq_cosim.vvp")
    if not os.path.exists(vvp):
        raise BenchError(f"missing {vvp}: run make rtl")
    link = os.path.join(folder, "seqcosim.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(vvp, link)
    with open(os.path.join(ROOT, "bench", "tester.spice")) as fh:
        text = fh.read().replace("$ROOT/build/rtl/sikar_seq_cosim.vvp", "./seqcosim.vvp")
    ci = [0] * 5 if load_code is None else [(load_code >> i) & 1 for i in range(5)]
    t_tone = "1" if t_tone_ns is None else f"{t_tone_ns}n"
    params = (f".param vt={vt} tone_amp={tone_amp} t_tone={t_tone} t_test={t_test_ns}n "
              f"ld={0 if load_code is None else 1} clk_on={1 if load_code is None else 0} "
              + " ".join(f"ci{i}={ci[i]}" for i in range(5)))
    if ports in ("open1", "open"):  # an open port: 1 Gohm in place of 50 ohm
        text, n = re.subn(r"^rp1 p1s p1 50$", "rp1 p1s p1 1e9", text, flags=re.M)
        if n != 1:
            raise BenchError("the tester's port 1 was not found")
    if ports == "open":
        text, n = re.subn(r"^xport2 p2 0 port50$", "rport2 p2 0 1e9", text, flags=re.M)
        if n != 1:
            raise BenchError("the tester's port 2 was not found")
    return "\n".join([DIE, params, text])


def trim_tmax_ps():
    return RECORD["trim_tmax_ps"] if RECORD["trim_tmax_ps"] is not None else TRIM_TMAX_PS


def meas_tmax_ps(default):
    """A measurement run's step limit: the bench's own (default), or the record option's."""
    return RECORD["meas_tmax_ps"] if RECORD["meas_tmax_ps"] is not None else default


def step_guard(strobes_ns=STROBES_NS, step_ps=GUARD_STEP_PS, window_ns=GUARD_NS):
    """A PWL source on a node of its own, no part of the die: its corners, every step_ps for
    window_ns from each strobe's start, are breakpoints that hold the simulator's step there
    while the StrongARM decides (TRIM_TMAX_PS)."""
    pts = ["0 0"]
    n = int(round(window_ns * 1e3 / step_ps))
    for t0 in strobes_ns:
        for i in range(n + 1):
            pts.append(f"{t0 + i * step_ps * 1e-3:.3f}n {(i % 2) * 1e-3:g}")
    lines = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return ("* step guard (bench only, no part of the die): breakpoints every "
            f"{step_ps} ps for {window_ns} ns from each strobe\n"
            "vguard sguard 0 pwl(" + "\n+ ".join(lines) + ")\nrguard sguard 0 1k")


def guarded(t_edge_s, strobes_ns=STROBES_NS, window_ns=GUARD_NS):
    """A strobe edge lies in a step guard's window, at least 3 ns before its end (the decision
    takes about 2 ns)."""
    t = t_edge_s * 1e9
    return any(t0 <= t <= t0 + window_ns - 3 for t0 in strobes_ns)


def trim_deck(folder, vt, temp_c):
    """Power-up, reset and the test-mode trim by the sequencer at supply vt and temp_c. Besides
    the code, flag and mode at the end, it writes trials.txt (code, detector output outp - outn,
    strobe, comparator) for the trials' levels (strobe_trials)."""
    save_wave = write_wave = ""
    if RECORD["wave"]:
        save_wave = "save v(a2) v(b2)"
        write_wave = "wrdata trim_wave.txt codev v(xdut.xcore.outp) v(xdut.xcore.outn) v(cmp) v(strobe) v(a2) v(b2)"
    return f"""* Sikar trim run at {vt} V, {temp_c} C
{header(temp_c)}
{core_text()}
{tester(folder, vt, ports=RECORD["trim_ports"])}
{step_guard()}
* 1 Tohm from every node to ground, as in the held decks: the power-up ramp otherwise stopped at
* 13 ns with its time step too small on one netlist (design notes W11); far below any figure here
.option rshunt=1e12
.control
set noaskquit
save v(code0_l) v(code1_l) v(code2_l) v(code3_l) v(code4_l) v(flag) v(normal_l)
save v(xdut.xcore.outp) v(xdut.xcore.outn) v(strobe) v(cmp)
{save_wave}
{chr(10).join(probe_lines())}
tran 20p {T_TRIM_END}n 0 {trim_tmax_ps():g}p
let codev = (v(code0_l) + 2*v(code1_l) + 4*v(code2_l) + 8*v(code3_l) + 16*v(code4_l)) / {vt}
let heldv = v(xdut.xcore.outp) - v(xdut.xcore.outn)
wrdata trials.txt codev heldv v(strobe) v(cmp)
{write_wave}
meas tran code find codev at={T_TRIM_END - 5}n
meas tran flagv find v(flag) at={T_TRIM_END - 5}n
meas tran normalv find v(normal_l) at={T_TRIM_END - 5}n
let flagn = flagv / {vt}
let normn = normalv / {vt}
echo "code = $&code"
echo "flag = $&flagn"
echo "normal = $&normn"
.endc
.end
"""


def held_text(code, normal, det_en=0, driven=(), quench=0):
    """The die with a held code: sg13g2_tiehi/tielo cells drive its input buffers (test mode
    with normal = 0, normal mode with normal = 1); detector, kick and strobe held off, the pairs
    quenched with quench = 1 (the idle state). Inputs named in `driven` are left for the deck to
    drive (through the logic's 300 ohm)."""
    bits = {f"code{i}": (code >> i) & 1 for i in range(5)}
    bits.update(normal=normal, quench=quench, kick=0, det_en=det_en, sample=0, strobe=0)
    lines = [DIE]
    for n, v in bits.items():
        if n in driven:
            lines.append(f"r{n} {n}_l {n} 300")
        else:
            lines.append(tie_line(n, v))
    return "\n".join(lines)


def tie_line(net, value):
    if value:
        return f"xtie_{net} {net} vdd 0 sg13g2_tiehi"
    return f"xtie_{net} {net} vdd 0 sg13g2_tielo"


def held_deck(code, normal, vdd, control, extra="", det_en=0, driven=(), temp_c=None, quench=0):
    """The die at the corner (or at temp_c) with a held code, supplied through 0.1 ohm, port 1 a
    50 ohm source (EMF ac 1), port 2 the 50 ohm LNA input."""
    return f"""* Sikar held at code {code}, normal = {normal}, quench = {quench}
{header(temp_c)}
{core_text()}
{held_text(code, normal, det_en, driven, quench)}
vsup vsupi 0 dc {vdd}
rsup vsupi vdd 0.1
vp1 p1s 0 dc 0 ac 1
rp1 p1s p1 50
xport2 p2 0 port50
{extra}
* 1 Tohm from every node to ground: lets the operating point converge with the tie cells at the
* cold, slow corner (a buffer's inner node otherwise stalls it); far below any figure here
.option rshunt=1e12
.control
set noaskquit
{chr(10).join(probe_lines())}
{control}
.endc
.end
"""


def trim(folder):
    """Trim at the trim supply and temperature; returns (code, flag, figures)."""
    vt = float(env("SIGNOFF_TRIM_VDD"))
    tt = float(env("SIGNOFF_TRIM_TEMP"))
    a, _ = run_ngspice(folder, "trim", trim_deck(folder, vt, tt))
    for k in ("code", "flag", "normal"):
        if k not in a:
            raise BenchError(f"trim run printed no {k}")
    code = int(round(a["code"]))
    if abs(a["code"] - code) > 0.05 or not 0 <= code <= 31:
        raise BenchError(f"trim code {a['code']} is no code")
    if a["normal"] < 0.5:
        raise BenchError("the sequencer did not return to normal mode by the end of the trim run")
    return code, int(a["flag"] > 0.5), a


def trim_trials(folder, vt):
    """The trials of the trim run in `folder` (its trials.txt): a list of (t_edge, code,
    held_mv, decision), the held level outp - outn in mV relative to the decision threshold."""
    w = meas.read_wrdata(os.path.join(folder, "trials.txt"))
    if w.shape[1] != 8:
        raise BenchError(f"trials.txt has {w.shape[1]} columns, not 8")
    tr = meas.strobe_trials(w[:, 0], w[:, 5], w[:, 1], w[:, 3], w[:, 7], vt,
                            HELD_BEFORE_NS * 1e-9, CMP_AFTER_NS * 1e-9)
    for te, *_ in tr:
        if not guarded(te):
            raise BenchError(f"the strobe at {te * 1e9:.2f} ns lies outside the step guard's windows")
    return [(te, k, h * 1e3, d) for te, k, h, d in tr]


# The onset from the small-signal admittance across resonator 1 (design review F3): the die held
# in test mode (normal = 0, the fraction the search uses, detector off) at a code, a differential
# AC current probe across a1-b1, both ports 50 ohm. A code oscillates when Re Y < 0 where Im Y rises
# through zero (bench/meas.py oscillates).
ONSET_AC = "ac lin 701 3e9 10e9"
CODE_BITS = tuple(f"code{i}" for i in range(5))


def onset_probe(folder, vdd, temp_c=None, a=None, tag="onset"):
    """A probe for bracket_onset: probe(codes) -> {code: unstable}. All the codes of one call are
    held in turn in one ngspice run (the code bits driven through the logic's 300 ohm, altered
    between the .ac runs), at supply vdd and temp_c (None: the corner's). With `a`, the figures
    of a trim run, the run must be the same die."""
    calls = [0]

    def probe(codes):
        codes = list(codes)
        if not codes or any(not 0 <= c <= 31 for c in codes):
            raise BenchError(f"codes {codes} are not DAC codes")
        calls[0] += 1
        name = f"{tag}_{calls[0]}"
        src = "\n".join(f"vcb{i} {b}_l 0 dc {((codes[0] >> i) & 1) * vdd:g}"
                         for i, b in enumerate(CODE_BITS))
        steps = []
        for c in codes:
            steps += [f"alter vcb{i} dc = {((c >> i) & 1) * vdd:g}" for i in range(5)]
            steps += [ONSET_AC, "let y = 1 / (v(a1) - v(b1))", f"wrdata {name}_c{c}.txt real(y) imag(y)",
                      f'echo "swept_c{c} = 1"']
        deck = held_deck(codes[0], 0, vdd, "\n".join(steps), extra=src + "\niprobe b1 a1 dc 0 ac 1",
                         driven=CODE_BITS, temp_c=temp_c)
        figs, _ = run_ngspice(folder, name, deck)
        if a is not None:
            same_die(a, figs)
        res = {}
        for c in codes:
            if figs.get(f"swept_c{c}") != 1:
                raise BenchError(f"{name}: code {c} was not swept")
            y = meas.read_wrdata(os.path.join(folder, f"{name}_c{c}.txt"))
            if y.shape[1] != 4:
                raise BenchError(f"{name}_c{c}.txt has {y.shape[1]} columns, not 4")
            unstable, modes, gs = meas.oscillates(y[:, 0], y[:, 1], y[:, 3])
            print(f"code {c}: modes " + ", ".join(f"{f / 1e9:.3f} GHz G={g * 1e3:+.3f} mS"
                                                 for f, g in zip(modes, gs)), file=sys.stderr)
            res[c] = unstable
        return res
    return probe


def bracket_onset(probe, start, width=2, step=4):
    """The small-signal onset code, searched outward from the trim code `start` with
    probe(codes) -> {code: unstable}, a batch of codes a call: start-width ... start+width, then
    `step` codes upward at a time while nothing oscillates and downward while the lowest code
    swept oscillates. An onset not bracketed inside the DAC (no code up to 31 oscillates) is
    unknown: meas.onset_code raises, and the bench fails rather than print a figure."""
    res = {}
    lo, hi = max(0, start - width), min(31, start + width)

    def sweep(codes):
        got = probe(codes)
        if set(got) != set(codes):
            raise BenchError(f"the probe answered codes {sorted(got)}, not {codes}")
        res.update(got)

    sweep(list(range(lo, hi + 1)))
    while not any(res.values()) and hi < 31:
        new = list(range(hi + 1, min(31, hi + step) + 1))
        hi = new[-1]
        sweep(new)
    while res[min(res)] and lo > 0:
        new = list(range(max(0, lo - step), lo))
        lo = new[0]
        sweep(new)
    return meas.onset_code(res)


# Two-port S of the held die (design review H6), 1 to 14 GHz: port 1 driven (vp1, EMF 1 V through
# rp1), then port 2 (PORT2_SOURCE, 20 mA across its 50 ohm: the Norton form of an EMF of 1 V through
# 50 ohm, silent in .noise); the sources are left as they were.
SP_SWEEP = "ac lin 1301 1e9 14e9"
PORT2_SOURCE = "ip2 0 p2 dc 0 ac 0"


def two_port_control(prefix):
    """Control lines of a held deck (with PORT2_SOURCE among its extra lines) that write
    PREFIX_fwd.txt and PREFIX_rev.txt: the port voltages v(p1) v(p2) driven from each port."""
    return f"""{SP_SWEEP}
wrdata {prefix}_fwd.txt v(p1) v(p2)
alter vp1 ac = 0
alter ip2 ac = 0.02
{SP_SWEEP}
wrdata {prefix}_rev.txt v(p1) v(p2)
alter ip2 ac = 0
alter vp1 ac = 1"""


def two_port_read(folder, prefix):
    """The sweep's frequencies and S (n, 2, 2) from the files of two_port_control."""
    fwd = meas.read_wrdata(os.path.join(folder, f"{prefix}_fwd.txt"))
    rev = meas.read_wrdata(os.path.join(folder, f"{prefix}_rev.txt"))
    if fwd.shape[1] != 6 or rev.shape != fwd.shape or np.any(fwd[:, 0] != rev[:, 0]):
        raise BenchError(f"{prefix}: the two-port sweeps are not two runs of two complex columns on one grid")
    return fwd[:, 0], meas.two_port_s(fwd[:, 1] + 1j * fwd[:, 2], fwd[:, 4] + 1j * fwd[:, 5],
                                      rev[:, 1] + 1j * rev[:, 2], rev[:, 4] + 1j * rev[:, 5])


# The noise figure at the passband centre, estimated from .noise of the die held at its code in
# normal mode (ngspice has no periodic noise analysis; the devices are silent in transient).
# Output-noise vectors written in this order: total, source resistor, input-referred, port-2
# termination, the reference's rppd and the detector's rhigh gate resistor on a2 (kit resistors
# in the circuit: they must make noise).
# The two kit resistors are found by their nets, as the probes are (find_device).
NOISE_RESISTORS = [("xdut.xcore.xbias.xref", "cgm_ref", "rppd", {"s2", "rh"}),    # XRP
                   ("xdut.xcore.xdet", "peak_det", "rhigh", {"ga", "vb"})]        # XRBA


N_NOISE_VECTORS = 6


def noise_vectors(text=None):
    text = netlist_text() if text is None else text
    res = [f"onoise_n.{path}.{find_device(text, cell, model, ends)}.nr1"
           for path, cell, model, ends in NOISE_RESISTORS]
    return ["onoise_spectrum", "onoise_rp1", "inoise_spectrum", "onoise_r.xport2.r1"] + res


def noise_control(text=None):
    return ("noise v(p2) vp1 dec 200 4e9 8e9 1\nsetplot noise1\n"
            f"wrdata noise.txt {' '.join(noise_vectors(text))}")
R_SRC = 50.0  # rp1 in the held deck


def noise_figure(folder, log, fc_hz, temp_c):
    """NF at fc_hz from the held deck's noise.txt, in the standard definition
    (bench/meas_nf_tone.py noise_figure, the port-2 termination left out as the next stage's own
    noise). Returns the figures of meas_nf_tone.noise_figure, with f_t_all (the termination
    counted) and the kit resistors' shares of the total output noise at fc."""
    if "KLU" in log:
        raise BenchError("the noise analysis ran on KLU, which breaks .noise")
    n = meas.read_wrdata(os.path.join(folder, "noise.txt"))
    if n.shape[1] != 2 * N_NOISE_VECTORS:
        raise meas.MeasureError(f"noise.txt has {n.shape[1]} columns, not {2 * N_NOISE_VECTORS}")
    f, on, osrc, inn, oload, orppd, orhigh = (n[:, 0],) + tuple(n[:, 2 * i + 1] for i in range(6))
    if not (np.max(orppd) > 0 and np.max(orhigh) > 0):
        raise BenchError("a kit resistor (rppd or rhigh) makes no noise in .noise")
    r = MX.noise_figure(f, on, osrc, inn, fc_hz, R_SRC, temp_c, onoise_load=oload)
    r_all = MX.noise_figure(f, on, osrc, inn, fc_hz, R_SRC, temp_c)
    on2 = float(np.interp(fc_hz, f, on ** 2))
    r = dict(r)
    r["f_t_all"] = r_all["f_t"]
    r["shares"] = {name: float(np.interp(fc_hz, f, v ** 2)) / on2
                   for name, v in (("rp1", osrc), ("termination", oload), ("rppd", orppd), ("rhigh", orhigh))}
    return r


# One trial step as the sequencer runs it, with the code held by tie cells in test mode and the
# step's controls from bench sources through the logic's 300 ohm with 50 ps edges: quench and
# sample for 40 ns (tails settle, baseline sampled), kick for 20 ns, a 100 ns wait, strobe for
# 20 ns (bench/det_onset.py; trimmed's quiet margin when the search tried no code below the onset).
STEP = """vqu quench_l 0 pwl(0 {v} 40n {v} 40.05n 0)
vsa sample_l 0 pwl(0 {v} 40n {v} 40.05n 0)
vki kick_l 0 pwl(0 0 40n 0 40.05n {v} 60n {v} 60.05n 0)
vst strobe_l 0 pwl(0 0 160n 0 160.05n {v} 180n {v} 180.05n 0)"""

STEP_CONTROL = """tran 20p 182n
let hd = v(xdut.xcore.outp) - v(xdut.xcore.outn)
meas tran held find hd at=159n
meas tran qv find v(cmp) at=181n
let held_mv = held * 1e3
echo "held_mv = $&held_mv"
echo "cmp_v = $&qv"
"""


def held_trial(folder, code, vdd, a, temp_c=None):
    """One trial step at a held code in test mode (STEP): the held level (outp - outn, mV) just
    before the strobe and the comparator's decision after it. With a (a trim's probe parameters)
    the run must expand the same die."""
    b, _ = run_ngspice(
        folder, f"step_{code}",
        held_deck(code, 0, vdd, STEP_CONTROL, STEP.format(v=vdd), det_en=1,
                  driven=("quench", "sample", "kick", "strobe"), temp_c=temp_c))
    for k in ("held_mv", "cmp_v"):
        if k not in b:
            raise BenchError(f"step at code {code} printed no {k}")
    if a is not None:
        same_die(a, b)
    return b["held_mv"], int(b["cmp_v"] > 0.5 * vdd)



CELL_LINE = re.compile(r"^\* ([A-Za-z0-9_]+), (.+)$")


def cells_simulated(run):
    """What a run simulated, from the header lines of the cells' netlists that the sign-off tool
    wrote into its folder (cells.spice: '* CELL, extracted by the project', '* CELL, extracted by
    Magic', or '* CELL' alone before a schematic's .subckt): 'transistors, every leaf extracted
    (...)', or the cells named by their kind."""
    path = os.path.join(run, "cells.spice")
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    kinds, seen, prev = {}, set(), None
    with open(path) as fh:
        for ln in fh:
            m = CELL_LINE.match(ln.rstrip())
            if m:
                kinds.setdefault(m.group(2), []).append(m.group(1))
                seen.add(m.group(1))
            sub = re.match(r"^\.subckt\s+(\S+)", ln, re.I)
            if sub and prev == f"* {sub.group(1)}" and sub.group(1) not in seen:
                kinds.setdefault("schematic", []).append(sub.group(1))
                seen.add(sub.group(1))
            prev = ln.strip()
    if not kinds:
        raise BenchError(f"{path}: no cell header lines")
    own = kinds.pop("extracted by the project", [])
    kit = kinds.pop("extracted by Magic", [])
    if not kinds:
        return (f"transistors, every leaf extracted ({', '.join(own)}; the kit's "
                f"{', '.join(kit)} from their layout)")
    parts = [f"extracted: {', '.join(own + kit)}"] if own or kit else []
    parts += [f"{k}: {', '.join(v)}" for k, v in kinds.items()]
    return "transistors; " + "; ".join(parts)


def run_bench(name, main):
    """Run a command bench's main(); a bench error, a failed measurement or a missing file ends
    it with a message and a non-zero exit, so that the run counts as failed."""
    try:
        main()
    except (BenchError, meas.MeasureError, OSError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)
