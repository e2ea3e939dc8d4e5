from dataclasses import dataclass

import klayout.db as db

from bazaarcells.layout import Canvas
from bazaarcells.primitives import GuardRing

DIFFUSION = 0.5
CUT = 0.16
PAD = 0.4

# point-symmetric like the binary array's, on units of two fingers
ARRAY_ORDER = (
    (8, 4, 8, 2, 8),
    (4, 8, 1, 8, 4),
    (8, 2, 8, 4, 8),
)


@dataclass(frozen=True)
class Mos:
    """One MOS by the centre of its gate, each net on a labelled Metal1 island of its own."""

    x: float
    y: float = 0.0
    left: str = "VSS"
    gate: str = "VSS"
    right: str = "VSS"
    w: float = 2.0
    l: float = 1.0


def mirror_row(order, y=0.0, pitch=2.5):
    """A row like the mirror's: D a dummy, A on IN, B on OUT, sources on the left in the left half."""
    devices = []
    for index, role in enumerate(order):
        if role == "D":
            devices.append(Mos(index * pitch, y))
            continue
        drain = "IN" if role == "A" else "OUT"
        left, right = ("VSS", drain) if index < len(order) / 2 else (drain, "VSS")
        devices.append(Mos(index * pitch, y, left=left, gate="IN", right=right))
    return devices


def pair_row(order, y=0.0, pitch=2.5):
    """A PMOS diff pair row: D a dummy on the well net B, A on D1 and G1, B on D2 and G2, sources on S."""
    devices = []
    for index, role in enumerate(order):
        if role == "D":
            devices.append(Mos(index * pitch, y, left="B", gate="B", right="B"))
            continue
        drain, gate = ("D1", "G1") if role == "A" else ("D2", "G2")
        left, right = ("S", drain) if index < len(order) / 2 else (drain, "S")
        devices.append(Mos(index * pitch, y, left=left, gate=gate, right=right))
    return devices


def array_legs(order=ARRAY_ORDER, row_pitch=3.5, pitch=2.5):
    """Leg fingers from X to VSS on gates G1 to G8, two per unit in both orientations, a dummy at each row end."""
    devices = []
    for row, weights in enumerate(order):
        y = row * row_pitch
        devices.append(Mos(0.0, y))
        for unit, weight in enumerate(weights):
            x = (1 + 2 * unit) * pitch
            devices.append(Mos(x, y, left="VSS", gate=f"G{weight}", right="X"))
            devices.append(Mos(x + pitch, y, left="X", gate=f"G{weight}", right="VSS"))
        devices.append(Mos((1 + 2 * len(weights)) * pitch, y))
    return devices


def array_others(y=10.5, pitch=2.5):
    """A cascode from X to OUT and a switch on G1, off the centre, one-sided and without dummies."""
    return [
        Mos(0.0, y, left="X", gate="VCG", right="OUT"),
        Mos(pitch, y, left="X", gate="VCG", right="OUT"),
        Mos(2 * pitch, y, left="G1", gate="CODE0", right="VSS"),
    ]


