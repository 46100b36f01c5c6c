from dataclasses import dataclass, field

from sasprim.drawing import (RING_WIDTH, TRACK_WIDTH, draw_guard_ring, draw_port_straps, drop_to_track,
                             horizontal_track, join_ring_to_strap, number_labels, place_units, rect, snap, snap_up,
                             square, strap_positions, vertical_track)
from sasprim.rppd import RppdUnit, pcell_parameters, unit_cell_name
from sasprim.rules import rule


@dataclass
class Segment:
    net: str
    channel: int
    zone: str
    x1: float
    x2: float
    drops: list
    jumps: list = field(default_factory=list)
    track: int = -1


@dataclass
class StringLayout:
    name: str
    unit_cell: str
    unit_gds: str
    instances: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    chains: dict = field(default_factory=dict)
    pitch: tuple = (0.0, 0.0)


@dataclass
class StringGrid:
    """Unit pitches of a string and its track heights, with channel k between rows k - 1 and k.

    The lower zone of a channel fills upwards from the row below, the upper zone downwards
    from the row above, and track 0 of every zone is kept for the tie net.
    """
    unit: RppdUnit
    rows: int
    cols: int
    pitch_x: float
    pitch_y: float
    track_pitch: float
    margin: float
    via_half: float
    counts: dict

    def centre_x(self, col):
        return col * self.pitch_x

    def origin(self, col, row):
        return (snap(self.centre_x(col) - self.unit.w / 2), snap(row * self.pitch_y - self.unit.l / 2))

    def track_y(self, channel, zone, index):
        unit, extent = self.unit, self.unit.extent
        if zone == "lower":
            base = (channel - 1) * self.pitch_y + unit.l / 2 - extent.y1 + self.margin + self.track_pitch / 2
            return snap(base + index * self.track_pitch)
        base = channel * self.pitch_y - unit.l / 2 + extent.y1 - self.margin - self.track_pitch / 2
        return snap(base - index * self.track_pitch)

    def segment_y(self, segment):
        return self.track_y(segment.channel, segment.zone, segment.track)

    def terminal_y(self, row, side):
        offset = self.unit.terminal_offset
        return row * self.pitch_y + (self.unit.l / 2 + offset if side == "top" else -self.unit.l / 2 - offset)

    def ring_boxes(self):
        half = TRACK_WIDTH / 2
        unit, extent = self.unit, self.unit.extent
        top_y = self.track_y(self.rows, "lower", self.counts[(self.rows, "lower")] - 1) + half + self.margin
        bottom_y = self.track_y(0, "upper", self.counts[(0, "upper")] - 1) - half - self.margin
        left = self.centre_x(0) + extent.x1 - unit.w / 2 - 1.0
        right = self.centre_x(self.cols - 1) + extent.x2 - unit.w / 2 + 1.0
        inner = rect(left, bottom_y, right, top_y)
        outer = rect(left - RING_WIDTH, bottom_y - RING_WIDTH, right + RING_WIDTH, top_y + RING_WIDTH)
        return inner, outer


def chain_order(placement, group):
    """Units of one group, row by row from the bottom, alternating in direction."""
    order = []
    for row in range(placement.rows):
        cols = [c for c in range(placement.cols) if placement.grid[row][c] == group]
        order += [(c, row) for c in (cols if row % 2 == 0 else reversed(cols))]
    return order


def channel_of(row, side):
    return row if side == "bottom" else row + 1


def zone_of(side):
    return "upper" if side == "bottom" else "lower"


def _join_chains(layout, spec, placement, tie):
    """Series chains of every group, and the net on each unit terminal keyed by (col, row, side)."""
    terminals = {}
    for group in spec.groups:
        order = chain_order(placement, group)
        nets = spec.nets[group]
        names = [nets["p"]] + [f"{group}_{k}" for k in range(1, len(order))] + [nets["m"]]
        layout.chains[group] = []
        entry = "bottom"
        for k, (col, row) in enumerate(order):
            exit_side = "top" if entry == "bottom" else "bottom"
            terminals[(col, row, entry)] = names[k]
            terminals[(col, row, exit_side)] = names[k + 1]
            layout.chains[group].append((col, row, names[k], names[k + 1]))
            if k + 1 < len(order):
                entry = exit_side if order[k + 1][1] == row else "bottom"
    for row in range(placement.rows):
        for col in range(placement.cols):
            if placement.grid[row][col] == "dummy":
                terminals[(col, row, "bottom")] = tie
                terminals[(col, row, "top")] = tie
    return terminals


