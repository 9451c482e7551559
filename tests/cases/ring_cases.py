from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from hasmo.layout.tech import tech

CONTACT = 170
IMPLANT_ENCLOSURE = 125
WELL_ENCLOSURE = 500


@dataclass
class Device:
    kind: str = "n"
    x: float = 0.0
    y: float = 0.0


@dataclass
class Ring:
    tap: str = "p"
    width: float = 0.34
    pitch: float = 0.5
    clearance: float = 1.0
    gap: bool = False
    skip_side: str | None = None
    label: str | None = "vss"
    label_layer: str = "m1"
    around: int = 0
    corner_gap: float = 0.0
    wide_side: str | None = None
    mcon_pitch: float | None = None


def nm(um):
    return round(um * 1000)


class Case:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = tech().layers

    def insert(self, cell, name, shape):
        cell.shapes(self.layout.layer(*self.layers[name])).insert(shape)

    def region(self, name):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*self.layers[name])))


def device_box(device):
    x, y = nm(device.x), nm(device.y)
    return db.Box(x, y - 200, x + 2000, y + 1200)


def draw_device(case, cell, device):
    x, y = nm(device.x), nm(device.y)
    diff = db.Box(x, y, x + 2000, y + 1000)
    case.insert(cell, "diff", diff)
    case.insert(cell, "poly", db.Box(x + 900, y - 200, x + 1100, y + 1200))
    implant = "nsdm" if device.kind == "n" else "psdm"
    case.insert(cell, implant, diff.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))


def band(hole, width):
    polygon = db.Polygon(hole.enlarged(width, width))
    polygon.insert_hole(hole)
    return db.Region(polygon)


def centre_points(box, pitch):
    """Points every pitch along the outline of box, counter-clockwise from its lower left corner."""
    corners = [(box.left, box.bottom), (box.right, box.bottom), (box.right, box.top), (box.left, box.top)]
    points = []
    start = 0
    arc = 0
    for index, (x0, y0) in enumerate(corners):
        x1, y1 = corners[(index + 1) % 4]
        length = abs(x1 - x0) + abs(y1 - y0)
        while arc < start + length:
            step = arc - start
            points.append((x0 + step * (x1 > x0) - step * (x1 < x0),
                           y0 + step * (y1 > y0) - step * (y1 < y0)))
            arc += pitch
        start += length
    return points


def on_side(point, box, side):
    x, y = point
    return {"left": x == box.left, "right": x == box.right,
            "bottom": y == box.bottom, "top": y == box.top}[side]


