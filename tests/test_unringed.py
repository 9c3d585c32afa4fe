# ==============================================================
#  test_unringed.py  Unringed builds of the central cells
# ==============================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

from lugs import rings
from lugs import template as t
from lugs.recipes import RECIPES

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CENTRAL = ["lugs_inv_1", "lugs_nand2_1", "lugs_aoi21_1"]
DROPPED = {t.LAYERS["Activ"], t.LAYERS["pSD"]}


def run_generator(arguments, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "lugs.generate", *arguments],
                          cwd=cwd, env=environment, capture_output=True, text=True)


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folders = {}
    for kind, option in (("ringed", []), ("unringed", ["--unringed"])):
        folder = tmp_path_factory.mktemp(kind)
        result = run_generator([*option, *CENTRAL, "--out", str(folder)])
        assert result.returncode == 0, result.stderr
        folders[kind] = folder
    return folders


def read(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.cell(name)


def layer_regions(folder, name):
    layout, cell = read(folder, name)
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found[(info.layer, info.datatype)] = db.Region(cell.shapes(index)).merged()
    return found


def labels(folder, name):
    layout, cell = read(folder, name)
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.add((info.layer, info.datatype, shape.text_string, shape.text_pos.x, shape.text_pos.y))
    return found


def boxes(*corners):
    return db.Region([db.Box(*corner) for corner in corners]).merged()


# --------------------------------------------------------------
#  Strips from the template
# --------------------------------------------------------------

def rail_strips(width):
    return boxes((0, -t.RAIL_ACTIV, width, t.RAIL_ACTIV),
                 (0, t.HEIGHT - t.RAIL_ACTIV, width, t.HEIGHT + t.RAIL_ACTIV))


def mid_and_side_strips(width):
    return boxes((0, t.PTAP_MID[0], width, t.PTAP_MID[1]),
                 (0, t.NTAP_MID[0], width, t.NTAP_MID[1]),
                 (0, 0, t.STRIP, t.PTAP_MID[1]),
                 (width - t.STRIP, 0, width, t.PTAP_MID[1]),
                 (0, t.NTAP_MID[0], t.STRIP, t.HEIGHT),
                 (width - t.STRIP, t.NTAP_MID[0], width, t.HEIGHT))


def mid_and_side_psd(width):
    return boxes((t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[0], width - t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[1]),
                 (t.SIDE_PSD_OUTER, 0, t.SIDE_PSD_INNER, t.PTAP_MID_PSD[1]),
                 (width - t.SIDE_PSD_INNER, 0, width - t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[1]))


def rail_psd(width):
    return boxes((t.SIDE_PSD_OUTER, -t.RAIL_PSD, width - t.SIDE_PSD_OUTER, t.RAIL_PSD))


def width_of(name):
    return RECIPES[name].sites * t.SITE_WIDTH


# --------------------------------------------------------------
#  Layers
# --------------------------------------------------------------

@pytest.mark.parametrize("name", CENTRAL)
def test_every_layer_but_activ_and_psd_equals_the_ringed_build(builds, name):
    ringed, unringed = (layer_regions(builds[kind], name) for kind in ("ringed", "unringed"))
    assert set(ringed) == set(unringed)
    for layer in set(ringed) - DROPPED:
        assert (ringed[layer] ^ unringed[layer]).is_empty(), layer
    assert labels(builds["ringed"], name) == labels(builds["unringed"], name)


@pytest.mark.parametrize("name", CENTRAL)
def test_activ_loses_exactly_the_mid_and_side_strips(builds, name):
    width, activ = width_of(name), t.LAYERS["Activ"]
    ringed = layer_regions(builds["ringed"], name)[activ]
    unringed = layer_regions(builds["unringed"], name)[activ]
    assert (unringed - ringed).is_empty()
    assert ((ringed - unringed) ^ (mid_and_side_strips(width) - rail_strips(width))).is_empty()
    assert (rail_strips(width) - unringed).is_empty()


@pytest.mark.parametrize("name", CENTRAL)
def test_psd_loses_only_the_bands_of_the_dropped_strips(builds, name):
    width, psd = width_of(name), t.LAYERS["pSD"]
    ringed = layer_regions(builds["ringed"], name)[psd]
    unringed = layer_regions(builds["unringed"], name)[psd]
    assert (unringed - ringed).is_empty()
    assert ((ringed - unringed) ^ (mid_and_side_psd(width) - rail_psd(width))).is_empty()
    assert (rail_psd(width) - unringed).is_empty()


# --------------------------------------------------------------
#  Refusals and checks
# --------------------------------------------------------------

@pytest.mark.parametrize("name", ["lugs_fill", "lugs_fill_2"])
def test_a_cell_without_devices_is_refused_and_nothing_is_written(tmp_path, name):
    result = run_generator(["--unringed", "lugs_inv_1", name, "--out", str(tmp_path)])
    assert result.returncode == 2
    assert result.stderr == f"generate: {name}: no devices, so no unringed build\n"
    assert os.listdir(tmp_path) == []


def test_the_unringed_build_goes_to_its_own_folder_by_default(tmp_path):
    result = run_generator(["--unringed", "lugs_inv_1"], cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert os.listdir(tmp_path / "build") == ["unringed"]
    assert os.listdir(tmp_path / "build" / "unringed" / "gds") == ["lugs_inv_1.gds"]


@pytest.mark.parametrize("name", CENTRAL)
def test_the_ring_check_fails_on_an_unringed_cell(builds, name):
    verdict = rings.check_cell(str(builds["unringed"] / f"{name}.gds"), name)
    assert not verdict.passed
    assert verdict.result == rings.RING_OPEN
    assert "no ptap ring near it" in verdict.detail
    assert "no ntap ring near it" in verdict.detail
