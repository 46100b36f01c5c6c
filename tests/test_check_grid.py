import shutil

import klayout.db as db
import pytest

from sasprim.check import CheckError, check_layout, main
from sasprim.patterns import DUMMY
from sasprim.rules import DECK
from sasprim.spec import load_spec
from test_check import ROOT, built, mirror_array, placed_array, rule_failures, spec_of

DUMMIES_ON = sorted(path.stem for path in (ROOT / "specs").glob("*.yaml")
                    if "instances:" not in path.read_text() and load_spec(path).dummies)


def off_grid(group, at, offset, place):
    return f"grid: {group} unit at {at} is {offset} um off its grid position {place}"


def move_instance(layout, cell_name, origin, shift):
    """Move the one instance placed at origin (um) by shift (um)."""
    top = layout.cell(cell_name)
    at = db.DPoint(*origin)
    found = [inst for inst in top.each_inst() if inst.dcplx_trans.disp.to_p().distance(at) < 0.01]
    assert len(found) == 1
    found[0].transform(db.DTrans(*shift))


def moved_built(name, unit_at, shift):
    """A built cell with the instance that holds the unit at unit_at (um) moved by shift (um)."""
    layout, spec = built(name)
    top = layout.cell(name)
    point = db.DPoint(*unit_at)
    found = [inst for inst in top.each_inst() if inst.dbbox().contains(point)]
    assert len(found) == 1
    found[0].transform(db.DTrans(*shift))
    return check_layout(layout, name, spec)


# a part of the pitch

@pytest.mark.parametrize("unit, shift, message", [
    ((2, 0), (1800, 0), off_grid("dummy", "(13.800, 0.000)", "1.800", "(12.000, 0.000)")),
    ((0, 1), (0, 1500), off_grid("dummy", "(0.000, 6.500)", "1.500", "(0.000, 5.000)")),
])
def test_dummy_moved_by_part_of_the_pitch_fails(unit, shift, message):
    sketch, spec = mirror_array({unit: shift}, ring=False)
    report = sketch.check(spec)
    assert report.pitch == (6.0, 5.0)
    assert message in report.failures
    assert f"FAIL {message}" in report.lines()


@pytest.mark.parametrize("unit, shift, message", [
    ((4, 2), (-540, 0), off_grid("dummy", "(23.460, 10.000)", "0.540", "(24.000, 10.000)")),
    ((2, 3), (0, -450), off_grid("dummy", "(12.000, 14.550)", "0.450", "(12.000, 15.000)")),
])
def test_dummy_within_the_neighbour_tolerance_fails(unit, shift, message):
    # the neighbour rule counts the dummy as present, the grid rule does not
    sketch, spec = mirror_array({unit: shift}, ring=False)
    report = sketch.check(spec)
    assert report.missing == []
    assert report.failures == [message]


# the grid step

@pytest.mark.parametrize("shift, message", [
    ((5, 0), None),
    ((-5, 0), None),
    ((0, 5), None),
    ((5, -5), None),
    ((6, 0), off_grid("dummy", "(12.006, 0.000)", "0.006", "(12.000, 0.000)")),
    ((10, 0), off_grid("dummy", "(12.010, 0.000)", "0.010", "(12.000, 0.000)")),
    ((0, 10), off_grid("dummy", "(12.000, 0.010)", "0.010", "(12.000, 0.000)")),
    ((-10, 0), off_grid("dummy", "(11.990, 0.000)", "0.010", "(12.000, 0.000)")),
])
def test_grid_step_limit(shift, message):
    sketch, spec = mirror_array({(2, 0): shift}, ring=False)
    report = sketch.check(spec)
    assert report.failures == ([message] if message else [])


@pytest.mark.parametrize("unit, shift, message", [
    ((2, 1), (0, 1000), off_grid("PM6", "(12.000, 6.000)", "1.000", "(12.000, 5.000)")),
    ((1, 1), (10, 0), off_grid("PM5", "(6.010, 5.000)", "0.010", "(6.000, 5.000)")),
    ((3, 2), (0, -10), off_grid("PM5", "(18.000, 9.990)", "0.010", "(18.000, 10.000)")),
])
def test_real_unit_off_its_position_fails(unit, shift, message):
    sketch, spec = mirror_array({unit: shift}, ring=False)
    report = sketch.check(spec)
    assert rule_failures(report, "grid:") == [message]


