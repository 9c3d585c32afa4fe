# ==============================================================
#  test_study.py  Critical-charge search, bench and hand check
# ==============================================================

import math
import os

import pytest

from lugs.study import __main__ as study
from lugs.study import hand, kit, netlist, report, search, strike

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "study")
NAND2 = os.path.join(CASES, "lugs_nand2_1.spice")


def bisect(edge, low=search.LOW, high=search.HIGH, width=search.WIDTH, most=search.MOST):
    """Trials of the control script's search against a step at edge fC."""
    trials = [search.Trial(high, high >= edge), search.Trial(low, low >= edge)]
    if not trials[0].upset or trials[1].upset:
        return trials
    for _ in range(most):
        if (high - low) / low <= width:
            break
        charge = math.sqrt(low * high)
        trials.append(search.Trial(charge, charge >= edge))
        high, low = (charge, low) if charge >= edge else (high, charge)
    return trials


def printed(trials, count=None):
    lines = [f"trial {trial.charge:.10g} {int(trial.upset)}" for trial in trials]
    return "\n".join(lines + [f"search done {len(trials) - 2 if count is None else count}"])


# --------------------------------------------------------------
#  Verdict of one search
# --------------------------------------------------------------

def test_a_step_is_found_within_the_width_in_thirteen_iterations():
    result = search.judge(bisect(25.0))
    assert result.found and result.iterations == 13
    assert 25.0 <= result.charge <= 25.0 * (1 + search.WIDTH)


def test_an_edge_just_under_the_top_is_found_and_one_just_over_is_a_miss():
    assert search.judge(bisect(999.0)).found
    over = search.judge(bisect(1001.0))
    assert not over.found and over.reason == "no upset up to 1000 fC" and over.charge is None


def test_a_node_that_never_upsets_is_a_miss_with_its_own_reason():
    result = search.judge([search.Trial(1000.0, False), search.Trial(0.01, False)])
    assert not result.found and result.reason == search.NO_UPSET


def test_an_upset_at_the_bottom_is_a_miss():
    result = search.judge([search.Trial(1000.0, True), search.Trial(0.01, True)])
    assert not result.found and result.reason == search.BELOW_RANGE


def test_a_search_that_needs_31_iterations_is_a_miss():
    trials = bisect(25.0, width=search.WIDTH / 2 ** 18, most=31)
    assert len(trials) - 2 == 31
    result = search.judge(trials)
    assert not result.found and result.reason == search.NOT_NARROWED


def test_a_width_just_over_the_limit_is_a_miss_and_just_under_is_found():
    def ended(ratio):
        return [search.Trial(1000.0, True), search.Trial(0.01, False),
                search.Trial(20.0, False), search.Trial(20.0 * ratio, True)]
    assert not search.judge(ended(1.0021)).found
    assert search.judge(ended(1.0019)).charge == pytest.approx(20.0 * 1.0019)


def test_trials_that_contradict_each_other_are_a_miss():
    trials = [search.Trial(1000.0, True), search.Trial(0.01, False),
              search.Trial(3.0, True), search.Trial(30.0, False)]
    result = search.judge(trials)
    assert not result.found and "not monotonic" in result.reason


def test_a_search_that_skips_the_range_ends_is_refused():
    with pytest.raises(search.SearchError):
        search.judge([search.Trial(500.0, True), search.Trial(0.01, False)])


# --------------------------------------------------------------
#  Least over nodes and states
# --------------------------------------------------------------

@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_the_least_of_unequal_results_is_reported_in_both_orders(order):
    searches = {("Y", "01", "n"): search.Search(charge=31.0), ("n1", "10", "n"): search.Search(charge=19.0),
                ("Y", "11", "p"): search.Search(charge=24.0)}
    if order == "descending":
        searches = dict(reversed(list(searches.items())))
    key, result = search.least(searches)
    assert (key, result.charge) == (("n1", "10", "n"), 19.0), "LEAST NOT REPORTED"


