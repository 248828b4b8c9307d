import ast
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from crivet import cli, layout, netlists, project, strike
from crivet.template import load

from conftest import ROOT, copy_project, read_only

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
    shutil.copytree(ROOT / "signoff", root / "signoff")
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
    for name in ("pyproject.toml", "setup.cfg"):
        shutil.copy(ROOT / name, source)
    shutil.copytree(ROOT / "crivet", source / "crivet", ignore=shutil.ignore_patterns("__pycache__"))
    found = earlier(source, "build/lib/crivet_typ_3p30V_25C.lib")
    site = tmp_path / "site"
    done = subprocess.run([sys.executable, "-m", "pip", "install", "-q", "--no-deps", "--target", str(site), "."],
                          cwd=source, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    # setuptools' own build stays out of the library's build folder
    assert sorted(path.name for path in (source / "build").iterdir()) == ["lib"]
    assert sorted(path.name for path in (source / "build" / "lib").iterdir()) == ["crivet_typ_3p30V_25C.lib"]
    assert kept(found)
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
    command, restore = read_only(build, [sys.executable, "-m", "crivet.cli"])
    try:
        done = crivet(user, "cells", command=command)
    finally:
        restore()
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


# margin, strike and lib as a user meets them

def earlier(root, *names):
    """Files of an earlier run, which a refused or failed run must leave as they are."""
    found = {}
    for name in names:
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"written by an earlier run: {name}\n")
        found[path] = path.read_text()
    return found


def kept(found):
    return all(path.is_file() and path.read_text() == text for path, text in found.items())


def here(root, monkeypatch, capsys, *args):
    """The crivet command run in the test's own process, which saves starting Python where only its messages and
    exit status are read."""
    monkeypatch.chdir(root)
    try:
        code = cli.main(list(args))
    except SystemExit as stop:
        code = stop.code
    captured = capsys.readouterr()
    return subprocess.CompletedProcess(args, code, captured.out, captured.err)


@pytest.mark.parametrize("command", ["margin", "strike"])
def test_a_cut_extracted_netlist_is_refused(user, extracted, command, monkeypatch, capsys):
    # the session's netlist of the same layout, made newer than this clone's layout
    shutil.copytree(extracted / "build" / "extracted", user / "build" / "extracted")
    path = netlists.extracted_path(user, "DFLAT_1")
    os.utime(path)
    assert netlists.stale(user, "DFLAT_1") is None
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:int(len(lines) * 0.6)] + [".ends DFLAT_1"]) + "\n")
    one_line_error(here(user, monkeypatch, capsys, command, "DFLAT_1", "--extracted", "--corner", "typ"),
                   "build/extracted/DFLAT_1.spice differs from the netlist that signoff extract wrote")


@pytest.mark.parametrize("command, folder", [("margin", "build/margin/DFLAT_1/search"), ("strike", "build/strike/DFLAT_1")])
def test_no_corner_keeps_the_earlier_run(user, command, folder, monkeypatch, capsys):
    found = earlier(user, f"{folder}/report.txt")
    one_line_error(here(user, monkeypatch, capsys, command, "DFLAT_1", "--corner", ","), "no corner given")
    assert kept(found)


@pytest.mark.parametrize("command", ["strike", "lib"])
def test_jobs_below_one_fail_before_anything_is_removed(user, command, monkeypatch, capsys):
    found = earlier(user, "build/strike/DFLAT_1/report.txt", "build/lib/crivet_typ_3p30V_25C.lib", "build/verilog/crivet.v",
                    "build/doc/cells/INV_2.rst")
    arguments = ["strike", "DFLAT_1"] if command == "strike" else ["lib"]
    one_line_error(here(user, monkeypatch, capsys, *arguments, "--jobs", "-1"), "--jobs", "-1")
    assert kept(found)


def test_a_failing_ngspice_run_of_strike_keeps_the_earlier_report(user, monkeypatch, capsys):
    found = earlier(user, "build/strike/DFLAT_1/report.txt")
    schematic = user / "cells" / "DFLAT_1" / "DFLAT_1.cdl"
    schematic.write_text(schematic.read_text().replace("sg13_hv_nmos", "nokit_nmos"))
    done = here(user, monkeypatch, capsys, "strike", "DFLAT_1", "--corner", "typ", "--node", "SB", "--jobs", "2")
    one_line_error(done, "build/strike/DFLAT_1.partial/typ/reference/", "run.log: ngspice failed")
    assert kept(found)


@pytest.mark.parametrize("command, words", [("margin", "build/margin/DFLAT_1/search.partial"),
                                            ("strike", "build/strike/DFLAT_1.partial")])
def test_read_only_build_folder_of_margin_and_strike(user, command, words):
    build = user / "build"
    found = earlier(user, "build/margin/DFLAT_1/search/report.txt", "build/strike/DFLAT_1/report.txt")
    wrapped, restore = read_only(build, [sys.executable, "-m", "crivet.cli"])
    try:
        done = crivet(user, command, "DFLAT_1", "--corner", "typ", command=wrapped)
    finally:
        restore()
    one_line_error(done, words)
    assert kept(found)


