import argparse
import datetime
import math
import shlex
import statistics
import sys
import tomllib
from pathlib import Path

from sasprim import matching, ngspice, physics
from sasprim.spec import load_spec
from sasprim.studies.opamp_study import (
    CORNERS, Device, HandError, device_current_sigma, device_sums, number, probes, unit_sigmas,
)

ROOT = Path(__file__).resolve().parents[2]
TEMPLATE = ROOT / "benches" / "templates" / "comparator_hand.sp"
LIMITS = ROOT / "signoff" / "supply_monitor.toml"
CELLS = (
    "comparator_pair", "comparator_load", "comparator_cs", "comparator",
    "bias_pmirror", "bias_nmirror", "bias_resistor", "bias_startup", "bias_injector", "bias_generator",
)

# the corners' rails are the op-amp's and go unused, because --vdd sets this study's rail
VDD = 2.6
VREF = 1.044
OVERDRIVE = 0.01
SAMPLES = 200
SEED = 1

# bisection on INP about INN, 0.1 V over 2^28 leaves OUT within 0.1 mV of half the rail
BRACKET = 0.05
STEPS = 28
OUT_TOLERANCE = 0.01

# the step rises at DELAY and falls WIDTH later, each edge EDGE long
DELAY = 1e-6
EDGE = 10e-9
WIDTH = 20e-6
STOP = 2 * DELAY + 2 * EDGE + 2 * WIDTH
PRINT_STEP = 10e-9
MAX_STEP = 20e-9

GATE = ("cgg", "cgsol", "cgdol", "lp_cgbov")
DRAIN = ("cdd", "cjd", "cgdol")
PARAMETERS = ("ids", "gm", "gds", "vdss") + tuple(dict.fromkeys(GATE + DRAIN))

# the comparator's devices and the bias generator's sink on OUT: cell, group, instance path in the deck
DEVICES = {
    "n1": ("comparator_pair", "N1", "xcmp.xp.xn1_{}"),
    "n2": ("comparator_pair", "N2", "xcmp.xp.xn2_{}"),
    "pd": ("comparator_load", "PD", "xcmp.xl.xpd_{}"),
    "pm": ("comparator_load", "PM", "xcmp.xl.xpm_{}"),
    "cs": ("comparator_cs", "CS", "xcmp.xs.xcs_{}"),
    "cl": ("bias_nmirror", "CL", "xbias.xn.xcl_{}"),
}

NODES = (("v_d1", "xcmp.d1"), ("v_d2", "xcmp.d2"), ("v_ct", "ct"), ("v_out", "out"), ("v_inp", "inp"),
         ("v_inn", "inn"))
# monte carlo runs: name, load mismatch, pair mismatch
MONTE_CARLO = (("mc_all", True, True), ("mc_load_off", False, True), ("mc_pair_off", True, False))

STEP_FIGURES = ("v_d1_below", "v_out_below", "v_d1_above", "v_out_above", "i_copy_above", "v_start",
                "rise_delay_us", "fall_delay_us")


# limits

def limits(path=LIMITS):
    """The comparator_offset (mV) and comparator_delay (us) maxima of the sign-off configuration."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f"cannot read the limits in {path}: {error}") from None
    found = {}
    for name, unit in (("comparator_offset", "mV"), ("comparator_delay", "us")):
        matches = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
        if len(matches) != 1:
            raise HandError(f"{path}: expected one spec row {name}, found {len(matches)}")
        row = matches[0]
        if row.get("unit") != unit:
            raise HandError(f"{path}: {name} is given in {row.get('unit')!r}, not {unit}")
        if "max" not in row:
            raise HandError(f"{path}: {name} has no max")
        found[name] = number(f"{name} max", row["max"], 1)
    return found["comparator_offset"], found["comparator_delay"]


def verdict(sigma_mv, edge, delay_us, sigma_limit, delay_limit):
    """What the hand sigma and the slower edge's hand delay break of their limits, empty when neither."""
    failures = []
    if number("hand sigma", sigma_mv, 0) > number("sigma limit", sigma_limit, 1):
        failures.append(f"hand sigma {sigma_mv:.4f} mV exceeds {sigma_limit:g} mV")
    if number("hand delay", delay_us, 0) > number("delay limit", delay_limit, 1):
        failures.append(f"hand delay of the {edge} edge {delay_us:.4f} us exceeds {delay_limit:g} us")
    return failures


