# ==============================================================
#  test_rings.py  Ring continuity on built and cut cells
# ==============================================================

import os
import shutil
import subprocess
import sys
import time

import klayout.db as db
import pytest

from lugs import rings
from lugs import template as t
from lugs.recipes import RECIPES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    result = subprocess.run([sys.executable, "-m", "lugs.generate", "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder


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

@pytest.mark.parametrize("name", [name for name in RECIPES if not name.startswith("lugs_fill")])
def test_every_built_cell_with_devices_has_closed_rings(built, name):
    verdict = rings.check_cell(str(built / f"{name}.gds"), name)
    assert verdict.passed, verdict.line()
    assert "ptap encloses 1 NMOS Activ in 1 hole" in verdict.detail
    assert "ntap encloses 1 PMOS Activ in 1 hole" in verdict.detail


@pytest.mark.parametrize("name", ["lugs_fill", "lugs_fill_2"])
def test_fill_cells_report_no_devices_and_one_tap_piece(built, name):
    verdict = rings.check_cell(str(built / f"{name}.gds"), name)
    assert verdict.passed, verdict.line()
    assert "no devices" in verdict.detail
    assert "ptap 1 piece, ntap 1 piece" in verdict.detail


def test_rows_of_every_cell_drawn_mirrored_and_flipped_pass(built, tmp_path):
    names = list(RECIPES)
    verdict = rings.check_rows([str(built / f"{name}.gds") for name in names], names, str(tmp_path / "rows.gds"))
    assert verdict.passed, verdict.line()
    devices = 2 * 2 * sum(1 for name in names if RECIPES[name].nmos)
    assert f"ptap encloses {devices} NMOS Activ" in verdict.detail
    assert f"ntap encloses {devices} PMOS Activ" in verdict.detail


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
     "ptap leaves NMOS Activ (0.540, 0.480)-(1.350, 1.220) um outside its holes, "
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
    assert "ptap forms no closed loop" in verdict.detail


def test_a_cut_cell_opens_the_row(built, tmp_path):
    names = ["lugs_inv_1", "lugs_fill", "lugs_tie"]
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    cut(built / "lugs_tie.gds", "lugs_tie", "Activ", (800, 1700, 1000, 1850), folder / "lugs_tie.gds")
    verdict = rings.check_rows([str(folder / f"{name}.gds") for name in names], names, str(tmp_path / "rows.gds"))
    assert not verdict.passed
    assert rings.RING_OPEN in verdict.line()

    # the tie starts at 2.40 um and its mirror image at 4.32 um; the
    # flipped row mirrors the first copy and draws the second
    assert verdict.detail.count("missing ring part") == 4
    assert "missing ring part (3.200, 1.700)-(3.400, 1.850) um" in verdict.detail
    assert "missing ring part (5.240, 1.700)-(5.440, 1.850) um" in verdict.detail
    assert "missing ring part (3.320, 8.230)-(3.520, 8.380) um" in verdict.detail
    assert "missing ring part (5.120, 8.230)-(5.320, 8.380) um" in verdict.detail


# --------------------------------------------------------------
#  Missing and garbled input
# --------------------------------------------------------------

def test_a_missing_file_fails(tmp_path):
    verdict = rings.check_cell(str(tmp_path / "lugs_inv_1.gds"), "lugs_inv_1")
    assert not verdict.passed
    assert rings.RING_OPEN in verdict.line() and "no GDS at" in verdict.detail


def test_a_garbled_file_fails(built, tmp_path):
    path = tmp_path / "lugs_inv_1.gds"
    path.write_bytes((built / "lugs_inv_1.gds").read_bytes()[:300])
    verdict = rings.check_cell(str(path), "lugs_inv_1")
    assert not verdict.passed and "cannot read" in verdict.detail


def test_a_file_without_the_cell_fails(built):
    verdict = rings.check_cell(str(built / "lugs_tie.gds"), "lugs_inv_1")
    assert not verdict.passed and "holds no cell lugs_inv_1" in verdict.detail


def test_a_row_with_a_missing_file_fails(built, tmp_path):
    names = ["lugs_inv_1", "lugs_nand2_1"]
    paths = [str(built / "lugs_inv_1.gds"), str(tmp_path / "lugs_nand2_1.gds")]
    verdict = rings.check_rows(paths, names, str(tmp_path / "rows.gds"))
    assert not verdict.passed and "ring not checked" in verdict.detail


def test_an_empty_row_fails(tmp_path):
    verdict = rings.check_rows([], [], str(tmp_path / "rows.gds"))
    assert not verdict.passed


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def run_command(arguments):
    start = time.monotonic()
    result = subprocess.run([sys.executable, "-m", "lugs.geometry", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    return result, time.monotonic() - start


def test_the_command_passes_the_built_cells_and_writes_its_report(built, tmp_path):
    report = tmp_path / "reports" / "geometry.txt"
    result, seconds = run_command(["--gds", str(built), "--report", str(report)])
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    for name in RECIPES:
        assert any(line.split()[:3] == ["ring", name, "pass"] for line in lines)
        assert any(line.split()[:2] == ["spacing", name] for line in lines)
    assert any(line.split()[:3] == ["ring", "rows", "pass"] for line in lines)
    assert lines[-1].startswith("geometry PASS")
    assert report.read_text() == result.stdout
    assert seconds < 10


def test_the_command_fails_on_a_cut_ring(built, tmp_path):
    folder = tmp_path / "gds"
    shutil.copytree(built, folder)
    cut(built / "lugs_inv_1.gds", "lugs_inv_1", "Activ", (0, 600, 150, 1100), folder / "lugs_inv_1.gds")
    result, _ = run_command(["--gds", str(folder), "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    failed = [line for line in result.stdout.splitlines() if rings.RING_OPEN in line]
    assert [line.split()[1] for line in failed] == ["lugs_inv_1", "rows"]


def test_the_command_fails_on_a_named_cell_without_gds(built, tmp_path):
    result, _ = run_command(["lugs_inv_1", "lugs_nand2_1", "--gds", str(tmp_path),
                             "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    assert "ring     lugs_inv_1     RING OPEN" in result.stdout
    assert "spacing  lugs_nand2_1   SPACING FAIL" in result.stdout


def test_the_command_fails_with_no_built_cell(tmp_path):
    result, _ = run_command(["--gds", str(tmp_path), "--report", str(tmp_path / "geometry.txt")])
    assert result.returncode == 1
    assert "nothing checked" in result.stdout
