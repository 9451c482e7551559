"""The slew bench's reading from the nodal model: the gain -1 amplifier and the follower of the
slew bench stepped in time around the operating point, with the large-signal limits of the
first and second stages as clips on the transconductance of the input pair and of M6."""

from dataclasses import dataclass

import numpy as np

from . import nodal
from .model import ModelError, falling_root

# the slew bench: 10 kOhm input and feedback resistors, 1 ns edges 1 us apart
RESISTOR = 10e3
RAMP = 1e-9
HALF = 1e-6
# a follower's inn is held to out by this conductance
SHORT = 1e3
# backward Euler: fine steps through the edge, coarse ones to the next
SCHEDULE = ((300e-9, 50e-12), (HALF, 1e-9))
BAND = 0.05
OVERSHOOT = 0.1
# the boost's output on each side
BOOST_OUTPUTS = {"source": "MO2", "sink": "MNO"}
# each edge: circuit, the source that steps, its step and the output's step
EDGES = (
    ("gain -1 rising", "inverting", "in", -1.0, 1.0),
    ("gain -1 falling", "inverting", "in", 1.0, -1.0),
    ("follower rising", "follower", "inp", 0.5, 0.5),
    ("follower falling", "follower", "inp", -0.5, -0.5),
)


@dataclass(frozen=True)
class Clip:
    """A device whose gm vgs may move its current only between low and high, in amperes
    about its quiescent current."""
    name: str
    low: float
    high: float


@dataclass
class Edge:
    name: str
    times: np.ndarray
    out: np.ndarray
    target: float

    def reading(self):
        """The edge as the slew bench reads it: slope in V/us, whether it settles within
        BAND without overshooting past OVERSHOOT, and the overshoot in volts."""
        level, final = self.out[0], self.out[-1]
        size = abs(self.target)
        reached = abs(final - self.target) < BAND * size
        change = final - level
        if not reached or change == 0:
            return 0.0, False, 0.0
        ten = crossing(self.times, self.out, level + 0.1 * change)
        ninety = crossing(self.times, self.out, level + 0.9 * change)
        slope = 0.8 * abs(change) / (ninety - ten) / 1e6
        beyond = (self.out.max() - final) if change > 0 else (final - self.out.min())
        return slope, beyond <= OVERSHOOT * size, beyond


def crossing(times, values, level):
    """First time at which values reaches level, interpolated between samples."""
    above = values >= level if values[-1] >= values[0] else values <= level
    found = np.flatnonzero(above)
    if not found.size:
        raise ModelError(f"the step never reaches {level:g} V")
    k = int(found[0])
    if k == 0:
        return times[0]
    share = (level - values[k - 1]) / (values[k] - values[k - 1])
    return times[k - 1] + share * (times[k] - times[k - 1])


def bench(model, design, op, circuit):
    """The OTA's network inside one amplifier of the slew bench."""
    out = design.topology.output
    if circuit == "inverting":
        return nodal.network(model, design, op, driven=("vdd", "vss", "inp", "in"),
                             conductances=(("in", "inn", 1 / RESISTOR),
                                           ("inn", out, 1 / RESISTOR)))
    return nodal.network(model, design, op, driven=("vdd", "vss", "inp"),
                         conductances=(("inn", out, SHORT),))


def limits(op, found):
    """The clips: each side of the pair between no current and the smaller of the tail and
    its folding source's current, and M6 between no current and its largest current."""
    s = op["states"]
    tail = op["tail_current"]
    clips = []
    for name, fold in (("M1", "M10"), ("M2", "M9")):
        quiescent = s[name].id
        clips.append(Clip(name, -quiescent, min(tail, s[fold].id) - quiescent))
    clips.append(Clip("M6", -s["M6"].id, found.sink - s["M6"].id))
    return clips


