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


def cells(root):
    """The library's cells in the order of cells/library.yaml, each with a folder of its own."""
    root = Path(root)
    path = root / LIST
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise ProjectError(f"{path}: no cell list") from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise ProjectError(f"{path}: unreadable cell list ({' '.join(str(error).split())})") from None
    if not isinstance(data, dict) or set(data) != {"cells"}:
        raise ProjectError(f"{path}: must hold 'cells', a list of cell names, and nothing else")
    names = data["cells"]
    if not isinstance(names, list) or not names or not all(isinstance(name, str) and name.isidentifier() for name in names):
        raise ProjectError(f"{path}: 'cells' must be a list of cell names, not {names!r}")
    if len(set(names)) != len(names):
        raise ProjectError(f"{path}: {sorted({name for name in names if names.count(name) > 1})} listed twice")
    folders = {entry.name for entry in (root / "cells").iterdir() if entry.is_dir() and not entry.name.startswith((".", "_"))}
    if missing := [name for name in names if name not in folders]:
        raise ProjectError(f"{path}: {', '.join(missing)} listed but cells/{missing[0]}/ does not exist")
    if unlisted := sorted(folders - set(names)):
        raise ProjectError(f"{path}: cells/{unlisted[0]}/ is not in the list (unlisted: {', '.join(unlisted)})")
    return names


def template(root):
    return templates.load(Path(root) / MARKER)
