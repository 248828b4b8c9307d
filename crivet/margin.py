import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import folders, lib, netlists, spice
from .search import boundary

PRECHARGE_NS = 5.0
EDGE_NS = 0.1
SETTLE_NS = 1.0
POSITIONS = (0.0, 0.25, 0.5, 0.75, 1.0)
VALUES = (1, 0)
VALID = 0.1
SEARCH_STEPS = 9
FIRST_S = 4.0
LARGEST_S = 6.0
# the lines move over nanoseconds and the PWL corners are breakpoints, so 100 ps steps move S by under 0.01
MAX_STEP_NS = 0.1
AGREEMENT = 0.05
# the width search starts from a pulse with a flat top, because a 0.2 ns triangle on the schematic's bare DB node
# stopped ngspice on a too small time step at the fast corner
SHORTEST_PULSE_NS = 0.5
LONGEST_WIDTH_NS = 100.0
LATCH_PORTS = ("D", "CLK", "Q", "VDD", "VSS")


class MarginError(RuntimeError):
    pass


def cases(positions=POSITIONS, values=VALUES):
    return [(value, position) for value in values for position in positions]


def ramp(slew):
    """The 0 to 100% time of a straight edge whose 20 to 80% time is slew."""
    return slew / (spice.HIGH - spice.LOW)


class Schedule:
    """CLK and D of a run: for each case a clean window that stores the opposite value, a precharge,
    the window under test with one pulse of the opposite value, and a precharge before Q is read."""

    def __init__(self, window, width, cases, precharge=PRECHARGE_NS, edge=EDGE_NS, clock_edge=None, data_edge=None):
        if not width > 0 or not window > 0:
            raise MarginError(f"window {window} ns and pulse width {width} ns must be positive")
        if width > window:
            raise MarginError(f"a pulse of {width} ns does not fit a window of {window} ns")
        self.window, self.width, self.precharge, self.edge = window, width, precharge, edge
        self.clock_edge, self.data_edge = clock_edge or edge, data_edge or edge
        self.clock = [(0.0, 0)]
        self.data = []
        self.samples, self.closings = [], []
        time = precharge
        for value, position in cases:
            if not 0.0 <= position <= 1.0:
                raise MarginError(f"pulse position {position} lies outside the window")
            self.level(self.data, time - precharge / 2, 1 - value)
            self.open(time)
            time += window + precharge
            self.level(self.data, time - precharge / 2, value)
            start = time + position * (window - width)
            self.open(time)
            self.level(self.data, start, 1 - value)
            self.level(self.data, start + width, value)
            self.closings.append(time + window)
            time += window + precharge
            # Q is read before the next clock edge starts to move
            self.samples.append((time - max(edge, self.clock_edge / 2), value))
        self.stop = time

    def open(self, time):
        self.level(self.clock, time, 1)
        self.level(self.clock, time + self.window, 0)

    def level(self, points, time, value):
        spice.add_edge(points, time, value, self.clock_edge if points is self.clock else self.data_edge)

    def edges(self, points):
        """The 50% time and new value of each edge."""
        found = points[1:] if points and points[0][0] == 0.0 and len(points) % 2 else points
        return [(start + self.edge / 2, value) for (start, _), (_, value) in zip(found[::2], found[1::2])]

    def pwl(self, points, vdd, first=None):
        if first is not None and (not points or points[0][0] > 0):
            points = [(0.0, first)] + points
        return " ".join(f"{time:.4f}n {value * vdd:.6g}" for time, value in points)


