from pathlib import Path

import klayout.db as db
import pytest

from crivet.layout import Cell, LayoutError
from crivet.template import load

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = load(ROOT / "template.yaml")


def test_pin_at_the_least_size_is_drawn():
    cell = Cell("PINS", 3, TEMPLATE)
    cell.pin("A", 0.10, 2.0, 0.79, 2.29)
    assert cell.top.bbox_per_layer(cell.layer("Metal1.pin")) == db.Box(100, 2000, 790, 2290)


def test_pin_just_under_the_least_width_fails():
    with pytest.raises(LayoutError, match="pin A is 0.685 um wide in x, under 0.69"):
        Cell("PINS", 3, TEMPLATE).pin("A", 0.10, 2.0, 0.785, 2.4)


def test_pin_just_under_the_least_height_fails():
    with pytest.raises(LayoutError, match="pin A is 0.285 um tall, under 0.29"):
        Cell("PINS", 3, TEMPLATE).pin("A", 0.10, 2.0, 0.90, 2.285)


def test_frame_ties_on_the_contact_grid():
    cell = Cell("FRAME", 5, TEMPLATE)
    cell.frame()
    contacts = [shape.bbox() for shape in cell.top.shapes(cell.layer("Cont")).each()]
    assert sorted({box.center().x for box in contacts}) == [240, 720, 1200, 1680, 2160]
    assert sorted({box.center().y for box in contacts}) == [0, 7140]
    activ = db.Region(cell.top.shapes(cell.layer("Activ")))
    assert activ.bbox() == db.Box(0, -150, 2400, 7290)


def test_psd_cut_leaves_the_band_free():
    cut = (0.60, 2.90, 1.80, 3.40)
    cell = Cell("RING", 5, TEMPLATE)
    cell.frame(psd_cuts=[cut])
    psd = db.Region(cell.top.shapes(cell.layer("pSD")))
    hole = db.Region(db.Box(600, 2900, 1800, 3400))
    assert (psd & hole).is_empty()
    assert (psd & db.Region(db.Box(100, 2900, 500, 3400))).area() == 400 * 500
    whole = Cell("LOGIC", 5, TEMPLATE)
    whole.frame()
    assert (db.Region(whole.top.shapes(whole.layer("pSD"))) & hole).area() == hole.area()


def test_digibnd_covers_every_shape(built):
    build, _ = built
    layout = db.Layout()
    layout.read(str(build / "gds" / "INV_2.gds"))
    cell = layout.cell("INV_2")
    marker = db.Region(cell.begin_shapes_rec(layout.find_layer(16, 0)))
    assert marker.count() == 1
    assert marker.bbox() == db.Box(-270, -420, 2670, 7560)
    assert marker.bbox() + cell.bbox() == marker.bbox()


def test_generated_nwell_gives_way(built):
    build, _ = built
    layout = db.Layout()
    layout.read(str(build / "gds" / "INV_2.gds"))
    nwell = db.Region(layout.cell("INV_2").begin_shapes_rec(layout.find_layer(31, 0))).merged()
    assert nwell.count() == 1
    assert nwell.bbox().bottom == round(TEMPLATE.nwell_edge * 1000)
    assert nwell.bbox().left == -round(TEMPLATE.nwell_past_side * 1000)
