import klayout.db as db
import pytest

from bazaarcells.blocks.assembly import CELL_GAP, STUB, STUB_SPACE, TRACK_SPACE, Placed, assemble, levels
from bazaarcells.layout import Canvas, RuleError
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

def block(canvas, name, layer="Metal3", bottom=0.0, top=0.6, label=None, pin=True, width=0.4):
    """A cell that is a box on layer, with pin A over it, or label A at label (x, y)."""
    cell = canvas.cell(name)
    canvas.box(cell, layer, 0.0, bottom, width, top)
    if pin:
        canvas.box(cell, layer, 0.0, bottom, width, top, purpose="pin")
    x, y = label if label else (width / 2, (bottom + top) / 2)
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


# the kit's rules on what the router draws, read from the kit rather than from the router

def steps(canvas, value):
    return round(value / canvas.layout.dbu)


def metal_errors(kit, canvas, cell, layer):
    """The kit's Metal2 to Metal4 rules (Mn.a, Mn.b, Mn.d, Mn.e) that the layer breaks in cell and its children."""
    metal = db.Region(cell.begin_shapes_rec(canvas.index(layer))).merged()
    errors = []
    if not metal.width_check(steps(canvas, kit.rule("Mn_a"))).is_empty():
        errors.append(f"{layer} width")
    if not metal.space_check(steps(canvas, kit.rule("Mn_b"))).is_empty():
        errors.append(f"{layer} space")
    if any(polygon.area() * canvas.layout.dbu ** 2 < kit.rule("Mn_d") - 1e-9 for polygon in metal.each()):
        errors.append(f"{layer} area")
    # lines wider than Mn_e_w that run side by side for more than Mn_e_cr keep Mn_e apart
    half = steps(canvas, kit.rule("Mn_e_w")) // 2
    wide = metal.sized(-half).sized(half)
    close = metal.space_check(steps(canvas, kit.rule("Mn_e")), min_projection=steps(canvas, kit.rule("Mn_e_cr")) + 1)
    for edges in close.each():
        if any(not (wide & db.Region(edge.bbox().enlarged(1, 1))).is_empty() for edge in (edges.first, edges.second)):
            errors.append(f"{layer} wide space")
            break
    return errors


# each cut with its lower and upper metal, and the prefixes of the rules on the lower metal's enclosure
CUTS = (("Via1", "Metal1", "Metal2", "V1"), ("Via2", "Metal2", "Metal3", "Vn"), ("Via3", "Metal3", "Metal4", "Vn"))


def cut_errors(kit, canvas, cell):
    """Cuts off the kit's size, and metals that enclose a cut by less than the kit's rules on
    every side and on two opposite sides."""
    errors = []
    for cut_layer, below, above, prefix in CUTS:
        size = kit.rule(f"{prefix}_a")
        enclosures = {below: (kit.rule(f"{prefix}_c"), kit.rule(f"{prefix}_c1")), above: (kit.rule("Mn_c"), kit.rule("Mn_c1"))}
        shapes = cell.begin_shapes_rec(canvas.index(cut_layer))
        while not shapes.at_end():
            cut = shapes.shape().dbbox().transformed(shapes.dtrans())
            shapes.next()
            if cut.width() != pytest.approx(size) or cut.height() != pytest.approx(size):
                errors.append(f"{cut_layer} of {cut.width():g} by {cut.height():g} um")
            for layer, (side, end) in enclosures.items():
                metal = db.Region(cell.begin_shapes_rec(canvas.index(layer)))

                def inside(across, along):
                    return (db.Region(cut.enlarged(across, along).to_itype(canvas.layout.dbu)) - metal).is_empty()

                if not inside(side, side) or not (inside(end, side) or inside(side, end)):
                    errors.append(f"{layer} around {cut_layer} at {cut.center()}")
    return errors


def closest_pitch(kit):
    """The closest two pins the router takes, tried 5 nm apart."""
    for gap in range(100, 200):
        canvas = Canvas(kit)
        placed = pair(canvas, block(canvas, "first", width=0.3), block(canvas, "second", width=0.3), gap * 0.005)
        try:
            assemble(canvas, "pads", placed, ("A",))
        except RuleError:
            continue
        return gap * 0.005
    raise AssertionError("no pitch up to 1 um is taken")


def crowded(canvas, pitch):
    """Pins of nets A and B by turns at pitch, two on each of Metal1, Metal2 and Metal3, so both
    nets' tracks run side by side on two levels."""
    placed = []
    for index, layer in enumerate(("Metal1", "Metal1", "Metal2", "Metal2", "Metal3", "Metal3")):
        cell = block(canvas, f"pin{index}", layer, width=0.3)
        placed.append(Placed(cell, index * pitch, {"A": "AB"[index % 2]}))
    return assemble(canvas, "crowded", placed, ("A", "B"))


def test_stubs_at_the_closest_pitch_lie_the_kits_space_apart(kit, canvas):
    pitch = closest_pitch(kit)
    top = crowded(canvas, pitch)
    stubs = sorted(boxes(canvas, top, "Metal4"), key=lambda box: box.left)
    assert len(stubs) == 6
    assert all(second.left - first.right == pytest.approx(kit.rule("Mn_b")) for first, second in zip(stubs, stubs[1:]))


def test_crowded_channel_keeps_the_kits_rules(kit, canvas):
    top = crowded(canvas, closest_pitch(kit))
    errors = [error for layer in ("Metal2", "Metal3", "Metal4") for error in metal_errors(kit, canvas, top, layer)]
    assert errors + cut_errors(kit, canvas, top) == []
    tracks = sorted((box for box in boxes(canvas, top, "Metal3") if box.width() > 1.0), key=lambda box: box.bottom)
    assert len(tracks) == 2
    assert tracks[1].bottom - tracks[0].top == pytest.approx(kit.rule("Mn_b"))


def test_tracks_share_a_level_from_the_kits_space_on(kit):
    space, pitch = kit.rule("Mn_b"), closest_pitch(kit)
    for step in range(20):
        canvas = Canvas(kit)
        apart = pitch + step * 0.005
        cells = [block(canvas, f"pin{index}", width=0.3) for index in range(4)]
        placed = [Placed(cell, x, {"A": net}) for cell, x, net in zip(cells, (0.0, 2.0, 2.0 + apart, 4.0 + apart), "AABB")]
        top = assemble(canvas, "pads", placed, ("A", "B"))
        first, second = sorted((box for box in boxes(canvas, top, "Metal3") if box.width() > 1.0), key=lambda box: box.left)
        gap = second.left - first.right
        if first.bottom == pytest.approx(second.bottom):
            assert gap >= space - 1e-9
        else:
            assert gap <= space + 0.005 + 1e-9
            assert abs(second.bottom - first.bottom) - first.height() == pytest.approx(space)
