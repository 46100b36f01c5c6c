import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from sasprim.block import load_block
from sasprim.spec import SpecError

ROOT = Path(__file__).resolve().parent.parent


class FillError(ValueError):
    pass


@dataclass(frozen=True)
class Fill:
    cell: str
    width: float
    height: float
    children: dict

    @property
    def area(self):
        return self.width * self.height

    @property
    def filled(self):
        return sum(self.children.values())

    @property
    def ratio(self):
        return self.filled / self.area


def _boxes(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise FillError(f"{cell}: {path} cannot be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise FillError(f"{cell}: {path} holds no cell {cell}")
    boxes = {}
    for instance in top.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.dbbox())
    return top.dbbox(), boxes


def measure(block, gds_dir):
    """Outline of a built block and the outlines of its children, read from its GDS."""
    path = Path(gds_dir) / f"{block.name}.gds"
    if not path.is_file():
        raise FillError(f"{block.name}: {path} not found, build the block first")
    outline, found = _boxes(path, block.name)

    expected = {}
    for cell in block.instances.values():
        expected[cell] = expected.get(cell, 0) + 1
    children = {}
    placed = []
    for cell, count in sorted(expected.items()):
        boxes = found.get(cell, [])
        if len(boxes) != count:
            raise FillError(f"{block.name}: {len(boxes)} instances of {cell} in the GDS, the spec places {count}")
        for index, box in enumerate(boxes, start=1):
            children[f"{cell}_{index}" if count > 1 else cell] = box.width() * box.height()
            placed.append((cell, box))
    extra = sorted(set(found) - set(expected))
    if extra:
        raise FillError(f"{block.name}: the GDS places cells that the spec has not: {', '.join(extra)}")

    for index, (first, one) in enumerate(placed):
        for second, other in placed[index + 1:]:
            if one.overlaps(other):
                raise FillError(f"{block.name}: {first} and {second} overlap, so their areas would count twice")
    if outline.width() <= 0 or outline.height() <= 0:
        raise FillError(f"{block.name}: the outline is empty")
    return Fill(block.name, outline.width(), outline.height(), children)


def report(fill):
    lines = [f"block {fill.cell}: outline {fill.width:.2f} x {fill.height:.2f} um = {fill.area:.0f} um2"]
    lines += [f"  {name:18s} {area:9.0f} um2" for name, area in sorted(fill.children.items())]
    lines.append(f"children {fill.filled:.0f} um2, fill {100 * fill.ratio:.1f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.fill")
    parser.add_argument("blocks", nargs="+", help="block specs")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--min", type=float, default=None, help="least fill in percent")
    args = parser.parse_args(argv)

    status = 0
    for spec_path in args.blocks:
        try:
            fill = measure(load_block(Path(spec_path)), args.gds)
        except (SpecError, FillError) as error:
            print(f"FAIL {spec_path}: {error}")
            status = 1
            continue
        print(report(fill))
        if args.min is not None and 100 * fill.ratio < args.min:
            print(f"FAIL {fill.cell}: fill {100 * fill.ratio:.1f} % is below {args.min:g} %")
            status = 1
        else:
            print(f"PASS {fill.cell}")
    return status


if __name__ == "__main__":
    sys.exit(main())
