import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import liberty

CELL = "INV_2"
HEADER = "instance slew_rise_s slew_fall_s load_f"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW, LOAD = "input_net_transition", "total_output_net_capacitance"
UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15}
MEASURE_LIMIT = 600

# slews at every INV_2 input and loads on every INV_2 output, in seconds and farads
MEASURE = """\
read_db $::env(CRIVET_ODB)
read_liberty $::env(CRIVET_LIBERTY)
read_sdc $::env(CRIVET_SDC)
read_spef $::env(CRIVET_SPEF)

set report [open $::env(CRIVET_REPORT) w]
puts $report "%s"
set count 0
foreach cell [get_cells -filter "ref_name == %s" *] {
  set name [get_full_name $cell]
  set input [get_pins $name/A]
  set rise [sta::time_ui_sta [get_property $input slew_max_rise]]
  set fall [sta::time_ui_sta [get_property $input slew_max_fall]]
  set load [[get_nets -of_objects [get_pins $name/Y]] capacitance [sta::cmd_scene] max]
  puts $report "$name $rise $fall $load"
  incr count
}
puts $report "end $count"
close $report
""" % (HEADER, CELL)


class CoverError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    instance: str
    slew_rise: float
    slew_fall: float
    load: float


@dataclass(frozen=True)
class Span:
    low: float
    high: float


# Liberty reading

def numbers(values, path, what):
    try:
        found = liberty.numbers(values, f"{path}: {what}")
    except liberty.LibertyError:
        raise CoverError(f"{path}: {what} is not a list of numbers") from None
    if not found:
        raise CoverError(f"{path}: {what} is empty")
    return found


def unit(text, path, what):
    found = re.fullmatch(r"\s*([\d.eE+-]+)\s*([a-zA-Z]+)\s*", text or "")
    if not found or found[2].lower() not in UNITS:
        raise CoverError(f"{path}: {what} '{text}' is not a unit")
    return float(found[1]) * UNITS[found[2].lower()]


def index_spans(path, cell=CELL):
    """Slew and load spans, in seconds and farads, that every delay and transition table of the cell covers."""
    path = Path(path)
    if not path.is_file():
        raise CoverError(f"{path}: no Liberty file")
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise CoverError(str(error)) from None
    second = unit(library.get("time_unit"), path, "time_unit")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise CoverError(f"{path}: no capacitive_load_unit")
    farad = unit(" ".join(load_unit), path, "capacitive_load_unit")
    templates = {group.args[0]: group for group in library.children("lu_table_template") if group.args}

    found = [group for group in library.children("cell") if group.args[:1] == [cell]]
    if len(found) != 1:
        raise CoverError(f"{path}: {len(found)} cells named {cell}, not one")
    spans = {SLEW: [], LOAD: []}
    for pin in found[0].children("pin"):
        for timing in pin.children("timing"):
            for table in (group for group in timing.groups if group.kind in TABLES):
                name = table.args[0] if table.args else ""
                template = templates.get(name)
                if template is None:
                    raise CoverError(f"{path}: {cell} {table.kind} uses template '{name}', which is not defined")
                for axis in ("1", "2"):
                    variable = template.get(f"variable_{axis}")
                    index = table.get(f"index_{axis}") or template.get(f"index_{axis}")
                    if variable not in spans or index is None:
                        raise CoverError(f"{path}: {cell} {table.kind} has no {variable or f'variable_{axis}'} index")
                    values = numbers(index, path, f"{cell} {table.kind} index_{axis}")
                    scale = second if variable == SLEW else farad
                    spans[variable].append(Span(min(values) * scale, max(values) * scale))
    if not spans[SLEW]:
        raise CoverError(f"{path}: {cell} has no delay or transition table")
    return {quantity: Span(max(span.low for span in found), min(span.high for span in found))
            for quantity, found in (("slew", spans[SLEW]), ("load", spans[LOAD]))}


# measured pins

