import importlib.util
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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


HOLD = strike.Condition("low", 4.5)
EARLY = strike.Condition("low", 0.5)
OVERTURN = strike.Condition("high", 0.5, "overturn")
SAME = strike.Condition("high", 0.5, "same")


def test_least_in_either_order():
    first = {("RQ", "up", 1, HOLD): 91.2, ("SB", "down", 0, EARLY): 147.7}
    second = {("SQ", "up", 0, HOLD): None}
    assert strike.least({**first, **second}) == (91.2, ("RQ", "up", 1, HOLD))
    assert strike.least(dict(reversed(list({**first, **second}.items())))) == (91.2, ("RQ", "up", 1, HOLD))
    with pytest.raises(strike.StrikeError, match="no hit"):
        strike.least(second)


def test_table_takes_the_least_per_phase_in_either_order():
    results = {("SB", "down", 1, HOLD): 150.0, ("SB", "up", 0, HOLD): 120.0, ("SB", "down", 0, OVERTURN): None,
               ("RB", "down", 1, SAME): 300.0}
    for order in (list(results.items()), list(reversed(results.items()))):
        assert strike.table(dict(order)) == {"SB": {"low": (120.0, HOLD), "high": None}, "RB": {"low": None, "high": (300.0, SAME)}}


def test_least_over_the_times_in_either_order():
    results = {("SQ", "up", 0, HOLD): 125.2, ("SQ", "up", 0, EARLY): 139.5, ("SQ", "up", 0, strike.Condition("low", 1.0)): 131.0,
               ("SB", "down", 1, OVERTURN): 159.6, ("SB", "down", 1, SAME): 173.1}
    for order in (list(results.items()), list(reversed(results.items()))):
        rows = strike.table(dict(order))
        assert rows["SQ"]["low"] == (125.2, HOLD)
        assert rows["SB"]["high"] == (159.6, OVERTURN)
        assert strike.least(dict(order)) == (125.2, ("SQ", "up", 0, HOLD))


def test_equal_charges_name_the_condition_that_sorts_first_in_either_order():
    results = {("SQ", "up", 0, HOLD): 125.2, ("SQ", "up", 0, strike.Condition("low", 3.0)): 125.2}
    for order in (list(results.items()), list(reversed(results.items()))):
        assert strike.table(dict(order))["SQ"]["low"] == (125.2, strike.Condition("low", 3.0))


def test_a_time_outside_its_phase_is_refused():
    assert strike.Condition("high", 0.0, "same").time == 0.0
    assert strike.Condition("high", strike.WINDOW_NS, "overturn").time == strike.WINDOW_NS
    assert strike.Condition("low", 0.0).time == 0.0
    assert strike.Condition("low", strike.HOLD_NS).time == strike.HOLD_NS
    for phase, time, history in (("high", 5.2, "same"), ("high", 5.01, "overturn"), ("high", -0.01, "same"),
                                 ("low", -0.01, ""), ("low", 5.01, "")):
        with pytest.raises(strike.StrikeError, match="lies outside its 5 ns") as error:
            strike.Condition(phase, time, history)
        assert "\n" not in str(error.value)
    with pytest.raises(strike.StrikeError, match="lies outside"):
        strike.conditions(window=(0.5, 5.2))
    with pytest.raises(strike.StrikeError, match="lies outside"):
        strike.conditions(hold=(-1.0,))


def test_garbled_conditions_are_refused(tmp_path):
    with pytest.raises(strike.StrikeError, match="not a number"):
        strike.Condition("low", "soon")
    with pytest.raises(strike.StrikeError, match="lies outside"):
        strike.Condition("low", float("nan"))
    with pytest.raises(strike.StrikeError, match="neither low nor high"):
        strike.Condition("rising", 1.0)
    with pytest.raises(strike.StrikeError, match="needs a history"):
        strike.Condition("high", 1.0)
    with pytest.raises(strike.StrikeError, match="takes no history"):
        strike.Condition("low", 1.0, "same")
    with pytest.raises(strike.StrikeError, match="not a hit condition"):
        strike.run_corner(CASES / "floating_node.cdl", "DFLAT_1", TYP, tmp_path, None, 1, models=[], chosen=[("low", 1.0, "")])
    with pytest.raises(strike.StrikeError, match="no hit condition"):
        strike.run_corner(CASES / "floating_node.cdl", "DFLAT_1", TYP, tmp_path, None, 1, models=[], chosen=[])


