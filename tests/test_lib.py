import os
import re
import shutil
from pathlib import Path

import pytest

from crivet import function, lib, liberty
from test_liberty import sta_complaints, yosys_complaints

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


def job(tmp_path, netlist, **changes):
    """One transition point of INV_2 through A at the typical corner."""
    base = {"corner": TYP, "cell": "INV_2", "pins": ["A", "Y", "VDD", "VSS"], "netlist": netlist,
            "models": lib.models(TYP, PDK_ROOT), "pdk_root": PDK_ROOT, "kind": "transition", "output": "Y", "input": "A",
            "sense": "negative_unate", "side": {}, "side_number": 0, "rises_first": False, "slew": 0.1, "load": 0.0636,
            "i": 1, "j": 2, "folder": tmp_path / "run", "window": lib.window_ns(TYP, 0.0636)}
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


@pytest.mark.parametrize("load, slew, step", [
    (0.0, 0.02, 0.001), (0.01, 0.1, 0.003), (0.01, 2.0, 0.003), (0.05, 2.0, 0.013), (0.002, 10.0, 0.01), (0.002, 30.0, 0.03),
    (0.2, 0.02, 0.05), (1.0, 10.0, 0.05),
])
def test_max_step_follows_the_load_and_the_slew_within_its_bounds(load, slew, step):
    assert lib.max_step_ns(load, slew) == step


@pytest.mark.parametrize("fastest, step, expected", [(0.0501, 0.005, True), (0.0499, 0.005, False), (0.008, 0.001, True),
                                                     (0.008, 0.0011, False)])
def test_a_step_resolves_the_faster_edge(fastest, step, expected):
    assert lib.resolved({"slew1": fastest * 1e-9, "slew2": 1e-9}, step) is expected
    assert lib.resolved({"slew1": 1e-9, "slew2": fastest * 1e-9}, step) is expected


QUIET = {"delay1": 1e-10, "delay2": 1.2e-10, "slew1": 2e-10, "slew2": 2.2e-10, "supply1": -1e-13, "supply2": -1e-13,
         "input1": 5e-14, "input2": -5e-14, "final1": 0.0, "final2": 3.3, "still": -1e-12}


def canned(monkeypatch, *runs):
    """ngspice replaced by the measurements of runs, one a run; the decks it was given are returned."""
    decks = []

    def run(folder, deck, pdk_root):
        decks.append(deck)
        return {**QUIET, **runs[len(decks) - 1]}

    monkeypatch.setattr(lib, "ngspice", run)
    return decks


def steps(decks):
    return [float(re.search(r"^\.tran 1p \S+ 0 ([\d.]+)n$", deck, re.M).group(1)) for deck in decks]


def test_a_fast_output_is_run_again_with_a_finer_step(tmp_path, monkeypatch):
    decks = canned(monkeypatch, {"slew1": 1e-11}, {"slew1": 1e-11})
    result = lib.run_transition(job(tmp_path, "none.spice", load=0.01))
    assert steps(decks) == [0.003, 0.001]
    assert result["fall"]["slew"] == pytest.approx(0.01)
    decks = canned(monkeypatch, {"slew2": 3.0001e-11})
    lib.run_transition(job(tmp_path, "none.spice", load=0.01))
    assert steps(decks) == [0.003]


def test_an_edge_that_a_finer_step_still_misses_fails(tmp_path, monkeypatch):
    decks = canned(monkeypatch, {"slew1": 1e-10}, {"slew1": 4e-11})
    with pytest.raises(lib.CharacterisationError, match="5 ps cuts the output's 40 ps edge into fewer than 10"):
        lib.run_transition(job(tmp_path, "none.spice", load=0.2))
    assert steps(decks) == [0.05, 0.005]


def test_an_unsettled_output_gets_a_longer_window(tmp_path, monkeypatch):
    decks = canned(monkeypatch, {"final2": 3.3 * 0.98}, {})
    lib.run_transition(job(tmp_path, "none.spice", window=4.0))
    assert len(decks) == 2
    assert [float(re.search(r"\.tran 1p ([\d.]+)n", deck).group(1)) for deck in decks] == pytest.approx(
        [0.5 + 2 * (0.1 / 0.6 + window) + 0.01 for window in (4.0, 8.0)])


@pytest.mark.parametrize("delay, good", [(-0.499e-9, True), (-0.501e-9, False), (0.0, True)])
def test_a_delay_may_be_negative_up_to_the_start_of_the_input_edge(tmp_path, monkeypatch, delay, good):
    for edge in ("delay1", "delay2"):
        canned(monkeypatch, {edge: delay})
        if good:
            assert lib.run_transition(job(tmp_path, "none.spice", slew=0.6))["fall" if edge == "delay1" else "rise"]["delay"] \
                == pytest.approx(delay * 1e9)
        else:
            with pytest.raises(lib.CharacterisationError, match=f"edge {edge[-1]} gave delay"):
                lib.run_transition(job(tmp_path, "none.spice", slew=0.6))


