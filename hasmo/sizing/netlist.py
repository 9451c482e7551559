"""SPICE subcircuits of the OTA and cgm_bias from a sized design and its topology."""

from ..devices import passives
from ..devices.sweep import DEVICES as MODELS, junctions
from .design import DEVICES
from .topology import BIAS_INSTANCE, TopologyError


class NetlistError(ValueError):
    pass


def mos_lines(device, nodes):
    """One instance on its drain, gate, source and body, or a chain of them from the
    source to the drain for a series stack."""
    model, _ = MODELS[DEVICES[device.kind]]
    fingers = device.fingers
    if fingers < 1 or abs(device.w - fingers * 4.0) > 1e-6:
        raise NetlistError(f"{device.name}: W = {device.w:g} um is not a whole number of fingers")
    if not isinstance(device.series, int) or device.series < 1:
        raise NetlistError(f"{device.name}: series = {device.series!r} is not a whole count")
    area, perimeter = junctions(device.w, fingers)
    geometry = (f"{model} w={device.w:g} l={device.l:g} nf={fingers} "
                f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    drain, gate, source, body = nodes
    if device.series == 1:
        return [f"X{device.name} {drain} {gate} {source} {body} {geometry}"]
    count = device.series
    nodes = [source] + [f"{drain}_{device.name.lower()}_{k}" for k in range(1, count)] + [drain]
    return [f"X{device.name}_{k + 1} {nodes[k + 1]} {gate} {nodes[k]} {body} {geometry}"
            for k in range(count)]


def device_lines(design, block, inside=()):
    connections = design.topology.connections
    for name in design.devices:
        if name not in connections:
            raise NetlistError(f"{name} has no connections")
    names = [name for name in design.devices
             if connections[name].block == block and name not in inside]
    return [line for name in names
            for line in mos_lines(design.devices[name], connections[name].nodes)]


def resistor_lines(design, block):
    lengths = design.resistor_lengths
    return [f"X{resistor.name} {resistor.first} {resistor.second} vss "
            f"{passives.RESISTORS['res_high_po']} w={passives.RES_W:g} "
            f"l={lengths[resistor.name]:g}"
            for resistor in design.topology.resistors_in(block)]


def bias_subckt(design):
    lines = [f".subckt cgm_bias {' '.join(design.topology.bias_ports)}"]
    lines += device_lines(design, "cgm_bias") + resistor_lines(design, "cgm_bias")
    return lines + [".ends cgm_bias"]


COMMAND = "python3 -m hasmo netlist"


def ota_subckt(design, cells=False):
    """The ota subcircuit, flat or with the matched cells drawn by python3 -m hasmo layout
    in place of their devices and the Miller capacitor as ota_cc."""
    topology = design.topology
    lines = [f".subckt ota {' '.join(topology.ota_ports)}",
             f"{BIAS_INSTANCE} {' '.join(topology.bias_ports)} cgm_bias"]
    inside = set()
    for cell in topology.cells if cells else ():
        first, second = (design.devices[name] for name in cell.devices)
        if (first.kind, first.w, first.l) != (second.kind, second.w, second.l):
            raise NetlistError(f"{cell.name}: {cell.devices[0]} and {cell.devices[1]} differ")
        inside.update(cell.devices)
        lines.append(f"{cell.instance} {' '.join(cell.nodes)} {cell.name}")
    lines += device_lines(design, "ota", inside) + resistor_lines(design, "ota")
    top, bottom = topology.cc
    if cells:
        lines.append(f"Xcc {top} {bottom} ota_cc")
    else:
        lines.append(f"XCC {top} {bottom} {passives.MIM_MODEL} "
                     f"w={design.cc_side:g} l={design.cc_side:g}")
    lines.append(".ends ota")
    return lines


def complete(design):
    """Every device of the topology, and none besides."""
    try:
        design.topology.check(design)
    except TopologyError as error:
        raise NetlistError(str(error)) from None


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
