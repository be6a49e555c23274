"""The giasdc model (model/giasdc_model.py) on cases with known answers, each computed
here from a closed form: the MFB with an ideal OTA, the inverting gain with a finite A0,
the loop gain with the OTA's input capacitance, noise gains through the stage's resistive
dividers and at f0, the folded noise of a one-pole output (kT/C), the sampled noise and
the SNR, a cubic's HD3, slew-limited settling and the held samples' HD3 in the linear-
settling limit, the offset in each state; and parameter files that are missing or
garbled. Every pytest.approx here sets its absolute tolerance (abs=0 for a relative
check): its default of 1e-12 would pass any noise density (1e-16 to 1e-13 V^2/Hz) or
capacitance (test_every_approx_sets_abs). tests/test_model_slips.py applies planted
slips to a copy of model/ and checks that these tests fail on them."""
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
KB = 1.380649e-23                 # J/K, Boltzmann's constant (SI, exact)
T_CASE = 27.0 + 273.15            # K, the cases' temperature (params: temp_c = 27)
# the specification's signal and the ADC's timing (specification.md, architecture.md 6)
VIN_AMP = 0.1                     # V, amplitude of the 200 mVpp source
F_SNR, F_HD3 = 2e6, 5.9375e6      # Hz, the SNR's tone and the sfdr bench's (40 MHz x 19/128)
T_TRACK = 6.25e-9                 # s, the track phase
FOLD = (1e3, 1e9)                 # Hz, the band that the sampled noise folds (model docstring)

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
        "ota_slew": {m: {"sr_rise_v_per_s": 140e6, "sr_fall_v_per_s": 90e6}
                     for m in ("20", "10")},
        "ota_offset": {s: {"vos_sigma_v": 1e-3, "vos_mean_v": 0.0, "samples": 30}
                       for s in gm.STATES},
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
    assert gm.half_circuit([1e3], p, 20, 0, "signal")[0].real == pytest.approx(
        -R3 / R1, rel=1e-6, abs=0)
    assert gm.transfer([1e3], p, 20, 0)[0].real == pytest.approx(R3 / R1, rel=1e-6, abs=0)
    # at f0 a second-order low-pass is -j Q times its DC gain: here j Q R3/R1
    h0 = gm.half_circuit([F0], p, 20, 0, "signal")[0]
    assert h0.real == pytest.approx(0, abs=1e-6 * abs(h0))
    assert h0.imag == pytest.approx(Q * R3 / R1, rel=1e-6, abs=0)
    assert 0.5 < Q < 0.8   # the case is the stage's kind of filter


def test_finite_gain_is_the_inverting_amplifier():
    # A0 = 100, no poles, caps negligible, Cc a short: o = -(R3/R1) / (1 + (1 + R3/R1)/A0)
    a0 = 100.0
    p = params(a0=a0, c1=TINY, c2=TINY)
    o = gm.half_circuit([1e3], p, 20, 0, "signal")[0]
    assert o.real == pytest.approx(-(R3 / R1) / (1 + (1 + R3 / R1) / a0), rel=1e-6, abs=0)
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
    assert fhp == pytest.approx(fh * r / math.sqrt(1 - r ** 2), rel=1e-4, abs=0)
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
    assert flp == pytest.approx(f3, rel=1e-6, abs=0)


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
    assert t.real == pytest.approx(a0 * R1 / (R1 + R3), rel=1e-6, abs=0)


