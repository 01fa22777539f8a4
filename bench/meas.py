"""Sikar's own measurements on ngspice output: S21 edges and centre, kick decay, onset.

Each function takes plain arrays and raises MeasureError on input it cannot judge (empty,
unequal lengths, NaN, no passband, no crossing), so that a bench never prints a figure it did
not measure.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """The input does not allow the measurement."""


def _arrays(*cols):
    out = []
    for c in cols:
        a = np.asarray(c, dtype=float)
        if a.ndim != 1 or a.size < 3:
            raise MeasureError("need a 1-D signal of at least 3 points")
        if not np.all(np.isfinite(a)):
            raise MeasureError("signal holds NaN or infinity")
        out.append(a)
    n = {a.size for a in out}
    if len(n) != 1:
        raise MeasureError("signals of unequal length")
    return out


def read_wrdata(path):
    """Read an ngspice `wrdata` file: columns x1 y1 x2 y2 ... (one x column per vector; a
    complex vector gives x re im). Returns a 2-D array, one column per field."""
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            s = line.split()
            if not s:
                continue
            try:
                rows.append([float(v) for v in s])
            except ValueError as exc:
                raise MeasureError(f"{path}:{n}: unparsed line {line.strip()!r}") from exc
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = {len(r) for r in rows}
    if len(width) != 1:
        raise MeasureError(f"{path}: rows of unequal width")
    return np.array(rows)


def _crossing(x0, x1, y0, y1, level):
    """x where the straight line through (x0, y0), (x1, y1) reaches level."""
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def s21_passband(freq_hz, s21_db):
    """Passband of a bandpass S21 (dB) against frequency.

    The -3 dB edges are the crossings, either side of the peak, of the level 3 dB below the
    peak; the centre is their mid-point; the insertion loss is -S21 at the centre (linear
    interpolation). Returns dict fc_ghz, bw_ghz, il_db, f_lo_ghz, f_hi_ghz, peak_db.
    """
    f, s = _arrays(freq_hz, s21_db)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    ipk = int(np.argmax(s))
    level = s[ipk] - 3.0
    lo = hi = None
    for i in range(ipk, 0, -1):
        if s[i - 1] < level <= s[i]:
            lo = _crossing(f[i - 1], f[i], s[i - 1], s[i], level)
            break
    for i in range(ipk, f.size - 1):
        if s[i] >= level > s[i + 1]:
            hi = _crossing(f[i], f[i + 1], s[i], s[i + 1], level)
            break
    if lo is None or hi is None:
        raise MeasureError("S21 does not fall 3 dB below its peak on both sides in the sweep")
    fc = 0.5 * (lo + hi)
    il = -float(np.interp(fc, f, s))
    return {
        "fc_ghz": fc / 1e9,
        "bw_ghz": (hi - lo) / 1e9,
        "il_db": il,
        "f_lo_ghz": lo / 1e9,
        "f_hi_ghz": hi / 1e9,
        "peak_db": float(s[ipk]),
    }


def decay_time(t, v, t_kick, frac=0.01, period=None):
    """Settling of a ring-down after a kick at t_kick.

    The envelope's peak is the largest |v - v_final| after t_kick (v_final: the mean of the last
    tenth of the record, so a DC level does not count). The decay time is the last time after
    t_kick that |v - v_final| crosses frac * peak, less t_kick. A signal still above the level
    in the last `period` (default: the last tenth of the record) has not settled: the run
    length after the kick is returned, and settled = False.
    Returns (decay_s, settled, peak).
    """
    t, v = _arrays(t, v)
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise")
    if not (t[0] <= t_kick < t[-1]):
        raise MeasureError("kick time outside the record")
    tail = t >= t[-1] - 0.1 * (t[-1] - t_kick)
    v_final = float(np.mean(v[tail]))
    after = t >= t_kick
    ta, ea = t[after], np.abs(v[after] - v_final)
    peak = float(np.max(ea))
    if peak <= 0:
        raise MeasureError("no response after the kick")
    level = frac * peak
    above = np.nonzero(ea >= level)[0]
    last = int(above[-1])
    window = period if period is not None else 0.1 * (t[-1] - t_kick)
    if ta[last] >= t[-1] - window:
        return t[-1] - t_kick, False, peak
    return ta[last + 1] - t_kick if last + 1 < ta.size else ta[last] - t_kick, True, peak


def oscillates(freq_hz, y_re, y_im):
    """Small-signal stability from the admittance that a probe sees across a resonator.

    A natural mode sits near each frequency where Im Y rises through zero (a resonance seen as a
    parallel tank); it grows when Re Y is negative there. Returns (unstable, f_modes, g_modes):
    the interpolated frequencies and real parts at those crossings. No crossing in the sweep is
    an error, since then the sweep did not reach the resonance.
    """
    f, g, b = _arrays(freq_hz, y_re, y_im)
    if np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    modes, gs = [], []
    for i in range(f.size - 1):
        if b[i] < 0 <= b[i + 1]:
            fx = _crossing(f[i], f[i + 1], b[i], b[i + 1], 0.0)
            gx = g[i] + (g[i + 1] - g[i]) * (fx - f[i]) / (f[i + 1] - f[i])
            modes.append(fx)
            gs.append(gx)
    if not modes:
        raise MeasureError("Im Y never rises through zero in the sweep")
    return any(gx < 0 for gx in gs), modes, gs


def onset_code(results):
    """Lowest code whose filter oscillates, from {code: unstable}. Codes must be contiguous
    around the onset: the lowest unstable code must have a stable neighbour below it (or be 0),
    and every code above it that was swept must be unstable too (a non-monotonic sweep is an
    error, not a figure)."""
    if not results:
        raise MeasureError("no codes swept")
    codes = sorted(results)
    unstable = [c for c in codes if results[c]]
    if not unstable:
        raise MeasureError("no swept code oscillates")
    first = unstable[0]
    if any(not results[c] for c in codes if c > first):
        raise MeasureError("stability is not monotonic in the code")
    if first != 0 and (first - 1) not in results:
        raise MeasureError(f"code {first - 1} was not swept: onset not bracketed")
    return first


def gain_db(v_out_amp, v_ref_amp):
    """20 log10 of an amplitude ratio."""
    if not (v_out_amp > 0 and v_ref_amp > 0) or math.isnan(v_out_amp):
        raise MeasureError("amplitudes must be positive")
    return 20.0 * math.log10(v_out_amp / v_ref_amp)
