# ==============================================================
#  sizing.py  Width sweep of lugs_inv_1 at the fixed load
# ==============================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass

from lugs import generate
from lugs.char.corners import CORNERS, SEED, model_lines
from lugs.recipes import RECIPES
from lugs.study import energy, kit, netlist, search, strike
from lugs.study.__main__ import commit
from lugs.study.report import list_table

CELL      = "lugs_inv_1"
KIT_CELL  = kit.KIT_CELLS[CELL]
CORNER    = "typ_1p20V_25C"
CONFIG    = "signoff/lugs.toml"
SCHEMATIC = "cells"
OUT       = "build/sizing"
TABLE     = "doc/hardening/sizing.rst"
PLOT      = "doc/hardening/sizing.png"

# The NMOS grid spans the template's whole range: under 640 nm the
# Y column holds one contact, and NMOS_WIDTH_MAX is 780 nm. The PMOS
# grid is finer near 1120 nm, where the critical-charge bound falls.
NMOS      = (640, 660, 680, 700, 720, 740, 760, 780)
PMOS      = (880, 960, 1040, 1080, 1100, 1110, 1115, 1120, 1140, 1160, 1200, 1280, 1440)

SLOWER    = 1.5


class SizingError(RuntimeError):
    pass


@dataclass
class Point:
    """Figures of one netlist; widths in nm, charge in fC, delay in s, energies in J and leakage in W."""
    label:   str
    nmos:    int
    pmos:    int
    qcrit:   float
    misses:  int
    delay:   float
    energy:  float
    leakage: float


@dataclass
class Choice:
    point:  Point
    both:   bool
    excess: float


# --------------------------------------------------------------
#  Choice of widths
# --------------------------------------------------------------
# A netlist with a miss has an unknown least charge, so it never
# meets the critical-charge bound, whatever its found searches say.

def checked(point):
    """The point, or SizingError when a figure is missing or not a positive number."""
    for name in ("qcrit", "delay", "energy"):
        value = getattr(point, name)
        if name == "qcrit" and value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{point.label}: {name} is {value!r}, not a positive number")
    if not isinstance(point.misses, int) or point.misses < 0:
        raise SizingError(f"{point.label}: miss count is {point.misses!r}")
    return point


def meets_charge(point, reference):
    return point.qcrit is not None and point.misses == 0 and point.qcrit >= reference.qcrit


def meets_delay(point, reference):
    return point.delay <= SLOWER * reference.delay


def choose(points, reference):
    """Least energy meeting both bounds, else least energy meeting the charge bound."""
    checked(reference)
    if reference.qcrit is None or reference.misses:
        raise SizingError(f"{reference.label}: the kit cell has no least critical charge to hold the widths to")
    points = [checked(point) for point in points]
    if not points:
        raise SizingError("the sweep has no width pair")

    charged = [point for point in points if meets_charge(point, reference)]
    both = [point for point in charged if meets_delay(point, reference)]
    if both:
        best = min(both, key=lambda point: (point.energy, point.nmos, point.pmos))
    elif charged:
        best = min(charged, key=lambda point: (point.energy, point.nmos, point.pmos))
    else:
        raise SizingError(f"no width pair reaches the kit cell's least critical charge of {reference.qcrit:.4g} fC")
    return Choice(best, bool(both), best.energy / reference.energy - 1)


def verdict(point, reference):
    if point.misses:
        return f"{point.misses} misses"
    if point.qcrit is None:
        return "no charge"
    charge, delay = meets_charge(point, reference), meets_delay(point, reference)
    if charge and delay:
        return "meets both"
    if charge:
        return "too slow"
    if delay:
        return "charge low"
    return "neither"


# --------------------------------------------------------------
#  Grid
# --------------------------------------------------------------

def label(nmos, pmos):
    return f"wn{nmos}_wp{pmos}"


def check_grid(nmos, pmos):
    """Draw every pair in memory first, so that a width the template refuses stops the sweep before any run."""
    refused = []
    for wn in nmos:
        for wp in pmos:
            try:
                generate.build([CELL], widths=(wn, wp))
            except generate.RecipeError as error:
                refused.append(str(error))
    if refused:
        raise SizingError("; ".join(refused))
    return [(wn, wp) for wn in nmos for wp in pmos]


