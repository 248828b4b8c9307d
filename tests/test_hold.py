import re
import shutil
import subprocess

import pytest

from crivet import lib, liberty, margin, netlists

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "hold"
CORNERS = {corner["name"]: corner for corner in lib.corners(ROOT)}
LIBERTY = {"typ": ROOT / "lib" / "crivet_typ_3p30V_25C.lib", "slow": ROOT / "lib" / "crivet_slow_3p00V_125C.lib"}
SLACK = re.compile(r"(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)")
INPUT_SLEW_NS = 0.1

# (corner, CLK high in ns, value held from before the opening edge, its change in ns after the opening edge)
CHANGES = [("typ", 10.0, 1, 5.25), ("typ", 10.0, 1, 5.5), ("typ", 20.0, 1, 10.0), ("typ", 20.0, 0, 10.0),
           ("typ", 20.0, 1, 14.0), ("typ", 20.0, 0, 14.0), ("slow", 20.0, 1, 10.0), ("slow", 20.0, 0, 10.0),
           ("typ", 10.0, 1, 6.0), ("slow", 10.0, 0, 4.0)]


def stored_by_transistors(netlist, corner, high, value, change, folder):
    """Q after a window of high ns in which D holds value from before the opening edge and turns at change, after a
    clean window that stored the opposite value and 5.0 ns of CLK low."""
    bench = margin.Bench([*lib.models(corner, lib.kit_root()), f".include {netlist}"], "DFLAT_1", corner["vdd"], folder,
                         lib.kit_root())
    waveforms = bench.waveforms()
    opening = margin.primed(waveforms, value, 5.0)
    waveforms.set("clk", opening, 1)
    waveforms.set("d", opening + change, 1 - value)
    waveforms.set("clk", opening + high, 0)
    read = opening + high + margin.PRECHARGE_NS - margin.EDGE_NS
    waveforms.stop = read + margin.EDGE_NS
    waveforms.measure(f".meas tran q find v(q) at={read:.4f}n")
    level = margin.run_waveforms(bench, waveforms, f"D turns {change:g} ns into a {high:g} ns window")["q"]
    assert level < 0.1 * corner["vdd"] or level > 0.9 * corner["vdd"], f"Q settled at {level:.3f} V"
    return int(level > corner["vdd"] / 2)


def one_stage(path, folder, constraints, reports):
    """OpenSTA on one DFLAT_1 of path between the ports clk, d and q, with the SDC lines constraints: the output of
    the report commands."""
    if not shutil.which("sta"):
        pytest.fail("sta is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stage.sdc").write_text("\n".join(constraints) + "\n")
    (folder / "stage.tcl").write_text("\n".join([
        f"read_liberty {path}", f"read_verilog {CASES / 'one_stage.v'}", "link_design one_stage",
        f"read_sdc {folder / 'stage.sdc'}", *reports]) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "stage.tcl")], capture_output=True,
                          text=True)
    if done.returncode != 0:
        pytest.fail(f"sta exited {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout + done.stderr


def opensta(path, high, change, folder):
    """OpenSTA's verdict on D turning change ns after the rising edge of a clock high for high ns of every 2 high ns:
    whether every setup and hold check at the stage is met."""
    output = one_stage(path, folder, [
        f"create_clock -name clk -period {2 * high:g} -waveform {{0 {high:g}}} [get_ports clk]",
        f"set_input_delay {change:g} -clock clk [get_ports d]", f"set_input_transition {INPUT_SLEW_NS} [get_ports d]",
        "set_input_transition 0.1 [get_ports clk]", "set_load 0.002 [get_ports q]"],
        ["report_checks -path_delay min -to stage/D -digits 4", "report_checks -path_delay max -to stage/D -digits 4"])
    slacks = [float(value) for value in SLACK.findall(output)]
    assert len(slacks) == 2, output
    return min(slacks) >= 0


def liberty_takes(path, value, change, high):
    """The value that the Liberty function stores where its checks are met: D at the opening edge for a flip-flop,
    D at the closing edge for a latch."""
    cell = liberty.read(path).child("cell", "DFLAT_1")
    if cell.child("ff") is not None:
        return value if change > 0 else 1 - value
    if cell.child("latch") is not None:
        return 1 - value if change < high else value
    pytest.fail(f"{path}: DFLAT_1 is neither a flip-flop nor a latch")


@pytest.fixture(scope="module")
def transistors(extracted, tmp_path_factory):
    netlist = netlists.current(extracted, "DFLAT_1")
    folder = tmp_path_factory.mktemp("hold")
    found = {}
    for number, (corner, high, value, change) in enumerate(CHANGES):
        found[(corner, high, value, change)] = stored_by_transistors(netlist, CORNERS[corner], high, value, change,
                                                                    folder / f"case{number}")
    return found


@pytest.mark.parametrize("corner, high, value, change", CHANGES)
def test_opensta_flags_every_change_that_the_liberty_does_not_store(corner, high, value, change, transistors, tmp_path):
    """A D change inside a CLK high phase longer than the design window: either OpenSTA flags its timing, or the
    transistors store what the Liberty function says."""
    met = opensta(LIBERTY[corner], high, change, tmp_path)
    stored = transistors[(corner, high, value, change)]
    expected = liberty_takes(LIBERTY[corner], value, change, high)
    assert not met or stored == expected, (f"OpenSTA meets D turning {change:g} ns into a {high:g} ns window at {corner}, "
                                           f"where the Liberty stores {expected} and the transistors {stored}")


def test_liberty_function_of_a_garbled_or_unknown_cell_fails(tmp_path):
    path = tmp_path / "none.lib"
    path.write_text("library (none) {\n  cell (DFLAT_1) {\n    area : 1;\n  }\n}\n")
    with pytest.raises(pytest.fail.Exception, match="neither a flip-flop nor a latch"):
        liberty_takes(path, 1, 5.0, 10.0)
