import dataclasses
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from sasprim.check import CheckError, check_files, check_layout, main
from sasprim.spec import GuardRing, load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "check"
MIRROR_GDS = ROOT / "build" / "gds" / "core_mirror.gds"
MIRROR_SPEC = ROOT / "specs" / "core_mirror.yaml"

ACTIV, GATPOLY, CONT, PSD, METAL1 = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
SALBLOCK, EXTBLOCK, POLYRES = (28, 0), (111, 0), (128, 0)

MIRROR_GRID = (
    "du du du du du",
    "du PM5 PM6 PM7 du",
    "du PM7 PM6 PM5 du",
    "du du du du du",
)


class Sketch:
    def __init__(self, name="array"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def region(self, layer, region):
        self.cell.shapes(self.layout.layer(*layer)).insert(region)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, text, x, y, metal=8):
        self.cell.shapes(self.layout.layer(metal, 25)).insert(db.Text(text, x, y))

    def check(self, spec):
        return check_layout(self.layout, self.name, spec)


def spec_of(name, **changes):
    data = yaml.safe_load((CASES / f"{name}.yaml").read_text())
    return load_spec({**data, **changes})


def draw_ring(sketch, outer, kind, cut=(), tap_gap=None, bare=None, width=1000, gap=340):
    """Draw a tap ring inside outer. At the bottom middle, cut names the layers opened,
    tap_gap sets one gap between contacts, and bare leaves that length of contacts
    without Metal1 while a thin Metal1 strip keeps the loop closed."""
    inner = outer.enlarged(-width, -width)
    ring = db.Region(outer) - db.Region(inner)
    middle = outer.center().x
    slot = db.Region(db.Box(middle - 250, outer.bottom - 10, middle + 250, inner.bottom + 10))
    metal = ring - slot if "metal" in cut else ring
    if bare:
        metal -= db.Region(db.Box(middle - bare // 2, outer.bottom + 100, middle + bare // 2, inner.bottom))
    sketch.region(ACTIV, ring - slot if "activ" in cut else ring)
    sketch.region(METAL1, metal)
    if kind == "ptap":
        sketch.region(PSD, ring.sized(100))

    # contacts along the centre line, counted from the lower left corner
    line = inner.enlarged(width // 2, width // 2)
    sides = (line.width(), line.height(), line.width(), line.height())
    length = sum(sides)
    step = 160 + gap
    positions, s = [], 0
    while s <= length - step:
        positions.append(s)
        if tap_gap is not None and s < line.width() // 2 <= s + step:
            s += 160 + tap_gap
        else:
            s += step
    contacts = db.Region()
    for s in positions:
        if s < sides[0]:
            x, y = line.left + s, line.bottom
        elif s < sum(sides[:2]):
            x, y = line.right, line.bottom + s - sides[0]
        elif s < sum(sides[:3]):
            x, y = line.right - (s - sum(sides[:2])), line.top
        else:
            x, y = line.left, line.top - (s - sum(sides[:3]))
        contacts.insert(db.Box(x - 80, y - 80, x + 80, y + 80))
    sketch.region(CONT, contacts.not_interacting(slot) if cut else contacts)


def mos_unit(sketch, x, y, nets):
    """A PMOS unit with its gate over the centre and a labelled pad on each terminal."""
    sketch.box(ACTIV, x - 2000, y - 1000, x + 2000, y + 1000)
    sketch.box(PSD, x - 2200, y - 1200, x + 2200, y + 1200)
    sketch.box(GATPOLY, x - 1000, y - 1200, x + 1000, y + 2000)
    for name, px, py in (("g", x, y + 1700), ("s", x - 1500, y), ("d", x + 1500, y)):
        sketch.square(CONT, px, py, 80)
        sketch.square(METAL1, px, py, 250)
        sketch.label(nets[name], px, py)


def mirror_array(shifts=None, ring=True, leave_out=(), nets=None, **ring_options):
    spec = spec_of("mirror") if ring else spec_of("mirror", guard_ring="none")
    sketch = Sketch()
    shifts = shifts or {}
    pitch_x, pitch_y = 6000, 5000
    for row, line in enumerate(MIRROR_GRID):
        for col, token in enumerate(line.split()):
            if (col, row) in leave_out:
                continue
            terminals = (nets or {}).get((col, row)) or spec.nets["dummy" if token == "du" else token]
            dx, dy = shifts.get((col, row), (0, 0))
            mos_unit(sketch, col * pitch_x + dx, row * pitch_y + dy, terminals)
    if ring:
        outer = db.Box(-5000, -4500, 4 * pitch_x + 5000, 3 * pitch_y + 4500)
        draw_ring(sketch, outer, "ntap", **ring_options)
    return sketch, spec


def placed_array(spec, shifts=None, ring=True, **ring_options):
    """Units on the spec's own placement grid, with an ntap ring around them."""
    grid = spec.placement().grid
    shifts = shifts or {}
    sketch = Sketch()
    pitch_x, pitch_y = 6000, 5000
    for row, tokens in enumerate(grid):
        for col, token in enumerate(tokens):
            dx, dy = shifts.get((col, row), (0, 0))
            mos_unit(sketch, col * pitch_x + dx, row * pitch_y + dy, spec.nets[token])
    if ring:
        cols, rows = len(grid[0]), len(grid)
        outer = db.Box(-5000, -4500, (cols - 1) * pitch_x + 5000, (rows - 1) * pitch_y + 4500)
        draw_ring(sketch, outer, "ntap", **ring_options)
    return sketch


def resistor_string(swap=None, drop_link=None):
    """The 22:114 string on its common-centroid grid, each link routed on a private track."""
    spec = spec_of("core_resistors")
    grid = [list(row) for row in spec.placement().grid]
    if swap:
        (c1, r1), (c2, r2) = swap
        grid[r1][c1], grid[r2][c2] = grid[r2][c2], grid[r1][c1]
    rows, cols = len(grid), len(grid[0])
    pitch_x, pitch_y = 9000, 9500
    sketch = Sketch()

    heads = {}
    for row in range(rows):
        for col in range(cols):
            x, y = col * pitch_x, row * pitch_y
            sketch.box(POLYRES, x - 250, y - 3500, x + 250, y + 3500)
            sketch.box(SALBLOCK, x - 450, y - 3500, x + 450, y + 3500)
            sketch.box(EXTBLOCK, x - 600, y - 4400, x + 600, y + 4400)
            sketch.box(PSD, x - 600, y - 4400, x + 600, y + 4400)
            for end, head_y in (("p", y + 3850), ("m", y - 3850)):
                sketch.box(GATPOLY, x - 250, head_y - 350, x + 250, head_y + 350)
                sketch.square(CONT, x, head_y, 80)
                sketch.box(METAL1, x - 4000, head_y - 250, x + 4000, head_y + 250)
                # each head has its own column for the vertical to its track
                offset = -3800 + (2 * row + (end == "m")) * 400
                heads[col, row, end] = (x + offset, head_y)

    def label(cell, end, net):
        x, y = heads[cell + (end,)]
        sketch.label(net, x, y)

    top = rows * pitch_y
    links = 0

    def link(a, b):
        nonlocal links
        track = top + 3000 + links * 800
        links += 1
        (xa, ya), (xb, yb) = heads[a + ("m",)], heads[b + ("p",)]
        for x, y in ((xa, ya), (xb, yb)):
            sketch.square(VIA1, x, y, 80)
            sketch.square(METAL2, x, y, 150)
            sketch.square(VIA2, x, y, 80)
            sketch.box(METAL3, x - 100, y - 150, x + 100, track + 150)
            sketch.square(VIA2, x, track, 80)
        sketch.box(METAL2, min(xa, xb) - 150, track - 150, max(xa, xb) + 150, track + 150)

    for group in spec.groups:
        cells = sorted(((c, r) for r in range(rows) for c in range(cols) if grid[r][c] == group),
                       key=lambda cell: (cell[1], cell[0]))
        label(cells[0], "p", spec.nets[group]["p"])
        label(cells[-1], "m", spec.nets[group]["m"])
        for index, (a, b) in enumerate(zip(cells, cells[1:])):
            if (group, index) != drop_link:
                link(a, b)
    for row in range(rows):
        for col in range(cols):
            if grid[row][col] == "dummy":
                label((col, row), "p", "VSS")
                label((col, row), "m", "VSS")

    outer = db.Box(-pitch_x, -pitch_y, cols * pitch_x, rows * pitch_y)
    draw_ring(sketch, outer, "ptap")
    return sketch, spec, (pitch_x, pitch_y)


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make in {ROOT} first")
    layout = db.Layout()
    layout.read(str(path))
    return layout, load_spec(ROOT / "specs" / f"{name}.yaml")


def rule_failures(report, prefix):
    """The failures of one rule, told by how its messages start ("centroid of", "grid:")."""
    return [failure for failure in report.failures if failure.startswith(prefix)]


def real_mirror():
    return built("core_mirror")


def cut_box(layout, cell, box):
    for layer in (ACTIV, METAL1, CONT):
        index = layout.layer(*layer)
        kept = db.Region(cell.shapes(index)) - db.Region(box)
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)


# built cells

def test_built_core_mirror_passes(capsys):
    real_mirror()
    assert main(["core_mirror", "--gds", str(MIRROR_GDS), "--spec", str(MIRROR_SPEC)]) == 0
    out = capsys.readouterr().out
    assert "units: 20 (6 real, 14 dummy)" in out
    rows = [line.split() for line in out.splitlines()]
    for group in ("PM5", "PM6", "PM7"):
        assert [group, "2", "0.0", "0.0"] in rows
    assert "worst centroid: PM5 at 0.0 nm (limit 5 nm)" in out
    assert out.rstrip().endswith("PASS core_mirror")


def test_built_core_mirror_figures():
    layout, spec = real_mirror()
    report = check_layout(layout, "core_mirror", spec)
    assert report.ok, report.failures
    assert report.counts == {"PM5": 2, "PM6": 2, "PM7": 2}
    assert report.offsets == {group: (0.0, 0.0) for group in spec.groups}
    assert report.tap_gap < spec.guard_ring.pitch
    assert report.labels == ["D5", "D6", "D7", "PGATE", "VDD"]


def test_built_core_mirror_with_cut_ring_fails():
    layout, spec = real_mirror()
    top = layout.cell("core_mirror")
    ring = db.Region(top.shapes(layout.layer(*ACTIV))).merged()
    outer = ring.bbox()
    (loop,) = [polygon for polygon in ring.each() if polygon.holes() == 1]
    inner = db.Polygon(list(loop.each_point_hole(0))).bbox()
    middle = outer.center().x
    cut_box(layout, top, db.Box(middle - 250, outer.bottom - 100, middle + 250, inner.bottom + 100))
    report = check_layout(layout, "core_mirror", spec)
    assert any("guard ring ntap diffusion" in failure for failure in report.failures)
    assert any("guard ring Metal1" in failure for failure in report.failures)
    assert any(f"break at ({(middle - 250) / 1000:.3f}" in line for line in report.ring)


def test_built_core_mirror_without_a_dummy_fails():
    layout, spec = real_mirror()
    report = check_layout(layout, "core_mirror", spec)
    top = layout.cell("core_mirror")
    unit = min((u for u in report.units if u.group == "PM5"), key=lambda u: u.box.center().y)
    below = unit.box.center() - db.Vector(0, round(report.pitch[1] / layout.dbu))
    target = [inst for inst in top.each_inst() if inst.bbox().contains(below)]
    assert len(target) == 1
    target[0].delete()
    report = check_layout(layout, "core_mirror", spec)
    assert not report.ok
    missing = {report.where(u): directions for u, directions in report.missing}
    assert missing[report.where(unit)] == ["S"]


def test_built_core_resistors_passes():
    layout, spec = built("core_resistors")
    report = check_layout(layout, "core_resistors", spec)
    assert report.ok, report.failures
    assert report.counts == {"R1": 22, "R2": 114}
    assert report.offsets == {"R1": (0.0, 0.0), "R2": (0.0, 0.0)}


def test_built_bias_pmirror_passes():
    layout, spec = built("bias_pmirror")
    report = check_layout(layout, "bias_pmirror", spec)
    assert report.ok, report.failures
    assert report.counts == {"PA": 2, "PB": 2, "OT": 2, "OL": 4, "RD": 1}
    assert report.offsets == {group: (0.0, 0.0) for group in spec.groups}
    assert report.rules["centroid"] == "checked for PA PB OT OL, not for RD (not matched)"
    assert sum(unit.group == "dummy" for unit in report.units) == 28


def test_built_bias_nmirror_passes():
    layout, spec = built("bias_nmirror")
    report = check_layout(layout, "bias_nmirror", spec)
    assert report.ok, report.failures
    assert report.counts == {"N1": 2, "N2": 8, "CT": 4, "CL": 4, "SC": 2}
    assert report.offsets == {group: (0.0, 0.0) for group in spec.groups}
    assert report.rules["guard ring"] == "checked, ptap"
    assert sum(unit.group == "dummy" for unit in report.units) == 25


def test_built_bias_resistor_passes():
    layout, spec = built("bias_resistor")
    report = check_layout(layout, "bias_resistor", spec)
    assert report.ok, report.failures
    assert report.counts == {"RS": 22}
    assert report.offsets == {"RS": (0.0, 0.0)}


def test_built_bias_startup_passes_on_the_ring_rule_alone():
    layout, spec = built("bias_startup")
    report = check_layout(layout, "bias_startup", spec)
    assert report.ok, report.failures
    assert report.counts == {"S1": 1, "S2": 1, "S3": 1, "S4": 1}
    assert report.rules == {
        "centroid": "not checked, no group is matched",
        "neighbours": "not checked, dummies are off",
        "grid": "not checked, dummies are off",
        "guard ring": "checked, ntap",
    }
    xs = [report.offsets[group][0] for group in spec.groups]
    assert xs == sorted(xs)


# centroid

def test_synthetic_mirror_passes():
    sketch, spec = mirror_array()
    report = sketch.check(spec)
    assert report.ok, report.failures
    assert report.offsets == {group: (0.0, 0.0) for group in spec.groups}
    assert report.pitch == (6.0, 5.0)


@pytest.mark.parametrize("shift, ok", [
    ((12, 0), False), ((8, 0), True), ((0, 12), False), ((0, 8), True),
    ((10, 0), True), ((-12, 0), False), ((0, -8), True),
])
def test_centroid_limit(shift, ok):
    # PM6 has two units, so a unit moved by 12 nm moves the centroid by 6 nm; a move of
    # more than 5 nm also takes the unit off its grid position
    sketch, spec = mirror_array({(2, 1): shift})
    report = sketch.check(spec)
    assert report.offsets["PM6"] == (shift[0] / 2, shift[1] / 2)
    assert (not rule_failures(report, "centroid of")) is ok, report.failures
    assert len(rule_failures(report, "grid:")) == 1


def test_worst_centroid_a_then_b():
    sketch, spec = mirror_array({(1, 1): (8, 0), (2, 1): (0, 6)})
    report = sketch.check(spec)
    assert report.worst == ("PM5", 4.0)
    assert not rule_failures(report, "centroid of")


def test_worst_centroid_b_then_a():
    sketch, spec = mirror_array({(1, 1): (6, 0), (2, 1): (0, -8)})
    report = sketch.check(spec)
    assert report.worst == ("PM6", 4.0)
    assert not rule_failures(report, "centroid of")


def test_worst_centroid_printed():
    sketch, spec = mirror_array({(1, 1): (0, 14), (2, 1): (12, 0)})
    report = sketch.check(spec)
    assert report.worst == ("PM5", 7.0)
    text = "\n".join(report.lines())
    assert "worst centroid: PM5 at 7.0 nm" in text
    assert "FAIL centroid of PM5 is (0.0, 7.0) nm" in text
    assert "FAIL centroid of PM6 is (6.0, 0.0) nm" in text


def test_array_of_dummies_fails():
    spec = spec_of("mirror")
    sketch = Sketch()
    for row in range(4):
        for col in range(5):
            mos_unit(sketch, col * 6000, row * 5000, spec.nets["dummy"])
    draw_ring(sketch, db.Box(-5000, -4500, 29000, 19500), "ntap")
    report = sketch.check(spec)
    assert report.counts == {"PM5": 0, "PM6": 0, "PM7": 0}
    assert any("not one whole multiple" in failure for failure in report.failures)


def test_single_row_fails():
    sketch = Sketch()
    spec = spec_of("mirror", guard_ring="none")
    for col, token in enumerate(("dummy", "PM5", "PM6", "PM7", "dummy")):
        mos_unit(sketch, col * 6000, 0, spec.nets[token])
    report = sketch.check(spec)
    assert any("unit pitch cannot be found" in failure for failure in report.failures)


def test_unknown_drain_net_is_unreached():
    sketch, spec = mirror_array()
    sketch.label("STRAY", 6000 + 1500, 5000)
    report = sketch.check(spec)
    assert any("reached by no group" in failure for failure in report.failures)


def test_shorted_labels_fail():
    sketch, spec = mirror_array()
    sketch.label("D6", 6000 - 1500, 5000)
    report = sketch.check(spec)
    assert report.failures == ["labels D6 and VDD are on one net"]


def test_unit_between_two_groups_fails():
    sketch, spec = mirror_array(nets={(1, 1): {"g": "PGATE", "s": "D6", "d": "D5"}})
    report = sketch.check(spec)
    assert "unit at (6.000, 5.000) matches groups PM5 and PM6 (gate PGATE, diffusion D5 D6)" in report.failures


def test_unequal_group_counts_fail():
    sketch, spec = mirror_array(ring=False)
    mos_unit(sketch, 2 * 6000, 4 * 5000, spec.nets["PM5"])
    report = sketch.check(spec)
    assert report.counts["PM5"] == 3
    assert any("not one whole multiple" in failure for failure in report.failures)


# neighbours

def test_full_neighbourhood_passes():
    sketch, spec = mirror_array()
    report = sketch.check(spec)
    assert report.missing == []


def test_missing_corner_dummy_fails():
    sketch, spec = mirror_array(ring=False, leave_out={(4, 3)})
    report = sketch.check(spec)
    assert not report.ok
    assert [(report.where(unit), directions) for unit, directions in report.missing] == [
        ("(18.000, 10.000)", ["NE"])]
    assert "missing neighbours of PM5 unit at (18.000, 10.000): NE" in report.lines()


def test_missing_side_dummy_fails():
    sketch, spec = mirror_array(ring=False, leave_out={(2, 0)})
    report = sketch.check(spec)
    missing = {report.where(unit): directions for unit, directions in report.missing}
    assert missing == {"(6.000, 5.000)": ["SE"], "(12.000, 5.000)": ["S"], "(18.000, 5.000)": ["SW"]}


def test_dummy_off_pitch_fails():
    sketch, spec = mirror_array({(4, 3): (-900, 0)}, ring=False)
    report = sketch.check(spec)
    assert not report.ok


@pytest.mark.parametrize("unit, shift", [((2, 0), (1800, 0)), ((0, 1), (0, 1500))])
def test_unit_moved_out_of_its_line_sets_no_pitch(unit, shift):
    # past half a body width the moved unit forms a column or row of its own
    sketch, spec = mirror_array({unit: shift}, ring=False)
    report = sketch.check(spec)
    assert report.pitch == (6.0, 5.0)
    assert not report.ok


# guard ring

def test_closed_ring_passes():
    sketch, spec = mirror_array()
    report = sketch.check(spec)
    assert "ring ntap diffusion: closed" in report.ring
    assert "ring Metal1: closed" in report.ring
    assert report.tap_gap == pytest.approx(0.34)


@pytest.mark.parametrize("cut", [("activ",), ("metal",), ("activ", "metal")])
def test_cut_ring_fails(cut):
    sketch, spec = mirror_array(cut=cut)
    report = sketch.check(spec)
    assert not report.ok
    broken = {"activ": "ntap diffusion", "metal": "Metal1"}
    for layer, name in broken.items():
        found = any(f"guard ring {name}" in failure for failure in report.failures)
        assert found is (layer in cut)
    assert any("break at (11.750, -4.500; 12.250, -3.500)" in line for line in report.ring)


@pytest.mark.parametrize("gap, ok", [(2010, False), (1990, True), (2000, True)])
def test_tap_gap_limit(gap, ok):
    sketch, spec = mirror_array(tap_gap=gap)
    report = sketch.check(spec)
    assert report.tap_gap == pytest.approx(gap / 1000)
    assert report.ok is ok, report.failures


def test_second_row_of_taps_passes():
    sketch, spec = mirror_array()
    index = sketch.layout.layer(*CONT)
    second = db.Region(sketch.cell.shapes(index)).moved(0, 300)
    sketch.cell.shapes(index).insert(second)
    report = sketch.check(spec)
    assert report.ok, report.failures
    assert report.tap_gap == pytest.approx(0.34)


def test_ring_around_part_of_the_array_fails():
    sketch, _ = mirror_array(ring=False)
    draw_ring(sketch, db.Box(-5000, -4500, 9500, 19500), "ntap")
    report = sketch.check(spec_of("mirror"))
    assert "ring ntap diffusion: 12 units outside the loop" in report.ring
    assert not report.ok


def test_contacts_without_metal_are_no_taps():
    sketch, spec = mirror_array(bare=2500)
    report = sketch.check(spec)
    assert "ring Metal1: closed" in report.ring
    assert report.tap_gap > 2.5
    assert not report.ok


def test_ring_of_wrong_kind_fails():
    # the loader refuses a ptap ring around a pmos, so the spec is changed after loading
    spec = dataclasses.replace(spec_of("mirror"), guard_ring=GuardRing("ptap", 2.0))
    sketch, _ = mirror_array()
    report = sketch.check(spec)
    assert any("guard ring ptap diffusion" in failure for failure in report.failures)


# rules that the spec selects

def test_single_device_passes_on_the_ring_rule_alone():
    spec = spec_of("single")
    report = placed_array(spec).check(spec)
    assert report.ok, report.failures
    assert report.rules == {
        "centroid": "not checked, no group is matched",
        "neighbours": "not checked, dummies are off",
        "grid": "not checked, dummies are off",
        "guard ring": "checked, ntap",
    }
    assert report.pitch is None and report.worst is None
    assert "ring ntap diffusion: closed" in report.ring
    lines = report.lines()
    assert "neighbours: not checked, dummies are off" in lines
    assert "M1          3     0.0     0.0   not matched" in lines


@pytest.mark.parametrize("cut", [("activ",), ("metal",)])
def test_single_device_with_an_open_ring_fails(cut):
    spec = spec_of("single")
    report = placed_array(spec, cut=cut).check(spec)
    assert not report.ok
    name = "ntap diffusion" if cut == ("activ",) else "Metal1"
    assert report.failures == [f"guard ring {name} is not one closed loop around the units (open, 1 pieces and no loop)"]


def test_single_device_row_is_held_to_neighbours_with_dummies_on():
    # the same row with dummies on has no pitch in y, which the neighbour rule reports
    spec = spec_of("single")
    report = placed_array(spec).check(dataclasses.replace(spec, dummies=True))
    assert report.rules["neighbours"] == "checked, dummies are on"
    assert any("unit pitch cannot be found" in failure for failure in report.failures)


def test_bias_mirror_passes():
    spec = spec_of("bias_mirror")
    report = placed_array(spec).check(spec)
    assert report.ok, report.failures
    assert report.counts == {"PM1": 2, "PM2": 2, "PM3": 4}
    assert report.offsets == {group: (0.0, 0.0) for group in spec.groups}
    assert report.rules == {
        "centroid": "checked for PM1 PM2 PM3",
        "neighbours": "checked, dummies are on",
        "grid": "checked, dummies are on",
        "guard ring": "checked, ntap",
    }
    assert "neighbours: all present" in report.lines()


# PM2 sits at (3, 1) and (2, 2), PM3 at columns 1 and 4 of rows 1 and 2, dummies around
@pytest.mark.parametrize("unit, shift, offset, ok", [
    ((3, 1), (0, 12), ("PM2", (0.0, 6.0)), False),
    ((3, 1), (0, -10), ("PM2", (0.0, -5.0)), True),
    ((1, 1), (-24, 0), ("PM3", (-6.0, 0.0)), False),
    ((1, 1), (20, 0), ("PM3", (5.0, 0.0)), True),
])
def test_bias_mirror_centroid_limit(unit, shift, offset, ok):
    # a unit moved by s moves the centroid of a group of n units by s / n
    spec = spec_of("bias_mirror")
    report = placed_array(spec, {unit: shift}).check(spec)
    group, (dx, dy) = offset
    assert report.offsets[group] == (dx, dy)
    assert (not rule_failures(report, "centroid of")) is ok, report.failures


def test_bias_mirror_with_a_moved_unit_fails():
    spec = spec_of("bias_mirror")
    report = placed_array(spec, {(3, 1): (0, 400)}).check(spec)
    assert report.offsets["PM2"] == (0.0, 200.0)
    assert report.failures == ["centroid of PM2 is (0.0, 200.0) nm from the array centre, limit 5 nm",
                               "grid: PM2 unit at (18.000, 5.400) is 0.400 um off its grid position (18.000, 5.000)"]
    assert report.worst == ("PM2", 200.0)


def test_group_left_out_of_matched_is_not_held():
    # by the centroid rule; the grid rule holds every unit
    spec = spec_of("bias_mirror", matched=["PM1", "PM3"])
    report = placed_array(spec, {(3, 1): (0, 400)}).check(spec)
    assert report.failures == [
        "grid: PM2 unit at (18.000, 5.400) is 0.400 um off its grid position (18.000, 5.000)"]
    assert report.offsets["PM2"] == (0.0, 200.0)
    assert report.rules["centroid"] == "checked for PM1 PM3, not for PM2 (not matched)"
    assert report.worst == ("PM1", 0.0)
    assert "PM2         2     0.0   200.0   not matched" in report.lines()


def test_groups_left_in_matched_are_still_held():
    spec = spec_of("bias_mirror", matched=["PM1", "PM3"])
    report = placed_array(spec, {(3, 1): (0, 400), (1, 1): (-400, 0)}).check(spec)
    assert report.failures == [
        "centroid of PM3 is (-100.0, 0.0) nm from the array centre, limit 5 nm",
        "grid: PM3 unit at (5.600, 5.000) is 0.400 um off its grid position (6.000, 5.000)",
        "grid: PM2 unit at (18.000, 5.400) is 0.400 um off its grid position (18.000, 5.000)"]
    assert report.worst == ("PM3", 100.0)


def test_report_names_the_rules_applied(capsys, tmp_path):
    spec = spec_of("single")
    path = tmp_path / "single.gds"
    placed_array(spec).layout.write(str(path))
    assert main(["array", "--gds", str(path), "--spec", str(CASES / "single.yaml")]) == 0
    out = capsys.readouterr().out.splitlines()
    for line in ("centroid: not checked, no group is matched",
                 "neighbours: not checked, dummies are off",
                 "grid: not checked, dummies are off",
                 "guard ring: checked, ntap"):
        assert line in out
    assert out[-1] == "PASS array"


def test_row_passes_on_the_ring_rule_alone():
    spec = spec_of("startup_row")
    report = placed_array(spec).check(spec)
    assert report.ok, report.failures
    assert report.rules == {
        "centroid": "not checked, no group is matched",
        "neighbours": "not checked, dummies are off",
        "grid": "not checked, dummies are off",
        "guard ring": "checked, ntap",
    }
    assert report.offsets == {"S1": (-9000.0, 0.0), "S2": (-3000.0, 0.0), "S3": (3000.0, 0.0), "S4": (9000.0, 0.0)}


def test_row_with_a_moved_unit_still_passes():
    spec = spec_of("startup_row")
    report = placed_array(spec, {(1, 0): (0, 400)}).check(spec)
    assert report.ok, report.failures
    assert report.worst is None


@pytest.mark.parametrize("cut", [("activ",), ("metal",)])
def test_row_with_an_open_ring_fails(cut):
    spec = spec_of("startup_row")
    report = placed_array(spec, cut=cut).check(spec)
    assert not report.ok
    assert len(report.failures) == 1 and report.failures[0].startswith("guard ring")


def test_odd_mirror_passes_with_its_odd_group_at_the_centre():
    spec = spec_of("odd_mirror")
    sketch = placed_array(spec)
    report = sketch.check(spec)
    assert report.ok, report.failures
    assert report.counts == {"PA": 2, "PB": 2, "OT": 2, "OL": 4, "RD": 1}
    assert report.offsets["RD"] == (0.0, 0.0)


@pytest.mark.parametrize("unit, shift, group, ok", [
    ((3, 2), (0, 400), "RD", True),
    ((2, 2), (12, 0), "OT", False),
    ((2, 2), (10, 0), "OT", True),
])
def test_odd_mirror_holds_only_matched_groups(unit, shift, group, ok):
    # RD is one unit at (3, 2) and not matched, OT has units at (2, 2) and (4, 2)
    spec = spec_of("odd_mirror")
    report = placed_array(spec, {unit: shift}).check(spec)
    count = report.counts[group]
    assert report.offsets[group] == (shift[0] / count, shift[1] / count)
    assert (not rule_failures(report, "centroid of")) is ok, report.failures


# rppd string

def test_resistor_string_passes():
    sketch, spec, _ = resistor_string()
    report = sketch.check(spec)
    assert report.ok, report.failures
    assert report.counts == {"R1": 22, "R2": 114}
    assert report.offsets == {"R1": (0.0, 0.0), "R2": (0.0, 0.0)}
    assert sum(unit.group == "dummy" for unit in report.units) == 54


def test_moved_r2_unit_matches_hand_calculation():
    # an R2 unit in the first row swapped with the dummy below it moves by one pitch
    sketch, spec, (_, pitch_y) = resistor_string(swap=((1, 1), (1, 0)))
    report = sketch.check(spec)
    assert report.offsets["R1"] == (0.0, 0.0)
    assert report.offsets["R2"][0] == 0.0
    assert report.offsets["R2"][1] == pytest.approx(-pitch_y / 114, abs=1e-9)
    assert any("centroid of R2 is (0.0, -83.3) nm" in failure for failure in report.failures)


def test_broken_chain_is_unreached():
    sketch, spec, _ = resistor_string(drop_link=("R2", 50))
    report = sketch.check(spec)
    unreached = [failure for failure in report.failures if "reached by no group" in failure]
    assert len(unreached) == 2
    assert any("from VREF to an open end" in failure for failure in unreached)
    assert any("from E3 to an open end" in failure for failure in unreached)


# command line

def test_command_fails_on_a_broken_invariant(tmp_path, capsys):
    sketch, _ = mirror_array(cut=("activ",))
    path = tmp_path / "array.gds"
    sketch.layout.write(str(path))
    assert main(["array", "--gds", str(path), "--spec", str(CASES / "mirror.yaml")]) == 1
    out = capsys.readouterr().out
    assert "FAIL guard ring ntap diffusion is not one closed loop" in out
    assert out.rstrip().endswith("FAIL array")


def test_module_runs_from_the_project_folder():
    real_mirror()
    result = subprocess.run([sys.executable, "-m", "sasprim.check", "core_mirror"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "reading build/gds/core_mirror.gds and specs/core_mirror.yaml" in result.stdout


# inputs

def test_missing_gds_fails(tmp_path, capsys):
    assert main(["core_mirror", "--gds", str(tmp_path / "absent.gds"), "--spec", str(MIRROR_SPEC)]) == 2
    assert "not found" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"not a layout at all\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01"])
def test_garbled_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    assert main(["core_mirror", "--gds", str(path), "--spec", str(MIRROR_SPEC)]) == 2
    assert "cannot be read" in capsys.readouterr().out


def test_truncated_gds_fails(tmp_path):
    real_mirror()
    data = MIRROR_GDS.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(CheckError, match="cannot be read"):
        check_files("core_mirror", path, MIRROR_SPEC)


def test_missing_spec_fails(tmp_path, capsys):
    real_mirror()
    assert main(["core_mirror", "--gds", str(MIRROR_GDS), "--spec", str(tmp_path / "absent.yaml")]) == 2
    assert "cannot read" in capsys.readouterr().out


def test_garbled_spec_fails(capsys):
    real_mirror()
    assert main(["core_mirror", "--gds", str(MIRROR_GDS), "--spec", str(CASES / "garbled.yaml")]) == 2
    assert "line 4" in capsys.readouterr().out


def test_gds_without_the_cell_fails():
    layout, spec = real_mirror()
    with pytest.raises(CheckError, match="cell core_resistors not in the layout"):
        check_layout(layout, "core_resistors", spec)


def test_cell_without_units_fails():
    sketch = Sketch()
    sketch.box(METAL1, 0, 0, 1000, 1000)
    with pytest.raises(CheckError, match="no sg13_hv_pmos units"):
        sketch.check(spec_of("mirror"))


def test_device_without_unit_rule_fails():
    # the loader refuses cap_rfcmim, so the spec is changed after loading
    sketch, _ = mirror_array()
    spec = dataclasses.replace(load_spec(CASES / "capacitor.yaml"), device="cap_rfcmim")
    with pytest.raises(CheckError, match="no unit rule for cap_rfcmim"):
        sketch.check(spec)


@pytest.mark.parametrize("shift,missing", [(-540, False), (-660, True)])
def test_neighbour_tolerance_is_a_tenth_of_the_pitch(shift, missing):
    sketch, spec = mirror_array({(4, 3): (shift, 0)}, ring=False)
    report = sketch.check(spec)
    assert bool(report.missing) is missing
