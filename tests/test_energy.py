# ==============================================================
#  test_energy.py  Energy, delay and leakage bench of the study
# ==============================================================

import os

import pytest

from lugs.char.corners import CORNERS, model_lines
from lugs.study import energy, netlist, strike

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NAND2 = os.path.join(ROOT, "tests", "cases", "study", "lugs_nand2_1.spice")
VDD   = 1.2


def edge(delay, supply=20e-15, energy_value=4e-15):
    return energy.Edge(delay, supply, energy_value)


def arc(pin, state, rise_delay, fall_delay, rise_energy=4e-15, fall_energy=0.1e-15):
    return energy.Arc(pin, state, edge(rise_delay, energy_value=rise_energy), edge(fall_delay, energy_value=fall_energy))


# --------------------------------------------------------------
#  Ratios against the kit cell
# --------------------------------------------------------------

@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_the_greatest_delay_ratio_is_found_over_unequal_arcs_in_both_orders(order):
    lugs = [arc("A", "01", 60e-12, 80e-12), arc("B", "10", 66e-12, 90e-12)]
    kit = [arc("A", "01", 60e-12, 50e-12), arc("B", "10", 60e-12, 90e-12)]
    if order == "reversed":
        lugs, kit = lugs[::-1], kit[::-1]
    ratio, pin, side = energy.delay_ratio(energy.Result(lugs), energy.Result(kit))
    assert (ratio, pin, side) == (pytest.approx(1.6), "A", "fall")


def test_the_energy_ratio_takes_the_lugs_cells_slowest_arc():
    lugs = energy.Result([arc("A", "01", 60e-12, 80e-12, 4e-15), arc("B", "10", 66e-12, 90e-12, 6e-15)])
    kit = energy.Result([arc("A", "01", 60e-12, 95e-12, 3e-15), arc("B", "10", 60e-12, 85e-12, 5e-15)])
    ratio, pin = energy.energy_ratio(lugs, kit)
    assert pin == "B" and ratio == pytest.approx(6.1 / 5.1)


def test_arcs_in_different_states_are_refused():
    lugs = energy.Result([arc("A", "01", 60e-12, 80e-12)])
    kit = energy.Result([arc("A", "10", 60e-12, 80e-12)])
    with pytest.raises(energy.EnergyError, match="state"):
        energy.delay_ratio(lugs, kit)


def test_leakage_ratio_is_the_mean_over_states():
    lugs = energy.Result(leakage={"0": 30e-12, "1": 50e-12})
    kit = energy.Result(leakage={"0": 40e-12, "1": 40e-12})
    assert energy.leakage_ratio(lugs, kit) == pytest.approx(1.0)


# --------------------------------------------------------------
#  Edges and arcs
# --------------------------------------------------------------

FIGURES = {"first_supply": 21e-15, "second_supply": -0.3e-15, "first_delay": 62e-12, "second_delay": 55e-12}


@pytest.mark.parametrize("start, rising_first", [(0.0, True), (VDD, False)])
def test_the_rising_output_loses_its_load_energy_whichever_edge_comes_first(start, rising_first):
    figures = dict(FIGURES, first_start=start)
    rise, fall = energy.edges(figures, None, VDD, 10e-15, (0.0, 0.0))
    first, second = (rise, fall) if rising_first else (fall, rise)
    assert (first.delay, second.delay) == (62e-12, 55e-12)
    assert rise.energy == pytest.approx(rise.supply - 10e-15 * VDD * VDD)
    assert fall.energy == fall.supply


def test_a_delay_outside_its_half_window_fails():
    target = strike.Target("lugs", netlist.Cell("cell", [], ""), (), (), "", 1e-15)
    figures = dict(FIGURES, first_start=0.0, second_delay=energy.HALF * 1.01)
    with pytest.raises(energy.EnergyError, match="outside"):
        energy.edges(figures, target, VDD, 10e-15, (0.0, 0.0))


def test_the_first_sensitising_state_is_chosen_and_a_dead_input_fails():
    cell = netlist.Cell("cell", [], "")
    target = strike.Target("lugs", cell, ("A", "B"), ("Y",), "", 1e-15)
    nand = {"00": {"Y": VDD}, "01": {"Y": VDD}, "10": {"Y": VDD}, "11": {"Y": 0.0}}
    assert [(found.pin, found.state) for found in energy.arcs_of(target, nand, VDD)] == [("A", "01"), ("B", "10")]
    stuck = {state: {"Y": VDD} for state in nand}
    with pytest.raises(energy.EnergyError, match="no state lets A switch Y"):
        energy.arcs_of(target, stuck, VDD)


@pytest.mark.parametrize("text", ["", "figure first_supply 1e-15\n", "figure first_supply nan\n",
                                  "figure first_supply x\n"], ids=["empty", "one missing", "not finite", "garbled"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(energy.EnergyError):
        energy.read_figures(text, ["first_supply", "second_supply"])


# --------------------------------------------------------------
#  A run in ngspice
# --------------------------------------------------------------
# Doubling the load adds C * VDD^2 to the rising supply energy, the
# hand check of architecture 7 on the extracted nand2 of the cases.

def test_doubling_the_load_adds_c_vdd_squared_to_the_rising_edge_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(model_lines(CORNERS["typ_1p20V_25C"])) + "\n.temp 25\n")
    load = 11.54e-15
    target = strike.Target("lugs", netlist.read(NAND2, "lugs_nand2_1"), ("A", "B"), ("Y",), NAND2, load)
    single = energy.measure(target, str(header), VDD, str(tmp_path / "single"), workers=2)
    double = energy.measure(target, str(header), VDD, str(tmp_path / "double"), workers=2, load=2 * load)
    added = load * VDD * VDD
    for one, two in zip(single.arcs, double.arcs):
        assert (two.rise.supply - one.rise.supply) / added == pytest.approx(1.0, abs=0.02)
        assert abs(two.fall.supply - one.fall.supply) / added < 0.05
    assert all(value > 0 for value in single.leakage.values())
