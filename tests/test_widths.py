# ==============================================================
#  test_widths.py  Fingers of one row at their own widths
# ==============================================================

import collections
import os
import re
import subprocess
import sys

import gdstk
import pytest

from lugs import generate, recipes
from lugs import template as t
from lugs.recipes import RECIPES, Device
from lugs.rules import nm
from tests.layouts import layer_region
from tests import drc

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/lugs.toml"
APART  = 10000

# The kit mux2's select inverter, complex gate and output inverter.
# Its 0.55 um select NMOS leaves the Sb column one contact, where
# the template asks two of every signal column.
KIT_MUX2 = "nmos.0=550,pmos.0=840,pmos.1=1000,pmos.2=1000,pmos.3=1000,pmos.4=1000"

# Drawable variants: the kit mux2's widths with the select NMOS at
# the least width that holds two contacts, the nand2's two NMOS
# apart, and an aoi21 whose A1 fingers are narrower than both
# neighbours in each row. The aoi21's narrower PMOS row centres its
# n2 contacts above the n2 jog, which must still reach them.
VARIANTS = {
    "lugs_mux2_1":  "nmos.0=640,pmos.0=840,pmos.1=1000,pmos.2=1000,pmos.3=1000,pmos.4=1000",
    "lugs_nand2_1": "nmos.0=740,nmos.1=640",
    "lugs_aoi21_1": "nmos.1=640,pmos=1040,pmos.1=1000",
}

KINDS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
DEVICE = re.compile(r"^([MX]\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\s(.*)$", re.I)
WIDTH  = re.compile(r"\bw=([0-9.]+)u\b", re.I)


def variant(name, spec):
    widths = generate.parse_widths(spec)
    return generate.with_widths(RECIPES[name], widths.nmos, widths.pmos, widths.gates)


def key(kind, gate, drain, source):
    return kind, gate.lower(), frozenset((drain.lower(), source.lower()))


def netlist_devices(text):
    """Kind, gate net, drain and source nets and width in nm of every MOS line."""
    found = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            _, drain, gate, source, model, rest = match.groups()
            width = round(float(WIDTH.search(rest).group(1)) * 1000)
            found.append((key(KINDS[model.lower()], gate, drain, source), width))
    return found


def listed(recipe):
    return [(key(device.kind, device.gate, device.left, device.right), device.width)
            for device in recipes.devices(recipe)]


