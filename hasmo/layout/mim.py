from .draw import LayoutError

TAB = 1000


def draw_mim(d, w, l, top, bottom):
    """A MIM capacitor of w by l: metal 3 bottom plate with a tab on the left for its
    connection, capm, via 3 array, metal 4 top plate."""
    t = d.tech
    if w < t.nm("capm.1") or l < t.nm("capm.1"):
        raise LayoutError(f"MIM capacitor {w} x {l} nm is narrower than capm.1")
    d.rect("capm", 0, 0, w, l)
    bottom_plate = t.nm("capm.3")
    d.rect("m3", -bottom_plate - TAB, -bottom_plate, w + bottom_plate, l + bottom_plate)
    via, space, inset = t.nm("via3.1a"), t.nm("via3.2"), t.nm("capm.4")
    d.cuts("via3", (0, 0, w, l), via, space, inset, inset)
    plate = inset - t.nm("via3.5")
    d.rect("m4", plate, plate, w - plate, l - plate)
    d.label("m4", top, w // 2, l // 2)
    d.label("m3", bottom, -bottom_plate - TAB // 2, l // 2)
