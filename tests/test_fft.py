"""Tests of benches/post/fft.py on synthetic track-and-hold waveforms."""
import os
import subprocess
import sys

import numpy as np

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "post", "fft.py")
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


def write(path, t, v):
    np.savetxt(path, np.column_stack([t, v]), fmt="%.10e")


def run(path, *args):
    r = subprocess.run([sys.executable, SCRIPT, str(path), *map(str, args)],
                       capture_output=True, text=True)
    vals = dict(line.split(" = ") for line in r.stdout.splitlines())
    return r.returncode, {k: float(v) for k, v in vals.items()}, r.stderr


def test_hd2_worst(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72))
    rc, v, _ = run(p, "--start", 100e-9)
    assert rc == 0
    assert abs(v["hd2_dbc"] + 60) < 0.05 and abs(v["hd3_dbc"] + 72) < 0.05
    assert abs(v["sfdr_dbc"] - 60) < 0.05


def test_hd3_worst(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -75, -58))
    rc, v, _ = run(p, "--start", 100e-9)
    assert rc == 0
    assert abs(v["hd2_dbc"] + 75) < 0.05 and abs(v["hd3_dbc"] + 58) < 0.05
    assert abs(v["sfdr_dbc"] - 58) < 0.05


def test_aliased_harmonics(tmp_path):
    # bin 45: HD2 at 90 -> folds to 38, HD3 at 135 -> aliases to 7
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(45, -66, -61))
    rc, v, _ = run(p, "--freq", 45 / (N * T))
    assert rc == 0
    assert abs(v["hd2_dbc"] + 66) < 0.05 and abs(v["hd3_dbc"] + 61) < 0.05
    assert abs(v["sfdr_dbc"] - 61) < 0.05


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


def test_missing_file(tmp_path):
    rc, v, err = run(tmp_path / "none.dat")
    assert rc != 0 and not v and err


def test_garbled_line(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72))
    lines = p.read_text().splitlines()
    lines[1000] = "1.0e-7 0.5 garbage"
    p.write_text("\n".join(lines) + "\n")
    rc, v, err = run(p)
    assert rc != 0 and not v and err


def test_too_few_samples(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72, n=100))
    rc, v, err = run(p)
    assert rc != 0 and not v and err


def test_nan(tmp_path):
    p = tmp_path / "sfdr.dat"
    t, v = held_wave(19, -60, -72)
    v[2000] = np.nan
    write(p, t, v)
    rc, vals, err = run(p)
    assert rc != 0 and not vals and err
