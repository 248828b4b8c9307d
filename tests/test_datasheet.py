import os
import shutil
from pathlib import Path

import pytest

from crivet import datasheet, function, lib, liberty, verilog
from test_liberty import with_mux

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


def mux_group(bases, edit=None):
    """MUX2_1 of the sample library, each timing group shifted to its base delay, as read back from Liberty text."""
    library = with_mux()
    for arc, base in zip(library["cells"][3]["pins"][3]["timing"], bases):
        for table in ("cell_rise", "cell_fall"):
            arc[table] = [[value - arc[table][0][0] + base for value in row] for row in arc[table]]
    text = liberty.write(library)
    return liberty.parse(edit(text) if edit else text).child("cell", "MUX2_1")


@pytest.mark.parametrize("table, direct, expected", [
    (105.0, 100.0, True), (105.01, 100.0, False), (95.0, 100.0, True), (94.99, 100.0, False),
])
def test_agreement_within_five_percent_either_way(table, direct, expected):
    assert datasheet.agrees(table, direct) is expected


def test_kit_inverter_by_hand():
    # sg13g2_inv_2 of the kit's typical Liberty: A is 5.67488 fF, so four of them are 22.69952 fF; the
    # 0.1 ns slew lies between the rows at 0.0966 and 0.174 ns and the load between the columns at 1 and 46.8 fF
    tx = (0.1 - 0.0966) / (0.174 - 0.0966)
    ty = (0.02269952 - 0.001) / (0.0468 - 0.001)

    def corner_mix(a, b, c, d):
        return (1 - tx) * (1 - ty) * a + (1 - tx) * ty * b + tx * (1 - ty) * c + tx * ty * d

    rise = corner_mix(0.0336635, 0.126716, 0.0413265, 0.160105)
    fall = corner_mix(0.0342181, 0.117249, 0.0429622, 0.15119)
    peer = datasheet.peer_figures(PDK_ROOT, "sg13g2_inv_2")
    assert peer["area"] == 7.2576
    assert peer["load"] == pytest.approx(0.02269952)
    assert peer["delay"] == pytest.approx((rise + fall) / 2, rel=1e-6)


@pytest.mark.parametrize("name, pins, related, side, rises_first, load", [
    ("INV_2", ["A", "Y", "VDD", "VSS"], "A", {}, False, 0.0636),
    ("MUX2_1", ["A0", "A1", "S", "Y", "VDD", "VSS"], "S", {"A0": 1, "A1": 0}, False, 0.0348),
])
def test_direct_check_agrees_with_the_characteriser_edge_by_edge(tmp_path, name, pins, related, side, rises_first, load):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    netlist = tmp_path / "build" / "extracted" / f"{name}.spice"
    shutil.copy(ROOT / "cells" / name / f"{name}.cdl", netlist)
    cell = function.load(ROOT, name)
    rise, fall = datasheet.direct_delay(tmp_path, cell, TYP, "Y", related, side, load, tmp_path / "direct")
    point = {"corner": TYP, "cell": name, "pins": pins, "netlist": netlist, "models": lib.models(TYP, PDK_ROOT),
             "pdk_root": PDK_ROOT, "output": "Y", "input": related, "side": side, "rises_first": rises_first,
             "slew": 0.1, "load": load, "folder": tmp_path / "table", "window": lib.window_ns(TYP, load)}
    table = lib.run_transition(point)
    assert rise == pytest.approx(table["rise"]["delay"], rel=0.02)
    assert fall == pytest.approx(table["fall"]["delay"], rel=0.02)
    assert abs(rise - fall) > 0.1 * fall


