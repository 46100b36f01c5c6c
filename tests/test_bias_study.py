import math

import numpy
import pytest

from sasprim.studies import bias_study
from sasprim.studies.bias_study import HandError, body_curve, branch_current, gate_curve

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


# start-up study

START_LOG = "i_top               =  8.292680e-07\nv_on_v = 1.02326\non_ratio = 0.999733\ni_top_ua = 0.829268\n"


def test_start_figures_as_printed():
    assert bias_study.start_figures(START_LOG, 3.0) == {
        "v_on_v": 1.02326, "i_top_ua": 0.829268, "on_ratio": 0.999733}
    assert bias_study.start_figures(START_LOG.replace("1.02326", "3.0"), 3.0)["v_on_v"] == 3.0
    assert bias_study.start_figures(START_LOG.replace("1.02326", "1e-9"), 3.0)["v_on_v"] == 1e-9
    assert bias_study.start_figures(START_LOG.replace("0.999733", "0"), 3.0)["on_ratio"] == 0


@pytest.mark.parametrize("old, new, message", [
    ("v_on_v = 1.02326", "v_on_v = 3.001", "outside the ramp"),
    ("v_on_v = 1.02326", "v_on_v = 0", "outside the ramp"),
    ("i_top_ua = 0.829268", "i_top_ua = 0", "no current"),
    ("i_top_ua = 0.829268", "i_top_ua = -0.829268", "no current"),
    ("on_ratio = 0.999733", "on_ratio = -1e-6", "negative"),
    ("on_ratio = 0.999733\n", "", "printed no on_ratio"),
    ("v_on_v = 1.02326", "v_on_v = 1.02326\nv_on_v = 1.5", "v_on_v 2 times"),
    ("i_top_ua = 0.829268", "i_top_ua = 0.83uA", "0.83uA"),
    ("v_on_v = 1.02326", "v_on_v = nan", "nan"),
])
def test_start_figures_past_limits_or_garbled(old, new, message):
    with pytest.raises(bias_study.ngspice.BenchError, match=message):
        bias_study.start_figures(START_LOG.replace(old, new), 3.0)


def test_injector_defaults_to_its_spec():
    assert bias_study.injector() == (1.0, 1.0, 1)
    assert bias_study.injector(10.0, 2) == (1.0, 10.0, 2)
    assert bias_study.injector(0.45)[1] == 0.45


@pytest.mark.parametrize("length, units, message", [
    (0.449, 1, "below 0.45"),
    (10.001, 1, "above 10"),
    (1.0, 0, "one unit or more"),
])
def test_injector_outside_the_kit_or_without_units(length, units, message):
    with pytest.raises(HandError, match=message):
        bias_study.injector(length, units)


def test_bench_body_drops_title_and_end():
    body = bias_study.bench_body()
    lines = body.splitlines()
    assert lines[0].startswith("xdut ")
    assert ".endc" in lines and ".end" not in lines
    assert "bias generator start-up" not in body


@pytest.mark.parametrize("text", [
    "title\nxdut vdd 0 bias_generator\n",
    "title\nxdut vdd 0 bias_generator\n.end\n.end\n",
    "title\n.end\n",
    "title\nxdut vdd 0 bias_generator\n.end\nr1 a 0 1k\n",
])
def test_bench_without_one_closing_end_fails(tmp_path, text):
    bench = tmp_path / "bias_start.sp"
    bench.write_text(text)
    with pytest.raises(bias_study.ngspice.BenchError, match="closing .end"):
        bias_study.bench_body(bench)


def test_start_deck_replaces_the_injector():
    deck = bias_study.render_start("ss_cold", "100m", 10.0, 2, "cells")
    lines = deck.splitlines()
    assert lines[0] == "bias generator start-up at ss_cold on a 100m ramp, injector of 2 x w 1 um l 10 um"
    assert [line for line in lines if line.startswith("XSI_")] == [
        "XSI_1 PG SU VSS VSS sg13_hv_nmos w=1u l=10u ng=1",
        "XSI_2 PG SU VSS VSS sg13_hv_nmos w=1u l=10u ng=1",
    ]
    assert ".include cells/bias_generator.spice" in lines
    assert "bias_injector.spice" not in " ".join(line for line in lines if line.startswith(".include"))
    assert {".temp 0", ".param vdd=3.0", ".param ramp=100m", ".lib cornerMOShv.lib mos_ss"} <= set(lines)
    assert bias_study.bench_body() in deck
    assert lines[-1] == ".end"


@pytest.mark.parametrize("ramp", ["0", "-1m", "fast"])
def test_start_deck_needs_a_ramp(ramp):
    with pytest.raises(ValueError):
        bias_study.render_start("tt", ramp)


def test_start_run_at_tt(tmp_path):
    figures = bias_study.run_start(tmp_path, "tt", "1m")
    assert figures["injector_units"] == 1 and figures["injector_l_um"] == 1.0
    assert figures["v_on_v"] < 2.0
    assert figures["i_top_ua"] == pytest.approx(1.0, rel=0.1)
    assert figures["on_ratio"] > 0.9


def test_start_options_need_start(monkeypatch, capsys):
    monkeypatch.setattr(bias_study, "run", lambda run_dir, corner: pytest.fail("the hand study ran"))
    with pytest.raises(SystemExit) as exit_info:
        bias_study.main(["--run-dir", "unused", "--injector-length", "10"])
    assert exit_info.value.code == 2
    assert "need --start" in capsys.readouterr().err


def test_start_option_reaches_the_run(monkeypatch, capsys):
    calls = []

    def fake(run_dir, corner, ramp, length, units):
        calls.append((corner, ramp, length, units))
        return {"v_on_v": 1.5}

    monkeypatch.setattr(bias_study, "run_start", fake)
    monkeypatch.setattr(bias_study.ngspice, "version", lambda: "ngspice-test")
    assert bias_study.main(["--start", "--corner", "ss_cold", "--injector-length", "10", "--injector-units", "2"]) == 0
    assert calls == [("ss_cold", "1m", 10.0, 2)]
    assert "v_on_v = 1.5" in capsys.readouterr().out.splitlines()
