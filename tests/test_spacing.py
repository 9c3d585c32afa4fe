# ==============================================================
#  test_spacing.py  Opposite-sense node spacing at and past S_MIN
# ==============================================================


import klayout.db as db
import pytest

from lugs import geometry, recipes, spacing
from lugs import template as t
from lugs.recipes import RECIPES, Recipe
from lugs.rings import NOT_CHECKED

GRID  = 5
DBU   = 0.001
SIZE  = 500


def box(x, y, size=SIZE):
    return db.Polygon(db.Box(x, y, x + size, y + size))


# --------------------------------------------------------------
#  Small cases
# --------------------------------------------------------------
# Two contacted diffusions, each with a Metal1 pad and a label;
# the second sits under pSD. Its corner is dx, dy past the first
# one's corner.

def write_case(path, name, dx, dy, labels=("A", "B")):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)

    def put(layer, shape):
        cell.shapes(layout.layer(*t.LAYERS[layer])).insert(shape)

    for index, (x, y) in enumerate(((0, 0), (SIZE + dx, SIZE + dy))):
        put("Activ", db.Box(x, y, x + SIZE, y + SIZE))
        put("Cont", db.Box(x + 170, y + 170, x + 330, y + 330))
        put("Metal1", db.Box(x + 100, y + 100, x + 400, y + 400))
        if index == 1:
            put("pSD", db.Box(x - 30, y - 30, x + SIZE + 30, y + SIZE + 30))
        if labels:
            put("Metal1.text", db.Text(labels[index], db.Trans(db.Vector(x + 250, y + 250))))
    layout.write(str(path))
    return str(path)


def case_nodes():
    return {"A": "high", "B": "low"}


# --------------------------------------------------------------
#  Least distance
# --------------------------------------------------------------

def test_exactly_s_min_apart_passes():
    least = spacing.least_distance([box(0, 0)], [box(SIZE + t.S_MIN, 0)])
    assert least.distance() == t.S_MIN
    assert spacing.meets(least.squared, DBU)


def test_one_grid_step_under_s_min_fails():
    least = spacing.least_distance([box(0, 0)], [box(SIZE + t.S_MIN - GRID, 0)])
    assert least.distance() == t.S_MIN - GRID
    assert not spacing.meets(least.squared, DBU)


def test_exactly_s_min_on_a_diagonal_passes():
    # 600 and 800 nm make 1000 nm corner to corner
    least = spacing.least_distance([box(0, 0)], [box(SIZE + 600, SIZE + 800)])
    assert least.squared == t.S_MIN ** 2
    assert spacing.meets(least.squared, DBU)


def test_one_grid_step_under_on_a_diagonal_fails():
    # 597 and 796 nm make 995 nm corner to corner
    least = spacing.least_distance([box(0, 0)], [box(SIZE + 597, SIZE + 796)])
    assert least.squared == (t.S_MIN - GRID) ** 2
    assert not spacing.meets(least.squared, DBU)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_least_of_unequal_distances_is_found_in_either_order(order):
    far, near = box(SIZE + 1500, 0), box(0, SIZE + 1200)
    others = [[far, near][index] for index in order]
    least = spacing.least_distance([box(0, 0)], others)
    assert least.distance() == 1200
    assert least.second == near


def test_a_distance_to_a_slanted_edge_is_exact():
    triangle = db.Polygon([db.Point(1000, 0), db.Point(1000, 1000), db.Point(2000, 0)])
    least = spacing.least_distance([db.Polygon([db.Point(0, 0), db.Point(0, 1000), db.Point(100, 1000)])],
                                   [triangle])
    assert least.squared == 900 ** 2


def test_meeting_polygons_are_zero_apart():
    assert spacing.least_distance([box(0, 0)], [box(SIZE, 0)]).squared == 0
    assert spacing.least_distance([box(0, 0, 2000)], [box(500, 500)]).squared == 0


def test_an_empty_side_gives_no_distance():
    assert spacing.least_distance([], [box(0, 0)]) is None
    assert spacing.least_distance(db.Region(), db.Region(db.Box(0, 0, 10, 10))) is None


@pytest.mark.parametrize("swap", [False, True])
def test_a_pair_reports_its_least_direction_in_either_order(swap):
    # n of A to p of B is 1500 nm, n of B to p of A is 1200 nm
    first = ("A", [box(0, 0)], [box(0, 5000)])
    second = ("B", [box(0, 5000 + SIZE + 1200)], [box(SIZE + 1500, 0)])
    pair = spacing.pair_spacing(*((second, first) if swap else (first, second)))
    assert pair.least.distance() == 1200
    assert (pair.n_node, pair.p_node) == ("B", "A")


