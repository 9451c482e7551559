"""Start-up of cgm_bias: a walk of the generator loop in the device tables, and ngspice
transients of the OTA from a supply ramp."""

import argparse
import concurrent.futures
import functools
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..devices.spice import DONE, SpiceError, corner_header, read_raw, run_deck
from ..devices.sweep import DEVICES as MODELS
from .checks import Refusal
from .design import DEVICES, load_design
from .model import LINE_FEEDS, Model, ModelError, false_position
from .netlist import NetlistError, bias_subckt, netlist
from .spec import DesignError, Limits

STARTUP = ("MSU1", "MSU2", "MSU3")
CORE = ("MN1", "MN2", "MP1", "MP2")
CHECK = "start-up walk"

# the walk runs this far past the running vbn, so the running crossing lies inside it
OVERSHOOT = 0.05
# a crossing is the running state when its MN1 current is this close to the generator's;
# the injector's leak while running moves it by about STARTUP_LEAK of size.py
RUNNING_MATCH = 0.1
# the climb of vbn to this share of the running current, with vbp following at once, must
# take no longer than the startup row allows; the core alone takes seconds on its leakage.
# The climb stops short of the running state because the net current falls to zero there,
# and that approach is the loop's own settling.
CLIMB_SHARE = 0.5
LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "ota.limits.toml"
ROW = "startup"
# node su is taken at the supply, or at vss, when MSU1 and MSU2 pin it within this
EDGE = 0.001
SETTLE_BAND = 0.05
RAMPS = (1e-6, 1e-3)
# run time after the ramp, and the time the current must then stay in the band; the
# window is stretched to the limit plus HOLD when the row allows more than it covers
SETTLE_WINDOW = 300e-6
HOLD = 50e-6
PROBE = "@m.{bias}.x{name}.m{model}[id]"


class StartupError(RuntimeError):
    """The check could not run; that is a failure, never a pass."""


def settle_limit(path=None):
    """The startup row's max in seconds: the time allowed from the end of the supply ramp
    until the bias current holds within SETTLE_BAND of its running value. The row is read
    from signoff/ota.limits.toml of the repository unless a path is given."""
    return row_limit(Path(path or LIMITS).resolve())


@functools.lru_cache(maxsize=None)
def row_limit(path):
    try:
        row = Limits(path).specs[ROW]
    except DesignError as error:
        raise StartupError(f"no start-up limit: {error}") from None
    except KeyError:
        raise StartupError(f"{path} has no {ROW} row, so there is no start-up limit") from None
    if row.get("unit") != "us":
        raise StartupError(f"{path}: the {ROW} row is in {row.get('unit')!r}, not us")
    try:
        value = float(row["max"])
    except (KeyError, TypeError, ValueError):
        raise StartupError(f"{path}: the {ROW} row has no numeric max") from None
    if not value > 0:
        raise StartupError(f"{path}: the {ROW} row's max is {value:g} us")
    return value * 1e-6


def root_near(function, guess, width, low, high, tolerance):
    """A root in a narrow bracket around a guess, widened to low and high when the root is
    not inside it."""
    if guess is not None:
        near = (max(low, guess - width), min(high, guess + width))
        if near[0] < near[1] and (function(near[0]) > 0) != (function(near[1]) > 0):
            return false_position(function, *near, tolerance=tolerance)
    return false_position(function, low, high, tolerance=tolerance)


@dataclass
class Step:
    vbn: float
    net: float
    mn1: float
    vbp: float
    su: float
    injector: float
    capacitance: float


@dataclass
class Walk:
    point: object
    steps: list
    stable: list
    running: dict
    start: float
    note: str
    climb: float
    refusals: list = field(default_factory=list)

    @property
    def curve(self):
        return [(step.vbn, step.net) for step in self.steps]

    @property
    def passed(self):
        return not self.refusals


