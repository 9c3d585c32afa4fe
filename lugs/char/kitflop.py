# ==============================================================
#  kitflop.py  Kit flip-flop through the flip-flop characteriser
# ==============================================================

import argparse
import os
import re
import subprocess
import sys
import time

from lugs.char.corners import CI_CORNERS, CORNERS
from lugs.char.flop import KIT_FLOPS
from lugs.char.liberty import LibertyError, cell_body, groups, library, read_flop
from lugs.char.measure import MeasureError
from lugs.char.sequential import characterise_flop
from lugs.verilog import flop_model

KIT_LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CONFIG      = "signoff/lugs.toml"
ROOT        = "build/flop"

# Figures of the comparison: (label, pin, related, timing type, table, unit scale)
FIGURES = [
    ("CLK to Q rise",          "Q",       "CLK",     "rising_edge",     "cell_rise",       1e3),
    ("CLK to Q fall",          "Q",       "CLK",     "rising_edge",     "cell_fall",       1e3),
    ("CLK to Q_N rise",        "Q_N",     "CLK",     "rising_edge",     "cell_rise",       1e3),
    ("CLK to Q_N fall",        "Q_N",     "CLK",     "rising_edge",     "cell_fall",       1e3),
    ("RESET_B to Q fall",      "Q",       "RESET_B", "clear",           "cell_fall",       1e3),
    ("setup, D rising",        "D",       "CLK",     "setup_rising",    "rise_constraint", 1e3),
    ("setup, D falling",       "D",       "CLK",     "setup_rising",    "fall_constraint", 1e3),
    ("hold, D rising",         "D",       "CLK",     "hold_rising",     "rise_constraint", 1e3),
    ("hold, D falling",        "D",       "CLK",     "hold_rising",     "fall_constraint", 1e3),
    ("recovery",               "RESET_B", "CLK",     "recovery_rising", "rise_constraint", 1e3),
    ("removal",                "RESET_B", "CLK",     "removal_rising",  "rise_constraint", 1e3),
    ("pulse width, CLK high",  "CLK",     "CLK",     "min_pulse_width", "rise_constraint", 1e3),
    ("pulse width, CLK low",   "CLK",     "CLK",     "min_pulse_width", "fall_constraint", 1e3),
    ("pulse width, RESET_B low", "RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", 1e3),
]


class KitError(RuntimeError):
    pass


# --------------------------------------------------------------
#  Kit views
# --------------------------------------------------------------

def extract(cell, folder):
    arguments = ["signoff", "extract", CONFIG, "-j", "1", "--out", os.path.join(folder, "signoff"),
                 "--to", os.path.join(folder, "extracted"), cell]
    result = subprocess.run(arguments, capture_output=True, text=True)
    path = os.path.join(folder, "extracted", f"{cell}.spice")
    if result.returncode != 0 or not os.path.isfile(path):
        raise KitError(f"signoff extract of {cell} failed: {(result.stdout + result.stderr)[-600:]}")
    return path


def kit_area(cell, corner):
    path = os.path.join(KIT_LIBERTY, f"sg13g2_stdcell_{corner}.lib")
    try:
        with open(path) as handle:
            body = cell_body(handle.read(), cell)
    except (OSError, LibertyError) as error:
        raise KitError(f"cannot read the area of {cell} from {path}: {error}") from None
    match = re.search(r"\barea\s*:\s*([0-9.]+)\s*;", body)
    if not match:
        raise KitError(f"{path} gives {cell} no area")
    return float(match.group(1))


# --------------------------------------------------------------
#  Comparison with the kit's Liberty
# --------------------------------------------------------------

def axes(path, cell):
    """(pin, related, timing type, table) -> (index_1, index_2 or None) of one cell."""
    with open(path) as handle:
        body = cell_body(handle.read(), cell)
    found = {}
    for pin, block in groups(body, "pin"):
        for _, timing in groups(block, "timing"):
            related = re.search(r"related_pin : \"(\w+)\";", timing).group(1)
            kind = re.search(r"timing_type : (\w+);", timing).group(1)
            for name in ("cell_rise", "cell_fall", "rise_constraint", "fall_constraint"):
                for _, text in groups(timing, name):
                    indices = [[float(value) for value in re.search(rf"{axis} \(\"([^\"]*)\"\)", text).group(1)
                                .split(",")] if re.search(rf"{axis} \(", text) else None
                               for axis in ("index_1", "index_2")]
                    found[(pin, related, kind, name)] = tuple(indices)
    return found


def interpolate(index, values, at):
    """Linear in each axis, clamped to the table's ends."""
    def weights(axis, x):
        x = min(max(x, axis[0]), axis[-1])
        for position in range(len(axis) - 1):
            if axis[position] <= x <= axis[position + 1]:
                share = (x - axis[position]) / (axis[position + 1] - axis[position])
                return position, share
        return 0, 0.0

    first, second = index
    if second is None or len(values) == 1:
        row = values[0]
        position, share = weights(first if second is None else second, at[0] if second is None else at[1])
        return row[position] + share * (row[position + 1] - row[position])
    i, a = weights(first, at[0])
    j, b = weights(second, at[1])
    top = values[i][j] + b * (values[i][j + 1] - values[i][j])
    bottom = values[i + 1][j] + b * (values[i + 1][j + 1] - values[i + 1][j])
    return top + a * (bottom - top)


