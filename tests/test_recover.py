"""Tests of benches/post/recover.py on synthetic track-and-hold waveforms."""
import numpy as np

from helpers import script, spoiled, write_columns as write
from helpers import run as run_script

SCRIPT = script("recover.py")
T = 25e-9
T_OV = 2e-6
F = 2e6


def held_wave(pert, t_end=5e-6, bumps=(), dt=0.25e-9):
    """Dense t, vcs_diff: held samples of a 2 MHz tone, 1.0 V amplitude until
    T_OV and 0.57 V after, plus pert(ts) on the held value (ts = sampling
    instant k*T + 6.25 ns) and bumps {sample index: volts}. Track carries the
    clean tone, reset (from 22.3 ns) is 0, so only a hold read sees pert."""
    t = np.arange(0, t_end, dt)
    k = np.floor(t / T + 1e-9).astype(int)
    ph = t - k * T
    ts = k * T + 6.25e-9
    amp = lambda x: np.where(x < T_OV, 1.0, 0.57)
    tone = lambda x: amp(x) * np.sin(2 * np.pi * F * x) + 0.01
    y = tone(ts) + pert(ts)
    for kb, v in dict(bumps).items():
        y = y + np.where(k == kb, v, 0.0)
    v = np.where(ph < 6.25e-9, tone(t), np.where(ph < 22.3e-9, y, 0.0))
    return t, v


def decay(a, tau):
    return lambda x: np.where(x >= T_OV, a * np.exp(-(x - T_OV) / tau), 0.0)


def none(x):
    return 0.0 * x


def run(path, *args):
    return run_script(SCRIPT, path, *args)


def test_exponential_recovery(tmp_path):
    # 100 mV decaying with 200 ns: below 12 mV from 200 ns * ln(100/12) = 424 ns;
    # the last sample above is the one at T_OV + 406.25 ns
    for sign in (1, -1):
        p = tmp_path / "overload.dat"
        write(p, *held_wave(decay(sign * 0.1, 200e-9)))
        rc, v, _ = run(p)
        assert rc == 0
        assert abs(v["recover_ns"] - 406.25) < 0.5


def test_slower_recovery_scales(tmp_path):
    # tau 320 ns: 679 ns (671 ns with the fit's DC term taking the last
    # 0.3 mV of the decay) -> last sample above 12 mV at 656.25 ns
    p = tmp_path / "overload.dat"
    write(p, *held_wave(decay(0.1, 320e-9)))
    rc, v, _ = run(p)
    assert rc == 0 and abs(v["recover_ns"] - 656.25) < 0.5


def test_clean_is_zero(tmp_path):
    p = tmp_path / "overload.dat"
    write(p, *held_wave(none))
    rc, v, _ = run(p)
    assert rc == 0 and v["recover_ns"] == 0


def test_last_out_of_band_sample_wins(tmp_path):
    # samples 92 and 112 are at T_OV + 306.25 ns and T_OV + 806.25 ns; a 10 mV
    # bump at sample 116 stays inside the 12 mV band
    k0 = int(round(T_OV / T))
    for early, late in ((0.05, 0.015), (0.015, 0.05), (-0.05, 0.015), (0.05, -0.015)):
        p = tmp_path / "overload.dat"
        write(p, *held_wave(none, bumps={k0 + 12: early, k0 + 32: late, k0 + 36: 0.010}))
        rc, v, _ = run(p)
        assert rc == 0 and abs(v["recover_ns"] - 806.25) < 0.5


def test_band_is_one_percent_of_full_scale(tmp_path):
    k0 = int(round(T_OV / T))
    p = tmp_path / "overload.dat"
    write(p, *held_wave(none, bumps={k0 + 12: 0.0125}))
    rc, v, _ = run(p)
    assert rc == 0 and abs(v["recover_ns"] - 306.25) < 0.5
    write(p, *held_wave(none, bumps={k0 + 12: 0.0115}))
    rc, v, _ = run(p)
    assert rc == 0 and v["recover_ns"] == 0


def test_not_recovered_fails(tmp_path):
    # still 13.5 mV off when the fit window opens (4.5 mV of residual in the
    # window after the fit)
    p = tmp_path / "overload.dat"
    write(p, *held_wave(decay(0.1, 1e-6)))
    rc, v, err = run(p)
    assert rc != 0 and not v and err
    # a slow drift that the fit's DC term absorbs (7 mV of residual in the
    # window, all samples before it out of band): not settled to a quarter
    # of the band
    write(p, *held_wave(decay(0.1, 2e-6)))
    rc, v, err = run(p)
    assert rc != 0 and not v and err


def test_run_too_short(tmp_path):
    # ends 150 ns into the fit window: 6 samples
    p = tmp_path / "overload.dat"
    write(p, *held_wave(none, t_end=4.15e-6))
    rc, v, err = run(p)
    assert rc != 0 and not v and err


def test_bad_files_fail(tmp_path):
    p = tmp_path / "overload.dat"
    write(p, *held_wave(none))
    for bad in spoiled(p):
        rc, v, err = run(bad)
        assert rc != 0 and not v and err, bad
