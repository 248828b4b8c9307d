import re
from pathlib import Path

import klayout.db as db

from .layout import LAYERS

CLASSES = {"TAP": "CORE WELLTAP", "FILL_1": "CORE SPACER", "FILL_4": "CORE SPACER", "TIEHL": "CORE TIEHIGH"}
USES = {"VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
OUTPUTS = {"Y", "Q", "L_HI", "L_LO"}


class LefError(ValueError):
    pass


def ports(cdl):
    """Port names in the order of the .subckt line."""
    text = re.sub(r"\n[ \t]*\+", " ", Path(cdl).read_text())
    found = re.search(r"^[ \t]*\.subckt[ \t]+(\S+)([^\n]*)", text, re.M | re.I)
    if not found:
        raise LefError(f"{cdl}: no .subckt line")
    return found.group(1), [word for word in found.group(2).split() if "=" not in word]


def um(value):
    return f"{value / 1000:.3f}"


def rects(region):
    return [piece.bbox() for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def read_cell(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(name):
        raise LefError(f"{gds}: no cell {name}")
    cell = layout.cell(name)
    if abs(layout.dbu - 0.001) > 1e-9:
        raise LefError(f"{gds}: database unit {layout.dbu}, not 0.001")
    return layout, cell


def macro(gds, cdl, template):
    name, order = ports(cdl)
    layout, cell = read_cell(gds, name)

    def region(layer):
        index = layout.find_layer(*LAYERS[layer])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{name}: no prBoundary")
    if boundary.left != 0 or boundary.bottom != 0:
        raise LefError(f"{name}: the boundary must start at the origin, not at {boundary.p1}")
    metal = region("Metal1").merged()
    labels = {}
    index = layout.find_layer(*LAYERS["Metal1.label"])
    for text in (db.Texts(cell.shapes(index)).each() if index is not None else ()):
        labels.setdefault(text.string, []).append(text.position())
    pins, used = {}, db.Region()
    for port in order:
        if port not in labels:
            raise LefError(f"{name}: port {port} has no Metal1 label")
        shapes = db.Region()
        for point in labels[port]:
            hit = metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
            if hit.is_empty():
                raise LefError(f"{name}: label {port} at {point} is on no Metal1")
            shapes += hit
        pins[port] = shapes.merged()
        used += shapes
    if strangers := set(labels) - set(order):
        raise LefError(f"{name}: labels {sorted(strangers)} name no port of {cdl}")
    inner = metal - used

    kind = CLASSES.get(name, "CORE")
    lines = [f"MACRO {name}", f"  CLASS {kind} ;", "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {name} 0.000 0.000 ;",
             f"  SIZE {um(boundary.width())} BY {um(boundary.height())} ;", "  SYMMETRY X Y ;", f"  SITE {template.site_name} ;"]
    for port in order:
        direction, use = USES.get(port, ("OUTPUT" if port in OUTPUTS else "INPUT", "SIGNAL"))
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rects(pins[port])]
        lines += ["    END", f"  END {port}"]
    if not inner.is_empty():
        lines += ["  OBS", "    LAYER Metal1 ;"]
        lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rects(inner)]
        lines.append("  END")
    lines.append(f"END {name}")
    return "\n".join(lines)


def library(entries, template):
    """LEF text for the site and the macros; entries are (gds, cdl) pairs."""
    t = template
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
            f"SITE {t.site_name}", "  CLASS CORE ;", "  SYMMETRY Y ;",
            f"  SIZE {t.site_width:.3f} BY {t.height:.3f} ;", f"END {t.site_name}", ""]
    body = [macro(gds, cdl, t) + "\n" for gds, cdl in entries]
    return "\n".join(head + body) + "\nEND LIBRARY\n"
