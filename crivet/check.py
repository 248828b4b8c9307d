import json
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from . import function, project

CONFIG = Path("signoff") / "crivet.toml"
DECK = Path("rules") / "hardening.drc"
# the drawn and model checks of a cell library
CHECKS = ("drc", "abutment", "lvs", "pex", "lef", "original", "logic", "liberty", "arcs")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b.*")
FAILED = {"FAIL", "ERROR"}
SIGNOFF_LIMIT = 4 * 3600
DECK_LIMIT = 600

SUMMARY_LINE = re.compile(r"(cell|layout) .*|storage nodes (\w+(?:, \w+)*)|"
                          r"storage diffusions \d+ n\+, \d+ p\+ in \d+ rings|(\w+) (\d+)")
RESULT = re.compile(r"HARDENING (?:(PASS)|(FAIL) (\d+) violations|(ERROR) (.+))")


class CheckError(RuntimeError):
    pass


def known_corners(root):
    """Names of the [[corner]] tables of the signoff configuration."""
    try:
        config = tomllib.loads((root / CONFIG).read_text())
    except FileNotFoundError:
        raise CheckError(f"{CONFIG}: no signoff configuration") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"{CONFIG}: unreadable ({' '.join(str(error).split())})") from None
    found = config.get("corner", [])
    if not isinstance(found, list):
        raise CheckError(f"{CONFIG}: 'corner' must be an array of tables ([[corner]])")
    return [entry.get("name") for entry in found if isinstance(entry, dict)]


def corners(root, wanted):
    known = known_corners(root)
    if not wanted:
        raise CheckError("no corner given")
    if strangers := [name for name in wanted if name not in known]:
        raise CheckError(f"corner {', '.join(strangers)} is not in {CONFIG} ({', '.join(map(str, known))})")
    return wanted


def verdict(lines):
    """signoff's verdict line, the last line that holds one."""
    found = [line for line in lines if VERDICT.match(line.strip())]
    if not found:
        raise CheckError("signoff printed no verdict")
    return found[-1].strip()


def cell_items(report, name, chosen, known):
    """Items of the cell that did not pass, at the chosen corners where an item names a corner."""
    try:
        data = json.loads(Path(report).read_text())
        checks = data["checks"]
        entries = [(check, item) for check, body in checks.items() for item in body.get("items", [])]
    except FileNotFoundError:
        raise CheckError(f"signoff wrote no {report}") from None
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"{report}: unreadable report ({type(error).__name__}: {error})") from None
    found = []
    for check, item in entries:
        if not isinstance(item, dict):
            raise CheckError(f"{report}: an item of {check} is not a table")
        parts = str(item.get("name", "")).split("/")
        if parts[0] != name or item.get("status") == "pass":
            continue
        if any(part in known and part not in chosen for part in parts[1:]):
            continue
        found.append(f"  {item.get('status')} {check} {item.get('name')}: {item.get('text', '')}")
    return found


def signoff(root, name, chosen, out=print):
    """Runs signoff's drawn and model checks, prints its verdict and the cell's open items, and returns
    False on SIGNOFF FAIL or ERROR."""
    if not shutil.which("signoff"):
        raise CheckError("signoff is not on PATH")
    # not signoff's default folder, which a whole run would share and empty
    folder = root / "build" / "check" / name / "signoff"
    command = ["signoff", "run", str(CONFIG), "--only", ",".join(CHECKS), "--out", str(folder.relative_to(root))]
    out(f"signoff {', '.join(CHECKS)} (logs in {folder.relative_to(root)})")
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=SIGNOFF_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"signoff took longer than {SIGNOFF_LIMIT // 60} minutes") from None
    except OSError as error:
        raise CheckError(f"cannot run signoff: {error.strerror}") from None
    lines = done.stdout.splitlines()
    try:
        line = verdict(lines)
    except CheckError:
        tail = (done.stderr.strip().splitlines() or lines or ["no output"])[-1]
        raise CheckError(f"signoff printed no verdict (exit {done.returncode}): {tail}") from None
    out(line)
    for item in cell_items(folder / "report.json", name, chosen, set(known_corners(root))):
        out(item)
    return VERDICT.match(line)[1] not in FAILED and done.returncode == 0


