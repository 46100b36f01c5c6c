from dataclasses import dataclass, field

from sasprim.drawing import (RING_WIDTH, TRACK_WIDTH, Instance, Shape, draw_guard_ring, draw_port_straps,
                             join_ring_to_strap, number_labels, rect, snap, snap_up, strap_positions)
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


def chain_order(placement, group):
    """Units of one group, row by row from the bottom, alternating in direction."""
    order = []
    for row in range(placement.rows):
        cols = [c for c in range(placement.cols) if placement.grid[row][c] == group]
        order += [(c, row) for c in (cols if row % 2 == 0 else reversed(cols))]
    return order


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

    def centre_x(col):
        return col * pitch_x

    # series chains and the nets between their units
    links = []
    terminals = {}
    for group in spec.groups:
        order = chain_order(placement, group)
        nets = spec.nets[group]
        names = [nets["p"]] + [f"{group}_{k}" for k in range(1, len(order))] + [nets["m"]]
        layout.chains[group] = []
        entry = "bottom"
        for k, (col, row) in enumerate(order):
            terminals[(col, row, entry)] = names[k]
            exit_side = "top" if entry == "bottom" else "bottom"
            terminals[(col, row, exit_side)] = names[k + 1]
            layout.chains[group].append((col, row, names[k], names[k + 1]))
            if k + 1 < len(order):
                next_col, next_row = order[k + 1]
                if next_row == row:
                    entry = exit_side
                else:
                    entry = "bottom"
        for k in range(1, len(order)):
            links.append(names[k])
    for row in range(rows):
        for col in range(cols):
            if placement.grid[row][col] == "dummy":
                terminals[(col, row, "bottom")] = tie
                terminals[(col, row, "top")] = tie

    def channel_of(row, side):
        return row if side == "bottom" else row + 1

    def zone_of(side):
        return "upper" if side == "bottom" else "lower"

    # every net is drawn as segments, one per channel zone it touches
    by_net = {}
    for (col, row, side), net in terminals.items():
        by_net.setdefault(net, []).append((col, row, side))

    ring_net = tie
    port_side = {net: "left" if index % 2 == 0 else "right" for index, net in enumerate(spec.ports)}

    segments = []
    for net, ends in sorted(by_net.items()):
        if net == ring_net:
            continue
        groups = {}
        for col, row, side in ends:
            groups.setdefault((channel_of(row, side), zone_of(side)), []).append(centre_x(col))
        parts = []
        for (channel, zone), xs in sorted(groups.items()):
            parts.append(Segment(net, channel, zone, min(xs), max(xs), sorted(xs)))
        if net in port_side:
            edge = -pitch_x if port_side[net] == "left" else cols * pitch_x
            for part in parts:
                part.x1, part.x2 = min(part.x1, edge), max(part.x2, edge)
        elif len(parts) > 1:
            candidates = sorted(range(-1, cols), key=lambda c: abs(
                (c + 0.5) * pitch_x - sum((p.x1 + p.x2) / 2 for p in parts) / len(parts)))
            jump_x = [(c + 0.5) * pitch_x for c in candidates]
            for part in parts:
                part.jumps = jump_x
        segments += parts

    # jumpers between zones, one column gap each where they would overlap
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

    # tracks: the tie net first, then greedy interval packing per zone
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
    most = max(counts[(k, "lower")] + counts[(k, "upper")] for k in range(rows + 1))

    span = extent.y2 - extent.y1
    pitch_y = snap_up(span + 2 * margin + most * track_pitch)
    layout.pitch = (pitch_x, pitch_y)

    def origin(col, row):
        return (snap(centre_x(col) - unit.w / 2), snap(row * pitch_y - unit.l / 2))

    def track_y(channel, zone, index):
        if zone == "lower":
            base = (channel - 1) * pitch_y + unit.l / 2 - extent.y1 + margin + track_pitch / 2
            return snap(base + index * track_pitch)
        base = channel * pitch_y - unit.l / 2 + extent.y1 - margin - track_pitch / 2
        return snap(base - index * track_pitch)

    counters = {}
    for row in range(rows):
        for col in range(cols):
            token = placement.grid[row][col]
            group = "DUM" if token == "dummy" else token
            counters[group] = counters.get(group, 0) + 1
            x, y = origin(col, row)
            box = rect(x + extent.x1, y + extent.y1, x + extent.x2, y + extent.y2)
            layout.instances.append(Instance(
                f"X{group}_{counters[group]}", token, col, row, x, y, (x, y), box))

    half = TRACK_WIDTH / 2

    def drop(x, y_from, y_to):
        low, high = min(y_from, y_to), max(y_from, y_to)
        layout.shapes.append(Shape("metal1", rect(x - half, low - half, x + half, high + half)))
        layout.shapes.append(Shape("via1", rect(x - via_half, y_to - via_half,
                                                 x + via_half, y_to + via_half)))

    def terminal_y(row, side):
        offset = unit.terminal_offset
        return row * pitch_y + (unit.l / 2 + offset if side == "top" else -unit.l / 2 - offset)

    # ring, tie tracks and drops
    top_y = track_y(rows, "lower", counts[(rows, "lower")] - 1) + half + margin
    bottom_y = track_y(0, "upper", counts[(0, "upper")] - 1) - half - margin
    left = centre_x(0) + extent.x1 - unit.w / 2 - 1.0
    right = centre_x(cols - 1) + extent.x2 - unit.w / 2 + 1.0
    inner = rect(left, bottom_y, right, top_y)
    outer = rect(left - RING_WIDTH, bottom_y - RING_WIDTH, right + RING_WIDTH, top_y + RING_WIDTH)
    mid_left = (outer.x1 + inner.x1) / 2
    mid_right = (outer.x2 + inner.x2) / 2

    kind = spec.guard_ring.kind
    if kind != "none":
        draw_guard_ring(layout.shapes, inner, outer, kind)

    if tie:
        for channel in range(rows + 1):
            for zone in ("lower", "upper"):
                if (channel == 0 and zone == "lower") or (channel == rows and zone == "upper"):
                    continue
                y = track_y(channel, zone, 0)
                layout.shapes.append(Shape("metal2", rect(
                    mid_left - half, y - half, mid_right + half, y + half)))
                for x in (mid_left, mid_right):
                    layout.shapes.append(Shape("via1", rect(
                        x - via_half, y - via_half, x + via_half, y + via_half)))
        for (col, row, side), net in terminals.items():
            if net == tie:
                zone = zone_of(side)
                drop(centre_x(col), terminal_y(row, side), track_y(channel_of(row, side), zone, 0))

    # signal segments
    seg_y = {}
    for seg in segments:
        y = track_y(seg.channel, seg.zone, seg.track)
        seg_y[id(seg)] = y
        layout.shapes.append(Shape("metal2", rect(seg.x1 - half, y - half, seg.x2 + half, y + half)))
    for (col, row, side), net in terminals.items():
        if net == tie:
            continue
        channel, zone = channel_of(row, side), zone_of(side)
        seg = next(s for s in segments if s.net == net and s.channel == channel and s.zone == zone)
        drop(centre_x(col), terminal_y(row, side), seg_y[id(seg)])

    for net, x, parts in jumpers:
        ys = [seg_y[id(p)] for p in parts]
        layout.shapes.append(Shape("metal3", rect(x - half, min(ys) - half, x + half, max(ys) + half)))
        for y in ys:
            layout.shapes.append(Shape("via2", rect(x - via_half, y - via_half,
                                                     x + via_half, y + via_half)))

    # port straps outside the ring
    strap_x = strap_positions(spec.ports, outer)
    for net, x in strap_x.items():
        if net == ring_net:
            if kind == "none":
                raise ValueError(f"guard_ring: the tie net {net} reaches its strap only through the ring")
            join_ring_to_strap(layout, x, inner, outer)
            continue
        parts = [s for s in segments if s.net == net]
        if not parts:
            raise ValueError(f"ports: {net} reaches no unit")
        for part in parts:
            y = seg_y[id(part)]
            x1, x2 = min(part.x1, x), max(part.x2, x)
            layout.shapes.append(Shape("metal2", rect(x1 - half, y - half, x2 + half, y + half)))
            layout.shapes.append(Shape("via2", rect(x - via_half, y - via_half,
                                                     x + via_half, y + via_half)))
    draw_port_straps(layout, strap_x)

    number_labels(layout.labels, spec.ports)
    return layout
