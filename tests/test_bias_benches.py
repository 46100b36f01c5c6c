import pytest

from sasprim import ngspice

from bench_stage import failed, rows, staged

BIAS = ("i_ot_ua", "i_ol_ua", "i_ct_ua", "i_cl_ua", "i_rd_ua", "idd_ua")
START = ("v_on_v", "on_ratio", "i_top_ua")


# bias

def test_bias_reads_every_current_with_its_sense(tmp_path):
    figures = ngspice.read_figures(staged(tmp_path, "bias", "bias/turns_on.spice"), BIAS)
    assert figures == {
        "i_ot_ua": pytest.approx(0.5, rel=1e-3),
        "i_ol_ua": pytest.approx(1.0, rel=1e-3),
        "i_ct_ua": pytest.approx(1.0, rel=1e-3),
        "i_cl_ua": pytest.approx(1.1, rel=1e-3),
        "i_rd_ua": pytest.approx(0.25, rel=1e-3),
        "idd_ua": pytest.approx(1.2, rel=1e-3),
    }
    assert failed("bias", figures) == []


def test_rows_catch_a_current_just_past_each_limit():
    good = {"i_ot_ua": 0.5, "i_ol_ua": 1.0, "i_ct_ua": 1.0, "i_cl_ua": 1.0, "i_rd_ua": 0.25, "idd_ua": 1.2}
    for name, row in rows("bias").items():
        figure = row["figure"].split(".", 1)[1]
        for bound, step in (("min", -1e-3), ("max", 1e-3)):
            if bound in row:
                assert failed("bias", dict(good, **{figure: row[bound] + step})) == [name]


def test_bias_below_the_turn_on_rail_reads_nothing(tmp_path):
    figures = ngspice.read_figures(staged(tmp_path, "bias", "bias/turns_on.spice", vdd=1.4), BIAS)
    assert all(abs(value) < 1e-3 for value in figures.values())


# bias_start

@pytest.mark.parametrize("ramp", ["1m", "100m"])
def test_start_rail_read_back(tmp_path, ramp):
    figures = ngspice.read_figures(staged(tmp_path, "bias_start", "bias/turns_on.spice", ramp=ramp), START)
    assert figures["v_on_v"] == pytest.approx(1.50, abs=0.010)
    assert figures["on_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert figures["i_top_ua"] == pytest.approx(1.0, rel=1e-3)
    assert failed("bias_start", figures) == []


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_start_rail_does_not_follow_the_final_rail(tmp_path, vdd):
    figures = ngspice.read_figures(
        staged(tmp_path, "bias_start", "bias/turns_on.spice", vdd=vdd, ramp="1m"), START)
    assert figures["v_on_v"] == pytest.approx(1.50, abs=0.010)


@pytest.mark.parametrize("ramp", ["1m", "100m"])
def test_turning_off_after_the_ramp_fails_stays_on(tmp_path, ramp):
    figures = ngspice.read_figures(staged(tmp_path, "bias_start", "bias/turns_off.spice", ramp=ramp), START)
    assert failed("bias_start", figures) == ["bias_stays_on"]


def test_a_generator_that_never_starts_fails_its_current(tmp_path):
    log = staged(tmp_path, "bias_start", "bias/never_on.spice", ramp="1m")
    assert failed("bias_start", ngspice.read_figures(log, START)) == ["bias_start_current"]


def test_missing_stand_in_fails(tmp_path):
    with pytest.raises(ngspice.BenchError):
        staged(tmp_path, "bias", "bias/no_such_stand_in.spice")
