"""The slew boost at rest: its outputs' drain currents over the tail current at every point
and in the mismatch samples, and the small-signal figures with and without the boost."""

import math
import re
import shutil
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import predict
from .predict import where
from .spec import DesignError, Limits, read_toml
from .topology import named_by

LIMIT = 0.01
SAMPLES = 30
BENCH = "boost_rest"
DECK = "benches/boost_rest.sp"
SMALL_SIGNAL = ("openloop", "rejection")
TAIL = "M5"
# every design has these; MND and MNO only where a sink mirror turns one side round
BOOST = ("MAT", "MA1", "MA2", "MS1", "MS2", "MD1", "MD2", "MO1", "MO2")
SINK = ("MND", "MNO")
# relative agreement of boost_rest with the printed currents, which carry 6 digits
AGREEMENT = 1e-3


class BoostRestError(ValueError):
    pass


@dataclass(frozen=True)
class Compared:
    name: str
    bench: str
    printed: str
    unit: str
    tolerance: float | None     # None: printed, not judged


COMPARED = (
    Compared("dc_gain", "openloop", "adm_db", "dB", 0.5),
    Compared("phase_margin", "openloop", "pm_deg", "deg", 0.5),
    Compared("cmrr", "rejection", "cmrr_db", "dB", 0.5),
    Compared("psrr_vdd", "rejection", "psrr_vdd_db", "dB", 0.5),
    Compared("psrr_vss", "rejection", "psrr_vss_db", "dB", 0.5),
    Compared("gbw", "openloop", "gbw_mhz", "MHz", None),
)


# run folders of signoff sim, such as ss_rclow_temp_-40.0_vdd_1.62 and
# tt_temp_27.0_vdd_1.8_sample_4
RUN = re.compile(r"(\w+?)_temp_(-?\d+(?:\.\d+)?)_vdd_(\d+(?:\.\d+)?)(?:_sample_(\d+))?")
PRINTED = re.compile(r"(\w+) = (\S+)")


@dataclass(frozen=True)
class Reading:
    point: tuple        # corner, vdd, temp
    sample: int         # 0 for the run without mismatch
    ratio: float
    tail: float         # uA
    currents: tuple     # (output, uA) in the order of the topology

    @property
    def key(self):
        return (*self.point, self.sample)

    def place(self):
        if self.sample:
            return f"sample {self.sample} at {where(self.point)}"
        return where(self.point)


def printed_names(outputs):
    """The tail current, each output's current and the ratio, in the order the deck prints
    them."""
    currents = [TAIL] + [name for name, _ in outputs]
    return [f"i_{name.lower()}_ua" for name in currents] + [BENCH]


def run_point(name):
    match = RUN.fullmatch(name)
    if not match:
        raise BoostRestError(f"run {name} names no corner, temperature and supply")
    corner, temp, vdd, sample = match.groups()
    return (corner, float(vdd), float(temp)), int(sample or 0)


def read_log(name, text, outputs):
    """The reading of one run from the lines "NAME = VALUE" that the deck prints: the tail
    current, each output's current and boost_rest, each exactly once."""
    point, sample = run_point(name)
    names = printed_names(outputs)
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        words = re.split(r"[\s=]", line, maxsplit=1)
        if words[0] not in names:
            continue
        match = PRINTED.fullmatch(line)
        try:
            value = float(match.group(2))
        except (AttributeError, ValueError):
            raise BoostRestError(f"{name}, line {number} cannot be read: {line}") from None
        if not math.isfinite(value) or value < 0:
            raise BoostRestError(f"{name}, line {number} is not a magnitude: {line}")
        if words[0] in values:
            raise BoostRestError(f"{name}, line {number} repeats {words[0]}")
        values[words[0]] = value
    missing = [key for key in names if key not in values]
    if missing:
        raise BoostRestError(f"{name} printed no {', '.join(missing)}")

    tail, *currents, ratio = (values[key] for key in names)
    if tail <= 0:
        raise BoostRestError(f"{name}: the tail current is {tail:g} uA")
    total = sum(currents) / tail
    if abs(ratio - total) > AGREEMENT * max(ratio, total) + 1e-12:
        raise BoostRestError(f"{name}: boost_rest = {ratio:g}, but the printed currents give "
                             f"{total:g}")
    return Reading(point, sample, ratio, tail,
                   tuple((output, current) for (output, _), current in zip(outputs, currents)))


def read_runs(folder, outputs):
    """The readings of every run folder that signoff sim left under folder."""
    logs = sorted(Path(folder).glob(f"spec/{BENCH}/*/run.log"))
    if not logs:
        raise BoostRestError(f"{folder} holds no run of {BENCH}")
    return [read_log(log.parent.name, log.read_text(), outputs) for log in logs]


