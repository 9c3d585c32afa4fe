# ==============================================================
#  geometry.py  Ring and spacing checks of the built cells
# ==============================================================

import argparse
import os
import sys

from lugs import rings, spacing
from lugs.recipes import RECIPES
from lugs.rings import NOT_CHECKED, Verdict


def gds_path(folder, name):
    return os.path.join(folder, f"{name}.gds")


def run(folder, names, report):
    """Verdicts of every check, in report order."""
    verdicts = []

    # cells alone; every drawn cell unless cells are named
    chosen = list(names) if names else list(RECIPES)
    for name in chosen:
        path = gds_path(folder, name)
        if not os.path.isfile(path):
            verdicts.append(Verdict("geometry", name, False, NOT_CHECKED,
                                    f"no GDS at {path}, ring and spacing not checked"))
            continue
        verdicts.append(rings.check_cell(path, name))
        if name not in RECIPES:
            verdicts.append(rings.unchecked("spacing", name, "no recipe in lugs.recipes"))
            continue
        verdicts.extend(spacing.check_cell(path, name, RECIPES[name].nodes))

    # abutted rows of the cells that exist
    built = [name for name in chosen if os.path.isfile(gds_path(folder, name))]
    rows_gds = os.path.join(os.path.dirname(report) or ".", "geometry_rows.gds")
    verdicts.append(rings.check_rows([gds_path(folder, name) for name in built], built, rows_gds))
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.geometry")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every built cell)")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--report", default="build/reports/geometry.txt")
    args = parser.parse_args(argv)

    os.makedirs(os.path.dirname(args.report) or ".", exist_ok=True)
    verdicts = run(args.gds, args.cells, args.report)
    failed = [verdict for verdict in verdicts if not verdict.passed]
    if failed:
        summary = f"geometry FAIL, {len(failed)} of {len(verdicts)} checks failed"
    else:
        summary = f"geometry PASS, {len(verdicts)} checks"
    lines = [verdict.line() for verdict in verdicts] + [summary]

    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    with open(args.report, "w") as handle:
        handle.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
