from dataclasses import dataclass

from sasprim.devices import MAGIC_DEVICES, MosUnit, Rect, generator_rules
from sasprim.drawing import (RING_WIDTH, TRACK_WIDTH, GeneratedLayout, Instance, Shape, draw_guard_ring,
                             draw_port_straps, join_ring_to_strap, number_labels, rect, snap, snap_up, strap_positions)
from sasprim.rules import rule


@dataclass
class MosArrayLayout(GeneratedLayout):
    pitch: tuple = (0.0, 0.0)


def _unit_name(group, count):
    return f"X{group}_{count}"


def _ring_sides(unit, pitch_x, cols):
    margin = pitch_x / 2 - (unit.well.x2 - unit.diffusion.x2)
    return -margin - 1.0, (cols - 1) * pitch_x + margin + 1.0


def _farthest_from_ring(unit, pitch_x, pitch_y, rows, cols, bottom, top):
    """Largest distance from any diffusion to the ring's inner edge, for a ring without inner ties."""
    left, right = _ring_sides(unit, pitch_x, cols)
    centre_x, centre_y = (left + right) / 2, (bottom + top) / 2
    farthest = 0.0
    d = unit.diffusion
    for row in range(rows):
        for col in range(cols):
            x = min(max(centre_x, col * pitch_x + d.x1), col * pitch_x + d.x2)
            y = min(max(centre_y, row * pitch_y + d.y1), row * pitch_y + d.y2)
            farthest = max(farthest, min(x - left, right - x, y - bottom, top - y))
    return farthest


