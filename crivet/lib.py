import json
import os
import re
import shutil
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import function, liberty, netlists, project, sequential
from .spice import HIGH, LOW, SETTLE_TRIES, SETTLED, CharacterisationError, instance, ngspice, stopped_on_time_step, supplies

LIMITS = Path("signoff") / "crivet.limits.toml"
# the last load is the 1 pF that a BUF_4 is to drive, and the last slew lies above the slowest output into it
# (MUX2_1 at the slow corner, 7.7 ns), so that an output's slew stays on the input index of the cell it drives
# the grid is dense enough that OpenSTA's lookup between its points stays within 5% or 2 ps of ngspice
# (benches/between.py), which above 1 ns of input slew takes steps of 1 ns or less
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]
LOADS = [0.002, 0.005, 0.01, 0.015, 0.02, 0.03, 0.04, 0.05, 0.1, 0.2, 0.5, 1.0]
# a latch's clock runs each take a window, so its own tables keep five loads over the same range
LATCH_LOADS = [0.002, 0.01, 0.05, 0.2, 1.0]
# least time steps across the faster output edge; a cell with inner stages keeps its output fast under a slow input
EDGE_STEPS = 10
# input charge is taken at the datasheet's 0.1 ns and at 10 fF
CAP_SLEW = SLEWS.index(0.1)
CAP_LOAD = LOADS.index(0.01)


KEYS = {"name": str, "process": str, "vdd": (int, float), "temp": (int, float), "res": str, "cap": str, "hbt": str}


def corners(root):
    path = Path(root) / LIMITS
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"{LIMITS}: unreadable ({error})") from None
    found = data.get("corner", [])
    if not found:
        raise CharacterisationError(f"{LIMITS}: no [[corner]]")
    if not isinstance(found, list) or not all(isinstance(corner, dict) for corner in found):
        raise CharacterisationError(f"{LIMITS}: 'corner' must be an array of tables ([[corner]])")
    for corner in found:
        missing = set(KEYS) - set(corner)
        if missing:
            raise CharacterisationError(f"{LIMITS}: corner {corner.get('name', '?')} lacks {', '.join(sorted(missing))}")
        for key, kind in KEYS.items():
            value = corner[key]
            if not isinstance(value, kind) or isinstance(value, bool):
                raise CharacterisationError(f"{LIMITS}: corner {corner['name']}: {key} = {value!r} is not a "
                                            f"{'number' if kind != str else 'name'}")
        if not corner["vdd"] > 0:
            raise CharacterisationError(f"{LIMITS}: corner {corner['name']}: vdd = {corner['vdd']} is not a positive voltage")
    names = [corner["name"] for corner in found]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise CharacterisationError(f"{LIMITS}: corner {', '.join(twice)} given twice")
    return found


# the fast corner of the plan's operating conditions, used by crivet margin before it is characterised
FAST = {"name": "fast", "process": "ff", "vdd": 3.6, "temp": -40, "res": "bcs", "cap": "bcs", "hbt": "bcs"}


def every_corner(root):
    found = corners(root)
    return found + ([FAST] if all(corner["name"] != "fast" for corner in found) else [])


def library_name(corner):
    def text(value, digits):
        return f"{abs(value):.{digits}f}".replace(".", "p") if digits else f"{'m' if value < 0 else ''}{abs(value):g}"
    return f"crivet_{corner['name']}_{text(corner['vdd'], 2)}V_{text(corner['temp'], 0)}C"


