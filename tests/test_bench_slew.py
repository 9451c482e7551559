import math
import re
from pathlib import Path

import pytest

from hasmo.devices.spice import DONE, SpiceError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "slew.sp"
CASES = ROOT / "tests" / "cases" / "slew"
FIGURE = re.compile(r"^(sr_vus|settle_ns) = (\S*)$", re.M)
EDGE = re.compile(r"^(\w+) edge (\d): (\S+) V/us, settled in (\S+) ns, overshoot (\S+) V$", re.M)

# both stand-ins limit a 1 pF integrator to 40 uA
HAND_VUS = 40e-6 / 1e-12 / 1e6

pytestmark = pytest.mark.slow


def slew_deck(case, edits=()):
    """The bench with both amplifiers replaced by the stand-ins of one case."""
    title, body = BENCH.read_text().split("\n", 1)
    lines = body.splitlines()
    kept = [line for line in lines if not line.startswith(("xinv ", "xfol "))]
    assert len(kept) == len(lines) - 2
    text = "\n".join(kept) + "\n"
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    text = text.replace("{vdd}", "1.8").replace(".endc", f"echo {DONE}\n.endc")
    includes = [f'.include "{CASES / "second_order.sp"}"', f'.include "{CASES / case}"']
    return "\n".join([title, *includes, text])


def read(log):
    text = Path(log).read_text()
    found = dict(FIGURE.findall(text))
    assert set(found) == {"sr_vus", "settle_ns"}, text[-3000:]
    values = {name: float(value) for name, value in found.items()}
    assert all(math.isfinite(value) for value in values.values()), found
    edges = [(circuit, int(edge), float(slope), float(settled), float(beyond))
             for circuit, edge, slope, settled, beyond in EDGE.findall(text)]
    assert len(edges) == 4, text[-3000:]
    return values, edges


def test_damping_07_reads_the_slew_limit(tmp_path):
    values, edges = read(run_deck(slew_deck("damping_0p7.sp"), tmp_path, "slew"))
    assert values["sr_vus"] == pytest.approx(HAND_VUS, rel=0.05)
    assert all(slope == pytest.approx(HAND_VUS, rel=0.05) for _, _, slope, _, _ in edges)

    # 1 V at 40 V/us takes 25 ns, and the window is 1 us long
    assert 20 < values["settle_ns"] < 100


def test_damping_03_reads_zero(tmp_path):
    values, edges = read(run_deck(slew_deck("damping_0p3.sp"), tmp_path, "slew"))
    assert values["sr_vus"] == 0

    # every edge settles inside its window, so the zero comes from the overshoot alone
    steps = {"inverting": 1.0, "follower": 0.5}
    assert all(settled < 1000 for _, _, _, settled, _ in edges)
    assert any(beyond > 0.1 * steps[circuit] for circuit, _, _, _, beyond in edges)


def test_edges_too_close_to_settle_read_zero(tmp_path):
    # the 1 V edge needs 25 ns, so the gain -1 output is still rising at the next edge
    short = slew_deck("damping_0p7.sp", [("half=1u", "half=20n")])
    values, edges = read(run_deck(short, tmp_path, "slew"))
    assert values["sr_vus"] == 0
    assert values["settle_ns"] == pytest.approx(20)
    first = next(edge for edge in edges if edge[:2] == ("inverting", 1))
    assert first[2] == 0


def test_run_cut_short_fails_without_a_figure(tmp_path):
    cut = slew_deck("damping_0p7.sp", [("let stop = start + 2 * length",
                                        "let stop = start + 1.5 * length")])
    with pytest.raises(SpiceError, match="reported errors"):
        run_deck(cut, tmp_path, "slew")

    text = (tmp_path / "slew.log").read_text()
    assert "measure  final" in text
    assert "only 2 of 4 edges measured" in text
    assert not re.search(r"^(sr_vus|settle_ns) = ", text, re.M)
