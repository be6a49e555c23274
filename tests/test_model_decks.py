"""The model bench's decks rebuild parts of the stage: benches/model/ota.sp the whole
stage with the OTA's gates renamed behind the break, benches/model/passives.sp the
stage's passive part (subcircuit pnet). Their instances must be those of
spice/giasdc.spice (cell, parameters and nets), else the model's parameters would come
from another circuit than the one the stage's .noise simulates."""
import os

from test_stab_top import differences, logical_lines, read, top_instances, TOP

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
OTA = os.path.join(ROOT, "benches", "model", "ota.sp")
PASSIVES = os.path.join(ROOT, "benches", "model", "passives.sp")
STAGE = os.path.join(ROOT, "benches", "model", "stage.sp")

# the ota deck's gates behind the break, and its ground
OTA_NETS = {"ogp": "vgp", "ogn": "vgn", "0": "vss"}
# the top level's instances that are not passive (the OTA, its bias, their wire loads)
ACTIVE = {"xota", "xbias", "xwcm", "xwbn", "xwbp"}


def test_ota_deck_is_the_stage():
    assert differences(read(TOP), read(OTA), OTA_NETS) == []


def test_ota_deck_comparison_sees_a_changed_net():
    text = read(OTA).replace("xcal xp xn vgp vgn outp outn", "xcal xp xn vgp vgn outn outp")
    assert differences(read(TOP), text, OTA_NETS) != []


def test_ota_deck_breaks_the_gates():
    pairs = set()
    for line in logical_lines(read(OTA)):
        w = line.split()
        if w[0].startswith("l") and len(w) >= 3:
            pairs.add((w[1], w[2]))
    assert {("vgp", "ogp"), ("vgn", "ogn")} <= pairs


def test_passives_pnet_is_the_stage_without_the_ota():
    top = {k: v for k, v in top_instances(read(TOP)).items() if k not in ACTIVE}
    assert top_instances(read(PASSIVES), "pnet") == top


def test_pnet_comparison_sees_a_changed_size():
    text = read(PASSIVES).replace("c2w=6.75u", "c2w=6.5u")
    top = {k: v for k, v in top_instances(read(TOP)).items() if k not in ACTIVE}
    assert top_instances(text, "pnet") != top


def test_stage_deck_uses_the_top_level_and_its_bench_models():
    lines = logical_lines(read(STAGE))
    assert ".include $root/spice/giasdc.spice" in lines
    assert ".include $root/benches/lib/stage.spice" in lines
    # the calibration rule of every bench (lib/calrule.ctl), not a copy of its own
    assert "calrule.ctl corner" in lines
    assert any(line.startswith("calrule.ctl choose") for line in lines)
