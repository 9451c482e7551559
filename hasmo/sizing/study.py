"""python3 -m hasmo study: the routes of the slew study sized over their variants, the best
design of each route written and run in ngspice through signoff sim at the study's points."""

import csv
import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import predict
from .model import ModelError
from .spec import DesignError, Limits, read_toml
from .topology import TopologyError

# the predicted figures in the table's order, with the bench and figure that simulate each
ORDER = ("gbw", "phase_margin", "slew_linear", "slew_rate", "psrr_vdd", "psrr_vss", "cmrr",
         "output_swing", "dc_gain", "power")
FIGURES = tuple(next(figure for figure in predict.FIGURES if figure.name == name)
                for name in ORDER)
# rows judged under mismatch at the typical point, the least of the samples
SAMPLED = (("cmrr", "cmrr_db"), ("psrr_vdd", "psrr_vdd_db"), ("psrr_vss", "psrr_vss_db"))


class StudyError(ValueError):
    pass


@dataclass
class Route:
    name: str
    design: Path
    variants: list


@dataclass
class Study:
    path: Path
    points: list            # (corner, vdd, temp)
    samples: int
    routes: list


@dataclass
class Variant:
    route: str
    index: int
    overrides: dict
    refusals: list = field(default_factory=list)
    predicted: dict = field(default_factory=dict)   # figure: {point key: value}
    lines: dict = field(default_factory=dict)       # row under mismatch: value at tt
    seconds: float = 0.0

    @property
    def name(self):
        return f"{self.route}/v{self.index}"


def read_study(path, limits):
    """The study input: its points, each on the specification's grid, the sample count and
    the routes, each a sizing input with at least one variant of overrides."""
    path = Path(path)
    try:
        data = read_toml(path)
    except DesignError as error:
        raise StudyError(str(error)) from None
    grid = set(predict.grid(limits))
    points = []
    for entry in data.get("points", []):
        try:
            corner, vdd, temp = entry
            point = (str(corner), float(vdd), float(temp))
        except (TypeError, ValueError):
            raise StudyError(f"{path}: the point {entry!r} is not [corner, vdd, temp]") from None
        if point not in grid:
            raise StudyError(f"{path}: {predict.where(point)} is not a point of {limits}")
        if point in points:
            raise StudyError(f"{path}: {predict.where(point)} repeats")
        points.append(point)
    if not points:
        raise StudyError(f"{path} names no points")
    samples = data.get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise StudyError(f"{path}: samples = {samples!r} is not a whole count")
    routes = []
    for entry in data.get("route", []):
        if not isinstance(entry, dict):
            raise StudyError(f"{path}: a [[route]] is not a table")
        name, design = entry.get("name"), entry.get("design")
        if not isinstance(name, str) or not name or "/" in name:
            raise StudyError(f"{path}: a route has no name")
        if any(route.name == name for route in routes):
            raise StudyError(f"{path}: the route {name} repeats")
        if not isinstance(design, str) or not (path.parent / design).is_file():
            raise StudyError(f"{path}: the route {name} names no sizing input that exists")
        variants = entry.get("variant")
        if not isinstance(variants, list) or not variants or not all(
                isinstance(variant, dict) for variant in variants):
            raise StudyError(f"{path}: the route {name} has no variants")
        routes.append(Route(name, path.parent / design, variants))
    if not routes:
        raise StudyError(f"{path} names no routes")
    return Study(path, points, samples, routes)


def point_of(sizer_point):
    return (sizer_point.corner, sizer_point.vdd, sizer_point.temp)


# sizing

def size_variant(route, index, overrides, out, limits, tables, jobs, pending):
    """One variant sized and judged by every check of the sizing; its predicted figures at
    every point and its mismatch lines at the typical point, or its refusals."""
    from .size import run

    variant = Variant(route.name, index, dict(overrides))
    started = time.monotonic()
    try:
        result, _ = run(route.design, out, limits, tables, jobs=jobs, pending=pending,
                        overrides=overrides, keep_refused=True)
    except (DesignError, ModelError, TopologyError) as error:
        variant.refusals = [f"not sized: {error}"]
        variant.seconds = time.monotonic() - started
        return variant
    variant.seconds = time.monotonic() - started
    variant.refusals = [str(refusal) for refusal in result.refusals]
    # a refused variant keeps its figures, so that the study can show how far it fell short
    for name, point, value in result.rows:
        variant.predicted.setdefault(name, {})[predict.point_key(point_of(point))] = value
    variant.lines = {name: value for name, (value, _) in
                     result.checks.get("rejection_lines", {}).items()}
    return variant


