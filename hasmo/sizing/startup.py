"""Start-up of cgm_bias: a walk of the generator loop in the device tables, and ngspice
transients from a supply ramp."""

import argparse
import concurrent.futures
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
from .model import DEVICES, ModelError
from .netlist import BIAS_PORTS, CONNECTIONS, NetlistError, bias_subckt

STARTUP = ("MSU1", "MSU2", "MSU3")
CORE = ("MN1", "MN2", "MP1", "MP2")
CHECK = "start-up walk"

# the walk runs this far past the running vbn, so the running crossing lies inside it
OVERSHOOT = 0.05
# a crossing is the running state when its MN1 current is this close to the generator's;
# the injector's leak while running moves it by about STARTUP_LEAK of size.py
RUNNING_MATCH = 0.1
# the climb of vbn to this share of the running current, with vbp following at once, must
# take less than CLIMB_LIMIT; the core alone takes seconds on its leakage. The climb stops
# short of the running state because the net current falls to zero there, and that
# approach is the loop's own settling.
CLIMB_SHARE = 0.5
CLIMB_LIMIT = 100e-6
# node su is taken at the supply, or at vss, when MSU1 and MSU2 pin it within this
EDGE = 0.001
SETTLE_BAND = 0.05
RAMPS = (1e-6, 1e-3)
# time after the ramp in which the current must settle, and the time it must then hold
SETTLE_WINDOW = 300e-6
HOLD = 50e-6
PROBE = "@m.xbias.x{name}.m{model}[id]"


class StartupError(RuntimeError):
    """The check could not run; that is a failure, never a pass."""


def root(function, low, high, tolerance=1e-7, steps=100):
    """Root of a function with opposite signs at low and high (Illinois false position)."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no sign change between {low:g} and {high:g}")
    side = 0
    for _ in range(steps):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle)
        if f_middle == 0 or high - low < tolerance:
            return middle
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
            if side == -1:
                f_high /= 2
            side = -1
        else:
            high, f_high = middle, f_middle
            if side == 1:
                f_low /= 2
            side = 1
        if high - low < tolerance:
            break
    return (low + high) / 2


def root_near(function, guess, width, low, high, tolerance):
    """root() in a narrow bracket around a guess, widened to low and high when the root
    is not inside it."""
    if guess is not None:
        near = (max(low, guess - width), min(high, guess + width))
        if near[0] < near[1] and (function(near[0]) > 0) != (function(near[1]) > 0):
            return root(function, *near, tolerance=tolerance)
    return root(function, low, high, tolerance=tolerance)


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
        self.guess = {"source": None, "vbp": None}
        self.gates = [name for name in design.devices
                      if name in CONNECTIONS and CONNECTIONS[name][1] == "vbn"]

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
        return root(gap, EDGE, vdd - EDGE)

    def mn2(self, vbn, vbp):
        """MN2's current with its source degenerated by RB."""
        top = min(vbn, vbp)

        def gap(source):
            return self.current("MN2", vbn - source, vbp - source, source) * self.resistance - source

        source = root_near(gap, self.guess["source"], 0.005, 0.0, top - 1e-6, 1e-6)
        self.guess["source"] = source
        return source / self.resistance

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


def walk(model, design, point, steps=80, startup=True):
    """Net current into vbn over a fixed count of steps from the lowest vbn the tables hold
    to just past the running state. startup=False walks the core alone, as with the
    start-up removed. Returns a Walk whose refusals name the start-up devices; raises
    StartupError when a device is missing or a table cannot give a value on the walk."""
    if steps < 2:
        raise ValueError("a walk needs at least two steps")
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
    elif not result.refusals and climb > CLIMB_LIMIT:
        refuse(f"vbn climbs to {CLIMB_SHARE:.0%} of the running current in {climb:.3g} s on "
               f"the net current into it, over {CLIMB_LIMIT * 1e6:g} us")
    return result


# transient
def pull_up_name(design):
    """The instance of MSU1 next to su, whose current is the pull-up's."""
    device = design.devices.get("MSU1")
    if device is None or device.series == 1:
        return "msu1"
    return f"msu1_{device.series}"


