"""The locked specification (signoff/ota.limits.toml) and the sizing input (designs/ota.toml)."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {None: "nom", "high": "high", "low": "low"}


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float

    def __str__(self):
        return f"{self.corner}, {self.vdd:g} V, {self.temp:g} C"


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}") from None


class Limits:
    def __init__(self, path="signoff/ota.limits.toml"):
        self.path = Path(path)
        data = read_toml(path)
        try:
            self.corners = [self.corner(entry) for entry in data["corner"]]
            self.specs = {spec["name"]: spec for spec in data["spec"]}
        except (KeyError, TypeError) as error:
            raise DesignError(f"{path}: corner or spec table lacks {error}") from None
        sweep = self.specs.get("gbw", {}).get("at")
        if not sweep or "vdd" not in sweep or "temp" not in sweep:
            raise DesignError(f"{path}: the gbw row has no supply and temperature sweep")
        self.vdds = [float(v) for v in sweep["vdd"]]
        self.temps = [float(t) for t in sweep["temp"]]

    def corner(self, entry):
        name, process = entry["name"], entry["process"]
        if process not in PROCESSES:
            raise DesignError(f"{self.path}: corner {name} has process {process}")
        res, cap = entry.get("res"), entry.get("cap")
        if res not in PASSIVE_CORNERS or cap not in PASSIVE_CORNERS:
            raise DesignError(f"{self.path}: corner {name} has res {res}, cap {cap}")
        return name, process, PASSIVE_CORNERS[res], PASSIVE_CORNERS[cap]

    def points(self):
        return [Point(name, process, res, cap, vdd, temp)
                for name, process, res, cap in self.corners
                for vdd in self.vdds for temp in self.temps]

    def bound(self, row, key="min"):
        try:
            return float(self.specs[row][key])
        except KeyError:
            raise DesignError(f"{self.path}: row {row} has no {key}") from None

    def typical(self):
        for point in self.points():
            if point.corner == "tt" and point.vdd == 1.8 and point.temp == 27:
                return point
        raise DesignError(f"{self.path}: no tt corner at 1.8 V and 27 C")


def need(table, key, where, kind=float):
    if key not in table:
        raise DesignError(f"{where} lacks {key}")
    value = table[key]
    try:
        return kind(value)
    except (TypeError, ValueError):
        raise DesignError(f"{where}: {key} = {value!r} is not a {kind.__name__}") from None


def read_design(path):
    data = read_toml(path)
    for section in ("targets", "bias", "devices"):
        if not isinstance(data.get(section), dict):
            raise DesignError(f"{path} lacks the [{section}] table")
    return data


def pending_rows(path):
    """(line number, key, reason) of every row of a pending list such as signoff/pending;
    the reason is empty where the row gives none. A missing list fails."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split(maxsplit=1)
        if words:
            rows.append((number, words[0], words[1] if len(words) > 1 else ""))
    return rows
