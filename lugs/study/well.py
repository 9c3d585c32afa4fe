# ==============================================================
#  well.py  Well-lift model of the hardening study
# ==============================================================

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

import klayout.db as db

from lugs.char.bench import MOST_POINTS
from lugs.char.corners import CORNERS, model_lines
from lugs.recipes import RECIPES
from lugs.rings import CheckError, read_layout, rings_of
from lugs.study import kit, netlist, search, strike
from lugs.study.spacing import KIT_GDS, KINDS, extract, layer_index

KIT_NETLISTS = "build/kit"
RUNS         = "build/well"
RAIL_OF      = {"n": "VSS", "p": "VDD"}


class WellError(RuntimeError):
    pass


# --------------------------------------------------------------
#  Model constants
# --------------------------------------------------------------
# The p-well figure is the one the SG13G2 Layout Rules give for
# voltage drops in PWell (section 6.5, nmosi and nmosiHV, note 4).
# It is stated for the isolated PWell, which takes the same PWell
# implant as the NMOS of a logic cell. The kit documents no NWell
# sheet resistance, so that value is an assumption and the study
# is run at both ends of its range. Tap Activ is silicided, and
# the kit gives no silicided Activ figure either. It is taken as
# the salicided GatPoly of Rsil (Process Specification, section
# 2.7) and bounded above by the unsalicided pSD-Activ of section
# 2.13, as if the tap had no silicide at all. The contact is
# Metal1 to silicide on Activ (section 2.14).
#
# The source junction is taken to forward-bias at 0.6 V, the
# customary turn-on of a silicon emitter junction at 25 C. The
# kit's model passes under 1 nA through the body junctions of a
# 0.74 um NMOS there, a decade more for every 60 mV, so the figure
# marks where injection starts and not where it clamps the body.

@dataclass(frozen=True)
class Constants:
    pwell_sheet: float
    nwell_sheet: float
    tap_sheet:   float
    contact:     float
    forward:     float

    def well_sheet(self, kind):
        return self.pwell_sheet if kind == "n" else self.nwell_sheet


NOMINAL = Constants(pwell_sheet=3000.0, nwell_sheet=1000.0, tap_sheet=7.0, contact=17.0, forward=0.6)

# Assumed constants and the ends of their ranges
RANGES = {
    "nwell_sheet": (500.0, 2000.0),
    "tap_sheet":   (7.0, 79.0),
    "forward":     (0.5, 0.7),
}

SOURCES = {
    "pwell_sheet": ("ohm/sq", "SG13G2 Layout Rules, section 6.5 nmosi and nmosiHV, note 4"),
    "nwell_sheet": ("ohm/sq", "assumed, no NWell figure in the kit documentation"),
    "tap_sheet":   ("ohm/sq", "assumed as Rsil, SG13G2 Process Specification section 2.7, "
                              "up to unsalicided pSD-Activ RSPSD0, section 2.13"),
    "contact":     ("ohm",    "SG13G2 Process Specification, section 2.14, RCM1PSD and RCM1NSD"),
    "forward":     ("V",      "assumed turn-on of the source junction at 25 C"),
}


def range_ends():
    """Constant sets with one assumed constant at an end of its range, the rest nominal."""
    ends = []
    for name, values in RANGES.items():
        for value in values:
            if value != getattr(NOMINAL, name):
                ends.append((name, value, replace(NOMINAL, **{name: value})))
    return ends


# --------------------------------------------------------------
#  Devices on the GDS
# --------------------------------------------------------------
# Each device's footprint is the box of its gate and its source
# and drain Activ. Every tap strip that faces the footprint ties
# the body to its rail through a rectangle of well, whose length
# is the gap to the strip and whose width is the length over which
# they face. The ties are in parallel. Taps are split into rows for
# the strips above and below a device and into columns for those
# beside it, so that each edge of tap Activ faces a device once.

@dataclass
class Tie:
    side:    str
    gap:     float = 0.0
    facing:  float = 0.0
    path:    float = 0.0
    strip:   float = 0.0
    well:    float = 0.0
    tap:     float = 0.0
    contact: float = 0.0

    @property
    def resistance(self):
        return self.well + self.tap + self.contact


