from pathlib import Path

import klayout.db as db
import pytest

from sasprim.block import load_block
from sasprim.fill import FillError, main, measure

ROOT = Path(__file__).resolve().parent.parent
PROOF = ROOT / "tests" / "cases" / "block" / "proof_block.yaml"
BLOCKS = [path for path in sorted((ROOT / "specs").glob("*.yaml")) if "instances:" in path.read_text()]


def draw_block(folder, outline, children, name="proof_block"):
    """A block GDS: its outline on Metal4, and each child as (cell, x, y, width, height)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(50, 0)).insert(db.DBox(0, 0, *outline))
    cells = {}
    for cell, x, y, width, height in children:
        if cell not in cells:
            cells[cell] = layout.create_cell(cell)
            cells[cell].shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, width, height))
        top.insert(db.DCellInstArray(cells[cell].cell_index(), db.DTrans(db.DVector(x, y))))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, capsys, minimum="60"):
    status = main([str(PROOF), "--gds", str(tmp_path), "--min", minimum])
    return status, capsys.readouterr().out


# 100 x 100 outline, children of 40 x 100 and 20 x 100 less or more a sliver
@pytest.mark.parametrize("extra, passes", [(-0.01, False), (0.01, True)])
def test_fill_just_around_the_least(tmp_path, capsys, extra, passes):
    draw_block(tmp_path, (100, 100), [("proof_mirror", 0, 0, 40, 100), ("proof_switch", 50, 0, 20 + extra, 100)])
    status, out = run(tmp_path, capsys)
    assert (status == 0) == passes
    assert ("PASS proof_block" in out) == passes
    assert "fill 60.0 %" in out


def test_fill_reads_the_areas(tmp_path):
    draw_block(tmp_path, (100, 80), [("proof_mirror", 0, 0, 30, 40), ("proof_switch", 40, 10, 10, 20)])
    fill = measure(load_block(PROOF), tmp_path)
    assert fill.area == pytest.approx(8000)
    assert fill.children == pytest.approx({"proof_mirror": 1200, "proof_switch": 200})
    assert fill.ratio == pytest.approx(0.175)


def test_missing_gds_fails(tmp_path, capsys):
    status, out = run(tmp_path, capsys)
    assert status == 1 and "not found" in out


def test_garbled_gds_fails(tmp_path, capsys):
    (tmp_path / "proof_block.gds").write_bytes(b"not a stream file")
    status, out = run(tmp_path, capsys)
    assert status == 1 and "cannot be read" in out


def test_missing_child_fails(tmp_path, capsys):
    draw_block(tmp_path, (100, 100), [("proof_mirror", 0, 0, 80, 80)])
    status, out = run(tmp_path, capsys)
    assert status == 1 and "0 instances of proof_switch" in out


def test_cell_outside_the_spec_fails(tmp_path, capsys):
    draw_block(tmp_path, (100, 100), [("proof_mirror", 0, 0, 40, 50), ("proof_switch", 50, 0, 40, 50),
                                      ("stray", 0, 60, 10, 10)])
    status, out = run(tmp_path, capsys)
    assert status == 1 and "stray" in out


@pytest.mark.parametrize("order", [0, 1])
def test_overlapping_children_fail(tmp_path, capsys, order):
    children = [("proof_mirror", 0, 0, 60, 60), ("proof_switch", 50, 50, 40, 40)]
    draw_block(tmp_path, (100, 100), children[order:] + children[:order])
    status, out = run(tmp_path, capsys)
    assert status == 1 and "overlap" in out


def test_wrong_top_cell_fails(tmp_path, capsys):
    draw_block(tmp_path, (100, 100), [("proof_mirror", 0, 0, 40, 50)], name="other")
    (tmp_path / "other.gds").rename(tmp_path / "proof_block.gds")
    status, out = run(tmp_path, capsys)
    assert status == 1 and "holds no cell proof_block" in out


# the built blocks, against their children's own GDS

@pytest.mark.parametrize("spec_path", BLOCKS, ids=lambda path: path.stem)
def test_built_block_fill_matches_its_children(spec_path):
    block = load_block(spec_path)
    gds = ROOT / "build" / "gds"
    if not (gds / f"{block.name}.gds").is_file():
        pytest.fail("build/gds is missing: run make first")
    fill = measure(block, gds)
    by_hand = 0.0
    for cell in block.instances.values():
        layout = db.Layout()
        layout.read(str(gds / f"{cell}.gds"))
        box = layout.top_cell().dbbox()
        by_hand += box.width() * box.height()
    assert fill.filled == pytest.approx(by_hand, rel=1e-6)
    assert fill.ratio >= 0.60
