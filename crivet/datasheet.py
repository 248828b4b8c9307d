import os
import subprocess
from pathlib import Path

from . import function, liberty, netlists, project, sequential, verilog
from . import lib as characterisation
from .sequential import WINDOW_NS

KIT_LIBERTY = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_PEERS = {"INV_2": "sg13g2_inv_2"}
# stated figures of the public 3.3 V library's cell from its typical Liberty file, at 0.1 ns input slew into four
# times its own mean input capacitance; the project does not rebuild them
PUBLIC_PEERS = {"MUX2_1": {"name": "mux2_1", "area": 54.84, "output": "Y", "related": "A0", "delay_ps": 298.1}}
AREA_DELAY_LIMIT = 0.85
AGREEMENT = 0.05


class DatasheetError(ValueError):
    pass


def run_name(root):
    """The commit the views were built from, marked when the tree held changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unversioned tree"
    return f"commit {head}{' with local changes' if dirty else ''}"


def direct_deck(cell_name, pins, netlist, models, related, output, sides, rises_first, vdd, load_pf):
    """A pulse through one arc into a plain capacitor, measured apart from the characteriser's decks."""
    ramp = verilog.REFERENCE_SLEW_NS / (characterisation.HIGH - characterisation.LOW)
    first_out = "rise" if rises_first else "fall"
    second_out = "fall" if rises_first else "rise"
    lines = [f"* direct check of {cell_name} {related} to {output}", *models, f".include {netlist}",
             f"xcell {' '.join(pins)} {cell_name}", "vsupply VDD 0 {vdd}", "vground VSS 0 0",
             f"vdrive {related} 0 pulse(0 {vdd} 1n {ramp}n {ramp}n 6n 20n)",
             *(f"vhold_{pin} {pin} 0 {vdd if value else 0}" for pin, value in sides.items()),
             f"cfanout {output} 0 {load_pf * 1e3:.4f}f",
             ".tran 1p 16n 0 2p",
             f".meas tran first trig v({related}) val={vdd / 2} rise=1 targ v({output}) val={vdd / 2} {first_out}=1",
             f".meas tran second trig v({related}) val={vdd / 2} fall=1 targ v({output}) val={vdd / 2} {second_out}=1",
             ".end"]
    return "\n".join(lines) + "\n", (first_out, second_out)


def direct_delay(root, cell, corner, output, related, side, load_pf, folder):
    """Rise and fall delay of one arc in one side state, from a direct run on the extracted netlist."""
    pdk_root = os.environ["PDK_ROOT"]
    netlist = (root / "build" / "extracted" / f"{cell.name}.spice").resolve()
    pins = netlists.ports(netlist, cell.name)
    expression = cell.functions[output]
    rises_first = expression.value({**side, related: 1}) > expression.value({**side, related: 0})
    deck, edges = direct_deck(cell.name, pins, netlist, characterisation.models(corner, pdk_root), related, output,
                              side, rises_first, corner["vdd"], load_pf)
    values = characterisation.ngspice(folder, deck, pdk_root)
    if "first" not in values or "second" not in values:
        raise DatasheetError(f"{folder}/run.log: the direct check measured no delay")
    found = dict(zip(edges, (values["first"] * 1e9, values["second"] * 1e9)))
    return found["rise"], found["fall"]


def covered(cell, output, related, sides, timing, origin):
    """The side states of an arc that a timing group stands for, by its sense and its when."""
    sense, when = timing.get("timing_sense"), timing.get("when")
    expression = cell.functions[output]
    try:
        condition = function.Expression(when) if when else None
        found = []
        for side in sides:
            rises = expression.value({**side, related: 1}) > expression.value({**side, related: 0})
            if sense not in ("non_unate", "positive_unate" if rises else "negative_unate"):
                continue
            if condition is None or condition.value(side):
                found.append(side)
    except (function.FunctionError, KeyError) as error:
        raise DatasheetError(f"{origin}: {cell.name} {related} to {output} when '{when}': not a condition on the side "
                             f"pins ({error})") from None
    if not found:
        raise DatasheetError(f"{origin}: {cell.name} {related} to {output} {sense} when '{when}' fits no side state "
                             "of the function")
    return found


