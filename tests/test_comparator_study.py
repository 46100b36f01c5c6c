import math
import re

import pytest

from sasprim import ngspice
from sasprim.matching import Mismatch
from sasprim.studies import comparator_study
from sasprim.studies.comparator_study import (
    HandError, differential_current, edge_delays, limits, load_sigma, pair_sigma, read_monte_carlo, read_nominal,
    second_sigma, slope_factor, slower_edge, thermal_voltage, verdict,
)

ROOT = comparator_study.ROOT
CASES = ROOT / "tests" / "cases" / "comparator"
VT_300K = 1.380649e-23 * 300 / 1.602176634e-19


def mismatch(avt, abeta=0.0, sigma_width=0.0, sigma_length=0.0):
    return Mismatch("sg13_hv_nmos", avt, abeta, sigma_width, sigma_length, {}, {}, ())


def edited(name, old, new, tmp_path):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# offset by pen

def test_pair_sigma_by_pen():
    # sqrt(2) 7 mV um / sqrt(20 um x 3.5 um) = 1.1832 mV, and no beta term
    threshold, beta, total = pair_sigma(mismatch(7e-3), 20.0, 3.5, 2, 20.0)
    assert threshold == pytest.approx(1.18322e-3, rel=1e-4)
    assert beta == 0 and total == pytest.approx(threshold)


def test_pair_beta_term_is_divided_by_gm_over_id():
    # sqrt(2) 0.5 % um / sqrt(70 um2) = 0.0845 %, over 20 1/V = 42.26 uV
    _, beta, total = pair_sigma(mismatch(7e-3, abeta=0.005), 20.0, 3.5, 2, 20.0)
    assert beta == pytest.approx(42.258e-6, rel=1e-4)
    assert total == pytest.approx(math.hypot(1.18322e-3, 42.258e-6), rel=1e-4)


def test_load_sigma_by_pen():
    # threshold: sqrt(2) 4.5 mV um / sqrt(40 um2) x 3 uS / 12 uS = 0.25156 mV
    # beta: sqrt(2) 0.4 % um / sqrt(40 um2) x 0.5 uA / 12 uS = 37.27 uV
    threshold, beta, total = load_sigma(mismatch(4.5e-3, abeta=0.004), 4.0, 10.0, 2, 3e-6, 0.5e-6, 12e-6)
    assert threshold == pytest.approx(0.251558e-3, rel=1e-4)
    assert beta == pytest.approx(37.268e-6, rel=1e-4)
    assert total == pytest.approx(math.hypot(0.251558e-3, 37.268e-6), rel=1e-4)


def test_second_stage_is_referred_through_the_first():
    # hypot(3 nA, 4 nA) / 5 uS / 500 = 2 uV
    assert second_sigma([3e-9, 4e-9], 5e-6, 500.0) == pytest.approx(2e-6)


@pytest.mark.parametrize("with_it, without_it, share", [(5.0, 3.0, 4.0), (3.0, 5.0, 0.0), (1.2, 1.2, 0.0)])
def test_mismatch_share_in_both_orders(with_it, without_it, share):
    assert comparator_study.mismatch_share(with_it, without_it) == pytest.approx(share)


# delay by pen

def test_thermal_voltage_and_slope_factor():
    assert thermal_voltage(26.85) == pytest.approx(VT_300K)
    assert slope_factor(1 / (1.5 * VT_300K), 26.85) == pytest.approx(1.5)


def test_differential_current_by_pen():
    # 10 mV over 2 n VT = 0.1 gives 1 uA tanh(0.1) = 99.668 nA, below gm x 10 mV = 100 nA
    slope = 0.01 / (0.2 * VT_300K)
    assert differential_current(1e-6, 10e-6, slope, 26.85) == pytest.approx(99.668e-9, rel=1e-5)
    # a gm of 5 uS gives the smaller 50 nA
    assert differential_current(1e-6, 5e-6, slope, 26.85) == pytest.approx(50e-9)


LEVELS = {"v_d1": 1.5, "v_d1_below": 2.5, "v_d1_above": 0.3, "v_out_below": 0.0, "v_out_above": 2.6}


def test_edge_delays_by_pen():
    # rise: 100 fF x 1.0 V / 100 nA = 1 us, then 10 fF x 1.3 V / (11 uA - 1 uA) = 1.3 ns
    # fall: 100 fF x 1.2 V / 100 nA = 1.2 us, then 10 fF x 1.3 V / 1 uA = 13 ns
    rise, fall = edge_delays(LEVELS, 100e-15, 10e-15, 100e-9, 11e-6, 1e-6, 2.6)
    assert rise["d1_us"] == pytest.approx(1.0) and rise["out_us"] == pytest.approx(0.0013)
    assert fall["d1_us"] == pytest.approx(1.2) and fall["out_us"] == pytest.approx(0.013)
    assert rise["total_us"] == pytest.approx(1.0013) and fall["total_us"] == pytest.approx(1.213)


