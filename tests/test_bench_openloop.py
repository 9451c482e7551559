import math
import re
from pathlib import Path

import numpy as np
import pytest

from hasmo.devices.spice import DONE, SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "openloop.sp"
CASES = ROOT / "tests" / "cases" / "openloop"
FIGURE = re.compile(r"^(adm_db|gbw_mhz|pm_deg) = (\S*)$", re.M)
CROSSINGS = re.compile(r"^0 dB crossings of the loop gain: (\d+)$", re.M)

pytestmark = pytest.mark.slow


def openloop_deck(case, edits=()):
    """The bench with the amplifier replaced by the stand-in of one case."""
    title, body = BENCH.read_text().split("\n", 1)
    for old, new in [*edits, ("{vdd}", "1.8"), (".endc", f"echo {DONE}\n.endc")]:
        assert body.count(old) == 1, old
        body = body.replace(old, new)
    includes = [f'.include "{CASES / "loop.sp"}"', f'.include "{CASES / case}"']
    return "\n".join([title, *includes, body])


def read(log):
    text = Path(log).read_text()
    found = FIGURE.findall(text)
    assert sorted(name for name, _ in found) == ["adm_db", "gbw_mhz", "pm_deg"], text[-3000:]
    values = {name: float(value) for name, value in found}
    assert all(math.isfinite(value) for value in values.values()), found
    counted = CROSSINGS.findall(text)
    assert len(counted) == 1, text[-3000:]
    return values, int(counted[0])


def parameters(case):
    """The parameters that the case passes to the loop subcircuit."""
    lines = (CASES / case).read_text().splitlines()
    line = next(line for line in lines if line.startswith("xloop "))
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def loop_gain(frequency, gain, pole1, pole2, bump=0.0, centre=None, quality=None):
    """Gain of the loop subcircuit: two poles plus bump times the square of a unit band-pass."""
    s = 2j * np.pi * np.asarray(frequency)
    total = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    if bump:
        resonance = 2 * np.pi * centre
        band = s * resonance / quality / (s * s + s * resonance / quality + resonance**2)
        total = total + bump * band**2
    return total


def first_crossing(loop):
    """Frequency and phase margin where the loop gain first falls through 0 dB."""
    frequency = np.logspace(-2, 10, 120001)
    index = np.argmax(abs(loop_gain(frequency, **loop)) < 1)
    low, high = frequency[index - 1], frequency[index]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, **loop)) > 1:
            low = middle
        else:
            high = middle

    # the phase of these loops stays above -180 deg up to the first crossing, so the
    # principal value needs no unwrapping
    return low, 180 + math.degrees(np.angle(loop_gain(low, **loop)))


def bump_peak_db(loop):
    frequency = np.logspace(math.log10(loop["centre"] / 3), math.log10(loop["centre"] * 3), 20001)
    return 20 * math.log10(abs(loop_gain(frequency, **loop)).max())


def test_two_pole_loop_reads_its_margin(tmp_path):
    loop = parameters("two_pole.sp")
    assert "bump" not in loop

    # |A(jw)| = 1 is a quadratic in w squared
    w1, w2 = 2 * math.pi * loop["pole1"], 2 * math.pi * loop["pole2"]
    a, b, c = 1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - loop["gain"] ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / w1) + math.atan(unity / w2))

    values, crossings = read(run_deck(openloop_deck("two_pole.sp"), tmp_path, "openloop"))
    assert crossings == 1
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert values["gbw_mhz"] == pytest.approx(unity / (2 * math.pi) / 1e6, rel=1e-3)
    assert values["adm_db"] == pytest.approx(20 * math.log10(loop["gain"]), abs=0.01)


def test_gain_bump_reads_zero(tmp_path):
    loop = parameters("bump_6db.sp")

    # the first crossing alone would pass a 55 deg limit
    unity, margin = first_crossing(loop)
    assert margin > 60
    assert bump_peak_db(loop) > 5

    values, crossings = read(run_deck(openloop_deck("bump_6db.sp"), tmp_path, "openloop"))
    assert crossings == 3
    assert values["pm_deg"] == 0
    assert values["gbw_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)


def test_bump_just_under_0db_reads_the_margin(tmp_path):
    loop = parameters("bump_0p5db_under.sp")
    assert -1 < bump_peak_db(loop) < 0

    values, crossings = read(run_deck(openloop_deck("bump_0p5db_under.sp"), tmp_path, "openloop"))
    unity, margin = first_crossing(loop)
    assert crossings == 1
    assert values["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert values["gbw_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)


def test_bump_just_over_0db_reads_zero(tmp_path):
    loop = parameters("bump_0p5db_over.sp")
    under = parameters("bump_0p5db_under.sp")
    assert {**loop, "bump": 0} == {**under, "bump": 0}
    assert 0 < bump_peak_db(loop) < 1

    values, crossings = read(run_deck(openloop_deck("bump_0p5db_over.sp"), tmp_path, "openloop"))
    assert crossings == 3
    assert values["pm_deg"] == 0


@pytest.mark.parametrize("garble", ["", "pm_deg = ", "pm_deg = 64.5.8", "pm_deg = nan"],
                         ids=["missing", "empty", "two_points", "nan"])
def test_missing_or_garbled_margin_fails_the_reader(tmp_path, garble):
    log = run_deck(openloop_deck("two_pole.sp"), tmp_path, "openloop")
    read(log)

    text = log.read_text()
    line = re.search(r"^pm_deg = .*$", text, re.M)[0]
    log.write_text(text.replace(line, garble))
    with pytest.raises((AssertionError, ValueError)):
        read(log)


def test_sweep_short_of_the_crossing_fails_without_a_figure(tmp_path):
    short = openloop_deck("two_pole.sp", [("ac dec 40 0.01 10g", "ac dec 40 0.01 1meg")])
    with pytest.raises(SpiceError, match="reported errors"):
        run_deck(short, tmp_path, "openloop")

    text = (tmp_path / "openloop.log").read_text()
    assert "0 dB crossings of the loop gain: 0" in text
    assert not re.search(r"^(gbw_mhz|pm_deg) = \S", text, re.M)
