import dataclasses
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from sasprim.devices import Rect
from sasprim.outline import OutlineError, candidates, drawn_box, fit, miss
from sasprim.patterns import PatternError, _forced_shape, common_centroid
from sasprim.render import planner
from sasprim.spec import load_spec
from spec_cases import edited, refusal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STRING = CASES / "outline" / "short_string.yaml"


def spec_with(**changes):
    return edited(STRING, **changes)


def error_of(data):
    return refusal(load_spec, data)


def box(width, height):
    return Rect(0.0, 0.0, width, height)


# spec key

def test_aim_loads():
    assert load_spec(STRING).outline == {"height": 75.0}
    assert load_spec(spec_with(outline=None)).outline is None


@pytest.mark.parametrize("outline, key", [
    ({"height": 75, "width": 40}, "outline"),
    ({}, "outline"),
    ({"depth": 3}, "outline.depth"),
    ({"height": 0}, "outline.height"),
    ({"aspect": -1.0}, "outline.aspect"),
    ({"height": "tall"}, "outline.height"),
    ("75", "outline"),
])
def test_bad_aim_is_refused(outline, key):
    assert error_of(spec_with(outline=outline)).key == key


def test_fixed_patterns_take_no_aim():
    data = yaml.safe_load((ROOT / "specs" / "opamp_pair.yaml").read_text())
    data["outline"] = {"aspect": 1.0}
    assert error_of(data).key == "outline"


# forced core rows

def test_forced_rows_set_the_core():
    placement = common_centroid([22], ["R"], True, rows=2)
    assert (placement.rows, placement.cols) == (4, 13)
    assert placement.centroid("R") == placement.centre()


def test_even_rows_cannot_centre_an_odd_group():
    assert _forced_shape(7, True, 2) is None
    assert _forced_shape(7, True, 3) == (3, 3)


def test_rows_beyond_every_multiplier_are_refused():
    with pytest.raises(PatternError, match="in 100 core rows"):
        common_centroid([1], ["A"], False, rows=100)


@pytest.mark.parametrize("rows", [0, -1, 1.5, True])
def test_garbled_rows_are_refused(rows):
    with pytest.raises(PatternError, match="core rows"):
        common_centroid([4], ["A"], True, rows=rows)


def test_candidates_keep_the_multiplier():
    spec = load_spec(STRING)
    counts = {c.core_rows: c.placement() for c in candidates(spec)}
    assert sorted(counts) == [1, 2, 3, 4, 8]
    assert all(p.multiplier == 1 and p.count("R") == 8 for p in counts.values())


# choice

def test_miss_is_a_log_ratio_either_way():
    assert miss(box(10, 50), {"height": 100}) == pytest.approx(miss(box(10, 200), {"height": 100}))
    assert miss(box(30, 10), {"width": 30}) == 0
    assert miss(box(30, 10), {"aspect": 3}) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("heights", [(60.0, 90.0), (90.0, 60.0)])
def test_nearest_outline_wins_in_either_order(heights):
    spec = load_spec(spec_with(outline={"height": 80}))
    rows = [c.core_rows for c in candidates(spec)][:2]
    drawn = dict(zip(rows, heights))

    def plan(candidate):
        height = drawn.get(candidate.core_rows, 1000.0)
        return dataclasses.replace(FakeLayout(), shapes=[FakeShape(box(10, height))])

    chosen = fit(spec, plan)
    assert drawn[chosen.core_rows] == 90.0


def test_equal_miss_goes_to_the_smaller_area():
    spec = load_spec(spec_with(outline={"height": 50}))
    rows = [c.core_rows for c in candidates(spec)]
    widths = dict(zip(rows, [40.0, 20.0, 30.0, 50.0, 60.0]))

    def plan(candidate):
        return FakeLayout(shapes=[FakeShape(box(widths[candidate.core_rows], 50.0))])

    assert widths[fit(spec, plan).core_rows] == 20.0


def test_shape_the_writer_refuses_is_passed_over():
    spec = load_spec(spec_with(outline={"height": 10}))

    def plan(candidate):
        if candidate.core_rows == 1:
            raise ValueError("nets: no free column gap for a jumper of R_1")
        return FakeLayout(shapes=[FakeShape(box(10, 20.0 * candidate.core_rows))])

    assert fit(spec, plan).core_rows == 2


def test_every_shape_refused_raises_the_first_refusal():
    spec = load_spec(STRING)

    def plan(candidate):
        raise ValueError(f"guard_ring: refused with {candidate.core_rows} rows")

    with pytest.raises(ValueError, match="refused with 1 rows"):
        fit(spec, plan)


def test_spec_without_aim_is_left_alone():
    spec = load_spec(spec_with(outline=None))
    assert fit(spec, lambda candidate: pytest.fail("planned without an aim")) is spec


def test_empty_plan_fails():
    with pytest.raises(OutlineError, match="no shapes"):
        drawn_box(FakeLayout())


@dataclasses.dataclass
class FakeShape:
    rect: Rect


@dataclasses.dataclass
class FakeLayout:
    name: str = "fake"
    shapes: list = dataclasses.field(default_factory=list)
    instances: list = dataclasses.field(default_factory=list)


# the plan against the built cell

@pytest.mark.parametrize("name", ["bias_resistor", "opamp_zero", "bias_nmirror", "bias_pmirror", "opamp_load"])
def test_drawn_outline_is_the_built_one(name):
    spec = load_spec(ROOT / "specs" / f"{name}.yaml")
    assert spec.outline is not None
    drawn = drawn_box(planner(spec)(fit(spec, planner(spec))))
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make first")
    layout = db.Layout()
    layout.read(str(path))
    built = layout.top_cell().dbbox()
    assert drawn.x2 - drawn.x1 == pytest.approx(built.width(), abs=0.01)
    assert drawn.y2 - drawn.y1 == pytest.approx(built.height(), abs=0.01)
    (aim, value), = spec.outline.items()
    assert miss(drawn, spec.outline) < 0.05