# offset

def pair_sigma(mismatch, width, length, units, gm_over_id):
    """Input-referred sigma of the pair: threshold term, beta term and their root-sum-square, in V."""
    threshold = matching.sigma_delta_vth(mismatch, width, length)
    beta = matching.sigma_delta_beta(mismatch, width, length, units) / number("gm/Id of N1", gm_over_id, 1)
    return threshold, beta, math.hypot(threshold, beta)


def load_sigma(mismatch, width, length, units, gm_load, current_load, gm_pair):
    """Input-referred sigma of the load mirror, its current error over gm of N1, in V."""
    gm_load, current_load = number("gm of PD", gm_load, 1), number("current of PD", current_load, 1)
    gm_pair = number("gm of N1", gm_pair, 1)
    threshold = matching.sigma_delta_vth(mismatch, width, length) * gm_load / gm_pair
    beta = matching.sigma_delta_beta(mismatch, width, length, units) * current_load / gm_pair
    return threshold, beta, math.hypot(threshold, beta)


def second_sigma(current_sigmas, gm_second, first_gain):
    """The second stage's current errors at D1 over gm of CS, referred through the first stage, in V."""
    if not current_sigmas:
        raise HandError("the second stage needs at least one current sigma")
    spread = math.sqrt(sum(number("current sigma", sigma, 0) ** 2 for sigma in current_sigmas))
    return spread / number("gm of CS", gm_second, 1) / number("first stage gain", first_gain, 1)


def mismatch_share(with_it, without_it):
    """The sigma that one source adds, from runs with and without it; 0 when sampling puts the second above."""
    with_it, without_it = number("sigma with", with_it, 0), number("sigma without", without_it, 0)
    return math.sqrt(max(with_it ** 2 - without_it ** 2, 0.0))


# delay

def thermal_voltage(temp_c):
    return physics.thermal_voltage(number("temperature", temp_c))


def slope_factor(gm_over_id, temp_c):
    return 1 / (number("gm/Id", gm_over_id, 1) * thermal_voltage(temp_c))


def differential_current(tail, gm, slope, temp_c, overdrive=OVERDRIVE):
    """The pair's current difference at the overdrive, tanh of weak inversion or gm times it, the smaller."""
    tail, gm, slope = number("tail current", tail, 1), number("gm of N1", gm, 1), number("slope factor", slope, 1)
    overdrive = number("overdrive", overdrive, 1)
    return min(tail * math.tanh(overdrive / (2 * slope * thermal_voltage(temp_c))), gm * overdrive)


def slew_time(capacitance, start, end, current, label):
    """Time to move a node from start to end at a constant current, refusing a swing the wrong way."""
    capacitance, current = number(f"{label} capacitance", capacitance, 1), number(f"{label} current", current)
    swing = number(f"{label} end", end) - number(f"{label} start", start)
    if not current > 0:
        raise HandError(f"{label} has no current to slew with ({current:g} A)")
    return capacitance * abs(swing) / current


def edge_delays(levels, c_d1, c_out, i_diff, i_second, i_sink, vdd):
    """Each part of the rising and the falling edge of OUT, in s.

    levels holds D1 and OUT at the crossing and 10 mV below and above it. D1 moves from its level
    before the step to its crossing level on the pair's current difference, and OUT then moves to half
    the rail on the second stage's current less the sink (rising) or on the sink alone (falling).
    """
    half = number("rail", vdd, 1) / 2
    names = ("v_d1", "v_d1_below", "v_d1_above", "v_out_below", "v_out_above")
    missing = [name for name in names if name not in levels]
    if missing:
        raise HandError(f"no {', '.join(missing)} among the levels")
    d1, below, above, out_below, out_above = (number(name, levels[name]) for name in names)
    if not below > d1 > above:
        raise HandError(f"D1 is not ordered about its crossing level: {below:.4g}, {d1:.4g}, {above:.4g} V")
    if not out_below < half < out_above:
        raise HandError(f"OUT does not lie either side of half the rail: {out_below:.4g} and {out_above:.4g} V")
    sink = number("CL sink", i_sink, 1)
    rise = {"d1_us": slew_time(c_d1, below, d1, i_diff, "D1") * 1e6,
            "out_us": slew_time(c_out, out_below, half, number("CS current", i_second, 1) - sink, "OUT") * 1e6}
    fall = {"d1_us": slew_time(c_d1, above, d1, i_diff, "D1") * 1e6,
            "out_us": slew_time(c_out, out_above, half, sink, "OUT") * 1e6}
    for edge in (rise, fall):
        edge["total_us"] = edge["d1_us"] + edge["out_us"]
    return rise, fall


