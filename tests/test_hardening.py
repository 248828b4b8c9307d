import importlib.util
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from crivet import check

from conftest import ROOT, copy_project, read_only

DECK = ROOT / "rules" / "hardening.drc"
WORKERS = max(1, min(6, len(os.sched_getaffinity(0))))

spec = importlib.util.spec_from_file_location("hardening_layouts", ROOT / "tests" / "cases" / "hardening_layouts.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# the categories each case must raise, None for a pass
EXPECTED = {
    "clean": None,
    "drain_spacing_inside": None,
    "drain_spacing_past": {"drain_spacing"},
    "contact_gap_inside": None,
    "contact_gap_past": {"ring_contact_gap"},
    "contact_removed": {"ring_contact_gap"},
    "middle_strip_bare": {"ring_contact_gap"},
    "p_ring_open": {"n_activ_ring"},
    "p_ring_metal1_open": {"n_metal1_ring"},
    "n_ring_open": {"p_activ_ring"},
    "drain_inside_ring": None,
    # outside the Activ ring is outside the Metal1 ring over it
    "drain_outside_ring": {"n_activ_ring", "n_metal1_ring"},
    # one net, and every diffusion of it is on both lines
    "drains_shared": {"drain_spacing", "lines_shorted"},
    "quantizer_clean": None,
    "pmos_metal1_open": {"p_metal1_ring"},
    # a p+ ring is no n+ ring, so no Metal1 lies over an n+ ring either
    "pmos_in_p_ring": {"p_activ_ring", "p_metal1_ring"},
    "quantizer_contact_removed": {"ring_contact_gap"},
    "metal1_over_drains": {"n_metal1_ring", "p_metal1_ring"},
}
BROKEN = {
    "no_sb_label": "no label SB",
    "no_sq_label": "no label SQ",
    "missing_layout": "no layout",
    "garbled_layout": "cannot read",
    "missing_cell": "cannot read OTHER",
    "no_storage": "no storage nodes given",
    "half_pair": "storage names SB without RB",
    "sq_tied_to_ring": "storage node SQ is on one net with VDD",
}
# the storage nodes that cells/DFLAT_1/cell.yaml names
DFLAT_STORAGE = ["SB", "RB", "SQ", "RQ"]

FAKE_SIGNOFF = """#!/bin/sh
echo "$@" > signoff_arguments
echo "signoff 1.6c: crivet (cells, ihp-sg13g2)"
echo "$CRIVET_FAKE_VERDICT"
mkdir -p "$6" && printf '{"checks": {}}\n' > "$6/report.json"
exit "${CRIVET_FAKE_STATUS:-0}"
"""


def deck(gds, folder, storage, cell=cases.CELL):
    folder.mkdir(parents=True, exist_ok=True)
    report, summary = folder / "hardening.lyrdb", folder / "hardening.txt"
    done = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"cell={cell}",
                           "-rd", f"report={report}", "-rd", f"summary={summary}", "-rd", f"storage={','.join(storage)}"],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    return done.returncode, summary.read_text() if summary.exists() else "", report.exists()


def crivet_check(root, verdict, status=0, name="DFLAT_1"):
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PATH": f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}",
                   "CRIVET_FAKE_VERDICT": verdict, "CRIVET_FAKE_STATUS": str(status)}
    return subprocess.run([sys.executable, "-m", "crivet.cli", "check", name], cwd=root, capture_output=True,
                          text=True, env=environment, timeout=120, stdin=subprocess.DEVNULL)


