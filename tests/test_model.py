"""The giasdc model (model/giasdc_model.py) on cases with known answers: the MFB closed
form with an ideal OTA, the inverting gain with a finite A0, noise gains through the
stage's resistive dividers, a cubic's HD3, slew-limited settling, and parameter files
that are missing or garbled."""
import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from model import giasdc_model as gm  # noqa: E402

MODEL = os.path.join(ROOT, "model", "giasdc_model.py")
TINY = 1e-30      # a capacitance that is not there (the schema asks for positive values)

# unequal values, the stage's order of size
R1, R2, R3 = 4.2e3, 2.9e3, 26e3
C1, C2 = 2.0e-12, 0.17e-12


def params(a0=1e9, p1=1e15, p2=1e16, rs=1e-6, csrc=TINY, cc=1.0, cg=TINY, cin=TINY,
           c1=C1, c2=C2, r1=R1, r2=R2, r3=R3):
    """A complete parameter set; by default an ideal OTA (A0 1e9, poles far out, no input
    capacitance), a source of 1 uohm and a coupling capacitor of 1 F (a short)."""
    net = {"c1_f": c1, "c2_f": c2, "cg_f": cg, "co_f": 0.45e-12}
    ota = {"a0": a0, "p1_hz": p1, "p2_hz": p2, "cin_hf_f": cin, "cin_m_f": 0.0,
           "fm_hz": 1e6, "out_pole_hz": 250e6}
    return {
        "corner": "case", "temp_c": 27.0, "vdd_v": 1.2, "cal_bit": 0,
        "source": {"rs_ohm": rs, "csrc_f": csrc},
        "mfb": {"r1_ohm": r1, "r2_ohm": r2, "r3_ohm": r3, "cc_f": cc},
        "net": {s: dict(net) for s in gm.STATES},
        "ota": {s: dict(ota) for s in gm.STATES},
        "ota_noise": {m: {"vn_white_v": 6e-9, "fc_1f_hz": 1e6} for m in ("20", "10")},
        "ota_slew": {m: {"sr_rise_v_per_s": 140e6, "sr_fall_v_per_s": 90e6} for m in ("20", "10")},
        "ota_offset": {"vos_sigma_v": 1e-3, "vos_mean_v": 0.0, "samples": 30},
        "adc": {"cs_f": 1e-12},
    }


def mfb_closed_form(f, r1, r2, r3, c1, c2):
    """The single-ended MFB low-pass, o/V_s = -(R3/R1) / (1 + s C2 (R2 + R3 + R2 R3/R1)
    + s^2 R2 R3 C1 C2) (C1 the shunt capacitor at x, C2 the feedback capacitor)."""
    s = 2j * np.pi * np.asarray(f)
    return -(r3 / r1) / (1 + s * c2 * (r2 + r3 + r2 * r3 / r1) + s ** 2 * r2 * r3 * c1 * c2)


F0 = 1 / (2 * math.pi * math.sqrt(R2 * R3 * C1 * C2))
Q = math.sqrt(R2 * R3 * C1 * C2) / (C2 * (R2 + R3 + R2 * R3 / R1))


# --- the transfer -----------------------------------------------------------------

def test_ideal_ota_is_the_mfb_closed_form():
    p = params()
    f = np.logspace(3, 9, 61)
    o = gm.half_circuit(f, p, 20, 0, "signal")
    ref = mfb_closed_form(f, R1, R2, R3, C1, C2)
    assert np.max(np.abs(o / ref - 1)) < 1e-6


def test_ideal_ota_gain_sign_f0_and_q():
    p = params()
    # in band: the half circuit inverts (-R3/R1), vod/vsig does not (+R3/R1)
    assert gm.half_circuit([1e3], p, 20, 0, "signal")[0].real == pytest.approx(-R3 / R1, rel=1e-6)
    assert gm.transfer([1e3], p, 20, 0)[0].real == pytest.approx(R3 / R1, rel=1e-6)
    # at f0 a second-order low-pass is -j Q times its DC gain: here j Q R3/R1
    h0 = gm.half_circuit([F0], p, 20, 0, "signal")[0]
    assert h0.real == pytest.approx(0, abs=1e-6 * abs(h0))
    assert h0.imag == pytest.approx(Q * R3 / R1, rel=1e-6)
    assert 0.5 < Q < 0.8   # the case is the stage's kind of filter


def test_finite_gain_is_the_inverting_amplifier():
    # A0 = 100, no poles, caps negligible, Cc a short: o = -(R3/R1) / (1 + (1 + R3/R1)/A0)
    a0 = 100.0
    p = params(a0=a0, c1=TINY, c2=TINY)
    o = gm.half_circuit([1e3], p, 20, 0, "signal")[0]
    assert o.real == pytest.approx(-(R3 / R1) / (1 + (1 + R3 / R1) / a0), rel=1e-6)
    # a factor of 2 in A would move it by 2 %
    assert abs(o.real / (-(R3 / R1) / (1 + (1 + R3 / R1) / (a0 / 2))) - 1) > 0.01


