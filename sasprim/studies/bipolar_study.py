import argparse
import datetime
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from sasprim import ngspice
from sasprim.bandgap import check_sweep
from sasprim.matching import KitModelError, find_subcircuit, models_folder, spice_number
from sasprim.ngspice import BenchError, finite, logical_lines, pdk_root, read_figures, read_values
from sasprim.physics import thermal_voltage

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches" / "templates"
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "supply_monitor.limits.toml"

MODEL_FILE = "sg13g2_hbt_mod.lib"
MISMATCH_FILE = "sg13g2_hbt_mod_mismatch.lib"
DEVICE = "npn13G2"

PORTS = {
    "bipolar_q1q2": ("A", "E2", "VSS"),
    "bipolar_q3": ("E3", "VSS"),
    "core_resistors": ("B", "E2", "VREF", "E3", "VSS"),
}
PARALLEL_CELLS = ("bipolar_q1q2", "bipolar_q3")
DUMMY = "DUM"

CURRENT = 1e-6
SLOPE_STEP = 1.01
TEMP = 27.0
TABLE_TEMPS = (0.0, 27.0, 80.0)
SWEEP = (0.0, 80.0, 1.0)
LARGEST_STEP = 5.0
M3_COUNTS = tuple(range(1, 11))
CORNERS = ("ss_cold", "ff_hot")

# bench sanity limits
STARTUP_SHARE = 1e-9
LOOP_TOLERANCE = 0.5e-3
SAME_CIRCUIT = 1e-6


@dataclass(frozen=True)
class Unit:
    name: str
    nodes: tuple
    device: str
    parameters: tuple

    def line(self, name):
        return " ".join((name,) + self.nodes + (self.device,) + self.parameters)


@dataclass(frozen=True)
class Cell:
    name: str
    path: Path
    ports: tuple
    groups: dict

    def count(self, group):
        return len(self.groups.get(group, ()))

    def unit(self, group):
        if not self.groups.get(group):
            raise BenchError(f"{self.path}: {self.name} has no unit of {group}")
        return self.groups[group][0]


@dataclass(frozen=True)
class AreaDraw:
    sigma: float
    parameter: str
    path: str


# cells

def read_cell(path, name):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read cell {path}: {error.strerror or error}") from None

    ports = None
    body = []
    inside = False
    for line in logical_lines(text):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise BenchError(f"{path}: {name} is defined twice")
            ports = tuple(word.upper() for word in words[2:])
            inside = True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise BenchError(f"{path}: no subcircuit {name}")
    if inside:
        raise BenchError(f"{path}: subcircuit {name} has no .ends")
    if name in PORTS and ports != PORTS[name]:
        raise BenchError(f"{path}: {name} has ports {' '.join(ports)}, the benches expect {' '.join(PORTS[name])}")

    groups = {}
    for words in body:
        match = re.fullmatch(r"X([A-Z]\w*?)_(\d+)", words[0], re.IGNORECASE)
        if not match:
            raise BenchError(f"{path}: {' '.join(words)!r} is not a unit instance of the form XGROUP_N")
        first_parameter = next((index for index, word in enumerate(words) if "=" in word), len(words))
        parameters = tuple(words[first_parameter:])
        if first_parameter < 3 or not all("=" in word for word in parameters):
            raise BenchError(f"{path}: cannot read {' '.join(words)!r} as nodes, device and parameters")
        if any(word.split("=", 1)[0].lower() == "m" for word in parameters):
            raise BenchError(f"{path}: {words[0]} has m=, but every unit must be its own instance")
        nodes = tuple(word.upper() for word in words[1:first_parameter - 1])
        unit = Unit(words[0], nodes, words[first_parameter - 1], parameters)
        groups.setdefault(match.group(1).upper(), []).append(unit)
    if not groups:
        raise BenchError(f"{path}: {name} holds no units")

    for group, units in groups.items():
        if group == DUMMY and any(node != "VSS" for unit in units for node in unit.nodes):
            raise BenchError(f"{path}: a dummy of {name} has a terminal off VSS")
        first = units[0]
        for unit in units[1:]:
            if (unit.device.lower(), unit.parameters) != (first.device.lower(), first.parameters):
                raise BenchError(f"{path}: {unit.name} differs from {first.name} in device or parameters")
            if name in PARALLEL_CELLS and unit.nodes != first.nodes:
                raise BenchError(f"{path}: {unit.name} is not wired like {first.name}")
    return Cell(name, path, ports, {group: tuple(units) for group, units in groups.items()})


