import klayout.db as db
import pytest

from bazaarcells.blocks.assembly import CELL_GAP, STUB, STUB_SPACE, TRACK_SPACE, Placed, assemble, levels
from bazaarcells.layout import RuleError
from bazaarcells.primitives import Transistor

PITCH = STUB + STUB_SPACE


def boxes(canvas, cell, layer, purpose="drawing"):
    return [shape.dbbox() for shape in cell.shapes(canvas.index(layer, purpose)).each()]


def labels(canvas, cell, layer):
    return [(shape.text_string, shape.dtext.position()) for shape in cell.shapes(canvas.index(layer, "text")).each()]


def chain(canvas, right_drain="OUT"):
    """Two NMOS cells side by side, the left one's drain on the right one's gate (MID)."""
    left = Transistor(name="left").draw(canvas)
    right = Transistor(name="right").draw(canvas)
    return [
        Placed(left, 0.0, {"D": "MID", "G": "IN", "S": "VSS", "B": "VSS"}),
        Placed(right, left.dbbox().width() + CELL_GAP, {"D": right_drain, "G": "MID", "S": "VSS", "B": "VSS"}),
    ]


def pad(canvas, name):
    """A cell that is only a Metal3 pin A, 0.4 um wide."""
    cell = canvas.cell(name)
    canvas.box(cell, "Metal3", 0.0, 0.0, 0.4, 0.6)
    canvas.pin(cell, "Metal3", "A", 0.0, 0.0, 0.4, 0.6)
    return cell


# joining and labelling

def test_shared_net_runs_on_one_track_and_ports_are_pins(canvas):
    placed = chain(canvas)
    top = assemble(canvas, "chain", placed, ("IN", "OUT", "VSS"))
    texts = labels(canvas, top, "Metal3")

    (middle,) = [point for text, point in texts if text == "MID"]
    (track,) = [box for box in boxes(canvas, top, "Metal3") if box.contains(middle)]
    landings = [cut for cut in boxes(canvas, top, "Via3") if track.contains(cut.center())]
    assert len(landings) == 2

    pins = boxes(canvas, top, "Metal3", "pin")
    assert sorted(text for text, point in texts if any(box.contains(point) for box in pins)) == ["IN", "OUT", "VSS"]
    assert not any(box.contains(middle) for box in pins)
    # the cells' own labels give way to the assembly's
    for item in placed:
        assert item.cell.shapes(canvas.index("Metal3", "text")).is_empty()


def test_probe_keeps_its_label_at_its_pin(canvas):
    placed = chain(canvas, right_drain="SENSE")
    right = placed[1]
    (pin,) = [point for text, point in labels(canvas, right.cell, "Metal3") if text == "D"]
    frame = right.cell.dbbox()
    expected = pin + db.DVector(right.x - frame.left, -frame.bottom)

    top = assemble(canvas, "chain", placed, ("IN", "VSS"), probes=("SENSE",))
    (point,) = [point for text, point in labels(canvas, top, "Metal3") if text == "SENSE"]
    assert (point.x, point.y) == pytest.approx((expected.x, expected.y))
    # a probe of one pin gets no stub and no pin shape
    assert not any(box.contains(point) for box in boxes(canvas, top, "Metal4"))
    assert not any(box.contains(point) for box in boxes(canvas, top, "Metal3", "pin"))


# refusals

def add_port(placed):
    return placed, ("IN", "OUT", "VSS", "EN")


def drop_port(placed):
    return placed, ("OUT", "VSS")


def overlap(placed):
    left = placed[0]
    return [left, Placed(left.cell, left.x + 0.3, left.nets)], ("IN", "VSS")


def unnamed_port(placed):
    left, right = placed
    nets = {port: net for port, net in left.nets.items() if port != "B"}
    return [Placed(left.cell, left.x, nets), right], ("IN", "OUT", "VSS")


def unknown_port(placed):
    left, right = placed
    return [Placed(left.cell, left.x, {**left.nets, "X": "VSS"}), right], ("IN", "OUT", "VSS")


@pytest.mark.parametrize(
    "change, message",
    [
        (add_port, "ports EN reach no pin"),
        (drop_port, "nets IN reach one pin and are no port"),
        (overlap, "closer than a stub pitch"),
        (unnamed_port, "port B of cell left is given no net"),
        (unknown_port, "cell left has no port X"),
    ],
    ids=["port without a pin", "net of one pin", "pins too close", "port given no net", "net for an absent port"],
)
def test_assembly_refuses(canvas, change, message):
    placed, ports = change(chain(canvas))
    with pytest.raises(RuleError, match=message):
        assemble(canvas, "chain", placed, ports)


@pytest.mark.parametrize("gap, fits", [(PITCH, True), (PITCH - 0.005, False), (0.0, False)],
                         ids=["at the pitch", "5 nm closer", "on one spot"])
def test_stub_pitch_limit(canvas, gap, fits):
    placed = [Placed(pad(canvas, "first"), 0.0, {"A": "A"}), Placed(pad(canvas, "second"), gap, {"A": "A"})]
    if fits:
        assemble(canvas, "pads", placed, ("A",))
    else:
        with pytest.raises(RuleError, match="closer than a stub pitch"):
            assemble(canvas, "pads", placed, ("A",))


# track levels

