import re

import klayout.db as db
import pytest

from crivet import cli, lef, template as templates
from crivet.template import ROOT


def macros(text):
    return dict(re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.M | re.S))


def test_klayout_reads_the_lef(built):
    build, path = built
    layout = db.Layout()
    layout.read(str(path))
    outline = layout.find_layer(db.LayerInfo("OUTLINE"))
    assert outline is not None
    for name in cli.LIBRARY:
        assert layout.has_cell(name)
        drawn = db.Layout()
        drawn.read(str(build / "gds" / f"{name}.gds"))
        boundary = drawn.cell(name).dbbox_per_layer(drawn.find_layer(189, 4))
        assert layout.cell(name).dbbox_per_layer(outline) == boundary


def test_size_and_classes(built):
    _, path = built
    found = macros(path.read_text())
    assert set(found) == set(cli.LIBRARY)
    assert "CLASS CORE WELLTAP ;" in found["TAP"]
    assert "CLASS CORE SPACER ;" in found["FILL_1"]
    assert "SIZE 2.400 BY 7.980 ;" in found["INV_2"]
    assert re.findall(r"PIN (\S+)", found["INV_2"]) == ["A", "Y", "VDD", "VSS"]


def test_pins_wide_enough_in_x(built):
    _, path = built
    template = templates.load()
    body = macros(path.read_text())["INV_2"]
    for pin in ("A", "Y"):
        block = re.search(rf"PIN {pin}\n(.*?)END {pin}", body, re.S).group(1)
        widths = [float(x2) - float(x1) for x1, _, x2, _ in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+)", block)]
        assert max(widths) >= template.pin_min_width


def test_unlabelled_port_fails(built, tmp_path):
    build, _ = built
    layout = db.Layout()
    layout.read(str(build / "gds" / "INV_2.gds"))
    labels = layout.cell("INV_2").shapes(layout.find_layer(8, 25))
    for shape in [shape for shape in labels.each() if shape.is_text() and shape.text.string == "A"]:
        labels.erase(shape)
    layout.write(str(tmp_path / "INV_2.gds"))
    with pytest.raises(lef.LefError, match="port A has no Metal1 label"):
        lef.macro(tmp_path / "INV_2.gds", ROOT / "cells/INV_2/INV_2.cdl", templates.load())


def test_schematic_without_subckt_fails(built, tmp_path):
    build, _ = built
    garbled = tmp_path / "INV_2.cdl"
    garbled.write_text("* INV_2\nXN0 Y A VSS VSS sg13_hv_nmos w=2u l=0.45u\n")
    with pytest.raises(lef.LefError, match="no .subckt line"):
        lef.macro(build / "gds" / "INV_2.gds", garbled, templates.load())


def test_missing_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no such layout"):
        lef.macro(tmp_path / "INV_2.gds", ROOT / "cells/INV_2/INV_2.cdl", templates.load())


def test_slabs_cover_an_l_shape_once():
    region = db.Region(db.Box(0, 0, 260, 2000)) + db.Region(db.Box(0, 800, 900, 1400))
    boxes = lef.rects(region)
    assert sum(box.area() for box in boxes) == region.merged().area()
    assert (db.Region(boxes) ^ region).is_empty()
    assert max(box.width() for box in boxes) == 900
