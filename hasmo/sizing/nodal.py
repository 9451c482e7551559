"""Small-signal nodal solve of the whole OTA and cgm_bias at one operating point, from the
device states of the tables: open-loop response, rejection and their mismatch lines."""

import math
from dataclasses import replace

import numpy as np

# sources on the ports of ota for each gain
STIMULI = {
    "differential": {"inp": 0.5, "inn": -0.5},
    "common": {"inp": 1.0, "inn": 1.0},
    "vdd": {"vdd": 1.0},
    "vss": {"vss": 1.0},
}
# matched pairs whose imbalance turns a common-mode or supply signal into a differential one
PAIRS = (("M1", "M2"), ("M9", "M10"), ("M11", "M12"), ("M13", "M14"), ("M15", "M16"))
LOW_FREQUENCY = 1.0
SWEEP = (1e-2, 1e10, 20)  # start, stop (Hz) and points per decade of the crossing search


class ModelError(RuntimeError):
    pass


class Network:
    """Conductances and capacitances between nodes, ready to solve at any frequency. The
    ports of ota but its output are held by sources."""

    def __init__(self, topology, op, resistances, cc, cl, driven=None, conductances=()):
        """driven names the nodes held by sources in place of the ports, and conductances
        adds (first, second, siemens) branches, such as a testbench's feedback network."""
        states = op["states"]
        missing = sorted(set(topology.connections) - set(states))
        if missing:
            raise ModelError(f"no operating point for {', '.join(missing)} at {op['point']}")
        self.output = topology.output
        self.driven = tuple(driven if driven is not None else
                            (port for port in topology.ota_ports if port != self.output))
        names = sorted({node for device in topology.devices for node in device.nodes}
                       | {node for resistor in topology.resistors
                          for node in (resistor.first, resistor.second)}
                       | set(topology.cc)
                       | {node for first, second, _ in conductances for node in (first, second)})
        self.free = [node for node in names if node not in self.driven]
        self.index = {node: k for k, node in enumerate(self.free)}
        self.size = len(self.free)
        self.conductance = np.zeros((self.size, self.size + len(self.driven)))
        self.capacitance = np.zeros_like(self.conductance)
        self.column = dict(self.index)
        self.column.update({node: self.size + k for k, node in enumerate(self.driven)})
        for device in topology.devices:
            self.mos(device.nodes, self.parameters(states[device.name]))
        for resistor in topology.resistors:
            self.branch(self.conductance, resistor.first, resistor.second,
                        1 / resistances[resistor.name])
        for first, second, value in conductances:
            self.branch(self.conductance, first, second, value)
        self.branch(self.capacitance, *topology.cc, cc)
        self.branch(self.capacitance, self.output, "vss", cl)

    @staticmethod
    def parameters(state):
        names = ("gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbg", "cbd", "cbs")
        values = {name: getattr(state, name) for name in names}
        values["gmb"] = abs(values["gmb"])
        return values

    def add(self, matrix, row, column, value):
        if row in self.index:
            matrix[self.index[row], self.column[column]] += value

    def branch(self, matrix, first, second, value):
        for row, sign in ((first, 1), (second, -1)):
            self.add(matrix, row, first, sign * value)
            self.add(matrix, row, second, -sign * value)

    def mos(self, nodes, p):
        drain, gate, source, body = nodes
        # drain current gm vgs + gds vds + gmb vbs, into the drain and out of the source
        for row, sign in ((drain, 1), (source, -1)):
            for column, value in ((gate, p["gm"]), (source, -p["gm"] - p["gds"] - p["gmb"]),
                                  (drain, p["gds"]), (body, p["gmb"])):
                self.add(self.conductance, row, column, sign * value)

        # charge derivatives over gate, drain, source and body; each row sums to zero, and
        # the source row is what the others leave
        g_row = (p["cgg"], -p["cgd"], -p["cgs"], p["cgd"] + p["cgs"] - p["cgg"])
        d_row = (-p["cdg"], p["cdd"], -p["cds"], p["cdg"] - p["cdd"] + p["cds"])
        b_row = (-p["cbg"], -p["cbd"], -p["cbs"], p["cbg"] + p["cbd"] + p["cbs"])
        s_row = tuple(-(g + d + b) for g, d, b in zip(g_row, d_row, b_row))
        matrix = (g_row, d_row, s_row, b_row)
        terminals = (gate, drain, source, body)
        for row, values in zip(terminals, matrix):
            for column, value in zip(terminals, values):
                self.add(self.capacitance, row, column, value)

    def sources(self, stimulus):
        driven = np.zeros(len(self.driven), dtype=complex)
        for name, value in stimulus.items():
            if name not in self.driven:
                raise ModelError(f"{name} is not a driven port of ota")
            driven[self.driven.index(name)] = value
        return driven

    def solve(self, frequency, stimulus, node=None):
        matrix = self.conductance + 2j * math.pi * frequency * self.capacitance
        right = -matrix[:, self.size:] @ self.sources(stimulus)
        try:
            voltages = np.linalg.solve(matrix[:, :self.size], right)
        except np.linalg.LinAlgError:
            raise ModelError("the small-signal network is singular") from None
        return voltages[self.index[node or self.output]]

    def response(self, frequencies, stimulus, node=None):
        """The same as solve at many frequencies, as one batched solve."""
        frequencies = np.asarray(frequencies, dtype=float)
        matrices = (self.conductance
                    + (2j * math.pi * frequencies)[:, None, None] * self.capacitance)
        right = -matrices[:, :, self.size:] @ self.sources(stimulus)
        try:
            voltages = np.linalg.solve(matrices[:, :, :self.size], right[..., None])
        except np.linalg.LinAlgError:
            raise ModelError("the small-signal network is singular") from None
        return voltages[:, self.index[node or self.output], 0]