@pytest.mark.parametrize("reverse", [False, True])
def test_spans_apart_share_level_0(reverse):
    spans = [("A", 0.0, 1.0), ("B", 1.0 + TRACK_SPACE + 0.005, 3.0)]
    assert levels(spans[::-1] if reverse else spans) == {"A": 0, "B": 0}


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("spans", [
    [("A", 0.0, 2.0), ("B", 1.0, 3.0)],
    [("A", 0.0, 1.0), ("B", 1.0 + TRACK_SPACE - 0.005, 3.0)],
], ids=["overlapping", "closer than the track space"])
def test_crowded_spans_take_levels_0_and_1(spans, reverse):
    level = levels(spans[::-1] if reverse else spans)
    assert sorted(level.values()) == [0, 1]
    first = spans[-1][0] if reverse else spans[0][0]
    assert level[first] == 0


# pins and ports of the cells

def block(canvas, name, layer="Metal3", bottom=0.0, top=0.6, label=None, pin=True):
    """A cell that is a 0.4 um wide box on layer, with pin A over it, or label A at label (x, y)."""
    cell = canvas.cell(name)
    canvas.box(cell, layer, 0.0, bottom, 0.4, top)
    if pin:
        canvas.box(cell, layer, 0.0, bottom, 0.4, top, purpose="pin")
    x, y = label if label else (0.2, (bottom + top) / 2)
    canvas.label(cell, layer, "A", x, y)
    return cell


def pair(canvas, first, second, gap=5.0):
    return [Placed(first, 0.0, {"A": "A"}), Placed(second, gap, {"A": "A"})]


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3"])
@pytest.mark.parametrize("where, fits", [
    ((0.4, 0.3), True),
    ((0.405, 0.3), False),
    ((0.2, 0.605), False),
], ids=["on the pin's edge", "5 nm right of the pin", "5 nm above the pin"])
def test_label_must_lie_on_its_pin(canvas, layer, where, fits):
    placed = pair(canvas, block(canvas, "first", layer, label=where), block(canvas, "second", layer))
    if fits:
        assemble(canvas, "pads", placed, ("A",))
    else:
        with pytest.raises(RuleError, match=f"cell first: label A on {layer} lies on no pin shape"):
            assemble(canvas, "pads", placed, ("A",))


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3"])
def test_label_without_a_pin_shape_is_refused(canvas, layer):
    placed = pair(canvas, block(canvas, "second", layer), block(canvas, "first", layer, pin=False))
    with pytest.raises(RuleError, match=f"cell first: label A on {layer} lies on no pin shape"):
        assemble(canvas, "pads", placed, ("A",))


def test_label_over_a_pin_of_another_layer_is_refused(canvas):
    cell = block(canvas, "first", "Metal3")
    canvas.label(cell, "Metal2", "B", 0.2, 0.3)
    placed = [Placed(cell, 0.0, {"A": "A", "B": "B"}), Placed(block(canvas, "second"), 5.0, {"A": "A"})]
    with pytest.raises(RuleError, match="label B on Metal2 lies on no pin shape"):
        assemble(canvas, "pads", placed, ("A", "B"))


def test_pin_of_a_child_cell_is_found_where_it_is_placed(canvas):
    child = block(canvas, "child", "Metal2")
    parent = canvas.cell("parent")
    canvas.place(parent, child, 3.0, 2.0)
    canvas.box(parent, "Metal1", 0.0, 0.0, 0.4, 0.4)
    top = assemble(canvas, "pads", pair(canvas, parent, block(canvas, "second")), ("A",))
    # the parent's own box keeps its corner at the origin, so the child's pin centre stays at 3.2, 2.3
    assert any(cut.center() == db.DPoint(3.2, 2.3) for cut in boxes(canvas, top, "Via2"))


@pytest.mark.parametrize("layer", ["Metal4", "Metal5", "TopMetal1", "TopMetal2"])
@pytest.mark.parametrize("in_child", [False, True], ids=["in the cell", "in a child"])
def test_port_above_metal3_is_refused(canvas, layer, in_child):
    cell = block(canvas, "first")
    holder = cell
    if in_child:
        holder = canvas.cell("child")
        canvas.place(cell, holder, 0.0, 0.0)
    canvas.box(holder, layer, 0.0, 0.0, 1.0, 1.0)
    canvas.pin(holder, layer, "B", 0.0, 0.0, 1.0, 1.0)
    placed = [Placed(cell, 0.0, {"A": "A", "B": "B"}), Placed(block(canvas, "second"), 5.0, {"A": "A"})]
    with pytest.raises(RuleError, match=f"cell first has a port on {layer}, which the assembly cannot reach"):
        assemble(canvas, "pads", placed, ("A", "B"))


# the channel over the cells

@pytest.mark.parametrize("tall_first", [True, False], ids=["tall then short", "short then tall"])
def test_channel_clears_the_tallest_cell(kit, canvas, tall_first):
    # the tall cell's origin lies inside it, so it is raised by 2 um when placed
    tall = block(canvas, "tall", bottom=-2.0, top=4.0)
    short = block(canvas, "short")
    first, second = (tall, short) if tall_first else (short, tall)
    top = assemble(canvas, "pads", pair(canvas, first, second), ("A",))
    cells = db.Region(top.begin_shapes_rec(canvas.index("Metal3"))) - db.Region(top.shapes(canvas.index("Metal3")))
    (track,) = [box for box in boxes(canvas, top, "Metal3") if box.width() > 5.0]
    assert cells.bbox().to_dtype(canvas.layout.dbu).top == pytest.approx(6.0)
    assert track.bottom >= 6.0 + kit.rule("Mn_b") - 1e-9