def fake_project(folder, layout=None):
    """A project with the repository's cells, signoff configuration and deck, a stand-in signoff and one layout
    written as DFLAT_1, a case that labels SQ and RQ, because cells/DFLAT_1/cell.yaml names them."""
    root = copy_project(folder)
    shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copytree(ROOT / "rules", root / "rules")
    (root / "bin").mkdir()
    (root / "bin" / "signoff").write_text(FAKE_SIGNOFF)
    (root / "bin" / "signoff").chmod(0o755)
    if layout:
        (root / "build" / "gds").mkdir(parents=True)
        cases.write(layout, root / "build" / "gds", cell="DFLAT_1").rename(root / "build" / "gds" / "DFLAT_1.gds")
    return root


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every deck and crivet check run of this module, started together because KLayout takes seconds to start."""
    folder = tmp_path_factory.mktemp("hardening")
    named = [*EXPECTED, "no_sb_label", "no_sq_label", "sq_tied_to_ring"]
    layouts = {name: (cases.write(name, folder / "layouts"), cases.storage(name)) for name in named}
    clean = layouts["clean"][0]
    layouts["missing_layout"] = (folder / "layouts" / "missing.gds", cases.LINES)
    layouts["garbled_layout"] = (folder / "layouts" / "garbled.gds", cases.LINES)
    layouts["garbled_layout"][0].write_bytes(clean.read_bytes()[:300] + b"\0garbled")
    layouts["no_storage"] = (clean, [])
    layouts["half_pair"] = (layouts["quantizer_clean"][0], ["SB", "SQ", "RQ"])
    clean_project = fake_project(folder / "clean_project", "quantizer_clean")
    gap_project = fake_project(folder / "gap_project", "quantizer_contact_removed")
    inverter_project = fake_project(folder / "inverter_project")

    with ThreadPoolExecutor(WORKERS) as pool:
        started = {name: pool.submit(deck, gds, folder / "runs" / name, storage)
                   for name, (gds, storage) in layouts.items()}
        started["missing_cell"] = pool.submit(deck, clean, folder / "runs" / "missing_cell", cases.LINES, "OTHER")
        started["check_open"] = pool.submit(crivet_check, clean_project, "SIGNOFF OPEN crivet (not signed off)")
        started["check_ring_gap"] = pool.submit(crivet_check, gap_project, "SIGNOFF PARTIAL crivet (not signed off)")
        started["check_inverter"] = pool.submit(crivet_check, inverter_project, "SIGNOFF OPEN crivet (not signed off)",
                                                0, "INV_2")
        results = {name: future.result() for name, future in started.items()}
    results["signoff_arguments"] = (clean_project / "signoff_arguments").read_text().split()
    results["inverter_project"] = inverter_project
    return results


def counts(summary):
    return {line.split()[0]: int(line.split()[1]) for line in summary.splitlines()
            if len(line.split()) == 2 and line.split()[1].isdigit()}


# cases as drawn

@pytest.mark.parametrize("name, spacing", [("drain_spacing_inside", 2.005), ("drain_spacing_past", 1.995)])
def test_drain_spacing_cases_are_as_named(tmp_path, name, spacing):
    layout = db.Layout()
    layout.read(str(cases.write(name, tmp_path)))
    activ = db.Region(layout.top_cell().shapes(layout.layer(1, 0))).merged()
    nmos = sorted((box for box in (polygon.bbox() for polygon in activ.each()) if box.top == 1790), key=lambda box: box.left)
    assert (nmos[1].left - nmos[0].right) / 1000 == spacing


def contacts_on_strip(path, y):
    layout = db.Layout()
    layout.read(str(path))
    cuts = layout.top_cell().shapes(layout.layer(6, 0))
    return sorted(box.left / 1000 for box in (shape.bbox() for shape in cuts.each()) if box.center().y == round(y * 1000))


@pytest.mark.parametrize("name, band, widest", [
    ("contact_gap_inside", cases.NMOS_RING, 0.495), ("contact_gap_past", cases.NMOS_RING, 0.505),
    ("contact_removed", cases.NMOS_RING, 0.80), ("clean", cases.NMOS_RING, 0.32),
    ("quantizer_contact_removed", cases.PMOS_RING, 0.80), ("quantizer_clean", cases.PMOS_RING, 0.32),
])
def test_contact_gap_cases_are_as_named(tmp_path, name, band, widest):
    lefts = contacts_on_strip(cases.write(name, tmp_path), band[1] - cases.STRIP / 2)
    gaps = [round(second - first - cases.CONTACT, 3) for first, second in zip(lefts, lefts[1:])]
    assert max(gaps) == widest


def nm(um):
    return round(um * 1000)


def layers(path):
    """The merged shapes of the case's top cell by layer, and its labels by text."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {name: db.Region(top.shapes(layout.layer(*number))).merged()
              for name, number in cases.LAYERS.items() if not name.endswith(".label")}
    labels = {text.text.string: text.text.trans.disp for text in top.shapes(layout.layer(*cases.LAYERS["Metal1.label"])).each()}
    return shapes, labels


