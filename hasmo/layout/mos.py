from dataclasses import dataclass, field

from .draw import LayoutError, cut_positions, up

TRACK = 280


@dataclass
class Finger:
    gate: str
    device: str | None = None


@dataclass
class Island:
    """Fingers on one piece of diffusion; nets[i] and nets[i + 1] lie either side of finger i."""
    fingers: list
    nets: list

    def __post_init__(self):
        if len(self.nets) != len(self.fingers) + 1:
            raise LayoutError("an island needs one more diffusion net than fingers")


@dataclass
class Row:
    kind: str
    w: int
    l: int
    islands: list
    tracks: dict = field(default_factory=dict)

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise LayoutError(f"unknown device kind {self.kind}")


def gate_groups(island):
    """Runs of neighbouring fingers with one gate net, dummies apart: [net, first, last, dummy]."""
    groups = []
    for index, finger in enumerate(island.fingers):
        dummy = finger.device is None
        if groups and groups[-1][0] == finger.gate and groups[-1][3] == dummy:
            groups[-1][2] = index
        else:
            groups.append([finger.gate, index, index, dummy])
    return groups


class RowDrawer:
    """Draws a row of fingers in local coordinates: diffusion from y = 0 to w,
    diffusion tracks in metal 2 below, gate contacts and gate tracks above."""

    def __init__(self, drawing):
        self.d = drawing
        t = drawing.tech
        self.t = t
        self.co = t.nm("licon.1")
        self.co_space = t.nm("licon.2")
        self.co_gate = t.nm("licon.11")
        self.diff_co = t.nm("licon.5")
        self.diff_co_end = t.nm("licon.5c")
        self.poly_co = t.nm("licon.8")
        self.poly_co_end = t.nm("licon.8a")
        self.poly_space = t.nm("poly.2")
        self.endcap = t.nm("poly.8")
        self.li_co = up(t.nm("li.5") + 5)
        self.mcon = t.nm("ct.1")
        self.mcon_space = t.nm("ct.2")
        self.m1_mcon = t.nm("m1.4")
        self.m1_mcon_end = t.nm("m1.5")
        self.via = t.nm("via.1a")
        self.via_space = t.nm("via.2")
        self.m1_via = t.nm("via.4a")
        self.m1_via_end = t.nm("via1.5a")
        self.m1_space = t.nm("m1.2")
        self.m2_space = t.nm("m2.2")
        self.npc_co = t.nm("licon.15")
        self.strip = self.via + 2 * self.m1_via
        # metal 1 over a gate contact is a strip high, so that a via can land on it
        self.gate_margin = (self.strip - self.co) // 2
        self.end_sd = max(t.nm("poly.7"), self.co_gate + self.co + self.diff_co_end)
        self.inner_sd = 2 * self.co_gate + self.co
        self.pad = self.co + 2 * self.poly_co
        # gate contact row height above the diffusion, from licon.14, npc spacing and m1 spacing
        co_to_diff = t.nm("licon.14")
        npc_to_gate = t.nm("npc.4") if "npc.4" in t.rules else 0
        self.bar_gap = up(max(
            co_to_diff - self.poly_co_end,
            npc_to_gate + self.npc_co - self.poly_co_end,
            t.nm("licon.13") + self.npc_co - self.poly_co_end - self.diff_co,
            self.m1_mcon_end - self.diff_co + self.m1_space + self.gate_margin - self.poly_co_end,
            t.nm("li.3") + self.li_co - self.diff_co - self.poly_co_end,
            t.nm("licon.9 + psdm.5a") - self.poly_co_end,
        ))
        self.bar_height = self.co + 2 * self.poly_co_end
        self.pitch = TRACK + self.m2_space

    def place(self, row):
        """x positions of every island's ends and gates, and the widening of a lone gate's bar."""
        if row.w < self.co + 2 * self.diff_co:
            raise LayoutError(f"finger width {row.w} nm holds no contact")
        if row.l < self.t.nm("poly.1a"):
            raise LayoutError(f"gate length {row.l} nm is below the kit's minimum")
        spread = up((self.pad - row.l + 1) // 2) if row.l < self.pad else 0
        inner = max(self.inner_sd, self.strip + self.m1_space - row.l)
        bar_space = max(self.poly_space, self.t.nm("li.3") + 2 * (self.li_co - self.poly_co))
        diff_space = self.t.nm("difftap.3")
        plan = []
        x = 0
        for island in row.islands:
            groups = gate_groups(island)
            owner = {index: group for group in groups for index in range(group[1], group[2] + 1)}
            gates = []
            left = x
            x += self.end_sd
            for index in range(len(island.fingers)):
                if index:
                    gap = inner
                    before, this = owner[index - 1], owner[index]
                    if before is not this:
                        widen = spread * ((before[1] == before[2]) + (this[1] == this[2]))
                        gap = max(gap, bar_space + widen)
                    x += gap
                gates.append(x)
                x += row.l
            x += self.end_sd
            plan.append((left, x, gates))
            x += max(diff_space, 2 * self.strip)
        return plan, spread

    def draw(self, row, gate_nets, sd_nets, put):
        """Draw the row through put(layer, x0, y0, x1, y1), which places local boxes."""
        plan, spread = self.place(row)
        w, l = row.w, row.l
        d = self
        implant = "nsdm" if row.kind == "n" else "psdm"
        gate_index = {net: k for k, net in enumerate(gate_nets)}
        sd_index = {net: k for k, net in enumerate(sd_nets)}

        co_ys = cut_positions(0, w, d.co, d.co_space, d.diff_co)
        mcon_ys = cut_positions(co_ys[0], co_ys[-1] + d.co, d.mcon, d.mcon_space, 0)
        bar_y0 = w + d.bar_gap
        bar_y1 = bar_y0 + d.bar_height
        gate_co_y = bar_y0 + d.poly_co_end
        gate_m1 = (gate_co_y - d.gate_margin, gate_co_y + d.co + d.gate_margin)
        gate_track_y = [gate_m1[1] + d.m2_space + k * d.pitch for k in range(len(gate_nets))]
        sd_track_y = [-d.m2_space - TRACK - k * d.pitch for k in range(len(sd_nets))]
        strips = []
        npc_boxes = []

        # one implant over every island, to keep clear of the implant spacing rule
        enclose = self.t.nm("n/psdm.5a")
        put(implant, plan[0][0] - enclose, -enclose, plan[-1][1] + enclose, w + enclose)

        for (left, right, gates), island in zip(plan, row.islands):
            put("diff", left, 0, right, w)

            # diffusion contacts and their metal 1 strips
            last = len(gates)
            island_strips = []
            for index, net in enumerate(island.nets):
                if index == 0:
                    cx = gates[0] - d.co_gate - d.co
                elif index == last:
                    cx = gates[-1] + l + d.co_gate
                else:
                    cx = (gates[index - 1] + l + gates[index] - d.co) // 2
                    cx -= cx % 5
                for y in co_ys:
                    put("licon", cx, y, cx + d.co, y + d.co)
                put("li", cx, co_ys[0] - d.li_co, cx + d.co, co_ys[-1] + d.co + d.li_co)
                for y in mcon_ys:
                    put("mcon", cx, y, cx + d.mcon, y + d.mcon)
                sx0 = cx + d.co // 2 - d.strip // 2
                sx0 -= sx0 % 5
                track = sd_track_y[sd_index[net]]
                bottom = track + TRACK // 2 - d.via // 2
                put("via", sx0 + d.m1_via, bottom, sx0 + d.m1_via + d.via, bottom + d.via)
                top = mcon_ys[-1] + d.mcon + d.m1_mcon_end
                strips.append((net, sx0, bottom - d.m1_via_end, sx0 + d.strip, top))
                island_strips.append(strips[-1])

            # gates, grouped by net into poly bars with contacts
            groups = gate_groups(island)
            for gate in gates:
                put("poly", gate, -d.endcap, gate + l, bar_y0)
            for net, first, last, dummy in groups:
                bx0 = gates[first] - (spread if first == last else 0)
                bx1 = gates[last] + l + (spread if first == last else 0)
                put("poly", bx0, bar_y0, bx1, bar_y1)
                xs = cut_positions(bx0, bx1, d.co, d.co_space, d.poly_co)
                for x in xs:
                    put("licon", x, gate_co_y, x + d.co, gate_co_y + d.co)
                li_x0, li_x1 = xs[0] - d.li_co, xs[-1] + d.co + d.li_co
                put("li", li_x0, gate_co_y, li_x1, gate_co_y + d.co)
                mcon_xs = cut_positions(xs[0], xs[-1] + d.co, d.mcon, d.mcon_space, 0)
                for x in mcon_xs:
                    put("mcon", x, gate_co_y, x + d.mcon, gate_co_y + d.mcon)
                npc_boxes.append((xs[0] - d.npc_co, xs[-1] + d.co + d.npc_co))
                m1x0, m1x1 = mcon_xs[0] - d.m1_mcon_end, mcon_xs[-1] + d.mcon + d.m1_mcon_end
                if not dummy:
                    track = gate_track_y[gate_index[net]]
                    sx0 = (m1x0 + m1x1) // 2 - d.strip // 2
                    sx0 -= sx0 % 5
                    via_y = track + TRACK // 2 - d.via // 2
                    put("via", sx0 + d.m1_via, via_y, sx0 + d.m1_via + d.via, via_y + d.via)
                    put("m1", sx0, gate_m1[0], sx0 + d.strip, via_y + d.via + d.m1_via_end)
                    put("m1", m1x0, gate_m1[0], m1x1, gate_m1[1])
                else:
                    # a dummy gate joins the diffusion strip at the island's end, which carries its net
                    if first == 0:
                        near = island_strips[0]
                    elif last == len(island.fingers) - 1:
                        near = island_strips[-1]
                    else:
                        raise LayoutError("a dummy finger must stand at the end of its island")
                    if near[0] != net:
                        raise LayoutError(f"dummy gate {net} sits beside diffusion of {near[0]}")
                    put("m1", min(m1x0, near[1]), gate_m1[0], max(m1x1, near[3]), gate_m1[1])
                    put("m1", near[1], near[4] - 5, near[3], gate_m1[1])

        for net, x0, y0, x1, y1 in strips:
            put("m1", x0, y0, x1, y1)
        npc_x0 = min(b[0] for b in npc_boxes)
        npc_x1 = max(b[1] for b in npc_boxes)
        put("npc", npc_x0, gate_co_y - d.npc_co, npc_x1, gate_co_y + d.co + d.npc_co)

        # metal 2 tracks across the row
        x_lo = min(s[1] for s in strips) - 100
        x_hi = max(s[3] for s in strips) + 100
        row.tracks = {}
        for net, y in zip(sd_nets, sd_track_y):
            row.tracks.setdefault(net, []).append(y)
        for net, y in zip(gate_nets, gate_track_y):
            row.tracks.setdefault(net, []).append(y)
        row.track_x = (x_lo, x_hi)
        return row
