import os
import re
from pathlib import Path

import pytest

from crivet import lib, margin, netlists

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "margin"
PDK_ROOT = os.environ["PDK_ROOT"]
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


def test_schedule_stores_the_opposite_then_pulses_inside_the_window():
    schedule = margin.Schedule(5.0, 2.0, [(1, 0.0), (0, 1.0)])
    opens = [time for time, value in schedule.edges(schedule.clock) if value == 1]
    assert opens == pytest.approx([5.0, 15.0, 25.0, 35.0])
    data = [(round(time, 6), value) for time, value in schedule.edges(schedule.data)]
    assert (15.0, 0) in data and (17.0, 1) in data
    assert (38.0, 1) in data and (40.0, 0) in data
    assert schedule.samples == [(pytest.approx(25.0 - schedule.edge), 1), (pytest.approx(45.0 - schedule.edge), 0)]


@pytest.mark.parametrize("window, width, position, message", [
    (2.0, 2.1, 0.0, "does not fit"), (5.0, 0.0, 0.0, "positive"), (5.0, 2.0, 1.01, "outside the window"),
    (5.0, 2.0, -0.01, "outside the window"),
])
def test_schedule_refuses_what_does_not_fit(window, width, position, message):
    with pytest.raises(margin.MarginError, match=message):
        margin.Schedule(window, width, [(1, position)])


def test_verdicts_within_ten_percent_of_a_rail():
    schedule = margin.Schedule(5.0, 2.0, [(1, 0.0), (0, 0.0)])
    assert margin.verdicts({"q0": 0.9 * 3.3, "q1": 0.1 * 3.3}, schedule, 3.3) == [True, True]
    assert margin.verdicts({"q0": 0.89 * 3.3, "q1": 0.11 * 3.3}, schedule, 3.3) == [False, False]
    with pytest.raises(margin.MarginError, match="no measure q1"):
        margin.verdicts({"q0": 3.3}, schedule, 3.3)


def threshold(limit):
    return lambda window, width: window / width >= limit


def test_window_search_finds_the_threshold():
    assert margin.search_window(threshold(2.37), 2.0) == pytest.approx(2.37, abs=0.01)


def test_a_latch_that_never_rejects_fails_with_no_bracket():
    with pytest.raises(margin.MarginError) as error:
        margin.search_window(lambda window, width: False, 2.0)
    assert str(error.value) == "no window up to 6 times the pulse width rejects a pulse of 2 ns"


def test_width_search_finds_the_widest_pulse():
    assert margin.search_width(lambda window, width: width <= 2.1, 5.0) == pytest.approx(2.1, abs=0.01)
    with pytest.raises(margin.MarginError, match="rejects no pulse"):
        margin.search_width(lambda window, width: False, 5.0)


@pytest.mark.parametrize("first, second, expected", [(2.1, 2.0, True), (2.11, 2.0, False), (1.9, 2.0, True), (1.89, 2.0, False)])
def test_two_searches_agree_within_five_percent(first, second, expected):
    assert margin.agree(first, second) is expected


def test_worst_corner_in_either_order():
    slow, typ = {"corner": "slow", "s": 2.44}, {"corner": "typ", "s": 2.31}
    assert margin.worst_corner([slow, typ]) is slow
    assert margin.worst_corner([typ, slow]) is slow
    with pytest.raises(margin.MarginError):
        margin.worst_corner([])


def test_one_failing_case_fails_the_window_wherever_it_stands(monkeypatch):
    bench = margin.Bench([], "DFLAT_1", 3.3, Path("unused"), PDK_ROOT)
    for verdicts in ([False, True, True], [True, True, False]):
        monkeypatch.setattr(bench, "run", lambda window, width, chosen, found=verdicts: found)
        assert bench.rejects(5.0, 2.0) is False
    monkeypatch.setattr(bench, "run", lambda window, width, chosen: [True, True, True])
    assert bench.rejects(5.0, 2.0) is True


@pytest.mark.parametrize("text, value", [("2n", 2.0), ("2ns", 2.0), ("2000p", 2.0), ("1.5", 1.5), ("100n", 100.0)])
def test_widths(text, value):
    assert margin.parse_width(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["2u", "x", "0n", "-2n", "", "1e400", "100.1n", "1e9"])
def test_bad_widths(text):
    with pytest.raises(margin.MarginError):
        margin.parse_width(text)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(netlists.NetlistError, match="does not exist"):
        netlists.netlist_for(tmp_path, "DFLAT_1", False)
    (tmp_path / "cells" / "DFLAT_1").mkdir(parents=True)
    (tmp_path / "cells" / "DFLAT_1" / "DFLAT_1.cdl").write_text("* nothing here\n")
    with pytest.raises(netlists.NetlistError, match="no .subckt DFLAT_1"):
        netlists.netlist_for(tmp_path, "DFLAT_1", False)
    with pytest.raises(netlists.NetlistError, match="build/gds/DFLAT_1.gds: no layout of DFLAT_1 to extract"):
        netlists.netlist_for(tmp_path, "DFLAT_1", True)
    bench = margin.Bench([*lib.models(TYP, PDK_ROOT), f".include {CASES / 'garbled.cdl'}"], "DFLAT_1", 3.3, tmp_path / "garbled", PDK_ROOT)
    with pytest.raises(margin.MarginError, match="ngspice failed"):
        bench.rejects(5.0, 2.0, margin.cases((0.0,)))


