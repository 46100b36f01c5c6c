import json
import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from sasprim.devices import GeneratorError, Rect

ROOT = Path(__file__).resolve().parent.parent


def klayout_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def pcell_parameters(path=None):
    """Technology parameters that the kit's SG13_dev PCells draw with."""
    path = Path(path) if path else klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    if not path.is_file():
        raise GeneratorError(f"PCell technology file missing: {path}")
    try:
        params = json.loads(path.read_text())["techParams"]
    except (ValueError, KeyError, TypeError) as error:
        raise GeneratorError(f"{path.name}: no techParams ({error})") from None
    needed = ("Sal_e", "Sal_c", "Cnt_a", "Cnt_d", "Rppd_b", "rppd_met_over_cont", "M1_c1")
    values = {}
    for name in needed:
        try:
            values[name] = float(params[name])
        except (KeyError, TypeError, ValueError):
            raise GeneratorError(f"{path.name}: parameter {name} missing or not a number") from None
    return values


@dataclass(frozen=True)
class RppdUnit:
    """A straight SG13_dev rppd, origin at the lower left corner of its body."""

    w: float
    l: float
    params: dict

    @property
    def body(self):
        return Rect(0.0, 0.0, self.w, self.l)

    @property
    def terminal_offset(self):
        p = self.params
        return p["Sal_e"] + p["Cnt_a"] / 2

    def terminal(self, side):
        p = self.params
        half = p["Cnt_a"] / 2 + p["rppd_met_over_cont"]
        y = -self.terminal_offset if side == "bottom" else self.l + self.terminal_offset
        inset = p["Cnt_d"] - p["M1_c1"]
        return Rect(inset, y - half, self.w - inset, y + half)

    @property
    def extent(self):
        p = self.params
        head = p["Sal_e"] + p["Cnt_a"] + p["Cnt_d"] + p["Rppd_b"]
        return Rect(-p["Sal_c"], -head, self.w + p["Sal_c"], self.l + head)


def unit_cell_name(device, w, l):
    return f"{device}_w{w:.2f}_l{l:.2f}".replace(".", "p")


def write_pcell(device, parameters, name, out):
    """Draw one unit with the kit's PCell in a KLayout batch run."""
    if shutil.which("klayout") is None:
        raise GeneratorError("klayout is not on PATH")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    env = dict(os.environ, KLAYOUT_PATH=str(klayout_dir()))
    command = ["klayout", "-zz", "-rd", f"device={device}"]
    for key, value in parameters.items():
        command += ["-rd", f"{key}={value}"]
    command += ["-rd", f"name={name}", "-rd", f"out={out}",
                "-r", str(ROOT / "sasprim" / "pcell_unit.py")]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
    if result.returncode != 0 or not out.is_file():
        raise GeneratorError(f"KLayout drew no {device} unit: {result.stdout}{result.stderr}")
    return out


def write_unit(device, w, l, out):
    return write_pcell(device, {"w": w, "l": l}, unit_cell_name(device, w, l), out)
