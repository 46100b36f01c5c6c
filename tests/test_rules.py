import json

import pytest

from sasprim.rules import RulesError, load_rules, rule, rules_path


def write_deck(path, rules):
    path.write_text(json.dumps({"drc_rules": rules}))
    return path


def kit_deck(root, rules):
    path = root / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    path.parent.mkdir(parents=True)
    return write_deck(path, rules)


def test_values_come_from_kit_file():
    deck = json.loads(rules_path().read_text())["drc_rules"]
    assert load_rules() == deck
    for name in ("grid", "Rppd_d", "Act_a"):
        assert rule(name) == deck[name]


def test_pdk_root_is_followed(tmp_path, monkeypatch):
    kit_deck(tmp_path, {"Made_a": 1.25, "Made_b": 3})
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert rule("Made_a") == 1.25
    assert rule("Made_b") == 3.0
    assert isinstance(rule("Made_b"), float)


def test_explicit_path(tmp_path):
    path = write_deck(tmp_path / "deck.json", {"Made_a": 0.5})
    assert load_rules(path) == {"Made_a": 0.5}
    assert rule("Made_a", path) == 0.5


def test_file_change_is_seen(tmp_path):
    path = write_deck(tmp_path / "deck.json", {"Made_a": 0.5})
    assert rule("Made_a", path) == 0.5
    write_deck(path, {"Made_a": 0.75, "Made_b": 1.0})
    assert rule("Made_a", path) == 0.75


def test_returned_dict_is_a_copy(tmp_path):
    path = write_deck(tmp_path / "deck.json", {"Made_a": 0.5})
    load_rules(path)["Made_a"] = 9.0
    assert rule("Made_a", path) == 0.5


def test_missing_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(RulesError, match="nowhere.*not found.*PDK_ROOT"):
        rule("grid")


def test_unset_pdk_root_uses_default(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert str(rules_path()).startswith("/opt/pdk/")


def test_missing_file(tmp_path):
    with pytest.raises(RulesError, match="absent.json"):
        load_rules(tmp_path / "absent.json")


@pytest.mark.parametrize("text", [
    "{\"drc_rules\": {\"grid\": ",
    "[1, 2]",
    "{\"rules\": {}}",
    "\xff\xfe",
])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "deck.json"
    path.write_text(text, encoding="latin-1")
    with pytest.raises(RulesError, match="deck.json"):
        load_rules(path)


def test_unknown_rule(tmp_path):
    path = write_deck(tmp_path / "deck.json", {"Made_a": 0.5})
    with pytest.raises(RulesError, match="Made_z"):
        rule("Made_z", path)


def test_text_rule_value(tmp_path):
    path = write_deck(tmp_path / "deck.json", {"Made_a": "No value"})
    with pytest.raises(RulesError, match="Made_a"):
        rule("Made_a", path)