def plan_mos_array(spec):
    """Place the units of a MOS spec on its pattern grid and route them on Metal1 to Metal3."""
    if spec.device not in MAGIC_DEVICES:
        raise ValueError(f"device: no Magic array writer for {spec.device}")

    unit = MosUnit(spec.unit["w"], spec.unit["l"], generator_rules(spec.device))
    placement = spec.placement()
    rows, cols = placement.rows, placement.cols

    m1_space = rule("M1_b")
    mx_space = rule("Mn_b")
    via = rule("Vn_a")
    via_end = rule("Vn_c1")
    if TRACK_WIDTH < via + 2 * via_end:
        raise ValueError("track width leaves no via enclosure")
    track_pitch = snap_up(TRACK_WIDTH + max(m1_space, mx_space) + 0.1)
    via_half = snap_up(via / 2 + 0.005)
    margin = snap_up(2 * m1_space)

    def nets_of(token):
        return spec.nets["dummy" if token == "dummy" else token]

    order = {net: index for index, net in enumerate(spec.ports)}

    def ordered(nets):
        return sorted(set(nets), key=lambda net: (order.get(net, len(order)), net))

    channels = []
    for k in range(rows + 1):
        gates = ordered(nets_of(t)["g"] for t in placement.grid[k - 1]) if k > 0 else []
        sides = []
        if k < rows:
            for t in placement.grid[k]:
                sides += [nets_of(t)["s"], nets_of(t)["d"]]
        channels.append((gates, ordered(sides)))
    most = max(len(g) + len(s) for g, s in channels)

    well = unit.well
    corner = unit.cell_box(spec.device)
    span_y = unit.gate_strip_top - unit.column_bottom
    pitch_y = snap_up(span_y + 2 * margin + most * track_pitch)

    tracks = {}
    for k, (gates, sides) in enumerate(channels):
        base = (k - 1) * pitch_y + unit.gate_strip_top + margin + track_pitch / 2
        for j, net in enumerate(gates + sides):
            y = snap(base + j * track_pitch)
            kind = "g" if j < len(gates) else "sd"
            tracks[(k, kind, net)] = y
    all_y = sorted(tracks.values())
    bottom = all_y[0] - TRACK_WIDTH / 2 - margin
    top = all_y[-1] + TRACK_WIDTH / 2 + margin

    ring_kind = spec.guard_ring.kind
    contact_half = snap_up(rule("Cnt_a") / 2 + rule("Cnt_c"))
    strip_half = snap_up(contact_half + rule("Cnt_c"))
    pitch_x = snap_up(well.x2 - well.x1)
    column_ties = ring_kind == "ntap" and cols > 1

    # an nmos array too wide and tall for its ring to tie every diffusion within the LU.b
    # distance gets ptap strips between columns, on a pitch widened to hold them
    if ring_kind == "ptap" and cols > 1:
        if _farthest_from_ring(unit, pitch_x, pitch_y, rows, cols, bottom, top) > rule("LU_b"):
            column_ties = True
            clearance = max(rule("pSD_c") + rule("pSD_d"), rule("M1_b"), rule("Act_b"))
            edge = max(unit.diffusion.x2, unit.source_x + TRACK_WIDTH / 2)
            pitch_x = max(pitch_x, snap_up(2 * (edge + clearance + strip_half)))

    layout = MosArrayLayout(
        name=spec.name,
        magic_device=MAGIC_DEVICES[spec.device],
        unit_parameters={"w": spec.unit["w"], "l": spec.unit["l"], "nf": spec.unit["ng"]},
        unit_cell=f"{spec.name}_unit",
    )
    layout.pitch = (pitch_x, pitch_y)

    def origin(col, row):
        return (snap(col * pitch_x), snap(row * pitch_y))

    counts = {}
    for row in range(rows):
        for col in range(cols):
            token = placement.grid[row][col]
            counts[token] = counts.get(token, 0) + 1
            name = _unit_name("DUM" if token == "dummy" else token, counts[token])
            x, y = origin(col, row)
            box = rect(x + corner.x1, y + corner.y1, x + corner.x2, y + corner.y2)
            layout.instances.append(Instance(name, token, col, row, x, y, (box.x1, box.y1), box))

    def stub(x, y_from, y_to):
        low, high = min(y_from, y_to), max(y_from, y_to)
        half = TRACK_WIDTH / 2
        layout.shapes.append(Shape("metal1", rect(x - half, low - half, x + half, high + half)))
        layout.shapes.append(Shape("via1", rect(x - via_half, y_to - via_half,
                                                 x + via_half, y_to + via_half)))

    for inst in layout.instances:
        nets = nets_of(inst.group)
        x, y = inst.x, inst.y
        gate_y = tracks[(inst.row + 1, "g", nets["g"])]
        stub(x, y + unit.gate_contact_y, gate_y)
        source_y = tracks[(inst.row, "sd", nets["s"])]
        drain_y = tracks[(inst.row, "sd", nets["d"])]
        # a narrow unit's column is shorter than a track is wide, so the stub stops at its top
        column_y = y + min(unit.column_bottom + TRACK_WIDTH / 2, unit.column_top - TRACK_WIDTH / 2)
        stub(x - unit.source_x, column_y, source_y)
        stub(x + unit.source_x, column_y, drain_y)

    # guard ring
    left, right = _ring_sides(unit, pitch_x, cols)
    inner = rect(left, bottom, right, top)
    outer = rect(left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    ring_net = spec.nets["dummy"]["b"] if "dummy" in spec.nets else spec.nets[spec.groups[0]]["b"]
    if ring_kind != "none":
        draw_guard_ring(layout.shapes, inner, outer, ring_kind)
        if ring_kind == "ntap":
            edge = rule("NW_e") + 0.26
            layout.shapes.insert(0, Shape("nwell", rect(
                outer.x1 - edge, outer.y1 - edge, outer.x2 + edge, outer.y2 + edge)))

        # ties between columns keep every diffusion within the latch-up distance of a tie
        if column_ties:
            hv_diff, hv_contact = ("hvnsd", "hvnsc") if ring_kind == "ntap" else ("hvpsd", "hvpsc")
            ring_tracks = [y for (k, kind, net), y in tracks.items() if net == ring_net]
            for col in range(cols - 1):
                x = (col + 0.5) * pitch_x
                strip = rect(x - strip_half, inner.y1 + RING_WIDTH, x + strip_half,
                              inner.y2 - RING_WIDTH)
                layout.shapes.append(Shape(hv_diff, strip))
                layout.shapes.append(Shape("metal1", strip))
                layout.shapes.append(Shape(hv_contact, rect(
                    x - contact_half, strip.y1 + 0.1, x + contact_half, strip.y2 - 0.1)))
                for y in ring_tracks:
                    if not strip.y1 + 0.2 <= y <= strip.y2 - 0.2:
                        continue
                    layout.shapes.append(Shape("via1", rect(
                        x - via_half, y - via_half, x + via_half, y + via_half)))
    elif spec.device.endswith("pmos"):
        layout.shapes.insert(0, Shape("nwell", rect(
            -pitch_x / 2, bottom, (cols - 0.5) * pitch_x, top)))

    # horizontal tracks and side straps
    strap_x = strap_positions(spec.ports, outer)
    ringed = ring_kind != "none"

    half = TRACK_WIDTH / 2
    for (k, kind, net), y in sorted(tracks.items(), key=lambda item: item[1]):
        if net == ring_net and ringed:
            x1, x2 = (outer.x1 + inner.x1) / 2, (outer.x2 + inner.x2) / 2
            for x in (x1, x2):
                layout.shapes.append(Shape("via1", rect(
                    x - via_half, y - via_half, x + via_half, y + via_half)))
        elif net in strap_x:
            x1 = min(strap_x[net], -pitch_x / 2)
            x2 = max(strap_x[net], (cols - 0.5) * pitch_x)
            layout.shapes.append(Shape("via2", rect(
                strap_x[net] - via_half, y - via_half, strap_x[net] + via_half, y + via_half)))
        else:
            raise ValueError(f"nets: {net} has no strap and no ring")
        layout.shapes.append(Shape("metal2", rect(x1 - half, y - half, x2 + half, y + half)))

    track_nets = {net for (k, kind, net) in tracks}
    for net in strap_x:
        if net not in track_nets:
            raise ValueError(f"ports: {net} reaches no unit")
    if ringed:
        join_ring_to_strap(layout, strap_x[ring_net], inner, outer)
    draw_port_straps(layout, strap_x)

    number_labels(layout.labels, spec.ports)

    xs = [s.rect.x1 for s in layout.shapes] + [s.rect.x2 for s in layout.shapes]
    ys = [s.rect.y1 for s in layout.shapes] + [s.rect.y2 for s in layout.shapes]
    layout.bbox = Rect(min(xs), min(ys), max(xs), max(ys))
    return layout
