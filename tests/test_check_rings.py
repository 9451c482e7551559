import tomllib
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from cases.ring_cases import Device, Ring, write_case, write_shared_case
from hasmo.checks.rings import main
from hasmo.layout.cells import build
from hasmo.layout.tech import tech

DESIGN = Path(__file__).resolve().parent / "cases" / "first_cut_sizes.toml"
MATCHED = [name for name in tomllib.loads(DESIGN.read_text()) if name != "ota_cc"]

GOOD = Ring()
BAD = Ring(pitch=1.5)


def run(capsys, path, *extra):
    code = main([str(path), *extra])
    return code, capsys.readouterr().out


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    build(DESIGN, folder, folder / "spice", names=MATCHED)
    return folder


# design cells
@pytest.mark.parametrize("name", MATCHED)
def test_matched_cell_passes(built, capsys, name):
    code, out = run(capsys, built / f"{name}.gds", name)
    assert code == 0, out
    assert out.splitlines()[-1] == f"check-rings {name}: PASS"


# simple faults
@pytest.mark.parametrize("kind, ring", [("n", GOOD), ("p", Ring(tap="n", label="vdd"))])
def test_good_ring_passes(tmp_path, capsys, kind, ring):
    code, out = run(capsys, write_case(tmp_path, "good", [Device(kind)], [ring]))
    assert code == 0, out


def test_gap_fails(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "gap", rings=[Ring(gap=True)]))
    assert code == 1
    assert "no closed p+ ring encloses it" in out


def test_dropped_ring_fails(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "dropped", rings=[]))
    assert code == 1
    assert "no closed p+ ring encloses it" in out


def test_missing_contact_row_fails(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "row", rings=[Ring(skip_side="left")]))
    assert code == 1
    assert "contacts" in out and "apart" in out


@pytest.mark.parametrize("label, layer", [("vdd", "m1"), ("vss", "m2"), (None, "m1")])
def test_wrong_label_fails(tmp_path, capsys, label, layer):
    ring = Ring(label=label, label_layer=layer)
    code, out = run(capsys, write_case(tmp_path, "label", rings=[ring]))
    assert code == 1
    assert "does not reach vss" in out


def test_label_on_li_passes(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "li", rings=[Ring(label_layer="li")]))
    assert code == 0, out


def test_p_ring_around_pmos_fails(tmp_path, capsys):
    ring = Ring(tap="p", label="vdd")
    code, out = run(capsys, write_case(tmp_path, "wrong_tap", [Device("p")], [ring]))
    assert code == 1
    assert "PMOS" in out and "no closed n+ ring in n-well encloses it" in out


def test_supply_names_follow_options(tmp_path, capsys):
    path = write_case(tmp_path, "gnd", rings=[Ring(label="gnd")])
    assert run(capsys, path)[0] == 1
    assert run(capsys, path, "--nmos-supply", "gnd")[0] == 0


# unreadable input
def test_missing_gds(tmp_path, capsys):
    code, _ = run(capsys, tmp_path / "absent.gds")
    assert code == 2


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, _ = run(capsys, path)
    assert code == 2


def test_unknown_cell(tmp_path, capsys):
    code, _ = run(capsys, write_case(tmp_path, "known"), "unknown")
    assert code == 2


def test_several_top_cells(tmp_path, capsys):
    path = write_case(tmp_path, "first")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("second")
    layout.write(str(path))
    assert run(capsys, path)[0] == 2
    assert run(capsys, path, "first")[0] == 0


# limits
@pytest.mark.parametrize("pitch, verdict", [(1.01, "FAIL, p+ ring has licon contacts 1.010 um apart"),
                                            (0.99, "PASS")])
def test_contact_pitch_limit(tmp_path, capsys, pitch, verdict):
    code, out = run(capsys, write_case(tmp_path, "pitch", rings=[Ring(pitch=pitch)]))
    assert code == (0 if verdict == "PASS" else 1)
    assert f"um: {verdict}" in out


@pytest.mark.parametrize("width, verdict", [(0.285, "FAIL, p+ ring is 0.285 um wide"), (0.295, "PASS")])
def test_ring_width_limit(tmp_path, capsys, width, verdict):
    code, out = run(capsys, write_case(tmp_path, "width", rings=[Ring(width=width)]))
    assert code == (0 if verdict == "PASS" else 1)
    assert f"um: {verdict}" in out


# nested rings: the innermost is the guard ring, and a good one further out never covers for it
@pytest.mark.parametrize("inner, outer, code", [(BAD, GOOD, 1), (GOOD, BAD, 0), (BAD, BAD, 1)])
def test_nested_rings(tmp_path, capsys, inner, outer, code):
    rings = [replace(inner, clearance=1.0), replace(outer, clearance=3.0)]
    code_seen, out = run(capsys, write_case(tmp_path, "nested", rings=rings))
    assert code_seen == code, out


