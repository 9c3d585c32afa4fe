# ==============================================================
#  test_probes.py  Rule probes: shapes, report reading and judge
# ==============================================================

import dataclasses
import os
import subprocess
import sys

import gdstk
import pytest

from lugs import probes
from lugs.probes import Marker, Probe, ProbeError
from lugs.rules import TABLE, rule

CASES = os.path.join(os.path.dirname(__file__), "cases", "probes")
FAKE  = os.path.join(CASES, "fake_run_drc.py")


def case(name):
    return os.path.join(CASES, name)


def layer(shapes, name):
    return [box for layer_name, box in shapes if layer_name == name]


def one(shapes, name):
    boxes = layer(shapes, name)
    assert len(boxes) == 1, f"{len(boxes)} {name} boxes"
    return boxes[0]


def overlap(first, second):
    return (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))


# --------------------------------------------------------------
#  Measures of the shape each rule probes
# --------------------------------------------------------------
# Each measure reads the probe's shapes the way the rule reads
# them, so that at and under can be compared in nanometres.

def width(name):
    return lambda shapes: one(shapes, name)[2] - one(shapes, name)[0]


def gap(first, second):
    def measure(shapes):
        left, right = sorted(set(layer(shapes, first) + layer(shapes, second)))[:2]
        return right[0] - left[2]
    return measure


def margins(outer, inner):
    def measure(shapes):
        o, i = one(shapes, outer), inner(shapes)
        values = {i[0] - o[0], i[1] - o[1], o[2] - i[2], o[3] - i[3]}
        assert len(values) == 1, f"unequal margins {values}"
        return values.pop()
    return measure


def gate(shapes):
    return overlap(one(shapes, "Activ"), one(shapes, "GatPoly"))


def end_cap(shapes):
    return one(shapes, "GatPoly")[3] - one(shapes, "Activ")[3]


def contact_to_poly(shapes):
    return one(shapes, "GatPoly")[0] - one(shapes, "Cont")[2]


def pad_contact_to_activ(shapes):
    return one(shapes, "Activ")[0] - one(shapes, "Cont")[2]


def gate_to_psd(shapes):
    return one(shapes, "pSD")[0] - gate(shapes)[2]


def metal_endcap(shapes):
    metal, contact = one(shapes, "Metal1"), one(shapes, "Cont")
    assert (metal[1], metal[3]) == (contact[1], contact[3])
    assert contact[0] - metal[0] == metal[2] - contact[2]
    return contact[0] - metal[0]


MEASURES = {
    "NW.c":   margins("NWell", lambda shapes: one(shapes, "Activ")),
    "NW.d":   gap("NWell", "Activ"),
    "NW.e":   margins("NWell", lambda shapes: one(shapes, "Activ")),
    "NW.f":   gap("NWell", "Activ"),
    "Act.a":  width("Activ"),
    "Act.b":  gap("Activ", "Activ"),
    "Gat.a":  width("GatPoly"),
    "Gat.b":  gap("GatPoly", "GatPoly"),
    "Gat.c":  end_cap,
    "Gat.d":  gap("GatPoly", "Activ"),
    "pSD.a":  width("pSD"),
    "pSD.c":  margins("pSD", lambda shapes: one(shapes, "Activ")),
    "pSD.c1": margins("pSD", lambda shapes: one(shapes, "Activ")),
    "pSD.d":  gap("pSD", "Activ"),
    "pSD.d1": gap("pSD", "Activ"),
    "pSD.i":  margins("pSD", gate),
    "pSD.j":  gate_to_psd,
    "Cnt.a":  width("Cont"),
    "Cnt.b":  gap("Cont", "Cont"),
    "Cnt.c":  margins("Activ", lambda shapes: one(shapes, "Cont")),
    "Cnt.d":  margins("GatPoly", lambda shapes: one(shapes, "Cont")),
    "Cnt.e":  pad_contact_to_activ,
    "Cnt.f":  contact_to_poly,
    "M1.a":   width("Metal1"),
    "M1.b":   gap("Metal1", "Metal1"),
    "M1.e":   gap("Metal1", "Metal1"),
    "M1.c1":  metal_endcap,
}

