import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from crivet import cli, layout, project
from crivet.template import load

from conftest import ROOT, copy_project

TWENTY_TRACKS = ROOT / "tests" / "cases" / "template_twenty_tracks.yaml"


def crivet(cwd, *args, command=None, env=None):
    """The crivet command run as a user runs it, from the folder cwd."""
    command = command or [sys.executable, "-m", "crivet.cli"]
    environment = {**os.environ, "PYTHONPATH": str(ROOT), **(env or {})}
    return subprocess.run([*command, *args], cwd=cwd, capture_output=True, text=True, env=environment, timeout=300,
                          stdin=subprocess.DEVNULL)


def views(root):
    """Bytes of every layout, record and LEF under build/, and the names of any other entries there."""
    found = {}
    for path in (root / "build").rglob("*"):
        if "devices" in path.relative_to(root / "build").parts[:1]:
            continue
        found[str(path.relative_to(root))] = path.read_bytes() if path.is_file() else None
    return found


def one_line_error(done, *words):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0, done.stdout
    assert len(lines) == 1 and lines[0].startswith("crivet: "), done.stderr
    for word in words:
        assert word in lines[0], done.stderr


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    root = copy_project(tmp_path_factory.mktemp("cli") / "project")
    done = crivet(root, "cells")
    assert done.returncode == 0, done.stderr
    return root


@pytest.fixture
def user(library, tmp_path):
    """A user's clone with the library built."""
    return Path(shutil.copytree(library, tmp_path / "user", symlinks=True))


def test_cell_list_matches_signoff():
    config = tomllib.loads((ROOT / "signoff" / "crivet.toml").read_text())
    assert project.cells(ROOT) == config["library"]["cells"]


def test_builds_into_the_project_it_runs_in(user):
    shutil.rmtree(user / "build" / "gds")
    (user / "build" / "lef" / "crivet.lef").unlink()
    done = crivet(user / "cells" / "INV_2", "cells")
    assert done.returncode == 0, done.stderr
    assert "wrote build/lef/crivet.lef with TAP, FILL_1, INV_2" in done.stdout
    assert (user / "build" / "gds" / "INV_2.gds").exists()
    assert "MACRO INV_2" in (user / "build" / "lef" / "crivet.lef").read_text()


def test_outside_a_project_fails(tmp_path):
    one_line_error(crivet(tmp_path, "cells"), "no template.yaml in")


def test_installed_command_builds_the_users_clone(user, tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "crivet", source / "crivet", ignore=shutil.ignore_patterns("__pycache__"))
    site = tmp_path / "site"
    done = subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--no-deps", "--target", str(site), str(source)],
                          capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    shutil.rmtree(source)

    shutil.rmtree(user / "build" / "gds")
    environment = {"PYTHONPATH": str(site)}
    done = crivet(user, "cells", command=[str(site / "bin" / "crivet")], env=environment)
    assert done.returncode == 0, done.stderr
    assert (user / "build" / "gds" / "INV_2.gds").exists()
    where = crivet(user, command=[sys.executable, "-c", "import crivet; print(crivet.__file__)"], env=environment)
    assert where.stdout.strip() == str(site / "crivet" / "__init__.py")


def test_template_change_refuses_one_cell(user):
    before = views(user)
    template = user / "template.yaml"
    template.write_text(template.read_text().replace("past_side: 0.24", "past_side: 0.25"))
    one_line_error(crivet(user, "cell", "INV_2"), "build/gds/TAP.gds was built with another template.yaml")
    assert views(user) == before

    done = crivet(user, "cells")
    assert done.returncode == 0, done.stderr


def test_foreign_height_layout_is_refused(user):
    tall = layout.Cell("TAP", 1, load(TWENTY_TRACKS))
    tall.frame()
    tall.write(user / "build" / "gds" / "TAP.gds")
    before = views(user)
    one_line_error(crivet(user, "cell", "INV_2"), "TAP is 8.400 um tall, not the template's 7.140 um")
    assert views(user) == before


