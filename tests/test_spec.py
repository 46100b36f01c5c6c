import copy
import shutil
from pathlib import Path

import pytest
import yaml

from sasprim.bounds import Bound, kit_root, unit_bounds
from sasprim.patterns import Placement
from sasprim.spec import GuardRing, Spec, SpecError, load_spec

CASES = Path(__file__).parent / "cases"
MIRROR = CASES / "good_mirror.yaml"


def mirror(**changes):
    data = yaml.safe_load(MIRROR.read_text())
    for dotted, value in changes.items():
        *parents, last = dotted.split("__")
        table = data
        for name in parents:
            table = table[name]
        if value is None:
            del table[last]
        else:
            table[last] = value
    return data


def error_key(source):
    with pytest.raises(SpecError) as info:
        load_spec(source)
    return info.value.key


# good specs

def test_mirror_loads():
    spec = load_spec(MIRROR)
    assert isinstance(spec, Spec)
    assert spec.name == "core_mirror"
    assert spec.kit == "ihp-sg13g2"
    assert spec.device == "sg13_hv_pmos"
    assert spec.unit == {"w": 4.0, "l": 10.0, "ng": 1}
    assert spec.ratio == (1, 1, 1)
    assert spec.groups == ("PM5", "PM6", "PM7")
    assert spec.pattern == "common_centroid"
    assert spec.dummies is True
    assert spec.guard_ring == GuardRing("ntap", 2.0)
    assert spec.ports == ("VDD", "PGATE", "D5", "D6", "D7")
    assert spec.nets["PM6"] == {"d": "D6", "g": "PGATE", "s": "VDD", "b": "VDD"}
    assert spec.nets["dummy"]["g"] == "VDD"


def test_sources_agree():
    from_path = load_spec(MIRROR)
    assert load_spec(str(MIRROR)) == from_path
    assert load_spec(MIRROR.read_text()) == from_path
    assert load_spec(mirror()) == from_path


def test_dict_not_changed():
    data = mirror()
    before = copy.deepcopy(data)
    load_spec(data)
    assert data == before


def test_spec_is_frozen():
    spec = load_spec(MIRROR)
    with pytest.raises(AttributeError):
        spec.name = "other"


def test_placement():
    placement = load_spec(MIRROR).placement()
    assert isinstance(placement, Placement)
    assert (placement.rows, placement.cols) == (4, 5)
    assert placement.groups == ("PM5", "PM6", "PM7")
    assert placement.multiplier == 2


def test_bipolar_loads():
    spec = load_spec(CASES / "good_bipolar.yaml")
    assert spec.unit == {"Nx": 1}
    placement = spec.placement()
    assert (placement.rows, placement.cols) == (7, 7)
    assert placement.grid[3][3] == "Q1"


def test_rppd_without_ring_or_dummies():
    spec = load_spec(CASES / "good_rppd.yaml")
    assert spec.guard_ring == GuardRing("none", None)
    assert "dummy" not in spec.nets
    assert spec.placement().count("R2") == 114


def test_exponent_float_in_yaml():
    text = MIRROR.read_text().replace("w: 4.0", "w: 4e-1")
    assert load_spec(text).unit["w"] == pytest.approx(0.4)


def test_loading_writes_nothing(tmp_path):
    path = tmp_path / "core_mirror.yaml"
    path.write_text(MIRROR.read_text())
    load_spec(path)
    load_spec(path).placement()
    assert [item.name for item in tmp_path.iterdir()] == ["core_mirror.yaml"]


# bad case files

@pytest.mark.parametrize("case, key", [
    ("bad_kit.yaml", "kit"),
    ("bad_yaml.yaml", "yaml"),
    ("bad_device.yaml", "device"),
    ("missing_key.yaml", "pattern"),
    ("unknown_key.yaml", "orientation"),
    ("zero_width.yaml", "unit.w"),
    ("bad_unit_key.yaml", "unit.nf"),
    ("bad_pattern.yaml", "pattern"),
    ("unplaceable.yaml", "ratio"),
    ("bad_groups.yaml", "groups"),
    ("net_not_port.yaml", "nets.PM6.d"),
    ("missing_net_group.yaml", "nets.PM7"),
    ("tiny_width.yaml", "unit.w"),
    ("long_pmos.yaml", "unit.l"),
    ("ptap_around_pmos.yaml", "guard_ring.kind"),
])
def test_bad_case(case, key):
    assert error_key(CASES / case) == key


