# ==============================================================
#  sizing.py  Width search of each logic cell at the fixed load
# ==============================================================

import argparse
import itertools
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field

from lugs import generate
from lugs.char.corners import CI_CORNERS, CORNERS, SEED, model_lines
from lugs.recipes import RECIPES, devices
from lugs.study import energy, kit, netlist, search, strike
from lugs.study.__main__ import commit
from lugs.study.report import list_table

CONFIG    = "signoff/lugs.toml"
LIMITS    = "signoff/lugs.limits.toml"
SCHEMATIC = "cells"
OUT       = "build/sizing"
DOCS      = "doc/hardening/sizing"


class SizingError(RuntimeError):
    pass


# --------------------------------------------------------------
#  Search plans
# --------------------------------------------------------------
# Each parameter sets the width of the gates that it names, in nm:
# "nmos" or "pmos" is a whole row, "nmos.2" one gate of it. Every
# other gate keeps the recipe's width. The grids are fixed, so a
# search is a fixed count of points.

@dataclass(frozen=True)
class Parameter:
    name:   str
    gates:  tuple
    values: tuple


PLANS = {
    "lugs_inv_1": (
        Parameter("Wn", ("nmos",), (640, 660, 680, 700, 720, 740, 760, 780)),
        Parameter("Wp", ("pmos",), (880, 960, 1040, 1080, 1100, 1110, 1115, 1120, 1140, 1160, 1200, 1280, 1440)),
    ),
    "lugs_nand2_1": (
        Parameter("Wn", ("nmos",), (640, 680, 700, 720, 740, 760, 780)),
        Parameter("Wp", ("pmos",), (960, 1040, 1080, 1120, 1160)),
    ),
    "lugs_aoi21_1": (
        Parameter("Wn", ("nmos",), (640, 680, 700, 720, 740, 760, 780)),
        Parameter("Wp", ("pmos",), (960, 1040, 1080, 1120, 1160)),
    ),
    "lugs_nor2_1": (
        Parameter("Wn", ("nmos",), (640, 680, 720)),
        Parameter("Wp A", ("pmos.0",), (1120, 1200, 1280, 1360)),
        Parameter("Wp B", ("pmos.1",), (960, 1040, 1120)),
    ),
    "lugs_oai21_1": (
        Parameter("Wn", ("nmos",), (640, 680, 700, 720, 740)),
        Parameter("Wp", ("pmos",), (960, 1000, 1040, 1080, 1120)),
    ),
    "lugs_inv_4": (
        Parameter("Wn", ("nmos",), (720, 740, 760, 780)),
        Parameter("Wp", ("pmos",), (1120, 1125, 1130, 1140, 1160, 1200)),
    ),
    "lugs_buf_2": (
        Parameter("Wn inner", ("nmos.0",), (640, 700, 740)),
        Parameter("Wp inner", ("pmos.0",), (840, 960, 1120)),
    ),
    "lugs_mux2_1": (
        Parameter("Wn select", ("nmos.0",), (640,)),
        Parameter("Wp select", ("pmos.0",), (840,)),
        Parameter("Wn inner", ("nmos.1", "nmos.4", "nmos.5", "nmos.6"), (640,)),
        Parameter("Wp S at VDD", ("pmos.1",), (1200, 1280, 1360)),
        Parameter("Wp Sb at VDD", ("pmos.4",), (1120, 1200, 1280)),
        Parameter("Wp at nx", ("pmos.2", "pmos.3"), (1000,)),
    ),
}


def spec_of(plan, values):
    """Width keys of one point, as generate's --widths takes them."""
    return {gate: value for parameter, value in zip(plan, values) for gate in parameter.gates}


def spec_text(spec):
    return ",".join(f"{key}={value}" for key, value in spec.items())


def label(spec):
    return "_".join(f"{key.replace('.', '')}{value}" for key, value in spec.items())


# --------------------------------------------------------------
#  Binding rows
# --------------------------------------------------------------
# The bounds are the specification's own study rows of the cell,
# read from the locked limits, so that the search and signoff hold
# the same figures to the same numbers.

