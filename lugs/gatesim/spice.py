# ==============================================================
#  spice.py  ngspice run of the mapped netlist on extracted cells
# ==============================================================

import bisect
import os
import re
from concurrent.futures import ThreadPoolExecutor

from lugs.char import bench
from lugs.char.corners import CORNERS, SEED, model_lines
from lugs.char.measure import MeasureError, read_wrdata
from lugs.gatesim import GatesimError
from lugs.gatesim.vectors import check_inputs, values

CORNER   = CORNERS["typ_1p20V_25C"]
SUPPLIES = ("VDD", "VSS")
WAVES    = "waves.txt"

# --------------------------------------------------------------
#  Stimulus and solver settings
# --------------------------------------------------------------
# Times are whole picoseconds. The step limit only bounds the quiet
# part of a period; within the switching the truncation error of the
# options sets far shorter steps. ngspice's interp option
# is not used: its output grid swung tens of volts beyond the rails
# where the solution itself was flat, so samples are interpolated
# here between the solver's own time points.

EDGE     = 50
LOAD     = 5e-15
STEP     = 100

# The comparison reads settled levels only, so the transient keeps
# ngspice's default truncation tolerance of 7 rather than the 0.15
# of the arcs decks, which costs twice the time. itl4 bounds the
# Newton iterations of a time point.
#
# The operating point goes straight to gmin stepping (noopiter). From
# the all-zero start the direct Newton attempt on the block ends on a
# singular matrix at the bare p4 node of a multiplexer, between two
# off PMOS, which bench.check_output fails although gmin stepping
# then solves the point. A singular matrix in gmin stepping or in the
# transient still fails the run.
OPTIONS  = f".option noinit noopiter klu method=gear reltol=1e-3 trtol=7 itl4=10 seed={SEED}"

# Sample levels as shares of VDD, and the reach beyond the rails
# that marks a waveform as unsound
HIGH     = 0.9
LOW      = 0.1
BEYOND   = 0.1

PICO     = 1e-12


# --------------------------------------------------------------
#  Node names
# --------------------------------------------------------------

class Names:
    """Legal, distinct spice names for Verilog nets and instances."""

    def __init__(self, reserved=()):
        self.taken = set(reserved)
        self.given = {}

    def __call__(self, name):
        if name not in self.given:
            base = re.sub(r"[^0-9a-z_]", "_", name.lower())
            legal = base
            suffix = 1
            while legal in self.taken:
                legal = f"{base}_{suffix}"
                suffix += 1
            self.taken.add(legal)
            self.given[name] = legal
        return self.given[name]


def subckt_ports(netlists, cell):
    path = os.path.join(netlists, f"{cell}.spice")
    try:
        return bench.ports(path, cell)
    except MeasureError as error:
        raise GatesimError(str(error)) from None


# --------------------------------------------------------------
#  Deck
# --------------------------------------------------------------