def test_a_pair_without_facing_diffusions_has_no_distance():
    assert spacing.pair_spacing(("A", [box(0, 0)], []), ("B", [box(5000, 0)], [])) is None


# --------------------------------------------------------------
#  Cells from GDS
# --------------------------------------------------------------

@pytest.mark.parametrize("dx, dy, passed", [
    (t.S_MIN, -SIZE, True),
    (t.S_MIN - GRID, -SIZE, False),
    (600, 800, True),
    (597, 796, False),
])
def test_a_case_at_and_under_s_min_from_gds(tmp_path, dx, dy, passed):
    path = write_case(tmp_path / "case.gds", "case", dx, dy)
    verdicts = spacing.check_cell(path, "case", case_nodes())
    assert len(verdicts) == 1
    assert verdicts[0].passed == passed, verdicts[0].line()
    assert (spacing.SPACING_FAIL in verdicts[0].line()) != passed
    distance = (dx * dx + max(dy, 0) ** 2) ** 0.5 / 1000
    assert f"A-B {distance:.3f} um from n A" in verdicts[0].detail


def test_the_built_tie_passes_with_its_distance(built):
    verdicts = spacing.check_cell(str(built / "lugs_tie.gds"), "lugs_tie", RECIPES["lugs_tie"].nodes)
    assert len(verdicts) == 1 and verdicts[0].passed
    assert verdicts[0].detail.startswith("HI-LO 1.705 um from n LO")


def test_the_built_buffer_passes_with_its_inner_node(built):
    verdicts = spacing.check_cell(str(built / "lugs_buf_2.gds"), "lugs_buf_2", RECIPES["lugs_buf_2"].nodes)
    assert len(verdicts) == 1 and verdicts[0].passed
    assert verdicts[0].detail.startswith("X-n1 1.816 um from n X")


