"""The slew bench's reading from the nodal model: the gain -1 amplifier and the follower of the
slew bench stepped in time around the operating point, with the large-signal limits of the
first and second stages as clips on the transconductance of the input pair and of M6."""

from dataclasses import dataclass

import numpy as np

from . import nodal
from .model import ModelError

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
# the side of the first-stage output that a rise of each input drives: inp above inn pulls
# o1 down, since the second stage inverts
SIDES = {"inp": "sink", "inn": "source"}
# the sign of a current into each node as it reaches o1: at fa it passes M11 into the
# mirror, which pulls it from o1, at fb it passes M12 into o1, and at m2n it takes the place
# of current that M14 would draw from o1
TOWARDS_O1 = {"fa": -1.0, "fb": 1.0, "m2n": 1.0}
# a PMOS output sources current into its node and an NMOS one sinks it
KIND_SIGN = {"p": 1.0, "n": -1.0}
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
    """The clips: each side of the pair between no current and its pair limit, the smaller
    of the tail and its folding source's current with the boost of the same side injected at
    that folding node, and M6 between no current and its largest current."""
    s = op["states"]
    clips = []
    for name in ("M1", "M2"):
        quiescent = s[name].id
        clips.append(Clip(name, -quiescent, found.pair[name] - quiescent))
    clips.append(Clip("M6", -s["M6"].id, found.sink - s["M6"].id))
    return clips


def towards_o1(design, name, node):
    """+1 where a boost output's current raises o1, -1 where it lowers it."""
    topology = design.topology
    along = 1.0 if node == topology.first_stage else TOWARDS_O1.get(node)
    if along is None:
        raise ModelError(f"boost output {name} drives {node}, neither a folding node nor "
                         f"{topology.first_stage}")
    return KIND_SIGN[design.devices[name].kind] * along


def outputs_of(design, side):
    """(output, node) of the boost outputs that the input of a side turns on."""
    topology = design.topology
    return [(name, node) for name, node in topology.boost
            if SIDES[topology.boost_inputs[name]] == side]


def boost_side(model, design, op, side):
    """The current of each boost output of one side with the boost pair fully steered, from
    the tables, its node held at its quiescent voltage: the excess of the boost tail over
    the threshold source flows in the diode, and each output copies it, directly or through
    the sink mirror."""
    point, gen = op["point"], op["gen"]
    drive = {value: key for key, value in SIDES.items()}[side]
    states = model.boost_outputs(design, point, gen, drive, op["nodes"])
    return {name: states[name].id for name, _ in outputs_of(design, side)}


# the gate node of the boost's outputs on each input's side
GATES = {"inp": "a1", "inn": "a2"}


def node_capacitance(topology, states, node):
    """The capacitance from a node to every other node, from the charge derivatives of the
    terminals on it; a diode counts its gate and drain together."""
    total = 0.0
    entries = {("gate", "gate"): "cgg", ("gate", "drain"): "cgd", ("drain", "gate"): "cdg",
               ("drain", "drain"): "cdd"}
    for device in topology.devices:
        terminals = [terminal for terminal, at in zip(("drain", "gate", "source", "body"),
                                                      device.nodes) if at == node]
        if not terminals:
            continue
        if set(terminals) - {"gate", "drain"}:
            raise ModelError(f"{device.name} has its source or body on {node}")
        state = states[device.name]
        for row in terminals:
            for column in terminals:
                value = getattr(state, entries[(row, column)])
                total += value if row == column else -value
    return total


@dataclass(frozen=True)
class TurnOn:
    side: str
    seconds: float
    capacitance: float
    swing: float
    excess: float


def turn_on(model, design, op):
    """The boost's turn-on on each side: the time for its excess current to charge the gates
    and drains on a1 (or a2) through the voltage that node moves from rest to the steered
    state, with the capacitance taken as the mean of the two states. The slower side is
    returned."""
    point, gen, nodes = op["point"], op["gen"], op["nodes"]
    topology = design.topology
    d = design.devices
    vdd = point.vdd
    found = []
    for side, gate in GATES.items():
        drive = model.boost_drive(design, point, gen, side)
        steered = dict(op["states"])
        steered.update(drive["states"])
        for name, terminal in topology.terminals_on(gate):
            if terminal == "gate" and name not in drive["states"]:
                drain = topology.connections[name].drain
                steered[name] = model.state(d[name], point, vgs=drive["vsd"],
                                            vds=vdd - nodes[drain])
        rest = node_capacitance(topology, op["states"], gate)
        capacitance = (rest + node_capacitance(topology, steered, gate)) / 2
        swing = drive["vsd"] - (vdd - nodes[gate])
        diode = {"a1": "MD1", "a2": "MD2"}[gate]
        excess = drive["states"][diode].id
        if excess <= 0 or swing <= 0:
            raise ModelError(f"the boost on {gate} has no excess current to turn on at {point}")
        found.append(TurnOn(side, capacitance * swing / excess, capacitance, swing, excess))
    return max(found, key=lambda item: item.seconds)


@dataclass(frozen=True)
class Currents:
    """The large-signal currents of one point: the first stage's class-A current, the
    smaller of the tail and a folding source; the boost's current towards o1 with its pair
    fully steered, by side, and each output's current; the largest current of M1 and of M2;
    and M6's current with its gate at the folding node that feeds o1."""
    class_a: float
    boost: dict
    sink: float
    outputs: dict
    pair: dict


def pair_limits(design, tail, folds, outputs):
    """The largest current of M1 and of M2: the smaller of the tail and the current into its
    folding node (folds, by node) with the boost that the same input turns on injected there
    (outputs, side by side and output by output)."""
    found = {}
    for name, node, side in (("M1", "fb", "sink"), ("M2", "fa", "source")):
        extra = sum(KIND_SIGN[design.devices[output].kind] * outputs[side][output]
                    for output, at in outputs_of(design, side) if at == node)
        found[name] = min(tail, folds[node] + extra)
    return found


def currents(model, design, op):
    s = op["states"]
    tail = op["tail_current"]
    class_a = min(tail, s["M9"].id, s["M10"].id)
    outputs = {side: boost_side(model, design, op, side) for side in ("source", "sink")}
    boost = {side: sum(towards_o1(design, name, node) * outputs[side][name]
                       * (1.0 if side == "source" else -1.0)
                       for name, node in outputs_of(design, side))
             for side in outputs}
    pair = pair_limits(design, tail, {"fa": s["M9"].id, "fb": s["M10"].id}, outputs)
    sink = model.state(design.devices["M6"], op["point"], vgs=op["nodes"]["fb"],
                       vds=design.output_q).id
    return Currents(class_a, boost, sink, outputs, pair)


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
        # each side's outputs, each at its own node with the sign of its kind and its share
        # of the side's current towards o1
        self.injection = {}
        for side in ("source", "sink"):
            self.injection[side] = np.zeros(n)
            if not self.clipped or found.boost[side] <= 0:
                continue
            for name, node in outputs_of(design, side):
                share = found.outputs[side][name] / found.boost[side]
                self.injection[side][net.index[node]] += (
                    KIND_SIGN[design.devices[name].kind] * share)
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
                        free += boosted[side] * abs(current)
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
    first = min(found.pair["M1"] + found.boost["sink"], found.pair["M2"] + found.boost["source"])
    return {"first_stage": first / cc / 1e6, "output": output / 1e6}
