import re
from pathlib import Path

import pytest

from crivet import function, lib, liberty, margin, sequential, spice

from conftest import ROOT
from test_liberty import LOADS, SLEWS, sample, sta_complaints, yosys_complaints

TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}
LATCH = function.load(ROOT, "DFLAT_1")
PINS = ["D", "CLK", "Q", "VDD", "VSS"]
SETUP = {1: [4.36, 4.30, 4.55], 0: [4.44, 4.42, 4.63]}
HOLD = {1: [0.21, 0.20, 0.25], 0: [0.17, 0.18, 0.22]}


def through(value):
    """D to Q delays and slews that grow with the data slew and the load."""
    base = 4.8 if value else 4.6
    return {"delay": [[base + 0.1 * i + 5 * load for load in LOADS] for i in range(3)],
            "slew": [[0.1 + 6 * load + 0.01 * i for load in LOADS] for i in range(3)]}


def window_run(value, i, arrival):
    """D to Q of a window run: for 1 it grows with the arrival until the old line has settled, then stays, and lies
    above the setup run's from 5 ns on; for 0 it lies below the setup run's. Q's slew peaks at the 2 ns arrival."""
    settled = min(arrival, 10.0) / 10.0
    base = 2.0 + 15.0 * settled if value else 4.0 + 0.1 * settled
    return {"delay": [base + 0.1 * i + 5 * load for load in LOADS],
            "slew": [(0.3 if arrival == 2.0 else 0.1) + 6 * load + 0.01 * i for load in LOADS]}


def jobs_of(corner=TYP):
    return sequential.plan(corner, "DFLAT_1", LATCH, PINS, Path("latch.spice"), [], Path("runs"), "/kit", LOADS)


def point(i, j):
    """Figures of one clock run that rise with the clock slew and the load."""
    slew, load = sequential.CLOCK_SLEWS[i], LOADS[j]
    found = {"rise": {"delay": 2.0 + 0.1 * slew + 5 * load, "slew": 0.1 + 6 * load, "cycle": 1.4 + load},
             "fall": {"delay": 1.5 + 0.1 * slew + 5 * load, "slew": 0.07 + 6 * load, "cycle": 1.33 + load},
             "clock_charge": {"rise": 0.0196 + 0.001 * i + 0.0001 * j, "fall": 0.0199},
             "data_charge": {"rise": 0.0062, "fall": 0.0063 + 0.001 * i}}
    if j == 0:
        found.update(held={"rise": 1.0, "fall": 0.9}, clock_rise=0.17 + 0.01 * i, clock_fall=0.73 + 0.01 * i)
    return found


def result_of(job):
    if job["kind"] == "states":
        return {"leakage": [(sequential.state_when(inputs, stored, LATCH.window), 6.0 + number)
                            for number, (inputs, stored) in enumerate(sequential.STATES)]}
    if job["kind"] == "clock":
        return point(job["i"], job["j"])
    if job["kind"] == "through":
        return window_run(job["value"], job["i"], job["arrival"])
    value = job["value"]
    return {"windows": {5.0: 2.55 + 0.01 * value, 40.0: SETUP[value][0]}, "window": 40.0, "late": 2.45 - 0.01 * value,
            "setup": SETUP[value], "hold": HOLD[value], **through(value)}


def latch_entry():
    jobs = jobs_of()
    return sequential.assemble("DFLAT_1", 263.894, LATCH, jobs, [result_of(job) for job in jobs], LOADS)


def with_latch():
    library = sample()
    library["cells"].append(latch_entry())
    library.update(clock_slews=sequential.CLOCK_SLEWS, data_slews=sequential.DATA_SLEWS, clock_loads=LOADS)
    return library


# assembly

