"""Whether one mismatch sample of DFLAT_1 rejects D = 2.0 ns at the start and at the end of a 5.0 ns window, for
both values, for signoff's command form: python3 benches/dflat_reject.py"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crivet import bench, function, margin, mc  # noqa: E402

WIDTH_NS = 2.0
WINDOW_NS = 5.0


def main():
    try:
        header, netlist, folder, corner = bench.environment()
    except bench.BenchError as error:
        print(f"dflat_reject: {error}", file=sys.stderr)
        return 1
    # signoff's header carries the sample's mismatch sections and seed
    latch = margin.Bench([f".include {header}", f".include {netlist}"], "DFLAT_1", corner["vdd"], folder / "reject", None)
    sample = mc.Sample(0, 0)
    try:
        cell = function.load(ROOT, "DFLAT_1")
        mc.run_window(latch, WIDTH_NS, WINDOW_NS, sample, cell.storage[:2], branches=cell.window.get("branches"))
    except (margin.MarginError, mc.MonteCarloError, function.FunctionError) as error:
        print(f"dflat_reject: {error}", file=sys.stderr)
        return 1
    for case in sample.failed:
        print(f"not rejected: {case}")
    print(f"rejected = {1 if sample.rejected else 0}")
    print(f"least discrimination: {sample.closest}")
    print(f"discrimination_v = {sample.discrimination:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
