#!/usr/bin/env python3
"""Write the sweeps record (docs/records/sweeps.md) and the datasheet's SFDR curve
(docs/img/curves_sfdr.png) from the runs of `make sweeps` (sweeps.mk).

usage: tools/sweeps.py --config CONFIG --sfdr RUN [--crossings FILE] [--out FILE]
                       [--png FILE] MODEL_RUN [MODEL_RUN ...]

CONFIG is signoff/sweeps/giasdc_sweeps.toml (its [[corner]] entries and those of every file
it includes say what each corner is). Each RUN is the stem of one `signoff sim` that
sweeps.mk made:
  RUN.run                 key=value lines: config, bench, corner, command, commit, changed,
                          exit, start, end (epoch seconds)
  RUN.log                 signoff sim's output: "BENCH WHERE: name=value, ..." for each
                          simulation, or "BENCH WHERE: <why it failed>"
  RUN/netlists/           what signoff simulated for each cell (CELL.schematic.spice from
                          its schematic, CELL.spice an extraction)
  RUN/spec/BENCH/POINT/   one folder for each --at point
MODEL_RUN: bench model (benches/model_bench.py) at one corner with --at temp=0,27,85; each
point's folder CORNER_temp_T holds model_params.json (the model's parameters, read with
model.giasdc_model.load_params) and command.log (the bench's figures, among them the stage
run's own on transistors: cal_bit, sim_fc_27c_cal0_mhz, sim_fc_27c_cal1_mhz, sim_fc_lp_mhz).
--sfdr RUN: bench sfdr_f (benches/sfdr.sp, post benches/post/fft.py) at tt with
--at fin_k=K,...; each point's folder CORNER_fin_k_K holds run.log (cal_bit,
tail_vds_min_mv) and post.log (sfdr_dbc, hd2_dbc, hd3_dbc).
--crossings FILE: docs/crossings.md (tools/crossings_table.py), whose ac rows give the ac
bench's figures at the crossing corners.

The record holds:
  1. the model's slew-limited HD3 (hd3_at below) against input frequency and amplitude at
     tt, ss and ff, each on the parameters of that corner's run at its own temperature;
  2. the transistors' SFDR, HD2 and HD3 at each fin_k beside the model's HD3 at tt;
  3. the calibration rule over process and passive spread: the model's low-pass corner
     with cal = 0 and cal = 1 at each corner and temperature, the bit the rule picks at
     27 C, the corner that results, flagged outside 16 to 25 MHz, beside the transistors'
     figures of the same run and of docs/crossings.md;
and every run's command, corner, commit, netlists and time. A run or point that failed
stays in its table as failed, with the reason.

hd3_at is model.giasdc_model.hd3_slew at any frequency and amplitude: the model module
computes it only at the sfdr bench's 5.9375 MHz and 200 mVpp.

Exit status: 0 record and PNG written; 1 written, but a run failed or a point gave no
figures; 2 an input is missing or can't be read (nothing written).
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import numpy as np  # noqa: E402

from model import giasdc_model as gm  # noqa: E402
import runfiles  # noqa: E402
from runfiles import load_toml  # noqa: E402

MAX_BYTES = 60_000
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# the row fc_20m (signoff/giasdc.limits.toml)
FC_BAND = (16.0, 25.0)
# the row sfdr (signoff/giasdc.limits.toml)
SFDR_MIN = 45.0
# the sweep of the model's HD3: input frequencies (Hz) and amplitudes at the source (Vpp)
FREQS = sorted([1e6 * k for k in range(1, 11)] + [gm.FS * k / 128 for k in (7, 13, 19, 25)])
AMPS = [0.05, 0.1, 0.15, 0.2, 0.3, 0.4]
FULL_SCALE_VPP = 1.2      # differential output, the ADC's full scale
HD3_CORNERS = ("tt", "ss", "ff")
PLOT_FREQS = np.linspace(1e6, 10e6, 91)


InputError = runfiles.InputError


# --------------------------------------------------------------------------- the model

def hd3_at(p, f, vin_pp, mode=20, cal=None):
    """Slew-limited HD3 of the held samples, dBc, for a vin_pp input (peak to peak at the
    source) at f Hz: model.giasdc_model.hd3_slew's computation (kick_held, transfer,
    hd3_relative) with the tone and amplitude as arguments. cal: the stage run's bit."""
    cal = p["cal_bit"] if cal is None else cal
    if not (f > 0 and vin_pp > 0):
        raise ValueError("frequency and amplitude must be above 0, not %r, %r" % (f, vin_pp))
    held, _ = gm.kick_held(p, mode, cal)
    amp = vin_pp / 2 * abs(gm.transfer([f], p, mode, cal)[0]) / 2   # per side

    def diff(v):
        return held(v) - held(-v)
    r = gm.hd3_relative(diff, amp)
    return 20 * math.log10(r) if r > 0 else -400.0


