import copy
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from hasmo.devices.spice import SpiceError, corner_header, model_library
from hasmo.layout.tech import KitError
from hasmo.sizing import startup
from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model
from hasmo.sizing.spec import Limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ota.limits.toml"
TABLES = ROOT / "build" / "devices"
SIZED = ROOT / "build" / "design" / "ota.json"


def point(corner, vdd, temp):
    for found in Limits(LIMITS).points():
        if found.corner == corner and found.vdd == vdd and found.temp == temp:
            return found
    raise LookupError(f"{corner}, {vdd} V, {temp} C is not a point of {LIMITS}")


TT_COLD = point("tt", 1.62, -40.0)
SS_COLD = point("ss", 1.62, -40.0)
FF_COLD = point("ff", 1.98, -40.0)
FF_RC_HOT = point("ff_rchigh", 1.98, 125.0)
TT_COLD_HIGH = point("tt", 1.98, -40.0)


def row_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == "startup")["max"] * 1e-6


ROW_LIMIT = row_limit()


@pytest.fixture(scope="module")
def model():
    return Model(TABLES)


@pytest.fixture(scope="module")
def design():
    if not SIZED.is_file():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    return load_design(SIZED)


def without(design, name):
    changed = copy.deepcopy(design)
    del changed.devices[name]
    return changed


def weakened(design, count):
    """MSU1 as count devices in series."""
    changed = copy.deepcopy(design)
    changed.devices["MSU1"].series = count
    return changed


# walk
@pytest.mark.parametrize("where", [TT_COLD, SS_COLD, FF_COLD], ids=str)
def test_walk_finds_the_running_state_only(model, design, where):
    walk = startup.walk(model, design, where)
    assert walk.passed, [str(refusal) for refusal in walk.refusals]
    assert len(walk.stable) == 1
    assert walk.stable[0]["current"] == pytest.approx(walk.running["current"], rel=0.02)
    assert walk.start == pytest.approx(0.025)
    assert "lowest vbn" in walk.note
    rising = [net for vbn, net in walk.curve if vbn < walk.stable[0]["vbn"]]
    assert len(rising) > 40 and min(rising) > 0
    assert walk.climb < ROW_LIMIT


def test_core_without_start_up_is_refused(model, design):
    walk = startup.walk(model, design, TT_COLD, startup=False)
    assert not walk.passed
    text = str(walk.refusals[0])
    for part in ("MSU1", "MSU2", "MSU3", startup.CHECK, str(TT_COLD)):
        assert part in text
    assert walk.climb > 1.0


def test_pull_up_too_weak_is_refused_and_four_times_stronger_is_not(model, design):
    weak = startup.walk(model, weakened(design, 256), TT_COLD)
    assert [refusal.device for refusal in weak.refusals] == ["MSU1, MSU2, MSU3"]
    assert weak.refusals[0].point == str(TT_COLD)
    assert "climbs" in weak.refusals[0].detail
    inside = startup.walk(model, weakened(design, 64), TT_COLD)
    assert inside.passed
    assert weak.climb > ROW_LIMIT > inside.climb


def test_climb_just_past_a_limit_is_refused_and_just_inside_is_not(model, design):
    climb = startup.walk(model, design, TT_COLD).climb
    past = startup.walk(model, design, TT_COLD, limit=climb * 0.99)
    assert [refusal.device for refusal in past.refusals] == ["MSU1, MSU2, MSU3"]
    assert "climbs" in past.refusals[0].detail
    assert f"{climb * 0.99 * 1e6:g} us" in past.refusals[0].detail
    assert startup.walk(model, design, TT_COLD, limit=climb * 1.01).passed
    with pytest.raises(ValueError):
        startup.walk(model, design, TT_COLD, limit=0.0)


# start-up limit
def without_row(tmp_path, name="startup"):
    """The limits file with one [[spec]] row left out."""
    blocks = LIMITS.read_text().split("[[spec]]")
    kept = [block for block in blocks if f'name = "{name}"' not in block]
    assert len(kept) == len(blocks) - 1
    path = tmp_path / "ota.limits.toml"
    path.write_text("[[spec]]".join(kept))
    return path


def test_limit_is_the_rows_max_in_seconds():
    assert startup.settle_limit() == pytest.approx(ROW_LIMIT)
    assert startup.settle_limit(LIMITS) == pytest.approx(ROW_LIMIT)


def test_limits_without_the_startup_row_fail(tmp_path):
    with pytest.raises(startup.StartupError, match="no startup row"):
        startup.settle_limit(without_row(tmp_path))
    with pytest.raises(startup.StartupError, match="missing"):
        startup.settle_limit(tmp_path / "none.toml")


def test_startup_row_in_other_units_or_without_max_fails(tmp_path):
    text = LIMITS.read_text()
    row = 'name = "startup"\nfigure = "startup.settle_us"\nmax = 10\nunit = "us"'
    assert row in text
    for index, changed in enumerate((row.replace('unit = "us"', 'unit = "ms"'),
                                     row.replace("max = 10\n", ""))):
        path = tmp_path / f"limits{index}.toml"
        path.write_text(text.replace(row, changed))
        with pytest.raises(startup.StartupError, match="startup row"):
            startup.settle_limit(path)


