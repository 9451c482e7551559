import math
import re

import numpy as np
import pytest

from hasmo.devices.lookup import OffGrid, TableError, Tables
from hasmo.devices.spice import DONE, model_library, run_deck
from hasmo.devices.sweep import (DEVICES, QUANTITIES, Grid, Plan, instance_line, run_sweeps,
                                 table_path)

LENGTHS = (0.75, 1.5)
POINT = dict(corner="tt", temp=27, gm_id=12, l=0.75, vds=0.6, vsb=0.0)

# gm/ID of the synthetic tables against VGS = 0, 0.1 .. 1.0 V, with a hump at
# 0.4 to 0.5 V and a rise over the last step
HUMP = np.array([30, 24, 18, 14, 15, 17, 12, 8, 5, 3, 4], dtype=float)


@pytest.fixture(scope="module")
def root(built_once):
    plan = Plan(devices=("nfet_01v8",), lengths=LENGTHS, corners=("tt",), grid=Grid(temps=(27,)))
    return built_once("lookup_tables", lambda folder: run_sweeps(plan, folder, workers=2))


def stored_curves(root, l, vds, vsb):
    """Curves against VGS read straight from a table at grid points."""
    with np.load(table_path(root, "nfet_01v8", l, "tt")) as table:
        b = int(np.flatnonzero(np.isclose(table["vsb"], vsb))[0])
        d = int(np.flatnonzero(np.isclose(table["vds"], vds))[0])
        t = int(np.flatnonzero(table["temp_c"] == 27)[0])
        curves = {q: table[q][t, b, d].astype(float) for q in QUANTITIES}
        curves["vgs"] = table["vgs"]
    curves["gm/id"] = curves["gm"] / curves["id"]
    return curves


def write_table(root, l, scale=1.0, **constants):
    vgs = np.round(np.arange(11) * 0.1, 6)
    vds = np.array([0.0, 0.5, 1.0])
    vsb = np.array([0.0, 0.5])
    at_vsb, at_vds, at_vgs = np.meshgrid(vsb, vds, vgs, indexing="ij")
    data = {q: np.ones((1,) + at_vgs.shape) for q in QUANTITIES}
    # a solver residue at VDS = 0, as the real tables have
    data["id"][0] = 1e-6 * (1 + at_vgs) * (at_vds + 1e-30)
    data["gm"][0] = scale * HUMP * data["id"][0]
    data["cgg"][0] = 1e-15 * (1 + at_vgs)
    data["cgs"][0] = 1e-15 * (1 + at_vds + 2 * at_vsb + at_vds * at_vsb)
    for name, value in constants.items():
        data[name][:] = value
    path = table_path(root, "nfet_01v8", l, "tt")
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, device="nfet_01v8", corner="tt", l_um=l, w_um=2.0, temp_c=[27.0],
             vsb=vsb, vds=vds, vgs=vgs, **data)
    return path


def synthetic_lookup(tables, quantity, **changes):
    request = dict(POINT, l=1.0, vds=0.5) | changes
    return tables.lookup("nfet_01v8", quantity, **request)


# edges of the grid
@pytest.mark.slow
@pytest.mark.parametrize("axis, inside, outside", [
    ("l", 0.75, 0.749), ("l", 1.5, 1.501),
    ("vds", 2.0, 2.001), ("vds", 0.001, -0.001), ("vds", 0.001, 0.0),
    ("vsb", 0.0, -0.001), ("vsb", 1.0, 1.001),
    ("temp", 27, 26.9), ("temp", 27, 27.1),
])
def test_past_an_edge_fails_naming_the_axis(root, axis, inside, outside):
    tables = Tables(root, LENGTHS)
    assert tables.lookup("nfet_01v8", "vgs", **(POINT | {axis: inside})) > 0
    with pytest.raises(OffGrid, match=rf"^{axis} ") as error:
        tables.lookup("nfet_01v8", "vgs", **(POINT | {axis: outside}))
    assert error.value.axis == axis


@pytest.mark.slow
def test_gm_id_edges_of_the_stored_curve(root):
    tables = Tables(root, LENGTHS)
    curves = stored_curves(root, 0.75, 0.6, 0.2)
    ratio = curves["gm/id"]
    for edge, past, reason in ((ratio.max(), ratio.max() * (1 + 1e-6), "largest"),
                               (ratio.min(), ratio.min() * (1 - 1e-6), "smallest")):
        highest = curves["vgs"][np.flatnonzero(ratio == edge).max()]
        request = POINT | dict(vsb=0.2, gm_id=edge)
        assert tables.lookup("nfet_01v8", "vgs", **request) == pytest.approx(highest)
        with pytest.raises(OffGrid, match=f"^gm_id .* {reason} "):
            tables.lookup("nfet_01v8", "vgs", **(request | dict(gm_id=past)))


