# ==============================================================
#  sequential.py  Tables, constraints and power of a flip-flop
# ==============================================================

import os
from dataclasses import dataclass, field
from multiprocessing import Pool

from lugs.char import bench, search
from lugs.char.bench import Job, Point
from lugs.char.cell import CAP_SLEW, FANOUTS, QUIET, SLEWS, Edge, window
from lugs.char.corners import LEAKAGE_OPTIONS, transient_options
from lugs.char.measure import MeasureError, charge, crossing, read_wrdata, settled, slowest, transition, value_at
from lugs.char.search import QUICK, SCALE, SETTLE, Race, Search, worst

# --------------------------------------------------------------
#  Index values
# --------------------------------------------------------------
# Constraint tables are 4 x 4, on every other slew of the delay
# tables. Constraints are searched at the lightest load of the
# delay tables, where signoff simulates them.

CONSTRAINT_SLEWS = SLEWS[0::2]
LEAKAGE_QUIET    = 1e-9

# The bracket of a race reaches GAP_FIXED plus two of its longest
# edges either side of zero, and that of a pulse as far above it.
GAP_FIXED        = 0.4e-9

COLUMNS = ["in", "q", "q_n", "ivdd", "iin"]


@dataclass
class FlopResult:
    name:        str
    flop:        object
    area:        float = 0.0
    capacitance: dict = field(default_factory=dict)
    loads:       tuple = ()
    tables:      dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    pulses:      dict = field(default_factory=dict)
    clock_power: dict = field(default_factory=dict)
    leakage:     list = field(default_factory=list)
    states:      list = field(default_factory=list)


# --------------------------------------------------------------
#  Edge sequences
# --------------------------------------------------------------
# A sequence is a start state and a list of steps. Each step moves
# one pin at its own slew and is given its own settling window.

@dataclass
class Step:
    pin:    str
    rising: bool
    slew:   float
    window: float


def sequence_times(steps, lead):
    """50 % time of each step; each follows the window of the step before."""
    times, at = [], lead
    for step in steps:
        ramp = step.slew / bench.SLEW_SHARE
        at += ramp / 2
        times.append(at)
        at += ramp / 2 + step.window
    return times, at