def deck(schedule, include, cell, vdd, title):
    lines = [f"* {title}", *include,
             f"xdut d clk q vdd vss {cell}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             f"vclk clk 0 pwl({schedule.pwl(schedule.clock, vdd)})",
             f"vd d 0 pwl({schedule.pwl(schedule.data, vdd, first=schedule.data[0][1] if schedule.data else 0)})",
             f".tran 5p {schedule.stop:.4f}n 0 {MAX_STEP_NS}n"]
    for number, (time, _value) in enumerate(schedule.samples):
        lines.append(f".meas tran q{number} find v(q) at={time:.4f}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def verdicts(values, schedule, vdd):
    """Each case read from the measures: True where Q holds the value that D held, within 10% of its rail."""
    found = []
    for number, (_time, expected) in enumerate(schedule.samples):
        name = f"q{number}"
        if name not in values:
            raise MarginError(f"no measure {name} of Q")
        level = values[name]
        found.append(level >= (1 - VALID) * vdd if expected else level <= VALID * vdd)
    return found


class Bench:
    """One netlist at one corner; every ngspice run gets a folder of its own under folder."""

    def __init__(self, include, cell, vdd, folder, pdk_root, clock_slew=None, data_slew=None):
        self.include, self.cell, self.vdd = include, cell, vdd
        self.folder, self.pdk_root = Path(folder), pdk_root
        self.clock_slew, self.data_slew = clock_slew, data_slew
        self.runs = 0

    def ramps(self):
        """The 0 to 100% times of this bench's CLK and D edges, None where EDGE_NS stands."""
        return {"clock_edge": self.clock_slew and ramp(self.clock_slew), "data_edge": self.data_slew and ramp(self.data_slew)}

    def schedule(self, window, width, chosen):
        return Schedule(window, width, chosen, **self.ramps())

    def waveforms(self):
        return Waveforms(**self.ramps())

    def run(self, window, width, chosen):
        schedule = self.schedule(window, width, chosen)
        self.runs += 1
        folder = self.folder / f"run{self.runs:03d}"
        text = deck(schedule, self.include, self.cell, self.vdd, f"{self.cell} window {window:.4f} ns pulse {width:.4f} ns")
        return verdicts(simulate(folder, text, self.pdk_root), schedule, self.vdd)

    def rejects(self, window, width, chosen=None):
        return all(self.run(window, width, chosen or cases()))


def simulate(folder, text, pdk_root):
    try:
        return lib.ngspice(folder, text, pdk_root)
    except lib.CharacterisationError as error:
        raise MarginError(str(error)) from None


def search_window(rejects, width, largest=LARGEST_S, steps=SEARCH_STEPS):
    """S: the shortest window, over D, at which every case is rejected, by bisection between S = 1 and largest."""
    low, high = width, min(FIRST_S, largest) * width
    if not rejects(high, width):
        low, high = high, largest * width
        if not rejects(high, width):
            raise MarginError(f"no window up to {largest:g} times the pulse width rejects a pulse of {width:g} ns")
    return boundary(lambda window: rejects(window, width), high, low, steps) / width


def search_width(rejects, window, steps=SEARCH_STEPS):
    """The widest pulse that a fixed window rejects, by bisection between a short pulse and the window."""
    low, high = SHORTEST_PULSE_NS, window
    if not rejects(window, low):
        raise MarginError(f"a window of {window:g} ns rejects no pulse")
    return boundary(lambda pulse: rejects(window, pulse), low, high, steps)


def agree(first, second, limit=AGREEMENT):
    return abs(first - second) <= limit * abs(second) * (1 + 1e-9)


# the command

def parse_width(text, what="width"):
    """A time in ns from '2n', '2ns', '2000p' or '2', up to LONGEST_WIDTH_NS."""
    units = {"": 1.0, "n": 1.0, "ns": 1.0, "p": 1e-3, "ps": 1e-3}
    found = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?\d+)?)\s*([a-z]*)\s*", text or "")
    if not found or found[2] not in units or not float(found[1]) > 0:
        raise MarginError(f"{what} '{text}' is not a positive time such as 2n")
    width = float(found[1]) * units[found[2]]
    if not width <= LONGEST_WIDTH_NS:
        raise MarginError(f"{what} '{text}' is longer than {LONGEST_WIDTH_NS:g} ns")
    return width


def chosen_corners(root, corner_names):
    """The corners named, each once, checked against the project's and the fast corner."""
    known = {corner["name"]: corner for corner in lib.every_corner(root)}
    wanted = list(dict.fromkeys(corner_names))
    if not wanted:
        raise MarginError(f"no corner given; known are {', '.join(known)}")
    if unknown := [corner for corner in wanted if corner not in known]:
        raise MarginError(f"unknown corner {', '.join(unknown)}; known are {', '.join(known)}")
    return [known[name] for name in wanted]


