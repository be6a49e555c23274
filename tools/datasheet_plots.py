#!/usr/bin/env python3
"""Draw the datasheet's curves from the runs of benches/curves.sp.

usage: tools/datasheet_plots.py [--out DIR] [--fill FILE] RUN [RUN ...]

Each RUN is one corner's folder as `make datasheet` (datasheet.mk) leaves it,
build/datasheet/curves.CORNER:
  RUN.run                           the record: config, bench, corner, command, commit,
                                    changed (files changed against the commit), exit, start, end
  RUN/netlists/CELL.spice           what signoff simulated for each cell: CELL.schematic.spice
                                    from its schematic, CELL.spice an extraction (its first line
                                    says so)
  RUN/spec/curves/CORNER_temp_T/    one folder for each temperature T (--at temp=...), with
    run.log                         the deck's output: its figures as 'name = number' lines
                                    (fc_cal0_mhz, fc_cal1_mhz, ..., cal_bit at 27 C)
    run.sp                          its first line '* run at CORNER, VDD V, T C'
    ac_bw20_cal0.dat ...            frequency gain_db phase_deg (wrdata, header line of names)
    noise_bw20_cal0.dat ...         frequency vn_in_nv
Writes in DIR (default docs/img), each about 600 x 400 px, with a caption line that names
the generator, the bench, the corner and conditions, the netlists and the commit:
  curves_gain_phase.png   gain and phase against frequency, both modes and both cal bits,
                          the tt run at 27 C
  curves_noise.png        input-referred noise density, 20 MHz mode, both cal bits, tt 27 C
  curves_fc.png           the 20 MHz mode's low-pass -3 dB corner against temperature at
                          every corner, cal = 0 and cal = 1, the row's 16 to 25 MHz band
                          drawn, the bit that the rule keeps (its cal_bit at 27 C) marked
With --fill FILE, the figures of every run (fc with both bits, gain at 2 MHz, noise density
at 1 and 10 MHz, supply current in each mode) go as a table between the lines '<!-- datasheet_plots.py: begin -->' and
'<!-- datasheet_plots.py: end -->' of FILE.
Exits non-zero, with a message, when a record says the run failed, a folder, file, figure or
the tt run at 27 C is missing, a data file is garbled (datfile.read_wrdata's rules, and its
header must name the expected vectors), or a PNG comes out over 60 kB.
"""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "tools"))
import datfile  # noqa: E402
import results_table  # noqa: E402
import runfiles  # noqa: E402

BENCH = "curves"
DECK = "benches/curves.sp"
MARKER = "datasheet_plots.py"
MAX_BYTES = 60_000
AC_FILES = [("bw20", 0), ("bw20", 1), ("bw10", 0), ("bw10", 1)]
NOISE_FILES = [("bw20", 0), ("bw20", 1)]
MODE_NAME = {"bw20": "20 MHz mode", "bw10": "10 MHz mode"}
# the row fc_20m (signoff/giasdc.limits.toml)
FC_BAND = (16.0, 25.0)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    """A run, a record or a data file that is missing, failed or garbled."""


def read_record(path):
    """The key=value lines of a run's record; RunError when it is missing or says the run
    failed."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise RunError("no record %s (the run did not finish)" % path)
    rec = {}
    for line in text.splitlines():
        if "=" in line:
            k, v = line.split("=", 1)
            rec[k.strip()] = v.strip()
    for key in ("bench", "corner", "exit", "commit"):
        if key not in rec:
            raise RunError("%s: no %s= line" % (path, key))
    if rec["bench"] != BENCH:
        raise RunError("%s: a run of bench %s, not %s" % (path, rec["bench"], BENCH))
    if rec["exit"] != "0":
        raise RunError("%s: the run exited with status %s" % (path, rec["exit"]))
    return rec


def read_figures(path):
    """{name: float} of the 'name = number' lines of a deck's log; RunError for a name
    printed twice or a value that is no number."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        raise RunError("no log %s" % path)
    figs = {}
    for line in lines:
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        name, value = m.groups()
        if not re.fullmatch(NUMBER, value):
            raise RunError("%s: %s = %r is no number" % (path, name, value))
        if name in figs:
            raise RunError("%s: %s printed twice" % (path, name))
        figs[name] = float(value)
    return figs


