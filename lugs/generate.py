# ==============================================================
#  generate.py  Draws the LUGS cells into GDS with gdstk
# ==============================================================

import argparse
import dataclasses
import os
import sys
import tempfile

import gdstk

# The rule table checks its entries when it is imported, before main
# runs; report a bad entry as the generator's own error.
try:
    from lugs import template as t
    from lugs.rules import GRID_UM, nm
    from lugs.recipes import RECIPES
except ValueError as error:
    if __name__ != "__main__" or type(error).__module__ != "lugs.rules":
        raise
    sys.exit(f"generate: {error}")

GRID      = round(GRID_UM * 1000)
WIDTH_MAX = {"nmos": t.NMOS_WIDTH_MAX, "pmos": t.PMOS_WIDTH_MAX}


class RecipeError(ValueError):
    pass


class Drawing:
    def __init__(self, name, width):
        self.name, self.width = name, width
        self.shapes = []
        self.metal = []
        self.labels = []
        self.names = []
        self.columns = {}

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise RecipeError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        self.shapes.append((layer, (x0, y0, x1, y1)))

    def wire_box(self, net, x0, y0, x1, y1):
        self.metal.append((net, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))


# --------------------------------------------------------------
#  Frame: boundary, rails, rings and wells
# --------------------------------------------------------------
# An unringed frame keeps the contacted rail strips, which still tie
# both wells, and drops the mid and side strips (architecture 6.1).

