import importlib.util
import json
import os
import shutil
import tempfile
import time
import traceback
from pathlib import Path

from . import devices, lef, project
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