def slower_edge(rise, fall):
    rise, fall = number("rise delay", rise, 0), number("fall delay", fall, 0)
    return ("fall", fall) if fall > rise else ("rise", rise)


# deck

def device_table(specs_dir=ROOT / "specs"):
    specs = {}
    table = {}
    for name, (cell, group, path) in DEVICES.items():
        if cell not in specs:
            specs[cell] = load_spec(Path(specs_dir) / f"{cell}.yaml")
        spec = specs[cell]
        if group not in spec.groups:
            raise HandError(f"{cell} has no group {group}")
        units = spec.placement().count(group)
        table[name] = Device(path, f"n{spec.device}", units, float(spec.unit["w"]), float(spec.unit["l"]),
                             PARAMETERS)
    return table


def render(corner, vdd, devices, samples=0, seed=SEED, load_mismatch=True, pair_mismatch=True,
           cells_dir=ROOT / "cells"):
    """The deck of the crossing, its operating points and the step, or with samples the offset monte carlo."""
    if corner not in CORNERS:
        raise HandError(f"no corner {corner!r} (known: {', '.join(CORNERS)})")
    settings = CORNERS[corner]
    vdd = number("rail", vdd, 1)
    if samples and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 2):
        raise HandError(f"at least two samples are needed for a sigma, got {samples!r}")
    pair, load = devices["n1"], devices["pd"]
    for first, second in ((pair, devices["n2"]), (load, devices["pm"])):
        if (first.units, first.w, first.l) != (second.units, second.w, second.l):
            raise HandError(f"{first.path} and {second.path} differ in units or size, so they cannot be written"
                            " out alike")
    return ngspice.template(TEMPLATE).render(
        corner=corner, mos=settings.mos, res=settings.res, temp=settings.temp, vdd=vdd, vref=VREF,
        cells=[str(Path(cells_dir) / f"{cell}.spice") for cell in CELLS],
        samples=samples, seed=seed, load_mismatch=1 if load_mismatch else 0, pair_mismatch=pair_mismatch,
        pair=(("n1", "d1", "inp"), ("n2", "d2", "inn")), pair_units=pair.units, pair_w=pair.w, pair_l=pair.l,
        load=(("pd", "d2"), ("pm", "d1")), load_units=load.units, load_w=load.w, load_l=load.l,
        overdrive=OVERDRIVE, delay=DELAY, edge=EDGE, width=WIDTH, stop=STOP, print_step=PRINT_STEP,
        max_step=MAX_STEP, bracket=BRACKET, steps=STEPS, out_tolerance=OUT_TOLERANCE,
        nodes=NODES, probes=probes(devices))


def read_nominal(log, devices, vdd):
    """The nominal deck's figures, refusing a crossing that the bisection missed or a step that starts high."""
    names = ["crossing_mv", "out_error"] + [name for name, _ in NODES] + [name for name, _, _ in probes(devices)]
    figures = ngspice.read_figures(log, names + list(STEP_FIGURES))
    if abs(figures["out_error"]) > OUT_TOLERANCE:
        raise ngspice.BenchError(f"the bisection left OUT {figures['out_error']:.4g} V off half the rail")
    if figures["v_start"] > OUT_TOLERANCE * vdd:
        raise ngspice.BenchError(f"OUT starts the step at {figures['v_start']:.4g} V, not low")
    return figures


