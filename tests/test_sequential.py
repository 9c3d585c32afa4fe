# ==============================================================
#  test_sequential.py  Flip-flop searches, tables and models
# ==============================================================

import pytest

from lugs import verilog
from lugs.char import liberty, search, sequential
from lugs.char.cell import Edge, SLEWS
from lugs.char.corners import CORNERS
from lugs.char.flop import DFRBP
from lugs.char.search import ITERATIONS, SearchError, judge, read_trials, works, worst

TYP  = CORNERS["typ_1p20V_25C"]
VDD  = TYP.vdd
EDGE = 0.1234e-9
FAR  = 0.18e-9


def setup_search():
    race = sequential.races(DFRBP)[("setup", True)][0]
    return search.Search(race, TYP, {"D": 32e-12, "CLK": 32e-12}, 5e-15, -0.5e-9, 0.5e-9, 1e-9, DFRBP.outputs)


def removal_search():
    race = sequential.races(DFRBP)[("removal", True)][0]
    return search.Search(race, TYP, {"RESET_B": 32e-12, "CLK": 32e-12}, 5e-15, -0.5e-9, 0.5e-9, 1e-9,
                         DFRBP.outputs)


def line(index, gap, good, q_end, q_delay, q_n_end, q_n_delay, glitch=1.0):
    return (f"trial {index} gap {gap:.6g} good {int(good)} o0_end {q_end:.6g} o0_delay {q_delay:.6g} "
            f"o0_glitch {glitch:.6g} o1_end {q_n_end:.6g} o1_delay {q_n_delay:.6g} o1_glitch {glitch:.6g}")


def printed(entry, edge=EDGE, count=ITERATIONS + 2):
    """What the deck prints for a cell that captures D, at its usual delay, from gap edge upwards."""
    low, high, lines = entry.low, entry.high, []
    for index in range(count):
        gap = high if index == 0 else low if index == 1 else (low + high) / 2
        good = gap >= edge
        if good:
            lines.append(line(index, gap, True, VDD, FAR, 0.0, FAR))
        else:
            lines.append(line(index, gap, False, 0.0, -1, VDD, -1))
        if index > 1:
            low, high = (low, gap) if good else (gap, high)
    return "\n".join(["ngspice-45 done", *lines, ""])


# --------------------------------------------------------------
#  One trial at its bounds
# --------------------------------------------------------------

def test_push_out_just_inside_and_just_outside_its_bound():
    race, limit = setup_search().race, FAR * (1 + search.PUSH_OUT)
    inside = {"o0_end": VDD, "o0_delay": limit * 0.999, "o1_end": 0.0, "o1_delay": FAR}
    outside = {**inside, "o0_delay": limit * 1.001}
    assert works(inside, race, DFRBP, VDD, [FAR, FAR])
    assert not works(outside, race, DFRBP, VDD, [FAR, FAR])


def test_end_level_just_inside_and_just_outside_its_bound():
    race = setup_search().race
    trial = {"o0_end": VDD * (1 - search.END_SHARE) + 1e-3, "o0_delay": FAR, "o1_end": 0.0, "o1_delay": FAR}
    assert works(trial, race, DFRBP, VDD, [FAR, FAR])
    trial["o0_end"] = VDD * (1 - search.END_SHARE) - 1e-3
    assert not works(trial, race, DFRBP, VDD, [FAR, FAR])


def test_standing_output_glitch_just_inside_and_just_outside_its_bound():
    race = removal_search().race
    trial = {"o0_end": 0.0, "o0_glitch": search.GLITCH_SHARE * 0.99, "o1_end": VDD,
             "o1_glitch": 0.0}
    assert works(trial, race, DFRBP, VDD, [-1, -1])
    trial["o0_glitch"] = search.GLITCH_SHARE * 1.01
    assert not works(trial, race, DFRBP, VDD, [-1, -1])


# --------------------------------------------------------------
#  A whole search, judged again
# --------------------------------------------------------------