def save_variant(variant, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    data = {"route": variant.route, "index": variant.index, "overrides": variant.overrides,
            "refusals": variant.refusals, "predicted": variant.predicted,
            "lines": variant.lines, "seconds": round(variant.seconds, 1)}
    (folder / "variant.json").write_text(json.dumps(data, indent=1) + "\n")


def load_variant(folder, route, index, overrides):
    """A variant sized by an earlier run with the same overrides, or None."""
    path = Path(folder) / "variant.json"
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
        if data["route"] != route or data["index"] != index or data["overrides"] != overrides:
            return None
        return Variant(route, index, overrides, data["refusals"], data["predicted"],
                       data["lines"], data["seconds"])
    except (ValueError, KeyError, TypeError):
        raise StudyError(f"{path} is garbled") from None


def load_simulated(path, variant, study):
    """The figures and configuration of an earlier simulation of the variant at the same
    points and samples, or (None, None) where they differ."""
    try:
        data = json.loads(Path(path).read_text())
        overrides, samples, values, config = (data[key] for key in
                                              ("overrides", "samples", "values", "config"))
        points = [tuple(point) for point in data["points"]]
    except (ValueError, KeyError, TypeError):
        raise StudyError(f"{path} is garbled") from None
    if not isinstance(values, dict) or not isinstance(config, str):
        raise StudyError(f"{path} is garbled")
    same = overrides == variant.overrides and samples == study.samples and points == study.points
    return (values, config) if same else (None, None)


# judging

def binding_rows(limits):
    """(row, bound, sense) of every row of the specification that is not a stretch row and
    that the study reads: the rows at every point and the mismatch rows at tt. The startup
    row is not read; the sizing's start-up walk judges it for every variant."""
    names = {figure.name for figure in FIGURES}
    sampled = {f"{name}_mismatch" for name, _ in SAMPLED}
    rows = []
    for name, spec in limits.specs.items():
        if spec.get("stretch"):
            continue
        if name not in names and name not in sampled:
            continue
        if "min" in spec:
            rows.append((name, float(spec["min"]), 1))
        elif "max" in spec:
            rows.append((name, float(spec["max"]), -1))
    return rows


def margins(values, rows, points):
    """The least margin of each binding row over the points, as (relative margin, value,
    point key); values holds {row: {point key: value}} and the mismatch rows at the typical
    point. A row without a value at a point fails."""
    found = {}
    for name, bound, sense in rows:
        table = values.get(name)
        if table is None:
            raise StudyError(f"no value of {name}")
        keys = list(table) if name.endswith("_mismatch") else [predict.point_key(point)
                                                                for point in points]
        least = None
        for key in keys:
            if key not in table:
                raise StudyError(f"no value of {name} at {key}")
            value = table[key]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"{name} at {key} is {value!r}")
            margin = sense * (value - bound) / abs(bound)
            if least is None or margin < least[0]:
                least = (margin, value, key)
        if least is None:
            raise StudyError(f"no value of {name}")
        found[name] = least
    return found


LEAST_HEADINGS = ("slew (V/us)", "linear (V/us)", "GBW (MHz)", "PM (deg)", "psrr_vdd (dB)",
                  "psrr_vss (dB)", "psrr_vss line (dB)", "power at tt (uW)")


def leasts(variant, points, typical):
    """The least predicted slew reading, linear reading, GBW, PM, psrr_vdd and psrr_vss over
    the points, the psrr_vss mismatch line and the power at tt; None where not predicted."""
    keys = [predict.point_key(point) for point in points]
    found = []
    for name in ("slew_rate", "slew_linear", "gbw", "phase_margin", "psrr_vdd", "psrr_vss"):
        table = variant.predicted.get(name, {})
        values = [table[key] for key in keys if key in table]
        found.append(min(values) if len(values) == len(keys) else None)
    found.append(variant.lines.get("psrr_vss"))
    found.append(variant.predicted.get("power", {}).get(typical))
    return found


def predicted_values(variant, typical):
    values = {name: dict(table) for name, table in variant.predicted.items()}
    for name, value in variant.lines.items():
        values[f"{name}_mismatch"] = {typical: value}
    return values


def ranking(found, slew="slew_rate"):
    """Sort key of a variant's margins: those that meet every row but the slew row first,
    then by the least margin over every row."""
    others = min((margin for name, (margin, _, _) in found.items() if name != slew),
                 default=math.inf)
    least = min(margin for margin, _, _ in found.values())
    return (others >= 0, least)


