from pathlib import Path

import pytest

from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model
from hasmo.sizing.spec import Limits
from hasmo.sizing.topology import load

ROOT = Path(__file__).resolve().parents[1]
# the best variant of the cascode-compensation route, written by
# python3 -m hasmo study designs/study.toml (route cascode_compensation, v1)
DESIGN = ROOT / "tests" / "cases" / "study" / "cascode_compensation_v1.json"
TOPOLOGY = ROOT / "designs" / "topology" / "folded_cascode_cascomp.toml"
TABLES = ROOT / "build" / "devices"


def loop_at(corner, vdd, temp):
    design = load_design(DESIGN, load(TOPOLOGY))
    model = Model(TABLES)
    point = next(point for point in Limits(ROOT / "signoff" / "ota.limits.toml").points()
                 if (point.corner, point.vdd, point.temp) == (corner, vdd, temp))
    op = model.operating_point(design, point, balance=True)
    return model.figures(design, op)


# The open-loop bench of the study found three 0 dB crossings at ss_rclow, 1.62 V, -40 C
# and at tt, 1.8 V, 27 C, and read a phase margin of 0 at both.
@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="listed miss: the nodal model reads one crossing and "
                   "60 deg to 68 deg where ngspice finds a gain bump (Sizing, section Slew study)")
@pytest.mark.parametrize("point", [("ss_rclow", 1.62, -40.0), ("tt", 1.8, 27.0)])
def test_nodal_model_sees_the_gain_bump_of_cascode_compensation(point):
    assert loop_at(*point)["phase_margin"] == 0


@pytest.mark.slow
def test_nodal_model_reads_the_single_crossing_where_ngspice_finds_one():
    # ngspice: GBW 54.9 MHz and PM 57.5 deg with one crossing at ss_rclow, 1.62 V, 125 C
    found = loop_at("ss_rclow", 1.62, 125.0)
    assert found["gbw"] == pytest.approx(54.9, rel=0.15)
    assert found["phase_margin"] == pytest.approx(57.5, abs=5.0)