def wave(levels, period, vdd):
    """Straight-ramp PWL points of one input, one level a vector."""
    points = [(0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * period
            points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    pairs = [f"{time * PICO:.6g} {vdd if level else 0}" for time, level in points]
    return "\n+ ".join(" ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6))


def deck(netlist, netlists, sequence, period):
    """Deck that applies the vectors of sequence, one a period, after one period at rest."""
    check_inputs(netlist)
    if period <= EDGE:
        raise GatesimError(f"period {period} ps is not longer than the {EDGE} ps edge")
    vdd = CORNER.vdd
    nodes = Names(("0", "gnd", "vdd", "vss"))
    instances = Names()
    stop = (len(sequence) + 1) * period

    # An instance whose every pin is on an input bit cannot move any
    # other node, because ideal sources hold those bits. The block's
    # port diodes are such, and they are left out because the kit's
    # dantenna model holds ngspice's time step near 25 fs.
    held = {bit for port in netlist.inputs() for bit in port.bits}
    kept = [instance for instance in netlist.instances if not set(instance.pins.values()) <= held]
    cells = sorted({instance.cell for instance in kept})

    first, last = sequence[0].index, sequence[-1].index
    lines = [f"* {netlist.module} vectors {first} to {last} at {CORNER.name}", *model_lines(CORNER), OPTIONS,
             f".temp {CORNER.temp}", ""]
    for cell in cells:
        lines.append(f".include \"{os.path.abspath(os.path.join(netlists, f'{cell}.spice'))}\"")
    lines += ["", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", ""]

    # Inputs, least significant bit first
    for port in netlist.inputs():
        for bit, name in enumerate(reversed(port.bits)):
            node = nodes(name)
            levels = [0] + [values(vector)[port.name] >> bit & 1 for vector in sequence]
            lines.append(f"vin_{node} {node} 0 pwl({wave(levels, period, vdd)})")
    lines.append("")

    # Cells in the order of the subcircuit ports
    order = {cell: subckt_ports(netlists, cell) for cell in cells}
    for instance in kept:
        ports = order[instance.cell]
        unknown = sorted(set(instance.pins) - set(ports))
        if unknown:
            raise GatesimError(f"instance {instance.name} connects {', '.join(unknown)}, "
                               f"which {instance.cell} does not have")
        name = instances(instance.name)
        connected = []
        for port in ports:
            if port in SUPPLIES:
                connected.append(port.lower())
            elif port in instance.pins:
                connected.append(nodes(instance.pins[port]))
            else:
                connected.append(nodes(f"open {instance.name} {port}"))
        lines.append(f"x{name} {' '.join(connected)} {instance.cell}")
    lines.append("")

    # Loads and the transient
    bits = [bit for port in netlist.outputs() for bit in port.bits]
    lines += [f"cload_{nodes(bit)} {nodes(bit)} 0 {LOAD:.6g}" for bit in bits]
    saved = " ".join(f"v({nodes(bit)})" for bit in bits)
    lines += ["", ".control", "set wr_singlescale",
              f"tran {STEP * PICO:.6g} {stop * PICO:.6g} 0 {STEP * PICO:.6g}",
              f"wrdata {WAVES} {saved}",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------
#  Runs
# --------------------------------------------------------------
# Each worker takes a contiguous share of the vectors in its own
# folder. Every run starts one period at rest with all inputs low.
# The operating point at another input word began with a singular
# matrix on a PSP noise node, which bench.check_output fails.

def shares(count, workers):
    size = -(-count // workers)
    return [range(start, min(start + size, count)) for start in range(0, count, size)]


def run_share(netlist, netlists, vectors, folder, period, share):
    sequence = vectors[share.start:share.stop]
    try:
        bench.run(folder, deck(netlist, netlists, sequence, period))
    except MeasureError as error:
        raise GatesimError(str(error)) from None
    return read_samples(os.path.join(folder, WAVES), netlist.outputs(), [vector.index for vector in sequence],
                        period)


def run(netlist, netlists, vectors, folder, period, workers):
    """Output voltages by vector and bit, from one ngspice run a worker."""
    parts = shares(len(vectors), workers)
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(run_share, netlist, netlists, vectors, os.path.join(folder, f"share_{number}"),
                               period, share)
                   for number, share in enumerate(parts)]
        results = [future.result() for future in futures]
    samples = {}
    for result in results:
        samples.update(result)
    return samples


# --------------------------------------------------------------
#  Waveform file
# --------------------------------------------------------------

def read_samples(path, outputs, indices, period):
    """Output voltages at the end of each vector's period; indices name the vectors in run order."""
    bits = [bit for port in outputs for bit in port.bits]
    try:
        time, columns = read_wrdata(path, bits)
    except MeasureError as error:
        raise GatesimError(str(error)) from None
    samples = {}
    for position, index in enumerate(indices):
        at = (position + 2) * period * PICO
        after = bisect.bisect_left(time, at * (1 - 1e-9))
        if after == len(time):
            break
        before = max(after - 1, 0)
        fraction = (at - time[before]) / (time[after] - time[before]) if after > before else 0.0
        fraction = min(max(fraction, 0.0), 1.0)
        samples[index] = {bit: columns[bit][before] + fraction * (columns[bit][after] - columns[bit][before])
                          for bit in bits}
    return samples


def level(volts, vdd):
    """0 or 1 past its threshold, else between the thresholds or beyond the rails."""
    if not -BEYOND * vdd <= volts <= (1 + BEYOND) * vdd:
        return "beyond"
    if volts > HIGH * vdd:
        return "1"
    if volts < LOW * vdd:
        return "0"
    return "between"
