import os
import tomllib
from pathlib import Path


class BenchError(RuntimeError):
    pass


def environment():
    """Header, netlist, run folder and corner that signoff gives a bench of its command form."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = {"name": os.environ.get("SIGNOFF_CORNER", "corner"), "vdd": float(os.environ["SIGNOFF_VDD"])}
    except KeyError as error:
        raise BenchError(f"signoff's environment lacks {error}") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD '{os.environ.get('SIGNOFF_VDD')}' is not a number") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")
    return header, netlist, folder, corner


def corner_liberty(root, corner, config="signoff/crivet.toml"):
    """The Liberty file that the configuration names for a corner."""
    try:
        found = [entry for entry in tomllib.loads((Path(root) / config).read_text()).get("corner", [])
                 if entry.get("name") == corner]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{config}: unreadable ({error})") from None
    if len(found) != 1 or not found[0].get("lib"):
        raise BenchError(f"{config} names no Liberty file for the corner {corner}")
    return Path(root) / found[0]["lib"][0]
