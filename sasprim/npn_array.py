import math
from dataclasses import dataclass, field

from sasprim.devices import Rect
from sasprim.drawing import (RING_WIDTH, TRACK_WIDTH, Shape, draw_guard_ring, draw_port_straps, horizontal_track,
                             join_ring_to_strap, number_labels, place_units, rect, snap, snap_up, sort_nets, square,
                             strap_positions, vertical_track)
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


@dataclass
class NpnGrid:
    """Pitches of an npn array, whose units abut ring to ring, with its via and pad sizes."""
    unit: NpnUnit
    rows: int
    cols: int
    pitch_x: float
    pitch_y: float
    via_half: float
    pad_half: float

    def origin(self, col, row):
        return (snap(col * self.pitch_x), snap(row * self.pitch_y))

    def tap_x(self):
        return snap(self.unit.ring.x1 + self.unit.ring_width / 2)

    def tap_columns(self):
        return [snap(col * self.pitch_x + self.tap_x()) for col in range(self.cols)]

    def ring_boxes(self, tracks):
        """Guard ring boxes around the merged unit rings and every track."""
        half = TRACK_WIDTH / 2
        ring = self.unit.ring
        bottom_edge = ring.y1
        top_edge = (self.rows - 1) * self.pitch_y + ring.y2
        right_edge = (self.cols - 1) * self.pitch_x + ring.x2
        all_y = sorted(tracks.values())
        inner = rect(ring.x1 - RING_GAP, min(bottom_edge, all_y[0] - half) - RING_GAP,
                     right_edge + RING_GAP, max(top_edge, all_y[-1] + half) + RING_GAP)
        outer = rect(inner.x1 - RING_WIDTH, inner.y1 - RING_WIDTH, inner.x2 + RING_WIDTH, inner.y2 + RING_WIDTH)
        return inner, outer


def _refuse_unsupported(spec):
    if spec.device != DEVICE:
        raise ValueError(f"device: the npn array writer draws {DEVICE}, not {spec.device}")
    if spec.unit["Nx"] != 1:
        raise ValueError(f"unit.Nx: the npn array writer draws Nx = 1 units, got {spec.unit['Nx']}")
    if DUMMY not in spec.nets:
        raise ValueError("dummies: an npn array needs its dummy tie for the substrate net")
    if spec.guard_ring.kind != "ptap":
        raise ValueError(f"guard_ring: an npn array sits in the substrate and needs a ptap ring,"
                         f" got {spec.guard_ring.kind}")


def _stack_tracks(spec, placement, unit, pitch_y):
    """Track heights keyed by (channel, net), channel k lying between rows k - 1 and k."""
    m1_space = rule("M1_b")
    mx_space = rule("Mn_b")
    half = TRACK_WIDTH / 2
    track_pitch = snap_up(TRACK_WIDTH + max(m1_space, mx_space) + 0.1)

    # track heights above the emitter of the row below, clear of both emitter plates on
    # Metal2 and of the collector and base strips on Metal1
    lowest = snap_up(max(unit.collector.y2 + m1_space, unit.emitter.y2 + mx_space) + half)
    highest = snap(min(pitch_y + unit.base.y1 - m1_space, pitch_y + unit.emitter.y1 - mx_space) - half)
    slots = math.floor(round((highest - lowest) / track_pitch, 6)) + 1

    tracks = {}
    for k in range(placement.rows + 1):
        nets = []
        if k > 0:
            nets += [spec.nets[token][t] for token in placement.grid[k - 1] for t in ("c", "e")]
        if k < placement.rows:
            nets += [spec.nets[token]["b"] for token in placement.grid[k]]
        nets = sort_nets(nets, spec.ports)
        if len(nets) > slots:
            raise ValueError(f"nets: {len(nets)} tracks between rows {k - 1} and {k},"
                             f" room for {slots}")
        for j, net in enumerate(nets):
            # the bottom channel fills downwards to stay inside the array
            offset = highest - j * track_pitch if k == 0 else lowest + j * track_pitch
            tracks[(k, net)] = snap((k - 1) * pitch_y + offset)
    return tracks


