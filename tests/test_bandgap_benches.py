import os
import shlex
import subprocess
import tomllib

import pytest

from sasprim import ngspice

from bench_stage import CASES, ROOT, failed, rows, staged

TEMP_FIGURES = ("drift_mv", "vref_v", "opout_v", "line_mv")
POST_FIGURES = ("model_error_mv", "delta_error_mv")
START_FIGURES = ("ready_edges", "dip_edges", "ready_rail_v", "vref_margin_mv", "startup_off_na")

# the rail sweep of vref_temp and the divider ratio of bandgap_start
LINE_SPAN = 3.6 - 2.45
TAP = 58 / 153

SHAPE = {
    "standin_vref": 1.05, "standin_bow": 0, "standin_slope": 0, "standin_line": 0,
    "standin_model_cold": 0, "standin_model_hot": 0, "standin_delta": 0, "standin_opout": 2.1,
}
# the bandgap benches turn the kit's npn13G2 self-heating off, so each stand-in holds one idle unit
KIT = (("cornerHBT.lib", "hbt_typ"),)

READY = {
    "standin_vref": 1.05, "standin_vref_slope": 1000, "standin_vref_rail": 1.2,
    "standin_ready_rail": 2.0, "standin_ioff": "7n",
}

def post_command():
    config = tomllib.loads((ROOT / "signoff" / "supply_monitor.toml").read_text())
    bench, = [bench for bench in config["bench"] if bench["name"] == "vref_temp"]
    return shlex.split(bench["post"])


def post(tmp_path, log):
    """The bench's post script as signoff runs it, on a run.log in its own folder."""
    folder = tmp_path / "post"
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text(log)
    completed = subprocess.run(post_command(), cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                               capture_output=True, text=True)
    if completed.returncode != 0:
        raise ngspice.BenchError(f"post script exited with {completed.returncode}: {completed.stderr.strip()}")
    return completed.stdout


def vref_temp(tmp_path, stand_in="bandgap/shaped.spice", vdd=3.3, **shape):
    log = staged(tmp_path, "vref_temp", stand_in, vdd=vdd, **dict(SHAPE, **shape), kit=KIT)
    figures = ngspice.read_figures(log, TEMP_FIGURES)
    figures.update(ngspice.read_figures(post(tmp_path, log), POST_FIGURES))
    return figures


def bandgap_start(tmp_path, stand_in="bandgap/ready.spice", ramp="1m", vdd=3.3, **settings):
    defaults = READY if stand_in == "bandgap/ready.spice" else {}
    log = staged(tmp_path, "bandgap_start", stand_in, vdd=vdd, ramp=ramp, **dict(defaults, **settings), kit=KIT)
    return ngspice.read_figures(log, START_FIGURES)


def printed(tmp_path):
    log = (tmp_path / "bandgap_start.out").read_text()
    return [name for name in START_FIGURES if ngspice.read_values(log, name)]


def without_net(tmp_path, net):
    """shaped.spice with one of the probed inner nets renamed."""
    text = (CASES / "bandgap" / "shaped.spice").read_text()
    old = f"b{net} {net} VSS"
    assert old in text
    path = tmp_path / f"without_{net}.spice"
    path.write_text(text.replace(old, f"b{net} {net}_renamed VSS").replace(f"v({net}, VSS)", f"v({net}_renamed, VSS)"))
    return path


# vref_temp: drift over temperature

@pytest.mark.parametrize("bow", ["3m", "-3m"])
def test_bowed_reference_reads_its_drift(tmp_path, bow):
    assert vref_temp(tmp_path, standin_bow=bow)["drift_mv"] == pytest.approx(3.0, abs=0.002)


@pytest.mark.parametrize("slope", ["50u", "-50u"])
def test_tilted_reference_reads_its_drift(tmp_path, slope):
    assert vref_temp(tmp_path, standin_slope=slope)["drift_mv"] == pytest.approx(4.0, abs=0.002)