def models(corner, pdk_root):
    folder = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    return [
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{corner['res']}",
        f".lib {folder}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {folder}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {folder}/cornerDIO.lib dio_{process}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
        raise CharacterisationError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    # every ngspice run starts in a folder of its own, so the kit's paths must not be relative
    return str(Path(pdk_root).resolve())


# decks

def transition_deck(job):
    """Input edge up then down on one pin, the side pins held, the output loaded."""
    corner, cell, pins = job["corner"], job["cell"], job["pins"]
    vdd = corner["vdd"]
    ramp = job["slew"] / (HIGH - LOW)
    window = job["window"]
    first = 0.5
    second = first + ramp + window
    stop = second + ramp + window
    pin, output = job["input"], job["output"]
    out_first = "rise" if job["rises_first"] else "fall"
    out_second = "fall" if job["rises_first"] else "rise"
    lines = [f"* {cell} {pin} to {output} slew {job['slew']} ns load {job['load']} pF at {corner['name']}", *job["models"]]
    lines += [f".include {job['netlist']}", instance(cell, pins), *supplies()]
    lines.append(f"vin {pin} 0 pwl(0 0 {first}n 0 {first + ramp}n {vdd} {second}n {vdd} {second + ramp}n 0)")
    for side, value in job["side"].items():
        lines.append(f"vside_{side} {side} 0 {vdd if value else 0}")
    lines.append(f"cload {output} 0 {job['load']}p")
    lines.append(f".tran 1p {stop + 0.01}n 0 {job.get('step') or max_step_ns(job['load'], job['slew'])}n")
    lines.append(f".meas tran still find i(vvdd) at={first / 2}n")
    half, low, high = vdd / 2, LOW * vdd, HIGH * vdd
    for number, (edge, out_edge, start, end) in enumerate((("rise", out_first, first, second), ("fall", out_second, second, stop)), 1):
        lines += [
            f".meas tran delay{number} trig v({pin}) val={half} {edge}=1 targ v({output}) val={half} {out_edge}=1",
            f".meas tran slew{number} trig v({output}) val={low if out_edge == 'rise' else high} {out_edge}=1 "
            f"targ v({output}) val={high if out_edge == 'rise' else low} {out_edge}=1",
            f".meas tran supply{number} integ i(vvdd) from={start}n to={end}n",
            f".meas tran input{number} integ i(vin) from={start}n to={end}n",
            f".meas tran final{number} find v({output}) at={end}n",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n", {"first": first, "second": second, "stop": stop, "window": window + ramp}


def leakage_deck(job):
    corner, cell, pins = job["corner"], job["cell"], job["pins"]
    lines = [f"* {cell} leakage at {corner['name']}", *job["models"], f".include {job['netlist']}", instance(cell, pins), *supplies()]
    for pin, value in job["state"].items():
        lines.append(f"vstate_{pin} {pin} 0 {corner['vdd'] if value else 0}")
    lines += [".op", ".control", "run", "print i(vvdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", {}


# running

def settled(values, rises_first, vdd):
    """Both edges ended within SETTLED of VDD of the rail they head for."""
    ends = (vdd, 0.0) if rises_first else (0.0, vdd)
    return all(abs(values[f"final{edge}"] - end) <= SETTLED * vdd for edge, end in zip((1, 2), ends))


def resolved(values, step):
    """The step cuts the faster output edge into EDGE_STEPS or more, or is as fine as it goes."""
    fastest = min(values["slew1"], values["slew2"]) * 1e9
    return step <= max(0.001, fastest / EDGE_STEPS)


def run_transition(job):
    vdd = job["corner"]["vdd"]
    job = {**job, "step": job.get("step") or max_step_ns(job["load"], job["slew"])}
    windows, refined, retried = 1, False, False
    while True:
        deck, times = transition_deck(job)
        try:
            values = ngspice(job["folder"], deck, job["pdk_root"])
        except CharacterisationError:
            # ngspice can stop on a too small time step at a breakpoint; once more with another step
            if retried or not stopped_on_time_step(job["folder"]):
                raise
            job, retried = {**job, "step": max(0.001, round(job["step"] * 0.75, 4))}, True
            continue
        needed = [f"{kind}{edge}" for kind in ("delay", "slew", "supply", "input", "final") for edge in (1, 2)] + ["still"]
        if missing := [name for name in needed if name not in values]:
            raise CharacterisationError(f"{job['folder']}/run.log: no {', '.join(missing)}")
        if not settled(values, job["rises_first"], vdd):
            if windows == SETTLE_TRIES:
                raise CharacterisationError(f"{job['folder']}: output did not settle within {SETTLED:.0%} of a rail in "
                                            f"{SETTLE_TRIES} windows")
            job = {**job, "window": job["window"] * 2}
            windows += 1
        elif not resolved(values, job["step"]):
            fastest = min(values["slew1"], values["slew2"]) * 1e9
            if refined:
                raise CharacterisationError(f"{job['folder']}: a step of {job['step'] * 1e3:g} ps cuts the output's "
                                            f"{fastest * 1e3:.3g} ps edge into fewer than {EDGE_STEPS}")
            job = {**job, "step": max(0.001, round(fastest / (2 * EDGE_STEPS), 4))}
            refined = True
        else:
            break
    load = job["load"] * 1e-12
    ramp = job["slew"] / (HIGH - LOW) * 1e-9
    result = {}
    for edge, out_rises in ((1, job["rises_first"]), (2, not job["rises_first"])):
        # a slow input edge can move a light output past its midpoint first, but not before the edge starts
        if values[f"delay{edge}"] <= -ramp / 2 or values[f"slew{edge}"] <= 0:
            raise CharacterisationError(f"{job['folder']}: edge {edge} gave delay {values[f'delay{edge}']} and slew {values[f'slew{edge}']}")
        # the static current before the first edge stands for leakage in both windows
        leak = -values["still"] * vdd * times["window"] * 1e-9
        drawn = -values[f"supply{edge}"] * vdd - leak
        energy = drawn - (load * vdd * vdd if out_rises else 0.0)
        kind = "rise" if out_rises else "fall"
        result[kind] = {
            "delay": values[f"delay{edge}"] * 1e9,
            "slew": values[f"slew{edge}"] * 1e9,
            "energy": energy * 1e12,
        }
        input_kind = "rise" if edge == 1 else "fall"
        result[f"input_{input_kind}"] = abs(values[f"input{edge}"]) / vdd * 1e12
    return result


def run_leakage(job):
    deck, _ = leakage_deck(job)
    folder = job["folder"]
    values = ngspice(folder, deck, job["pdk_root"])
    text = (folder / "run.log").read_text()
    match = re.search(r"^\s*i\(vvdd\)\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise CharacterisationError(f"{folder}/run.log: no supply current")
    return {"power": abs(float(match.group(1))) * job["corner"]["vdd"] * 1e12}


def max_step_ns(load, slew):
    """About a tenth of the output's 20-80% time as the load and the input slew suggest, within 1 and 50 ps. A slow
    input still gives a light output an edge of about a hundredth of its own, which a coarser first step would only
    find after a second run."""
    return round(max(0.001, min(0.05, max((0.005 + 2.5 * load) / 10, slew / 1000))), 4)


def window_ns(corner, load):
    """The time that each input edge is held after its ramp: the output has switched before the ramp ends, so only
    its own edge into the load remains."""
    return 2.0 + 40.0 * load * 3.3 / corner["vdd"]


# planning

def plan(root, names, run_root, pdk_root):
    jobs = []
    characterised = corners(root)
    for corner in every_corner(root):
        header = models(corner, pdk_root)
        for name in names:
            cell = function.load(root, name)
            if cell.role and cell.role != "latch":
                continue
            if corner not in characterised:
                continue
            netlist = (root / "build" / "extracted" / f"{name}.spice").resolve()
            pins = netlists.ports(netlist, name)
            if cell.role == "latch":
                jobs += sequential.plan(corner, name, cell, pins, netlist, header, run_root, pdk_root, LATCH_LOADS)
                continue
            undeclared = set(pins) - set(cell.inputs) - set(cell.outputs) - set(function.SUPPLIES)
            if undeclared or set(cell.inputs + cell.outputs) - set(pins):
                raise CharacterisationError(f"cells/{name}/cell.yaml: pins {sorted(cell.inputs + cell.outputs)} "
                                            f"do not match the netlist's {pins}")
            common = {"corner": corner, "cell": name, "pins": pins, "netlist": netlist, "models": header, "pdk_root": pdk_root}
            for state in cell.states():
                folder = run_root / corner["name"] / name / f"leak_{function.when(state).replace('!', 'n').replace('&', '_')}"
                jobs.append({**common, "kind": "leakage", "state": state, "folder": folder})
            for output, pin, sense, sides in cell.arcs():
                for number, side in enumerate(sides):
                    expression = cell.functions[output]
                    rises_first = expression.value({**side, pin: 1}) > expression.value({**side, pin: 0})
                    for i, slew in enumerate(SLEWS):
                        for j, load in enumerate(LOADS):
                            folder = run_root / corner["name"] / name / f"{pin}_{output}_side{number}_s{i}_l{j}"
                            jobs.append({**common, "kind": "transition", "output": output, "input": pin, "sense": sense,
                                         "side": side, "side_number": number, "rises_first": rises_first,
                                         "slew": slew, "load": load, "i": i, "j": j, "folder": folder,
                                         "window": window_ns(corner, load)})
    return jobs


def execute(jobs, workers, out=print):
    runners = {"transition": run_transition, "leakage": run_leakage, **sequential.RUNNERS}
    results = [None] * len(jobs)
    step = max(1, len(jobs) // 10)
    done = 0
    # a latch's constraint searches run for minutes in series, so they start first and the short runs fill around them
    order = sorted(range(len(jobs)), key=lambda position: jobs[position]["kind"] != "constraint")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(runners[jobs[position]["kind"]], jobs[position]): position for position in order}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            if done % step == 0 or done == len(jobs):
                out(f"lib: {done}/{len(jobs)} jobs")
    return results


# assembly

def groups(cell):
    """(output, input, sense, when, side states) of every timing group: each arc split by the sense that its side
    states give it."""
    found = []
    for output, pin, _sense, sides in cell.arcs():
        expression = cell.functions[output]
        senses = {}
        for side in sides:
            rises = expression.value({**side, pin: 1}) > expression.value({**side, pin: 0})
            senses.setdefault("positive_unate" if rises else "negative_unate", []).append(side)
        for sense, members in senses.items():
            others = [side for other, states in senses.items() if other != sense for side in states]
            found.append((output, pin, sense, condition(members, others), members))
    return found


def condition(members, others):
    """The side pins that hold one level in every state of members, or where that would admit one of others,
    the states of members one by one."""
    shared = {pin: value for pin, value in members[0].items() if all(side[pin] == value for side in members)}
    if not any(all(side[pin] == value for pin, value in shared.items()) for side in others):
        return function.when(shared)
    return " | ".join(function.when(side) for side in members)


def slowest(points):
    """Per grid point, the figures of the side state with the longest delay."""
    picked = {}
    for point, figures in points:
        if point not in picked or figures["delay"] > picked[point]["delay"]:
            picked[point] = figures
    return picked


def lef_areas(root):
    path = root / "build" / "lef" / "crivet.lef"
    try:
        text = path.read_text()
    except OSError:
        raise CharacterisationError("build/lef/crivet.lef is missing; run crivet cells first") from None
    found = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1", text, re.S | re.M):
        size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", body)
        if not size:
            raise CharacterisationError(f"build/lef/crivet.lef: MACRO {name} has no SIZE")
        found[name] = round(float(size.group(1)) * float(size.group(2)), 6)
    return found


def assemble(root, names, corner, jobs, results):
    slews, loads = SLEWS, LOADS
    areas = lef_areas(root)
    if missing := [name for name in names if name not in areas]:
        raise CharacterisationError(f"build/lef/crivet.lef has no MACRO {', '.join(missing)}")
    cells = []
    for name in names:
        cell = function.load(root, name)
        area = areas[name]
        entry = {"name": name, "area": area}
        if cell.role == "latch":
            mine = [(job, result) for job, result in zip(jobs, results)
                    if job["cell"] == name and job["corner"]["name"] == corner["name"]]
            cells.append(sequential.assemble(name, area, cell, [job for job, _ in mine], [result for _, result in mine],
                                             LATCH_LOADS))
            continue
        if cell.role:
            entry["role"] = cell.role
            cells.append(entry)
            continue
        mine = [(job, result) for job, result in zip(jobs, results) if job["cell"] == name and job["corner"]["name"] == corner["name"]]
        entry["leakage"] = [(function.when(job["state"]), result["power"]) for job, result in mine if job["kind"] == "leakage"]
        charges = {}
        pins = []
        for output in cell.outputs:
            pin_entry = {"name": output, "direction": "output", "function": cell.functions[output].text, "timing": [], "power": []}
            for arc_output, pin, sense, when, members in groups(cell):
                if arc_output != output:
                    continue
                points = [(job, result) for job, result in mine if job["kind"] == "transition"
                          and job["output"] == output and job["input"] == pin and job["side"] in members]
                if len(points) != len(members) * len(slews) * len(loads):
                    raise CharacterisationError(f"{name} {pin} to {output} when {when or 'any'} at {corner['name']}: "
                                                f"{len(points)} runs for {len(members)} side states of "
                                                f"{len(slews)} x {len(loads)} points")
                arc = {"related": pin, "sense": sense, "when": when}
                power = {"related": pin, "when": when}
                for edge in ("rise", "fall"):
                    picked = slowest([((job["i"], job["j"]), result[edge]) for job, result in points])
                    for table, key, target in ((f"cell_{edge}", "delay", arc), (f"{edge}_transition", "slew", arc),
                                               (f"{edge}_power", "energy", power)):
                        target[table] = [[picked[(i, j)][key] for j in range(len(loads))] for i in range(len(slews))]
                for job, result in points:
                    charges.setdefault(pin, {"rise": [], "fall": []})
                    charges[pin]["rise"].append((job["i"], job["j"], result["input_rise"]))
                    charges[pin]["fall"].append((job["i"], job["j"], result["input_fall"]))
                pin_entry["timing"].append(arc)
                pin_entry["power"].append(power)
            pins.append(pin_entry)
        inputs = []
        for pin in cell.inputs:
            picks = {edge: [value for i, j, value in charges[pin][edge] if (i, j) == (CAP_SLEW, CAP_LOAD)] for edge in ("rise", "fall")}
            rise, fall = max(picks["rise"]), max(picks["fall"])
            inputs.append({"name": pin, "direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
                           "capacitance": (rise + fall) / 2})
        entry["pins"] = inputs + pins
        cells.append(entry)
    return {"name": library_name(corner), "corner": corner, "slews": slews, "loads": loads, "cells": cells,
            "clock_slews": sequential.CLOCK_SLEWS, "data_slews": sequential.DATA_SLEWS, "clock_loads": LATCH_LOADS}


WINDOWS = "windows.json"


def window_figures(names, jobs, results):
    """The setup searches of every latch, by corner and value."""
    found = {}
    for name in names:
        mine = [(job, result) for job, result in zip(jobs, results)
                if job["cell"] == name and job["kind"] in ("constraint", "through")]
        if mine:
            found[name] = sequential.figures(*zip(*mine), LATCH_LOADS)
    return found


def read_windows(root):
    path = Path(root) / "build" / "lib" / WINDOWS
    try:
        found = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CharacterisationError(f"build/lib/{WINDOWS}: unreadable ({error}); run crivet lib") from None
    if not isinstance(found, dict) or not all(
            isinstance(corners, dict) and all(isinstance(values, dict) and all(
                isinstance(entry, dict) and isinstance(entry.get("window"), (int, float))
                and isinstance(entry.get("late"), (int, float)) and isinstance(entry.get("setups"), dict)
                and isinstance(entry.get("through"), dict) and isinstance(entry["through"].get("delay"), list)
                for entry in values.values()) for values in corners.values())
            for corners in found.values()):
        raise CharacterisationError(f"build/lib/{WINDOWS}: not the setup searches of each latch")
    return found


def remove_stale(root):
    """The views of an earlier run, so that a failed run leaves none of them behind."""
    build = Path(root) / "build"
    for stale in (*(build / "lib").glob("*.lib"), build / "lib" / WINDOWS, build / "verilog" / "crivet.v",
                  *(build / "doc" / "cells").glob("*.rst")):
        stale.unlink(missing_ok=True)


def characterise(root, workers=None, out=print):
    root = Path(root)
    pdk_root = kit_root()
    names = project.cells(root)
    for tool in ("signoff", "ngspice"):
        if not shutil.which(tool):
            raise CharacterisationError(f"{tool} is not on PATH")
    corners(root)
    for name in names:
        function.load(root, name)
    remove_stale(root)
    netlists.extract(root, names)
    run_root = root / "build" / "lib" / "runs"
    shutil.rmtree(run_root, ignore_errors=True)
    jobs = plan(root, names, run_root, pdk_root)
    results = execute(jobs, workers or os.cpu_count() or 1, out)
    written = []
    for corner in corners(root):
        library = assemble(root, names, corner, jobs, results)
        path = root / "build" / "lib" / f"{library['name']}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        text = f"/* generated by crivet/lib.py (crivet lib) from build/extracted; do not edit */\n" + liberty.write(library)
        liberty.parse(text, str(path))
        path.write_text(text)
        written.append(path)
        out(f"wrote {path.relative_to(root)}")
    windows = root / "build" / "lib" / WINDOWS
    windows.write_text(json.dumps(window_figures(names, jobs, results), indent=1) + "\n")
    out(f"wrote {windows.relative_to(root)}")
    return written