def test_the_latch_is_timed_against_its_closing_edge():
    entry = latch_entry()
    assert entry["dont_use"] and entry["latch"] == {"state": "IQ", "inverse": "IQN", "data_in": "D", "enable": "CLK"}
    assert "ff" not in entry
    data, clock, output = entry["pins"]
    setup, hold = data["constraints"]
    # a rising D stores 1, so its constraints are those of the 1 search
    assert setup["type"] == "setup_falling" and setup["rise_constraint"] == SETUP[1] and setup["fall_constraint"] == SETUP[0]
    assert hold["type"] == "hold_falling" and hold["rise_constraint"] == HOLD[1] and hold["fall_constraint"] == HOLD[0]
    assert clock["clock"] and clock["min_pulse_width"] == {"high": 5.0, "low": 5.0}
    # capacitance at the reference slew and the second load, passive clock energy at the lightest load
    assert clock["rise_capacitance"] == pytest.approx(0.0196 + 0.001 + 0.0001)
    assert data["fall_capacitance"] == pytest.approx(0.0063 + 0.001)
    assert clock["passive_power"]["rise_power"] == pytest.approx([0.17 + 0.01 * i for i in range(5)])
    arc, latch = output["timing"]
    assert arc["type"] == "rising_edge" and arc["cell_rise"][2][3] == pytest.approx(point(2, 3)["rise"]["delay"])
    assert arc["fall_transition"][4][0] == pytest.approx(point(4, 0)["fall"]["slew"])
    assert latch["related"] == "D" and latch["sense"] == "positive_unate" and latch.get("data")
    # a rising D takes longest once the old line has settled, a falling one at the setup; the slews peak apart
    assert latch["cell_rise"] == [pytest.approx(window_run(1, i, 30.0)["delay"]) for i in range(3)]
    assert latch["cell_fall"] == through(0)["delay"]
    assert latch["rise_transition"][1] == pytest.approx(window_run(1, 1, 2.0)["slew"])
    assert latch["fall_transition"] == [pytest.approx(window_run(0, i, 2.0)["slew"]) for i in range(3)]
    # Q's energy is the cycle's beyond the window that keeps Q at the lightest load of the same clock slew
    energy = output["power"][0]
    assert energy["rise_power"][3][2] == pytest.approx(1.4 + LOADS[2] - 1.0)
    assert energy["fall_power"][3][4] == pytest.approx(1.33 + LOADS[4] - 0.9)


@pytest.mark.parametrize("kind, message", [("states", r"not 1, 25 and \[0, 1\]"), ("clock", r"not 1, 25 and \[0, 1\]"),
                                           ("constraint", r"not 1, 25 and \[0, 1\]"),
                                           ("through", "runs of 17 and 18 slews and arrivals for the values 1 and 0, not 18")])
def test_a_missing_run_fails_the_assembly(kind, message):
    jobs = jobs_of()
    dropped = next(position for position, job in enumerate(jobs) if job["kind"] == kind)
    kept = [job for position, job in enumerate(jobs) if position != dropped]
    with pytest.raises(lib.CharacterisationError, match=message):
        sequential.assemble("DFLAT_1", 263.894, LATCH, kept, [result_of(job) for job in kept], LOADS)


def test_the_window_runs_span_every_value_slew_and_arrival():
    runs = [(job["value"], job["slew"], job["arrival"]) for job in jobs_of() if job["kind"] == "through"]
    assert sorted(runs) == sorted((value, slew, arrival) for value in (1, 0) for slew in sequential.DATA_SLEWS
                                  for arrival in sequential.THROUGH_ARRIVALS_NS)
    assert sequential.THROUGH_ARRIVALS_NS[-1] < sequential.THROUGH_WINDOW_NS


def test_the_figures_name_each_corner_and_value():
    slow = {**TYP, "name": "slow"}
    jobs = [{**job, "corner": corner} for corner in (TYP, slow) for job in jobs_of()
            if job["kind"] in ("constraint", "through")]
    results = [result_of(job) for job in jobs]
    for job, result in zip(jobs, results):
        if job["kind"] == "constraint" and job["corner"] is slow:
            result["windows"] = {5.0: 2.5, 40.0: 4.4 + job["value"]}
    found = sequential.figures(jobs, results, LOADS)
    assert {key: found["slow"]["0"][key] for key in ("window", "late", "setups")} == {
        "window": 40.0, "late": 2.45, "setups": {"5": 2.5, "40": 4.4}}
    assert sorted(found) == ["slow", "typ"] and found["typ"]["1"]["setups"]["40"] == SETUP[1][0]
    through_figures = found["typ"]["1"]["through"]
    assert through_figures["window"] == sequential.THROUGH_WINDOW_NS
    assert through_figures["arrivals"] == list(sequential.THROUGH_ARRIVALS_NS)
    # the delay of 1 settles from 10 ns on and is taken at the first arrival of the longest; that of 0 at the setup
    assert through_figures["delay"] == [[10.0] * len(LOADS)] * 3
    assert found["typ"]["0"]["through"]["delay"] == [["setup"] * len(LOADS)] * 3
    assert through_figures["slew"][0] == [2.0] * len(LOADS)
    with pytest.raises(lib.CharacterisationError, match="no constraint search"):
        sequential.figures([], [], LOADS)
    with pytest.raises(lib.CharacterisationError, match=r"values \[1\], not \[0, 1\]"):
        sequential.figures(jobs[:1], results[:1], LOADS)


# the longest D to Q

def longest(value, constraint=None, changed=None):
    runs = {(i, arrival): window_run(value, i, arrival) for i in range(3) for arrival in sequential.THROUGH_ARRIVALS_NS}
    for key, figures in (changed or {}).items():
        runs[key] = figures
    return sequential.longest_through("DFLAT_1", value, constraint or through(value), runs, LOADS)