def test_walk_without_its_limits_file_fails(model, design, tmp_path, monkeypatch):
    monkeypatch.setattr(startup, "LIMITS", without_row(tmp_path))
    with pytest.raises(startup.StartupError, match="startup row"):
        startup.walk(model, design, TT_COLD)


def test_script_refuses_limits_without_the_startup_row(tmp_path, capsys):
    limits = without_row(tmp_path)
    assert startup.main([str(SIZED), "-j", "1", "--limits", str(limits),
                         "--runs", str(tmp_path)]) == 2
    assert "startup row" in capsys.readouterr().err


def test_missing_injector_fails_with_its_name(model, design):
    with pytest.raises(startup.StartupError, match="MSU3"):
        startup.walk(model, without(design, "MSU3"), TT_COLD)


def test_walk_off_the_tables_fails(model, design):
    changed = copy.deepcopy(design)
    changed.devices["MSU3"].l = 8.0
    with pytest.raises(startup.StartupError, match="MSU3"):
        startup.walk(model, changed, TT_COLD, steps=4)


def test_falling_crossing_is_a_stable_state():
    steps = [startup.Step(v, net, 0, 0, 0, 0, 0)
             for v, net in ((0.1, -1e-9), (0.2, 1e-9), (0.3, 2e-9), (0.4, -1e-9))]
    assert [falling for _, falling in startup.crossings(steps)] == [False, True]
    assert startup.crossings(steps)[1][0] == pytest.approx(0.3 + 0.1 * 2 / 3)


# passive corners of the model header
def test_low_passives_match_the_libraries_own_section():
    library = model_library()
    text = library.read_text().splitlines()
    begin = text.index(".lib ll")
    section = text[begin + 1:text.index(".endl ll", begin)]
    names = [line.split(None, 1)[1] for line in section if line.startswith(".include")]
    header = corner_header("tt", "low", "low")
    included = [line.split(None, 1)[1].strip('"') for line in header
                if line.startswith(".include")]
    assert included == [str(library.parent / name) for name in names]


def test_high_passives_on_the_fast_process():
    header = "\n".join(corner_header("ff", "high", "high"))
    for name in ("parameters_fet_ff", "parameters_res_high", "parameters_cap_high",
                 "corners/ff.spice", "res_high__cap_high.spice"):
        assert name in header
    assert "_nom" not in header and "typical" not in header


def test_wrong_kit_and_corner_names_fail():
    with pytest.raises(KitError):
        corner_header("tt", "nom", "nom", kit="nokit")
    with pytest.raises(SpiceError, match="res corner"):
        corner_header("tt", "typical", "nom")
    with pytest.raises(SpiceError, match="no section"):
        corner_header("xx", "nom", "nom")


# transients
@pytest.mark.slow
@pytest.mark.parametrize("where", [TT_COLD, FF_RC_HOT], ids=str)
@pytest.mark.parametrize("ramp", startup.RAMPS)
def test_ota_settles_on_the_model_current_within_the_limit(model, design, tmp_path, where,
                                                           ramp):
    trace = startup.transient(design, where, ramp, tmp_path)
    target = model.generator(design, where)["current"]
    settled = startup.settling(trace, target)
    assert settled is not None
    assert settled <= ROW_LIMIT
    assert trace.current[-1] == pytest.approx(target, rel=startup.SETTLE_BAND)
    assert trace.time[-1] == pytest.approx(ramp + startup.SETTLE_WINDOW)
    deck = (tmp_path / "startup.cir").read_text()
    assert "xota inp out out vdd 0 ota" in deck
    assert f"vinp inp 0 dc {design.input_cm:g}" in deck
    assert f"cload out 0 {design.cl:g}" in deck
    assert "@m.xota.xbias.xmp2." in deck


def test_ota_bench_of_an_incomplete_design_fails(design, tmp_path):
    with pytest.raises(startup.StartupError, match="MSU3"):
        startup.transient(without(design, "MSU3"), TT_COLD, 1e-6, tmp_path)
    assert not (tmp_path / "startup.cir").exists()


@pytest.mark.slow
def test_without_injector_the_transient_and_the_walk_both_stay_at_zero(model, design,
                                                                       tmp_path):
    # the OTA netlist refuses a design without MSU3, so cgm_bias runs alone
    removed = without(design, "MSU3")
    trace = startup.transient(removed, TT_COLD, 1e-6, tmp_path, alone=True)
    target = model.generator(design, TT_COLD)["current"]
    assert startup.settling(trace, target) is None
    assert np.max(trace.current[trace.time > 10e-6]) < 1e-3 * target
    assert not startup.walk(model, design, TT_COLD, startup=False).passed


@pytest.mark.slow
def test_stacked_pull_up_carries_about_a_microamp(design, tmp_path):
    assert design.devices["MSU1"].series == 16
    trace = startup.transient(design, TT_COLD_HIGH, 1e-6, tmp_path)
    assert 1e-6 < trace.pull_up[-1] < 3e-6
    deck = (tmp_path / "startup.cir").read_text()
    assert deck.count("XMSU1_") == 16 and "XMSU1 " not in deck
    assert "@m.xota.xbias.xmsu1_16." in deck


