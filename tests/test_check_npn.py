import klayout.db as db
import pytest

from sasprim.check import CheckError, check_layout
from test_check import ACTIV, CONT, METAL1, PSD, Sketch, built, draw_ring, spec_of

EMWIND = (33, 0)
PITCH = (6300, 6710)
RING = (-3150, -3130, 3150, 3580)


def npn_unit(sketch, x, y, nets, extra_collector=None):
    """An npn13G2 as the PCell draws it: emitter window, collector contact on its own Activ
    above, base contact below, and a substrate ring with a contact row on its left side."""
    sketch.box(EMWIND, x - 35, y - 450, x + 35, y + 450)
    sketch.box(ACTIV, x - 925, y + 980, x + 925, y + 1280)
    sketch.box(CONT, x - 825, y + 1050, x + 825, y + 1210)
    sketch.box(METAL1, x - 925, y + 1010, x + 925, y + 1250)
    sketch.label(nets["c"], x, y + 1130)
    sketch.box(CONT, x - 760, y - 1220, x + 760, y - 1060)
    sketch.box(METAL1, x - 975, y - 1260, x + 975, y - 1020)
    sketch.label(nets["b"], x, y - 1140)
    sketch.box(METAL1, x - 350, y - 785, x + 350, y + 770)
    sketch.label(nets["e"], x, y)
    if extra_collector:
        sketch.box(ACTIV, x - 300, y + 1350, x + 300, y + 1650)
        sketch.box(CONT, x - 80, y + 1420, x + 80, y + 1580)
        sketch.box(METAL1, x - 300, y + 1380, x + 300, y + 1620)
        sketch.label(extra_collector, x, y + 1500)

    left, bottom, right, top = x + RING[0], y + RING[1], x + RING[2], y + RING[3]
    ring = db.Region(db.Box(left, bottom, right, top)) - db.Region(
        db.Box(left + 500, bottom + 500, right - 500, top - 500))
    sketch.region(ACTIV, ring)
    sketch.region(PSD, ring.sized(200))
    sketch.box(METAL1, left + 100, bottom, left + 400, top)
    for k in range(12):
        sketch.square(CONT, left + 250, bottom + 300 + k * 500, 80)


def npn_array(leave_out=(), nets=None, ring=True, extra=None):
    spec = spec_of("bipolar")
    grid = spec.placement().grid
    sketch = Sketch()
    for row, tokens in enumerate(grid):
        for col, token in enumerate(tokens):
            if (col, row) in leave_out:
                continue
            terminals = (nets or {}).get((col, row)) or spec.nets[token]
            npn_unit(sketch, col * PITCH[0], row * PITCH[1], terminals,
                     (extra or {}).get((col, row)))
    cols, rows = len(grid[0]), len(grid)
    outer = db.Box(RING[0] - 2000, RING[1] - 2000,
                   (cols - 1) * PITCH[0] + RING[2] + 2000, (rows - 1) * PITCH[1] + RING[3] + 2000)
    if ring:
        draw_ring(sketch, outer, "ptap")
    return sketch, spec, outer


def test_clean_npn_array_passes():
    sketch, spec, _ = npn_array()
    report = sketch.check(spec)
    assert report.ok, report.failures
    assert report.counts == {"Q1": 1, "Q2": 8}
    assert report.offsets == {"Q1": (0.0, 0.0), "Q2": (0.0, 0.0)}
    assert sum(unit.group == "dummy" for unit in report.units) == 16
    assert report.pitch == (6.3, 6.71)
    assert "ring ptap diffusion: closed" in report.ring
    assert "ring Metal1: closed" in report.ring
    assert report.tap_gap < spec.guard_ring.pitch


def test_missing_side_dummy_fails_on_neighbours():
    sketch, spec, _ = npn_array(leave_out={(0, 2)})
    report = sketch.check(spec)
    assert "3 real units lack neighbours" in report.failures
    missing = {report.where(unit): directions for unit, directions in report.missing}
    assert missing == {"(6.300, 6.710)": ["NW"], "(6.300, 13.420)": ["W"], "(6.300, 20.130)": ["SW"]}


def test_missing_corner_dummy_fails_on_neighbours():
    sketch, spec, _ = npn_array(leave_out={(4, 4)})
    report = sketch.check(spec)
    assert report.failures == ["1 real units lack neighbours"]
    assert "missing neighbours of Q2 unit at (18.900, 20.130): NE" in report.lines()


