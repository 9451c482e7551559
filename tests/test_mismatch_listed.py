import pytest

from hasmo.sizing import size
from hasmo.sizing.spec import DesignError

BOUNDS = {"cmrr": 80.0, "psrr_vdd": 80.0, "psrr_vss": 80.0}
TT = "tt, 1.8 V, 27 C"
LISTED = f"{size.LINE_PENDING}  the draw of 100 samples leaves samples under 80 dB"


def pending_list(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("ota:spec:gbw                 not met after extraction yet\n"
                    + "".join(f"{row}\n" for row in rows))
    return path


def test_supply_line_just_under_its_row_is_refused(tmp_path):
    lines = {"cmrr": 83.6, "psrr_vdd": 80.01, "psrr_vss": 79.99}
    refused, listed, least = size.judge_lines(lines, BOUNDS, TT, pending_list(tmp_path))
    assert [str(refusal) for refusal in refused] == [
        "M1 to M16: psrr_vss under mismatch at tt, 1.8 V, 27 C: 79.99 dB under 80 dB"]
    assert listed == [] and least["psrr_vdd"] == (80.01, TT)


def test_supply_lines_under_their_rows_are_written_under_the_project_row(tmp_path):
    lines = {"cmrr": 83.6, "psrr_vdd": 78.0, "psrr_vss": 74.9}
    refused, listed, _ = size.judge_lines(lines, BOUNDS, TT, pending_list(tmp_path, LISTED))
    assert refused == []
    assert [(key, miss.check) for key, miss in listed] == [
        (size.LINE_PENDING, "psrr_vdd under mismatch"),
        (size.LINE_PENDING, "psrr_vss under mismatch")]


def test_cmrr_line_under_its_row_stays_refused_under_the_project_row(tmp_path):
    lines = {"cmrr": 79.99, "psrr_vdd": 78.0, "psrr_vss": 81.0}
    refused, listed, _ = size.judge_lines(lines, BOUNDS, TT, pending_list(tmp_path, LISTED))
    assert [refusal.check for refusal in refused] == ["cmrr under mismatch"]
    assert [miss.check for _, miss in listed] == ["psrr_vdd under mismatch"]


def test_lines_over_their_rows_list_nothing(tmp_path):
    lines = {"cmrr": 80.0, "psrr_vdd": 80.0, "psrr_vss": 80.0}
    assert size.judge_lines(lines, BOUNDS, TT, pending_list(tmp_path, LISTED))[:2] == ([], [])


def test_row_of_another_key_does_not_list_the_miss(tmp_path):
    path = pending_list(tmp_path, "ota:spec:psrr_vss_mismatch  not met after extraction yet")
    refused, listed, _ = size.judge_lines({"psrr_vss": 74.9}, BOUNDS, TT, path)
    assert len(refused) == 1 and listed == []


def test_missing_or_garbled_pending_list_fails(tmp_path):
    with pytest.raises(DesignError, match="none is missing"):
        size.judge_lines({"psrr_vss": 74.9}, BOUNDS, TT, tmp_path / "none")
    with pytest.raises(DesignError, match="gives no reason"):
        size.judge_lines({"psrr_vss": 74.9}, BOUNDS, TT, pending_list(tmp_path, size.LINE_PENDING))


def test_line_without_a_row_fails(tmp_path):
    with pytest.raises(ValueError, match="no bound for psrr_gnd"):
        size.judge_lines({"psrr_gnd": 90.0}, BOUNDS, TT, pending_list(tmp_path, LISTED))
