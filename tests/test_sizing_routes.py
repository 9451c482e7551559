import json
import math
import tomllib
from functools import cache
from pathlib import Path

import numpy as np
import pytest

from hasmo.devices.spice import DONE, model_library, read_raw, run_deck
from hasmo.devices.sweep import FINGER_W
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model
from hasmo.sizing.spec import Limits

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"
PREDICTIONS = ROOT / "build" / "design" / "predictions.csv"
TABLES = ROOT / "build" / "devices"
DESIGN = ROOT / "designs" / "ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
HEADER = "figure,corner,vdd,temp,value"


# sized design and predictions
def present(path):
    if not path.exists():
        pytest.fail(f"{path.relative_to(ROOT)} is missing, make size builds it")
    return path


@cache
def sized():
    return json.loads(present(SIZED).read_text())


@cache
def predictions():
    lines = present(PREDICTIONS).read_text().splitlines()
    assert lines and lines[0] == HEADER, f"{PREDICTIONS.name} does not begin with {HEADER}"
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        assert len(fields) == 5, f"{PREDICTIONS.name} line {number} is garbled: {line!r}"
        figure, corner, vdd, temp, value = fields
        key = (figure, corner, float(vdd), float(temp))
        assert key not in rows, f"{PREDICTIONS.name} line {number} repeats {key}"
        rows[key] = float(value)
    return rows


def predicted(figure, corner, vdd, temp):
    key = (figure, corner, float(vdd), float(temp))
    assert key in predictions(), f"{PREDICTIONS.name} has no row {key}"
    return predictions()[key]


def device(name):
    found = [entry for entry in sized()["devices"] if entry["name"] == name]
    assert len(found) == 1, f"{SIZED.name} lists {name} {len(found)} times"
    return found[0]


def targets():
    return tomllib.loads(present(DESIGN).read_text())["targets"]


# the sized design read back for the model at any point
@cache
def rebuilt():
    return load_design(present(SIZED)), Model(present(TABLES))


@cache
def least_tail_resistance():
    """The point of least R_SS over the specification, as the sizing reports it."""
    design, model = rebuilt()
    found = []
    for point in Limits(LIMITS).points():
        op = model.operating_point(design, point)
        figures = model.figures(design, op)
        found.append((figures["detail"]["r_ss"], point, op["nodes"], figures))
    return min(found, key=lambda item: item[0])


# GBW
def test_gbw_from_gm1_and_cc():
    typical = sized()["typical"]
    computed = typical["gm1_us"] * 1e-6 / (2 * math.pi * typical["cc_pf"] * 1e-12) / 1e6
    table = predicted("gbw", "tt", 1.8, 27)
    print(f"\ngbw at tt, 1.8 V, 27 C: {computed:.4f} MHz from gm1 and Cc, {table:.4f} MHz predicted")
    # the poles near the crossing only lower the crossing of the whole response
    assert 0.9 * computed < table < computed


# tail resistance
def instance(name, nodes, entry):
    fingers = round(entry["w_um"] / FINGER_W)
    return (f"{name} {nodes} sky130_fd_pr__nfet_01v8 w={entry['w_um']:g} l={entry['l_um']:g} "
            f"nf={fingers}")


def tail_stack_deck(process, temp, nodes):
    tail = nodes["tail"]
    return "\n".join([
        f"* tail stack of the OTA, M5 under M5c, {process} at {temp:g} C",
        f'.lib "{model_library()}" {process}',
        f".temp {temp:g}",
        f"vbn vbn 0 {nodes['vbn']:.6f}",
        f"vbnt vbnt 0 {nodes['vbnt']:.6f}",
        f"vtail tail 0 {tail:.6f}",
        instance("xm5", "t1 vbn 0 0", device("M5")),
        instance("xm5c", "tail vbnt t1 0", device("M5c")),
        ".control",
        "set filetype=ascii",
        "save v(tail) v(t1) i(vtail)",
        f"dc vtail {tail - 0.01:.6f} {tail + 0.01:.6f} 0.001",
        "write tail.raw",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])