def test_nested_failure_names_inner_ring(tmp_path, capsys):
    rings = [Ring(pitch=1.5, clearance=1.0), Ring(label="vdd", clearance=3.0)]
    code, out = run(capsys, write_case(tmp_path, "nested", rings=rings))
    assert code == 1
    assert "apart" in out and "does not reach" not in out


# groups
def test_group_without_ring_is_named(tmp_path, capsys):
    devices = [Device("n", 0.0, 0.0), Device("n", 8.0, 0.0)]
    code, out = run(capsys, write_case(tmp_path, "two", devices, [Ring(around=0)]))
    assert code == 1
    assert "two NMOS at (1.000, 0.500) um: PASS" in out
    assert "two NMOS at (9.000, 0.500) um: FAIL, no closed p+ ring encloses it" in out


def test_no_device_fails(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "empty", devices=[], rings=[GOOD]))
    assert code == 1
    assert "no MOS device found" in out
    assert out.splitlines()[-1] == "check-rings empty: FAIL"


def test_device_in_subcell_is_seen(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "child", child=True))
    assert code == 0, out
    assert "NMOS at (1.000, 0.500) um: PASS" in out


def test_gap_round_a_corner_fails(tmp_path, capsys):
    code, out = run(capsys, write_case(tmp_path, "corner", rings=[Ring(corner_gap=0.6)]))
    assert code == 1
    assert "apart" in out


@pytest.mark.parametrize("side", ["left", "right"])
def test_ring_wider_on_one_side_passes(tmp_path, capsys, side):
    code, out = run(capsys, write_case(tmp_path, "uneven", rings=[Ring(wide_side=side)]))
    assert code == 0, out


@pytest.mark.parametrize("middle, code", [(True, 0), (False, 1)])
def test_ring_shared_by_two_groups(tmp_path, capsys, middle, code):
    code_seen, out = run(capsys, write_shared_case(tmp_path, "shared", middle))
    assert code_seen == code, out
    assert out.count("NMOS at") == 2
    if not middle:
        assert out.count("licon contacts") == 2


# distance from the devices to their ring; the farthest diffusion point is 0.7 um plus the clearance
@pytest.mark.parametrize("clearance, code", [(4.31, 1), (4.29, 0)])
def test_ring_distance_limit(tmp_path, capsys, clearance, code):
    code_seen, out = run(capsys, write_case(tmp_path, "far", rings=[Ring(clearance=clearance)]))
    assert code_seen == code, out
    if code:
        assert "ring lies 5.010 um from part of the group, above 5.0 um" in out


# contacts from li to metal 1 along the ring
@pytest.mark.parametrize("pitch, code", [(1.01, 1), (0.99, 0), (60.0, 1)])
def test_metal_contact_pitch(tmp_path, capsys, pitch, code):
    code_seen, out = run(capsys, write_case(tmp_path, "mcon", rings=[Ring(mcon_pitch=pitch)]))
    assert code_seen == code, out
    if code:
        assert "mcon contacts" in out


# the pair in a p-well over deep n-well, with one of its rings taken away
def strip_ring(path, ring):
    """Removes the tap of one ring of the drawn pair: 'body' inside the deep n-well,
    'seal' on its edge, 'deep' the deep n-well itself, or 'tie' the via that joins the
    body ring to its net."""
    layers = tech().layers
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    deep = db.Region(top.begin_shapes_rec(layout.layer(*layers["dnwell"]))).bbox()
    inner = deep.enlarged(-1030, -1030)
    if ring == "deep":
        top.shapes(layout.layer(*layers["dnwell"])).clear()
    elif ring == "tie":
        taps = db.Region(top.begin_shapes_rec(layout.layer(*layers["tap"])))
        body = taps & db.Region(inner)
        vias = top.shapes(layout.layer(*layers["via"]))
        for shape in list(vias.each()):
            if not (db.Region(shape.bbox()) & body).is_empty():
                vias.erase(shape)
    else:
        shapes = top.shapes(layout.layer(*layers["tap"]))
        for shape in list(shapes.each()):
            box = shape.bbox()
            inside = inner.contains(box.p1) and inner.contains(box.p2)
            on_edge = deep.contains(box.p1) and not inside
            if (ring == "body" and inside) or (ring == "seal" and on_edge):
                shapes.erase(shape)
    out = path.with_name(f"{path.stem}_{ring}.gds")
    layout.write(str(out))
    return out


@pytest.mark.parametrize("ring, reason", [
    ("body", "no p+ ring ties the p-well over its deep n-well"),
    ("seal", "no closed n+ ring in n-well seals its deep n-well"),
    ("deep", "p+ ring does not reach vss (its net carries tail)"),
    ("tie", "p+ body ring reaches no label"),
])
def test_isolated_pair_needs_all_three_rings(built, capsys, ring, reason):
    code, out = run(capsys, strip_ring(built / "ota_pair.gds", ring))
    assert code == 1
    assert reason in out


def test_isolated_pair_names_its_body(built, capsys):
    code, out = run(capsys, built / "ota_pair.gds")
    assert code == 0
    assert "p+ body ring on tail, n+ ring tied to vdd, p+ ring tied to vss" in out