@pytest.mark.parametrize("changes, message", [
    ({"v_d1_below": 1.4}, "not ordered"),
    ({"v_d1_above": 1.6}, "not ordered"),
    ({"v_out_below": 1.4}, "either side"),
    ({"v_out_above": 1.2}, "either side"),
    ({"v_d1": math.nan}, "not finite"),
    ({"v_out_above": "2.6"}, "not a number"),
])
def test_edge_delays_refuse_bad_levels(changes, message):
    with pytest.raises(HandError, match=message):
        edge_delays({**LEVELS, **changes}, 100e-15, 10e-15, 100e-9, 11e-6, 1e-6, 2.6)


def test_edge_delays_need_every_level_and_a_current():
    with pytest.raises(HandError, match="v_d1_above"):
        edge_delays({name: value for name, value in LEVELS.items() if name != "v_d1_above"},
                    100e-15, 10e-15, 100e-9, 11e-6, 1e-6, 2.6)
    with pytest.raises(HandError, match="no current"):
        edge_delays(LEVELS, 100e-15, 10e-15, 100e-9, 1e-6, 1e-6, 2.6)


@pytest.mark.parametrize("rise, fall, expected", [
    (1.0, 2.0, ("fall", 2.0)),
    (2.0, 1.0, ("rise", 2.0)),
    (0.52, 1.14, ("fall", 1.14)),
    (1.14, 0.52, ("rise", 1.14)),
])
def test_slower_edge_in_both_orders(rise, fall, expected):
    assert slower_edge(rise, fall) == expected


@pytest.mark.parametrize("call", [
    lambda bad: pair_sigma(mismatch(7e-3), 20.0, 3.5, 2, bad),
    lambda bad: load_sigma(mismatch(4.5e-3), 4.0, 10.0, 2, bad, 0.5e-6, 12e-6),
    lambda bad: load_sigma(mismatch(4.5e-3), 4.0, 10.0, 2, 3e-6, 0.5e-6, bad),
    lambda bad: second_sigma([bad], 5e-6, 500.0),
    lambda bad: comparator_study.mismatch_share(bad, 1.0),
    lambda bad: thermal_voltage(bad),
    lambda bad: differential_current(1e-6, 10e-6, bad, 27),
    lambda bad: slower_edge(1.0, bad),
    lambda bad: verdict(bad, "rise", 1.0, 2.0, 10.0),
    lambda bad: verdict(1.0, "rise", bad, 2.0, 10.0),
])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "1", True])
def test_bad_number_raises(call, bad):
    with pytest.raises(HandError):
        call(bad)


# limits

def test_limits_are_the_sign_off_rows():
    assert limits() == (2.0, 10.0)
    assert limits(CASES / "limits.toml") == (1.5, 4.0)


@pytest.mark.parametrize("old, new, message", [
    ('name = "comparator_delay"', 'name = "comparator_late"', "comparator_delay, found 0"),
    ('unit = "us"', 'unit = "ns"', "not us"),
    ("max = 1.5", "min = 1.5", "no max"),
    ("max = 1.5", 'max = "1.5"', "not a number"),
    ("max = 4", "max = 0", "positive"),
    ("[[spec]]", "[[spec]", "cannot read"),
])
def test_limits_refuse_a_bad_file(tmp_path, old, new, message):
    with pytest.raises(HandError, match=message):
        limits(edited("limits.toml", old, new, tmp_path))


def test_limits_refuse_a_missing_file_or_a_second_row(tmp_path):
    with pytest.raises(HandError, match="cannot read"):
        limits(tmp_path / "absent.toml")
    path = tmp_path / "twice.toml"
    path.write_text((CASES / "limits.toml").read_text() * 2)
    with pytest.raises(HandError, match="found 2"):
        limits(path)


@pytest.mark.parametrize("sigma, delay, broken", [
    (1.9999, 9.9999, []),
    (2.0, 10.0, []),
    (2.0001, 9.9999, ["sigma"]),
    (1.9999, 10.0001, ["delay"]),
    (2.0001, 10.0001, ["sigma", "delay"]),
])
def test_verdict_just_inside_and_just_past(sigma, delay, broken):
    failures = verdict(sigma, "fall", delay, 2.0, 10.0)
    assert [word for word in ("sigma", "delay") if any(f"hand {word}" in line for line in failures)] == broken
    if "delay" in broken:
        assert "fall edge" in failures[-1]


