import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from sasprim.devices import GeneratorError
from sasprim.npn_array import NpnUnit, plan_npn_array, unit_cell_name
from sasprim.render import render
from sasprim.rppd import write_pcell
from sasprim.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
Q1Q2 = ROOT / "specs" / "bipolar_q1q2.yaml"
Q3 = ROOT / "specs" / "bipolar_q3.yaml"

UNIT = NpnUnit()


def spec_with(path, **changes):
    return load_spec({**yaml.safe_load(Path(path).read_text()), **changes})


@pytest.fixture(scope="module")
def plan():
    return plan_npn_array(load_spec(Q1Q2), "build/units/unit.gds")


def test_unit_counts(plan):
    groups = [inst.group for inst in plan.instances]
    assert len(groups) == 49
    assert groups.count("Q1") == 1
    assert groups.count("Q2") == 24
    assert groups.count("dummy") == 24


def test_q3_counts():
    plan = plan_npn_array(load_spec(Q3), "build/units/unit.gds")
    groups = [inst.group for inst in plan.instances]
    assert (len(groups), groups.count("Q3"), groups.count("dummy")) == (25, 9, 16)


def test_q1_at_the_centre(plan):
    (q1,) = [inst for inst in plan.instances if inst.group == "Q1"]
    assert (q1.col, q1.row) == (3, 3)
    xs = [inst.x for inst in plan.instances]
    ys = [inst.y for inst in plan.instances]
    assert q1.x == pytest.approx((min(xs) + max(xs)) / 2, abs=1e-9)
    assert q1.y == pytest.approx((min(ys) + max(ys)) / 2, abs=1e-9)


def test_dummy_ring_surrounds_the_core(plan):
    for inst in plan.instances:
        edge = inst.col in (0, 6) or inst.row in (0, 6)
        assert (inst.group == "dummy") is edge


def test_pitch_is_the_ring_size(plan):
    assert plan.pitch == (6.3, 6.71)
    assert plan.pitch == (UNIT.ring.x2 - UNIT.ring.x1, pytest.approx(UNIT.ring.y2 - UNIT.ring.y1))


def test_rings_of_neighbours_abut(plan):
    at = {(inst.col, inst.row): inst for inst in plan.instances}
    for (col, row), inst in at.items():
        if (col + 1, row) in at:
            right = at[col + 1, row]
            assert inst.x + UNIT.ring.x2 == pytest.approx(right.x + UNIT.ring.x1, abs=1e-9)
        if (col, row + 1) in at:
            above = at[col, row + 1]
            assert inst.y + UNIT.ring.y2 == pytest.approx(above.y + UNIT.ring.y1, abs=1e-9)


def test_tracks_clear_the_unit_metal(plan):
    # Metal2 tracks lie between emitter plates, and their Metal1 stubs stay off the
    # collector of the row below and the base of the row above
    half = 0.15
    for (channel, net), y in plan.tracks.items():
        below = (channel - 1) * plan.pitch[1]
        above = channel * plan.pitch[1]
        assert y - half >= below + UNIT.emitter.y2 + 0.21 - 1e-9
        assert y + half <= above + UNIT.emitter.y1 - 0.21 + 1e-9
        assert y - half >= below + UNIT.collector.y2 + 0.18 - 1e-9
        assert y + half <= above + UNIT.base.y1 - 0.18 + 1e-9


def test_every_port_labelled_on_a_strap(plan):
    labels = {label.text: label for label in plan.labels}
    assert sorted(labels) == ["A", "E2", "VSS"]
    assert {label.layer for label in plan.labels} == {"metal3"}
    assert sorted(label.index for label in plan.labels) == [1, 2, 3]


def test_vss_strap_joins_the_ring(plan):
    # VSS is the third port, so its strap is the second on the left, with one via stack
    # to the ring below the units and one above them
    (label,) = [label for label in plan.labels if label.text == "VSS"]
    strap = next(s.rect for s in plan.shapes if s.layer == "metal3" and s.rect.x1 == label.rect.x1)
    assert strap.x2 < 0
    x = (strap.x1 + strap.x2) / 2
    stacks = [s.rect for s in plan.shapes if s.layer == "via2"
              and s.rect.x1 < x < s.rect.x2 and strap.y1 < s.rect.y1]
    assert len(stacks) == 2


