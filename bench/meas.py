"""Sikar's own measurements on ngspice output: S21 edges and centre, kick decay, onset.

Each function takes plain arrays and raises MeasureError on input it cannot judge (empty,
unequal lengths, NaN, no passband, no crossing), so that a bench never prints a figure it did
not measure.
"""

import math

import numpy as np


class MeasureError(ValueError):
    """The input does not allow the measurement."""


def _arrays(*cols, dtype=float, min_size=3):
    out = []
    for c in cols:
        a = np.asarray(c, dtype=dtype)
        if a.ndim != 1 or a.size < min_size:
            raise MeasureError(f"need a 1-D signal of at least {min_size} points")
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


def worst_decay(t, signals, t_kick, frac=0.01):
    """decay_time of each signal on one time axis (each judged against its own peak); the
    longest, and whether every signal settled. Returns (decay_s, all_settled, index of the
    worst)."""
    if len(signals) < 1:
        raise MeasureError("no signal to judge")
    res = [decay_time(t, v, t_kick, frac) for v in signals]
    worst = max(range(len(res)), key=lambda i: res[i][0])
    return res[worst][0], all(r[1] for r in res), worst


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


def strobe_trials(t, strobe, code, held, cmp, v_high, before, after):
    """The trials of a trim run, read from its waveform.

    Each rising edge of the strobe (its crossing of v_high / 2) is one trial. At `before`
    seconds ahead of the edge the code under trial (code, in LSB, must lie within 0.05 of a
    whole code) and the detector's held level (held, in the signal's unit) are read, and
    `after` seconds past it the comparator's decision (cmp must be below 0.3 v_high or above
    0.7 v_high: 0 or 1). Returns a list of (t_edge, code, held_level, decision) in time order.
    Time may repeat (ngspice writes a point twice at some breakpoints) but not fall. A record
    with no strobe edge, an edge too close to either end, a code between codes or an
    undecided comparator is an error.
    """
    t, s, c, h, q = _arrays(t, strobe, code, held, cmp)
    if np.any(np.diff(t) < 0):   # ngspice writes a time point twice at some breakpoints
        raise MeasureError("time must not fall")
    if not v_high > 0 or not (before > 0 and after > 0):
        raise MeasureError("v_high, before and after must be positive")
    half = 0.5 * v_high
    edges = [_crossing(t[i], t[i + 1], s[i], s[i + 1], half)
             for i in range(t.size - 1) if s[i] < half <= s[i + 1]]
    if not edges:
        raise MeasureError("no strobe edge in the record")
    out = []
    for te in edges:
        if te - before < t[0] or te + after > t[-1]:
            raise MeasureError(f"strobe edge at {te:.4g} s too close to the record's end")
        cv = float(np.interp(te - before, t, c))
        k = int(round(cv))
        if abs(cv - k) > 0.05:
            raise MeasureError(f"code {cv:.3f} before the strobe at {te:.4g} s is no code")
        qv = float(np.interp(te + after, t, q))
        if 0.3 * v_high <= qv <= 0.7 * v_high:
            raise MeasureError(f"comparator at {qv:.3f} V after the strobe at {te:.4g} s: undecided")
        out.append((te, k, float(np.interp(te - before, t, h)), int(qv > half)))
    return out


