import sys
from pathlib import Path

from sasprim.devices import GeneratorError
from sasprim.render import unit_gds_path
from sasprim.rppd import write_unit
from sasprim.spec import SpecError, load_spec

PCELL_DEVICES = ("rppd",)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    for spec_path in argv:
        try:
            spec = load_spec(Path(spec_path))
            if spec.device not in PCELL_DEVICES:
                continue
            out = write_unit(spec.device, spec.unit["w"], spec.unit["l"], unit_gds_path(spec))
            print(f"wrote {out}")
        except (SpecError, GeneratorError) as error:
            print(f"{spec_path}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