def widths_of(text):
    try:
        return tuple(int(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of whole nm") from None


# --------------------------------------------------------------
#  Runs
# --------------------------------------------------------------
# Every variant has its own folder with its GDS, signoff logs,
# netlist and ngspice runs. The header holds the same lines as
# signoff's header of the corner.

def write_header(folder, corner):
    path = os.path.join(folder, f"header_{corner.name}.spice")
    lines = [f"* {corner.name}", *model_lines(corner), f".option seed={SEED}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return os.path.abspath(path)


# signoff extract and the generator each keep more than one core
# busy unless OpenMP is held to one thread, which takes no longer.

def command(arguments, folder, what):
    result = subprocess.run(arguments, capture_output=True, text=True, env={**os.environ, "OMP_NUM_THREADS": "1"})
    with open(os.path.join(folder, f"{what}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise SizingError(f"{what} in {folder} failed: {' '.join(tail)}")


# signoff matches each variant to its own CDL, the cell's CDL with
# every NMOS and PMOS width replaced, so LVS still holds each device
# to 1 % of the width drawn.

DEVICE = re.compile(r"^(M\S+\s.*\b(sg13_lv_nmos|sg13_lv_pmos)\b.*\bw=)(\S+)(.*)$", re.IGNORECASE)


def variant_schematic(text, nmos, pmos):
    """CDL text with every NMOS at nmos and every PMOS at pmos nm."""
    lines, count = [], 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            width = nmos if match.group(2).lower() == "sg13_lv_nmos" else pmos
            line = f"{match.group(1)}{width / 1000:g}u{match.group(4)}"
            count += 1
        lines.append(line)
    if not count:
        raise SizingError("the cell's CDL has no sg13_lv_nmos or sg13_lv_pmos device with a width")
    return "\n".join(lines) + "\n"


def write_schematic(folder, nmos, pmos):
    source = os.path.join(SCHEMATIC, f"{CELL}.cdl")
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise SizingError(f"cannot read {source}: {error}") from None
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{CELL}.cdl"), "w") as handle:
        handle.write(variant_schematic(text, nmos, pmos))
    return folder


def extract(cell, folder, gds=None, schematic=None):
    arguments = ["signoff", "extract", CONFIG, "-j", "1", "--to", os.path.join(folder, "extracted"),
                 "--out", os.path.join(folder, "signoff"), cell]
    if gds:
        arguments[3:3] = ["-D", f"central_gds={gds}", "-D", f"central_cdl={schematic}"]
    command(arguments, folder, "extract")
    return os.path.join(folder, "extracted", f"{cell}.spice")


WIDTH = re.compile(r"\bw=([0-9.]+)u\b", re.IGNORECASE)


def drawn_widths(cell):
    """Widest NMOS and PMOS finger of an extracted netlist, in nm."""
    found = {}
    for line in cell.text.splitlines():
        words = line.split()
        model = next((word for word in words if word in netlist.MODELS), None)
        width = WIDTH.search(line)
        if words and words[0][0] in "Xx" and model and width:
            kind = netlist.MODELS[model]
            found[kind] = max(found.get(kind, 0), round(float(width.group(1)) * 1000))
    if set(found) != {"n", "p"}:
        raise SizingError(f"{cell.name}: the netlist has no NMOS or no PMOS width")
    return found["n"], found["p"]


def measure(point_label, widths, target, folder, header, vdd):
    nodes = strike.study(target, header, vdd, os.path.join(folder, "strike"), workers=1)
    searches = {(node.name, state, sense): result
                for node in nodes for (state, sense), result in node.strikes.items()}
    least = search.least(searches)
    misses = [(key, result.reason) for key, result in searches.items() if result.miss]
    for (name, state, sense), reason in misses:
        print(f"miss {point_label} node {name} state {strike.label(state)} {sense}-strike: {reason}",
              file=sys.stderr)

    result = energy.measure(target, header, vdd, os.path.join(folder, "energy"), workers=1)
    if not result.arcs or not result.leakage:
        raise SizingError(f"{point_label}: the energy bench gave no arc or no leakage")
    delay = max(max(arc.rise.delay, arc.fall.delay) for arc in result.arcs)
    cycle = sum(arc.rise.energy + arc.fall.energy for arc in result.arcs) / len(result.arcs)
    leakage = sum(result.leakage.values()) / len(result.leakage)

    point = Point(point_label, *widths, least[1].charge if least else None, len(misses), delay, cycle, leakage)
    with open(os.path.join(folder, "point.json"), "w") as handle:
        json.dump(asdict(point), handle, indent=1)
    return point


def kit_run(root):
    folder = os.path.join(root, "kit")
    os.makedirs(folder, exist_ok=True)
    cell = kit.read_cell(KIT_CELL)
    path = extract(KIT_CELL, folder)
    target = strike.Target("kit", netlist.read(path, KIT_CELL), cell.inputs, cell.outputs, path, cell.load)
    return "kit", drawn_widths(target.cell), target, folder


def variant_run(root, widths, load):
    point_label = label(*widths)
    folder = os.path.join(root, point_label)
    os.makedirs(folder, exist_ok=True)
    gds = os.path.join(folder, "gds")
    command([sys.executable, "-m", "lugs.generate", "--widths", f"{widths[0]},{widths[1]}", "--out", gds, CELL],
            folder, "generate")
    schematic = write_schematic(os.path.join(folder, "cdl"), *widths)
    path = extract(CELL, folder, gds, schematic)
    recipe = RECIPES[CELL]
    target = strike.Target(point_label, netlist.read(path, CELL), recipe.inputs, recipe.outputs, path, load)
    if drawn_widths(target.cell) != widths:
        raise SizingError(f"{point_label}: the extracted netlist has widths {drawn_widths(target.cell)} nm")
    return point_label, widths, target, folder


def sweep(pairs, root, workers):
    os.makedirs(root, exist_ok=True)
    corner = CORNERS[CORNER]
    header = write_header(root, corner)
    run = kit_run(root)
    reference, load = measure(*run, header, corner.vdd), run[2].load
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        points = list(pool.map(lambda widths: measure(*variant_run(root, widths, load), header, corner.vdd), pairs))
    return reference, points, load


# --------------------------------------------------------------
#  Records
# --------------------------------------------------------------

def write_records(path, reference, points, choice, load, revision, elapsed):
    with open(path, "w") as handle:
        json.dump({"cell": CELL, "corner": CORNER, "load_ff": load * 1e15, "commit": revision,
                   "kit": asdict(reference), "points": [asdict(point) for point in points],
                   "chosen": choice.point.label, "both": choice.both, "excess": choice.excess,
                   "seconds": round(elapsed)}, handle, indent=1)


def read_records(path):
    """Kit point, sweep points, load in farads and commit of an earlier sweep."""
    try:
        with open(path) as handle:
            data = json.load(handle)
        reference = Point(**data["kit"])
        points = [Point(**point) for point in data["points"]]
        load = float(data["load_ff"]) * 1e-15
        revision = str(data["commit"])
    except OSError as error:
        raise SizingError(f"cannot read the sweep records {path}: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise SizingError(f"the sweep records {path} are garbled: {error!r}") from None
    return reference, points, load, revision


# --------------------------------------------------------------
#  Table and plot
# --------------------------------------------------------------

def row(point, reference):
    charge = "none" if point.qcrit is None else f"{point.qcrit:.2f}"
    ratio = "none" if point.qcrit is None else f"{point.qcrit / reference.qcrit:.3f}"
    return [f"{point.nmos / 1000:.3f}", f"{point.pmos / 1000:.3f}", charge, ratio,
            f"{point.delay * 1e12:.2f}", f"{point.delay / reference.delay:.3f}",
            f"{point.energy * 1e15:.3f}", f"{point.energy / reference.energy:.3f}"]


COLUMNS = ["Wn (um)", "Wp (um)", "Qcrit (fC)", "to kit", "delay (ps)", "to kit", "energy (fJ)", "to kit"]


def text_table(reference, points, choice):
    lines = [" ".join(f"{name:>11}" for name in COLUMNS + ["verdict"])]
    for point in [reference] + points:
        mark = "chosen" if point is choice.point else verdict(point, reference)
        if point is reference:
            mark = "kit cell"
        lines.append(" ".join(f"{value:>11}" for value in row(point, reference)) + f" {mark}")
    return lines


def summary(choice, reference):
    point = choice.point
    text = (f"The chosen widths are Wn {point.nmos / 1000:g} um and Wp {point.pmos / 1000:g} um, with "
            f"{point.energy / reference.energy:.3f} times the kit inverter's energy per cycle.")
    if not choice.both:
        text += (f" No width pair meets both bounds, so the critical-charge bound wins at an energy excess of "
                 f"{choice.excess * 100:.1f} % over the kit inverter.")
    return text


def rst_table(reference, points, choice, load, revision):
    current = next((point for point in points
                    if (point.nmos, point.pmos) == (RECIPES[CELL].nmos.width, RECIPES[CELL].pmos.width)), None)
    shown = [("kit inverter", reference), ("recipe widths", current), ("chosen", choice.point)]
    rows = [[name, *row(point, reference)] for name, point in shown if point is not None]
    lines = [".. ==============================================================",
             "..  sizing.rst  Generated by python3 -m lugs.study.sizing",
             ".. ==============================================================",
             "",
             f"The figures below come from ``make sizing`` at commit {revision}, at {CORNER} with a load of "
             f"{load * 1e15:.2f} fF, over {len(points)} width pairs of {CELL}. "
             "The delay is that of the slowest output edge and the energy is per output cycle.",
             "",
             "The kit inverter, the recipe's widths and the chosen widths are given in the following table.",
             ""]
    lines += list_table(["netlist", *COLUMNS], rows, [16, 8, 8, 10, 8, 10, 8, 10, 8])
    lines += ["", summary(choice, reference), ""]
    return "\n".join(lines)


def plot(reference, points, choice, path, load):
    # Agg is chosen before pyplot loads, so that no display is needed
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [("qcrit", 1, "least critical charge (fC)", reference.qcrit, "kit, the least allowed"),
              ("delay", 1e12, "delay of the slowest edge (ps)", SLOWER * reference.delay, f"{SLOWER:g} x kit"),
              ("energy", 1e15, "energy per cycle (fJ)", reference.energy, "kit")]
    figure, axes = pyplot.subplots(1, 3, figsize=(13, 4.2), layout="constrained")
    for axis, (name, scale, title, bound, bound_label) in zip(axes, panels):
        for nmos in sorted({point.nmos for point in points}):
            row_points = sorted((point for point in points if point.nmos == nmos), key=lambda point: point.pmos)
            shown = [(point.pmos / 1000, getattr(point, name) * scale) for point in row_points
                     if getattr(point, name) is not None]
            if shown:
                axis.plot(*zip(*shown), marker="o", label=f"Wn {nmos / 1000:.2f} um")
        axis.axhline(bound * scale, color="black", linestyle="--", linewidth=1, label=bound_label)
        axis.plot(choice.point.pmos / 1000, getattr(choice.point, name) * scale, marker="*", markersize=16,
                  color="red", linestyle="none", label="chosen")
        axis.set_xlabel("Wp (um)")
        axis.set_title(title)
        axis.grid(True, linewidth=0.5)
        axis.legend(fontsize=7)
    figure.suptitle(f"{CELL} at {CORNER}, load {load * 1e15:.2f} fF")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.study.sizing")
    parser.add_argument("--nmos", type=widths_of, default=NMOS, help="NMOS widths in nm, comma separated")
    parser.add_argument("--pmos", type=widths_of, default=PMOS, help="PMOS widths in nm, comma separated")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--plot", default=PLOT)
    parser.add_argument("--records", help="choose, tabulate and plot from the sizing.json of an earlier sweep")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if args.records:
            reference, points, load, revision = read_records(args.records)
        else:
            revision = commit()
            reference, points, load = sweep(check_grid(args.nmos, args.pmos), args.out, args.workers)
        choice = choose(points, reference)
    except (SizingError, kit.KitError, netlist.NetlistError, strike.StrikeError, energy.EnergyError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - start

    lines = text_table(reference, points, choice)
    if not args.records:
        with open(os.path.join(args.out, "sizing.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        write_records(os.path.join(args.out, "sizing.json"), reference, points, choice, load, revision, elapsed)
    with open(args.table, "w") as handle:
        handle.write(rst_table(reference, points, choice, load, revision))
    plot(reference, points, choice, args.plot, load)
    print("\n".join(lines))
    print(f"sizing: {summary(choice, reference)}")
    source = args.records or f"{len(points)} width pairs in {elapsed:.0f} s"
    print(f"sizing: {source}, wrote {args.table} and {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
