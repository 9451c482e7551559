import math
import re

import numpy as np
import pytest

from hasmo.devices import mismatch
from hasmo.devices.lookup import OffGrid, Tables
from hasmo.devices.mismatch import (COLUMNS, MismatchError, Point, pelgrom, read_pairs,
                                    run_mismatch, sigma)
from hasmo.devices.spice import DONE, SpiceError, model_library, run_deck
from hasmo.devices.sweep import DEVICES, Grid, Plan, run_sweeps
from hasmo.layout.tech import KitError, kit_path

SIZE = (4.0, 0.5)
GM_ID = 12.0


@pytest.fixture(scope="module")
def tables(built_once):
    plan = Plan(devices=tuple(DEVICES), lengths=(SIZE[1],), corners=("tt",),
                grid=Grid(temps=(27,)))
    return built_once("mismatch_tables", lambda root: run_sweeps(plan, root, workers=2))


@pytest.fixture(scope="module")
def pfet_runs(tables, built_once):
    """Three short runs of one pfet point: seed 3 twice, then seed 4."""
    seeds = {f"run{index}": seed for index, seed in enumerate((3, 3, 4))}

    def run(base):
        for name, seed in seeds.items():
            run_mismatch(base / name, base / name / "run", tables, samples=20, seed=seed,
                         devices=("pfet_01v8",), sizes=(SIZE,), gm_ids=(GM_ID,))

    base = built_once("mismatch_pfet_runs", run)
    return [(base / name / "mismatch.csv", base / name / "run" / "w0" / "pfet_01v8_w4_l0.5.raw")
            for name in seeds]


@pytest.fixture(scope="module")
def nfet_table(tables, built_once):
    def run(root):
        run_mismatch(root, root / "run", tables, devices=("nfet_01v8",), sizes=(SIZE,),
                     gm_ids=(GM_ID,))

    return built_once("mismatch_nfet_table", run)


def write_csv(path, rows):
    path.write_text("\n".join([",".join(COLUMNS)] + [",".join(map(str, row)) for row in rows])
                    + "\n")
    return path


def pelgrom_rows(a_by_gm_id, areas, device="nfet_01v8"):
    """Rows of sigma = A / sqrt(W L), W = 4 um and L chosen to give each area."""
    return [(device, 4, area / 4, gm_id, 100, 1, a / math.sqrt(area))
            for gm_id, a in a_by_gm_id.items() for area in areas]


# seed
@pytest.mark.slow
def test_same_seed_same_table_other_seed_other_samples(pfet_runs):
    (first, first_raw), (again, again_raw), (other, other_raw) = pfet_runs
    assert first.read_text() == again.read_text()
    assert first.read_text() != other.read_text()

    points = [Point("pfet_01v8", *SIZE, GM_ID, 0.0)]
    samples = [read_pairs(raw, points, 20)[0] for raw in (first_raw, again_raw, other_raw)]
    for side in "ab":
        assert np.array_equal(samples[0][side][0], samples[1][side][0])
        assert not np.any(np.isclose(samples[0][side][0], samples[2][side][0], rtol=1e-9))
    assert not np.any(np.isclose(samples[0]["a"][0], samples[0]["b"][0], rtol=1e-9))


# second route
def separate_run(folder, vgs, pairs, seed):
    """dI/I of pairs in a deck of its own, read from printed currents."""
    w, l = SIZE
    lines = [f"* {pairs} nfet_01v8 pairs, second route",
             f'.lib "{model_library()}" tt_mm',
             f".option seed={seed}",
             f"vg g 0 {vgs:.6f}"]
    for k in range(pairs):
        for side in "ab":
            lines += [f"x{k}{side} d{k}{side} g 0 0 sky130_fd_pr__nfet_01v8 w={w:g} l={l:g} nf=1",
                      f"v{k}{side} d{k}{side} 0 0.9"]
    lines += [".control", "option temp=27", "op"]
    lines += [f"print i(v{k}{side})" for k in range(pairs) for side in "ab"]
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    log = run_deck("\n".join(lines), folder, "route").read_text()
    printed = {name: abs(float(value)) for name, value in
               re.findall(r"^i\((v\d+[ab])\) = (\S+)$", log, re.M)}
    assert len(printed) == 2 * pairs, log[-2000:]
    first = np.array([printed[f"v{k}a"] for k in range(pairs)])
    second = np.array([printed[f"v{k}b"] for k in range(pairs)])
    return np.std((first - second) / ((first + second) / 2), ddof=1)


