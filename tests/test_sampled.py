import math
import shutil
import subprocess
from pathlib import Path

import pytest

from hasmo.sizing import predict, sampled
from hasmo.sizing.predict import PredictionError
from hasmo.sizing.sampled import SampleError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch_draw"
BOUNDS = {"cmrr": 80.0, "psrr_vdd": 80.0, "psrr_vss": 80.0}
POINT = "tt_temp_27.0_vdd_1.8"


def lay_out(folder, values=None):
    """The hand-made runs laid out as signoff sim writes them; values replaces values.csv."""
    spec = folder / "spec"
    (spec / "rejection").mkdir(parents=True)
    (spec / "values.csv").write_text(values or (CASES / "values.csv").read_text())
    for name, run in (("nominal", POINT), *((f"sample_{k}", f"{POINT}_sample_{k}")
                                            for k in (1, 2, 3))):
        (spec / "rejection" / run).mkdir()
        shutil.copy(CASES / f"{name}.txt", spec / "rejection" / run / "run.log")
    return folder


def rows_of(folder, count=3):
    return {row.name: row for row in sampled.summarise(folder, count, BOUNDS, 3.5)}


# the line from the spread of the gains
def test_line_from_known_gains(tmp_path):
    rows = rows_of(lay_out(tmp_path))
    # common 1, -1, 3 about their mean 1: sigma sqrt(8 / 2) = 2, 1e5 / (0.1 + 3.5 * 2)
    assert rows["cmrr"].sigma == pytest.approx(2.0)
    assert rows["cmrr"].line_db == pytest.approx(82.9748, abs=1e-4)
    # vdd 3j, -3j, 0: sigma 3, 1e5 / (1 + 3.5 * 3)
    assert rows["psrr_vdd"].sigma == pytest.approx(3.0)
    assert rows["psrr_vdd"].line_db == pytest.approx(78.7860, abs=1e-4)
    # vss 6, 2, -2: sigma 4, 1e5 / (2 + 3.5 * 4)
    assert rows["psrr_vss"].line_db == pytest.approx(75.9176, abs=1e-4)
    assert rows["psrr_vss"].nominal_db == 93.9794 and rows["psrr_vss"].nominal_gain == 2.0


def test_line_takes_the_magnitude_of_the_nominal_gain():
    assert sampled.line(-1e5, -3 + 4j, 1.0, 2.0) == pytest.approx(20 * math.log10(1e5 / 7))


def test_spread_needs_two_samples():
    with pytest.raises(SampleError, match="at least two"):
        sampled.spread([1 + 0j])


# the worst sample and the count under the row
@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_either_order(order):
    values = dict(list({"4": 81.0, "7": 79.5, "9": 85.0}.items())[::order])
    assert sampled.worst(values) == (79.5, "7")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_a_run_in_either_order(tmp_path, order):
    lines = (CASES / "values.csv").read_text().splitlines()
    values = "\n".join([lines[0]] + lines[1:][::order]) + "\n"
    rows = rows_of(lay_out(tmp_path, values))
    assert (rows["cmrr"].worst_db, rows["cmrr"].worst_sample) == (85.5, "2")
    assert (rows["psrr_vss"].worst_db, rows["psrr_vss"].worst_sample) == (79.99, "1")


def test_count_under_the_row_just_past_and_at_it(tmp_path):
    rows = rows_of(lay_out(tmp_path))
    # psrr_vss 79.99 is under 80 dB, 80.01 is not; psrr_vdd at 80 dB exactly meets its row
    assert rows["psrr_vss"].under == 1
    assert rows["psrr_vdd"].under == 0 and rows["psrr_vdd"].worst_db == 80.0
    assert rows["cmrr"].under == 0


