import klayout.db as db

from .tech import tech

GRID = 5


class LayoutError(ValueError):
    pass


def to_nm(um):
    """Microns to database units, refusing a value off the 5 nm grid."""
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % GRID:
        raise LayoutError(f"{um} um is not on the 5 nm grid")
    return value


def up(value):
    """Round a length in nm up to the grid."""
    return -(-value // GRID) * GRID


def cut_positions(start, stop, size, space, margin):
    """Centred positions of cuts of one size along [start, stop], at least margin from the ends."""
    room = stop - start - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    first = start + margin + ((room - span) // 2 // GRID) * GRID
    return [first + index * (size + space) for index in range(count)]


class Drawing:
    """One cell being drawn, with shapes by layer name and sizes in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.tech = tech()

    def layer(self, name):
        number, datatype = self.tech.layers[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {name} box {x0} {y0} {x1} {y1} in {self.cell.name}")
        for value in (x0, y0, x1, y1):
            if value % GRID:
                raise LayoutError(f"{name} box {x0} {y0} {x1} {y1} off grid in {self.cell.name}")
        self.cell.shapes(self.layer(name)).insert(db.Box(x0, y0, x1, y1))

    def ring(self, name, outer, width):
        """A closed rectangular ring inside the box outer, drawn as one polygon with a hole."""
        x0, y0, x1, y1 = outer
        hull = db.Polygon(db.Box(x0, y0, x1, y1))
        hull.insert_hole(db.Box(x0 + width, y0 + width, x1 - width, y1 - width))
        self.cell.shapes(self.layer(name)).insert(hull)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer(metal + ".text")).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def cuts(self, name, box, size, space, margin_x, margin_y):
        """An array of square cuts centred in box; returns the cut boxes."""
        x0, y0, x1, y1 = box
        xs = cut_positions(x0, x1, size, space, margin_x)
        ys = cut_positions(y0, y1, size, space, margin_y)
        if not xs or not ys:
            raise LayoutError(f"no {name} cut fits in {box} in {self.cell.name}")
        placed = []
        for x in xs:
            for y in ys:
                self.rect(name, x, y, x + size, y + size)
                placed.append((x, y, x + size, y + size))
        return placed

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))


def write_gds(layout, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout
