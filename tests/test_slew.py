from pathlib import Path

import numpy as np
import pytest

from hasmo.sizing import size, slew
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model, ModelError
from hasmo.sizing.spec import DesignError, Limits

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"


def ramp(slope_vus, size=1.0, overshoot=0.0, end=1e-6, count=20001):
    """An output that rises at a fixed slope to size, then peaks once by overshoot 10 ns
    later."""
    times = np.linspace(0.0, end, count)
    rise = size / (slope_vus * 1e6)
    out = np.minimum(times / rise, 1.0) * size
    return times, out + overshoot * np.maximum(0.0, 1 - np.abs(times - rise - 10e-9) / 10e-9)


# edges as the bench reads them
def test_ramp_reads_its_slope():
    times, out = ramp(20.0)
    slope, counted, beyond = slew.Edge("rise", times, out, 1.0).reading()
    assert slope == pytest.approx(20.0, rel=1e-3)
    assert counted and beyond == pytest.approx(0.0, abs=1e-12)


def test_falling_ramp_reads_its_slope():
    times, out = ramp(12.0)
    slope, counted, _ = slew.Edge("fall", times, -0.5 * out, -0.5).reading()
    assert slope == pytest.approx(6.0, rel=1e-3) and counted


@pytest.mark.parametrize("overshoot, counted", [(0.099, True), (0.101, False)])
def test_overshoot_just_inside_and_past(overshoot, counted):
    times, out = ramp(20.0, overshoot=overshoot)
    _, found, beyond = slew.Edge("rise", times, out, 1.0).reading()
    assert beyond == pytest.approx(overshoot, rel=1e-6)
    assert found == counted


@pytest.mark.parametrize("final, reached", [(0.951, True), (0.949, False), (1.049, True),
                                            (1.051, False)])
def test_settling_band_just_inside_and_past(final, reached):
    times, out = ramp(20.0, size=final)
    slope, counted, _ = slew.Edge("rise", times, out, 1.0).reading()
    assert counted == reached
    assert (slope > 0) == reached


def test_crossing_is_interpolated_between_samples():
    times = np.array([0.0, 1.0, 2.0])
    assert slew.crossing(times, np.array([0.0, 0.4, 1.0]), 0.7) == pytest.approx(1.5)
    assert slew.crossing(times, np.array([0.0, -0.4, -1.0]), -0.7) == pytest.approx(1.5)
    with pytest.raises(ModelError, match="never reaches"):
        slew.crossing(times, np.array([0.0, 0.4, 0.5]), 0.7)


# the slowest edge and the bench's zero
@pytest.mark.parametrize("order", [1, -1])
def test_slowest_edge_in_either_order(order):
    edges = dict(list({"gain -1 rising": (14.0, True, 0.0), "gain -1 falling": (12.0, True, 0.0),
                       "follower rising": (13.0, True, 0.0)}.items())[::order])
    assert slew.slowest_edge(edges) == "gain -1 falling"
    assert slew.bench_reading(edges) == 12.0


def test_tie_names_the_rising_edge():
    edges = {name: (10.0, True, 0.0) for name, *_ in slew.EDGES}
    assert slew.slowest_edge(edges) == "gain -1 rising"


def test_one_flawed_edge_reads_zero():
    edges = {name: (10.0 + k, True, 0.0) for k, (name, *_) in enumerate(slew.EDGES)}
    edges["follower falling"] = (30.0, False, 0.2)
    assert slew.bench_reading(edges) == 0.0


# the ideal boost
@pytest.mark.parametrize("demand, current", [
    (9e-6, 0.0), (-9e-6, 0.0), (10e-6, 0.0),
    (10.5e-6, -0.5e-6), (-10.5e-6, 0.5e-6),
    (100e-6, -20e-6), (-100e-6, 30e-6)])
def test_boost_gives_the_demand_past_class_a_up_to_its_side(demand, current):
    side, found = slew.boost_current(demand, 10e-6, {"sink": 20e-6, "source": 30e-6})
    assert found == pytest.approx(current, abs=1e-15)
    assert side == ("sink" if demand > 0 else "source") or found == 0.0


