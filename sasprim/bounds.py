import math
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

TECH = Path("ihp-sg13g2/libs.tech")

GENERATORS = {
    "sg13_hv_nmos": "ihp-sg13g2-fet.tcl",
    "sg13_hv_pmos": "ihp-sg13g2-fet.tcl",
    "rppd": "ihp-sg13g2-res.tcl",
    "cap_cmim": "ihp-sg13g2-cap.tcl",
}
MOS_MODELS = "cornerMOShv.lib"
HBT_MODELS = "sg13g2_hbt_mod.lib"
POLARITY = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

NUMBER = r"[0-9]+(?:\.[0-9]*)?"
MODEL_RANGE = re.compile(rf"([LW])\s*=\s*\(\s*({NUMBER})\s*-\s*({NUMBER})\s*\)\s*um(?:\s+(nmos|pmos))?")


class KitRangeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bound:
    low: float
    high: float | None
    source: str

    def fault(self, value, device, unit=" um"):
        """Why value lies outside the stated range, or None."""
        if value < self.low - 1e-9:
            return f"{value:g}{unit} is below {self.low:g}{unit}, the least for {device} in the kit ({self.source})"
        if self.high is not None and value > self.high + 1e-9:
            return f"{value:g}{unit} is above {self.high:g}{unit}, the greatest for {device} in the kit ({self.source})"
        return None


def kit_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


# the kit's model files are latin-1 (a micro sign and degree signs in the headers)
@lru_cache(maxsize=16)
def _cached(path, stamp):
    return Path(path).read_text(encoding="latin-1")


def _read(path):
    try:
        status = path.stat()
        return _cached(str(path), (status.st_mtime_ns, status.st_size))
    except OSError as error:
        raise KitRangeError(f"kit file {path} cannot be read: {error.strerror}"
                            " (set PDK_ROOT to the kit's parent directory)") from None


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise KitRangeError(f"{path}: {what} is not a positive number: {text!r}")
    return value


def generator_limits(device, path):
    """lmin and wmin, and lmax and wmax where stated, of the Magic generator's defaults."""
    text = _read(path)
    body = re.search(r"^proc sg13g2::%s_defaults \{\} \{\n(.*?)^\}" % re.escape(device), text, re.S | re.M)
    if body is None:
        raise KitRangeError(f"{path}: no sg13g2::{device}_defaults procedure")

    limits = {}
    for name in ("lmin", "wmin", "lmax", "wmax"):
        found = re.findall(rf"(?<![\w-]){name}\s+(\S+)", body.group(1))
        if len(found) > 1:
            raise KitRangeError(f"{path}: {name} is given {len(found)} times in sg13g2::{device}_defaults")
        if found:
            limits[name] = _number(found[0], path, f"{name} of {device}")
    missing = [name for name in ("lmin", "wmin") if name not in limits]
    if missing:
        raise KitRangeError(f"{path}: no {' or '.join(missing)} in sg13g2::{device}_defaults")
    return limits


def model_ranges(polarity, path):
    """The L and W ranges of the header's "Valid range for model" lines."""
    lines = _read(path).splitlines()
    starts = [index for index, line in enumerate(lines) if "Valid range for model" in line]
    if len(starts) != 1:
        raise KitRangeError(f"{path}: expected one 'Valid range for model' line, found {len(starts)}")

    # the first entry follows the colon, the others sit alone on the comment lines below
    first = starts[0]
    entries = [(first, lines[first].split(":", 1)[-1].strip())]
    for index in range(first + 1, len(lines)):
        content = lines[index].lstrip("*").strip()
        if not lines[index].startswith("*") or not content:
            break
        entries.append((index, content))

    ranges = {}
    for index, content in entries:
        match = MODEL_RANGE.fullmatch(content)
        if match is None:
            raise KitRangeError(f"{path}, line {index + 1}: cannot parse the model range {content!r}")
        name, low, high, applies = match.groups()
        if applies not in (None, polarity):
            continue
        if name in ranges:
            raise KitRangeError(f"{path}, line {index + 1}: a second {name} range for {polarity}")
        low, high = _number(low, path, f"{name} low"), _number(high, path, f"{name} high")
        if low >= high:
            raise KitRangeError(f"{path}, line {index + 1}: empty {name} range {content!r}")
        ranges[name] = (low, high)
    missing = [name for name in ("L", "W") if name not in ranges]
    if missing:
        raise KitRangeError(f"{path}: no {' or '.join(missing)} range for {polarity}")
    return ranges


def hbt_range(path, device="npn13G2"):
    """The Nx range stated in the comment block above the device's subcircuit."""
    lines = _read(path).splitlines()
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{device}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise KitRangeError(f"{path}: expected one subcircuit {device}, found {len(starts)}")
    index = starts[0]
    while index > 0 and (lines[index - 1].startswith("*") or not lines[index - 1].strip()):
        index -= 1
    lines = [line for line in lines[index:starts[0]] if "Valid numbers" in line]
    if len(lines) != 1:
        raise KitRangeError(f"{path}: expected one 'Valid numbers' line above {device}, found {len(lines)}")
    match = re.fullmatch(r"\*\s*Valid numbers:\s*NX\s*=\s*([0-9]+)\s*-\s*([0-9]+)\s*", lines[0])
    if match is None:
        raise KitRangeError(f"{path}: cannot parse the Nx range {lines[0]!r}")
    low, high = int(match.group(1)), int(match.group(2))
    if not 1 <= low <= high:
        raise KitRangeError(f"{path}: empty Nx range {lines[0]!r}")
    return low, high


def unit_bounds(device, root=None):
    """Least and greatest unit sizes of a device as the kit's files state them."""
    tech = Path(root or kit_root()) / TECH
    if device == "npn13G2":
        low, high = hbt_range(tech / "ngspice" / "models" / HBT_MODELS)
        return {"Nx": Bound(low, high, HBT_MODELS)}

    generator = tech / "magic" / GENERATORS[device]
    limits = generator_limits(device, generator)
    if device in POLARITY:
        ranges = model_ranges(POLARITY[device], tech / "ngspice" / "models" / MOS_MODELS)
        source = f"{generator.name}, {MOS_MODELS}"
        return {
            key: Bound(max(limits[f"{key}min"], ranges[key.upper()][0]), ranges[key.upper()][1], source)
            for key in ("w", "l")
        }

    # the rppd and cap_cmim models state no range, so the generator's defaults bound them
    return {key: Bound(limits[f"{key}min"], limits.get(f"{key}max"), generator.name) for key in ("w", "l")}
