import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.label": (8, 25),
          "Via1": (19, 0), "Metal2": (10, 0), "pSD": (14, 0), "NWell": (31, 0)}
CELL = "PAIR"

CONTACT = 0.16
STRIP = 0.30
RING_SPACE = 0.21
SOURCE_DRAIN = 0.40
GATE = 0.45
GATE_PAST_ACTIV = 0.18
PITCH = 0.48
GRID = 0.005

# y bands of the p+ and n+ rings and of their devices, as in the template's ringed pair
NMOS_RING = (-0.15, 2.53)
PMOS_RING = (3.01, 7.29)
NMOS_ACTIV = (0.58, 1.79)
PMOS_ACTIV = (3.90, 5.10)
NWELL = (2.77, 7.53)

# each case: drain spacing (um), contacts of the p+ ring, the ring opened in a layer, labels
CASES = {
    "clean": {},
    "drain_spacing_inside": {"spacing": 2.005},
    "drain_spacing_past": {"spacing": 1.995},
    "contact_gap_inside": {"gap": 0.495},
    "contact_gap_past": {"gap": 0.505},
    "contact_removed": {"removed": True},
    "middle_strip_bare": {"bare_middle": True},
    "activ_ring_open": {"open_activ": NMOS_RING},
    "metal1_ring_open": {"open_metal1": NMOS_RING},
    "n_activ_ring_open": {"open_activ": PMOS_RING},
    "no_sb_label": {"labels": ("RB", "VSS", "VDD")},
}


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def spread(start, end):
    """Contact centres from start to end, both included, at most one site pitch apart."""
    count = max(1, math.ceil((end - start) / PITCH - 1e-9))
    return [snap(start + (end - start) * index / count) for index in range(count + 1)]


def site_grid(width):
    """Tie contact centres of a strip across a cell, x = 0.24 + 0.48 k."""
    count = int((width - 0.24) / PITCH + 1e-9) + 1
    return [round(0.24 + PITCH * index, 3) for index in range(count)]


