import math
import os
import re
import threading
import time
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import folders, lib, margin, netlists, spice

TAU_RISE_NS = 0.02
TAU_FALL_NS = 0.2
WINDOW_NS = 5.0
HOLD_NS = margin.PRECHARGE_NS
# each phase is searched from its first time, so the time likeliest to give the least comes first; in the window
# a hit 1.25 to 2.0 ns in, while the line that overturns the stored value falls, needed the least charge at slow
HOLD_HITS_NS = (4.5, 0.5, 1.0, 2.0, 3.0)
WINDOW_HITS_NS = (2.0, 1.5, 1.0, 0.5, 3.0, 4.7)
HISTORIES = ("overturn", "same")
READ_AFTER_NS = 4.5
LEAST_FC = 1.0
MOST_FC = 1000.0
# eight halvings of ln(1000) leave the charge within 3%
STEPS = 8
# steps of 50 ps moved a critical charge by under 2% against 20 ps
MAX_STEP_NS = 0.05
FINE_STEP_NS = 0.02
PORTS = {"D", "CLK", "VDD", "VSS"}
SKIPPED = {"0", "untied_substrate"}
SENSES = ("down", "up")
VALUES = (1, 0)


class StrikeError(RuntimeError):
    pass


class Condition(namedtuple("Condition", "phase time history")):
    """When a hit lands: CLK low (the hold phase) or high (the window), ns into that phase, and for the window
    whether it keeps the stored value ("same") or overturns the opposite one ("overturn")."""

    def __new__(cls, phase, time, history=""):
        if phase not in ("low", "high"):
            raise StrikeError(f"phase '{phase}' is neither low nor high")
        try:
            time = float(time)
        except (TypeError, ValueError):
            raise StrikeError(f"hit time '{time}' is not a number of ns") from None
        length, name = (WINDOW_NS, "window") if phase == "high" else (HOLD_NS, "hold phase")
        if not 0.0 <= time <= length:
            raise StrikeError(f"a hit {time:g} ns into the {name} lies outside its {length:g} ns")
        if phase == "high" and history not in HISTORIES:
            raise StrikeError(f"a window hit needs a history of {' or '.join(HISTORIES)}, not '{history}'")
        if phase == "low" and history:
            raise StrikeError(f"a hold-phase hit takes no history, not '{history}'")
        return super().__new__(cls, phase, time, history)

    def __str__(self):
        if self.phase == "low":
            return f"CLK low {self.time:g} ns"
        return f"CLK high {self.time:g} ns, {self.history}"


def conditions(hold=HOLD_HITS_NS, window=WINDOW_HITS_NS, histories=HISTORIES):
    """Every hit condition, in search order: the hold times, then each window time after each history."""
    return ([Condition("low", time) for time in hold]
            + [Condition("high", time, history) for history in histories for time in window])


def nodes(netlist, name):
    """Every node of the cell that a particle can hit: its internal nets and its output."""
    try:
        ports, body = netlists.subcircuit(netlist, name)
    except netlists.NetlistError as error:
        raise StrikeError(str(error)) from None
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
    """One cell at one corner with every hittable node brought out as a port; runs may come from several threads."""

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
        self.lock = threading.Lock()

    def deck(self, value, condition, node=None, sense=None, charge_fc=0.0):
        waveforms = margin.Waveforms()
        start = margin.PRECHARGE_NS
        if condition.history == "overturn":
            opening = margin.primed(waveforms, value, WINDOW_NS, start)
        else:
            waveforms.set("d", start / 2, value)
            opening = start
            if condition.history == "same":
                waveforms.set("clk", start, 1)
                waveforms.set("clk", start + WINDOW_NS, 0)
                opening = start + WINDOW_NS + margin.PRECHARGE_NS
        close = opening + WINDOW_NS
        waveforms.set("clk", opening, 1)
        waveforms.set("clk", close, 0)
        if condition.phase == "high":
            hit, read = opening + condition.time, close + READ_AFTER_NS
        else:
            hit = close + condition.time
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

    def run(self, text, label):
        with self.lock:
            self.runs += 1
            folder = self.folder / label / f"run{self.runs:05d}"
        try:
            values = margin.simulate(folder, text, self.pdk_root)
        except margin.MarginError:
            # ngspice can stop on a too small time step where a fast node meets a breakpoint; once more with a finer step
            if not spice.stopped_on_time_step(folder):
                raise
            folder = folder.with_name(f"{folder.name}_fine")
            values = margin.simulate(folder, text.replace(f" 0 {MAX_STEP_NS}n\n", f" 0 {FINE_STEP_NS}n\n"), self.pdk_root)
        if "q" not in values:
            raise StrikeError(f"{folder}: no measure of {self.output}")
        return values["q"]

    def read(self, value, condition, node=None, sense=None, charge_fc=0.0):
        return self.run(self.deck(value, condition, node, sense, charge_fc), node or "reference")

    def reference(self, value, condition):
        """The output that the state holds with no strike, which must sit within 10% of a rail."""
        return self.held(self.read(value, condition))

    def held(self, level):
        if margin.VALID * self.vdd < level < (1 - margin.VALID) * self.vdd:
            raise StrikeError(f"{self.name} holds {self.output} at {level:.3f} V with no strike, not near a rail")
        return level > self.vdd / 2

    def upset(self, value, condition, node, sense, charge_fc, held):
        return (self.read(value, condition, node, sense, charge_fc) > self.vdd / 2) != held