def decision_margins(trials, found, onset):
    """The decision's margins in a trim that ended at code `found` (flag 1), from its trials
    (strobe_trials: held level relative to the threshold, positive above it) and the die's
    small-signal onset code.

    A successive-approximation search for the lowest oscillating code always tries the code it
    ends at and the code below it (its last quiet trial); each code's last trial counts.
    Returns a dict:
      quiet_margin  the smallest margin below the threshold, -held, over the trials at codes below
                    the onset (small-signal stable: each must read quiet; one that read
                    oscillating gives a negative margin). A trial at the onset code itself may
                    read either way (the trim then lands at the onset or one above it), and its
                    level sits at the threshold by nature, so it is no margin. None when the
                    search tried no code below the onset;
      quiet_code    the code of that trial;
      trip_margin   the found code's level above the threshold, held(found);
      last_quiet    the level of the last quiet trial, held(found - 1) (None at found = 0).
    A missing trial, or one whose decision disagrees with the search's result, is an error.
    """
    last = {}
    for _, k, h, d in trials:
        last[k] = (h, d)
    if found not in last:
        raise MeasureError(f"code {found} was never tried")
    h_found, d_found = last[found]
    if d_found != 1:
        raise MeasureError(f"code {found}'s trial read quiet, yet the search ended there")
    last_quiet = None
    if found > 0:
        if found - 1 not in last:
            raise MeasureError(f"code {found - 1} was never tried")
        last_quiet, d_quiet = last[found - 1]
        if d_quiet != 0:
            raise MeasureError(f"code {found - 1}'s trial read oscillating, yet the search ended above it")
    below = [(-h, k) for k, (h, _) in last.items() if k < onset]
    quiet, qcode = min(below) if below else (None, None)
    return {"quiet_margin": quiet, "quiet_code": qcode, "trip_margin": h_found, "last_quiet": last_quiet}


def quiet_code_to_hold(margins, onset):
    """The code whose quiet margin a bench must measure on the held die itself (design review K3):
    None when the search's own trials give one (margins from decision_margins), onset - 1 when the
    search tried no code below the onset (its first trial at the onset read quiet and every later
    one was above it). An onset at code 0 has no quiet code below it at all: an error, never an
    empty figure."""
    if margins["quiet_margin"] is not None:
        return None
    if onset < 1:
        raise MeasureError(f"onset at code {onset}: no quiet code below it to measure")
    return onset - 1


# --- two-port stability (design review H6) -----------------------------------------------------

