import math
import os
import re
import time
from pathlib import Path

import numpy as np
import pytest

from hasmo.__main__ import main
from hasmo.devices import extract, report
from hasmo.devices.pool import run_tasks, worker_number
from hasmo.devices.spice import (DONE, SpiceError, library_section, model_library, read_raw,
                                 run_deck)
from hasmo.devices.sweep import (DEVICES, Grid, Job, Plan, instance_line, read_sweep, run_sweeps,
                                 sweep_deck, table_path)
from hasmo.layout.tech import KitError

LENGTHS = (0.75, 3.0)


@pytest.fixture(scope="module")
def tables(built_once):
    plan = Plan(lengths=LENGTHS, corners=("tt",), grid=Grid(temps=(27,)))
    return built_once("characterise_tables", lambda root: run_sweeps(plan, root, workers=2))


def simulate(folder, device, lines, measure):
    """A separate deck on one device, printing the named measurements."""
    deck = "\n".join([f"* second route on {device}",
                      f'.lib "{model_library()}" tt'] + lines + [
        ".control", *measure, f"echo {DONE}", ".endc", ".end", ""])
    log = run_deck(deck, folder, "route")
    values = {}
    for line in log.read_text().splitlines():
        found = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if found:
            values[found.group(1)] = float(found.group(2))
    return values


@pytest.mark.slow
@pytest.mark.parametrize("device", list(DEVICES))
def test_threshold_against_a_measure_on_a_separate_deck(tables, tmp_path, device):
    table = extract.load(tables, device, 0.75, "tt")
    vt = extract.threshold(table, 27)
    sign = 1 if DEVICES[device][1] == "n" else -1
    target = extract.VT_CURRENT[DEVICES[device][1]] * 4.0 / 0.75
    measured = simulate(tmp_path, device, [
        "vg g 0 0", f"vd d 0 {sign * 0.9}", "vb b 0 0", instance_line(device, 0.75),
    ], [f"dc vg 0 {sign * 1.5} {sign * 0.0005}", "let current = abs(i(vd))",
        "let gate = abs(v(g))",
        f"meas dc vt find gate when current={target:.6e} cross=1", "print vt"])
    print(f"{device} VT: table {vt:.5f} V, measure {measured['vt']:.5f} V")
    assert abs(measured["vt"] - vt) < 0.002, (measured["vt"], vt)


@pytest.mark.slow
@pytest.mark.parametrize("device", list(DEVICES))
def test_lambda_against_gds_over_id_of_ngspice(tables, tmp_path, device):
    table = extract.load(tables, device, 0.75, "tt")
    parameters = extract.extract(table, 27)
    vds = sum(extract.LAMBDA_VDS) / 2
    vgs = parameters.vt_v + extract.LAMBDA_OVERDRIVE
    sign = 1 if DEVICES[device][1] == "n" else -1
    probe = f"@m.xm.m{DEVICES[device][0]}"
    measured = simulate(tmp_path, device, [
        f"vg g 0 {sign * vgs}", f"vd d 0 {sign * vds}", "vb b 0 0", instance_line(device, 0.75),
    ], ["op", f"let ratio = {probe}[gds] / abs({probe}[id])", "print ratio"])
    model = parameters.lambda_per_v / (1 + parameters.lambda_per_v * vds)
    print(f"{device} gds/ID: level 1 {model:.5f} 1/V, ngspice {measured['ratio']:.5f} 1/V")
    assert abs(model / measured["ratio"] - 1) < 0.20, (model, measured["ratio"])


def model_card(device, l, w):
    """Parameters of the model bin that holds this length and width."""
    text = (model_library().parent / "continuous" / "models_fet.spice").read_text()
    start = text.index(f".subckt  {DEVICES[device][0]}  d g s b")
    body = text[start:text.index(".ends", start)]
    for found in re.finditer(r"\.model\s+\S+\s+[np]mos(.*?)(?=\.model|\Z)", body, re.S):
        card = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", found.group(1)))
        if (float(card["lmin"]) <= l * 1e-6 < float(card["lmax"])
                and float(card["wmin"]) <= w * 1e-6 < float(card["wmax"])):
            return card
    raise AssertionError(f"no bin for {device} {l} {w}")


