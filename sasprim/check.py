import argparse
import itertools
import math
import statistics
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from sasprim.patterns import DUMMY
from sasprim.rules import RulesError, rule
from sasprim.spec import SpecError, load_spec

CENTROID_LIMIT_NM = 5
NEIGHBOUR_TOLERANCE = 0.1
MOS = ("sg13_hv_pmos", "sg13_hv_nmos")
NPN = "npn13G2"
CAP = "cap_cmim"

# the collector and base contacts of an npn13G2 lie within this distance (um) of its emitter window
NPN_REACH = 1.0

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
PSD = (14, 0)
EMWIND = (33, 0)
MIM = (36, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
VMIM = (129, 0)

# each metal with the via above it, Metal1 to TopMetal2
METALS = ((8, 19), (10, 29), (30, 49), (50, 66), (67, 125), (126, 133), (134, None))
TEXT = 25

DIRECTIONS = {
    "N": (0, 1), "NE": (1, 1), "E": (1, 0), "SE": (1, -1),
    "S": (0, -1), "SW": (-1, -1), "W": (-1, 0), "NW": (-1, 1),
}


class CheckError(Exception):
    pass


@dataclass
class Unit:
    box: db.Box
    nets: dict
    group: str | None = None

    @property
    def doubled_centre(self):
        return self.box.left + self.box.right, self.box.bottom + self.box.top


@dataclass
class Report:
    cell: str
    device: str
    dbu: float
    units: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pitch: tuple | None = None
    centre: tuple | None = None
    counts: dict = field(default_factory=dict)
    offsets: dict = field(default_factory=dict)
    worst: tuple | None = None
    missing: list = field(default_factory=list)
    grid: tuple | None = None
    off_grid: list = field(default_factory=list)
    ring: list = field(default_factory=list)
    matched: tuple = ()
    tap_gap: float | None = None
    rules: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.failures

    def where(self, unit):
        centre = unit.box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f})"

    def lines(self):
        real = sum(unit.group not in (None, DUMMY) for unit in self.units)
        dummies = sum(unit.group == DUMMY for unit in self.units)
        out = [
            f"cell {self.cell}, device {self.device}",
            f"labels: {' '.join(self.labels) or 'none'}",
            f"units: {len(self.units)} ({real} real, {dummies} dummy)",
        ]
        out += [f"{rule}: {state}" for rule, state in self.rules.items()]
        if self.pitch:
            out.append(f"unit pitch: {self.pitch[0]:.3f} x {self.pitch[1]:.3f} um")
        if self.centre:
            out.append(f"array centre: ({self.centre[0]:.4f}, {self.centre[1]:.4f}) um")
        if self.offsets:
            out.append("group   units   dx nm   dy nm")
            for group, (dx, dy) in self.offsets.items():
                line = f"{group:<7} {self.counts[group]:>5} {dx:>7.1f} {dy:>7.1f}"
                out.append(line if group in self.matched else f"{line}   not matched")
        if self.worst:
            group, value = self.worst
            out.append(f"worst centroid: {group} at {value:.1f} nm (limit {CENTROID_LIMIT_NM} nm)")
        for unit, directions in self.missing:
            where = self.where(unit)
            out.append(f"missing neighbours of {unit.group} unit at {where}: {' '.join(directions)}")
        if not self.missing and self.pitch:
            out.append("neighbours: all present")
        if self.grid:
            (x, y), step = self.grid
            out.append(f"grid origin: ({x:.4f}, {y:.4f}) um, tolerance {step:.3f} um")
            if not self.off_grid:
                out.append(f"grid: every unit within {step:.3f} um of its position")
        out += self.ring
        out += [f"FAIL {failure}" for failure in self.failures]
        out.append(f"{'PASS' if self.ok else 'FAIL'} {self.cell}")
        return out


