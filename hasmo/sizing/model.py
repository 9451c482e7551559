"""Operating point and small-signal figures of the OTA and cgm_bias from the device tables."""

import math
from dataclasses import dataclass, replace

from ..devices import passives
from ..devices.lookup import Tables
from ..devices.sweep import FINGER_W
from . import nodal
from .design import DEVICES, Device
from .nodal import ModelError

BOLTZMANN_OVER_Q = 8.617333e-5
SCALED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cdg", "cds", "cbg", "cbd", "cbs")
# the swing row's window on the gain of the gain -1 amplifier
SWING_WINDOW = 0.01
# the folding nodes, at which a boost output may inject
FOLDING = ("fa", "fb")
# the feed and diode of each NMOS cascode line of the generator
LINE_FEEDS = {"vbnt": ("MPT", "MDT"), "vbnm": ("MPM", "MDM")}
# device states kept for reuse; the searches ask for the same state many times over
STATE_MEMORY = 200_000


def falling_root(function, low, high, what, steps=100, tolerance=1e-9):
    """Root of a function that falls from positive at low to negative at high, by Brent's
    method: inverse quadratic or secant steps where they shrink the bracket fast enough,
    bisection elsewhere. The gaps it solves step to plus or minus one outside the range in
    which their devices have a state, and the bisection steps carry it across those."""
    f_low, f_high = function(low), function(high)
    if f_low <= 0:
        raise ModelError(f"{what}: no solution above {low:g} V")
    if f_high >= 0:
        raise ModelError(f"{what}: no solution below {high:g} V")
    previous, f_previous = low, f_low
    current, f_current = high, f_high
    block, f_block = previous, f_previous
    step = last = current - previous
    for _ in range(steps):
        if (f_previous > 0) != (f_current > 0):
            block, f_block = previous, f_previous
            step = last = current - previous
        if abs(f_block) < abs(f_current):
            previous, current, block = current, block, current
            f_previous, f_current, f_block = f_current, f_block, f_current
        delta = tolerance / 2
        half = (block - current) / 2
        if f_current == 0 or abs(half) < delta:
            return current
        if abs(last) > delta and abs(f_current) < abs(f_previous):
            if previous == block:
                trial = -f_current * (current - previous) / (f_current - f_previous)
            else:
                slope_previous = (f_previous - f_current) / (previous - current)
                slope_block = (f_block - f_current) / (block - current)
                trial = (-f_current * (f_block * slope_block - f_previous * slope_previous)
                         / (slope_block * slope_previous * (f_block - f_previous)))
            if 2 * abs(trial) < min(abs(last), 3 * abs(half) - delta):
                last, step = step, trial
            else:
                last = step = half
        else:
            last = step = half
        previous, f_previous = current, f_current
        current += step if abs(step) > delta else math.copysign(delta, half)
        f_current = function(current)
    raise ModelError(f"{what}: no root within {tolerance:g} V after {steps} steps")


def false_position(function, low, high, f_low=None, f_high=None, tolerance=1e-7, residual=0.0,
                   steps=100):
    """Root of a function with opposite signs at low and high (Illinois false position); it
    ends when the bracket is under tolerance or the value under residual."""
    f_low = function(low) if f_low is None else f_low
    f_high = function(high) if f_high is None else f_high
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
        if abs(f_middle) <= residual or high - low < tolerance:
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


@dataclass
class State:
    """One device at one operating point; currents and capacitances for its whole width."""
    device: Device
    vgs: float
    vds: float
    vsb: float
    values: dict

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None


