"""Pair mismatch of the transistors from Monte Carlo runs of the kit's mismatch models."""

import csv
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .lookup import OffGrid, Tables
from .pool import run_tasks, worker_number
from .spice import DONE, SpiceError, library_section, model_library, read_raw, run_deck
from .sweep import DEVICES, FINGER_W, SD_LENGTH

GM_IDS = (6.0, 12.0, 20.0)
SIZES = ((4.0, 0.5), (16.0, 1.0), (32.0, 4.0))
SAMPLES = 400
SEED = 1
VDS = 0.9
CORNER = "tt"
TEMP = 27
COLUMNS = ("device", "w_um", "l_um", "gm_id", "samples", "seed", "sigma_di_over_i")

# a request this close to a stored point is taken as on it
EDGE = 1e-9
# the mean gm/ID of the samples must stay this close to the request, because the
# table's gate voltage comes from one finger of 4 um and a pair may be wider
GM_ID_TOLERANCE = 0.05


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    w: float
    l: float
    gm_id: float
    vgs: float


@dataclass(frozen=True)
class Row:
    device: str
    w: float
    l: float
    gm_id: float
    samples: int
    seed: int
    sigma: float

    @property
    def area(self):
        return self.w * self.l


@dataclass(frozen=True)
class Fit:
    gm_id: float
    a_um: float
    error: float


def fingers(w):
    count = w / FINGER_W
    if count < 1 or abs(count - round(count)) > EDGE:
        raise ValueError(f"w {w:g} um is not a multiple of the {FINGER_W:g} um finger")
    return round(count)