def network(model, design, op, **bench):
    """The network of the OTA at an operating point; bench holds Network's driven and
    conductances for a testbench around it."""
    point = op["point"]
    lengths = design.resistor_lengths
    resistances = {resistor.name: model.resistance(lengths[resistor.name], point)
                   for resistor in design.topology.resistors}
    return Network(design.topology, op, resistances, model.capacitance(design.cc_side, point),
                   design.cl, **bench)


def crossings(magnitude):
    """How often a swept gain magnitude passes through one, in either direction."""
    above = np.asarray(magnitude) > 1
    return int(np.count_nonzero(above[1:] != above[:-1]))


def crossing(net):
    """Unity-gain frequency and phase margin of the differential open-loop gain. As the
    open-loop bench reads it, the margin is 0 where the gain crosses one more than once on
    the sweep, because a gain that comes back above one can ring whatever the margin."""
    start, stop, per_decade = SWEEP
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequencies = np.logspace(math.log10(start), math.log10(stop), count)
    gains = net.response(frequencies, STIMULI["differential"])
    magnitude = np.abs(gains)
    phase = np.unwrap(np.angle(gains))
    if magnitude[0] <= 1:
        raise ModelError(f"the open-loop gain is under one at {start:g} Hz")
    below = np.flatnonzero(magnitude <= 1)
    if not below.size:
        raise ModelError(f"the open-loop gain is still over one at {stop:g} Hz")
    upper = int(below[0])
    low, high = frequencies[upper - 1], frequencies[upper]
    for _ in range(40):
        middle = math.sqrt(low * high)
        if abs(net.solve(middle, STIMULI["differential"])) > 1:
            low = middle
        else:
            high = middle
    unity = math.sqrt(low * high)
    # the phase at the crossing, unwrapped from the last swept point below it
    lag = phase[upper - 1] + np.angle(net.solve(unity, STIMULI["differential"])
                                      / gains[upper - 1])
    if crossings(magnitude) > 1:
        return unity, 0.0
    return unity, 180 + math.degrees(lag - phase[0])


def rejection(net):
    """Gains at the low frequency: differential, and from the common mode and each supply."""
    return {name: net.solve(LOW_FREQUENCY, stimulus) for name, stimulus in STIMULI.items()}


def figures(model, design, op):
    net = network(model, design, op)
    unity, margin = crossing(net)
    gains = rejection(net)
    adm = abs(gains["differential"])
    return {"gbw": unity / 1e6, "phase_margin": margin, "dc_gain": 20 * math.log10(adm),
            "cmrr": 20 * math.log10(adm / abs(gains["common"])),
            "psrr_vdd": 20 * math.log10(adm / abs(gains["vdd"])),
            "psrr_vss": 20 * math.log10(adm / abs(gains["vss"]))}


def shifted(design, name, volts):
    """A copy of the design with one device's threshold moved by volts, so that it needs that
    much more gate voltage for its current, as mismatch moves it."""
    devices = dict(design.devices)
    devices[name] = replace(devices[name], threshold=devices[name].threshold + volts)
    return replace(design, devices=devices)


def mismatch_lines(model, design, op, sigmas_of, count, step=1e-3):
    """Rejection under mismatch at count sigma. The second device of each pair has its
    threshold moved by +-step (V), the operating point and the follower's pair split are
    solved again with it, and the slope of each gain times the sigma of the pair's threshold
    difference adds in quadrature on top of the nominal gain. sigmas_of(state) gives that
    sigma (V); returns dB per figure and each pair's part."""
    point = op["point"]
    nominal = rejection(network(model, design, op))
    parts = {name: {} for name in ("common", "vdd", "vss")}
    for first, second in PAIRS:
        gains = []
        for sign in (1, -1):
            moved = shifted(design, second, sign * step)
            found = model.operating_point(moved, point, balance=True)
            gains.append(rejection(network(model, moved, found)))
        sigma = sigmas_of(op["states"][second])
        for name in parts:
            slope = (gains[0][name] - gains[1][name]) / (2 * step)
            parts[name][first + "/" + second] = abs(slope) * sigma
    adm = abs(nominal["differential"])
    lines = {}
    for name, label in (("common", "cmrr"), ("vdd", "psrr_vdd"), ("vss", "psrr_vss")):
        spread = math.sqrt(sum(value ** 2 for value in parts[name].values()))
        lines[label] = 20 * math.log10(adm / (abs(nominal[name]) + count * spread))
    return lines, parts
