"""Tests of tools/sweeps.py (the sweeps record) on made-up runs in tests/cases/sweeps: a model
bench run at tt with one good point (27 C, round parameters chosen here) and one failed
(85 C), an sfdr_f run with two good points and one failed, a crossings table and corners."""
import copy
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import sweeps as sw  # noqa: E402
from model import giasdc_model as gm  # noqa: E402

CASE = ROOT / "tests" / "cases" / "sweeps"
PARAMS = CASE / "model.tt" / "spec" / "model" / "tt_temp_27.0" / "model_params.json"
TOOL = ROOT / "tools" / "sweeps.py"


def params():
    return gm.load_params(PARAMS)


# --------------------------------------------------------------------------- the model

def test_hd3_at_is_the_models_hd3_at_its_own_tone():
    p = params()
    assert sw.hd3_at(p, gm.F_HD, gm.VIN_PP) == pytest.approx(gm.hd3_slew(p), abs=1e-9)
    # the case's parameters: about -78.4 dBc (a factor of 2 in the amplitude is some 9 dB)
    assert -79 < sw.hd3_at(p, gm.F_HD, gm.VIN_PP) < -78


def test_hd3_at_follows_the_amplitude_at_the_output():
    p = params()
    lo, hi = sw.hd3_at(p, 6e6, 0.1), sw.hd3_at(p, 6e6, 0.2)
    assert hi - lo > 6          # larger kicks slew harder: more than the 6 dB of a cubic
    # frequency enters only through the filter's gain: the same output amplitude at another
    # frequency gives the same HD3
    h1, h6 = abs(gm.transfer([1e6], p, 20, 0)[0]), abs(gm.transfer([6e6], p, 20, 0)[0])
    assert sw.hd3_at(p, 1e6, 0.2 * h6 / h1) == pytest.approx(hi, abs=1e-6)


def test_hd3_at_without_slewing_is_far_down():
    # a slew rate 1000 times higher: the recovery is linear, the held error too
    p = copy.deepcopy(params())
    for d in ("sr_rise_v_per_s", "sr_fall_v_per_s"):
        p["ota_slew"]["20"][d] *= 1e3
    assert sw.hd3_at(p, 6e6, 0.2) < -130


def test_hd3_at_takes_the_cal_bit():
    p = params()
    q = copy.deepcopy(p)
    q["cal_bit"] = 1
    assert sw.hd3_at(q, 6e6, 0.2) == pytest.approx(sw.hd3_at(p, 6e6, 0.2, cal=1), abs=1e-12)
    with pytest.raises(ValueError):
        sw.hd3_at(p, 0, 0.2)


def test_output_swing_is_the_gain_times_the_input():
    p = params()
    assert sw.output_vpp(p, 2e6, 0.2) == pytest.approx(0.2 * 5.8794, rel=1e-4)


def scaled(p, k):
    """The parameters with every MFB and bank capacitor times k (the corners over k)."""
    q = copy.deepcopy(p)
    for net in q["net"].values():
        for c in ("c1_f", "c2_f"):
            net[c] *= k
    return q


def run_of(name, points, exit=0):
    rec = {"bench": "model", "corner": name, "command": "signoff sim ...", "commit": "0123456789ab",
           "changed": "", "exit": exit, "start": 0, "end": 10}
    return {"record": rec, "netlists": "-", "points": points, "path": "build/sweeps/model." + name}


def point(p, t, bit, fc27=(22.4, 16.9), fc=22.0):
    return {"temp": t, "params": p, "error": "", "folder": "f",
            "figures": {"cal_bit": bit, "sim_fc_27c_cal0_mhz": fc27[0], "sim_fc_27c_cal1_mhz": fc27[1],
                        "sim_fc_lp_mhz": fc}}


CORNERS = {"a": {"process": "tt", "vdd": 1.2, "temp": 27, "passives": "typ"},
           "b": {"process": "ss", "vdd": 1.08, "temp": 0, "passives": "bcs"}}


def test_cal_rows_pick_the_bit_at_27_c_and_flag_the_band():
    p = params()
    # at 27 C the case gives 22.3 / 16.8 MHz: bit 0, in band. At 85 C here the capacitors are
    # 1.5 times larger (15.8 / 11.7 MHz: the OTA's poles and the wire capacitance don't
    # scale): the bit stays 0 from 27 C, and 15.8 is flagged
    rows = sw.cal_rows([run_of("a", [point(p, 27, 0), point(scaled(p, 1.5), 85, 0, fc=15.5)])],
                       CORNERS, {})
    (c27, f27), (c85, f85) = rows
    assert c27[3:8] == ["22.31", "16.81", "0", "22.31", "0"] and f27 == []
    assert c27[8] == "22.4 / 16.9" and c85[8] == ""
    assert c85[3:7] == ["15.77", "11.67", "0", "15.77"]
    assert any("model 15.77 MHz outside" in f for f in f85)
    assert any("transistors 15.5 MHz outside" in f for f in f85)


