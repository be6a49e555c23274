"""The model bench's own code (benches/model_bench.py): the mismatch header it makes from
signoff's, the lines it reads from its decks' logs, the source model it reads from the
bench models and writes into the ota deck, the offset runs of each mode and the input
offset of each state (with that state's own A0), the parameters it builds from its runs'
files, and its exit status when it can't run."""
import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from test_stab_top import logical_lines, value

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "model_bench.py")
STAGE_LIB = os.path.join(ROOT, "benches", "lib", "stage.spice")

spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
mb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mb)

# a header in signoff's form (typed in: the kit's corner sections at ss with the slow
# passives), as signoff writes it to $SIGNOFF_HEADER
HEADER = """* ss, 1.08 V, 0 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.include /kit/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 0
.param vdd=1.08
"""


def test_mismatch_header_turns_the_sections_and_sets_the_seed():
    out = mb.mismatch_header(HEADER, 17).split("\n")
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss_mismatch" in out
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in out
    assert ".lib /kit/models/cornerRES.lib res_wcs_mismatch" in out
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch" in out
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs_mismatch" in out
    # the diodes have no mismatch section; everything else is kept
    assert ".lib /kit/models/cornerDIO.lib dio_ss" in out
    assert ".option seed=17 method=gear reltol=1e-4" in out
    assert ".temp 0" in out and ".param vdd=1.08" in out
    # two seeds, two headers
    assert mb.mismatch_header(HEADER, 1) != mb.mismatch_header(HEADER, 2)


def test_mismatch_header_refuses_what_it_cannot_turn():
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(HEADER.replace("seed=1 ", ""), 3)
    with pytest.raises(mb.BenchError):
        mb.mismatch_header("\n".join(l for l in HEADER.split("\n") if "cornerCAP" not in l), 3)


def test_tagged_lines():
    log = "noise\nMP r1p 3700.31\nMP c2p_01 2.42871E-13\nmodel: MP x 1\nSP cal_bit 0\n"
    assert mb.tagged(log, "MP") == {"r1p": 3700.31, "c2p_01": 2.42871e-13}
    assert mb.tagged(log, "SP") == {"cal_bit": 0.0}
    with pytest.raises(mb.BenchError):
        mb.tagged("MP r1p 3.7k\n", "MP")


def test_source_model_is_the_bench_models():
    assert mb.source_model() == (500.0, 1e-12)


SOURCE = ("rsp", "csp", "rsn", "csn")


def source_elements(text):
    """{name: value} of the source model's elements (rsp, csp, rsn, csn) in a SPICE text,
    a {param} value resolved from the text's .param lines; ValueError when an element is
    missing or its parameter is not set."""
    params, elems = {}, {}
    for line in logical_lines(text):
        w = line.replace(" = ", "=").split()
        if w[0] == ".param":
            for kv in w[1:]:
                k, v = kv.split("=", 1)
                params[k] = value(v)
        elif w[0] in SOURCE:
            elems[w[0]] = w[3]
    out = {}
    for name in SOURCE:
        if name not in elems:
            raise ValueError("no element %s" % name)
        v = elems[name]
        m = re.match(r"^\{(\w+)\}$", v)
        if m:
            if m.group(1) not in params:
                raise ValueError("%s's parameter %s is not set" % (name, m.group(1)))
            out[name] = params[m.group(1)]
        else:
            out[name] = value(v)
    return out


def ota_deck():
    """The ota deck as the bench writes it (header and netlist paths made up)."""
    return mb.deck_text("ota.sp", "/h.spice", "/n.spice", "t", mb.source_params())


def test_ota_deck_takes_its_source_from_the_bench_models():
    # the source model of the deck that the bench runs is the one of lib/stage.spice,
    # read here by the tests' own parser
    with open(STAGE_LIB) as fh:
        lib = source_elements(fh.read())
    assert lib == {"rsp": 500.0, "csp": 1e-12, "rsn": 500.0, "csn": 1e-12}
    assert source_elements(ota_deck()) == lib
    # and the deck's own text has no values of its own: without the bench's .param line
    # its elements have nothing to take
    with open(os.path.join(ROOT, "benches", "model", "ota.sp")) as fh:
        with pytest.raises(ValueError):
            source_elements(fh.read())


