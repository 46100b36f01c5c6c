import argparse
import sys
from pathlib import Path

import jinja2

from sasprim.block import is_block, load_any, load_block
from sasprim.cap_row import DEVICE as CAP
from sasprim.cap_row import plan_cap_row
from sasprim.mos_array import plan_mos_array
from sasprim.npn_array import DEVICE as NPN
from sasprim.npn_array import plan_npn_array
from sasprim.npn_array import unit_cell_name as npn_cell_name
from sasprim.outline import fit
from sasprim.router import plan_block
from sasprim.rppd import unit_cell_name
from sasprim.rppd_string import plan_rppd_string
from sasprim.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
GDS = ROOT / "build" / "gds"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _source_name(spec_path):
    path = Path(spec_path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def _unit_order(inst):
    group, count = inst.name.rsplit("_", 1)
    return (inst.group == "dummy", group, int(count))


def render(spec_path, gds_dir=GDS):
    """Return the subcircuit and the Magic script of one spec as text."""
    source = _source_name(spec_path)
    env = _environment()
    if is_block(Path(spec_path)):
        return _render_block(load_block(Path(spec_path)), source, env, gds_dir)
    spec = load_spec(Path(spec_path))
    if spec.device == "rppd" and "dummy" not in spec.nets:
        raise SpecError("dummies", "an rppd string needs its dummy tie for the substrate net")
    spec = fit(spec, planner(spec))
    if spec.device == "rppd":
        return _render_string(spec, source, env)
    if spec.device == NPN:
        return _render_npn(spec, source, env)
    if spec.device == CAP:
        return _render_caps(spec, source, env)
    layout = plan_mos_array(spec)
    units = [
        {"name": inst.name, "nets": spec.nets[inst.group]}
        for inst in sorted(layout.instances, key=_unit_order)
    ]
    netlist = env.get_template("mos_array.spice.j2").render(
        spec=spec, instances=units, source=source)
    script = env.get_template("mos_array.tcl.j2").render(layout=layout, source=source)
    return netlist, script


def planner(spec):
    """The writer's planner of a spec's device, taking a spec and returning its layout."""
    if spec.device == "rppd":
        return lambda fitted: plan_rppd_string(fitted, unit_gds_path(fitted))
    if spec.device == NPN:
        return lambda fitted: plan_npn_array(fitted, unit_gds_path(fitted))
    if spec.device == CAP:
        return plan_cap_row
    return plan_mos_array


def unit_gds_path(spec):
    if spec.device == NPN:
        return f"build/units/{npn_cell_name(spec.unit['Nx'])}.gds"
    return f"build/units/{unit_cell_name(spec.device, spec.unit['w'], spec.unit['l'])}.gds"


def _render_string(spec, source, env):
    bulk = spec.nets["dummy"]["p"]
    layout = plan_rppd_string(spec, unit_gds_path(spec))
    units = []
    for group, chain in layout.chains.items():
        for index, (col, row, first, second) in enumerate(chain, start=1):
            units.append({"name": f"X{group}_{index}", "p": first, "m": second, "bulk": bulk})
    dummies = sum(1 for inst in layout.instances if inst.group == "dummy")
    for index in range(1, dummies + 1):
        units.append({"name": f"XDUM_{index}", "p": bulk, "m": bulk, "bulk": bulk})
    netlist = env.get_template("rppd_string.spice.j2").render(spec=spec, units=units, source=source)
    script = env.get_template("rppd_string.tcl.j2").render(layout=layout, source=source)
    return netlist, script


def _render_npn(spec, source, env):
    try:
        layout = plan_npn_array(spec, unit_gds_path(spec))
    except ValueError as error:
        key, _, message = str(error).partition(": ")
        raise SpecError(key, message) from None
    bulk = layout.ring_net
    units = [
        {"name": inst.name, "bulk": bulk, **spec.nets[inst.group]}
        for inst in sorted(layout.instances, key=_unit_order)
    ]
    netlist = env.get_template("npn_array.spice.j2").render(spec=spec, units=units, source=source)
    script = env.get_template("npn_array.tcl.j2").render(layout=layout, source=source)
    return netlist, script


def _render_caps(spec, source, env):
    layout = plan_cap_row(spec)
    units = [
        {"name": inst.name, **spec.nets[inst.group]}
        for inst in sorted(layout.instances, key=_unit_order)
    ]
    netlist = env.get_template("cap_row.spice.j2").render(spec=spec, units=units, source=source)
    script = env.get_template("cap_row.tcl.j2").render(layout=layout, source=source)
    return netlist, script


def block_netlist(block, source, env=None):
    env = env or _environment()
    instances = [
        {"name": name, "cell": cell, "nets": block.connections(name)}
        for name, cell in block.instances.items()
    ]
    return env.get_template("block.spice.j2").render(
        block=block, instances=instances, source=source)


def block_script(layout, source, env=None):
    env = env or _environment()
    metals = [shape for shape in layout.shapes if shape.layer.startswith("metal")]
    vias = [shape for shape in layout.shapes if not shape.layer.startswith("metal")]
    return env.get_template("block.tcl.j2").render(
        layout=layout, metals=metals, vias=vias, source=source)


def _render_block(block, source, env, gds_dir):
    # the router reads the children's straps, so a block is rendered after its children are built
    layout = plan_block(block, gds_dir)
    return block_netlist(block, source, env), block_script(layout, source, env)


def _save(name, netlist, script, cells_dir, layout_dir):
    cells = Path(cells_dir) / f"{name}.spice"
    tcl = Path(layout_dir) / f"{name}.tcl"
    cells.parent.mkdir(parents=True, exist_ok=True)
    tcl.parent.mkdir(parents=True, exist_ok=True)
    cells.write_text(netlist)
    tcl.write_text(script)
    return cells, tcl


def write(spec_path, cells_dir, layout_dir, gds_dir=GDS):
    netlist, script = render(spec_path, gds_dir)
    return _save(load_any(Path(spec_path)).name, netlist, script, cells_dir, layout_dir)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.render")
    parser.add_argument("specs", nargs="+")
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--layout", default=str(ROOT / "layout"))
    parser.add_argument("--gds", default=str(GDS), help="built children of block specs")
    args = parser.parse_args(argv)

    # render every spec before writing, so that one bad spec leaves every view as it was
    views = []
    for spec_path in args.specs:
        try:
            views.append((load_any(Path(spec_path)).name, *render(spec_path, args.gds)))
        except ValueError as error:
            # SpecError, RouteError and the writers' refusals are all ValueError
            message = " ".join(str(error).split())
            print(f"{spec_path}: {message}", file=sys.stderr)
            return 1

    for view in views:
        for path in _save(*view, args.cells, args.layout):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