# each unit carries a contact row on the left side of its own substrate ring, so that a
# unit left out takes its contacts with it and leaves no cut on bare substrate
def _draw_unit_tap(layout, grid):
    ring, width = grid.unit.ring, grid.unit.ring_width
    tap_x = grid.tap_x()
    half = TRACK_WIDTH / 2
    contact_half = snap_up(rule("Cnt_a") / 2 + rule("Cnt_c"))
    layout.tap_shapes += [
        Shape("metal1", rect(tap_x - half, ring.y1, tap_x + half, ring.y2)),
        Shape("psc", rect(tap_x - contact_half, ring.y1 + width / 2 - contact_half,
                          tap_x + contact_half, ring.y2 - width / 2 + contact_half)),
    ]


def _draw_terminal_stubs(layout, spec, grid):
    """Stubs from every unit's collector, base and emitter to their tracks, and the units' x on each track."""
    unit, via_half, pad_half = grid.unit, grid.via_half, grid.pad_half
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
        layout.shapes.append(vertical_track("metal1", x - STUB_X, y + collector_y, track))
        layout.shapes.append(square("via1", x - STUB_X, track, via_half))

        track = layout.tracks[(below, nets["b"])]
        layout.shapes.append(vertical_track("metal1", x + STUB_X, y + base_y, track))
        layout.shapes.append(square("via1", x + STUB_X, track, via_half))

        # pads keep every via on a unit enclosed should that unit be left out
        track = layout.tracks[(above, nets["e"])]
        layout.shapes.append(square("metal2", x, y, pad_half))
        layout.shapes.append(square("via2", x, y, via_half))
        layout.shapes.append(vertical_track("metal3", x, y, track))
        layout.shapes.append(square("via2", x, track, via_half))
    return reach


def _draw_tracks(layout, grid, reach, strap_x, inner, outer):
    """Tracks tied to the guard ring and the unit rings, or to a port strap."""
    mid_left = (outer.x1 + inner.x1) / 2
    mid_right = (outer.x2 + inner.x2) / 2
    for (k, net), y in sorted(layout.tracks.items(), key=lambda item: item[1]):
        if net == layout.ring_net:
            x1, x2 = mid_left, mid_right
            for x in (mid_left, mid_right):
                layout.shapes.append(square("via1", x, y, grid.via_half))
            for x in grid.tap_columns():
                layout.shapes.append(square("metal1", x, y, grid.pad_half))
                layout.shapes.append(square("via1", x, y, grid.via_half))
        elif net in strap_x:
            x1 = min(strap_x[net], min(reach[(k, net)]) - STUB_X)
            x2 = max(strap_x[net], max(reach[(k, net)]) + STUB_X)
            layout.shapes.append(square("via2", strap_x[net], y, grid.via_half))
        else:
            raise ValueError(f"nets: {net} has no strap and no ring")
        layout.shapes.append(horizontal_track("metal2", x1, x2, y))


def plan_npn_array(spec, unit_gds):
    """Abut npn13G2 units on the pattern grid so that their substrate rings merge, and route them."""
    _refuse_unsupported(spec)
    unit = NpnUnit()
    placement = spec.placement()
    pitch_x, pitch_y = unit.pitch
    via_half = snap_up(rule("Vn_a") / 2 + 0.005)
    pad_half = snap_up(math.sqrt(max(rule("M1_d"), rule("Mn_d"))) / 2 + 0.01)
    grid = NpnGrid(unit, placement.rows, placement.cols, pitch_x, pitch_y, via_half, pad_half)

    layout = NpnArrayLayout(spec.name, unit_cell_name(spec.unit["Nx"]), unit_gds)
    layout.tap_cell = f"{layout.unit_cell}_tap"
    layout.pitch = (pitch_x, pitch_y)
    ring_net = layout.ring_net = spec.nets[DUMMY]["e"]
    layout.tracks = _stack_tracks(spec, placement, unit, pitch_y)
    layout.instances = place_units(placement, grid.origin, unit.extent)
    _draw_unit_tap(layout, grid)

    inner, outer = grid.ring_boxes(layout.tracks)
    draw_guard_ring(layout.shapes, inner, outer, "ptap")
    reach = _draw_terminal_stubs(layout, spec, grid)
    strap_x = strap_positions(spec.ports, outer)
    _draw_tracks(layout, grid, reach, strap_x, inner, outer)

    track_nets = {net for (k, net) in layout.tracks}
    for net in strap_x:
        if net not in track_nets:
            raise ValueError(f"ports: {net} reaches no unit")
    join_ring_to_strap(layout, strap_x[ring_net], inner, outer)
    draw_port_straps(layout, strap_x)

    number_labels(layout.labels, spec.ports)
    return layout
