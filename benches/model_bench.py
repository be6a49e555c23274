#!/usr/bin/env python3
"""model: the command bench of the giasdc model (signoff runs it once for each corner).

Block simulations at the corner, through the kit's models and the cells that signoff
gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), each a deck of benches/model/ written into
$SIGNOFF_DIR with its log:
  passives.sp   the MFB's and the banks' element values and the ADC front end's load
  ota.sp        the OTA with its bias in open loop, loaded as in the stage: gain, input
                admittance, input-referred noise, slew (both modes); its source model
                (.param rs_src, cs_src) is the one read from benches/lib/stage.spice
  offset.sp     the OTA's offset on OFFSET_SAMPLES mismatched dies in each mode (.param
                iref: 8 uA and 4 uA; the header's model sections turned into their
                _mismatch ones, fixed seeds 1..N, the same dies in both modes)
  stage.sp      the whole stage's .ac and .noise with the calibration rule, as
                benches/noise.sp runs it
The parameters that the model takes are fitted to these runs (model/extract.py) and
written to $SIGNOFF_DIR/model_params.json; the model (model/giasdc_model.py) is run on
that file. Prints "name = number", units in the names:
  noise_err_db        20 log10(model / .noise) of the input-referred noise integrated from
                      0.5 to 20 MHz, 20 MHz mode, with the stage run's calibration bit
  snr_db              channel SNR for a 200 mVpp input on the model (kT/C and folded noise
                      of the held sample: an estimate, ngspice has no periodic noise)
  ota_*, ota10_*       the OTA's parameters in the 20 and 10 MHz modes (gain, poles, input
                      capacitance, output pole, noise, slew, offset)
  r*_ohm, c*_pf ...   the MFB's elements and the loads, 20 MHz mode with the bit
  model_*, sim_*      the model's figures beside the stage run's own (gain, corners,
                      noise and its shares), then the model's sampled noise, hd3_dbc
                      (slew-limited part only) and output offset
Two ngspice runs at a time, each on one thread: 63 runs, 30 s a corner on the schematic at
tt (dev run). A failed simulation, a check that fails, a missing data file or a parameter
that can't be read prints "ERROR: ..." and exits 1.
Outside signoff: set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
SIGNOFF_TEMP, SIGNOFF_VDD (and SPICE_USERINIT_DIR for the kit's OSDI models) and run it
from the root.
"""
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from model import extract as ex  # noqa: E402
from model import giasdc_model as gm  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
OFFSET_SAMPLES = 30
# each mode's reference current (the ota deck's and the stage's: 8 uA in the 20 MHz mode,
# 4 uA in the 10 MHz mode), for the offset runs
IREF = {20: "8u", 10: "4u"}
WORKERS = 2
# what makes a run's results worthless (ngspice's error lines, a stopped transient)
BAD = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|"
                 r"Timestep too small|no such command|Unable to open input file|"
                 r"Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


class BenchError(RuntimeError):
    """A simulation or a reading that failed."""


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError("$%s is not set (run by signoff, or set it by hand)" % name)
    return value


def deck_text(template, header, netlist, title, params=None):
    """A run's deck: the title, the header and the cells, the .param line of params (a
    dict of names and SPICE values) when given, then the template with $ROOT."""
    with open(os.path.join(DECKS, template)) as fh:
        body = fh.read()
    line = ""
    if params:
        line = ".param %s\n" % " ".join("%s=%s" % kv for kv in params.items())
    return "* %s\n.include %s\n.include %s\n%s%s" % (title, header, netlist, line,
                                                     body.replace("$ROOT", ROOT))


def source_params():
    """The ota deck's source model as its .param values: rs_src and cs_src, read from
    benches/lib/stage.spice (source_model), written to 12 digits."""
    rs, cs = source_model()
    return {"rs_src": "%.12g" % rs, "cs_src": "%.12g" % cs}


