import os
import shutil
import time

import pytest

from crivet import netlists

from conftest import ROOT, copy_project

NAME = "DFLAT_1"


@pytest.fixture
def project(built, tmp_path):
    """A project with the session's layouts and signoff's configuration, and no extracted netlist yet."""
    root = copy_project(tmp_path / "project")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copytree(built[0] / "gds", root / "build" / "gds")
    return root


@pytest.fixture
def current(extracted, tmp_path):
    """A copy of the session's project with DFLAT_1's netlist as extraction wrote it, newer than its layout."""
    return shutil.copytree(extracted, tmp_path / "current", symlinks=True)


def netlist(root):
    return root / "build" / "extracted" / f"{NAME}.spice"


def cut(path, share=0.6):
    """The first share of the netlist's lines with .ends added, as a cut file looks."""
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * share)] + [f".ends {NAME}"]) + "\n")


def newer(path):
    later = time.time() + 10
    os.utime(path, (later, later))


def test_a_missing_netlist_is_extracted_with_its_digest(project):
    printed = []
    path = netlists.current(project, NAME, printed.append)
    assert path == netlist(project)
    assert printed == [f"build/extracted/{NAME}.spice missing: signoff extract {NAME}"]
    assert netlists.digest_path(path).read_text().split() == [netlists.digest(path), path.name]
    assert netlists.ports(path, NAME) == ["D", "CLK", "Q", "VDD", "VSS"]


def test_a_current_netlist_is_taken_as_it_is(current):
    path = netlist(current)
    made = path.stat().st_mtime_ns
    printed = []
    assert netlists.current(current, NAME, printed.append) == path
    assert printed == [] and path.stat().st_mtime_ns == made


def test_a_cut_netlist_is_refused(current):
    path = netlist(current)
    cut(path)
    text = path.read_text()
    with pytest.raises(netlists.NetlistError, match=f"^build/extracted/{NAME}.spice differs from the netlist that "
                                                    "signoff extract wrote; delete it to extract again$"):
        netlists.current(current, NAME)
    assert path.read_text() == text


def test_a_newer_layout_extracts_again(current):
    path = netlist(current)
    whole = path.read_text()
    cut(path)
    newer(current / "build" / "gds" / f"{NAME}.gds")
    printed = []
    netlists.current(current, NAME, printed.append)
    assert printed == [f"build/extracted/{NAME}.spice older than build/gds/{NAME}.gds: signoff extract {NAME}"]
    assert path.read_text() == whole


def test_a_newer_schematic_or_a_lost_digest_makes_the_netlist_stale(current):
    path = netlist(current)
    assert netlists.stale(current, NAME) is None
    newer(current / "cells" / NAME / f"{NAME}.cdl")
    assert netlists.stale(current, NAME) == f"older than cells/{NAME}/{NAME}.cdl"
    netlists.digest_path(path).unlink()
    assert netlists.stale(current, NAME) == "without a digest"
    path.unlink()
    assert netlists.stale(current, NAME) == "missing"


def test_a_garbled_digest_fails(current):
    path = netlist(current)
    netlists.digest_path(path).write_text("")
    with pytest.raises(netlists.NetlistError, match=f"build/extracted/{NAME}.spice.sha256: unreadable digest \\(empty\\)"):
        netlists.current(current, NAME)


def test_no_layout_to_extract_fails(project):
    (project / "build" / "gds" / f"{NAME}.gds").unlink()
    with pytest.raises(netlists.NetlistError, match=f"build/gds/{NAME}.gds: no layout of {NAME} to extract"):
        netlists.current(project, NAME)


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(netlists.NetlistError, match="signoff is not on PATH"):
        netlists.extract(tmp_path, ["INV_2"])


def test_ports_need_the_subcircuit(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt INV_4 A Y VDD VSS\n.ends INV_4\n")
    with pytest.raises(netlists.NetlistError, match="no .subckt INV_2"):
        netlists.ports(path, "INV_2")
    assert netlists.ports(ROOT / "cells" / "INV_2" / "INV_2.cdl", "INV_2") == ["A", "Y", "VDD", "VSS"]


def test_a_digest_that_is_not_text_fails(current):
    path = netlist(current)
    netlists.digest_path(path).write_bytes(b"\xff\xfe\x00")
    with pytest.raises(netlists.NetlistError, match=r"unreadable digest \(not text\)"):
        netlists.current(current, NAME)
