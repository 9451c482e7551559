import os
import re
import shutil
from pathlib import Path

import pytest

from hasmo.devices import passives
from hasmo.devices.passives import (CORNERS, PassiveError, TEMPS, capacitance, read_point,
                                    read_terms, resistance, run_passives, spread_range,
                                    write_terms)
from hasmo.devices.spice import SpiceError
from hasmo.layout.tech import KitError


def kit_parameter(name, file):
    path = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
            / "continuous" / file)
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+.\deE]+)\+corner_factor\*",
                      path.read_text(), re.MULTILINE)
    assert match, f"{name} not found in {path}"
    return float(match.group(1))


@pytest.fixture(scope="module")
def built(built_once):
    return built_once("passives", lambda base: run_passives(base / "root", base / "run"))


# second routes
@pytest.mark.slow
def test_high_po_against_the_sheet_resistance(built):
    sheet = kit_parameter("sw_sky130_fd_pr__res_high_po_rs", "parameters_res_nom.spice")
    simulated = resistance("res_high_po", "nom", 27, 40, root=built / "root")
    print(f"res_high_po 1.41 x 40 um: {simulated:.1f} ohm against {sheet * 40 / 1.41:.1f} ohm")
    assert simulated / (sheet * 40 / 1.41) == pytest.approx(1, abs=0.10)


@pytest.mark.slow
def test_mim_against_the_area_density(built):
    density = kit_parameter("sw_cap_mim_ca", "parameters_cap_nom.spice")
    simulated = capacitance("nom", 27, 40, 40, root=built / "root")
    print(f"MIM 40 x 40 um: {simulated * 1e15:.1f} fF against {density * 1600 * 1e15:.1f} fF")
    assert simulated / (density * 40 * 40) == pytest.approx(1, abs=0.05)


@pytest.mark.slow
def test_corners_order_the_terms(built):
    terms = read_terms(built / "root")
    assert len(terms) == 3 * len(CORNERS) * len(TEMPS) * 2
    for device, term in [("res_high_po", "sheet"), ("res_xhigh_po", "sheet"),
                         ("cap_mim_m3_1", "area")]:
        for temp in TEMPS:
            low, nom, high = (terms[device, corner, temp, term]
                              for corner in ("low", "nom", "high"))
            assert 0 < low < nom < high


# damaged inputs
def damage(path, how):
    text = path.read_text()
    if how == "missing":
        path.unlink()
    elif how == "truncated":
        path.write_text(text[:len(text) // 2])
    elif how == "garbled":
        digit = text.rfind(".") + 1
        path.write_text(text[:digit] + "x" + text[digit + 1:])
    return path


@pytest.mark.slow
@pytest.mark.parametrize("how", ["missing", "truncated", "garbled"])
def test_damaged_raw_fails(built, tmp_path, how):
    path = tmp_path / "passives_nom_1.raw"
    shutil.copy(built / "run" / path.name, path)
    with pytest.raises(SpiceError, match="passives_nom_1.raw"):
        read_point(damage(path, how))


@pytest.mark.slow
@pytest.mark.parametrize("how", ["missing", "truncated", "garbled"])
def test_damaged_csv_fails(built, tmp_path, how):
    shutil.copy(built / "root" / "passives.csv", tmp_path / "passives.csv")
    damage(tmp_path / "passives.csv", how)
    with pytest.raises(PassiveError, match="passives.csv"):
        spread_range("cap_mim_m3_1", 40, 40, root=tmp_path)


@pytest.mark.slow
def test_csv_cut_at_a_line_end_fails(built, tmp_path):
    lines = (built / "root" / "passives.csv").read_text().splitlines(keepends=True)
    (tmp_path / "passives.csv").write_text("".join(lines[:20]))
    with pytest.raises(PassiveError, match="no area of cap_mim_m3_1 at high"):
        spread_range("cap_mim_m3_1", 40, 40, root=tmp_path)


@pytest.mark.slow
def test_edited_value_fails(built, tmp_path):
    text = (built / "root" / "passives.csv").read_text()
    edited = re.sub(r"^(res_high_po,high,125,sheet,)\d", r"\g<1>9", text, flags=re.MULTILINE)
    assert edited != text
    (tmp_path / "passives.csv").write_text(edited)
    with pytest.raises(PassiveError, match="sheet of res_high_po at high, 125 C"):
        resistance("res_high_po", "nom", 27, 10, root=tmp_path)


@pytest.mark.parametrize("kit, empty_root", [("nokit", False), ("sky130A", True)])
def test_missing_model_library_fails(tmp_path, monkeypatch, kit, empty_root):
    if empty_root:
        (tmp_path / "empty").mkdir()
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    with pytest.raises(KitError, match=kit):
        run_passives(tmp_path / "root", tmp_path / "run", kit=kit)
    assert not (tmp_path / "root" / "passives.csv").exists()


# least and greatest spread
@pytest.mark.parametrize("order", [1, -1])
def test_spread_range_in_both_orders(tmp_path, order):
    points = [(corner, float(temp)) for corner in CORNERS for temp in TEMPS]
    values = {}
    for k, (corner, temp) in enumerate(points):
        values["res_high_po", corner, temp, "sheet"] = 300.0 + order * 10 * k
        values["res_high_po", corner, temp, "end"] = 50.0
    write_terms(tmp_path / "passives.csv", values)

    def expected(corner, temp):
        return (values["res_high_po", corner, temp, "sheet"] * 14.1 / 1.41 + 50) / (
            values["res_high_po", "nom", 27.0, "sheet"] * 10 + 50)

    least, greatest = spread_range("res_high_po", 14.1, root=tmp_path)
    first, last = points[0], points[-1]
    if order < 0:
        first, last = last, first
    assert least[1:] == first and greatest[1:] == last
    assert least[0] == pytest.approx(expected(*first))
    assert greatest[0] == pytest.approx(expected(*last))
    assert least[0] < 1 < greatest[0]


# unknown names
@pytest.mark.slow
@pytest.mark.parametrize("device, corner, temp, name", [
    ("res_high_po", "ss", 27, "ss"),
    ("res_high_po", "nom", 85, "85"),
    ("res_poly", "nom", 27, "res_poly"),
    ("cap_mim_m3_1", "typical", 27, "typical"),
    ("cap_mim_m3_1", "low", 0, "0 C"),
])
def test_unknown_request_fails(built, device, corner, temp, name):
    with pytest.raises(PassiveError, match=name):
        passives.spread(device, corner, temp, 20, 20 if device == "cap_mim_m3_1" else None,
                        root=built / "root")
