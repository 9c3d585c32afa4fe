# ==============================================================
#  test_density.py  Activ density of tiled arrays in kit rules
# ==============================================================

import os
import subprocess
import sys

import pytest

from lugs import density
from lugs.generate import build

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "density")


# --------------------------------------------------------------
#  Array unit
# --------------------------------------------------------------

@pytest.fixture(scope="module")
def cells():
    return build(list(density.LOGIC) + ["lugs_fill", "lugs_fill_2"])


def test_unit_reaches_the_asked_utilisation(cells):
    for asked in (0.45, 0.65):
        names, achieved = density.unit(cells, asked, "lugs_fill_2")
        assert abs(achieved - asked) < 0.01
        assert names[:len(density.LOGIC)] == list(density.LOGIC)


def test_odd_gap_ends_on_one_solid_site(cells):
    names, _ = density.unit(cells, 0.45, "lugs_fill_2")
    gap = names[len(density.LOGIC):]
    assert gap.count("lugs_fill") == 1 and set(gap) == {"lugs_fill", "lugs_fill_2"}


def test_full_utilisation_is_refused(cells):
    with pytest.raises(density.DensityError):
        density.unit(cells, 0.99, "lugs_fill_2")


def test_utilisation_out_of_range_exits_non_zero(tmp_path):
    assert density.main(["--utilisation", "1.2", "--out", str(tmp_path)]) == 2


# --------------------------------------------------------------
#  Judge of the kit's run
# --------------------------------------------------------------

def test_exit_one_without_verdict_fails(tmp_path):
    with pytest.raises(density.DensityError, match="exited 1"):
        density.judge_run(1, "ERROR: cannot open layout\n", str(tmp_path))


def test_failed_part_fails(tmp_path):
    with pytest.raises(density.DensityError, match="failed part"):
        density.judge_run(1, "Violations were detected\nTraceback (most recent call last)\n", str(tmp_path))


def test_missing_report_fails(tmp_path):
    with pytest.raises(density.DensityError, match="0 DRC reports"):
        density.judge_run(0, "No DRC violations detected\n", str(tmp_path))


def test_empty_report_fails(tmp_path):
    (tmp_path / "run.lyrdb").write_text("")
    with pytest.raises(density.DensityError, match="empty"):
        density.judge_run(0, "No DRC violations detected\n", str(tmp_path))


def test_garbled_report_fails(tmp_path):
    with open(os.path.join(CASES, "garbled.lyrdb")) as handle:
        (tmp_path / "run.lyrdb").write_text(handle.read())
    with pytest.raises(density.DensityError):
        density.judge_run(0, "No DRC violations detected\n", str(tmp_path))


def test_report_that_disagrees_with_the_run_fails(tmp_path):
    with open(os.path.join(CASES, "afil.lyrdb")) as handle:
        (tmp_path / "run.lyrdb").write_text(handle.read())
    with pytest.raises(density.DensityError, match="disagrees"):
        density.judge_run(0, "No DRC violations detected\n", str(tmp_path))
    found = density.judge_run(1, "Violations were detected\nViolated rules are : {'AFil.g1'}\n", str(tmp_path))
    assert found == {"AFil.g1": 1}


# --------------------------------------------------------------
#  Kit density run on 1 mm arrays
# --------------------------------------------------------------
# Both arrays run side by side; each takes about 40 s.

@pytest.fixture(scope="module")
def arrays(tmp_path_factory):
    folder = tmp_path_factory.mktemp("density")
    runs = {}
    for fill in ("lugs_fill", "lugs_fill_2"):
        command = [sys.executable, "-m", "lugs.density", "--utilisation", "0.45", "--fill", fill,
                   "--out", str(folder)]
        runs[fill] = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for fill, process in runs.items():
        output, errors = process.communicate()
        assert process.returncode == 0, errors
        figures = [line.split("=", 1) for line in output.splitlines() if "=" in line]
        results[fill] = {name.strip(): value.strip() for name, value in figures}
        results[fill]["markers"] = output
    return results


def test_solid_fill_breaks_the_activ_density_rules(arrays):
    solid = arrays["lugs_fill"]
    assert float(solid["activ_density"]) > 55
    assert "marker AFil.g1" in solid["markers"] and "marker AFil.g3" in solid["markers"]


def test_ring_fill_meets_the_activ_density_rules(arrays):
    ring = arrays["lugs_fill_2"]
    assert int(ring["afil_markers"]) == 0
    assert "marker AFil" not in ring["markers"]
