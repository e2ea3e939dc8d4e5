import pytest

from bazaarcells.layout import RuleError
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