def slowest_group(cell, group, origin):
    """The timing group with the longest mean delay at the datasheet point, with the side states it stands for."""
    load = verilog.reference_load(group, origin)
    slowest = None
    for output, related, _sense, sides in cell.arcs():
        for timing in verilog.timing_groups(group, output, related, origin):
            rise, fall = verilog.group_delay(group, output, timing, origin, verilog.REFERENCE_SLEW_NS, load)
            if slowest is None or rise + fall > slowest["rise"] + slowest["fall"]:
                slowest = {"output": output, "related": related, "when": timing.get("when"), "load": load,
                           "rise": rise, "fall": fall, "sides": covered(cell, output, related, sides, timing, origin)}
    return slowest


def agrees(table, direct, limit=AGREEMENT):
    return abs(table - direct) <= limit * abs(direct)


def fo4(group, origin, output, related):
    load = verilog.reference_load(group, origin)
    rise, fall = verilog.arc_delay(group, output, related, origin, load=load)
    return load, rise, fall


def table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def sheet(root, name, libraries, kit, run):
    cell = function.load(root, name)
    corners = list(libraries)
    groups = {corner: libraries[corner][1].child("cell", name) for corner in corners}
    if any(group is None for group in groups.values()):
        raise DatasheetError(f"{name} is missing from a Liberty file")
    first = groups[corners[0]]
    area = float(first.get("area"))
    title = f"{name}"
    lines = [title, "=" * len(title), ""]
    if cell.role == "tap":
        lines += ["TAP ties the substrate to VSS and the n-well to VDD. It has no logic and no signal pin.", ""]
    elif cell.role == "filler":
        lines += ["FILL_1 fills one site of a row. It has no logic and no signal pin.", ""]
    elif cell.role == "latch":
        window = cell.window
        lines += [f"{name} is a filtering latch that decides over the {window['clock']} {window['phase']} window and is "
                  f"timed against its closing edge.", ""]
    else:
        functions = ", ".join(f"{pin} = {expression.text}" for pin, expression in cell.functions.items())
        lines += [f"{name} is a static CMOS cell with the function {functions}.", ""]
    lines += [f"The figures were made by ``crivet lib`` on {run}, from the netlist that ``signoff extract`` writes, "
              f"at the corners {', '.join(corners)}.", ""]
    width = height = None
    lines += [f"Area: {area:.3f} µm².", ""]
    design = Path(root) / "cells" / name / "design.rst"
    if design.is_file():
        lines += ["Design", "------", "", design.read_text().strip(), ""]

    if cell.role == "latch":
        lines += latch_timing(cell, groups, libraries, kit)

    if not cell.role or cell.role == "latch":
        lines += ["Pins", "----", ""]
        rows = []
        inputs = [cell.window["data"], cell.window["clock"]] if cell.role == "latch" else cell.inputs
        outputs = [cell.window["output"]] if cell.role == "latch" else cell.outputs
        for pin in inputs:
            rows.append([pin, "input", *(f"{float(groups[corner].child('pin', pin).get('capacitance')) * 1e3:.2f}" for corner in corners)])
        for pin in outputs:
            rows.append([pin, "output", *("" for _ in corners)])
        lines += table(["Pin", "Direction", *(f"C {corner} (fF)" for corner in corners)], rows)

    if not cell.role:

        lines += ["Delay", "-----", "",
                  f"Delays are taken at {verilog.REFERENCE_SLEW_NS} ns input slew into four times the cell's own mean input "
                  "capacitance, from 50% of the input to 50% of the output. Where the Liberty file splits an arc by side "
                  "state, each edge is the longest of its timing groups. The Verilog model carries the typical figures.", ""]
        rows = []
        for corner in corners:
            origin = libraries[corner][0].name
            for output, related, _sense, _sides in cell.arcs():
                load, rise, fall = fo4(groups[corner], origin, output, related)
                rows.append([corner, f"{related} to {output}", f"{load * 1e3:.1f}", f"{rise * 1e3:.1f}", f"{fall * 1e3:.1f}",
                             f"{(rise + fall) / 2 * 1e3:.1f}"])
        lines += table(["Corner", "Arc", "Load (fF)", "Rise (ps)", "Fall (ps)", "Mean (ps)"], rows)

        checks = kit.get("direct", [])
        if checks:
            lines += ["The slowest timing group was measured once more by a direct ngspice run of a pulse into a capacitor "
                      "on the extracted netlist, apart from the characterisation decks. Each edge is the longer of the "
                      "side states that the group stands for.", ""]
            lines += table(["Corner", "Arc", "Liberty mean (ps)", "Direct mean (ps)", "Difference"],
                           [[corner, arc, f"{table_ps:.1f}", f"{direct_ps:.1f}", f"{(table_ps / direct_ps - 1) * 100:+.1f}%"]
                            for corner, arc, table_ps, direct_ps in checks])

        if "peer" in kit:
            peer = kit["peer"]
            lines += [f"The kit's {peer['name']} at its typical corner (1.20 V, 25 °C), read from its Liberty file, is "
                      "given for scale. It is a thin-oxide cell at a lower supply.", ""]
            lines += table(["Cell", "Area (µm²)", "C of A (fF)", "Load (fF)", "Mean delay (ps)"],
                           [[name, f"{area:.3f}", f"{float(first.child('pin', cell.inputs[0]).get('capacitance')) * 1e3:.2f}",
                             f"{kit['own_load'] * 1e3:.1f}", f"{kit['own_delay'] * 1e3:.1f}"],
                            [peer["name"], f"{peer['area']:.3f}", f"{peer['capacitance'] * 1e3:.2f}", f"{peer['load'] * 1e3:.1f}",
                             f"{peer['delay'] * 1e3:.1f}"]])

        if "public" in kit:
            public = kit["public"]
            arc = f"{public['related']} to {public['output']}"
            lines += [f"The {public['name']} of the public 3.3 V library is given beside it, with the figures that its "
                      f"typical Liberty file gives at the same condition. They are stated figures, which the project "
                      "does not rebuild.", ""]
            lines += table(["Cell", "Area (µm²)", f"{arc} (ps)", "Area × delay (µm² ns)"],
                           [[name, f"{area:.3f}", f"{public['own_delay_ps']:.1f}", f"{area * public['own_delay_ps'] / 1e3:.2f}"],
                            [public["name"], f"{public['area']:.2f}", f"{public['delay_ps']:.1f}",
                             f"{public['area'] * public['delay_ps'] / 1e3:.2f}"]])
            verdict = "within" if public["ratio"] <= AREA_DELAY_LIMIT else "over"
            lines += [f"{name}'s area times delay is {public['ratio']:.2f} of the public cell's, {verdict} the "
                      f"library's bound of {AREA_DELAY_LIMIT}.", ""]

    lines += ["Leakage", "-------", ""]
    rows = []
    for corner in corners:
        group = groups[corner]
        states = group.children("leakage_power")
        if states:
            for state in states:
                rows.append([corner, state.get("when"), f"{float(state.get('value')):.3g}"])
        else:
            rows.append([corner, "any", f"{float(group.get('cell_leakage_power')):.3g}"])
    lines += table(["Corner", "State", "Leakage (pW)"], rows)
    if cell.role in ("tap", "filler"):
        lines += ["The extracted netlist of this cell holds wiring capacitance only, so its leakage is zero.", ""]
    return "\n".join(lines)


