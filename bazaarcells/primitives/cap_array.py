import math
import re
from dataclasses import dataclass

from ..layout import GRID, RuleError, check_grid, grid_point, snap
from .rows import check_net

# spacing of the Vmim cuts that the kit's cmim PCell draws (not in the rule file)
VMIM_SPACE = 0.84

MAX_GAP = 10.0
MAX_GROUPS = 8
MAX_ROW_UNITS = 32
MAX_UNITS = 256

# TopMetal2 feeds and TopMetal1 buses of a ratioed array
FEED = 2.0
BUS = 2.0

# the dummy tie: TopMetal1 tab beyond the plate with one TopVia1 down to the Metal5 sheet
TIE_CLEARANCE = 0.6
SHEET_MARGIN = 0.3

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


def si_value(text):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)\s*", str(text))
    if not match:
        raise RuleError(f"cannot read the kit value {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


def span(centre, width):
    """Lower and upper edge of a shape of the given width about centre, both on the grid."""
    # the lower edge is snapped and the width added, because a centre between grid
    # points would otherwise round each edge its own way and leave the shape a step short
    low = grid_point(centre - width / 2)
    return low, round(low + width, 6)


def square(canvas, cell, layer, x, y, size):
    """A cut of the given size centred as near (x, y) as the grid allows."""
    left, right = span(x, size)
    bottom, top = span(y, size)
    canvas.box(cell, layer, left, bottom, right, top)


def side_limits(kit):
    """Smallest and largest unit side (um) that the cmim PCell draws clean."""
    cut = kit.rule("TV1_a")
    # one column of Vmim cuts leaves a TopMetal1 plate narrower than TM1.a
    least = max(kit.rule("Mim_a"), 2 * cut + VMIM_SPACE + 2 * kit.rule("Mim_d"), math.sqrt(kit.rule("Mim_f")))
    area = si_value(kit.rules["cmim_caspec"]) * 1e-12
    perimeter = si_value(kit.rules["cmim_cpspec"]) * 1e-6
    most_c = si_value(kit.rules["cmim_maxC"])
    # largest side whose capacitance stays under cmim_maxC and whose area under MIM.g
    by_c = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * most_c)) / (2 * area)
    most = min(math.sqrt(kit.rule("Mim_g")), by_c)
    return round(math.ceil(least / GRID - 1e-6) * GRID, 6), round(math.floor(most / GRID + 1e-6) * GRID, 6)


def gap_limit(kit):
    """Least MIM to MIM gap: the PCell's plate reaches past its MIM by up to TV1.d - MIM.d,
    and plates of two nets need TM1.b between them."""
    overhang = kit.rule("TV1_d") - kit.rule("Mim_d")
    return round(max(kit.rule("Mim_b"), kit.rule("TM1_b") + 2 * overhang), 6)


