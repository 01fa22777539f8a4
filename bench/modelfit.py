"""Parameters of Sikar's real-number model (model/sikar_model.sv) from block runs, and the
comparison of the model's S21 with the transistors'. The equations are the model's:

  I_tail(code, mode) = (N_tail / N_mode) * I_u * (P + code)
  pair element y (a-b) = -g + j w C_d,  g = g_1 (I / 1 mA)^n_g (1 + a_g (f - f_r) / 1 GHz)
  C_d = c_d0 + c_d1 I;  shunt y_c (each end) = g_c1 (I / 1 mA)^n_c + j w (c_c0 + c_c1 I)

A symmetric 2-port's Y11 and Y21 give its a-b element y = -Y21 and each end's shunt Y11 + Y21.
"""

import math
import re

import numpy as np

import meas

MeasureError = meas.MeasureError


def _finite(*arrays):
    out = []
    for a in arrays:
        a = np.asarray(a, dtype=complex if np.iscomplexobj(a) else float)
        if a.size == 0:
            raise MeasureError("empty input")
        if not np.all(np.isfinite(a)):
            raise MeasureError("input holds a non-finite value")
        out.append(a)
    n = {a.shape for a in out}
    if len(n) != 1:
        raise MeasureError("inputs differ in length")
    return out


def fit_bias(codes, i_test, i_norm, n_tail, n_test, code_op=None):
    """I_u, the two pedestals and the effective N_norm from the tail current at each code in both
    modes.

    Each mode is a straight line in the code. Test mode: I = (n_tail / n_test) I_u (P + code): its
    slope gives I_u and its intercept P. Normal mode: I = (n_tail / N_norm) I_u (P_norm + code):
    its slope gives N_norm for the same I_u and its intercept the normal-mode pedestal P_norm.
    bias_fit_err_pct is the worst relative error of the law over every code of both modes;
    bias_fit_err_op_pct the worse of the two modes' at code_op (the operating code), when given."""
    c, it, inn = _finite(codes, i_test, i_norm)
    if c.size < 3:
        raise MeasureError("need three codes or more")
    if np.any(it <= 0) or np.any(inn <= 0):
        raise MeasureError("tail current must be positive")
    slope, icpt = np.polyfit(c, it, 1)
    if slope <= 0:
        raise MeasureError("test-mode tail current does not rise with the code")
    slope_n, icpt_n = np.polyfit(c, inn, 1)
    if slope_n <= 0:
        raise MeasureError("normal-mode tail current does not rise with the code")
    i_u = slope * n_test / n_tail
    p = icpt / slope
    p_n = icpt_n / slope_n
    n_norm = n_tail * i_u / slope_n
    e_t = np.abs(it / (n_tail / n_test * i_u * (p + c)) - 1.0)
    e_n = np.abs(inn / (n_tail / n_norm * i_u * (p_n + c)) - 1.0)
    out = {"i_u": float(i_u), "p_ped": float(p), "n_norm": float(n_norm), "p_norm": float(p_n),
           "bias_fit_err_pct": float(100 * max(np.max(e_t), np.max(e_n)))}
    if code_op is not None:
        k = np.flatnonzero(c == code_op)
        if k.size != 1:
            raise MeasureError(f"the operating code {code_op} is not one of the fitted codes")
        out["bias_fit_err_op_pct"] = float(100 * max(e_t[k[0]], e_n[k[0]]))
    return out


def split_two_port(y11, y21):
    """Symmetric 2-port: (a-b element y, shunt at each end y_c) = (-Y21, Y11 + Y21)."""
    y11, y21 = _finite(np.asarray(y11, complex), np.asarray(y21, complex))
    return -y21, y11 + y21


def fit_pair(i_tail, freq, y11, y21, f_r=6e9):
    """Model parameters of the pair from Y11, Y21 at tail currents i_tail (A) and
    frequencies freq (Hz): arrays of shape (points, frequencies)."""
    i = np.asarray(i_tail, float)
    f = np.asarray(freq, float)
    y11 = np.asarray(y11, complex)
    y21 = np.asarray(y21, complex)
    if y11.shape != y21.shape or y11.ndim != 2 or y11.shape != (i.size, f.size):
        raise MeasureError("Y arrays must be (currents, frequencies)")
    _finite(i)
    _finite(f)
    if i.size < 3 or f.size < 2:
        raise MeasureError("need three currents and two frequencies or more")
    if np.any(i <= 0):
        raise MeasureError("tail current must be positive")
    y, yc = split_two_port(y11.ravel(), y21.ravel())
    y = y.reshape(y11.shape)
    yc = yc.reshape(y11.shape)
    g = -y.real
    if np.any(g <= 0):
        raise MeasureError("the pair shows no negative conductance at every point")
    w = 2 * np.pi * f
    k = int(np.argmin(np.abs(f - f_r)))
    if abs(f[k] - f_r) > 1e6:
        raise MeasureError(f"no frequency at f_r = {f_r:g} Hz")
    # g at f_r: a power law in the current
    n_g, ln_g1 = np.polyfit(np.log(i / 1e-3), np.log(g[:, k]), 1)
    # frequency slope, relative to g(f_r), the mean over the currents
    a_g = float(np.mean([np.polyfit((f - f_r) / 1e9, g[j] / g[j, k], 1)[0] for j in range(i.size)]))
    cd = np.mean(y.imag / w, axis=1)
    cc = np.mean(yc.imag / w, axis=1)
    gc = yc.real[:, k]
    if np.any(gc <= 0):
        raise MeasureError("the pair's common-mode conductance is not positive at every point")
    c_d1, c_d0 = np.polyfit(i, cd, 1)
    c_c1, c_c0 = np.polyfit(i, cc, 1)
    n_c, ln_gc = np.polyfit(np.log(i / 1e-3), np.log(gc), 1)
    g_model = math.exp(ln_g1) * (i / 1e-3) ** n_g
    err = float(100 * np.max(np.abs(g_model / g[:, k] - 1)))
    return {"g_1": float(math.exp(ln_g1)), "n_g": float(n_g), "a_g": a_g, "f_r": float(f_r),
            "c_d0": float(c_d0), "c_d1": float(c_d1), "g_c1": float(math.exp(ln_gc)), "n_c": float(n_c),
            "c_c0": float(c_c0), "c_c1": float(c_c1), "pair_fit_err_pct": err}


