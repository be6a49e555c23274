#!/usr/bin/env python3
"""Amplitude of the held ADC samples by a sine fit of known frequency.

Input: a text file written by ngspice `wrdata` from a transient run, e.g.
    wrdata func.dat v(csp)-v(csn) v(outp)-v(outn)
with the vectors vcs_diff [vout_diff] (datfile.py reads it): vcs_diff is the
differential voltage on the sampling capacitors (held sample during hold),
vout_diff the differential OTA output (the sampler input).

The held samples are picked from the dense waveform by linear
interpolation at t_k = k*period + read (mid-hold), for t_k >= start.
A sine a*sin(w t) + b*cos(w t) + c of the known frequency is fitted by
linear least squares; printed: vout_diff_vpp = 2*sqrt(a^2 + b^2).
If vout_diff is present, also printed: track_err_pct = the worst
|vout_diff - vcs_diff| at the end of track (t = k*period + track_end,
t >= start) in % of 1.2 V.

Exits non-zero with a message on stderr (and prints no figure) on a
missing or garbled file, too few samples or a NaN.
"""
import numpy as np

from datfile import FULL_SCALE, fail, load, parser, pick


def main():
    a = parser(__doc__, "func.dat", freq=2e6, track_end=True, start=True).parse_args()

    t, vecs = load(a.file)
    tk, y = pick(t, vecs[0], a.period, a.read, a.start)
    if len(y) < 8:
        fail("only %d held samples after start=%g s (need 8)" % (len(y), a.start))
    w = 2 * np.pi * a.freq
    m = np.column_stack([np.sin(w * tk), np.cos(w * tk), np.ones_like(tk)])
    (s, c, _), *_ = np.linalg.lstsq(m, y, rcond=None)
    vpp = 2 * np.hypot(s, c)
    err = None
    if len(vecs) > 1:
        _, ycs = pick(t, vecs[0], a.period, a.track_end, a.start)
        _, yout = pick(t, vecs[1], a.period, a.track_end, a.start)
        if len(ycs) == 0:
            fail("no end-of-track instant after start=%g s" % a.start)
        err = 100 * np.max(np.abs(yout - ycs)) / FULL_SCALE
    if not np.isfinite(vpp) or (err is not None and not np.isfinite(err)):
        fail("fit gave NaN")
    print("vout_diff_vpp = %.6g" % vpp)
    if err is not None:
        print("track_err_pct = %.4g" % err)


if __name__ == "__main__":
    main()