LENGTH_RULES = [entry for entry in TABLE if entry.kind != "area"]


# --------------------------------------------------------------
#  Geometry
# --------------------------------------------------------------

def test_every_table_entry_has_a_probe_and_a_measure():
    assert set(probes.SPECS) == {entry.name for entry in TABLE}
    assert set(MEASURES) == {entry.name for entry in LENGTH_RULES}


@pytest.mark.parametrize("entry", LENGTH_RULES, ids=lambda entry: entry.name)
def test_at_probe_meets_the_rule_and_under_probe_is_one_step_below(entry):
    measure = MEASURES[entry.name]
    at, under = (measure(probes.probe_shapes(entry, side)) for side in probes.SIDES)
    assert (at, under) == (entry.nm, entry.nm - 5)


@pytest.mark.parametrize("entry", LENGTH_RULES, ids=lambda entry: entry.name)
def test_a_value_lowered_by_one_step_draws_the_under_probe_as_at_probe(entry):
    lowered = dataclasses.replace(entry, value=round(entry.value - 0.005, 6))
    assert probes.probe_shapes(lowered, "at") == probes.probe_shapes(entry, "under")


def test_contact_probe_is_a_square_one_step_smaller():
    at, under = (one(probes.probe_shapes(rule("Cnt.a"), side), "Cont") for side in probes.SIDES)
    assert (at[2] - at[0], at[3] - at[1]) == (160, 160)
    assert (under[2] - under[0], under[3] - under[1]) == (155, 155)


def test_area_probe_meets_the_area_and_under_probe_is_one_step_shorter():
    at, under = (one(probes.probe_shapes(rule("M1.d"), side), "Metal1") for side in probes.SIDES)
    assert (at[2] - at[0], at[3] - at[1]) == (300, 300)
    assert (under[2] - under[0], under[3] - under[1]) == (300, 295)


@pytest.mark.parametrize("value", [0.085, 0.0899, 0.089, 0.091])
def test_area_probe_of_another_value_stays_just_above_it(value):
    entry = dataclasses.replace(rule("M1.d"), value=value)
    at, under = (one(probes.probe_shapes(entry, side), "Metal1") for side in probes.SIDES)
    target = round(value * 1e6)
    assert (at[2] - at[0]) * (at[3] - at[1]) >= target
    assert (under[2] - under[0]) * (under[3] - under[1]) < target
    assert (at[3] - at[1]) - (under[3] - under[1]) == 5


def test_area_probe_of_a_lowered_value_is_under_the_kit_value():
    lowered = dataclasses.replace(rule("M1.d"), value=0.085)
    metal = one(probes.probe_shapes(lowered, "at"), "Metal1")
    assert (metal[2] - metal[0]) * (metal[3] - metal[1]) < rule("M1.d").nm


def test_probes_are_on_the_grid_inside_their_own_windows_and_apart():
    found = probes.build_probes()
    assert len(found) == 2 * len(TABLE)
    windows = [probe.window for probe in found]
    for probe in found:
        assert all(value % 5 == 0 for _, box in probe.shapes for value in box)
        assert probes.inside(probes.bounds(probe.shapes), probe.window)
    for index, window in enumerate(windows):
        assert not any(probes.overlaps(window, other) for other in windows[index + 1:])


def test_a_rule_without_a_probe_fails():
    entry = dataclasses.replace(rule("Act.a"), name="Act.x")
    with pytest.raises(ProbeError, match="Act.x"):
        probes.build_probes([entry])


def test_an_unknown_side_fails():
    with pytest.raises(ProbeError, match="side"):
        probes.probe_shapes(rule("Act.a"), "over")


def test_the_gds_holds_every_shape_in_the_top_cell(tmp_path):
    found = probes.build_probes()
    path = str(tmp_path / "probes.gds")
    probes.write_gds(found, path)
    library = gdstk.read_gds(path)
    top, = library.top_level()
    assert top.name == probes.TOP_CELL
    assert len(top.polygons) == sum(len(probe.shapes) for probe in found)
    layers = {(polygon.layer, polygon.datatype) for polygon in top.polygons}
    assert layers == {(31, 0), (1, 0), (5, 0), (14, 0), (6, 0), (8, 0)}


