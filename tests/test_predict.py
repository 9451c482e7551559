import csv
from pathlib import Path

import pytest

from hasmo.__main__ import main
from hasmo.sizing.predict import (FIGURES, LISTED, TYPICAL, PredictionError, judge,
                                  listed_misses, parse_sim, pick_points, read_predictions,
                                  simulate)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "predict"
SLOW = ("ss", 1.62, 125.0)
FAST = ("ff", 1.98, -40.0)
POINTS = [TYPICAL, SLOW]


def write_predictions(path, rows):
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["figure", "corner", "vdd", "temp", "value"])
        writer.writerows(rows)
    return path


def full_rows(points=POINTS):
    return [[figure.name, corner, f"{vdd:g}", f"{temp:g}", "100"]
            for corner, vdd, temp in points for figure in FIGURES]


def simulated_at(point, **printed):
    values = {figure.printed: 100.0 for figure in FIGURES}
    values.update(printed)
    benches = {}
    for figure in FIGURES:
        benches.setdefault(figure.bench, []).append(figure.printed)
    return {(bench, *point): {name: values[name] for name in names}
            for bench, names in benches.items()}


# tolerance band about the prediction
@pytest.mark.parametrize("figure", FIGURES, ids=lambda figure: figure.name)
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
def test_just_past_fails_and_just_inside_passes(figure, side):
    predicted = {name.name: {TYPICAL: 100.0} for name in FIGURES}
    points = [("typical", TYPICAL)]
    step = figure.tolerance * (100.0 if figure.relative else 1.0)
    for scale, passes in ((1.01, False), (0.99, True)):
        simulated = simulated_at(TYPICAL, **{figure.printed: 100.0 + side * scale * step})
        rows, failures = judge(predicted, simulated, points)
        verdicts = {row.figure.name: row.passed for row in rows}
        assert verdicts == {name.name: name is not figure or passes for name in FIGURES}
        assert len(failures) == (0 if passes else 1)


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_and_fastest_in_either_row_order(reverse):
    gbw = [(TYPICAL, 15.0), (SLOW, 11.0), (FAST, 20.0)]
    predictions = {"gbw": dict(reversed(gbw) if reverse else gbw)}
    assert pick_points(predictions) == [("typical", TYPICAL), ("slowest", SLOW), ("fastest", FAST)]


def test_predictions_read_back(tmp_path):
    values = read_predictions(write_predictions(tmp_path / "predictions.csv", full_rows()), POINTS)
    assert values["gbw"][SLOW] == 100.0


def test_missing_predictions_fail(tmp_path):
    with pytest.raises(PredictionError, match="predictions.csv is missing"):
        read_predictions(tmp_path / "predictions.csv", POINTS)


@pytest.mark.parametrize("bad, message", [
    (["gbw", "tt", "1.8", "27", "fast"], rf"predictions.csv:{2 + len(full_rows())}: cannot read"),
    (["gbw", "tt", "1.8", "27"], rf"predictions.csv:{2 + len(full_rows())}: cannot read"),
    (["gbw", "tt", "1.8", "27", "15"], r"gbw at tt, 1.8 V, 27 C repeats"),
])
def test_garbled_predictions_fail(tmp_path, bad, message):
    path = write_predictions(tmp_path / "predictions.csv", full_rows() + [bad])
    with pytest.raises(PredictionError, match=message):
        read_predictions(path, POINTS)


def test_predictions_missing_a_column_fail(tmp_path):
    path = tmp_path / "predictions.csv"
    path.write_text("figure,corner,vdd,value\ngbw,tt,1.8,15\n")
    with pytest.raises(PredictionError, match="lacks the column temp"):
        read_predictions(path, POINTS)


def test_predictions_missing_a_point_fail(tmp_path):
    rows = [row for row in full_rows() if not (row[0] == "power" and row[1] == "ss")]
    path = write_predictions(tmp_path / "predictions.csv", rows)
    with pytest.raises(PredictionError, match="lacks power at ss, 1.62 V, 125 C"):
        read_predictions(path, POINTS)


