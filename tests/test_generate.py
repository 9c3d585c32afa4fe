# ==============================================================
#  test_generate.py  Generator output and refusal of bad input
# ==============================================================

import dataclasses
import os
import re
import shutil
import subprocess
import sys

import gdstk
import klayout.db as db
import pytest

from lugs import generate, recipes
from lugs import template as t
from lugs.recipes import RECIPES, Row
from lugs.rules import nm
from tests.layouts import layer_region

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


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
    assert result.stderr == "generate: rule Gat.d: field 'section' is missing\n"
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("change, message", [
    (lambda r: dataclasses.replace(r, nmos=dataclasses.replace(r.nmos, width=t.NMOS_WIDTH_MAX + 5)),
     "is outside the template's finger limit"),
    (lambda r: dataclasses.replace(r, pmos=dataclasses.replace(r.pmos, width=t.PMOS_WIDTH_MAX + 5)),
     "is outside the template's finger limit"),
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
    (lambda r: dataclasses.replace(r, wires=[wire for wire in r.wires if wire[0] != "A"]),
     "Metal1 of A at (640, 1350) nm covers 41600 nm2, under M1.d"),
    (lambda r: dataclasses.replace(r, nodes={"Y": "high", "Q": "low"}),
     "node Q has no Metal1"),
])
def test_a_recipe_that_does_not_fit_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, change, message):
    monkeypatch.setitem(recipes.RECIPES, "lugs_inv_1", change(RECIPES["lugs_inv_1"]))
    out = tmp_path / "out"
    assert generate.main(["--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.startswith("generate: lugs_inv_1: ") and message in error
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
            # An inner node's name stays off the pin shapes
            on_pin = any(p.contain(label.origin) for p in pins)
            assert on_pin == ((label.layer, label.texttype) == t.LAYERS["Metal1.text"]), (name, label.text)


# --------------------------------------------------------------
#  Inner nodes
# --------------------------------------------------------------

def test_inner_nodes_are_named_on_their_metal():
    found = set()
    for name, cell in generate.build(list(RECIPES)).items():
        recipe = RECIPES[name]
        names = {label.text: label.origin for label in cell.labels
                 if (label.layer, label.texttype) == t.LAYERS["Metal1.net"]}
        assert set(names) == set(recipe.nodes) - set(recipe.inputs) - set(recipe.outputs), name
        metal = [p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["Metal1"]]
        for text, origin in names.items():
            assert any(p.contain(origin) for p in metal), (name, text)
        found |= {(name, text) for text in names}
    assert ("lugs_buf_2", "n1") in found and ("lugs_mux2_1", "nx") in found


def test_an_inner_node_without_metal_fails(monkeypatch):
    bad = dataclasses.replace(RECIPES["lugs_inv_1"], nodes={"Y": "high", "n9": "low"})
    monkeypatch.setitem(recipes.RECIPES, "lugs_inv_1", bad)
    with pytest.raises(generate.RecipeError, match="lugs_inv_1: node n9 has no Metal1"):
        generate.build(["lugs_inv_1"])


def test_cell_widths_are_whole_sites():
    for name, cell in generate.build(list(RECIPES)).items():
        (x0, y0), (x1, y1) = [p for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["prBoundary"]][0].bounding_box()
        assert round((x1 - x0) * 1000) == RECIPES[name].sites * t.SITE_WIDTH
        assert round((y1 - y0) * 1000) == t.HEIGHT


# --------------------------------------------------------------
#  Finger rows
# --------------------------------------------------------------

def boxes(cell, layer):
    return sorted(tuple(round(value * 1000) for corner in polygon.bounding_box() for value in corner)
                  for polygon in cell.polygons if (polygon.layer, polygon.datatype) == t.LAYERS[layer])


def test_a_stretched_column_moves_what_lies_right_of_it():
    plain = RECIPES["lugs_nand2_1"]
    stretched = dataclasses.replace(plain, space={1: 250})
    front = 250 // (2 * generate.GRID) * generate.GRID
    assert [stretched.column(index) for index in range(3)] == [plain.column(0), plain.column(1) + front,
                                                                 plain.column(2) + 250]
    assert [stretched.gate(index) for index in range(2)] == [plain.gate(0), plain.gate(1) + 250]
    assert stretched.end(2) == plain.end(2) + 250
    assert plain.gate(1) == plain.column(1) + t.GATE_OFFSET and plain.end(2) == plain.column(2) + t.COLUMN_END


def test_every_gate_stands_where_its_recipe_puts_it():
    for name, cell in generate.build(list(RECIPES)).items():
        recipe = RECIPES[name]
        if not generate.has_devices(recipe):
            continue
        channels = layer_region(cell, "GatPoly") & layer_region(cell, "Activ")
        gates = sorted((polygon.bbox().left, polygon.bbox().bottom) for polygon in channels.each())
        rows = ((recipe.nmos, t.NMOS_BOTTOM), (recipe.pmos, t.PMOS_BOTTOM))
        assert gates == sorted((recipe.finger(row, index), bottom) for row, bottom in rows
                               for index, gate in enumerate(row.gates) if gate is not None), name


# --------------------------------------------------------------
#  Cut rows and placed rows
# --------------------------------------------------------------

def nand2_with(nmos=None, pmos=None):
    plain = RECIPES["lugs_nand2_1"]
    wires = [wire for wire in plain.wires if wire[0] != "Y"] + [("Y", [(plain.column(2), "N"),
                                                                        (plain.column(2), "P")])]
    return dataclasses.replace(plain, sites=8, nmos=nmos or plain.nmos, pmos=pmos or plain.pmos, wires=wires)


def row_boxes(cell, bottom):
    return sorted(box for box in boxes(cell, "Activ") if box[1] == bottom)


def test_a_cut_row_is_drawn_as_two_pieces_act_b_apart(monkeypatch):
    recipe = nand2_with(nmos=Row(760, ["VSS", "n1", "n2", "Y"], ["B", None, "A"]))
    monkeypatch.setitem(recipes.RECIPES, "lugs_nand2_1", recipe)
    cell = generate.build(["lugs_nand2_1"])["lugs_nand2_1"]
    left, right = row_boxes(cell, t.NMOS_BOTTOM)
    assert left[0] == recipe.start and right[2] == recipe.end(3)
    assert right[0] - left[2] == nm("Act.b")
    channels = layer_region(cell, "GatPoly") & layer_region(cell, "Activ")
    assert sorted(box.left for box in (polygon.bbox() for polygon in channels.each())
                  if box.bottom == t.NMOS_BOTTOM) == [recipe.gate(0), recipe.gate(2)]
    contacts = [box for box in boxes(cell, "Cont") if box[3] <= t.NMOS_CONTACT_TOP]
    assert {(box[0] + box[2]) // 2 for box in contacts} >= {recipe.column(1), recipe.column(2)}


def test_a_placed_row_holds_a_skipped_column_in_the_net_left_of_it(monkeypatch):
    recipe = nand2_with(pmos=Row(960, ["VDD", "Y", "VDD"], ["B", "A"], place=(0, 2, 3)))
    monkeypatch.setitem(recipes.RECIPES, "lugs_nand2_1", recipe)
    cell = generate.build(["lugs_nand2_1"])["lugs_nand2_1"]
    assert row_boxes(cell, t.PMOS_BOTTOM) == [(recipe.start, t.PMOS_BOTTOM, recipe.end(3), t.PMOS_BOTTOM + 960)]
    channels = layer_region(cell, "GatPoly") & layer_region(cell, "Activ")
    assert sorted(box.left for box in (polygon.bbox() for polygon in channels.each())
                  if box.bottom == t.PMOS_BOTTOM) == [recipe.gate(1), recipe.gate(2)]
    assert recipe.site(recipe.pmos, 1) == recipe.column(2)


@pytest.mark.parametrize("row, message", [
    (Row(760, ["VSS", "n1", "Y"], [None, "A"]), "cuts its diffusion at gate 0"),
    (Row(760, ["VSS", "n1", "Y"], ["B", None]), "cuts its diffusion at gate 1"),
    (Row(760, ["VSS", "n1", "n2", "n3", "Y"], ["B", None, None, "A"]), "cuts its diffusion at gate 1"),
    (Row(760, ["VSS", "n1", "n2", "Y"], ["B", None, "A"], place=(0, 1, 3, 4)), "cuts its diffusion at gate 1"),
    (Row(760, ["VSS", "n1", "Y"], ["B", "A"], place=(0, 2, 2)), "which must rise from 0"),
    (Row(760, ["VSS", "n1", "Y"], ["B", "A"], place=(1, 2, 3)), "which must rise from 0"),
    (Row(760, ["VSS", "n1", "Y"], ["B", "A"], place=(0, 1)), "which must rise from 0"),
])
def test_a_cut_or_placement_that_cannot_be_drawn_fails(monkeypatch, row, message):
    monkeypatch.setitem(recipes.RECIPES, "lugs_nand2_1", nand2_with(nmos=row))
    with pytest.raises(generate.RecipeError, match=message):
        generate.build(["lugs_nand2_1"])


def test_a_finger_pad_stands_where_its_row_puts_it():
    recipe = RECIPES["lugs_mux2_1"]
    cell = generate.build(["lugs_mux2_1"])["lugs_mux2_1"]
    contacts = boxes(cell, "Cont")
    for row, pad in ((recipe.nmos, t.NMOS_PAD), (recipe.pmos, t.PMOS_PAD)):
        assert row.pads and set(row.pads) == {index for index, gate in enumerate(row.gates) if gate is not None}
        found = [(x0 + x1) // 2 for x0, y0, x1, y1 in contacts if (y0, y1) == pad]
        assert found == sorted(set(row.pads.values()))


def test_a_finger_pad_overrides_the_net_pad(monkeypatch):
    plain = RECIPES["lugs_inv_1"]
    moved = plain.pads["A"] + 2 * t.CONTACT
    changed = dataclasses.replace(plain, nmos=dataclasses.replace(plain.nmos, pads={0: moved}),
                                  wires=[wire for wire in plain.wires if wire[0] != "A"]
                                  + [("A", [(moved, "npad"), (plain.pads["A"], "npad"), (plain.pads["A"], "ppad")])])
    monkeypatch.setitem(recipes.RECIPES, "lugs_inv_1", changed)
    contacts = boxes(generate.build(["lugs_inv_1"])["lugs_inv_1"], "Cont")
    assert [(x0 + x1) // 2 for x0, y0, x1, y1 in contacts if (y0, y1) == t.NMOS_PAD] == [moved]
    assert [(x0 + x1) // 2 for x0, y0, x1, y1 in contacts if (y0, y1) == t.PMOS_PAD] == [plain.pads["A"]]


def test_a_capped_column_keeps_two_contacts_under_its_cap():
    recipe = RECIPES["lugs_mux2_1"]
    cell = generate.build(["lugs_mux2_1"])["lugs_mux2_1"]
    for index, cap in recipe.pmos.cap.items():
        x = recipe.site(recipe.pmos, index)
        stack = [(y0, y1) for x0, y0, x1, y1 in boxes(cell, "Cont")
                 if (x0 + x1) // 2 == x and t.PMOS_PAD[1] < y0 and y1 < t.VDD_STRIP]
        assert len(stack) == 2 and stack[0][0] == t.PMOS_BOTTOM + nm("Cnt.c") and stack[-1][1] <= cap
        assert cap + nm("M1.c1") + t.WIRE_SPACE + t.WIRE // 2 == t.PMOS_LANE


# --------------------------------------------------------------
#  Pins on the Metal2 tracks
# --------------------------------------------------------------

def via1_landing():
    """Metal1 under a Via1 in nm, across and along a vertical strap, from the kit's tech LEF."""
    assert os.path.isfile(TECH_LEF), f"no technology LEF at {TECH_LEF}"
    with open(TECH_LEF) as handle:
        text = handle.read()
    layer = re.search(r"^LAYER Via1\n(.*?)^END Via1", text, re.M | re.S).group(1)
    enclosure = re.search(r"ENCLOSURE BELOW ([\d.]+) ([\d.]+) ;", layer).groups()
    across, along = sorted(float(value) for value in enclosure)
    via = re.search(r"^VIA\s+Via1_YY\s.*?LAYER Via1 ;\s*RECT ([-\d.]+) [-\d.]+ ([-\d.]+) ",
                    text, re.M | re.S | re.I)
    cut = round((float(via.group(2)) - float(via.group(1))) * 1000)
    return cut + 2 * round(across * 1000), cut + 2 * round(along * 1000)


def track_landings(pin, others, landing):
    """Metal2 tracks on which a Via1 lands on a vertical Metal1 strap of the pin, with its lowest landing."""
    across, along = landing
    space = nm("M1.b")
    box = pin.bbox()
    found = {}
    for k in range(box.right // t.TRACK_M2 + 1):
        x = t.metal2_track(k)
        for y in range(box.bottom, box.top - along + 1, generate.GRID):
            strap = db.Region(db.Box(x - t.WIRE // 2, y, x + t.WIRE // 2, y + along))
            if not (strap - pin).is_empty():
                continue
            # A square halo, stricter than M1.b at the corners
            metal = db.Box(x - across // 2, y, x + across // 2, y + along).enlarged(space, space)
            if (others & db.Region(metal)).is_empty():
                found[k] = (x, y)
                break
    return found


def read_pins(path, name):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)

    def shapes(layer):
        return cell.begin_shapes_rec(layout.layer(*t.LAYERS[layer]))

    pins = db.Region(shapes("Metal1.pin")).merged()
    metal = db.Region(shapes("Metal1")).merged()
    nets = {}
    for text in db.Texts(shapes("Metal1.text")).each():
        point = db.Point(text.x, text.y)
        pieces = [piece for piece in pins.each() if piece.inside(point)]
        if not pieces:
            continue
        nets.setdefault(text.string, db.Region()).insert(pieces)
    return {net: (region.merged(), metal.not_interacting(region)) for net, region in nets.items()}


def test_every_signal_pin_lands_a_via1_on_a_metal2_track(tmp_path):
    result = run_generator(["--out", str(tmp_path)])
    assert result.returncode == 0, result.stderr
    # Via1 of 0.19 um in 0.01 and 0.05 um of Metal1
    landing = via1_landing()
    assert landing == (210, 290)

    missing = []
    for name, recipe in RECIPES.items():
        pins = read_pins(str(tmp_path / f"{name}.gds"), name)
        for net in recipe.inputs + recipe.outputs:
            assert net in pins, (name, net)
            if not track_landings(*pins[net], landing):
                missing.append(f"{name} {net}")
    assert missing == []


def test_a_pin_off_the_tracks_lands_no_via1():
    pin = db.Region(db.Box(290, 1350, 450, 2830))
    others = db.Region(db.Box(650, 1350, 810, 2830))
    assert track_landings(pin, others, via1_landing()) == {}
    assert track_landings(db.Region(db.Box(160, 1350, 320, 2830)), others, via1_landing()) == {0: (240, 1350)}


# --------------------------------------------------------------
#  Field poly of lugs_fill_2
# --------------------------------------------------------------

def test_ring_fill_carries_field_poly_in_both_regions():
    cells = generate.build(["lugs_fill", "lugs_fill_2"])
    poly = layer_region(cells["lugs_fill_2"], "GatPoly")
    activ = layer_region(cells["lugs_fill_2"], "Activ")
    width = RECIPES["lugs_fill_2"].sites * t.SITE_WIDTH
    inset = t.STRIP + nm("Gat.d")
    assert sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in poly.each())) == [
        (inset, t.RAIL_ACTIV + nm("Gat.d"), width - inset, t.PTAP_MID[0] - nm("Gat.d")),
        (inset, t.NTAP_MID[1] + nm("Gat.d"), width - inset, t.VDD_STRIP - nm("Gat.d"))]
    assert (poly & activ).is_empty()
    assert poly.separation_check(activ, nm("Gat.d")).is_empty()
    assert not poly.separation_check(activ, nm("Gat.d") + generate.GRID).is_empty()
    assert layer_region(cells["lugs_fill"], "GatPoly").is_empty()


@pytest.mark.parametrize("change, message", [
    (lambda r: dataclasses.replace(r, solid=True), "needs an empty ring interior"),
    (lambda r: dataclasses.replace(r, sites=1), "under Gat.a"),
])
def test_field_poly_that_cannot_fit_fails(monkeypatch, change, message):
    monkeypatch.setitem(recipes.RECIPES, "lugs_fill_2", change(RECIPES["lugs_fill_2"]))
    with pytest.raises(generate.RecipeError, match=f"lugs_fill_2: .*{message}"):
        generate.build(["lugs_fill_2"])


def test_field_poly_is_refused_beside_devices(monkeypatch):
    monkeypatch.setitem(recipes.RECIPES, "lugs_inv_1", dataclasses.replace(RECIPES["lugs_inv_1"], field_poly=True))
    with pytest.raises(generate.RecipeError, match="lugs_inv_1: field poly needs an empty ring interior"):
        generate.build(["lugs_inv_1"])


# --------------------------------------------------------------
#  Columns under a jog
# --------------------------------------------------------------

def test_a_lifted_nmos_column_stops_its_contacts_below_the_jog():
    recipe = RECIPES["lugs_oai21_1"]
    (index, lift), = recipe.nmos.lift.items()
    x = recipe.column(index)
    cell = generate.build(["lugs_oai21_1"])["lugs_oai21_1"]
    contacts = layer_region(cell, "Cont") & db.Region(db.Box(x - t.CONTACT // 2, t.NMOS_BOTTOM,
                                                             x + t.CONTACT // 2, t.NMOS_PAD[0]))
    assert contacts.count() >= 1
    assert contacts.bbox().top <= lift
    assert lift + nm("M1.c1") + nm("M1.b") == t.NMOS_JOG - t.WIRE // 2


# --------------------------------------------------------------
#  Gates of one net in a row
# --------------------------------------------------------------

def test_gates_of_one_net_share_one_pad_and_one_poly_comb():
    recipe = RECIPES["lugs_inv_4"]
    cell = generate.build(["lugs_inv_4"])["lugs_inv_4"]
    contacts = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == t.LAYERS["Cont"]]
    poly = layer_region(cell, "GatPoly")
    x = recipe.pads["A"]
    for kind, pad in (("nmos", t.NMOS_PAD), ("pmos", t.PMOS_PAD)):
        row = getattr(recipe, kind)
        assert row.gates == ["A"] * 4
        in_band = [(round(x0 * 1000), round(x1 * 1000)) for (x0, y0), (x1, y1) in contacts
                   if (round(y0 * 1000), round(y1 * 1000)) == pad]
        assert in_band == [(x - t.CONTACT // 2, x + t.CONTACT // 2)], kind
    assert poly.count() == 2