def run_deck(folder, name, text):
    """Run ngspice on the deck text in folder; the log's text, or BenchError."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as fh:
        fh.write(text)
    with open(log, "w") as fh:
        done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=fh,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    with open(log) as fh:
        out = fh.read()
    bad = BAD.search(out)
    if done.returncode != 0 or bad:
        first = bad.group(0).strip() if bad else "exit status %d" % done.returncode
        line = out[bad.start():].split("\n")[0].strip() if bad else first
        raise BenchError("ngspice %s failed: %s (see %s)" % (name, line[:200], log))
    return out


def mismatch_header(text, seed):
    """The header with each model section that has a mismatch variant (mos, res, cap,
    hbt) turned into it, and .option seed=SEED: one mismatched die, as signoff draws its
    samples. BenchError when a family's section or the seed is not there to turn."""
    out, turned, seeded = [], set(), False
    for line in text.split("\n"):
        m = re.match(r"^(\.lib\s+\S+\s+)((mos|res|cap|hbt)_\w+)\s*$", line, re.I)
        if m and not m.group(2).lower().endswith("_mismatch"):
            line = m.group(1) + m.group(2) + "_mismatch"
            turned.add(m.group(3).lower())
        if re.match(r"^\.option\b", line, re.I) and re.search(r"\bseed=\d+", line):
            line = re.sub(r"\bseed=\d+", "seed=%d" % seed, line)
            seeded = True
        out.append(line)
    missing = {"mos", "res", "cap", "hbt"} - turned
    if missing:
        raise BenchError("the header has no %s section to turn into its mismatch one"
                         % ", ".join(sorted(missing)))
    if not seeded:
        raise BenchError("the header has no .option seed=N to set")
    return "\n".join(out)