def test_the_longest_delay_is_taken_in_either_order_and_named():
    """The setup run longer than every window run, and every window run's settled delay longer than the setup's."""
    found = longest(0)
    assert found["delay"] == through(0)["delay"] and found["delay_arrival"] == [["setup"] * 5] * 3
    found = longest(1)
    assert found["delay"][0] == pytest.approx(window_run(1, 0, 10.0)["delay"])
    assert found["delay_arrival"][0] == [10.0] * 5
    # one load's longest from an early arrival, the others from the settled line
    bump = window_run(1, 1, 1.0)
    bump["delay"][3] = 50.0
    found = longest(1, changed={(1, 1.0): bump})
    assert found["delay"][1][3] == 50.0 and found["delay_arrival"][1] == [10.0, 10.0, 10.0, 1.0, 10.0]


def test_the_slew_is_the_longest_over_the_arrivals_apart_from_the_delay():
    found = longest(1)
    assert found["slew_arrival"][2] == [2.0] * 5 and found["slew"][2] == pytest.approx(window_run(1, 2, 2.0)["slew"])


@pytest.mark.parametrize("share, settled", [(0.0099, True), (0.0101, False)])
def test_the_last_two_arrivals_must_agree_within_one_percent(share, settled):
    last = sequential.THROUGH_ARRIVALS_NS[-1]
    late = window_run(1, 1, last)
    late["delay"] = [delay * (1 + share) for delay in late["delay"]]
    if settled:
        assert longest(1, changed={(1, last): late})["delay_arrival"][1] == [last] * 5
    else:
        with pytest.raises(lib.CharacterisationError, match=r"D to 1 at 0.5 ns slew and 2 fF .* so a later arrival"):
            longest(1, changed={(1, last): late})


# the written file

def test_opensta_and_yosys_read_the_latch_with_no_warning(tmp_path):
    path = tmp_path / "latch.lib"
    path.write_text(liberty.write(with_latch()))
    assert sta_complaints(path) == []
    assert yosys_complaints(path) == []
    cell = liberty.read(path).child("cell", "DFLAT_1")
    assert cell.get("dont_use") == "true"
    assert cell.child("latch").get("enable") == "CLK" and cell.child("latch").get("data_in") == "D"
    through = next(timing for timing in cell.child("pin", "Q").children("timing") if timing.get("related_pin") == "D")
    assert through.get("timing_sense") == "positive_unate" and through.get("timing_type") is None


def test_a_latch_without_leakage_or_with_a_short_constraint_is_refused():
    library = with_latch()
    library["cells"][-1]["leakage"] = []
    with pytest.raises(liberty.LibertyError, match="no leakage state"):
        liberty.write(library)
    library = with_latch()
    library["cells"][-1]["pins"][0]["constraints"][0]["rise_constraint"] = [-2.3, -2.2]
    with pytest.raises(liberty.LibertyError, match="2 values for 3 indices"):
        liberty.write(library)


# decks

def test_the_clock_deck_moves_d_only_while_clk_is_low():
    job = next(job for job in jobs_of() if job["kind"] == "clock" and job["i"] == 4 and job["j"] == 0)
    text, windows = sequential.clock_deck({**job, "step": 0.05})
    clock = re.search(r"^vclk CLK 0 pwl\((.*)\)$", text, re.M)[1].split()
    data = re.search(r"^vd D 0 pwl\((.*)\)$", text, re.M)[1].split()
    clock_points = [(float(time[:-1]), float(level)) for time, level in zip(clock[::2], clock[1::2])]
    data_times = [float(time[:-1]) for time in data[::2]][1:]

    def clk_at(time):
        for (t1, v1), (t2, v2) in zip(clock_points, clock_points[1:]):
            if t1 <= time <= t2:
                return v1 + (v2 - v1) * (time - t1) / (t2 - t1) if t2 > t1 else v2
        return clock_points[-1][1]

    assert data_times and all(clk_at(time) == 0 for time in data_times)
    assert [value for _, value in windows] == [1, 1, 0, 0]
    # each opening follows the design precharge, from 50% to 50% of CLK
    openings = [opening for opening, _ in windows]
    high = job["high"]
    assert all(later - earlier == pytest.approx(high + 5.0) for earlier, later in zip(openings, openings[1:]))


def data_edges(text):
    data = re.search(r"^vd D 0 pwl\((.*)\)$", text, re.M)[1].split()
    return [float(time[:-1]) for time in data[::2]], [float(level) for level in data[1::2]]


