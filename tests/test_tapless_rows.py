import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import ROOT
from crivet.template import load

sys.path.insert(0, str(ROOT / "benches"))
import tapless_rows  # noqa: E402

HEIGHT = round(load(ROOT / "template.yaml").height * 1000)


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


def report(path, *rules):
    """A kit-style report database holding one marker for each rule named."""
    database = rdb.ReportDatabase("rows")
    top = database.create_cell("TAPLESS_ROWS")
    for rule in rules:
        database.create_item(top.rdb_id(), database.create_category(rule).rdb_id()).add_value(db.DBox(0, 0, 1, 1))
    database.save(str(path))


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
    extent = layout.cell(top).bbox_per_layer(layout.layer(189, 4))
    assert extent.width() > 40000
    assert extent.height() == 3 * HEIGHT


def test_missing_ties_are_caught(built, tmp_path):
    build, _ = built
    without_strip(build / "gds" / "INV_2.gds", "NO_PTIE", tmp_path, 0)
    without_strip(build / "gds" / "INV_2.gds", "NO_NTIE", tmp_path, HEIGHT)
    top = tapless_rows.rows(["NO_PTIE", "NO_NTIE"], tmp_path, tmp_path / "rows.gds")
    found = tapless_rows.latchup(tmp_path / "rows.gds", top, tmp_path)
    assert found.get("LU.b", 0) >= 1
    assert found.get("LU.a", 0) >= 1


def test_deck_time_out_is_reported(built, tmp_path, monkeypatch):
    build, _ = built

    def hang(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(tapless_rows.subprocess, "run", hang)
    top = tapless_rows.rows(["INV_2"], build / "gds", tmp_path / "rows.gds")
    with pytest.raises(tapless_rows.RowError, match="did not finish in 20 minutes"):
        tapless_rows.latchup(tmp_path / "rows.gds", top, tmp_path)


def test_second_run_drops_the_first_runs_reports(built, tmp_path, monkeypatch):
    build, _ = built
    old = tmp_path / "drc"
    old.mkdir()
    report(old / "rows_full.lyrdb", "LU.b")

    def clean_deck(command, **options):
        run = next(word.split("=", 1)[1] for word in command if word.startswith("--run_dir="))
        assert not list(tmp_path.joinpath("drc").glob("*.lyrdb")), "a report of the first run is still there"
        tmp_path.joinpath("drc").mkdir(exist_ok=True)
        report(f"{run}/rows_full.lyrdb")
        (tmp_path / "drc" / "rows_main.log").write_text("Executing rule LU.b\n")
        return subprocess.CompletedProcess(command, 0, "Rule LU.a: 0 error(s)\nTotal DRC Run time: 1 s\n", "")

    monkeypatch.setattr(tapless_rows.subprocess, "run", clean_deck)
    assert tapless_rows.main(["INV_2", "--gds", str(build / "gds"), "--folder", str(tmp_path)]) == 0
