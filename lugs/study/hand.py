# ==============================================================
#  hand.py  Hand checks of the study benches
# ==============================================================

import argparse
import os
import sys

from lugs.study import netlist, strike

# --------------------------------------------------------------
#  Bare capacitor
# --------------------------------------------------------------
# A node with no restoring device loses Q / C per unit charge, so
# the strike bench must find C * VDD / 2 (architecture 6.1). A
# 1 TOhm resistor sets its starting level for the operating point;
# it returns at most 1.2 pA, under 1e-6 of the strike's current.

CAPACITANCE = 10e-15
HOLD        = 1e12


def bare_node():
    text = "\n".join([".subckt bare_node node VDD VSS", f"rhold node VDD {HOLD:g}", ".ends bare_node"])
    return netlist.Cell("bare_node", ["node", "VDD", "VSS"], text, diffusion={"node": {"n"}})


def capacitor_ratio(header, vdd, folder, capacitance=CAPACITANCE):
    """Critical charge of the bare node over C * VDD / 2, or the miss reason."""
    target = strike.Target("hand", bare_node(), (), ("node",), "", capacitance)
    nodes = strike.study(target, header, vdd, folder, workers=1)
    result = nodes[0].strikes[("", "n")]
    if not result.found:
        return None, result.reason
    return result.charge * 1e-15 / (capacitance * vdd / 2), ""


# --------------------------------------------------------------
#  Command of signoff's [[bench]] hand
# --------------------------------------------------------------

def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m lugs.study.hand").parse_args(argv)
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
    except (KeyError, ValueError):
        print("hand: runs as the command of signoff's [[bench]] hand, which sets SIGNOFF_DIR, _VDD and _HEADER",
              file=sys.stderr)
        return 2
    try:
        ratio, reason = capacitor_ratio(header, vdd, os.path.join(folder, "capacitor"))
    except strike.StrikeError as error:
        print(f"hand: {error}", file=sys.stderr)
        return 1
    if ratio is None:
        print(f"hand: the bare capacitor search is a miss, {reason}", file=sys.stderr)
        return 1
    print(f"qcrit_cap_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
