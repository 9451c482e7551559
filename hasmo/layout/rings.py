from .draw import cut_positions, up

RING = 340


def grow(box, amount):
    x0, y0, x1, y1 = box
    return (x0 - amount, y0 - amount, x1 + amount, y1 + amount)


def _ring_cuts(d, layer, outer, width, size, space, end_margin):
    """Square cuts centred across a ring of this width, along all four sides."""
    x0, y0, x1, y1 = outer
    offset = (width - size) // 2
    offset -= offset % 5
    placed = []
    for x in cut_positions(x0, x1, size, space, end_margin):
        for y in (y0 + offset, y1 - offset - size):
            d.rect(layer, x, y, x + size, y + size)
            placed.append((x, y))
    for y in cut_positions(y0 + width, y1 - width, size, space, space - offset + 5):
        for x in (x0 + offset, x1 - offset - size):
            d.rect(layer, x, y, x + size, y + size)
            placed.append((x, y))
    return placed


def tap_ring(d, inner, kind, net, label=True):
    """A closed tap ring around the box inner, contacted along its length up to metal 1.
    kind "p" is a p+ tap (substrate or p-well), "n" an n+ tap (n-well); returns the outer box."""
    t = d.tech
    outer = grow(inner, RING)
    implant = "psdm" if kind == "p" else "nsdm"
    enclose = t.nm("n/psdm.5b")
    d.ring("tap", outer, RING)
    d.ring(implant, grow(outer, enclose), RING + 2 * enclose)

    co, co_space = t.nm("licon.1"), t.nm("licon.2")
    li_offset = (RING - co) // 2
    corner = up(max(t.nm("licon.7"), li_offset + t.nm("li.5")))
    _ring_cuts(d, "licon", outer, RING, co, co_space, corner)
    d.ring("li", grow(outer, -li_offset), co)
    mcon, mcon_space = t.nm("ct.1"), t.nm("ct.2")
    _ring_cuts(d, "mcon", grow(outer, -li_offset), co, mcon, mcon_space, 0)
    d.ring("m1", outer, RING)
    if label:
        d.label("m1", net, outer[0] + RING // 2, (outer[1] + outer[3]) // 2)
    return outer


def isolated_well(d, inner, body, vdd, vss):
    """Body ring of a p-well over deep n-well, the n-well ring that seals it, and an outer
    substrate ring; returns (body ring outer box, outer box)."""
    t = d.tech
    body_outer = tap_ring(d, inner, "p", body, label=False)
    hole = grow(body_outer, t.nm("difftap.11"))
    deep_inside = t.nm("nwell.6")
    well_outside = t.nm("nwell.5")
    deep = grow(hole, deep_inside)
    well = grow(deep, well_outside)
    d.rect("dnwell", *deep)
    d.ring("nwell", well, deep_inside + well_outside)
    tap_offset = up((deep_inside + well_outside - RING) // 2)
    tap_ring(d, grow(hole, tap_offset), "n", vdd)
    outer = tap_ring(d, grow(well, t.nm("difftap.11")), "p", vss)
    return body_outer, outer
