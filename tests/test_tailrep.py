"""The replica of the input pair's tail MT, which lib/opstate.ctl reads for the tail's
saturation voltage (design review R3-1), has MT's device, size and bias nets: in
benches/lib/stage.spice and benches/lib/tailrep.spice (OTA at xdut.xota) and
benches/lib/tailrep_top.spice (at xota), against
MT's instance in xschem/giasdc_ota.sch."""
import os
import re

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def read(rel):
    with open(os.path.join(ROOT, rel)) as f:
        return f.read()


def params(text):
    return dict(re.findall(r"\b(w|l|ng|m)=(\S+?)(?=[\s}]|$)", text))


def mt_in_schematic(sch):
    m = re.search(r"\{sg13g2_pr/(sg13_lv_nmos)\.sym\}[^{]*\{name=MT\b([^}]*)\}", sch)
    assert m, "no instance MT in xschem/giasdc_ota.sch"
    return m.group(1), params(m.group(2))


def replica(deck):
    lines = [ln for ln in deck.splitlines() if ln.lower().startswith("xopsrep ")]
    assert len(lines) == 1, "one replica xopsrep expected"
    f = lines[0].split()
    return f[1:5], f[5], params(" ".join(f[6:]))


def sources(deck):
    return {ln.split()[0].lower(): ln.split()[1:] for ln in deck.splitlines()
            if ln.lower().startswith(("eopsrg ", "eopsrd "))}


def check(rel, path):
    model, size = mt_in_schematic(read("xschem/giasdc_ota.sch"))
    deck = read(rel)
    nets, rmodel, rsize = replica(deck)
    assert rmodel == model
    assert rsize == size
    assert nets == ["opsrd", "opsrg", "0", "0"]
    src = sources(deck)
    assert src["eopsrg"] == ["opsrg", "0", path + ".ibf", "0", "1"]
    assert src["eopsrd"] == ["opsrd", "0", path + ".tail", "0", "1"]


def test_stage_replica_is_mt():
    check("benches/lib/stage.spice", "xdut.xota")


def test_offset_replica_is_mt():
    check("benches/lib/tailrep.spice", "xdut.xota")


def test_top_replica_is_mt():
    check("benches/lib/tailrep_top.spice", "xota")


def test_a_changed_size_is_caught():
    deck = read("benches/lib/stage.spice").replace("m=12", "m=11")
    _, _, rsize = replica(deck)
    _, size = mt_in_schematic(read("xschem/giasdc_ota.sch"))
    assert rsize != size
