"""The sized design: devices, passives and connections, and its file ota.json."""

import json
from dataclasses import dataclass, field
from pathlib import Path

from ..devices import passives
from ..devices.sweep import FINGER_W
from .spec import DesignError
from .topology import ZERO_RESISTOR, Topology, default_topology

DEVICES = {"n": "nfet_01v8", "p": "pfet_01v8"}


@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    block: str
    role: str
    current: float = 0.0
    series: int = 1             # identical devices in series, gates and bodies common
    threshold: float = 0.0      # threshold offset (V) of a mismatch line, in the sense of |VGS|

    @property
    def fingers(self):
        return round(self.w / FINGER_W)


def fingers_for(width):
    return max(1, round(width / FINGER_W))


@dataclass
class Design:
    devices: dict
    bias_resistor_l: float
    zero_resistor_l: float | None      # None for a topology without Rz
    cc_side: float
    cl: float
    input_cm: float
    output_q: float
    k_ratio: float
    extra: dict = field(default_factory=dict)
    topology: Topology = field(kw_only=True)

    @property
    def resistor_lengths(self):
        """Length of each resistor, by its name in the topology."""
        lengths = {"RB": self.bias_resistor_l}
        if self.zero_resistor_l is not None:
            lengths[ZERO_RESISTOR] = self.zero_resistor_l
        return lengths


def load_design(path, topology=None):
    """The sized design of an ota.json, as the model takes it, with the topology of the
    sizing input designs/ota.toml unless another is given. Without an "rz" entry the design
    has no Rz, which only a topology without one accepts."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} is missing")
    if topology is None:
        topology = default_topology()
    try:
        data = json.loads(path.read_text())
        kinds = {name: kind for kind, name in DEVICES.items()}
        devices = {entry["name"]: Device(entry["name"], kinds[entry["type"]], entry["w_um"],
                                         entry["l_um"], entry["block"], entry["role"],
                                         entry["current_ua"] * 1e-6, entry["series"])
                   for entry in data["devices"]}
        zero = data["rz"]["l_um"] if "rz" in data else None
        design = Design(devices, data["rb"]["l_um"], zero, data["cc"]["w_um"],
                        data["cl_pf"] * 1e-12, data["input_cm_v"], data["output_v"],
                        data["k_ratio"], {"boost_gain": data["boost_gain"]},
                        topology=topology)
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"{path} is garbled: {error!r}") from None
    topology.check(design)
    return design


def design_json(design, model, point):
    """ota.json without the typical figures; the resistors are given in ohms at point, and
    Rz only where the topology has one."""
    devices = []
    for device in design.devices.values():
        devices.append({"name": device.name, "block": device.block, "type": DEVICES[device.kind],
                        "w_um": device.w, "l_um": device.l, "fingers": device.fingers,
                        "series": device.series,
                        "current_ua": round(device.current * 1e6, 4), "role": device.role})
    data = {
        "written_by": "python3 -m hasmo size",
        "devices": devices,
        "cc": {"type": "cap_mim_m3_1", "w_um": design.cc_side, "l_um": design.cc_side,
               "pf": round(passives.capacitance("nom", 27, design.cc_side, design.cc_side,
                                                root=model.root) * 1e12, 4),
               "aimed_pf": round(design.extra["cc_aimed_pf"], 4)},
    }
    if design.topology.rz:
        if design.zero_resistor_l is None:
            raise DesignError(f"{design.topology.path} has Rz, but the design has none")
        data["rz"] = {"type": "res_high_po", "w_um": passives.RES_W,
                      "l_um": design.zero_resistor_l,
                      "ohm": round(model.resistance(design.zero_resistor_l, point), 1)}
    data.update({
        "rb": {"type": "res_high_po", "w_um": passives.RES_W, "l_um": design.bias_resistor_l,
               "ohm": round(model.resistance(design.bias_resistor_l, point), 1)},
        "k_ratio": design.k_ratio,
        "cl_pf": design.cl * 1e12,
        "input_cm_v": design.input_cm,
        "output_v": design.output_q,
        "boost_gain": design.extra["boost_gain"],
    })
    return data
