"""Tests of the noise and compression measurements (bench/meas_nf_tone.py): known answers, both
orders where a point is picked, and inputs that must fail."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import meas  # noqa: E402
import meas_nf_tone as M  # noqa: E402



# --- emf_peak
def test_emf_peak_known_answer():
    # 0 dBm into 50 ohm: 0.316 V peak across the load, twice that at the EMF
    assert M.emf_peak(0.0) == pytest.approx(0.63246, rel=1e-4)
    assert M.emf_peak(-30.0) == pytest.approx(0.02, rel=1e-6)
    assert M.emf_peak(-10.0) == pytest.approx(0.2, rel=1e-6)


def test_emf_peak_garbled():
    with pytest.raises(meas.MeasureError):
        M.emf_peak(float("nan"))
    with pytest.raises(meas.MeasureError):
        M.emf_peak(-10.0, r_ohm=0.0)


# --- tone_amplitude
def _tone(amp, f=6e9, dc=0.3, h2=0.0, t_end=10e-9, dt=2e-12, phase=0.7):
    t = np.arange(0, t_end, dt)
    v = dc + amp * np.sin(2 * np.pi * f * t + phase) + h2 * np.cos(4 * np.pi * f * t)
    return t, v


def test_tone_amplitude_known_answer_ignores_dc_and_harmonic():
    t, v = _tone(0.05, h2=0.04)
    assert M.tone_amplitude(t, v, 6e9, 4e-9, 9e-9) == pytest.approx(0.05, rel=1e-3)


def test_tone_amplitude_uneven_steps():
    # steps of 1 ps and 7 ps in turn, as a simulator's time steps vary; linear interpolation
    # over 7 ps (1/24 period) loses about 0.5 %
    t = np.cumsum(np.tile([1e-12, 7e-12], 1250))
    v = 0.3 + 0.12 * np.sin(2 * np.pi * 6e9 * t + 0.7)
    assert M.tone_amplitude(t, v, 6e9, 2e-9, 8e-9) == pytest.approx(0.12, rel=1e-2)


def test_tone_amplitude_reads_the_window_not_the_record():
    # amplitude 0.1 before 5 ns, 0.2 after: each window reads its own level
    t = np.arange(0, 10e-9, 2e-12)
    a = np.where(t < 5e-9, 0.1, 0.2)
    v = a * np.sin(2 * np.pi * 6e9 * t)
    assert M.tone_amplitude(t, v, 6e9, 1e-9, 4.9e-9) == pytest.approx(0.1, rel=2e-3)
    assert M.tone_amplitude(t, v, 6e9, 5.1e-9, 9.9e-9) == pytest.approx(0.2, rel=2e-3)


def test_tone_amplitude_fails_on_bad_input():
    t, v = _tone(0.1)
    with pytest.raises(meas.MeasureError):  # window beyond the record
        M.tone_amplitude(t, v, 6e9, 8e-9, 12e-9)
    with pytest.raises(meas.MeasureError):  # shorter than 3 periods
        M.tone_amplitude(t, v, 6e9, 5e-9, 5.3e-9)
    with pytest.raises(meas.MeasureError):  # too coarse: 50 ps steps at 6 GHz
        tc, vc = _tone(0.1, dt=50e-12)
        M.tone_amplitude(tc, vc, 6e9, 2e-9, 8e-9)
    with pytest.raises(meas.MeasureError):
        M.tone_amplitude(t, np.where(t > 5e-9, np.nan, v), 6e9, 2e-9, 8e-9)
    with pytest.raises(meas.MeasureError):
        M.tone_amplitude(t, v[:-5], 6e9, 2e-9, 8e-9)
    with pytest.raises(meas.MeasureError):
        M.tone_amplitude(t[::-1], v, 6e9, 2e-9, 8e-9)


# --- p1db_input
def _compressing(pin, g0=2.0, p_sat_dbm=-10.0):
    # gain = g0 - 10 log10(1 + P/Psat): 1 dB down where P/Psat = 10^0.1 - 1
    p = 10 ** (np.asarray(pin) / 10)
    return g0 - 10 * np.log10(1 + p / 10 ** (p_sat_dbm / 10))


def test_p1db_known_answer():
    pin = np.arange(-30.0, -9.0, 1.0)
    x, reached = M.p1db_input(pin, _compressing(pin), 2.0)
    exact = -10.0 + 10 * math.log10(10 ** 0.1 - 1)  # -15.87 dBm
    assert reached
    assert x == pytest.approx(exact, abs=0.05)


def test_p1db_uses_the_reference_gain_with_its_sign():
    pin = np.arange(-30.0, -9.0, 1.0)
    g = _compressing(pin)
    # a reference 0.5 dB higher reaches the 1 dB drop earlier, a lower one later
    hi, _ = M.p1db_input(pin, g, 2.5)
    lo, _ = M.p1db_input(pin, g, 1.7)
    mid, _ = M.p1db_input(pin, g, 2.0)
    assert hi < mid < lo


def test_p1db_first_crossing_in_both_orders():
    pin = [-20.0, -18.0, -16.0, -14.0]
    # drop reached at -18 then recovers (expansion after): the first crossing counts
    x, reached = M.p1db_input(pin, [0.0, -1.5, 0.0, -2.0], 0.0)
    assert reached and x == pytest.approx(-20 + 2 / 1.5, abs=1e-9)
    x, reached = M.p1db_input(pin, [0.0, 0.0, -2.0, -1.5], 0.0)
    assert reached and x == pytest.approx(-17.0, abs=1e-9)


def test_p1db_not_reached_gives_top_and_says_so():
    pin = [-30.0, -20.0, -10.0]
    x, reached = M.p1db_input(pin, [3.0, 2.9, 2.5], 3.0)
    assert x == -10.0 and not reached


def test_p1db_fails_on_bad_input():
    with pytest.raises(meas.MeasureError):  # compressed at the lowest level already
        M.p1db_input([-30.0, -20.0, -10.0], [1.0, 0.5, 0.0], 2.5)
    with pytest.raises(meas.MeasureError):  # levels not rising
        M.p1db_input([-10.0, -20.0, -30.0], [2.0, 2.5, 3.0], 3.0)
    with pytest.raises(meas.MeasureError):
        M.p1db_input([-30.0, -20.0], [3.0, 2.9], 3.0)
    with pytest.raises(meas.MeasureError):
        M.p1db_input([-30.0, -20.0, -10.0], [3.0, float("nan"), 2.0], 3.0)
    with pytest.raises(meas.MeasureError):
        M.p1db_input([-30.0, -20.0, -10.0], [3.0, 2.9], 3.0)


# --- noise_figure
FN = np.linspace(5e9, 7e9, 21)


def _noise(f_t=4.0, load_share=0.0, h=0.5, temp_c=26.85, r=50.0):
    """Densities of a two-port whose output noise is f_t times the source's share, plus an
    output termination adding load_share of the source's share."""
    src2 = 4 * M.K_BOLTZMANN * (temp_c + 273.15) * r * h ** 2 * np.ones_like(FN)
    on2 = src2 * (f_t + load_share)
    on = np.sqrt(on2)
    return on, np.sqrt(src2), on / h, np.sqrt(src2 * load_share)