def _jump_columns(parts, pitch_x, cols):
    """Column gaps for a jumper between the zones of one net, nearest the net's middle first."""
    middle = sum((p.x1 + p.x2) / 2 for p in parts) / len(parts)
    candidates = sorted(range(-1, cols), key=lambda c: abs((c + 0.5) * pitch_x - middle))
    return [(c + 0.5) * pitch_x for c in candidates]


def _plan_segments(spec, terminals, tie, pitch_x, cols):
    """Every net but the tie drawn as segments, one for each channel zone it touches."""
    by_net = {}
    for (col, row, side), net in terminals.items():
        by_net.setdefault(net, []).append((col, row, side))
    port_side = {net: "left" if index % 2 == 0 else "right" for index, net in enumerate(spec.ports)}

    segments = []
    for net, ends in sorted(by_net.items()):
        if net == tie:
            continue
        zones = {}
        for col, row, side in ends:
            zones.setdefault((channel_of(row, side), zone_of(side)), []).append(col * pitch_x)
        parts = [Segment(net, channel, zone, min(xs), max(xs), sorted(xs))
                 for (channel, zone), xs in sorted(zones.items())]
        if net in port_side:
            edge = -pitch_x if port_side[net] == "left" else cols * pitch_x
            for part in parts:
                part.x1, part.x2 = min(part.x1, edge), max(part.x2, edge)
        elif len(parts) > 1:
            jump_x = _jump_columns(parts, pitch_x, cols)
            for part in parts:
                part.jumps = jump_x
        segments += parts
    return segments


def _place_jumpers(segments):
    """A Metal3 jumper for every net in more than one zone, in a column gap of its own where jumpers overlap."""
    jumpers = []
    taken = {}
    nets_with_jumps = {}
    for seg in segments:
        if seg.jumps:
            nets_with_jumps.setdefault(seg.net, []).append(seg)
    for net, parts in sorted(nets_with_jumps.items()):
        keys = [(p.channel, 0 if p.zone == "lower" else 1) for p in parts]
        low, high = min(keys), max(keys)
        for x in parts[0].jumps:
            spans = taken.get(x, [])
            if all(high < a or low > b for a, b in spans):
                taken.setdefault(x, []).append((low, high))
                jumpers.append((net, x, parts))
                for part in parts:
                    part.x1, part.x2 = min(part.x1, x), max(part.x2, x)
                break
        else:
            raise ValueError(f"nets: no free column gap for a jumper of {net}")
    return jumpers


def _pack_tracks(segments, rows, tie, mx_space):
    """Greedy interval packing of every channel zone, and the number of tracks in each zone."""
    zones = {}
    for seg in segments:
        zones.setdefault((seg.channel, seg.zone), []).append(seg)
    counts = {}
    for key in [(k, z) for k in range(rows + 1) for z in ("lower", "upper")]:
        used = []
        for seg in sorted(zones.get(key, []), key=lambda s: (s.x1, s.x2, s.net)):
            for index, right in enumerate(used):
                if seg.x1 - TRACK_WIDTH / 2 - right >= mx_space + 0.1:
                    seg.track = index + 1
                    used[index] = seg.x2 + TRACK_WIDTH / 2
                    break
            else:
                used.append(seg.x2 + TRACK_WIDTH / 2)
                seg.track = len(used)
        counts[key] = len(used) + (1 if tie else 0)
    return counts


def _draw_tie_tracks(layout, grid, terminals, tie, inner, outer):
    """Track 0 of every zone inside the ring carries the tie net from side to side of the ring."""
    mid_left = (outer.x1 + inner.x1) / 2
    mid_right = (outer.x2 + inner.x2) / 2
    for channel in range(grid.rows + 1):
        for zone in ("lower", "upper"):
            if (channel == 0 and zone == "lower") or (channel == grid.rows and zone == "upper"):
                continue
            y = grid.track_y(channel, zone, 0)
            layout.shapes.append(horizontal_track("metal2", mid_left, mid_right, y))
            for x in (mid_left, mid_right):
                layout.shapes.append(square("via1", x, y, grid.via_half))
    for (col, row, side), net in terminals.items():
        if net == tie:
            y = grid.track_y(channel_of(row, side), zone_of(side), 0)
            drop_to_track(layout.shapes, grid.centre_x(col), grid.terminal_y(row, side), y, grid.via_half)


