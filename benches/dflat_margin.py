"""S of DFLAT_1 at D = 2.0 ns, for signoff's command form: python3 benches/dflat_margin.py"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crivet import margin  # noqa: E402

WIDTH_NS = 2.0


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"dflat_margin: signoff's environment lacks {error}", file=sys.stderr)
        return 1
    for path in (header, netlist):
        if not path.is_file():
            print(f"dflat_margin: {path} does not exist", file=sys.stderr)
            return 1
    # signoff's run folder holds its own .spiceinit, so the bench writes none
    bench = margin.Bench([f".include {header}", f".include {netlist}"], "DFLAT_1", vdd, folder / "margin", None)
    try:
        value = margin.search_window(bench.rejects, WIDTH_NS)
    except margin.MarginError as error:
        print(f"dflat_margin: {error}", file=sys.stderr)
        return 1
    print(f"s_margin = {value:.4f}")
    print(f"runs = {bench.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
