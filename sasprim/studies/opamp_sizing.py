import argparse
import datetime
import math
import shlex
import sys
from pathlib import Path

from sasprim import ngspice
from sasprim.spec import load_spec

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "templates" / "opamp_sizing.sp"
LOAD_SPEC = ROOT / "specs" / "opamp_load.yaml"
CELLS = (
    "opamp_pair", "opamp_cs", "core_mirror", "bipolar_q1q2",
    "bias_pmirror", "bias_nmirror", "bias_resistor", "bias_startup", "bias_injector", "bias_generator",
)

BETA = 0.68
POINTS_PER_DECADE = 50
# the servo's own error is 1 nA for each millivolt of offset, and at its rail 50 nA or more
SERVO_TOLERANCE = 20e-9
SAMPLES = 200
SEED = 11

# Cc (pF) and RZ (kohm) of the block
DESIGN = (0.6, 206.0)

# label, levels a side, load mismatch drawn
LOADS = (
    ("one level", 1, True),
    ("one level, load mismatch off", 1, False),
    ("eight levels", 8, True),
)

COMPENSATION = ((0.9, 60.0), (0.9, 200.0), (0.75, 120.0), (0.75, 200.0), (0.6, 120.0), (0.6, 200.0), (0.6, 300.0))

NOMINAL = ("v_a", "i_sense", "offset_mv", "dc_gain_db", "crossover_hz", "margin_deg")
MONTE_CARLO = ("samples", "seed", "mean_mv", "sigma_mv", "stuck")


class SizingError(ValueError):
    pass


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SizingError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return value


def stack(levels):
    """Name, drain and source of every level of both load stacks, from the top down."""
    levels = count("levels", levels, 1)
    rows = []
    for side, top, inner in (("ma", "d2", "na"), ("mb", "d1", "nb")):
        for level in range(1, levels + 1):
            drain = top if level == 1 else f"{inner}{level - 1}"
            source = "0" if level == levels else f"{inner}{level}"
            rows.append((f"{side}{level}", drain, source))
    return rows


def load_unit(spec_path=LOAD_SPEC):
    """Units a level, w and l of the load, from its spec."""
    spec = load_spec(spec_path)
    if spec.device != "sg13_hv_nmos":
        raise SizingError(f"{spec_path}: the load is {spec.device}, not sg13_hv_nmos")
    return spec.placement().count(spec.groups[0]), float(spec.unit["w"]), float(spec.unit["l"])


def render(levels, load_mismatch, cc_pf, rz_kohm, samples=0, seed=SEED, vbe=None, cells_dir=ROOT / "cells"):
    """The nominal deck with its AC sweep, or with samples the monte carlo deck with node A held at vbe."""
    cc_pf, rz_kohm = positive("Cc", cc_pf), positive("RZ", rz_kohm)
    if samples:
        count("samples", samples, 2)
        vbe = f"{positive('VBE1', vbe):.6g}"
    units, w, l = load_unit()
    template = ngspice.template(TEMPLATE)
    return template.render(
        levels=levels, stack=stack(levels), units=count("units", units, 1), w=positive("w", w), l=positive("l", l),
        load_mismatch=1 if load_mismatch else 0, cc_pf=f"{cc_pf:g}", rz_kohm=f"{rz_kohm:g}",
        cells=[str(Path(cells_dir) / f"{cell}.spice") for cell in CELLS],
        samples=samples, seed=seed, vbe=vbe, servo_tolerance=SERVO_TOLERANCE, beta=BETA, points=POINTS_PER_DECADE)


def read_nominal(log, deck="the deck"):
    figures = ngspice.read_figures(log, NOMINAL)
    if abs(figures["i_sense"] - 1e-6) > SERVO_TOLERANCE:
        raise SizingError(f"the servo left PM5 at {figures['i_sense']:.6g} A, not 1 uA, see {deck}")
    return figures


def read_monte_carlo(log, samples, deck="the deck"):
    figures = ngspice.read_figures(log, MONTE_CARLO)
    if figures["samples"] != samples:
        raise SizingError(f"ngspice ran {figures['samples']:g} samples, not {samples}, see {deck}")
    if figures["stuck"] != 0:
        raise SizingError(f"{figures['stuck']:g} samples left PM5 more than {SERVO_TOLERANCE:g} A off 1 uA,"
                          f" see {deck}")
    if not figures["sigma_mv"] > 0:
        raise SizingError(f"the offset sigma is {figures['sigma_mv']:g} mV, so no mismatch was drawn, see {deck}")
    return figures


def nominal(run_dir, levels, cc_pf, rz_kohm, pdk_root=None):
    deck = Path(run_dir) / f"opamp_sizing_{levels}_levels_cc{cc_pf:g}p_rz{rz_kohm:g}k.sp"
    deck.write_text(render(levels, True, cc_pf, rz_kohm))
    return read_nominal(ngspice.run(deck, pdk_root), deck)


def monte_carlo(run_dir, levels, load_mismatch, vbe, samples, seed, pdk_root=None):
    name = f"opamp_sizing_{levels}_levels{'' if load_mismatch else '_load_fixed'}_mc.sp"
    deck = Path(run_dir) / name
    deck.write_text(render(levels, load_mismatch, *DESIGN, samples=samples, seed=seed, vbe=vbe))
    return read_monte_carlo(ngspice.run(deck, pdk_root), samples, deck)


def load_study(run_dir, samples=SAMPLES, seed=SEED, loads=LOADS, pdk_root=None):
    """Offset sigma of each load, with node A at VBE1 of the block's own design point."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    vbe = nominal(run_dir, 8, *DESIGN, pdk_root)["v_a"]
    return [(label, levels, load_mismatch, monte_carlo(run_dir, levels, load_mismatch, vbe, samples, seed, pdk_root))
            for label, levels, load_mismatch in loads]


def compensation_study(run_dir, points=COMPENSATION, levels=8, pdk_root=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    return [(cc_pf, rz_kohm, nominal(run_dir, levels, cc_pf, rz_kohm, pdk_root)) for cc_pf, rz_kohm in points]


def load_table(rows):
    lines = ["| load | levels a side | load mismatch | samples | seed | mean (mV) | sigma (mV) |",
             "|---|---|---|---|---|---|---|"]
    for label, levels, load_mismatch, figures in rows:
        lines.append(f"| {label} | {levels} | {'on' if load_mismatch else 'off'} | {figures['samples']:g} |"
                     f" {figures['seed']:g} | {figures['mean_mv']:.3f} | {figures['sigma_mv']:.3f} |")
    return lines


def compensation_table(rows):
    lines = [f"| Cc (pF) | RZ (kohm) | DC gain (dB) | crossover at {BETA} (kHz) | phase margin (degrees) |",
             "|---|---|---|---|---|"]
    for cc_pf, rz_kohm, figures in rows:
        lines.append(f"| {cc_pf:g} | {rz_kohm:g} | {figures['dc_gain_db']:.1f} | {figures['crossover_hz'] / 1e3:.0f} |"
                     f" {figures['margin_deg']:.1f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.opamp_sizing")
    parser.add_argument("study", choices=("load", "compensation"))
    parser.add_argument("--run-dir", default="build/opamp_sizing")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    try:
        if arguments.study == "load":
            lines = load_table(load_study(arguments.run_dir, arguments.samples, arguments.seed))
        else:
            lines = compensation_table(compensation_study(arguments.run_dir))
    except (SizingError, ngspice.BenchError) as error:
        print(f"opamp_sizing: {error}", file=sys.stderr)
        return 1
    print(f"# python -m sasprim.studies.opamp_sizing {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"# {started}, {ngspice.version()}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
