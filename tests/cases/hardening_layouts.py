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

# the storage nodes a case names to the deck: the lines alone, or the lines on the NMOS drains and the quantizer's
# SQ and RQ on the PMOS drains
LINES = ("SB", "RB")
QUANTIZER = ("SQ", "RQ")

# each case: the drawing (drain spacing in um, contacts and implant of a ring, a ring opened in a layer, where the SB
# drain lies, labels) and the storage nodes it names
CASES = {
    "clean": {},
    "drain_spacing_inside": {"spacing": 2.005},
    "drain_spacing_past": {"spacing": 1.995},
    "contact_gap_inside": {"gap": 0.495},
    "contact_gap_past": {"gap": 0.505},
    "contact_removed": {"removed": NMOS_RING},
    "middle_strip_bare": {"bare_middle": True},
    "p_ring_open": {"open_activ": NMOS_RING},
    "p_ring_metal1_open": {"open_metal1": NMOS_RING},
    "n_ring_open": {"open_activ": PMOS_RING},
    # the SB drain 0.21 um from the p+ ring, the least the drawing allows (Act.b 0.21, which is also pSD.d 0.18 to
    # the ring's pSD 0.03 past its Activ): inside the ring's hole and outside the ring's outer edge
    "drain_inside_ring": {"set_drain": "inside"},
    "drain_outside_ring": {"set_drain": "outside"},
    # RB joined to the SB drain, so that both lines hold one diffusion
    "drains_shared": {"shared_drain": True},
    "quantizer_clean": {"pmos_lines": QUANTIZER, "storage": LINES + QUANTIZER},
    "pmos_metal1_open": {"pmos_lines": QUANTIZER, "open_metal1": PMOS_RING, "storage": LINES + QUANTIZER},
    # the PMOS pair's ring drawn p+ (under pSD), tied to VDD like the n+ ring it stands for
    "pmos_in_p_ring": {"pmos_lines": QUANTIZER, "p_plus": PMOS_RING, "storage": LINES + QUANTIZER},
    "quantizer_contact_removed": {"pmos_lines": QUANTIZER, "removed": PMOS_RING, "storage": LINES + QUANTIZER},
    # the ring Metal1 reaching over part of the SB drains: closed rings, but the drains lie under them, not in a hole
    "metal1_over_drains": {"metal1_over_drains": True},
    # SQ joined to VDD through the n+ ring, which the deck cannot judge
    "sq_tied_to_ring": {"pmos_lines": QUANTIZER, "tied_to_ring": True, "storage": LINES + QUANTIZER},
    "no_sb_label": {"labels": ("RB", "VSS", "VDD")},
    "no_sq_label": {"pmos_lines": QUANTIZER, "labels": ("SB", "RB", "RQ", "VSS", "VDD"), "storage": LINES + QUANTIZER},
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
    """Two ringed branches side by side, set (SB) on the left and reset (RB) on the right. Each line joins its NMOS
    drain to its PMOS drain, or with pmos_lines the PMOS drains are nodes of their own (SQ and RQ)."""

    def __init__(self, spacing=2.40, gap=None, removed=None, bare_middle=False, open_activ=None, open_metal1=None,
                 set_drain="middle", shared_drain=False, pmos_lines=None, p_plus=None, metal1_over_drains=False,
                 tied_to_ring=False, labels=None, cell=CELL):
        if set_drain not in ("middle", "inside", "outside"):
            raise ValueError(f"set_drain {set_drain!r} is not middle, inside or outside")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(cell)
        if labels is None:
            labels = (*LINES, *(pmos_lines or ()), "VSS", "VDD")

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
            self.ring_contacts(*band, gap if set_ring else None, removed == band, bare_middle and set_ring)
        self.implants(p_plus)

        # the set NMOS in its ring, or outside the ring's left edge with its right end toward it
        set_x = -(RING_SPACE + device) if set_drain == "outside" else self.left
        nmos = [self.transistor(x, NMOS_ACTIV) for x in (set_x, self.right)]
        pmos = [self.transistor(x, PMOS_ACTIV) for x in (self.left, self.right)]
        # NMOS drains face the middle strip, PMOS drains sit at the outer ends; the inside case takes the SB drain
        # at the set NMOS's left end, by the ring
        sb_drain = nmos[0][0] if set_drain == "inside" else nmos[0][1]
        rb_drain = sb_drain if shared_drain else nmos[1][0]
        if pmos_lines:
            self.line("SB", [sb_drain], "SB" in labels)
            self.line("RB", [rb_drain], "RB" in labels)
            self.line(pmos_lines[0], [pmos[0][0]], pmos_lines[0] in labels)
            self.line(pmos_lines[1], [pmos[1][1]], pmos_lines[1] in labels)
        else:
            self.line("SB", [sb_drain, pmos[0][0]], "SB" in labels)
            self.line("RB", [rb_drain, pmos[1][1]], "RB" in labels)

        if metal1_over_drains:
            # 0.20 um tongues of the ring Metal1, 0.185 um clear of the drain pads (M1.b 0.18): from the middle strip
            # over the lower end of the SB NMOS drain, and from the left strip over the lower end of the set PMOS drain
            (x, y), (px, py) = sb_drain, pmos[0][0]
            self.rect("Metal1", x - 0.16, y - 0.585, self.middle[0] + 0.10, y - 0.385)
            self.rect("Metal1", STRIP / 2, py - 0.585, px + 0.09, py - 0.385)
        if tied_to_ring:
            # the set PMOS drain joined on Metal1 to the left strip of its n+ ring
            x, y = pmos[0][0]
            self.rect("Metal1", STRIP / 2, y - 0.10, x, y + 0.10)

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

    def implants(self, p_plus=None):
        """pSD over the p+ ring, and over the PMOS band's ring as well where p_plus names that band."""
        margin = 0.03
        for band in (NMOS_RING, p_plus) if p_plus else (NMOS_RING,):
            p_ring = db.Region(box(0, band[0], self.width, band[1]))
            for hole in self.holes(*band):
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

    def line(self, name, drains, labelled):
        """A node on one drain, labelled on its Metal1, or on an NMOS and a PMOS drain joined through Via1 and
        Metal2 over the rings."""
        (x1, y1), *upper = drains
        if upper:
            (x2, y2), = upper
            for x, y in drains:
                self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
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


def storage(name):
    """The storage nodes that a case names to the deck."""
    return CASES[name].get("storage", LINES)


def write(name, folder, cell=CELL):
    drawing = {key: value for key, value in CASES[name].items() if key != "storage"}
    return Pair(**drawing, cell=cell).write(Path(folder) / f"{name}.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hardening_layouts.py FOLDER")
    for case in CASES:
        print(write(case, sys.argv[1]))