# missing and garbled runs
def test_no_values_fails(tmp_path):
    folder = lay_out(tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(SampleError, match="values.csv is missing"):
        rows_of(folder)


def test_fewer_samples_than_asked_fails(tmp_path):
    with pytest.raises(SampleError, match="holds 3 samples of cmrr_mismatch, not 4"):
        rows_of(lay_out(tmp_path), count=4)
    values = "".join(line + "\n" for line in (CASES / "values.csv").read_text().splitlines()
                     if not line.startswith("psrr_vss_mismatch,tt temp=27.0 vdd=1.8 sample 3"))
    with pytest.raises(SampleError, match="holds 2 samples of psrr_vss_mismatch"):
        rows_of(lay_out(tmp_path / "short", values))


@pytest.mark.parametrize("line", ["psrr_vdd_mismatch,tt temp=27.0 vdd=1.8 sample 2,eighty,dB",
                                  "psrr_vdd_mismatch,tt temp=27.0 vdd=1.8,81,dB",
                                  "psrr_vdd_mismatch,tt temp=27.0 vdd=1.8 sample 2,nan,dB",
                                  "psrr_vdd_mismatch"])
def test_garbled_value_line_fails(tmp_path, line):
    values = (CASES / "values.csv").read_text().replace(
        "psrr_vdd_mismatch,tt temp=27.0 vdd=1.8 sample 2,80,dB,schematic", line)
    with pytest.raises(SampleError, match="cannot be read"):
        rows_of(lay_out(tmp_path, values))


def test_values_without_header_fail(tmp_path):
    values = "".join(line + "\n" for line in (CASES / "values.csv").read_text().splitlines()[1:])
    with pytest.raises(SampleError, match="no header"):
        rows_of(lay_out(tmp_path, values))


def test_missing_sample_run_fails(tmp_path):
    folder = lay_out(tmp_path)
    shutil.rmtree(folder / "spec" / "rejection" / f"{POINT}_sample_2")
    with pytest.raises(SampleError, match="no run of sample 2"):
        rows_of(folder)


def test_sample_run_without_log_fails(tmp_path):
    folder = lay_out(tmp_path)
    (folder / "spec" / "rejection" / f"{POINT}_sample_3" / "run.log").unlink()
    with pytest.raises(SampleError, match="run did not finish"):
        rows_of(folder)


def test_missing_nominal_run_fails(tmp_path):
    folder = lay_out(tmp_path)
    shutil.rmtree(folder / "spec" / "rejection" / POINT)
    with pytest.raises(SampleError, match="0 runs without mismatch"):
        rows_of(folder)


def test_no_bench_folder_fails(tmp_path):
    folder = lay_out(tmp_path)
    shutil.rmtree(folder / "spec" / "rejection")
    with pytest.raises(SampleError, match="ran no rejection bench"):
        rows_of(folder)


@pytest.mark.parametrize("old, new, message", [
    ("vss_im = 0\n", "", "has no value of vss_im"),
    ("psrr_vss_db = 83\n", "", "has no value of psrr_vss_db"),
    ("vss_re = 2\n", "vss_re = 2.0.1\n", "cannot be read"),
    ("vss_re = 2\n", "vss_re = inf\n", "cannot be read"),
    ("vss_re = 2\n", "vss_re = 2\nvss_re = 2\n", "cannot be read"),
])
def test_sample_without_a_value_or_with_a_garbled_line_fails(tmp_path, old, new, message):
    folder = lay_out(tmp_path)
    log = folder / "spec" / "rejection" / f"{POINT}_sample_2" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(SampleError, match=message):
        rows_of(folder)


def test_time_out_fails(tmp_path, monkeypatch):
    def late(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(predict.subprocess, "run", late)
    with pytest.raises(PredictionError, match="ran past 5 s"):
        sampled.run(samples=3, out=tmp_path, timeout=5)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(SampleError, match="at least two"):
        sampled.run(samples=1, out=tmp_path)


def test_summary_written_and_read_back(tmp_path):
    rows = sampled.summarise(lay_out(tmp_path / "run"), 3, BOUNDS, 3.5)
    path = sampled.write(rows, tmp_path / "samples.json", "hand-made", 3, 1, 3.5)
    read = sampled.read_summary(path)
    assert read["psrr_vss"].line_db == pytest.approx(75.9176, abs=1e-4)
    assert read["psrr_vss"].worst_sample == "1"
    path.write_text('{"rows": {"cmrr": {"line_db": 1}}}')
    with pytest.raises(SampleError, match="garbled"):
        sampled.read_summary(path)
    with pytest.raises(SampleError, match="missing"):
        sampled.read_summary(tmp_path / "none.json")


@pytest.mark.slow
def test_draw_of_three_samples_through_signoff_sim(tmp_path):
    rows = sampled.run(samples=3, seed=20261226, out=tmp_path, jobs=2)
    assert [row.name for row in rows] == ["cmrr", "psrr_vdd", "psrr_vss"]
    for row in rows:
        assert row.sigma > 0 and row.line_db < row.nominal_db
        assert row.worst_db >= row.line_db - 10
