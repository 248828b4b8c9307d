import os
import shutil
from pathlib import Path

import pytest

from crivet import function, lib

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


def job(tmp_path, netlist, **changes):
    """One transition point of INV_2 through A at the typical corner."""
    base = {"corner": TYP, "cell": "INV_2", "pins": ["A", "Y", "VDD", "VSS"], "netlist": netlist,
            "models": lib.models(TYP, PDK_ROOT), "pdk_root": PDK_ROOT, "kind": "transition", "output": "Y", "input": "A",
            "sense": "negative_unate", "side": {}, "side_number": 0, "rises_first": False, "slew": 0.1, "load": 0.0636,
            "i": 1, "j": 2, "folder": tmp_path / "run", "window": lib.window_ns(TYP, 0.0636, 0.1 / 0.6)}
    return {**base, **changes}


@pytest.mark.parametrize("corner, name", [
    ({"name": "typ", "vdd": 3.3, "temp": 25}, "crivet_typ_3p30V_25C"),
    ({"name": "slow", "vdd": 3.0, "temp": 125}, "crivet_slow_3p00V_125C"),
    ({"name": "fast", "vdd": 3.6, "temp": -40}, "crivet_fast_3p60V_m40C"),
])
def test_library_names(corner, name):
    assert lib.library_name(corner) == name


def test_corners_come_from_the_locked_limits():
    assert [(corner["name"], corner["vdd"], corner["temp"]) for corner in lib.corners(ROOT)] == [("typ", 3.3, 25), ("slow", 3.0, 125)]


@pytest.mark.parametrize("text, message", [(None, "unreadable"), ('kind = "cells"\n', "no \\[\\[corner\\]\\]"),
                                           ('[[corner]]\nname = "typ"\nvdd = 3.3\n', "lacks cap, hbt, process, res, temp"),
                                           ("[[corner\n", "unreadable")])
def test_bad_corner_lists_fail(tmp_path, text, message):
    (tmp_path / "signoff").mkdir()
    if text is not None:
        (tmp_path / lib.LIMITS).write_text(text)
    with pytest.raises(lib.CharacterisationError, match=message):
        lib.corners(tmp_path)


@pytest.mark.parametrize("first, second, expected", [
    (3.3 * 0.99, 3.3 * 0.001, True), (3.3 * 0.989, 0.0, False), (3.3, 3.3 * 0.011, False), (3.3, 3.3 * 0.0099, True),
])
def test_settled_within_one_percent_of_the_rail(first, second, expected):
    assert lib.settled({"final1": first, "final2": second}, True, 3.3) is expected
    assert lib.settled({"final1": second, "final2": first}, False, 3.3) is expected


def test_slowest_side_state_is_picked_in_either_order():
    slow = {"delay": 0.2, "slew": 0.1, "energy": 0.01}
    fast = {"delay": 0.1, "slew": 0.3, "energy": 0.02}
    assert lib.slowest([((0, 0), slow), ((0, 0), fast)])[(0, 0)] is slow
    assert lib.slowest([((0, 0), fast), ((0, 0), slow)])[(0, 0)] is slow
    assert lib.slowest([((0, 0), fast), ((0, 1), slow)]) == {(0, 0): fast, (0, 1): slow}


def test_max_step_follows_the_load_within_its_bounds():
    assert lib.max_step_ns(0.0) == 0.001
    assert lib.max_step_ns(0.01) == 0.003
    assert lib.max_step_ns(0.2) == 0.01


def test_a_transition_on_the_schematic(tmp_path):
    result = lib.run_transition(job(tmp_path, ROOT / "cells" / "INV_2" / "INV_2.cdl"))
    assert 0.05 < result["fall"]["delay"] < 0.5 and 0.05 < result["rise"]["delay"] < 0.5
    assert 0.005 < result["input_rise"] < 0.05


def test_an_output_that_does_not_settle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lib, "SETTLE_TRIES", 1)
    with pytest.raises(lib.CharacterisationError, match="did not settle"):
        lib.run_transition(job(tmp_path, ROOT / "cells" / "INV_2" / "INV_2.cdl", load=0.2, window=1.0))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(lib.CharacterisationError, match="ngspice failed"):
        lib.run_transition(job(tmp_path, tmp_path / "none.spice"))