def test_a_miss_is_never_the_least_or_a_zero():
    searches = {("Y", "00", "n"): search.Search(reason=search.NO_UPSET),
                ("Y", "11", "p"): search.Search(charge=24.0)}
    assert search.least(searches)[1].charge == 24.0
    assert search.least({("Y", "00", "n"): search.Search(reason=search.NO_UPSET)}) is None


def test_misses_are_counted_and_a_netlist_without_a_found_search_fails():
    node = strike.Node("Y", strikes={("0", "n"): search.Search(reason=search.NO_UPSET),
                                     ("1", "p"): search.Search(reason=search.NOT_NARROWED)})
    lines, empty = study.figures({"lugs": (None, [node])})
    assert "qcrit_misses = 2" in lines and not any(line.startswith("qcrit_fc") for line in lines)
    assert empty == ["lugs"]


@pytest.mark.parametrize("lugs, kit_charge, ratio", [(20.0, 25.0, 0.8), (25.0, 20.0, 1.25)])
def test_the_ratio_is_lugs_over_kit(lugs, kit_charge, ratio):
    results = {label: (None, [strike.Node("Y", strikes={("0", "n"): search.Search(charge=charge)})])
               for label, charge in (("lugs", lugs), ("kit", kit_charge))}
    lines, empty = study.figures(results)
    assert lines[0] == f"qcrit_ratio = {ratio:g}" and not empty


# --------------------------------------------------------------
#  Printed trials
# --------------------------------------------------------------

def test_printed_trials_are_read_back():
    trials = bisect(25.0)
    assert search.read_trials(printed(trials)) == [search.Trial(float(f"{trial.charge:.10g}"), trial.upset)
                                                   for trial in trials]


@pytest.mark.parametrize("text", ["", "trial 1000 1\ntrial 0.01 0\n", "trial 1000 1\ntrial 0.01 x\nsearch done 0",
                                  "trial 1000 1\ntrial 0.01 0.5\nsearch done 0",
                                  "trial 1000 1\ntrial 0.01 0\ntrial 1 1\nsearch done 0"],
                         ids=["empty", "no end line", "garbled flag", "flag not 0 or 1", "count disagrees"])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(search.SearchError):
        search.read_trials(text)


# --------------------------------------------------------------
#  Netlist and kit load
# --------------------------------------------------------------

def test_nodes_and_diffusion_of_an_extracted_nand2():
    cell = netlist.read(NAND2, "lugs_nand2_1")
    assert netlist.nodes(cell, ("A", "B")) == ["Y", "n1"]
    assert cell.diffusion["Y"] == {"n", "p"} and cell.diffusion["n1"] == {"n"}


@pytest.mark.parametrize("name, text", [("lugs_inv_1", None), ("lugs_nand2_1", ".subckt lugs_nand2_1 A B Y VDD VSS\n"),
                                        ("lugs_nand2_1", ".subckt lugs_nand2_1 A B Y VDD VSS\nQ1 a b c\n.ends\n")],
                         ids=["no subcircuit", "no ends", "unread line"])
def test_a_wrong_netlist_fails(tmp_path, name, text):
    path = NAND2 if text is None else tmp_path / "cell.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(netlist.NetlistError):
        netlist.read(str(path), name)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(str(tmp_path / "none.spice"), "lugs_nand2_1")


@pytest.mark.parametrize("name, load", [("sg13g2_inv_1", 11.47), ("sg13g2_nand2_1", 11.54), ("sg13g2_a21oi_1", 12.06)])
def test_the_fixed_load_is_four_kit_first_inputs(name, load):
    assert kit.read_cell(name).load * 1e15 == pytest.approx(load, abs=0.005)


def test_a_kit_liberty_without_the_cell_or_unit_fails(tmp_path):
    with pytest.raises(kit.KitError):
        kit.read_cell("nokit_inv_1")
    path = tmp_path / "kit.lib"
    path.write_text("library (x) {\n cell (sg13g2_inv_1) {\n }\n}\n")
    with pytest.raises(kit.KitError, match="capacitive_load_unit"):
        kit.read_cell("sg13g2_inv_1", str(path))


