# ==============================================================
#  test_rings.py  Ring continuity on built and cut cells
# ==============================================================

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from lugs import rings
from lugs import template as t
from lugs.recipes import RECIPES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def cut(source, name, layer, box, target):
    """Copies a built cell with one box removed from one layer."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    index = layout.layer(*t.LAYERS[layer])
    kept = db.Region(cell.shapes(index)) - db.Region(db.Box(*box))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    layout.write(str(target))
    return target


def cut_cell(built, tmp_path, name, layer, box):
    return rings.check_cell(str(cut(built / f"{name}.gds", name, layer, box, tmp_path / f"{name}.gds")), name)


# --------------------------------------------------------------
#  Built cells and rows
# --------------------------------------------------------------

@pytest.mark.parametrize("name", [name for name, recipe in RECIPES.items() if recipe.nmos and recipe.pmos])
def test_every_built_cell_with_devices_has_closed_rings(built, name):
    verdict = rings.check_cell(str(built / f"{name}.gds"), name)
    assert verdict.passed, verdict.line()
    recipe = RECIPES[name]
    assert f"ptap encloses {pieces(recipe.nmos)} NMOS Activ in 1 hole" in verdict.detail
    assert f"ntap encloses {pieces(recipe.pmos)} PMOS Activ in 1 hole" in verdict.detail


# A row cut at a gate is drawn as one Activ piece more
def pieces(row):
    return 1 + row.gates.count(None)


def test_solid_fill_is_held_to_one_tap_piece_a_band(built):
    verdict = rings.check_cell(str(built / "lugs_fill.gds"), "lugs_fill")
    assert verdict.passed, verdict.line()
    assert verdict.detail == "solid, tap in one piece per band, ptap 1 piece, ntap 1 piece"


def test_ring_fill_is_held_to_a_closed_loop_around_its_interior(built):
    verdict = rings.check_cell(str(built / "lugs_fill_2.gds"), "lugs_fill_2")
    assert verdict.passed, verdict.line()
    assert verdict.detail == "ptap encloses 1 empty interior in 1 hole, ntap encloses 1 empty interior in 1 hole"


def test_diode_is_held_by_the_ptap_ring_and_the_empty_ntap_ring_by_its_interior(built):
    verdict = rings.check_cell(str(built / "lugs_diode.gds"), "lugs_diode")
    assert verdict.passed, verdict.line()
    assert verdict.detail == "ptap encloses 1 NMOS Activ in 1 hole, ntap encloses 1 empty interior in 1 hole"


@pytest.mark.parametrize("band, told", [((0, 100, 150, 1600), "ptap leaves NMOS Activ"),
                                        ((0, 2500, 150, 4800), "ntap leaves the interior")])
def test_diode_with_a_side_strip_cut_opens_its_ring(built, tmp_path, band, told):
    verdict = cut_cell(built, tmp_path, "lugs_diode", "Activ", band)
    assert not verdict.passed
    assert verdict.result == rings.RING_OPEN and told in verdict.detail


def test_interiors_lie_inside_the_strips_of_the_ring_fill(built):
    layout, cell = rings.read_layout(str(built / "lugs_fill_2.gds"), "lugs_fill_2")
    ptap, ntap = rings.interiors_of(layout, cell)
    assert [polygon.bbox() for polygon in ptap.each()] == [db.Box(150, 150, 810, 1700)]
    assert [polygon.bbox() for polygon in ntap.each()] == [db.Box(150, 2480, 810, 4890)]


def test_a_device_less_cell_unknown_to_the_recipes_is_held_to_a_loop(built, tmp_path):
    path = tmp_path / "case.gds"
    layout = db.Layout()
    layout.read(str(built / "lugs_fill.gds"))
    layout.rename_cell(layout.cell("lugs_fill").cell_index(), "case")
    layout.write(str(path))
    verdict = rings.check_cell(str(path), "case")
    assert not verdict.passed and verdict.result == rings.RING_OPEN
    assert "ptap fills the interior" in verdict.detail and "ntap fills the interior" in verdict.detail


def check_rows(folder, tmp_path, names=tuple(RECIPES)):
    names = list(names)
    return rings.check_rows([str(folder / f"{name}.gds") for name in names], names, str(tmp_path / "rows.gds"))


def failing_pairs(verdict):
    return sorted({part.split(" (")[0] for part in verdict.detail.split("; ")}, key=lambda pair: int(pair.split()[1]))


def pairs_ending_on(name, names=tuple(RECIPES)):
    number = 2 * list(names).index(name) + 1
    return [f"pair {number}", f"pair {number + 1}"]


def test_rows_of_every_cell_drawn_mirrored_and_flipped_pass(built, tmp_path):
    verdict = check_rows(built, tmp_path)
    assert verdict.passed, verdict.line()
    ringed = [recipe for recipe in RECIPES.values() if not recipe.solid]
    nmos = 2 * 2 * sum(1 for recipe in ringed if recipe.nmos or recipe.diode)
    pmos = 2 * 2 * sum(1 for recipe in ringed if recipe.pmos)
    nmos_activ = 2 * 2 * sum(pieces(recipe.nmos) if recipe.nmos else 1 for recipe in ringed
                             if recipe.nmos or recipe.diode)
    pmos_activ = 2 * 2 * sum(pieces(recipe.pmos) for recipe in ringed if recipe.pmos)
    assert f"ptap encloses {nmos_activ} NMOS Activ and {4 * len(ringed) - nmos} empty interiors" in verdict.detail
    assert f"ntap encloses {pmos_activ} PMOS Activ and {4 * len(ringed) - pmos} empty interiors" in verdict.detail
    assert f"{2 * len(RECIPES)} row pairs of 2 x {2 * len(RECIPES)} cells" in verdict.detail


def test_every_cell_starts_and_ends_both_rows_drawn_and_mirrored():
    names = list(RECIPES)
    ends = {}
    for first in range(len(names)):
        for start in rings.STARTS:
            order, lower, upper = rings.row_plan(names, first, start)
            assert sorted(order) == sorted(names * 2)
            for row, mirrored in (("lower", lower), ("upper", upper)):
                for place in (0, len(order) - 1):
                    ends.setdefault((order[place], row, place > 0), set()).add(place in mirrored)
    for name in names:
        for row in ("lower", "upper"):
            for last in (False, True):
                assert ends[(name, row, last)] == {False, True}, (name, row, last)


def test_every_line_is_printed_with_its_verdict(built):
    line = rings.check_cell(str(built / "lugs_inv_1.gds"), "lugs_inv_1").line()
    assert line.split()[:3] == ["ring", "lugs_inv_1", "pass"]


# --------------------------------------------------------------
#  Cut rings
# --------------------------------------------------------------
# Coordinates follow the built inverter: ptap Activ from -0.15 to
# 1.85 um, side strips 0.15 um wide, cell 1.92 um wide.

@pytest.mark.parametrize("name, layer, box, place", [
    ("lugs_inv_1",   "Activ", (0, 600, 150, 1100),
     "ptap leaves NMOS Activ (0.540, 0.480)-(1.350, 1.120) um outside its holes, "
     "missing ring part (0.000, 0.600)-(0.150, 1.100) um"),
    ("lugs_inv_1",   "Activ", (1770, 3000, 1920, 3500),
     "ntap leaves PMOS Activ (0.540, 2.920)-(1.350, 4.040) um outside its holes, "
     "missing ring part (1.770, 3.000)-(1.920, 3.500) um"),
    ("lugs_inv_1",   "Activ", (800, 1700, 1000, 1850),
     "missing ring part (0.800, 1.700)-(1.000, 1.850) um"),
    ("lugs_inv_1",   "Activ", (800, -150, 1000, 150),
     "missing ring part (0.800, -0.150)-(1.000, 0.150) um"),
    ("lugs_inv_1",   "Activ", (0, -150, 150, 300),
     "missing ring part (0.000, -0.150)-(0.150, 0.300) um"),
    ("lugs_inv_1",   "pSD",   (-30, 600, 310, 1100),
     "missing ring part (0.000, 0.600)-(0.150, 1.100) um"),
    ("lugs_nand2_1", "Activ", (2250, 1000, 2400, 1300),
     "missing ring part (2.250, 1.000)-(2.400, 1.300) um"),
    ("lugs_inv_1",   "Activ", (0, 1700, 1920, 1850),
     "ring side missing, hole open along y 1.700 um, x 0.150..1.770 um"),
    ("lugs_inv_1",   "Activ", (0, 150, 150, 1700),
     "ring side missing, hole open along x 0.000 um, y 0.150..1.700 um"),
])
def test_a_cut_ring_fails_and_names_the_gap(built, tmp_path, name, layer, box, place):
    verdict = cut_cell(built, tmp_path, name, layer, box)
    assert not verdict.passed
    assert rings.RING_OPEN in verdict.line()
    assert place in verdict.detail


def test_a_solid_fill_cut_in_two_fails(built, tmp_path):
    verdict = cut_cell(built, tmp_path, "lugs_fill", "Activ", (0, 800, 480, 900))
    assert not verdict.passed
    assert "ptap in 2 pieces for 1 band" in verdict.detail


def test_a_missing_ptap_fails(built, tmp_path):
    verdict = cut_cell(built, tmp_path, "lugs_fill", "pSD", (-100, -300, 600, 2000))
    assert not verdict.passed
    assert "no ptap tap Activ" in verdict.detail


def test_a_ring_without_its_devices_fails(built, tmp_path):
    verdict = cut_cell(built, tmp_path, "lugs_nand2_1", "Activ", (0, 0, 2400, 1900))
    assert not verdict.passed
    assert "ptap leaves the interior" in verdict.detail and "no ptap ring near it" in verdict.detail


# --------------------------------------------------------------
#  Damaged ring fill (issue 9, item 1)
# --------------------------------------------------------------
# The eight survivors of the random draw and edits that keep both
# rings closed, built from the generated cell by the case script.

CASES = os.path.join(ROOT, "tests", "cases", "rings")
sys.path.insert(0, CASES)
import build_cuts  # noqa: E402


@pytest.fixture(scope="module")
def fill_2_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fill_2_cases")
    cuts = build_cuts.build(os.path.join(CASES, "fill_2_cuts.txt"), str(folder / "cuts"))
    harmless = build_cuts.build(os.path.join(CASES, "fill_2_harmless.txt"), str(folder / "harmless"))
    return cuts, harmless


def table_rows(name):
    return build_cuts.read_cases(os.path.join(CASES, name))


def table_cases(name):
    """Case ids of a table, each with the cell it edits."""
    return list(dict.fromkeys((row[0], row[1]) for row in table_rows(name)))


@pytest.mark.parametrize("case, cell, edit, layer, strip, box", table_rows("fill_2_cuts.txt"),
                         ids=[row[0] for row in table_rows("fill_2_cuts.txt")])
def test_a_damaged_ring_fill_fails_with_ring_open(fill_2_cases, case, cell, edit, layer, strip, box):
    verdict = rings.check_cell(fill_2_cases[0][case], cell)
    assert not verdict.passed and verdict.result == rings.RING_OPEN, verdict.line()
    kind = strip.split("_")[-1]
    assert f"{kind} leaves the interior" in verdict.detail
    assert verdict.detail.count("missing ring part") == 1


@pytest.mark.parametrize("case, cell, edit, layer, strip, box", table_rows("fill_2_harmless.txt"),
                         ids=[row[0] for row in table_rows("fill_2_harmless.txt")])
def test_an_edit_that_keeps_the_rings_passes(fill_2_cases, case, cell, edit, layer, strip, box):
    verdict = rings.check_cell(fill_2_cases[1][case], cell)
    assert verdict.passed, verdict.line()


def test_the_command_fails_on_a_damaged_ring_fill(built, fill_2_cases, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    shutil.copy(fill_2_cases[0]["m17"], folder / "lugs_fill_2.gds")
    result = run_command(["--gds", str(folder), "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    failed = [line.split()[:3] for line in result.stdout.splitlines() if rings.RING_OPEN in line]
    assert failed == [["ring", "lugs_fill_2", "RING"], ["ring", "rows", "RING"]]


def copy_with_cut(built, tmp_path, name, layer, box):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    cut(built / f"{name}.gds", name, layer, box, folder / f"{name}.gds")
    return folder


def test_a_cut_cell_opens_the_row(built, tmp_path):
    names = ["lugs_inv_1", "lugs_fill", "lugs_tie"]
    folder = copy_with_cut(built, tmp_path, "lugs_tie", "Activ", (800, 1700, 1000, 1850))
    verdict = check_rows(folder, tmp_path, names)
    assert not verdict.passed
    assert rings.RING_OPEN in verdict.line()

    # a mid strip is never abutted, so every copy of the tie opens
    assert verdict.detail.count("missing ring part") == 4 * 2 * len(names)
    assert failing_pairs(verdict) == [f"pair {number}" for number in range(1, 7)]

    # pair 1 has the tie at 2.40 um and its mirror image at 4.32 um;
    # the flipped row mirrors the first copy and draws the second
    first = [part for part in verdict.detail.split("; ") if part.startswith("pair 1 (")]
    for gap in ("(3.200, 1.700)-(3.400, 1.850)", "(5.240, 1.700)-(5.440, 1.850)",
                "(3.320, 8.230)-(3.520, 8.380)", "(5.120, 8.230)-(5.320, 8.380)"):
        assert sum(f"missing ring part {gap} um" in part for part in first) == 1


# --------------------------------------------------------------
#  Row ends (issue 9, item 2)
# --------------------------------------------------------------
# Inside a row the neighbour's side strip closes a cut one, so each
# of these fails only in the two row pairs that end on the cell.

def test_a_cut_left_ptap_strip_of_nand2_fails_at_the_row_ends(built, tmp_path):
    folder = copy_with_cut(built, tmp_path, "lugs_nand2_1", "Activ", (0, 600, 150, 1100))
    verdict = check_rows(folder, tmp_path)
    assert not verdict.passed and rings.RING_OPEN in verdict.line()
    drawn, _ = pairs_ending_on("lugs_nand2_1")
    assert failing_pairs(verdict) == pairs_ending_on("lugs_nand2_1")
    assert f"{drawn} (lugs_nand2_1 at the ends, lower row starts drawn): ptap leaves NMOS Activ" in verdict.detail
    assert verdict.detail.count("missing ring part (0.000, 0.600)-(0.150, 1.100) um") == 1


@pytest.mark.parametrize("layer, box", [
    ("Activ", (0, 600, 150, 1100)),
    ("pSD",   (810, 285, 960, 340)),
    ("Activ", (810, 3000, 960, 3500)),
], ids=["left ptap Activ", "right ptap pSD", "right ntap Activ"])
def test_a_cut_side_strip_of_fill_2_fails_at_the_row_ends(built, tmp_path, layer, box):
    folder = copy_with_cut(built, tmp_path, "lugs_fill_2", layer, box)
    verdict = check_rows(folder, tmp_path)
    assert not verdict.passed and rings.RING_OPEN in verdict.line()
    assert failing_pairs(verdict) == pairs_ending_on("lugs_fill_2")
    assert "leaves the interior" in verdict.detail


# The solid fill has no hole, so a notch at its row end leaves the
# row's rings closed; a cut across it fails in the cell alone.
def test_a_notch_in_the_solid_fill_at_the_row_ends_keeps_the_rows_closed(built, tmp_path):
    folder = copy_with_cut(built, tmp_path, "lugs_fill", "Activ", (0, 600, 150, 1100))
    assert check_rows(folder, tmp_path).passed


# --------------------------------------------------------------
#  Stubs of tap inside a ring (draw of 80, seed 20261223)
# --------------------------------------------------------------
# A stub on a strip's inner side reaches into the interior box of a
# device-less ring and leaves the ring closed. The check judges the
# part of the box that the tap leaves uncovered.

@pytest.fixture(scope="module")
def stub_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stub_cases")
    harmless = build_cuts.build(os.path.join(CASES, "stub_harmless.txt"), str(folder / "harmless"))
    cuts = build_cuts.build(os.path.join(CASES, "stub_cuts.txt"), str(folder / "cuts"))
    return {**harmless, **cuts}


@pytest.mark.parametrize("case, cell", table_cases("stub_harmless.txt"),
                         ids=[case for case, _ in table_cases("stub_harmless.txt")])
def test_a_stub_that_keeps_the_ring_closed_passes(stub_cases, case, cell):
    verdict = rings.check_cell(stub_cases[case], cell)
    assert verdict.passed, verdict.line()


@pytest.mark.parametrize("case, cell", table_cases("stub_cuts.txt"),
                         ids=[case for case, _ in table_cases("stub_cuts.txt")])
def test_a_stub_in_an_open_or_filled_ring_fails_with_ring_open(stub_cases, case, cell):
    verdict = rings.check_cell(stub_cases[case], cell)
    assert not verdict.passed and verdict.result == rings.RING_OPEN, verdict.line()
    assert "ntap" in verdict.detail and "ptap" not in verdict.detail, verdict.line()


def test_the_review_stub_leaves_the_ring_fill_enclosing_its_interior(fill_2_cases):
    verdict = rings.check_cell(fill_2_cases[1]["h08"], "lugs_fill_2")
    assert verdict.detail == "ptap encloses 1 empty interior in 1 hole, ntap encloses 1 empty interior in 1 hole"


def test_a_bar_across_the_interior_leaves_two_enclosed_parts(stub_cases):
    verdict = rings.check_cell(stub_cases["s04"], "lugs_diode")
    assert verdict.detail == "ptap encloses 1 NMOS Activ in 1 hole, ntap encloses 1 empty interior in 2 holes"


def test_a_cut_beside_a_bar_names_only_the_open_part(stub_cases):
    verdict = rings.check_cell(stub_cases["s07"], "lugs_diode")
    assert verdict.detail == ("ntap leaves the interior (0.150, 3.700)-(1.290, 4.890) um outside its holes, "
                              "missing ring part (1.290, 4.000)-(1.440, 4.300) um")


@pytest.mark.parametrize("case, place", [
    ("s08", "missing ring part (0.000, 3.000)-(0.150, 3.400) um"),
    ("s09", "hole open along x 0.960 um, y 2.700..2.800 um"),
])
def test_a_cut_with_a_stub_in_the_ring_fill_opens_it(stub_cases, case, place):
    verdict = rings.check_cell(stub_cases[case], "lugs_fill_2")
    assert verdict.detail.startswith("ntap leaves the interior (0.150, 2.480)-(0.810, 4.890) um outside its holes")
    assert place in verdict.detail


# s06 leaves 10 nm of the interior uncovered and passes
@pytest.mark.parametrize("case", ["s10", "s11"])
def test_tap_over_the_whole_interior_fails_with_or_without_a_cut(stub_cases, case):
    verdict = rings.check_cell(stub_cases[case], "lugs_diode")
    assert verdict.detail == "ntap fills the interior (0.150, 2.480)-(1.290, 4.890) um, no loop around it"


def test_a_notch_into_a_filled_interior_fails_as_open(stub_cases):
    verdict = rings.check_cell(stub_cases["s12"], "lugs_diode")
    assert verdict.detail.startswith("ntap leaves the interior (1.200, 3.000)-(1.290, 3.400) um outside its holes")
    assert "fills the interior" not in verdict.detail


def copy_with_case(built, tmp_path, path):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    shutil.copy(path, folder / os.path.basename(path))
    return folder


@pytest.mark.parametrize("case", ["s02", "s03", "s06"])
def test_a_stub_keeps_the_rows_closed(built, stub_cases, tmp_path, case):
    verdict = check_rows(copy_with_case(built, tmp_path, stub_cases[case]), tmp_path)
    assert verdict.passed, verdict.line()


def test_a_filled_interior_fails_in_every_row_pair(built, stub_cases, tmp_path):
    verdict = check_rows(copy_with_case(built, tmp_path, stub_cases["s10"]), tmp_path)
    assert not verdict.passed and verdict.result == rings.RING_OPEN
    assert failing_pairs(verdict) == [f"pair {number}" for number in range(1, 2 * len(RECIPES) + 1)]
    assert verdict.detail.count("ntap fills the interior") == 2 * len(RECIPES) * 4


# --------------------------------------------------------------
#  Case tables
# --------------------------------------------------------------

def write_table(tmp_path, *rows):
    table = tmp_path / "cases.txt"
    table.write_text("".join(f"{row}\n" for row in rows))
    return str(table)


@pytest.mark.parametrize("row", [
    "m99 lugs_fill_2 cut Activ bottom_ptap 0.4 -0.15 0.45",
    "m99 lugs_fill_2 cut Activ bottom_ptap 0.4 -0.15 0.45 0.15 0.2",
    "m99 lugs_fill_2 trim Activ bottom_ptap 0.4 -0.15 0.45 0.15",
    "m99 lugs_fill_2 cut Metal1 bottom_ptap 0.4 -0.15 0.45 0.15",
    "m99 lugs_fill_2 cut Activ bottom_ptap 0.4 -0.15 0,45 0.15",
], ids=["short", "long", "edit", "layer", "number"])
def test_a_garbled_case_row_is_refused(tmp_path, row):
    with pytest.raises(ValueError, match="cannot read"):
        build_cuts.read_cases(write_table(tmp_path, row))


@pytest.mark.parametrize("box", ["0.45 -0.15 0.40 0.15", "0.40 0.15 0.45 -0.15", "0.40 -0.15 0.40 0.15"],
                         ids=["x", "y", "zero width"])
def test_a_case_row_with_an_empty_box_is_refused(tmp_path, box):
    with pytest.raises(ValueError, match="empty box"):
        build_cuts.read_cases(write_table(tmp_path, f"m99 lugs_fill_2 cut Activ bottom_ptap {box}"))


def test_a_case_that_edits_two_cells_is_refused(tmp_path):
    table = write_table(tmp_path, "s99 lugs_fill_2 add Activ right_ntap 0.80 2.675 0.81 2.88",
                        "s99 lugs_diode  cut Activ right_ntap 1.29 3.000 1.44 3.40")
    with pytest.raises(ValueError, match="edits lugs_fill_2 and lugs_diode"):
        build_cuts.read_cases(table)


def test_a_case_split_by_another_is_refused(tmp_path):
    table = write_table(tmp_path, "s98 lugs_fill_2 add Activ right_ntap 0.80 2.675 0.81 2.88",
                        "s99 lugs_fill_2 cut Activ left_ntap  0.00 3.000 0.15 3.40",
                        "s98 lugs_fill_2 cut Activ left_ntap  0.00 3.000 0.15 3.40")
    with pytest.raises(ValueError, match="case s98 is split"):
        build_cuts.read_cases(table)


def test_a_table_without_cases_is_refused(tmp_path):
    with pytest.raises(ValueError, match="no cases"):
        build_cuts.read_cases(write_table(tmp_path, "# case cell edit layer strip x0 y0 x1 y1"))


# An edit that misses its layer would leave the generated cell as it
# is, and a harmless case would then pass without testing anything.
@pytest.mark.parametrize("row", [
    "h99 lugs_fill_2 add Activ right_ntap 0.820 2.675 0.900 2.880",
    "h99 lugs_fill_2 cut Activ inside     0.300 0.500 0.600 0.900",
], ids=["add onto Activ", "cut from nothing"])
def test_an_edit_that_changes_nothing_is_refused(tmp_path, row):
    with pytest.raises(ValueError, match="case h99: .* leaves lugs_fill_2 unchanged"):
        build_cuts.build(write_table(tmp_path, row), str(tmp_path / "out"))


def test_a_case_of_an_unknown_cell_is_refused(tmp_path):
    table = write_table(tmp_path, "h99 lugs_fill_3 add Activ right_ntap 0.80 2.675 0.81 2.88")
    with pytest.raises(ValueError, match="generator failed, generate: unknown cell lugs_fill_3"):
        build_cuts.build(table, str(tmp_path / "out"))


# --------------------------------------------------------------
#  Missing and garbled input
# --------------------------------------------------------------

def test_a_missing_file_fails_as_not_checked(tmp_path):
    verdict = rings.check_cell(str(tmp_path / "lugs_inv_1.gds"), "lugs_inv_1")
    assert not verdict.passed
    assert verdict.result == rings.NOT_CHECKED and "no GDS at" in verdict.detail
    assert rings.RING_OPEN not in verdict.line()


def test_a_garbled_file_fails(built, tmp_path):
    path = tmp_path / "lugs_inv_1.gds"
    path.write_bytes((built / "lugs_inv_1.gds").read_bytes()[:300])
    verdict = rings.check_cell(str(path), "lugs_inv_1")
    assert not verdict.passed and "cannot read" in verdict.detail


def test_a_file_without_the_cell_fails(built):
    verdict = rings.check_cell(str(built / "lugs_tie.gds"), "lugs_inv_1")
    assert not verdict.passed and "holds no cell lugs_inv_1" in verdict.detail


def test_a_ring_fill_without_its_boundary_fails_as_not_checked(built, tmp_path):
    path = cut(built / "lugs_fill_2.gds", "lugs_fill_2", "prBoundary", (-100, -100, 1100, 5200),
               tmp_path / "lugs_fill_2.gds")
    verdict = rings.check_cell(str(path), "lugs_fill_2")
    assert not verdict.passed and verdict.result == rings.NOT_CHECKED
    assert "lugs_fill_2 has no boundary on 189/4" in verdict.detail


def test_a_row_with_a_missing_file_fails(built, tmp_path):
    names = ["lugs_inv_1", "lugs_nand2_1"]
    paths = [str(built / "lugs_inv_1.gds"), str(tmp_path / "lugs_nand2_1.gds")]
    verdict = rings.check_rows(paths, names, str(tmp_path / "rows.gds"))
    assert not verdict.passed and verdict.result == rings.NOT_CHECKED


def test_an_empty_row_fails(tmp_path):
    verdict = rings.check_rows([], [], str(tmp_path / "rows.gds"))
    assert not verdict.passed and verdict.result == rings.NOT_CHECKED


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def run_command(arguments):
    return subprocess.run([sys.executable, "-m", "lugs.geometry", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_the_command_passes_the_built_cells_and_writes_its_report(built, tmp_path):
    report = tmp_path / "reports" / "geometry.txt"
    result = run_command(["--gds", str(built), "--report", str(report)])
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    for name in RECIPES:
        assert any(line.split()[:3] == ["ring", name, "pass"] for line in lines)
        assert any(line.split()[:2] == ["spacing", name] for line in lines)
    assert any(line.split()[:3] == ["ring", "rows", "pass"] for line in lines)
    assert lines[-1].startswith("geometry PASS")
    assert report.read_text() == result.stdout


def test_the_command_fails_on_a_cut_ring(built, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    cut(built / "lugs_inv_1.gds", "lugs_inv_1", "Activ", (0, 600, 150, 1100), folder / "lugs_inv_1.gds")
    result = run_command(["--gds", str(folder), "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    failed = [line for line in result.stdout.splitlines() if rings.RING_OPEN in line]
    assert [line.split()[1] for line in failed] == ["lugs_inv_1", "rows"]


def test_the_command_fails_on_a_named_cell_without_gds(built, tmp_path):
    result = run_command(["lugs_inv_1", "lugs_nand2_1", "--gds", str(tmp_path),
                          "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    for name in ("lugs_inv_1", "lugs_nand2_1"):
        assert f"geometry {name:<14} NOT CHECKED   no GDS at {tmp_path / name}.gds" in result.stdout
    assert rings.RING_OPEN not in result.stdout and "SPACING FAIL" not in result.stdout


@pytest.mark.parametrize("name", ["lugs_inv_1", "lugs_fill_2"])
def test_the_command_fails_on_a_drawn_cell_without_gds(built, tmp_path, name):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    (folder / f"{name}.gds").unlink()
    result = run_command(["--gds", str(folder), "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert [line.split()[:2] for line in lines if "NOT CHECKED" in line] == [["geometry", name]]
    assert any(line.split()[:3] == ["ring", "rows", "pass"] for line in lines)
    assert lines[-1] == f"geometry FAIL, 1 of {len(lines) - 1} checks failed"


def test_the_command_fails_with_no_built_cell(tmp_path):
    result = run_command(["--gds", str(tmp_path), "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert [line.split()[1] for line in lines if "NOT CHECKED" in line] == [*RECIPES, "rows"]
    assert lines[-1].startswith("geometry FAIL")
