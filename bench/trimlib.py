"""Shared parts of Sikar's command benches (trimmed, onset): they trim the filter with its own
sequencer at the trim supply and temperature, then hold the code through tie cells and measure.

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

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.dirname(__file__))
import meas  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")

# Timing of the trim run (ns): supply ramp, reset, test mode (after the bias has settled from
# power-up: the reference and the tail gate lines take ~0.5 us), end of the run.
T_RAMP, T_RST, T_TEST, T_TRIM_END = 20, 60, 600, 1760
CLK_NS = 20.0

# Devices whose drawn mismatch parameters show that two decks expand the same die: devices of
# blocks that stay schematic (the drawn blocks' extracted devices are renamed), in the
# reference, the kick switch, a detector follower and the comparator input.
PROBES = [
    ("xdut.xcore.xbias.xref.xm1", "nmos"), ("xdut.xcore.xkick.xmk", "nmos"),
    ("xdut.xcore.xdet.xmf1", "nmos"), ("xdut.xcore.xcmp.xm1", "pmos"),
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
#   --wave                      the trim run also writes its waveform (trim_wave.txt: code,
#                               detector outputs, comparator, strobe, a2) for the datasheet
RECORD = {"trim_ports": "50", "line_tc": None, "wave": False}


def parse_record_args(argv):
    """Reads the record options; anything else on the command line is an error."""
    args = list(argv)
    while args:
        key = args.pop(0)
        if key == "--wave":
            RECORD["wave"] = True
            continue
        if key not in ("--trim-ports", "--line-tc") or not args:
            raise BenchError(f"unknown or incomplete option {key!r}")
        val = args.pop(0)
        if key == "--trim-ports":
            if val not in ("50", "open1", "open"):
                raise BenchError(f"--trim-ports takes 50, open1 or open, not {val!r}")
            RECORD["trim_ports"] = val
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
    if RECORD["line_tc"] is not None:
        fixture, n = re.subn(r"(\.subckt resonator .*?)tc=[0-9.eE+-]+", rf"\g<1>tc={RECORD['line_tc']:g}",
                             fixture, flags=re.I)
        if n != 1:
            raise BenchError("the resonator's tc parameter was not found")
    return net + "\n" + fixture + inline(os.path.join(ROOT, "fixture", "port50.spice"), cells)


def probe_lines():
    out = []
    for i, (dev, kind) in enumerate(PROBES):
        out.append(f"let probe{i} = @n.{dev}.nsg13_lv_{kind}[delvto]")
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


def trim_deck(folder, vt, temp_c):
    """Power-up, reset and the test-mode trim by the sequencer at supply vt and temp_c."""
    save_wave = write_wave = ""
    if RECORD["wave"]:
        save_wave = "save v(xdut.xcore.outp) v(xdut.xcore.outn) v(cmp) v(strobe) v(a2) v(b2)"
        write_wave = "wrdata trim_wave.txt codev v(xdut.xcore.outp) v(xdut.xcore.outn) v(cmp) v(strobe) v(a2) v(b2)"
    return f"""* Sikar trim run at {vt} V, {temp_c} C
{header(temp_c)}
{core_text()}
{tester(folder, vt, ports=RECORD["trim_ports"])}
.control
set noaskquit
save v(code0_l) v(code1_l) v(code2_l) v(code3_l) v(code4_l) v(flag) v(normal_l)
{save_wave}
{chr(10).join(probe_lines())}
tran 20p {T_TRIM_END}n
let codev = (v(code0_l) + 2*v(code1_l) + 4*v(code2_l) + 8*v(code3_l) + 16*v(code4_l)) / {vt}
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


def held_text(code, normal, det_en=0, driven=()):
    """The die with a held code: sg13g2_tiehi/tielo cells drive its input buffers (test mode
    with normal = 0, normal mode with normal = 1); detector, kick and strobe held off. Inputs
    named in `driven` are left for the deck to drive (through the logic's 300 ohm)."""
    bits = {f"code{i}": (code >> i) & 1 for i in range(5)}
    bits.update(normal=normal, quench=0, kick=0, det_en=det_en, sample=0, strobe=0)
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


def held_deck(code, normal, vdd, control, extra="", det_en=0, driven=()):
    """The die at the corner with a held code, supplied through 0.1 ohm, port 1 a 50 ohm
    source (EMF ac 1), port 2 the 50 ohm LNA input."""
    return f"""* Sikar held at code {code}, normal = {normal}
{header()}
{core_text()}
{held_text(code, normal, det_en, driven)}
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


def run_bench(name, main):
    """Run a command bench's main(); a bench error, a failed measurement or a missing file ends
    it with a message and a non-zero exit, so that the run counts as failed."""
    try:
        main()
    except (BenchError, meas.MeasureError, OSError) as exc:
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)