def test_each_change_of_d_crosses_its_midpoint_at_its_time():
    job = next(job for job in jobs_of() if job["kind"] == "constraint" and job["value"] == 0)
    text = sequential.change_deck(job, 0.5, 40.0, [(35.5, 0), (41.0, 1)])
    times, levels = data_edges(text)
    assert levels[0] == 3.3 and levels[-1] == 3.3
    opening = sequential.PRIME_NS + sequential.WINDOW_NS + sequential.PRECHARGE_NS
    assert (times[1] + times[2]) / 2 == pytest.approx(opening + 35.5)
    assert (times[3] + times[4]) / 2 == pytest.approx(opening + 41.0)
    assert times[2] - times[1] == pytest.approx(0.5 / 0.6, abs=2e-4)
    closing = re.search(r"^vclk CLK 0 pwl\((.*)\)$", text, re.M)[1].split()[-2]
    assert float(closing[:-1]) == pytest.approx(opening + 40.0 + 0.1 / 0.6 / 2, abs=2e-4)


def test_a_return_inside_the_edge_turns_d_back_short_of_the_rail():
    """A return 0.2 ns after the arrival at a 2 ns slew (3.333 ns ramps) turns D at 0.5 + 0.2 / (2 x 3.333) of VDD."""
    job = next(job for job in jobs_of() if job["kind"] == "constraint" and job["value"] == 0)
    _times, levels = data_edges(sequential.change_deck(job, 2.0, 40.0, [(35.5, 0), (35.7, 1)]))
    assert min(levels) == pytest.approx(3.3 * (0.5 - 0.2 / (2 * 2.0 / 0.6)), abs=1e-3)


def test_the_loaded_deck_holds_one_instance_and_one_read_per_load():
    job = next(job for job in jobs_of() if job["kind"] == "constraint" and job["value"] == 1)
    text = sequential.change_deck(job, 0.1, 40.0, [(35.6, 1)], LOADS)
    assert len(re.findall(r"^xdut\d D CLK Q\d VDD VSS DFLAT_1$", text, re.M)) == len(LOADS)
    assert [float(load) for load in re.findall(r"^cload\d Q\d 0 (\S+)p$", text, re.M)] == LOADS
    assert len(re.findall(r"^\.meas tran qedge\d when v\(Q\d\)=1.65 rise=last$", text, re.M)) == len(LOADS)


def test_overlapping_edges_are_refused():
    wave = sequential.Waveform()
    wave.edge(1.0, 1, 0.1)
    with pytest.raises(lib.CharacterisationError, match="overlaps"):
        wave.edge(1.1, 0, 0.1)


# runs with ngspice stood in for

def fake_ngspice(values):
    def run(folder, deck, pdk_root):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("")
        return dict(values(deck)) if callable(values) else dict(values)
    return run


def clock_values(held_levels=(3.3, 0.0), slew=0.1e-9):
    """Measures of a clock run: two windows that change Q, or four where each change is followed by a keeping one."""
    values = {}
    for number, level in enumerate(held_levels):
        values.update({f"energy{number}": -1e-13, f"high{number}": -2e-14, f"held{number}": level, f"kept{number}": level,
                       f"clkrise{number}": 6e-14, f"clkfall{number}": -6e-14})
    changes = (0, 1) if len(held_levels) == 2 else (0, 2)
    for number in changes:
        values.update({f"delay{number}": 2e-9, f"slew{number}": slew, f"dcharge{number}": 2e-14})
    return values


def clock_job(tmp_path, j=1):
    job = next(job for job in jobs_of() if job["kind"] == "clock" and job["i"] == 1 and job["j"] == j)
    return {**job, "folder": tmp_path / "clock"}


def test_a_clock_run_without_a_measure_fails(tmp_path, monkeypatch):
    values = clock_values()
    del values["slew1"]
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(values))
    with pytest.raises(lib.CharacterisationError, match="no slew1"):
        sequential.run_clock(clock_job(tmp_path))


def test_q_that_never_settles_fails_after_the_longer_windows(tmp_path, monkeypatch):
    highs = []

    def values(deck):
        highs.append(deck)
        return clock_values(held_levels=(3.3, 3.3, 0.0, 0.3))
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(values))
    with pytest.raises(lib.CharacterisationError, match=r"did not settle .* \(windows \[3\]\)"):
        sequential.run_clock(clock_job(tmp_path, j=0))
    assert len(highs) == lib.SETTLE_TRIES


def test_a_level_just_inside_the_settling_limit_is_taken(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(clock_values(held_levels=(3.3, 3.3 - 0.032, 0.0, 0.032))))
    found = sequential.run_clock(clock_job(tmp_path, j=0))
    assert found["rise"]["delay"] == pytest.approx(2.0)


