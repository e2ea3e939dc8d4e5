import pytest

from bazaarcells.layout import RuleError, cut_starts
from bazaarcells.primitives import GuardRing


def test_minimum_width_draws_and_just_below_fails(canvas):
    cell = canvas.cell("ring")
    GuardRing(width=0.30).enclose(canvas, cell, (0, 0, 4, 4))
    with pytest.raises(RuleError, match="width 0.295"):
        GuardRing(width=0.295).enclose(canvas, canvas.cell("thin"), (0, 0, 4, 4))


def test_clearance_just_below_the_thick_oxide_space_fails(kit):
    GuardRing(clearance=0.27).check(kit)
    with pytest.raises(RuleError, match="clearance 0.265"):
        GuardRing(clearance=0.265).check(kit)


def test_off_grid_width_fails(kit):
    with pytest.raises(RuleError, match="grid"):
        GuardRing(width=0.503).check(kit)


def test_empty_box_fails(canvas):
    with pytest.raises(RuleError, match="empty"):
        GuardRing().enclose(canvas, canvas.cell("ring"), (2, 0, 1, 4))


def test_ring_has_contacts_on_every_side(canvas):
    import klayout.db as db

    cell = canvas.cell("ring")
    outer = GuardRing(width=0.5, clearance=0.3).enclose(canvas, cell, (0, 0, 6, 4))
    cuts = db.Region(cell.shapes(canvas.index("Cont")))
    boxes = [shape.bbox().to_dtype(canvas.layout.dbu) for shape in cuts.each()]
    assert any(box.left < 0 and box.bottom > 0 for box in boxes)
    assert any(box.right > 6 and box.bottom > 0 for box in boxes)
    assert any(box.top < 0 for box in boxes)
    assert any(box.bottom > 4 for box in boxes)
    assert outer == pytest.approx((-0.8, -0.8, 6.8, 4.8))


def test_sample_cell_netlist_ties_the_source_to_the_ring():
    text = GuardRing().netlist()
    assert ".subckt guard_ring D G VSS" in text
    assert "xn D G VSS VSS sg13_hv_nmos" in text


def test_sample_cell_is_labelled(canvas):
    cell = GuardRing().draw(canvas)
    labels = {shape.text.string for shape in cell.shapes(canvas.index("Metal1", "text")).each()}
    assert labels == {"D", "G", "VSS"}


def cut_boxes(canvas, cell):
    import klayout.db as db

    return [shape.bbox().to_dtype(canvas.layout.dbu) for shape in db.Region(cell.shapes(canvas.index("Cont"))).each()]


def test_narrowest_ring_holds_contacts_on_every_side(canvas):
    # a 0.3 um side once came out 1e-5 um short of its contact and lost it
    assert len(cut_starts(0, 0.3, 0.16, 0.18, 0.07)) == 1
    assert len(cut_starts(0, 0.295, 0.16, 0.18, 0.07)) == 0
    cell = canvas.cell("ring")
    GuardRing(width=0.3, clearance=0.27).enclose(canvas, cell, (0, -0.72, 5.38, 4.7))
    boxes = cut_boxes(canvas, cell)
    below = [box for box in boxes if box.top < -0.72]
    above = [box for box in boxes if box.bottom > 4.7]
    assert len(below) == len(above) > 10


def test_cut_starts_are_centred_on_the_grid():
    # 0.49 um for two cuts of 0.16 at 0.18 leaves 0.01 um, split evenly
    assert cut_starts(0.0, 0.65, 0.16, 0.18, 0.07) == [15, 83]
    assert cut_starts(0.0, 0.2, 0.16, 0.18, 0.07) == []


def test_ring_too_narrow_for_a_contact_is_refused(canvas):
    class Unchecked(GuardRing):
        def check(self, kit):
            pass

    with pytest.raises(RuleError, match="no contact fits on its bottom side"):
        Unchecked(width=0.295).enclose(canvas, canvas.cell("ring"), (0, 0, 4, 4))


@pytest.mark.parametrize(
    "width, space",
    [(1.65, 0.18), (1.70, 0.20)],
    ids=["four rows", "five rows would fit"],
)
def test_wide_ring_spaces_its_large_contact_arrays(canvas, width, space):
    cell = canvas.cell("ring")
    GuardRing(width=width).enclose(canvas, cell, (0, 0, 4, 4))
    bottom = sorted({round(box.bottom, 3) for box in cut_boxes(canvas, cell) if box.top < 0})
    assert len(bottom) == 4
    assert bottom[1] - bottom[0] == pytest.approx(0.16 + space)


@pytest.mark.parametrize(
    "ring, message",
    [
        (dict(width=2.005), "width 2.005"),
        (dict(clearance=5.005), "clearance 5.005"),
        (dict(clearance=0.272), "grid"),
    ],
)
def test_ring_just_past_its_limits_fails(kit, ring, message):
    with pytest.raises(RuleError, match=message):
        GuardRing(**ring).check(kit)


def test_ring_limits_themselves_pass(kit):
    GuardRing(width=0.3, clearance=0.27).check(kit)
    GuardRing(width=2.0, clearance=5.0).check(kit)


def test_ring_kind_must_be_p_or_n(kit):
    GuardRing(kind="n").check(kit)
    with pytest.raises(RuleError, match="kind must be p or n"):
        GuardRing(kind="nokit").check(kit)
