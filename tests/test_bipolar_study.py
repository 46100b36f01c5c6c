import math
import re
import shutil
from pathlib import Path

import pytest

from sasprim.studies import bipolar_study as study
from sasprim.matching import KitModelError, models_folder
from sasprim.physics import thermal_voltage

CASES = Path(__file__).parent / "cases" / "bipolar"
STANDIN_Q1Q2 = CASES / "standin_q1q2.spice"
STANDIN_Q3 = CASES / "standin_q3.spice"
STANDIN_RESISTORS = CASES / "standin_resistors.spice"
KIT_Q1Q2 = CASES / "kit_q1q2.spice"
KIT_Q3 = CASES / "kit_q3.spice"
RESISTORS = study.CELLS / "core_resistors.spice"

# the stand-ins' own values
IDEALITY = 1.2
SATURATION_A = 1e-16
SATURATION_B = 2e-16
Q2_UNITS = 8
Q3_UNITS = 3
R1 = 4 * 10e3
RATIO = 20 / 4
OFFSET_SIGMA = 3e-3


def standin_core(temp_c, m3=Q3_UNITS):
    thermal = IDEALITY * thermal_voltage(temp_c)
    i0 = thermal * math.log(Q2_UNITS) / R1
    vbe1 = thermal * math.log(i0 / SATURATION_A + 1)
    vbe2 = thermal * math.log(i0 / (Q2_UNITS * SATURATION_A) + 1)
    vbe3 = thermal * math.log(i0 / (m3 * SATURATION_B) + 1)
    return {"i0": i0, "vbe1": vbe1, "vbe2": vbe2, "vbe3": vbe3, "vref": vbe3 + RATIO * i0 * R1}


@pytest.fixture(scope="module")
def kit():
    return models_folder()


