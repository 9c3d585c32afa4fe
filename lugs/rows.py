# ==============================================================
#  rows.py  Placed rows of built cells for row-level checks
# ==============================================================

import gdstk

from lugs import template as t


def read_cells(paths):
    cells = {}
    for path in paths:
        library = gdstk.read_gds(path)
        for cell in library.top_level():
            cells[cell.name] = cell
    return cells


def cell_width(cell):
    boundary = t.LAYERS["prBoundary"]
    boxes = [polygon.bounding_box() for polygon in cell.polygons
             if (polygon.layer, polygon.datatype) == boundary]
    if not boxes:
        raise ValueError(f"{cell.name} has no boundary on {boundary[0]}/{boundary[1]}")
    (x0, _), (x1, _) = boxes[0]
    return round((x1 - x0) * 1000)


def place_row(top, cells, names, origin=(0, 0), flipped=False, mirrored=()):
    """Places cells side by side; a flipped row sits above the origin row and shares its VDD rail."""
    x, y = origin
    for index, name in enumerate(names):
        cell = cells[name]
        width = cell_width(cell)
        mirror = index in mirrored
        if flipped:
            reference = gdstk.Reference(cell, ((x + (width if mirror else 0)) / 1000, (y + t.HEIGHT * 2) / 1000),
                                        rotation=3.141592653589793 if mirror else 0, x_reflection=not mirror)
        else:
            reference = gdstk.Reference(cell, ((x + (width if mirror else 0)) / 1000, y / 1000),
                                        rotation=3.141592653589793 if mirror else 0, x_reflection=mirror)
        top.add(reference)
        x += width
    return x
