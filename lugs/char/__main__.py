# ==============================================================
#  __main__.py  Characterises LUGS cells into Liberty per corner
# ==============================================================

import argparse
import os
import sys
import time

from lugs.char.cell import characterise
from lugs.char.corners import CI_CORNERS, CORNERS
from lugs.char.liberty import library
from lugs.char.measure import MeasureError
from lugs.char.sequential import characterise_flop
from lugs.recipes import RECIPES

# Every drawn cell, in the order of the recipes
CELLS     = list(RECIPES)

# The netlists that signoff extract writes, and no other
EXTRACTED = "build/extracted"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.char")
    parser.add_argument("cells", nargs="*", help="cells (default: all drawn cells)")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: the CI corners")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="default: nproc")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)

    names = args.cells or CELLS
    unknown = [name for name in names if name not in RECIPES]
    if unknown:
        print(f"char: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    if args.workers < 1:
        print("char: at least one worker is needed", file=sys.stderr)
        return 2

    # stale Liberty of every asked corner goes first
    corners = [CORNERS[name] for name in args.corner or CI_CORNERS]
    targets = {corner.name: os.path.join(args.out, f"lugs_{corner.name}.lib") for corner in corners}
    for path in targets.values():
        if os.path.exists(path):
            os.remove(path)

    netlists = {name: os.path.join(EXTRACTED, f"{name}.spice") for name in names}
    missing = [path for path in netlists.values() if not os.path.isfile(path)]
    if missing:
        print(f"char: no extracted netlist {', '.join(missing)}; run signoff extract first", file=sys.stderr)
        return 2

    # A storage cell's recipe carries its flip-flop description.
    flops = {name: getattr(RECIPES[name], "flop", None) for name in names}

    os.makedirs(args.out, exist_ok=True)
    for corner in corners:
        started = time.monotonic()
        folder = os.path.join(args.work, corner.name)
        try:
            results = characterise([name for name in names if not flops[name]], corner, netlists, folder,
                                   args.workers)
            for name in (name for name in names if flops[name]):
                results[name] = characterise_flop(name, flops[name], corner, netlists[name],
                                                  os.path.join(folder, name), args.workers)
        except MeasureError as error:
            print(f"char: {corner.name}: {error}", file=sys.stderr)
            return 1
        with open(targets[corner.name], "w") as handle:
            handle.write(library(f"lugs_{corner.name}", corner, [results[name] for name in names]))
        print(f"char: wrote {targets[corner.name]} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
