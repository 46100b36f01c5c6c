import argparse
import datetime
import math
import shlex
import sys
from pathlib import Path

import numpy

from sasprim import ngspice
from sasprim.bounds import unit_bounds
from sasprim.matching import spice_number
from sasprim.spec import load_spec

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "templates" / "bias_hand.sp"
START_TEMPLATE = ROOT / "benches" / "templates" / "bias_start_injector.sp"
START_BENCH = ROOT / "benches" / "bias_start.sp"
CELLS = ("bias_pmirror", "bias_nmirror", "bias_resistor", "bias_startup", "bias_injector", "bias_generator")
START_CELLS = tuple(cell for cell in CELLS if cell != "bias_injector")
START_FIGURES = ("v_on_v", "i_top_ua", "on_ratio")
CORNERS = {"tt": ("tt", "typ", 3.3, 27), "ss_cold": ("ss", "wcs", 3.0, 0), "ff_hot": ("ff", "bcs", 3.6, 80)}

UNIT_CURRENTS = tuple(float(f"{10 ** (exponent / 20):.4g}") * 1e-8 for exponent in range(0, 41))
SOURCE_VOLTAGES = (0.0, 0.04, 0.08, 0.12, 0.16, 0.20)
RESISTOR_VOLTS = 0.1
BISECTIONS = 60


class HandError(ValueError):
    pass


def mirror_units(spec=None):
    """Units of N1 and N2, and the CT output over the branch current."""
    spec = spec or load_spec(ROOT / "specs" / "bias_nmirror.yaml")
    counts = dict(zip(spec.groups, spec.ratio))
    return counts["N1"], counts["N2"], counts["CT"] / counts["N1"], spec.unit


def gate_curve(currents, voltages):
    """VGS of one unit against its current, interpolated in log current."""
    currents = numpy.asarray(currents, dtype=float)
    voltages = numpy.asarray(voltages, dtype=float)
    if currents.shape != voltages.shape or len(currents) < 2:
        raise HandError("the unit table needs two or more currents, each with one VGS")
    if not numpy.all(numpy.isfinite(voltages)) or numpy.any(currents <= 0):
        raise HandError("the unit table holds a current that is not positive or a VGS that is not finite")
    if numpy.any(numpy.diff(currents) <= 0) or numpy.any(numpy.diff(voltages) <= 0):
        raise HandError("VGS of the unit must rise with its current")
    logs = numpy.log(currents)

    def vgs(current):
        if not currents[0] <= current <= currents[-1]:
            raise HandError(f"unit current {current:.4g} A is outside the table,"
                            f" {currents[0]:.4g} to {currents[-1]:.4g} A")
        return float(numpy.interp(math.log(current), logs, voltages))

    vgs.range = (float(currents[0]), float(currents[-1]))
    return vgs


def body_curve(source_voltages, thresholds):
    """Threshold shift of the unit against its source voltage, from the table's first entry."""
    source_voltages = numpy.asarray(source_voltages, dtype=float)
    thresholds = numpy.asarray(thresholds, dtype=float)
    if source_voltages.shape != thresholds.shape or len(source_voltages) < 2 or source_voltages[0] != 0:
        raise HandError("the body table needs source voltages from 0 V, each with one threshold")
    if numpy.any(numpy.diff(source_voltages) <= 0) or not numpy.all(numpy.isfinite(thresholds)):
        raise HandError("the body table is not in rising source voltage, or holds a threshold that is not finite")

    def shift(vsb):
        if not 0 <= vsb <= source_voltages[-1]:
            raise HandError(f"source voltage {vsb:.4g} V is outside the body table")
        return float(numpy.interp(vsb, source_voltages, thresholds) - thresholds[0])

    shift.range = (0.0, float(source_voltages[-1]))
    return shift


def branch_current(vgs, shift, resistance, n1_units, n2_units):
    """The branch current I at which VGS(I/N1) = VGS(I/N2) + shift(I R) + I R, by bisection."""
    if resistance <= 0:
        raise HandError(f"resistance must be positive, got {resistance}")
    low = vgs.range[0] * n2_units
    high = min(vgs.range[1] * n1_units, shift.range[1] / resistance)

    def excess(current):
        drop = current * resistance
        return vgs(current / n1_units) - vgs(current / n2_units) - shift(drop) - drop

    if not low < high or excess(low) <= 0 or excess(high) >= 0:
        raise HandError(f"no branch current between {low:.4g} and {high:.4g} A closes the loop")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def render(corner, cells_dir):
    mos, res, vdd, temp = CORNERS[corner]
    n1_units, n2_units, ct_over_branch, unit = mirror_units()
    template = ngspice.template(TEMPLATE)
    return template.render(
        corner=corner, mos=mos, res=res, vdd=vdd, temp=temp,
        cells=[str(Path(cells_dir) / f"{cell}.spice") for cell in CELLS],
        currents=[f"{current:.4g}" for current in UNIT_CURRENTS],
        source_voltages=SOURCE_VOLTAGES, n2_current="62.5n", resistor_volts=RESISTOR_VOLTS,
        w=unit["w"], l=unit["l"], ct_over_branch=ct_over_branch)