def test_real_unit_within_one_step_passes():
    sketch, spec = mirror_array({(2, 1): (5, -5)}, ring=False)
    report = sketch.check(spec)
    assert report.ok, report.failures


# the worst first

@pytest.mark.parametrize("shifts, first, second", [
    ({(2, 0): (300, 0), (2, 3): (0, -200)},
     off_grid("dummy", "(12.300, 0.000)", "0.300", "(12.000, 0.000)"),
     off_grid("dummy", "(12.000, 14.800)", "0.200", "(12.000, 15.000)")),
    ({(2, 0): (200, 0), (2, 3): (0, -300)},
     off_grid("dummy", "(12.000, 14.700)", "0.300", "(12.000, 15.000)"),
     off_grid("dummy", "(12.200, 0.000)", "0.200", "(12.000, 0.000)")),
])
def test_worst_offset_comes_first(shifts, first, second):
    sketch, spec = mirror_array(shifts, ring=False)
    report = sketch.check(spec)
    assert report.failures == [first, second]


@pytest.mark.parametrize("shift, offset", [((40, 80), "0.080"), ((80, 40), "0.080"), ((-80, 40), "0.080")])
def test_offset_is_the_larger_of_x_and_y(shift, offset):
    sketch, spec = mirror_array({(2, 3): shift}, ring=False)
    report = sketch.check(spec)
    (failure,) = rule_failures(report, "grid:")
    assert f"is {offset} um off its grid position (12.000, 15.000)" in failure


# the origin

def test_array_moved_as_a_whole_passes():
    everything = {(col, row): (1003, -2007) for col in range(5) for row in range(4)}
    sketch, spec = mirror_array(everything, ring=False)
    report = sketch.check(spec)
    assert report.ok, report.failures
    (x, y), step = report.grid
    assert (x, y) == pytest.approx((1.003, -2.007))
    assert step == 0.005
    assert "grid origin: (1.0030, -2.0070) um, tolerance 0.005 um" in report.lines()
    assert "grid: every unit within 0.005 um of its position" in report.lines()


def test_column_moved_off_the_grid_fails_unit_by_unit():
    sketch, spec = mirror_array({(0, row): (100, 0) for row in range(4)}, ring=False)
    report = sketch.check(spec)
    assert report.grid[0] == (0.0, 0.0)
    assert rule_failures(report, "grid:") == [
        off_grid("dummy", f"(0.100, {y}.000)", "0.100", f"(0.000, {y}.000)") for y in (0, 5, 10, 15)]
    assert report.pitch == (6.0, 5.0)


def test_row_moved_off_the_grid_fails_unit_by_unit():
    sketch, spec = mirror_array({(col, 1): (0, 100) for col in range(5)}, ring=False)
    report = sketch.check(spec)
    assert report.pitch == (6.0, 5.0)
    groups = ("dummy", "PM5", "PM6", "PM7", "dummy")
    assert rule_failures(report, "grid:") == [
        off_grid(group, f"({6 * col}.000, 5.100)", "0.100", f"({6 * col}.000, 5.000)")
        for col, group in enumerate(groups)]


# where the rule applies

def test_rule_is_named_in_the_report():
    sketch, spec = mirror_array()
    report = sketch.check(spec)
    assert report.rules["grid"] == "checked, dummies are on"
    assert "grid: checked, dummies are on" in report.lines()


def test_array_with_dummies_off_is_not_held_to_the_grid():
    spec = spec_of("startup_row")
    report = placed_array(spec, {(1, 0): (0, 400)}).check(spec)
    assert report.ok, report.failures
    assert report.rules["grid"] == "not checked, dummies are off"
    assert report.grid is None