def latch_netlist(root, name, extracted, out=None):
    """The netlist of a latch with the ports that the benches drive."""
    netlist = netlists.netlist_for(root, name, extracted, out)
    ports = netlists.ports(netlist, name)
    if sorted(ports) != sorted(LATCH_PORTS):
        raise MarginError(f"{name} has the ports {' '.join(ports)}, not those of a latch ({' '.join(LATCH_PORTS)})")
    return netlist


def measure(root, name, width, corner_names, extracted=False, compare=False, out=print, slews=(None, None)):
    """S at each corner named, and with compare the pulse width that the window of S rejects; slews are the 20 to 80%
    times of CLK and D edges, None for EDGE_NS ramps."""
    root = Path(root)
    pdk_root = lib.kit_root()
    corners = chosen_corners(root, corner_names)
    netlist = latch_netlist(root, name, extracted, out)
    with folders.staged(root / "build" / "margin" / name / "search") as folder:
        results = search_corners(name, width, corners, netlist, folder, pdk_root, compare, out, slews)
    worst = worst_corner(results)
    out(f"{name}: worst S = {worst['s']:.3f} at {worst['corner']}")
    return results


def search_corners(name, width, corners, netlist, folder, pdk_root, compare, out, slews=(None, None)):
    def one(corner):
        bench = Bench([*lib.models(corner, pdk_root), f".include {netlist}"], name, corner["vdd"], folder / corner["name"], pdk_root,
                      *slews)
        value = search_window(bench.rejects, width)
        result = {"corner": corner["name"], "s": value, "runs": bench.runs}
        if compare:
            widest = search_width(bench.rejects, value * width)
            result["widest"] = widest
            result["runs"] = bench.runs
        return result

    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = [pool.submit(one, corner) for corner in corners]
        results = []
        for future in futures:
            results.append(future.result())
            done = results[-1]
            out(f"{name} {done['corner']}: S = {done['s']:.3f} (window {done['s'] * width:.3f} ns, {done['runs']} runs)")
            if compare:
                second = done["s"] * width / done["widest"]
                verdict = "agree" if agree(done["s"], second) else "disagree"
                out(f"{name} {done['corner']}: that window rejects pulses up to {done['widest']:.3f} ns, so S = {second:.3f}; "
                    f"the two searches {verdict}")
                if verdict == "disagree":
                    raise MarginError(f"at {done['corner']} the window search gives S = {done['s']:.3f} and the width search "
                                      f"{second:.3f}, more than {AGREEMENT:.0%} apart")
    return results


def worst_corner(results):
    if not results:
        raise MarginError("no corner was measured")
    return max(results, key=lambda result: result["s"])


# cases beyond S

class Waveforms:
    """Free CLK and D edges with reads of Q, for the cases that the margin schedule does not cover."""

    def __init__(self, edge=EDGE_NS, clock_edge=None, data_edge=None):
        self.edge = edge
        self.clock_edge, self.data_edge = clock_edge or edge, data_edge or edge
        self.clock, self.data, self.lines = [(0.0, 0)], [(0.0, 0)], []
        self.stop = 0.0

    def set(self, which, time, value):
        ramp = self.clock_edge if which == "clk" else self.data_edge
        spice.add_edge(self.clock if which == "clk" else self.data, time, value, ramp)
        self.stop = max(self.stop, time + ramp)

    def measure(self, line):
        self.lines.append(line)

    def deck(self, include, cell, vdd, title, max_step=MAX_STEP_NS):
        def pwl(points):
            return " ".join(f"{time:.4f}n {value * vdd:.6g}" for time, value in points)
        return "\n".join([f"* {title}", *include, f"xdut d clk q vdd vss {cell}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                          f"vclk clk 0 pwl({pwl(self.clock)})", f"vd d 0 pwl({pwl(self.data)})",
                          f".tran 5p {self.stop:.4f}n 0 {max_step}n", *self.lines, ".end"]) + "\n"


