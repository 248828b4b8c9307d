import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from crivet import lef, project  # noqa: E402

BOUNDARY = (189, 4)
LENGTH = 42.0  # um, past the 40 um tap pitch
DECK_MINUTES = 20


class RowError(RuntimeError):
    pass


def read(path, name):
    try:
        return lef.read_cell(path, name)
    except lef.LefError as error:
        raise RowError(str(error)) from None


def rows(names, gds_folder, target, length=LENGTH):
    """Each cell repeated along a row past the tap pitch, alternately mirrored in x, with the rows below and above
    flipped so that both rails are shared. No TAP is placed."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TAPLESS_ROWS")
    y = 0
    for name in names:
        path = Path(gds_folder) / f"{name}.gds"
        if not path.exists():
            raise RowError(f"no layout of {name}: {path} is missing")
        _, source = read(path, name)
        cell = layout.create_cell(name)
        cell.copy_tree(source)
        boundary = cell.bbox_per_layer(layout.layer(*BOUNDARY))
        if boundary.empty():
            raise RowError(f"{name} has no prBoundary")
        width, height = boundary.width(), boundary.height()
        count = int(length * 1000 // width) + 1
        for index in range(count):
            mirror = db.Trans.M90 if index % 2 else db.Trans.R0
            x = index * width + (width if index % 2 else 0)
            for shift, flip in ((y, db.Trans.R0), (y, db.Trans.M0), (y + 2 * height, db.Trans.M0)):
                top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, shift) * mirror * flip))
        y += 6 * height
    layout.write(str(target))
    return top.name


def latchup(gds, top, folder):
    """Violations of the kit's deck, density aside, by rule."""
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    run = Path(folder) / "drc"
    try:
        # one process for the whole main deck: split by table, each part reads the layout again, at six times the CPU
        done = subprocess.run([sys.executable, str(deck), f"--path={gds}", f"--run_dir={run}", f"--topcell={top}",
                               "--mp=1", "--no_density"], capture_output=True, text=True, timeout=DECK_MINUTES * 60,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise RowError(f"the kit's DRC did not finish in {DECK_MINUTES} minutes") from None
    output = done.stdout + done.stderr
    (Path(folder) / "drc.log").write_text(output)
    logs = "".join(path.read_text(errors="replace") for path in run.glob("*.log"))
    reports = list(run.glob("*.lyrdb"))
    if "Total DRC Run time" not in output or not reports:
        raise RowError(f"the kit's DRC did not finish; see {folder}/drc.log")

    # the main deck logs the rules it executes, the maximal deck prints a count for each
    summary = {rule: int(count) for rule, count in re.findall(r"^Rule (\S+): (\d+) error", output, re.M)}
    missing = [rule for rule in ("LU.a", "LU.b") if rule not in summary and f"Executing rule {rule}\n" not in logs]
    if missing:
        raise RowError(f"the kit's DRC did not run {', '.join(missing)}; see {folder}/drc")
    found = {}
    for report in reports:
        database = rdb.ReportDatabase("rows")
        database.load(str(report))
        for item in database.each_item():
            rule = database.category_by_id(item.category_id()).name()
            found[rule] = found.get(rule, 0) + 1
    for rule, count in summary.items():
        if count:
            found[rule] = max(found.get(rule, 0), count)
    return found


def with_devices(gds_folder, names):
    """The cells whose layouts hold a gate."""
    found = []
    for name in names:
        path = Path(gds_folder) / f"{name}.gds"
        if not path.exists():
            raise RowError(f"no layout of {name}: {path} is missing")
        layout, cell = read(path, name)
        gates = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))) & db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
        if not gates.is_empty():
            found.append(name)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit DRC of rows with no TAP")
    parser.add_argument("cells", nargs="*", help="default: every cell of the library with devices")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "tapless_rows")))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    if (folder / "drc").exists():
        shutil.rmtree(folder / "drc")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not args.cells:
            args.cells = with_devices(args.gds, project.cells(ROOT))
        if not args.cells:
            raise RowError(f"no cell with devices in {args.gds}")
        top = rows(args.cells, args.gds, folder / "tapless_rows.gds")
        found = latchup(folder / "tapless_rows.gds", top, folder)
    except (RowError, project.ProjectError) as error:
        print(f"tapless_rows: {error}", file=sys.stderr)
        return 1
    for rule, count in sorted(found.items()):
        print(f"violation {rule}: {count}")
    broken = sorted(rule for rule in found if rule.startswith("LU."))
    if broken:
        print(f"tapless_rows: latch-up rules broken without TAP: {', '.join(broken)}")
        return 1
    print(f"tapless_rows: no latch-up violation in rows of {', '.join(args.cells)} with no TAP")
    return 0


if __name__ == "__main__":
    sys.exit(main())