def lowest_vbn(model, design, point):
    """Lowest MN1 diode voltage at which its table holds a current: the first drain-voltage
    step, because the tables clear the current at VDS = 0."""
    device = design.devices["MN1"]
    length = model.tables.neighbours(device.l)[0]
    axis = model.tables.table(DEVICES[device.kind], length, point.process).vds
    positive = axis[axis > 0]
    if not positive.size:
        raise StartupError(f"MN1 has no drain voltage above 0 V in its table at {point}")
    return float(positive[0])


class Loop:
    """The generator with the loop broken at MN1's gate, at one point."""

    def __init__(self, model, design, point, startup=True):
        needed = CORE + (STARTUP if startup else ())
        missing = [name for name in needed if name not in design.devices]
        if missing:
            raise StartupError(f"{', '.join(missing)} missing from the design, so the "
                               f"{CHECK} cannot run at {point}")
        self.model = model
        self.devices = design.devices
        self.point = point
        self.startup = startup
        self.resistance = model.resistance(design.bias_resistor_l, point)
        self.guess = {"source": None, "vbp": None, "node": None, "line": None}
        connections = design.topology.connections
        self.gates = [name for name in design.devices
                      if name in connections and connections[name].gate == "vbn"]
        self.cascoded = "MN2C" in design.devices
        if self.cascoded:
            self.feeds = LINE_FEEDS[connections["MN2C"].gate]
        self.floor = lowest_vbn(model, design, point) if self.cascoded else 0.0

    def current(self, name, vgs, vds, vsb=0.0):
        return self.model.state(self.devices[name], self.point, vgs=vgs, vds=vds, vsb=vsb).id

    def su(self, vbn):
        vdd = self.point.vdd

        def gap(su):
            return self.current("MSU1", vdd, vdd - su) - self.current("MSU2", vbn, su)

        # su is pinned at a rail when one side wins even there
        if gap(vdd - EDGE) >= 0:
            return vdd - EDGE
        if gap(EDGE) <= 0:
            return EDGE
        return false_position(gap, EDGE, vdd - EDGE)

    def line(self, vbp):
        """The cascode line on MN2C's gate, its feed at the core's VSG into its diode."""
        vdd = self.point.vdd
        feed, diode = self.feeds

        def gap(volts):
            return (self.current(feed, vdd - vbp, vdd - volts)
                    - self.current(diode, volts, volts))

        guess = self.guess["line"]
        if guess is not None and EDGE < guess - 0.01 and guess + 0.01 < vdd - EDGE:
            if gap(guess - 0.01) > 0 > gap(guess + 0.01):
                found = false_position(gap, guess - 0.01, guess + 0.01, tolerance=1e-6)
                self.guess["line"] = found
                return found
        # with MP2 off the line sits at a rail
        if gap(EDGE) <= 0:
            return EDGE
        if gap(vdd - EDGE) >= 0:
            return vdd - EDGE
        found = false_position(gap, EDGE, vdd - EDGE, tolerance=1e-6)
        self.guess["line"] = found
        return found

    def cascode_node(self, line, vbp, current):
        """The node between MN2 and its cascode MN2C where MN2C carries the current, from
        the guess of the last step; the cascode cannot lift it above the line or vbp."""
        top = vbp - self.floor
        node = min(self.guess["node"] or 0.2, top)
        for _ in range(60):
            # where MN2C carries the current with no gate voltage the node sits at the line
            if self.current("MN2C", 0.0, vbp - node, node) >= current:
                update = min(line, top)
            else:
                state = self.model.state(self.devices["MN2C"], self.point, vds=vbp - node,
                                         vsb=node, current=current)
                update = min(max(line - state.vgs, 0.0), top)
            if abs(update - node) < 1e-7:
                break
            node = update
        self.guess["node"] = node
        return node

    def mn2(self, vbn, vbp):
        """MN2's current with its source degenerated by RB, under its cascode where the
        design has one: MN2 is solved with its drain at the cascode's node for the current
        of the last pass until the node stops moving."""
        line = self.line(vbp) if self.cascoded else None
        # with vbp at the bottom the stack has no drain voltage to share
        if line is not None and vbp <= 2 * self.floor:
            return 0.0
        drain = vbp
        for count in range(40):
            top = min(vbn, drain)

            def gap(source):
                return (self.current("MN2", vbn - source, drain - source, source)
                        * self.resistance - source)

            source = root_near(gap, self.guess["source"], 0.005, 0.0, top - 1e-6, 1e-6)
            self.guess["source"] = source
            current = source / self.resistance
            if line is None:
                return current
            node = max(self.cascode_node(line, vbp, current), source + self.floor)
            if abs(node - drain) < 1e-6:
                return current
            # the node moves fast with MN2 in triode, so later passes are damped
            drain = node if count < 4 else (drain + node) / 2
        raise StartupError(f"MN2 and its cascode have no common current at vbn = {vbn:g} V, "
                           f"{self.point}")

    def at(self, vbn):
        vdd = self.point.vdd
        su = self.su(vbn) if self.startup else 0.0

        def injector(vbp):
            if not self.startup:
                return 0.0
            return self.current("MSU3", su, vbp)

        def excess(vbp):
            vsg = vdd - vbp
            return self.mn2(vbn, vbp) + injector(vbp) - self.current("MP2", vsg, vsg)

        # MP2 carries nothing at the top and more than MN2 and MSU3 at the bottom
        vbp = root_near(excess, self.guess["vbp"], 0.05, EDGE, vdd - EDGE, 2e-6)
        self.guess["vbp"] = vbp
        vsg = vdd - vbp
        into = self.model.state(self.devices["MP1"], self.point, vgs=vsg, vds=vdd - vbn)
        out = self.current("MN1", vbn, vbn)
        return Step(vbn, into.id - out, out, vbp, su, injector(vbp),
                    into.cdd + self.capacitance(vbn))

    def capacitance(self, vbn):
        """Gate capacitance on vbn, every gate taken over vss with its drain at vbn, and
        MN1's drain; MP1's drain is added by the caller."""
        total = 0.0
        for name in self.gates:
            state = self.model.state(self.devices[name], self.point, vgs=vbn, vds=vbn)
            total += state.cgg + (state.cdd if name == "MN1" else 0.0)
        return total


