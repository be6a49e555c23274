"""The stab bench rebuilds the stage from its leaves: its instances must be those of
spice/giasdc.spice (cell, parameters and nets), apart from the nets that its loop
probes and its L/C breaks cut, which are renamed back before the comparison; each cut
must be made by its element (a 0 V source for a probe, an inductor for a break)."""
import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOP = os.path.join(ROOT, "spice", "giasdc.spice")
STAB = os.path.join(ROOT, "benches", "stab.sp")

# nets of benches/stab.sp that a probe or a break cuts -> the net of the top level
PROBE_NETS = {"oap": "outp", "oan": "outn", "cmo": "cmfb", "cmp": "cmfb", "cmi": "cmfb",
              "ogp": "vgp", "ogn": "vgn", "0": "vss"}
# the 0 V probe sources that must cut them (driver side, load side)
PROBES = [("oap", "outp"), ("oan", "outn"), ("cmo", "cmp")]
# the inductors of the L/C breaks (DR-3) that must cut them
BREAKS = [("vgp", "ogp"), ("vgn", "ogn"), ("cmp", "cmi")]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def value(text):
    """A SPICE number as a float (37.4u -> 3.74e-05, to 12 digits), anything else as its text."""
    m = NUMBER.match(text)
    if not m:
        return text
    return float("%.12g" % (float(m.group(1)) * SCALE.get(m.group(2), 1.0)))


def logical_lines(text):
    """Lines of a SPICE text, lower case, comments dropped, '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise ValueError("continuation line with nothing before it: %r" % raw)
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse_instance(line):
    """(name, cell, nets, params) of an X line."""
    words = line.replace(" = ", "=").split()
    pos = [w for w in words if "=" not in w]
    params = {}
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            if not k or not v:
                raise ValueError("garbled parameter %r in %r" % (w, line))
            params[k] = value(v)
    if len(pos) < 3:
        raise ValueError("instance line without nets and cell: %r" % line)
    return pos[0], pos[-1], tuple(pos[1:-1]), params


def top_instances(text, name="giasdc"):
    """{name: (cell, nets, params)} of the X lines inside '.subckt NAME'."""
    body, inside, found = [], False, False
    for line in logical_lines(text):
        w = line.split()
        if w[0] == ".subckt" and len(w) > 1 and w[1] == name:
            inside, found = True, True
        elif inside and w[0] == ".ends":
            inside = False
        elif inside:
            body.append(line)
    if not found:
        raise ValueError("no .subckt %s" % name)
    if inside:
        raise ValueError(".subckt %s has no .ends" % name)
    inst = {}
    for line in body:
        if line.startswith("x"):
            n, cell, nets, params = parse_instance(line)
            if n in inst:
                raise ValueError("instance %s twice" % n)
            inst[n] = (cell, nets, params)
    if not inst:
        raise ValueError(".subckt %s has no instances" % name)
    return inst


def deck_instances(text, cells, rename):
    """{name: (cell, nets renamed, params)} of the deck's top-level X lines of the given cells."""
    inst, depth = {}, 0
    for line in logical_lines(text):
        w = line.split()
        if w[0] == ".subckt":
            depth += 1
        elif w[0] == ".ends":
            depth -= 1
        elif depth == 0 and line.startswith("x"):
            n, cell, nets, params = parse_instance(line)
            if cell not in cells:
                continue
            if n in inst:
                raise ValueError("instance %s twice" % n)
            inst[n] = (cell, tuple(rename.get(x, x) for x in nets), params)
    return inst


def differences(top_text, deck_text, rename=PROBE_NETS):
    """Readable list of the differences between the top level's instances and the deck's."""
    top = top_instances(top_text)
    cells = {c for c, _, _ in top.values()}
    deck = deck_instances(deck_text, cells, rename)
    out = []
    for n in sorted(set(top) | set(deck)):
        if n not in deck:
            out.append("%s missing in the deck" % n)
        elif n not in top:
            out.append("%s only in the deck" % n)
        elif top[n] != deck[n]:
            out.append("%s: top %s, deck %s" % (n, top[n], deck[n]))
    return out


def missing_probes(deck_text, probes=PROBES, kind="v"):
    """Pairs (driver, load) without an element of the kind (v: a 0 V source of a probe,
    l: the inductor of a break) from the first to the second in the deck."""
    found = set()
    for line in logical_lines(deck_text):
        w = line.split()
        if w[0].startswith(kind) and len(w) >= 3:
            found.add((w[1], w[2]))
    return [p for p in probes if p not in found]


def read(path):
    with open(path) as f:
        return f.read()


# --- the project's files ---------------------------------------------------

def test_stab_matches_top_level():
    assert differences(read(TOP), read(STAB)) == []