def test_a_stuck_latch_in_ngspice_rejects_nothing(tmp_path):
    bench = margin.Bench([*lib.models(TYP, PDK_ROOT), f".include {CASES / 'stuck_latch.cdl'}"], "DFLAT_1", 3.3, tmp_path, PDK_ROOT)
    assert bench.run(12.0, 2.0, margin.cases((0.0,))) == [False, True]
    with pytest.raises(margin.MarginError, match="^no window up to 6 times"):
        margin.search_window(lambda window, width: bench.rejects(window, width, margin.cases((0.0,))), 2.0)


def typical_bench(folder):
    cdl = ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl"
    return margin.Bench([*lib.models(TYP, PDK_ROOT), f".include {cdl}"], "DFLAT_1", 3.3, folder, PDK_ROOT)


def test_t_cq_against_the_waveform(tmp_path):
    # the .meas of edge_delays against crossings found in the written waveform, both values
    bench = typical_bench(tmp_path / "measured")
    t_cq, _ = margin.edge_delays(bench, 5.0, 2.0)
    crossings = []
    for value in margin.VALUES:
        waveforms = margin.Waveforms()
        opening = margin.primed(waveforms, value, 5.0)
        waveforms.set("clk", opening, 1)
        waveforms.set("clk", opening + 5.0, 0)
        waveforms.stop = opening + 5.0 + margin.PRECHARGE_NS
        text = waveforms.deck(bench.include, "DFLAT_1", 3.3, "waveform").replace(
            "\n.end\n", "\n.control\nrun\nwrdata wave.txt v(clk) v(q)\n.endc\n.end\n")
        folder = tmp_path / f"wave{value}"
        lib.ngspice(folder, text, PDK_ROOT)
        rows = [list(map(float, line.split())) for line in (folder / "wave.txt").read_text().splitlines()]
        time = [row[0] * 1e9 for row in rows]
        q = [row[3] for row in rows]
        start = next(i for i, t in enumerate(time) if t > opening)
        cross = next(i for i in range(start, len(q)) if (q[i] - 1.65) * (q[i - 1] - 1.65) <= 0 and (q[i] > q[i - 1]) == bool(value))
        crossings.append(time[cross - 1] + (1.65 - q[cross - 1]) / (q[cross] - q[cross - 1]) * (time[cross] - time[cross - 1]) - opening)
    assert t_cq == pytest.approx(max(crossings), rel=0.02)


def test_t_late_against_a_pulse_at_the_opening_edge(tmp_path):
    # D that arrives t late is a pulse of width t at the opening edge, so both searches find one limit
    bench = typical_bench(tmp_path)
    late = margin.latest_arrival(bench, 5.0, steps=7)
    widest = margin.search_width(lambda window, width: bench.rejects(window, width, margin.cases((0.0,))), 5.0, steps=7)
    assert late == pytest.approx(widest, rel=0.05)


# keeper recovery, disturbance of Q and the least CLK low

def pairs_recovering_at(limits):
    """A stand-in for pulse_pair: the second pulse takes the line lower until the gap reaches the value's limit."""
    def pulse_pair(bench, window_ns, width, gap, value, first=10.0):
        return 1.0, (1.0 if gap >= limits[value] else 0.5), 0.0
    return pulse_pair


@pytest.mark.parametrize("limits", [{1: 20.0, 0: 55.0}, {1: 55.0, 0: 20.0}])
def test_recovery_takes_the_slower_value_past_fifty_nanoseconds(monkeypatch, limits):
    monkeypatch.setattr(margin, "pulse_pair", pairs_recovering_at(limits))
    bench = margin.Bench([], "DFLAT_1", 3.3, Path("unused"), PDK_ROOT)
    assert margin.recovery(bench, 2.0) == pytest.approx(55.0, abs=0.2)


def test_recovery_past_its_search_fails(monkeypatch):
    monkeypatch.setattr(margin, "pulse_pair", pairs_recovering_at({1: 20.0, 0: margin.RECOVERY_LONGEST_NS + 0.1}))
    bench = margin.Bench([], "DFLAT_1", 3.3, Path("unused"), PDK_ROOT)
    with pytest.raises(margin.MarginError, match="60 ns apart still add up"):
        margin.recovery(bench, 2.0)


