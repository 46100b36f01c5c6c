import math
import re
import shutil

import pytest

from sasprim.matching import KitModelError, models_folder
from sasprim.studies import resistor_study as resistor

CHOSEN_LENGTH = 7.08
RECORDED_LABEL_7U = 3736.838


@pytest.fixture(scope="module")
def kit():
    return models_folder()


@pytest.fixture
def copied(kit, tmp_path):
    for name in (resistor.MODEL_FILE, resistor.CORNER_FILE):
        shutil.copyfile(kit / name, tmp_path / name)
    return tmp_path


def edit(path, pattern, replacement):
    text, count = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    assert count, f"{pattern} not found in {path}"
    path.write_text(text)


def kit_number(text, name):
    match = re.search(rf"^\s*(?:\+|\.param\s+)\s*{name}\s*=\s*([0-9.eE+-]+)\s*(?:;.*)?$", text, re.MULTILINE)
    assert match, f"{name} not in the kit text"
    return float(match.group(1))


def direct(kit, corner, l, w, temp_c):
    corners = (kit / resistor.CORNER_FILE).read_text()
    section = re.search(rf"^\.LIB {corner}\s*$(.*?)^\.ENDL", corners, re.MULTILINE | re.DOTALL)
    text = (kit / resistor.MODEL_FILE).read_text()
    model = re.search(r"^\.subckt rppd .*?^\.ends", text, re.MULTILINE | re.DOTALL).group(0)
    assert "tnom" not in model.lower()

    sheet = kit_number(section.group(1), "rsh_rppd")
    drawn_offset = float(re.search(r"^\+weff=w\+([0-9.eE+-]+)\s*$", model, re.MULTILINE).group(1)) * 1e6
    width = w + drawn_offset + kit_number(model, "xw")
    delta = temp_c - 27.0
    body = sheet * l / width * (1 + kit_number(model, "tc1") * delta + kit_number(model, "tc2") * delta**2)
    ends = 2 * kit_number(model, "rzspec") / (w * 1e-6) * (1 + kit_number(model, "tc1rc") * delta)
    return body + ends


# targets

def test_r1_target_direct():
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert resistor.r1_target(1e-6, 27.0) == pytest.approx(thermal * math.log(24) / 1e-6, rel=1e-12)
    assert resistor.r1_target(1e-6, 27.0) == pytest.approx(82.2e3, abs=1.0)
    assert resistor.unit_target(1e-6, 27.0) == pytest.approx(82.2e3 / 22, abs=0.1)
    assert resistor.r1_target(2e-6, 80.0) == pytest.approx(thermal * 353.15 / 300.15 * math.log(24) / 2e-6, rel=1e-12)


def test_r1_target_limits():
    with pytest.raises(ValueError, match="not positive"):
        resistor.r1_target(0.0)
    assert resistor.r1_target(1e-15) > 0
    with pytest.raises(ValueError, match="absolute zero"):
        resistor.r1_target(1e-6, -273.15)
    assert resistor.r1_target(1e-6, -273.14) > 0


# hand calculation

@pytest.mark.parametrize("corner", ["res_typ", "res_wcs", "res_bcs"])
@pytest.mark.parametrize("temp_c", [0.0, 27.0, 80.0])
@pytest.mark.parametrize("l, w", [(CHOSEN_LENGTH, 0.5), (20.0, 1.0)])
def test_hand_matches_direct(kit, corner, temp_c, l, w):
    model = resistor.load_model(corner, kit)
    hand = resistor.unit_resistance(l, w, temp_c, model)
    assert hand == pytest.approx(direct(kit, corner, l, w, temp_c), rel=1e-12)


def test_chosen_length(kit):
    model = resistor.load_model("res_typ", kit)
    target = resistor.unit_target()
    assert resistor.unit_length(target, 0.5, model=model) == CHOSEN_LENGTH
    assert resistor.unit_length(target, 0.5, grid=0.01, model=model) == CHOSEN_LENGTH

    step = resistor.unit_resistance(CHOSEN_LENGTH + 0.005, model=model) - resistor.unit_resistance(CHOSEN_LENGTH, model=model)
    error = abs(resistor.unit_resistance(CHOSEN_LENGTH, model=model) - target)
    assert error <= step / 2
    for neighbour in (CHOSEN_LENGTH - 0.005, CHOSEN_LENGTH + 0.005):
        assert abs(resistor.unit_resistance(neighbour, model=model) - target) > error


