import math
import re

from . import search, spice

# the clock must keep its window: slews past a few ns would eat the 5.0 ns high phase
CLOCK_SLEWS = [0.02, 0.1, 0.4, 1.0, 2.0]
DATA_SLEWS = [0.1, 0.5, 2.0]
REFERENCE_SLEW = 0.1
WINDOW_NS = 5.0
PRECHARGE_NS = 5.0
PRIME_NS = 2.0
FAST_EDGE_NS = 0.1
VALID = 0.1
SEARCH_STEPS = 10
# a seeded search spans 0.6 ns in six steps, so it also ends within 10 ps
SEED_SPAN = 0.3
SEEDED_STEPS = 6
# a step of a sixth of Q's 20-80% time keeps its slew within 1%
EDGE_STEPS = 6
EARLIEST_NS = -2.0
DWELL_NS = 20.0
# D is counted into the input's charge for this long after its edge starts
CHARGE_NS = 2.0


class Waveform:
    """A piecewise-linear source whose edges are placed by their midpoint, each with its own 20-80% slew."""

    def __init__(self, value=0):
        self.points = [(0.0, value)]

    @property
    def value(self):
        return self.points[-1][1]

    def edge(self, time, value, slew):
        if value == self.value:
            return
        ramp = slew / (spice.HIGH - spice.LOW)
        if time - ramp / 2 <= self.points[-1][0]:
            raise spice.CharacterisationError(f"an edge at {time:g} ns overlaps the one before")
        self.points += [(time - ramp / 2, self.value), (time + ramp / 2, value)]

    def pwl(self, vdd):
        return " ".join(f"{time:.4f}n {vdd if value else 0}" for time, value in self.points)


def header(job, title):
    return [f"* {job['cell']} {title} at {job['corner']['name']}", *job["models"], f".include {job['netlist']}",
            spice.instance(job["cell"], job["pins"]), *spice.supplies()]


# clock to output

# the lightest load's run also holds each value for a window, whose energy belongs to the clock pin and does not
# depend on the load that Q does not move
HELD_VALUES = (1, 1, 0, 0)
CHANGED_VALUES = (1, 0)


def clock_deck(job):
    """A primed window that stores 0, then windows that raise Q and lower it (at the lightest load, each followed
    by a window that keeps it), each after the design precharge, with D moving only while CLK is low."""
    corner, window = job["corner"], job["window"]
    vdd, slew, high = corner["vdd"], job["slew"], job["high"]
    clock, data = Waveform(), Waveform()
    ramp = slew / (spice.HIGH - spice.LOW)
    opening = PRIME_NS + ramp
    clock.edge(opening, 1, slew)
    clock.edge(opening + WINDOW_NS, 0, slew)
    windows = []
    start = opening + WINDOW_NS + PRECHARGE_NS
    for value in (HELD_VALUES if job["j"] == 0 else CHANGED_VALUES):
        data.edge(start - PRECHARGE_NS / 2, value, FAST_EDGE_NS)
        clock.edge(start, 1, slew)
        clock.edge(start + high, 0, slew)
        windows.append((start, value))
        start += high + PRECHARGE_NS
    stop = start + FAST_EDGE_NS
    half, low, top = vdd / 2, spice.LOW * vdd, spice.HIGH * vdd
    lines = header(job, f"{window['clock']} to {window['output']} slew {slew} ns load {job['load']} pF")
    lines += [f"vclk {window['clock']} 0 pwl({clock.pwl(vdd)})", f"vd {window['data']} 0 pwl({data.pwl(vdd)})",
              f"cload {window['output']} 0 {job['load']}p",
              f".tran 1p {stop:.4f}n 0 {job['step']}n"]
    q, clk, d = (f"v({window[key]})" for key in ("output", "clock", "data"))
    for number, (opening, value) in enumerate(windows):
        closing = opening + high
        cycle_start, cycle_end = opening - ramp / 2, opening + high + PRECHARGE_NS - ramp / 2
        lines += [f".meas tran energy{number} integ i(vvdd) from={cycle_start:.4f}n to={cycle_end:.4f}n",
                  f".meas tran high{number} integ i(vvdd) from={cycle_start:.4f}n to={closing - ramp / 2:.4f}n",
                  f".meas tran held{number} find {q} at={closing:.4f}n",
                  f".meas tran kept{number} find {q} at={cycle_end:.4f}n",
                  f".meas tran clkrise{number} integ i(vclk) from={cycle_start:.4f}n to={opening + WINDOW_NS / 2:.4f}n",
                  f".meas tran clkfall{number} integ i(vclk) from={closing - ramp / 2:.4f}n "
                  f"to={closing + PRECHARGE_NS / 2:.4f}n"]
        if number == 0 or value != windows[number - 1][1]:
            edge = "rise" if value else "fall"
            first, second = (low, top) if value else (top, low)
            before = opening - ramp
            lines += [f".meas tran delay{number} trig {clk} val={half} rise=1 td={before:.4f}n "
                      f"targ {q} val={half} {edge}=1 td={before:.4f}n",
                      f".meas tran slew{number} trig {q} val={first} {edge}=1 td={before:.4f}n "
                      f"targ {q} val={second} {edge}=1 td={before:.4f}n",
                      f".meas tran dcharge{number} integ i(vd) from={opening - PRECHARGE_NS / 2 - FAST_EDGE_NS:.4f}n "
                      f"to={opening - PRECHARGE_NS / 2 + CHARGE_NS:.4f}n"]
    lines.append(".end")
    return "\n".join(lines) + "\n", windows