def boost_side(model, design, op, side):
    """The boost's current with its pair fully steered, from the tables: the excess of the
    boost tail over the threshold source flows in the diode, and the output copies it into
    o1 held at its quiescent voltage, through MO2 for the inn side ("source") or through MO1
    and the sink mirror for the inp side ("sink")."""
    d = design.devices
    point, gen = op["point"], op["gen"]
    vdd, o1 = point.vdd, op["nodes"][design.topology.first_stage]
    name = "MA2" if side == "source" else "MA1"
    tail, at = model.boost_tail(design, point, gen, name, 1.0)

    def gap(vsd):
        return (tail.id - model.copy(d["MS1"], point, gen, vsd).id
                - model.state(d["MD1"], point, vgs=vsd, vds=vsd).id)

    vsd = falling_root(gap, 0.001, vdd - at - 0.05, f"boost diode steered at {point}")
    if side == "source":
        return model.state(d["MO2"], point, vgs=vsd, vds=vdd - o1).id

    def sink(node):
        return (model.state(d["MO1"], point, vgs=vsd, vds=vdd - node).id
                - model.state(d["MND"], point, vgs=node, vds=node).id)

    node = falling_root(sink, 0.05, vdd - 0.05, f"boost sink mirror steered at {point}")
    return model.state(d["MNO"], point, vgs=node, vds=o1).id


@dataclass(frozen=True)
class Currents:
    """The large-signal currents of one point: the first stage's class-A current, the
    smaller of the tail and a folding source; the boost's current into o1 with its pair
    fully steered, by side; and M6's current with its gate at the folding node that feeds
    o1."""
    class_a: float
    boost: dict
    sink: float


def currents(model, design, op):
    s = op["states"]
    class_a = min(op["tail_current"], s["M9"].id, s["M10"].id)
    boost = {side: boost_side(model, design, op, side) for side in ("source", "sink")}
    sink = model.state(design.devices["M6"], op["point"], vgs=op["nodes"]["fb"],
                       vds=design.output_q).id
    return Currents(class_a, boost, sink)


def boost_current(demand, class_a, boost):
    """The boost's side and the current it puts into the node that side drives, when the
    pair's gm times the differential input asks for demand. The boost is taken as ideal: it
    gives what is asked beyond the class-A current, up to its full current on that side, with
    no delay and no gain of its own, so a design whose boost is slow reads slower on the
    bench than here. A positive demand pulls the first-stage output down, through the sink
    side."""
    if demand > class_a:
        return "sink", -min(demand - class_a, boost["sink"])
    if demand < -class_a:
        return "source", min(-class_a - demand, boost["source"])
    return "source", 0.0


