import math
import os
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import lib, margin

TAU_RISE_NS = 0.02
TAU_FALL_NS = 0.2
WINDOW_NS = 10.0
STRIKE_INTO_WINDOW_NS = 6.0
STRIKE_INTO_HOLD_NS = 2.0
READ_AFTER_NS = 4.5
LEAST_FC = 1.0
MOST_FC = 1000.0
# eight halvings of ln(1000) leave the charge within 3%
STEPS = 8
# steps of 50 ps moved a critical charge by under 2% against 20 ps
MAX_STEP_NS = 0.05
PORTS = {"D", "CLK", "VDD", "VSS"}
SKIPPED = {"0", "untied_substrate"}


class StrikeError(RuntimeError):
    pass


def subcircuit(netlist, name):
    try:
        return lib.subcircuit(netlist, name)
    except lib.CharacterisationError as error:
        raise StrikeError(str(error)) from None


def nodes(netlist, name):
    """Every node of the cell that a particle can hit: its internal nets and its output."""
    ports, body = subcircuit(netlist, name)
    found = []
    for words in body:
        kind = words[0][0].upper()
        if kind in "RC":
            terminals = words[1:3]
        elif kind == "M":
            terminals = words[1:5]
        elif kind == "X":
            plain = [word for word in words[1:] if "=" not in word]
            terminals = plain[:-1]
        else:
            raise StrikeError(f"{netlist}: cannot read the element '{' '.join(words)[:60]}'")
        if len(terminals) < 2:
            raise StrikeError(f"{netlist}: element {words[0]} has too few terminals")
        found += [node for node in terminals if node not in found]
    hit = [node for node in found if node not in PORTS and node not in SKIPPED and node.lower() not in SKIPPED]
    if not hit:
        raise StrikeError(f"{netlist}: .subckt {name} has no internal node")
    return ports, hit


def exposed(netlist, name, extra):
    """The netlist text with the nodes in extra added to the subcircuit's ports."""
    text = Path(netlist).read_text()
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(name)}\s[^\n]*)$", re.M | re.I)
    return pattern.sub(lambda match: f"{match[1]} {' '.join(extra)}", text, count=1)


def current(charge_fc):
    """Peak of the double exponential whose integral is charge_fc, in A."""
    return charge_fc * 1e-15 / ((TAU_FALL_NS - TAU_RISE_NS) * 1e-9)


class Bench:
    """One cell at one corner with every hittable node brought out as a port."""

    def __init__(self, netlist, name, models, vdd, folder, pdk_root, output="Q"):
        self.name, self.vdd, self.folder, self.pdk_root, self.output = name, vdd, Path(folder), pdk_root, output
        self.ports, self.nodes = nodes(netlist, name)
        if output not in self.ports:
            raise StrikeError(f"{netlist}: .subckt {name} has no output {output}")
        self.internal = [node for node in self.nodes if node not in self.ports]
        self.folder.mkdir(parents=True, exist_ok=True)
        copy = self.folder / f"{name}.spice"
        copy.write_text(exposed(netlist, name, self.internal))
        self.include = [*models, f".include {copy}"]
        self.runs = 0

    def deck(self, value, clock_high, node=None, sense=None, charge_fc=0.0):
        waveforms = margin.Waveforms()
        start = margin.PRECHARGE_NS
        waveforms.set("d", start / 2, value)
        waveforms.set("clk", start, 1)
        if clock_high:
            hit = start + WINDOW_NS + margin.PRECHARGE_NS + STRIKE_INTO_WINDOW_NS
            waveforms.set("clk", start + WINDOW_NS, 0)
            waveforms.set("clk", start + WINDOW_NS + margin.PRECHARGE_NS, 1)
            close = start + 2 * WINDOW_NS + margin.PRECHARGE_NS
            waveforms.set("clk", close, 0)
            read = close + READ_AFTER_NS
        else:
            waveforms.set("clk", start + WINDOW_NS, 0)
            hit = start + WINDOW_NS + STRIKE_INTO_HOLD_NS
            read = hit + READ_AFTER_NS
        waveforms.stop = read + margin.EDGE_NS
        pins = {"D": "d", "CLK": "clk", "Q": "q", "VDD": "vdd", "VSS": "vss"}
        connections = " ".join(pins.get(port, f"n_{port}") for port in self.ports + self.internal)
        lines = [f"* {self.name} strike", *self.include, f"xdut {connections} {self.name}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                 f"vclk clk 0 pwl({' '.join(f'{t:.4f}n {self.vdd if v else 0}' for t, v in waveforms.clock)})",
                 f"vd d 0 pwl({' '.join(f'{t:.4f}n {self.vdd if v else 0}' for t, v in waveforms.data)})"]
        if node is not None:
            target = pins.get(node, f"n_{node}")
            ends = f"{target} 0" if sense == "down" else f"0 {target}"
            amplitude = current(charge_fc)
            lines.append(f"istrike {ends} exp(0 {amplitude:.6e} {hit:.4f}n {TAU_RISE_NS}n {hit:.4f}n {TAU_FALL_NS}n)")
        lines += [f".tran 2p {waveforms.stop:.4f}n 0 {MAX_STEP_NS}n",
                  f".meas tran q find v({pins[self.output]}) at={read:.4f}n", ".end"]
        return "\n".join(lines) + "\n"

    def read(self, value, clock_high, node=None, sense=None, charge_fc=0.0):
        self.runs += 1
        values = margin.simulate(self.folder / f"run{self.runs:04d}", self.deck(value, clock_high, node, sense, charge_fc),
                                 self.pdk_root)
        if "q" not in values:
            raise StrikeError(f"{self.folder}/run{self.runs:04d}: no measure of {self.output}")
        return values["q"]

    def reference(self, value, clock_high):
        """The output that the state holds with no strike, which must sit within 10% of a rail."""
        level = self.read(value, clock_high)
        if margin.VALID * self.vdd < level < (1 - margin.VALID) * self.vdd:
            raise StrikeError(f"{self.name} holds {self.output} at {level:.3f} V with no strike, not near a rail")
        return level > self.vdd / 2

    def upset(self, value, clock_high, node, sense, charge_fc, held):
        return (self.read(value, clock_high, node, sense, charge_fc) > self.vdd / 2) != held


