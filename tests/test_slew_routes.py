import math
import re
from pathlib import Path

import pytest

from hasmo.devices.spice import DONE, corner_header, run_deck
from hasmo.sizing import netlist, slew
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model
from hasmo.sizing.spec import Limits

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"
TABLES = ROOT / "build" / "devices"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
CELLS = ("ota", "cgm_bias", "ota_pair", "ota_mirror_n", "ota_mirror_p", "ota_cc")
RESULT = re.compile(r"^result (\w+) (\S+)$", re.M)

# the linear reading and the first stage's current within 10 % of ngspice, since the tables'
# interpolation alone moves GBW by a few per cent; the output edge within 5 %, which the
# bound without the drain capacitance of M6 and M7 misses
LINEAR_TOLERANCE = 0.10
CURRENT_TOLERANCE = 0.10
OUTPUT_TOLERANCE = 0.05
SMALL_STEP = 0.01


def point(corner, vdd, temp):
    for found in Limits(LIMITS).points():
        if (found.corner, found.vdd, found.temp) == (corner, vdd, temp):
            return found
    raise LookupError(f"{corner}, {vdd} V, {temp} C is not a point of {LIMITS}")


TYPICAL = point("tt", 1.8, 27.0)
SLOWEST = point("ff_rchigh", 1.62, -40.0)


def within(model, spice, tolerance):
    """The model's figure against ngspice's, the error taken against ngspice."""
    if not (math.isfinite(model) and math.isfinite(spice)) or spice == 0:
        raise ValueError(f"no comparison of {model!r} with {spice!r}")
    return abs(model - spice) <= tolerance * abs(spice)


def results(log, names):
    """The figures that a route's deck echoed as 'result NAME VALUE'; a missing, repeated or
    garbled one fails."""
    found = {}
    for name, text in RESULT.findall(Path(log).read_text()):
        if name in found:
            raise ValueError(f"{log}: result {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{log}: result {name} is {text!r}, not a number") from None
        if not math.isfinite(found[name]):
            raise ValueError(f"{log}: result {name} is {text}")
    missing = sorted(set(names) - set(found))
    if missing:
        raise ValueError(f"{log}: no result {', '.join(missing)}")
    return found


def header(where):
    return corner_header(where.process, where.res, where.cap) + [f".temp {where.temp:g}"]


@pytest.fixture(scope="module")
def sized():
    if not SIZED.is_file():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    return load_design(SIZED), Model(TABLES)


def operating(sized, where):
    design, model = sized
    return model.operating_point(design, where, balance=True)


# tolerance of the comparisons
@pytest.mark.parametrize("tolerance", [LINEAR_TOLERANCE, CURRENT_TOLERANCE, OUTPUT_TOLERANCE])
def test_comparison_just_inside_and_past_its_tolerance(tolerance):
    for sign in (1, -1):
        assert within(10 * (1 + sign * 0.99 * tolerance), 10.0, tolerance)
        assert not within(10 * (1 + sign * 1.01 * tolerance), 10.0, tolerance)
    assert not within(20.0, 10.0, tolerance) and not within(5.0, 10.0, tolerance)