# the output's drive is the slope of its delay between these loads (pF), at the reference slew
DRIVE_LOADS = (0.05, 0.2)


def drive(group, origin, output, related):
    """Delay added per unit load (kohm) on each edge of an output, between DRIVE_LOADS at the reference slew."""
    timing = verilog.timing_groups(group, output, related, origin)[0]
    found = []
    for table in ("cell_rise", "cell_fall"):
        first, second, rows = liberty.table(timing.child(table), f"{origin} {group.args[0]} {table}")
        near, far = (liberty.interpolate(first, second, rows, verilog.REFERENCE_SLEW_NS, load) for load in DRIVE_LOADS)
        found.append((far - near) / (DRIVE_LOADS[1] - DRIVE_LOADS[0]))
    return tuple(found)


def longest_from(searched, value, load):
    """The arrival of D that gave the longest D to Q at the reference data slew, at the table loads on either side of
    load: ns after the opening edge of the window runs, or the setup."""
    try:
        picks = searched[value]["through"]["delay"][sequential.DATA_SLEWS.index(sequential.REFERENCE_SLEW)]
    except (KeyError, IndexError, TypeError):
        raise DatasheetError(f"build/lib/{characterisation.WINDOWS} names no arrival of the longest D to Q of "
                             f"{value}") from None
    loads = characterisation.LATCH_LOADS
    if len(picks) != len(loads):
        raise DatasheetError(f"build/lib/{characterisation.WINDOWS}: {len(picks)} arrivals for {len(loads)} loads")
    upper = next((j for j, table_load in enumerate(loads) if table_load >= load), len(loads) - 1)
    shown = dict.fromkeys(picks[max(upper - 1, 0):upper + 1] if loads[upper] != load else [picks[upper]])
    return ", ".join("at the setup" if pick == "setup" else f"{pick:g}" for pick in shown)


