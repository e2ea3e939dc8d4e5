from dataclasses import dataclass, field

import klayout.db as db

from .trace import ROW_TOLERANCE, CheckError, Tracer, net_name, run_checks

CENTROID_TOLERANCE = 0.01
# the probe points sit this far beyond each end of a body, on its head
HEAD_PROBE = 0.05


@dataclass
class Segment:
    x: float
    y: float
    width: float
    length: float
    ends: tuple

    def dummy(self):
        return self.ends[0] == self.ends[1]


@dataclass
class ResistorReport:
    cell: str
    segments: list = field(default_factory=list)
    strings: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def check_resistor(path, kit=None):
    """Finds the rppd segments of a layout by their bodies, traces each head to its net and
    checks every row of segments for a dummy at both ends, and the strings that share a row
    for a common centre."""
    tracer = Tracer(path, kit)
    kit, layout, top, l2n = tracer.kit, tracer.layout, tracer.top, tracer.l2n
    layer = tracer.layer
    report = ResistorReport(cell=top.name)

    poly, cont = layer("GatPoly"), layer("Cont")
    number, datatype = kit.layer("PolyRes")
    bodies = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
    metals = tracer.metal_stack()
    l2n.connect(poly)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals[0])
    l2n.extract_netlist()

    for body in bodies.each():
        box = body.bbox().to_dtype(layout.dbu)
        centre = box.center()
        if box.height() >= box.width():
            points = ((centre.x, box.bottom - HEAD_PROBE), (centre.x, box.top + HEAD_PROBE))
            width, length = box.width(), box.height()
        else:
            points = ((box.left - HEAD_PROBE, centre.y), (box.right + HEAD_PROBE, centre.y))
            width, length = box.height(), box.width()
        ends = tuple(net_name(l2n.probe_net(poly, db.DPoint(*point))) for point in points)
        segment = Segment(centre.x, centre.y, width, length, ends)
        report.segments.append(segment)
        if "?" in ends:
            report.problems.append(f"segment at ({centre.x:.3f}, {centre.y:.3f}) has an end that no net could be traced to")

    if not report.segments:
        report.problems.append("no rppd segment found")
        return report

    report.strings = strings_of(report.segments)
    # a segment shorted end to end looks like a dummy, so a dummy must sit at a row's end
    # and on a net that no string reaches
    string_nets = {net for segment in report.segments if not segment.dummy() for net in segment.ends}
    for row in rows_of(report.segments):
        for end, segment in (("left", row[0]), ("right", row[-1])):
            if not segment.dummy():
                report.problems.append(
                    f"row at y = {segment.y:.3f} um has no dummy segment at its {end} end "
                    f"(segment on {'/'.join(segment.ends)} at x = {segment.x:.3f})")
            elif segment.ends[0] in string_nets:
                report.problems.append(
                    f"dummy at the {end} end of the row at y = {segment.y:.3f} um is on {segment.ends[0]}, "
                    "a net of a string, so it may be a shorted segment")
        for segment in row[1:-1]:
            if segment.dummy():
                report.problems.append(
                    f"segment at x = {segment.x:.3f} um inside the row at y = {segment.y:.3f} um has both ends "
                    f"on {segment.ends[0]}")
        sizes = {(round(segment.width, 3), round(segment.length, 3)) for segment in row}
        if len(sizes) > 1:
            shown = ", ".join(f"{width:g} x {length:g}" for width, length in sorted(sizes))
            report.problems.append(f"row at y = {row[0].y:.3f} um holds segments of unequal size: {shown} um")
        check_centroid(report, row)
    if not any(not segment.dummy() for segment in report.segments):
        report.problems.append("every segment is a dummy, so no string was found")
    return report


def rows_of(segments):
    rows = {}
    for segment in segments:
        key = next((y for y in rows if abs(y - segment.y) < ROW_TOLERANCE), segment.y)
        rows.setdefault(key, []).append(segment)
    return [sorted(rows[y], key=lambda segment: segment.x) for y in sorted(rows)]


def strings_of(segments):
    """Active segments joined through their end nets, each string as a list of segments."""
    active = [segment for segment in segments if not segment.dummy()]
    parent = list(range(len(active)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, segment in enumerate(active):
        for net in segment.ends:
            if net in owner:
                parent[root(index)] = root(owner[net])
            else:
                owner[net] = index
    groups = {}
    for index, segment in enumerate(active):
        groups.setdefault(root(index), []).append(segment)
    return sorted(groups.values(), key=lambda group: (-len(group), min(segment.x for segment in group)))


def check_centroid(report, row):
    """Strings that share a row must share its centre."""
    active = [segment for segment in row if not segment.dummy()]
    groups = [[segment for segment in string if segment in active] for string in report.strings]
    groups = [group for group in groups if group]
    if len(groups) < 2:
        return
    everyone = sum(segment.x for segment in active) / len(active)
    for group in groups:
        centre = sum(segment.x for segment in group) / len(group)
        if abs(centre - everyone) > CENTROID_TOLERANCE:
            report.problems.append(
                f"string of {len(group)} segments from x = {min(segment.x for segment in group):.3f} is centred "
                f"at x = {centre:.3f}, not at the row's common centre x = {everyone:.3f}")


def summary(report):
    strings = ", ".join(f"{len(string)}" for string in report.strings) or "none"
    dummies = sum(1 for segment in report.segments if segment.dummy())
    return f"{report.cell}: {len(report.segments)} rppd segments, {dummies} dummies, strings of {strings} segments"


def run(paths):
    return run_checks(paths, check_resistor, summary)
