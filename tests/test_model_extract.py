"""The readings of the model's parameters (model/extract.py) on data with known answers,
and on data that they must refuse. Every pytest.approx sets abs (abs=0 for a relative
check): its default of 1e-12 would pass any fitted capacitance or noise density
(tests/test_model.py: test_every_approx_sets_abs)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import extract as ex  # noqa: E402

F = np.logspace(3, 10, 351)     # the ota deck's grid: 50 points a decade, 1 kHz to 10 GHz


def two_pole(f, a0, p1, p2):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_two_pole_fit_recovers_its_poles():
    a0, p1, p2 = 198.6, 1.98e6, 3.1e8
    got = ex.fit_two_pole(F, two_pole(F, a0, p1, p2))
    assert got == pytest.approx((a0, p1, p2), rel=1e-6, abs=0)


def test_two_pole_fit_reads_only_up_to_fmax():
    # what the gain does above fmax (a third pole, a resonance) does not enter the fit
    a = two_pole(F, 200.0, 2e6, 3e8)
    spoilt = np.where(F > 5e8, a * (1 + 1j) / (1 + 1j * F / 1e9), a)
    assert ex.fit_two_pole(F, spoilt, fmax=5e8) == pytest.approx((200.0, 2e6, 3e8), rel=1e-6,
                                                                 abs=0)
    # and the poles come out in order whatever the data
    a0, p1, p2 = ex.fit_two_pole(F, two_pole(F, 200.0, 3e8, 2e6))
    assert p1 == pytest.approx(2e6, rel=1e-6, abs=0)
    assert p2 == pytest.approx(3e8, rel=1e-6, abs=0)


def test_two_pole_fit_refuses_an_inverted_gain():
    with pytest.raises(ValueError):
        ex.fit_two_pole(F, -two_pole(F, 200.0, 2e6, 3e8))


def test_input_admittance_fit():
    ch, cm, fm = 0.39e-12, 0.74e-12, 2.0e6
    y = 2j * np.pi * F * (ch + cm / (1 + 1j * F / fm))
    got = ex.fit_input_admittance(F, y)
    assert got == pytest.approx((ch, cm, fm), rel=1e-6, abs=0)


def test_noise_fit_white_and_flicker():
    vn, fc = 6.75e-9, 1.37e6
    d = vn * np.sqrt(1 + fc / F)
    assert ex.fit_noise(F, d) == pytest.approx((vn, fc), rel=1e-9, abs=0)
    # points outside 1 kHz .. 20 MHz are not read: a rise above 20 MHz changes nothing
    d2 = d * np.where(F > 20e6, 3.0, 1.0)
    assert ex.fit_noise(F, d2) == pytest.approx((vn, fc), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        ex.fit_noise(F, np.full_like(F, vn) * (F < 1e3))   # all zero in the band


def ramp(t, t0, v0, v1, slope):
    """A step from v0 towards v1 at the given slope from t0, then flat."""
    return np.where(t < t0, v0, np.clip(v0 + np.sign(v1 - v0) * slope * (t - t0),
                                        min(v0, v1), max(v0, v1)))


def test_edge_slope_rising_and_falling():
    t = np.arange(0, 35e-9, 20e-12)
    up = ramp(t, 10e-9, 0.6, 1.18, 140e6)
    down = ramp(t, 10e-9, 0.6, 0.01, 90e6)
    assert ex.edge_slope(t, up, 10e-9, 35e-9) == pytest.approx(140e6, rel=1e-6, abs=0)
    assert ex.edge_slope(t, down, 10e-9, 35e-9) == pytest.approx(-90e6, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        ex.edge_slope(t, np.full_like(t, 0.6), 10e-9, 35e-9)


def test_node_pole_of_rc():
    g, c = 3.2e-3, 2.0e-12
    y = g + 2j * np.pi * F * c
    assert ex.node_pole(F, y) == pytest.approx(g / (2 * math.pi * c), rel=1e-4, abs=0)
    with pytest.raises(ValueError):
        ex.node_pole(F, g + 2j * np.pi * F * 1e-30)    # never capacitive in the sweep


def test_ac_figures_of_a_band_pass():
    # first-order high-pass at 0.5 MHz times a second-order low-pass (f0 25 MHz, Q 0.65),
    # gain 6; the corners read 3 dB under the 2 MHz gain, against bisection on the function
    from scipy.optimize import brentq
    fh, f0, q = 0.5e6, 25e6, 0.65

    def h(f):
        s = 1j * np.asarray(f) / f0
        return 6 * (1j * np.asarray(f) / fh) / (1 + 1j * np.asarray(f) / fh) / (1 + s / q + s ** 2)
    f = np.logspace(4, math.log10(3e8), 1500)       # 200 points a decade
    g2, flp, fhp = ex.ac_figures(f, h(f))
    db = lambda x: 20 * math.log10(abs(h(x)))
    thr = db(2e6) - 3
    assert g2 == pytest.approx(db(2e6), abs=1e-4)
    assert flp == pytest.approx(brentq(lambda x: db(x) - thr, 2e6, 3e8), rel=1e-4, abs=0)
    assert fhp == pytest.approx(brentq(lambda x: db(x) - thr, 1e4, 2e6), rel=1e-4, abs=0)
    with pytest.raises(ValueError):
        ex.ac_figures(f[f > 3e6], h(f[f > 3e6]))      # does not span 2 MHz


def write(path, rows):
    path.write_text("\n".join(" ".join("%.10e" % v for v in r) for r in rows) + "\n")
    return path


def test_read_wrdata(tmp_path):
    good = write(tmp_path / "good.dat", [[1, 2, 1, 3], [2, 4, 2, 5], [3, 6, 3, 7]])
    x, (a, b) = ex.read_wrdata(good, 2)
    assert list(x) == [1, 2, 3] and list(a) == [2, 4, 6] and list(b) == [3, 5, 7]
    with pytest.raises(ValueError):
        ex.read_wrdata(good, 3)                                   # wrong count of vectors
    with pytest.raises(ValueError):
        ex.read_wrdata(write(tmp_path / "scale.dat", [[1, 2, 1, 3], [2, 4, 9, 5]]), 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(good.read_text().replace("4.0000000000e+00", "4.0000000000e+0x"))
    with pytest.raises(ValueError):
        ex.read_wrdata(garbled, 2)
    nan = tmp_path / "nan.dat"
    nan.write_text(good.read_text().replace("4.0000000000e+00", "nan"))
    with pytest.raises(ValueError):
        ex.read_wrdata(nan, 2)
    with pytest.raises(OSError):
        ex.read_wrdata(tmp_path / "missing.dat", 2)