def read_monte_carlo(log, samples):
    """Mean and sigma (mV) of the offsets that a monte carlo deck printed, one a sample."""
    figures = ngspice.read_figures(log, ("samples", "seed", "stuck"))
    offsets = ngspice.read_values(log, "offset_mv")
    if int(figures["samples"]) != samples or len(offsets) != samples:
        raise ngspice.BenchError(f"ngspice printed {len(offsets)} offsets of {figures['samples']:g} samples,"
                                 f" not {samples}")
    if figures["stuck"]:
        raise ngspice.BenchError(f"{figures['stuck']:g} samples left OUT off half the rail")
    return {"samples": samples, "seed": int(figures["seed"]), "mean_mv": statistics.fmean(offsets),
            "sigma_mv": statistics.stdev(offsets), "offsets": offsets}


# hand calculation

def operating_point(figures, devices):
    sums = device_sums(figures, devices)
    n1, pd, pm, cs, cl = (sums[name] for name in ("n1", "pd", "pm", "cs", "cl"))
    first = number("gm of N1", n1["gm"], 1) / (number("gds of N1", n1["gds"], 0) + number("gds of PM", pm["gds"], 0))
    second = number("gm of CS", cs["gm"], 1) / (number("gds of CS", cs["gds"], 0) + number("gds of CL", cl["gds"], 0))
    point = {"crossing_mv": figures["crossing_mv"]}
    point.update({name: figures[name] for name, _ in NODES})
    for name in ("n1", "n2", "pd", "pm", "cs", "cl"):
        point[f"i_{name}_ua"] = number(f"current of {name}", sums[name]["ids"], 1) * 1e6
    point["i_tail_ua"] = point["i_n1_ua"] + point["i_n2_ua"]
    point["gm_id_n1"] = n1["gm"] / n1["ids"]
    point["gm_id_pd"] = pd["gm"] / pd["ids"]
    for name in ("n1", "pd", "pm", "cs", "cl"):
        point[f"vdsat_{name}"] = abs(number(f"vdsat of {name}", figures[f"{name}_1_vdss"]))
    point["c_d1_ff"] = (sum(cs[key] for key in GATE) + sum(n1[key] for key in DRAIN)
                        + sum(pm[key] for key in DRAIN)) * 1e15
    point["c_out_ff"] = (sum(cs[key] for key in DRAIN) + sum(cl[key] for key in DRAIN)) * 1e15
    point["first_gain"] = first
    point["second_gain"] = second
    return sums, point


def hand(figures, devices, temp_c, vdd, mismatch_pmos, mismatch_nmos):
    """Operating point, offset sigma and edge delays from the nominal deck's figures and the kit's mismatch."""
    for name in ("crossing_mv",) + tuple(name for name, _ in NODES) + STEP_FIGURES:
        if name not in figures:
            raise HandError(f"no {name} among the simulated figures")
    sums, point = operating_point(figures, devices)
    n1, pd, cs, cl = sums["n1"], sums["pd"], sums["cs"], sums["cl"]

    # offset
    pair, load = devices["n1"], devices["pd"]
    pair_terms = pair_sigma(mismatch_nmos, pair.w * pair.units, pair.l, pair.units, point["gm_id_n1"])
    load_terms = load_sigma(mismatch_pmos, load.w * load.units, load.l, load.units, pd["gm"], pd["ids"], n1["gm"])
    currents = []
    for name, mismatch in (("cs", mismatch_pmos), ("cl", mismatch_nmos)):
        threshold, factor = unit_sigmas(mismatch, devices[name].w, devices[name].l)
        currents.append(device_current_sigma(sums[name]["gm"], sums[name]["ids"], devices[name].units,
                                             threshold, factor))
    second = second_sigma(currents, cs["gm"], point["first_gain"])
    sigma = {
        "pair_vth_mv": pair_terms[0] * 1e3, "pair_beta_mv": pair_terms[1] * 1e3, "pair_mv": pair_terms[2] * 1e3,
        "load_vth_mv": load_terms[0] * 1e3, "load_beta_mv": load_terms[1] * 1e3, "load_mv": load_terms[2] * 1e3,
        "second_mv": second * 1e3,
        "total_mv": math.hypot(pair_terms[2], load_terms[2]) * 1e3,
    }

    # delay
    slope = slope_factor(point["gm_id_n1"], temp_c)
    i_diff = differential_current(point["i_tail_ua"] * 1e-6, n1["gm"], slope, temp_c)
    levels = {name: figures[name] for name in ("v_d1", "v_d1_below", "v_d1_above", "v_out_below", "v_out_above")}
    rise, fall = edge_delays(levels, point["c_d1_ff"] * 1e-15, point["c_out_ff"] * 1e-15, i_diff,
                             figures["i_copy_above"], cl["ids"], vdd)
    edge, worst = slower_edge(rise["total_us"], fall["total_us"])
    delay = {"slope_factor": slope, "i_diff_na": i_diff * 1e9, "i_cs_above_ua": figures["i_copy_above"] * 1e6,
             "rise": rise, "fall": fall, "slower_edge": edge, "slower_us": worst}
    return point, sigma, delay