def run_waveforms(bench, waveforms, title, max_step=MAX_STEP_NS):
    bench.runs += 1
    text = waveforms.deck(bench.include, bench.cell, bench.vdd, title, max_step)
    return simulate(bench.folder / f"case{bench.runs:03d}", text, bench.pdk_root)


def stored(level, value, vdd):
    return level >= (1 - VALID) * vdd if value else level <= VALID * vdd


def primed(waveforms, value, window, start=PRECHARGE_NS):
    """A clean window that stores the opposite of value, then a precharge; returns the next opening edge."""
    waveforms.set("d", start / 2, 1 - value)
    waveforms.set("clk", start, 1)
    waveforms.set("clk", start + window, 0)
    waveforms.set("d", start + window + PRECHARGE_NS / 2, value)
    return start + window + PRECHARGE_NS


def late_case(bench, value, window, lateness):
    """D holds the old value past the opening edge and changes lateness ns into the window: is the new value stored?"""
    waveforms = bench.waveforms()
    opening = primed(waveforms, value, window)
    waveforms.data[-2:] = []
    waveforms.set("d", opening + lateness, value)
    waveforms.set("clk", opening, 1)
    waveforms.set("clk", opening + window, 0)
    read = opening + window + PRECHARGE_NS - EDGE_NS
    waveforms.stop = read + EDGE_NS
    waveforms.measure(f".meas tran q find v(q) at={read:.4f}n")
    values = run_waveforms(bench, waveforms, f"late D by {lateness:.3f} ns")
    if "q" not in values:
        raise MarginError("no measure of Q")
    return stored(values["q"], value, bench.vdd)


def latest_arrival(bench, window, steps=SEARCH_STEPS):
    """t_late: the largest lateness after the opening edge at which both values are still stored."""
    def taken(lateness):
        return all(late_case(bench, value, window, lateness) for value in VALUES)
    if not taken(0.0):
        raise MarginError(f"a window of {window:g} ns does not store D that is steady from its opening edge")
    return boundary(taken, 0.0, window, steps)


def edge_delays(bench, window, width):
    """t_cq from the opening edge of a clean window, and t_res from the closing edge after the worst corrupted window."""
    vdd = bench.vdd
    found = {"t_cq": [], "t_res": []}
    for value in VALUES:
        waveforms = bench.waveforms()
        opening = primed(waveforms, value, window)
        waveforms.set("clk", opening, 1)
        waveforms.set("clk", opening + window, 0)
        waveforms.stop = opening + window + PRECHARGE_NS
        edge = "rise" if value else "fall"
        # both ends counted from just before the opening edge, because Q may settle from its initial state earlier
        start = opening - EDGE_NS
        waveforms.measure(f".meas tran t_cq trig v(clk) val={vdd / 2} rise=1 td={start:.4f}n "
                          f"targ v(q) val={vdd / 2} {edge}=1 td={start:.4f}n")
        values = run_waveforms(bench, waveforms, "clean window")
        if "t_cq" not in values or not values["t_cq"] > 0:
            raise MarginError(f"Q did not {edge} after the opening edge of a clean window")
        found["t_cq"].append(values["t_cq"] * 1e9)
        for position in POSITIONS:
            schedule = bench.schedule(window, width, [(value, position)])
            waveforms = bench.waveforms()
            waveforms.clock, waveforms.data = list(schedule.clock), [(0.0, schedule.data[0][1])] + list(schedule.data)
            waveforms.stop = schedule.stop
            closing = schedule.stop - PRECHARGE_NS
            opening = closing - window
            waveforms.measure(f".meas tran q find v(q) at={schedule.stop - EDGE_NS:.4f}n")
            values = run_waveforms(bench, waveforms, f"corrupted window, pulse at {position}")
            if "q" not in values or not stored(values["q"], value, vdd):
                raise MarginError(f"a window of {window:g} ns does not reject a {width:g} ns pulse at {position}")

            # ngspice fails a run whose crossing measure finds nothing, so it is asked only once Q is known to be right
            waveforms.measure(f".meas tran last when v(q)={vdd / 2} {edge}=last td={opening - EDGE_NS:.4f}n")
            values = run_waveforms(bench, waveforms, f"corrupted window, pulse at {position}")
            if "last" not in values:
                raise MarginError(f"Q did not {edge} after the opening edge of the window with a pulse at {position}")
            found["t_res"].append(values["last"] * 1e9 - closing)
    return max(found["t_cq"]), max(found["t_res"])


