import csv
import math
from dataclasses import dataclass
from pathlib import Path

from .predict import (ALL_POINTS, FIGURES, LISTED, Figure, PredictionError, Row, aligned,
                      listed_misses, read_predicted, settings, where)
from .spec import DesignError, Limits

COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLIST = "schematic"


def compared_rows(path):
    """The swept rows of the limits whose bench figure is predicted, as row name: (figure,
    points). The mismatch rows read the same bench figures over samples and are left out."""
    try:
        limits = Limits(path)
    except DesignError as error:
        raise PredictionError(str(error)) from None
    corners = [name for name, *_ in limits.corners]
    predicted = {(figure.bench, figure.printed): figure for figure in FIGURES}

    rows = {}
    for name, spec in limits.specs.items():
        if "samples" in spec:
            continue
        figure = predicted.get(tuple(str(spec.get("figure", "")).split(".", 1)))
        if figure is None:
            continue
        sweep = spec.get("at")
        try:
            points = [(corner, float(vdd), float(temp)) for corner in corners
                      for vdd in sweep["vdd"] for temp in sweep["temp"]]
        except (TypeError, KeyError, ValueError):
            raise PredictionError(f"{path}: row {name} reads {figure.bench}.{figure.printed} "
                                  "but has no supply and temperature sweep") from None
        for other, (known, _) in rows.items():
            if known == figure:
                raise PredictionError(f"{path}: rows {other} and {name} both read "
                                      f"{figure.bench}.{figure.printed}")
        rows[name] = (figure, points)

    if not rows:
        raise PredictionError(f"{path}: no swept row reads a predicted figure")
    return rows


# values.csv of the sign-off run

def read_values(path, rows):
    """The schematic values of the compared rows, by figure name and point."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path} is missing")

    values = {figure.name: {} for figure, _ in rows.values()}
    with path.open(newline="") as source:
        reader = csv.DictReader(source)
        absent = [column for column in COLUMNS if column not in (reader.fieldnames or [])]
        if absent:
            raise PredictionError(f"{path} lacks the column {', '.join(absent)}")
        for row in reader:
            name = (row["row"] or "").strip()
            if name not in rows:
                continue
            figure, _ = rows[name]
            line = f"{path}:{reader.line_num}"
            try:
                if None in row or any(row[column] is None for column in COLUMNS):
                    raise ValueError
                if row["netlist"].strip() != NETLIST:
                    continue
                corner, _, head = row["where"].strip().partition(" ")
                at = settings(head.split(), needed=("vdd", "temp"))
                point = (corner, at["vdd"], at["temp"])
                value = float(row["value"])
                if not corner or not math.isfinite(value):
                    raise ValueError
            except (KeyError, ValueError):
                raise PredictionError(f"{line}: cannot read the row {row}") from None
            if row["unit"].strip() != figure.unit:
                raise PredictionError(f"{line}: {name} is in {row['unit'].strip()}, its "
                                      f"prediction in {figure.unit}")
            table = values[figure.name]
            if point in table:
                raise PredictionError(f"{line}: {name} at {where(point)} repeats")
            table[point] = value
    return values


# comparison

@dataclass
class Spread:
    figure: Figure
    rows: list
    listed: bool

    @property
    def worst(self):
        return max(self.rows, key=lambda row: abs(row.error))

    @property
    def misses(self):
        return [row for row in self.rows if not row.passed]

    def verdict(self):
        if not self.misses:
            return "pass"
        return "listed miss" if self.listed else "fail"

    def miss(self):
        misses = self.misses
        text = f"{self.worst.miss()}; {len(misses)} of {len(self.rows)} points past"
        zeros = sum(row.simulated == 0 for row in misses)
        if zeros:
            text += f", {zeros} of them reading 0 {self.figure.unit}"
        return text


def listing(items, count=3):
    more = f" and {len(items) - count} more" if len(items) > count else ""
    return "; ".join(items[:count]) + more


def compare(predicted, simulated, rows, listed=frozenset()):
    """The spread of each compared figure over its points, and the failures: a point that one
    file holds and the other lacks, a figure with no point, an error past the tolerance of a
    figure that is not listed, a listed figure within tolerance at every point, and a listed
    figure that is not compared."""
    spreads, failures = [], []
    for figure, points in rows.values():
        ours = predicted.get(figure.name, {})
        theirs = simulated.get(figure.name, {})
        every = list(dict.fromkeys([*points, *ours, *theirs]))

        unread = [where(point) for point in every if point not in theirs]
        unpredicted = [where(point) for point in every if point not in ours]
        if unread:
            failures.append(f"no schematic {figure.name} in the sign-off run's values at "
                            f"{listing(unread)}")
        if unpredicted:
            failures.append(f"no predicted {figure.name} at {listing(unpredicted)}")
        if unread or unpredicted:
            continue
        if not every:
            failures.append(f"no point of {figure.name} to compare")
            continue

        named = figure.name in listed
        spread = Spread(figure, [Row(f"worst of {len(every)}", figure, point, ours[point],
                                     theirs[point], named) for point in every], named)
        spreads.append(spread)
        if spread.misses and not named:
            failures.append(spread.miss())
        if named and not spread.misses:
            failures.append(f"{LISTED}{figure.name}/{ALL_POINTS} is listed in the pending list, "
                            f"but {figure.name} is within its tolerance at all "
                            f"{len(every)} points; its row must go")

    compared = {figure.name for figure, _ in rows.values()}
    for name in sorted(set(listed) - compared):
        failures.append(f"{LISTED}{name}/{ALL_POINTS} is listed in the pending list, but "
                        f"{name} is not compared with the sign-off run; its row must go")
    return spreads, failures


def table(spreads):
    header = ("figure", "unit", "worst at", "vdd", "temp", "predicted", "schematic", "error",
              "tolerance", "past", "verdict")
    lines = [header]
    for spread in spreads:
        worst = spread.worst
        corner, vdd, temp = worst.point
        lines.append((spread.figure.name, spread.figure.unit, corner, f"{vdd:g}", f"{temp:g}",
                      f"{worst.predicted:.5g}", f"{worst.simulated:.5g}", worst.shown_error(),
                      spread.figure.limit(), f"{len(spread.misses)}/{len(spread.rows)}",
                      spread.verdict()))
    return aligned(lines)


def run(predictions, values, limits="signoff/ota.limits.toml", pending="signoff/pending"):
    listed = {figure for figure, point in listed_misses(pending) if point == ALL_POINTS}
    rows = compared_rows(limits)
    predicted = read_predicted(predictions)
    simulated = read_values(values, rows)
    spreads, failures = compare(predicted, simulated, rows, listed)

    print(table(spreads))
    aside = sorted(set(predicted) - {figure.name for figure, _ in rows.values()})
    if aside:
        print(f"not in the sign-off run's rows: {', '.join(aside)}")
    for spread in spreads:
        if spread.verdict() == "listed miss":
            print(f"listed miss: {spread.miss()}")
    for failure in failures:
        print(f"fail: {failure}")
    return 1 if failures else 0
