"""Planted faults apply to the tree."""
import glob
import os
import shutil
import subprocess

import pytest

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_faults():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("path", PATCHES, ids=os.path.basename)
def test_fault_applies_and_says_so(path):
    # A fault whose context drifted from the sources would leave the sign-off's fault run red.
    text = open(path).read()
    assert "deliberate test bug" in text.splitlines()[0]
    assert shutil.which("patch"), "the patch command is missing"
    r = subprocess.run(["patch", "-p1", "--dry-run", "-d", ROOT, "-i", path],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
