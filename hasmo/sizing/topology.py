"""Connections of the OTA and cgm_bias, read from a description in designs/topology."""

import re
import tomllib
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .spec import DesignError, read_toml

BLOCKS = ("cgm_bias", "ota")
TERMINALS = ("drain", "gate", "source", "body")
KEYS = ("first_stage", "output", "supply_branches", "ports", "devices", "resistors",
        "compensation", "boost", "cells")
NAME = re.compile(r"\w+")
# the sizing input whose description serves a design read without one
SIZING_INPUT = Path(__file__).resolve().parents[2] / "designs" / "ota.toml"
# the compensation's parts in the netlists and in the design
ZERO_RESISTOR = "RZ"
MILLER = "CC"
BIAS_INSTANCE = "Xbias"


class TopologyError(DesignError):
    pass


@dataclass(frozen=True)
class Connection:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    block: str

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.body)


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    block: str


@dataclass(frozen=True)
class Cell:
    name: str
    instance: str
    devices: tuple
    ports: tuple        # (port, node) in the order of the drawn cell's ports
    drains: tuple       # the ports on the devices' drains, device by device

    @property
    def nodes(self):
        return tuple(node for _, node in self.ports)


@dataclass(frozen=True)
class Topology:
    path: str
    ota_ports: tuple
    bias_ports: tuple
    devices: tuple          # Connection, in the order of the description
    resistors: tuple        # Resistor, the zero resistor last
    cc: tuple               # top and bottom node
    rz: tuple               # the zero resistor's nodes, or None
    first_stage: str
    output: str
    boost: tuple            # (device, node it drives)
    supply_branches: tuple
    cells: tuple

    @cached_property
    def connections(self):
        return {device.name: device for device in self.devices}

    @cached_property
    def driver(self):
        """The second-stage device, gate on the first-stage output and drain on the output."""
        return drivers(self.devices, self.first_stage, self.output)[0]

    def terminals_on(self, node):
        """(device, terminal) of every terminal on a node, in the order of the description."""
        return [(device.name, terminal) for device in self.devices
                for terminal, at in zip(TERMINALS, device.nodes) if at == node]

    @cached_property
    def boost_inputs(self):
        """The input (inp or inn) that turns on each boost output, traced back from its gate
        through the boost's diodes and mirrors to a device whose gate is an input."""
        return {name: boost_input(self.devices, self.connections[name]) for name, _ in self.boost}

    def boost_at(self, nodes):
        """(output, node) of the boost outputs that drive one of the nodes."""
        return [(name, node) for name, node in self.boost if node in nodes]

    def resistors_in(self, block):
        return [resistor for resistor in self.resistors if resistor.block == block]

    def check(self, design):
        """Refuses a design whose devices or resistors are not those of the description."""
        missing = sorted(set(self.connections) - set(design.devices))
        missing += [resistor.name for resistor in self.resistors
                    if resistor.name not in design.resistor_lengths]
        if missing:
            raise TopologyError(f"{self.path}: the design has no {', '.join(missing)}")
        unknown = sorted(set(design.devices) - set(self.connections))
        if unknown:
            raise TopologyError(f"{self.path}: {', '.join(unknown)} has no connections")
        for name, device in design.devices.items():
            block = self.connections[name].block
            if device.block != block:
                raise TopologyError(f"{self.path}: {name} is in {block}, but in {device.block} "
                                    "in the design")


def drivers(devices, first_stage, output):
    return [device.name for device in devices
            if device.gate == first_stage and device.drain == output]


INPUTS = ("inp", "inn")


def boost_nodes(devices):
    """The drains of the diode-connected devices of ota, the nodes inside the boost."""
    return {device.drain for device in devices
            if device.block == "ota" and device.gate == device.drain}


def boost_input(devices, output):
    inside = boost_nodes(devices)
    found, seen, nodes = set(), set(), [output.gate]
    while nodes:
        node = nodes.pop()
        if node in seen or node not in inside:
            continue
        seen.add(node)
        for device in devices:
            if device.block != "ota" or device.drain != node or device.gate == node:
                continue
            if device.gate in INPUTS:
                found.add(device.gate)
            else:
                nodes.append(device.gate)
    if len(found) != 1:
        raise TopologyError(f"boost output {output.name} is turned on by "
                            f"{' and '.join(sorted(found)) or 'no input'}, not by one input")
    return found.pop()