def test_unit_between_two_nets_fails():
    sketch, spec, _ = npn_array(nets={(3, 2): {"c": "A", "b": "E2", "e": "VSS"}})
    report = sketch.check(spec)
    assert ("unit at (18.900, 13.420) is reached by no group or dummy tie (collector A, base E2)"
            in report.failures)


def test_unit_on_an_unknown_net_fails():
    sketch, spec, _ = npn_array(nets={(1, 1): {"c": "STRAY", "b": "STRAY", "e": "VSS"}})
    report = sketch.check(spec)
    assert any("reached by no group or dummy tie (collector STRAY, base STRAY)" in failure
               for failure in report.failures)


def test_unit_on_the_other_group_fails():
    sketch, spec, _ = npn_array(nets={(1, 1): spec_of("bipolar").nets["Q1"]})
    report = sketch.check(spec)
    assert report.counts == {"Q1": 2, "Q2": 7}
    assert any("not one whole multiple" in failure for failure in report.failures)
    assert any("centroid of Q1" in failure for failure in report.failures)


def test_collector_on_two_nets_fails():
    sketch, spec, _ = npn_array(extra={(2, 1): "A"})
    report = sketch.check(spec)
    assert "unit at (12.600, 6.710) has collector A E2, base E2" in report.failures


def test_merged_unit_rings_alone_are_no_guard_ring():
    sketch, spec, _ = npn_array(ring=False)
    report = sketch.check(spec)
    assert "ring ptap diffusion: 25 holes instead of one" in report.ring
    assert any("guard ring ptap diffusion" in failure for failure in report.failures)


def test_unit_rings_joined_to_the_ring_on_metal1_fail():
    # two Metal1 bars from the ring to one column of unit ties close a second hole
    sketch, spec, outer = npn_array()
    x = RING[0] + 400
    for y in (0, 4 * PITCH[1]):
        sketch.box(METAL1, outer.left + 500, y - 150, x, y + 150)
    report = sketch.check(spec)
    assert "ring Metal1: 2 holes instead of one" in report.ring
    assert any("guard ring Metal1" in failure for failure in report.failures)


def test_wide_unit_is_refused():
    sketch, _, _ = npn_array()
    with pytest.raises(CheckError, match="Nx = 2"):
        sketch.check(spec_of("bipolar", unit={"Nx": 2}))


def test_cell_without_emitters_fails():
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 1000, 1000)
    with pytest.raises(CheckError, match="no npn13G2 units"):
        sketch.check(spec_of("bipolar"))


# built cells

@pytest.mark.parametrize("name, counts, dummies", [
    ("bipolar_q1q2", {"Q1": 1, "Q2": 24}, 24),
    ("bipolar_q3", {"Q3": 9}, 16),
])
def test_built_bipolar_arrays_pass(name, counts, dummies):
    layout, spec = built(name)
    report = check_layout(layout, name, spec)
    assert report.ok, report.failures
    assert report.counts == counts
    assert sum(unit.group == "dummy" for unit in report.units) == dummies
    assert report.offsets == {group: (0.0, 0.0) for group in counts}
    assert report.pitch == (6.3, 6.71)
    assert report.ring[:2] == ["ring ptap diffusion: closed", "ring Metal1: closed"]
    assert report.tap_gap <= spec.guard_ring.pitch


def test_built_bipolar_q1q2_without_a_dummy_fails():
    layout, spec = built("bipolar_q1q2")
    report = check_layout(layout, "bipolar_q1q2", spec)
    top = layout.cell("bipolar_q1q2")
    unit = min((u for u in report.units if u.group == "Q2"),
               key=lambda u: (u.box.center().x, abs(u.box.center().y - 20130)))
    left = unit.box.center() - db.Vector(round(report.pitch[0] / layout.dbu), 0)
    target = [inst for inst in top.each_inst() if inst.bbox().contains(left)]
    assert len(target) == 1
    target[0].delete()
    report = check_layout(layout, "bipolar_q1q2", spec)
    assert "3 real units lack neighbours" in report.failures
    missing = {report.where(u): directions for u, directions in report.missing}
    assert missing[report.where(unit)] == ["W"]