def run(run_dir, corner="tt", cells_dir=ROOT / "cells", pdk_root=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"bias_hand_{corner}.sp"
    deck.write_text(render(corner, cells_dir))
    log = ngspice.run(deck, pdk_root)

    names = [f"vgs_{index}" for index in range(1, len(UNIT_CURRENTS) + 1)]
    names += [f"vth_{index}" for index in range(1, len(SOURCE_VOLTAGES) + 1)]
    names += ["r_string", "i_branch", "v_rs", "v_ng", "v_pg", "v_su", "i_startup"]
    figures = ngspice.read_figures(log, names)

    n1_units, n2_units, _, _ = mirror_units()
    vgs = gate_curve(UNIT_CURRENTS, [figures[f"vgs_{index}"] for index in range(1, len(UNIT_CURRENTS) + 1)])
    shift = body_curve(SOURCE_VOLTAGES, [figures[f"vth_{index}"] for index in range(1, len(SOURCE_VOLTAGES) + 1)])
    hand = branch_current(vgs, shift, figures["r_string"], n1_units, n2_units)
    return {
        "r_string_kohm": figures["r_string"] / 1e3,
        "hand_branch_ua": hand * 1e6,
        "hand_vgs_n1": vgs(hand / n1_units),
        "hand_vgs_n2": vgs(hand / n2_units),
        "hand_body_shift_mv": shift(hand * figures["r_string"]) * 1e3,
        "hand_v_rs": hand * figures["r_string"],
        "sim_branch_ua": figures["i_branch"] * 1e6,
        "sim_v_rs": figures["v_rs"],
        "sim_v_ng": figures["v_ng"],
        "sim_v_pg": figures["v_pg"],
        "sim_v_su": figures["v_su"],
        "sim_startup_ua": figures["i_startup"] * 1e6,
        "hand_over_simulated": hand / figures["i_branch"],
    }


# start-up with a chosen injector

def injector(length=None, units=None, spec=None):
    """Width, length and unit count of the injector, the spec's where not given."""
    spec = spec or load_spec(ROOT / "specs" / "bias_injector.yaml")
    length = spec.unit["l"] if length is None else length
    units = spec.ratio[0] if units is None else units
    fault = unit_bounds(spec.device)["l"].fault(length, spec.device)
    if fault:
        raise HandError(f"injector length {fault}")
    if units < 1:
        raise HandError(f"the injector needs one unit or more, got {units}")
    return spec.unit["w"], length, units


def bench_body(path=START_BENCH):
    lines = Path(path).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if len(ends) != 1 or ends[0] < 2 or any(line.strip() for line in lines[ends[0] + 1:]):
        raise ngspice.BenchError(f"{path} must hold a title line, a body and one closing .end")
    return "\n".join(lines[1:ends[0]]).strip("\n")


def render_start(corner="ss_cold", ramp="1m", length=None, units=None, cells_dir=ROOT / "cells"):
    mos, res, vdd, temp = CORNERS[corner]
    if not spice_number(ramp) > 0:
        raise HandError(f"the ramp must take a positive time, got {ramp}")
    width, length, units = injector(length, units)
    template = ngspice.template(START_TEMPLATE)
    return template.render(
        corner=corner, ramp=ramp, mos=mos, res=res, vdd=vdd, temp=temp,
        cells=[str(Path(cells_dir) / f"{cell}.spice") for cell in START_CELLS],
        w=f"{width:g}", l=f"{length:g}", units=units, bench=bench_body())


def start_figures(log, vdd):
    """The bias_start bench's figures, each refused where it cannot describe a start."""
    figures = ngspice.read_figures(log, START_FIGURES)
    if not 0 < figures["v_on_v"] <= vdd:
        raise ngspice.BenchError(f"v_on_v = {figures['v_on_v']:g} V lies outside the ramp, 0 to {vdd:g} V")
    if not figures["i_top_ua"] > 0:
        raise ngspice.BenchError(f"i_top_ua = {figures['i_top_ua']:g}, so the generator carries no current")
    if not figures["on_ratio"] >= 0:
        raise ngspice.BenchError(f"on_ratio = {figures['on_ratio']:g} is negative")
    return figures


def run_start(run_dir, corner="ss_cold", ramp="1m", length=None, units=None, cells_dir=ROOT / "cells",
              pdk_root=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    width, length, units = injector(length, units)
    deck = run_dir / f"bias_start_{corner}_{ramp}_{units}x{length:g}u.sp"
    deck.write_text(render_start(corner, ramp, length, units, cells_dir))
    figures = start_figures(ngspice.run(deck, pdk_root), CORNERS[corner][2])
    return {"injector_units": units, "injector_w_um": width, "injector_l_um": length, **figures}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.bias_study")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--run-dir", default="build/bias_study")
    parser.add_argument("--tolerance", type=float, default=0.05,
                        help="largest accepted relative gap between hand and ngspice")
    parser.add_argument("--start", action="store_true",
                        help="run the bias_start bench with the injector below in place of the hand comparison")
    parser.add_argument("--ramp", help="rail ramp time of the start-up run (default: 1m)")
    parser.add_argument("--injector-length", type=float, help="injector unit length in um (default: its spec)")
    parser.add_argument("--injector-units", type=int, help="injector units in parallel (default: its spec)")
    args = parser.parse_args(argv)
    start_options = (args.ramp, args.injector_length, args.injector_units)
    if not args.start and any(option is not None for option in start_options):
        parser.error("--ramp, --injector-length and --injector-units need --start")

    if args.start:
        args.ramp = args.ramp or "1m"
        figures = run_start(args.run_dir, args.corner, args.ramp, args.injector_length, args.injector_units)
    else:
        figures = run(args.run_dir, args.corner)
    print(f"# python -m sasprim.studies.bias_study {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"# {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC, {ngspice.version()}")
    for line in ngspice.figure_lines(figures):
        print(line)
    if args.start:
        return 0
    gap = abs(figures["hand_over_simulated"] - 1)
    if gap > args.tolerance:
        print(f"hand and ngspice differ by {gap:.1%}, more than {args.tolerance:.0%}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
