import klayout.db as db
import pytest

from hasmo.layout.array import Device, check_fingers, interleave
from hasmo.layout.cells import build, capacitor, mirror, pair
from hasmo.layout.draw import LayoutError, cut_positions, to_nm
from hasmo.layout.mos import Row
from hasmo.layout.tech import tech

DESIGN = "tests/cases/first_cut_sizes.toml"
ALT = "tests/cases/alt_sizes.toml"


def devices():
    return {
        "A": Device("MA", "n", "da", "g", "s", "vss", 4, 1000, 500),
        "B": Device("MB", "n", "db", "g", "s", "vss", 4, 1000, 500),
    }


def gates(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    layers = tech().layers
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layers["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.layer(*layers["diff"])))
    return (poly & diff).merged().count()


def test_to_nm_refuses_off_grid():
    assert to_nm(0.15) == 150
    with pytest.raises(LayoutError, match="grid"):
        to_nm(0.1525)


def test_cut_positions_centres_the_array():
    assert cut_positions(0, 1000, 170, 170, 40) == [75, 415, 755]
    assert cut_positions(0, 200, 170, 170, 40) == []


def test_even_units_share_one_island():
    islands = interleave("ABAB", devices(), 2, "s")
    assert len(islands) == 1
    island = islands[0]
    assert island.nets[0] == island.nets[-1] == "s"
    assert island.fingers[0].device is None and island.fingers[-1].device is None
    assert sum(f.device is not None for f in island.fingers) == 8


def test_odd_units_keep_sources_at_the_row_ends():
    islands = interleave("ABAB", devices(), 1, "s")
    assert len(islands) == 4
    assert islands[0].nets[:2] == ["s", "s"]
    assert islands[-1].nets[-2:] == ["s", "s"]


def test_finger_count_is_held_to_the_plan():
    rows = [Row("n", 1000, 500, interleave("AB", devices(), 2, "s"))]
    with pytest.raises(LayoutError, match="2 fingers drawn, 4 planned"):
        check_fingers(rows, devices())


@pytest.mark.parametrize("size, message", [
    ({"w": 6.0, "l": 0.5, "fingers": 6}, "multiple of 4"),
    ({"w": 1.0, "l": 0.5, "fingers": 3}, "grid"),
    ({"w": 0.8, "l": 0.5, "fingers": 4}, "contact"),
    ({"w": 8.0, "l": 0.1, "fingers": 8}, "minimum"),
])
def test_pair_refuses_sizes_it_cannot_draw(size, message):
    with pytest.raises(LayoutError, match=message):
        pair(size)


def test_mirror_refuses_a_unit_that_does_not_divide():
    with pytest.raises(LayoutError, match="units of 2"):
        mirror({"w": 3.0, "l": 1.0, "fingers": 3}, "ota_mirror_n", "n")


def test_capacitor_below_the_minimum_width_fails():
    with pytest.raises(LayoutError, match="capm.1"):
        capacitor({"w": 0.9, "l": 10.0})


@pytest.mark.parametrize("design", [DESIGN, ALT])
def test_gate_count_matches_the_schematic(tmp_path, design):
    cells = build(design, tmp_path, tmp_path, suffix="_t")
    for cell in cells:
        if not cell.devices:
            continue
        rows = 2 if cell.name.startswith("ota_pair") else 1
        planned = sum(device.fingers for device in cell.devices) + 2 * rows
        assert gates(tmp_path / f"{cell.name}.gds", cell.name) == planned


def test_schematic_has_one_line_per_device_and_no_multiplier(tmp_path):
    build(DESIGN, tmp_path, tmp_path)
    text = (tmp_path / "ota_pair.spice").read_text()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert lines == [
        "XM1 d1 inp tail tail sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 "
        "ps=20.64",
        "XM2 d2 inn tail tail sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=8 ad=2.32 as=2.32 pd=20.64 "
        "ps=20.64",
    ]
    for path in tmp_path.glob("*.spice"):
        assert " m=" not in path.read_text().lower()
    assert text.splitlines()[0].startswith("* ota_pair, written by python3 -m hasmo layout")


def test_unknown_cell_and_missing_table_fail(tmp_path):
    with pytest.raises(LayoutError, match="no generator"):
        build(DESIGN, tmp_path, tmp_path, ["ota_nothing"])
    design = tmp_path / "empty.toml"
    design.write_text("[ota_cc]\nw = 10.0\nl = 10.0\n")
    with pytest.raises(LayoutError, match="ota_pair"):
        build(design, tmp_path, tmp_path, ["ota_pair"])


def test_sizes_from_the_sized_design(tmp_path):
    import json
    from pathlib import Path

    from hasmo.layout.cells import load_design

    sized = Path(__file__).resolve().parents[1] / "build" / "design" / "ota.json"
    data = json.loads(sized.read_text())
    devices = {entry["name"]: entry for entry in data["devices"]}
    sizes = load_design(sized)
    pair = devices["M1"]
    assert sizes["ota_pair"] == {"w": pair["w_um"], "l": pair["l_um"],
                                 "fingers": 2 * pair["fingers"]}
    for cell, name in (("ota_mirror_n", "M15"), ("ota_mirror_p", "M9")):
        assert sizes[cell]["fingers"] == devices[name]["fingers"]
        assert sizes[cell]["unit"] == (2 if devices[name]["fingers"] % 2 == 0 else 1)
    assert sizes["ota_cc"] == {"w": data["cc"]["w_um"], "l": data["cc"]["l_um"]}

    path = tmp_path / "ota.json"
    devices["M2"]["w_um"] += 4.0
    path.write_text(json.dumps(data))
    with pytest.raises(LayoutError, match="ota_pair"):
        load_design(path)
    path.write_text(json.dumps(data)[:40])
    with pytest.raises(LayoutError, match="no cell sizes"):
        load_design(path)
