"""Sizing figures of the DFLAT_1 schematic: python3 benches/dflat_sizing.py [NETLIST] [--sweep]"""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crivet import lib, margin, theory  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
WIDTH_NS = 2.0
DISCRIMINATION_S = (2.2, 2.5, 3.0, 3.5, 4.0, 5.0)


class SizingError(RuntimeError):
    pass


def exposed(netlist, name="DFLAT_1"):
    """The netlist with SB and RB added to the subcircuit's ports."""
    text = Path(netlist).read_text()
    pattern = re.compile(rf"^(\.subckt\s+{name}\s[^\n]*)$", re.M | re.I)
    if not pattern.search(text):
        raise SizingError(f"{netlist}: no .subckt {name}")
    return pattern.sub(r"\1 SB RB", text, count=1)


def line(netlist, label):
    """One device line of the schematic."""
    for text in Path(netlist).read_text().splitlines():
        words = text.split()
        if words and words[0] == label:
            return text
    raise SizingError(f"{netlist}: no device {label}")


def device(netlist, label):
    """w and l in um of one device line of the schematic."""
    sizes = dict(word.split("=") for word in line(netlist, label).split() if "=" in word)
    return float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u"))


def bench(folder, corner, netlist_text, pdk_root, tag):
    path = folder / corner["name"] / tag / "dflat.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist_text)
    return margin.Bench([*lib.models(corner, pdk_root), f".include {path}"], "DFLAT_1", corner["vdd"], path.parent, pdk_root)


def line_capacitance(run, corner, pdk_root):
    """Charge over swing of SB from VDD to 0.5 V with the branch, precharge and keeper off."""
    vdd = corner["vdd"]
    deck = "\n".join(["* line capacitance", *run.include, "xdut d clk q vdd vss sb rb DFLAT_1", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
                      "vclk clk 0 {vdd}", "vd d 0 0", "vrb rb 0 {vdd}", f"vsb sb 0 pwl(0 {vdd} 1n {vdd} 3n 0.5 6n 0.5)",
                      ".tran 5p 6n 0 10p", ".meas tran charge integ i(vsb) from=0.5n to=6n", ".end"]) + "\n"
    values = lib.ngspice(run.folder / "capacitance", deck, pdk_root)
    if "charge" not in values:
        raise SizingError("no charge measured on SB")
    return abs(values["charge"]) / (vdd - 0.5) * 1e15


# first stage of each input buffer: its switching point sets how a slow edge moves a pulse or a window
BUFFERS = {"input": ("XNI", "XPI"), "clock": ("XNH", "XPH")}


def switching_point(corner, netlist, pdk_root, folder, nmos, pmos):
    """The input voltage at which an inverter of the schematic's nmos and pmos devices gives its input back, in V."""
    sizes = [" ".join(word for word in line(netlist, label).split() if "=" in word) for label in (nmos, pmos)]
    vdd = corner["vdd"]
    deck = "\n".join(["* switching point", *lib.models(corner, pdk_root),
                      f"xn y a 0 0 sg13_hv_nmos {sizes[0]}", f"xp y a vdd vdd sg13_hv_pmos {sizes[1]}",
                      f"vvdd vdd 0 {vdd}", "va a 0 0", f".dc va 0 {vdd} 1m", ".meas dc vm when v(y)=v(a)", ".end"]) + "\n"
    values = lib.ngspice(folder / f"switching_{nmos}", deck, pdk_root)
    if "vm" not in values:
        raise SizingError(f"no switching point of {nmos} and {pmos}")
    return values["vm"]


def opening_pulse(run, corner, window_ns):
    """Lowest level of the corrupted line (RB, for a stored 1) after a pulse at the opening edge."""
    waveforms = margin.Waveforms()
    opening = margin.primed(waveforms, 1, window_ns)
    waveforms.data[-2:] = []
    waveforms.set("d", opening + WIDTH_NS, 1)
    waveforms.set("clk", opening, 1)
    waveforms.set("clk", opening + window_ns, 0)
    waveforms.stop = opening + window_ns + margin.PRECHARGE_NS
    waveforms.measure(f".meas tran lowest min v(xdut.rb) from={opening:.4f}n to={opening + window_ns:.4f}n")
    values = margin.run_waveforms(run, waveforms, "pulse at the opening edge")
    if "lowest" not in values:
        raise SizingError("no measure of the reset line after a pulse at the opening edge")
    return values["lowest"]


