import math
import re
from pathlib import Path

import pytest

from hasmo.devices.spice import DONE, model_library, run_deck
from hasmo.sizing import checks, netlist, nodal, sampled
from hasmo.sizing.design import DEVICES, load_design
from hasmo.sizing.model import Model
from hasmo.sizing.size import mismatch_slope, threshold_sigma
from hasmo.sizing.spec import Limits

BOUNDS = {"cmrr": 80.0, "psrr_vdd": 80.0, "psrr_vss": 80.0}


# rejection lines under mismatch
@pytest.mark.parametrize("order", [1, -1])
def test_rejection_line_just_past_is_refused_in_either_order(order):
    values = [("psrr_vss", 81.0, "a"), ("psrr_vss", 79.99, "b"), ("cmrr", 95.0, "a")][::order]
    found, least = checks.least_over(values, BOUNDS, "under mismatch")
    assert least["psrr_vss"] == (79.99, "b") and least["cmrr"] == (95.0, "a")
    assert len(found) == 1 and "psrr_vss" in str(found[0]) and "b" in str(found[0])


@pytest.mark.parametrize("order", [1, -1])
def test_rejection_line_just_inside_is_accepted(order):
    values = [("psrr_vdd", 80.01, "a"), ("psrr_vdd", 92.0, "b")][::order]
    found, least = checks.least_over(values, BOUNDS, "under mismatch")
    assert not found and least["psrr_vdd"] == (80.01, "a")


def test_rejection_lines_with_nothing_to_judge_or_no_bound_fail():
    with pytest.raises(ValueError, match="no figure to judge"):
        checks.least_over([], BOUNDS, "under mismatch")
    with pytest.raises(ValueError, match="no bound for offset"):
        checks.least_over([("offset", 90.0, "a")], BOUNDS, "under mismatch")


# the nodal solve against ngspice on the netlist of the sized design, at the typical point
ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"
TABLES = ROOT / "build" / "devices"
LIMITS = ROOT / "signoff" / "ota.limits.toml"


def open_loop_deck(design, point, stimulus, shift=None):
    """The OTA with its loop closed at DC through 1 GH and opened above 1 mHz by 1 F from inn
    to the common-mode source; the small signal drives inp, both inputs, vdd or vss by one
    volt. shift moves the thresholds of the named devices (V, in the sense of |VGS|) by a
    source in series with the gate."""
    text = netlist.netlist(design, source="tests/test_nodal.py")
    for name, volts in (shift or {}).items():
        sign = -1 if design.devices[name].kind == "n" else 1
        text, count = re.subn(rf"^(X{name} \S+ )(\S+)( .*)$",
                              rf"\g<1>\g<2>_shifted\g<3>\nv{name}_shift \g<2>_shifted \g<2> "
                              rf"{sign * volts:.6g}", text, flags=re.M)
        assert count == 1, f"no gate of {name} to shift"
    ac = {"inp": "", "common": "", "vdd": "", "vss": ""}
    ac[stimulus] = " ac 1"
    return "\n".join([
        f"* open loop of the OTA at {point}, small signal on {stimulus}",
        f'.lib "{model_library()}" {point.process}',
        f".temp {point.temp:g}",
        text,
        f"vdd vdd 0 {point.vdd:g}{ac['vdd']}",
        f"vss vss 0 0{ac['vss']}",
        f"vin inp 0 {design.input_cm:g}{ac['inp'] or ac['common']}",
        f"vcm cm 0 0{ac['common']}",
        "lfb out inn 1e9",
        "cfb inn cm 1",
        f"cl out 0 {design.cl:g}",
        "xota inp inn out vdd vss ota",
        ".control",
        "ac dec 40 0.01 1e10",
        "meas ac low find vm(out) at=1",
        "meas ac real find vr(out) at=1",
        "meas ac imaginary find vi(out) at=1",
        "echo result low $&low",
        "echo result complex $&real $&imaginary",
    ] + ([
        "meas ac unity when vdb(out)=0 fall=1",
        "let phase = cph(v(out)) * 180 / pi",
        "meas ac lag find phase when vdb(out)=0 fall=1",
        "meas ac start find phase at=0.01",
        "echo result unity $&unity",
        "echo result margin $&lag $&start",
    ] if stimulus == "inp" else []) + [
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])


def run_stimulus(design, point, folder, stimulus, shift=None):
    log = run_deck(open_loop_deck(design, point, stimulus, shift), folder, "ol")
    values = {}
    for line in log.read_text().splitlines():
        if line.startswith("result "):
            name, *numbers = line.split()[1:]
            values[name] = [float(number) for number in numbers]
    wanted = {"low", "complex"} | ({"unity", "margin"} if stimulus == "inp" else set())
    assert wanted <= set(values), f"{folder} printed {values}"
    return values


def simulated(design, point, folder):
    found = {stimulus: run_stimulus(design, point, folder / stimulus, stimulus)
             for stimulus in ("inp", "common", "vdd", "vss")}
    adm = found["inp"]["low"][0]
    lag, start = found["inp"]["margin"]
    # the path from inp is non-inverting, so its phase at DC is a whole number of turns
    return {"gbw": found["inp"]["unity"][0] / 1e6,
            "phase_margin": 180 + lag - 360 * round(start / 360),
            "dc_gain": 20 * math.log10(adm),
            "cmrr": 20 * math.log10(adm / found["common"]["low"][0]),
            "psrr_vdd": 20 * math.log10(adm / found["vdd"]["low"][0]),
            "psrr_vss": 20 * math.log10(adm / found["vss"]["low"][0])}


