# ==============================================================
#  test_well.py  Well-lift model: body resistance, lift and onset
# ==============================================================

import math
import os
import subprocess
import sys
from dataclasses import replace

import klayout.db as db
import pytest

from lugs import template as t
from lugs.recipes import RECIPES
from lugs.study import netlist, search, strike, well
from tests.layouts import nmos_case

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SHEET = well.NOMINAL.pwell_sheet


# --------------------------------------------------------------
#  Hand-drawn case
# --------------------------------------------------------------
# One NMOS of 1.0 x 0.5 um Activ between VSS and Y with its gate on
# A, and ptap strips 0.16 um wide, each with one contact as wide as
# the strip.

BELOW = ((-1000, -860, 2000, -700), (1420, -860, 1580, -700))
RIGHT = ((1700, -1000, 1860, 2000), (1700, 1420, 1860, 1580))


def write_case(path, taps, implant=True, islands=()):
    """The hand-drawn NMOS with ptap strips, each (strip, contact or None)."""
    return nmos_case(path, [strip for strip, _ in taps], [contact for _, contact in taps if contact], implant,
                     islands=islands)


def only_body(path, constants=well.NOMINAL):
    found = well.bodies(path, "case", constants)
    assert len(found) == 1
    return found[0]


def hand_tie(gap, facing, path):
    return SHEET * gap / facing + 7.0 * path / 0.16 + 17.0


@pytest.mark.parametrize("tap, side, gap, facing, path", [
    (BELOW, "below", 0.7, 1.0, 0.92),
    (RIGHT, "right", 0.7, 0.5, 1.17),
])
def test_a_rectangle_of_well_between_device_and_strip(tmp_path, tap, side, gap, facing, path):
    body = only_body(write_case(tmp_path / "case.gds", [tap]))
    assert (body.kind, body.gate, body.ends) == ("n", "A", ("VSS", "Y"))
    [tie] = body.ties
    assert tie.side == side and tie.gap == pytest.approx(gap) and tie.facing == pytest.approx(facing)
    assert tie.well == pytest.approx(SHEET * gap / facing)
    assert tie.path == pytest.approx(path) and tie.strip == pytest.approx(0.16)
    assert body.resistance == pytest.approx(hand_tie(gap, facing, path))


def test_a_strip_one_unit_inside_the_device_edge_faces_it_and_one_at_the_edge_does_not(tmp_path):
    inside = ((1700, 499, 1860, 2000), (1700, 1800, 1860, 1960))
    [tie] = only_body(write_case(tmp_path / "inside.gds", [inside])).ties
    assert tie.facing == pytest.approx(0.001)
    level = ((1700, 500, 1860, 2000), (1700, 1800, 1860, 1960))
    with pytest.raises(well.WellError, match="no ptap Activ faces"):
        well.bodies(write_case(tmp_path / "level.gds", [level]), "case")


# --------------------------------------------------------------
#  Strips in parallel
# --------------------------------------------------------------
# The rail strip and the mid strip of architecture 6.3, at gaps of
# 0.33 and 0.48 um over the whole device, each with a contact 0.92
# um along the strip from the middle of the device.

RAIL_SIDE = ((-1000, -490, 2000, -330), (1420, -490, 1580, -330))
MID_SIDE  = ((-1000, 980, 2000, 1140), (1420, 980, 1580, 1140))
WELL_ONLY = replace(well.NOMINAL, tap_sheet=0.0, contact=0.0)


@pytest.mark.parametrize("taps", [[RAIL_SIDE, MID_SIDE], [MID_SIDE, RAIL_SIDE]])
def test_two_strips_at_unequal_gaps_tie_the_body_in_parallel(tmp_path, taps):
    body = only_body(write_case(tmp_path / "case.gds", taps))
    rail, mid = hand_tie(0.33, 1.0, 0.92), hand_tie(0.48, 1.0, 0.92)
    assert sorted(tie.side for tie in body.ties) == ["above", "below"]
    assert body.resistance == pytest.approx(rail * mid / (rail + mid))


def test_the_mid_strip_lowers_the_well_resistance_by_the_gap_ratio(tmp_path):
    alone = only_body(write_case(tmp_path / "alone.gds", [RAIL_SIDE]), WELL_ONLY)
    both = only_body(write_case(tmp_path / "both.gds", [RAIL_SIDE, MID_SIDE]), WELL_ONLY)
    assert alone.resistance / both.resistance == pytest.approx((0.33 + 0.48) / 0.48)
    assert alone.resistance / both.resistance == pytest.approx(1.69, abs=0.01)


