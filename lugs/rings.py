# ==============================================================
#  rings.py  Ring continuity of the tap rings in built GDS
# ==============================================================

import os
from dataclasses import dataclass

import gdstk
import klayout.db as db

from lugs import template as t
from lugs.rows import cell_width, place_row, read_cells

RING_OPEN = "RING OPEN"


class CheckError(RuntimeError):
    pass


@dataclass
class Verdict:
    check:  str
    name:   str
    passed: bool
    result: str
    detail: str

    def line(self):
        return f"{self.check:<8} {self.name:<14} {self.result:<13} {self.detail}"


# --------------------------------------------------------------
#  Reading the GDS
# --------------------------------------------------------------

def read_layout(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{path} holds no cell {name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*t.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(value, dbu):
    return f"{value * dbu:.3f}"


def count_text(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)})-({um(box.right, dbu)}, {um(box.top, dbu)}) um"


# --------------------------------------------------------------
#  Tap and device Activ
# --------------------------------------------------------------
# Device Activ is Activ that GatPoly touches or crosses; all other
# Activ is tap. A ptap ring needs pSD and an ntap ring must stay
# out of it, so a missing implant shows as a gap in the ring.

@dataclass
class Rings:
    ptap: db.Region
    ntap: db.Region
    nmos: db.Region
    pmos: db.Region


def rings_of(layout, cell):
    activ = region(layout, cell, "Activ")
    poly  = region(layout, cell, "GatPoly")
    psd   = region(layout, cell, "pSD")
    nwell = region(layout, cell, "NWell")

    device = activ.interacting(poly)
    tap    = activ.not_interacting(poly)
    return Rings(ptap=((tap - nwell) & psd).merged(),
                 ntap=((tap & nwell) - psd).merged(),
                 nmos=(device - nwell).merged(),
                 pmos=(device & nwell).merged())


# --------------------------------------------------------------
#  Gap location
# --------------------------------------------------------------
# An open ring leaves the device in a cavity of the ring's box that
# reaches the box edge. A run of cavity edges on the box edge is an
# opening, and the faces of the cut ring ends lead away from its two
# ends. The box of the opening and of those faces is the missing
# ring part. When that box reaches the device, a whole ring side is
# gone and the rest of the ring no longer shows its width, so only
# the opening line is given.

def on_box_side(start, stop, box):
    if start.x == stop.x:
        return start.x in (box.left, box.right)
    if start.y == stop.y:
        return start.y in (box.bottom, box.top)
    return False


def opening_runs(points, box):
    """Runs of consecutive hull edges on the box edge, as lists of edge indices."""
    count = len(points)
    outside = [on_box_side(points[i], points[(i + 1) % count], box) for i in range(count)]
    if all(outside) or not any(outside):
        return []
    first = outside.index(False)
    runs, run = [], []
    for step in range(1, count + 1):
        index = (first + step) % count
        if outside[index]:
            run.append(index)
        elif run:
            runs.append(run)
            run = []
    return runs


def line_text(start, stop, dbu):
    if start.x == stop.x:
        low, high = sorted((start.y, stop.y))
        return f"x {um(start.x, dbu)} um, y {um(low, dbu)}..{um(high, dbu)} um"
    low, high = sorted((start.x, stop.x))
    return f"y {um(start.y, dbu)} um, x {um(low, dbu)}..{um(high, dbu)} um"


def locate_gap(ring, device, dbu):
    """Texts naming where the ring around one device opens, or None without a ring."""
    near = db.Region([polygon for polygon in ring.each() if polygon.bbox().overlaps(device.bbox())])
    if near.is_empty():
        return None
    box = near.bbox()
    device_region = db.Region(device)
    cavities = (db.Region(box) - near).merged().interacting(device_region)

    cuts, sides = db.Region(), []
    for cavity in cavities.each():
        points = list(cavity.each_point_hull())
        count = len(points)
        for run in opening_runs(points, box):
            chain = [points[index] for index in run] + [points[(run[-1] + 1) % count]]
            faces = [points[run[0] - 1], points[(run[-1] + 2) % count]]
            piece = db.Box()
            for point in chain + faces:
                piece += point
            if (db.Region(piece) & device_region).is_empty():
                cuts.insert(piece)
            else:
                sides.extend(zip(chain, chain[1:]))

    # a corner cut gives one run; pieces of one cut merge into one box
    parts = [f"missing ring part {box_text(piece.bbox(), dbu)}" for piece in cuts.merged().each()]
    if sides:
        parts.append("ring side missing, hole open along " +
                     " and ".join(line_text(start, stop, dbu) for start, stop in sides))
    return parts


