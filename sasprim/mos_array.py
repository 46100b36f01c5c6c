from dataclasses import dataclass

from sasprim.devices import MAGIC_DEVICES, MosUnit, generator_rules
from sasprim.drawing import (RING_WIDTH, TRACK_WIDTH, GeneratedLayout, Shape, bounding_box, draw_guard_ring,
                             draw_port_straps, drop_to_track, horizontal_track, join_ring_to_strap, number_labels,
                             place_units, rect, snap, snap_up, sort_nets, square, strap_positions)
from sasprim.rules import rule


@dataclass
class MosArrayLayout(GeneratedLayout):
    pitch: tuple = (0.0, 0.0)


@dataclass
class MosGrid:
    """Unit pitches of a MOS array and its Metal2 tracks, keyed by (channel, "g" or "sd", net)."""
    unit: MosUnit
    rows: int
    cols: int
    pitch_x: float
    pitch_y: float
    tracks: dict
    bottom: float
    top: float
    via_half: float
    column_ties: bool

    def origin(self, col, row):
        return (snap(col * self.pitch_x), snap(row * self.pitch_y))

    def ring_boxes(self):
        left, right = _ring_sides(self.unit, self.pitch_x, self.cols)
        inner = rect(left, self.bottom, right, self.top)
        outer = rect(left - RING_WIDTH, self.bottom - RING_WIDTH, right + RING_WIDTH, self.top + RING_WIDTH)
        return inner, outer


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


def _tie_halves():
    """Half widths of a tie's contact row and of its diffusion strip."""
    contact_half = snap_up(rule("Cnt_a") / 2 + rule("Cnt_c"))
    return contact_half, snap_up(contact_half + rule("Cnt_c"))


def _channel_nets(spec, placement):
    """Gate nets of the row below and source and drain nets of the row above, for every channel."""
    channels = []
    for k in range(placement.rows + 1):
        gates = []
        if k > 0:
            gates = sort_nets((spec.nets[token]["g"] for token in placement.grid[k - 1]), spec.ports)
        sides = []
        if k < placement.rows:
            for token in placement.grid[k]:
                sides += [spec.nets[token]["s"], spec.nets[token]["d"]]
        channels.append((gates, sort_nets(sides, spec.ports)))
    return channels


def _stack_tracks(channels, unit, pitch_y, margin, track_pitch):
    """Track heights in every channel, gates first and then sources and drains."""
    tracks = {}
    for k, (gates, sides) in enumerate(channels):
        base = (k - 1) * pitch_y + unit.gate_strip_top + margin + track_pitch / 2
        for j, net in enumerate(gates + sides):
            kind = "g" if j < len(gates) else "sd"
            tracks[(k, kind, net)] = snap(base + j * track_pitch)
    return tracks


def _lay_out_grid(spec, unit, placement):
    rows, cols = placement.rows, placement.cols
    via = rule("Vn_a")
    if TRACK_WIDTH < via + 2 * rule("Vn_c1"):
        raise ValueError("track width leaves no via enclosure")
    track_pitch = snap_up(TRACK_WIDTH + max(rule("M1_b"), rule("Mn_b")) + 0.1)
    via_half = snap_up(via / 2 + 0.005)
    margin = snap_up(2 * rule("M1_b"))

    channels = _channel_nets(spec, placement)
    most = max(len(gates) + len(sides) for gates, sides in channels)
    pitch_y = snap_up(unit.gate_strip_top - unit.column_bottom + 2 * margin + most * track_pitch)
    tracks = _stack_tracks(channels, unit, pitch_y, margin, track_pitch)
    all_y = sorted(tracks.values())
    bottom = all_y[0] - TRACK_WIDTH / 2 - margin
    top = all_y[-1] + TRACK_WIDTH / 2 + margin

    ring_kind = spec.guard_ring.kind
    pitch_x = snap_up(unit.well.x2 - unit.well.x1)
    column_ties = ring_kind == "ntap" and cols > 1

    # an nmos array too wide and tall for its ring to tie every diffusion within the LU.b
    # distance gets ptap strips between columns, on a pitch widened to hold them
    if ring_kind == "ptap" and cols > 1:
        if _farthest_from_ring(unit, pitch_x, pitch_y, rows, cols, bottom, top) > rule("LU_b"):
            column_ties = True
            clearance = max(rule("pSD_c") + rule("pSD_d"), rule("M1_b"), rule("Act_b"))
            edge = max(unit.diffusion.x2, unit.source_x + TRACK_WIDTH / 2)
            pitch_x = max(pitch_x, snap_up(2 * (edge + clearance + _tie_halves()[1])))

    return MosGrid(unit, rows, cols, pitch_x, pitch_y, tracks, bottom, top, via_half, column_ties)


def _draw_unit_stubs(layout, spec, grid):
    unit = grid.unit
    for inst in layout.instances:
        nets = spec.nets[inst.group]
        x, y = inst.x, inst.y
        gate_y = grid.tracks[(inst.row + 1, "g", nets["g"])]
        drop_to_track(layout.shapes, x, y + unit.gate_contact_y, gate_y, grid.via_half)
        source_y = grid.tracks[(inst.row, "sd", nets["s"])]
        drain_y = grid.tracks[(inst.row, "sd", nets["d"])]
        # a narrow unit's column is shorter than a track is wide, so the stub stops at its top
        column_y = y + min(unit.column_bottom + TRACK_WIDTH / 2, unit.column_top - TRACK_WIDTH / 2)
        drop_to_track(layout.shapes, x - unit.source_x, column_y, source_y, grid.via_half)
        drop_to_track(layout.shapes, x + unit.source_x, column_y, drain_y, grid.via_half)


