#!/usr/bin/env python3
"""Gain of the sampled stage at each of several tones, from the held ADC samples.

Input: a text file written by ngspice `wrdata` from a transient run, e.g.
    wrdata cfg.dat v(csp)-v(csn) v(sig)
with the vectors vcs_diff vsig (datfile.py reads it): vcs_diff is the differential
voltage on the sampling capacitors (the held sample during hold), vsig the source's
open-circuit voltage, which carries the same tones.

Both vectors are read at t_k = k*period + read (mid-hold), t_k >= start, by linear
interpolation. To each, a sum of sines of the known frequencies f_i plus a constant,
    sum_i (a_i sin(2 pi f_i t) + b_i cos(2 pi f_i t)) + c,
is fitted by linear least squares; the amplitude of tone i is hypot(a_i, b_i). The gain
at f_i is the held amplitude over the source's, so the held samples' timing (the sampling
instant at the end of track, the read in the hold) moves phases only. Printed, for each
tone (NAME is the frequency in MHz, e.g. g2_db for 2e6 Hz):
    gNAME_db      20 log10(held amplitude / source amplitude), dB
and for each tone after the first:
    gNAME_rel_db  its gain less the first tone's, dB (10 MHz over 2 MHz: g10_rel_db)

Exits non-zero with a message on stderr (and prints no figure) on a missing or garbled
file, a file without the two vectors, fewer samples than four a fitted parameter, tones
that the samples can't tell apart (equal, or at 0 or half the sample rate), a source
tone under 1 uV, or a NaN.
"""
import numpy as np

from datfile import fail, load, parser, pick


def tone_amplitudes(tk, y, freqs):
    """Amplitudes of the tones freqs in the samples y at times tk (least squares with a
    constant); None when the tones can't be told apart on these instants."""
    cols = []
    for f in freqs:
        w = 2 * np.pi * f
        cols += [np.sin(w * tk), np.cos(w * tk)]
    m = np.column_stack(cols + [np.ones_like(tk)])
    # relative to the largest column, a rank test that catches a tone at 0 or fs/2 and two
    # tones aliased onto one another
    if np.linalg.matrix_rank(m, tol=1e-6 * np.sqrt(len(tk))) < m.shape[1]:
        return None
    p, *_ = np.linalg.lstsq(m, y, rcond=None)
    return np.hypot(p[0:-1:2], p[1:-1:2])


def name_of(f):
    """g2 for 2e6 Hz, g10 for 10e6, g5.9375 for 5.9375e6."""
    return "g%g" % (f / 1e6)


def main():
    ap = parser(__doc__, "cfg.dat", start=True)
    ap.add_argument("--tones", type=float, nargs="+", required=True,
                    help="tone frequencies, Hz (the first is the reference of the _rel_ figures)")
    a = ap.parse_args()
    names = [name_of(f) for f in a.tones]
    if len(set(names)) < len(names) or any(f <= 0 for f in a.tones):
        fail("tones must be distinct and above 0 Hz: %s" % a.tones)

    t, vecs = load(a.file)
    if len(vecs) < 2:
        fail("%s: needs the held samples and the source (2 vectors), has %d" % (a.file, len(vecs)))
    tk, y = pick(t, vecs[0], a.period, a.read, a.start)
    _, src = pick(t, vecs[1], a.period, a.read, a.start)
    need = 4 * (2 * len(a.tones) + 1)
    if len(y) < need:
        fail("only %d held samples after start=%g s (need %d)" % (len(y), a.start, need))
    out = tone_amplitudes(tk, y, a.tones)
    ref = tone_amplitudes(tk, src, a.tones)
    if out is None or ref is None:
        fail("the tones %s can't be told apart on %d samples of period %g s"
             % (a.tones, len(y), a.period))
    if not (np.all(np.isfinite(out)) and np.all(np.isfinite(ref))):
        fail("fit gave NaN")
    if np.any(ref < 1e-6):
        fail("a source tone is under 1 uV: %s V" % ref)
    if np.any(out <= 0):
        fail("a held tone is 0: %s V" % out)
    gdb = 20 * np.log10(out / ref)
    for n, g in zip(names, gdb):
        print("%s_db = %.6g" % (n, g))
    for n, g in zip(names[1:], gdb[1:]):
        print("%s_rel_db = %.6g" % (n, g - gdb[0]))


if __name__ == "__main__":
    main()
