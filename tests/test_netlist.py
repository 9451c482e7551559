import copy
from pathlib import Path

import pytest

from hasmo.sizing import netlist
from hasmo.sizing.design import Device, load_design

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po",
       "sky130_fd_pr__cap_mim_m3_1"}


@pytest.fixture(scope="module")
def design():
    if not SIZED.exists():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    return load_design(SIZED)


def widened(design, name, extra):
    changed = copy.deepcopy(design)
    device = changed.devices[name]
    changed.devices[name] = Device(name, device.kind, device.w + extra, device.l, device.block,
                                   device.role)
    return changed


def instances(text):
    body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    return {line.split()[0]: line.split() for line in body}


def test_every_device_once_and_only_kit_devices(design):
    text = netlist.netlist(design)
    found = instances(text)
    stacks = {f"X{name}_{k}" for name, device in design.devices.items() if device.series > 1
              for k in range(1, device.series + 1)}
    singles = {f"X{name}" for name, device in design.devices.items() if device.series == 1}
    assert set(found) == singles | stacks | {"XRB", "XRZ", "XCC", "Xbias"}
    for name, fields in found.items():
        assert name[0] == "X", f"{name} is not a subcircuit instance"
        model = next(field for field in fields[1:] if "=" not in field and field in KIT | {"cgm_bias"})
        assert model in KIT or (name == "Xbias" and model == "cgm_bias")
        assert not any(field.startswith("m=") for field in fields), name
    assert text.count(".subckt cgm_bias ") == 1 and text.count(".subckt ota ") == 1


def test_device_lines_carry_the_sized_geometry(design):
    found = instances(netlist.netlist(design))
    for name, device in design.devices.items():
        if device.series > 1:
            continue
        fields = dict(field.split("=") for field in found[f"X{name}"] if "=" in field)
        assert float(fields["w"]) == pytest.approx(device.w)
        assert float(fields["l"]) == pytest.approx(device.l)
        assert int(fields["nf"]) == device.fingers
        nodes = found[f"X{name}"][1:5]
        assert tuple(nodes) == design.topology.connections[name].nodes


def test_series_stack_runs_from_source_to_drain(design):
    device = design.devices["MSU1"]
    assert device.series == 16
    drain, gate, source, body = design.topology.connections["MSU1"].nodes
    found = instances(netlist.netlist(design))
    chain = [found[f"XMSU1_{k}"] for k in range(1, device.series + 1)]
    assert chain[0][3] == source and chain[-1][1] == drain
    for lower, upper in zip(chain, chain[1:]):
        assert upper[3] == lower[1] and lower[1] not in (drain, source)
    assert all(fields[2] == gate and fields[4] == body for fields in chain)
    assert len({fields[1] for fields in chain}) == device.series


def test_missing_extra_and_fractional_devices_fail(design):
    broken = copy.deepcopy(design)
    del broken.devices["MSU3"]
    with pytest.raises(netlist.NetlistError, match="MSU3"):
        netlist.netlist(broken)

    broken = copy.deepcopy(design)
    broken.devices["MX9"] = Device("MX9", "n", 4.0, 1.0, "ota", "stray")
    with pytest.raises(netlist.NetlistError, match="MX9"):
        netlist.netlist(broken)

    broken = copy.deepcopy(design)
    broken.devices["MSU1"].series = 0
    with pytest.raises(netlist.NetlistError, match="MSU1"):
        netlist.netlist(broken)

    with pytest.raises(netlist.NetlistError, match="M6"):
        netlist.netlist(widened(design, "M6", 1.0))


# schematics with the matched cells
def test_schematics_instantiate_the_matched_cells(design):
    texts = netlist.schematics(design)
    assert set(texts) == {"ota.spice", "cgm_bias.spice"}
    for text in texts.values():
        assert text.startswith("* ") and "python3 -m hasmo netlist" in text.splitlines()[0]
    found = instances(texts["ota.spice"])
    assert found["Xpair"][-1] == "ota_pair" and found["Xfold"][-1] == "ota_mirror_p"
    assert found["Xmirror"][-1] == "ota_mirror_n" and found["Xcc"][-1] == "ota_cc"
    inside = {"XM1", "XM2", "XM9", "XM10", "XM15", "XM16"}
    assert not inside & set(found)
    for text in texts.values():
        body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
        assert all(line[0] == "X" for line in body)
        assert not any(field.lower().startswith("m=") for line in body for field in line.split())
    assert ".subckt ota inp inn out vdd vss" in texts["ota.spice"]
    assert ".subckt cgm_bias vdd vss vbn vbp vbnt vbnm vbpc" in texts["cgm_bias.spice"]


def test_cell_ports_follow_the_drawn_cells(design):
    cells = ROOT / "cells"
    found = instances(netlist.schematics(design)["ota.spice"])
    for cell in design.topology.cells:
        header = next(line for line in (cells / f"{cell.name}.spice").read_text().splitlines()
                      if line.startswith(".subckt"))
        assert header.split()[2:] == [port for port, _ in cell.ports]
        assert found[cell.instance][1:-1] == list(cell.nodes)


def test_unequal_halves_of_a_matched_cell_fail(design):
    with pytest.raises(netlist.NetlistError, match="ota_pair"):
        netlist.schematics(widened(design, "M2", 4.0))


def test_committed_schematics_match_the_sized_design(design):
    for name, text in netlist.schematics(design).items():
        committed = ROOT / "cells" / name
        assert committed.exists(), f"{committed} is missing, make schematics writes it"
        assert committed.read_text() == text, f"{committed} differs from the sized design"
