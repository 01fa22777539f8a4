#!/usr/bin/env python3
"""trimmed: Sikar after its own test-mode trim, every figure of the die from one trim.

The sequencer trims the die at the trim supply and temperature (corner params) with the
corner's process (bench/trimlib.py). From that one trim:
  code, flag             the search's result;
  quiet_margin_mv,       the decision's margins, read from the trim run's own waveform (the held
  quiet_code,            detector level outp - outn 1 ns before each strobe, relative to the
  last_quiet_mv,         threshold; bench/meas.py decision_margins): the search always tries the
  trip_margin_mv         code it ends at and the code below it. quiet_margin_mv is the smallest
                         margin below the threshold of the trials at codes below the small-signal
                         onset (design review G4: a quiet code must not read oscillating), at
                         quiet_code; a trial at the onset code itself may read either way and sits
                         at the threshold by nature, so its level, when it is the last quiet
                         trial, is printed as last_quiet_mv and is no margin; when the search tried
                         no code below the onset, the bench holds the die at onset - 1 in test
                         mode and runs one trial step there itself (trimlib.held_trial; design
                         review K3), and prints its decision as quiet_held_cmp; trip_margin_mv is
                         the found code's level above the threshold. None of them with flag 0;
  onset_code,            the small-signal onset at the trim point: the code held in test mode at
  code_error, flip_error the trim supply and temperature (whatever the corner's own), Re Y across
                         resonator 1 where Im Y rises through zero, swept until bracketed (design
                         review F3: an onset not bracketed fails the bench); code_error =
                         |code - onset_code|, flip_error = code - onset_code (design review R1).
Then the code is held through tie cells in normal mode and the same die is measured at the
corner's supply and temperature:
  fc_ghz, bw_ghz, il_db  S21 from .ac (port 1 a 50 ohm source, port 2 50 ohm); the centre is the
                         mid-point of the -3 dB edges, the loss is -S21 there (bench/meas.py);
  nf_db                  the noise figure at fc, an estimate from .noise (ngspice has no periodic
                         noise analysis, and its devices are silent in transient), in the standard
                         definition with the port-2 termination left out (trimlib.noise_figure);
  decay_ns               after a 1 mA, 100 ps current kick into port 1 (50 ps edges), the last
                         time the port-2 signal crosses 1 % of its peak; the run length (250 ns)
                         if it never settles;
  idd_ma                 supply current in normal mode, from a transient (a failed operating point
                         would leave latches undecided);
  mu_min, mu_f_ghz       stability with other terminations (design review H6): two-port S from
  stable_gamma,          1 to 14 GHz (.ac driven from each port in turn, the other at 50 ohm);
  gamma_f_ghz            mu_min, the smallest Edwards-Sinsky mu (>= 1: stable with any passive
                         terminations); stable_gamma, the largest |Gamma| that both ports may
                         present at once at any phase and frequency with no natural mode in the
                         loop (bench/meas.py stable_gamma), and where it binds;
  gamma_decay_ns         the same kick with both ports terminated at |Gamma| = GAMMA_KICK at the
                         worst phases of that frequency (a matched pad into a reactance, the
                         same |Gamma| at every frequency): the last crossing of 1 % of the peak
                         by either resonator's differential voltage; the run length after the
                         kick (GAMMA_KICK_NS) if it never settles;
  open_decay_ns,         the same kick with both ports open (a port left unterminated):
  open_vpp_mv            decay as above (run length OPEN_KICK_NS), and the peak-to-peak
                         differential voltage of resonator 1 over the last 10 ns of the run.
Also printed: each trial's code, held level and decision (trialN_code, trialN_mv, trialN_cmp).
Exits non-zero when a run or a measurement fails.
Options for record runs (bench/trimlib.py): --trim-ports 50|open1|open, --line-tc X,
--line-law flat|sqrtf|constq, --wave, --trim-tmax PS, --meas-tmax PS.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import numpy as np  # noqa: E402
import trimlib as T  # noqa: E402

T_KICK_NS = 50.0
T_END_NS = 300.0
# Step limit of the measurement's transient (ps). The kick's ring-down (a few mV at port 2 on a
# node at about 1 V) passes the truncation-error test at steps of half its period, where gear's
# damping shortens it: at 20 ps decay_ns read 1.41 against 2.00 at 10 ps (design notes W9), so the
# limit stays at 10 ps.
MEAS_TMAX_PS = 10
# Stability with other terminations (design review H6): the two-port sweep, the |Gamma| of the
# worst-phase kick (the stable_gamma row's bound: VSWR 9:1 at both ports at once) and the length
# of the kick runs with other terminations after the kick, each longer than its row's limit so
# that an unsettled run (read as its length) fails the row: 60 ns with |Gamma| = 0.8 (row 40 ns;
# the trimmed dice ring down in 6 to 13 ns), 30 ns with both ports open (row 20 ns; a ringing or
# growing die costs ~500 time points a ns, so the run shows growth or decay, not a long decay).
GAMMA_KICK = 0.8
GAMMA_KICK_NS = 60.0
OPEN_KICK_NS = 30.0


def main():
    T.parse_record_args(sys.argv[1:])
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    vt, temp_trim = float(T.env("SIGNOFF_TRIM_VDD")), float(T.env("SIGNOFF_TRIM_TEMP"))
    vdd, temp_c = float(T.env("SIGNOFF_VDD")), float(T.env("SIGNOFF_TEMP"))

    code, flag, a = T.trim(folder)
    trials = T.trim_trials(folder, vt)
    onset = T.bracket_onset(T.onset_probe(folder, vt, temp_trim, a), code)
    margins = meas.decision_margins(trials, code, onset) if flag == 1 else None
    held_quiet = None
    if margins is not None:
        hold = meas.quiet_code_to_hold(margins, onset)
        if hold is not None:
            # the search tried no code below the onset (design review K3): the quiet margin from
            # one trial step at onset - 1 on the same die held at the trim point
            h, d = T.held_trial(folder, hold, vt, a, temp_trim)
            margins.update(quiet_margin=-h, quiet_code=hold)
            held_quiet = (hold, h, d)

    control = f"""option method=gear reltol=1e-4
ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21.txt db(s21)
{T.noise_control()}
tran 10p {T_END_NS}n 0 {T.meas_tmax_ps(MEAS_TMAX_PS):g}p
meas tran idd avg i(vsup) from=40n to=49n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
wrdata kick.txt v(p2)
{T.two_port_control("sp")}
* both ports open, the same kick
alter rp1 = 1e9
alter r.xport2.r1 = 1e9
tran 10p {T_KICK_NS + OPEN_KICK_NS:g}n 0 {T.meas_tmax_ps(MEAS_TMAX_PS):g}p
wrdata kick_open.txt v(a1)-v(b1) v(a2)-v(b2)
echo "open_run = 1"
"""
    kick = f"ikick 0 p1 pulse(0 1m {T_KICK_NS}n 50p 50p 100p 1)"
    extra = kick + "\n" + T.PORT2_SOURCE
    b, log = T.run_ngspice(folder, "measure", T.held_deck(code, 1, vdd, control, extra))
    T.same_die(a, b)
    for k in ("idd_ma", "open_run"):
        if k not in b:
            raise T.BenchError(f"measurement run printed no {k}")
    f_sp, sp = T.two_port_read(folder, "sp")
    mu = meas.mu_edwards_sinsky(sp)
    sg = meas.stable_gamma(f_sp, sp)
    o = meas.read_wrdata(os.path.join(folder, "kick_open.txt"))
    open_decay, open_settled, _ = meas.worst_decay(o[:, 0], [o[:, 1], o[:, 3]], T_KICK_NS * 1e-9)
    last = o[:, 0] >= (T_KICK_NS + OPEN_KICK_NS - 10.0) * 1e-9
    open_vpp = float(np.ptp(o[last, 1])) * 1e3
    t_end = T_KICK_NS + GAMMA_KICK_NS

    # the kick with both ports at |Gamma| = GAMMA_KICK, at the worst phases where the bound binds
    g1, g2 = (GAMMA_KICK * g / abs(g) for g in (sg["g1"], sg["g2"]))
    control = f"""option method=gear reltol=1e-4