def references(bench, chosen, pool):
    """{(value, condition): whether Q is stored high} with no strike, each distinct deck run once."""
    decks = {(value, condition): bench.deck(value, condition) for value in VALUES for condition in chosen}
    texts = list(dict.fromkeys(decks.values()))
    futures = [pool.submit(bench.run, text, "reference") for text in texts]
    try:
        levels = dict(zip(texts, (future.result() for future in futures)))
    except BaseException:
        # the runs not started yet would fail the same way
        for future in futures:
            future.cancel()
        raise
    held = {key: bench.held(levels[text]) for key, text in decks.items()}
    for value in VALUES:
        found = {held[(value, condition)] for condition in chosen}
        if len(found) > 1:
            raise StrikeError(f"{bench.name} does not store the same {bench.output} for D = {value} under every condition "
                              f"({', '.join(f'{condition}: {int(held[(value, condition)])}' for condition in chosen)})")
    return held


def rung(index, least=LEAST_FC, most=MOST_FC, steps=STEPS):
    """The charge at index of the log ladder that bisection walks, 0 at least and 2**steps at most."""
    if index <= 0:
        return least
    if index >= 2 ** steps:
        return most
    return math.exp(math.log(least) + (math.log(most) - math.log(least)) * index / 2 ** steps)


def lowest(upsets, high, least=LEAST_FC, most=MOST_FC, steps=STEPS):
    """Index of the least rung that upsets, by bisection below high, a rung known to upset."""
    if high == 0 or upsets(rung(0, least, most, steps)):
        return 0
    low = 0
    while high - low > 1:
        middle = (low + high) // 2
        if upsets(rung(middle, least, most, steps)):
            high = middle
        else:
            low = middle
    return high


def critical_charge(upsets, least=LEAST_FC, most=MOST_FC, steps=STEPS):
    """The least charge that upsets, by bisection in log space; None when the most charge does not."""
    if not upsets(most):
        return None
    return rung(lowest(upsets, 2 ** steps, least, most, steps), least, most, steps)


def search(upsets, chosen, least=LEAST_FC, most=MOST_FC, steps=STEPS):
    """Critical charge of each condition whose charge matters, {condition: fC or None}, with upsets(condition, fC).

    The first condition is bisected in full. A further condition is tried on the rung below the least so far, or
    on the least's own rung when it sorts ahead of the least's condition, and searched down only when that upsets.
    The least over the conditions and its condition, ties going to the condition that sorts first, are then
    those of a full search as long as more charge never upsets less. A condition left out upsets no lower."""
    def charge(index):
        return rung(index, least, most, steps)

    found, best = {}, None
    for condition in chosen:
        def hit(charge_fc, condition=condition):
            return upsets(condition, charge_fc)
        if best is None:
            if not hit(most):
                found[condition] = None
                continue
            index = lowest(hit, 2 ** steps, least, most, steps)
        else:
            probe = best[0] if condition < best[1] else best[0] - 1
            if probe < 0 or not hit(charge(probe)):
                continue
            # a near tie is the usual outcome, so the rung below is tried before a bisection
            index = probe if probe == 0 or not hit(charge(probe - 1)) else lowest(hit, probe - 1, least, most, steps)
        found[condition] = charge(index)
        best = (index, condition)
    return found


def least(results):
    """The least critical charge and its key over results {key: charge or None}."""
    found = [(charge, key) for key, charge in results.items() if charge is not None]
    if not found:
        raise StrikeError("no hit up to the largest charge changes the stored state")
    return min(found)


def survey(bench, node, sense, value, chosen, held):
    """{(node, sense, value, condition): fC or None}, searched phase by phase."""
    results = {}
    for phase in ("low", "high"):
        inside = [condition for condition in chosen if condition.phase == phase]
        found = search(lambda condition, fc: bench.upset(value, condition, node, sense, fc, held[(value, condition)]), inside)
        results.update({(node, sense, value, condition): charge for condition, charge in found.items()})
    return results


