import copy
import shutil
from pathlib import Path

import pytest
import yaml

from sasprim.block import Block, build_order, load_any, load_block
from sasprim.render import block_netlist
from sasprim.spec import Spec
from spec_cases import edited, refusal

CASES = Path(__file__).parent / "cases" / "block"
PROOF = CASES / "proof_block.yaml"


def proof(**changes):
    return edited(PROOF, **changes)


def error_of(data, specs_dir=CASES):
    return refusal(load_block, data, specs_dir)


# good blocks

def test_proof_block_loads():
    block = load_block(PROOF)
    assert isinstance(block, Block)
    assert block.name == "proof_block"
    assert block.ports == ("VSS", "IN", "OUT", "EN")
    assert block.instances == {"XM": "proof_mirror", "XS": "proof_switch"}
    assert isinstance(block.children["proof_mirror"], Spec)
    assert block.nets["MID"] == (("XM", "D"), ("XS", "S"))
    assert block.rows == (("XM",), ("XS",))


def test_sources_agree():
    from_path = load_block(PROOF)
    assert load_block(str(PROOF)) == from_path
    assert load_block(PROOF.read_text(), CASES) == from_path
    assert load_block(proof(), CASES) == from_path
    assert load_any(PROOF) == from_path


def test_proof_without_vss_loads():
    block = load_block(CASES / "proof_novss.yaml")
    assert "XM VSS" not in block_netlist(block, "x.yaml")
    assert "XM XM_VSS IN MID proof_mirror" in block_netlist(block, "x.yaml").splitlines()


def test_primitive_is_no_block():
    assert error_of(CASES / "proof_mirror.yaml").key == "instances"


# refusals, each naming its key

def test_unknown_cell():
    error = error_of(proof(instances={"XM": "proof_mirror", "XS": "nocell"}))
    assert error.key == "instances.XS"
    assert "unknown cell" in str(error)


def test_port_that_no_instance_has():
    nets = proof()["nets"]
    nets["MID"] = ["XM.D", "XS.FOO"]
    error = error_of(proof(nets=nets))
    assert error.key == "nets.MID"
    assert "XS.FOO" in str(error)


def test_instance_that_does_not_exist():
    nets = proof()["nets"]
    nets["MID"] = ["XM.D", "XQ.S"]
    assert error_of(proof(nets=nets)).key == "nets.MID"


def test_net_with_one_port_only():
    nets = proof()["nets"]
    nets["MID"] = ["XM.D"]
    error = error_of(proof(nets=nets))
    assert error.key == "nets.MID"
    assert "one port only" in str(error)


def test_port_net_with_one_member_is_two_ports():
    block = load_block(proof(), CASES)
    assert block.nets["IN"] == (("XM", "G"),)


def test_instance_in_no_row():
    error = error_of(proof(rows=[["XM"]]))
    assert error.key == "rows"
    assert "XS is in no row" in str(error)


def test_instance_in_two_rows():
    error = error_of(proof(rows=[["XM", "XS"], ["XS"]]))
    assert error.key == "rows"
    assert "twice" in str(error)


def test_unknown_instance_in_row():
    assert error_of(proof(rows=[["XM"], ["XS", "XQ"]])).key == "rows"


def test_instance_port_on_two_nets():
    nets = proof()["nets"]
    nets["OUT"] = ["XS.D", "XM.D"]
    error = error_of(proof(nets=nets))
    assert error.key == "nets.OUT"
    assert "already on net MID" in str(error)


def test_block_port_that_is_no_net():
    error = error_of(proof(ports=["VSS", "IN", "OUT", "EN", "SPARE"]))
    assert error.key == "ports.SPARE"


def test_block_that_contains_itself(tmp_path):
    for name in ("proof_mirror", "proof_switch"):
        shutil.copy(CASES / f"{name}.yaml", tmp_path)
    direct = proof(name="loop_a", instances={"XM": "proof_mirror", "XS": "loop_a"})
    (tmp_path / "loop_a.yaml").write_text(yaml.safe_dump(direct))
    error = error_of(tmp_path / "loop_a.yaml", None)
    assert error.key == "instances.XS"
    assert "contains itself" in str(error)


def test_block_that_contains_itself_through_a_child(tmp_path):
    for name in ("proof_mirror", "proof_switch"):
        shutil.copy(CASES / f"{name}.yaml", tmp_path)
    outer = {
        "name": "outer", "kit": "ihp-sg13g2", "ports": ["VSS", "IN", "OUT", "EN"],
        "instances": {"XB": "inner"},
        "nets": {"VSS": ["XB.VSS"], "IN": ["XB.IN"], "OUT": ["XB.OUT"], "EN": ["XB.EN"]},
        "rows": [["XB"]],
    }
    inner = proof(name="inner", instances={"XM": "proof_mirror", "XS": "outer"})
    inner["nets"] = {"VSS": ["XM.VSS", "XS.VSS"], "IN": ["XM.G"], "MID": ["XM.D", "XS.IN"],
                     "OUT": ["XS.OUT"], "EN": ["XS.EN"]}
    (tmp_path / "outer.yaml").write_text(yaml.safe_dump(outer))
    (tmp_path / "inner.yaml").write_text(yaml.safe_dump(inner))
    error = error_of(tmp_path / "outer.yaml", None)
    assert error.key == "instances.XB"
    assert "contains itself (outer -> inner -> outer)" in str(error)


