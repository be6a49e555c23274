#!/usr/bin/env python3
"""Amplitude of the held ADC samples by a sine fit of known frequency.

Input: a text file written by ngspice `wrdata` from a transient run, e.g.
    wrdata func.dat v(csp)-v(csn) v(outp)-v(outn)
Columns (one row per simulator time point, whitespace separated):
    t  vcs_diff  [t  vout_diff]
vcs_diff is the differential voltage on the sampling capacitors (held
sample during hold), vout_diff the differential OTA output (the sampler
input). ngspice repeats the time column before every vector; a file with
a single time column (set wr_singlescale) is also accepted, as is one
header line of vector names (set wr_vecnames). Any other line that is not
all numbers is an error.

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
import argparse
import os
import sys

import numpy as np

FULL_SCALE = 1.2  # V, differential full scale of the ADC


def fail(msg):
    sys.stderr.write("error: %s\n" % msg)
    sys.exit(1)


def is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def read_wrdata(path):
    """Return t and a list of vectors from an ngspice wrdata file."""
    if not os.path.isfile(path):
        fail("no such file: %s" % path)
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(w) for w in words])
            except ValueError:
                if n == 1 and not any(is_number(w) for w in words):
                    continue  # wr_vecnames header
                fail("%s:%d: not a row of numbers: %r" % (path, n, line.strip()))
            if len(rows[-1]) != len(rows[0]):
                fail("%s:%d: %d columns, expected %d"
                     % (path, n, len(rows[-1]), len(rows[0])))
    if len(rows) < 2 or len(rows[0]) < 2:
        fail("%s: no waveform data" % path)
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        fail("%s: NaN or Inf in data" % path)
    t = d[:, 0]
    if np.any(np.diff(t) < 0):
        fail("%s: time is not increasing" % path)
    ncol = d.shape[1]
    if ncol % 2 == 0 and all(np.array_equal(d[:, i], t) for i in range(2, ncol, 2)):
        vecs = [d[:, i] for i in range(1, ncol, 2)]  # t v t v ...
    else:
        vecs = [d[:, i] for i in range(1, ncol)]     # t v v ...
    return t, vecs


def pick(t, v, period, offset, start):
    """Values of v at k*period + offset for start <= t_k <= t[-1]."""
    k0 = int(np.ceil((start - offset) / period - 1e-9))
    k1 = int(np.floor((t[-1] - offset) / period + 1e-9))
    tk = (np.arange(max(k0, 0), k1 + 1)) * period + offset
    tk = tk[(tk >= t[0]) & (tk <= t[-1])]
    return tk, np.interp(tk, t, v)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file", nargs="?",
                    default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "func.dat"))
    ap.add_argument("--freq", type=float, default=2e6, help="input frequency, Hz")
    ap.add_argument("--period", type=float, default=25e-9, help="sample period, s")
    ap.add_argument("--read", type=float, default=14.275e-9, help="mid-hold read time in period, s")
    ap.add_argument("--track-end", type=float, default=6.25e-9, help="end of track in period, s")
    ap.add_argument("--start", type=float, default=0.0, help="ignore samples before, s")
    a = ap.parse_args()

    t, vecs = read_wrdata(a.file)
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
