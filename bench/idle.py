#!/usr/bin/env python3
"""idle: the idle state of normal mode with both ports open (design review H6).

With `idle` = 1 in normal mode the sequencer holds `quench` = 1: the quench switches lift both
tail nodes, the pairs are cut off and each line is left with its own loss (Q 3.4). A port may then
be left unterminated (the LNA switched off, the antenna path switched away). The die is held
through tie cells in normal mode with quench = 1 at code 31 (the largest tail current that the
quench must steer away: no trim is needed, since no code passes current through the pairs),
both ports open (1 Gohm), at the corner's supply and temperature; a 1 mA, 100 ps current kick
into port 1 (50 ps edges) at 20 ns. Prints:
  idle_decay_ns   the last crossing of 1 % of the peak by either resonator's differential
                  voltage after the kick (bench/meas.py worst_decay); the run length after the
                  kick (KICK_RUN_NS) if it never settles;
  idle_idd_ma     the supply current, quenched (the tails keep sinking their current through the
                  quench switches).
Exits non-zero when a run or a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import trimlib as T  # noqa: E402

CODE = 31
T_KICK_NS = 20.0
KICK_RUN_NS = 40.0     # the row allows 20 ns: a passive Q 3.4 line rings down in about 1 ns


def main():
    if sys.argv[1:]:
        raise T.BenchError(f"no options, not {sys.argv[1:]}")
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    control = f"""option method=gear reltol=1e-4
alter rp1 = 1e9
alter r.xport2.r1 = 1e9
tran 10p {T_KICK_NS + KICK_RUN_NS:g}n 0 10p
meas tran idd avg i(vsup) from={T_KICK_NS - 9:g}n to={T_KICK_NS - 1:g}n
let idle_idd_ma = -idd * 1e3
echo "idle_idd_ma = $&idle_idd_ma"
wrdata kick_idle.txt v(a1)-v(b1) v(a2)-v(b2)"""
    kick = f"ikick 0 p1 pulse(0 1m {T_KICK_NS}n 50p 50p 100p 1)"
    figs, _ = T.run_ngspice(folder, "idle", T.held_deck(CODE, 1, vdd, control, kick, quench=1))
    if "idle_idd_ma" not in figs:
        raise T.BenchError("the idle run printed no supply current")
    w = meas.read_wrdata(os.path.join(folder, "kick_idle.txt"))
    decay, settled, _ = meas.worst_decay(w[:, 0], [w[:, 1], w[:, 3]], T_KICK_NS * 1e-9)
    print(f"idle_decay_ns = {decay * 1e9:.2f}")
    if not settled:
        print("idle kick: never settled; idle_decay_ns is the run length", file=sys.stderr)
    print(f"idle_idd_ma = {figs['idle_idd_ma']:.3f}")


if __name__ == "__main__":
    T.run_bench("idle", main)