@pytest.mark.parametrize("slews, refined", [([0.03e-9] * 2, True), ([0.03e-9, 0.01e-9], False)])
def test_a_coarse_step_is_refined_once(tmp_path, monkeypatch, slews, refined):
    steps = []

    def values(deck):
        steps.append(float(re.search(r"^\.tran 1p \S+ 0 (\S+)n$", deck, re.M)[1]))
        return clock_values(slew=slews[len(steps) - 1])
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(values))
    if refined:
        assert sequential.run_clock(clock_job(tmp_path))["rise"]["slew"] == pytest.approx(0.03)
    else:
        with pytest.raises(lib.CharacterisationError, match="fewer than 6"):
            sequential.run_clock(clock_job(tmp_path))
    assert steps == [0.01, 0.0025]


def test_a_run_at_the_lightest_load_keeps_each_value_for_a_window(tmp_path, monkeypatch):
    values = clock_values(held_levels=(3.3, 3.3, 0.0, 0.0))
    values.update(energy0=-3e-13 / 3.3, energy1=-1e-13 / 3.3, energy2=-2.5e-13 / 3.3, energy3=-1.2e-13 / 3.3,
                  high1=-0.2e-13 / 3.3, high3=-0.4e-13 / 3.3)
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(values))
    found = sequential.run_clock(clock_job(tmp_path, j=0))
    load = 0.002e-12 * 3.3 * 3.3
    assert found["rise"]["cycle"] == pytest.approx((3e-13 - load) * 1e12)
    assert found["fall"]["cycle"] == pytest.approx(2.5e-13 * 1e12)
    assert found["held"] == pytest.approx({"rise": 0.1, "fall": 0.12})
    assert found["clock_rise"] == pytest.approx(0.03) and found["clock_fall"] == pytest.approx((0.08 + 0.08) / 2)


def test_the_clock_deck_holds_no_window_past_the_lightest_load():
    for j, count in ((0, 4), (3, 2)):
        job = next(job for job in jobs_of() if job["kind"] == "clock" and job["i"] == 1 and job["j"] == j)
        _text, windows = sequential.clock_deck({**job, "step": 0.01})
        assert [value for _, value in windows] == ([1, 1, 0, 0] if count == 4 else [1, 0])


def test_assembly_without_a_window_that_keeps_q_fails():
    jobs = jobs_of()
    results = [result_of(job) for job in jobs]
    for job, result in zip(jobs, results):
        if job["kind"] == "clock" and job["j"] == 0 and job["i"] == 2:
            del result["held"]
    with pytest.raises(lib.CharacterisationError, match="holds no window that keeps Q"):
        sequential.assemble("DFLAT_1", 263.894, LATCH, jobs, results, LOADS)


def constraint_job(tmp_path, value=1, slews=(0.1,)):
    job = next(job for job in jobs_of() if job["kind"] == "constraint" and job["value"] == value)
    return {**job, "slews": list(slews), "folder": tmp_path / "constraint"}


def latch_model(setups, holds, value=1, runs=None, delays=None):
    """Runs of a latch that stores a change to value made at least setups[(slew, window)] before the closing edge,
    and keeps it when D returns no earlier than holds[slew] after that edge; D to Q runs give delays[slew] plus
    five times the load."""
    def values(deck):
        found = re.search(r"D (.*) into a (\S+) ns window, slew (\S+) ns", deck)
        changes = [tuple(map(float, re.fullmatch(r"(\d) at (\S+) ns", part).groups()))
                   for part in found[1].split(", ")]
        window, slew = float(found[2]), float(found[3])
        count = len(re.findall(r"^xdut", deck, re.M))
        if runs is not None and count == 1:
            runs.append((slew, window, len(changes)))
        (_, arrival), *back = changes
        held = window - arrival >= setups[(slew, window)] and all(time - window >= holds[slew] for _, time in back)
        level = 3.3 * (value if held else 1 - value)
        result = {f"q{number}": level for number in range(count)}
        if count > 1:
            result["dedge"] = 20e-9
            for number, load in enumerate(LOADS):
                result.update({f"qedge{number}": (20 + delays[slew] + 5 * load) * 1e-9,
                               f"qlow{number}": 30e-9, f"qhigh{number}": (30 + 0.1 + 6 * load) * 1e-9})
        return result
    return values


@pytest.mark.parametrize("value", [1, 0])
def test_the_searches_find_setup_and_hold_within_ten_picoseconds(tmp_path, monkeypatch, value):
    setups, holds = {(0.1, 5.0): 2.6, (0.1, 40.0): 4.404}, {0.1: 0.213}
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(latch_model(setups, holds, value, delays={0.1: 4.9})))
    found = sequential.run_constraint(constraint_job(tmp_path, value))
    assert found["window"] == 40.0 and found["windows"][5.0] == pytest.approx(2.6, abs=0.01)
    assert 4.404 <= found["setup"][0] - sequential.SETUP_GUARD_NS <= 4.414 and 0.213 <= found["hold"][0] <= 0.223
    assert found["late"] == pytest.approx(5.0 - 2.6, abs=0.01)
    assert found["delay"][0] == pytest.approx([4.9 + 5 * load for load in LOADS])
    assert found["slew"][0] == pytest.approx([0.1 + 6 * load for load in LOADS])


