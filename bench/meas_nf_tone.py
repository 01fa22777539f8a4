"""Sikar's noise-figure and tone-amplitude measurements (noise and compression benches), on
ngspice output.

  tone_amplitude  amplitude of one tone in a transient record (one DFT bin over whole periods);
  emf_peak        peak EMF of a 50 ohm source for an available power in dBm;
  p1db_input      input 1 dB compression point from (input dBm, gain dB) points;
  noise_figure    noise figure at one frequency from .noise densities.

Like bench/meas.py, each function takes plain arrays and raises meas.MeasureError on input it
cannot judge, so that a bench never prints a figure it did not measure.
"""

import math

import numpy as np

from meas import MeasureError, _arrays

K_BOLTZMANN = 1.380649e-23
T0_K = 290.0  # reference temperature of the noise figure (IEEE definition)


def emf_peak(p_dbm, r_ohm=50.0):
    """Peak EMF of a source of resistance r_ohm that makes p_dbm available to a matched load:
    P = (E/2)^2 / (2 R), so E = 2 sqrt(2 R P)."""
    if not (math.isfinite(p_dbm) and r_ohm > 0):
        raise MeasureError("power must be finite and the resistance positive")
    p_w = 1e-3 * 10.0 ** (p_dbm / 10.0)
    return 2.0 * math.sqrt(2.0 * r_ohm * p_w)


def tone_amplitude(t, v, freq_hz, t_start, t_stop, per_period=64):
    """Peak amplitude of the freq_hz component of v(t) in the window [t_start, t_stop].

    The window is cut to a whole number of periods ending at t_stop, v is resampled on a uniform
    grid of per_period points a period (linear interpolation), and the amplitude is
    2/N |sum v exp(-j w t)|: DC and harmonics fall in other bins and do not count. The record
    must cover the window, with at least 3 periods and no sample step above an eighth of a
    period inside it.
    """
    t, v = _arrays(t, v)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    if not (freq_hz > 0 and math.isfinite(freq_hz)):
        raise MeasureError("tone frequency must be positive")
    period = 1.0 / freq_hz
    n_per = int(math.floor((t_stop - t_start) / period + 1e-9))
    if n_per < 3:
        raise MeasureError("window shorter than 3 periods")
    t_a = t_stop - n_per * period
    if t_a < t[0] or t_stop > t[-1]:
        raise MeasureError("record does not cover the window")
    idx = np.nonzero((t >= t_a) & (t <= t_stop))[0]
    if idx.size < 2:
        raise MeasureError("record too coarse for the tone (step above 1/8 period)")
    lo, hi = max(idx[0] - 1, 0), min(idx[-1] + 1, t.size - 1)
    if np.max(np.diff(t[lo:hi + 1])) > period / 8.0:
        raise MeasureError("record too coarse for the tone (step above 1/8 period)")
    n = n_per * per_period
    tu = t_a + (np.arange(n) + 0.5) * (period / per_period)
    vu = np.interp(tu, t, v)
    ph = np.exp(-2j * math.pi * freq_hz * tu)
    return float(2.0 / n * abs(np.sum(vu * ph)))


def p1db_input(pin_dbm, gain_db, g0_db, drop_db=1.0):
    """Input power at which the gain first falls drop_db below the small-signal gain g0_db.

    Levels must rise. The point is interpolated linearly in dB between the last level above
    g0 - drop and the first at or below it. Returns (p1db_dbm, reached): when no level reaches
    the drop, (top level, False); when the lowest level is already compressed, an error (the
    sweep does not bracket the point).
    """
    p, g = _arrays(pin_dbm, gain_db)
    if not math.isfinite(g0_db):
        raise MeasureError("small-signal gain must be finite")
    if np.any(np.diff(p) <= 0):
        raise MeasureError("input levels must rise")
    comp = g0_db - g  # compression, dB (negative: expansion)
    if comp[0] >= drop_db:
        raise MeasureError(f"already {comp[0]:.2f} dB compressed at the lowest level {p[0]:g} dBm")
    for i in range(1, p.size):
        if comp[i] >= drop_db:
            x = p[i - 1] + (drop_db - comp[i - 1]) * (p[i] - p[i - 1]) / (comp[i] - comp[i - 1])
            return float(x), True
    return float(p[-1]), False


def noise_figure(freq_hz, onoise, onoise_src, inoise, f0_hz, r_src_ohm, temp_c,
                 onoise_load=None, t0_k=T0_K):
    """Noise figure (dB) of the two-port at f0_hz from ngspice .noise densities (V/sqrt(Hz),
    not squared), in the standard definition: the source at T0 = 290 K, and the noise of the
    output termination not counted (it belongs to the next stage).

    onoise: total output noise; onoise_src: the output noise of the source resistor alone;
    onoise_load: that of the output termination (None: counted as the two-port's own);
    inoise: ngspice's input-referred noise (onoise over |H|, H from the source EMF to the
    output). At the simulation temperature T, F_T = (onoise^2 - onoise_load^2) / onoise_src^2,
    and F = 1 + (F_T - 1) T / T0. The source's share must equal 4 k T R |H|^2 within 2 %, a
    check on the vectors given (squared units, a wrong device or temperature fail). Squared
    densities are interpolated linearly in frequency at f0_hz, which must lie inside the sweep.
    Returns dict nf_db, f_t (the ratio at T), gain_db (|H| in dB, EMF to output).
    """
    cols = [freq_hz, onoise, onoise_src, inoise]
    if onoise_load is not None:
        cols.append(onoise_load)
    arr = _arrays(*cols)
    f, on, osrc, inn = arr[:4]
    ol = arr[4] if onoise_load is not None else np.zeros_like(f)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    if not (f[0] <= f0_hz <= f[-1]):
        raise MeasureError(f"{f0_hz:g} Hz lies outside the sweep")
    if not (r_src_ohm > 0 and math.isfinite(temp_c) and temp_c > -273.15):
        raise MeasureError("source resistance and temperature must be physical")
    if np.any(on <= 0) or np.any(osrc <= 0) or np.any(inn <= 0) or np.any(ol < 0):
        raise MeasureError("noise densities must be positive")
    if np.any(osrc ** 2 + ol ** 2 > on ** 2 * (1 + 1e-9)):
        raise MeasureError("the source's and termination's shares exceed the total output noise")
    t_k = temp_c + 273.15
    on2 = float(np.interp(f0_hz, f, on ** 2))
    os2 = float(np.interp(f0_hz, f, osrc ** 2))
    ol2 = float(np.interp(f0_hz, f, ol ** 2))
    h2 = float(np.interp(f0_hz, f, (on / inn) ** 2))
    expect = 4.0 * K_BOLTZMANN * t_k * r_src_ohm * h2
    if abs(os2 / expect - 1.0) > 0.02:
        raise MeasureError(f"source noise {os2:.4g} V^2/Hz is not 4kTR|H|^2 = {expect:.4g}")
    f_t = (on2 - ol2) / os2
    f_std = 1.0 + (f_t - 1.0) * t_k / t0_k
    return {"nf_db": 10.0 * math.log10(f_std), "f_t": f_t, "gain_db": 10.0 * math.log10(h2)}
