"""Tests of benches/post/settle.py on synthetic start-up waveforms with known settling times."""
import numpy as np
import pytest

from helpers import script, write_columns
from helpers import run as run_script

SCRIPT = script("settle.py")
T = 25e-9          # ADC period
RAMP = 1e-6        # end of the supply ramp
VOCM = 0.6


def wave(tau_p=0.5e-6, tau_n=0.5e-6, start_p=0.0, start_n=0.0, stop=12e-6, dt=0.5e-9,
         kick=0.06, final_p=VOCM, final_n=VOCM):
    """t, outp, outn, vocm: the supply and vocm ramp to 1 us; each output then moves
    exponentially from its start level to its final level; every period both outputs get
    a kick of -kick V at 6.3 to 6.6 ns (the track switch opening) that the read must skip."""
    t = np.arange(0, stop + dt / 2, dt)
    vocm = VOCM * np.clip(t / RAMP, 0, 1)
    after = np.clip(t - RAMP, 0, None)
    p = np.where(t < RAMP, start_p * t / RAMP, final_p + (start_p - final_p) * np.exp(-after / tau_p))
    n = np.where(t < RAMP, start_n * t / RAMP, final_n + (start_n - final_n) * np.exp(-after / tau_n))
    ph = np.mod(t, T)
    k = np.where((ph > 6.3e-9) & (ph < 6.6e-9), kick, 0.0)
    return t, p - k, n - k, vocm


def expected(tau, start, band=0.02):
    """First read (k*T + 6 ns) after |start - vocm| exp(-t/tau) falls to the band, in us."""
    tx = RAMP + tau * np.log(abs(start - VOCM) / band)
    k = np.ceil((tx - 6e-9) / T)
    return (k * T + 6e-9 - RAMP) * 1e6


def write(path, t, p, n, c, single=False, header=False):
    cols = (t, p, n, c) if single else (t, p, t, n, t, c)
    write_columns(path, *cols, header="time v(outp) v(outn) v(vocm)" if header else None)


def run(*args):
    return run_script(SCRIPT, *args)


def test_known_settling_time(tmp_path):
    p = tmp_path / "a.dat"
    write(p, *wave(tau_p=0.8e-6, tau_n=0.3e-6, start_p=0.0, start_n=1.1))
    rc, v, err = run("settle_us=%s" % p)
    assert rc == 0, err
    # the slower output (p, from 0 V, tau 0.8 us) decides: 0.8 us * ln(0.6 / 0.02) = 2.72 us
    assert v["settle_us"] == pytest.approx(expected(0.8e-6, 0.0), abs=1e-3)
    assert 2.70 < v["settle_us"] < 2.76


@pytest.mark.parametrize("slow", ["p", "n"])
def test_worst_output_decides_in_both_orders(tmp_path, slow):
    kw = dict(tau_p=2e-6, tau_n=0.2e-6) if slow == "p" else dict(tau_p=0.2e-6, tau_n=2e-6)
    p = tmp_path / "a.dat"
    write(p, *wave(start_p=0.0, start_n=0.0, **kw))
    rc, v, _ = run("x=%s" % p)
    assert rc == 0
    assert v["x"] == pytest.approx(expected(2e-6, 0.0), abs=1e-3)


def test_sign_of_the_error_does_not_matter(tmp_path):
    a, b = tmp_path / "lo.dat", tmp_path / "hi.dat"
    write(a, *wave(tau_p=1e-6, tau_n=1e-6, start_p=0.2, start_n=0.2))
    write(b, *wave(tau_p=1e-6, tau_n=1e-6, start_p=1.0, start_n=1.0))
    rc, v, _ = run("lo=%s" % a, "hi=%s" % b)
    assert rc == 0
    assert v["lo"] == pytest.approx(v["hi"], abs=1e-3)
    assert v["lo"] == pytest.approx(expected(1e-6, 0.2), abs=1e-3)


def test_band_edge(tmp_path):
    # outputs settle 15 mV and 25 mV off vocm: inside and outside a 20 mV band
    a, b = tmp_path / "in.dat", tmp_path / "out.dat"
    write(a, *wave(final_p=VOCM + 0.015, final_n=VOCM - 0.015))
    write(b, *wave(final_p=VOCM + 0.015, final_n=VOCM - 0.025))
    rc, v, err = run("inside=%s" % a, "outside=%s" % b)
    assert v["inside"] != "failed" and v["inside"] < 4
    assert v["outside"] == "failed"
    assert rc == 1 and "outside" in err