class _Nets:
    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        make = self.l2n.make_layer
        activ = make(layout.layer(*ACTIV), "activ")
        self.poly = make(layout.layer(*GATPOLY), "poly")
        self.diffusion = activ - self.poly
        self.l2n.register(self.diffusion, "diffusion")
        cont = make(layout.layer(*CONT), "cont")

        for layer in (self.diffusion, self.poly):
            self.l2n.connect(layer)
            self.l2n.connect(layer, cont)
        below = cont
        for metal, via in METALS:
            region = make(layout.layer(metal, 0), f"metal{metal}")
            text = self.l2n.make_text_layer(layout.layer(metal, TEXT), f"text{metal}")
            self.l2n.connect(region)
            self.l2n.connect(below, region)
            self.l2n.connect(region, text)
            if via is None:
                break
            below = make(layout.layer(via, 0), f"via{via}")
            self.l2n.connect(region, below)
        self.l2n.extract_netlist()

    def key(self, layer, polygon):
        # unlabelled nets are keyed by cluster, labelled ones by name
        piece = polygon.decompose_trapezoids()[0]
        points = list(piece.each_point())
        x = sum(point.x for point in points) / len(points)
        y = sum(point.y for point in points) / len(points)
        net = self.l2n.probe_net(layer, db.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return f"$none{x:.0f},{y:.0f}"
        return net.name or f"${net.cluster_id}"


def _labelled(net):
    return not net.startswith("$")


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def _mos_units(layout, cell, nets):
    activ = _region(layout, cell, ACTIV).merged()
    poly = _region(layout, cell, GATPOLY)
    units = []
    for active in activ.interacting(poly).each():
        own = db.Region(active)
        gates = own & poly
        units.append(Unit(gates.bbox(), {
            "g": {nets.key(nets.poly, gate) for gate in gates.each()},
            "sd": {nets.key(nets.diffusion, piece) for piece in (own - poly).each()},
        }))
    return units


def _rppd_units(layout, cell, nets):
    body = _region(layout, cell, POLYRES) & _region(layout, cell, EXTBLOCK)
    body = (body & _region(layout, cell, PSD) & _region(layout, cell, SALBLOCK)).merged()
    body -= _region(layout, cell, NSD)
    heads = _region(layout, cell, GATPOLY).merged()
    units = []
    for polygon in body.each():
        ends = heads.interacting(db.Region(polygon).sized(5))
        units.append(Unit(polygon.bbox(), {"ends": [nets.key(nets.poly, end) for end in ends.each()]}))
    return units


def _npn_units(layout, cell, nets):
    # the collector contact sits on its own Activ, the base contact on none
    windows = _region(layout, cell, EMWIND).merged()
    contacts = _region(layout, cell, CONT)
    activ = _region(layout, cell, ACTIV)
    cont = nets.l2n.layer_by_name("cont")
    reach = round(NPN_REACH / layout.dbu)
    units = []
    for window in windows.each():
        box = window.bbox()
        near = contacts.interacting(db.Region(box.enlarged(reach, reach)))
        units.append(Unit(box, {
            "c": {nets.key(cont, contact) for contact in near.interacting(activ).each()},
            "b": {nets.key(cont, contact) for contact in near.not_interacting(activ).each()},
        }))
    return units


def _cap_units(layout, cell, nets):
    # the top plate reaches TopMetal1 through the Vmim cuts under it, the bottom plate is the Metal5 under the MIM
    mims = _region(layout, cell, MIM).merged()
    cuts = _region(layout, cell, VMIM) & _region(layout, cell, TOPMETAL1)
    metal5 = _region(layout, cell, METAL5)
    top_layer = nets.l2n.layer_by_name(f"metal{TOPMETAL1[0]}")
    bottom_layer = nets.l2n.layer_by_name(f"metal{METAL5[0]}")
    units = []
    for mim in mims.each():
        own = db.Region(mim)
        units.append(Unit(mim.bbox(), {
            "p": {nets.key(top_layer, cut) for cut in cuts.interacting(own).each()},
            "m": {nets.key(bottom_layer, piece) for piece in (metal5 & own).each()},
        }))
    return units


def _tie_nets(spec):
    return set(spec.nets[DUMMY].values()) if DUMMY in spec.nets else set()


def _assign_mos(units, spec, report):
    terminals = ("g", "s", "d")
    distinct = [t for t in terminals if len({spec.nets[g][t] for g in spec.groups}) > 1]
    distinct = distinct or list(terminals)
    ties = _tie_nets(spec)

    for unit in units:
        gate, diffusion = unit.nets["g"], sorted(unit.nets["sd"])
        if len(gate) != 1 or len(diffusion) > 2:
            report.failures.append(f"unit at {report.where(unit)} has gate nets {sorted(gate)}"
                                   f" and diffusion nets {diffusion}")
            continue

        # source and drain are interchangeable in the layout
        (g,) = gate
        orders = [diffusion, diffusion[::-1]] if len(diffusion) == 2 else [diffusion * 2]
        found = {
            group for group in spec.groups for s, d in orders
            if all({"g": g, "s": s, "d": d}[t] == spec.nets[group][t] for t in distinct)
        }
        where = f"unit at {report.where(unit)}"
        nets = f"gate {g}, diffusion {' '.join(diffusion)}"
        if len(found) == 1:
            unit.group = found.pop()
        elif found:
            report.failures.append(f"{where} matches groups {' and '.join(sorted(found))} ({nets})")
        elif gate | set(diffusion) <= ties:
            unit.group = DUMMY
        else:
            report.failures.append(f"{where} is reached by no group or dummy tie ({nets})")


def _assign_by_terminals(units, spec, report, names):
    """Group units that each reach exactly one net on every terminal that names lists."""
    ties = _tie_nets(spec)
    for unit in units:
        found_nets = {terminal: sorted(unit.nets[terminal]) for terminal in names}
        where = f"unit at {report.where(unit)}"
        nets = ", ".join(f"{name} {' '.join(found_nets[terminal]) or 'none'}" for terminal, name in names.items())
        if any(len(values) != 1 for values in found_nets.values()):
            report.failures.append(f"{where} has {nets}")
            continue

        reached = {terminal: values[0] for terminal, values in found_nets.items()}
        found = {group for group in spec.groups
                 if all(spec.nets[group][terminal] == net for terminal, net in reached.items())}
        if len(found) == 1:
            unit.group = found.pop()
        elif found:
            report.failures.append(f"{where} matches groups {' and '.join(sorted(found))} ({nets})")
        elif set(reached.values()) <= ties:
            unit.group = DUMMY
        else:
            report.failures.append(f"{where} is reached by no group or dummy tie ({nets})")


def _assign_rppd(units, spec, report):
    sections = {tuple(sorted(nets.values())): group for group, nets in spec.nets.items()}
    ends = {}
    for index, unit in enumerate(units):
        if len(unit.nets["ends"]) != 2:
            report.failures.append(f"rppd body at {report.where(unit)} has {len(unit.nets['ends'])} heads")
            unit.nets["ends"] = []
        for net in unit.nets["ends"]:
            ends.setdefault(net, []).append(index)

    # walk each string through nets that join exactly two resistor heads
    seen = set()
    for start, unit in enumerate(units):
        if start in seen or not unit.nets["ends"]:
            continue
        seen.add(start)
        chain, bounds = [start], []
        for net in unit.nets["ends"]:
            current = start
            while not _labelled(net):
                others = [index for index in ends[net] if index != current]
                if len(ends[net]) != 2 or len(others) != 1 or others[0] in seen:
                    net = None
                    break
                current = others[0]
                seen.add(current)
                chain.append(current)
                first, second = units[current].nets["ends"]
                net = second if first == net else first
            bounds.append(net)

        bounds.sort(key=lambda net: (net is None, net or ""))
        group = sections.get(tuple(bounds)) if None not in bounds else None
        for index in chain:
            units[index].group = group
        if group is None:
            span = " to ".join(net or "an open end" for net in bounds)
            report.failures.append(
                f"{len(chain)} rppd units from {span} (first at {report.where(units[chain[0]])})"
                " are reached by no group, chain or dummy tie")


def _centroids(units, spec, report):
    box = db.Box()
    for unit in units:
        box += unit.box
    nm = Fraction(round(report.dbu * 1e6), 1000) / 2
    report.centre = (box.center().x * report.dbu, box.center().y * report.dbu)

    worst = None
    for group in spec.groups:
        members = [unit for unit in units if unit.group == group]
        report.counts[group] = len(members)
        if not members:
            continue
        dx = (Fraction(sum(u.doubled_centre[0] for u in members), len(members)) - box.left - box.right) * nm
        dy = (Fraction(sum(u.doubled_centre[1] for u in members), len(members)) - box.bottom - box.top) * nm
        report.offsets[group] = (float(dx), float(dy))
        if group not in spec.matched:
            continue
        size = max(abs(dx), abs(dy))
        if worst is None or size > worst[1]:
            worst = (group, size)
        if size > CENTROID_LIMIT_NM:
            report.failures.append(f"centroid of {group} is ({float(dx):.1f}, {float(dy):.1f}) nm"
                                   f" from the array centre, limit {CENTROID_LIMIT_NM} nm")
    if worst:
        report.worst = (worst[0], float(worst[1]))

    multipliers = {Fraction(report.counts[group], entry) for group, entry in zip(spec.groups, spec.ratio)}
    if len(multipliers) != 1 or multipliers.pop() not in range(1, len(units) + 1):
        counts = ", ".join(f"{group} {count}" for group, count in report.counts.items())
        report.failures.append(f"unit counts ({counts}) are not one whole multiple"
                               f" of ratio {list(spec.ratio)}")


def _lines(values, tolerance):
    lines = []
    for value in sorted(values):
        if not lines or value - lines[-1][-1] > tolerance:
            lines.append([])
        lines[-1].append(value)

    # the median keeps one stray unit from setting the place of its column, and a line of
    # fewer than half the units of the fullest is a moved unit's own
    most = max(len(line) for line in lines)
    return [statistics.median_low(line) for line in lines if 2 * len(line) >= most]


def _off(value, origin, pitch):
    return value - origin - round((value - origin) / pitch) * pitch


def _axis(values, tolerance, limit):
    """The pitch and origin of the grid along one axis, or None when the values form one line."""
    places = _lines(values, tolerance)
    pitches = [Fraction(b - a, j - i) for (i, a), (j, b) in itertools.combinations(enumerate(places), 2)]
    if not pitches:
        return None

    # a moved column would set the least step, so each pair of lines gives a pitch and the one
    # that holds the most units on the grid is taken (on a tie the nearest the median)
    middle = statistics.median_low(pitches)
    best = None
    for pitch in set(pitches):
        origin = places[0] + statistics.median_low(_off(value, places[0], pitch) for value in values)
        held = sum(abs(_off(value, origin, pitch)) <= limit for value in values)
        key = (-held, abs(pitch - middle), pitch)
        if best is None or key < best[0]:
            best = (key, pitch, origin)
    return best[1:]


def _unit_grid(units, report, step):
    """The origin and the pitch in x and y of the doubled unit centres, or None."""
    centres = [unit.doubled_centre for unit in units]
    limit = round(2 * step / report.dbu, 6)

    # centres within half a body width share a column or row, since units never overlap
    x = _axis([c[0] for c in centres], min(unit.box.width() for unit in units), limit)
    y = _axis([c[1] for c in centres], min(unit.box.height() for unit in units), limit)
    if x is None or y is None:
        report.failures.append("unit pitch cannot be found: the units form a single row or column")
        return None
    (pitch_x, x0), (pitch_y, y0) = x, y
    half_dbu = report.dbu / 2
    report.pitch = (float(pitch_x) * half_dbu, float(pitch_y) * half_dbu)
    report.grid = ((float(x0) * half_dbu, float(y0) * half_dbu), step)
    return (x0, y0), (pitch_x, pitch_y)


def _neighbours(units, report, pitch):
    centres = [unit.doubled_centre for unit in units]
    pitch_x, pitch_y = (float(value) for value in pitch)

    # a neighbour counts only within a tenth of the pitch of its position
    def present(x, y):
        return any(abs(x - cx) <= NEIGHBOUR_TOLERANCE * pitch_x
                   and abs(y - cy) <= NEIGHBOUR_TOLERANCE * pitch_y for cx, cy in centres)

    for unit, (x, y) in zip(units, centres):
        if unit.group in (None, DUMMY):
            continue
        missing = [name for name, (dx, dy) in DIRECTIONS.items()
                   if not present(x + dx * pitch_x, y + dy * pitch_y)]
        if missing:
            report.missing.append((unit, missing))
    if report.missing:
        report.failures.append(f"{len(report.missing)} real units lack neighbours")


def _grid(units, report, origin, pitch, step):
    limit = round(2 * step / report.dbu, 6)
    half_dbu = report.dbu / 2
    for unit in units:
        centre = unit.doubled_centre
        off = [_off(centre[axis], origin[axis], pitch[axis]) for axis in (0, 1)]
        worst = max(abs(value) for value in off)
        if worst > limit:
            place = tuple(float(centre[axis] - off[axis]) * half_dbu for axis in (0, 1))
            report.off_grid.append((unit, place, float(worst) * half_dbu))

    # the worst first, then from the bottom left
    report.off_grid.sort(key=lambda item: (-item[2], item[0].doubled_centre[1], item[0].doubled_centre[0]))
    for unit, (x, y), offset in report.off_grid:
        report.failures.append(f"grid: {unit.group or 'ungrouped'} unit at {report.where(unit)} is {offset:.3f} um"
                               f" off its grid position ({x:.3f}, {y:.3f})")


def _loop(region, points):
    loops = [polygon for polygon in region.each() if polygon.holes()]
    if not loops:
        return None, f"open, {region.count()} pieces and no loop"
    if len(loops) > 1:
        return None, f"{len(loops)} separate loops"
    if loops[0].holes() != 1:
        return None, f"{loops[0].holes()} holes instead of one"
    hole = db.Polygon(list(loops[0].each_point_hole(0)))
    outside = sum(not hole.inside(point) for point in points)
    if outside:
        return None, f"{outside} units outside the loop"
    return loops[0], "closed"


def _outermost(region):
    # a piece inside the hole of another loop is not the guard ring (the merged rings of npn units)
    holes = db.Region()
    for polygon in region.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region.not_inside(holes)


def _breaks(region, dbu):
    # close gaps up to 2 um between the pieces on the outline and keep what the closing added
    step = math.ceil(1 / dbu)
    box = region.bbox()
    frame = db.Region(box) - db.Region(box.enlarged(-2 * step, -2 * step))
    pieces = region.interacting(db.Region(box) - db.Region(box.enlarged(-1, -1)))
    gaps = (pieces.sized(step).sized(-step) - pieces) & frame
    return [f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"
            for box in (polygon.bbox() for polygon in gaps.merged().each())]


def _tap_gap(loop, contacts):
    # walk the centre line of the ring and measure cut to cut along it
    hull = loop.bbox()
    hole = db.Polygon(list(loop.each_point_hole(0)))
    inner = hole.bbox()
    width = min(inner.left - hull.left, hull.right - inner.right,
                inner.bottom - hull.bottom, hull.top - inner.top)
    points = list(hole.sized(width // 2).each_point_hull())
    edges = list(zip(points, points[1:] + points[:1]))

    stops = []
    for box in (polygon.bbox() for polygon in contacts.each()):
        x, y = box.center().x, box.center().y
        best, start = None, 0
        for a, b in edges:
            length = a.distance(b)
            t = ((x - a.x) * (b.x - a.x) + (y - a.y) * (b.y - a.y)) / length ** 2
            t = min(max(t, 0.0), 1.0)
            distance = math.hypot(a.x + t * (b.x - a.x) - x, a.y + t * (b.y - a.y) - y)
            half = (box.width() if a.y == b.y else box.height()) / 2
            if best is None or distance < best[0]:
                best = (distance, start + t * length, half, box.center())
            start += length
        stops.append(best[1:])

    if not stops:
        return math.inf, None
    stops.sort(key=lambda stop: stop[0])
    total = sum(a.distance(b) for a, b in edges)
    gaps = [following[0] - stop[0] - stop[1] - following[1] for stop, following in zip(stops, stops[1:])]
    gaps.append(stops[0][0] + total - stops[-1][0] - stops[-1][1] - stops[0][1])
    index = max(range(len(gaps)), key=gaps.__getitem__)
    return gaps[index], stops[index][2]


def _guard_ring(layout, cell, units, spec, report):
    kind, pitch = spec.guard_ring.kind, spec.guard_ring.pitch
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    bodies = db.Region()
    for unit in units:
        bodies.insert(unit.box)
    diffusion = (activ & psd) if kind == "ptap" else (activ - psd)
    diffusion = diffusion.merged().not_interacting(_region(layout, cell, GATPOLY)).not_interacting(bodies)
    diffusion = _outermost(diffusion)
    contacts = _region(layout, cell, CONT)
    taps = contacts.interacting(diffusion)
    metal = _outermost(_region(layout, cell, METAL1).merged().interacting(taps))
    points = [unit.box.center() for unit in units]

    loop = None
    for name, region in ((f"{kind} diffusion", diffusion), ("Metal1", metal)):
        found, state = _loop(region, points)
        report.ring.append(f"ring {name}: {state}")
        if found is None:
            breaks = _breaks(region, report.dbu) if region.count() else []
            report.ring += [f"ring {name} break at {where}" for where in breaks]
            report.failures.append(f"guard ring {name} is not one closed loop around the units ({state})")
        elif region is diffusion:
            loop = found

    if loop is None:
        report.ring.append("tap gap not measured: the ring diffusion is open")
        return
    # a cut without Metal1 over it is no tap
    taps = contacts.inside(db.Region(loop)).inside(metal)
    gap, after = _tap_gap(loop, taps)
    report.tap_gap = gap * report.dbu
    if after is None:
        report.failures.append("guard ring has no tap contacts")
        return
    report.ring.append(f"largest tap gap: {report.tap_gap:.3f} um after the tap at"
                       f" ({after.x * report.dbu:.3f}, {after.y * report.dbu:.3f}),"
                       f" {taps.count()} taps, pitch {pitch:.3f} um")
    if gap > pitch / report.dbu:
        report.failures.append(f"tap gap {report.tap_gap:.3f} um on the guard ring exceeds"
                               f" the pitch of {pitch:.3f} um")


def _grid_step():
    # the kit's manufacturing grid, from its rule deck
    try:
        return rule("grid")
    except RulesError as error:
        raise CheckError(f"grid rule: {error}") from None


def check_layout(layout, cell_name, spec):
    """Measure the layout invariants of one cell against its spec."""
    if spec.device not in MOS and spec.device not in ("rppd", NPN, CAP):
        raise CheckError(f"no unit rule for {spec.device}: the checker reads MOS, rppd, npn13G2 and cap_cmim arrays")
    if spec.device == NPN and spec.unit["Nx"] != 1:
        raise CheckError(f"no unit rule for npn13G2 with Nx = {spec.unit['Nx']}: one emitter is one unit")
    source = layout.cell(cell_name)
    if source is None:
        names = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise CheckError(f"cell {cell_name} not in the layout (cells: {names})")

    # flatten a copy so that every net is probed in the top cell
    work = layout.dup()
    cell = work.cell(cell_name)
    cell.flatten(-1, True)
    report = Report(cell=cell_name, device=spec.device, dbu=work.dbu)
    labels = set()
    for metal, _ in METALS:
        for shape in cell.shapes(work.layer(metal, TEXT)).each():
            if shape.is_text():
                labels.add(shape.text_string)
    report.labels = sorted(labels)

    nets = _Nets(work, cell)
    circuit = nets.l2n.netlist().circuit_by_name(cell_name)
    for net in circuit.each_net() if circuit else ():
        if "," in (net.name or ""):
            report.failures.append(f"labels {' and '.join(net.name.split(','))} are on one net")
    finders = {"rppd": _rppd_units, NPN: _npn_units, CAP: _cap_units}
    units = _mos_units(work, cell, nets) if spec.device in MOS else finders[spec.device](work, cell, nets)
    if not units:
        raise CheckError(f"no {spec.device} units found in cell {cell_name}")
    report.units = units
    if spec.device in MOS:
        _assign_mos(units, spec, report)
    elif spec.device == NPN:
        _assign_by_terminals(units, spec, report, {"c": "collector", "b": "base"})
    elif spec.device == CAP:
        _assign_by_terminals(units, spec, report, {"p": "top plate", "m": "bottom plate"})
    else:
        _assign_rppd(units, spec, report)

    # the spec decides which rules apply
    report.matched = spec.matched
    loose = [group for group in spec.groups if group not in spec.matched]
    if not spec.matched:
        report.rules["centroid"] = "not checked, no group is matched"
    elif loose:
        report.rules["centroid"] = (f"checked for {' '.join(spec.matched)},"
                                    f" not for {' '.join(loose)} (not matched)")
    else:
        report.rules["centroid"] = f"checked for {' '.join(spec.matched)}"
    report.rules["neighbours"] = "checked, dummies are on" if spec.dummies else "not checked, dummies are off"
    step = _grid_step() if spec.dummies else None
    report.rules["grid"] = "checked, dummies are on" if spec.dummies else "not checked, dummies are off"
    ring = spec.guard_ring.kind in ("ptap", "ntap")
    report.rules["guard ring"] = f"checked, {spec.guard_ring.kind}" if ring else "not checked, the spec has none"

    _centroids(units, spec, report)
    found = _unit_grid(units, report, step) if spec.dummies else None
    if found:
        _neighbours(units, report, found[1])
        _grid(units, report, *found, step)
    if ring:
        _guard_ring(work, cell, units, spec, report)
    return report


def check_files(cell_name, gds_path, spec_path):
    gds_path, spec_path = Path(gds_path), Path(spec_path)
    try:
        spec = load_spec(spec_path)
    except SpecError as error:
        raise CheckError(f"spec {spec_path}: {error}") from None
    if not gds_path.is_file():
        raise CheckError(f"GDS {gds_path} not found (run make first)")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise CheckError(f"GDS {gds_path} cannot be read: {error}") from None
    return check_layout(layout, cell_name, spec)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.check",
                                     description="Check the layout invariants of a built primitive.")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--spec", help="default specs/CELL.yaml")
    args = parser.parse_args(argv)
    gds = args.gds or f"build/gds/{args.cell}.gds"
    spec = args.spec or f"specs/{args.cell}.yaml"

    print(f"check {args.cell}: reading {gds} and {spec}")
    try:
        report = check_files(args.cell, gds, spec)
    except CheckError as error:
        print(f"FAIL {error}")
        return 2
    print("\n".join(report.lines()))
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())
