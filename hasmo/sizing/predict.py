import csv
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .spec import DesignError, Limits, pending_rows

GBW_TOLERANCE = 0.15
PHASE_MARGIN_TOLERANCE = 5.0
DC_GAIN_TOLERANCE = 6.0
POWER_TOLERANCE = 0.10
SLEW_TOLERANCE = 0.20
REJECTION_TOLERANCE = 6.0
SWING_TOLERANCE = 0.05

TYPICAL = ("tt", 1.8, 27.0)
BENCHES = ("openloop", "op", "rejection", "swing", "slew")
# the slew bench run again with 10 mV steps, whose slopes it scales to its 1 V and 0.5 V,
# for the linear reading; its figures are stored under the bench name slew_small
SMALL_STEP = ("swing=0.01", "rise=0.01")
# rows of signoff/pending that list a figure whose prediction misses its tolerance
LISTED = "hasmo:predict:ota:"
# the point of a listed row that the comparison with the sign-off run's values reads
ALL_POINTS = "all_points"
COLUMNS = ("figure", "corner", "vdd", "temp", "value")
SIGNOFF_TIMEOUT = 600


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    bench: str
    printed: str
    unit: str
    tolerance: float
    relative: bool

    def limit(self):
        return f"{self.tolerance * 100:g} %" if self.relative else f"{self.tolerance:g} {self.unit}"


FIGURES = (
    Figure("gbw", "openloop", "gbw_mhz", "MHz", GBW_TOLERANCE, True),
    Figure("phase_margin", "openloop", "pm_deg", "deg", PHASE_MARGIN_TOLERANCE, False),
    Figure("dc_gain", "openloop", "adm_db", "dB", DC_GAIN_TOLERANCE, False),
    Figure("power", "op", "power_uw", "uW", POWER_TOLERANCE, True),
    Figure("slew_rate", "slew", "sr_vus", "V/us", SLEW_TOLERANCE, True),
    Figure("cmrr", "rejection", "cmrr_db", "dB", REJECTION_TOLERANCE, False),
    Figure("psrr_vdd", "rejection", "psrr_vdd_db", "dB", REJECTION_TOLERANCE, False),
    Figure("psrr_vss", "rejection", "psrr_vss_db", "dB", REJECTION_TOLERANCE, False),
    Figure("output_swing", "swing", "vout_pp", "V", SWING_TOLERANCE, False),
    Figure("slew_linear", "slew_small", "sr_scaled_vus", "V/us", SLEW_TOLERANCE, True),
)


@dataclass
class Row:
    label: str
    figure: Figure
    point: tuple
    predicted: float
    simulated: float
    listed: bool = False

    @property
    def error(self):
        # relative errors are taken against the prediction, so the band is symmetric about it
        if not self.figure.relative:
            return self.simulated - self.predicted
        if self.predicted <= 0:
            return math.inf
        return (self.simulated - self.predicted) / self.predicted

    @property
    def passed(self):
        return abs(self.error) <= self.figure.tolerance

    def shown_error(self):
        if self.figure.relative:
            return f"{self.error * 100:+.1f} %"
        digits = 4 if self.figure.unit == "V" else 2
        return f"{self.error:+.{digits}f} {self.figure.unit}"

    def miss(self):
        return (f"{self.figure.name} at {where(self.point)} ({self.label}): schematic "
                f"{self.simulated:g} {self.figure.unit} against {self.predicted:g} predicted, "
                f"error {self.shown_error()} past {self.figure.limit()}")

    def verdict(self):
        if self.passed:
            return "pass"
        return "listed miss" if self.listed else "fail"


def where(point):
    corner, vdd, temp = point
    return f"{corner}, {vdd:g} V, {temp:g} C"


def grid(limits):
    return [(point.corner, point.vdd, point.temp) for point in Limits(limits).points()]


# predictions.csv of python3 -m hasmo size

def read_predictions(path, points):
    values = read_predicted(path)
    lacking = [f"{figure.name} at {where(point)}" for figure in FIGURES for point in points
               if point not in values.get(figure.name, {})]
    if lacking:
        more = f" and {len(lacking) - 3} more" if len(lacking) > 3 else ""
        raise PredictionError(f"{path} lacks {'; '.join(lacking[:3])}{more}")
    return values