def output_vpp(p, f, vin_pp, cal=None):
    """Differential output swing, peak to peak, of the model for vin_pp at f."""
    cal = p["cal_bit"] if cal is None else cal
    return vin_pp * abs(gm.transfer([f], p, 20, cal)[0])


def lp_corners(p):
    """{cal: low-pass -3 dB corner in MHz} of the 20 MHz mode on the model."""
    return {cal: gm.corners(p, 20, cal)[1] / 1e6 for cal in (0, 1)}


def rule_bit(fc0_mhz, fc1_mhz):
    """The calibration rule (model.giasdc_model.cal_rule) on corners in MHz."""
    return gm.cal_rule(fc0_mhz * 1e6, fc1_mhz * 1e6)


def outside(fc_mhz):
    return not (FC_BAND[0] <= fc_mhz <= FC_BAND[1])


# --------------------------------------------------------------------------- reading

def corner_table(config):
    """{name: {process, vdd, temp, passives}} of every [[corner]] of the configuration."""
    out = {}
    for _, cfg in load_toml(config):
        for c in cfg.get("corner", []):
            parts = {c.get(k, "typ") for k in ("res", "cap", "hbt")}
            out[c["name"]] = {"process": c["process"], "vdd": float(c["vdd"]),
                              "temp": float(c["temp"]),
                              "passives": parts.pop() if len(parts) == 1 else
                              "res %s, cap %s, hbt %s" % tuple(c.get(k, "typ") for k in ("res", "cap", "hbt"))}
    return out


def read_record(stem, bench=None):
    """The key=value lines of STEM.run; InputError when missing or garbled."""
    path = Path(str(stem) + ".run")
    rec = runfiles.run_record(path)
    if bench is not None and rec["bench"] != bench:
        raise InputError("%s: a run of bench %s, not %s" % (path, rec["bench"], bench))
    return rec


def read_figures(path):
    """{name: float} of the 'name = number' lines of a log, and its 'ERROR...' lines;
    InputError when a name is printed twice with different values or a value is no
    number. A missing file gives ({}, [])."""
    p = Path(path)
    if not p.is_file():
        return {}, []
    figs, errors = {}, []
    for line in p.read_text(errors="replace").splitlines():
        if re.match(r"^\s*(ERROR|error)\b", line):
            errors.append(line.strip())
            continue
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        name, value = m.groups()
        if not re.fullmatch(NUM, value):
            raise InputError("%s: %s = %r is no number" % (path, name, value))
        if name in figs and figs[name] != float(value):
            raise InputError("%s: %s printed twice (%s and %s)" % (path, name, figs[name], value))
        figs[name] = float(value)
    return figs, errors


def sim_reasons(stem, bench):
    """{where: why} of the simulations that signoff's log says failed ('BENCH WHERE: why',
    where 'why' is no list of name=value)."""
    path = Path(str(stem) + ".log")
    out = {}
    if not path.is_file():
        return out
    for line in path.read_text(errors="replace").splitlines():
        m = re.match(r"^%s (\S+(?: [A-Za-z_]\w*=[^\s:]+)*): (.*)$" % re.escape(bench), line)
        if not m:
            continue
        rest = m.group(2)
        if not re.match(r"^[A-Za-z_]\w*=\S", rest):
            out[m.group(1)] = rest
    return out


def netlists(run):
    """'giasdc_ota extracted; giasdc_bank, ... schematic' from a run's netlists folder, or
    '-' when it has none (a run that stopped before)."""
    return runfiles.netlists(run, InputError) or "-"


def point_value(folder, corner, name):
    """The number of --at NAME in a point folder's name CORNER_NAME_VALUE."""
    m = re.fullmatch(r"%s_%s_(%s)" % (re.escape(corner), re.escape(name), NUM), Path(folder).name)
    if not m:
        raise InputError("%s: not a folder %s_%s_VALUE" % (folder, corner, name))
    return float(m.group(1))


def where_key(where):
    """'tt temp=0' and 'tt temp=0.0' alike: (corner, ((name, float), ...))."""
    words = where.split()
    pairs = []
    for w in words[1:]:
        k, _, v = w.partition("=")
        try:
            pairs.append((k, float(v)))
        except ValueError:
            pairs.append((k, v))
    return words[0], tuple(pairs)


