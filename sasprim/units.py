import sys
from pathlib import Path

from sasprim.devices import GeneratorError
from sasprim.npn_array import DEVICE as NPN
from sasprim.npn_array import unit_cell_name as npn_cell_name
from sasprim.render import unit_gds_path
from sasprim.rppd import write_pcell, write_unit
from sasprim.spec import SpecError, load_spec

PCELL_DEVICES = ("rppd", NPN)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    drawn = set()
    for spec_path in argv:
        try:
            spec = load_spec(Path(spec_path))
            if spec.device not in PCELL_DEVICES:
                continue

            # arrays of one unit size share the unit's GDS
            path = unit_gds_path(spec)
            if path in drawn:
                continue
            drawn.add(path)
            if spec.device == NPN:
                nx = spec.unit["Nx"]
                out = write_pcell(NPN, {"Nx": nx}, npn_cell_name(nx), path)
            else:
                out = write_unit(spec.device, spec.unit["w"], spec.unit["l"], path)
            print(f"wrote {out}")
        except (SpecError, GeneratorError) as error:
            print(f"{spec_path}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
