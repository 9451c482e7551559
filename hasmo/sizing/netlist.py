"""Connections of the OTA and cgm_bias, and their SPICE subcircuits from a sized design."""

from ..devices import passives
from ..devices.sweep import DEVICES as MODELS, junctions
from .model import DEVICES

BIAS_PORTS = ("vdd", "vss", "vbn", "vbp", "vbnt", "vbnm", "vbpc")
OTA_PORTS = ("inp", "inn", "out", "vdd", "vss")

# drain, gate, source and body of every device
CONNECTIONS = {
    # beta multiplier
    "MP2": ("vbp", "vbp", "vdd", "vdd"),
    "MN2": ("vbp", "vbn", "rs", "vss"),
    "MP1": ("vbn", "vbp", "vdd", "vdd"),
    "MN1": ("vbn", "vbn", "vss", "vss"),
    # cascode lines
    "MPT": ("vbnt", "vbp", "vdd", "vdd"),
    "MDT": ("vbnt", "vbnt", "vss", "vss"),
    "MPM": ("vbnm", "vbp", "vdd", "vdd"),
    "MDM": ("vbnm", "vbnm", "vss", "vss"),
    "MNP": ("vbpc", "vbn", "vss", "vss"),
    "MDP": ("vbpc", "vbpc", "vdd", "vdd"),
    # start-up
    "MSU1": ("su", "vss", "vdd", "vdd"),
    "MSU2": ("su", "vbn", "vss", "vss"),
    "MSU3": ("vbp", "su", "vss", "vss"),
    # tail and pair; the pair sits in its own p-well on the tail
    "M5": ("t1", "vbn", "vss", "vss"),
    "M5c": ("tail", "vbnt", "t1", "vss"),
    "M1": ("fb", "inp", "tail", "tail"),
    "M2": ("fa", "inn", "tail", "tail"),
    # folding sources, PMOS cascodes in their own n-wells, NMOS mirror
    "M9": ("fa", "vbp", "vdd", "vdd"),
    "M10": ("fb", "vbp", "vdd", "vdd"),
    "M11": ("x", "vbpc", "fa", "fa"),
    "M12": ("o1", "vbpc", "fb", "fb"),
    "M13": ("x", "vbnm", "m1n", "vss"),
    "M14": ("o1", "vbnm", "m2n", "vss"),
    "M15": ("m1n", "x", "vss", "vss"),
    "M16": ("m2n", "x", "vss", "vss"),
    # second stage
    "M6": ("out", "o1", "vss", "vss"),
    "M7": ("out", "vbp", "vdd", "vdd"),
    # slew boost
    "MAT": ("at", "vbn", "vss", "vss"),
    "MA1": ("a1", "inp", "at", "vss"),
    "MA2": ("a2", "inn", "at", "vss"),
    "MS1": ("a1", "vbp", "vdd", "vdd"),
    "MS2": ("a2", "vbp", "vdd", "vdd"),
    "MD1": ("a1", "a1", "vdd", "vdd"),
    "MD2": ("a2", "a2", "vdd", "vdd"),
    "MO1": ("nd", "a1", "vdd", "vdd"),
    "MND": ("nd", "nd", "vss", "vss"),
    "MNO": ("o1", "nd", "vss", "vss"),
    "MO2": ("o1", "a2", "vdd", "vdd"),
}
# the resistors and the Miller capacitor: (first, second) node
RESISTORS = {"RB": ("rs", "vss"), "RZ": ("o1", "z")}
MILLER = ("z", "out")


class NetlistError(ValueError):
    pass


