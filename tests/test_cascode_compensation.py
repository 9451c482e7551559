import copy
import json
from dataclasses import replace
from pathlib import Path

import pytest

from hasmo.sizing import netlist, topology
from hasmo.sizing.design import Design, Device, design_json, load_design
from hasmo.sizing.model import Model
from hasmo.sizing.size import Sizer, second_stage_miss
from hasmo.sizing.spec import DesignError, Limits
from hasmo.sizing.topology import TopologyError

from cases.edits import edited

ROOT = Path(__file__).resolve().parents[1]
MILLER = ROOT / "designs" / "topology" / "folded_cascode_miller.toml"
CASCOMP = ROOT / "designs" / "topology" / "folded_cascode_cascomp.toml"
ROUTE = ROOT / "designs" / "routes" / "cascode_compensation.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
TABLES = ROOT / "build" / "devices"
# sizes on the Miller description, written by python3 -m hasmo size
# designs/ota.toml at commit 3b93eb9 (now designs/routes/boost_at_o1.toml), without its run time
STORED = json.loads((ROOT / "tests" / "cases" / "sized_boost_at_o1.json").read_text())
COLD = "ss_rclow, 1.62 V, -40 C"
HOT = "ss_rclow, 1.62 V, 125 C"


def without_rz(tmp_path):
    data = copy.deepcopy(STORED)
    del data["rz"]
    path = tmp_path / "ota.json"
    path.write_text(json.dumps(data))
    return path, data


# the route's description and sizing input
def test_route_names_its_description_and_only_the_compensation_differs():
    route = topology.named_by(ROUTE)
    assert Path(route.path).resolve() == CASCOMP
    route = replace(route, path=str(CASCOMP))
    assert route == topology.load(CASCOMP)
    assert route.rz is None and route.cc[0] == "out" and route.cc[1] in ("fb", "m2n")
    assert topology.ZERO_RESISTOR not in [resistor.name for resistor in route.resistors]
    miller = topology.load(MILLER)
    same = replace(route, path=miller.path, cc=miller.cc, rz=miller.rz,
                   resistors=miller.resistors)
    assert same == miller


# ota.json with and without Rz
def test_design_without_rz_round_trips_for_cascode_compensation(tmp_path):
    path, data = without_rz(tmp_path)
    design = load_design(path, topology.load(CASCOMP))
    assert design.zero_resistor_l is None and "RZ" not in design.resistor_lengths
    design.extra["cc_aimed_pf"] = data["cc"]["aimed_pf"]
    point = Limits(LIMITS).typical()
    written = design_json(design, Model(TABLES), point)
    assert "rz" not in written
    assert written == {key: value for key, value in data.items() if key in written}
    assert set(data) - set(written) == {"typical"}


def test_design_with_rz_keeps_it_for_the_miller_topology(tmp_path):
    path = tmp_path / "ota.json"
    path.write_text(json.dumps(STORED))
    design = load_design(path, topology.load(MILLER))
    design.extra["cc_aimed_pf"] = STORED["cc"]["aimed_pf"]
    written = design_json(design, Model(TABLES), Limits(LIMITS).typical())
    assert written["rz"] == STORED["rz"]


def test_design_without_rz_fails_for_the_miller_topology(tmp_path):
    path, _ = without_rz(tmp_path)
    with pytest.raises(TopologyError, match="the design has no RZ"):
        load_design(path, topology.load(MILLER))


def test_miller_design_without_a_zero_resistor_is_not_written(tmp_path):
    path, data = without_rz(tmp_path)
    design = load_design(path, topology.load(CASCOMP))
    design = replace(design, topology=topology.load(MILLER))
    design.extra["cc_aimed_pf"] = data["cc"]["aimed_pf"]
    with pytest.raises(DesignError, match="has Rz, but the design has none"):
        design_json(design, Model(TABLES), Limits(LIMITS).typical())


@pytest.mark.parametrize("entry", [None, {}, {"ohm": 100.0}, "RZ"])
def test_garbled_rz_entry_fails(tmp_path, entry):
    data = dict(copy.deepcopy(STORED), rz=entry)
    path = tmp_path / "ota.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DesignError, match="garbled"):
        load_design(path, topology.load(CASCOMP))


def test_netlist_of_a_design_without_rz_has_no_zero_resistor(tmp_path):
    path, _ = without_rz(tmp_path)
    design = load_design(path, topology.load(CASCOMP))
    lines = netlist.netlist(design).splitlines()
    assert not any(line.startswith("XRZ") for line in lines)
    assert [line.split()[:3] for line in lines if line.startswith("XCC")] == [
        ["XCC", *design.topology.cc]]


