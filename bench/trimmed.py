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
                         trial, is printed as last_quiet_mv and is no margin; trip_margin_mv is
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
                         would leave latches undecided).
Also printed: each trial's code, held level and decision (trialN_code, trialN_mv, trialN_cmp).
Exits non-zero when a run or a measurement fails.
Options for record runs (bench/trimlib.py): --trim-ports 50|open1|open, --line-tc X, --wave,
--trim-tmax PS, --meas-tmax PS.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import trimlib as T  # noqa: E402

T_KICK_NS = 50.0
T_END_NS = 300.0
# Step limit of the measurement's transient (ps). The kick's ring-down (a few mV at port 2 on a
# node at about 1 V) passes the truncation-error test at steps of half its period, where gear's
# damping shortens it: at 20 ps decay_ns read 1.41 against 2.00 at 10 ps (design notes W9), so the
# limit stays at 10 ps.
MEAS_TMAX_PS = 10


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

    control = f"""option method=gear reltol=1e-4
ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21.txt db(s21)
{T.NOISE_CONTROL}
tran 10p {T_END_NS}n 0 {T.meas_tmax_ps(MEAS_TMAX_PS):g}p
meas tran idd avg i(vsup) from=40n to=49n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
wrdata kick.txt v(p2)"""
    extra = f"ikick 0 p1 pulse(0 1m {T_KICK_NS}n 50p 50p 100p 1)"
    b, log = T.run_ngspice(folder, "measure", T.held_deck(code, 1, vdd, control, extra))
    T.same_die(a, b)
    if "idd_ma" not in b:
        raise T.BenchError("measurement run printed no idd_ma")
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
        if margins["quiet_margin"] is None:
            print(f"the search tried no code below the onset ({onset}): no quiet margin", file=sys.stderr)
        else:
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


if __name__ == "__main__":
    T.run_bench("trimmed", main)
