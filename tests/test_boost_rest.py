import re
import tomllib
from pathlib import Path

import pytest

from hasmo.__main__ import main
from hasmo.sizing.boost_rest import (BOOST, COMPARED, LIMIT, SINK, BoostRestError, compare,
                                     judge, models, read_log, read_runs, without_boost,
                                     write_config)
from hasmo.sizing.predict import PredictionError, parse_sim
from hasmo.sizing.spec import Limits

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "boost_rest"
SINK_OUTPUTS = [("MO2", "o1"), ("MNO", "o1")]
FOLD_OUTPUTS = [("MO1", "fa"), ("MO2", "fb")]
TYPICAL = ("tt", 1.8, 27.0)
POINTS = [(point.corner, point.vdd, point.temp)
          for point in Limits(ROOT / "signoff" / "ota.limits.toml").points()]
SAMPLES = 30


def read_case(name):
    return (CASES / name).read_text()


def run_name(point, sample=0):
    corner, vdd, temp = point
    name = f"{corner}_temp_{temp:.1f}_vdd_{vdd:g}"
    return f"{name}_sample_{sample}" if sample else name


def every_run(skip=(), replace=None):
    """A reading of rest.txt at every point and sample but those in skip, with the run named
    in replace read from another case."""
    names = [run_name(point) for point in POINTS]
    names += [run_name(TYPICAL, sample) for sample in range(1, SAMPLES + 1)]
    replace = replace or {}
    return [read_log(name, read_case(replace.get(name, "rest.txt")), SINK_OUTPUTS)
            for name in names if name not in skip]


# one run's log
def test_log_read_with_every_current():
    reading = read_log("ff_rchigh_temp_125.0_vdd_1.62", read_case("rest.txt"), SINK_OUTPUTS)
    assert reading.point == ("ff_rchigh", 1.62, 125.0) and reading.sample == 0
    assert reading.ratio == pytest.approx(0.000198592)
    assert reading.tail == pytest.approx(8.45711)
    assert reading.currents == (("MO2", pytest.approx(8.61859e-05)),
                                ("MNO", pytest.approx(0.00159333)))


def test_sample_run_read_at_its_point():
    reading = read_log("tt_temp_27.0_vdd_1.8_sample_17", read_case("rest.txt"), SINK_OUTPUTS)
    assert reading.key == ("tt", 1.8, 27.0, 17)
    assert reading.place() == "sample 17 at tt, 1.8 V, 27 C"


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "line 21 cannot be read"),
    ("no_output.txt", "printed no i_mno_ua"),
    ("repeated.txt", "repeats boost_rest"),
    ("disagreeing.txt", "the printed currents give"),
    ("not_a_number.txt", "is not a magnitude"),
])
def test_unreadable_log_fails(case, message):
    with pytest.raises(BoostRestError, match=message):
        read_log("tt_temp_27.0_vdd_1.8", read_case(case), SINK_OUTPUTS)


def test_log_without_the_topology_outputs_fails():
    with pytest.raises(BoostRestError, match="printed no i_mo1_ua"):
        read_log("tt_temp_27.0_vdd_1.8", read_case("rest.txt"), FOLD_OUTPUTS)


def test_run_folder_without_a_point_fails():
    with pytest.raises(BoostRestError, match="names no corner"):
        read_log("tt_1.8_27", read_case("rest.txt"), SINK_OUTPUTS)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(BoostRestError, match="holds no run"):
        read_runs(tmp_path, SINK_OUTPUTS)


# the judge over every point and sample
def test_every_point_and_sample_under_the_limit_passes():
    largest, failures = judge(every_run(), POINTS, SAMPLES, TYPICAL)
    assert failures == [] and largest.ratio == pytest.approx(0.000198592)


@pytest.mark.parametrize("name", [run_name(("ss_rclow", 1.62, -40.0)),
                                  run_name(TYPICAL, 12)])