# bench output
def test_bench_output_read():
    simulated = parse_sim((CASES / "sim_tt.txt").read_text())
    assert simulated[("openloop", *TYPICAL)]["pm_deg"] == 68.154
    assert simulated[("op", *TYPICAL)]["power_uw"] == 767.18
    assert simulated[("rejection", *TYPICAL)]["psrr_vss_db"] == 108.57
    assert simulated[("swing", *TYPICAL)]["vout_pp"] == 1.7047
    # the slew line prints a range for each value it measures on every edge
    assert simulated[("slew", *TYPICAL)] == {"sr_vus": 7.7541, "settle_ns": 125.62}
    assert len(simulated) == 5


def small_step():
    return parse_sim((CASES / "sim_small_tt.txt").read_text(), ("slew",), {"slew": "slew_small"})


def test_small_step_output_read_under_its_own_name():
    simulated = small_step()
    assert simulated == {("slew_small", *TYPICAL): {"sr_vus": 0.23508, "settle_ns": 52.125,
                                                    "sr_scaled_vus": 23.509}}


def test_small_step_without_its_scaled_figure_fails():
    predicted = {figure.name: {TYPICAL: 100.0} for figure in FIGURES}
    text = (CASES / "sim_small_tt.txt").read_text().replace(", sr_scaled_vus=23.509", "")
    simulated = simulated_at(TYPICAL)
    simulated.update(parse_sim(text, ("slew",), {"slew": "slew_small"}))
    rows, failures = judge(predicted, simulated, [("typical", TYPICAL)])
    assert failures == ["slew_small printed no sr_scaled_vus at tt, 1.8 V, 27 C (typical)"]


def test_needed_figure_printed_as_a_range_fails():
    text = "slew tt temp=27.0 vdd=1.8: level=0.4..1.4, sr_vus=7.1..7.7, settle_ns=125.62\n"
    with pytest.raises(PredictionError, match="line 1 cannot be read: slew tt"):
        parse_sim(text)


def test_garbled_bench_line_fails():
    with pytest.raises(PredictionError, match="line 2 cannot be read: openloop tt"):
        parse_sim((CASES / "sim_garbled.txt").read_text())


def test_figure_missing_from_bench_output_fails():
    predicted = {figure.name: {TYPICAL: 100.0} for figure in FIGURES}
    predicted.update({"gbw": {TYPICAL: 15.0}, "phase_margin": {TYPICAL: 68.0},
                      "dc_gain": {TYPICAL: 113.0}, "power": {TYPICAL: 770.0}})
    simulated = parse_sim((CASES / "sim_no_pm.txt").read_text())
    simulated.update(small_step())
    rows, failures = judge(predicted, simulated, [("typical", TYPICAL)])
    assert failures[0] == "openloop printed no pm_deg at tt, 1.8 V, 27 C (typical)"
    assert not any("printed no" in failure for failure in failures[1:])


def test_point_missing_from_bench_output_fails():
    predicted = {figure.name: {SLOW: 100.0} for figure in FIGURES}
    simulated = parse_sim((CASES / "sim_tt.txt").read_text())
    rows, failures = judge(predicted, simulated, [("slowest", SLOW)])
    assert rows == [] and len(failures) == len(FIGURES)


@pytest.mark.slow
def test_failing_signoff_sim_fails(tmp_path):
    with pytest.raises(PredictionError, match="exited with"):
        simulate(tmp_path / "absent.toml", [TYPICAL], tmp_path / "runs")


