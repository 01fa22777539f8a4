#!/usr/bin/env python3
"""k_tradeoff: the normal-mode fraction k against loss and the stable region (design review H6),
a record outside the sign-off (make k-tradeoff).

The die is trimmed once at the trim supply and temperature (bench/trimlib.py), as `trimmed` does.
The drawn fraction at the trim code c_t is k = (3/7)(15 + c_t)/(11 + c_t): the test-mode tail
current is 20 I_u (11 + c_t), the normal-mode one at a held code c is (3/7) 20 I_u (15 + c) (the
DAC's normal-mode pedestal of 15 units, frac_mirror's 7 diode units). Another fraction k' is the
normal-mode current at a held code c with (15 + c) = (7/3) k' (11 + c_t), rounded; each row prints
the fraction that code gives, k_eff = (3/7)(15 + c)/(11 + c_t) (the DAC's own error, under 1 %,
left out), and drawn_k, the drawn fraction at the trim code. At each code,
held in normal mode at the corner's supply and temperature in one ngspice run: S21's passband
(fc, bw, il; bench/meas.py s21_passband) and, from the two-port S from 1 to 14 GHz, mu_min and
stable_gamma (bench/meas.py). Prints, for each k' of K_TARGETS, kNN_code, kNN_eff, kNN_fc_ghz,
kNN_bw_ghz, kNN_il_db, kNN_mu_min, kNN_stable_gamma (NN = 100 k'). Exits non-zero when a run or
a measurement fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
import numpy as np  # noqa: E402
import trimlib as T  # noqa: E402

N_RATIO = 3 / 7          # diode units, test over normal mode (design/frac_mirror.spice)
P_TEST, P_NORM = 11, 15  # the DAC's pedestal in test and normal mode (design/dac.spice)
K_TARGETS = (0.40, 0.45, 0.50, 0.55, 0.60)


def codes_for(code_trim):
    """{k': held code} for the targets whose code lies in the DAC."""
    out = {}
    for k in K_TARGETS:
        c = int(round(k / N_RATIO * (P_TEST + code_trim) - P_NORM))
        if 0 <= c <= 31:
            out[k] = c
    return out


def main():
    T.parse_record_args(sys.argv[1:])
    folder = T.env("SIGNOFF_DIR")
    T.spiceinit(folder)
    vdd = float(T.env("SIGNOFF_VDD"))
    code, flag, a = T.trim(folder)
    if flag != 1:
        raise T.BenchError("the trim found no onset (flag 0)")
    held = codes_for(code)
    first = next(iter(held.values()))
    src = "\n".join(f"vcb{i} {b}_l 0 dc {((first >> i) & 1) * vdd:g}" for i, b in enumerate(T.CODE_BITS))
    steps = ["option method=gear reltol=1e-4"]
    for c in sorted(set(held.values())):
        steps += [f"alter vcb{i} dc = {((c >> i) & 1) * vdd:g}" for i in range(5)]
        steps += [T.two_port_control(f"k_c{c}"), f'echo "swept_c{c} = 1"']
    deck = T.held_deck(first, 1, vdd, "\n".join(steps), extra=src + "\n" + T.PORT2_SOURCE,
                       driven=T.CODE_BITS)
    figs, _ = T.run_ngspice(folder, "ktable", deck)
    T.same_die(a, figs)
    print(f"code = {code}")
    print(f"drawn_k = {N_RATIO * (P_NORM + code) / (P_TEST + code):.3f}")
    for k, c in held.items():
        if figs.get(f"swept_c{c}") != 1:
            raise T.BenchError(f"code {c} was not swept")
        f, s = T.two_port_read(folder, f"k_c{c}")
        band = (f >= 3e9) & (f <= 9e9)
        pb = meas.s21_passband(f[band], 20 * np.log10(np.abs(s[band, 1, 0])))
        mu = meas.mu_edwards_sinsky(s)
        sg = meas.stable_gamma(f, s)
        tag = f"k{int(round(100 * k)):02d}"
        print(f"{tag}_code = {c}")
        print(f"{tag}_eff = {N_RATIO * (P_NORM + c) / (P_TEST + code):.3f}")
        print(f"{tag}_fc_ghz = {pb['fc_ghz']:.4f}")
        print(f"{tag}_bw_ghz = {pb['bw_ghz']:.4f}")
        print(f"{tag}_il_db = {pb['il_db']:.3f}")
        print(f"{tag}_mu_min = {np.min(mu):.4f}")
        print(f"{tag}_stable_gamma = {sg['gamma']:.4f}")


if __name__ == "__main__":
    T.run_bench("k_tradeoff", main)
