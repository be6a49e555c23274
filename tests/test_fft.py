"""Tests of benches/post/fft.py on synthetic track-and-hold waveforms."""
import numpy as np
import pytest

from helpers import script, spoiled, write_columns as write
from helpers import run as run_script

SCRIPT = script("fft.py")
T = 25e-9
N = 128


def held_wave(k0, hd2_db, hd3_db, n=140, dt=0.1e-9, spur=None):
    """Dense t, vcs_diff: held samples of a tone on bin k0 with harmonics.

    The sample of period k is taken at k*T + 6.25 ns. During track the
    waveform is the clean tone, the switch opens over 6.25 .. 6.75 ns, the
    held value carries the harmonics and reset (from 22.3 ns) is 0, so
    only a mid-hold read sees the distortion.
    spur = (bin, dBc) adds one more tone.
    """
    f = k0 / (N * T)
    t = np.arange(0, n * T, dt)
    ph = np.mod(t, T)
    ts = t - ph + 6.25e-9
    a2, a3 = 10 ** (hd2_db / 20), 10 ** (hd3_db / 20)
    w = 2 * np.pi * f * ts
    y = 0.6 * (np.sin(w) + a2 * np.sin(2 * w + 0.3) + a3 * np.sin(3 * w + 1.1)) + 0.02
    if spur:
        y += 0.6 * 10 ** (spur[1] / 20) * np.sin(2 * np.pi * spur[0] / (N * T) * ts)
    track = 0.6 * np.sin(2 * np.pi * f * t)
    x = np.clip((ph - 6.25e-9) / 0.5e-9, 0, 1)
    v = np.where(ph < 22.3e-9, (1 - x) * track + x * y, 0.0)
    return t, v


def run(path, *args):
    return run_script(SCRIPT, path, *args)


@pytest.mark.parametrize("k0,hd2,hd3,args", [
    (19, -60, -72, ("--start", 100e-9)),   # HD2 worst
    (19, -75, -58, ("--start", 100e-9)),   # HD3 worst
    # bin 45: HD2 at 90 -> folds to 38, HD3 at 135 -> aliases to 7
    (45, -66, -61, ("--freq", 45 / (N * T))),
])
def test_harmonics_and_sfdr(tmp_path, k0, hd2, hd3, args):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(k0, hd2, hd3))
    rc, v, _ = run(p, *args)
    assert rc == 0
    assert abs(v["hd2_dbc"] - hd2) < 0.05 and abs(v["hd3_dbc"] - hd3) < 0.05
    assert abs(v["sfdr_dbc"] + max(hd2, hd3)) < 0.05


def test_sfdr_takes_non_harmonic_spur(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -70, -80, spur=(50, -55)))
    rc, v, _ = run(p)
    assert rc == 0 and abs(v["sfdr_dbc"] - 55) < 0.05


def test_read_instant_matters(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72))
    rc, v, _ = run(p, "--read", 6.25e-9)  # track edge: clean tone
    assert rc == 0 and v["hd2_dbc"] < -80 and v["sfdr_dbc"] > 80
    rc, v, err = run(p, "--read", 23e-9)  # reset: no carrier, an error
    assert rc != 0 and not v and err


def test_too_few_samples(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72, n=100))
    rc, v, err = run(p)
    assert rc != 0 and not v and err


def test_bad_files_fail(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72))
    for bad in spoiled(p):
        rc, v, err = run(bad)
        assert rc != 0 and not v and err, bad
