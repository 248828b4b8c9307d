from pathlib import Path

from . import function, liberty, netlists, project

REFERENCE_SLEW_NS = 0.1
FANOUT = 4
SUPPLY_PINS = set(function.SUPPLIES)


class VerilogError(ValueError):
    pass


def reference_load(cell_group, origin, pin_name=None):
    """Four times the mean capacitance of the cell's own inputs, or of pin_name alone, in pF."""
    inputs = [pin for pin in cell_group.children("pin") if pin.get("direction") == "input"
              and pin_name in (None, pin.args[0])]
    if not inputs:
        raise VerilogError(f"{origin}: cell {cell_group.args[0]} has no input pin")
    try:
        values = [float(pin.get("capacitance")) for pin in inputs]
    except (TypeError, ValueError):
        raise VerilogError(f"{origin}: an input of {cell_group.args[0]} has no capacitance") from None
    return FANOUT * sum(values) / len(values)


def timing_groups(cell_group, output, related, origin):
    name = cell_group.args[0]
    pin = cell_group.child("pin", output)
    if pin is None:
        raise VerilogError(f"{origin}: {name} has no pin {output}")
    found = [timing for timing in pin.children("timing") if timing.get("related_pin") == related]
    if not found:
        raise VerilogError(f"{origin}: {name}/{output} has no timing arc from {related}")
    return found


def group_delay(cell_group, output, timing, origin, slew, load):
    """Rise and fall delay of one timing group at one point of its tables."""
    name, related, when = cell_group.args[0], timing.get("related_pin"), timing.get("when")
    delays = []
    for table in ("cell_rise", "cell_fall"):
        group = timing.child(table)
        if group is None:
            raise VerilogError(f"{origin}: {name} {related} to {output}{f' when {when}' if when else ''} has no {table} table")
        try:
            first, second, rows = liberty.table(group, f"{origin} {name} {table}")
        except liberty.LibertyError as error:
            raise VerilogError(str(error)) from None
        delays.append(liberty.interpolate(first, second, rows, slew, load))
    return tuple(delays)


def arc_delay(cell_group, output, related, origin, slew=REFERENCE_SLEW_NS, load=None):
    """Rise and fall delay of one arc at the reference point, each the longest of the arc's timing groups."""
    load = reference_load(cell_group, origin) if load is None else load
    delays = [group_delay(cell_group, output, timing, origin, slew, load)
              for timing in timing_groups(cell_group, output, related, origin)]
    return max(rise for rise, _ in delays), max(fall for _, fall in delays)


def constraint(cell_group, data, clock, kind, origin, slew=REFERENCE_SLEW_NS):
    """The larger of a constraint's rise and fall values at one data slew."""
    return max(constraints(cell_group, data, clock, kind, origin, slew))


def constraints(cell_group, data, clock, kind, origin, slew=REFERENCE_SLEW_NS):
    """A constraint's rise and fall values at one data slew."""
    name = cell_group.args[0]
    pin = cell_group.child("pin", data)
    found = [timing for timing in (pin.children("timing") if pin else [])
             if timing.get("related_pin") == clock and timing.get("timing_type") == kind]
    if len(found) != 1:
        raise VerilogError(f"{origin}: {name}/{data} has {len(found)} {kind} groups from {clock}, not one")
    values = []
    for table in ("rise_constraint", "fall_constraint"):
        group = found[0].child(table)
        if group is None:
            raise VerilogError(f"{origin}: {name}/{data} {kind} has no {table}")
        try:
            index = liberty.numbers(group.get("index_1"), origin)
            row = liberty.numbers(group.get("values"), origin)
        except (liberty.LibertyError, TypeError) as error:
            raise VerilogError(f"{origin}: {name}/{data} {kind} {table}: {error}") from None
        if len(index) != len(row) or len(index) < 2:
            raise VerilogError(f"{origin}: {name}/{data} {kind} {table}: {len(row)} values for {len(index)} slews")
        values.append(float(linear(index, row, slew)))
    return tuple(values)


def linear(index, row, x):
    for position in range(len(index) - 1):
        if x <= index[position + 1] or position == len(index) - 2:
            start, end = index[position], index[position + 1]
            return row[position] + (row[position + 1] - row[position]) * (x - start) / (end - start)


