import math
from dataclasses import dataclass, field

from sasprim.devices import Rect
from sasprim.drawing import (RING_WIDTH, TRACK_WIDTH, Instance, Shape, draw_guard_ring, draw_port_straps,
                             join_ring_to_strap, number_labels, rect, snap, snap_up, strap_positions)
from sasprim.patterns import DUMMY
from sasprim.rules import rule

DEVICE = "npn13G2"

# terminal stubs sit to either side of the emitter so that a collector stub going up
# never meets a base stub coming down from the row above
STUB_X = 0.6

# clearance between the merged unit rings and the inner edge of the guard ring
RING_GAP = 1.0


@dataclass(frozen=True)
class NpnUnit:
    """The SG13_dev npn13G2 cell with Nx = 1, origin at the centre of its emitter window."""

    extent: Rect = Rect(-3.35, -3.33, 3.35, 3.78)
    ring: Rect = Rect(-3.15, -3.13, 3.15, 3.58)
    ring_width: float = 0.5
    window: Rect = Rect(-0.035, -0.45, 0.035, 0.45)
    emitter: Rect = Rect(-0.925, -0.785, 0.925, 0.77)
    collector: Rect = Rect(-0.925, 1.01, 0.925, 1.25)
    base: Rect = Rect(-0.975, -1.26, 0.975, -1.02)

    @property
    def pitch(self):
        return snap(self.ring.x2 - self.ring.x1), snap(self.ring.y2 - self.ring.y1)


def unit_cell_name(nx):
    return f"{DEVICE}_nx{nx}"


@dataclass
class NpnArrayLayout:
    name: str
    unit_cell: str
    unit_gds: str
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    tap_cell: str = ""
    tap_shapes: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    pitch: tuple = (0.0, 0.0)
    ring_net: str = ""