def run(run_dir, corner="tt", vdd=VDD, samples=SAMPLES, seed=SEED, cells_dir=ROOT / "cells", pdk_root=None):
    root = ngspice.pdk_root(pdk_root)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    devices = device_table()
    tag = f"{corner}_{vdd:g}"

    deck = run_dir / f"comparator_hand_{tag}.sp"
    deck.write_text(render(corner, vdd, devices, cells_dir=cells_dir))
    figures = read_nominal(ngspice.run(deck, root), devices, vdd)

    simulated = {"offset_mv": figures["crossing_mv"], "rise_us": figures["rise_delay_us"],
                 "fall_us": figures["fall_delay_us"]}
    for name, load_mismatch, pair_mismatch in MONTE_CARLO if samples else ():
        deck = run_dir / f"comparator_{name}_{tag}.sp"
        deck.write_text(render(corner, vdd, devices, samples, seed, load_mismatch, pair_mismatch, cells_dir))
        simulated[name] = read_monte_carlo(ngspice.run(deck, root), samples)

    models = matching.models_folder(root)
    computed = hand(figures, devices, CORNERS[corner].temp, vdd, matching.read_mismatch("sg13_hv_pmos", models),
                    matching.read_mismatch("sg13_hv_nmos", models))
    return devices, figures, computed, simulated


# report

def device_lines(devices):
    lines = ["| device | cell | units | unit w x l (um) | model |", "|---|---|---|---|---|"]
    for name, device in devices.items():
        lines.append(f"| {name.upper()} | {DEVICES[name][0]} | {device.units} | {device.w:g} x {device.l:g} |"
                     f" {device.model.removeprefix('n')} |")
    return lines


def point_lines(point):
    rows = (
        ("crossing, V(INP) - V(INN) (mV)", "crossing_mv"), ("V(D1) (V)", "v_d1"), ("V(D2) (V)", "v_d2"),
        ("V(CT) (V)", "v_ct"), ("V(OUT) (V)", "v_out"),
        ("I(N1) (uA)", "i_n1_ua"), ("I(N2) (uA)", "i_n2_ua"), ("I(PD) (uA)", "i_pd_ua"),
        ("I(PM) (uA)", "i_pm_ua"), ("I(CS) (uA)", "i_cs_ua"), ("I(CL), sink on OUT (uA)", "i_cl_ua"),
        ("gm/Id of N1 (1/V)", "gm_id_n1"), ("gm/Id of PD (1/V)", "gm_id_pd"),
        ("vdsat of N1 (V)", "vdsat_n1"), ("vdsat of PD (V)", "vdsat_pd"), ("vdsat of PM (V)", "vdsat_pm"),
        ("vdsat of CS (V)", "vdsat_cs"), ("vdsat of CL (V)", "vdsat_cl"),
        ("capacitance on D1, device sum (fF)", "c_d1_ff"), ("capacitance on OUT, device sum (fF)", "c_out_ff"),
        ("first-stage gain (V/V)", "first_gain"), ("second-stage gain (V/V)", "second_gain"),
    )
    lines = ["| figure | value |", "|---|---|"]
    lines += [f"| {label} | {point[key]:.4g} |" for label, key in rows]
    return lines


