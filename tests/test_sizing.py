import json
from dataclasses import replace
from pathlib import Path

import pytest

from hasmo.__main__ import main
from hasmo.layout.tech import KitError
from hasmo.sizing import checks, topology
from hasmo.sizing.design import Device, load_design
from hasmo.sizing.model import BOLTZMANN_OVER_Q, State
from hasmo.sizing.size import Sizer
from hasmo.sizing.spec import DesignError, Limits, Point, read_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "ota.toml"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
TABLES = ROOT / "build" / "devices"
SIZED = ROOT / "build" / "design" / "ota.json"
# the sizes of designs/ota.toml at commit 3b93eb9 (now designs/routes/boost_at_o1.toml)
EARLIER = ROOT / "tests" / "cases" / "sized_boost_at_o1.json"
MILLER = ROOT / "designs" / "topology" / "folded_cascode_miller.toml"


def changed_design(tmp_path, old, new):
    """designs/ota.toml with one change, beside a link to the topology it names."""
    (tmp_path / "topology").symlink_to(DESIGN.parent / "topology", target_is_directory=True)
    path = tmp_path / "ota.toml"
    path.write_text(DESIGN.read_text().replace(old, new))
    return path


def state(vds, vdsat, name="M5"):
    device = Device(name, "n", 8.0, 4.0, "ota", "test", 1e-6)
    return State(device, 0.5, vds, 0.0, {"vdsat": vdsat, "id": 1e-6})


# saturation: own vdsat plus margin, never under 4kT/q plus margin
@pytest.mark.parametrize("temp, vdsat", [(125, 0.175), (125, 0.05), (-40, 0.2), (-40, 0.01)])
def test_saturation_just_past_and_just_inside(temp, vdsat):
    need = max(vdsat + 0.02, 4 * BOLTZMANN_OVER_Q * (temp + 273.15) + 0.02)
    assert checks.saturation_margin(state(need + 0.001, vdsat), temp, 0.02) > 0
    assert checks.saturation_margin(state(need - 0.001, vdsat), temp, 0.02) < 0


def test_weak_inversion_floor_at_the_hot_end():
    assert checks.floor(125, 0.02) == pytest.approx(0.1572, abs=1e-4)
    assert checks.floor(-40, 0.02) == pytest.approx(0.1003, abs=1e-4)


class OnePoint:
    """A model whose every operating point holds the given states."""

    def __init__(self, states):
        self.states = states

    def operating_point(self, design, point, steer=0):
        return {"states": self.states}


SF_COLD = Point("sf", "sf", "nom", "nom", 1.62, -40.0)
SS_HOT = Point("ss", "ss", "nom", "nom", 1.62, 125.0)


@pytest.fixture(scope="module")
def sized():
    return Sizer(DESIGN, LIMITS, TABLES), load_design(SIZED)


@pytest.mark.parametrize("name, point", [("M11", SF_COLD), ("M5", SS_HOT)])
def test_named_devices_just_past_the_limit_are_refused(sized, name, point):
    sizer, design = sized
    real = sizer.model.operating_point(design, point)["states"][name]
    need = checks.required(real, point.temp, 0.02)
    for vds, refused in ((need + 0.001, False), (need - 0.001, True)):
        moved = State(real.device, real.vgs, vds, real.vsb, real.values)
        found, least = checks.saturation(OnePoint({name: moved}), design, [point], 0.02)
        assert bool(found) == refused
        if refused:
            assert found[0].device == name and "saturation" in str(found[0])
            assert str(point) in str(found[0])


def test_saturation_reports_the_least_margin_in_either_order():
    for order in (1, -1):
        states = dict(list({"M5": state(0.30, 0.1), "M9": state(0.15, 0.1, "M9")}.items())[::order])
        _, least = checks.saturation(OnePoint(states), None, [SF_COLD], 0.02)
        assert least["M9"][0] < least["M5"][0]


# MAT with the whole boost tail in one boost input device (design review, finding 29)
SS_RCLOW_HOT = Point("ss_rclow", "ss", "low", "low", 1.62, 125.0)


def boost_pair_at(design, width):
    devices = dict(design.devices)
    for name in ("MA1", "MA2"):
        old = devices[name]
        devices[name] = Device(name, old.kind, width, old.l, old.block, old.role, old.current)
    return replace(design, devices=devices)


