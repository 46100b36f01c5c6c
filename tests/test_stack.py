from pathlib import Path

import pytest

from sasprim.block import load_block, stacked
from sasprim.router import ROW_GAP, RouteError, plan_block
from sasprim.spec import SpecError
from test_block import CASES, error_of, proof
from test_router import RULES, block, draw_child, inside


def stack_block(nets, rows, instances, ports=()):
    plain = block(nets, [[]], instances, ports)
    slots = tuple(tuple(tuple(entry) if isinstance(entry, list) else entry for entry in row)
                  for row in rows)
    return type(plain)(**{**plain.__dict__, "rows": slots})


@pytest.fixture
def children(tmp_path):
    draw_child(tmp_path, "wide", 12, 6, [("A", 2, "both"), ("B", 10, "both")])
    draw_child(tmp_path, "flat", 8, 3, [("C", 2, "both"), ("D", 6, "both")])
    draw_child(tmp_path, "tall", 5, 14, [("E", 1.5, "both"), ("G", 3.5, "both")])
    return tmp_path


INSTANCES = {"XW": "wide", "XF": "flat", "XT": "tall"}
NETS = {"N1": ["XW.A", "XF.C"], "N2": ["XW.B", "XT.E"], "N3": ["XF.D", "XT.G"]}


# loader

def test_stack_loads_bottom_first():
    block = load_block(proof(rows=[[["XM", "XS"]]]), CASES)
    assert block.rows == ((("XM", "XS"),),)
    assert stacked(block.rows[0][0]) == ("XM", "XS")


@pytest.mark.parametrize("rows", [[[["XM"]], ["XS"]], [[["XM", "XS", "XM"]]], [[[]]]])
def test_stack_of_other_than_two_is_refused(rows):
    error = error_of(proof(rows=rows))
    assert error.key == "rows" and "two children" in error.message


def test_stack_with_unknown_instance_is_refused():
    assert "no instance 'XQ'" in error_of(proof(rows=[[["XM", "XQ"]], ["XS"]])).message


def test_instance_in_a_stack_and_a_slot_is_refused():
    assert "placed twice" in error_of(proof(rows=[[["XM", "XS"], "XS"]])).message


@pytest.mark.parametrize("entry", [{"XM": "XS"}, ["XM", ["XS"]], 3])
def test_garbled_stack_is_refused(entry):
    assert error_of(proof(rows=[[entry]])).key == "rows"


# router

def test_stacked_children_share_a_slot(children):
    layout = plan_block(stack_block(NETS, [[["XW", "XF"], "XT"]], INSTANCES), children)
    boxes = {p.instance: p.box for p in layout.placements}
    wide, flat, tall = boxes["XW"], boxes["XF"], boxes["XT"]
    assert flat.x1 == wide.x1
    assert flat.y1 == pytest.approx(wide.y2 + ROW_GAP)
    assert tall.x1 == pytest.approx(wide.x2 + ROW_GAP)
    assert tall.y1 == wide.y1
    assert {p.row for p in layout.placements} == {0}


def test_row_is_as_tall_as_its_tallest_stack(tmp_path):
    draw_child(tmp_path, "wide", 12, 6, [("A", 2, "both"), ("B", 10, "both")])
    draw_child(tmp_path, "flat", 8, 9, [("C", 2, "both"), ("D", 6, "both")])
    draw_child(tmp_path, "tall", 5, 14, [("E", 1.5, "both"), ("G", 3.5, "both")])
    layout = plan_block(stack_block(NETS, [[["XW", "XF"], "XT"]], INSTANCES), tmp_path)
    boxes = {p.instance: p.box for p in layout.placements}
    assert boxes["XF"].y2 - boxes["XW"].y1 == pytest.approx(6 + ROW_GAP + 9)
    channel_above = [s for s in layout.shapes if s.owner.startswith("track") and s.box.y1 > boxes["XF"].y2]
    assert channel_above


def test_lower_child_goes_down_and_upper_child_goes_up(children):
    layout = plan_block(stack_block(NETS, [[["XW", "XF"], "XT"]], INSTANCES), children)
    boxes = {p.instance: p.box for p in layout.placements}
    for shape in layout.shapes:
        if shape.layer == "metal5" and shape.owner.startswith("XW."):
            assert shape.box.y2 < boxes["XW"].y1
        if shape.layer == "metal5" and shape.owner.startswith("XF."):
            assert shape.box.y1 > boxes["XF"].y2
    for shape in layout.shapes:
        for child in layout.placements:
            assert not shape.box.overlaps(child.box), (shape.owner, child.instance)


def test_lower_child_strap_on_its_top_edge_only_is_refused(tmp_path):
    draw_child(tmp_path, "wide", 12, 6, [("A", 2, "top"), ("B", 10, "both")])
    draw_child(tmp_path, "flat", 8, 3, [("C", 2, "both"), ("D", 6, "both")])
    draw_child(tmp_path, "tall", 5, 14, [("E", 1.5, "both"), ("G", 3.5, "both")])
    with pytest.raises(RouteError, match="XW.A: the bottom child of a stack must bring its strap to its bottom edge"):
        plan_block(stack_block(NETS, [[["XW", "XF"], "XT"]], INSTANCES), tmp_path)


def test_upper_child_strap_on_its_bottom_edge_only_is_refused(tmp_path):
    draw_child(tmp_path, "wide", 12, 6, [("A", 2, "both"), ("B", 10, "both")])
    draw_child(tmp_path, "flat", 8, 3, [("C", 2, "bottom"), ("D", 6, "both")])
    draw_child(tmp_path, "tall", 5, 14, [("E", 1.5, "both"), ("G", 3.5, "both")])
    with pytest.raises(RouteError, match="XF.C: the top child of a stack must bring its strap to its top edge"):
        plan_block(stack_block(NETS, [[["XW", "XF"], "XT"]], INSTANCES), tmp_path)


@pytest.mark.parametrize("order", [("XW", "XF"), ("XF", "XW")])
def test_slot_is_as_wide_as_its_widest_child(children, order):
    layout = plan_block(stack_block(NETS, [[list(order), "XT"]], INSTANCES), children)
    boxes = {p.instance: p.box for p in layout.placements}
    assert boxes["XT"].x1 == pytest.approx(boxes["XW"].x1 + 12 + ROW_GAP)
    assert inside(boxes[order[1]], layout.box)
