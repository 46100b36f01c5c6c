from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from sasprim.devices import GeneratorError
from sasprim.rppd import RppdUnit, pcell_parameters, unit_cell_name, write_unit
from sasprim.spec import load_spec
from sasprim.rppd_string import chain_order, plan_rppd_string

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "specs" / "core_resistors.yaml"


@pytest.fixture(scope="module")
def plan():
    return plan_rppd_string(load_spec(SPEC), "build/units/unit.gds")


def test_chains_hold_every_unit_once(plan):
    spec = load_spec(SPEC)
    seen = Counter()
    for group, ratio in zip(spec.groups, spec.ratio):
        chain = plan.chains[group]
        assert len(chain) == ratio
        seen.update((col, row) for col, row, _, _ in chain)
    assert max(seen.values()) == 1


def test_chains_run_from_port_to_port(plan):
    spec = load_spec(SPEC)
    for group in spec.groups:
        chain = plan.chains[group]
        assert chain[0][2] == spec.nets[group]["p"]
        assert chain[-1][3] == spec.nets[group]["m"]
        for (_, _, _, out), (_, _, into, _) in zip(chain, chain[1:]):
            assert out == into


def test_chain_order_snakes():
    placement = load_spec(SPEC).placement()
    order = chain_order(placement, "R1")
    rows = [row for _, row in order]
    assert rows == sorted(rows)
    for row in set(rows):
        cols = [col for col, r in order if r == row]
        assert cols == sorted(cols, reverse=row % 2 == 1)


def test_every_port_labelled(plan):
    spec = load_spec(SPEC)
    assert sorted(label.text for label in plan.labels) == sorted(spec.ports)


def test_units_on_a_regular_grid(plan):
    xs = sorted({inst.x for inst in plan.instances})
    ys = sorted({inst.y for inst in plan.instances})
    steps_x = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
    steps_y = {round(b - a, 3) for a, b in zip(ys, ys[1:])}
    assert steps_x == {plan.pitch[0]}
    assert steps_y == {plan.pitch[1]}


@pytest.mark.parametrize("w,l", [(0.5, 7.0), (1.0, 3.3)])
def test_unit_model_matches_pcell(tmp_path, w, l):
    gds = write_unit("rppd", w, l, tmp_path / "unit.gds")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(unit_cell_name("rppd", w, l))
    assert cell is not None
    unit = RppdUnit(w, l, pcell_parameters())

    metal = sorted((s.dbox for s in cell.shapes(layout.find_layer(8, 0)).each()),
                   key=lambda b: b.bottom)
    for box, side in zip(metal, ("bottom", "top")):
        want = unit.terminal(side)
        assert (box.left, box.bottom, box.right, box.top) == pytest.approx(
            (want.x1, want.y1, want.x2, want.y2), abs=1e-6)

    (body,) = [s.dbox for s in cell.shapes(layout.find_layer(128, 0)).each()]
    assert (body.left, body.bottom, body.right, body.top) == pytest.approx((0, 0, w, l))
    ext = unit.extent
    bbox = cell.dbbox()
    assert (bbox.left, bbox.bottom, bbox.right, bbox.top) == pytest.approx(
        (ext.x1, ext.y1, ext.x2, ext.y2), abs=1e-6)


def test_missing_pcell_parameters(tmp_path):
    with pytest.raises(GeneratorError, match="missing"):
        pcell_parameters(tmp_path / "absent.json")


def test_garbled_pcell_parameters(tmp_path):
    bad = tmp_path / "tech.json"
    bad.write_text('{"techParams": {"Sal_e": "wide"}}')
    with pytest.raises(GeneratorError, match="Sal_e"):
        pcell_parameters(bad)
