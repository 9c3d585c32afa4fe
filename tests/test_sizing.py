# ==============================================================
#  test_sizing.py  Width choice and width refusal of the search
# ==============================================================

import dataclasses
import math
import os
import subprocess
import sys

import pytest

from lugs import generate
from lugs.recipes import RECIPES
from lugs.study import sizing

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
ROWS    = sizing.read_rows("lugs_nor2_1", os.path.join(ROOT, sizing.LIMITS))


def figures(**change):
    values = dict(qcrit=20.0, qcrit_misses=0, open_misses=0, energy=3.6e-15, leakage=40e-12, delay=60e-12,
                  qcrit_ratio=1.02, energy_ratio=1.05, leakage_ratio=1.0, delay_ratio=1.1)
    values.update(change)
    return sizing.Figures(**values)


def point(name, slow=None, **change):
    """A point with the same figures at both corners, or others at the slow corner."""
    return sizing.Point(name, {"nmos": 740, "pmos": 1120},
                        {"typ_1p20V_25C": figures(**change), "slow_1p08V_125C": figures(**(slow or change))})


# --------------------------------------------------------------
#  Rows of the specification
# --------------------------------------------------------------

def test_the_binding_rows_are_the_locked_rows_of_the_cell():
    binding = {row.figure: row for row in ROWS if not row.stretch}
    assert set(binding) == set(sizing.FIGURES)
    assert binding["qcrit_ratio"].least == 1.0 and binding["qcrit_misses"].most == 0
    assert (binding["energy_ratio"].most, binding["leakage_ratio"].most, binding["delay_ratio"].most) == \
        (1.15, 1.10, 1.5)
    assert any(row.stretch and row.name == "energy_goal_nor2_1" for row in ROWS)


@pytest.mark.parametrize("cell", list(sizing.PLANS))
def test_every_planned_cell_has_its_rows_in_the_lock(cell):
    assert {row.figure for row in sizing.read_rows(cell, os.path.join(ROOT, sizing.LIMITS))} >= set(sizing.FIGURES)


@pytest.mark.parametrize("text", [None, "[[spec]\nname = 1\n",
                                  "[[spec]]\nname = \"qcrit_ratio_nor2_1\"\nfigure = \"study_nor2_1.qcrit_ratio\"\n"
                                  "min = 1.0\n"],
                         ids=["missing", "garbled", "rows missing"])
def test_missing_garbled_or_incomplete_limits_fail(tmp_path, text):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_rows("lugs_nor2_1", str(path))


# --------------------------------------------------------------
#  Bounds, each just past its row and just inside it
# --------------------------------------------------------------

@pytest.mark.parametrize("name, inside, past", [
    ("qcrit_ratio",   1.0,  1.0 - 1e-6),
    ("energy_ratio",  1.15, 1.15 + 1e-6),
    ("leakage_ratio", 1.10, 1.10 + 1e-6),
    ("delay_ratio",   1.5,  1.5 + 1e-6),
])
def test_a_figure_just_past_its_row_is_refused_and_one_on_it_is_chosen(name, inside, past):
    # the refused point has the lower energy, so only its bound can turn it down
    refused = point("past", **{"energy_ratio": 1.0, name: past})
    chosen = point("inside", **{"energy_ratio": 1.1, name: inside})
    choice = sizing.choose([refused, chosen], ROWS, CORNERS)
    assert choice.point is chosen and choice.met


def test_a_point_that_misses_a_row_at_the_slow_corner_only_is_refused():
    slow_only = point("slow only", energy_ratio=0.9, slow=dict(leakage_ratio=1.2, energy_ratio=0.9))
    both = point("both", energy_ratio=1.1)
    assert sizing.choose([slow_only, both], ROWS, CORNERS).point is both
    assert sizing.failures(slow_only, ROWS, CORNERS) == ["leakage_ratio_nor2_1 at slow_1p08V_125C"]


