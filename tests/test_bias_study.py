import math

import numpy
import pytest

from sasprim import bias_study
from sasprim.bias_study import HandError, body_curve, branch_current, gate_curve

BETA = 10e-6
THRESHOLD = 0.5
RESISTANCE = 200e3


def square_law(points=400):
    currents = numpy.geomspace(1e-9, 2e-6, points)
    return gate_curve(currents, THRESHOLD + numpy.sqrt(2 * currents / BETA))


def no_body():
    return body_curve([0.0, 1.0], [THRESHOLD, THRESHOLD])


# hand solution

def test_square_law_loop_by_hand():
    # N1 of 2 units and N2 of 8 close the loop at I = 1 / (4 R^2 beta)
    current = branch_current(square_law(), no_body(), RESISTANCE, 2, 8)
    assert current == pytest.approx(1 / (4 * RESISTANCE ** 2 * BETA), rel=2e-3)


def test_body_effect_lowers_the_current():
    lifted = body_curve([0.0, 0.5], [THRESHOLD, THRESHOLD + 0.15])
    plain = branch_current(square_law(), no_body(), RESISTANCE, 2, 8)
    assert branch_current(square_law(), lifted, RESISTANCE, 2, 8) < 0.9 * plain


def test_larger_resistor_lowers_the_current():
    small = branch_current(square_law(), no_body(), RESISTANCE, 2, 8)
    large = branch_current(square_law(), no_body(), 2 * RESISTANCE, 2, 8)
    assert large == pytest.approx(small / 4, rel=5e-3)


def test_equal_units_leave_no_loop():
    with pytest.raises(HandError, match="closes the loop"):
        branch_current(square_law(), no_body(), RESISTANCE, 2, 2)


def test_resistance_must_be_positive():
    with pytest.raises(HandError, match="positive"):
        branch_current(square_law(), no_body(), 0.0, 2, 8)


# tables

def test_falling_gate_table_fails():
    with pytest.raises(HandError, match="rise"):
        gate_curve([1e-8, 2e-8, 3e-8], [0.7, 0.6, 0.8])


def test_short_or_uneven_tables_fail():
    with pytest.raises(HandError):
        gate_curve([1e-8], [0.7])
    with pytest.raises(HandError):
        gate_curve([1e-8, 2e-8], [0.7])
    with pytest.raises(HandError):
        gate_curve([1e-8, 2e-8], [0.7, math.nan])
    with pytest.raises(HandError):
        body_curve([0.05, 0.1], [0.5, 0.51])


def test_current_outside_the_table_fails():
    vgs = gate_curve([1e-8, 1e-6], [0.6, 0.9])
    assert vgs(1e-7) == pytest.approx(0.75)
    with pytest.raises(HandError, match="outside"):
        vgs(2e-6)
    with pytest.raises(HandError, match="outside"):
        no_body()(-0.01)


# tolerance of the comparison

@pytest.mark.parametrize("ratio, status", [(1.049, 0), (1.051, 1), (0.951, 0), (0.949, 1)])
def test_tolerance_just_inside_and_past(monkeypatch, capsys, ratio, status):
    monkeypatch.setattr(bias_study, "run", lambda run_dir, corner: {"hand_over_simulated": ratio})
    monkeypatch.setattr(bias_study.ngspice, "version", lambda: "ngspice-test")
    assert bias_study.main(["--run-dir", "unused", "--tolerance", "0.05"]) == status


# the kit

def test_hand_current_agrees_with_ngspice_at_tt(tmp_path):
    figures = bias_study.run(tmp_path, "tt")
    assert figures["hand_over_simulated"] == pytest.approx(1.0, abs=0.05)
    assert figures["sim_branch_ua"] == pytest.approx(0.5, rel=0.1)