def simulated_tail(folder, process, temp, nodes):
    run_deck(tail_stack_deck(process, temp, nodes), folder, "tail")
    vectors = read_raw(folder / "tail.raw")
    volts = vectors["v(tail)"]
    # ngspice counts a source's current into its positive node, so it is negative here
    amps = -vectors["i(vtail)"]
    assert len(volts) == 21 and volts[-1] - volts[0] == pytest.approx(0.02, abs=1e-6)
    assert np.all(amps > 0), "the tail stack carries no current"
    slope = np.polyfit(volts, amps, 1)[0]
    assert slope > 0, "the tail current falls as its drain rises"
    return 1 / slope, amps[len(amps) // 2]


@pytest.mark.slow
@pytest.mark.parametrize("where", ["typical", "least"])
def test_tail_resistance_against_ngspice(where, tmp_path):
    if where == "typical":
        typical = sized()["typical"]
        assert typical["point"] == "tt, 1.8 V, 27 C"
        process, temp, nodes = "tt", 27, typical["nodes_v"]
        point = typical["point"]
        modelled = typical["r_ss_mohm"] * 1e6
    else:
        modelled, found, nodes, figures = least_tail_resistance()
        process, temp, point = found.process, found.temp, str(found)
        for figure in ("gbw", "power"):
            table = predicted(figure, found.corner, found.vdd, found.temp)
            assert figures[figure] == pytest.approx(table, rel=1e-3), \
                f"the rebuilt design gives another {figure} at {point}"

    resistance, current = simulated_tail(tmp_path, process, temp, nodes)
    print(f"\nR_SS at {point}: {resistance / 1e6:.3f} MOhm in ngspice ({current * 1e6:.3f} uA), "
          f"{modelled / 1e6:.3f} MOhm modelled")
    assert resistance == pytest.approx(modelled, rel=0.25)


# power and the supply branches
def test_power_from_the_supply_branches():
    typical = sized()["typical"]
    branches = typical["supply_branches_ua"]
    computed = typical["vdd_v"] * sum(branches.values())
    table = predicted("power", "tt", 1.8, 27)
    print(f"\npower at tt, 1.8 V, 27 C: {computed:.2f} uW from {len(branches)} branches, "
          f"{table:.2f} uW predicted")
    assert computed == pytest.approx(table, rel=0.10)


def test_folding_sources_and_load_in_the_branches():
    branches = sized()["typical"]["supply_branches_ua"]
    names = ("M9", "M10", "M7")
    assert all(name in branches for name in names), f"branches: {sorted(branches)}"

    # every branch but the boost tail is a PMOS on vdd, else a current is counted twice
    nmos = [name for name in branches
            if name != "MAT" and device(name)["type"] != "pfet_01v8"]
    assert not nmos, f"NMOS devices among the supply branches: {nmos}"

    designed = sum(device(name)["current_ua"] for name in names)
    listed = sum(branches[name] for name in names)
    print(f"\nM9, M10 and M7: {designed:.3f} uA designed, {listed:.3f} uA in the branches")
    assert designed == pytest.approx(listed, rel=0.10)


def test_line_currents_follow_the_searched_feeds():
    branches = sized()["typical"]["supply_branches_ua"]
    stale = {name: (device(name)["current_ua"], branches[name])
             for name in ("MPT", "MPM", "MDP")
             if device(name)["current_ua"] != pytest.approx(branches[name], rel=0.10)}
    print(f"\nline currents, designed against running (uA): {stale}")
    assert not stale


# generator
def test_generator_against_weak_inversion():
    typical = sized()["typical"]
    gm = typical["gm_mn1_us"] * 1e-6
    ideal = math.log(sized()["k_ratio"]) / typical["bias_resistor_ohm"]
    ratio = gm / ideal
    print(f"\ngm of MN1: {gm * 1e6:.2f} uS against ln(K)/R = {ideal * 1e6:.2f} uS, "
          f"ratio {ratio:.3f}")
    assert 0.6 < ratio < 1.0


# device list and Cc
def test_devices_are_whole_fingers():
    devices = sized()["devices"]
    assert devices, f"{SIZED.name} lists no devices"
    wrong = [entry["name"] for entry in devices
             if entry["fingers"] < 1 or entry["current_ua"] < 0
             or entry["w_um"] != pytest.approx(FINGER_W * entry["fingers"], abs=1e-9)]
    print(f"\n{len(devices)} devices, {len(wrong)} off the 4 um finger or negative: {wrong}")
    assert not wrong


def test_cc_against_its_aim():
    drawn, aimed = sized()["cc"]["pf"], sized()["cc"]["aimed_pf"]
    start = targets()["cc_pf"]
    print(f"\nCc: {drawn:.4f} pF drawn, {aimed:.4f} pF aimed, trimmed from {start:g} pF")
    assert drawn == pytest.approx(aimed, rel=0.02)
    assert 0.5 * start < aimed <= start