# --------------------------------------------------------------
#  Judge
# --------------------------------------------------------------

AT    = (0, 0, 10000, 10000)
UNDER = (20000, 0, 30000, 10000)
OTHER = (40000, 0, 50000, 10000)
PAIR  = [Probe("Act.a", "at", AT, ()), Probe("Act.a", "under", UNDER, ()),
         Probe("Act.b", "at", OTHER, ()), Probe("Act.b", "under", (60000, 0, 70000, 10000), ())]
RULES = {"Act.a", "Act.b"}


def marker(rule_name, x, y=5000):
    return Marker(rule_name, (x, y, x + 145, y + 1000))


def verdict(markers, categories=RULES):
    return probes.judge(PAIR, categories, markers)[0]


def test_under_marker_and_clean_at_probe_pass():
    result = verdict([marker("Act.a", 25000)])
    assert (result.status, result.at, result.under) == ("pass", 0, 1)


def test_under_probe_without_a_marker_fails():
    result = verdict([])
    assert result.status == "fail" and "under" in result.reason


def test_at_probe_with_a_marker_fails():
    result = verdict([marker("Act.a", 5000), marker("Act.a", 25000)])
    assert (result.status, result.at, result.under) == ("fail", 1, 1)


def test_at_probe_with_a_marker_and_a_bare_under_probe_fail():
    result = verdict([marker("Act.a", 5000)])
    assert (result.status, result.at, result.under) == ("fail", 1, 0)


def test_a_marker_of_another_rule_in_the_window_does_not_count():
    assert verdict([marker("Act.b", 5000), marker("Act.a", 25000)]).status == "pass"
    assert verdict([marker("Act.b", 25000)]).status == "fail"


def test_a_marker_of_the_rule_in_another_window_does_not_count():
    result = verdict([marker("Act.a", 45000)])
    assert (result.status, result.at, result.under) == ("fail", 0, 0)
    assert verdict([marker("Act.a", 45000), marker("Act.a", 25000)]).status == "pass"


def test_a_marker_touching_the_window_edge_counts_and_one_nm_beyond_does_not():
    touching = Marker("Act.a", (30000, 5000, 30100, 5100))
    beyond = Marker("Act.a", (30001, 5000, 30100, 5100))
    assert verdict([touching]).under == 1
    assert verdict([beyond]).under == 0


def test_a_rule_without_a_category_is_not_judged():
    result = verdict([], categories={"Act.b"})
    assert result.status == "not judged" and "no Act.a category" in result.reason


def test_a_rule_missing_its_under_probe_fails():
    with pytest.raises(ProbeError, match="Act.a"):
        probes.judge(PAIR[:1], RULES, [])


def test_summary_counts_in_both_orders_and_needs_a_pending_row():
    passed = probes.Verdict("Act.a", 0, 1, "pass", "")
    failed = probes.Verdict("Act.b", 1, 1, "fail", "at")
    unjudged = probes.Verdict("M1.d", 0, 0, "not judged", "no category")
    for verdicts in ([passed, failed], [failed, passed]):
        assert probes.summary(verdicts, {}) == ("probes: 1 passed, 1 failed, 0 not judged", False)
    assert probes.summary([passed, unjudged], {}) == ("probes: 1 passed, 0 failed, 1 not judged", False)
    assert probes.summary([unjudged, passed], {"plan:probe:M1.d": "deck has no check"})[1] is True


def test_a_failing_probe_prints_probe_fail_and_its_rule():
    lines = probes.table_lines([probes.Verdict("Act.b", 1, 1, "fail", "at-rule probe has 1 Act.b marker")], {})
    assert "PROBE FAIL Act.b" in lines[1]
    lines = probes.table_lines([probes.Verdict("M1.d", 0, 0, "not judged", "no category")], {})
    assert "not judged" in lines[1] and "PROBE FAIL" not in lines[1]


