import sys

import klayout.db as db
import pytest

from crivet.template import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import tapless_rows  # noqa: E402


def without_strip(source, name, target, y):
    """A copy of INV_2 renamed, with the tie strip Activ and contacts at height y taken out."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell("INV_2")
    cell.name = name
    for layer in ((1, 0), (6, 0)):
        shapes = cell.shapes(layout.layer(*layer))
        for shape in [shape for shape in shapes.each() if shape.bbox().bottom >= y - 160 and shape.bbox().top <= y + 160]:
            shapes.erase(shape)
    layout.write(str(target / f"{name}.gds"))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(tapless_rows.RowError, match="no layout of NOPE"):
        tapless_rows.rows(["NOPE"], tmp_path, tmp_path / "rows.gds")


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "INV_2.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(tapless_rows.RowError, match="not a readable GDS"):
        tapless_rows.rows(["INV_2"], tmp_path, tmp_path / "rows.gds")


def test_rows_reach_past_the_tap_pitch(built, tmp_path):
    build, _ = built
    top = tapless_rows.rows(["INV_2"], build / "gds", tmp_path / "rows.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "rows.gds"))
    extent = layout.cell(top).dbbox_per_layer(layout.layer(189, 4))
    assert extent.width() > 40.0
    assert extent.height() == pytest.approx(3 * 7.98)


def test_missing_ties_are_caught(built, tmp_path):
    build, _ = built
    without_strip(build / "gds" / "INV_2.gds", "NO_PTIE", tmp_path, 0)
    without_strip(build / "gds" / "INV_2.gds", "NO_NTIE", tmp_path, 7980)
    top = tapless_rows.rows(["NO_PTIE", "NO_NTIE"], tmp_path, tmp_path / "rows.gds")
    found = tapless_rows.latchup(tmp_path / "rows.gds", top, tmp_path)
    assert found.get("LU.b", 0) >= 1
    assert found.get("LU.a", 0) >= 1
