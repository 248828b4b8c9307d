"""OpenSTA's lookup of a combinational cell's delay and transition tables at the geometric middles of their index
intervals against ngspice, for signoff's command form: python3 benches/between.py NAME"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from crivet import bench, between, function, lib, netlists  # noqa: E402

WORKERS = 4


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("between: give one cell name", file=sys.stderr)
        return 1
    name = argv[0]
    try:
        header, netlist, folder, corner = bench.environment()
        liberty_path = bench.corner_liberty(ROOT, os.environ.get("SIGNOFF_CORNER", ""))
        # signoff's run folder holds its own .spiceinit, so the runs write none
        rows = between.check(ROOT, name, corner, liberty_path, netlist, [f".include {header}"], None, folder / "between",
                             WORKERS)
    except (bench.BenchError, between.BetweenError, lib.CharacterisationError, function.FunctionError,
            netlists.NetlistError) as error:
        print(f"between: {error}", file=sys.stderr)
        return 1
    for row in rows:
        if row[-1]:
            print(f"missed: {between.describe(name, row)}")
    print(f"worst: {between.describe(name, between.worst(rows))}")
    print(f"points = {len(rows)}")
    print(f"misses = {sum(1 for row in rows if row[-1])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
