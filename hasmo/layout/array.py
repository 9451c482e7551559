from dataclasses import dataclass

from .draw import LayoutError
from .mos import TRACK, Finger, Island, Row, RowDrawer
from .rings import RING, grow, isolated_well, tap_ring

STRAP = 330
ROW_GAP = 300
RING_CLEARANCE = 300


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    fingers: int
    w: int
    l: int

    @property
    def model(self):
        return "sky130_fd_pr__nfet_01v8" if self.kind == "n" else "sky130_fd_pr__pfet_01v8"


def interleave(pattern, devices, unit, dummy):
    """Islands for one row: pattern names devices by letter, each letter a unit of
    `unit` fingers, with a dummy finger tied to `dummy` at both row ends.
    Units of an even finger count share diffusion; odd ones stand on islands of their own."""
    if unit < 1:
        raise LayoutError("a unit needs at least one finger")
    sources = {devices[letter].source for letter in pattern}
    shared = unit % 2 == 0 and len(sources) == 1

    def unit_nets(device, reverse):
        nets = [device.source if index % 2 == 0 else device.drain for index in range(unit + 1)]
        return nets[::-1] if reverse else nets

    islands = []
    if shared:
        fingers, nets = [Finger(dummy)], [dummy]
        for letter in pattern:
            device = devices[letter]
            part = unit_nets(device, False)
            nets.extend(part[:-1])
            fingers.extend(Finger(device.gate, device.name) for _ in range(unit))
        nets.append(devices[pattern[-1]].source)
        fingers.append(Finger(dummy))
        nets.append(dummy)
        islands.append(Island(fingers, nets))
        return islands

    for index, letter in enumerate(pattern):
        device = devices[letter]
        last = index == len(pattern) - 1
        nets = unit_nets(device, last)
        fingers = [Finger(device.gate, device.name) for _ in range(unit)]
        if index == 0:
            fingers.insert(0, Finger(dummy))
            nets.insert(0, dummy)
        if last:
            fingers.append(Finger(dummy))
            nets.append(dummy)
        islands.append(Island(fingers, nets))
    return islands


def check_fingers(rows, devices):
    """Every finger lies between its device's drain and source, and the counts add up."""
    counts = {device.name: 0 for device in devices.values()}
    by_name = {device.name: device for device in devices.values()}
    for row in rows:
        for island in row.islands:
            for index, finger in enumerate(island.fingers):
                if finger.device is None:
                    continue
                device = by_name[finger.device]
                sides = {island.nets[index], island.nets[index + 1]}
                if sides != {device.drain, device.source} or finger.gate != device.gate:
                    raise LayoutError(f"finger of {device.name} lies between {sorted(sides)}")
                counts[device.name] += 1
    for device in by_name.values():
        if counts[device.name] != device.fingers:
            raise LayoutError(f"{device.name} has {counts[device.name]} fingers drawn, {device.fingers} planned")


def _unique(items):
    seen = []
    for item in items:
        if item not in seen:
            seen.append(item)
    return seen


def draw_array(d, rows, ports):
    """Stack rows, mirroring every second one, join nets that appear in several rows
    with metal 3 straps, and label the ports on their metal 2 tracks; returns the tracks."""
    drawer = RowDrawer(d)
    tracks = []
    y = 0
    x_right = 0
    x_left = None
    for index, row in enumerate(rows):
        gate_nets = _unique(f.gate for i in row.islands for f in i.fingers if f.device)
        sd_nets = _unique(net for i in row.islands for net in i.nets)
        shapes = []
        drawer.draw(row, gate_nets, sd_nets, lambda *shape: shapes.append(shape))
        low = min(shape[2] for shape in shapes)
        high = max(shape[4] for shape in shapes)
        flip = index % 2 == 1
        base = y + high if flip else y - low
        for layer, x0, y0, x1, y1 in shapes:
            if flip:
                d.rect(layer, x0, base - y1, x1, base - y0)
            else:
                d.rect(layer, x0, base + y0, x1, base + y1)
        for net, places in row.tracks.items():
            for local in places:
                bottom = base - local - TRACK if flip else base + local
                tracks.append([net, bottom, row.track_x[0], row.track_x[1]])
        y += high - low + ROW_GAP
        x_right = max(x_right, row.track_x[1])
        x_left = row.track_x[0] if x_left is None else min(x_left, row.track_x[0])

    t = d.tech
    via2, m3_space = t.nm("via2.1a"), t.nm("m3.2")
    m2_via2_end = t.nm("via2.5")
    rows_of = {}
    for net, bottom, *_ in tracks:
        rows_of.setdefault(net, []).append(bottom)
    strapped = [net for net, places in rows_of.items() if len(places) > 1]
    for k, net in enumerate(strapped):
        x = x_right + 2 * m3_space + k * (STRAP + m3_space)
        vx = x + (STRAP - via2) // 2
        places = sorted(rows_of[net])
        for bottom in places:
            vy = bottom + (TRACK - via2) // 2
            d.rect("via2", vx, vy, vx + via2, vy + via2)
        for track in tracks:
            if track[0] == net:
                track[3] = max(track[3], vx + via2 + m2_via2_end)
        end = m2_via2_end
        d.rect("m3", x, places[0] + (TRACK - via2) // 2 - end, x + STRAP,
               places[-1] + (TRACK + via2) // 2 + end)

    for net, bottom, x0, x1 in tracks:
        d.rect("m2", x0, bottom, x1, bottom + TRACK)
    labelled = set()
    for net, bottom, x0, x1 in sorted(tracks, key=lambda track: track[1]):
        if net in ports and net not in labelled:
            d.label("m2", net, x0 + TRACK, bottom + TRACK // 2)
            labelled.add(net)
    missing = [net for net in ports if net not in labelled]
    return tracks, missing


def ring_array(d, tracks, kind, supply, isolated=None):
    """Guard rings around everything drawn so far. isolated = (body, vdd, vss) puts the
    devices in a p-well over deep n-well whose body ring is tied to the body net."""
    inner = grow(_box(d), RING_CLEARANCE)
    if isolated is None:
        return tap_ring(d, inner, kind, supply)
    body, vdd, vss = isolated
    body_outer, outer = isolated_well(d, inner, body, vdd, vss)
    # tie the body ring to the first metal 2 track of its net
    t = d.tech
    via, m1_via_end = t.nm("via.1a"), t.nm("via1.5a")
    own = [track for track in tracks if track[0] == body]
    if not own:
        raise LayoutError(f"body net {body} has no track to tie its ring to")
    track = min(own, key=lambda item: item[1])
    vx = body_outer[0] + (RING - via) // 2
    vy = track[1] + (TRACK - via) // 2
    d.rect("via", vx, vy, vx + via, vy + via)
    d.rect("m2", vx - m1_via_end, track[1], track[2], track[1] + TRACK)
    return outer


def _box(d):
    box = None
    for name in ("diff", "poly", "li", "m1", "m2", "m3", "nsdm", "psdm"):
        region = d.region(name)
        if region.is_empty():
            continue
        b = region.bbox()
        edges = (b.left, b.bottom, b.right, b.top)
        box = edges if box is None else (min(box[0], edges[0]), min(box[1], edges[1]),
                                         max(box[2], edges[2]), max(box[3], edges[3]))
    return box
