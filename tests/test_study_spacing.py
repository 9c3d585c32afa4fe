# ==============================================================
#  test_study_spacing.py  Node spacing of the hardening study
# ==============================================================

import shutil

import klayout.db as db
import pytest

from lugs import template as t
from lugs.recipes import RECIPES
from lugs.rings import CheckError
from lugs.study import spacing
from tests.layouts import nmos_case

STRIP = 300


def study(name):
    return next(cell for cell in spacing.CELLS if cell.name == name)


def edited(source, name, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell(name))
    layout.write(str(target))
    return str(target)


def drop_text(text):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*t.LAYERS["Metal1.text"]))
        for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == text]:
            shapes.erase(shape)
    return change


# --------------------------------------------------------------
#  Small case
# --------------------------------------------------------------
# One NMOS between VSS and Y with its gate on A, an ntap far above
# it, and ptap pieces to the right of Y's drain and below it.

def write_case(path, ptaps):
    return nmos_case(path, ptaps, ntap=True)


def right_of_drain(gap):
    return (1000 + gap, 0, 1000 + gap + STRIP, 500)


def below_drain(gap):
    return (565, -gap - STRIP, 1000, -gap)


# --------------------------------------------------------------
#  Figures
# --------------------------------------------------------------

def test_inverter_output_to_taps_matches_the_template(built):
    recipe = RECIPES["lugs_inv_1"]
    width = recipe.sites * t.SITE_WIDTH
    gate_right = recipe.column(0) + t.GATE_OFFSET + t.GATE_LENGTH
    drain_right = recipe.column(1) + t.COLUMN_END
    sides = (width - t.STRIP - drain_right, gate_right - t.STRIP)

    # rail strip, mid strip and the two side strips
    n_to_ptap = min(t.NMOS_BOTTOM - t.RAIL_ACTIV, t.PTAP_MID[0] - (t.NMOS_BOTTOM + recipe.nmos.width), *sides)
    p_to_ntap = min(t.PMOS_BOTTOM - t.NTAP_MID[1], t.VDD_STRIP - (t.PMOS_BOTTOM + recipe.pmos.width), *sides)

    found = spacing.measure(str(built / "lugs_inv_1.gds"), "lugs_inv_1", recipe.inputs).node("Y")
    assert found.n_to_ptap == n_to_ptap / 1000
    assert found.p_to_ntap == p_to_ntap / 1000


def test_the_tie_pair_is_measured_from_n_lo_to_p_hi(built):
    found = spacing.measure(str(built / "lugs_tie.gds"), "lugs_tie", (), [("HI", "LO")])
    pair = found.pairs[0]

    # a diagonal, 1.704963 um; the geometry check prints it as 1.705
    assert (round(pair.n_to_p, 3), pair.n_node, pair.p_node) == (1.705, "LO", "HI")


@pytest.mark.parametrize("right, below", [(1500, 1200), (1200, 1500)])
@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_of_unequal_gaps_is_found_in_either_order(tmp_path, right, below, reverse):
    ptaps = [right_of_drain(right), below_drain(below)]
    path = write_case(tmp_path / "case.gds", ptaps[::-1] if reverse else ptaps)
    found = spacing.measure(path, "case", ("A",))
    assert [node.name for node in found.nodes] == ["Y"]
    assert found.node("Y").n_to_ptap == 1.2
    assert found.node("Y").p_to_ntap is None


def test_unlabelled_inner_nets_take_their_names_from_the_cdl(built):
    nodes, _ = spacing.cell_rows(study("lugs_aoi21_1"), "built", str(built))
    assert [(row.what, row.note, row.failed) for row in nodes] == [
        ("Y", "label", False), ("n1", "devices", False), ("n2", "devices", False)]


# --------------------------------------------------------------
#  Input that must fail
# --------------------------------------------------------------

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no GDS at"):
        spacing.measure(str(tmp_path / "lugs_inv_1.gds"), "lugs_inv_1", ("A",))


def test_a_garbled_file_fails(built, tmp_path):
    path = tmp_path / "lugs_inv_1.gds"
    path.write_bytes((built / "lugs_inv_1.gds").read_bytes()[:300])
    with pytest.raises(CheckError, match="cannot read"):
        spacing.measure(str(path), "lugs_inv_1", ("A",))
    nodes, _ = spacing.cell_rows(study("lugs_inv_1"), "built", str(tmp_path))
    assert [(row.failed, row.what) for row in nodes] == [(True, "-")]
    assert "cannot read" in nodes[0].note


def test_an_absent_node_label_fails(built, tmp_path):
    edited(built / "lugs_inv_1.gds", "lugs_inv_1", tmp_path / "lugs_inv_1.gds", drop_text("Y"))
    found = spacing.measure(str(tmp_path / "lugs_inv_1.gds"), "lugs_inv_1", ("A",))
    assert found.node("Y") is None
    nodes, _ = spacing.cell_rows(study("lugs_inv_1"), "built", str(tmp_path))
    assert all(row.failed for row in nodes)
    assert any(row.note == "node Y not found" for row in nodes)