@pytest.mark.parametrize("setups, window", [({(0.1, 5.0): 2.6, (0.1, 40.0): 4.4}, 40.0),
                                            ({(0.1, 5.0): 4.4, (0.1, 40.0): 2.6}, 5.0)])
def test_the_window_that_needs_the_longer_setup_sets_the_constraints(tmp_path, monkeypatch, setups, window):
    runs = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(latch_model(setups, {0.1: 0.2}, runs=runs, delays={0.1: 4.9})))
    found = sequential.run_constraint(constraint_job(tmp_path))
    assert found["window"] == window and found["setup"][0] == pytest.approx(4.4 + sequential.SETUP_GUARD_NS, abs=0.01)
    assert {run_window for _, run_window, count in runs if count == 2} == {window}


def test_a_seeded_search_is_shorter_and_widens_where_its_seed_misses(tmp_path, monkeypatch):
    """The second slew's setup lies 0.06 ns from the first, inside the seed's span, and the third 0.35 ns from the
    second, past it, so its search spans the whole window again: 13 steps and two ends, against 6 steps and the two
    ends of the seed's span, and one more run where the seed's first end already fails."""
    setups = {(0.1, 5.0): 2.6, (0.1, 40.0): 4.36, (0.5, 40.0): 4.30, (2.0, 40.0): 4.65}
    runs = []
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(latch_model(setups, {0.1: 0.2, 0.5: 0.2, 2.0: 0.2}, runs=runs,
                                                                   delays={0.1: 4.9, 0.5: 5.0, 2.0: 5.3})))
    found = sequential.run_constraint(constraint_job(tmp_path, slews=(0.1, 0.5, 2.0)))
    assert all(setup <= found_setup - sequential.SETUP_GUARD_NS <= setup + 0.01
               for found_setup, setup in zip(found["setup"], (4.36, 4.30, 4.65)))
    searches = [sum(1 for slew, window, count in runs if slew == wanted and window == 40.0 and count == 1)
                for wanted in (0.1, 0.5, 2.0)]
    assert searches == [15, 8, 16]


@pytest.mark.parametrize("setup, message", [(42.5, "fails at -2 ns, where it must hold"),
                                            (0.0, "still holds at 5 ns")])
def test_a_search_without_a_boundary_in_its_range_fails(tmp_path, monkeypatch, setup, message):
    setups = {(0.1, 5.0): setup, (0.1, 40.0): 4.4}
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(latch_model(setups, {0.1: 0.2}, delays={0.1: 4.9})))
    with pytest.raises(lib.CharacterisationError, match=message):
        sequential.run_constraint(constraint_job(tmp_path))


def test_a_constraint_run_without_q_or_an_edge_of_q_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({}))
    with pytest.raises(lib.CharacterisationError, match="no measure of q0"):
        sequential.run_constraint(constraint_job(tmp_path))

    def no_edge(deck):
        found = latch_model({(0.1, 5.0): 2.6, (0.1, 40.0): 4.4}, {0.1: 0.2}, delays={0.1: 4.9})(deck)
        found.pop("qedge3", None)
        return found
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(no_edge))
    with pytest.raises(lib.CharacterisationError, match="no qedge3"):
        sequential.run_constraint(constraint_job(tmp_path))


def through_job(tmp_path, value=1, arrival=20.0):
    job = next(job for job in jobs_of() if job["kind"] == "through" and job["value"] == value
               and job["slew"] == 0.1 and job["arrival"] == arrival)
    return {**job, "folder": tmp_path / "through"}


def test_a_window_run_keeps_clk_high_and_reads_q_at_its_end(tmp_path):
    text = sequential.change_deck(through_job(tmp_path), 0.1, sequential.THROUGH_WINDOW_NS, [(20.0, 1)], LOADS,
                                  open_read=True)
    opening = sequential.PRIME_NS + sequential.WINDOW_NS + sequential.PRECHARGE_NS
    clock = [float(level) for level in re.findall(r"\S+n (\S+)", re.search(r"^vclk CLK 0 pwl\((.*)\)$", text, re.M)[1])]
    reads = {float(time) for time in re.findall(r"^\.meas tran q\d find v\(Q\d\) at=(\S+)n$", text, re.M)}
    stop = float(re.search(r"^\.tran 1p (\S+)n", text, re.M)[1])
    assert clock == [0.0, 0.0, 3.3, 3.3, 0.0, 0.0, 3.3]
    assert reads == {opening + sequential.THROUGH_WINDOW_NS - sequential.FAST_EDGE_NS}
    assert stop == pytest.approx(opening + sequential.THROUGH_WINDOW_NS)


