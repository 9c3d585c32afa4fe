# ==============================================================
#  probes.py  Rule probes of the rule table in the kit's DRC
# ==============================================================

import argparse
import ast
import glob
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from xml.etree import ElementTree

from lugs.rules import GRID_UM, TABLE, nm
from lugs.template import LAYERS

GRID         = round(GRID_UM * 1000)
SIDES        = ("at", "under")
TOP_CELL     = "lugs_probes"
PITCH        = 20000
WINDOW       = 12000
MARGIN       = 3000

# Context shapes that no table entry sizes. SOURCE_DRAIN is the
# kit's Act.c and NWELL_BLOCK is above its NW.a. WIRE_BLOCK stays
# at 0.3 um, so that the wide-line space M1.e does not apply, and
# the M1.e probe runs a WIDE_WIRE line beside it for WIDE_RUN.
BLOCK        = 500
NWELL_BLOCK  = 1000
BAR_LENGTH   = 1000
WIRE_BLOCK   = 300
WIDE_WIRE    = 500
WIDE_RUN     = 2000
WELL_MARGIN  = 500
GATE_WIDTH   = 500
SOURCE_DRAIN = 230

RUN_DRC      = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
PENDING      = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pending")
CORES        = 2


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    rule:   str
    side:   str
    window: tuple
    shapes: tuple


@dataclass(frozen=True)
class Marker:
    rule: str
    box:  tuple


@dataclass(frozen=True)
class Verdict:
    rule:   str
    at:     int
    under:  int
    status: str
    reason: str


# --------------------------------------------------------------
#  Boxes
# --------------------------------------------------------------
# Boxes are (x0, y0, x1, y1) in integer nanometres on the grid.

