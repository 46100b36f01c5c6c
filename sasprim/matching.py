import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from sasprim.bounds import unit_bounds

MIRROR_SIGMA_LIMIT = 0.005
GRID = 0.01

PARAMETER_FILE = "sg13g2_moshv_mismatch.lib"
SUBCIRCUIT_FILE = "sg13g2_moshv_mod_mismatch.lib"

SPICE_SCALES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}


class KitModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mismatch:
    device: str
    avt: float
    abeta: float
    sigma_width: float
    sigma_length: float
    parameters: dict
    values: dict
    files: tuple

    def lines(self):
        return [f"{name} = {self.values[key]:g}  ({key})" for key, name in self.parameters.items()]


def models_folder(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitModelError("PDK_ROOT is not set, so the kit's model files cannot be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SPICE_SCALES[match.group(2)]
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise KitModelError(f"cannot read kit model file {path}: {error}") from error


def read_parameters(text):
    parameters = {}
    for line in text.splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            parameters[match.group(1).lower()] = match.group(2)
    return parameters


def find_subcircuit(text, device, path):
    match = re.search(
        rf"^\.subckt\s+{re.escape(device)}\s.*?^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL
    )
    if not match:
        raise KitModelError(f"no subcircuit {device} in {path}")
    return match


def subcircuit_body(text, device, path):
    match = find_subcircuit(text, device, path)

    # drop the .subckt line and its continuations, which hold the default w and l
    lines = match.group(0).splitlines()
    start = 1
    while start < len(lines) and lines[start].lstrip().startswith("+"):
        start += 1
    return "\n".join(lines[start:])


def drawn_dimension(body, dimension, path):
    draws = re.findall(rf"\+\s*{dimension}\s*=\s*'agauss\(\s*{dimension}\s*,\s*(\w+)\s*,", body, re.IGNORECASE)
    names = {name.lower() for name in draws}
    assignments = re.findall(rf"\+\s*{dimension}\s*=", body, re.IGNORECASE)
    if len(names) != 1 or len(draws) != len(assignments):
        raise KitModelError(
            f"{path}: expected the same agauss draw for {dimension} in every branch, "
            f"found {sorted(names) or 'none'} in {len(draws)} of {len(assignments)} assignments"
        )
    return names.pop()


def area_draw(body, instance_parameter, nominal, path):
    # every branch of the kit's subcircuit must scale the draw by the same sqrt(m*l*w*factor)
    pattern = (
        rf"\b{instance_parameter}\s*=\s*'agauss\(\s*{nominal}\s*,\s*(\w+)\s*/\s*"
        r"sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*([0-9.eE+-]+)\s*\)\s*,"
    )
    draws = re.findall(pattern, body, re.IGNORECASE)
    pairs = {(name.lower(), factor) for name, factor in draws}
    assignments = re.findall(rf"\b{instance_parameter}\s*=", body, re.IGNORECASE)
    if len(pairs) != 1 or len(draws) != len(assignments):
        raise KitModelError(
            f"{path}: expected the same area-scaled agauss draw for {instance_parameter} in every branch, "
            f"found {sorted(pairs) or 'none'} in {len(draws)} of {len(assignments)} assignments"
        )
    name, factor = pairs.pop()
    try:
        value = float(factor)
    except ValueError:
        value = 0.0
    if not value > 0:
        raise KitModelError(f"{path}: bad area factor {factor!r} for {instance_parameter}")
    return name, value


def read_mismatch(device="sg13_hv_pmos", models=None):
    folder = Path(models) if models else models_folder()
    parameter_path = folder / PARAMETER_FILE
    subcircuit_path = folder / SUBCIRCUIT_FILE
    parameter_text = read_text(parameter_path)
    subcircuit_text = read_text(subcircuit_path)

    body = subcircuit_body(subcircuit_text, device, subcircuit_path)
    vth_name, vth_factor = area_draw(body, "delvto", "0", subcircuit_path)
    beta_name, beta_factor = area_draw(body, "factuo", "1", subcircuit_path)
    width_name = drawn_dimension(body, "w", subcircuit_path)
    length_name = drawn_dimension(body, "l", subcircuit_path)
    names = {"delvto": vth_name, "factuo": beta_name, "w": width_name, "l": length_name}

    defined = read_parameters(subcircuit_text)
    defined.update(read_parameters(parameter_text))
    values = {}
    for key, name in names.items():
        if name not in defined:
            raise KitModelError(f"{name} (used for {key} of {device}) is not defined in {parameter_path}")
        try:
            values[key] = spice_number(defined[name])
        except ValueError:
            raise KitModelError(f"{parameter_path}: {name} = {defined[name]!r} is not a number") from None
        if not math.isfinite(values[key]) or values[key] < 0:
            raise KitModelError(f"{parameter_path}: {name} = {defined[name]!r} is not a valid sigma")

    # the kit divides by sqrt(m*l*w*factor) with l and w in metres, so rescale to um^2
    return Mismatch(
        device=device,
        avt=values["delvto"] * math.sqrt(1e12 / vth_factor),
        abeta=values["factuo"] * math.sqrt(1e12 / beta_factor),
        sigma_width=values["w"] * 1e6,
        sigma_length=values["l"] * 1e6,
        parameters=names,
        values=values,
        files=(str(parameter_path), str(subcircuit_path)),
    )


def check_geometry(width, length, units):
    if not (width > 0 and length > 0) or units < 1:
        raise ValueError(f"bad geometry W={width} L={length} units={units}")


def sigma_delta_vth(mismatch, width, length):
    check_geometry(width, length, 1)
    return math.sqrt(2) * mismatch.avt / math.sqrt(width * length)


def sigma_delta_beta(mismatch, width, length, units=1):
    # the kit draws w and l once per instance, so a device of several instances averages them
    check_geometry(width, length, units)
    mobility = mismatch.abeta / math.sqrt(width * length)
    drawn_width = mismatch.sigma_width * math.sqrt(units) / width
    drawn_length = mismatch.sigma_length / (length * math.sqrt(units))
    return math.sqrt(2) * math.sqrt(mobility**2 + drawn_width**2 + drawn_length**2)


def sigma_current(mismatch, width, length, gm_over_id, units=1):
    if not gm_over_id > 0:
        raise ValueError(f"bad gm/Id {gm_over_id}")
    threshold = gm_over_id * sigma_delta_vth(mismatch, width, length)
    return math.sqrt(threshold**2 + sigma_delta_beta(mismatch, width, length, units) ** 2)


def sigma_offset(mismatch, width, length, gm_over_id, units=1):
    if not gm_over_id > 0:
        raise ValueError(f"bad gm/Id {gm_over_id}")
    beta = sigma_delta_beta(mismatch, width, length, units) / gm_over_id
    return math.sqrt(sigma_delta_vth(mismatch, width, length) ** 2 + beta**2)


def mirror_passes(sigmas, limit=MIRROR_SIGMA_LIMIT):
    sigmas = list(sigmas)
    if not sigmas:
        raise ValueError("no mismatch figure to check")
    for sigma in sigmas:
        if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
            raise ValueError(f"bad mismatch figure {sigma!r}")
    return max(sigmas) <= limit


def check_unit(width, length, device="sg13_hv_pmos"):
    for name, value in (("w", width), ("l", length)):
        if abs(value / GRID - round(value / GRID)) > 1e-6:
            raise ValueError(f"unit {name} = {value} um is off the {GRID} um grid")

    # the range the kit states, read from its files as the spec loader does
    bounds = unit_bounds(device)
    for name, value in (("w", width), ("l", length)):
        fault = bounds[name].fault(value, device)
        if fault:
            raise ValueError(f"unit {name}: {fault}")