def read_curve(path, names):
    """frequency and the named columns of a wrdata file whose header line is
    'frequency NAME ...'; RunError when the header differs or datfile rejects the file."""
    try:
        with open(path) as f:
            header = f.readline().split()
    except OSError:
        raise RunError("no data file %s" % path)
    if header != ["frequency"] + list(names):
        raise RunError("%s: header %r, expected %r" % (path, " ".join(header), " ".join(["frequency"] + list(names))))
    try:
        f, cols = datfile.read_wrdata(str(path))
    except datfile.DatError as err:
        raise RunError(str(err))
    if len(cols) != len(names):
        raise RunError("%s: %d columns, expected %d" % (path, len(cols) + 1, len(names) + 1))
    if f[0] <= 0:
        raise RunError("%s: frequency %g is not above 0" % (path, f[0]))
    return f, cols


def netlists(run):
    """'giasdc_ota extracted; giasdc_bank, ... schematic' from a run's netlists folder."""
    text = runfiles.netlists(run, RunError)
    if not text:
        raise RunError("%s: no netlists" % (Path(run) / "netlists"))
    return text


def read_point(folder):
    """One temperature of one corner: its conditions, figures and curves."""
    folder = Path(folder)
    try:
        first = (folder / "run.sp").read_text().split("\n", 1)[0]
    except OSError:
        raise RunError("no deck %s" % (folder / "run.sp"))
    m = re.match(r"\*\s*run at (\w+), (%s) V, (%s) C" % (NUMBER, NUMBER), first)
    if not m:
        raise RunError("%s: first line %r names no corner, supply and temperature" % (folder / "run.sp", first))
    pt = {"corner": m.group(1), "vdd": float(m.group(2)), "temp": float(m.group(3)),
          "figures": read_figures(folder / "run.log"), "ac": {}, "noise": {}}
    for mode, cal in AC_FILES:
        pt["ac"][mode, cal] = read_curve(folder / ("ac_%s_cal%d.dat" % (mode, cal)), ["gain_db", "phase_deg"])
    for mode, cal in NOISE_FILES:
        pt["noise"][mode, cal] = read_curve(folder / ("noise_%s_cal%d.dat" % (mode, cal)), ["vn_in_nv"])
    need = ["fc_cal0_mhz", "fc_cal1_mhz", "gain_2m_bw20_cal0_db", "gain_2m_bw20_cal1_db",
            "gain_2m_bw10_cal0_db", "gain_2m_bw10_cal1_db", "vn_1m_cal0_nv", "vn_10m_cal0_nv",
            "vn_1m_cal1_nv", "vn_10m_cal1_nv", "idd_bw20_ua", "idd_bw10_ua"]
    if abs(pt["temp"] - 27) < 1e-9:
        need.append("cal_bit")
    missing = [n for n in need if n not in pt["figures"]]
    if missing:
        raise RunError("%s: no figure %s" % (folder / "run.log", ", ".join(missing)))
    return pt


def read_run(run):
    """A corner's run: its record, netlists and points, ordered by temperature."""
    run = Path(run)
    rec = read_record(str(run) + ".run")
    folders = sorted((run / "spec" / BENCH).glob("%s_temp_*" % rec["corner"]))
    if not folders:
        raise RunError("%s: no folder %s_temp_T" % (run / "spec" / BENCH, rec["corner"]))
    points = sorted((read_point(f) for f in folders), key=lambda p: p["temp"])
    for p in points:
        if p["corner"] != rec["corner"]:
            raise RunError("%s: a point at corner %s in the run of corner %s" % (run, p["corner"], rec["corner"]))
    return {"record": rec, "netlists": netlists(run), "points": points, "path": str(run)}


def caption(runs):
    """Two lines: the generator, bench, corners and commit; the netlists simulated."""
    corners = ", ".join(r["record"]["corner"] for r in runs)
    commits = ", ".join(sorted({r["record"]["commit"] for r in runs}))
    changed = any(r["record"].get("changed", "").strip(";") for r in runs)
    nets = sorted({r["netlists"] for r in runs})
    return ("Generated by tools/datasheet_plots.py from %s (signoff sim, corner%s %s), commit %s%s\n%s"
            % (DECK, "s" if len(runs) > 1 else "", corners, commits,
               " with uncommitted changes" if changed else "", " | ".join(nets)))


def point_at(run, temp):
    for p in run["points"]:
        if abs(p["temp"] - temp) < 1e-9:
            return p
    raise RunError("%s: no point at %g C" % (run["path"], temp))


