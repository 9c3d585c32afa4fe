# ==============================================================
#  energy.py  Energy, delay and leakage bench of one cell netlist
# ==============================================================

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from lugs.char.bench import SLEW_SHARE
from lugs.char.corners import LEAKAGE_OPTIONS
from lugs.study import strike

# --------------------------------------------------------------
#  Input edges
# --------------------------------------------------------------
# The input slew is 20 % to 80 % of the swing, as in the Liberty,
# so the ramp is SLEW / SLEW_SHARE from 0 % to 100 %. Each half
# window settles the output and its supply current well within it.

SLEW       = 50e-12
START      = 100e-12
HALF       = 1e-9
STEP       = 1e-12
LARGEST    = 2e-12


class EnergyError(RuntimeError):
    pass


@dataclass
class Edge:
    """One output edge: delay from the input's 50 % point in s, supply energy and energy in J."""
    delay:  float
    supply: float
    energy: float


@dataclass
class Arc:
    pin:   str
    state: str
    rise:  Edge = None
    fall:  Edge = None

    @property
    def cycle(self):
        return self.rise.energy + self.fall.energy

    @property
    def slowest(self):
        return max(self.rise.delay, self.fall.delay)


@dataclass
class Result:
    arcs:    list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)

    @property
    def mean_leakage(self):
        return sum(self.leakage.values()) / len(self.leakage)


# --------------------------------------------------------------
#  Arcs
# --------------------------------------------------------------
# Each input's arc holds the other inputs at the first state, in
# counting order, in which the input alone switches the first
# output; the kit cell and the LUGS cell thus share their states.

def arcs_of(target, levels, vdd):
    output = target.outputs[0]
    found = []
    for index, pin in enumerate(target.inputs):
        for state in sorted(levels):
            if state[index] != "0":
                continue
            flipped = state[:index] + "1" + state[index + 1:]
            if (levels[state][output] > vdd / 2) != (levels[flipped][output] > vdd / 2):
                found.append(Arc(pin, state))
                break
        else:
            raise EnergyError(f"{target.label} {target.cell.name}: no state lets {pin} switch {output}")
    return found


def ramp(slew=SLEW):
    return slew / SLEW_SHARE