@pytest.mark.slow
def test_ucox_against_mobility_and_oxide_of_the_model_card(tables):
    table = extract.load(tables, "nfet_01v8", 3.0, "tt")
    parameters = extract.extract(table, 27)
    card = model_card("nfet_01v8", 3.0, 4.0)
    l, w = 3e-6, 4e-6
    mobility = (float(card["u0"]) + float(card["lu0"]) / l + float(card["wu0"]) / w
                + float(card["pu0"]) / (l * w))
    mobility *= ((27 + 273.15) / (float(card["tnom"]) + 273.15)) ** float(card["ute"])
    oxide = float(card["epsrox"]) * 8.854e-12 / float(card["toxe"])
    computed = mobility * oxide * 1e6
    print(f"uCox: extracted {parameters.ucox_ua_per_v2:.1f} uA/V2, u0 Cox {computed:.1f} uA/V2")
    # bulk charge and field degradation leave the device below u0 Cox
    assert 0.75 < parameters.ucox_ua_per_v2 / computed < 1.0, (parameters.ucox_ua_per_v2, computed)


@pytest.mark.slow
def test_extraction_of_the_small_set(tables):
    rows, fits = extract.extract_all(tables, list(DEVICES), LENGTHS, ["tt"], [27])
    assert len(rows) == len(fits) == 4
    for row in rows:
        assert 0.3 < row.vt_v < 1.2
        assert row.ucox_ua_per_v2 > 0 and row.lambda_per_v > 0
    nfet = [row for row in rows if row.device == "nfet_01v8"]
    assert nfet[0].lambda_per_v > nfet[1].lambda_per_v


def synthetic(current, device="nfet_01v8"):
    vgs = np.round(np.arange(0, 1.8001, 0.1), 6)
    vds = np.array([0.0, 0.9, 1.8])
    shape = (1, 1, len(vds), len(vgs))
    data = {"device": device, "corner": "tt", "l_um": 0.5, "w_um": 4.0,
            "temp_c": np.array([27.0]), "vsb": np.array([0.0]), "vds": vds, "vgs": vgs}
    data["id"] = np.broadcast_to(current(vgs, vds[:, None]), shape).copy()
    return data


def test_current_never_crossed_names_the_point():
    table = synthetic(lambda vgs, vds: 1e-9 + 0 * vgs + 0 * vds)
    with pytest.raises(extract.ExtractionError, match=r"nfet_01v8 at L = 0.5 um, tt, 27 C"):
        extract.threshold(table, 27)


def test_current_above_target_at_zero_gate_names_the_point():
    table = synthetic(lambda vgs, vds: 1e-3 + 0 * vgs + 0 * vds, "pfet_01v8")
    with pytest.raises(extract.ExtractionError, match=r"pfet_01v8 at L = 0.5 um, tt, 27 C"):
        extract.threshold(table, 27)


def test_threshold_just_past_the_last_point():
    target = 300e-9 * 4.0 / 0.5
    # reaches the current at the last gate voltage, then just misses it
    table = synthetic(lambda vgs, vds: target * np.exp((vgs - 1.8) * 10) + 0 * vds)
    assert extract.threshold(table, 27) == pytest.approx(1.8)
    table = synthetic(lambda vgs, vds: 0.999 * target * np.exp((vgs - 1.8) * 10) + 0 * vds)
    with pytest.raises(extract.ExtractionError, match="never crosses"):
        extract.threshold(table, 27)


def test_lambda_gate_just_past_the_sweep():
    table = synthetic(lambda vgs, vds: 1e-4 * vgs ** 2 * (1 + 0.1 * vds))
    assert extract.channel_modulation(table, 27, 1.4) == pytest.approx(0.1, rel=1e-6)
    with pytest.raises(extract.ExtractionError, match="off the sweep"):
        extract.channel_modulation(table, 27, 1.401)


def test_ucox_window_just_past_the_sweep():
    table = synthetic(lambda vgs, vds: 1e-4 * vgs ** 2 + 0 * vds)
    extract.transconductance_parameter(table, 27, 1.6, 0.0)
    with pytest.raises(extract.ExtractionError, match="fewer than two"):
        extract.transconductance_parameter(table, 27, 1.601, 0.0)


