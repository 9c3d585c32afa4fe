# ==============================================================
#  layouts.py  Hand-drawn cases and layer regions for tests
# ==============================================================

import klayout.db as db

from lugs import template as t

DBU = 0.001


def nmos_case(path, ptaps, contacts=(), implant=True, ntap=False, islands=()):
    """One NMOS between VSS and Y with its gate on A, and the given ptap strips.

    contacts are Cont boxes for the strips; implant puts pSD over each
    strip, ntap adds an ntap strip in NWell far above the device, and
    islands are bare Activ boxes without implant or gate.
    """
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("case")

    def put(layer, box):
        cell.shapes(layout.layer(*t.LAYERS[layer])).insert(db.Box(*box))

    put("Activ", (0, 0, 1000, 500))
    put("GatPoly", (435, -180, 565, 700))
    put("GatPoly", (400, 700, 600, 900))
    for net, (x, y) in (("VSS", (180, 250)), ("Y", (820, 250)), ("A", (500, 800))):
        put("Cont", (x - 80, y - 80, x + 80, y + 80))
        put("Metal1", (x - 120, y - 120, x + 120, y + 120))
        cell.shapes(layout.layer(*t.LAYERS["Metal1.text"])).insert(db.Text(net, db.Trans(db.Vector(x, y))))
    if ntap:
        put("Activ", (0, 3000, 1000, 3300))
        put("NWell", (-300, 2700, 1300, 3600))
    for strip in ptaps:
        put("Activ", strip)
        if implant:
            put("pSD", (strip[0] - 30, strip[1] - 30, strip[2] + 30, strip[3] + 30))
    for contact in contacts:
        put("Cont", contact)
    for island in islands:
        put("Activ", island)
    layout.write(str(path))
    return str(path)


def layer_region(cell, layer):
    """Merged region of one layer of a gdstk cell, in nm."""
    region = db.Region()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == t.LAYERS[layer]:
            region.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return region.merged()
