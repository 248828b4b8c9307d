from pathlib import Path

import yaml

from . import template as templates

MARKER = "template.yaml"
LIST = Path("cells") / "library.yaml"


class ProjectError(ValueError):
    pass


def find(start=None):
    """The project folder: the first folder from start upwards that holds template.yaml."""
    here = Path(start or Path.cwd()).resolve()
    for folder in (here, *here.parents):
        if (folder / MARKER).is_file():
            return folder
    raise ProjectError(f"no {MARKER} in {here} or above it; run crivet inside a Crivet project")


def listed(root):
    """The layout cells and the schematic-only cells of cells/library.yaml, each with a folder of its own."""
    root = Path(root)
    path = root / LIST
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise ProjectError(f"{path}: no cell list") from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise ProjectError(f"{path}: unreadable cell list ({' '.join(str(error).split())})") from None
    if not isinstance(data, dict) or "cells" not in data or not set(data) <= {"cells", "schematics"}:
        raise ProjectError(f"{path}: must hold 'cells', a list of cell names, and may hold 'schematics', and nothing else")
    lists = {}
    for key in ("cells", "schematics"):
        names = data.get(key, [] if key == "schematics" else None)
        if not isinstance(names, list) or (key == "cells" and not names) or \
                not all(isinstance(name, str) and name.isidentifier() for name in names):
            raise ProjectError(f"{path}: '{key}' must be a list of cell names, not {names!r}")
        lists[key] = names
    every = lists["cells"] + lists["schematics"]
    if len(set(every)) != len(every):
        raise ProjectError(f"{path}: {sorted({name for name in every if every.count(name) > 1})} listed twice")
    folders = {entry.name for entry in (root / "cells").iterdir() if entry.is_dir() and not entry.name.startswith((".", "_"))}
    if missing := [name for name in every if name not in folders]:
        raise ProjectError(f"{path}: {', '.join(missing)} listed but cells/{missing[0]}/ does not exist")
    if unlisted := sorted(folders - set(every)):
        raise ProjectError(f"{path}: cells/{unlisted[0]}/ is not in the list (unlisted: {', '.join(unlisted)})")
    return lists["cells"], lists["schematics"]


def cells(root):
    """The library's cells in the order of cells/library.yaml, each with a folder of its own."""
    return listed(root)[0]


def schematics(root):
    """Cells with a schematic and no layout yet."""
    return listed(root)[1]


def template(root):
    return templates.load(Path(root) / MARKER)
