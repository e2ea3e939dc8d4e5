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
