import importlib.util
import os
from pathlib import Path

import pytest

from crivet import drains, lib, strike

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "margin"
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}

spec = importlib.util.spec_from_file_location("hardening_layouts", ROOT / "tests" / "cases" / "hardening_layouts.py")
layouts = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layouts)


def test_bisection_finds_the_threshold_in_log_space():
    assert strike.critical_charge(lambda fc: fc >= 100.0) == pytest.approx(100.0, rel=0.03)
    assert strike.critical_charge(lambda fc: fc >= 100.0) >= 100.0
    assert strike.critical_charge(lambda fc: False) is None
    assert strike.critical_charge(lambda fc: True) == strike.LEAST_FC


def test_least_in_either_order():
    first, second = {("RQ", "up", 1, "low"): 91.2, ("SB", "down", 0, "low"): 147.7}, {("SQ", "up", 0, "low"): None}
    assert strike.least({**first, **second}) == (91.2, ("RQ", "up", 1, "low"))
    assert strike.least(dict(reversed(list({**first, **second}.items())))) == (91.2, ("RQ", "up", 1, "low"))
    with pytest.raises(strike.StrikeError, match="no hit"):
        strike.least(second)


def test_table_takes_the_least_per_phase_in_either_order():
    results = {("SB", "down", 1, "low"): 150.0, ("SB", "up", 0, "low"): 120.0, ("SB", "down", 0, "high"): None}
    for order in (list(results.items()), list(reversed(results.items()))):
        assert strike.table(dict(order)) == {"SB": {"low": 120.0, "high": None}}


def test_nodes_of_the_schematic():
    ports, found = strike.nodes(ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl", "DFLAT_1")
    assert ports == ["D", "CLK", "Q", "VDD", "VSS"]
    assert {"SB", "RB", "SQ", "RQ", "DB", "Q"} <= set(found)
    assert not {"D", "CLK", "VDD", "VSS"} & set(found)


def test_garbled_and_missing_netlists_fail(tmp_path):
    with pytest.raises(strike.StrikeError, match="cannot read the element"):
        strike.nodes(CASES / "unknown_element.cdl", "DFLAT_1")
    with pytest.raises(strike.StrikeError, match="no .subckt INV_9"):
        strike.nodes(CASES / "garbled.cdl", "INV_9")
    with pytest.raises(strike.StrikeError, match="unreadable"):
        strike.nodes(tmp_path / "none.cdl", "DFLAT_1")


def test_critical_charge_of_a_floating_node_is_c_times_the_swing(tmp_path):
    bench = strike.Bench(CASES / "floating_node.cdl", "DFLAT_1", lib.models(TYP, PDK_ROOT), 3.3, tmp_path / "strike", PDK_ROOT)
    held = bench.reference(1, False)
    measured = strike.critical_charge(lambda fc: bench.upset(1, False, "X", "down", fc, held))

    # the inverter's trip point from a DC sweep of the same netlist
    deck = "\n".join(["* trip point", *lib.models(TYP, PDK_ROOT), f".include {CASES / 'floating_node.cdl'}",
                      "xn q x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1", "xp q x vdd vdd sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1",
                      "vvdd vdd 0 3.3", "vvss vss 0 0", "vx x 0 0", ".dc vx 0 3.3 1m", ".meas dc trip when v(q)=1.65", ".end"])
    trip = lib.ngspice(tmp_path / "trip", deck + "\n", PDK_ROOT)["trip"]
    assert measured == pytest.approx(50.0 * (3.3 - trip), rel=0.10)


def test_drain_facts_of_a_ringed_pair(tmp_path):
    path = tmp_path / "pair.gds"
    layouts.Pair(spacing=2.005, cell="DFLAT_1").write(path)
    facts = drains.facts(path, "DFLAT_1")
    assert facts["SB"]["distance"] == pytest.approx(2.005, abs=0.002)
    assert facts["SB"]["ring"] == "Activ and Metal1 rings"
    opened = tmp_path / "open.gds"
    layouts.Pair(open_activ=layouts.NMOS_RING, cell="DFLAT_1").write(opened)
    assert drains.facts(opened, "DFLAT_1")["SB"]["ring"] != "Activ and Metal1 rings"