def test_hits_land_in_their_phase(tmp_path):
    bench = strike.Bench(CASES / "floating_node.cdl", "DFLAT_1", [], 3.3, tmp_path, None)
    for condition in strike.conditions():
        for value in (1, 0):
            deck = bench.deck(value, condition, "X", "down", 100.0)
            hit = float(re.search(r"^istrike .* (\S+)n 0\.02n", deck, re.M)[1])
            clock = edges(re.search(r"^vclk clk 0 pwl\((.*)\)", deck, re.M)[1])
            data = edges(re.search(r"^vd d 0 pwl\((.*)\)", deck, re.M)[1])
            read = float(re.search(r"at=(\S+)n", deck)[1])
            rises = [moment for moment, high in clock if high]
            falls = [moment for moment, high in clock if not high]
            assert falls[-1] - rises[-1] == pytest.approx(strike.WINDOW_NS)
            assert len(rises) == (1 if condition.phase == "low" else 2)
            start = rises[-1] if condition.phase == "high" else falls[-1]
            assert hit - start == pytest.approx(condition.time)
            assert read - falls[-1] >= strike.READ_AFTER_NS - 1e-9
            assert level_at(data, rises[-1]) == level_at(data, falls[-1]) == value
            assert level_at(data, falls[0]) == (1 - value if condition.history == "overturn" else value)


def edges(pwl):
    """(50% time in ns, new level) of each edge of a PWL source."""
    words = pwl.split()
    points = [(float(time.rstrip("n")), float(level) > 1.0) for time, level in zip(words[::2], words[1::2])]
    return [((first + second) / 2, int(level)) for (first, old), (second, level) in zip(points, points[1:]) if level != old]


def level_at(found, moment):
    return ([0] + [new for time, new in found if time < moment])[-1]


def latch(window):
    """A stand-in for ngspice: Q takes D at the first or the last closing edge of the deck."""
    def run(text, label):
        clock = edges(re.search(r"^vclk clk 0 pwl\((.*)\)", text, re.M)[1])
        data = edges(re.search(r"^vd d 0 pwl\((.*)\)", text, re.M)[1])
        falls = [moment for moment, high in clock if not high]
        return 3.3 * level_at(data, falls[window])
    return run


def test_references_must_agree_and_sit_near_a_rail(tmp_path):
    bench = strike.Bench(CASES / "floating_node.cdl", "DFLAT_1", [], 3.3, tmp_path, None)
    chosen = strike.conditions()
    with ThreadPoolExecutor(1) as pool:
        bench.run = latch(-1)
        held = strike.references(bench, chosen, pool)
        assert all(held[(value, condition)] == bool(value) for value in (1, 0) for condition in chosen)
        # a window that does not overturn the opposite value leaves Q apart from the other conditions
        bench.run = latch(0)
        with pytest.raises(strike.StrikeError, match="does not store the same Q"):
            strike.references(bench, chosen, pool)
    assert bench.held(0.1 * 3.3 - 0.01) is False
    assert bench.held(0.9 * 3.3 + 0.01) is True
    for level in (0.1 * 3.3 + 0.01, 0.9 * 3.3 - 0.01):
        with pytest.raises(strike.StrikeError, match="not near a rail"):
            bench.held(level)


def thresholds(hold, window):
    """A made-up least charge per condition, in fC, with None where no charge upsets."""
    found = {strike.Condition("low", time): charge for time, charge in hold.items()}
    found.update({strike.Condition("high", time, history): charge for (time, history), charge in window.items()})
    return found


def compare(threshold):
    """The seeded search against a full search over the conditions of threshold, in both orders."""
    calls, counts = {"seeded": 0, "full": 0}, []

    def upsets(kind):
        def hit(condition, charge_fc):
            calls[kind] += 1
            return threshold[condition] is not None and charge_fc >= threshold[condition]
        return hit

    full = {}
    for condition in threshold:
        full[condition] = strike.critical_charge(lambda fc, condition=condition: upsets("full")(condition, fc))
    named = [(charge, condition) for condition, charge in full.items() if charge is not None]
    expected = min(named) if named else None
    for order in (list(threshold), list(reversed(threshold))):
        calls["seeded"] = 0
        found = strike.search(upsets("seeded"), order)
        picked = [(charge, condition) for condition, charge in found.items() if charge is not None]
        assert (min(picked) if picked else None) == expected
        assert all(full[condition] == charge for condition, charge in found.items())
        counts.append(calls["seeded"])
    return expected, counts, calls["full"]


def test_seeded_search_gives_the_least_of_a_full_search_in_either_order():
    threshold = thresholds({4.5: 125.2, 0.5: 180.0, 1.0: 150.0, 2.0: 139.5, 3.0: 126.4}, {})
    found, counts, full = compare(threshold)
    assert found[1] == HOLD and max(counts) < full
    threshold = thresholds({}, {(0.5, "overturn"): 159.6, (1.0, "overturn"): 240.0, (3.0, "overturn"): 281.3,
                                (4.7, "overturn"): None, (0.5, "same"): 173.1, (1.0, "same"): 175.0, (3.0, "same"): 281.3,
                                (4.7, "same"): 200.0})
    found, counts, full = compare(threshold)
    assert found[1] == OVERTURN and max(counts) < full


