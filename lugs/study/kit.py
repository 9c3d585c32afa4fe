# ==============================================================
#  kit.py  Kit cells and their FO4 load from the kit Liberty
# ==============================================================

import os
import re
from dataclasses import dataclass

LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")

# LUGS central cells and the kit cells of architecture section 1
KIT_CELLS = {
    "lugs_inv_1":   "sg13g2_inv_1",
    "lugs_nand2_1": "sg13g2_nand2_1",
    "lugs_aoi21_1": "sg13g2_a21oi_1",
    "lugs_nor2_1":  "sg13g2_nor2_1",
    "lugs_oai21_1": "sg13g2_o21ai_1",
    "lugs_inv_4":   "sg13g2_inv_4",
    "lugs_buf_2":   "sg13g2_buf_2",
    "lugs_mux2_1":  "sg13g2_mux2_1",
}

FANOUT = 4


class KitError(RuntimeError):
    pass


@dataclass
class KitCell:
    name:    str
    inputs:  tuple
    outputs: tuple
    first:   float

    @property
    def load(self):
        """The fixed study load in farads: four times the typical capacitance of the first input."""
        return FANOUT * self.first


def read_cell(name, path=LIBERTY):
    """Pins of one kit cell in file order, with its first input's capacitance in farads."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read the kit Liberty {path}: {error}") from None

    unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", text)
    scales = {"pf": 1e-12, "ff": 1e-15}
    if not unit or unit.group(1).lower() not in scales:
        raise KitError(f"{path} has no capacitive_load_unit of 1 pf or 1 ff")
    scale = scales[unit.group(1).lower()]

    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*{{", text)
    if not start:
        raise KitError(f"{path} has no cell {name}")
    depth, index = 1, start.end()
    while depth and index < len(text):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
    body = text[start.end():index]

    inputs, outputs, first = [], [], None
    for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*{", body):
        block = body[pin.end():pin.end() + 400]
        direction = re.search(r"direction\s*:\s*\"?(\w+)\"?\s*;", block)
        if not direction:
            raise KitError(f"pin {pin.group(1)} of {name} has no direction")
        if direction.group(1) == "input":
            inputs.append(pin.group(1))
            if first is None:
                capacitance = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", block)
                if not capacitance:
                    raise KitError(f"input {pin.group(1)} of {name} has no capacitance")
                first = float(capacitance.group(1)) * scale
        elif direction.group(1) == "output":
            outputs.append(pin.group(1))
    if not inputs or not outputs:
        raise KitError(f"{name} in {path} has no input or no output pin")
    return KitCell(name, tuple(inputs), tuple(outputs), first)
