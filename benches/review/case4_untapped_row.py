import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

ROOT = Path(__file__).resolve().parents[2]
COUNT = 40
FOLDER = ROOT / "build" / "review" / "untapped_row"

# two rows of INV_2 sharing the VSS rail, no TAP anywhere
source = db.Layout()
source.read(str(ROOT / "build" / "gds" / "INV_2.gds"))
layout = db.Layout()
layout.dbu = 0.001
inverter = layout.create_cell("INV_2")
inverter.copy_tree(source.cell("INV_2"))
top = layout.create_cell("UNTAPPED_ROW")
width = inverter.bbox_per_layer(layout.layer(189, 4)).width()
for index in range(COUNT):
    mirror = db.Trans.M90 if index % 2 else db.Trans.R0
    x = index * width + (width if index % 2 else 0)
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(x, 0) * mirror))
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(x, 0) * mirror * db.Trans.M0))
if FOLDER.exists():
    shutil.rmtree(FOLDER)
FOLDER.mkdir(parents=True)
layout.write(str(FOLDER / "untapped_row.gds"))
print(f"{2 * COUNT} INV_2 in two rows of {COUNT * width / 1000:g} um, no TAP")

deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
done = subprocess.run([sys.executable, str(deck), f"--path={FOLDER / 'untapped_row.gds'}", f"--run_dir={FOLDER / 'drc'}",
                       "--topcell=UNTAPPED_ROW", "--mp=2", "--no_density"], capture_output=True, text=True)
output = done.stdout + done.stderr
(FOLDER / "drc.log").write_text(output)
reports = list((FOLDER / "drc").glob("*.lyrdb"))
ran = "Executing rule LU.b" in "".join(path.read_text() for path in (FOLDER / "drc").glob("*.log"))
if "Total DRC Run time" not in output or not reports or not ran:
    raise SystemExit(f"the kit's DRC did not finish or did not run LU.b; see {FOLDER / 'drc.log'}")
violations = {}
for report in reports:
    database = rdb.ReportDatabase("untapped")
    database.load(str(report))
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        violations[rule] = violations.get(rule, 0) + 1
print("violations:", ", ".join(f"{rule} {count}" for rule, count in sorted(violations.items())) or "none")