def test_source_comparison_sees_a_difference():
    with open(STAGE_LIB) as fh:
        lib = source_elements(fh.read())
    # a value typed into the deck in place of its parameter
    deck = ota_deck()
    assert "rsn vcm inn {rs_src}" in deck
    assert source_elements(deck.replace("rsn vcm inn {rs_src}", "rsn vcm inn 1k")) != lib
    # a .param line with another value
    assert source_elements(deck.replace("cs_src=1e-12", "cs_src=2e-12")) != lib


def test_source_params_follow_the_bench_models(tmp_path, monkeypatch):
    # the .param values are what source_model reads, whatever stage.spice says: a copy of
    # the bench's root with another source model gives the deck that source model
    lib = tmp_path / "benches" / "lib"
    lib.mkdir(parents=True)
    with open(STAGE_LIB) as fh:
        text = fh.read()
    text = re.sub(r"(?m)^(rs[pn] \S+ \S+) 500$", r"\1 620", text)
    text = re.sub(r"(?m)^(cs[pn] \S+ \S+) 1p$", r"\1 1.5p", text)
    (lib / "stage.spice").write_text(text)
    monkeypatch.setattr(mb, "ROOT", str(tmp_path))
    assert mb.source_params() == {"rs_src": "620", "cs_src": "1.5e-12"}
    monkeypatch.undo()
    deck = mb.deck_text("ota.sp", "/h.spice", "/n.spice", "t",
                        {"rs_src": "620", "cs_src": "1.5e-12"})
    assert source_elements(deck) == source_elements(text)


def test_offset_deck_runs_at_each_modes_reference_current():
    for mode, iref in ((20, 8e-6), (10, 4e-6)):
        deck = mb.deck_text("offset.sp", "/h.spice", "/n.spice", "t", {"iref": mb.IREF[mode]})
        lines = logical_lines(deck)
        assert ".param iref=%s" % mb.IREF[mode] in lines
        assert value(mb.IREF[mode]) == iref
        assert "iiref vdd iref {iref}" in lines
    # the same currents as the ota deck's modes
    with open(os.path.join(ROOT, "benches", "model", "ota.sp")) as fh:
        ota = logical_lines(fh.read())
    assert "alter iiref dc = 8u" in ota and "alter iiref dc = 4u" in ota


def state_a0():
    return {"20_0": 200.0, "20_1": 190.0, "10_0": 320.0, "10_1": 300.0}


def test_input_offsets_take_each_states_own_a0():
    # the follower's output offset is vos A0/(1 + A0): each state's input offsets are its
    # mode's output offsets times (1 + A0)/A0 with the state's A0 (in mV here)
    vods = {"20": [1e-3, -2e-3, 0.5e-3, 3e-3], "10": [2e-3, -1e-3, 0.0, 1.5e-3]}
    ota = {k: {"a0": a} for k, a in state_a0().items()}
    got = mb.input_offsets(vods, ota)
    for key, a0 in state_a0().items():
        vos = [1e3 * v * (1 + a0) / a0 for v in vods[key.split("_")[0]]]
        mean = sum(vos) / len(vos)
        sigma = math.sqrt(sum((v - mean) ** 2 for v in vos) / (len(vos) - 1))
        assert 1e3 * got[key]["vos_mean_v"] == pytest.approx(mean, rel=1e-12, abs=0)
        assert 1e3 * got[key]["vos_sigma_v"] == pytest.approx(sigma, rel=1e-12, abs=0)
        assert got[key]["samples"] == 4
    # the states' corrections differ: 20_1's is not 20_0's, 10_0's not 20_0's
    assert got["20_1"]["vos_sigma_v"] != got["20_0"]["vos_sigma_v"]
    with pytest.raises(mb.BenchError):
        mb.input_offsets({"20": vods["20"]}, ota)          # no 10 MHz dies


def wrdata(path, scale, *vecs):
    """A data file as ngspice's wrdata writes it: the scale before each vector."""
    cols = []
    for v in vecs:
        cols += [scale, v]
    np.savetxt(path, np.column_stack(cols), fmt="%.12e")


