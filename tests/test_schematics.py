"""The xschem schematics of the core and its bias netlist to the intended circuit: every device
line (name, nets, model, parameters) and the port order, up to the order of the lines. The
resistors' displayed value (value=, shown as R= by the kit's symbols, not netlisted) follows
the kit symbols' own formula, so that a changed w or l can't leave a stale R= on the sheet.
Both sheets are written by tools/schgen/ (gen_ota.py, gen_bias.py)."""
import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

OTA_PORTS = "vip vin vop von vocm cmfb_o cmfb_i ibn vdd vss"
OTA = [
    "XMBN ibn ibn vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2",
    "XRBF ibn ibf vss rhigh w=0.5u l=150u m=1 b=0",
    "XCBF ibf vss cap_cmim w=42u l=42u m=1",
    "XMT tail ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=12",
    "XM1 o1n vip tail vss sg13_lv_nmos w=80u l=2u ng=4 m=1",
    "XM2 o1p vin tail vss sg13_lv_nmos w=80u l=2u ng=4 m=1",
    "XM3 o1n vcm1 vdd vdd sg13_lv_pmos w=56u l=0.7u ng=8 m=1",
    "XM4 o1p vcm1 vdd vdd sg13_lv_pmos w=56u l=0.7u ng=8 m=1",
    "XRA1 o1n vcm1 vss rhigh w=0.5u l=300u m=1 b=0",
    "XRA2 o1p vcm1 vss rhigh w=0.5u l=300u m=1 b=0",
    "XCA1 o1n vcm1 cap_cmim w=12u l=12u m=1",
    "XCA2 o1p vcm1 cap_cmim w=12u l=12u m=1",
    "XMK1 o1n ibf vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1",
    "XMK2 o1p ibf vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1",
    "XMXP o1n o1p vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1",
    "XMXN o1p o1n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=1",
    "XM6P vop o1n vdd vdd sg13_lv_pmos w=142.8u l=0.35u ng=34 m=1",
    "XM6N von o1p vdd vdd sg13_lv_pmos w=142.8u l=0.35u ng=34 m=1",
    "XM7P vop nbf vss vss sg13_lv_nmos w=200u l=2u ng=40 m=1",
    "XM7N von nbf vss vss sg13_lv_nmos w=200u l=2u ng=40 m=1",
    "XRZP o1n zp vss rppd w=1u l=3u m=1 b=0",
    "XCCP zp vop cap_cmim w=14u l=14u m=1",
    "XRZN o1p zn vss rppd w=1u l=3u m=1 b=0",
    "XCCN zn von cap_cmim w=14u l=14u m=1",
    "XM5 nbf vcm1 vdd vdd sg13_lv_pmos w=42u l=0.35u ng=10 m=1",
    "XM8 nbf nbf vss vss sg13_lv_nmos w=65u l=2u ng=13 m=1",
    "XMF1 pf ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=1",
    "XMF2 pf pf vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2",
    "XMF3 nbf pf vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2",
    "XM6CP vop cmfb_i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=6",
    "XM6CN von cmfb_i vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=6",
    "XRCP vop vcms vss rhigh w=0.5u l=150u m=1 b=0",
    "XRCN von vcms vss rhigh w=0.5u l=150u m=1 b=0",
    "XCCMP vop vcms cap_cmim w=20u l=20u m=1",
    "XCCMN von vcms cap_cmim w=20u l=20u m=1",
    "XM13A sa ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=4",
    "XM13B sb ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=4",
    "XRDG sa sb vss rppd w=2u l=2u m=1 b=0",
    "XM11 dd vcms sa vss sg13_lv_nmos w=20u l=1u ng=8 m=1",
    "XM12 cmfb_o vocm sb vss sg13_lv_nmos w=20u l=1u ng=8 m=1",
    "XM14 cmfb_o cmfb_o vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1",
    "XM15 dd dd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=2",
    "XRLP vcms vcmsl vss rhigh w=0.5u l=150u m=1 b=0",
    "XRLR vocm vocml vss rhigh w=0.5u l=150u m=1 b=0",
    "XCLP vcmsl vocml cap_cmim w=35.4u l=35.4u m=1",
    "XM23 sc ibf vss vss sg13_lv_nmos w=8u l=1u ng=1 m=2",
    "XM21 so vcmsl sc vss sg13_lv_nmos w=20u l=1u ng=8 m=1",
    "XM22 sd vocml sc vss sg13_lv_nmos w=20u l=1u ng=8 m=1",
    "XM25 sd sd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1",
    "XM24 so sd vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1",
    "XM26 cmfb_o so vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=4",
]
BIAS_PORTS = "iref ibn vdd vss"
BIAS = [
    "XM0 iref iref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1",
    "XM2 pd iref vss vss sg13_lv_nmos w=2u l=1u ng=1 m=2",
    "XM3 pd pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2",
    "XM4 ibn pd vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=2",
]


def netlist(cell, outdir):
    r = subprocess.run(["sh", os.path.join(ROOT, "tools", "netlist.sh"), cell, str(outdir)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    with open(os.path.join(outdir, cell + ".spice")) as f:
        return f.read().splitlines()


@pytest.mark.parametrize("cell, ports, devices", [("giasdc_ota", OTA_PORTS, OTA),
                                                   ("giasdc_bias", BIAS_PORTS, BIAS)])
def test_netlist_matches(cell, ports, devices, tmp_path):
    lines = netlist(cell, tmp_path)
    sub = [l for l in lines if l.startswith("**.subckt ")]
    assert sub == ["**.subckt %s %s" % (cell, ports)]
    got = sorted(" ".join(l.split()) for l in lines if l.startswith("X"))
    assert got == sorted(devices)


def kit_r(model, w, l):
    """R of the kit's rppd / rhigh symbol formula at b = 0, m = 1"""
    if model == "rppd":
        return 70.0e-6 / w + 260.0 * l / (w + 6.0e-9)
    return 1.6e-4 / w + 1360.0 * l / (w - 0.04e-6)


def si(text):
    m = re.fullmatch(r"([0-9.]+)([kMu]?)", text)
    assert m, text
    return float(m.group(1)) * {"": 1, "k": 1e3, "M": 1e6, "u": 1e-6}[m.group(2)]


def test_resistor_values_shown():
    with open(os.path.join(ROOT, "xschem", "giasdc_ota.sch")) as f:
        text = f.read()
    found = re.findall(r"^C \{sg13g2_pr/(rppd|rhigh)\.sym\} [^{]*\{([^}]*)\}", text, re.M)
    assert len(found) == 10   # RBF RA1 RA2 RZP RZN RCP RCN RDG RLP RLR
    for sym, attrs in found:
        a = dict(kv.split("=", 1) for kv in attrs.split())
        assert a["b"] == "0" and a["m"] == "1", a
        r = kit_r(sym, si(a["w"]), si(a["l"]))
        assert si(a["value"]) == pytest.approx(r, rel=5e-3), a
