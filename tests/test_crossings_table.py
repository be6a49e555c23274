"""Tests of tools/crossings_table.py (docs/crossings.md) on made-up runs in tests/cases/crossings."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "crossings_table.py"
CASE = ROOT / "tests" / "cases" / "crossings"
CONFIG = "tests/cases/crossings/config.toml"


def run(out, *stems):
    return subprocess.run([sys.executable, str(TOOL), "--config", CONFIG, "--out", str(out)] + [str(s) for s in stems],
                          cwd=ROOT, capture_output=True, text=True)


def copy(tmp_path):
    d = tmp_path / "case"
    shutil.copytree(CASE, d)
    return d


def test_known_table(tmp_path):
    out = tmp_path / "c.md"
    r = run(out, CASE / "ac.cx", CASE / "stab.cx")
    assert r.returncode == 1, r.stderr  # written, but one simulation failed
    t = out.read_text()
    # values.csv gives the row's four values; 14.2 lies under 14.5
    assert "| ac | gain_2m_db | 14.2 to 15.2 | 14.2 at cx temp=85 | gain: 14.5 to 16.5 dB | missed (1 of 4) |" in t
    assert "- gain at cx temp=85: ac.gain_2m_db = 14.2 dB, row 14.5 to 16.5 dB" in t
    # a row for tt alone, run at the crossing: judged and marked
    assert "| fc: 16 to 25 MHz | missed (1 of 1) (row holds at tt only) |" in t
    other = "- fc at cx: ac.fc_lp_mhz = 26.5 MHz, row 16 to 25 MHz (row holds at tt only)"
    assert t.index(other) > t.index("Rows that name other corners")
    # a figure that no row holds, from the log
    assert "| ac | cal_bit | 0 |  | no row | printed |" in t
    # the row whose other simulation failed: the printed value, marked, and the failure kept
    assert "| stab | pm_dm_deg | 80 to 90 | 80 at cx temp=0 | pm: >= 55 deg | met (signoff gave the row no value" in t
    assert "- stab at cx temp=85: ngspice: ERROR: the ac analysis failed" in t
    assert "| cx | ss, 1.08 V, 0 C, passives bcs |" in t
    assert "commit 0123456789ab" in t and "5.0 min in all" in t


def test_without_failure_exits_0(tmp_path):
    r = run(tmp_path / "c.md", CASE / "ac.cx")
    assert r.returncode == 0, r.stderr


def test_missing_input_fails(tmp_path):
    d = copy(tmp_path)
    (d / "ac.cx.run").unlink()
    assert run(tmp_path / "a.md", d / "ac.cx").returncode == 2
    d = copy(tmp_path / "2")
    (d / "ac.cx" / "spec" / "values.csv").unlink()
    assert run(tmp_path / "b.md", d / "ac.cx").returncode == 2
    assert not (tmp_path / "a.md").exists() and not (tmp_path / "b.md").exists()


def test_garbled_input_fails(tmp_path):
    d = copy(tmp_path)
    (d / "ac.cx" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngain,cx temp=0,fifteen,dB,schematic\n")
    assert run(tmp_path / "a.md", d / "ac.cx").returncode == 2
    d = copy(tmp_path / "2")
    (d / "ac.cx.run").write_text((d / "ac.cx.run").read_text().replace("exit=1", "exit=one"))
    assert run(tmp_path / "b.md", d / "ac.cx").returncode == 2


def test_disagreement_with_signoff_fails(tmp_path):
    d = copy(tmp_path)
    log = d / "ac.cx.log"
    log.write_text(log.read_text().replace("row gain, missed", "row gain, met"))
    assert run(tmp_path / "a.md", d / "ac.cx").returncode == 2