def read_predicted(path):
    """Every value of predictions.csv by figure and point, whatever figures and points it
    holds."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} is missing")

    values = {}
    with path.open(newline="") as source:
        reader = csv.DictReader(source)
        absent = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if absent:
            raise PredictionError(f"{path} lacks the column {', '.join(absent)}")
        for row in reader:
            line = f"{path}:{reader.line_num}"
            try:
                if None in row or not row["figure"].strip() or not row["corner"].strip():
                    raise ValueError
                figure, corner = row["figure"].strip(), row["corner"].strip()
                vdd, temp, value = (float(row[column]) for column in ("vdd", "temp", "value"))
                if not all(math.isfinite(number) for number in (vdd, temp, value)):
                    raise ValueError
            except (TypeError, ValueError, AttributeError):
                raise PredictionError(f"{line}: cannot read the row {row}") from None
            table = values.setdefault(figure, {})
            if (corner, vdd, temp) in table:
                raise PredictionError(f"{line}: {figure} at {where((corner, vdd, temp))} repeats")
            table[(corner, vdd, temp)] = value
    return values


def point_key(point):
    corner, vdd, temp = point
    return f"{corner}_{vdd:g}_{temp:g}"


def listed_misses(path):
    """The figures and points that signoff/pending lists as predictions that miss their
    tolerance, one row each, keyed hasmo:predict:ota:FIGURE/CORNER_VDD_TEMP, or
    FIGURE/all_points for a miss somewhere among the sign-off run's points."""
    try:
        rows = pending_rows(path)
    except DesignError as error:
        raise PredictionError(str(error)) from None
    names = {figure.name for figure in FIGURES}
    listed = set()
    for number, key, reason in rows:
        if not key.startswith(LISTED):
            continue
        figure, slash, point = key[len(LISTED):].partition("/")
        if figure not in names:
            raise PredictionError(f"{path}:{number}: {key} names no predicted figure")
        if not slash or not point:
            raise PredictionError(f"{path}:{number}: {key} names no point")
        if not reason:
            raise PredictionError(f"{path}:{number}: {key} gives no reason")
        listed.add((figure, point))
    return listed


def pick_points(predictions):
    gbw = predictions.get("gbw")
    if not gbw:
        raise PredictionError("no gbw predictions to pick the slowest and fastest points from")
    return [("typical", TYPICAL), ("slowest", min(gbw, key=gbw.get)),
            ("fastest", max(gbw, key=gbw.get))]


# signoff sim on the schematics

def simulate(config, points, runs, jobs=1, benches=BENCHES, settings=()):
    """The benches through signoff sim at each point, each in runs/CORNER_VDD_TEMP, with the
    deck parameters of settings (NAME=VALUE); returns what they printed."""
    return "".join(signoff_sim(sim_command(config, benches, point, Path(runs) / point_key(point),
                                           jobs, settings=settings))
                   for point in dict.fromkeys(points))


def sim_command(config, benches, point, out, jobs, samples=0, settings=(), seed=None):
    """signoff sim of the benches on the schematic at one point, with the deck parameters of
    settings (NAME=VALUE) and the given count of mismatch samples, drawn with seed where one
    is given."""
    corner, vdd, temp = point
    return ["signoff", "sim", str(config), *benches, "--corner", corner, "--schematic",
            "--samples", str(samples), "--at", f"vdd={vdd:g}", "--at", f"temp={temp:g}",
            *[word for setting in settings for word in ("--at", setting)],
            *(["--seed", str(seed)] if seed is not None else []),
            "--out", str(out), "-j", str(jobs)]


def signoff_sim(command, timeout=SIGNOFF_TIMEOUT):
    """What one signoff sim command printed. It exits 1 where a row is missed, and a run that
    printed no figure fails where its figures are read, so only other codes stop here."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise PredictionError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PredictionError(f"{' '.join(command)} ran past {timeout} s") from None
    if done.returncode not in (0, 1):
        tail = (done.stdout + done.stderr).strip().splitlines()[-4:]
        raise PredictionError(f"{' '.join(command)} exited with {done.returncode}: "
                              + " / ".join(tail))
    return done.stdout


# bench lines such as "openloop tt temp=27.0 vdd=1.8: adm_db=113.65, gbw_mhz=15.117"
LINE = re.compile(r"(\S+) (\S+) ([^:]+): (.+)")


def settings(pairs, needed=()):
    """name=value pairs; each needed name, and every setting of the head, must be a finite
    number. Other figures may print a range (a..b) where a bench measures once per edge."""
    values = {}
    for pair in pairs:
        name, equals, text = pair.partition("=")
        if not equals or not name:
            raise ValueError(pair)
        try:
            value = float(text)
        except ValueError:
            if name in needed:
                raise
            continue
        if not math.isfinite(value):
            if name in needed:
                raise ValueError(pair)
            continue
        values[name] = value
    return values


def parse_sim(text, benches=BENCHES, rename=None):
    """The figures of each bench at each point; rename stores a bench's figures under another
    name, as the slew bench's run with small steps."""
    rename = rename or {}
    needed = {}
    for figure in FIGURES:
        needed.setdefault(figure.bench, set()).add(figure.printed)
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        words = line.split(maxsplit=1)
        if not words or words[0] not in benches:
            continue
        try:
            bench, corner, head, body = LINE.fullmatch(line).groups()
            bench = rename.get(bench, bench)
            at = settings(head.split(), needed=("vdd", "temp"))
            figures = settings((part.strip() for part in body.split(",")),
                               needed=needed.get(bench, ()))
            key = (bench, corner, at["vdd"], at["temp"])
        except (AttributeError, ValueError, KeyError):
            raise PredictionError(f"bench output line {number} cannot be read: {line}") from None
        if key in results:
            raise PredictionError(f"bench output line {number} repeats {bench} at "
                                  f"{where(key[1:])}: {line}")
        results[key] = figures
    return results


