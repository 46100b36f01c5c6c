import argparse
import datetime
import shlex
import sys
from pathlib import Path

from sasprim import matching, ngspice

TEMPLATE = Path(__file__).resolve().parents[2] / "benches" / "templates" / "core_mirror_mc.sp"
UNITS = 2

OPERATING_POINT = ("id", "vsg", "vth", "vov", "vdsat", "gm_id")
MONTE_CARLO = ("samples", "seed", "mean_i6_i5", "mean_i7_i5", "sigma_i6_i5", "sigma_i7_i5")


def render(w, l, ng, samples, seed, vdd=3.3, vsd=1.0, temp=27, current_ua=1.0):
    matching.check_unit(w, l)
    if samples < 2:
        raise ValueError("at least two samples are needed for a sigma")
    template = ngspice.template(TEMPLATE)
    return template.render(
        w=w, l=l, ng=ng, samples=samples, seed=seed, vdd=vdd, vsd=vsd, temp=temp, current_ua=current_ua
    )


def run(run_dir, w, l, ng, samples, seed, pdk_root=None):
    root = ngspice.pdk_root(pdk_root)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    deck = run_dir / "core_mirror_mc.sp"
    deck.write_text(render(w, l, ng, samples, seed))
    log = ngspice.run(deck, root)

    figures = ngspice.read_figures(log, OPERATING_POINT + MONTE_CARLO)
    if abs(figures["id"] - 1e-6) > 1e-9:
        raise RuntimeError(f"operating point not at 1 uA: id = {figures['id']}")
    if int(figures["samples"]) != samples:
        raise RuntimeError(f"ngspice ran {figures['samples']} samples, not {samples}")

    mismatch = matching.read_mismatch("sg13_hv_pmos", matching.models_folder(root))
    width = UNITS * w
    figures["hand_sigma_dvth"] = matching.sigma_delta_vth(mismatch, width, l)
    figures["hand_sigma_dbeta"] = matching.sigma_delta_beta(mismatch, width, l, UNITS)
    figures["hand_sigma"] = matching.sigma_current(mismatch, width, l, figures["gm_id"], UNITS)
    simulated = max(figures["sigma_i6_i5"], figures["sigma_i7_i5"])
    figures["hand_over_simulated"] = figures["hand_sigma"] / simulated
    figures["mirror_passes"] = matching.mirror_passes([figures["sigma_i6_i5"], figures["sigma_i7_i5"]])
    return mismatch, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sasprim.studies.mirror_study")
    parser.add_argument("--w", type=float, default=5.0, help="unit width in um")
    parser.add_argument("--l", type=float, default=10.0, help="unit length in um")
    parser.add_argument("--ng", type=int, default=1)
    parser.add_argument("--samples", type=int, default=300)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--run-dir", default="build/core_mirror_mc")
    arguments = parser.parse_args(argv)

    started = datetime.datetime.now().astimezone().isoformat(timespec="seconds")
    mismatch, figures = run(arguments.run_dir, arguments.w, arguments.l, arguments.ng, arguments.samples, arguments.seed)

    print(f"command = python -m sasprim.studies.mirror_study {shlex.join(argv if argv is not None else sys.argv[1:])}")
    print(f"date = {started}")
    print(f"unit = w {arguments.w} um, l {arguments.l} um, ng {arguments.ng}, {UNITS} units per device")
    print("\n".join(mismatch.lines() + ngspice.figure_lines(figures)))
    return 0 if figures["mirror_passes"] else 1


if __name__ == "__main__":
    sys.exit(main())
