import math
from pathlib import Path

import pytest

from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model, ModelError, ramp_reading
from hasmo.sizing.spec import Limits, Point

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"


# the 10 % to 90 % reading of an edge whose slope rises once the boost is on
def test_reading_of_a_boosted_edge_against_its_two_slopes():
    # 1 V at 10 V/us for 20 ns reaches 0.2 V; the 10 % point is at 10 ns and the 90 % point
    # at 20 ns + 0.7 V / (50 V/us) = 34 ns, so the reading is 0.8 V / 24 ns
    assert ramp_reading(1.0, 10e6, 50e6, 20e-9) == pytest.approx(0.8 / 24e-9, rel=1e-9)


@pytest.mark.parametrize("delay, slope", [(0.0, 50e6), (200e-9, 10e6), (math.inf, 10e6)])
def test_boost_on_at_once_or_after_the_edge(delay, slope):
    assert ramp_reading(1.0, 10e6, 50e6, delay) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("arguments", [(0.0, 10e6, 50e6, 0.0), (1.0, 0.0, 50e6, 0.0),
                                       (1.0, 10e6, -5e6, 0.0), (1.0, 10e6, 50e6, -1e-9)])
def test_edge_without_a_reading_fails(arguments):
    with pytest.raises(ModelError, match="has no reading"):
        ramp_reading(*arguments)


# the output swing of the sized design, as the gain window of the swing bench
@pytest.fixture(scope="module")
def typical():
    if not SIZED.exists():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    return load_design(SIZED), Model(ROOT / "build" / "devices"), Limits(
        ROOT / "signoff" / "ota.limits.toml").typical()


@pytest.mark.slow
def test_swing_narrows_with_a_tighter_window_and_stays_within_the_rails(typical):
    design, model, point = typical
    wide = model.swing(design, point)
    narrow = model.swing(design, point, window=1e-3)
    assert narrow < wide < 2 * min(design.output_q, point.vdd - design.output_q)
    # the drawn output devices leave the 1 % window well past their saturation voltages
    assert wide > 1.0


def test_swing_without_an_operating_point_fails(typical):
    design, model, point = typical
    with pytest.raises(ModelError):
        model.swing(design, Point("nokit", "nokit", "nom", "nom", 1.8, 27.0))


def test_slowest_edge_without_the_boost_is_the_rising_one(typical):
    design, model, point = typical
    detail = model.figures(design, model.operating_point(design, point, balance=True))["detail"]
    # the boost turns on after the gain -1 edge is over, so both of its edges read class A
    assert min(detail["boost_delay"].values()) > 1.0 / (detail["class_a_edge"] * 1e6)
    assert detail["slowest_edge"] == "gain -1 rising"