def latch_module(cell, pins, cell_group, origin):
    """A latch that follows D while CLK is high and keeps it from the closing edge, and loses it to x when D changes
    within the setup before that edge or the hold after it."""
    window = cell.window
    data, clock, output = window["data"], window["clock"], window["output"]
    ports = [pin for pin in pins if pin not in SUPPLY_PINS]
    if sorted(ports) != sorted([data, clock, output]):
        raise VerilogError(f"{cell.name}: ports {ports} are not the window's {data}, {clock} and {output}")
    load = reference_load(cell_group, origin, data)
    group = cell_group.child("pin", output)
    timings = group.children("timing") if group else []
    clocked = [timing for timing in timings if timing.get("related_pin") == clock]
    through = [timing for timing in timings if timing.get("related_pin") == data]
    if len(clocked) != 1 or clocked[0].get("timing_type") != "rising_edge" or len(through) != 1:
        raise VerilogError(f"{origin}: {cell.name}/{output} needs one rising_edge arc from {clock} and one arc from {data}")
    rise, fall = group_delay(cell_group, output, clocked[0], origin, REFERENCE_SLEW_NS, load)
    data_rise, data_fall = group_delay(cell_group, output, through[0], origin, REFERENCE_SLEW_NS, load)
    setup = constraint(cell_group, data, clock, "setup_falling", origin)
    hold = constraint(cell_group, data, clock, "hold_falling", origin)
    return ["`celldefine", f"module {cell.name} ({', '.join(ports)});",
            *(f"  {'output' if pin == output else 'input'} {pin};" for pin in ports),
            "", f"  parameter real T_SETUP = {setup:.4f};", f"  parameter real T_HOLD = {hold:.4f};", "  reg stored;",
            "  realtime changed, closed;", "", "  initial begin", "    changed = -1.0e9;", "    closed = -1.0e9;", "  end", "",
            f"  always @(posedge {clock})", f"    stored = {data};", "",
            "  // a change within the setup before the closing edge or the hold after it leaves no stored value",
            f"  always @({data}) begin", "    changed = $realtime;", f"    if ({clock} === 1'b1)", f"      stored = {data};",
            "    else if ($realtime - closed < T_HOLD)", "      stored = 1'bx;", "  end", "",
            f"  always @(negedge {clock}) begin", "    closed = $realtime;", "    if ($realtime - changed < T_SETUP)",
            "      stored = 1'bx;", "  end", "",
            f"  buf ({output}, stored);", "", "  specify",
            f"    (posedge {clock} => ({output} +: {data})) = ({rise:.4f}, {fall:.4f});",
            f"    ({data} => {output}) = ({data_rise:.4f}, {data_fall:.4f});",
            f"    $setuphold(negedge {clock}, {data}, {setup:.4f}, {hold:.4f});",
            "  endspecify", "endmodule", "`endcelldefine", ""]


def module(cell, pins, cell_group, origin):
    ports = [pin for pin in pins if pin not in SUPPLY_PINS]
    lines = ["`celldefine", f"module {cell.name} ({', '.join(ports)});"]
    for pin in ports:
        lines.append(f"  {'output' if pin in cell.outputs else 'input'} {pin};")
    if cell.functions:
        lines.append("")
        for output, expression in cell.functions.items():
            lines.append(f"  assign {output} = {expression.verilog()};")
        lines += ["", "  specify"]
        for output, related, _sense, _sides in cell.arcs():
            rise, fall = arc_delay(cell_group, output, related, origin)
            lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines.append("  endspecify")
    lines += ["endmodule", "`endcelldefine", ""]
    return lines


def cdl_ports(root, name):
    try:
        return netlists.ports(root / "cells" / name / f"{name}.cdl", name)
    except netlists.NetlistError as error:
        raise VerilogError(str(error)) from None


def write(root, lib_path, out_path):
    """Verilog of every library cell, with specify delays and limits read from the Liberty file at lib_path."""
    root = Path(root)
    try:
        library = liberty.read(lib_path)
    except liberty.LibertyError as error:
        raise VerilogError(str(error)) from None
    origin = Path(lib_path).name
    lines = [f"// generated by crivet/verilog.py (crivet lib) from build/lib/{origin}; do not edit",
             f"// delays at {REFERENCE_SLEW_NS} ns input slew into {FANOUT} times the cell's mean input capacitance "
             "(a latch: its data input's), the longest over the side states of each arc",
             "`timescale 1ns/1ps", ""]
    for name in project.cells(root):
        cell = function.load(root, name)
        group = library.child("cell", name)
        if group is None:
            raise VerilogError(f"{origin}: no cell {name}")
        if cell.role == "latch":
            lines += latch_module(cell, cdl_ports(root, name), group, origin)
            continue
        lines += module(cell, cdl_ports(root, name), group, origin)
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text("\n".join(lines))
    return out_path
