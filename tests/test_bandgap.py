import math
import subprocess
import sys
from pathlib import Path

import pytest

from sasprim import bandgap
from sasprim.bandgap import Point
from sasprim.ngspice import BenchError, read_figures
from sasprim.physics import thermal_voltage
from sasprim.spec import SpecError

from bench_stage import failed, rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL_LOOP = CASES / "bandgap" / "ideal_loop_tt.log"
GENERATOR = CASES / "bandgap" / "ideal_loop.py"

# units of R2 over R1 and of Q2 over Q1 in specs/
K = 114 / 22
N = 24

# the rows of vref_temp, max in mV
MODEL_LIMIT = 20.0
DELTA_LIMIT = 2.0
PAST = 1e-3

TEMPS = range(0, 81, 10)
FIGURES = ("model_error_mv", "delta_error_mv")


def point_at(temp, model_mv=0.0, delta_mv=0.0):
    """A point whose recomputed VREFs lie model_mv and delta_mv above its simulated one."""
    vbe3 = 0.65 - 1.5e-3 * temp
    vbe2 = 0.62 - 1.6e-3 * temp
    vref = vbe3 + K * thermal_voltage(temp) * math.log(N) - model_mv * 1e-3
    vbe1 = vbe2 + (vref - vbe3 + delta_mv * 1e-3) / K
    return Point(temp, vbe1, vbe2, vbe3, vref)


def sweep(model_mv=None, delta_mv=None):
    """Every point of the bench, with the given differences at the temperatures named."""
    model_mv, delta_mv = model_mv or {}, delta_mv or {}
    return [point_at(temp, model_mv.get(temp, 0.0), delta_mv.get(temp, 0.0)) for temp in TEMPS]


def figures_of(points, k=K, n=N, thermal=thermal_voltage):
    return bandgap.figures(bandgap.differences(points, k, n, thermal))


def ideal_loop():
    return bandgap.read_points(IDEAL_LOOP.read_text(), str(IDEAL_LOOP))


def edited(old, new, tmp_path):
    text = IDEAL_LOOP.read_text()
    assert old in text
    path = tmp_path / "run.log"
    path.write_text(text.replace(old, new, 1))
    return path


def run(capsys, *argv):
    status = bandgap.main([str(word) for word in argv])
    out, err = capsys.readouterr()
    return status, out, err


# ratios from the specs

def test_ratios_come_from_the_specs():
    assert bandgap.core_ratios() == pytest.approx((K, N), rel=1e-12)


def test_spec_without_the_group_fails():
    with pytest.raises(SpecError, match="no group R2"):
        bandgap.unit_ratio(CASES / "good_bipolar.yaml", "R2", "R1")


def test_garbled_spec_fails():
    with pytest.raises(SpecError):
        bandgap.core_ratios(resistors=CASES / "bad_yaml.yaml")


# hand case

def test_hand_point():
    # VT at 27 C is 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.864926 mV
    # model: 0.630 + 5.181818 * 25.864926e-3 * ln 24 (3.178054) = 0.630 + 0.425946 = 1.055946 V, 14.0539 mV below 1.070
    # delta: 0.630 + 5.181818 * (0.700 - 0.615) = 0.630 + 0.440455 = 1.070455 V, 0.4545 mV above 1.070
    found = bandgap.difference(Point(27.0, 0.700, 0.615, 0.630, 1.070), K, N)
    assert found.model * 1e3 == pytest.approx(-14.0539, abs=1e-4)
    assert found.delta * 1e3 == pytest.approx(0.4545, abs=1e-4)


def test_point_in_e_notation_reads():
    text = "vref_point 4.00000e+01 6.45290e-01 5.57320e-01 5.84452e-01 1.04133e+00\n"
    point = bandgap.read_point(text.split(), "log:1")
    assert point == Point(40.0, 0.64529, 0.55732, 0.584452, 1.04133)


# the realistic data set

def test_ideal_loop_figures():
    assert [point.temp for point in ideal_loop()] == list(TEMPS)
    found = figures_of(ideal_loop())
    assert found["model_error_mv"] == pytest.approx(16.417, abs=1e-3)
    assert found["delta_error_mv"] < 0.01
    assert found["model_error_mv"] < MODEL_LIMIT and found["delta_error_mv"] < DELTA_LIMIT