def test_kicks_are_skipped_but_read_phase_matters(tmp_path):
    p = tmp_path / "a.dat"
    write(p, *wave(kick=0.06))
    rc, v, _ = run("a=%s" % p)
    assert rc == 0 and v["a"] < 4
    # read inside the kick window: the 60 mV kick is seen every period, never settled
    rc, v, _ = run("a=%s" % p, "--phase", 6.45e-9)
    assert rc == 1 and v["a"] == "failed"


def test_latch_fails(tmp_path):
    # both outputs stuck at 0 V: no settling, a failed figure and exit 1
    p = tmp_path / "latch.dat"
    t, _, _, c = wave()
    write(p, t, np.zeros_like(t), np.zeros_like(t), c)
    rc, v, err = run("settle_low_us=%s" % p)
    assert rc == 1
    assert v == {"settle_low_us": "failed"}
    assert "settle_low_us" in err


def test_settling_too_late_to_be_shown_fails(tmp_path):
    # settles at about 11.5 us (10.5 us after the ramp): in the band for less than
    # --min-hold (1 us) before the run ends at 12 us
    p = tmp_path / "late.dat"
    write(p, *wave(tau_p=3.09e-6, tau_n=3.09e-6))
    rc, v, _ = run("a=%s" % p)
    assert rc == 1 and v["a"] == "failed"
    rc, v, _ = run("a=%s" % p, "--min-hold", 0.2e-6)
    assert rc == 0 and v["a"] == pytest.approx(expected(3.09e-6, 0.0), abs=1e-3)


def test_already_settled_is_zero_ish(tmp_path):
    p = tmp_path / "a.dat"
    t, _, _, c = wave()
    write(p, t, c + 0.001, c - 0.001, c)
    rc, v, _ = run("a=%s" % p)
    assert rc == 0 and v["a"] == pytest.approx(0.006, abs=1e-4)   # first read, 6 ns after the ramp


def test_single_time_column_and_header(tmp_path):
    a, b = tmp_path / "a.dat", tmp_path / "b.dat"
    w = wave(tau_p=0.5e-6, tau_n=0.5e-6)
    write(a, *w)
    write(b, *w, single=True, header=True)
    ra, va, _ = run("a=%s" % a)
    rb, vb, _ = run("a=%s" % b)
    assert ra == rb == 0 and va["a"] == vb["a"]


def test_other_files_still_printed_after_a_latch(tmp_path):
    a, b = tmp_path / "ok.dat", tmp_path / "latch.dat"
    write(a, *wave())
    t, _, _, c = wave()
    write(b, t, np.zeros_like(t), np.zeros_like(t), c)
    rc, v, _ = run("first=%s" % b, "second=%s" % a)
    assert rc == 1 and v["first"] == "failed" and isinstance(v["second"], float)


@pytest.mark.parametrize("content", [
    "",                                             # empty
    "0 0.1 0 0.2\n1e-9 abc 1e-9 0.2\n",             # garbled number
    "0 0.1 0 0.2 0 0.6\n1e-9 0.1 1e-9 0.2\n",       # ragged rows
    "0 0.1 0.2\n1e-9 0.1 0.2\n",                    # 3 columns
    "0 0.1 1 0.2 0 0.6\n",                          # repeated time columns differ
])
def test_garbled_file_fails(tmp_path, content):
    p = tmp_path / "bad.dat"
    p.write_text(content)
    rc, v, err = run("a=%s" % p)
    assert rc == 1 and v == {} and "error" in err


def test_nan_and_time_order_fail(tmp_path):
    t, p, n, c = wave(stop=3e-6)
    p = p.copy()
    p[100] = np.nan
    f = tmp_path / "nan.dat"
    write(f, t, p, n, c)
    rc, v, _ = run("a=%s" % f)
    assert rc == 1 and v == {}
    t, p, n, c = wave(stop=3e-6)
    t = t.copy()
    t[50], t[51] = t[51], t[50]
    write(f, t, p, n, c)
    rc, v, _ = run("a=%s" % f)
    assert rc == 1 and v == {}


def test_run_too_short_fails(tmp_path):
    f = tmp_path / "short.dat"
    write(f, *wave(stop=1.5e-6))
    rc, v, err = run("a=%s" % f)
    assert rc == 1 and v == {} and "ends" in err


def test_missing_file_and_bad_argument(tmp_path):
    rc, v, err = run("a=%s" % (tmp_path / "none.dat"))
    assert rc == 1 and v == {}
    rc, v, err = run(str(tmp_path / "none.dat"))
    assert rc != 0 and v == {}
