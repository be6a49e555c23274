#!/usr/bin/env python3
"""Start-up settling time of the two outputs against vocm, as the ADC samples them.

usage: settle.py [options] NAME=FILE [NAME=FILE ...]

Each FILE is written by ngspice `wrdata FILE v(outp) v(outn) v(vocm)` from a
transient that starts with the supply ramp (datfile.py reads it).

The outputs carry the sampling switches' kicks at the edges of every track
phase (tens of mV for a fraction of a ns), so they are read where the ADC reads
them: at the end of each track phase, t_k = k*period + phase, by linear
interpolation, for t_k >= ramp end. e_k = max(|outp - vocm|, |outn - vocm|).
The settling time is t_j - ramp end, where t_j is the first read after the last
one with e_k > band, or the first read of all when none is outside the band
(then the figure is phase past the ramp's end, 6 ns as the bench runs it); its
resolution is one period.

Printed per file: "NAME = settling time in us". A file whose outputs are
outside the band at its last read, or inside it for less than --min-hold before
the end of the run (a latch, or no settling within the run), prints
"NAME = failed", and the script exits 1 after the other files. A missing or
garbled file, a file that ends before ramp end + min-hold, or a NaN exits 1 at once
with a message on stderr, with no figure for that file.
"""
import math
import re
import sys

import numpy as np

from datfile import DatError, parser, read_wrdata


def read_columns(path):
    """t, outp, outn, vocm from a wrdata file of three vectors (datfile.py reads it)."""
    t, vecs = read_wrdata(path)
    if len(vecs) != 3:
        raise DatError("%s: %d vectors, expected outp outn vocm" % (path, len(vecs)))
    return (t, *vecs)


def reads(t, outp, outn, vocm, ramp_end, period, phase):
    """Read times t_k >= ramp_end and the error e_k = max(|outp - vocm|, |outn - vocm|) there."""
    k0 = math.ceil((ramp_end - phase) / period - 1e-9)
    k1 = math.floor((t[-1] - phase) / period + 1e-9)
    tk = np.arange(k0, k1 + 1) * period + phase
    tk = tk[(tk >= ramp_end) & (tk <= t[-1])]
    if len(tk) < 2:
        raise DatError("fewer than 2 reads after the ramp's end")
    c = np.interp(tk, t, vocm)
    e = np.maximum(np.abs(np.interp(tk, t, outp) - c), np.abs(np.interp(tk, t, outn) - c))
    return tk, e


def settle_time(t, outp, outn, vocm, ramp_end, period, phase, band, min_hold):
    """Settling time in s after ramp_end, or None when the outputs don't stay in the band."""
    if t[-1] < ramp_end + min_hold:
        raise DatError("the run ends at %g s, before ramp end + min-hold = %g s"
                      % (t[-1], ramp_end + min_hold))
    tk, e = reads(t, outp, outn, vocm, ramp_end, period, phase)
    out = np.nonzero(e > band)[0]
    if len(out) == 0:
        j = 0
    elif out[-1] == len(tk) - 1:
        return None  # outside the band at the end of the run
    else:
        j = out[-1] + 1
    if tk[-1] - tk[j] < min_hold:
        return None  # not shown to stay in the band
    return tk[j] - ramp_end


def main(argv=None):
    ap = parser(__doc__, read=False)
    ap.add_argument("runs", nargs="+", metavar="NAME=FILE")
    ap.add_argument("--ramp-end", type=float, default=1e-6, help="end of the supply ramp, s")
    ap.add_argument("--phase", type=float, default=6.0e-9,
                    help="read time within the period, s (end of track: trk falls at 6.25 ns)")
    ap.add_argument("--band", type=float, default=0.02, help="allowed |out - vocm|, V")
    ap.add_argument("--min-hold", type=float, default=1e-6,
                    help="least time in the band before the end of the run, s")
    args = ap.parse_args(argv)
    if not (args.period > 0 and 0 <= args.phase < args.period and args.band > 0 and args.min_hold > 0):
        sys.stderr.write("error: bad --period, --phase, --band or --min-hold\n")
        return 2
    runs = []
    for item in args.runs:
        name, sep, path = item.partition("=")
        if not sep or not re.fullmatch(r"[A-Za-z_]\w*", name) or not path:
            sys.stderr.write("error: %r is not NAME=FILE\n" % item)
            return 2
        runs.append((name, path))
    status = 0
    for name, path in runs:
        try:
            t, p, n, c = read_columns(path)
            ts = settle_time(t, p, n, c, args.ramp_end, args.period, args.phase,
                             args.band, args.min_hold)
        except (OSError, DatError) as err:
            sys.stderr.write("error: %s: %s\n" % (name, err))
            return 1
        if ts is None:
            tk, e = reads(t, p, n, c, args.ramp_end, args.period, args.phase)
            last_out = tk[np.nonzero(e > args.band)[0][-1]]
            print("%s = failed" % name)
            sys.stderr.write("error: %s: outputs not within %g V of vocm for %g s before the end of "
                             "%s (last read outside the band at %.3f us; at the last read, %.3f us, "
                             "the worst output is %.1f mV from vocm)\n"
                             % (name, args.band, args.min_hold, path, last_out * 1e6, tk[-1] * 1e6,
                                e[-1] * 1e3))
            status = 1
        else:
            print("%s = %.4f" % (name, ts * 1e6))
    return status


if __name__ == "__main__":
    sys.exit(main())