def best_variant(variants, rows, points, typical):
    """The variant of a route with the best ranking, a variant that every check of the sizing
    passed before a refused one; None where no variant was sized."""
    scored = []
    for variant in variants:
        if not variant.predicted:
            continue
        found = margins(predicted_values(variant, typical), rows, points)
        scored.append((not variant.refusals, ranking(found), -variant.index, variant))
    if not scored:
        return None
    return max(scored, key=lambda item: item[:3])[3]


# ngspice through signoff sim

def write_views(variant_folder, topology):
    """ota.spice and cgm_bias.spice of the variant, the matched cells' schematics, and a
    signoff configuration that runs the project's benches on them."""
    import tomllib

    from ..layout.cells import build, matched_sizes
    from .design import load_design
    from .netlist import schematics

    folder = Path(variant_folder)
    design = load_design(folder / "ota.json", topology)
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    for name, text in schematics(design).items():
        (netlists / name).write_text(text)
    sizes = folder / "cells.toml"
    sizes.write_text("".join(
        f"[{cell}]\n" + "".join(f"{key} = {value!r}\n" for key, value in table.items())
        for cell, table in matched_sizes(design).items()))
    tomllib.loads(sizes.read_text())
    build(sizes, folder / "gds", folder / "cells")
    ports = {"ota": "inp inn out vdd vss", "cgm_bias": "vdd vss vbn vbp vbnt vbnm vbpc"}
    lines = ['include = "signoff/ota.limits.toml"', "", "[library]",
             'cells = ["ota_pair", "ota_mirror_n", "ota_mirror_p", "ota_cc"]',
             f'layout = "{folder.as_posix()}/gds/{{cell}}.gds"',
             f'schematic = "{folder.as_posix()}/cells/{{cell}}.spice"', ""]
    for cell, names in ports.items():
        lines += ["[[cell]]", f'name = "{cell}"', 'layout = ""',
                  f'schematic = "{netlists.as_posix()}/{cell}.spice"', f'ports = "{names}"', ""]
    for bench in predict.BENCHES:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "benches/{bench}.sp"', ""]
    config = folder / "signoff.toml"
    config.write_text("\n".join(lines))
    return config


def sampled_least(text, point, count):
    """The least of each mismatch row over the samples in the values.csv that signoff sim
    writes, one line per row and sample ("tt temp=27.0 vdd=1.8 sample 4"); a count of samples
    other than count, or a line that cannot be read, fails."""
    found = {f"{name}_mismatch": {} for name, _ in SAMPLED}
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None or header[:3] != ["row", "where", "value"]:
        raise StudyError(f"the values of the samples at {predict.where(point)} have no header")
    for number, line in enumerate(reader, 2):
        if not line or line[0] not in found:
            continue
        where, _, sample = line[1].rpartition(" sample ")
        try:
            value = float(line[2])
            index = int(sample)
        except (IndexError, ValueError):
            raise StudyError(f"sample line {number} cannot be read: {','.join(line)}") from None
        if not where or not math.isfinite(value) or index in found[line[0]]:
            raise StudyError(f"sample line {number} cannot be read: {','.join(line)}")
        found[line[0]][index] = value
    for name, values in found.items():
        if sorted(values) != list(range(1, count + 1)):
            raise StudyError(f"signoff sim wrote {len(values)} samples of {name} at "
                             f"{predict.where(point)}, not samples 1 to {count}")
    return {name: min(values.values()) for name, values in found.items()}


def simulate(variant_folder, topology, points, samples, jobs):
    """The benches at each point, the slew bench again with small steps, and the rejection
    bench under mismatch at the typical point; {row: {point key: value}} and the signoff
    configuration that ran them."""
    config = write_views(variant_folder, topology)
    runs = Path(variant_folder) / "sim"
    typical = predict.TYPICAL
    mismatch = predict.sim_command(config, ("rejection",), typical, runs / "mismatch", jobs,
                                   samples=samples)
    try:
        parsed = predict.parse_sim(predict.simulate(config, points, runs, jobs))
        parsed.update(predict.parse_sim(
            predict.simulate(config, points, runs / "small_step", jobs, ("slew",),
                             predict.SMALL_STEP), ("slew",), {"slew": "slew_small"}))
        predict.signoff_sim(mismatch)
    except predict.PredictionError as error:
        raise StudyError(str(error)) from None
    values = {}
    for point in points:
        for figure in FIGURES:
            found = parsed.get((figure.bench, *point))
            if found is None or figure.printed not in found:
                raise StudyError(f"{figure.bench} printed no {figure.printed} at "
                                 f"{predict.where(point)}")
            values.setdefault(figure.name, {})[predict.point_key(point)] = found[figure.printed]
    table = runs / "mismatch" / "spec" / "values.csv"
    if not table.is_file():
        raise StudyError(f"{' '.join(mismatch)} wrote no {table}")
    for name, value in sampled_least(table.read_text(), typical, samples).items():
        values[name] = {predict.point_key(typical): value}
    return values, config.as_posix()


