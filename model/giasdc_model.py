"""Behavioural model of the giasdc stage: the MFB filter around a two-pole OTA.

The stage (architecture.md, sections 1 and 4) is symmetric and its OTA fully differential,
with its output common mode held by the CMFB. For the differential output vod = outp - outn
the model solves the DM half circuit of the p side; the n side is its mirror image:

    source V_s --Rs--+-- i --Cc-- a --R1--+-- x --R2--+-- g  (OTA input, half of vid)
                     |                    |           |
                   Csrc                  C1          Cg      R3: x to o,  C2: g to o
                     |                    |           |
                    gnd                  gnd         gnd     o = -A(s) (v_g + e_ota)

o is the opposite output (outn for the p side): vod = A vid with vid = 2 v_g and
outp = -outn in DM, so o = -A v_g. Every excitation of the half circuit (the signal, a
resistor's noise, the OTA's noise) then gives the differential output

    vod = -o(unit excitation in the half circuit)                                     (1)

because a source e on one side is +e/2 in the DM half circuit (its CM half, e/2 on both
sides, reaches no differential output), and vod = -2 o. The same holds for the signal: the
p side's source is vsig and the n side's sits at vcm, so the DM half source is vsig/2 and
H = vod/vsig = -o(V_s = 1). In band H is +R3/(R1 + Rs) (the single-ended MFB's -R3/R1,
inverted once more because each side's feedback comes from the opposite output).

Nodal equations of the half circuit (s = j 2 pi f, G = 1/R, J: noise currents):

    i:  (Gs + s Csrc + s Cc) v_i - s Cc v_a                         = Gs V_s + J_i
    a:  -s Cc v_i + (s Cc + G1) v_a - G1 v_x                        = J_a
    x:  -G1 v_a + (G1 + s C1 + G2 + G3) v_x - G2 v_g - G3 o         = J_x
    g:  -G2 v_x + (G2 + s C2 + Y_g) v_g - s C2 o                    = J_g
    o = -A (v_g + e_ota)

Y_g = s Cg + Y_in is the virtual ground's admittance: the wire and switch capacitance Cg
and the OTA's input admittance in DM, Y_in = s (Cin_hf + Cin_m / (1 + s / 2 pi f_m)) (the
gate capacitance and the Miller part of the input pair's gate-drain capacitance, which
rolls off with the first stage's gain). A resistor's noise voltage e in series with R
between nodes p and q is the current G e into p and out of q; R3 and Rs end on source
nodes. The OTA is A(s) = A0 / ((1 + s/2 pi p1)(1 + s/2 pi p2)), fitted to the open-loop
gain of the OTA loaded as in the stage (the MFB, the banks, the wire loads and the ADC
front end in track on its outputs, the virtual grounds held at AC ground), so the sampling
front end's load on the outputs enters through A(s). Its noise is vn^2 (1 + f_c / f) at its
differential input, which is 2 e_ota in the half circuit, so by (1) its output noise is
|o(e_ota = 1)|^2 vn^2 (1 + f_c/f). Each resistor is on both sides: 2 |o(e = 1)|^2 4kTR.

The MFB closed form (tested with an ideal OTA, Rs = 0, Csrc = Cg = 0 and Cc shorted):
    o/V_s = -(R3/R1) / (1 + s C2 (R2 + R3 + R2 R3/R1) + s^2 R2 R3 C1 C2),
    f0 = 1 / (2 pi sqrt(R2 R3 C1 C2)),  Q = sqrt(R2 R3 C1 C2) / (C2 (R2 + R3 + R2 R3/R1)).

Parameters come from block simulations at the corner (benches/model_bench.py writes them as a
JSON file; load_params checks it). Run as a script, `python3 model/giasdc_model.py
PARAMS.json` prints the model's figures as "name = number" and exits non-zero on a
missing or garbled file.
"""
import json
import math
import sys

import numpy as np

K_B = 1.380649e-23
T0_C = 273.15

