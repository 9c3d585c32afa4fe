# ==============================================================
#  test_density.py  Front-end density of tiled arrays in kit rules
# ==============================================================

import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from lugs import density
from lugs import template as t
from lugs.generate import build
from lugs.rows import cell_width
from lugs.rules import nm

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
#  GatPoly limit
# --------------------------------------------------------------

def gap_density(cells, gap):
    names, _ = density.gap_unit(cells, gap, "lugs_fill_2")
    return density.unit_poly_density(cells, names)


def test_limit_is_the_smallest_gap_that_holds_gfil_g(cells):
    floor = density.kit_rule("GFil_g")
    achieved, gap, found = density.poly_limit(cells, floor)
    assert found == gap_density(cells, gap) >= floor
    assert all(gap_density(cells, smaller) < floor for smaller in range(1, gap))
    logic = density.logic_sites(cells)
    assert achieved == logic / (logic + gap)


def test_limit_falls_just_past_a_gap_that_misses_the_floor(cells):
    _, gap, found = density.poly_limit(cells, density.kit_rule("GFil_g"))
    assert density.poly_limit(cells, found)[1] == gap

    # The kit fails only a density under GFil.g, so a gap just under
    # the floor is passed over.
    _, later, beyond = density.poly_limit(cells, found + 1e-12)
    assert later > gap and beyond > found
    assert all(gap_density(cells, smaller) <= found for smaller in range(1, later))


def test_fill_without_poly_reaches_no_limit(cells):
    with pytest.raises(density.DensityError, match="holds 15.0 % GatPoly"):
        density.poly_limit(cells, 0.15, fill="lugs_fill")


# --------------------------------------------------------------
#  GFil.g from the kit's rule values
# --------------------------------------------------------------

