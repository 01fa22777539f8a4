#!/usr/bin/env python3
"""model: Sikar's real-number model (model/sikar_model.sv) fitted from block runs at the corner,
trimmed by the sequencer, and compared with the transistors after the same trim.

1. Block runs (ngspice, the sign-off tool's header and netlist), once at the trim supply and
   temperature (test mode, detector biased) and once at the corner (normal mode, detector off):
   - the bias chain (cgm_ref, dac, frac_mirror) with both pairs as its load, the pairs' drains fed
     through the fixture's DC resistance: tail current at every code in both modes (DC sweep);
   - pair 1 at codes over the span in both modes: Y11 and Y21 at 5.5 to 6.5 GHz (1 A AC into a,
     b held at AC ground through 1 F);
   - the kick switch (off) at a1, the detector's inputs at a2/b2, and the J-inverter cells (with
     their plates' capacitance to vss, as listed or extracted): their Y at 5.5 to 6.5 GHz.
   The resonators are the fixture's line: their parameters are read from fixture/resonator.spice.
2. Fit (bench/modelfit.py): I_u, P, N_norm, P_norm; g_1, n_g, a_g, C_d, y_c; shunt and series C.
3. Icarus: the sequencer trims the model with the trim-point parameters; the code is loaded at the
   corner's parameters and the model's S21 is swept (model/tb_model_trim.sv).
4. The transistors: the die held at that code in normal mode at the corner, S21 from .ac.
Prints s21_error_db = |S21_model - S21_transistors| at the transistors' centre, the model's code,
flag, onset_code, x_norm, q_enh and the fitted parameters. Exits non-zero when a run or a fit fails.
Record options (make targets, tools/records.sh; no transistor run with either):
  --codes      the model's S21 in normal mode at the corner for every code 0..31 (s21_codes.txt in
               the run folder), printing il_cNN_db and fc_cNN_ghz for each code;
  --temps LIST the die trimmed at the trim point, then used at each temperature of LIST (C, comma
               separated) at the corner's supply: il, fc and bw of the model at each (il_tNNN_db ...).
Also --trim-ports and --line-tc as the other trimmed benches (bench/trimlib.py).
"""
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import modelfit as F  # noqa: E402
import trimlib as T  # noqa: E402

N_TAIL, N_TEST = 30, 3              # tail units a pair, diode units in test mode (design/frac_mirror.spice)
FREQS = (5.5e9, 6.0e9, 6.5e9)       # pair and load admittances: the band around the centre
PAIR_CODES = range(0, 32, 3)        # codes at which the pair's Y is taken, in each mode
J_CAPS = (("XC01", "c01"), ("XC12", "c12"), ("XC23", "c23"))


def j_inverter_lines():
    """The J-inverter cells as the die has them (design/sikar.spice): (name, top-plate node,
    bottom-plate node, cell), the nodes named by the die. The cell's bottom plate (its second
    port) carries the plate's substrate capacitance."""
    with open(os.path.join(T.ROOT, "design", "sikar.spice")) as fh:
        text = fh.read()
    out = []
    for inst, name in J_CAPS:
        m = re.search(rf"^{inst}\s+(\S+)\s+(\S+)\s+vss\s+(jinv\d+)\s*(;.*)?$", text, re.M)
        if not m:
            raise T.BenchError(f"{inst} (a J-inverter cell on vss) not found in design/sikar.spice")
        out.append((name, m.group(1), m.group(2), m.group(3)))
    return out


def fixture():
    with open(os.path.join(T.ROOT, "fixture", "resonator.spice")) as fh:
        fx = F.fixture_params(fh.read())
    if T.RECORD["line_tc"] is not None:
        fx["tc"] = T.RECORD["line_tc"]
    return fx


