import json
import os
from functools import lru_cache
from pathlib import Path

DEFAULT_PDK_ROOT = "/opt/pdk"
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")


class RulesError(Exception):
    pass


def rules_path():
    root = os.environ.get("PDK_ROOT") or DEFAULT_PDK_ROOT
    return Path(root) / DECK


@lru_cache(maxsize=8)
def _parse(path, stamp):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise RulesError(f"rule file {path} cannot be read: {error.strerror}") from None
    except ValueError as error:
        raise RulesError(f"rule file {path} is not valid JSON: {error}") from None
    rules = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(rules, dict):
        raise RulesError(f"rule file {path} has no drc_rules object")
    return rules


def _rules(path):
    if path is None:
        path = rules_path()
        hint = " (set PDK_ROOT to the kit's parent directory)"
    else:
        path = Path(path)
        hint = ""
    try:
        status = path.stat()
    except OSError:
        raise RulesError(f"rule file {path} not found{hint}") from None

    # re-read only when the file changes
    return path, _parse(str(path), (status.st_mtime_ns, status.st_size))


def load_rules(path=None):
    return dict(_rules(path)[1])


def rule(name, path=None):
    path, rules = _rules(path)
    if name not in rules:
        raise RulesError(f"rule {name} not found in {path}")
    value = rules[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RulesError(f"rule {name} has no numeric value in {path} (got {value!r})")
    return float(value)
