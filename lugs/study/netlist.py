# ==============================================================
#  netlist.py  Nodes and diffusion of an extracted cell netlist
# ==============================================================

import re
from dataclasses import dataclass, field

RAILS  = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class NetlistError(RuntimeError):
    pass


@dataclass
class Cell:
    name:      str
    ports:     list
    text:      str
    diffusion: dict = field(default_factory=dict)


def read(path, name):
    """The subcircuit name of an extracted netlist, with the diffusion types of each net."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.IGNORECASE)), None)
    if start is None:
        raise NetlistError(f"{path} holds no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.IGNORECASE)), None)
    if end is None:
        raise NetlistError(f"subcircuit {name} in {path} has no .ends")

    # joined continuation lines
    body = []
    for line in lines[start:end + 1]:
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
        else:
            body.append(line)

    cell = Cell(name, body[0].split()[2:], "\n".join(body))
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "Xx":
            model = next((word for word in words[1:] if "=" not in word and word in MODELS), None)
            if model is None:
                raise NetlistError(f"{name}: device line '{line}' has no sg13_lv_nmos or sg13_lv_pmos model")
            if len(words) < 6:
                raise NetlistError(f"{name}: device line '{line}' has fewer than four terminals")
            drain, _, source = words[1:4]
            for net in (drain, source):
                cell.diffusion.setdefault(net, set()).add(MODELS[model])
        elif words[0][0] not in "CcRr":
            raise NetlistError(f"{name}: cannot read line '{line}'")
    if not cell.diffusion:
        raise NetlistError(f"{name} in {path} has no devices")
    missing = [rail for rail in RAILS if rail not in cell.ports]
    if missing:
        raise NetlistError(f"{name} has no port {', '.join(missing)}")
    return cell


def nodes(cell, inputs):
    """Every net with diffusion but the rails and the driven inputs, in a fixed order."""
    return sorted(net for net in cell.diffusion if net not in RAILS and net not in inputs)


def with_ports(cell, nets):
    """Text and ports of the subcircuit with its inner nets brought out as last ports."""
    extra = [net for net in nets if net not in cell.ports]
    first, rest = cell.text.split("\n", 1)
    return " ".join([first, *extra]) + "\n" + rest, cell.ports + extra
