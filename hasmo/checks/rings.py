import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..layout.tech import KitError, tech

# one licon (0.17 um) plus the 0.06 um tap enclosure on each side
MIN_RING_WIDTH = 0.29
# keeps every point of the ring within about 0.5 um of a contact to the supply
MAX_CONTACT_PITCH = 1.0
# a third of the kit's 15 um latch-up distance from diffusion to tap
MAX_RING_DISTANCE = 5.0

CONDUCTORS = ["tap", "licon", "li", "mcon", "m1", "via", "m2", "via2", "m3", "via3", "m4"]
LABELLED = ["li", "m1", "m2", "m3", "m4"]


class InputError(Exception):
    pass


def read_cell(path, name=None):
    if not Path(path).is_file():
        raise InputError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise InputError(f"{path} has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise InputError(f"{path} holds no cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise InputError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


class FlatCell:
    """Merged shapes and labels of one cell with its hierarchy flattened."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.dbu = layout.dbu
        self.layers = tech().layers
        self.regions = {}
        self.labels = {metal: self._texts(metal + ".text") for metal in LABELLED}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*self.layers[name])
            if index is None:
                self.regions[name] = db.Region()
            else:
                self.regions[name] = db.Region(self.cell.begin_shapes_rec(index)).merged()
        return self.regions[name]

    def _texts(self, name):
        index = self.layout.find_layer(*self.layers[name])
        if index is None:
            return []
        texts = db.Texts(self.cell.begin_shapes_rec(index))
        return [(text.string, text.position()) for text in texts.each()]

    def um(self, value):
        return value * self.dbu

    def nm(self, um):
        return round(um / self.dbu)


def mos_groups(flat):
    """Diffusion polygons holding a gate, each with its kind."""
    diff = flat.region("diff")
    gates = diff & flat.region("poly")
    nwell = flat.region("nwell")
    groups = []
    for polygon in diff.interacting(gates).each():
        kind = "PMOS" if db.Region(polygon).overlapping(nwell).count() else "NMOS"
        groups.append((kind, polygon))
    groups.sort(key=lambda group: (group[1].bbox().bottom, group[1].bbox().left))
    return groups


def ring_shapes(flat, kind):
    """Merged tap polygons of the type a group of this kind needs."""
    if kind == "NMOS":
        return (flat.region("tap") & flat.region("psdm")).merged()
    return (flat.region("tap") & flat.region("nsdm") & flat.region("nwell")).merged()


def enclosing(rings, group):
    """(hole area, ring polygon, hole) for every ring with the group inside a hole, innermost first."""
    found = []
    for ring in rings.each():
        for number in range(ring.holes()):
            hole = db.Polygon(list(ring.each_point_hole(number)))
            if db.Region(group).inside(db.Region(hole)).count():
                found.append((hole.area(), ring, hole))
    found.sort(key=lambda item: item[0])
    return found


def narrowest(ring):
    box = ring.bbox()
    pairs = db.Region(ring).width_check(max(box.width(), box.height()) + 1)
    return min(pair.distance() for pair in pairs.each())


def project(point, contour):
    """Distance from a point to a closed contour and the arc length of its foot on it."""
    best = None
    start = 0
    for index, a in enumerate(contour):
        b = contour[(index + 1) % len(contour)]
        dx, dy = b.x - a.x, b.y - a.y
        length = (dx * dx + dy * dy) ** 0.5
        if not length:
            continue
        t = ((point.x - a.x) * dx + (point.y - a.y) * dy) / (length * length)
        t = min(max(t, 0.0), 1.0)
        distance = ((point.x - a.x - t * dx) ** 2 + (point.y - a.y - t * dy) ** 2) ** 0.5
        if best is None or distance < best[0]:
            best = (distance, start + t * length)
        start += length
    return best


def widest_gap(flat, ring, hole, width, cut):
    """Largest distance between neighbouring cuts along the ring's centre line, or None."""
    # the centre line of a ring of uneven width is taken half its narrowest width out from the hole
    centre = max(db.Region(hole).sized(width // 2).each(), key=lambda polygon: polygon.area())
    contour = list(centre.each_point_hull())
    outline = list(hole.each_point_hull())
    holes = [list(ring.each_point_hole(number)) for number in range(ring.holes())]

    # on a ring around several holes a cut counts for the hole it is nearest to
    arcs = []
    for square in flat.region(cut).inside(db.Region(ring)).each():
        middle = square.bbox().center()
        here = project(middle, outline)[0]
        if any(project(middle, other)[0] < here - 1 for other in holes):
            continue
        arcs.append(project(middle, contour)[1])
    if not arcs:
        return None
    arcs.sort()
    gaps = [b - a for a, b in zip(arcs, arcs[1:])]
    gaps.append(centre.perimeter() - arcs[-1] + arcs[0])
    return max(gaps)


def net_labels(flat, ring):
    """Label texts on the net reached from the ring's tap through the contacts and metals."""
    shapes = {name: flat.region(name) for name in CONDUCTORS}
    found = {name: db.Region() for name in CONDUCTORS}
    found["tap"] = shapes["tap"].overlapping(db.Region(ring))
    size = sum(region.count() for region in found.values())
    while True:
        for index, name in enumerate(CONDUCTORS):
            touching = found[name].dup()
            if index > 0:
                touching += found[CONDUCTORS[index - 1]]
            if index + 1 < len(CONDUCTORS):
                touching += found[CONDUCTORS[index + 1]]
            found[name] = shapes[name].overlapping(touching)
        grown = sum(region.count() for region in found.values())
        if grown == size:
            break
        size = grown

    labels = set()
    for metal in LABELLED:
        for text, point in flat.labels[metal]:
            if any(polygon.inside(point) for polygon in found[metal].each()):
                labels.add(text)
    return labels


def farthest(group, hole):
    """Largest distance in nm from any point of the group to the edge of the ring's hole."""
    inside, low, high = db.Region(group), 0, max(hole.bbox().width(), hole.bbox().height())
    while low < high:
        middle = (low + high) // 2
        if (db.Region(hole).sized(-middle) & inside).is_empty():
            high = middle
        else:
            low = middle + 1
    return low


def judge(flat, ring, hole, tap, supply, nets, group=None):
    """Reasons the ring fails, empty when it passes. supply None asks only for some label,
    as on the body ring of a p-well; a group asks for the ring to lie near it."""
    reasons = []
    width = narrowest(ring)
    if width < flat.nm(MIN_RING_WIDTH):
        reasons.append(f"{tap} ring is {flat.um(width):.3f} um wide, below {MIN_RING_WIDTH} um")

    # contacts from tap to li, and from li to metal 1
    for cut in ("licon", "mcon"):
        gap = widest_gap(flat, ring, hole, width, cut)
        if gap is None:
            reasons.append(f"{tap} ring has no {cut} contacts")
        elif gap > flat.nm(MAX_CONTACT_PITCH):
            reasons.append(f"{tap} ring has {cut} contacts {flat.um(gap):.3f} um apart, "
                           f"above {MAX_CONTACT_PITCH} um")

    if group is not None:
        distance = farthest(group, hole)
        if distance > flat.nm(MAX_RING_DISTANCE):
            reasons.append(f"{tap} ring lies {flat.um(distance):.3f} um from part of the group, "
                           f"above {MAX_RING_DISTANCE} um")

    key = ring.to_s()
    if key not in nets:
        nets[key] = net_labels(flat, ring)
    labels = nets[key]
    found = ", ".join(sorted(labels)) if labels else "no label"
    if supply is None and not labels:
        reasons.append(f"{tap} ring reaches no label")
    elif supply is not None and supply not in labels:
        reasons.append(f"{tap} ring does not reach {supply} (its net carries {found})")
    return reasons


def deep_well(flat, group):
    """The deep n-well polygon under the group, or None."""
    for polygon in flat.region("dnwell").each():
        if not (db.Region(polygon) & db.Region(group)).is_empty():
            return polygon
    return None


def judge_isolated(flat, group, deep, rings, candidates, supplies, nets):
    """An NMOS group in a p-well over deep n-well needs three rings: a p+ body ring in the
    p-well, an n+ ring in the n-well that seals the deep n-well, and a p+ ring outside it."""
    reasons = []
    _, body, body_hole = candidates[0]
    if not db.Region(body).inside(db.Region(deep)).count():
        reasons.append("no p+ ring ties the p-well over its deep n-well")
    else:
        reasons += judge(flat, body, body_hole, "p+ body", None, nets, group)

    seal = enclosing(rings["PMOS"], group)
    if not seal:
        reasons.append("no closed n+ ring in n-well seals its deep n-well")
    else:
        reasons += judge(flat, seal[0][1], seal[0][2], "n+", supplies["PMOS"], nets)

    outer = [c for c in candidates if db.Region(deep).inside(db.Region(c[2])).count()]
    if not outer:
        reasons.append("no closed p+ ring encloses its deep n-well")
    else:
        reasons += judge(flat, outer[0][1], outer[0][2], "p+", supplies["NMOS"], nets)
    return reasons


def check(flat, supplies):
    """One line per MOS group and the verdict of the cell. The innermost ring of the right
    type is the group's guard ring and alone is judged, so a good ring further out never
    covers for a bad one nearer the devices."""
    groups = mos_groups(flat)
    if not groups:
        return [f"{flat.name}: FAIL, no MOS device found"], False

    lines = []
    passed = True
    rings = {kind: ring_shapes(flat, kind) for kind in ("NMOS", "PMOS")}
    nets = {}
    for kind, group in groups:
        tap = "p+" if kind == "NMOS" else "n+"
        supply = supplies[kind]
        centre = group.bbox().center()
        where = f"{flat.name} {kind} at ({flat.um(centre.x):.3f}, {flat.um(centre.y):.3f}) um"
        candidates = enclosing(rings[kind], group)
        if not candidates:
            well = " in n-well" if kind == "PMOS" else ""
            lines.append(f"{where}: FAIL, no closed {tap} ring{well} encloses it")
            passed = False
            continue
        deep = deep_well(flat, group) if kind == "NMOS" else None
        if deep is None:
            _, ring, hole = candidates[0]
            reasons = judge(flat, ring, hole, tap, supply, nets, group)
            verdict = f"{tap} ring tied to {supply}"
        else:
            reasons = judge_isolated(flat, group, deep, rings, candidates, supplies, nets)
            body = ", ".join(sorted(nets.get(candidates[0][1].to_s(), ())))
            verdict = f"p+ body ring on {body}, n+ ring tied to {supplies['PMOS']}, p+ ring tied to {supply}"
        if reasons:
            lines.append(f"{where}: FAIL, {', '.join(reasons)}")
            passed = False
        else:
            lines.append(f"{where}: PASS, {verdict}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hasmo check-rings")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("--nmos-supply", default="vss")
    parser.add_argument("--pmos-supply", default="vdd")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_cell(args.gds, args.cell)
        flat = FlatCell(layout, cell)
    except (InputError, KitError) as error:
        print(f"check-rings: {error}", file=sys.stderr)
        return 2

    lines, passed = check(flat, {"NMOS": args.nmos_supply, "PMOS": args.pmos_supply})
    for line in lines:
        print(line)
    print(f"check-rings {flat.name}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1