def test_loop_gain_with_the_input_capacitance():
    # the stage's kind of values with the OTA's input admittance at the virtual ground:
    # with o = 1 and V_s = 0, the source side (Rs with Csrc, then Cc and R1 in series) is
    # one admittance from x to ground, and the two node equations
    #   x: (Ysrc + s C1 + G2 + G3) v_x - G2 v_g = G3
    #   g: -G2 v_x + (G2 + s C2 + s Cg + Y_in) v_g = s C2
    # give beta = v_g = (G2 G3 / Gx + s C2) / (Gg - G2^2 / Gx); T = A beta
    a0, p1, p2, rs, csrc, cc = 200.0, 2e6, 250e6, 500.0, 1e-12, 70e-12
    cg, cin, cm, fm = 10e-15, 0.4e-12, 0.7e-12, 2e6
    p = params(a0=a0, p1=p1, p2=p2, rs=rs, csrc=csrc, cc=cc, cg=cg, cin=cin)
    for key in gm.STATES:
        p["ota"][key].update(cin_m_f=cm, fm_hz=fm)
    f = np.logspace(5, 9, 41)
    s = 2j * np.pi * f
    ysrc = 1 / (R1 + 1 / (s * cc) + 1 / (1 / rs + s * csrc))
    gx = ysrc + s * C1 + 1 / R2 + 1 / R3
    gg = 1 / R2 + s * C2 + s * cg + s * (cin + cm / (1 + 1j * f / fm))
    beta = (1 / (R2 * R3) / gx + s * C2) / (gg - 1 / R2 ** 2 / gx)
    t = a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) * beta
    got = gm.loop_gain(f, p, 20, 0)
    assert np.max(np.abs(got / t - 1)) < 1e-9
    # the input capacitance matters here: without it beta is another (by 10 % or more at
    # 20 MHz), so the comparison above sees it
    gg0 = 1 / R2 + s * C2 + s * cg
    beta0 = (1 / (R2 * R3) / gx + s * C2) / (gg0 - 1 / R2 ** 2 / gx)
    k = np.searchsorted(f, 20e6)
    assert abs(beta0[k] / beta[k] - 1) > 0.1


def test_crossings_of_a_one_pole_loop():
    # T = 1000 / (1 + jf / 1 kHz) crosses unity near 1 MHz with 90 deg of margin
    f = np.logspace(2, 8, 601)
    xs = gm.crossings(f, 1000 / (1 + 1j * f / 1e3))
    assert len(xs) == 1
    fx, pm = xs[0]
    assert fx == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=1e-3, abs=0)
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
    return 4 * KB * (p["temp_c"] + 273.15)