# garbled compensation
def changed(tmp_path, old, new):
    return edited(CASCOMP, tmp_path, (old, new))


def compensation(text):
    start = text.index("[compensation]")
    return text[start:text.index("\n\n", start)]


@pytest.mark.parametrize("new, message", [
    ("", "lacks compensation"),
    ("[compensation]", "compensation. lacks cc"),
    ('[compensation]\ncc = ["out"]', "holds 1 names, not 2"),
    ('[compensation]\ncc = ["out", 3]', "is not a name"),
    ('[compensation]\ncc = "out"', "is not a list of names"),
    ('[compensation]\ncc = ["out", "m2n"]\nrc = ["o1", "z"]', "unknown keys rc"),
    ('[compensation]\ncc = ["out", "m2x"]', "cc names m2x, which no device"),
    ('[compensation]\ncc = ["out", "m2n"]\nrz = ["o1"]', "holds 1 names, not 2"),
])
def test_missing_or_garbled_compensation_fails(tmp_path, new, message):
    old = compensation(CASCOMP.read_text())
    with pytest.raises(TopologyError, match=message):
        topology.load(changed(tmp_path, old, new))


# the phase margin rule of a second stage without Rz
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("past, inside, miss", [
    ([(HOT, 60.0, 50.0), (COLD, 55.99, 50.0)], [(HOT, 56.0, 50.0), (COLD, 56.01, 50.0)],
     f"phase margin 55.99 deg under 56 deg at {COLD}"),
    ([(HOT, 60.0, 37.88), (COLD, 58.0, 40.0)], [(HOT, 60.0, 37.89), (COLD, 58.0, 40.0)],
     f"output edge 37.88 V/us under 37.89 V/us at {HOT}"),
])
def test_least_margin_and_slowest_edge_are_named_in_either_order(order, past, inside, miss):
    assert second_stage_miss(past[::order], 56.0, 37.89) == miss
    assert second_stage_miss(inside[::order], 56.0, 37.89) is None


def test_a_gain_bump_and_an_unread_margin_fail_the_rule():
    assert "phase margin 0.00 deg" in second_stage_miss([(COLD, 0.0, 50.0)], 56.0, 37.89)
    assert second_stage_miss([(COLD, float("nan"), 50.0)], 56.0, 37.89) is not None
    with pytest.raises(DesignError, match="no points"):
        second_stage_miss([], 56.0, 37.89)


class Stage(Sizer):
    """A sizer whose figures are a phase margin per point from the width of M6."""

    def __init__(self, margins):
        self.topology = topology.load(CASCOMP)
        self.limits = Limits(LIMITS)
        self.path = Path("stub.toml")
        self.data = {"targets": {"phase_margin_allowance_deg": 1.0},
                     "devices": {"driver": {"slew_vus": 37.89}}}
        self.points = [point for point in self.limits.points()
                       if str(point) in (COLD, HOT)]
        self.margins = margins

    def solved(self, design, points):
        fingers = design.devices["M6"].fingers
        return [(None, {"phase_margin": self.margins(str(point), fingers),
                        "detail": {"output_edge": 50.0}}) for point in points]


def stage_design():
    devices = {"M6": Device("M6", "n", 80.0, 1.0, "ota", "second stage", 150e-6),
               "M7": Device("M7", "p", 120.0, 2.0, "ota", "second-stage load", 150e-6)}
    return Design(devices, 10.0, None, 15.0, 3e-12, 0.9, 0.9, 4, {},
                  topology=topology.load(CASCOMP))


@pytest.mark.parametrize("margin, grown", [(56.0, False), (55.99, True)])
def test_second_stage_at_its_margin_stays_and_just_under_grows(margin, grown):
    def margins(point, fingers):
        return margin if fingers == 20 else 70.0

    design = stage_design()
    Stage(margins).output_stage(design)
    assert (design.devices["M6"].fingers > 20) == grown
    assert design.zero_resistor_l is None
    if grown:
        assert design.devices["M6"].fingers == 22 and design.devices["M7"].fingers == 33


def test_second_stage_that_never_meets_its_margin_is_refused_at_the_point():
    def margins(point, fingers):
        return 55.5 if point == COLD else 60.0

    with pytest.raises(DesignError, match=f"phase margin 55.50 deg under 56 deg at {COLD}"):
        Stage(margins).output_stage(stage_design())
