# ==============================================================
#  test_drc_alone.py  Cells alone and at row ends in the kit's DRC
# ==============================================================

import os

import gdstk
import pytest

from lugs import rings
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

    # fill between logic cells, and the flipped row above it
    row = ["lugs_fill", "lugs_inv_1", "lugs_nand2_1", "lugs_fill_2", "lugs_aoi21_1", "lugs_fill", "lugs_tie",
           "lugs_fill_2"]
    place_row(top, cells, row, origin=(0, -3 * t.HEIGHT), mirrored={2, 4})
    place_row(top, cells, list(reversed(row)), origin=(0, -3 * t.HEIGHT), flipped=True, mirrored={1})

    # the ring check's row pairs, in which every cell starts and ends
    # both rows drawn and mirrored
    pairs = [pair for _, pair in rings.row_pairs(cells, list(RECIPES))]
    for index, pair in enumerate(pairs):
        top.add(gdstk.Reference(pair, (0, -(index + 2) * rings.PAIR_PITCH / 1000)))

    path = str(folder / "alone.gds")
    write(list(cells.values()) + pairs + [top], path)
    return drc.run(path, "lugs_drc_alone", str(folder / "run"))


def test_every_cell_alone_and_every_row_end_is_clean(placed):
    assert placed == []


# --------------------------------------------------------------
#  Reading the run, with the stand-in runner
# --------------------------------------------------------------

FAKE    = os.path.join(os.path.dirname(__file__), "cases", "probes", "fake_run_drc.py")
MARKERS = os.path.join(os.path.dirname(__file__), "cases", "probes", "other_cell.lyrdb")


def fake_run(tmp_path, monkeypatch, **settings):
    for name, value in settings.items():
        monkeypatch.setenv(f"LUGS_FAKE_{name.upper()}", value)
    return drc.run(str(tmp_path / "alone.gds"), "lugs_drc_alone", str(tmp_path / "run"), runner=FAKE)


def test_markers_of_a_cell_below_the_top_are_listed(tmp_path, monkeypatch):
    assert fake_run(tmp_path, monkeypatch, report=MARKERS) == [("Act.a", (0, 0, 145, 1000))]


@pytest.mark.parametrize("settings, message", [
    ({"verdict": "none"},                                       "exited 1"),
    ({"exit": "2", "verdict": "none", "report": MARKERS},       "exited 2"),
    ({"exit": "0", "verdict": "clean"},                         "missing"),
    ({"exit": "0", "verdict": "clean", "report": MARKERS},      "disagrees"),
    ({"exit": "0", "verdict": "clean", "part_fails": "1"},      "failed part"),
    ({"log": "none", "report": MARKERS},                        "left no log"),
])
def test_a_run_that_cannot_be_trusted_fails(tmp_path, monkeypatch, settings, message):
    with pytest.raises(drc.DrcError, match=message):
        fake_run(tmp_path, monkeypatch, **settings)


def test_lugs_fill_is_one_site_of_solid_tap():
    cell = build(["lugs_fill"])["lugs_fill"]
    activ = [p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["Activ"]]
    covered = gdstk.boolean(activ, [], "or")
    nmos_region = gdstk.rectangle((0, 0), (0.48, t.PTAP_MID[1] / 1000))
    pmos_region = gdstk.rectangle((0, t.NTAP_MID[0] / 1000), (0.48, t.HEIGHT / 1000))
    for region in (nmos_region, pmos_region):
        assert gdstk.boolean(region, covered, "not") == []
    assert not any(p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["GatPoly"])