# --------------------------------------------------------------
#  Ring check
# --------------------------------------------------------------

def check_ring(ring, devices, kind, device_kind, bands, loops, dbu):
    """Problems of one ring type, and a summary of what was found."""
    if ring.is_empty():
        return [f"no {kind} tap Activ"], ""
    problems = []

    pieces = ring.count()
    if pieces != bands:
        boxes = " and ".join(box_text(polygon.bbox(), dbu) for polygon in ring.each())
        problems.append(f"{kind} in {count_text(pieces, 'piece')} for {count_text(bands, 'band')}, {boxes}")

    holes = ring.holes()
    open_devices = devices.not_inside(holes)
    if loops and holes.is_empty() and open_devices.is_empty():
        problems.append(f"{kind} forms no closed loop")

    for device in open_devices.each():
        where = f"{kind} leaves {device_kind} Activ {box_text(device.bbox(), dbu)} outside its holes"
        gaps = locate_gap(ring, device, dbu)
        if gaps is None:
            problems.append(f"{where}, no {kind} ring near it")
        elif not gaps:
            problems.append(f"{where}, opening not located")
        else:
            problems.append(f"{where}, " + " and ".join(gaps))

    if loops:
        summary = f"{kind} encloses {devices.count()} {device_kind} Activ in {count_text(holes.count(), 'hole')}"
    else:
        summary = f"{kind} {count_text(pieces, 'piece')}"
    return problems, summary


def check_layout(layout, cell, ptap_bands=1, ntap_bands=1):
    found = rings_of(layout, cell)
    dbu = layout.dbu

    # a cell without devices has no loop to close
    loops = not (found.nmos.is_empty() and found.pmos.is_empty())
    ptap_problems, ptap_summary = check_ring(found.ptap, found.nmos, "ptap", "NMOS", ptap_bands, loops, dbu)
    ntap_problems, ntap_summary = check_ring(found.ntap, found.pmos, "ntap", "PMOS", ntap_bands, loops, dbu)
    problems = ptap_problems + ntap_problems
    summary = f"{ptap_summary}, {ntap_summary}"
    if not loops:
        summary = f"no devices, tap in one piece per band, {summary}"
    return problems, summary


def verdict(name, problems, summary):
    if problems:
        return Verdict("ring", name, False, RING_OPEN, "; ".join(problems))
    return Verdict("ring", name, True, "pass", summary)


def check_cell(path, name):
    try:
        layout, cell = read_layout(path, name)
        problems, summary = check_layout(layout, cell)
    except CheckError as error:
        return verdict(name, [f"ring not checked, {error}"], "")
    return verdict(name, problems, summary)


# --------------------------------------------------------------
#  Abutted rows
# --------------------------------------------------------------
# Every cell sits in the row once as drawn and once mirrored, so it
# abuts its own mirror image in the middle. The flipped row above
# shares the VDD rail and mirrors the other half. The two rows hold
# two ptap bands and one shared ntap band.

ROW_TOP = "lugs_ring_rows"


def row_plan(names):
    order = list(names) + list(reversed(names))
    half = len(names)
    return order, set(range(half, 2 * half)), set(range(half))


def build_rows(paths, names, out):
    try:
        cells = read_cells(paths)
    except (OSError, RuntimeError) as error:
        raise CheckError(f"cannot read the cells for the row: {error}") from None
    missing = [name for name in names if name not in cells]
    if missing:
        raise CheckError(f"no cell {', '.join(missing)} in the row's GDS")
    try:
        for name in names:
            cell_width(cells[name])
    except ValueError as error:
        raise CheckError(str(error)) from None

    order, mirrored, flipped_mirrored = row_plan(names)
    top = gdstk.Cell(ROW_TOP)
    place_row(top, cells, order, mirrored=mirrored)
    place_row(top, cells, order, flipped=True, mirrored=flipped_mirrored)
    library = gdstk.Library("LUGS", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    return order


def check_rows(paths, names, out):
    label = "rows"
    if not names:
        return verdict(label, ["ring not checked, no cells for the row"], "")
    try:
        order = build_rows(paths, names, out)
        layout, cell = read_layout(out, ROW_TOP)
        problems, summary = check_layout(layout, cell, ptap_bands=2, ntap_bands=1)
    except CheckError as error:
        return verdict(label, [f"ring not checked, {error}"], "")
    placed = f"{len(order)} cells in each of two rows, flipped row above, each cell drawn and mirrored"
    return verdict(label, problems, f"{summary} ({placed})")