def ideal_ota_half(f, r1, r2, r3, c1, c2):
    """The half circuit's output o for a unit excitation with an ideal OTA (v_g = -e_ota,
    no current into the gate), Cc a short, Rs and Csrc nil, Cg nil: from the node equations
        x: Y v_x - G2 v_g - G3 o = J_x,  Y = G1 + G2 + G3 + s C1
        g: -G2 v_x + (G2 + s C2) v_g - s C2 o = J_g
    o = (v_g (Y (G2 + s C2) - G2^2) - Y J_g - G2 J_x) / (Y s C2 + G2 G3), with, for each
    excitation: the source or Rs's noise (J_x = G1, through R1 from the driven node a),
    R1's noise (J_x = -G1), R3's (J_x = G3: R3's far end is the source o), R2's (J_x = G2,
    J_g = -G2) and the OTA's (v_g = -1). {name: o(f)}."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    g1, g2, g3 = 1 / r1, 1 / r2, 1 / r3
    y = g1 + g2 + g3 + s * c1
    den = y * s * c2 + g2 * g3

    def o(vg=0.0, jx=0.0, jg=0.0):
        return (vg * (y * (g2 + s * c2) - g2 ** 2) - y * jg - g2 * jx) / den
    return {"signal": o(jx=g1), "rs": o(jx=g1), "r1": o(jx=-g1), "r2": o(jx=g2, jg=-g2),
            "r3": o(jx=g3), "ota": o(vg=-1.0)}


def test_ideal_ota_half_is_the_mfb_closed_form():
    # the reference above against the closed form's signal transfer, and its DC noise
    # gains: 1 for R3, 1 + R3/R1 for R2 and the OTA
    f = np.logspace(3, 9, 61)
    ref = ideal_ota_half(f, R1, R2, R3, C1, C2)
    assert np.max(np.abs(ref["signal"] / mfb_closed_form(f, R1, R2, R3, C1, C2) - 1)) < 1e-12
    dc = ideal_ota_half([1.0], R1, R2, R3, C1, C2)
    assert abs(dc["r3"][0]) == pytest.approx(1, rel=1e-6, abs=0)
    assert abs(dc["r2"][0]) == pytest.approx(1 + R3 / R1, rel=1e-6, abs=0)
    assert abs(dc["ota"][0]) == pytest.approx(1 + R3 / R1, rel=1e-6, abs=0)


@pytest.mark.parametrize("ratio", [0.5, 1.0, 2.0])
def test_noise_gains_near_f0_are_the_ideal_ota_closed_form(ratio):
    # the noise gains of every source at and near f0, where C1 and C2 set them, against
    # the closed form of the ideal-OTA half circuit
    p = params()
    f = [ratio * F0]
    got = gm.noise_gains(f, p, 20, 0)
    ref = ideal_ota_half(f, R1, R2, R3, C1, C2)
    for name in ("rs", "r1", "r2", "r3", "ota"):
        assert got[name][0] == pytest.approx(abs(ref[name][0]), rel=1e-5, abs=0), name
    # and the densities they give, in nV^2/Hz (each resistor on both sides)
    out = gm.output_noise_psd(f, p, 20, 0)
    k = four_kt(p)
    assert 1e18 * out["r3"][0] == pytest.approx(
        1e18 * 2 * abs(ref["r3"][0]) ** 2 * k * R3, rel=1e-5, abs=0)
    assert 1e18 * out["ota"][0] == pytest.approx(
        1e18 * abs(ref["ota"][0]) ** 2 * 6e-9 ** 2 * (1 + 1e6 / f[0]), rel=1e-5, abs=0)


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
    assert out["rs"][0] == pytest.approx(2 * g ** 2 * k * rs, rel=1e-6, abs=0)
    assert out["r1"][0] == pytest.approx(2 * g ** 2 * k * R1, rel=1e-6, abs=0)
    assert out["r3"][0] == pytest.approx(2 * k * R3, rel=1e-6, abs=0)
    assert out["r2"][0] == pytest.approx(2 * (1 + g) ** 2 * k * R2, rel=1e-6, abs=0)
    vn2 = 6e-9 ** 2 * (1 + 1e6 / 1e4)         # params(): 6 nV/rtHz white, 1/f corner 1 MHz
    assert out["ota"][0] == pytest.approx((1 + g) ** 2 * vn2, rel=1e-6, abs=0)
    # input-referred, the two 500 ohm sources are 2 x 4kT Rs
    sin = gm.input_noise_psd(f, p, 20, 0)[0]
    assert sin == pytest.approx(out["total"][0] / g ** 2, rel=1e-6, abs=0)
    assert out["rs"][0] / g ** 2 == pytest.approx(2 * k * rs, rel=1e-6, abs=0)


def test_integrate_rms_of_white_noise():
    k = 4 * gm.K_B * 300 * 1e3          # 4kTR of 1 kohm at 300 K
    f = np.linspace(0.5e6, 20e6, 781)
    white = np.full_like(f, k)
    assert gm.integrate_rms(f, white) == pytest.approx(math.sqrt(k * 19.5e6), rel=1e-12, abs=0)
    # a band inside the grid
    assert gm.integrate_rms(f, white, 1e6, 2e6) == pytest.approx(
        math.sqrt(k * 1e6), rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        gm.integrate_rms(f, np.full_like(f, -k))
    with pytest.raises(ValueError):
        gm.integrate_rms(f[::-1], np.full_like(f, k))


def test_sampled_noise_adds_ktc_of_both_capacitors():
    p = params()
    var, parts = gm.sampled_noise(p)
    assert parts["ktc_v2"] == pytest.approx(2 * KB * T_CASE / 1e-12, rel=1e-9, abs=0)
    assert var == pytest.approx(parts["ktc_v2"] + parts["folded_v2"], rel=1e-12, abs=0)


def one_pole(r1, c2, r3=R3, cs=1e-12):
    """The stage reduced to one pole on each side: an ideal OTA, R2 of 1 milliohm (x sits at
    the virtual ground), C1 negligible, Cc a short, Rs 1 uohm, the OTA's noise negligible
    (1 fV/rtHz). Each output is then R3 with C2 across it, driven by the noise currents
    into the virtual ground: R3's own 4kT/R3 and R1's 4kT/R1, so each side's output
    density is 4kT R3 (1 + R3/R1) / (1 + (f/fp)^2), fp = 1/(2 pi R3 C2), and the signal
    transfer is H = vod/vsig = (R3/R1) / (1 + jf/fp)."""
    p = params(r1=r1, r2=1e-3, r3=r3, c1=TINY, c2=c2)
    for m in ("20", "10"):
        p["ota_noise"][m] = {"vn_white_v": 1e-15, "fc_1f_hz": 1e-3}
    p["adc"]["cs_f"] = cs
    return p


def folded_one_pole(r1, c2, r3=R3):
    """The differential output noise of one_pole integrated over the folding band, V^2:
    both sides, each 4kT R3 (1 + R3/R1) fp (atan(f2/fp) - atan(f1/fp)); over all
    frequencies that is 2 kT/C2 (1 + R3/R1)."""
    fp = 1 / (2 * math.pi * r3 * c2)
    band = fp * (math.atan(FOLD[1] / fp) - math.atan(FOLD[0] / fp))
    return 2 * 4 * KB * T_CASE * r3 * (1 + r3 / r1) * band


def test_folded_noise_of_a_one_pole_output_is_kt_over_c():
    # R1 far up (1 Tohm): only R3 with C2 across it, the pole at 1 MHz, three decades
    # inside the folding band: kT/C2 on each side, 2 kT/C2 differential (within the 0.13 %
    # that lies outside 1 kHz to 1 GHz)
    c2 = 6.1e-12
    p = one_pole(r1=1e12, c2=c2)
    var, parts = gm.sampled_noise(p)
    assert parts["folded_v2"] == pytest.approx(folded_one_pole(1e12, c2), rel=1e-4, abs=0)
    assert parts["folded_v2"] == pytest.approx(2 * KB * T_CASE / c2, rel=2e-3, abs=0)
    # the same in uVrms
    assert 1e6 * math.sqrt(parts["folded_v2"]) == pytest.approx(
        1e6 * math.sqrt(2 * KB * T_CASE / c2), rel=1e-3, abs=0)


def test_sampled_noise_and_snr_by_hand():
    # the one-pole stage with R1 in place (gain R3/R1 = 6.2) and the pole at 20 MHz: the
    # held sample's variance is the folded output noise (folded_one_pole, R1's part
    # included) plus kT/C of the two sampling capacitors, 2 kT/Cs; the SNR is the held
    # tone's power, (0.1 V |H(2 MHz)|)^2 / 2, over that variance
    c2, cs = 0.3e-12, 1e-12
    p = one_pole(r1=R1, c2=c2, cs=cs)
    var, parts = gm.sampled_noise(p)
    folded = folded_one_pole(R1, c2)
    ktc = 2 * KB * T_CASE / cs
    assert 1e12 * parts["folded_v2"] == pytest.approx(1e12 * folded, rel=1e-4, abs=0)
    assert 1e12 * parts["ktc_v2"] == pytest.approx(1e12 * ktc, rel=1e-9, abs=0)
    assert 1e12 * var == pytest.approx(1e12 * (folded + ktc), rel=1e-4, abs=0)
    fp = 1 / (2 * math.pi * R3 * c2)
    h = (R3 / R1) / abs(1 + 1j * F_SNR / fp)
    assert abs(gm.transfer([F_SNR], p, 20, 0)[0]) == pytest.approx(h, rel=1e-6, abs=0)
    snr = 10 * math.log10((VIN_AMP * h) ** 2 / 2 / (folded + ktc))
    assert gm.snr_db(p) == pytest.approx(snr, abs=1e-3)
    assert 50 < snr < 70     # the channel's kind of SNR


# --- distortion -------------------------------------------------------------------

@pytest.mark.parametrize("a,amp", [(0.05, 0.3), (0.2, 1.0), (0.01, 2.0)])
def test_hd3_of_a_cubic(a, amp):
    # y = x - a x^3 at amplitude A: (A - 3aA^3/4) sin + (aA^3/4) sin 3 theta
    exact = (a * amp ** 2 / 4) / (1 - 3 * a * amp ** 2 / 4)
    got = gm.hd3_relative(lambda x: x - a * x ** 3, amp)
    assert got == pytest.approx(exact, rel=1e-9, abs=0)
    # the small-signal form a A^2 / 4 within the correction
    assert got == pytest.approx(a * amp ** 2 / 4, rel=0.25, abs=0)


def test_settle_error_linear_and_slewing():
    sr, tau, t = 100e6, 0.5e-9, 6.25e-9
    k = math.exp(-t / tau)
    # a step far under sr tau settles linearly
    assert gm.settle_error(1e-6, sr, tau, t) == pytest.approx(1e-6 * k, rel=1e-6, abs=0)
    # a step far over it slews for the whole time: dv - sr t
    assert gm.settle_error(100.0, sr, tau, t) == pytest.approx(100.0 - sr * t, rel=1e-9, abs=0)
    # odd in the step
    assert gm.settle_error(-0.3, sr, tau, t) == pytest.approx(
        -gm.settle_error(0.3, sr, tau, t), rel=1e-12, abs=0)
    # and it solves dv/dt = -sr tanh(v / (sr tau)): a fine Euler integration
    v, dt = 0.3, 1e-13
    for _ in range(int(round(t / dt))):
        v -= dt * sr * math.tanh(v / (sr * tau))
    assert gm.settle_error(0.3, sr, tau, t) == pytest.approx(v, rel=1e-3, abs=0)


def kick_case(sr_rise, sr_fall, f_o=250e6, cs=1e-12, co=0.45e-12):
    """params() (an ideal OTA) with the kick's values: the slew rates, the output pole,
    Cs and each output's Co."""
    p = params()
    for m in ("20", "10"):
        p["ota_slew"][m] = {"sr_rise_v_per_s": sr_rise, "sr_fall_v_per_s": sr_fall}
    for key in gm.STATES:
        p["ota"][key]["out_pole_hz"] = f_o
        p["net"][key]["co_f"] = co
    p["adc"]["cs_f"] = cs
    return p