def test_search_lands_just_above_the_edge():
    entry = setup_search()
    found = judge(read_trials(printed(entry)), entry, DFRBP)
    resolution = (entry.high - entry.low) / 2 ** ITERATIONS
    assert EDGE <= found <= EDGE + resolution


def test_missing_trials_fail():
    entry = setup_search()
    with pytest.raises(SearchError, match="trials"):
        judge(read_trials(printed(entry, count=ITERATIONS)), entry, DFRBP)


def test_no_output_at_all_fails():
    assert read_trials("ngspice-45 done\n") == []
    entry = setup_search()
    with pytest.raises(SearchError):
        judge([], entry, DFRBP)


def test_garbled_trial_line_fails():
    text = printed(setup_search()).replace("o0_delay", "o0_dly", 1)
    with pytest.raises(SearchError, match="garbled"):
        read_trials(text)
    text = printed(setup_search()).replace(" good 1 ", " good nan? ", 1)
    with pytest.raises(SearchError):
        read_trials(text)


def test_trials_out_of_order_fail():
    lines = printed(setup_search()).splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    with pytest.raises(SearchError, match="due"):
        read_trials("\n".join(lines))


def test_a_verdict_that_python_does_not_share_fails():
    entry = setup_search()
    trials = read_trials(printed(entry))
    trials[4]["good"] = 1.0 - trials[4]["good"]
    with pytest.raises(SearchError, match="judged"):
        judge(trials, entry, DFRBP)


def test_undecided_bracket_fails():
    entry = setup_search()
    with pytest.raises(SearchError, match="narrow end"):
        judge(read_trials(printed(entry, edge=entry.low - 1e-12)), entry, DFRBP)
    with pytest.raises(SearchError, match="wide end"):
        judge(read_trials(printed(entry, edge=entry.high + 1e-12)), entry, DFRBP)


def test_a_pulse_that_works_at_its_own_edges_takes_them():
    race = sequential.pulse_races(DFRBP)[("CLK", True)][0]
    entry = search.Search(race, TYP, {"CLK": 32e-12}, 5e-15, 54e-12, 0.6e-9, 1e-9, DFRBP.outputs)
    assert race.after and not race.bit
    assert judge(read_trials(printed(entry, edge=entry.low - 1e-12)), entry, DFRBP) == entry.low


# --------------------------------------------------------------
#  Worst start state
# --------------------------------------------------------------