@dataclass
class Body:
    kind:  str
    gate:  str
    ends:  tuple
    box:   db.Box
    ties:  list = field(default_factory=list)

    @property
    def resistance(self):
        return parallel([tie.resistance for tie in self.ties])


def parallel(resistances):
    if not resistances or min(resistances) <= 0:
        raise WellError(f"no parallel resistance of {resistances}")
    return 1 / sum(1 / resistance for resistance in resistances)


def terminal_shapes(extractor, device):
    """Union of the gate, source and drain shapes of one extracted device."""
    found = db.Region()
    for terminal in ("G", "S", "D"):
        net = device.net_for_terminal(terminal)
        if net is None:
            continue
        for reference in net.each_terminal():
            if reference.device().id() == device.id():
                for shapes in extractor.shapes_of_terminal(reference, db.ICplxTrans()).values():
                    found += shapes
    return found


def strips(region, mode):
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(mode).each():
        if not polygon.is_box():
            raise WellError("tap Activ is not Manhattan, the strip model needs rectangles")
        boxes.append(polygon.bbox())
    return boxes


def across(footprint, strip):
    """Side, gap, well band and the axis along the strip, for a strip that faces the box, else None."""
    left, right = max(footprint.left, strip.left), min(footprint.right, strip.right)
    bottom, top = max(footprint.bottom, strip.bottom), min(footprint.top, strip.top)
    if right > left:
        if strip.bottom >= footprint.top:
            return "above", strip.bottom - footprint.top, db.Box(left, footprint.top, right, strip.bottom), "x"
        if strip.top <= footprint.bottom:
            return "below", footprint.bottom - strip.top, db.Box(left, strip.top, right, footprint.bottom), "x"
    if top > bottom:
        if strip.left >= footprint.right:
            return "right", strip.left - footprint.right, db.Box(footprint.right, bottom, strip.left, top), "y"
        if strip.right <= footprint.left:
            return "left", footprint.left - strip.right, db.Box(strip.right, bottom, footprint.left, top), "y"
    return None


def clear_spans(band, axis, blockers):
    """Stretches of the band along axis that no blocking shape crosses."""
    low, high = (band.left, band.right) if axis == "x" else (band.bottom, band.top)
    shadows = []
    for polygon in (blockers & db.Region(band)).each():
        box = polygon.bbox()
        shadows.append((box.left, box.right) if axis == "x" else (box.bottom, box.top))

    spans = []
    for start, stop in sorted(shadows):
        if start > low:
            spans.append((low, start))
        low = max(low, stop)
    if high > low:
        spans.append((low, high))
    return spans


def facings(footprint, rows, columns, blockers):
    """Strip, side, gap, facing width and entry point of every clear stretch of well to a facing strip."""
    found = []
    for boxes, sides in ((rows, ("above", "below")), (columns, ("left", "right"))):
        for strip in boxes:
            seen = across(footprint, strip)
            if seen is None or seen[0] not in sides:
                continue
            side, gap, band, axis = seen
            edge = {"above": strip.bottom, "below": strip.top, "right": strip.left, "left": strip.right}[side]
            for low, high in clear_spans(band, axis, blockers):
                middle = (low + high) // 2
                entry = db.Point(middle, edge) if axis == "x" else db.Point(edge, middle)
                found.append((strip, side, gap, high - low, entry))
    return found


# --------------------------------------------------------------
#  Tap path to the nearest contact
# --------------------------------------------------------------
# The path runs inside the tap Activ on a grid of GRID database
# units with Manhattan steps, from where the well meets the strip
# to the nearest contact on tap Activ. It is taken at the width of
# the strip that faces the device, so a path that runs on through
# a wider strip reads a little high. Each tie counts its own path
# and contact, even where two ties meet on the way to one contact.

GRID = 10


