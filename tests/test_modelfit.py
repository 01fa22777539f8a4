"""Tests of the model's parameter fits and S21 comparison (bench/modelfit.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import modelfit as F  # noqa: E402


def bias_lines(i_u=10e-6, p=11.0, n_norm=5.0):
    c = np.arange(32)
    return c, 30 / 3 * i_u * (p + c), 30 / n_norm * i_u * (p + c)


def test_bias_known_answer():
    c, it, inn = bias_lines(i_u=12e-6, p=11.0, n_norm=5.0)
    r = F.fit_bias(c, it, inn, 30, 3)
    assert r["i_u"] == pytest.approx(12e-6, rel=1e-9)
    assert r["p_ped"] == pytest.approx(11.0, rel=1e-9)
    assert r["n_norm"] == pytest.approx(5.0, rel=1e-9)
    assert r["bias_fit_err_pct"] < 1e-6


def test_bias_modes_not_swapped():
    c, it, inn = bias_lines(n_norm=5.0)
    r = F.fit_bias(c, inn, it, 30, 3)  # normal-mode currents given as test mode
    assert r["n_norm"] == pytest.approx(1.8, rel=1e-6)
    assert r["i_u"] == pytest.approx(6e-6, rel=1e-6)


def test_bias_fit_error_seen():
    c, it, inn = bias_lines()
    it = it * (1 + 0.03 * (c == 31))  # one point 3 % high
    assert F.fit_bias(c, it, inn, 30, 3)["bias_fit_err_pct"] > 1.0


def test_bias_normal_pedestal_known_answer():
    # the normal-mode law with its own pedestal: 16 units and 7 diode units against 11 and 3
    c = np.arange(32)
    it = 30 / 3 * 6e-6 * (11 + c)
    inn = 30 / 7 * 6e-6 * (16 + c)
    r = F.fit_bias(c, it, inn, 30, 3, code_op=15)
    assert r["p_ped"] == pytest.approx(11.0, rel=1e-9)
    assert r["p_norm"] == pytest.approx(16.0, rel=1e-9)
    assert r["n_norm"] == pytest.approx(7.0, rel=1e-9)
    assert r["i_u"] == pytest.approx(6e-6, rel=1e-9)
    assert r["bias_fit_err_op_pct"] < 1e-6


@pytest.mark.parametrize("mode", ["test", "normal"])
def test_bias_error_at_the_operating_code(mode):
    c = np.arange(32)
    it = 30 / 3 * 6e-6 * (11 + c)
    inn = 30 / 7 * 6e-6 * (16 + c)
    bump = 1 + 0.04 * (c == 20)                   # one point 4 % high, in either mode
    if mode == "test":
        it = it * bump
    else:
        inn = inn * bump
    at = F.fit_bias(c, it, inn, 30, 3, code_op=20)["bias_fit_err_op_pct"]
    away = F.fit_bias(c, it, inn, 30, 3, code_op=5)["bias_fit_err_op_pct"]
    assert 3.0 < at < 4.0
    assert away < 0.5


def test_bias_operating_code_not_fitted():
    c, it, inn = bias_lines()
    with pytest.raises(F.MeasureError):
        F.fit_bias(c, it, inn, 30, 3, code_op=40)


@pytest.mark.parametrize("bad", ["nan", "short", "empty", "falling"])
def test_bias_bad_input(bad):
    c, it, inn = bias_lines()
    if bad == "nan":
        it[3] = np.nan
    elif bad == "short":
        inn = inn[:-1]
    elif bad == "empty":
        c, it, inn = [], [], []
    else:
        it = it[::-1].copy()
    with pytest.raises(F.MeasureError):
        F.fit_bias(c, it, inn, 30, 3)


def pair_data(g_1=3e-3, n_g=0.6, a_g=-0.05, cd=20e-15, cc=40e-15, gc=8e-3, n_c=0.55):
    i = np.array([1e-3, 2e-3, 3e-3, 4e-3])
    f = np.array([5.5e9, 6.0e9, 6.5e9])
    w = 2 * np.pi * f
    g = g_1 * (i[:, None] / 1e-3) ** n_g * (1 + a_g * (f[None, :] - 6e9) / 1e9)
    y = -g + 1j * w[None, :] * cd
    yc = gc * (i[:, None] / 1e-3) ** n_c + 1j * w[None, :] * cc
    return i, f, yc + y, -y  # Y11, Y21


def test_pair_known_answer():
    i, f, y11, y21 = pair_data()
    r = F.fit_pair(i, f, y11, y21)
    assert r["g_1"] == pytest.approx(3e-3, rel=1e-9)
    assert r["n_g"] == pytest.approx(0.6, rel=1e-9)
    assert r["a_g"] == pytest.approx(-0.05, rel=1e-9)
    assert r["c_d0"] == pytest.approx(20e-15, rel=1e-9)
    assert r["c_c0"] == pytest.approx(40e-15, rel=1e-9)
    assert r["g_c1"] == pytest.approx(8e-3, rel=1e-9)
    assert r["n_c"] == pytest.approx(0.55, rel=1e-9)
    assert abs(r["c_d1"]) < 1e-20 and abs(r["c_c1"]) < 1e-20


def test_pair_y11_y21_not_swapped():
    i, f, y11, y21 = pair_data()
    r = F.fit_pair(i, f, y21, y11)  # Y11 and Y21 given the wrong way round
    assert abs(r["g_1"] / 3e-3 - 1) > 0.5


@pytest.mark.parametrize("bad", ["shape", "nan", "no_fr", "positive_g"])
def test_pair_bad_input(bad):
    i, f, y11, y21 = pair_data()
    if bad == "shape":
        y21 = y21[:, :2]
    elif bad == "nan":
        y11[1, 1] = np.nan
    elif bad == "no_fr":
        f = f + 0.2e9
    else:
        y11, y21 = pair_data(g_1=-3e-3)[2:]
    with pytest.raises((F.MeasureError, ValueError)):
        F.fit_pair(i, f, y11, y21)


def test_split_and_shunt():
    f = np.array([5.5e9, 6e9])
    w = 2 * np.pi * f
    ys, yb = 1j * w * 411e-15, 1j * w * 41e-15
    s, b = F.split_two_port(ys + yb, -ys)
    assert F.shunt_c(f, s)[1] == pytest.approx(411e-15, rel=1e-9)
    assert F.shunt_c(f, b)[1] == pytest.approx(41e-15, rel=1e-9)
    g, c = F.shunt_c(f, 1e-5 + 1j * w * 50e-15)
    assert g == pytest.approx(1e-5) and c == pytest.approx(50e-15)


FIXTURE = """* a line
.subckt resonator a b vdd vss tc=0.0018 td=62.5p z0=34.2 q0=3.4
.param rs={2*3.14159265*6.53e9*ls/q0}
Lch vdd nch 3n        ; choke
Rch nch n8 9.4 tc1={tc}  ; loss
.ends resonator
"""


def test_fixture_params():
    p = F.fixture_params(FIXTURE)
    assert p == pytest.approx({"z0": 34.2, "td": 62.5e-12, "q0": 3.4, "tc": 0.0018,
                               "f_q": 6.53e9, "l_ch": 3e-9, "r_ch": 9.4})


@pytest.mark.parametrize("cut", ["td=62.5p ", "Lch vdd nch 3n", ".subckt resonator"])
def test_fixture_missing(cut):
    with pytest.raises(F.MeasureError):
        F.fixture_params(FIXTURE.replace(cut, ""))


def test_spice_number():
    assert F.spice_number("62.5p") == pytest.approx(62.5e-12)
    assert F.spice_number("1meg") == pytest.approx(1e6)
    assert F.spice_number("9.4") == 9.4
    for bad in ("x", "1.2.3", "5q"):
        with pytest.raises(F.MeasureError):
            F.spice_number(bad)


def passband(il_db, fc=6.0e9, bw=1.0e9):
    f = np.linspace(3e9, 9e9, 601)
    # second-order Butterworth bandpass shape, -il at fc, 3 dB edges fc -/+ bw/2
    x = (f / fc - fc / f) * fc / bw
    return f, -il_db - 10 * np.log10(1 + x ** 4)


@pytest.mark.parametrize("il_m,il_t", [(1.5, 1.0), (1.0, 1.5)])
def test_s21_compare_both_orders(il_m, il_t):
    ft, st = passband(il_t)
    fm, sm = passband(il_m)
    r = F.s21_compare(ft, st, fm, sm)
    assert r["error_db"] == pytest.approx(0.5, abs=0.02)
    assert r["il_model_db"] == pytest.approx(il_m, abs=0.02)
    assert r["il_tr_db"] == pytest.approx(il_t, abs=0.02)


def test_s21_compare_centre_shift_counts():
    ft, st = passband(1.0, fc=6.0e9)
    fm, sm = passband(1.0, fc=6.4e9)
    r = F.s21_compare(ft, st, fm, sm)
    assert r["error_db"] > 0.5
    assert r["fc_model_ghz"] > r["fc_tr_ghz"]


def test_s21_compare_garbled():
    ft, st = passband(1.0)
    with pytest.raises(F.MeasureError):
        F.s21_compare(ft, st, ft[:10], st[:10])
