import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from crivet import lib, liberty, margin, netlists, verilog

from test_hold import CORNERS, LIBERTY, one_stage

HIGH_NS = 40.0
# D's 50% point after the opening edge, besides the setup arrival of each value
ARRIVALS_NS = (1.0, 3.0, 6.0, 10.0, 15.0, 20.0, 25.0)
# an index point of the D to Q tables on both axes, so that OpenSTA reads the table without interpolating
SLEW_NS = 0.1
LOAD_PF = 0.01
# the specification's agreement of Liberty with ngspice
RELATIVE, ABSOLUTE_NS = 0.05, 0.002
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time", re.M)
GIVEN = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+time given to startpoint", re.M)


def setup_arrival(corner, value):
    """D's arrival after the opening edge at the setup before the closing edge, from the committed Liberty file, to
    the picosecond at or before it, because OpenSTA gives a path no more than the time that the setup leaves."""
    cell = liberty.read(LIBERTY[corner]).child("cell", "DFLAT_1")
    rise, fall = verilog.constraints(cell, "D", "CLK", "setup_falling", str(LIBERTY[corner]), SLEW_NS)
    return math.floor((HIGH_NS - (rise if value else fall)) * 1000) / 1000


def cases():
    return [(corner, value, arrival) for corner in ("typ", "slow") for value in (1, 0)
            for arrival in (*ARRIVALS_NS, setup_arrival(corner, value))]


def transistor_delay(netlist, corner, value, arrival, folder):
    """ngspice: a clean window that stored the opposite value and 5.0 ns of CLK low, then a 40 ns window that opens
    with D at the opposite value; D turns to value arrival ns after the opening edge, both edges 0.1 ns from 20 to
    80%, and Q drives LOAD_PF. The delay runs from D's 50% point to Q's last 50% crossing, and Q must hold value
    after the window."""
    vdd = corner["vdd"]
    bench = margin.Bench([*lib.models(corner, lib.kit_root()), f".include {netlist}", f"cq q 0 {LOAD_PF}p"], "DFLAT_1",
                         vdd, folder, lib.kit_root(), clock_slew=SLEW_NS, data_slew=SLEW_NS)
    waveforms = bench.waveforms()
    opening = margin.primed(waveforms, value, 5.0)
    waveforms.data[-2:] = []
    waveforms.set("clk", opening, 1)
    waveforms.set("d", opening + arrival, value)
    waveforms.set("clk", opening + HIGH_NS, 0)
    read = opening + HIGH_NS + margin.PRECHARGE_NS - margin.EDGE_NS
    waveforms.stop = read + margin.EDGE_NS
    edge = "rise" if value else "fall"
    waveforms.measure(f".meas tran dedge when v(d)={vdd / 2} {edge}=1 td={opening + arrival - 1.0:.4f}n")
    waveforms.measure(f".meas tran qedge when v(q)={vdd / 2} {edge}=last")
    waveforms.measure(f".meas tran q find v(q) at={read:.4f}n")
    values = margin.run_waveforms(bench, waveforms, f"D to {value} {arrival:g} ns into a {HIGH_NS:g} ns window",
                                  max_step=0.02)
    if missing := [name for name in ("dedge", "qedge", "q") if name not in values]:
        pytest.fail(f"{folder}: no measure of {', '.join(missing)}")
    if not margin.stored(values["q"], value, vdd):
        pytest.fail(f"{folder}: Q is {values['q']:.3f} V after D turned to {value} {arrival:g} ns into the window")
    return (values["qedge"] - values["dedge"]) * 1e9


def borrowed_delay(report, arrival):
    """D to Q of OpenSTA's path from the latch: the data arrival time at q less the time given to the startpoint, which
    must be D's arrival, because the path borrows through the open window."""
    given, found = GIVEN.search(report), ARRIVAL.search(report)
    if not given or not found:
        pytest.fail(f"OpenSTA reports no borrowed path through the latch:\n{report}")
    if abs(float(given.group(2)) - arrival) > 1e-4:
        pytest.fail(f"OpenSTA gives the startpoint {given.group(2)} ns, not D's arrival at {arrival:g} ns:\n{report}")
    return float(found.group(1)) - arrival


def opensta_delay(path, value, arrival, folder):
    """OpenSTA on path: a clock high for HIGH_NS of every 2 HIGH_NS, D arriving arrival ns after its rising edge,
    Q into LOAD_PF; D to Q of Q's rising edge for value 1, its falling edge for value 0."""
    report = one_stage(path, folder, [
        f"create_clock -name clk -period {2 * HIGH_NS:g} -waveform {{0 {HIGH_NS:g}}} [get_ports clk]",
        f"set_input_delay {arrival:g} -clock clk [get_ports d]", f"set_input_transition {SLEW_NS} [get_ports d]",
        f"set_input_transition {SLEW_NS} [get_ports clk]", f"set_load {LOAD_PF} [get_ports q]",
        "set_output_delay 0 -clock clk [get_ports q]"],
        [f"report_checks -path_delay max -{'rise' if value else 'fall'}_to [get_ports q] -digits 4"])
    return borrowed_delay(report, arrival)


