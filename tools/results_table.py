#!/usr/bin/env python3
"""Write the table of results of the README or the datasheet from a sign-off run.

usage: tools/results_table.py CONFIG VALUES_CSV RUN_NAME [--by-corner] [--fill FILE]

CONFIG is the sign-off configuration (its [[spec]] rows, [[corner]]s, [[bench]]es and
[[cell]]s with those of the files it includes), VALUES_CSV the spec/values.csv that
`signoff run` leaves in build/signoff/NAME/spec/, RUN_NAME the words that name the run
(command, commit, corners) for the line above the table.

The README's table (the default): for every row the figure at tt (the corner's own
point, or the range over the row's `at` points), the least and greatest over every
corner with the worst and where it lies, the source of its figures (as for --by-corner
below), and whether
each value lies inside the limits.

The datasheet's table (--by-corner): for every row one column for each corner of CONFIG,
in its order (the value, or the least to the greatest over the row's `at` points and
samples at that corner; '-' where the row does not run at that corner), the worst and
where it lies, the source and the status. The source is the model for the model's
command bench, the RTL or the flow for the logic's (a command bench, or a figure whose
netlist signoff gives as 'configured'), and for a deck what signoff
simulated: signoff's netlist column says 'schematic' while any leaf is simulated from
its schematic, so where CONFIG gives a cell its layout or extracted netlist the source
names that cell as extracted and the other leaves as schematic (signoff run simulates
every cell that has a layout from its extraction).

--fill FILE puts the table (with its line naming the run) between the lines
'<!-- results_table.py: begin -->' and '<!-- results_table.py: end -->' of FILE, in
place of what stood there, in place of printing it.

A row with no value in the run is printed as 'not measured'. Exits non-zero when the
CSV is missing, empty or has a line it cannot read, or when FILE does not hold the two
marker lines once each, in that order.
"""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

MARKER = "results_table.py"

# the source of a command bench's figures, by the bench's name (a deck's is its netlist)
COMMAND_SOURCES = {
    "model": "model",
    "logic": "RTL (Icarus)",
    "flow": "gate netlist (OpenROAD flow)",
}
# command figures whose source differs from their bench's, by the figure's full name
FIGURE_SOURCES = {
    "logic.gates_failures": "routed gate netlist (Icarus, the kit's cell models)",
    "logic.gates_unknown_outputs": "routed gate netlist (Icarus, the kit's cell models)",
}
# decks that simulate no drawn cell, by the bench's name
DECK_SOURCES = {
    "cfg_gates": "giasdc_cfg's routed gate netlist alone",
}


def load_config(config):
    """The configuration with its included files, as {'spec': [...], 'corner': [...],
    'bench': [...], 'cell': [...]} (included files first, as signoff adds them up)."""
    def read(path):
        cfg = tomllib.loads(Path(path).read_text())
        out = {"spec": [], "corner": [], "bench": [], "cell": []}
        inc = cfg.get("include")
        for p in [inc] if isinstance(inc, str) else (inc or []):
            for k, v in read(p).items():
                out[k] += v
        for k in out:
            out[k] += cfg.get(k, [])
        return out
    return read(config)


def load_rows(config):
    return load_config(config)["spec"]


def fmt(x):
    return "%.4g" % x


def span(xs):
    """One value, or the least to the greatest."""
    return fmt(xs[0]) if min(xs) == max(xs) else "%s to %s" % (fmt(min(xs)), fmt(max(xs)))


def corner_of(where):
    """The corner of a values.csv 'where' ('ss temp=85 vdd=1.08', 'tt, 3sigma of 30 samples')."""
    return where.replace(",", " ").split()[0]


def read_values(csv_path):
    """{row: [(where, value, netlist), ...]} from a values.csv; SystemExit when it can't."""
    vals = {}
    try:
        f = open(csv_path, newline="")
    except OSError as err:
        raise SystemExit("results_table: %s: %s" % (csv_path, err.strerror))
    with f:
        rd = csv.DictReader(f)
        if rd.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(rd.fieldnames):
            raise SystemExit("results_table: %s has no row,where,value,unit,netlist header" % csv_path)
        for n, r in enumerate(rd, 2):
            try:
                v = float(r["value"])
            except (TypeError, ValueError):
                raise SystemExit("results_table: %s line %d: value %r is not a number" % (csv_path, n, r["value"]))
            vals.setdefault(r["row"], []).append((r["where"], v, r["netlist"]))
    if not vals:
        raise SystemExit("results_table: %s holds no values" % csv_path)
    return vals


def limit_text(lo, hi):
    if lo is not None and hi is None:
        return ">= " + fmt(lo)
    if hi is not None and lo is None:
        return "<= " + fmt(hi)
    return " to ".join(x for x in (fmt(lo) if lo is not None else "", fmt(hi) if hi is not None else "") if x)


def judge(s, v):
    """(inside(x), the worst (where, value, netlist), status text) of a row's values."""
    lo, hi = s.get("min"), s.get("max")
    ok = lambda x: (lo is None or x >= lo) and (hi is None or x <= hi)

    # the worst: the value farthest outside, else nearest to a limit
    def margin(x):
        m = []
        if lo is not None:
            m.append(x - lo)
        if hi is not None:
            m.append(hi - x)
        return min(m) if m else 0.0
    worst = min(v, key=lambda t: margin(t[1]))
    allv = [x for _, x, _ in v]
    status = "met" if all(ok(x) for x in allv) else "missed (%d of %d)" % (sum(not ok(x) for x in allv), len(allv))
    return worst, status


