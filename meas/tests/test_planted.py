import glob
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
SLIPS = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "slip_*.patch")))


def copy_tests(folder, slip=None):
    for part in ("meas", "tests"):
        shutil.copytree(os.path.join(ROOT, part), folder / part,
                        ignore=shutil.ignore_patterns("__pycache__"))
    if slip is not None:
        with open(slip) as handle:
            applied = subprocess.run(["patch", "-p1", "--batch", "--silent"], cwd=folder,
                                     stdin=handle, capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
    # a slip needs one failing test, so its run stops there
    stop = [] if slip is None else ["-x"]
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *stop,
         "--ignore", str(folder / "meas" / "tests" / "test_planted.py"), str(folder / "meas" / "tests")],
        cwd=folder, capture_output=True, text=True)


def test_slips_are_present():
    assert len(SLIPS) >= 3


def test_clean_copy_passes(tmp_path):
    result = copy_tests(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


@pytest.mark.parametrize("slip", SLIPS, ids=os.path.basename)
def test_tests_fail_on_planted_slip(tmp_path, slip):
    result = copy_tests(tmp_path, slip)
    # pytest exits 1 when tests fail; a collection error or crash is no catch
    assert result.returncode == 1, result.stdout[-2000:] + result.stderr[-2000:]
    assert " failed" in result.stdout