def rule_file(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_gfil_g_is_the_kits_value():
    assert density.kit_rule("GFil_g") == 0.15


def test_the_first_rule_file_overrides_the_second(tmp_path):
    first = rule_file(tmp_path, "tech.json", json.dumps({"drc_rules": {"GFil_g": 0.2}}))
    second = rule_file(tmp_path, "default.json", json.dumps({"drc_rules": {"GFil_g": 0.15, "AFil_g": 0.35}}))
    assert density.kit_rule("GFil_g", (first, second)) == 0.2
    assert density.kit_rule("AFil_g", (first, second)) == 0.35
    assert density.kit_rule("GFil_g", (str(tmp_path / "missing.json"), second)) == 0.15


@pytest.mark.parametrize("text, message", [
    (None,                                        "no GFil_g in the kit's rule values"),
    ('{"drc_rules": {"GFil_g": 0.1',              "cannot read"),
    ('{"rules": {"GFil_g": 0.15}}',               "no drc_rules section"),
    ('{"drc_rules": {"AFil_g": 0.35}}',           "no GFil_g"),
    ('{"drc_rules": {"GFil_g": "0.15"}}',         "not a fraction"),
    ('{"drc_rules": {"GFil_g": 15}}',             "not a fraction"),
])
def test_a_missing_or_garbled_rule_file_fails(tmp_path, text, message):
    path = str(tmp_path / "values.json") if text is None else rule_file(tmp_path, "values.json", text)
    with pytest.raises(density.DensityError, match=message):
        density.kit_rule("GFil_g", (path,))


def test_an_unreadable_rule_file_stops_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(density, "RULE_FILES", (str(tmp_path / "missing.json"),))
    assert density.main(["--out", str(tmp_path)]) == 2
    assert "no GFil_g" in capsys.readouterr().err


# --------------------------------------------------------------
#  Kit density run on 1 mm arrays
# --------------------------------------------------------------
# Four arrays: each fill at 45 %, and lugs_fill_2 at the GatPoly
# limit and one gap site above it. Each run takes about 45 s on one
# thread; two run side by side, to keep within two cores.

def run_array(folder, fill, utilisation):
    command = [sys.executable, "-m", "lugs.density", "--utilisation", repr(utilisation), "--fill", fill,
               "--out", str(folder), "--threads", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode in (0, 1), result.stderr
    figures = [line.split("=", 1) for line in result.stdout.splitlines() if "=" in line]
    found = {name.strip(): value.strip() for name, value in figures}
    found["code"], found["markers"] = result.returncode, result.stdout
    return found


@pytest.fixture(scope="module")
def limit(cells):
    _, gap, _ = density.poly_limit(cells, density.kit_rule("GFil_g"))
    assert gap > 1
    logic = density.logic_sites(cells)
    return {"at": logic / (logic + gap), "above": logic / (logic + gap - 1)}


@pytest.fixture(scope="module")
def arrays(tmp_path_factory, limit):
    folder = tmp_path_factory.mktemp("density")
    runs = {"lugs_fill": ("lugs_fill", 0.45), "lugs_fill_2": ("lugs_fill_2", 0.45),
            "at": ("lugs_fill_2", limit["at"]), "above": ("lugs_fill_2", limit["above"])}
    with ThreadPoolExecutor(max_workers=2) as pool:
        started = {name: pool.submit(run_array, folder, *run) for name, run in runs.items()}
        return {name: future.result() for name, future in started.items()}


def hand_poly_density(cells, fill):
    """Field poly rectangles from the template, the logic cells' poly areas, and the counts of each."""
    names, _ = density.unit(cells, 0.45, fill)
    pitch = sum(cell_width(cells[name]) for name in names)
    units = density.SIDE // pitch
    rows = 2 * (density.SIDE // (2 * t.HEIGHT))

    field_width = 2 * t.SITE_WIDTH - 2 * (t.STRIP + nm("Gat.d"))
    field_height = ((t.PTAP_MID[0] - nm("Gat.d")) - (t.RAIL_ACTIV + nm("Gat.d"))
                    + (t.VDD_STRIP - nm("Gat.d")) - (t.NTAP_MID[1] + nm("Gat.d")))
    field = field_width * field_height * names.count("lugs_fill_2")
    logic = sum(round(density.poly_area(cells[name]) * 1e6) for name in density.LOGIC)
    return units * rows * (field + logic) / (units * pitch * rows * t.HEIGHT)


def marker_lines(output):
    return [line.split() for line in output.splitlines() if line.startswith("marker ")]


def test_solid_fill_breaks_the_front_end_density_rules(arrays):
    solid = arrays["lugs_fill"]
    assert float(solid["activ_density"]) > 55
    assert "marker AFil.g1" in solid["markers"] and "marker AFil.g3" in solid["markers"]
    assert "marker GFil.g" in solid["markers"] and int(solid["gfil_markers"]) == 1
    assert solid["verdict"] == "fail" and solid["code"] == 1


def test_ring_fill_meets_the_front_end_density_rules(arrays):
    ring = arrays["lugs_fill_2"]
    assert int(ring["afil_markers"]) == 0 and int(ring["gfil_markers"]) == 0
    assert "marker AFil" not in ring["markers"] and "marker GFil" not in ring["markers"]
    assert ring["verdict"] == "pass" and ring["code"] == 0
    assert float(ring["gatpoly_density"]) >= float(ring["gfil_g"])


def test_metal_markers_are_left_to_the_chips_fill(arrays):
    for run in arrays.values():
        for line in marker_lines(run["markers"]):
            judged = line[1].startswith(("AFil.", "GFil."))
            assert judged != (" ".join(line[3:]) == "left to the chip's fill"), line


@pytest.mark.parametrize("fill", ["lugs_fill", "lugs_fill_2"])
def test_gatpoly_density_matches_a_hand_calculation(arrays, cells, fill):
    assert float(arrays[fill]["gatpoly_density"]) == pytest.approx(100 * hand_poly_density(cells, fill), abs=0.02)


def test_gfil_g_holds_at_the_limit_and_fails_one_gap_site_above(arrays, limit):
    at, above = arrays["at"], arrays["above"]
    assert float(at["utilisation"]) == pytest.approx(100 * limit["at"], abs=0.005)
    assert float(at["gfil_g_utilisation"]) == pytest.approx(100 * limit["at"], abs=0.005)
    assert "marker GFil.g" not in at["markers"]
    assert "marker GFil.g" in above["markers"]
    assert float(above["gatpoly_density"]) < float(above["gfil_g"]) <= float(at["gatpoly_density"])
