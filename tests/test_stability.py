"""Tests of the two-port stability measurements (bench/meas.py: two_port_s, mu_edwards_sinsky,
structured_gain, stable_gamma, gamma_termination): known answers, the worst picked in either
order, and inputs that must fail."""

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import meas  # noqa: E402


def series_r(r):
    """Port voltages of a series resistor r between two 50 ohm ports, each driven in turn from
    an EMF of 1 V through its 50 ohm."""
    v_near = (50.0 + r) / (100.0 + r)
    v_far = 50.0 / (100.0 + r)
    return [v_near], [v_far], [v_far], [v_near]


def test_two_port_s_series_resistor_known_answer():
    s = meas.two_port_s(*series_r(100.0))
    assert s[0, 0, 0] == pytest.approx(0.5)          # r / (r + 100)
    assert s[0, 1, 0] == pytest.approx(0.5)          # 100 / (r + 100)
    assert s[0, 0, 1] == pytest.approx(0.5)
    assert s[0, 1, 1] == pytest.approx(0.5)
    # a through (r = 0) is matched and passes everything; sign of S11 for a short to ground
    s0 = meas.two_port_s(*series_r(0.0))
    assert abs(s0[0, 0, 0]) < 1e-12 and s0[0, 1, 0] == pytest.approx(1.0)
    short = meas.two_port_s([0.0], [0.0], [0.0], [0.5])
    assert short[0, 0, 0] == pytest.approx(-1.0)


def test_two_port_s_keeps_the_ports_apart():
    # port 1 reflects, port 2 is matched: the two runs must not be swapped
    s = meas.two_port_s([0.75], [0.1], [0.2], [0.5])
    assert s[0, 0, 0] == pytest.approx(0.5) and s[0, 1, 1] == pytest.approx(0.0)
    assert s[0, 1, 0] == pytest.approx(0.2) and s[0, 0, 1] == pytest.approx(0.4)


def test_mu_of_passive_and_active_two_ports():
    # a matched 3 dB pad (|S21|^2 = 1/2): mu = 1 / |S12 S21| = 2
    pad = np.array([[[0, 2 ** -0.5], [2 ** -0.5, 0]]], dtype=complex)
    assert meas.mu_edwards_sinsky(pad)[0] == pytest.approx(2.0)
    # a lossless through: mu = 1; a port that reflects with gain: mu < 0
    assert meas.mu_edwards_sinsky(np.array([[[0, 1], [1, 0]]], complex))[0] == pytest.approx(1.0)
    gain = np.array([[[1.2, 0.1], [0.1, 0.0]]], dtype=complex)
    assert meas.mu_edwards_sinsky(gain)[0] < 0


@pytest.mark.parametrize("s, mu", [
    ([[0.5, 0], [0, 0.9]], 0.9),                     # two separate ports: the larger reflection
    ([[0.9, 0], [0, 0.5]], 0.9),                     # either order
    ([[0, 2.0], [0.5, 0]], 1.0),                     # a loop through both: sqrt(|S12 S21|), not 2
    ([[0, 0.5], [2.0, 0]], 1.0),
    ([[0.2, 1.3], [1.3, 0.5]], None),                # reciprocal: the largest singular value
])
def test_structured_gain_known_answers(s, mu):
    s = np.array([s], dtype=complex)
    got, phi, lam = meas.structured_gain(s)
    want = mu if mu is not None else np.linalg.svd(s[0], compute_uv=False)[0]
    assert got[0] == pytest.approx(want, rel=1e-9)
    assert abs(lam[0]) == pytest.approx(want, rel=1e-6)


def test_structured_gain_worst_phases_close_the_loop():
    rng = np.random.default_rng(7)
    s = rng.normal(size=(20, 2, 2)) + 1j * rng.normal(size=(20, 2, 2))
    mu, phi, lam = meas.structured_gain(s)
    for k in range(20):
        g = np.diag([np.exp(1j * phi[k]) / lam[k], 1 / lam[k]])
        assert abs(np.linalg.det(np.eye(2) - g @ s[k])) < 1e-6
        # and no termination of a smaller radius does, on a phase grid
        for p1 in np.linspace(0, 2 * np.pi, 24, endpoint=False):
            for p2 in np.linspace(0, 2 * np.pi, 24, endpoint=False):
                gg = 0.98 / mu[k] * np.diag([np.exp(1j * p1), np.exp(1j * p2)])
                assert np.max(np.abs(np.linalg.eigvals(gg @ s[k]))) < 1.0


def test_stable_gamma_picks_the_worst_frequency_either_order():
    a = [[0.5, 0], [0, 0.8]]
    b = [[0.2, 1.25], [1.25, 0.1]]   # sigma_max 1.4 at the second frequency
    sig = np.linalg.svd(np.array(b, complex), compute_uv=False)[0]
    for order, f_worst in (((a, b, a), 2e9), ((b, a, a), 1e9)):
        r = meas.stable_gamma([1e9, 2e9, 3e9], np.array(order, dtype=complex))
        assert r["gamma"] == pytest.approx(1 / sig, rel=1e-9)
        assert r["f_hz"] == f_worst
        assert abs(r["g1"]) == pytest.approx(r["gamma"]) and abs(r["g2"]) == pytest.approx(r["gamma"])


