import argparse
import datetime
import math
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from sasprim import matching, ngspice
from sasprim.render import render as render_cell
from sasprim.spec import load_spec

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "templates" / "pair_mc.sp"
UNITS = 2
AC_HZ = 1000
STEP = 1e-3

OPERATING_POINT = ("id", "vgs", "vth", "vov", "vdsat", "gm_id", "vtail", "cin")
MONTE_CARLO = ("samples", "seed", "mean_vos", "sigma_vos", "max_abs_vos")


@dataclass(frozen=True)
class Bias:
    current_ua: float
    vcm: float
    vdrain: float
    limit: float
    vdd: float = 3.3
    temp: float = 27


# drains near one VGS of the NMOS load (op-amp) and VDD less one VSG of the PMOS load (comparator)
BIAS = {
    "opamp_pair": Bias(current_ua=0.25, vcm=0.65, vdrain=0.7, limit=0.5e-3),
    "comparator_pair": Bias(current_ua=0.5, vcm=1.044, vdrain=2.4, limit=1.5e-3),
}

# the bench's node for each port of a pair
NODES = {"INP": "inp", "INN": "inn", "D1": "d1", "D2": "d2", "TAIL": "tail", "WELL": "vdd", "VSS": "0"}


def pair_passes(sigma, limit):
    for name, value in (("sigma", sigma), ("limit", limit)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"bad {name} {value!r}")
    return sigma <= limit


def render(spec, bias, netlist, subcircuit, samples, seed):
    matching.check_unit(spec.unit["w"], spec.unit["l"], spec.device)
    if spec.device not in ("sg13_hv_pmos", "sg13_hv_nmos"):
        raise ValueError(f"{spec.name}: no pair bench for {spec.device}")
    if samples < 2:
        raise ValueError("at least two samples are needed for a sigma")
    unknown = [port for port in spec.ports if port not in NODES]
    if unknown:
        raise ValueError(f"{spec.name}: ports {unknown} have no node in the bench")
    template = ngspice.template(TEMPLATE)
    pmos = spec.device == "sg13_hv_pmos"
    return template.render(
        cell=spec.name, device=spec.device, pmos=pmos, bulk="vdd" if pmos else "0",
        netlist=netlist, subcircuit=subcircuit, ports=" ".join(NODES[port] for port in spec.ports),
        w=spec.unit["w"], l=spec.unit["l"], samples=samples, seed=seed, vdd=bias.vdd, vcm=bias.vcm,
        vdrain=bias.vdrain, current_ua=bias.current_ua, temp=bias.temp, ac_hz=AC_HZ, step=STEP,
    )


def resized(cell, run_dir, w, l):
    """The cell rendered with another unit into the run folder, for sizing runs."""
    data = yaml.safe_load((ROOT / "specs" / f"{cell}.yaml").read_text())
    data["unit"] = {**data["unit"], "w": float(w), "l": float(l)}
    path = Path(run_dir) / f"{cell}_w{w:g}_l{l:g}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    netlist = path.with_suffix(".spice")
    netlist.write_text(render_cell(path)[0])
    return netlist


def run(cell, run_dir, samples, seed, netlist=None, subcircuit=None, pdk_root=None, unit=None):
    root = ngspice.pdk_root(pdk_root)
    if cell not in BIAS:
        raise ValueError(f"no bias for cell {cell} (known: {', '.join(BIAS)})")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spec = load_spec(ROOT / "specs" / f"{cell}.yaml")
    if unit:
        if netlist:
            raise ValueError("a sizing run renders its own netlist")
        netlist = resized(cell, run_dir, *unit)
        spec = load_spec(netlist.with_suffix(".yaml"))
    bias = BIAS[cell]
    netlist = Path(netlist) if netlist else ROOT / "cells" / f"{cell}.spice"
    if not netlist.is_file():
        raise FileNotFoundError(f"netlist {netlist} not found")
    if netlist.resolve() != (run_dir / netlist.name).resolve():
        shutil.copyfile(netlist, run_dir / netlist.name)
    deck = run_dir / f"{cell}_mc.sp"
    deck.write_text(render(spec, bias, netlist.name, subcircuit or cell, samples, seed))
    log = ngspice.run(deck, root)

    figures = ngspice.read_figures(log, OPERATING_POINT + MONTE_CARLO)
    if abs(figures["id"] - bias.current_ua * 1e-6 / UNITS) > 1e-3 * bias.current_ua * 1e-6:
        raise RuntimeError(f"operating point not at {bias.current_ua / UNITS} uA a unit: id = {figures['id']}")
    if int(figures["samples"]) != samples:
        raise RuntimeError(f"ngspice ran {figures['samples']} samples, not {samples}")

    mismatch = matching.read_mismatch(spec.device, matching.models_folder(root))
    width, length = UNITS * spec.unit["w"], spec.unit["l"]
    figures["hand_sigma_dvth"] = matching.sigma_delta_vth(mismatch, width, length)
    figures["hand_sigma_dbeta"] = matching.sigma_delta_beta(mismatch, width, length, UNITS)
    figures["hand_sigma"] = matching.sigma_offset(mismatch, width, length, figures["gm_id"], UNITS)
    simulated = figures["sigma_vos"]
    figures["hand_over_simulated"] = figures["hand_sigma"] / simulated if simulated > 0 else math.inf
    figures["limit"] = bias.limit
    figures["pair_passes"] = pair_passes(figures["sigma_vos"], bias.limit)
    return spec, bias, mismatch, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.pair_study")
    parser.add_argument("cell", choices=sorted(BIAS))
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run-dir", help="default build/CELL_mc")
    parser.add_argument("--netlist", help="subcircuit file to simulate in place of cells/CELL.spice")
    parser.add_argument("--subcircuit", help="name of the subcircuit in that file, default the cell's")
    parser.add_argument("--unit", nargs=2, type=float, metavar=("W", "L"),
                        help="render the cell with this unit size in um for a sizing run")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    spec, bias, mismatch, figures = run(
        arguments.cell, arguments.run_dir or f"build/{arguments.cell}_mc", arguments.samples,
        arguments.seed, arguments.netlist, arguments.subcircuit, unit=arguments.unit)

    print(f"command = python -m sasprim.studies.pair_study {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"date = {started}")
    print(f"unit = {spec.device} w {spec.unit['w']} um, l {spec.unit['l']} um, {UNITS} units per device")
    print(f"bias = {bias.current_ua} uA a side, vcm {bias.vcm} V, drains {bias.vdrain} V, vdd {bias.vdd} V,"
          f" {bias.temp} C")
    print("\n".join(mismatch.lines() + ngspice.figure_lines(figures)))
    return 0 if figures["pair_passes"] else 1


if __name__ == "__main__":
    sys.exit(main())