@pytest.mark.parametrize("level, message", [(3.3 * 0.89, "does not hold 1 after CLK has been high for 80 ns"),
                                            (3.3 * 0.91, None)])
def test_a_window_run_whose_q_has_not_moved_at_its_end_fails(tmp_path, monkeypatch, level, message):
    def values(deck):
        found = latch_model({(0.1, 80.0): 4.4}, {0.1: 0.2}, delays={0.1: 16.8})(deck)
        return {**found, **{f"q{number}": level for number in range(len(LOADS))}}
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(values))
    if message:
        with pytest.raises(lib.CharacterisationError, match=message):
            sequential.run_through(through_job(tmp_path))
    else:
        assert sequential.run_through(through_job(tmp_path))["delay"] == pytest.approx([16.8 + 5 * load for load in LOADS])


@pytest.mark.parametrize("stops, message", [(1, None), (2, "ngspice failed"), (0, "ngspice failed")])
def test_a_window_run_that_ngspice_stops_on_its_time_step_runs_once_more_with_another(tmp_path, monkeypatch, stops,
                                                                                    message):
    """ngspice stops the first run, or both, on too small a time step, or fails the first for another reason."""
    steps = []
    model = latch_model({(0.1, 80.0): 4.4}, {0.1: 0.2}, delays={0.1: 16.8})

    def run(folder, deck, pdk_root):
        steps.append(float(re.search(r"^\.tran 1p \S+ 0 (\S+)n$", deck, re.M)[1]))
        folder.mkdir(parents=True, exist_ok=True)
        if len(steps) <= max(stops, 1):
            (folder / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 9.19e-08\n" if stops else
                                            "Error: no such model\n")
            raise lib.CharacterisationError(f"{folder}/run.log: ngspice failed (exit 1)")
        (folder / "run.log").write_text("")
        return model(deck)
    monkeypatch.setattr(spice, "ngspice", run)
    if message:
        with pytest.raises(lib.CharacterisationError, match=message):
            sequential.run_through(through_job(tmp_path))
    else:
        assert sequential.run_through(through_job(tmp_path))["delay"][0] == pytest.approx(16.8 + 5 * LOADS[0])
    assert steps == [sequential.CHANGE_STEP_NS, sequential.RETRY_STEP_NS][:1 + (stops > 0)]


def test_a_window_run_without_an_edge_of_q_fails(tmp_path, monkeypatch):
    def values(deck):
        found = latch_model({(0.1, 80.0): 4.4}, {0.1: 0.2}, delays={0.1: 16.8})(deck)
        found.pop("qlow2")
        return found
    monkeypatch.setattr(spice, "ngspice", fake_ngspice(values))
    with pytest.raises(lib.CharacterisationError, match="no qlow2"):
        sequential.run_through(through_job(tmp_path))


def test_a_wrong_state_at_dc_fails(tmp_path, monkeypatch):
    job = {**next(job for job in jobs_of() if job["kind"] == "states"), "folder": tmp_path / "states"}
    levels = {f"{node}{number}": 1.0 for number in range(6) for node in ("q", "sb", "rb", "sq", "rq")}

    def run(folder, deck, pdk_root):
        folder.mkdir(parents=True, exist_ok=True)
        # Q reads 0 at DC in every state
        (folder / "run.log").write_text("i(vvdd) = -2.0e-12\nv(q) = 0.0\n")
        return levels
    monkeypatch.setattr(spice, "ngspice", run)
    with pytest.raises(lib.CharacterisationError, match=r"Q is 0.000 V at DC in state CLK&D&Q"):
        sequential.run_states(job)


def test_a_state_run_without_a_level_fails(tmp_path, monkeypatch):
    job = {**next(job for job in jobs_of() if job["kind"] == "states"), "folder": tmp_path / "states"}
    monkeypatch.setattr(spice, "ngspice", fake_ngspice({"q0": 0.0}))
    with pytest.raises(lib.CharacterisationError, match="no level of sb, rb, sq, rq in state !CLK&!D&!Q"):
        sequential.run_states(job)


# a second bench for the constraint figures

def committed(kind, table):
    cell = liberty.read(ROOT / "lib" / "crivet_typ_3p30V_25C.lib").child("cell", "DFLAT_1")
    timing = next(timing for timing in cell.child("pin", "D").children("timing") if timing.get("timing_type") == kind)
    return liberty.numbers(timing.child(table).get("values"), kind)[0]


def margin_bench(extracted, folder):
    """The margin bench with CLK and D at the reference slew of the constraints."""
    pdk_root = lib.kit_root()
    return margin.Bench([*lib.models(TYP, pdk_root), f".include {extracted / 'build' / 'extracted' / 'DFLAT_1.spice'}"],
                        "DFLAT_1", 3.3, extracted / folder, pdk_root, clock_slew=sequential.REFERENCE_SLEW,
                        data_slew=sequential.REFERENCE_SLEW)