def two_port_s(v1_fwd, v2_fwd, v1_rev, v2_rev):
    """S-parameters (reference 50 ohm) from two .ac runs of a two-port whose ports are each a
    50 ohm termination: first port 1 driven from an EMF of 1 V through its 50 ohm (v1_fwd, v2_fwd
    the port voltages), then port 2 likewise (v1_rev, v2_rev). A matched port reads half the EMF,
    so S11 = 2 V1 - 1 and S21 = 2 V2 in the first run, S12 = 2 V1 and S22 = 2 V2 - 1 in the
    second. Returns an array of shape (n, 2, 2), S[:, i, j] = S_(i+1)(j+1)."""
    v1f, v2f, v1r, v2r = _arrays(v1_fwd, v2_fwd, v1_rev, v2_rev, dtype=complex, min_size=1)
    s = np.empty((v1f.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1f - 1
    s[:, 1, 0] = 2 * v2f
    s[:, 0, 1] = 2 * v1r
    s[:, 1, 1] = 2 * v2r - 1
    return s


def _s_array(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2) or s.shape[0] < 1:
        raise MeasureError("S must have the shape (n, 2, 2)")
    if not np.all(np.isfinite(s)):
        raise MeasureError("S holds NaN or infinity")
    return s


def mu_edwards_sinsky(s):
    """Edwards-Sinsky mu (seen from port 1) at each frequency:
    mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|), Delta = det S. mu > 1 at every
    frequency is unconditional stability: any passive terminations at both ports."""
    s = _s_array(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    den = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    if np.any(den == 0):
        raise MeasureError("mu undefined: S22 - Delta conj(S11) and S12 S21 both vanish")
    return (1 - np.abs(s11) ** 2) / den


def structured_gain(s):
    """The gain that bounds the terminations both ports may present at once, at each frequency:
    the structured singular value of S for a diagonal complex termination diag(G1, G2). The loop
    closed by terminations G1, G2 has a natural mode where det(I - diag(G1, G2) S) = 0; none
    exists while |G1|, |G2| < 1 / mu at every frequency, and some G of that size and the right
    phases makes one (the bound is exact, not only sufficient).

    For two scalar blocks mu equals its D-scaled upper bound, which has a closed form here:
    min over d of sigma_max(diag(d, 1) S diag(1/d, 1)) keeps det S and minimises the Frobenius
    norm at d^2 = |S21| / |S12|, so mu^2 = (F + sqrt(F^2 - 4 |det S|^2)) / 2 with
    F = |S11|^2 + |S22|^2 + 2 |S12 S21|. (For a reciprocal two-port, S12 = S21, mu is the
    largest singular value: the small-gain bound.) The worst phases come from the lower bound,
    max over phi of the spectral radius of diag(exp(j phi), 1) S, which must meet mu: if the two
    bounds disagree by more than 1e-4 relative, the figure is undecided and an error.
    Returns (mu, phi, lam): mu at each frequency, and the worst phase phi with the dominant
    eigenvalue lam of diag(exp(j phi), 1) S (|lam| = mu)."""
    s = _s_array(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    det = s11 * s22 - s12 * s21
    fro = np.abs(s11) ** 2 + np.abs(s22) ** 2 + 2 * np.abs(s12 * s21)
    mu = np.sqrt(0.5 * (fro + np.sqrt(np.maximum(fro ** 2 - 4 * np.abs(det) ** 2, 0.0))))

    def radius(phi):
        u = np.exp(1j * phi)
        tr = u * s11 + s22
        root = np.sqrt(tr * tr - 4 * u * det)
        la, lb = 0.5 * (tr + root), 0.5 * (tr - root)
        return np.where(np.abs(la) >= np.abs(lb), la, lb)

    grid = np.linspace(0.0, 2 * np.pi, 721)
    rad = np.array([np.abs(radius(np.full(s.shape[0], g))) for g in grid])
    step = grid[1] - grid[0]
    lo = grid[np.argmax(rad, axis=0)] - step
    hi = lo + 2 * step
    g = 0.5 * (np.sqrt(5.0) - 1)
    for _ in range(40):                       # golden-section refinement, every frequency at once
        a, b = hi - g * (hi - lo), lo + g * (hi - lo)
        fa, fb = np.abs(radius(a)), np.abs(radius(b))
        lo = np.where(fa > fb, lo, a)
        hi = np.where(fa > fb, b, hi)
    phi = np.mod(0.5 * (lo + hi), 2 * np.pi)
    lam = radius(phi)
    if np.any(np.abs(np.abs(lam) - mu) > 1e-4 * np.maximum(mu, 1e-12)):
        raise MeasureError("structured gain undecided: the phase search does not meet the bound")
    return mu, phi, lam


def stable_gamma(freq_hz, s):
    """The stable region of a two-port from its S-parameters over a sweep: the largest |Gamma|
    that both ports may present at once, at any phase and any frequency of the sweep, with no
    natural mode in the loop: 1 / max over f of structured_gain(S). The sweep must be rising.
    Returns dict gamma, f_hz (where the bound binds), and g1, g2: the complex terminations at
    that frequency, of magnitude gamma, that close the loop on a natural mode (the worst
    phases)."""
    f = np.asarray(freq_hz, dtype=float)
    s = _s_array(s)
    if f.ndim != 1 or f.size != s.shape[0] or f.size < 3:
        raise MeasureError("need a sweep of at least 3 frequencies, one per S matrix")
    if not np.all(np.isfinite(f)) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must rise")
    mu, phi, lam = structured_gain(s)
    i = int(np.argmax(mu))
    if not mu[i] > 0:
        raise MeasureError("S vanishes at every frequency")
    return {"gamma": 1.0 / mu[i], "f_hz": float(f[i]),
            "g1": complex(np.exp(1j * phi[i]) / lam[i]), "g2": complex(1.0 / lam[i])}


def gamma_termination(gamma, f_hz, z0=50.0):
    """A passive termination that presents the reflection gamma (complex, |gamma| < 1) at f_hz
    and the same |gamma| at every frequency: a matched T attenuator (series r_ser, shunt r_sh,
    series r_ser) whose one-way voltage ratio is sqrt(|gamma|), into a lossless reactance to
    ground (|reflection| 1 at every frequency). The reactance x at f_hz gives the phase:
    reflection (j x - z0) / (j x + z0). Returns (r_ser, r_sh, kind, value): kind "l" (an
    inductance in H, x > 0), "c" (a capacitance in F, x < 0), "short" (x = 0) or "open" (|x|
    beyond 1e6 z0), value 0 for the last two."""
    gamma = complex(gamma)
    r = abs(gamma)
    if not 0 < r < 1 or not f_hz > 0 or not z0 > 0:
        raise MeasureError("need 0 < |gamma| < 1 and positive f and z0")
    a = math.sqrt(r)
    r_ser = z0 * (1 - a) / (1 + a)
    r_sh = 2 * z0 * a / (1 - a * a)
    half = 0.5 * (math.pi - math.atan2(gamma.imag, gamma.real))   # in (0, pi]
    w = 2 * math.pi * f_hz
    if abs(math.cos(half)) < 1e-6:
        return r_ser, r_sh, "open", 0.0
    x = z0 * math.tan(half)
    if abs(x) < 1e-9 * z0:
        return r_ser, r_sh, "short", 0.0
    if x > 0:
        return r_ser, r_sh, "l", x / w
    return r_ser, r_sh, "c", -1.0 / (w * x)


SPREAD_KEYS = ("itail", "idac", "iideal", "g_chain", "g_fixed", "g_step", "gl")


def spread_parts(trim, temp, corner, step=1.02):
    """The drift of x = g_chain / gl from the trim point (trim) to the corner, through the corner's
    temperature at the trim supply (temp), split into exact factors, each printed in %.

    Each run is a dict: itail (the chain's tail current), idac (the chain's DAC current), iideal
    (a DAC copy's current with its output held inside its range: I_u (P + code)), g_chain (the
    pair's -Re Y on the chain's tail), g_fixed (the same pair's on a fixed tail current I0, the
    trim run's), g_step (on step x I0), gl (the line's conductance). For each step (temperature:
    trim to temp; supply: temp to corner) the x factor is line x pair x tail: the line's
    conductance, the pair's -G at the fixed current, and the tail current's effect (the chain's
    -G over the fixed current's); the tail current's own factor is reference x DAC headroom x
    mirror: iideal, idac / iideal and itail / idac. pair_slope is d ln G / d ln I at the corner.
    Each part is 100 (factor - 1); the products of (1 + part/100) are exact."""
    runs = (trim, temp, corner)
    for r in runs:
        for k in SPREAD_KEYS:
            if k not in r:
                raise MeasureError(f"a spread run lacks {k}")
            v = r[k]
            if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
                raise MeasureError(f"{k} = {v!r}: a spread run needs positive finite figures")
    a, b, c = runs
    x = [r["g_chain"] / r["gl"] for r in runs]
    out = {"x_trim": x[0], "x_temp": x[1], "x": x[2], "drift_pct": 100 * (x[2] / x[0] - 1)}

    def pct(f):
        return 100 * (f - 1)

    if not step > 1:
        raise MeasureError("the slope pair's current step must exceed 1")
    for name, (p, q) in (("temp", (a, b)), ("supply", (b, c))):
        out[f"{name}_pct"] = pct((q["g_chain"] / q["gl"]) / (p["g_chain"] / p["gl"]))
        out[f"{name}_line_pct"] = pct(p["gl"] / q["gl"])
        out[f"{name}_pair_pct"] = pct(q["g_fixed"] / p["g_fixed"])
        out[f"{name}_tail_pct"] = pct((q["g_chain"] / q["g_fixed"]) / (p["g_chain"] / p["g_fixed"]))
        out[f"{name}_itail_pct"] = pct(q["itail"] / p["itail"])
        out[f"{name}_iref_pct"] = pct(q["iideal"] / p["iideal"])
        out[f"{name}_idac_pct"] = pct((q["idac"] / q["iideal"]) / (p["idac"] / p["iideal"]))
        out[f"{name}_imirror_pct"] = pct((q["itail"] / q["idac"]) / (p["itail"] / p["idac"]))
    out["pair_slope"] = math.log(c["g_step"] / c["g_fixed"]) / math.log(step)
    return out


def x_spread(xs):
    """The spread of x over a set of corners: largest over smallest, with the corners that give
    them. xs maps corner to x; at least two corners, each x positive and finite."""
    if len(xs) < 2:
        raise MeasureError("a spread needs at least two corners")
    for k, v in xs.items():
        if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
            raise MeasureError(f"x at {k} = {v!r}: a spread needs positive finite figures")
    hi = max(xs, key=lambda k: xs[k])
    lo = min(xs, key=lambda k: xs[k])
    return xs[hi] / xs[lo], hi, lo