def block_deck(tag, temp_c, vdd, det_en, fx):
    """Block runs at one condition: the bias chain with the pairs, pair 1's Y, the loads."""
    # DC feed of each line end (design notes: the centre-fed line, choke + half line at I/2)
    r_side = F.feed_resistance(fx)
    jl = []
    for name, top, bottom, cell in j_inverter_lines():
        # excite the bottom plate's side (its shunt is the plate's load), hold the top side
        jl.append(f"X{name} j{name}_{top} j{name}_{bottom} 0 {cell}")
        jl.append(f"v{name}h j{name}_{bottom} 0 dc 0 ac 1")
        jl.append(f"v{name}c j{name}_{top} 0 dc 0 ac 0")
    points = [(c, m) for m in (0, 1) for c in PAIR_CODES]
    ctl = []
    for k, (c, m) in enumerate(points):
        ctl += [f"alter @vcode[dc] = {c}", f"alter @vmode[dc] = {m}", "op",
                "let itv = -i(vl1)", f'echo "pt{k}_itail = $&itv"',
                "ac lin 3 5.5e9 6.5e9",
                "let y11 = 1/v(a1)", "let y21 = -i(vsb)/v(a1)",
                f"wrdata pair{k}.txt y11 y21", "destroy all"]
    loads = ["ac lin 3 5.5e9 6.5e9",
             "let yk = -i(vka)", "let yd11 = -i(vda)", "let yd21 = -i(vdb)",
             "wrdata loads.txt yk yd11 yd21"]
    for name, *_ in j_inverter_lines():
        loads += [f"let {name}11 = -i(v{name}h)", f"let {name}21 = -i(v{name}c)",
                  f"wrdata {name}.txt {name}11 {name}21"]
    return f"""* Sikar model block runs at {temp_c} C, {vdd} V ({tag})
{T.header(temp_c)}
{T.core_text()}
vsup vdd 0 dc {vdd}
vl1 vl1 0 dc {vdd}                   ; pair 1's drain supply: its current is tail 1's
vl2 vl2 0 dc {vdd}                   ; pair 2's
rfa1 vl1 fa1 {r_side:.4g} tc1={fx['tc']:g}
lfa1 fa1 a1 1m
rfb1 vl1 fb1 {r_side:.4g} tc1={fx['tc']:g}
lfb1 fb1 b1 1m
rfa2 vl2 fa2 {r_side:.4g} tc1={fx['tc']:g}
lfa2 fa2 a2 1m
rfb2 vl2 fb2 {r_side:.4g} tc1={fx['tc']:g}
lfb2 fb2 b2 1m
xp1 a1 b1 tail1 0 pair
xp2 a2 b2 tail2 0 pair
iinj 0 a1 dc 0 ac 1                  ; 1 A AC into a1
vsb b1 bs1 dc 0                      ; b1 at AC ground: Y21 from this current
cbs bs1 0 1
xb tail1 tail2 b0 b1b b2b b3 b4 nrm qch vdd 0 sikar_bias
vcode code 0 dc 0
vmode mode 0 dc 0
Bnm snm 0 V = {vdd}*v(mode)
vqc sqc 0 dc 0
Bb0 sb0 0 V = {vdd}*(floor(v(code)+0.5) - 2*floor(floor(v(code)+0.5)/2))
Bb1 sb1 0 V = {vdd}*(floor(floor(v(code)+0.5)/2) - 2*floor(floor(v(code)+0.5)/4))
Bb2 sb2 0 V = {vdd}*(floor(floor(v(code)+0.5)/4) - 2*floor(floor(v(code)+0.5)/8))
Bb3 sb3 0 V = {vdd}*(floor(floor(v(code)+0.5)/8) - 2*floor(floor(v(code)+0.5)/16))
Bb4 sb4 0 V = {vdd}*floor(floor(v(code)+0.5)/16)
rb0 sb0 b0 200
rb1 sb1 b1b 200
rb2 sb2 b2b 200
rb3 sb3 b3 200
rb4 sb4 b4 200
rnm snm nrm 200
rqc sqc qch 200
* the kick switch, off, at a line end's DC level
xk ka ken 0 kick
vken ken 0 dc 0
vka ka 0 dc {vdd} ac 1
* the detector at resonator 2's ends (det_en = {det_en}), AC-coupled: its inputs' DC is the line's
xd da db den dsa dop don vdd 0 peak_det
vden den 0 dc {det_en * vdd}
vdsa dsa 0 dc 0
vda da 0 dc {vdd} ac 1
vdb db 0 dc {vdd} ac 0
* the J-inverters, each side held by a source
{chr(10).join(jl)}
.option rshunt=1e12
.control
set noaskquit
dc vcode 0 31 1 vmode 0 1 1
let it = -i(vl1)
wrdata bias.txt it
destroy all
{chr(10).join(loads)}
destroy all
{chr(10).join(ctl)}
.endc
.end
"""


