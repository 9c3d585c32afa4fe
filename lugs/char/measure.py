# ==============================================================
#  measure.py  Crossings, slews and charges on sampled waveforms
# ==============================================================

import math


class MeasureError(RuntimeError):
    pass


# --------------------------------------------------------------
#  Waveform files
# --------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"waveform {path} is missing") from None
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value that is not finite")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise MeasureError(f"waveform {path} holds {len(columns[0])} samples")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        raise MeasureError(f"waveform {path} has time that does not increase")
    return columns[0], dict(zip(names, columns[1:]))


# --------------------------------------------------------------
#  Crossings
# --------------------------------------------------------------

def crossing(time, values, level, rising, start=0.0, stop=math.inf):
    """First time after start at which the waveform crosses level in the given sense."""
    for index in range(1, len(time)):
        if time[index] <= start or time[index - 1] >= stop:
            continue
        a, b = values[index - 1], values[index]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            t0, t1 = time[index - 1], time[index]
            at = t0 + (level - a) * (t1 - t0) / (b - a)
            if start <= at <= stop:
                return at
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:.4g} between {start:.4g} and {stop:.4g} s")


def transition(time, values, vdd, rising, start=0.0, stop=math.inf, low=0.2, high=0.8):
    """Time between the low and high thresholds of one edge, as a share of vdd."""
    first, second = (low, high) if rising else (high, low)
    t_first = crossing(time, values, first * vdd, rising, start, stop)
    t_second = crossing(time, values, second * vdd, rising, t_first, stop)
    return t_second - t_first


def settled(values, vdd, high, tolerance=0.01):
    target = vdd if high else 0.0
    return abs(values[-1] - target) <= tolerance * vdd


# --------------------------------------------------------------
#  Charge
# --------------------------------------------------------------

def charge(time, current, start, stop):
    """Trapezoidal integral of current from start to stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"charge window {start:.4g}..{stop:.4g} s leaves the waveform "
                           f"{time[0]:.4g}..{time[-1]:.4g} s")
    total = 0.0
    for index in range(1, len(time)):
        t0, t1 = max(time[index - 1], start), min(time[index], stop)
        if t1 <= t0:
            continue
        span = time[index] - time[index - 1]
        i0 = current[index - 1] + (current[index] - current[index - 1]) * (t0 - time[index - 1]) / span
        i1 = current[index - 1] + (current[index] - current[index - 1]) * (t1 - time[index - 1]) / span
        total += (i0 + i1) * (t1 - t0) / 2
    return total


def value_at(time, values, at):
    if not time or at < time[0]:
        raise MeasureError(f"time {at:.4g} s lies before the waveform")
    for index in range(1, len(time)):
        if time[index] >= at:
            t0, t1 = time[index - 1], time[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
    raise MeasureError(f"time {at:.4g} s lies after the waveform")


# --------------------------------------------------------------
#  Side states
# --------------------------------------------------------------

def slowest(results):
    """The side state whose delay is greatest; results maps state to (delay, ...)."""
    if not results:
        raise MeasureError("no side state to choose from")
    return max(results, key=lambda state: (results[state][0], state))
