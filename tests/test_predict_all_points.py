import csv
from pathlib import Path

import pytest

from hasmo.__main__ import main
from hasmo.sizing.all_points import compare, compared_rows, read_values, run
from hasmo.sizing.predict import (ALL_POINTS, FIGURES, LISTED, TYPICAL, PredictionError, judge,
                                  read_predicted)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "predict_all_points"
BY_NAME = {figure.name: figure for figure in FIGURES}


def where(corner, vdd):
    return f"{corner} temp=27 vdd={vdd}"


def edited(tmp_path, name, changes=None, drop=(), reverse=False, extra=(), columns=None):
    """A copy of a case file with values changed, rows dropped or added, the row order reversed
    or columns left out. A row is keyed by its fields ahead of the value."""
    with (CASES / name).open(newline="") as source:
        header, *rows = list(csv.reader(source))
    column = header.index("value")
    changes = changes or {}
    rows = [row[:column] + [changes.get(tuple(row[:column]), row[column])] + row[column + 1:]
            for row in rows if tuple(row[:column]) not in drop]
    rows = (rows[::-1] if reverse else rows) + [list(row) for row in extra]
    kept = [index for index, field in enumerate(header) if columns is None or field in columns]
    path = tmp_path / name
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        for row in [header, *rows]:
            writer.writerow([row[index] for index in kept if index < len(row)])
    return path


def pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text((CASES / "pending").read_text() + "".join(f"{row}\n" for row in rows))
    return path


def verdict(capsys, tmp_path, values=None, predictions=None, listed=(),
            limits=CASES / "limits.toml"):
    code = run(predictions or CASES / "predictions.csv", values or CASES / "values.csv", limits,
               pending(tmp_path, *listed))
    return code, capsys.readouterr().out


def spreads(values=CASES / "values.csv", predictions=CASES / "predictions.csv"):
    rows = compared_rows(CASES / "limits.toml")
    found, failures = compare(read_predicted(predictions), read_values(values, rows), rows)
    assert failures == []
    return {spread.figure.name: spread for spread in found}


# the case as written
def test_case_within_every_tolerance_passes(capsys, tmp_path):
    code, out = verdict(capsys, tmp_path)
    assert code == 0 and "fail" not in out
    lines = {line.split()[0]: line.split() for line in out.splitlines()[1:4]}
    assert lines["gbw"][2:5] == ["ss", "1.98", "27"] and "-4.0" in lines["gbw"]
    assert lines["slew_rate"][2:5] == ["ss", "1.62", "27"] and "-6.0" in lines["slew_rate"]
    assert lines["psrr_vdd"][2:5] == ["ss", "1.62", "27"] and "-2.50" in lines["psrr_vdd"]
    assert "not in the sign-off run's rows: slew_linear" in out


def test_rows_without_a_prediction_and_mismatch_samples_are_left_out():
    rows = compared_rows(CASES / "limits.toml")
    assert sorted(rows) == ["gbw", "psrr_vdd", "slew_rate"]
    assert all(len(points) == 4 for _, points in rows.values())


def test_signoff_limits_map_the_swept_rows_to_predicted_figures():
    rows = compared_rows(ROOT / "signoff" / "ota.limits.toml")
    assert {name: figure.name for name, (figure, _) in rows.items()} == {
        name: name for name in ("gbw", "phase_margin", "slew_rate", "cmrr", "psrr_vdd",
                                "psrr_vss", "output_swing", "dc_gain", "power")}
    assert all(len(points) == 63 for _, points in rows.values())


# tolerance band about the prediction
EDGES = [("gbw", "ss", 1.98, 12.0), ("psrr_vdd", "tt", 1.98, 112.0),
         ("slew_rate", "tt", 1.98, 21.0)]