def named_inner(path, name, x, y):
    """The case with B's pin label turned into an inner node's name at x, y."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(name)
    labels = cell.shapes(layout.layer(*t.LAYERS["Metal1.text"]))
    for shape in [shape for shape in labels.each() if shape.text_string == "B"]:
        labels.erase(shape)
    cell.shapes(layout.layer(*t.LAYERS["Metal1.net"])).insert(db.Text("B", db.Trans(db.Vector(x, y))))
    layout.write(path)
    return path


def test_an_inner_node_named_on_metal1_is_found(tmp_path):
    path = write_case(tmp_path / "case.gds", "case", t.S_MIN, 0)
    named_inner(path, "case", 2 * SIZE + t.S_MIN - 250, SIZE + 250)
    verdicts = spacing.check_cell(path, "case", case_nodes())
    assert len(verdicts) == 1 and verdicts[0].passed, verdicts[0].line()
    assert verdicts[0].detail.startswith("A-B 1.000 um from n A")


def test_an_inner_node_named_off_its_metal_fails(tmp_path):
    path = write_case(tmp_path / "case.gds", "case", t.S_MIN, 0)
    named_inner(path, "case", 2 * SIZE + t.S_MIN + 250, SIZE + 250)
    verdicts = spacing.check_cell(path, "case", case_nodes())
    assert not verdicts[0].passed
    assert "node B is not a label on any extracted net" in verdicts[0].detail


@pytest.mark.parametrize("name, reason", [
    ("lugs_inv_1",   "one node (Y high), no pair to space"),
    ("lugs_nand2_1", "one node (Y high), no pair to space"),
    ("lugs_aoi21_1", "one node (Y high), no pair to space"),
    ("lugs_nor2_1",  "one node (Y high), no pair to space"),
    ("lugs_fill",    "no nodes, no pair to space"),
    ("lugs_fill_2",  "no nodes, no pair to space"),
])
def test_cells_without_a_pair_say_so(built, name, reason):
    verdicts = spacing.check_cell(str(built / f"{name}.gds"), name, RECIPES[name].nodes)
    assert [(v.passed, v.result, v.detail) for v in verdicts] == [(True, "no pair", reason)]


def test_same_sense_nodes_have_no_pair(tmp_path):
    path = write_case(tmp_path / "case.gds", "case", t.S_MIN, 0)
    verdicts = spacing.check_cell(path, "case", {"A": "high", "B": "high"})
    assert verdicts[0].result == "no pair"
    assert "no opposite-sense pair among A high, B high" in verdicts[0].detail


# --------------------------------------------------------------
#  Input that must fail
# --------------------------------------------------------------

def test_a_gds_without_labels_fails(tmp_path):
    path = write_case(tmp_path / "case.gds", "case", t.S_MIN, 0, labels=())
    verdicts = spacing.check_cell(path, "case", case_nodes())
    assert not verdicts[0].passed
    assert "no Metal1 text labels on 8/25" in verdicts[0].detail


def test_a_built_cell_stripped_of_labels_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "lugs_fill.gds"))
    layout.cell("lugs_fill").shapes(layout.layer(*t.LAYERS["Metal1.text"])).clear()
    layout.write(str(tmp_path / "lugs_fill.gds"))
    verdicts = spacing.check_cell(str(tmp_path / "lugs_fill.gds"), "lugs_fill", {})
    assert not verdicts[0].passed and verdicts[0].result == NOT_CHECKED


def test_an_unknown_node_fails(built):
    verdicts = spacing.check_cell(str(built / "lugs_tie.gds"), "lugs_tie", {"HI": "high", "LOW": "low"})
    assert not verdicts[0].passed
    assert "node LOW is not a label on any extracted net" in verdicts[0].detail


def test_two_nodes_on_one_net_fail(tmp_path):
    path = write_case(tmp_path / "case.gds", "case", t.S_MIN, 0, labels=("A", "A"))
    layout = db.Layout()
    layout.read(path)
    layout.cell("case").shapes(layout.layer(*t.LAYERS["Metal1.text"])).insert(
        db.Text("B", db.Trans(db.Vector(250, 250))))
    layout.write(path)
    verdicts = spacing.check_cell(path, "case", case_nodes())
    assert not verdicts[0].passed, verdicts[0].line()


def test_a_node_without_diffusion_fails(tmp_path):
    path = write_case(tmp_path / "case.gds", "case", t.S_MIN, 0)
    layout = db.Layout()
    layout.read(path)
    layout.cell("case").shapes(layout.layer(*t.LAYERS["Activ"])).clear()
    layout.write(path)
    verdicts = spacing.check_cell(path, "case", case_nodes())
    assert not verdicts[0].passed
    assert "has no diffusion in its net" in verdicts[0].detail


def test_a_missing_file_fails(tmp_path):
    verdicts = spacing.check_cell(str(tmp_path / "lugs_tie.gds"), "lugs_tie", RECIPES["lugs_tie"].nodes)
    assert not verdicts[0].passed and "no GDS at" in verdicts[0].detail
    assert verdicts[0].result == NOT_CHECKED and spacing.SPACING_FAIL not in verdicts[0].line()


# A misspelt sense once counted as the opposite of every other, so
# "hgih" against "high" made a pair and "hgih" alone passed.
@pytest.mark.parametrize("nodes, named", [
    ({"HI": "hgih", "LO": "low"},  "HI 'hgih'"),
    ({"HI": "high", "LO": "Low"},  "LO 'Low'"),
    ({"HI": "high", "LO": ""},     "LO ''"),
    ({"HI": "high", "LO": None},   "LO 'None'"),
    ({"HI": "high", "LO": "high "}, "LO 'high '"),
])
def test_a_sense_other_than_high_or_low_fails(built, nodes, named):
    verdicts = spacing.check_cell(str(built / "lugs_tie.gds"), "lugs_tie", nodes)
    assert [(v.passed, v.result) for v in verdicts] == [(False, NOT_CHECKED)]
    assert f"sense of {named} is neither high nor low" in verdicts[0].detail


def test_every_recipe_sense_is_high_or_low():
    for recipe in RECIPES.values():
        assert set(recipe.nodes.values()) <= set(spacing.SENSES), recipe.name


def test_a_garbled_file_fails(built, tmp_path):
    path = tmp_path / "lugs_tie.gds"
    path.write_bytes((built / "lugs_tie.gds").read_bytes()[:300])
    verdicts = spacing.check_cell(str(path), "lugs_tie", RECIPES["lugs_tie"].nodes)
    assert not verdicts[0].passed and "cannot read" in verdicts[0].detail


# --------------------------------------------------------------
#  Command
# --------------------------------------------------------------

def test_the_command_fails_on_a_misspelt_sense(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(recipes.RECIPES, "case", Recipe("case", sites=1, nodes={"A": "high", "B": "hgih"}))
    write_case(tmp_path / "case.gds", "case", t.S_MIN, 0)
    code = geometry.main(["case", "--gds", str(tmp_path), "--report", str(tmp_path / "geometry.txt")])
    output = capsys.readouterr().out
    assert code == 1
    assert "spacing  case           NOT CHECKED   spacing not checked, sense of B 'hgih'" in output


def test_the_command_fails_on_a_close_pair(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(recipes.RECIPES, "case", Recipe("case", sites=1, nodes=case_nodes()))
    write_case(tmp_path / "case.gds", "case", t.S_MIN - GRID, 0)
    code = geometry.main(["case", "--gds", str(tmp_path), "--report", str(tmp_path / "geometry.txt")])
    output = capsys.readouterr().out
    assert code == 1
    assert "spacing  case           SPACING FAIL  A-B 0.995 um" in output