def _draw_column_ties(layout, grid, inner, kind, ring_net):
    """Ties between columns keep every diffusion within the latch-up distance of a tie."""
    diff_type, contact_type = ("hvnsd", "hvnsc") if kind == "ntap" else ("hvpsd", "hvpsc")
    contact_half, strip_half = _tie_halves()
    ring_tracks = [y for (k, track_kind, net), y in grid.tracks.items() if net == ring_net]
    for col in range(grid.cols - 1):
        x = (col + 0.5) * grid.pitch_x
        strip = rect(x - strip_half, inner.y1 + RING_WIDTH, x + strip_half, inner.y2 - RING_WIDTH)
        layout.shapes.append(Shape(diff_type, strip))
        layout.shapes.append(Shape("metal1", strip))
        layout.shapes.append(Shape(contact_type, rect(
            x - contact_half, strip.y1 + 0.1, x + contact_half, strip.y2 - 0.1)))
        for y in ring_tracks:
            if strip.y1 + 0.2 <= y <= strip.y2 - 0.2:
                layout.shapes.append(square("via1", x, y, grid.via_half))


def _draw_ring(layout, spec, grid, ring_net):
    kind = spec.guard_ring.kind
    inner, outer = grid.ring_boxes()
    if kind == "none":
        if spec.device.endswith("pmos"):
            layout.shapes.insert(0, Shape("nwell", rect(
                -grid.pitch_x / 2, grid.bottom, (grid.cols - 0.5) * grid.pitch_x, grid.top)))
        return

    draw_guard_ring(layout.shapes, inner, outer, kind)
    if kind == "ntap":
        edge = rule("NW_e") + 0.26
        layout.shapes.insert(0, Shape("nwell", rect(
            outer.x1 - edge, outer.y1 - edge, outer.x2 + edge, outer.y2 + edge)))
    if grid.column_ties:
        _draw_column_ties(layout, grid, inner, kind, ring_net)


def _draw_tracks(layout, grid, strap_x, ring_net):
    """Metal2 tracks, each ended on the ring with Via1 or on its port strap with Via2."""
    inner, outer = grid.ring_boxes()
    for (k, kind, net), y in sorted(grid.tracks.items(), key=lambda item: item[1]):
        if net == ring_net:
            x1, x2 = (outer.x1 + inner.x1) / 2, (outer.x2 + inner.x2) / 2
            for x in (x1, x2):
                layout.shapes.append(square("via1", x, y, grid.via_half))
        elif net in strap_x:
            x1 = min(strap_x[net], -grid.pitch_x / 2)
            x2 = max(strap_x[net], (grid.cols - 0.5) * grid.pitch_x)
            layout.shapes.append(square("via2", strap_x[net], y, grid.via_half))
        else:
            raise ValueError(f"nets: {net} has no strap and no ring")
        layout.shapes.append(horizontal_track("metal2", x1, x2, y))


def _bring_out_ports(layout, spec, grid, ring_net):
    inner, outer = grid.ring_boxes()
    ringed = spec.guard_ring.kind != "none"
    strap_x = strap_positions(spec.ports, outer)
    _draw_tracks(layout, grid, strap_x, ring_net if ringed else None)

    track_nets = {net for (k, kind, net) in grid.tracks}
    for net in strap_x:
        if net not in track_nets:
            raise ValueError(f"ports: {net} reaches no unit")
    if ringed:
        join_ring_to_strap(layout, strap_x[ring_net], inner, outer)
    draw_port_straps(layout, strap_x)


def plan_mos_array(spec):
    """Place the units of a MOS spec on its pattern grid and route them on Metal1 to Metal3."""
    if spec.device not in MAGIC_DEVICES:
        raise ValueError(f"device: no Magic array writer for {spec.device}")
    unit = MosUnit(spec.unit["w"], spec.unit["l"], generator_rules(spec.device))
    placement = spec.placement()
    grid = _lay_out_grid(spec, unit, placement)

    layout = MosArrayLayout(
        name=spec.name,
        magic_device=MAGIC_DEVICES[spec.device],
        unit_parameters={"w": spec.unit["w"], "l": spec.unit["l"], "nf": spec.unit["ng"]},
        unit_cell=f"{spec.name}_unit",
    )
    layout.pitch = (grid.pitch_x, grid.pitch_y)

    # the generator's cells are placed by their lower left corner, not by the unit origin
    layout.instances = place_units(placement, grid.origin, unit.cell_box(spec.device))
    for inst in layout.instances:
        inst.lower_left = (inst.box.x1, inst.box.y1)

    _draw_unit_stubs(layout, spec, grid)
    ring_net = spec.nets["dummy"]["b"] if "dummy" in spec.nets else spec.nets[spec.groups[0]]["b"]
    _draw_ring(layout, spec, grid, ring_net)
    _bring_out_ports(layout, spec, grid, ring_net)
    number_labels(layout.labels, spec.ports)
    layout.bbox = bounding_box(layout.shapes)
    return layout