def test_substrate_contacts_belong_to_the_unit(plan):
    # a unit left out must take its ring contacts along, so the top cell draws none over the array
    left, bottom = UNIT.ring.x1, UNIT.ring.y1
    right, top = 6 * plan.pitch[0] + UNIT.ring.x2, 6 * plan.pitch[1] + UNIT.ring.y2
    for shape in plan.shapes:
        if shape.layer == "psc":
            r = shape.rect
            assert r.x2 < left or r.x1 > right or r.y2 < bottom or r.y1 > top
    assert [shape.layer for shape in plan.tap_shapes] == ["metal1", "psc"]
    for shape in plan.tap_shapes:
        assert UNIT.ring.x1 <= shape.rect.x1 < shape.rect.x2 <= UNIT.ring.x1 + UNIT.ring_width


def test_netlist_has_one_line_a_unit_with_the_substrate_at_vss():
    netlist, _ = render(Q1Q2)
    lines = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 49
    assert not any(part.startswith("m=") for line in lines for part in line)
    assert all(line[4:] == ["VSS", "npn13G2", "Nx=1"] for line in lines)
    nets = [tuple(line[1:4]) for line in lines]
    assert nets.count(("A", "A", "VSS")) == 1
    assert nets.count(("E2", "E2", "VSS")) == 24
    assert nets.count(("VSS", "VSS", "VSS")) == 24


def test_script_reads_the_pcell_unit():
    _, script = render(Q3)
    assert "gds readonly true" in script
    assert f"gds read build/units/{unit_cell_name(1)}.gds" in script
    assert script.count("getcell npn13G2_nx1_tap child 0 0") == 25


@pytest.mark.parametrize("changes, key", [
    ({"unit": {"Nx": 2}}, "unit.Nx"),
    ({"guard_ring": "none"}, "guard_ring"),
])
def test_unsupported_specs_are_refused(changes, key):
    spec = spec_with(Q3, **changes)
    with pytest.raises(ValueError, match=key):
        plan_npn_array(spec, "build/units/unit.gds")


def test_ntap_ring_is_refused_by_the_loader():
    with pytest.raises(SpecError, match="guard_ring.kind"):
        spec_with(Q3, guard_ring={"kind": "ntap", "pitch": 2.0})


def test_array_without_dummies_is_refused(tmp_path):
    path = tmp_path / "bare.yaml"
    text = Q3.read_text().replace("dummies: on", "dummies: off")
    path.write_text("\n".join(line for line in text.splitlines() if "dummy:" not in line) + "\n")
    with pytest.raises(SpecError, match="dummies"):
        render(path)


def test_unit_model_matches_pcell(tmp_path):
    gds = write_pcell("npn13G2", {"Nx": 1}, unit_cell_name(1), tmp_path / "unit.gds")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(unit_cell_name(1))
    assert cell is not None

    def boxes(layer, datatype=0):
        index = layout.find_layer(layer, datatype)
        return sorted((s.dbbox() for s in cell.shapes(index).each() if not s.is_text()),
                      key=lambda box: (box.bottom, box.left))

    def same(box, rect):
        assert (box.left, box.bottom, box.right, box.top) == pytest.approx(
            (rect.x1, rect.y1, rect.x2, rect.y2), abs=1e-6)

    same(cell.dbbox(), UNIT.extent)
    (window,) = boxes(33)
    same(window, UNIT.window)
    (emitter,) = boxes(10)
    same(emitter, UNIT.emitter)
    base, collector = boxes(8, 2)
    same(base, UNIT.base)
    same(collector, UNIT.collector)

    ring = db.Region(cell.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    (loop,) = [polygon for polygon in ring.each() if polygon.holes() == 1]
    same(loop.bbox().to_dtype(layout.dbu), UNIT.ring)
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox().to_dtype(layout.dbu)
    assert hole.left - UNIT.ring.x1 == pytest.approx(UNIT.ring_width)
    assert UNIT.ring.y2 - hole.top == pytest.approx(UNIT.ring_width)


def test_pcell_run_without_its_parameter_fails(tmp_path):
    with pytest.raises(GeneratorError, match="KLayout drew no npn13G2 unit"):
        write_pcell("npn13G2", {}, unit_cell_name(1), tmp_path / "unit.gds")
    assert not (tmp_path / "unit.gds").exists()


def test_dummy_removed_fault_applies_to_the_committed_layout(tmp_path):
    patch = ROOT / "tests" / "faults" / "dummy_removed.patch"
    assert patch.read_text().startswith("deliberate test bug:")
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "bipolar_q1q2.tcl", tmp_path / "layout")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    script = (tmp_path / "layout" / "bipolar_q1q2.tcl").read_text()
    assert "identify XDUM_12\n" not in script
    assert script.count("getcell npn13G2_nx1_tap") == 48
