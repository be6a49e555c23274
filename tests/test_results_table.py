"""Tests of tools/results_table.py (the README's table of results) on a made-up run."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "results_table.py"
CASE = ROOT / "tests" / "cases" / "results_values.csv"


def run(csv_path):
    return subprocess.run([sys.executable, str(TOOL), "signoff/giasdc.toml", str(csv_path), "case"],
                          cwd=ROOT, capture_output=True, text=True)


def line(out, row):
    return next(l for l in out.splitlines() if l.startswith("| %s |" % row))


def test_worst_and_status():
    r = run(CASE)
    assert r.returncode == 0, r.stderr
    g = line(r.stdout, "gain_2m")
    # 14.4 lies under the 14.5 limit: it is the worst, and one of three values missed
    assert "14.4 to 15.9 (14.4 at ss temp=85 vdd=1.08)" in g
    assert "missed (1 of 3)" in g
    assert "| 15.2 |" in g  # the tt figure
    p = line(r.stdout, "power")
    assert "| met |" in p and "<= 1.2" in p
    assert "not measured" in line(r.stdout, "noise")


def test_worst_is_order_free(tmp_path):
    rows = CASE.read_text().splitlines()
    f = tmp_path / "rev.csv"
    f.write_text("\n".join([rows[0]] + rows[1:][::-1]) + "\n")
    assert "(14.4 at ss temp=85 vdd=1.08)" in line(run(f).stdout, "gain_2m")


def test_missing_and_garbled_fail(tmp_path):
    assert run(tmp_path / "none.csv").returncode != 0
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit,netlist\ngain_2m,tt,fifteen,dB,schematic\n")
    assert run(bad).returncode != 0
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    assert run(empty).returncode != 0