def test_transient_without_bias_branch_fails(design, tmp_path):
    with pytest.raises(startup.StartupError, match="MP2"):
        startup.transient(without(design, "MP2"), TT_COLD, 1e-6, tmp_path)


# settling and raw files
def trace(values, step=1e-6, ramp=None):
    times = np.arange(len(values)) * step
    return startup.Trace(TT_COLD, step if ramp is None else ramp, times, np.array(values),
                         times, times, times)


def settles(ramp, after, step=0.1e-6):
    """A run that reaches the target after seconds past the end of the ramp and stays."""
    times = np.arange(round((ramp + startup.SETTLE_WINDOW) / step) + 1) * step
    current = np.where(times < ramp + after - step / 2, 0.5, 1.0)
    return startup.Trace(TT_COLD, ramp, times, current, times, times, times)


def test_settling_needs_the_band_up_to_the_end_for_the_hold_time():
    ramp = [0.0] * 10 + [0.9] * 10 + [1.04] * 60
    assert startup.settling(trace(ramp), 1.0) == pytest.approx(19e-6)
    assert startup.settling(trace(ramp, ramp=5e-6), 1.0) == pytest.approx(15e-6)
    assert startup.settling(trace(ramp + [1.06]), 1.0) is None
    assert startup.settling(trace([0.0] * 60 + [1.0] * 30), 1.0) is None
    assert startup.settling(trace(ramp[:-1] + [math.nan]), 1.0) is None
    with pytest.raises(ValueError):
        startup.settling(trace(ramp), 0.0)


def test_settling_inside_at_the_end_of_the_ramp_is_zero():
    early = [0.0] * 5 + [1.0] * 75
    assert startup.settling(trace(early, ramp=20e-6), 1.0) == 0.0
    assert startup.settling(trace(early, ramp=4.5e-6), 1.0) == pytest.approx(0.5e-6)


@pytest.mark.parametrize("ramp", startup.RAMPS)
def test_settling_is_judged_from_the_end_of_each_ramp(ramp):
    inside = startup.settling(settles(ramp, ROW_LIMIT - 0.2e-6), 1.0)
    past = startup.settling(settles(ramp, ROW_LIMIT + 0.2e-6), 1.0)
    assert inside == pytest.approx(ROW_LIMIT - 0.2e-6, abs=1e-9)
    assert past == pytest.approx(ROW_LIMIT + 0.2e-6, abs=1e-9)
    assert startup.judged([inside, 0.0], ROW_LIMIT) == (inside, True)
    assert startup.judged([0.0, past], ROW_LIMIT) == (past, False)


def test_point_whose_run_never_enters_fails():
    never = settles(1e-6, 2 * startup.SETTLE_WINDOW)
    assert startup.settling(never, 1.0) is None
    later, passed = startup.judged([startup.settling(never, 1.0), 1e-6], ROW_LIMIT)
    assert math.isinf(later) and not passed


RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\ti(@m.xota.xbias.xmp2.msky130_fd_pr__pfet_01v8[id])\tcurrent
\t2\tv(xota.vbn)\tvoltage
\t3\tv(xota.vbp)\tvoltage
Values:
 0\t0.0
\t0.0
\t0.0
\t0.0
 1\t1e-6
\t-4e-6
\t0.66
\t0.4
"""


def test_raw_file_is_read(design, tmp_path):
    path = tmp_path / "startup.raw"
    path.write_text(RAW)
    found = startup.read_trace(path, TT_COLD, 1e-6, without(design, "MSU1"))
    assert found.current[-1] == pytest.approx(4e-6)
    assert found.vbn[-1] == pytest.approx(0.66)
    assert np.isnan(found.pull_up).all()


def test_raw_file_of_the_other_bench_fails(design, tmp_path):
    path = tmp_path / "startup.raw"
    path.write_text(RAW)
    with pytest.raises(SpiceError, match="missing"):
        startup.read_trace(path, TT_COLD, 1e-6, without(design, "MSU1"), alone=True)


@pytest.mark.parametrize("text", [RAW[:-12], RAW.replace("0.66", "0.6x"),
                                  RAW.replace("v(xota.vbn)", "v(xota.vbx)"),
                                  RAW.replace("Values:", ""),
                                  ""], ids=["cut", "garbled", "vector", "values", "empty"])
def test_garbled_or_cut_raw_file_fails(design, tmp_path, text):
    path = tmp_path / "startup.raw"
    path.write_text(text)
    with pytest.raises(SpiceError):
        startup.read_trace(path, TT_COLD, 1e-6, design)


def test_missing_raw_file_fails(design, tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        startup.read_trace(tmp_path / "startup.raw", TT_COLD, 1e-6, design)


def test_script_refuses_a_missing_design(tmp_path, capsys):
    assert startup.main([str(tmp_path / "ota.json"), "-j", "1", "--runs", str(tmp_path)]) == 2
    assert "missing" in capsys.readouterr().err