def test_cal_rows_take_cal_1_when_the_corner_is_high_and_flag_a_different_bit():
    p = scaled(params(), 0.75)    # corners 28.1 / 21.5 MHz: the rule takes cal = 1
    rows = sw.cal_rows([run_of("b", [point(p, 27, 0)])], CORNERS, {})
    (cells, flags), = rows
    assert cells[3:7] == ["28.05", "21.54", "1", "21.54"]
    assert "the model's bit is not the transistors'" in flags
    assert "model" not in " ".join(f for f in flags if "outside" in f)


def test_cal_rows_show_the_crossings_ac_figures_on_the_27_c_row():
    p = params()
    cx = sw.read_crossings_ac(CASE / "crossings.md")
    rows = sw.cal_rows([run_of("cx", [point(p, 27, 0), point(p, 85, 0)])], CORNERS, cx)
    assert rows[0][0][10] == "fc 19.5 to 20.75, bit 1, cal 0 at 27 C 26.5 to 27.5"
    assert rows[1][0][10] == ""


def test_cal_rows_keep_a_failed_point_and_a_run_with_no_27_c_point():
    p = params()
    bad = {"temp": 85.0, "params": None, "error": "ERROR: it broke", "folder": "f", "figures": {}}
    rows = sw.cal_rows([run_of("a", [point(p, 0, 0), bad])], CORNERS, {})
    assert rows[0][0][5] == "-" and "no 27 C point: no bit" in rows[0][1]
    assert rows[1][0][3] == "failed: ERROR: it broke" and rows[1][1] == ["run failed"]
    assert len(rows[0][0]) == len(rows[1][0]) == 12


def test_worst_sfdr_in_both_orders_and_the_limiting_spur():
    def pt(k, s, h2, h3):
        return {"k": k, "freq": k, "error": "", "figures": {"sfdr_dbc": s, "hd2_dbc": h2, "hd3_dbc": h3}}
    a, b = pt(7, 57.0, -57.0, -65.0), pt(19, 50.5, -60.0, -50.5)
    failed = {"k": 13, "freq": 13, "error": "broke", "figures": {}}
    assert sw.worst_sfdr([a, b, failed])["k"] == 19
    assert sw.worst_sfdr([failed, b, a])["k"] == 19
    assert sw.worst_sfdr([failed]) is None
    assert sw.limiting(a["figures"]) == "HD2" and sw.limiting(b["figures"]) == "HD3"
    assert sw.limiting({"sfdr_dbc": 48.0, "hd2_dbc": -60.0, "hd3_dbc": -55.0}) == "another bin"


# --------------------------------------------------------------------------- reading

def test_model_run_reads_its_points_and_keeps_the_failed_one():
    run = sw.read_model_run(CASE / "model.tt")
    assert run["record"]["exit"] == 1 and run["record"]["corner"] == "tt"
    assert run["netlists"] == "giasdc_ota extracted; giasdc_mfb schematic"
    (p27, p85) = run["points"]
    assert p27["temp"] == 27 and p27["params"]["mfb"]["r3_ohm"] == 26000.0
    assert p27["figures"]["sim_fc_27c_cal1_mhz"] == 16.9 and not p27["error"]
    assert p85["temp"] == 85 and p85["params"] is None
    assert p85["error"] == "ERROR: model bench: stage: no reading of cal_bit"


def test_model_point_with_garbled_parameters_fails(tmp_path):
    shutil.copytree(CASE / "model.tt", tmp_path / "model.tt")
    for ext in (".run", ".log"):
        shutil.copy(CASE / ("model.tt" + ext), tmp_path / ("model.tt" + ext))
    pfile = tmp_path / "model.tt" / "spec" / "model" / "tt_temp_27.0" / "model_params.json"
    p = json.loads(pfile.read_text())
    del p["ota_slew"]["20"]
    pfile.write_text(json.dumps(p))
    run = sw.read_model_run(tmp_path / "model.tt")
    assert run["points"][0]["params"] is None and "ota_slew.20" in run["points"][0]["error"]
    pfile.unlink()
    run = sw.read_model_run(tmp_path / "model.tt")
    assert run["points"][0]["params"] is None and "parameter file" in run["points"][0]["error"]