@dataclass(frozen=True)
class CapArray:
    """cap_cmim units in a common-centroid core, closed by a ring of dummy units.

    The bottom plates share one Metal5 sheet. A single group joins its top plates
    with TopMetal1 over the core. Several groups sit in one row, each unit feeding
    up on TopMetal2 over the dummy above it to its group's TopMetal1 bus.
    """

    side: float = 10.0
    groups: tuple = (1, 2, 4, 8)
    tops: tuple = ()
    bottom: str = "B"
    gap: float = 1.8
    name: str = "cap_array"

    def check(self, kit):
        least, most = side_limits(kit)
        check_grid("cap array", "side", self.side)
        if not least - 1e-9 <= self.side <= most + 1e-9:
            raise RuleError(
                f"cap array side {self.side:g} um is outside {least:g} to {most:g} um "
                "(two Vmim columns for a TM1.a plate, cmim_maxC and MIM.g)"
            )
        check_grid("cap array", "gap", self.gap)
        if not gap_limit(kit) - 1e-9 <= self.gap <= MAX_GAP + 1e-9:
            raise RuleError(f"cap array gap {self.gap:g} um is outside {gap_limit(kit):g} (TM1.b between plates) to {MAX_GAP:g} um")
        if not isinstance(self.groups, tuple) or not 1 <= len(self.groups) <= MAX_GROUPS:
            raise RuleError(f"cap array groups must be a tuple of 1 to {MAX_GROUPS} unit counts, got {self.groups!r}")
        for count in self.groups:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise RuleError(f"cap array groups must hold whole unit counts of at least 1, got {count!r} in {self.groups!r}")
        total = sum(self.groups)
        if len(self.groups) > 1:
            odd = [count for count in self.groups if count % 2]
            if len(odd) > 1:
                raise RuleError(f"cap array groups {self.groups!r} hold {len(odd)} odd counts, but only one group can take the centre unit")
            if total > MAX_ROW_UNITS:
                raise RuleError(f"cap array groups {self.groups!r} hold {total} units, more than the {MAX_ROW_UNITS} of one ratioed row")
        elif total > MAX_UNITS:
            raise RuleError(f"cap array group of {total} units is more than {MAX_UNITS}")
        if self.tops and len(self.tops) != len(self.groups):
            raise RuleError(f"cap array tops {self.tops!r} must name each of the {len(self.groups)} groups")
        for net in (*self.ports()[:-1], self.bottom):
            check_net(net)
        if len(set(self.ports())) != len(self.ports()):
            raise RuleError(f"cap array ports repeat in {' '.join(self.ports())}")
        if not NAME.match(str(self.name)):
            raise RuleError(f"cap array name {self.name!r} must be a letter followed by letters, digits or underscores")
        # the deck sums every MIM shape, dummies included, so an array over the limit fails MIM.gR on its own
        area, most = self.mim_area(), kit.rule("Mim_gR")
        if area > most + 1e-6:
            raise RuleError(
                f"cap array of {len(self.grid())} units of {self.side:g} um (dummies included) holds {area:.1f} um2 of MIM, "
                f"more than the {most:g} um2 of MIM.gR (the kit's largest recommended MIM area per chip)"
            )

    def top_names(self):
        if self.tops:
            return tuple(self.tops)
        counts = [f"C{count}" for count in self.groups]
        if len(set(counts)) == len(counts):
            return tuple(counts)
        return tuple(f"C{index}" for index in range(len(self.groups)))

    def ports(self):
        return (*self.top_names(), self.bottom)

    def shape(self):
        """Rows and columns of the core."""
        total = sum(self.groups)
        if len(self.groups) > 1:
            return 1, total
        rows = min((rows for rows in range(1, total + 1) if total % rows == 0 and rows <= total // rows),
                   key=lambda rows: (rows + 2) * (total // rows + 2))
        return rows, total // rows

    def core(self):
        """Group index of every core unit, keyed by (row, column)."""
        rows, columns = self.shape()
        if len(self.groups) == 1:
            return {(row, column): 0 for row in range(rows) for column in range(columns)}
        row = [None] * columns
        middle = columns // 2
        order = sorted(range(len(self.groups)), key=lambda index: (self.groups[index], index))
        left = []
        for index in order:
            count = self.groups[index]
            if count % 2:
                row[middle] = index
                count -= 1
            left += [index] * (count // 2)
        # pairs fill outward from the middle, the right half mirroring the left
        for distance, index in enumerate(left):
            low = middle - 1 - distance
            high = columns - 1 - low
            row[low], row[high] = index, index
        return {(0, column): index for column, index in enumerate(row)}

    def grid(self):
        """Role of every unit, dummies included: a group index or None, keyed by (row, column)."""
        rows, columns = self.shape()
        core = self.core()
        return {(row, column): core.get((row, column))
                for row in range(-1, rows + 1) for column in range(-1, columns + 1)}

    def mim_area(self):
        """MIM area of every unit, dummies included (um2)."""
        return len(self.grid()) * self.side ** 2

    def netlist(self):
        names = self.top_names()
        size = f"w={self.side:g}u l={self.side:g}u"
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        for (row, column), role in sorted(self.grid().items()):
            tag = f"r{row + 1}c{column + 1}"
            if role is None:
                lines.append(f"xd_{tag} {self.bottom} {self.bottom} cap_cmim {size}")
            else:
                lines.append(f"xc_{tag} {names[role]} {self.bottom} cap_cmim {size}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def pitch(self):
        return snap(self.side + self.gap)

    def bus_length(self):
        """Length of the smallest group's share of bus, so each bus is long in proportion to its units."""
        pitch = self.pitch()
        spans = {}
        for (_, column), index in self.core().items():
            low, high = spans.get(index, (column, column))
            spans[index] = (min(low, column), max(high, column))
        share = max(((high - low) * pitch + FEED) / self.groups[index] for index, (low, high) in spans.items())
        return math.ceil(share / (2 * GRID) - 1e-6) * 2 * GRID

    def offset(self, index, count, inner):
        """Lower edge of core row or column index, or of the ring beyond either end."""
        if index < 0:
            return -(self.side + self.gap)
        if index >= count:
            return (count - 1) * (self.side + inner) + self.side + self.gap
        return index * (self.side + inner)

    def draw(self, canvas):
        kit = canvas.kit
        self.check(kit)
        cell = canvas.cell(self.name)
        unit = canvas.pcell("cmim", w=f"{self.side:g}u", l=f"{self.side:g}u")
        plate = unit.dbbox_per_layer(canvas.index("TopMetal1"))
        rows, columns = self.shape()
        grid = self.grid()
        # one group's plates are joined, so its units need only MIM.b between them
        inner = kit.rule("Mim_b") if len(self.groups) == 1 else self.gap

        def at(row, column):
            return self.offset(column, columns, inner), self.offset(row, rows, inner)

        for (row, column) in grid:
            canvas.place(cell, unit, *at(row, column))

        # dummy ties on the outer side of each ring unit
        cut, cut_metal, cut_sheet = kit.rule("TV1_a"), kit.rule("TV1_d"), kit.rule("TV1_c")
        tab = max(kit.rule("TM1_a"), cut + 2 * cut_metal)
        reach = TIE_CLEARANCE + cut + cut_metal
        for (row, column), role in grid.items():
            if role is not None:
                continue
            x, y = at(row, column)
            across_x, across_y = span(x + self.side / 2, tab), span(y + self.side / 2, tab)
            middle_x, middle_y = sum(across_x) / 2, sum(across_y) / 2
            # ring units with more than one outer side tie on the top or bottom
            if row == -1:
                box = (across_x[0], y - reach, across_x[1], y + plate.bottom)
                via = (middle_x, y - TIE_CLEARANCE - cut / 2)
            elif row == rows:
                ceiling = self.bus_floor(kit) if len(self.groups) > 1 else y + self.side + reach
                box = (across_x[0], y + plate.top, across_x[1], ceiling)
                via = (middle_x, y + self.side + TIE_CLEARANCE + cut / 2)
            elif column == -1:
                box = (x - reach, across_y[0], x + plate.left, across_y[1])
                via = (x - TIE_CLEARANCE - cut / 2, middle_y)
            else:
                box = (x + plate.right, across_y[0], x + self.side + reach, across_y[1])
                via = (x + self.side + TIE_CLEARANCE + cut / 2, middle_y)
            canvas.box(cell, "TopMetal1", *box)
            square(canvas, cell, "TopVia1", via[0], via[1], cut)

        # one Metal5 sheet under every unit and tie; a wider sheet under the buses would need slits (Slt.c)
        edge = max(kit.rule("Mim_c"), TIE_CLEARANCE + cut + cut_sheet) + SHEET_MARGIN
        low, high = at(-1, -1), at(rows, columns)
        sheet = (low[0] - edge, low[1] - edge, high[0] + self.side + edge, high[1] + self.side + edge)
        canvas.box(cell, "Metal5", *sheet)
        canvas.pin(cell, "Metal5", self.bottom, sheet[0], sheet[1] + edge, sheet[0] + edge, sheet[3] - edge)

        names = self.top_names()
        if len(self.groups) == 1:
            last = at(rows - 1, columns - 1)
            canvas.box(cell, "TopMetal1", plate.left, plate.bottom, last[0] + plate.right, last[1] + plate.top)
            (left, right), (bottom, top) = span((last[0] + self.side) / 2, 2), span((last[1] + self.side) / 2, 2)
            canvas.pin(cell, "TopMetal1", names[0], left, bottom, right, top)
            # the ring's plates lie MIM.b apart too, so they are joined into one ring as wide as the
            # ties, because ties that close would leave notches under TM1.b between them
            left, bottom = low[0] + min(plate.left, -reach), low[1] + min(plate.bottom, -reach)
            right, top = high[0] + max(plate.right, self.side + reach), high[1] + max(plate.top, self.side + reach)
            canvas.box(cell, "TopMetal1", left, bottom, right, low[1] + plate.top)
            canvas.box(cell, "TopMetal1", left, high[1] + plate.bottom, right, top)
            canvas.box(cell, "TopMetal1", left, bottom, low[0] + plate.right, top)
            canvas.box(cell, "TopMetal1", high[0] + plate.left, bottom, right, top)
            return cell

        if self.gap_lines(kit):
            line = kit.rule("TM1_a")
            for low, high in self.gap_spans(line):
                canvas.box(cell, "TopMetal1", low, plate.bottom, high, plate.top)
                square(canvas, cell, "TopVia1", (low + high) / 2, self.side / 2, cut)
        self.draw_buses(canvas, cell)
        return cell

    def gap_lines(self, kit):
        """Whether a grounded TopMetal1 line fits between the plates of the row, so every plate
        has the bottom plate's net on both sides and none couples to its neighbour's group."""
        overhang = kit.rule("TV1_d") - kit.rule("Mim_d")
        return self.gap >= kit.rule("TM1_a") + 2 * (kit.rule("TM1_b") + overhang) - 1e-9

    def bus_floor(self, kit):
        """Top of the dummy ties above a ratioed row, where the lowest shield begins, TM1.b clear of the plates."""
        tie = TIE_CLEARANCE + kit.rule("TV1_a") + kit.rule("TV1_d")
        overhang = kit.rule("TV1_d") - kit.rule("Mim_d")
        return self.pitch() + self.side + max(tie, overhang + kit.rule("TM1_b"))

    def feed_spans(self):
        """Left and right edge of the feed over each column of the row."""
        return [span(column * self.pitch() + self.side / 2, FEED) for column in range(self.shape()[1])]

    def gap_spans(self, width):
        """Left and right edge of a line of the given width in each column gap, the row's ends included."""
        return [span(boundary * self.pitch() - self.gap / 2, width) for boundary in range(self.shape()[1] + 1)]

    def bus_spans(self, kit):
        """Left and right end of each group's bus, centred on its feeds and long in proportion to its units."""
        space = kit.rule("TM1_b")
        feeds = self.feed_spans()
        own = {}
        for (_, column), index in self.core().items():
            own.setdefault(index, []).append(feeds[column])
        share = self.bus_length()
        spans = {}
        for index, edges in own.items():
            centre = (min(low for low, _ in edges) + max(high for _, high in edges)) / 2
            left, right = span(centre, self.groups[index] * share)
            # a bus ends in a column gap, short of the feed beyond its own
            beyond = [low for low, high in feeds if low < right + space - 1e-6 and high > right + 1e-6]
            if beyond:
                right = round(min(beyond) - space, 6)
            beyond = [high for low, high in feeds if high > left - space + 1e-6 and low < left - 1e-6]
            if beyond:
                left = round(max(beyond) + space, 6)
            spans[index] = (left, right)
        return spans

    def bus_pitch(self, kit):
        return 2 * BUS + 2 * kit.rule("TM1_b")

    def feed_shields(self, kit):
        """Whether a TopMetal2 shield fits in each column gap between the feeds."""
        return self.pitch() >= 2 * FEED + 2 * kit.rule("TM2_b") - 1e-9

    def draw_buses(self, canvas, cell):
        """TopMetal2 feeds from each core unit over the dummy above it to its group's bus.

        Each bus lies between two TopMetal1 shields on the bottom plate's net, so
        it sees the same neighbours along its whole length whatever its group.
        """
        kit = canvas.kit
        pitch = self.pitch()
        columns = self.shape()[1]
        via, via_metal = kit.rule("TV2_a"), max(kit.rule("TV2_c"), kit.rule("TV2_d"))
        space = kit.rule("TM1_b")
        names = self.top_names()

        floor = self.bus_floor(kit)
        order = sorted(range(len(self.groups)), key=lambda index: (self.groups[index], index))
        buses = {index: floor + BUS + space + position * self.bus_pitch(kit) for position, index in enumerate(order)}
        ceiling = floor + len(order) * self.bus_pitch(kit) + BUS
        spans = self.bus_spans(kit)
        left = min(-pitch, min(low for low, _ in spans.values()) - space - BUS)
        right = max(columns * pitch + self.side, max(high for _, high in spans.values()) + space + BUS)

        # shields below, between and above the buses, joined at both ends and to the dummy ties below
        for position in range(len(order) + 1):
            low = floor + position * self.bus_pitch(kit)
            canvas.box(cell, "TopMetal1", left, low, right, low + BUS)
        for outer in (left, right - BUS):
            canvas.box(cell, "TopMetal1", outer, floor, outer + BUS, ceiling)

        # the rest of each bus's track is grounded, so every feed crosses one line in every track
        for index, bottom in buses.items():
            low, high = spans[index]
            canvas.box(cell, "TopMetal1", low, bottom, high, bottom + BUS)
            canvas.box(cell, "TopMetal1", left, bottom, low - space, bottom + BUS)
            canvas.box(cell, "TopMetal1", high + space, bottom, right, bottom + BUS)
            canvas.pin(cell, "TopMetal1", names[index], low, bottom, low + BUS, bottom + BUS)

        start = span(self.side / 2, via)[0] - via_metal
        feeds = self.feed_spans()
        for (_, column), index in self.core().items():
            low, high = feeds[column]
            canvas.box(cell, "TopMetal2", low, start, high, ceiling)
            for y in (self.side / 2, buses[index] + BUS / 2):
                square(canvas, cell, "TopVia2", (low + high) / 2, y, via)

        # a grounded line in every column gap gives each feed the same neighbours, whatever the groups beside it
        if self.feed_shields(kit):
            for low, high in self.gap_spans(FEED):
                canvas.box(cell, "TopMetal2", low, start, high, ceiling)
                square(canvas, cell, "TopVia2", (low + high) / 2, floor + BUS / 2, via)
