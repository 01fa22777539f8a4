#!/usr/bin/env python3
"""spread: the loss cancelled after the one trim, x = -Re Y_pair / G_L, on transistors at the held
code, and its drift from the trim point split into its parts (design review K2, K9).

The held code is the small-signal onset at the trim point (the die held in test mode at the trim
supply and temperature, Re Y across resonator 1 where Im Y rises through zero: trimlib's onset
probe), which is the trim's code wherever the trim lands at its onset (code_error 0). No trim run.
Then three block runs in normal mode at that code, with the corner's process and models:
  trim   at the trim supply and temperature (27 C, 1.2 V);
  temp   at the corner's temperature and the trim supply;
  corner at the corner's temperature and supply.
Each block run holds the leaf cells as the die composes them (cgm_ref, dac, an ammeter, frac_mirror,
the two pairs on the tails, the pairs' drains fed through the fixture's DC resistance at the
run's temperature), and beside them:
  - a second DAC array on the same gate line with its output held at 0.6 V: I_u (P_N + code) with
    the headroom it needs, so that the chain's DAC current over it is the DAC's headroom factor;
  - two more pairs with bench tail sinks (ideal currents: I0, the trim run's tail current, and
    1.02 I0), the pair's -G at a fixed tail current and its slope with the current.
x = -Re(Y) / G_L at f_q, Y the admittance that a differential probe across pair 1's drains sees
(the pair and its shunts, as the model's x), G_L = pi / (8 z0 q0) (1 + tc (T - 27)) the fixture
line's conductance at f_q (bench/modelfit.py reads z0, q0, f_q and tc from fixture/resonator.spice).
Prints code, x_trim, x_temp, x (the corner), the tail current and tail node at each run, x_p1 (x at
the corner one code above the onset, where the trim may land: decision_at_onset), and the parts of
the drift (bench/meas.py spread_parts), each in %: temperature and supply steps, and within
each the lines' loss, the pair's -G at a fixed tail current and the tail current; the tail current's
own split into the reference (I_u), the DAC's headroom and the mirror, in % of current. The process
part at the trim point is x_trim against tt's x_trim (the record, tools/spread_record.py).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import modelfit as F  # noqa: E402
import trimlib as T  # noqa: E402

P_N = 15               # the DAC's pedestal in normal mode, units (design/dac.spice)
V_IDEAL_DAC = 0.6      # drain of the headroom DAC copy: inside the DAC's range (0.3 to 0.7 V)
I_STEP = 1.02          # the slope pair's tail current over I0


def fixture():
    with open(os.path.join(T.ROOT, "fixture", "resonator.spice")) as fh:
        return F.fixture_params(fh.read())


def block_deck(tag, code, temp_c, vdd, fx, i0=None):
    """The bias chain and pairs in normal mode at a held code (see the module's text). With
    i0 None the fixed-current pairs take the chain's own tail current after the operating point."""
    r_side = F.feed_resistance(fx)
    bits = "\n".join(f"vc{i} c{i} 0 dc {((code >> i) & 1) * vdd:g}" for i in range(5))
    feeds = []
    for n in (1, 2, 3, 4):
        feeds += [f"rfa{n} vl fa{n} {r_side:.4g} tc1={fx['tc']:g}", f"lfa{n} fa{n} a{n} 1m",
                  f"rfb{n} vl fb{n} {r_side:.4g} tc1={fx['tc']:g}", f"lfb{n} fb{n} b{n} 1m"]
    if i0 is None:
        set_i0 = ["let i0 = i(vt1)", "alter @it3[dc] = i0", f"alter @it4[dc] = {I_STEP}*i0", "op"]
        i0 = 1e-3
    else:
        set_i0 = []
    fq = fx["f_q"]
    return f"""* Sikar spread block run ({tag}): code {code} held in normal mode at {temp_c:g} C, {vdd:g} V
{T.header(temp_c)}
{T.netlist_text()}
vsup vdd 0 dc {vdd}
vl vl 0 dc {vdd}
{bits}
vnm nrm 0 dc {vdd}
xref nbias vdd 0 cgm_ref
xdac idac nbias c0 c1 c2 c3 c4 nrm 0 dac
vdac iin idac dc 0                   ; ammeter: the chain's DAC current
xfm iin t1 t2 nrm vdd 0 frac_mirror
vt1 tail1 t1 dc 0                    ; ammeter: tail 1
vt2 tail2 t2 dc 0                    ; ammeter: tail 2
xdacr idr nbias c0 c1 c2 c3 c4 nrm 0 dac  ; headroom copy on the same gate line
vdr vdr0 idr dc 0
vdrs vdr0 0 dc {V_IDEAL_DAC}
{chr(10).join(feeds)}
xp1 a1 b1 tail1 0 pair
xp2 a2 b2 tail2 0 pair
xp3 a3 b3 t3 0 pair                  ; fixed tail current I0 (bench sink)
it3 t3 0 dc {i0:.9g}
xp4 a4 b4 t4 0 pair                  ; fixed tail current {I_STEP} I0 (bench sink)
it4 t4 0 dc {I_STEP * i0:.9g}
ip1 b1 a1 dc 0 ac 1                  ; differential probes, 1 A AC
ip3 b3 a3 dc 0 ac 1
ip4 b4 a4 dc 0 ac 1
.option rshunt=1e12
.control
set noaskquit
op
{chr(10).join(set_i0)}
let itail = i(vt1)
let itail2 = i(vt2)
let idac = i(vdac)
let iideal = i(vdr)
let vtail = v(tail1)
let viin = v(iin)
let i0v = @it3[dc]
echo "itail = $&itail"
echo "itail2 = $&itail2"
echo "idac = $&idac"
echo "iideal = $&iideal"
echo "vtail = $&vtail"
echo "viin = $&viin"
echo "i0 = $&i0v"
ac lin 1 {fq:g} {fq:g}
let gc = -real(1/(v(a1)-v(b1)))
let gf = -real(1/(v(a3)-v(b3)))
let gs = -real(1/(v(a4)-v(b4)))
echo "g_chain = $&gc"
echo "g_fixed = $&gf"
echo "g_step = $&gs"
.endc
.end
"""


def run_point(folder, tag, code, temp_c, vdd, fx, i0=None):
    figs, _ = T.run_ngspice(folder, f"spread_{tag}", block_deck(tag, code, temp_c, vdd, fx, i0))
    need = ("itail", "itail2", "idac", "iideal", "vtail", "viin", "i0", "g_chain", "g_fixed", "g_step")
    for k in need:
        if k not in figs:
            raise T.BenchError(f"spread_{tag} printed no {k}")
    p = {k: figs[k] for k in need}
    p.update(temp_c=temp_c, code=code,
             gl=F.line_conductance(fx, temp_c))
    return p


def main():
    if sys.argv[1:]:
        raise T.BenchError(f"spread takes no options, not {' '.join(sys.argv[1:])!r}")
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    fx = fixture()
    vt, tt = float(T.env("SIGNOFF_TRIM_VDD")), float(T.env("SIGNOFF_TRIM_TEMP"))
    vdd, temp = float(T.env("SIGNOFF_VDD")), float(T.env("SIGNOFF_TEMP"))
    code = T.bracket_onset(T.onset_probe(folder, vt, tt), 15)
    trim = run_point(folder, "trim", code, tt, vt, fx)
    i0 = trim["i0"]
    tmp = run_point(folder, "temp", code, temp, vt, fx, i0)
    cor = run_point(folder, "corner", code, temp, vdd, fx, i0)
    # the trim lands at the onset or one code above it (decision_at_onset): x at onset + 1 too
    if code >= 31:
        raise T.BenchError(f"onset code {code}: no code above it in the DAC")
    p1 = run_point(folder, "corner_p1", code + 1, temp, vdd, fx, i0)
    parts = meas.spread_parts(trim, tmp, cor, I_STEP)
    print(f"code = {code}")
    for tag, p in (("trim", trim), ("temp", tmp), ("corner", cor)):
        print(f"itail_{tag}_ma = {p['itail'] * 1e3:.4f}")
        print(f"vtail_{tag}_v = {p['vtail']:.4f}")
        print(f"viin_{tag}_v = {p['viin']:.4f}")
        print(f"iu_{tag}_ua = {p['iideal'] / (P_N + code) * 1e6:.4f}")
        print(f"gl_{tag}_ms = {p['gl'] * 1e3:.4f}")
        print(f"g_{tag}_ms = {p['g_chain'] * 1e3:.4f}")
    for k, v in parts.items():
        print(f"{k} = {v:.4f}")
    print(f"itail_p1_ma = {p1['itail'] * 1e3:.4f}")
    print(f"x_p1 = {p1['g_chain'] / p1['gl']:.4f}")


if __name__ == "__main__":
    T.run_bench("spread", main)
