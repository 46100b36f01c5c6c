import argparse
import ast
import datetime
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from sasprim import ngspice
from sasprim.matching import KitModelError, models_folder, spice_number
from sasprim.ngspice import BenchError, logical_lines
from sasprim.physics import thermal_voltage

Q2_UNITS = 24
R1_UNITS = 22
R2_UNITS = 114
I0 = 1.0e-6
WIDTH = 0.5
BENDS = 0
GRID = 0.005
TOLERANCE = 0.01

MODEL_FILE = "resistors_mod.lib"
CORNER_FILE = "cornerRES.lib"
DEVICE = "rppd"
SHEET_PARAMETER = "rsh_rppd"
PCELL_LIBRARY = "SG13_dev"
DECK = Path(__file__).resolve().parents[2] / "benches" / "rppd_unit.sp"

# r3_cmc defaults for card entries the kit leaves out
CARD_DEFAULTS = {"xw": 0.0, "xl": 0.0, "tc1": 0.0, "tc2": 0.0, "tc1rc": 0.0, "tc2rc": 0.0, "tnom": 27.0}

# card entries that would change the DC resistance but are not in the hand formula
NOT_MODELLED = ("rcw", "xlw", "nwxw", "wexw", "fdxwinf", "tc1w", "tc1l", "tc1wl", "tc2w", "tc2l", "tc2wl")

NUMBER = re.compile(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*")
OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
    ast.Gt: lambda a, b: float(a > b),
    ast.GtE: lambda a, b: float(a >= b),
    ast.Lt: lambda a, b: float(a < b),
    ast.LtE: lambda a, b: float(a <= b),
    ast.Eq: lambda a, b: float(a == b),
    ast.NotEq: lambda a, b: float(a != b),
}


@dataclass(frozen=True)
class RppdModel:
    corner: str
    parameters: dict
    card: dict
    length: str
    width: str
    contacts: tuple
    files: tuple


@dataclass(frozen=True)
class UnitResistance:
    sheet: float
    width_eff: float
    length_eff: float
    body: float
    ends: float

    @property
    def total(self):
        return self.body + self.ends


# kit text

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise KitModelError(f"cannot read kit model file {path}: {error.strerror or error}") from None
    except UnicodeDecodeError:
        raise KitModelError(f"kit model file {path} is not text") from None


def assignments(text, where):
    pairs = {}
    for item in re.split(r"\s+(?=\w+\s*=(?!=))", text.strip()):
        if not item:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S.*)", item, re.DOTALL)
        if not match:
            raise KitModelError(f"{where}: cannot read {item!r} as name=value")
        pairs[match.group(1).lower()] = match.group(2).strip().strip("'{}")
    return pairs


def corner_sections(models=None):
    path = Path(models or models_folder()) / CORNER_FILE
    sections = {}
    name = None
    for line in logical_lines(read_text(path), KitModelError):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            name = words[1].lower()
            sections[name] = []
        elif keyword == ".endl":
            name = None
        elif name is not None:
            sections[name].append(line)
    if not sections:
        raise KitModelError(f"{path}: no .lib sections")
    return path, sections


def read_corner(corner, models=None):
    path, sections = corner_sections(models)
    corner = corner.lower()
    if corner not in sections:
        raise KitModelError(f"{path}: no section {corner} (found {', '.join(sorted(sections))})")
    parameters = {}
    includes = []
    for line in sections[corner]:
        keyword, _, rest = line.partition(" ")
        if keyword.lower() == ".param":
            parameters.update(assignments(rest, f"{path} [{corner}]"))
        elif keyword.lower() == ".include":
            includes.append(Path(rest.strip().strip("'\"")).name)
    if MODEL_FILE not in includes:
        raise KitModelError(f"{path}: section {corner} does not include {MODEL_FILE}")
    if SHEET_PARAMETER not in parameters:
        raise KitModelError(f"{path}: section {corner} sets no {SHEET_PARAMETER}")
    return path, parameters


