# ==============================================================
#  test_char.py  Measurement code of the LUGS characteriser
# ==============================================================

import os

import pytest

from lugs import verilog
from lugs.char import __main__ as char_main
from lugs.char import bench, cell, fill, liberty, logic
from lugs.char.bench import Job, Point
from lugs.char.cell import CellResult, Edge, worst_tables
from lugs.char.corners import CORNERS, LEAKAGE_OPTIONS
from lugs.char.measure import (MeasureError, charge, crossing, read_wrdata, settled, slowest, transition,
                               value_at)
from lugs.recipes import RECIPES

VDD    = 1.2
TYP    = CORNERS["typ_1p20V_25C"]
CASES  = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "char")
COLUMN = ["in", "out", "ivdd", "iin"]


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


def test_waveform_needs_three_samples(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text("0 0\n1e-12 0.1\n2e-12 0.2\n")
    time, waves = read_wrdata(str(path), ["in"])
    assert time == [0.0, 1e-12, 2e-12] and waves["in"] == [0.0, 0.1, 0.2]
    path.write_text("0 0\n1e-12 0.1\n")
    with pytest.raises(MeasureError, match="2 samples"):
        read_wrdata(str(path), ["in"])


def test_waveform_time_must_increase(tmp_path):
    path = tmp_path / "point.txt"
    for rows in ("0 0\n1e-12 0.1\n1e-12 0.2\n", "0 0\n2e-12 0.1\n1e-12 0.2\n"):
        path.write_text(rows)
        with pytest.raises(MeasureError, match="does not increase"):
            read_wrdata(str(path), ["in"])


def test_ngspice_error_or_exit_fails(tmp_path):
    with pytest.raises(MeasureError, match="exited 1"):
        bench.check_output(1, "", str(tmp_path))
    with pytest.raises(MeasureError, match="Timestep too small"):
        bench.check_output(0, "doAnalyses: TRAN:  Timestep too small\n", str(tmp_path))
    with pytest.raises(MeasureError, match="time points"):
        bench.check_output(0, "tran simulation interrupted\n", str(tmp_path))


def test_leakage_needs_every_state():
    output = "leakage_state 0\n-i(vvdd) = 1.0e-11\nleakage_state 1\n"
    with pytest.raises(MeasureError, match="state.s. A was not printed"):
        bench.read_leakage(output, ["!A", "A"], VDD)
    output += "-i(vvdd) = 2.0e-11\n"
    assert bench.read_leakage(output, ["!A", "A"], VDD) == pytest.approx([1.2e-11, 2.4e-11])
    with pytest.raises(MeasureError, match="unreadable"):
        bench.read_leakage("leakage_state 0\n-i(vvdd) = x1\n", ["!A"], VDD)


def test_leakage_of_zero_or_less_fails():
    assert bench.read_leakage("leakage_state 0\n-i(vvdd) = 1e-30\n", ["!A"], VDD) == pytest.approx([1.2e-30])
    for current in ("0.0", "-0.0", "-1e-30"):
        with pytest.raises(MeasureError, match="state !A .* not above zero"):
            bench.read_leakage(f"leakage_state 0\n-i(vvdd) = {current}\n", ["!A"], VDD)


# --------------------------------------------------------------
#  Time steps and count limits
# --------------------------------------------------------------

def test_step_is_a_share_of_the_window_within_its_clamp():
    share = bench.STEPS_PER_WINDOW
    assert bench.step(Point(8e-12, 1e-15, 1e-9)) == pytest.approx(1e-9 / share)
    assert bench.step(Point(8e-12, 1e-15, bench.LEAST_STEP * share * 0.99)) == bench.LEAST_STEP
    assert bench.step(Point(8e-12, 1e-15, bench.LEAST_STEP * share * 1.01)) > bench.LEAST_STEP
    assert bench.step(Point(8e-12, 1e-15, bench.LARGEST_STEP * share * 1.01)) == bench.LARGEST_STEP
    assert bench.step(Point(8e-12, 1e-15, bench.LARGEST_STEP * share * 0.99)) < bench.LARGEST_STEP


def window_for_steps(count, slew=8e-12):
    """The settling window whose transient takes count time steps of the largest step."""
    ramp = slew / bench.SLEW_SHARE
    return (count * bench.LARGEST_STEP - bench.START - bench.TAIL - 2 * ramp) / 2


def test_time_steps_just_past_their_limit_fail():
    assert bench.steps(Point(8e-12, 1e-15, window_for_steps(bench.MOST_STEPS - 1))) <= bench.MOST_STEPS
    with pytest.raises(MeasureError, match=f"limit of {bench.MOST_STEPS}"):
        bench.steps(Point(8e-12, 1e-15, window_for_steps(bench.MOST_STEPS + 1)))


def rc_job(folder, points=None):
    return Job("rc_stage", TYP, os.path.join(CASES, "rc_stage.spice"), str(folder), "A",
               points=points or [Point(64e-12, 1e-15, 0.5e-9)])


def test_decks_carry_the_options_of_signoffs_decks(tmp_path):
    deck = bench.transient_deck(rc_job(tmp_path), ["Y"])
    assert ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09 itl4=10" in deck
    assert f"stop after {bench.MOST_POINTS + 1}" in deck
    job = Job("rc_stage", TYP, os.path.join(CASES, "rc_stage.spice"), str(tmp_path), states=[{}])
    assert LEAKAGE_OPTIONS in bench.leakage_deck(job, [])
    assert "abstol=1e-9 vntol=1e-5 itl1=1000" in LEAKAGE_OPTIONS


def test_time_points_just_past_their_limit_fail(tmp_path, monkeypatch):
    job = rc_job(tmp_path)
    bench.run(job.folder, bench.transient_deck(job, ["Y"]))
    taken = len(read_wrdata(os.path.join(job.folder, "point_0.txt"), COLUMN)[0])
    monkeypatch.setattr(bench, "MOST_POINTS", taken)
    bench.run(job.folder, bench.transient_deck(job, ["Y"]))
    monkeypatch.setattr(bench, "MOST_POINTS", taken - 1)
    with pytest.raises(MeasureError, match=f"limit of {taken - 1} time points"):
        bench.run(job.folder, bench.transient_deck(job, ["Y"]))


def test_missing_subcircuit_fails(tmp_path):
    job = Job("lugs_inv_1", TYP, os.path.join(CASES, "no_subcircuit.spice"), str(tmp_path), "A",
              points=[Point(64e-12, 1e-15, 0.5e-9)])
    with pytest.raises(MeasureError, match="no subcircuit lugs_inv_1"):
        bench.transient_deck(job, ["Y"])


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


# --------------------------------------------------------------
#  Failures name cell, pin, edge, slew and load
# --------------------------------------------------------------

def pwl(wave, t):
    times, levels = wave[0::2], wave[1::2]
    for t0, v0, t1, v1 in zip(times, levels, times[1:], levels[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return levels[-1]


def write_point(path, point, output):
    """A waveform of the bench's input whose output follows output(time)."""
    wave, _, stop = bench.edges(point, VDD, True)
    rows = []
    for index in range(2001):
        t = stop * index / 2000
        rows.append(f"{t:.12g} {pwl(wave, t):.9g} {output(t):.9g} -1e-9 1e-9")
    path.write_text("\n".join(rows) + "\n")


def inverted(point):
    _, (first, second), _ = bench.edges(point, VDD, True)
    return lambda t: VDD if t < first + point.ramp / 2 or t >= second + point.ramp / 2 else 0.0


def test_an_output_that_never_moves_names_its_edge_and_point(tmp_path):
    point = Point(64e-12, 3.5e-15, 0.5e-9)
    job = Job("lugs_inv_1", TYP, "", str(tmp_path), "A", points=[point])
    path = tmp_path / "point_0.txt"
    write_point(path, point, lambda t: 0.0)
    with pytest.raises(MeasureError, match=r"lugs_inv_1 A to Y, fall at slew 6.4e-11 s and load 3.5e-15 F: no falling"):
        cell.measure_point(str(path), job, point, "Y", False)
    _, (first, _), _ = bench.edges(point, VDD, True)
    write_point(path, point, lambda t: VDD if t < first + point.ramp / 2 else 0.0)
    with pytest.raises(MeasureError, match=r"lugs_inv_1 A to Y, rise at slew 6.4e-11 s and load 3.5e-15 F: output"):
        cell.measure_point(str(path), job, point, "Y", False)


def test_a_measured_point_gives_both_edges(tmp_path):
    point = Point(64e-12, 3.5e-15, 0.5e-9)
    job = Job("lugs_inv_1", TYP, "", str(tmp_path), "A", points=[point])
    path = tmp_path / "point_0.txt"
    write_point(path, point, inverted(point))
    found = cell.measure_point(str(path), job, point, "Y", False)
    assert set(found) == {"rise", "fall"}
    assert abs(found["fall"].delay) < point.ramp and abs(found["rise"].delay) < point.ramp


def test_a_short_or_missing_waveform_names_its_point(tmp_path):
    point = Point(64e-12, 3.5e-15, 0.5e-9)
    job = Job("lugs_nand2_1", TYP, "", str(tmp_path), "A", {"B": True}, points=[point])
    with pytest.raises(MeasureError, match=r"lugs_nand2_1 A to Y when B, fall at slew .* load 3.5e-15 F: .*missing"):
        cell.measure_point(str(tmp_path / "point_0.txt"), job, point, "Y", False)
    path = tmp_path / "point_0.txt"
    write_point(path, point, inverted(point))
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasureError, match=r"lugs_nand2_1 A to Y when B, fall .* before its stop"):
        cell.measure_point(str(path), job, point, "Y", False)


def test_a_failed_ngspice_run_names_the_first_unfinished_point(tmp_path, monkeypatch):
    points = [Point(64e-12, 3.5e-15, 0.5e-9), Point(128e-12, 7e-15, 0.6e-9)]
    job = Job("lugs_inv_1", TYP, "", str(tmp_path), "A", points=points)

    def broken(folder, deck):
        write_point(tmp_path / "point_0.txt", points[0], inverted(points[0]))
        write_point(tmp_path / "point_1.txt", points[1], inverted(points[1]))
        _, (_, second), _ = bench.edges(points[1], VDD, True)
        rows = (tmp_path / "point_1.txt").read_text().splitlines()
        kept = [row for row in rows if float(row.split()[0]) < second + points[1].ramp]
        (tmp_path / "point_1.txt").write_text("\n".join(kept) + "\n")
        raise MeasureError("ngspice reported 'Timestep too small'")

    monkeypatch.setattr(cell.bench, "transient_deck", lambda job, outputs: "")
    monkeypatch.setattr(cell.bench, "run", broken)
    with pytest.raises(MeasureError, match=r"lugs_inv_1 A to Y, rise at slew 1.28e-10 s and load 7e-15 F: .*Timestep"):
        cell.run_transient((job, "Y", False))


def test_a_transient_past_the_step_limit_names_its_point(tmp_path):
    point = Point(8e-12, 2e-14, window_for_steps(bench.MOST_STEPS + 1))
    job = Job("lugs_inv_1", TYP, "", str(tmp_path), "A", points=[point])
    with pytest.raises(MeasureError, match=r"lugs_inv_1 A to Y, rise and fall at slew 8e-12 s and load 2e-14 F"):
        cell.run_transient((job, "Y", False))


# --------------------------------------------------------------
#  Command line
# --------------------------------------------------------------

def stale_project(tmp_path, monkeypatch, netlist=None):
    monkeypatch.chdir(tmp_path)
    os.makedirs("build/lib")
    with open("build/lib/lugs_typ_1p20V_25C.lib", "w") as handle:
        handle.write("stale\n")
    if netlist:
        os.makedirs("build/extracted")
        with open(netlist) as source, open("build/extracted/lugs_inv_1.spice", "w") as handle:
            handle.write(source.read())


def test_a_failed_corner_leaves_no_liberty(tmp_path, monkeypatch):
    stale_project(tmp_path, monkeypatch)
    assert char_main.main(["lugs_inv_1", "--corner", "typ_1p20V_25C", "--workers", "1"]) == 2
    assert not os.path.exists("build/lib/lugs_typ_1p20V_25C.lib")


def test_a_failed_characterisation_leaves_no_liberty(tmp_path, monkeypatch, capsys):
    stale_project(tmp_path, monkeypatch, os.path.join(CASES, "no_subcircuit.spice"))
    assert char_main.main(["lugs_inv_1", "--corner", "typ_1p20V_25C", "--workers", "1"]) == 1
    assert not os.path.exists("build/lib/lugs_typ_1p20V_25C.lib")
    assert "lugs_inv_1 A to Y" in capsys.readouterr().err


def test_only_the_extracted_netlists_are_read(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit):
        char_main.main(["lugs_inv_1", "--netlists", str(tmp_path)])


def test_default_worker_count_is_nproc(tmp_path, monkeypatch):
    stale_project(tmp_path, monkeypatch, os.path.join(CASES, "no_subcircuit.spice"))
    asked = []

    def record(names, corner, netlists, folder, workers):
        asked.append((netlists, workers))
        raise MeasureError("stopped")

    monkeypatch.setattr(char_main, "characterise", record)
    assert char_main.main(["lugs_inv_1", "--corner", "typ_1p20V_25C"]) == 1
    assert asked == [({"lugs_inv_1": "build/extracted/lugs_inv_1.spice"}, len(os.sched_getaffinity(0)))]


# --------------------------------------------------------------
#  Liberty and Verilog views
# --------------------------------------------------------------

def inverter_result():
    loads = tuple(3.4e-15 * fanout for fanout in cell.FANOUTS)
    count = len(cell.SLEWS) * len(loads)
    rise = [Edge(1e-11 + index * 1e-12, 2e-11, 4e-15, 3e-15) for index in range(count)]
    fall = [Edge(0.8e-11 + index * 1e-12, 1.5e-11, 1e-17, 3e-15) for index in range(count)]
    return CellResult("lugs_inv_1", {"A": (3.4e-15, 3.3e-15)}, loads, {("Y", "A"): {"rise": rise, "fall": fall}},
                      [2e-11, 5e-11], [{"A": False}, {"A": True}])


def test_liberty_writes_no_invented_default_and_no_fill_leakage():
    text = liberty.library("lugs_typ_1p20V_25C", TYP, [inverter_result(), CellResult("lugs_fill")])
    for key in ("default_cell_leakage_power", "default_input_pin_cap", "default_output_pin_cap",
                "default_inout_pin_cap"):
        assert key not in text
    fill_part = text[text.index("cell (lugs_fill)"):]
    assert "leakage" not in fill_part
    assert "cell_leakage_power : 35;" in text
    assert "default_max_transition : 0.512;" in text


def test_liberty_delays_and_index_read_back(tmp_path):
    path = tmp_path / "lugs.lib"
    path.write_text(liberty.library("lugs_typ_1p20V_25C", TYP, [inverter_result()]))
    tables = liberty.read_delays(str(path))["lugs_inv_1"][("Y", "A")]
    assert tables["index_1"] == pytest.approx([slew * 1e9 for slew in cell.SLEWS])
    assert tables["index_2"][3] == pytest.approx(0.0136)
    assert tables["cell_rise"][3][3] == pytest.approx(0.034)
    path.write_text(path.read_text().replace("index_2 (\"0.0034,", "index_2 (\"x,", 1))
    with pytest.raises(liberty.LibertyError, match="index_2"):
        liberty.read_delays(str(path))


def test_verilog_header_states_the_grid_point(tmp_path):
    path = tmp_path / "lugs.lib"
    path.write_text(liberty.library("lugs_typ_1p20V_25C", TYP, [inverter_result()]))
    arcs = liberty.read_delays(str(path))["lugs_inv_1"]
    text = verilog.model(RECIPES["lugs_inv_1"], arcs, str(path))
    assert "of lugs at index point\n// (4, 4): input slew 0.064 ns and load 0.0136 pF (fanout 4)." in text
    assert "(A => Y) = (0.0340, 0.0320);" in text
    assert "index point" not in verilog.model(RECIPES["lugs_tie"], {}, str(path))


# --------------------------------------------------------------
#  Fill bench
# --------------------------------------------------------------

def test_fill_figures_need_every_cell():
    cells = ["lugs_fill", "lugs_fill_2"]
    output = ("lugs_fill_leakage_pw = 0.000000e+00\nlugs_fill_capacitance_ff = 4.492e-02\n"
              "lugs_fill_2_leakage_pw = 0.000000e+00\nlugs_fill_2_capacitance_ff = 7.643e-02\n")
    assert fill.figures(output, cells)["lugs_fill_2_capacitance_ff"] == pytest.approx(0.07643)
    with pytest.raises(MeasureError, match="lugs_fill_2_capacitance_ff"):
        fill.figures(output.replace("lugs_fill_2_capacitance_ff", "other"), cells)
    with pytest.raises(MeasureError, match="unreadable"):
        fill.figures(output.replace("7.643e-02", "7.6x"), cells)
    with pytest.raises(MeasureError, match="not finite"):
        fill.figures(output.replace("7.643e-02", "nan"), cells)


def test_fill_bench_runs_only_under_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert fill.main(["lugs_fill"]) == 2
    assert fill.main([]) == 2


def test_fill_bench_against_a_hand_calculation(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.sp"
    header.write_text("* no models are needed for a resistor and a capacitor\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(CASES, "rails.spice"))
    assert fill.main(["hand_rails"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # 1.2 V across 1 GOhm, and 1 fF between the rails
    assert float(values["hand_rails_leakage_pw"]) == pytest.approx(1.2 * 1.2 / 1e9 * 1e12, rel=0.01)
    assert float(values["hand_rails_capacitance_ff"]) == pytest.approx(1.0, rel=0.01)


def test_value_is_read_only_inside_the_waveform():
    time, values = [0.0, 1e-9, 2e-9], [0.0, 1.2, 1.2]
    assert value_at(time, values, 0.5e-9) == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="before"):
        value_at(time, values, -1e-12)
    with pytest.raises(MeasureError, match="after"):
        value_at(time, values, 2.001e-9)