# the specification's signal and the ADC's clock (specification.md, architecture.md 6)
VIN_PP = 0.2                    # V, single-ended source, peak to peak
F_SIG_SNR = 2e6                 # Hz, the passband tone of the SNR (the func bench's)
FS = 40e6                       # Hz, sampling rate
F_HD = FS * 19 / 128            # Hz, the sfdr bench's tone, 5.9375 MHz
T_TRACK = 6.25e-9               # s, track phase (lib/adcfe.spice)
BAND = (0.5e6, 20e6)            # Hz, the noise rows' band
FOLD_BAND = (1e3, 1e9)          # Hz, output noise folded into the Nyquist band (see sampled_noise)

STATES = ("20_0", "20_1", "10_0", "10_1")   # mode (MHz) _ cal bit


class ParamError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# --------------------------------------------------------------------------- parameters

def _schema():
    """Required keys: a nested dict whose leaves are 'pos' (positive finite number),
    'num' (finite number), 'bit' (0 or 1) or 'str'; a list holds alternative tables, of
    which the value must match the first whose first key it holds (else the first).
    ota_offset is either one entry a state, or, in files written before the offset was
    measured in each mode, one entry for every state."""
    offset = {"vos_sigma_v": "pos", "vos_mean_v": "num", "samples": "pos"}
    net = {"c1_f": "pos", "c2_f": "pos", "cg_f": "pos", "co_f": "pos"}
    ota = {"a0": "pos", "p1_hz": "pos", "p2_hz": "pos",
           "cin_hf_f": "pos", "cin_m_f": "num", "fm_hz": "pos", "out_pole_hz": "pos"}
    return {
        "corner": "str",
        "temp_c": "num",
        "vdd_v": "pos",
        "cal_bit": "bit",
        "source": {"rs_ohm": "pos", "csrc_f": "pos"},
        "mfb": {"r1_ohm": "pos", "r2_ohm": "pos", "r3_ohm": "pos", "cc_f": "pos"},
        "net": {s: dict(net) for s in STATES},
        "ota": {s: dict(ota) for s in STATES},
        "ota_noise": {m: {"vn_white_v": "pos", "fc_1f_hz": "pos"} for m in ("20", "10")},
        "ota_slew": {m: {"sr_rise_v_per_s": "pos", "sr_fall_v_per_s": "pos"}
                     for m in ("20", "10")},
        "ota_offset": [{s: dict(offset) for s in STATES}, dict(offset)],
        "adc": {"cs_f": "pos"},
    }


def check_params(p, schema=None, where="params"):
    """Raise ParamError unless p holds every key of the schema with a value of its kind."""
    schema = _schema() if schema is None else schema
    if not isinstance(p, dict):
        raise ParamError("%s is not a table" % where)
    for key, kind in schema.items():
        name = "%s.%s" % (where, key)
        if key not in p:
            raise ParamError("%s is missing" % name)
        v = p[key]
        if isinstance(kind, dict):
            check_params(v, kind, name)
        elif isinstance(kind, list):
            alt = kind[0]
            if isinstance(v, dict):
                alt = next((a for a in kind if next(iter(a)) in v), kind[0])
            check_params(v, alt, name)
        elif kind == "str":
            if not isinstance(v, str) or not v:
                raise ParamError("%s is not a name: %r" % (name, v))
        elif kind == "bit":
            if v not in (0, 1) or isinstance(v, bool):
                raise ParamError("%s is not 0 or 1: %r" % (name, v))
        else:
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise ParamError("%s is not a finite number: %r" % (name, v))
            if kind == "pos" and v <= 0:
                raise ParamError("%s must be positive: %r" % (name, v))
    return p


def load_params(path):
    """The parameter file (JSON) as a dict, checked; ParamError if missing or garbled."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise ParamError("can't read the parameter file %s: %s" % (path, err)) from None
    try:
        p = json.loads(text)
    except ValueError as err:
        raise ParamError("the parameter file %s is not JSON: %s" % (path, err)) from None
    return check_params(p)


def state_key(mode, cal):
    """'20_0' for the 20 MHz mode with cal = 0."""
    if mode not in (20, 10) or cal not in (0, 1):
        raise ValueError("mode is 20 or 10 and cal 0 or 1, not %r, %r" % (mode, cal))
    return "%d_%d" % (mode, cal)


def kelvin(p):
    return p["temp_c"] + T0_C


# --------------------------------------------------------------------------- the OTA

def ota_gain(f, ota):
    """Open-loop differential gain A = A0 / ((1 + jf/p1) (1 + jf/p2))."""
    f = np.asarray(f, dtype=float)
    return ota["a0"] / ((1 + 1j * f / ota["p1_hz"]) * (1 + 1j * f / ota["p2_hz"]))


def ota_input_admittance(f, ota):
    """One gate's admittance to AC ground in DM drive: s (Cin_hf + Cin_m / (1 + jf/fm))."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    return s * (ota["cin_hf_f"] + ota["cin_m_f"] / (1 + 1j * f / ota["fm_hz"]))


