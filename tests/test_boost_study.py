import pytest

from hasmo.sizing.boost_study import StudyError, edges, resize

CELLS = """* cells
.subckt ota inp inn out vdd vss
XMAT at vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06
XMO1 nd a1 vdd vdd sky130_fd_pr__pfet_01v8 w=204 l=0.5 nf=51 ad=59.16 as=59.16 pd=437.58 ps=437.58
.ends ota
"""
LOG = """inverting edge 1: 7.78 V/us, settled in 127.1 ns, overshoot 0.000893 V
inverting edge 2: 8.00 V/us, settled in 125.1 ns, overshoot 0.0038 V
follower edge 1: 8.30 V/us, settled in 59.6 ns, overshoot 0.1 V
follower edge 2: 7.67 V/us, settled in 67.8 ns, overshoot 0.0019 V
sr_vus = 7.67
"""


def test_resize_sets_the_named_device_and_its_junctions():
    text = resize(CELLS, {"MO1": (12, 0.15, 3)})
    assert ("XMO1 nd a1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=3.48 as=3.48 "
            "pd=25.74 ps=25.74") in text
    assert "XMAT at vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=7" in text


def test_resize_of_an_absent_device_fails():
    with pytest.raises(StudyError, match="no instance MNO"):
        resize(CELLS, {"MNO": (4, 0.5, 1)})


def test_edges_read_with_the_overshoot_over_the_step():
    found, reading = edges(LOG)
    assert reading == 7.67
    assert found[2] == ("follower", 1, 8.30, pytest.approx(0.2))
    assert found[0][3] == pytest.approx(0.000893)


@pytest.mark.parametrize("log", [LOG.replace("follower edge 2", "follower edge two"),
                                 LOG.replace("sr_vus = 7.67\n", ""), ""])
def test_run_with_an_edge_or_the_reading_missing_fails(log):
    with pytest.raises(StudyError, match="of 4 edges"):
        edges(log)


def test_resize_with_fingers_that_do_not_match_the_width_fails():
    with pytest.raises(StudyError, match="not 2 fingers"):
        resize(CELLS, {"MO1": (12, 0.15, 2)})
