import os
import re
import subprocess
from pathlib import Path

LOW, HIGH = 0.2, 0.8
SETTLE_TRIES = 3
SETTLED = 0.01
NGSPICE_MINUTES = 5


class CharacterisationError(RuntimeError):
    pass


def spiceinit(pdk_root):
    osdi = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    names = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {osdi / name}" for name in names)]) + "\n"


def add_edge(points, time, value, ramp):
    """A straight edge of ramp ns whose 50% point is at time, on points of (ns, fraction of VDD). An edge that starts
    before the one before it has ended turns back where their two lines cross, so a pulse shorter than its edges
    stays short of the rail."""
    start, end = time - ramp / 2, time + ramp / 2
    if points and points[-1][1] == value:
        return
    if not points or start >= points[-1][0]:
        points += [(start, 1 - value), (end, value)]
        return
    # with one slope for every edge of a source, two lines cross midway between their 50% points
    (t1, v1), (t2, v2) = points[-2], points[-1]
    old, new = (v2 - v1) / (t2 - t1), (2 * value - 1) / ramp
    cross = ((1 - value) - v1 + old * t1 - new * start) / (old - new)
    points[-1] = (cross, v1 + old * (cross - t1))
    points.append((end, value))


def stopped_on_time_step(folder):
    """Whether the run in folder stopped because ngspice's time step fell too small."""
    log = Path(folder) / "run.log"
    return log.is_file() and "Timestep too small" in log.read_text()


def instance(cell, pins):
    return f"xdut {' '.join(pins)} {cell}"


def supplies():
    return ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]


# running

MEASURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.M)


def ngspice(folder, deck, pdk_root):
    """One batch run in folder; with pdk_root the folder gets the kit's OSDI models in its own .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    if pdk_root:
        (folder / ".spiceinit").write_text(spiceinit(pdk_root))
        env.update({"PDK": "ihp-sg13g2", "PDK_ROOT": str(pdk_root)})
        env.pop("SPICE_USERINIT_DIR", None)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=NGSPICE_MINUTES * 60)
    except FileNotFoundError:
        raise CharacterisationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{folder}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M):
        raise CharacterisationError(f"{folder}/run.log: ngspice failed (exit {done.returncode})")
    return {name: float(value) for name, value in MEASURE.findall(log)}