@pytest.fixture(scope="module")
def typical():
    if not SIZED.exists():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    design, model = load_design(SIZED), Model(TABLES)
    point = Limits(LIMITS).typical()
    return design, model, point, model.operating_point(design, point, balance=True)


@pytest.mark.slow
def test_open_loop_against_ngspice(typical, tmp_path):
    design, model, point, op = typical
    table = nodal.figures(model, design, op)
    spice = simulated(design, point, tmp_path)
    print("\n" + "\n".join(f"{name}: {table[name]:.4g} nodal, {spice[name]:.4g} ngspice"
                           for name in spice))
    assert table["gbw"] == pytest.approx(spice["gbw"], rel=0.03)
    assert table["phase_margin"] == pytest.approx(spice["phase_margin"], abs=1.5)
    assert table["dc_gain"] == pytest.approx(spice["dc_gain"], abs=1.0)
    for name in ("cmrr", "psrr_vdd", "psrr_vss"):
        assert table[name] == pytest.approx(spice[name], abs=3.0)


@pytest.mark.slow
@pytest.mark.parametrize("name", ["M16", pytest.param("M10", marks=pytest.mark.xfail(
    strict=True, reason="with MN2 cascoded the vdd gain per volt of M10's threshold is 157.6 in "
                        "the model against 913.4 in ngspice; not traced"))])
def test_mismatch_slopes_against_ngspice(typical, tmp_path, name):
    """The slope of the common-mode and supply gains with the threshold of the mirror or of a
    folding source moved by 1 mV either way, from the nodal solve and from ngspice."""
    design, model, point, _ = typical
    step = 1e-3
    for stimulus in ("common", "vdd", "vss"):
        table, spice = [], []
        for sign in (1, -1):
            moved = nodal.shifted(design, name, sign * step)
            found = model.operating_point(moved, point, balance=True)
            table.append(nodal.rejection(nodal.network(model, moved, found))[stimulus])
            real, imaginary = run_stimulus(design, point, tmp_path / f"{stimulus}{sign}",
                                           stimulus, {name: sign * step})["complex"]
            spice.append(complex(real, imaginary))
        slope = abs(table[0] - table[1]) / (2 * step)
        simulated_slope = abs(spice[0] - spice[1]) / (2 * step)
        print(f"\n{stimulus} gain per volt of the threshold of {name}: {slope:.4g} nodal, "
              f"{simulated_slope:.4g} ngspice")
        assert slope == pytest.approx(simulated_slope, rel=0.3)


# the sizing's lines against the samples of python3 -m hasmo mismatch-draw on the committed design
SAMPLES = ROOT / "tests" / "cases" / "mismatch_draw" / "samples_tt.json"
PAIR_FINGERS = ("the drawn pair has 2 um fingers and the tables 4 um ones, so its gm and gds "
                "follow its current differently and the model's common-mode parts are 30 % high")
CASCODED_VDD = ("with MN2 cascoded the vdd line reads 86.12 dB against the samples' 85.03 dB, "
                "1.09 dB on the unsafe side; not traced")


@pytest.fixture(scope="module")
def lines(typical):
    design, model, _, op = typical
    slopes = {kind: mismatch_slope(DEVICES[kind], TABLES) for kind in ("n", "p")}
    found, _ = nodal.mismatch_lines(model, design, op,
                                    lambda state: threshold_sigma(state, slopes), 3.5)
    return found, sampled.read_summary(SAMPLES)


@pytest.mark.slow
@pytest.mark.parametrize("row", ["psrr_vss", pytest.param(
    "psrr_vdd", marks=pytest.mark.xfail(strict=True, reason=CASCODED_VDD)), pytest.param(
    "cmrr", marks=pytest.mark.xfail(strict=True, reason=PAIR_FINGERS))])
def test_mismatch_line_within_a_decibel_of_the_samples(lines, row):
    found, samples = lines
    print(f"\n{row}: {found[row]:.2f} dB sizing, {samples[row].line_db:.2f} dB samples")
    assert found[row] == pytest.approx(samples[row].line_db, abs=1.0)


@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="the cmrr line reads 83.57 dB against the samples' "
                   "85.98 dB, 2.41 dB under them, since " + PAIR_FINGERS)
def test_cmrr_line_lies_under_the_samples(lines):
    found, samples = lines
    assert samples["cmrr"].line_db - 2.0 < found["cmrr"] < samples["cmrr"].line_db


def test_phase_margin_floor_names_its_devices_and_unit():
    found, least = checks.least_over([("phase_margin", 55.99, "a"), ("phase_margin", 60.0, "b")],
                                     {"phase_margin": 56.0}, "with a 1 deg margin", "M6, Cc, Rz",
                                     "deg")
    assert least["phase_margin"] == (55.99, "a") and found[0].device == "M6, Cc, Rz"
    assert "55.99 deg under 56 deg" in str(found[0])
