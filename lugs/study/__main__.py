# ==============================================================
#  __main__.py  Critical-charge study bench of one central cell
# ==============================================================

import argparse
import json
import os
import subprocess
import sys
from dataclasses import asdict

from lugs.recipes import RECIPES
from lugs.study import energy, kit, netlist, search, strike, well

UNRINGED = "build/unringed/extracted"
GDS      = "build/gds"
UNRINGED_GDS = "build/unringed/gds"
RECORDS  = "build/study"


# --------------------------------------------------------------
#  Targets of one cell
# --------------------------------------------------------------

def targets(cell, netlist_path, unringed):
    """The LUGS cell, its unringed build and its kit cell, each at the kit cell's FO4 load."""
    recipe = RECIPES[cell]
    kit_name = kit.KIT_CELLS.get(cell)
    kit_cell = kit.read_cell(kit_name) if kit_name else None
    load = kit_cell.load if kit_cell else kit.read_cell(kit.KIT_CELLS["lugs_inv_1"]).load

    found = [strike.Target("lugs", netlist.read(netlist_path, cell), recipe.inputs, recipe.outputs,
                           netlist_path, load)]
    if kit_cell:
        path = os.path.join(unringed, f"{cell}.spice")
        found.append(strike.Target("unringed", netlist.read(path, cell), recipe.inputs, recipe.outputs, path, load))
        found.append(strike.Target("kit", netlist.read(netlist_path, kit_name), kit_cell.inputs, kit_cell.outputs,
                                   netlist_path, load))
    return found


# --------------------------------------------------------------
#  Figures
# --------------------------------------------------------------

def summary(nodes):
    """Least search, misses, masked node-states that never upset, and not-struck nodes of one netlist."""
    searches = {(node.name, state, sense): result
                for node in nodes for (state, sense), result in node.strikes.items()}
    misses = [(key, result.reason) for key, result in searches.items() if result.miss]
    masked = [(key, result.reason) for key, result in searches.items() if not result.found and not result.miss]
    return search.least(searches), misses, masked, [node for node in nodes if not node.strikes]


def record(target, nodes, measured):
    data = {"label": target.label, "cell": target.cell.name, "inputs": list(target.inputs),
            "load_ff": target.load * 1e15,
            "nodes": [{"name": node.name, "reason": node.reason,
                       "strikes": [{"state": strike.label(state), "sense": sense, **asdict(result)}
                                   for (state, sense), result in node.strikes.items()]}
                      for node in nodes]}
    if measured is not None:
        data["arcs"] = [asdict(arc) for arc in measured.arcs]
        data["leakage"] = {strike.label(state): value for state, value in measured.leakage.items()}
    return data


def energy_figures(measured):
    """Energy, leakage and delay lines of the LUGS cell against the kit cell, and of each netlist."""
    lines = []
    if "lugs" in measured and "kit" in measured:
        lugs, kit_result = measured["lugs"], measured["kit"]
        ratio, pin = energy.energy_ratio(lugs, kit_result)
        delay, _, _ = energy.delay_ratio(lugs, kit_result)
        lines += [f"energy_ratio = {ratio:.6g}", f"leakage_ratio = {energy.leakage_ratio(lugs, kit_result):.6g}",
                  f"delay_ratio = {delay:.6g}"]
    for label, result in measured.items():
        prefix = "" if label == "lugs" else f"{label}_"
        slowest = energy.slowest(result)
        lines += [f"{prefix}energy_cycle_fj = {slowest.cycle * 1e15:.6g}",
                  f"{prefix}leakage_pw = {result.mean_leakage * 1e12:.6g}",
                  f"{prefix}delay_ps = {slowest.slowest * 1e12:.6g}"]
    return lines


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def figures(results):
    """name = value lines, and the netlists whose searches found no charge at all."""
    lines, least, empty = [], {}, []
    for label, (_, nodes) in results.items():
        best, misses, masked, not_struck = summary(nodes)
        prefix = "" if label == "lugs" else f"{label}_"
        if best is not None:
            least[label] = best[1].charge
            lines.append(f"{prefix}qcrit_fc = {best[1].charge:.6g}")
        elif any(node.strikes for node in nodes):
            empty.append(label)
        lines.append(f"{prefix}qcrit_misses = {len(misses)}")
        lines.append(f"{prefix}qcrit_masked = {len(masked)}")
        if label == "lugs":
            lines.append(f"not_struck = {len(not_struck)}")
    if "kit" in results and "lugs" in least and "kit" in least:
        lines.insert(0, f"qcrit_ratio = {least['lugs'] / least['kit']:.6g}")
    return lines, empty


# --------------------------------------------------------------
#  Command of signoff's [[bench]] study_CELL
# --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.study")
    parser.add_argument("cell", choices=[name for name in RECIPES if RECIPES[name].nmos])
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--unringed", default=UNRINGED)
    parser.add_argument("--unringed-gds", default=UNRINGED_GDS)
    args = parser.parse_args(argv)
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError):
        print("study: runs as the command of signoff's [[bench]] study_CELL, which sets SIGNOFF_DIR, _VDD, "
              "_HEADER, _NETLIST and _CORNER", file=sys.stderr)
        return 2

    results, measured = {}, {}
    try:
        for target in targets(args.cell, netlist_path, args.unringed):
            nodes = strike.study(target, header, vdd, os.path.join(folder, target.label), args.workers)
            results[target.label] = (target, nodes)
            if target.inputs:
                measured[target.label] = energy.measure(target, header, vdd,
                                                        os.path.join(folder, target.label, "energy"), args.workers)
        lines, empty = figures(results)
        lines += energy_figures(measured)
        lifted = None
        if args.cell in kit.KIT_CELLS:
            lifted = well.well_lift(args.cell,
                                    {"lugs": os.path.join(GDS, f"{args.cell}.gds"),
                                     "unringed": os.path.join(args.unringed_gds, f"{args.cell}.gds"),
                                     "kit": well.KIT_GDS},
                                    {"lugs": netlist_path, "unringed": os.path.join(args.unringed, f"{args.cell}.spice"),
                                     "kit": netlist_path},
                                    header, vdd, os.path.join(folder, "well"), workers=args.workers)
            lines += [f"{name} = {value:.6g}" for name, value in lifted.figures.items() if value is not None]
    except (kit.KitError, netlist.NetlistError, strike.StrikeError, energy.EnergyError, well.WellError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    for label, (target, nodes) in results.items():
        _, misses, masked, _ = summary(nodes)
        for (name, state, sense), reason in misses + masked:
            print(f"miss {label} {target.cell.name} node {name} state {strike.label(state)} "
                  f"{sense}-strike: {reason}", file=sys.stderr)

    data = {"cell": args.cell, "corner": corner, "vdd": vdd, "commit": commit(),
            "command": f"signoff run signoff/lugs.toml, bench study_{args.cell.removeprefix('lugs_')}",
            "netlists": [record(target, nodes, measured.get(label)) for label, (target, nodes) in results.items()],
            "well_lift": lifted.figures if lifted else None}
    os.makedirs(os.path.join(RECORDS, corner), exist_ok=True)
    for path in (os.path.join(folder, "study.json"), os.path.join(RECORDS, corner, f"{args.cell}.json")):
        with open(path, "w") as handle:
            json.dump(data, handle, indent=1)

    if empty:
        print(f"study: no critical charge was found for {', '.join(empty)}, see the miss list", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