def judge(readings, points, samples, typical):
    """The largest reading and the failures: a point or sample without a reading, a run that
    was not asked for, and every ratio at or over LIMIT."""
    expected = {(*point, 0) for point in points}
    expected |= {(*typical, sample) for sample in range(1, samples + 1)}
    found = {}
    failures = []
    for reading in readings:
        if reading.key in found:
            failures.append(f"{reading.place()} is read twice")
        found[reading.key] = reading

    for corner, vdd, temp, sample in sorted(expected - set(found)):
        place = where((corner, vdd, temp))
        failures.append(f"no reading in sample {sample} at {place}" if sample
                        else f"no reading at {place}")
    for key in sorted(set(found) - expected):
        failures.append(f"{found[key].place()} was not asked for")
    for key in sorted(found):
        reading = found[key]
        if not reading.ratio < LIMIT:
            failures.append(f"boost_rest = {reading.ratio:.4g} at {reading.place()}, not under "
                            f"{LIMIT:g}")
    largest = max(readings, key=lambda reading: reading.ratio, default=None)
    return largest, failures


def describe(reading, outputs):
    nodes = dict(outputs)
    parts = [f"{name} into {nodes[name]} {current:.4g} uA" for name, current in reading.currents]
    return (f"boost_rest = {reading.ratio:.4g} at {reading.place()} ({', '.join(parts)}, "
            f"{TAIL} {reading.tail:.4g} uA)")


# the boost removed from the schematic

def instance(line):
    words = line.split()
    return words[0].upper() if words and words[0][:1] in "xX" else None


def without_boost(text, outputs):
    """The schematic text without the instances of the boost in the ota subcircuit, every
    other line unchanged, and the names removed. Each device of BOOST and each output must
    appear once."""
    names = set(BOOST) | set(SINK)
    unknown = sorted(name for name, _ in outputs if name not in names)
    if unknown:
        raise BoostRestError(f"the boost output {', '.join(unknown)} is not a boost device")

    kept, removed = [], []
    inside = dropping = False
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "ota"
        elif head == ".ends":
            inside = False
        if dropping and head.startswith("+"):
            continue
        name = instance(line)
        dropping = inside and name is not None and name[1:] in names
        if dropping:
            removed.append(name[1:])
            continue
        kept.append(line)

    repeated = sorted({name for name in removed if removed.count(name) > 1})
    if repeated:
        raise BoostRestError(f"the ota subcircuit holds {', '.join(repeated)} more than once")
    missing = [name for name in BOOST if name not in removed]
    missing += [name for name, _ in outputs if name not in removed and name not in missing]
    if missing:
        raise BoostRestError(f"the ota subcircuit holds no {', '.join(missing)}")
    return "".join(kept), removed


def models(text, outputs):
    """The model of each output's instance in the ota subcircuit, by output."""
    found = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "ota"
        name = instance(line)
        if inside and name and name[1:] in dict(outputs) and len(words) > 5:
            found[name[1:]] = words[5]
    missing = [name for name, _ in outputs if name not in found or "=" in found[name]]
    if missing:
        raise BoostRestError(f"no model of {', '.join(missing)} in the ota subcircuit")
    return [found[name] for name, _ in outputs]


# signoff configurations

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise BoostRestError(f"cannot write {value!r} to a configuration")


def table_lines(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def subcircuits_used(text):
    """Names of the subcircuits that the instances of a netlist call."""
    used = set()
    for line in text.splitlines():
        if instance(line):
            plain = [word for word in line.split()[1:] if "=" not in word]
            if plain:
                used.add(plain[-1])
    return used


def write_config(path, base, schematics, benches, init=()):
    """A signoff configuration beside path's folder: the limits, library and cells of base,
    each cell's schematic as schematics names it, the matched cells that the schematics call,
    and the benches with their decks."""
    data = read_toml(base)
    cells = {cell.get("name"): dict(cell) for cell in data.get("cell", [])}
    decks = {bench.get("name"): bench.get("deck") for bench in data.get("bench", [])}
    decks[BENCH] = DECK
    for name, schematic in schematics.items():
        if name not in cells:
            raise BoostRestError(f"{base} has no cell {name}")
        cells[name]["schematic"] = Path(schematic).as_posix()
    library = dict(data.get("library", {}))
    used = set()
    for schematic in schematics.values():
        used |= subcircuits_used(Path(schematic).read_text())
    library["cells"] = [cell for cell in library.get("cells", []) if cell in used]

    lines = [f"include = {toml_value(data['include'])}", ""] if "include" in data else []
    lines += table_lines("[library]", library)
    for name in schematics:
        lines += table_lines("[[cell]]", cells[name])
    for bench in benches:
        if not decks.get(bench):
            raise BoostRestError(f"{base} has no bench {bench}")
        lines += table_lines("[[bench]]", {"name": bench, "deck": decks[bench]})
    spice = dict(data.get("spice", {}))
    if init:
        spice["init"] = list(spice.get("init", [])) + list(init)
    if spice:
        lines += table_lines("[spice]", spice)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    tomllib.loads(path.read_text())
    return path


def cell_schematics(base):
    """The schematics of ota and cgm_bias in the base configuration."""
    cells = {cell.get("name"): cell.get("schematic") for cell in read_toml(base).get("cell", [])}
    missing = [name for name in ("ota", "cgm_bias") if not cells.get(name)]
    if missing:
        raise BoostRestError(f"{base} gives no schematic of {', '.join(missing)}")
    return {name: Path(cells[name]) for name in ("ota", "cgm_bias")}


# small-signal figures

def compare(boosted, plain, point):
    """Rows (figure, with, without, difference, verdict) and the failures: a figure that
    either run lacks, and a difference past its tolerance."""
    rows, failures = [], []
    for figure in COMPARED:
        values = [table.get((figure.bench, *point), {}).get(figure.printed)
                  for table in (boosted, plain)]
        for value, label in zip(values, ("with", "without")):
            if value is None:
                failures.append(f"{figure.bench} printed no {figure.printed} {label} the boost")
        if None in values:
            continue
        difference = values[1] - values[0]
        if figure.tolerance is None:
            verdict = "shown"
        elif abs(difference) <= figure.tolerance:
            verdict = "pass"
        else:
            verdict = "fail"
            failures.append(f"{figure.name} is {values[0]:.2f} {figure.unit} with the boost and "
                            f"{values[1]:.2f} {figure.unit} without, {difference:+.2f} "
                            f"{figure.unit} past {figure.tolerance:g} {figure.unit}")
        rows.append((figure, values[0], values[1], difference, verdict))
    return rows, failures


def table(rows):
    lines = [("figure", "with", "without", "difference", "tolerance", "verdict")]
    for figure, boosted, plain, difference, verdict in rows:
        tolerance = f"{figure.tolerance:g} {figure.unit}" if figure.tolerance is not None else ""
        lines.append((figure.name, f"{boosted:.5g} {figure.unit}", f"{plain:.5g} {figure.unit}",
                      f"{difference:+.3f} {figure.unit}", tolerance, verdict))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


# the whole check

def sim(config, benches, out, jobs, corners, vdds, temps, samples=0):
    # the folder is removed first, because a signoff sim that never starts would leave an
    # earlier run's logs to be read
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--schematic", "--samples", str(samples),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in vdds),
               "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps),
               "--out", str(out), "-j", str(jobs)]
    return predict.signoff_sim(command)


