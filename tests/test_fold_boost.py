from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from hasmo.sizing import checks, nodal, slew, topology
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model
from hasmo.sizing.size import Sizer
from hasmo.sizing.spec import DesignError, Limits
from hasmo.sizing.topology import TopologyError

from cases.edits import edited

ROOT = Path(__file__).resolve().parents[1]
FOLD = ROOT / "designs" / "topology" / "folded_cascode_fold_boost.toml"
ROUTE = ROOT / "designs" / "routes" / "fast_boost.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
TABLES = ROOT / "build" / "devices"
# the sizes of the design before the slew study, written by python3 -m hasmo size
# designs/ota.toml at commit 3b93eb9 (now designs/routes/boost_at_o1.toml), without its run time
SIZED = ROOT / "tests" / "cases" / "sized_boost_at_o1.json"
MILLER = ROOT / "designs" / "topology" / "folded_cascode_miller.toml"
# gate capacitance of pfet_01v8, whose tt model gives toxe = 4.23 nm
OXIDE_F_PER_UM2 = 3.9 * 8.854e-12 / 4.23e-9 * 1e-12


def changed(tmp_path, *edits):
    return edited(FOLD, tmp_path, *edits)


@pytest.fixture(scope="module")
def folded():
    """The sizes of the boost into o1 on the fold-boost topology, without the sink mirror,
    at tt."""
    sized = load_design(SIZED, topology.load(MILLER))
    devices = {name: device for name, device in sized.devices.items()
               if name not in ("MND", "MNO")}
    design = replace(sized, devices=devices, topology=topology.load(FOLD))
    design.topology.check(design)
    model = Model(TABLES)
    point = Limits(LIMITS).typical()
    return design, model, model.operating_point(design, point, balance=True)


# the description
def test_outputs_drive_the_folding_nodes_from_their_own_inputs():
    found = topology.load(FOLD)
    assert found.boost == (("MO1", "fa"), ("MO2", "fb"))
    assert found.boost_inputs == {"MO1": "inp", "MO2": "inn"}
    assert "MND" not in found.connections and "MNO" not in found.connections
    assert found.terminals_on("o1") == [("M12", "drain"), ("M14", "drain"), ("M6", "gate")]


@pytest.mark.parametrize("edits, message", [
    ((('MO1 = "fa"\nMO2', 'MO1 = "fc"\nMO2'),), "MO1 drives fc, but its drain is on fa"),
    ((('MO2 = "fb"\n', ""),), "MO2 mirrors the boost diode on a2 into fb, but .boost. has no"),
    ((('MA2 = { drain = "a2", gate = "inn"', 'MA2 = { drain = "a2", gate = "vbn"'),),
     "MO2 is turned on by no input"),
    ((('MA2 = { drain = "a2", gate = "inn"', 'MA2 = { drain = "a1", gate = "inn"'),
      ('MO2 = { drain = "fb", gate = "a2"', 'MO2 = { drain = "fb", gate = "a1"')),
     "turned on by inn and inp"),
])
def test_boost_entry_on_a_missing_node_or_missing_fails(tmp_path, edits, message):
    with pytest.raises(TopologyError, match=message):
        topology.load(changed(tmp_path, *edits))


# the sizer's devices
@pytest.mark.slow
def test_first_cut_makes_only_the_devices_of_the_description():
    design = Sizer(ROUTE, LIMITS, TABLES).first_cut()
    assert "MND" not in design.devices and "MNO" not in design.devices
    assert set(design.devices) == set(topology.load(FOLD).connections)
    assert design.devices["MO1"].role == "boost output into fa"
    assert design.devices["MO2"].role == "boost output into fb"


def test_description_without_a_device_the_sizer_needs_fails(tmp_path):
    folder = tmp_path / "topology"
    folder.mkdir()
    changed(tmp_path, ('MSU3 = { drain = "vbp", gate = "su", source = "vss", body = "vss" }\n',
                       "")).rename(folder / FOLD.name)
    routes = tmp_path / "routes"
    routes.mkdir()
    path = routes / "fast_boost.toml"
    path.write_text(ROUTE.read_text())
    with pytest.raises(TopologyError, match="the sizing needs MSU3, which the description lacks"):
        Sizer(path, LIMITS, TABLES).first_cut()


# signs: inp above inn must pull o1 down
def o1_for_current_into(design, model, op, node):
    net = nodal.network(model, design, op)
    current = np.zeros(net.size)
    current[net.index[node]] = 1e-6
    voltages = np.linalg.solve(net.conductance[:, :net.size], current)
    return voltages[net.index["o1"]]