def test_a_missing_measurement_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lib, "ngspice", lambda folder, deck, pdk_root: {name: value for name, value in QUIET.items()
                                                                        if name != "slew2"})
    with pytest.raises(lib.CharacterisationError, match="no slew2"):
        lib.run_transition(job(tmp_path, "none.spice"))


def test_a_transition_on_the_schematic(tmp_path):
    result = lib.run_transition(job(tmp_path, ROOT / "cells" / "INV_2" / "INV_2.cdl"))
    assert 0.05 < result["fall"]["delay"] < 0.5 and 0.05 < result["rise"]["delay"] < 0.5
    assert 0.005 < result["input_rise"] < 0.05


def test_an_output_that_does_not_settle_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lib, "SETTLE_TRIES", 1)
    with pytest.raises(lib.CharacterisationError, match="did not settle"):
        lib.run_transition(job(tmp_path, ROOT / "cells" / "INV_2" / "INV_2.cdl", load=0.2, window=0.5))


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
    assert len(lib.plan(tmp_path, ["INV_2"], tmp_path / "runs", PDK_ROOT)) == 2 * (2 + len(lib.SLEWS) * len(lib.LOADS))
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


# timing groups

def test_an_arc_is_split_by_the_sense_its_side_states_give():
    mux = function.load(ROOT, "MUX2_1")
    found = {(pin, sense): (when, sides) for _, pin, sense, when, sides in lib.groups(mux)}
    assert found == {("A0", "positive_unate"): ("!S", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
                     ("A1", "positive_unate"): ("S", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
                     ("S", "positive_unate"): ("!A0&A1", [{"A0": 0, "A1": 1}]),
                     ("S", "negative_unate"): ("A0&!A1", [{"A0": 1, "A1": 0}])}
    assert lib.groups(function.load(ROOT, "INV_2")) == [("Y", "A", "negative_unate", "", [{}])]
    gate = function.CellFunction("AND", functions={"Y": "A&B"})
    assert lib.groups(gate)[0] == ("Y", "A", "positive_unate", "B", [{"B": 1}])


def test_a_group_whose_shared_pins_admit_another_lists_its_states():
    parity = function.CellFunction("XOR3", functions={"Y": "A^B^C"})
    found = {sense: when for _, pin, sense, when, _ in lib.groups(parity) if pin == "A"}
    assert found == {"positive_unate": "!B&!C | B&C", "negative_unate": "!B&C | B&!C"}
    members = [{"B": 0, "C": 0, "D": 0}, {"B": 0, "C": 1, "D": 1}]
    assert lib.condition(members, [{"B": 0, "C": 0, "D": 1}]) == "!B&!C&!D | !B&C&D"
    assert lib.condition(members, [{"B": 1, "C": 0, "D": 1}]) == "!B"


def mux_project(tmp_path):
    """A project whose INV_2 and MUX2_1 netlists are their schematics, with a LEF of their areas."""
    root = tmp_path / "project"
    for name in ("TAP", "FILL_1", "INV_2", "MUX2_1"):
        shutil.copytree(ROOT / "cells" / name, root / "cells" / name)
    (root / "cells" / "library.yaml").write_text("cells: [TAP, FILL_1, INV_2, MUX2_1]\n")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "lef").mkdir(parents=True)
    for name in ("INV_2", "MUX2_1"):
        shutil.copy(ROOT / "cells" / name / f"{name}.cdl", root / "build" / "extracted" / f"{name}.spice")
    (root / "build" / "lef" / "crivet.lef").write_text("".join(
        f"MACRO {name}\n  SIZE {width} BY 7.140 ;\nEND {name}\n"
        for name, width in (("TAP", 0.48), ("FILL_1", 0.48), ("INV_2", 2.4), ("MUX2_1", 6.72))))
    return root


def figures(job):
    """Made-up figures in which side state 1 is the slower where i + j is odd, and side state 0 elsewhere."""
    slower = (job["i"] + job["j"] + job["side_number"]) % 2 == 0
    delay = 0.1 + 0.01 * job["i"] + 0.02 * job["j"] + (0.005 if slower else 0.0)
    return {edge: {"delay": delay + shift, "slew": 2 * delay + shift, "energy": delay / 10 + shift}
            for edge, shift in (("rise", 0.0), ("fall", 0.001))} | {"input_rise": 0.005 + job["side_number"] * 0.001,
                                                                     "input_fall": 0.004}


def synthetic(root):
    jobs = lib.plan(root, ["TAP", "FILL_1", "INV_2", "MUX2_1"], root / "runs", PDK_ROOT)
    results = [{"power": 1.0 + number} if job["kind"] == "leakage" else figures(job) for number, job in enumerate(jobs)]
    return jobs, results


def test_mux_runs_every_side_state_of_every_arc(tmp_path):
    root = mux_project(tmp_path)
    jobs = lib.plan(root, ["MUX2_1"], tmp_path / "runs", PDK_ROOT)
    assert len(jobs) == 2 * (8 + 6 * len(lib.SLEWS) * len(lib.LOADS))
    sides = {(job["input"], function.when(job["side"]), job["rises_first"]) for job in jobs if job["kind"] == "transition"}
    assert sides == {("A0", "!A1&!S", True), ("A0", "A1&!S", True), ("A1", "!A0&S", True), ("A1", "A0&S", True),
                     ("S", "!A0&A1", True), ("S", "A0&!A1", False)}


def test_each_group_takes_the_slower_of_its_side_states_at_each_point(tmp_path):
    root = mux_project(tmp_path)
    jobs, results = synthetic(root)
    library = lib.assemble(root, ["TAP", "FILL_1", "INV_2", "MUX2_1"], lib.corners(root)[0], jobs, results)
    mux = library["cells"][3]
    output = mux["pins"][3]
    assert [(arc["related"], arc["sense"], arc["when"]) for arc in output["timing"]] == [
        ("A0", "positive_unate", "!S"), ("A1", "positive_unate", "S"), ("S", "positive_unate", "!A0&A1"),
        ("S", "negative_unate", "A0&!A1")]
    assert [(power["related"], power["when"]) for power in output["power"]] == [
        ("A0", "!S"), ("A1", "S"), ("S", "!A0&A1"), ("S", "A0&!A1")]
    # A0 covers two side states: the slower one differs from point to point
    rows = output["timing"][0]["cell_rise"]
    assert rows[0][0] == pytest.approx(0.105) and rows[0][1] == pytest.approx(0.125)
    assert rows[1][0] == pytest.approx(0.115) and rows[1][1] == pytest.approx(0.135)
    assert output["timing"][0]["rise_transition"][0][1] == pytest.approx(0.25)
    assert output["power"][0]["rise_power"][0][1] == pytest.approx(0.0125)
    # each S group has one side state: side 0 is the slower at (0, 0), side 1 at (0, 1)
    assert output["timing"][2]["cell_fall"][0][:2] == pytest.approx([0.106, 0.121])
    assert output["timing"][3]["cell_fall"][0][:2] == pytest.approx([0.101, 0.126])
    assert [pin["rise_capacitance"] for pin in mux["pins"][:3]] == pytest.approx([0.006, 0.006, 0.006])
    assert library["cells"][2]["pins"][1]["timing"][0]["when"] == ""
    path = tmp_path / "assembled.lib"
    path.write_text(liberty.write(library))
    timing = liberty.read(path).child("cell", "MUX2_1").child("pin", "Y").children("timing")
    assert [group.get("when") for group in timing] == ["!S", "S", "!A0&A1", "A0&!A1"]
    assert sta_complaints(path) == [] and yosys_complaints(path) == []


def test_a_group_short_of_runs_fails(tmp_path):
    root = mux_project(tmp_path)
    jobs, results = synthetic(root)
    gone = next(number for number, job in enumerate(jobs) if job.get("input") == "S" and job["side_number"] == 1
                and job["corner"]["name"] == "typ")
    short = len(lib.SLEWS) * len(lib.LOADS) - 1
    with pytest.raises(lib.CharacterisationError, match=f"S to Y when A0&!A1 at typ: {short} runs for 1 side states"):
        lib.assemble(root, ["TAP", "FILL_1", "INV_2", "MUX2_1"], lib.corners(root)[0], jobs[:gone] + jobs[gone + 1:],
                     results[:gone] + results[gone + 1:])


def test_mux_select_on_the_schematic_follows_or_opposes_by_side_state(tmp_path):
    root = mux_project(tmp_path)
    jobs = [job for job in lib.plan(root, ["MUX2_1"], tmp_path / "runs", PDK_ROOT)
            if job.get("input") == "S" and (job["i"], job["j"], job["corner"]["name"]) == (1, 1, "typ")]
    following, opposing = (lib.run_transition(job) for job in jobs)
    for result in (following, opposing):
        for edge in ("rise", "fall"):
            assert 0.1 < result[edge]["delay"] < 1.0 and 0.02 < result[edge]["slew"] < 0.5
    # through the select inverter, the opposing side is the slower on a rising output
    assert opposing["rise"]["delay"] > following["rise"]["delay"]


def test_a_run_stopped_on_its_time_step_is_run_once_more_with_another_step(tmp_path, monkeypatch):
    steps = []

    def run(folder, deck, pdk_root):
        steps.append(float(re.search(r"^\.tran 1p \S+ 0 (\S+)n$", deck, re.M)[1]))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 3.5e-08\n")
        raise lib.CharacterisationError(f"{folder}/run.log: ngspice failed (exit 1)")
    monkeypatch.setattr(lib, "ngspice", run)
    with pytest.raises(lib.CharacterisationError, match="ngspice failed"):
        lib.run_transition(job(tmp_path, tmp_path / "INV_2.spice"))
    assert steps == [lib.max_step_ns(0.0636, 0.1), round(lib.max_step_ns(0.0636, 0.1) * 0.75, 4)]
