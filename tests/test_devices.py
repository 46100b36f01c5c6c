import shutil
import subprocess

import klayout.db as db
import pytest

from sasprim.devices import GeneratorError, MosUnit, generator_rules, magic_tech_dir

SIZES = [(4.0, 10.0), (1.5, 2.0)]


def generator_call(device, w, l):
    return (f"set g [magic::gencell_makecell sg13g2::{device} w {w} l {l} nf 1 m 1 guard 0 "
            "topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0]\n")


def magic_gds(tmp_path, name, script_text):
    """Run a Magic script that ends by writing tmp_path/NAME.gds, and read that GDS."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    script = tmp_path / f"{name}.tcl"
    gds = tmp_path / f"{name}.gds"
    script.write_text(f"{script_text}gds write {gds}\nquit -noprompt\n")
    rc = magic_tech_dir() / "ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
    if not gds.is_file():
        pytest.fail("magic wrote no GDS")
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def magic_unit_gds(tmp_path, w, l):
    layout = magic_gds(tmp_path, "unit", "load unit -silent\nbox values 0 0 0 0\n"
                       + generator_call("sg13_hv_pmos", w, l) + "load $g\n")
    cell = next(c for c in layout.each_cell() if c.name.startswith("sg13_hv_pmos"))
    return layout, cell


def boxes(layout, cell, layer):
    index = layout.find_layer(layer, 0)
    assert index is not None, f"layer {layer} missing"
    return [shape.dbox for shape in cell.shapes(index).each()]


@pytest.mark.parametrize("w,l", SIZES)
def test_model_matches_magic_generator(tmp_path, w, l):
    layout, cell = magic_unit_gds(tmp_path, w, l)
    unit = MosUnit(w, l, generator_rules("sg13_hv_pmos"))

    (active,) = boxes(layout, cell, 1)
    d = unit.diffusion
    assert (active.left, active.bottom, active.right, active.top) == pytest.approx(
        (d.x1, d.y1, d.x2, d.y2), abs=1e-6)

    (well,) = boxes(layout, cell, 31)
    n = unit.well
    assert (well.left, well.bottom, well.right, well.top) == pytest.approx(
        (n.x1, n.y1, n.x2, n.y2), abs=1e-6)

    metal = boxes(layout, cell, 8)
    strip = max(metal, key=lambda b: b.top)
    assert strip.top == pytest.approx(unit.gate_strip_top, abs=1e-6)
    columns = sorted((b for b in metal if b is not strip), key=lambda b: b.left)
    assert [b.center().x for b in columns] == pytest.approx([-unit.source_x, unit.source_x])
    for column in columns:
        assert column.bottom == pytest.approx(unit.column_bottom, abs=1e-6)
        assert column.top == pytest.approx(unit.column_top, abs=1e-6)


def test_rules_read_from_kit():
    pmos = generator_rules("sg13_hv_pmos")
    nmos = generator_rules("sg13_hv_nmos")
    assert pmos["sub_surround"] > nmos["sub_surround"]
    assert pmos["contact_size"] == nmos["contact_size"] > 0


def test_missing_generator_file(tmp_path):
    with pytest.raises(GeneratorError, match="missing"):
        generator_rules("sg13_hv_pmos", tech_dir=tmp_path)


def test_garbled_generator_value(tmp_path):
    source = magic_tech_dir()
    for name in ("ihp-sg13g2.tcl", "ihp-sg13g2-fet.tcl"):
        shutil.copy(source / name, tmp_path / name)
    base = tmp_path / "ihp-sg13g2.tcl"
    base.write_text(base.read_text().replace("contact_size     0.16", "contact_size     0.1x6", 1))
    with pytest.raises(GeneratorError, match="contact_size"):
        generator_rules("sg13_hv_pmos", tech_dir=tmp_path)


def test_unknown_device(tmp_path):
    with pytest.raises(GeneratorError, match="no draw procedure"):
        generator_rules("nokit_pmos")


def test_missing_rule(tmp_path):
    source = magic_tech_dir()
    for name in ("ihp-sg13g2.tcl", "ihp-sg13g2-fet.tcl"):
        shutil.copy(source / name, tmp_path / name)
    base = tmp_path / "ihp-sg13g2.tcl"
    base.write_text(base.read_text().replace("dict set ruleset gate_to_polycont", "# gone", 1))
    with pytest.raises(GeneratorError, match="gate_to_polycont"):
        generator_rules("sg13_hv_pmos", tech_dir=tmp_path)


@pytest.mark.parametrize("device", ["sg13_hv_pmos", "sg13_hv_nmos"])
def test_getcell_places_cell_box_corner(tmp_path, device):
    w, l = 10.0, 3.5
    unit = MosUnit(w, l, generator_rules(device))
    corner = unit.cell_box(device)
    x, y = 20.0, 30.0
    layout = magic_gds(tmp_path, "place", "drc off\nload top -silent\nbox values 0 0 0 0\n"
                       + generator_call(device, w, l)
                       + f"load top\nbox values {x + corner.x1:.3f} {y + corner.y1:.3f}"
                       f" {x + corner.x1:.3f} {y + corner.y1:.3f}\ngetcell $g\n")
    top = layout.cell("top")
    gate = db.Region(top.begin_shapes_rec(layout.layer(1, 0))) & db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    centre = gate.bbox().center()
    assert (centre.x * layout.dbu, centre.y * layout.dbu) == pytest.approx((x, y + unit.diffusion.y1 + w / 2), abs=1e-6)
