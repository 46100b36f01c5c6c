import sys
from dataclasses import dataclass
from pathlib import Path

from .spec import KIT, SpecError, _keys, _names, _read, _table, _text, load_spec

KEYS = ("name", "kit", "ports", "instances", "nets", "rows")
ROOT = Path(__file__).resolve().parent.parent
SPECS = ROOT / "specs"


@dataclass(frozen=True)
class Block:
    name: str
    kit: str
    ports: tuple
    instances: dict
    children: dict
    nets: dict
    rows: tuple

    def connections(self, instance):
        """Nets on the child's ports in the child's port order."""
        joined = {}
        for net, members in self.nets.items():
            for member, port in members:
                if member == instance:
                    joined[port] = net
        child = self.children[self.instances[instance]]
        return [joined.get(port, local_net(instance, port)) for port in child.ports]

    def members(self, net):
        return self.nets[net]


def local_net(instance, port):
    return f"{instance}_{port}"


def is_block_data(data):
    return isinstance(data, dict) and "instances" in data


def is_block(source):
    return is_block_data(_read(source))


def _spec_dir(source, specs_dir):
    if specs_dir is not None:
        return Path(specs_dir)
    if isinstance(source, Path) or (isinstance(source, str) and source.strip().endswith(".yaml")
                                     and "\n" not in source):
        return Path(source).resolve().parent
    return SPECS


def load_cell(name, specs_dir, chain=()):
    """Load specs_dir/NAME.yaml as a primitive or a block."""
    path = Path(specs_dir) / f"{name}.yaml"
    if not path.is_file():
        raise SpecError("cell", f"no spec {path}")
    data = _read(path)
    if is_block_data(data):
        cell = _load(data, Path(specs_dir), chain)
    else:
        cell = load_spec(data)
    if cell.name != name:
        raise SpecError("name", f"{path} names its cell {cell.name!r}")
    return cell


def _instances(value, name, specs_dir, chain):
    value = _table(value, "instances")
    if not value:
        raise SpecError("instances", "must name at least one instance")
    instances = {}
    children = {}
    for instance, cell in value.items():
        key = f"instances.{instance}"
        _text(instance, "instances")
        if instance[0] not in "Xx":
            raise SpecError(key, "a subcircuit instance name must start with X")
        _text(cell, key)
        if cell == name or cell in chain:
            path = " -> ".join(chain + (name, cell))
            raise SpecError(key, f"the block contains itself ({path})")
        if cell not in children:
            try:
                children[cell] = load_cell(cell, specs_dir, chain + (name,))
            except SpecError as error:
                if error.key == "cell":
                    raise SpecError(key, f"unknown cell {cell!r}") from None
                raise SpecError(key, f"cell {cell}: {error}") from None
        instances[instance] = cell
    return instances, children


def _member(entry, key, instances, children):
    if not isinstance(entry, str) or entry.count(".") != 1:
        raise SpecError(key, f"an entry must be INSTANCE.PORT, got {entry!r}")
    instance, port = entry.split(".")
    if instance not in instances:
        raise SpecError(key, f"{entry}: no instance {instance!r}")
    child = children[instances[instance]]
    if port not in child.ports:
        raise SpecError(key, f"{entry}: {instances[instance]} has no port {port!r}")
    return instance, port


def _nets(value, ports, instances, children):
    value = _table(value, "nets")
    nets = {}
    owner = {}
    for net, entries in value.items():
        key = f"nets.{net}"
        _text(net, "nets")
        if not isinstance(entries, list) or not entries:
            raise SpecError(key, f"must be a non-empty list of INSTANCE.PORT, got {entries!r}")
        members = []
        for entry in entries:
            member = _member(entry, key, instances, children)
            if member in owner:
                where = "twice" if owner[member] == net else f"already on net {owner[member]}"
                raise SpecError(key, f"{entry} is {where}")
            owner[member] = net
            members.append(member)
        if len(members) + (net in ports) < 2:
            raise SpecError(key, "joins one port only")
        nets[net] = tuple(members)

    for port in ports:
        if port not in nets:
            raise SpecError(f"ports.{port}", "is no net")

    # an unnamed child port becomes a local net, which must not alias a named one
    for instance, cell in instances.items():
        for port in children[cell].ports:
            local = local_net(instance, port)
            if (instance, port) not in owner and local in nets:
                raise SpecError(f"nets.{local}", f"clashes with the local net of {instance}.{port}")
    return nets


def _slot(entry, index, instances):
    # a slot holds one child, or a stack of two, bottom first
    if isinstance(entry, list):
        if len(entry) != 2:
            raise SpecError("rows", f"row {index}: a stack holds two children, bottom and top, got {entry!r}")
        members = tuple(entry)
    else:
        members = (entry,)
    for instance in members:
        if not isinstance(instance, str) or instance not in instances:
            raise SpecError("rows", f"row {index}: no instance {instance!r}")
    return members if len(members) > 1 else members[0]


def _rows(value, instances):
    if not isinstance(value, list) or not value:
        raise SpecError("rows", f"must be a non-empty list of rows, got {value!r}")
    seen = set()
    rows = []
    for index, row in enumerate(value):
        if not isinstance(row, list) or not row:
            raise SpecError("rows", f"row {index} must be a non-empty list, got {row!r}")
        slots = tuple(_slot(entry, index, instances) for entry in row)
        for instance in (name for slot in slots for name in stacked(slot)):
            if instance in seen:
                raise SpecError("rows", f"{instance} is placed twice")
            seen.add(instance)
        rows.append(slots)
    for instance in instances:
        if instance not in seen:
            raise SpecError("rows", f"{instance} is in no row")
    return tuple(rows)


def stacked(slot):
    """Children of a row slot, bottom first."""
    return slot if isinstance(slot, tuple) else (slot,)


def _load(data, specs_dir, chain):
    _keys(data, "", KEYS, KEYS)
    name = _text(data["name"], "name")
    if data["kit"] != KIT:
        raise SpecError("kit", f"must be {KIT}, got {data['kit']!r}")
    ports = _names(data["ports"], "ports")
    instances, children = _instances(data["instances"], name, specs_dir, chain)
    nets = _nets(data["nets"], ports, instances, children)
    rows = _rows(data["rows"], instances)
    return Block(name=name, kit=KIT, ports=ports, instances=instances, children=children,
                 nets=nets, rows=rows)


def load_block(source, specs_dir=None):
    """Read a block spec; children are looked up as NAME.yaml beside it."""
    data = _read(source)
    if not is_block_data(data):
        raise SpecError("instances", "missing, so this is no block spec")
    return _load(data, _spec_dir(source, specs_dir), ())


def load_any(source, specs_dir=None):
    data = _read(source)
    if is_block_data(data):
        return _load(data, _spec_dir(source, specs_dir), ())
    return load_spec(data)


def build_order(spec_paths):
    """Block spec paths with every child block ahead of its parents."""
    blocks = {}
    for path in spec_paths:
        if is_block(Path(path)):
            block = load_block(Path(path))
            blocks[block.name] = (Path(path), block)
    ordered = []

    def visit(name):
        if name in ordered:
            return
        for cell in blocks[name][1].instances.values():
            if cell in blocks:
                visit(cell)
        ordered.append(name)

    for name in sorted(blocks):
        visit(name)
    return [blocks[name][0] for name in ordered]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] != "order":
        print("usage: python -m sasprim.block order SPEC...", file=sys.stderr)
        return 2
    try:
        for path in build_order(argv[1:]):
            print(path)
    except SpecError as error:
        print(f"{error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
