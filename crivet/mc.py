import math
import os
import random
import re
import statistics
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import folders, function, lib, margin

# sample k is drawn with seed FIRST_SEED + k, so a sample is the same in every run
FIRST_SEED = 1001
DESIGN_S = 2.5
REJECT_POSITIONS = (0.0, 1.0)
BINS = 10
MOS_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib")
ASSUMPTION = "offsets from {path}, an assumption in place of the kit's mismatch statements"


class MonteCarloError(RuntimeError):
    pass


@dataclass
class Sample:
    number: int
    seed: int
    s: float = None
    worst: str = ""
    rejected: bool = None
    discrimination: float = None
    closest: str = ""
    failed: list = field(default_factory=list)


def seeds(count, first=FIRST_SEED):
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise MonteCarloError(f"-n {count!r}: at least one sample")
    return [first + number for number in range(count)]


def parse_seed(text):
    try:
        value = int(text)
    except (TypeError, ValueError):
        raise MonteCarloError(f"seed '{text}' is not a whole number") from None
    if value < 1:
        raise MonteCarloError(f"seed {value} must be positive")
    return value


# models

def mismatch_models(corner, pdk_root):
    """The corner's model lines with each library's mismatch section, which the MOS libraries must have."""
    lines = []
    for line in lib.models(corner, pdk_root):
        words = line.split()
        if words[0] == ".lib":
            path, section = Path(words[1]), f"{words[2]}_mismatch"
            try:
                text = path.read_text(errors="replace")
            except OSError:
                raise MonteCarloError(f"{path}: unreadable model card") from None
            if re.search(rf"^\s*\.lib\s+{section}\s*$", text, re.M | re.I):
                line = f".lib {path} {section}"
            elif path.name in MOS_LIBRARIES:
                raise MonteCarloError(f"{path.name} has no section {section}; give an offsets file with --offsets")
        lines.append(line)
    return lines


def header(corner, pdk_root, seed, offsets=None):
    """Model lines and the seed of one sample: the kit's mismatch sections, or its plain sections where an offsets
    file stands in for them."""
    lines = lib.models(corner, pdk_root) if offsets else mismatch_models(corner, pdk_root)
    return [*lines, f".option seed={seed}"]


# the offsets file

def read_offsets(path):
    """Gate-referred threshold sigma per model at 1 um2 (V), and fixed offsets of named devices per sample."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise MonteCarloError(f"{path}: no offsets file") from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise MonteCarloError(f"{path}: unreadable offsets file ({' '.join(str(error).split())})") from None
    if not isinstance(data, dict) or not set(data) <= {"sigma", "fixed"} or "sigma" not in data:
        raise MonteCarloError(f"{path}: an offsets file holds 'sigma' (V at 1 um2 per model) and may hold 'fixed'")
    sigma = data["sigma"]
    if (not isinstance(sigma, dict) or not sigma
            or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value >= 0 for value in sigma.values())):
        raise MonteCarloError(f"{path}: 'sigma' must give each model a threshold sigma in V at 1 um2")
    fixed = data.get("fixed") or {}
    if not isinstance(fixed, dict) or not all(
            isinstance(seed, int) and isinstance(devices, dict)
            and all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in devices.values())
            for seed, devices in fixed.items()):
        raise MonteCarloError(f"{path}: 'fixed' must map a seed to offsets in V of named devices")
    return {"path": path, "sigma": sigma, "fixed": fixed}


DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$", re.I)


def size(text, name):
    found = re.search(rf"\b{name}=([0-9.eE+-]+)(u|n|p)?\b", text)
    if not found:
        raise MonteCarloError(f"device without {name}: '{text.strip()[:60]}'")
    return float(found[1]) * {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1e6}[found[2]]


def offset_netlist(netlist, name, offsets, seed, out_path):
    """A copy of the netlist in which every device of an offsets model sees its gate through a source of its
    threshold shift: sigma over the root of W L, from the sample's seed, or the fixed value of the file."""
    generator = random.Random(seed)
    fixed = offsets["fixed"].get(seed, {})
    lines, inside, shifted = [], False, {}
    for line in Path(netlist).read_text().splitlines():
        if re.match(rf"^\s*\.subckt\s+{re.escape(name)}\b", line, re.I):
            inside = True
        elif re.match(r"^\s*\.ends\b", line, re.I):
            inside = False
        found = DEVICE.match(line) if inside else None
        if found and found[6] in offsets["sigma"]:
            device, drain, gate, source, body, model, rest = found.groups()
            area = size(rest, "w") * size(rest, "l")
            shift = fixed.get(device, generator.gauss(0.0, offsets["sigma"][model] / math.sqrt(area)))
            shifted[device] = shift
            inner = f"{gate}__{device}"
            # a higher threshold lowers an NMOS gate and raises a PMOS gate as the device sees it
            sign = 1 if "pmos" in model else -1
            lines += [f"{device} {drain} {inner} {source} {body} {model}{rest}", f"Voffset_{device} {inner} {gate} {sign * shift:.6g}"]
            continue
        lines.append(line)
    if unknown := sorted(set(fixed) - set(shifted)):
        raise MonteCarloError(f"{offsets['path']}: seed {seed} fixes {', '.join(unknown)}, which {name} does not hold")
    Path(out_path).write_text("\n".join(lines) + "\n")
    return shifted