class Model:
    def __init__(self, tables_root="build/devices"):
        self.root = tables_root
        self.tables = Tables(tables_root)
        self.cache = {}
        self.states = {}
        self.passive_terms = None

    # device states
    def state(self, device, point, *, vds, vsb=0.0, vgs=None, current=None):
        key = (device.kind, device.w, device.l, device.series, device.threshold, point, vds,
               vsb, vgs, current)
        found = self.states.get(key)
        if found is None:
            found = self.states[key] = self.solve_state(device, point, vds, vsb, vgs, current)
        if isinstance(found, ValueError):
            raise ModelError(f"{device.name} at {point}: {found}")
        return State(device, found["vgs"], vds, vsb, found)

    def solve_state(self, device, point, vds, vsb, vgs, current):
        """The table's quantities scaled to the device, or the table's error."""
        if len(self.states) >= STATE_MEMORY:
            self.states.clear()
        # a threshold offset is read as the table's device at a gate voltage moved by it
        shift = device.threshold
        kwargs = {"vgs": vgs - shift} if current is None else {"id_w": current / device.w}
        try:
            values = self.tables.state(DEVICES[device.kind], corner=point.process,
                                       temp=point.temp, l=device.l, vds=vds, vsb=vsb, **kwargs)
        except ValueError as error:
            return error
        values = dict(values, vgs=values["vgs"] + shift)
        # a series stack is taken as one device of the same length and 1/series of the width,
        # as in the long-channel limit
        scale = device.w / FINGER_W / device.series
        return {name: value * scale if name in SCALED else value
                for name, value in values.items()}

    def diode(self, device, point, current, vsb=0.0):
        """A diode-connected device: its gate voltage at a current, with VDS = VGS."""
        vgs = 0.6
        for _ in range(40):
            state = self.state(device, point, vds=vgs, vsb=vsb, current=current)
            if abs(state.vgs - vgs) < 1e-6:
                return state
            vgs = state.vgs
        return state

    @property
    def terms(self):
        """The passive terms of the table folder, read once."""
        if self.passive_terms is None:
            self.passive_terms = passives.read_terms(self.root)
        return self.passive_terms

    def resistance(self, length, point):
        return passives.resistor_value(self.terms, "res_high_po", point.res, point.temp, length)

    def capacitance(self, side, point):
        return passives.mim_value(self.terms, point.cap, point.temp, side, side)

    # the generator
    def generator(self, design, point):
        """Beta multiplier: MN1 diode, MN2 (K times wider) over RB, PMOS mirror MP1, MP2."""
        d = design.devices
        # a cascoded MN2 hangs on a cascode line, so that line's feed and diode count too
        names = ("MN1", "MN2", "MP1", "MP2")
        if "MN2C" in d:
            names += ("MN2C",) + LINE_FEEDS[design.topology.connections["MN2C"].gate]
        key = (point, design.bias_resistor_l,
               tuple((d[name].w, d[name].l, d[name].threshold) for name in names))
        if key not in self.cache:
            self.cache[key] = self.solve_generator(design, point)
        return self.cache[key]

    def solve_generator(self, design, point):
        d = design.devices
        resistance = self.resistance(design.bias_resistor_l, point)

        def solve(current):
            mp2 = self.diode(d["MP2"], point, current)
            vgs_n1 = 0.5
            for _ in range(20):
                mp1 = self.state(d["MP1"], point, vgs=mp2.vgs, vds=point.vdd - vgs_n1)
                mn1 = self.diode(d["MN1"], point, mp1.id)
                if abs(mn1.vgs - vgs_n1) < 1e-6:
                    break
                vgs_n1 = mn1.vgs
            source = current * resistance
            drain, cascode = self.core_drain(design, point, current, mp2.vgs)
            mn2 = self.state(d["MN2"], point, vds=drain - source, vsb=source, current=current)
            return mn1.vgs - mn2.vgs - source, (mp2, mp1, mn1, mn2, cascode, drain)

        # the bracket's top is cut back until every device of the core is on its table
        low, high = 1e-9, 50 * d["MN1"].current
        for _ in range(40):
            try:
                top = solve(high)[0]
                break
            except ModelError:
                high *= 0.8
        if solve(low)[0] <= 0 or top >= 0:
            raise ModelError(f"cgm_bias has no running state between {low:g} A and {high:g} A "
                             f"at {point}")
        for _ in range(50):
            middle = math.sqrt(low * high)
            error, states = solve(middle)
            if error > 0:
                low = middle
            else:
                high = middle
            if high / low < 1 + 1e-7:
                break
        mp2, mp1, mn1, mn2, cascode, drain = states
        found = {"MP2": mp2, "MP1": mp1, "MN1": mn1, "MN2": mn2}
        if cascode is not None:
            found["MN2C"] = cascode
        return {"current": mp2.id, "resistance": resistance, "vbn": mn1.vgs,
                "vbp": point.vdd - mp2.vgs, "vsg": mp2.vgs, "n2d": drain, "states": found}

    def core_drain(self, design, point, current, vsg):
        """MN2's drain voltage and the state of its cascode MN2C, or None without one. MN2C's
        gate is an NMOS cascode line, fed from the core's VSG into its diode."""
        d = design.devices
        vdd = point.vdd
        if "MN2C" not in d:
            return vdd - vsg, None
        feed_name, diode_name = LINE_FEEDS[design.topology.connections["MN2C"].gate]
        line = 0.6
        for _ in range(60):
            feed = self.state(d[feed_name], point, vgs=vsg, vds=vdd - line)
            update = self.diode(d[diode_name], point, feed.id).vgs
            if abs(update - line) < 1e-7:
                break
            line = update
        node = 0.2
        for _ in range(60):
            cascode = self.state(d["MN2C"], point, vds=vdd - vsg - node, vsb=node,
                                 current=current)
            update = line - cascode.vgs
            if update <= 0.005:
                raise ModelError(f"MN2C leaves MN2 no drain voltage at {point}")
            if abs(update - node) < 1e-7:
                break
            node = update
        return node, cascode

    def copy(self, device, point, gen, vds):
        """A current source of the generator's lines: PMOS gates on vbp, NMOS gates on vbn."""
        vgs = gen["vsg"] if device.kind == "p" else gen["vbn"]
        return self.state(device, point, vgs=vgs, vds=vds)

    def fed_diode(self, source, diode, point, gen, top):
        """A bias line: the diode carries what its current source gives at the diode's voltage.
        top(v) is the source's VDS for a diode voltage v."""
        volts = 0.6
        for _ in range(40):
            feed = self.copy(source, point, gen, top(volts))
            state = self.diode(diode, point, feed.id)
            if abs(state.vgs - volts) < 1e-6:
                break
            volts = state.vgs
        return feed, state

    # parts of the amplifier, each from the generator's lines
    def lines(self, design, point, gen):
        d = design.devices
        vdd = point.vdd
        states, nodes = {}, {"vbn": gen["vbn"], "vbp": gen["vbp"]}
        for feed_name, diode_name, node in (("MPT", "MDT", "vbnt"), ("MPM", "MDM", "vbnm"),
                                            ("MNP", "MDP", "vbpc")):
            feed, diode = self.fed_diode(d[feed_name], d[diode_name], point, gen,
                                         lambda v: vdd - v)
            states[feed_name], states[diode_name] = feed, diode
            nodes[node] = vdd - diode.vgs if node == "vbpc" else diode.vgs
        return states, nodes

    def tail(self, design, point, gen, nodes, steer, split=0.0):
        """M5 on vbn under M5c on vbnt, and the pair; steer puts the whole tail in M1 or M2,
        and split moves that share of the tail from M2 to M1 at the quiescent point."""
        d = design.devices

        def gap(vds5):
            m5 = self.copy(d["M5"], point, gen, vds5)
            m5c = self.state(d["M5c"], point, vds=0.2, vsb=vds5, current=m5.id)
            return nodes["vbnt"] - m5c.vgs - vds5

        vds5 = falling_root(gap, 0.005, min(nodes["vbnt"], 0.9), f"M5 under M5c at {point}")
        m5 = self.copy(d["M5"], point, gen, vds5)
        tail_current = m5.id
        shares = {0: (0.5 + split, 0.5 - split), 1: (1.0, 0.0), -1: (0.0, 1.0)}[steer]
        currents = {"M1": tail_current * shares[0], "M2": tail_current * shares[1]}
        conducting = [name for name in ("M1", "M2") if currents[name] > 0]
        # inp sits at the common mode, so M1 sets the tail when it conducts
        name = "M1" if "M1" in conducting else "M2"
        tail = design.input_cm - self.state(d[name], point, vds=0.6, current=currents[name]).vgs
        states = {"M5": m5,
                  "M5c": self.state(d["M5c"], point, vds=tail - vds5, vsb=vds5,
                                    current=tail_current)}
        return states, {"tail": tail, "t1": vds5}, currents, conducting

    def folding(self, design, point, gen, nodes, currents, drains=None, injected=None):
        """Folding sources on vbp with their PMOS cascodes on vbpc, bodies on the sources.
        drains gives the cascodes' drain voltages (x and o1) once they are known, and injected
        the boost current into each folding node as a function of the folding source's VSD."""
        d = design.devices
        vdd = point.vdd
        injected = injected or {}
        states, found, through = {}, {}, {}
        for source, cascode, pair, node in (("M9", "M11", "M2", "fa"), ("M10", "M12", "M1", "fb")):
            extra = injected.get(node, lambda vsd: 0.0)

            def gap(vsd):
                flow = self.copy(d[source], point, gen, vsd).id - currents[pair] + extra(vsd)
                if flow <= 0:
                    return 1.0
                vds = 0.5 if drains is None else vdd - vsd - drains[cascode]
                if vds < 0.01:
                    return -1.0
                try:
                    cas = self.state(d[cascode], point, vds=vds, current=flow)
                except ModelError:
                    return -1.0
                return vdd - nodes["vbpc"] - cas.vgs - vsd

            vsd = falling_root(gap, 0.005, vdd - nodes["vbpc"], f"{source} under {cascode} at {point}")
            fold = self.copy(d[source], point, gen, vsd)
            flow = fold.id - currents[pair] + extra(vsd)
            if flow <= 0:
                raise ModelError(f"{cascode} starves, {pair} takes all of {source} at {point}")
            states[source] = fold
            found[node] = vdd - vsd
            through[cascode] = flow
        return states, found, through

    def mirror(self, design, point, nodes, left, right):
        """Wide-swing NMOS mirror: M13 over M15 on the diode side, M14 over M16 onto o1."""
        d = design.devices
        def gap(vds15):
            try:
                x = self.state(d["M15"], point, vds=vds15, current=left).vgs
            except ModelError:
                # too little drain voltage for the current, so the root lies above
                return 1.0
            # nor can M13 carry it with its drain at or under its source, so the root lies below
            if x - vds15 < 0.01:
                return -1.0
            try:
                m13 = self.state(d["M13"], point, vds=x - vds15, vsb=vds15, current=left)
            except ModelError:
                return -1.0
            return nodes["vbnm"] - m13.vgs - vds15

        vds15 = falling_root(gap, 0.005, min(nodes["vbnm"], 1.0), f"M15 under M13 at {point}")
        m15 = self.state(d["M15"], point, vds=vds15, current=left)
        x = m15.vgs

        # M14's drain is o1, not x, so its source sits a little apart from M13's
        def gap(vds16):
            if nodes["o1"] - vds16 < 0.01:
                return -1.0
            try:
                m14 = self.state(d["M14"], point, vds=nodes["o1"] - vds16, vsb=vds16,
                                 current=right)
            except ModelError:
                return -1.0
            return nodes["vbnm"] - m14.vgs - vds16

        vds16 = falling_root(gap, 0.005, min(nodes["vbnm"], 1.0), f"M16 under M14 at {point}")
        states = {
            "M15": m15,
            "M13": self.state(d["M13"], point, vds=x - vds15, vsb=vds15, current=left),
            "M16": self.state(d["M16"], point, vgs=x, vds=vds16),
            "M14": self.state(d["M14"], point, vds=nodes["o1"] - vds16, vsb=vds16,
                              current=right),
        }
        return states, {"x": x, "m1n": vds15, "m2n": vds16}

    def output(self, design, point, gen):
        d = design.devices
        m7 = self.copy(d["M7"], point, gen, point.vdd - design.output_q)
        m6 = self.state(d["M6"], point, vds=design.output_q, current=m7.id)
        return {"M6": m6, "M7": m7}, {"o1": m6.vgs, "out": design.output_q}

    def operating_point(self, design, point, steer=0, balance=False):
        """steer = 0 for the quiescent point, +1 or -1 for the whole tail in M1 or in M2.
        A steered point holds the input side only, because o1 then leaves its quiescent value.
        With balance, the quiescent pair currents are split as a follower's loop splits them,
        so that M16 carries what M12 brings to o1 although x and o1 differ."""
        d = design.devices
        gen = self.generator(design, point)
        states = dict(gen["states"])
        line_states, nodes = self.lines(design, point, gen)
        states.update(line_states)
        output_states, output_nodes = self.output(design, point, gen)

        def first_stage(split, injected=None):
            found = dict(nodes)
            found.update(output_nodes)
            tail_parts = self.tail(design, point, gen, found, steer, split)
            found.update(tail_parts[1])
            drains = None
            # a second pass puts the PMOS cascodes at their own drain voltages
            for _ in range(2):
                fold_parts = self.folding(design, point, gen, found, tail_parts[2], drains,
                                          injected)
                found.update(fold_parts[1])
                through = fold_parts[2]
                mirror_parts = self.mirror(design, point, found, through["M11"], through["M12"])
                found.update(mirror_parts[1])
                drains = {"M11": found["x"], "M12": found["o1"]}
            return tail_parts, fold_parts, mirror_parts, found

        split = 0.0
        if balance and not steer:
            split = self.balance(first_stage, point)
        injected, outputs, gate = {}, {}, None
        if steer and design.topology.boost_at(FOLDING):
            injected, outputs, gate = self.boost_injected(design, point, gen, steer)
        (tail_states, _, currents, conducting), (fold_states, _, through), \
            (mirror_states, _), nodes = first_stage(split, injected)
        boosted, into = {}, {}
        for node, names in outputs.items():
            for name in names:
                boosted[name] = self.state(d[name], point, vgs=gate,
                                           vds=point.vdd - nodes[node])
                into[node] = into.get(node, 0.0) + boosted[name].id
        states.update(tail_states)
        states.update(fold_states)
        states["M11"] = self.state(d["M11"], point, vds=nodes["fa"] - nodes["x"],
                                   current=through["M11"])
        for name in conducting:
            drain = nodes["fb"] if name == "M1" else nodes["fa"]
            states[name] = self.state(d[name], point, vds=drain - nodes["tail"],
                                      current=currents[name])
        result = {"point": point, "steer": steer, "gen": gen, "nodes": nodes, "split": split,
                  "tail_current": tail_states["M5"].id, "conducting": conducting}
        if steer:
            states.update({name: mirror_states[name] for name in ("M13", "M15")})
            states.update(self.boost_steered(design, point, gen, steer))
            # a boost into fb reaches o1 through M12, with o1 held at its quiescent value
            if "fb" in into:
                states["M12"] = self.state(d["M12"], point, vds=nodes["fb"] - nodes["o1"],
                                           current=through["M12"])
                boosted["M12"] = states["M12"]
            states.update(boosted)
            result.update(states=states, boosted=tuple(boosted), injected=into)
            return result
        states.update(output_states)
        states.update(mirror_states)
        states["M12"] = self.state(d["M12"], point, vds=nodes["fb"] - nodes["o1"],
                                   current=through["M12"])
        boost = self.boost(design, point, gen, nodes)
        states.update(boost["states"])
        nodes.update(boost["rest"])
        startup = self.startup(design, point, gen)
        states.update(startup["states"])
        nodes["su"] = startup["su"]
        result.update(states=states, boost=boost, startup=startup)
        return result

    @staticmethod
    def balance(first_stage, point, tolerance=1e-7):
        """Share of the tail moved into M1 for which M16 carries M12's current. The error
        rises with the share, so a bracket is widened from zero and closed by regula falsi."""
        def error(split):
            _, (_, _, through), (mirror_states, _), _ = first_stage(split)
            return (mirror_states["M16"].id - through["M12"]) / through["M12"]

        start = error(0.0)
        if abs(start) < tolerance:
            return 0.0
        step = -1e-3 if start > 0 else 1e-3
        low, below = 0.0, start
        for _ in range(12):
            high, above = low + step, error(low + step)
            if (above > 0) != (below > 0):
                break
            low, below, step = high, above, 2 * step
        else:
            raise ModelError(f"the follower's pair split has no bracket at {point}")
        return false_position(error, low, high, below, above, tolerance=0.0,
                              residual=tolerance, steps=60)

    def startup(self, design, point, gen):
        """Running state of the start-up: MSU1 (gate on vss) against MSU2 (gate on vbn) sets
        su, and MSU3 (gate on su, from vbp to vss) must then be off."""
        d = design.devices
        vdd = point.vdd

        def gap(su):
            up = self.state(d["MSU1"], point, vgs=vdd, vds=vdd - su).id
            down = self.state(d["MSU2"], point, vgs=gen["vbn"], vds=su).id
            return up - down

        # a weak pull-up leaves su a fraction of a millivolt over vss
        su = falling_root(gap, 1e-5, vdd - 0.001, f"start-up node at {point}")
        states = {"MSU1": self.state(d["MSU1"], point, vgs=vdd, vds=vdd - su),
                  "MSU2": self.state(d["MSU2"], point, vgs=gen["vbn"], vds=su),
                  "MSU3": self.state(d["MSU3"], point, vgs=su, vds=gen["vbp"])}
        # the injector pulls vbp towards vss, so it can never tie vbp to vbn
        return {"su": su, "leak": states["MSU3"].id, "states": states}

    def boost_tail(self, design, point, gen, name, share):
        """MAT's state and its drain voltage with the given share of its current in one
        boost input device, whose gate is at the input common mode."""
        d = design.devices
        at = 0.1
        for _ in range(60):
            tail = self.copy(d["MAT"], point, gen, at)
            side = self.state(d[name], point, vds=1.0, vsb=at, current=tail.id * share)
            update = design.input_cm - side.vgs
            if update <= 0.005:
                raise ModelError(f"MAT has no drain voltage with {share:g} of its current in "
                                 f"{name} at {point}")
            if abs(update - at) < 1e-6:
                break
            at = update
        return tail, at

    def boost_steered(self, design, point, gen, steer):
        """MAT with the whole boost tail in one boost input device, as when the main pair is
        steered the same way."""
        tail, _ = self.boost_tail(design, point, gen, "MA1" if steer > 0 else "MA2", 1.0)
        return {"MAT": tail}

    def boost_drive(self, design, point, gen, side):
        """The boost with its whole tail in the input device of one side (inp or inn): MAT,
        that device, its threshold source and its diode, and the diode's source-gate voltage,
        which drives the PMOS outputs of that side."""
        d = design.devices
        vdd = point.vdd
        pair, source, diode = {"inp": ("MA1", "MS1", "MD1"), "inn": ("MA2", "MS2", "MD2")}[side]
        tail, at = self.boost_tail(design, point, gen, pair, 1.0)

        def gap(vsd):
            return (tail.id - self.copy(d[source], point, gen, vsd).id
                    - self.state(d[diode], point, vgs=vsd, vds=vsd).id)

        vsd = falling_root(gap, 0.001, vdd - at - 0.05, f"boost diode steered at {point}")
        states = {"MAT": tail,
                  pair: self.state(d[pair], point, vds=vdd - vsd - at, vsb=at, current=tail.id),
                  source: self.copy(d[source], point, gen, vsd),
                  diode: self.state(d[diode], point, vgs=vsd, vds=vsd)}
        return {"vsd": vsd, "node": at, "states": states}

    def boost_outputs(self, design, point, gen, side, voltages):
        """Each boost output that the side turns on, with the boost fully steered, at the
        voltage of its node in voltages; an NMOS output is driven through the sink mirror."""
        d = design.devices
        topology = design.topology
        vdd = point.vdd
        vsd = self.boost_drive(design, point, gen, side)["vsd"]
        found = {}
        for name, node in topology.boost:
            if topology.boost_inputs[name] != side:
                continue
            if d[name].kind == "p":
                found[name] = self.state(d[name], point, vgs=vsd, vds=vdd - voltages[node])
                continue

            def sink(level):
                return (self.state(d["MO1"], point, vgs=vsd, vds=vdd - level).id
                        - self.state(d["MND"], point, vgs=level, vds=level).id)

            level = falling_root(sink, 0.05, vdd - 0.05, f"boost sink mirror steered at {point}")
            found[name] = self.state(d[name], point, vgs=level, vds=voltages[node])
        return found

    def boost_injected(self, design, point, gen, steer):
        """The boost current into each folding node with the pair and the boost steered, as a
        function of the VSD of that node's folding source, so that each output is taken at
        the node's own steered voltage."""
        d = design.devices
        side = "inp" if steer > 0 else "inn"
        vdd = point.vdd
        vsd = self.boost_drive(design, point, gen, side)["vsd"]
        found = {}
        for name, node in design.topology.boost_at(FOLDING):
            if design.topology.boost_inputs[name] != side:
                continue
            if d[name].kind != "p":
                raise ModelError(f"{name}: an NMOS boost output on a folding node is not modelled")
            found.setdefault(node, []).append(name)

        def injection(names):
            return lambda source_vsd: sum(
                self.state(d[name], point, vgs=vsd, vds=source_vsd).id for name in names)

        return {node: injection(names) for node, names in found.items()}, found, vsd

    def boost(self, design, point, gen, nodes):
        d = design.devices
        vdd = point.vdd
        tail, at = self.boost_tail(design, point, gen, "MA1", 0.5)
        share = tail.id / 2

        # at rest the threshold source runs in triode and carries the pair's share, with
        # the diode nearly off across it
        def gap(vsd):
            return (share - self.copy(d["MS1"], point, gen, vsd).id
                    - self.state(d["MD1"], point, vgs=vsd, vds=vsd).id)

        vsd = falling_root(gap, 0.001, vdd - at - 0.05, f"MS1 at rest at {point}")
        states = {"MAT": tail}
        for name, source, diode in (("MA1", "MS1", "MD1"), ("MA2", "MS2", "MD2")):
            states[name] = self.state(d[name], point, vds=vdd - vsd - at, vsb=at, current=share)
            states[source] = self.copy(d[source], point, gen, vsd)
            states[diode] = self.state(d[diode], point, vgs=vsd, vds=vsd)

        rest = {"a1": vdd - vsd, "a2": vdd - vsd}
        if "MND" in d:
            def sink(node):
                leak = self.state(d["MO1"], point, vgs=vsd, vds=vdd - node).id
                return leak - self.state(d["MND"], point, vgs=node, vds=node).id

            # below a millivolt the sink mirror is off, and its diode is taken at that millivolt
            nd = 0.001
            if sink(nd) > 0:
                nd = falling_root(sink, nd, 0.6, f"boost sink mirror at rest at {point}")
            states["MO1"] = self.state(d["MO1"], point, vgs=vsd, vds=vdd - nd)
            states["MND"] = self.state(d["MND"], point, vgs=nd, vds=nd)
            rest["nd"] = nd
        # PMOS outputs mirror the boost diodes and NMOS ones the sink mirror, each into the
        # node that the topology gives it, at that node's voltage
        for name, node in design.topology.boost:
            if d[name].kind == "p":
                states[name] = self.state(d[name], point, vgs=vsd, vds=vdd - nodes[node])
            else:
                states[name] = self.state(d[name], point, vgs=rest["nd"], vds=nodes[node])
        # the threshold source as it would carry its current, out of its triode state at rest
        threshold = self.copy(d["MS1"], point, gen, 0.3)
        return {"tail": tail.id, "threshold": threshold.id, "source": threshold, "node": at,
                "rest": rest, "states": states}

    # small-signal figures
    def figures(self, design, op):
        """The open-loop and rejection figures from the nodal solve, the second-stage poles
        that the sizing aims at, and the large-signal figures."""
        s = op["states"]
        point = op["point"]
        topology = design.topology
        cc = self.capacitance(design.cc_side, point)
        rz = self.resistance(design.zero_resistor_l, point) if topology.rz else None
        cl = design.cl
        found = nodal.figures(self, design, op)

        # first-stage output and output, for p2 and Rz
        c1 = sum(node_capacitances(topology, s, topology.first_stage))
        c2 = sum(node_capacitances(topology, s, topology.output), cl)
        gm6 = s[topology.driver].gm
        p2 = gm6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)

        # cascoded tail
        m5, m5c = s["M5"], s["M5c"]
        r_ss = (1 / m5c.gds) * (1 + (m5c.gm + m5c.gmb) / m5.gds) + 1 / m5.gds

        # power, and the slewing aims of the sizing: the first stage's current with the boost's
        # excess times its mirror ratio over Cc, and I7 over CL and Cc. The slew reading and
        # its bounds come from slew.py, and the output swing from swing(), both apart.
        boost = op["boost"]
        excess = max(boost["tail"] - boost["threshold"], 0.0)
        class_a = min(op["tail_current"], s["M9"].id) / cc
        boosted = class_a + excess * design.extra["boost_gain"] / cc
        second = s["M7"].id / (cl + cc)
        power = point.vdd * self.supply_current(design, op)
        found.update({"power": power * 1e6,
                      "detail": {"gm1": s["M1"].gm, "gm6": gm6, "cc": cc, "rz": rz, "c1": c1,
                                 "c2": c2, "p2": p2, "r_ss": r_ss,
                                 "output_edge": second / 1e6, "first_edge": boosted / 1e6}})
        return found

    def swing(self, design, point, window=SWING_WINDOW, coarse=0.1, fine=1e-3):
        """Output swing as the swing bench reads it: twice the smaller distance from the
        quiescent output to the first output voltage at which the incremental gain of the
        gain -1 amplifier, -A / (A + 2) with A the open-loop gain there, leaves its value at
        the quiescent output by more than the window. A point without an operating point
        is outside."""

        def open_loop(v):
            moved = replace(design, output_q=v)
            op = self.operating_point(moved, point, balance=True)
            net = nodal.network(self, moved, op)
            return abs(net.solve(nodal.LOW_FREQUENCY, nodal.STIMULI["differential"]))

        centre = open_loop(design.output_q)

        def inside(v):
            try:
                gain = open_loop(v)
            except ModelError:
                return False
            return 2 * abs(gain - centre) / (centre * (gain + 2)) <= window

        edges = []
        for rail in (point.vdd, 0.0):
            room = abs(rail - design.output_q)
            sign = 1 if rail > design.output_q else -1
            low = 0.0
            high = min(coarse, room)
            while high < room and inside(design.output_q + sign * high):
                low, high = high, min(high + coarse, room)
            # the rail itself is outside: M6 or M7 has no voltage across it there
            while high - low > fine:
                middle = (low + high) / 2
                if inside(design.output_q + sign * middle):
                    low = middle
                else:
                    high = middle
            edges.append((low + high) / 2)
        return 2 * min(edges)

    def supply_current(self, design, op):
        s = op["states"]
        return sum(s[name].id for name in design.topology.supply_branches) + op["boost"]["tail"]


def node_capacitances(topology, states, node):
    """cdd of every drain on a node and cgs of every gate, in the topology's order."""
    for name, terminal in topology.terminals_on(node):
        yield states[name].cdd if terminal == "drain" else states[name].cgs


# the model of each table folder, one per process
MODELS = {}


def shared_model(root):
    if root not in MODELS:
        MODELS[root] = Model(root)
    return MODELS[root]
