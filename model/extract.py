"""Reading the model's parameters out of the block simulations (benches/model_bench.py).

Each function takes plain arrays from the simulations' data files and returns numbers in
SI units; each raises ValueError on data that it can't read (too few points, not finite,
no edge, a fit that did not converge), so a parameter that can't be measured stops the
bench. The fits:
  fit_two_pole      A0, p1, p2 of A = A0 / ((1 + jf/p1)(1 + jf/p2)) to an open-loop gain
  fit_input_admittance  Cin_hf, Cin_m, fm of Y = j w (Cin_hf + Cin_m / (1 + jf/fm))
  fit_noise         vn, fc of vn^2 (1 + fc/f) to an input-referred noise density
  edge_slope        the mean slope between 20 % and 80 % of a step's swing
and ac_figures reads a simulated transfer's gain and corners as benches/ac.sp does.
"""
import math

import numpy as np
from scipy.optimize import least_squares


def read_wrdata(path, nvec):
    """(scale, [vector, ...]) of an ngspice wrdata file of nvec real vectors, which writes
    the scale before each vector: a row is 'x v1 x v2 ...'. Raises ValueError when a row
    has the wrong number of fields or a field is no finite number, when the scales of the
    vectors differ, or when there are fewer than 2 rows."""
    rows = []
    with open(path) as fh:
        for n, line in enumerate(fh, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2 * nvec:
                raise ValueError("%s line %d: %d fields, expected %d"
                                 % (path, n, len(words), 2 * nvec))
            try:
                vals = [float(w) for w in words]
            except ValueError:
                raise ValueError("%s line %d: not a row of numbers" % (path, n)) from None
            if not all(math.isfinite(v) for v in vals):
                raise ValueError("%s line %d: a value is not finite" % (path, n))
            rows.append(vals)
    if len(rows) < 2:
        raise ValueError("%s: fewer than 2 rows" % path)
    d = np.array(rows)
    scale = d[:, 0]
    for k in range(1, nvec):
        if not np.allclose(d[:, 2 * k], scale, rtol=1e-9, atol=0):
            raise ValueError("%s: the vectors' scales differ" % path)
    return scale, [d[:, 2 * k + 1] for k in range(nvec)]


def _band(f, lo, hi, least=5):
    keep = (f >= lo) & (f <= hi)
    if np.count_nonzero(keep) < least:
        raise ValueError("fewer than %d points between %g and %g Hz" % (least, lo, hi))
    return keep


def fit_two_pole(f, a, fmax=5e8):
    """(A0, p1 in Hz, p2 in Hz) of A0 / ((1 + jf/p1)(1 + jf/p2)) fitted to the complex gain
    a(f) from its first point up to fmax: least squares on ln|A| and on the phase
    (unwrapped from the first point, in radians), equally weighted. p1 <= p2. The default
    500 MHz is about twice the loaded OTA's unity-gain frequency: the stage's loop crosses
    unity near 40 MHz and the folded noise is mostly under 200 MHz. On the extracted core
    at tt (model bench) the fit was within 0.2 dB and 1.4 deg up to 200 MHz; fitting to
    200 MHz or 1 GHz in its place moved noise_err_db by under 0.001 dB."""
    f = np.asarray(f, dtype=float)
    a = np.asarray(a, dtype=complex)
    keep = _band(f, f[0], fmax)
    f, a = f[keep], a[keep]
    if not np.all(np.abs(a) > 0):
        raise ValueError("the gain has zeros")
    lnm = np.log(np.abs(a))
    ph = np.unwrap(np.angle(a))
    if abs(ph[0]) > 0.2:
        raise ValueError("the gain's phase at %g Hz is %.1f deg, not near 0 (sign?)"
                         % (f[0], math.degrees(ph[0])))
    a0 = abs(a[0])
    below = np.nonzero(np.abs(a) < a0 / math.sqrt(2))[0]
    if len(below) == 0:
        raise ValueError("the gain never falls 3 dB")
    p1 = f[below[0]]
    unity = np.nonzero(np.abs(a) < 1)[0]
    p2 = 3 * (f[unity[0]] if len(unity) else a0 * p1)

    def resid(x):
        g0, q1, q2 = np.exp(x)
        m = g0 / ((1 + 1j * f / q1) * (1 + 1j * f / q2))
        return np.concatenate([np.log(np.abs(m)) - lnm, np.unwrap(np.angle(m)) - ph])
    sol = least_squares(resid, np.log([a0, p1, p2]), method="lm", xtol=1e-12, ftol=1e-12)
    if not sol.success:
        raise ValueError("the two-pole fit did not converge: %s" % sol.message)
    g0, q1, q2 = np.exp(sol.x)
    q1, q2 = sorted((q1, q2))
    return float(g0), float(q1), float(q2)


def fit_input_admittance(f, y, fmax=1e8):
    """(Cin_hf, Cin_m, fm in Hz) of Y = j w (Cin_hf + Cin_m / (1 + jf/fm)) fitted to the
    complex admittance y(f) from its first point to fmax: least squares on Y/(j w) (real
    and imaginary parts, each relative to |Y/(j w)|)."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    keep = _band(f, f[0], fmax)
    f, y = f[keep], y[keep]
    c = y / (2j * np.pi * f)
    if not np.all(np.isfinite(c)) or not np.all(c.real > 0):
        raise ValueError("the input admittance is not capacitive")
    ch0, cl0 = c.real[-1], c.real[0]
    fm0 = f[np.argmin(np.abs(c.real - (ch0 + cl0) / 2))]
    w = np.abs(c)

    def resid(x):
        ch, cm, lfm = x
        m = ch + cm / (1 + 1j * f / math.exp(lfm))
        d = (m - c) / w
        return np.concatenate([d.real, d.imag])
    sol = least_squares(resid, [ch0, max(cl0 - ch0, 0.0), math.log(fm0)], method="lm",
                        x_scale=[ch0, ch0, 1.0], xtol=1e-12, ftol=1e-12)
    if not sol.success:
        raise ValueError("the input admittance fit did not converge: %s" % sol.message)
    ch, cm, lfm = sol.x
    if ch <= 0:
        raise ValueError("the fitted high-frequency input capacitance is not positive")
    return float(ch), float(cm), float(math.exp(lfm))


def fit_noise(f, vn, f1=1e3, f2=20e6):
    """(vn in V/rtHz, fc in Hz) of vn^2 (1 + fc/f) fitted to a noise density vn(f) between
    f1 and f2: linear least squares on the power density, each point weighted by its own
    value (relative error), in the unknowns vn^2 and vn^2 fc."""
    f = np.asarray(f, dtype=float)
    vn = np.asarray(vn, dtype=float)
    keep = _band(f, f1, f2)
    f, s = f[keep], vn[keep] ** 2
    if not np.all(s > 0):
        raise ValueError("the noise density is not positive")
    m = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (sw, swfc), *_ = np.linalg.lstsq(m, np.ones_like(f), rcond=None)
    if sw <= 0 or swfc <= 0:
        raise ValueError("the noise fit gave no white level or no 1/f part (%g, %g)"
                         % (sw, swfc))
    return float(math.sqrt(sw)), float(swfc / sw)


def edge_slope(t, v, t0, t1):
    """Mean slope (V/s, signed) between 20 % and 80 % of the step that v makes after t0,
    within t0..t1: from v at t0 to v's extreme in the window, the crossings placed by
    linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= t0) & (t <= t1)
    if np.count_nonzero(keep) < 10:
        raise ValueError("fewer than 10 points in the edge's window")
    tt, vv = t[keep], v[keep]
    v0 = vv[0]
    k = int(np.argmax(np.abs(vv - v0)))
    v1 = vv[k]
    if abs(v1 - v0) < 1e-3:
        raise ValueError("no step in the window")

    def cross(level):
        sgn = np.sign(v1 - v0)
        idx = np.nonzero(sgn * (vv[: k + 1] - level) >= 0)[0]
        if len(idx) == 0 or idx[0] == 0:
            raise ValueError("the step does not cross %.4g V" % level)
        j = idx[0]
        return tt[j - 1] + (level - vv[j - 1]) * (tt[j] - tt[j - 1]) / (vv[j] - vv[j - 1])
    ta, tb = cross(v0 + 0.2 * (v1 - v0)), cross(v0 + 0.8 * (v1 - v0))
    if tb <= ta:
        raise ValueError("the 80 % point is not after the 20 % point")
    return float(0.6 * (v1 - v0) / (tb - ta))