def _draw_signal_segments(layout, grid, terminals, tie, segments):
    for seg in segments:
        layout.shapes.append(horizontal_track("metal2", seg.x1, seg.x2, grid.segment_y(seg)))
    for (col, row, side), net in terminals.items():
        if net == tie:
            continue
        channel, zone = channel_of(row, side), zone_of(side)
        seg = next(s for s in segments if s.net == net and s.channel == channel and s.zone == zone)
        drop_to_track(layout.shapes, grid.centre_x(col), grid.terminal_y(row, side), grid.segment_y(seg),
                      grid.via_half)


def _draw_jumpers(layout, grid, jumpers):
    for net, x, parts in jumpers:
        ys = [grid.segment_y(p) for p in parts]
        layout.shapes.append(vertical_track("metal3", x, min(ys), max(ys)))
        for y in ys:
            layout.shapes.append(square("via2", x, y, grid.via_half))


def _bring_out_ports(layout, spec, grid, segments, tie, inner, outer):
    """Port straps outside the ring, joined to every segment of their net or, for the tie, to the ring."""
    strap_x = strap_positions(spec.ports, outer)
    for net, x in strap_x.items():
        if net == tie:
            if spec.guard_ring.kind == "none":
                raise ValueError(f"guard_ring: the tie net {net} reaches its strap only through the ring")
            join_ring_to_strap(layout, x, inner, outer)
            continue
        parts = [s for s in segments if s.net == net]
        if not parts:
            raise ValueError(f"ports: {net} reaches no unit")
        for part in parts:
            y = grid.segment_y(part)
            layout.shapes.append(horizontal_track("metal2", min(part.x1, x), max(part.x2, x), y))
            layout.shapes.append(square("via2", x, y, grid.via_half))
    draw_port_straps(layout, strap_x)


def plan_rppd_string(spec, unit_gds):
    """Place the rppd units of a string on the pattern grid and join each group in series."""
    unit = RppdUnit(spec.unit["w"], spec.unit["l"], pcell_parameters())
    placement = spec.placement()
    rows, cols = placement.rows, placement.cols
    mx_space = rule("Mn_b")
    via_half = snap_up(rule("Vn_a") / 2 + 0.005)
    track_pitch = snap_up(TRACK_WIDTH + max(rule("M1_b"), mx_space) + 0.1)
    margin = snap_up(2 * rule("M1_b"))
    extent = unit.extent
    pitch_x = snap_up(extent.x2 - extent.x1 + rule("Sal_b") + 0.3)

    layout = StringLayout(spec.name, unit_cell_name(spec.device, unit.w, unit.l), unit_gds)
    tie = spec.nets["dummy"]["p"] if "dummy" in spec.nets else None
    terminals = _join_chains(layout, spec, placement, tie)
    segments = _plan_segments(spec, terminals, tie, pitch_x, cols)
    jumpers = _place_jumpers(segments)
    counts = _pack_tracks(segments, rows, tie, mx_space)

    most = max(counts[(k, "lower")] + counts[(k, "upper")] for k in range(rows + 1))
    pitch_y = snap_up(extent.y2 - extent.y1 + 2 * margin + most * track_pitch)
    layout.pitch = (pitch_x, pitch_y)
    grid = StringGrid(unit, rows, cols, pitch_x, pitch_y, track_pitch, margin, via_half, counts)
    layout.instances = place_units(placement, grid.origin, extent)

    inner, outer = grid.ring_boxes()
    if spec.guard_ring.kind != "none":
        draw_guard_ring(layout.shapes, inner, outer, spec.guard_ring.kind)
    if tie:
        _draw_tie_tracks(layout, grid, terminals, tie, inner, outer)
    _draw_signal_segments(layout, grid, terminals, tie, segments)
    _draw_jumpers(layout, grid, jumpers)
    _bring_out_ports(layout, spec, grid, segments, tie, inner, outer)

    number_labels(layout.labels, spec.ports)
    return layout
