"""Least critical charge of DFLAT_1 over its hit times, for signoff's command form: python3 benches/dflat_strike.py"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crivet import bench, margin, strike  # noqa: E402

WORKERS = 4


def main():
    try:
        header, netlist, folder, corner = bench.environment()
    except bench.BenchError as error:
        print(f"dflat_strike: {error}", file=sys.stderr)
        return 1
    # window hits count as well, because one can keep the window from storing D and so leave the old value
    try:
        # signoff's run folder holds its own .spiceinit, so the runs write none
        results, runs = strike.run_corner(netlist, "DFLAT_1", corner, folder / "strike", None, WORKERS,
                                          models=[f".include {header}"])
        charge, key = strike.least(results)
    except (strike.StrikeError, margin.MarginError) as error:
        print(f"dflat_strike: {error}", file=sys.stderr)
        return 1
    for node, row in strike.table(results).items():
        shown = ["no upset" if row[phase] is None else f"{row[phase][0]:.1f} fC, {row[phase][1]}" for phase in ("low", "high")]
        print(f"* {node}: {shown[0]}; {shown[1]}")
    print(f"* least: {strike.describe(key)}, {runs} ngspice runs")
    print(f"qcrit_min_fc = {charge:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
