from pathlib import Path

import pytest

from hasmo.sizing.design import load_design
from hasmo.sizing.model import Model, ModelError
from hasmo.sizing.spec import Limits, Point

ROOT = Path(__file__).resolve().parents[1]
SIZED = ROOT / "build" / "design" / "ota.json"


# the output swing of the sized design, as the gain window of the swing bench
@pytest.fixture(scope="module")
def typical():
    if not SIZED.exists():
        pytest.fail("build/design/ota.json is missing, make size builds it")
    return load_design(SIZED), Model(ROOT / "build" / "devices"), Limits(
        ROOT / "signoff" / "ota.limits.toml").typical()


@pytest.mark.slow
def test_swing_narrows_with_a_tighter_window_and_stays_within_the_rails(typical):
    design, model, point = typical
    wide = model.swing(design, point)
    narrow = model.swing(design, point, window=1e-3)
    assert narrow < wide < 2 * min(design.output_q, point.vdd - design.output_q)
    # the drawn output devices leave the 1 % window well past their saturation voltages
    assert wide > 1.0


def test_swing_without_an_operating_point_fails(typical):
    design, model, point = typical
    with pytest.raises(ModelError):
        model.swing(design, Point("nokit", "nokit", "nom", "nom", 1.8, 27.0))