def test_a_point_with_an_open_miss_never_meets_the_charge_rows():
    missed = point("missed", qcrit_misses=1, open_misses=1, qcrit_ratio=1.3, energy_ratio=0.9)
    clean = point("clean", energy_ratio=1.1)
    assert sizing.choose([missed, clean], ROWS, CORNERS).point is clean
    assert "qcrit_ratio_nor2_1 at typ_1p20V_25C" in sizing.failures(missed, ROWS, CORNERS)


def test_a_miss_without_an_upset_keeps_the_ratio_and_fails_only_the_miss_row():
    bounded = point("bounded", qcrit_misses=1, open_misses=0, qcrit_ratio=1.3)
    assert sizing.failures(bounded, ROWS, CORNERS) == ["qcrit_misses_nor2_1 at typ_1p20V_25C",
                                                       "qcrit_misses_nor2_1 at slow_1p08V_125C"]


@pytest.mark.parametrize("order", [1, -1])
def test_a_row_that_no_point_meets_is_reported_and_the_other_rows_choose(order):
    cheap = point("cheap", qcrit_misses=1, qcrit_ratio=0.99, energy_ratio=1.0)
    costly = point("costly", qcrit_misses=1, qcrit_ratio=1.02, energy_ratio=1.2)
    fair = point("fair", qcrit_misses=1, qcrit_ratio=1.01, energy_ratio=1.1)
    choice = sizing.choose([cheap, costly, fair][::order], ROWS, CORNERS)
    assert choice.point is fair and not choice.met and not choice.charge_only
    assert choice.failed == ["qcrit_misses_nor2_1 at typ_1p20V_25C", "qcrit_misses_nor2_1 at slow_1p08V_125C"]
    plan = sizing.PLANS["lugs_nor2_1"]
    widths = sizing.spec_of(plan, [parameter.values[0] for parameter in plan])
    text = sizing.summary("lugs_nor2_1", plan, dataclasses.replace(
        choice, point=dataclasses.replace(fair, widths=widths)), ROWS, CORNERS)
    assert "No point of the search meets qcrit_misses_nor2_1" in text


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_worst_corner_energy_is_chosen_in_both_orders(order):
    low = point("low", energy_ratio=1.0, slow=dict(energy_ratio=1.04))
    high = point("high", energy_ratio=0.98, slow=dict(energy_ratio=1.06))
    assert sizing.choose([low, high][::order], ROWS, CORNERS).point is low


def test_without_a_point_meeting_every_row_the_charge_rows_win_and_the_misses_are_named():
    fast = point("fast", qcrit_ratio=0.95, energy_ratio=0.9)
    costly = point("costly", qcrit_ratio=1.05, energy_ratio=1.2)
    costlier = point("costlier", qcrit_ratio=1.08, energy_ratio=1.3)
    choice = sizing.choose([fast, costlier, costly], ROWS, CORNERS)
    assert choice.point is costly and not choice.met and choice.charge_only
    assert choice.failed == ["energy_ratio_nor2_1 at typ_1p20V_25C", "energy_ratio_nor2_1 at slow_1p08V_125C"]
    plan = sizing.PLANS["lugs_nor2_1"]
    widths = sizing.spec_of(plan, [parameter.values[0] for parameter in plan])
    chosen = dataclasses.replace(choice, point=dataclasses.replace(costly, widths=widths))
    assert "critical-charge rows win" in sizing.summary("lugs_nor2_1", plan, chosen, ROWS, CORNERS)


def test_no_point_reaching_the_kit_charge_or_an_empty_search_fails():
    with pytest.raises(sizing.SizingError, match="no point reaches"):
        sizing.choose([point("low", qcrit_ratio=0.99)], ROWS, CORNERS)
    with pytest.raises(sizing.SizingError, match="no point"):
        sizing.choose([], ROWS, CORNERS)


# --------------------------------------------------------------
#  Missing or garbled figures
# --------------------------------------------------------------