def latch_timing(cell, groups, libraries, kit):
    window = cell.window
    data, clock, output = window["data"], window["clock"], window["output"]
    arrivals = ", ".join(f"{arrival:g}" for arrival in sequential.THROUGH_ARRIVALS_NS[:-1])
    arrivals += f" and {sequential.THROUGH_ARRIVALS_NS[-1]:g}"
    through_window = sequential.THROUGH_WINDOW_NS
    lines = ["Timing", "------", "",
             f"The Liberty files time {cell.name} as a latch that is open while {clock} is high: {output} follows {data} "
             f"in the window and keeps the value that {data} held at the closing edge. Setup and hold are taken against "
             f"that edge. The setup is the longest time before the closing edge that a new value of {data} needs to be "
             "stored, searched in the design window and in a 40 ns window at 0.1 ns data slew and then at every data "
             "slew in the window that needed longer, with 1.0 ns added so that the value has won before the closing edge. It is longest in the long window, where the old "
             "value's line has fallen all the way and its keeper holds the new line up. Where the high phase is shorter "
             f"than the setup, OpenSTA takes {data} up to the opening edge, which the cell stores, because in the 5.0 ns "
             f"window it takes {data} up to t_late after that edge (section Cases). The hold is the earliest return of "
             f"{data}, counted from the closing edge of the long window, that still keeps a value which arrived at the "
             "setup. min_pulse_width is 5.0 ns high (the design window) and 5.0 ns low (the design precharge). The cell "
             "is dont_use, so synthesis never maps a latch onto it.", "",
             f"{data} to {output} is the delay from {data}'s 50% point to the last 50% crossing of {output} on a path "
             "that borrows through the open window. Its tables hold, at each data slew and load, the longest delay "
             f"over arrivals of {data} {arrivals} ns after the opening edge, with {clock} held high for "
             f"{through_window:g} ns so that no closing edge hastens {output}, and over the arrival at the setup of the "
             "long window. The transition tables hold the longest slew of the same runs. A rising "
             f"{data} that arrives once the old value's line has fallen all the way waits for the keeper to raise that "
             f"line again, and so reaches {output} much later than one that arrives at the setup. OpenSTA adds the "
             f"table to {data}'s arrival.", "",
             "signoff does not simulate the constraints of a cell that it drives with vectors, nor its "
             f"{data} to {output} arc, which its vectors never open. tests/test_hold.py sets OpenSTA's verdict on changes "
             f"of {data} inside {clock} high phases of 10 and 20 ns beside the value that the transistors store at typ "
             f"and slow. tests/test_borrow.py holds OpenSTA's {output} on a path that borrows through a 40 ns {clock} "
             f"high phase no earlier than ngspice's, beyond 5% or 2 ps, for {data} arriving 1 to 25 ns after the "
             "opening edge and at the setup, at typ and slow, and the longest of those delays within 5% or 2 ps of "
             "the table. The setup and hold of the long window were compared once with the margin bench's own "
             f"waveforms, and {data} to {output} with a written waveform of an arrival 20 ns into a {clock} high phase "
             f"of {through_window:g} ns (tests/test_sequential.py).", "",
             f"The delays are taken at {verilog.REFERENCE_SLEW_NS} ns input slew into four times the cell's {data} "
             f"capacitance, {clock} to {output} after a clean window that stored the opposite value and 5.0 ns of "
             f"precharge. The constraints are taken at {verilog.REFERENCE_SLEW_NS} ns data slew. A rising {data} stores "
             f"1 and a falling {data} stores 0. The arrival columns give the arrival of {data}, in ns after the opening "
             f"edge, that gave the longest {data} to {output} at the table loads on either side of that load.", ""]
    rows = []
    for corner, group in groups.items():
        origin = libraries[corner][0].name
        load = verilog.reference_load(group, origin, data)
        timing = verilog.timing_groups(group, output, clock, origin)[0]
        rise, fall = verilog.group_delay(group, output, timing, origin, verilog.REFERENCE_SLEW_NS, load)
        through = verilog.timing_groups(group, output, data, origin)[0]
        data_rise, data_fall = verilog.group_delay(group, output, through, origin, verilog.REFERENCE_SLEW_NS, load)
        setup_rise, setup_fall = verilog.constraints(group, data, clock, "setup_falling", origin)
        hold_rise, hold_fall = verilog.constraints(group, data, clock, "hold_falling", origin)
        searched = kit["windows"].get(corner, {})
        if sorted(searched) != ["0", "1"]:
            raise DatasheetError(f"build/lib/{characterisation.WINDOWS} has no setup search of {cell.name} at {corner}")
        design = max(searched[value]["setups"][f"{WINDOW_NS:g}"] for value in ("0", "1"))
        longest = {f"{searched[value]['window']:g}" for value in ("0", "1")}
        rows.append([corner, f"{load * 1e3:.1f}", f"{rise * 1e3:.0f}", f"{fall * 1e3:.0f}", f"{data_rise:.2f}",
                     f"{data_fall:.2f}", longest_from(searched, "1", load), longest_from(searched, "0", load),
                     f"{setup_rise:.3f}", f"{setup_fall:.3f}", f"{hold_rise:.3f}", f"{hold_fall:.3f}",
                     ", ".join(sorted(longest, key=float)), f"{design:.3f}"])
    lines += table(["Corner", "Load (fF)", f"{clock} to {output} rise (ps)", f"{clock} to {output} fall (ps)",
                    f"{data} to {output} rise (ns)", f"{data} to {output} fall (ns)",
                    f"Arrival of the longest {data} to {output} rise (ns)",
                    f"Arrival of the longest {data} to {output} fall (ns)", f"Setup, {data} rising (ns)",
                    f"Setup, {data} falling (ns)", f"Hold, {data} rising (ns)", f"Hold, {data} falling (ns)",
                    "Window of the setup (ns)", "Needed before the closing edge of a 5.0 ns window (ns)"], rows)
    lines += [f"The Verilog model follows {data} while {clock} is high, keeps it at the closing edge, and drives "
              f"{output} to x when {data} changes within the setup before a closing edge or within the hold after it. "
              f"Its $setuphold against the falling edge of {clock} carries the typical Liberty figures at 0.1 ns data "
              f"slew. t_res and the least {clock} low time at each corner come from the margin cases, with their run, "
              "in the section Cases.", "",
              f"{output} is valid only outside the cell's own window, so its consumers sit on the other clock phase and "
              "a block output is filtered only where it is read while its stage's window is closed. Stages alternate "
              "clock phases, and "
              "``crivet phases NETLIST`` reports every filtering stage fed, through combinational cells only, from a "
              "stage whose window opens on the same phase.", ""]
    typical = kit["drives"]
    lines += [f"The drive of {output} is the delay added per unit load between {DRIVE_LOADS[0] * 1e3:g} and "
              f"{DRIVE_LOADS[1] * 1e3:g} fF at the typical corner, beside INV_2's. It was compared once with "
              "(VDD/2)/I_on of the output devices at the typical corner (tests/test_datasheet.py).", ""]
    lines += table(["Cell", "Rise (kΩ)", "Fall (kΩ)"],
                   [[name, f"{rise:.2f}", f"{fall:.2f}"] for name, (rise, fall) in typical.items()])
    return lines