def test_ratio_just_under_the_limit_passes_and_just_past_fails(name):
    largest, failures = judge(every_run(replace={name: "just_under.txt"}), POINTS, SAMPLES,
                              TYPICAL)
    assert failures == [] and largest.ratio == pytest.approx(0.00999)
    largest, failures = judge(every_run(replace={name: "just_over.txt"}), POINTS, SAMPLES,
                              TYPICAL)
    assert largest.ratio == pytest.approx(0.01001)
    assert len(failures) == 1 and failures[0].startswith("boost_rest = 0.01001 at ")


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_picked_in_either_order(reverse):
    small = read_log(run_name(("ff", 1.98, -40.0)), read_case("rest.txt"), SINK_OUTPUTS)
    large = read_log(run_name(TYPICAL, 3), read_case("just_under.txt"), SINK_OUTPUTS)
    largest, _ = judge([large, small] if reverse else [small, large], POINTS, SAMPLES, TYPICAL)
    assert largest is large


def test_missing_point_fails():
    name = run_name(("fs", 1.98, 125.0))
    largest, failures = judge(every_run(skip={name}), POINTS, SAMPLES, TYPICAL)
    assert failures == ["no reading at fs, 1.98 V, 125 C"]


def test_missing_sample_fails():
    largest, failures = judge(every_run(skip={run_name(TYPICAL, 30)}), POINTS, SAMPLES, TYPICAL)
    assert failures == ["no reading in sample 30 at tt, 1.8 V, 27 C"]


def test_run_read_twice_or_not_asked_for_fails():
    readings = every_run()
    readings.append(readings[0])
    readings.append(read_log(run_name(TYPICAL, 31), read_case("rest.txt"), SINK_OUTPUTS))
    _, failures = judge(readings, POINTS, SAMPLES, TYPICAL)
    assert sorted(failures) == ["sample 31 at tt, 1.8 V, 27 C was not asked for",
                                "tt, 1.62 V, -40 C is read twice"]


def test_no_readings_fail():
    largest, failures = judge([], POINTS, SAMPLES, TYPICAL)
    assert largest is None and len(failures) == len(POINTS) + SAMPLES


# the boost taken out of the schematic
def instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("case, outputs, taken", [
    ("ota_sink_mirror.spice", SINK_OUTPUTS, BOOST + SINK),
    ("ota_fold_boost.spice", FOLD_OUTPUTS, BOOST),
], ids=["sink mirror", "fold boost"])
def test_every_boost_device_and_nothing_else_taken_out(case, outputs, taken):
    text = read_case(case)
    stripped, removed = without_boost(text, outputs)
    assert sorted(removed) == sorted(taken)
    boost = {f"X{name}" for name in taken}
    assert not boost & set(instances(stripped))
    kept = [line for line in text.splitlines(keepends=True)
            if not line.startswith("X") or line.split()[0] not in boost]
    assert stripped == "".join(kept)
    assert len(instances(stripped)) == len(instances(text)) - len(taken)


def test_missing_boost_device_fails():
    text = re.sub(r"^XMA2 .*\n", "", read_case("ota_fold_boost.spice"), flags=re.M)
    with pytest.raises(BoostRestError, match="holds no MA2"):
        without_boost(text, FOLD_OUTPUTS)


def test_output_missing_from_the_schematic_fails():
    with pytest.raises(BoostRestError, match="holds no MNO"):
        without_boost(read_case("ota_fold_boost.spice"), SINK_OUTPUTS)


def test_repeated_boost_device_fails():
    text = read_case("ota_sink_mirror.spice")
    line = next(row for row in text.splitlines(keepends=True) if row.startswith("XMS1 "))
    with pytest.raises(BoostRestError, match="MS1 more than once"):
        without_boost(text.replace(line, line + line), SINK_OUTPUTS)


def test_output_that_is_no_boost_device_fails():
    with pytest.raises(BoostRestError, match="M6 is not a boost device"):
        without_boost(read_case("ota_sink_mirror.spice"), [("M6", "out")])


def test_output_models_read_from_the_schematic():
    assert models(read_case("ota_sink_mirror.spice"), SINK_OUTPUTS) == [
        "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"]
    with pytest.raises(BoostRestError, match="no model of MNO"):
        models(read_case("ota_fold_boost.spice"), SINK_OUTPUTS)