def q3_units(cell, count):
    if count < 1:
        raise ValueError(f"Q3 needs at least one unit, not {count}")
    unit = cell.unit("Q3")
    return [unit.line(f"XQ3_{index}") for index in range(1, count + 1)]


def resistor_ratio(cell):
    r1, r2 = cell.count("R1"), cell.count("R2")
    if not (r1 and r2):
        raise BenchError(f"{cell.path}: core_resistors needs units of R1 and R2, found {r1} and {r2}")
    return r2 / r1


# kit

def kit_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitModelError(f"cannot read kit model file {path}: {error.strerror or error}") from None


def read_area_draw(models=None):
    path = Path(models or models_folder()) / MISMATCH_FILE
    body = find_subcircuit(kit_text(path), DEVICE, path).group(0)

    devices = re.findall(r"^Q\S*\s.*$", body, re.IGNORECASE | re.MULTILINE)
    if len(devices) != 1:
        raise KitModelError(f"{path}: expected one transistor in {DEVICE}, found {len(devices)}")
    area = re.search(r"\barea\s*=\s*(\w+)", devices[0], re.IGNORECASE)
    if not area:
        raise KitModelError(f"{path}: the transistor of {DEVICE} has no area parameter")
    name = area.group(1)

    if not re.search(r"^\+\s*mm_ok\s*=\s*1\s*$", body, re.IGNORECASE | re.MULTILINE):
        raise KitModelError(f"{path}: {DEVICE} does not default mm_ok to 1")

    # agauss(nominal, variation, n) has a sigma of variation / n, and n is 1 while mm_ok is 1
    draws = re.findall(
        rf"^\.param\s+{re.escape(name)}\s*=\s*'agauss\(\s*1\s*,\s*([^,']+?)\s*,"
        r"\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)\s*\)'\s*$",
        body,
        re.IGNORECASE | re.MULTILINE,
    )
    assigned = re.findall(rf"^\.param\s+{re.escape(name)}\s*=", body, re.IGNORECASE | re.MULTILINE)
    if len(draws) != 1 or len(assigned) != 1:
        raise KitModelError(
            f"{path}: expected {name} = agauss(1, sigma, (mm_ok != 1 ? 0 : 1)) once in {DEVICE}, "
            f"found {len(draws)} such draws in {len(assigned)} assignments"
        )
    sigma = kit_value(path, draws[0], "the area sigma", "a relative sigma", 0, 0.5)
    return AreaDraw(sigma, name, str(path))


def kit_value(path, text, what, kind, low, high):
    """A number of the kit's files that must lie strictly between low and high."""
    try:
        value = spice_number(text)
    except ValueError:
        raise KitModelError(f"{path}: {what} {text!r} is not a number") from None
    if not low < value < high:
        raise KitModelError(f"{path}: {what} {value} is not {kind}")
    return value


def model_body(models=None):
    path = Path(models or models_folder()) / MODEL_FILE
    text = kit_text(path)
    return path, text, find_subcircuit(text, DEVICE, path)


def read_ideality(models=None):
    path, _, match = model_body(models)
    values = re.findall(r"^\+\s*nf\s*=\s*(\S+)\s*$", match.group(0), re.IGNORECASE | re.MULTILINE)
    if len(values) != 1:
        raise KitModelError(f"{path}: expected one nf in {DEVICE}, found {len(values)}")
    return kit_value(path, values[0], "nf =", "an ideality factor", 0.5, 3)


def read_vbe_range(models=None):
    # the stated range is in the comment block above the subcircuit
    path, text, match = model_body(models)
    ranges = re.findall(r"\bvbe\s*:\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*V", text[: match.start()], re.IGNORECASE)
    if not ranges:
        raise KitModelError(f"{path}: no stated vbe range above {DEVICE}")
    low, high = (float(value) for value in ranges[-1])
    if not 0 < low < high:
        raise KitModelError(f"{path}: bad vbe range {low} to {high} V")
    return low, high


