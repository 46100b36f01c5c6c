import math
import re
from dataclasses import dataclass
from pathlib import Path

import yaml

from .bounds import KitRangeError, unit_bounds
from .patterns import DUMMY, PATTERNS, PatternError

KIT = "ihp-sg13g2"

MOS_UNIT = {"w": "size", "l": "size", "ng": "count"}
UNIT_KEYS = {
    "sg13_hv_nmos": MOS_UNIT,
    "sg13_hv_pmos": MOS_UNIT,
    "npn13G2": {"Nx": "count"},
    "rppd": {"w": "size", "l": "size"},
    "cap_cmim": {"w": "size", "l": "size"},
}

# two-terminal devices use p and m for their ends
TERMINALS = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "npn13G2": ("c", "b", "e"),
    "rppd": ("p", "m"),
    "cap_cmim": ("p", "m"),
}

RING_KINDS = ("none", "ptap", "ntap")

# the ring ties the body, so only the pmos sits in an ntap ring in its well
BODY_TAP = {
    "sg13_hv_nmos": "ptap",
    "sg13_hv_pmos": "ntap",
    "npn13G2": "ptap",
    "rppd": "ptap",
    "cap_cmim": "ptap",
}

KEYS = (
    "name", "kit", "device", "unit", "ratio", "groups",
    "pattern", "dummies", "guard_ring", "ports", "nets",
)
OPTIONAL_KEYS = ("matched", "outline")
OUTLINE_AIMS = ("height", "width", "aspect")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class SpecError(ValueError):
    def __init__(self, key, message):
        super().__init__(f"{key}: {message}")
        self.key = key
        self.message = message


@dataclass(frozen=True)
class GuardRing:
    kind: str
    pitch: float | None = None


@dataclass(frozen=True)
class Spec:
    name: str
    kit: str
    device: str
    unit: dict
    ratio: tuple
    groups: tuple
    pattern: str
    dummies: bool
    guard_ring: GuardRing
    ports: tuple
    nets: dict
    matched: tuple
    outline: dict | None = None
    core_rows: int | None = None

    def placement(self):
        if self.core_rows is None:
            return PATTERNS[self.pattern](self.ratio, self.groups, self.dummies)
        return PATTERNS[self.pattern](self.ratio, self.groups, self.dummies, rows=self.core_rows)


class _Loader(yaml.SafeLoader):
    pass


# pyyaml reads 1e-3 as a string, so floats follow yaml 1.2 here
_Loader.add_implicit_resolver(
    "tag:yaml.org,2002:float",
    re.compile(
        r"""^(?:[-+]?(?:[0-9][0-9_]*)\.[0-9_]*(?:[eE][-+]?[0-9]+)?
        |[-+]?(?:[0-9][0-9_]*)(?:[eE][-+]?[0-9]+)
        |\.[0-9_]+(?:[eE][-+]?[0-9]+)?
        |[-+]?\.(?:inf|Inf|INF)
        |\.(?:nan|NaN|NAN))$""",
        re.X,
    ),
    list("-+0123456789."),
)


def _mapping(loader, node, deep=False):
    keys = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in keys:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark
            )
        keys.add(key)
    return loader.construct_mapping(node, deep=deep)


_Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def _read(source):
    if isinstance(source, dict):
        return dict(source)

    if isinstance(source, Path) or (
        isinstance(source, str)
        and "\n" not in source
        and source.strip().endswith((".yaml", ".yml"))
    ):
        path = Path(source)
        try:
            text = path.read_text()
        except OSError as error:
            raise SpecError("file", f"cannot read {path}: {error.strerror}") from None
    elif isinstance(source, str):
        text = source
    else:
        kind = type(source).__name__
        raise SpecError("source", f"expected a path, YAML text or dict, got {kind}")

    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.MarkedYAMLError as error:
        mark = error.problem_mark or error.context_mark
        where = f"line {mark.line + 1}, column {mark.column + 1}: " if mark else ""
        raise SpecError("yaml", f"{where}{error.problem or error.context}") from None
    except yaml.YAMLError as error:
        raise SpecError("yaml", str(error)) from None
    if not isinstance(data, dict):
        raise SpecError("yaml", "top level must be a mapping")
    return data