@pytest.mark.slow
def test_corner_and_device_without_tables_fail(root):
    tables = Tables(root, LENGTHS)
    with pytest.raises(OffGrid, match="^corner ss"):
        tables.lookup("nfet_01v8", "vgs", **(POINT | dict(corner="ss")))
    with pytest.raises(OffGrid, match="^device pfet_01v8"):
        tables.lookup("pfet_01v8", "vgs", **POINT)


# against the stored tables
@pytest.mark.slow
def test_stored_length_matches_the_table_at_a_grid_gate_voltage(root):
    curves = stored_curves(root, 1.5, 0.6, 0.2)
    k = int(np.flatnonzero(np.isclose(curves["vgs"], 0.6))[0])
    gm_id = curves["gm/id"][k]
    assert np.all(curves["gm/id"][k + 1:] < gm_id)
    expected = {
        "vgs": 0.6,
        "id/w": curves["id"][k] / 4.0,
        "cgg": curves["cgg"][k],
        "gm/gds": curves["gm"][k] / curves["gds"][k],
        "ft": curves["gm"][k] / (2 * math.pi * curves["cgg"][k]),
        "Vth": curves["vth"][k],
    }
    tables = Tables(root, LENGTHS)
    for quantity, value in expected.items():
        found = tables.lookup("nfet_01v8", quantity, **(POINT | dict(l=1.5, vsb=0.2, gm_id=gm_id)))
        assert found == pytest.approx(value, rel=1e-9), quantity


@pytest.mark.slow
@pytest.mark.parametrize("gm_id", [5.0, 12.0, 20.0])
def test_gm_id_returns_the_request(root, gm_id):
    tables = Tables(root, LENGTHS)
    request = POINT | dict(l=1.0, vds=0.61, vsb=0.3, gm_id=gm_id)
    assert tables.lookup("nfet_01v8", "GM/ID", **request) == pytest.approx(gm_id, rel=1e-12)


@pytest.mark.slow
@pytest.mark.parametrize("quantity", ["foo", "gm/foo", "gm/id/id", ""])
def test_unknown_quantity_fails(root, quantity):
    with pytest.raises(ValueError, match=f"unknown quantity '{re.escape(quantity)}'"):
        Tables(root, LENGTHS).lookup("nfet_01v8", quantity, **POINT)


# table files
def test_missing_table_fails_naming_it(tmp_path):
    write_table(tmp_path, 1.0)
    path = table_path(tmp_path, "nfet_01v8", 2.0, "tt")
    with pytest.raises(TableError, match=re.escape(f"table missing: {path}")):
        synthetic_lookup(Tables(tmp_path, (1.0, 2.0)), "vgs", l=1.5)


def test_garbled_table_fails_naming_it(tmp_path):
    path = write_table(tmp_path, 1.0)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match=re.escape(str(path))):
        synthetic_lookup(Tables(tmp_path, (1.0,)), "vgs")


# synthetic tables
def geometric(first, second, weight):
    return first ** (1 - weight) * second ** weight


def on_log(low_vgs, first, second, target):
    """VGS where gm/ID crosses target between two grid points 0.1 V apart, on its logarithm."""
    return low_vgs + 0.1 * math.log(first / target) / math.log(first / second)


@pytest.mark.parametrize("gm_id, vgs", [
    (16, on_log(0.5, 17, 12, 16)), (14.5, on_log(0.5, 17, 12, 14.5)),
    (3.5, on_log(0.9, 3, 4, 3.5)), (30, 0.0), (3, 0.9)])
def test_highest_gate_voltage_crossing_is_taken(tmp_path, gm_id, vgs):
    write_table(tmp_path, 1.0)
    tables = Tables(tmp_path, (1.0,))
    assert synthetic_lookup(tables, "vgs", gm_id=gm_id) == pytest.approx(vgs, abs=1e-12)
    low = math.floor(vgs * 10 + 1e-9) / 10
    expected = 1e-15 * geometric(1 + low, 1.1 + low, (vgs - low) / 0.1)
    assert synthetic_lookup(tables, "cgg", gm_id=gm_id) == pytest.approx(expected, rel=1e-9, abs=0)


def test_linear_crossing_would_miss_the_log_one(tmp_path):
    write_table(tmp_path, 1.0)
    tables = Tables(tmp_path, (1.0,))
    assert synthetic_lookup(tables, "vgs", gm_id=16) != pytest.approx(0.52, abs=1e-3)