def test_message_names_key():
    with pytest.raises(SpecError) as info:
        load_spec(CASES / "zero_width.yaml")
    assert str(info.value) == "unit.w: must be positive, got 0"


def test_nokit_message():
    with pytest.raises(SpecError, match=r"^kit: .*nokit"):
        load_spec(CASES / "bad_kit.yaml")


def test_spec_error_is_value_error():
    assert issubclass(SpecError, ValueError)


def test_missing_file():
    assert error_key(CASES / "no_such_spec.yaml") == "file"


# yaml input

@pytest.mark.parametrize("text", [
    "just a sentence",
    "- a\n- list\n",
    "name: a\nname: b\n",
    "",
])
def test_not_a_spec_mapping(text):
    assert error_key(text) == "yaml"


# limits just past and just inside

@pytest.mark.parametrize("key", ["unit__w", "unit__l", "guard_ring__pitch"])
@pytest.mark.parametrize("value", [0, 0.0, -1e-9, -4.0])
def test_size_not_positive(key, value):
    assert error_key(mirror(**{key: value})) == key.replace("__", ".")


def test_tiny_pitch_passes():
    load_spec(mirror(guard_ring__pitch=1e-9))


@pytest.mark.parametrize("key", ["unit__w", "unit__l"])
def test_tiny_unit_is_refused(key):
    assert error_key(mirror(**{key: 1e-9})) == key.replace("__", ".")


@pytest.mark.parametrize("value", ["4.0", True, None, float("nan"), float("inf")])
def test_size_not_a_number(value):
    data = mirror()
    data["unit"]["w"] = value
    assert error_key(data) == "unit.w"


@pytest.mark.parametrize("value", [0, -1, 1.5, 2.0, True])
def test_ng_not_positive_integer(value):
    assert error_key(mirror(unit__ng=value)) == "unit.ng"


def test_ng_two_passes():
    assert load_spec(mirror(unit__ng=2)).unit["ng"] == 2


# unit keys per device

def test_unit_key_missing():
    assert error_key(mirror(unit__l=None)) == "unit.l"


def test_npn_needs_nx():
    data = yaml.safe_load((CASES / "good_bipolar.yaml").read_text())
    data["unit"] = {"w": 1.0}
    assert error_key(data) == "unit.w"
    data["unit"] = {}
    assert error_key(data) == "unit.Nx"
    data["unit"] = {"Nx": 0}
    assert error_key(data) == "unit.Nx"


def test_rppd_has_no_ng():
    data = yaml.safe_load((CASES / "good_rppd.yaml").read_text())
    data["unit"]["ng"] = 1
    assert error_key(data) == "unit.ng"


# top-level keys

@pytest.mark.parametrize("key", [
    "name", "kit", "device", "unit", "ratio", "groups",
    "pattern", "dummies", "guard_ring", "ports", "nets",
])
def test_every_key_required(key):
    assert error_key(mirror(**{key: None})) == key


@pytest.mark.parametrize("key, value", [
    ("name", "core mirror"),
    ("device", "nfet_03v3"),
    ("dummies", "maybe"),
    ("ports", []),
    ("ports", ["VDD", "VDD"]),
])
def test_bad_value(key, value):
    assert error_key(mirror(**{key: value})) == key


# ratio and groups

@pytest.mark.parametrize("ratio", [[1, 0, 1], [1, -1, 1], [1, 1.5, 1], [1, True, 1], [], "1:1:1"])
def test_bad_ratio(ratio):
    assert error_key(mirror(ratio=ratio)) == "ratio"


def test_groups_count_must_match_ratio():
    assert error_key(mirror(ratio=[1, 1])) == "groups"


@pytest.mark.parametrize("groups", [["PM5", "PM5", "PM7"], ["PM5", "PM6", "dummy"]])
def test_bad_groups(groups):
    assert error_key(mirror(groups=groups)) == "groups"


def test_unplaceable_ratio_is_ratio_error():
    data = mirror(pattern="cross_quad", ratio=[1, 2], groups=["PM5", "PM6"])
    del data["nets"]["PM7"]
    assert error_key(data) == "ratio"


# guard ring

def test_ring_kind_unknown():
    assert error_key(mirror(guard_ring__kind="ntap1")) == "guard_ring.kind"


def test_ring_needs_pitch():
    assert error_key(mirror(guard_ring__pitch=None)) == "guard_ring.pitch"


def test_ring_none_needs_no_pitch():
    spec = load_spec(mirror(guard_ring={"kind": "none"}))
    assert spec.guard_ring.kind == "none"


def test_ring_unknown_key():
    assert error_key(mirror(guard_ring__width=1.0)) == "guard_ring.width"


# nets

def test_net_terminal_missing():
    assert error_key(mirror(nets__PM5__b=None)) == "nets.PM5.b"


def test_net_terminal_unknown():
    assert error_key(mirror(nets__PM5__c="VDD")) == "nets.PM5.c"


def test_dummy_nets_required_when_dummies_on():
    assert error_key(mirror(nets__dummy=None)) == "nets.dummy"


def test_dummy_nets_refused_when_dummies_off():
    assert error_key(mirror(dummies=False)) == "nets.dummy"


def test_dummy_net_must_be_port():
    assert error_key(mirror(nets__dummy__g="VSS")) == "nets.dummy.g"


def test_unknown_net_group():
    nets = {"d": "D7", "g": "PGATE", "s": "VDD", "b": "VDD"}
    assert error_key(mirror(nets__PM8=nets)) == "nets.PM8"


# unit sizes within the kit's stated ranges

BASES = {
    "sg13_hv_pmos": lambda: mirror(),
    "sg13_hv_nmos": lambda: mirror(device="sg13_hv_nmos", guard_ring__kind="ptap"),
    "npn13G2": lambda: yaml.safe_load((CASES / "good_bipolar.yaml").read_text()),
    "rppd": lambda: yaml.safe_load((CASES / "good_rppd.yaml").read_text()),
    "cap_cmim": lambda: {**yaml.safe_load((CASES / "good_rppd.yaml").read_text()),
                         "device": "cap_cmim", "unit": {"w": 5.0, "l": 5.0}},
}


def sized(device, **unit):
    data = BASES[device]()
    data["unit"].update(unit)
    return data


def test_kit_bounds_as_read_by_hand():
    # from the kit's Magic generator defaults and the model headers
    mos = "ihp-sg13g2-fet.tcl, cornerMOShv.lib"
    assert unit_bounds("sg13_hv_nmos") == {"w": Bound(0.30, 10.0, mos), "l": Bound(0.45, 10.0, mos)}
    assert unit_bounds("sg13_hv_pmos") == {"w": Bound(0.30, 10.0, mos), "l": Bound(0.40, 10.0, mos)}
    assert unit_bounds("npn13G2") == {"Nx": Bound(1, 10, "sg13g2_hbt_mod.lib")}
    res, cap = "ihp-sg13g2-res.tcl", "ihp-sg13g2-cap.tcl"
    assert unit_bounds("rppd") == {"w": Bound(0.5, None, res), "l": Bound(0.5, None, res)}
    assert unit_bounds("cap_cmim") == {"w": Bound(2.0, 30.0, cap), "l": Bound(2.0, 30.0, cap)}


@pytest.mark.parametrize("device, key, inside, outside", [
    ("sg13_hv_pmos", "w", 0.30, 0.295),
    ("sg13_hv_pmos", "w", 10.0, 10.005),
    ("sg13_hv_pmos", "l", 0.40, 0.395),
    ("sg13_hv_pmos", "l", 10.0, 10.005),
    ("sg13_hv_nmos", "w", 0.30, 0.295),
    ("sg13_hv_nmos", "w", 10.0, 10.005),
    ("sg13_hv_nmos", "l", 0.45, 0.445),
    ("sg13_hv_nmos", "l", 10.0, 10.005),
    ("npn13G2", "Nx", 10, 11),
    ("npn13G2", "Nx", 1, 0),
    ("rppd", "w", 0.5, 0.495),
    ("rppd", "l", 0.5, 0.495),
    ("cap_cmim", "w", 2.0, 1.995),
    ("cap_cmim", "l", 30.0, 30.005),
])
def test_unit_size_bound(device, key, inside, outside):
    assert load_spec(sized(device, **{key: inside})).unit[key] == inside
    assert error_key(sized(device, **{key: outside})) == f"unit.{key}"


def test_rppd_has_no_upper_bound():
    assert load_spec(sized("rppd", l=500.0)).unit["l"] == 500.0


def test_bound_messages():
    with pytest.raises(SpecError, match=r"^unit\.w: 0\.0001 um is below 0\.3 um, the least for sg13_hv_pmos"):
        load_spec(CASES / "tiny_width.yaml")
    with pytest.raises(SpecError, match=r"^unit\.l: 100 um is above 10 um, the greatest for sg13_hv_pmos"
                                        r" in the kit \(ihp-sg13g2-fet\.tcl, cornerMOShv\.lib\)"):
        load_spec(CASES / "long_pmos.yaml")


@pytest.mark.parametrize("case", ["tiny_width.yaml", "long_pmos.yaml", "ptap_around_pmos.yaml"])
def test_refused_spec_renders_nothing(tmp_path, case):
    from sasprim.render import main
    good = Path(__file__).parent.parent / "specs" / "core_resistors.yaml"
    args = [str(good), str(CASES / case), "--cells", str(tmp_path / "c"), "--layout", str(tmp_path / "l")]
    assert main(args) == 1
    assert not (tmp_path / "c").exists()
    assert not (tmp_path / "l").exists()


# kit files missing or garbled

KIT_FILES = (
    "magic/ihp-sg13g2-fet.tcl",
    "magic/ihp-sg13g2-res.tcl",
    "magic/ihp-sg13g2-cap.tcl",
    "ngspice/models/cornerMOShv.lib",
    "ngspice/models/sg13g2_hbt_mod.lib",
)


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A copy of the kit files that the bounds come from, under a PDK_ROOT of its own."""
    source = kit_root() / "ihp-sg13g2" / "libs.tech"
    target = tmp_path / "ihp-sg13g2" / "libs.tech"
    for name in KIT_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return target


def edit(path, old, new):
    text = path.read_text(encoding="latin-1")
    assert old in text
    path.write_text(text.replace(old, new, 1), encoding="latin-1")


def kit_error(data):
    with pytest.raises(SpecError) as info:
        load_spec(data)
    assert info.value.key == "unit"
    return info.value.message


def test_kit_copy_gives_the_same_bounds(kit):
    assert load_spec(mirror()).unit == {"w": 4.0, "l": 10.0, "ng": 1}


@pytest.mark.parametrize("name, device", [
    ("magic/ihp-sg13g2-fet.tcl", "sg13_hv_pmos"),
    ("ngspice/models/cornerMOShv.lib", "sg13_hv_nmos"),
    ("ngspice/models/sg13g2_hbt_mod.lib", "npn13G2"),
    ("magic/ihp-sg13g2-res.tcl", "rppd"),
    ("magic/ihp-sg13g2-cap.tcl", "cap_cmim"),
])
def test_missing_kit_file_fails(kit, name, device):
    (kit / name).unlink()
    message = kit_error(sized(device))
    assert str(kit / name) in message and "cannot be read" in message


def test_no_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert "cannot be read" in kit_error(mirror())


@pytest.mark.parametrize("name, old, new, device, says", [
    ("ngspice/models/cornerMOShv.lib", "(0.40 - 10)um   pmos", "(0.40 - ten)um   pmos",
     "sg13_hv_pmos", "cannot parse the model range"),
    ("ngspice/models/cornerMOShv.lib", "L = (0.45 - 10)um   nmos", "L = (0.45 - 10)um   nfet",
     "sg13_hv_nmos", "cannot parse the model range"),
    ("ngspice/models/cornerMOShv.lib", "Valid range for model:", "Range:",
     "sg13_hv_pmos", "expected one 'Valid range for model' line, found 0"),
    ("ngspice/models/cornerMOShv.lib", "W = (0.30 - 10)um", "",
     "sg13_hv_nmos", "no W range for nmos"),
    ("ngspice/models/cornerMOShv.lib", "(0.40 - 10)um   pmos", "(10 - 0.40)um   pmos",
     "sg13_hv_pmos", "empty L range"),
    ("magic/ihp-sg13g2-fet.tcl", "sg13_hv_pmos_defaults {} {\n    return {w 1.0 l 0.4",
     "sg13_hv_pmos_defaults {} {\n    return {w 1.0 lmin 0.4x l 0.4",
     "sg13_hv_pmos", "lmin is given 2 times in sg13g2::sg13_hv_pmos_defaults"),
    ("magic/ihp-sg13g2-fet.tcl", "topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0.15",
     "topc 1 botc 1 poverlap 0 doverlap 1 lmin 0.45 wmin 0,15",
     "sg13_hv_nmos", "wmin of sg13_hv_nmos is not a positive number: '0,15'"),
    ("magic/ihp-sg13g2-fet.tcl", "proc sg13g2::sg13_hv_nmos_defaults", "proc sg13g2::sg13_hv_nmos_default",
     "sg13_hv_nmos", "no sg13g2::sg13_hv_nmos_defaults procedure"),
    ("ngspice/models/sg13g2_hbt_mod.lib", "NX = 1 - 10", "NX = 1 - ten",
     "npn13G2", "cannot parse the Nx range"),
    ("ngspice/models/sg13g2_hbt_mod.lib", "* Valid numbers: NX = 1 - 10", "*",
     "npn13G2", "expected one 'Valid numbers' line above npn13G2, found 0"),
    ("magic/ihp-sg13g2-res.tcl", "rppd_defaults {} {\n    return {w 0.50 l 2.00 m 1 nx 1 wmin 0.50 lmin 0.50",
     "rppd_defaults {} {\n    return {w 0.50 l 2.00 m 1 nx 1 wmin 0.50", "rppd", "no lmin in sg13g2::rppd_defaults"),
    ("magic/ihp-sg13g2-cap.tcl", "lmax 30.0 wmax 30.0 dc 0 tabwidth 1.0", "lmax 30.0 wmax 30,0 dc 0 tabwidth 1.0",
     "cap_cmim", "wmax of cap_cmim is not a positive number"),
])
def test_garbled_kit_file_fails(kit, name, old, new, device, says):
    edit(kit / name, old, new)
    assert says in kit_error(sized(device))


# ring kind follows the body

@pytest.mark.parametrize("device, kind, ok", [
    ("sg13_hv_pmos", "ntap", True),
    ("sg13_hv_pmos", "ptap", False),
    ("sg13_hv_nmos", "ptap", True),
    ("sg13_hv_nmos", "ntap", False),
    ("npn13G2", "ptap", True),
    ("npn13G2", "ntap", False),
    ("rppd", "ptap", True),
    ("rppd", "ntap", False),
    ("cap_cmim", "ptap", True),
    ("cap_cmim", "ntap", False),
])
def test_ring_kind_follows_the_body(device, kind, ok):
    data = sized(device)
    data["guard_ring"] = {"kind": kind, "pitch": 2.0}
    if ok:
        assert load_spec(data).guard_ring == GuardRing(kind, 2.0)
    else:
        assert error_key(data) == "guard_ring.kind"


@pytest.mark.parametrize("device", list(BASES))
@pytest.mark.parametrize("ring", ["none", {"kind": "none"}])
def test_no_ring_is_always_allowed(device, ring):
    data = sized(device)
    data["guard_ring"] = ring
    assert load_spec(data).guard_ring == GuardRing("none")


def test_ring_kind_message():
    with pytest.raises(SpecError, match=r"^guard_ring\.kind: a ptap ring does not tie the body of sg13_hv_pmos"):
        load_spec(CASES / "ptap_around_pmos.yaml")


# groups held to the centroid rule

def test_every_group_matched_by_default():
    assert load_spec(MIRROR).matched == ("PM5", "PM6", "PM7")


@pytest.mark.parametrize("matched, groups", [
    (["PM7", "PM5"], ("PM5", "PM7")),
    (["PM6"], ("PM6",)),
    ([], ()),
])
def test_matched_groups(matched, groups):
    assert load_spec(mirror(matched=matched)).matched == groups


@pytest.mark.parametrize("matched", [["PM5", "PM8"], ["dummy"], ["PM5", "PM5"], "PM5", None, {"PM5": 1}])
def test_bad_matched(matched):
    data = mirror()
    data["matched"] = matched
    assert error_key(data) == "matched"


# rows of unmatched devices

def startup_row(**changes):
    data = mirror(pattern="row", dummies=False, nets__dummy=None, **changes)
    return data


def test_row_loads_with_nothing_matched():
    spec = load_spec(startup_row())
    assert spec.pattern == "row"
    assert spec.matched == ()
    assert spec.placement().grid == (("PM5", "PM6", "PM7"),)


def test_row_with_an_empty_matched_list_loads():
    assert load_spec(startup_row(matched=[])).matched == ()


def test_row_with_dummies_is_refused():
    with pytest.raises(SpecError, match=r"^pattern: .*dummies off"):
        load_spec(mirror(pattern="row"))


@pytest.mark.parametrize("matched", [["PM5"], ["PM5", "PM6", "PM7"]])
def test_row_with_matched_groups_is_refused(matched):
    with pytest.raises(SpecError, match=r"^matched: a row places no group for matching"):
        load_spec(startup_row(matched=matched))