def _keys(data, key, allowed, required, unknown="unknown key"):
    prefix = f"{key}." if key else ""
    for name in data:
        if name not in allowed:
            raise SpecError(f"{prefix}{name}", unknown)
    for name in required:
        if name not in data:
            raise SpecError(f"{prefix}{name}", "missing")


def _table(data, key):
    if not isinstance(data, dict):
        raise SpecError(key, f"must be a mapping, got {data!r}")
    return data


def _text(value, key):
    if not isinstance(value, str) or not NAME.match(value):
        raise SpecError(key, f"must be a name of letters, digits and _, got {value!r}")
    return value


def _names(value, key):
    if not isinstance(value, list) or not value:
        raise SpecError(key, f"must be a non-empty list, got {value!r}")
    names = tuple(_text(item, key) for item in value)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpecError(key, f"repeated names {repeated}")
    return names


def _size(value, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(key, f"must be a number, got {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise SpecError(key, f"must be positive, got {value}")
    return float(value)


def _count(value, key):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SpecError(key, f"must be a positive integer, got {value!r}")
    if value < 1:
        raise SpecError(key, f"must be a positive integer, got {value}")
    return value


def _unit(value, device):
    value = _table(value, "unit")
    kinds = UNIT_KEYS[device]
    _keys(value, "unit", kinds, kinds, f"not a unit key of {device} (use {', '.join(kinds)})")
    check = {"size": _size, "count": _count}
    unit = {name: check[kind](value[name], f"unit.{name}") for name, kind in kinds.items()}

    try:
        bounds = unit_bounds(device)
    except KitRangeError as error:
        raise SpecError("unit", f"the size range of {device} cannot be read: {error}") from None
    for name, bound in bounds.items():
        fault = bound.fault(unit[name], device, " um" if kinds[name] == "size" else "")
        if fault:
            raise SpecError(f"unit.{name}", fault)
    return unit


def _ratio(value):
    if not isinstance(value, list) or not value:
        raise SpecError("ratio", f"must be a non-empty list, got {value!r}")
    for index, entry in enumerate(value):
        if isinstance(entry, bool) or not isinstance(entry, int) or entry < 1:
            raise SpecError("ratio", f"entry {index} must be a positive integer, got {entry!r}")
    return tuple(value)


def _groups(value, ratio):
    groups = _names(value, "groups")
    if DUMMY in groups:
        raise SpecError("groups", f"{DUMMY!r} is reserved for dummy units")
    if len(groups) != len(ratio):
        raise SpecError("groups", f"{len(groups)} groups for {len(ratio)} ratio entries")
    return groups


def _dummies(value):
    if isinstance(value, bool):
        return value
    if value in ("on", "off"):
        return value == "on"
    raise SpecError("dummies", f"must be on or off, got {value!r}")


def _guard_ring(value, device):
    if value == "none":
        return GuardRing("none")
    value = _table(value, "guard_ring")
    _keys(value, "guard_ring", ("kind", "pitch"), ("kind",))
    kind = value["kind"]
    if kind not in RING_KINDS:
        raise SpecError("guard_ring.kind", f"must be one of {', '.join(RING_KINDS)}, got {kind!r}")
    if kind not in ("none", BODY_TAP[device]):
        raise SpecError("guard_ring.kind", f"a {kind} ring does not tie the body of {device},"
                                           f" use {BODY_TAP[device]} or none")
    if kind == "none":
        if "pitch" in value:
            _size(value["pitch"], "guard_ring.pitch")
        return GuardRing("none")
    if "pitch" not in value:
        raise SpecError("guard_ring.pitch", f"missing for a {kind} ring")
    return GuardRing(kind, _size(value["pitch"], "guard_ring.pitch"))


def _matched(value, groups):
    if not isinstance(value, list):
        raise SpecError("matched", f"must be a list of groups, got {value!r}")
    for name in value:
        if name not in groups:
            raise SpecError("matched", f"{name!r} is not a group (groups: {', '.join(groups)})")
    repeated = sorted({name for name in value if value.count(name) > 1})
    if repeated:
        raise SpecError("matched", f"repeated names {repeated}")
    return tuple(group for group in groups if group in value)


def _outline(value, pattern):
    value = _table(value, "outline")
    _keys(value, "outline", OUTLINE_AIMS, (), "not an aim (use one of height, width, aspect)")
    if len(value) != 1:
        raise SpecError("outline", f"takes one aim of {', '.join(OUTLINE_AIMS)}, got {len(value)}")
    if pattern != "common_centroid":
        raise SpecError("outline", f"the {pattern} pattern has a fixed shape, only common_centroid takes an aim")
    (aim, number), = value.items()
    return {aim: _size(number, f"outline.{aim}")}


def _nets(value, device, groups, dummies, ports):
    value = _table(value, "nets")
    expected = groups + ((DUMMY,) if dummies else ())
    for name in value:
        if name not in expected:
            reason = "dummies are off" if name == DUMMY else "not a group"
            raise SpecError(f"nets.{name}", reason)
    for name in expected:
        if name not in value:
            raise SpecError(f"nets.{name}", "missing")

    terminals = TERMINALS[device]
    unknown = f"not a terminal of {device} (use {', '.join(terminals)})"
    nets = {}
    for name in expected:
        key = f"nets.{name}"
        table = _table(value[name], key)
        _keys(table, key, terminals, terminals, unknown)

        # every net must be a port, internal nets are not drawn
        for terminal in terminals:
            net = table[terminal]
            if net not in ports:
                raise SpecError(f"{key}.{terminal}", f"net {net!r} is not a port")
        nets[name] = {terminal: table[terminal] for terminal in terminals}
    return nets


def load_spec(source):
    data = _read(source)
    _keys(data, "", KEYS + OPTIONAL_KEYS, KEYS)

    name = _text(data["name"], "name")
    if data["kit"] != KIT:
        raise SpecError("kit", f"must be {KIT}, got {data['kit']!r}")
    device = data["device"]
    if not isinstance(device, str) or device not in UNIT_KEYS:
        raise SpecError("device", f"must be one of {', '.join(UNIT_KEYS)}, got {device!r}")
    unit = _unit(data["unit"], device)

    ratio = _ratio(data["ratio"])
    groups = _groups(data["groups"], ratio)
    pattern = data["pattern"]
    if not isinstance(pattern, str) or pattern not in PATTERNS:
        raise SpecError("pattern", f"must be one of {', '.join(PATTERNS)}, got {pattern!r}")
    dummies = _dummies(data["dummies"])
    if pattern == "row" and dummies:
        raise SpecError("pattern", "a row places no dummies, so it needs dummies off")
    try:
        PATTERNS[pattern](ratio, groups, dummies)
    except PatternError as error:
        raise SpecError("ratio", str(error)) from None

    # nothing in a row is placed for matching, so it may list no matched group
    matched = _matched(data.get("matched", [] if pattern == "row" else list(groups)), groups)
    if pattern == "row" and matched:
        raise SpecError("matched", f"a row places no group for matching, got {list(matched)}")
    guard_ring = _guard_ring(data["guard_ring"], device)
    ports = _names(data["ports"], "ports")
    nets = _nets(data["nets"], device, groups, dummies, ports)
    outline = _outline(data["outline"], pattern) if "outline" in data else None

    return Spec(
        name=name,
        kit=KIT,
        device=device,
        unit=unit,
        ratio=ratio,
        groups=groups,
        pattern=pattern,
        dummies=dummies,
        guard_ring=guard_ring,
        ports=ports,
        nets=nets,
        matched=matched,
        outline=outline,
    )