@pytest.mark.parametrize("values", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_comparison_without_a_figure_fails(values):
    with pytest.raises(ValueError):
        within(*values, 0.1)


@pytest.mark.parametrize("text, message", [
    ("result rate 12.5\n", "no result top"),
    ("result rate 12.5\nresult top nan\n", "is nan"),
    ("result rate 12.5\nresult top 1.2.3\n", "not a number"),
    ("result rate 1\nresult rate 2\nresult top 1\n", "printed twice"),
    ("", "no result rate, top"),
])
def test_missing_or_garbled_result_fails(tmp_path, text, message):
    log = tmp_path / "route.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=message):
        results(log, ("rate", "top"))


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        results(tmp_path / "none.log", ("rate",))


# linear reading against a small step of the committed schematic
def small_step_deck(where, circuit):
    """The slew bench's amplifier of one kind on the committed schematics, stepped by 10 mV
    about 0.9 V, as the bench steps its 1 V."""
    lines = [f"* {circuit} stepped by {SMALL_STEP:g} V at {where}", *header(where)]
    lines += [f'.include "{ROOT / "cells" / f"{cell}.spice"}"' for cell in CELLS]
    lines += [f"vdd vdd 0 {where.vdd:g}", "vss vss 0 0", "cl out 0 3p"]
    high, low = 0.9 + SMALL_STEP / 2, 0.9 - SMALL_STEP / 2
    if circuit == "inverting":
        lines += ["vcm cm 0 dc 0.9",
                  f"vin in 0 dc {high:g} pulse({high:g} {low:g} 100n 1n 1n 999n 2u)",
                  f"rin in inn {slew.RESISTOR:g}", f"rfb inn out {slew.RESISTOR:g}",
                  "xdut cm inn out vdd vss ota"]
    else:
        lines += [f"vin in 0 dc {low:g} pulse({low:g} {high:g} 100n 1n 1n 999n 2u)",
                  "xdut in out out vdd vss ota"]
    lines += [".control", "tran 0.05n 1.1u 0 0.05n",
              "meas tran level find v(out) at=99n",
              "meas tran final find v(out) at=1.099u",
              "let ten = level + 0.1 * (final - level)",
              "let ninety = level + 0.9 * (final - level)",
              "meas tran t10 when v(out)=$&ten cross=1 from=100n",
              "meas tran t90 when v(out)=$&ninety cross=1 from=100n",
              "let rate = 0.8 * abs(final - level) / (t90 - t10) / 1e6",
              "let size = abs(final - level)",
              "echo result rate $&rate", "echo result size $&size",
              f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.slow
@pytest.mark.parametrize("where", [TYPICAL, SLOWEST], ids=str)
def test_linear_reading_against_a_small_step(sized, where, tmp_path):
    design, model = sized
    found = slew.readings(model, design, operating(sized, where))
    pairs = []
    for circuit, edge, scale in (("inverting", "gain -1 rising", 1.0),
                                 ("follower", "follower rising", 0.5)):
        log = run_deck(small_step_deck(where, circuit), tmp_path / circuit, "step")
        spice = results(log, ("rate", "size"))
        assert spice["size"] == pytest.approx(SMALL_STEP, rel=0.01)
        # scaled to the step of the bench's edge
        scaled = spice["rate"] * scale / spice["size"]
        predicted = found["linear_edges"][edge][0]
        pairs.append((edge, predicted, scaled))
        print(f"\n{where} {edge}: {predicted:.2f} V/us linear model, {scaled:.2f} V/us ngspice")
        assert within(predicted, scaled, LINEAR_TOLERANCE)
    assert found["linear"] == pytest.approx(min(predicted for _, predicted, _ in pairs),
                                            rel=1e-9)


# first stage's current with the pair fully steered
def held_deck(design, where, o1, steer, extra, boost):
    """The flat netlist with o1 held at its quiescent voltage, the inputs 0.3 V apart and
    extra current pulled from the tail; without the boost, MAT is left out, so the boost
    pair has no tail."""
    text = netlist.netlist(design, source="tests/test_slew_routes.py")
    inside = [f"vhold o1 0 dc {o1:.6f}", f"itail tail vss dc {extra:g}"]
    if not boost:
        text, count = re.subn(r"^XMAT .*\n", "", text, flags=re.M)
        assert count == 1
    text = text.replace(".ends ota", "\n".join(inside) + "\n.ends ota")
    difference = 0.15 * steer
    return "\n".join([
        f"* first stage into o1 at {where}, steer {steer}, {extra:g} A from the tail",
        *header(where), text,
        f"vdd vdd 0 {where.vdd:g}", "vss vss 0 0",
        f"vp inp 0 {design.input_cm + difference:g}", f"vn inn 0 {design.input_cm - difference:g}",
        "xota inp inn out vdd vss ota", "cl out 0 3p",
        ".control", "op", "let into = -i(v.xota.vhold)", "echo result into $&into",
        f"echo {DONE}", ".endc", ".end", ""])


@pytest.mark.slow
@pytest.mark.parametrize("steer", [1, -1])
def test_first_stage_current_against_a_dc_run(sized, steer, tmp_path):
    design, model = sized
    where = SLOWEST
    op = operating(sized, where)
    found = slew.currents(model, design, op)
    class_a, boost = found.class_a, found.boost
    side = "sink" if steer > 0 else "source"
    folding = min(op["states"]["M9"].id, op["states"]["M10"].id)
    o1 = op["nodes"]["o1"]

    def into(extra, boost):
        log = run_deck(held_deck(design, where, o1, steer, extra, boost),
                       tmp_path / f"{extra:g}_{boost}", "held")
        # the source holding o1 gives what a positive steer pulls out of it
        return steer * results(log, ("into",))["into"]

    # class A, and with the boost
    plain = into(0.0, False)
    print(f"\n{where}, steer {steer}: class A {class_a * 1e6:.2f} uA model, "
          f"{plain * 1e6:.2f} uA ngspice")
    assert within(class_a, plain, CURRENT_TOLERANCE)
    boosted = into(0.0, True)
    print(f"with the boost: {(class_a + boost[side]) * 1e6:.2f} uA model, "
          f"{boosted * 1e6:.2f} uA ngspice")
    assert within(class_a + boost[side], boosted, CURRENT_TOLERANCE)

    # more tail current, under the folding current and past it
    below = 0.8 * folding - op["tail_current"]
    past = 1.6 * folding - op["tail_current"]
    assert below > 0
    found = into(below, False)
    print(f"{below * 1e6:.2f} uA more from the tail: {0.8 * folding * 1e6:.2f} uA model, "
          f"{found * 1e6:.2f} uA ngspice")
    assert within(0.8 * folding, found, CURRENT_TOLERANCE)
    collapsed = into(past, False)
    print(f"{past * 1e6:.2f} uA more from the tail: at most {folding * 1e6:.2f} uA model, "
          f"{collapsed * 1e6:.2f} uA ngspice")
    # past the folding current the folding node collapses, so o1 gets less than the folding
    # current, and less than with the tail just under it
    assert collapsed < folding and collapsed < found


# rising output edge with M6 off and o1 held low
def rising_deck(design, where):
    """The flat netlist with o1 driven from the supply to vss, which turns M6 off and holds
    the Miller capacitor's far side, so the output rises from near vss on M7's current into
    CL, Cc and the drains of M6 and M7."""
    text = netlist.netlist(design, source="tests/test_slew_routes.py")
    text = text.replace(".ends ota", f"vforce o1 0 pulse({where.vdd:g} 0 100n 1n 1n 5u 10u)\n"
                                     ".ends ota")
    return "\n".join([
        f"* rising output at {where}", *header(where), text,
        f"vdd vdd 0 {where.vdd:g}", "vss vss 0 0",
        f"vp inp 0 {design.input_cm:g}", f"vn inn 0 {design.input_cm:g}",
        "xota inp inn out vdd vss ota", f"cl out 0 {design.cl:g}",
        ".control", "tran 0.05n 400n 0 0.05n",
        "meas tran start find v(out) at=99n", "echo result start $&start",
        "meas tran t50 when v(out)=0.5 cross=1 from=100n",
        "meas tran t130 when v(out)=1.3 cross=1 from=100n",
        "let rate = 0.8 / (t130 - t50) / 1e6", "echo result rate $&rate",
        f"echo {DONE}", ".endc", ".end", ""])


@pytest.mark.slow
def test_rising_output_against_ngspice_with_the_drain_capacitance(sized, tmp_path):
    design, model = sized
    where = SLOWEST
    op = operating(sized, where)
    predicted = slew.bounds(model, design, op, network=0.0)["output"]
    log = run_deck(rising_deck(design, where), tmp_path, "rising")
    found = results(log, ("rate", "start"))
    assert found["start"] < 0.1
    spice = found["rate"]
    s = op["states"]
    without = s["M7"].id / (design.cl + model.capacitance(design.cc_side, where)) / 1e6
    print(f"\n{where}: {predicted:.2f} V/us model, {spice:.2f} V/us ngspice, "
          f"{without:.2f} V/us without the drain capacitance")
    assert within(predicted, spice, OUTPUT_TOLERANCE)
    assert not within(without, spice, OUTPUT_TOLERANCE)
