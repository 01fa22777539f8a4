#!/usr/bin/env python3
"""whole: Sikar's product sequence, the main function on transistors.

1. Trim: the die powers up at the trim supply and temperature (corner params) with the corner's
   process, and its own sequencer (RTL under d_cosim) runs the test-mode search.
2. Use: the same die (same header, seed and device order) powers up at the corner's supply and
   temperature with the found code on code_in and load = 1, the tester clock stopped (a fused
   code), and a -30 dBm tone at 6.0 GHz enters port 1 at 0.67 us.
Printed: code and flag of the trim; code_loaded (the code on the DAC's buffers in use);
quiet_uv, the port-2 amplitude before the tone; tone_mv with the tone; gain_db =
20 log(tone_mv / 10 mV) (10 mV: the matched level of -30 dBm). gain_db counts only for a working
trim: with flag = 0, or an oscillating filter (port 2 not below 1 % of the tone's matched level
before the tone), it is -99. Exits non-zero when a run or a measurement fails.
Record option (bench/trimlib.py): --trim-tmax PS, the trim run's step limit.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trimlib as T  # noqa: E402

T_TONE_NS, T_END_NS = 670, 720
TONE_EMF = 0.02  # -30 dBm available from 50 ohm: 20 mV EMF, 10 mV across a matched load
QUIET_UV = 100.0  # 1 % of the tone's matched level (10 mV): port 2 must stay below it before the tone


def use_deck(folder, code, vdd):
    return f"""* Sikar in use: code {code} loaded at power-up, {vdd} V
{T.header()}
{T.core_text()}
{T.tester(folder, vdd, load_code=code, t_test_ns=10 * T_END_NS, tone_amp=TONE_EMF, t_tone_ns=T_TONE_NS)}
* 1 Tohm from every node to ground, as in the trim run (design notes W11)
.option rshunt=1e12
.control
set noaskquit
save v(p2) v(code0_l) v(code1_l) v(code2_l) v(code3_l) v(code4_l)
{chr(10).join(T.probe_lines())}
tran 20p {T_END_NS}n
let codev = (v(code0_l) + 2*v(code1_l) + 4*v(code2_l) + 8*v(code3_l) + 16*v(code4_l)) / {vdd}
meas tran code_loaded find codev at={T_TONE_NS - 5}n
meas tran quiet_pp pp v(p2) from={T_TONE_NS - 50}n to={T_TONE_NS}n
meas tran tone_pp pp v(p2) from={T_TONE_NS + 20}n to={T_END_NS}n
let quiet_uv = quiet_pp / 2 * 1e6
let tone_mv = tone_pp / 2 * 1e3
echo "code_loaded = $&code_loaded"
echo "quiet_uv = $&quiet_uv"
echo "tone_mv = $&tone_mv"
.endc
.end
"""


def main():
    T.parse_record_args(sys.argv[1:])
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    code, flag, a = T.trim(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    b, _ = T.run_ngspice(folder, "use", use_deck(folder, code, vdd))
    T.same_die(a, b)
    for k in ("code_loaded", "quiet_uv", "tone_mv"):
        if k not in b:
            raise T.BenchError(f"use run printed no {k}")
    if abs(b["code_loaded"] - code) > 0.05:
        raise T.BenchError(f"code {code} was not loaded (the DAC's buffers read {b['code_loaded']})")
    valid = flag == 1 and b["quiet_uv"] < QUIET_UV
    gain = T.meas.gain_db(b["tone_mv"], 10.0) if valid else -99.0
    if not valid:
        print("trim not valid (flag 0, or port 2 not quiet): gain not counted", file=sys.stderr)
    print(f"code = {code}")
    print(f"flag = {flag}")
    print(f"code_loaded = {b['code_loaded']:.2f}")
    print(f"quiet_uv = {b['quiet_uv']:.3f}")
    print(f"tone_mv = {b['tone_mv']:.4f}")
    print(f"gain_db = {gain:.3f}")


if __name__ == "__main__":
    T.run_bench("whole", main)