def ota_noise_psd(f, noise):
    """Differential input-referred noise density of the OTA, V^2/Hz: white and 1/f."""
    f = np.asarray(f, dtype=float)
    return noise["vn_white_v"] ** 2 * (1 + noise["fc_1f_hz"] / f)


# --------------------------------------------------------------------------- half circuit

EXCITATIONS = ("signal", "rs", "r1", "r2", "r3", "ota")


def branches(f, p, mode, cal):
    """The half circuit's branch admittances in one state: f as an array, s = j 2 pi f, the
    OTA's parameters, and (gs, g1, g2, g3, ycs, ycc, yc1, yc2, yg): the source's and R1, R2,
    R3's conductances, the source capacitor's, Cc's, C1's and C2's admittances, and the
    virtual ground's (its wiring plus the OTA's input)."""
    key = state_key(mode, cal)
    net, ota, mfb, src = p["net"][key], p["ota"][key], p["mfb"], p["source"]
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    gs, g1 = 1 / src["rs_ohm"], 1 / mfb["r1_ohm"]
    g2, g3 = 1 / mfb["r2_ohm"], 1 / mfb["r3_ohm"]
    ycs, ycc = s * src["csrc_f"], s * mfb["cc_f"]
    yc1, yc2 = s * net["c1_f"], s * net["c2_f"]
    yg = s * net["cg_f"] + ota_input_admittance(f, ota)
    return f, s, ota, (gs, g1, g2, g3, ycs, ycc, yc1, yc2, yg)


def half_circuit(f, p, mode, cal, excitation):
    """o, the half circuit's output (the opposite output), for a unit excitation: the
    source V_s = 1 ('signal'), a 1 V noise voltage in series with Rs, R1, R2 or R3, or
    e_ota = 1 at the OTA's input ('ota'). Complex array over f."""
    if excitation not in EXCITATIONS:
        raise ValueError("unknown excitation %r" % excitation)
    f, s, ota, (gs, g1, g2, g3, ycs, ycc, yc1, yc2, yg) = branches(f, p, mode, cal)
    a = ota_gain(f, ota)
    one = np.ones_like(s)
    zero = np.zeros_like(s)

    # the node equations of the module's docstring, unknowns (v_i, v_a, v_x, v_g), with
    # o = -A (v_g + e_ota) put into the rows of x and g (its e_ota part on the right)
    m = np.empty(f.shape + (4, 4), dtype=complex)
    m[:, 0] = np.stack([gs + ycs + ycc, -ycc, zero, zero], axis=-1)              # i
    m[:, 1] = np.stack([-ycc, ycc + g1, -g1 * one, zero], axis=-1)               # a
    m[:, 2] = np.stack([zero, -g1 * one, g1 + yc1 + g2 + g3, -g2 + g3 * a], axis=-1)  # x
    m[:, 3] = np.stack([zero, zero, -g2 * one, g2 + yc2 + yg + yc2 * a], axis=-1)     # g

    rhs = np.zeros(f.shape + (4,), dtype=complex)
    e_ota = 0.0
    if excitation in ("signal", "rs"):
        # the source, or a noise voltage in series with Rs, which enters the same way
        rhs[:, 0] = gs
    elif excitation == "r1":
        rhs[:, 1] = g1
        rhs[:, 2] = -g1
    elif excitation == "r2":
        rhs[:, 2] = g2
        rhs[:, 3] = -g2
    elif excitation == "r3":
        rhs[:, 2] = g3
    else:
        e_ota = 1.0
        rhs[:, 2] = -g3 * a
        rhs[:, 3] = -yc2 * a
    v = np.linalg.solve(m, rhs[..., None])[..., 0]
    return -a * (v[:, 3] + e_ota)