def first_step(load):
    return round(min(0.05, max(0.01, (0.005 + 2.5 * load) / EDGE_STEPS)), 4)


def run_clock(job):
    """Delay, slew and energy of Q rising and falling from the opening edge; the clock's own energy per window
    that keeps Q; the charge that CLK and D draw."""
    vdd = job["corner"]["vdd"]
    job = {**job, "step": first_step(job["load"])}
    tries, refined = 0, False
    while True:
        deck, windows = clock_deck(job)
        values = spice.ngspice(job["folder"], deck, job["pdk_root"])
        changes = [number for number, (_, value) in enumerate(windows) if number == 0 or value != windows[number - 1][1]]
        needed = [f"{kind}{number}" for number in range(len(windows))
                  for kind in ("energy", "high", "held", "kept", "clkrise", "clkfall")]
        needed += [f"{kind}{number}" for number in changes for kind in ("delay", "slew", "dcharge")]
        if missing := [name for name in needed if name not in values]:
            raise spice.CharacterisationError(f"{job['folder']}/run.log: no {', '.join(missing)}")
        wrong = [number for number, (_, value) in enumerate(windows)
                 if abs(values[f"held{number}"] - value * vdd) > spice.SETTLED * vdd
                 or abs(values[f"kept{number}"] - value * vdd) > spice.SETTLED * vdd]
        fastest = min(values[f"slew{number}"] for number in changes) * 1e9
        tries += 1
        if wrong:
            if tries == spice.SETTLE_TRIES:
                raise spice.CharacterisationError(f"{job['folder']}: Q did not settle within {spice.SETTLED:.0%} of D's rail "
                                                f"in a {job['high']:g} ns window (windows {wrong})")
            job = {**job, "high": job["high"] * 2}
        elif job["step"] > max(0.001, fastest / EDGE_STEPS):
            if refined:
                raise spice.CharacterisationError(f"{job['folder']}: a step of {job['step'] * 1e3:g} ps cuts Q's "
                                                f"{fastest * 1e3:.3g} ps edge into fewer than {EDGE_STEPS}")
            job = {**job, "step": max(0.001, round(fastest / (2 * EDGE_STEPS), 4))}
            refined = True
        else:
            break

    load_energy = job["load"] * 1e-12 * vdd * vdd
    energy = [-values[f"energy{number}"] * vdd for number in range(len(windows))]
    result = {}
    for number in changes:
        kind = "rise" if windows[number][1] else "fall"
        delay, slew = values[f"delay{number}"] * 1e9, values[f"slew{number}"] * 1e9
        if not delay > 0 or not slew > 0:
            raise spice.CharacterisationError(f"{job['folder']}: Q {kind} gave delay {delay} ns and slew {slew} ns")
        # the cycle's energy beyond the load's CV2; assembly takes off the clock's own energy of a window that keeps Q
        cycle = energy[number] - (load_energy if kind == "rise" else 0.0)
        result[kind] = {"delay": delay, "slew": slew, "cycle": cycle * 1e12}
    kept = [number for number in range(len(windows)) if number not in changes]
    if kept:
        highs = [-values[f"high{number}"] * vdd for number in kept]
        result["held"] = {("rise" if windows[number][1] else "fall"): energy[number] * 1e12 for number in kept}
        result["clock_rise"] = sum(highs) / len(highs) * 1e12
        result["clock_fall"] = sum(energy[number] - high for number, high in zip(kept, highs)) / len(highs) * 1e12
    result["clock_charge"] = {edge: max(abs(values[f"clk{edge}{number}"]) for number in range(len(windows))) / vdd * 1e12
                              for edge in ("rise", "fall")}
    result["data_charge"] = {(("rise" if windows[number][1] else "fall")): abs(values[f"dcharge{number}"]) / vdd * 1e12
                             for number in changes}
    return result