def test_held_value_slews_at_the_rate_of_its_direction():
    # a kick far beyond SR tau slews the whole track phase: what is left of the step
    # share v is share v - SR t (to 1e-6 here), at the rise rate above vcm (the reset
    # capacitor pulls the output down and the OTA must source) and at the fall rate below
    cs, co, rise, fall = 1e-12, 0.45e-12, 20e6, 30e6
    p = kick_case(rise, fall, cs=cs, co=co)
    held, info = gm.kick_held(p, 20, 0)
    share = cs / (cs + co)
    assert info["share"] == pytest.approx(share, rel=1e-12, abs=0)
    assert info["tau_s"] * 1e9 == pytest.approx(1e9 / (2 * math.pi * 250e6), rel=1e-12, abs=0)
    v = 0.5
    assert float(held(v)) == pytest.approx(v - (share * v - rise * T_TRACK), rel=1e-5, abs=0)
    assert float(held(-v)) == pytest.approx(-v + (share * v - fall * T_TRACK), rel=1e-5,
                                            abs=0)


def test_hd3_slew_in_the_linear_settling_limit():
    # slew rates far above the kick (share A / (SR tau) about 0.02): each side's error
    # after the track phase, from sinh(y) = sinh(x) exp(-T) to third order, is
    #   e(dv) = k dv + (k - k^3) dv^3 / (6 u^2),  k = exp(-t/tau), u = SR tau
    # so the held differential sample is a1 v - a3 v^3 with a1 = 2 (1 - k share) and
    # a3 = (k - k^3) share^3 (1/u_rise^2 + 1/u_fall^2) / 6, whose HD3 at the per-side
    # amplitude A = 0.1 V |H(5.9375 MHz)| / 2 is (a3 A^2/4) / (a1 - 3 a3 A^2/4)
    cs, co, f_o, rise, fall = 1e-12, 0.45e-12, 100e6, 6e9, 9e9
    p = kick_case(rise, fall, f_o=f_o, cs=cs, co=co)
    share = cs / (cs + co)
    tau = 1 / (2 * math.pi * f_o)
    k = math.exp(-T_TRACK / tau)
    amp = VIN_AMP * abs(mfb_closed_form(F_HD3, R1, R2, R3, C1, C2)) / 2
    assert share * amp / (rise * tau) < 0.03        # the linear limit
    a1 = 2 * (1 - k * share)
    a3 = (k - k ** 3) * share ** 3 * (1 / (rise * tau) ** 2 + 1 / (fall * tau) ** 2) / 6
    hd3 = (a3 * amp ** 2 / 4) / (a1 - 3 * a3 * amp ** 2 / 4)
    assert gm.hd3_slew(p) == pytest.approx(20 * math.log10(hd3), abs=0.005)
    assert -150 < 20 * math.log10(hd3) < -100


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
    assert gm.dc_noise_gain(p) == pytest.approx(a0 / (1 + a0), rel=1e-9, abs=0)
    assert gm.offset_sigma(p) == pytest.approx(1e-3 * a0 / (1 + a0), rel=1e-9, abs=0)
    p["ota_offset"]["20_0"]["vos_mean_v"] = -0.09
    assert gm.offset_mean(p) == pytest.approx(-0.09 * a0 / (1 + a0), rel=1e-9, abs=0)
    f = gm.figures(p)
    assert f["vos_out_band_mv"] == pytest.approx(
        90 * a0 / (1 + a0) + 3 * 1.0 * a0 / (1 + a0), rel=1e-9, abs=0)


