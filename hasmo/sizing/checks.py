"""The checks that refuse a sized design, each naming the device, the check and the point."""

import math
from dataclasses import dataclass

from .model import BOLTZMANN_OVER_Q, FOLDING, ModelError
from .spec import DesignError, pending_rows

# off or in triode at the quiescent point by design; the boost check judges them
SWITCHES = {
    "MS1": "boost threshold source, in triode at the supply while the boost is off",
    "MS2": "boost threshold source, in triode at the supply while the boost is off",
    "MD1": "boost diode, off at the quiescent point",
    "MD2": "boost diode, off at the quiescent point",
    "MO1": "boost output, off at the quiescent point",
    "MO2": "boost output, off at the quiescent point",
    "MND": "boost sink mirror, off at the quiescent point",
    "MNO": "boost sink from o1, off at the quiescent point",
    "MSU1": "start-up pull-up, judged by the start-up check",
    "MSU2": "start-up pull-down, in triode while the generator runs",
    "MSU3": "start-up injector, off while the generator runs",
}
# devices judged with the whole tail in one input device, MAT with the whole boost tail in
# one boost input device; o1 and the output stage have no quiescent value while the stage slews
STEERED = ("M1", "M2", "M5", "M5c", "M9", "M10", "M11", "M13", "M15", "MAT")


@dataclass
class Refusal:
    device: str
    check: str
    point: str
    detail: str

    def __str__(self):
        return f"{self.device}: {self.check} at {self.point}: {self.detail}"


def floor(temp, margin):
    """Least drain voltage of a saturated device in weak inversion: 4kT/q plus the margin."""
    return 4 * BOLTZMANN_OVER_Q * (temp + 273.15) + margin


def required(state, temp, margin):
    return max(state.vdsat + margin, floor(temp, margin))


def saturation_margin(state, temp, margin):
    return abs(state.vds) - required(state, temp, margin)


class Judge:
    def __init__(self, model, margin):
        self.model = model
        self.margin = margin

    def least(self, states, names, temp):
        return min(saturation_margin(states[name], temp, self.margin)
                   for name in names if name in states)

    def tail_stack(self, design, point):
        model = self.model
        gen = model.generator(design, point)
        _, nodes = model.lines(design, point, gen)
        worst = math.inf
        for steer in (0, 1):
            states, _, _, _ = model.tail(design, point, gen, nodes, steer)
            worst = min(worst, self.least(states, ("M5", "M5c"), point.temp))
        return worst

    def pmos_stack(self, design, point):
        op = self.model.operating_point(design, point)
        states = op["states"]
        worst = self.least(states, ("M9", "M10", "M11", "M12", "MNP"), point.temp)
        steered = self.model.operating_point(design, point, steer=1)
        worst = min(worst, self.least(steered["states"], ("M9", "M10", "M11", *steered["boosted"]),
                                      point.temp))
        if design.topology.boost_at(FOLDING):
            worst = min(worst, self.folded_boost(design, point, steers=(-1,)))
        return worst

    def folded_boost(self, design, point, steers=(1, -1)):
        """The folding sources, the devices that carry the folding current and the boost
        (M11 with M13 and M15, or M12) and the boost outputs, with the pair and the boost
        fully steered."""
        worst = math.inf
        for steer in steers:
            steered = self.model.operating_point(design, point, steer=steer)
            names = ("M9", "M10", "M11", "M13", "M15", *steered["boosted"])
            worst = min(worst, self.least(steered["states"], names, point.temp))
        return worst

    def mirror_stack(self, design, point):
        op = self.model.operating_point(design, point)
        worst = self.least(op["states"], ("M13", "M14", "M15", "M16", "MPM"), point.temp)
        for steer in (1, -1):
            steered = self.model.operating_point(design, point, steer=steer)
            worst = min(worst, self.least(steered["states"], ("M13", "M15"), point.temp))
        return worst

    def core_stack(self, design, point):
        """MN2 of the generator under its cascode MN2C."""
        gen = self.model.generator(design, point)
        return self.least(gen["states"], ("MN2", "MN2C"), point.temp)

    def boost_stack(self, design, point):
        gen = self.model.generator(design, point)
        return min(self.least(self.model.boost_steered(design, point, gen, steer), ("MAT",),
                              point.temp) for steer in (1, -1))


def saturation(model, design, points, margin):
    """Every device with current saturated at every point, and with the whole tail in one
    input device; returns the refusals and the least margin of each device with its point."""
    refusals, least = [], {}
    for point in points:
        for steer in (0, 1, -1):
            try:
                op = model.operating_point(design, point, steer)
            except ModelError as error:
                refusals.append(Refusal("model", "operating point", str(point), str(error)))
                continue
            boosted = op.get("boosted", ())
            for name, state in op["states"].items():
                if name not in boosted and (name in SWITCHES or (steer and name not in STEERED)):
                    continue
                value = saturation_margin(state, point.temp, margin)
                if name not in least or value < least[name][0]:
                    least[name] = (value, str(point), steer)
                if value < 0:
                    need = required(state, point.temp, margin)
                    where = f"{point}" + {0: "", 1: ", tail in M1", -1: ", tail in M2"}[steer]
                    refusals.append(Refusal(
                        name, "saturation", where,
                        f"VDS {abs(state.vds):.3f} V under {need:.3f} V "
                        f"(vdsat {state.vdsat:.3f} V)"))
    return refusals, least