# a bow whose top lies between two points of the 10 C grid reads short
@pytest.mark.xfail(strict=True, reason="vref_temp samples drift_mv every 10 C, so a top at 45 C reads 1.2 percent low")
def test_drift_between_the_grid_points(tmp_path):
    # the bow of 4 mV and a tilt of 25 uV/K put the top at 45 C, 5.0625 mV above 0 C and 62.5 uV above 40 and 50 C
    read = vref_temp(tmp_path, standin_bow="4m", standin_slope="25u")
    assert read["drift_mv"] == pytest.approx(5.0625, rel=1e-3)


# vref_temp: the rail

@pytest.mark.parametrize("line", ["1.5m", "-1.5m"])
def test_line_reads_within_a_percent(tmp_path, line):
    assert vref_temp(tmp_path, standin_line=line)["line_mv"] == pytest.approx(1.5 * LINE_SPAN, rel=0.01)


def test_line_spans_the_whole_rail(tmp_path):
    assert vref_temp(tmp_path, standin_line="1.5m")["line_mv"] == pytest.approx(1.5 * LINE_SPAN, rel=1e-3)


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_vref_and_opout_read_at_the_corner_rail(tmp_path, vdd):
    read = vref_temp(tmp_path, vdd=vdd, standin_vref=1.043, standin_line="2m", standin_opout=1.87)
    assert read["vref_v"] == pytest.approx(1.043 + 2e-3 * (vdd - 3.3), abs=1e-6)
    assert read["opout_v"] == pytest.approx(1.87, abs=1e-6)


def test_vref_reads_at_27_c(tmp_path):
    # 1.05 - 2 mV (13 / 40)^2 = 1.04978875 V
    assert vref_temp(tmp_path, standin_bow="2m")["vref_v"] == pytest.approx(1.04978875, abs=1e-6)


# vref_temp: the recompute from the printed points

@pytest.mark.parametrize("cold, hot", [("-3m", "8m"), ("8m", "-3m")])
def test_model_error_is_the_larger_end(tmp_path, cold, hot):
    assert vref_temp(tmp_path, standin_model_cold=cold, standin_model_hot=hot)["model_error_mv"] == pytest.approx(
        8.0, abs=0.01)


@pytest.mark.parametrize("delta", ["1.5m", "-1.5m"])
def test_delta_error_reads_its_size(tmp_path, delta):
    read = vref_temp(tmp_path, standin_delta=delta, standin_model_cold="-5m", standin_model_hot="-16m")
    assert read["delta_error_mv"] == pytest.approx(1.5, abs=0.01)
    assert read["model_error_mv"] == pytest.approx(16.0, abs=0.01)


def test_sound_reference_meets_every_row(tmp_path):
    read = vref_temp(tmp_path, standin_bow="3m", standin_line="1m", standin_model_hot="-16m", standin_delta="0.5m")
    assert failed("vref_temp", read) == []


@pytest.mark.parametrize("settings, row", [
    ({"standin_bow": "5.02m"}, "vref_drift"),
    ({"standin_line": f"{2.02e-3 / LINE_SPAN}"}, "vref_line"),
    ({"standin_vref": 1.0195}, "vref_window"),
    ({"standin_vref": 1.0705}, "vref_window"),
    ({"standin_model_hot": "-20.05m"}, "vref_model_error"),
    ({"standin_delta": "2.05m"}, "vref_delta_error"),
])
def test_reference_just_past_a_row_fails_it(tmp_path, settings, row):
    assert failed("vref_temp", vref_temp(tmp_path, **settings)) == [row]


# vref_temp: runs that must fail

@pytest.mark.parametrize("net", ["a", "e2", "e3"])
def test_missing_inner_net_fails(tmp_path, net):
    with pytest.raises(ngspice.BenchError, match=rf"no such vector as v\(xdut\.{net}\)"):
        staged(tmp_path, "vref_temp", without_net(tmp_path, net), **SHAPE, kit=KIT)
    with pytest.raises(ngspice.BenchError, match="4 values after vref_point"):
        post(tmp_path, (tmp_path / "vref_temp.out").read_text())


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(ngspice.BenchError):
        staged(tmp_path, "vref_temp", "bandgap/no_such_stand_in.spice", **SHAPE, kit=KIT)