def public_figures(group, origin, peer):
    """The public cell's stated figures beside the cell's own delay on the same arc, and the ratio of area times delay."""
    load, rise, fall = fo4(group, origin, peer["output"], peer["related"])
    own = (rise + fall) / 2 * 1e3
    area = float(group.get("area"))
    return {**peer, "own_load": load, "own_delay_ps": own, "ratio": area * own / (peer["area"] * peer["delay_ps"])}


def peer_figures(pdk_root, peer_name):
    path = Path(pdk_root) / KIT_LIBERTY
    group = liberty.read(path).child("cell", peer_name)
    if group is None:
        raise DatasheetError(f"{path}: no cell {peer_name}")
    load, rise, fall = fo4(group, path.name, "Y", "A")
    return {"name": peer_name, "area": float(group.get("area")), "capacitance": float(group.child("pin", "A").get("capacitance")),
            "load": load, "delay": (rise + fall) / 2}


def write_all(root, written, out_folder=None):
    root = Path(root)
    pdk_root = os.environ["PDK_ROOT"]
    libraries = {}
    for path in written:
        corner = path.stem.split("_")[1]
        libraries[corner] = (path, liberty.read(path))
    corners = {corner["name"]: corner for corner in characterisation.corners(root)}
    run = run_name(root)
    out_folder = Path(out_folder or root / "build" / "doc" / "cells")
    out_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in project.cells(root):
        cell = function.load(root, name)
        kit = {}
        if cell.role == "latch":
            typical = libraries["typ"]
            windows = characterisation.read_windows(root)
            if name not in windows:
                raise DatasheetError(f"build/lib/{characterisation.WINDOWS} has no setup search of {name}")
            kit["windows"] = windows[name]
            inverter = typical[1].child("cell", "INV_2")
            kit["drives"] = {name: drive(typical[1].child("cell", name), typical[0].name, cell.window["output"],
                                         cell.window["clock"])}
            if inverter is not None:
                kit["drives"]["INV_2"] = drive(inverter, typical[0].name, "Y", "A")
        if not cell.role:
            typical = libraries["typ"]
            group = typical[1].child("cell", name)
            output, related, _sense, _sides = cell.arcs()[0]
            kit["own_load"], rise, fall = fo4(group, typical[0].name, output, related)
            kit["own_delay"] = (rise + fall) / 2
            slowest = slowest_group(cell, group, typical[0].name)
            arc = f"{slowest['related']} to {slowest['output']}"
            folder = root / "build" / "lib" / "runs" / "direct" / f"{name}_{slowest['related']}_{slowest['output']}"
            direct = [direct_delay(root, cell, corners["typ"], slowest["output"], slowest["related"], side, slowest["load"],
                                   folder / f"side{number}") for number, side in enumerate(slowest["sides"])]
            table_mean = (slowest["rise"] + slowest["fall"]) / 2 * 1e3
            direct_mean = (max(rise for rise, _ in direct) + max(fall for _, fall in direct)) / 2 * 1e3
            if slowest["when"]:
                arc += f" when {slowest['when']}"
            if not agrees(table_mean, direct_mean):
                raise DatasheetError(f"{name} {arc}: Liberty gives {table_mean:.1f} ps and a direct run "
                                     f"{direct_mean:.1f} ps, more than {AGREEMENT:.0%} apart")
            kit["direct"] = [("typ", arc, table_mean, direct_mean)]
            if name in KIT_PEERS:
                kit["peer"] = peer_figures(pdk_root, KIT_PEERS[name])
            if name in PUBLIC_PEERS:
                kit["public"] = public_figures(group, typical[0].name, PUBLIC_PEERS[name])
        path = out_folder / f"{name}.rst"
        path.write_text(f".. generated by crivet/datasheet.py (crivet lib); do not edit\n\n{sheet(root, name, libraries, kit, run)}")
        paths.append(path)
    return paths
