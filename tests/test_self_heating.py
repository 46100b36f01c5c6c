import math
from pathlib import Path

import pytest

from sasprim import bandgap
from sasprim.bandgap import Point
from sasprim.matching import KitModelError
from sasprim.ngspice import BenchError
from sasprim.studies import self_heating

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bandgap"
COOL = CASES / "self_heating_off_tt.log"
HEATED = CASES / "self_heating_on_tt.log"

# vref_temp prints VREF to six digits, 10 uV at 1.04 V
PRINTED = 10e-6

CARD = """.subckt npn13G2 c b e bn
.param Nx=1
+selft=1
.model npn13G2_NX_vbic npn
+ cth = '1.60E-12*(Nx*0.25)**0.95'
{rth}
.ends
"""


def kit_folder(tmp_path, rth):
    (tmp_path / self_heating.HBT_MODELS).write_text(CARD.format(rth=rth))
    return tmp_path


def points(name):
    return bandgap.read_points(bandgap.read_log(name), str(name))


# kit

def test_thermal_resistance_of_one_unit_from_the_kit():
    assert self_heating.thermal_resistance(1) == pytest.approx(3.26e3 * 4 ** 0.9, rel=1e-9)


def test_thermal_resistance_follows_the_unit_size():
    assert self_heating.thermal_resistance(4) == pytest.approx(3.26e3, rel=1e-9)


def test_thermal_resistance_reads_a_card(tmp_path):
    folder = kit_folder(tmp_path, "+ rth = '1*selft*2000*(4/Nx)'")
    assert self_heating.thermal_resistance(2, folder) == pytest.approx(4000)


@pytest.mark.parametrize("rth", ["", "+ rth = '1'\n+ rth = '2'"])
def test_card_without_exactly_one_rth_fails(tmp_path, rth):
    with pytest.raises(KitModelError, match="rth lines"):
        self_heating.thermal_resistance(1, kit_folder(tmp_path, rth))


@pytest.mark.parametrize("rth", ["+ rth = '3.26E+03*(4/Nx'", "+ rth = 'selft*tnom'", "+ rth = 'exp(Nx)'"])
def test_garbled_or_unknown_rth_fails(tmp_path, rth):
    with pytest.raises(KitModelError):
        self_heating.thermal_resistance(1, kit_folder(tmp_path, rth))


def test_rth_off_fails(tmp_path):
    with pytest.raises(KitModelError, match="not positive"):
        self_heating.thermal_resistance(1, kit_folder(tmp_path, "+ rth = '0*selft'"))


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KitModelError, match="cannot read"):
        self_heating.thermal_resistance(1, tmp_path)


# hand calculation

def test_core_counts_from_the_specs():
    design = self_heating.core()
    assert (design.r1_units, design.q1_units, design.q2_units, design.q3_units) == (22, 1, 24, 9)
    assert design.k == pytest.approx(114 / 22)


def test_q1_rise_by_hand_at_tt():
    design = self_heating.core()
    found = self_heating.heating(points(COOL), design, self_heating.thermal_resistance(1), "typ")
    at_27 = [entry for entry in found if entry.temp == 20][0]

    # I0 near 1 uA through Q1 at about 0.675 V, 11.35 kK/W
    assert at_27.current == pytest.approx(1.0e-6, rel=0.03)
    assert at_27.rise_q1 == pytest.approx(1.0e-6 * 0.675 * 11.35e3, rel=0.03)
    assert at_27.rise_q2 == pytest.approx(at_27.rise_q1 * 0.593 / 0.675 / 24, rel=0.03)


def test_hand_shift_matches_the_heated_run_at_every_point():
    design = self_heating.core()
    cool = points(COOL)
    found = self_heating.heating(cool, design, self_heating.thermal_resistance(1), "typ")
    shifts = self_heating.simulated_shift(points(HEATED), cool)
    for entry in found:
        assert entry.vref_shift < 0
        assert abs(entry.vref_shift - shifts[entry.temp]) <= 1.5 * PRINTED, entry.temp


def test_doubled_rth_no_longer_matches_the_heated_run():
    design = self_heating.core()
    cool = points(COOL)
    found = self_heating.heating(cool, design, 2 * self_heating.thermal_resistance(1), "typ")
    shifts = self_heating.simulated_shift(points(HEATED), cool)
    assert all(abs(entry.vref_shift - shifts[entry.temp]) > 2 * PRINTED for entry in found)


def test_swapped_logs_give_the_opposite_sign():
    shifts = self_heating.simulated_shift(points(COOL), points(HEATED))
    assert all(shift > 0 for shift in shifts.values())


def test_wrong_resistor_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        self_heating.heating(points(COOL), self_heating.core(), 1e4, "nokit")


def test_one_point_fails():
    with pytest.raises(BenchError, match="two points"):
        self_heating.heating(points(COOL)[:1], self_heating.core(), 1e4, "typ")


def test_vbe2_above_vbe1_fails():
    cool = points(COOL)
    cool[3] = Point(cool[3].temp, cool[3].vbe2, cool[3].vbe1, cool[3].vbe3, cool[3].vref)
    with pytest.raises(BenchError, match="not positive at 30 C"):
        self_heating.heating(cool, self_heating.core(), 1e4, "typ")


def test_logs_of_different_temperatures_fail():
    cool = points(COOL)
    moved = [Point(point.temp + 5, point.vbe1, point.vbe2, point.vbe3, point.vref) for point in cool]
    with pytest.raises(BenchError, match="one log only"):
        self_heating.simulated_shift(moved, cool)
    with pytest.raises(BenchError, match="different temperatures"):
        self_heating.simulated_shift(cool[:4], cool)


def test_slopes_are_central_inside_and_one_sided_at_the_ends():
    assert self_heating.slopes([0, 10, 20], [0.0, 1.0, 4.0]) == pytest.approx([0.1, 0.2, 0.3])


# command

def test_command_prints_both_shifts(capsys):
    assert self_heating.main([str(COOL), "--res", "typ", "--heated", str(HEATED)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[-1] == "vref_shift_sim_uv"
    assert len(lines) == 2 + 9


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert self_heating.main([str(tmp_path / "none.log"), "--res", "typ"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_fails_on_a_garbled_log(tmp_path, capsys):
    garbled = tmp_path / "garbled.log"
    garbled.write_text(COOL.read_text().replace("0.675231", "0.67x231"))
    assert self_heating.main([str(garbled), "--res", "typ"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_thermal_rise_is_finite_everywhere():
    found = self_heating.heating(points(COOL), self_heating.core(), self_heating.thermal_resistance(1), "typ")
    assert all(math.isfinite(entry.vref_shift) for entry in found)