# leakage

STATES = [({"CLK": 0, "D": 0}, 0), ({"CLK": 0, "D": 1}, 0), ({"CLK": 1, "D": 1}, 1), ({"CLK": 0, "D": 1}, 1),
          ({"CLK": 0, "D": 0}, 1), ({"CLK": 1, "D": 0}, 0)]


def state_deck(job):
    """Every stored state in turn, each held for DWELL_NS, with Q and the storage nodes read at its end."""
    corner, window = job["corner"], job["window"]
    vdd = corner["vdd"]
    clock, data = Waveform(), Waveform()
    clock.edge(PRIME_NS, 1, FAST_EDGE_NS)
    clock.edge(PRIME_NS + WINDOW_NS, 0, FAST_EDGE_NS)
    time = PRIME_NS + WINDOW_NS + PRECHARGE_NS
    measures = []
    for number, (inputs, _stored) in enumerate(STATES):
        data.edge(time, inputs["D"], FAST_EDGE_NS)
        clock.edge(time + 1.0, inputs["CLK"], FAST_EDGE_NS)
        time += DWELL_NS
        for node in ["q", *job["storage"]]:
            probe = f"v({window['output']})" if node == "q" else f"v(xdut.{node.lower()})"
            measures.append(f".meas tran {node.lower()}{number} find {probe} at={time:.4f}n")
    lines = header(job, "stored states")
    lines += [f"vclk {window['clock']} 0 pwl({clock.pwl(vdd)})", f"vd {window['data']} 0 pwl({data.pwl(vdd)})",
              f".tran 1p {time + FAST_EDGE_NS:.4f}n 0 0.1n", *measures, ".end"]
    return "\n".join(lines) + "\n"