def dip(low, start=1.0, end=3.0):
    return [(0.0, 3.3), (start, 3.3), ((start + end) / 2, low), (end, 3.3), (4.0, 3.3)]


def test_excursion_of_a_dip():
    assert margin.excursion(dip(0.0), 3.3, 1, 0.0, 4.0) == (0.0, pytest.approx(1.0))
    assert margin.excursion(dip(1.66), 3.3, 1, 0.0, 4.0) == (1.66, 0.0)
    extreme, duration = margin.excursion(dip(1.64), 3.3, 1, 0.0, 4.0)
    assert extreme == 1.64 and 0.0 < duration < 0.02


def test_excursion_of_a_stored_zero_and_of_two_dips():
    rise = [(time, 3.3 - level) for time, level in dip(0.0)]
    assert margin.excursion(rise, 3.3, 0, 0.0, 4.0) == (3.3, pytest.approx(1.0))
    twice = dip(0.0)[:-1] + [(time + 3.0, level) for time, level in dip(0.0)[1:]]
    assert margin.excursion(twice, 3.3, 1, 0.0, 7.0)[1] == pytest.approx(2.0)


@pytest.mark.parametrize("rows", [[], [(1.0, 3.3)], [(2.0, 3.3), (1.0, 3.3), (3.0, 3.3)]])
def test_garbled_waveform_fails(rows):
    with pytest.raises(margin.MarginError):
        margin.excursion(rows, 3.3, 1, 0.0, 4.0)


def low_cases(limits):
    return lambda bench, value, window, low, inside=False: low >= limits[value]


@pytest.mark.parametrize("limits", [{1: 2.1, 0: 1.3}, {1: 1.3, 0: 2.1}])
def test_least_low_takes_the_slower_value(limits):
    assert margin.least_low(None, 5.0, case=low_cases(limits)) == pytest.approx(2.1, abs=0.01)


def test_least_low_at_its_ends():
    assert margin.least_low(None, 5.0, case=low_cases({1: 0.0, 0: 0.0})) == 2 * margin.EDGE_NS
    with pytest.raises(margin.MarginError, match="does not let the next window store D"):
        margin.least_low(None, 5.0, case=low_cases({1: margin.PRECHARGE_NS + 0.01, 0: 0.0}))


def test_disturbance_and_least_low_against_direct_runs(tmp_path):
    # the waveform's time under VDD/2 against ngspice's own crossings, and the least low bracketed by two runs
    bench = typical_bench(tmp_path / "disturbance")
    lowest, duration, kept = margin.disturbance(bench, 2.0, 1)
    assert kept and lowest < 1.65
    waveforms = margin.Waveforms()
    opening = margin.primed(waveforms, 1, 5.0)
    waveforms.set("clk", opening, 1)
    waveforms.set("d", opening + 10.0, 0)
    waveforms.set("d", opening + 12.0, 1)
    waveforms.set("clk", opening + 100.0, 0)
    waveforms.stop = opening + 105.0
    waveforms.measure(f".meas tran down when v(q)=1.65 fall=1 td={opening + 10.0:.4f}n")
    waveforms.measure(f".meas tran up when v(q)=1.65 rise=1 td={opening + 10.0:.4f}n")
    values = margin.run_waveforms(bench, waveforms, "crossings")
    assert duration == pytest.approx((values["up"] - values["down"]) * 1e9, abs=0.05)

    settled = margin.least_low(bench, 5.0, steps=5, inside=True)
    assert all(margin.low_case(bench, value, 5.0, settled, inside=True) for value in margin.VALUES)
    assert not all(margin.low_case(bench, value, 5.0, settled - 0.2, inside=True) for value in margin.VALUES)


@pytest.mark.parametrize("value, line", [(1, "xdut.rb"), (0, "xdut.sb")])
def test_pulse_pair_watches_the_line_that_the_pulses_pull_down(monkeypatch, value, line):
    # a pulse of 0 into a stored 1 pulls RB's filter line down, and a pulse of 1 into a stored 0 pulls SB's
    decks = []

    def record(bench, waveforms, title, max_step=margin.MAX_STEP_NS):
        decks.append(waveforms.deck(bench.include, bench.cell, bench.vdd, title, max_step))
        return {"low0": 1.0, "low1": 1.2, "q": 3.3}

    monkeypatch.setattr(margin, "run_waveforms", record)
    bench = margin.Bench([], "DFLAT_1", 3.3, Path("unused"), None)
    assert margin.pulse_pair(bench, 100.0, 2.0, 5.0, value) == (1.0, 1.2, 3.3)
    watched = re.findall(r"^\.meas tran low\d min v\((\S+)\)", decks[0], re.M)
    assert watched == [line, line]


def test_the_kit_folder_is_taken_whole(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("PDK_ROOT", os.path.relpath(PDK_ROOT, tmp_path))
    assert lib.kit_root() == str(Path(PDK_ROOT).resolve())
