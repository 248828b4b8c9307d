import importlib.util
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db
import pytest

from crivet import check

from conftest import ROOT, copy_project

DECK = ROOT / "rules" / "hardening.drc"
WORKERS = max(1, min(6, len(os.sched_getaffinity(0))))

spec = importlib.util.spec_from_file_location("hardening_layouts", ROOT / "tests" / "cases" / "hardening_layouts.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# the category each case must raise, None for a pass
EXPECTED = {
    "clean": None,
    "drain_spacing_inside": None,
    "drain_spacing_past": "drain_spacing",
    "contact_gap_inside": None,
    "contact_gap_past": "ring_contact_gap",
    "contact_removed": "ring_contact_gap",
    "middle_strip_bare": "ring_contact_gap",
    "activ_ring_open": "nmos_activ_ring",
    "metal1_ring_open": "nmos_metal1_ring",
    "n_activ_ring_open": "pmos_activ_ring",
}
BROKEN = {
    "no_sb_label": "no label SB",
    "missing_layout": "no layout",
    "garbled_layout": "cannot read",
    "missing_cell": "cannot read OTHER",
}

FAKE_SIGNOFF = """#!/bin/sh
echo "$@" > signoff_arguments
echo "signoff 1.6c: crivet (cells, ihp-sg13g2)"
echo "$CRIVET_FAKE_VERDICT"
exit "${CRIVET_FAKE_STATUS:-0}"
"""


def deck(gds, folder, cell=cases.CELL):
    folder.mkdir(parents=True, exist_ok=True)
    report, summary = folder / "hardening.lyrdb", folder / "hardening.txt"
    done = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"cell={cell}",
                           "-rd", f"report={report}", "-rd", f"summary={summary}"],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    return done.returncode, summary.read_text() if summary.exists() else "", report.exists()


def crivet_check(root, verdict, status=0):
    environment = {**os.environ, "PYTHONPATH": str(ROOT), "PATH": f"{root / 'bin'}{os.pathsep}{os.environ['PATH']}",
                   "CRIVET_FAKE_VERDICT": verdict, "CRIVET_FAKE_STATUS": str(status)}
    return subprocess.run([sys.executable, "-m", "crivet.cli", "check", "DFLAT_1"], cwd=root, capture_output=True,
                          text=True, env=environment, timeout=120, stdin=subprocess.DEVNULL)


def fake_project(folder, layout=None):
    """A project with the repository's cells, signoff configuration and deck, a stand-in signoff and one layout."""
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
    layouts = {name: cases.write(name, folder / "layouts") for name in [*EXPECTED, "no_sb_label"]}
    layouts["missing_layout"] = folder / "layouts" / "missing.gds"
    layouts["garbled_layout"] = folder / "layouts" / "garbled.gds"
    layouts["garbled_layout"].write_bytes(layouts["clean"].read_bytes()[:300] + b"\0garbled")
    clean_project = fake_project(folder / "clean_project", "clean")
    gap_project = fake_project(folder / "gap_project", "contact_gap_past")

    with ThreadPoolExecutor(WORKERS) as pool:
        started = {name: pool.submit(deck, gds, folder / "runs" / name) for name, gds in layouts.items()}
        started["missing_cell"] = pool.submit(deck, layouts["clean"], folder / "runs" / "missing_cell", "OTHER")
        started["check_open"] = pool.submit(crivet_check, clean_project, "SIGNOFF OPEN crivet (not signed off)")
        started["check_ring_gap"] = pool.submit(crivet_check, gap_project, "SIGNOFF PARTIAL crivet (not signed off)")
        results = {name: future.result() for name, future in started.items()}
    results["signoff_arguments"] = (clean_project / "signoff_arguments").read_text().split()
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


@pytest.mark.parametrize("name, widest", [("contact_gap_inside", 0.495), ("contact_gap_past", 0.505),
                                          ("contact_removed", 0.80), ("clean", 0.32)])
def test_contact_gap_cases_are_as_named(tmp_path, name, widest):
    lefts = contacts_on_strip(cases.write(name, tmp_path), cases.NMOS_RING[1] - cases.STRIP / 2)
    gaps = [round(second - first - cases.CONTACT, 3) for first, second in zip(lefts, lefts[1:])]
    assert max(gaps) == widest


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
        assert {key for key, value in found.items() if value} == {EXPECTED[name]}, summary


def test_storage_transistors_found(runs):
    assert "storage transistors 2 NMOS, 2 PMOS in 2 rings" in runs["clean"][1]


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
    assert "ring_contact_gap 1" in done.stdout.splitlines()
    assert "HARDENING FAIL 1 violations" in done.stdout.splitlines()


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
