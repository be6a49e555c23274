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


CORNERS = ROOT / "tests" / "cases" / "results_values_corners.csv"


def test_by_corner():
    r = subprocess.run([sys.executable, str(TOOL), "signoff/giasdc.toml", str(CORNERS), "case", "--by-corner"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "| row | figure (bench.name) | limit | unit | tt | ss | ff | worst (at) | source | status |" in r.stdout
    ext = "giasdc_ota extracted, other leaves schematic"
    # a column for each corner; the worst (under 14.5) and where
    assert ("| gain_2m | ac.gain_2m_db | 14.5 to 16.5 | dB | 15.2 to 15.3 | 14.4 | 15.9 | "
            "14.4 (ss temp=85 vdd=1.08) | %s | missed (1 of 4) |" % ext) in r.stdout
    # a row run at tt alone: '-' elsewhere; a row that runs everywhere but has no value there
    assert "| noise_typ (stretch) | noise.vn_in_uvrms | <= 117 | uVrms | 94 | - | - |" in r.stdout
    assert "| noise | noise.vn_in_uvrms | <= 150 | uVrms | 90 | no value | no value |" in r.stdout
    # a mismatch row's 3-sigma band; a command bench's source
    assert "| offset | offset.vos_out_mv | -40 to 40 | mV | -2.6 to 2.5 | - | - | -2.6 (tt, 3sigma of 30 samples) |" in r.stdout
    assert "| 4.3 (tt) | gate netlist (OpenROAD flow) | met |" in r.stdout
    assert "| fc_20m | ac.fc_lp_mhz | 16 to 25 | MHz |  |  |  |  |  | not measured |" in r.stdout


def test_by_corner_is_order_free(tmp_path):
    rows = CORNERS.read_text().splitlines()
    f = tmp_path / "rev.csv"
    f.write_text("\n".join([rows[0]] + rows[1:][::-1]) + "\n")
    r = subprocess.run([sys.executable, str(TOOL), "signoff/giasdc.toml", str(f), "case", "--by-corner"],
                       cwd=ROOT, capture_output=True, text=True)
    assert "| 15.2 to 15.3 | 14.4 | 15.9 | 14.4 (ss temp=85 vdd=1.08) |" in r.stdout
    assert "| -2.6 to 2.5 | - | - | -2.6 (tt, 3sigma of 30 samples) |" in r.stdout


def test_fill(tmp_path):
    doc = tmp_path / "d.md"
    doc.write_text("a\n<!-- results_table.py: begin -->\nold table\n<!-- results_table.py: end -->\nb\n")
    args = [sys.executable, str(TOOL), "signoff/giasdc.toml", str(CORNERS), "the run", "--by-corner", "--fill", str(doc)]
    r = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    t = doc.read_text()
    assert t.startswith("a\n<!-- results_table.py: begin -->\n") and t.endswith("<!-- results_table.py: end -->\nb\n")
    assert "old table" not in t and "from `the run`" in t and "| gain_2m |" in t
    # filled twice: the same file
    subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
    assert doc.read_text() == t
    for bad in ("no markers\n",
                "<!-- results_table.py: end -->\n<!-- results_table.py: begin -->\n",
                "<!-- results_table.py: begin -->\n<!-- results_table.py: begin -->\n<!-- results_table.py: end -->\n"):
        doc.write_text(bad)
        assert subprocess.run(args, cwd=ROOT, capture_output=True, text=True).returncode != 0
        assert doc.read_text() == bad


def test_gate_level_logic_figures_name_the_gate_netlist():
    import importlib.util
    spec = importlib.util.spec_from_file_location("results_table", TOOL)
    rt = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rt)
    cfg = {"bench": [{"name": "logic", "command": "sh benches/logic.sh"}], "cell": []}
    v = [("tt", 0.0, "configured")]
    assert rt.source({"figure": "logic.gates_unknown_outputs"}, v, cfg).startswith("routed gate netlist")
    assert rt.source({"figure": "logic.gates_failures"}, v, cfg).startswith("routed gate netlist")
    assert rt.source({"figure": "logic.unknown_outputs"}, v, cfg) == "RTL (Icarus)"
