import math
from dataclasses import dataclass, field

from sasprim.devices import Rect
from sasprim.patterns import DUMMY
from sasprim.rules import rule

GRID = 0.005
TRACK_WIDTH = 0.30
STRAP_WIDTH = 0.50
STRAP_PITCH = 2.00
RING_WIDTH = 1.00

# straps run this far past every other shape, so they alone meet the top and bottom edges
STRAP_OVERRUN = 0.50


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def snap_up(value, step=GRID):
    return round(math.ceil(round(value / step, 6)) * step, 3)


def snap_down(value, step=GRID):
    return round(math.floor(round(value / step, 6)) * step, 3)


@dataclass
class Shape:
    layer: str
    rect: Rect


@dataclass
class Instance:
    name: str
    group: str
    col: int
    row: int
    x: float
    y: float
    lower_left: tuple
    box: Rect = None


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    index: int


@dataclass
class GeneratedLayout:
    """A cell of units from Magic's device generator, with the shapes drawn around them."""
    name: str
    magic_device: str
    unit_parameters: dict
    unit_cell: str = ""
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    bbox: Rect = None


def rect(x1, y1, x2, y2):
    return Rect(snap(x1), snap(y1), snap(x2), snap(y2))


def square(layer, x, y, half):
    return Shape(layer, rect(x - half, y - half, x + half, y + half))


def horizontal_track(layer, x1, x2, y):
    half = TRACK_WIDTH / 2
    return Shape(layer, rect(x1 - half, y - half, x2 + half, y + half))


def vertical_track(layer, x, y_from, y_to):
    half = TRACK_WIDTH / 2
    low, high = min(y_from, y_to), max(y_from, y_to)
    return Shape(layer, rect(x - half, low - half, x + half, high + half))


def drop_to_track(shapes, x, y_from, y_to, via_half):
    """Metal1 from a unit terminal to a Metal2 track, with a Via1 on the track."""
    shapes.append(vertical_track("metal1", x, y_from, y_to))
    shapes.append(square("via1", x, y_to, via_half))


def sort_nets(nets, ports):
    """Distinct nets, the ports first in the spec's order and then the rest by name."""
    order = {net: index for index, net in enumerate(ports)}
    return sorted(set(nets), key=lambda net: (order.get(net, len(order)), net))


def place_units(placement, origin, extent):
    """An instance on every grid position, named X<group>_<count> and counted row by row from the bottom."""
    instances = []
    counts = {}
    for row in range(placement.rows):
        for col in range(placement.cols):
            token = placement.grid[row][col]
            group = "DUM" if token == DUMMY else token
            counts[group] = counts.get(group, 0) + 1
            x, y = origin(col, row)
            box = rect(x + extent.x1, y + extent.y1, x + extent.x2, y + extent.y2)
            instances.append(Instance(f"X{group}_{counts[group]}", token, col, row, x, y, (x, y), box))
    return instances


def enclosing(rects):
    """The smallest rectangle around every one of the rectangles."""
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                max(r.x2 for r in rects), max(r.y2 for r in rects))


def bounding_box(shapes):
    return enclosing([s.rect for s in shapes])


def strap_positions(nets, outer):
    """Port straps outside the ring, alternating left and right, innermost first."""
    if STRAP_PITCH - STRAP_WIDTH < max(rule("Mn_b"), 0.6):
        raise ValueError("strap pitch leaves too little Metal3 spacing")
    positions = {}
    for index, net in enumerate(nets):
        step = 1.0 + (index // 2) * STRAP_PITCH
        positions[net] = snap(outer.x1 - step) if index % 2 == 0 else snap(outer.x2 + step)
    return positions


def join_ring_to_strap(layout, x, inner, outer):
    """Via1, Metal2 and Via2 from the ring's centre line out to a strap, on the bottom and top sides."""
    via_half = snap_up(rule("Vn_a") / 2 + 0.005)
    ring_x = (outer.x1 + inner.x1) / 2 if x < outer.x1 else (outer.x2 + inner.x2) / 2
    for y in ((outer.y1 + inner.y1) / 2, (outer.y2 + inner.y2) / 2):
        layout.shapes.append(square("via1", ring_x, y, via_half))
        layout.shapes.append(horizontal_track("metal2", min(x, ring_x), max(x, ring_x), y))
        layout.shapes.append(square("via2", x, y, via_half))


def draw_port_straps(layout, strap_x):
    """Metal3 straps from below every other shape to above it, each labelled at its top."""
    boxes = [shape.rect for shape in layout.shapes]
    boxes += [inst.box for inst in layout.instances if inst.box is not None]
    bottom = min(box.y1 for box in boxes) - STRAP_OVERRUN
    top = max(box.y2 for box in boxes) + STRAP_OVERRUN
    for net, x in strap_x.items():
        strap = rect(x - STRAP_WIDTH / 2, bottom, x + STRAP_WIDTH / 2, top)
        layout.shapes.append(Shape("metal3", strap))
        layout.labels.append(Label(net, "metal3", rect(
            strap.x1, strap.y2 - STRAP_WIDTH, strap.x2, strap.y2), 0))


def number_labels(labels, ports):
    """Port indices follow the spec's port order."""
    labels.sort(key=lambda label: ports.index(label.text))
    for index, label in enumerate(labels, start=1):
        label.index = index


def draw_guard_ring(shapes, inner, outer, kind):
    """Tap diffusion and Metal1 between two boxes, with a contact row along the middle line."""
    diff_type, contact_type = {"ntap": ("nsd", "nsc"), "ptap": ("psd", "psc")}[kind]
    contact_half = snap_up(rule("Cnt_a") / 2 + rule("Cnt_c"))
    sides = [
        rect(outer.x1, outer.y1, outer.x2, inner.y1),
        rect(outer.x1, inner.y2, outer.x2, outer.y2),
        rect(outer.x1, inner.y1, inner.x1, inner.y2),
        rect(inner.x2, inner.y1, outer.x2, inner.y2),
    ]
    for side in sides:
        shapes.append(Shape(diff_type, side))
        shapes.append(Shape("metal1", side))
    mid_x1 = (outer.x1 + inner.x1) / 2
    mid_x2 = (outer.x2 + inner.x2) / 2
    mid_y1 = (outer.y1 + inner.y1) / 2
    mid_y2 = (outer.y2 + inner.y2) / 2
    for x1, y1, x2, y2 in ((mid_x1, mid_y1, mid_x2, mid_y1), (mid_x1, mid_y2, mid_x2, mid_y2),
                           (mid_x1, mid_y1, mid_x1, mid_y2), (mid_x2, mid_y1, mid_x2, mid_y2)):
        shapes.append(Shape(contact_type, rect(
            x1 - contact_half, y1 - contact_half, x2 + contact_half, y2 + contact_half)))