def test_current_into_fa_lowers_o1_and_into_fb_raises_it(folded):
    design, model, op = folded
    assert o1_for_current_into(design, model, op, "fa") < 0
    assert o1_for_current_into(design, model, op, "fb") > 0


def test_inp_above_inn_turns_on_the_output_that_pulls_o1_down(folded):
    design, model, op = folded
    net = nodal.network(model, design, op)
    assert net.solve(nodal.LOW_FREQUENCY, {"inp": 1e-3}, "o1").real < 0
    found = slew.currents(model, design, op)
    assert set(found.outputs["sink"]) == {"MO1"} and set(found.outputs["source"]) == {"MO2"}
    assert found.boost["sink"] > 0 and found.boost["source"] > 0
    side, current = slew.boost_current(found.class_a + 1e-6, found.class_a, found.boost)
    assert side == "sink" and current < 0
    step = slew.Step(model, design, op, "inverting", found)
    injection = step.injection["sink"]
    assert injection[step.net.index["fa"]] == pytest.approx(1.0)
    assert np.count_nonzero(injection) == 1
    held = np.linalg.solve(step.conductance, injection * abs(current))
    assert held[step.net.index["o1"]] < 0


def test_injection_follows_the_kind_of_the_output():
    design = SimpleNamespace(topology=SimpleNamespace(first_stage="o1"),
                             devices={"MO1": SimpleNamespace(kind="p"),
                                      "MNO": SimpleNamespace(kind="n")})
    assert slew.towards_o1(design, "MO1", "fa") == -1.0
    assert slew.towards_o1(design, "MO1", "fb") == 1.0
    assert slew.towards_o1(design, "MNO", "o1") == -1.0
    with pytest.raises(slew.ModelError, match="neither a folding node nor o1"):
        slew.towards_o1(design, "MO1", "x")


# the first-stage clip with the boost at a folding node
def same_side(tmp_path):
    """MO1, on with inp, injecting at fb, the node that M1 draws from."""
    return topology.load(changed(tmp_path, (
        'MO1 = { drain = "fa", gate = "a1"', 'MO1 = { drain = "fb", gate = "a1"'),
        ('MO1 = "fa"\nMO2', 'MO1 = "fb"\nMO2')))


@pytest.mark.parametrize("boost, limit", [(4.99e-6, 19.99e-6), (5.01e-6, 20e-6)])
def test_clip_with_the_boost_at_the_folding_node(tmp_path, boost, limit):
    design = SimpleNamespace(topology=same_side(tmp_path),
                             devices={"MO1": SimpleNamespace(kind="p"),
                                      "MO2": SimpleNamespace(kind="p")})
    outputs = {"sink": {"MO1": boost}, "source": {"MO2": 30e-6}}
    found = slew.pair_limits(design, 20e-6, {"fa": 15e-6, "fb": 15e-6}, outputs)
    assert found["M1"] == pytest.approx(limit, abs=1e-15)
    # MO2 is on only while M1 is off, so M2's side is not raised by it
    assert found["M2"] == pytest.approx(15e-6, abs=1e-15)


@pytest.mark.parametrize("fold, limit", [(19.99e-6, 19.99e-6), (20.01e-6, 20e-6)])
def test_clip_without_a_boost_at_the_folding_node(fold, limit):
    design = SimpleNamespace(topology=topology.load(FOLD),
                             devices={"MO1": SimpleNamespace(kind="p"),
                                      "MO2": SimpleNamespace(kind="p")})
    outputs = {"sink": {"MO1": 50e-6}, "source": {"MO2": 50e-6}}
    found = slew.pair_limits(design, 20e-6, {"fa": fold, "fb": fold}, outputs)
    assert found == pytest.approx({"M1": limit, "M2": limit}, abs=1e-15)


def test_clips_of_the_step_take_the_pair_limits(folded):
    design, model, op = folded
    found = slew.currents(model, design, op)
    clips = {clip.name: clip for clip in slew.limits(op, found)}
    for name in ("M1", "M2"):
        assert clips[name].high == pytest.approx(found.pair[name] - op["states"][name].id)
    bounds = slew.bounds(model, design, op, found=found)
    cc = model.capacitance(design.cc_side, op["point"])
    first = min(found.pair["M1"] + found.boost["sink"], found.pair["M2"] + found.boost["source"])
    assert bounds["first_stage"] == pytest.approx(first / cc / 1e6)