@pytest.mark.parametrize("bad", [
    ([1e9, 2e9, 3e9], np.full((3, 2, 2), np.nan, complex)),
    ([1e9, 2e9, 3e9], np.zeros((3, 2, 3), complex)),
    ([3e9, 2e9, 1e9], np.ones((3, 2, 2), complex)),
    ([1e9, 2e9], np.ones((3, 2, 2), complex)),
    ([1e9, 2e9, 3e9], np.zeros((3, 2, 2), complex)),
])
def test_stable_gamma_rejects_bad_input(bad):
    with pytest.raises(meas.MeasureError):
        meas.stable_gamma(*bad)


def test_two_port_s_rejects_bad_input():
    with pytest.raises(meas.MeasureError):
        meas.two_port_s([0.5, 0.5], [0.5], [0.5], [0.5])
    with pytest.raises(meas.MeasureError):
        meas.two_port_s([float("nan")], [0.5], [0.5], [0.5])


def pad_reflection(r_ser, r_sh, kind, value, f, z0=50.0):
    """Input reflection of the T attenuator into the reactance, from the circuit."""
    w = 2 * math.pi * f
    z_x = {"l": 1j * w * value, "c": 1 / (1j * w * value) if value else None, "short": 0.0}.get(kind)
    if kind == "open":
        z_b = None
    else:
        z_b = r_ser + z_x
    y_b = 0.0 if z_b is None else 1 / z_b
    z_in = r_ser + 1 / (1 / r_sh + y_b)
    return (z_in - z0) / (z_in + z0)


@pytest.mark.parametrize("gamma", [0.8, -0.8, 0.8j, -0.8j, -0.5 - 0.5j, cmath.rect(0.63, 2.5),
                                   cmath.rect(0.63, -2.5)])
def test_gamma_termination_presents_gamma(gamma):
    f0 = 7.0e9
    term = meas.gamma_termination(gamma, f0)
    assert pad_reflection(*term, f0) == pytest.approx(gamma, abs=1e-9)
    # the same magnitude at other frequencies (a phase that turns with the reactance)
    for f in (1e9, 5e9, 13e9):
        assert abs(pad_reflection(*term, f)) == pytest.approx(abs(gamma), abs=1e-9)


def test_gamma_termination_known_values_and_bad_input():
    r_ser, r_sh, kind, value = meas.gamma_termination(-0.8, 7e9)     # a short behind the pad
    assert kind == "short" and value == 0.0
    assert r_ser == pytest.approx(50 * (1 - math.sqrt(0.8)) / (1 + math.sqrt(0.8)))
    assert r_sh == pytest.approx(2 * 50 * math.sqrt(0.8) / 0.2)
    assert meas.gamma_termination(0.8, 7e9)[2] == "open"
    # +90 degrees: x = +50 ohm, an inductance of 50 / (2 pi 7 GHz); -90 degrees: a capacitance
    assert meas.gamma_termination(0.8j, 7e9)[2:] == ("l", pytest.approx(50 / (2 * math.pi * 7e9)))
    assert meas.gamma_termination(-0.8j, 7e9)[2:] == ("c", pytest.approx(1 / (2 * math.pi * 7e9 * 50)))
    for bad in ((1.0, 7e9), (0.0, 7e9), (0.5, 0.0), (1.2j, 7e9)):
        with pytest.raises(meas.MeasureError):
            meas.gamma_termination(*bad)


def ring(tau, t, t0=50e-9, f=6e9):
    return np.where(t < t0, 0.0, np.exp(-(t - t0) / tau) * np.sin(2 * np.pi * f * (t - t0)))


def test_worst_decay_takes_the_slower_signal_either_order():
    t = np.linspace(0, 200e-9, 40001)
    fast, slow = ring(1e-9, t), ring(4e-9, t)
    want = 4e-9 * math.log(100)                     # the slow ring's envelope at 1 %
    for sig, idx in (([fast, slow], 1), ([slow, fast], 0)):
        d, settled, worst = meas.worst_decay(t, sig, 50e-9)
        assert d == pytest.approx(want, rel=0.03) and settled and worst == idx
    grow = np.where(t < 50e-9, 0.0, np.sin(2 * np.pi * 6e9 * (t - 50e-9)) * (t - 50e-9) / 150e-9)
    d, settled, worst = meas.worst_decay(t, [fast, grow], 50e-9)
    assert not settled and worst == 1 and d == pytest.approx(150e-9)
    with pytest.raises(meas.MeasureError):
        meas.worst_decay(t, [], 50e-9)
