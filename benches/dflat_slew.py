"""Whether DFLAT_1 rejects D = 2.0 ns in the 5.0 ns window at every pulse position, for both values, with CLK, then
D, then both at the max_transition of the corner's Liberty file, for signoff's command form:
python3 benches/dflat_slew.py"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crivet import bench, function, liberty, margin, mc  # noqa: E402

CELL = "DFLAT_1"
WIDTH_NS = 2.0
WINDOW_NS = 5.0


class SlewError(RuntimeError):
    pass


def max_transitions(path, cell, window):
    """The max_transition of the clock and data pins of a latch, in ns, from its Liberty file."""
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise SlewError(str(error)) from None
    group = library.child("cell", cell)
    if group is None:
        raise SlewError(f"{path}: no cell {cell}")
    found = []
    for pin_name in (window["clock"], window["data"]):
        pin = group.child("pin", pin_name)
        value = pin.get("max_transition") if pin else None
        try:
            slew = float(value)
        except (TypeError, ValueError):
            raise SlewError(f"{path}: pin {pin_name} of {cell} has no max_transition") from None
        if not slew > 0:
            raise SlewError(f"{path}: pin {pin_name} of {cell} has max_transition {value}")
        found.append(slew)
    return tuple(found)


def edge_cases(clock, data):
    """CLK alone, D alone, then both at their slowest, each against the bench's own sharp edges."""
    return [(f"CLK {clock:g} ns", clock, None), (f"D {data:g} ns", None, data), (f"CLK and D {clock:g} and {data:g} ns", clock, data)]


def run(include, vdd, folder, slews, lines, branches=None):
    """Every case of every edge kind: the failing cases and the least line difference where the window closes, with
    the edge kind and case that gave it."""
    failed, closest = [], None
    for number, (name, clock, data) in enumerate(edge_cases(*slews)):
        latch = margin.Bench(include, CELL, vdd, folder / f"edges{number}", None, clock, data)
        sample = mc.Sample(0, 0)
        mc.run_window(latch, WIDTH_NS, WINDOW_NS, sample, lines, positions=margin.POSITIONS, branches=branches)
        failed += [f"{name}: {case}" for case in sample.failed]
        if closest is None or sample.discrimination < closest[0]:
            closest = (sample.discrimination, f"{name}: {sample.closest}")
    return failed, closest


def main():
    try:
        header, netlist, folder, corner = bench.environment()
        cell = function.load(ROOT, CELL)
        slews = max_transitions(bench.corner_liberty(ROOT, os.environ.get("SIGNOFF_CORNER", "")), CELL, cell.window)
        # signoff's run folder holds its own .spiceinit, so the bench writes none
        failed, closest = run([f".include {header}", f".include {netlist}"], corner["vdd"], folder, slews,
                              cell.storage[:2], cell.window.get("branches"))
    except (SlewError, bench.BenchError, margin.MarginError, mc.MonteCarloError, function.FunctionError) as error:
        print(f"dflat_slew: {error}", file=sys.stderr)
        return 1
    print(f"max_transition: CLK {slews[0]:g} ns, D {slews[1]:g} ns")
    for case in failed:
        print(f"not rejected: {case}")
    print(f"least discrimination: {closest[1]}")
    print(f"rejected = {0 if failed else 1}")
    print(f"discrimination_v = {closest[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