def plan_npn_array(spec, unit_gds):
    """Abut npn13G2 units on the pattern grid so that their substrate rings merge, and route them."""
    if spec.device != DEVICE:
        raise ValueError(f"device: the npn array writer draws {DEVICE}, not {spec.device}")
    if spec.unit["Nx"] != 1:
        raise ValueError(f"unit.Nx: the npn array writer draws Nx = 1 units, got {spec.unit['Nx']}")
    if DUMMY not in spec.nets:
        raise ValueError("dummies: an npn array needs its dummy tie for the substrate net")
    if spec.guard_ring.kind != "ptap":
        raise ValueError(f"guard_ring: an npn array sits in the substrate and needs a ptap ring,"
                         f" got {spec.guard_ring.kind}")

    unit = NpnUnit()
    placement = spec.placement()
    rows, cols = placement.rows, placement.cols
    pitch_x, pitch_y = unit.pitch
    m1_space = rule("M1_b")
    mx_space = rule("Mn_b")
    via_half = snap_up(rule("Vn_a") / 2 + 0.005)
    contact_half = snap_up(rule("Cnt_a") / 2 + rule("Cnt_c"))
    pad_half = snap_up(math.sqrt(max(rule("M1_d"), rule("Mn_d"))) / 2 + 0.01)
    track_pitch = snap_up(TRACK_WIDTH + max(m1_space, mx_space) + 0.1)
    half = TRACK_WIDTH / 2

    layout = NpnArrayLayout(spec.name, unit_cell_name(spec.unit["Nx"]), unit_gds)
    layout.tap_cell = f"{layout.unit_cell}_tap"
    layout.pitch = (pitch_x, pitch_y)
    ring_net = layout.ring_net = spec.nets[DUMMY]["e"]

    # track heights above the emitter of the row below, clear of both emitter plates on
    # Metal2 and of the collector and base strips on Metal1
    lowest = snap_up(max(unit.collector.y2 + m1_space, unit.emitter.y2 + mx_space) + half)
    highest = snap(min(pitch_y + unit.base.y1 - m1_space, pitch_y + unit.emitter.y1 - mx_space) - half)
    slots = math.floor(round((highest - lowest) / track_pitch, 6)) + 1

    order = {net: index for index, net in enumerate(spec.ports)}

    def ordered(nets):
        return sorted(set(nets), key=lambda net: (order.get(net, len(order)), net))

    # channel k lies between rows k - 1 and k
    for k in range(rows + 1):
        nets = []
        if k > 0:
            nets += [spec.nets[token][t] for token in placement.grid[k - 1] for t in ("c", "e")]
        if k < rows:
            nets += [spec.nets[token]["b"] for token in placement.grid[k]]
        nets = ordered(nets)
        if len(nets) > slots:
            raise ValueError(f"nets: {len(nets)} tracks between rows {k - 1} and {k},"
                             f" room for {slots}")
        for j, net in enumerate(nets):
            # the bottom channel fills downwards to stay inside the array
            offset = highest - j * track_pitch if k == 0 else lowest + j * track_pitch
            layout.tracks[(k, net)] = snap((k - 1) * pitch_y + offset)

    counts = {}
    for row in range(rows):
        for col in range(cols):
            token = placement.grid[row][col]
            group = "DUM" if token == DUMMY else token
            counts[group] = counts.get(group, 0) + 1
            x, y = snap(col * pitch_x), snap(row * pitch_y)
            box = rect(x + unit.extent.x1, y + unit.extent.y1, x + unit.extent.x2, y + unit.extent.y2)
            layout.instances.append(Instance(f"X{group}_{counts[group]}", token, col, row, x, y, (x, y), box))

    # each unit carries a contact row on the left side of its own substrate ring, so that a
    # unit left out takes its contacts with it and leaves no cut on bare substrate
    width = unit.ring_width
    tap_x = snap(unit.ring.x1 + width / 2)
    layout.tap_shapes += [
        Shape("metal1", rect(tap_x - half, unit.ring.y1, tap_x + half, unit.ring.y2)),
        Shape("psc", rect(tap_x - contact_half, unit.ring.y1 + width / 2 - contact_half,
                          tap_x + contact_half, unit.ring.y2 - width / 2 + contact_half)),
    ]
    tap_columns = [snap(col * pitch_x + tap_x) for col in range(cols)]
    bottom_edge = unit.ring.y1
    top_edge = (rows - 1) * pitch_y + unit.ring.y2
    left_edge = unit.ring.x1
    right_edge = (cols - 1) * pitch_x + unit.ring.x2

    # guard ring
    all_y = sorted(layout.tracks.values())
    inner = rect(left_edge - RING_GAP, min(bottom_edge, all_y[0] - half) - RING_GAP,
                 right_edge + RING_GAP, max(top_edge, all_y[-1] + half) + RING_GAP)
    outer = rect(inner.x1 - RING_WIDTH, inner.y1 - RING_WIDTH, inner.x2 + RING_WIDTH, inner.y2 + RING_WIDTH)
    draw_guard_ring(layout.shapes, inner, outer, "ptap")

    # terminal stubs
    def via(layer, x, y):
        layout.shapes.append(Shape(layer, rect(x - via_half, y - via_half, x + via_half, y + via_half)))

    def stub(layer, x, y_from, y_to):
        low, high = min(y_from, y_to), max(y_from, y_to)
        layout.shapes.append(Shape(layer, rect(x - half, low - half, x + half, high + half)))

    collector_y = (unit.collector.y1 + unit.collector.y2) / 2
    base_y = (unit.base.y1 + unit.base.y2) / 2
    reach = {}
    for inst in layout.instances:
        nets = spec.nets[inst.group]
        x, y = inst.x, inst.y
        above, below = inst.row + 1, inst.row
        for key in ((above, nets["c"]), (below, nets["b"]), (above, nets["e"])):
            reach.setdefault(key, []).append(x)

        track = layout.tracks[(above, nets["c"])]
        stub("metal1", x - STUB_X, y + collector_y, track)
        via("via1", x - STUB_X, track)

        track = layout.tracks[(below, nets["b"])]
        stub("metal1", x + STUB_X, y + base_y, track)
        via("via1", x + STUB_X, track)

        # pads keep every via on a unit enclosed should that unit be left out
        track = layout.tracks[(above, nets["e"])]
        layout.shapes.append(Shape("metal2", rect(x - pad_half, y - pad_half, x + pad_half, y + pad_half)))
        via("via2", x, y)
        stub("metal3", x, y, track)
        via("via2", x, track)

    # tracks, tied to the guard ring and the unit rings or to a port strap
    mid_left = (outer.x1 + inner.x1) / 2
    mid_right = (outer.x2 + inner.x2) / 2
    strap_x = strap_positions(spec.ports, outer)
    for (k, net), y in sorted(layout.tracks.items(), key=lambda item: item[1]):
        if net == ring_net:
            x1, x2 = mid_left, mid_right
            for x in (mid_left, mid_right):
                via("via1", x, y)
            for x in tap_columns:
                layout.shapes.append(Shape("metal1", rect(
                    x - pad_half, y - pad_half, x + pad_half, y + pad_half)))
                via("via1", x, y)
        elif net in strap_x:
            x1 = min(strap_x[net], min(reach[(k, net)]) - STUB_X)
            x2 = max(strap_x[net], max(reach[(k, net)]) + STUB_X)
            via("via2", strap_x[net], y)
        else:
            raise ValueError(f"nets: {net} has no strap and no ring")
        layout.shapes.append(Shape("metal2", rect(x1 - half, y - half, x2 + half, y + half)))

    track_nets = {net for (k, net) in layout.tracks}
    for net in strap_x:
        if net not in track_nets:
            raise ValueError(f"ports: {net} reaches no unit")
    join_ring_to_strap(layout, strap_x[ring_net], inner, outer)
    draw_port_straps(layout, strap_x)

    number_labels(layout.labels, spec.ports)
    return layout
