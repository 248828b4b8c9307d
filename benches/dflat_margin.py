"""S of DFLAT_1 at D = 2.0 ns, for signoff's command form: python3 benches/dflat_margin.py"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crivet import bench, margin  # noqa: E402

WIDTH_NS = 2.0


def main():
    try:
        header, netlist, folder, corner = bench.environment()
    except bench.BenchError as error:
        print(f"dflat_margin: {error}", file=sys.stderr)
        return 1
    # signoff's run folder holds its own .spiceinit, so the bench writes none
    latch = margin.Bench([f".include {header}", f".include {netlist}"], "DFLAT_1", corner["vdd"], folder / "margin", None)
    try:
        value = margin.search_window(latch.rejects, WIDTH_NS)
    except margin.MarginError as error:
        print(f"dflat_margin: {error}", file=sys.stderr)
        return 1
    print(f"s_margin = {value:.4f}")
    print(f"runs = {latch.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
