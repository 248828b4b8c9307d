import os
import shutil
import sys
from pathlib import Path

import pytest

from crivet import library, netlists, project

ROOT = Path(__file__).resolve().parents[1]


def copy_project(target):
    """The template and the cells of this repository in a project folder of their own."""
    target.mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "template.yaml", target)
    shutil.copytree(ROOT / "cells", target / "cells", ignore=shutil.ignore_patterns("__pycache__"))
    return target


@pytest.fixture
def project_copy(tmp_path):
    return copy_project(tmp_path / "project")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The library's cells and LEF built in a project folder of the test session's own."""
    root = copy_project(tmp_path_factory.mktemp("built") / "project")
    lef = library.build(root, project.cells(root), out=lambda line: None)
    return root / "build", lef


def read_only(folder, command):
    """command with folder read-only: mounted so in a namespace of its own under root, which writes through any mode
    bits, and by its mode bits otherwise. Returns the command and a function that gives the folder back."""
    if os.geteuid() == 0:
        wrapped = ["unshare", "-m", "sh", "-c", f'mount --bind -o ro "{folder}" "{folder}" && exec "$0" "$@"', *command]
        return wrapped, lambda: None
    folder.chmod(0o555)
    return list(command), lambda: folder.chmod(0o755)


@pytest.fixture(scope="session")
def extracted(built, tmp_path_factory):
    """A project with the session's layouts, signoff's configuration and DFLAT_1 extracted once, with its digest."""
    root = copy_project(tmp_path_factory.mktemp("extracted") / "project")
    shutil.copytree(ROOT / "signoff", root / "signoff")
    shutil.copytree(built[0] / "gds", root / "build" / "gds")
    netlists.current(root, "DFLAT_1")
    return root