def centred(width, height):
    x0, y0 = -(width // 2 // GRID * GRID), -(height // 2 // GRID * GRID)
    return (x0, y0, x0 + width, y0 + height)


def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def shift(box, dx, dy=0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def bounds(shapes):
    boxes = [box for _, box in shapes]
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def overlaps(box, window):
    return box[0] <= window[2] and box[2] >= window[0] and box[1] <= window[3] and box[3] >= window[1]


def inside(box, window):
    return window[0] <= box[0] and box[2] <= window[2] and window[1] <= box[1] and box[3] <= window[3]


# --------------------------------------------------------------
#  Parts
# --------------------------------------------------------------
# A part draws the box that a rule measures and what the deck
# needs around it to take the box for the rule's layer.

def plain(layer):
    return lambda box: [(layer, box)]


def n_activ(box):
    return [("Activ", box)]


def p_activ_in_pwell(box):
    return [("Activ", box), ("pSD", grow(box, nm("pSD.c1")))]


def p_activ_in_nwell(box):
    return [("Activ", box), ("pSD", grow(box, nm("pSD.c")))]


def contact_on_poly(box):
    return [("Cont", box), ("GatPoly", grow(box, nm("Cnt.d")))]


def gate_poly_along_x(box):
    return [("Activ", grow(box, 0, SOURCE_DRAIN)), ("GatPoly", grow(box, nm("Gat.c"), 0))]


def gate_poly_along_y(box):
    return [("Activ", grow(box, SOURCE_DRAIN, 0)), ("GatPoly", grow(box, 0, nm("Gat.c")))]


def contact_box():
    return centred(nm("Cnt.a"), nm("Cnt.a"))


def in_nwell(shapes):
    return shapes + [("NWell", grow(bounds(shapes), WELL_MARGIN))]


# --------------------------------------------------------------
#  Builders
# --------------------------------------------------------------
# A builder takes the rule's value (nm, or nm2 for an area) and
# the step under it (0 or one grid step) and returns the shapes.

def bar(value, step, layer):
    return [(layer, centred(value - step, BAR_LENGTH))]


def square(value, step, layer):
    return [(layer, centred(value - step, value - step))]


def space(value, step, first, second, first_box=None, second_box=None, well=False):
    first_box = first_box or centred(BLOCK, BLOCK)
    second_box = second_box or centred(BLOCK, BLOCK)
    first_box = shift(first_box, -first_box[2])
    second_box = shift(second_box, value - step - second_box[0])
    shapes = first(first_box) + second(second_box)
    return in_nwell(shapes) if well else shapes


def enclosure(value, step, outer, inner, inner_box=None, well=False):
    inner_box = inner_box or centred(BLOCK, BLOCK)
    shapes = inner(inner_box) + [(outer, grow(inner_box, value - step))]
    return in_nwell(shapes) if well else shapes


def extension(value, step):
    gate = centred(nm("Gat.a"), GATE_WIDTH)
    return [("Activ", grow(gate, SOURCE_DRAIN, 0)), ("GatPoly", grow(gate, 0, value - step))]


def endcap(value, step, outer):
    # Metal1 is flush with the contact along y, as where a wire ends
    # on a contact. M1.c1 allows two opposite sides under 0.05 um.
    contact = contact_box()
    return [("Cont", contact), (outer, grow(contact, value - step, 0))]


def contact_to_gate(value, step):
    contact = contact_box()
    gate_x = contact[2] + value - step
    gate = (gate_x, contact[1] - nm("Cnt.c"), gate_x + nm("Gat.a"), contact[3] + nm("Cnt.c"))
    activ = (contact[0] - nm("Cnt.c"), gate[1], gate[2] + SOURCE_DRAIN, gate[3])
    return [("Cont", contact), ("Activ", activ), ("GatPoly", grow(gate, 0, nm("Gat.c")))]


def area(value, step, layer):
    width = max(nm("M1.a"), int(value ** 0.5) // GRID * GRID)
    length = -(-value // width) + GRID - 1
    length -= length % GRID
    return [(layer, centred(width, length - step))]


# --------------------------------------------------------------
#  Probe of each rule
# --------------------------------------------------------------
# Each probe draws what the deck's check of its rule reads. The
# main tables code Act.a, Act.b, Gat.a, Gat.b, Gat.d, pSD.c1,
# Cnt.a to Cnt.e, M1.a and M1.b, and sg13g2_maximal the others.

SPECS = {
    #  rule     builder          arguments
    "NW.c":   (enclosure,       dict(outer="NWell", inner=p_activ_in_nwell)),
    "NW.d":   (space,           dict(first=plain("NWell"), second=n_activ,
                                     first_box=centred(NWELL_BLOCK, NWELL_BLOCK))),
    "NW.e":   (enclosure,       dict(outer="NWell", inner=n_activ)),
    "NW.f":   (space,           dict(first=plain("NWell"), second=p_activ_in_pwell,
                                     first_box=centred(NWELL_BLOCK, NWELL_BLOCK))),
    "Act.a":  (bar,             dict(layer="Activ")),
    "Act.b":  (space,           dict(first=n_activ, second=n_activ)),
    "Gat.a":  (bar,             dict(layer="GatPoly")),
    "Gat.b":  (space,           dict(first=plain("GatPoly"), second=plain("GatPoly"))),
    "Gat.c":  (extension,       dict()),
    "Gat.d":  (space,           dict(first=plain("GatPoly"), second=n_activ)),
    "pSD.a":  (bar,             dict(layer="pSD")),
    "pSD.c":  (enclosure,       dict(outer="pSD", inner=n_activ, well=True)),
    "pSD.c1": (enclosure,       dict(outer="pSD", inner=n_activ)),
    "pSD.d":  (space,           dict(first=plain("pSD"), second=n_activ)),
    "pSD.d1": (space,           dict(first=plain("pSD"), second=n_activ, well=True)),
    "pSD.i":  (enclosure,       dict(outer="pSD", inner=gate_poly_along_y,
                                     inner_box=centred(nm("Gat.a"), GATE_WIDTH), well=True)),
    "pSD.j":  (space,           dict(first=gate_poly_along_x, second=plain("pSD"),
                                     first_box=centred(GATE_WIDTH, nm("Gat.a")))),
    "Cnt.a":  (square,          dict(layer="Cont")),
    "Cnt.b":  (space,           dict(first=plain("Cont"), second=plain("Cont"),
                                     first_box=contact_box(), second_box=contact_box())),
    "Cnt.c":  (enclosure,       dict(outer="Activ", inner=plain("Cont"), inner_box=contact_box())),
    "Cnt.d":  (enclosure,       dict(outer="GatPoly", inner=plain("Cont"), inner_box=contact_box())),
    "Cnt.e":  (space,           dict(first=contact_on_poly, second=n_activ, first_box=contact_box())),
    "Cnt.f":  (contact_to_gate, dict()),
    "M1.a":   (bar,             dict(layer="Metal1")),
    "M1.b":   (space,           dict(first=plain("Metal1"), second=plain("Metal1"),
                                     first_box=centred(WIRE_BLOCK, BAR_LENGTH),
                                     second_box=centred(WIRE_BLOCK, BAR_LENGTH))),
    "M1.c1":  (endcap,          dict(outer="Metal1")),
    "M1.d":   (area,            dict(layer="Metal1")),
    "M1.e":   (space,           dict(first=plain("Metal1"), second=plain("Metal1"),
                                     first_box=centred(WIDE_WIRE, WIDE_RUN),
                                     second_box=centred(WIRE_BLOCK, WIDE_RUN))),
}


def probe_shapes(entry, side):
    if entry.name not in SPECS:
        raise ProbeError(f"rule {entry.name} has no probe")
    if side not in SIDES:
        raise ProbeError(f"probe side '{side}' is not one of {', '.join(SIDES)}")
    builder, options = SPECS[entry.name]
    return builder(entry.nm, GRID if side == "under" else 0, **options)


def build_probes(table=TABLE):
    probes = []
    for row, entry in enumerate(table):
        for column, side in enumerate(SIDES):
            x, y = column * PITCH, -row * PITCH
            window = shift(centred(WINDOW, WINDOW), x, y)
            shapes = tuple((layer, shift(box, x, y)) for layer, box in probe_shapes(entry, side))
            if not inside(bounds(shapes), grow(window, -MARGIN)):
                raise ProbeError(f"{entry.name} {side} probe leaves its window")
            if any(value % GRID for _, box in shapes for value in box):
                raise ProbeError(f"{entry.name} {side} probe is off the {GRID} nm grid")
            probes.append(Probe(entry.name, side, window, shapes))
    return probes


def write_gds(probes, path):
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(TOP_CELL)
    for probe in probes:
        for layer, box in probe.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((box[0] / 1000, box[1] / 1000), (box[2] / 1000, box[3] / 1000),
                                     layer=number, datatype=datatype))
    library.write_gds(path)


def write_windows(probes, path):
    with open(path, "w") as handle:
        handle.write(f"{'rule':8s} {'side':6s} window x0 y0 x1 y1 (um)\n")
        for probe in probes:
            handle.write(f"{probe.rule:8s} {probe.side:6s} " + " ".join(f"{v / 1000:g}" for v in probe.window) + "\n")


# --------------------------------------------------------------
#  DRC run
# --------------------------------------------------------------

def kit_parts(run_drc=RUN_DRC):
    # same table names and order of groups as run_drc.py's get_list_of_tables
    decks = os.path.join(os.path.dirname(run_drc), "rule_decks")
    parts = []
    for group in ("feol", "beol", "forbidden", "geometry", "pin"):
        for path in sorted(glob.glob(os.path.join(decks, group, "*.drc"))):
            words = os.path.splitext(os.path.basename(path))[0].split("_")
            parts.append("_".join(words[2:]) if len(words) >= 3 else "_".join(words))
    parts.append("sg13g2_maximal")
    return parts


# No time-out: a hung run is stopped by CI's own limit, and a
# verdict never depends on the speed of the machine.
def run_drc(gds, folder, run_drc=RUN_DRC, cores=CORES, top=TOP_CELL, own_cell=True):
    if not os.path.isfile(run_drc):
        raise ProbeError(f"no run_drc.py at {run_drc}")
    command = [sys.executable, run_drc, f"--path={gds}", f"--topcell={top}", f"--run_dir={folder}",
               "--no_density", f"--mp={cores}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run_drc.out"), "w") as handle:
        handle.write(output)
    return check_run(result.returncode, output, folder, gds, run_drc, top, own_cell)


def violated_rules(output):
    lines = [line for line in output.splitlines() if "Violated rules are :" in line]
    if len(lines) != 1:
        raise ProbeError(f"run_drc.py printed {len(lines)} lists of violated rules, not one")
    try:
        claimed = ast.literal_eval(lines[0].split("Violated rules are :", 1)[1].strip())
    except (ValueError, SyntaxError):
        raise ProbeError(f"cannot read run_drc.py's list of violated rules: {lines[0][-200:]}") from None
    if not isinstance(claimed, set):
        raise ProbeError(f"run_drc.py's list of violated rules is not a set: {lines[0][-200:]}")
    return claimed


def check_run(code, output, folder, gds, run_drc=RUN_DRC, top=TOP_CELL, own_cell=True):
    # run_drc.py exits 1 on markers and on a crash alike, and only
    # logs a part that failed; exit 1 counts as a finished run only
    # with its marker verdict, no failed part and every part's log.
    for sign in ("generated an exception", "Traceback", "CalledProcessError"):
        if sign in output:
            raise ProbeError(f"run_drc.py reported a failed part ('{sign}'), exit {code}: {output[-1500:]}")
    if code == 1 and "Violations were detected" in output:
        claimed = violated_rules(output)
    elif code == 0 and "No DRC violations detected" in output:
        claimed = set()
    else:
        raise ProbeError(f"run_drc.py exited {code}: {output[-1500:]}")

    stem = os.path.splitext(os.path.basename(gds))[0]
    for part in kit_parts(run_drc):
        log = os.path.join(folder, f"{stem}_{top}_{part}.log")
        if not os.path.isfile(log):
            raise ProbeError(f"part {part} of the DRC run left no log {log}")
        with open(log, errors="replace") as handle:
            if "completed in" not in handle.read():
                raise ProbeError(f"part {part} of the DRC run did not complete (see {log})")

    # parts are merged into one report and deleted by run_drc.py
    report = os.path.join(folder, f"{stem}_{top}_full.lyrdb")
    categories, markers = read_report(report, top if own_cell else None)
    found = {marker.rule for marker in markers}
    if found != claimed:
        raise ProbeError(f"{report} disagrees with run_drc.py on the violated rules: "
                         f"report only {sorted(found - claimed)}, run_drc.py only {sorted(claimed - found)}")
    return categories, markers


# --------------------------------------------------------------
#  Report
# --------------------------------------------------------------

def read_report(path, top=TOP_CELL):
    """Rule categories and markers; with a top cell, every marker must lie in it."""
    if not os.path.isfile(path):
        raise ProbeError(f"DRC report {path} is missing")
    if os.path.getsize(path) == 0:
        raise ProbeError(f"DRC report {path} is empty")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ProbeError(f"DRC report {path} is not readable XML: {error}") from None
    if root.tag != "report-database":
        raise ProbeError(f"DRC report {path} is not a KLayout report database (root <{root.tag}>)")
    items = len(root.findall("./items/item"))

    import klayout.db  # noqa: F401  binds the value types of klayout.rdb
    import klayout.rdb as rdb
    database = rdb.ReportDatabase()
    try:
        database.load(path)
    except RuntimeError as error:
        raise ProbeError(f"KLayout cannot load DRC report {path}: {error}") from None
    categories = {category.name() for category in database.each_category()}
    if not categories:
        raise ProbeError(f"DRC report {path} has no rule categories")
    if database.num_items() != items:
        raise ProbeError(f"DRC report {path}: KLayout read {database.num_items()} of {items} items")

    markers = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        cell = database.cell_by_id(item.cell_id())
        if category is None or cell is None:
            raise ProbeError(f"DRC report {path} has an item without a rule or a cell")
        if top is not None and cell.name().split(":")[0] != top:
            raise ProbeError(f"DRC report {path} has a {category.name()} marker in cell {cell.name()}, "
                             f"not in {top}")
        boxes = [box for box in map(value_box, item.each_value()) if box]
        if not boxes:
            raise ProbeError(f"DRC report {path} has a {category.name()} marker without a location")
        markers.append(Marker(category.name(), (min(b[0] for b in boxes), min(b[1] for b in boxes),
                                                max(b[2] for b in boxes), max(b[3] for b in boxes))))
    return categories, markers


def value_box(value):
    if value.is_polygon():
        box = value.polygon().bbox()
    elif value.is_edge_pair():
        box = value.edge_pair().bbox()
    elif value.is_edge():
        box = value.edge().bbox()
    elif value.is_box():
        box = value.box()
    else:
        return None
    return (round(box.left * 1000), round(box.bottom * 1000), round(box.right * 1000), round(box.top * 1000))


# --------------------------------------------------------------
#  Judge
# --------------------------------------------------------------

def judge(probes, categories, markers):
    windows = {(probe.rule, probe.side): probe.window for probe in probes}
    verdicts = []
    for rule in dict.fromkeys(probe.rule for probe in probes):
        if any((rule, side) not in windows for side in SIDES):
            raise ProbeError(f"rule {rule} lacks its at or under probe")

        # own markers in own windows
        counts = {side: sum(1 for marker in markers
                            if marker.rule == rule and overlaps(marker.box, windows[(rule, side)]))
                  for side in SIDES}
        if rule not in categories:
            status, reason = "not judged", f"the report has no {rule} category ({len(categories)} categories seen)"
        elif counts["at"]:
            plural = "s" if counts["at"] > 1 else ""
            status, reason = "fail", f"at-rule probe has {counts['at']} {rule} marker{plural}"
        elif not counts["under"]:
            status, reason = "fail", f"under-rule probe has no {rule} marker"
        else:
            status, reason = "pass", ""
        verdicts.append(Verdict(rule, counts["at"], counts["under"], status, reason))
    return verdicts


def pending_rows(path=PENDING):
    rows = {}
    with open(path) as handle:
        for line in handle:
            words = line.split(None, 1)
            if words and not words[0].startswith("#"):
                rows[words[0]] = words[1].strip() if len(words) > 1 else ""
    return rows


def table_lines(verdicts, pending):
    lines = [f"{'rule':8s} {'at':5s} {'under':5s} {'markers':>9s}  verdict"]
    for verdict in verdicts:
        judged = verdict.status != "not judged"
        at = ("fail" if verdict.at else "pass") if judged else "-"
        under = ("pass" if verdict.under else "fail") if judged else "-"
        text = f"{verdict.rule:8s} {at:5s} {under:5s} {verdict.at:>4d}/{verdict.under:<4d}  "
        if verdict.status == "pass":
            text += "pass"
        elif verdict.status == "fail":
            text += f"PROBE FAIL {verdict.rule}: {verdict.reason}"
        else:
            row = pending.get(f"plan:probe:{verdict.rule}")
            text += f"not judged: {verdict.reason}, " + (f"pending: {row}" if row else "no plan:probe row in pending")
        lines.append(text)
    return lines


def summary(verdicts, pending):
    passed = sum(1 for v in verdicts if v.status == "pass")
    failed = sum(1 for v in verdicts if v.status == "fail")
    unjudged = [v.rule for v in verdicts if v.status == "not judged"]
    unlisted = [rule for rule in unjudged if not pending.get(f"plan:probe:{rule}")]
    return f"probes: {passed} passed, {failed} failed, {len(unjudged)} not judged", failed == 0 and not unlisted


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def main(argv=None, run_drc_path=RUN_DRC):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.probes")
    parser.add_argument("--out", default="build/probes")
    parser.add_argument("--report", default="build/reports/probes.txt")
    parser.add_argument("--pending", default=PENDING)
    args = parser.parse_args(argv)

    # fresh run folder, so that no old report is read
    run_folder = os.path.join(args.out, "drc")
    shutil.rmtree(run_folder, ignore_errors=True)
    os.makedirs(run_folder)
    gds = os.path.join(args.out, f"{TOP_CELL}.gds")
    try:
        pending = pending_rows(args.pending)
        probes = build_probes()
        write_gds(probes, gds)
        write_windows(probes, os.path.join(args.out, "windows.txt"))
        start = time.monotonic()
        categories, markers = run_drc(gds, run_folder, run_drc_path)
        seconds = time.monotonic() - start
        verdicts = judge(probes, categories, markers)
    except (ProbeError, OSError) as error:
        print(f"probes: not run, {error}")
        return 2

    line, good = summary(verdicts, pending)
    lines = table_lines(verdicts, pending)
    lines += [f"drc: {seconds:.0f} s, {len(markers)} markers, {len(categories)} categories", line]
    print("\n".join(lines))
    os.makedirs(os.path.dirname(args.report) or ".", exist_ok=True)
    with open(args.report, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