# comparison

def judge(predictions, simulated, points, listed=frozenset()):
    """Rows of each figure at each point, and the failures: a missing value, an error past
    the tolerance at a point that is not listed for that figure, and a listed figure and
    point within tolerance, whose row must then leave the pending list."""
    rows, failures = [], []
    for label, point in points:
        for figure in FIGURES:
            predicted = predictions.get(figure.name, {}).get(point)
            printed = simulated.get((figure.bench, *point), {})
            if predicted is None:
                failures.append(f"no predicted {figure.name} at {where(point)} ({label})")
                continue
            if figure.printed not in printed:
                failures.append(f"{figure.bench} printed no {figure.printed} at {where(point)} "
                                f"({label})")
                continue
            row = Row(label, figure, point, predicted, printed[figure.printed],
                      (figure.name, point_key(point)) in listed)
            rows.append(row)
            if not row.passed and not row.listed:
                failures.append(row.miss())
            if row.passed and row.listed:
                failures.append(f"{LISTED}{figure.name}/{point_key(point)} is listed in the "
                                f"pending list, but {figure.name} is within its tolerance at "
                                f"{where(point)}; its row must go")
    judged = {point_key(point) for _, point in points} | {ALL_POINTS}
    for figure, point in sorted(listed):
        if point not in judged:
            failures.append(f"{LISTED}{figure}/{point} is listed in the pending list, but "
                            f"{point} is not one of the points judged; its row must go")
    return rows, failures


def table(rows):
    header = ("point", "figure", "corner", "vdd", "temp", "unit", "predicted", "schematic",
              "error", "tolerance", "verdict")
    lines = [header]
    for row in rows:
        corner, vdd, temp = row.point
        lines.append((row.label, row.figure.name, corner, f"{vdd:g}", f"{temp:g}", row.figure.unit,
                      f"{row.predicted:.5g}", f"{row.simulated:.5g}", row.shown_error(),
                      row.figure.limit(), row.verdict()))
    return aligned(lines)


def aligned(lines):
    """Rows of cells as columns padded to their widest cell."""
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def write_comparison(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["figure", "corner", "vdd", "temp", "predicted", "simulated", "error",
                         "tolerance", "verdict"])
        for row in rows:
            corner, vdd, temp = row.point
            error = f"{row.error * 100:.3g}%" if row.figure.relative else f"{row.error:.4g}"
            tolerance = (f"{row.figure.tolerance * 100:g}%" if row.figure.relative
                         else f"{row.figure.tolerance:g}")
            writer.writerow([row.figure.name, corner, f"{vdd:g}", f"{temp:g}",
                             f"{row.predicted:.5g}", f"{row.simulated:.5g}", error, tolerance,
                             row.verdict()])
    return path


def run(predictions_path, limits, config, out, runs, jobs=1, pending="signoff/pending"):
    listed = listed_misses(pending)
    predictions = read_predictions(predictions_path, grid(limits))
    points = pick_points(predictions)
    at = [point for _, point in points]
    simulated = parse_sim(simulate(config, at, runs, jobs))
    simulated.update(parse_sim(simulate(config, at, Path(runs) / "small_step", jobs, ("slew",),
                                        SMALL_STEP), ("slew",), {"slew": "slew_small"}))
    rows, failures = judge(predictions, simulated, points, listed)

    print(table(rows))
    print(f"predictions: {write_comparison(rows, out)}")
    for row in rows:
        if row.listed and not row.passed:
            print(f"listed miss: {row.miss()}")
    for failure in failures:
        print(f"fail: {failure}")
    return 1 if failures else 0