def transfer(f, p, mode, cal):
    """H = vod / vsig: differential output over the source's open-circuit voltage."""
    return -half_circuit(f, p, mode, cal, "signal")


def noise_gains(f, p, mode, cal):
    """|vod / e| for a unit noise voltage in one side's Rs, R1, R2, R3, and |vod / vn| for
    the OTA's differential input noise (equation (1))."""
    return {name: np.abs(half_circuit(f, p, mode, cal, name))
            for name in ("rs", "r1", "r2", "r3", "ota")}


def output_noise_psd(f, p, mode, cal):
    """Differential output noise density, V^2/Hz, by source and in total."""
    f = np.asarray(f, dtype=float)
    g = noise_gains(f, p, mode, cal)
    four_kt = 4 * K_B * kelvin(p)
    r = {"rs": p["source"]["rs_ohm"], "r1": p["mfb"]["r1_ohm"],
         "r2": p["mfb"]["r2_ohm"], "r3": p["mfb"]["r3_ohm"]}
    out = {name: 2 * g[name] ** 2 * four_kt * r[name] for name in r}
    out["ota"] = g["ota"] ** 2 * ota_noise_psd(f, p["ota_noise"][str(mode)])
    out["total"] = sum(out[name] for name in ("rs", "r1", "r2", "r3", "ota"))
    return out


def input_noise_psd(f, p, mode, cal):
    """Input-referred noise density, V^2/Hz, referred to the source's open-circuit voltage."""
    return output_noise_psd(f, p, mode, cal)["total"] / np.abs(transfer(f, p, mode, cal)) ** 2


def integrate_rms(f, psd, f1=None, f2=None):
    """sqrt of the trapezoid integral of psd over f (within f1..f2 when given)."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.shape != psd.shape or f.ndim != 1 or len(f) < 2:
        raise ValueError("frequency and density must be equal 1-D arrays of 2 or more points")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequencies must rise")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise ValueError("the density must be finite and not negative")
    keep = np.ones_like(f, dtype=bool)
    if f1 is not None:
        keep &= f >= f1 * (1 - 1e-12)
    if f2 is not None:
        keep &= f <= f2 * (1 + 1e-12)
    ff, pp = f[keep], psd[keep]
    if len(ff) < 2:
        raise ValueError("fewer than 2 points inside the band")
    return math.sqrt(float(np.sum(np.diff(ff) * (pp[1:] + pp[:-1]) / 2)))


def noise_in_uvrms(p, mode=20, cal=None, n=781):
    """Input-referred noise integrated over 0.5 to 20 MHz, uVrms, on the noise bench's
    grid (n points, linear)."""
    cal = p["cal_bit"] if cal is None else cal
    f = np.linspace(BAND[0], BAND[1], n)
    return 1e6 * integrate_rms(f, input_noise_psd(f, p, mode, cal))


# --------------------------------------------------------------------------- loop

def loop_gain(f, p, mode, cal):
    """DM return ratio T = A beta: the half circuit with V_s = 0 and the OTA replaced by
    a test source at o; beta = v_g / o. Positive at low frequency (negative feedback)."""
    f, s, ota, (gs, g1, g2, g3, ycs, ycc, yc1, yc2, yg) = branches(f, p, mode, cal)
    # the source side (Rs, Csrc, Cc, R1) seen from x, as one admittance
    z_src = 1 / (gs + ycs)
    y_in = 1 / (1 / g1 + 1 / ycc + z_src)
    # with o = 1: x and g from the two node equations
    #   (y_in + yc1 + g2 + g3) v_x - g2 v_g = g3
    #   -g2 v_x + (g2 + yc2 + yg) v_g = yc2
    a11, a12, b1 = y_in + yc1 + g2 + g3, -g2, g3
    a21, a22, b2 = -g2, g2 + yc2 + yg, yc2
    vg = (a11 * b2 - a21 * b1) / (a11 * a22 - a12 * a21)
    return ota_gain(f, ota) * vg


def crossings(f, t):
    """Unity-gain crossings of the return ratio t: [(f, phase margin in deg)], placed by
    linear interpolation of dB against log f, phase unwrapped from the first point."""
    f = np.asarray(f, dtype=float)
    mdb = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    out = []
    for k in range(1, len(f)):
        d0, d1 = mdb[k - 1], mdb[k]
        if (d0 >= 0 > d1) or (d0 < 0 <= d1):
            x = d0 / (d0 - d1)
            fx = f[k - 1] * math.exp(x * math.log(f[k] / f[k - 1]))
            out.append((fx, 180 + ph[k - 1] + x * (ph[k] - ph[k - 1])))
    return out


# --------------------------------------------------------------------------- ac figures

def gain_db(f, p, mode, cal):
    return 20 * np.log10(np.abs(transfer(f, p, mode, cal)))


def _grid():
    """The ac bench's sweep: 200 points a decade, 10 kHz to 300 MHz."""
    return np.logspace(4, math.log10(3e8), int(round(200 * math.log10(3e8 / 1e4))) + 1)