def operating_deck(job, inputs, levels):
    """The supply current at DC with the inputs of one state, started from the levels that the transient left."""
    window, vdd = job["window"], job["corner"]["vdd"]
    lines = header(job, f"leakage of {state_when(inputs, None, window)}")
    lines += [f"vclk {window['clock']} 0 {vdd if inputs['CLK'] else 0}", f"vd {window['data']} 0 {vdd if inputs['D'] else 0}"]
    lines += [f".nodeset v({window['output'] if node == 'q' else 'xdut.' + node})={level:.6f}" for node, level in levels.items()]
    lines += [".op", ".control", "run", f"print i(vvdd) v({window['output']})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_when(inputs, stored, window):
    names = {"CLK": window["clock"], "D": window["data"]}
    terms = [f"{'' if inputs[key] else '!'}{names[key]}" for key in ("CLK", "D")]
    return "&".join(terms + ([] if stored is None else [f"{'' if stored else '!'}{window['output']}"]))


def run_states(job):
    """Leakage of every stored state: a transient sets the state, and an operating point from its levels gives
    the current, because floating stack nodes take microseconds to settle in a transient."""
    vdd, window = job["corner"]["vdd"], job["window"]
    nodes = ["q", *(node.lower() for node in job["storage"])]
    values = spice.ngspice(job["folder"] / "states", state_deck(job), job["pdk_root"])
    found = []
    for number, (inputs, stored) in enumerate(STATES):
        name = state_when(inputs, stored, window)
        if missing := [node for node in nodes if f"{node}{number}" not in values]:
            raise spice.CharacterisationError(f"{job['folder']}/states/run.log: no level of {', '.join(missing)} in state {name}")
        levels = {node: values[f"{node}{number}"] for node in nodes}
        folder = job["folder"] / f"state{number}"
        spice.ngspice(folder, operating_deck(job, inputs, levels), job["pdk_root"])
        text = (folder / "run.log").read_text()
        current = re.search(r"^\s*i\(vvdd\)\s*=\s*([-+0-9.eE]+)", text, re.M)
        level = re.search(rf"^\s*v\({window['output'].lower()}\)\s*=\s*([-+0-9.eE]+)", text, re.M | re.I)
        if not current or not level:
            raise spice.CharacterisationError(f"{folder}/run.log: no supply current or no level of {window['output']}")
        if abs(float(level.group(1)) - stored * vdd) > VALID * vdd:
            raise spice.CharacterisationError(f"{folder}: {window['output']} is {float(level.group(1)):.3f} V at DC in "
                                            f"state {name}")
        found.append((name, abs(float(current.group(1))) * vdd * 1e12))
    return {"leakage": found}


# setup and hold against the closing edge

# the setup is searched in the design window and in a window long enough for both lines to settle, in which a new
# value needs longest; the other slews, the hold and D to Q follow in the window that needed the longest setup
WINDOWS_NS = (WINDOW_NS, 40.0)
RESOLUTION_NS = 0.01
HOLD_LATEST_NS = 2.0
# the setup lies this much before the latest change that is still stored, so that the value has won before the
# closing edge and D need be held only through the buffers; a value 50 ps before that change resolves only as the
# lines ramp back, and needed D held 1.9 ns past the closing edge at slow
SETUP_GUARD_NS = 1.0


def instances(job, loads):
    """The cell once for each load, its output on a net of its own, with the output's name of each."""
    window = job["window"]
    outputs = [window["output"]] if len(loads) == 1 else [f"{window['output']}{number}" for number in range(len(loads))]
    lines = []
    for number, (output, load) in enumerate(zip(outputs, loads)):
        pins = [output if pin == window["output"] else pin for pin in job["pins"]]
        lines += [f"xdut{number} {' '.join(pins)} {job['cell']}", f"cload{number} {output} 0 {load}p"]
    return lines, outputs


# the longest time step of the change runs, and of a window run's second try
CHANGE_STEP_NS = 0.02
RETRY_STEP_NS = 0.015


def change_deck(job, slew, window, changes, loads=None, open_read=False):
    """A clean window that stores the opposite of the job's value and the design precharge, then a window of window
    ns that opens with D at the opposite value and takes D's changes (ns after the opening edge, new value) at
    slew; the outputs are read at the end of the next precharge, or with open_read CLK stays high and they are read
    at the end of the window, where the run ends. With loads, one instance for each load."""
    corner, names, value = job["corner"], job["window"], job["value"]
    vdd = corner["vdd"]
    clock = Waveform()
    clock.edge(PRIME_NS, 1, REFERENCE_SLEW)
    clock.edge(PRIME_NS + WINDOW_NS, 0, REFERENCE_SLEW)
    opening = PRIME_NS + WINDOW_NS + PRECHARGE_NS
    # D may turn back before its edge has ended, down to a pulse of no width
    data = [(0.0, 1 - value)]
    for time, level in changes:
        spice.add_edge(data, opening + time, level, slew / (spice.HIGH - spice.LOW))
    clock.edge(opening, 1, REFERENCE_SLEW)
    if open_read:
        read = opening + window - FAST_EDGE_NS
    else:
        clock.edge(opening + window, 0, REFERENCE_SLEW)
        # a heavy load takes Q's last edge past the precharge, as in the clock runs
        read = opening + window + PRECHARGE_NS + 40.0 * max(loads or [0.0]) * 3.3 / vdd - FAST_EDGE_NS
    shown = ", ".join(f"{level} at {time:.4f} ns" for time, level in changes)
    cells, outputs = instances(job, loads or [job["load"]])
    lines = [f"* {job['cell']} D {shown} into a {window:g} ns window, slew {slew} ns at {corner['name']}",
             *job["models"], f".include {job['netlist']}", *cells, *spice.supplies(),
             f"vclk {names['clock']} 0 pwl({clock.pwl(vdd)})",
             f"vd {names['data']} 0 pwl({' '.join(f'{time:.4f}n {level * vdd:.6g}' for time, level in data)})",
             f".tran 1p {read + FAST_EDGE_NS:.4f}n 0 {job.get('step', CHANGE_STEP_NS)}n"]
    lines += [f".meas tran q{number} find v({output}) at={read:.4f}n" for number, output in enumerate(outputs)]
    if loads:
        half, low, top = vdd / 2, spice.LOW * vdd, spice.HIGH * vdd
        edge = "rise" if value else "fall"
        ramp = slew / (spice.HIGH - spice.LOW)
        lines.append(f".meas tran dedge when v({names['data']})={half} {edge}=1 td={opening + changes[-1][0] - ramp:.4f}n")
        for number, output in enumerate(outputs):
            lines += [f".meas tran qedge{number} when v({output})={half} {edge}=last",
                      f".meas tran qlow{number} when v({output})={low} {edge}=last",
                      f".meas tran qhigh{number} when v({output})={top} {edge}=last"]
    return "\n".join([*lines, ".end"]) + "\n"


def stored_after(job, slew, window, changes, run, loads=None, open_read=False):
    """The measures of one run, and whether every instance stored the job's value (with open_read, holds it at the
    end of the open window)."""
    folder = job["folder"] / f"run{run:03d}"
    values = spice.ngspice(folder, change_deck(job, slew, window, changes, loads, open_read), job["pdk_root"])
    count = len(loads or [job["load"]])
    if missing := [f"q{number}" for number in range(count) if f"q{number}" not in values]:
        raise spice.CharacterisationError(f"{folder}/run.log: no measure of {', '.join(missing)}")
    vdd, value = job["corner"]["vdd"], job["value"]
    held = all(values[f"q{number}"] >= (1 - VALID) * vdd if value else values[f"q{number}"] <= VALID * vdd
               for number in range(count))
    return values, held


def boundary(holds, good, bad, seed=None, what="the boundary"):
    """The last point at which holds is true, by bisection between good, where it is, and bad, where it is not,
    within RESOLUTION_NS. A seed brackets the search SEED_SPAN either side of it, and where it misses the search
    spans good to bad, whose ends are checked."""
    direction = 1 if bad > good else -1
    seeded = False
    if seed is not None:
        near, far = seed - direction * SEED_SPAN, seed + direction * SEED_SPAN
        seeded = holds(near) and not holds(far)
        if seeded:
            good, bad = near, far
    if not seeded:
        if not holds(good):
            raise spice.CharacterisationError(f"{what}: fails at {good:g} ns, where it must hold")
        if holds(bad):
            raise spice.CharacterisationError(f"{what}: still holds at {bad:g} ns")
    return search.boundary(holds, good, bad, max(1, math.ceil(math.log2(abs(bad - good) / RESOLUTION_NS))))


def run_constraint(job):
    """For one value: the latest change to it after the opening edge that is still stored, in each window of
    WINDOWS_NS at the reference slew and at every slew in the window where it came earliest before the closing
    edge. The setup is taken SETUP_GUARD_NS before that change, and in that window the hold is the earliest return
    of D after the closing edge (negative: before it) that still keeps a value arriving at the setup, and D to Q
    the delay and slew from that arrival to the last edge of Q at each load."""
    runs = iter(range(10000))
    value, slews = job["value"], job["slews"]

    def stored(slew, window, changes):
        return stored_after(job, slew, window, changes, next(runs))[1]

    def latest(slew, window, seed=None):
        what = f"{job['folder']}: a change of D to {value} at a {slew:g} ns slew in a {window:g} ns window"
        return boundary(lambda time: stored(slew, window, [(time, value)]), EARLIEST_NS, window, seed, what)

    found = {window: latest(REFERENCE_SLEW, window) for window in WINDOWS_NS}
    longest = max(WINDOWS_NS, key=lambda window: window - found[window])
    limits = []
    for slew in slews:
        seed = limits[-1] if limits else None
        limits.append(found[longest] if slew == REFERENCE_SLEW else latest(slew, longest, seed))
    arrivals = [limit - SETUP_GUARD_NS for limit in limits]
    holds = []
    for slew, arrival in zip(slews, arrivals):
        what = f"{job['folder']}: D back from {value} at a {slew:g} ns slew after the setup limit in a {longest:g} ns window"
        holds.append(boundary(lambda hold: stored(slew, longest, [(arrival, value), (longest + hold, 1 - value)]),
                              HOLD_LATEST_NS, arrival - longest, holds[-1] if holds else None, what))
    delays = []
    for slew, arrival in zip(slews, arrivals):
        run = next(runs)
        values, held = stored_after(job, slew, longest, [(arrival, value)], run, job["loads"])
        folder = job["folder"] / f"run{run:03d}"
        if not held:
            raise spice.CharacterisationError(f"{folder}: D that arrives at the setup limit is not stored at every load")
        delays.append(through_row(values, len(job["loads"]), folder))
    return {"windows": {window: window - found[window] for window in WINDOWS_NS}, "window": longest,
            "late": found[WINDOW_NS], "setup": [longest - arrival for arrival in arrivals], "hold": holds,
            "delay": [[delay for delay, _ in row] for row in delays], "slew": [[edge for _, edge in row] for row in delays]}


def through_row(values, count, folder):
    """(delay, slew) of each instance's Q from one run's measures: D's 50% point to Q's last 50% crossing, and Q's
    last 20-80% time."""
    names = ["dedge"] + [f"{kind}{number}" for number in range(count) for kind in ("qedge", "qlow", "qhigh")]
    if missing := [name for name in names if name not in values]:
        raise spice.CharacterisationError(f"{folder}/run.log: no {', '.join(missing)}")
    row = [((values[f"qedge{number}"] - values["dedge"]) * 1e9, abs(values[f"qhigh{number}"] - values[f"qlow{number}"]) * 1e9)
           for number in range(count)]
    if not all(delay > 0 and edge > 0 for delay, edge in row):
        raise spice.CharacterisationError(f"{folder}: D to Q gave delays and slews {row}")
    return row


# D to Q through the open window

# D that arrives once the old value's line has fallen all the way waits for the long keeper to raise that line again,
# so Q follows it much later than it follows D at the setup. D to Q is the longest delay over these arrivals after
# the opening edge, with CLK high until Q has moved, and over the arrival at the setup.
THROUGH_WINDOW_NS = 80.0
THROUGH_ARRIVALS_NS = (1.0, 2.0, 5.0, 10.0, 20.0, 30.0)
# the last two arrivals find the old line settled, so their delays agree within this share
SETTLED_SHARE = 0.01


def run_through(job):
    """D to Q of one value, data slew and arrival with CLK high for THROUGH_WINDOW_NS, at every load: the delay and
    slew, with Q holding the new value at the end, so that no closing edge has hastened it."""
    value, arrival = job["value"], job["arrival"]
    try:
        values, held = stored_after(job, job["slew"], THROUGH_WINDOW_NS, [(arrival, value)], 0, job["loads"], open_read=True)
        folder = job["folder"] / "run000"
    except spice.CharacterisationError:
        # ngspice can stop on a too small time step at a breakpoint; once more with another step
        if not spice.stopped_on_time_step(job["folder"] / "run000"):
            raise
        values, held = stored_after({**job, "step": RETRY_STEP_NS}, job["slew"], THROUGH_WINDOW_NS, [(arrival, value)], 1,
                                    job["loads"], open_read=True)
        folder = job["folder"] / "run001"
    if not held:
        raise spice.CharacterisationError(f"{folder}: Q does not hold {value} after CLK has been high for "
                                          f"{THROUGH_WINDOW_NS:g} ns and D arrived {arrival:g} ns into it")
    row = through_row(values, len(job["loads"]), folder)
    return {"delay": [delay for delay, _ in row], "slew": [edge for _, edge in row]}


def longest_through(name, value, constraint, throughs, loads):
    """D to Q of one value: per data slew and load, the longest delay and the longest slew over the arrivals of the
    window runs and the arrival at the setup, with the arrival that gave each ('setup' for the setup). throughs maps
    (slew number, arrival) to a run's result."""
    found = {"delay": [], "slew": [], "delay_arrival": [], "slew_arrival": []}
    for i in range(len(DATA_SLEWS)):
        runs = {"setup": {"delay": constraint["delay"][i], "slew": constraint["slew"][i]}}
        runs.update({arrival: throughs[(i, arrival)] for arrival in THROUGH_ARRIVALS_NS})
        last, before = throughs[(i, THROUGH_ARRIVALS_NS[-1])]["delay"], throughs[(i, THROUGH_ARRIVALS_NS[-2])]["delay"]
        for j, (late, early) in enumerate(zip(last, before)):
            if abs(late - early) > SETTLED_SHARE * early:
                raise spice.CharacterisationError(
                    f"{name}: D to {value} at {DATA_SLEWS[i]:g} ns slew and {loads[j] * 1e3:g} fF takes {early:.3f} ns "
                    f"after an arrival at {THROUGH_ARRIVALS_NS[-2]:g} ns and {late:.3f} ns at {THROUGH_ARRIVALS_NS[-1]:g} "
                    f"ns, more than {SETTLED_SHARE:.0%} apart, so a later arrival may take longer")
        for kind in ("delay", "slew"):
            picks = [max(runs, key=lambda arrival: runs[arrival][kind][j]) for j in range(len(loads))]
            found[kind].append([runs[arrival][kind][j] for j, arrival in enumerate(picks)])
            found[f"{kind}_arrival"].append(picks)
    return found


RUNNERS = {"clock": run_clock, "states": run_states, "constraint": run_constraint, "through": run_through}


# planning

def plan(corner, name, cell, pins, netlist, header_lines, run_root, pdk_root, loads):
    """The jobs of one latch at one corner, its clock runs over loads."""
    common = {"corner": corner, "cell": name, "pins": pins, "netlist": netlist, "models": header_lines,
              "pdk_root": pdk_root, "window": cell.window, "storage": cell.storage}
    folder = run_root / corner["name"] / name
    jobs = [{**common, "kind": "states", "folder": folder / "states"}]
    for i, slew in enumerate(CLOCK_SLEWS):
        for j, load_pf in enumerate(loads):
            jobs.append({**common, "kind": "clock", "slew": slew, "load": load_pf, "i": i, "j": j,
                         "high": WINDOW_NS + 40.0 * load_pf * 3.3 / corner["vdd"], "folder": folder / f"clock_s{i}_l{j}"})
    for value in (1, 0):
        jobs.append({**common, "kind": "constraint", "slews": DATA_SLEWS, "value": value, "load": loads[1],
                     "loads": loads, "folder": folder / f"constraint_{value}"})
        for i, slew in enumerate(DATA_SLEWS):
            for k, arrival in enumerate(THROUGH_ARRIVALS_NS):
                jobs.append({**common, "kind": "through", "value": value, "slew": slew, "i": i, "arrival": arrival,
                             "load": loads[1], "loads": loads, "folder": folder / f"through_{value}_s{i}_a{k}"})
    return jobs


# assembly

def assemble(name, area, cell, jobs, results, loads):
    """The Liberty entry of a latch: Q follows D while CLK is high and keeps it from the closing edge, with setup
    and hold against that edge, from the results of its jobs at one corner."""
    window = cell.window
    mine = list(zip(jobs, results))
    states = [result for job, result in mine if job["kind"] == "states"]
    clocks = {(job["i"], job["j"]): result for job, result in mine if job["kind"] == "clock"}
    constraints = {job["value"]: result for job, result in mine if job["kind"] == "constraint"}
    if len(states) != 1 or len(clocks) != len(CLOCK_SLEWS) * len(loads) or sorted(constraints) != [0, 1]:
        raise spice.CharacterisationError(f"{name}: {len(states)} state runs, {len(clocks)} clock runs and constraint "
                                          f"searches of the values {sorted(constraints)}, not 1, "
                                          f"{len(CLOCK_SLEWS) * len(loads)} and [0, 1]")
    longest = throughs(name, mine, constraints, loads)
    grid = [[clocks[(i, j)] for j in range(len(loads))] for i in range(len(CLOCK_SLEWS))]
    if any("held" not in row[0] for row in grid):
        raise spice.CharacterisationError(f"{name}: a clock run at the lightest load holds no window that keeps Q")
    arc = {"related": window["clock"], "type": "rising_edge", "sense": "non_unate"}
    power = {"related": window["clock"]}
    for edge in ("rise", "fall"):
        arc[f"cell_{edge}"] = [[point[edge]["delay"] for point in row] for row in grid]
        arc[f"{edge}_transition"] = [[point[edge]["slew"] for point in row] for row in grid]
        # the clock pin carries the energy of a window that keeps Q, and Q's arc what a change costs beyond it
        power[f"{edge}_power"] = [[point[edge]["cycle"] - row[0]["held"][edge] for point in row] for row in grid]
    # a rising D stores 1
    through = {"related": window["data"], "sense": "positive_unate", "data": True,
               "cell_rise": longest[1]["delay"], "cell_fall": longest[0]["delay"],
               "rise_transition": longest[1]["slew"], "fall_transition": longest[0]["slew"]}
    reference = clocks[(CLOCK_SLEWS.index(REFERENCE_SLEW), 1)]
    clock_power = {"rise_power": [grid[i][0]["clock_rise"] for i in range(len(CLOCK_SLEWS))],
                   "fall_power": [grid[i][0]["clock_fall"] for i in range(len(CLOCK_SLEWS))]}

    def pin(pin_name, charge):
        rise, fall = charge["rise"], charge["fall"]
        return {"name": pin_name, "direction": "input", "rise_capacitance": rise, "fall_capacitance": fall,
                "capacitance": (rise + fall) / 2}

    data = pin(window["data"], reference["data_charge"])
    data["max_transition"] = DATA_SLEWS[-1]
    data["constraints"] = [
        {"related": window["clock"], "type": "setup_falling",
         "rise_constraint": constraints[1]["setup"], "fall_constraint": constraints[0]["setup"]},
        {"related": window["clock"], "type": "hold_falling",
         "rise_constraint": constraints[1]["hold"], "fall_constraint": constraints[0]["hold"]}]
    clock = pin(window["clock"], reference["clock_charge"])
    clock.update({"clock": True, "max_transition": CLOCK_SLEWS[-1], "min_pulse_width": {"high": WINDOW_NS, "low": PRECHARGE_NS},
                  "passive_power": clock_power})
    output = {"name": window["output"], "direction": "output", "function": "IQ", "timing": [arc, through], "power": [power]}
    return {"name": name, "area": area, "leakage": states[0]["leakage"], "dont_use": True,
            "latch": {"state": "IQ", "inverse": "IQN", "data_in": window["data"], "enable": window["clock"]},
            "pins": [data, clock, output]}


def throughs(name, mine, constraints, loads):
    """The longest D to Q of each value from a latch's window runs and constraint searches at one corner."""
    runs = {value: {(job["i"], job["arrival"]): result for job, result in mine
                    if job["kind"] == "through" and job["value"] == value} for value in (1, 0)}
    wanted = {(i, arrival) for i in range(len(DATA_SLEWS)) for arrival in THROUGH_ARRIVALS_NS}
    if any(set(found) != wanted for found in runs.values()):
        raise spice.CharacterisationError(f"{name}: D to Q runs of {len(runs[1])} and {len(runs[0])} slews and "
                                          f"arrivals for the values 1 and 0, not {len(wanted)} each")
    return {value: longest_through(name, value, constraints[value], runs[value], loads) for value in (1, 0)}


def figures(jobs, results, loads):
    """The setup searches of a latch at each corner and value: the setup in each window, the window that set the
    Liberty's constraints, and the latest change still stored in the design window at the reference slew; and the
    arrival that gave the longest D to Q and the longest slew of Q at each data slew and load."""
    found = {}
    for corner in dict.fromkeys(job["corner"]["name"] for job in jobs):
        mine = [(job, result) for job, result in zip(jobs, results) if job["corner"]["name"] == corner]
        constraints = {job["value"]: result for job, result in mine if job["kind"] == "constraint"}
        if sorted(constraints) != [0, 1]:
            raise spice.CharacterisationError(f"{jobs[0]['cell']} at {corner}: constraint searches of the values "
                                              f"{sorted(constraints)}, not [0, 1]")
        longest = throughs(jobs[0]["cell"], mine, constraints, loads)
        for value, result in sorted(constraints.items(), reverse=True):
            found.setdefault(corner, {})[str(value)] = {
                "window": result["window"], "late": result["late"],
                "setups": {f"{window:g}": setup for window, setup in result["windows"].items()},
                "through": {"window": THROUGH_WINDOW_NS, "arrivals": list(THROUGH_ARRIVALS_NS),
                            "delay": longest[value]["delay_arrival"], "slew": longest[value]["slew_arrival"]}}
    if not found:
        raise spice.CharacterisationError("no constraint search")
    return found