def test_a_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt INV_2 A Y VDD VSS\nXN0 Y A VSS VSS sg13_hv_nmos w=2.0u l=\n.ends INV_2\n")
    with pytest.raises(lib.CharacterisationError):
        lib.run_transition(job(tmp_path, netlist))


def test_declared_pins_must_match_the_netlist(tmp_path):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "INV_2" / "INV_2.cdl", tmp_path / "build" / "extracted" / "INV_2.spice")
    assert len(lib.plan(tmp_path, ["INV_2"], tmp_path / "runs", PDK_ROOT)) == 2 * (2 + 25)
    (tmp_path / "cells" / "INV_2" / "cell.yaml").write_text("function:\n  Y: '!B'\n")
    with pytest.raises(lib.CharacterisationError, match="do not match"):
        lib.plan(tmp_path, ["INV_2"], tmp_path / "runs", PDK_ROOT)


def test_areas_come_from_the_lef(tmp_path):
    with pytest.raises(lib.CharacterisationError, match="missing"):
        lib.lef_areas(tmp_path)
    (tmp_path / "build" / "lef").mkdir(parents=True)
    (tmp_path / "build" / "lef" / "crivet.lef").write_text("MACRO INV_2\n  SIZE 2.400 BY 7.140 ;\nEND INV_2\nMACRO TAP\nEND TAP\n")
    with pytest.raises(lib.CharacterisationError, match="MACRO TAP has no SIZE"):
        lib.lef_areas(tmp_path)
    (tmp_path / "build" / "lef" / "crivet.lef").write_text("MACRO INV_2\n  SIZE 2.400 BY 7.140 ;\nEND INV_2\n")
    assert lib.lef_areas(tmp_path) == {"INV_2": 17.136}


def test_stale_views_go_and_a_clean_folder_is_no_error(tmp_path):
    lib.remove_stale(tmp_path)
    for path in ("build/lib/crivet_typ_3p30V_25C.lib", "build/verilog/crivet.v", "build/doc/cells/INV_2.rst", "build/lef/crivet.lef"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("old")
    lib.remove_stale(tmp_path)
    assert [path.name for path in (tmp_path / "build").rglob("*") if path.is_file()] == ["crivet.lef"]


def test_lib_in_a_folder_it_cannot_write_fails_in_one_line(tmp_path, monkeypatch, capsys):
    from crivet import views
    monkeypatch.setattr(lib, "characterise", lambda root, jobs, out: (_ for _ in ()).throw(PermissionError(13, "Permission denied", str(tmp_path / "build"))))
    monkeypatch.chdir(ROOT)
    assert views.main() == 1
    assert capsys.readouterr().err.strip() == f"crivet: {tmp_path / 'build'}: Permission denied"


GOOD_CORNER = 'name = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 25\nres = "typ"\ncap = "typ"\nhbt = "typ"\n'


@pytest.mark.parametrize("text, words", [
    (b"\xff\xfe[[corner]]", "unreadable"),
    (b'corner = "typ"\n', "array of tables"),
    (b"corner = [1]\n", "array of tables"),
    (b"[[corner]]\n" + GOOD_CORNER.replace('name = "typ"', "name = 5").encode(), "name = 5 is not a name"),
    (b"[[corner]]\n" + GOOD_CORNER.replace("vdd = 3.3", 'vdd = "3.3"').encode(), "vdd = '3.3' is not a number"),
    (b"[[corner]]\n" + GOOD_CORNER.replace("vdd = 3.3", "vdd = 0").encode(), "not a positive voltage"),
    (b"[[corner]]\n" + GOOD_CORNER.replace("temp = 25", 'temp = "hot"').encode(), "temp = 'hot' is not a number"),
    (b"[[corner]]\n" + GOOD_CORNER.encode() + b"[[corner]]\n" + GOOD_CORNER.encode(), "corner typ given twice"),
])
def test_garbled_corners_fail(tmp_path, text, words):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "crivet.limits.toml").write_bytes(text)
    with pytest.raises(lib.CharacterisationError, match=words):
        lib.corners(tmp_path)


def test_a_good_corner_is_read(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "crivet.limits.toml").write_text("[[corner]]\n" + GOOD_CORNER)
    assert lib.corners(tmp_path) == [TYP]
