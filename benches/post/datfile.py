"""The data files of the post scripts and the options that say where the ADC reads them.

Shared by sinefit.py, fft.py, recover.py and settle.py.

A data file is written by ngspice `wrdata` from a transient run, e.g.
    wrdata func.dat v(csp)-v(csn) v(outp)-v(outn)
one row per simulator time point, whitespace separated. ngspice repeats the time
column before every vector (t v1 t v2 ...); a file with a single time column
(set wr_singlescale: t v1 v2 ...) is also accepted, as is one header line of
vector names (set wr_vecnames). Any other line that is not all numbers, rows of
unequal length, fewer than two rows, a NaN or a time that goes backwards make the
file garbled.

The ADC front end of the benches (benches/lib/adcfe.spice) runs with a 25 ns
period: track from 0 to 6.25 ns, the held sample read mid-hold at 14.275 ns.
"""
import argparse
import os
import sys

import numpy as np

FULL_SCALE = 1.2  # V, differential full scale of the ADC
PERIOD = 25e-9  # s, ADC sample period
READ = 14.275e-9  # s into the period: mid-hold
TRACK_END = 6.25e-9  # s into the period: end of track, the sampling instant


class DatError(Exception):
    """A data file that is missing, garbled or holds no waveform."""


def fail(msg):
    """Print msg as an error on stderr and exit with status 1."""
    sys.stderr.write("error: %s\n" % msg)
    sys.exit(1)


def is_number(word):
    try:
        float(word)
        return True
    except ValueError:
        return False


def read_wrdata(path):
    """Return t and the list of vectors of an ngspice wrdata file; DatError when it can't."""
    if not os.path.isfile(path):
        raise DatError("no such file: %s" % path)
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            if not all(is_number(w) for w in words):
                if n == 1 and not any(is_number(w) for w in words):
                    continue  # wr_vecnames header
                raise DatError("%s:%d: not a row of numbers: %r" % (path, n, line.strip()[:80]))
            rows.append([float(w) for w in words])
            if len(rows[-1]) != len(rows[0]):
                raise DatError("%s:%d: %d columns, expected %d"
                               % (path, n, len(rows[-1]), len(rows[0])))
    if len(rows) < 2 or len(rows[0]) < 2:
        raise DatError("%s: no waveform data" % path)
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise DatError("%s: NaN or Inf in data" % path)
    t = d[:, 0]
    if np.any(np.diff(t) < 0):
        raise DatError("%s: time is not increasing" % path)
    ncol = d.shape[1]
    if ncol % 2 == 0 and all(np.array_equal(d[:, i], t) for i in range(2, ncol, 2)):
        return t, [d[:, i] for i in range(1, ncol, 2)]  # t v t v ...
    return t, [d[:, i] for i in range(1, ncol)]  # t v v ...


def load(path):
    """read_wrdata, or fail() with its message."""
    try:
        return read_wrdata(path)
    except DatError as err:
        fail(str(err))


def pick(t, v, period, offset, start):
    """Times k*period + offset for start <= t_k <= t[-1], and v interpolated there."""
    k0 = int(np.ceil((start - offset) / period - 1e-9))
    k1 = int(np.floor((t[-1] - offset) / period + 1e-9))
    tk = (np.arange(max(k0, 0), k1 + 1)) * period + offset
    tk = tk[(tk >= t[0]) & (tk <= t[-1])]
    return tk, np.interp(tk, t, v)


def parser(doc, file=None, freq=None, read=True, track_end=False, start=False):
    """An ArgumentParser (description: doc's first line) with the shared options:
    the data file (file: its default name in $SIGNOFF_DIR; None for a script that
    takes its files otherwise), --freq when freq gives its default, --period, and
    --read, --track-end and --start as asked."""
    ap = argparse.ArgumentParser(description=doc.split("\n")[0])
    if file is not None:
        ap.add_argument("file", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), file))
    if freq is not None:
        ap.add_argument("--freq", type=float, default=freq, help="input frequency, Hz")
    ap.add_argument("--period", type=float, default=PERIOD, help="ADC sample period, s")
    if read:
        ap.add_argument("--read", type=float, default=READ, help="mid-hold read time in period, s")
    if track_end:
        ap.add_argument("--track-end", type=float, default=TRACK_END,
                        help="end of track in period, s")
    if start:
        ap.add_argument("--start", type=float, default=0.0, help="ignore samples before, s")
    return ap