def pulsed(value, window_ns, width, pulses_ns):
    """A window of window_ns that stores value, after a clean window of the opposite, with pulses of the opposite
    value starting pulses_ns after its opening edge, and Q measured as q after the next precharge; returns the
    waveforms and the opening and closing edges."""
    waveforms = Waveforms()
    opening = primed(waveforms, value, 5.0)
    waveforms.set("clk", opening, 1)
    for start in pulses_ns:
        waveforms.set("d", opening + start, 1 - value)
        waveforms.set("d", opening + start + width, value)
    closing = opening + window_ns
    waveforms.set("clk", closing, 0)
    read = closing + PRECHARGE_NS - EDGE_NS
    waveforms.stop = read + EDGE_NS
    waveforms.measure(f".meas tran q find v(q) at={read:.4f}n")
    return waveforms, opening, closing


def long_window(bench, window_ns, width, pulses_ns, value):
    """One window of window_ns with pulses of the opposite value starting at pulses_ns: is D still stored?"""
    waveforms, _, _ = pulsed(value, window_ns, width, pulses_ns)
    # steps of up to 10 ns across the idle microseconds; every edge is a breakpoint
    values = run_waveforms(bench, waveforms, f"window of {window_ns:g} ns", max_step=10.0 if window_ns > 1000 else MAX_STEP_NS)
    if "q" not in values:
        raise MarginError("no measure of Q")
    return stored(values["q"], value, bench.vdd)


DESIGN_S = 2.5
LONG_WINDOW_NS = 1.0e6
LONG_PULSES_NS = (10.0, 50010.0)
WIDE_WINDOW_NS = 12.0


def run_cases(root, name, width, corner_names, extracted=False, out=print, slews=(None, None)):
    """The cases of the datasheet at the corners named: lines of text, and whether each case held."""
    root = Path(root)
    pdk_root = lib.kit_root()
    corners = chosen_corners(root, corner_names)
    netlist = latch_netlist(root, name, extracted, out)
    with folders.staged(root / "build" / "margin" / name / "cases") as folder:
        return case_lines(name, width, corners, netlist, folder, pdk_root, out, slews)


