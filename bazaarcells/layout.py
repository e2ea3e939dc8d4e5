import math

import klayout.db as db

from .kit import PCELL_LIBRARY, TECHNOLOGY, find_kit, load_pcells

DBU = 0.001


class RuleError(ValueError):
    pass


GRID = 0.005


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 6)


def grid_steps(value):
    return round(value / GRID)


def grid_point(value, grid=GRID):
    """The grid point nearest value, the lower one when value lies halfway between two."""
    # a halfway value lands a hair either side of the half step in floats, so
    # it is taken down on purpose rather than left to round either way
    return round(math.floor(value / grid + 0.5 - 1e-6) * grid, 6)


def check_grid(owner, name, value, grid=GRID):
    """Raises RuleError unless value lies on the grid."""
    if abs(round(value / grid) * grid - value) > 1e-9:
        raise RuleError(f"{owner} {name} = {value:g} um is off the kit's {grid * 1000:g} nm grid")


def cut_starts(low, high, size, space, margin):
    """Lower edges, in grid steps, of the cuts that fit between low and high."""
    # count in whole grid steps, because float spans such as 0.3 - 2 * 0.07
    # come out a hair short of the cut they must hold
    step, pitch = grid_steps(size), grid_steps(size) + grid_steps(space)
    span = grid_steps(high) - grid_steps(low) - 2 * grid_steps(margin)
    count = (span - step) // pitch + 1 if span >= step else 0
    first = grid_steps(low) + grid_steps(margin) + (span - (count - 1) * pitch - step) // 2
    return [first + index * pitch for index in range(count)]


class Canvas:
    """One klayout.db layout in the kit's technology, drawn in microns."""

    def __init__(self, kit=None):
        self.kit = kit or find_kit()
        load_pcells(self.kit)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = TECHNOLOGY
        self._indexes = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._indexes:
            number, datatype = self.kit.layer(name, purpose)
            self._indexes[key] = self.layout.layer(number, datatype)
        return self._indexes[key]

    def cell(self, name):
        return self.layout.create_cell(name)

    def pcell(self, name, **params):
        values = {key: str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, PCELL_LIBRARY, values)
        if cell is None:
            raise ValueError(f"{PCELL_LIBRARY} has no PCell {name}")
        return cell

    def place(self, parent, child, x=0.0, y=0.0, mirror=False):
        transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
        parent.insert(db.DCellInstArray(child.cell_index(), transform))

    def box(self, cell, layer, x1, y1, x2, y2, purpose="drawing"):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        shape = db.DBox(left, bottom, right, top)
        cell.shapes(self.index(layer, purpose)).insert(shape)
        return shape

    def ring(self, cell, layer, outer, inner):
        """A closed ring between two nested boxes, as one polygon with a hole."""
        region = db.Region(db.DBox(*outer).to_itype(DBU)) - db.Region(db.DBox(*inner).to_itype(DBU))
        cell.shapes(self.index(layer)).insert(region)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index(layer, "text")).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def pin(self, cell, layer, text, x1, y1, x2, y2):
        self.box(cell, layer, x1, y1, x2, y2, purpose="pin")
        self.label(cell, layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    def cuts(self, cell, layer, x1, y1, x2, y2, size, space, margin):
        """An array of square cuts centred in a box, with margin to each edge."""
        step = grid_steps(size)
        cuts = []
        for left in cut_starts(x1, x2, size, space, margin):
            for bottom in cut_starts(y1, y2, size, space, margin):
                cuts.append(self.box(cell, layer, left * GRID, bottom * GRID, (left + step) * GRID, (bottom + step) * GRID))
        return cuts

    def flatten(self, cell):
        cell.flatten(True)
        self.layout.cleanup()

    def write(self, cell, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.add_cell(cell.cell_index())
        self.layout.write(str(path), options)
