# ==============================================================
#  test_drc_alone.py  Cells alone and at row ends in the kit's DRC
# ==============================================================

import gdstk
import pytest

from lugs import template as t
from lugs.generate import build, write
from lugs.recipes import RECIPES
from lugs.rows import place_row
from tests import drc

APART = 10000


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drc")
    cells = build(list(RECIPES))
    top = gdstk.Cell("lugs_drc_alone")

    # each cell alone
    x = 0
    for cell in cells.values():
        top.add(gdstk.Reference(cell, (x / 1000, 0)))
        x += APART

    # row with ends on both sides, and the flipped row above it
    row = ["lugs_fill", "lugs_inv_1", "lugs_nand2_1", "lugs_fill_2", "lugs_aoi21_1", "lugs_fill", "lugs_tie",
           "lugs_fill_2"]
    place_row(top, cells, row, origin=(0, -3 * t.HEIGHT), mirrored={2, 4})
    place_row(top, cells, list(reversed(row)), origin=(0, -3 * t.HEIGHT), flipped=True, mirrored={1})
    path = str(folder / "alone.gds")
    write(list(cells.values()) + [top], path)
    return drc.run(path, "lugs_drc_alone", str(folder / "run"))


def test_every_cell_alone_and_every_row_end_is_clean(placed):
    assert placed == []


def test_lugs_fill_is_one_site_of_solid_tap():
    cell = build(["lugs_fill"])["lugs_fill"]
    activ = [p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["Activ"]]
    covered = gdstk.boolean(activ, [], "or")
    nmos_region = gdstk.rectangle((0, 0), (0.48, t.PTAP_MID[1] / 1000))
    pmos_region = gdstk.rectangle((0, t.NTAP_MID[0] / 1000), (0.48, t.HEIGHT / 1000))
    for region in (nmos_region, pmos_region):
        assert gdstk.boolean(region, covered, "not") == []
    assert not any(p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["GatPoly"])