def currents(corner, netlist, pdk_root, folder, line_level, gate_level):
    """Keeper and branch current into a line at line_level, the keeper's gate at gate_level."""
    keeper_w, keeper_l = device(netlist, "XKS")
    stack_w, stack_l = device(netlist, "XNS1")
    deck = "\n".join(["* keeper against branch", *lib.models(corner, "" if not pdk_root else pdk_root), "vvdd vdd 0 {vdd}",
                      f"vkeep line_k 0 {line_level}", f"vgate gate 0 {gate_level}", f"vbranch line_b 0 {line_level}",
                      f"xk line_k gate vdd vdd sg13_hv_pmos w={keeper_w}u l={keeper_l}u ng=1 m=1",
                      f"xa line_b vdd mid 0 sg13_hv_nmos w={stack_w}u l={stack_l}u ng=1 m=1",
                      f"xb mid vdd 0 0 sg13_hv_nmos w={stack_w}u l={stack_l}u ng=1 m=1",
                      ".op", ".control", "run", "print i(vkeep) i(vbranch)", ".endc", ".end"]) + "\n"
    lib.ngspice(folder / "currents", deck, pdk_root)
    text = (folder / "currents" / "run.log").read_text()
    found = dict(re.findall(r"^\s*i\((vkeep|vbranch)\)\s*=\s*(\S+)", text, re.M))
    if set(found) != {"vkeep", "vbranch"}:
        raise SizingError("no keeper or branch current")
    return abs(float(found["vkeep"])) * 1e6, abs(float(found["vbranch"])) * 1e6


def discrimination(run, corner, window_ns):
    """(RB - SB)/VDD just before the closing edge, for a stored 1 corrupted by a 0 pulse that ends at the closing edge."""
    schedule = margin.Schedule(window_ns, WIDTH_NS, [(1, 1.0)])
    waveforms = margin.Waveforms()
    waveforms.clock, waveforms.data = list(schedule.clock), [(0.0, schedule.data[0][1])] + list(schedule.data)
    waveforms.stop = schedule.stop
    closing = schedule.stop - margin.PRECHARGE_NS - margin.EDGE_NS
    waveforms.measure(f".meas tran set_line find v(xdut.sb) at={closing:.4f}n")
    waveforms.measure(f".meas tran reset_line find v(xdut.rb) at={closing:.4f}n")
    values = margin.run_waveforms(run, waveforms, f"discrimination at S = {window_ns / WIDTH_NS:g}")
    return (values["reset_line"] - values["set_line"]) / corner["vdd"]


# one change at a time from the drawn design: (label, {device: (field, value)})
SWEEP = [
    ("keeper_l_0p5", {"XKS": ("l", 0.5), "XKR": ("l", 0.5)}),
    ("keeper_l_1p0", {"XKS": ("l", 1.0), "XKR": ("l", 1.0)}),
    ("keeper_l_1p5", {"XKS": ("l", 1.5), "XKR": ("l", 1.5)}),
    ("drawn", {}),
    ("capacitors_6p0", {"XCS": ("w", 6.0), "XCR": ("w", 6.0)}),
    ("line_pullups_6p4", {"XP1A": ("w", 6.4), "XP2A": ("w", 6.4)}),
    ("cross_pullups_3p0", {"XP1B": ("w", 3.0), "XP2B": ("w", 3.0)}),
    ("output_nmos_0p5", {"XNO": ("w", 0.5)}),
]
KEEPER_VARIANTS = ("keeper_l_0p5", "keeper_l_1p0", "keeper_l_1p5", "drawn")


def changed(text, changes):
    """The schematic with one field of some devices set, each device found exactly once."""
    for label, (field, value) in changes.items():
        pattern = re.compile(rf"^({label}\s.*\s{field}=)([\d.]+)u", re.M)
        text, count = pattern.subn(lambda match: f"{match[1]}{value:g}u", text)
        if count != 1:
            raise SizingError(f"no single device {label} with {field}= in the schematic")
    return text


