import argparse
import importlib.util
import json
import os
import shutil
import sys
import tempfile
import time
import traceback
from pathlib import Path

from . import devices, lef, project, views
from .layout import Cell, LayoutError
from .template import TemplateError

ERRORS = (project.ProjectError, TemplateError, devices.DeviceError, lef.LefError, LayoutError)


class BuildError(RuntimeError):
    pass


def where(path, error):
    """file:line of the deepest frame of the error inside path, or the path alone."""
    line = getattr(error, "lineno", None) if isinstance(error, SyntaxError) else None
    for frame in traceback.extract_tb(error.__traceback__):
        if Path(frame.filename).resolve() == Path(path).resolve():
            line = frame.lineno
    return f"{path}:{line}" if line else str(path)


def draw(root, name, template):
    path = root / "cells" / name / "layout.py"
    shown = path.relative_to(root)
    try:
        spec = importlib.util.spec_from_file_location(f"crivet_cell_{name}", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        if not callable(getattr(module, "draw", None)):
            raise BuildError(f"{shown}: defines no draw()")
        cell = module.draw(template)
    except BuildError:
        raise
    except FileNotFoundError as error:
        if Path(error.filename or "") == path:
            raise BuildError(f"{shown}: no layout script") from None
        raise BuildError(f"{where(path, error)}: {error}") from None
    except ERRORS as error:
        raise BuildError(f"{where(path, error)}: {error}") from None
    except Exception as error:
        raise BuildError(f"{where(path, error)}: {type(error).__name__}: {error}") from None
    if not isinstance(cell, Cell):
        raise BuildError(f"{shown}: draw() returned {type(cell).__name__}, not a crivet.layout.Cell")
    if cell.name != name:
        raise BuildError(f"{shown}: draw() made cell {cell.name}, not {name}")
    if name != template.tap_cell:
        template.check_width(name, cell.width)
    return cell


def schematic(root, name):
    """The cell's CDL, checked for a .subckt of its own name."""
    path = root / "cells" / name / f"{name}.cdl"
    shown = path.relative_to(root)
    try:
        found, _ = lef.ports(path)
    except FileNotFoundError:
        raise BuildError(f"{shown}: no schematic") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BuildError(f"{shown}: unreadable schematic ({getattr(error, 'strerror', None) or error})") from None
    except lef.LefError:
        raise BuildError(f"{shown}: no .subckt line") from None
    if found != name:
        raise BuildError(f"{shown}: the .subckt is {found}, not {name}")
    return path


def stamp(template, name):
    return {"cell": name, "template_sha256": template.digest, "height_um": template.height}


def current(gds, name, template, root):
    """A layout of an earlier build, refused unless it was built from this template."""
    shown = gds.relative_to(root)
    if not gds.exists():
        raise BuildError(f"{shown}: no layout of {name}; build the library with 'crivet cells'")
    try:
        found = json.loads(gds.with_suffix(".json").read_text())
    except (OSError, ValueError):
        raise BuildError(f"{shown}: no build record beside it; rebuild it with 'crivet cells'") from None
    if found != stamp(template, name):
        raise BuildError(f"{shown} was built with another template.yaml; rebuild the library with 'crivet cells'")
    return gds


def build(root, wanted, out=print):
    """Draw the wanted cells and write the library LEF, or change nothing in build/."""
    names = project.cells(root)
    template = project.template(root)
    if strangers := [name for name in wanted if name not in names]:
        raise BuildError(f"{', '.join(strangers)} not in {project.LIST}")
    folder = root / "build"
    gds_folder, lef_path = folder / "gds", folder / "lef" / "crivet.lef"
    try:
        for part in (folder, gds_folder, lef_path.parent):
            part.mkdir(parents=True, exist_ok=True)
        staging = Path(tempfile.mkdtemp(prefix=".staging-", dir=folder))
    except OSError as error:
        raise BuildError(f"cannot write {error.filename}: {error.strerror}") from None

    try:
        layouts = {}
        for count, name in enumerate(wanted, 1):
            start = time.time()
            schematic(root, name)
            cell = draw(root, name, template)
            target = staging / f"{name}.gds"
            try:
                cell.write(target)
                target.with_suffix(".json").write_text(json.dumps(stamp(template, name)) + "\n")
            except RuntimeError as error:
                raise BuildError(f"cannot write the layout of {name}: {' '.join(str(error).split())}") from None
            layouts[name] = target
            out(f"[{count}/{len(wanted)}] {name}: {cell.width:g} x {template.height:g} um ({time.time() - start:.1f} s)")

        entries = []
        for name in names:
            gds = layouts.get(name) or current(gds_folder / f"{name}.gds", name, template, root)
            entries.append((gds, schematic(root, name)))
        (staging / "crivet.lef").write_text(lef.library(entries, template))

        # no LEF stands while the layouts change under it
        lef_path.unlink(missing_ok=True)
        for name, gds in layouts.items():
            os.replace(gds.with_suffix(".json"), gds_folder / f"{name}.json")
            os.replace(gds, gds_folder / f"{name}.gds")
        os.replace(staging / "crivet.lef", lef_path)
    except OSError as error:
        raise BuildError(f"cannot write {error.filename or folder}: {error.strerror}") from None
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    out(f"wrote {lef_path.relative_to(root)} with {', '.join(names)}")
    return lef_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crivet", description="builds the Crivet cells of the project folder it is run in")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("cell", help="build some cells' layouts and refresh the library LEF")
    one.add_argument("names", nargs="+", metavar="NAME")
    commands.add_parser("cells", help="build every cell of the library and its LEF")
    characterise = commands.add_parser("lib", help="characterise the extracted cells into build/lib, then write build/verilog and the datasheets")
    characterise.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    commands.add_parser("block", help="place and route the inverter block into build/block with OpenROAD-flow-scripts")
    security = commands.add_parser("margin", help="the security margin S of a filtering latch at one pulse width")
    security.add_argument("name", metavar="NAME")
    security.add_argument("--width", default="2n", help="pulse width D (default 2n)")
    security.add_argument("--corner", default="typ,slow,fast", help="corners, comma separated (default typ,slow,fast)")
    security.add_argument("--extracted", action="store_true", help="use build/extracted/NAME.spice, not the schematic")
    security.add_argument("--compare", action="store_true", help="also bisect the pulse width at the window found")
    security.add_argument("--cases", action="store_true", help="then run the datasheet cases (late data, t_cq, t_res, long windows)")
    hit = commands.add_parser("strike", help="least critical charge of every node of a cell over hit times with CLK low and high")
    hit.add_argument("name", metavar="NAME")
    hit.add_argument("--node", default="all", choices=["all"], help="nodes to strike (all)")
    hit.add_argument("--corner", default="typ,slow", help="corners, comma separated (default typ,slow)")
    hit.add_argument("--extracted", action="store_true", help="use build/extracted/NAME.spice, not the schematic")
    hit.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: every core)")
    judge = commands.add_parser("check", help="signoff's drawn and model checks, then the hardening deck on build/gds/NAME.gds")
    judge.add_argument("name", metavar="NAME")
    judge.add_argument("--corner", default="typ,slow", help="corners whose open items of NAME are listed (default typ,slow)")
    args = parser.parse_args(argv)

    if args.command == "check":
        from . import check
        return check.main(args.name, args.corner)

    if args.command == "strike":
        from . import strike
        try:
            strike.measure(project.find(), args.name, [name for name in args.corner.split(",") if name], args.extracted, args.jobs)
        except (strike.StrikeError, project.ProjectError) as error:
            print(f"crivet: {' '.join(str(error).split())}", file=sys.stderr)
            return 1
        return 0

    if args.command == "margin":
        from . import margin
        try:
            root, width = project.find(), margin.parse_width(args.width)
            corners = [name for name in args.corner.split(",") if name]
            margin.measure(root, args.name, width, corners, args.extracted, args.compare)
            if args.cases:
                margin.run_cases(root, args.name, width, corners, args.extracted)
        except (margin.MarginError, project.ProjectError, *ERRORS) as error:
            print(f"crivet: {' '.join(str(error).split())}", file=sys.stderr)
            return 1
        return 0

    if args.command == "block":
        from . import block
        return block.main()
    if args.command == "lib":
        return views.main(args.jobs)

    try:
        root = project.find()
        wanted = project.cells(root) if args.command == "cells" else list(dict.fromkeys(args.names))
        build(root, wanted)
    except (BuildError, *ERRORS) as error:
        print(f"crivet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
