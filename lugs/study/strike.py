# ==============================================================
#  strike.py  Single-node strike bench of one cell netlist
# ==============================================================

import itertools
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from lugs.char.bench import MOST_POINTS, check_output
from lugs.char.corners import SPICEINIT, transient_options
from lugs.char.measure import MeasureError
from lugs.study import search
from lugs.study.netlist import RAILS, nodes, with_ports

# --------------------------------------------------------------
#  Strike pulse and transient
# --------------------------------------------------------------
# I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)) is ngspice's EXP
# source with both delays equal. Twelve fall times after the strike
# leave under 1e-5 of the charge undelivered.

RISE       = 5e-12
FALL       = 50e-12
DELAY      = 100e-12
STOP       = DELAY + 12 * FALL
STEP       = 1e-12
LARGEST    = 2e-12


class StrikeError(RuntimeError):
    pass


@dataclass
class Target:
    """One netlist under study: the LUGS cell, its unringed build or the kit cell."""
    label:   str
    cell:    object
    inputs:  tuple
    outputs: tuple
    netlist: str
    load:    float


@dataclass
class Strike:
    node:  str
    state: str
    sense: str


@dataclass
class Node:
    name:     str
    strikes:  dict = field(default_factory=dict)
    reason:   str = ""


# --------------------------------------------------------------
#  Deck
# --------------------------------------------------------------
# Every net of the cell is brought out to a top-level wire w<k>, so
# that the strike source and the level probes reach inner nets by
# plain names whatever characters the extractor used.

def wires(target):
    nets = list(target.cell.ports) + [net for net in nodes(target.cell, target.inputs)
                                      if net not in target.cell.ports]
    return {net: f"w{index}" for index, net in enumerate(nets)}


def circuit(target, vdd, state, wire):
    text, ports = with_ports(target.cell, nodes(target.cell, target.inputs))
    lines = [text, f"vvdd {wire['VDD']} 0 {vdd}", f"vvss {wire['VSS']} 0 0"]
    for pin, level in zip(target.inputs, state):
        lines.append(f"vin_{pin} {wire[pin]} 0 {vdd if level == '1' else 0}")
    lines.append(f"xdut {' '.join(wire[port] for port in ports)} {target.cell.name}")
    for output in target.outputs:
        lines.append(f"cload_{output} {wire[output]} 0 {target.load:.6g}")
    return lines


def header_lines(header, vdd, title):
    return [f"* {title}", f".include \"{header}\"", transient_options(vdd)]


def upset_lines(target, wire, half):
    """Control lines that set 'upset' when any output crosses half the supply, and 'swing'."""
    lines = ["let upset = 0", "let swing = 0"]
    for index, output in enumerate(target.outputs):
        probe = f"v({wire[output]})"
        lines += [f"let start{index} = {probe}[0]",
                  f"meas tran low{index} min {probe}",
                  f"meas tran high{index} max {probe}",
                  f"if start{index} gt {half:g} and low{index} lt {half:g}",
                  "  let upset = 1",
                  "end",
                  f"if start{index} lt {half:g} and high{index} gt {half:g}",
                  "  let upset = 1",
                  "end",
                  f"if high{index} - start{index} gt swing",
                  f"  let swing = high{index} - start{index}",
                  "end",
                  f"if start{index} - low{index} gt swing",
                  f"  let swing = start{index} - low{index}",
                  "end"]
    return lines


def strike_lines(target, wire, half):
    amplitude = f"q * 1e-15 / {FALL - RISE:g}"
    return [f"let amp = {amplitude}",
            f"alter @istrike[exp] = [ 0 $&amp {DELAY:g} {RISE:g} {DELAY:g} {FALL:g} ]",
            f"tran {STEP:g} {STOP:g} 0 {LARGEST:g}",
            *upset_lines(target, wire, half),
            "echo \"swing $&q $&swing\""]


