import klayout.db as db
import pytest
import yaml

from sasprim.check import CheckError, check_layout, main
from sasprim.spec import load_spec
from test_check import CASES, ROOT, Sketch, built, spec_of

MIM, VMIM, METAL5, TOPMETAL1 = (36, 0), (129, 0), (67, 0), (126, 0)
CAP_GDS = ROOT / "build" / "gds" / "opamp_cap.gds"
CAP_SPEC = ROOT / "specs" / "opamp_cap.yaml"
PITCH = 11800
UNITS = load_spec(CAP_SPEC).ratio[0]


def cap_unit(sketch, x, y, half=5000, top=True, cuts=True, bottom=True):
    """One unit as the kit's generator draws it: MIM, Metal5 0.6 um around it,
    TopMetal1 0.2 um inside it and a 4 x 4 field of Vmim cuts."""
    sketch.box(MIM, x - half, y - half, x + half, y + half)
    if bottom:
        sketch.box(METAL5, x - half - 600, y - half - 600, x + half + 600, y + half + 600)
    if top:
        sketch.box(TOPMETAL1, x - half + 200, y - half + 200, x + half - 200, y + half - 200)
    if cuts:
        step = (2 * half - 1000) // 3
        for i in range(4):
            for j in range(4):
                sketch.square(VMIM, x - half + 500 + i * step, y - half + 500 + j * step, 210)


def cap_row(count=6, shifts=None, skip_top=(), skip_cuts=(), skip_bottom=()):
    """A row of units on one Metal5 sheet (BOT), each top plate joined by a stub to a TopMetal1 rail (TOP)."""
    shifts = shifts or {}
    sketch = Sketch("row")
    for index in range(count):
        dx, dy = shifts.get(index, (0, 0))
        cap_unit(sketch, index * PITCH + dx, dy, top=index not in skip_top,
                 cuts=index not in skip_cuts, bottom=index not in skip_bottom)
    right = (count - 1) * PITCH
    sheet = [(-5600, -5600, right + 5600, 5600)]
    if skip_bottom:
        # a unit left off the sheet keeps no Metal5 of its own under the MIM
        sheet = [(index * PITCH - 5600, -5600, index * PITCH + 5600, 5600)
                 for index in range(count) if index not in skip_bottom]
    for box in sheet:
        sketch.box(METAL5, *box)
    sketch.box(METAL5, right + 5600, -300, right + 7000, 300)
    sketch.label("BOT", right + 6800, 0, metal=67)
    for index in range(count):
        if index not in skip_top:
            sketch.box(TOPMETAL1, index * PITCH - 800, 0, index * PITCH + 800, 7000)
    sketch.box(TOPMETAL1, -7500, 6000, right + 800, 7640)
    sketch.label("TOP", -7000, 6800, metal=126)
    return sketch


def cap_pair(shifts=None):
    """C1 C2 C2 C1 on separate Metal5 plates, labelled M1 and M2, under one TopMetal1 bar (P)."""
    spec = spec_of("capacitor")
    shifts = shifts or {}
    sketch = Sketch("pair")
    pitch = 7000
    for index, group in enumerate(spec.placement().grid[0]):
        dx, dy = shifts.get(index, (0, 0))
        x = index * pitch + dx
        cap_unit(sketch, x, dy, half=2500)
        sketch.label(spec.nets[group]["m"], x + 2800, dy, metal=67)
    sketch.box(TOPMETAL1, -2300, -800, 3 * pitch + 2300, 800)
    sketch.label("P", 0, 0, metal=126)
    return sketch, spec


def six():
    return load_spec(CASES / "cap_row_of_six.yaml")


# built cell