def tail_resistance(values, minimum):
    """R_SS of the cascoded tail at its worst point; values are (ohm, point) pairs."""
    if not values:
        raise ValueError("no tail resistance to judge")
    worst = min(values, key=lambda item: item[0])
    if worst[0] < minimum:
        return [Refusal("M5, M5c", "tail output resistance", worst[1],
                        f"R_SS {worst[0] / 1e6:.2f} MOhm under {minimum / 1e6:.2f} MOhm")], worst
    return [], worst


def second_pole(values, ratio):
    """p2 at every point against the fastest GBW; values are (p2, gbw, point)."""
    if not values:
        raise ValueError("no poles to judge")
    fastest = max(values, key=lambda item: item[1])
    slowest_pole = min(values, key=lambda item: item[0])
    if slowest_pole[0] < ratio * fastest[1]:
        return [Refusal("M6", "second pole", slowest_pole[2],
                        f"p2 {slowest_pole[0] / 1e6:.1f} MHz under {ratio:g} times the fastest "
                        f"GBW of {fastest[1] / 1e6:.1f} MHz ({fastest[2]})")], (slowest_pole, fastest)
    return [], (slowest_pole, fastest)


def mismatch_line(values, minimum_db):
    """2 gm1 R_SS / epsilon at its worst point; values are (gm1 R_SS, epsilon, point)."""
    if not values:
        raise ValueError("no mismatch line to judge")
    lines = [(20 * math.log10(2 * product / epsilon), point) for product, epsilon, point in values]
    worst = min(lines, key=lambda item: item[0])
    if worst[0] < minimum_db:
        return [Refusal("M1, M2, M9, M10, M15, M16", "mismatch line", worst[1],
                        f"{worst[0]:.1f} dB under {minimum_db:g} dB")], worst
    return [], worst


def boost_off(values):
    """Each (spare, point): threshold current less the boost pair's share at its offset."""
    if not values:
        raise ValueError("no boost margin to judge")
    worst = min(values, key=lambda item: item[0])
    if worst[0] <= 0:
        return [Refusal("MA1, MA2, MS1, MS2", "boost off at rest", worst[1],
                        f"the boost pair exceeds its threshold by {-worst[0] * 1e9:.1f} nA "
                        "at the offset")], worst
    return [], worst


def turn_on(values, aim_ns=None):
    """Each (TurnOn, point) against the aim in ns; no aim judges nothing but the slowest is
    still kept."""
    if not values:
        raise ValueError("no boost turn-on to judge")
    worst = max(values, key=lambda item: item[0].seconds)
    if aim_ns is None:
        return [], worst
    if isinstance(aim_ns, bool) or not isinstance(aim_ns, (int, float)) or aim_ns <= 0:
        raise DesignError(f"turn_on_ns = {aim_ns!r} is not a time")
    found, point = worst
    if found.seconds > aim_ns * 1e-9:
        devices = "MA1, MD1, MO1" if found.side == "inp" else "MA2, MD2, MO2"
        return [Refusal(devices, "boost turn-on", point,
                        f"{found.seconds * 1e9:.2f} ns over {aim_ns:g} ns "
                        f"({found.capacitance * 1e15:.0f} fF through {found.swing * 1e3:.0f} mV "
                        f"at {found.excess * 1e6:.2f} uA)")], worst
    return [], worst


def share_over(values, limit, devices, check, into, of):
    """Each (current, reference current, point): the largest share of its reference, refused
    over limit."""
    if not values:
        raise ValueError(f"no current to judge for {check}")
    worst = max(values, key=lambda item: item[0] / item[1])
    if worst[0] > limit * worst[1]:
        return [Refusal(devices, check, worst[2],
                        f"{worst[0] * 1e9:.1f} nA {into}, over {limit:.0%} of the "
                        f"{worst[1] * 1e6:.2f} uA {of}")], worst
    return [], worst


def boost_rest(values, limit):
    """Each (current, tail current, point): the boost's current into the folding nodes at
    rest."""
    return share_over(values, limit, "MO1, MO2", "boost off at rest", "into the folding nodes",
                      "tail")


def startup_off(values, limit):
    """Each (leak, bias current, point): the injector's current while the generator runs."""
    return share_over(values, limit, "MSU3", "start-up off when running", "out of vbp", "bias")


def least_over(values, bounds, what, device="M1 to M16", unit="dB"):
    """Each (figure, value, point) against the lower bound of its figure; returns the
    refusals and the least value of each figure with its point."""
    if not values:
        raise ValueError("no figure to judge")
    least = {}
    for name, value, point in values:
        if name not in bounds:
            raise ValueError(f"no bound for {name}")
        if name not in least or value < least[name][0]:
            least[name] = (value, point)
    refusals = [Refusal(device, f"{name} {what}", point,
                        f"{value:.2f} {unit} under {bounds[name]:g} {unit}")
                for name, (value, point) in least.items() if value < bounds[name]]
    return refusals, least


def listed(path, key):
    """Whether the pending list holds a row of this key; a missing list, or a row of the key
    that gives no reason, fails."""
    found = False
    for number, name, reason in pending_rows(path):
        if name != key:
            continue
        if not reason:
            raise DesignError(f"{path}:{number}: {key} gives no reason")
        found = True
    return found