def test_fit_reports_the_point_of_the_worst_error():
    parameters = extract.Parameters("nfet_01v8", 0.5, "tt", 27, 0.5, 200.0, 0.05)
    table = synthetic(lambda vgs, vds: extract.level1(parameters, 4.0, vgs, vds) + 1e-12)
    table["id"][0, 0, 2, 8] *= 0.5
    fit = extract.fit_errors(table, parameters)
    assert fit["worst_pct"] == pytest.approx(100, rel=1e-3)
    assert (fit["worst_vgs_v"], fit["worst_vds_v"]) == (0.8, 1.8)


def test_off_sweep_drain_voltage_fails():
    table = synthetic(lambda vgs, vds: 1e-4 * vgs ** 2 + 0 * vds)
    extract.curve(table, "id", 27, 1.8)
    with pytest.raises(extract.ExtractionError, match="vds"):
        extract.curve(table, "id", 27, 1.801)
    with pytest.raises(extract.ExtractionError, match="temp"):
        extract.curve(table, "id", 125, 0.9)


def test_square_law_is_recovered():
    ucox, vt, lam = 200e-6, 0.5, 0.05
    table = synthetic(lambda vgs, vds: 1e-12 + ucox / 2 * 4.0 / 0.5
                      * np.maximum(vgs - vt, 0) ** 2 * (1 + lam * vds))
    assert extract.channel_modulation(table, 27, vt) == pytest.approx(lam, rel=1e-6)
    assert extract.transconductance_parameter(table, 27, vt, lam) == pytest.approx(ucox, rel=1e-3)


@pytest.mark.parametrize("errors, expected", [
    ([5.0, -7.0], -7.0), ([-7.0, 5.0], -7.0), ([7.0, -5.0], 7.0), ([-5.0, 7.0], 7.0)])
def test_worst_error_keeps_its_sign_in_either_order(errors, expected):
    assert extract.worst(errors) == expected


def test_worst_error_of_nothing_fails():
    with pytest.raises(extract.ExtractionError):
        extract.worst([])


def fit_row(corner, temp, rms):
    return {"device": "nfet_01v8", "l_um": "0.75", "corner": corner, "temp_c": temp,
            "rms_pct": rms, "worst_pct": "-1.0", "worst_vgs_v": "0.7", "worst_vds_v": "1.8",
            "points": "10"}


@pytest.mark.parametrize("order", [1, -1])
def test_fit_table_names_the_largest_error_in_either_order(order):
    rows = [fit_row("tt", "27", "5.0"), fit_row("ss", "-40", "9.0"), fit_row("ff", "125", "7.0")]
    table = report.fit_table(rows[::order])
    assert "ss, -40 C" in table and "9.0" in table


def test_fit_table_without_the_typical_point_fails():
    with pytest.raises(extract.ExtractionError, match="tt and 27 C"):
        report.fit_table([fit_row("ss", "-40", "9.0")])


def passive_row(corner, temp, spread):
    return {"device": "res_high_po", "term": "sheet", "unit": "ohm/sq", "corner": corner,
            "temp_c": temp, "value": str(325 * float(spread)), "spread": spread}


@pytest.mark.parametrize("order", [1, -1])
def test_passive_spread_range_in_either_order(order):
    rows = [passive_row("high", "-40", "1.10"), passive_row("high", "27", "1.14"),
            passive_row("high", "125", "1.20")]
    assert "1.100 to 1.200" in report.passive_table(rows[::order])


def test_passive_table_missing_a_temperature_fails():
    with pytest.raises(extract.ExtractionError, match="temperature"):
        report.passive_table([passive_row("high", "-40", "1.1")])


def raw_text(points=2, values=None):
    lines = ["Title: t", "Date: d", "Plotname: DC transfer characteristic", "Flags: real",
             "No. Variables: 2", f"No. Points: {points}", "Variables:",
             "\t0\tv(v-sweep)\tvoltage", "\t1\tv(d)\tvoltage", "Values:"]
    values = values or [(0.0, 1.0), (0.5, 2.0)]
    for k, (a, b) in enumerate(values):
        lines += [f" {k}\t{a}", f"\t{b}"]
    return "\n".join(lines) + "\n"