def read_complex(path, ncols):
    """wrdata of ncols complex vectors: (freq, [vector arrays])."""
    d = meas.read_wrdata(path)
    if d.ndim != 2 or d.shape[1] != 3 * ncols:
        raise T.BenchError(f"{os.path.basename(path)}: {d.shape[1] if d.ndim == 2 else 0} columns, "
                           f"{3 * ncols} expected")
    return d[:, 0], [d[:, 3 * k + 1] + 1j * d[:, 3 * k + 2] for k in range(ncols)]


def fit_condition(folder, tag, temp_c, vdd, det_en, fx):
    figs, _ = T.run_ngspice(folder, f"blocks_{tag}", block_deck(tag, temp_c, vdd, det_en, fx))
    b = meas.read_wrdata(os.path.join(folder, "bias.txt"))
    if b.shape[0] != 64:
        raise T.BenchError(f"bias sweep has {b.shape[0]} points, 64 expected")
    it = b[:, 1]
    p = {"temp_c": temp_c, "n_tail": N_TAIL, "n_test": N_TEST}
    bias = F.fit_bias(np.arange(32), it[:32], it[32:], N_TAIL, N_TEST)
    p.update({k: bias[k] for k in ("i_u", "p_ped", "n_norm", "p_norm")})
    points = [(c, m) for m in (0, 1) for c in PAIR_CODES]
    itail, y11s, y21s = [], [], []
    for k in range(len(points)):
        key = f"pt{k}_itail"
        if key not in figs:
            raise T.BenchError(f"blocks_{tag} printed no {key}")
        f, (y11, y21) = read_complex(os.path.join(folder, f"pair{k}.txt"), 2)
        itail.append(figs[key])
        y11s.append(y11)
        y21s.append(y21)
    pair = F.fit_pair(itail, f, np.array(y11s), np.array(y21s), f_r=6e9)
    p.update({k: v for k, v in pair.items() if k != "pair_fit_err_pct"})
    p.update({k: fx[k] for k in ("z0", "td", "q0", "f_q", "tc", "l_ch", "r_ch")})
    f, (yk, yd11, yd21) = read_complex(os.path.join(folder, "loads.txt"), 3)
    p["g_k"], p["c_k"] = F.shunt_c(f, yk)
    p["g_d11"], p["c_d11"] = F.shunt_c(f, yd11)
    p["g_d12"], p["c_d12"] = F.shunt_c(f, yd21)
    for name, *_ in j_inverter_lines():
        f, (y11, y21) = read_complex(os.path.join(folder, f"{name}.txt"), 2)
        ys, yb = F.split_two_port(y11, y21)
        p[name] = F.shunt_c(f, ys)[1]
        p[name + "_b"] = F.shunt_c(f, yb)[1]
    extra = {"bias_fit_err_pct": bias["bias_fit_err_pct"], "pair_fit_err_pct": pair["pair_fit_err_pct"],
             "bias_sweep": (it[:32], it[32:])}
    return p, extra


