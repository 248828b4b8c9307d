from pathlib import Path

import klayout.db as db
import pytest

from crivet import drains as crivet_drains
from crivet import lef
from crivet.layout import LAYERS, nm
from crivet.template import load

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = load(ROOT / "template.yaml")
METAL2_LABEL = LAYERS["Metal2.label"]
DRAIN_SPACING = 2.0


@pytest.fixture(scope="module")
def dflat(built):
    build, _ = built
    layout = db.Layout()
    layout.read(str(build / "gds" / "DFLAT_1.gds"))
    return layout, layout.cell("DFLAT_1")


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    return {text.string: text for text in db.Texts(cell.shapes(index)).each()} if index is not None else {}


def drains(layout, cell):
    """Source and drain diffusion of each labelled net."""
    return crivet_drains.nets(layout, cell)[0]


def test_width_within_the_tap_pitch(dflat):
    layout, cell = dflat
    width = region(layout, cell, "prBoundary").bbox().width() / 1000
    assert width <= TEMPLATE.tap_pitch - TEMPLATE.site_width + 1e-9
    assert width / TEMPLATE.site_width == pytest.approx(round(width / TEMPLATE.site_width))


def test_branch_drains_apart(dflat):
    layout, cell = dflat
    nets = drains(layout, cell)
    set_line, reset_line = nets["SB"], nets["RB"]
    assert not set_line.is_empty() and not reset_line.is_empty()
    pairs = set_line.separation_check(reset_line, nm(TEMPLATE.tap_pitch))
    assert min(pair.distance() for pair in pairs.each()) >= nm(DRAIN_SPACING)


def test_line_labels_on_metal2(dflat):
    layout, cell = dflat
    found = texts(layout, cell, METAL2_LABEL)
    metal2 = region(layout, cell, "Metal2")
    for name in ("SB", "RB"):
        assert name in found
        spot = db.Region(db.Box(found[name].position(), found[name].position()).enlarged(1, 1))
        assert not metal2.interacting(spot).is_empty()
    assert not {"SB", "RB"} & set(texts(layout, cell, LAYERS["Metal1.label"]))


def test_pins_at_least_the_template_size(dflat):
    layout, cell = dflat
    pins = region(layout, cell, "Metal1.pin")
    labels = texts(layout, cell, LAYERS["Metal1.label"])
    for name in ("D", "CLK", "Q"):
        spot = db.Region(db.Box(labels[name].position(), labels[name].position()).enlarged(1, 1))
        shape = pins.interacting(spot).bbox()
        assert shape.width() >= nm(TEMPLATE.pin_min_width)
        assert shape.height() >= nm(TEMPLATE.pin_min_height)


def test_lef_slabs_leave_a_ring_open():
    ring = db.Region(db.Box(0, 0, 3690, 2530)) - db.Region(db.Box(300, 300, 3390, 2230))
    boxes = lef.rects(ring)
    assert (db.Region(boxes) ^ ring).is_empty()
    assert sum(box.area() for box in boxes) == ring.area()