def read_model_run(stem):
    """A model bench run at one corner: its record, netlists and points by temperature.
    A point is {temp, params, figures, error}: params None and error set when it failed."""
    rec = read_record(stem, "model")
    corner = rec["corner"]
    reasons = {where_key(k): v for k, v in sim_reasons(stem, "model").items()}
    folders = sorted((Path(stem) / "spec" / "model").glob("%s_temp_*" % corner))
    points = []
    for folder in folders:
        t = point_value(folder, corner, "temp")
        pt = {"temp": t, "params": None, "figures": {}, "error": "", "folder": str(folder)}
        figs, errors = read_figures(folder / "command.log")
        pt["figures"] = figs
        why = reasons.get((corner, (("temp", t),)), "")
        path = folder / "model_params.json"
        try:
            if errors or why:
                raise gm.ParamError((errors or [why])[0])
            pt["params"] = gm.load_params(path)
            if abs(pt["params"]["temp_c"] - t) > 1e-6:
                raise gm.ParamError("%s: parameters at %g C in the point of %g C"
                                    % (path, pt["params"]["temp_c"], t))
            for k in ("cal_bit", "sim_fc_27c_cal0_mhz", "sim_fc_27c_cal1_mhz", "sim_fc_lp_mhz"):
                if k not in figs:
                    raise gm.ParamError("%s: no figure %s" % (folder / "command.log", k))
        except gm.ParamError as err:
            pt["params"], pt["error"] = None, str(err)
        points.append(pt)
    if not points:
        why = "; ".join(sorted(set(reasons.values()))) or \
            "signoff sim exited %d and left no point folder; see %s.log" % (rec["exit"], stem)
        points.append({"temp": None, "params": None, "figures": {}, "error": why, "folder": ""})
    points.sort(key=lambda p: -1e9 if p["temp"] is None else p["temp"])
    return {"record": rec, "netlists": netlists(stem), "points": points, "path": str(stem)}


def read_sfdr_run(stem):
    """The sfdr_f run: its record, netlists and points by fin_k. A point is {k, freq,
    figures, error}."""
    rec = read_record(stem, "sfdr_f")
    corner = rec["corner"]
    reasons = {where_key(k): v for k, v in sim_reasons(stem, "sfdr_f").items()}
    points = []
    for folder in sorted((Path(stem) / "spec" / "sfdr_f").glob("%s_fin_k_*" % corner)):
        kf = point_value(folder, corner, "fin_k")
        if kf != round(kf):
            raise InputError("%s: fin_k %g is not a whole bin" % (folder, kf))
        k = int(round(kf))
        deck, derr = read_figures(folder / "run.log")
        post, perr = read_figures(folder / "post.log")
        figs = dict(deck)
        figs.update(post)
        why = reasons.get((corner, (("fin_k", kf),)), "")
        error = ""
        missing = [n for n in ("sfdr_dbc", "hd2_dbc", "hd3_dbc", "cal_bit") if n not in figs]
        if why or derr or perr:
            error = why or (derr + perr)[0]
        elif missing:
            error = "no figure %s (see %s)" % (", ".join(missing), folder)
        points.append({"k": k, "freq": gm.FS * k / 128, "figures": figs, "error": error,
                       "folder": str(folder)})
    if not points:
        why = "; ".join(sorted(set(reasons.values()))) or \
            "signoff sim exited %d and left no point folder; see %s.log" % (rec["exit"], stem)
        points.append({"k": None, "freq": None, "figures": {}, "error": why, "folder": ""})
    points.sort(key=lambda p: -1 if p["k"] is None else p["k"])
    return {"record": rec, "netlists": netlists(stem), "points": points, "path": str(stem)}