def sigma_lines(sigma, simulated):
    on, off, load_only = (simulated.get(name) for name in ("mc_all", "mc_load_off", "mc_pair_off"))
    difference = mismatch_share(on["sigma_mv"], off["sigma_mv"]) if on and off else None

    def shown(value):
        return "not run" if value is None else f"{value:.3f}"

    return [
        "| term | hand (mV) | monte carlo (mV) |", "|---|---|---|",
        f"| pair, threshold | {sigma['pair_vth_mv']:.3f} | |",
        f"| pair, beta | {sigma['pair_beta_mv']:.3f} | |",
        f"| pair | {sigma['pair_mv']:.3f} | {shown(off and off['sigma_mv'])} (load mismatch off) |",
        f"| load, threshold | {sigma['load_vth_mv']:.3f} | |",
        f"| load, beta | {sigma['load_beta_mv']:.3f} | |",
        f"| load | {sigma['load_mv']:.3f} | {shown(load_only and load_only['sigma_mv'])} (pair mismatch off),"
        f" {shown(difference)} (root of the difference of squares) |",
        f"| total, pair and load | {sigma['total_mv']:.3f} | {shown(on and on['sigma_mv'])} (all mismatch on) |",
        f"| second stage over the first-stage gain | {sigma['second_mv']:.2g} | |",
    ]


def delay_lines(delay, simulated):
    rise, fall = delay["rise"], delay["fall"]
    return [
        "| part | rise of OUT (us) | fall of OUT (us) |", "|---|---|---|",
        f"| D1 to its crossing level | {rise['d1_us']:.4g} | {fall['d1_us']:.4g} |",
        f"| OUT to half the rail | {rise['out_us']:.3g} | {fall['out_us']:.3g} |",
        f"| hand total | {rise['total_us']:.4g} | {fall['total_us']:.4g} |",
        f"| transient | {simulated['rise_us']:.4g} | {simulated['fall_us']:.4g} |",
        f"| hand over transient | {rise['total_us'] / simulated['rise_us']:.3f} |"
        f" {fall['total_us'] / simulated['fall_us']:.3f} |",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.comparator_study")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--vdd", type=float, default=VDD)
    parser.add_argument("--run-dir", default="build/comparator_study")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="monte carlo samples a run, 0 for none")
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    sigma_limit, delay_limit = limits()

    started = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    devices, _, (point, sigma, delay), simulated = run(args.run_dir, args.corner, args.vdd, args.samples, args.seed)
    settings = CORNERS[args.corner]
    print(f"# python -m sasprim.studies.comparator_study {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"# {started}, {ngspice.version()}, mos_{settings.mos}, res_{settings.res}, {settings.temp:g} C,"
          f" {args.vdd:g} V, INN at {VREF} V")
    for lines in (device_lines(devices), point_lines(point), sigma_lines(sigma, simulated),
                  delay_lines(delay, simulated)):
        print()
        print("\n".join(lines))
    print()
    print(f"slope factor n = {delay['slope_factor']:.4g}, pair current difference at {OVERDRIVE * 1e3:g} mV ="
          f" {delay['i_diff_na']:.4g} nA, CS current with its gate at D1's level above the crossing ="
          f" {delay['i_cs_above_ua']:.4g} uA")
    for name, _, _ in MONTE_CARLO:
        if name in simulated:
            run_figures = simulated[name]
            error = run_figures["sigma_mv"] / math.sqrt(2 * (run_figures["samples"] - 1))
            print(f"{name}: {run_figures['samples']} samples, seed {run_figures['seed']},"
                  f" mean {run_figures['mean_mv']:.4g} mV, sigma {run_figures['sigma_mv']:.4g} mV"
                  f" (standard error {error:.2g} mV)")

    failures = verdict(sigma["total_mv"], delay["slower_edge"], delay["slower_us"], sigma_limit, delay_limit)
    print(f"limits from {LIMITS.relative_to(ROOT)}: sigma {sigma_limit:g} mV, delay {delay_limit:g} us")
    if failures:
        print("\n".join(failures))
        return 1
    print("hand sigma and hand delay within the limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