def sweep(netlist, corners, pdk_root, folder, workers):
    """S at every corner for each variant, and for the keeper variants the recovery time and the 1 ms case at slow."""
    text = Path(netlist).read_text()
    jobs = [(label, name) for label, _ in SWEEP for name in ("typ", "slow", "fast")]
    jobs += [(label, "recovery") for label in KEEPER_VARIANTS] + [(label, "long") for label in KEEPER_VARIANTS]
    variants = dict(SWEEP)

    def one(job):
        label, what = job
        corner = corners["slow" if what in ("recovery", "long") else what]
        run = bench(folder, corner, changed(text, variants[label]), pdk_root, f"{label}_{what}")
        if what == "recovery":
            return job, margin.recovery(run, WIDTH_NS)
        if what == "long":
            return job, all(margin.long_window(run, margin.LONG_WINDOW_NS, WIDTH_NS, margin.LONG_PULSES_NS, value)
                            for value in margin.VALUES)
        return job, margin.search_window(run.rejects, WIDTH_NS)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = dict(pool.map(one, jobs))
    lines = []
    for label, _ in SWEEP:
        lines += [f"sweep_{label}_s_{name} = {found[(label, name)]:.3f}" for name in ("typ", "slow", "fast")]
        if label in KEEPER_VARIANTS:
            lines.append(f"sweep_{label}_recovery_slow_ns = {found[(label, 'recovery')]:.2f}")
            lines.append(f"sweep_{label}_long_window_slow_correct = {int(found[(label, 'long')])}")
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    wanted_sweep = "--sweep" in argv
    arguments = [argument for argument in argv if argument != "--sweep"]
    netlist = Path(arguments[0]) if arguments else ROOT / "cells" / "DFLAT_1" / "DFLAT_1.cdl"
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / "ihp-sg13g2").is_dir():
        print("dflat_sizing: PDK_ROOT must name the folder that holds ihp-sg13g2", file=sys.stderr)
        return 1
    corners = {corner["name"]: corner for corner in lib.every_corner(ROOT)}
    folder = ROOT / "build" / "margin" / "DFLAT_1" / "sizing"
    try:
        text = Path(netlist).read_text()
        ports = exposed(netlist)
        lines = []

        def per_corner(name):
            corner = corners[name]
            run = bench(folder, corner, ports, pdk_root, "design")
            capacitance = line_capacitance(run, corner, pdk_root)
            lowest = opening_pulse(bench(folder, corner, text, pdk_root, "long"), corner, 12.0)
            gap = margin.recovery(bench(folder, corner, text, pdk_root, "recovery"), WIDTH_NS)
            return name, capacitance, lowest, gap

        with ThreadPoolExecutor(max_workers=3) as pool:
            measured = list(pool.map(per_corner, ("typ", "slow", "fast")))
        for name, capacitance, lowest, gap in measured:
            vdd = corners[name]["vdd"]
            lines += [f"{name}_line_capacitance_ff = {capacitance:.2f}", f"{name}_corrupted_line_v = {lowest:.3f}",
                      f"{name}_equivalent_u = {math.log(vdd / max(lowest, 1e-3)):.3f}", f"{name}_keeper_recovery_ns = {gap:.2f}"]
            for buffer, (nmos, pmos) in BUFFERS.items():
                point = switching_point(corners[name], netlist, pdk_root, folder / name, nmos, pmos)
                lines.append(f"{name}_{buffer}_switching_fraction = {point / vdd:.3f}")
        fast = next(row for row in measured if row[0] == "fast")
        keeper, branch = currents(corners["fast"], netlist, pdk_root, folder / "fast", corners["fast"]["vdd"] / 2, fast[2])
        lines += [f"fast_keeper_current_ua = {keeper:.2f}", f"fast_branch_current_ua = {branch:.2f}",
                  f"fast_keeper_share = {keeper / branch:.3f}"]
        lines.append(f"slow_optimum_u_at_s_2p5 = {theory.optimum_u(2.5):.3f}")
        typical = bench(folder, corners["typ"], text, pdk_root, "discrimination")
        for value in DISCRIMINATION_S:
            lines.append(f"typ_discrimination_s_{str(value).replace('.', 'p')} = {2 * discrimination(typical, corners['typ'], value * WIDTH_NS):.3f}")
        if wanted_sweep:
            lines += sweep(netlist, corners, pdk_root, folder / "sweep", len(os.sched_getaffinity(0)))
    except (SizingError, margin.MarginError, lib.CharacterisationError, OSError) as error:
        print(f"dflat_sizing: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