def figure(path, cell, key, at):
    arcs = read_flop(path, cell)
    pin, related, kind, name = key
    tables = [tables for named, kind_of, tables in arcs.get(pin, []) if named == related and kind_of == kind]
    if len(tables) != 1 or name not in tables[0]:
        raise KitError(f"{path} has no {name} of {cell} {pin} against {related} ({kind})")
    return interpolate(axes(path, cell)[key], tables[0][name], at)


def comparison(cell, corner, ours):
    """Rows of our figure beside the kit's at the same slews and load, both from their own tables."""
    kit = os.path.join(KIT_LIBERTY, f"sg13g2_stdcell_{corner}.lib")
    rows = []
    for label, pin, related, kind, name, scale in FIGURES:
        key = (pin, related, kind, name)
        own_axes = axes(ours, cell)[key]
        if name.startswith("cell_"):
            at = (own_axes[0][3], own_axes[1][0])
        elif own_axes[1] is None:
            at = (own_axes[0][1], None)
        else:
            at = (own_axes[0][1], own_axes[1][1])
        own = figure(ours, cell, key, at if own_axes[1] is not None else (at[0], at[0]))
        theirs = figure(kit, cell, key, at if own_axes[1] is not None else (at[0], at[0]))
        rows.append((label, at, own * scale, theirs * scale))
    return rows


def table_text(cell, corner, rows):
    lines = [f"{cell} at {corner}: this characteriser against the kit's Liberty, in ps",
             f"{'figure':<26} {'slews and load':<22} {'lugs.char':>10} {'kit':>10} {'ratio':>7}"]
    for label, at, own, theirs in rows:
        where = f"{at[0] * 1e3:g} ps" + (f", {at[1] * 1e3:g} {'fF' if label.startswith(('CLK to', 'RESET_B to')) else 'ps'}"
                                        if at[1] is not None else "")
        ratio = own / theirs if theirs else float("nan")
        lines.append(f"{label:<26} {where:<22} {own:>10.1f} {theirs:>10.1f} {ratio:>7.2f}")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------
#  Scratch sign-off configuration
# --------------------------------------------------------------

def scratch_config(cell, netlist, libs, verilog, path):
    corners = "\n".join(
        f"[[corner]]\nname    = \"{name}\"\nprocess = \"{CORNERS[name].process}\"\nvdd     = {CORNERS[name].vdd}\n"
        f"temp    = {CORNERS[name].temp}\nlib     = [\"{lib}\"]\n" for name, lib in libs.items())
    text = (f"# Scratch configuration written by lugs/char/kitflop.py; not committed.\n\n"
            f"kind = \"models\"\nkit  = \"ihp-sg13g2\"\n\n{corners}\n"
            f"[library]\ncells   = [\"{cell}\"]\nnetlist = \"{netlist}\"\nverilog = \"{verilog}\"\n")
    with open(path, "w") as handle:
        handle.write(text)


# --------------------------------------------------------------
#  Run
# --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.char.kitflop")
    parser.add_argument("cell", nargs="?", default="sg13g2_dfrbp_1", choices=sorted(KIT_FLOPS))
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: the CI corners")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="default: nproc")
    parser.add_argument("--out", default=ROOT)
    args = parser.parse_args(argv)
    if args.workers < 1:
        print("kitflop: at least one worker is needed", file=sys.stderr)
        return 2

    cell, flop = args.cell, KIT_FLOPS[args.cell]
    corners = args.corner or list(CI_CORNERS)
    try:
        netlist = extract(cell, os.path.join(args.out, "kit"))
        libs = {}
        for name in corners:
            started = time.monotonic()
            result = characterise_flop(cell, flop, CORNERS[name], netlist, os.path.join(args.out, "char", name),
                                       args.workers)
            result.area = kit_area(cell, name)
            os.makedirs(os.path.join(args.out, "lib"), exist_ok=True)
            libs[name] = os.path.join(args.out, "lib", f"{cell}_{name}.lib")
            with open(libs[name], "w") as handle:
                handle.write(library(f"{cell}_{name}", CORNERS[name], [result]))
            print(f"kitflop: wrote {libs[name]} in {time.monotonic() - started:.0f} s on {args.workers} workers")
            text = table_text(cell, name, comparison(cell, name, libs[name]))
            with open(os.path.join(args.out, f"compare_{name}.txt"), "w") as handle:
                handle.write(text)
            print(text)
        typical = next((libs[name] for name in corners if CORNERS[name].process == "tt"), None)
        if typical:
            os.makedirs(os.path.join(args.out, "verilog"), exist_ok=True)
            verilog = os.path.join(args.out, "verilog", f"{cell}.v")
            with open(verilog, "w") as handle:
                handle.write(flop_model(cell, flop, read_flop(typical, cell), typical))
            scratch_config(cell, netlist, libs, verilog, os.path.join(args.out, "kit.toml"))
    except (KitError, MeasureError, LibertyError) as error:
        print(f"kitflop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