# the configurations that signoff sim runs
def test_configuration_names_the_schematic_and_the_benches(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    ota = tmp_path / "ota.spice"
    ota.write_text(without_boost((ROOT / "cells" / "ota.spice").read_text(), SINK_OUTPUTS)[0])
    schematics = {"ota": ota, "cgm_bias": Path("cells/cgm_bias.spice")}
    path = write_config(tmp_path / "signoff.toml", "signoff/ota.toml", schematics,
                        ("boost_rest", "openloop"), ["set boost_outputs = ( mo2 mno )"])
    data = tomllib.loads(path.read_text())
    assert data["include"] == "signoff/ota.limits.toml"
    assert sorted(data["library"]["cells"]) == ["ota_cc", "ota_mirror_n", "ota_mirror_p",
                                                "ota_pair"]
    cells = {cell["name"]: cell["schematic"] for cell in data["cell"]}
    assert cells == {"ota": ota.as_posix(), "cgm_bias": "cells/cgm_bias.spice"}
    assert [(bench["name"], bench["deck"]) for bench in data["bench"]] == [
        ("boost_rest", "benches/boost_rest.sp"), ("openloop", "benches/openloop.sp")]
    assert data["spice"]["init"] == ["set boost_outputs = ( mo2 mno )"]


def test_configuration_with_an_unknown_bench_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(BoostRestError, match="no bench gain"):
        write_config(tmp_path / "signoff.toml", "signoff/ota.toml",
                     {"ota": Path("cells/ota.spice")}, ("gain",))


# the small-signal figures with and without the boost
def small_signal(name):
    return parse_sim(read_case(name), ("openloop", "rejection"))


def shifted(figures, figure, step):
    changed = {key: dict(values) for key, values in figures.items()}
    changed[(figure.bench, *TYPICAL)][figure.printed] += step
    return changed


JUDGED = [figure for figure in COMPARED if figure.tolerance is not None]


@pytest.mark.parametrize("figure", JUDGED, ids=lambda figure: figure.name)
@pytest.mark.parametrize("side", [1, -1], ids=["up", "down"])
def test_difference_just_inside_passes_and_just_past_fails(figure, side):
    boosted = small_signal("small_signal_with.txt")
    for step, passes in ((0.49, True), (0.51, False)):
        rows, failures = compare(boosted, shifted(boosted, figure, side * step), TYPICAL)
        verdicts = {row[0].name: row[4] for row in rows}
        assert verdicts[figure.name] == ("pass" if passes else "fail")
        assert len(failures) == (0 if passes else 1)
        assert verdicts["gbw"] == "shown"


def test_committed_figures_without_the_boost_compared():
    rows, failures = compare(small_signal("small_signal_with.txt"),
                             small_signal("small_signal_without.txt"), TYPICAL)
    verdicts = {row[0].name: row[4] for row in rows}
    assert verdicts == {"dc_gain": "pass", "phase_margin": "fail", "cmrr": "pass",
                        "psrr_vdd": "fail", "psrr_vss": "fail", "gbw": "shown"}
    assert failures[0] == ("phase_margin is 66.46 deg with the boost and 68.17 deg without, "
                           "+1.71 deg past 0.5 deg")


def test_missing_figure_fails():
    boosted = small_signal("small_signal_with.txt")
    plain = {key: dict(values) for key, values in boosted.items()}
    del plain[("rejection", *TYPICAL)]["psrr_vss_db"]
    rows, failures = compare(boosted, plain, TYPICAL)
    assert failures == ["rejection printed no psrr_vss_db without the boost"]
    rows, failures = compare({}, boosted, TYPICAL)
    assert len(failures) == len(COMPARED) and rows == []


def test_garbled_small_signal_line_fails():
    with pytest.raises(PredictionError, match="line 1 cannot be read"):
        small_signal("small_signal_garbled.txt")


# the committed design through signoff sim
@pytest.mark.slow
def test_boost_rest_on_the_committed_design(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    code = main(["boost-rest", "--out", str(tmp_path), "-j", "2"])
    printed = capsys.readouterr().out
    failures = [line for line in printed.splitlines() if line.startswith("fail: ")]
    assert f"{len(POINTS)} points and {SAMPLES} samples" in printed
    assert f"{len(POINTS) + SAMPLES} runs read" in printed
    largest = float(re.search(r"^largest boost_rest = (\S+) at ", printed, re.M).group(1))
    assert 0 < largest < LIMIT
    assert re.search(r"^gbw +\S+ MHz +\S+ MHz ", printed, re.M)
    assert not failures
    assert code == 0
