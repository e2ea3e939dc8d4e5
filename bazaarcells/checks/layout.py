import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import KitError
from . import cap_layout, resistor_layout
from .trace import ROW_TOLERANCE, CheckError, Tracer, net_name

CENTROID_TOLERANCE = 0.01

MODES = ("matched", "ring", "array")
LEG_WEIGHTS = (1, 2, 4, 8)
RATIO_TOLERANCE = 0.01

# the ring, its message when missing, the Activ it must hold, and what holds it
RING_NAMES = {
    "nmos": ("guard ring", "no closed guard ring of p+ Activ", "NMOS Activ", "closed guard ring"),
    "pmos": ("n+ tie ring", "no closed n+ tie ring in NWell around the PMOS", "PMOS Activ", "closed n+ tie ring"),
}


@dataclass
class Device:
    x: float
    y: float
    area: float
    gate: str
    terminals: tuple
    kind: str = "nmos"
    body: str = None

    def role(self):
        nets = {self.gate, *self.terminals}
        if nets == {self.body}:
            return "dummy"
        others = sorted(net for net in self.terminals if net != self.body)
        return "/".join(others) if others else f"gate {self.gate}"


@dataclass
class Report:
    cell: str
    ring_net: str = None
    devices: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    leg_net: str = None
    legs: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.problems

    def of_kind(self, kind):
        return [device for device in self.devices if device.kind == kind]


def check_layout(path, kit=None, mode="matched"):
    if mode not in MODES:
        raise CheckError(f"unknown check mode {mode!r}, expected one of {', '.join(MODES)}")
    tracer = Tracer(path, kit)
    kit, layout, top, l2n = tracer.kit, tracer.layout, tracer.top, tracer.l2n
    layer = tracer.layer
    report = Report(cell=top.name)

    activ, psd, poly, cont, nwell = layer("Activ"), layer("pSD"), layer("GatPoly"), layer("Cont"), layer("NWell")
    metals = tracer.metal_stack()

    ntype = activ - psd
    ptype = activ & psd
    ngates = poly & ntype
    pgates = poly & ptype & nwell
    ndiff = ntype - poly
    pdiff = ptype - pgates
    for name, region in (("ndiff", ndiff), ("pdiff", pdiff), ("ngates", ngates), ("pgates", pgates)):
        l2n.register(region, name)

    for conductor in (ndiff, pdiff, poly, nwell):
        l2n.connect(conductor)
    for diffusion in (ndiff, pdiff, poly):
        l2n.connect(diffusion, cont)
    l2n.connect(cont, metals[0])
    l2n.connect(poly, ngates)
    l2n.connect(poly, pgates)
    # the n+ ties in the well give the PMOS body its net
    l2n.connect(nwell, ndiff)
    l2n.extract_netlist()

    dbu = layout.dbu

    def probe(region, point):
        return l2n.probe_net(region, db.DPoint(*point))

    def net_at(region, point):
        return net_name(probe(region, point))

    ring_net = check_ring(report, kit, "nmos", ptype, pdiff, ntype, cont, metals[0], nwell, dbu, probe)

    for kind, gates, diffusion in (("nmos", ngates, ndiff), ("pmos", pgates, pdiff)):
        for gate in gates.merged().each():
            box = gate.bbox().to_dtype(dbu)
            centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
            sides = tuple(net_at(diffusion, (x, centre[1])) for x in (box.left - 0.05, box.right + 0.05))
            body = ring_net if kind == "nmos" else net_at(nwell, centre)
            device = Device(
                x=centre[0], y=centre[1], area=gate.area() * dbu * dbu,
                gate=net_at(poly, centre), terminals=sides, kind=kind, body=body,
            )
            report.devices.append(device)
            if "?" in (device.gate, *device.terminals):
                report.problems.append(
                    f"gate at ({device.x:.3f}, {device.y:.3f}) has a terminal that no net could be traced to"
                )

    # poly over p+ Activ outside NWell is no PMOS, and the extraction joins its two sides
    for shape in ((poly & ptype) - nwell).merged().each():
        box = shape.bbox().to_dtype(dbu)
        report.problems.append(f"gate over p+ Activ outside NWell at ({box.left:.3f}, {box.bottom:.3f})")

    if report.of_kind("pmos"):
        check_ring(report, kit, "pmos", ntype & nwell, ndiff, ptype & nwell, cont, metals[0], nwell, dbu, probe)
    check_isolation(report, ngates, nwell, layer("nBuLay"), dbu)

    report.ring_net = ring_net
    if not report.devices:
        report.problems.append("no NMOS or PMOS gate found")
    elif mode == "matched":
        check_rows(report, report.devices)
        groups = matched_groups(report.devices)
        check_centroid(report, groups, "devices on")
        check_orientation(report, groups, "devices on")
    elif mode == "array":
        check_array(report)
    return report