@pytest.mark.parametrize("name, corner, vdd, predicted", EDGES, ids=[edge[0] for edge in EDGES])
@pytest.mark.parametrize("side", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("scale, passes", [(0.99, True), (1.01, False)], ids=["inside", "past"])
def test_just_inside_passes_and_just_past_fails(capsys, tmp_path, name, corner, vdd, predicted,
                                                side, scale, passes):
    figure = BY_NAME[name]
    step = figure.tolerance * (predicted if figure.relative else 1.0)
    value = predicted + side * scale * step
    values = edited(tmp_path, "values.csv", {(name, where(corner, vdd)): repr(value)})
    code, out = verdict(capsys, tmp_path, values)
    worst = next(line.split() for line in out.splitlines() if line.startswith(name))
    assert worst[2:4] == [corner, str(vdd)]
    if passes:
        assert code == 0 and worst[-1] == "pass"
    else:
        assert code == 1 and worst[-1] == "fail"
        assert f"fail: {name} at {corner}, {vdd} V, 27 C (worst of 4)" in out


def test_slew_read_as_zero_is_a_miss(capsys, tmp_path):
    values = edited(tmp_path, "values.csv", {("slew_rate", where("tt", 1.62)): "0.0"})
    code, out = verdict(capsys, tmp_path, values)
    assert code == 1
    assert ("fail: slew_rate at tt, 1.62 V, 27 C (worst of 4): schematic 0 V/us against 20 "
            "predicted, error -100.0 % past 20 %; 1 of 4 points past, 1 of them reading 0 V/us"
            in out)


# the worst error over the points
@pytest.mark.parametrize("reverse", [False, True], ids=["file order", "reversed"])
@pytest.mark.parametrize("name, key, value, worst", [
    ("gbw", ("gbw", where("tt", 1.62)), "15.26", ("tt", 1.62, 27.0)),
    ("gbw", ("gbw", where("tt", 1.62)), "14.42", ("ss", 1.98, 27.0)),
    ("psrr_vdd", ("psrr_vdd", where("tt", 1.98)), "115", ("tt", 1.98, 27.0)),
    ("psrr_vdd", ("psrr_vdd", where("tt", 1.98)), "114", ("ss", 1.62, 27.0)),
], ids=["relative first", "relative last", "absolute first", "absolute last"])
def test_worst_is_the_largest_error_in_either_order(tmp_path, reverse, name, key, value, worst):
    values = edited(tmp_path, "values.csv", {key: value}, reverse=reverse)
    predictions = edited(tmp_path, "predictions.csv", reverse=reverse)
    assert spreads(values, predictions)[name].worst.point == worst


# rows of the pending list
def test_listed_miss_is_printed_and_does_not_fail(capsys, tmp_path):
    values = edited(tmp_path, "values.csv", {("psrr_vdd", where("ss", 1.62)): "96"})
    code, out = verdict(capsys, tmp_path, values,
                        listed=[f"{LISTED}psrr_vdd/{ALL_POINTS}  8 dB over at ss"])
    assert code == 0
    assert "listed miss: psrr_vdd at ss, 1.62 V, 27 C (worst of 4)" in out
    assert "fail" not in out


def test_listed_miss_leaves_the_other_figures_judged(capsys, tmp_path):
    values = edited(tmp_path, "values.csv", {("psrr_vdd", where("ss", 1.62)): "96",
                                             ("gbw", where("ss", 1.62)): "7"})
    code, out = verdict(capsys, tmp_path, values,
                        listed=[f"{LISTED}psrr_vdd/{ALL_POINTS}  8 dB over at ss"])
    assert code == 1
    assert [line for line in out.splitlines() if line.startswith("fail")] == [
        "fail: gbw at ss, 1.62 V, 27 C (worst of 4): schematic 7 MHz against 11 predicted, "
        "error -36.4 % past 15 %; 1 of 4 points past"]


def test_listed_figure_within_tolerance_fails(capsys, tmp_path):
    code, out = verdict(capsys, tmp_path, listed=[f"{LISTED}gbw/{ALL_POINTS}  4 % under"])
    assert code == 1
    assert (f"fail: {LISTED}gbw/{ALL_POINTS} is listed in the pending list, but gbw is within "
            "its tolerance at all 4 points; its row must go") in out


def test_listed_figure_that_is_not_compared_fails(capsys, tmp_path):
    code, out = verdict(capsys, tmp_path, listed=[f"{LISTED}slew_linear/{ALL_POINTS}  over"])
    assert code == 1
    assert f"{LISTED}slew_linear/{ALL_POINTS} is listed" in out and "not compared" in out


def test_all_points_row_leaves_the_three_point_check_alone():
    predicted = {figure.name: {TYPICAL: 100.0} for figure in FIGURES}
    simulated = {}
    for figure in FIGURES:
        simulated.setdefault((figure.bench, *TYPICAL), {})[figure.printed] = 100.0
    rows, failures = judge(predicted, simulated, [("typical", TYPICAL)],
                           {("psrr_vdd", ALL_POINTS)})
    assert failures == [] and len(rows) == len(FIGURES)


# missing and garbled input
@pytest.mark.parametrize("missing", ["predictions", "values", "limits", "pending"])
def test_missing_file_fails(tmp_path, missing):
    paths = {"predictions": CASES / "predictions.csv", "values": CASES / "values.csv",
             "limits": CASES / "limits.toml", "pending": CASES / "pending"}
    paths[missing] = tmp_path / "absent"
    with pytest.raises(PredictionError, match="absent is missing"):
        run(paths["predictions"], paths["values"], paths["limits"], paths["pending"])


@pytest.mark.parametrize("name, column", [("values.csv", "netlist"), ("values.csv", "unit"),
                                          ("values.csv", "where"), ("predictions.csv", "temp")])
def test_missing_column_fails(tmp_path, name, column):
    with (CASES / name).open(newline="") as source:
        header = next(csv.reader(source))
    path = edited(tmp_path, name, columns=[field for field in header if field != column])
    files = {"values.csv": CASES / "values.csv", "predictions.csv": CASES / "predictions.csv",
             name: path}
    with pytest.raises(PredictionError, match=f"lacks the column {column}"):
        run(files["predictions.csv"], files["values.csv"], CASES / "limits.toml",
            CASES / "pending")


def test_predicted_point_without_a_value_fails(capsys, tmp_path):
    values = edited(tmp_path, "values.csv", drop={("gbw", where("tt", 1.62))})
    code, out = verdict(capsys, tmp_path, values)
    assert code == 1
    assert "fail: no schematic gbw in the sign-off run's values at tt, 1.62 V, 27 C" in out


def test_value_without_a_prediction_fails(capsys, tmp_path):
    predictions = edited(tmp_path, "predictions.csv", drop={("psrr_vdd", "ss", "1.98", "27")})
    code, out = verdict(capsys, tmp_path, predictions=predictions)
    assert code == 1 and "fail: no predicted psrr_vdd at ss, 1.98 V, 27 C" in out


def test_value_off_the_limits_points_fails(capsys, tmp_path):
    values = edited(tmp_path, "values.csv",
                    extra=[("gbw", "ff temp=27 vdd=1.62", "15", "MHz", "schematic")])
    code, out = verdict(capsys, tmp_path, values)
    assert code == 1 and "fail: no predicted gbw at ff, 1.62 V, 27 C" in out


def test_value_of_another_netlist_is_left_out(capsys, tmp_path):
    values = edited(tmp_path, "values.csv",
                    extra=[("gbw", where("tt", 1.62), "1", "MHz", "extracted")])
    assert verdict(capsys, tmp_path, values)[0] == 0


@pytest.mark.parametrize("key, text", [
    (("gbw", where("tt", 1.62)), "fast"),
    (("gbw", where("tt", 1.62)), "nan"),
    (("psrr_vdd", where("ss", 1.98)), ""),
], ids=["word", "nan", "empty"])
def test_unreadable_value_fails(tmp_path, key, text):
    values = edited(tmp_path, "values.csv", {key: text})
    with pytest.raises(PredictionError, match=r"values.csv:\d+: cannot read"):
        run(CASES / "predictions.csv", values, CASES / "limits.toml", CASES / "pending")


@pytest.mark.parametrize("row", [
    ("gbw", "tt sample 3", "14", "MHz", "schematic"),
    ("gbw", "tt temp=hot vdd=1.8", "14", "MHz", "schematic"),
    ("gbw", "tt temp=27", "14", "MHz", "schematic"),
    ("gbw", "tt temp=27 vdd=1.8", "14", "MHz"),
], ids=["sample", "temperature", "no supply", "short row"])
def test_unreadable_row_fails(tmp_path, row):
    values = edited(tmp_path, "values.csv", extra=[row])
    with pytest.raises(PredictionError, match=r"values.csv:21: cannot read"):
        run(CASES / "predictions.csv", values, CASES / "limits.toml", CASES / "pending")


def test_unreadable_prediction_fails(tmp_path):
    predictions = edited(tmp_path, "predictions.csv", {("gbw", "ss", "1.62", "27"): "slow"})
    with pytest.raises(PredictionError, match=r"predictions.csv:10: cannot read"):
        run(predictions, CASES / "values.csv", CASES / "limits.toml", CASES / "pending")


def test_repeated_value_fails(tmp_path):
    values = edited(tmp_path, "values.csv",
                    extra=[("gbw", where("ss", 1.62), "11", "MHz", "schematic")])
    with pytest.raises(PredictionError, match="gbw at ss, 1.62 V, 27 C repeats"):
        run(CASES / "predictions.csv", values, CASES / "limits.toml", CASES / "pending")


def test_value_in_another_unit_fails(tmp_path):
    values = edited(tmp_path, "values.csv")
    values.write_text(values.read_text().replace("11.33,MHz", "11.33,kHz"))
    with pytest.raises(PredictionError, match="gbw is in kHz, its prediction in MHz"):
        run(CASES / "predictions.csv", values, CASES / "limits.toml", CASES / "pending")


def test_empty_comparison_fails(capsys, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text((CASES / "limits.toml").read_text().replace(
        "at = {vdd = [1.62, 1.98], temp = [27]}", "at = {vdd = [], temp = []}"))
    values = edited(tmp_path, "values.csv", drop={
        tuple(row[:2]) for row in csv.reader((CASES / "values.csv").read_text().splitlines())})
    predictions = edited(tmp_path, "predictions.csv", drop={
        tuple(row[:4])
        for row in csv.reader((CASES / "predictions.csv").read_text().splitlines())})
    code, out = verdict(capsys, tmp_path, values, predictions, limits=limits)
    assert code == 1
    assert [line for line in out.splitlines() if line.startswith("fail")] == [
        f"fail: no point of {name} to compare" for name in ("gbw", "slew_rate", "psrr_vdd")]


def test_limits_without_a_predicted_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    text = (CASES / "limits.toml").read_text()
    limits.write_text(text[:text.index("[[spec]]")] + '[[spec]]\nname = "gbw"\n'
                      'figure = "openloop.ugf_mhz"\nat = {vdd = [1.8], temp = [27]}\n')
    with pytest.raises(PredictionError, match="no swept row reads a predicted figure"):
        compared_rows(limits)


# command line
def test_command_line(capsys, tmp_path):
    options = ["--predictions", str(CASES / "predictions.csv"), "--limits",
               str(CASES / "limits.toml"), "--pending", str(CASES / "pending")]
    assert main(["predictions", "--all-points", *options,
                 "--values", str(CASES / "values.csv")]) == 0
    assert main(["predictions", "--all-points", *options,
                 "--values", str(tmp_path / "values.csv")]) == 2
    assert "values.csv is missing" in capsys.readouterr().err