def test_stab_probes_cut_the_renamed_nets():
    assert missing_probes(read(STAB)) == []


def test_stab_breaks_cut_the_renamed_nets():
    assert missing_probes(read(STAB), BREAKS, "l") == []


# --- the comparison on small known cases -----------------------------------

TOP_CASE = """* case
.subckt giasdc inp inn outp outn vocm iref bw10 cal vdd vss
xota vgp vgn outp outn vocm cmfb cmfb ibn ibp vdd vss giasdc_ota
xmode xp xn vgp vgn outp outn vocm bw10 vdd vss giasdc_bank c1w=37.4u
+ c2w=10.9u
xwop outp vss cparasitic c=30f
.ends
"""
DECK_CASE = """* deck
.subckt helper a b
xwop a b cparasitic c=1f
.ends
xota ogp ogn oap oan vocm cmo cmi ibn ibp vdd vss giasdc_ota
xmode xp xn vgp vgn outp outn vocm bw10 vdd vss giasdc_bank c1w=37.4e-6 c2w=10.9u ; a comment
xwop outp vss cparasitic c=30f
xsp outp csp vcm trk rst trkb rstb vdd vss bench_sampler
vdmp oap outp dc 0
vdmn oan outn dc 0
vcmi cmo cmp dc 0
lbgp vgp ogp 1e-15
lbgn vgn ogn 1e-15
lbcm cmp cmi 1e-15
"""


def test_case_equal_after_renaming():
    assert differences(TOP_CASE, DECK_CASE) == []
    assert missing_probes(DECK_CASE) == []
    assert missing_probes(DECK_CASE, BREAKS, "l") == []


def test_case_without_renaming_differs():
    d = differences(TOP_CASE, DECK_CASE, rename={})
    assert len(d) == 1 and d[0].startswith("xota")


@pytest.mark.parametrize("old,new,who", [
    ("c1w=37.4e-6", "c1w=37.5e-6", "xmode"),          # a bank size
    ("c=30f", "c=3f", "xwop"),                         # a wire load
    ("outn vocm bw10", "outn vocm cal", "xmode"),      # a net
    ("cmo cmi ibn", "cmo cmi ibp", "xota"),            # a net of the core
    ("giasdc_bank c1w", "giasdc_bnk c1w", "xmode"),    # the cell (leaves the deck's set)
])
def test_case_one_change_is_caught(old, new, who):
    assert old in DECK_CASE
    d = differences(TOP_CASE, DECK_CASE.replace(old, new))
    assert d and all(x.startswith(who) for x in d)


def test_case_changed_top_is_caught():
    d = differences(TOP_CASE.replace("c2w=10.9u", "c2w=21.8u"), DECK_CASE)
    assert len(d) == 1 and d[0].startswith("xmode")


def test_case_missing_and_extra_instances():
    d = differences(TOP_CASE, DECK_CASE.replace("xwop outp vss cparasitic c=30f\nxsp", "xsp"))
    assert d == ["xwop missing in the deck"]
    d = differences(TOP_CASE, DECK_CASE + "xwon outn vss cparasitic c=30f\n")
    assert d == ["xwon only in the deck"]


def test_case_missing_probe():
    assert missing_probes(DECK_CASE.replace("vcmi cmo cmp", "vcmi cmo cmx")) == [("cmo", "cmp")]


def test_case_missing_break():
    d = DECK_CASE.replace("lbcm cmp cmi", "lbcm cmp cmx")
    assert missing_probes(d, BREAKS, "l") == [("cmp", "cmi")]
    # a probe source is no break
    assert missing_probes(d.replace("lbgp vgp", "vbgp vgp"), BREAKS, "l") == [("vgp", "ogp"), ("cmp", "cmi")]


@pytest.mark.parametrize("bad", [
    "",                                                   # empty
    "* nothing\nxota a b giasdc_ota\n",                   # no .subckt giasdc
    TOP_CASE.replace(".ends\n", ""),                      # no .ends
    "+ c=1\n" + TOP_CASE,                                 # dangling continuation
    TOP_CASE.replace("c=30f", "c="),                      # garbled parameter
    ".subckt giasdc a b\nr1 a b 1k\n.ends\n",             # no instances
])
def test_garbled_top_fails(bad):
    with pytest.raises(ValueError):
        differences(bad, DECK_CASE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(str(tmp_path / "no_such.spice"))


def test_numbers():
    assert value("37.4u") == pytest.approx(37.4e-6)
    assert value("30f") == pytest.approx(30e-15)
    assert value("20meg") == pytest.approx(20e6)
    assert value("1") == 1.0
    assert value("{vdd}") == "{vdd}"