def test_worst_of_unequal_results_in_both_orders():
    assert worst({"D": 0.12e-9, "!D": 0.15e-9}) == ("!D", 0.15e-9)
    assert worst({"!D": 0.15e-9, "D": 0.12e-9}) == ("!D", 0.15e-9)
    assert worst({"D": -0.03e-9, "!D": -0.05e-9}) == ("D", -0.03e-9)
    assert worst({"!D": -0.05e-9, "D": -0.03e-9}) == ("D", -0.03e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(SearchError):
        worst({})


# --------------------------------------------------------------
#  Description, races and start states
# --------------------------------------------------------------

def test_legal_states_hold_the_bit_at_zero_under_clear():
    states = DFRBP.states()
    assert len(states) == 12
    assert all(not bit for inputs, bit in states if not inputs["RESET_B"])
    assert DFRBP.when(*states[0]) == "!CLK & !D & !RESET_B & !Q & Q_N"


def test_each_race_starts_where_its_late_event_decides_the_output():
    for (kind, rising), (race,) in sequential.races(DFRBP).items():
        if kind in ("setup", "hold"):
            assert race.pin == "D" and race.related == "CLK"
            assert race.after != race.bit
            assert (race.first if kind == "setup" else race.second) == ("D", rising)
    removal = sequential.races(DFRBP)[("removal", True)][0]
    assert removal.after == removal.bit is False


def test_preamble_reaches_a_stored_one_with_the_clock_high():
    start = {"CLK": True, "D": False, "RESET_B": True}
    assert search.preamble(DFRBP, start, True) == [("RESET_B", True), ("CLK", True), ("CLK", False),
                                                    ("CLK", True), ("D", False)]
    assert search.power_up(DFRBP, start, True) == {"CLK": False, "RESET_B": False, "D": True}


def test_deck_brackets_and_iterates_in_one_run(tmp_path):
    entry = setup_search()
    job = sequential.Job("sg13g2_dfrbp_1", TYP, str(tmp_path / "cell.spice"), str(tmp_path))
    (tmp_path / "cell.spice").write_text(".subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS\n.ends\n")
    text = search.deck(job, DFRBP, entry)
    assert [line.split()[0] for line in text.splitlines() if line.strip()].count("tran") == 1
    assert f"while k < {ITERATIONS + 2}" in text
    assert "cross=last" in text and "alter @vd[pwl]" in text


# --------------------------------------------------------------
#  Liberty and Verilog of a flip-flop
# --------------------------------------------------------------

def flop_result():
    result = sequential.FlopResult("sg13g2_dfrbp_1", DFRBP, area=52.6)
    result.capacitance = {"CLK": (3e-15, 3e-15), "D": (2e-15, 2e-15), "RESET_B": (5e-15, 5e-15)}
    result.loads = tuple(5e-15 * fanout for fanout in sequential.FANOUTS)
    edge = Edge(0.2e-9, 0.05e-9, 1e-14, 0.0)
    grid = [edge] * (len(SLEWS) * len(result.loads))
    result.tables = {("Q", "CLK"): {"rise": grid, "fall": grid}, ("Q_N", "CLK"): {"rise": grid, "fall": grid},
                     ("Q", "RESET_B"): {"fall": grid}, ("Q_N", "RESET_B"): {"rise": grid}}
    square = [[0.1e-9 + 0.01e-9 * row + 0.001e-9 * column for column in range(4)] for row in range(4)]
    result.constraints = {(kind, rising): square for kind in ("setup", "hold") for rising in (True, False)}
    result.constraints.update({("recovery", True): square, ("removal", True): square})
    result.pulses = {("CLK", True): [0.1e-9] * 4, ("CLK", False): [0.2e-9] * 4, ("RESET_B", False): [0.3e-9] * 4}
    result.clock_power = {bit: {"rise": [1e-15] * len(SLEWS), "fall": [2e-15] * len(SLEWS)} for bit in (0, 1)}
    result.states = DFRBP.states()
    result.leakage = [5e-10] * len(result.states)
    return result


def test_flop_liberty_reads_back_and_feeds_the_model(tmp_path):
    path = tmp_path / "flop.lib"
    path.write_text(liberty.library("flop", TYP, [flop_result()]))
    text = path.read_text()
    assert 'clocked_on : "CLK";' in text and 'clear : "!RESET_B";' in text
    arcs = liberty.read_flop(str(path), "sg13g2_dfrbp_1")
    kinds = {(pin, related, kind) for pin, found in arcs.items() for related, kind, _ in found}
    assert ("D", "CLK", "setup_rising") in kinds and ("RESET_B", "CLK", "removal_rising") in kinds
    assert liberty.read_delays(str(path)) == {}
    model = verilog.flop_model("sg13g2_dfrbp_1", DFRBP, arcs, str(path))
    assert "$setuphold (posedge CLK, posedge D, 0.1110, 0.1110);" in model
    assert "$recrem (posedge RESET_B, posedge CLK, 0.1110, 0.1110);" in model
    assert "$width (negedge RESET_B, 0.3000);" in model
    assert "(posedge CLK => (Q_N -: D)) = (0.2000, 0.2000);" in model


def test_model_without_a_constraint_fails(tmp_path):
    result = flop_result()
    path = tmp_path / "flop.lib"
    path.write_text(liberty.library("flop", TYP, [result]).replace("removal_rising", "removal_falling"))
    with pytest.raises(liberty.LibertyError, match="removal_rising"):
        verilog.flop_model("sg13g2_dfrbp_1", DFRBP, liberty.read_flop(str(path), "sg13g2_dfrbp_1"), str(path))
