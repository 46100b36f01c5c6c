from dataclasses import dataclass
from fractions import Fraction
from math import isqrt

DUMMY = "dummy"
MAX_MULTIPLIER = 8
MAX_UNITS = 10000

# widest core accepted before filler dummies are used instead
MAX_ASPECT = 3


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    grid: tuple
    groups: tuple
    ratio: tuple
    multiplier: int
    dummies: bool

    @property
    def rows(self):
        return len(self.grid)

    @property
    def cols(self):
        return len(self.grid[0]) if self.grid else 0

    def cells(self, group):
        if group != DUMMY and group not in self.groups:
            raise KeyError(f"unknown group {group!r}")
        return [
            (col, row)
            for row, tokens in enumerate(self.grid)
            for col, token in enumerate(tokens)
            if token == group
        ]

    def count(self, group):
        return len(self.cells(group))

    def centroid(self, group):
        cells = self.cells(group)
        if not cells:
            raise KeyError(f"group {group!r} has no units")
        col = Fraction(sum(c for c, _ in cells), len(cells))
        row = Fraction(sum(r for _, r in cells), len(cells))
        return col, row

    def centre(self):
        return Fraction(self.cols - 1, 2), Fraction(self.rows - 1, 2)

    def __str__(self):
        width = max(len(token) for tokens in self.grid for token in tokens)
        return "\n".join(
            " ".join(token.ljust(width) for token in tokens).rstrip()
            for tokens in reversed(self.grid)
        )


def _check_inputs(ratio, groups):
    ratio = tuple(ratio)
    groups = tuple(groups)
    if not ratio:
        raise PatternError("ratio is empty")
    for entry in ratio:
        if isinstance(entry, bool) or not isinstance(entry, int) or entry < 1:
            raise PatternError(f"ratio entries must be positive integers, got {entry!r}")
    if len(groups) != len(ratio):
        raise PatternError(f"{len(groups)} groups for {len(ratio)} ratio entries")
    for name in groups:
        if not isinstance(name, str) or not name or name == DUMMY:
            raise PatternError(f"bad group name {name!r}")
    if len(set(groups)) != len(groups):
        raise PatternError(f"group names repeat: {list(groups)}")
    return ratio, groups


def _interleave(counts):
    # spread groups evenly along a sequence, largest deficit first
    total = sum(counts)
    placed = [0] * len(counts)
    sequence = []
    for step in range(1, total + 1):
        best = None
        for index, count in enumerate(counts):
            if placed[index] == count:
                continue
            deficit = count * step - placed[index] * total
            if best is None or deficit > best[0]:
                best = (deficit, index)
        placed[best[1]] += 1
        sequence.append(best[1])
    return sequence


def _ring(core):
    cols = len(core[0]) + 2
    edge = (DUMMY,) * cols
    return (edge,) + tuple((DUMMY,) + row + (DUMMY,) for row in core) + (edge,)


def _search(ratio, groups, dummies, build, **options):
    ratio, groups = _check_inputs(ratio, groups)
    for multiplier in range(1, MAX_MULTIPLIER + 1):
        counts = [entry * multiplier for entry in ratio]
        if sum(counts) > MAX_UNITS:
            break
        core = build(counts, groups, **options)
        if core is None:
            continue
        grid = _ring(core) if dummies else core
        placement = Placement(grid, groups, ratio, multiplier, bool(dummies))
        centre = placement.centre()
        if all(placement.centroid(name) == centre for name in groups):
            return placement
    raise PatternError(
        f"{build.__name__.strip('_')} cannot centre ratio {list(ratio)}"
        + "".join(f" in {value} core rows" for value in options.values() if value is not None)
        + f" with a multiplier up to {MAX_MULTIPLIER}"
    )


def _odd_group(counts):
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        return None, False
    return (odd[0] if odd else None), True


def _interdigitated(counts, groups):
    odd, ok = _odd_group(counts)
    if not ok:
        return None
    half = [groups[index] for index in _interleave([count // 2 for count in counts])]
    middle = [groups[odd]] if odd is not None else []
    return (tuple(half + middle + half[::-1]),)


def _core_shape(total, needs_centre, rows=None):
    if rows is not None:
        return _forced_shape(total, needs_centre, rows)
    best = None
    for rows in range(1, isqrt(total) + 2):
        cols = max(rows, -(-total // rows))
        if needs_centre:
            if rows % 2 == 0:
                continue
            cols += 1 - cols % 2
        if cols > MAX_ASPECT * rows:
            continue
        key = (rows * cols - total, cols - rows)
        if best is None or key < best[0]:
            best = (key, rows, cols)
    return best[1], best[2]


def _forced_shape(total, needs_centre, rows):
    # a core of the rows asked for, whatever its aspect
    if needs_centre and rows % 2 == 0:
        return None
    cols = -(-total // rows)
    if needs_centre:
        cols += 1 - cols % 2
    if rows * cols - total >= cols:
        return None
    return rows, cols


def _common_centroid(counts, groups, rows=None):
    odd, ok = _odd_group(counts)
    if not ok:
        return None
    total = sum(counts)
    shape = _core_shape(total, odd is not None, rows)
    if shape is None:
        return None
    rows, cols = shape
    size = rows * cols
    filler = size - total

    # first half of the cells in snake order, the rest mirrors it
    half = [divmod(index, cols)[::-1] for index in range(size // 2)]
    half.sort(key=lambda cell: (cell[1], -cell[0] if cell[1] % 2 else cell[0]))

    tokens = [DUMMY] * (filler // 2)
    tokens += [groups[index] for index in _interleave([count // 2 for count in counts])]

    core = [[None] * cols for _ in range(rows)]
    for (col, row), token in zip(half, tokens):
        core[row][col] = token
        core[rows - 1 - row][cols - 1 - col] = token
    if size % 2:
        core[rows // 2][cols // 2] = groups[odd] if odd is not None else DUMMY
    return tuple(tuple(row) for row in core)


def _cross_quad(counts, groups):
    if len(counts) != 2 or counts != [2, 2]:
        return None
    first, second = groups
    return ((first, second), (second, first))


def row(ratio, groups, dummies=False):
    # groups left to right in spec order, for devices that nothing is matched to
    ratio, groups = _check_inputs(ratio, groups)
    if dummies:
        raise PatternError("a row places no dummies, so it needs dummies off")
    tokens = tuple(name for name, count in zip(groups, ratio) for _ in range(count))
    if len(tokens) > MAX_UNITS:
        raise PatternError(f"a row of {len(tokens)} units exceeds {MAX_UNITS}")
    return Placement((tokens,), groups, ratio, 1, False)


def interdigitated(ratio, groups, dummies=True):
    return _search(ratio, groups, dummies, _interdigitated)


def common_centroid(ratio, groups, dummies=True, rows=None):
    if rows is not None and (isinstance(rows, bool) or not isinstance(rows, int) or rows < 1):
        raise PatternError(f"core rows must be a positive integer, got {rows!r}")
    return _search(ratio, groups, dummies, _common_centroid, rows=rows)


def cross_quad(ratio, groups, dummies=True):
    return _search(ratio, groups, dummies, _cross_quad)


PATTERNS = {
    "common_centroid": common_centroid,
    "interdigitated": interdigitated,
    "cross_quad": cross_quad,
    "row": row,
}