def load_model(corner="res_typ", models=None):
    folder = Path(models or models_folder())
    corner_path, corner_parameters = read_corner(corner, folder)
    path = folder / MODEL_FILE
    text = read_text(path)

    match = re.search(
        rf"^\.subckt\s+{DEVICE}\s.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not match:
        raise KitModelError(f"{path}: no subcircuit {DEVICE}")

    parameters = dict(corner_parameters)
    card_lines = []
    instance_lines = []
    for line in logical_lines(match.group(0), KitModelError):
        keyword, _, rest = line.partition(" ")
        if keyword.lower() == ".param":
            parameters.update(assignments(rest, f"{path} [{DEVICE}]"))
        elif keyword.lower() == ".model":
            card_lines.append(rest)
        elif keyword[0].lower() == "n":
            instance_lines.append(line)

    cards = [line for line in card_lines if len(line.split()) >= 2 and line.split()[1].lower() == "r3_cmc"]
    if len(cards) != 1:
        raise KitModelError(f"{path}: expected one r3_cmc model card in {DEVICE}, found {len(cards)}")
    words = cards[0].split(None, 2)
    model_name = words[0]
    card_text = words[2] if len(words) > 2 else ""
    card = assignments(card_text, f"{path} [{model_name}]")
    if "rsh" not in card:
        raise KitModelError(f"{path}: model card {model_name} has no rsh")

    instances = [line for line in instance_lines if model_name.lower() in [word.lower() for word in line.split()]]
    if len(instances) != 1:
        raise KitModelError(f"{path}: expected one instance of {model_name} in {DEVICE}, found {len(instances)}")
    words = instances[0].split()
    position = [word.lower() for word in words].index(model_name.lower())
    instance = assignments(" ".join(words[position + 1:]), f"{path} [{words[0]}]")
    for name in ("l", "w"):
        if name not in instance:
            raise KitModelError(f"{path}: instance {words[0]} sets no {name.upper()}")

    model = RppdModel(
        corner=corner.lower(),
        parameters=parameters,
        card=card,
        length=instance["l"],
        width=instance["w"],
        contacts=(instance.get("c1", "0"), instance.get("c2", "0")),
        files=(str(corner_path), str(path)),
    )
    for name in NOT_MODELLED:
        if name in card and evaluate(card[name], Scope(model, {})) != 0:
            raise KitModelError(f"{path}: card entry {name} = {card[name]} is not covered by the hand formula")
    return model


# expressions

class Scope:
    def __init__(self, model, overrides):
        self.model = model
        self.values = {name.lower(): float(value) for name, value in overrides.items()}
        self.pending = set()

    def __getitem__(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.model.parameters:
            raise KitModelError(f"parameter {name} is not defined in {' or '.join(self.model.files)}")
        if name in self.pending:
            raise KitModelError(f"parameter {name} refers to itself")
        self.pending.add(name)
        value = evaluate(self.model.parameters[name], self)
        self.pending.discard(name)
        self.values[name] = value
        return value


def evaluate(text, scope):
    try:
        source = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), text)
        tree = ast.parse(source, mode="eval")
    except (SyntaxError, ValueError):
        raise KitModelError(f"cannot read expression {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = walk(node.left), walk(node.right)
            try:
                return OPERATORS[type(node.op)](left, right)
            except ZeroDivisionError:
                raise KitModelError(f"division by zero in {text!r}") from None
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return OPERATORS[type(node.ops[0])](walk(node.left), walk(node.comparators[0]))
        raise KitModelError(f"expression {text!r} uses {ast.unparse(node)!r}, which is not supported")

    value = walk(tree)
    if not math.isfinite(value):
        raise KitModelError(f"expression {text!r} is not finite")
    return value


# hand calculation

def r1_target(i0=I0, temp_c=27.0):
    if not i0 > 0:
        raise ValueError(f"core current {i0} A is not positive")
    return thermal_voltage(temp_c) * math.log(Q2_UNITS) / i0


def unit_target(i0=I0, temp_c=27.0):
    return r1_target(i0, temp_c) / R1_UNITS


def unit_parts(l, w=WIDTH, temp_c=27.0, model=None):
    if not (w > 0 and l > 0):
        raise ValueError(f"bad unit w = {w} um, l = {l} um")
    model = model or load_model()
    scope = Scope(model, {"w": w * 1e-6, "l": l * 1e-6, "b": BENDS})
    card = {name: evaluate(model.card[name], scope) if name in model.card else default
            for name, default in CARD_DEFAULTS.items()}
    sheet = evaluate(model.card["rsh"], scope)
    contacts = [evaluate(count, scope) for count in model.contacts]
    contact = evaluate(model.card["rc"], scope) if "rc" in model.card else 0.0

    # r3_cmc works in um, and its xl applies once per contacted end
    width_eff = evaluate(model.width, scope) * 1e6 + card["xw"]
    length_eff = evaluate(model.length, scope) * 1e6 + 0.5 * sum(count > 0 for count in contacts) * card["xl"]
    if width_eff <= 0 or length_eff <= 0:
        raise KitModelError(f"effective size {width_eff} x {length_eff} um is not positive")

    # the depletion term (dfinf, dp) is left out, because r3_cmc scales r0 so that it cancels at zero bias
    delta = temp_c - card["tnom"]
    body = sheet * length_eff / width_eff * (1 + delta * (card["tc1"] + delta * card["tc2"]))
    ends = sum(contact / count for count in contacts if count > 0 and contact > 0)
    ends *= 1 + delta * (card["tc1rc"] + delta * card["tc2rc"])
    return UnitResistance(sheet, width_eff, length_eff, body, ends)


def unit_resistance(l, w=WIDTH, temp_c=27.0, model=None):
    return unit_parts(l, w, temp_c, model).total


def exact_length(target_ohm, w=WIDTH, temp_c=27.0, model=None):
    model = model or load_model()

    # the resistance is linear in l, so two points fix the line
    at_one = unit_resistance(1.0, w, temp_c, model)
    slope = unit_resistance(2.0, w, temp_c, model) - at_one
    if not slope > 0:
        raise KitModelError(f"unit resistance does not grow with length ({slope} ohm/um)")
    return 1.0 + (target_ohm - at_one) / slope


def unit_length(target_ohm, w=WIDTH, grid=GRID, temp_c=27.0, model=None):
    if not grid > 0:
        raise ValueError(f"grid {grid} um is not positive")
    exact = exact_length(target_ohm, w, temp_c, model)
    length = round(math.floor(exact / grid + 0.5) * grid, 6)
    if not length > 0:
        raise ValueError(f"{target_ohm} ohm needs l = {exact:.4f} um, which is no length on the {grid} um grid")
    return length


def agrees(value, reference, tolerance=TOLERANCE):
    if not (math.isfinite(value) and math.isfinite(reference) and reference != 0):
        raise ValueError(f"cannot compare {value} with {reference}")
    return abs(value / reference - 1) <= tolerance


# ngspice

def render_deck(l, w=WIDTH, corner="res_typ", temp_c=27.0):
    text = DECK.read_text()
    edits = (
        (r"^\.param wu=\S+ lu=\S+$", f".param wu={w:g}u lu={l:g}u"),
        (r"^\.lib cornerRES\.lib \w+$", f".lib cornerRES.lib {corner}"),
        (r"^option temp=\S+$", f"option temp={temp_c:g}"),
    )
    for pattern, line in edits:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{DECK} must hold exactly one line matching {pattern}, found {count}")
    return text


def read_figures(log, names):
    figures = ngspice.read_figures(log, names)
    for name, value in figures.items():
        if not value > 0:
            raise BenchError(f"ngspice printed {name} = {value:g}, not a positive resistance")
    return figures


def simulate(l, run_dir, w=WIDTH, corner="res_typ", temp_c=27.0, pdk_root=None):
    root = ngspice.pdk_root(pdk_root)
    read_corner(corner, root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / f"rppd_unit_{corner}_{temp_c:g}.sp"
    deck.write_text(render_deck(l, w, corner, temp_c))
    return read_figures(ngspice.run(deck, root), ("r_unit", "r_series"))


# layout label

def pcell_label(l, w=WIDTH, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitModelError("PDK_ROOT is not set, so the kit's PCells cannot be found")
    base = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    api = base / "pycell4klayout-api" / "source" / "python"
    if not (base / "sg13g2_pycell_lib").is_dir() or not api.is_dir():
        raise KitModelError(f"no SG13_dev PCell library under {base}")
    for folder in (str(api), str(base)):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    import pya

    # the kit's PCell code warns many times per cell that psutil is missing, so its logger is muted while it runs
    verbosity = pya.Logger.verbosity
    pya.Logger.set_verbosity(-1)
    try:
        import sg13g2_pycell_lib  # noqa: F401

        layout = pya.Layout()
        cell = layout.create_cell(DEVICE, PCELL_LIBRARY, {"w": f"{w:g}u", "l": f"{l:g}u", "b": BENDS})
    finally:
        pya.Logger.set_verbosity(verbosity)
    if cell is None:
        raise KitModelError(f"{PCELL_LIBRARY} has no PCell {DEVICE}")
    for layer in layout.layer_indexes():
        for shape in cell.each_shape(layer):
            if shape.is_text():
                match = re.fullmatch(rf"{DEVICE} r=([0-9.eE+-]+)", shape.text_string.strip())
                if match:
                    return float(match.group(1))
    raise KitModelError(f"the {PCELL_LIBRARY} {DEVICE} PCell placed no 'r=' label")


# report

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.resistor_study")
    parser.add_argument("--w", type=float, default=WIDTH, help="unit width in um")
    parser.add_argument("--l", type=float, help="unit length in um (default: solved from the R1 target)")
    parser.add_argument("--run-dir", default="build/rppd_unit")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    model = load_model("res_typ")
    target = unit_target()
    length = arguments.l or unit_length(target, arguments.w, model=model)
    parts = unit_parts(length, arguments.w, model=model)

    print(f"command = python -m sasprim.studies.resistor_study {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"date = {started}")
    print(f"files = {', '.join(model.files)}")
    print(f"r1_target = {r1_target():.6g}")
    print(f"unit_target = {target:.6g}")
    print(f"unit = w {arguments.w:g} um, l {length:g} um, b {BENDS}")
    print(f"sheet = {parts.sheet:.6g}")
    print(f"width_eff_um = {parts.width_eff:.6g}")
    print(f"length_eff_um = {parts.length_eff:.6g}")
    print(f"ends = {parts.ends:.6g}")
    print(f"exact_length_um = {exact_length(target, arguments.w, model=model):.6g}")

    passes = True
    for corner, temp_c in (("res_typ", 27.0), ("res_wcs", 27.0), ("res_bcs", 27.0), ("res_typ", 0.0), ("res_typ", 80.0)):
        hand = unit_resistance(length, arguments.w, temp_c, load_model(corner))
        figures = simulate(length, arguments.run_dir, arguments.w, corner, temp_c)
        series = figures["r_series"] / R1_UNITS
        passes &= agrees(figures["r_unit"], hand) and agrees(series, hand)
        current = thermal_voltage(temp_c) * math.log(Q2_UNITS) / figures["r_series"]
        print(
            f"{corner} {temp_c:g} C: hand = {hand:.6f}  ngspice = {figures['r_unit']:.6f}"
            f"  r1 = {figures['r_series']:.6f}  error = {figures['r_unit'] / hand - 1:+.2e}  i0 = {current:.6g}"
        )

    for pcell_length in sorted({length, 7.0}):
        label = pcell_label(pcell_length, arguments.w)
        hand = unit_resistance(pcell_length, arguments.w, model=model)
        print(f"pcell l {pcell_length:g} um: label = {label:.3f}  hand = {hand:.6f}  label_over_hand = {label / hand - 1:+.3%}")
    print(f"r2 = {R2_UNITS * parts.total:.6g}")
    return 0 if passes else 1


if __name__ == "__main__":
    sys.exit(main())
