import math
from pathlib import Path

import pytest

from sasprim import matching
from sasprim.ngspice import check_log, read_figures
from sasprim.studies import pair_study

STANDIN = Path(__file__).resolve().parent / "cases" / "pair" / "standin.spice"


def standin(tmp_path, cell, subcircuit, samples):
    return pair_study.run(cell, tmp_path, samples, seed=1, netlist=STANDIN, subcircuit=subcircuit)[3]


def test_positive_offset_reads_positive(tmp_path):
    figures = standin(tmp_path, "opamp_pair", "pmos_plus_1mv", 4)
    assert figures["mean_vos"] == pytest.approx(1e-3, rel=1e-4)
    assert figures["sigma_vos"] < 1e-9


def test_negative_offset_of_nmos_reads_negative(tmp_path):
    figures = standin(tmp_path, "comparator_pair", "nmos_minus_2mv", 4)
    assert figures["mean_vos"] == pytest.approx(-2e-3, rel=1e-4)
    assert figures["sigma_vos"] < 1e-9


def test_known_sigma(tmp_path):
    # 300 samples give a standard error of about 4 % on the sigma
    figures = standin(tmp_path, "opamp_pair", "pmos_sigma_3mv", 300)
    assert figures["sigma_vos"] == pytest.approx(3e-3, rel=0.12)
    assert abs(figures["mean_vos"]) < 4 * 3e-3 / math.sqrt(300)


@pytest.mark.parametrize(
    "sigma, limit, passes",
    [
        (0.4999e-3, 0.5e-3, True),
        (0.5001e-3, 0.5e-3, False),
        (1.4999e-3, 1.5e-3, True),
        (1.5001e-3, 1.5e-3, False),
    ],
)
def test_limit(sigma, limit, passes):
    assert pair_study.pair_passes(sigma, limit) is passes


@pytest.mark.parametrize("sigma", [float("nan"), float("inf"), -1e-3, None, True])
def test_limit_bad_input(sigma):
    with pytest.raises(ValueError):
        pair_study.pair_passes(sigma, 0.5e-3)


def test_limits_of_the_cells():
    assert pair_study.BIAS["opamp_pair"].limit == 0.5e-3
    assert pair_study.BIAS["comparator_pair"].limit == 1.5e-3


def test_figures_missing_or_garbled():
    names = ("mean_vos", "sigma_vos")
    assert read_figures("mean_vos = 1e-4\nsigma_vos = 4.5e-4\n", names) == {"mean_vos": 1e-4, "sigma_vos": 4.5e-4}
    with pytest.raises(RuntimeError, match="no sigma_vos"):
        read_figures("mean_vos = 1e-4\n", names)
    with pytest.raises(RuntimeError):
        read_figures("mean_vos = 1e-4\nsigma_vos = 4.5e-4x\n", names)
    with pytest.raises(RuntimeError):
        read_figures("mean_vos = 1e-4\nsigma_vos = -nan\n", names)


def test_errors_in_log_fail():
    check_log("Note: Simulation executed from .control section\n", "out")
    with pytest.raises(RuntimeError, match="argument out of range"):
        check_log("mean_vos = 9.5\nError: argument out of range for divide\n", "out")
    with pytest.raises(RuntimeError):
        check_log("Warning from checkvalid: vector f0 is not available or has zero length.\n", "out")


def test_hand_offset(tmp_path):
    mismatch = matching.read_mismatch("sg13_hv_nmos")
    width, length, gm_id = 20.0, 3.5, 20.0
    dvth = math.sqrt(2) * mismatch.avt / math.sqrt(width * length)
    dbeta = matching.sigma_delta_beta(mismatch, width, length, 2)
    expected = math.sqrt(dvth**2 + (dbeta / gm_id) ** 2)
    assert matching.sigma_offset(mismatch, width, length, gm_id, 2) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ValueError):
        matching.sigma_offset(mismatch, width, length, 0.0, 2)


def test_exit_status(tmp_path, capsys):
    common = ["--netlist", str(STANDIN), "--samples", "20", "--run-dir", str(tmp_path)]
    assert pair_study.main(["opamp_pair", "--subcircuit", "pmos_plus_1mv"] + common) == 0
    assert pair_study.main(["opamp_pair", "--subcircuit", "pmos_sigma_3mv"] + common) == 1
    assert "pair_passes = False" in capsys.readouterr().out


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        pair_study.run("opamp_pair", tmp_path, 4, 1, netlist=tmp_path / "absent.spice")


def test_too_few_samples(tmp_path):
    with pytest.raises(ValueError):
        pair_study.run("opamp_pair", tmp_path, 1, 1)


def test_short_real_run(tmp_path):
    spec, bias, mismatch, figures = pair_study.run("opamp_pair", tmp_path, 30, seed=1)
    assert figures["id"] == pytest.approx(0.125e-6, rel=1e-3)
    assert figures["vtail"] > bias.vcm
    assert 0 < figures["vdsat"] < figures["vgs"]
    assert 0.5 < figures["hand_over_simulated"] < 2
    assert (tmp_path / "opamp_pair.spice").read_text() == (pair_study.ROOT / "cells" / "opamp_pair.spice").read_text()


def test_sizing_run_renders_its_own_unit(tmp_path):
    spec, bias, mismatch, figures = pair_study.run("opamp_pair", tmp_path, 4, seed=1, unit=(8.0, 10.0))
    assert spec.unit["w"] == 8.0
    netlist = (tmp_path / "opamp_pair_w8_l10.spice").read_text()
    assert netlist.count("w=8.0u l=10.0u") == 16
    assert figures["hand_sigma_dvth"] == pytest.approx(matching.sigma_delta_vth(mismatch, 16.0, 10.0))
    with pytest.raises(ValueError):
        pair_study.run("opamp_pair", tmp_path, 4, seed=1, netlist=STANDIN, unit=(8.0, 10.0))
