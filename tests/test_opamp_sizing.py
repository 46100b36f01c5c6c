import pytest

from sasprim import ngspice
from sasprim.studies import opamp_sizing
from sasprim.studies.opamp_sizing import SizingError

NOMINAL_LOG = """v_a = 0.665346
i_sense = 1.00018E-06
offset_mv = -0.183328
dc_gain_db          =  1.156640e+02
crossover_hz        =  3.889512e+05
margin_deg = 64.7988
"""

MONTE_CARLO_LOG = """samples = 200
seed = 11
mean_mv = -0.2
sigma_mv = 0.52
stuck = 0
"""


# stacks

def test_one_level_runs_from_each_drain_to_ground():
    assert opamp_sizing.stack(1) == [("ma1", "d2", "0"), ("mb1", "d1", "0")]


def test_eight_levels_chain_through_their_inner_nodes():
    rows = opamp_sizing.stack(8)
    assert len(rows) == 16
    assert rows[0] == ("ma1", "d2", "na1")
    assert rows[7] == ("ma8", "na7", "0")
    assert rows[8] == ("mb1", "d1", "nb1")
    assert all(drain == above[2] for above, (_, drain, _) in zip(rows[8:15], rows[9:16]))


@pytest.mark.parametrize("levels", [0, -1, 1.0, True, None])
def test_stack_refuses_a_bad_level_count(levels):
    with pytest.raises(SizingError):
        opamp_sizing.stack(levels)


def test_load_unit_follows_the_spec():
    assert opamp_sizing.load_unit() == (2, 1.0, 10.0)


# decks

def test_nominal_deck_has_the_bipolar_array_and_every_load_unit():
    deck = opamp_sizing.render(8, True, 0.6, 206)
    assert "xbe a e2 0 bipolar_q1q2" in deck
    assert sum(line.startswith(("xma", "xmb")) for line in deck.splitlines()) == 32
    assert "rz d1 z 206k" in deck and "cc z out 0.6p" in deck
    assert "mos_tt\n" in deck and "mc_source" not in deck


def test_monte_carlo_deck_holds_node_a_and_can_switch_the_load_mismatch_off():
    deck = opamp_sizing.render(1, False, 0.6, 206, samples=5, seed=3, vbe=0.665346)
    assert "va a 0 0.665346" in deck and "xbe " not in deck
    units = [line for line in deck.splitlines() if line.startswith(("xma", "xmb"))]
    assert len(units) == 4 and all(line.endswith("mm_ok=0") for line in units)
    assert "mos_tt_mismatch" in deck and "setseed 3" in deck


@pytest.mark.parametrize("arguments", [
    dict(cc_pf=0),
    dict(rz_kohm=-1),
    dict(cc_pf=float("nan")),
    dict(samples=1, vbe=0.66),
    dict(samples=5),
    dict(samples=5, vbe=0),
])
def test_render_refuses(arguments):
    settings = dict(levels=8, load_mismatch=True, cc_pf=0.6, rz_kohm=206)
    with pytest.raises(SizingError):
        opamp_sizing.render(**(settings | arguments))


# figures

def test_nominal_figures_read_back():
    assert opamp_sizing.read_nominal(NOMINAL_LOG)["margin_deg"] == pytest.approx(64.7988)


@pytest.mark.parametrize("current, passes", [(1.0199e-6, True), (1.0201e-6, False), (0.9799e-6, False)])
def test_servo_just_past_its_tolerance_fails(current, passes):
    log = NOMINAL_LOG.replace("1.00018E-06", f"{current:.6g}")
    if passes:
        opamp_sizing.read_nominal(log)
    else:
        with pytest.raises(SizingError, match="servo"):
            opamp_sizing.read_nominal(log)


@pytest.mark.parametrize("log", [
    NOMINAL_LOG.replace("margin_deg = 64.7988\n", ""),
    NOMINAL_LOG.replace("64.7988", ""),
    NOMINAL_LOG.replace("64.7988", "nan"),
    "",
])
def test_nominal_figures_missing_or_garbled_fail(log):
    with pytest.raises((SizingError, ngspice.BenchError)):
        opamp_sizing.read_nominal(log)


def test_monte_carlo_figures_read_back():
    assert opamp_sizing.read_monte_carlo(MONTE_CARLO_LOG, 200)["sigma_mv"] == pytest.approx(0.52)


@pytest.mark.parametrize("log, samples", [
    (MONTE_CARLO_LOG.replace("stuck = 0", "stuck = 1"), 200),
    (MONTE_CARLO_LOG, 199),
    (MONTE_CARLO_LOG.replace("sigma_mv = 0.52", "sigma_mv = 0"), 200),
    (MONTE_CARLO_LOG.replace("sigma_mv = 0.52\n", ""), 200),
    (MONTE_CARLO_LOG.replace("0.52", "0.5.2"), 200),
])
def test_monte_carlo_figures_that_fail(log, samples):
    with pytest.raises((SizingError, ngspice.BenchError)):
        opamp_sizing.read_monte_carlo(log, samples)


# tables

def test_tables_print_every_row_in_its_order():
    nominal = opamp_sizing.read_nominal(NOMINAL_LOG)
    lines = opamp_sizing.compensation_table([(0.9, 60.0, nominal), (0.6, 206.0, nominal)])
    assert lines[2] == "| 0.9 | 60 | 115.7 | 389 | 64.8 |"
    assert lines[3].startswith("| 0.6 | 206 |")
    monte_carlo = opamp_sizing.read_monte_carlo(MONTE_CARLO_LOG, 200)
    lines = opamp_sizing.load_table([("one level, load mismatch off", 1, False, monte_carlo)])
    assert lines[2] == "| one level, load mismatch off | 1 | off | 200 | 11 | -0.200 | 0.520 |"


# ngspice

def test_design_point_runs(tmp_path):
    figures = opamp_sizing.nominal(tmp_path, 8, *opamp_sizing.DESIGN)
    assert figures["dc_gain_db"] == pytest.approx(115.7, abs=1.0)
    assert 300e3 < figures["crossover_hz"] < 500e3
    assert 55 < figures["margin_deg"] < 75


def test_short_monte_carlo_runs(tmp_path):
    figures = opamp_sizing.monte_carlo(tmp_path, 1, True, 0.665346, 3, opamp_sizing.SEED)
    assert figures["samples"] == 3 and figures["stuck"] == 0
    assert 0 < figures["sigma_mv"] < 10