def critical_charge(upsets, least=LEAST_FC, most=MOST_FC, steps=STEPS):
    """The least charge that upsets, by bisection in log space; None when the most charge does not."""
    if not upsets(most):
        return None
    if upsets(least):
        return least
    low, high = math.log(least), math.log(most)
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if upsets(math.exp(middle)) else (middle, high)
    return math.exp(high)


def least(results):
    """The node and figure of the least critical charge over results {key: charge or None}."""
    found = [(charge, key) for key, charge in results.items() if charge is not None]
    if not found:
        raise StrikeError("no hit up to the largest charge changes the stored state")
    return min(found)


def survey(bench, node_names=None, out=None):
    """Critical charge of every node, sense, stored value and clock phase: {(node, sense, value, phase): fC or None}."""
    results = {}
    for clock_high in (False, True):
        for value in (1, 0):
            held = bench.reference(value, clock_high)
            for node in node_names or bench.nodes:
                for sense in ("down", "up"):
                    charge = critical_charge(lambda fc: bench.upset(value, clock_high, node, sense, fc, held))
                    results[(node, sense, value, "high" if clock_high else "low")] = charge
                    if out:
                        out(f"{node} {sense} Q={value} CLK {'high' if clock_high else 'low'}: "
                            + ("no upset" if charge is None else f"{charge:.1f} fC"))
    return results


def node_survey(netlist, name, models, vdd, folder, pdk_root, node, out=None):
    bench = Bench(netlist, name, models, vdd, folder / node, pdk_root)
    return survey(bench, [node], out), bench.runs


def run_corner(netlist, name, corner, folder, pdk_root, workers, out=None, models=None):
    """{(node, sense, value, phase): fC or None} of every node at one corner, nodes spread over workers."""
    models = models if models is not None else lib.models(corner, pdk_root)
    _, names = nodes(netlist, name)
    results, runs = {}, 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(node_survey, netlist, name, models, corner["vdd"], folder, pdk_root, node, out) for node in names]
        for count, future in enumerate(futures, 1):
            found, used = future.result()
            results.update(found)
            runs += used
            if out:
                out(f"strike {corner['name']}: {count}/{len(names)} nodes, {runs} runs")
    return results


def table(results):
    """Per node: least critical charge with CLK low and with CLK high (None where no hit upsets)."""
    rows = {}
    for (node, _sense, _value, phase), charge in results.items():
        row = rows.setdefault(node, {"low": None, "high": None})
        if charge is not None and (row[phase] is None or charge < row[phase]):
            row[phase] = charge
    return rows


def measure(root, name, corner_names, extracted=False, workers=None, out=print):
    root = Path(root)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
        raise StrikeError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    known = {corner["name"]: corner for corner in lib.every_corner(root)}
    if unknown := [corner for corner in corner_names if corner not in known]:
        raise StrikeError(f"unknown corner {', '.join(unknown)}; known are {', '.join(known)}")
    try:
        netlist = margin.netlist_for(root, name, extracted)
    except margin.MarginError as error:
        raise StrikeError(str(error)) from None
    folder = root / "build" / "strike" / name
    shutil.rmtree(folder, ignore_errors=True)
    # extraction may lower the case of net names, so nodes and labels are matched without it
    geometry = {node.lower(): facts for node, facts in layout_facts(root, name).items()}
    lines = []
    for corner_name in corner_names:
        results = run_corner(netlist, name, known[corner_name], folder / corner_name, pdk_root, workers or os.cpu_count() or 1,
                             out=None)
        rows = table(results)
        charge, key = least(results)
        lines.append(f"{name} at {corner_name}: least critical charge {charge:.1f} fC ({key[0]}, pulled {key[1]}, "
                     f"Q = {key[2]}, CLK {key[3]})")
        lines.append(f"{'node':8} {'CLK low (fC)':>13} {'CLK high (fC)':>14} {'nearest drain (um)':>19}  ring")
        for node, row in rows.items():
            facts = geometry.get(node.lower(), {})
            shown = [f"{row[phase]:.1f}" if row[phase] is not None else "none" for phase in ("low", "high")]
            distance = facts.get("distance")
            lines.append(f"{node:8} {shown[0]:>13} {shown[1]:>14} {distance if distance is not None else '-':>19}  "
                         f"{facts.get('ring', 'no layout' if not geometry else 'not labelled')}")
        for line in lines[-len(rows) - 2:]:
            out(line)
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return lines


def layout_facts(root, name):
    """Per labelled node of the layout: distance from its drains to the nearest drain of another node, and whether
    a closed ring encloses them. Empty when the cell has no layout yet."""
    gds = Path(root) / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        return {}
    from . import drains
    return drains.facts(gds, name)