def test_garbled_inputs():
    assert error_of(proof(kit="nokit")).key == "kit"
    assert error_of(proof(rows=None)).key == "rows"
    assert error_of(proof(colour="red")).key == "colour"
    assert error_of(proof(instances=["XM", "XS"])).key == "instances"
    assert error_of(proof(instances={"M1": "proof_mirror", "XS": "proof_switch"})).key == \
        "instances.M1"
    nets = proof()["nets"]
    nets["MID"] = ["XM-D", "XS.S"]
    assert error_of(proof(nets=nets)).key == "nets.MID"
    nets["MID"] = "XM.D"
    assert error_of(proof(nets=nets)).key == "nets.MID"
    assert error_of(proof(rows=[["XM"], []])).key == "rows"
    assert error_of("name: [unclosed").key == "yaml"
    assert error_of(CASES / "absent.yaml").key == "file"


def test_repeated_member():
    nets = proof()["nets"]
    nets["MID"] = ["XM.D", "XS.S", "XM.D"]
    error = error_of(proof(nets=nets))
    assert error.key == "nets.MID"
    assert "twice" in str(error)


def test_local_net_that_aliases_a_named_net():
    nets = proof()["nets"]
    del nets["OUT"]
    nets["XS_D"] = ["XM.G", "XS.EN"]
    del nets["IN"], nets["EN"]
    data = proof(ports=["VSS"], nets=nets)
    assert error_of(data).key == "nets.XS_D"


def test_bad_child_names_the_instance(tmp_path):
    shutil.copy(CASES / "proof_switch.yaml", tmp_path)
    child = yaml.safe_load((CASES / "proof_mirror.yaml").read_text())
    child["kit"] = "nokit"
    (tmp_path / "proof_mirror.yaml").write_text(yaml.safe_dump(child))
    error = error_of(proof(), tmp_path)
    assert error.key == "instances.XM"
    assert "kit" in str(error)


# netlist

def test_subcircuit_follows_child_port_order():
    netlist = block_netlist(load_block(PROOF), "tests/cases/block/proof_block.yaml")
    lines = netlist.splitlines()
    assert lines[0].startswith("* proof_block: generated by sasprim.render from tests/cases")
    assert lines[1] == ".subckt proof_block VSS IN OUT EN"
    assert lines[2] == "XM VSS IN MID proof_mirror"
    assert lines[3] == "XS VSS EN OUT MID proof_switch"
    assert lines[4] == ".ends proof_block"
    assert " m=" not in netlist
    assert ".subckt proof_mirror" not in netlist


def test_unnamed_instance_port_is_a_local_net():
    nets = proof()["nets"]
    nets["IN"] = ["XM.G", "XS.D"]
    del nets["OUT"]
    block = load_block(proof(ports=["VSS", "IN", "EN"], nets=nets), CASES)
    netlist = block_netlist(block, "x.yaml")
    assert "XS VSS EN IN MID proof_switch" in netlist.splitlines()
    nets = copy.deepcopy(proof()["nets"])
    nets["MID"] = ["XM.D", "XS.D"]
    del nets["OUT"]
    block = load_block(proof(ports=["VSS", "IN", "EN"], nets=nets), CASES)
    assert "XS VSS EN MID XS_S proof_switch" in block_netlist(block, "x.yaml").splitlines()


def test_build_order_puts_children_first(tmp_path):
    for name in ("proof_mirror", "proof_switch", "proof_block"):
        shutil.copy(CASES / f"{name}.yaml", tmp_path)
    top = {
        "name": "top", "kit": "ihp-sg13g2", "ports": ["VSS", "IN", "OUT", "EN"],
        "instances": {"XB": "proof_block", "XM": "proof_mirror"},
        "nets": {"VSS": ["XB.VSS", "XM.VSS"], "IN": ["XB.IN", "XM.G"], "OUT": ["XM.D"],
                 "EN": ["XB.EN"]},
        "rows": [["XB", "XM"]],
    }
    (tmp_path / "a_top.yaml").write_text(yaml.safe_dump(top))
    paths = sorted(tmp_path.glob("*.yaml"))
    assert [path.stem for path in build_order(paths)] == ["proof_block", "a_top"]
