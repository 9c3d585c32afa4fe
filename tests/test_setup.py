# ==============================================================
#  test_setup.py  make on a fresh Python without the packages
# ==============================================================

import os
import shutil
import subprocess
import venv

from lugs.recipes import RECIPES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# The environment has no site packages, so gdstk and klayout come
# only from the Makefile's own set-up step.
def test_make_gds_installs_the_packages_in_a_fresh_environment(tmp_path):
    python = tmp_path / "venv" / "bin" / "python"
    venv.create(tmp_path / "venv", with_pip=True)
    missing = subprocess.run([str(python), "-c", "import gdstk"], capture_output=True, text=True)
    assert missing.returncode != 0 and "No module named 'gdstk'" in missing.stderr

    work = tmp_path / "work"
    shutil.copytree(os.path.join(ROOT, "lugs"), work / "lugs",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "requirements.txt"):
        shutil.copy(os.path.join(ROOT, name), work / name)
    environment = {key: value for key, value in os.environ.items() if key not in ("PYTHONPATH", "VIRTUAL_ENV")}
    result = subprocess.run(["make", "gds", f"PYTHON={python}"], cwd=work, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    written = set(os.listdir(work / "build" / "gds"))
    assert {f"{name}.gds" for name in RECIPES} <= written
