# ==============================================================
#  __main__.py  Icarus against ngspice on the SEC-DED block
# ==============================================================

import argparse
import os
import sys
import time

from lugs.gatesim import GatesimError, icarus, netlist, spice, vectors
from lugs.gatesim.compare import SHOWN, compare, function, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.gatesim")
    parser.add_argument("--netlist", default="build/block/secded.v")
    parser.add_argument("--models", default="build/verilog")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--vectors", default=vectors.PATH)
    parser.add_argument("--work", default="build/gatesim")
    parser.add_argument("--period", type=int, default=4000, help="vector period in ps")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once, one thread each")
    args = parser.parse_args(argv)
    if args.workers < 1:
        print("gatesim FAIL: at least one worker is needed")
        return 2
    if args.period <= spice.EDGE:
        print(f"gatesim FAIL: the period of {args.period} ps is not longer than the {spice.EDGE} ps input edge")
        return 2

    try:
        applied = vectors.read(args.vectors)
        mapped = netlist.read(args.netlist)
        outputs = mapped.outputs()

        started = time.monotonic()
        path = icarus.run(mapped, args.netlist, args.models, args.vectors, os.path.join(args.work, "icarus"),
                          args.period)
        gate = icarus.read_samples(path, outputs)
        print(f"icarus: {len(applied)} vectors in {time.monotonic() - started:.1f} s")

        # Icarus against the code itself
        wrong = function(outputs, applied, gate)
        if wrong:
            print("\n".join(wrong[:SHOWN]))
            raise GatesimError(f"{len(wrong)} Icarus samples differ from the code's definition")
        print(f"function: {len(applied)} vectors of Icarus agree with the code's definition")

        started = time.monotonic()
        analog = spice.run(mapped, args.netlists, applied, os.path.join(args.work, "ngspice"), args.period,
                           args.workers)
        runs = len(spice.shares(len(applied), args.workers))
        print(f"ngspice: {len(applied)} vectors of {args.period} ps, {len(mapped.instances)} cells, "
              f"{runs} {'run' if runs == 1 else 'runs'}, in {time.monotonic() - started:.0f} s")
    except GatesimError as error:
        print(f"gatesim FAIL: {error}")
        return 1

    result = compare(outputs, len(applied), gate, analog, spice.CORNER.vdd)
    for line in report(result, len(applied)):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