# ngspice output

def test_monte_carlo_by_pen():
    # 1, -2 and 4 mV: mean 1 mV, deviations 0, -3 and 3, sigma sqrt(18 / 2) = 3 mV
    figures = read_monte_carlo((CASES / "monte_carlo.out").read_text(), 3)
    assert figures["mean_mv"] == pytest.approx(1.0)
    assert figures["sigma_mv"] == pytest.approx(3.0)
    assert figures["seed"] == 7


@pytest.mark.parametrize("old, new, samples, message", [
    ("", "", 4, "3 offsets of 3 samples"),
    ("offset_mv = 4.0\n", "", 3, "2 offsets"),
    ("offset_mv = 4.0", "offset_mv = 4.0.1", 3, "printed offset_mv"),
    ("offset_mv = 4.0", "offset_mv = nan", 3, "printed offset_mv"),
    ("stuck = 0", "stuck = 1", 3, "off half the rail"),
    ("seed = 7\n", "", 3, "no seed"),
])
def test_monte_carlo_refuses_bad_output(tmp_path, old, new, samples, message):
    path = edited("monte_carlo.out", old, new, tmp_path) if old else CASES / "monte_carlo.out"
    with pytest.raises(ngspice.BenchError, match=message):
        read_monte_carlo(path.read_text(), samples)


@pytest.fixture(scope="module")
def devices():
    return comparator_study.device_table()


def test_nominal_output_reads(devices):
    figures = read_nominal((CASES / "hand_tt.out").read_text(), devices, 2.6)
    assert figures["v_out"] == pytest.approx(1.3, abs=1e-3)
    assert figures["rise_delay_us"] == pytest.approx(0.5216, rel=1e-3)


@pytest.mark.parametrize("pattern, new, message", [
    (r"v_d1_above = .*\n", "", "no v_d1_above"),
    (r"n1_2_gm = .*\n", "", "no n1_2_gm"),
    (r"fall_delay_us = .*\n", "", "no fall_delay_us"),
    (r"v_d1 = .*", "v_d1 = 1.6.5", "printed v_d1"),
    (r"i_copy_above = .*", "i_copy_above = inf", "printed i_copy_above"),
    (r"(crossing_mv = .*\n)", r"\1\1", "2 times"),
    (r"out_error = .*", "out_error = 0.02", "off half the rail"),
    (r"v_start = .*", "v_start = 2.5", "starts the step"),
])
def test_nominal_output_refuses_bad_output(devices, pattern, new, message):
    text = (CASES / "hand_tt.out").read_text()
    changed = re.sub(pattern, new, text, count=1)
    assert changed != text
    with pytest.raises(ngspice.BenchError, match=message):
        read_nominal(changed, devices, 2.6)


def test_hand_needs_every_figure(devices):
    figures = read_nominal((CASES / "hand_tt.out").read_text(), devices, 2.6)
    for name in ("v_ct", "i_copy_above", "cs_3_cgg"):
        with pytest.raises(HandError, match=name):
            comparator_study.hand({key: value for key, value in figures.items() if key != name}, devices, 27, 2.6,
                                  mismatch(4.5e-3), mismatch(7e-3))


# deck

def test_devices_follow_the_specs(devices):
    sizes = {name: (device.units, device.w, device.l) for name, device in devices.items()}
    assert sizes == {"n1": (2, 10.0, 3.5), "n2": (2, 10.0, 3.5), "pd": (2, 2.0, 10.0), "pm": (2, 2.0, 10.0),
                     "cs": (4, 1.0, 5.0), "cl": (4, 1.0, 10.0)}


def test_every_probe_names_a_unit_of_the_cells(devices):
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text().lower() for cell in comparator_study.CELLS)
    for _, path, _ in comparator_study.probes(devices):
        assert f"\n{path.split('.')[-2]} " in text, path


def test_nominal_deck_uses_the_cells(devices):
    deck = comparator_study.render("ss_cold", 2.45, devices)
    assert ".lib cornerMOShv.lib mos_ss\n" in deck and ".lib cornerRES.lib res_wcs\n" in deck
    assert "option temp=0\n" in deck and ".param vdd=2.45\n" in deck
    assert "xcmp vdd 0 inp inn out ct comparator\n" in deck
    assert "xbias vdd 0 ot ol ct out rd bias_generator\n" in deck
    for line in ("vot ot 0 1.9", "vol ol 0 {vdd - 0.86}", "vrd rd 0 {vdd / 2}"):
        assert line in (ROOT / "benches" / "bias.sp").read_text() and line in deck
    assert "mm_ok" not in deck and "mc_source" not in deck