def test_offset_of_each_state_is_its_own():
    # each state's input offset and A0 make its output offset; the others are not read
    p = params(cc=70e-12, rs=500.0, csrc=1e-12)
    a0 = {"20_0": 200.0, "20_1": 190.0, "10_0": 320.0, "10_1": 300.0}
    for n, key in enumerate(gm.STATES):
        p["ota"][key]["a0"] = a0[key]
        p["ota_offset"][key] = {"vos_sigma_v": (1 + n) * 1e-3, "vos_mean_v": -(1 + n) * 1e-4,
                                "samples": 30}
    for n, key in enumerate(gm.STATES):
        mode, cal = (int(w) for w in key.split("_"))
        g = a0[key] / (1 + a0[key])
        assert 1e3 * gm.offset_sigma(p, mode, cal) == pytest.approx((1 + n) * g, rel=1e-9,
                                                                    abs=0)
        assert 1e3 * gm.offset_mean(p, mode, cal) == pytest.approx(-(1 + n) * 0.1 * g,
                                                                   rel=1e-9, abs=0)


def test_offset_file_with_one_entry_for_every_state(tmp_path):
    # a file written before the offset was measured in each mode holds one input offset:
    # it stands for every state, each with its own DC noise gain
    p = params(cc=70e-12, rs=500.0, csrc=1e-12)
    p["ota_offset"] = {"vos_sigma_v": 2e-3, "vos_mean_v": -1e-4, "samples": 30}
    for key, a0 in (("20_0", 200.0), ("10_1", 320.0)):
        p["ota"][key]["a0"] = a0
    p = gm.load_params(write(tmp_path, p))
    assert 1e3 * gm.offset_sigma(p, 20, 0) == pytest.approx(2 * 200 / 201, rel=1e-9, abs=0)
    assert 1e3 * gm.offset_sigma(p, 10, 1) == pytest.approx(2 * 320 / 321, rel=1e-9, abs=0)
    # a garbled one fails
    del p["ota_offset"]["samples"]
    with pytest.raises(gm.ParamError):
        gm.load_params(write(tmp_path, p))


