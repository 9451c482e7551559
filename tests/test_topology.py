import copy
import pickle
from dataclasses import FrozenInstanceError, replace
from pathlib import Path

import pytest

from hasmo.__main__ import main
from hasmo.sizing import netlist, nodal, topology
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model
from hasmo.sizing.size import Sizer
from hasmo.sizing.spec import Limits
from hasmo.sizing.topology import TopologyError

from cases.edits import edited

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTION = ROOT / "designs" / "topology" / "folded_cascode_miller.toml"
NAMED = ROOT / "designs" / "topology" / "folded_cascode_split_boost.toml"
CASCODE = ROOT / "tests" / "cases" / "topology" / "cascode_compensation.toml"
DESIGN = ROOT / "designs" / "ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
TABLES = ROOT / "build" / "devices"
SIZED = ROOT / "build" / "design" / "ota.json"
# sizes on the Miller description that the cascode-compensation case was made from, written by
# python3 -m hasmo size designs/ota.toml at commit 3b93eb9 (now designs/routes/boost_at_o1.toml),
# without its run time
MILLER_SIZED = ROOT / "tests" / "cases" / "sized_boost_at_o1.json"


@pytest.fixture(scope="module")
def sized():
    if not SIZED.exists():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    return load_design(SIZED)


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def changed(tmp_path, old, new):
    return edited(DESCRIPTION, tmp_path, (old, new))


# the description of the sized design
def test_sizing_input_names_the_description(sized):
    found = topology.named_by(DESIGN)
    assert found == topology.load(NAMED) == sized.topology
    assert found.driver == "M6" and found.rz == ("o1", "z") and found.cc == ("z", "out")
    assert [name for name, _ in found.boost] == ["MO2", "MNO"]
    assert [cell.name for cell in found.cells] == ["ota_pair", "ota_mirror_p", "ota_mirror_n"]
    assert set(found.connections) == set(sized.devices)


def test_description_is_frozen_and_travels_to_workers():
    found = topology.load(DESCRIPTION)
    with pytest.raises(FrozenInstanceError):
        found.output = "o1"
    assert pickle.loads(pickle.dumps(found)) == found


def test_first_stage_and_output_capacitances_take_drains_and_gates():
    found = topology.load(DESCRIPTION)
    assert found.terminals_on("o1") == [("M12", "drain"), ("M14", "drain"), ("M6", "gate"),
                                        ("MNO", "drain"), ("MO2", "drain")]
    assert found.terminals_on("out") == [("M6", "drain"), ("M7", "drain")]


# descriptions that must fail
def test_missing_description_fails(tmp_path):
    with pytest.raises(TopologyError, match="missing"):
        topology.load(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ("[ports]", "[ports", "not valid TOML"),
    ("first_stage = \"o1\"", "first_stage = 1", "first_stage = 1 is not a name"),
    ("output = \"out\"", "output = \"out\"\nspare = 1", "unknown keys spare"),
    ("[boost]\nMO2 = \"o1\"\nMNO = \"o1\"\n", "", "lacks boost"),
    ('MSU3 = { drain = "vbp", gate = "su", source = "vss", body = "vss" }', 'MSU3 = "vbp"',
     "MSU3 is not a table"),
    ('M7 = { drain = "out", gate = "vbp", source = "vdd", body = "vdd" }',
     'M7 = { drain = "out", gate = "vbp", source = "vdd" }', "M7 has no body"),
    ('M7 = { drain = "out", gate = "vbp", source = "vdd", body = "vdd" }', "",
     "supply_branches names M7, which is not a device"),
    ('cc = ["z", "out"]', 'cc = ["z"]', "holds 1 names, not 2"),
])
def test_garbled_description_fails(tmp_path, old, new, message):
    with pytest.raises(TopologyError, match=message):
        topology.load(changed(tmp_path, old, new))


def test_binary_description_fails(tmp_path):
    path = tmp_path / "binary.toml"
    path.write_bytes(b"\xff\xfe\x00")
    with pytest.raises(TopologyError, match="not valid TOML"):
        topology.load(path)


@pytest.mark.parametrize("old, new, message", [
    ('first_stage = "o1"', 'first_stage = "q1"', "first_stage names q1, which no device"),
    ('cc = ["z", "out"]', 'cc = ["zz", "out"]', "cc names zz, which no device"),
    ('M14 = { drain = "o1", gate = "vbnm", source = "m2n"',
     'M14 = { drain = "o1", gate = "vbnm", source = "m2m"', "node m2m of ota joins M14 alone"),
    ('cgm_bias = ["vdd", "vss", "vbn", "vbp", "vbnt", "vbnm", "vbpc"]',
     'cgm_bias = ["vdd", "vss", "vbn", "vbp", "vbnt", "vbnm", "vbpc", "vref"]',
     "port vref of cgm_bias is on no device"),
    ('tail = "tail"', 'tail = "tale"', "cells.ota_pair. tail names tale"),
])
def test_node_no_device_touches_fails(tmp_path, old, new, message):
    with pytest.raises(TopologyError, match=message):
        topology.load(changed(tmp_path, old, new))