@pytest.mark.parametrize("bases, when, sides", [
    ((0.3, 0.3, 0.35, 0.4), "A0&!A1", [{"A0": 1, "A1": 0}]),
    ((0.3, 0.3, 0.4, 0.35), "!A0&A1", [{"A0": 0, "A1": 1}]),
    ((0.45, 0.3, 0.4, 0.35), "!S", [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]),
    ((0.3, 0.45, 0.4, 0.35), "S", [{"A0": 0, "S": 1}, {"A0": 1, "S": 1}]),
])
def test_the_direct_check_takes_the_slowest_timing_group(bases, when, sides):
    group = mux_group(bases)
    slowest = datasheet.slowest_group(function.load(ROOT, "MUX2_1"), group, "sample")
    assert (slowest["when"], slowest["sides"]) == (when, sides)
    load = 4 * 0.0087
    assert slowest["load"] == pytest.approx(load)
    timing = next(timing for timing in group.child("pin", "Y").children("timing") if timing.get("when") == when)
    assert (slowest["rise"], slowest["fall"]) == verilog.group_delay(group, "Y", timing, "sample", 0.1, load)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('when : "A0&!A1";', 'when : "A0&A1";'), "fits no side state"),
    (lambda text: text.replace('when : "A0&!A1";', 'when : "A0&";'), "not a condition on the side pins"),
    (lambda text: text.replace('when : "A0&!A1";', 'when : "A0&!S";'), "not a condition on the side pins"),
    (lambda text: text.replace('when : "A0&!A1";', 'when : "A0&!A1&!B";'), "not a condition on the side pins"),
])
def test_a_timing_group_that_fits_no_side_state_fails(edit, message):
    group = mux_group((0.3, 0.3, 0.35, 0.4), edit)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.slowest_group(function.load(ROOT, "MUX2_1"), group, "sample")


def test_the_sheets_run_the_slowest_group_in_each_of_its_side_states(tmp_path, monkeypatch):
    root = tmp_path / "project"
    for name in ("TAP", "FILL_1", "INV_2", "MUX2_1"):
        shutil.copytree(ROOT / "cells" / name, root / "cells" / name)
    (root / "cells" / "library.yaml").write_text("cells: [TAP, FILL_1, INV_2, MUX2_1]\n")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    library = with_mux()
    for arc, base in zip(library["cells"][3]["pins"][3]["timing"], (0.45, 0.3, 0.4, 0.35)):
        for table in ("cell_rise", "cell_fall"):
            arc[table] = [[value - arc[table][0][0] + base for value in row] for row in arc[table]]
    written = []
    for corner in ("typ_3p30V_25C", "slow_3p00V_125C"):
        written.append(tmp_path / f"crivet_{corner}.lib")
        written[-1].write_text(liberty.write(library))
    group = liberty.read(written[0]).child("cell", "MUX2_1")
    slowest = datasheet.slowest_group(function.load(root, "MUX2_1"), group, "sample")
    calls = []

    def direct(root, cell, corner, output, related, side, load_pf, folder):
        calls.append((cell.name, related, side, folder.name))
        if cell.name == "INV_2":
            return verilog.arc_delay(liberty.read(written[0]).child("cell", "INV_2"), "Y", "A", "sample")
        # each side state is the slower on one edge, in either order
        first = len([call for call in calls if call[0] == "MUX2_1"]) == 1
        return (slowest["rise"] * (0.9 if first else 1.0), slowest["fall"] * (1.0 if first else 0.8))

    monkeypatch.setattr(datasheet, "direct_delay", direct)
    datasheet.write_all(root, written, tmp_path / "sheets")
    assert calls[1:] == [("MUX2_1", "A0", {"A1": 0, "S": 0}, "side0"), ("MUX2_1", "A0", {"A1": 1, "S": 0}, "side1")]
    sheet = (tmp_path / "sheets" / "MUX2_1.rst").read_text()
    mean = (slowest["rise"] + slowest["fall"]) / 2 * 1e3
    assert f"typ     A0 to Y when !S  {mean:.1f}" in sheet and "+0.0%" in sheet
    for arc in ("A0 to Y", "A1 to Y", "S to Y"):
        assert sheet.count(f" {arc} ") >= 2


def test_run_name_outside_git(tmp_path):
    assert datasheet.run_name(tmp_path) == "an unversioned tree"