def test_missing_layout_is_refused(user):
    (user / "build" / "gds" / "FILL_1.gds").unlink()
    one_line_error(crivet(user, "cell", "INV_2"), "build/gds/FILL_1.gds: no layout of FILL_1")


def test_layout_without_build_record_is_refused(user):
    (user / "build" / "gds" / "TAP.json").unlink()
    before = views(user)
    one_line_error(crivet(user, "cell", "INV_2"), "build/gds/TAP.gds: no build record beside it")
    assert views(user) == before


def test_unlisted_cell_folder_fails(user):
    shutil.copytree(user / "cells" / "INV_2", user / "cells" / "INV_4")
    one_line_error(crivet(user, "cells"), "cells/INV_4/ is not in the list")


def test_listed_cell_without_folder_fails(user):
    shutil.rmtree(user / "cells" / "FILL_1")
    one_line_error(crivet(user, "cells"), "FILL_1 listed but cells/FILL_1/ does not exist")


def test_cell_outside_the_list_fails(user):
    one_line_error(crivet(user, "cell", "NAND2_1"), "NAND2_1 not in cells/library.yaml")


BROKEN = {
    "missing schematic": ("cells/INV_2/INV_2.cdl", None, "cells/INV_2/INV_2.cdl: no schematic"),
    "unreadable schematic": ("cells/INV_2/INV_2.cdl", b"\xff\xfe\x00\x93garbled", "cells/INV_2/INV_2.cdl: unreadable schematic"),
    "schematic of another cell": ("cells/INV_2/INV_2.cdl", b".subckt INV_1 A Y VDD VSS\n.ends\n", "the .subckt is INV_1, not INV_2"),
    "error in the layout script": ("cells/INV_2/layout.py", b"def draw(template=None):\n\n    return missing_name\n",
                                   "cells/INV_2/layout.py:3: NameError"),
    "layout script that does not parse": ("cells/INV_2/layout.py", b"def draw(template:\n", "cells/INV_2/layout.py:1: SyntaxError"),
    "layout script without draw()": ("cells/INV_2/layout.py", b"from crivet.layout import Cell\n", "cells/INV_2/layout.py: defines no draw()"),
    "unknown template key": ("template.yaml", b"\nextra: 1\n", "unknown key 'extra'"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_input_changes_nothing(user, case):
    name, content, words = BROKEN[case]
    path = user / name
    if content is None:
        path.unlink()
    elif name == "template.yaml":
        path.write_bytes(path.read_bytes() + content)
    else:
        path.write_bytes(content)
    before = views(user)
    one_line_error(crivet(user, "cells"), words)
    assert views(user) == before


def test_read_only_build_folder(user):
    build = user / "build"
    before = views(user)
    if os.geteuid() == 0:
        # root writes through any mode bits, so the folder is mounted read-only in a namespace of its own
        command = ["unshare", "-m", "sh", "-c", f'mount --bind -o ro "{build}" "{build}" && exec "$0" -m crivet.cli "$@"',
                   sys.executable]
        done = crivet(user, "cells", command=command)
    else:
        build.chmod(0o555)
        try:
            done = crivet(user, "cells")
        finally:
            build.chmod(0o755)
    one_line_error(done, "cannot write", str(build))
    assert views(user) == before


def test_layout_that_is_not_written_fails(user, monkeypatch, capsys):
    monkeypatch.chdir(user)
    before = views(user)
    monkeypatch.setattr(layout.Cell, "write", lambda self, path: path)
    assert cli.main(["cells"]) == 1
    assert "no such layout" in capsys.readouterr().err
    assert views(user) == before


def test_layout_write_error_fails(user, monkeypatch, capsys):
    monkeypatch.chdir(user)
    before = views(user)

    def refuse(self, path):
        raise RuntimeError(f"Unable to open file: {path} (errno=28) in Layout.write")

    monkeypatch.setattr(layout.Cell, "write", refuse)
    assert cli.main(["cells"]) == 1
    assert "cannot write the layout of TAP" in capsys.readouterr().err
    assert views(user) == before