def test_raw_file_read(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(raw_text())
    vectors = read_raw(path)
    assert list(vectors["v(d)"]) == [1.0, 2.0]


@pytest.mark.parametrize("edit, reason", [
    (lambda text: text[:-8], "values where"),
    (lambda text: text.replace("\t2.0", "\t2.0x"), "not a number"),
    (lambda text: text.replace("Values:\n", ""), "no Values"),
    (lambda text: text.replace(" 1\t0.5", " 3\t0.5"), "indices"),
    (lambda text: text.replace("No. Variables: 2", "No. Variables: 3"), "expected 3"),
    (lambda text: text.replace("No. Points: 2", "No. Points: x"), "point count"),
    (lambda text: text.replace("\t2.0", "\tnan"), "not finite"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "real variables"),
])
def test_garbled_raw_file_fails(tmp_path, edit, reason):
    path = tmp_path / "a.raw"
    path.write_text(edit(raw_text()))
    with pytest.raises(SpiceError, match=reason):
        read_raw(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="missing"):
        read_raw(tmp_path / "none.raw")


def binary_raw(values=((0.0, 1.0), (0.5, 2.0)), flags="real"):
    head = ["Title: t", "Date: d", "Plotname: DC transfer characteristic", f"Flags: {flags}",
            "No. Variables: 2", f"No. Points: {len(values)}", "Variables:",
            "\t0\tv(v-sweep)\tvoltage", "\t1\tv(d)\tvoltage", "Binary:"]
    return ("\n".join(head) + "\n").encode() + np.array(values, dtype="<f8").tobytes()


def test_binary_raw_file_read(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(binary_raw())
    vectors = read_raw(path)
    assert list(vectors) == ["v(v-sweep)", "v(d)"]
    assert list(vectors["v(v-sweep)"]) == [0.0, 0.5] and list(vectors["v(d)"]) == [1.0, 2.0]


@pytest.mark.parametrize("data, reason", [
    (binary_raw()[:60], "no Values or Binary"),
    (binary_raw().replace(b"No. Points: 2", b"No. Points: x"), "point count"),
    (binary_raw().replace(b"Flags: real\n", b"Flags real\n"), "garbled header"),
    (binary_raw().replace(b"\t1\tv(d)\tvoltage\n", b""), "expected 2 real variables"),
    (binary_raw().replace(b"\t1\tv(d)", b"\t2\tv(d)"), "garbled variable"),
    (binary_raw()[:-8], "bytes of values where"),
    (binary_raw()[:-3], "bytes of values where"),
    (binary_raw() + bytes(8), "bytes of values where"),
    (binary_raw(flags="complex"), "real variables"),
    (binary_raw(values=((0.0, 1.0), (0.5, np.nan))), "not finite"),
    (binary_raw(values=((0.0, 1.0), (0.5, -np.inf))), "not finite"),
])
def test_garbled_binary_raw_file_fails(tmp_path, data, reason):
    path = tmp_path / "a.raw"
    path.write_bytes(data)
    with pytest.raises(SpiceError, match=reason):
        read_raw(path)


@pytest.mark.slow
def test_binary_and_ascii_raw_files_of_one_run_agree(tmp_path):
    probe = "@m.xm.msky130_fd_pr__nfet_01v8"
    deck = "\n".join([
        "* one run written both ways", f'.lib "{model_library()}" tt',
        "vg g 0 0", "vd d 0 0.9", "vb b 0 0", instance_line("nfet_01v8", 0.5),
        ".control", f"save v(g) {probe}[id] {probe}[gm] {probe}[cgg]",
        "dc vg 0 1.8 0.1", "set filetype=binary", "write binary.raw",
        "set filetype=ascii", "write ascii.raw", f"echo {DONE}", ".endc", ".end", ""])
    run_deck(deck, tmp_path, "both")
    binary, ascii = read_raw(tmp_path / "binary.raw"), read_raw(tmp_path / "ascii.raw")
    assert list(binary) == list(ascii) and len(binary) == 5
    for name, values in ascii.items():
        assert binary[name].shape == (19,)
        # the ASCII file holds 16 significant digits of the same doubles
        np.testing.assert_allclose(binary[name], values, rtol=1e-15, atol=0)
        assert np.array_equal(binary[name].astype(np.float32), values.astype(np.float32))


@pytest.mark.slow
def test_sweep_in_the_wrong_order_fails(tables, tmp_path):
    job = Job("nfet_01v8", 0.75, "tt")
    grid = Grid(temps=(27,))
    folder = tmp_path / "run"
    run_deck(sweep_deck(job, grid, model_library()), folder, job.name)
    path = folder / "sweep_0_0.raw"
    read_sweep(path, job, grid, 0.0)
    with pytest.raises(SpiceError, match="v.b. is not the expected sweep"):
        read_sweep(path, job, grid, 0.2)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(SpiceError, match="values where"):
        read_sweep(path, job, grid, 0.0)


def test_pmos_deck_sweeps_negative_with_the_body_above():
    library = model_library()
    deck = sweep_deck(Job("pfet_01v8", 0.3, "ss"), Grid(temps=(27,)), library)
    assert "dc vg 0 -2 -0.025 vd 0 -2 -0.025" in deck
    assert "alter vb dc=0.2" in deck
    assert f'.include "{library.parent / "continuous" / "parameters_fet_ss.spice"}"' in deck
    nmos = sweep_deck(Job("nfet_01v8", 0.3, "ss"), Grid(temps=(27,)), library)
    assert "alter vb dc=-0.2" in nmos


@pytest.mark.slow
def test_library_section_sweeps_as_the_lib_line(tmp_path):
    library = model_library()
    job = Job("pfet_01v8", 0.15, "sf")
    grid = Grid(vgs_step=0.5, vds_step=0.5, vsb_step=1.0, temps=(27,))
    deck = sweep_deck(job, grid, library)
    section = "\n".join(library_section(library, "sf"))
    assert section in deck and not any(line.startswith(".lib") for line in deck.splitlines())
    run_deck(deck, tmp_path / "section", job.name)
    run_deck(deck.replace(section, f'.lib "{library}" sf'), tmp_path / "lib", job.name)
    for b in range(len(grid.vsb)):
        inline = read_raw(tmp_path / "section" / f"sweep_0_{b}.raw")
        named = read_raw(tmp_path / "lib" / f"sweep_0_{b}.raw")
        assert list(inline) == list(named)
        for name, values in named.items():
            assert np.array_equal(inline[name], values), name


def fake_library(folder, section):
    (folder / "continuous").mkdir(parents=True, exist_ok=True)
    (folder / "continuous" / "fets.spice").write_text("* fets\n")
    library = folder / "sky130.lib.spice"
    library.write_text(".lib tt\n* fets\n.param corner_factor=1\n" + section + "\n.endl tt\n")
    return library


def test_library_section_makes_includes_absolute(tmp_path):
    library = fake_library(tmp_path, ".include continuous/fets.spice")
    assert library_section(library, "tt") == [
        f"* section tt of {library}", ".param corner_factor=1",
        f'.include "{tmp_path / "continuous" / "fets.spice"}"']


@pytest.mark.parametrize("section, name, error, reason", [
    (".include continuous/fets.spice", "ss", SpiceError, "no section 'ss'"),
    (".include continuous/none.spice", "tt", KitError, "model file missing"),
    (".lib other.lib.spice tt", "tt", SpiceError, "names another section"),
])
def test_library_section_with_a_missing_part_fails(tmp_path, section, name, error, reason):
    library = fake_library(tmp_path, section)
    with pytest.raises(error, match=reason):
        library_section(library, name)


@pytest.mark.slow
def test_a_deck_with_an_error_fails(tmp_path):
    deck = "\n".join(["* bad", f'.lib "{model_library()}" tt', "xm d g 0 0 nokit_device w=1 l=1",
                      "vd d 0 1", "vg g 0 1", ".control", "op", f"echo {DONE}", ".endc", ".end"])
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, "bad")


@pytest.mark.slow
def test_a_deck_that_does_not_finish_fails(tmp_path):
    deck = "\n".join(["* short", "r1 a 0 1k", "v1 a 0 1", ".control", "op", ".endc", ".end"])
    with pytest.raises(SpiceError, match="did not finish"):
        run_deck(deck, tmp_path, "short")


@pytest.mark.slow
def test_run_folder_gets_the_signoff_start_up_lines(tmp_path):
    deck = "\n".join(["* ok", "r1 a 0 1k", "v1 a 0 1", ".control", "op", f"echo {DONE}",
                      ".endc", ".end"])
    run_deck(deck, tmp_path, "ok")
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in lines and "set ngbehavior=hsa" in lines


def test_missing_model_library_fails(tmp_path, monkeypatch):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="model library missing"):
        model_library()
    with pytest.raises(KitError, match="model library missing"):
        run_sweeps(Plan(lengths=(0.75,), corners=("tt",)), tmp_path / "out")


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="nokit"):
        model_library("nokit")