def source(s, v, cfg):
    """Where a row's figures come from: the model, the RTL or flow, or the netlists."""
    bench = s["figure"].split(".")[0]
    kinds = {b["name"]: b for b in cfg["bench"]}
    nets = sorted({n for _, _, n in v})
    # signoff's netlist column says 'configured' for a command bench's figures
    if "command" in kinds.get(bench, {}) or nets == ["configured"]:
        if s["figure"] in FIGURE_SOURCES:
            return FIGURE_SOURCES[s["figure"]]
        return COMMAND_SOURCES.get(bench, "command bench %s" % bench)
    if bench in DECK_SOURCES:
        return DECK_SOURCES[bench]
    drawn = sorted(c["name"] for c in cfg["cell"] if "layout" in c or "extracted" in c)
    if nets == ["schematic"] and drawn:
        return "%s extracted, other leaves schematic" % ", ".join(drawn)
    return ", ".join(nets)


def readme_table(rows, vals, cfg=None):
    """The README's table; with cfg, the source column as source() gives it."""
    out = ["| row | figure (bench.name) | limit | unit | at tt | all corners: least to greatest (worst at) | source | status |",
           "|---|---|---|---|---|---|---|---|"]
    for s in rows:
        name, fig, unit = s["name"], s["figure"], s.get("unit", "")
        lim = limit_text(s.get("min"), s.get("max"))
        v = vals.get(name)
        tag = " (stretch)" if s.get("stretch") else ""
        if not v:
            out.append("| %s%s | %s | %s | %s | | | | not measured |" % (name, tag, fig, lim, unit))
            continue
        tt = [x for w, x, _ in v if corner_of(w) == "tt"]
        ttxt = span(tt) if tt else "-"
        worst, status = judge(s, v)
        allv = [x for _, x, _ in v]
        src = source(s, v, cfg) if cfg else ", ".join(sorted({n for _, _, n in v}))
        out.append("| %s%s | %s | %s | %s | %s | %s to %s (%s at %s) | %s | %s |" % (
            name, tag, fig, lim, unit, ttxt, fmt(min(allv)), fmt(max(allv)), fmt(worst[1]), worst[0], src, status))
    return out


def corner_table(cfg, vals):
    corners = [c["name"] for c in cfg["corner"]]
    out = ["| row | figure (bench.name) | limit | unit | %s | worst (at) | source | status |" % " | ".join(corners),
           "|---|---|---|---|%s---|---|---|" % ("---|" * len(corners))]
    for s in cfg["spec"]:
        name, fig, unit = s["name"], s["figure"], s.get("unit", "")
        lim = limit_text(s.get("min"), s.get("max"))
        v = vals.get(name)
        tag = " (stretch)" if s.get("stretch") else ""
        if not v:
            out.append("| " + " | ".join([name + tag, fig, lim, unit] + [""] * (len(corners) + 2) + ["not measured"]) + " |")
            continue
        # a mismatch row with no corners of its own runs at the typical corner alone
        typical = [c["name"] for c in cfg["corner"] if c.get("process") == "tt"][:1]
        runs_at = s.get("corners") or (typical if "samples" in s else corners)
        cells = []
        for c in corners:
            xs = [x for w, x, _ in v if corner_of(w) == c]
            cells.append(span(xs) if xs else ("no value" if c in runs_at else "-"))
        worst, status = judge(s, v)
        out.append("| %s%s | %s | %s | %s | %s | %s (%s) | %s | %s |" % (
            name, tag, fig, lim, unit, " | ".join(cells), fmt(worst[1]), worst[0], source(s, v, cfg), status))
    return out


def fill(path, text, marker=MARKER):
    """Put text between the lines '<!-- MARKER: begin -->' and '<!-- MARKER: end -->' of
    the file path, in place of what stood there; SystemExit when the markers are not there
    once each, in that order."""
    begin, end = "<!-- %s: begin -->" % marker, "<!-- %s: end -->" % marker
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as err:
        raise SystemExit("%s: %s: %s" % (marker, path, err.strerror))
    b = [i for i, line in enumerate(lines) if line.strip() == begin]
    e = [i for i, line in enumerate(lines) if line.strip() == end]
    if len(b) != 1 or len(e) != 1 or e[0] < b[0]:
        raise SystemExit("%s: %s does not hold the lines %r and %r once each, in that order"
                         % (marker, path, begin, end))
    new = lines[:b[0] + 1] + [""] + text.strip("\n").split("\n") + [""] + lines[e[0]:]
    Path(path).write_text("\n".join(new))


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("config")
    ap.add_argument("values_csv")
    ap.add_argument("run_name")
    ap.add_argument("--by-corner", action="store_true", help="the datasheet's table: a column for each corner")
    ap.add_argument("--fill", metavar="FILE", help="write the table between the marker lines of FILE")
    a = ap.parse_args(argv[1:])
    cfg = load_config(a.config)
    vals = read_values(a.values_csv)
    table = corner_table(cfg, vals) if a.by_corner else readme_table(cfg["spec"], vals, cfg)
    text = "Generated by tools/results_table.py from `%s` (%s).\n\n%s\n" % (a.run_name, a.values_csv, "\n".join(table))
    if a.fill:
        fill(a.fill, text)
        print("results_table: filled %s from %s" % (a.fill, a.values_csv))
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