@pytest.mark.parametrize("values", [[1000.0, 3000.0], [3000.0, 1000.0]])
def test_ties_combine_in_parallel_in_either_order(values):
    assert well.parallel(values) == pytest.approx(750.0)


@pytest.mark.parametrize("values", [[], [1000.0, 0.0], [-1000.0]])
def test_no_ties_or_a_tie_without_resistance_fails(values):
    with pytest.raises(well.WellError, match="no parallel resistance"):
        well.parallel(values)


# --------------------------------------------------------------
#  Strips seen through other Activ
# --------------------------------------------------------------

NEAR = ((1400, -1000, 1560, 2000), (1400, 1420, 1560, 1580))


@pytest.mark.parametrize("taps", [[NEAR, RIGHT], [RIGHT, NEAR]])
def test_a_strip_behind_a_nearer_strip_ties_nothing(tmp_path, taps):
    [tie] = only_body(write_case(tmp_path / "case.gds", taps)).ties
    assert tie.gap == pytest.approx(0.4) and tie.facing == pytest.approx(0.5)


@pytest.mark.parametrize("island, facing", [
    ((1300, -300, 1450, 250), 0.25),
    ((1300, -300, 1450, 1), 0.499),
    ((1300, -300, 1450, 0), 0.5),
    ((1300, 499, 1450, 800), 0.499),
    ((1300, 500, 1450, 800), 0.5),
])
def test_a_diffusion_in_the_well_shadows_the_stretch_of_strip_behind_it(tmp_path, island, facing):
    [tie] = only_body(write_case(tmp_path / "case.gds", [RIGHT], islands=[island])).ties
    assert tie.gap == pytest.approx(0.7) and tie.facing == pytest.approx(facing)
    assert tie.well == pytest.approx(SHEET * 0.7 / facing)


def test_a_diffusion_across_the_whole_well_leaves_no_strip_facing(tmp_path):
    with pytest.raises(well.WellError, match="no ptap Activ faces"):
        well.bodies(write_case(tmp_path / "case.gds", [RIGHT], islands=[(1300, -300, 1450, 800)]), "case")


def test_a_tap_without_a_contact_fails(tmp_path):
    with pytest.raises(well.WellError, match="reaches no contact"):
        well.bodies(write_case(tmp_path / "case.gds", [(BELOW[0], None)]), "case")


def test_a_tap_without_its_implant_fails(tmp_path):
    with pytest.raises(well.WellError, match="no ptap Activ"):
        well.bodies(write_case(tmp_path / "case.gds", [BELOW], implant=False), "case")


def test_a_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(well.WellError, match="no GDS"):
        well.bodies(str(tmp_path / "absent.gds"), "case")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a layout")
    with pytest.raises(well.WellError, match="cannot read"):
        well.bodies(str(garbled), "case")


def test_a_cell_without_a_kit_cell_or_a_readable_netlist_fails(tmp_path):
    with pytest.raises(well.WellError, match="no kit cell"):
        well.well_lift("lugs_tie", {}, {}, "header.spice", 1.2, str(tmp_path))
    with pytest.raises(well.WellError, match="no GDS or netlist given for kit"):
        given = {"lugs": "", "unringed": ""}
        well.well_lift("lugs_inv_1", given, given, "header.spice", 1.2, str(tmp_path))
    absent = {label: str(tmp_path / "absent") for label in well.PREFIXES}
    with pytest.raises(well.WellError, match="cannot read"):
        well.well_lift("lugs_inv_1", absent, absent, "header.spice", 1.2, str(tmp_path))


# --------------------------------------------------------------
#  Netlist devices on the GDS
# --------------------------------------------------------------

def case_cell(gate):
    text = "\n".join([".subckt case A Y VDD VSS", f"X0 Y {gate} VSS VSS sg13_lv_nmos w=1u l=0.13u",
                      ".ends case"])
    return netlist.Cell("case", ["A", "Y", "VDD", "VSS"], text, {"Y": {"n"}, "VSS": {"n"}})


def test_a_netlist_device_takes_the_body_of_its_gds_device(tmp_path):
    devices = well.matched(case_cell("A"), well.bodies(write_case(tmp_path / "case.gds", [BELOW]), "case"))
    assert [device.name for device in devices] == ["X0"]
    assert devices[0].body.ties[0].gap == pytest.approx(0.7) and devices[0].other("Y") == "VSS"


def test_a_netlist_device_missing_on_the_gds_fails(tmp_path):
    found = well.bodies(write_case(tmp_path / "case.gds", [BELOW]), "case")
    with pytest.raises(well.WellError, match="no device on the GDS matches X0"):
        well.matched(case_cell("B"), found)