@pytest.mark.parametrize("change", [{"delay": None}, {"delay": math.nan}, {"energy": -3.5e-15}, {"energy": 0.0},
                                    {"energy_ratio": "1.0"}, {"leakage_ratio": math.inf}, {"qcrit_misses": -1},
                                    {"qcrit_misses": None}, {"delay_ratio": True}, {"open_misses": None},
                                    {"open_misses": 2, "qcrit_misses": 1}])
def test_a_missing_or_garbled_figure_fails(change):
    with pytest.raises(sizing.SizingError):
        sizing.choose([point("good"), point("bad", **change)], ROWS, CORNERS)


def test_a_point_without_a_corner_fails():
    half = point("half")
    del half.corners["slow_1p08V_125C"]
    with pytest.raises(sizing.SizingError, match="no figures at slow_1p08V_125C"):
        sizing.choose([point("good"), half], ROWS, CORNERS)


def test_the_records_of_a_search_are_read_back(tmp_path):
    points = [point("one", energy_ratio=1.0), point("two")]
    reference = point("kit", qcrit_ratio=1.0, energy_ratio=1.0, delay_ratio=1.0)
    reference.widths = {}
    choice = sizing.choose(points, ROWS, CORNERS)
    path = tmp_path / "sizing.json"
    sizing.write_records(path, "lugs_nor2_1", reference, points, choice, 12.16e-15, "abc1234", 140)
    cell, read_reference, read, load, revision = sizing.read_records(path)
    assert (cell, read_reference, read, revision) == ("lugs_nor2_1", reference, points, "abc1234")
    assert math.isclose(load, 12.16e-15)


@pytest.mark.parametrize("text", [None, "", "{\"kit\": {}}", "not json",
                                  "{\"cell\": \"x\", \"kit\": {\"label\": \"kit\"}, \"points\": [], "
                                  "\"load_ff\": 11.47, \"commit\": \"x\"}"])
def test_missing_or_garbled_records_fail(tmp_path, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match="cannot read|garbled"):
        sizing.read_records(path)


# --------------------------------------------------------------
#  Widths and variant schematics
# --------------------------------------------------------------

def read_cdl(cell):
    with open(os.path.join(ROOT, "cells", f"{cell}.cdl")) as handle:
        return handle.read()


def test_each_plan_point_has_every_gate_of_its_parameters():
    plan = sizing.PLANS["lugs_mux2_1"]
    spec = sizing.spec_of(plan, (640, 840, 740, 1280, 1200, 1080))
    assert spec == {"nmos.0": 640, "pmos.0": 840, "nmos.1": 740, "nmos.4": 740, "nmos.5": 740, "nmos.6": 740,
                    "pmos.1": 1280, "pmos.4": 1200, "pmos.2": 1080, "pmos.3": 1080}
    assert sizing.spec_text({"nmos": 640, "pmos.1": 1000}) == "nmos=640,pmos.1=1000"
    assert sizing.label({"nmos": 640, "pmos.1": 1000}) == "nmos640_pmos11000"


def test_the_variant_schematic_carries_each_gate_width():
    spec = sizing.spec_of(sizing.PLANS["lugs_mux2_1"], (640, 840, 640, 1280, 1200, 1080))
    text = sizing.variant_schematic(read_cdl("lugs_mux2_1"), RECIPES["lugs_mux2_1"], spec)
    assert "MN0 Sb S VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1" in text
    assert "MP0 Sb S VDD vnw sg13_lv_pmos w=0.84u l=0.13u ng=1" in text
    assert "MN2 nx A0 n1 vpw sg13_lv_nmos w=0.64u l=0.13u ng=1" in text
    assert "MP1 p4 S VDD vnw sg13_lv_pmos w=1.28u l=0.13u ng=1" in text
    assert "MP2 nx A0 p4 vnw sg13_lv_pmos w=1.08u l=0.13u ng=1" in text
    assert "MP4 p5 Sb VDD vnw sg13_lv_pmos w=1.2u l=0.13u ng=1" in text
    assert "MN5 X nx VSS vpw sg13_lv_nmos w=0.74u l=0.13u ng=1" in text
    assert "MN6 n1 A1 VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1" in text
    assert "MP5 X nx VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1" in text


