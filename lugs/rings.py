# ==============================================================
#  rings.py  Ring continuity of the tap rings in built GDS
# ==============================================================

import os
from dataclasses import dataclass

import gdstk
import klayout.db as db

from lugs import template as t
from lugs.recipes import RECIPES
from lugs.rows import cell_width, place_row, read_cells

RING_OPEN   = "RING OPEN"
NOT_CHECKED = "NOT CHECKED"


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
# Device Activ is Activ that GatPoly touches or crosses, and an
# n-diode under the diode recognition layer counts with the NMOS.
# All other Activ is tap. A ptap ring needs pSD and an ntap ring
# must stay out of it, so a missing implant shows as a gap in the
# ring.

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

    diode  = region(layout, cell, "Recog.diode")

    device = activ.interacting(poly)
    tap    = activ.not_interacting(poly)
    ndiode = ((tap - nwell) - psd).interacting(diode)
    return Rings(ptap=((tap - nwell) & psd).merged(),
                 ntap=((tap & nwell) - psd).merged(),
                 nmos=((device - nwell) + ndiode).merged(),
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
#  Interiors of device-less rings
# --------------------------------------------------------------
# A ring with no device inside has nothing in its hole to show an
# opening, so the box inside that ring's strips stands in for the
# devices. A fill cell has two such rings and the antenna diode
# one. A solid cell has no interior and is held to one piece of
# tap per band only. The ring check judges only the part of the box
# that the ring's tap leaves uncovered, so that a stub of tap on a
# strip's inner side keeps a closed ring closed.

def is_solid(name):
    return name in RECIPES and RECIPES[name].solid


def interior_boxes(layout, cell):
    """Boxes inside the ptap and the ntap strips of one cell, in its own frame."""
    boundary = region(layout, cell, "prBoundary")
    if boundary.is_empty():
        raise CheckError(f"{cell.name} has no boundary on {t.LAYERS['prBoundary'][0]}/{t.LAYERS['prBoundary'][1]}")
    frame = boundary.bbox()
    scale = 0.001 / layout.dbu
    left, right = frame.left + round(t.STRIP * scale), frame.right - round(t.STRIP * scale)
    ptap = db.Box(left, frame.bottom + round(t.RAIL_ACTIV * scale), right, frame.bottom + round(t.PTAP_MID[0] * scale))
    ntap = db.Box(left, frame.bottom + round(t.NTAP_MID[1] * scale),
                  right, frame.bottom + round((t.HEIGHT - t.RAIL_ACTIV) * scale))
    return ptap, ntap


def empty_rings(layout, cell):
    """Whether the ptap and the ntap ring of one cell hold no device."""
    if is_solid(cell.name):
        return False, False
    found = rings_of(layout, cell)
    return found.nmos.is_empty(), found.pmos.is_empty()


def interiors_of(layout, cell):
    """Interiors of the device-less rings placed in cell, or of cell itself."""
    ptap, ntap = db.Region(), db.Region()
    placed = [(instance.cell_index, instance.cplx_trans) for instance in cell.each_inst()]
    if not placed:
        placed = [(cell.cell_index(), db.ICplxTrans())]
    kinds = {}
    for index, transform in placed:
        child = layout.cell(index)
        if index not in kinds:
            kinds[index] = empty_rings(layout, child)
        if any(kinds[index]):
            boxes = interior_boxes(layout, child)
            for empty, box, found in zip(kinds[index], boxes, (ptap, ntap)):
                if empty:
                    found.insert(db.Polygon(box).transformed(transform))
    return ptap, ntap


# --------------------------------------------------------------
#  Ring check
# --------------------------------------------------------------

def report_open(problems, ring, items, kind, label, dbu):
    for item in items.each():
        where = f"{kind} leaves {label} {box_text(item.bbox(), dbu)} outside its holes"
        gaps = locate_gap(ring, item, dbu)
        if gaps is None:
            problems.append(f"{where}, no {kind} ring near it")
        elif not gaps:
            problems.append(f"{where}, opening not located")
        else:
            problems.append(f"{where}, " + " and ".join(gaps))


def check_ring(ring, devices, interiors, kind, device_kind, bands, loops, dbu):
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
    report_open(problems, ring, open_devices, kind, f"{device_kind} Activ", dbu)

    # tap over a whole interior shows no loop, so a filled ring fails
    for interior in interiors.inside(ring).each():
        problems.append(f"{kind} fills the interior {box_text(interior.bbox(), dbu)}, no loop around it")
    open_interiors = (interiors - ring).not_inside(holes)
    report_open(problems, ring, open_interiors, kind, "the interior", dbu)

    if not loops:
        return problems, f"{kind} {count_text(pieces, 'piece')}"
    held = []
    if not devices.is_empty():
        held.append(f"{devices.count()} {device_kind} Activ")
    if not interiors.is_empty():
        held.append(count_text(interiors.count(), "empty interior"))
    return problems, f"{kind} encloses {' and '.join(held)} in {count_text(holes.count(), 'hole')}"


def check_layout(layout, cell, ptap_bands=1, ntap_bands=1):
    found = rings_of(layout, cell)
    dbu = layout.dbu
    ptap_interiors, ntap_interiors = interiors_of(layout, cell)

    # a solid cell has no loop to close
    loops = not (found.nmos.is_empty() and found.pmos.is_empty()
                 and ptap_interiors.is_empty() and ntap_interiors.is_empty())
    ptap_problems, ptap_summary = check_ring(found.ptap, found.nmos, ptap_interiors, "ptap", "NMOS",
                                             ptap_bands, loops, dbu)
    ntap_problems, ntap_summary = check_ring(found.ntap, found.pmos, ntap_interiors, "ntap", "PMOS",
                                             ntap_bands, loops, dbu)
    problems = ptap_problems + ntap_problems
    summary = f"{ptap_summary}, {ntap_summary}"
    if not loops:
        summary = f"solid, tap in one piece per band, {summary}"
    return problems, summary


def verdict(name, problems, summary):
    if problems:
        return Verdict("ring", name, False, RING_OPEN, "; ".join(problems))
    return Verdict("ring", name, True, "pass", summary)


# A check that cannot run fails under its own word, so that a planted
# fault is never counted as caught by a missing or unreadable file.
def unchecked(check, name, reason):
    return Verdict(check, name, False, NOT_CHECKED, f"{check} not checked, {reason}")


def check_cell(path, name):
    try:
        layout, cell = read_layout(path, name)
        problems, summary = check_layout(layout, cell)
    except CheckError as error:
        return unchecked("ring", name, str(error))
    return verdict(name, problems, summary)


# --------------------------------------------------------------
#  Abutted rows
# --------------------------------------------------------------
# Inside a row a cut side strip is closed by the neighbour's strip,
# so only a row end shows it. Each cell therefore gets two row pairs
# that start and end on it, and between them it starts and ends each
# row once drawn and once mirrored. The middle of a row holds every
# cell drawn and mirrored, so that each cell also abuts its own
# mirror image. The flipped row above shares the VDD rail; a pair
# holds two ptap bands and one shared ntap band.

ROW_TOP    = "lugs_ring_rows"
PAIR_PITCH = 3 * t.HEIGHT
STARTS     = ("drawn", "mirrored")


def row_plan(names, first, start):
    """Order of both rows and the mirrored places of the lower and the flipped row."""
    turned = list(names[first:]) + list(names[:first])
    order = turned + list(reversed(turned))
    front, back = set(range(len(turned))), set(range(len(turned), len(order)))
    if start == "drawn":
        return order, back, front
    return order, front, back


def row_pairs(cells, names):
    """Row pairs as (label, gdstk cell), two for each cell at the ends."""
    pairs = []
    for first, name in enumerate(names):
        for start in STARTS:
            order, lower, upper = row_plan(names, first, start)
            number = len(pairs) + 1
            pair = gdstk.Cell(f"{ROW_TOP}_{number}")
            place_row(pair, cells, order, mirrored=lower)
            place_row(pair, cells, order, flipped=True, mirrored=upper)
            pairs.append((f"pair {number} ({name} at the ends, lower row starts {start})", pair))
    return pairs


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

    pairs = row_pairs(cells, names)
    top = gdstk.Cell(ROW_TOP)
    for index, (_, pair) in enumerate(pairs):
        top.add(gdstk.Reference(pair, (0, index * PAIR_PITCH / 1000)))
    library = gdstk.Library("LUGS", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(out)
    return [(label, pair.name) for label, pair in pairs]


def check_rows(paths, names, out):
    label = "rows"
    if not names:
        return unchecked("ring", label, "no cells for the row")
    try:
        pairs = build_rows(paths, names, out)
        layout, _ = read_layout(out, ROW_TOP)
    except CheckError as error:
        return unchecked("ring", label, str(error))

    # each pair alone, in its own frame
    problems, summaries = [], {}
    for pair_label, pair_name in pairs:
        try:
            found, summary = check_layout(layout, layout.cell(pair_name), ptap_bands=2, ntap_bands=1)
        except CheckError as error:
            return unchecked("ring", label, f"{pair_label}: {error}")
        problems.extend(f"{pair_label}: {problem}" for problem in found)
        summaries.setdefault(summary, []).append(pair_label)

    placed = (f"{len(pairs)} row pairs of 2 x {2 * len(names)} cells, "
              f"each cell first and last of both rows, drawn and mirrored")
    if len(summaries) == 1:
        return verdict(label, problems, f"{next(iter(summaries))} in each pair ({placed})")
    each = "; ".join(f"{', '.join(labels)}: {summary}" for summary, labels in summaries.items())
    return verdict(label, problems, f"{each} ({placed})")
