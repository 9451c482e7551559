from dataclasses import replace
from pathlib import Path

import pytest

from hasmo.devices.sweep import FINGER_W
from hasmo.sizing import checks, startup, topology
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model, ModelError
from hasmo.sizing.spec import Limits

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"
# the design before the split boost, whose MN2 has no cascode
PLAIN = ROOT / "tests" / "cases" / "sized_boost_at_o1.json"
MILLER = ROOT / "designs" / "topology" / "folded_cascode_miller.toml"
LIMITS = Limits(ROOT / "signoff" / "ota.limits.toml")
TABLES = ROOT / "build" / "devices"


@pytest.fixture(scope="module")
def model():
    return Model(TABLES)


@pytest.fixture(scope="module")
def cascoded():
    if not SIZED.is_file():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    design = load_design(SIZED)
    assert "MN2C" in design.devices
    return design


@pytest.fixture(scope="module")
def plain():
    return load_design(PLAIN, topology.load(MILLER))


def point(corner, vdd, temp):
    return next(p for p in LIMITS.points() if (p.corner, p.vdd, p.temp) == (corner, vdd, temp))


def with_fingers(design, **fingers):
    devices = dict(design.devices)
    for name, count in fingers.items():
        devices[name] = replace(devices[name], w=count * FINGER_W)
    return replace(design, devices=devices)


# MN2's drain
def test_without_a_cascode_the_drain_is_vbp(model, plain):
    typical = LIMITS.typical()
    gen = model.generator(plain, typical)
    drain, cascode = model.core_drain(plain, typical, gen["current"], gen["vsg"])
    assert cascode is None and drain == pytest.approx(gen["vbp"])


def test_cascode_node_carries_the_core_current(model, cascoded):
    typical = LIMITS.typical()
    gen = model.generator(cascoded, typical)
    states = gen["states"]
    assert states["MN2C"].id == pytest.approx(gen["current"], rel=1e-6)
    # MN2C's source is MN2's drain, and its gate the tail cascode line
    line = model.lines(cascoded, typical, gen)[1]["vbnt"]
    assert gen["n2d"] == pytest.approx(line - states["MN2C"].vgs, abs=1e-6)
    assert 0 < gen["n2d"] < gen["vbp"]


@pytest.mark.parametrize("order", [1, -1])
def test_cascode_cuts_the_supply_sensitivity(model, cascoded, plain, order):
    """The generator's current from 1.62 V to 1.98 V at tt, 27 C, with and without the
    cascode; the cascode holds MN2's drain, so the current moves less than a third as much."""
    def spread(design):
        low, high = (model.generator(design, point("tt", vdd, 27))["current"]
                     for vdd in (1.62, 1.98)[::order])
        return abs(high - low) / min(high, low) / 0.36

    with_cascode, without = spread(cascoded), spread(plain)
    assert with_cascode < without / 3
    assert 0.03 < without < 0.15


def test_line_too_low_for_the_cascode_fails(model, cascoded):
    starved = with_fingers(cascoded, MN2C=1, MPT=1)
    with pytest.raises(ModelError, match="MN2C leaves MN2 no drain voltage"):
        model.generator(starved, point("tt", 1.62, -40))


def test_core_stack_is_the_lesser_margin_of_mn2_and_its_cascode(model, cascoded):
    judge = checks.Judge(model, 0.02)
    at = point("sf", 1.62, -40)
    states = model.generator(cascoded, at)["states"]
    margins = [checks.saturation_margin(states[name], at.temp, 0.02) for name in ("MN2", "MN2C")]
    assert judge.core_stack(cascoded, at) == pytest.approx(min(margins))


# the start-up walk's model of the cascode
@pytest.mark.parametrize("where", [("tt", 1.8, 27), ("sf", 1.62, 125), ("ss", 1.62, -40)])
def test_walk_gives_the_generator_current_at_the_running_state(model, cascoded, where):
    at = point(*where)
    gen = model.generator(cascoded, at)
    loop = startup.Loop(model, cascoded, at)
    assert loop.mn2(gen["vbn"], gen["vbp"]) == pytest.approx(gen["current"], rel=2e-3)


def test_walk_stack_carries_nothing_with_vbp_at_the_bottom(model, cascoded):
    loop = startup.Loop(model, cascoded, LIMITS.typical())
    assert loop.mn2(0.6, loop.floor) == 0.0