# the table of doc/sizing, section Slew study

def shown(value, unit):
    if value is None:
        return ""
    if unit in ("V",):
        return f"{value:.3f}"
    if unit == "uW":
        return f"{value:.0f}"
    return f"{value:.1f}" if abs(value) >= 10 else f"{value:.2f}"


def where(key):
    """CORNER_VDD_TEMP as the tables print a point."""
    corner, vdd, temp = key.rsplit("_", 2)
    return f"{corner}, {vdd} V, {temp} C"


def route_table(route, variant, simulated, points, typical, rows):
    """A row for each figure, with predicted / simulated at each point, and the rows under
    mismatch at tt; and the least margin of each binding row, from the simulated figures
    where they were run."""
    from ..devices.report import rst_table

    units = {figure.name: figure.unit for figure in FIGURES}
    simulated = simulated or {}
    body = []
    for figure in FIGURES:
        name, unit = figure.name, figure.unit
        cells = []
        for point in points:
            key = predict.point_key(point)
            predicted = variant.predicted.get(name, {}).get(key)
            measured = simulated.get(name, {}).get(key)
            cells.append(f"{shown(predicted, unit)} / {shown(measured, unit) or '-'}")
        body.append([f"{name} ({unit})", *cells])
    for name, _ in SAMPLED:
        row = f"{name}_mismatch"
        measured = simulated.get(row, {}).get(typical)
        cells = [f"{shown(variant.lines.get(name), 'dB')} / {shown(measured, 'dB') or '-'}"
                 if predict.point_key(point) == typical else "" for point in points]
        body.append([f"{row} (dB)", *cells])
    table = rst_table(["figure", *(predict.where(point) for point in points)], body)
    judged = simulated if simulated else predicted_values(variant, typical)
    found = margins(judged, rows, points)
    least = rst_table(["row", "limit", "least", "where", "margin"],
                      [[name, f"{bound:g} {units.get(name.removesuffix('_mismatch'), 'dB')}",
                        shown(found[name][1], units.get(name.removesuffix("_mismatch"), "dB")),
                        where(found[name][2]), f"{found[name][0] * 100:+.1f} %"]
                       for name, bound, _ in rows])
    return table, least, found