def case_lines(name, width, corners, netlist, folder, pdk_root, out, slews=(None, None)):
    window = DESIGN_S * width

    def one(corner):
        corner_name = corner["name"]
        bench = Bench([*lib.models(corner, pdk_root), f".include {netlist}"], name, corner["vdd"], folder / corner_name, pdk_root,
                      *slews)
        rows = []
        if corner_name == "fast":
            value = search_window(lambda window_ns, pulse: bench.rejects(window_ns, pulse, cases((0.0,))), width)
            rows.append(("a", f"pulse at the opening edge, keepers in place: S = {value:.3f}", value <= DESIGN_S))
        if corner_name == "slow":
            held = all(long_window(bench, LONG_WINDOW_NS, width, LONG_PULSES_NS, value) for value in VALUES)
            rows.append(("b", f"1 ms window, pulses at 10 ns and 50.01 us: Q {'correct' if held else 'wrong'}", held))
        late = latest_arrival(bench, window)
        lost = not all(late_case(bench, value, window, late + 0.25) for value in VALUES)
        rows.append(("c", f"t_late = {late:.3f} ns in a {window:g} ns window; a change 0.25 ns later is "
                          f"{'lost' if lost else 'still stored'}", lost))
        try:
            t_cq, t_res = edge_delays(bench, window, width)
            rows.append(("d", f"t_cq = {t_cq:.3f} ns, t_res = {t_res:.3f} ns, t_res below t_late", t_res < late))
        except MarginError as error:
            rows.append(("d", f"t_cq and t_res not measured: {error}", False))
        try:
            gap = recovery(bench, width)
            rows.append(("recovery", f"two pulses of {width:g} ns do not add up once {gap:.3f} ns apart "
                                     f"(at most {RECOVERY_LIMIT_NS:g} ns)", gap <= RECOVERY_LIMIT_NS))
        except MarginError as error:
            rows.append(("recovery", f"no recovery found: {error}", False))
        found = {value: disturbance(bench, width, value) for value in VALUES}
        rows.append(("steady", "Q through a pulse 10 ns into a 100 ns window, after D is stored: lowest "
                               f"{found[1][0]:.3f} V and {found[1][1]:.2f} ns under VDD/2 while 1, highest "
                               f"{found[0][0]:.3f} V and {found[0][1]:.2f} ns over VDD/2 while 0; stored value "
                               f"{'kept' if found[1][2] and found[0][2] else 'lost'}", found[1][2] and found[0][2]))
        try:
            stored_after, settled = least_low(bench, window), least_low(bench, window, inside=True)
            rows.append(("low", f"least CLK low before a clean {window:g} ns window: {stored_after:.3f} ns for D to be "
                                f"stored, {settled:.3f} ns for Q to hold D at the closing edge (Liberty "
                                f"min_pulse_width low {PRECHARGE_NS:g} ns)", settled <= PRECHARGE_NS))
        except MarginError as error:
            rows.append(("low", f"least CLK low not found: {error}", False))
        wide = bench.rejects(WIDE_WINDOW_NS, width)
        rows.append(("e", f"{WIDE_WINDOW_NS:g} ns window rejects every pulse position: {'yes' if wide else 'no'}", wide))
        return corner_name, rows

    lines = []
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        for corner_name, rows in pool.map(one, corners):
            for case, text, held in rows:
                line = f"{name} {corner_name} case {case}: {text}{'' if held else ' (MISS)'}"
                lines.append((line, held))
                out(line)
    (folder / "cases.txt").write_text("\n".join(line for line, _ in lines) + "\n")
    return lines


RECOVERED = 0.05
# the keeper must let two pulses stop adding up within ten design windows at the slow corner
RECOVERY_LIMIT_NS = 50.0
RECOVERY_LONGEST_NS = 60.0


def pulse_pair(bench, window_ns, width, gap, value, first=10.0):
    """Two pulses of the opposite value, gap ns apart, in one window: the lowest level of the corrupted line
    during each pulse, and the extreme of Q from the first pulse on."""
    waveforms = Waveforms()
    opening = primed(waveforms, value, 5.0)
    waveforms.set("clk", opening, 1)
    starts = (first, first + width + gap)
    for start in starts:
        waveforms.set("d", opening + start, 1 - value)
        waveforms.set("d", opening + start + width, value)
    closing = opening + window_ns
    waveforms.set("clk", closing, 0)
    waveforms.stop = closing + PRECHARGE_NS
    line = "xdut.rb" if value else "xdut.sb"
    for number, start in enumerate(starts):
        waveforms.measure(f".meas tran low{number} min v({line}) from={opening + start:.4f}n to={opening + start + width + 0.5:.4f}n")
    waveforms.measure(f".meas tran q {'min' if value else 'max'} v(q) from={opening + first:.4f}n to={waveforms.stop:.4f}n")
    values = run_waveforms(bench, waveforms, f"two pulses {gap:.3f} ns apart")
    if not {"low0", "low1", "q"} <= set(values):
        raise MarginError("no measure of the corrupted line or of Q")
    return values["low0"], values["low1"], values["q"]


def recovery(bench, width, window_ns=100.0, longest=RECOVERY_LONGEST_NS, steps=SEARCH_STEPS):
    """The shortest gap at which a second pulse takes the corrupted line no lower than the first did
    (within 5% of VDD), for both values: the keeper's recovery time."""
    def apart(gap):
        for value in VALUES:
            first, second, _ = pulse_pair(bench, window_ns, width, gap, value)
            if second < first - RECOVERED * bench.vdd:
                return False
        return True
    if not apart(longest):
        raise MarginError(f"two pulses {longest:g} ns apart still add up")
    if apart(0.0):
        return 0.0
    return boundary(apart, longest, 0.0, steps)


