# ==============================================================
#  search.py  Constraint searches of a flip-flop in ngspice
# ==============================================================

from dataclasses import dataclass, field

from lugs.char import bench
from lugs.char.corners import transient_options
from lugs.char.measure import MeasureError

# --------------------------------------------------------------
#  Limits of one search
# --------------------------------------------------------------
# A trial works when every output ends within END_SHARE of its rail,
# a switching output crosses half the swing no later than PUSH_OUT
# past its delay in the first trial, and a standing output moves by
# no more than GLITCH_SHARE of the swing.

ITERATIONS   = 10
PUSH_OUT     = 0.10
END_SHARE    = 0.10
GLITCH_SHARE = 0.10

# Quick edges lead to the start state and are given SETTLE each,
# scaled like the settling window.
QUICK        = 0.05e-9
SETTLE       = 0.4e-9
STEP         = 20e-12
SCALE        = {"tt": 1.0, "ss": 2.0, "ff": 0.8}

FIELDS = ("gap", "good", *(f"o{index}_{name}" for index in range(2) for name in ("end", "delay", "glitch")))


class SearchError(MeasureError):
    pass


@dataclass
class Race:
    """Two events in due order; the cell works when the second follows the first by at least the constraint."""
    kind:    str
    pin:     str
    related: str
    first:   tuple
    second:  tuple
    start:   dict
    bit:     bool
    after:   bool
    cause:   int = -1


@dataclass
class Search:
    race:      object
    corner:    object
    slews:     dict
    load:      float
    low:       float
    high:      float
    window:    float
    outputs:   tuple
    step:      float = STEP
    trials:    list = field(default_factory=list)


# --------------------------------------------------------------
#  Start state
# --------------------------------------------------------------

def preamble(flop, start, bit):
    """Quick edges (pin, rising) from power-up with clear low to the inputs start and stored bit."""
    edges = []
    if start[flop.clear] or bit:
        edges.append((flop.clear, True))
    if bit:
        edges += [(flop.clock, True), (flop.clock, False)]
    if start[flop.clock]:
        edges.append((flop.clock, True))
    if start[flop.data] != bit and (start[flop.clear] or bit):
        edges.append((flop.data, start[flop.data]))
    return edges


def power_up(flop, start, bit):
    """Input levels at the operating point: clear low, clock low, data at the level that is to be stored."""
    levels = {flop.clock: False, flop.clear: False}
    levels[flop.data] = bit if (start[flop.clear] or bit) else start[flop.data]
    return levels


def timeline(flop, race, corner, ramps):
    """Operating-point levels, fixed edges (pin, time, rising, ramp), saving start and first event time."""
    settle = SETTLE * SCALE[corner.process]
    quick = QUICK / bench.SLEW_SHARE
    fixed = [(pin, settle * (index + 1), rising, quick)
             for index, (pin, rising) in enumerate(preamble(flop, race.start, race.bit))]
    saved = settle * (len(fixed) + 1)
    return power_up(flop, race.start, race.bit), fixed, saved


# --------------------------------------------------------------
#  Deck
# --------------------------------------------------------------