def corners(p, mode, cal):
    """(gain at 2 MHz in dB, low-pass and high-pass -3 dB corners in Hz), found as the ac
    bench finds them: the first fall 3 dB under the 2 MHz gain above and below 2 MHz,
    refined by bisection on the model. A corner not found is nan."""
    from scipy.optimize import brentq
    g2 = float(gain_db([2e6], p, mode, cal)[0])
    thr = g2 - 3
    f = _grid()
    g = gain_db(f, p, mode, cal) - thr

    def refine(fa, fb):
        return math.exp(brentq(lambda u: float(gain_db([math.exp(u)], p, mode, cal)[0]) - thr,
                               math.log(fa), math.log(fb), xtol=1e-10))
    i2 = int(np.searchsorted(f, 2e6))
    flp = fhp = float("nan")
    for k in range(i2, len(f)):
        if g[k] < 0:
            flp = refine(f[k - 1], f[k])
            break
    for k in range(i2 - 1, 0, -1):
        if g[k - 1] < 0:
            fhp = refine(f[k - 1], f[k])
            break
    return g2, flp, fhp


def cal_rule(fc_cal0, fc_cal1):
    """The calibration rule: the bit whose corner lies nearer 20 MHz on a log scale
    (cal = 0 on a tie)."""
    return 1 if abs(math.log(fc_cal1 / 20e6)) < abs(math.log(fc_cal0 / 20e6)) else 0


# --------------------------------------------------------------------------- sampling

def sampled_noise(p, mode=20, cal=None, n=4000):
    """(sigma^2 of the held differential sample in V^2, its two parts): kT/C of the two
    sampling capacitors (2 kT / Cs differential) and the whole differential output noise,
    which the 40 MS/s sampling folds into 0 to 20 MHz, integrated over FOLD_BAND (1 kHz to
    1 GHz: below, the OTA's 1/f at gain 1 adds a few uV; above, the model's OTA has no
    noise gain left). An estimate from the model, whose in-band noise is compared with the
    stage's .noise: ngspice has no periodic noise analysis."""
    cal = p["cal_bit"] if cal is None else cal
    f = np.logspace(math.log10(FOLD_BAND[0]), math.log10(FOLD_BAND[1]), n)
    folded = integrate_rms(f, output_noise_psd(f, p, mode, cal)["total"]) ** 2
    ktc = 2 * K_B * kelvin(p) / p["adc"]["cs_f"]
    return folded + ktc, {"folded_v2": folded, "ktc_v2": ktc}


def snr_db(p, mode=20, cal=None):
    """Channel SNR for a 200 mVpp input at 2 MHz: the held signal's power against the
    held noise (sampled_noise), no quantisation."""
    cal = p["cal_bit"] if cal is None else cal
    amp = VIN_PP / 2 * abs(transfer([F_SIG_SNR], p, mode, cal)[0])
    var, _ = sampled_noise(p, mode, cal)
    return 10 * math.log10(amp ** 2 / 2 / var)


# --------------------------------------------------------------------------- distortion

