"""Vertical Metal2 tracks that cross a built cell untouched: python3 benches/free_tracks.py NAME [PITCH]"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crivet import project  # noqa: E402
from crivet.layout import LAYERS  # noqa: E402
from crivet.lef import LefError, read_cell  # noqa: E402

# the platform's vertical Metal2 tracks, a minimum wire and its spacing (M2.a, M2.b)
PITCH = 0.42
WIRE = 0.20
SPACE = 0.21


class TrackError(RuntimeError):
    pass


def free(gds, name, pitch=PITCH, offset=0.0):
    """(free, total) vertical tracks at x = k * pitch - offset across the cell, a track being free when a minimum
    wire on it keeps the Metal2 spacing to every Metal2 shape of the cell."""
    try:
        layout, cell = read_cell(gds, name)
    except LefError as error:
        raise TrackError(str(error)) from None
    boundary = layout.find_layer(*LAYERS["prBoundary"])
    if boundary is None or db.Region(cell.begin_shapes_rec(boundary)).is_empty():
        raise TrackError(f"{gds}: {name} has no prBoundary")
    outline = db.Region(cell.begin_shapes_rec(boundary)).bbox()
    index = layout.find_layer(*LAYERS["Metal2"])
    metal2 = db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    reach = round((WIRE / 2 + SPACE) * 1000)
    found = total = 0
    k = 0
    while True:
        x = round((k * pitch - offset) * 1000)
        k += 1
        if x < outline.left:
            continue
        if x > outline.right:
            break
        total += 1
        keep = db.Region(db.Box(x - reach + 1, outline.bottom - 1000, x + reach - 1, outline.top + 1000))
        found += (metal2 & keep).is_empty()
    return found, total


def offsets(site, pitch=PITCH):
    """The track offsets that a cell meets at every site of a row, the platform's tracks starting at x = 0."""
    found, k = [], 0
    while True:
        offset = round((k * site) % pitch, 6)
        if offset in found:
            return found
        found.append(offset)
        k += 1


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 benches/free_tracks.py NAME [PITCH]", file=sys.stderr)
        return 2
    root = project.find(Path(__file__).resolve().parent)
    name = argv[0]
    try:
        pitch = float(argv[1]) if len(argv) == 2 else PITCH
        if not pitch > 0:
            raise ValueError
    except ValueError:
        print(f"free_tracks: pitch '{argv[1]}' is not a positive length in um", file=sys.stderr)
        return 2
    gds = root / "build" / "gds" / f"{name}.gds"
    try:
        counts = [free(gds, name, pitch, offset) for offset in offsets(project.template(root).site_width, pitch)]
    except TrackError as error:
        print(f"free_tracks: {error}", file=sys.stderr)
        return 1
    least, most = min(counts), max(counts)
    print(f"{name}: {counts[0][0]} of {counts[0][1]} vertical Metal2 tracks free at the cell's origin, from "
          f"{least[0]} of {least[1]} to {most[0]} of {most[1]} over the {len(counts)} offsets of the {pitch:g} um tracks "
          f"to the site grid")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