@pytest.mark.slow
def test_separate_run_of_100_pairs_against_the_table(tables, nfet_table, tmp_path):
    vgs = Tables(tables).lookup("nfet_01v8", "vgs", corner="tt", temp=27, gm_id=GM_ID,
                                l=SIZE[1], vds=0.9)
    separate = separate_run(tmp_path / "route", vgs, 100, 77)
    stored = sigma("nfet_01v8", GM_ID, SIZE[0] * SIZE[1], root=nfet_table)
    print(f"sigma(dI/I): table {stored:.4%}, separate run {separate:.4%}")
    assert abs(separate / stored - 1) < 0.15


@pytest.mark.slow
def test_table_against_the_threshold_coefficient_of_the_kit(nfet_table):
    path = kit_path() / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    text = path.read_text()
    found = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", text)
    assert found, "sw_mm_vth0_sky130_fd_pr__nfet_01v8 not found"
    w, l = SIZE

    # one device's threshold has a sigma of the coefficient over sqrt(W L) (V and um), a
    # pair sqrt(2) times that. The kit varies delvto alone (its deltox line, the toxe
    # term, is commented out, and voff and nfactor have no mismatch term), so the estimate
    # leaves out only the nfet's length and width factors on delvto, 1.18 at 4 x 0.5 um
    estimate = GM_ID * math.sqrt(2) * float(found.group(1)) / math.sqrt(w * l)
    stored = sigma("nfet_01v8", GM_ID, w * l, root=nfet_table)
    print(f"sigma(dI/I): table {stored:.4%}, threshold alone {estimate:.4%}")
    assert 1.0 < stored / estimate < 1.6


# table files
def test_missing_table_fails_naming_it(tmp_path):
    with pytest.raises(MismatchError, match=re.escape(f"missing: {tmp_path / 'mismatch.csv'}")):
        sigma("nfet_01v8", GM_ID, 2.0, root=tmp_path)


@pytest.mark.parametrize("text", [
    "",
    "device,w_um,l_um,gm_id,samples,seed\nnfet_01v8,4,0.5,12,100,1\n",
    ",".join(COLUMNS) + "\nnfet_01v8,4,0.5,12,100,1,0.04,7\n",
    ",".join(COLUMNS) + "\nnfet_01v8,4,0.5,twelve,100,1,0.04\n",
    ",".join(COLUMNS) + "\nnfet_01v8,4,0.5,12,1,1,0.04\n",
    ",".join(COLUMNS) + "\nnfet_01v8,4,0.5,12,100,1,nan\n",
    ",".join(COLUMNS) + "\n",
])
def test_garbled_table_fails_naming_it(tmp_path, text):
    path = tmp_path / "mismatch.csv"
    path.write_text(text)
    with pytest.raises(MismatchError, match=re.escape(str(path))):
        sigma("nfet_01v8", GM_ID, 2.0, root=tmp_path)


@pytest.mark.slow
def test_truncated_raw_fails_naming_it(pfet_runs, tmp_path):
    source = pfet_runs[0][1]
    path = tmp_path / source.name
    text = source.read_text()
    path.write_text(text[: len(text) - 200])
    points = [Point("pfet_01v8", *SIZE, GM_ID, 0.0)]
    with pytest.raises(SpiceError, match=re.escape(str(path))):
        read_pairs(path, points, 20)


# requests
@pytest.mark.parametrize("order", [1, -1])
def test_neighbours_in_either_order(tmp_path, order):
    rows = [("nfet_01v8", 4, 0.5, 6, 100, 1, 0.02), ("nfet_01v8", 4, 0.5, 12, 100, 1, 0.05),
            ("nfet_01v8", 4, 0.5, 20, 100, 1, 0.07), ("nfet_01v8", 16, 1, 6, 100, 1, 0.01),
            ("nfet_01v8", 16, 1, 12, 100, 1, 0.015), ("nfet_01v8", 16, 1, 20, 100, 1, 0.03),
            ("nfet_01v8", 32, 4, 6, 100, 1, 0.004), ("nfet_01v8", 32, 4, 12, 100, 1, 0.005),
            ("nfet_01v8", 32, 4, 20, 100, 1, 0.008)]
    write_csv(tmp_path / "mismatch.csv", rows[::order])

    assert sigma("nfet_01v8", 12, 16, root=tmp_path) == pytest.approx(0.015)
    assert sigma("nfet_01v8", 9, 16, root=tmp_path) == pytest.approx(0.0125)
    assert sigma("nfet_01v8", 16, 128, root=tmp_path) == pytest.approx(0.0065)
    assert sigma("nfet_01v8", 12, 8, root=tmp_path) == pytest.approx(
        0.05 ** (1 / 3) * 0.015 ** (2 / 3), rel=1e-9)
    assert sigma("nfet_01v8", 16, 64, root=tmp_path) == pytest.approx(
        0.0225 ** (1 / 3) * 0.0065 ** (2 / 3), rel=1e-9)
    assert sigma("nfet_01v8", 6, 2, l=0.5, root=tmp_path) == pytest.approx(0.02)