def test_seeded_search_with_equal_and_missing_thresholds():
    # 122.5 and 125.0 fC fall on the same rung of the ladder, so the condition that sorts first is named
    assert compare(thresholds({4.5: 122.5, 3.0: 125.0, 0.5: 300.0}, {}))[0][1] == strike.Condition("low", 3.0)
    assert compare(thresholds({4.5: None, 0.5: None, 1.0: 400.0}, {}))[0][1] == strike.Condition("low", 1.0)
    assert compare(thresholds({4.5: 0.5, 0.5: 0.9, 1.0: 2.0}, {}))[0][0] == strike.LEAST_FC
    assert compare(thresholds({4.5: 2.0, 0.5: 0.9, 1.0: 0.5}, {}))[0] == (strike.LEAST_FC, EARLY)
    assert compare(thresholds({4.5: None, 0.5: None}, {}))[0] is None


def test_a_failing_run_stops_the_search():
    def upsets(condition, charge_fc):
        raise strike.StrikeError("run0001: no measure of Q")
    with pytest.raises(strike.StrikeError, match="no measure"):
        strike.search(upsets, [HOLD, EARLY])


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
    hold = strike.Condition("low", 2.0)
    held = bench.reference(1, hold)
    measured = strike.critical_charge(lambda fc: bench.upset(1, hold, "X", "down", fc, held))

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


def test_bench_fails_on_missing_and_garbled_input(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    base = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "benches" / "dflat_strike.py")]
    missing = subprocess.run(command, env=base, capture_output=True, text=True, cwd=tmp_path)
    assert missing.returncode == 1 and "lacks" in missing.stderr
    garbled = {**base, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(CASES / "unknown_element.cdl"), "SIGNOFF_DIR": str(tmp_path),
               "SIGNOFF_VDD": "3.3"}
    done = subprocess.run(command, env=garbled, capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 1 and "cannot read the element" in done.stderr
    assert "qcrit_min_fc" not in done.stdout


def test_a_latch_keeps_each_value_and_is_upset_only_while_it_holds(tmp_path):
    # X follows D while CLK is high, so a hit there heals before the closing edge; CLK low, only a hit towards
    # the other rail upsets it
    bench = strike.Bench(CASES / "static_latch.cdl", "DFLAT_1", lib.models(TYP, PDK_ROOT), 3.3, tmp_path, PDK_ROOT)
    hold, window = strike.Condition("low", 2.0), strike.Condition("high", 1.0, "overturn")
    same = strike.Condition("high", 1.0, "same")
    with ThreadPoolExecutor(4) as pool:
        held = strike.references(bench, [hold, window, same], pool)
        assert held == {(value, condition): bool(value) for value in (1, 0) for condition in (hold, window, same)}

        def charge(value, condition, sense):
            return strike.critical_charge(lambda fc: bench.upset(value, condition, "X", sense, fc, bool(value)))
        cases = [(value, condition, sense) for value in (1, 0) for condition in (hold, window) for sense in strike.SENSES]
        found = dict(zip(cases, pool.map(lambda case: charge(*case), cases)))
    towards = {1: "down", 0: "up"}
    for (value, condition, sense), fc in found.items():
        if condition == hold and sense == towards[value]:
            assert 5.0 < fc < 100.0, (value, sense, fc)
        else:
            assert fc is None, (value, condition, sense, fc)


def test_a_run_stopped_by_a_too_small_time_step_is_run_once_more_with_a_finer_step(tmp_path, monkeypatch):
    bench = strike.Bench(CASES / "floating_node.cdl", "DFLAT_1", [], 3.3, tmp_path, None)
    deck = bench.deck(1, strike.conditions()[0], "X", "down", 100.0)
    steps = []

    def simulate(folder, text, pdk_root, log="doAnalyses: TRAN:  Timestep too small; time = 1.6e-08"):
        steps.append(re.search(r"^\.tran \S+ \S+ 0 (\S+)n$", text, re.M)[1])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text(log if len(steps) == 1 else "q = 3.3")
        if len(steps) == 1:
            raise strike.margin.MarginError(f"{folder}/run.log: ngspice failed (exit 1)")
        return {"q": 3.3}
    monkeypatch.setattr(strike.margin, "simulate", simulate)
    assert bench.run(deck, "X") == 3.3
    assert steps == [f"{strike.MAX_STEP_NS:g}", f"{strike.FINE_STEP_NS:g}"]


@pytest.mark.parametrize("log", ["Error: unknown subckt: xdut", None])
def test_any_other_failure_of_a_run_still_fails(tmp_path, monkeypatch, log):
    bench = strike.Bench(CASES / "floating_node.cdl", "DFLAT_1", [], 3.3, tmp_path, None)
    deck = bench.deck(1, strike.conditions()[0], "X", "down", 100.0)
    calls = []

    def simulate(folder, text, pdk_root):
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if log is not None:
            (folder / "run.log").write_text(log)
        raise strike.margin.MarginError(f"{folder}/run.log: ngspice failed (exit 1)")
    monkeypatch.setattr(strike.margin, "simulate", simulate)
    with pytest.raises(strike.margin.MarginError, match="ngspice failed"):
        bench.run(deck, "X")
    assert len(calls) == 1

