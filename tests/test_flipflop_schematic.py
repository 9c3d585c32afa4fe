# ==============================================================
#  test_flipflop_schematic.py  lugs_dfrbp_1 CDL simulated as written
# ==============================================================

import os
import re

import pytest

from lugs.char import bench
from lugs.char.corners import CI_CORNERS, CORNERS, model_lines, transient_options

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CDL  = os.path.join(ROOT, "cells", "lugs_dfrbp_1.cdl")

PERIOD = 4e-9
EDGE   = 50e-12

# Each step sets D and RESET_B half a period before the rising CLK
# edge and reads Q and Q_N just before the next step's inputs move,
# since a reset of the next step acts at once.
#                    D  RESET_B  Q  Q_N
STEPS = [           (1, 0,       0, 1),
                    (1, 1,       1, 0),
                    (0, 1,       0, 1),
                    (0, 1,       0, 1),
                    (1, 1,       1, 0),
                    (1, 1,       1, 0),
                    (0, 0,       0, 1),
                    (1, 1,       1, 0)]


# --------------------------------------------------------------
#  Netlist
# --------------------------------------------------------------

DEVICE = re.compile(r"^M(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(vpw|vnw)\s+(sg13_lv_nmos|sg13_lv_pmos)\s+(.*)$")


def spice_subcircuit(text):
    """The CDL with each MOSFET as a kit subcircuit instance and the wells on their rails."""
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, well, model, rest = match.groups()
            body = "VSS" if well == "vpw" else "VDD"
            rest = re.sub(r"\s*ng=\S+", "", rest)
            lines.append(f"XM{name} {drain} {gate} {source} {body} {model} {rest}")
        elif line.startswith("RT"):
            continue
        elif line.startswith("*") or not line.strip():
            continue
        else:
            lines.append(line)
    return "\n".join(lines)


def pwl(values, vdd, offset):
    points = ["0", f"{values[0] * vdd:g}"]
    for index, (before, after) in enumerate(zip(values, values[1:]), start=1):
        if before != after:
            at = offset + index * PERIOD
            points += [f"{at:.12g}", f"{before * vdd:g}", f"{at + EDGE:.12g}", f"{after * vdd:g}"]
    return " ".join(points)


def deck(corner, steps, clock_first=None):
    vdd = CORNERS[corner].vdd
    with open(CDL) as handle:
        cell = spice_subcircuit(handle.read())
    data = [step[0] for step in steps]
    reset = [step[1] for step in steps]
    stop = (len(steps) + 1) * PERIOD
    lines = [f"* lugs_dfrbp_1 schematic at {corner}", *model_lines(CORNERS[corner]),
             transient_options(vdd), f".temp {CORNERS[corner].temp:g}", cell,
             f"vvdd VDD 0 {vdd:g}", "vvss VSS 0 0",
             f"vclk CLK 0 pulse(0 {vdd:g} {PERIOD:.12g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:.12g} {PERIOD:.12g})",
             f"vd D 0 pwl({pwl(data, vdd, PERIOD / 2)})",
             f"vr RESET_B 0 pwl({pwl(reset, vdd, PERIOD / 2)})",
             "xcell CLK D RESET_B Q Q_N VDD VSS lugs_dfrbp_1",
             "cq Q 0 5f", "cqn Q_N 0 5f",
             ".control", f"tran 2p {stop:.12g}"]
    for index in range(len(steps)):
        at = (index + 1.5) * PERIOD - 2 * EDGE
        lines += [f"meas tran q{index} find v(Q) at={at:.12g}", f"meas tran qn{index} find v(Q_N) at={at:.12g}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def sampled(corner, steps, folder):
    output = bench.run(str(folder), deck(corner, steps))
    names = [f"{kind}{index}" for index in range(len(steps)) for kind in ("q", "qn")]
    figures = dict(zip(names, bench.read_figures(output, names)))
    vdd = CORNERS[corner].vdd
    levels = []
    for index in range(len(steps)):
        q, qn = figures[f"q{index}"], figures[f"qn{index}"]
        for value in (q, qn):
            assert value < 0.1 * vdd or value > 0.9 * vdd, f"step {index}: output at {value:.3f} V"
        levels.append((int(q > vdd / 2), int(qn > vdd / 2)))
    return levels


# --------------------------------------------------------------
#  Tests
# --------------------------------------------------------------

@pytest.mark.parametrize("corner", CI_CORNERS)
def test_the_flipflop_takes_d_on_the_rising_edge_and_clears_on_reset(tmp_path, corner):
    assert sampled(corner, STEPS, tmp_path) == [(q, qn) for _, _, q, qn in STEPS]


def test_every_storage_node_pair_has_its_two_rcc_dummies():
    with open(CDL) as handle:
        devices = [line.split() for line in handle if line.startswith("MD")]
    pairs = sorted((frozenset((words[1], words[3])), words[2], words[5]) for words in devices)
    assert pairs == sorted([(frozenset(("m", "mb")), "VSS", "sg13_lv_nmos"), (frozenset(("m", "mb")), "VDD", "sg13_lv_pmos"),
                            (frozenset(("s", "sb")), "VSS", "sg13_lv_nmos"), (frozenset(("s", "sb")), "VDD", "sg13_lv_pmos")])


def test_a_netlist_line_that_is_not_a_device_is_kept():
    assert spice_subcircuit(".SUBCKT x A VDD VSS\nMN0 A A VSS vpw sg13_lv_nmos w=1u l=0.13u ng=1\n.ENDS") == \
        ".SUBCKT x A VDD VSS\nXMN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS"