# runs

def sample_bench(corner, name, netlist, folder, pdk_root, seed, offsets, slews=(None, None)):
    include = header(corner, pdk_root, seed, offsets)
    if offsets:
        folder.mkdir(parents=True, exist_ok=True)
        shifted = folder / f"{name}.spice"
        offset_netlist(netlist, name, offsets, seed, shifted)
        netlist = shifted
    # the bench's runs write their own .spiceinit, with the kit's models, in each run folder
    return margin.Bench([*include, f".include {netlist}"], name, corner["vdd"], folder, pdk_root, *slews)


def case_name(case):
    value, position = case
    return f"{'1' if value else '0'} stored against a pulse at {position:g} of the window"


def run_margin(bench, width, sample, steps=margin.SEARCH_STEPS):
    """S of one sample, with the case that failed at the widest window that did not reject D."""
    worst = {"window": -1.0, "cases": []}

    def rejects(window, pulse):
        chosen = margin.cases()
        found = bench.run(window, pulse, chosen)
        failing = [case for case, held in zip(chosen, found) if not held]
        if failing and window > worst["window"]:
            worst.update(window=window, cases=failing)
        return not failing

    sample.s = margin.search_window(rejects, width, steps=steps)
    sample.worst = ", ".join(case_name(case) for case in worst["cases"]) or "none failed"
    return sample


def run_window(bench, width, window, sample, lines=None, positions=REJECT_POSITIONS, branches=None):
    """Whether the window rejects D at each position (its start and its end unless told), for both values, in one run. With lines, the
    storage pair whose first node falls while a 1 is taken, it also reads the least difference between them, high line
    over low, in V, at the closing edges, or where the inner net branches falls through VDD/2 after them."""
    chosen = margin.cases(positions)
    schedule = bench.schedule(window, width, chosen)
    text = margin.deck(schedule, bench.include, bench.cell, bench.vdd, f"{bench.cell} window {window:g} ns, pulses of {width:g} ns")
    probes = []
    for number, closing in enumerate(schedule.closings if lines else []):
        for name, line in (("first", lines[0]), ("second", lines[1])):
            if branches:
                start = closing - schedule.clock_edge / 2
                probes.append(f".meas tran {name}{number} find v(xdut.{line.lower()}) when v(xdut.{branches.lower()})="
                              f"{bench.vdd / 2:g} fall=1 td={start:.4f}n")
            else:
                probes.append(f".meas tran {name}{number} find v(xdut.{line.lower()}) at={closing:.4f}n")
    text = text.replace("\n.end\n", "\n" + "".join(line + "\n" for line in probes) + ".end\n")
    bench.runs += 1
    values = margin.simulate(bench.folder / f"run{bench.runs:03d}", text, bench.pdk_root)
    found = margin.verdicts(values, schedule, bench.vdd)
    sample.failed = [case_name(case) for case, held in zip(chosen, found) if not held]
    sample.rejected = not sample.failed
    if lines:
        gaps = []
        for number, (value, _position) in enumerate(chosen):
            if f"first{number}" not in values or f"second{number}" not in values:
                raise MonteCarloError(f"no level of {lines[0]} or {lines[1]} at the closing edge of case {number}")
            first, second = values[f"first{number}"], values[f"second{number}"]
            gaps.append(second - first if value else first - second)
        sample.discrimination = min(gaps)
        sample.closest = case_name(chosen[gaps.index(sample.discrimination)])
    return sample


