import tomllib
from pathlib import Path

from ..devices.sweep import junctions
from .array import Device, check_fingers, draw_array, interleave, ring_array
from .draw import Drawing, LayoutError, new_layout, to_nm, write_gds
from .mim import draw_mim
from .mos import Row
from .rings import grow

GENERATOR = "python3 -m hasmo layout"


class Cell:
    def __init__(self, name, ports, devices=(), lines=()):
        self.name = name
        self.ports = list(ports)
        self.devices = list(devices)
        self.lines = list(lines)
        self.layout = None

    def spice(self, source):
        out = [f"* {self.name}, written by {GENERATOR} from {source}",
               f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            # source and drain areas as the characterised tables count them, so that the
            # schematic carries the junctions that the sizing predicted with
            area, perimeter = junctions(device.w * device.fingers / 1000, device.fingers)
            out.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} "
                       f"{device.model} W={_um(device.w * device.fingers)} L={_um(device.l)} "
                       f"nf={device.fingers} ad={area:g} as={area:g} pd={perimeter:g} "
                       f"ps={perimeter:g}")
        out.extend(self.lines)
        out.append(f".ends {self.name}")
        return "\n".join(out) + "\n"


def _um(nm):
    text = f"{nm / 1000:.3f}".rstrip("0").rstrip(".")
    return text


def _finger_width(size, kind):
    total = to_nm(size["w"])
    fingers = int(size["fingers"])
    if fingers < 1 or total % fingers:
        raise LayoutError(f"{kind}: width {size['w']} um does not split into {fingers} fingers on the grid")
    width = total // fingers
    if width % 5:
        raise LayoutError(f"{kind}: finger width {width} nm is off the 5 nm grid")
    return width, fingers


def pair(size, name="ota_pair"):
    """M1 and M2 in common centroid, ABBA over BAAB, in a p-well over deep n-well whose
    body is the common source."""
    w, fingers = _finger_width(size, name)
    if fingers % 4:
        raise LayoutError(f"{name}: fingers must be a multiple of 4 for ABBA over BAAB")
    l = to_nm(size["l"])
    devices = {
        "A": Device("M1", "n", "d1", "inp", "tail", "tail", fingers, w, l),
        "B": Device("M2", "n", "d2", "inn", "tail", "tail", fingers, w, l),
    }
    unit = fingers // 4
    rows = [Row("n", w, l, interleave(pattern, devices, unit, "tail")) for pattern in ("ABBA", "BAAB")]
    cell = Cell(name, ["inp", "inn", "d1", "d2", "tail", "vdd", "vss"], devices.values())
    _draw(cell, rows, devices, "n", "vss", isolated=("tail", "vdd", "vss"))
    return cell


def mirror(size, name, kind):
    """Two matched devices with common gate and source, interdigitated ABAB."""
    w, fingers = _finger_width(size, name)
    l = to_nm(size["l"])
    unit = int(size.get("unit", 2))
    if fingers % unit:
        raise LayoutError(f"{name}: {fingers} fingers do not split into units of {unit}")
    supply = "vss" if kind == "n" else "vdd"
    devices = {
        "A": Device("MA", kind, "da", "g", "s", supply, fingers, w, l),
        "B": Device("MB", kind, "db", "g", "s", supply, fingers, w, l),
    }
    pattern = "AB" * (fingers // unit)
    rows = [Row(kind, w, l, interleave(pattern, devices, unit, "s"))]
    cell = Cell(name, ["da", "db", "g", "s", supply], devices.values())
    _draw(cell, rows, devices, kind, supply)
    return cell


def capacitor(size, name="ota_cc"):
    """The Miller capacitor, a MIM capacitor with its top plate on metal 4."""
    w, l = to_nm(size["w"]), to_nm(size["l"])
    cell = Cell(name, ["top", "bot"], lines=[
        f"XC1 top bot sky130_fd_pr__cap_mim_m3_1 W={_um(w)} L={_um(l)}"])
    cell.layout = new_layout()
    d = Drawing(cell.layout, cell.name)
    draw_mim(d, w, l, "top", "bot")
    return cell


def _draw(cell, rows, devices, kind, supply, isolated=None):
    check_fingers(rows, devices)
    cell.layout = new_layout()
    d = Drawing(cell.layout, cell.name)
    tracks, missing = draw_array(d, rows, [p for p in cell.ports if p not in ("vdd", "vss")])
    if missing:
        raise LayoutError(f"{cell.name}: ports without a track: {', '.join(missing)}")
    outer = ring_array(d, tracks, "p" if kind == "n" else "n", supply, isolated)
    if kind == "p":
        d.rect("nwell", *grow(outer, d.tech.nm("difftap.10")))


BUILDERS = {
    "ota_pair": pair,
    "ota_mirror_n": lambda size, name: mirror(size, name, "n"),
    "ota_mirror_p": lambda size, name: mirror(size, name, "p"),
    "ota_cc": capacitor,
}


def load_design(path):
    """Cell sizes from a TOML file of sizes, or from the sized design (ota.json) of
    python3 -m hasmo size, read by the routine that also feeds the netlist writer."""
    path = Path(path)
    if path.suffix == ".json":
        from ..sizing.design import load_design as sized
        from ..sizing.spec import DesignError

        try:
            return matched_sizes(sized(path))
        except DesignError as error:
            raise LayoutError(f"{path}: no cell sizes ({error})") from None
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def matched_sizes(design):
    sizes = {}
    for cell in design.topology.cells:
        first, second = (design.devices[name] for name in cell.devices)
        if (first.kind, first.w, first.l) != (second.kind, second.w, second.l):
            raise LayoutError(f"{cell.name}: {cell.devices[0]} and {cell.devices[1]} differ in "
                              "the sized design")
        sizes[cell.name] = {"w": first.w, "l": first.l, "fingers": first.fingers}
        if cell.name == "ota_pair":
            # two rows of 4 um fingers put the middle of the array over 5 um from the body
            # ring, so the pair is drawn with fingers of half the width
            sizes[cell.name]["fingers"] = 2 * first.fingers
        else:
            # an odd count interleaves finger by finger
            sizes[cell.name]["unit"] = 2 if first.fingers % 2 == 0 else 1
    sizes["ota_cc"] = {"w": design.cc_side, "l": design.cc_side}
    return sizes


def build(design_path, gds_dir, spice_dir, names=None, suffix=""):
    design = load_design(design_path)
    built = []
    for kind in names or BUILDERS:
        if kind not in BUILDERS:
            raise LayoutError(f"no generator for cell {kind}")
        if kind not in design:
            raise LayoutError(f"{design_path} has no [{kind}] table")
        name = kind + suffix
        cell = BUILDERS[kind](design[kind], name)
        write_gds(cell.layout, Path(gds_dir) / f"{name}.gds")
        spice = Path(spice_dir) / f"{name}.spice"
        spice.parent.mkdir(parents=True, exist_ok=True)
        spice.write_text(cell.spice(Path(design_path).as_posix()))
        built.append(cell)
    return built
