"""python3 -m hasmo.sizing.boost_study: the slew bench on the schematic with the slew boost
resized, for the attempts of the sizing document (section Slew attempts).

signoff sim writes the slew deck and the cells of the schematic at each point; each candidate
rewrites the boost's devices in a copy of those cells and runs the same deck in ngspice, one
thread per run, in its own folder. Nothing here changes the design or its netlists."""

import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..devices.spice import DONE, SpiceError, run_deck
from .design import Device
from .netlist import NetlistError, mos_lines
from .predict import PredictionError, point_key, simulate

# corner, vdd, temp: the slowest and fastest boost currents and the points that rang
POINTS = (("tt", 1.8, 27.0), ("ss", 1.62, 125.0), ("ss_rclow", 1.62, 125.0),
          ("ff", 1.98, 125.0), ("ff_rchigh", 1.98, -40.0), ("ss", 1.62, -40.0),
          ("ff_rchigh", 1.62, -40.0))
# device: (W um, L um, fingers); the sized design's boost is the candidate "sized"
CANDIDATES = {
    "sized": {},
    # a tail three times the main one, short diodes and outputs, a mirror ratio of 3
    "short mirrors": {"MAT": (84, 4, 21), "MA1": (8, 0.5, 2), "MA2": (8, 0.5, 2),
                      "MS1": (20, 1, 5), "MS2": (20, 1, 5), "MD1": (4, 0.15, 1),
                      "MD2": (4, 0.15, 1), "MO1": (12, 0.15, 3), "MO2": (12, 0.15, 3),
                      "MND": (12, 0.5, 3), "MNO": (12, 0.5, 3)},
    # threshold sources at the generator's PMOS length, so that they track its diode
    "long sources": {"MAT": (112, 4, 28), "MA1": (32, 0.5, 8), "MA2": (32, 0.5, 8),
                     "MS1": (152, 4, 38), "MS2": (152, 4, 38), "MD1": (4, 0.15, 1),
                     "MD2": (4, 0.15, 1), "MO1": (8, 0.15, 2), "MO2": (8, 0.15, 2),
                     "MND": (4, 0.5, 1), "MNO": (4, 0.5, 1)},
    # a threshold near the whole boost tail, so that the boost lets go early
    "high threshold": {"MAT": (140, 4, 35), "MA1": (32, 0.5, 8), "MA2": (32, 0.5, 8),
                       "MS1": (48, 1, 12), "MS2": (48, 1, 12), "MD1": (4, 0.15, 1),
                       "MD2": (4, 0.15, 1), "MO1": (8, 0.15, 2), "MO2": (8, 0.15, 2),
                       "MND": (4, 0.5, 1), "MNO": (4, 0.5, 1)},
}
EDGE = re.compile(r"(inverting|follower) edge (\d): (\S+) V/us, settled in (\S+) ns, "
                  r"overshoot (\S+) V")
STEPS = {"inverting": 1.0, "follower": 0.5}
INSTANCE = re.compile(r"^X(\w+) (\S+ \S+ \S+ \S+) (sky130_fd_pr__[np]fet_01v8) w=\S+ l=\S+ "
                      r"nf=\S+ .*$")


class StudyError(RuntimeError):
    pass


def resize(cells, sizes):
    """The cells' text with each named instance rewritten by the netlist writer at its
    (W, L, fingers)."""
    found = set()

    def line(match):
        name = match.group(1)
        if name not in sizes:
            return match.group(0)
        found.add(name)
        w, l, fingers = sizes[name]
        device = Device(name, "n" if "nfet" in match.group(3) else "p", w, l, "ota", "", 0.0)
        if device.fingers != fingers:
            raise StudyError(f"{name}: W = {w:g} um is not {fingers} fingers")
        try:
            return mos_lines(device, match.group(2).split())[0]
        except NetlistError as error:
            raise StudyError(str(error)) from None

    text = "\n".join(INSTANCE.sub(line, row) for row in cells.splitlines()) + "\n"
    missing = sorted(set(sizes) - found)
    if missing:
        raise StudyError(f"the cells hold no instance {', '.join(missing)}")
    return text


def edges(log):
    """The four edges of one slew run: (circuit, edge, V/us, overshoot over the step)."""
    found = []
    for row in log.splitlines():
        match = EDGE.search(row)
        if match:
            circuit, edge, rate, _, beyond = match.groups()
            found.append((circuit, int(edge), float(rate), float(beyond) / STEPS[circuit]))
    readings = [row for row in log.splitlines() if row.startswith("sr_vus = ")]
    if len(found) != 4 or len(readings) != 1:
        raise StudyError(f"the run printed {len(found)} of 4 edges and {len(readings)} readings")
    return found, float(readings[0].split("=")[1])


def templates(config, resistor, folder):
    """The slew deck and cells at each point, from signoff sim, with the resistors set and
    the deck closed by the marker that run_deck waits for."""
    try:
        simulate(config, POINTS, folder, benches=("slew",))
    except PredictionError as error:
        raise StudyError(str(error)) from None
    made = {}
    for point in POINTS:
        out = folder / point_key(point)
        runs = sorted((out / "spec" / "slew").glob("*/run.sp"))
        if len(runs) != 1:
            raise StudyError(f"{out} holds {len(runs)} slew decks")
        deck, count = re.subn(r"\bresistor=\S+", f"resistor={resistor}", runs[0].read_text())
        if count != 1:
            raise StudyError(f"{runs[0]} sets the resistor {count} times, not once")
        deck, count = re.subn(r"^\.endc$", f"echo {DONE}\n.endc", deck, flags=re.M)
        if count != 1:
            raise StudyError(f"{runs[0]} has {count} control sections, not one")
        made[point] = (deck, (runs[0].parent / "cells.spice").read_text())
    return made


def run_one(job):
    folder, deck, cells = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    try:
        log = run_deck(deck, folder, "run")
    except SpiceError as error:
        raise StudyError(str(error)) from None
    return edges(log.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default="signoff/ota.toml")
    parser.add_argument("--resistor", default="10k", help="the slew deck's feedback resistors")
    parser.add_argument("--out", default="build/boost_study")
    parser.add_argument("-j", "--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    folder = Path(args.out) / args.resistor
    if folder.exists():
        shutil.rmtree(folder)
    made = templates(args.config, args.resistor, folder)
    jobs, keys = [], []
    for index, (name, sizes) in enumerate(CANDIDATES.items()):
        for point, (deck, cells) in made.items():
            jobs.append((folder / f"candidate_{index}" / point_key(point), deck,
                         resize(cells, sizes)))
            keys.append((name, point))
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run_one, jobs))
    print(f"slew deck with {args.resistor} feedback resistors")
    for name in CANDIDATES:
        rows = [(point, found) for (candidate, point), found in zip(keys, results)
                if candidate == name]
        least = min(reading for _, (_, reading) in rows)
        worst = max(beyond for _, (found, _) in rows for *_, beyond in found)
        print(f"{name}: least sr_vus {least:.2f} V/us, worst overshoot {worst * 100:.0f} % "
              "of the step")
        for (corner, vdd, temp), (found, reading) in rows:
            slowest = min(rate for _, _, rate, _ in found)
            beyond = max(over for *_, over in found)
            print(f"  {corner}, {vdd:g} V, {temp:g} C: sr_vus {reading:.2f}, slowest edge "
                  f"{slowest:.1f} V/us, overshoot {beyond * 100:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