@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    least:   float = None
    most:    float = None
    stretch: bool = False

    def met(self, value):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            return False
        return (self.least is None or value >= self.least) and (self.most is None or value <= self.most)


FIGURES = ("qcrit_ratio", "qcrit_misses", "energy_ratio", "leakage_ratio", "delay_ratio")


def read_rows(cell, path=LIMITS):
    bench = f"study_{cell.removeprefix('lugs_')}"
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read the limits {path}: {error}") from None
    rows = []
    for spec in specs:
        owner, _, figure = str(spec.get("figure", "")).partition(".")
        if owner != bench or figure not in FIGURES:
            continue
        rows.append(Row(spec["name"], figure, spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))
    binding = {row.figure for row in rows if not row.stretch}
    missing = [figure for figure in FIGURES if figure not in binding]
    if missing:
        raise SizingError(f"{path} holds no binding row of {bench} for {', '.join(missing)}")
    return rows


# --------------------------------------------------------------
#  Points
# --------------------------------------------------------------

@dataclass
class Figures:
    """One netlist at one corner; charge in fC, energy in J, leakage in W and delay in s.

    open_misses counts the misses other than "no upset up to 1000 fC",
    each of which leaves the least critical charge unknown.
    """
    qcrit:         float = None
    qcrit_misses:  int = 0
    open_misses:   int = None
    energy:        float = None
    leakage:       float = None
    delay:         float = None
    qcrit_ratio:   float = None
    energy_ratio:  float = None
    leakage_ratio: float = None
    delay_ratio:   float = None


@dataclass
class Point:
    label:   str
    widths:  dict
    corners: dict = field(default_factory=dict)


@dataclass
class Choice:
    point:       Point
    met:         bool
    failed:      list
    charge_only: bool = False


