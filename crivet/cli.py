import argparse
import importlib.util
import sys
import time
from pathlib import Path

from . import devices, lef, template as templates
from .template import ROOT

LIBRARY = ["TAP", "FILL_1", "INV_2"]


def cell_script(name):
    path = ROOT / "cells" / name / "layout.py"
    if not path.exists():
        raise SystemExit(f"crivet: no cell {name} ({path} is missing)")
    spec = importlib.util.spec_from_file_location(f"crivet_cell_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_cell(name, template, build):
    cell = cell_script(name).draw(template)
    if name != template.tap_cell:
        template.check_width(name, cell.width)
    return cell.write(build / "gds" / f"{name}.gds")


def write_lef(names, template, build):
    entries = [(build / "gds" / f"{name}.gds", ROOT / "cells" / name / f"{name}.cdl") for name in names]
    target = build / "lef" / "crivet.lef"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(lef.library(entries, template))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivet")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="build one cell's layout and refresh the library LEF")
    one.add_argument("names", nargs="+", metavar="NAME")
    commands.add_parser("cells", help="build every cell of the library and its LEF")
    args = parser.parse_args(argv)

    build = ROOT / "build"
    try:
        template = templates.load()
        names = LIBRARY if args.command == "cells" else args.names
        for count, name in enumerate(names, 1):
            start = time.time()
            path = build_cell(name, template, build)
            print(f"[{count}/{len(names)}] {name}: {path.relative_to(ROOT)} ({time.time() - start:.1f} s)")
        built = [name for name in LIBRARY if (build / "gds" / f"{name}.gds").exists()]
        print(f"wrote {write_lef(built, template, build).relative_to(ROOT)} with {', '.join(built)}")
    except (templates.TemplateError, devices.DeviceError, lef.LefError, ValueError) as error:
        print(f"crivet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