def ac_figures(f, h):
    """(gain at 2 MHz in dB, low-pass and high-pass -3 dB corners in Hz) of a simulated
    transfer h(f) on a rising log grid, as benches/ac.sp reads them: the gain at 2 MHz
    and each crossing interpolated linearly in dB against log f between neighbouring
    points; the low-pass corner is the first fall 3 dB under the 2 MHz gain above 2 MHz,
    the high-pass corner the first such fall below 2 MHz searching downward. A corner not
    found is nan; no point on either side of 2 MHz is a ValueError."""
    f = np.asarray(f, dtype=float)
    gdb = 20 * np.log10(np.abs(np.asarray(h, dtype=complex)))
    if np.any(np.diff(f) <= 0) or not np.all(np.isfinite(gdb)):
        raise ValueError("the transfer is not finite on a rising grid")
    i2 = int(np.searchsorted(f, 2e6))
    if i2 == 0 or i2 >= len(f):
        raise ValueError("the sweep does not span 2 MHz")
    x = math.log(2e6 / f[i2 - 1]) / math.log(f[i2] / f[i2 - 1])
    g2 = gdb[i2 - 1] + x * (gdb[i2] - gdb[i2 - 1])
    thr = g2 - 3
    flp = fhp = float("nan")
    for k in range(i2, len(f)):
        if gdb[k] < thr:
            x = (gdb[k - 1] - thr) / (gdb[k - 1] - gdb[k])
            flp = f[k - 1] * math.exp(x * math.log(f[k] / f[k - 1]))
            break
    for k in range(i2 - 1, 0, -1):
        if gdb[k - 1] < thr:
            x = (gdb[k] - thr) / (gdb[k] - gdb[k - 1])
            fhp = f[k] * math.exp(-x * math.log(f[k] / f[k - 1]))
            break
    return float(g2), float(flp), float(fhp)


def node_pole(f, y):
    """The pole of a node from its admittance y(f) to ground: the highest frequency at which
    Im(y) rises through Re(y) (where the node's impedance falls 3 dB under its resistive
    level, for a node that is a conductance G and a capacitance C there: G / (2 pi C)),
    interpolated linearly in ln(Im/Re) against ln f. ValueError when there is none."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.shape != y.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency and admittance must be equal arrays on a rising grid")
    if not (np.all(y.real > 0) and np.all(y.imag > 0)):
        raise ValueError("the admittance is not a conductance with a capacitance")
    r = np.log(y.imag / y.real)
    for k in range(len(f) - 1, 0, -1):
        if r[k - 1] < 0 <= r[k]:
            x = -r[k - 1] / (r[k] - r[k - 1])
            return float(f[k - 1] * math.exp(x * math.log(f[k] / f[k - 1])))
    raise ValueError("Im(y) never rises through Re(y)")
