"""Planted slips in the model (tests/model_slips/*.patch, each a deliberate test bug) must
make the model's known-answer tests fail. Each patch is applied with `patch` to a copy of
model/ in a temporary folder, beside copies of tests/test_model.py and
tests/test_model_extract.py (which import the model from the folder above their own), and
pytest runs those copies in a subprocess. A slip is caught when pytest reports failed
tests (exit status 1, not an error) and every test that its header names on a
"caught by:" line is among them. A patch that doesn't apply cleanly fails its test. The
unpatched copy must pass, so that a failure comes from the slip and not from the copy.
A slip that no test catches stays in MISSES, as an xfail with its reason."""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SLIPS = os.path.join(ROOT, "tests", "model_slips")
# the known-answer tests that run against the copy
TESTS = ("test_model.py", "test_model_extract.py")
# the slips that the design review listed; each must have its patch
EXPECTED = {
    "ota_noise_quarter", "r3_noise_current_double", "input_capacitance_fit_double",
    "folded_noise_half", "fold_band_cut", "snr_without_half", "hd3_amplitude_double",
    "slew_rates_swapped", "ota_noise_c2_sign",
}
# listed misses: slip -> why no known-answer test catches it (none at present)
MISSES = {}


def slip_names():
    return sorted(n[:-len(".patch")] for n in os.listdir(SLIPS) if n.endswith(".patch"))


def read_slip(name):
    """(header lines before the diff, the tests named on 'caught by:' lines, the files the
    diff changes)."""
    with open(os.path.join(SLIPS, name + ".patch")) as fh:
        lines = fh.read().split("\n")
    k = next((i for i, line in enumerate(lines) if line.startswith("--- ")), None)
    if k is None:
        raise ValueError("%s.patch has no unified diff" % name)
    head = lines[:k]
    caught = [line.split(":", 1)[1].strip() for line in head if line.startswith("caught by:")]
    files = [line[4:].split("\t")[0].strip() for line in lines if line.startswith("+++ ")]
    return head, caught, files


def copy_tree(dst):
    """model/ and the known-answer tests, copied into dst (no caches)."""
    shutil.copytree(os.path.join(ROOT, "model"), os.path.join(dst, "model"),
                    ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    os.mkdir(os.path.join(dst, "tests"))
    for name in TESTS:
        shutil.copy(os.path.join(ROOT, "tests", name), os.path.join(dst, "tests", name))


def apply_patch(dst, path):
    """Apply a patch file to the copy in dst: (exit status, output). No fuzz, no reversed
    patches, no backup files."""
    r = subprocess.run(["patch", "-p1", "-F0", "--forward", "--no-backup-if-mismatch",
                        "-d", str(dst), "-i", str(path)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return r.returncode, r.stdout + r.stderr


def run_tests(dst):
    """pytest on the copied tests in dst: (exit status, failed test ids, output)."""
    env = {k: v for k, v in os.environ.items() if k not in ("PYTHONPATH", "PYTEST_ADDOPTS")}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    r = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider",
                        *("tests/" + n for n in TESTS)],
                       cwd=str(dst), capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL, timeout=600)
    failed = re.findall(r"^FAILED (\S+)", r.stdout, re.M)
    return r.returncode, failed, r.stdout + r.stderr


def test_every_listed_slip_has_its_patch():
    assert set(slip_names()) == EXPECTED
    assert set(MISSES) <= EXPECTED


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_slip_patch_says_what_it_is(name):
    head, caught, files = read_slip(name)
    assert head and head[0].startswith("deliberate test bug"), name
    assert files and all(f.startswith("b/model/") for f in files), files
    # each names the tests that catch it, or is a listed miss
    assert caught or name in MISSES
    for test_id in caught:
        assert test_id.split("::")[0] in ("tests/" + n for n in TESTS), test_id


def test_unpatched_copy_passes(tmp_path):
    copy_tree(tmp_path)
    rc, failed, out = run_tests(tmp_path)
    assert rc == 0 and failed == [], out[-3000:]


def test_a_patch_that_does_not_apply_is_refused(tmp_path):
    copy_tree(tmp_path)
    with open(os.path.join(SLIPS, "snr_without_half.patch")) as fh:
        text = fh.read()
    # a context line that the model doesn't have (as after the model changed under it)
    old = "\n     var, _ = sampled_noise(p, mode, cal)\n"
    assert text.count(old) == 1
    bad = tmp_path / "bad.patch"
    bad.write_text(text.replace(old, "\n     var, _ = sampled_noise(p, 10, cal)\n"))
    rc, out = apply_patch(tmp_path, bad)
    assert rc != 0, out


def slip_params():
    out = []
    for name in sorted(EXPECTED):
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[name])] if name in MISSES else []
        out.append(pytest.param(name, marks=marks, id=name))
    return out


@pytest.mark.parametrize("name", slip_params())
def test_slip_is_caught(tmp_path, name):
    _, caught, _ = read_slip(name)
    copy_tree(tmp_path)
    rc, out = apply_patch(tmp_path, os.path.join(SLIPS, name + ".patch"))
    assert rc == 0, "the slip %s does not apply:\n%s" % (name, out)
    rc, failed, out = run_tests(tmp_path)
    # exit status 1: tests ran and some failed (2 and up: interrupted, an error, no tests)
    assert rc == 1, "pytest exit status %d under %s:\n%s" % (rc, name, out[-3000:])
    assert failed, out[-3000:]
    for test_id in caught:
        assert any(f == test_id or f.startswith(test_id + "[") for f in failed), \
            "%s did not fail under %s (failed: %s)" % (test_id, name, failed)