# --------------------------------------------------------------
#  Printed lifts
# --------------------------------------------------------------

FORWARD = well.NOMINAL.forward


def trials(*flags):
    return [search.Trial(charge, flag) for charge, flag in zip((1000.0, 0.01, 3.0), flags)]


@pytest.mark.parametrize("peak, upset, agrees", [
    (FORWARD * (1 + 2 * well.PRINTED), True,  True),
    (FORWARD * (1 + 2 * well.PRINTED), False, False),
    (FORWARD * (1 - 2 * well.PRINTED), False, True),
    (FORWARD * (1 - 2 * well.PRINTED), True,  False),
    (FORWARD * (1 + well.PRINTED / 2), False, True),
    (FORWARD * (1 - well.PRINTED / 2), True,  True),
])
def test_a_flag_must_agree_with_a_peak_past_the_printed_digits(peak, upset, agrees):
    lifts = [(1000.0, 1.1), (0.01, 0.0), (3.0, peak)]
    if agrees:
        well.check_lifts(trials(True, False, upset), lifts, FORWARD)
    else:
        with pytest.raises(well.WellError, match="reads upset"):
            well.check_lifts(trials(True, False, upset), lifts, FORWARD)


@pytest.mark.parametrize("text, message", [
    ("lift 1000 1.1\nlift 0.01 abc\n", "unreadable lift line"),
    ("lift 1000 1.1\nlift 0.01\n", "unreadable lift line"),
    ("lift 1000 1.1\nlift 0.01 nan\n", "holds no charge and peak"),
    ("lift 1000 1.1\n", "2 trials but 1 lifts"),
    ("lift 1000 1.1\nlift 0.02 0.0\n", "does not follow the trial"),
])
def test_missing_or_garbled_lift_lines_fail(text, message):
    output = text + "trial 1000 1\ntrial 0.01 0\nsearch done 0\n"
    with pytest.raises(well.WellError, match=message):
        well.judged(output, FORWARD)


# --------------------------------------------------------------
#  Model deck in ngspice
# --------------------------------------------------------------
# A stand-in sg13_lv_nmos holds only a capacitor from body to
# source, so that a body held by 1 TOhm lifts by Q / C and the
# onset is C times the forward voltage, and a body on a resistor
# alone lifts by R times the pulse's peak current.

HOLD = 1e12


def hand_onset(tmp_path, capacitance, resistance):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([f".param cbody={capacitance:.6g}",
                                 ".subckt sg13_lv_nmos d g s b w=1u l=1u",
                                 "cbody b s {cbody}",
                                 ".ends sg13_lv_nmos", ""]))
    text = "\n".join([".subckt hand_well Y VDD VSS", "X0 Y VSS VSS VSS sg13_lv_nmos w=1u l=1u",
                      f"rhold Y VDD {HOLD:g}", ".ends hand_well"])
    cell = netlist.Cell("hand_well", ["Y", "VDD", "VSS"], text, {"Y": {"n"}, "VSS": {"n"}})
    device = well.Device("X0", "n", "Y", "VSS", "VSS", "VSS",
                         well.Body("n", "VSS", ("VSS", "Y"), db.Box(), [well.Tie("below", well=resistance)]))
    target = strike.Target("hand", cell, (), ("Y",), "", 10e-15)
    found = well.onsets(target, [device], str(header), 1.2, str(tmp_path / "run"), FORWARD)
    assert [(onset.node, onset.sense, onset.device) for onset in found] == [("Y", "n", "X0")]
    return found[0].result


def test_a_body_capacitance_lifts_at_c_times_the_forward_voltage(tmp_path):
    result = hand_onset(tmp_path, 100e-15, HOLD)
    assert result.found and result.charge == pytest.approx(100 * FORWARD, rel=2 * search.WIDTH)


def test_a_body_resistor_lifts_at_the_pulse_peak(tmp_path):
    rise, fall = strike.RISE, strike.FALL
    peak = math.log(fall / rise) * fall * rise / (fall - rise)
    share = (math.exp(-peak / fall) - math.exp(-peak / rise)) / (fall - rise)
    result = hand_onset(tmp_path, 1e-18, 1000.0)
    assert result.found and result.charge == pytest.approx(FORWARD / (1000.0 * share) * 1e15, rel=0.01)