def test_an_absent_pair_label_fails(built, tmp_path):
    path = edited(built / "lugs_tie.gds", "lugs_tie", tmp_path / "lugs_tie.gds", drop_text("LO"))
    with pytest.raises(CheckError, match="pair node LO is not a node of lugs_tie"):
        spacing.measure(path, "lugs_tie", (), [("HI", "LO")])


def test_a_cell_without_ntap_fails(built, tmp_path):
    def no_ntap(layout, cell):
        activ = cell.shapes(layout.layer(*t.LAYERS["Activ"]))
        kept = db.Region(activ) - db.Region(db.Box(0, t.NTAP_MID[0], 10000, 10000))
        activ.clear()
        activ.insert(kept)

    path = edited(built / "lugs_inv_1.gds", "lugs_inv_1", tmp_path / "lugs_inv_1.gds", no_ntap)
    with pytest.raises(CheckError, match="lugs_inv_1 has no ntap Activ"):
        spacing.measure(path, "lugs_inv_1", ("A",))


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def rows_of(output, build):
    """(cell, GDS cell, node, rest of the line) of one build's node rows."""
    found = []
    for line in output.split("\n\n")[1].splitlines()[1:]:
        words = line.split(None, 4)
        if words[1] == build:
            found.append((words[0], words[2], words[3], words[4] if len(words) > 4 else ""))
    return found


def test_kit_cells_are_printed_by_their_own_net_names(built, tmp_path, capsys):
    code = spacing.main(["--gds", str(built), "--unringed", str(tmp_path / "unringed")])
    kit = rows_of(capsys.readouterr().out, "kit")
    rows = [(cell, source, node) for cell, source, node, _ in kit]
    assert rows[:6] == [
        ("lugs_inv_1",   "sg13g2_inv_1",   "Y"),
        ("lugs_nand2_1", "sg13g2_nand2_1", "Y"),
        ("lugs_nand2_1", "sg13g2_nand2_1", "net1"),
        ("lugs_aoi21_1", "sg13g2_a21oi_1", "Y"),
        ("lugs_aoi21_1", "sg13g2_a21oi_1", "net1"),
        ("lugs_aoi21_1", "sg13g2_a21oi_1", "net2"),
    ]
    assert rows[-1] == ("lugs_tie", "-", "-")
    kits = {study.name: study.kit for study in spacing.CELLS if study.kit}
    assert {cell for cell, _, _ in rows[:-1]} == set(kits)
    assert all(source == kits[cell] for cell, source, _ in rows[:-1])
    assert not any(spacing.FAIL in rest for _, _, _, rest in kit)
    assert code == 1


def test_a_missing_unringed_folder_fails_every_figure_of_it(built, tmp_path, capsys):
    folder = tmp_path / "unringed"
    code = spacing.main(["--gds", str(built), "--unringed", str(folder)])
    output = capsys.readouterr().out
    unringed = rows_of(output, "unringed")
    assert [cell for cell, _, _, _ in unringed] == [cell.name for cell in spacing.CELLS]
    assert all(rest == f"FAIL no folder {folder}" for cell, _, _, rest in unringed if cell != "lugs_tie")
    assert [rest for cell, _, _, rest in unringed if cell == "lugs_tie"] == ["no unringed build"]
    unbuilt = sum(1 for study in spacing.CELLS if study.unringed)
    assert code == 1 and f"spacing FAIL, {unbuilt} of" in output


@pytest.mark.parametrize("broken", ["missing", "garbled"])
def test_a_broken_built_file_fails_the_command(built, tmp_path, capsys, broken):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    path = folder / "lugs_nand2_1.gds"
    if broken == "missing":
        path.unlink()
    else:
        path.write_bytes(path.read_bytes()[:300])
    code = spacing.main(["--gds", str(folder), "--unringed", str(built)])
    output = capsys.readouterr().out
    failed = [row for row in rows_of(output, "built") if spacing.FAIL in row[3]]
    assert [row[0] for row in failed] == ["lugs_nand2_1"]
    assert ("no GDS at" if broken == "missing" else "cannot read") in failed[0][3]
    assert code == 1


def test_a_missing_kit_file_fails_the_command(built, tmp_path, capsys):
    code = spacing.main(["--gds", str(built), "--unringed", str(built), "--kit", str(tmp_path / "kit.gds")])
    kit = rows_of(capsys.readouterr().out, "kit")
    kits = sum(1 for study in spacing.CELLS if study.kit)
    assert [rest.startswith("FAIL no GDS at") for _, _, _, rest in kit] == [True] * kits + [False]
    assert code == 1


def test_the_command_passes_on_whole_builds(built, capsys):
    code = spacing.main(["--gds", str(built), "--unringed", str(built)])
    output = capsys.readouterr().out
    assert code == 0, output
    assert "spacing PASS" in output
