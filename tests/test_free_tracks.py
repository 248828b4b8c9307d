import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("free_tracks", ROOT / "benches" / "free_tracks.py")
tracks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tracks)


def cell(path, wires, boundary=True):
    """A 2.52 um wide cell with Metal2 rectangles given as (x1, x2) spanning its height."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TRACKS")
    if boundary:
        top.shapes(layout.layer(189, 4)).insert(db.Box(0, 0, 2520, 7140))
    for x1, x2 in wires:
        top.shapes(layout.layer(10, 0)).insert(db.Box(round(x1 * 1000), 500, round(x2 * 1000), 6500))
    layout.write(str(path))
    return path


def test_a_wire_on_a_track_blocks_that_track_only(tmp_path):
    assert tracks.free(cell(tmp_path / "one.gds", [(1.16, 1.36)]), "TRACKS") == (6, 7)
    assert tracks.free(cell(tmp_path / "none.gds", []), "TRACKS") == (7, 7)


@pytest.mark.parametrize("edge, free", [(0.31, 3), (0.305, 2)])
def test_spacing_to_a_track_just_inside_and_just_past(tmp_path, edge, free):
    # tracks 1.26 um apart, and a shape whose edge lies edge um right of the track at 1.26 um
    path = cell(tmp_path / "edge.gds", [(1.26 + edge, 1.26 + edge + 0.1)])
    assert tracks.free(path, "TRACKS", pitch=1.26)[0] == free


def test_offsets_of_the_site_grid():
    assert tracks.offsets(0.48, 0.42) == [0.0, 0.06, 0.12, 0.18, 0.24, 0.3, 0.36]


def test_missing_garbled_and_unbounded_layouts_fail(tmp_path):
    with pytest.raises(tracks.TrackError, match="no such layout"):
        tracks.free(tmp_path / "none.gds", "TRACKS")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\0garbled")
    with pytest.raises(tracks.TrackError, match="not a readable GDS"):
        tracks.free(garbled, "TRACKS")
    with pytest.raises(tracks.TrackError, match="no prBoundary"):
        tracks.free(cell(tmp_path / "open.gds", [], boundary=False), "TRACKS")
    with pytest.raises(tracks.TrackError, match="no cell OTHER"):
        tracks.free(cell(tmp_path / "other.gds", []), "OTHER")