def deck(job, flop, search):
    """One ngspice run: a trial at each end of the bracket, then ITERATIONS halvings."""
    race, corner, vdd = search.race, search.corner, search.corner.vdd
    ramps = {pin: slew / bench.SLEW_SHARE for pin, slew in search.slews.items()}
    first_ramp, second_ramp = ramps[race.first[0]], ramps[race.second[0]]
    levels, fixed, saved = timeline(flop, race, corner, ramps)
    most = max(first_ramp, second_ramp)
    at = saved + max(0.0, -search.low) + most
    lines = bench.header(job, f"{job.cell} {race.kind} of {race.pin} at {corner.name}", transient_options(vdd))
    for pin in flop.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {vdd if levels[pin] else 0}")
    for output in flop.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {search.load:.6g}")

    lines += [".control", f"let k = 0", f"let low = {search.low:.6g}", f"let high = {search.high:.6g}",
              "let gap = 0", "let reference_0 = 0", "let reference_1 = 0", f"while k < {ITERATIONS + 2}",
              "  if k = 0", "    let gap = high", "  else", "    if k = 1", "      let gap = low", "    else",
              "      let gap = (low + high) / 2", "    end", "  end",
              f"  let t_second = {at:.6g} + gap",
              f"  let a_second = t_second - {second_ramp / 2:.6g}",
              f"  let b_second = t_second + {second_ramp / 2:.6g}"]

    # sources: operating-point level, fixed edges, then the race
    for pin in flop.inputs:
        points = [f"0 {vdd if levels[pin] else 0:.6g}"]
        edges = [(time, rising, ramp, None) for name, time, rising, ramp in fixed if name == pin]
        if race.first[0] == pin:
            edges.append((at, race.first[1], first_ramp, None))
        if race.second[0] == pin:
            edges.append((None, race.second[1], second_ramp, "second"))
        for time, rising, ramp, moving in edges:
            old, new = (0.0, vdd) if rising else (vdd, 0.0)
            if moving:
                points += [f"$&a_{moving} {old:.6g}", f"$&b_{moving} {new:.6g}"]
            else:
                points += [f"{time - ramp / 2:.6g} {old:.6g}", f"{time + ramp / 2:.6g} {new:.6g}"]
        lines.append(f"  alter @v{pin.lower()}[pwl] = [ {' '.join(points)} ]")

    cause = at if race.cause == 0 else "t_second"
    lines += [f"  let t_stop = {at + most / 2 + search.window:.6g}",
              f"  if t_second > {at:.6g}", f"    let t_stop = t_second + {most / 2 + search.window:.6g}", "  end",
              f"  tran {search.step:.4g} $&t_stop {saved:.6g} {search.step:.4g}"]
    checks = []
    for index, output in enumerate(flop.outputs):
        before = race.bit if output == flop.q else not race.bit
        after = race.after if output == flop.q else not race.after
        wave, name = f"v({output.lower()})", f"o{index}"
        lines += [f"  let {name}_end = {wave}[length({wave}) - 1]", f"  let {name}_delay = -1",
                  f"  let {name}_glitch = vecmax(abs({wave} - {vdd if before else 0})) / {vdd}"]
        target = vdd if after else 0.0
        checks.append(f"abs({name}_end - {target}) lt {END_SHARE * vdd:.6g}")
        if before != after:
            start_side = "lt" if after else "gt"
            end_side = "gt" if after else "lt"
            lines += [f"  if {wave}[0] {start_side} {vdd / 2:.6g} and {name}_end {end_side} {vdd / 2:.6g}",
                      f"    meas tran {name}_cross when {wave}={vdd / 2:.6g} cross=last",
                      f"    let {name}_delay = {name}_cross - {cause}", "  end",
                      "  if k = 0", f"    let reference_{index} = {name}_delay", "  end"]
            checks.append(f"{name}_delay ge 0 and {name}_delay le reference_{index} * {1 + PUSH_OUT}")
        else:
            checks.append(f"{name}_glitch le {GLITCH_SHARE}")
    lines += [f"  let good = {' and '.join(checks)}",
              "  echo trial $&k " + " ".join(f"{name} $&{name}" for name in FIELDS),
              "  if k > 1", "    if good", "      let high = gap", "    else", "      let low = gap", "    end",
              "  end", "  destroy all", "  let k = k + 1", "end", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------
#  Judging the printed trials again
# --------------------------------------------------------------

def read_trials(output):
    """Trials printed by the deck, in order, as dictionaries of FIELDS."""
    trials = []
    for line in output.splitlines():
        if not line.startswith("trial "):
            continue
        words = line.split()
        if len(words) != 2 + 2 * len(FIELDS) or words[2::2] != list(FIELDS):
            raise SearchError(f"garbled trial line '{line.strip()}'")
        try:
            values = [float(word) for word in words[1::2]]
        except ValueError:
            raise SearchError(f"unreadable number in trial line '{line.strip()}'") from None
        if values[0] != len(trials):
            raise SearchError(f"trial {values[0]:g} printed where trial {len(trials)} was due")
        trials.append(dict(zip(FIELDS, values[1:])))
    return trials


def works(trial, race, flop, vdd, references):
    """The deck's test, made again on the printed figures."""
    for index, output in enumerate(flop.outputs):
        before = race.bit if output == flop.q else not race.bit
        after = race.after if output == flop.q else not race.after
        if abs(trial[f"o{index}_end"] - (vdd if after else 0.0)) >= END_SHARE * vdd:
            return False
        if before != after:
            delay = trial[f"o{index}_delay"]
            if delay < 0 or delay > references[index] * (1 + PUSH_OUT):
                return False
        elif trial[f"o{index}_glitch"] > GLITCH_SHARE:
            return False
    return True


def judge(trials, search, flop):
    """The least working gap; fails unless the bracket was decided and every verdict agrees."""
    race, vdd = search.race, search.corner.vdd
    where = f"{race.kind} of {race.pin} against {race.related}"
    if len(trials) != ITERATIONS + 2:
        raise SearchError(f"{where}: ngspice printed {len(trials)} trials of {ITERATIONS + 2}")
    references = [trials[0][f"o{index}_delay"] for index in range(len(flop.outputs))]
    low, high = search.low, search.high
    for index, trial in enumerate(trials):
        due = high if index == 0 else low if index == 1 else (low + high) / 2
        if abs(trial["gap"] - due) > 1e-5 * (search.high - search.low):
            raise SearchError(f"{where}: trial {index} ran at {trial['gap']:.6g} s where {due:.6g} s was due")
        verdict = works(trial, race, flop, vdd, references)
        if verdict != bool(trial["good"]):
            raise SearchError(f"{where}: trial {index} at {trial['gap']:.6g} s was judged "
                              f"{'good' if trial['good'] else 'bad'} by ngspice and the other way again")
        if index == 0 and not verdict:
            raise SearchError(f"{where}: the cell fails at the wide end of the bracket, {high:.4g} s")
        if index == 1 and verdict and race.kind != "pulse":
            raise SearchError(f"{where}: the cell still works at the narrow end of the bracket, {low:.4g} s")
        if index == 1 and verdict:
            return low
        if index > 1:
            low, high = (low, trial["gap"]) if verdict else (trial["gap"], high)
    return high


def run_search(arguments):
    job, flop, search = arguments
    try:
        output = bench.run(job.folder, deck(job, flop, search))
        search.trials = read_trials(output)
        return judge(search.trials, search, flop)
    except MeasureError as error:
        raise SearchError(f"{job.cell} at {search.corner.name}, {describe(search)}: {error}") from None


def describe(search):
    slews = ", ".join(f"{pin} {slew * 1e12:.4g} ps" for pin, slew in search.slews.items())
    return f"{search.race.kind} {search.race.pin}/{search.race.related} at slews {slews}"


def worst(results):
    """The largest constraint of several start states; results maps a state's label to its value."""
    if not results:
        raise SearchError("no start state to choose from")
    return max(results.items(), key=lambda item: (item[1], item[0]))