# --------------------------------------------------------------
#  Bench runs in ngspice
# --------------------------------------------------------------

@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* no models, the bare node has no device\n")
    return str(path)


def test_bare_capacitor_gives_c_vdd_over_two(header, tmp_path):
    ratio, reason = hand.capacitor_ratio(header, 1.2, str(tmp_path / "run"))
    assert reason == "" and ratio == pytest.approx(1.0, abs=0.003)


def test_bare_capacitor_edges_just_under_and_over_the_top(header, tmp_path):
    under = 2 * 999e-15 / 1.2
    ratio, _ = hand.capacitor_ratio(header, 1.2, str(tmp_path / "under"), capacitance=under)
    assert ratio == pytest.approx(1.0, abs=0.003)
    ratio, reason = hand.capacitor_ratio(header, 1.2, str(tmp_path / "over"), capacitance=2 * 1001e-15 / 1.2)
    assert ratio is None and reason == "no upset up to 1000 fC"


def test_a_node_held_at_the_level_it_cannot_upset_is_not_struck(header, tmp_path):
    cell = hand.bare_node()
    cell.diffusion["node"] = {"p"}
    target = strike.Target("hand", cell, (), ("node",), "", 10e-15)
    nodes = strike.study(target, header, 1.2, str(tmp_path / "run"), workers=1)
    assert nodes[0].strikes == {} and nodes[0].reason.startswith("not struck")


