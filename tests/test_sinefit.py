"""Tests of benches/post/sinefit.py on synthetic track-and-hold waveforms."""
import numpy as np

from helpers import script, spoiled, write_columns
from helpers import run as run_script

SCRIPT = script("sinefit.py")
T = 25e-9
F = 2e6


def held_wave(n=100, amp=0.6, offset=0.01, err=0.0, droop=0.05, dt=0.05e-9):
    """Dense t, vcs_diff, vout_diff of a 40 MS/s track-and-hold.

    vout is a sine of amplitude amp. vcs tracks vout - err during track
    (0 .. 6.25 ns); the switch opens over 6.25 .. 6.75 ns and vcs settles
    to the held value (1 - droop) * (sample - err) (a gain error as from
    charge injection), held until 22.3 ns; then vcs is reset to 0.
    So a mid-hold read gives 2*amp*(1 - droop) peak to peak, a read at the
    track edge gives 2*amp and a read in reset gives 0.
    """
    t = np.arange(0, n * T, dt)
    vout = amp * np.sin(2 * np.pi * F * t) + offset
    ph = np.mod(t, T)
    ts = t - ph + 6.25e-9
    track = vout - err
    held = (1 - droop) * (amp * np.sin(2 * np.pi * F * ts) + offset - err)
    x = np.clip((ph - 6.25e-9) / 0.5e-9, 0, 1)  # switch opening
    vcs = np.where(ph < 22.3e-9, (1 - x) * track + x * held, 0.0)
    return t, vcs, vout


def write(path, cols, header=None):
    write_columns(path, *cols, header=header)


def run(*args):
    return run_script(SCRIPT, *args)


def test_vpp_and_track_error(tmp_path):
    t, vcs, vout = held_wave(err=0.6e-3)
    p = tmp_path / "func.dat"
    write(p, [t, vcs, t, vout])  # ngspice wrdata: t v t v
    rc, v, _ = run(p, "--start", 100e-9)
    assert rc == 0
    assert abs(v["vout_diff_vpp"] - 1.14) < 1e-4      # 2 * 0.6 * (1 - droop)
    assert abs(v["track_err_pct"] - 0.05) < 1e-3      # 0.6 mV of 1.2 V


def test_single_time_column_and_header(tmp_path):
    t, vcs, vout = held_wave()
    p = tmp_path / "func.dat"
    write(p, [t, vcs, vout], header="time v(csp)-v(csn) v(outp)-v(outn)")
    rc, v, _ = run(p)
    assert rc == 0
    assert abs(v["vout_diff_vpp"] - 1.14) < 1e-4
    assert v["track_err_pct"] < 1e-3


def test_cs_only_prints_no_track_error(tmp_path):
    t, vcs, _ = held_wave(droop=0)
    p = tmp_path / "func.dat"
    write(p, [t, vcs])
    rc, v, _ = run(p)
    assert rc == 0 and "track_err_pct" not in v
    assert abs(v["vout_diff_vpp"] - 1.2) < 1e-4


def test_read_instant_matters(tmp_path):
    t, vcs, _ = held_wave()
    p = tmp_path / "func.dat"
    write(p, [t, vcs])
    assert abs(run(p)[1]["vout_diff_vpp"] - 1.14) < 1e-4                   # mid-hold
    assert abs(run(p, "--read", 6.25e-9)[1]["vout_diff_vpp"] - 1.2) < 1e-4  # track edge
    assert run(p, "--read", 23e-9)[1]["vout_diff_vpp"] < 0.01               # reset


def test_track_error_read_at_track_end(tmp_path):
    # held values differ from vout by 5 %: only the end-of-track read gives err
    t, vcs, vout = held_wave(err=-1.2e-3)
    p = tmp_path / "func.dat"
    write(p, [t, vcs, t, vout])
    rc, v, _ = run(p)
    assert rc == 0 and abs(v["track_err_pct"] - 0.1) < 1e-3
    rc, v, _ = run(p, "--track-end", 14e-9)
    assert rc == 0 and v["track_err_pct"] > 1


def test_start_skips_bad_samples(tmp_path):
    t, vcs, _ = held_wave(droop=0)
    vcs = np.where(t < 300e-9, 5.0, vcs)  # start-up garbage
    p = tmp_path / "func.dat"
    write(p, [t, vcs])
    assert abs(run(p, "--start", 300e-9)[1]["vout_diff_vpp"] - 1.2) < 1e-4
    assert abs(run(p)[1]["vout_diff_vpp"] - 1.2) > 0.1


def test_too_few_samples(tmp_path):
    t, vcs, _ = held_wave(n=5)
    p = tmp_path / "func.dat"
    write(p, [t, vcs])
    rc, v, err = run(p)
    assert rc != 0 and not v and err


def test_bad_files_fail(tmp_path):
    t, vcs, vout = held_wave()
    p = tmp_path / "func.dat"
    write(p, [t, vcs, t, vout])
    for bad in spoiled(p):
        rc, v, err = run(bad)
        assert rc != 0 and not v and err, bad