def test_single_row_with_dummies_on_has_no_grid():
    sketch, spec = mirror_array(ring=False, leave_out={(col, row) for col in range(5) for row in (0, 2, 3)})
    report = sketch.check(spec)
    assert report.grid is None
    assert rule_failures(report, "unit pitch cannot be found")
    assert not rule_failures(report, "grid:")


def test_missing_rule_deck_fails(monkeypatch, tmp_path):
    sketch, spec = mirror_array(ring=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CheckError, match="grid rule: rule file .* not found"):
        sketch.check(spec)


@pytest.mark.parametrize("text, message", [
    ("not json", "is not valid JSON"),
    ('{"drc_rules": {"M1_a": 0.16}}', "rule grid not found"),
    ('{"drc_rules": {"grid": "fine"}}', "rule grid has no numeric value"),
])
def test_garbled_rule_deck_fails(monkeypatch, tmp_path, text, message):
    sketch, spec = mirror_array(ring=False)
    deck = tmp_path / "nokit" / DECK
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CheckError, match=f"grid rule: .*{message}"):
        sketch.check(spec)


def test_array_with_dummies_off_needs_no_rule_deck(monkeypatch, tmp_path):
    spec = spec_of("single")
    sketch = placed_array(spec)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    report = sketch.check(spec)
    assert report.ok, report.failures


# built cells

def test_built_core_resistors_with_a_dummy_moved_along_its_length_fails(tmp_path, capsys):
    # the dummy's instance sits at (7.85, -3.54) um, its body centre at (8.1, 0) um
    gds = tmp_path / "core_resistors.gds"
    built("core_resistors")
    shutil.copy(ROOT / "build" / "gds" / "core_resistors.gds", gds)
    layout = db.Layout()
    layout.read(str(gds))
    move_instance(layout, "core_resistors", (7.85, -3.54), (0, 0.194))
    layout.write(str(gds))

    assert main(["core_resistors", "--gds", str(gds), "--spec", str(ROOT / "specs" / "core_resistors.yaml")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert "neighbours: all present" in out
    message = off_grid("dummy", "(8.100, 0.194)", "0.194", "(8.100, 0.000)")
    assert [line for line in out if line.startswith("FAIL ")] == [f"FAIL {message}", "FAIL core_resistors"]


@pytest.mark.parametrize("name, unit_at, shift, message", [
    ("core_resistors", (8.1, 0), (0.01, 0), off_grid("dummy", "(8.110, 0.000)", "0.010", "(8.100, 0.000)")),
    ("core_mirror", (0, 37.735), (0, 0.02), off_grid("dummy", "(0.000, 37.755)", "0.020", "(0.000, 37.735)")),
    ("bipolar_q3", (0, 13.42), (0.05, 0), off_grid("dummy", "(0.050, 13.420)", "0.050", "(0.000, 13.420)")),
])
def test_built_cell_with_a_moved_dummy_fails(name, unit_at, shift, message):
    report = moved_built(name, unit_at, shift)
    assert message in report.failures


@pytest.mark.parametrize("name", DUMMIES_ON)
def test_built_cells_sit_on_their_grid(name):
    layout, spec = built(name)
    report = check_layout(layout, name, spec)
    assert report.off_grid == []
    assert report.rules["grid"] == "checked, dummies are on"


def first_dummy(name):
    layout, spec = built(name)
    report = check_layout(layout, name, spec)
    dummies = [unit for unit in report.units if unit.group == DUMMY]
    assert dummies, f"{name} has no dummy units"
    dummy = min(dummies, key=lambda unit: (unit.box.center().y, unit.box.center().x))
    centre = dummy.box.center()
    return centre.x * report.dbu, centre.y * report.dbu


@pytest.mark.parametrize("shift", [(0.1, 0), (0, 0.1)])
@pytest.mark.parametrize("name", DUMMIES_ON)
def test_every_built_primitive_with_a_moved_dummy_fails(name, shift):
    report = moved_built(name, first_dummy(name), shift)
    assert any(failure.startswith("grid: dummy unit at") for failure in report.failures), report.failures