def conditions(p):
    return "%s, %.4g V, %.4g C" % (p["corner"], p["vdd"], p["temp"])


def save(fig, path):
    """The figure as a 600 x 400 px PNG, each colour channel rounded to 16 levels (the
    antialiased edges take fewer values, so the file is about half as large)."""
    import matplotlib.image as mpimg
    import matplotlib.pyplot as plt
    import numpy as np
    fig.set_dpi(100)
    fig.canvas.draw()
    rgb = np.asarray(fig.canvas.buffer_rgba())[..., :3].astype(float)
    plt.close(fig)
    mpimg.imsave(path, (np.round(rgb / 17) * 17).clip(0, 255).astype(np.uint8), pil_kwargs={"optimize": True})
    n = os.path.getsize(path)
    if n > MAX_BYTES:
        raise RunError("%s: %d bytes, over %d" % (path, n, MAX_BYTES))
    print("datasheet_plots: wrote %s (%d bytes)" % (path, n))


def new_figure(nrows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.color": "0.85", "grid.alpha": 1.0,
                         "lines.linewidth": 1.2, "axes.axisbelow": True})
    fig, axes = plt.subplots(nrows, 1, figsize=(6, 4), sharex=True)
    return fig, axes


STYLE = {("bw20", 0): ("C0", "-"), ("bw20", 1): ("C0", "--"), ("bw10", 0): ("C3", "-"), ("bw10", 1): ("C3", "--")}


def plot_gain_phase(run, out):
    p = point_at(run, 27)
    fig, (ag, ap) = new_figure(2)
    for key in AC_FILES:
        f, (g, ph) = p["ac"][key]
        col, ls = STYLE[key]
        fc = p["figures"]["fc_cal%d_mhz" % key[1]] if key[0] == "bw20" else p["figures"].get("fc_bw10_cal%d_mhz" % key[1])
        lab = "%s, cal %d" % (MODE_NAME[key[0]], key[1]) + (" (fc %.1f MHz)" % fc if fc else "")
        ag.semilogx(f, g, color=col, ls=ls, label=lab)
        ap.semilogx(f, ph, color=col, ls=ls)
    ag.set_ylabel("gain (dB)")
    ag.set_ylim(-20, 20)
    ag.legend(loc="lower center", fontsize=7, ncol=2)
    ap.set_ylabel("phase (deg)")
    ap.set_xlabel("frequency (Hz)")
    ap.set_xlim(1e4, 3e8)
    ag.set_title("Gain v(outp,outn)/v(sig) and phase, %s (at 2 MHz: %.2f dB)"
                 % (conditions(p), p["figures"]["gain_2m_bw20_cal0_db"]), fontsize=8.5)
    fig.text(0.01, 0.01, caption([run]), fontsize=5.5)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.17, hspace=0.08)
    save(fig, os.path.join(out, "curves_gain_phase.png"))


def plot_noise(run, out):
    p = point_at(run, 27)
    fig, ax = new_figure(1)
    for cal in (0, 1):
        f, (vn,) = p["noise"]["bw20", cal]
        rule = " (the rule's bit here)" if p["figures"]["cal_bit"] == cal else ""
        ax.semilogx(f, vn, color="C0", ls="-" if cal == 0 else "--", label="20 MHz mode, cal %d%s" % (cal, rule))
    ax.axvspan(0.5e6, 20e6, color="0.93", zorder=0, label="0.5 to 20 MHz (row noise)")
    ax.set_xlim(1e5, 1e8)
    ax.set_ylim(bottom=0)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.legend(loc="lower left", fontsize=7)
    ax.set_title("Input-referred noise density (.noise, to v(sig)), %s" % conditions(p), fontsize=9)
    fig.text(0.01, 0.01, caption([run]), fontsize=5.5)
    fig.subplots_adjust(left=0.1, right=0.98, top=0.93, bottom=0.17)
    save(fig, os.path.join(out, "curves_noise.png"))