def sequence_deck(job, flop, levels, runs, load_names, probe):
    """One transient per run, each (steps, load), written to point_INDEX.txt with probe's pin as in."""
    vdd = job.corner.vdd
    lines = bench.header(job, f"{job.cell} {probe} sequence at {job.corner.name}", transient_options(vdd))
    for pin in flop.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if levels[pin] else 0}")
    for output in load_names:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 1f")
    lines += [".control", "set wr_singlescale", f"stop after {bench.MOST_POINTS + 1}"]
    for index, (steps, load, lead) in enumerate(runs):
        times, stop = sequence_times(steps, lead)
        stop += bench.TAIL
        for pin in flop.inputs:
            points = [f"0 {vdd if levels[pin] else 0:.6g}"]
            for step, time in zip(steps, times):
                if step.pin != pin:
                    continue
                ramp = step.slew / bench.SLEW_SHARE
                old, new = (0.0, vdd) if step.rising else (vdd, 0.0)
                points += [f"{time - ramp / 2:.12g} {old:.6g}", f"{time + ramp / 2:.12g} {new:.6g}"]
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {' '.join(points)} ]")
        for output in load_names:
            lines.append(f"alter cload_{output.lower()} = {load:.6g}")
        longest = max([step.window for step in steps] + [lead])
        largest = max(bench.LEAST_STEP, min(bench.LARGEST_STEP, longest / 100))
        if stop / largest > bench.MOST_STEPS:
            raise MeasureError(f"{stop / largest:.0f} time steps exceed the limit of {bench.MOST_STEPS}")
        saved = " ".join([f"v({probe.lower()})", *(f"v({output.lower()})" for output in flop.outputs),
                          "i(vvdd)", f"i(v{probe.lower()})"])
        lines += [f"tran {largest:.4g} {stop:.12g} 0 {largest:.4g}", f"wrdata point_{index}.txt {saved}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def start_steps(flop, corner, start, bit):
    """Quick steps from power-up with clear low to the state start with stored bit."""
    settle = SETTLE * SCALE[corner.process]
    return [Step(pin, rising, QUICK, settle) for pin, rising in search.preamble(flop, start, bit)]


def edge_figures(time, waves, vdd, start, stop, output, rising, ramp):
    """Delay and slew of one output edge that follows the probe edge, whose 50 % point is at start."""
    if not settled([value for t, value in zip(time, waves[output]) if t <= stop], vdd, rising):
        raise MeasureError(f"{output} has not settled by {stop:.4g} s")
    t_out = crossing(time, waves[output], vdd / 2, rising, start - ramp / 2, stop)
    slew = transition(time, waves[output], vdd, rising, start - ramp / 2, stop)
    return t_out - start, slew


def supply_energy(time, waves, vdd, begin, end, quiet):
    """Energy from VDD between begin and end, less the leakage read just before end."""
    leak = -value_at(time, waves["ivdd"], end - quiet) * vdd
    return -charge(time, waves["ivdd"], begin, end) * vdd - leak * (end - begin)


# --------------------------------------------------------------
#  Clock and clear arcs
# --------------------------------------------------------------

def clock_run(flop, corner, slew, load):
    """Q rises on one clock edge and falls on the next; the steps of both output edges."""
    settle = SETTLE * SCALE[corner.process]
    wide = window(corner, slew, load)
    start = {flop.clock: False, flop.data: True, flop.clear: True}
    steps = start_steps(flop, corner, start, False)
    steps += [Step(flop.clock, True, slew, wide), Step(flop.clock, False, slew, settle),
              Step(flop.data, False, QUICK, settle), Step(flop.clock, True, slew, wide),
              Step(flop.clock, False, slew, settle)]
    return search.power_up(flop, start, False), steps, {len(steps) - 5: True, len(steps) - 2: False}


def clear_run(flop, corner, side, slew, load):
    """Q falls as clear falls, from side inputs with the bit 1 stored."""
    wide = window(corner, slew, load)
    start = {**side, flop.clear: True}
    steps = start_steps(flop, corner, start, True)
    steps += [Step(flop.clear, False, slew, wide)]
    return search.power_up(flop, start, True), steps, {len(steps) - 1: False}


def arc_job(arguments):
    """Delay, slew and energy of each output at each grid point for one sequence kind."""
    job, flop, kind, side, points = arguments
    corner, vdd = job.corner, job.corner.vdd
    runs, marks = [], []
    for point in points:
        levels, steps, edges = (clock_run(flop, corner, point.slew, point.load) if kind == "clock"
                                else clear_run(flop, corner, side, point.slew, point.load))
        runs.append((steps, point.load, SETTLE * SCALE[corner.process] / 2))
        marks.append(edges)
    probe = flop.clock if kind == "clock" else flop.clear
    try:
        bench.run(job.folder, sequence_deck(job, flop, levels, runs, flop.outputs, probe))
    except MeasureError as error:
        raise MeasureError(f"{job.cell} {kind} arcs at {corner.name}: {error}") from None
    found = []
    for index, (point, (steps, load, lead), edges) in enumerate(zip(points, runs, marks)):
        path = os.path.join(job.folder, f"point_{index}.txt")
        try:
            time, waves = read_wrdata(path, COLUMNS)
            times, stop = sequence_times(steps, lead)
            if time[-1] < stop * (1 - 1e-9):
                raise MeasureError(f"waveform {path} ends at {time[-1]:.4g} s, before {stop:.4g} s")
            figures = {}
            for at, q_rises in edges.items():
                step, ramp = steps[at], steps[at].slew / bench.SLEW_SHARE
                begin, end = times[at] - ramp / 2, times[at] + ramp / 2 + step.window
                energy = supply_energy(time, waves, vdd, begin, end, QUIET * step.window)
                energy -= load * vdd * vdd
                for output, rising in ((flop.q, q_rises), (flop.q_n, not q_rises)):
                    delay, slew = edge_figures(time, waves, vdd, times[at], end, output.lower(), rising, ramp)
                    figures[(output, "rise" if rising else "fall")] = Edge(delay, slew, energy / 2, 0.0)
            found.append(figures)
        except MeasureError as error:
            raise MeasureError(f"{job.cell} {kind} arcs at {corner.name}, slew {point.slew:.3g} s and load "
                               f"{point.load:.3g} F: {error}") from None
    return found


def clock_power_job(arguments):
    """Energy and charge of clock edges that leave Q unchanged, with Q low and with Q high."""
    job, flop, slews = arguments
    corner, vdd = job.corner, job.corner.vdd
    settle = SETTLE * SCALE[corner.process]
    runs = []
    for slew in slews:
        wide = window(corner, slew, 0.0)
        start = {flop.clock: False, flop.data: True, flop.clear: True}
        steps = start_steps(flop, corner, start, True)
        steps += [Step(flop.clock, True, slew, wide), Step(flop.clock, False, slew, wide),
                  Step(flop.data, False, QUICK, settle), Step(flop.clock, True, QUICK, settle),
                  Step(flop.clock, False, QUICK, settle), Step(flop.clock, True, slew, wide),
                  Step(flop.clock, False, slew, wide)]
        runs.append((steps, 0.0, settle / 2))
    levels = search.power_up(flop, {flop.clock: False, flop.data: True, flop.clear: True}, True)
    try:
        bench.run(job.folder, sequence_deck(job, flop, levels, runs, flop.outputs, flop.clock))
    except MeasureError as error:
        raise MeasureError(f"{job.cell} clock power at {corner.name}: {error}") from None
    found = []
    for index, (steps, _, lead) in enumerate(runs):
        path = os.path.join(job.folder, f"point_{index}.txt")
        time, waves = read_wrdata(path, COLUMNS)
        times, _ = sequence_times(steps, lead)
        figures = {}
        count = len(steps)
        for at, bit in ((count - 7, True), (count - 6, True), (count - 2, False), (count - 1, False)):
            step, ramp = steps[at], steps[at].slew / bench.SLEW_SHARE
            begin, end = times[at] - ramp / 2, times[at] + ramp / 2 + step.window
            for output, level in ((flop.q, bit), (flop.q_n, not bit)):
                inside = [value for t, value in zip(time, waves[output.lower()]) if begin <= t <= end]
                if not inside or any(abs(value - (vdd if level else 0.0)) > search.GLITCH_SHARE * vdd
                                     for value in inside):
                    raise MeasureError(f"{job.cell} clock power at {corner.name}: {output} moved on a clock edge "
                                       f"that should leave it at {int(level)}")
            energy = supply_energy(time, waves, vdd, begin, end, QUIET * step.window)
            gate = abs(charge(time, waves["iin"], begin, end))
            figures[(bit, "rise" if step.rising else "fall")] = (energy, gate / vdd)
        found.append(figures)
    return found


# --------------------------------------------------------------
#  Input capacitance and leakage
# --------------------------------------------------------------

def input_charge_job(arguments):
    """Rise and fall capacitance of a data or clear pin, whose edges leave both outputs standing."""
    job, flop, pin = arguments
    corner, vdd = job.corner, job.corner.vdd
    wide = window(corner, CAP_SLEW, 0.0)
    if pin == flop.clear:
        start = {flop.clock: False, flop.data: False, flop.clear: False}
        steps = [Step(pin, True, CAP_SLEW, wide), Step(pin, False, CAP_SLEW, wide)]
    else:
        start = {flop.clock: False, flop.data: False, flop.clear: True}
        steps = start_steps(flop, corner, start, False)
        steps += [Step(pin, True, CAP_SLEW, wide), Step(pin, False, CAP_SLEW, wide)]
    levels = search.power_up(flop, start, False)
    lead = SETTLE * SCALE[corner.process] / 2
    try:
        bench.run(job.folder, sequence_deck(job, flop, levels, [(steps, 1e-15, lead)], flop.outputs, pin))
        time, waves = read_wrdata(os.path.join(job.folder, "point_0.txt"), COLUMNS)
    except MeasureError as error:
        raise MeasureError(f"{job.cell} {pin} capacitance at {corner.name}: {error}") from None
    times, _ = sequence_times(steps, lead)
    found = {}
    for at in (len(steps) - 2, len(steps) - 1):
        step, ramp = steps[at], CAP_SLEW / bench.SLEW_SHARE
        found["rise" if step.rising else "fall"] = abs(charge(time, waves["iin"], times[at] - ramp / 2,
                                                              times[at] + ramp / 2 + step.window)) / vdd
    return found["rise"], found["fall"]


def leakage_job(arguments):
    """Supply leakage of one state, at an operating point held near the end of a transient into it."""
    job, flop, (start, bit) = arguments
    corner, vdd = job.corner, job.corner.vdd
    steps = start_steps(flop, corner, start, bit)
    levels = search.power_up(flop, start, bit)
    label = flop.when(start, bit)
    settle, point = os.path.join(job.folder, "settle"), os.path.join(job.folder, "op")

    # The transient's own current is no measure: its abstol is near the leakage.
    try:
        deck = sequence_deck(Job(job.cell, corner, job.netlist, settle), flop, levels,
                             [(steps, 0.0, LEAKAGE_QUIET)], flop.outputs, flop.clock)
        bench.run(settle, deck.replace("destroy all\n", "wrnodev state.nodes\ndestroy all\n"))
        with open(os.path.join(settle, "state.nodes")) as handle:
            nodes = [line.replace(".ic ", ".nodeset ", 1) for line in handle.read().splitlines()
                     if line.startswith(".ic ")]
        if not nodes:
            raise MeasureError("ngspice wrote no node voltages at the end of the transient")
        lines = bench.header(Job(job.cell, corner, job.netlist, point), f"{job.cell} leakage at {corner.name}",
                             LEAKAGE_OPTIONS)
        lines += [f"v{pin.lower()} {pin.lower()} 0 {vdd if start[pin] else 0}" for pin in flop.inputs]
        names = ["leakage_current", *(f"level_{output.lower()}" for output in flop.outputs)]
        lines += nodes + [".control", "op", "let leakage_current = -i(vvdd)",
                          *(f"let level_{output.lower()} = v({output.lower()})" for output in flop.outputs),
                          *(f"print {name}" for name in names), "quit", ".endc", ".end", ""]
        current, *outputs = bench.read_figures(bench.run(point, "\n".join(lines)), names)
    except (OSError, MeasureError) as error:
        raise MeasureError(f"{job.cell} leakage at {corner.name}, {label}: {error}") from None
    for output, level, value in zip(flop.outputs, (bit, not bit), outputs):
        if abs(value - (vdd if level else 0.0)) > search.END_SHARE * vdd:
            raise MeasureError(f"{job.cell} leakage at {corner.name}, {label}: the operating point lost the "
                               f"state, {output} at {value:.4g} V")
    if not current > 0:
        raise MeasureError(f"{job.cell} leakage at {corner.name}, {label}: {current * vdd:.4g} W, not above zero")
    return current * vdd


# --------------------------------------------------------------
#  Races
# --------------------------------------------------------------
# Each race starts from a state whose outputs the late event would
# change; the cause is the event whose edge the outputs follow.

def races(flop):
    clock, data, clear = flop.clock, flop.data, flop.clear
    found = {}
    for rising in (True, False):
        start = {clock: False, data: not rising, clear: True}
        found[("setup", rising)] = [Race("setup", data, clock, (data, rising), (clock, True), start,
                                         not rising, rising, cause=1)]
        found[("hold", rising)] = [Race("hold", data, clock, (clock, True), (data, rising), start,
                                        rising, not rising, cause=0)]
    start = {clock: False, data: True, clear: False}
    found[("recovery", True)] = [Race("recovery", clear, clock, (clear, True), (clock, True), start, False, True,
                                      cause=1)]
    found[("removal", True)] = [Race("removal", clear, clock, (clock, True), (clear, True), start, False, False)]
    return found


def pulse_races(flop):
    clock, data, clear = flop.clock, flop.data, flop.clear
    found = {}
    found[(clock, True)] = [Race("pulse", clock, clock, (clock, True), (clock, False),
                                 {clock: False, data: not bit, clear: True}, bit, not bit, cause=0)
                            for bit in (False, True)]
    found[(clock, False)] = [Race("pulse", clock, clock, (clock, False), (clock, True),
                                  {clock: True, data: not bit, clear: True}, bit, not bit, cause=1)
                             for bit in (False, True)]
    found[(clear, False)] = [Race("pulse", clear, clear, (clear, False), (clear, True),
                                  {clock: level, data: value, clear: True}, True, False, cause=0)
                             for level in (False, True) for value in (False, True)]
    return found


def race_label(flop, race):
    return flop.when(race.start, race.bit)


def run_searches(name, flop, corner, netlist, folder, load, workers):
    """Constraint tables (4 x 4) and pulse widths (4), each entry the worst of its start states."""
    scale = SCALE[corner.process]
    jobs = []
    for (kind, rising), found in races(flop).items():
        for row, constrained in enumerate(CONSTRAINT_SLEWS):
            for column, related in enumerate(CONSTRAINT_SLEWS):
                reach = GAP_FIXED * scale + 2 * max(constrained, related) / bench.SLEW_SHARE
                for index, race in enumerate(found):
                    slews = {race.pin: constrained, race.related: related}
                    jobs.append(((kind, rising), (row, column), race_label(flop, race), Search(
                        race, corner, slews, load, -reach, reach, window(corner, related, load), flop.outputs)))
    for (pin, rising), found in pulse_races(flop).items():
        for column, related in enumerate(CONSTRAINT_SLEWS):
            ramp = related / bench.SLEW_SHARE
            for race in found:
                jobs.append((("pulse", pin, rising), (0, column), race_label(flop, race), Search(
                    race, corner, {pin: related}, load, ramp + 1e-12, GAP_FIXED * scale + 3 * ramp,
                    window(corner, related, load), flop.outputs)))
    arguments = []
    for index, (key, place, label, entry) in enumerate(jobs):
        job = Job(name, corner, netlist, os.path.join(folder, "search", f"{index:03d}"))
        arguments.append((job, flop, entry))
    with Pool(workers) as pool:
        values = pool.map(search.run_search, arguments, chunksize=1)
    grouped = {}
    for (key, place, label, _), value in zip(jobs, values):
        grouped.setdefault(key, {}).setdefault(place, {})[label] = value
    constraints, pulses = {}, {}
    for key, places in grouped.items():
        if key[0] == "pulse":
            pulses[key[1:]] = [worst(places[(0, column)])[1] for column in range(len(CONSTRAINT_SLEWS))]
        else:
            constraints[key] = [[worst(places[(row, column)])[1] for column in range(len(CONSTRAINT_SLEWS))]
                                for row in range(len(CONSTRAINT_SLEWS))]
    return constraints, pulses


# --------------------------------------------------------------
#  Flip-flop
# --------------------------------------------------------------

def characterise_flop(name, flop, corner, netlist, folder, workers):
    result = FlopResult(name, flop)

    # pin capacitance
    with Pool(workers) as pool:
        pins = [flop.data, flop.clear]
        jobs = [(Job(name, corner, netlist, os.path.join(folder, f"cap_{pin}")), flop, pin) for pin in pins]
        for pin, pair in zip(pins, pool.map(input_charge_job, jobs, chunksize=1)):
            result.capacitance[pin] = pair
        job = Job(name, corner, netlist, os.path.join(folder, "clock_power"))
        clock = clock_power_job((job, flop, SLEWS))
    capacitance_slew = SLEWS.index(CAP_SLEW)
    result.capacitance[flop.clock] = tuple(
        sum(clock[capacitance_slew][(bit, edge)][1] for bit in (False, True)) / 2 for edge in ("rise", "fall"))
    result.clock_power = {bit: {edge: [figures[(bit, edge)][0] for figures in clock] for edge in ("rise", "fall")}
                          for bit in (False, True)}

    # clock and clear arcs
    largest = max(max(pair) for pair in result.capacitance.values())
    result.loads = tuple(round(largest * fanout * 1e15, 2) * 1e-15 for fanout in FANOUTS)
    points = [Point(slew, load, window(corner, slew, load)) for slew in SLEWS for load in result.loads]
    sides = [{flop.clock: level, flop.data: value} for level in (False, True) for value in (False, True)]
    jobs = [(Job(name, corner, netlist, os.path.join(folder, "arc_clock")), flop, "clock", {}, points)]
    jobs += [(Job(name, corner, netlist, os.path.join(folder, f"arc_clear_{index}")), flop, "clear", side, points)
             for index, side in enumerate(sides)]
    with Pool(workers) as pool:
        measured = pool.map(arc_job, jobs, chunksize=1)
    clock_edges = measured[0]
    for output in flop.outputs:
        result.tables[(output, flop.clock)] = {edge: [figures[(output, edge)] for figures in clock_edges]
                                               for edge in ("rise", "fall")}
    for output, edge in ((flop.q, "fall"), (flop.q_n, "rise")):
        rows = []
        for index in range(len(points)):
            by_side = {flop.when(side): figures[index][(output, edge)] for side, figures in zip(sides, measured[1:])}
            choice = slowest({label: (found.delay,) for label, found in by_side.items()})
            rows.append(by_side[choice])
        result.tables[(output, flop.clear)] = {edge: rows}

    # constraints and pulse widths
    result.constraints, result.pulses = run_searches(name, flop, corner, netlist, folder, result.loads[0], workers)

    # leakage in every legal state
    result.states = flop.states()
    jobs = [(Job(name, corner, netlist, os.path.join(folder, f"leakage_{index:02d}")), flop, state)
            for index, state in enumerate(result.states)]
    with Pool(workers) as pool:
        result.leakage = pool.map(leakage_job, jobs, chunksize=1)
    return result
