# ==============================================================
#  netlist.py  Reader of Yosys structural Verilog netlists
# ==============================================================

import re
from dataclasses import dataclass, field

from lugs.gatesim import GatesimError

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<line_comment>//[^\n]*)
  | (?P<block_comment>/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<mark>[()\[\]:;,.{}=#])
""", re.VERBOSE | re.DOTALL)

DIRECTIONS = ("input", "output")


@dataclass(frozen=True)
class Port:
    name:      str
    direction: str
    msb:       int = 0
    lsb:       int = 0
    bus:       bool = False

    @property
    def width(self):
        return abs(self.msb - self.lsb) + 1

    @property
    def label(self):
        return f"{self.name}[{self.msb}:{self.lsb}]" if self.bus else self.name

    @property
    def bits(self):
        if not self.bus:
            return [self.name]
        step = -1 if self.msb >= self.lsb else 1
        return [f"{self.name}[{index}]" for index in range(self.msb, self.lsb + step, step)]


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Netlist:
    module:    str
    ports:     list
    instances: list

    def outputs(self):
        return [port for port in self.ports if port.direction == "output"]

    def inputs(self):
        return [port for port in self.ports if port.direction == "input"]

    def cells(self):
        return sorted({instance.cell for instance in self.instances})


# --------------------------------------------------------------
#  Tokens
# --------------------------------------------------------------

def tokens(text, path):
    position = 0
    found = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise GatesimError(f"{path}:{line}: unreadable text '{text[position:position + 20]}'")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(("name", match.group()[1:], position))
        elif kind not in ("space", "line_comment", "block_comment"):
            found.append((kind, match.group(), position))
        position = match.end()
    return found


class Cursor:
    def __init__(self, found, text, path):
        self.found = found
        self.text = text
        self.path = path
        self.index = 0

    def where(self):
        position = self.found[self.index][2] if self.index < len(self.found) else len(self.text)
        line = self.text.count("\n", 0, position) + 1
        return f"{self.path}:{line}"

    def peek(self):
        return self.found[self.index][:2] if self.index < len(self.found) else (None, None)

    def take(self, kind=None, value=None):
        if self.index >= len(self.found):
            raise GatesimError(f"{self.where()}: netlist ends early")
        token_kind, token = self.found[self.index][:2]
        if (kind and token_kind != kind) or (value and token != value):
            raise GatesimError(f"{self.where()}: unparsed text at '{token}'")
        self.index += 1
        return token


# --------------------------------------------------------------
#  Statements
# --------------------------------------------------------------

def read_range(cursor):
    if cursor.peek() != ("mark", "["):
        return None
    cursor.take("mark", "[")
    msb = int(cursor.take("number"))
    cursor.take("mark", ":")
    lsb = int(cursor.take("number"))
    cursor.take("mark", "]")
    return msb, lsb


def read_declaration(cursor, kind, ports, wires):
    span = read_range(cursor)
    while True:
        name = cursor.take("name")
        if kind in DIRECTIONS:
            msb, lsb = span or (0, 0)
            ports[name] = Port(name, kind, msb, lsb, span is not None)
        wires[name] = span
        if cursor.peek() == ("mark", ";"):
            cursor.take()
            return
        cursor.take("mark", ",")


def read_bit(cursor, wires):
    name = cursor.take("name")
    if name not in wires:
        raise GatesimError(f"{cursor.where()}: undeclared net {name}")
    span = wires[name]
    if cursor.peek() == ("mark", "["):
        cursor.take("mark", "[")
        index = int(cursor.take("number"))
        cursor.take("mark", "]")
        if span is None or not min(span) <= index <= max(span):
            raise GatesimError(f"{cursor.where()}: {name}[{index}] lies outside its declaration")
        return f"{name}[{index}]"
    if span is not None and span[0] != span[1]:
        raise GatesimError(f"{cursor.where()}: bus {name} on a one-bit pin")
    return name if span is None else f"{name}[{span[0]}]"


def read_instance(cursor, cell, wires):
    instance = Instance(cell, cursor.take("name"))
    cursor.take("mark", "(")
    while cursor.peek() != ("mark", ")"):
        cursor.take("mark", ".")
        pin = cursor.take("name")
        cursor.take("mark", "(")
        if cursor.peek() != ("mark", ")"):
            kind, token = cursor.peek()
            if kind != "name":
                raise GatesimError(f"{cursor.where()}: pin {instance.name}.{pin} is tied to '{token}', "
                                   f"not to a net")
            if pin in instance.pins:
                raise GatesimError(f"{cursor.where()}: pin {instance.name}.{pin} is connected twice")
            instance.pins[pin] = read_bit(cursor, wires)
        cursor.take("mark", ")")
        if cursor.peek() == ("mark", ","):
            cursor.take("mark", ",")
    cursor.take("mark", ")")
    cursor.take("mark", ";")
    return instance


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise GatesimError(f"mapped netlist {path} is missing; run the block synthesis first") from None
    cursor = Cursor(tokens(text, path), text, path)

    cursor.take("name", "module")
    module = cursor.take("name")
    cursor.take("mark", "(")
    order = []
    while cursor.peek() != ("mark", ")"):
        order.append(cursor.take("name"))
        if cursor.peek() == ("mark", ","):
            cursor.take("mark", ",")
    cursor.take("mark", ")")
    cursor.take("mark", ";")

    ports, wires, instances, names = {}, {}, [], set()
    while True:
        kind, token = cursor.peek()
        if token == "endmodule":
            cursor.take()
            break
        if kind != "name":
            raise GatesimError(f"{cursor.where()}: unparsed text at '{token}'")
        if token in ("input", "output", "wire"):
            cursor.take()
            read_declaration(cursor, token, ports, wires)
        elif token in ("inout", "assign", "reg", "always", "initial", "module", "supply0", "supply1"):
            raise GatesimError(f"{cursor.where()}: unsupported statement '{token}'")
        else:
            instance = read_instance(cursor, cursor.take("name"), wires)
            if instance.name in names:
                raise GatesimError(f"{cursor.where()}: instance {instance.name} appears twice")
            names.add(instance.name)
            instances.append(instance)
    if cursor.peek() != (None, None):
        raise GatesimError(f"{cursor.where()}: text after endmodule")

    missing = [name for name in order if name not in ports]
    if missing:
        raise GatesimError(f"{path}: port {', '.join(missing)} has no direction")
    if not instances:
        raise GatesimError(f"{path}: module {module} holds no cell")

    used = {net for instance in instances for net in instance.pins.values()}
    floating = [bit for name in order if ports[name].direction == "output"
                for bit in ports[name].bits if bit not in used]
    if floating:
        raise GatesimError(f"{path}: output {', '.join(floating)} is not on any cell")
    return Netlist(module, [ports[name] for name in order], instances)
