import tomllib
from pathlib import Path

from sasprim import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def rows(bench):
    config = tomllib.loads((ROOT / "signoff" / "supply_monitor.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "supply_monitor.limits.toml").read_text())
    return {row["name"]: row for row in config["spec"] + limits["spec"]
            if row["figure"].startswith(f"{bench}.") and not row.get("stretch")}


def failed(bench, figures):
    """Names of the rows on this bench that single-run figures break; sample statistics are left to signoff."""
    broken = []
    for name, row in rows(bench).items():
        if "samples" in row:
            continue
        value = figures[row["figure"].split(".", 1)[1]]
        if value < row.get("min", value) or value > row.get("max", value):
            broken.append(name)
    return sorted(broken)


def staged(tmp_path, bench, stand_in, vdd=3.3, temp=27, kit=(), **params):
    """The bench as signoff runs it, with a stand-in from tests/cases in place of the cells and the kit's
    model libraries named in kit, as (file, section) pairs."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    header = [f"* {bench} on {stand_in}", f".temp {temp}", f".param vdd={vdd}"]
    models = ngspice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header += [f".lib {models / name} {section}" for name, section in kit]
    header += [f".param {name}={value}" for name, value in params.items()]
    header.append(f".include {CASES / stand_in}")
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(header + lines[1:]) + "\n")
    return ngspice.run(deck)
