#!/usr/bin/env python3
"""SFDR, HD2 and HD3 of the held ADC samples (coherent, unwindowed FFT).

Input: an ngspice `wrdata` file (read by datfile.py; only the first vector
is used), e.g.
    wrdata sfdr.dat v(csp)-v(csn)
The held samples are picked at t_k = k*period + read (mid-hold); the first
128 with t_k >= start are transformed. The input frequency must fall on a
bin, so no window is applied. It is, in this order:
    --freq F       F Hz
    --fin-k K      bin K: K/(128*period), 40e6*K/128 at the default period
    $SIGNOFF_FIN_K the same bin, as signoff sets it for `--at fin_k=K`
                   (the deck benches/sfdr.sp takes fin_k as its tone's bin)
    default        bin 19, 40e6*19/128 = 5.9375 MHz
--freq and a bin that name different frequencies, or a bin that is no
integer, are an error.
Printed (dB relative to the carrier):
    sfdr_dbc = carrier minus the largest other bin except DC (positive)
    hd2_dbc, hd3_dbc = 2nd and 3rd harmonic (negative), aliases folded
                       into 0 .. fs/2
Exits non-zero with a message on stderr on a missing or garbled file, too
few samples, a NaN or a frequency that is not coherent.
"""
import os

import numpy as np

from datfile import fail, load, parser, pick

N = 128


def folded_bin(k, n):
    """Bin 0..n/2 where a tone at bin k (any integer) appears."""
    k %= n
    return n - k if k > n // 2 else k


DEFAULT_BIN = 19
ENV_BIN = "SIGNOFF_FIN_K"


def whole_number(text, what):
    """The integer that text names ('7', '7.0'); fail() otherwise."""
    try:
        x = float(text)
    except (TypeError, ValueError):
        fail("%s = %r is no number" % (what, text))
    if not np.isfinite(x) or x != round(x):
        fail("%s = %r is not a whole bin" % (what, text))
    return int(round(x))


def input_freq(freq, fin_k, environ, period):
    """The tone's frequency from --freq, --fin-k, $SIGNOFF_FIN_K or the default bin (the
    module's docstring); fail() when --freq and a bin disagree."""
    k = None
    if fin_k is not None:
        k = whole_number(fin_k, "--fin-k")
    elif environ.get(ENV_BIN, "") != "":
        k = whole_number(environ[ENV_BIN], "$" + ENV_BIN)
    if freq is None:
        return (DEFAULT_BIN if k is None else k) / (N * period)
    if k is not None and abs(freq * N * period - k) > 1e-6:
        fail("--freq %g Hz is not bin %d (%g Hz)" % (freq, k, k / (N * period)))
    return freq


def main():
    ap = parser(__doc__, "sfdr.dat", start=True)
    ap.add_argument("--freq", type=float, default=None,
                    help="input frequency, Hz (default: from the bin)")
    ap.add_argument("--fin-k", default=None,
                    help="input frequency as its bin of the 128-point FFT")
    a = ap.parse_args()
    a.freq = input_freq(a.freq, a.fin_k, os.environ, a.period)

    t, vecs = load(a.file)
    _, y = pick(t, vecs[0], a.period, a.read, a.start)
    if len(y) < N:
        fail("only %d held samples after start=%g s (need %d)" % (len(y), a.start, N))
    kf = a.freq * a.period * N
    k0 = int(round(kf))
    if abs(kf - k0) > 1e-6 or folded_bin(k0, N) in (0, N // 2):
        fail("freq %g Hz is not on a bin between DC and fs/2 (bin %.4f)" % (a.freq, kf))
    k0 = folded_bin(k0, N)
    mag = np.abs(np.fft.rfft(y[:N]))
    if not np.all(np.isfinite(mag)):
        fail("NaN in spectrum")
    if mag[k0] == 0:
        fail("no carrier at bin %d" % k0)
    h2, h3 = folded_bin(2 * k0, N), folded_bin(3 * k0, N)
    if 0 in (h2, h3) or k0 in (h2, h3):
        fail("harmonics of bin %d fall on DC or the carrier" % k0)
    spur = max(np.delete(mag, [0, k0]))
    db = lambda m: 20 * np.log10(max(m, 1e-300) / mag[k0])
    print("sfdr_dbc = %.2f" % -db(spur))
    print("hd2_dbc = %.2f" % db(mag[h2]))
    print("hd3_dbc = %.2f" % db(mag[h3]))


if __name__ == "__main__":
    main()
