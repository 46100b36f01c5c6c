import os
import re
from dataclasses import dataclass
from pathlib import Path


class GeneratorError(RuntimeError):
    pass


MAGIC_DEVICES = {
    "sg13_hv_pmos": "sg13g2::sg13_hv_pmos",
    "sg13_hv_nmos": "sg13g2::sg13_hv_nmos",
}


def magic_tech_dir():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "magic"


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise GeneratorError(f"{what}: not a number: {text!r}") from None


def draw_rules(text, device, file_name):
    """Numeric values that the generator's draw procedure for device sets, one a line."""
    body = re.search(r"proc sg13g2::%s_draw \{parameters\} \{(.*?)\n\}" % re.escape(device), text, re.S)
    if body is None:
        raise GeneratorError(f"{file_name}: no draw procedure for {device}")
    return {name: _number(value, f"{file_name}: {name}")
            for name, value in re.findall(r"^\s*(\w+)\s+([0-9.]+)\s*\\?$", body.group(1), re.M)}


def generator_rules(device, tech_dir=None):
    """Ruleset of the kit's Magic device generator, merged with the device's own values."""
    tech_dir = Path(tech_dir) if tech_dir else magic_tech_dir()
    base = tech_dir / "ihp-sg13g2.tcl"
    fet = tech_dir / "ihp-sg13g2-fet.tcl"
    for path in (base, fet):
        if not path.is_file():
            raise GeneratorError(f"Magic generator file missing: {path}")

    rules = {}
    for name, value in re.findall(r"dict set ruleset\s+(\w+)\s+(\S+)", base.read_text()):
        rules[name] = _number(value, f"{base.name}: {name}")

    rules.update(draw_rules(fet.read_text(), device, fet.name))

    needed = ("gate_to_diffcont", "gate_to_polycont", "gate_extension", "contact_size",
              "poly_surround", "diff_surround", "sub_surround")
    missing = [name for name in needed if name not in rules]
    if missing:
        raise GeneratorError(f"Magic generator rules missing: {', '.join(missing)}")
    return rules


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)


@dataclass(frozen=True)
class MosUnit:
    """Shapes of one single-finger unit as the kit's generator draws it, gate contact on top.

    The origin is the centre of the poly, which the generator places at the cell origin.
    """

    w: float
    l: float
    rules: dict

    @property
    def poly_height(self):
        r = self.rules
        top = r["gate_to_polycont"] + r["contact_size"] / 2 + r["poly_surround"]
        return self.w + top + r["gate_extension"]

    @property
    def diffusion(self):
        r = self.rules
        bottom = -self.poly_height / 2 + r["gate_extension"]
        half = self.source_x + r["contact_size"] / 2 + r["diff_surround"]
        return Rect(-half, bottom, half, bottom + self.w)

    @property
    def source_x(self):
        return self.l / 2 + self.rules["gate_to_diffcont"]

    @property
    def gate_contact_y(self):
        return self.diffusion.y2 + self.rules["gate_to_polycont"]

    @property
    def gate_strip_top(self):
        return self.gate_contact_y + self.rules["contact_size"] / 2

    @property
    def column_bottom(self):
        return self.diffusion.y1 + self.rules["diff_surround"]

    @property
    def column_top(self):
        return self.diffusion.y2 - self.rules["diff_surround"]

    @property
    def well(self):
        d = self.diffusion
        s = self.rules["sub_surround"]
        return Rect(d.x1 - s, d.y1 - s, d.x2 + s, d.y2 + s)

    @property
    def poly(self):
        half = self.poly_height / 2
        return Rect(-self.l / 2, -half, self.l / 2, half)

    def cell_box(self, device):
        """Bounding box of the generated cell in Magic, whose lower left corner getcell places.

        An NMOS cell draws no well, so its box is that of diffusion and poly.
        """
        if device.endswith("pmos"):
            return self.well
        d, p = self.diffusion, self.poly
        return Rect(min(d.x1, p.x1), min(d.y1, p.y1), max(d.x2, p.x2), max(d.y2, p.y2))
