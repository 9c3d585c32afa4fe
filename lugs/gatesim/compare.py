# ==============================================================
#  compare.py  Icarus samples against ngspice samples per vector
# ==============================================================

from dataclasses import dataclass, field

from lugs.gatesim.spice import BEYOND, HIGH, LOW, level
from lugs.gatesim.vectors import expected

# Problems listed before the closing line; the count covers all
SHOWN = 40


@dataclass
class Row:
    label:    str
    width:    int
    compared: int = 0
    disagree: int = 0


@dataclass
class Result:
    rows:     list
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def sides(count, icarus, spice):
    """Problems of vectors that one side lacks or that the file does not hold."""
    problems = []
    for name, samples in (("Icarus", icarus), ("ngspice", spice)):
        problems += [f"vector {index}: no {name} sample" for index in range(count) if index not in samples]
        problems += [f"vector {index}: {name} sampled a vector that the vector file does not hold"
                     for index in sorted(samples) if not 0 <= index < count]
    return problems


def compare(outputs, count, icarus, spice, vdd):
    """Compare every sampled output bit of every vector on both sides."""
    result = Result([], sides(count, icarus, spice))
    both = [index for index in range(count) if index in icarus and index in spice]
    for port in outputs:
        row = Row(port.label, port.width, compared=len(both))
        for index in both:
            faults = []
            for bit in port.bits:
                gate, volts = icarus[index][bit], spice[index][bit]
                analog = level(volts, vdd)
                if gate not in ("0", "1"):
                    faults.append(f"vector {index} {bit}: Icarus gives {gate}")
                elif analog == "between":
                    faults.append(f"vector {index} {bit}: never settled, {volts:.3f} V lies between "
                                  f"{LOW * vdd:.2f} and {HIGH * vdd:.2f} V")
                elif analog == "beyond":
                    faults.append(f"vector {index} {bit}: {volts:.3f} V lies beyond the rails by more than "
                                  f"{BEYOND * vdd:.2f} V")
                elif gate != analog:
                    faults.append(f"vector {index} {bit}: Icarus {gate}, ngspice {analog} ({volts:.3f} V)")
            row.disagree += bool(faults)
            result.problems += faults
        result.rows.append(row)
    return result


def function(outputs, vectors, icarus):
    """Problems where an Icarus sample differs from the code's definition."""
    problems = []
    for vector in vectors:
        if vector.index not in icarus:
            problems.append(f"vector {vector.index}: no Icarus sample")
            continue
        wanted = expected(vector)
        for port in outputs:
            if port.name not in wanted:
                problems.append(f"output {port.label} has no expected value")
                continue
            for position, bit in enumerate(reversed(port.bits)):
                want = str(wanted[port.name] >> position & 1)
                got = icarus[vector.index][bit]
                if got != want:
                    problems.append(f"vector {vector.index} ({vector.kind}) {bit}: Icarus {got}, "
                                    f"the code gives {want}")
    return problems


def report(result, count):
    lines = [f"{row.label:<20} {row.width:>3} {'bit' if row.width == 1 else 'bits':<4} {row.compared:>5} vectors "
             f"compared {row.disagree:>4} disagree" for row in result.rows]
    outputs = sum(row.width for row in result.rows)
    if result.passed:
        lines.append(f"gatesim PASS, {count} vectors, {outputs} outputs")
    else:
        lines += result.problems[:SHOWN]
        if len(result.problems) > SHOWN:
            lines.append(f"and {len(result.problems) - SHOWN} more problems")
        lines.append(f"gatesim FAIL, {len(result.problems)} problems, {count} vectors, {outputs} outputs")
    return lines