def mos_lines(device):
    """One instance, or a chain of them from the source to the drain for a series stack."""
    if device.name not in CONNECTIONS:
        raise NetlistError(f"{device.name} has no connections")
    model, _ = MODELS[DEVICES[device.kind]]
    fingers = device.fingers
    if fingers < 1 or abs(device.w - fingers * 4.0) > 1e-6:
        raise NetlistError(f"{device.name}: W = {device.w:g} um is not a whole number of fingers")
    if not isinstance(device.series, int) or device.series < 1:
        raise NetlistError(f"{device.name}: series = {device.series!r} is not a whole count")
    area, perimeter = junctions(device.w, fingers)
    geometry = (f"{model} w={device.w:g} l={device.l:g} nf={fingers} "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    drain, gate, source, body = CONNECTIONS[device.name]
    if device.series == 1:
        return [f"X{device.name} {drain} {gate} {source} {body} {geometry}"]
    count = device.series
    nodes = [source] + [f"{drain}_{device.name.lower()}_{k}" for k in range(1, count)] + [drain]
    return [f"X{device.name}_{k + 1} {nodes[k + 1]} {gate} {nodes[k]} {body} {geometry}"
            for k in range(count)]


def resistor_line(name, length):
    first, second = RESISTORS[name]
    return (f"X{name} {first} {second} vss {passives.RESISTORS['res_high_po']} "
            f"w={passives.RES_W:g} l={length:g}")


def bias_subckt(design):
    names = [name for name, device in design.devices.items() if device.block == "cgm_bias"]
    lines = [f".subckt cgm_bias {' '.join(BIAS_PORTS)}"]
    lines += [line for name in names for line in mos_lines(design.devices[name])]
    lines += [resistor_line("RB", design.bias_resistor_l), ".ends cgm_bias"]
    return lines


# the matched cells that cells/ota.spice instantiates in place of their devices, with the
# nodes of their ports (ota_pair: inp inn d1 d2 tail vdd vss; a mirror: da db g s body) and
# the ports that take the two devices' drains
CELLS = {
    "ota_pair": (("M1", "M2"), "Xpair", ("inp", "inn", "fb", "fa", "tail", "vdd", "vss"), (2, 3)),
    "ota_mirror_p": (("M9", "M10"), "Xfold", ("fa", "fb", "vbp", "vdd", "vdd"), (0, 1)),
    "ota_mirror_n": (("M15", "M16"), "Xmirror", ("m1n", "m2n", "x", "vss", "vss"), (0, 1)),
}
COMMAND = "python3 -m hasmo netlist"


def ota_subckt(design, cells=False):
    """The ota subcircuit, flat or with the matched cells drawn by python3 -m hasmo layout
    in place of their devices and the Miller capacitor as ota_cc."""
    lines = [f".subckt ota {' '.join(OTA_PORTS)}",
             f"Xbias {' '.join(BIAS_PORTS)} cgm_bias"]
    inside = set()
    for cell, (names, instance, nodes, drains) in CELLS.items() if cells else ():
        first, second = (design.devices[name] for name in names)
        if (first.kind, first.w, first.l) != (second.kind, second.w, second.l):
            raise NetlistError(f"{cell}: {names[0]} and {names[1]} differ")
        for name, port in zip(names, drains):
            if CONNECTIONS[name][0] != nodes[port]:
                raise NetlistError(f"{cell}: {name} drains into {CONNECTIONS[name][0]}, "
                                   f"not {nodes[port]}")
        inside.update(names)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    names = [name for name, device in design.devices.items()
             if device.block == "ota" and name not in inside]
    lines += [line for name in names for line in mos_lines(design.devices[name])]
    lines.append(resistor_line("RZ", design.zero_resistor_l))
    if cells:
        lines.append(f"Xcc {MILLER[0]} {MILLER[1]} ota_cc")
    else:
        lines.append(f"XCC {MILLER[0]} {MILLER[1]} {passives.MIM_MODEL} "
                     f"w={design.cc_side:g} l={design.cc_side:g}")
    lines.append(".ends ota")
    return lines


def complete(design):
    """Every device of the topology, and none besides."""
    missing = sorted(set(CONNECTIONS) - set(design.devices))
    if missing:
        raise NetlistError(f"the design has no {', '.join(missing)}")
    unknown = sorted(set(design.devices) - set(CONNECTIONS))
    if unknown:
        raise NetlistError(f"{', '.join(unknown)} has no connections")


def netlist(design, source=COMMAND):
    """Both subcircuits as one text, cgm_bias first."""
    complete(design)
    lines = [f"* ota and cgm_bias, written by {source}"]
    lines += bias_subckt(design) + [""] + ota_subckt(design)
    return "\n".join(lines) + "\n"


def schematics(design, source=COMMAND):
    """cells/ota.spice and cells/cgm_bias.spice as texts, by file name."""
    complete(design)
    written = f"written by {source} from the sized design"
    return {
        "cgm_bias.spice": "\n".join([f"* cgm_bias, {written}"] + bias_subckt(design)) + "\n",
        "ota.spice": "\n".join([f"* ota, {written}"] + ota_subckt(design, cells=True)) + "\n",
    }
