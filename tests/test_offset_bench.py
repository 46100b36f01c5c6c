import pytest

from sasprim import ngspice

from bench_stage import failed, rows, staged

FIGURES = ("offset_mv", "offset_down_mv", "delay_rise_us", "delay_fall_us", "delay_us")

# the slewing capacitor of tests/cases/comparator/slewing.spice
SLEW_FARAD = 1e-12


def slew_current(delay, vdd):
    """The current that slews the stand-in from a rail to half the rail in delay seconds."""
    return SLEW_FARAD * vdd / 2 / delay


def run(tmp_path, offset="0", rise=5e-6, fall=5e-6, vdd=2.45, stand_in="comparator/slewing.spice"):
    return staged(tmp_path, "offset", stand_in, vdd=vdd, standin_vos=offset,
                  standin_irise=slew_current(rise, vdd), standin_ifall=slew_current(fall, vdd))


def figures(tmp_path, **settings):
    return ngspice.read_figures(run(tmp_path, **settings), FIGURES)


def printed(tmp_path):
    log = (tmp_path / "offset.out").read_text()
    return [name for name in FIGURES if ngspice.read_values(log, name)]


# offset

@pytest.mark.parametrize("offset, expected", [("2m", 2.0), ("-2m", -2.0)])
def test_offset_reads_with_its_sign(tmp_path, offset, expected):
    read = figures(tmp_path, offset=offset)
    assert read["offset_mv"] == pytest.approx(expected, abs=0.01)
    assert read["offset_down_mv"] == pytest.approx(read["offset_mv"], abs=0.002)


def test_offset_off_the_sweep_grid(tmp_path):
    read = figures(tmp_path, offset="0.73771m")
    assert read["offset_mv"] == pytest.approx(0.73771, abs=0.002)
    assert read["offset_down_mv"] == pytest.approx(0.73771, abs=0.002)


# delay

@pytest.mark.parametrize("vdd", [2.45, 2.9])
def test_delay_reads_back_on_both_rails(tmp_path, vdd):
    read = figures(tmp_path, offset="1m", vdd=vdd)
    assert read["delay_rise_us"] == pytest.approx(5.0, rel=0.05)
    assert read["delay_fall_us"] == pytest.approx(5.0, rel=0.05)
    assert read["delay_us"] == pytest.approx(5.0, rel=0.05)


@pytest.mark.parametrize("rise, fall", [(3e-6, 6e-6), (6e-6, 3e-6)])
def test_delay_is_the_slower_edge(tmp_path, rise, fall):
    read = figures(tmp_path, offset="-1m", rise=rise, fall=fall)
    assert read["delay_rise_us"] == pytest.approx(rise * 1e6, rel=0.05)
    assert read["delay_fall_us"] == pytest.approx(fall * 1e6, rel=0.05)
    assert read["delay_us"] == pytest.approx(6.0, rel=0.05)


def test_delay_past_the_limit_is_still_measured(tmp_path):
    read = figures(tmp_path, rise=12e-6, fall=12e-6)
    assert read["delay_us"] == pytest.approx(12.0, rel=0.05)
    assert failed("offset", read) == ["comparator_delay"]


# rows

GOOD = {"offset_mv": 0.0, "offset_down_mv": 0.0, "delay_rise_us": 0.5, "delay_fall_us": 1.0, "delay_us": 1.0}


def test_good_figures_pass():
    assert failed("offset", GOOD) == []


@pytest.mark.parametrize("figure, limit", [("delay_us", 10.0), ("offset_mv", 1.0), ("offset_mv", -1.0)])
def test_rows_catch_a_figure_just_past_each_limit(figure, limit):
    outward = 1e-3 if limit > 0 else -1e-3
    name = "comparator_delay" if figure == "delay_us" else "comparator_offset_nominal"
    assert failed("offset", dict(GOOD, **{figure: limit + outward})) == [name]
    assert failed("offset", dict(GOOD, **{figure: limit - outward})) == []


def test_offset_row_is_a_sigma_over_thirty_samples():
    row = rows("offset")["comparator_offset"]
    assert (row["samples"], row["statistic"], row["max"]) == (30, "sigma", 2.0)


def test_rows_hold_at_both_rails():
    assert {name: row["at"] for name, row in rows("offset").items()} == {
        name: {"vdd": [2.45, 2.9]} for name in ("comparator_offset", "comparator_offset_nominal", "comparator_delay")
    }


# runs that must fail

def test_stand_in_without_its_offset_fails(tmp_path):
    vdd = 2.45
    with pytest.raises(ngspice.BenchError):
        staged(tmp_path, "offset", "comparator/slewing.spice", vdd=vdd,
               standin_irise=slew_current(5e-6, vdd), standin_ifall=slew_current(5e-6, vdd))


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(ngspice.BenchError):
        staged(tmp_path, "offset", "comparator/no_such_stand_in.spice", standin_vos="0")


def test_output_that_never_crosses_prints_no_figure(tmp_path):
    with pytest.raises(ngspice.BenchError):
        run(tmp_path, stand_in="comparator/stuck_low.spice")
    assert printed(tmp_path) == []


# an edge slower than its 40 us window leaves a crossing out, and with it every figure
@pytest.mark.parametrize("rise, fall", [(50e-6, 5e-6), (5e-6, 50e-6)])
def test_edge_beyond_the_window_prints_no_figure(tmp_path, rise, fall):
    with pytest.raises(ngspice.BenchError):
        run(tmp_path, rise=rise, fall=fall)
    assert printed(tmp_path) == []