@pytest.mark.parametrize("name, inside", [("drain_inside_ring", True), ("drain_outside_ring", False)])
def test_drain_by_the_ring_is_as_named(tmp_path, name, inside):
    """The SB drain, the diffusion under the SB label, lies 0.21 um from the p+ ring, in its hole or outside it."""
    drawn, labels = layers(cases.write(name, tmp_path))
    at = labels["SB"]
    drain = (drawn["Activ"] - drawn["GatPoly"]).interacting(db.Region(db.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1)))
    ring = drawn["Activ"].not_interacting(drawn["GatPoly"]).interacting(db.Region(db.Box(0, 0, 1, 1)))
    assert (ring.count(), ring.holes().count(), drain.count()) == (1, 2, 1)
    assert (drain.inside(ring.holes()).count() == 1) is inside
    assert min(pair.distance() for pair in drain.separation_check(ring, 300).each()) == nm(cases.RING_SPACE)


def test_pmos_ring_of_the_p_plus_case_is_under_psd(tmp_path):
    drawn, _ = layers(cases.write("pmos_in_p_ring", tmp_path))
    top_strip = db.Region(cases.box(1.0, cases.PMOS_RING[1] - cases.STRIP, 2.0, cases.PMOS_RING[1]))
    assert (top_strip - drawn["pSD"]).is_empty()
    assert (top_strip - drawn["NWell"]).is_empty()


# the deck

@pytest.mark.parametrize("name", EXPECTED)
def test_case(runs, name):
    status, summary, report = runs[name]
    found = counts(summary)
    assert report, summary
    if EXPECTED[name] is None:
        assert (status, summary.splitlines()[-1]) == (0, "HARDENING PASS"), summary
        assert not any(found.values())
    else:
        assert status == 1, summary
        assert summary.splitlines()[-1].startswith("HARDENING FAIL"), summary
        assert {key for key, value in found.items() if value} == EXPECTED[name], summary


@pytest.mark.parametrize("name, nodes, diffusions", [
    ("clean", "SB, RB", "2 n+, 2 p+ in 4 rings"),
    ("quantizer_clean", "SB, RB, SQ, RQ", "2 n+, 2 p+ in 4 rings"),
    ("drain_outside_ring", "SB, RB", "2 n+, 2 p+ in 3 rings"),
])
def test_storage_diffusions_found(runs, name, nodes, diffusions):
    lines = runs[name][1].splitlines()
    assert f"storage nodes {nodes}" in lines
    assert f"storage diffusions {diffusions}" in lines


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input_fails(runs, name):
    status, summary, _ = runs[name]
    assert status == 2, summary
    assert summary.splitlines()[-1].startswith(f"HARDENING ERROR {BROKEN[name]}"), summary


# the summary as crivet check reads it

@pytest.mark.parametrize("name", EXPECTED)
def test_summary_read(runs, name):
    passed, violations, _ = check.summary(runs[name][1])
    assert passed == (EXPECTED[name] is None)
    assert (violations > 0) == (EXPECTED[name] is not None)


@pytest.mark.parametrize("name", BROKEN)
def test_summary_of_broken_input_fails(runs, name):
    with pytest.raises(check.CheckError, match=BROKEN[name]):
        check.summary(runs[name][1])


@pytest.mark.parametrize("text, words", [
    ("", "empty summary"),
    ("cell PAIR\ndrain_spacing 0\n", "not in a result"),
    ("cell PAIR\ndrain_spacing 0\nsomething else\nHARDENING PASS\n", "unknown line"),
    ("cell PAIR\ndrain_spacing 1\nHARDENING PASS\n", "counts 1 violations"),
    ("cell PAIR\ndrain_spacing 2\nHARDENING FAIL 1 violations\n", "counts 2 violations"),
    ("cell PAIR\nstorage transistors 2 NMOS, 2 PMOS in 2 rings\nHARDENING PASS\n", "unknown line"),
    ("cell PAIR\nstorage nodes\nHARDENING PASS\n", "unknown line"),
])
def test_garbled_summary_fails(text, words):
    with pytest.raises(check.CheckError, match=words):
        check.summary(text)


# crivet check

def test_check_passes_on_signoff_open(runs):
    done = runs["check_open"]
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "SIGNOFF OPEN crivet (not signed off)" in lines
    assert lines[-1] == "HARDENING PASS"