def search_deck(target, header, vdd, strike, low=search.LOW, high=search.HIGH):
    wire = wires(target)
    state = strike.state
    node = wire[strike.node]
    source = f"istrike {node} 0" if strike.sense == "n" else f"istrike 0 {node}"
    lines = header_lines(header, vdd, f"strike {target.label} {target.cell.name} {strike.node} "
                                      f"state {state} {strike.sense}-diffusion")
    lines += circuit(target, vdd, state, wire)
    lines += [f"{source} exp(0 1n {DELAY:g} {RISE:g} {DELAY:g} {FALL:g})",
              ".control", f"stop after {MOST_POINTS + 1}",
              *search.control(strike_lines(target, wire, vdd / 2), low=low, high=high),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def levels_deck(target, header, vdd, states):
    wire = wires(target)
    probed = [net for net in wire if net not in RAILS and net not in target.inputs]
    lines = header_lines(header, vdd, f"levels {target.label} {target.cell.name}")
    lines += circuit(target, vdd, states[0], wire)
    lines += [".control"]
    for state in states:
        for pin, level in zip(target.inputs, state):
            lines.append(f"alter vin_{pin} dc = {vdd if level == '1' else 0}")
        lines.append("op")
        for net in probed:
            lines += [f"let level = v({wire[net]})", f"echo \"level {label(state)} {wire[net]} $&level\""]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------
#  Logically masked node-states
# --------------------------------------------------------------
# A voltage source forces the node to the rail that its strike
# pulls it towards, in the same input state. When every output then
# stays within MASK_SHARE of the supply of its own rail, the node's
# level cannot change any output and the node-state is masked
# (architecture 6.1).

MASK_SHARE = 0.1


def forced_deck(target, header, vdd, node, keys):
    """Operating points of one node forced to the other rail, one for each (state, sense)."""
    wire = wires(target)
    lines = header_lines(header, vdd, f"forced {target.label} {target.cell.name} {node}")
    lines += circuit(target, vdd, keys[0][0], wire)
    lines += [f"vforce {wire[node]} 0 0", ".control"]
    for state, sense in keys:
        for pin, level in zip(target.inputs, state):
            lines.append(f"alter vin_{pin} dc = {vdd if level == '1' else 0}")
        lines += [f"alter vforce dc = {0 if sense == 'n' else vdd}", "op"]
        for output in target.outputs:
            lines += [f"let level = v({wire[output]})",
                      f"echo \"forced {label(state)} {sense} {wire[output]} $&level\""]
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


FORCED = re.compile(r"^forced\s+(\S+)\s+([np])\s+(w\d+)\s+(\S+)\s*$")


def read_forced(output, target, node, keys):
    """Output levels of each forced (state, sense); every one must be printed once."""
    names = {value: net for net, value in wires(target).items()}
    found = {}
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("forced"):
            continue
        match = FORCED.match(line)
        try:
            state, sense, net, level = match.group(1), match.group(2), names[match.group(3)], float(match.group(4))
        except (AttributeError, KeyError, ValueError):
            raise StrikeError(f"unreadable forced level line '{line}'") from None
        levels = found.setdefault((state.strip("-"), sense), {})
        if net in levels:
            raise StrikeError(f"forced level of {net} printed twice in state {state}")
        levels[net] = level
    for state, sense in keys:
        missing = [net for net in target.outputs if net not in found.get((state, sense), {})]
        if missing:
            raise StrikeError(f"{target.label} {target.cell.name}: no level of {', '.join(missing)} with {node} "
                              f"forced in state {label(state)}, {sense}-strike")
    return found


def masked(free, forced, outputs, vdd):
    """Whether every output stays within MASK_SHARE of the supply of the rail that it sits at when free."""
    for output in outputs:
        rail = vdd if free[output] > vdd / 2 else 0.0
        if abs(forced[output] - rail) > MASK_SHARE * vdd:
            return False
    return True


SWING = re.compile(r"^swing\s+(\S+)\s+(\S+)\s*$")


def read_swing(output, charge, where):
    """Largest output excursion, in V, of the trial at charge fC."""
    for line in output.splitlines():
        line = line.strip()
        if not line.startswith("swing"):
            continue
        match = SWING.match(line)
        try:
            value, swing = float(match.group(1)), float(match.group(2))
        except (AttributeError, ValueError):
            raise StrikeError(f"{where}: unreadable swing line '{line}'") from None
        if abs(value - charge) <= 1e-6 * charge:
            return swing
    raise StrikeError(f"{where}: no swing printed for the trial at {charge:g} fC")


# --------------------------------------------------------------
#  Runs
# --------------------------------------------------------------

def run(folder, name, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.out"), "w") as handle:
        handle.write(output)
    try:
        check_output(result.returncode, output, folder)
    except MeasureError as error:
        raise StrikeError(str(error)) from None

    # ngspice drops a deck line that it cannot read with a warning only
    dropped = [line.strip() for line in output.splitlines() if line.strip().endswith("ignored!")]
    if dropped:
        raise StrikeError(f"ngspice in {folder} dropped a line: '{dropped[0]}'")
    return output


def label(state):
    """A state as printed; a cell without inputs has the one state '-'."""
    return state or "-"


def states_of(target):
    return ["".join(bits) for bits in itertools.product("01", repeat=len(target.inputs))]


LEVEL = re.compile(r"^level\s+(\S+)\s+(w\d+)\s+(\S+)\s*$")


def read_levels(output, target, states):
    wire = wires(target)
    names = {value: net for net, value in wire.items()}
    found = {}
    for line in output.splitlines():
        match = LEVEL.match(line.strip())
        if match:
            try:
                found.setdefault(match.group(1).strip("-"), {})[names[match.group(2)]] = float(match.group(3))
            except (KeyError, ValueError):
                raise StrikeError(f"unreadable level line '{line.strip()}'") from None
    probed = [net for net in wire if net not in RAILS and net not in target.inputs]
    for state in states:
        missing = [net for net in probed if net not in found.get(state, {})]
        if missing:
            raise StrikeError(f"{target.label} {target.cell.name}: no level of {', '.join(missing)} "
                              f"in state {label(state)}")
    return found


def plan(target, levels, vdd):
    """Nodes with the strikes that can upset them: n at 1 and p at 0."""
    planned = []
    for name in nodes(target.cell, target.inputs):
        node = Node(name)
        kinds = target.cell.diffusion[name]
        for state, level in levels.items():
            high = level[name] > vdd / 2
            if "n" in kinds and high:
                node.strikes[(state, "n")] = None
            if "p" in kinds and not high:
                node.strikes[(state, "p")] = None
        if not node.strikes:
            held = " and ".join(f"{kind}-diffusion" for kind in sorted(kinds))
            node.reason = f"not struck, it has only {held} and never the level that it could upset"
        planned.append(node)
    return planned


def study(target, header, vdd, folder, workers):
    """Every node of one netlist with its searches, after one levels run and the forced runs."""
    states = states_of(target)
    output = run(os.path.join(folder, "levels"), "levels", levels_deck(target, header, vdd, states))
    levels = read_levels(output, target, states)
    planned = plan(target, levels, vdd)

    def forced(node):
        keys = list(node.strikes)
        tag = re.sub(r"[^A-Za-z0-9_]", "_", f"forced_{node.name}")
        text = run(os.path.join(folder, tag), "forced", forced_deck(target, header, vdd, node.name, keys))
        found = read_forced(text, target, node.name, keys)
        return {key for key in keys if masked(levels[key[0]], found[key], target.outputs, vdd)}

    def one(job):
        node, (state, sense) = job
        strike = Strike(node.name, state, sense)
        tag = re.sub(r"[^A-Za-z0-9_]", "_", f"{node.name}_{state}_{sense}")
        text = run(os.path.join(folder, tag), "strike", search_deck(target, header, vdd, strike))
        try:
            result = search.judge(search.read_trials(text))
        except search.SearchError as error:
            raise StrikeError(f"{target.label} {target.cell.name} node {node.name} state {state} "
                              f"{sense}-strike: {error}") from None
        result.swing = read_swing(text, search.HIGH, f"{target.label} {target.cell.name} node {node.name} "
                                                     f"state {state} {sense}-strike")
        return result

    struck = [node for node in planned if node.strikes]
    jobs = [(node, key) for node in struck for key in node.strikes]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        masks = dict(zip((node.name for node in struck), pool.map(forced, struck)))
        for (node, key), result in zip(jobs, pool.map(one, jobs)):
            node.strikes[key] = search.mask(result) if key in masks[node.name] else result
    return planned