def tagged(log, tag):
    """{name: float} of the log's lines 'TAG name value'."""
    out = {}
    for m in re.finditer(r"^%s (\w+) (\S+)\s*$" % tag, log, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise BenchError("the line '%s' is no number" % m.group(0)) from None
    return out


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    m = re.match(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", text.lower())
    if not m:
        raise BenchError("not a SPICE number: %r" % text)
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def source_model():
    """(Rs, Csrc) of the bench's preceding stage, read from benches/lib/stage.spice (rsp,
    csp for inp; rsn, csn for inn must be the same)."""
    with open(os.path.join(ROOT, "benches", "lib", "stage.spice")) as fh:
        text = fh.read()
    vals = {}
    for name in ("rsp", "csp", "rsn", "csn"):
        m = re.search(r"^%s\s+\S+\s+\S+\s+(\S+)\s*$" % name, text, re.M | re.I)
        if not m:
            raise BenchError("benches/lib/stage.spice has no element %s" % name)
        vals[name] = spice_number(m.group(1))
    if vals["rsp"] != vals["rsn"] or vals["csp"] != vals["csn"]:
        raise BenchError("inp's and inn's source models differ in benches/lib/stage.spice")
    return vals["rsp"], vals["csp"]


def mean_pair(d, name):
    """The mean of a p-side and an n-side reading; both must be there, positive."""
    p, n = d.get(name % "p"), d.get(name % "n")
    if p is None or n is None:
        raise BenchError("passives: no reading of %s" % (name % "p/n"))
    if not (p > 0 and n > 0):
        raise BenchError("passives: %s is not positive (%g, %g)" % (name % "p/n", p, n))
    if abs(p - n) > 1e-3 * (p + n):
        print("note: passives: %s differs between the sides: %.6g against %.6g; the model "
              "takes the mean" % (name % "p/n", p, n))
    return (p + n) / 2


def build_params(folder, corner, logs, offsets):
    """The model's parameters from the runs' logs and data files."""
    pas, stg = tagged(logs["passives"], "MP"), tagged(logs["stage"], "SP")
    if pas.get("done") != 1:
        raise BenchError("passives: the run did not finish its readings")
    for key in ("cal_bit", "run_temp", "vn_in_uvrms", "fc_27c_cal0_hz", "fc_27c_cal1_hz"):
        if key not in stg:
            raise BenchError("stage: no reading of %s" % key)
    if stg["cal_bit"] not in (0, 1):
        raise BenchError("stage: cal_bit is %g" % stg["cal_bit"])
    rs, csrc = source_model()
    p = {"corner": corner, "temp_c": stg["run_temp"], "vdd_v": float(need_env("SIGNOFF_VDD")),
         "cal_bit": int(stg["cal_bit"]),
         "source": {"rs_ohm": rs, "csrc_f": csrc},
         "mfb": {"r1_ohm": mean_pair(pas, "r1%s"), "r2_ohm": mean_pair(pas, "r2%s"),
                 "r3_ohm": mean_pair(pas, "r3%s"), "cc_f": mean_pair(pas, "cc%s")},
         "net": {}, "ota": {}, "ota_noise": {}, "ota_slew": {},
         "adc": {"cs_f": pas.get("csmp", float("nan"))}}
    for mode in (20, 10):
        for cal in (0, 1):
            key, bits = gm.state_key(mode, cal), "%d%d" % (mode == 10, cal)
            p["net"][key] = {"c1_f": mean_pair(pas, "c1%s_" + bits),
                             "c2_f": mean_pair(pas, "c2%s_" + bits),
                             "cg_f": mean_pair(pas, "cg%s_" + bits),
                             "co_f": mean_pair(pas, "co%s_" + bits)}
            f, (ar, ai, yr, yi, yor, yoi) = ex.read_wrdata(
                os.path.join(folder, "ota_ac_%s.dat" % key), 6)
            a0, p1, p2 = ex.fit_two_pole(f, ar + 1j * ai)
            ch, cm, fm = ex.fit_input_admittance(f, yr + 1j * yi)
            p["ota"][key] = {"a0": a0, "p1_hz": p1, "p2_hz": p2,
                             "cin_hf_f": ch, "cin_m_f": cm, "fm_hz": fm,
                             "out_pole_hz": ex.node_pole(f, yor + 1j * yoi)}
        f, (ni, _) = ex.read_wrdata(os.path.join(folder, "ota_noise_%d.dat" % mode), 2)
        vn, fc = ex.fit_noise(f, ni)
        p["ota_noise"][str(mode)] = {"vn_white_v": vn, "fc_1f_hz": fc}
        t, (vp, vn_) = ex.read_wrdata(os.path.join(folder, "ota_slew_%d.dat" % mode), 2)
        rise = ex.edge_slope(t, vp, 10e-9, 35e-9)
        fall = ex.edge_slope(t, vn_, 10e-9, 35e-9)
        if rise <= 0 or fall >= 0:
            raise BenchError("ota: the slew steps moved the outputs the wrong way "
                             "(outp %g, outn %g V/s)" % (rise, fall))
        p["ota_slew"][str(mode)] = {"sr_rise_v_per_s": rise, "sr_fall_v_per_s": -fall}
    p["ota_offset"] = input_offsets(offsets, p["ota"])
    return p


def input_offsets(offsets, ota):
    """The OTA's input offset in each state, {state: {vos_sigma_v, vos_mean_v, samples}},
    from the followers' output offsets of each mode ({"20": [V, ...], "10": [...]}, one a
    die): the follower's output offset is the input offset times A0/(1 + A0), so each
    state's input offsets are its mode's output offsets times (1 + 1/A0) with the state's
    own A0 (ota[state]["a0"], the OTA's gain fitted in that state)."""
    out = {}
    for key in gm.STATES:
        vods = offsets.get(key.split("_")[0])
        if vods is None or len(vods) < 2:
            raise BenchError("offset: fewer than 2 dies in the %s MHz mode"
                             % key.split("_")[0])
        vos = np.asarray(vods, dtype=float) * (1 + 1 / ota[key]["a0"])
        out[key] = {"vos_sigma_v": float(np.std(vos, ddof=1)),
                    "vos_mean_v": float(np.mean(vos)), "samples": len(vos)}
    return out


def sim_figures(folder, stg):
    """The stage run's own figures, read as the model's are."""
    out = {}
    f, (ni, no, n1, n2, n3, ns) = ex.read_wrdata(os.path.join(folder, "stage_noise.dat"), 6)
    vin = gm.integrate_rms(f, ni ** 2)
    if abs(vin * 1e6 / stg["vn_in_uvrms"] - 1) > 1e-4:
        raise BenchError("stage: the integral of the written densities (%.6g uV) is not the "
                         "deck's own (%.6g uV)" % (vin * 1e6, stg["vn_in_uvrms"]))
    out["sim_vn_in_uvrms"] = vin * 1e6
    tot = gm.integrate_rms(f, no ** 2) ** 2
    out["sim_vn_out_uvrms"] = math.sqrt(tot) * 1e6
    for name, d in (("rs", ns), ("r1", n1), ("r2", n2), ("r3", n3)):
        out["sim_share_%s_pct" % name] = 100 * gm.integrate_rms(f, d) ** 2 / tot
    f, (nw,) = ex.read_wrdata(os.path.join(folder, "stage_noise_wide.dat"), 1)
    out["sim_vn_folded_uvrms"] = 1e6 * gm.integrate_rms(f, nw ** 2)
    for mode in (20, 10):
        f, (hr, hi) = ex.read_wrdata(os.path.join(folder, "stage_ac_%d.dat" % mode), 2)
        g2, flp, fhp = ex.ac_figures(f, hr + 1j * hi)
        if mode == 20:
            out["sim_gain_2m_db"] = g2
            out["sim_fc_lp_mhz"] = flp / 1e6
            out["sim_fc_hp_khz"] = fhp / 1e3
        else:
            out["sim_gain_2m_10m_db"] = g2
            out["sim_fc_lp_10m_mhz"] = flp / 1e6
    return out


def main():
    t_start = time.time()
    folder = need_env("SIGNOFF_DIR")
    header = need_env("SIGNOFF_HEADER")
    netlist = need_env("SIGNOFF_NETLIST")
    corner = need_env("SIGNOFF_CORNER")
    temp = float(need_env("SIGNOFF_TEMP"))
    with open(header) as fh:
        header_text = fh.read()

    jobs = {name: deck_text(name + ".sp", header, netlist, "model: %s at %s" % (name, corner),
                            source_params() if name == "ota" else None)
            for name in ("stage", "ota", "passives")}
    for seed in range(1, OFFSET_SAMPLES + 1):
        hpath = os.path.join(folder, "header_mismatch_%02d.spice" % seed)
        with open(hpath, "w") as fh:
            fh.write(mismatch_header(header_text, seed))
        for mode in (20, 10):
            title = "model: offset, %d MHz mode, seed %d, at %s" % (mode, seed, corner)
            jobs["offset_%d_%02d" % (mode, seed)] = deck_text(
                "offset.sp", hpath, netlist, title, {"iref": IREF[mode]})
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(run_deck, folder, name, text): name
                   for name, text in jobs.items()}
        for fut in concurrent.futures.as_completed(futures):
            try:
                logs[futures[fut]] = fut.result()
            except BenchError:
                for other in futures:      # the runs not started yet are not needed
                    other.cancel()
                raise
    offsets = {"20": [], "10": []}
    for mode in (20, 10):
        for seed in range(1, OFFSET_SAMPLES + 1):
            log = logs["offset_%d_%02d" % (mode, seed)]
            if re.search(r"(?i)transient op", log):
                raise BenchError("offset, %d MHz mode, seed %d: the op came from ngspice's "
                                 "transient fallback" % (mode, seed))
            os_ = tagged(log, "OS")
            if "vod" not in os_:
                raise BenchError("offset, %d MHz mode, seed %d: no output offset read"
                                 % (mode, seed))
            offsets[str(mode)].append(os_["vod"])

    stg = tagged(logs["stage"], "SP")
    p = build_params(folder, corner, logs, offsets)
    if abs(p["temp_c"] - temp) > 1e-6:
        raise BenchError("stage: ran at %g C, not at the corner's %g C" % (p["temp_c"], temp))
    path = os.path.join(folder, "model_params.json")
    with open(path, "w") as fh:
        json.dump(p, fh, indent=1, sort_keys=True)
    # the model runs from the file, as written
    p = gm.load_params(path)
    model = gm.figures(p)
    sim = sim_figures(folder, stg)

    bit = "%d" % p["cal_bit"]
    o20, o10 = p["ota"]["20_" + bit], p["ota"]["10_" + bit]
    n20, n10 = p["ota_noise"]["20"], p["ota_noise"]["10"]
    s20, s10 = p["ota_slew"]["20"], p["ota_slew"]["10"]
    net = p["net"]["20_" + bit]
    figs = [
        ("noise_err_db", 20 * math.log10(model["model_vn_in_uvrms"] / sim["sim_vn_in_uvrms"])),
        ("snr_db", model["snr_db"]),
        ("model_vn_in_uvrms", model["model_vn_in_uvrms"]),
        ("sim_vn_in_uvrms", sim["sim_vn_in_uvrms"]),
        ("cal_bit", p["cal_bit"]),
        ("ota_a0_db", 20 * math.log10(o20["a0"])),
        ("ota_p1_hz", o20["p1_hz"]),
        ("ota_p2_hz", o20["p2_hz"]),
        ("ota_gbw_mhz", o20["a0"] * o20["p1_hz"] / 1e6),
        ("ota_cin_hf_ff", o20["cin_hf_f"] * 1e15),
        ("ota_cin_m_ff", o20["cin_m_f"] * 1e15),
        ("ota_cin_fm_hz", o20["fm_hz"]),
        ("ota_out_pole_mhz", o20["out_pole_hz"] / 1e6),
        ("ota_vn_white_nv", n20["vn_white_v"] * 1e9),
        ("ota_fc_1f_hz", n20["fc_1f_hz"]),
        ("ota_sr_v_per_us", min(s20["sr_rise_v_per_s"], s20["sr_fall_v_per_s"]) / 1e6),
        ("ota_sr_rise_v_per_us", s20["sr_rise_v_per_s"] / 1e6),
        ("ota_sr_fall_v_per_us", s20["sr_fall_v_per_s"] / 1e6),
        ("ota10_a0_db", 20 * math.log10(o10["a0"])),
        ("ota10_p1_hz", o10["p1_hz"]),
        ("ota10_p2_hz", o10["p2_hz"]),
        ("ota10_vn_white_nv", n10["vn_white_v"] * 1e9),
        ("ota10_fc_1f_hz", n10["fc_1f_hz"]),
        ("ota10_sr_v_per_us", min(s10["sr_rise_v_per_s"], s10["sr_fall_v_per_s"]) / 1e6),
        ("ota_vos_sigma_mv", p["ota_offset"]["20_" + bit]["vos_sigma_v"] * 1e3),
        ("ota_vos_mean_mv", p["ota_offset"]["20_" + bit]["vos_mean_v"] * 1e3),
        ("ota10_vos_sigma_mv", p["ota_offset"]["10_" + bit]["vos_sigma_v"] * 1e3),
        ("ota10_vos_mean_mv", p["ota_offset"]["10_" + bit]["vos_mean_v"] * 1e3),
        ("r1_ohm", p["mfb"]["r1_ohm"]),
        ("r2_ohm", p["mfb"]["r2_ohm"]),
        ("r3_ohm", p["mfb"]["r3_ohm"]),
        ("cc_pf", p["mfb"]["cc_f"] * 1e12),
        ("c1_pf", net["c1_f"] * 1e12),
        ("c2_ff", net["c2_f"] * 1e15),
        ("cg_ff", net["cg_f"] * 1e15),
        ("co_ff", net["co_f"] * 1e15),
        ("cs_pf", p["adc"]["cs_f"] * 1e12),
    ]
    pairs = ["gain_2m_db", "fc_lp_mhz", "fc_hp_khz", "gain_2m_10m_db", "fc_lp_10m_mhz",
             "vn_out_uvrms", "share_rs_pct", "share_r1_pct", "share_r2_pct", "share_r3_pct",
             "vn_folded_uvrms"]
    for name in pairs:
        figs.append(("model_" + name, model["model_" + name]))
        figs.append(("sim_" + name, sim["sim_" + name]))
    for name in ("model_share_ota_pct", "model_fc_lp_cal0_mhz", "model_fc_lp_cal1_mhz",
                 "model_cal_bit",
                 "model_ugf_dm_mhz", "model_pm_dm_deg", "ktc_uvrms", "model_vn_sampled_uvrms",
                 "hd3_dbc", "kick_share", "kick_tau_ns", "dc_noise_gain",
                 "vos_out_sigma_mv", "vos_out_mean_mv", "vos_out_band_mv"):
        if name not in model:
            raise BenchError("the model gave no %s" % name)
        figs.append((name, model[name]))
    figs.append(("sim_fc_27c_cal0_mhz", stg["fc_27c_cal0_hz"] / 1e6))
    figs.append(("sim_fc_27c_cal1_mhz", stg["fc_27c_cal1_hz"] / 1e6))
    # the same SNR with the stage run's folded noise in place of the model's (information)
    ktc = (model["ktc_uvrms"] * 1e-6) ** 2
    amp = gm.VIN_PP / 2 * 10 ** (model["model_gain_2m_db"] / 20)
    folded = (sim["sim_vn_folded_uvrms"] * 1e-6) ** 2
    figs.append(("sim_snr_db", 10 * math.log10(amp ** 2 / 2 / (folded + ktc))))
    for name, value in figs:
        if not math.isfinite(value):
            raise BenchError("%s is not a finite number" % name)
    print("note: every figure below comes from the netlists that signoff gave "
          "($SIGNOFF_NETLIST: schematic or extracted) at corner %s; model_* from the model, "
          "sim_* from the stage's .ac and .noise; the sampled noise and snr_db are estimates "
          "from .noise and the model (ngspice has no periodic noise analysis)" % corner)
    for name, value in figs:
        print("%s = %.6g" % (name, value))
    print("note: the model bench took %.0f s (%d ngspice runs, %d at a time)"
          % (time.time() - t_start, len(jobs), WORKERS))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, gm.ParamError, ValueError, OSError, KeyError) as err:
        print("ERROR: model bench: %s" % err)
        sys.exit(1)
