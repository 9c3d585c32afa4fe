# ==============================================================
#  geometry.py  Ring and spacing checks of the built cells
# ==============================================================

import argparse
import os
import sys

from lugs import rings, spacing
from lugs.recipes import RECIPES
from lugs.rings import Verdict


def gds_path(folder, name):
    return os.path.join(folder, f"{name}.gds")


def run(folder, names, report):
    """Verdicts of every check, in report order."""
    verdicts = []
    if names:
        chosen = list(names)
    else:
        chosen = [name for name in RECIPES if os.path.isfile(gds_path(folder, name))]
        for name in RECIPES:
            if name not in chosen:
                verdicts.append(Verdict("geometry", name, True, "not built",
                                        f"no {gds_path(folder, name)}, not named, left out"))
        if not chosen:
            verdicts.append(Verdict("geometry", "all", False, f"{rings.RING_OPEN} {spacing.SPACING_FAIL}",
                                    f"no GDS of any cell in {folder}, nothing checked"))
            return verdicts

    # cells alone
    for name in chosen:
        path = gds_path(folder, name)
        verdicts.append(rings.check_cell(path, name))
        if name not in RECIPES:
            verdicts.append(Verdict("spacing", name, False, spacing.SPACING_FAIL,
                                    "spacing not checked, no recipe in lugs.recipes"))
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
    checks = [verdict for verdict in verdicts if verdict.check != "geometry" or not verdict.passed]
    if failed:
        summary = f"geometry FAIL, {len(failed)} of {len(checks)} checks failed"
    else:
        summary = f"geometry PASS, {len(checks)} checks"
    lines = [verdict.line() for verdict in verdicts] + [summary]

    text = "\n".join(lines) + "\n"
    sys.stdout.write(text)
    with open(args.report, "w") as handle:
        handle.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
