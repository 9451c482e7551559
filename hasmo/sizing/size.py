"""python3 -m hasmo size: sizes the OTA and cgm_bias from the tables, checks and predicts."""

import csv
import json
import math
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..devices import passives
from ..devices.spice import model_library
from ..devices.sweep import FINGER_W
from . import checks, nodal, slew, startup
from .design import DEVICES, Design, Device, design_json, fingers_for
from .model import FOLDING, MODELS, Model, ModelError, shared_model
from .spec import DesignError, Limits, need, read_design
from .topology import TopologyError, named_by

FIGURES = ("gbw", "phase_margin", "dc_gain", "cmrr", "psrr_vdd", "psrr_vss", "output_swing",
           "slew_rate", "slew_linear", "power")
# figures of the step model, the two slewing bounds among them
SLEW = ("slew_rate", "slew_linear", "slew_bound_first_stage", "slew_bound_output")
REJECTION = ("cmrr", "psrr_vdd", "psrr_vss")
# injector current while the generator runs, over the bias current
STARTUP_LEAK = 0.01
UNITS = {"gbw": "MHz", "phase_margin": "deg", "dc_gain": "dB", "cmrr": "dB", "psrr_vdd": "dB",
         "psrr_vss": "dB", "output_swing": "V", "slew_rate": "V/us", "slew_linear": "V/us",
         "power": "uW"}
# boost current into the folding nodes at rest, over the tail current
BOOST_LEAK = 0.01
# the devices widened together when one of them has too little room with the boost steered:
# a folding source short of room widens the PMOS cascodes, which lowers its drain, and the
# mirror's diode side widens the whole mirror, whose cascode line is then searched again
MIRROR = ("M13", "M14", "M15", "M16")
GROWN = {"M9": ("M11", "M12"), "M10": ("M11", "M12"), "M11": ("M11", "M12"),
         "M12": ("M11", "M12"), "M13": MIRROR, "M15": MIRROR,
         "MO1": ("MD1", "MD2", "MO1", "MO2"), "MO2": ("MD1", "MD2", "MO1", "MO2")}
# devices that the sizing makes only where the description has them
OPTIONAL = ("MND", "MNO", "MN2C")
# the pending row under which a slew reading under its row is written, with the miss printed
SLEW_PENDING = "ota:spec:slew_rate/schematic"
# the project's row under which supply rejection lines under their rows are written
LINE_PENDING = "hasmo:draw:psrr_mismatch"
SUPPLY_LINES = ("psrr_vdd", "psrr_vss")


def width(current, density):
    return fingers_for(current / density) * FINGER_W


def in_steps(width, step):
    """A width cut down to a whole number of units of step fingers (at least one unit), for
    the ABBA over BAAB pattern of the pair; a narrower pair loads the folding nodes less."""
    units = max(1, math.floor(width / FINGER_W / step + 1e-9))
    return units * step * FINGER_W


def override(data, key, value, path):
    """Sets a dotted key of the sizing input (targets.cc_pf, devices.fold.ratio) that the
    input already holds, to the same kind of value; a key it lacks fails, so that a misspelt
    one is not sized as a new entry."""
    *sections, last = key.split(".")
    table = data
    for section in sections:
        table = table.get(section)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: the override {key} names no table of the input")
    if last not in table or isinstance(table[last], dict):
        raise DesignError(f"{path}: the override {key} names no value of the input")
    before = table[last]
    numbers = (int, float)
    if isinstance(before, bool) or isinstance(value, bool) or (
            not (isinstance(before, numbers) and isinstance(value, numbers))
            and type(before) is not type(value)):
        raise DesignError(f"{path}: the override {key} = {value!r} is not of the kind of "
                          f"{before!r}")
    table[last] = value


def group(data, path, name):
    devices = data["devices"]
    if not isinstance(devices.get(name), dict):
        raise DesignError(f"{path}: [devices.{name}] is missing")
    return devices[name]