# --- the tests themselves ---------------------------------------------------------

def approx_calls_without_abs(path):
    """The lines of the file's pytest.approx calls that don't set abs."""
    import ast
    with open(path) as fh:
        tree = ast.parse(fh.read())
    return [node.lineno for node in ast.walk(tree)
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
            and node.func.attr == "approx"
            and not any(k.arg == "abs" for k in node.keywords)]


def test_every_approx_sets_abs():
    # pytest.approx(x, rel=r) also passes anything within 1e-12 of x: in the model's
    # tests every approx names its absolute tolerance (abs=0 for a relative check)
    tests = os.path.dirname(os.path.abspath(__file__))
    names = sorted(n for n in os.listdir(tests) if n.startswith("test_model") and
                   n.endswith(".py"))
    assert "test_model.py" in names and "test_model_extract.py" in names
    found = {n: approx_calls_without_abs(os.path.join(tests, n)) for n in names}
    assert {n: lines for n, lines in found.items() if lines} == {}


def test_approx_check_sees_a_missing_abs(tmp_path):
    path = tmp_path / "t.py"
    path.write_text("import pytest\nassert 1e-15 == pytest.approx(4e-15, rel=1e-6)\n"
                    "assert 1e-15 == pytest.approx(1e-15, rel=1e-6, abs=0)\n")
    # (the first passes though it is four times off)
    assert approx_calls_without_abs(path) == [2]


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
    (("ota_offset", "10_1", "vos_sigma_v"), 0.0),
    (("ota_offset", "20_1"), None),       # one state's entry missing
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
    return subprocess.run([sys.executable, MODEL, *map(str, args)], capture_output=True,
                          text=True)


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
