"""Shared by the tests of the post scripts (benches/post/): the scripts' paths, writing a
data file as ngspice's wrdata does, and running a script for its printed figures."""
import os
import subprocess
import sys

import numpy as np

POST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post")


def script(name):
    """Path of a post script, e.g. script("fft.py")."""
    return os.path.join(POST, name)


def write_columns(path, *cols, header=None):
    """A data file of the columns (t v t v ... or t v v ...), one row a time point, with
    an optional first line of vector names."""
    np.savetxt(path, np.column_stack(cols), fmt="%.10e", header=header or "", comments="")


def run(path_of_script, *args):
    """Run a post script; return its exit status, its figures {name: float, or the
    printed word where it is no number} and its stderr."""
    r = subprocess.run([sys.executable, path_of_script, *map(str, args)],
                       capture_output=True, text=True)
    vals = {}
    for line in r.stdout.splitlines():
        name, value = line.split(" = ")
        try:
            vals[name] = float(value)
        except ValueError:
            vals[name] = value
    return r.returncode, vals, r.stderr


def spoiled(good):
    """Three bad data files made beside a good one (a pathlib path): one that is missing,
    one with a line that is no row of numbers and one with a NaN, halfway down."""
    lines = good.read_text().splitlines()
    k = len(lines) // 2
    garbled, nan = good.with_name("garbled.dat"), good.with_name("nan.dat")
    garbled.write_text("\n".join(lines[:k] + [lines[k] + " garbage"] + lines[k + 1:]) + "\n")
    words = lines[k].split()
    nan.write_text("\n".join(lines[:k] + [" ".join(words[:1] + ["nan"] + words[2:])]
                             + lines[k + 1:]) + "\n")
    return [good.with_name("missing.dat"), garbled, nan]