def test_pending_rows_are_keyed_by_their_first_column(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# plan:probe:Act.a  commented out\n"
                    "plan:probe:M1.d      the open deck has no check\n"
                    "plan:probe:Gat.c\n"
                    "lugs:drc:x           names plan:probe:Act.b in its reason\n")
    rows = probes.pending_rows(path)
    assert rows == {"plan:probe:M1.d": "the open deck has no check", "plan:probe:Gat.c": "",
                    "lugs:drc:x": "names plan:probe:Act.b in its reason"}
    unjudged = [probes.Verdict(name, 0, 0, "not judged", "") for name in ("Gat.c", "Act.b")]
    assert probes.summary(unjudged, rows)[1] is False


def test_a_missing_pending_file_fails(tmp_path):
    with pytest.raises(OSError):
        probes.pending_rows(tmp_path / "absent")


# --------------------------------------------------------------
#  Report reading
# --------------------------------------------------------------

def test_a_report_gives_rules_and_marker_boxes_in_nm():
    categories, markers = probes.read_report(case("markers.lyrdb"))
    assert categories == {"Act.a", "Act.b", "M1.d"}
    assert sorted(markers, key=lambda m: (m.rule, m.box)) == [
        Marker("Act.a", (20000, -500, 20145, 500)),
        Marker("Act.b", (-2000, -3000, -1000, -2500)),
        Marker("Act.b", (0, 0, 1500, 1000)),
        Marker("M1.d", (40000, 0, 40300, 0)),
    ]


BAD_REPORTS = [
    ("absent.lyrdb", "missing"),
    ("empty.lyrdb", "empty"),
    ("garbled.lyrdb", "not readable XML"),
    ("not_a_report.lyrdb", "not a KLayout report"),
    ("no_categories.lyrdb", "no rule categories"),
    ("no_location.lyrdb", "without a location"),
    ("other_cell.lyrdb", "in cell probe_act_a"),
    ("undeclared_rule.lyrdb", "cannot load"),
]


def test_a_marker_of_another_cell_is_read_when_no_top_is_asked():
    _, markers = probes.read_report(case("other_cell.lyrdb"), top=None)
    assert [marker.rule for marker in markers] == ["Act.a"]


@pytest.mark.parametrize("name, message", BAD_REPORTS)
def test_a_bad_report_fails(name, message):
    with pytest.raises(ProbeError, match=message):
        probes.read_report(case(name))


# --------------------------------------------------------------
#  DRC run
# --------------------------------------------------------------

VIOLATIONS = ("ERROR | --- KLayout DRC Check Failed: Violations were detected in the layout. ---\n"
              "ERROR | Violated rules are : {'Act.a', 'Act.b', 'M1.d'}\n")


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "drc"
    folder.mkdir()
    (folder / "probes_lugs_probes_full.lyrdb").write_bytes(open(case("markers.lyrdb"), "rb").read())
    (folder / "probes_lugs_probes_sg13g2_maximal.log").write_text("... completed in 0.1 seconds\n")
    return folder


def check(folder, code=1, output=VIOLATIONS):
    return probes.check_run(code, output, str(folder), str(folder / "probes.gds"), FAKE)


def test_a_run_with_markers_and_every_part_is_read(run_folder):
    categories, markers = check(run_folder)
    assert len(markers) == 4 and "M1.d" in categories


def test_a_runner_that_exits_one_without_its_verdict_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LUGS_FAKE_VERDICT", "none")
    monkeypatch.setenv("LUGS_FAKE_REPORT", case("markers.lyrdb"))
    with pytest.raises(ProbeError, match="exited 1"):
        probes.run_drc(str(tmp_path / "probes.gds"), str(tmp_path / "drc"), run_drc=FAKE)


def test_a_runner_that_exits_two_fails(run_folder):
    with pytest.raises(ProbeError, match="exited 2"):
        check(run_folder, code=2)


def test_a_clean_verdict_with_a_non_zero_exit_fails(run_folder):
    with pytest.raises(ProbeError, match="exited 1"):
        check(run_folder, output="INFO | No DRC violations detected in the layout.\n")


def test_a_failed_part_fails_even_with_the_marker_verdict(run_folder):
    output = "sg13g2_maximal generated an exception: exit status 1\n" + VIOLATIONS
    with pytest.raises(ProbeError, match="failed part"):
        check(run_folder, output=output)
    with pytest.raises(ProbeError, match="failed part"):
        check(run_folder, code=0, output="Traceback (most recent call last):\nNo DRC violations detected\n")