def instance(name, drain, gate, device, w, l):
    """A device drawn as fingers of 4 um, diffusion as the kit's schematic symbols give it."""
    model, _ = DEVICES[device]
    nf = fingers(w)
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    ad, as_ = (round(count * finger * SD_LENGTH, 6) for count in (drains, sources))
    pd, ps = (round(2 * count * (finger + SD_LENGTH), 6) for count in (drains, sources))
    return (f"{name} {drain} {gate} 0 0 {model} w={w:g} l={l:g} nf={nf} "
            f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")


def deck_seed(seed, job):
    # every deck gets a seed of its own, so two decks of one run never deal the same
    # sequence of random values to their devices
    return int(np.random.SeedSequence((seed, job)).generate_state(1)[0] % 2**31)


def names(p, k, side):
    return f"x{p}_{k}{side}", f"d{p}_{k}{side}", f"vd{p}_{k}{side}"


def pair_deck(points, samples, seed, library, raw):
    device = points[0].device
    model, kind = DEVICES[device]
    sign = 1 if kind == "n" else -1
    # the seed goes in the deck, because set rndseed in .spiceinit did not repeat the
    # AGAUSS draws of the kit's subcircuits from one ngspice 45 run to the next
    lines = [f"* {device} pairs, {samples} a point, tt_mm at {TEMP} C, ngspice seed {seed}",
             *library_section(library, f"{CORNER}_mm"),
             f".option seed={seed}"]
    currents, gains = [], []
    for p, point in enumerate(points):
        lines.append(f"vg{p} g{p} 0 {sign * point.vgs:.6f}")
        for k in range(samples):
            for side in "ab":
                name, drain, source = names(p, k, side)
                lines += [instance(name, drain, f"g{p}", device, point.w, point.l),
                          f"{source} {drain} 0 {sign * VDS:g}"]
                currents.append(f"i({source})")
                gains.append(f"@m.{name}.m{model}[gm]")
    lines += [".control", "set filetype=ascii"]
    vectors = currents + gains
    lines += ["save " + " ".join(vectors[k:k + 40]) for k in range(0, len(vectors), 40)]
    lines += [f"option temp={TEMP}", "op", f"write {raw}", f"echo {DONE}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_pairs(path, points, samples):
    """Drain currents (magnitudes) and gm of both sides of every pair, by point."""
    vectors = read_raw(path)
    model = DEVICES[points[0].device][0]
    found = []
    for p in range(len(points)):
        sides = {}
        for side in "ab":
            current, gain = [], []
            for k in range(samples):
                name, _, source = names(p, k, side)
                for store, key in ((current, f"i({source})"), (gain, f"@m.{name}.m{model}[gm]")):
                    if key not in vectors or vectors[key].size != 1:
                        raise SpiceError(f"{path}: vector {key} missing")
                    store.append(vectors[key][0])
            sides[side] = (np.abs(current), np.array(gain))
        found.append(sides)
    return found


def spread(sides, path):
    """sigma of dI/I over the pairs, and the gm/ID of all their devices together."""
    (first, gain_first), (second, gain_second) = sides["a"], sides["b"]
    if np.any(first <= 0) or np.any(second <= 0):
        raise MismatchError(f"{path}: a device of a pair carries no drain current")
    ratio = (first - second) / ((first + second) / 2)
    gm_id = (gain_first.sum() + gain_second.sum()) / (first.sum() + second.sum())
    return float(np.std(ratio, ddof=1)), float(gm_id)


def run_job(points, samples, seed, library, folder, name):
    """One deck of pairs in the worker's folder; the sigma of every point."""
    stored = Path(folder) / f"{name}.raw"
    stored.unlink(missing_ok=True)
    run_deck(pair_deck(points, samples, seed, library, stored.name), folder, name)
    results = []
    for point, sides in zip(points, read_pairs(stored, points, samples)):
        sigma, gm_id = spread(sides, stored)
        if abs(gm_id / point.gm_id - 1) > GM_ID_TOLERANCE:
            raise MismatchError(
                f"{stored}: {point.device} {point.w:g} x {point.l:g} um at VGS "
                f"{point.vgs:.4f} V runs at gm/ID {gm_id:.2f}, not {point.gm_id:g}")
        results.append((sigma, gm_id))
    return results


def mismatch_task(points, samples, seed, library, folder, name):
    return run_job(points, samples, seed, library, Path(folder) / f"w{worker_number()}", name)


def check_request(samples, seed, devices, sizes, gm_ids):
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"samples {samples!r}: a spread needs at least two pairs")
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed {seed!r} is not a whole number of zero or more")
    unknown = [device for device in devices if device not in DEVICES]
    if unknown:
        raise ValueError(f"unknown device {', '.join(unknown)}")
    if not (devices and sizes and gm_ids):
        raise ValueError("no device, size or gm/ID to run")
    for values, name in ((devices, "device"), (sizes, "size"), (gm_ids, "gm/ID")):
        if len(set(values)) < len(values):
            raise ValueError(f"a {name} is given twice")
    for w, _ in sizes:
        fingers(w)


def needed_tables(devices=tuple(DEVICES), sizes=SIZES):
    """(device, l, corner) of the tables that give the gate voltages."""
    return {(device, float(l), CORNER) for device in devices for _, l in sizes}


def plan_decks(tables_root, seed=SEED, devices=tuple(DEVICES), sizes=SIZES, gm_ids=GM_IDS):
    """(name, points, deck seed) of every deck, the gate voltages from the tables."""
    tables = Tables(tables_root)
    decks = []
    for device in devices:
        for w, l in sizes:
            points = [Point(device, float(w), float(l), float(gm_id),
                            tables.lookup(device, "vgs", corner=CORNER, temp=TEMP,
                                          gm_id=gm_id, l=l, vds=VDS))
                      for gm_id in gm_ids]
            name = f"{device}_w{w:g}_l{l:g}"
            decks.append((name, points, deck_seed(seed, len(decks))))
    return decks


def deck_tasks(decks, samples, library, folder):
    """Tasks of run_tasks, keyed ("mismatch", name), each deck in its worker's folder."""
    return [(("mismatch", name), mismatch_task, (points, samples, seed, library, folder, name))
            for name, points, seed in decks]


def store(root, decks, results, samples, seed):
    """Write ROOT/mismatch.csv from the results of deck_tasks."""
    rows = [Row(point.device, point.w, point.l, point.gm_id, samples, seed, sigma)
            for name, points, _ in decks
            for point, (sigma, _) in zip(points, results[("mismatch", name)])]
    path = Path(root) / "mismatch.csv"
    write_table(path, rows)
    return path, len(rows)


def run_mismatch(root, folder, tables_root, kit="sky130A", samples=SAMPLES, seed=SEED,
                 devices=tuple(DEVICES), sizes=SIZES, gm_ids=GM_IDS, workers=2):
    """Monte Carlo pairs at every device, size and gm/ID; writes ROOT/mismatch.csv."""
    started = time.monotonic()
    library = model_library(kit)
    check_request(samples, seed, devices, sizes, gm_ids)
    decks = plan_decks(tables_root, seed, devices, sizes, gm_ids)
    workers = max(1, min(workers, len(decks)))
    results = run_tasks(deck_tasks(decks, samples, library, folder), workers)
    path, count = store(root, decks, results, samples, seed)
    elapsed = time.monotonic() - started
    print(f"mismatch: {count} points of {samples} pairs in {len(decks)} decks on "
          f"{workers} workers, {elapsed:.0f} s")
    return path


def write_table(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.device, f"{row.w:g}", f"{row.l:g}", f"{row.gm_id:g}",
                             row.samples, row.seed, f"{row.sigma:.6g}"])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"mismatch table missing: {path}")
    with path.open(newline="") as source:
        lines = list(csv.reader(source))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise MismatchError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            device, w, l, gm_id, samples, seed, sigma = fields
            row = Row(device, float(w), float(l), float(gm_id), int(samples), int(seed),
                      float(sigma))
        except ValueError:
            raise MismatchError(f"{path}: garbled line {number}: {','.join(fields)!r}") from None
        values = (row.w, row.l, row.gm_id, row.sigma)
        if not all(math.isfinite(v) and v > 0 for v in values) or row.samples < 2:
            raise MismatchError(f"{path}: line {number} holds a value out of range")
        rows.append(row)
    if not rows:
        raise MismatchError(f"{path}: no points")
    return rows