def changed_window(bench, value, window, changes, measures=()):
    """The margin bench's waveforms: a clean window that stores the opposite of value, 5.0 ns of CLK low, then a
    window of window ns that opens with D at the opposite value and takes D's changes; Q read after the precharge."""
    waveforms = bench.waveforms()
    opening = margin.primed(waveforms, value, 5.0)
    waveforms.data[-2:] = []
    waveforms.set("clk", opening, 1)
    for time, level in changes:
        waveforms.set("d", opening + time, level)
    waveforms.set("clk", opening + window, 0)
    read = opening + window + margin.PRECHARGE_NS - margin.EDGE_NS
    waveforms.stop = read + margin.EDGE_NS
    waveforms.measure(f".meas tran q find v(q) at={read:.4f}n")
    for line in measures:
        waveforms.measure(line.format(opening=opening))
    return margin.run_waveforms(bench, waveforms, f"{len(changes)} changes", max_step=0.02), opening


def test_the_committed_setup_and_hold_agree_with_the_margin_bench(extracted):
    """The margin bench's own waveforms in the 40 ns window that sets the constraints: an arrival 50 ps before each
    value's setup is stored, and one 50 ps past the latest stored change (the setup less its guard) is lost; after an
    arrival at the setup, a return 50 ps after the hold keeps the value and one 50 ps before loses it. So neither
    constraint is swapped, off by a factor or counted from the wrong edge."""
    window = sequential.WINDOWS_NS[-1]
    bench = margin_bench(extracted, "setup_bench")
    for value, table in ((1, "rise_constraint"), (0, "fall_constraint")):
        setup, hold = committed("setup_falling", table), committed("hold_falling", table)
        stored = [margin.stored(changed_window(bench, value, window, changes)[0]["q"], value, 3.3) for changes in (
            [(window - setup - 0.05, value)], [(window - setup + sequential.SETUP_GUARD_NS + 0.05, value)],
            [(window - setup, value), (window + hold + 0.05, 1 - value)],
            [(window - setup, value), (window + hold - 0.05, 1 - value)])]
        assert stored == [True, False, True, False], (value, setup, hold)


def test_the_committed_data_to_q_delay_agrees_with_a_written_waveform(extracted):
    """D that arrives 20 ns into an 80 ns window, as in the D to Q runs, once the old line has settled, at 0.1 ns slew, Q
    loaded by the first load: the last crossing of Q found in the written waveform lies within 5% of the typical
    Liberty's D to Q delay, the longest over the arrivals."""
    window = sequential.THROUGH_WINDOW_NS
    cell = liberty.read(ROOT / "lib" / "crivet_typ_3p30V_25C.lib").child("cell", "DFLAT_1")
    timing = next(timing for timing in cell.child("pin", "Q").children("timing") if timing.get("related_pin") == "D")
    first, second, rows = liberty.table(timing.child("cell_rise"), "D to Q")
    bench = margin_bench(extracted, "dq_bench")
    bench.include = [*bench.include, f"cq q 0 {second[0]}p"]
    arrival = 20.0
    values, opening = changed_window(bench, 1, window, [(arrival, 1)])
    folder = bench.folder / f"case{bench.runs:03d}"
    text = (folder / "run.sp").read_text().replace("\n.end\n", "\n.control\nrun\nwrdata q.txt v(q)\n.endc\n.end\n")
    values = lib.ngspice(folder.with_name("written"), text, lib.kit_root())
    rows_written = [tuple(map(float, line.split()[:2])) for line in
                    (folder.with_name("written") / "q.txt").read_text().splitlines() if line.strip()]
    crossings = [t1 + (1.65 - q1) / (q2 - q1) * (t2 - t1) for (t1, q1), (t2, q2) in zip(rows_written, rows_written[1:])
                 if q1 < 1.65 <= q2]
    assert margin.stored(values["q"], 1, 3.3) and crossings
    delay = crossings[-1] * 1e9 - (opening + arrival)
    assert delay == pytest.approx(rows[first.index(0.1)][0], rel=0.05)


@pytest.mark.parametrize("text, message", [(None, "unreadable"), ("{", "unreadable"),
                                           ('{"DFLAT_1": {"typ": {"1": {"window": "long"}}}}', "not the setup searches"),
                                           ('{"DFLAT_1": {"typ": {"1": {"window": 40, "late": 2.4, "setups": {}}}}}',
                                            "not the setup searches")])
def test_a_missing_or_garbled_windows_file_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "build" / "lib").mkdir(parents=True)
        (tmp_path / "build" / "lib" / lib.WINDOWS).write_text(text)
    with pytest.raises(lib.CharacterisationError, match=message):
        lib.read_windows(tmp_path)
