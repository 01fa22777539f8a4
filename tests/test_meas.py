"""Tests of Sikar's own measurements (bench/meas.py): known answers, both orders where a
worst is picked, and inputs that must fail."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import meas  # noqa: E402

F = np.linspace(4e9, 8e9, 4001)


def lorentz_db(f0=6.0e9, bw=1.2e9, peak_db=-2.0):
    h = 10 ** (peak_db / 20) / (1 + 1j * (F - f0) / (bw / 2))
    return 20 * np.log10(np.abs(h))


def test_passband_lorentzian_known_answer():
    r = meas.s21_passband(F, lorentz_db())
    assert r["fc_ghz"] == pytest.approx(6.0, abs=1e-3)
    # edges at 3.000 dB, not at half power (3.010 dB): 1.2 GHz * sqrt(10^0.3 - 1)
    assert r["bw_ghz"] == pytest.approx(1.2 * math.sqrt(10 ** 0.3 - 1), rel=1e-4)
    assert r["il_db"] == pytest.approx(2.0, abs=0.01)     # loss is positive: sign checked
    assert r["f_lo_ghz"] == pytest.approx(5.4014, abs=2e-4)
    assert r["f_hi_ghz"] == pytest.approx(6.5986, abs=2e-4)


def test_passband_asymmetric_edges_not_swapped():
    # 10 dB/GHz below the peak at 6.0 GHz, 20 dB/GHz above: edges 5.70 and 6.15 GHz.
    s = np.where(F < 6e9, -1.0 - 10 * (6e9 - F) / 1e9, -1.0 - 20 * (F - 6e9) / 1e9)
    r = meas.s21_passband(F, s)
    assert r["f_lo_ghz"] == pytest.approx(5.70, abs=1e-3)
    assert r["f_hi_ghz"] == pytest.approx(6.15, abs=1e-3)
    assert r["fc_ghz"] == pytest.approx(5.925, abs=1e-3)
    assert r["bw_ghz"] == pytest.approx(0.45, abs=1e-3)
    # the mirror image moves the centre the other way
    s2 = np.where(F < 6e9, -1.0 - 20 * (6e9 - F) / 1e9, -1.0 - 10 * (F - 6e9) / 1e9)
    r2 = meas.s21_passband(F, s2)
    assert r2["fc_ghz"] == pytest.approx(6.075, abs=1e-3)
    # the insertion loss is at the centre, not at the peak
    assert r["il_db"] == pytest.approx(1.0 + 10 * 0.075, abs=1e-2)


@pytest.mark.parametrize("bad", [
    (np.array([]), np.array([])),
    (F, np.full_like(F, np.nan)),
    (F[::-1], lorentz_db()),
    (F, np.full_like(F, -3.0)),             # flat: no edges
    (F[:100], lorentz_db()),                # unequal lengths
    (F[(F > 5.9e9) & (F < 6.1e9)], lorentz_db()[(F > 5.9e9) & (F < 6.1e9)]),  # edges outside
])
def test_passband_rejects_bad_input(bad):
    with pytest.raises(meas.MeasureError):
        meas.s21_passband(*bad)


T = np.linspace(0, 300e-9, 300001)


def ring(tau, t0=10e-9, f=6e9, amp=0.05, dc=0.6):
    env = np.where(T >= t0, amp * np.exp(-(T - t0) / tau), 0.0)
    return dc + env * np.sin(2 * np.pi * f * (T - t0) + 0.3)


def test_decay_known_answer():
    d, settled, peak = meas.decay_time(T, ring(20e-9), 10e-9)
    assert settled
    assert peak == pytest.approx(0.05, rel=0.01)
    assert d == pytest.approx(20e-9 * math.log(100), abs=0.2e-9)   # 92.1 ns
    d2, _, _ = meas.decay_time(T, ring(10e-9), 10e-9)
    assert d2 == pytest.approx(10e-9 * math.log(100), abs=0.2e-9)  # halves with tau


def test_decay_unsettled_gives_run_length():
    v = 0.6 + np.where(T >= 10e-9, 0.02 * np.sin(2 * np.pi * 6e9 * T), 0)
    d, settled, _ = meas.decay_time(T, v, 10e-9)
    assert not settled
    assert d == pytest.approx(290e-9, rel=1e-6)
    grow = 0.6 + np.where(T >= 10e-9, 1e-3 * np.exp((T - 10e-9) / 50e-9)
                          * np.sin(2 * np.pi * 6e9 * T), 0)
    d, settled, _ = meas.decay_time(T, grow, 10e-9)
    assert not settled


@pytest.mark.parametrize("args", [
    (T, np.full_like(T, 0.6), 10e-9),            # no response at all
    (T, ring(20e-9), 400e-9),                     # kick outside the record
    (T[:10], ring(20e-9)[:10], 0.0),              # unequal lengths
    (T, np.where(T > 1e-7, np.nan, 0.6), 10e-9),  # NaN
])
def test_decay_rejects_bad_input(args):
    with pytest.raises(meas.MeasureError):
        meas.decay_time(*args)


def tank(g, f0, c=0.28e-12):
    w, w0 = 2 * np.pi * F, 2 * np.pi * f0
    return g + 1j * (w * c - w0 ** 2 * c / w)


def test_oscillates_single_tank_both_signs():
    y = tank(1e-3, 6e9)
    unstable, modes, gs = meas.oscillates(F, y.real, y.imag)
    assert not unstable
    assert modes[0] == pytest.approx(6e9, rel=1e-4)
    assert gs[0] == pytest.approx(1e-3, rel=1e-6)
    y = tank(-1e-3, 6e9)
    unstable, _, gs = meas.oscillates(F, y.real, y.imag)
    assert unstable and gs[0] < 0


@pytest.mark.parametrize("order", [(1e-3, -1e-3), (-1e-3, 1e-3)])
def test_oscillates_two_modes_either_order(order):
    # two tanks in series seen by the probe: each rising zero of Im Y near its own f0
    z = 1 / tank(order[0], 5.5e9) + 1 / tank(order[1], 6.5e9)
    y = 1 / z
    unstable, modes, gs = meas.oscillates(F, y.real, y.imag)
    assert unstable
    assert any(g < 0 for g in gs) and any(g > 0 for g in gs)


def test_oscillates_rejects_no_crossing():
    with pytest.raises(meas.MeasureError):
        meas.oscillates(F, np.ones_like(F), np.ones_like(F))


def test_onset_code():
    assert meas.onset_code({3: False, 4: False, 5: True, 6: True}) == 5
    assert meas.onset_code({6: True, 5: True, 4: False}) == 5      # order of the dict
    assert meas.onset_code({0: True, 1: True}) == 0
    for bad in ({}, {3: False, 4: False}, {4: False, 5: True, 6: False}, {5: True, 6: True}):
        with pytest.raises(meas.MeasureError):
            meas.onset_code(bad)


def test_gain_db():
    assert meas.gain_db(20e-3, 10e-3) == pytest.approx(6.0206, abs=1e-3)
    assert meas.gain_db(5e-3, 10e-3) == pytest.approx(-6.0206, abs=1e-3)
    for bad in ((0, 1), (1, 0), (-1, 1), (float("nan"), 1)):
        with pytest.raises(meas.MeasureError):
            meas.gain_db(*bad)


def test_read_wrdata(tmp_path):
    p = tmp_path / "ok.txt"
    p.write_text(" 1.0 2.0 1.0 3.0\n 2.0 4.0 2.0 5.0\n")
    a = meas.read_wrdata(p)
    assert a.shape == (2, 4) and a[1, 3] == 5.0
    g = tmp_path / "bad.txt"
    g.write_text(" 1.0 2.0\n 2.0 oops\n")
    with pytest.raises(meas.MeasureError):
        meas.read_wrdata(g)
    e = tmp_path / "empty.txt"
    e.write_text("")
    with pytest.raises(meas.MeasureError):
        meas.read_wrdata(e)
    with pytest.raises(OSError):
        meas.read_wrdata(tmp_path / "missing.txt")


# --- the trials of a trim run (strobe_trials, decision_margins)
VT = 1.2
T_TR = np.arange(0, 1000e-9, 0.1e-9)
EDGES = (200e-9, 400e-9, 600e-9)


def trim_waveform(codes=(16, 8, 12), held=(0.012, -0.007, -0.0002), cmps=(1, 0, 0)):
    """Strobes rising at EDGES (0.2 ns ramps); the code under trial and the detector's held level
    (with a slow slope, so that the read instant matters) stand from 150 ns before each edge; the
    comparator settles 2 ns after each edge to its decision and returns low before the next."""
    s = np.zeros_like(T_TR)
    c = np.zeros_like(T_TR)
    h = np.zeros_like(T_TR)
    q = np.zeros_like(T_TR)
    for te, k, hv, d in zip(EDGES, codes, held, cmps):
        s = np.maximum(s, VT * np.clip((T_TR - te) / 0.2e-9, 0, 1) * (T_TR < te + 20e-9))
        win = (T_TR >= te - 150e-9) & (T_TR < te + 30e-9)
        c[win] = k
        h[win] = hv + 1e3 * (T_TR[win] - te)   # 1 mV/us slope: 1 ns early reads hv - 1 uV
        q[(T_TR >= te + 2e-9) & (T_TR < te + 25e-9)] = VT * d
    return T_TR, s, c, h, q


def test_strobe_trials_known_answer():
    tr = meas.strobe_trials(*trim_waveform(), VT, 1e-9, 15e-9)
    assert [k for _, k, _, _ in tr] == [16, 8, 12]
    assert [d for _, _, _, d in tr] == [1, 0, 0]
    for (te, _, h, _), e, hv in zip(tr, EDGES, (0.012, -0.007, -0.0002)):
        assert te == pytest.approx(e + 0.1e-9, abs=1e-12)   # the crossing of VT/2 on the ramp
        assert h == pytest.approx(hv - 0.9e-6, abs=1e-9)     # read 1 ns before the crossing


def test_strobe_trials_reads_after_the_edge_not_before():
    # a comparator that decides only 10 ns after the edge: read at 15 ns it counts, at 5 ns not
    t, s, c, h, q = trim_waveform()
    q = np.zeros_like(t)
    q[(t >= EDGES[0] + 10e-9) & (t < EDGES[0] + 25e-9)] = VT
    assert [d for *_, d in meas.strobe_trials(t, s, c, h, q, VT, 1e-9, 15e-9)] == [1, 0, 0]
    assert [d for *_, d in meas.strobe_trials(t, s, c, h, q, VT, 1e-9, 5e-9)] == [0, 0, 0]


def test_strobe_trials_takes_a_repeated_time_point():
    t, s, c, h, q = trim_waveform()
    i = 1000
    rep = [np.insert(a, i, a[i]) for a in (t, s, c, h, q)]
    assert meas.strobe_trials(*rep, VT, 1e-9, 15e-9) == meas.strobe_trials(t, s, c, h, q, VT, 1e-9, 15e-9)


@pytest.mark.parametrize("damage", ["no_edge", "half_code", "undecided", "nan", "late_edge", "short",
                                    "time_falls"])
def test_strobe_trials_rejects_bad_input(damage):
    t, s, c, h, q = trim_waveform()
    if damage == "no_edge":
        s = np.zeros_like(t)
    elif damage == "half_code":
        c = c + 0.5
    elif damage == "undecided":
        q = np.where(q > 0, 0.5 * VT, 0.0)
    elif damage == "nan":
        h = h.copy()
        h[100] = np.nan
    elif damage == "late_edge":
        t, s, c, h, q = (a[t < EDGES[2] + 10e-9] for a in (t, s, c, h, q))
    elif damage == "short":
        q = q[:-1]
    elif damage == "time_falls":
        t = t.copy()
        t[500], t[501] = t[501], t[500]
    with pytest.raises(meas.MeasureError):
        meas.strobe_trials(t, s, c, h, q, VT, 1e-9, 15e-9)


def trials(*rows):
    return [(i * 160e-9, k, h, d) for i, (k, h, d) in enumerate(rows)]


def test_decision_margins_known_answer_and_sign():
    # tt's search: 16 oscillates, 8, 12, 14, 15 quiet; ends at 16; onset 15 (read quiet)
    tr = trials((16, 12.09, 1), (8, -6.94, 0), (12, -6.80, 0), (14, -6.86, 0), (15, -0.19, 0))
    m = meas.decision_margins(tr, 16, 15)
    assert m["quiet_margin"] == pytest.approx(6.80)   # worst below the onset: code 12, positive
    assert m["quiet_code"] == 12
    assert m["trip_margin"] == pytest.approx(12.09)
    assert m["last_quiet"] == pytest.approx(-0.19)    # the onset code's trial: no margin
    # the same trials with onset 16 (the trim at the onset): code 15 is the worst below it
    m = meas.decision_margins(tr, 16, 16)
    assert m["quiet_margin"] == pytest.approx(0.19) and m["quiet_code"] == 15


def test_decision_margins_picks_the_worst_either_order():
    a = trials((16, 12.0, 1), (8, -3.0, 0), (12, -7.0, 0), (14, -6.0, 0), (15, -5.0, 0))
    b = trials((16, 12.0, 1), (8, -7.0, 0), (12, -3.0, 0), (14, -5.0, 0), (15, -6.0, 0))
    assert meas.decision_margins(a, 16, 16)["quiet_margin"] == pytest.approx(3.0)
    assert meas.decision_margins(a, 16, 16)["quiet_code"] == 8
    assert meas.decision_margins(b, 16, 16)["quiet_margin"] == pytest.approx(3.0)
    assert meas.decision_margins(b, 16, 16)["quiet_code"] == 12


def test_decision_margins_takes_each_codes_last_trial_either_order():
    a = trials((21, 2.0, 1), (20, -6.6, 0), (21, 3.5, 1))
    b = trials((21, 3.5, 1), (20, -6.6, 0), (21, 2.0, 1))
    assert meas.decision_margins(a, 21, 21)["trip_margin"] == pytest.approx(3.5)
    assert meas.decision_margins(b, 21, 21)["trip_margin"] == pytest.approx(2.0)
    assert meas.decision_margins(a, 21, 21)["quiet_margin"] == pytest.approx(6.6)


def test_decision_margins_no_trial_below_the_onset():
    # onset 16, trim at 17: 16 quiet, then 24, 20, 18, 17 oscillate; nothing below 16 was tried
    tr = trials((16, -0.3, 0), (24, 30.0, 1), (20, 20.0, 1), (18, 9.0, 1), (17, 4.0, 1))
    m = meas.decision_margins(tr, 17, 16)
    assert m["quiet_margin"] is None and m["last_quiet"] == pytest.approx(-0.3)


def test_quiet_margin_never_empty_when_the_first_trial_is_the_onset():
    # design review K3: a held-out sample at tt, onset 16: its first trial (16) read quiet at
    # -3.67 mV and every later one (24, 20, 18, 17) above the onset; trimmed to 17
    tr = trials((16, -3.67, 0), (24, 33.0, 1), (20, 21.0, 1), (18, 10.0, 1), (17, 4.2, 1))
    m = meas.decision_margins(tr, 17, 16)
    assert m["quiet_margin"] is None                       # no trial below the onset
    assert m["last_quiet"] == pytest.approx(-3.67)          # the onset's own trial: no margin
    assert m["trip_margin"] == pytest.approx(4.2)
    assert meas.quiet_code_to_hold(m, 16) == 15             # the bench measures onset - 1 itself
    # a search that did try a code below the onset needs no held run
    tr = trials((16, 12.0, 1), (8, -6.9, 0), (12, -6.8, 0), (14, -6.9, 0), (15, -0.2, 0))
    assert meas.quiet_code_to_hold(meas.decision_margins(tr, 16, 16), 16) is None


def test_quiet_code_to_hold_at_onset_zero_fails():
    tr = trials((16, 30.0, 1), (8, 25.0, 1), (4, 20.0, 1), (2, 15.0, 1), (1, 9.0, 1), (0, 4.0, 1))
    with pytest.raises(meas.MeasureError):
        meas.quiet_code_to_hold(meas.decision_margins(tr, 0, 0), 0)


def test_decision_margins_at_code_zero_has_no_quiet_trial():
    tr = trials((16, 30.0, 1), (8, 25.0, 1), (4, 20.0, 1), (2, 15.0, 1), (1, 9.0, 1), (0, 4.0, 1))
    m = meas.decision_margins(tr, 0, 0)
    assert m["quiet_margin"] is None and m["last_quiet"] is None and m["trip_margin"] == 4.0
    # ending at 1 after code 0 read quiet: the quiet trial is code 0
    tr = trials((16, 30.0, 1), (8, 25.0, 1), (4, 20.0, 1), (2, 15.0, 1), (1, 9.0, 1), (0, -5.0, 0))
    m = meas.decision_margins(tr, 1, 1)
    assert (m["quiet_margin"], m["trip_margin"]) == pytest.approx((5.0, 9.0))


@pytest.mark.parametrize("tr,found", [
    (trials((16, 12.0, 1), (8, -6.9, 0)), 16),           # code 15 never tried
    (trials((16, 12.0, 1), (15, -0.2, 0)), 14),          # the found code never tried
    (trials((16, -2.0, 0), (15, -0.2, 0)), 16),          # the found code read quiet
    (trials((16, 12.0, 1), (15, 0.5, 1)), 16),           # the code below read oscillating
])
def test_decision_margins_rejects_inconsistent_trials(tr, found):
    with pytest.raises(meas.MeasureError):
        meas.decision_margins(tr, found, 15)


# -- the spread of x after the trim (meas.spread_parts, meas.x_spread) --

def spread_run(itail, idac, iideal, g_chain, g_fixed, g_step, gl):
    return dict(itail=itail, idac=idac, iideal=iideal, g_chain=g_chain, g_fixed=g_fixed,
                g_step=g_step, gl=gl)


def spread_runs():
    # trim point: x = 2.0 / 2.0 = 1
    trim = spread_run(1.0, 0.2, 0.2, 2.0e-3, 2.0e-3, 2.04e-3, 2.0e-3)
    # hot: the line's conductance +10 %, the pair's -G at I0 -10 %, the chain's -G 0.9 of the
    # fixed current's; the tail current -10 % (reference -5 %, DAC headroom 0.18 / 0.19)
    temp = spread_run(0.9, 0.18, 0.19, 1.62e-3, 1.8e-3, 1.84e-3, 2.2e-3)
    # low supply: the chain's -G -5 %, with the pair at I0 unchanged, slope 0.5 at the corner
    corner = spread_run(0.855, 0.171, 0.19, 1.539e-3, 1.8e-3, 1.8e-3 * 1.02 ** 0.5, 2.2e-3)
    return trim, temp, corner


def test_spread_parts_known_answer_and_signs():
    r = meas.spread_parts(*spread_runs())
    assert r["x_trim"] == pytest.approx(1.0)
    assert r["x_temp"] == pytest.approx(1.62 / 2.2)
    assert r["x"] == pytest.approx(1.539 / 2.2)
    assert r["drift_pct"] == pytest.approx(100 * (1.539 / 2.2 - 1))
    assert r["temp_line_pct"] == pytest.approx(100 * (1 / 1.1 - 1))     # more loss lowers x
    assert r["temp_pair_pct"] == pytest.approx(-10.0)
    assert r["temp_tail_pct"] == pytest.approx(-10.0)
    assert r["temp_itail_pct"] == pytest.approx(-10.0)
    assert r["temp_iref_pct"] == pytest.approx(-5.0)
    assert r["temp_idac_pct"] == pytest.approx(100 * (0.18 / 0.19 - 1))
    assert r["temp_imirror_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["supply_pct"] == pytest.approx(-5.0)
    assert r["supply_line_pct"] == pytest.approx(0.0, abs=1e-9)
    assert r["supply_tail_pct"] == pytest.approx(-5.0)
    assert r["supply_idac_pct"] == pytest.approx(100 * (0.171 / 0.18 - 1))
    assert r["pair_slope"] == pytest.approx(0.5, rel=1e-6)
    # the parts multiply to the whole drift
    tot = (1 + r["temp_pct"] / 100) * (1 + r["supply_pct"] / 100)
    assert tot == pytest.approx(1 + r["drift_pct"] / 100)
    t = (1 + r["temp_line_pct"] / 100) * (1 + r["temp_pair_pct"] / 100) * (1 + r["temp_tail_pct"] / 100)
    assert t == pytest.approx(1 + r["temp_pct"] / 100)


def test_spread_parts_steps_not_swapped():
    trim, temp, corner = spread_runs()
    r = meas.spread_parts(trim, corner, temp)     # supply step taken first: its signs flip
    assert r["supply_pct"] == pytest.approx(100 * (1 / 0.95 - 1))
    assert r["x"] == pytest.approx(1.62 / 2.2)


@pytest.mark.parametrize("damage", [
    lambda rs: rs[0].pop("g_fixed"),
    lambda rs: rs[1].update(gl=float("nan")),
    lambda rs: rs[2].update(g_chain=-1e-3),
    lambda rs: rs[2].update(itail="1.0"),
    lambda rs: rs[1].update(idac=0.0),
])
def test_spread_parts_rejects_bad_input(damage):
    rs = list(spread_runs())
    damage(rs)
    with pytest.raises(meas.MeasureError):
        meas.spread_parts(*rs)


def test_spread_parts_rejects_a_step_of_one():
    with pytest.raises(meas.MeasureError):
        meas.spread_parts(*spread_runs(), step=1.0)


@pytest.mark.parametrize("order", [0, 1])
def test_x_spread_picks_both_ends_in_either_order(order):
    items = [("slow_hot", 0.92), ("tt", 0.98), ("slow_cold", 1.02), ("fast_cold", 0.96)]
    if order:
        items.reverse()
    ratio, hi, lo = meas.x_spread(dict(items))
    assert ratio == pytest.approx(1.02 / 0.92)
    assert (hi, lo) == ("slow_cold", "slow_hot")


@pytest.mark.parametrize("xs", [{}, {"tt": 1.0}, {"tt": 1.0, "ss": 0.0},
                                {"tt": 1.0, "ss": float("inf")}, {"tt": 1.0, "ss": None}])
def test_x_spread_rejects_bad_input(xs):
    with pytest.raises(meas.MeasureError):
        meas.x_spread(xs)