def test_coupling_capacitor_sets_the_high_pass():
    # Rs + R1 with Cc alone (the low-pass far above, x a virtual ground in band): a
    # first-order high-pass at fh = 1/(2 pi (Rs + R1) Cc). Read as the ac bench reads it,
    # 3 dB under the 2 MHz gain g2 = x2/sqrt(1 + x2^2) (x2 = 2 MHz / fh, 0.25 dB under the
    # plateau here), the corner is fh r/sqrt(1 - r^2) with r = g2 10^(-3/20): 5 % under fh
    rs, cc = 500.0, 70e-12
    p = params(rs=rs, cc=cc, c1=1e-15, c2=1e-16)
    g2db, flp, fhp = gm.corners(p, 20, 0)
    fh = 1 / (2 * math.pi * (R1 + rs) * cc)
    x2 = 2e6 / fh
    g2 = x2 / math.sqrt(1 + x2 ** 2)
    r = g2 * 10 ** (-3 / 20)
    assert fhp == pytest.approx(fh * r / math.sqrt(1 - r ** 2), rel=1e-4)
    assert g2db == pytest.approx(20 * math.log10(g2 * R3 / (R1 + rs)), abs=1e-4)
    assert math.isnan(flp)   # no low-pass crossing within the ac bench's sweep (300 MHz)


def test_corners_of_the_closed_form():
    # with an ideal OTA the low-pass corner is the closed form's -3 dB point under its
    # 2 MHz gain: found here by bisection on the closed form itself
    from scipy.optimize import brentq
    p = params()
    ref = lambda f: 20 * math.log10(abs(mfb_closed_form(f, R1, R2, R3, C1, C2)))
    thr = ref(2e6) - 3
    f3 = brentq(lambda f: ref(f) - thr, 2e6, 1e9)
    g2, flp, _ = gm.corners(p, 20, 0)
    assert g2 == pytest.approx(ref(2e6), abs=1e-6)
    assert flp == pytest.approx(f3, rel=1e-6)


def test_mode_and_cal_states_are_read():
    p = params()
    p["net"]["10_0"]["c1_f"] = 2 * C1
    p["net"]["10_0"]["c2_f"] = 2 * C2
    # the mode bank doubles C1 and C2: the response is the 20 MHz one at twice the
    # frequency (f0 halves, Q is kept; ideal OTA, Cc a short)
    f = np.logspace(5, 8, 31)
    h20 = gm.transfer(f, p, 20, 0)
    h10 = gm.transfer(f / 2, p, 10, 0)
    assert np.max(np.abs(h10 / h20 - 1)) < 1e-6
    # and the other states are not read for it
    assert np.max(np.abs(gm.transfer(f, p, 20, 1) / h20 - 1)) < 1e-9
    with pytest.raises(ValueError):
        gm.state_key(15, 0)


def test_loop_gain_of_the_inverting_amplifier():
    # low frequency, caps negligible: beta = R1/(R1 + R3) (Cc a short, source 1 uohm)
    a0 = 100.0
    p = params(a0=a0, c1=TINY, c2=TINY)
    t = gm.loop_gain([1e3], p, 20, 0)[0]
    assert t.real == pytest.approx(a0 * R1 / (R1 + R3), rel=1e-6)


def test_crossings_of_a_one_pole_loop():
    # T = 1000 / (1 + jf / 1 kHz) crosses unity near 1 MHz with 90 deg of margin
    f = np.logspace(2, 8, 601)
    xs = gm.crossings(f, 1000 / (1 + 1j * f / 1e3))
    assert len(xs) == 1
    fx, pm = xs[0]
    assert fx == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=1e-3)
    assert pm == pytest.approx(90.06, abs=0.05)


def test_cal_rule_takes_the_corner_nearer_20_mhz_on_a_log_scale():
    assert gm.cal_rule(22.4e6, 16.9e6) == 0       # 22.4/20 = 1.12 against 20/16.9 = 1.18
    assert gm.cal_rule(28.4e6, 21.4e6) == 1
    assert gm.cal_rule(16.9e6, 22.4e6) == 1       # the same pair in the other order
    assert gm.cal_rule(40e6, 10e6) == 0           # equal on a log scale: cal = 0