def settle_error(dv, sr, tau, t):
    """What is left after t of a step dv at a node whose restoring rate saturates:
    dv/dt = -sr tanh(v / (sr tau)) (linear with time constant tau for small v, slewing at
    sr for large v; the tanh is the shape of a differential pair's current). Exactly:
    sinh(v(t) / (sr tau)) = sinh(dv / (sr tau)) exp(-t / tau)."""
    u = sr * tau
    x = np.asarray(dv, dtype=float) / u
    ax = np.abs(x)
    # log(|sinh(x)| exp(-t/tau)), so that large steps don't overflow sinh
    with np.errstate(divide="ignore"):
        lnz = ax + np.log(-np.expm1(-2 * ax)) - math.log(2) - t / tau
    y = np.where(lnz > 700, lnz + math.log(2), np.arcsinh(np.exp(np.minimum(lnz, 700))))
    return u * np.sign(x) * y


def harmonics(func, amp, n=4096, orders=(1, 2, 3)):
    """|amplitude| of the harmonics of func(amp sin(theta)) over one period (a static
    nonlinearity), by the discrete Fourier transform on n points."""
    th = 2 * np.pi * np.arange(n) / n
    y = np.asarray(func(amp * np.sin(th)), dtype=float)
    c = np.fft.rfft(y) / n * 2
    return {k: abs(c[k]) for k in orders}


def hd3_relative(func, amp, n=4096):
    """HD3 of a static nonlinearity at amplitude amp, relative to the fundamental."""
    h = harmonics(func, amp, n)
    if h[1] == 0:
        raise ValueError("no fundamental")
    return h[3] / h[1]


def kick_held(p, mode, cal):
    """The held single-ended value against the output's level v (from vcm) just before a
    track phase, for the slew-limited HD3 (hd3_slew gives the assumptions)."""
    key = state_key(mode, cal)
    cs, co = p["adc"]["cs_f"], p["net"][key]["co_f"]
    share = cs / (cs + co)
    tau = 1 / (2 * np.pi * p["ota"][key]["out_pole_hz"])
    slew = p["ota_slew"][str(mode)]
    sr_up, sr_down = slew["sr_rise_v_per_s"], slew["sr_fall_v_per_s"]

    def held(v):
        # above vcm the reset capacitor pulls the output down and the OTA sources (rise
        # rate); below vcm it must sink (fall rate)
        v = np.asarray(v, dtype=float)
        dv = share * v
        return v - np.where(v >= 0, settle_error(dv, sr_up, tau, T_TRACK),
                            settle_error(dv, sr_down, tau, T_TRACK))
    return held, {"share": share, "tau_s": tau, "sr_up": sr_up, "sr_down": sr_down}


def hd3_slew(p, mode=20, cal=None):
    """Slew-limited HD3 of the held samples for a 200 mVpp input at 5.9375 MHz, dBc.

    Assumptions: at each track edge the sampling capacitor Cs, reset to vcm, meets the
    output at v (from vcm); the charge shares at once with the output node's own
    capacitance Co (C2, the bank plates, wire; the OTA's drains are left out), a step of
    v Cs/(Cs + Co). Each output then recovers on its own as dv/dt = -SR tanh(v/(SR tau))
    (settle_error) for the 6.25 ns track phase: tau = 1/(2 pi f_o), f_o the output node's
    pole with Cs on it and the OTA's gates held (its Miller output conductance against
    all it drives; the loop, which only speeds the recovery, is left out), and SR the
    OTA's measured slew rate in the direction the output must move (rising above vcm,
    falling below). The held differential sample is the two sides' held values
    (outn = -outp), so the error is odd and only odd harmonics stay. The signal's own
    slope (2 pi f A, about 11 V/us) is far under the slew rate and is left out, as are
    the switch's charge injection, the boot capacitor's kick and the OTA's static
    nonlinearity."""
    cal = p["cal_bit"] if cal is None else cal
    held, _ = kick_held(p, mode, cal)
    amp = VIN_PP / 2 * abs(transfer([F_HD], p, mode, cal)[0]) / 2   # per side

    def diff(v):
        return held(v) - held(-v)
    r = hd3_relative(diff, amp)
    return 20 * math.log10(r) if r > 0 else -400.0


# --------------------------------------------------------------------------- offset

def dc_noise_gain(p, mode=20, cal=0):
    """|vod / vos| of the OTA's input offset at DC (Cc blocks the inputs: about 1)."""
    return float(np.abs(half_circuit([0.0], p, mode, cal, "ota"))[0])


