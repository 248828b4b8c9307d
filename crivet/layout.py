import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import devices, project

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal1.label": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.label": (10, 25), "prBoundary": (189, 4), "DigiBnd": (16, 0),
}
# the template draws NWell for the whole row; the generator's own follows the analog rules
DROPPED = {LAYERS["NWell"]}
CONTACT = 0.16
ACTIV_ENCLOSURE = 0.07
POLY_ENCLOSURE = 0.07


class LayoutError(ValueError):
    pass


def nm(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


@dataclass
class Placed:
    """A device drawn into the cell, with its geometry in um."""
    device: devices.Device
    activ: db.DBox
    gates: list = field(default_factory=list)  # (x1, x2) of each poly finger
    columns: list = field(default_factory=list)  # x centre of each source/drain contact column

    @property
    def bottom(self):
        return self.activ.bottom

    @property
    def top(self):
        return self.activ.top


class Cell:
    """A row cell in the Crivet template, built in klayout.db."""

    def __init__(self, name, sites, template=None, run_folder=None):
        self.template = template or project.template(project.find())
        self.name = name
        self.sites = sites
        self.width = round(sites * self.template.site_width, 3)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.pins = {}
        folder = run_folder or os.environ.get("CRIVET_RUN") or self.template.root / "build" / "devices"
        self.run_folder = Path(folder) / f"worker{os.getpid()}"

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(box(x1, y1, x2, y2))

    # template frame

    def frame(self, ties=True, psd_cuts=()):
        """Rails, wells, implants, oxide, DigiBnd and ties; psd_cuts are (x1, y1, x2, y2) boxes kept free of the
        PMOS band's pSD, for n+ Activ such as the inner strip of a ringed pair."""
        t, w, h = self.template, self.width, self.template.height
        half = t.rail_width / 2
        self.rect("prBoundary", 0, 0, w, h)
        self.rect("Metal1", 0, -half, w, half)
        self.rect("Metal1", 0, h - half, w, h + half)
        self.rect("NWell", -t.nwell_past_side, t.nwell_edge, w + t.nwell_past_side, h + t.nwell_past_top)
        self.rect("pSD", -t.psd_vss_past_side, -t.psd_vss_strip, w + t.psd_vss_past_side, t.psd_vss_strip)
        band = db.Region(box(-t.psd_past_side, t.psd_edge, w + t.psd_past_side, h - t.psd_below_top))
        for cut in psd_cuts:
            band -= db.Region(box(*cut))
        self.top.shapes(self.layer("pSD")).insert(band)
        self.rect("ThickGateOx", -t.tgo_past_side, -t.tgo_past_rail, w + t.tgo_past_side, h + t.tgo_past_rail)
        self.rect("DigiBnd", -t.digibnd_past_side, -t.digibnd_past_rail, w + t.digibnd_past_side, h + t.digibnd_past_rail)
        if ties:
            strip = t.tie_strip / 2
            for y in (0.0, h):
                self.rect("Activ", 0, y - strip, w, y + strip)
                for x in t.contacts(w):
                    self.contact(x, y)
        self.label("VSS", w / 2, 0)
        self.label("VDD", w / 2, h)

    def contact(self, x, y):
        self.rect("Cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def label(self, text, x, y):
        self.top.shapes(self.layer("Metal1.label")).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    # devices

    def device(self, model, w, l, nf, x, y, anchor="bottom"):
        """Place a generated device with its Activ centred on x and its Activ bottom (or top) at y."""
        device = devices.Device(model, w, l, nf)
        source, cell = devices.read(device, self.run_folder)
        activ = db.Region(cell.begin_shapes_rec(source.layer(*LAYERS["Activ"]))).bbox()
        dy = nm(y) - (activ.bottom if anchor == "bottom" else activ.top)
        move = db.Trans(nm(x) - activ.center().x, dy)
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) in DROPPED:
                continue
            target = self.layout.layer(info.layer, info.datatype)
            for shape in cell.shapes(index).each():
                self.top.shapes(target).insert(shape, move)
        poly = db.Region(cell.begin_shapes_rec(source.layer(*LAYERS["GatPoly"]))).merged().transformed(move)
        cuts = db.Region(cell.begin_shapes_rec(source.layer(*LAYERS["Cont"]))).transformed(move)
        placed = activ.transformed(move).to_dtype(0.001)
        gates = sorted((p.bbox().left / 1000, p.bbox().right / 1000) for p in poly.each())
        columns = sorted({c.bbox().center().x / 1000 for c in cuts.each()})
        return Placed(device, placed, gates, columns)

    def poly_contact(self, x, y, pad=None):
        """A gate contact with its poly pad, and a Metal1 pad over it."""
        half = CONTACT / 2 + POLY_ENCLOSURE
        self.rect("GatPoly", x - half, y - half, x + half, y + half)
        self.contact(x, y)
        if pad:
            self.rect("Metal1", *pad)

    def pin(self, name, x1, y1, x2, y2):
        t = self.template
        if abs(x2 - x1) + 1e-9 < t.pin_min_width:
            raise LayoutError(f"{self.name}: pin {name} is {abs(x2 - x1):.3f} um wide in x, under {t.pin_min_width}")
        if abs(y2 - y1) + 1e-9 < t.pin_min_height:
            raise LayoutError(f"{self.name}: pin {name} is {abs(y2 - y1):.3f} um tall, under {t.pin_min_height}")
        self.rect("Metal1", x1, y1, x2, y2)
        self.rect("Metal1.pin", x1, y1, x2, y2)
        self.label(name, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins[name] = (x1, y1, x2, y2)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        written = db.Layout()
        written.read(str(path))
        if not written.has_cell(self.name) or written.cell(self.name).bbox().empty():
            raise LayoutError(f"{path}: the layout of {self.name} did not come back from the file")
        return path