def test_stand_in_without_its_shape_fails(tmp_path):
    with pytest.raises(ngspice.BenchError):
        staged(tmp_path, "vref_temp", "bandgap/shaped.spice", kit=KIT)


def test_reference_that_never_reports_ready_fails(tmp_path):
    try:
        read = vref_temp(tmp_path, stand_in="bandgap/never_ready.spice")
    except ngspice.BenchError:
        return
    assert failed("vref_temp", read) != []


# bandgap_start: the ready rail

@pytest.mark.parametrize("ramp, vdd", [
    ("1m", 3.0), ("1m", 3.3), ("1m", 3.6), ("100m", 3.0), ("100m", 3.3), ("100m", 3.6),
])
def test_ready_rail_reads_back(tmp_path, ramp, vdd):
    read = bandgap_start(tmp_path, ramp=ramp, vdd=vdd)
    assert read["ready_rail_v"] == pytest.approx(2.0, abs=0.003)
    assert read["ready_edges"] == 1
    assert failed("bandgap_start", read) == []


@pytest.mark.parametrize("rail, broken", [(2.29, []), (2.31, ["ready_rail"])])
def test_ready_rail_about_its_limit(tmp_path, rail, broken):
    assert failed("bandgap_start", bandgap_start(tmp_path, standin_ready_rail=rail)) == broken


# bandgap_start: edges

BOUNCE = {"standin_ready_rail": 1.6, "standin_drop_rail": 1.9, "standin_again_rail": 2.1}


def test_ready_that_rises_twice_fails_its_row(tmp_path):
    read = bandgap_start(tmp_path, "bandgap/bouncing.spice", **BOUNCE)
    assert (read["ready_edges"], read["dip_edges"]) == (3, 6)
    assert failed("bandgap_start", read) == ["ready_dip_edges", "ready_edges"]


@pytest.mark.xfail(strict=True, reason="ready_edges counts crossings both ways, as its row does, so rise, fall and rise read 3, not the 2 of this case")
def test_ready_that_rises_twice_reads_two_edges(tmp_path):
    assert bandgap_start(tmp_path, "bandgap/bouncing.spice", **BOUNCE)["ready_edges"] == 2


def test_dip_below_the_ready_rail_reads_two_edges(tmp_path):
    assert bandgap_start(tmp_path)["dip_edges"] == 2


def test_ready_that_holds_through_the_dip_fails_its_row(tmp_path):
    read = bandgap_start(tmp_path, standin_ready_rail=0.7, standin_vref_rail=0.5)
    assert read["dip_edges"] == 0
    assert failed("bandgap_start", read) == ["ready_dip_edges"]


def test_ready_low_at_the_dip_prints_no_dip_edges(tmp_path):
    with pytest.raises(ngspice.BenchError, match="no dip_edges"):
        bandgap_start(tmp_path, "bandgap/drops.spice", standin_ready_rail=2.0, standin_drop_time="1.1m")
    assert "no dip_edges: REF_OK is low" in (tmp_path / "bandgap_start.out").read_text()
    assert "dip_edges" not in printed(tmp_path)


# bandgap_start: margin of VREF over the tap

@pytest.mark.parametrize("slope, expected", [
    (1000, 1.05 - TAP * 2.6),
    (1, 2.0 - 1.2 - TAP * 2.0),
])
def test_margin_is_the_least_over_the_ready_time(tmp_path, slope, expected):
    # a step of VREF at 1.2 V leaves the least at 2.6 V, and VREF = rail - 1.2 V leaves it at the ready rail
    read = bandgap_start(tmp_path, standin_vref_slope=slope)
    assert read["vref_margin_mv"] == pytest.approx(expected * 1e3, abs=1.0)


def test_ready_before_vref_gives_a_negative_margin(tmp_path):
    read = bandgap_start(tmp_path, standin_vref_rail=2.2, standin_ready_rail=1.8)
    assert read["vref_margin_mv"] == pytest.approx(-TAP * 2.2 * 1e3, abs=1.0)
    assert failed("bandgap_start", read) == ["vref_margin"]