def read_corners(path=LIMITS, names=CORNERS):
    try:
        limits = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    found = {}
    for name in names:
        if name not in corners:
            raise BenchError(f"{path}: no corner {name}")
        corner = corners[name]
        try:
            found[name] = (f"hbt_{corner['hbt']}", f"res_{corner['res']}", float(corner["temp"]))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: corner {name} lacks hbt, res or temp") from None
    return found


# ngspice

def render(template, **values):
    path = TEMPLATES / template
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.from_string(path.read_text()).render(**values)


def run_deck(run_dir, name, text, root=None):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(deck, root)


def read_table(path, names):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise BenchError(f"ngspice wrote no table {path}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if header[1:] != list(names):
        raise BenchError(f"{path}: columns {' '.join(header)}, expected a scale and {' '.join(names)}")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(columns):
            raise BenchError(f"{path}:{number}: {len(words)} values, expected {len(columns)}")
        for column, word in zip(columns, words):
            column.append(finite(f"{path}:{number}", word))
    if not columns[0]:
        raise BenchError(f"{path} has no rows")
    return {"temp": columns[0], **dict(zip(names, columns[1:]))}


# statistics and hand values

def mean_sigma(values):
    values = list(values)
    if len(values) < 2:
        raise ValueError("at least two values are needed for a sigma")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError("a value is not a finite number")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def slope(up, down, step=SLOPE_STEP):
    if not step > 1:
        raise ValueError(f"bad step {step}")
    return (up - down) / (2 * math.log(step))


def hand_sigma(area_sigma, slope_q1, slope_q2, q1_units, q2_units):
    # every unit moves by slope * ln(area), and a group of n units by the mean of n draws
    if q1_units < 1 or q2_units < 1:
        raise ValueError(f"bad unit counts {q1_units} and {q2_units}")
    return area_sigma * math.sqrt(slope_q1**2 / q1_units + slope_q2**2 / q2_units)


def sigma_agrees(simulated, hand, samples):
    # the sampling error of a sigma from n samples is sigma / sqrt(2 (n - 1)), and three of them are allowed
    if samples < 2 or not (hand > 0 and simulated > 0):
        raise ValueError(f"cannot compare sigma {simulated} with {hand} over {samples} samples")
    return abs(simulated / hand - 1) <= 3 / math.sqrt(2 * (samples - 1))


def drift(temps, values):
    check_sweep(temps, SWEEP[0], SWEEP[1], LARGEST_STEP)
    if len(values) != len(temps):
        raise BenchError("the sweep has more temperatures than values or fewer")
    return max(values) - min(values)


def least_drift(sweep):
    if not sweep:
        raise BenchError("the sweep of Q3 has no entry")
    return min(sweep, key=lambda entry: entry["drift"])["m3"]


def value_at(temps, values, temp):
    for point, value in zip(temps, values):
        if abs(point - temp) < 1e-6:
            return value
    raise BenchError(f"the sweep has no point at {temp:g} C")


# benches

def operating_point(run_dir, q1q2, hbt="hbt_typ", temp=TEMP, current=CURRENT, root=None):
    text = render(
        "bipolar_q1q2_op.sp", q1q2=Path(q1q2).resolve(), hbt=hbt, temp=temp, current=current, step=SLOPE_STEP
    )
    log = run_deck(run_dir, "bipolar_q1q2_op", text, root)
    names = ("vbe1", "vbe2", "vbe1_up", "vbe2_up", "vbe1_down", "vbe2_down")
    figures = read_figures(log, names)
    return {
        "vbe1": figures["vbe1"],
        "vbe2": figures["vbe2"],
        "dvbe": figures["vbe1"] - figures["vbe2"],
        "slope_q1": slope(figures["vbe1_up"], figures["vbe1_down"]),
        "slope_q2": slope(figures["vbe2_up"], figures["vbe2_down"]),
    }


def monte_carlo(run_dir, q1q2, samples, seed, hbt="hbt_typ_mismatch", temp=TEMP, current=CURRENT, root=None):
    if samples < 2:
        raise ValueError("at least two samples are needed for a sigma")
    text = render(
        "bipolar_q1q2_mc.sp", q1q2=Path(q1q2).resolve(), hbt=hbt, temp=temp, current=current,
        samples=samples, seed=seed,
    )
    log = run_deck(run_dir, "bipolar_q1q2_mc", text, root)
    vbe1 = read_values(log, "sample_vbe1")
    vbe2 = read_values(log, "sample_vbe2")
    printed = read_figures(log, ("samples",))["samples"]
    if not (len(vbe1) == len(vbe2) == printed == samples):
        raise BenchError(f"ngspice ran {len(vbe1)} and {len(vbe2)} samples and printed {printed:g}, not {samples}")
    return vbe1, vbe2


def ideal_loop(run_dir, name, q1q2, q3, resistors, hbt="hbt_typ", res="res_typ", m3=None, sweep=SWEEP, root=None):
    q3_cell = read_cell(q3, "bipolar_q3")
    lines = q3_units(q3_cell, m3) if m3 is not None else []
    table = f"{name}.txt"
    start, stop, step = sweep
    text = render(
        "bandgap_ideal_loop.sp",
        q1q2=Path(q1q2).resolve(), q3=Path(q3).resolve(), resistors=Path(resistors).resolve(),
        hbt=hbt, res=res, q3_units=lines, q3_ports=list(q3_cell.ports),
        q3_cell="q3_sweep" if lines else "bipolar_q3",
        q3_label=f"{m3} units" if lines else "bipolar_q3",
        start=start, stop=stop, step=step, table=table,
    )
    (Path(run_dir) / table).unlink(missing_ok=True)
    run_deck(run_dir, name, text, root)
    rows = read_table(Path(run_dir) / table, ("vbe1", "vbe2", "vbe3", "vref", "i0", "istart"))
    if abs(rows["temp"][0] - start) > 1e-6 or abs(rows["temp"][-1] - stop) > 1e-6:
        raise BenchError(f"{name}: the sweep ran from {rows['temp'][0]:g} to {rows['temp'][-1]:g} C")
    return rows


def check_loop(rows, ratio):
    # eloop makes VBE1 - VBE2 the drop on R1, so VREF - VBE3 is ratio times it
    worst = 0.0
    for index, temp in enumerate(rows["temp"]):
        i0 = rows["i0"][index]
        if not i0 > 0:
            raise BenchError(f"the core current is {i0} A at {temp:g} C")
        if rows["istart"][index] > STARTUP_SHARE * i0:
            raise BenchError(f"the start-up current is {rows['istart'][index]:.3g} A at {temp:g} C")
        expected = rows["vbe3"][index] + ratio * (rows["vbe1"][index] - rows["vbe2"][index])
        worst = max(worst, abs(rows["vref"][index] - expected))
    if worst > LOOP_TOLERANCE:
        raise BenchError(f"VREF is {worst * 1e3:.3f} mV off VBE3 + K (VBE1 - VBE2)")
    return worst


# studies

def mismatch_study(run_dir, q1q2, resistors, samples, seed, root=None):
    root = pdk_root(root)
    models = models_folder(root)
    cell = read_cell(q1q2, "bipolar_q1q2")
    ratio = resistor_ratio(read_cell(resistors, "core_resistors"))
    q1_units, q2_units = cell.count("Q1"), cell.count("Q2")
    if not (q1_units and q2_units):
        raise BenchError(f"{cell.path}: bipolar_q1q2 needs units of Q1 and Q2")
    draw = read_area_draw(models)
    ideality = read_ideality(models)

    point = operating_point(Path(run_dir) / "op", q1q2, root=root)
    vbe1, vbe2 = monte_carlo(Path(run_dir) / "mc", q1q2, samples, seed, root=root)
    deltas = [first - second for first, second in zip(vbe1, vbe2)]
    _, sigma_vbe1 = mean_sigma(vbe1)
    _, sigma_vbe2 = mean_sigma(vbe2)
    mean_dvbe, sigma_dvbe = mean_sigma(deltas)

    hand = hand_sigma(draw.sigma, point["slope_q1"], point["slope_q2"], q1_units, q2_units)
    figures = {
        "area_sigma": draw.sigma,
        "nf": ideality,
        "q1_units": q1_units,
        "q2_units": q2_units,
        "k": ratio,
        **point,
        "card_sigma_unit": ideality * thermal_voltage(TEMP) * draw.sigma,
        "hand_sigma_q1": draw.sigma * point["slope_q1"] / math.sqrt(q1_units),
        "hand_sigma_q2": draw.sigma * point["slope_q2"] / math.sqrt(q2_units),
        "hand_sigma_dvbe": hand,
        "hand_sigma_vref": ratio * hand,
        "samples": samples,
        "seed": seed,
        "mc_mean_dvbe": mean_dvbe,
        "mc_sigma_vbe1": sigma_vbe1,
        "mc_sigma_vbe2": sigma_vbe2,
        "mc_sigma_dvbe": sigma_dvbe,
        "mc_sigma_vref": ratio * sigma_dvbe,
        "hand_over_mc": hand / sigma_dvbe,
        "agrees": sigma_agrees(sigma_dvbe, hand, samples),
    }
    return draw, figures


def temperature_study(run_dir, q1q2, q3, resistors, root=None):
    root = pdk_root(root)
    ratio = resistor_ratio(read_cell(resistors, "core_resistors"))
    rows = ideal_loop(run_dir, "bandgap_tt", q1q2, q3, resistors, root=root)
    check_sweep(rows["temp"], SWEEP[0], SWEEP[1], LARGEST_STEP)
    loop_error = check_loop(rows, ratio)
    table = []
    for temp in TABLE_TEMPS:
        table.append({name: value_at(rows["temp"], rows[name], temp) for name in ("i0", "vbe1", "vbe2", "vbe3", "vref")})
        table[-1]["temp"] = temp
    low, high = read_vbe_range(models_folder(root))
    outside = [
        (name, row["temp"], row[name])
        for row in table
        for name in ("vbe1", "vbe2", "vbe3")
        if not low <= row[name] <= high
    ]
    return {
        "k": ratio,
        "table": table,
        "drift": drift(rows["temp"], rows["vref"]),
        "loop_error": loop_error,
        "vbe_range": (low, high),
        "outside": outside,
    }


def sweep_study(run_dir, q1q2, q3, resistors, counts=M3_COUNTS, limits=LIMITS, root=None):
    root = pdk_root(root)
    ratio = resistor_ratio(read_cell(resistors, "core_resistors"))
    cell_units = read_cell(q3, "bipolar_q3").count("Q3")
    corners = read_corners(limits)

    sweep = []
    for count in counts:
        rows = ideal_loop(run_dir, f"bandgap_tt_m3_{count}", q1q2, q3, resistors, m3=count, root=root)
        check_loop(rows, ratio)
        sweep.append({
            "m3": count,
            **{f"vref_{temp:g}": value_at(rows["temp"], rows["vref"], temp) for temp in TABLE_TEMPS},
            "drift": drift(rows["temp"], rows["vref"]),
            "rows": rows,
        })

    # the cell against the same count of repeated units, a second simulation of one circuit
    cell_rows = ideal_loop(run_dir, "bandgap_tt_cell", q1q2, q3, resistors, root=root)
    check_loop(cell_rows, ratio)
    same = [entry for entry in sweep if entry["m3"] == cell_units]
    cell_difference = None
    if same:
        cell_difference = max(abs(a - b) for a, b in zip(cell_rows["vref"], same[0]["rows"]["vref"]))
        if cell_difference > SAME_CIRCUIT:
            raise BenchError(f"bipolar_q3 and {cell_units} repeated units differ by {cell_difference * 1e6:.2f} uV")

    corner_vref = {}
    for name, (hbt, res, temp) in corners.items():
        rows = ideal_loop(
            run_dir, f"bandgap_{name}", q1q2, q3, resistors, hbt=hbt, res=res, sweep=(temp, temp, 1.0), root=root
        )
        check_loop(rows, ratio)
        corner_vref[name] = {"hbt": hbt, "res": res, "temp": temp, "vref": rows["vref"][0], "i0": rows["i0"][0]}
    return {
        "k": ratio,
        "cell_units": cell_units,
        "sweep": sweep,
        "cell_drift": drift(cell_rows["temp"], cell_rows["vref"]),
        "cell_difference": cell_difference,
        "corners": corner_vref,
    }


# command line

def print_header(arguments, argv, started, names):
    print(f"command = python -m sasprim.studies.bipolar_study {shlex.join(argv)}")
    print(f"date = {started.isoformat(timespec='seconds')}")
    print(f"run_time_s = {(datetime.datetime.now().astimezone() - started).total_seconds():.1f}")
    print(f"ngspice = {ngspice.version()}")
    print(f"kit = {models_folder(pdk_root())}")
    for name in names:
        print(f"{name} = {getattr(arguments, name)}")


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.bipolar_study")
    parser.add_argument("study", choices=("mismatch", "temperature", "sweep"))
    parser.add_argument("--q1q2", default=str(CELLS / "bipolar_q1q2.spice"))
    parser.add_argument("--q3", default=str(CELLS / "bipolar_q3.spice"))
    parser.add_argument("--resistors", default=str(CELLS / "core_resistors.spice"))
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run-dir", default="build/bipolar_study")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now().astimezone()
    run_dir = Path(arguments.run_dir)
    status = 0

    if arguments.study == "mismatch":
        draw, figures = mismatch_study(run_dir, arguments.q1q2, arguments.resistors, arguments.samples, arguments.seed)
        print_header(arguments, argv, started, ("q1q2", "resistors"))
        print(f"area draw = {draw.parameter} in {draw.path}")
        for name, value in figures.items():
            print(f"{name} = {value}" if isinstance(value, (bool, int)) else f"{name} = {value:.6g}")
        status = 0 if figures["agrees"] else 1

    elif arguments.study == "temperature":
        result = temperature_study(run_dir, arguments.q1q2, arguments.q3, arguments.resistors)
        print_header(arguments, argv, started, ("q1q2", "q3", "resistors"))
        print(f"k = {result['k']:.6g}")
        print("temp_c  i0_ua     vbe1_v    vbe2_v    vbe3_v    vref_v")
        for row in result["table"]:
            print(
                f"{row['temp']:6.0f}  {row['i0'] * 1e6:.5f}  {row['vbe1']:.5f}   {row['vbe2']:.5f}   "
                f"{row['vbe3']:.5f}   {row['vref']:.5f}"
            )
        print(f"drift_mv = {result['drift'] * 1e3:.4f}")
        print(f"loop_error_uv = {result['loop_error'] * 1e6:.3f}")
        low, high = result["vbe_range"]
        print(f"stated vbe range = {low} to {high} V")
        outside = [f"{name} {value:.4f} V at {temp:g} C" for name, temp, value in result["outside"]]
        print(f"outside the stated range = {'; '.join(outside) or 'none'}")

    else:
        result = sweep_study(run_dir, arguments.q1q2, arguments.q3, arguments.resistors, limits=arguments.limits)
        print_header(arguments, argv, started, ("q1q2", "q3", "resistors", "limits"))
        print(f"k = {result['k']:.6g}")
        print("m3  vref_0c_v  vref_27c_v  vref_80c_v  drift_mv")
        for entry in result["sweep"]:
            print(
                f"{entry['m3']:2d}  {entry['vref_0']:.5f}    {entry['vref_27']:.5f}     "
                f"{entry['vref_80']:.5f}     {entry['drift'] * 1e3:.3f}"
            )
        print(f"least_drift_m3 = {least_drift(result['sweep'])}")
        print(f"cell_q3_units = {result['cell_units']}")
        print(f"cell_drift_mv = {result['cell_drift'] * 1e3:.3f}")
        if result["cell_difference"] is None:
            print("cell_difference_uv = none, the cell's count is outside the sweep")
        else:
            print(f"cell_difference_uv = {result['cell_difference'] * 1e6:.3f}")
        for name, corner in result["corners"].items():
            print(
                f"{name}: {corner['hbt']}, {corner['res']}, {corner['temp']:g} C, "
                f"i0_ua = {corner['i0'] * 1e6:.5f}, vref_v = {corner['vref']:.5f}"
            )
    return status


if __name__ == "__main__":
    sys.exit(main())