def draw_device(canvas, cell, device):
    half_l, half_w = device.l / 2, device.w / 2
    gate_left, gate_right = device.x - half_l, device.x + half_l
    bottom, top = device.y - half_w, device.y + half_w
    canvas.box(cell, "Activ", gate_left - DIFFUSION, bottom, gate_right + DIFFUSION, top)
    canvas.box(cell, "GatPoly", gate_left, bottom - PAD - 0.2, gate_right, top + 0.2)

    # one contact with its labelled Metal1 on each side and on the gate pad below
    pad_y = bottom - 0.2 - PAD / 2
    for net, x, y in (
        (device.left, gate_left - DIFFUSION / 2, device.y),
        (device.gate, device.x, pad_y),
        (device.right, gate_right + DIFFUSION / 2, device.y),
    ):
        canvas.box(cell, "Cont", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        canvas.box(cell, "Metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        canvas.label(cell, "Metal1", net, x, y)


def write_devices(path, devices, ring=GuardRing(), label=True):
    """Draws the devices in one ring around their bounding box and returns the ring's outer edge."""
    canvas = Canvas()
    cell = canvas.cell(path.stem)
    for device in devices:
        draw_device(canvas, cell, device)
    box = db.Region()
    for index in (canvas.index("Activ"), canvas.index("GatPoly")):
        box += db.Region(cell.shapes(index))
    bounds = box.bbox().to_dtype(canvas.layout.dbu)
    outer = ring.enclose(canvas, cell, (bounds.left, bounds.bottom, bounds.right, bounds.top), label=label)
    canvas.write(cell, path)
    return outer


def tie_ring(canvas, cell, inner, width, net="B"):
    """An n+ ring of the given width around inner, with contacts and Metal1 on every side and a label."""
    left, bottom, right, top = inner
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [
        (outer[0], outer[1], outer[2], bottom),
        (outer[0], top, outer[2], outer[3]),
        (outer[0], bottom, left, top),
        (right, bottom, outer[2], top),
    ]
    for side in sides:
        canvas.box(cell, "Activ", *side)
        canvas.box(cell, "Metal1", *side)
        canvas.cuts(cell, "Cont", *side, CUT, 0.18, 0.07)
    if net:
        canvas.label(cell, "Metal1", net, (outer[0] + outer[2]) / 2, (outer[1] + bottom) / 2)
    return outer


def write_pmos(path, devices, tie_width=0.5, tie_net="B"):
    """Draws PMOS devices in an NWell inside an n+ tie ring, all in a p+ ring on VSS, and returns the tie ring's outer edge."""
    canvas = Canvas()
    cell = canvas.cell(path.stem)
    for device in devices:
        draw_device(canvas, cell, device)
    activ = db.Region(cell.shapes(canvas.index("Activ"))).bbox().to_dtype(canvas.layout.dbu)
    canvas.box(cell, "pSD", activ.left - 0.1, activ.bottom - 0.1, activ.right + 0.1, activ.top + 0.1)
    box = db.Region()
    for index in (canvas.index("Activ"), canvas.index("GatPoly")):
        box += db.Region(cell.shapes(index))
    drawn = box.bbox().to_dtype(canvas.layout.dbu)
    inner = (drawn.left - 0.6, drawn.bottom - 0.6, drawn.right + 0.6, drawn.top + 0.6)
    outer = tie_ring(canvas, cell, inner, tie_width, tie_net)
    well = (outer[0] - 0.5, outer[1] - 0.5, outer[2] + 0.5, outer[3] + 0.5)
    canvas.box(cell, "NWell", *well)
    GuardRing(clearance=0.6).enclose(canvas, cell, well)
    canvas.write(cell, path)
    return outer


def bounds(path, kit, name="Activ"):
    """The bounding box of one layer of a flat layout, in microns."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    box = db.Region(top.shapes(layout.layer(*kit.layer(name)))).bbox().to_dtype(layout.dbu)
    return (box.left, box.bottom, box.right, box.top)


def ring_side(outer, width, side, corners=False):
    """One side of a ring from the ring's outer edge and width, between its corners unless asked."""
    left, bottom, right, top = outer
    inset = 0.0 if corners else width
    return {
        "bottom": (left + inset, bottom, right - inset, bottom + width),
        "top": (left + inset, top - width, right - inset, top),
        "left": (left, bottom + width, left + width, top - width),
        "right": (right - width, bottom + width, right, top - width),
    }[side]


def edit(path, kit, name, *boxes, remove=True):
    """Removes boxes in microns from one layer of a flat layout, or adds them."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    shapes = top.shapes(layout.layer(*kit.layer(name)))
    region = db.Region(shapes)
    change = db.Region()
    for box in boxes:
        change.insert(db.DBox(*box).to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(region - change if remove else region + change)
    layout.write(str(path))


def farthest_n_plus(canvas, cell):
    """How far, to 1 nm, the farthest part of any n+ Activ outside an NWell lies from a p+
    substrate tie outside one, measured on the drawn layout as LU.b words it: the ties are grown
    by a 256-sided polygon inside the circle, 1.5 nm short of it at 20 um. None without n+."""
    def layer(name):
        return db.Region(cell.begin_shapes_rec(canvas.index(name)))

    outside = layer("Activ") - layer("NWell")
    # convex pieces grown one by one, because growing and merging a ring in one piece is slow
    n_plus, ties = outside - layer("pSD"), (outside & layer("pSD")).decompose_convex_to_region()
    if n_plus.is_empty():
        return None
    assert not ties.is_empty(), "n+ Activ without any substrate tie"

    def beyond(radius):
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 256)
        left = n_plus.dup()
        for tie in ties.each():
            left -= db.Region(tie.minkowski_sum(circle, False))
        return not left.is_empty()

    low, high = 0, 1000000
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if beyond(middle) else (low, middle)
    return high * canvas.layout.dbu
