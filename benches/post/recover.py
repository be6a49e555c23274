#!/usr/bin/env python3
"""Overload recovery time of the held ADC samples.

Input: an ngspice `wrdata` file (read by datfile.py; only the first vector
is used), from a run whose input is overloaded until
--overload-end and then carries a sine of known frequency.
The held samples are picked at t_k = k*period + read (mid-hold). A sine
a*sin(w t) + b*cos(w t) + c of the known frequency is fitted to the samples
from --fit-start to the end of the run; that fit is the settled response.
A sample is out of band when it differs from the fit by more than --tol-pct
of the 1.2 V differential full scale (1 % = 12 mV). Printed:
    recover_ns = (sampling instant of the last out-of-band sample after the
                 overload end) - overload end, in ns; 0 when none is.
The sampling instant of a sample is k*period + track_end (end of track).
Exits non-zero with a message on stderr (and prints no figure) on a missing
or garbled file, too few samples in the fit window or after the overload, a
NaN, or a fit window that is not settled: a residual there above a quarter
of the band (a drift that the fit's DC term would partly absorb), meaning the
run had not recovered before the fit window.
"""
import numpy as np

from datfile import FULL_SCALE, fail, load, parser, pick


def recovery(tk, y, freq, t_ov, t_fit, tol):
    """Return (recover time in s, fit residual) for held samples y at tk.

    tk are the sampling instants; tol is the band in volts.
    """
    fit = tk >= t_fit
    after = tk >= t_ov
    if np.count_nonzero(fit) < 8:
        fail("only %d held samples in the fit window (need 8)" % np.count_nonzero(fit))
    if not np.any(after & ~fit):
        fail("no held sample between the overload end and the fit window")
    w = 2 * np.pi * freq
    m = np.column_stack([np.sin(w * tk), np.cos(w * tk), np.ones_like(tk)])
    coef, *_ = np.linalg.lstsq(m[fit], y[fit], rcond=None)
    res = y - m @ coef
    if not np.all(np.isfinite(res)):
        fail("fit gave NaN")
    worst = np.max(np.abs(res[fit]))
    if worst > tol / 4:
        fail("fit window not settled: a held sample there is %.3g V off the fit "
             "(more than a quarter of the %.3g V band; not recovered before %.4g s)"
             % (worst, tol, t_fit))
    out = np.flatnonzero(after & (np.abs(res) > tol))
    if len(out) == 0:
        return 0.0, res
    return tk[out[-1]] - t_ov, res


def main():
    ap = parser(__doc__, "overload.dat", freq=2e6, track_end=True)
    ap.add_argument("--overload-end", type=float, default=2e-6, help="end of the overload, s")
    ap.add_argument("--fit-start", type=float, default=4e-6, help="start of the fit window, s")
    ap.add_argument("--tol-pct", type=float, default=1.0, help="band, % of full scale")
    a = ap.parse_args()
    if not a.overload_end < a.fit_start:
        fail("the fit window must start after the overload end")

    t, vecs = load(a.file)
    tr, y = pick(t, vecs[0], a.period, a.read, 0.0)
    tk = tr - (a.read - a.track_end)  # sampling instants
    rec, _ = recovery(tk, y, a.freq, a.overload_end, a.fit_start,
                      a.tol_pct / 100 * FULL_SCALE)
    print("recover_ns = %.1f" % (rec * 1e9))


if __name__ == "__main__":
    main()