def test_the_variant_schematic_of_a_whole_row():
    text = sizing.variant_schematic(read_cdl("lugs_inv_4"), RECIPES["lugs_inv_4"], {"nmos": 760, "pmos": 1130})
    assert text.count("w=0.76u") == 4 and text.count("w=1.13u") == 4


def test_a_device_that_no_gate_draws_or_a_cdl_without_devices_fails():
    text = read_cdl("lugs_inv_1").replace("MN0 Y A VSS", "MN0 Y B VSS")
    with pytest.raises(sizing.SizingError, match="matches no drawn nmos gate"):
        sizing.variant_schematic(text, RECIPES["lugs_inv_1"], {"nmos": 640})
    with pytest.raises(sizing.SizingError, match="no sg13_lv_nmos or sg13_lv_pmos"):
        sizing.variant_schematic(".SUBCKT x A Y VDD VSS\n.ENDS\n", RECIPES["lugs_inv_1"], {})


def test_two_gates_that_the_cdl_cannot_tell_apart_at_different_widths_fail():
    with pytest.raises(sizing.SizingError, match="cannot tell them apart"):
        sizing.variant_schematic(read_cdl("lugs_inv_4"), RECIPES["lugs_inv_4"], {"nmos.0": 640, "nmos.1": 740})


@pytest.mark.parametrize("plan, message", [
    ((sizing.Parameter("Wn", ("nmos",), (640, 785)),), "nmos width 785 nm"),
    ((sizing.Parameter("Wn", ("nmos",), (742,)),), "off the 5 nm grid"),
])
def test_widths_the_template_cannot_draw_are_refused_before_any_run(plan, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.check_plan("lugs_inv_1", plan)


def test_the_recipe_widths_are_found_among_the_points():
    plan = sizing.PLANS["lugs_inv_1"]
    points = [sizing.Point(sizing.label(spec), spec) for spec in sizing.check_plan("lugs_inv_1", plan[:1] + (
        sizing.Parameter("Wp", ("pmos",), (1120,)),))]
    own = sizing.recipe_point("lugs_inv_1", plan, points)
    assert own.widths == {"nmos": RECIPES["lugs_inv_1"].nmos.width, "pmos": RECIPES["lugs_inv_1"].pmos.width}


def test_an_unplanned_cell_is_refused():
    result = subprocess.run([sys.executable, "-m", "lugs.study.sizing", "lugs_tie"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "no search plan for lugs_tie" in result.stderr


def test_the_recipe_widths_draw_the_default_cell():
    recipe = RECIPES["lugs_inv_1"]
    variant = generate.with_widths(recipe, recipe.nmos.width, recipe.pmos.width)
    assert generate.draw(variant).shapes == generate.draw(recipe).shapes
    assert generate.draw(variant).metal == generate.draw(recipe).metal


@pytest.mark.parametrize("arguments", [["--widths", "785,1120", "lugs_inv_1"], ["--widths", "740", "lugs_inv_1"],
                                       ["--widths", "740,1120"]])
def test_the_generator_refuses_a_bad_variant_and_writes_nothing(tmp_path, arguments):
    result = subprocess.run([sys.executable, "-m", "lugs.generate", *arguments, "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and result.stderr.startswith("generate: ")
    assert os.listdir(tmp_path) == []


def test_a_variant_is_never_written_to_the_default_build():
    result = subprocess.run([sys.executable, "-m", "lugs.generate", "--widths", "740,1120", "lugs_inv_1"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2 and "other than build/gds" in result.stderr


@pytest.mark.parametrize("cell", [name for name, recipe in RECIPES.items() if recipe.nmos and recipe.pmos])
def test_every_cdl_carries_the_widths_that_its_recipe_draws(cell):
    text = read_cdl(cell)
    assert sizing.variant_schematic(text, RECIPES[cell], {}) == text