def crossings(steps):
    """(vbn, falling) of every sign change of the net current, interpolated."""
    found = []
    for before, after in zip(steps, steps[1:]):
        if (before.net > 0) != (after.net > 0):
            share = before.net / (before.net - after.net)
            found.append((before.vbn + share * (after.vbn - before.vbn), after.net <= 0))
    return found


def climb_time(steps, current):
    """Time for vbn to rise through the walk until MN1 carries current, each step charging
    the vbn capacitance with the net current; infinite when the net current stops it."""
    total = 0.0
    for before, after in zip(steps, steps[1:]):
        if before.mn1 >= current:
            return total
        if before.net <= 0 or after.net <= 0:
            return math.inf
        charge = (before.capacitance + after.capacitance) / 2 * (after.vbn - before.vbn)
        total += charge * (1 / before.net + 1 / after.net) / 2
    return math.inf


def walk(model, design, point, steps=80, startup=True, limit=None):
    """Net current into vbn over a fixed count of steps from the lowest vbn the tables hold
    to just past the running state. startup=False walks the core alone, as with the
    start-up removed. A climb longer than limit seconds is refused; without a limit the
    startup row of signoff/ota.limits.toml is used. Returns a Walk whose refusals name the
    start-up devices; raises StartupError when a device is missing, the limit cannot be
    read or a table cannot give a value on the walk."""
    if steps < 2:
        raise ValueError("a walk needs at least two steps")
    if limit is None:
        limit = settle_limit()
    if not limit > 0:
        raise ValueError(f"climb limit {limit!r} s")
    loop = Loop(model, design, point, startup)
    try:
        running = model.generator(design, point)
    except ModelError as error:
        raise StartupError(f"no running state to walk to: {error}") from None
    start = lowest_vbn(model, design, point)
    stop = running["vbn"] + OVERSHOOT
    note = (f"walk from {start:g} V, the lowest vbn MN1's table holds, to {stop:.3f} V "
            f"in {steps} steps")

    found = []
    for k in range(steps):
        vbn = start + (stop - start) * k / (steps - 1)
        try:
            found.append(loop.at(vbn))
        except ModelError as error:
            raise StartupError(f"the tables cannot give the loop at vbn = {vbn:.3f} V, "
                               f"{point}: {error}") from None

    stable = []
    for vbn, falling in crossings(found):
        if falling:
            stable.append({"vbn": vbn, "current": loop.at(vbn).mn1})
    target = running["current"]
    matched = [state for state in stable if abs(state["current"] / target - 1) <= RUNNING_MATCH]
    climb = climb_time(found, CLIMB_SHARE * (matched[0]["current"] if matched else target))
    result = Walk(point, found, stable, running, start, note, climb)

    def refuse(detail):
        result.refusals.append(Refusal(", ".join(STARTUP), CHECK, str(point), detail))

    if found[0].net <= 0:
        refuse(f"no current into vbn at {start:g} V ({found[0].net * 1e9:.3g} nA), so the "
               "generator can rest at zero current")
    for state in stable:
        if state not in matched:
            refuse(f"stable state at vbn = {state['vbn']:.3f} V, "
                   f"{state['current'] * 1e6:.3g} uA, besides the running {target * 1e6:.3g} uA")
    if not matched:
        refuse(f"the walk does not cross zero at the running {target * 1e6:.3g} uA "
               f"(vbn = {running['vbn']:.3f} V)")
    elif not result.refusals and climb > limit:
        refuse(f"vbn climbs to {CLIMB_SHARE:.0%} of the running current in {climb:.3g} s on "
               f"the net current into it, over the {limit * 1e6:g} us allowed")
    return result


