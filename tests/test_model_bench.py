"""The model bench's own code (benches/model_bench.py): the mismatch header it makes from
signoff's, the lines it reads from its decks' logs, the source model it reads from the
bench models, and its exit status when it can't run."""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPT = os.path.join(ROOT, "benches", "model_bench.py")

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