def test_ngspice_failure_fails_the_search(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* broken\nrbroken a\n")
    with pytest.raises(strike.StrikeError):
        hand.capacitor_ratio(str(path), 1.2, str(tmp_path / "run"))


# --------------------------------------------------------------
#  Logically masked node-states
# --------------------------------------------------------------
# Each case is one struck node n, held at VDD by 1 TOhm, and one
# output Y. How Y hangs on n decides the case.

CASES_MASKED = {
    "masked":     ["ry Y VDD 1k"],
    "heavy":      ["cheavy n VSS 10p", "efollow Y VSS n VSS 1"],
    "coupled":    ["ccouple n Y 10f", "ry Y VDD 1g"],
    "pinned":     ["vpin n VSS 1.2", "ry Y VDD 1k"],
}


def masked_case(name):
    text = "\n".join([f".subckt {name}_node n Y VDD VSS", "rhold n VDD 1e12", *CASES_MASKED[name],
                      f".ends {name}_node"])
    cell = netlist.Cell(f"{name}_node", ["n", "Y", "VDD", "VSS"], text, diffusion={"n": {"n"}})
    return strike.Target("case", cell, (), ("Y",), "", 10e-15)


def struck(name, header, tmp_path):
    nodes = strike.study(masked_case(name), header, 1.2, str(tmp_path / name), workers=1)
    return nodes[0].strikes[("", "n")]


def test_a_masked_node_state_that_never_upsets_is_listed_apart_from_the_misses(header, tmp_path):
    result = struck("masked", header, tmp_path)
    assert result.masked and not result.found and not result.miss
    assert result.reason == "masked, no upset up to 1000 fC" and result.swing == pytest.approx(0, abs=1e-3)
    node = strike.Node("n", strikes={("", "n"): result})
    lines, _ = study.figures({"lugs": (None, [node])})
    assert "qcrit_misses = 0" in lines and "qcrit_masked = 1" in lines


def test_a_node_state_that_is_not_masked_and_never_upsets_stays_a_miss(header, tmp_path):
    result = struck("heavy", header, tmp_path)
    assert not result.masked and result.miss and result.reason == search.NO_UPSET
    node = strike.Node("n", strikes={("", "n"): result})
    lines, _ = study.figures({"lugs": (None, [node])})
    assert "qcrit_misses = 1" in lines and "qcrit_masked = 0" in lines


def test_a_masked_node_state_that_upsets_gives_its_figure(header, tmp_path):
    # Y falls by half of n's drop through 10 fF into the 10 fF load,
    # so it crosses 0.6 V at 10 fF * 0.6 V = 6 fC
    result = struck("coupled", header, tmp_path)
    assert result.masked and result.found and not result.miss
    assert result.charge == pytest.approx(6.0, rel=0.02)


def test_a_forced_operating_point_that_ngspice_cannot_solve_fails(header, tmp_path):
    with pytest.raises(strike.StrikeError):
        struck("pinned", header, tmp_path)


@pytest.mark.parametrize("level, expected", [(1.2 * 0.91, True), (1.2 * 0.89, False)])
def test_a_high_output_just_inside_and_just_past_the_share_of_the_rail(level, expected):
    assert strike.masked({"Y": 1.2}, {"Y": level}, ("Y",), 1.2) is expected


@pytest.mark.parametrize("level, expected", [(1.2 * 0.09, True), (1.2 * 0.11, False)])
def test_a_low_output_just_inside_and_just_past_the_share_of_the_rail(level, expected):
    assert strike.masked({"Y": 0.0}, {"Y": level}, ("Y",), 1.2) is expected


@pytest.mark.parametrize("outputs", [("X", "Y"), ("Y", "X")])
def test_one_output_that_leaves_its_rail_unmasks_in_either_order(outputs):
    free, forced = {"X": 1.2, "Y": 0.0}, {"X": 1.19, "Y": 0.9}
    assert strike.masked(free, forced, outputs, 1.2) is False
    assert strike.masked(free, {"X": 1.19, "Y": 0.01}, outputs, 1.2) is True


@pytest.mark.parametrize("text", ["", "forced - n w1 x", "forced - n w9 1.2", "forced - n w1 1.2\nforced - n w1 1.2"],
                         ids=["nothing printed", "garbled level", "unknown wire", "printed twice"])
def test_missing_or_garbled_forced_levels_fail(text):
    target = masked_case("masked")
    with pytest.raises(strike.StrikeError):
        strike.read_forced(text, target, "n", [("", "n")])


# --------------------------------------------------------------
#  Report tables
# --------------------------------------------------------------

def node(name, *keys, charge=20.0):
    return {"name": name, "reason": "", "strikes": [{"state": state, "sense": sense, "charge": charge,
                                                     "reason": "" if charge else search.NO_UPSET}
                                                    for state, sense in keys]}


def test_kit_inner_nodes_pair_by_the_states_that_strike_them():
    lugs = {"nodes": [node("Y", ("00", "n"), ("11", "p")), node("n1", ("10", "n"))]}
    kit_cell = {"nodes": [node("net1", ("10", "n")), node("Y", ("00", "n"), ("11", "p"))]}
    assert report.pairing(lugs, kit_cell) == {"Y": "Y", "n1": "net1"}


def test_a_miss_reaches_the_miss_list_and_never_the_least():
    netlist = {"label": "lugs", "cell": "lugs_inv_1", "inputs": ["A"], "load_ff": 11.47,
               "nodes": [node("Y", ("0", "n"), charge=None), node("Z", ("1", "p"), charge=30.0)]}
    records = {("typ_1p20V_25C", "lugs_inv_1"): {"netlists": [netlist]}}
    assert report.least_text(netlist) == "30.00"
    assert report.misses(records) == ["typ_1p20V_25C, lugs lugs_inv_1, node Y, state 0, n-strike: "
                                      "no upset up to 1000 fC"]


def test_a_missing_record_fails_the_report(tmp_path):
    with pytest.raises(report.ReportError, match="no readable study record"):
        report.read_records(str(tmp_path))


def test_a_masked_node_state_is_counted_apart_and_printed_with_its_swing():
    masked = node("Sb", ("000", "n"), charge=None)
    masked["strikes"][0].update(masked=True, reason=search.MASKED, swing=0.042)
    upset = node("Sb", ("100", "p"), charge=12.5)
    upset["strikes"][0]["masked"] = True
    assert report.charge_text(masked["strikes"][0]) == ("masked, no upset up to 1000 fC, output moved 0.042 V "
                                                       "at the top")
    assert report.charge_text(upset["strikes"][0]) == "12.50, masked"
    assert report.is_masked_miss(masked["strikes"][0]) and not report.is_masked_miss(upset["strikes"][0])