def measure(root, name, count, corner_names, width=2.0, window=None, offsets_path=None, jobs=None, extracted=True,
            first_seed=FIRST_SEED, out=print, slews=(None, None)):
    root = Path(root)
    pdk_root = lib.kit_root()
    corners = margin.chosen_corners(root, corner_names)
    sample_seeds = seeds(count, first_seed)
    offsets = read_offsets(offsets_path) if offsets_path else None
    for corner in corners:
        if not offsets:
            mismatch_models(corner, pdk_root)
    netlist = margin.latch_netlist(root, name, extracted, out)
    cell = function.load(root, name)
    lines, branches = cell.storage[:2], (cell.window or {}).get("branches")
    if len(lines) != 2:
        raise MonteCarloError(f"cells/{name}/cell.yaml names no storage pair, whose lines the window run reads")
    label = ASSUMPTION.format(path=offsets["path"]) if offsets else "the kit's mismatch sections"
    if any(slews):
        label += ", " + " and ".join(f"{pin} edges of {slew:g} ns" for pin, slew in zip(("CLK", "D"), slews) if slew) + " (20 to 80%)"
    kind = f"window of {window:g} ns" if window else "S"
    plan = [(corner, Sample(number, seed)) for corner in corners for number, seed in enumerate(sample_seeds)]
    out(f"{name}: {kind} over {count} samples at {', '.join(corner['name'] for corner in corners)}, "
        f"seeds {sample_seeds[0]} to {sample_seeds[-1]}, {label}")
    with folders.staged(root / "build" / "mc" / name) as folder:
        def one(item):
            corner, sample = item
            bench = sample_bench(corner, name, netlist, folder / corner["name"] / f"seed{sample.seed}", pdk_root,
                                 sample.seed, offsets, slews)
            return run_window(bench, width, window, sample, lines, branches=branches) if window else run_margin(bench, width, sample)

        done = 0
        step = max(1, len(plan) // 10)
        with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
            futures = [pool.submit(one, item) for item in plan]
            for future in as_completed(futures):
                future.result()
                done += 1
                if done % step == 0 or done == len(plan):
                    out(f"mc: {done}/{len(plan)} samples")
        results = {corner["name"]: [sample for item_corner, sample in plan if item_corner is corner] for corner in corners}
        lines = report(name, results, width, window, label, branches)
        (folder / "report.txt").write_text("\n".join(lines) + "\n")
        (folder / "samples.csv").write_text(table(results, window))
    for line in lines:
        out(line)
    return results


# the report

def table(results, window):
    rows = ["corner,sample,seed,rejected,discrimination_v,failed" if window else "corner,sample,seed,s,worst"]
    for corner, samples in results.items():
        for sample in samples:
            if window:
                rows.append(f"{corner},{sample.number},{sample.seed},{int(sample.rejected)},{sample.discrimination:.4f},"
                            f"\"{'; '.join(sample.failed)}\"")
            else:
                rows.append(f"{corner},{sample.number},{sample.seed},{sample.s:.4f},\"{sample.worst}\"")
    return "\n".join(rows) + "\n"


def failing(results, window):
    """Every sample that the window fails, or whose S exceeds the design window over D."""
    return [sample for samples in results.values() for sample in samples
            if (not sample.rejected if window else sample.s > DESIGN_S)]


def histogram(values, bins=BINS, width=40):
    low, high = min(values), max(values)
    span = (high - low) or 1.0
    counts = [0] * bins
    for value in values:
        counts[min(bins - 1, int((value - low) / span * bins))] += 1
    most = max(counts)
    return [f"  {low + span * bin / bins:.3f} to {low + span * (bin + 1) / bins:.3f}  {count:4d} {'#' * round(width * count / most)}"
            for bin, count in enumerate(counts)]


def report(name, results, width, window, label, branches=None):
    lines = []
    for corner, samples in results.items():
        if window:
            failing = [sample for sample in samples if not sample.rejected]
            least = min(samples, key=lambda sample: sample.discrimination)
            lines.append(f"{name} {corner}: the {window:g} ns window rejects {width:g} ns at its start and end in "
                         f"{len(samples) - len(failing)} of {len(samples)} samples, the lines at least "
                         f"{least.discrimination:.3f} V apart {f'where {branches} falls' if branches else 'at a closing edge'} "
                         f"(sample {least.number}, seed {least.seed}, {least.closest}) "
                         f"({label})")
            lines += [f"{name} {corner}: sample {sample.number} (seed {sample.seed}) does not reject: {'; '.join(sample.failed)}"
                      for sample in failing]
            continue
        values = [sample.s for sample in samples]
        spread = statistics.stdev(values) if len(values) > 1 else 0.0
        lines.append(f"{name} {corner}: S over {len(values)} samples: least {min(values):.3f}, mean "
                     f"{statistics.fmean(values):.3f}, sigma {spread:.4f}, greatest {max(values):.3f} ({label})")
        lines += histogram(values)
        limit = DESIGN_S
        failing = [sample for sample in samples if sample.s > limit]
        lines.append(f"{name} {corner}: {len(failing)} samples with S above {limit:g} (a window of {limit * width:g} ns)")
        lines += [f"{name} {corner}: sample {sample.number} (seed {sample.seed}) S = {sample.s:.3f}, worst case "
                  f"{sample.worst}" for sample in failing]
    return lines