def summary(text):
    """(passed, violations, lines) of the deck's summary; a line it does not know fails."""
    lines = text.strip().splitlines()
    if not lines:
        raise CheckError("the hardening deck wrote an empty summary")
    counts = 0
    for line in lines[:-1]:
        found = SUMMARY_LINE.fullmatch(line)
        if not found:
            raise CheckError(f"the hardening summary holds an unknown line '{line}'")
        if found[4] is not None:
            counts += int(found[4])
    result = RESULT.fullmatch(lines[-1])
    if not result:
        raise CheckError(f"the hardening summary ends in '{lines[-1]}', not in a result")
    if result[4]:
        raise CheckError(result[5])
    violations = int(result[3] or 0)
    if violations != counts:
        raise CheckError(f"the hardening summary counts {counts} violations but its result says {violations}")
    return violations == 0, violations, lines


def storage_nodes(root, name):
    """The storage nodes that cells/NAME/cell.yaml names, an empty list when it names none."""
    try:
        return function.load(root, name).storage
    except function.FunctionError as error:
        raise CheckError(str(error)) from None


def no_storage(name):
    """The one line that stands for the deck on a cell that names no storage nodes."""
    return (f"hardening: no storage pair to check in {name}, because cells/{name}/cell.yaml names no storage nodes; "
            "the deck is not run")


def harden(root, name, gds=None, folder=None, storage=None):
    """Runs the hardening deck on a layout, on the storage nodes given or else on those of cells/NAME/cell.yaml;
    returns (passed, summary lines, report path)."""
    nodes = storage_nodes(root, name) if storage is None else list(storage)
    if not nodes:
        raise CheckError(no_storage(name))
    deck = root / DECK
    gds = Path(gds or root / "build" / "gds" / f"{name}.gds")
    folder = Path(folder or root / "build" / "check" / name)
    if not deck.is_file():
        raise CheckError(f"{DECK}: no hardening deck")
    if not gds.is_file():
        shown = gds.relative_to(root) if gds.is_relative_to(root) else gds
        raise CheckError(f"{shown}: no layout of {name}; build it with 'crivet cell {name}'")
    if not shutil.which("klayout"):
        raise CheckError("klayout is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    report, text = folder / f"{name}.lyrdb", folder / f"{name}.txt"
    for old in (report, text):
        old.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(deck.resolve()), "-rd", f"input={gds.resolve()}", "-rd", f"cell={name}",
               "-rd", f"report={report.resolve()}", "-rd", f"summary={text.resolve()}",
               "-rd", f"storage={','.join(nodes)}"]
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              timeout=DECK_LIMIT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"the hardening deck took longer than {DECK_LIMIT} s") from None
    except OSError as error:
        raise CheckError(f"cannot run klayout: {error.strerror}") from None
    if not text.is_file():
        tail = (done.stderr.strip().splitlines() or ["no output"])[-1]
        raise CheckError(f"the hardening deck wrote no summary (exit {done.returncode}): {tail}")
    passed, violations, lines = summary(text.read_text())
    if passed != (done.returncode == 0):
        raise CheckError(f"the hardening deck exited {done.returncode} with {violations} violations")
    if not passed and not report.is_file():
        raise CheckError(f"the hardening deck found {violations} violations and wrote no report")
    return passed, lines, report


def run(root, name, chosen, out=print):
    """signoff's verdict, then the hardening deck; True when neither failed. A cell that names no storage nodes
    has no deck run, and signoff alone decides."""
    names = project.cells(root) + project.schematics(root)
    if name not in names:
        raise CheckError(f"{name} is not in {project.LIST}")
    chosen = corners(root, chosen)
    try:
        signed = signoff(root, name, chosen, out)
    except CheckError as error:
        out(f"signoff: {error}")
        signed = False

    try:
        if not storage_nodes(root, name):
            out(no_storage(name))
            return signed
        passed, lines, report = harden(root, name)
    except CheckError as error:
        out(f"HARDENING ERROR {error}")
        return False
    except OSError as error:
        out(f"HARDENING ERROR cannot write {error.filename}: {error.strerror}")
        return False
    for line in lines:
        if not line.startswith(("cell ", "layout ")):
            out(line)
    if not passed:
        out(f"markers in {report.relative_to(root) if report.is_relative_to(root) else report}")
    return signed and passed


def main(name, corner):
    try:
        root = project.find()
        return 0 if run(root, name, [part.strip() for part in corner.split(",") if part.strip()]) else 1
    except (CheckError, project.ProjectError) as error:
        print(f"crivet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