def test_steered_boost_tail_is_judged_and_the_sized_pair_passes(sized):
    sizer, design = sized
    found, least = checks.saturation(sizer.model, design, [SS_RCLOW_HOT], 0.02)
    assert not [refusal for refusal in found if refusal.device == "MAT"]
    assert least["MAT"][0] >= 0
    # the boost pair of 4 um that the review found short of the rule, on the design it was
    # found on, where only the steered states refuse it
    earlier = load_design(EARLIER, topology.load(MILLER))
    found, _ = checks.saturation(sizer.model, boost_pair_at(earlier, 4.0), [SS_RCLOW_HOT], 0.02)
    steered = [str(refusal) for refusal in found if refusal.device == "MAT"]
    assert steered and all("tail in M" in text for text in steered)


def test_switches_are_not_judged_for_saturation():
    _, least = checks.saturation(OnePoint({"MS1": state(0.001, 0.2, "MS1")}), None, [SF_COLD], 0.02)
    assert "MS1" not in least


@pytest.mark.parametrize("order", [1, -1])
def test_tail_resistance_worst_in_either_order(order):
    values = [(5e6, "a"), (3.99e6, "b"), (8e6, "c")][::order]
    found, worst = checks.tail_resistance(values, 4e6)
    assert worst == (3.99e6, "b") and found and "b" in str(found[0])
    found, _ = checks.tail_resistance([(4.01e6, "a"), (9e6, "b")][::order], 4e6)
    assert not found


@pytest.mark.parametrize("order", [1, -1])
def test_second_pole_against_the_fastest_gbw_in_either_order(order):
    values = [(64e6, 21e6, "slow"), (80e6, 21.4e6, "fast"), (70e6, 15e6, "typical")][::order]
    found, _ = checks.second_pole(values, 3.0)
    assert found and "slow" in str(found[0]) and "fast" in str(found[0])
    values = [(64.3e6, 21e6, "slow"), (80e6, 21.4e6, "fast")][::order]
    assert not checks.second_pole(values, 3.0)[0]


def test_mismatch_line_just_past_and_inside():
    epsilon = 0.075
    product = 10 ** (80 / 20) * epsilon / 2
    assert checks.mismatch_line([(product * 0.999, epsilon, "tt")], 80)[0]
    assert not checks.mismatch_line([(product * 1.001, epsilon, "tt")], 80)[0]


@pytest.mark.parametrize("order", [1, -1])
def test_boost_off_worst_in_either_order(order):
    found, worst = checks.boost_off([(2e-9, "a"), (-1e-12, "b")][::order])
    assert found and worst[1] == "b"
    assert not checks.boost_off([(1e-12, "a"), (3e-9, "b")][::order])[0]


@pytest.mark.parametrize("order", [1, -1])
def test_startup_leak_worst_in_either_order(order):
    values = [(1e-9, 5e-6, "a"), (0.0501e-6, 5e-6, "b")][::order]
    found, worst = checks.startup_off(values, 0.01)
    assert found and worst[2] == "b"
    assert not checks.startup_off([(0.0499e-6, 5e-6, "a")], 0.01)[0]


@pytest.mark.parametrize("check, args", [
    (checks.tail_resistance, (4e6,)), (checks.second_pole, (3.0,)),
    (checks.mismatch_line, (80,)), (checks.boost_off, ()), (checks.startup_off, (0.01,))])
def test_a_check_with_nothing_to_judge_fails(check, args):
    with pytest.raises(ValueError):
        check([], *args)


def test_limits_give_63_points_and_the_typical_one():
    limits = Limits(LIMITS)
    points = limits.points()
    assert len(points) == 63 and len(set(points)) == 63
    assert str(limits.typical()) == "tt, 1.8 V, 27 C"
    assert {(p.res, p.cap) for p in points if p.corner == "ss_rclow"} == {("low", "low")}


