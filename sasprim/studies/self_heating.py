import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sasprim import bandgap
from sasprim.matching import KitModelError, find_subcircuit, models_folder
from sasprim.ngspice import BenchError
from sasprim.physics import thermal_voltage
from sasprim.spec import SpecError, load_spec
from sasprim.studies.resistor_study import evaluate, load_model, unit_resistance

ROOT = Path(__file__).resolve().parents[2]
BIPOLAR_Q3 = ROOT / "specs" / "bipolar_q3.yaml"
HBT_MODELS = "sg13g2_hbt_mod.lib"
DEVICE = "npn13G2"
RES_CORNERS = ("typ", "wcs", "bcs")

RTH = re.compile(r"^\+\s*rth\s*=\s*'([^']*)'", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Core:
    r1_units: int
    unit_l: float
    unit_w: float
    q1_units: int
    q2_units: int
    q3_units: int
    nx: float
    k: float


@dataclass(frozen=True)
class Heating:
    temp: float
    current: float
    rise_q1: float
    rise_q2: float
    rise_q3: float
    vref_shift: float


# kit

def thermal_resistance(nx, models=None):
    """rth of one npn13G2 unit with self-heating on, in K/W, from the kit's model card."""
    path = Path(models or models_folder()) / HBT_MODELS
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise KitModelError(f"cannot read {path}: {error.strerror or error}") from None
    body = find_subcircuit(text, DEVICE, path).group(0)
    found = RTH.findall(body)
    if len(found) != 1:
        raise KitModelError(f"{path}: {DEVICE} has {len(found)} rth lines, expected one")
    value = evaluate(found[0], UnitScope({"selft": 1.0, "nx": float(nx)}))
    if not value > 0:
        raise KitModelError(f"{path}: rth of {DEVICE} is {value:g} K/W, not positive")
    return value


class UnitScope:
    def __init__(self, values):
        self.values = {name.lower(): value for name, value in values.items()}

    def __getitem__(self, name):
        if name.lower() not in self.values:
            raise KitModelError(f"rth uses {name}, which is not a parameter of the unit")
        return self.values[name.lower()]


# specs

def group_counts(path):
    spec = load_spec(Path(path))
    return dict(zip(spec.groups, spec.ratio)), spec


def core(resistors=bandgap.RESISTORS, bipolars=bandgap.BIPOLARS, third=BIPOLAR_Q3):
    resistor_counts, resistor_spec = group_counts(resistors)
    bipolar_counts, bipolar_spec = group_counts(bipolars)
    third_counts, third_spec = group_counts(third)
    try:
        counts = (resistor_counts["R1"], bipolar_counts["Q1"], bipolar_counts["Q2"], third_counts["Q3"])
    except KeyError as error:
        raise SpecError("groups", f"no group {error.args[0]} in the core's specs") from None
    if bipolar_spec.unit["Nx"] != third_spec.unit["Nx"]:
        raise SpecError("unit", "Q1, Q2 and Q3 units differ in Nx")
    k, _ = bandgap.core_ratios(resistors, bipolars)
    return Core(counts[0], resistor_spec.unit["l"], resistor_spec.unit["w"], counts[1], counts[2], counts[3],
                bipolar_spec.unit["Nx"], k)


# hand calculation

def slopes(temps, values):
    """dV/dT at each point, central differences inside the sweep."""
    result = []
    for index in range(len(temps)):
        low, high = max(index - 1, 0), min(index + 1, len(temps) - 1)
        result.append((values[high] - values[low]) / (temps[high] - temps[low]))
    return result


def heating(points, design, rth, res_corner, models=None):
    if res_corner not in RES_CORNERS:
        raise ValueError(f"resistor corner {res_corner!r} is not one of {', '.join(RES_CORNERS)}")
    if len(points) < 2:
        raise BenchError("two points or more are needed for the VBE slopes")
    model = load_model(f"res_{res_corner}", models)
    n = design.q2_units / design.q1_units
    temps = [point.temp for point in points]

    currents = []
    for point in points:
        r1 = design.r1_units * unit_resistance(design.unit_l, design.unit_w, point.temp, model)
        currents.append((point.vbe1 - point.vbe2) / r1)
        if not currents[-1] > 0:
            raise BenchError(f"VBE1 - VBE2 is not positive at {point.temp:g} C")

    # the sweep's VBE slopes include the current's own rise with temperature, which self-heating lacks
    current_slope = slopes(temps, [math.log(current) for current in currents])
    slope = {}
    for name in ("vbe1", "vbe2", "vbe3"):
        along = slopes(temps, [getattr(point, name) for point in points])
        slope[name] = [value - thermal_voltage(temp) * rise for value, temp, rise in zip(along, temps, current_slope)]

    found = []
    for index, point in enumerate(points):
        current = currents[index]

        # a diode-connected unit dissipates its emitter current times VBE
        rise = [current / units * vbe * rth for units, vbe in
                ((design.q1_units, point.vbe1), (design.q2_units, point.vbe2), (design.q3_units, point.vbe3))]

        # the loop moves I0 by the change of VBE1 - VBE2 over R1, and Q3 follows by VT ln
        delta_vbe = slope["vbe1"][index] * rise[0] - slope["vbe2"][index] * rise[1]
        shift = slope["vbe3"][index] * rise[2] + (design.k + 1 / math.log(n)) * delta_vbe
        found.append(Heating(point.temp, current, *rise, shift))
    return found


def simulated_shift(heated, cool):
    """VREF with self-heating less VREF without, at each temperature of both logs."""
    cool_by_temp = {point.temp: point for point in cool}
    shifts = {}
    for point in heated:
        if point.temp not in cool_by_temp:
            raise BenchError(f"{point.temp:g} C is in one log only")
        shifts[point.temp] = point.vref - cool_by_temp[point.temp].vref
    if len(shifts) != len(cool):
        raise BenchError("the two logs hold different temperatures")
    return shifts


def table(found, shifts=None):
    lines = ["temp_c  i0_ua  rise_q1_mk  rise_q2_mk  rise_q3_mk  vref_shift_hand_uv"
             + ("  vref_shift_sim_uv" if shifts is not None else "")]
    for entry in found:
        line = (f"{entry.temp:6g}  {entry.current * 1e6:5.3f}  {entry.rise_q1 * 1e3:10.2f}  {entry.rise_q2 * 1e3:10.3f}"
                f"  {entry.rise_q3 * 1e3:10.3f}  {entry.vref_shift * 1e6:+18.1f}")
        if shifts is not None:
            line += f"  {shifts[entry.temp] * 1e6:+17.0f}"
        lines.append(line)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.self_heating")
    parser.add_argument("log", help="vref_temp log of a run with self-heating off")
    parser.add_argument("--res", required=True, choices=RES_CORNERS, help="the run's rppd corner")
    parser.add_argument("--heated", help="vref_temp log of the same corner with self-heating on")
    arguments = parser.parse_args(argv)

    try:
        cool = bandgap.read_points(bandgap.read_log(arguments.log), arguments.log)
        design = core()
        rth = thermal_resistance(design.nx)
        found = heating(cool, design, rth, arguments.res)
        shifts = None
        if arguments.heated:
            heated = bandgap.read_points(bandgap.read_log(arguments.heated), arguments.heated)
            shifts = simulated_shift(heated, cool)
    except (BenchError, KitModelError, SpecError, ValueError) as error:
        print(f"self_heating: {error}", file=sys.stderr)
        return 1

    print(f"rth {rth:.4g} K/W a unit (Nx = {design.nx:g}), K {design.k:.4g}, R1 {design.r1_units} units")
    print("\n".join(table(found, shifts)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
