#!/usr/bin/env python3
"""trimmed: Sikar after its own test-mode trim, measured at the corner.

The sequencer trims the die at the trim supply and temperature (corner params) with the
corner's process; the code is then held through tie cells and the same die is measured at the
corner's supply and temperature:
  fc_ghz, bw_ghz, il_db  S21 from .ac (port 1 a 50 ohm source, port 2 50 ohm); the centre is the
                         mid-point of the -3 dB edges, the loss is -S21 there (bench/meas.py);
  decay_ns               after a 1 mA, 100 ps current kick into port 1 (50 ps edges), the last
                         time the port-2 signal crosses 1 % of its peak; the run length (250 ns)
                         if it never settles;
  idd_ma                 supply current in normal mode, from a transient (a failed operating point
                         would leave latches undecided).
Also printed: code and flag of the trim. Exits non-zero when a run or a measurement fails.
Options for record runs (bench/trimlib.py): --trim-ports 50|open1|open, --line-tc X.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import trimlib as T  # noqa: E402

T_KICK_NS = 50.0
T_END_NS = 300.0


def main():
    T.parse_record_args(sys.argv[1:])
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    control = f"""option method=gear reltol=1e-4
ac lin 601 3e9 9e9
let s21 = 2 * v(p2)
wrdata s21.txt db(s21)
tran 10p {T_END_NS}n 0 10p
meas tran idd avg i(vsup) from=40n to=49n
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
wrdata kick.txt v(p2)"""
    extra = f"ikick 0 p1 pulse(0 1m {T_KICK_NS}n 50p 50p 100p 1)"
    b, _ = T.run_ngspice(folder, "measure", T.held_deck(code, 1, vdd, control, extra))
    T.same_die(a, b)
    s = meas.read_wrdata(os.path.join(folder, "s21.txt"))
    pb = meas.s21_passband(s[:, 0], s[:, 1])
    k = meas.read_wrdata(os.path.join(folder, "kick.txt"))
    decay, settled, _ = meas.decay_time(k[:, 0], k[:, 1], T_KICK_NS * 1e-9)
    if "idd_ma" not in b:
        raise T.BenchError("measurement run printed no idd_ma")
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"fc_ghz = {pb['fc_ghz']:.4f}")
    print(f"bw_ghz = {pb['bw_ghz']:.4f}")
    print(f"il_db = {pb['il_db']:.3f}")
    print(f"decay_ns = {decay * 1e9:.2f}")
    if not settled:
        print("kick: the port-2 signal never settled; decay_ns is the run length", file=sys.stderr)
    print(f"idd_ma = {b['idd_ma']:.3f}")


if __name__ == "__main__":
    T.run_bench("trimmed", main)