def test_command_with_unknown_kit_fails(tmp_path, capsys):
    assert main(["characterise", "--out", str(tmp_path), "--doc", str(tmp_path / "doc"),
                 "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_plan_without_the_tables_of_the_mismatch_decks_fails_at_once(tmp_path, capsys):
    assert main(["characterise", "--out", str(tmp_path), "--doc", str(tmp_path / "doc"),
                 "--devices", "nfet_01v8"]) == 2
    assert "pfet_01v8_l0.5_tt" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def stamp(pause):
    time.sleep(pause)
    return worker_number(), os.getpid(), time.monotonic()


def fail():
    raise SpiceError("deck failed")


def test_every_worker_keeps_its_own_number():
    results = run_tasks([(k, stamp, (0.05,)) for k in range(8)], 2)
    numbers = {pid: number for number, pid, _ in results.values()}
    assert set(numbers.values()) == {0, 1} and len(numbers) == 2


def test_tasks_from_finished_start_ahead_of_the_waiting_ones():
    def finished(key, result):
        return [("added", stamp, (0,))] if key == "first" else []

    tasks = [(name, stamp, (0,)) for name in ("first", "second", "third")]
    results = run_tasks(tasks, 1, finished)
    order = sorted(results, key=lambda key: results[key][2])
    assert order == ["first", "added", "second", "third"]


def test_failing_task_fails_the_run():
    with pytest.raises(SpiceError, match="deck failed"):
        run_tasks([("good", stamp, (0,)), ("bad", fail, ())], 2)


def test_worker_number_outside_a_worker_fails():
    with pytest.raises(RuntimeError, match="worker"):
        worker_number()


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(extract.ExtractionError, match="table missing"):
        extract.load(tmp_path, "nfet_01v8", 0.75, "tt")
    path = table_path(tmp_path, "nfet_01v8", 0.75, "tt")
    path.parent.mkdir(parents=True)
    path.write_bytes(b"PK\x03\x04garbled")
    with pytest.raises(extract.ExtractionError, match="unreadable"):
        extract.load(tmp_path, "nfet_01v8", 0.75, "tt")


@pytest.mark.slow
def test_gate_and_drain_capacitance_against_an_ac_run(tables, tmp_path):
    table = extract.load(tables, "nfet_01v8", 0.75, "tt")
    g = int(np.flatnonzero(np.isclose(table["vgs"], 0.7))[0])
    d = int(np.flatnonzero(np.isclose(table["vds"], 0.9))[0])
    lines = ["vs s 0 0", "vb b 0 0", "xm d g s b sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=1 "
             "ad=1.16 as=1.16 pd=8.58 ps=8.58"]
    gate = simulate(tmp_path / "gate", "nfet_01v8", lines + ["vg g 0 dc 0.7 ac 1", "vd d 0 dc 0.9"],
                    ["ac lin 1 1e6 1e6", "let cap = abs(imag(i(vg))) / (2 * pi * 1e6)",
                     "print cap"])
    drain = simulate(tmp_path / "drain", "nfet_01v8", lines + ["vg g 0 dc 0.7", "vd d 0 dc 0.9 ac 1"],
                     ["ac lin 1 1e6 1e6", "let cap = abs(imag(i(vd))) / (2 * pi * 1e6)",
                      "print cap"])
    print(f"cgg {table['cgg'][0, 0, d, g] * 1e15:.3f} fF, ac {gate['cap'] * 1e15:.3f} fF; "
          f"cdd {table['cdd'][0, 0, d, g] * 1e15:.3f} fF, ac {drain['cap'] * 1e15:.3f} fF")
    assert table["cgg"][0, 0, d, g] == pytest.approx(gate["cap"], rel=0.02)
    assert table["cdd"][0, 0, d, g] == pytest.approx(drain["cap"], rel=0.05)
