import klayout.db as db
import pytest

from crivet.layout import Cell


def test_pin_at_the_least_width_is_drawn():
    cell = Cell("PINS", 3)
    cell.pin("A", 0.10, 2.0, 0.73, 2.6)
    assert cell.top.bbox_per_layer(cell.layer("Metal1.pin")).width() == 630


def test_pin_just_under_the_least_width_fails():
    with pytest.raises(ValueError, match="pin A is 0.625 um wide in x, under 0.63"):
        Cell("PINS", 3).pin("A", 0.10, 2.0, 0.725, 2.6)


def test_frame_ties_on_the_contact_grid():
    cell = Cell("FRAME", 5)
    cell.frame()
    contacts = [shape.bbox() for shape in cell.top.shapes(cell.layer("Cont")).each()]
    assert sorted({box.center().x for box in contacts}) == [240, 720, 1200, 1680, 2160]
    assert sorted({box.center().y for box in contacts}) == [0, 7980]
    activ = db.Region(cell.top.shapes(cell.layer("Activ")))
    assert activ.bbox() == db.Box(0, -150, 2400, 8130)
