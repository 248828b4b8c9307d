import hashlib
import subprocess
from pathlib import Path

CONFIG = Path("signoff") / "crivet.toml"
EXTRACTED = Path("build") / "extracted"
EXTRACT_MINUTES = 10


class NetlistError(RuntimeError):
    pass


def subcircuit(netlist, name):
    """Ports and body lines of .subckt name, continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{netlist}: unreadable ({getattr(error, 'strerror', None) or error})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, ports, body = False, None, []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, body
        if inside:
            body.append(words)
    raise NetlistError(f"{netlist}: no .subckt {name} ended by .ends")


def ports(netlist, name):
    return subcircuit(netlist, name)[0]


# extraction

def extracted_path(root, name):
    return Path(root) / EXTRACTED / f"{name}.spice"


def digest_path(netlist):
    return netlist.with_name(netlist.name + ".sha256")


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def extract(root, names):
    """signoff extract of the cells named, each netlist recorded by its digest beside it."""
    root = Path(root)
    for name in names:
        digest_path(extracted_path(root, name)).unlink(missing_ok=True)
    try:
        done = subprocess.run(["signoff", "extract", str(CONFIG), *names], cwd=root, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=EXTRACT_MINUTES * 60)
    except FileNotFoundError:
        raise NetlistError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"signoff extract ran past {EXTRACT_MINUTES} minutes") from None
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise NetlistError(f"signoff extract failed: {last[0]}")
    for name in names:
        path = extracted_path(root, name)
        if not path.is_file():
            raise NetlistError(f"signoff extract wrote no {path.relative_to(root)}")
        digest_path(path).write_text(f"{digest(path)}  {path.name}\n")


def stale(root, name):
    """Why the extracted netlist of name must be made again, or None while it is newer than its layout and schematic
    and has its digest."""
    root = Path(root)
    path = extracted_path(root, name)
    if not path.is_file():
        return "missing"
    if not digest_path(path).is_file():
        return "without a digest"
    made = path.stat().st_mtime
    for source in (root / "build" / "gds" / f"{name}.gds", root / "cells" / name / f"{name}.cdl"):
        if source.is_file() and source.stat().st_mtime >= made:
            return f"older than {source.relative_to(root)}"
    return None


def current(root, name, out=None):
    """The extracted netlist of name as signoff extract wrote it for the present layout and schematic."""
    root = Path(root)
    path = extracted_path(root, name)
    shown = path.relative_to(root)
    if reason := stale(root, name):
        layout = root / "build" / "gds" / f"{name}.gds"
        if not layout.is_file():
            raise NetlistError(f"{layout.relative_to(root)}: no layout of {name} to extract; build it with 'crivet cell {name}'")
        if out:
            out(f"{shown} {reason}: signoff extract {name}")
        extract(root, [name])
    try:
        kept = digest_path(path).read_text().split()[0]
        found = digest(path)
    except (OSError, UnicodeDecodeError, IndexError) as error:
        why = getattr(error, "strerror", None) or ("not text" if isinstance(error, UnicodeDecodeError) else "empty")
        raise NetlistError(f"{digest_path(path).relative_to(root)}: unreadable digest ({why})") from None
    if found != kept:
        raise NetlistError(f"{shown} differs from the netlist that signoff extract wrote; "
                           "delete it to extract again")
    return path


def netlist_for(root, name, extracted, out=None):
    """The schematic of name, or its extracted netlist kept current, checked for its subcircuit."""
    root = Path(root)
    if extracted:
        path = current(root, name, out)
    else:
        path = root / "cells" / name / f"{name}.cdl"
        if not path.is_file():
            raise NetlistError(f"cells/{name}/{name}.cdl does not exist")
    ports(path, name)
    return path.resolve()