def holes_of(polygon):
    hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
    return hull - db.Region(polygon)


def outside_every_ring(activ, rings):
    """The Activ that no ring holds whole, so a piece across a ring's edge is outside too."""
    inside = db.Region()
    for polygon in rings:
        inside += holes_of(polygon)
    return activ.merged().not_inside(inside)


def ring_sides(polygon):
    """The four bands of a ring beside its hole, corners left out."""
    outer, hole = polygon.bbox(), holes_of(polygon).bbox()
    return {
        "bottom": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": db.Box(hole.left, hole.top, hole.right, outer.top),
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }


def check_ring(report, kit, kind, tie, conductor, guarded, cont, metal1, nwell, dbu, probe):
    """Checks the closed tie rings in tie around the Activ in guarded, and returns the first ring's net.

    For NMOS, tie is the p+ Activ and guarded the n+ Activ. For PMOS, tie is the
    n+ Activ in NWell and guarded the p+ Activ in NWell.
    """
    title, missing, activ_name, enclosure = RING_NAMES[kind]
    min_width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    rings = [polygon for polygon in tie.merged().each() if polygon.holes() > 0]
    if not rings:
        report.problems.append(missing)
        return None

    for shape in outside_every_ring(guarded, rings).each():
        box = shape.bbox().to_dtype(dbu)
        report.problems.append(f"{activ_name} at ({box.left:.3f}, {box.bottom:.3f}) is outside every {enclosure}")

    ring = db.Region()
    for polygon in rings:
        ring.insert(polygon)
    thin = ring.width_check(round(min_width / dbu))
    if not thin.is_empty():
        edge = next(iter(thin.each())).first.bbox().to_dtype(dbu)
        report.problems.append(f"{title} thinner than {min_width:.2f} um at ({edge.left:.3f}, {edge.bottom:.3f})")

    cuts = cont & ring
    if cuts.is_empty():
        report.problems.append(f"{title} carries no contacts")
    else:
        for polygon in rings:
            corner = polygon.bbox().to_dtype(dbu)
            for side, band in ring_sides(polygon).items():
                if (cuts & db.Region(band)).is_empty():
                    report.problems.append(
                        f"{title} at ({corner.left:.3f}, {corner.bottom:.3f}) has no contact on its {side} side"
                    )

    bare = ring - metal1
    if not bare.is_empty():
        box = bare.bbox().to_dtype(dbu)
        report.problems.append(f"{title} not covered by Metal1 at ({box.left:.3f}, {box.bottom:.3f})")

    # p+ in NWell is a diode to the well, not a tie to the substrate
    if kind == "nmos":
        sunk = ring & nwell
        if not sunk.is_empty():
            box = sunk.bbox().to_dtype(dbu)
            report.problems.append(f"{title} sits in NWell at ({box.left:.3f}, {box.bottom:.3f}) and ties no substrate")

    names = []
    for polygon in rings:
        box = polygon.bbox().to_dtype(dbu)
        net = probe(conductor, (box.left + 0.01, (box.bottom + box.top) / 2))
        if net is not None and not net.name:
            report.problems.append(f"{title} at ({box.left:.3f}, {box.bottom:.3f}) has no label naming its net")
        names.append(net_name(net))
    return names[0]


