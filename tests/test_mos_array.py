from pathlib import Path
from types import SimpleNamespace

import pytest

from sasprim.devices import MosUnit, Rect, generator_rules
from sasprim.mos_array import _farthest_from_ring, plan_mos_array
from sasprim.rules import rule
from sasprim.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent


def plan(name):
    return plan_mos_array(load_spec(ROOT / "specs" / f"{name}.yaml"))


SQUARE = SimpleNamespace(diffusion=Rect(-1.0, -0.5, 1.0, 0.5), well=Rect(-1.5, -1.0, 1.5, 1.0))


@pytest.mark.parametrize("rows, cols, bottom, top, distance", [
    (1, 1, -2.0, 2.0, 2.0),
    (1, 3, -2.0, 2.0, 2.0),
    (5, 3, -2.0, 10.0, 5.0),
    (5, 1, -2.0, 10.0, 2.0),
])
def test_farthest_from_ring_by_hand(rows, cols, bottom, top, distance):
    # the ring lies 1 um outside the diffusion of the outer columns, at x = -2 and 3 cols - 1
    assert _farthest_from_ring(SQUARE, 3.0, 2.0, rows, cols, bottom, top) == pytest.approx(distance)


def strips(layout, layer):
    return sorted((shape.rect.x1 + shape.rect.x2) / 2 for shape in layout.shapes if shape.layer == layer)


def test_wide_nmos_array_gets_ties_between_columns():
    layout = plan("bias_nmirror")
    ties = strips(layout, "hvpsd")
    assert len(ties) == 6
    unit = MosUnit(1.0, 10.0, generator_rules("sg13_hv_nmos"))
    assert layout.pitch[0] > unit.well.x2 - unit.well.x1
    limit = rule("LU_b")
    for inst in layout.instances:
        left, right = inst.x + unit.diffusion.x1, inst.x + unit.diffusion.x2
        ring_left, ring_right = layout.bbox.x1, layout.bbox.x2
        reach = min([abs(x - left) for x in ties] + [abs(x - right) for x in ties]
                    + [left - ring_left, ring_right - right])
        assert reach < limit


def test_small_nmos_array_keeps_its_pitch():
    layout = plan("comparator_pair")
    assert strips(layout, "hvpsd") == []
    assert layout.pitch[0] == 4.8


def test_narrow_unit_stubs_stop_at_the_column_top():
    layout = plan("bias_startup")
    unit = MosUnit(0.3, 10.0, generator_rules("sg13_hv_pmos"))
    for inst in layout.instances:
        for side in (-1, 1):
            x = inst.x + side * unit.source_x
            stubs = [shape.rect for shape in layout.shapes if shape.layer == "metal1"
                     and shape.rect.x1 < x < shape.rect.x2 and shape.rect.y2 <= inst.y + 1.0
                     and shape.rect.y1 > layout.bbox.y1 + 2.0]
            assert stubs
            assert max(stub.y2 for stub in stubs) <= inst.y + unit.column_top + 1e-9


def test_row_is_one_row_in_spec_order():
    layout = plan("bias_startup")
    assert [inst.group for inst in sorted(layout.instances, key=lambda inst: inst.x)] == ["S1", "S2", "S3", "S4"]
    assert {inst.row for inst in layout.instances} == {0}


def test_every_port_has_one_strap_on_a_two_um_pitch():
    layout = plan("bias_nmirror")
    labels = {label.text: label for label in layout.labels}
    assert sorted(labels) == sorted(load_spec(ROOT / "specs" / "bias_nmirror.yaml").ports)
    xs = sorted((label.rect.x1 + label.rect.x2) / 2 for label in layout.labels)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 2.0 - 1e-9