def test_monte_carlo_decks_differ_only_in_the_load_mismatch(devices):
    on = comparator_study.render("tt", 2.6, devices, samples=200, seed=3)
    off = comparator_study.render("tt", 2.6, devices, samples=200, seed=3, load_mismatch=False)
    assert ".lib cornerMOShv.lib mos_tt_mismatch\n" in on and "setseed 3\n" in on
    changed = [(a, b) for a, b in zip(on.splitlines(), off.splitlines()) if a != b]
    assert len(changed) == 5
    assert all(b == a.replace("mm_ok=1", "mm_ok=0").replace("mismatch on", "mismatch off") for a, b in changed)


def written(deck, prefix):
    """Nodes, w and l of the deck's instances whose names start with prefix, in order."""
    return sorted((" ".join(fields[1:5]), fields[6], fields[7])
                  for fields in (line.split() for line in deck.splitlines()) if fields and fields[0].startswith(prefix))


def in_cell(cell, prefixes, ports):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    return sorted((" ".join(ports[node] for node in fields[1:5]), fields[6], fields[7])
                  for fields in (line.split() for line in text.splitlines()) if fields and fields[0].startswith(prefixes))


def test_written_out_load_is_the_cell(devices):
    deck = comparator_study.render("tt", 2.6, devices, samples=2)
    expected = in_cell("comparator_load", ("XPD", "XPM"), {"VDD": "vdd", "D1": "d1", "D2": "d2"})
    assert written(deck, "xlp") == expected and len(expected) == 4
    comparator = (ROOT / "cells" / "comparator.spice").read_text()
    assert "XP INP INN D1 D2 CT VSS comparator_pair" in comparator and "xp inp inn d1 d2 ct 0 comparator_pair" in deck
    assert "XS OUT D1 VDD comparator_cs" in comparator and "xs out d1 vdd comparator_cs" in deck


def test_written_out_pair_is_the_cell(devices):
    deck = comparator_study.render("tt", 2.6, devices, samples=2, pair_mismatch=False)
    ports = {"INP": "inp", "INN": "inn", "D1": "d1", "D2": "d2", "TAIL": "ct", "VSS": "0"}
    expected = in_cell("comparator_pair", ("XN1", "XN2"), ports)
    assert written(deck, "xpn") == expected and len(expected) == 4
    assert "comparator_pair\n" not in deck and deck.count("mm_ok=0") == 4 and deck.count("mm_ok=1") == 4
    assert deck.startswith("comparator at tt, 2.6 V, offset monte carlo, pair mismatch off\n")


@pytest.mark.parametrize("arguments, message", [
    (dict(corner="sf"), "no corner"),
    (dict(vdd=0.0), "rail"),
    (dict(samples=1), "two samples"),
    (dict(samples=2.5), "two samples"),
])
def test_render_refuses(devices, arguments, message):
    arguments = {"corner": "tt", "vdd": 2.6, **arguments}
    with pytest.raises(HandError, match=message):
        comparator_study.render(arguments.pop("corner"), arguments.pop("vdd"), devices, **arguments)


# against ngspice at tt

@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    return comparator_study.run(tmp_path_factory.mktemp("comparator_study"), "tt", 2.6, samples=0)


def test_tt_run_is_the_expected_circuit(tt_run):
    _, figures, (point, sigma, delay), simulated = tt_run
    assert abs(simulated["offset_mv"]) < 0.1
    assert point["i_tail_ua"] == pytest.approx(1.0, rel=0.05)
    assert point["i_cl_ua"] == pytest.approx(point["i_cs_ua"], rel=1e-3)
    assert sigma["pair_mv"] == pytest.approx(1.184, rel=0.01)
    assert sigma["pair_mv"] > sigma["load_mv"] > 10 * sigma["second_mv"]
    assert sigma["second_mv"] < 0.01 * sigma["total_mv"]
    assert figures["v_d1_below"] > point["v_d1"] > figures["v_d1_above"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_hand_delay_agrees_with_the_transient_at_tt(tt_run, edge):
    # within 30 %, which the other edge's transient misses at tt
    _, _, (_, _, delay), simulated = tt_run
    other = "fall" if edge == "rise" else "rise"
    assert delay[edge]["total_us"] / simulated[f"{edge}_us"] == pytest.approx(1, abs=0.3)
    assert delay[edge]["total_us"] / simulated[f"{other}_us"] != pytest.approx(1, abs=0.3)
