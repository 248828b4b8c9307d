import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# model ranges per finger, um: (least l, least w, most l and w)
GENERATORS = {"sg13_hv_nmos": (0.45, 0.30, 10.0), "sg13_hv_pmos": (0.40, 0.30, 10.0)}
MAGIC_TIMEOUT = 120
KIT = "ihp-sg13g2"


class DeviceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    w: float  # per finger, um
    l: float
    nf: int = 1

    @property
    def key(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}_nf{self.nf}".replace(".", "p")


def magicrc(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeviceError("PDK_ROOT is not set")
    path = Path(root) / kit / "libs.tech" / "magic" / f"{kit}.magicrc"
    if not path.exists():
        raise DeviceError(f"no magicrc for kit '{kit}' under {root}: {path} is missing")
    return path


def script(device, gds):
    if device.model not in GENERATORS:
        raise DeviceError(f"unknown device '{device.model}': the generators are {', '.join(sorted(GENERATORS))}")
    least_l, least_w, most = GENERATORS[device.model]
    if not (least_l <= device.l <= most and least_w <= device.w <= most and device.nf >= 1):
        raise DeviceError(f"{device.model}: w={device.w} l={device.l} nf={device.nf} is outside the model's range "
                          f"(l {least_l} to {most} um, w {least_w} to {most} um per finger)")
    # no gate contacts, vias or port labels: the cell script draws its own
    settings = {"w": device.w, "l": device.l, "nf": device.nf, "viasrc": 0, "viadrn": 0, "viagate": 0,
                "topc": 0, "botc": 0, "doports": 0}
    lines = [f"load {device.key} -silent",
             f"set p [sg13g2::{device.model}_defaults]",
             *(f"dict set p {key} {value}" for key, value in settings.items()),
             f"if {{[catch {{sg13g2::{device.model}_draw $p}} message]}} {{puts \"CRIVET-ERROR $message\"; quit -noprompt}}",
             f"gds write {gds}",
             "puts CRIVET-DONE",
             "quit -noprompt"]
    return "\n".join(lines) + "\n"


def generate(device, folder, kit=KIT):
    """Draw one device with Magic's generator and return its GDS path."""
    magicrc(kit)
    folder = Path(folder).resolve()
    gds = folder / f"{device.key}.gds"
    if gds.exists():
        return gds
    return run_magic(script(device, "device.gds"), folder, device.key, kit)


def run_magic(text, folder, key, kit=KIT):
    """Run a generator script in a folder of its own and move its device.gds to folder/key.gds."""
    rc = magicrc(kit)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{key}.gds"
    with tempfile.TemporaryDirectory(dir=folder, prefix="magic_") as run:
        tcl = Path(run) / "draw.tcl"
        tcl.write_text(text)
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)], cwd=run,
                                  capture_output=True, text=True, timeout=MAGIC_TIMEOUT, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise DeviceError("magic is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise DeviceError(f"Magic did not finish {key} in {MAGIC_TIMEOUT} s") from None
        output = done.stdout + done.stderr
        (folder / f"{key}.log").write_text(output)
        error = re.search(r"CRIVET-ERROR (.*)|^(Error.*|.*invalid command name.*)$", output, re.M)
        if error or "CRIVET-DONE" not in output or not (Path(run) / "device.gds").exists():
            reason = (error.group(1) or error.group(2)) if error else f"no GDS came out (exit {done.returncode})"
            raise DeviceError(f"Magic failed on {key}: {reason.strip()[:200]}; see {folder / (key + '.log')}")
        os.replace(Path(run) / "device.gds", gds)
    return gds


def read(device, folder, kit=KIT):
    """The device as a flat klayout.db cell in a layout of its own, with its text labels dropped."""
    layout = db.Layout()
    layout.read(str(generate(device, folder, kit)))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DeviceError(f"{device.key}: Magic wrote {len(tops)} top cells")
    top = tops[0]
    top.flatten(True)
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    return layout, top