def check_isolation(report, gates, nwell, floor, dbu):
    """Every NMOS over nBuLay must lie in the hole of a closed NWell ring, and nBuLay must fill that hole."""
    # the kit's deck judges only the width of the NWell over nBuLay (nmosi.d), and Magic
    # takes any p-well over nBuLay out of the substrate, so an open ring passes both
    if floor.is_empty():
        return
    holes = [holes_of(polygon) for polygon in nwell.merged().each() if polygon.holes() > 0]
    for gate in gates.merged().interacting(floor).each():
        box = gate.bbox().to_dtype(dbu)
        where = f"({(box.left + box.right) / 2:.3f}, {(box.bottom + box.top) / 2:.3f})"
        hole = next((hole for hole in holes if not db.Region(gate).inside(hole).is_empty()), None)
        if hole is None:
            report.problems.append(f"NMOS gate at {where} over nBuLay lies in no closed NWell ring, so its p-well is not isolated")
        elif not (hole - floor).is_empty():
            report.problems.append(f"the NWell ring around the NMOS gate at {where} is not floored by nBuLay all over")


def rows_of(devices):
    rows = {}
    for device in devices:
        key = next((y for y in rows if abs(y - device.y) < ROW_TOLERANCE), device.y)
        rows.setdefault(key, []).append(device)
    return [sorted(rows[y], key=lambda device: device.x) for y in sorted(rows)]


def check_rows(report, judged):
    """Every row that holds a judged device needs a dummy at both ends."""
    judged = {id(device) for device in judged}
    for kind in ("nmos", "pmos"):
        for row in rows_of(report.of_kind(kind)):
            if not any(id(device) in judged for device in row):
                continue
            for end, device in (("left", row[0]), ("right", row[-1])):
                if device.role() != "dummy":
                    report.problems.append(
                        f"row at y = {device.y:.3f} um has no dummy at its {end} end ({device.role()} at x = {device.x:.3f})"
                    )


def matched_groups(devices):
    groups = {}
    for device in devices:
        role = device.role()
        if role != "dummy":
            groups.setdefault(role, []).append(device)
    return groups if len(groups) > 1 else {}


def check_centroid(report, groups, prefix):
    if not groups:
        return
    centres = {name: centroid(devices) for name, devices in groups.items()}
    everyone = centroid([device for devices in groups.values() for device in devices])
    for name, (x, y) in sorted(centres.items()):
        if abs(x - everyone[0]) > CENTROID_TOLERANCE or abs(y - everyone[1]) > CENTROID_TOLERANCE:
            report.problems.append(
                f"{prefix} {name} are centred at ({x:.3f}, {y:.3f}), not at the common centre ({everyone[0]:.3f}, {everyone[1]:.3f})"
            )


def check_orientation(report, groups, prefix):
    for name, devices in sorted(groups.items()):
        orders = Counter(device.terminals for device in devices if device.terminals[0] != device.terminals[1])
        for first, second in sorted({tuple(sorted(order)) for order in orders}):
            forward, backward = orders[(first, second)], orders[(second, first)]
            if forward != backward:
                report.problems.append(
                    f"{prefix} {name} are unequal in orientation: {forward} with {first} on the left, "
                    f"{backward} with {second} on the left"
                )


def find_legs(report):
    """Returns node X and the leg fingers on it by gate net, or None with a problem reported.

    X is the net that the most gate area joins to the ring net, counted over
    every NMOS finger with exactly one terminal on the ring net.
    """
    ring_net = report.ring_net
    areas = Counter()
    for device in report.of_kind("nmos"):
        if list(device.terminals).count(ring_net) == 1:
            other = next(net for net in device.terminals if net != ring_net)
            areas[other] += device.area
    if not areas:
        report.problems.append(f"no leg found: no NMOS finger joins a net to the ring net {ring_net}")
        return None
    ranked = areas.most_common()
    if len(ranked) > 1 and abs(ranked[0][1] - ranked[1][1]) < 1e-6:
        report.problems.append(
            f"no leg found: {ranked[0][0]} and {ranked[1][0]} join the same gate area ({ranked[0][1]:.3f} um2) "
            f"to {ring_net}, so node X is ambiguous"
        )
        return None
    leg_net = ranked[0][0]
    legs = {}
    for device in report.of_kind("nmos"):
        if sorted(device.terminals) == sorted((ring_net, leg_net)):
            legs.setdefault(device.gate, []).append(device)
    return leg_net, legs