def excursion(rows, vdd, value, start, stop):
    """How far Q went from the rail of value between start and stop (ns), and for how long it stood past VDD/2:
    (extreme in V, time in ns). rows are (time in ns, Q in V) in rising time."""
    inside = [(time, level) for time, level in rows if start <= time <= stop]
    if len(inside) < 2:
        raise MarginError(f"no waveform of Q between {start:g} and {stop:g} ns")
    if any(later[0] < earlier[0] for earlier, later in zip(inside, inside[1:])):
        raise MarginError("the waveform of Q does not run forward in time")
    half = vdd / 2

    def past(level):
        return level < half if value else level > half

    duration = 0.0
    for (t1, q1), (t2, q2) in zip(inside, inside[1:]):
        if past(q1) and past(q2):
            duration += t2 - t1
        elif past(q1) != past(q2):
            crossing = t1 + (half - q1) / (q2 - q1) * (t2 - t1)
            duration += (crossing - t1) if past(q1) else (t2 - crossing)
    levels = [level for _, level in inside]
    return (min(levels) if value else max(levels)), duration


def disturbance(bench, width, value, window_ns=100.0, at=10.0):
    """A window that stores value with one pulse of the opposite value at ns after the opening edge, well after
    the decision: the extreme of Q and its time past VDD/2 until the closing edge, and whether value is stored."""
    waveforms, opening, closing = pulsed(value, window_ns, width, (at,))
    bench.runs += 1
    folder = bench.folder / f"case{bench.runs:03d}"
    text = waveforms.deck(bench.include, bench.cell, bench.vdd, f"pulse {at:g} ns into a stored {value}").replace(
        "\n.end\n", "\n.control\nrun\nwrdata q.txt v(q)\n.endc\n.end\n")
    values = simulate(folder, text, bench.pdk_root)
    if "q" not in values:
        raise MarginError("no measure of Q")
    try:
        rows = [tuple(map(float, line.split()[:2])) for line in (folder / "q.txt").read_text().splitlines() if line.strip()]
    except (OSError, ValueError) as error:
        raise MarginError(f"{folder}/q.txt: unreadable waveform ({error})") from None
    extreme, duration = excursion([(time * 1e9, level) for time, level in rows], bench.vdd, value, opening + at, closing)
    return extreme, duration, stored(values["q"], value, bench.vdd)


def low_case(bench, value, window, low, inside=False):
    """A clean window that stores the opposite of value, CLK low for low ns, then a clean window with D = value:
    is value stored, or with inside, does Q already hold it at the closing edge?"""
    waveforms = Waveforms()
    waveforms.set("d", PRECHARGE_NS / 2, 1 - value)
    waveforms.set("clk", PRECHARGE_NS, 1)
    closing = PRECHARGE_NS + window
    waveforms.set("clk", closing, 0)
    waveforms.set("d", closing + low / 2, value)
    opening = closing + low
    waveforms.set("clk", opening, 1)
    waveforms.set("clk", opening + window, 0)
    read = opening + window - EDGE_NS if inside else opening + window + PRECHARGE_NS - EDGE_NS
    waveforms.stop = opening + window + PRECHARGE_NS
    waveforms.measure(f".meas tran q find v(q) at={read:.4f}n")
    values = run_waveforms(bench, waveforms, f"CLK low {low:.3f} ns")
    if "q" not in values:
        raise MarginError("no measure of Q")
    return stored(values["q"], value, bench.vdd)


def least_low(bench, window, steps=SEARCH_STEPS, case=low_case, inside=False):
    """The shortest CLK low phase after which a clean window still stores both values (with inside, holds them
    on Q at its closing edge)."""
    def taken(low):
        return all(case(bench, value, window, low, inside) for value in VALUES)
    shortest = 2 * EDGE_NS
    if not taken(PRECHARGE_NS):
        raise MarginError(f"a CLK low phase of {PRECHARGE_NS:g} ns does not let the next window store D")
    if taken(shortest):
        return shortest
    return boundary(taken, PRECHARGE_NS, shortest, steps)