def test_nearest_lengths_in_either_order(tmp_path):
    for l, vth, gmb in ((1.0, 10.0, -1.0), (2.0, 40.0, 3.0), (4.0, 20.0, 5.0)):
        write_table(tmp_path, l, vth=vth, gmb=gmb)
    tables = Tables(tmp_path, (4.0, 1.0, 2.0))
    assert synthetic_lookup(tables, "vth", l=math.sqrt(2)) == pytest.approx(20.0)
    assert synthetic_lookup(tables, "vth", l=2 * math.sqrt(2)) == pytest.approx(math.sqrt(800))
    assert synthetic_lookup(tables, "gmb", l=math.sqrt(2)) == pytest.approx(1.0)
    assert synthetic_lookup(tables, "gmb", l=2 * math.sqrt(2)) == pytest.approx(math.sqrt(15))


def test_gm_id_range_is_that_of_both_lengths(tmp_path):
    for l, scale in ((1.0, 1.0), (2.0, 25 / 30), (4.0, 35 / 30)):
        write_table(tmp_path, l, scale)
    tables = Tables(tmp_path, (1.0, 2.0, 4.0))
    for gm_id, l in ((27, 1.0), (27, 4.0), (24, 1.4), (24, 2.8), (3.2, 1.4), (3.6, 2.8)):
        assert synthetic_lookup(tables, "gm/id", gm_id=gm_id, l=l) == pytest.approx(gm_id)
    for gm_id, l in ((27, 1.4), (27, 2.8), (2.8, 1.4), (3.2, 2.8)):
        with pytest.raises(OffGrid, match="^gm_id "):
            synthetic_lookup(tables, "vgs", gm_id=gm_id, l=l)


def test_logarithmic_in_drain_and_body_voltage(tmp_path):
    write_table(tmp_path, 1.0)
    tables = Tables(tmp_path, (1.0,))

    def cgs(vds, vsb):
        return 1 + vds + 2 * vsb + vds * vsb

    for vds, vsb, low in ((0.3, 0.2, 0.0), (0.1, 0.5, 0.0), (1.0, 0.0, 0.5), (0.7, 0.4, 0.5)):
        across = (vds - low) / 0.5
        rows = [geometric(cgs(low, b), cgs(low + 0.5, b), across) for b in (0.0, 0.5)]
        expected = 1e-15 * geometric(rows[0], rows[1], vsb / 0.5)
        found = synthetic_lookup(tables, "cgs", vds=vds, vsb=vsb)
        assert found == pytest.approx(expected, rel=1e-9, abs=0)
    straight = 1e-15 * cgs(0.3, 0.2)
    assert synthetic_lookup(tables, "cgs", vds=0.3, vsb=0.2) != pytest.approx(straight, rel=1e-3, abs=0)


def test_no_gm_id_without_drain_voltage(tmp_path):
    write_table(tmp_path, 1.0)
    tables = Tables(tmp_path, (1.0,))
    assert synthetic_lookup(tables, "gm/id", vds=0.01) == pytest.approx(12)
    with pytest.raises(OffGrid, match="^vds 0 V carries no drain current"):
        synthetic_lookup(tables, "vgs", vds=0.0)


# second simulation
@pytest.mark.slow
def test_between_lengths_against_a_separate_simulation(root, tmp_path):
    tables = Tables(root, LENGTHS)
    request = POINT | dict(l=1.0, gm_id=12.0, vds=0.6)
    vgs = tables.lookup("nfet_01v8", "vgs", **request)
    id_per_w = tables.lookup("nfet_01v8", "id/w", **request)

    probe = f"@m.xm.m{DEVICES['nfet_01v8'][0]}"
    deck = "\n".join([
        "* nfet_01v8 at L = 1 um, gate voltage from the gm/ID lookup",
        f'.lib "{model_library()}" tt',
        f"vg g 0 {vgs:.6f}",
        "vd d 0 0.6",
        "vb b 0 0",
        instance_line("nfet_01v8", 1.0),
        ".control",
        "option temp=27",
        "op",
        f"print {probe}[gm]",
        f"print {probe}[id]",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])
    log = run_deck(deck, tmp_path / "run", "check")
    printed = dict(re.findall(rf"^{re.escape(probe)}\[(gm|id)\] = (\S+)$",
                              log.read_text(), re.M))
    assert set(printed) == {"gm", "id"}, log.read_text()
    gm, current = float(printed["gm"]), float(printed["id"])

    gm_id_error = gm / current / 12.0 - 1
    id_error = current / 4.0 / id_per_w - 1
    print(f"gm/ID error {gm_id_error:+.2%}, ID/W error {id_error:+.2%}")
    assert abs(gm_id_error) < 0.05
    assert abs(id_error) < 0.10