def test_a_part_without_its_log_fails(run_folder):
    (run_folder / "probes_lugs_probes_sg13g2_maximal.log").unlink()
    with pytest.raises(ProbeError, match="left no log"):
        check(run_folder)


def test_a_part_that_did_not_complete_fails(run_folder):
    (run_folder / "probes_lugs_probes_sg13g2_maximal.log").write_text("Executing rule M1.d\n")
    with pytest.raises(ProbeError, match="did not complete"):
        check(run_folder)


def test_a_missing_merged_report_fails(run_folder):
    (run_folder / "probes_lugs_probes_full.lyrdb").unlink()
    with pytest.raises(ProbeError, match="missing"):
        check(run_folder)


def test_a_report_that_disagrees_with_the_verdict_fails(run_folder):
    with pytest.raises(ProbeError, match="disagrees"):
        check(run_folder, output=VIOLATIONS.replace("'M1.d'", "'M1.a'"))
    with pytest.raises(ProbeError, match="disagrees"):
        check(run_folder, code=0, output="INFO | No DRC violations detected in the layout.\n")


def test_an_unreadable_verdict_list_fails(run_folder):
    with pytest.raises(ProbeError, match="violated rules"):
        check(run_folder, output=VIOLATIONS.replace("{'Act.a', 'Act.b', 'M1.d'}", "{'Act.a', "))


def test_a_run_is_given_no_time_out(tmp_path, monkeypatch):
    calls = []

    def record(command, **options):
        calls.append(options)
        return subprocess.CompletedProcess(command, 2, "", "")
    monkeypatch.setattr(probes.subprocess, "run", record)
    with pytest.raises(ProbeError, match="exited 2"):
        probes.run_drc(str(tmp_path / "probes.gds"), str(tmp_path / "drc"), run_drc=FAKE)
    assert len(calls) == 1 and "timeout" not in calls[0]


def test_a_clean_runner_that_leaves_no_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LUGS_FAKE_EXIT", "0")
    monkeypatch.setenv("LUGS_FAKE_VERDICT", "clean")
    with pytest.raises(ProbeError, match="missing"):
        probes.run_drc(str(tmp_path / "probes.gds"), str(tmp_path / "drc"), run_drc=FAKE)


def test_a_runner_that_exits_two_without_a_report_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("LUGS_FAKE_EXIT", "2")
    monkeypatch.setenv("LUGS_FAKE_VERDICT", "none")
    with pytest.raises(ProbeError, match="exited 2"):
        probes.run_drc(str(tmp_path / "probes.gds"), str(tmp_path / "drc"), run_drc=FAKE)


def test_another_top_cell_is_read_under_its_own_name(tmp_path, monkeypatch):
    monkeypatch.setenv("LUGS_FAKE_REPORT", case("markers.lyrdb"))
    with pytest.raises(ProbeError, match="not in lugs_drc_alone"):
        probes.run_drc(str(tmp_path / "probes.gds"), str(tmp_path / "drc"), run_drc=FAKE, top="lugs_drc_alone")


def test_a_missing_runner_fails(tmp_path):
    with pytest.raises(ProbeError, match="no run_drc.py"):
        probes.run_drc(str(tmp_path / "probes.gds"), str(tmp_path / "drc"), run_drc=str(tmp_path / "run_drc.py"))


def test_the_kit_parts_include_the_tables_and_the_extra_rules():
    parts = probes.kit_parts()
    for name in ("nwell", "activ", "gatpoly", "psd", "cont", "metal1", "sg13g2_maximal"):
        assert name in parts


# --------------------------------------------------------------
#  Command with the stand-in runner
# --------------------------------------------------------------