@pytest.fixture
def copied(kit, tmp_path):
    for name in (study.MODEL_FILE, study.MISMATCH_FILE):
        shutil.copyfile(kit / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text(errors="replace")
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


# kit files

def test_kit_values(kit):
    text = (kit / study.MISMATCH_FILE).read_text(errors="replace")
    block = re.search(r"^\.subckt npn13G2 .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    sigma = float(re.search(r"qarea='agauss\(1, ([0-9.]+),", block).group(1))
    model = (kit / study.MODEL_FILE).read_text(errors="replace")
    block = re.search(r"^\.subckt npn13G2 .*?^\.ends", model, re.MULTILINE | re.DOTALL).group(0)
    ideality = float(re.search(r"^\+ nf = ([0-9.]+)$", block, re.MULTILINE).group(1))

    draw = study.read_area_draw(kit)
    assert draw.sigma == sigma and draw.parameter == "qarea"
    assert study.read_ideality(kit) == ideality
    assert study.read_vbe_range(kit) == (0.65, 0.96)


def test_missing_kit(tmp_path):
    with pytest.raises(KitModelError, match="nokit"):
        study.read_area_draw(tmp_path / "nokit")
    with pytest.raises(KitModelError, match="nokit"):
        study.read_ideality(tmp_path / "nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitModelError, match="PDK_ROOT"):
        study.read_area_draw()


@pytest.mark.parametrize("old, new, message", [
    ("qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'", "qarea='agauss(1, 0.1, 3)'", "found 0 such draws"),
    ("qarea='agauss(1, 0.1,", "qarea='agauss(1, abc,", "not a number"),
    ("qarea='agauss(1, 0.1,", "qarea='agauss(1, 0.9,", "not a relative sigma"),
    ("m=1 area=qarea", "m=1", "no area parameter"),
    ("+mm_ok=1", "+mm_ok=0", "mm_ok"),
    (".subckt npn13G2 c b e bn", ".subckt npn13G2x c b e bn", "no subcircuit npn13G2"),
])
def test_garbled_mismatch_file(copied, old, new, message):
    edit(copied / study.MISMATCH_FILE, old, new)
    with pytest.raises(KitModelError, match=message):
        study.read_area_draw(copied)


@pytest.mark.parametrize("old, new, message", [
    ("+ nf = 1.018", "+ nf = 1.0x8", "not a number"),
    ("+ nf = 1.018", "+ nf = 1.018\n+ nf = 1.02", "found 2"),
    ("+ nf = 1.018", "+ nr_f = 1.018", "found 0"),
])
def test_garbled_model_file(copied, old, new, message):
    edit(copied / study.MODEL_FILE, old, new)
    with pytest.raises(KitModelError, match=message):
        study.read_ideality(copied)


def test_missing_vbe_range(copied):
    path = copied / study.MODEL_FILE
    path.write_text(re.sub(r"vbe :\(", "vbe (", path.read_text(errors="replace")))
    with pytest.raises(KitModelError, match="no stated vbe range"):
        study.read_vbe_range(copied)


def test_corners():
    corners = study.read_corners()
    assert corners == {"ss_cold": ("hbt_wcs", "res_wcs", 0.0), "ff_hot": ("hbt_bcs", "res_bcs", 80.0)}


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nhbt = "typ"\nres = "typ"\ntemp = 27\n', "no corner ss_cold"),
    ('[[corner]]\nname = "ss_cold"\nhbt = "wcs"\nres = "wcs"\n', "lacks hbt, res or temp"),
    ("[[corner]\n", "supply_monitor.limits.toml"),
])
def test_bad_corners(tmp_path, text, message):
    path = tmp_path / "supply_monitor.limits.toml"
    path.write_text(text)
    with pytest.raises(study.BenchError, match=message):
        study.read_corners(path, ("ss_cold",))


# cells

def test_read_cells():
    cell = study.read_cell(KIT_Q1Q2, "bipolar_q1q2")
    assert (cell.count("Q1"), cell.count("Q2"), cell.count("DUM")) == (1, 24, 24)
    assert study.read_cell(KIT_Q3, "bipolar_q3").count("Q3") == 9
    assert study.resistor_ratio(study.read_cell(RESISTORS, "core_resistors")) == 114 / 22
    assert study.q3_units(study.read_cell(KIT_Q3, "bipolar_q3"), 2) == [
        "XQ3_1 E3 E3 VSS VSS npn13G2 Nx=1",
        "XQ3_2 E3 E3 VSS VSS npn13G2 Nx=1",
    ]
    with pytest.raises(ValueError):
        study.q3_units(study.read_cell(KIT_Q3, "bipolar_q3"), 0)


@pytest.mark.parametrize("old, new, message", [
    ("XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1", "XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1 m=2", "has m="),
    ("XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1", "XQ2_3 E2 E2 VSS VSS npn13G2 Nx=2", "differs from XQ2_1"),
    ("XQ2_3 E2 E2 VSS VSS", "XQ2_3 E2 A VSS VSS", "not wired like XQ2_1"),
    ("XDUM_3 VSS VSS VSS VSS", "XDUM_3 VSS E2 VSS VSS", "terminal off VSS"),
    ("XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1", "Q2_3 E2 E2 VSS npn13G2", "not a unit instance"),
    ("XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1", "XQ2_3 Nx=1", "cannot read"),
    (".subckt bipolar_q1q2 A E2 VSS", ".subckt bipolar_q1q2 E2 A VSS", "the benches expect A E2 VSS"),
    (".subckt bipolar_q1q2 A E2 VSS", ".subckt bipolar_q12 A E2 VSS", "no subcircuit bipolar_q1q2"),
    (".ends bipolar_q1q2", "", "has no .ends"),
])
def test_garbled_cell(tmp_path, old, new, message):
    path = tmp_path / "bipolar_q1q2.spice"
    shutil.copyfile(KIT_Q1Q2, path)
    edit(path, old, new)
    with pytest.raises(study.BenchError, match=message):
        study.read_cell(path, "bipolar_q1q2")


def test_missing_cell(tmp_path):
    with pytest.raises(study.BenchError, match="cannot read cell"):
        study.read_cell(tmp_path / "bipolar_q3.spice", "bipolar_q3")


def test_resistors_without_r2(tmp_path):
    path = tmp_path / "core_resistors.spice"
    path.write_text(re.sub(r"^XR2_", "XR3_", STANDIN_RESISTORS.read_text(), flags=re.MULTILINE))
    with pytest.raises(study.BenchError, match="found 4 and 0"):
        study.resistor_ratio(study.read_cell(path, "core_resistors"))


# figures and statistics

def test_read_figures():
    log = "vbe1 = 6.6e-01\nvbe2 = 5.8e-01\n"
    assert study.read_figures(log, ("vbe1", "vbe2")) == {"vbe1": 0.66, "vbe2": 0.58}
    for bad in ("vbe1 = 6.6e-01\n", "vbe1 = 6.6e-01\nvbe2 = \n", "vbe1 = 6.6e-01\nvbe2 = nan\n",
                "vbe1 = 6.6e-01\nvbe2 = 5.8e-01V\n", "vbe1 = 6.6e-01\nvbe2 = 0.5\nvbe2 = 0.6\n"):
        with pytest.raises(study.BenchError, match="vbe2"):
            study.read_figures(bad, ("vbe1", "vbe2"))


NAMES = ("vbe1", "vbe2", "vbe3", "vref", "i0", "istart")
HEADER = " temp-sweep vbe1 vbe2 vbe3 vref i0 istart\n"


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" temp-sweep vbe1 vbe2 vbe3 vref i0\n", "expected a scale"),
    (HEADER, "has no rows"),
    (HEADER + " 0 0.7 0.6 0.6 1.0 1e-6\n", "6 values"),
    (HEADER + " 0 0.7 0.6 0.6 1.0 1e-6 abc\n", "'abc'"),
    (HEADER + " 0 0.7 0.6 0.6 inf 1e-6 0\n", "inf"),
])
def test_garbled_table(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(study.BenchError, match=message):
        study.read_table(path, NAMES)


def test_missing_table(tmp_path):
    with pytest.raises(study.BenchError, match="wrote no table"):
        study.read_table(tmp_path / "table.txt", NAMES)


def test_mean_sigma():
    assert study.mean_sigma([1.0, 3.0]) == (2.0, math.sqrt(2))
    assert study.mean_sigma([-2e-3, 0.0, 2e-3]) == pytest.approx((0.0, 2e-3), abs=1e-15)
    for bad in ([1.0], [], [1.0, math.nan], [1.0, "2"]):
        with pytest.raises(ValueError):
            study.mean_sigma(bad)


def test_hand_sigma():
    assert study.hand_sigma(0.1, 0.0265, 0.0265, 1, 24) == pytest.approx(0.00265 * math.sqrt(1 + 1 / 24), rel=1e-12)
    assert study.hand_sigma(0.1, 0.03, 0.02, 1, 4) == pytest.approx(0.1 * math.sqrt(0.03**2 + 0.02**2 / 4), rel=1e-12)
    assert study.slope(0.0265 * math.log(1.01), -0.0265 * math.log(1.01)) == pytest.approx(0.0265, rel=1e-12)
    with pytest.raises(ValueError):
        study.hand_sigma(0.1, 0.03, 0.03, 1, 0)


@pytest.mark.parametrize("simulated, agrees", [
    (1.0 + 3 / math.sqrt(2 * 99) - 1e-6, True),
    (1.0 + 3 / math.sqrt(2 * 99) + 1e-6, False),
    (1.0 - 3 / math.sqrt(2 * 99) + 1e-6, True),
    (1.0 - 3 / math.sqrt(2 * 99) - 1e-6, False),
    (2.0, False),
    (0.5, False),
])
def test_sigma_agrees(simulated, agrees):
    assert study.sigma_agrees(simulated, 1.0, 100) is agrees


def test_sigma_agrees_bad_input():
    for simulated, hand, samples in ((1.0, 0.0, 100), (0.0, 1.0, 100), (1.0, 1.0, 1), (math.nan, 1.0, 100)):
        with pytest.raises(ValueError):
            study.sigma_agrees(simulated, hand, samples)


TEMPS = [float(temp) for temp in range(0, 81, 5)]


def test_drift_picks_greatest_and_least():
    values = [1.0] * len(TEMPS)
    values[3], values[10] = 1.0004, 0.9997
    assert study.drift(TEMPS, values) == pytest.approx(0.7e-3, abs=1e-12)
    assert study.drift(TEMPS, values[::-1]) == pytest.approx(0.7e-3, abs=1e-12)
    with pytest.raises(study.BenchError):
        study.drift(TEMPS, values[:-1])


def test_least_drift():
    sweep = [{"m3": 8, "drift": 0.99e-3}, {"m3": 9, "drift": 0.38e-3}, {"m3": 10, "drift": 0.78e-3}]
    assert study.least_drift(sweep) == 9
    assert study.least_drift(sweep[::-1]) == 9
    assert study.least_drift(sweep[::2]) == 10
    assert study.least_drift(sweep[::-2]) == 10
    with pytest.raises(study.BenchError):
        study.least_drift([])


@pytest.mark.parametrize("temps, message", [
    ([0.0, 5.0, 10.01, 15.0] + TEMPS[4:], "step of 5.01"),
    (TEMPS[1:], "covers 5 to 80"),
    (TEMPS[:-1], "covers 0 to 75"),
    (TEMPS[::-1], "not ascending"),
    ([0.0], "fewer than two"),
])
def test_bad_sweep(temps, message):
    with pytest.raises(study.BenchError, match=message):
        study.check_sweep(temps, study.SWEEP[0], study.SWEEP[1], study.LARGEST_STEP)


def test_value_at():
    assert study.value_at([0.0, 27.0, 80.0], [1.0, 2.0, 3.0], 27.0) == 2.0
    with pytest.raises(study.BenchError, match="no point at 27"):
        study.value_at([0.0, 25.0, 80.0], [1.0, 2.0, 3.0], 27.0)


def loop_rows(**changes):
    rows = {"temp": [0.0, 80.0], "vbe1": [0.70, 0.60], "vbe2": [0.62, 0.50], "vbe3": [0.65, 0.53],
            "i0": [0.93e-6, 1.2e-6], "istart": [0.0, 0.0]}
    rows["vref"] = [vbe3 + 5.0 * (vbe1 - vbe2) for vbe1, vbe2, vbe3 in zip(rows["vbe1"], rows["vbe2"], rows["vbe3"])]
    for name, (index, value) in changes.items():
        rows[name][index] = value
    return rows


def test_check_loop():
    assert study.check_loop(loop_rows(), 5.0) == pytest.approx(0.0, abs=1e-12)
    vref = loop_rows()["vref"][1]
    assert study.check_loop(loop_rows(vref=(1, vref + 0.49e-3)), 5.0) == pytest.approx(0.49e-3, rel=1e-6)
    assert study.check_loop(loop_rows(vref=(1, vref - 0.49e-3)), 5.0) == pytest.approx(0.49e-3, rel=1e-6)
    assert study.check_loop(loop_rows(istart=(0, 0.9e-9 * 0.93e-6)), 5.0) >= 0


@pytest.mark.parametrize("ratio, changes, message", [
    (5.0, {"vref": (1, 1.03 + 0.51e-3)}, "mV off"),
    (5.0, {"vref": (0, 1.05 - 0.51e-3)}, "mV off"),
    (10.0, {}, "mV off"),
    (5.0, {"istart": (0, 1.1e-9 * 0.93e-6)}, "start-up current"),
    (5.0, {"i0": (1, -1.2e-6)}, "core current"),
])
def test_check_loop_fails(ratio, changes, message):
    with pytest.raises(study.BenchError, match=message):
        study.check_loop(loop_rows(**changes), ratio)


# benches on the stand-ins

def test_operating_point_on_standin(tmp_path):
    point = study.operating_point(tmp_path, STANDIN_Q1Q2)
    thermal = IDEALITY * thermal_voltage(27.0)
    assert point["vbe1"] == pytest.approx(thermal * math.log(1e-6 / SATURATION_A + 1), abs=2e-6)
    assert point["vbe2"] == pytest.approx(thermal * math.log(1e-6 / (Q2_UNITS * SATURATION_A) + 1), abs=2e-6)
    assert point["dvbe"] == pytest.approx(thermal * math.log(Q2_UNITS), abs=2e-6)
    assert point["slope_q1"] == pytest.approx(thermal, rel=1e-4)
    assert point["slope_q2"] == pytest.approx(thermal, rel=1e-4)


@pytest.mark.parametrize("case, sign", [("standin_offsets.spice", 1), ("standin_offsets_swapped.spice", -1)])
def test_monte_carlo_on_standin(tmp_path, case, sign):
    samples = 200
    vbe1, vbe2 = study.monte_carlo(tmp_path, CASES / case, samples, seed=3)
    mean, sigma = study.mean_sigma([first - second for first, second in zip(vbe1, vbe2)])
    assert mean == pytest.approx(sign * 0.1, abs=1e-3)
    assert study.sigma_agrees(sigma, OFFSET_SIGMA, samples)
    assert len(set(vbe1 if sign > 0 else vbe2)) == samples
    assert set(vbe2 if sign > 0 else vbe1) == {0.6}


def test_monte_carlo_sample_count(tmp_path, monkeypatch):
    text = (study.TEMPLATES / "bipolar_q1q2_mc.sp").read_text()
    templates = tmp_path / "templates"
    templates.mkdir()
    (templates / "bipolar_q1q2_mc.sp").write_text(text.replace("dowhile run < {{ samples }}", "dowhile run < 3"))
    monkeypatch.setattr(study, "TEMPLATES", templates)
    with pytest.raises(study.BenchError, match="ran 3 and 3 samples"):
        study.monte_carlo(tmp_path / "run", CASES / "standin_offsets.spice", 4, seed=1)


def test_ideal_loop_on_standin(tmp_path):
    rows = study.ideal_loop(tmp_path, "loop", STANDIN_Q1Q2, STANDIN_Q3, STANDIN_RESISTORS, sweep=(0.0, 80.0, 20.0))
    assert rows["temp"] == [0.0, 20.0, 40.0, 60.0, 80.0]
    for index, temp in enumerate(rows["temp"]):
        known = standin_core(temp)
        assert rows["i0"][index] == pytest.approx(known["i0"], rel=1e-5)
        for name in ("vbe1", "vbe2", "vbe3", "vref"):
            assert rows[name][index] == pytest.approx(known[name], abs=2e-6), (name, temp)
    assert study.check_loop(rows, RATIO) < 1e-6


def test_temperature_study_on_standin(tmp_path):
    result = study.temperature_study(tmp_path, STANDIN_Q1Q2, STANDIN_Q3, STANDIN_RESISTORS)
    assert result["k"] == RATIO
    for row in result["table"]:
        known = standin_core(row["temp"])
        assert row["i0"] == pytest.approx(known["i0"], rel=1e-5)
        assert row["vref"] == pytest.approx(known["vref"], abs=2e-6)
    # the stand-in's VREF rises with temperature, so its drift is VREF(80) - VREF(0)
    assert result["drift"] == pytest.approx(standin_core(80.0)["vref"] - standin_core(0.0)["vref"], abs=4e-6)
    outside = [
        (name, temp) for temp in study.TABLE_TEMPS for name in ("vbe1", "vbe2", "vbe3")
        if not 0.65 <= standin_core(temp)[name] <= 0.96
    ]
    assert outside and [(name, temp) for name, temp, _ in result["outside"]] == outside


def test_sweep_study_on_standin(tmp_path):
    result = study.sweep_study(tmp_path, STANDIN_Q1Q2, STANDIN_Q3, STANDIN_RESISTORS, counts=(1, 3, 10))
    assert [entry["m3"] for entry in result["sweep"]] == [1, 3, 10]
    for entry in result["sweep"]:
        for temp in study.TABLE_TEMPS:
            assert entry[f"vref_{temp:g}"] == pytest.approx(standin_core(temp, entry["m3"])["vref"], abs=2e-6)
    # more units lower VBE3, by VT ln(10) between 1 and 10 units
    first, last = result["sweep"][0], result["sweep"][-1]
    assert first["vref_27"] - last["vref_27"] == pytest.approx(IDEALITY * thermal_voltage(27.0) * math.log(10), abs=4e-6)
    assert result["cell_units"] == Q3_UNITS and result["cell_difference"] < 1e-6
    assert result["corners"]["ss_cold"]["vref"] == pytest.approx(standin_core(0.0)["vref"], abs=2e-6)
    assert result["corners"]["ff_hot"]["vref"] == pytest.approx(standin_core(80.0)["vref"], abs=2e-6)


def test_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(study.BenchError, match="ngspice is not on PATH"):
        study.operating_point(tmp_path / "run", STANDIN_Q1Q2)


def test_missing_cell_in_bench(tmp_path):
    with pytest.raises(study.BenchError, match="cannot read cell"):
        study.ideal_loop(tmp_path, "loop", STANDIN_Q1Q2, tmp_path / "bipolar_q3.spice", STANDIN_RESISTORS)


# short real runs

def test_short_mismatch_run(tmp_path):
    _, figures = study.mismatch_study(tmp_path, KIT_Q1Q2, RESISTORS, samples=20, seed=1)
    assert figures["q2_units"] == 24 and figures["k"] == 114 / 22
    assert 0.6 < figures["vbe1"] < 0.7 and 0.55 < figures["vbe2"] < 0.62
    assert figures["slope_q1"] == pytest.approx(figures["nf"] * thermal_voltage(27.0), rel=0.03)
    assert 2.3e-3 < figures["hand_sigma_dvbe"] < 2.9e-3
    assert 1e-3 < figures["mc_sigma_dvbe"] < 5e-3
    assert figures["mc_mean_dvbe"] > 0


def test_short_temperature_run(tmp_path):
    result = study.temperature_study(tmp_path, KIT_Q1Q2, KIT_Q3, RESISTORS)
    table = {row["temp"]: row for row in result["table"]}
    assert 0.9e-6 < table[27.0]["i0"] < 1.1e-6
    assert table[0.0]["i0"] < table[27.0]["i0"] < table[80.0]["i0"]
    assert 1.0 < table[27.0]["vref"] < 1.1
    assert result["drift"] < 2e-3
    assert result["loop_error"] < 1e-4


def test_command_line(tmp_path, capsys):
    status = study.main([
        "temperature", "--q1q2", str(STANDIN_Q1Q2), "--q3", str(STANDIN_Q3),
        "--resistors", str(STANDIN_RESISTORS), "--run-dir", str(tmp_path),
    ])
    printed = capsys.readouterr().out
    assert status == 0
    assert re.search(r"^ngspice = ngspice-\S+$", printed, re.MULTILINE)
    assert re.search(r"^drift_mv = \d+\.\d+$", printed, re.MULTILINE)
