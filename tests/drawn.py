from dataclasses import dataclass

import klayout.db as db

from bazaarcells.layout import Canvas
from bazaarcells.primitives import GuardRing

DIFFUSION = 0.5
CUT = 0.16
PAD = 0.4


@dataclass(frozen=True)
class Nmos:
    """One NMOS by the centre of its gate, each net on a labelled Metal1 island of its own."""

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
            devices.append(Nmos(index * pitch, y))
            continue
        drain = "IN" if role == "A" else "OUT"
        left, right = ("VSS", drain) if index < len(order) / 2 else (drain, "VSS")
        devices.append(Nmos(index * pitch, y, left=left, gate="IN", right=right))
    return devices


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