# Each CDL device takes the width of the recipe gate with its kind,
# gate net and pair of diffusion nets; the pairing must be one to one.
def variant_cdl(text, recipe):
    gates = listed(recipe)
    cdl = [device_key for device_key, _ in netlist_devices(text)]
    assert collections.Counter(cdl) == collections.Counter(device_key for device_key, _ in gates), \
        "CDL and recipe devices differ"
    assert len(set(cdl)) == len(cdl), "two CDL devices share kind, gate and diffusion nets"
    widths = dict(gates)

    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            _, drain, gate, source, model, _ = match.groups()
            width = widths[key(KINDS[model.lower()], gate, drain, source)]
            line = WIDTH.sub(f"w={width / 1000:g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def texts(cell):
    return sorted((label.text, label.layer, label.texttype, tuple(round(value * 1000) for value in label.origin))
                  for label in cell.labels)


# --------------------------------------------------------------
#  Width specs
# --------------------------------------------------------------

def test_a_spec_sets_whole_rows_and_single_gates():
    widths = generate.parse_widths("nmos=640,pmos=1120,nmos.0=550,pmos.0=840")
    assert widths == generate.Widths(640, 1120, {("nmos", 0): 550, ("pmos", 0): 840})
    assert generate.parse_widths("740,1120") == generate.Widths(740, 1120)


@pytest.mark.parametrize("spec, message", [
    ("nmos=64O",            "nmos is set to '64O', not a whole number of nm"),
    ("nmos.x=640",          "item 'nmos.x=640' is not kind=NM or kind.I=NM"),
    ("nmos=640,,pmos=1120", "item '' is not kind=NM or kind.I=NM"),
    ("cmos.0=640",          "kind 'cmos' is not nmos or pmos"),
    ("nmos.1=640,nmos.1=740", "nmos.1 is set twice"),
    ("740",                 "are not two whole numbers of nm, WN,WP"),
])
def test_a_garbled_spec_fails_in_one_line(spec, message):
    with pytest.raises(generate.RecipeError, match=re.escape(message)):
        generate.parse_widths(spec)


def test_a_gate_width_replaces_the_row_width_for_that_gate_only():
    recipe = variant("lugs_nand2_1", "nmos=700,nmos.1=640")
    assert (recipe.nmos.width, recipe.nmos.widths) == (700, {1: 640})
    assert [recipe.nmos.gate_width(index) for index in range(2)] == [700, 640]
    assert recipe.pmos == RECIPES["lugs_nand2_1"].pmos


# --------------------------------------------------------------
#  Limits of one gate
# --------------------------------------------------------------

@pytest.mark.parametrize("spec", [f"nmos.1={t.NMOS_WIDTH_MAX}", f"pmos.0={t.PMOS_WIDTH_MAX}"])
def test_a_gate_at_the_template_limit_is_drawn(spec):
    assert "lugs_nand2_1" in generate.build(["lugs_nand2_1"], widths=generate.parse_widths(spec))


@pytest.mark.parametrize("spec, message", [
    (f"nmos.1={t.NMOS_WIDTH_MAX + generate.GRID}",
     f"nmos gate 1 (A) width {t.NMOS_WIDTH_MAX + generate.GRID} nm is outside the template's finger limit"),
    (f"pmos.0={t.PMOS_WIDTH_MAX + generate.GRID}",
     f"pmos gate 0 (B) width {t.PMOS_WIDTH_MAX + generate.GRID} nm is outside the template's finger limit"),
    ("nmos.1=642", "nmos gate 1 (A) width 642 nm is off the 5 nm grid"),
    ("nmos.1=0",   "nmos gate 1 (A) width 0 nm is outside"),
    ("nmos.2=640", "nmos row sets a width for gate 2, but its gates are 0 to 1"),
    ("nmos.1=635", "nmos column 2 (Y) holds 1 contacts"),
])
def test_a_gate_the_template_cannot_draw_is_refused(spec, message):
    with pytest.raises(generate.RecipeError, match=re.escape(f"lugs_nand2_1: {message}")):
        generate.build(["lugs_nand2_1"], widths=generate.parse_widths(spec))


def test_a_gate_width_in_a_row_that_is_not_nmos_or_pmos_is_refused():
    with pytest.raises(generate.RecipeError, match="a gate width is set in row 'cmos', not nmos or pmos"):
        generate.with_widths(RECIPES["lugs_nand2_1"], gates={("cmos", 0): 640})


@pytest.mark.parametrize("spec", ["nmos.1=64O", "nmos.5=640", "cmos=640", f"nmos.1={t.NMOS_WIDTH_MAX + 5}"])
def test_the_generator_refuses_a_bad_spec_in_one_line_and_writes_nothing(tmp_path, spec):
    result = subprocess.run([sys.executable, "-m", "lugs.generate", "--widths", spec, "--out", str(tmp_path),
                             "lugs_nand2_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("generate: ") and result.stderr.count("\n") == 1
    assert os.listdir(tmp_path) == []


def test_the_generator_writes_a_variant_of_single_gates(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lugs.generate", "--widths", VARIANTS["lugs_nand2_1"],
                             "--out", str(tmp_path), "lugs_nand2_1"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert os.listdir(tmp_path) == ["lugs_nand2_1.gds"]


# --------------------------------------------------------------
#  Committed cells
# --------------------------------------------------------------
# Each cell is drawn once by default and once with every gate listed
# at its recipe width, beside rows set to the template's widest
# finger, so that the gate widths alone decide the drawing.

def explicit(recipe):
    gates = {(device.kind, device.index): device.width for device in recipes.devices(recipe)}
    return generate.Widths(t.NMOS_WIDTH_MAX, t.PMOS_WIDTH_MAX, gates)


def test_every_cell_draws_the_same_shapes_with_its_own_widths_spelt_out():
    drawn = [name for name, recipe in RECIPES.items() if generate.has_devices(recipe)]
    assert "lugs_mux2_1" in drawn
    for name in drawn:
        default = generate.build([name])[name]
        spelt = generate.build([name], widths=explicit(RECIPES[name]))[name]
        for layer in t.LAYERS:
            assert (layer_region(default, layer) ^ layer_region(spelt, layer)).is_empty(), (name, layer)
        assert texts(default) == texts(spelt), name


def test_one_changed_gate_changes_the_drawing():
    default = generate.build(["lugs_nand2_1"])["lugs_nand2_1"]
    changed = generate.build(["lugs_nand2_1"], widths=generate.parse_widths("nmos.1=640"))["lugs_nand2_1"]
    assert not (layer_region(default, "Activ") ^ layer_region(changed, "Activ")).is_empty()


# --------------------------------------------------------------
#  Device listing for the CDL writer
# --------------------------------------------------------------

def test_the_nand2_devices_are_listed_row_by_row():
    pmos = RECIPES["lugs_nand2_1"].pmos.width
    assert recipes.devices(variant("lugs_nand2_1", VARIANTS["lugs_nand2_1"])) == [
        Device("nmos", 0, "B", "VSS", "n1", 740), Device("nmos", 1, "A", "n1", "Y", 640),
        Device("pmos", 0, "B", "VDD", "Y", pmos), Device("pmos", 1, "A", "Y", "VDD", pmos)]


@pytest.mark.parametrize("name", ["lugs_mux2_1", "lugs_nand2_1"])
def test_each_cdl_device_matches_one_listed_device_of_its_width(name):
    with open(os.path.join(ROOT, "cells", f"{name}.cdl")) as handle:
        cdl = netlist_devices(handle.read())
    assert len(cdl) == len(set(cdl))
    assert collections.Counter(cdl) == collections.Counter(listed(RECIPES[name]))


def test_the_cdl_copy_carries_each_gate_width():
    with open(os.path.join(ROOT, "cells", "lugs_mux2_1.cdl")) as handle:
        text = variant_cdl(handle.read(), variant("lugs_mux2_1", VARIANTS["lugs_mux2_1"]))
    assert "MN0 Sb S VSS vpw sg13_lv_nmos w=0.64u l=0.13u ng=1" in text
    assert "MP1 p4 S VDD vnw sg13_lv_pmos w=1u l=0.13u ng=1" in text
    assert "MP5 X nx VDD vnw sg13_lv_pmos w=1.12u l=0.13u ng=1" in text


# --------------------------------------------------------------
#  Drawn variants
# --------------------------------------------------------------

@pytest.fixture(scope="module")
def variants():
    return {name: generate.build([name], widths=generate.parse_widths(spec))[name] for name, spec in VARIANTS.items()}


@pytest.mark.parametrize("name", VARIANTS)
def test_each_channel_has_its_own_width(variants, name):
    recipe = variant(name, VARIANTS[name])
    cell = variants[name]
    channels = layer_region(cell, "GatPoly") & layer_region(cell, "Activ")
    found = sorted((box.left, box.bottom, box.width(), box.height()) for box in (p.bbox() for p in channels.each()))
    bottom = {"nmos": t.NMOS_BOTTOM, "pmos": t.PMOS_BOTTOM}
    assert all(polygon.is_box() for polygon in channels.each())
    assert found == sorted((recipe.finger(getattr(recipe, device.kind), device.index), bottom[device.kind],
                            t.GATE_LENGTH, device.width) for device in recipes.devices(recipe))


@pytest.mark.parametrize("name", VARIANTS)
def test_each_step_sits_gat_d_from_the_nearest_gate(variants, name):
    recipe = variant(name, VARIANTS[name])
    activ = layer_region(variants[name], "Activ")
    devices = activ.interacting(activ & layer_region(variants[name], "GatPoly"))
    rows = (recipe.nmos, recipe.pmos)
    ends = set()
    for row in rows:
        cuts = [index for index, gate in enumerate(row.gates) if gate is None]
        for first, last in zip([0] + [cut + 1 for cut in cuts], cuts + [len(row.gates)]):
            ends |= {recipe.begin(row.at(first)), recipe.end(row.at(last))}
    steps = [edge.p1.x for edge in devices.edges().each() if edge.dx() == 0 and edge.p1.x not in ends]

    gates = [recipe.finger(row, index) for row in rows for index, gate in enumerate(row.gates) if gate is not None]
    unequal = [(row, index) for row in rows for index in range(len(row.gates) - 1)
               if None not in row.gates[index:index + 2] and row.gate_width(index) != row.gate_width(index + 1)]
    assert len(steps) == len(unequal) > 0
    for x in steps:
        assert min(min(abs(x - gate), abs(x - gate - t.GATE_LENGTH)) for gate in gates) == nm("Gat.d"), x


@pytest.mark.parametrize("name", VARIANTS)
def test_every_diffusion_contact_keeps_cnt_c_inside_its_activ(variants, name):
    activ = layer_region(variants[name], "Activ")
    contacts = layer_region(variants[name], "Cont").interacting(activ)
    assert not contacts.is_empty()
    assert (contacts.sized(nm("Cnt.c")) - activ).is_empty()


def test_the_gate_pitch_leaves_room_for_a_step():
    assert t.COLUMN_PITCH - t.GATE_LENGTH - nm("Gat.d") >= nm("Act.a")
    assert t.GATE_LENGTH + 2 * nm("Gat.d") >= nm("Act.b")
    assert nm("Cnt.f") > nm("Gat.d")


# --------------------------------------------------------------
#  Kit DRC and extraction of the variants
# --------------------------------------------------------------

@pytest.fixture(scope="module")
def written(variants, tmp_path_factory):
    folder = tmp_path_factory.mktemp("widths")
    os.makedirs(folder / "gds")
    os.makedirs(folder / "cdl")
    for name, cell in variants.items():
        generate.write([cell], str(folder / "gds" / f"{name}.gds"))
        with open(os.path.join(ROOT, "cells", f"{name}.cdl")) as handle:
            text = variant_cdl(handle.read(), variant(name, VARIANTS[name]))
        (folder / "cdl" / f"{name}.cdl").write_text(text)
    return folder


def test_every_variant_alone_is_clean_in_the_kit_drc(variants, written):
    top = gdstk.Cell("lugs_widths")
    for index, cell in enumerate(variants.values()):
        top.add(gdstk.Reference(cell, (index * APART / 1000, 0)))
    path = str(written / "widths.gds")
    generate.write(list(variants.values()) + [top], path)
    assert drc.run(path, "lugs_widths", str(written / "drc")) == []


def extract(folder, name, gds, cdl):
    result = subprocess.run(["signoff", "extract", CONFIG, "-j", "1", "-D", f"central_gds={gds}",
                             "-D", f"central_cdl={cdl}", "--to", str(folder / "extracted"),
                             "--out", str(folder / "signoff" / name), name],
                            cwd=ROOT, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result, folder / "extracted" / f"{name}.spice"


@pytest.mark.parametrize("name", VARIANTS)
def test_lvs_matches_each_variant_to_its_cdl_copy_device_by_device(written, name):
    result, path = extract(written, name, written / "gds", written / "cdl")
    assert result.returncode == 0, result.stdout + result.stderr
    extracted = netlist_devices(path.read_text())
    assert collections.Counter(extracted) == collections.Counter(listed(variant(name, VARIANTS[name])))


def test_lvs_refuses_the_variant_against_the_committed_cdl(written):
    result, _ = extract(written, "lugs_nand2_1", written / "gds", os.path.join(ROOT, "cells"))
    assert result.returncode != 0
    assert "W=0.64" in result.stdout + result.stderr


@pytest.mark.xfail(strict=True, raises=generate.RecipeError,
                   reason="the kit mux2's 0.55 um select NMOS leaves the Sb column one contact, and the template "
                          "asks two of every signal column")
def test_the_kit_mux2_widths_are_drawn_clean_and_matched(tmp_path):
    recipe = variant("lugs_mux2_1", KIT_MUX2)
    cell = generate.build(["lugs_mux2_1"], widths=generate.parse_widths(KIT_MUX2))["lugs_mux2_1"]
    os.makedirs(tmp_path / "gds")
    os.makedirs(tmp_path / "cdl")
    generate.write([cell], str(tmp_path / "gds" / "lugs_mux2_1.gds"))
    assert drc.run(str(tmp_path / "gds" / "lugs_mux2_1.gds"), "lugs_mux2_1", str(tmp_path / "drc")) == []
    with open(os.path.join(ROOT, "cells", "lugs_mux2_1.cdl")) as handle:
        (tmp_path / "cdl" / "lugs_mux2_1.cdl").write_text(variant_cdl(handle.read(), recipe))
    result, path = extract(tmp_path, "lugs_mux2_1", tmp_path / "gds", tmp_path / "cdl")
    assert result.returncode == 0, result.stdout + result.stderr
    assert collections.Counter(netlist_devices(path.read_text())) == collections.Counter(listed(recipe))
