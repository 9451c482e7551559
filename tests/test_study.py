import math

import pytest

from hasmo.sizing import study
from hasmo.sizing.size import override
from hasmo.sizing.spec import DesignError, Limits

LIMITS = "signoff/ota.limits.toml"
TT = "tt_1.8_27"
COLD = "ff_rchigh_1.62_-40"
POINTS = [("tt", 1.8, 27.0), ("ff_rchigh", 1.62, -40.0)]
ROWS = [("gbw", 10.0, 1), ("slew_rate", 30.0, 1), ("psrr_vss_mismatch", 80.0, 1)]


def write(folder, text, design=True):
    if design:
        (folder / "route.toml").write_text("[targets]\n[bias]\n[devices]\n")
    path = folder / "study.toml"
    path.write_text(text)
    return path


STUDY = """samples = 30
points = [["tt", 1.8, 27], ["ff_rchigh", 1.62, -40]]
[[route]]
name = "one"
design = "route.toml"
[[route.variant]]
[[route.variant]]
"targets.cc_pf" = 0.8
"""


def test_study_input_is_read(tmp_path):
    found = study.read_study(write(tmp_path, STUDY), LIMITS)
    assert found.points == POINTS
    assert found.samples == 30
    assert [route.name for route in found.routes] == ["one"]
    assert found.routes[0].variants == [{}, {"targets.cc_pf": 0.8}]


@pytest.mark.parametrize("broken, message", [
    (STUDY.replace('["ff_rchigh", 1.62, -40]', '["ff_rchigh", 1.7, -40]'), "not a point"),
    (STUDY.replace('["ff_rchigh", 1.62, -40]', '["nokit", 1.62, -40]'), "not a point"),
    (STUDY.replace('["ff_rchigh", 1.62, -40]', '["tt", 1.8, 27]'), "repeats"),
    (STUDY.replace('["ff_rchigh", 1.62, -40]', '["ff_rchigh", 1.62]'), "not [corner"),
    (STUDY.replace("samples = 30", "samples = 0"), "whole count"),
    (STUDY.replace("samples = 30", 'samples = "30"'), "whole count"),
    (STUDY.replace('"route.toml"', '"absent.toml"'), "no sizing input"),
    (STUDY[:STUDY.index("[[route.variant]]")], "no variants"),
    (STUDY.replace("[[route.variant]]\n[[route.variant]]", "variant = [1]"), "no variants"),
    (STUDY.replace('name = "one"', 'name = "a/b"'), "no name"),
    (STUDY + STUDY[STUDY.index("[[route]]"):], "repeats"),
    (STUDY[:STUDY.index("[[route]]")], "no routes"),
    (STUDY.replace('points = [["tt", 1.8, 27], ["ff_rchigh", 1.62, -40]]',
                   'points = [[["tt", 1.8, 27], ["ff_rchigh", 1.62, -40]]]'), "not [corner"),
    ("samples = 30\npoints = [\n", "not valid TOML"),
])
def test_garbled_study_input_fails(tmp_path, broken, message):
    with pytest.raises(study.StudyError, match=message.replace("[", r"\[")):
        study.read_study(write(tmp_path, broken), LIMITS)


def test_missing_study_input_fails(tmp_path):
    with pytest.raises(study.StudyError, match="missing"):
        study.read_study(tmp_path / "study.toml", LIMITS)


# overrides of the sizing input

def test_override_sets_a_value_the_input_holds():
    data = {"targets": {"cc_pf": 1.0}, "devices": {"fold": {"ratio": 1.5}}}
    override(data, "targets.cc_pf", 0.5, "x")
    override(data, "devices.fold.ratio", 2, "x")
    assert data == {"targets": {"cc_pf": 0.5}, "devices": {"fold": {"ratio": 2}}}


@pytest.mark.parametrize("key, value, message", [
    ("targets.cc", 0.5, "names no value"),
    ("target.cc_pf", 0.5, "names no table"),
    ("devices.fold", 0.5, "names no value"),
    ("targets.cc_pf", "0.5", "not of the kind"),
    ("targets.cc_pf", True, "not of the kind"),
    ("topology", 3, "not of the kind"),
])
def test_override_of_a_key_the_input_lacks_fails(key, value, message):
    data = {"topology": "a.toml", "targets": {"cc_pf": 1.0}, "devices": {"fold": {"ratio": 1.5}}}
    with pytest.raises(DesignError, match=message):
        override(data, key, value, "x")


# margins and the pick of the best variant

def values(gbw=(20.0, 12.0), slew=(35.0, 31.0), line=82.0):
    return {"gbw": {TT: gbw[0], COLD: gbw[1]}, "slew_rate": {TT: slew[0], COLD: slew[1]},
            "psrr_vss_mismatch": {TT: line}}