def test_length_rounds_to_nearest_grid_point(kit):
    model = resistor.load_model("res_typ", kit)
    middle = resistor.unit_resistance(7.0775, model=model)
    assert resistor.unit_length(middle - 1e-3, model=model) == 7.075
    assert resistor.unit_length(middle + 1e-3, model=model) == 7.08
    for length in (resistor.unit_length(3000.0, model=model), resistor.unit_length(12345.0, model=model)):
        assert length / 0.005 == pytest.approx(round(length / 0.005), abs=1e-9)


def test_length_limits(kit):
    model = resistor.load_model("res_typ", kit)
    assert resistor.unit_length(resistor.unit_resistance(0.0026, model=model), model=model) == 0.005
    with pytest.raises(ValueError, match="no length"):
        resistor.unit_length(resistor.unit_resistance(0.0024, model=model), model=model)
    with pytest.raises(ValueError, match="no length"):
        resistor.unit_length(resistor.unit_parts(1.0, model=model).ends, model=model)
    with pytest.raises(ValueError, match="grid"):
        resistor.unit_length(3736.0, grid=0.0, model=model)
    with pytest.raises(ValueError, match="bad unit"):
        resistor.unit_resistance(7.0, 0.0, model=model)
    with pytest.raises(ValueError, match="bad unit"):
        resistor.unit_resistance(0.0, 0.5, model=model)


def test_agreement_limits():
    assert resistor.agrees(1.0099, 1.0)
    assert resistor.agrees(0.9901, 1.0)
    assert not resistor.agrees(1.0101, 1.0)
    assert not resistor.agrees(0.9899, 1.0)
    assert resistor.agrees(1.005, 1.0) and resistor.agrees(1.0, 1.005)
    assert not resistor.agrees(1.02, 1.0) and not resistor.agrees(1.0, 1.02)
    for value, reference in ((1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)):
        with pytest.raises(ValueError):
            resistor.agrees(value, reference)


# missing and garbled kit files

def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitModelError, match="PDK_ROOT"):
        resistor.load_model()


def test_missing_kit(tmp_path):
    with pytest.raises(KitModelError, match="nokit.*cornerRES.lib"):
        resistor.load_model("res_typ", tmp_path / "nokit")


def test_missing_model_file(copied):
    (copied / resistor.MODEL_FILE).unlink()
    with pytest.raises(KitModelError, match="resistors_mod.lib"):
        resistor.load_model("res_typ", copied)


def test_copied_files_still_load(copied, kit):
    assert resistor.unit_resistance(7.0, model=resistor.load_model("res_typ", copied)) == pytest.approx(
        resistor.unit_resistance(7.0, model=resistor.load_model("res_typ", kit)), rel=1e-15
    )


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\.subckt rppd ", ".subckt rppx ", "no subcircuit rppd"),
    (r"^\+rzspec=.*$", "", "rzspec is not defined"),
    (r"^\+weff=w\+", "+weff=w+*", "cannot read expression"),
    (r"^\+weff=.*$", "+weff=agauss(w,1,1)", "not supported"),
    (r"^\+weff=.*$", "+weff=leff", "refers to itself"),
    (r"^\+rsh=.*$", "", "has no rsh"),
    (r"^\+rsh=(.*)$", r"+rsh=\1\n+rcw=1", "not covered"),
    (r"^\.model res_rppd r3_cmc", ".model res_rppd r4_cmc", "one r3_cmc model card"),
    (r"\bL=leff\b", "", "sets no L"),
])
def test_garbled_model_file(copied, pattern, replacement, message):
    edit(copied / resistor.MODEL_FILE, pattern, replacement)
    with pytest.raises(KitModelError, match=message):
        resistor.unit_resistance(7.0, model=resistor.load_model("res_typ", copied))


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^\.LIB res_typ\s*$", ".LIB res_odd", "no section res_typ"),
    (r"^\s*\.param rsh_rppd .*$", "", "sets no rsh_rppd"),
    (r"(\.param rsh_rppd\s*=\s*)(\S+)", r"\1\2.0", "cannot read expression"),
])
def test_garbled_corner_file(copied, pattern, replacement, message):
    edit(copied / resistor.CORNER_FILE, pattern, replacement)
    with pytest.raises(KitModelError, match=message):
        resistor.unit_resistance(7.0, model=resistor.load_model("res_typ", copied))