def arc_deck(target, header, vdd, arc, load=None):
    """Transient of one arc: the input rises at START and falls HALF later."""
    wire = strike.wires(target)
    load = target.load if load is None else load
    output = target.outputs[0]
    edge = ramp()
    second = START + HALF
    stop = second + HALF
    lines = strike.header_lines(header, vdd, f"energy {target.label} {target.cell.name} {arc.pin} state {arc.state}")
    lines += strike.circuit(strike.Target(target.label, target.cell, target.inputs, target.outputs,
                                          target.netlist, load), vdd, arc.state, wire)
    lines = [line for line in lines if not line.startswith(f"vin_{arc.pin} ")]
    wave = [0, 0, START, 0, START + edge, vdd, second, vdd, second + edge, 0]
    lines.append(f"vin_{arc.pin} {wire[arc.pin]} 0 pwl({' '.join(f'{value:.12g}' for value in wave)})")

    probe_in, probe_out, half = f"v({wire[arc.pin]})", f"v({wire[output]})", vdd / 2
    lines += [".control", f"stop after {strike.MOST_POINTS + 1}",
              f"tran {STEP:g} {stop:.12g} 0 {LARGEST:g}",
              f"let power = -{vdd:g} * i(vvdd)",
              f"meas tran first_supply integ power from={START:.12g} to={second:.12g}",
              f"meas tran second_supply integ power from={second:.12g} to={stop:.12g}",
              f"meas tran first_delay trig {probe_in} val={half:g} rise=1 targ {probe_out} val={half:g} cross=1",
              f"meas tran second_delay trig {probe_in} val={half:g} fall=1 targ {probe_out} val={half:g} cross=2",
              f"let first_start = {probe_out}[0]",
              "echo \"figure first_supply $&first_supply\"",
              "echo \"figure second_supply $&second_supply\"",
              "echo \"figure first_delay $&first_delay\"",
              "echo \"figure second_delay $&second_delay\"",
              "echo \"figure first_start $&first_start\"",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(target, header, vdd, states):
    wire = strike.wires(target)
    lines = [f"* leakage {target.label} {target.cell.name}", f".include \"{header}\"", LEAKAGE_OPTIONS]
    lines += strike.circuit(target, vdd, states[0], wire)
    lines.append(".control")
    for state in states:
        for pin, level in zip(target.inputs, state):
            lines.append(f"alter vin_{pin} dc = {vdd if level == '1' else 0}")
        lines += ["op", f"let leakage = -{vdd:g} * i(vvdd)", f"echo \"figure leakage_{strike.label(state)} $&leakage\"",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


FIGURE = re.compile(r"^figure\s+(\S+)\s+(\S+)\s*$")


def read_figures(output, names):
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise EnergyError(f"unreadable figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise EnergyError(f"figure {match.group(1)} is not finite")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"ngspice printed no {', '.join(missing)}")
    return found


# --------------------------------------------------------------
#  Measurement
# --------------------------------------------------------------
# The rising output's supply energy holds the load's C * VDD^2,
# which is taken off so that E_rise is what the cell itself spends.
# Leakage of the state after each edge is taken off both edges.

def edges(figures, target, vdd, load, leakage):
    first_high = figures["first_start"] > vdd / 2
    first = (figures["first_delay"], figures["first_supply"] - leakage[1] * HALF)
    second = (figures["second_delay"], figures["second_supply"] - leakage[0] * HALF)
    fall, rise = (first, second) if first_high else (second, first)
    for name, value in (("first_delay", first[0]), ("second_delay", second[0])):
        if not 0 < value < HALF:
            raise EnergyError(f"{target.label} {target.cell.name}: {name} {value:.4g} s is outside its half window")
    return (Edge(rise[0], rise[1], rise[1] - load * vdd * vdd), Edge(fall[0], fall[1], fall[1]))


def measure(target, header, vdd, folder, workers=1, load=None):
    """Arcs with both output edges, and the leakage of every state, of one netlist."""
    load = target.load if load is None else load
    states = strike.states_of(target)
    try:
        output = strike.run(os.path.join(folder, "levels"), "levels", strike.levels_deck(target, header, vdd, states))
        levels = strike.read_levels(output, target, states)
        output = strike.run(os.path.join(folder, "leakage"), "leakage", leakage_deck(target, header, vdd, states))
    except strike.StrikeError as error:
        raise EnergyError(str(error)) from None
    values = read_figures(output, [f"leakage_{strike.label(state)}" for state in states])
    result = Result(leakage={state: values[f"leakage_{strike.label(state)}"] for state in states})
    for state, value in result.leakage.items():
        if not value > 0:
            raise EnergyError(f"{target.label} {target.cell.name}: leakage of state {state} is {value:.4g} W")

    arcs = arcs_of(target, levels, vdd)

    def one(arc):
        flipped = arc.state[:target.inputs.index(arc.pin)] + "1" + arc.state[target.inputs.index(arc.pin) + 1:]
        try:
            text = strike.run(os.path.join(folder, f"arc_{arc.pin}"), "arc", arc_deck(target, header, vdd, arc, load))
        except strike.StrikeError as error:
            raise EnergyError(str(error)) from None
        figures = read_figures(text, ["first_supply", "second_supply", "first_delay", "second_delay", "first_start"])
        arc.rise, arc.fall = edges(figures, target, vdd, load, (result.leakage[arc.state], result.leakage[flipped]))
        return arc

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        result.arcs = list(pool.map(one, arcs))
    return result


# --------------------------------------------------------------
#  Ratios against the kit cell
# --------------------------------------------------------------

def paired(lugs, kit):
    """Arcs of the two cells by input position; their states must agree."""
    if len(lugs.arcs) != len(kit.arcs):
        raise EnergyError(f"{len(lugs.arcs)} arcs against {len(kit.arcs)} of the kit cell")
    for own, theirs in zip(lugs.arcs, kit.arcs):
        if own.state != theirs.state:
            raise EnergyError(f"arc {own.pin} in state {own.state} against kit arc {theirs.pin} in {theirs.state}")
    return list(zip(lugs.arcs, kit.arcs))


def slowest(result):
    return max(result.arcs, key=lambda arc: arc.slowest)


def delay_ratio(lugs, kit):
    """The greatest LUGS delay over the kit delay of the same arc and edge, with its arc and edge."""
    ratios = [(own.rise.delay / theirs.rise.delay, own.pin, "rise") for own, theirs in paired(lugs, kit)]
    ratios += [(own.fall.delay / theirs.fall.delay, own.pin, "fall") for own, theirs in paired(lugs, kit)]
    return max(ratios)


def energy_ratio(lugs, kit):
    """Energy per cycle of the LUGS cell's slowest arc over the kit cell's same arc."""
    pairs = dict((own.pin, (own, theirs)) for own, theirs in paired(lugs, kit))
    own, theirs = pairs[slowest(lugs).pin]
    return own.cycle / theirs.cycle, own.pin


def leakage_ratio(lugs, kit):
    return lugs.mean_leakage / kit.mean_leakage
