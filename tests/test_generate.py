# ==============================================================
#  test_generate.py  Generator output and refusal of bad input
# ==============================================================

import dataclasses
import os
import shutil
import subprocess
import sys

import gdstk
import pytest

from lugs import generate, recipes
from lugs import template as t
from lugs.recipes import RECIPES, Row

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_generator(arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "lugs.generate", *arguments],
                          cwd=cwd, capture_output=True, text=True)


def test_writes_every_cell_and_the_library(tmp_path):
    result = run_generator(["--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    names = sorted(os.listdir(tmp_path))
    assert names == sorted([f"{name}.gds" for name in RECIPES] + ["lugs.gds"])
    library = gdstk.read_gds(str(tmp_path / "lugs.gds"))
    assert sorted(cell.name for cell in library.cells) == sorted(RECIPES)


def test_one_cell_rebuilds_only_that_cell(tmp_path):
    result = run_generator(["lugs_nand2_1", "--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    assert os.listdir(tmp_path) == ["lugs_nand2_1.gds"]


def test_an_unknown_cell_fails_and_writes_nothing(tmp_path):
    result = run_generator(["lugs_inv_1", "lugs_xor9_1", "--out", str(tmp_path)])
    assert result.returncode == 2
    assert "unknown cell lugs_xor9_1" in result.stderr
    assert os.listdir(tmp_path) == []


def test_a_rule_entry_with_a_missing_field_fails_and_writes_nothing(tmp_path):
    shutil.copytree(os.path.join(ROOT, "lugs"), tmp_path / "lugs")
    rules = tmp_path / "lugs" / "rules.py"
    text = rules.read_text()
    broken = text.replace('("GatPoly", "Activ"),    "5.8",   "Gat_d"', '("GatPoly", "Activ"),    "",   "Gat_d"')
    assert broken != text
    rules.write_text(broken)
    result = run_generator(["--out", str(tmp_path / "out")], cwd=tmp_path)
    assert result.returncode != 0
    assert "rule Gat.d: field 'section' is missing" in result.stderr
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("change, message", [
    (lambda r: dataclasses.replace(r, nmos=dataclasses.replace(r.nmos, width=t.NMOS_WIDTH_MAX + 5)),
     "does not fit the template"),
    (lambda r: dataclasses.replace(r, pmos=dataclasses.replace(r.pmos, width=t.PMOS_WIDTH_MAX + 5)),
     "does not fit the template"),
    (lambda r: dataclasses.replace(r, start=t.DEVICE_EDGE - 5),
     "leaves the device area"),
    (lambda r: dataclasses.replace(r, sites=3),
     "leaves the device area"),
    (lambda r: dataclasses.replace(r, nmos=Row(740, ["VSS", "Y"], ["A", "A"])),
     "diffusion nets for 2 gates"),
    (lambda r: dataclasses.replace(r, pads={}),
     "has no pad"),
    (lambda r: dataclasses.replace(r, nmos=dataclasses.replace(r.nmos, width=400)),
     "too narrow"),
])
def test_a_recipe_that_does_not_fit_fails_and_writes_nothing(tmp_path, monkeypatch, change, message):
    monkeypatch.setitem(recipes.RECIPES, "lugs_inv_1", change(RECIPES["lugs_inv_1"]))
    out = tmp_path / "out"
    assert generate.main(["--out", str(out)]) == 2
    assert not out.exists()


def test_a_recipe_that_does_not_fit_names_its_fault(monkeypatch):
    bad = dataclasses.replace(RECIPES["lugs_inv_1"], start=t.DEVICE_EDGE - 5)
    monkeypatch.setitem(recipes.RECIPES, "lugs_inv_1", bad)
    with pytest.raises(generate.RecipeError, match="lugs_inv_1: nmos diffusion"):
        generate.build(["lugs_inv_1"])


def test_pins_are_labelled_on_pin_shapes():
    for name, cell in generate.build(list(RECIPES)).items():
        labels = {label.text for label in cell.labels if (label.layer, label.texttype) == t.LAYERS["Metal1.text"]}
        recipe = RECIPES[name]
        assert labels == set(recipe.inputs) | set(recipe.outputs) | {"VDD", "VSS"}
        pins = [p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["Metal1.pin"]]
        for label in cell.labels:
            assert any(p.contain(label.origin) for p in pins), (name, label.text)


def test_cell_widths_are_whole_sites():
    for name, cell in generate.build(list(RECIPES)).items():
        (x0, y0), (x1, y1) = [p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["prBoundary"]][0].bounding_box()
        assert round((x1 - x0) * 1000) == RECIPES[name].sites * t.SITE_WIDTH
        assert round((y1 - y0) * 1000) == t.HEIGHT
