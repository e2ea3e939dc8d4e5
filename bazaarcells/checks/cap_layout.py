from dataclasses import dataclass, field

import klayout.db as db

from .trace import CheckError, Tracer, net_name, run_checks

CENTROID_TOLERANCE = 0.01
GRID_TOLERANCE = 0.01


@dataclass
class Unit:
    x: float
    y: float
    width: float
    height: float
    top: str
    bottom: str
    dummy: bool

    @property
    def area(self):
        return self.width * self.height


@dataclass
class CapReport:
    cell: str
    units: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    rows: int = 0
    columns: int = 0
    labels: set = field(default_factory=set)

    @property
    def passed(self):
        return not self.problems

    def groups(self):
        found = {}
        for unit in self.units:
            if not unit.dummy:
                found.setdefault(unit.top, []).append(unit)
        return found


def read_units(path, kit=None):
    """The cap_cmim units of a layout, each with the nets of its two plates, traced from the labels."""
    tracer = Tracer(path, kit)
    kit, layout, top, l2n = tracer.kit, tracer.layout, tracer.top, tracer.l2n
    layer, text = tracer.layer, tracer.text

    mim, vmim, metal5 = layer("MIM"), layer("Vmim"), layer("Metal5")
    top1, via1, via2, top2 = layer("TopMetal1"), layer("TopVia1"), layer("TopVia2"), layer("TopMetal2")
    for conductor in (mim, metal5, top1, top2):
        l2n.connect(conductor)
    for lower, cut, upper in ((mim, vmim, top1), (metal5, via1, top1), (top1, via2, top2)):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    for metal, label in ((metal5, text("Metal5")), (top1, text("TopMetal1")), (top2, text("TopMetal2"))):
        l2n.connect(metal, label)
    l2n.extract_netlist()

    dbu = layout.dbu
    report = CapReport(cell=top.name)
    for name in ("TopMetal1", "TopMetal2"):
        for shape in top.each_shape(layout.layer(*kit.layer(name, "text"))):
            report.labels.add(shape.text.string)
    for shape in mim.merged().each():
        box = shape.bbox().to_dtype(dbu)
        centre = db.DPoint((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        upper, lower = l2n.probe_net(mim, centre), l2n.probe_net(metal5, centre)
        report.units.append(Unit(
            x=centre.x, y=centre.y, width=box.width(), height=box.height(),
            top=net_name(upper), bottom=net_name(lower),
            dummy=upper is not None and lower is not None and upper.cluster_id == lower.cluster_id,
        ))
        if lower is None:
            report.problems.append(f"unit at ({box.left:.3f}, {box.bottom:.3f}) has no Metal5 under it")
    return report


def positions(values):
    """Distinct values, with those closer than GRID_TOLERANCE taken as one."""
    found = []
    for value in sorted(values):
        if not found or value - found[-1] > GRID_TOLERANCE:
            found.append(value)
    return found


def index_of(found, value):
    return next(index for index, place in enumerate(found) if abs(place - value) <= GRID_TOLERANCE)


def check_grid(report):
    """Every site of the array's grid holds a unit of one size, and the outer ring holds dummies alone."""
    units = report.units
    sizes = {(round(unit.width, 3), round(unit.height, 3)) for unit in units}
    if len(sizes) > 1:
        shown = ", ".join(f"{width:g} x {height:g}" for width, height in sorted(sizes))
        report.problems.append(f"units are of {len(sizes)} sizes ({shown} um), not one")
    xs, ys = positions(unit.x for unit in units), positions(unit.y for unit in units)
    report.rows, report.columns = len(ys), len(xs)
    if len(xs) < 3 or len(ys) < 3:
        report.problems.append(f"units span {len(ys)} rows and {len(xs)} columns, too few for a core inside a dummy ring")
        return
    sites = {}
    for unit in units:
        sites[(index_of(ys, unit.y), index_of(xs, unit.x))] = unit
    for row in range(len(ys)):
        for column in range(len(xs)):
            unit = sites.get((row, column))
            outer = row in (0, len(ys) - 1) or column in (0, len(xs) - 1)
            place = f"row {row + 1}, column {column + 1} (at x = {xs[column]:.3f}, y = {ys[row]:.3f})"
            if unit is None:
                report.problems.append(f"no unit at {place}" + (", so the dummy ring is open" if outer else ""))
            elif outer and not unit.dummy:
                report.problems.append(f"unit at {place} on the array's edge is on {unit.top}, not a dummy")


def check_centroid(groups, centre, tolerance=CENTROID_TOLERANCE):
    """Problems for each group whose area-weighted centroid misses centre.

    groups maps a name to (x, y, area) triples.
    """
    problems = []
    for name, units in sorted(groups.items()):
        if not units:
            problems.append(f"group {name} holds no unit")
            continue
        total = sum(area for _, _, area in units)
        x = sum(x * area for x, _, area in units) / total
        y = sum(y * area for _, y, area in units) / total
        if abs(x - centre[0]) > tolerance or abs(y - centre[1]) > tolerance:
            problems.append(
                f"group {name} is centred at ({x:.3f}, {y:.3f}), not at the array's centre ({centre[0]:.3f}, {centre[1]:.3f})"
            )
    return problems


def check_caps(path, kit=None):
    report = read_units(path, kit)
    if not report.units:
        report.problems.append("no cap_cmim unit (MIM shape) found")
        return report
    check_grid(report)
    groups = report.groups()
    if not groups:
        report.problems.append("every unit is a dummy, so there is no group to check")
        return report
    xs = [unit.x for unit in report.units]
    ys = [unit.y for unit in report.units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    triples = {name: [(unit.x, unit.y, unit.area) for unit in units] for name, units in groups.items()}
    report.problems += check_centroid(triples, centre)
    for label in sorted(report.labels - set(groups)):
        report.problems.append(f"port {label} reaches no unit's top plate")
    bottoms = {unit.bottom for unit in report.units}
    if len(bottoms) > 1:
        report.problems.append(f"bottom plates are on {len(bottoms)} nets ({', '.join(sorted(bottoms))}), not one sheet")
    return report


def summary(report):
    groups = report.groups()
    dummies = sum(unit.dummy for unit in report.units)
    counts = ", ".join(f"{name} {len(units)}" for name, units in sorted(groups.items(), key=lambda item: len(item[1])))
    return (f"{report.cell}: {len(report.units)} cap_cmim units in {report.rows} rows and {report.columns} columns, "
            f"{dummies} dummies, groups by unit count: {counts or 'none'}")


def run(paths):
    return run_checks(paths, check_caps, summary)