def test_figures_apply_the_cal_rule_to_the_model():
    p = params(a0=200.0, p1=2e6, p2=250e6, cin=0.4e-12, cc=70e-12, rs=500.0, csrc=1e-12)
    assert gm.figures(p)["model_cal_bit"] == 0      # a cal bank that adds nothing: a tie
    for scale, bit in ((1.4, 1), (1.8, 0)):         # the corner from about 24 MHz to 17, 13
        for key in ("20_1", "10_1"):
            p["net"][key]["c1_f"] = scale * C1
            p["net"][key]["c2_f"] = scale * C2
        f = gm.figures(p)
        fc0, fc1 = f["model_fc_lp_cal0_mhz"], f["model_fc_lp_cal1_mhz"]
        assert 23 < fc0 < 26 and fc1 < fc0 / 1.3
        assert (abs(math.log(fc1 / 20)) < abs(math.log(fc0 / 20))) == bool(bit)
        assert f["model_cal_bit"] == bit


# --- noise ------------------------------------------------------------------------

def four_kt(p):
    return 4 * gm.K_B * (p["temp_c"] + 273.15)


def test_resistor_noise_through_the_dividers():
    # ideal OTA, caps negligible, Cc a short, at 10 kHz: the stage is an inverting
    # amplifier of R3 over Rs + R1. Each side's resistor reaches vod with:
    #   Rs, R1: R3 / (Rs + R1); R3: 1; R2 (no current, in series with the gate) and the
    #   OTA: the noise gain 1 + R3 / (Rs + R1). Both sides count: 2 |g|^2 4kTR.
    rs = 500.0
    p = params(rs=rs, c1=TINY, c2=TINY)
    f = [1e4]
    out = gm.output_noise_psd(f, p, 20, 0)
    k = four_kt(p)
    g = R3 / (rs + R1)
    assert out["rs"][0] == pytest.approx(2 * g ** 2 * k * rs, rel=1e-6)
    assert out["r1"][0] == pytest.approx(2 * g ** 2 * k * R1, rel=1e-6)
    assert out["r3"][0] == pytest.approx(2 * k * R3, rel=1e-6)
    assert out["r2"][0] == pytest.approx(2 * (1 + g) ** 2 * k * R2, rel=1e-6)
    vn2 = p["ota_noise"]["20"]["vn_white_v"] ** 2 * (1 + p["ota_noise"]["20"]["fc_1f_hz"] / 1e4)
    assert out["ota"][0] == pytest.approx((1 + g) ** 2 * vn2, rel=1e-6)
    # input-referred, the two 500 ohm sources are 2 x 4kT Rs
    sin = gm.input_noise_psd(f, p, 20, 0)[0]
    assert sin == pytest.approx(out["total"][0] / g ** 2, rel=1e-6)
    assert out["rs"][0] / g ** 2 == pytest.approx(2 * k * rs, rel=1e-6)


def test_integrate_rms_of_white_noise():
    k = 4 * gm.K_B * 300 * 1e3          # 4kTR of 1 kohm at 300 K
    f = np.linspace(0.5e6, 20e6, 781)
    white = np.full_like(f, k)
    assert gm.integrate_rms(f, white) == pytest.approx(math.sqrt(k * 19.5e6), rel=1e-12)
    # a band inside the grid
    assert gm.integrate_rms(f, white, 1e6, 2e6) == pytest.approx(math.sqrt(k * 1e6), rel=1e-12)
    with pytest.raises(ValueError):
        gm.integrate_rms(f, np.full_like(f, -k))
    with pytest.raises(ValueError):
        gm.integrate_rms(f[::-1], np.full_like(f, k))


def test_sampled_noise_adds_ktc_of_both_capacitors():
    p = params()
    var, parts = gm.sampled_noise(p)
    assert parts["ktc_v2"] == pytest.approx(2 * gm.K_B * 300.15 / 1e-12, rel=1e-12)
    assert var == pytest.approx(parts["ktc_v2"] + parts["folded_v2"], rel=1e-12)


# --- distortion -------------------------------------------------------------------

@pytest.mark.parametrize("a,amp", [(0.05, 0.3), (0.2, 1.0), (0.01, 2.0)])
def test_hd3_of_a_cubic(a, amp):
    # y = x - a x^3 at amplitude A: (A - 3aA^3/4) sin + (aA^3/4) sin 3 theta
    exact = (a * amp ** 2 / 4) / (1 - 3 * a * amp ** 2 / 4)
    got = gm.hd3_relative(lambda x: x - a * x ** 3, amp)
    assert got == pytest.approx(exact, rel=1e-9)
    # the small-signal form a A^2 / 4 within the correction
    assert got == pytest.approx(a * amp ** 2 / 4, rel=0.25)


