from pathlib import Path

import klayout.db as db
import pytest

from sasprim.block import is_block, load_any

ROOT = Path(__file__).resolve().parent.parent
SPECS = sorted((ROOT / "specs").glob("*.yaml"))

METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
STRAP_SPACE = 0.6
STRAP_PITCH = 2.0
EDGE_CLEARANCE = 1.0


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make in {ROOT} first")
    layout = db.Layout()
    layout.read(str(path))
    return layout


def strap_problems(layout, cell_name, ports, both_edges=True):
    """Every way the cell breaks the port strap contract that the block router reads.

    Primitives reach both edges, and a block's own straps end on its bottom edge only.
    """
    problems = []
    top = layout.cell(cell_name)
    dbu = layout.dbu
    bbox = top.bbox()
    metal = db.Region(top.shapes(layout.layer(*METAL3))).merged()
    texts = [shape.text for shape in top.shapes(layout.layer(*METAL3_TEXT)).each() if shape.is_text()]

    straps = {}
    for port in ports:
        found = [text for text in texts if text.string == port]
        if len(found) != 1:
            problems.append(f"{port}: {len(found)} Metal3 labels")
            continue
        point = found[0].position()
        pieces = [polygon for polygon in metal.each() if polygon.inside(point)
                  or any(edge.contains(point) for edge in polygon.each_edge())]
        if len(pieces) != 1:
            problems.append(f"{port}: label on {len(pieces)} Metal3 shapes")
            continue
        (piece,) = pieces
        box = piece.bbox()
        if not piece.is_box() or box.height() <= box.width():
            problems.append(f"{port}: strap is no vertical rectangle ({box.to_s()})")
        reaches = (box.bottom == bbox.bottom, box.top == bbox.top)
        if not (all(reaches) if both_edges else any(reaches)):
            problems.append(f"{port}: strap spans {box.bottom * dbu:.3f} to {box.top * dbu:.3f},"
                            f" the cell {bbox.bottom * dbu:.3f} to {bbox.top * dbu:.3f}")
        for other, other_box in straps.items():
            if other_box == box:
                problems.append(f"{port} and {other} share a strap")
        straps[port] = box

    boxes = sorted(straps.items(), key=lambda item: item[1].left)
    for (first, a), (second, b) in zip(boxes, boxes[1:]):
        if (b.left - a.right) * dbu < STRAP_SPACE - 1e-9 and a != b:
            problems.append(f"{first} and {second}: {(b.left - a.right) * dbu:.3f} um of Metal3 space")
        if (b.center().x - a.center().x) * dbu < STRAP_PITCH - 1e-9 and a != b:
            problems.append(f"{first} and {second}: centres {(b.center().x - a.center().x) * dbu:.3f} um apart")

    # every other shape on any layer keeps off the edges near a strap
    flat = layout.dup()
    cell = flat.cell(cell_name)
    cell.flatten(-1, True)
    clearance = round(EDGE_CLEARANCE / dbu)
    strap_region = db.Region(list(straps.values()))
    for index in flat.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                continue
            box = shape.bbox()
            if box.top < bbox.top and box.bottom > bbox.bottom:
                continue
            if not both_edges and box.bottom > bbox.bottom:
                continue
            if flat.get_info(index).layer == METAL3[0] and strap_region.interacting(db.Region(box)).count():
                if any(strap.contains(box.p1) and strap.contains(box.p2) for strap in straps.values()):
                    continue
            for port, strap in straps.items():
                if box.left - clearance < strap.right and box.right + clearance > strap.left:
                    problems.append(f"{flat.get_info(index)} shape {box.to_s()} reaches an edge"
                                    f" within {EDGE_CLEARANCE} um of the {port} strap")
    return problems


@pytest.mark.parametrize("spec_path", SPECS, ids=lambda path: path.stem)
def test_built_cell_meets_the_strap_contract(spec_path):
    spec = load_any(spec_path)
    layout = built(spec.name)
    assert strap_problems(layout, spec.name, spec.ports, both_edges=not is_block(spec_path)) == []


def test_mos_unit_cell_has_a_fixed_name():
    layout = built("core_mirror")
    assert sorted(cell.name for cell in layout.each_cell()) == ["core_mirror", "core_mirror_unit"]


def strap_of(layout, cell, port):
    text = next(shape.text for shape in cell.shapes(layout.layer(*METAL3_TEXT)).each()
                if shape.is_text() and shape.text_string == port)
    metal = db.Region(cell.shapes(layout.layer(*METAL3))).merged()
    return next(polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(text.position()))


def test_short_strap_fails():
    layout = built("core_mirror")
    top = layout.cell("core_mirror")
    strap = strap_of(layout, top, "D6")
    index = layout.layer(*METAL3)
    kept = db.Region(top.shapes(index)) - db.Region(db.Box(strap.left, strap.bottom, strap.right, strap.bottom + 100))
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    problems = strap_problems(layout, "core_mirror", ["VDD", "PGATE", "D5", "D6", "D7"])
    assert len(problems) == 1 and problems[0].startswith("D6: strap spans")


def test_missing_and_doubled_labels_fail():
    layout = built("core_mirror")
    top = layout.cell("core_mirror")
    strap = strap_of(layout, top, "D5")
    top.shapes(layout.layer(*METAL3_TEXT)).insert(db.Text("D5", strap.center().x, strap.center().y))
    problems = strap_problems(layout, "core_mirror", ["VDD", "PGATE", "D5", "D6", "D7", "EXTRA"])
    assert problems == ["D5: 2 Metal3 labels", "EXTRA: 0 Metal3 labels"]


@pytest.mark.parametrize("gap, fails", [(990, True), (1010, False)])
def test_shape_at_the_edge_beside_a_strap(gap, fails):
    # a Metal1 stub reaching the top edge, gap nm clear of the VDD strap in x
    layout = built("core_mirror")
    top = layout.cell("core_mirror")
    strap = strap_of(layout, top, "VDD")
    left = strap.right + gap
    top.shapes(layout.layer(8, 0)).insert(db.Box(left, strap.top - 2000, left + 300, strap.top))
    problems = strap_problems(layout, "core_mirror", ["VDD", "PGATE", "D5", "D6", "D7"])
    assert any("within 1.0 um of the VDD strap" in problem for problem in problems) is fails


@pytest.mark.parametrize("shift, message", [(-600, "centres 1.400 um apart"), (-1450, "0.050 um of Metal3 space")])
def test_crowded_straps_fail(shift, message):
    # the outermost left strap (D7) moved toward its neighbour (D5) by shift nm
    layout = built("core_mirror")
    top = layout.cell("core_mirror")
    strap = strap_of(layout, top, "D7")
    index = layout.layer(*METAL3)
    region = db.Region(top.shapes(index))
    moved = region.interacting(db.Region(strap)).moved(-shift, 0)
    top.shapes(index).clear()
    top.shapes(index).insert((region - db.Region(strap)) + moved)
    text_index = layout.layer(*METAL3_TEXT)
    texts = [shape for shape in top.shapes(text_index).each() if shape.text_string == "D7"]
    for shape in texts:
        shape.text = shape.text.moved(-shift, 0)
    problems = strap_problems(layout, "core_mirror", ["VDD", "PGATE", "D5", "D6", "D7"])
    assert any(message in problem for problem in problems), problems