# figures that signoff/pending lists as missing their tolerance
def pending_file(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("ota:spec:gbw  not met after extraction yet\n" + "".join(
        f"{row}\n" for row in rows))
    return path


def test_listed_figures_read(tmp_path):
    path = pending_file(tmp_path, f"{LISTED}slew_rate/ss_1.62_125  rings at 125 C",
                        f"{LISTED}psrr_vdd/ff_1.98_27  9 dB over at ff")
    assert listed_misses(path) == {("slew_rate", "ss_1.62_125"), ("psrr_vdd", "ff_1.98_27")}


@pytest.mark.parametrize("row, message", [
    (f"{LISTED}slew/ss_1.62_125  rings", "names no predicted figure"),
    (f"{LISTED}slew_rate  rings", "names no point"),
    (f"{LISTED}slew_rate/  rings", "names no point"),
    (f"{LISTED}slew_rate/ss_1.62_125", "gives no reason"),
])
def test_garbled_listed_row_fails(tmp_path, row, message):
    with pytest.raises(PredictionError, match=message):
        listed_misses(pending_file(tmp_path, row))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(PredictionError, match="pending is missing"):
        listed_misses(tmp_path / "pending")


def test_listed_miss_does_not_fail_but_an_unlisted_one_does():
    predicted = {figure.name: {TYPICAL: 100.0} for figure in FIGURES}
    simulated = simulated_at(TYPICAL, sr_vus=50.0, cmrr_db=80.0)
    rows, failures = judge(predicted, simulated, [("typical", TYPICAL)],
                           {("slew_rate", "tt_1.8_27")})
    verdicts = {row.figure.name: row.verdict() for row in rows}
    assert verdicts["slew_rate"] == "listed miss" and verdicts["cmrr"] == "fail"
    assert len(failures) == 1 and failures[0].startswith("cmrr at tt")


def test_listed_miss_at_one_point_leaves_the_others_judged():
    predicted = {figure.name: {TYPICAL: 100.0, SLOW: 100.0} for figure in FIGURES}
    simulated = {**simulated_at(TYPICAL, sr_vus=50.0), **simulated_at(SLOW, sr_vus=50.0)}
    points = [("typical", TYPICAL), ("slowest", SLOW)]
    rows, failures = judge(predicted, simulated, points, {("slew_rate", "ss_1.62_125")})
    assert [row.verdict() for row in rows if row.figure.name == "slew_rate"] == [
        "fail", "listed miss"]
    assert len(failures) == 1 and failures[0].startswith("slew_rate at tt")


def test_listed_point_within_tolerance_fails():
    predicted = {figure.name: {TYPICAL: 100.0, SLOW: 100.0} for figure in FIGURES}
    simulated = {**simulated_at(TYPICAL), **simulated_at(SLOW, sr_vus=50.0)}
    points = [("typical", TYPICAL), ("slowest", SLOW)]
    rows, failures = judge(predicted, simulated, points,
                           {("slew_rate", "tt_1.8_27"), ("slew_rate", "ss_1.62_125")})
    assert failures == [f"{LISTED}slew_rate/tt_1.8_27 is listed in the pending list, but "
                        "slew_rate is within its tolerance at tt, 1.8 V, 27 C; its row must go"]


def test_listed_point_that_is_not_judged_fails():
    predicted = {figure.name: {TYPICAL: 100.0} for figure in FIGURES}
    rows, failures = judge(predicted, simulated_at(TYPICAL), [("typical", TYPICAL)],
                           {("psrr_vdd", "ff_1.98_27")})
    assert failures == [f"{LISTED}psrr_vdd/ff_1.98_27 is listed in the pending list, but "
                        "ff_1.98_27 is not one of the points judged; its row must go"]


# the real design through signoff sim
@pytest.mark.slow
def test_predictions_hold_on_the_schematic(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "predictions_vs_schematic.csv"
    assert main(["predictions", "--out", str(out), "--runs", str(tmp_path / "runs"),
                 "-j", "2"]) == 0
    lines = out.read_text().splitlines()
    assert len(lines) == 1 + 3 * len(FIGURES)
    listed = listed_misses(ROOT / "signoff" / "pending")
    for line in lines[1:]:
        figure, corner, vdd, temp = line.split(",")[:4]
        verdict = line.split(",")[-1]
        key = (figure, f"{corner}_{vdd}_{temp}")
        assert verdict == "pass" or (verdict == "listed miss" and key in listed), line