@pytest.mark.parametrize("old, new, message", [
    ('MO2 = "o1"\n', 'MO2 = "x"\n', "MO2 drives x, but its drain is on o1"),
    ('drains = ["d1", "d2"]', 'drains = ["d2", "d1"]', "M1 drains into fb, not fa"),
    ('M7 = { drain = "out", gate = "vbp"', 'M7 = { drain = "out", gate = "o1"',
     "2 devices from o1 to out"),
    ('MND = { drain = "nd", gate = "nd", source = "vss"',
     'MND = { drain = "nd", gate = "nd", source = "o1"', "MND has its source on o1"),
])
def test_inconsistent_description_fails(tmp_path, old, new, message):
    with pytest.raises(TopologyError, match=message):
        topology.load(changed(tmp_path, old, new))


def test_description_naming_a_device_the_design_lacks_fails(tmp_path, sized):
    path = changed(tmp_path, "# second stage\n",
                   '# second stage\nM8 = { drain = "out", gate = "vbp", source = "vdd", '
                   'body = "vdd" }\n')
    with pytest.raises(TopologyError, match="the design has no M8"):
        load_design(SIZED, topology.load(path))


def test_design_device_without_connections_fails(tmp_path, sized):
    path = changed(tmp_path, 'MSU3 = { drain = "vbp", gate = "su", source = "vss", '
                   'body = "vss" }\n', "")
    with pytest.raises(TopologyError, match="MSU3 has no connections"):
        load_design(SIZED, topology.load(path))


def test_design_device_in_another_block_fails(sized):
    moved = copy.deepcopy(sized)
    moved.devices["M7"].block = "cgm_bias"
    with pytest.raises(TopologyError, match="M7 is in ota, but in cgm_bias in the design"):
        moved.topology.check(moved)


def test_sizing_input_without_a_description_fails(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(DESIGN.read_text().replace('topology = "topology/', 'layout = "topology/'))
    with pytest.raises(TopologyError, match="names no topology"):
        Sizer(path, LIMITS, TABLES)
    path.write_text(DESIGN.read_text())
    with pytest.raises(TopologyError, match=f"{NAMED.name} is missing"):
        Sizer(path, LIMITS, TABLES)


def test_sizing_refuses_a_description_with_a_device_it_does_not_make(tmp_path):
    folder = tmp_path / "topology"
    folder.mkdir()
    edited(NAMED, folder, ("# second stage\n",
                           '# second stage\nM8 = { drain = "out", gate = "vbp", source = "vdd", '
                           'body = "vdd" }\n')).rename(folder / NAMED.name)
    path = tmp_path / "ota.toml"
    path.write_text(DESIGN.read_text())
    with pytest.raises(TopologyError, match="the design has no M8"):
        Sizer(path, LIMITS, TABLES).first_cut()


# a second route, followed by the writer and the nodal solve as it stands
def test_netlist_follows_cascode_compensation(sized):
    design = load_design(MILLER_SIZED, topology.load(CASCODE))
    flat = instances(netlist.netlist(design))
    assert "XRZ" not in flat and flat["XCC"][1:3] == ["out", "m2n"]
    assert instances(netlist.netlist(sized))["XRZ"][1:3] == ["o1", "z"]
    drawn = instances(netlist.schematics(design)["ota.spice"])
    assert "XRZ" not in drawn and drawn["Xcc"] == ["Xcc", "out", "m2n", "ota_cc"]
    assert not any("z" in fields for fields in drawn.values())


def test_nodal_network_follows_cascode_compensation(sized):
    model = Model(TABLES)
    point = Limits(LIMITS).typical()
    design = load_design(MILLER_SIZED, topology.load(CASCODE))
    op = model.operating_point(design, point)
    cc = model.capacitance(design.cc_side, point)
    net = nodal.network(model, design, op)
    assert "z" not in net.index
    assert net.capacitance[net.index["out"], net.column["m2n"]] == -cc
    assert net.capacitance[net.index["m2n"], net.column["out"]] == -cc
    miller = nodal.network(model, load_design(MILLER_SIZED, topology.load(DESCRIPTION)), op)
    assert miller.capacitance[miller.index["out"], miller.column["z"]] == -cc
    assert miller.capacitance[miller.index["out"], miller.column["m2n"]] == 0.0


def test_netlist_command_takes_another_description(tmp_path, capsys):
    assert main(["netlist", "--design", str(MILLER_SIZED), "--out", str(tmp_path),
                 "--topology", str(CASCODE)]) == 0
    assert "Xcc out m2n ota_cc" in (tmp_path / "ota.spice").read_text().splitlines()
    assert main(["netlist", "--design", str(SIZED), "--out", str(tmp_path),
                 "--topology", str(tmp_path / "none.toml")]) == 2
    assert "none.toml is missing" in capsys.readouterr().err
