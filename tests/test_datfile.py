"""Tests of benches/post/datfile.py, the data-file reader and options of the post scripts."""
import sys

import numpy as np
import pytest

from helpers import POST, write_columns

sys.path.insert(0, POST)
import datfile  # noqa: E402


def test_known_file(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    a, b = np.array([0.1, 0.2, 0.3, 0.4]), np.array([-1.0, -2.0, -3.0, -4.0])
    p = tmp_path / "x.dat"
    write_columns(p, t, a, t, b)                       # ngspice wrdata: t v t v
    tr, vecs = datfile.read_wrdata(str(p))
    assert np.array_equal(tr, t) and len(vecs) == 2
    assert np.array_equal(vecs[0], a) and np.array_equal(vecs[1], b)
    write_columns(p, t, a, b, header="time v(a) v(b)")  # one time column, names
    tr, vecs = datfile.read_wrdata(str(p))
    assert np.array_equal(tr, t) and [list(v) for v in vecs] == [list(a), list(b)]


def test_pick_reads_between_points():
    t = np.linspace(0, 100e-9, 101)
    tk, y = datfile.pick(t, 2 * t, 25e-9, 14.275e-9, 20e-9)
    assert np.allclose(tk, [39.275e-9, 64.275e-9, 89.275e-9])
    assert np.allclose(y, 2 * tk)


def test_missing_file(tmp_path):
    with pytest.raises(datfile.DatError, match="no such file"):
        datfile.read_wrdata(str(tmp_path / "none.dat"))


@pytest.mark.parametrize("content", [
    "",                                          # empty
    "0 0.1\n",                                   # one row
    "0 0.1 0 0.2\n1e-9 abc 1e-9 0.2\n",          # a word that is no number
    "0 0.1 0 0.2\n1e-9 0.1 1e-9\n",              # rows of unequal length
    "0 0.1\n1e-9 nan\n",                         # NaN
    "0 0.1\n2e-9 0.2\n1e-9 0.3\n",               # time goes backwards
    "time v(a)\nt2 v(b)\n0 0.1\n1e-9 0.2\n",     # a second header line
])
def test_garbled_file_fails(tmp_path, content):
    p = tmp_path / "bad.dat"
    p.write_text(content)
    with pytest.raises(datfile.DatError):
        datfile.read_wrdata(str(p))


def test_load_exits_with_the_message(tmp_path, capsys):
    with pytest.raises(SystemExit) as e:
        datfile.load(str(tmp_path / "none.dat"))
    assert e.value.code == 1 and "no such file" in capsys.readouterr().err


def test_parser_options(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    a = datfile.parser("x\nmore", "f.dat", freq=2e6, track_end=True, start=True).parse_args([])
    assert a.file == "/run/f.dat" and a.freq == 2e6 and a.period == 25e-9
    assert a.read == 14.275e-9 and a.track_end == 6.25e-9 and a.start == 0
    a = datfile.parser("x", read=False).parse_args(["--period", "1e-9"])
    assert a.period == 1e-9 and not hasattr(a, "file") and not hasattr(a, "read")