def read_crossings_ac(path):
    """{corner: {figure: (least, greatest)}} of the ac rows of docs/crossings.md (the
    tables under '### CORNER (...)', rows '| ac | NAME | A to B | ...' or '| ac | NAME | A
    | ...'); InputError when the file is missing or a value is no number."""
    p = Path(path)
    if not p.is_file():
        raise InputError("%s: missing" % path)
    out, corner = {}, None
    for n, line in enumerate(p.read_text().splitlines(), 1):
        m = re.match(r"^### (\S+) \(", line)
        if m:
            corner = m.group(1)
            continue
        if corner is None or not line.startswith("| ac |"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 3:
            raise InputError("%s line %d: an ac row with %d cells" % (path, n, len(cells)))
        m = re.fullmatch(r"(%s)(?: to (%s))?" % (NUM, NUM), cells[2])
        if not m:
            raise InputError("%s line %d: %r is no value or range" % (path, n, cells[2]))
        lo = float(m.group(1))
        hi = float(m.group(2)) if m.group(2) else lo
        out.setdefault(corner, {})[cells[1]] = (lo, hi)
    return out


# --------------------------------------------------------------------------- tables

def fmt(x, digits=4):
    return "-" if x is None else "%.*g" % (digits, x)


def dbc(x):
    return "-" if x is None else "%.1f" % x


def changed_files(rec):
    """The record's files changed against its commit (git status --porcelain lines)."""
    return tuple(c.strip() for c in rec["changed"].split(";") if c.strip())


def commit_text(rec, short=False):
    changed = changed_files(rec)
    if not changed:
        return rec["commit"]
    if short:
        return "%s with uncommitted changes" % rec["commit"]
    return "%s with uncommitted changes (%s)" % (rec["commit"], ", ".join(changed))


def runs_table(runs):
    """The runs' table; when every run had the same uncommitted changes, they are listed
    once under it."""
    sets = {changed_files(r["record"]) for r in runs}
    once = len(sets) == 1 and sets != {()}
    out = ["| run | bench | corner | command | commit | netlists | exit | time (s) |",
           "|---|---|---|---|---|---|---|---|"]
    for r in runs:
        rec = r["record"]
        out.append("| %s | %s | %s | `%s` | %s | %s | %d | %d |" % (
            r["path"], rec["bench"], rec["corner"], rec["command"], commit_text(rec, short=once),
            r["netlists"], rec["exit"], rec["end"] - rec["start"]))
    if once:
        out += ["", "Uncommitted changes against the commit at every run (git status, under xschem, "
                "spice, layout, benches, model, signoff): %s." % ", ".join(sets.pop())]
    return out


def own_point(run, corners):
    """The point of a model run at its corner's own temperature, or None."""
    t = corners.get(run["record"]["corner"], {}).get("temp")
    for p in run["points"]:
        if p["temp"] is not None and t is not None and abs(p["temp"] - t) < 1e-9:
            return p
    return None


def hd3_tables(model_runs, corners):
    """Section 1: for each of tt, ss, ff a table of HD3 (dBc) by frequency and amplitude."""
    out = []
    by_corner = {r["record"]["corner"]: r for r in model_runs}
    for name in HD3_CORNERS:
        c = corners.get(name)
        head = "### %s (%s)" % (name, "%s, %.4g V, %.4g C, passives %s" % (
            c["process"], c["vdd"], c["temp"], c["passives"]) if c else "not in the configuration")
        out += [head, ""]
        run = by_corner.get(name)
        pt = own_point(run, corners) if run else None
        if run is None:
            out += ["No model run at %s among the inputs." % name, ""]
            continue
        if pt is None or pt["params"] is None:
            why = pt["error"] if pt else "no point at the corner's own temperature"
            out += ["Failed: %s (run %s)." % (why, run["path"]), ""]
            continue
        p = pt["params"]
        out.append("Parameters: %s/model_params.json (cal_bit %d, the stage run's bit; "
                   "slew rise %.1f, fall %.1f V/us; kick share %.3f, tau %.3f ns)." % (
                       pt["folder"], p["cal_bit"], p["ota_slew"]["20"]["sr_rise_v_per_s"] / 1e6,
                       p["ota_slew"]["20"]["sr_fall_v_per_s"] / 1e6,
                       gm.kick_held(p, 20, p["cal_bit"])[1]["share"],
                       gm.kick_held(p, 20, p["cal_bit"])[1]["tau_s"] * 1e9))
        out.append("")
        over = [a for a in AMPS if output_vpp(p, 2e6, a) > FULL_SCALE_VPP * 1.001]
        cols = ["%g mVpp%s" % (a * 1e3, " *" if a in over else "") for a in AMPS]
        out.append("| f (MHz) | " + " | ".join("HD3 at %s (dBc)" % c for c in cols) + " |")
        out.append("|---|" + "---|" * len(AMPS))
        for f in FREQS:
            out.append("| %.4g | " % (f / 1e6) + " | ".join(dbc(hd3_at(p, f, a)) for a in AMPS) + " |")
        out.append("")
        if over:
            out.append("\\* over the ADC's 1.2 Vpp differential full scale at 2 MHz (output %s Vpp): "
                       "the model holds no clipping and no static nonlinearity, so these columns "
                       "extend the kick's law beyond the swing the stage can give." % ", ".join(
                           "%.2f" % output_vpp(p, 2e6, a) for a in over))
            out.append("")
    return out


def hd3_headline(model_runs, corners, f=6e6, vin_pp=0.2):
    """One line: the model's HD3 at 6 MHz and 200 mVpp at each of tt, ss and ff."""
    by_corner = {r["record"]["corner"]: r for r in model_runs}
    parts = []
    for name in HD3_CORNERS:
        run = by_corner.get(name)
        pt = own_point(run, corners) if run else None
        if pt is None or pt["params"] is None:
            parts.append("%s no figure (%s)" % (name, "no run" if run is None else "failed"))
        else:
            parts.append("%s %.1f dBc (%g C)" % (name, hd3_at(pt["params"], f, vin_pp), pt["temp"]))
    return ["At %g MHz and %g mVpp: %s." % (f / 1e6, vin_pp * 1e3, ", ".join(parts)), ""]


def sfdr_table(sfdr_run, tt_point):
    """Section 2: transistors' SFDR, HD2, HD3 at each fin_k beside the model's HD3 at tt."""
    out = ["| fin_k | f (MHz) | SFDR, transistors (dBc) | HD2, transistors (dBc) | HD3, transistors (dBc) "
           "| largest spur | cal_bit | tail_vds_min (mV) | HD3, model at tt (dBc) | SFDR, model (dBc, HD3 only) |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    p = tt_point["params"] if tt_point else None
    for pt in sfdr_run["points"]:
        if pt["k"] is None:
            out.append("| - | - | failed: %s | | | | | | | |" % pt["error"])
            continue
        m3 = hd3_at(p, pt["freq"], gm.VIN_PP) if p else None
        model = "%s | %s" % (dbc(m3), dbc(-m3) if m3 is not None else "-")
        if pt["error"]:
            out.append("| %d | %.4g | failed: %s | | | | | | %s |" % (pt["k"], pt["freq"] / 1e6, pt["error"], model))
            continue
        g = pt["figures"]
        out.append("| %d | %.4g | %s | %s | %s | %s | %d | %s | %s |" % (
            pt["k"], pt["freq"] / 1e6, dbc(g["sfdr_dbc"]), dbc(g["hd2_dbc"]), dbc(g["hd3_dbc"]),
            limiting(g), g["cal_bit"], fmt(g.get("tail_vds_min_mv")), model))
    return out


def worst_sfdr(points):
    """The point of least SFDR among those that gave figures, or None."""
    ok = [p for p in points if p["k"] is not None and not p["error"]]
    return min(ok, key=lambda p: p["figures"]["sfdr_dbc"]) if ok else None


def sfdr_summary(sfdr_run, tt_point=None):
    """Lines under section 2's table: which spur sets the SFDR, the worst point, and how far
    the model's HD3 lies from the transistors'."""
    ok = [p for p in sfdr_run["points"] if p["k"] is not None and not p["error"]]
    if not ok:
        return ["No transistor point gave figures.", ""]
    gap = ""
    if tt_point is not None and tt_point["params"] is not None:
        d = [p["figures"]["hd3_dbc"] - hd3_at(tt_point["params"], p["freq"], gm.VIN_PP) for p in ok]
        gap = (" The model's HD3 lies %.1f to %.1f dB under the transistors' HD3 at these points: "
               "something other than the sampling kick, as the model holds it, sets the transistors' HD3."
               % (min(d), max(d)) if min(d) > 6 else
               " The model's HD3 is within %.1f to %.1f dB of the transistors' HD3 at these points."
               % (min(d), max(d)))
    by = {}
    for p in ok:
        by.setdefault(limiting(p["figures"]), []).append("%d" % p["k"])
    worst = worst_sfdr(ok)
    return ["The transistors' largest spur: %s. Worst transistor SFDR of these points: %.2f dBc "
            "at %.4g MHz (fin_k %d, set by %s); the row sfdr asks at least %g dBc at fin_k 19, "
            "%d of %d points failed." % (
                "; ".join("%s at fin_k %s" % (k, ", ".join(v)) for k, v in sorted(by.items())),
                worst["figures"]["sfdr_dbc"], worst["freq"] / 1e6, worst["k"],
                limiting(worst["figures"]), SFDR_MIN,
                len(sfdr_run["points"]) - len(ok), len(sfdr_run["points"])) + gap, ""]


def limiting(g):
    """Which spur sets the SFDR: HD2, HD3 or another bin."""
    s = -g["sfdr_dbc"]
    if abs(s - g["hd2_dbc"]) < 0.011:
        return "HD2"
    if abs(s - g["hd3_dbc"]) < 0.011:
        return "HD3"
    return "another bin"


def cal_rows(model_runs, corners, crossings):
    """Section 3's rows: [(cells, flags)] for each corner and temperature."""
    rows = []
    for run in model_runs:
        name = run["record"]["corner"]
        c = corners.get(name)
        what = "%s, %.4g V, %s" % (c["process"], c["vdd"], c["passives"]) if c else "?"
        at27 = [p for p in run["points"] if p["temp"] is not None and abs(p["temp"] - 27) < 1e-9]
        mbit = tbit = None
        if at27 and at27[0]["params"] is not None:
            fc27 = lp_corners(at27[0]["params"])
            mbit = rule_bit(fc27[0], fc27[1])
            tbit = int(at27[0]["figures"]["cal_bit"])
        cx = crossings.get(name, {})
        cx_text = "-"
        if cx:
            parts = []
            for key, label in (("fc_lp_mhz", "fc"), ("cal_bit", "bit"),
                               ("fc_cal0_27c_mhz", "cal 0 at 27 C"), ("fc_cal1_27c_mhz", "cal 1 at 27 C")):
                if key in cx:
                    lo, hi = cx[key]
                    parts.append("%s %s" % (label, fmt(lo) if lo == hi else "%s to %s" % (fmt(lo), fmt(hi))))
            cx_text = ", ".join(parts) if parts else "-"
        for pt in run["points"]:
            t = "-" if pt["temp"] is None else "%g" % pt["temp"]
            if pt["params"] is None:
                rows.append(([name, what, t, "failed: %s" % pt["error"]] + [""] * 8, ["run failed"]))
                continue
            fc = lp_corners(pt["params"])
            g = pt["figures"]
            flags = []
            m_fc = fc[mbit] if mbit is not None else None
            if m_fc is not None and outside(m_fc):
                flags.append("model %.4g MHz outside 16 to 25" % m_fc)
            if outside(g["sim_fc_lp_mhz"]):
                flags.append("transistors %.4g MHz outside 16 to 25" % g["sim_fc_lp_mhz"])
            if int(g["cal_bit"]) != tbit and tbit is not None:
                flags.append("transistors' bit %d here, %d at 27 C" % (g["cal_bit"], tbit))
            if mbit is not None and tbit is not None and mbit != tbit:
                flags.append("the model's bit is not the transistors'")
            if mbit is None:
                flags.append("no 27 C point: no bit")
            is27 = pt["temp"] is not None and abs(pt["temp"] - 27) < 1e-9
            rows.append(([name, what, t, fmt(fc[0]), fmt(fc[1]),
                          "-" if mbit is None else "%d" % mbit, fmt(m_fc),
                          "%d" % g["cal_bit"],
                          "%s / %s" % (fmt(g["sim_fc_27c_cal0_mhz"]), fmt(g["sim_fc_27c_cal1_mhz"])) if is27 else "",
                          fmt(g["sim_fc_lp_mhz"]), cx_text if is27 else "", ""], flags))
    for cells, flags in rows:
        cells[-1] = "; ".join(flags) if flags else "in band"
    return rows


def cal_table(rows):
    out = ["| corner | process, vdd, passives | temp (C) | model fc cal 0 (MHz) | model fc cal 1 (MHz) "
           "| model's bit (rule at 27 C) | model fc with it (MHz) | transistors' bit (stage run, rule at 27 C) "
           "| transistors fc cal 0 / 1 at 27 C (MHz) | transistors fc with their bit (MHz) "
           "| ac bench, docs/crossings.md (least to greatest over its runs) | flag |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cells, _ in rows:
        out.append("| " + " | ".join(cells) + " |")
    return out


# --------------------------------------------------------------------------- the PNG

def plot_sfdr(model_runs, corners, sfdr_run, path):
    """SFDR, HD2 and HD3 against input frequency: the model's HD3 at tt (and ss, ff, thin)
    for 200 mVpp, the transistors' points beside it, the sfdr row's limit."""
    import datasheet_plots as dp
    fig, ax = dp.new_figure(1)
    by_corner = {r["record"]["corner"]: r for r in model_runs}
    drawn = []
    for name, col, lw in (("tt", "C0", 1.6), ("ss", "C1", 0.9), ("ff", "C2", 0.9)):
        run = by_corner.get(name)
        pt = own_point(run, corners) if run else None
        if pt is None or pt["params"] is None:
            continue
        drawn.append((run, pt))
        y = [hd3_at(pt["params"], f, gm.VIN_PP) for f in PLOT_FREQS]
        ax.plot(PLOT_FREQS / 1e6, y, color=col, lw=lw,
                label="model HD3 (slew kick only), %s %g C" % (name, pt["temp"]))
    ok = [p for p in sfdr_run["points"] if p["k"] is not None and not p["error"]]
    if ok:
        f = np.array([p["freq"] for p in ok]) / 1e6
        ax.plot(f, [-p["figures"]["sfdr_dbc"] for p in ok], "kx", ms=8, mew=1.5, ls="none",
                label="transistors: largest spur (-SFDR), tt 27 C")
        ax.plot(f, [p["figures"]["hd2_dbc"] for p in ok], "o", color="C3", ms=5, ls="none",
                label="transistors: HD2")
        ax.plot(f, [p["figures"]["hd3_dbc"] for p in ok], "s", color="C0", ms=5, ls="none",
                mfc="white", label="transistors: HD3")
    failed = [p for p in sfdr_run["points"] if p["k"] is not None and p["error"]]
    for n, p in enumerate(failed):
        ax.axvline(p["freq"] / 1e6, color="C3", ls=":", lw=0.8,
                   label="transistor run failed" if n == 0 else None)
    ax.axhline(-SFDR_MIN, color="0.4", ls="--", lw=0.9, label="row sfdr: spurs at most -45 dBc")
    ax.set_xlim(0.5, 10.5)
    ax.set_ylim(-110, -30)
    ax.set_xlabel("input frequency (MHz)")
    ax.set_ylabel("spur level (dBc)")
    ax.legend(loc="lower right", fontsize=6.5, ncol=2)
    ax.set_title("Spurs of the held samples, 200 mVpp input, 20 MHz mode (SFDR = -largest spur)",
                 fontsize=8.5)
    recs = [sfdr_run] + [run for run, _ in drawn]
    commits = ", ".join(sorted({r["record"]["commit"] for r in recs}))
    changed = any(r["record"]["changed"].strip(";") for r in recs)
    cap = ("Generated by tools/sweeps.py (make sweeps), commit %s%s\n"
           "transistors: %s (benches/sfdr.sp, tt, fin_k %s)\nnetlists: %s\n"
           "model: model/giasdc_model.py, the model bench's parameters of %s"
           % (commits, " with uncommitted changes" if changed else "", sfdr_run["path"],
              ", ".join("%d" % p["k"] for p in sfdr_run["points"] if p["k"] is not None),
              sfdr_run["netlists"],
              "; ".join("%s (%g C)" % (run["path"] if n == 0 else os.path.basename(run["path"]), pt["temp"])
                        for n, (run, pt) in enumerate(drawn)) or "no run"))
    fig.text(0.01, 0.01, cap, fontsize=5.5)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.25)
    try:
        dp.save(fig, path)
    except dp.RunError as err:
        Path(path).unlink(missing_ok=True)      # written, then found too large
        raise InputError(str(err))


# --------------------------------------------------------------------------- the record

def record(model_runs, sfdr_run, corners, crossings, crossings_path, png):
    """The text of docs/records/sweeps.md and whether every run and point gave figures."""
    by_corner = {r["record"]["corner"]: r for r in model_runs}
    tt_run = by_corner.get("tt")
    tt_point = own_point(tt_run, corners) if tt_run else None
    if tt_point is not None and tt_point["params"] is None:
        tt_point = None
    all_runs = [sfdr_run] + model_runs
    complete = all(r["record"]["exit"] == 0 for r in all_runs) and \
        all(not p["error"] for r in all_runs for p in r["points"])
    t_all = max(r["record"]["end"] for r in all_runs) - min(r["record"]["start"] for r in all_runs)
    L = ["# Sweeps", "",
         "Records too long for CI (architecture.md, section 9): the model's slew-limited HD3 against "
         "input frequency and amplitude, the transistors' SFDR at a few frequencies beside it, and the "
         "calibration rule over process and passive spread. Generated by tools/sweeps.py from the runs "
         "of `make sweeps` (sweeps.mk, configuration signoff/sweeps/giasdc_sweeps.toml); do not edit by "
         "hand. Every run is named in the runs table with its command, corner, commit and netlists "
         "(a cell not named there as a schematic is simulated from its extracted layout). "
         "\"Model\" figures are model/giasdc_model.py evaluated on the parameter file that that corner's "
         "model bench run wrote (benches/model_bench.py, block simulations at the corner); "
         "\"transistors\" figures are ngspice on the netlists of the run.", "",
         "Runs: %d runs of signoff sim, one after another (each two simulations at a time), %.1f min "
         "in all (wall clock)%s." % (len(all_runs), t_all / 60,
                                     "" if complete else "; some failed: they stay in the tables"), ""]
    L += runs_table(all_runs) + [""]

    L += ["## 1. Model: slew-limited HD3 against frequency and amplitude", "",
          "HD3 of the held samples from the sampling kick alone (model.giasdc_model.hd3_slew's law, "
          "evaluated by tools/sweeps.py hd3_at at each frequency and amplitude: at each track edge the "
          "reset sampling capacitor shares charge with the output node, which recovers at the OTA's "
          "measured slew rate and output pole for 6.25 ns). The model holds no HD2 (the stage is taken "
          "as symmetric, so the held error is odd), no static nonlinearity of the OTA and no clipping; "
          "its HD3 depends on frequency only through the filter's gain at that frequency. Amplitude is "
          "peak to peak at the source (200 mVpp: 1.2 Vpp differential at the output, full scale); 20 MHz "
          "mode, the stage run's calibration bit, each corner at its own temperature.", ""]
    L += hd3_headline(model_runs, corners)
    L += hd3_tables(model_runs, corners)

    L += ["## 2. Transistors: SFDR, HD2 and HD3 at tt beside the model", "",
          "The sfdr bench's deck (benches/sfdr.sp: 200 mVpp at the source, 20 MHz mode, both outputs "
          "into the clocked bootstrapped sampling front end, 6.2 us transient; post benches/post/fft.py: "
          "128 held samples from 3 us, read mid-hold, coherent FFT) at 40e6*fin_k/128, tt (1.2 V, 27 C), "
          "run %s. fin_k = 19 is the sfdr row's tone. The model's SFDR column is its HD3 alone: "
          "the model holds no HD2, which on transistors comes from the single-ended drive's "
          "common-mode swing mixing into the differential output (design-notes.md, note 16), so "
          "where HD2 is the transistors' largest spur the model's SFDR is no prediction of theirs, "
          "only the sampling kick's part of HD3." % sfdr_run["path"], ""]
    L += sfdr_table(sfdr_run, tt_point) + [""]
    L += sfdr_summary(sfdr_run, tt_point)

    L += ["## 3. The calibration rule over process and passive spread", "",
          "The rule (architecture.md, section 4; benches/lib/calrule.ctl): at 27 C and the part's "
          "process, supply and passives, 20 MHz mode, the bit whose low-pass -3 dB corner lies nearer "
          "20 MHz on a log scale is kept, then held at every temperature. On the model: its corners with "
          "cal = 0 and 1 at each temperature (model.giasdc_model.corners, the ac bench's reading), the bit "
          "from its two corners at 27 C (model.giasdc_model.cal_rule) and its corner with that bit. On "
          "transistors, the same model bench run's stage simulation (benches/model/stage.sp: the ac "
          "bench's stage, bench models, ADC front ends in track and calrule.ctl): its bit from 27 C, "
          "its two corners at 27 C and its corner at the row's temperature with its bit; and, at the "
          "crossing corners, the ac bench's figures in %s (`make crossings`: least to greatest over "
          "the ac rows' `at` points there, 0 and 85 C and, for gain_2m, 1.08 and 1.32 V, so its "
          "corners at 27 C span the supply too). "
          "Flagged: a corner outside the row fc_20m's 16 to 25 MHz, a bit that differs." % crossings_path, ""]
    rows = cal_rows(model_runs, corners, crossings)
    L += cal_table(rows) + [""]
    flagged = [cells for cells, flags in rows if flags]
    L += ["Cases flagged: %s." % ("none" if not flagged else "%d of %d rows" % (len(flagged), len(rows))), ""]
    for cells in flagged:
        L.append("- %s (%s) at %s C: %s" % (cells[0], cells[1], cells[2], cells[-1]))
    if flagged:
        L.append("")

    L += ["## 4. Figure", "",
          "![SFDR against input frequency](%s)" % os.path.relpath(png, ROOT / "docs" / "records"), "",
          "The model's HD3 at tt (ss and ff thin) for 200 mVpp against input frequency, the transistors' "
          "largest spur (-SFDR), HD2 and HD3 at tt beside it, and the sfdr row's 45 dBc. Generated by "
          "tools/sweeps.py from the runs above.", ""]
    return "\n".join(L) + "\n", complete


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("model_runs", nargs="+", help="stems build/sweeps/model.CORNER")
    ap.add_argument("--config", required=True, help="signoff/sweeps/giasdc_sweeps.toml")
    ap.add_argument("--sfdr", required=True, help="stem of the sfdr_f run")
    ap.add_argument("--crossings", default=str(ROOT / "docs" / "crossings.md"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "records" / "sweeps.md"))
    ap.add_argument("--png", default=str(ROOT / "docs" / "img" / "curves_sfdr.png"))
    a = ap.parse_args(argv[1:])
    try:
        corners = corner_table(a.config)
        model_runs = [read_model_run(s) for s in a.model_runs]
        sfdr_run = read_sfdr_run(a.sfdr)
        crossings = read_crossings_ac(a.crossings)
        cpath = os.path.relpath(a.crossings, ROOT) if Path(a.crossings).is_absolute() else a.crossings
        text, complete = record(model_runs, sfdr_run, corners, crossings, cpath, a.png)
        os.makedirs(os.path.dirname(os.path.abspath(a.png)), exist_ok=True)
        plot_sfdr(model_runs, corners, sfdr_run, a.png)
    except InputError as err:
        sys.stderr.write("sweeps: error: %s\n" % err)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    Path(a.out).write_text(text)
    print("sweeps: wrote %s" % a.out)
    if not complete:
        sys.stderr.write("sweeps: a run failed or a point gave no figures (kept in %s)\n" % a.out)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