# the boost's turn-on
def test_turn_on_against_a_hand_calculation(folded):
    """MO1 (200/0.5 um) dominates a1, so the hand takes the gates of MD1 and MO1 at 2/3 of
    their oxide when on and none when off, the swing as the threshold from the tables'
    summary (0.92 V at 0.5 um, tt, 27 C) plus 0.1 V, and the excess as the boost tail less
    the threshold current."""
    design, model, op = folded
    d = design.devices
    area = d["MD1"].w * d["MD1"].l + d["MO1"].w * d["MO1"].l
    capacitance = 2 / 3 * OXIDE_F_PER_UM2 * area / 2
    swing = 0.92 + 0.1
    excess = op["boost"]["tail"] - op["boost"]["threshold"]
    hand = capacitance * swing / excess
    found = slew.turn_on(model, design, op)
    assert 1 / 1.6 < found.seconds / hand < 1.6


def turn_on(seconds, side="inp"):
    return slew.TurnOn(side, seconds, 50e-15, 0.6, 20e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_turn_on_just_past_the_aim_is_refused(order):
    values = [(turn_on(2.5e-9), "tt, 1.8 V, 27 C"), (turn_on(3.001e-9, "inn"), "fs, 1.62 V, -40 C")]
    refused, worst = checks.turn_on(values[::order], 3.0)
    assert len(refused) == 1 and worst[1] == "fs, 1.62 V, -40 C"
    assert str(refused[0]).startswith("MA2, MD2, MO2: boost turn-on at fs, 1.62 V, -40 C")


@pytest.mark.parametrize("order", [1, -1])
def test_turn_on_just_inside_the_aim_passes(order):
    values = [(turn_on(2.999e-9), "a"), (turn_on(1e-9), "b")]
    refused, worst = checks.turn_on(values[::order], 3.0)
    assert refused == [] and worst[1] == "a"


def test_turn_on_without_an_aim_is_kept_but_not_judged():
    refused, worst = checks.turn_on([(turn_on(600e-9), "a")])
    assert refused == [] and worst[0].seconds == 600e-9


@pytest.mark.parametrize("aim", ["3 ns", -1.0, True])
def test_garbled_turn_on_aim_fails(aim):
    with pytest.raises(DesignError, match="is not a time"):
        checks.turn_on([(turn_on(1e-9), "a")], aim)


def test_no_turn_on_to_judge_fails():
    with pytest.raises(ValueError, match="no boost turn-on"):
        checks.turn_on([], 3.0)


# the boost at rest
@pytest.mark.parametrize("order", [1, -1])
def test_boost_at_rest_just_past_one_percent_is_refused(order):
    values = [(99e-9, 10e-6, "a"), (101e-9, 10e-6, "b")]
    refused, worst = checks.boost_rest(values[::order], 0.01)
    assert len(refused) == 1 and worst[2] == "b" and "over 1% of the 10.00 uA tail" in str(refused[0])
    assert checks.boost_rest([(99e-9, 10e-6, "a"), (1e-9, 10e-6, "b")][::order], 0.01)[0] == []


def test_no_boost_at_rest_to_judge_fails():
    with pytest.raises(ValueError, match="no current to judge for boost off at rest"):
        checks.boost_rest([], 0.01)


# the steered operating point carries the boost into its folding node
def test_steered_point_carries_the_boost_through_m11_or_m12(folded):
    design, model, op = folded
    point = op["point"]
    plain = model.operating_point(replace(design, topology=topology.load(
        ROOT / "designs" / "topology" / "folded_cascode_miller.toml"),
        devices=load_design(SIZED, topology.load(MILLER)).devices), point, steer=1)
    for steer, node, output in ((1, "fa", "MO1"), (-1, "fb", "MO2")):
        steered = model.operating_point(design, point, steer=steer)
        assert set(steered["injected"]) == {node}
        assert steered["injected"][node] == pytest.approx(steered["states"][output].id)
        assert output in steered["boosted"]
    # with M2 off, M11 carries M9's current and the boost; a boost this large lifts fa
    steered = model.operating_point(design, point, steer=1)
    s = steered["states"]
    assert s["M11"].id == pytest.approx(s["M9"].id + steered["injected"]["fa"], rel=1e-6)
    assert steered["nodes"]["fa"] > plain["nodes"]["fa"]
    assert plain["boosted"] == () and plain["injected"] == {}
