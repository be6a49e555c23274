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


def run_env(path, *args, env_bin=None):
    """fft.py with $SIGNOFF_FIN_K set to env_bin (or taken out)."""
    import os
    import subprocess
    import sys
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_FIN_K"}
    if env_bin is not None:
        env["SIGNOFF_FIN_K"] = env_bin
    r = subprocess.run([sys.executable, SCRIPT, str(path), *map(str, args)],
                       capture_output=True, text=True, env=env)
    vals = dict((n, float(v)) for n, v in (line.split(" = ") for line in r.stdout.splitlines()))
    return r.returncode, vals, r.stderr


@pytest.mark.parametrize("how", ["arg", "env", "env_float", "freq"])
def test_tone_bin_from_argument_or_environment(tmp_path, how):
    # bin 7 (2.1875 MHz): read at the default bin 19 it would find no carrier there
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(7, -62, -70, n=150))
    args, env_bin = {"arg": (("--fin-k", 7), None), "env": ((), "7"), "env_float": ((), "7.0"),
                     "freq": (("--freq", 40e6 * 7 / 128), None)}[how]
    rc, v, err = run_env(p, "--start", 100e-9, *args, env_bin=env_bin)
    assert rc == 0, err
    assert abs(v["hd2_dbc"] + 62) < 0.05 and abs(v["hd3_dbc"] + 70) < 0.05
    assert abs(v["sfdr_dbc"] - 62) < 0.05


def test_argument_bin_before_environment_and_default_19(tmp_path):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72))
    rc, v, _ = run_env(p, "--fin-k", 19, "--start", 100e-9, env_bin="7")
    assert rc == 0 and abs(v["hd2_dbc"] + 60) < 0.05
    rc, v, _ = run_env(p, "--start", 100e-9, env_bin="")   # empty: not set
    assert rc == 0 and abs(v["hd3_dbc"] + 72) < 0.05


@pytest.mark.parametrize("args,env_bin", [
    (("--fin-k", "7.5"), None),                    # no whole bin
    (("--fin-k", "seven"), None),
    ((), "7.5"),
    ((), "x"),
    (("--freq", 40e6 * 19 / 128), "7"),            # --freq and the bin disagree
    (("--freq", 40e6 * 19 / 128, "--fin-k", 7), None),
])
def test_bad_or_conflicting_bin_fails(tmp_path, args, env_bin):
    p = tmp_path / "sfdr.dat"
    write(p, *held_wave(19, -60, -72))
    rc, v, err = run_env(p, *args, env_bin=env_bin)
    assert rc != 0 and not v and err