def input_offset(p, mode=20, cal=0):
    """The OTA's input offset in a state, {vos_sigma_v, vos_mean_v, samples}: the state's
    own entry, or the one entry of a file that has one for every state."""
    off = p["ota_offset"]
    return off if "vos_sigma_v" in off else off[state_key(mode, cal)]


def offset_sigma(p, mode=20, cal=0):
    """Output offset sigma, V: the OTA's input offset sigma in the state times the DC
    noise gain."""
    return input_offset(p, mode, cal)["vos_sigma_v"] * dc_noise_gain(p, mode, cal)


def offset_mean(p, mode=20, cal=0):
    """Output offset mean, V: the OTA's mean input offset in the state (its systematic
    part, over the mismatched dies) times the DC noise gain."""
    return input_offset(p, mode, cal)["vos_mean_v"] * dc_noise_gain(p, mode, cal)


# --------------------------------------------------------------------------- figures

def figures(p):
    """The model's figures at the parameters' corner, {name: value}, units in the names."""
    bit = p["cal_bit"]
    out = {}
    g2, flp, fhp = corners(p, 20, bit)
    out["model_gain_2m_db"] = g2
    out["model_fc_lp_mhz"] = flp / 1e6
    out["model_fc_hp_khz"] = fhp / 1e3
    for c in (0, 1):
        out["model_fc_lp_cal%d_mhz" % c] = corners(p, 20, c)[1] / 1e6
    # the calibration rule on the model, at the parameters' temperature (the stage run,
    # whose bit the figures use, applies it at 27 C; at tt the two are the same)
    out["model_cal_bit"] = cal_rule(1e6 * out["model_fc_lp_cal0_mhz"],
                                    1e6 * out["model_fc_lp_cal1_mhz"])
    g10, f10, _ = corners(p, 10, bit)
    out["model_gain_2m_10m_db"] = g10
    out["model_fc_lp_10m_mhz"] = f10 / 1e6
    f = np.logspace(5, 10, 2001)
    xs = crossings(f, loop_gain(f, p, 20, bit))
    if xs:
        out["model_ugf_dm_mhz"] = max(fx for fx, _ in xs) / 1e6
        out["model_pm_dm_deg"] = min(pm for _, pm in xs)
    out["model_vn_in_uvrms"] = noise_in_uvrms(p, 20, bit)
    fb = np.linspace(BAND[0], BAND[1], 781)
    parts = output_noise_psd(fb, p, 20, bit)
    tot = integrate_rms(fb, parts["total"]) ** 2
    for name in ("rs", "r1", "r2", "r3", "ota"):
        out["model_share_%s_pct" % name] = 100 * integrate_rms(fb, parts[name]) ** 2 / tot
    out["model_vn_out_uvrms"] = 1e6 * math.sqrt(tot)
    var, sp = sampled_noise(p, 20, bit)
    out["model_vn_folded_uvrms"] = 1e6 * math.sqrt(sp["folded_v2"])
    out["ktc_uvrms"] = 1e6 * math.sqrt(sp["ktc_v2"])
    out["model_vn_sampled_uvrms"] = 1e6 * math.sqrt(var)
    out["snr_db"] = snr_db(p, 20, bit)
    out["hd3_dbc"] = hd3_slew(p, 20, bit)
    _, kick = kick_held(p, 20, bit)
    out["kick_share"] = kick["share"]
    out["kick_tau_ns"] = kick["tau_s"] * 1e9
    out["dc_noise_gain"] = dc_noise_gain(p, 20, bit)
    out["vos_out_sigma_mv"] = 1e3 * offset_sigma(p, 20, bit)
    out["vos_out_mean_mv"] = 1e3 * offset_mean(p, 20, bit)
    # the offset row's band, mean plus and minus three sigma, as its largest magnitude
    out["vos_out_band_mv"] = abs(out["vos_out_mean_mv"]) + 3 * out["vos_out_sigma_mv"]
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: giasdc_model.py PARAMS.json", file=sys.stderr)
        return 2
    try:
        p = load_params(argv[1])
        figs = figures(p)
    except (ParamError, ValueError, np.linalg.LinAlgError) as err:
        print("ERROR: giasdc model: %s" % err)
        return 1
    for name, value in figs.items():
        if not math.isfinite(value):
            print("ERROR: giasdc model: %s is not finite" % name)
            return 1
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
