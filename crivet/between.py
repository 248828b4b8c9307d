import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import function, liberty, netlists
from . import lib as characterisation

TOLERANCE = 0.05
FLOOR_NS = 0.002
EDGES = {"^": "rise", "v": "fall"}
STA_MINUTES = 5


class BetweenError(RuntimeError):
    pass


def middles(index):
    """The geometric middle of each interval of an index."""
    if len(index) < 2 or any(not value > 0 for value in index) or any(b <= a for a, b in zip(index, index[1:])):
        raise BetweenError(f"index {index} is not a rising list of positive values")
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def missed(table, simulated):
    """Whether a table value misses a simulated one by more than 5% and more than 2 ps."""
    return abs(table - simulated) > max(TOLERANCE * abs(simulated), FLOOR_NS)


def indices(cell_group, origin):
    """The slew and load index of the cell's delay tables, which must all share one grid."""
    found = set()
    for pin in cell_group.children("pin"):
        for timing in pin.children("timing"):
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                group = timing.child(name)
                if group is None:
                    raise BetweenError(f"{origin}: {cell_group.args[0]}/{pin.args[0]} has no {name} table")
                first, second, _rows = liberty.table(group, origin)
                found.add((tuple(first), tuple(second)))
    if len(found) != 1:
        raise BetweenError(f"{origin}: {cell_group.args[0]} has {len(found)} table grids, not one")
    first, second = found.pop()
    return list(first), list(second)


# OpenSTA's lookup

def netlist_text(cell, pins, output, related, count):
    """One instance of the cell for each point, its related pin on a port of its own, the other inputs on one port."""
    lines = [f"module between ({', '.join(['tie'] + [f'i{k}' for k in range(count)] + [f'o{k}' for k in range(count)])});",
             "  input tie;", *(f"  input i{k};" for k in range(count)), *(f"  output o{k};" for k in range(count))]
    for k in range(count):
        connections = ", ".join(f".{pin}({f'i{k}' if pin == related else f'o{k}' if pin == output else 'tie'})" for pin in pins)
        lines.append(f"  {cell} p{k} ({connections});")
    return "\n".join(lines + ["endmodule", ""])


def parse_dcalc(text, related, output):
    """{(sense, input edge): (delay, slew)} of every arc block of one report_dcalc."""
    found = {}
    for block in text.split("Arc sense: ")[1:]:
        sense = block.split("\n", 1)[0].strip()
        for part in re.split(rf"(?m)^(?={related} [v^] -> {output} [v^]$)", block)[1:]:
            head = re.match(rf"{related} ([v^]) -> {output} ([v^])", part)
            delay = re.search(r"^Delay = ([-0-9.eE+]+)$", part, re.M)
            slew = re.search(r"^Slew = ([-0-9.eE+]+)$", part, re.M)
            if not head or not delay or not slew:
                raise BetweenError(f"report_dcalc of {related} to {output}: unreadable block '{part[:60]}'")
            found[(sense, EDGES[head[1]])] = (float(delay[1]), float(slew[1]))
    if not found:
        raise BetweenError(f"report_dcalc of {related} to {output}: no arc")
    return found