def test_strike_on_named_nodes_prints_its_progress(user, monkeypatch, capsys):
    def latch(self, text, label):
        # Q takes the level that D holds at the last closing edge, and no hit upsets it
        self.runs += 1
        clock = re.search(r"^vclk clk 0 pwl\((.*)\)", text, re.M)[1].split()
        data = re.search(r"^vd d 0 pwl\((.*)\)", text, re.M)[1].split()
        closing = max(float(time.rstrip("n")) for time, level in zip(clock[::2], clock[1::2]) if float(level) == 0)
        level = [float(level) for time, level in zip(data[::2], data[1::2]) if float(time.rstrip("n")) <= closing][-1]
        return level

    monkeypatch.chdir(user)
    monkeypatch.setattr(strike.Bench, "run", latch)
    assert cli.main(["strike", "DFLAT_1", "--node", "sb,RB", "--corner", "typ", "--jobs", "2"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if line.startswith("strike typ:")][-1].startswith("strike typ: 8/8 searches")
    assert lines[-4].startswith("DFLAT_1 at typ: no hit up to 1000 fC changes the stored state")
    assert [line.split()[0] for line in lines[-2:]] == ["SB", "RB"]
    assert (user / "build" / "strike" / "DFLAT_1" / "report.txt").read_text().splitlines() == lines[-4:]


def test_strike_on_a_node_the_cell_lacks_fails(user, monkeypatch, capsys):
    one_line_error(here(user, monkeypatch, capsys, "strike", "DFLAT_1", "--node", "SB,XYZ", "--corner", "typ"), "XYZ not a node")


# the package

def imports():
    """{module: modules of the package that it imports}, imports inside functions too."""
    found = {}
    for path in (ROOT / "crivet").glob("*.py"):
        names = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                names |= {node.module} if node.module else {alias.name for alias in node.names}
        found[path.stem] = names
    return found


def circles(graph):
    """Every import circle found by a depth-first walk, each as the list of modules along it."""
    found, state = [], {}

    def walk(name, trail):
        state[name] = "open"
        for used in sorted(graph.get(name, ())):
            if state.get(used) == "open":
                found.append(trail[trail.index(used):] + [used])
            elif used not in state:
                walk(used, trail + [used])
        state[name] = "done"

    for name in sorted(graph):
        if name not in state:
            walk(name, [name])
    return found


def test_circles_are_found():
    assert circles({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == [["a", "b", "c", "a"]]
    assert circles({"a": {"b", "c"}, "b": {"c"}, "c": set()}) == []


def test_the_command_is_the_top_layer_of_a_package_without_import_circles():
    graph = imports()
    assert circles(graph) == []
    assert [name for name, used in graph.items() if "cli" in used] == []


def test_one_home_for_the_netlist_readers():
    graph = imports()
    assert {"margin", "strike", "lib"} <= {name for name, used in graph.items() if "netlists" in used}
    homes = {path.stem for path in (ROOT / "crivet").glob("*.py")
             if re.search(r"^def (subcircuit|netlist_for)\(", path.read_text(), re.M)}
    assert homes == {"netlists"}


def test_margin_refuses_a_cell_that_is_not_a_latch(user, monkeypatch, capsys):
    found = earlier(user, "build/margin/INV_2/search/report.txt")
    one_line_error(here(user, monkeypatch, capsys, "margin", "INV_2", "--corner", "typ"), "INV_2 has the ports A Y VDD VSS, not those of a latch")
    assert kept(found)


def test_a_file_in_place_of_the_run_folder_fails_before_the_runs(user, monkeypatch, capsys):
    (user / "build" / "margin" / "DFLAT_1").mkdir(parents=True)
    (user / "build" / "margin" / "DFLAT_1" / "search").write_text("not a folder\n")
    done = here(user, monkeypatch, capsys, "margin", "DFLAT_1", "--corner", "typ")
    one_line_error(done, "build/margin/DFLAT_1/search: not a folder")
    assert not (user / "build" / "margin" / "DFLAT_1" / "search.partial").exists()


def test_a_garbled_layout_fails_strike_in_one_line(user, monkeypatch, capsys):
    (user / "build" / "gds" / "DFLAT_1.gds").write_bytes(b"garbled")
    one_line_error(here(user, monkeypatch, capsys, "strike", "DFLAT_1", "--corner", "typ", "--node", "SB"), "DFLAT_1.gds")


def test_lib_without_its_tools_keeps_the_earlier_views(user, tmp_path, monkeypatch, capsys):
    found = earlier(user, "build/lib/crivet_typ_3p30V_25C.lib", "build/verilog/crivet.v", "build/doc/cells/INV_2.rst")
    bare = tmp_path / "bare"
    bare.mkdir()
    monkeypatch.setenv("PATH", str(bare))
    one_line_error(here(user, monkeypatch, capsys, "lib"), "is not on PATH")
    assert kept(found)


@pytest.mark.parametrize("arguments, words", [(["margin", "DFLAT_1", "extra"], "crivet: unrecognized arguments: extra"),
                                              (["margin"], "crivet: margin: the following arguments are required: NAME"),
                                              ([], "crivet: the following arguments are required: command")])
def test_argument_errors_are_one_line(user, arguments, words, monkeypatch, capsys):
    done = here(user, monkeypatch, capsys, *arguments)
    one_line_error(done)
    assert done.returncode == 2 and done.stderr.startswith(words), done.stderr