def synthetic_runs(folder):
    """The runs' logs and data files of a made-up stage with a known A0 in each state
    (state_a0), as the decks write them; (logs, offsets)."""
    f = np.logspace(3, 10, 351)
    for key, a0 in state_a0().items():
        a = a0 / ((1 + 1j * f / 2e6) * (1 + 1j * f / 250e6))
        y = 2j * np.pi * f * (0.4e-12 + 0.7e-12 / (1 + 1j * f / 2e6))
        yo = 3e-3 + 2j * np.pi * f * 2e-12
        wrdata(folder / ("ota_ac_%s.dat" % key), f, a.real, a.imag, y.real, y.imag,
               yo.real, yo.imag)
    t = np.arange(0, 35e-9, 20e-12)
    for mode in (20, 10):
        vn = 6e-9 * np.sqrt(1 + 1e6 / f)
        wrdata(folder / ("ota_noise_%d.dat" % mode), f, vn, 30 * vn)
        up = np.where(t < 10e-9, 0.6, np.minimum(0.6 + 140e6 * (t - 10e-9), 1.1))
        down = np.where(t < 10e-9, 0.6, np.maximum(0.6 - 90e6 * (t - 10e-9), 0.1))
        wrdata(folder / ("ota_slew_%d.dat" % mode), t, up, down)
    mp = {"r1": 4.2e3, "r2": 2.9e3, "r3": 26e3, "cc": 70e-12}
    lines = ["MP %s%s %.6g" % (k, side, v) for k, v in mp.items() for side in "pn"]
    for bits in ("00", "01", "10", "11"):
        for k, v in (("c1", 2e-12), ("c2", 0.17e-12), ("cg", 30e-15), ("co", 0.45e-12)):
            lines += ["MP %s%s_%s %.6g" % (k, side, bits, v) for side in "pn"]
    lines += ["MP csmp 1e-12", "MP done 1"]
    stage = ["SP cal_bit 0", "SP run_temp 27", "SP vn_in_uvrms 95.6",
             "SP fc_27c_cal0_hz 2.2e7", "SP fc_27c_cal1_hz 1.7e7"]
    logs = {"passives": "\n".join(lines) + "\n", "stage": "\n".join(stage) + "\n"}
    offsets = {"20": [1e-3, -2e-3, 0.5e-3, 3e-3], "10": [2e-3, -1e-3, 0.0, 1.5e-3]}
    return logs, offsets


def test_build_params_offsets_take_each_states_own_a0(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    logs, offsets = synthetic_runs(tmp_path)
    p = mb.build_params(str(tmp_path), "tt", logs, offsets)
    for key, a0 in state_a0().items():
        assert p["ota"][key]["a0"] == pytest.approx(a0, rel=1e-6, abs=0)
        vos = np.array(offsets[key.split("_")[0]]) * (1 + a0) / a0
        assert 1e3 * p["ota_offset"][key]["vos_sigma_v"] == pytest.approx(
            1e3 * np.std(vos, ddof=1), rel=1e-7, abs=0)
        assert 1e3 * p["ota_offset"][key]["vos_mean_v"] == pytest.approx(
            1e3 * np.mean(vos), rel=1e-7, abs=0)
    # the source model from the bench models, and a file that the model takes
    assert p["source"] == {"rs_ohm": 500.0, "csrc_f": 1e-12}
    mb.gm.check_params(p)


def test_spice_numbers():
    assert mb.spice_number("1p") == 1e-12
    assert mb.spice_number("20meg") == 20e6
    assert mb.spice_number("500") == 500.0
    with pytest.raises(mb.BenchError):
        mb.spice_number("5x0")


def test_bench_fails_without_its_settings(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env,
                       cwd=ROOT)
    assert r.returncode == 1
    assert "ERROR" in r.stdout and "SIGNOFF_DIR" in r.stdout
    # a header that is not there
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "none.spice"), SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2")
    r = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env,
                       cwd=ROOT)
    assert r.returncode == 1 and "ERROR" in r.stdout
