import math
from dataclasses import dataclass
from pathlib import Path

from sasprim.devices import GeneratorError, Rect, draw_rules, magic_tech_dir
from sasprim.drawing import (GeneratedLayout, Instance, Shape, bounding_box, draw_port_straps, number_labels, rect,
                             snap, snap_up, square, strap_positions)
from sasprim.rules import rule
from sasprim.spec import SpecError

DEVICE = "cap_cmim"
MAGIC_DEVICE = "sg13g2::cap_cmim"
GENERATOR = "ihp-sg13g2-cap.tcl"
MAX_UNITS = 12

# Magic's metal6 and via5 are TopMetal1 and TopVia1
TOP_METAL = "metal6"
TOP_VIA = "via5"


def generator_rules(tech_dir=None):
    """Plate rules of the kit's Magic generator for cap_cmim, from its draw procedure."""
    path = Path(tech_dir or magic_tech_dir()) / GENERATOR
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError(f"Magic generator file {path} cannot be read: {error.strerror}") from None
    rules = draw_rules(text, DEVICE, path.name)
    needed = ("bot_surround", "cap_surround", "top_surround", "top_width", "cap_spacing")
    missing = [name for name in needed if name not in rules]
    if missing:
        raise GeneratorError(f"{path.name}: no {', '.join(missing)} in the draw procedure of {DEVICE}")
    return rules


@dataclass(frozen=True)
class CapUnit:
    """Plates of one unit as the kit's generator draws it, centred on the origin."""

    w: float
    l: float
    rules: dict

    @property
    def mim(self):
        return Rect(-self.w / 2, -self.l / 2, self.w / 2, self.l / 2)

    @property
    def bottom(self):
        grow = self.rules["bot_surround"]
        return Rect(-self.w / 2 - grow, -self.l / 2 - grow, self.w / 2 + grow, self.l / 2 + grow)

    @property
    def top(self):
        # a plate narrower than TopMetal1's minimum width is widened by the generator
        shrink = self.rules["cap_surround"] - self.rules["top_surround"]
        half_w = max(self.w / 2 - shrink, self.rules["top_width"] / 2)
        half_l = max(self.l / 2 - shrink, self.rules["top_width"] / 2)
        return Rect(-half_w, -half_l, half_w, half_l)


@dataclass
class CapRowLayout(GeneratedLayout):
    pitch: float = 0.0


def _refuse_unsupported(spec):
    if spec.device != DEVICE:
        raise SpecError("device", f"the capacitor row writer draws {DEVICE}, not {spec.device}")
    if spec.pattern != "row":
        raise SpecError("pattern", f"a {DEVICE} cell is a row, got {spec.pattern}")
    if len(spec.groups) != 1:
        raise SpecError("groups", f"a {DEVICE} row holds one group, got {len(spec.groups)}")
    count = spec.ratio[0]
    if not 1 <= count <= MAX_UNITS:
        raise SpecError("ratio", f"a {DEVICE} row holds 1 to {MAX_UNITS} units, got {count}")

    # the device has no body terminal, so a ring would have no port to tie it to
    if spec.guard_ring.kind != "none":
        raise SpecError("guard_ring", f"a {DEVICE} row has no body terminal to tie a"
                                      f" {spec.guard_ring.kind} ring to, use none")
    nets = spec.nets[spec.groups[0]]
    if nets["p"] == nets["m"]:
        raise SpecError(f"nets.{spec.groups[0]}", f"p and m are both {nets['p']}")
    for port in spec.ports:
        if port not in nets.values():
            raise SpecError("ports", f"{port} reaches no unit")


def _draw_port_stacks(layout, unit, top_net, sheet, strap_x):
    """Via stacks from the TopMetal1 bar and the Metal5 sheet down to the port straps."""
    top = unit.top
    via_half = snap_up(rule("Vn_a") / 2 + 0.005)
    pad_half = snap_up(math.sqrt(rule("Mn_d")) / 2 + 0.01)
    top_via_half = snap_up(rule("TV1_a") / 2 + rule("TV1_c"))
    top_pad_half = snap_up(max(rule("TM1_a") / 2, rule("TV1_a") / 2 + rule("TV1_d")))

    # each stack sits on its strap, outside the sheet and so beside every MIM
    for net, x in strap_x.items():
        if net == top_net:
            reach = x - top_pad_half if x < sheet.x1 else x + top_pad_half
            left, right = layout.instances[0].x + top.x1, layout.instances[-1].x + top.x2
            bar = rect(min(reach, left), top.y1, max(reach, right), top.y2)
            layout.shapes.append(Shape(TOP_METAL, bar))
            layout.shapes.append(square(TOP_VIA, x, 0.0, top_via_half))
            layout.shapes.append(square("metal5", x, 0.0, top_via_half))
        else:
            end = x - top_via_half if x < sheet.x1 else x + top_via_half
            layout.shapes.append(Shape("metal5", rect(min(end, sheet.x1), -top_via_half,
                                                      max(end, sheet.x2), top_via_half)))
        layout.shapes.append(square("via4", x, 0.0, via_half))
        layout.shapes.append(square("metal4", x, 0.0, pad_half))
        layout.shapes.append(square("via3", x, 0.0, via_half))


def plan_cap_row(spec, tech_dir=None):
    """Place equal cap_cmim units in a row, join their plates and bring both out on Metal3 straps."""
    _refuse_unsupported(spec)
    unit = CapUnit(spec.unit["w"], spec.unit["l"], generator_rules(tech_dir))
    group = spec.groups[0]
    count = spec.ratio[0]
    top_net = spec.nets[group]["p"]

    layout = CapRowLayout(
        name=spec.name,
        magic_device=MAGIC_DEVICE,
        unit_parameters={"w": spec.unit["w"], "l": spec.unit["l"]},
        unit_cell=f"{spec.name}_unit",
    )

    # bottom plates keep the generator's own array spacing
    bottom = unit.bottom
    pitch = snap_up(bottom.x2 - bottom.x1 + unit.rules["cap_spacing"])
    layout.pitch = pitch
    for index in range(count):
        x = snap(index * pitch)
        box = rect(x + bottom.x1, bottom.y1, x + bottom.x2, bottom.y2)
        layout.instances.append(Instance(f"X{group}_{index + 1}", group, index, 0, x, 0.0,
                                         (box.x1, box.y1), box))
    first, last = layout.instances[0].box, layout.instances[-1].box

    # Metal5 sheet over every bottom plate, TopMetal1 bar over every top plate
    sheet = rect(first.x1, first.y1, last.x2, last.y2)
    layout.shapes.append(Shape("metal5", sheet))
    strap_x = strap_positions(spec.ports, sheet)
    _draw_port_stacks(layout, unit, top_net, sheet, strap_x)

    draw_port_straps(layout, strap_x)
    number_labels(layout.labels, spec.ports)
    layout.bbox = bounding_box(layout.shapes)
    return layout