def load(path):
    """The topology of one description; it fails on a stray name or a dangling node."""
    path = Path(path)
    if not path.is_file():
        raise TopologyError(f"{path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TopologyError(f"{path} is not valid TOML: {error}") from None
    return Reader(path, data).topology()


def named_by(path, data=None):
    """The description that a sizing input names by its key topology, a path from the
    input's own folder."""
    path = Path(path)
    if data is None:
        data = read_toml(path)
    name = data.get("topology")
    if not isinstance(name, str) or not name:
        raise TopologyError(f"{path} names no topology")
    return load(path.parent / name)


def default_topology():
    return named_by(SIZING_INPUT)


class Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data

    def fail(self, message):
        raise TopologyError(f"{self.path}: {message}")

    def table(self, value, where, keys=None, optional=()):
        if not isinstance(value, dict):
            self.fail(f"{where} is not a table")
        if keys is not None:
            unknown = [key for key in value if key not in keys]
            if unknown:
                self.fail(f"{where} has unknown keys {', '.join(unknown)}")
            missing = [key for key in keys if key not in value and key not in optional]
            if missing:
                self.fail(f"{where} lacks {', '.join(missing)}")
        return value

    def name(self, value, where):
        if not isinstance(value, str) or not NAME.fullmatch(value):
            self.fail(f"{where} = {value!r} is not a name")
        return value

    def names(self, value, where, count=None):
        if not isinstance(value, list):
            self.fail(f"{where} is not a list of names")
        found = tuple(self.name(item, where) for item in value)
        if count is not None and len(found) != count:
            self.fail(f"{where} holds {len(found)} names, not {count}")
        if len(set(found)) != len(found):
            self.fail(f"{where} repeats a name")
        return found

    def topology(self):
        data = self.table(self.data, "the description", KEYS)
        ports = self.table(data["ports"], "[ports]", BLOCKS)
        devices = self.devices(self.table(data["devices"], "[devices]", BLOCKS, BLOCKS))
        connections = {device.name: device for device in devices}
        resistors = self.resistors(self.table(data["resistors"], "[resistors]", BLOCKS, BLOCKS),
                                   connections)
        compensation = self.table(data["compensation"], "[compensation]", ("cc", "rz"), ("rz",))
        cc = self.names(compensation["cc"], "[compensation] cc", 2)
        rz = None
        if "rz" in compensation:
            rz = self.names(compensation["rz"], "[compensation] rz", 2)
            resistors += (Resistor(ZERO_RESISTOR, *rz, "ota"),)
        boost = []
        for name, node in self.table(data["boost"], "[boost]").items():
            self.known(name, connections, "[boost]")
            if connections[name].drain != self.name(node, f"[boost] {name}"):
                self.fail(f"[boost] {name} drives {node}, but its drain is on "
                          f"{connections[name].drain}")
            boost.append((name, node))
        supply = self.names(data["supply_branches"], "supply_branches")
        for name in supply:
            self.known(name, connections, "supply_branches")
        cells = self.cells(self.table(data["cells"], "[cells]"), connections)
        found = Topology(str(self.path), self.names(ports["ota"], "[ports] ota"),
                         self.names(ports["cgm_bias"], "[ports] cgm_bias"), devices, resistors,
                         cc, rz, self.name(data["first_stage"], "first_stage"),
                         self.name(data["output"], "output"), tuple(boost), supply, cells)
        self.joined(found)
        self.stages(found)
        self.boosted(found)
        return found

    def known(self, name, connections, where, block=None):
        if name not in connections:
            self.fail(f"{where} names {name}, which is not a device of the description")
        if block is not None and connections[name].block != block:
            self.fail(f"{where} names {name} of {connections[name].block}, not of {block}")

    def devices(self, blocks):
        found = {}
        for block, table in blocks.items():
            for name, entry in self.table(table, f"[devices.{block}]").items():
                where = f"[devices.{block}] {name}"
                self.name(name, where)
                if name in found:
                    self.fail(f"{name} is described twice")
                entry = self.table(entry, where)
                missing = [terminal for terminal in TERMINALS if terminal not in entry]
                if missing:
                    self.fail(f"{where} has no {', '.join(missing)}")
                self.table(entry, where, TERMINALS)
                nodes = [self.name(entry[terminal], f"{where} {terminal}")
                         for terminal in TERMINALS]
                found[name] = Connection(name, *nodes, block)
        if not found:
            self.fail("no devices")
        return tuple(found.values())

    def resistors(self, blocks, connections):
        found = []
        for block, table in blocks.items():
            for name, nodes in self.table(table, f"[resistors.{block}]").items():
                where = f"[resistors.{block}] {name}"
                self.name(name, where)
                if name in connections or name in (ZERO_RESISTOR, MILLER):
                    self.fail(f"{where} takes the name of another part")
                found.append(Resistor(name, *self.names(nodes, where, 2), block))
        return tuple(found)

    def cells(self, table, connections):
        found = []
        taken = set()
        for name, entry in table.items():
            where = f"[cells.{name}]"
            self.name(name, where)
            entry = self.table(entry, where, ("instance", "devices", "ports", "drains"))
            devices = self.names(entry["devices"], f"{where} devices", 2)
            for device in devices:
                self.known(device, connections, where, "ota")
                if device in taken:
                    self.fail(f"{device} is in two cells")
                taken.add(device)
            ports = tuple((self.name(port, f"{where} ports"), self.name(node, f"{where} {port}"))
                          for port, node in self.table(entry["ports"], f"{where} ports").items())
            drains = self.names(entry["drains"], f"{where} drains", len(devices))
            nodes = dict(ports)
            for device, port in zip(devices, drains):
                if port not in nodes:
                    self.fail(f"{where} has no port {port}")
                if connections[device].drain != nodes[port]:
                    self.fail(f"{where}: {device} drains into {connections[device].drain}, "
                              f"not {nodes[port]}")
            found.append(Cell(name, self.name(entry["instance"], f"{where} instance"), devices,
                              ports, drains))
        return tuple(found)

    def joined(self, topology):
        """Every node named apart from the devices is touched by one, and every node of a
        block joins at least two parts, counting a port of the block as one."""
        joins = {block: {} for block in BLOCKS}

        def join(block, node, part):
            joins[block].setdefault(node, set()).add(part)

        for device in topology.devices:
            for node in device.nodes:
                join(device.block, node, device.name)
        for resistor in topology.resistors:
            join(resistor.block, resistor.first, resistor.name)
            join(resistor.block, resistor.second, resistor.name)
        touched = {block: set(nodes) for block, nodes in joins.items()}
        for node in topology.cc:
            join("ota", node, MILLER)
        for node in topology.bias_ports:
            join("ota", node, BIAS_INSTANCE)
        for block, ports in (("ota", topology.ota_ports), ("cgm_bias", topology.bias_ports)):
            for port in ports:
                if port not in touched[block]:
                    self.fail(f"port {port} of {block} is on no device")
                join(block, port, "port")
        named = [("first_stage", topology.first_stage), ("output", topology.output)]
        named += [("[compensation] cc", node) for node in topology.cc]
        named += [(f"[cells.{cell.name}] {port}", node) for cell in topology.cells
                  for port, node in cell.ports]
        for where, node in named:
            if node not in touched["ota"]:
                self.fail(f"{where} names {node}, which no device of ota touches")
        for block, nodes in joins.items():
            for node, parts in nodes.items():
                if len(parts) < 2:
                    self.fail(f"node {node} of {block} joins {', '.join(parts)} alone")

    def boosted(self, topology):
        """Every device that a boost diode drives and whose drain leaves the boost is one of
        its outputs, and each output is turned on by exactly one input."""
        inside = boost_nodes(topology.devices)
        listed = dict(topology.boost)
        for device in topology.devices:
            if (device.block == "ota" and device.gate in inside and device.gate != device.drain
                    and device.drain not in inside and device.name not in listed):
                self.fail(f"{device.name} mirrors the boost diode on {device.gate} into "
                          f"{device.drain}, but [boost] has no entry for it")
        try:
            topology.boost_inputs
        except TopologyError as error:
            self.fail(str(error))

    def stages(self, topology):
        if topology.output not in topology.ota_ports:
            self.fail(f"the output {topology.output} is not a port of ota")
        if topology.first_stage == topology.output:
            self.fail(f"the first-stage output and the output are both {topology.output}")
        found = drivers(topology.devices, topology.first_stage, topology.output)
        if len(found) != 1:
            self.fail(f"{len(found)} devices from {topology.first_stage} to {topology.output}, "
                      "not the one driver")
        # C1 and C2 count the drains and gates on these nodes
        for node in (topology.first_stage, topology.output):
            for name, terminal in topology.terminals_on(node):
                if terminal in ("source", "body"):
                    self.fail(f"{name} has its {terminal} on {node}")