def test_ideal_loop_log_is_current(tmp_path):
    out = tmp_path / "ideal_loop_tt.log"
    subprocess.run(
        [sys.executable, str(GENERATOR), "--out", str(out), "--run-dir", str(tmp_path / "run")], cwd=ROOT, check=True
    )
    points = [line for line in out.read_text().splitlines() if line.startswith("vref_point")]
    assert points == [line for line in IDEAL_LOOP.read_text().splitlines() if line.startswith("vref_point")]


def test_command_prints_both_figures_and_a_row_per_point(capsys):
    status, out, err = run(capsys, IDEAL_LOOP)
    assert status == 0 and err == ""
    assert read_figures(out, FIGURES) == pytest.approx({"model_error_mv": 16.417, "delta_error_mv": 0.00572727})
    lines = out.splitlines()
    assert sum(line.split()[0] in {str(temp) for temp in TEMPS} for line in lines) == len(TEMPS)
    assert sum("=" in line for line in lines) == 2


def test_command_reads_the_signoff_run_log(capsys, monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text(IDEAL_LOOP.read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status, out, _ = run(capsys)
    assert status == 0 and "model_error_mv = 16.417" in out


# faults in the recompute, each caught by its row on the realistic data

@pytest.mark.parametrize("k, n, factor, expected_model", [
    # K doubled or VT doubled adds K VT ln N (501.16 mV at 80 C) to -16.417 mV
    (2 * K, N, 1.0, 484.74),
    (K, N, 2.0, 484.74),
    # N doubled adds K VT ln 2 (109.30 mV at 80 C) to -16.417 mV
    (K, 2 * N, 1.0, 92.89),
])
def test_factor_of_two_breaks_the_model_row(k, n, factor, expected_model):
    found = figures_of(ideal_loop(), k, n, lambda temp: factor * thermal_voltage(temp))
    assert found["model_error_mv"] == pytest.approx(expected_model, abs=0.01)
    assert found["model_error_mv"] > 4 * MODEL_LIMIT


def test_factor_of_two_in_k_breaks_the_delta_row():
    # K doubled adds K (VBE1 - VBE2) = 5.181818 * (0.595058 - 0.495176) = 517.57 mV at 80 C
    found = figures_of(ideal_loop(), k=2 * K)
    assert found["delta_error_mv"] == pytest.approx(517.57, abs=0.01)
    assert found["delta_error_mv"] > 250 * DELTA_LIMIT


@pytest.mark.parametrize("k, n, factor", [(K, 2 * N, 1.0), (K, N, 2.0)])
def test_delta_recompute_uses_neither_n_nor_vt(k, n, factor):
    # so a wrong N or VT is caught by the model row alone
    found = figures_of(ideal_loop(), k, n, lambda temp: factor * thermal_voltage(temp))
    assert found["delta_error_mv"] == pytest.approx(figures_of(ideal_loop())["delta_error_mv"], abs=1e-9)


# the largest size, whichever sign and point

@pytest.mark.parametrize("first, last, expected", [
    (3.0, 4.0, 4.0),
    (4.0, 3.0, 4.0),
    (3.0, -5.0, 5.0),
    (-5.0, 3.0, 5.0),
    (-3.0, -4.0, 4.0),
])
def test_largest_difference_is_picked(first, last, expected):
    found = figures_of(sweep({0: first, 80: last}, {0: first / 10, 80: last / 10}))
    assert found["model_error_mv"] == pytest.approx(expected, abs=1e-9)
    assert found["delta_error_mv"] == pytest.approx(expected / 10, abs=1e-9)


def test_largest_of_nothing_fails():
    with pytest.raises(BenchError):
        bandgap.largest([])


# limits

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name, limit, temp", [("model_error_mv", MODEL_LIMIT, 40), ("delta_error_mv", DELTA_LIMIT, 70)])
def test_figure_just_past_and_just_inside_its_limit(name, limit, temp, sign):
    key = "model_mv" if name == "model_error_mv" else "delta_mv"
    past = figures_of(sweep(**{key: {temp: sign * (limit + PAST)}}))[name]
    inside = figures_of(sweep(**{key: {temp: sign * (limit - PAST)}}))[name]
    assert past == pytest.approx(limit + PAST, abs=1e-9) and past > limit
    assert inside == pytest.approx(limit - PAST, abs=1e-9) and inside < limit


@pytest.mark.xfail(
    "vref_model_error" not in rows("vref_temp") or "vref_delta_error" not in rows("vref_temp"),
    reason="rows vref_model_error and vref_delta_error are not in signoff/supply_monitor.toml yet",
    strict=True,
)
def test_rows_catch_a_figure_just_past_their_limits():
    table = rows("vref_temp")
    assert (table["vref_model_error"]["max"], table["vref_delta_error"]["max"]) == (MODEL_LIMIT, DELTA_LIMIT)
    good = {"drift_mv": 1.0, "vref_v": 1.045, "line_mv": 1.0, "model_error_mv": 16.4, "delta_error_mv": 0.01}
    assert failed("vref_temp", good) == []
    for name, row, limit in (("model_error_mv", "vref_model_error", MODEL_LIMIT),
                             ("delta_error_mv", "vref_delta_error", DELTA_LIMIT)):
        assert failed("vref_temp", dict(good, **{name: limit + PAST})) == [row]
        assert failed("vref_temp", dict(good, **{name: limit - PAST})) == []


# inputs that must fail

def test_missing_log_fails(capsys, tmp_path):
    status, out, err = run(capsys, tmp_path / "run.log")
    assert (status, out) == (1, "") and "cannot read the bench log" in err


@pytest.mark.parametrize("text", ["", " \n\n"])
def test_empty_log_fails(capsys, tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    status, out, err = run(capsys, tmp_path / "run.log")
    assert (status, out) == (1, "") and "is empty" in err


def test_no_log_named_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status, out, err = run(capsys)
    assert (status, out) == (1, "") and "SIGNOFF_DIR is not set" in err


def test_log_without_points_fails(capsys, tmp_path):
    text = "".join(line for line in IDEAL_LOOP.read_text().splitlines(True) if not line.startswith("vref_point"))
    (tmp_path / "run.log").write_text(text + "drift_mv = 0.38\n")
    status, out, err = run(capsys, tmp_path / "run.log")
    assert (status, out) == (1, "") and "no vref_point lines" in err


@pytest.mark.parametrize("old, new, message", [
    ("vref_point 40 0.648797 0.560817 0.587963 1.04386", "vref_point 40 0.648797 0.560817 0.587963", "4 values"),
    ("vref_point 40 0.648797 0.560817 0.587963 1.04386", "vref_point 40 0.648797 0.560817 0.587963 1.04386 1",
     "6 values"),
    ("vref_point 40 0.648797 0.560817", "vref_point 40 0.648797 failed", "vbe2 is 'failed'"),
    ("vref_point 40 0.648797 0.560817", "vref_point forty 0.648797 0.560817", "temp is 'forty'"),
    ("vref_point 40 0.648797 0.560817", "vref_point 40 0.648797 nan", "vbe2 is 'nan'"),
    ("vref_point 40 0.648797 0.560817", "vref_point 40 0.648797 560.817m", "vbe2 is '560.817m'"),
    ("vref_point 40 0.648797 0.560817", "vref_point 40 0.648797 1e999", "not finite"),
    ("vref_point 50 ", "vref_point 4.00000e+01 ", "40 C twice"),
    ("vref_point 0 0.701182 0.624954 0.648475 1.04348\n", "", "covers 10 to 80 C"),
    ("vref_point 80 0.595058 0.495176 0.525994 1.04357\n", "", "covers 0 to 70 C"),
    ("vref_point 40 0.648797 0.560817 0.587963 1.04386\n", "", "step of 20 C"),
    ("vref_point 40 0.648797", "vref_point 40 0", "vbe1 is 0 V"),
    ("vref_point 40 0.648797 0.560817", "vref_point 40 0.648797 -0.560817", "vbe2 is -0.560817 V"),
    ("0.560817 0.587963", "0.560817 0.000000", "vbe3 is 0 V"),
    ("0.587963 1.04386", "0.587963 -1.04386", "vref is -1.04386 V"),
])
def test_bad_log_fails(capsys, tmp_path, old, new, message):
    status, out, err = run(capsys, edited(old, new, tmp_path))
    assert (status, out) == (1, "")
    assert err.startswith("bandgap: ") and message in err