def write_report(path, categories, markers):
    lines = ['<?xml version="1.0" encoding="utf-8"?>', "<report-database>",
             f" <top-cell>{probes.TOP_CELL}</top-cell>", " <categories>"]
    lines += [f"  <category><name>{name}</name><categories></categories></category>" for name in sorted(categories)]
    lines += [" </categories>", " <cells>",
              f"  <cell><name>{probes.TOP_CELL}</name><variant/><layout-name/><references></references></cell>",
              " </cells>", " <items>"]
    for rule_name, box in markers:
        value = "box: ({:g},{:g};{:g},{:g})".format(*(v / 1000 for v in box))
        lines.append(f"  <item><category>'{rule_name}'</category><cell>{probes.TOP_CELL}</cell>"
                     f"<values><value>{value}</value></values></item>")
    lines += [" </items>", "</report-database>"]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def under_markers(skip=()):
    windows = [probe for probe in probes.build_probes() if probe.side == "under" and probe.rule not in skip]
    return [(probe.rule, probes.bounds(probe.shapes)) for probe in windows]


def command(tmp_path, monkeypatch, capsys, report, pending=""):
    monkeypatch.setenv("LUGS_FAKE_REPORT", report)
    (tmp_path / "pending").write_text(pending)
    code = probes.main(["--out", str(tmp_path / "out"), "--report", str(tmp_path / "reports" / "probes.txt"),
                        "--pending", str(tmp_path / "pending")], run_drc_path=FAKE)
    return code, capsys.readouterr().out


def test_command_passes_when_every_under_probe_has_its_marker(tmp_path, monkeypatch, capsys):
    names = {entry.name for entry in TABLE}
    report = write_report(tmp_path / "full.lyrdb", names, under_markers())
    code, out = command(tmp_path, monkeypatch, capsys, report)
    assert code == 0
    assert out.splitlines()[-1] == f"probes: {len(TABLE)} passed, 0 failed, 0 not judged"
    assert (tmp_path / "reports" / "probes.txt").read_text() == out
    assert os.path.isfile(tmp_path / "out" / "lugs_probes.gds")


def test_command_prints_probe_fail_for_an_at_probe_marker(tmp_path, monkeypatch, capsys):
    names = {entry.name for entry in TABLE}
    at = next(probe for probe in probes.build_probes() if probe.rule == "Gat.c" and probe.side == "at")
    markers = under_markers() + [("Gat.c", probes.bounds(at.shapes))]
    code, out = command(tmp_path, monkeypatch, capsys, write_report(tmp_path / "full.lyrdb", names, markers))
    assert code == 1
    assert [line for line in out.splitlines() if "PROBE FAIL" in line] == [
        "Gat.c    fail  pass     1/1     PROBE FAIL Gat.c: at-rule probe has 1 Gat.c marker"]
    assert out.splitlines()[-1] == f"probes: {len(TABLE) - 1} passed, 1 failed, 0 not judged"


def test_command_needs_a_pending_row_for_a_rule_not_judged(tmp_path, monkeypatch, capsys):
    names = {entry.name for entry in TABLE} - {"M1.c1"}
    report = write_report(tmp_path / "full.lyrdb", names, under_markers(skip={"M1.c1"}))
    code, out = command(tmp_path, monkeypatch, capsys, report)
    assert code == 1 and "M1.c1" in out and "not judged" in out and "PROBE FAIL" not in out
    code, out = command(tmp_path, monkeypatch, capsys, report, "plan:probe:M1.c1  the open deck has no check\n")
    assert code == 0 and out.splitlines()[-1].endswith("0 failed, 1 not judged")


def test_command_that_cannot_run_says_so_without_probe_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("LUGS_FAKE_PART_FAILS", "1")
    names = {entry.name for entry in TABLE}
    report = write_report(tmp_path / "full.lyrdb", names, under_markers())
    code, out = command(tmp_path, monkeypatch, capsys, report)
    assert code == 2 and out.startswith("probes: not run") and "PROBE FAIL" not in out
    assert not os.path.exists(tmp_path / "reports" / "probes.txt")


# --------------------------------------------------------------
#  Whole probe run in the kit's DRC (slow, about a minute)
# --------------------------------------------------------------
# Select it alone with -k slow.

def test_slow_every_probe_is_judged_and_passes_in_the_kit_drc(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lugs.probes", "--out", str(tmp_path / "out"),
                             "--report", str(tmp_path / "probes.txt")],
                            capture_output=True, text=True,
                            cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == f"probes: {len(TABLE)} passed, 0 failed, 0 not judged"
