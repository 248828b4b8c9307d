import re
import shutil
import subprocess

import pytest

from crivet import phases

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "pairs"
PHASES = ROOT / "tests" / "cases" / "phases"
LIBERTY = ROOT / "lib" / "crivet_typ_3p30V_25C.lib"
WINDOW = 5.0
MISMATCH = re.compile(r"MISMATCH cycle (\d+) d (\S) q (\S) expected (\S)")
CHECK = re.compile(r"Endpoint: (\S+).*?Path Type: (min|max).*?(-?\d+\.\d+)\s+slack", re.S)


def run(command):
    if not shutil.which(command[0]):
        pytest.fail(f"{command[0]} is not on the PATH")
    done = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    assert done.returncode == 0, f"{command[0]} exited with {done.returncode}\n{done.stdout}{done.stderr}"
    return done


def simulate(tmp_path, name):
    """(mismatches against pair_rtl.v, samples) of a pair from the phase cases in Icarus with its specify delays."""
    binary = tmp_path / f"{name}.vvp"
    run(["iverilog", "-gspecify", f"-DPAIR={name}", "-o", binary, CASES / "pair_tb.v", CASES / "pair_rtl.v",
         ROOT / "verilog" / "crivet.v", PHASES / f"{name}.v"])
    done = run(["vvp", "-n", binary])
    samples = re.search(r"DONE (\d+) samples", done.stdout)
    assert samples, done.stdout
    return [found.groups() for found in MISMATCH.finditer(done.stdout)], int(samples[1])


def sta(tmp_path, netlist, module, *constraints, to=""):
    """The OpenSTA report of the worst hold and setup paths at typ, or of those to the pin to, which must read the
    library without a warning."""
    script = tmp_path / "checks.tcl"
    target = f" -to {to}" if to else ""
    script.write_text("\n".join([f"read_liberty {LIBERTY}", f"read_verilog {netlist}", f"link_design {module}",
                                 *(f"read_sdc {path}" for path in constraints),
                                 f"report_checks -path_delay min{target} -digits 4",
                                 f"report_checks -path_delay max{target} -digits 4"]) + "\n")
    done = run(["sta", "-no_init", "-no_splash", "-exit", script])
    output = done.stdout + done.stderr
    assert not [line for line in output.splitlines() if "Warning" in line], output
    return output


def slacks(report):
    return {kind: (endpoint, float(slack)) for endpoint, kind, slack in CHECK.findall(report)}


def test_icarus_two_phase_pair_is_the_shift_register(tmp_path):
    """Icarus: q holds the d of the previous cycle at every sample, as in the RTL."""
    mismatches, samples = simulate(tmp_path, "two_phase")
    assert samples == 40
    assert mismatches == []


def test_icarus_same_phase_pair_passes_data_through(tmp_path):
    """Icarus: the second stage takes q1 as late data, so q is the d of the same cycle and never x."""
    mismatches, samples = simulate(tmp_path, "same_phase")
    assert samples == 40
    assert mismatches
    assert all(q == d for _, d, q, _ in mismatches), mismatches


def test_opensta_times_a_same_phase_pair_as_latches_and_only_the_phase_check_reports_it(tmp_path):
    """OpenSTA: second takes first's new value inside its 10 ns window by borrowing time, as the transistors do, so
    setup and hold are met at second and the race against the RTL's flip-flops shows only in crivet phases. The path
    on from second to q is left out, because OpenSTA adds the longest D to Q over the arrivals to second's D."""
    report = sta(tmp_path, PHASES / "same_phase.v", "same_phase", CASES / "pair.sdc", to="second/D")
    found = slacks(report)
    clock_to_q = float(re.search(r"(\d+\.\d+)\s+\d+\.\d+ [v^] first/Q", report)[1])
    assert found["max"][0] == "second" and found["max"][1] >= 0 and found["min"][1] > 0
    assert "time borrowed" in report
    assert 1.0 < clock_to_q < 3.0
    assert phases.check(ROOT, PHASES / "same_phase.v")[0] == ["first", "second"]


@pytest.mark.xfail(strict=True, reason="OpenSTA adds DFLAT_1's longest D to Q (16.8 ns at typ) to second's D, which "
                   "arrives 2.15 ns into the window, and puts q at 18.95 ns against the 18.0 ns that the output delay "
                   "leaves, where the window runs of crivet lib give a rising D 2 ns into the window 9.4 ns to Q")
def test_opensta_meets_every_path_of_a_same_phase_pair_as_the_transistors_do(tmp_path):
    """OpenSTA on the whole pair, the path from second to q included, which the transistors meet."""
    found = slacks(sta(tmp_path, PHASES / "same_phase.v", "same_phase", CASES / "pair.sdc"))
    assert found["max"][1] >= 0 and found["min"][1] > 0


def test_a_long_path_between_same_phase_stages_fails_opensta_and_the_phase_check(tmp_path):
    """OpenSTA: first's value reaches second after second's setup before the closing edge; crivet phases: first
    feeds second on one phase."""
    netlist = CASES / "long_path.v"
    found = slacks(sta(tmp_path, netlist, "long_path", CASES / "pair.sdc", CASES / "long_path.sdc"))
    assert found["max"][0] == "second" and found["max"][1] < 0
    route = ", ".join(f"repeater{index}" for index in range(1, 25))
    assert phases.check(ROOT, netlist) == (["first", "second"],
                                           [f"first feeds second through {route} (both windows open while clk is high)"])
