import math
import shutil

import pytest

from sasprim import matching, ngspice
from sasprim.studies import mirror_study


@pytest.fixture(scope="module")
def kit():
    return matching.models_folder()


@pytest.fixture
def copied(kit, tmp_path):
    for name in (matching.PARAMETER_FILE, matching.SUBCIRCUIT_FILE):
        shutil.copyfile(kit / name, tmp_path / name)
    return tmp_path


def kit_value(kit, name):
    for line in (kit / matching.PARAMETER_FILE).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1] == name:
            return float(words[2])
    raise AssertionError(f"{name} not in the kit file")


def test_values_match_kit_file(kit):
    mismatch = matching.read_mismatch("sg13_hv_pmos", kit)
    assert mismatch.avt == kit_value(kit, "sg13g2_hv_pmos_delvto_mm")
    assert mismatch.abeta == kit_value(kit, "sg13g2_hv_pmos_factuo_mm")
    assert mismatch.sigma_width == pytest.approx(kit_value(kit, "sg13g2_hv_pmos_dw_mm") * 1e6)
    assert mismatch.sigma_length == pytest.approx(kit_value(kit, "sg13g2_hv_pmos_dl_mm") * 1e6)


def test_hand_values(kit):
    mismatch = matching.read_mismatch("sg13_hv_pmos", kit)
    avt = kit_value(kit, "sg13g2_hv_pmos_delvto_mm")
    abeta = kit_value(kit, "sg13g2_hv_pmos_factuo_mm")
    dw = kit_value(kit, "sg13g2_hv_pmos_dw_mm") * 1e6
    dl = kit_value(kit, "sg13g2_hv_pmos_dl_mm") * 1e6
    width, length, units, gm_id = 16.0, 10.0, 2, 8.3

    dvth = math.sqrt(2 * avt**2 / (width * length))
    dbeta = math.sqrt(2 * (abeta**2 / (width * length) + units * dw**2 / width**2 + dl**2 / (units * length**2)))
    current = math.sqrt((gm_id * dvth) ** 2 + dbeta**2)

    assert matching.sigma_delta_vth(mismatch, width, length) == pytest.approx(dvth, rel=1e-12)
    assert matching.sigma_delta_beta(mismatch, width, length, units) == pytest.approx(dbeta, rel=1e-12)
    assert matching.sigma_current(mismatch, width, length, gm_id, units) == pytest.approx(current, rel=1e-12)


def test_missing_folder(tmp_path):
    with pytest.raises(matching.KitModelError):
        matching.read_mismatch("sg13_hv_pmos", tmp_path / "nokit")


def test_missing_parameter_file(copied):
    (copied / matching.PARAMETER_FILE).unlink()
    with pytest.raises(matching.KitModelError):
        matching.read_mismatch("sg13_hv_pmos", copied)


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(matching.KitModelError):
        matching.read_mismatch("sg13_hv_pmos")


def test_unknown_device(copied):
    with pytest.raises(matching.KitModelError):
        matching.read_mismatch("nokit_pmos", copied)


@pytest.mark.parametrize(
    "file, old, new",
    [
        (matching.PARAMETER_FILE, "sg13g2_hv_pmos_delvto_mm  = 0.0045", "sg13g2_hv_pmos_delvto_mm  = abc"),
        (matching.PARAMETER_FILE, "sg13g2_hv_pmos_factuo_mm", "sg13g2_hv_pmos_factuo_gone"),
        (matching.PARAMETER_FILE, "sg13g2_hv_pmos_dw_mm      = 3e-9", "sg13g2_hv_pmos_dw_mm      = -3e-9"),
        (matching.SUBCIRCUIT_FILE, "sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)", "sg13g2_hv_pmos_delvto_mm"),
        (matching.SUBCIRCUIT_FILE, "+ l='agauss(l, sg13g2_hv_pmos_dl_mm", "+ l='agauss(l, sg13g2_hv_nmos_dl_mm"),
        (matching.SUBCIRCUIT_FILE, "+ w='agauss(w, sg13g2_hv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'", "+ w=w"),
        (matching.SUBCIRCUIT_FILE, "factuo='agauss(1, sg13g2_hv_pmos_factuo_mm/sqrt(m*l*w*1e12)", "factuo=1"),
    ],
)
def test_garbled_file(copied, file, old, new):
    path = copied / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(matching.KitModelError):
        matching.read_mismatch("sg13_hv_pmos", copied)


@pytest.mark.parametrize(
    "sigmas, passes",
    [
        ([0.00501], False),
        ([0.00499], True),
        ([0.00501, 0.004], False),
        ([0.004, 0.00501], False),
        ([0.00499, 0.004], True),
        ([0.004, 0.00499], True),
    ],
)
def test_limit(sigmas, passes):
    assert matching.mirror_passes(sigmas) is passes


@pytest.mark.parametrize("sigmas", [[], [float("nan")], [0.004, float("inf")], [-0.001]])
def test_limit_bad_input(sigmas):
    with pytest.raises(ValueError):
        matching.mirror_passes(sigmas)


@pytest.mark.parametrize("width, length", [(0.29, 1.0), (8.005, 10.0), (8.0, 10.001), (8.0, 0.0),
                                           (10.01, 10.0), (8.0, 10.01), (8.0, 0.39)])
def test_unit_rejected(width, length):
    with pytest.raises(ValueError):
        matching.check_unit(width, length)


@pytest.mark.parametrize("width, length", [(0.3, 1.0), (8.0, 10.0), (10.0, 0.4)])
def test_unit_accepted(width, length):
    matching.check_unit(width, length)


@pytest.mark.parametrize("length, passes", [(0.44, False), (0.45, True), (10.0, True), (10.01, False)])
def test_nmos_length_range(length, passes):
    if passes:
        matching.check_unit(1.0, length, "sg13_hv_nmos")
    else:
        with pytest.raises(ValueError, match="sg13_hv_nmos"):
            matching.check_unit(1.0, length, "sg13_hv_nmos")


def test_figures_missing_or_garbled():
    log = "vsg = 0.86\nvth = 0.69\n"
    assert ngspice.read_figures(log, ("vsg", "vth")) == {"vsg": 0.86, "vth": 0.69}
    with pytest.raises(RuntimeError):
        ngspice.read_figures(log, ("vsg", "vdsat"))
    with pytest.raises(RuntimeError):
        ngspice.read_figures("vsg = \nvth = 0.69\n", ("vsg", "vth"))
    with pytest.raises(RuntimeError):
        ngspice.read_figures("vsg = nan\n", ("vsg",))


def test_short_bench_run(tmp_path):
    mismatch, figures = mirror_study.run(tmp_path, 8.0, 10.0, 1, samples=4, seed=1)
    assert figures["id"] == pytest.approx(1e-6, rel=1e-3)
    assert 0 < figures["vdsat"] < figures["vsg"]
    assert 0 < figures["sigma_i6_i5"] < 0.05
    assert (tmp_path / ".spiceinit").exists()