def plot_fc(runs, out):
    fig, ax = new_figure(1)
    ax.axhspan(*FC_BAND, color="0.93", zorder=0, label="16 to 25 MHz (fc_20m)")
    colors = {"tt": "C0", "ss": "C1", "ff": "C2"}
    for n, run in enumerate(runs):
        corner = run["record"]["corner"]
        col = colors.get(corner, "C%d" % (3 + n))
        t = [p["temp"] for p in run["points"]]
        bit = [p["figures"]["cal_bit"] for p in run["points"] if abs(p["temp"] - 27) < 1e-9]
        for cal in (0, 1):
            fc = [p["figures"]["fc_cal%d_mhz" % cal] for p in run["points"]]
            kept = bool(bit) and bit[0] == cal
            ax.plot(t, fc, color=col, ls="-" if cal == 0 else "--", marker="o",
                    markerfacecolor=col if kept else "white", markersize=4,
                    label="%s %.4g V, cal %d%s" % (corner, run["points"][0]["vdd"], cal, " (kept)" if kept else ""))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("low-pass -3 dB corner (MHz)")
    ax.set_xticks(sorted({p["temp"] for r in runs for p in r["points"]}))
    ax.legend(loc="upper left", fontsize=6.5, bbox_to_anchor=(1.01, 1.0))
    ax.set_title("Low-pass -3 dB corner, 20 MHz mode; filled: the bit the rule keeps (at 27 C)",
                 fontsize=8.5, loc="left")
    fig.text(0.01, 0.01, caption(runs), fontsize=5.5)
    fig.subplots_adjust(left=0.09, right=0.73, top=0.93, bottom=0.17)
    save(fig, os.path.join(out, "curves_fc.png"))


def figures_table(runs):
    out = ["| corner | vdd (V) | temp (C) | fc cal 0 (MHz) | fc cal 1 (MHz) | fc 10 MHz mode cal 0 / 1 (MHz) | gain at 2 MHz, 20 MHz mode cal 0 / 1 (dB) | gain at 2 MHz, 10 MHz mode cal 0 / 1 (dB) | noise at 1 / 10 MHz, cal 0 (nV/rtHz) | noise at 1 / 10 MHz, cal 1 (nV/rtHz) | supply current, 20 / 10 MHz mode (uA) | rule's bit |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        for p in run["points"]:
            g = p["figures"]
            bit = "%d" % g["cal_bit"] if "cal_bit" in g else "-"
            f10 = " / ".join("%.4g" % g[k] if k in g else "-" for k in ("fc_bw10_cal0_mhz", "fc_bw10_cal1_mhz"))
            out.append("| %s | %.4g | %.4g | %.4g | %.4g | %s | %.4g / %.4g | %.4g / %.4g | %.4g / %.4g | %.4g / %.4g | %.4g / %.4g | %s |" % (
                p["corner"], p["vdd"], p["temp"], g["fc_cal0_mhz"], g["fc_cal1_mhz"], f10,
                g["gain_2m_bw20_cal0_db"], g["gain_2m_bw20_cal1_db"],
                g["gain_2m_bw10_cal0_db"], g["gain_2m_bw10_cal1_db"],
                g["vn_1m_cal0_nv"], g["vn_10m_cal0_nv"], g["vn_1m_cal1_nv"], g["vn_10m_cal1_nv"],
                g["idd_bw20_ua"], g["idd_bw10_ua"], bit))
    recs = ["%s: `%s`, commit %s%s" % (r["record"]["corner"], r["record"].get("command", "?"), r["record"]["commit"],
                                        " with uncommitted changes" if r["record"].get("changed", "").strip(";") else "")
            for r in runs]
    head = ("Generated by tools/datasheet_plots.py from the runs of %s (%s); %s.\n\nRuns: %s.\n"
            % (DECK, ", ".join(r["path"] for r in runs), runs[0]["netlists"], "; ".join(recs)))
    return head + "\n" + "\n".join(out) + "\n"


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+", help="run folders build/datasheet/curves.CORNER")
    ap.add_argument("--out", default=str(ROOT / "docs" / "img"), help="folder of the PNGs")
    ap.add_argument("--fill", metavar="FILE", help="put the figures' table between the marker lines of FILE")
    a = ap.parse_args(argv[1:])
    try:
        runs = [read_run(r) for r in a.runs]
        tt = [r for r in runs if r["record"]["corner"] == "tt"]
        if not tt:
            raise RunError("no run at corner tt among %s" % ", ".join(a.runs))
        os.makedirs(a.out, exist_ok=True)
        plot_gain_phase(tt[0], a.out)
        plot_noise(tt[0], a.out)
        plot_fc(runs, a.out)
        if a.fill:
            results_table.fill(a.fill, figures_table(runs), marker=MARKER)
            print("datasheet_plots: filled %s" % a.fill)
    except RunError as err:
        sys.stderr.write("datasheet_plots: error: %s\n" % err)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
