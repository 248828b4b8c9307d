import argparse
import sys

from . import lib, library, margin, netlists, project, views

CELL_ERRORS = (library.BuildError, *library.ERRORS)
RUN_ERRORS = (margin.MarginError, netlists.NetlistError, lib.CharacterisationError, project.ProjectError)


class Parser(argparse.ArgumentParser):
    """Argument errors in one line, as every other error of the command."""

    def error(self, message):
        command = self.prog.split()[1:]
        self.exit(2, f"crivet: {command[0] + ': ' if command else ''}{message} (see '{self.prog} --help')\n")


def at_least_one(unit):
    """An argument type for a whole number of at least one unit."""
    def convert(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
        if value < 1:
            raise argparse.ArgumentTypeError(f"{value}: at least one {unit}")
        return value
    return convert


positive = at_least_one("ngspice run at once")
positive_count = at_least_one("sample")


def names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def slews(args):
    """The 20 to 80% times of CLK and D edges that were asked for, None where the bench's own ramps stand."""
    return tuple(None if text is None else margin.parse_width(text, option)
                 for text, option in ((args.clock_slew, "--clock-slew"), (args.data_slew, "--data-slew")))


def fail(error):
    if isinstance(error, OSError):
        text = f"{error.filename or 'build'}: {error.strerror or error}"
    else:
        text = str(error)
    print(f"crivet: {' '.join(text.split())}", file=sys.stderr)
    return 1


def main(argv=None):
    parser = Parser(prog="crivet", description="builds the Crivet cells of the project folder it is run in")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="build some cells' layouts and refresh the library LEF")
    one.add_argument("names", nargs="+", metavar="NAME")
    commands.add_parser("cells", help="build every cell of the library and its LEF")
    characterise = commands.add_parser("lib", help="characterise the extracted cells into build/lib, then write build/verilog and the datasheets")
    characterise.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: every core)")
    commands.add_parser("block", help="synthesise, place and route the latch block into build/block with OpenROAD-flow-scripts")
    security = commands.add_parser("margin", help="the security margin S of a filtering latch at one pulse width")
    security.add_argument("name", metavar="NAME")
    security.add_argument("--width", default="2n", help="pulse width D (default 2n)")
    security.add_argument("--corner", default="typ,slow,fast", help="corners, comma separated (default typ,slow,fast)")
    security.add_argument("--extracted", action="store_true",
                          help="use build/extracted/NAME.spice, extracted again when older than the layout or schematic")
    security.add_argument("--compare", action="store_true", help="also bisect the pulse width at the window found")
    security.add_argument("--cases", action="store_true", help="then run the datasheet cases (late data, t_cq, t_res, long windows)")
    security.add_argument("--clock-slew", default=None, help="20 to 80%% time of the CLK edges of the search and of the window, late-data, t_cq and t_res cases (default 0.06n)")
    security.add_argument("--data-slew", default=None, help="20 to 80%% time of the D edges, as --clock-slew (default 0.06n)")
    sampled = commands.add_parser("mc", help="S of a filtering latch over mismatch samples, or with --window the samples that a fixed window fails")
    sampled.add_argument("name", metavar="NAME")
    sampled.add_argument("-n", dest="count", type=positive_count, default=100, help="samples (default 100)")
    sampled.add_argument("--corner", default="typ,slow", help="corners, comma separated (default typ,slow)")
    sampled.add_argument("--width", default="2n", help="pulse width D (default 2n)")
    sampled.add_argument("--window", default=None, help="count the samples that this window fails to reject D in, instead of S")
    sampled.add_argument("--seed", default=None, help="seed of the first sample (default 1001); sample k takes seed + k")
    sampled.add_argument("--offsets", default=None, metavar="FILE",
                         help="threshold offsets for model cards without mismatch statements, labelled as an assumption")
    sampled.add_argument("--schematic", action="store_true", help="use the schematic instead of the extracted netlist")
    sampled.add_argument("--clock-slew", default=None, help="20 to 80%% time of the CLK edges (default 0.06n)")
    sampled.add_argument("--data-slew", default=None, help="20 to 80%% time of the D edges (default 0.06n)")
    sampled.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: every core)")
    hit = commands.add_parser("strike", help="least critical charge of every node of a cell over hit times with CLK low and high")
    hit.add_argument("name", metavar="NAME")
    hit.add_argument("--node", default="all", help="nodes to strike, comma separated, or all (default all)")
    hit.add_argument("--corner", default="typ,slow", help="corners, comma separated (default typ,slow)")
    hit.add_argument("--extracted", action="store_true",
                     help="use build/extracted/NAME.spice, extracted again when older than the layout or schematic")
    hit.add_argument("--jobs", type=positive, default=None, help="ngspice runs at once (default: every core)")
    phase = commands.add_parser("phases", help="report every filtering stage fed from a stage whose window is on the same clock phase")
    phase.add_argument("netlist", metavar="NETLIST", help="a gate-level Verilog netlist of the library's cells")
    judge = commands.add_parser("check", help="signoff's drawn and model checks, then the hardening deck on build/gds/NAME.gds")
    judge.add_argument("name", metavar="NAME")
    judge.add_argument("--corner", default="typ,slow", help="corners whose open items of NAME are listed (default typ,slow)")
    args = parser.parse_args(argv)

    if args.command == "phases":
        from . import phases
        return phases.main(args.netlist)

    if args.command == "check":
        from . import check
        return check.main(args.name, args.corner)

    if args.command == "mc":
        from . import mc
        try:
            width = margin.parse_width(args.width)
            window = margin.parse_width(args.window) if args.window is not None else None
            first = mc.parse_seed(args.seed) if args.seed is not None else mc.FIRST_SEED
            results = mc.measure(project.find(), args.name, args.count, names(args.corner), width, window, args.offsets,
                                 args.jobs, not args.schematic, first, slews=slews(args))
        except (mc.MonteCarloError, *RUN_ERRORS, *CELL_ERRORS, OSError) as error:
            return fail(error)
        return 1 if mc.failing(results, window) else 0

    if args.command == "strike":
        from . import strike
        targets = None if args.node.strip().lower() == "all" else names(args.node)
        try:
            strike.measure(project.find(), args.name, names(args.corner), args.extracted, args.jobs, targets=targets)
        except (strike.StrikeError, *RUN_ERRORS, OSError) as error:
            return fail(error)
        return 0

    if args.command == "margin":
        try:
            root, width = project.find(), margin.parse_width(args.width)
            corners = names(args.corner)
            margin.measure(root, args.name, width, corners, args.extracted, args.compare, slews=slews(args))
            if args.cases:
                margin.run_cases(root, args.name, width, corners, args.extracted, slews=slews(args))
        except (*RUN_ERRORS, *CELL_ERRORS, OSError) as error:
            return fail(error)
        return 0

    if args.command == "block":
        from . import block
        return block.main()
    if args.command == "lib":
        return views.main(args.jobs)

    try:
        root = project.find()
        wanted = project.cells(root) if args.command == "cells" else list(dict.fromkeys(args.names))
        library.build(root, wanted)
    except CELL_ERRORS as error:
        return fail(error)
    return 0


if __name__ == "__main__":
    sys.exit(main())
