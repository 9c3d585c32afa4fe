# ==============================================================
#  logic.py  Cell functions, arcs and side states from recipes
# ==============================================================

import itertools

OPERATORS = {
    "not":  (lambda values: not values[0],                 "!{0}"),
    "buf":  (lambda values: values[0],                     "{0}"),
    "and":  (lambda values: all(values),                   " & "),
    "or":   (lambda values: any(values),                   " | "),
    "nand": (lambda values: not all(values),               " & "),
    "nor":  (lambda values: not any(values),               " | "),
}
CONSTANTS = {"1'b1": True, "1'b0": False}


def evaluate(recipe, inputs):
    nets = dict(inputs)
    nets.update(CONSTANTS)
    for kind, output, *operands in recipe.logic:
        nets[output] = OPERATORS[kind][0]([nets[name] for name in operands])
    return {name: nets[name] for name in recipe.outputs}


def expression(recipe, output):
    """Liberty function of one output, with internal nets substituted."""
    drivers = {gate[1]: gate for gate in recipe.logic}

    def text(net):
        if net in CONSTANTS:
            return "1" if CONSTANTS[net] else "0"
        if net not in drivers:
            return net
        kind, _, *operands = drivers[net]
        parts = [text(name) for name in operands]
        if kind == "buf":
            return parts[0]
        if kind == "not":
            return f"!{wrap(parts[0])}"
        joined = OPERATORS[kind][1].join(wrap(part) for part in parts)
        return f"!({joined})" if kind in ("nand", "nor") else joined

    return text(output)


def wrap(part):
    return f"({part})" if " " in part and not part.startswith("!(") else part


def states(recipe):
    for values in itertools.product((False, True), repeat=len(recipe.inputs)):
        yield dict(zip(recipe.inputs, values))


def arcs(recipe):
    """(output, input, side states, sense) for every input that can switch an output."""
    found = []
    for output in recipe.outputs:
        for pin in recipe.inputs:
            sides, senses = [], set()
            others = [name for name in recipe.inputs if name != pin]
            for values in itertools.product((False, True), repeat=len(others)):
                side = dict(zip(others, values))
                low = evaluate(recipe, {**side, pin: False})[output]
                high = evaluate(recipe, {**side, pin: True})[output]
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                found.append((output, pin, sides, sense))
    return found


def when(state):
    return " & ".join(name if value else f"!{name}" for name, value in sorted(state.items()))