alter rp1 = 1e9
alter r.xport2.r1 = 1e9
tran 10p {t_end:g}n 0 {T.meas_tmax_ps(MEAS_TMAX_PS):g}p
wrdata kick_gamma.txt v(a1)-v(b1) v(a2)-v(b2)
echo "gamma_run = 1"
"""
    terms = "\n".join(gamma_port(n, node, g, sg["f_hz"]) for n, node, g in ((1, "p1", g1), (2, "p2", g2)))
    gr, _ = T.run_ngspice(folder, "gamma", T.held_deck(code, 1, vdd, control, kick + "\n" + terms))
    T.same_die(a, gr)
    if "gamma_run" not in gr:
        raise T.BenchError("the |Gamma| kick run did not finish")
    w = meas.read_wrdata(os.path.join(folder, "kick_gamma.txt"))
    g_decay, g_settled, _ = meas.worst_decay(w[:, 0], [w[:, 1], w[:, 3]], T_KICK_NS * 1e-9)
    s = meas.read_wrdata(os.path.join(folder, "s21.txt"))
    pb = meas.s21_passband(s[:, 0], s[:, 1])
    nf = T.noise_figure(folder, log, pb["fc_ghz"] * 1e9, temp_c)
    k = meas.read_wrdata(os.path.join(folder, "kick.txt"))
    decay, settled, _ = meas.decay_time(k[:, 0], k[:, 1], T_KICK_NS * 1e-9)

    for i, (te, c, h, d) in enumerate(trials, 1):
        print(f"trial {i} at {te * 1e9:.1f} ns: code {c}, held {h:+.3f} mV, cmp {d}", file=sys.stderr)
    print(f"noise at {pb['fc_ghz']:.3f} GHz, {temp_c:g} C: F_T with the termination counted "
          f"{nf['f_t_all']:.3f}, without {nf['f_t']:.3f}; gain from EMF {nf['gain_db']:.2f} dB; shares "
          + ", ".join(f"{n} {v:.2e}" for n, v in nf["shares"].items()), file=sys.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    for i, (_, c, h, d) in enumerate(trials, 1):
        print(f"trial{i}_code = {c}")
        print(f"trial{i}_mv = {h:.3f}")
        print(f"trial{i}_cmp = {d}")
    if margins is None:
        print("flag 0: the search ended at no code, no decision margins", file=sys.stderr)
    else:
        if held_quiet is not None:
            print(f"the search tried no code below the onset ({onset}): quiet margin from a trial "
                  f"at code {held_quiet[0]} on the held die, held {held_quiet[1]:+.3f} mV, cmp "
                  f"{held_quiet[2]}", file=sys.stderr)
            print(f"quiet_held_cmp = {held_quiet[2]}")
        print(f"quiet_margin_mv = {margins['quiet_margin']:.3f}")
        print(f"quiet_code = {margins['quiet_code']}")
        if margins["last_quiet"] is not None:
            print(f"last_quiet_mv = {margins['last_quiet']:.3f}")
        print(f"trip_margin_mv = {margins['trip_margin']:.3f}")
    print(f"onset_code = {onset}")
    print(f"code_error = {abs(code - onset)}")
    print(f"flip_error = {code - onset}")
    print(f"fc_ghz = {pb['fc_ghz']:.4f}")
    print(f"bw_ghz = {pb['bw_ghz']:.4f}")
    print(f"il_db = {pb['il_db']:.3f}")
    print(f"nf_db = {nf['nf_db']:.3f}")
    print(f"decay_ns = {decay * 1e9:.2f}")
    if not settled:
        print("kick: the port-2 signal never settled; decay_ns is the run length", file=sys.stderr)
    print(f"idd_ma = {b['idd_ma']:.3f}")
    i_mu = int(np.argmin(mu))
    print(f"mu_min = {mu[i_mu]:.4f}")
    print(f"mu_f_ghz = {f_sp[i_mu] / 1e9:.3f}")
    print(f"stable_gamma = {sg['gamma']:.4f}")
    print(f"gamma_f_ghz = {sg['f_hz'] / 1e9:.3f}")
    print(f"worst phases at {sg['f_hz'] / 1e9:.3f} GHz: Gamma1 {abs(g1):.2f} at {np.angle(g1, deg=True):+.1f} deg, "
          f"Gamma2 {abs(g2):.2f} at {np.angle(g2, deg=True):+.1f} deg", file=sys.stderr)
    print(f"gamma_decay_ns = {g_decay * 1e9:.2f}")
    if not g_settled:
        print(f"kick at |Gamma| = {GAMMA_KICK}: never settled; gamma_decay_ns is the run length", file=sys.stderr)
    print(f"open_decay_ns = {open_decay * 1e9:.2f}")
    print(f"open_vpp_mv = {open_vpp:.1f}")
    if not open_settled:
        print("kick with both ports open: never settled; open_decay_ns is the run length", file=sys.stderr)


def gamma_port(n, node, gamma, f_hz):
    """Bench termination of port n presenting gamma at f_hz (and |gamma| at every frequency):
    a matched T attenuator into a lossless reactance to ground (bench/meas.py gamma_termination);
    no part of the die."""
    r_ser, r_sh, kind, value = meas.gamma_termination(gamma, f_hz)
    lines = [f"rg{n}a {node} g{n}m {r_ser:.6g}", f"rg{n}b g{n}m g{n}n {r_ser:.6g}", f"rg{n}s g{n}m 0 {r_sh:.6g}"]
    lines.append({"l": f"lg{n} g{n}n 0 {value:.6g}", "c": f"cg{n} g{n}n 0 {value:.6g}",
                  "short": f"rg{n}t g{n}n 0 1m", "open": f"rg{n}t g{n}n 0 1e9"}[kind])
    return "\n".join(lines)


if __name__ == "__main__":
    T.run_bench("trimmed", main)
