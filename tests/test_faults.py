# ==============================================================
#  test_faults.py  Planted fault patches apply to the tree
# ==============================================================

import os
import subprocess
import tomllib

import pytest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "lugs.toml")
MARK   = "Deliberate test bug"


def patches():
    with open(CONFIG, "rb") as handle:
        faults = tomllib.load(handle).get("fault", [])
    return sorted({fault["patch"] for fault in faults})


def test_the_configuration_lists_faults():
    assert patches()


# signoff applies each patch to a copy of the project, and a patch
# whose context has moved fails there as a patch error, not as a
# catch, so a stale patch is found here before the faults check.
@pytest.mark.parametrize("patch", patches())
def test_each_fault_patch_applies_and_says_it_is_a_test_bug(patch):
    path = os.path.join(ROOT, patch)
    with open(path) as handle:
        assert handle.readline().startswith(MARK)
    result = subprocess.run(["git", "apply", "--check", path], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_a_patch_whose_context_has_moved_is_refused(tmp_path):
    stale = tmp_path / "stale.patch"
    stale.write_text(f"{MARK}: a context line that the generator no longer holds.\n\n"
                     "--- a/lugs/generate.py\n+++ b/lugs/generate.py\n@@ -1,2 +1,3 @@\n"
                     " # no such first line\n # no such second line\n+# added\n")
    result = subprocess.run(["git", "apply", "--check", str(stale)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