def transient_deck(design, point, ramp, stop, kit="sky130A"):
    header = corner_header(point.process, point.res, point.cap, kit)
    names = {"MP2": "mp2", "MSU1": pull_up_name(design)}
    probes = [PROBE.format(name=names[name], model=MODELS[DEVICES[design.devices[name].kind]][0])
              for name in names if name in design.devices]
    step = stop / 2000
    ports = " ".join("0" if port == "vss" else port for port in BIAS_PORTS)
    lines = [f"* cgm_bias start-up at {point}, supply ramp {ramp:g} s, "
             "written by python3 -m hasmo.sizing.startup"]
    lines += header
    lines += [f".temp {point.temp:g}", ""]
    lines += bias_subckt(design)
    lines += ["",
              f"xbias {ports} cgm_bias",
              f"vsupply vdd 0 pwl(0 0 {ramp:g} {point.vdd:g})",
              ".control",
              "set num_threads=1",
              "set filetype=ascii",
              "save v(vdd) v(vbn) v(vbp) v(xbias.su) " + " ".join(probes),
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


def read_trace(path, point, ramp, design):
    vectors = read_raw(path)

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
        return np.abs(vector(PROBE.format(name=name.lower(), model=model)))

    times = vector("time")
    if times.size < 2 or np.any(np.diff(times) < 0):
        raise SpiceError(f"{path}: time does not advance")
    return Trace(point, ramp, times, probe("MP2"), probe("MSU1"), vector("v(vbn)"),
                 vector("v(vbp)"))


def transient(design, point, ramp, folder, stop=None, kit="sky130A"):
    """ngspice run of cgm_bias alone from every node at 0 V, vdd ramped from 0 V to the
    point's supply in ramp seconds. The bias current is MP2's, out of vdd."""
    if "MP2" not in design.devices:
        raise StartupError(f"MP2 missing from the design, so no bias current at {point}")
    if stop is None:
        stop = ramp + SETTLE_WINDOW
    if not 0 < ramp < stop:
        raise ValueError(f"ramp {ramp:g} s must be positive and end before {stop:g} s")
    folder = Path(folder)
    try:
        deck = transient_deck(design, point, ramp, stop, kit)
    except NetlistError as error:
        raise StartupError(str(error)) from None
    for old in folder.glob("startup.raw"):
        old.unlink()
    run_deck(deck, folder, "startup")
    return read_trace(folder / "startup.raw", point, ramp, design)


def settling(trace, target, band=SETTLE_BAND, hold=HOLD):
    """Time from the start of the ramp after which the bias current stays within band of
    target up to the end, or None when it does not, or not for hold seconds."""
    if not target > 0:
        raise ValueError(f"target current {target!r} A")
    outside = np.flatnonzero(np.abs(trace.current / target - 1) > band)
    if not outside.size:
        entered = 0
    elif outside[-1] == trace.time.size - 1:
        return None
    else:
        entered = outside[-1] + 1
    if trace.time[-1] - trace.time[entered] < hold:
        return None
    return float(trace.time[entered])


# every point, both ramps
def run_point(design, point, ramp, folder, target, kit="sky130A"):
    trace = transient(design, point, ramp, folder, stop=ramp + SETTLE_WINDOW, kit=kit)
    return {"end": float(trace.current[-1]), "pull_up": float(trace.pull_up[-1]),
            "settled": settling(trace, target)}


def main(argv=None):
    from .model import Model
    from .size import load_design
    from .spec import DesignError, Limits

    parser = argparse.ArgumentParser(prog="python3 -m hasmo.sizing.startup",
                                     description="cgm_bias start-up transients at every point")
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
    except DesignError as error:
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

    runs = Path(arguments.runs)
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {}
        for index, point in enumerate(points):
            for ramp in RAMPS:
                folder = runs / f"p{index:02d}_{point.corner}_{point.vdd:g}v_{point.temp:g}c_r{ramp:g}"
                future = pool.submit(run_point, design, point, ramp, folder, targets[point],
                                     arguments.kit)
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
            return "not settled"
        return f"{result['settled'] * 1e6:.1f} us"

    settled = 0
    print(f"{'point':28} {'model uA':>9} {'end uA':>14} {'MSU1 uA':>14}  settling at 1 us and 1 ms ramps")
    for point in points:
        fast, slow = results[point, RAMPS[0]], results[point, RAMPS[1]]
        ends = "/".join("-" if r is None else f"{r['end'] * 1e6:.3f}" for r in (fast, slow))
        pulls = "/".join("-" if r is None else f"{r['pull_up'] * 1e6:.2f}" for r in (fast, slow))
        good = all(r is not None and r["settled"] is not None for r in (fast, slow))
        settled += good
        print(f"{str(point):28} {targets[point] * 1e6:9.3f} {ends:>14} {pulls:>14}  "
              f"{shown(fast)}, {shown(slow)}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    print(f"{settled} of {len(points)} points settled within {SETTLE_BAND:.0%} at both ramps "
          f"in {time.monotonic() - began:.0f} s")
    return 0 if settled == len(points) else 1


if __name__ == "__main__":
    sys.exit(main())
