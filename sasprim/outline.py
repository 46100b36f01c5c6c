import dataclasses
import math

from sasprim.drawing import enclosing
from sasprim.patterns import PatternError


class OutlineError(ValueError):
    pass


def drawn_box(layout):
    """Bounding box of every shape, unit and generated body that a writer plans."""
    rects = [shape.rect for shape in layout.shapes]
    rects += [inst.box for inst in layout.instances if inst.box is not None]
    if getattr(layout, "bbox", None) is not None:
        rects.append(layout.bbox)
    if not rects:
        raise OutlineError(f"{layout.name}: the writer planned no shapes")
    return enclosing(rects)


def miss(box, aim):
    """How far a drawn box lies from the aim, as the log of their ratio."""
    (kind, value), = aim.items()
    width, height = box.x2 - box.x1, box.y2 - box.y1
    drawn = {"height": height, "width": width, "aspect": width / height}[kind]
    return abs(math.log(drawn / value))


def candidates(spec):
    """Specs for every core row count that keeps the pattern's centroids and its multiplier."""
    default = spec.placement()
    shapes = {}
    for rows in range(1, sum(spec.ratio) * default.multiplier + 1):
        try:
            placement = dataclasses.replace(spec, core_rows=rows).placement()
        except PatternError:
            continue
        if placement.multiplier == default.multiplier:
            shapes.setdefault(placement.grid, rows)
    return [dataclasses.replace(spec, core_rows=rows) for rows in shapes.values()]


def fit(spec, plan):
    """The spec with the core rows whose drawn outline comes nearest its aim, then the smallest area.

    A shape that the writer refuses is passed over, and the first refusal is raised when every shape is refused.
    """
    if spec.outline is None:
        return spec
    best = None
    refusals = []
    for candidate in candidates(spec):
        try:
            layout = plan(candidate)
        except ValueError as error:
            refusals.append(error)
            continue
        box = drawn_box(layout)
        area = (box.x2 - box.x1) * (box.y2 - box.y1)
        key = (round(miss(box, spec.outline), 9), round(area, 6), candidate.core_rows)
        if best is None or key < best[0]:
            best = (key, candidate)
    if best is None and refusals:
        raise refusals[0]
    if best is None:
        raise OutlineError(f"outline: no core shape of {spec.name} keeps its centroids")
    return best[1]