def test_binary_model_file(copied):
    (copied / resistor.MODEL_FILE).write_bytes(b"\xff\xfe\x00rppd")
    with pytest.raises(KitModelError, match="not text"):
        resistor.load_model("res_typ", copied)


def test_corner_without_model_file(kit):
    with pytest.raises(KitModelError, match="does not include resistors_mod.lib"):
        resistor.load_model("res_typ_mismatch", kit)


# testbench

def test_deck_is_rewritten():
    text = resistor.render_deck(7.085, 0.5, "res_wcs", 80.0)
    assert ".param wu=0.5u lu=7.085u" in text.splitlines()
    assert ".lib cornerRES.lib res_wcs" in text.splitlines()
    assert "option temp=80" in text.splitlines()


def test_deck_without_length_line(tmp_path, monkeypatch):
    deck = tmp_path / "rppd_unit.sp"
    deck.write_text(re.sub(r"^\.param wu=.*$", "", resistor.DECK.read_text(), flags=re.MULTILINE))
    monkeypatch.setattr(resistor, "DECK", deck)
    with pytest.raises(resistor.BenchError, match="found 0"):
        resistor.render_deck(7.08)


@pytest.mark.parametrize("log, message", [
    ("r_unit = 3735.3\n", "no r_series"),
    ("r_unit = 3735.3\nr_series = nan\n", "r_series"),
    ("r_unit = 3735.3\nr_series = 8.2e4ohm\n", "r_series"),
    ("r_unit = -3735.3\nr_series = 8.2e4\n", "r_unit"),
    ("r_unit = 0\nr_series = 8.2e4\n", "r_unit"),
    ("r_unit = 3735.3\nr_series = 8.2e4\nr_unit = 3736.1\n", "r_unit 2 times"),
    ("r_unit = 3735.3\nr_unit = 3735.3\nr_series = 8.2e4\n", "r_unit 2 times"),
])
def test_garbled_ngspice_output(log, message):
    with pytest.raises(resistor.BenchError, match=message):
        resistor.read_figures(log, ("r_unit", "r_series"))


def test_ngspice_output_as_printed():
    log = "No. of Data Rows : 1\nr_unit = 3.735312522e+03\nr_series = 8.217688534e+04\n"
    assert resistor.read_figures(log, ("r_unit", "r_series")) == {"r_unit": 3735.312522, "r_series": 82176.88534}
    assert resistor.read_figures("r_unit = 1e-300\n", ("r_unit",)) == {"r_unit": 1e-300}


def test_unknown_corner_is_not_simulated(tmp_path):
    with pytest.raises(KitModelError, match="no section res_odd"):
        resistor.simulate(CHOSEN_LENGTH, tmp_path, corner="res_odd")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(resistor.BenchError, match="ngspice is not on PATH"):
        resistor.simulate(CHOSEN_LENGTH, tmp_path / "run")


@pytest.mark.parametrize("corner, temp_c", [("res_typ", 27.0), ("res_wcs", 0.0), ("res_bcs", 80.0)])
def test_ngspice_matches_hand(kit, tmp_path, corner, temp_c):
    length = resistor.unit_length(resistor.unit_target(), 0.5, model=resistor.load_model("res_typ", kit))
    hand = resistor.unit_resistance(length, 0.5, temp_c, resistor.load_model(corner, kit))
    figures = resistor.simulate(length, tmp_path, corner=corner, temp_c=temp_c)
    assert resistor.agrees(figures["r_unit"], hand)
    assert resistor.agrees(figures["r_series"], resistor.R1_UNITS * hand)


# layout label

def test_pcell_label_matches_recorded_run():
    assert resistor.pcell_label(7.0, 0.5) == pytest.approx(RECORDED_LABEL_7U, abs=5e-4)


def test_pcell_label_without_kit(tmp_path):
    with pytest.raises(KitModelError, match="no SG13_dev PCell library"):
        resistor.pcell_label(7.0, 0.5, pdk_root=tmp_path / "nokit")
