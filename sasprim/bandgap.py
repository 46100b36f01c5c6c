import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sasprim import ngspice
from sasprim.ngspice import BenchError
from sasprim.physics import thermal_voltage
from sasprim.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parents[1]
RESISTORS = ROOT / "specs" / "core_resistors.yaml"
BIPOLARS = ROOT / "specs" / "bipolar_q1q2.yaml"

TAG = "vref_point"
FIELDS = ("temp", "vbe1", "vbe2", "vbe3", "vref")
SWEEP = (0.0, 80.0, 10.0)
SAME_TEMP = 1e-6

# python's float() also takes nan, inf and 1_0, which ngspice never prints
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")


@dataclass(frozen=True)
class Point:
    temp: float
    vbe1: float
    vbe2: float
    vbe3: float
    vref: float


@dataclass(frozen=True)
class Difference:
    temp: float
    model: float
    delta: float


# core ratios

def unit_ratio(path, upper, lower):
    spec = load_spec(Path(path))
    counts = dict(zip(spec.groups, spec.ratio))
    for group in (upper, lower):
        if group not in counts:
            raise SpecError("groups", f"{path} has no group {group}")
    return counts[upper] / counts[lower]


def core_ratios(resistors=RESISTORS, bipolars=BIPOLARS):
    """K = R2 / R1 and N = Q2 / Q1, both as unit counts."""
    return unit_ratio(resistors, "R2", "R1"), unit_ratio(bipolars, "Q2", "Q1")


# log

def read_log(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read the bench log {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise BenchError(f"the bench log {path} is not text") from None
    if not text.strip():
        raise BenchError(f"the bench log {path} is empty")
    return text


def read_point(words, where):
    if len(words) != len(FIELDS) + 1:
        raise BenchError(f"{where}: {len(words) - 1} values after {TAG}, expected {len(FIELDS)} ({' '.join(FIELDS)})")
    for name, word in zip(FIELDS, words[1:]):
        if not NUMBER.match(word):
            raise BenchError(f"{where}: {name} is {word!r}, not a number")
    point = Point(*(float(word) for word in words[1:]))
    for name in FIELDS:
        if not math.isfinite(getattr(point, name)):
            raise BenchError(f"{where}: {name} is {getattr(point, name)}, not finite")
    for name in FIELDS[1:]:
        if not getattr(point, name) > 0:
            raise BenchError(f"{where}: {name} is {getattr(point, name):g} V, not positive")
    return point


def check_sweep(temps, start, stop, largest):
    if len(temps) < 2:
        raise BenchError("the temperature sweep has fewer than two points")
    steps = [later - earlier for earlier, later in zip(temps, temps[1:])]
    if min(steps) <= 0:
        raise BenchError("the temperature sweep is not ascending")
    if max(steps) > largest + 1e-9:
        raise BenchError(f"the temperature sweep has a step of {max(steps):g} C, more than {largest:g} C")
    if temps[0] > start + 1e-9 or temps[-1] < stop - 1e-9:
        raise BenchError(f"the sweep covers {temps[0]:g} to {temps[-1]:g} C, not {start:g} to {stop:g} C")


def read_points(text, source="log"):
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and words[0] == TAG:
            points.append(read_point(words, f"{source}:{number}"))
    if not points:
        raise BenchError(f"{source} holds no {TAG} lines")

    points.sort(key=lambda point: point.temp)
    for earlier, later in zip(points, points[1:]):
        if later.temp - earlier.temp < SAME_TEMP:
            raise BenchError(f"{source} holds {earlier.temp:g} C twice")
    try:
        check_sweep([point.temp for point in points], *SWEEP)
    except BenchError as error:
        raise BenchError(f"{source}: {error}") from None
    return points


# recompute

def difference(point, k, n, thermal=thermal_voltage):
    """Each recomputed VREF less the simulated one, in V."""
    model = point.vbe3 + k * thermal(point.temp) * math.log(n)
    delta = point.vbe3 + k * (point.vbe1 - point.vbe2)
    return Difference(point.temp, model - point.vref, delta - point.vref)


def differences(points, k, n, thermal=thermal_voltage):
    return [difference(point, k, n, thermal) for point in points]


def largest(values):
    """The largest size among values, whichever its sign."""
    values = list(values)
    if not values:
        raise BenchError("no differences to take the largest of")
    return max(abs(value) for value in values)


def figures(found):
    return {
        "model_error_mv": largest(entry.model for entry in found) * 1e3,
        "delta_error_mv": largest(entry.delta for entry in found) * 1e3,
    }


def table(found, k, n):
    # plain lines without '=' are not judged by signoff
    lines = [f"k {k:.6g} and n {n:g} from the specs, differences as recompute less simulation",
             "temp_c  model_error_mv  delta_error_mv"]
    lines += [f"{entry.temp:6g}  {entry.model * 1e3:+14.4f}  {entry.delta * 1e3:+14.4f}" for entry in found]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.bandgap")
    parser.add_argument("log", nargs="?", help="vref_temp log (default: $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.log:
            log = Path(arguments.log)
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise BenchError("no log named and SIGNOFF_DIR is not set")
        points = read_points(read_log(log), str(log))
        k, n = core_ratios()
        found = differences(points, k, n)
        values = figures(found)
    except (BenchError, ValueError) as error:
        print(f"bandgap: {error}", file=sys.stderr)
        return 1

    print("\n".join(table(found, k, n) + ngspice.figure_lines(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
