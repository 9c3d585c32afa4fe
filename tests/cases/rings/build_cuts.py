# ==============================================================
#  build_cuts.py  Edited copies of a generated cell for ring cases
# ==============================================================

import os
import subprocess
import sys

import klayout.db as db

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
EDITS  = ("cut", "add")


def read_cases(path):
    """Rows of a case table as (case, edit, layer, strip, box in nm)."""
    cases = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if len(words) != 8 or words[1] not in EDITS or words[2] not in LAYERS:
                raise ValueError(f"{path}:{number}: cannot read '{line.strip()}'")
            box = tuple(round(float(word) * 1000) for word in words[4:])
            cases.append((words[0], words[1], words[2], words[3], box))
    return cases


def edit(source, name, layer, box, kind, target):
    """Writes a copy of one built cell with a box cut from or added to one layer."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    index = layout.layer(*LAYERS[layer])
    shapes = db.Region(cell.shapes(index))
    shapes = shapes - db.Region(db.Box(*box)) if kind == "cut" else shapes + db.Region(db.Box(*box))
    cell.shapes(index).clear()
    cell.shapes(index).insert(shapes.merged())
    layout.write(str(target))
    return target


def build(table, name, out):
    """Generates the cell into out and writes one edited copy a case, as out/CASE/NAME.gds."""
    subprocess.run([sys.executable, "-m", "lugs.generate", "--out", out, name], cwd=ROOT, check=True,
                   capture_output=True)
    source = os.path.join(out, f"{name}.gds")
    paths = {}
    for case, kind, layer, _, box in read_cases(table):
        folder = os.path.join(out, case)
        os.makedirs(folder, exist_ok=True)
        paths[case] = edit(source, name, layer, box, kind, os.path.join(folder, f"{name}.gds"))
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: build_cuts.py TABLE OUT")
    for case, path in build(sys.argv[1], "lugs_fill_2", sys.argv[2]).items():
        print(case, path)