def test_missing_design_fails(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        read_design(tmp_path / "ota.toml")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "ota.toml"
    path.write_text(DESIGN.read_text().replace("[targets]", "[targets"))
    with pytest.raises(DesignError, match="not valid TOML"):
        read_design(path)


def test_design_missing_a_key_names_it(tmp_path):
    path = changed_design(tmp_path, "cc_pf = 1.0", "")
    with pytest.raises(DesignError, match="cc_pf"):
        Sizer(path, LIMITS, TABLES).first_cut()


def test_design_with_a_text_value_names_it(tmp_path):
    path = changed_design(tmp_path, "gbw_typical_mhz = 15.0", 'gbw_typical_mhz = "fast"')
    with pytest.raises(DesignError, match="gbw_typical_mhz"):
        Sizer(path, LIMITS, TABLES).first_cut()


def test_missing_tables_fail(tmp_path):
    with pytest.raises(DesignError, match="no table"):
        Sizer(DESIGN, LIMITS, tmp_path).first_cut()


def test_missing_and_garbled_sized_design_fail(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        load_design(tmp_path / "ota.json")
    path = tmp_path / "ota.json"
    text = SIZED.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(DesignError, match="garbled"):
        load_design(path)
    path.write_text(text.replace('"boost_gain"', '"boost"'))
    with pytest.raises(DesignError, match="boost_gain"):
        load_design(path)


def test_garbled_mismatch_row_fails(tmp_path, sized):
    sizer, design = sized
    for name in ("tables", "passives.csv"):
        source = TABLES / name
        (tmp_path / name).symlink_to(source, target_is_directory=source.is_dir())
    text = (TABLES / "mismatch.csv").read_text().splitlines()
    text[2] = text[2].replace(",", ";", 2)
    (tmp_path / "mismatch.csv").write_text("\n".join(text) + "\n")
    from hasmo.devices.mismatch import MismatchError
    from hasmo.sizing.size import Result
    broken = Sizer(DESIGN, LIMITS, tmp_path)
    with pytest.raises(MismatchError, match="mismatch.csv"):
        Result(broken, design).evaluate()


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        Sizer(DESIGN, LIMITS, TABLES, kit="nokit")


def test_command_with_unknown_kit_fails(tmp_path, capsys):
    assert main(["size", str(DESIGN), "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err


def test_sized_design_holds_every_device():
    data = json.loads(SIZED.read_text())
    names = {device["name"] for device in data["devices"]}
    for name in ("M1", "M2", "M5", "M5c", "M9", "M10", "M11", "M12", "M13", "M14", "M15", "M16",
                 "M6", "M7", "MN1", "MN2", "MP1", "MP2", "MSU1", "MSU2", "MSU3", "MAT", "MA1",
                 "MA2", "MO1", "MO2"):
        assert name in names
    assert data["written_by"] == "python3 -m hasmo size"


def test_predictions_hold_63_points_of_every_figure():
    lines = (SIZED.parent / "predictions.csv").read_text().splitlines()
    assert lines[0] == "figure,corner,vdd,temp,value"
    rows = [line.split(",") for line in lines[1:]]
    figures = {row[0] for row in rows}
    assert figures == {"gbw", "phase_margin", "dc_gain", "cmrr", "psrr_vdd", "psrr_vss",
                       "output_swing", "slew_rate", "slew_linear", "slew_bound_first_stage",
                       "slew_bound_output", "power"}
    for figure in figures:
        assert len({tuple(row[1:4]) for row in rows if row[0] == figure}) == 63


@pytest.mark.parametrize("order", [1, -1])
def test_worst_prediction_in_either_order(order):
    from hasmo.sizing.size import Result

    result = Result(None, None)
    result.rows = [("gbw", SF_COLD, 12.0), ("gbw", SS_HOT, 10.5), ("power", SF_COLD, 500.0),
                   ("power", SS_HOT, 900.0)][::order]
    assert result.worst("gbw") == (10.5, SS_HOT)
    assert result.worst("power") == (900.0, SS_HOT)
    with pytest.raises(DesignError, match="slew_rate"):
        result.worst("slew_rate")


@pytest.mark.parametrize("value", ["2.5", "0", '"many"'])
def test_pull_up_stack_must_be_a_whole_count(tmp_path, value):
    path = changed_design(tmp_path, "pull_up_series = 16", f"pull_up_series = {value}")
    with pytest.raises(DesignError, match="pull_up_series"):
        Sizer(path, LIMITS, TABLES).first_cut()


def test_stacked_pull_up_runs_as_one_narrower_device():
    from hasmo.sizing.model import Model

    model = Model(TABLES)
    point = Limits(LIMITS).typical()
    single = Device("MSU1", "p", 4.0, 4.0, "cgm_bias", "test")
    stacked = Device("MSU1", "p", 4.0, 4.0, "cgm_bias", "test", series=16)
    one = model.state(single, point, vgs=1.8, vds=1.7).id
    sixteen = model.state(stacked, point, vgs=1.8, vds=1.7).id
    assert sixteen == pytest.approx(one / 16, rel=1e-9)