def lookup(liberty_path, cell, pins, output, related, points, folder):
    """OpenSTA's delay and slew at each point (input slew, load): [{(sense, input edge): (delay, slew)}]."""
    if not shutil.which("sta"):
        raise BetweenError("sta is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "between.v").write_text(netlist_text(cell, pins, output, related, len(points)))
    lines = [f"read_liberty {liberty_path}", f"read_verilog {folder / 'between.v'}", "link_design between"]
    for k, (slew, load) in enumerate(points):
        lines += [f"set_input_transition {slew:.6g} [get_ports i{k}]", f"set_load {load:.6g} [get_ports o{k}]"]
    for k in range(len(points)):
        lines += [f'puts "POINT {k}"', f"report_dcalc -from p{k}/{related} -to p{k}/{output} -digits 6"]
    (folder / "lookup.tcl").write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(folder / "lookup.tcl")], capture_output=True,
                              text=True, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BetweenError(f"{folder}: sta ran past {STA_MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (folder / "lookup.log").write_text(text)
    if done.returncode != 0 or re.search(r"^(Error|Warning)", text, re.M):
        raise BetweenError(f"{folder}/lookup.log: sta failed or warned (exit {done.returncode})")
    blocks = text.split("POINT ")[1:]
    if len(blocks) != len(points):
        raise BetweenError(f"{folder}/lookup.log: {len(blocks)} reports for {len(points)} points")
    return [parse_dcalc(block, related, output) for block in blocks]


# ngspice

def simulate(cell, corner, netlist, pins, models, pdk_root, group, points, folder, workers):
    """ngspice's figures at each point of one timing group: per output edge, those of the side state with the
    longest delay, as the characterisation keeps them."""
    output, pin, sense, _when, members = group
    expression = cell.functions[output]
    jobs = []
    for k, (slew, load) in enumerate(points):
        for number, side in enumerate(members):
            rises_first = expression.value({**side, pin: 1}) > expression.value({**side, pin: 0})
            jobs.append({"corner": corner, "cell": cell.name, "pins": pins, "netlist": netlist, "models": models,
                         "pdk_root": pdk_root, "kind": "transition", "output": output, "input": pin, "side": side,
                         "rises_first": rises_first, "slew": slew, "load": load, "point": k,
                         "folder": folder / f"{pin}_{sense}_p{k}_side{number}",
                         "window": characterisation.window_ns(corner, load)})
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(characterisation.run_transition, jobs))
    found = [{} for _ in points]
    for job, result in zip(jobs, results):
        for edge in ("rise", "fall"):
            kept = found[job["point"]].get(edge)
            if kept is None or result[edge]["delay"] > kept["delay"]:
                found[job["point"]][edge] = result[edge]
    return found


def input_edge(sense, output_edge):
    """The input edge that gives an output edge through an arc of the sense."""
    return output_edge if sense == "positive_unate" else ("fall" if output_edge == "rise" else "rise")


def compare(group, points, looked, simulated):
    """One row per point, table kind and output edge: (output, pin, sense, point, kind, edge, table, simulated,
    missed)."""
    output, pin, sense, _when, _members = group
    rows = []
    for point, found, truth in zip(points, looked, simulated):
        for edge in ("rise", "fall"):
            key = (sense, input_edge(sense, edge))
            if key not in found:
                raise BetweenError(f"OpenSTA gave no {sense} arc from {pin} {key[1]}")
            for kind, table, value in (("delay", found[key][0], truth[edge]["delay"]), ("transition", found[key][1], truth[edge]["slew"])):
                rows.append((output, pin, sense, point, kind, edge, table, value, missed(table, value)))
    return rows


def worst(rows):
    """The row with the largest relative error, the first of equal ones."""
    if not rows:
        raise BetweenError("no point was compared")
    return max(rows, key=lambda row: abs(row[6] - row[7]) / abs(row[7]))


def describe(name, row):
    output, pin, sense, (slew, load), kind, edge, table, value, _ = row
    return (f"{name} {pin} to {output} ({sense}) {output} {edge} {kind} at {slew:.4g} ns and {load * 1e3:.4g} fF: "
            f"OpenSTA {table:.5f} ns, ngspice {value:.5f} ns, {100 * (table - value) / value:+.1f}%")


def check(root, name, corner, liberty_path, netlist, models, pdk_root, folder, workers=4):
    """Every delay and transition table of a combinational cell at the geometric middles of its index intervals,
    OpenSTA's lookup against ngspice: one row for each point, table and edge."""
    root, folder = Path(root), Path(folder)
    cell = function.load(root, name)
    if cell.role or not cell.functions:
        raise BetweenError(f"{name} is not a combinational cell")
    try:
        cell_group = liberty.read(liberty_path).child("cell", name)
    except liberty.LibertyError as error:
        raise BetweenError(str(error)) from None
    if cell_group is None:
        raise BetweenError(f"{liberty_path}: no cell {name}")
    slews, loads = indices(cell_group, Path(liberty_path).name)
    points = [(slew, load) for slew in middles(slews) for load in middles(loads)]
    try:
        ports = netlists.ports(netlist, name)
    except netlists.NetlistError as error:
        raise BetweenError(str(error)) from None
    rows = []
    for group in characterisation.groups(cell):
        output, pin = group[0], group[1]
        looked = lookup(liberty_path, name, cell.inputs + cell.outputs, output, pin, points, folder / f"sta_{pin}_{group[2]}")
        simulated = simulate(cell, corner, netlist, ports, models, pdk_root, group, points, folder / "runs", workers)
        rows += compare(group, points, looked, simulated)
    return rows
