"""python3 -m hasmo mismatch-draw: the rejection bench under mismatch in signoff sim, with the
worst sample, the count under the row and the line of the samples' gains for each row."""

import csv
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

from . import predict
from .spec import DesignError, Limits, read_design

BENCH = "rejection"
# each row, the gain it divides the differential gain by, and its printed figure
ROWS = (("cmrr", "common", "cmrr_db"), ("psrr_vdd", "vdd", "psrr_vdd_db"),
        ("psrr_vss", "vss", "psrr_vss_db"))
GAINS = ("differential", "common", "vdd", "vss")
FIGURES = (tuple(f"{gain}_{part}" for gain in GAINS for part in ("re", "im"))
           + tuple(printed for _, _, printed in ROWS))
PRINTED = re.compile(r"(\w+) = (.*)")
SAMPLE = "_sample_"
TIMEOUT = predict.SIGNOFF_TIMEOUT


class SampleError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    nominal_db: float
    line_db: float
    sigma: float
    nominal_gain: float
    worst_db: float
    worst_sample: str
    under: int
    bound_db: float


def read_log(path):
    """The signed gains and dB figures that one run of the bench printed."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing, so that run did not finish")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = PRINTED.fullmatch(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SampleError(f"{path} line {number} cannot be read: {line.strip()}") from None
        if not math.isfinite(value) or name in found:
            raise SampleError(f"{path} line {number} cannot be read: {line.strip()}")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SampleError(f"{path} has no value of {', '.join(missing)}")
    return found


def gain(figures, name):
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


def read_values(path, count):
    """The dB figure of each mismatch row at every sample, {row: {sample: value}}, from the
    values.csv of signoff sim; every row must hold exactly count samples, the same ones."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing, so signoff sim judged no sample")
    found = {f"{name}_mismatch": {} for name, _, _ in ROWS}
    reader = csv.reader(path.read_text().splitlines())
    header = next(reader, None)
    if header is None or header[:3] != ["row", "where", "value"]:
        raise SampleError(f"{path} has no header row,where,value")
    for number, line in enumerate(reader, 2):
        if not line or line[0] not in found:
            continue
        try:
            _, mark, sample = line[1].rpartition(" sample ")
            value = float(line[2])
        except (IndexError, ValueError):
            raise SampleError(f"{path} line {number} cannot be read: {','.join(line)}") from None
        if not (mark and sample) or not math.isfinite(value) or sample in found[line[0]]:
            raise SampleError(f"{path} line {number} cannot be read: {','.join(line)}")
        found[line[0]][sample] = value
    first = set(found["cmrr_mismatch"])
    for name, values in found.items():
        if len(values) != count:
            raise SampleError(f"{path} holds {len(values)} samples of {name}, not {count}")
        if set(values) != first:
            raise SampleError(f"{path}: {name} and cmrr_mismatch name other samples")
    return found


def runs(folder):
    """The folder of the run without mismatch and each sample's, by sample."""
    bench = Path(folder) / "spec" / BENCH
    if not bench.is_dir():
        raise SampleError(f"{bench} is missing, so signoff sim ran no {BENCH} bench")
    nominal, samples = [], {}
    for path in sorted(bench.iterdir()):
        if not path.is_dir():
            continue
        _, mark, sample = path.name.rpartition(SAMPLE)
        if mark:
            samples[sample] = path
        else:
            nominal.append(path)
    if len(nominal) != 1:
        raise SampleError(f"{bench} holds {len(nominal)} runs without mismatch, not one")
    return nominal[0], samples


def spread(gains):
    """sigma of complex gains about their mean."""
    if len(gains) < 2:
        raise SampleError("a spread needs at least two samples")
    mean = sum(gains) / len(gains)
    return math.sqrt(sum(abs(value - mean) ** 2 for value in gains) / (len(gains) - 1))


def line(differential, nominal, sigma, sigmas):
    """The row's line: the nominal differential gain over the nominal gain with sigmas times
    the spread added to its magnitude (dB)."""
    return 20 * math.log10(abs(differential) / (abs(nominal) + sigmas * sigma))


