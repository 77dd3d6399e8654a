import klayout.db as db

DBU = 0.001


def nm(value_um):
    return int(round(value_um * 1000))


def um(value_nm):
    return value_nm / 1000


class Box:
    """An axis-parallel rectangle in nm, left, bottom, right, top."""

    def __init__(self, left, bottom, right, top):
        if right < left or top < bottom:
            raise ValueError(f"box turned inside out: {left} {bottom} {right} {top}")
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def center(self):
        return ((self.left + self.right) // 2, (self.bottom + self.top) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def to_db(self):
        return db.Box(self.left, self.bottom, self.right, self.top)

    def __repr__(self):
        return f"Box({self.left}, {self.bottom}, {self.right}, {self.top})"


def snap_down(value, grid):
    return (value // grid) * grid


def check_grid(box, grid):
    for coordinate in (box.left, box.bottom, box.right, box.top):
        if coordinate % grid:
            raise ValueError(f"coordinate {coordinate} nm is off the {grid} nm grid in {box}")


class Canvas:
    """One klayout.db layout with a top cell, drawn by layer name and purpose."""

    def __init__(self, kit, name):
        self.kit = kit
        self.grid = nm(kit.grid)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.boxes = {}

    def index(self, name, purpose="drawing"):
        layer, datatype = self.kit.layer(name, purpose)
        return self.layout.layer(layer, datatype)

    def box(self, name, box, purpose="drawing"):
        check_grid(box, self.grid)
        self.top.shapes(self.index(name, purpose)).insert(box.to_db())
        self.boxes.setdefault((name, purpose), []).append(box)
        return box

    def ring(self, name, outer, width, purpose="drawing"):
        """A closed ring of four boxes inside outer."""
        inner = outer.grow(-width)
        sides = [
            Box(outer.left, outer.bottom, outer.right, inner.bottom),
            Box(outer.left, inner.top, outer.right, outer.top),
            Box(outer.left, inner.bottom, inner.left, inner.top),
            Box(inner.right, inner.bottom, outer.right, inner.top),
        ]
        for side in sides:
            self.box(name, side, purpose)
        return sides

    def cut_array(self, name, area, size, space, margin_x, margin_y=None, crowded=None):
        """As many square cuts as fit in area, inset by the margins, centred on the grid.

        crowded is (count, space): an array of more than count rows and columns takes the wider space.
        """
        margin_y = margin_x if margin_y is None else margin_y
        cuts = []
        columns = _fit(area.width - 2 * margin_x, size, space)
        rows = _fit(area.height - 2 * margin_y, size, space)
        if crowded and columns > crowded[0] and rows > crowded[0]:
            space = crowded[1]
            columns = _fit(area.width - 2 * margin_x, size, space)
            rows = _fit(area.height - 2 * margin_y, size, space)
        if not columns or not rows:
            return cuts
        offset_x = snap_down((area.width - columns * size - (columns - 1) * space) // 2, self.grid)
        offset_y = snap_down((area.height - rows * size - (rows - 1) * space) // 2, self.grid)
        for column in range(columns):
            for row in range(rows):
                left = area.left + offset_x + column * (size + space)
                bottom = area.bottom + offset_y + row * (size + space)
                cuts.append(self.box(name, Box(left, bottom, left + size, bottom + size)))
        return cuts

    def pin(self, name, box, text, purposes=("pin",)):
        """Pin shape and label on a metal, so the extractor names the net."""
        self.box(name, box, "pin")
        x, y = box.center
        x, y = snap_down(x, self.grid), snap_down(y, self.grid)
        for purpose in purposes:
            self.top.shapes(self.index(name, purpose)).insert(db.Text(text, db.Trans(x, y)))

    def bounds(self):
        return self.top.bbox()

    def write(self, path):
        self.layout.write(str(path))


def _fit(length, size, space):
    if length < size:
        return 0
    return (length + space) // (size + space)
