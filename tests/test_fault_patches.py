import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_faults_are_present():
    assert len(PATCHES) >= 3


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_fault_patch_applies_and_says_so(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_stale_patch_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text("Deliberate test bug: stale context.\n\n"
                     "--- a/blocks/cp.sp\n+++ b/blocks/cp.sp\n@@ -1,1 +1,1 @@\n-nokit line\n+nokit other\n")
    result = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