@pytest.mark.parametrize("margin, broken", [(0.0205, []), (0.0195, ["vref_margin"])])
def test_margin_about_its_limit(tmp_path, margin, broken):
    # the least margin lies at 2.6 V and reads up to 0.4 mV high on the 1 ms ramp
    read = bandgap_start(tmp_path, standin_vref=TAP * 2.6 + margin)
    assert failed("bandgap_start", read) == broken


# bandgap_start: start-up current at the end

@pytest.mark.parametrize("current", ["7n", "-7n"])
def test_startup_current_reads_its_size(tmp_path, current):
    assert bandgap_start(tmp_path, standin_ioff=current)["startup_off_na"] == pytest.approx(7.0, abs=1e-3)


@pytest.mark.parametrize("current, broken", [("9.9n", []), ("10.1n", ["startup_off"])])
def test_startup_current_about_its_limit(tmp_path, current, broken):
    assert failed("bandgap_start", bandgap_start(tmp_path, standin_ioff=current)) == broken


# bandgap_start: runs that must fail

def test_ready_that_never_rises_fails(tmp_path):
    with pytest.raises(ngspice.BenchError, match="ready_time"):
        bandgap_start(tmp_path, "bandgap/never_ready.spice")


def test_ready_high_from_power_up_fails(tmp_path):
    with pytest.raises(ngspice.BenchError, match="ready_time"):
        bandgap_start(tmp_path, standin_ready_rail=-1)


def test_missing_stand_in_fails_the_start(tmp_path):
    with pytest.raises(ngspice.BenchError):
        bandgap_start(tmp_path, "bandgap/no_such_stand_in.spice")


# rows

TEMP_GOOD = {"drift_mv": 3.0, "vref_v": 1.045, "opout_v": 2.1, "line_mv": 1.0,
             "model_error_mv": 16.0, "delta_error_mv": 0.5}
START_GOOD = {"ready_edges": 1.0, "dip_edges": 2.0, "ready_rail_v": 2.0, "vref_margin_mv": 60.0,
              "startup_off_na": 1.0}
PAST = 1e-3


def test_good_figures_pass():
    assert failed("vref_temp", TEMP_GOOD) == []
    assert failed("bandgap_start", START_GOOD) == []


GOOD = {"vref_temp": TEMP_GOOD, "bandgap_start": START_GOOD}


@pytest.mark.parametrize("row, bound, limit", [
    ("vref_drift", "max", 5), ("vref_window", "min", 1.02), ("vref_window", "max", 1.07), ("vref_line", "max", 2),
    ("vref_model_error", "max", 20), ("vref_delta_error", "max", 2), ("ready_rail", "max", 2.3),
    ("ready_edges", "min", 1), ("ready_edges", "max", 1), ("ready_dip_edges", "min", 2), ("ready_dip_edges", "max", 2),
    ("vref_margin", "min", 20), ("startup_off", "max", 10),
])
def test_rows_catch_a_figure_just_past_each_limit(row, bound, limit):
    bench = "vref_temp" if row in rows("vref_temp") else "bandgap_start"
    table = rows(bench)[row]
    assert table[bound] == limit
    figure = table["figure"].split(".", 1)[1]
    outward = PAST if bound == "max" else -PAST
    assert failed(bench, dict(GOOD[bench], **{figure: limit + outward})) == [row]
    if table.get("min") != table.get("max"):
        assert failed(bench, dict(GOOD[bench], **{figure: limit - outward})) == []


def test_edge_counts_past_by_a_whole_edge_fail():
    for count in (0, 2):
        assert failed("bandgap_start", dict(START_GOOD, ready_edges=count)) == ["ready_edges"]
    for count in (1, 3):
        assert failed("bandgap_start", dict(START_GOOD, dip_edges=count)) == ["ready_dip_edges"]


def test_start_rows_hold_on_both_ramps():
    assert {name: row["at"] for name, row in rows("bandgap_start").items()} == {
        name: {"ramp": ["1m", "100m"]}
        for name in ("ready_rail", "ready_edges", "ready_dip_edges", "vref_margin", "startup_off")
    }

