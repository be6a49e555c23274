"""Tests of tools/datasheet_plots.py (the datasheet's curves) on made-up files in
tests/cases/datasheet: a wrdata file of each kind that benches/curves.sp writes (header line
of vector names, one frequency column) and a deck's log, with round values chosen here."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from helpers import spoiled

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_plots as dp  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet"
TOOL = ROOT / "tools" / "datasheet_plots.py"


def test_known_curves():
    f, (g, ph) = dp.read_curve(CASE / "ac_bw20_cal0.dat", ["gain_db", "phase_deg"])
    assert np.allclose(f, [1e5, 1e6, 2e6, 1e7, 2e7, 1e8])
    assert g[2] == 15.4 and g[-1] == -15.0 and ph[0] == 80.0 and ph[-1] == -250.0
    f, (vn,) = dp.read_curve(CASE / "noise_bw20_cal0.dat", ["vn_in_nv"])
    assert list(f) == [1e5, 1e6, 1e7, 1e8] and list(vn) == [50.0, 21.5, 20.7, 87.0]


def test_curve_with_other_columns_fails():
    # the noise file read as an ac file, and the ac file with its columns named in the wrong order
    with pytest.raises(dp.RunError, match="header"):
        dp.read_curve(CASE / "noise_bw20_cal0.dat", ["gain_db", "phase_deg"])
    with pytest.raises(dp.RunError, match="header"):
        dp.read_curve(CASE / "ac_bw20_cal0.dat", ["phase_deg", "gain_db"])


def test_missing_and_garbled_curves_fail(tmp_path):
    good = tmp_path / "ac.dat"
    shutil.copy(CASE / "ac_bw20_cal0.dat", good)
    for bad in spoiled(good):
        with pytest.raises(dp.RunError):
            dp.read_curve(bad, ["gain_db", "phase_deg"])
    back = tmp_path / "back.dat"  # frequency going backwards
    lines = good.read_text().splitlines()
    back.write_text("\n".join([lines[0], lines[2], lines[1]] + lines[3:]) + "\n")
    with pytest.raises(dp.RunError):
        dp.read_curve(back, ["gain_db", "phase_deg"])


def test_known_figures(tmp_path):
    g = dp.read_figures(CASE / "run.log")
    assert g["fc_cal0_mhz"] == 22.4 and g["fc_cal1_mhz"] == 16.9 and g["cal_bit"] == 0
    assert g["vn_10m_cal1_nv"] == 21.9 and g["fc_bw10_cal1_mhz"] == 9.83
    assert g["idd_bw10_ua"] == 439 and "TEMP" not in g and len(g) == 16
    twice = tmp_path / "twice.log"
    twice.write_text("fc_cal0_mhz = 22.4\nfc_cal0_mhz = 23\n")
    with pytest.raises(dp.RunError, match="twice"):
        dp.read_figures(twice)
    word = tmp_path / "word.log"
    word.write_text("fc_cal0_mhz = nan\n")
    with pytest.raises(dp.RunError, match="no number"):
        dp.read_figures(word)
    with pytest.raises(dp.RunError):
        dp.read_figures(tmp_path / "none.log")


def make_run(tmp_path, corner="tt", temps=(0, 27, 85), exit_status=0):
    """A run folder as `make datasheet` leaves it, from the case files; the corner of
    the fc figures moves with the temperature so the plot has three different points."""
    run = tmp_path / ("curves." + corner)
    (run / "netlists").mkdir(parents=True)
    (run / "netlists" / "giasdc_ota.spice").write_text("* giasdc_ota, extracted by the project\n")
    (run / "netlists" / "giasdc_mfb.schematic.spice").write_text("** made-up\n")
    for t in temps:
        d = run / "spec" / "curves" / ("%s_temp_%.1f" % (corner, t))
        d.mkdir(parents=True)
        (d / "run.sp").write_text("* run at %s, 1.2 V, %g C\n.end\n" % (corner, t))
        log = (CASE / "run.log").read_text().replace("fc_cal0_mhz = 22.4", "fc_cal0_mhz = %g" % (23 - t / 50))
        if t != 27:
            log = log.replace("cal_bit = 0\n", "")
        (d / "run.log").write_text(log)
        for mode, cal in dp.AC_FILES:
            shutil.copy(CASE / "ac_bw20_cal0.dat", d / ("ac_%s_cal%d.dat" % (mode, cal)))
        for mode, cal in dp.NOISE_FILES:
            shutil.copy(CASE / "noise_bw20_cal0.dat", d / ("noise_%s_cal%d.dat" % (mode, cal)))
    Path(str(run) + ".run").write_text("config=c.toml\nbench=curves\ncorner=%s\ncommand=signoff sim\n"
                                       "commit=abc\nchanged=\nexit=%d\nstart=0\nend=1\n" % (corner, exit_status))
    return run


def test_read_run(tmp_path):
    r = dp.read_run(make_run(tmp_path))
    assert [p["temp"] for p in r["points"]] == [0, 27, 85]
    assert [p["figures"]["fc_cal0_mhz"] for p in r["points"]] == [23, 23 - 27 / 50, 23 - 85 / 50]
    assert r["netlists"] == "giasdc_ota extracted; giasdc_mfb schematic"
    assert r["points"][1]["vdd"] == 1.2 and r["points"][1]["corner"] == "tt"


def test_plots_and_table(tmp_path):
    runs = [make_run(tmp_path, "tt"), make_run(tmp_path, "ss")]
    doc = tmp_path / "doc.md"
    doc.write_text("head\n<!-- datasheet_plots.py: begin -->\nold\n<!-- datasheet_plots.py: end -->\ntail\n")
    out = tmp_path / "img"
    r = subprocess.run([sys.executable, str(TOOL), "--out", str(out), "--fill", str(doc)] + [str(x) for x in runs],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    for name in ("curves_gain_phase.png", "curves_noise.png", "curves_fc.png"):
        b = (out / name).read_bytes()
        assert b[:8] == b"\x89PNG\r\n\x1a\n" and len(b) < dp.MAX_BYTES
    t = doc.read_text()
    assert t.startswith("head\n") and t.endswith("tail\n") and "old" not in t
    assert "| tt | 1.2 | 27 | 22.46 | 16.9 | 11.5 / 9.83 | 15.4 / 15.41 | 15.46 / 15.48 | 21.5 / 20.7 | 21.6 / 21.9 | 774 / 439 | 0 |" in t
    assert "| ss | 1.2 | 85 | 21.3 | 16.9 |" in t and t.count("| ss |") == 3


def test_failed_or_incomplete_runs_fail(tmp_path):
    def status(*runs):
        return subprocess.run([sys.executable, str(TOOL), "--out", str(tmp_path / "img")] + [str(x) for x in runs],
                              capture_output=True, text=True).returncode
    assert status(make_run(tmp_path / "a", exit_status=1)) != 0          # the record says it failed
    assert status(make_run(tmp_path / "b", "ss")) != 0                   # no tt run
    assert status(make_run(tmp_path / "c", temps=(0, 85))) != 0          # no tt point at 27 C
    run = make_run(tmp_path / "d")
    (run / "spec" / "curves" / "tt_temp_85.0" / "noise_bw20_cal1.dat").unlink()
    assert status(run) != 0                                              # a data file missing
    run = make_run(tmp_path / "e")
    Path(str(run) + ".run").unlink()
    assert status(run) != 0                                              # no record
