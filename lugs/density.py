# ==============================================================
#  density.py  Kit density rules on a tiled array of cells
# ==============================================================

import argparse
import glob
import os
import subprocess
import sys
from collections import Counter

import gdstk

from lugs import template as t
from lugs.generate import build, write
from lugs.probes import ProbeError, violated_rules
from lugs.rows import cell_width, place_row
from lugs.rules import DECK_VALUES, RuleError, read_deck

PDK_ROOT   = os.environ.get("PDK_ROOT", "/opt/pdk")
RUN_DRC    = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py")
TOP_CELL   = "lugs_density"
LOGIC      = ("lugs_inv_1", "lugs_nand2_1", "lugs_aoi21_1", "lugs_tie")
SIDE       = 1000000
JUDGED     = ("AFil.", "GFil.")
LEAST_USE  = 0.01

# run_drc.py takes the pycell library's values over the deck's
# defaults, so GFil.g is looked up in the same order.
RULE_FILES = (os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"),
              os.path.join(PDK_ROOT, DECK_VALUES))


class DensityError(RuntimeError):
    pass


# --------------------------------------------------------------
#  Tiled array
# --------------------------------------------------------------
# One repeating unit per row holds each logic cell once and a gap
# of fill sites, so that the array has the asked utilisation.

def logic_sites(cells):
    return sum(cell_width(cells[name]) for name in LOGIC) // t.SITE_WIDTH


def unit(cells, utilisation, fill):
    gap = round(logic_sites(cells) * (1 - utilisation) / utilisation)
    if gap < 1:
        raise DensityError(f"utilisation {utilisation} leaves no gap for fill")
    return gap_unit(cells, gap, fill)


def gap_unit(cells, gap, fill):
    logic = logic_sites(cells)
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


def densities(gds, extent):
    import klayout.db as db
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(TOP_CELL)
    found = {}
    for layer in ("Activ", "GatPoly"):
        region = db.Region(top.begin_shapes_rec(layout.layer(*t.LAYERS[layer]))).merged()
        found[layer] = region.area() * layout.dbu ** 2 / (extent[0] * extent[1] * 1e-6)
    return found


# --------------------------------------------------------------
#  GatPoly limit of a core
# --------------------------------------------------------------
# An array repeats its unit whole, so the unit's density is the
# array's. The gap grows one site at a time, from the greatest
# utilisation down.

def poly_area(cell):
    layer = t.LAYERS["GatPoly"]
    return sum(polygon.area() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


def unit_poly_density(cells, names):
    counts = Counter(names)
    area   = sum(poly_area(cells[name]) * count for name, count in counts.items())
    width  = sum(cell_width(cells[name]) * count for name, count in counts.items())
    return area / (width * t.HEIGHT * 1e-6)


def poly_limit(cells, floor, fill="lugs_fill_2"):
    """Greatest utilisation whose unit holds at least the floor of GatPoly, with its gap and density."""
    logic = logic_sites(cells)
    gap = 1
    while logic / (logic + gap) >= LEAST_USE:
        names, achieved = gap_unit(cells, gap, fill)
        density = unit_poly_density(cells, names)
        if density >= floor:
            return achieved, gap, density
        gap += 1
    raise DensityError(f"no array of LUGS logic with {fill} down to {LEAST_USE * 100:.0f} % utilisation "
                       f"holds {floor * 100:.1f} % GatPoly")


def kit_rule(key, paths=None):
    paths = paths or RULE_FILES
    for path in paths:
        if not os.path.isfile(path):
            continue
        try:
            values = read_deck(path)
        except (OSError, ValueError, RuleError) as error:
            raise DensityError(f"cannot read the kit's rule values in {path}: {error}") from None
        if key not in values:
            continue
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 1:
            raise DensityError(f"{path} gives {key} as {value!r}, not a fraction")
        return value
    raise DensityError(f"no {key} in the kit's rule values ({', '.join(paths)})")


# --------------------------------------------------------------
#  Kit density run
# --------------------------------------------------------------

# No time-out: a hung run is stopped by CI's own limit.
def run_density(gds, folder, run_drc=RUN_DRC, threads=2):
    if not os.path.isfile(run_drc):
        raise DensityError(f"no run_drc.py at {run_drc}")
    command = [sys.executable, run_drc, f"--path={gds}", f"--topcell={TOP_CELL}", f"--run_dir={folder}",
               "--density_only", f"--density_thr={threads}"]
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
    parser.add_argument("--threads", type=int, default=2)
    args = parser.parse_args(argv)
    if not 0 < args.utilisation < 1:
        print(f"density: utilisation {args.utilisation} is not between 0 and 1", file=sys.stderr)
        return 2

    folder = os.path.join(args.out, f"{args.fill}_{args.utilisation * 100:.1f}")
    os.makedirs(folder, exist_ok=True)
    for old in glob.glob(os.path.join(folder, "*")):
        os.remove(old)
    try:
        floor = kit_rule("GFil_g")
        layout_cells, achieved, extent = array(args.utilisation, args.fill)
        limit, gap, limit_density = poly_limit({cell.name: cell for cell in layout_cells}, floor)
        gds = os.path.join(folder, f"{TOP_CELL}.gds")
        write(layout_cells, gds)
        density = densities(gds, extent)
        rules = run_density(gds, folder, threads=args.threads)
    except DensityError as error:
        print(f"density: not run, {error}", file=sys.stderr)
        return 2

    # Only the front-end rules are the library's to meet
    judged = {rule: count for rule, count in rules.items() if rule.startswith(JUDGED)}
    print(f"fill                 = {args.fill}")
    print(f"array_width          = {extent[0] / 1000:.1f}")
    print(f"array_height         = {extent[1] / 1000:.1f}")
    print(f"utilisation          = {achieved * 100:.2f}")
    print(f"activ_density        = {density['Activ'] * 100:.2f}")
    print(f"gatpoly_density      = {density['GatPoly'] * 100:.2f}")
    print(f"gfil_g               = {floor * 100:.1f}")
    print(f"gfil_g_utilisation   = {limit * 100:.2f}")
    print(f"gfil_g_gap_sites     = {gap}")
    print(f"gfil_g_limit_density = {limit_density * 100:.2f}")
    print(f"afil_markers         = {sum(n for rule, n in judged.items() if rule.startswith('AFil'))}")
    print(f"gfil_markers         = {sum(n for rule, n in judged.items() if rule.startswith('GFil'))}")
    print(f"verdict              = {'fail' if judged else 'pass'}")
    for rule, count in sorted(rules.items()):
        print(f"marker {rule:10} {count}" + ("" if rule in judged else "  left to the chip's fill"))
    return 1 if judged else 0


if __name__ == "__main__":
    sys.exit(main())