@pytest.mark.parametrize("edge, found, reason", [
    (999.0, True, ""),
    (1001.0, False, search.NO_UPSET),
    (0.0101, True, ""),
    (0.0099, False, search.BELOW_RANGE),
])
def test_an_onset_just_inside_and_just_past_each_end_of_the_range(tmp_path, edge, found, reason):
    result = hand_onset(tmp_path, edge * 1e-15 / FORWARD, HOLD)
    assert result.found == found and result.reason == reason
    if found:
        assert result.charge == pytest.approx(edge, rel=2 * search.WIDTH)


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------
# well_lift is replaced by a stand-in that fails at the named
# range ends, so that the command's own handling is all that runs.

@pytest.mark.parametrize("failing, code", [((), 0), ((2000.0,), 1), ((500.0, 2000.0), 1)])
def test_a_failed_range_end_fails_the_cell_while_the_other_ends_still_run(tmp_path, monkeypatch, capsys,
                                                                         failing, code):
    def stand_in(cell, gds, netlists, header, vdd, folder, constants=well.NOMINAL, workers=1):
        if constants.nwell_sheet in failing:
            raise well.WellError("ngspice reported 'Warning: singular matrix'")
        return well.WellLift(cell, {}, {"well_lift_ratio": 2.0})

    monkeypatch.setattr(well, "well_lift", stand_in)
    assert well.main(["lugs_inv_1", "--out", str(tmp_path)]) == code
    out, err = capsys.readouterr()
    ends = [line for line in out.splitlines() if line.startswith("  at ")]
    assert len(ends) == len(well.range_ends())
    assert sum(line.endswith("no figure, failed") for line in ends) == len(failing)
    assert err.count("singular matrix") == len(failing)


# --------------------------------------------------------------
#  Built inverter
# --------------------------------------------------------------

@pytest.fixture(scope="module")
def inverters(tmp_path_factory):
    """Bodies of lugs_inv_1 by kind, as built with and without its rings."""
    folder = tmp_path_factory.mktemp("inverters")
    found = {}
    for flags, label in (([], "ringed"), (["--unringed"], "unringed")):
        result = subprocess.run([sys.executable, "-m", "lugs.generate", *flags, "--out", str(folder / label),
                                 "lugs_inv_1"], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        found[label] = {body.kind: body for body in well.bodies(str(folder / label / "lugs_inv_1.gds"), "lugs_inv_1")}
    return found


# The NMOS faces the VSS rail strip, the mid ptap strip and both
# side strips. Rail contacts are centred on the cell edge in every
# site, and a tap path runs along the strips to the nearest one.

def test_the_inverter_nmos_matches_a_hand_figure_over_all_four_ptap_strips(inverters):
    recipe = RECIPES["lugs_inv_1"]
    left, right = recipe.start / 1000, recipe.end(1) / 1000
    bottom, top = t.NMOS_BOTTOM / 1000, (t.NMOS_BOTTOM + recipe.nmos.width) / 1000
    width = recipe.sites * t.SITE_WIDTH / 1000
    rail, strip, mid = t.RAIL_ACTIV / 1000, t.STRIP / 1000, t.PTAP_MID[0] / 1000
    contact = t.CONTACT / 2000
    sites = [(t.SITE_WIDTH / 2 + t.SITE_WIDTH * k) / 1000 for k in range(recipe.sites)]
    first, last = sites[0] - contact, sites[-1] + contact
    middle, level = (left + right) / 2, (bottom + top) / 2

    def tie(gap, facing, path, narrow):
        return SHEET * gap / facing + 7.0 * path / narrow + 17.0

    below = tie(bottom - rail, right - left, min(abs(middle - site) for site in sites) - contact + rail - contact,
                2 * rail)
    above = tie(mid - top, right - left, middle - strip + first - strip + mid - contact, strip)
    beside_left = tie(left - strip, top - bottom, level - contact + first - strip, strip)
    beside_right = tie(width - strip - right, top - bottom, level - contact + width - strip - last, strip)
    hand = 1 / (1 / below + 1 / above + 1 / beside_left + 1 / beside_right)

    body = inverters["ringed"]["n"]
    assert sorted(each.side for each in body.ties) == ["above", "below", "left", "right"]
    assert body.resistance == pytest.approx(hand, rel=0.01)
    assert inverters["unringed"]["n"].resistance == pytest.approx(below, rel=0.01)


def test_rings_lower_both_bodies_of_the_inverter(inverters):
    ringed, unringed = inverters["ringed"], inverters["unringed"]
    assert [tie.side for tie in unringed["n"].ties] == ["below"]
    assert [tie.side for tie in unringed["p"].ties] == ["above"]
    assert ringed["n"].resistance < unringed["n"].resistance / 2
    assert ringed["p"].resistance < unringed["p"].resistance / 2
