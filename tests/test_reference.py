import copy
import csv
import json
from pathlib import Path

import pytest

from hasmo.sizing import reference
from hasmo.sizing.spec import DesignError

ROOT = Path(__file__).resolve().parent.parent
STORED = json.loads(reference.REFERENCE.read_text())


def write_design(folder, design=None, rows=None):
    """A build/design folder holding the reference itself, or the given changes of it."""
    folder.mkdir(parents=True, exist_ok=True)
    data = dict(copy.deepcopy(design or STORED["design"]), seconds=99.0)
    (folder / "ota.json").write_text(json.dumps(data))
    with (folder / "predictions.csv").open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["figure", "corner", "vdd", "temp", "value"])
        for row in rows or STORED["predictions"]:
            writer.writerow([row["figure"], row["corner"], f"{row['vdd']:g}",
                             f"{row['temp']:g}", repr(row["value"])])
    return folder


def with_figure(name, corner, change):
    rows = copy.deepcopy(STORED["predictions"])
    for row in rows:
        if row["figure"] == name and row["corner"] == corner:
            row["value"] = change(row["value"])
    return rows


def with_device(name, key, change):
    design = copy.deepcopy(STORED["design"])
    for device in design["devices"]:
        if device["name"] == name:
            device[key] = change(device[key])
    return design


def test_built_design_matches_the_reference():
    assert reference.differences(reference.REFERENCE, ROOT / "build" / "design") == []


def test_reference_against_itself_and_the_run_time_is_left_out(tmp_path):
    assert reference.differences(reference.REFERENCE, write_design(tmp_path)) == []


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False),
                                            (0.9991, True), (0.9989, False)])
def test_device_width_just_inside_and_past(tmp_path, factor, passes):
    folder = write_design(tmp_path, design=with_device("M6", "w_um", lambda w: w * factor))
    found = reference.differences(reference.REFERENCE, folder)
    assert (found == []) == passes
    if not passes:
        assert "devices[" in found[0] and "w_um" in found[0]


@pytest.mark.parametrize("step, passes", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_decibels_just_inside_and_past(tmp_path, step, passes):
    folder = write_design(tmp_path, rows=with_figure("cmrr", "ss_rclow", lambda v: v + step))
    found = reference.differences(reference.REFERENCE, folder)
    assert (found == []) == passes
    if not passes:
        assert found[0].startswith("cmrr at ss_rclow, 1.62 V, 125 C")


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_relative_figure_just_inside_and_past(tmp_path, factor, passes):
    folder = write_design(tmp_path, rows=with_figure("gbw", "tt", lambda v: v * factor))
    assert (reference.differences(reference.REFERENCE, folder) == []) == passes


@pytest.mark.parametrize("current, passes", [(0.00004, True), (0.0001, False)])
def test_zero_current_within_the_rounding_of_the_file(tmp_path, current, passes):
    folder = write_design(tmp_path, design=with_device("MD1", "current_ua", lambda _: current))
    assert (reference.differences(reference.REFERENCE, folder) == []) == passes


def test_missing_and_extra_devices_and_keys_differ(tmp_path):
    design = copy.deepcopy(STORED["design"])
    design["devices"] = design["devices"][:-1]
    design["extra"] = 1.0
    del design["rz"]
    found = reference.differences(reference.REFERENCE, write_design(tmp_path, design=design))
    assert any("devices" in line and "list of" in line for line in found)
    assert "ota.json.extra: not in the reference" in found
    assert "ota.json.rz: missing" in found


def test_changed_text_differs(tmp_path):
    design = with_device("M7", "type", lambda _: "nfet_01v8")
    found = reference.differences(reference.REFERENCE, write_design(tmp_path, design=design))
    assert len(found) == 1 and "type" in found[0]


def test_missing_point_fails(tmp_path):
    rows = [row for row in STORED["predictions"] if row["corner"] != "ss"]
    with pytest.raises(DesignError, match="lacks"):
        reference.differences(reference.REFERENCE, write_design(tmp_path, rows=rows))


@pytest.mark.parametrize("text", ["{", '{"design": {}}', '{"design": {}, "predictions": []}',
                                  '{"design": {}, "predictions": [{"figure": "gbw"}]}'])
def test_garbled_reference_fails(tmp_path, text):
    stored = tmp_path / "reference.json"
    stored.write_text(text)
    with pytest.raises(DesignError):
        reference.differences(stored, write_design(tmp_path / "design"))


def test_missing_files_fail(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        reference.differences(tmp_path / "none.json", write_design(tmp_path / "design"))
    (tmp_path / "design" / "ota.json").unlink()
    with pytest.raises(DesignError, match="missing"):
        reference.differences(reference.REFERENCE, tmp_path / "design")


def test_garbled_design_fails(tmp_path):
    folder = write_design(tmp_path)
    (folder / "ota.json").write_text("[1, 2")
    with pytest.raises(DesignError, match="garbled"):
        reference.differences(reference.REFERENCE, folder)


def test_command_exit_codes(tmp_path, capsys):
    assert reference.main(["check", "--design", str(write_design(tmp_path / "same"))]) == 0
    folder = write_design(tmp_path / "moved", rows=with_figure("gbw", "tt", lambda v: v * 1.01))
    assert reference.main(["check", "--design", str(folder)]) == 1
    assert "gbw at tt, 1.8 V, 27 C" in capsys.readouterr().out
    assert reference.main(["check", "--design", str(tmp_path / "none")]) == 2