def test_check_fails_on_signoff_fail(tmp_path, monkeypatch):
    root = fake_project(tmp_path / "project")
    monkeypatch.setenv("PATH", f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CRIVET_FAKE_VERDICT", "SIGNOFF FAIL crivet")
    monkeypatch.setenv("CRIVET_FAKE_STATUS", "1")
    monkeypatch.setattr(check, "harden", lambda root, name: (True, ["cell DFLAT_1", "layout x", "HARDENING PASS"], None))
    printed = []
    assert check.run(root, "DFLAT_1", ["typ", "slow"], printed.append) is False
    assert printed[1:] == ["SIGNOFF FAIL crivet", "HARDENING PASS"]


def test_check_fails_on_a_violation(runs):
    done = runs["check_ring_gap"]
    assert done.returncode == 1, done.stdout + done.stderr
    assert "storage nodes SB, RB, SQ, RQ" in done.stdout.splitlines()
    assert "ring_contact_gap 1" in done.stdout.splitlines()
    assert "HARDENING FAIL 1 violations" in done.stdout.splitlines()


def test_check_on_a_cell_without_storage_nodes_follows_signoff(runs):
    done = runs["check_inverter"]
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines()[-2:] == [
        "SIGNOFF OPEN crivet (not signed off)",
        "hardening: no storage pair to check in INV_2, because cells/INV_2/cell.yaml names no storage nodes; "
        "the deck is not run"]
    assert not (runs["inverter_project"] / "build" / "check" / "INV_2" / "INV_2.txt").exists()


@pytest.mark.parametrize("verdict, status, passed", [("SIGNOFF PARTIAL crivet (not signed off)", 0, True),
                                                     ("SIGNOFF FAIL crivet", 1, False)])
def test_check_without_storage_nodes_takes_signoffs_status(tmp_path, monkeypatch, verdict, status, passed):
    root = fake_project(tmp_path / "project")
    monkeypatch.setenv("PATH", f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CRIVET_FAKE_VERDICT", verdict)
    monkeypatch.setenv("CRIVET_FAKE_STATUS", str(status))
    monkeypatch.setattr(check, "harden", lambda *args, **kwargs: pytest.fail("the deck ran on INV_2"))
    printed = []
    assert check.run(root, "INV_2", ["typ"], printed.append) is passed
    assert printed[1:] == [verdict, check.no_storage("INV_2")]


def test_check_passes_the_storage_nodes_of_the_cell(tmp_path, monkeypatch):
    root = fake_project(tmp_path / "project", "quantizer_clean")
    commands = []

    def deck_stand_in(command, **kwargs):
        commands.append(command)
        summary = next(word.split("=", 1)[1] for word in command if word.startswith("summary="))
        Path(summary).write_text("cell DFLAT_1\nlayout x\nstorage nodes SB, RB, SQ, RQ\nHARDENING PASS\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(check.subprocess, "run", deck_stand_in)
    assert check.harden(root, "DFLAT_1")[0]
    assert commands[0][-2:] == ["-rd", f"storage={','.join(DFLAT_STORAGE)}"]
    assert check.storage_nodes(ROOT, "DFLAT_1") == DFLAT_STORAGE


def test_a_garbled_storage_key_fails_the_check(tmp_path):
    root = fake_project(tmp_path / "project")
    (root / "cells" / "DFLAT_1" / "cell.yaml").write_text("role: latch\nstorage: SB\n")
    with pytest.raises(check.CheckError, match="cells/DFLAT_1/cell.yaml: 'storage' must list"):
        check.harden(root, "DFLAT_1")


def test_check_asks_signoff_for_the_drawn_and_model_checks(runs):
    assert runs["signoff_arguments"] == ["run", "signoff/crivet.toml", "--only",
                                         "drc,abutment,lvs,pex,lef,original,logic,liberty,arcs",
                                         "--out", "build/check/DFLAT_1/signoff"]


def test_check_without_a_layout_fails(tmp_path):
    root = fake_project(tmp_path / "project")
    done = crivet_check(root, "SIGNOFF OPEN crivet (not signed off)")
    assert done.returncode == 1
    assert done.stdout.splitlines()[-1] == ("HARDENING ERROR build/gds/DFLAT_1.gds: no layout of DFLAT_1; "
                                            "build it with 'crivet cell DFLAT_1'")


@pytest.mark.parametrize("verdict, status, passed", [
    ("SIGNOFF PARTIAL crivet (not signed off)", 0, True),
    ("SIGNOFF OPEN crivet (not signed off)", 0, True),
    ("SIGNOFF FAIL crivet", 1, False),
    ("SIGNOFF ERROR crivet: cannot read", 2, False),
    ("SIGNOFF PARTIAL crivet (not signed off)", 3, False),
])
def test_signoff_verdict(tmp_path, monkeypatch, verdict, status, passed):
    root = fake_project(tmp_path / "project")
    monkeypatch.setenv("PATH", f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CRIVET_FAKE_VERDICT", verdict)
    monkeypatch.setenv("CRIVET_FAKE_STATUS", str(status))
    printed = []
    assert check.signoff(root, "DFLAT_1", ["typ"], printed.append) is passed
    assert verdict in printed


def test_signoff_without_a_verdict_fails(tmp_path, monkeypatch):
    root = fake_project(tmp_path / "project")
    monkeypatch.setenv("PATH", f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("CRIVET_FAKE_VERDICT", "Traceback (most recent call last)")
    with pytest.raises(check.CheckError, match="no verdict"):
        check.signoff(root, "DFLAT_1", ["typ"], lambda line: None)


def test_unknown_corner_fails(tmp_path):
    root = fake_project(tmp_path / "project")
    with pytest.raises(check.CheckError, match="corner fast is not in"):
        check.run(root, "DFLAT_1", ["typ", "fast"], lambda line: None)


def test_unknown_cell_fails(tmp_path):
    root = fake_project(tmp_path / "project")
    with pytest.raises(check.CheckError, match="NAND9 is not in"):
        check.run(root, "NAND9", ["typ"], lambda line: None)


def test_open_items_of_the_cell_at_the_chosen_corners(tmp_path):
    report = tmp_path / "report.json"
    items = {"drc": {"items": [{"name": "DFLAT_1", "status": "fail", "text": "M1.b"},
                               {"name": "INV_2", "status": "fail", "text": "M1.a"}]},
             "arcs": {"items": [{"name": "DFLAT_1/slow/D", "status": "pending", "text": "slow"},
                                {"name": "DFLAT_1/typ/D", "status": "pending", "text": "typical"},
                                {"name": "DFLAT_1/typ/CLK", "status": "pass", "text": "met"}]},
             "lef": {}}
    report.write_text(json.dumps({"verdict": "OPEN", "checks": items}))
    assert check.cell_items(report, "DFLAT_1", ["typ"], {"typ", "slow"}) == [
        "  fail drc DFLAT_1: M1.b", "  pending arcs DFLAT_1/typ/D: typical"]
    assert check.cell_items(report, "DFLAT_1", ["slow"], {"typ", "slow"}) == [
        "  fail drc DFLAT_1: M1.b", "  pending arcs DFLAT_1/slow/D: slow"]


@pytest.mark.parametrize("text, words", [(None, "signoff wrote no"), ("{\"checks\": ", "unreadable report"),
                                         ("{\"verdict\": \"OPEN\"}", "unreadable report"),
                                         ("{\"checks\": {\"drc\": {\"items\": [3]}}}", "an item of drc is not a table")])
def test_a_missing_or_garbled_report_fails(tmp_path, text, words):
    report = tmp_path / "report.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(check.CheckError, match=words):
        check.cell_items(report, "DFLAT_1", ["typ"], {"typ", "slow"})


def test_read_only_build_folder_of_check(tmp_path):
    root = fake_project(tmp_path / "project", "quantizer_clean")
    build = root / "build"
    command, restore = read_only(build, [sys.executable, "-m", "crivet.cli"])
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PATH": f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}",
                   "CRIVET_FAKE_VERDICT": "SIGNOFF OPEN crivet (not signed off)"}
    try:
        done = subprocess.run([*command, "check", "DFLAT_1"], cwd=root, capture_output=True, text=True, env=environment,
                              timeout=120, stdin=subprocess.DEVNULL)
    finally:
        restore()
    assert done.returncode == 1 and "Traceback" not in done.stderr, done.stderr
    last = done.stdout.splitlines()[-1]
    assert last.startswith(f"HARDENING ERROR cannot write {build}") and "Read-only file system" in last, last


def test_a_corner_key_that_is_no_table_fails(tmp_path):
    root = fake_project(tmp_path / "project")
    config = root / "signoff" / "crivet.toml"
    config.write_text("corner = 5\n")
    with pytest.raises(check.CheckError, match="'corner' must be an array of tables"):
        check.known_corners(root)


def test_corner_names_are_taken_without_spaces(tmp_path, monkeypatch):
    root = fake_project(tmp_path / "project")
    monkeypatch.chdir(root)
    seen = []
    monkeypatch.setattr(check, "run", lambda root, name, chosen: seen.append(chosen) or True)
    assert check.main("DFLAT_1", "typ, slow") == 0
    assert seen == [["typ", "slow"]]