def worst(values):
    """(least value, its sample) of {sample: value}."""
    if not values:
        raise SampleError("no sample to pick the worst from")
    sample = min(values, key=lambda key: (values[key], key))
    return values[sample], sample


def summarise(folder, count, bounds, sigmas):
    """A Row for each rejection row from the output folder of signoff sim: the worst sample
    and the count under the row from values.csv, the line from the signed gains that every
    run printed."""
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv", count)
    nominal_folder, folders = runs(folder)
    nominal = read_log(nominal_folder / "run.log")
    samples = {}
    for sample in values["cmrr_mismatch"]:
        if sample not in folders:
            raise SampleError(f"no run of sample {sample} in {folder / 'spec' / BENCH}")
        samples[sample] = read_log(folders[sample] / "run.log")
    rows = []
    for name, stimulus, printed in ROWS:
        sigma = spread([gain(figures, stimulus) for figures in samples.values()])
        least, sample = worst(values[f"{name}_mismatch"])
        bound = bounds[name]
        under = sum(value < bound for value in values[f"{name}_mismatch"].values())
        rows.append(Row(name, nominal[printed],
                        line(gain(nominal, "differential"), gain(nominal, stimulus), sigma,
                             sigmas),
                        sigma, abs(gain(nominal, stimulus)), least, sample, under, bound))
    return rows


def table(rows, sigmas):
    lines = [f"{'row':9} {'nominal':>8} {f'line {sigmas:g} sigma':>15} {'sigma':>8} "
             f"{'worst':>8}  {'sample':10} {'under':>5}"]
    for row in rows:
        lines.append(f"{row.name:9} {row.nominal_db:8.2f} {row.line_db:15.2f} {row.sigma:8.3f} "
                     f"{row.worst_db:8.2f}  {row.worst_sample:10} {row.under:5d}")
    return "\n".join(lines)


def write(rows, path, command, count, seed, sigmas):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    corner, vdd, temp = predict.TYPICAL
    data = {"written_by": command, "corner": corner, "vdd": vdd, "temp": temp,
            "samples": count, "seed": seed, "sigmas": sigmas,
            "rows": {row.name: {key: round(value, 4) if isinstance(value, float) else value
                                for key, value in asdict(row).items() if key != "name"}
                     for row in rows}}
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def read_summary(path):
    """The rows of a summary that write made, {row: Row}."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        return {name: Row(name, **fields) for name, fields in data["rows"].items()}
    except (ValueError, KeyError, TypeError) as error:
        raise SampleError(f"{path} is garbled: {error!r}") from None


def sigmas_of(design_path):
    targets = read_design(design_path)["targets"]
    value = targets.get("mismatch_sigmas")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise DesignError(f"{design_path}: mismatch_sigmas = {value!r} is not a positive number")
    return float(value)


def run(config="signoff/ota.toml", samples=100, seed=20261226, out="build/mismatch",
        limits="signoff/ota.limits.toml", design="designs/ota.toml", jobs=1, timeout=TIMEOUT,
        command=None):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise SampleError(f"samples {samples!r}: a spread needs at least two")
    sigmas = sigmas_of(design)
    bounds = {name: Limits(limits).bound(f"{name}_mismatch") for name, _, _ in ROWS}
    folder = Path(out) / "sim"
    sim = predict.sim_command(config, (BENCH,), predict.TYPICAL, folder, jobs, samples=samples,
                              seed=seed)
    predict.signoff_sim(sim, timeout)
    rows = summarise(folder, samples, bounds, sigmas)
    command = command or f"python3 -m hasmo mismatch-draw --samples {samples} --seed {seed}"
    path = write(rows, Path(out) / "samples.json", command, samples, seed, sigmas)
    print(table(rows, sigmas))
    print(f"mismatch-draw: {samples} samples, seed {seed}, {' '.join(sim)}; {path}")
    return rows
