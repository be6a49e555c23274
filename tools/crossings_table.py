#!/usr/bin/env python3
"""Write docs/crossings.md from the runs of `make crossings`.

usage: tools/crossings_table.py --config CONFIG --out FILE RUN [RUN ...]

CONFIG is the crossings configuration (its [[corner]] entries, and the [[spec]] rows of
every file it includes). Each RUN is the stem of one `signoff sim CONFIG BENCH --corner C`
that the Makefile made:
  RUN.run                 key=value lines: config, bench, corner, command, commit,
                          changed, exit, start, end (epoch seconds)
  RUN.log                 signoff sim's output: a line "BENCH WHERE: name=value, ..." for
                          each simulation (or "BENCH WHERE: <why it failed>") and a line
                          "row NAME, met|missed|not measured..." for each row
  RUN/spec/values.csv     row,where,value,unit,netlist: the values of the rows
For every corner and bench the table gives each printed figure (least to greatest over
the row's `at` points), the row that holds it with its limit, and met or missed; a value
of a row comes from values.csv, a figure no row holds from the log. A failed simulation
stays in the table as such.

Exit status: 0 table written; 1 table written, but a simulation gave no figures;
2 an input is missing or can't be read, or a value disagrees with signoff's own row
verdict (nothing is written).
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIM_LINE = re.compile(r"^(\S+) (\S+(?: [A-Za-z_]\w*=[^\s:]+)*): (.*)$")
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(%s)(?:\.\.(%s))?$" % (NUM, NUM))
ROW_LINE = re.compile(r"^row (\S+), (met|missed|not measured)")


from runfiles import InputError, load_toml, run_record  # noqa: E402


def read_run(stem):
    meta_path, log_path = Path(stem + ".run"), Path(stem + ".log")
    for f in (meta_path, log_path):
        if not f.is_file():
            raise InputError("%s: missing" % f)
    meta = run_record(meta_path)

    sims, failed, verdicts, netlist = {}, {}, {}, ""
    for line in log_path.read_text().splitlines():
        m = ROW_LINE.match(line)
        if m:
            verdicts[m.group(1)] = m.group(2)
            continue
        if line.startswith("Not a sign-off."):
            # "Not a sign-off. Schematic of A, B; runs in ...": the cells simulated from
            # their schematics (the others from their layouts)
            netlist = line[len("Not a sign-off."):].split(";")[0].strip()
            continue
        m = SIM_LINE.match(line)
        if not m or m.group(1) != meta["bench"] or m.group(2).split()[0] != meta["corner"]:
            continue
        where, rest = m.group(2), m.group(3)
        figs = [FIGURE.match(x) for x in rest.split(", ")]
        if all(figs):
            sims[where] = {f.group(1): [float(f.group(2))] + ([float(f.group(3))] if f.group(3) else [])
                           for f in figs}
        else:
            failed[where] = rest

    values = {}
    csv_path = Path(stem) / "spec" / "values.csv"
    if csv_path.is_file():
        with open(csv_path, newline="") as f:
            rd = csv.DictReader(f)
            if rd.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(rd.fieldnames):
                raise InputError("%s: no row,where,value,unit,netlist header" % csv_path)
            for n, r in enumerate(rd, 2):
                try:
                    v = float(r["value"])
                except (TypeError, ValueError):
                    raise InputError("%s line %d: value %r is not a number" % (csv_path, n, r["value"]))
                if not (r["where"] or "").startswith(meta["corner"]):
                    raise InputError("%s line %d: %r is not at corner %s" % (csv_path, n, r["where"], meta["corner"]))
                values.setdefault(r["row"], []).append((r["where"], v))
    elif meta["exit"] == 0 or sims:
        # signoff writes values.csv whenever it got as far as simulating
        raise InputError("%s: missing" % csv_path)
    if not sims and not failed:
        failed["(no simulation)"] = "signoff sim exited %d with no simulation line; see %s" % (meta["exit"], log_path)
    return dict(meta=meta, sims=sims, failed=failed, verdicts=verdicts, values=values,
                netlist=netlist or "-", log=str(log_path))


def fmt(x):
    return "%.4g" % x


def limit_text(s):
    lo, hi = s.get("min"), s.get("max")
    if lo is not None and hi is not None:
        return "%s to %s" % (fmt(lo), fmt(hi))
    return (">= %s" % fmt(lo)) if lo is not None else ("<= %s" % fmt(hi)) if hi is not None else "none"


def inside(s, x):
    return (s.get("min") is None or x >= s["min"]) and (s.get("max") is None or x <= s["max"])


def margin(s, x):
    m = [x - s["min"]] if s.get("min") is not None else []
    m += [s["max"] - x] if s.get("max") is not None else []
    return min(m) if m else 0.0


def corner_text(c):
    pas = "/".join(sorted({c.get(k, "typ") for k in ("res", "cap", "hbt")}))
    return "%s, %g V, %g C, passives %s" % (c["process"], c["vdd"], c["temp"], pas)


def build(config, runs, jobs=2):
    files = load_toml(config)
    corners = {c["name"]: c for _, cfg in files for c in cfg.get("corner", [])}
    rows = [s for _, cfg in files for s in cfg.get("spec", [])]
    by_fig = {}
    for s in rows:
        by_fig.setdefault(s["figure"], []).append(s)
    for r in runs:
        if r["meta"]["corner"] not in corners:
            raise InputError("%s: corner %s is not in %s" % (r["log"], r["meta"]["corner"], config))
        if r["meta"]["config"] != config:
            raise InputError("%s: ran %s, not %s" % (r["log"], r["meta"]["config"], config))

    misses, others, failures, lines = [], [], [], {}
    for r in runs:
        b, c = r["meta"]["bench"], r["meta"]["corner"]
        out = lines.setdefault(c, [])
        names = []
        for figs in r["sims"].values():
            names += [n for n in figs if n not in names]
        for name in names:
            held = by_fig.get("%s.%s" % (b, name), [])
            printed = [(w, x) for w, figs in r["sims"].items() for x in figs.get(name, [])]
            for s in held or [None]:
                vals, note = printed, ""
                if s is not None and s["name"] in r["values"]:
                    vals = r["values"][s["name"]]
                elif s is not None and r["failed"]:
                    note = " (signoff gave the row no value: a simulation failed)"
                elif s is not None and s.get("samples"):
                    note = " (a row on %d mismatch samples, %s; here the nominal die)" % (
                        s["samples"], s.get("statistic", "every sample"))
                elif s is not None:
                    note = " (signoff gave the row no value)"
                xs = [x for _, x in vals]
                rng = fmt(min(xs)) if min(xs) == max(xs) else "%s to %s" % (fmt(min(xs)), fmt(max(xs)))
                if s is None:
                    out.append((b, name, rng, "", "no row", "printed"))
                    continue
                worst = min(vals, key=lambda t: margin(s, t[1]))
                bad = [(w, x) for w, x in vals if not inside(s, x)]
                status = "missed (%d of %d)" % (len(bad), len(vals)) if bad else "met"
                if s["name"] in r["values"] and s["name"] in r["verdicts"]:
                    if (r["verdicts"][s["name"]] == "missed") != bool(bad):
                        raise InputError("%s: row %s: signoff says %s, the values say %s"
                                         % (r["log"], s["name"], r["verdicts"][s["name"]], status))
                tags = []
                if s.get("stretch"):
                    tags.append("stretch")
                if s.get("corners") and c not in s["corners"]:
                    tags.append("row holds at %s only" % ", ".join(s["corners"]))
                tag = " (%s)" % "; ".join(tags) if tags else ""
                unit = s.get("unit", "")
                out.append((b, name, rng, "%s at %s" % (fmt(worst[1]), worst[0]),
                            ("%s: %s %s" % (s["name"], limit_text(s), unit)).strip(), status + tag + note))
                for w, x in bad:
                    text = "%s at %s: %s.%s = %s, row %s%s" % (
                        s["name"], w, b, name, " ".join((fmt(x), unit)).strip(),
                        " ".join((limit_text(s), unit)).strip(), tag)
                    outside = (s.get("corners") and c not in s["corners"]) or s.get("samples")
                    (others if outside else misses).append(text + note)
        for w, why in r["failed"].items():
            out.append((b, "(simulation at %s)" % w, "", "", "", "FAILED: " + why.replace("|", "/")))
            failures.append("%s at %s: %s" % (b, w, why))

    t0 = min(r["meta"]["start"] for r in runs)
    t1 = max(r["meta"]["end"] for r in runs)
    commits = sorted({r["meta"]["commit"] for r in runs})
    changed = sorted({x for r in runs for x in r["meta"]["changed"].split(";") if x.strip()})
    doc = ["# Crossings", "",
           "The stage's shortest benches run once, outside CI, at the crossings that the "
           "specification's ranges allow beyond the three corners of the locked file (slow and "
           "cold; fast and hot at low supply; passives against transistors). Each run is "
           "`signoff sim %s BENCH --corner C` with the rows' own `at` points; all figures come "
           "from the netlists that signoff names for each run (the runs table; a cell not "
           "named there as a schematic is simulated from its extracted layout). Generated by "
           "tools/crossings_table.py from `make crossings`; do not edit by hand." % config,
           "",
           "Runs: commit %s%s; %d runs of signoff sim, %d at a time, %.1f min in all (wall clock)."
           % (", ".join(commits),
              (" with uncommitted changes in: " + ", ".join(x.strip() for x in changed)) if changed else
              " (no uncommitted changes under xschem, spice, benches, signoff)",
              len(runs), jobs, (t1 - t0) / 60.0), "",
           "| corner | definition |", "|---|---|"]
    doc += ["| %s | %s |" % (c, corner_text(corners[c])) for c in dict.fromkeys(r["meta"]["corner"] for r in runs)]
    doc += ["", "## Rows missed", ""]
    doc += ["- " + m for m in misses] or ["None."]
    doc += ["", "Rows that name other corners, or mismatch rows run here on the nominal die, "
            "outside their limits (for information):", ""]
    doc += ["- " + m for m in others] or ["None."]
    doc += ["", "## Simulations that failed", ""]
    doc += ["- " + f for f in failures] or ["None."]
    doc += ["", "## Figures", "",
            "Values are the least to the greatest over the row's `at` points (both modes where "
            "a bench prints a figure twice); 'worst' is the value nearest to or farthest beyond "
            "the limit."]
    for c, out in lines.items():
        doc += ["", "### %s (%s)" % (c, corner_text(corners[c])), "",
                "| bench | figure | values | worst, at | row: limit | status |", "|---|---|---|---|---|---|"]
        doc += ["| %s |" % " | ".join(t) for t in out]
    doc += ["", "## The runs", "",
            "Exit 1 from signoff sim means a row missed or a simulation failed (see above). "
            "The netlist column is signoff's own line for the run.", "",
            "| command | netlist | commit | exit | minutes | log |",
            "|---|---|---|---|---|---|"]
    doc += ["| `%s` | %s | %s | %d | %.1f | %s |" % (
        " ".join(r["meta"]["command"].split()), r["netlist"], r["meta"]["commit"],
        r["meta"]["exit"], (r["meta"]["end"] - r["meta"]["start"]) / 60.0, r["log"]) for r in runs]
    return "\n".join(doc) + "\n", bool(failures)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=2,
                    help="how many signoff sims ran at a time (make -j), for the text")
    ap.add_argument("runs", nargs="+")
    a = ap.parse_args(argv[1:])
    try:
        text, failed = build(a.config, [read_run(s) for s in a.runs], a.jobs)
    except InputError as e:
        sys.stderr.write("crossings_table: %s\n" % e)
        return 2
    Path(a.out).write_text(text)
    if failed:
        sys.stderr.write("crossings_table: %s written; some simulations gave no figures\n" % a.out)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