def test_built_opamp_cap_passes(capsys):
    built("opamp_cap")
    assert main(["opamp_cap", "--gds", str(CAP_GDS), "--spec", str(CAP_SPEC)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert f"units: {UNITS} ({UNITS} real, 0 dummy)" in out
    assert f"CC          {UNITS}     0.0     0.0   not matched" in out
    assert "centroid: not checked, no group is matched" in out
    assert "neighbours: not checked, dummies are off" in out
    assert "guard ring: not checked, the spec has none" in out
    assert out[-1] == "PASS opamp_cap"


def test_built_opamp_cap_figures():
    layout, spec = built("opamp_cap")
    report = check_layout(layout, "opamp_cap", spec)
    assert report.ok, report.failures
    assert report.counts == {"CC": UNITS}
    assert report.labels == ["BOT", "TOP"]
    assert all(unit.nets == {"p": {"TOP"}, "m": {"BOT"}} for unit in report.units)
    assert sorted(unit.box.width() for unit in report.units) == [10000] * UNITS


def test_built_opamp_cap_with_a_unit_off_the_row_passes():
    # the unit keeps its plates, which still overlap the bar and the sheet 0.4 um higher
    layout, spec = built("opamp_cap")
    top = layout.cell("opamp_cap")
    third = sorted(top.each_inst(), key=lambda inst: inst.bbox().left)[2]
    third.transform(db.Trans(0, 400))
    report = check_layout(layout, "opamp_cap", spec)
    assert report.ok, report.failures
    assert report.offsets["CC"][1] == pytest.approx(400 / UNITS - 200)


def test_built_opamp_cap_with_a_loose_unit_fails():
    layout, spec = built("opamp_cap")
    top = layout.cell("opamp_cap")
    unit = layout.cell("opamp_cap_unit")
    top.insert(db.CellInstArray(unit.cell_index(), db.Trans(30000, 40000)))
    report = check_layout(layout, "opamp_cap", spec)
    assert not report.ok
    unreached = [failure for failure in report.failures if "reached by no group" in failure]
    assert len(unreached) == 1
    assert unreached[0].startswith("unit at (30.000, 40.000) is reached by no group or dummy tie (top plate $")


# synthetic rows

def test_row_passes():
    report = cap_row().check(six())
    assert report.ok, report.failures
    assert report.counts == {"CC": 6}
    assert report.offsets == {"CC": (0.0, 0.0)}


@pytest.mark.parametrize("count", [1, 12])
def test_rows_of_one_and_twelve_pass(count):
    data = {**yaml.safe_load(CAP_SPEC.read_text()), "ratio": [count]}
    report = cap_row(count).check(load_spec(data))
    assert report.ok, report.failures
    assert report.counts == {"CC": count}


def test_row_with_a_unit_off_the_row_still_passes():
    report = cap_row(shifts={2: (0, 400)}).check(six())
    assert report.ok, report.failures
    assert report.worst is None
    assert report.offsets["CC"][1] == pytest.approx(400 / 6 - 200)


def test_unit_without_topmetal1_fails():
    report = cap_row(skip_top={3}).check(six())
    assert report.failures == ["unit at (35.400, 0.000) has top plate none, bottom plate BOT",
                               "unit counts (CC 5) are not one whole multiple of ratio [6]"]


def test_unit_whose_plate_reaches_no_labelled_net_fails():
    # its own TopMetal1 plate is there, but no bar joins it to TOP
    sketch = cap_row()
    cap_unit(sketch, 3 * PITCH, 20000)
    report = sketch.check(six())
    unreached = [failure for failure in report.failures if "reached by no group" in failure]
    assert len(unreached) == 1
    assert unreached[0].startswith("unit at (35.400, 20.000) is reached by no group or dummy tie (top plate $")
    assert "bottom plate $" in unreached[0]


def test_unit_without_vmim_fails():
    report = cap_row(skip_cuts={0}).check(six())
    assert "unit at (0.000, 0.000) has top plate none, bottom plate BOT" in report.failures


def test_unit_without_its_bottom_plate_fails():
    report = cap_row(skip_bottom={5}).check(six())
    assert "unit at (59.000, 0.000) has top plate TOP, bottom plate none" in report.failures


def test_plates_on_swapped_nets_fail():
    data = {**yaml.safe_load(CAP_SPEC.read_text()), "nets": {"CC": {"p": "BOT", "m": "TOP"}}}
    report = cap_row().check(load_spec(data))
    assert len([failure for failure in report.failures if "reached by no group" in failure]) == 6


def test_gds_without_mim_fails(tmp_path, capsys):
    sketch = Sketch("row")
    sketch.box(METAL5, 0, 0, 10000, 10000)
    sketch.label("BOT", 5000, 5000, metal=67)
    with pytest.raises(CheckError, match="no cap_cmim units found in cell row"):
        sketch.check(six())
    path = tmp_path / "row.gds"
    sketch.layout.write(str(path))
    assert main(["row", "--gds", str(path), "--spec", str(CAP_SPEC)]) == 2
    assert "FAIL no cap_cmim units found" in capsys.readouterr().out


# matched pair

def test_matched_pair_passes():
    sketch, spec = cap_pair()
    report = sketch.check(spec)
    assert report.ok, report.failures
    assert report.counts == {"C1": 2, "C2": 2}
    assert report.rules["centroid"] == "checked for C1 C2"


@pytest.mark.parametrize("shift, offset, ok", [
    (11, 5.5, False), (10, 5.0, True), (-11, -5.5, False), (-10, -5.0, True),
])
def test_matched_pair_centroid_limit(shift, offset, ok):
    # an inner C2 unit moved by s in x moves the C2 centroid by s / 2 and leaves the outline
    sketch, spec = cap_pair({1: (shift, 0)})
    report = sketch.check(spec)
    assert report.offsets["C2"] == (offset, 0.0)
    assert report.offsets["C1"] == (0.0, 0.0)
    assert report.ok is ok, report.failures


def test_matched_pair_moved_unit_is_named():
    sketch, spec = cap_pair({2: (12, 0)})
    report = sketch.check(spec)
    assert report.failures == ["centroid of C2 is (6.0, 0.0) nm from the array centre, limit 5 nm"]


@pytest.mark.parametrize("shifts, offsets, worst", [
    ({0: (0, 6), 2: (0, -8)}, {"C1": (0.0, 4.0), "C2": (0.0, -3.0)}, ("C1", 4.0)),
    ({0: (0, 8), 2: (0, -6)}, {"C1": (0.0, 3.0), "C2": (0.0, -4.0)}, ("C2", 4.0)),
])
def test_matched_pair_worst_in_both_orders(shifts, offsets, worst):
    # C1 up by a and C2 down by b move the outline centre by (a - b) / 2,
    # which leaves C1 at b / 2 and C2 at -a / 2
    sketch, spec = cap_pair(shifts)
    report = sketch.check(spec)
    assert report.offsets == offsets
    assert report.worst == worst
    assert report.ok, report.failures