def draw_ring(case, ring, inner):
    width = nm(ring.width)
    hole = inner.enlarged(nm(ring.clearance), nm(ring.clearance))
    offset = width // 2 // 5 * 5
    centre = hole.enlarged(offset, offset)

    shapes = {
        "tap": band(hole, width),
        "psdm" if ring.tap == "p" else "nsdm": band(hole.enlarged(-IMPLANT_ENCLOSURE, -IMPLANT_ENCLOSURE),
                                                      width + 2 * IMPLANT_ENCLOSURE),
        "li": band(hole, width),
        "m1": band(hole, width),
        "licon": db.Region(),
        "mcon": db.Region(),
    }
    # one side drawn wider outwards, contacts still on the common centre line
    if ring.wide_side:
        grown = hole.enlarged(width + 400, width + 400)
        extra = {"left": db.Box(grown.left, grown.bottom, hole.left, grown.top),
                 "right": db.Box(hole.right, grown.bottom, grown.right, grown.top)}[ring.wide_side]
        extra = db.Region(extra) & db.Region(db.Box(grown.left, hole.bottom - width, grown.right, hole.top + width))
        for name in ("tap", "li", "m1"):
            shapes[name] += extra
        implant = "psdm" if ring.tap == "p" else "nsdm"
        shapes[implant] += extra.sized(IMPLANT_ENCLOSURE)

    half = CONTACT // 2
    corners = [(centre.left, centre.bottom), (centre.right, centre.bottom),
               (centre.right, centre.top), (centre.left, centre.top)]
    for point in centre_points(centre, nm(ring.pitch)):
        if ring.skip_side and on_side(point, centre, ring.skip_side):
            continue
        if min(abs(point[0] - x) + abs(point[1] - y) for x, y in corners) < nm(ring.corner_gap):
            continue
        square = db.Box(point[0] - half, point[1] - half, point[0] + half, point[1] + half)
        shapes["licon"].insert(square)
        if ring.mcon_pitch is None:
            shapes["mcon"].insert(square)
    if ring.mcon_pitch is not None:
        for x, y in centre_points(centre, nm(ring.mcon_pitch)):
            shapes["mcon"].insert(db.Box(x - half, y - half, x + half, y + half))

    # cut through every layer of the ring on its right side
    if ring.gap:
        middle = hole.center().y
        cut = db.Box(hole.right - 10, middle - 250, hole.right + width + 2 * IMPLANT_ENCLOSURE, middle + 250)
        for name in shapes:
            shapes[name] -= db.Region(cut)

    for name, region in shapes.items():
        for polygon in region.each():
            case.insert(case.top, name, polygon)
    if ring.label is not None:
        position = db.Trans(db.Point(centre.left, centre.center().y))
        case.insert(case.top, ring.label_layer + ".text", db.Text(ring.label, position))


def write_case(folder, name, devices=(Device(),), rings=(Ring(),), child=False):
    """Draws the devices, each ring around the device it names, and an n-well over
    everything when a device is PMOS; child puts the devices in a cell of their own."""
    case = Case(name)
    holder = case.top
    if child:
        holder = case.layout.create_cell(name + "_devices")
        case.top.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    for device in devices:
        draw_device(case, holder, device)
    for ring in rings:
        draw_ring(case, ring, device_box(devices[ring.around]) if devices else db.Box(0, -200, 2000, 1200))

    if any(device.kind == "p" for device in devices):
        extent = case.region("tap").bbox() + case.region("diff").bbox()
        case.insert(case.top, "nwell", extent.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE))

    path = Path(folder) / f"{name}.gds"
    case.layout.write(str(path))
    return path


def write_shared_case(folder, name, middle_contacts=True):
    """Two NMOS devices side by side in one p+ ring with two holes; the bar between the
    holes is shared, and its contacts can be left out."""
    case = Case(name)
    devices = [Device("n", 0.0, 0.0), Device("n", 4.34, 0.0)]
    for device in devices:
        draw_device(case, case.top, device)
    width = nm(0.34)
    holes = [device_box(device).enlarged(nm(1.0), nm(1.0)) for device in devices]
    outline = db.Region()
    for hole in holes:
        outline += db.Region(hole.enlarged(width, width))
    ring = outline.merged() - db.Region(holes[0]) - db.Region(holes[1])
    for layer in ("tap", "li", "m1"):
        for polygon in ring.each():
            case.insert(case.top, layer, polygon)
    for polygon in ring.sized(IMPLANT_ENCLOSURE).each():
        case.insert(case.top, "psdm", polygon)

    half = CONTACT // 2
    middle = (holes[0].right + holes[1].left) // 2
    for hole in holes:
        offset = width // 2 // 5 * 5
        for x, y in centre_points(hole.enlarged(offset, offset), nm(0.5)):
            if not middle_contacts and abs(x - middle) < width:
                continue
            square = db.Box(x - half, y - half, x + half, y + half)
            case.insert(case.top, "licon", square)
            case.insert(case.top, "mcon", square)
    case.insert(case.top, "m1.text", db.Text("vss", db.Trans(db.Point(holes[0].left - width // 2, 0))))

    path = Path(folder) / f"{name}.gds"
    case.layout.write(str(path))
    return path