def test_noise_figure_known_answer():
    on, src, inn, _ = _noise(f_t=4.0, temp_c=290 - 273.15)
    r = M.noise_figure(FN, on, src, inn, 6e9, 50.0, 290 - 273.15)
    assert r["nf_db"] == pytest.approx(10 * math.log10(4.0), abs=1e-6)  # 6.02 dB
    assert r["gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_noise_figure_refers_to_290_k():
    # at 105 C the added noise is (F_T - 1) kT: referred to 290 K it is larger
    on, src, inn, _ = _noise(f_t=4.0, temp_c=105.0)
    r = M.noise_figure(FN, on, src, inn, 6e9, 50.0, 105.0)
    assert r["f_t"] == pytest.approx(4.0, rel=1e-9)
    assert r["nf_db"] == pytest.approx(10 * math.log10(1 + 3 * 378.15 / 290), abs=1e-6)


def test_noise_figure_leaves_out_the_termination():
    on, src, inn, load = _noise(f_t=4.0, load_share=0.8, temp_c=16.85)
    with_load = M.noise_figure(FN, on, src, inn, 6e9, 50.0, 16.85)["nf_db"]
    without = M.noise_figure(FN, on, src, inn, 6e9, 50.0, 16.85, onoise_load=load)["nf_db"]
    assert without == pytest.approx(10 * math.log10(4.0), abs=1e-6)
    assert with_load == pytest.approx(10 * math.log10(4.8), abs=1e-6)


def test_noise_figure_interpolates_at_f0_in_both_orders():
    # F_T rises across the band one way, then falls the other way: the value at 6 GHz is the mean
    for up in (True, False):
        ft = np.linspace(2.0, 6.0, FN.size) if up else np.linspace(6.0, 2.0, FN.size)
        src = np.sqrt(4 * M.K_BOLTZMANN * 290.0 * 50.0) * 0.5 * np.ones_like(FN)
        on = src * np.sqrt(ft)
        r = M.noise_figure(FN, on, src, on / 0.5, 6e9, 50.0, 290 - 273.15)
        assert r["f_t"] == pytest.approx(4.0, rel=1e-9)


def test_noise_figure_catches_squared_units_and_wrong_temperature():
    on, src, inn, _ = _noise(temp_c=27.0)
    with pytest.raises(meas.MeasureError):  # V^2/Hz given where V/sqrt(Hz) was expected
        M.noise_figure(FN, on ** 2, src ** 2, inn ** 2, 6e9, 50.0, 27.0)
    with pytest.raises(meas.MeasureError):  # source computed at another temperature
        M.noise_figure(FN, on, src, inn, 6e9, 50.0, 105.0)
    with pytest.raises(meas.MeasureError):  # another resistor given as the source
        M.noise_figure(FN, on, src * 0.5, inn, 6e9, 50.0, 27.0)


def test_noise_figure_fails_on_bad_input():
    on, src, inn, _ = _noise()
    with pytest.raises(meas.MeasureError):  # outside the sweep
        M.noise_figure(FN, on, src, inn, 8e9, 50.0, 26.85)
    with pytest.raises(meas.MeasureError):  # source share above the total
        M.noise_figure(FN, src, on, inn, 6e9, 50.0, 26.85)
    with pytest.raises(meas.MeasureError):
        M.noise_figure(FN, on[:-1], src, inn, 6e9, 50.0, 26.85)
    with pytest.raises(meas.MeasureError):
        M.noise_figure(FN, np.where(FN > 6e9, np.nan, on), src, inn, 6e9, 50.0, 26.85)
    with pytest.raises(meas.MeasureError):
        M.noise_figure(FN, on * 0, src, inn, 6e9, 50.0, 26.85)
    with pytest.raises(meas.MeasureError):
        M.noise_figure(FN[::-1], on, src, inn, 6e9, 50.0, 26.85)