def run_corner(netlist, name, corner, folder, pdk_root, workers, out=None, models=None, chosen=None, targets=None):
    """({(node, sense, value, condition): fC or None}, ngspice runs) at one corner for the nodes in targets (default
    every node), the searches spread over workers."""
    chosen = list(chosen) if chosen is not None else conditions()
    for condition in chosen:
        if not isinstance(condition, Condition):
            raise StrikeError(f"'{condition}' is not a hit condition")
    if not chosen:
        raise StrikeError("no hit condition to survey")
    models = models if models is not None else lib.models(corner, pdk_root)
    bench = Bench(netlist, name, models, corner["vdd"], folder, pdk_root)
    targets = pick(bench.nodes, targets)
    jobs = [(node, sense, value) for node in targets for sense in SENSES for value in VALUES]
    step = max(1, len(jobs) // 10)
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        held = references(bench, chosen, pool)
        futures = [pool.submit(survey, bench, *job, chosen, held) for job in jobs]
        try:
            for count, future in enumerate(as_completed(futures), 1):
                results.update(future.result())
                if out and (count % step == 0 or count == len(jobs)):
                    out(f"strike {corner['name']}: {count}/{len(jobs)} searches, {bench.runs} runs")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results, bench.runs


def pick(found, wanted):
    """The nodes of wanted, matched to those of found without case, in the order given; every node for None."""
    if wanted is None:
        return list(found)
    if not wanted:
        raise StrikeError("no node given")
    lower = {node.lower(): node for node in found}
    if strangers := [node for node in wanted if node.lower() not in lower]:
        raise StrikeError(f"{', '.join(strangers)} not a node that a hit can reach; the nodes are {', '.join(found)}")
    return list(dict.fromkeys(lower[node.lower()] for node in wanted))


def table(results):
    """Per node and phase the least critical charge with its condition, (fC, condition), or None where no hit upsets."""
    rows, picks = {}, {}
    for (node, sense, value, condition), charge in results.items():
        rows.setdefault(node, {"low": None, "high": None})
        if charge is None:
            continue
        pick = (charge, condition, sense, value)
        if (node, condition.phase) not in picks or pick < picks[(node, condition.phase)]:
            picks[(node, condition.phase)] = pick
            rows[node][condition.phase] = (charge, condition)
    return rows


def describe(key):
    node, sense, value, condition = key
    return f"{node}, pulled {sense}, Q = {value}, {condition}"


def measure(root, name, corner_names, extracted=False, workers=None, out=print, targets=None):
    """The least critical charge of each node in targets (default every node) at each corner, printed as a table
    and kept in build/strike/NAME/report.txt."""
    root = Path(root)
    if workers is not None and workers < 1:
        raise StrikeError(f"--jobs {workers}: at least one ngspice run at once")
    try:
        pdk_root = lib.kit_root()
        corners = margin.chosen_corners(root, corner_names)
        netlist = netlists.netlist_for(root, name, extracted, out)
    except (margin.MarginError, netlists.NetlistError, lib.CharacterisationError) as error:
        raise StrikeError(str(error)) from None
    pick(nodes(netlist, name)[1], targets)
    chosen = conditions()
    # extraction may lower the case of net names, so nodes and labels are matched without it
    geometry = {node.lower(): facts for node, facts in layout_facts(root, name).items()}
    lines = []
    with folders.staged(root / "build" / "strike" / name) as folder:
        for corner in corners:
            began = time.monotonic()
            results, runs = run_corner(netlist, name, corner, folder / corner["name"], pdk_root,
                                       workers or os.cpu_count() or 1, out=out, chosen=chosen, targets=targets)
            first = len(lines)
            lines += report(name, corner["name"], results, geometry, runs, time.monotonic() - began)
            for line in lines[first:]:
                out(line)
        (folder / "report.txt").write_text("\n".join(lines) + "\n")
    return lines


def report(name, corner_name, results, geometry, runs, seconds):
    """Lines of one corner: the least charge with its condition, then per node and phase the least and its hit time."""
    found = [(charge, key) for key, charge in results.items() if charge is not None]
    if found:
        charge, key = min(found)
        least_text = f"least critical charge {charge:.1f} fC ({describe(key)})"
    else:
        least_text = f"no hit up to {MOST_FC:g} fC changes the stored state"
    lines = [f"{name} at {corner_name}: {least_text}; {runs} ngspice runs in {seconds:.0f} s",
             f"{'node':8} {'CLK low (fC)':>13} {'hit at':>8} {'CLK high (fC)':>14} {'hit at':>16} "
             f"{'nearest drain (um)':>19}  ring"]
    for node, row in table(results).items():
        facts = geometry.get(node.lower(), {})
        shown = []
        for phase in ("low", "high"):
            if row[phase] is None:
                shown += ["none", "-"]
            else:
                charge, condition = row[phase]
                shown += [f"{charge:.1f}", f"{condition.time:g} ns" + (f", {condition.history}" if condition.history else "")]
        distance = facts.get("distance")
        lines.append(f"{node:8} {shown[0]:>13} {shown[1]:>8} {shown[2]:>14} {shown[3]:>16} "
                     f"{distance if distance is not None else '-':>19}  "
                     f"{facts.get('ring', 'no layout' if not geometry else 'not labelled')}")
    return lines


def layout_facts(root, name):
    """Per labelled node of the layout: distance from its drains to the nearest drain of another node, and whether
    a closed ring encloses them. Empty when the cell has no layout yet."""
    gds = Path(root) / "build" / "gds" / f"{name}.gds"
    if not gds.is_file():
        return {}
    from . import drains
    try:
        return drains.facts(gds, name)
    except drains.DrainError as error:
        raise StrikeError(str(error)) from None
