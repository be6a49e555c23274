"""Tests of benches/post/tonegain.py on synthetic two-tone track-and-hold waveforms."""
import numpy as np

from helpers import script, spoiled, write_columns
from helpers import run as run_script

SCRIPT = script("tonegain.py")
T = 25e-9
TONES = (2e6, 10e6)


def held_wave(gains=(6.0, 4.2), amps=(0.05, 0.05), n=120, phase=(0.3, 1.1), dt=0.05e-9,
              droop=0.0):
    """Dense t, vcs_diff and vsig of a 40 MS/s track-and-hold of a two-tone stage.

    vsig = 0.6 + sum amps[i] sin(2 pi f_i t); the stage's output is the sum of the tones
    times gains[i], each shifted by phase[i] rad, plus 5 mV; vcs tracks it from 0 to
    6.25 ns of each 25 ns period, holds (1 - droop) times the value at 6.25 ns until
    22.3 ns and is reset to 0 after. So a mid-hold read gives gains[i] (1 - droop) at each
    tone and every tone's rel figure is unaffected by droop.
    """
    t = np.arange(0, n * T, dt)

    def out(x):
        return 0.005 + sum(g * a * np.sin(2 * np.pi * f * x - p)
                           for g, a, f, p in zip(gains, amps, TONES, phase))

    ph = np.mod(t, T)
    held = (1 - droop) * out(t - ph + 6.25e-9)
    vcs = np.where(ph < 6.25e-9, out(t), np.where(ph < 22.3e-9, held, 0.0))
    vsig = 0.6 + sum(a * np.sin(2 * np.pi * f * t) for a, f in zip(amps, TONES))
    return t, vcs, vsig


def run(*args):
    return run_script(SCRIPT, *args)


def tones(*f):
    return ["--tones", *f]


def test_gains_at_two_tones(tmp_path):
    t, vcs, vsig = held_wave()
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)  # ngspice wrdata: t v t v
    rc, v, err = run(p, *tones(2e6, 10e6))
    assert rc == 0, err
    assert abs(v["g2_db"] - 20 * np.log10(6.0)) < 1e-3      # 15.563 dB
    assert abs(v["g10_db"] - 20 * np.log10(4.2)) < 1e-3     # 12.465 dB
    assert abs(v["g10_rel_db"] - 20 * np.log10(4.2 / 6.0)) < 1e-3   # -3.098 dB
    assert "g2_rel_db" not in v


def test_sign_follows_the_tone_order_and_the_gains(tmp_path):
    # the 10 MHz tone louder than the 2 MHz one: rel is positive; reference swapped: negated
    t, vcs, vsig = held_wave(gains=(4.2, 6.0))
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, vsig)  # one time column
    rc, v, _ = run(p, *tones(2e6, 10e6))
    assert rc == 0 and abs(v["g10_rel_db"] - 20 * np.log10(6.0 / 4.2)) < 1e-3
    rc, v, _ = run(p, *tones(10e6, 2e6))
    assert rc == 0 and abs(v["g2_rel_db"] - 20 * np.log10(4.2 / 6.0)) < 1e-3


def test_source_amplitude_divides(tmp_path):
    # a 10 MHz source tone twice as large, the same gains: the figures do not move, and a
    # factor 2 in the held amplitude is 6.02 dB
    t, vcs, vsig = held_wave(amps=(0.05, 0.1))
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    rc, v, _ = run(p, *tones(2e6, 10e6))
    assert rc == 0 and abs(v["g10_rel_db"] - 20 * np.log10(4.2 / 6.0)) < 1e-3
    t, vcs, vsig = held_wave(gains=(6.0, 8.4))
    write_columns(p, t, vcs, t, vsig)
    rc, v, _ = run(p, *tones(2e6, 10e6))
    assert rc == 0 and abs(v["g10_rel_db"] - 20 * np.log10(8.4 / 6.0)) < 1e-3


def test_droop_moves_gains_not_rel(tmp_path):
    t, vcs, vsig = held_wave(droop=0.05)
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    rc, v, _ = run(p, *tones(2e6, 10e6))
    assert rc == 0
    assert abs(v["g2_db"] - 20 * np.log10(6.0 * 0.95)) < 1e-3
    assert abs(v["g10_rel_db"] - 20 * np.log10(4.2 / 6.0)) < 1e-3


def test_read_in_reset_fails(tmp_path):
    # read at 23 ns, in reset: the held vector is 0 and no gain can be fitted
    t, vcs, vsig = held_wave()
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    rc, v, err = run(p, *tones(2e6, 10e6), "--read", 23e-9)
    assert rc != 0 and not v and err


def test_start_skips_the_load(tmp_path):
    t, vcs, vsig = held_wave()
    vcs = np.where(t < 600e-9, 3.0 * np.sin(2 * np.pi * 10e6 * t), vcs)  # a load transient
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    rc, v, _ = run(p, *tones(2e6, 10e6), "--start", 600e-9)
    assert rc == 0 and abs(v["g10_rel_db"] - 20 * np.log10(4.2 / 6.0)) < 1e-3
    rc, v, _ = run(p, *tones(2e6, 10e6))
    assert rc == 0 and abs(v["g10_rel_db"] - 20 * np.log10(4.2 / 6.0)) > 0.5


def test_tones_that_cannot_be_told_apart_fail(tmp_path):
    # equal tones; 20 MHz is half the sample rate; 42 MHz aliases onto 2 MHz at 40 MS/s;
    # 0 Hz is the constant
    t, vcs, vsig = held_wave()
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    for bad in ([2e6, 2e6], [2e6, 20e6], [2e6, 42e6], [0, 2e6]):
        rc, v, err = run(p, *tones(*bad))
        assert rc != 0 and not v and err, bad


def test_a_tone_missing_from_the_source_fails(tmp_path):
    t, vcs, vsig = held_wave(amps=(0.05, 0.0))
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    rc, v, err = run(p, *tones(2e6, 10e6))
    assert rc != 0 and not v and err


def test_one_vector_or_too_few_samples_fail(tmp_path):
    t, vcs, vsig = held_wave()
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs)
    rc, v, err = run(p, *tones(2e6, 10e6))
    assert rc != 0 and not v and err
    t, vcs, vsig = held_wave(n=15)
    write_columns(p, t, vcs, t, vsig)
    rc, v, err = run(p, *tones(2e6, 10e6))
    assert rc != 0 and not v and err


def test_bad_files_fail(tmp_path):
    t, vcs, vsig = held_wave()
    p = tmp_path / "cfg.dat"
    write_columns(p, t, vcs, t, vsig)
    for bad in spoiled(p):
        rc, v, err = run(bad, *tones(2e6, 10e6))
        assert rc != 0 and not v and err, bad
