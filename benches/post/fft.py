#!/usr/bin/env python3
"""SFDR, HD2 and HD3 of the held ADC samples (coherent, unwindowed FFT).

Input: an ngspice `wrdata` file (read by datfile.py; only the first vector
is used), e.g.
    wrdata sfdr.dat v(csp)-v(csn)
The held samples are picked at t_k = k*period + read (mid-hold); the first
128 with t_k >= start are transformed. The input frequency must fall on a
bin (default 40e6*19/128 = 5.9375 MHz), so no window is applied.
Printed (dB relative to the carrier):
    sfdr_dbc = carrier minus the largest other bin except DC (positive)
    hd2_dbc, hd3_dbc = 2nd and 3rd harmonic (negative), aliases folded
                       into 0 .. fs/2
Exits non-zero with a message on stderr on a missing or garbled file, too
few samples, a NaN or a frequency that is not coherent.
"""
import numpy as np

from datfile import fail, load, parser, pick

N = 128


def folded_bin(k, n):
    """Bin 0..n/2 where a tone at bin k (any integer) appears."""
    k %= n
    return n - k if k > n // 2 else k


def main():
    a = parser(__doc__, "sfdr.dat", freq=40e6 * 19 / 128, start=True).parse_args()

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
