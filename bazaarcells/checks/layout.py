import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ..kit import KitError, find_kit

TOLERANCE = 0.01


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

    def net_at(region, point):
        net = l2n.probe_net(region, db.DPoint(*point))
        if net is None:
            return "?"
        return net.name or f"net{net.cluster_id}"

    ring_net = check_ring(report, kit, ntype, ptap, cont, metal1, dbu, net_at)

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
    return report


def check_ring(report, kit, ntype, ptap, cont, metal1, dbu, net_at):
    min_width = kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")
    rings = [polygon for polygon in ptap.merged().each() if polygon.holes() > 0]
    if not rings:
        report.problems.append("no closed guard ring of p+ Activ")
        return None

    inside = db.Region()
    for polygon in rings:
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        inside += hull - db.Region(polygon)
    outside = ntype.merged().not_inside(inside)
    for shape in outside.each():
        box = shape.bbox().to_dtype(dbu)
        report.problems.append(f"NMOS Activ at ({box.left:.3f}, {box.bottom:.3f}) is outside every closed guard ring")

    ring = db.Region()
    for polygon in rings:
        ring.insert(polygon)
    thin = ring.width_check(round(min_width / dbu))
    if not thin.is_empty():
        edge = next(iter(thin.each())).first.bbox().to_dtype(dbu)
        report.problems.append(f"guard ring thinner than {min_width:.2f} um at ({edge.left:.3f}, {edge.bottom:.3f})")
    if (cont & ring).is_empty():
        report.problems.append("guard ring carries no contacts")
    bare = ring - metal1
    if not bare.is_empty():
        box = bare.bbox().to_dtype(dbu)
        report.problems.append(f"guard ring not covered by Metal1 at ({box.left:.3f}, {box.bottom:.3f})")

    box = rings[0].bbox().to_dtype(dbu)
    return net_at(ptap, (box.left + 0.01, (box.bottom + box.top) / 2))


def rows_of(devices):
    rows = {}
    for device in devices:
        key = next((y for y in rows if abs(y - device.y) < TOLERANCE), device.y)
        rows.setdefault(key, []).append(device)
    return [sorted(rows[y], key=lambda device: device.x) for y in sorted(rows)]


def check_rows(report, ring_net):
    for row in rows_of(report.devices):
        for end, device in (("left", row[0]), ("right", row[-1])):
            if device.role(ring_net) != "dummy":
                report.problems.append(
                    f"row at y = {device.y:.3f} um has no dummy at its {end} end ({device.role(ring_net)} at x = {device.x:.3f})"
                )


def check_centroid(report, ring_net):
    groups = {}
    for device in report.devices:
        role = device.role(ring_net)
        if role != "dummy":
            groups.setdefault(role, []).append(device)
    if len(groups) < 2:
        return
    centres = {role: centroid(devices) for role, devices in groups.items()}
    everyone = centroid([device for devices in groups.values() for device in devices])
    for role, (x, y) in sorted(centres.items()):
        if abs(x - everyone[0]) > TOLERANCE or abs(y - everyone[1]) > TOLERANCE:
            report.problems.append(
                f"devices on {role} are centred at ({x:.3f}, {y:.3f}), not at the common centre ({everyone[0]:.3f}, {everyone[1]:.3f})"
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
