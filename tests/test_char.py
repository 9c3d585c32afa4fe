# ==============================================================
#  test_char.py  Measurement code of the LUGS characteriser
# ==============================================================

import pytest

from lugs.char import bench, logic
from lugs.char.cell import worst_tables, Edge
from lugs.char.measure import (MeasureError, charge, crossing, read_wrdata, settled, slowest, transition)
from lugs.recipes import RECIPES

VDD = 1.2


def ramp(start, duration, rising=True, stop=1e-9, steps=1000):
    time = [stop * index / steps for index in range(steps + 1)]
    values = []
    for t in time:
        share = min(max((t - start) / duration, 0.0), 1.0)
        values.append(VDD * share if rising else VDD * (1 - share))
    return time, values


# --------------------------------------------------------------
#  Crossings and slews on a known ramp
# --------------------------------------------------------------

def test_crossing_of_a_ramp_is_its_midpoint():
    time, values = ramp(0.2e-9, 0.1e-9)
    assert crossing(time, values, VDD / 2, True) == pytest.approx(0.25e-9, rel=1e-9)


def test_falling_crossing_ignores_the_rising_sense():
    time, values = ramp(0.2e-9, 0.1e-9, rising=False)
    assert crossing(time, values, VDD / 2, False) == pytest.approx(0.25e-9, rel=1e-9)
    with pytest.raises(MeasureError):
        crossing(time, values, VDD / 2, True)


def test_slew_of_a_ramp_is_six_tenths_of_it():
    for rising in (True, False):
        time, values = ramp(0.2e-9, 0.1e-9, rising=rising)
        assert transition(time, values, VDD, rising) == pytest.approx(0.06e-9, rel=1e-9)


def test_crossing_outside_the_window_is_not_found():
    time, values = ramp(0.2e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        crossing(time, values, VDD / 2, True, start=0.0, stop=0.249e-9)


def test_settling_limit_is_one_percent_of_the_rail():
    assert settled([VDD * 0.991], VDD, True)
    assert not settled([VDD * 0.989], VDD, True)
    assert settled([VDD * 0.009], VDD, False)
    assert not settled([VDD * 0.011], VDD, False)


def test_charge_of_a_constant_current():
    time = [0.0, 1e-9, 2e-9]
    assert charge(time, [1e-6, 1e-6, 1e-6], 0.5e-9, 1.5e-9) == pytest.approx(1e-15)
    with pytest.raises(MeasureError):
        charge(time, [1e-6] * 3, 0.5e-9, 2.5e-9)


# --------------------------------------------------------------
#  Waveform files and ngspice output
# --------------------------------------------------------------

def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(str(tmp_path / "none.txt"), ["in"])


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("0 0\n1e-12 0.1\n2e-12 abc\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_wrdata(str(path), ["in"])
    path.write_text("0 0\n1e-12 0.1 0.2\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(str(path), ["in"])
    path.write_text("0 0\n1e-12 nan\n2e-12 0\n")
    with pytest.raises(MeasureError, match="finite"):
        read_wrdata(str(path), ["in"])


def test_ngspice_error_or_exit_fails(tmp_path):
    with pytest.raises(MeasureError, match="exited 1"):
        bench.check_output(1, "", str(tmp_path))
    with pytest.raises(MeasureError, match="Timestep too small"):
        bench.check_output(0, "doAnalyses: TRAN:  Timestep too small\n", str(tmp_path))


def test_leakage_needs_every_state():
    output = "leakage_state 0\n-i(vvdd) = 1.0e-11\nleakage_state 1\n"
    with pytest.raises(MeasureError, match=r"\[1\]"):
        bench.read_leakage(output, 2, VDD)
    output += "-i(vvdd) = 2.0e-11\n"
    assert bench.read_leakage(output, 2, VDD) == pytest.approx([1.2e-11, 2.4e-11])
    with pytest.raises(MeasureError, match="unreadable"):
        bench.read_leakage("leakage_state 0\n-i(vvdd) = x1\n", 1, VDD)


# --------------------------------------------------------------
#  Side states
# --------------------------------------------------------------

def test_slowest_state_in_both_orders():
    assert slowest({"A1 & !A2": (2e-11,), "!A1 & A2": (3e-11,)}) == "!A1 & A2"
    assert slowest({"!A1 & A2": (3e-11,), "A1 & !A2": (2e-11,)}) == "!A1 & A2"
    with pytest.raises(MeasureError):
        slowest({})


def test_worst_tables_take_the_slowest_state_per_point():
    fast, slow = Edge(1e-11, 2e-11, 1e-15, 0), Edge(4e-11, 5e-11, 2e-15, 0)
    first = ("!A1 & !A2", [{"rise": fast, "fall": slow}])
    second = ("A1 & !A2", [{"rise": slow, "fall": fast}])
    for order in ([first, second], [second, first]):
        tables = worst_tables(order)
        assert tables["rise"][0] is slow and tables["fall"][0] is slow


def test_aoi21_arcs_and_function():
    recipe = RECIPES["lugs_aoi21_1"]
    arcs = {pin: (sides, sense) for _, pin, sides, sense in logic.arcs(recipe)}
    assert len(arcs["B"][0]) == 3 and len(arcs["A1"][0]) == 1
    assert {sense for _, sense in arcs.values()} == {"negative_unate"}
    assert logic.expression(recipe, "Y") == "!((A1 & A2) | B)"
    assert logic.expression(RECIPES["lugs_tie"], "HI") == "1"
