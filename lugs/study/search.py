# ==============================================================
#  search.py  Critical-charge bisection and its verdict
# ==============================================================

import math
import re
from dataclasses import dataclass

# --------------------------------------------------------------
#  Search limits
# --------------------------------------------------------------
# Charges are in fC. The width is 0.2 % rather than the 1 % that
# one figure needs, because the study compares two searches
# (architecture 6.1, DR-19).

LOW          = 0.01
HIGH         = 1000.0
WIDTH        = 0.002
MOST         = 30

NO_UPSET     = f"no upset up to {HIGH:g} fC"
BELOW_RANGE  = f"upsets at {LOW:g} fC, the bottom of the range"
NOT_NARROWED = f"not narrowed to {WIDTH * 100:g} % within {MOST} iterations"
MASKED       = f"masked, {NO_UPSET}"


class SearchError(RuntimeError):
    pass


@dataclass
class Trial:
    charge: float
    upset:  bool


@dataclass
class Search:
    """Outcome of one node and state; charge is set only when found."""
    charge:     float = None
    reason:     str = ""
    iterations: int = 0
    masked:     bool = False
    swing:      float = None

    @property
    def found(self):
        return self.charge is not None

    @property
    def miss(self):
        """Not found, and not a masked node-state that never upset."""
        return not self.found and self.reason != MASKED


def mask(result):
    """The search of a logically masked node-state; only its no-upset miss changes reason."""
    result.masked = True
    if result.reason == NO_UPSET:
        result.reason = MASKED
    return result


# --------------------------------------------------------------
#  Control script
# --------------------------------------------------------------
# The bisection runs inside ngspice, one process a node and state,
# and prints every trial. The verdict is judged again in Python
# from the printed trials, so a script that stopped early or
# narrowed wrongly cannot pass.

def control(strike_lines, low=LOW, high=HIGH, width=WIDTH, most=MOST):
    """Control lines of a search; strike_lines leave a vector 'upset' for charge 'q' in fC."""
    # Vectors made after a transient belong to its plot, and 'destroy
    # all' drops them, so the upset flag is kept in a shell variable
    # and the bracket in the constant plot. '<' and '>' would be
    # redirections here, hence lt, gt and le.
    trial = ["destroy all", *strike_lines, "set flag = $&upset", "destroy all",
             "echo \"trial $&q $flag\""]
    lines = [f"let low = {low:g}", f"let high = {high:g}", f"let width = {width:g}", f"let most = {most:d}",
             "let count = 0",
             "let q = high", *trial, "set top = $flag",
             "let q = low", *trial, "set bottom = $flag",
             "if $top and not $bottom",
             "  while count lt most",
             "    if (high - low) / low le width",
             "      break",
             "    end",
             "    let q = sqrt(low * high)",
             *[f"    {line}" for line in trial],
             "    let count = count + 1",
             "    if $flag",
             "      let high = q",
             "    else",
             "      let low = q",
             "    end",
             "  end",
             "end",
             "echo \"search done $&count\""]
    return lines


# --------------------------------------------------------------
#  Printed trials
# --------------------------------------------------------------

TRIAL = re.compile(r"^trial\s+(\S+)\s+(\S+)\s*$")
DONE  = re.compile(r"^search done\s+(\S+)\s*$")


def read_trials(output):
    """Trials and the iteration count that one search printed."""
    trials, done = [], None
    for line in output.splitlines():
        line = line.strip()
        if line.startswith("trial"):
            match = TRIAL.match(line)
            if not match:
                raise SearchError(f"unreadable trial line '{line}'")
            try:
                charge, upset = float(match.group(1)), float(match.group(2))
            except ValueError:
                raise SearchError(f"unreadable trial line '{line}'") from None
            if not math.isfinite(charge) or charge <= 0 or upset not in (0.0, 1.0):
                raise SearchError(f"trial line '{line}' holds no charge and upset flag")
            trials.append(Trial(charge, upset == 1.0))
        elif line.startswith("search done"):
            match = DONE.match(line)
            if not match or done is not None:
                raise SearchError(f"unreadable or repeated end line '{line}'")
            try:
                done = int(float(match.group(1)))
            except ValueError:
                raise SearchError(f"unreadable end line '{line}'") from None
    if done is None:
        raise SearchError("the search printed no end line")
    if len(trials) < 2:
        raise SearchError(f"the search printed {len(trials)} trials, not the two range ends")
    if done != len(trials) - 2:
        raise SearchError(f"the search counted {done} iterations but printed {len(trials) - 2}")
    return trials


# --------------------------------------------------------------
#  Verdict
# --------------------------------------------------------------

def judge(trials, low=LOW, high=HIGH, width=WIDTH, most=MOST):
    """Critical charge of one search, or the reason that it is a miss."""
    if len(trials) < 2 or not (math.isclose(trials[0].charge, high, rel_tol=1e-6)
                               and math.isclose(trials[1].charge, low, rel_tol=1e-6)):
        raise SearchError("the search did not try the top and then the bottom of its range first")
    iterations = len(trials) - 2
    if not trials[0].upset:
        return Search(reason=NO_UPSET, iterations=iterations)
    if trials[1].upset:
        return Search(reason=BELOW_RANGE, iterations=iterations)

    upsets = [trial.charge for trial in trials if trial.upset]
    clean  = [trial.charge for trial in trials if not trial.upset]
    least_upset, most_clean = min(upsets), max(clean)
    if least_upset <= most_clean:
        return Search(reason=f"not monotonic, {most_clean:.4g} fC held and {least_upset:.4g} fC upset",
                      iterations=iterations)
    if iterations > most:
        return Search(reason=NOT_NARROWED, iterations=iterations)
    if (least_upset - most_clean) / most_clean > width:
        return Search(reason=NOT_NARROWED, iterations=iterations)
    return Search(charge=least_upset, iterations=iterations)


def least(searches):
    """The found search of least charge, as (key, search), or None when none was found."""
    found = [(key, search) for key, search in searches.items() if search.found]
    if not found:
        return None
    return min(found, key=lambda item: item[1].charge)