# transient
def pull_up_name(design):
    """The instance of MSU1 next to su, whose current is the pull-up's."""
    device = design.devices.get("MSU1")
    if device is None or device.series == 1:
        return "msu1"
    return f"msu1_{device.series}"


def bench_paths(alone):
    """The cgm_bias instance and the prefix of its lines vbn and vbp in one bench."""
    return ("xbias", "") if alone else ("xota.xbias", "xota.")


def transient_deck(design, point, ramp, stop, kit="sky130A", alone=False):
    """The whole OTA as a unity-gain follower loaded by CL, or cgm_bias alone, with vdd
    ramped from 0 V and every node but the OTA input starting at 0 V."""
    header = corner_header(point.process, point.res, point.cap, kit)
    bias, lines_at = bench_paths(alone)
    names = {"MP2": "mp2", "MSU1": pull_up_name(design)}
    probes = [PROBE.format(bias=bias, name=names[name],
                           model=MODELS[DEVICES[design.devices[name].kind]][0])
              for name in names if name in design.devices]
    step = stop / 2000
    source = "python3 -m hasmo.sizing.startup"
    if alone:
        title = f"* cgm_bias start-up at {point}, supply ramp {ramp:g} s, written by {source}"
        ports = " ".join("0" if port == "vss" else port for port in design.topology.bias_ports)
        circuit = bias_subckt(design) + ["", f"xbias {ports} cgm_bias"]
    else:
        title = (f"* ota start-up as a unity-gain follower at {point}, supply ramp {ramp:g} s, "
                 f"written by {source}")
        circuit = netlist(design, source).splitlines()
        circuit += ["",
                    "xota inp out out vdd 0 ota",
                    f"vinp inp 0 dc {design.input_cm:g}",
                    f"cload out 0 {design.cl:g}"]
    lines = [title] + header + [f".temp {point.temp:g}", ""] + circuit
    saved = ["v(vdd)", f"v({lines_at}vbn)", f"v({lines_at}vbp)", f"v({bias}.su)"]
    if not alone:
        saved.append("v(out)")
    lines += ["",
              f"vsupply vdd 0 pwl(0 0 {ramp:g} {point.vdd:g})",
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              "save " + " ".join(saved + probes),
              f"tran {step:g} {stop:g} 0 {min(step, ramp / 20):g} uic",
              "write startup.raw",
              f"echo {DONE}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


@dataclass
class Trace:
    point: object
    ramp: float
    time: np.ndarray
    current: np.ndarray
    pull_up: np.ndarray
    vbn: np.ndarray
    vbp: np.ndarray


def read_trace(path, point, ramp, design, alone=False):
    vectors = read_raw(path)
    bias, lines_at = bench_paths(alone)

    def vector(name):
        for key in (name, f"i({name})"):
            if key in vectors:
                return vectors[key]
        raise SpiceError(f"{path}: vector {name} missing")

    def probe(name):
        if name not in design.devices:
            return np.full_like(vector("time"), math.nan)
        model = MODELS[DEVICES[design.devices[name].kind]][0]
        if name == "MSU1":
            name = pull_up_name(design)
        return np.abs(vector(PROBE.format(bias=bias, name=name.lower(), model=model)))

    times = vector("time")
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise SpiceError(f"{path}: time does not advance")
    return Trace(point, ramp, times, probe("MP2"), probe("MSU1"),
                 vector(f"v({lines_at}vbn)"), vector(f"v({lines_at}vbp)"))


def transient(design, point, ramp, folder, stop=None, kit="sky130A", alone=False):
    """ngspice run from every node at 0 V, vdd ramped from 0 V to the point's supply in
    ramp seconds. The bench is the whole OTA as a unity-gain follower (inp held at the
    input common mode from the start, CL on out), so vbn and vbp carry every gate the OTA
    hangs on them.
    alone=True runs cgm_bias by itself, which needs none of the OTA devices. The bias
    current is MP2's, out of vdd."""
    if "MP2" not in design.devices:
        raise StartupError(f"MP2 missing from the design, so no bias current at {point}")
    if stop is None:
        stop = ramp + SETTLE_WINDOW
    if not 0 < ramp < stop:
        raise ValueError(f"ramp {ramp:g} s must be positive and end before {stop:g} s")
    folder = Path(folder)
    try:
        deck = transient_deck(design, point, ramp, stop, kit, alone)
    except NetlistError as error:
        raise StartupError(f"no start-up bench at {point}: {error}") from None
    for old in folder.glob("startup.raw"):
        old.unlink()
    run_deck(deck, folder, "startup")
    return read_trace(folder / "startup.raw", point, ramp, design, alone)


def settling(trace, target, band=SETTLE_BAND, hold=HOLD):
    """Time from the end of the supply ramp (trace.ramp) at which the bias current enters
    band of target and then stays inside it to the end of the run; 0 when it is inside at
    the end of the ramp and stays. None when it never enters, leaves again, or holds for
    less than hold seconds before the run ends. A sample that is not a number counts as
    outside the band."""
    if not target > 0:
        raise ValueError(f"target current {target!r} A")
    after = np.flatnonzero(trace.time >= trace.ramp * (1 - 1e-9))
    if not after.size:
        return None
    first = after[0]
    inside = np.abs(trace.current[first:] / target - 1) <= band
    outside = np.flatnonzero(~inside)
    if not outside.size:
        entered = first
    elif outside[-1] == inside.size - 1:
        return None
    else:
        entered = first + outside[-1] + 1
    if trace.time[-1] - trace.time[entered] < hold:
        return None
    return max(0.0, float(trace.time[entered] - trace.ramp))


# every point, both ramps
def judged(settled, limit):
    """The later of a point's settling times, infinite when a run did not settle, and
    whether it is within limit."""
    later = max(math.inf if value is None else value for value in settled)
    return later, later <= limit


def run_point(design, point, ramp, folder, target, window, kit="sky130A"):
    trace = transient(design, point, ramp, folder, stop=ramp + window, kit=kit)
    return {"end": float(trace.current[-1]), "pull_up": float(trace.pull_up[-1]),
            "settled": settling(trace, target)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hasmo.sizing.startup",
                                     description="OTA start-up transients at every point")
    parser.add_argument("design", help="sized design, such as build/design/ota.json")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--limits", default="signoff/ota.limits.toml")
    parser.add_argument("--tables", default="build/devices")
    parser.add_argument("--runs", default="build/startup")
    parser.add_argument("--kit", default="sky130A")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j needs at least one worker")

    began = time.monotonic()
    try:
        design = load_design(arguments.design)
        points = Limits(arguments.limits).points()
        limit = settle_limit(arguments.limits)
    except (DesignError, StartupError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    model = Model(arguments.tables)
    targets = {}
    for point in points:
        try:
            targets[point] = model.generator(design, point)["current"]
        except ModelError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

    # the run must hold the band for HOLD after the latest settling that can pass
    window = max(SETTLE_WINDOW, limit + HOLD)
    runs = Path(arguments.runs)
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {}
        for index, point in enumerate(points):
            for ramp in RAMPS:
                folder = runs / f"p{index:02d}_{point.corner}_{point.vdd:g}v_{point.temp:g}c_r{ramp:g}"
                future = pool.submit(run_point, design, point, ramp, folder, targets[point],
                                     window, arguments.kit)
                futures[future] = (point, ramp)
        for future in concurrent.futures.as_completed(futures):
            point, ramp = futures[future]
            try:
                results[point, ramp] = future.result()
            except (SpiceError, StartupError, OSError, ValueError) as error:
                failures.append(f"{point}, ramp {ramp:g} s: {error}")
                results[point, ramp] = None

    def shown(result):
        if result is None:
            return "failed"
        if result["settled"] is None:
            return "never"
        return f"{result['settled'] * 1e6:.2f}"

    # a point passes when both ramps settle within the limit after the ramp ends
    passed = 0
    worst = {ramp: 0.0 for ramp in RAMPS}
    print(f"settling in us after the end of the ramp, limit {limit * 1e6:g} us")
    print(f"{'point':28} {'model uA':>9} {'end uA':>14} {'MSU1 uA':>12} {'1 us':>7} "
          f"{'1 ms':>7} {'later':>7}")
    for point in points:
        pair = [results[point, ramp] for ramp in RAMPS]
        ends = "/".join("-" if r is None else f"{r['end'] * 1e6:.3f}" for r in pair)
        pulls = "/".join("-" if r is None else f"{r['pull_up'] * 1e6:.2f}" for r in pair)
        settled = [None if r is None else r["settled"] for r in pair]
        later, good = judged(settled, limit)
        for ramp, value in zip(RAMPS, settled):
            worst[ramp] = max(worst[ramp], judged([value], limit)[0])
        passed += good
        print(f"{str(point):28} {targets[point] * 1e6:9.3f} {ends:>14} {pulls:>12} "
              f"{shown(pair[0]):>7} {shown(pair[1]):>7} "
              f"{'never' if math.isinf(later) else f'{later * 1e6:.2f}':>7}"
              f"{'' if good else '  over the limit'}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)

    def worst_shown(value):
        return "a run that never settled" if math.isinf(value) else f"{value * 1e6:.2f} us"

    for ramp in RAMPS:
        print(f"worst after a {ramp:g} s ramp: {worst_shown(worst[ramp])}")
    print(f"worst over every point: {worst_shown(max(worst.values()))}")
    print(f"{passed} of {len(points)} points settled within {SETTLE_BAND:.0%} in "
          f"{limit * 1e6:g} us of the end of both ramps, in {time.monotonic() - began:.0f} s")
    return 0 if passed == len(points) and not failures else 1


if __name__ == "__main__":
    sys.exit(main())
