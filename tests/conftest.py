# ==============================================================
#  conftest.py  Fixtures shared by the test files
# ==============================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every cell drawn by the generator into a folder of its own."""
    folder = tmp_path_factory.mktemp("gds")
    result = subprocess.run([sys.executable, "-m", "lugs.generate", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder
