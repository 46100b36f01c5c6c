import copy
from pathlib import Path

import pytest
import yaml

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


@pytest.mark.parametrize("key", ["unit__w", "unit__l", "guard_ring__pitch"])
def test_tiny_size_passes(key):
    load_spec(mirror(**{key: 1e-9}))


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