def read_pins(path):
    """The rows of a report written by MEASURE; a report cut off or with any other line fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise CoverError(f"{path}: no report of the block's pins") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CoverError(f"{path}: unreadable report ({error})") from None
    if not lines or lines[0].strip() != HEADER:
        raise CoverError(f"{path}: no header line '{HEADER}'")
    pins = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) == 2 and words[0] == "end":
            if number != len(lines):
                raise CoverError(f"{path}:{number + 1}: text after the end line")
            if words[1] != str(len(pins)):
                raise CoverError(f"{path}:{number}: {words[1]} pins announced, {len(pins)} read")
            if not pins:
                raise CoverError(f"{path}: no {CELL} in the block")
            return pins
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            values = []
        if len(words) != 4 or len(values) != 3 or not all(math.isfinite(value) and value >= 0 for value in values):
            raise CoverError(f"{path}:{number}: cannot read '{line.strip()}'")
        pins.append(Pin(words[0], *values))
    raise CoverError(f"{path}: cut off before its end line")


def extremes(pins):
    """Least and greatest input slew and output load, each with its instance."""
    slews = [(value, pin.instance) for pin in pins for value in (pin.slew_rise, pin.slew_fall)]
    loads = [(pin.load, pin.instance) for pin in pins]
    return {"slew": (min(slews), max(slews)), "load": (min(loads), max(loads))}


def misses(found, spans, name):
    """Each extreme outside the Liberty's span, as a sentence."""
    scale = {"slew": (1e9, "ns", "A"), "load": (1e12, "pF", "Y")}
    missed = []
    for quantity, ((least, low_at), (greatest, high_at)) in found.items():
        span, (factor, shown, pin) = spans[quantity], scale[quantity]
        if least < span.low * (1 - 1e-9):
            missed.append(f"{quantity} {least * factor:.4g} {shown} at {low_at}/{pin} is below the least index "
                          f"{span.low * factor:.4g} {shown} of {name}")
        if greatest > span.high * (1 + 1e-9):
            missed.append(f"{quantity} {greatest * factor:.4g} {shown} at {high_at}/{pin} is above the greatest index "
                          f"{span.high * factor:.4g} {shown} of {name}")
    return missed


def measure(odb, liberty, sdc, spef, report, log=None):
    """Run OpenSTA inside OpenROAD on the routed database and write the pins' report."""
    if not shutil.which("openroad"):
        raise CoverError("missing openroad")
    report = Path(report)
    script = report.with_suffix(".tcl")
    script.write_text(MEASURE)
    report.unlink(missing_ok=True)
    environment = {"CRIVET_ODB": str(odb), "CRIVET_LIBERTY": str(liberty), "CRIVET_SDC": str(sdc),
                   "CRIVET_SPEF": str(spef), "CRIVET_REPORT": str(report)}
    log = Path(log or report.with_suffix(".log"))
    try:
        with log.open("w") as stream:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], env={**os.environ, **environment},
                                  stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=MEASURE_LIMIT)
    except subprocess.TimeoutExpired:
        raise CoverError(f"OpenSTA ran past {MEASURE_LIMIT} s on {odb}; see {log}") from None
    if done.returncode:
        lines = [line for line in log.read_text(errors="replace").splitlines() if "Error" in line or "ERROR" in line]
        raise CoverError(f"OpenSTA failed on {odb}; see {log}: {lines[-1] if lines else 'no error line'}")
    return report


def check(odb, sdc, spef, libraries, folder):
    """Measure the block with the typical Liberty, compare its extremes with every Liberty's index spans
    and write table_cover.txt. Returns the misses."""
    folder = Path(folder)
    report = measure(odb, libraries["typ"], sdc, spef, folder / "inv2_pins.txt")
    found = extremes(read_pins(report))
    (low_slew, low_slew_at), (high_slew, high_slew_at) = found["slew"]
    (low_load, low_load_at), (high_load, high_load_at) = found["load"]
    lines = [f"{CELL} pins of the routed block against the Liberty index ranges (OpenSTA with the typ Liberty and {Path(spef).name})",
             "",
             f"{'quantity':<14}{'least':<34}greatest",
             f"{'input slew':<14}{f'{low_slew * 1e9:.4g} ns ({low_slew_at}/A)':<34}{high_slew * 1e9:.4g} ns ({high_slew_at}/A)",
             f"{'output load':<14}{f'{low_load * 1e12:.4g} pF ({low_load_at}/Y)':<34}{high_load * 1e12:.4g} pF ({high_load_at}/Y)",
             "",
             f"{'Liberty':<34}{'slew index (ns)':<20}load index (pF)"]
    missed = []
    for path in libraries.values():
        spans = index_spans(path)
        missed += misses(found, spans, Path(path).name)
        slew, load = spans["slew"], spans["load"]
        lines.append(f"{Path(path).name:<34}{f'{slew.low * 1e9:.4g} to {slew.high * 1e9:.4g}':<20}"
                     f"{load.low * 1e12:.4g} to {load.high * 1e12:.4g}")
    lines += ["", *(f"outside: {miss}" for miss in missed)] if missed else ["", "inside every index range"]
    (folder / "table_cover.txt").write_text("\n".join(lines) + "\n")
    return missed