def grid_cells(box, whole):
    """Grid cells whose centre lies in a box when whole, else every cell that the box touches."""
    if whole:
        xs = range(math.ceil((box.left - GRID / 2) / GRID), math.ceil((box.right - GRID / 2) / GRID))
        ys = range(math.ceil((box.bottom - GRID / 2) / GRID), math.ceil((box.top - GRID / 2) / GRID))
    else:
        xs = range(math.floor(box.left / GRID), math.ceil(box.right / GRID))
        ys = range(math.floor(box.bottom / GRID), math.ceil(box.top / GRID))
    return {(x, y) for x in xs for y in ys}


def tap_path(tap, contacts, entry, strip):
    """Length in database units from entry along tap Activ to the nearest contact, or None."""
    inside = set()
    for polygon in tap.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        inside |= grid_cells(polygon.bbox(), True)
    goals = set()
    for polygon in contacts.each():
        goals |= grid_cells(polygon.bbox(), False) & inside

    # the grid cell of the strip at the entry point
    cells = grid_cells(strip, True)
    if not goals or not cells:
        return None
    xs, ys = sorted({x for x, _ in cells}), sorted({y for _, y in cells})
    x = min(max(entry.x // GRID, xs[0]), xs[-1])
    y = min(max(entry.y // GRID, ys[0]), ys[-1])

    seen, front, steps = {(x, y)}, [(x, y)], 0
    while front:
        if any(cell in goals for cell in front):
            return steps * GRID
        following = []
        for cx, cy in front:
            for step in ((cx + 1, cy), (cx - 1, cy), (cx, cy + 1), (cx, cy - 1)):
                if step in inside and step not in seen:
                    seen.add(step)
                    following.append(step)
        front, steps = following, steps + 1
    return None


# --------------------------------------------------------------
#  Body resistance of every device
# --------------------------------------------------------------

def body_of(extracted, device, taps, contacts, activ, constants, dbu):
    kind = KINDS[device.device_class().name]
    names = []
    for terminal in ("G", "S", "D"):
        net = device.net_for_terminal(terminal)
        names.append("*" if net is None else extracted.labels.get(net.cluster_id, "*"))
    footprint = terminal_shapes(extracted.extractor, device).bbox()
    body = Body(kind, names[0], tuple(sorted(names[1:])), footprint)
    where = (f"{kind}-device with gate {body.gate} at ({footprint.center().x * dbu:.3f}, "
             f"{footprint.center().y * dbu:.3f}) um")

    # A strip seen through other Activ, tap or device, ties nothing over that stretch.
    tap = taps.ptap if kind == "n" else taps.ntap
    faced = facings(footprint, strips(tap, db.Polygon.TD_htrapezoids), strips(tap, db.Polygon.TD_vtrapezoids),
                    activ)
    if not faced:
        raise WellError(f"no {'ptap' if kind == 'n' else 'ntap'} Activ faces the {where}")

    for strip, side, gap, width, entry in faced:
        piece = tap.interacting(db.Region(strip))
        length = tap_path(piece, contacts & piece, entry, strip)
        if length is None:
            raise WellError(f"the tap Activ that faces the {where} ({side}) reaches no contact")
        narrow = min(strip.width(), strip.height())
        body.ties.append(Tie(side, gap * dbu, width * dbu, length * dbu, narrow * dbu,
                             well=constants.well_sheet(kind) * gap / width,
                             tap=constants.tap_sheet * length / narrow,
                             contact=constants.contact))
    return body


def bodies(path, name, constants=NOMINAL):
    """Every device of one GDS cell with its body-to-tap ties."""
    try:
        layout, cell = read_layout(path, name)
        taps = rings_of(layout, cell)
        contacts = db.Region(cell.begin_shapes_rec(layer_index(layout, "Cont"))).merged()
        activ = db.Region(cell.begin_shapes_rec(layer_index(layout, "Activ"))).merged()
        extracted = extract(layout, cell)
    except CheckError as error:
        raise WellError(str(error)) from None
    found = [body_of(extracted, device, taps, contacts, activ, constants, layout.dbu)
             for device in extracted.circuit.each_device()]
    if not found:
        raise WellError(f"{name} in {path} has no MOS device")
    return found


# --------------------------------------------------------------
#  Devices of the netlist matched to the GDS
# --------------------------------------------------------------
# Inner nets carry no label on either GDS, so a device is matched
# by its kind, its gate and its labelled ends, an inner net reading
# as '*'. Devices that match alike are parallel and interchangeable;
# they are paired in netlist order against GDS position.

@dataclass
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str
    body:   Body = None

    def other(self, node):
        """The end that is not node, the source of a strike on node; None when both ends are node."""
        if self.drain == node and self.source != node:
            return self.source
        if self.source == node and self.drain != node:
            return self.drain
        return None


def devices_of(cell):
    found = []
    for line in cell.text.splitlines()[1:-1]:
        words = line.split()
        if words and words[0][0] in "Xx":
            model = next(word for word in words[1:] if word in netlist.MODELS)
            found.append(Device(words[0], netlist.MODELS[model], *words[1:5]))
    return found


def matched(cell, gds_bodies):
    devices = devices_of(cell)

    def seen(net):
        return net if net in cell.ports else "*"

    groups = {}
    for body in sorted(gds_bodies, key=lambda body: (body.box.left, body.box.bottom)):
        groups.setdefault((body.kind, body.gate, body.ends), []).append(body)
    for device in devices:
        key = (device.kind, seen(device.gate), tuple(sorted((seen(device.drain), seen(device.source)))))
        if not groups.get(key):
            raise WellError(f"{cell.name}: no device on the GDS matches {device.name} "
                            f"({device.kind}, gate {device.gate}, ends {device.drain} and {device.source})")
        device.body = groups[key].pop(0)
    left = [body for group in groups.values() for body in group]
    if left:
        raise WellError(f"{cell.name}: {len(left)} device(s) on the GDS match no netlist device, "
                        f"the first with gate {left[0].gate}")
    return devices


# --------------------------------------------------------------
#  Model deck
# --------------------------------------------------------------
# Every body is its own node, joined to its rail through its
# resistance. A strike is the node current of strike.py and a
# second source with the same pulse: holes into the body of the
# struck NMOS, or electrons into that of the struck PMOS, which
# pull it down. Each trial prints the peak lift of the body over
# the struck device's source, so that Python can judge the upset
# flag again.

def body_net(device):
    return f"lift_body_{device.name}"


def model_cell(cell, devices):
    """The cell with each device's bulk on its own body net."""
    names = {device.name: device for device in devices}
    lines = []
    for line in cell.text.splitlines():
        words = line.split()
        if words and words[0] in names:
            words[4] = body_net(names[words[0]])
            line = " ".join(words)
        lines.append(line)
    return netlist.Cell(cell.name, list(cell.ports), "\n".join(lines), cell.diffusion)


def model_wires(target, devices):
    wire = strike.wires(target)
    for device in devices:
        wire[body_net(device)] = f"w{len(wire)}"
    return wire


def lift_lines(wire, device, source, forward):
    body, end = f"v({wire[body_net(device)]})", f"v({wire[source]})"
    excess = f"{body} - {end}" if device.kind == "n" else f"{end} - {body}"
    return [f"let peak = vecmax({excess})",
            "let upset = 0",
            f"if peak gt {forward:g}",
            "  let upset = 1",
            "end",
            "echo \"lift $&q $&peak\""]


def model_deck(target, devices, header, vdd, hit, device, forward):
    """Search deck of a strike on node hit.node that lands on device."""
    wire = model_wires(target, devices)
    source = device.other(hit.node)
    node, body = wire[hit.node], wire[body_net(device)]
    if hit.sense == "n":
        sources = [f"istrike {node} 0", f"ibody 0 {body}"]
    else:
        sources = [f"istrike 0 {node}", f"ibody {body} 0"]
    pulse = f"exp(0 1n {strike.DELAY:g} {strike.RISE:g} {strike.DELAY:g} {strike.FALL:g})"

    lines = strike.header_lines(header, vdd, f"well lift {target.label} {target.cell.name} {hit.node} "
                                             f"state {hit.state} {hit.sense}-strike on {device.name}")
    shown = model_cell(target.cell, devices)
    text, ports = netlist.with_ports(shown, netlist.nodes(target.cell, target.inputs)
                                     + [body_net(each) for each in devices])
    lines += [text, f"vvdd {wire['VDD']} 0 {vdd}", f"vvss {wire['VSS']} 0 0"]
    for pin, level in zip(target.inputs, hit.state):
        lines.append(f"vin_{pin} {wire[pin]} 0 {vdd if level == '1' else 0}")
    lines.append(f"xdut {' '.join(wire[port] for port in ports)} {target.cell.name}")
    for output in target.outputs:
        lines.append(f"cload_{output} {wire[output]} 0 {target.load:.6g}")
    for each in devices:
        lines.append(f"rbody_{each.name} {wire[body_net(each)]} {wire[RAIL_OF[each.kind]]} "
                     f"{each.body.resistance:.6g}")
    lines += [f"{line} {pulse}" for line in sources]

    amplitude = f"let amp = q * 1e-15 / {strike.FALL - strike.RISE:g}"
    trial = [amplitude,
             *(f"alter @{name}[exp] = [ 0 $&amp {strike.DELAY:g} {strike.RISE:g} {strike.DELAY:g} "
               f"{strike.FALL:g} ]" for name in ("istrike", "ibody")),
             f"tran {strike.STEP:g} {strike.STOP:g} 0 {strike.LARGEST:g}",
             *lift_lines(wire, device, source, forward)]
    lines += [".control", f"stop after {MOST_POINTS + 1}", *search.control(trial),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------
#  Printed lifts
# --------------------------------------------------------------

LIFT = re.compile(r"^lift\s+(\S+)\s+(\S+)\s*$")


def read_lifts(output):
    lifts = []
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("lift"):
            continue
        match = LIFT.match(line)
        try:
            charge, peak = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise WellError(f"unreadable lift line '{line}'") from None
        if not (math.isfinite(charge) and math.isfinite(peak)):
            raise WellError(f"lift line '{line}' holds no charge and peak")
        lifts.append((charge, peak))
    return lifts


# ngspice echoes six digits, so a peak that prints within a few
# parts per million of the forward voltage may carry either flag.
PRINTED = 1e-5


def check_lifts(trials, lifts, forward):
    """Refuses trials whose upset flag disagrees with the printed peak lift."""
    if len(lifts) != len(trials):
        raise WellError(f"the search printed {len(trials)} trials but {len(lifts)} lifts")
    for trial, (charge, peak) in zip(trials, lifts):
        if not math.isclose(trial.charge, charge, rel_tol=1e-6):
            raise WellError(f"lift at {charge:g} fC does not follow the trial at {trial.charge:g} fC")
        if trial.upset != (peak > forward) and abs(peak - forward) > PRINTED * forward:
            raise WellError(f"trial at {charge:g} fC reads upset {int(trial.upset)} "
                            f"with a lift of {peak:.6g} V against {forward:g} V")


def judged(output, forward):
    try:
        trials = search.read_trials(output)
        check_lifts(trials, read_lifts(output), forward)
        return search.judge(trials)
    except search.SearchError as error:
        raise WellError(str(error)) from None


# --------------------------------------------------------------
#  Onset charge of one netlist
# --------------------------------------------------------------
# The nodes and states are those of the strike bench, from one
# levels run with every body on its rail. A strike on a node lands
# in turn on each device of its sense with one end on the node.

@dataclass
class Onset:
    node:   str
    state:  str
    sense:  str
    device: str
    result: search.Search


@dataclass
class Lifted:
    target:  strike.Target
    devices: list
    onsets:  list = field(default_factory=list)

    def least(self, sense=None):
        found = [onset for onset in self.onsets if onset.result.found and sense in (None, onset.sense)]
        return min(found, key=lambda onset: onset.result.charge) if found else None

    def misses(self):
        return [onset for onset in self.onsets if not onset.result.found]


def onsets(target, devices, header, vdd, folder, forward, workers=1):
    """Onset searches of every node, state and struck device, given devices with their bodies."""
    states = strike.states_of(target)
    output = strike.run(os.path.join(folder, "levels"), "levels", strike.levels_deck(target, header, vdd, states))
    planned = strike.plan(target, strike.read_levels(output, target, states), vdd)

    jobs = [(node.name, state, sense, device)
            for node in planned for state, sense in node.strikes
            for device in devices if device.kind == sense and device.other(node.name) is not None]

    def one(job):
        node, state, sense, device = job
        tag = re.sub(r"[^A-Za-z0-9_]", "_", f"{node}_{state}_{sense}_{device.name}")
        deck = model_deck(target, devices, header, vdd, strike.Strike(node, state, sense), device, forward)
        text = strike.run(os.path.join(folder, tag), "well", deck)
        try:
            return Onset(node, state, sense, device.name, judged(text, forward))
        except WellError as error:
            raise WellError(f"{target.label} {target.cell.name} node {node} state {strike.label(state)} "
                            f"{sense}-strike on {device.name}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(one, jobs))


def lift(target, gds, name, header, vdd, folder, constants=NOMINAL, workers=1):
    """Well-lift onsets of one netlist, with the body resistances of its GDS cell name."""
    devices = matched(target.cell, bodies(gds, name, constants))
    return Lifted(target, devices, onsets(target, devices, header, vdd, folder, constants.forward, workers))


# --------------------------------------------------------------
#  Figures of one cell
# --------------------------------------------------------------

PREFIXES = {"lugs": "", "unringed": "unringed_", "kit": "kit_"}


@dataclass
class WellLift:
    cell:    str
    lifted:  dict
    figures: dict

    def lines(self):
        return [f"{name} = {'none' if value is None else f'{value:.6g}'}" for name, value in self.figures.items()]


def well_lift(cell, gds_paths, netlists, header, vdd, folder, constants=NOMINAL, workers=1):
    """Least well-lift onset of the LUGS cell, its unringed build and its kit cell, and their ratio.

    gds_paths and netlists map 'lugs', 'unringed' and 'kit' to the GDS
    and the extracted netlist of each; the kit GDS may be the whole
    library. A figure is None where every search of it is a miss.
    """
    if cell not in RECIPES or cell not in kit.KIT_CELLS:
        raise WellError(f"{cell} has no kit cell to compare with")
    missing = [label for label in PREFIXES if label not in gds_paths or label not in netlists]
    if missing:
        raise WellError(f"{cell}: no GDS or netlist given for {', '.join(missing)}")

    recipe, kit_name = RECIPES[cell], kit.KIT_CELLS[cell]
    lifted = {}
    try:
        kit_cell = kit.read_cell(kit_name)
        cases = {"lugs":     (cell, recipe.inputs, recipe.outputs),
                 "unringed": (cell, recipe.inputs, recipe.outputs),
                 "kit":      (kit_name, kit_cell.inputs, kit_cell.outputs)}
        for label, (name, inputs, outputs) in cases.items():
            target = strike.Target(label, netlist.read(netlists[label], name), inputs, outputs,
                                   netlists[label], kit_cell.load)
            lifted[label] = lift(target, gds_paths[label], name, header, vdd, os.path.join(folder, label),
                                 constants, workers)
    except (kit.KitError, netlist.NetlistError, strike.StrikeError) as error:
        raise WellError(str(error)) from None

    figures = {}
    for label, found in lifted.items():
        least = found.least()
        figures[f"{PREFIXES[label]}well_lift_fc"] = least.result.charge if least else None
    lugs, unringed = figures["well_lift_fc"], figures["unringed_well_lift_fc"]
    figures["well_lift_ratio"] = None if lugs is None or unringed is None else lugs / unringed
    return WellLift(cell, lifted, figures)


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

CELLS = list(kit.KIT_CELLS)


def constant_lines():
    lines = ["Model constants", ""]
    for name, (unit, source) in SOURCES.items():
        value = getattr(NOMINAL, name)
        ends = RANGES.get(name)
        span = f"{ends[0]:g} to {ends[1]:g}" if ends else ""
        lines.append(f"  {name:<12} {value:>7g} {unit:<7} {span:<12} {source}")
    return lines


def body_lines(found):
    lines = [f"  {found.target.label} {found.target.cell.name}"]
    for device in found.devices:
        body = device.body
        lines.append(f"    {device.name:<4} {device.kind}  gate {device.gate:<3} R {body.resistance:7.1f} ohm "
                     f"through {len(body.ties)} strip(s)")
        for tie in body.ties:
            lines.append(f"      {tie.side:<5}  gap {tie.gap:6.3f} um  facing {tie.facing:6.3f} um  "
                         f"path {tie.path:6.3f} um  "
                         f"R {tie.well:7.1f} + {tie.tap:5.1f} + {tie.contact:4.1f} = {tie.resistance:7.1f} ohm")
    for sense in ("n", "p"):
        least = found.least(sense)
        if least:
            lines.append(f"    least {sense}-strike onset {least.result.charge:7.2f} fC, node {least.node} "
                         f"state {strike.label(least.state)} on {least.device}")
    for onset in found.misses():
        lines.append(f"    miss node {onset.node} state {strike.label(onset.state)} {onset.sense}-strike "
                     f"on {onset.device}: {onset.result.reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.study.well")
    parser.add_argument("cells", nargs="*", metavar="cell", help=f"cells of {', '.join(CELLS)}; all by default")
    parser.add_argument("--gds", default="build/gds", help="folder of the built GDS")
    parser.add_argument("--netlists", default="build/extracted", help="folder of the extracted cells")
    parser.add_argument("--unringed", default="build/unringed", help="folder of the unringed build")
    parser.add_argument("--kit-gds", default=KIT_GDS)
    parser.add_argument("--kit-netlists", default=KIT_NETLISTS, help="folder of the extracted kit cells")
    parser.add_argument("--corner", default="typ_1p20V_25C", choices=list(CORNERS))
    parser.add_argument("--out", default=RUNS, help="folder of the ngspice runs")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"no kit cell is compared with {', '.join(unknown)}")
    cells = args.cells or CELLS

    corner = CORNERS[args.corner]
    folder = os.path.abspath(os.path.join(args.out, corner.name))
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "models.spice")
    with open(header, "w") as handle:
        handle.write("\n".join(model_lines(corner)) + "\n")

    print("\n".join(constant_lines()))
    failed = False
    for cell in cells:
        kit_name = kit.KIT_CELLS[cell]
        gds = {"lugs":     os.path.join(args.gds, f"{cell}.gds"),
               "unringed": os.path.join(args.unringed, "gds", f"{cell}.gds"),
               "kit":      args.kit_gds}
        netlists = {"lugs":     os.path.join(args.netlists, f"{cell}.spice"),
                    "unringed": os.path.join(args.unringed, "extracted", f"{cell}.spice"),
                    "kit":      os.path.join(args.kit_netlists, f"{kit_name}.spice")}
        started = time.monotonic()
        print(f"\n{cell} at {corner.name}, well-lift model")
        try:
            result = well_lift(cell, gds, netlists, header, corner.vdd, os.path.join(folder, cell, "nominal"),
                               NOMINAL, args.workers)
            print("\n".join(f"  {line}" for line in result.lines()))
            for found in result.lifted.values():
                print("\n".join(body_lines(found)))
            nominal = time.monotonic() - started

            # A failed end leaves the cell failed, but the other ends still run and print.
            for name, value, constants in range_ends():
                shown = f"at {name} {value:g} {SOURCES[name][0]}"
                try:
                    end = well_lift(cell, gds, netlists, header, corner.vdd,
                                    os.path.join(folder, cell, f"{name}_{value:g}"), constants, args.workers)
                except WellError as error:
                    print(f"  {shown}: no figure, failed")
                    print(f"well: {cell} {shown}: {error}", file=sys.stderr)
                    failed = True
                    continue
                print(f"  {shown}: " + ", ".join(end.lines()))
            if result.figures["well_lift_ratio"] is None:
                failed = True
            print(f"  run time {nominal:.1f} s nominal, {time.monotonic() - started:.1f} s with the range ends")
        except WellError as error:
            print(f"well: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
