from dataclasses import dataclass

import klayout.db as db

from ..layout import RuleError, grid_point, snap

# Metal4 stubs rise from each pin over the cells, which use Metal3 at the most, to
# Metal3 tracks in a channel above them; every cut is one square with its pads
# stubs and tracks are no wider than 0.39 um, because wider lines that run side by
# side for over 1 um must keep 0.24 um apart (Mn.e) and these keep 0.21 (Mn.b)
STUB = 0.39
STUB_SPACE = 0.21
TRACK = 0.39
TRACK_SPACE = 0.21
CUT = 0.19
PAD = 0.39
CHANNEL_GAP = 1.0
CELL_GAP = 2.0
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
PIN_LAYERS = ("Metal1", "Metal2", "Metal3")
ABOVE_PINS = ("Metal4", "Metal5", "TopMetal1", "TopMetal2")


@dataclass
class Pin:
    net: str
    layer: str
    box: db.DBox


@dataclass(frozen=True)
class Placed:
    """A drawn cell at x, with its own port names mapped to the assembly's nets."""

    cell: object
    x: float
    nets: dict


def take_pins(canvas, cell):
    """The cell's pins, by port name, from the cell and its children, and removes
    their labels and pin shapes, so that only the assembly's own ports are
    labelled in the flattened layout.

    Of a port with several pins, the one on the highest metal and then the
    highest on the cell is kept.
    """
    layout = canvas.layout
    pins = {}
    for layer in PIN_LAYERS:
        boxes = []
        shapes = layout.begin_shapes(cell, canvas.index(layer, "pin"))
        while not shapes.at_end():
            boxes.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
            shapes.next()
        labels = []
        texts = layout.begin_shapes(cell, canvas.index(layer, "text"))
        while not texts.at_end():
            shape = texts.shape()
            labels.append((shape.text.string, texts.dtrans() * shape.dtext.position(), shape))
            texts.next()
        for net, point, shape in labels:
            box = next((box for box in boxes if box.contains(point)), None)
            if box is None:
                raise RuleError(f"cell {cell.name}: label {net} on {layer} lies on no pin shape")
            old = pins.get(net)
            if old is None or (PIN_LAYERS.index(layer), box.top) > (PIN_LAYERS.index(old.layer), old.box.top):
                pins[net] = Pin(net, layer, box)
            shape.delete()
        for index in [cell.cell_index(), *cell.each_child_cell()]:
            layout.cell(index).shapes(canvas.index(layer, "pin")).clear()
    for layer in ABOVE_PINS:
        if not layout.begin_shapes(cell, canvas.index(layer, "text")).at_end():
            raise RuleError(f"cell {cell.name} has a port on {layer}, which the assembly cannot reach")
    return pins


def stack_up(canvas, cell, layer, x, y):
    """Cuts and pads from a pin's layer up to Metal4, centred on x, y."""
    start = STACK.index(layer)
    for index in range(start + 1, len(STACK), 2):
        cut, metal = STACK[index], STACK[index + 1]
        canvas.box(cell, cut, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
        if metal != "Metal4":
            canvas.box(cell, metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def levels(spans):
    """A track level for each net's span, the lowest level free over the span."""
    placed = []
    for net, low, high in spans:
        level = 0
        while any(other == level and not (high + TRACK_SPACE < lo or hi + TRACK_SPACE < low)
                  for _, lo, hi, other in placed):
            level += 1
        placed.append((net, low, high, level))
    return {net: level for net, _, _, level in placed}


def assemble(canvas, name, placed, ports, probes=()):
    """Places the cells side by side from their x, bottoms at 0, and joins every net that
    two or more pins share, or that is a port, in a channel above the tallest cell.

    Each pin's Metal4 stub rises over the cells to its net's Metal3 track. Two
    pins closer than a stub's pitch are refused, as is a port that reaches no pin.
    A probe is a net of one pin that keeps its name there, for benches. The pads
    that lift a pin below Metal3 are not checked against the cell's own Metal2 and
    Metal3 over the pin: drc and lvs of the assembled cell judge them.
    """
    top = canvas.cell(name)
    pins = []
    ceiling = 0.0
    taken = {}
    for item in placed:
        box = item.cell.dbbox()
        dx = snap(item.x - box.left)
        dy = snap(-box.bottom)
        top.insert(db.DCellInstArray(item.cell.cell_index(), db.DTrans(db.DVector(dx, dy))))
        ceiling = max(ceiling, box.top + dy)
        if item.cell.cell_index() not in taken:
            taken[item.cell.cell_index()] = take_pins(canvas, item.cell)
        own = taken[item.cell.cell_index()]
        unknown = sorted(set(item.nets) - set(own))
        if unknown:
            raise RuleError(f"assembly {name}: cell {item.cell.name} has no port {', '.join(unknown)}")
        for port, pin in own.items():
            if port not in item.nets:
                raise RuleError(f"assembly {name}: port {port} of cell {item.cell.name} is given no net")
            pins.append(Pin(item.nets[port], pin.layer, pin.box.moved(db.DVector(dx, dy))))

    counts = {}
    for pin in pins:
        counts[pin.net] = counts.get(pin.net, 0) + 1
    unreached = [port for port in ports if port not in counts]
    if unreached:
        raise RuleError(f"assembly {name}: ports {', '.join(unreached)} reach no pin")
    routed = [pin for pin in pins if counts[pin.net] > 1 or pin.net in ports]
    for pin in pins:
        if pin.net in probes and pin not in routed:
            canvas.label(top, pin.layer, pin.net, pin.box.center().x, pin.box.center().y)
    lonely = sorted({pin.net for pin in pins} - {pin.net for pin in routed} - set(probes))
    if lonely:
        raise RuleError(f"assembly {name}: nets {', '.join(lonely)} reach one pin and are no port")

    stubs = sorted(((grid_point((pin.box.left + pin.box.right) / 2), pin) for pin in routed), key=lambda stub: stub[0])
    for (x1, first), (x2, second) in zip(stubs, stubs[1:]):
        if x2 - x1 < STUB + STUB_SPACE - 1e-9:
            raise RuleError(f"assembly {name}: pins of {first.net} and {second.net} lie {x2 - x1:.3f} um apart, "
                            f"closer than a stub pitch of {STUB + STUB_SPACE:g} um")

    spans = {}
    for x, pin in stubs:
        low, high = spans.get(pin.net, (x, x))
        spans[pin.net] = (min(low, x), max(high, x))
    order = sorted(spans, key=lambda net: (spans[net][0], net))
    level = levels([(net, spans[net][0] - PAD / 2, spans[net][1] + PAD / 2) for net in order])
    floor = snap(ceiling + CHANNEL_GAP)
    pitch = TRACK + TRACK_SPACE

    def track(net):
        bottom = floor + level[net] * pitch
        return bottom, bottom + TRACK

    for x, pin in stubs:
        y = grid_point((pin.box.bottom + pin.box.top) / 2)
        bottom, high = track(pin.net)
        stack_up(canvas, top, pin.layer, x, y)
        canvas.box(top, "Metal4", x - STUB / 2, y - STUB / 2, x + STUB / 2, high)
        middle = (bottom + high) / 2
        canvas.box(top, "Via3", x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2)
    for net in order:
        bottom, high = track(net)
        left, right = spans[net]
        canvas.box(top, "Metal3", left - PAD / 2, bottom, right + PAD / 2, high)
        if net in ports:
            canvas.pin(top, "Metal3", net, right - PAD / 2, bottom, right + PAD / 2, high)
        else:
            canvas.label(top, "Metal3", net, (left + right) / 2, (bottom + high) / 2)
    return top