# the committed design
@pytest.fixture(scope="module")
def typical():
    if not SIZED.is_file():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    design, model = load_design(SIZED), Model(ROOT / "build" / "devices")
    point = Limits(ROOT / "signoff" / "ota.limits.toml").typical()
    return design, model, model.operating_point(design, point, balance=True)


def test_clips_only_slow_the_edges(typical):
    found = slew.readings(*typical[1::-1], typical[2])
    for name, (slope, _, _) in found["edges"].items():
        assert 0 < slope <= found["linear_edges"][name][0] * 1.001
    assert found["reading"] <= found["linear"] * 1.001


def test_linear_edges_mirror(typical):
    found = slew.readings(typical[1], typical[0], typical[2])["linear_edges"]
    assert found["gain -1 rising"][0] == pytest.approx(found["gain -1 falling"][0], rel=1e-9)
    assert found["follower rising"][0] == pytest.approx(found["follower falling"][0], rel=1e-9)


def test_bounds_are_currents_over_capacitance(typical):
    design, model, op = typical
    found = slew.bounds(model, design, op)
    s = op["states"]
    cc = model.capacitance(design.cc_side, op["point"])
    limits = slew.currents(model, design, op)
    assert found["first_stage"] == pytest.approx(
        (limits.class_a + min(limits.boost.values())) / cc / 1e6)
    rising = (s["M7"].id - 50e-6) / (design.cl + cc + s["M6"].cdd + s["M7"].cdd) / 1e6
    assert found["output"] == pytest.approx(rising, rel=1e-9)
    assert slew.bounds(model, design, op, network=0.0)["output"] > found["output"]


# the slew reading against its row
def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("ota:spec:gbw                 not met after extraction yet\n"
                    + "".join(f"{row}\n" for row in rows))
    return path


LISTED = f"{size.SLEW_PENDING}  missed on the schematic"


@pytest.mark.parametrize("order", [1, -1])
def test_reading_just_under_the_row_is_refused(tmp_path, order):
    readings = [("slew_rate", 30.2, "tt, 1.8 V, 27 C"), ("slew_rate", 29.99, "ss, 1.62 V, 125 C")]
    refused, listed, least = size.judge_slew(readings[::order], 30.0, pending_list(tmp_path))
    assert len(refused) == 1 and listed == []
    assert "ss, 1.62 V, 125 C" in str(refused[0]) and "29.99 V/us under 30 V/us" in str(refused[0])
    assert least["slew_rate"] == (29.99, "ss, 1.62 V, 125 C")


def test_reading_just_over_the_row_is_written(tmp_path):
    readings = [("slew_rate", 30.01, "tt, 1.8 V, 27 C"), ("slew_rate", 45.0, "ss, 1.62 V, 125 C")]
    refused, listed, _ = size.judge_slew(readings, 30.0, pending_list(tmp_path, LISTED))
    assert refused == [] and listed == []


def test_reading_under_the_row_is_written_as_a_listed_miss(tmp_path):
    readings = [("slew_rate", 12.0, "ff_rchigh, 1.62 V, -40 C")]
    refused, listed, _ = size.judge_slew(readings, 30.0, pending_list(tmp_path, LISTED))
    assert refused == [] and len(listed) == 1
    key, miss = listed[0]
    assert key == size.SLEW_PENDING and "ff_rchigh, 1.62 V, -40 C" in str(miss)


def test_pending_row_of_another_item_does_not_list_the_miss(tmp_path):
    readings = [("slew_rate", 12.0, "tt, 1.8 V, 27 C")]
    path = pending_list(tmp_path, "ota:spec:slew_rate  not met after extraction yet")
    refused, listed, _ = size.judge_slew(readings, 30.0, path)
    assert len(refused) == 1 and listed == []


def test_missing_or_garbled_pending_list_fails(tmp_path):
    readings = [("slew_rate", 12.0, "tt, 1.8 V, 27 C")]
    with pytest.raises(DesignError, match="none is missing"):
        size.judge_slew(readings, 30.0, tmp_path / "none")
    with pytest.raises(DesignError, match="gives no reason"):
        size.judge_slew(readings, 30.0, pending_list(tmp_path, size.SLEW_PENDING))


def test_no_reading_to_judge_fails(tmp_path):
    with pytest.raises(ValueError, match="no figure to judge"):
        size.judge_slew([], 30.0, pending_list(tmp_path, LISTED))