def write_params(path, p, note):
    with open(path, "w") as fh:
        fh.write(f"# Sikar model parameters: {note}\n")
        fh.write("# generated by bench/model.py from block runs; do not edit\n")
        for k, v in p.items():
            fh.write(f"{k} {v:.9g}\n")


def run_model(folder, trim_file, op_file, s21_file, codes_file=None):
    vvp = os.path.join(folder, "model.vvp")
    src = [os.path.join(T.ROOT, "model", "tb_model_trim.sv"), os.path.join(T.ROOT, "model", "sikar_model.sv"),
           os.path.join(T.ROOT, "rtl", "sikar_seq.sv")]
    c = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", vvp] + src, capture_output=True, text=True)
    if c.returncode != 0:
        raise T.BenchError("iverilog failed: " + (c.stdout + c.stderr).strip()[:500])
    plus = [f"+trim={trim_file}", f"+op={op_file}", f"+s21={s21_file}"]
    if codes_file:
        plus.append(f"+codes={codes_file}")
    r = subprocess.run(["vvp", "-n", vvp] + plus, cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    with open(os.path.join(folder, "model_tb.log"), "w") as fh:
        fh.write(log)
    if r.returncode != 0 or re.search(r"FATAL|ERROR", log):
        raise T.BenchError("the model run failed: " + log.strip()[-500:])
    figs = {}
    for ln in log.splitlines():
        m = T.FIGURE.match(ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    for k in ("code", "flag", "onset_code", "x_norm", "q_enh", "q_loaded", "stable_norm", "itail_norm_ma"):
        if k not in figs:
            raise T.BenchError(f"the model run printed no {k}")
    return figs


def temp_label(t):
    return f"m{-t:g}" if t < 0 else f"{t:g}"


def main():
    args = list(sys.argv[1:])
    codes = "--codes" in args
    if codes:
        args.remove("--codes")
    temps = None
    if "--temps" in args:
        k = args.index("--temps")
        if k + 1 >= len(args):
            raise T.BenchError("--temps takes a comma-separated list of temperatures")
        try:
            temps = [float(x) for x in args[k + 1].split(",")]
        except ValueError as exc:
            raise T.BenchError(f"--temps: not a list of numbers: {args[k + 1]!r}") from exc
        del args[k:k + 2]
    T.parse_record_args(args)
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    fx = fixture()
    vt, tt = float(T.env("SIGNOFF_TRIM_VDD")), float(T.env("SIGNOFF_TRIM_TEMP"))
    vdd, temp = float(T.env("SIGNOFF_VDD")), float(T.env("SIGNOFF_TEMP"))
    p_trim, e_trim = fit_condition(folder, "trim", tt, vt, 1, fx)
    p_op, e_op = fit_condition(folder, "op", temp, vdd, 0, fx)
    proc = os.environ.get("SIGNOFF_PROCESS", "?")
    f_trim = os.path.join(folder, "params_trim.txt")
    f_op = os.path.join(folder, "params_op.txt")
    write_params(f_trim, p_trim, f"process {proc}, trim point {tt:g} C, {vt:g} V (test mode, detector on)")
    write_params(f_op, p_op, f"process {proc}, {temp:g} C, {vdd:g} V (normal mode, detector off)")
    m = run_model(folder, f_trim, f_op, os.path.join(folder, "s21_model.txt"),
                  os.path.join(folder, "s21_codes.txt") if codes else None)
    code = int(m["code"])
    for e in (e_trim, e_op):
        e["bias_fit_err_op_pct"] = F.fit_bias(np.arange(32), *e["bias_sweep"], N_TAIL, N_TEST,
                                              code_op=code)["bias_fit_err_op_pct"]
    sm = np.loadtxt(os.path.join(folder, "s21_model.txt"))
    for k in ("code", "flag", "onset_code"):
        print(f"{k} = {int(m[k])}")
    for k in ("itail_test_ma", "x_test", "itail_norm_ma", "x_norm", "q_enh", "q_loaded", "stable_norm"):
        print(f"{k} = {m[k]:.4f}")
    for tag, p, e in (("trim", p_trim, e_trim), ("op", p_op, e_op)):
        print(f"iu_{tag}_ua = {p['i_u'] * 1e6:.3f}")
        print(f"pedestal_{tag} = {p['p_ped']:.3f}")
        print(f"n_norm_{tag} = {p['n_norm']:.3f}")
        print(f"pedestal_norm_{tag} = {p['p_norm']:.3f}")
        print(f"g1_{tag}_ms = {p['g_1'] * 1e3:.4f}")
        print(f"ng_{tag} = {p['n_g']:.4f}")
        print(f"cd_{tag}_ff = {p['c_d0'] * 1e15:.2f}")
        print(f"cc_{tag}_ff = {p['c_c0'] * 1e15:.2f}")
        print(f"bias_fit_err_{tag}_pct = {e['bias_fit_err_pct']:.2f}")
        print(f"bias_fit_err_code_{tag}_pct = {e['bias_fit_err_op_pct']:.2f}")
        print(f"pair_fit_err_{tag}_pct = {e['pair_fit_err_pct']:.2f}")
    if codes:
        d = np.loadtxt(os.path.join(folder, "s21_codes.txt"))
        for c in range(32):
            sel = d[d[:, 0] == c]
            pb = meas.s21_passband(sel[:, 1], sel[:, 2])
            if f"stable_c{c:02d}" not in m:
                raise T.BenchError(f"the model run printed no stable_c{c:02d}")
            print(f"stable_c{c:02d} = {int(m[f'stable_c{c:02d}'])}")
            print(f"il_c{c:02d}_db = {pb['il_db']:.3f}")
            print(f"fc_c{c:02d}_ghz = {pb['fc_ghz']:.4f}")
        return
    if temps is not None:
        for t in temps:
            p_t, _ = fit_condition(folder, f"op{temp_label(t)}", t, vdd, 0, fx)
            f_t = os.path.join(folder, f"params_op{temp_label(t)}.txt")
            write_params(f_t, p_t, f"process {proc}, {t:g} C, {vdd:g} V (normal mode, detector off)")
            s21_t = os.path.join(folder, f"s21_t{temp_label(t)}.txt")
            mt = run_model(folder, f_trim, f_t, s21_t)
            st = np.loadtxt(s21_t)
            pb = meas.s21_passband(st[:, 0], st[:, 1])
            lab = temp_label(t)
            print(f"il_t{lab}_db = {pb['il_db']:.3f}")
            print(f"fc_t{lab}_ghz = {pb['fc_ghz']:.4f}")
            print(f"bw_t{lab}_ghz = {pb['bw_ghz']:.4f}")
            print(f"x_t{lab} = {mt['x_norm']:.4f}")
            print(f"stable_t{lab} = {int(mt['stable_norm'])}")
        return
    control = """ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21_tr.txt db(s21)"""
    T.run_ngspice(folder, "transistors", T.held_deck(code, 1, vdd, control))
    st = meas.read_wrdata(os.path.join(folder, "s21_tr.txt"))
    cmp = F.s21_compare(st[:, 0], st[:, 1], sm[:, 0], sm[:, 1])
    print(f"fc_model_ghz = {cmp['fc_model_ghz']:.4f}")
    print(f"fc_tr_ghz = {cmp['fc_tr_ghz']:.4f}")
    print(f"il_model_db = {cmp['il_model_db']:.3f}")
    print(f"il_tr_db = {cmp['il_tr_db']:.3f}")
    print(f"bw_model_ghz = {cmp['bw_model_ghz']:.4f}")
    print(f"bw_tr_ghz = {cmp['bw_tr_ghz']:.4f}")
    print(f"s21_error_db = {cmp['error_db']:.3f}")


if __name__ == "__main__":
    T.run_bench("model", main)