class Step:
    """Backward Euler of one amplifier of the bench; the clips and the boost act on the
    voltages of the last step."""

    def __init__(self, model, design, op, circuit, found=None):
        """found holds the point's Currents for a clipped run, or None for a linear one."""
        net = bench(model, design, op, circuit)
        self.net, self.clipped = net, found is not None
        n = net.size
        self.conductance = net.conductance[:, :n]
        self.capacitance = net.capacitance[:, :n]
        self.clips = limits(op, found) if self.clipped else []
        states = op["states"]
        count = len(self.clips)
        self.gates, self.sources = np.zeros(count, int), np.zeros(count, int)
        self.gm = np.array([states[clip.name].gm for clip in self.clips])
        self.low = np.array([clip.low for clip in self.clips])
        self.high = np.array([clip.high for clip in self.clips])
        # the clip's excess current leaves its drain and enters its source
        topology = design.topology
        self.incidence = np.zeros((n, count))
        for k, clip in enumerate(self.clips):
            drain, gate, source, _ = topology.connections[clip.name].nodes
            self.gates[k], self.sources[k] = net.column[gate], net.column[source]
            for node, sign in ((drain, -1.0), (source, 1.0)):
                if node in net.index:
                    self.incidence[net.index[node], k] += sign
        # the boost's two outputs and the nodes they drive
        drives = dict(topology.boost)
        self.injection = {}
        for side, name in BOOST_OUTPUTS.items():
            self.injection[side] = np.zeros(n)
            self.injection[side][net.index[drives[name]]] = 1.0
        self.inputs = net.column["inp"], net.column["inn"]
        self.out = net.index[topology.output]
        self.found = found
        self.gm1 = states["M1"].gm

    def run(self, source, step):
        """Times and output voltage, about the operating point, for a step of one source."""
        net = self.net
        n = net.size
        column = net.column[source]
        out = self.out
        state = np.zeros(n + len(net.driven))
        times, values = [0.0], [0.0]
        now = 0.0
        for until, size in SCHEDULE:
            solve = np.linalg.inv(self.capacitance / size + self.conductance)
            keep = solve @ (self.capacitance / size)
            level = solve @ -net.conductance[:, column]
            rate = solve @ -net.capacitance[:, column]
            clipped = solve @ self.incidence
            boosted = {side: solve @ vector for side, vector in self.injection.items()}
            for _ in range(int(round((until - now) / size))):
                now += size
                before = state[column]
                state[column] = step * min(now / RAMP, 1.0)
                free = (keep @ state[:n] + level * state[column]
                        + rate * (state[column] - before) / size)
                if self.clipped:
                    linear = self.gm * (state[self.gates] - state[self.sources])
                    free += clipped @ (np.clip(linear, self.low, self.high) - linear)
                    first, second = self.inputs
                    demand = self.gm1 * (state[first] - state[second])
                    side, current = boost_current(demand, self.found.class_a,
                                                  self.found.boost)
                    if current:
                        free += boosted[side] * current
                state[:n] = free
                times.append(now)
                values.append(free[out])
        return np.array(times), np.array(values)


def readings(model, design, op, found=None):
    """The slew bench's reading with the clips, the same with no clip (the linear reading),
    and each edge's slope, whether it settles, and its overshoot, as the bench reads them;
    V/us and V. The linear rising and falling edges are one run each, mirrored. found gives
    the point's Currents where they are known."""
    found = found or currents(model, design, op)
    clipped, linear = {}, {}
    for circuit in ("inverting", "follower"):
        steps = {True: Step(model, design, op, circuit, found),
                 False: Step(model, design, op, circuit)}
        mirrored = None
        for name, edge_circuit, source, step, target in EDGES:
            if edge_circuit != circuit:
                continue
            times, out = steps[True].run(source, step)
            clipped[name] = Edge(name, times, out, target).reading()
            if mirrored is None:
                mirrored = steps[False].run(source, 1.0)
            times, out = mirrored
            linear[name] = Edge(name, times, step * out, target).reading()
    slowest = slowest_edge(clipped)
    return {"reading": bench_reading(clipped), "linear": linear[slowest_edge(linear)][0],
            "slowest_edge": slowest, "edges": clipped, "linear_edges": linear}


def slowest_edge(edges):
    """The name of the slowest edge; of equal ones the first in EDGES, a rising one."""
    return min(edges, key=lambda name: edges[name][0])


def bench_reading(edges):
    """The slowest slope, or 0 where any edge fails to settle or overshoots, as the bench
    prints sr_vus."""
    if not all(counted for _, counted, _ in edges.values()):
        return 0.0
    return edges[slowest_edge(edges)][0]


def bounds(model, design, op, network=1.0 / (2 * RESISTOR), found=None):
    """The two slewing bounds in V/us, each the slower of its rising and falling edge: the
    first stage's current with the boost's over Cc, and the output's, I7 less the current
    that the feedback network draws at the end of a rising 1 V edge, or the sink of M6, over
    CL, Cc and the drain capacitance of M6 and M7."""
    found = found or currents(model, design, op)
    s = op["states"]
    cc = model.capacitance(design.cc_side, op["point"])
    load = design.cl + cc + s["M6"].cdd + s["M7"].cdd
    output = min(s["M7"].id - network, found.sink) / load
    first = (found.class_a + min(found.boost.values())) / cc
    return {"first_stage": first / 1e6, "output": output / 1e6}