def test_margin_is_the_least_over_the_points_in_either_order():
    for pair in ((20.0, 12.0), (12.0, 20.0)):
        found = study.margins(values(gbw=pair), ROWS, POINTS)
        assert found["gbw"][1] == 12.0
        assert found["gbw"][0] == pytest.approx(0.2)
    found = study.margins(values(slew=(29.9, 40.0)), ROWS, POINTS)
    assert found["slew_rate"][0] < 0 and found["slew_rate"][2] == TT


def test_margin_just_past_a_limit():
    assert study.margins(values(line=80.0), ROWS, POINTS)["psrr_vss_mismatch"][0] == 0
    assert study.margins(values(line=79.99), ROWS, POINTS)["psrr_vss_mismatch"][0] < 0


def test_margin_of_an_upper_limit_has_its_sense():
    rows = [("startup", 10.0, -1)]
    assert study.margins({"startup": {TT: 9.0, COLD: 9.5}}, rows, POINTS)["startup"][1] == 9.5
    assert study.margins({"startup": {TT: 10.1, COLD: 1.0}}, rows, POINTS)["startup"][0] < 0


@pytest.mark.parametrize("broken", [
    {"gbw": {TT: 20.0}, "slew_rate": {TT: 35.0, COLD: 31.0}, "psrr_vss_mismatch": {TT: 82.0}},
    {"gbw": {TT: 20.0, COLD: math.nan}, "slew_rate": {TT: 35.0, COLD: 31.0},
     "psrr_vss_mismatch": {TT: 82.0}},
    {"gbw": {TT: 20.0, COLD: "12"}, "slew_rate": {TT: 35.0, COLD: 31.0},
     "psrr_vss_mismatch": {TT: 82.0}},
    {"gbw": {TT: 20.0, COLD: 12.0}, "slew_rate": {TT: 35.0, COLD: 31.0}},
    {"gbw": {TT: 20.0, COLD: 12.0}, "slew_rate": {TT: 35.0, COLD: 31.0},
     "psrr_vss_mismatch": {}},
])
def test_missing_or_garbled_value_fails(broken):
    with pytest.raises(study.StudyError):
        study.margins(broken, ROWS, POINTS)


def variant(index, slew, line=82.0, refusals=()):
    found = values(slew=slew, line=line)
    lines = {"psrr_vss": found.pop("psrr_vss_mismatch")[TT]}
    return study.Variant("route", index, {}, list(refusals), found, lines)


def test_best_variant_keeps_the_other_rows_first():
    # the faster variant misses the mismatch row, so the slower one is taken
    slow, fast = variant(1, (25.0, 20.0)), variant(2, (40.0, 35.0), line=79.0)
    for order in ((slow, fast), (fast, slow)):
        assert study.best_variant(order, ROWS, POINTS, TT) is slow


def test_best_variant_is_the_largest_least_margin_in_either_order():
    first, second = variant(1, (25.0, 20.0)), variant(2, (26.0, 21.0))
    for order in ((first, second), (second, first)):
        assert study.best_variant(order, ROWS, POINTS, TT) is second


def test_refused_variant_is_best_only_where_every_variant_is_refused():
    refused = variant(1, (50.0, 50.0), refusals=["M6 out of saturation"])
    written = variant(2, (20.0, 20.0))
    for order in ((refused, written), (written, refused)):
        assert study.best_variant(order, ROWS, POINTS, TT) is written
    worse = variant(3, (40.0, 40.0), line=79.0, refusals=["psrr_vdd under 81 dB"])
    for order in ((refused, worse), (worse, refused)):
        assert study.best_variant(order, ROWS, POINTS, TT) is refused
    unsized = study.Variant("route", 4, {}, ["not sized: no p2"])
    assert study.best_variant([unsized], ROWS, POINTS, TT) is None


def test_binding_rows_leave_out_the_stretch_rows():
    rows = {name: (bound, sense) for name, bound, sense in study.binding_rows(Limits(LIMITS))}
    assert rows["slew_rate"] == (30.0, 1)
    assert rows["psrr_vss_mismatch"] == (80.0, 1)
    assert "power" not in rows and "dc_gain" not in rows


# the rejection bench under mismatch

def sampled(count, psrr_vss=81.0, worst=None):
    lines = ["row,where,value,unit,netlist", "cmrr,tt temp=27.0 vdd=1.8,128.6,dB,schematic"]
    for sample in range(1, count + 1):
        value = worst if worst is not None and sample == 4 else psrr_vss
        for row, figure in (("cmrr", 95.0), ("psrr_vdd", 90.0), ("psrr_vss", value)):
            lines.append(f"{row}_mismatch,tt temp=27.0 vdd=1.8 sample {sample},{figure},dB,"
                         "schematic")
    return "\n".join(lines)


def test_sampled_least_is_the_least_sample():
    for worst in (79.5, 81.5):
        found = study.sampled_least(sampled(30, worst=worst), ("tt", 1.8, 27.0), 30)
        assert found["psrr_vss_mismatch"] == min(worst, 81.0)
    assert found["cmrr_mismatch"] == 95.0


