import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from crivet import bench as bench_form
from crivet import lib, margin, mc, spice

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "slew"
WINDOW = {"clock": "CLK", "data": "D", "output": "Q", "phase": "high"}
TYP = {"name": "typ", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


def bench_module():
    spec = importlib.util.spec_from_file_location("dflat_slew", ROOT / "benches" / "dflat_slew.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def crossings(points, level):
    """Times at which a PWL of (ns, fraction of VDD) points passes level."""
    found = []
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if (v1 - level) * (v2 - level) < 0:
            found.append(t1 + (level - v1) / (v2 - v1) * (t2 - t1))
    return found


# edges

def test_a_pulse_shorter_than_its_edges_turns_back_at_a_fifth_of_vdd():
    """A 2.0 ns pulse of 0 with 2.0 ns edges (3.333 ns ramps) turns where its lines cross, 0.5 - 2.0 / (2 * 3.333) = 0.2
    of VDD, and still passes VDD/2 at its start and its end."""
    schedule = margin.Schedule(5.0, 2.0, [(1, 0.5)], data_edge=margin.ramp(2.0))
    opening = schedule.closings[0] - 5.0
    start = opening + 0.5 * 3.0
    lowest = min(schedule.data, key=lambda point: point[1] if point[0] > opening else 2)
    assert lowest[1] == pytest.approx(0.2)
    assert lowest[0] == pytest.approx(start + 1.0)
    assert [time for time in crossings(schedule.data, 0.5) if time > opening - 1] == pytest.approx([start, start + 2.0])


def test_every_edge_keeps_the_slope_of_its_slew():
    schedule = margin.Schedule(5.0, 2.0, margin.cases(), clock_edge=margin.ramp(2.0), data_edge=margin.ramp(1.5))
    for points, ramp in ((schedule.clock, 2.0 / 0.6), (schedule.data, 1.5 / 0.6)):
        slopes = {round(abs((v2 - v1) / (t2 - t1)), 6) for (t1, v1), (t2, v2) in zip(points, points[1:]) if v1 != v2}
        assert slopes == {round(1 / ramp, 6)}


def test_sharp_edges_are_those_of_the_margin_bench():
    sharp = margin.Schedule(5.0, 2.0, margin.cases())
    assert sharp.clock_edge == sharp.data_edge == margin.EDGE_NS
    assert all(value in (0, 1) for _, value in sharp.clock + sharp.data)


def test_q_is_read_before_the_next_clock_edge_starts():
    slow = margin.Schedule(5.0, 2.0, [(1, 0.0)], clock_edge=margin.ramp(2.0))
    assert slow.samples[0][0] == pytest.approx(slow.stop - margin.ramp(2.0) / 2)
    assert slow.closings == pytest.approx([20.0])
    sharp = margin.Schedule(5.0, 2.0, [(1, 0.0)])
    assert sharp.samples[0][0] == pytest.approx(sharp.stop - margin.EDGE_NS)


def test_a_pulse_much_shorter_than_its_edges_still_passes_vdd_half_at_both_ends():
    schedule = margin.Schedule(5.0, 0.2, [(0, 0.0), (1, 1.0)], data_edge=margin.ramp(2.0))
    starts = [closing - 5.0 for closing in schedule.closings]
    assert crossings(schedule.data, 0.5) == pytest.approx([2.5, 12.5, 15.0, 15.2, 32.5, 39.8, 40.0])
    assert starts == pytest.approx([15.0, 35.0])


def test_the_deck_holds_levels_between_the_rails():
    schedule = margin.Schedule(5.0, 2.0, [(1, 0.5)], data_edge=margin.ramp(2.0))
    deck = margin.deck(schedule, [], "DFLAT_1", 3.0, "pulse")
    levels = [float(word) for word in deck.split("vd d 0 pwl(")[1].split(")")[0].split()[1::2]]
    assert min(levels) == pytest.approx(0.0) and max(levels) == pytest.approx(3.0)
    assert any(level == pytest.approx(0.6) for level in levels)


# the bench

def test_max_transitions_of_clock_and_data():
    bench = bench_module()
    assert bench.max_transitions(CASES / "latch.lib", "DFLAT_1", WINDOW) == (2.0, 1.5)


@pytest.mark.parametrize("case, cell, message", [
    ("no_data_limit.lib", "DFLAT_1", "pin D of DFLAT_1 has no max_transition"),
    ("latch.lib", "DFFR_1", "no cell DFFR_1"),
    ("garbled.lib", "DFLAT_1", "group pin is not closed"),
    ("missing.lib", "DFLAT_1", "unreadable"),
])
def test_a_missing_or_garbled_limit_fails(case, cell, message):
    bench = bench_module()
    with pytest.raises(bench.SlewError, match=message):
        bench.max_transitions(CASES / case, cell, WINDOW)


def test_the_liberty_file_of_the_corner(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "crivet.toml").write_text('[[corner]]\nname = "typ"\nlib = ["build/lib/typ.lib"]\n')
    assert bench_form.corner_liberty(tmp_path, "typ") == tmp_path / "build" / "lib" / "typ.lib"
    with pytest.raises(bench_form.BenchError, match="no Liberty file for the corner slow"):
        bench_form.corner_liberty(tmp_path, "slow")
    (tmp_path / "signoff" / "crivet.toml").write_text('[[corner]\n')
    with pytest.raises(bench_form.BenchError, match="unreadable"):
        bench_form.corner_liberty(tmp_path, "typ")


@pytest.mark.parametrize("gaps", [(0.30, 0.12, 0.25), (0.12, 0.30, 0.25), (0.30, 0.25, 0.12)])
def test_the_least_difference_names_its_edges_in_any_order(gaps, monkeypatch, tmp_path):
    bench = bench_module()
    given = iter(gaps)

    def window(latch, width, window_ns, sample, lines, positions, branches):
        sample.discrimination = next(given)
        sample.closest = f"case of {latch.clock_slew} and {latch.data_slew}"
        sample.failed = ["0 stored against a pulse at 1 of the window"] if latch.clock_slew and latch.data_slew else []
        sample.rejected = not sample.failed
    monkeypatch.setattr(bench.mc, "run_window", window)
    failed, closest = bench.run([], 3.3, tmp_path, (2.0, 1.5), ["SB", "RB"], "CLKI")
    names = [name for name, _, _ in bench.edge_cases(2.0, 1.5)]
    assert closest == (0.12, f"{names[gaps.index(0.12)]}: case of {[(2.0, None), (None, 1.5), (2.0, 1.5)][gaps.index(0.12)][0]} "
                             f"and {[(2.0, None), (None, 1.5), (2.0, 1.5)][gaps.index(0.12)][1]}")
    assert failed == [f"{names[2]}: 0 stored against a pulse at 1 of the window"]


def slew_project(tmp_path, liberty):
    """A project folder that holds the bench, its configuration's corner, DFLAT_1's cell.yaml and a Liberty file."""
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "dflat_slew.py", root / "benches")
    (root / "signoff").mkdir()
    (root / "signoff" / "crivet.toml").write_text('[[corner]]\nname = "typ"\nlib = ["typ.lib"]\n')
    (root / "cells" / "DFLAT_1").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "DFLAT_1" / "cell.yaml", root / "cells" / "DFLAT_1")
    shutil.copy(ROOT / "template.yaml", root)
    if liberty:
        shutil.copy(CASES / liberty, root / "typ.lib")
    header = tmp_path / "header.spice"
    header.write_text("\n".join(lib.models(TYP, lib.kit_root())) + "\n")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(spice.spiceinit(lib.kit_root()))
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(ROOT / "tests" / "cases" / "mc" / "stuck_lines.cdl"),
                       SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="typ",
                       SPICE_USERINIT_DIR=str(init))
    return subprocess.run([sys.executable, str(root / "benches" / "dflat_slew.py")], env=environment,
                          capture_output=True, text=True, cwd=root)