def checked(point, corners):
    """The point, or SizingError when a corner or a figure is missing or garbled."""
    for corner in corners:
        figures = point.corners.get(corner)
        if not isinstance(figures, Figures):
            raise SizingError(f"{point.label}: no figures at {corner}")
        for name in ("energy", "leakage", "delay", "energy_ratio", "leakage_ratio", "delay_ratio"):
            value = getattr(figures, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise SizingError(f"{point.label}: {name} at {corner} is {value!r}, not a positive number")
        for name in ("qcrit_misses", "open_misses"):
            value = getattr(figures, name)
            if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                raise SizingError(f"{point.label}: {name} at {corner} is {value!r}")
        if figures.open_misses > figures.qcrit_misses:
            raise SizingError(f"{point.label}: {figures.open_misses} open misses of {figures.qcrit_misses} at {corner}")
    return point


def failures(point, rows, corners):
    """Binding rows that the point misses, as 'row at corner'."""
    found = []
    for row in rows:
        if row.stretch:
            continue
        for corner in corners:
            value = getattr(point.corners[corner], row.figure)
            if row.figure == "qcrit_ratio" and point.corners[corner].open_misses:
                value = None
            if not row.met(value):
                found.append(f"{row.name} at {corner}")
    return found


def worst_energy(point, corners):
    return max(point.corners[corner].energy_ratio for corner in corners)


# A row that no point of the grid meets cannot choose between them,
# so the choice is made on the other binding rows and that row is
# reported as missed. Where no point meets those either, the
# critical-charge rows win (architecture 7).

def choose(points, rows, corners):
    """Least energy meeting every binding row that some point meets, else the critical-charge rows."""
    if not points:
        raise SizingError("the search has no point")
    points = [checked(point, corners) for point in points]
    binding = [row for row in rows if not row.stretch]
    reachable = [row for row in binding if any(not failures(point, [row], corners) for point in points)]
    charge_rows = [row for row in reachable if row.figure in ("qcrit_ratio", "qcrit_misses")]
    if not any(row.figure == "qcrit_ratio" for row in charge_rows):
        raise SizingError("no point reaches the kit cell's least critical charge at every corner")

    met = [point for point in points if not failures(point, reachable, corners)]
    pool = met or [point for point in points if not failures(point, charge_rows, corners)]
    best = min(pool, key=lambda point: (worst_energy(point, corners), point.label))
    failed = failures(best, rows, corners)
    return Choice(best, not failed, failed, not met)


# --------------------------------------------------------------
#  Variant schematic
# --------------------------------------------------------------
# signoff matches each variant to its own CDL, the cell's CDL with
# each device's width replaced by that of the gate it is drawn as,
# so that LVS holds every device to the width drawn.

DEVICE = re.compile(r"^(M\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_nmos|sg13_lv_pmos)\b(.*\bw=)(\S+)(.*)$",
                    re.IGNORECASE)
KINDS  = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def variant(recipe, spec):
    if not spec:
        return recipe
    widths = generate.parse_widths(spec_text(spec))
    return generate.with_widths(recipe, widths.nmos, widths.pmos, widths.gates)


def gate_widths(recipe, spec):
    """Width of every drawn gate by (kind, gate net, its two diffusion nets)."""
    found = {}
    for device in devices(variant(recipe, spec)):
        key = (device.kind, device.gate, frozenset((device.left, device.right)))
        if found.setdefault(key, device.width) != device.width:
            raise SizingError(f"{recipe.name}: two {device.kind} gates on {device.gate} between "
                              f"{' and '.join(sorted(key[2]))} are drawn at different widths, so the CDL cannot "
                              "tell them apart")
    return found


def variant_schematic(text, recipe, spec):
    """CDL text with every device at the width of the gate that draws it."""
    widths = gate_widths(recipe, spec)
    lines, count = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            kind = KINDS[match.group(6).lower()]
            key = (kind, match.group(3), frozenset((match.group(2), match.group(4))))
            if key not in widths:
                raise SizingError(f"{recipe.name}: CDL device {match.group(1)} matches no drawn {kind} gate")
            line = f"{line[:match.start(8)]}{widths[key] / 1000:g}u{match.group(9)}"
            count += 1
        lines.append(line)
    if not count:
        raise SizingError(f"{recipe.name}: the CDL has no sg13_lv_nmos or sg13_lv_pmos device with a width")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------
#  Runs
# --------------------------------------------------------------
# Every variant has its own folder with its GDS, CDL, signoff logs,
# netlist and ngspice runs. signoff extract and the generator keep
# more than one core busy unless OpenMP is held to one thread.

def write_header(folder, corner):
    path = os.path.join(folder, f"header_{corner.name}.spice")
    lines = [f"* {corner.name}", *model_lines(corner), f".option seed={SEED}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return os.path.abspath(path)


def command(arguments, folder, what):
    result = subprocess.run(arguments, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    with open(os.path.join(folder, f"{what}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SizingError(f"{what} in {folder} failed: {' '.join(tail)}")


def extract(cell, folder, gds=None, schematic=None):
    arguments = ["signoff", "extract", CONFIG, "-j", "1", "--to", os.path.join(folder, "extracted"),
                 "--out", os.path.join(folder, "signoff"), cell]
    if gds:
        arguments[3:3] = ["-D", f"central_gds={gds}", "-D", f"central_cdl={schematic}"]
    command(arguments, folder, "extract")
    return os.path.join(folder, "extracted", f"{cell}.spice")


def check_plan(cell, plan):
    """Draw every point in memory first, so that a width the template refuses stops the search before any run."""
    refused, specs = [], []
    for values in itertools.product(*(parameter.values for parameter in plan)):
        spec = spec_of(plan, values)
        try:
            generate.build([cell], widths=generate.parse_widths(spec_text(spec)))
        except generate.RecipeError as error:
            refused.append(str(error))
        specs.append(spec)
    if refused:
        raise SizingError("; ".join(refused))
    return specs


def measure(target, corner, header, folder, reference=None):
    """Figures of one netlist at one corner, with its ratios to the kit cell's measured result."""
    vdd = CORNERS[corner].vdd
    nodes = strike.study(target, header, vdd, os.path.join(folder, corner, "strike"), workers=1)
    searches = {(node.name, state, sense): result
                for node in nodes for (state, sense), result in node.strikes.items()}
    least = search.least(searches)
    misses = [key for key, result in searches.items() if result.miss]
    result = energy.measure(target, header, vdd, os.path.join(folder, corner, "energy"), workers=1)
    if not result.arcs or not result.leakage:
        raise SizingError(f"{target.label} at {corner}: the energy bench gave no arc or no leakage")
    slowest = energy.slowest(result)
    opened = [key for key in misses if searches[key].reason != search.NO_UPSET]
    figures = Figures(least[1].charge if least else None, len(misses), len(opened), slowest.cycle,
                      result.mean_leakage, slowest.slowest)
    if reference is None:
        figures.qcrit_ratio = figures.energy_ratio = figures.leakage_ratio = figures.delay_ratio = 1.0
        if opened:
            raise SizingError(f"{target.label} at {corner}: {len(opened)} searches of the kit cell give no charge")
    else:
        own, theirs = reference
        figures.qcrit_ratio = figures.qcrit / theirs.qcrit if figures.qcrit and theirs.qcrit else None
        figures.energy_ratio = energy.energy_ratio(result, own)[0]
        figures.leakage_ratio = energy.leakage_ratio(result, own)
        figures.delay_ratio = energy.delay_ratio(result, own)[0]
    return figures, result


def kit_run(cell, root, headers):
    folder = os.path.join(root, "kit")
    os.makedirs(folder, exist_ok=True)
    name = kit.KIT_CELLS[cell]
    found = kit.read_cell(name)
    path = extract(name, folder)
    target = strike.Target("kit", netlist.read(path, name), found.inputs, found.outputs, path, found.load)
    point, results = Point("kit", {}), {}
    for corner, header in headers.items():
        point.corners[corner], results[corner] = measure(target, corner, header, folder)
    return point, results, found.load


def variant_run(cell, root, spec, load, headers, kit_results, kit_point):
    point = Point(label(spec), spec)
    folder = os.path.join(root, point.label)
    os.makedirs(os.path.join(folder, "cdl"), exist_ok=True)
    gds = os.path.join(folder, "gds")
    command([sys.executable, "-m", "lugs.generate", "--widths", spec_text(spec), "--out", gds, cell],
            folder, "generate")
    source = os.path.join(SCHEMATIC, f"{cell}.cdl")
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read {source}: {error}") from None
    with open(os.path.join(folder, "cdl", f"{cell}.cdl"), "w") as handle:
        handle.write(variant_schematic(text, RECIPES[cell], spec))
    path = extract(cell, folder, gds, os.path.join(folder, "cdl"))
    recipe = RECIPES[cell]
    target = strike.Target(point.label, netlist.read(path, cell), recipe.inputs, recipe.outputs, path, load)
    for corner, header in headers.items():
        point.corners[corner], _ = measure(target, corner, header, folder,
                                           (kit_results[corner], kit_point.corners[corner]))
    with open(os.path.join(folder, "point.json"), "w") as handle:
        json.dump(asdict(point), handle, indent=1)
    return point


def search_cell(cell, specs, root, workers, corners=CI_CORNERS):
    os.makedirs(root, exist_ok=True)
    headers = {corner: write_header(root, CORNERS[corner]) for corner in corners}
    reference, kit_results, load = kit_run(cell, root, headers)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        points = list(pool.map(lambda spec: variant_run(cell, root, spec, load, headers, kit_results, reference),
                               specs))
    return reference, points, load


# --------------------------------------------------------------
#  Records
# --------------------------------------------------------------

def write_records(path, cell, reference, points, choice, load, revision, elapsed):
    with open(path, "w") as handle:
        json.dump({"cell": cell, "load_ff": load * 1e15, "commit": revision,
                   "kit": asdict(reference), "points": [asdict(point) for point in points],
                   "chosen": choice.point.label, "seconds": round(elapsed)}, handle, indent=1)


def read_point(data):
    return Point(str(data["label"]), {str(key): int(value) for key, value in data["widths"].items()},
                 {str(corner): Figures(**figures) for corner, figures in data["corners"].items()})


def read_records(path):
    """Cell, kit point, points, load in farads and commit of an earlier search."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        reference = read_point(data["kit"])
        points = [read_point(point) for point in data["points"]]
        load = float(data["load_ff"]) * 1e-15
        revision, cell = str(data["commit"]), str(data["cell"])
    except OSError as error:
        raise SizingError(f"cannot read the search records {path}: {error}") from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SizingError(f"the search records {path} are garbled: {error!r}") from None
    return cell, reference, points, load, revision


# --------------------------------------------------------------
#  Table and plot
# --------------------------------------------------------------

def width_text(point, plan):
    return [f"{point.widths[parameter.gates[0]] / 1000:.3f}" if point.widths else "kit" for parameter in plan]


def figure_text(point, corners):
    values = []
    for corner in corners:
        figures = point.corners[corner]
        values += ["none" if figures.qcrit_ratio is None else f"{figures.qcrit_ratio:.4f}",
                   f"{figures.energy_ratio:.3f}", f"{figures.leakage_ratio:.3f}", f"{figures.delay_ratio:.3f}"]
    return values


def columns(plan, corners):
    names = [f"{parameter.name} (um)" for parameter in plan]
    for corner in corners:
        short = corner.split("_")[0]
        names += [f"Qcrit {short}", f"energy {short}", f"leakage {short}", f"delay {short}"]
    return names


def recipe_point(cell, plan, points):
    own = {(device.kind, device.index): device.width for device in devices(RECIPES[cell])}
    drawn = {}
    for parameter in plan:
        for gate in parameter.gates:
            kind, _, index = gate.partition(".")
            widths = {value for (name, number), value in own.items()
                      if name == kind and (not index or number == int(index))}
            if len(widths) != 1:
                return None
            drawn[gate] = widths.pop()
    return next((point for point in points if point.widths == drawn), None)


def text_table(plan, reference, points, choice, rows, corners):
    lines = [" ".join(f"{name:>16}" for name in columns(plan, corners) + ["verdict"])]
    for point in [reference] + points:
        if point is reference:
            mark = "kit cell"
        elif point is choice.point:
            mark = "chosen"
        else:
            missed = failures(point, rows, corners)
            mark = "meets every row" if not missed else f"misses {', '.join(missed)}"
        lines.append(" ".join(f"{value:>16}" for value in width_text(point, plan) + figure_text(point, corners))
                     + f" {mark}")
    return lines


def summary(cell, plan, choice, rows, corners):
    widths = " and ".join(f"{parameter.name} {choice.point.widths[parameter.gates[0]] / 1000:g} um"
                          for parameter in plan)
    energy_text = ", ".join(f"{choice.point.corners[corner].energy_ratio:.3f} at {corner}" for corner in corners)
    text = f"The chosen widths of {cell} are {widths}, with an energy ratio of {energy_text}."
    if choice.charge_only:
        text += (" No point meets every binding row, so the critical-charge rows win and the chosen point "
                 f"misses {', '.join(choice.failed)}.")
    elif not choice.met:
        text += f" No point of the search meets {', '.join(choice.failed)}, so the choice holds the other rows."
    goals = [row for row in rows if row.stretch and row.figure == "energy_ratio"]
    for goal in goals:
        reached = all(goal.met(choice.point.corners[corner].energy_ratio) for corner in corners)
        text += f" The stretch row {goal.name} is {'met' if reached else 'not met'}."
    return text


def rst_table(cell, plan, reference, points, choice, rows, corners, load, revision):
    shown = [("kit cell", reference), ("recipe widths", recipe_point(cell, plan, points)),
             ("chosen", choice.point)]
    table = [[name, *width_text(point, plan), *figure_text(point, corners)] for name, point in shown
             if point is not None]
    count = len(plan) + 4 * len(corners)
    lines = [".. ==============================================================",
             f"..  {cell}.rst  Generated by python3 -m lugs.study.sizing",
             ".. ==============================================================",
             "",
             f"The figures below come from ``make sizing CELL={cell}`` at commit {revision}, over {len(points)} "
             f"points at {' and '.join(corners)} with a load of {load * 1e15:.2f} fF. Each figure is the ratio "
             f"to {kit.KIT_CELLS[cell]} that the study row of the same name holds.",
             "",
             "The kit cell, the recipe's widths and the chosen widths are given in the following table.",
             ""]
    lines += list_table(["netlist", *columns(plan, corners)], table, [14] + [8] * count)
    lines += ["", summary(cell, plan, choice, rows, corners), ""]
    return "\n".join(lines)


def plot(cell, reference, points, choice, rows, corners, path, load):
    # Agg is chosen before pyplot loads, so that no display is needed
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    bound = {row.figure: row for row in rows if not row.stretch}
    goal = next((row for row in rows if row.stretch and row.figure == "energy_ratio"), None)
    figure, axes = pyplot.subplots(1, len(corners), figsize=(6.5 * len(corners), 4.5), layout="constrained")
    for axis, corner in zip(list(axes) if len(corners) > 1 else [axes], corners):
        for met in (True, False):
            shown = [(point.corners[corner].qcrit_ratio, point.corners[corner].energy_ratio) for point in points
                     if point.corners[corner].qcrit_ratio is not None
                     and (not failures(point, rows, corners)) == met]
            if shown:
                axis.plot(*zip(*shown), marker="o", linestyle="none", alpha=0.7,
                          label="meets every row" if met else "misses a row")
        axis.axvline(bound["qcrit_ratio"].least, color="black", linestyle="--", linewidth=1, label="critical charge")
        axis.axhline(bound["energy_ratio"].most, color="black", linestyle=":", linewidth=1, label="energy row")
        if goal:
            axis.axhline(goal.most, color="grey", linestyle="-.", linewidth=1, label="energy goal")
        chosen = choice.point.corners[corner]
        axis.plot(chosen.qcrit_ratio, chosen.energy_ratio, marker="*", markersize=16, color="red",
                  linestyle="none", label="chosen")
        axis.set_xlabel(f"least critical charge against {kit.KIT_CELLS[cell]}")
        axis.set_ylabel("energy per cycle against the kit cell")
        axis.set_title(corner)
        axis.grid(True, linewidth=0.5)
        axis.legend(fontsize=7)
    figure.suptitle(f"{cell}, {len(points)} points, load {load * 1e15:.2f} fF")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=80, metadata={"Software": None})
    pyplot.close(figure)


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def run_cell(cell, args):
    plan = PLANS[cell]
    rows = read_rows(cell)
    start = time.monotonic()
    folder = os.path.join(args.out, cell)
    if args.records:
        recorded, reference, points, load, revision = read_records(args.records)
        if recorded != cell:
            raise SizingError(f"{args.records} holds the search of {recorded}, not {cell}")
    else:
        revision = commit()
        reference, points, load = search_cell(cell, check_plan(cell, plan), folder, args.workers)
    corners = list(reference.corners)
    choice = choose(points, rows, corners)
    elapsed = time.monotonic() - start

    lines = text_table(plan, reference, points, choice, rows, corners)
    if not args.records:
        with open(os.path.join(folder, "sizing.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_records(os.path.join(folder, "sizing.json"), cell, reference, points, choice, load, revision, elapsed)
    os.makedirs(args.docs, exist_ok=True)
    table, picture = os.path.join(args.docs, f"{cell}.rst"), os.path.join(args.docs, f"{cell}.png")
    with open(table, "w") as handle:
        handle.write(rst_table(cell, plan, reference, points, choice, rows, corners, load, revision))
    plot(cell, reference, points, choice, rows, corners, picture, load)
    print("\n".join(lines))
    print(f"sizing: {summary(cell, plan, choice, rows, corners)}")
    source = args.records or f"{len(points)} points in {elapsed:.0f} s"
    print(f"sizing: {cell}, {source}, wrote {table} and {picture}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.study.sizing")
    parser.add_argument("cells", nargs="*", help=f"cells to search (default: {', '.join(PLANS)})")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--docs", default=DOCS)
    parser.add_argument("--records", help="choose, tabulate and plot from the sizing.json of an earlier search")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in PLANS]
    if unknown:
        print(f"sizing: no search plan for {', '.join(unknown)}; planned cells: {', '.join(PLANS)}", file=sys.stderr)
        return 2
    cells = args.cells or list(PLANS)
    if args.records and len(cells) != 1:
        print("sizing: --records reads the search of one cell, so name that cell", file=sys.stderr)
        return 2
    try:
        for cell in cells:
            run_cell(cell, args)
    except (SizingError, generate.RecipeError, kit.KitError, netlist.NetlistError, strike.StrikeError,
            energy.EnergyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