def test_settle_error_linear_and_slewing():
    sr, tau, t = 100e6, 0.5e-9, 6.25e-9
    k = math.exp(-t / tau)
    # a step far under sr tau settles linearly
    assert gm.settle_error(1e-6, sr, tau, t) == pytest.approx(1e-6 * k, rel=1e-6)
    # a step far over it slews for the whole time: dv - sr t
    assert gm.settle_error(100.0, sr, tau, t) == pytest.approx(100.0 - sr * t, rel=1e-9)
    # odd in the step
    assert gm.settle_error(-0.3, sr, tau, t) == pytest.approx(-gm.settle_error(0.3, sr, tau, t))
    # and it solves dv/dt = -sr tanh(v / (sr tau)): a fine Euler integration
    v, dt = 0.3, 1e-13
    for _ in range(int(round(t / dt))):
        v -= dt * sr * math.tanh(v / (sr * tau))
    assert gm.settle_error(0.3, sr, tau, t) == pytest.approx(v, rel=1e-3)


def test_hd3_slew_falls_with_the_slew_rate():
    p = params(a0=200.0, p1=2e6, p2=250e6, cin=0.4e-12, cc=70e-12, rs=500.0, csrc=1e-12)
    slow = copy.deepcopy(p)
    for m in ("20", "10"):
        slow["ota_slew"][m] = {"sr_rise_v_per_s": 20e6, "sr_fall_v_per_s": 20e6}
    assert gm.hd3_slew(slow) > gm.hd3_slew(p) + 10


# --- offset -----------------------------------------------------------------------

def test_offset_reaches_the_output_at_the_dc_noise_gain():
    # Cc blocks the inputs: the DC noise gain is A0 / (1 + A0)
    a0 = 200.0
    p = params(a0=a0, cc=70e-12, rs=500.0, csrc=1e-12)
    assert gm.dc_noise_gain(p) == pytest.approx(a0 / (1 + a0), rel=1e-9)
    assert gm.offset_sigma(p) == pytest.approx(1e-3 * a0 / (1 + a0), rel=1e-9)
    p["ota_offset"]["vos_mean_v"] = -0.09
    assert gm.offset_mean(p) == pytest.approx(-0.09 * a0 / (1 + a0), rel=1e-9)
    f = gm.figures(p)
    assert f["vos_out_band_mv"] == pytest.approx(
        90 * a0 / (1 + a0) + 3 * 1.0 * a0 / (1 + a0), rel=1e-9)


# --- the parameter file -----------------------------------------------------------

def write(tmp_path, obj, name="p.json"):
    path = tmp_path / name
    path.write_text(obj if isinstance(obj, str) else json.dumps(obj))
    return path


def test_good_file_loads(tmp_path):
    p = gm.load_params(write(tmp_path, params()))
    assert p["mfb"]["r3_ohm"] == R3


def test_missing_file_raises(tmp_path):
    with pytest.raises(gm.ParamError):
        gm.load_params(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["", "{", "not json", '{"corner": "tt"}', "[1, 2]"])
def test_garbled_file_raises(tmp_path, text):
    with pytest.raises(gm.ParamError):
        gm.load_params(write(tmp_path, text))


@pytest.mark.parametrize("path,value", [
    (("mfb", "r1_ohm"), None),            # key removed
    (("mfb", "r1_ohm"), -4200.0),         # negative
    (("mfb", "r1_ohm"), "4k2"),           # a word
    (("net", "20_1", "c2_f"), float("nan")),
    (("ota", "10_0", "a0"), True),        # a bool is no number
    (("cal_bit",), 2),
])
def test_bad_value_raises(tmp_path, path, value):
    p = params()
    d = p
    for k in path[:-1]:
        d = d[k]
    if value is None:
        del d[path[-1]]
    else:
        d[path[-1]] = value
    text = json.dumps(p)   # NaN is written as NaN, which json reads back
    with pytest.raises(gm.ParamError):
        gm.load_params(write(tmp_path, text))


def run_cli(*args):
    return subprocess.run([sys.executable, MODEL, *map(str, args)], capture_output=True, text=True)


def test_cli_fails_on_missing_and_garbled_files(tmp_path):
    r = run_cli(tmp_path / "none.json")
    assert r.returncode != 0 and "ERROR" in r.stdout
    r = run_cli(write(tmp_path, '{"corner": "tt", "temp_c": 27'))
    assert r.returncode != 0 and "ERROR" in r.stdout
    assert run_cli().returncode != 0


def test_cli_prints_figures(tmp_path):
    p = params(a0=200.0, p1=2e6, p2=250e6, cin=0.4e-12, cc=70e-12, rs=500.0, csrc=1e-12)
    r = run_cli(write(tmp_path, p))
    assert r.returncode == 0, r.stdout + r.stderr
    vals = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(vals["model_gain_2m_db"]) == pytest.approx(
        20 * math.log10(abs(gm.transfer([2e6], p, 20, 0)[0])), abs=1e-4)
    assert "snr_db" in vals and "hd3_dbc" in vals and "vos_out_sigma_mv" in vals