def draw_frame(drawing, solid, ringed=True):
    w, h = drawing.width, t.HEIGHT
    half = t.RAIL_WIDTH // 2
    drawing.box("prBoundary", 0, 0, w, h)
    drawing.wire_box("VSS", 0, -half, w, half)
    drawing.wire_box("VDD", 0, h - half, w, h + half)

    drawing.box("Activ", 0, -t.RAIL_ACTIV, w, t.RAIL_ACTIV)
    drawing.box("Activ", 0, h - t.RAIL_ACTIV, w, h + t.RAIL_ACTIV)
    drawing.box("pSD", t.SIDE_PSD_OUTER, -t.RAIL_PSD, w - t.SIDE_PSD_OUTER, t.RAIL_PSD)
    for x in range(t.SITE_WIDTH // 2, w, t.SITE_WIDTH):
        for y in (0, h):
            drawing.box("Cont", x - t.CONTACT // 2, y - t.CONTACT // 2, x + t.CONTACT // 2, y + t.CONTACT // 2)

    if solid:
        drawing.box("Activ", 0, 0, w, t.PTAP_MID[1])
        drawing.box("Activ", 0, t.NTAP_MID[0], w, h)
        drawing.box("pSD", t.SIDE_PSD_OUTER, 0, w - t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[1])
    elif ringed:
        drawing.box("Activ", 0, t.PTAP_MID[0], w, t.PTAP_MID[1])
        drawing.box("Activ", 0, t.NTAP_MID[0], w, t.NTAP_MID[1])
        drawing.box("pSD", t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[0], w - t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[1])
        for x0, x1 in ((0, t.STRIP), (w - t.STRIP, w)):
            drawing.box("Activ", x0, 0, x1, t.PTAP_MID[1])
            drawing.box("Activ", x0, t.NTAP_MID[0], x1, h)
        drawing.box("pSD", t.SIDE_PSD_OUTER, 0, t.SIDE_PSD_INNER, t.PTAP_MID_PSD[1])
        drawing.box("pSD", w - t.SIDE_PSD_INNER, 0, w - t.SIDE_PSD_OUTER, t.PTAP_MID_PSD[1])
    drawing.box("NWell", -t.NWELL_SIDE, t.NWELL_EDGE, w + t.NWELL_SIDE, t.NWELL_TOP)


def draw_field_poly(drawing, recipe):
    if recipe.solid or recipe.nmos or recipe.pmos:
        raise RecipeError(f"{recipe.name}: field poly needs an empty ring interior")
    x0, x1 = t.FIELD_POLY_SIDE, drawing.width - t.FIELD_POLY_SIDE
    if x1 - x0 < nm("Gat.a"):
        raise RecipeError(f"{recipe.name}: field poly of {x1 - x0} nm between the side strips is under Gat.a")
    for y0, y1 in (t.FIELD_POLY_NMOS, t.FIELD_POLY_PMOS):
        drawing.box("GatPoly", x0, y0, x1, y1)


def draw_diode(drawing, recipe):
    if recipe.solid or recipe.field_poly or recipe.nmos or recipe.pmos:
        raise RecipeError(f"{recipe.name}: a diode needs the ptap ring's interior to itself")
    if len(recipe.inputs) != 1 or recipe.outputs:
        raise RecipeError(f"{recipe.name}: a diode has one pin and no output")
    net = recipe.inputs[0]
    x0, x1 = t.DEVICE_EDGE, drawing.width - t.DEVICE_EDGE
    y0, y1 = t.DIODE_BOTTOM, t.DIODE_TOP
    x = (x0 + x1) // 2
    if (x - t.TRACK_M2_START) % t.TRACK_M2:
        raise RecipeError(f"{recipe.name}: diode middle at {x} nm is off the Metal2 tracks")
    drawing.box("Activ", x0, y0, x1, y1)
    mark = t.DIODE_MARK
    drawing.box("Recog.diode", x0 - mark, y0 - mark, x1 + mark, y1 + mark)

    stack = contact_stack(y0 + nm("Cnt.c"), y1 - nm("Cnt.c"))
    if len(stack) < 2:
        raise RecipeError(f"{recipe.name}: the diode holds {len(stack)} contacts, fewer than two")
    for y in stack:
        drawing.box("Cont", x - t.CONTACT // 2, y, x + t.CONTACT // 2, y + t.CONTACT)
    bottom = stack[0] + t.CONTACT // 2 - t.WIRE_END
    top = stack[-1] + t.CONTACT // 2 + t.WIRE_END
    drawing.wire_box(net, x - t.WIRE // 2, bottom, x + t.WIRE // 2, top)


# --------------------------------------------------------------
#  Finger rows
# --------------------------------------------------------------

def contact_stack(lo, hi):
    count = (hi - lo - t.CONTACT) // t.CONTACT_PITCH + 1
    if count < 1:
        return []
    span = count * t.CONTACT + (count - 1) * t.CONTACT_SPACE
    first = lo + (hi - lo - span) // 2 // GRID * GRID
    return [first + i * t.CONTACT_PITCH for i in range(count)]


def finger_fault(what, width, limit):
    """Why the template cannot draw a finger of width nm, or None."""
    if isinstance(width, bool) or not isinstance(width, int):
        return f"{what} width {width!r} is not a whole number of nm"
    if not 0 < width <= limit:
        return f"{what} width {width} nm is outside the template's finger limit of {limit} nm"
    if width % GRID:
        return f"{what} width {width} nm is off the {GRID} nm grid"
    return None


def gate_widths(name, row, kind):
    """Width of each gate of row in nm, checked against the template."""
    limit = WIDTH_MAX[kind]
    count = len(row.gates)
    unknown = [index for index in row.widths if isinstance(index, bool) or index not in range(count)]
    if unknown:
        raise RecipeError(f"{name}: {kind} row sets a width for gate {unknown[0]!r}, but its gates are "
                          f"0 to {count - 1}")
    widths = [row.gate_width(index) for index in range(count)]
    for index, width in enumerate(widths):
        if row.gates[index] is None:
            continue
        fault = finger_fault(f"{kind} gate {index} ({row.gates[index]})", width, limit)
        if fault:
            raise RecipeError(f"{name}: {fault}")
    return widths


# Between fingers of unequal width the Activ steps inside their
# diffusion column, Gat.d from the narrower finger's poly. The raised
# part is the column less Gat.d wide, over Act.a, and a finger
# narrower than both neighbours leaves a notch of its gate length
# plus twice Gat.d, over Act.b. Runs of one width merge, so a row of
# one width is still drawn as a single box. A cut row is drawn as
# one such piece between each two cuts.
def diffusion_boxes(recipe, row, widths):
    cuts = [index for index, gate in enumerate(row.gates) if gate is None]
    boxes = []
    for first, last in zip([0] + [cut + 1 for cut in cuts], cuts + [len(row.gates)]):
        boxes += piece_boxes(recipe, row, widths, first, last)
    return boxes


def piece_boxes(recipe, row, widths, first, last):
    """Boxes of the diffusion from net first to net last of row."""
    x0, x1 = recipe.begin(row.at(first)), recipe.end(row.at(last))
    runs = [(x0, recipe.finger(row, first), widths[first])]
    for index in range(first, last):
        left = recipe.finger(row, index)
        right = left + t.GATE_LENGTH
        width = widths[index]
        runs.append((left, right, width))
        if index + 1 == last:
            runs.append((right, x1, width))
            continue
        after, following = recipe.finger(row, index + 1), widths[index + 1]
        step = right + nm("Gat.d") if width < following else after - nm("Gat.d")
        runs += [(right, step, width), (step, after, following)]

    boxes = []
    for left, right, width in runs:
        if boxes and boxes[-1][2] == width:
            boxes[-1] = (boxes[-1][0], right, width)
        else:
            boxes.append((left, right, width))
    return boxes


def draw_row(drawing, recipe, row, kind):
    name = recipe.name
    if not row.gates:
        raise RecipeError(f"{name}: {kind} row has no gate")
    if len(row.gates) != len(row.nets) - 1:
        raise RecipeError(f"{name}: {kind} row has {len(row.nets)} diffusion nets for {len(row.gates)} gates")
    widths = gate_widths(name, row, kind)

    if row.place and (len(row.place) != len(row.nets) or row.place[0] != 0
                      or any(b <= a for a, b in zip(row.place, row.place[1:]))):
        raise RecipeError(f"{name}: {kind} row places its {len(row.nets)} nets on columns {row.place}, "
                          "which must rise from 0, one for each net")
    for index, gate in enumerate(row.gates):
        if gate is None and (index in (0, len(row.gates) - 1) or row.at(index + 1) != row.at(index) + 1
                             or None in row.gates[index - 1:index + 2:2]):
            raise RecipeError(f"{name}: {kind} row cuts its diffusion at gate {index}, which is not between "
                              "two neighbouring inner columns")
    x0 = recipe.start
    x1 = recipe.end(row.at(len(row.nets) - 1))
    if x0 < t.DEVICE_EDGE or x1 > drawing.width - t.DEVICE_EDGE:
        raise RecipeError(f"{name}: {kind} diffusion {x0}..{x1} nm leaves the device area "
                          f"{t.DEVICE_EDGE}..{drawing.width - t.DEVICE_EDGE} nm")
    if kind == "nmos":
        y0 = t.NMOS_BOTTOM
        pad, pad_poly = t.NMOS_PAD, t.NMOS_PAD_POLY
    else:
        y0 = t.PMOS_BOTTOM
        pad, pad_poly = t.PMOS_PAD, t.PMOS_PAD_POLY
    for left, right, width in diffusion_boxes(recipe, row, widths):
        drawing.box("Activ", left, y0, right, y0 + width)
    ends = {}

    # A column's contacts keep Cnt.c inside the narrower of its
    # fingers, since the Activ above it steps down beside that gate.
    for index, net in enumerate(row.nets):
        if net in row.bare:
            continue
        x = recipe.site(row, index)
        y1 = y0 + min(widths[side] for side in (index - 1, index)
                      if 0 <= side < len(row.gates) and row.gates[side] is not None)
        if kind == "nmos":
            lo, hi = y0 + nm("Cnt.c"), min(y1 - nm("Cnt.c"), t.NMOS_CONTACT_TOP)
        else:
            lo, hi = max(y0 + nm("Cnt.c"), t.PMOS_CONTACT_BOTTOM), y1 - nm("Cnt.c")
        column_lo, column_hi = lo, hi
        if index in row.lift:
            if kind == "nmos":
                column_hi = min(hi, row.lift[index])
            else:
                column_lo = max(lo, row.lift[index])
        if index in row.cap:
            if kind == "nmos":
                column_lo = max(lo, row.cap[index])
            else:
                column_lo, column_hi = y0 + nm("Cnt.c"), min(hi, row.cap[index])
        stack = contact_stack(column_lo, column_hi)
        if (kind == "nmos" and net == "VDD") or (kind == "pmos" and net == "VSS"):
            raise RecipeError(f"{name}: {net} in the {kind} row")
        rail = net in ("VSS", "VDD")
        if len(stack) < (1 if rail else 2):
            raise RecipeError(f"{name}: {kind} column {index} ({net}) holds {len(stack)} contacts; "
                              f"the finger is too narrow for the template")
        for y in stack:
            drawing.box("Cont", x - t.CONTACT // 2, y, x + t.CONTACT // 2, y + t.CONTACT)
        bottom, top = stack[0] - t.WIRE_END + t.CONTACT // 2, stack[-1] + t.CONTACT // 2 + t.WIRE_END
        if net == "VSS":
            bottom = 0
        elif net == "VDD":
            top = t.HEIGHT
        drawing.wire_box(net, x - t.WIRE // 2, bottom, x + t.WIRE // 2, top)
        ends[x] = stack[-1] + t.CONTACT // 2 if kind == "nmos" else stack[0] + t.CONTACT // 2
        drawing.columns[(kind, x)] = (net, bottom, top)

    # Fingers that share a pad share its contact, and their poly bars
    # merge into a comb along the pad band. A pad of the row's own for
    # one finger overrides the net's pad.
    pads = set()
    for index, net in enumerate(row.gates):
        if net is None:
            continue
        left = recipe.finger(row, index)
        right = left + t.GATE_LENGTH
        if index not in row.pads and net not in recipe.pads:
            raise RecipeError(f"{name}: gate {net} of the {kind} row has no pad")
        x = row.pads.get(index, recipe.pads.get(net))
        pad_left, pad_right = x - t.PAD_POLY // 2, x + t.PAD_POLY // 2
        inner = t.STRIP + nm("Gat.d")
        if pad_left < inner or pad_right > drawing.width - inner:
            raise RecipeError(f"{name}: pad of {net} at {x} nm is too close to a side strip")
        if kind == "nmos":
            drawing.box("GatPoly", left, y0 - nm("Gat.c"), right, pad_poly[1])
        else:
            drawing.box("GatPoly", left, pad_poly[0], right, y0 + widths[index] + nm("Gat.c"))
        drawing.box("GatPoly", min(left, pad_left), pad_poly[0], max(right, pad_right), pad_poly[1])
        if x in pads:
            continue
        pads.add(x)
        drawing.box("Cont", x - t.CONTACT // 2, pad[0], x + t.CONTACT // 2, pad[1])
        middle = (pad[0] + pad[1]) // 2
        drawing.wire_box(net, x - t.WIRE // 2, middle - t.WIRE_END, x + t.WIRE // 2, middle + t.WIRE_END)
    return ends


# --------------------------------------------------------------
#  Metal1 wires
# --------------------------------------------------------------

def resolve(point, ends):
    x, y = point
    if y == "npad":
        return x, t.NMOS_PAD_MID
    if y == "ppad":
        return x, t.PMOS_PAD_MID
    if y in ("N", "P"):
        return x, ends[y][x]
    if isinstance(y, tuple):
        row, column = y
        return x, ends[row][column]
    return x, y


# Wire ends need no contact enclosure of their own: each lands on a
# contact column or a gate pad, whose Metal1 encloses the contacts.
def draw_wire(drawing, net, points):
    half = t.WIRE // 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa != xb and ya != yb:
            raise RecipeError(f"{drawing.name}: wire of {net} bends off the axes")
        drawing.wire_box(net, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# A narrower finger holds fewer contacts, centred lower in an NMOS
# column and higher in a PMOS one, so a jog drawn for the recipe's
# widths can miss its column. Each wire corner on a column of its
# own net, between that column and the row's pad band, is therefore
# joined to the column's Metal1.
def join_columns(drawing, net, points):
    half = t.WIRE // 2
    for x, y in points:
        found = drawing.columns.get(("nmos", x))
        if found and found[0] == net and found[2] < y < t.NMOS_PAD_MID:
            drawing.wire_box(net, x - half, found[2] - half, x + half, y)
        found = drawing.columns.get(("pmos", x))
        if found and found[0] == net and t.PMOS_PAD_MID < y < found[1]:
            drawing.wire_box(net, x - half, y, x + half, found[1] + half)


# Boxes of all nets are merged as drawn, since M1.d sees only shapes;
# a piece that joins two nets is left for LVS to find.
def check_area(drawing):
    boxes = [gdstk.rectangle((x0, y0), (x1, y1)) for _, (x0, y0, x1, y1) in drawing.metal]
    pieces = sorted(gdstk.boolean(boxes, [], "or"), key=lambda piece: tuple(reversed(piece.bounding_box()[0])))
    for piece in pieces:
        if piece.area() < nm("M1.d"):
            (x0, y0), _ = piece.bounding_box()
            nets = sorted({net for net, (left, bottom, right, top) in drawing.metal
                           if piece.contain(((left + right) / 2, (bottom + top) / 2))})
            raise RecipeError(f"{drawing.name}: Metal1 of {' and '.join(nets)} at ({x0:.0f}, {y0:.0f}) nm covers "
                              f"{piece.area():.0f} nm2, under M1.d ({nm('M1.d')} nm2)")


# --------------------------------------------------------------
#  Cell
# --------------------------------------------------------------

def draw(recipe, ringed=True):
    drawing = Drawing(recipe.name, recipe.sites * t.SITE_WIDTH)
    draw_frame(drawing, recipe.solid, ringed)
    if recipe.field_poly:
        draw_field_poly(drawing, recipe)
    if recipe.diode:
        draw_diode(drawing, recipe)
    if recipe.nmos and recipe.pmos:
        ends = {"N": draw_row(drawing, recipe, recipe.nmos, "nmos"),
                "P": draw_row(drawing, recipe, recipe.pmos, "pmos")}
        drawing.box("pSD", t.PMOS_PSD_EDGE, t.PMOS_PSD[0], drawing.width - t.PMOS_PSD_EDGE, t.PMOS_PSD[1])
        for net, points in recipe.wires:
            try:
                resolved = [resolve(point, ends) for point in points]
            except KeyError as error:
                raise RecipeError(f"{recipe.name}: wire of {net} starts at no contact column {error}") from None
            draw_wire(drawing, net, resolved)
            join_columns(drawing, net, resolved)
    check_area(drawing)

    # Pin labels
    pins = set(recipe.inputs) | set(recipe.outputs) | {"VDD", "VSS"}
    for net in sorted(pins):
        drawing.labels.append((net, label_point(drawing, net, "pin")))

    # An inner node gets a name on Metal1 drawing, off the pin shapes,
    # so that the spacing check can find its net.
    for net in sorted(set(recipe.nodes) - pins):
        drawing.names.append((net, label_point(drawing, net, "node")))
    return drawing


def label_point(drawing, net, kind):
    """Centre of the largest Metal1 box of net."""
    boxes = [box for name, box in drawing.metal if name == net]
    if not boxes:
        raise RecipeError(f"{drawing.name}: {kind} {net} has no Metal1")
    x0, y0, x1, y1 = max(boxes, key=lambda b: (b[3] - b[1]) * (b[2] - b[0]))
    return (x0 + x1) // 2, (y0 + y1) // 2


def to_cell(drawing, pins):
    cell = gdstk.Cell(drawing.name)
    um = 1e-3
    by_layer = {}
    for layer, (x0, y0, x1, y1) in drawing.shapes:
        by_layer.setdefault(layer, []).append(gdstk.rectangle((x0 * um, y0 * um), (x1 * um, y1 * um)))
    for layer, polygons in sorted(by_layer.items()):
        number, datatype = t.LAYERS[layer]
        merged = polygons if layer == "Cont" else gdstk.boolean(polygons, [], "or", precision=1e-4)
        for polygon in merged:
            cell.add(gdstk.Polygon(polygon.points, layer=number, datatype=datatype))

    nets = {}
    for net, (x0, y0, x1, y1) in drawing.metal:
        nets.setdefault(net, []).append(gdstk.rectangle((x0 * um, y0 * um), (x1 * um, y1 * um)))
    metal, pin = t.LAYERS["Metal1"], t.LAYERS["Metal1.pin"]
    for net, polygons in sorted(nets.items()):
        for polygon in gdstk.boolean(polygons, [], "or", precision=1e-4):
            cell.add(gdstk.Polygon(polygon.points, layer=metal[0], datatype=metal[1]))
            if net in pins:
                cell.add(gdstk.Polygon(polygon.points, layer=pin[0], datatype=pin[1]))
    for layer, labels in (("Metal1.text", drawing.labels), ("Metal1.net", drawing.names)):
        number, texttype = t.LAYERS[layer]
        for net, (x, y) in labels:
            cell.add(gdstk.Label(net, (x * um, y * um), layer=number, texttype=texttype))
    return cell


def has_devices(recipe):
    return bool(recipe.nmos or recipe.pmos)


# --------------------------------------------------------------
#  Width variants of the sizing sweep
# --------------------------------------------------------------

# A variant names a whole row as kind=NM and one gate as kind.I=NM,
# kind nmos or pmos. The older form WN,WP sets the two rows.

@dataclasses.dataclass
class Widths:
    nmos:  int = None
    pmos:  int = None
    gates: dict = dataclasses.field(default_factory=dict)


def parse_widths(text):
    """Widths of a variant from 'WN,WP' or from kind=NM and kind.I=NM items."""
    items = text.split(",")
    if not any("=" in item for item in items):
        try:
            nmos, pmos = (int(word) for word in items)
        except ValueError:
            raise RecipeError(f"widths '{text}' are not two whole numbers of nm, WN,WP") from None
        return Widths(nmos, pmos)

    widths = Widths()
    for item in items:
        key, sign, value = item.partition("=")
        key = key.strip()
        kind, dot, index = key.partition(".")
        if not sign or (dot and not index.isdigit()):
            raise RecipeError(f"widths '{text}': item '{item}' is not kind=NM or kind.I=NM")
        if kind not in WIDTH_MAX:
            raise RecipeError(f"widths '{text}': kind '{kind}' is not nmos or pmos")
        try:
            width = int(value)
        except ValueError:
            raise RecipeError(f"widths '{text}': {key} is set to '{value}', not a whole number of nm") from None
        target = (kind, int(index)) if dot else kind
        if target in widths.gates or (not dot and getattr(widths, kind) is not None):
            raise RecipeError(f"widths '{text}': {key} is set twice")
        if dot:
            widths.gates[target] = width
        else:
            setattr(widths, kind, width)
    return widths


def describe(widths):
    parts = [f"W{kind[0]} {getattr(widths, kind) / 1000:g} um" for kind in WIDTH_MAX
             if getattr(widths, kind) is not None]
    parts += [f"{kind}.{index} {width / 1000:g} um" for (kind, index), width in sorted(widths.gates.items())]
    return ", ".join(parts) or "the recipe's own widths"


def with_widths(recipe, nmos=None, pmos=None, gates=None):
    """The recipe with its rows at nmos and pmos nm and the gates of gates, keyed (kind, index), at their own."""
    widths = Widths(nmos, pmos, dict(gates or {}))
    for kind in WIDTH_MAX:
        width = getattr(widths, kind)
        fault = width is not None and finger_fault(kind, width, WIDTH_MAX[kind])
        if fault:
            raise RecipeError(f"{recipe.name}: {fault}")
    strange = sorted({kind for kind, _ in widths.gates} - set(WIDTH_MAX))
    if strange:
        raise RecipeError(f"{recipe.name}: a gate width is set in row '{strange[0]}', not nmos or pmos")
    if not has_devices(recipe):
        raise RecipeError(f"{recipe.name}: no devices, so no widths to set")

    # Gate indices and gate widths are checked where the row is drawn
    rows = {}
    for kind in WIDTH_MAX:
        row = getattr(recipe, kind)
        own = {index: width for (name, index), width in widths.gates.items() if name == kind}
        width = row.width if getattr(widths, kind) is None else getattr(widths, kind)
        rows[kind] = dataclasses.replace(row, width=width, widths={**row.widths, **own})
    return dataclasses.replace(recipe, **rows, sizing=f"{describe(widths)}, a sizing sweep variant")


def build(names, ringed=True, widths=None):
    """Cells by name; widths is a Widths or a (WN, WP) pair for a sizing variant."""
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        raise RecipeError(f"unknown cell {', '.join(unknown)}; known cells: {', '.join(RECIPES)}")
    if not ringed:
        bare = [name for name in names if not has_devices(RECIPES[name])]
        if bare:
            raise RecipeError(f"{', '.join(bare)}: no devices, so no unringed build")
    if isinstance(widths, tuple):
        widths = Widths(*widths)
    cells = {}
    for name in names:
        recipe = RECIPES[name]
        if widths is not None:
            recipe = with_widths(recipe, widths.nmos, widths.pmos, widths.gates)
        cells[name] = to_cell(draw(recipe, ringed), set(recipe.inputs) | set(recipe.outputs) | {"VDD", "VSS"})
    return cells


def write(cell_list, path):
    library = gdstk.Library("LUGS", unit=1e-6, precision=1e-9)
    for cell in cell_list:
        library.add(cell)
    handle, temporary = tempfile.mkstemp(suffix=".gds", dir=os.path.dirname(path))
    os.close(handle)
    library.write_gds(temporary)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.generate")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all, or all with devices when unringed)")
    parser.add_argument("--unringed", action="store_true",
                        help="drop the mid and side tap strips, keeping the rail strips (default out build/unringed/gds)")
    parser.add_argument("--widths", metavar="SPEC",
                        help="draw the named cells at these finger widths in nm, as WN,WP or as items such as "
                             "nmos=640,pmos.0=840, where kind=NM sets a row and kind.I=NM its gate I (needs --out)")
    parser.add_argument("--out")
    args = parser.parse_args(argv)

    # A width variant must never land in the default build folder,
    # where signoff and the views read the committed widths.
    if args.widths is not None and (args.out is None or not args.cells
                                    or os.path.abspath(args.out) == os.path.abspath("build/gds")):
        print("generate: --widths draws named cells only, into a folder given by --out other than build/gds",
              file=sys.stderr)
        return 2
    if args.out is None:
        args.out = "build/unringed/gds" if args.unringed else "build/gds"
    names = args.cells or list(RECIPES)
    if args.unringed and not args.cells:
        names = [name for name in names if has_devices(RECIPES[name])]
    try:
        widths = parse_widths(args.widths) if args.widths is not None else None
        cells = build(names, ringed=not args.unringed, widths=widths)
    except RecipeError as error:
        print(f"generate: {error}", file=sys.stderr)
        return 2
    os.makedirs(args.out, exist_ok=True)
    for name, cell in cells.items():
        write([cell], os.path.join(args.out, f"{name}.gds"))
        print(f"generate: wrote {args.out}/{name}.gds")
    if not args.cells:
        write(list(cells.values()), os.path.join(args.out, "lugs.gds"))
        print(f"generate: wrote {args.out}/lugs.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
