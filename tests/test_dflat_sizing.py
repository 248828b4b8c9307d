import importlib.util
import os
from pathlib import Path

import pytest

from crivet import lib

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "margin"
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}

spec = importlib.util.spec_from_file_location("dflat_sizing", ROOT / "benches" / "dflat_sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)


def test_line_capacitance_of_a_plain_capacitor(tmp_path):
    run = sizing.bench(tmp_path, TYP, sizing.exposed(CASES / "line_50ff.cdl"), PDK_ROOT, "plain")
    assert sizing.line_capacitance(run, TYP, PDK_ROOT) == pytest.approx(50.0, rel=0.01)


def test_ports_of_the_lines_are_added_once():
    text = sizing.exposed(ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl")
    assert ".subckt DFLAT_1 D CLK Q VDD VSS SB RB\n" in text
    assert text.count(" SB RB\n") == 1


def test_missing_subcircuit_and_device_fail(tmp_path):
    netlist = tmp_path / "other.cdl"
    netlist.write_text(".subckt INV_2 A Y VDD VSS\n.ends INV_2\n")
    with pytest.raises(sizing.SizingError, match="no .subckt DFLAT_1"):
        sizing.exposed(netlist)
    with pytest.raises(sizing.SizingError, match="no device XKS"):
        sizing.device(netlist, "XKS")
    assert sizing.device(ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl", "XKS") == (0.3, 2.0)


def test_missing_netlist_fails_in_one_line(tmp_path, capsys):
    assert sizing.main([str(tmp_path / "none.cdl")]) == 1
    assert capsys.readouterr().err.startswith("dflat_sizing: ")


def test_sweep_changes_one_device_field_each():
    text = (ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl").read_text()
    changed = sizing.changed(text, {"XKS": ("l", 0.5), "XCR": ("w", 6.0)})
    assert "XKS SB RB VDD VDD sg13_hv_pmos w=0.3u l=0.5u" in changed
    assert "XCR VSS RB VSS VSS sg13_hv_nmos w=6u l=2.0u" in changed
    assert "XKR RB SB VDD VDD sg13_hv_pmos w=0.3u l=2.0u" in changed
    with pytest.raises(sizing.SizingError, match="no single device XK9"):
        sizing.changed(text, {"XK9": ("l", 1.0)})
    with pytest.raises(sizing.SizingError, match="no single device XKS with ad="):
        sizing.changed(text, {"XKS": ("ad", 1.0)})


def test_switching_point_against_the_inverter_bench(tmp_path):
    """INV_2's devices through the sizing bench and INV_2's own threshold deck give one switching point."""
    point = sizing.switching_point(TYP, ROOT / "cells" / "INV_2" / "INV_2.cdl", PDK_ROOT, tmp_path, "XN0", "XP0")
    deck = (ROOT / "benches" / "inv2_threshold.sp").read_text().splitlines()
    deck[1:1] = [*lib.models(TYP, lib.kit_root()), f".include {ROOT / 'cells' / 'INV_2' / 'INV_2.cdl'}"]
    values = lib.ngspice(tmp_path / "deck", "\n".join(deck).replace("{vdd}", "3.3") + "\n", lib.kit_root())
    assert point == pytest.approx(values["vm_v"], abs=0.002)
    assert 0.45 * 3.3 < point < 0.55 * 3.3


def test_switching_point_of_devices_the_schematic_lacks_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no device XN9"):
        sizing.switching_point(TYP, ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl", PDK_ROOT, tmp_path, "XN9", "XPI")