class Pair:
    """Two ringed branches side by side, set (SB) on the left and reset (RB) on the right."""

    def __init__(self, spacing=2.40, gap=None, removed=False, bare_middle=False, open_activ=None, open_metal1=None,
                 labels=("SB", "RB", "VSS", "VDD"), cell=CELL):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)

        # x of the device Activ and of the ring strips
        device = 2 * SOURCE_DRAIN + GATE
        self.left = STRIP + RING_SPACE
        drain = self.left + device
        self.right = round(drain + spacing, 3)
        self.middle = (round(drain + 0.85, 3), round(drain + 0.85 + STRIP, 3))
        if self.middle[0] - drain < RING_SPACE or self.right - self.middle[1] < RING_SPACE:
            raise ValueError(f"a drain spacing of {spacing} um leaves no room for the middle ring strip")
        self.width = round(self.right + device + RING_SPACE + STRIP, 3)

        for band in (NMOS_RING, PMOS_RING):
            self.ring(*band, cut=open_activ == band, layer="Activ")
            self.ring(*band, cut=open_metal1 == band, layer="Metal1")
            set_ring = band == NMOS_RING
            self.ring_contacts(*band, gap if set_ring else None, removed and set_ring, bare_middle and set_ring)
        self.implants()

        nmos = [self.transistor(x, NMOS_ACTIV) for x in (self.left, self.right)]
        pmos = [self.transistor(x, PMOS_ACTIV) for x in (self.left, self.right)]
        # NMOS drains face the middle strip, PMOS drains sit at the outer ends
        self.line("SB", nmos[0][1], pmos[0][0], "SB" in labels)
        self.line("RB", nmos[1][0], pmos[1][1], "RB" in labels)

        for name, y in (("VSS", 0.0), ("VDD", 7.14)):
            if name in labels:
                self.label(name, self.width / 2, y)

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*LAYERS[name])).insert(box(x1, y1, x2, y2))

    def label(self, text, x, y):
        layer = self.layout.layer(*LAYERS["Metal1.label"])
        self.top.shapes(layer).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def holes(self, bottom, top):
        inner = (bottom + STRIP, top - STRIP)
        return [(STRIP, inner[0], self.middle[0], inner[1]), (self.middle[1], inner[0], self.width - STRIP, inner[1])]

    def ring(self, bottom, top, cut, layer):
        shape = db.Region(box(0, bottom, self.width, top))
        for hole in self.holes(bottom, top):
            shape -= db.Region(box(*hole))
        if cut:
            # a slot through the upper strip over the set hole, between two of its contacts
            x = self.slot_x(bottom, top)
            shape -= db.Region(box(x - 0.10, top - STRIP - 0.01, x + 0.10, top + 0.01))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def centrelines(self, bottom, top):
        xs = (STRIP / 2, sum(self.middle) / 2, self.width - STRIP / 2)
        ys = (round(bottom + STRIP / 2, 3), round(top - STRIP / 2, 3))
        return xs, ys

    def slot_x(self, bottom, top):
        """Halfway between two contacts of the upper strip, over the set hole."""
        centres = site_grid(self.width)
        index = min(range(len(centres)), key=lambda k: abs(centres[k] - (STRIP + self.middle[0]) / 2))
        return round(centres[index] + PITCH / 2, 3)

    def ring_contacts(self, bottom, top, gap, removed, bare_middle):
        xs, ys = self.centrelines(bottom, top)
        points = set()
        for y in ys:
            centres = [x for x in site_grid(self.width) if x <= self.width - STRIP / 2]
            if y == ys[1] and (gap or removed):
                # the upper strip of the set ring, over its hole
                index = min(range(len(centres)), key=lambda k: abs(centres[k] - (STRIP + self.middle[0]) / 2))
                if removed:
                    del centres[index + 1]
                else:
                    moved = round(centres[index] + CONTACT + gap, 3)
                    centres = [x for x in centres if not centres[index] < x < moved + CONTACT] + [moved]
            points.update((x, y) for x in centres)
        columns = (xs[0], xs[2]) if bare_middle else xs
        for x in columns:
            points.update((x, y) for y in spread(*ys)[1:-1])
        for x, y in points:
            self.contact(x, y)

    def contact(self, x, y):
        half = CONTACT / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)

    def implants(self):
        margin = 0.03
        p_ring = db.Region(box(0, NMOS_RING[0], self.width, NMOS_RING[1]))
        for hole in self.holes(*NMOS_RING):
            p_ring -= db.Region(box(*hole))
        self.top.shapes(self.layout.layer(*LAYERS["pSD"])).insert(p_ring.sized(nm(margin)))
        for x in (self.left, self.right):
            self.rect("pSD", x - 0.18, PMOS_ACTIV[0] - 0.18, x + 2 * SOURCE_DRAIN + GATE + 0.18, PMOS_ACTIV[1] + 0.18)
        self.rect("NWell", -0.24, NWELL[0], self.width + 0.24, NWELL[1])

    def transistor(self, x, band):
        """A one-gate device at x; returns the centres of its left and right source/drain contacts."""
        bottom, top = band
        end = x + 2 * SOURCE_DRAIN + GATE
        self.rect("Activ", x, bottom, end, top)
        self.rect("GatPoly", x + SOURCE_DRAIN, bottom - GATE_PAST_ACTIV, x + SOURCE_DRAIN + GATE, top + GATE_PAST_ACTIV)
        y = round((bottom + top) / 2, 3)
        ends = []
        for centre in (round(x + SOURCE_DRAIN / 2, 3), round(end - SOURCE_DRAIN / 2, 3)):
            self.contact(centre, y)
            self.rect("Metal1", centre - 0.13, y - 0.20, centre + 0.13, y + 0.20)
            ends.append((centre, y))
        return ends

    def line(self, name, lower, upper, labelled):
        """Joins an NMOS drain to a PMOS drain through Via1 and Metal2 over the rings."""
        for x, y in (lower, upper):
            self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        (x1, y1), (x2, y2) = lower, upper
        self.rect("Metal2", x1 - 0.10, y1 - 0.10, x1 + 0.10, y2 + 0.10)
        self.rect("Metal2", x1, y2 - 0.10, x2, y2 + 0.10)
        self.rect("Metal2", x2 - 0.10, y2 - 0.10, x2 + 0.10, y2 + 0.10)
        if labelled:
            self.label(name, x1, y1)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def write(name, folder, cell=CELL):
    return Pair(**CASES[name], cell=cell).write(Path(folder) / f"{name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hardening_layouts.py FOLDER")
    for case in CASES:
        print(write(case, sys.argv[1]))