def short_by(table, simulated):
    """How far the table's delay falls short of the simulated one beyond the agreement of 5% or 2 ps, in ns; 0 where
    the table is long enough."""
    return max(0.0, simulated - table - max(RELATIVE * simulated, ABSOLUTE_NS))


def agrees(table, simulated):
    return abs(table - simulated) <= max(RELATIVE * simulated, ABSOLUTE_NS)


@pytest.fixture(scope="module")
def delays(extracted, tmp_path_factory):
    """ngspice and OpenSTA's D to Q of every case, the ngspice runs sharing the cores, one thread each."""
    netlist = netlists.current(extracted, "DFLAT_1")
    folder = tmp_path_factory.mktemp("borrow")
    chosen = cases()

    def simulate(number, case):
        corner, value, arrival = case
        return transistor_delay(netlist, CORNERS[corner], value, arrival, folder / f"spice{number}")
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        simulated = list(pool.map(simulate, range(len(chosen)), chosen))
    return {case: (opensta_delay(LIBERTY[case[0]], case[1], case[2], folder / f"sta{number}"), spice)
            for number, (case, spice) in enumerate(zip(chosen, simulated))}


@pytest.mark.parametrize("corner, value, arrival", cases())
def test_opensta_puts_q_no_earlier_than_the_transistors(corner, value, arrival, delays):
    """A path that borrows through the open window: Q no earlier in OpenSTA than in ngspice, beyond 5% or 2 ps."""
    table, simulated = delays[(corner, value, arrival)]
    assert short_by(table, simulated) == 0, (
        f"D to {value} arriving {arrival:g} ns after the opening edge at {corner}: OpenSTA's D to Q is {table:.3f} ns, "
        f"ngspice's {simulated:.3f} ns")


@pytest.mark.parametrize("corner, value", [(corner, value) for corner in ("typ", "slow") for value in (1, 0)])
def test_the_longest_delay_of_the_window_is_the_table_within_five_percent(corner, value, delays):
    """The longest ngspice delay over the arrivals, against OpenSTA at that arrival: the table is no longer than the
    slowest arrival needs, beyond 5% or 2 ps."""
    arrival = max((case for case in delays if case[:2] == (corner, value)), key=lambda case: delays[case][1])[2]
    table, simulated = delays[(corner, value, arrival)]
    assert agrees(table, simulated), (f"D to {value} at {corner}: the longest ngspice delay is {simulated:.3f} ns, for "
                                      f"D {arrival:g} ns after the opening edge, and OpenSTA's {table:.3f} ns")


# the comparison and the report reading

@pytest.mark.parametrize("table, simulated, short", [(10.0, 10.0, False), (9.51, 10.0, False), (9.49, 10.0, True),
                                                      (0.0385, 0.040, False), (0.0375, 0.040, True),
                                                      (20.0, 10.0, False)])
def test_a_table_is_short_only_past_five_percent_and_two_picoseconds(table, simulated, short):
    assert (short_by(table, simulated) > 0) == short


@pytest.mark.parametrize("table, simulated, agreeing", [(10.49, 10.0, True), (10.51, 10.0, False), (9.49, 10.0, False),
                                                        (0.0415, 0.040, True), (0.0425, 0.040, False)])
def test_agreement_is_five_percent_or_two_picoseconds_either_way(table, simulated, agreeing):
    assert agrees(table, simulated) == agreeing


REPORT = """Startpoint: stage (positive level-sensitive latch clocked by clk)
Endpoint: q (output port clocked by clk)
    Delay      Time   Description
---------------------------------------------------------
   0.0000    0.0000   clock clk (rise edge)
  20.0000   20.0000   time given to startpoint
   0.0000   20.0000 ^ stage/D (DFLAT_1)
   7.5171   27.5171 ^ stage/Q (DFLAT_1)
   0.0000   27.5171 ^ q (out)
            27.5171   data arrival time
"""


def test_the_delay_is_the_arrival_at_q_less_the_borrowed_time():
    assert borrowed_delay(REPORT, 20.0) == pytest.approx(7.5171)


@pytest.mark.parametrize("report, arrival, message", [
    (REPORT.replace("data arrival time", "arrival"), 20.0, "no borrowed path"),
    (REPORT.replace("time given to startpoint", "clock network delay (ideal)"), 20.0, "no borrowed path"),
    (REPORT, 15.0, "not D's arrival"), ("", 20.0, "no borrowed path")])
def test_a_report_without_a_borrowed_path_fails(report, arrival, message):
    with pytest.raises(pytest.fail.Exception, match=message):
        borrowed_delay(report, arrival)


def test_a_liberty_file_that_opensta_cannot_read_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (garbled) {\n  cell (DFLAT_1) {\n")
    with pytest.raises(pytest.fail.Exception):
        opensta_delay(path, 1, 20.0, tmp_path / "sta")
