import argparse
import datetime
import math
import re
import shlex
import sys
from pathlib import Path

from sasprim import ngspice
from sasprim.cap_row import DEVICE
from sasprim.matching import KitModelError
from sasprim.spec import SpecError, load_spec

CORNERS = ("typ", "bcs", "wcs")
FREQUENCY = 1e6

# the extracted wiring joins the plates too, so a few percent separate the cell from its units
TOLERANCE = 0.05

DECK = """\
* cap_study: {cell} from {netlist}, corner {corner}
.lib "{models}/cornerCAP.lib" cap_{corner}
.include "{netlist}"
vtop top 0 dc 0 ac 1
vbot bot 0 dc 0 ac 0
x1 {nodes} {cell}
.control
set num_threads=1
ac lin 1 {frequency:g} {frequency:g}
let top_plate_ff = -imag(i(vtop)) / (2 * pi * {frequency:g}) * 1e15
let between_plates_ff = imag(i(vbot)) / (2 * pi * {frequency:g}) * 1e15
print top_plate_ff
print between_plates_ff
alter vtop acmag=0
alter vbot acmag=1
ac lin 1 {frequency:g} {frequency:g}
let bottom_plate_ff = -imag(i(vbot)) / (2 * pi * {frequency:g}) * 1e15
print bottom_plate_ff
.endc
.end
"""


def models_folder(root=None):
    return ngspice.pdk_root(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def _product(text, path, name):
    try:
        value = math.prod(float(factor) for factor in text.split("*"))
    except ValueError:
        raise KitModelError(f"{path}: {name} is not a product of numbers: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise KitModelError(f"{path}: {name} is not positive: {text!r}")
    return value


def kit_terms(corner="typ", folder=None):
    """Area term (F/um2) of the corner and perimeter term (F/um) of the kit's cmim model."""
    folder = Path(folder or models_folder())
    corners, models = folder / "cornerCAP.lib", folder / "capacitors_mod.lib"
    try:
        corner_text, model_text = corners.read_text(encoding="latin-1"), models.read_text(encoding="latin-1")
    except OSError as error:
        raise KitModelError(f"kit file {error.filename} cannot be read: {error.strerror}") from None

    section = re.search(rf"^\.LIB\s+cap_{re.escape(corner)}\s*$(.*?)^\.ENDL", corner_text, re.M | re.S | re.I)
    if section is None:
        raise KitModelError(f"{corners}: no section cap_{corner}")
    area = re.findall(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.M)
    if len(area) != 1:
        raise KitModelError(f"{corners}: expected one cap_carea in cap_{corner}, found {len(area)}")
    perimeter = re.findall(r"^\.model\s+cmim_core\s+C\s*\(.*?\bCJSW\s*=\s*([^\s)]+)", model_text, re.M | re.I)
    if len(perimeter) != 1:
        raise KitModelError(f"{models}: expected one CJSW of cmim_core, found {len(perimeter)}")
    return _product(area[0], corners, "cap_carea"), _product(perimeter[0], models, "CJSW")


def unit_capacitance(w, l, area, perimeter):
    """Capacitance of one unit in F, w and l in um, as the kit's model computes it."""
    return area * w * l + perimeter * 2 * (w + l)


def _nodes(netlist, cell, top, bottom):
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ngspice.BenchError(f"netlist {netlist} cannot be read: {error.strerror}") from None
    headers = [line.split() for line in ngspice.logical_lines(text)
               if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]]
    if len(headers) != 1:
        raise ngspice.BenchError(f"{netlist}: expected one subcircuit {cell}, found {len(headers)}")
    ports = headers[0][2:]
    if sorted(ports) != sorted((top, bottom)):
        raise ngspice.BenchError(f"{netlist}: {cell} has ports {' '.join(ports)}, not {top} and {bottom}")
    return " ".join("top" if port == top else "bot" for port in ports)


def run(spec_path, netlist, run_dir, corner="typ", root=None):
    """Simulate the cell's plates in ngspice and set the result beside the hand calculation."""
    spec = load_spec(Path(spec_path))
    if spec.device != DEVICE or len(spec.groups) != 1:
        raise SpecError("device", f"the study takes one group of {DEVICE}, got {spec.device}")
    if corner not in CORNERS:
        raise ValueError(f"corner must be one of {', '.join(CORNERS)}, got {corner!r}")
    nets = spec.nets[spec.groups[0]]
    netlist = Path(netlist).resolve()
    nodes = _nodes(netlist, spec.name, nets["p"], nets["m"])

    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"{spec.name}_cap.sp"
    deck.write_text(DECK.format(cell=spec.name, netlist=netlist, corner=corner, nodes=nodes,
                                models=models_folder(root), frequency=FREQUENCY))
    log = ngspice.run(deck, root)
    printed = ngspice.read_figures(log, ("top_plate_ff", "between_plates_ff", "bottom_plate_ff"))
    top, between, bottom = printed.values()

    area, perimeter = kit_terms(corner, models_folder(root))
    unit = unit_capacitance(spec.unit["w"], spec.unit["l"], area, perimeter) * 1e15
    hand = unit * spec.ratio[0]
    return {
        "hand_unit_ff": unit,
        "hand_ff": hand,
        "between_plates_ff": between,
        "top_plate_ff": top,
        "bottom_plate_ff": bottom,
        "top_to_ground_ff": top - between,
        "bottom_to_ground_ff": bottom - between,
        "simulated_over_hand": between / hand,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.cap_study",
                                     description="Plate capacitances of a cap_cmim row in ngspice.")
    parser.add_argument("spec")
    parser.add_argument("netlist", help="the cell's subcircuit, rendered or extracted")
    parser.add_argument("--corner", default="typ", choices=CORNERS)
    parser.add_argument("--run-dir", default="build/cap_study")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    try:
        figures = run(arguments.spec, arguments.netlist, arguments.run_dir, arguments.corner)
        version = ngspice.version()
    except (SpecError, KitModelError, ngspice.BenchError, ValueError) as error:
        print(f"FAIL {error}")
        return 2

    print(f"command = python -m sasprim.studies.cap_study {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"date = {started}")
    print(f"ngspice = {version}")
    print("\n".join(ngspice.figure_lines(figures)))
    if abs(figures["simulated_over_hand"] - 1) > TOLERANCE:
        print(f"FAIL the plates differ from the hand calculation by more than {TOLERANCE:.0%}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
