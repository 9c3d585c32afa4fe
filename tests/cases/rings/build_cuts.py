# ==============================================================
#  build_cuts.py  Edited copies of generated cells for ring cases
# ==============================================================

import os
import subprocess
import sys

import klayout.db as db

ROOT   = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0)}
EDITS  = ("cut", "add")
WORDS  = 9


def read_row(path, number, line):
    words = line.split()
    if len(words) != WORDS or words[2] not in EDITS or words[3] not in LAYERS:
        raise ValueError(f"{path}:{number}: cannot read '{line}'")
    try:
        box = tuple(round(float(word) * 1000) for word in words[5:])
    except ValueError:
        raise ValueError(f"{path}:{number}: cannot read '{line}'") from None
    if box[0] >= box[2] or box[1] >= box[3]:
        raise ValueError(f"{path}:{number}: empty box in '{line}'")
    return (words[0], words[1], words[2], words[3], words[4], box)


def read_cases(path):
    """Rows of a case table as (case, cell, edit, layer, strip, box in nm)."""
    rows, closed = [], set()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            row = read_row(path, number, line)

            # rows of one case follow each other and edit one cell
            if rows and rows[-1][0] == row[0]:
                if rows[-1][1] != row[1]:
                    raise ValueError(f"{path}:{number}: case {row[0]} edits {rows[-1][1]} and {row[1]}")
            elif row[0] in closed:
                raise ValueError(f"{path}:{number}: case {row[0]} is split by other cases")
            closed.add(row[0])
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no cases")
    return rows


def case_ids(rows):
    return list(dict.fromkeys(row[0] for row in rows))


def edit(layout, cell, layer, box, kind):
    """Cuts a box from or adds it to one layer of cell, and refuses an edit that changes nothing."""
    index = layout.layer(*LAYERS[layer])
    before = db.Region(cell.shapes(index)).merged()
    after = before - db.Region(db.Box(*box)) if kind == "cut" else before + db.Region(db.Box(*box))
    after.merge()
    if (after ^ before).is_empty():
        raise ValueError(f"{kind} {layer} {box} leaves {cell.name} unchanged")
    cell.shapes(index).clear()
    cell.shapes(index).insert(after)


def build(table, out):
    """Generates the cells of a table into out and writes one copy a case, as out/CASE/CELL.gds."""
    rows = read_cases(table)
    cells = list(dict.fromkeys(row[1] for row in rows))
    result = subprocess.run([sys.executable, "-m", "lugs.generate", "--out", out, *cells], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"{table}: generator failed, {result.stderr.strip()}")

    paths = {}
    for case in case_ids(rows):
        edits = [row for row in rows if row[0] == case]
        name = edits[0][1]
        layout = db.Layout()
        layout.read(os.path.join(out, f"{name}.gds"))
        for _, _, kind, layer, _, box in edits:
            try:
                edit(layout, layout.cell(name), layer, box, kind)
            except ValueError as error:
                raise ValueError(f"{table}: case {case}: {error}") from None
        folder = os.path.join(out, case)
        os.makedirs(folder, exist_ok=True)
        paths[case] = os.path.join(folder, f"{name}.gds")
        layout.write(paths[case])
    return paths


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: build_cuts.py TABLE OUT")
    for case, path in build(sys.argv[1], sys.argv[2]).items():
        print(case, path)
