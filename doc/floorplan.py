import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import klayout.db as db
import klayout.lay as lay

from crivet import project
from crivet.layout import LAYERS, box, nm

if "PDK_ROOT" not in os.environ:
    raise SystemExit("floorplan: PDK_ROOT is not set")
TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
GDS = ROOT / "build" / "doc" / "template_floorplan.gds"
PNG = ROOT / "doc" / "template_floorplan.png"

SITES = 40
GATE_LENGTH = 0.45
DRAIN_SPACING = 2.0
RING_SPACING = 0.48
FIRST_RING = 13  # sites

rules = json.loads((TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
deck = (TECH / "drc" / "rule_decks" / "sg13g2_maximal.drc").read_text()


def rule(name):
    """A rule value from the kit's rule table, else the value checked under that name in the maximal deck."""
    key = name.replace(".", "_")
    if key in rules:
        return float(rules[key])
    # the digital NWell rules (NW.c1.dig, NW.d1.dig, NW.e1.dig) are written into the deck only
    found = re.search(r"([0-9.]+)\.um[^\n]*\nend\.\(\)\.output\(\"" + re.escape(name) + r"\"", deck)
    if not found:
        raise SystemExit(f"floorplan: the kit gives no value for {name}")
    return float(found.group(1))


template = project.template(ROOT)
width = round(SITES * template.site_width, 3)
height = template.height
strip = template.tie_strip
nwell = template.nwell_edge

# vertical bands of a ringed pair
inner_p = (nwell - rule("NW.f1.digibnd") - strip, nwell - rule("NW.f1.digibnd"))
inner_n = (nwell + rule("NW.e1.dig"), nwell + rule("NW.e1.dig") + strip)
nmos_band = (template.nmos_band[0], template.nmos_band[0] + template.ring_nmos_max)
pmos_band = (template.pmos_band[1] - template.ring_pmos_max, template.pmos_band[1])
if (abs(nmos_band[0] - strip / 2 - rule("pSD.c1") - rule("pSD.j1")) > 1e-6
        or abs(height - pmos_band[1] - strip / 2 - rule("pSD.d1") - rule("pSD.i1")) > 1e-6):
    raise SystemExit("floorplan: the template's device bands do not follow the kit's pSD rules")
if (nwell - template.nmos_band[1] < rule("NW.d1.dig") - 1e-6 or template.pmos_band[0] - nwell < rule("NW.c1.dig") - 1e-6
        or min(template.nwell_past_side, template.nwell_past_top - strip / 2) < rule("NW.e1.dig") - 1e-6):
    raise SystemExit("floorplan: the template's NWell does not follow the kit's digital NWell rules")
if not inner_p[1] + rule("pSD.c1") - 1e-6 <= template.psd_edge <= inner_n[0] - rule("pSD.d1") + 1e-6:
    raise SystemExit(f"floorplan: the template's pSD edge at {template.psd_edge:g} um must lie between the inner ring strips "
                     f"({inner_p[1] + rule('pSD.c1'):.2f} to {inner_n[0] - rule('pSD.d1'):.2f} um)")

# Gate contacts sit between each device and its inner ring strip and carry Via1,
# because the closed Metal1 ring lets no net out on Metal1. The ring's Metal1
# covers only the strip's contacts, so that M1.b holds at the largest devices.
contact = rule("Cnt.e") + rule("Cnt.a") / 2
pad = (rule("V1.a") / 2 + rule("V1.c1"), rule("V1.a") / 2 + rule("V1.c"))
poly = rule("Cnt.a") / 2 + rule("Cnt.d")
ring_metal = rule("Cnt.a")
needed = max(contact + poly + rule("Gat.d"), contact + pad[1] + rule("M1.b") - (strip - ring_metal) / 2)
gaps = {"NMOS": (inner_p[0] - nmos_band[1], rule("pSD.j1") + rule("pSD.c1")),
        "PMOS": (pmos_band[0] - inner_n[1], rule("pSD.i1") + rule("pSD.d1"))}
for kind, (gap, implant) in gaps.items():
    if gap < max(needed, implant) - 1e-6:
        raise SystemExit(f"floorplan: {kind} gate contacts need {max(needed, implant):.3f} um to the inner ring strip, the template leaves {gap:.3f} um")

# contacted fingers and ring clearance at the device ends
end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
pitch = GATE_LENGTH + 2 * rule("Cnt.f") + rule("Cnt.a")
side = rule("pSD.d") + rule("pSD.c1")
strap = rule("Cnt.a") / 2 + rule("M1.c1")

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("DFLAT_1_FLOORPLAN")
regions = {name: db.Region() for name in LAYERS}
drains = {}


def draw(name, x1, y1, x2, y2):
    regions[name].insert(box(x1, y1, x2, y2))


def label(text, x, y):
    shape = db.Text(text, db.Trans(round(x * 1000), round(y * 1000)))
    shape.halign = db.HAlign.HAlignCenter
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(shape)


# template frame
half = template.rail_width / 2
draw("prBoundary", 0, 0, width, height)
for y in (0.0, height):
    draw("Metal1", 0, y - half, width, y + half)
    draw("Activ", 0, y - strip / 2, width, y + strip / 2)
draw("NWell", -template.nwell_past_side, nwell, width + template.nwell_past_side, height + template.nwell_past_top)
draw("pSD", -template.psd_vss_past_side, -template.psd_vss_strip, width + template.psd_vss_past_side, template.psd_vss_strip)
draw("ThickGateOx", -template.tgo_past_side, -template.tgo_past_rail, width + template.tgo_past_side, height + template.tgo_past_rail)
digibnd = box(-template.digibnd_past_side, -template.digibnd_past_rail, width + template.digibnd_past_side, height + template.digibnd_past_rail)
psd_cuts = db.Region()
upper_psd = db.Region(box(-template.psd_past_side, template.psd_edge, width + template.psd_past_side, height - template.psd_below_top))


def ring(x1, x2, y1, y2, inner):
    """Activ and Metal1 of a closed tap ring whose clear inside runs from x1 to x2."""
    inset = (strip - ring_metal) / 2
    low, high = (y1, inner[1] - inset) if inner[1] >= y2 else (inner[0] + inset, y2)
    for x in (x1 - strip, x2):
        draw("Activ", x, y1, x + strip, y2)
        draw("Metal1", x + inset, low, x + strip - inset, high)
    draw("Activ", x1 - strip, inner[0], x2 + strip, inner[1])
    draw("Metal1", x1 - strip + inset, inner[0] + inset, x2 + strip - inset, inner[1] - inset)


def device(x1, fingers, band, gate_end, drain_left):
    """Activ, gates with their contact pads and source/drain straps of one device."""
    x2 = x1 + 2 * end + fingers * GATE_LENGTH + (fingers - 1) * (pitch - GATE_LENGTH)
    bottom, top_edge = band
    draw("Activ", x1, bottom, x2, top_edge)
    centre = top_edge + contact if gate_end == "top" else bottom - contact
    for finger in range(fingers):
        left = x1 + end + finger * pitch
        middle = left + GATE_LENGTH / 2
        if gate_end == "top":
            draw("GatPoly", left, bottom - rule("Gat.c"), left + GATE_LENGTH, centre + poly)
        else:
            draw("GatPoly", left, centre - poly, left + GATE_LENGTH, top_edge + rule("Gat.c"))
        draw("GatPoly", middle - poly, centre - poly, middle + poly, centre + poly)
        draw("Metal1", middle - pad[0], centre - pad[1], middle + pad[0], centre + pad[1])

    # drain strap stays inside the ring, source strap runs to the rail
    column = rule("Cnt.c") + rule("Cnt.a") / 2
    drain_x, source_x = (x1 + column, x2 - column) if drain_left else (x2 - column, x1 + column)
    inset = rule("Cnt.c")
    draw("Metal1", drain_x - strap, bottom + inset, drain_x + strap, top_edge - inset)
    rail = 0.0 if gate_end == "top" else height
    draw("Metal1", source_x - strap, min(rail, bottom + inset), source_x + strap, max(rail, top_edge - inset))
    drain = db.DBox(x1, bottom, x1 + end, top_edge) if drain_left else db.DBox(x2 - end, bottom, x2, top_edge)
    return x2, drain


def pair(name, x_outer, mirrored):
    """One storage pair: the NMOS stack and the precharge PMOS, drains on the outer side."""
    nmos_width = 2 * end + 2 * GATE_LENGTH + (pitch - GATE_LENGTH)
    pmos_width = 2 * end + GATE_LENGTH
    ring_width = nmos_width + 2 * (side + strip)
    if mirrored:
        nmos_x, pmos_x = x_outer - strip - side - nmos_width, x_outer - strip - side - pmos_width
    else:
        nmos_x = pmos_x = x_outer + strip + side

    nmos_end, nmos_drain = device(nmos_x, 2, nmos_band, "top", not mirrored)
    pmos_end, pmos_drain = device(pmos_x, 1, pmos_band, "bottom", not mirrored)
    ring(nmos_x - side, nmos_end + side, -strip / 2, inner_p[1], inner_p)
    ring(pmos_x - side, pmos_end + side, inner_n[0], height + strip / 2, inner_n)

    # pSD over the p+ ring, and cut around the n+ ring
    x1, x2 = nmos_x - side, nmos_end + side
    for x in (x1 - strip, x2):
        draw("pSD", x - rule("pSD.c1"), 0, x + strip + rule("pSD.c1"), inner_p[1] + rule("pSD.c1"))
    # The inner strip's pSD runs up to the template's pSD edge and merges with it, to avoid a gap under pSD.b.
    draw("pSD", x1 - strip - rule("pSD.c1"), inner_p[0] - rule("pSD.c1"), x2 + strip + rule("pSD.c1"), template.psd_edge)
    # The cut reaches pSD.b past the p+ ring's pSD, because the logic pSD above the template's edge
    # would otherwise meet that pSD at a corner where the two rings line up.
    x1, x2 = pmos_x - side, pmos_end + side
    reach = strip + rule("pSD.c1") + rule("pSD.b")
    psd_cuts.insert(box(x1 - reach, template.psd_edge, x2 + reach, height))
    draw("pSD", x1 + rule("pSD.d1"), inner_n[1] + rule("pSD.d1"), x2 - rule("pSD.d1"), height - template.psd_below_top)

    drains[name] = (nmos_drain, pmos_drain)
    label(name, (nmos_x + nmos_end) / 2, -0.8)
    return ring_width


left_edge = FIRST_RING * template.site_width
ring_width = pair("set branch", left_edge, False)
pair("reset branch", left_edge + 2 * ring_width + RING_SPACING, True)
label("input inverter", left_edge / 2, -0.8)
label("quantizer, output buffer", (left_edge + 2 * ring_width + RING_SPACING + width) / 2, -0.8)


def distance(a, b):
    dx = max(0.0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0.0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return (dx * dx + dy * dy) ** 0.5


spacing = min(distance(a, b) for a in drains["set branch"] for b in drains["reset branch"])
if spacing < DRAIN_SPACING:
    raise SystemExit(f"floorplan: branch drains are {spacing:.2f} um apart, under {DRAIN_SPACING} um")

# write the layout
regions["pSD"] += upper_psd - psd_cuts
if outside := [name for name, region in regions.items() if not (region - db.Region(digibnd)).is_empty()]:
    raise SystemExit(f"floorplan: {', '.join(outside)} reaches past DigiBnd")
psd = regions["pSD"].merged()
if not (psd.space_check(nm(rule("pSD.b"))).is_empty() and psd.width_check(nm(rule("pSD.a"))).is_empty()):
    raise SystemExit("floorplan: the drawn pSD breaks pSD.a or pSD.b")
regions["DigiBnd"].insert(digibnd)
for name, region in regions.items():
    if not region.is_empty():
        top.shapes(layout.layer(*LAYERS[name])).insert(region.merged())
GDS.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(str(GDS), options)

view = lay.LayoutView()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-color", "#ffffff")
view.load_layout(str(GDS), True)
try:
    view.load_layer_props(str(TECH / "sg13g2.lyp"))
except RuntimeError:
    view.add_missing_layers()
view.max_hier()
view.zoom_box(db.DBox(-1.0, -1.3, width + 1.0, height + 1.0))
view.save_image(str(PNG), 1800, 900)

print(f"{width:g} x {height:g} um, Wn {template.ring_nmos_max:g} um, Wp {template.ring_pmos_max:g} um, "
      f"gate contact gaps {gaps['NMOS'][0]:.2f} and {gaps['PMOS'][0]:.2f} um against {needed:.3f} um, drains {spacing:.2f} um apart")
print(f"wrote {GDS.relative_to(ROOT)} and {PNG.relative_to(ROOT)}")
