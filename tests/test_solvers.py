import math
from pathlib import Path

import numpy as np
import pytest

from hasmo.devices.lookup import TableError, Tables
from hasmo.devices.sweep import QUANTITIES, table_path
from hasmo.sizing import model as sizing_model
from hasmo.sizing import nodal
from hasmo.sizing.design import Device, load_design
from hasmo.sizing.model import Model, ModelError, falling_root
from hasmo.sizing.spec import Limits

ROOT = Path(__file__).resolve().parent.parent


def bisection(function, low, high, tolerance=1e-7):
    """The bisection that the sizing used before Brent's method, as a second route."""
    while high - low >= tolerance:
        middle = (low + high) / 2
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def counted(function):
    calls = []

    def wrapped(x):
        calls.append(x)
        return function(x)

    return wrapped, calls


# root finder
@pytest.mark.parametrize("function, low, high", [
    (lambda x: 0.3 - x, 0.005, 0.9),
    (lambda x: math.exp(-40 * x) - 1e-3, 0.0, 1.0),
    (lambda x: 1e-4 - x ** 3, 1e-5, 1.79),
    (lambda x: math.tanh(5 * (0.61 - x)) * 1e-3, 0.0, 1.8),
])
def test_root_agrees_with_bisection_in_fewer_steps(function, low, high):
    wrapped, calls = counted(function)
    found = falling_root(wrapped, low, high, "case")
    assert found == pytest.approx(bisection(function, low, high), abs=1e-7)
    assert abs(function(found)) < 1e-6
    assert len(calls) < 20


def gap_with_plateaus(x):
    # a gap as the folding and mirror solves write it: +1 where the device has no state
    # below, -1 where the stack cannot carry the current above, smooth between
    if x < 0.2:
        return 1.0
    if x > 0.7:
        return -1.0
    return 0.45 - x


def test_plateaus_at_both_ends_are_crossed():
    wrapped, calls = counted(gap_with_plateaus)
    assert falling_root(wrapped, 0.005, 1.0, "plateaus") == pytest.approx(0.45, abs=1e-8)
    assert len(calls) < 30


def test_root_just_past_either_end_fails():
    with pytest.raises(ModelError, match="case: no solution above 0.5 V"):
        falling_root(lambda x: 0.5 - x, 0.5, 1.0, "case")
    with pytest.raises(ModelError, match="case: no solution below 0.4999 V"):
        falling_root(lambda x: 0.5 - x, 0.1, 0.4999, "case")


def test_root_not_closed_within_its_steps_fails():
    with pytest.raises(ModelError, match="case: no root within 1e-09 V after 5 steps"):
        falling_root(lambda x: 0.3 - x ** 3, 0.0, 1.0, "case", steps=5)


def test_rising_function_fails():
    with pytest.raises(ModelError, match="no solution above"):
        falling_root(lambda x: x - 0.3, 0.0, 1.0, "rising")


# batched response of the nodal solve
@pytest.fixture(scope="module")
def typical_network():
    limits = Limits(ROOT / "signoff" / "ota.limits.toml")
    model = Model(ROOT / "build" / "devices")
    design = load_design(ROOT / "build" / "design" / "ota.json")
    op = model.operating_point(design, limits.typical(), balance=True)
    return nodal.network(model, design, op)


@pytest.mark.parametrize("stimulus", list(nodal.STIMULI))
def test_batched_response_equals_the_single_solves(typical_network, stimulus):
    frequencies = np.logspace(-2, 10, 61)
    batched = typical_network.response(frequencies, nodal.STIMULI[stimulus])
    single = [typical_network.solve(f, nodal.STIMULI[stimulus]) for f in frequencies]
    assert np.array_equal(batched, np.array(single))


def test_batched_response_of_a_singular_network_fails(typical_network):
    broken = nodal.Network.__new__(nodal.Network)
    broken.__dict__.update(typical_network.__dict__)
    broken.conductance = np.zeros_like(typical_network.conductance)
    broken.capacitance = np.zeros_like(typical_network.capacitance)
    with pytest.raises(ModelError, match="singular"):
        broken.response([1.0, 10.0], nodal.STIMULI["differential"])


# kept device states
@pytest.fixture(scope="module")
def model():
    return Model(ROOT / "build" / "devices")


def test_kept_state_names_its_own_device(model):
    point = Limits(ROOT / "signoff" / "ota.limits.toml").typical()
    first = Device("MA", "n", 8.0, 1.0, "ota", "first")
    second = Device("MB", "n", 8.0, 1.0, "ota", "second")
    one = model.state(first, point, vds=0.5, current=10e-6)
    two = model.state(second, point, vds=0.5, current=10e-6)
    assert one.device is first and two.device is second
    assert one.gm == two.gm and one.vgs == two.vgs


def test_kept_error_is_raised_again_with_each_name(model):
    point = Limits(ROOT / "signoff" / "ota.limits.toml").typical()
    for name in ("MA", "MB", "MA"):
        device = Device(name, "n", 8.0, 1.0, "ota", "off the table")
        with pytest.raises(ModelError, match=f"^{name} at tt, 1.8 V, 27 C: vds"):
            model.state(device, point, vds=2.5, current=10e-6)


def test_kept_states_are_dropped_past_the_memory(model, monkeypatch):
    monkeypatch.setattr(sizing_model, "STATE_MEMORY", 3)
    model.states.clear()
    point = Limits(ROOT / "signoff" / "ota.limits.toml").typical()
    device = Device("MA", "n", 8.0, 1.0, "ota", "memory")
    found = [model.state(device, point, vds=0.5 + 0.01 * k, current=10e-6).gm for k in range(7)]
    assert len(model.states) <= 3
    again = [model.state(device, point, vds=0.5 + 0.01 * k, current=10e-6).gm for k in range(7)]
    assert again == found


# tables with a value that is not finite
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_table_with_a_value_that_is_not_finite_fails(tmp_path, value):
    shape = (1, 2, 3, 4)
    data = {q: np.ones(shape) for q in QUANTITIES}
    data["gm"][0, 1, 2, 3] = value
    path = table_path(tmp_path, "nfet_01v8", 1.0, "tt")
    path.parent.mkdir(parents=True)
    np.savez(path, device="nfet_01v8", corner="tt", l_um=1.0, w_um=4.0, temp_c=[27.0],
             vsb=[0.0, 0.5], vds=[0.0, 0.5, 1.0], vgs=[0.0, 0.5, 1.0, 1.5], **data)
    with pytest.raises(TableError, match="gm holds a value that is not finite"):
        Tables(tmp_path, (1.0,)).lookup("nfet_01v8", "gm", corner="tt", temp=27, gm_id=1.0,
                                        l=1.0, vds=0.5)


# crossings of the open-loop gain, as the open-loop bench counts them
@pytest.mark.parametrize("magnitude, count", [
    ([1e5, 10.0, 1.01, 0.99, 0.1], 1),
    ([1e5, 10.0, 0.9, 1.2, 0.5, 0.1], 3),
    ([1e5, 0.99, 1.01], 2),
    ([1e5, 10.0, 1.0, 0.5], 1),
    ([1e5, 1e3, 2.0], 0),
])
def test_crossings_of_one(magnitude, count):
    assert nodal.crossings(magnitude) == count