def write_doc(study, report, out):
    """slew_study.rst: for each route the variants sized, and for its best variant the figures
    predicted beside simulated and the least margins."""
    from ..devices.report import rst_table

    lines = [f"Generated by ``python3 -m hasmo study {study.path.as_posix()}``.", ""]
    for entry in report["routes"]:
        lines += [entry["name"], "-" * len(entry["name"]), ""]
        body, listed = [], []
        for variant in entry["variants"]:
            settings = ", ".join(f"{key} = {value:g}" if isinstance(value, (int, float))
                                 else f"{key} = {value}"
                                 for key, value in variant["overrides"].items()) or "as written"
            least = variant.get("least")
            refusals = variant["refusals"]
            verdict = ("not sized" if refusals and not variant["leasts"][2] else
                       f"refused ({len(refusals)})" if refusals else "written") + (
                f", {least[0]} {least[1] * 100:+.1f} %" if least else "")
            body.append([f"v{variant['index']}",
                         *[shown(value, "") for value in variant["leasts"]], verdict])
            listed.append(f"- v{variant['index']}: {settings}."
                          + (f" First refusal: {refusals[0]}." if refusals else ""))
        lines += [f"Sizing input ``{entry['design']}``, with these overrides:", "", *listed, "",
                  "Each variant was sized by every check of the sizing. The figures are the "
                  "least predicted over the study's points (power at tt), and the last column "
                  "gives the count of refusals and the least predicted margin over the binding "
                  "rows with its row.", "",
                  rst_table(["variant", *LEAST_HEADINGS, "verdict"], body), ""]
        if entry.get("best") is None:
            lines += ["No variant was written by the sizing.", ""]
            continue
        refused = next(variant["refusals"] for variant in entry["variants"]
                       if variant["index"] == entry["best"])
        if refused:
            lines += [f"Every variant was refused by the sizing. The best, v{entry['best']}, was "
                      f"written for the study with {len(refused)} refusals, the first: "
                      f"{refused[0]}.", ""]
        if entry.get("config"):
            lines += [f"Best variant v{entry['best']}, predicted by the sizing and simulated by "
                      f"``signoff sim {entry['config']} {' '.join(predict.BENCHES)} --corner CORNER "
                      "--schematic --samples 0 --at vdd=VDD --at temp=TEMP`` at each point, the "
                      "slew bench again with ``--at swing=0.01 --at rise=0.01`` for the linear "
                      f"reading, and the rejection bench with ``--samples {study.samples}`` at "
                      "tt for the rows under mismatch (predicted / simulated):"]
        else:
            lines += [f"Best variant v{entry['best']}, predicted by the sizing and not "
                      "simulated (predicted / simulated):"]
        lines += ["", entry["table"], "", "The least margin of each binding row over the "
                  "points, from the simulated figures where they were run:", "",
                  entry["least"], ""]
    path = Path(out) / "doc" / "slew_study.rst"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def run(study_path, out="build/study", limits="signoff/ota.limits.toml", tables="build/devices",
        jobs=1, pending="signoff/pending", names=None, reuse=False, simulate_best=True,
        indices=None):
    from .size import override
    from .topology import named_by

    study = read_study(study_path, limits)
    specification = Limits(limits)
    rows = binding_rows(specification)
    typical = predict.point_key(predict.TYPICAL)
    if predict.TYPICAL not in study.points:
        raise StudyError(f"{study_path}: the study's points lack tt, 1.8 V, 27 C")
    chosen = [route for route in study.routes if not names or route.name in names]
    unknown = set(names or ()) - {route.name for route in study.routes}
    if unknown:
        raise StudyError(f"{study_path} has no route {', '.join(sorted(unknown))}")
    report = {"study": str(study_path), "routes": []}
    for route in chosen:
        variants = []
        for index, overrides in enumerate(route.variants, 1):
            if indices and index not in indices:
                continue
            folder = Path(out) / route.name / f"v{index}"
            variant = load_variant(folder, route.name, index, overrides) if reuse else None
            if variant is None:
                print(f"study: {route.name} v{index}: sizing {overrides}")
                variant = size_variant(route, index, overrides, folder, limits, tables, jobs,
                                       pending)
                save_variant(variant, folder)
            print(f"study: {variant.name}: "
                  + ("; ".join(variant.refusals[:2]) if variant.refusals else "written")
                  + f" ({variant.seconds:.0f} s)")
            variants.append(variant)
        best = best_variant(variants, rows, study.points, typical)
        entry = {"name": route.name, "design": route.design.as_posix(), "variants": []}
        for variant in variants:
            least = None
            if variant.predicted:
                found = margins(predicted_values(variant, typical), rows, study.points)
                name = min(found, key=lambda row: found[row][0])
                least = (name, found[name][0])
            entry["variants"].append({"index": variant.index, "overrides": variant.overrides,
                                      "refusals": variant.refusals, "least": least,
                                      "leasts": leasts(variant, study.points, typical)})
        entry["best"] = best.index if best else None
        if best is not None and not indices:
            folder = Path(out) / route.name / f"v{best.index}"
            simulated, config = None, None
            kept = folder / "simulated.json"
            if simulate_best and reuse and kept.is_file():
                simulated, config = load_simulated(kept, best, study)
            if simulate_best and simulated is None:
                data = read_toml(route.design)
                for key, value in best.overrides.items():
                    override(data, key, value, route.design)
                topology = named_by(route.design, data)
                simulated, config = simulate(folder, topology, study.points, study.samples,
                                             jobs)
                kept.write_text(json.dumps({"overrides": best.overrides, "points": study.points,
                                            "samples": study.samples, "values": simulated,
                                            "config": config}, indent=1) + "\n")
            table, least, found = route_table(route, best, simulated, study.points, typical,
                                              rows)
            entry.update(table=table, least=least, simulated=simulated, config=config,
                         predicted=best.predicted, lines=best.lines,
                         margins={name: list(value) for name, value in found.items()})
            print(f"study: {route.name}: best v{best.index}")
            print(table)
            print(least)
        report["routes"].append(entry)
    # a table over some variants of a route would name a best variant that the others beat
    if indices:
        print("study: some variants only (--variants), so no table is written")
        return report
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "study.json").write_text(json.dumps(report, indent=1) + "\n")
    print(f"study: {write_doc(study, report, out)}")
    return report