def check_array(report):
    # with no ring there is no ring net to find the legs by, and the missing ring is reported already
    if report.ring_net is None:
        return
    found = find_legs(report)
    if found is None:
        return
    report.leg_net, report.legs = found
    legs = report.legs
    if len(legs) != len(LEG_WEIGHTS):
        report.problems.append(
            f"legs on {report.leg_net} have {len(legs)} gate nets ({', '.join(sorted(legs))}), expected {len(LEG_WEIGHTS)}"
        )
    else:
        check_ratio(report)
    check_rows(report, [device for devices in legs.values() for device in devices])
    check_centroid(report, legs, "legs on gate")
    check_orientation(report, legs, "legs on gate")


def check_ratio(report):
    areas = sorted((sum(device.area for device in devices), gate) for gate, devices in report.legs.items())
    unit = areas[0][0]
    ratios = [area / unit for area, _ in areas]
    if any(abs(ratio / weight - 1) > RATIO_TOLERANCE for ratio, weight in zip(ratios, LEG_WEIGHTS)):
        gates = ", ".join(gate for _, gate in areas)
        shown = " : ".join(f"{ratio:.3f}" for ratio in ratios)
        expected = " : ".join(str(weight) for weight in LEG_WEIGHTS)
        report.problems.append(f"legs on gates {gates} have gate areas in the ratio {shown}, not {expected}")


def centroid(devices):
    total = sum(device.area for device in devices)
    return (
        sum(device.x * device.area for device in devices) / total,
        sum(device.y * device.area for device in devices) / total,
    )


def summary(report, mode):
    counts = [f"{len(report.of_kind(kind))} {kind.upper()}" for kind in ("nmos", "pmos") if report.of_kind(kind)]
    head = f"{report.cell}: {' and '.join(counts) or 'no'} gates"
    if mode == "array":
        if not report.legs:
            return head
        areas = {gate: sum(device.area for device in devices) for gate, devices in report.legs.items()}
        unit = min(areas.values())
        groups = ", ".join(f"{gate} {area / unit:.3f}" for gate, area in sorted(areas.items(), key=lambda item: item[1]))
        return f"{head}, legs on {report.leg_net} by gate area: {groups}"
    order = " ".join(device.role() for device in sorted(report.devices, key=lambda device: (device.y, device.x)))
    return f"{head}, {order}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bazaarcells.checks.layout")
    parser.add_argument("layouts", nargs="+", type=Path)
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--ring-only", action="store_true", help="check the guard ring alone, for cells with no matched devices")
    choice.add_argument("--array", action="store_true", help="check the 1:2:4:8 legs of a binary array")
    choice.add_argument("--caps", action="store_true", help="check the dummy ring and common centroid of a cap_cmim array")
    choice.add_argument("--resistor", action="store_true", help="check the rppd strings of a resistor")
    args = parser.parse_args(argv)
    if args.caps:
        return cap_layout.run(args.layouts)
    if args.resistor:
        return resistor_layout.run(args.layouts)
    mode = "ring" if args.ring_only else "array" if args.array else "matched"
    failed = False
    for path in args.layouts:
        try:
            report = check_layout(path, mode=mode)
        except (CheckError, KitError) as error:
            print(f"layout check ERROR {path}: {error}")
            failed = True
            continue
        print(summary(report, mode))
        for problem in report.problems:
            print(f"  {problem}")
        print(f"layout check {'PASS' if report.passed else 'FAIL'} {report.cell}")
        failed = failed or not report.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