@pytest.mark.parametrize("base, verdict", [(0.104, "within"), (0.106, "over")])
def test_area_times_delay_against_the_public_cell(base, verdict):
    group = mux_group((base, base, base, base))
    peer = datasheet.PUBLIC_PEERS["MUX2_1"]
    found = datasheet.public_figures(group, "sample", peer)
    load, rise, fall = datasheet.fo4(group, "sample", "Y", "A0")
    mean_ps = (rise + fall) / 2 * 1e3
    # by hand: area and A0 to Y of the sample cell against the public cell's stated figures
    assert found["ratio"] == pytest.approx(float(group.get("area")) * mean_ps / (54.84 * 298.1))
    assert (found["ratio"] <= datasheet.AREA_DELAY_LIMIT) == (verdict == "within")


def on_current(pdk_root, folder, line):
    """Drain current of one schematic device at its full gate drive and half the supply across it, typical corner."""
    name, _drain, _gate, _source, _bulk, model, *sizes = line.split()
    nmos = model.endswith("nmos")
    corner = next(corner for corner in lib.corners(ROOT) if corner["name"] == "typ")
    vdd = corner["vdd"]
    deck = "\n".join([f"* {name} at half the supply", *lib.models(corner, pdk_root),
                      f"xdevice d g {'0 0' if nmos else 'vdd vdd'} {model} {' '.join(sizes)}", f"vsupply vdd 0 {vdd}",
                      f"vdrain d 0 {vdd / 2}", f"vgate g 0 {vdd if nmos else 0}", ".op", ".control", "run",
                      "print i(vdrain)", ".endc", ".end"]) + "\n"
    lib.ngspice(folder, deck, pdk_root)
    text = (folder / "run.log").read_text()
    return abs(float(text.split("i(vdrain) = ")[1].split()[0])), vdd


def test_latch_drive_against_the_output_devices_by_hand(tmp_path):
    """(VDD/2)/I_on of the output inverter's devices against the delay slope of the typical Liberty file, within 25%:
    a swapped edge would pit the 1.0 um NMOS against the 3.0 um PMOS."""
    pdk_root = lib.kit_root()
    schematic = (ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl").read_text().splitlines()
    group = liberty.read(ROOT / "lib" / "crivet_typ_3p30V_25C.lib").child("cell", "DFLAT_1")
    rise, fall = datasheet.drive(group, "typ", "Q", "CLK")
    for device, table in (("XPO", rise), ("XNO", fall)):
        line = next(line for line in schematic if line.startswith(device + " "))
        current, vdd = on_current(pdk_root, tmp_path / device, line)
        by_hand = vdd / 2 / current / 1e3
        assert table == pytest.approx(by_hand, rel=0.25), device


def searched(picks):
    return {"1": {"through": {"delay": [picks, [1.0] * 5, [1.0] * 5]}}}


@pytest.mark.parametrize("picks, load, shown", [
    ([30.0, 20.0, 20.0, 30.0, 30.0], 0.0297, "20"), ([30.0, 20.0, 10.0, 30.0, 30.0], 0.0297, "20, 10"),
    ([30.0, "setup", 20.0, 30.0, 30.0], 0.0285, "at the setup, 20"), ([30.0, 20.0, 10.0, 30.0, 30.0], 0.05, "10"),
    ([30.0, 20.0, 10.0, 30.0, 5.0], 2.0, "30, 5")])
def test_the_arrival_of_the_longest_data_to_q_is_named_at_the_loads_around_the_datasheet_load(picks, load, shown):
    assert datasheet.longest_from(searched(picks), "1", load) == shown


@pytest.mark.parametrize("found, message", [({"1": {}}, "names no arrival"), ({}, "names no arrival"),
                                            (searched([30.0] * 4), "4 arrivals for 5 loads")])
def test_a_windows_file_without_the_arrivals_of_the_longest_data_to_q_fails(found, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.longest_from(found, "1", 0.03)