class Sizer:
    def __init__(self, design_path, limits_path="signoff/ota.limits.toml", tables="build/devices",
                 kit="sky130A", jobs=1, pending="signoff/pending", overrides=None):
        self.path = Path(design_path)
        self.pending = Path(pending)
        self.data = read_design(design_path)
        for key, value in (overrides or {}).items():
            override(self.data, key, value, self.path)
        self.topology = named_by(self.path, self.data)
        self.limits = Limits(limits_path)
        self.model = Model(tables)
        self.tables = self.model.tables
        self.nominal = self.limits.typical()
        self.points = self.limits.points()
        self.root = tables
        self.library = model_library(kit)
        self.cc_aim = self.target("cc_pf")
        self.jobs = max(1, jobs)
        self.pool = None
        # workers forked later find the tables already read
        MODELS[self.root] = self.model

    def across(self, function, design, points, *arguments):
        """function(root, design, point, *arguments) at each point, in worker processes when
        there are several."""
        count = len(points)
        columns = [[self.root] * count, [design] * count, points]
        columns += [[argument] * count for argument in arguments]
        if self.jobs == 1:
            return list(map(function, *columns))
        if self.pool is None:
            self.pool = ProcessPoolExecutor(max_workers=self.jobs)
        return list(self.pool.map(function, *columns, chunksize=max(1, count // self.jobs)))

    def over(self, design, points, balance=False):
        """(operating point, figures) at each point; a point without an operating point gives
        its ModelError."""
        return self.across(figures_at, design, points, balance)

    def close(self):
        if self.pool is not None:
            self.pool.shutdown()
            self.pool = None

    def target(self, key, section="targets"):
        return need(self.data[section], key, f"{self.path} [{section}]")

    def choice(self, name, key):
        return need(group(self.data, self.path, name), key, f"{self.path} [devices.{name}]")

    def density(self, kind, gm_id, l, vds, vsb=0.0):
        try:
            return self.tables.lookup(DEVICES[kind], "id/w", corner="tt", temp=27, gm_id=gm_id,
                                      l=l, vds=vds, vsb=vsb)
        except ValueError as error:
            raise DesignError(f"{self.path}: {error}") from None

    def mim_side(self, capacitance):
        low, high = 1.0, 200.0
        for _ in range(60):
            middle = (low + high) / 2
            if passives.mim_value(self.model.terms, "nom", 27, middle, middle) < capacitance:
                low = middle
            else:
                high = middle
        return round(high, 2)

    def resistor_length(self, resistance):
        low, high = 0.5, 2000.0
        for _ in range(60):
            middle = (low + high) / 2
            if passives.resistor_value(self.model.terms, "res_high_po", "nom", 27,
                                       middle) < resistance:
                low = middle
            else:
                high = middle
        return round(high, 2)

    # first cut at the typical point
    def first_cut(self):
        t = self.target
        gm1 = 2 * math.pi * t("gbw_typical_mhz") * 1e6 * t("cc_pf") * 1e-12
        devices = {}
        connections = self.topology.connections

        def add(name, kind, w, l, block, role, current):
            if name not in connections:
                if name not in OPTIONAL:
                    raise TopologyError(f"{self.topology.path}: the sizing needs {name}, which "
                                        "the description lacks")
                return
            devices[name] = Device(name, kind, w, l, block, role, current)

        # input pair
        pair_gm_id, pair_l = self.choice("pair", "gm_id"), self.choice("pair", "l")
        drain_current = gm1 / pair_gm_id
        pair_w = in_steps(width(drain_current, self.density("n", pair_gm_id, pair_l, 1.0)), 4)
        for name, gate in (("M1", "inp"), ("M2", "inn")):
            add(name, "n", pair_w, pair_l, "ota", f"input pair, gate {gate}", drain_current)
        tail_current = 2 * drain_current

        # generator core; M5 and the NMOS copies share MN1's length and density
        bias = self.data["bias"]
        core = need(bias, "core_current_ua", f"{self.path} [bias]") * 1e-6
        k_ratio = need(bias, "k_ratio", f"{self.path} [bias]")
        tail_gm_id, tail_l = self.choice("tail", "gm_id"), self.choice("tail", "l")
        n_density = self.density("n", tail_gm_id, tail_l, 0.5)
        fold_gm_id, fold_l = self.choice("fold", "gm_id"), self.choice("fold", "l")
        p_density = self.density("p", fold_gm_id, fold_l, 0.5)
        mn1 = width(core, n_density)
        add("MN1", "n", mn1, tail_l, "cgm_bias", "beta multiplier, diode", core)
        add("MN2", "n", mn1 * k_ratio, tail_l, "cgm_bias", "beta multiplier, K times MN1", core)
        mp = width(core, p_density)
        # a cascode on a line holds MN2's drain against the supply; its width is searched
        # after the lines, from eight fingers, which leave MN2 room on a low line
        add("MN2C", "n", 8 * FINGER_W, self.choice("mirror_cascode", "l"), "cgm_bias",
            "beta multiplier, cascode of MN2", core)
        add("MP1", "p", mp, fold_l, "cgm_bias", "PMOS mirror into MN1", core)
        add("MP2", "p", mp, fold_l, "cgm_bias", "PMOS mirror, diode", core)

        def n_copy(current):
            return fingers_for(mn1 * current / core) * FINGER_W

        def p_copy(current):
            return fingers_for(mp * current / core) * FINGER_W

        # a copy on another length takes its width from its density at the line's voltage
        point = self.nominal
        gate = self.model.diode(Device("MP2", "p", mp, fold_l, "", ""), point, core).vgs

        def p_line(current, l, vds):
            density = self.tables.at_vgs(DEVICES["p"], "id/w", corner="tt", temp=27, vgs=gate,
                                         l=l, vds=vds)
            return width(current, density)

        # tail
        add("M5", "n", n_copy(tail_current), tail_l, "ota", "tail source", tail_current)
        cascode_gm_id, cascode_l = self.choice("tail_cascode", "gm_id"), self.choice("tail_cascode", "l")
        add("M5c", "n", width(tail_current, self.density("n", cascode_gm_id, cascode_l, 0.2, 0.15)),
            cascode_l, "ota", "tail cascode", tail_current)

        # folding sources, PMOS cascodes, NMOS mirror
        fold_current = self.choice("fold", "ratio") * tail_current
        for name in ("M9", "M10"):
            add(name, "p", p_copy(fold_current), fold_l, "ota", "folding source", fold_current)
        through = fold_current - drain_current
        gm_id, l = self.choice("pmos_cascode", "gm_id"), self.choice("pmos_cascode", "l")
        for name in ("M11", "M12"):
            add(name, "p", width(through, self.density("p", gm_id, l, 0.5)), l, "ota",
                "PMOS cascode in its own n-well", through)
        gm_id, l = self.choice("mirror_cascode", "gm_id"), self.choice("mirror_cascode", "l")
        for name in ("M13", "M14"):
            add(name, "n", width(through, self.density("n", gm_id, l, 0.3, 0.2)), l, "ota",
                "mirror cascode", through)
        gm_id, l = self.choice("mirror", "gm_id"), self.choice("mirror", "l")
        for name in ("M15", "M16"):
            add(name, "n", width(through, self.density("n", gm_id, l, 0.2)), l, "ota",
                "mirror", through)

        # output stage
        driver = self.choice("driver", "current_ua") * 1e-6
        gm_id, l = self.choice("driver", "gm_id"), self.choice("driver", "l")
        add("M6", "n", width(driver, self.density("n", gm_id, l, 0.9)), l, "ota",
            "second stage", driver)
        load_l = self.choice("driver", "load_l")
        add("M7", "p", p_line(driver, load_l, 0.9), load_l, "ota", "second-stage load", driver)

        # bias lines: a source from the generator into a diode
        lines = {name: need(bias, key, f"{self.path} [bias]") * 1e-6
                 for name, key in (("MPT", "tail_line_ua"), ("MPM", "mirror_line_ua"),
                                   ("MNP", "pmos_line_ua"))}
        feed_l = need(bias, "feed_l", f"{self.path} [bias]")
        add("MPT", "p", p_line(lines["MPT"], feed_l, 1.0), feed_l, "cgm_bias",
            "feed of the tail cascode line", lines["MPT"])
        add("MPM", "p", p_line(lines["MPM"], feed_l, 1.0), feed_l, "cgm_bias",
            "feed of the mirror cascode line", lines["MPM"])
        add("MNP", "n", n_copy(lines["MNP"]), tail_l, "cgm_bias", "sink of the PMOS cascode line",
            lines["MNP"])
        # the diodes run in strong inversion on long channels above their cascodes, and
        # their widths are searched at the worst point of each stack
        l = need(bias, "nmos_line_diode_l", f"{self.path} [bias]")
        add("MDT", "n", FINGER_W, l, "cgm_bias", "tail cascode line, diode", lines["MPT"])
        add("MDM", "n", FINGER_W, l, "cgm_bias", "mirror cascode line, diode", lines["MPM"])
        l = need(bias, "pmos_line_diode_l", f"{self.path} [bias]")
        add("MDP", "p", FINGER_W, l, "cgm_bias", "PMOS cascode line, diode", lines["MNP"])

        # slew boost: auxiliary pair against threshold sources, mirrored onto o1
        boost_tail = self.choice("boost", "tail_ratio") * tail_current
        threshold = self.choice("boost", "threshold") * boost_tail
        gain = self.choice("boost", "gain")
        gm_id, l = self.choice("boost", "gm_id"), self.choice("boost", "l")
        add("MAT", "n", n_copy(boost_tail), tail_l, "ota", "boost tail", boost_tail)
        aux = width(boost_tail / 2, self.density("n", gm_id, l, 1.0))
        add("MA1", "n", aux, l, "ota", "boost pair, gate inp", boost_tail / 2)
        add("MA2", "n", aux, l, "ota", "boost pair, gate inn", boost_tail / 2)
        source_l = self.choice("boost", "source_l")
        for name in ("MS1", "MS2"):
            add(name, "p", p_line(threshold, source_l, 0.3), source_l, "ota",
                "boost threshold source", threshold)
        excess = boost_tail - threshold
        mirror_l = self.choice("boost", "mirror_l")
        # the diodes run at the folding sources' density unless the input gives their own
        mirror_gm_id = group(self.data, self.path, "boost").get("mirror_gm_id", fold_gm_id)
        diode = width(excess, self.density("p", mirror_gm_id, mirror_l, 0.5))
        for name in ("MD1", "MD2"):
            add(name, "p", diode, mirror_l, "ota", "boost diode", 0.0)
        out = fingers_for(diode * gain) * FINGER_W
        drives = dict(self.topology.boost)
        add("MO1", "p", out, mirror_l, "ota",
            f"boost output into {drives['MO1']}" if "MO1" in drives
            else "boost output into the sink mirror", 0.0)
        add("MO2", "p", out, mirror_l, "ota", f"boost output into {drives.get('MO2', 'o1')}",
            0.0)
        # the sink mirror runs at the main mirror's density and length unless the input
        # gives the boost its own sink length, at the boost diodes' density
        sink_l = group(self.data, self.path, "boost").get("sink_l")
        if sink_l is None:
            gm_id, l = self.choice("mirror", "gm_id"), self.choice("mirror", "l")
        else:
            gm_id, l = mirror_gm_id, sink_l
        sink = width(excess * gain, self.density("n", gm_id, l, 0.3))
        add("MND", "n", sink, l, "ota", "boost sink mirror, diode", 0.0)
        add("MNO", "n", sink, l, "ota", f"boost sink from {drives.get('MNO', 'o1')}", 0.0)

        # start-up: a weak pull-up against a pull-down on vbn drives the injector
        add("MSU1", "p", FINGER_W, self.choice("startup", "pull_up_l"), "cgm_bias",
            "start-up pull-up, gate on vss", 0.0)
        series = self.choice("startup", "pull_up_series")
        if not float(series).is_integer() or series < 1:
            raise DesignError(f"{self.path} [devices.startup]: pull_up_series = {series!r} is "
                              "not a whole count")
        devices["MSU1"].series = int(series)
        devices["MSU1"].role += f", {int(series)} in series"
        add("MSU2", "n", fingers_for(self.choice("startup", "pull_down_w")) * FINGER_W,
            self.choice("startup", "pull_down_l"), "cgm_bias", "start-up pull-down, gate on vbn",
            0.0)
        add("MSU3", "n", FINGER_W, self.choice("startup", "injector_l"), "cgm_bias",
            "start-up injector from vbp to vss", 0.0)

        # passives at the typical point
        zero = 0.0 if self.topology.rz else None
        design = Design(devices, 0.0, zero, self.mim_side(self.cc_aim * 1e-12),
                        t("cl_pf") * 1e-12,
                        t("input_cm_v"), t("output_v"), k_ratio,
                        {"boost_gain": gain},
                        topology=self.topology)
        self.topology.check(design)
        design.bias_resistor_l = self.bias_resistor(design, core)
        return design

    def bias_resistor(self, design, core):
        """RB for the core current at the typical point, from the tables."""
        point = self.nominal
        d = design.devices
        mp2 = self.model.diode(d["MP2"], point, core)
        mn1 = self.model.diode(d["MN1"], point, core)
        source = 0.05
        drain = self.model.core_drain(design, point, core, mp2.vgs)[0]
        for _ in range(60):
            mn2 = self.model.state(d["MN2"], point, vds=drain - source, vsb=source,
                                   current=core)
            update = mn1.vgs - mn2.vgs
            if abs(update - source) < 1e-7:
                break
            source = update
        return self.resistor_length(source / core)

    # lines sized at the worst point of their stack
    def set_fingers(self, design, name, fingers):
        device = design.devices[name]
        design.devices[name] = Device(name, device.kind, fingers * FINGER_W, device.l,
                                      device.block, device.role, device.current)

    def line_feed(self, design, feed, stack, points, most=96):
        """The feed width (so the line current) whose least margin over the points is largest;
        the margin of a stack rises and then falls with the line voltage, so a ternary search
        finds it."""
        memo = {}

        def worst(fingers):
            if fingers not in memo:
                self.set_fingers(design, feed, fingers)
                memo[fingers] = min(self.across(judge_at, design, points,
                                                self.target("saturation_margin_v"), stack))
            return memo[fingers]

        low, high = 1, most
        while high - low > 2:
            first, second = low + (high - low) // 3, high - (high - low) // 3
            if worst(first) < worst(second):
                low = first + 1
            else:
                high = second - 1
        best = max(range(low, high + 1), key=lambda fingers: (worst(fingers), -fingers))
        self.set_fingers(design, feed, best)
        return worst(best)

    def search_points(self):
        """The lowest supply at every corner and temperature, where headroom is least."""
        lowest = min(point.vdd for point in self.points)
        return [point for point in self.points if point.vdd == lowest]

    def size(self):
        """Sizes for the typical GBW, then trims Cc until the GBW of the open-loop response
        meets its floor at the slowest point. The tail current moves in steps of one finger
        of M5 against MN1, so Cc is the fine setting."""
        started = time.monotonic()
        floor = self.target("gbw_slowest_mhz")
        lines = None
        for attempt in range(4):
            design = self.size_at(lines)
            lines = design.extra["line_margins"], {name: design.devices[name].fingers
                                                   for name in design.extra["line_margins"]}
            slowest, point = self.slowest_gbw(design)
            print(f"size: attempt {attempt + 1}: Cc {self.cc_aim:.4f} pF, GBW {slowest:.3f} MHz "
                  f"at its slowest point ({point})")
            if slowest >= floor:
                break
            self.cc_aim *= slowest / floor / 1.01
        else:
            raise DesignError(f"the GBW stays under {floor:g} MHz at {point}")
        design.extra["cc_aimed_pf"] = self.cc_aim
        design.extra["sizing_seconds"] = time.monotonic() - started
        return design

    def slowest_gbw(self, design):
        found = []
        for point, result in zip(self.points, self.over(design, self.points)):
            if isinstance(result, ModelError):
                raise DesignError(str(result))
            found.append((result[1]["gbw"], str(point)))
        return min(found)

    def size_at(self, lines=None):
        """One design at the present Cc; the line feeds of an earlier attempt are kept, since
        Cc does not move the stacks they are searched on."""
        design = self.first_cut()
        if lines is None:
            points = self.search_points()
            margins = {"MPT": self.line_feed(design, "MPT", "tail_stack", points)}
            design.zero_resistor_l = self.zero_resistor(design)
            margins["MNP"] = self.line_feed(design, "MNP", "pmos_stack", points)
            margins["MPM"] = self.line_feed(design, "MPM", "mirror_stack", points)
            if "MN2C" in design.devices:
                margins["MN2C"] = self.line_feed(design, "MN2C", "core_stack", points, most=16)
        else:
            margins, fingers = lines
            for name, count in fingers.items():
                self.set_fingers(design, name, count)
        design.extra["line_margins"] = dict(margins)
        self.boost_pair(design)
        # the boost outputs load o1, so the second stage and the boost are sized in turn
        for _ in range(6):
            before = (design.devices["M6"].w, design.extra["boost_gain"])
            self.output_stage(design)
            design.zero_resistor_l = self.zero_resistor(design)
            self.boost_gain(design)
            if (design.devices["M6"].w, design.extra["boost_gain"]) == before:
                break
        if self.topology.boost_at(FOLDING):
            self.boost_room(design)
        # currents as they flow at the typical point, after the searches moved the widths
        states = self.model.operating_point(design, self.nominal)["states"]
        for name, device in design.devices.items():
            device.current = states[name].id if name in states else 0.0
        return design

    def boost_pair(self, design, most=32):
        """MA1 and MA2 widen a finger at a time until MAT, with the whole boost tail in one
        of them, keeps its saturation margin at every point (design review, finding 29)."""
        margin = self.target("saturation_margin_v")
        for _ in range(most):
            least = min(self.across(judge_at, design, self.points, margin, "boost_stack"))
            if least >= 0:
                return
            fingers = design.devices["MA1"].fingers + 1
            for name in ("MA1", "MA2"):
                self.set_fingers(design, name, fingers)
        raise DesignError(f"MAT stays out of saturation with the boost steered, MA1 and MA2 "
                          f"at {design.devices['MA1'].w:g} um")

    def boost_room(self, design, most=12):
        """Widens the devices that carry the folding current and the boost, and the boost
        outputs, a group at a time until each keeps its saturation margin with the pair and
        the boost fully steered at every point. It stops where a device that it does not
        widen runs out of room, which the saturation check then names."""
        margin = self.target("saturation_margin_v")
        for _ in range(most):
            found = self.across(boosted_margins_at, design, self.points, margin)
            worst = {}
            for point, margins in zip(self.points, found):
                for name, value in margins.items():
                    if name not in worst or value < worst[name][0]:
                        worst[name] = (value, point)
            short = [name for name, (value, _) in worst.items() if value < 0 and name in GROWN]
            if not short or any(value < 0 and name not in GROWN
                                for name, (value, _) in worst.items()):
                return
            for group in {GROWN[name] for name in short}:
                for name in group:
                    if name in design.devices:
                        fingers = design.devices[name].fingers
                        self.set_fingers(design, name, max(fingers + 1, round(fingers * 1.2)))
            if any(GROWN[name] == MIRROR for name in short):
                design.extra["line_margins"]["MPM"] = self.line_feed(
                    design, "MPM", "mirror_stack", self.search_points())
            print("size: boost room: widened " + ", ".join(
                f"{name} ({worst[name][0] * 1e3:.0f} mV at {worst[name][1]})" for name in short))
        name, (value, point) = min(worst.items(), key=lambda item: item[1][0])
        raise DesignError(f"{name} stays out of saturation with the boost steered at {point} "
                          f"({value * 1e3:.0f} mV) after {most} widenings")

    def boost_gain(self, design):
        """Boost mirror ratio for the slew target at the slowest point; without a target the
        input's ratio is held."""
        target = group(self.data, self.path, "boost").get("slew_vus")
        if target is None:
            return
        d = design.devices
        for _ in range(20):
            edge = min(figures["detail"]["first_edge"]
                       for _, figures in self.solved(design, self.extreme_points()))
            if edge >= target:
                return
            drawn = design.extra["boost_gain"]
            gain = math.ceil(drawn * min(2.0, max(1.1, target / edge)))
            design.extra["boost_gain"] = gain
            for name in ("MO1", "MO2"):
                device = d[name]
                d[name] = Device(name, device.kind, fingers_for(d["MD1"].w * gain) * FINGER_W,
                                 device.l, device.block, device.role, device.current)
            for name in ("MND", "MNO"):
                if name not in d:
                    continue
                device = d[name]
                d[name] = Device(name, device.kind, fingers_for(device.w * gain / drawn) * FINGER_W,
                                 device.l, device.block, device.role, device.current)
        raise DesignError("no boost mirror ratio meets the slew target")

    def output_stage(self, design):
        """Second-stage current for the output edge and, with Rz, for p2 over the fastest GBW,
        over every point, since the fastest GBW need not lie at an end of the temperature
        range. Without Rz the Miller p2 does not hold, so the nodal phase margin at every
        point is judged in its place."""
        ratio = self.target("p2_ratio") if self.topology.rz else None
        slew = self.choice("driver", "slew_vus") * 1e6
        floor = self.limits.bound("phase_margin") + self.target("phase_margin_allowance_deg")
        d = design.devices
        miss = None
        for _ in range(30):
            design.zero_resistor_l = self.zero_resistor(design)
            if self.topology.rz:
                figures = [found for _, found in self.solved(design, self.points)]
                fastest = max(f["gbw"] for f in figures) * 1e6
                p2 = min(f["detail"]["p2"] for f in figures)
                edge = min(f["detail"]["output_edge"] for f in figures)
                print(f"size: M6 {d['M6'].w:g} um, {d['M6'].current * 1e6:.0f} uA: p2 "
                      f"{p2 / 1e6:.1f} MHz, fastest GBW {fastest / 1e6:.1f} MHz, slowest edge "
                      f"{edge:.1f} V/us")
                if p2 >= ratio * fastest and edge >= slew / 1e6:
                    return
            else:
                rows = [(str(point), f["phase_margin"], f["detail"]["output_edge"])
                        for point, (_, f) in zip(self.points, self.solved(design, self.points))]
                margin, where = min((row[1], row[0]) for row in rows)
                print(f"size: M6 {d['M6'].w:g} um, {d['M6'].current * 1e6:.0f} uA: least PM "
                      f"{margin:.2f} deg at {where}, slowest edge "
                      f"{min(row[2] for row in rows):.1f} V/us")
                miss = second_stage_miss(rows, floor, slew / 1e6)
                if miss is None:
                    return
            # M6 and M7 grow by the same share so that o1 stays where it was
            m6, m7 = d["M6"], d["M7"]
            grown = max(m6.fingers + 1, round(m6.fingers * 1.1))
            scale = grown / m6.fingers
            d["M6"] = Device("M6", "n", grown * FINGER_W, m6.l, m6.block, m6.role,
                             m6.current * scale)
            d["M7"] = Device("M7", "p", fingers_for(m7.w * scale) * FINGER_W, m7.l, m7.block,
                             m7.role, m7.current * scale)
        if miss is not None:
            raise DesignError(f"no second-stage current meets the phase margin and the output "
                              f"edge: {miss}")
        raise DesignError("no second-stage current meets p2 and the output edge")

    def solved(self, design, points):
        found = self.over(design, points)
        for result in found:
            if isinstance(result, ModelError):
                raise result
        return found

    def extreme_points(self):
        """The points at the ends of the supply and temperature ranges, every corner."""
        vdds = (min(self.limits.vdds), max(self.limits.vdds))
        temps = (min(self.limits.temps), max(self.limits.temps))
        return [point for point in self.points if point.vdd in vdds and point.temp in temps]

    def zero_resistor(self, design):
        """Rz's length for its zero on p2, or None for a topology without Rz."""
        if not self.topology.rz:
            return None
        op = self.model.operating_point(design, self.nominal)
        f = self.model.figures(design, op)["detail"]
        target = (1 + (f["c1"] + f["c2"]) / f["cc"]) / f["gm6"]
        return self.resistor_length(target)


def second_stage_miss(rows, floor, edge):
    """The shortfall of a second stage without Rz, or None: rows are (point, phase margin,
    output edge), and the least phase margin is named before the slowest edge."""
    if not rows:
        raise DesignError("no points to judge the second stage at")
    margin, point = min((row[1], row[0]) for row in rows)
    if not margin >= floor:
        return f"phase margin {margin:.2f} deg under {floor:g} deg at {point}"
    slowest, point = min((row[2], row[0]) for row in rows)
    if not slowest >= edge:
        return f"output edge {slowest:.2f} V/us under {edge:g} V/us at {point}"
    return None


def judge_at(root, design, point, margin, stack):
    """Least saturation margin of one stack of checks.Judge at one point; -1 V where the
    stack has no operating point."""
    try:
        return getattr(checks.Judge(shared_model(root), margin), stack)(design, point)
    except ModelError:
        return -1.0


def boosted_margins_at(root, design, point, margin):
    """Saturation margin of each device that carries the boost at one point, with the pair
    and the boost steered either way."""
    model = shared_model(root)
    found = {}
    for steer, cascode in ((1, "M11"), (-1, "M12")):
        try:
            op = model.operating_point(design, point, steer=steer)
        except ModelError:
            # the cascode cannot carry the folding current and the boost at any folding
            # node voltage
            found[cascode] = -1.0
            continue
        names = ("M9", "M10", "M11", "M13", "M15", *op["boosted"])
        for name in names:
            value = checks.saturation_margin(op["states"][name], point.temp, margin)
            found[name] = min(found.get(name, value), value)
    return found


def figures_at(root, design, point, balance):
    """Operating point and figures at one point, or the ModelError that stopped them."""
    model = shared_model(root)
    try:
        op = model.operating_point(design, point, balance=balance)
        return op, model.figures(design, op)
    except ModelError as error:
        return error


def judge_slew(readings, bound, pending):
    """The slew reading of every point, (figure, value, point), against its row: the
    refusals, the misses written under the pending row SLEW_PENDING, and the least reading."""
    found, least = checks.least_over(readings, {"slew_rate": bound}, "as the slew bench reads it",
                                     "M1, M2, M6, M7, Cc and the boost", "V/us")
    if found and checks.listed(pending, SLEW_PENDING):
        return [], [(SLEW_PENDING, refusal) for refusal in found], least
    return found, [], least


def judge_lines(lines, bounds, point, pending):
    """The rejection lines under mismatch against their rows: the refusals, the misses of the
    supply lines written under the pending row LINE_PENDING, and the lines."""
    found, least = checks.least_over([(name, value, point) for name, value in lines.items()],
                                     bounds, "under mismatch")
    supply = [refusal for refusal in found
              if refusal.check.split()[0] in SUPPLY_LINES]
    if supply and checks.listed(pending, LINE_PENDING):
        return ([refusal for refusal in found if refusal not in supply],
                [(LINE_PENDING, refusal) for refusal in supply], least)
    return found, [], least


def slew_at(root, design, point):
    """The slew reading, the linear reading and the two slewing bounds at one point, or the
    ModelError that stopped them."""
    model = shared_model(root)
    try:
        op = model.operating_point(design, point, balance=True)
        currents = slew.currents(model, design, op)
        found = slew.readings(model, design, op, currents)
        bounds = slew.bounds(model, design, op, found=currents)
        turn_on = slew.turn_on(model, design, op)
    except ModelError as error:
        return error
    return {"slew_rate": found["reading"], "slew_linear": found["linear"],
            "slew_bound_first_stage": bounds["first_stage"],
            "slew_bound_output": bounds["output"], "turn_on": turn_on}


def swing_at(root, design, point):
    """The output swing at one point, or the ModelError that stopped it."""
    try:
        return shared_model(root).swing(design, point)
    except ModelError as error:
        return error


def walk_at(root, design, point):
    """The start-up walk at one point."""
    try:
        found = startup.walk(shared_model(root), design, point)
    except startup.StartupError as error:
        return [checks.Refusal(", ".join(startup.STARTUP), startup.CHECK, str(point),
                               f"the walk cannot run: {error}")], None
    return found.refusals, found.climb


def typical_json(design, sizer):
    """Figures of the typical point that the second routes recompute."""
    op = sizer.model.operating_point(design, sizer.nominal, balance=True)
    figures = sizer.model.figures(design, op)
    detail = figures["detail"]
    s = op["states"]
    branches = {name: s[name].id * 1e6 for name in design.topology.supply_branches}
    branches["MAT"] = op["boost"]["tail"] * 1e6
    return {"point": str(sizer.nominal), "gm1_us": detail["gm1"] * 1e6,
            "cc_pf": detail["cc"] * 1e12, "gbw_mhz": figures["gbw"],
            "r_ss_mohm": detail["r_ss"] / 1e6, "gm6_us": detail["gm6"] * 1e6,
            "bias_current_ua": op["gen"]["current"] * 1e6,
            "bias_resistor_ohm": op["gen"]["resistance"], "gm_mn1_us": s["MN1"].gm * 1e6,
            "vdd_v": sizer.nominal.vdd, "power_uw": figures["power"],
            "supply_branches_ua": branches,
            "nodes_v": {name: round(value, 5) for name, value in op["nodes"].items()}}


def mismatch_slope(device, root):
    """sigma(dI/I) sqrt(W L) over gm/ID of a device pair, from the Monte Carlo table; the
    kit's mismatch acts on the threshold, so the slope holds at every gm/ID."""
    from ..devices.mismatch import pelgrom

    fits = pelgrom(device, root=root)
    return sum(fit.a_um / fit.gm_id for fit in fits) / len(fits)


def pair_sigma(state, slopes):
    device = state.device
    return slopes[device.kind] * (state.gm / state.id) / math.sqrt(device.w * device.l)


def threshold_sigma(state, slopes):
    """sigma of the threshold difference of a pair (V)."""
    device = state.device
    return slopes[device.kind] / math.sqrt(device.w * device.l)


def epsilon(op, slopes, sigmas):
    """The pair's current imbalance at the given sigma, with the folding sources and the
    mirror scaled by their currents over the pair's."""
    s = op["states"]
    pair = s["M1"].id
    terms = {"pair": pair_sigma(s["M1"], slopes),
             "fold": pair_sigma(s["M9"], slopes) * s["M9"].id / pair,
             "mirror": pair_sigma(s["M15"], slopes) * s["M15"].id / pair}
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return sigmas * total, terms


def boost_spare(op, slopes, sigmas, eps):
    """Threshold current less the boost pair's share, both at the given sigma."""
    s = op["states"]
    main = eps / sigmas / (s["M1"].gm / s["M1"].id)
    aux = pair_sigma(s["MA1"], slopes) / (s["MA1"].gm / s["MA1"].id)
    offset = sigmas * math.sqrt(main ** 2 + aux ** 2)
    source = op["boost"]["source"]
    threshold = source.id * (1 - sigmas * pair_sigma(source, slopes))
    share = op["boost"]["tail"] / 2 + s["MA1"].gm * offset / 2
    return threshold - share


class Result:
    def __init__(self, sizer, design):
        self.sizer = sizer
        self.design = design
        self.rows = []
        self.refusals = []
        self.listed = []
        self.checks = {}

    def evaluate(self):
        sizer, design = self.sizer, self.design
        model = sizer.model
        margin = sizer.target("saturation_margin_v")
        sigmas = sizer.target("mismatch_sigmas")
        slopes = {kind: mismatch_slope(DEVICES[kind], sizer.root) for kind in ("n", "p")}

        refusals, least = checks.saturation(model, design, sizer.points, margin)
        self.refusals += refusals
        self.checks["saturation"] = least

        resistances, poles, spares, leaks, rest = [], [], [], [], []
        folded = design.topology.boost_at(FOLDING)
        typical = None
        for point, found in zip(sizer.points, sizer.over(design, sizer.points, balance=True)):
            if isinstance(found, ModelError):
                self.refusals.append(checks.Refusal("model", "operating point", str(point),
                                                    str(found)))
                continue
            op, figures = found
            for name in FIGURES:
                if name != "output_swing" and name not in SLEW:
                    self.rows.append((name, point, figures[name]))
            detail = figures["detail"]
            resistances.append((detail["r_ss"], str(point)))
            poles.append((detail["p2"], figures["gbw"] * 1e6, str(point)))
            if point == sizer.nominal:
                typical = (op, figures)
            eps, _ = epsilon(op, slopes, sigmas)
            spares.append((boost_spare(op, slopes, sigmas, eps), str(point)))
            leaks.append((op["startup"]["leak"], op["gen"]["current"], str(point)))
            if folded:
                rest.append((sum(op["states"][name].id for name, _ in folded),
                             op["tail_current"], str(point)))
        if typical is None:
            raise DesignError("the typical point has no operating point")
        swings = []
        for point, found in self.solved(swing_at, "output swing"):
            self.rows.append(("output_swing", point, found))
            swings.append(("output_swing", found, str(point)))
            if point == sizer.nominal:
                typical[1]["output_swing"] = found
        found, self.checks["output_swing"] = checks.least_over(
            swings, {"output_swing": sizer.limits.bound("output_swing")},
            "as the gain -1 amplifier keeps its gain within 1 %", "M6, M7", "V")
        self.refusals += found

        # the slew reading at every point; under its row it is refused, or written with the
        # miss printed while the pending list holds the schematic row of slew_rate
        readings, turn_ons = [], []
        for point, found in self.solved(slew_at, "slew reading"):
            for name in SLEW:
                self.rows.append((name, point, found[name]))
                if point == sizer.nominal:
                    typical[1][name] = found[name]
            readings.append(("slew_rate", found["slew_rate"], str(point)))
            turn_ons.append((found["turn_on"], str(point)))
        if turn_ons:
            aim = group(sizer.data, sizer.path, "boost").get("turn_on_ns")
            found, self.checks["turn_on"] = checks.turn_on(turn_ons, aim)
            self.refusals += found
        if readings:
            refused, listed, self.checks["slew_rate"] = judge_slew(
                readings, sizer.limits.bound("slew_rate"), sizer.pending)
            self.refusals += refused
            self.listed += listed

        found, self.checks["r_ss"] = checks.tail_resistance(
            resistances, sizer.target("tail_resistance_mohm") * 1e6)
        self.refusals += found
        # without Rz the second stage was sized on the phase margin, judged below
        self.checks["p2"] = None
        if design.topology.rz:
            found, self.checks["p2"] = checks.second_pole(poles, sizer.target("p2_ratio"))
            self.refusals += found
        op, figures = typical
        eps, terms = epsilon(op, slopes, sigmas)
        product = figures["detail"]["gm1"] * figures["detail"]["r_ss"]
        found, self.checks["mismatch_line"] = checks.mismatch_line(
            [(product, eps, str(sizer.nominal))], sizer.limits.bound("cmrr_mismatch"))
        self.refusals += found
        self.checks["epsilon"] = (eps, terms)
        lines, parts = nodal.mismatch_lines(model, design, op,
                                            lambda state: threshold_sigma(state, slopes), sigmas)
        bounds = {name: sizer.limits.bound(f"{name}_mismatch") for name in lines}
        refused, listed, self.checks["rejection_lines"] = judge_lines(
            lines, bounds, str(sizer.nominal), sizer.pending)
        self.refusals += refused
        self.listed += listed
        self.checks["rejection_parts"] = parts

        # the rejection rows at every point, with a margin for the model's error
        extra = sizer.target("rejection_margin_db")
        rows = [(name, value, str(point)) for name, point, value in self.rows
                if name in REJECTION]
        bounds = {name: sizer.limits.bound(name) + extra for name in REJECTION}
        found, self.checks["rejection"] = checks.least_over(
            rows, bounds, f"with a {extra:g} dB margin")
        self.refusals += found

        # the phase margin at every point, with a margin for the model's error
        extra = sizer.target("phase_margin_allowance_deg")
        rows = [("phase_margin", value, str(point)) for name, point, value in self.rows
                if name == "phase_margin"]
        found, self.checks["phase_margin"] = checks.least_over(
            rows, {"phase_margin": sizer.limits.bound("phase_margin") + extra},
            f"with a {extra:g} deg margin", "M6, Cc, Rz" if design.topology.rz else "M6, Cc",
            "deg")
        self.refusals += found
        found, self.checks["boost"] = checks.boost_off(spares)
        self.refusals += found
        found, self.checks["startup"] = checks.startup_off(leaks, STARTUP_LEAK)
        self.refusals += found
        if rest:
            found, self.checks["boost_rest"] = checks.boost_rest(rest, BOOST_LEAK)
            self.refusals += found
        self.walk()
        self.typical = figures
        return self

    def solved(self, function, what):
        """(point, result) of a worker function at every point; a point whose result is a
        ModelError is refused and left out."""
        points = self.sizer.points
        for point, found in zip(points, self.sizer.across(function, self.design, points)):
            if isinstance(found, ModelError):
                self.refusals.append(checks.Refusal("model", what, str(point), str(found)))
                continue
            yield point, found

    def walk(self):
        """The start-up walk at every point; the slowest climb is kept for the summary."""
        points = self.sizer.points
        found = self.sizer.across(walk_at, self.design, points)
        climbs = []
        for point, (refusals, climb) in zip(points, found):
            self.refusals += refusals
            if climb is not None:
                climbs.append((climb, str(point)))
        if len(climbs) != len(points):
            self.checks["walk"] = None
            return
        self.checks["walk"] = max(climbs)

    def worst(self, name):
        values = [(value, point) for figure, point, value in self.rows if figure == name]
        if not values:
            raise DesignError(f"no predicted {name}")
        pick = max if name == "power" else min
        return pick(values, key=lambda item: item[0])

    def write_predictions(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as out:
            writer = csv.writer(out)
            writer.writerow(["figure", "corner", "vdd", "temp", "value"])
            for name, point, value in self.rows:
                writer.writerow([name, point.corner, f"{point.vdd:g}", f"{point.temp:g}",
                                 f"{value:.5g}"])
        return path

    def summary(self):
        c = self.checks
        name, (value, point, steer) = min(c["saturation"].items(), key=lambda item: item[1][0])
        if c["p2"] is None:
            second = ("second stage: no Rz, M6 and M7 sized for the phase margin at every "
                      "point")
        else:
            (p2, _, p2_point), (_, gbw, gbw_point) = c["p2"]
            second = (f"p2: {p2 / 1e6:.1f} MHz at {p2_point}, {p2 / gbw:.2f} times the fastest "
                      f"GBW ({gbw / 1e6:.1f} MHz at {gbw_point})")
        eps, terms = c["epsilon"]
        sigmas = self.sizer.target("mismatch_sigmas")
        hot = [value for figure, point, value in self.rows
               if figure == "dc_gain" and point.temp == max(self.sizer.limits.temps)
               and point.vdd == min(self.sizer.limits.vdds)]
        lines = [
            f"saturation: least margin {value * 1e3:.1f} mV, {name} at {point}"
            + {0: "", 1: ", tail in M1", -1: ", tail in M2"}[steer],
            f"tail R_SS: {c['r_ss'][0] / 1e6:.2f} MOhm at {c['r_ss'][1]}",
            second,
            f"mismatch line: {c['mismatch_line'][0]:.1f} dB at {c['mismatch_line'][1]}, epsilon "
            f"{eps * 100:.2f} % at {self.sizer.target('mismatch_sigmas'):g} sigma (sigma: "
            + ", ".join(f"{key} {term * 100:.3f} %" for key, term in terms.items()) + ")",
            *(f"{name} under mismatch: {value:.1f} dB at {sigmas:g} sigma at {point}"
              + (f", under its row and listed in the pending list ({LINE_PENDING})"
                 if any(key == LINE_PENDING and miss.check.startswith(name + " ")
                        for key, miss in self.listed) else "")
              for name, (value, point) in c["rejection_lines"].items()),
            *(f"{name}: least {value:.1f} dB at {point}"
              for name, (value, point) in c["rejection"].items()),
            "phase margin: least {0:.2f} deg at {1}".format(*c["phase_margin"]["phase_margin"]),
            "output swing: least {0:.3f} V at {1}".format(*c["output_swing"]["output_swing"]),
            "slew reading: least {0:.2f} V/us at {1}".format(*c["slew_rate"]["slew_rate"])
            + (f", under its row and listed in the pending list ({SLEW_PENDING})"
               if any(key == SLEW_PENDING for key, _ in self.listed) else ""),
            "linear slew reading: least {0:.2f} V/us at {1}".format(*self.worst("slew_linear")),
            f"boost at rest: {c['boost'][0] * 1e9:.0f} nA below its threshold at {c['boost'][1]}",
            *self.boost_lines(),
            f"start-up while running: {c['startup'][0] * 1e9:.3g} nA out of vbp at {c['startup'][2]}",
            f"start-up walk: one stable state at every point, slowest climb {c['walk'][0] * 1e6:.2f} us "
            f"at {c['walk'][1]}",
            f"gain at {max(self.sizer.limits.temps):g} C and {min(self.sizer.limits.vdds):g} V: "
            f"{min(hot):.1f} dB against the {self.sizer.target('gain_hot_low_db'):g} dB target",
        ]
        return "\n".join(lines)

    def boost_lines(self):
        """The turn-on and the boost at rest, for a boost at the folding nodes or with a
        turn-on aim."""
        c, sizer = self.checks, self.sizer
        aimed = group(sizer.data, sizer.path, "boost").get("turn_on_ns") is not None
        if not (aimed or sizer.topology.boost_at(FOLDING)):
            return []
        lines = turn_on_lines(c.get("turn_on"), sizer)
        if "boost_rest" in c:
            value, tail, point = c["boost_rest"]
            lines.append(f"boost at rest into the folding nodes: {value * 1e9:.3g} nA against a "
                         f"{tail * 1e6:.2f} uA tail at {point}")
        return lines

    def table(self):
        lines = [f"{'figure':14} {'unit':5} {'tt':>10} {'worst':>10}  worst point"]
        for name in FIGURES:
            typical = self.typical[name]
            value, point = self.worst(name)
            lines.append(f"{name:14} {UNITS[name]:5} {typical:10.4g} {value:10.4g}  {point}")
        return "\n".join(lines)


def turn_on_lines(worst, sizer):
    if worst is None:
        return []
    found, point = worst
    aim = group(sizer.data, sizer.path, "boost").get("turn_on_ns")
    return [f"boost turn-on: slowest {found.seconds * 1e9:.2f} ns on the {found.side} side at "
            f"{point} ({found.capacitance * 1e15:.0f} fF through {found.swing * 1e3:.0f} mV at "
            f"{found.excess * 1e6:.2f} uA)"
            + (f" against {aim:g} ns" if aim is not None else "")]


def write_doc(result, data, folder, source="designs/ota.toml"):
    """Tables of the sized design for doc/sizing, with the command that made them."""
    from ..devices.report import rst_table

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    caption = f"Generated by ``python3 -m hasmo size {source}``."
    rows = [[d["name"], d["block"], d["type"], f"{d['w_um']:g}", f"{d['l_um']:g}",
             str(d["fingers"]), f"{d['current_ua']:.2f}", d["role"]] for d in data["devices"]]
    for key, label in (("cc", "Cc"), ("rz", "Rz"), ("rb", "RB")):
        if key == "rz" and key not in data:
            continue
        item = data[key]
        value = f"{item['pf']:g} pF" if key == "cc" else f"{item['ohm']:g} Ohm"
        rows.append([label, "ota" if key != "rb" else "cgm_bias", item["type"],
                     f"{item['w_um']:g}", f"{item['l_um']:g}", "", "", value])
    devices = rst_table(["device", "block", "type", "W (um)", "L (um)", "fingers",
                         "current (uA)", "role"], rows)
    limits = result.sizer.limits
    body = []
    for name in FIGURES:
        value, point = result.worst(name)
        spec = limits.specs.get(name, {})
        bound = (f">= {spec['min']:g}" if "min" in spec
                 else f"<= {spec['max']:g}" if "max" in spec else "")
        body.append([name, UNITS[name], f"{result.typical[name]:.4g}", f"{value:.4g}", str(point),
                     bound])
    predictions = rst_table(["figure", "unit", "tt, 1.8 V, 27 C", "worst", "worst point", "limit"],
                            body)
    summary = rst_table(["check", "result"],
                        [line.split(": ", 1) for line in result.summary().splitlines()])
    for name, table in (("devices.rst", devices), ("predictions.rst", predictions),
                        ("checks.rst", summary)):
        (folder / name).write_text(caption + "\n\n" + table + "\n")


def run(design_path, out="build/design", limits="signoff/ota.limits.toml",
        tables="build/devices", kit="sky130A", jobs=1, pending="signoff/pending", overrides=None,
        keep_refused=False):
    """Sizes and judges the design and writes it, unless a check refuses it; keep_refused
    writes a refused design too, for a study of how far it falls short, and still returns
    its refusals."""
    started = time.monotonic()
    sizer = Sizer(design_path, limits, tables, kit, jobs, pending, overrides)
    try:
        design = sizer.size()
        result = Result(sizer, design).evaluate()
    finally:
        sizer.close()
    elapsed = time.monotonic() - started
    if result.refusals:
        for refusal in result.refusals:
            print(f"size: refused: {refusal}")
        if not keep_refused:
            return result, None
    for key, miss in result.listed:
        print(f"size: listed miss ({key} in {sizer.pending}): {miss}")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    data = design_json(design, sizer.model, sizer.nominal)
    data["typical"] = typical_json(design, sizer)
    data["seconds"] = round(elapsed, 1)
    (out / "ota.json").write_text(json.dumps(data, indent=1) + "\n")
    result.write_predictions(out / "predictions.csv")
    if result.refusals:
        print(f"size: refused design written for study: {out / 'ota.json'}")
        return result, out
    write_doc(result, data, out / "doc", Path(design_path).as_posix())
    print(result.table())
    print(result.summary())
    print(f"size: {len(design.devices)} devices, {len(sizer.points)} points, {elapsed:.0f} s; "
          f"{out / 'ota.json'} {out / 'predictions.csv'}")
    return result, out
