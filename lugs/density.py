# ==============================================================
#  density.py  Kit density rules on a tiled array of cells
# ==============================================================

import argparse
import glob
import os
import subprocess
import sys

import gdstk

from lugs import template as t
from lugs.generate import build, write
from lugs.probes import ProbeError, violated_rules
from lugs.rows import cell_width, place_row

RUN_DRC  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
TOP_CELL = "lugs_density"
LOGIC    = ("lugs_inv_1", "lugs_nand2_1", "lugs_aoi21_1", "lugs_tie")
SIDE     = 1000000


class DensityError(RuntimeError):
    pass


# --------------------------------------------------------------
#  Tiled array
# --------------------------------------------------------------
# One repeating unit per row holds each logic cell once and a gap
# of fill sites, so that the array has the asked utilisation.

def unit(cells, utilisation, fill):
    logic = sum(cell_width(cells[name]) for name in LOGIC) // t.SITE_WIDTH
    gap = round(logic * (1 - utilisation) / utilisation)
    if gap < 1:
        raise DensityError(f"utilisation {utilisation} leaves no gap for fill")
    if fill == "lugs_fill_2":
        spacers = ["lugs_fill_2"] * (gap // 2) + ["lugs_fill"] * (gap % 2)
    else:
        spacers = ["lugs_fill"] * gap
    return list(LOGIC) + spacers, logic / (logic + gap)


def array(utilisation, fill, side=SIDE):
    cells = build(list(LOGIC) + ["lugs_fill", "lugs_fill_2"])
    names, achieved = unit(cells, utilisation, fill)
    pitch = sum(cell_width(cells[name]) for name in names)
    row = gdstk.Cell("lugs_density_row")
    x = 0
    while x + pitch <= side:
        x = place_row(row, cells, names, origin=(x, 0))
    top = gdstk.Cell(TOP_CELL)
    rows = side // (2 * t.HEIGHT)
    for index in range(rows):
        y = index * 2 * t.HEIGHT / 1000
        top.add(gdstk.Reference(row, (0, y)))
        top.add(gdstk.Reference(row, (0, y + 2 * t.HEIGHT / 1000), x_reflection=True))
    return list(cells.values()) + [row, top], achieved, (x, rows * 2 * t.HEIGHT)


def activ_density(layout_cells, extent):
    import klayout.db as db
    handle = gdstk.Library("density", unit=1e-6, precision=1e-9)
    for cell in layout_cells:
        handle.add(cell)
    layout = db.Layout()
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"lugs_density_{os.getpid()}.gds")
    handle.write_gds(path)
    try:
        layout.read(path)
    finally:
        os.remove(path)
    top = layout.cell(TOP_CELL)
    activ = db.Region(top.begin_shapes_rec(layout.layer(*t.LAYERS["Activ"]))).merged()
    return activ.area() * layout.dbu ** 2 / (extent[0] * extent[1] * 1e-6)


# --------------------------------------------------------------
#  Kit density run
# --------------------------------------------------------------

# No time-out: a hung run is stopped by CI's own limit.
def run_density(gds, folder, run_drc=RUN_DRC):
    if not os.path.isfile(run_drc):
        raise DensityError(f"no run_drc.py at {run_drc}")
    command = [sys.executable, run_drc, f"--path={gds}", f"--topcell={TOP_CELL}", f"--run_dir={folder}",
               "--density_only", "--density_thr=2"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, "run_drc.out"), "w") as handle:
        handle.write(output)
    return judge_run(result.returncode, output, folder)


def judge_run(code, output, folder):
    # run_drc.py exits 1 on markers and on a crash alike
    for sign in ("generated an exception", "Traceback", "CalledProcessError"):
        if sign in output:
            raise DensityError(f"run_drc.py reported a failed part ('{sign}'), exit {code}")
    if code == 1 and "Violations were detected" in output:
        try:
            claimed = violated_rules(output)
        except ProbeError as error:
            raise DensityError(str(error)) from None
    elif code == 0 and "No DRC violations detected" in output:
        claimed = set()
    else:
        raise DensityError(f"run_drc.py exited {code}: {output[-1500:]}")

    reports = glob.glob(os.path.join(folder, "*.lyrdb"))
    if len(reports) != 1:
        raise DensityError(f"{folder} holds {len(reports)} DRC reports, not one")
    found = read_rules(reports[0], bool(claimed))
    if set(found) != set(claimed):
        raise DensityError(f"{reports[0]} disagrees with run_drc.py on the violated rules")
    return found


def read_rules(path, violated):
    import klayout.db  # noqa: F401  binds the value types of klayout.rdb
    import klayout.rdb as rdb
    if os.path.getsize(path) == 0:
        raise DensityError(f"DRC report {path} is empty")
    database = rdb.ReportDatabase()
    try:
        database.load(path)
    except RuntimeError as error:
        raise DensityError(f"KLayout cannot load DRC report {path}: {error}") from None
    if violated and not any(True for _ in database.each_category()):
        raise DensityError(f"DRC report {path} has no rule categories")
    found = {}
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        found[rule] = found.get(rule, 0) + 1
    return found


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lugs.density")
    parser.add_argument("--utilisation", type=float, default=0.45)
    parser.add_argument("--fill", choices=("lugs_fill", "lugs_fill_2"), default="lugs_fill_2")
    parser.add_argument("--out", default="build/density")
    args = parser.parse_args(argv)
    if not 0 < args.utilisation < 1:
        print(f"density: utilisation {args.utilisation} is not between 0 and 1", file=sys.stderr)
        return 2

    folder = os.path.join(args.out, f"{args.fill}_{round(args.utilisation * 100)}")
    os.makedirs(folder, exist_ok=True)
    for old in glob.glob(os.path.join(folder, "*")):
        os.remove(old)
    try:
        layout_cells, achieved, extent = array(args.utilisation, args.fill)
        gds = os.path.join(folder, f"{TOP_CELL}.gds")
        write(layout_cells, gds)
        density = activ_density(layout_cells, extent)
        rules = run_density(gds, folder)
    except DensityError as error:
        print(f"density: not run, {error}", file=sys.stderr)
        return 2

    activ = {rule: count for rule, count in sorted(rules.items()) if rule.startswith("AFil")}
    print(f"array_width    = {extent[0] / 1000:.1f}")
    print(f"array_height   = {extent[1] / 1000:.1f}")
    print(f"utilisation    = {achieved * 100:.1f}")
    print(f"activ_density  = {density * 100:.1f}")
    print(f"afil_markers   = {sum(activ.values())}")
    for rule, count in sorted(rules.items()):
        print(f"marker {rule:10} {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