def near(a, b):
    return math.isclose(a, b, rel_tol=EDGE)


def neighbours(stored, value, axis, unit, where):
    """The stored value equal to value, or the nearest one on each side."""
    stored = sorted(set(stored))
    low, high = stored[0], stored[-1]
    for candidate in stored:
        if near(value, candidate):
            return (candidate,)
    if not low < value < high:
        raise OffGrid(axis, f"{value:g}{unit} is outside the stored {low:g} to {high:g}{unit} "
                      f"of {where}")
    return max(v for v in stored if v < value), min(v for v in stored if v > value)


def select(rows, device, l, path):
    chosen = [row for row in rows if row.device == device]
    if not chosen:
        raise OffGrid("device", f"{device} has no mismatch points in {path}")
    if l is not None:
        chosen = [row for row in chosen if near(row.l, l)]
        if not chosen:
            stored = ", ".join(f"{v:g}" for v in sorted({row.l for row in rows
                                                         if row.device == device}))
            raise OffGrid("l", f"{l:g} um is not a stored length of {device} in {path} "
                          f"({stored} um)")
    return chosen


def sigma(device, gm_id, area_um2, l=None, root="build/devices"):
    """sigma of dI/I of a pair, log-log in area and linear in gm/ID between stored points."""
    path = Path(root) / "mismatch.csv"
    rows = select(read_table(path), device, l, path)
    where = f"{device} in {path}"

    groups = {}
    for row in rows:
        key = next((area for area in groups if near(area, row.area)), row.area)
        groups.setdefault(key, []).append(row)
    for area, group in groups.items():
        lengths = {row.l for row in group}
        if len(lengths) > 1:
            raise MismatchError(f"{path}: {device} has {area:g} um2 at L = "
                                f"{', '.join(f'{v:g}' for v in sorted(lengths))} um; give l")

    areas = neighbours(groups, area_um2, "area", " um2", where)
    values = []
    for area in areas:
        group = groups[area]
        gm_ids = neighbours([row.gm_id for row in group], gm_id, "gm_id", "",
                            f"{where} at {area:g} um2")
        level = []
        for value in gm_ids:
            matches = [row.sigma for row in group if near(row.gm_id, value)]
            if len(matches) > 1:
                raise MismatchError(f"{path}: {device} at {area:g} um2 and gm/ID {value:g} "
                                    "is stored twice")
            level.append(matches[0])
        if len(level) == 1:
            values.append(level[0])
        else:
            weight = (gm_id - gm_ids[0]) / (gm_ids[1] - gm_ids[0])
            values.append((1 - weight) * level[0] + weight * level[1])
    if len(values) == 1:
        return values[0]
    weight = math.log(area_um2 / areas[0]) / math.log(areas[1] / areas[0])
    return math.exp((1 - weight) * math.log(values[0]) + weight * math.log(values[1]))


def pelgrom(device, l=None, root="build/devices"):
    """A of sigma = A / sqrt(W L) (um) at every stored gm/ID, with the worst error of the fit."""
    path = Path(root) / "mismatch.csv"
    rows = select(read_table(path), device, l, path)
    fits = []
    for gm_id in sorted({row.gm_id for row in rows}):
        group = [row for row in rows if near(row.gm_id, gm_id)]
        if len({round(math.log(row.area), 9) for row in group}) < 2:
            raise MismatchError(f"{path}: {device} at gm/ID {gm_id:g} has one area, "
                                "too few for a fit")
        scaled = np.array([math.log(row.sigma * math.sqrt(row.area)) for row in group])
        a = math.exp(scaled.mean())
        error = max(abs(a / math.sqrt(row.area) / row.sigma - 1) for row in group)
        fits.append(Fit(gm_id, a, error))
    return fits