def shunt_c(freq, y):
    """A shunt admittance as (G, C): the mean over the frequencies given."""
    f, y = _finite(np.asarray(freq, float), np.asarray(y, complex))
    return float(np.mean(y.real)), float(np.mean(y.imag / (2 * np.pi * f)))


def fixture_params(text):
    """The fixture's line parameters from the resonator's netlist (fixture/resonator.spice):
    z0, td, q0, f_q, tc (the subcircuit defaults), l_ch and r_ch (the centre feed's choke)."""
    m = re.search(r"^\.subckt\s+resonator\s+(.*)$", text, re.M | re.I)
    if not m:
        raise MeasureError("no .subckt resonator line")
    vals = {}
    for k, v in re.findall(r"(\w+)=([-+0-9.eE]+[a-zA-Z]?)", m.group(1)):
        vals[k.lower()] = spice_number(v)
    out = {}
    for k in ("z0", "td", "q0", "tc"):
        if k not in vals:
            raise MeasureError(f"resonator parameter {k} not found")
        out[k] = vals[k]
    fq = re.search(r"^\.param\s+rs=\{2\*3\.14159265\*([0-9.eE+]+)\*ls/q0\}", text, re.M | re.I)
    lch = re.search(r"^Lch\s+\S+\s+\S+\s+(\S+)", text, re.M)
    rch = re.search(r"^Rch\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if not (fq and lch and rch):
        raise MeasureError("the resonator's f_q, Lch or Rch was not found")
    out["f_q"] = float(fq.group(1))
    out["l_ch"] = spice_number(lch.group(1))
    out["r_ch"] = spice_number(rch.group(1))
    return out


def feed_resistance(fx):
    """DC resistance from the supply to each end of a line (the centre-fed fixture: the choke's
    loss twice, as each end carries half the pair's current, and the half line's series loss)."""
    return 2 * fx["r_ch"] + 8 * (2 * np.pi * fx["f_q"] * fx["z0"] * fx["td"] / 16 / fx["q0"])


def line_conductance(fx, temp_c):
    """The fixture line's differential loss conductance at f_q (the model's G_L):
    pi / (8 z0 q0) (1 + tc (T - 27))."""
    if not (fx["z0"] > 0 and fx["q0"] > 0):
        raise MeasureError("the line needs positive z0 and q0")
    return np.pi / (8 * fx["z0"] * fx["q0"]) * (1 + fx["tc"] * (temp_c - 27.0))


_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_number(s):
    m = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", s.strip())
    if not m:
        raise MeasureError(f"not a number: {s!r}")
    v = float(m.group(1))
    suf = m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    if suf:
        if suf[0] not in _SUFFIX:
            raise MeasureError(f"unknown suffix in {s!r}")
        v *= _SUFFIX[suf[0]]
    return v


def s21_compare(f_tr, s_tr, f_m, s_m):
    """The model's S21 against the transistors': both passbands (meas.s21_passband), and
    error_db = |S21_model - S21_transistors| at the transistors' centre."""
    pt = meas.s21_passband(f_tr, s_tr)
    pm = meas.s21_passband(f_m, s_m)
    f_m, s_m = _finite(f_m, s_m)
    fc = pt["fc_ghz"] * 1e9
    if not f_m[0] <= fc <= f_m[-1]:
        raise MeasureError("the transistors' centre lies outside the model's sweep")
    sm_at = float(np.interp(fc, f_m, s_m))
    return {"error_db": abs(sm_at - (-pt["il_db"])), "il_model_db": pm["il_db"],
            "fc_model_ghz": pm["fc_ghz"], "bw_model_ghz": pm["bw_ghz"],
            "il_tr_db": pt["il_db"], "fc_tr_ghz": pt["fc_ghz"], "bw_tr_ghz": pt["bw_ghz"],
            "s21_model_at_fc_db": sm_at}