@pytest.mark.parametrize("axis, request_", [
    ("gm_id", dict(gm_id=5.99)), ("gm_id", dict(gm_id=20.01)),
    ("area", dict(area_um2=1.99)), ("area", dict(area_um2=128.1)),
    ("area", dict(l=4.0, area_um2=15.0)), ("l", dict(l=2.0)),
    ("device", dict(device="pfet_01v8")),
])
def test_off_grid_fails_naming_the_axis(tmp_path, axis, request_):
    write_csv(tmp_path / "mismatch.csv", pelgrom_rows({6: 0.01, 12: 0.02, 20: 0.03},
                                                      (2, 16, 128)))
    request = dict(device="nfet_01v8", gm_id=12, area_um2=16, root=tmp_path)
    for edge in (dict(gm_id=6), dict(gm_id=20), dict(area_um2=2), dict(area_um2=128)):
        assert sigma(**(request | edge)) > 0
    with pytest.raises(OffGrid, match=f"^{axis} ") as error:
        sigma(**(request | request_))
    assert error.value.axis == axis


def test_one_area_at_two_lengths_needs_the_length(tmp_path):
    rows = [("nfet_01v8", 16, 1, 12, 100, 1, 0.02), ("nfet_01v8", 4, 4, 12, 100, 1, 0.03)]
    write_csv(tmp_path / "mismatch.csv", rows)
    with pytest.raises(MismatchError, match="give l"):
        sigma("nfet_01v8", 12, 16, root=tmp_path)
    assert sigma("nfet_01v8", 12, 16, l=4, root=tmp_path) == pytest.approx(0.03)


# fit
def test_pelgrom_fit_returns_the_coefficient_and_its_error(tmp_path):
    rows = pelgrom_rows({12: 0.02, 6: 0.01}, (128, 2, 16))
    rows[0] = rows[0][:6] + (rows[0][6] * 1.1,)
    write_csv(tmp_path / "mismatch.csv", rows)
    fits = pelgrom("nfet_01v8", root=tmp_path)
    assert [fit.gm_id for fit in fits] == [6, 12]
    assert fits[0].a_um == pytest.approx(0.01) and fits[0].error < 1e-9
    assert fits[1].a_um == pytest.approx(0.02 * 1.1 ** (1 / 3))
    assert fits[1].error == pytest.approx(1 - 1.1 ** (-2 / 3))

    write_csv(tmp_path / "mismatch.csv", pelgrom_rows({12: 0.02}, (16,)))
    with pytest.raises(MismatchError, match="one area"):
        pelgrom("nfet_01v8", root=tmp_path)


# runs that cannot start
@pytest.mark.slow
def test_unknown_kit_fails(tables, tmp_path):
    with pytest.raises(KitError, match="nokit"):
        run_mismatch(tmp_path, tmp_path / "run", tables, kit="nokit")
    assert not (tmp_path / "run").exists()


@pytest.mark.slow
@pytest.mark.parametrize("samples", [0, 1])
def test_fewer_than_two_samples_fail(tables, tmp_path, samples):
    with pytest.raises(ValueError, match=f"samples {samples}"):
        run_mismatch(tmp_path, tmp_path / "run", tables, samples=samples)
    assert not (tmp_path / "run").exists()
    assert not (tmp_path / "mismatch.csv").exists()


@pytest.mark.slow
def test_width_off_the_finger_fails(tables, tmp_path):
    with pytest.raises(ValueError, match="w 6 um"):
        run_mismatch(tmp_path, tmp_path / "run", tables, sizes=((6.0, 0.5),))
    assert mismatch.fingers(32.0) == 8