@pytest.mark.parametrize("text", [
    sampled(29),
    sampled(31),
    sampled(30).replace("sample 30,81.0", "sample 29,81.0"),
    sampled(30).replace(",81.0,", ",nan,", 1),
    sampled(30).replace(",81.0,", ",,", 1),
    sampled(30).replace("sample 4,", "sample four,", 1),
    sampled(30).replace("row,where,value", "row,value,where"),
    "",
])
def test_short_or_garbled_samples_fail(text):
    with pytest.raises(study.StudyError):
        study.sampled_least(text, ("tt", 1.8, 27.0), 30)


# simulations kept from an earlier run

def test_kept_simulation_is_taken_only_for_the_same_variant_and_points(tmp_path):
    import json

    found = study.Study(tmp_path, POINTS, 30, [])
    kept = tmp_path / "simulated.json"
    data = {"overrides": {"targets.cc_pf": 0.8}, "points": [list(p) for p in POINTS],
            "samples": 30, "values": {"gbw": {TT: 20.0}}, "config": "v1/signoff.toml"}
    kept.write_text(json.dumps(data))
    same = study.Variant("route", 1, {"targets.cc_pf": 0.8})
    assert study.load_simulated(kept, same, found) == ({"gbw": {TT: 20.0}}, "v1/signoff.toml")
    other = study.Variant("route", 1, {"targets.cc_pf": 0.5})
    assert study.load_simulated(kept, other, found) == (None, None)
    fewer = study.Study(tmp_path, POINTS[:1], 30, [])
    assert study.load_simulated(kept, same, fewer) == (None, None)
    kept.write_text(json.dumps({**data, "config": ["signoff sim"]}))
    with pytest.raises(study.StudyError, match="garbled"):
        study.load_simulated(kept, same, found)
    kept.write_text(json.dumps({"overrides": {}}))
    with pytest.raises(study.StudyError, match="garbled"):
        study.load_simulated(kept, same, found)
    kept.write_text("{")
    with pytest.raises(study.StudyError, match="garbled"):
        study.load_simulated(kept, same, found)


def test_kept_variant_is_taken_only_for_the_same_overrides(tmp_path):
    variant = study.Variant("route", 2, {"targets.cc_pf": 0.8}, [], {"gbw": {TT: 20.0}},
                            {"psrr_vss": 81.0}, 12.0)
    study.save_variant(variant, tmp_path)
    again = study.load_variant(tmp_path, "route", 2, {"targets.cc_pf": 0.8})
    assert again.predicted == variant.predicted and again.lines == variant.lines
    assert study.load_variant(tmp_path, "route", 2, {}) is None
    assert study.load_variant(tmp_path, "route", 3, {"targets.cc_pf": 0.8}) is None
    assert study.load_variant(tmp_path / "absent", "route", 2, {}) is None
    (tmp_path / "variant.json").write_text("[1]")
    with pytest.raises(study.StudyError, match="garbled"):
        study.load_variant(tmp_path, "route", 2, {})


# the document

def test_route_table_gives_predicted_beside_simulated():
    best = variant(1, (25.0, 20.0))
    simulated = values(slew=(7.5, 4.6), line=79.7)
    table, least, found = study.route_table(None, best, simulated, POINTS, TT, ROWS)
    row = next(line for line in table.splitlines() if line.startswith("slew_rate"))
    assert "25.0 / 7.50" in row and "20.0 / 4.60" in row
    assert found["psrr_vss_mismatch"][1] == 79.7
    assert "-0.4 %" in least
    table, _, found = study.route_table(None, best, None, POINTS, TT, ROWS)
    assert "25.0 / -" in table and found["slew_rate"][1] == 20.0


def test_some_variants_write_no_table_and_run_no_simulation(tmp_path, monkeypatch):
    path = write(tmp_path, STUDY.replace('["ff_rchigh", 1.62, -40]]',
                                         '["ff_rchigh", 1.62, -40], ["ss", 1.62, 125]]'))

    def sized(route, index, overrides, folder, *rest):
        found = variant(index, (25.0 + index, 20.0 + index))
        found.predicted = {name: {**table, "ss_1.62_125": table[COLD]}
                           for name, table in found.predicted.items()}
        return found

    def never(*arguments):
        raise AssertionError("simulated a subset of the variants")

    monkeypatch.setattr(study, "size_variant", sized)
    monkeypatch.setattr(study, "simulate", never)
    monkeypatch.setattr(study, "binding_rows", lambda limits: ROWS)
    monkeypatch.setattr(study.predict, "TYPICAL", ("tt", 1.8, 27.0))
    out = tmp_path / "out"
    report = study.run(path, out, LIMITS, indices=[2])
    assert [entry["index"] for entry in report["routes"][0]["variants"]] == [2]
    assert not (out / "study.json").exists() and not (out / "doc").exists()
    report = study.run(path, out, LIMITS, reuse=True, simulate_best=False)
    assert report["routes"][0]["best"] == 2
    assert (out / "doc" / "slew_study.rst").is_file()
