"""The decks pass the project's path to ngspice, which lowercases a deck's lines: a
`set sourcepath = ( $ROOT/benches/lib )` names a folder that does not exist when the
project lies under a path with capital letters, and every bench that calls
lib/opstate.ctl or lib/calrule.ctl then stops ("no such command"). `setcs` keeps the case.

Each deck's own sourcepath line is run by ngspice with $ROOT set to a copy of benches/lib
under a path with capitals (as signoff writes the project's root into the deck), followed
by a call of a script in that folder."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK_DIRS = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "benches", "model")]


def decks():
    out = []
    for d in DECK_DIRS:
        for name in sorted(os.listdir(d)):
            if name.endswith(".sp"):
                out.append(os.path.join(d, name))
    return out


def sourcepath_lines(text):
    """The deck's lines that set ngspice's sourcepath (comments left out)."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*(set|setcs)\s+sourcepath\b", line, re.IGNORECASE)]


def run_deck_line(line, tmp_path):
    """Run LINE with $ROOT under a path with capitals, then call a script found through it."""
    root = tmp_path / "Work" / "Giasdc"
    lib = root / "benches" / "lib"
    shutil.copytree(os.path.join(ROOT, "benches", "lib"), lib)
    (lib / "pathprobe.ctl").write_text("*ng_script\n.control\necho PATHPROBE_REACHED\n.endc\n")
    deck = tmp_path / "probe.sp"
    deck.write_text("* path probe\n.control\n%s\npathprobe.ctl\nquit 0\n.endc\n.end\n"
                    % line.replace("$ROOT", str(root)))
    res = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         timeout=60, cwd=str(tmp_path))
    return res.stdout + res.stderr


DECKS_WITH_PATH = [p for p in decks() if sourcepath_lines(open(p).read())]


def test_some_decks_set_a_sourcepath():
    # the benches that call lib/opstate.ctl and lib/calrule.ctl (ac, stab, sfdr, ...)
    assert len(DECKS_WITH_PATH) >= 10


@pytest.mark.parametrize("deck", DECKS_WITH_PATH, ids=os.path.basename)
def test_deck_reaches_its_scripts_under_capitals(deck, tmp_path):
    lines = sourcepath_lines(open(deck).read())
    assert len(lines) == 1, "one sourcepath line a deck"
    out = run_deck_line(lines[0], tmp_path)
    assert "PATHPROBE_REACHED" in out, out[-2000:]


def test_the_old_line_fails_under_capitals(tmp_path):
    # the probe can fail: the lowercased `set` form does not reach the script
    out = run_deck_line("set sourcepath = ( $ROOT/benches/lib )", tmp_path)
    assert "PATHPROBE_REACHED" not in out