def run(design="designs/ota.toml", base="signoff/ota.toml", limits="signoff/ota.limits.toml",
        out="build/boost_rest", jobs=1):
    try:
        outputs = list(named_by(design).boost)
        grid = Limits(limits)
    except DesignError as error:
        raise BoostRestError(str(error)) from None
    if not outputs:
        raise BoostRestError(f"the topology of {design} names no boost output")
    out = Path(out)
    schematics = cell_schematics(base)
    for path in schematics.values():
        if not path.is_file():
            raise BoostRestError(f"{path} is missing")
    text = schematics["ota"].read_text()
    stripped, removed = without_boost(text, outputs)
    plain_ota = out / "without" / "ota.spice"
    plain_ota.parent.mkdir(parents=True, exist_ok=True)
    plain_ota.write_text(stripped)

    init = [f"set boost_outputs = ( {' '.join(name.lower() for name, _ in outputs)} )",
            f"set boost_models = ( {' '.join(models(text, outputs))} )"]
    boosted = write_config(out / "with" / "signoff.toml", base, schematics,
                           (BENCH, *SMALL_SIGNAL), init)
    plain = write_config(out / "without" / "signoff.toml", base,
                         {**schematics, "ota": plain_ota}, SMALL_SIGNAL)

    corners = [name for name, *_ in grid.corners]
    try:
        centre = grid.typical()
    except DesignError as error:
        raise BoostRestError(str(error)) from None
    typical = (centre.corner, centre.vdd, centre.temp)
    corner, vdd, temp = typical
    sim(boosted, (BENCH,), out / "points", jobs, corners, grid.vdds, grid.temps)
    sim(boosted, (BENCH,), out / "samples", jobs, [corner], [vdd], [temp], SAMPLES)
    readings = read_runs(out / "points", outputs) + read_runs(out / "samples", outputs)
    points = [(point.corner, point.vdd, point.temp) for point in grid.points()]
    largest, failures = judge(readings, points, SAMPLES, typical)

    figures = [predict.parse_sim(sim(config, SMALL_SIGNAL, out / name, jobs, [corner], [vdd],
                                     [temp]), SMALL_SIGNAL)
               for config, name in ((boosted, "small_signal_with"),
                                    (plain, "small_signal_without"))]
    rows, missed = compare(*figures, typical)
    failures += missed

    labels = ", ".join(f"{name} into {node}" for name, node in outputs)
    print(f"boost outputs {labels}; {len(removed)} boost devices taken out in {plain_ota}")
    print(f"boost at rest at {len(points)} points and {SAMPLES} samples at {where(typical)}, "
          f"{len(readings)} runs read")
    if largest is not None:
        print(f"largest {describe(largest, outputs)}, limit {LIMIT:g}")
        sampled = [reading for reading in readings if reading.sample]
        if sampled:
            most = max(sampled, key=lambda reading: reading.ratio)
            print(f"largest of the samples {describe(most, outputs)}")
    print(f"small signal at {where(typical)}, with and without the boost:")
    print(table(rows))
    for failure in failures:
        print(f"fail: {failure}")
    print("boost-rest: " + ("fail" if failures else "pass"))
    return 1 if failures else 0
