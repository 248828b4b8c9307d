import sys
from pathlib import Path

from . import block, function, project


class PhaseError(RuntimeError):
    pass


def library(root):
    """{cell: (input pins, output pins, CellFunction)} of every listed cell; a tap or filler has no pins."""
    found = {}
    for name in project.cells(root) + project.schematics(root):
        try:
            cell = function.load(root, name)
        except function.FunctionError as error:
            raise PhaseError(str(error)) from None
        if cell.window:
            found[name] = ([cell.window["clock"], cell.window["data"]], [cell.window["output"]], cell)
        else:
            found[name] = (cell.inputs, cell.outputs, cell)
    return found


def single(cell):
    """True for an inverter, False for a buffer, None for any other cell."""
    if cell.window or len(cell.inputs) != 1 or len(cell.outputs) != 1:
        return None
    expression = cell.functions[cell.outputs[0]]
    pin = cell.inputs[0]
    low, high = expression.value({pin: 0}), expression.value({pin: 1})
    return None if low == high else bool(low)


class Netlist:
    """A gate-level netlist of library cells with the driver of every net."""

    def __init__(self, path, cells):
        self.path = Path(path)
        try:
            self.instances = block.netlist(path)
        except block.BlockError as error:
            raise PhaseError(str(error)) from None
        self.cells = cells
        self.drivers = {}
        for name, (cell, pins) in self.instances.items():
            if cell not in cells:
                raise PhaseError(f"{self.path}: instance {name} is a {cell}, which is not in {project.LIST}")
            inputs, outputs, _ = cells[cell]
            if strangers := sorted(set(pins) - set(inputs) - set(outputs) - set(function.SUPPLIES)):
                raise PhaseError(f"{self.path}: instance {name} ({cell}) connects {', '.join(strangers)}, which {cell} lacks")
            for pin in outputs:
                if pin in pins:
                    net = pins[pin]
                    if net in self.drivers:
                        raise PhaseError(f"{self.path}: net {net} is driven by {self.drivers[net][0]} and {name}")
                    self.drivers[net] = (name, pin)

    def stages(self):
        return [name for name, (cell, _) in self.instances.items() if self.cells[cell][2].window]

    def clock_phase(self, name):
        """(source net, high) of a stage's window: the net its clock comes from through inverters and buffers, and
        whether the window is open while that net is high."""
        cell, pins = self.instances[name]
        window = self.cells[cell][2].window
        if window["clock"] not in pins:
            raise PhaseError(f"{self.path}: stage {name} has no clock on {window['clock']}")
        net, inverted, seen = pins[window["clock"]], window["phase"] == "low", set()
        while net in self.drivers:
            if net in seen:
                raise PhaseError(f"{self.path}: the clock of {name} runs in a loop through {net}")
            seen.add(net)
            driver, _ = self.drivers[net]
            driver_cell, driver_pins = self.instances[driver]
            kind = single(self.cells[driver_cell][2])
            if kind is None:
                raise PhaseError(f"{self.path}: the clock of {name} passes {driver} ({driver_cell}), whose phase "
                                 "the check cannot follow")
            inverted ^= kind
            net = driver_pins.get(self.cells[driver_cell][0][0])
            if net is None:
                raise PhaseError(f"{self.path}: {driver} ({driver_cell}) on the clock of {name} has no input")
        return net, not inverted

    def sources(self, name):
        """{stage: path of instances} of every stage whose output reaches the data input of name through
        combinational cells only."""
        cell, pins = self.instances[name]
        window = self.cells[cell][2].window
        if window["data"] not in pins:
            raise PhaseError(f"{self.path}: stage {name} has no data on {window['data']}")
        found, seen = {}, set()
        waiting = [(pins[window["data"]], [])]
        while waiting:
            net, path = waiting.pop()
            if net in seen or net not in self.drivers:
                continue
            seen.add(net)
            driver, _ = self.drivers[net]
            driver_cell, driver_pins = self.instances[driver]
            if self.cells[driver_cell][2].window:
                found.setdefault(driver, path)
                continue
            for pin in self.cells[driver_cell][0]:
                if pin in driver_pins:
                    waiting.append((driver_pins[pin], [driver, *path]))
        return found


def check(root, path):
    """Lines that name every stage fed from a stage whose window is on the same clock phase; empty when none is."""
    netlist = Netlist(path, library(root))
    phases = {name: netlist.clock_phase(name) for name in netlist.stages()}
    races = []
    for name in sorted(phases):
        for source, through in sorted(netlist.sources(name).items()):
            if phases[source] == phases[name]:
                net, high = phases[name]
                route = f" through {', '.join(through)}" if through else " directly"
                races.append(f"{source} feeds {name}{route} (both windows open while {net} is "
                             f"{'high' if high else 'low'})")
    return sorted(phases), races


def main(path):
    try:
        root = project.find()
        stages, races = check(root, Path(path))
    except (PhaseError, project.ProjectError) as error:
        print(f"crivet: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for line in races:
        print(f"same phase: {line}")
    print(f"phases: {len(stages)} filtering stages, {len(races)} {'pair' if len(races) == 1 else 'pairs'} on one phase")
    return 1 if races else 0