def test_sfdr_run_reads_deck_and_post_and_keeps_the_failed_point():
    run = sw.read_sfdr_run(CASE / "sfdr_f.tt")
    assert [p["k"] for p in run["points"]] == [7, 13, 19]
    p7, p13, p19 = run["points"]
    assert p7["freq"] == pytest.approx(2.1875e6) and p19["freq"] == pytest.approx(5.9375e6)
    assert p7["figures"] == {"cal_bit": 0, "tail_vds_min_mv": 250.5, "sfdr_dbc": 55.1,
                             "hd2_dbc": -55.1, "hd3_dbc": -60.2}
    assert not p7["error"] and not p19["error"]
    assert "not in its operating state" in p13["error"]


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(sw.InputError, match="missing"):
        sw.read_record(tmp_path / "none")
    bad = tmp_path / "bad"
    text = (CASE / "model.tt.run").read_text()
    for spoilt in (text.replace("exit=1", "exit=one"), text.replace("corner=tt\n", ""),
                   text + "what is this\n"):
        Path(str(bad) + ".run").write_text(spoilt)
        with pytest.raises(sw.InputError):
            sw.read_record(bad)
    with pytest.raises(sw.InputError, match="not sfdr_f"):
        sw.read_record(CASE / "model.tt", "sfdr_f")


def test_figures_printed_twice_or_garbled_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sfdr_dbc = 55\nsfdr_dbc = 56\n")
    with pytest.raises(sw.InputError, match="twice"):
        sw.read_figures(log)
    log.write_text("sfdr_dbc = nan\n")
    with pytest.raises(sw.InputError, match="no number"):
        sw.read_figures(log)
    log.write_text("sfdr_dbc = 55\nERROR: a measure failed\n")
    assert sw.read_figures(log) == ({"sfdr_dbc": 55.0}, ["ERROR: a measure failed"])


def test_crossings_ac_rows():
    cx = sw.read_crossings_ac(CASE / "crossings.md")
    assert cx == {"cx": {"fc_cal0_27c_mhz": (26.5, 27.5), "cal_bit": (1.0, 1.0),
                         "fc_lp_mhz": (19.5, 20.75)}}


def test_crossings_missing_or_garbled_fail(tmp_path):
    with pytest.raises(sw.InputError, match="missing"):
        sw.read_crossings_ac(tmp_path / "none.md")
    bad = tmp_path / "bad.md"
    bad.write_text((CASE / "crossings.md").read_text().replace("19.5 to 20.75", "19.5 to lots"))
    with pytest.raises(sw.InputError, match="no value"):
        sw.read_crossings_ac(bad)


def test_corners_of_the_configuration():
    c = sw.corner_table(CASE / "config.toml")
    assert c == {"tt": {"process": "tt", "vdd": 1.2, "temp": 27.0, "passives": "typ"},
                 "cx": {"process": "ff", "vdd": 1.08, "temp": 85.0, "passives": "bcs"}}


# --------------------------------------------------------------------------- the tool

def run_tool(tmp_path, *extra, sfdr=CASE / "sfdr_f.tt", crossings=CASE / "crossings.md"):
    out, png = tmp_path / "sweeps.md", tmp_path / "curves_sfdr.png"
    r = subprocess.run([sys.executable, str(TOOL), "--config", str(CASE / "config.toml"), "--sfdr", str(sfdr),
                        "--crossings", str(crossings), "--out", str(out), "--png", str(png),
                        str(CASE / "model.tt"), *extra], capture_output=True, text=True, cwd=ROOT)
    return r, out, png


def test_record_keeps_the_failures_and_exits_1(tmp_path):
    r, out, png = run_tool(tmp_path)
    assert r.returncode == 1, r.stderr
    text = out.read_text()
    assert "| 13 | 4.062 | failed: ngspice: ERROR: the stage is not in its operating state" in text
    assert "| tt | tt, 1.2 V, typ | 85 | failed: ERROR: model bench: stage: no reading of cal_bit" in text
    assert "| 19 | 5.938 | 52.3 | -58.0 | -52.3 | HD3 | 0 | 240 | -78.4 | 78.4 |" in text
    assert "| 6 | -106.3 | -93.4 | -85.1 | -78.4 | -66.6 | -55.4 |" in text
    assert "No model run at ss among the inputs." in text
    assert "0123456789ab with uncommitted changes (M benches/sfdr.sp)" in text
    assert 0 < png.stat().st_size < 60_000


def test_missing_input_writes_nothing_and_exits_2(tmp_path):
    r, out, png = run_tool(tmp_path, sfdr=tmp_path / "none")
    assert r.returncode == 2 and "missing" in r.stderr
    assert not out.exists() and not png.exists()
    r, out, png = run_tool(tmp_path, crossings=tmp_path / "none.md")
    assert r.returncode == 2 and not out.exists()


def test_runs_table_lists_shared_changes_once():
    a, b = run_of("a", []), run_of("b", [])
    for r in (a, b):
        r["record"]["changed"] = " M benches/sfdr.sp; M model/giasdc_model.py;"
    lines = sw.runs_table([a, b])
    assert lines[2].count("with uncommitted changes |") == 1 and "sfdr.sp" not in lines[2]
    assert lines[-1].endswith(": M benches/sfdr.sp, M model/giasdc_model.py.")
    b["record"]["changed"] = ""
    lines = sw.runs_table([a, b])
    assert "(M benches/sfdr.sp, M model/giasdc_model.py)" in lines[2] and lines[3].endswith("| 0 | 10 |")
