"""benches/symmetry.py: the largest difference between a wiring capacitance and its mirror."""
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "symmetry.py"

TWINS = """# test twins
vop von
o1n o1p
"""

# o1n-tail 2.0 against o1p-tail 1.9 fF (5 %), vop-dd 1.0 against von-dd 0.8 fF (20 %),
# o1n-vop 0.5 against o1p-von 0.5 fF (0 %), vop-von (its own mirror), tail-dd (both
# common), o1n-dd 0.2 fF alone (under 0.3 fF both ways), o1p-vss 0.4 fF with no mirror
NETLIST = """* test
.subckt other a b
C0 a b 9e-15
.ends
.subckt giasdc_ota vop von o1n o1p tail dd vss
X0 o1n tail vss vss sg13_lv_nmos w=1u l=1u
C1 o1n tail 2e-15
C2 o1p tail 1.9f
C3 vop dd 1.0e-15
C4 dd von 0.8e-15
C5 o1n vop 0.5e-15
C6 o1p von 0.5e-15
C7 vop von 3e-15
C8 tail dd 7e-15
C9 o1n dd 0.2e-15
.ends
"""


def run(tmp_path, netlist=NETLIST, twins=TWINS, args=None):
    net = tmp_path / "cells.spice"
    tw = tmp_path / "giasdc_ota.twins"
    if netlist is not None:
        net.write_text(netlist)
    if twins is not None:
        tw.write_text(twins)
    r = subprocess.run([sys.executable, str(BENCH), *(args or [str(net), str(tw)])],
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figs[name] = float(value)
    return r, figs


def test_known_answer(tmp_path):
    r, figs = run(tmp_path)
    assert r.returncode == 0, r.stdout
    # vop-dd 1.0 fF against von-dd 0.8 fF: 20 %
    assert figs["mirror_cap_err_pct"] == pytest.approx(20.0, abs=0.01)
    # o1n-tail, vop-dd, o1n-vop (o1n-dd is under 0.3 fF, vop-von and tail-dd are their own)
    assert figs["mirror_cap_pairs"] == 3
    assert "vop-dd" in r.stdout.splitlines()[2]


def test_difference_either_way(tmp_path):
    swapped = NETLIST.replace("C3 vop dd 1.0e-15", "C3 vop dd 0.8e-15").replace(
        "C4 dd von 0.8e-15", "C4 dd von 1.0e-15")
    r, figs = run(tmp_path, netlist=swapped)
    assert r.returncode == 0
    assert figs["mirror_cap_err_pct"] == pytest.approx(20.0, abs=0.01)


def test_missing_twin_counts_full(tmp_path):
    r, figs = run(tmp_path, netlist=NETLIST.replace(
        "C9 o1n dd 0.2e-15", "C9 o1n dd 0.2e-15\nC10 o1p vss 0.4e-15"))
    assert r.returncode == 0
    assert figs["mirror_cap_err_pct"] == pytest.approx(100.0, abs=0.01)
    assert figs["mirror_cap_pairs"] == 4


def test_pieces_of_a_net_add_up(tmp_path):
    # with resistance, vop's pieces vop__1, vop__label3xt2 count as vop: 0.6 + 0.4 = 1.0 fF
    split = NETLIST.replace("C3 vop dd 1.0e-15", "C3 vop__1 dd 0.6e-15\nC3b vop__label3xt2 dd 0.4e-15")
    r, figs = run(tmp_path, netlist=split)
    assert r.returncode == 0
    assert figs["mirror_cap_err_pct"] == pytest.approx(20.0, abs=0.01)


def test_symmetric_layout_gives_zero(tmp_path):
    even = NETLIST.replace("C2 o1p tail 1.9f", "C2 o1p tail 2f").replace(
        "C4 dd von 0.8e-15", "C4 dd von 1e-15")
    r, figs = run(tmp_path, netlist=even)
    assert r.returncode == 0
    assert figs["mirror_cap_err_pct"] == 0.0


@pytest.mark.parametrize("bad", [
    None,                                                   # no netlist
    "",                                                     # empty
    NETLIST.replace("C3 vop dd 1.0e-15", "C3 vop dd one"),  # garbled value
    NETLIST.replace("C3 vop dd 1.0e-15", "C3 vop dd"),      # cut short
    NETLIST.replace("giasdc_ota", "someother"),             # no subcircuit of the cell
    NETLIST.replace("C", "* C"),                            # no capacitor
])
def test_bad_netlist_fails(tmp_path, bad):
    r, figs = run(tmp_path, netlist=bad)
    assert r.returncode == 1
    assert "ERROR" in r.stdout
    assert "mirror_cap_err_pct" not in figs


@pytest.mark.parametrize("bad", [
    None,                          # no twin file
    "# nothing\n",                 # no pair
    "vop von\no1n\n",              # a line of one net
    "vop von\nvop o1p\n",          # a net in two pairs
    "vop von\nzp zn\n",            # twins that the netlist does not hold
])
def test_bad_twins_fail(tmp_path, bad):
    r, figs = run(tmp_path, twins=bad)
    assert r.returncode == 1
    assert "ERROR" in r.stdout


def test_no_netlist_given_fails(tmp_path):
    r = subprocess.run([sys.executable, str(BENCH)], capture_output=True, text=True,
                       env={"PATH": "/usr/bin:/bin"})
    assert r.returncode == 1
    assert "ERROR" in r.stdout
