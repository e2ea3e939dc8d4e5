import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import KitError, find_kit

# gates of one row share a y centre, and rows lie at least a gate width (0.3 um) apart
ROW_TOLERANCE = 0.1
CENTROID_TOLERANCE = 0.01


class CheckError(RuntimeError):
    pass


@dataclass
class Device:
    x: float
    y: float
    area: float
    gate: str
    terminals: tuple

    def role(self, ring_net):
        nets = {self.gate, *self.terminals}
        if nets == {ring_net}:
            return "dummy"
        others = sorted(net for net in self.terminals if net != ring_net)
        return "/".join(others) if others else f"gate {self.gate}"


@dataclass
class Report:
    cell: str
    ring_net: str = None
    devices: list = field(default_factory=list)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def check_layout(path, kit=None, matched=True):
    kit = kit or find_kit()
    layout, top = read_top(path)
    report = Report(cell=top.name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name, purpose="drawing"):
        number, datatype = kit.layer(name, purpose)
        return l2n.make_layer(layout.layer(number, datatype), f"{name}.{purpose}")

    def text(name):
        number, datatype = kit.layer(name, "text")
        return l2n.make_text_layer(layout.layer(number, datatype), f"{name}.text")

    activ, psd, poly, cont = layer("Activ"), layer("pSD"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    metal1_text, metal2_text = text("Metal1"), text("Metal2")
    nwell = layer("NWell")

    ntype = activ - psd
    ptap = activ & psd
    gates = poly & ntype
    diffusion = ntype - poly
    for name, region in (("diffusion", diffusion), ("gates", gates), ("ptap", ptap)):
        l2n.register(region, name)

    for conductor in (diffusion, ptap, poly, metal1, metal2):
        l2n.connect(conductor)
    for lower, cut, upper in ((diffusion, cont, metal1), (ptap, cont, metal1), (poly, cont, metal1), (metal1, via1, metal2)):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    l2n.connect(poly, gates)
    l2n.connect(metal1, metal1_text)
    l2n.connect(metal2, metal2_text)
    l2n.extract_netlist()

    dbu = layout.dbu

    def probe(region, point):
        return l2n.probe_net(region, db.DPoint(*point))

    def net_at(region, point):
        return net_name(probe(region, point))

    ring_net = check_ring(report, kit, ntype, ptap, cont, metal1, nwell, dbu, probe)

    for gate in gates.merged().each():
        box = gate.bbox().to_dtype(dbu)
        centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        sides = []
        for x in (box.left - 0.05, box.right + 0.05):
            sides.append(net_at(diffusion, (x, centre[1])))
        device = Device(
            x=centre[0], y=centre[1], area=gate.area() * dbu * dbu,
            gate=net_at(poly, centre), terminals=tuple(sides),
        )
        report.devices.append(device)
        if "?" in (device.gate, *device.terminals):
            report.problems.append(f"gate at ({device.x:.3f}, {device.y:.3f}) has a terminal that no net could be traced to")

    report.ring_net = ring_net
    if not report.devices:
        report.problems.append("no NMOS gate found")
    elif matched:
        check_rows(report, ring_net)
        check_centroid(report, ring_net)
        check_orientation(report, ring_net)
    return report


def net_name(net):
    if net is None:
        return "?"
    return net.name or f"net{net.cluster_id}"


def holes_of(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def outside_every_ring(ntype, rings):
    """The n-type Activ that no ring holds whole, so a piece across a ring's edge is outside too."""
    inside = db.Region()
    for polygon in rings:
        inside += holes_of(polygon)
    return ntype.merged().not_inside(inside)


def ring_sides(polygon):
    """The four bands of a ring beside its hole, corners left out."""
    outer, hole = polygon.bbox(), holes_of(polygon).bbox()
    return {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }


def check_ring(report, kit, ntype, ptap, cont, metal1, nwell, dbu, probe):
    min_width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    rings = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
    if not rings:
        report.problems.append("no closed guard ring of p+ Activ")
        return None

    for shape in outside_every_ring(ntype, rings).each():
        box = shape.bbox().to_dtype(dbu)
        report.problems.append(f"NMOS Activ at ({box.left:.3f}, {box.bottom:.3f}) is outside every closed guard ring")

    ring = db.Region()
    for polygon in rings:
        ring.insert(polygon)
    thin = ring.width_check(round(min_width / dbu))
    if not thin.is_empty():
        edge = next(iter(thin.each())).first.bbox().to_dtype(dbu)
        report.problems.append(f"guard ring thinner than {min_width:.2f} um at ({edge.left:.3f}, {edge.bottom:.3f})")

    cuts = cont & ring
    if cuts.is_empty():
        report.problems.append("guard ring carries no contacts")
    else:
        for polygon in rings:
            corner = polygon.bbox().to_dtype(dbu)
            for side, band in ring_sides(polygon).items():
                if (cuts & db.Region(band)).is_empty():
                    report.problems.append(
                        f"guard ring at ({corner.left:.3f}, {corner.bottom:.3f}) has no contact on its {side} side"
                    )

    bare = ring - metal1
    if not bare.is_empty():
        box = bare.bbox().to_dtype(dbu)
        report.problems.append(f"guard ring not covered by Metal1 at ({box.left:.3f}, {box.bottom:.3f})")

    # p+ in NWell is a diode to the well, not a tie to the substrate
    sunk = ring & nwell
    if not sunk.is_empty():
        box = sunk.bbox().to_dtype(dbu)
        report.problems.append(f"guard ring sits in NWell at ({box.left:.3f}, {box.bottom:.3f}) and ties no substrate")

    names = []
    for polygon in rings:
        box = polygon.bbox().to_dtype(dbu)
        net = probe(ptap, (box.left + 0.01, (box.bottom + box.top) / 2))
        if net is not None and not net.name:
            report.problems.append(f"guard ring at ({box.left:.3f}, {box.bottom:.3f}) has no label naming its net")
        names.append(net_name(net))
    return names[0]


def rows_of(devices):
    rows = {}
    for device in devices:
        key = next((y for y in rows if abs(y - device.y) < ROW_TOLERANCE), device.y)
        rows.setdefault(key, []).append(device)
    return [sorted(rows[y], key=lambda device: device.x) for y in sorted(rows)]


def check_rows(report, ring_net):
    for row in rows_of(report.devices):
        for end, device in (("left", row[0]), ("right", row[-1])):
            if device.role(ring_net) != "dummy":
                report.problems.append(
                    f"row at y = {device.y:.3f} um has no dummy at its {end} end ({device.role(ring_net)} at x = {device.x:.3f})"
                )


def matched_groups(devices, ring_net):
    groups = {}
    for device in devices:
        role = device.role(ring_net)
        if role != "dummy":
            groups.setdefault(role, []).append(device)
    return groups if len(groups) > 1 else {}


def check_centroid(report, ring_net):
    groups = matched_groups(report.devices, ring_net)
    if not groups:
        return
    centres = {role: centroid(devices) for role, devices in groups.items()}
    everyone = centroid([device for devices in groups.values() for device in devices])
    for role, (x, y) in sorted(centres.items()):
        if abs(x - everyone[0]) > CENTROID_TOLERANCE or abs(y - everyone[1]) > CENTROID_TOLERANCE:
            report.problems.append(
                f"devices on {role} are centred at ({x:.3f}, {y:.3f}), not at the common centre ({everyone[0]:.3f}, {everyone[1]:.3f})"
            )


def check_orientation(report, ring_net):
    for role, devices in sorted(matched_groups(report.devices, ring_net).items()):
        orders = Counter(device.terminals for device in devices if device.terminals[0] != device.terminals[1])
        for first, second in sorted({tuple(sorted(order)) for order in orders}):
            forward, backward = orders[(first, second)], orders[(second, first)]
            if forward != backward:
                report.problems.append(
                    f"devices on {role} are unequal in orientation: {forward} with {first} on the left, "
                    f"{backward} with {second} on the left"
                )


def centroid(devices):
    total = sum(device.area for device in devices)
    return (
        sum(device.x * device.area for device in devices) / total,
        sum(device.y * device.area for device in devices) / total,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bazaarcells.checks.layout")
    parser.add_argument("layouts", nargs="+", type=Path)
    parser.add_argument("--ring-only", action="store_true", help="check the guard ring alone, for cells with no matched devices")
    args = parser.parse_args(argv)
    failed = False
    for path in args.layouts:
        try:
            report = check_layout(path, matched=not args.ring_only)
        except (CheckError, KitError) as error:
            print(f"layout check ERROR {path}: {error}")
            failed = True
            continue
        order = " ".join(device.role(report.ring_net) for device in sorted(report.devices, key=lambda device: (device.y, device.x)))
        print(f"{report.cell}: {len(report.devices)} NMOS gates, {order}")
        for problem in report.problems:
            print(f"  {problem}")
        print(f"layout check {'PASS' if report.passed else 'FAIL'} {report.cell}")
        failed = failed or not report.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
