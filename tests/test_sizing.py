# ==============================================================
#  test_sizing.py  Width choice and width refusal of the sweep
# ==============================================================

import dataclasses
import math
import os
import subprocess
import sys

import pytest

from lugs import generate
from lugs.recipes import RECIPES
from lugs.study import netlist, sizing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

KIT = sizing.Point("kit", 740, 1120, qcrit=25.0, misses=0, delay=60e-12, energy=3.5e-15, leakage=45e-12)


def point(nmos, pmos, qcrit=26.0, delay=61e-12, energy=3.6e-15, misses=0):
    return sizing.Point(sizing.label(nmos, pmos), nmos, pmos, qcrit, misses, delay, energy, 44e-12)


# --------------------------------------------------------------
#  Bounds
# --------------------------------------------------------------

def test_a_charge_just_under_the_kit_is_refused_and_one_equal_to_it_is_chosen():
    under = point(640, 1100, qcrit=KIT.qcrit * (1 - 1e-6), energy=3.0e-15)
    equal = point(640, 1120, qcrit=KIT.qcrit, energy=3.2e-15)
    choice = sizing.choose([under, equal], KIT)
    assert choice.point is equal and choice.both


def test_a_delay_just_over_the_bound_is_refused_and_one_on_it_is_chosen():
    over = point(640, 1120, delay=sizing.SLOWER * KIT.delay * (1 + 1e-6), energy=3.0e-15)
    on = point(660, 1120, delay=sizing.SLOWER * KIT.delay, energy=3.2e-15)
    choice = sizing.choose([over, on], KIT)
    assert choice.point is on and choice.both


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_energy_of_unequal_points_is_chosen_in_both_orders(order):
    low, high = point(640, 1120, energy=3.4e-15), point(740, 1120, energy=3.7e-15)
    choice = sizing.choose([low, high][::order], KIT)
    assert choice.point is low
    assert math.isclose(choice.excess, 3.4 / 3.5 - 1)


def test_without_both_bounds_the_charge_bound_wins_and_the_excess_is_reported():
    fast = point(640, 960, qcrit=23.0, delay=50e-12, energy=3.0e-15)
    slow = point(780, 1440, qcrit=29.0, delay=2 * KIT.delay, energy=4.2e-15)
    slower = point(780, 1280, qcrit=27.0, delay=2.5 * KIT.delay, energy=4.0e-15)
    choice = sizing.choose([fast, slow, slower], KIT)
    assert choice.point is slower and not choice.both
    assert math.isclose(choice.excess, 4.0 / 3.5 - 1)
    assert "critical-charge bound wins" in sizing.summary(choice, KIT)


def test_no_point_reaching_the_kit_charge_fails():
    with pytest.raises(sizing.SizingError, match="no width pair reaches"):
        sizing.choose([point(640, 880, qcrit=22.0), point(640, 960, qcrit=23.0)], KIT)


def test_a_point_with_a_miss_never_meets_the_charge_bound():
    missed = point(640, 1120, qcrit=30.0, energy=3.0e-15, misses=1)
    clean = point(740, 1120, qcrit=26.0, energy=3.7e-15)
    assert sizing.choose([missed, clean], KIT).point is clean
    assert sizing.verdict(missed, KIT) == "1 misses"


# --------------------------------------------------------------
#  Missing or garbled figures
# --------------------------------------------------------------

@pytest.mark.parametrize("change", [{"delay": None}, {"delay": math.nan}, {"energy": -3.5e-15}, {"energy": 0.0},
                                    {"qcrit": "25.6"}, {"qcrit": math.inf}, {"misses": -1}, {"misses": None}])
def test_a_missing_or_garbled_figure_fails(change):
    bad = dataclasses.replace(point(640, 1120), **change)
    with pytest.raises(sizing.SizingError):
        sizing.choose([point(740, 1120), bad], KIT)


def test_a_kit_cell_without_a_charge_or_an_empty_sweep_fails():
    with pytest.raises(sizing.SizingError, match="kit cell has no least critical charge"):
        sizing.choose([point(740, 1120)], dataclasses.replace(KIT, qcrit=None))
    with pytest.raises(sizing.SizingError, match="kit cell has no least critical charge"):
        sizing.choose([point(740, 1120)], dataclasses.replace(KIT, misses=2))
    with pytest.raises(sizing.SizingError, match="no width pair"):
        sizing.choose([], KIT)


def test_the_records_of_a_sweep_are_read_back(tmp_path):
    points = [point(640, 1120, energy=3.4e-15), point(740, 1120)]
    choice = sizing.choose(points, KIT)
    path = tmp_path / "sizing.json"
    sizing.write_records(path, KIT, points, choice, 11.47e-15, "abc1234", 140)
    reference, read, load, revision = sizing.read_records(path)
    assert (reference, read, revision) == (KIT, points, "abc1234")
    assert math.isclose(load, 11.47e-15)


@pytest.mark.parametrize("text", [None, "", "{\"kit\": {}}", "not json",
                                  "{\"kit\": {\"label\": \"kit\"}, \"points\": [], \"load_ff\": 11.47, "
                                  "\"commit\": \"x\"}"])
def test_missing_or_garbled_records_fail(tmp_path, text):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match="cannot read|garbled"):
        sizing.read_records(path)


# --------------------------------------------------------------
#  Widths
# --------------------------------------------------------------

@pytest.mark.parametrize("nmos, pmos, message", [
    (785, 1120, "nmos width 785 nm is outside the template's finger limit of 780 nm"),
    (740, 1645, "pmos width 1645 nm is outside the template's finger limit of 1640 nm"),
    (742, 1120, "nmos width 742 nm is off the 5 nm grid"),
    (0, 1120, "nmos width 0 nm is outside"),
    (635, 1120, "nmos column 1 (Y) holds 1 contacts"),
    (740, 705, "pmos column 1 (Y) holds 1 contacts"),
])
def test_widths_the_template_cannot_draw_are_refused_before_any_run(nmos, pmos, message):
    with pytest.raises(sizing.SizingError, match=message.replace("(", r"\(").replace(")", r"\)")):
        sizing.check_grid((640, nmos), (1120, pmos))


def test_the_widest_and_narrowest_fingers_are_drawn():
    assert sizing.check_grid((640, 780), (710, 1640)) == [(640, 710), (640, 1640), (780, 710), (780, 1640)]


def test_the_recipe_widths_draw_the_default_cell():
    recipe = RECIPES[sizing.CELL]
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


def test_the_variant_schematic_carries_both_widths():
    with open(os.path.join(ROOT, "cells", f"{sizing.CELL}.cdl")) as handle:
        text = sizing.variant_schematic(handle.read(), 640, 1115)
    assert "MN0 Y A VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1" in text
    assert "MP0 Y A VDD vnw sg13_lv_pmos w=1.115u l=0.13u ng=1" in text
    with pytest.raises(sizing.SizingError, match="no sg13_lv_nmos or sg13_lv_pmos"):
        sizing.variant_schematic(".SUBCKT x A Y VDD VSS\n.ENDS\n", 640, 1120)


def test_the_drawn_widths_are_read_from_the_extracted_netlist():
    cell = netlist.read(os.path.join(ROOT, "tests", "cases", "study", "lugs_nand2_1.spice"), "lugs_nand2_1")
    assert sizing.drawn_widths(cell) == (740, 1120)
    nmos_only = netlist.Cell("half", ["A", "Y", "VDD", "VSS"], "X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u")
    with pytest.raises(sizing.SizingError, match="no NMOS or no PMOS width"):
        sizing.drawn_widths(nmos_only)