def test_a_stuck_latch_is_not_rejected_at_any_edge(tmp_path):
    """Q never rises, so every case that stores 1 fails at every edge kind, with the lines 3.3 V the wrong way round."""
    done = slew_project(tmp_path, "latch.lib")
    assert done.returncode == 0, done.stderr
    assert "max_transition: CLK 2 ns, D 1.5 ns" in done.stdout
    assert "rejected = 0" in done.stdout and "discrimination_v = -3.3000" in done.stdout
    assert done.stdout.count("not rejected:") == 15


def test_the_bench_fails_without_its_liberty_file(tmp_path):
    done = slew_project(tmp_path, None)
    assert done.returncode == 1 and "typ.lib: unreadable" in done.stderr and "rejected" not in done.stdout


@pytest.mark.parametrize("arguments, message", [
    (["--clock-slew", "slow"], "--clock-slew 'slow' is not a positive time"),
    (["--data-slew", "0n"], "--data-slew '0n' is not a positive time"),
])
def test_margin_refuses_a_slew_that_is_no_time(arguments, message, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    from crivet import cli
    assert cli.main(["margin", "DFLAT_1", "--corner", "typ", *arguments]) == 1
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and message in error[0]


def test_the_cases_take_the_edges_of_their_bench():
    slow = margin.Bench([], "DFLAT_1", 3.3, "unused", None, clock_slew=2.0, data_slew=1.5)
    waveforms = slow.waveforms()
    waveforms.set("clk", 5.0, 1)
    waveforms.set("d", 2.5, 1)
    assert waveforms.clock[-2:] == [(pytest.approx(5.0 - 2.0 / 0.6 / 2), 0), (pytest.approx(5.0 + 2.0 / 0.6 / 2), 1)]
    assert waveforms.data[-2:] == [(pytest.approx(2.5 - 1.5 / 0.6 / 2), 0), (pytest.approx(2.5 + 1.5 / 0.6 / 2), 1)]
    sharp = margin.Bench([], "DFLAT_1", 3.3, "unused", None).waveforms()
    assert sharp.clock_edge == sharp.data_edge == margin.EDGE_NS


def test_the_lines_are_read_where_the_branch_clock_falls(monkeypatch, tmp_path):
    """With a branch net the lines are read where it falls through VDD/2, from the start of each closing CLK ramp."""
    decks = []

    def simulate(folder, text, pdk_root):
        decks.append(text)
        return {**{f"q{number}": 3.3 * value for number, (value, _) in enumerate(margin.cases((0.0, 1.0)))},
                **{f"{name}{number}": 1.0 for name in ("first", "second") for number in range(4)}}
    monkeypatch.setattr(margin, "simulate", simulate)
    latch = margin.Bench([], "DFLAT_1", 3.3, tmp_path, None, clock_slew=2.0)
    mc.run_window(latch, 2.0, 5.0, mc.Sample(0, 0), ["SB", "RB"], branches="CLKI")
    probes = re.findall(r"^\.meas tran first0 find v\(xdut\.sb\) when v\(xdut\.clki\)=1\.65 fall=1 td=(\S+)n$", decks[0], re.M)
    closing = latch.schedule(5.0, 2.0, margin.cases((0.0, 1.0))).closings[0]
    assert probes and float(probes[0]) == pytest.approx(closing - 2.0 / 0.6 / 2, abs=1e-4)


def test_margin_hands_its_slews_to_the_search_and_to_the_cases(monkeypatch):
    monkeypatch.chdir(ROOT)
    from crivet import cli
    given = {}
    monkeypatch.setattr(margin, "measure", lambda *arguments, **options: given.setdefault("search", options["slews"]))
    monkeypatch.setattr(margin, "run_cases", lambda *arguments, **options: given.setdefault("cases", options["slews"]))
    assert cli.main(["margin", "DFLAT_1", "--corner", "typ", "--cases", "--clock-slew", "2n", "--data-slew", "1500p"]) == 0
    assert given == {"search": (2.0, 1.5), "cases": (2.0, 1.5)}
