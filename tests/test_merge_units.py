"""layout/merge_units.py: parallel units merged into m with their junctions kept."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_units", ROOT / "layout" / "merge_units.py")
merge_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_units)

NETLIST = """* test
.subckt cell a b c vdd vss
X0 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u pre_layout=0
X1 c b a vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=1u pre_layout=0
X2 a b c vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X3 vdd vdd vdd vdd sg13_lv_pmos ad=5p pd=9u as=100p ps=1m w=4u l=1u pre_layout=0
X4 vss b vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X5 a c vss rppd l=10u w=1u
C0 a b 1e-15
.ends
"""


def lines_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(fields):
    return dict(item.split("=", 1) for item in fields if "=" in item)


def test_units_in_parallel_become_one_with_m():
    out = lines_of(merge_units.merge(NETLIST))
    pair = [f for f in out if f[5] == "sg13_lv_nmos" and params(f)["l"] == "1u" and f[2] == "b"
            and {f[1], f[3]} == {"a", "c"}]
    assert len(pair) == 1
    p = params(pair[0])
    assert p["m"] == "2"
    # a carries 1p (X0's drain) + 1p (X1's source); c carries 2p + 3p; means per unit
    area = {pair[0][1]: float(p["ad"]), pair[0][3]: float(p["as"])}
    perim = {pair[0][1]: float(p["pd"]), pair[0][3]: float(p["ps"])}
    assert area["a"] == pytest.approx(1e-12)
    assert area["c"] == pytest.approx(2.5e-12)
    assert perim["a"] == pytest.approx(4e-6)
    assert perim["c"] == pytest.approx(7e-6)


def test_other_length_and_gate_dummy_kept_rail_dummy_dropped():
    out = lines_of(merge_units.merge(NETLIST))
    names = [f[0] for f in out]
    assert "X2" in names          # l = 0.5u is not in parallel with the 1u pair
    assert "X4" in names          # its gate is b: it loads b
    assert "X3" not in names      # all four terminals on vdd
    assert "X5" in names          # resistors pass unchanged
    assert "C0 a b 1e-15" in merge_units.merge(NETLIST)


def test_unread_parameter_fails():
    bad = NETLIST.replace("pre_layout=0\nX1", "pre_layout\nX1")
    with pytest.raises(ValueError):
        merge_units.merge(bad)


def test_existing_m_fails():
    bad = NETLIST.replace("w=2u l=0.5u pre_layout=0", "w=2u l=0.5u pre_layout=0 m=3")
    with pytest.raises(ValueError):
        merge_units.merge(bad)
