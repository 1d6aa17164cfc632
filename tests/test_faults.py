# ----------------------------------------------------------------------------
# test_faults.py : planted fault patches still apply
# ----------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.name)
def test_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()

    # A change to the file under the patch breaks the sign-off fault, so it is caught here first.
    shutil.copytree(ROOT / "gamutcells", tmp_path / "gamutcells")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
