import klayout.db as db

from crivet.layout import Cell, box, nm

SITES = 82
STRIP = 0.30
RING_GAP = 0.21
CONTACT_PITCH = 0.60
WIRE = 0.20
VIA = 0.19

# ring interiors: a branch holds the keeper's 2.68 um Activ with 0.21 um to each side strip
BRANCH_INSIDE = 3.11
QUANTIZER_INSIDE = 9.02
SET_RING = 5.79

# buffers, each pair about a shared source: the narrow pair at the cell's edge, the wide drivers of CLKI and DB,
# then the DI inverter alone; sizes are NMOS and PMOS widths
NARROW = (0.5, 1.5)
WIDE = (1.0, 3.0)
CLOCK_PAIR = 1.09
DRIVER_PAIR = 3.26
DATA_INVERTER = 5.015
PIN_ROW = 1.85
# low enough for a gate contact under the wide PMOS (Cnt.e)
LINK_ROW = 3.30
# the DI drain's via stays under the DB track, which crosses it
DI_VIA = 5.40

# filter capacitor: three 1.5/2.0 um fingers
CAP_FINGERS = 3
CAP_WIDTH = 7.44

# ring bands, y from the VSS boundary
STACK = (1.45, 1.75)
INNER_P = (2.23, 2.53)
INNER_N = (3.01, 3.31)
PMOS_BOTTOM = 3.90
NMOS_GATE = 1.97
PMOS_GATE = 3.68
PRECHARGE_ROW = 4.15
STRAP_VIA = 4.40
KEEPER_TOP = 6.56
# each keeper's gate contact sits on the track of the other line
KEEPER_GATE = {"set": 5.10, "reset": 5.55}
GATE_BAR = 2.30

# the quantizer: hold stacks either side of the NAND2 pull-downs, ten pull-up fingers above
QUANTIZER_PULLUP_W = 2.45
HOLD_OFFSET = 3.10
BRIDGE = 0.73
RQ_LINK = 1.35
# CLKH runs just clear of the Metal2 that a block's Via1 arrays put on the VSS rail, and the bottom band's
# vias sit above CLKH
BAND_VIA = 0.925

# output inverter over the reset capacitor, its NMOS in a notch of the NWell
# NMOS poly clear of the capacitor's bar, PMOS pSD 0.40 um clear of the NMOS gate (pSD.j1)
OUTPUT_NMOS = 2.82
OUTPUT_PMOS = 4.62
OUTPUT_GATE = 4.22
NWELL_SPACE = 0.31
NWELL_PAST_RING = 0.24

# Metal2 tracks; CLKI runs on Metal1 between the rings' inner strips, and over the quantizer on the highest track
# that a via can reach beside the rail, with DB between it and the lines, because its edges coupled into both
# lines cost the margin most
TRACKS = {"clkh": 0.46, "di": 0.90, "sq": 1.40, "cap": 2.30, "line": 3.40, "bus": 4.60, "clkh_lane": 4.60, "rb": 5.10,
          "sb": 5.55, "db": 6.03, "clki": 6.45}
CHANNEL = 2.77


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.rect(layer, x1, y1, x2, y2)

    def metal2(self, *points):
        """A Metal2 wire through Manhattan points, with square ends."""
        half = WIRE / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect("Metal2", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def metal1(self, *points, width=0.20):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.rect("Metal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, lower="h", upper="h"):
        """Via1 with its Metal1 and Metal2 pads, each long in x (h) or in y (v)."""
        half = VIA / 2
        self.rect("Via1", x - half, y - half, x + half, y + half)
        long, short = half + 0.05, half + 0.01
        self.rect("Metal1", *((x - long, y - short, x + long, y + short) if lower == "h" else (x - short, y - long, x + short, y + long)))
        short = half + 0.005
        self.rect("Metal2", *((x - long, y - short, x + long, y + short) if upper == "h" else (x - short, y - long, x + short, y + long)))

    def gate(self, x, y, finger, toward):
        """A gate contact beside the Activ edge, with its finger run out to the pad."""
        self.rect("GatPoly", finger[0], toward, finger[1], y + (0.15 if y > toward else -0.15))
        self.cell.poly_contact(x, y)

    def pad(self, x, y, width=0.43, height=0.21):
        self.rect("Metal1", x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def name(self, text, x, y):
        """A net label on Metal2, because the LEF writer takes every Metal1 label for a port."""
        self.cell.top.shapes(self.cell.layer("Metal2.label")).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def node(self, text, x, y, width, height, upper="h"):
        """A labelled via on a net with no Metal2 of its own, its Metal2 pad grown to the least area (M2.d)."""
        self.via(x, y, upper=upper)
        self.rect("Metal2", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.name(text, x, y)

    def strap(self, x, y1, y2, width=0.26):
        self.rect("Metal1", x - width / 2, y1, x + width / 2, y2)

    def contacts(self, x1, y1, x2, y2):
        """Contacts along a ring strip from one end to the other, no further apart than the pitch."""
        length = max(abs(x2 - x1), abs(y2 - y1))
        count = max(1, int(length / CONTACT_PITCH + 0.999))
        for k in range(count + 1):
            self.cell.contact(snap(x1 + (x2 - x1) * k / count), snap(y1 + (y2 - y1) * k / count))

    def gate_via(self, x, y, finger, toward):
        """A contacted gate with a Metal1 pad of the least area and a Via1 up to Metal2."""
        self.gate(x, y, finger, toward)
        self.pad(x, y)
        self.via(x, y, upper="v")


def side_start(template, x, y):
    """First contact of a ring side strip that meets a tie strip at y, clear of the tie contacts."""
    near = min(abs(x - grid) for grid in template.contacts(x + 1.0))
    if near < 0.005:
        return y
    return y + 0.34 if y == 0 else y - 0.34


def ring(drawing, template, x, kind, inside):
    """A closed tap ring between the tie strip and the inner strip, covered by Metal1 over its contacts."""
    width = inside + 2 * STRIP
    left, right = x + STRIP / 2, x + width - STRIP / 2
    if kind == "p":
        tie, inner = 0.0, INNER_P
        strip_y = (inner[0] + inner[1]) / 2
        drawing.rect("Activ", x, -STRIP / 2, x + STRIP, inner[1])
        drawing.rect("Activ", x + width - STRIP, -STRIP / 2, x + width, inner[1])
        drawing.rect("Activ", x, inner[0], x + width, inner[1])
        for side in (x, x + width - STRIP):
            drawing.rect("pSD", side - 0.03, -template.psd_vss_strip, side + STRIP + 0.03, inner[1] + 0.03)
        drawing.rect("pSD", x - 0.03, inner[0] - 0.03, x + width + 0.03, template.psd_edge)
    else:
        tie, inner = template.height, INNER_N
        strip_y = (inner[0] + inner[1]) / 2
        drawing.rect("Activ", x, inner[0], x + STRIP, tie + STRIP / 2)
        drawing.rect("Activ", x + width - STRIP, inner[0], x + width, tie + STRIP / 2)
        drawing.rect("Activ", x, inner[0], x + width, inner[1])
        drawing.rect("pSD", x + STRIP + 0.03, inner[1] + 0.03, x + width - STRIP - 0.03, tie - template.psd_below_top)

    # the corner pads are long in x only, so that a Metal1 wire can pass between the two inner strips
    half = 0.08
    for column in (left, right):
        drawing.contacts(column, side_start(template, column, tie), column, strip_y)
        drawing.rect("Metal1", column - half, min(tie, strip_y), column + half, max(tie, strip_y))
        drawing.rect("Metal1", column - 0.13, strip_y - half, column + 0.13, strip_y + half)
    drawing.contacts(left, strip_y, right, strip_y)
    drawing.rect("Metal1", left, strip_y - half, right, strip_y + half)


def notch(cell, boxes):
    """Cuts boxes out of the template's NWell, for NMOS placed above the logic band."""
    layer = cell.layer("NWell")
    nwell = db.Region(cell.top.shapes(layer))
    for corners in boxes:
        nwell -= db.Region(box(*corners))
    cell.top.shapes(layer).clear()
    cell.top.shapes(layer).insert(nwell.merged())


def draw(template=None):
    cell = Cell("DFLAT_1", SITES, template)
    t = cell.template
    drawing = Drawing(cell)

    branch_width = BRANCH_INSIDE + 2 * STRIP
    quantizer_width = QUANTIZER_INSIDE + 2 * STRIP
    set_ring = SET_RING
    set_cap = set_ring + branch_width + RING_GAP
    quantizer_ring = set_cap + CAP_WIDTH + RING_GAP
    reset_cap = quantizer_ring + quantizer_width + RING_GAP
    reset_ring = reset_cap + CAP_WIDTH + RING_GAP
    set_centre = set_ring + branch_width / 2
    quantizer = quantizer_ring + quantizer_width / 2
    reset_centre = reset_ring + branch_width / 2
    output = quantizer_ring + quantizer_width + NWELL_PAST_RING + NWELL_SPACE + 0.565

    # no band pSD around the PMOS rings, nor over the output inverter, which brings its own
    cuts = [(ring_x - 0.34, t.psd_edge, ring_x + width + 0.34, t.height)
            for ring_x, width in ((set_ring, branch_width), (reset_ring, branch_width))]
    cuts.append((quantizer_ring - 0.34, t.psd_edge, output + 0.415 + 0.98 + 0.18, t.height))
    cell.frame(psd_cuts=cuts)
    for x, inside in ((set_ring, BRANCH_INSIDE), (quantizer_ring, QUANTIZER_INSIDE), (reset_ring, BRANCH_INSIDE)):
        ring(drawing, t, x, "p", inside)
        ring(drawing, t, x, "n", inside)

    channel, clkh, db_drain, di = buffers(drawing, t)
    branch(drawing, t, set_centre, "set")
    branch(drawing, t, reset_centre, "reset")
    set_bar = capacitor(drawing, t, set_cap, "set")
    reset_bar = capacitor(drawing, t, reset_cap, "reset")
    quantizer_block(drawing, t, quantizer)
    output_gate = output_inverter(drawing, t, output, quantizer_ring + quantizer_width, reset_cap + 0.15)

    # Long runs cross the rings and the output inverter on Metal2 and the capacitors' empty PMOS band on Metal1,
    # with their hops at the ends, so that the vertical Metal2 tracks over the capacitors stay free.
    sb_drain, rb_drain = set_centre + 1.08, reset_centre - 1.08
    hop_set, clkh_up = set_cap - RING_GAP + 0.32, set_cap - RING_GAP + 0.80
    clock_up, clkh_down, sb_up, rb_in = (quantizer_ring - 2.2, quantizer_ring - 1.7, quantizer_ring - 1.2,
                                         quantizer_ring - 0.7)
    hop_out = output + 1.75
    clock_down, hop_reset = hop_out + 0.5, reset_ring - 0.32

    # SB: to its capacitor bar, into the quantizer, and across to the reset keeper
    drawing.metal2((sb_drain, TRACKS["cap"]), (hop_set, TRACKS["cap"]))
    hop(drawing, hop_set, set_bar, TRACKS["cap"], end_via=False)
    drawing.metal2((sb_drain, TRACKS["line"]), (hop_set, TRACKS["line"]))
    hop(drawing, hop_set, sb_up, TRACKS["line"])
    drawing.metal2((sb_up, TRACKS["line"]), (quantizer - 3.735, TRACKS["line"]), (quantizer - 3.735, PMOS_GATE))
    drawing.metal2((sb_up, TRACKS["line"]), (sb_up, TRACKS["sb"]), (hop_out, TRACKS["sb"]))
    hop(drawing, hop_out, hop_reset, TRACKS["sb"])
    drawing.metal2((hop_reset, TRACKS["sb"]), (reset_centre - 0.5, TRACKS["sb"]))

    # RB: the same from the right, across to the set keeper on its own track
    drawing.metal2((rb_drain, TRACKS["cap"]), (hop_reset, TRACKS["cap"]))
    hop(drawing, hop_reset, reset_bar, TRACKS["cap"], end_via=False)
    drawing.metal2((rb_drain, TRACKS["line"]), (hop_reset, TRACKS["line"]))
    hop(drawing, hop_reset, hop_out, TRACKS["line"])
    drawing.metal2((hop_out, TRACKS["line"]), (quantizer + 3.735, TRACKS["line"]), (quantizer + 3.735, PMOS_GATE))
    drawing.metal2((hop_out, TRACKS["line"]), (hop_out, TRACKS["rb"]), (rb_in, TRACKS["rb"]))
    hop(drawing, rb_in, hop_set, TRACKS["rb"])
    drawing.metal2((hop_set, TRACKS["rb"]), (set_centre + 0.5, TRACKS["rb"]))

    # CLKI: Metal1 between the inner strips from the CLKH inverter's gate to each branch, Metal2 over the quantizer
    drawing.rect("Metal1", channel, CHANNEL - 0.10, clock_up, CHANNEL + 0.10)
    drawing.rect("Metal1", clock_down, CHANNEL - 0.10, reset_centre + 0.54 + 0.145, CHANNEL + 0.10)
    for x in (clock_up, clock_down):
        drawing.via(x, CHANNEL)
    drawing.metal2((clock_up, CHANNEL), (clock_up, TRACKS["clki"]), (clock_down, TRACKS["clki"]), (clock_down, CHANNEL))
    drawing.name("CLKI", clock_up, 4.0)

    # DI under the set branch's clock gate to its data gate; DB over the top and down through the reset branch
    drawing.metal2((di, TRACKS["di"]), (set_centre + 0.54, TRACKS["di"]), (set_centre + 0.54, NMOS_GATE))
    drawing.metal2((db_drain, TRACKS["db"]), (hop_set, TRACKS["db"]))
    hop(drawing, hop_set, rb_in, TRACKS["db"])
    drawing.metal2((rb_in, TRACKS["db"]), (hop_out, TRACKS["db"]))
    hop(drawing, hop_out, hop_reset, TRACKS["db"])
    drawing.metal2((hop_reset, TRACKS["db"]), (reset_centre - 0.05, TRACKS["db"]), (reset_centre - 0.05, 2.2),
                   (reset_centre - 0.54, 2.2), (reset_centre - 0.54, NMOS_GATE))
    drawing.name("DB", reset_centre - 0.05, 4.8)

    # CLKH under the set branch, over the set capacitor, and under the quantizer to both hold stacks
    drawing.metal2((clkh, TRACKS["clkh"]), (clkh_up, TRACKS["clkh"]), (clkh_up, TRACKS["clkh_lane"]))
    hop(drawing, clkh_up, clkh_down, TRACKS["clkh_lane"])
    drawing.metal2((clkh_down, TRACKS["clkh_lane"]), (clkh_down, TRACKS["clkh"]), (quantizer + 3.515, TRACKS["clkh"]))
    drawing.name("CLKH", clkh_down, 1.0)

    # RQ from the quantizer's pull-up drains to the output gate
    drawing.metal2((quantizer + 4.15, TRACKS["bus"]), (output_gate, TRACKS["bus"]), (output_gate, OUTPUT_GATE))
    return cell


def hop(drawing, x1, x2, y, end_via=True):
    """A Metal1 run at y from a Via1 at x1 to one at x2 (or to a Metal1 contact pad at x2)."""
    drawing.via(x1, y)
    if end_via:
        drawing.via(x2, y)
    drawing.rect("Metal1", min(x1, x2) - 0.145, y - 0.10, max(x1, x2) + 0.145, y + 0.10)


def inverters(drawing, template, centre, size, fingers, source):
    """NMOS and PMOS of one inverter or of a pair about a shared source, each finger's gate run across the band and
    the source column strapped to both rails. Returns the NMOS and the PMOS."""
    cell = drawing.cell
    nmos = cell.device("sg13_hv_nmos", size[0], 0.45, fingers, centre, template.nmos_band[0])
    pmos = cell.device("sg13_hv_pmos", size[1], 0.45, fingers, centre, template.pmos_band[1], anchor="top")
    column = nmos.columns[source]
    drawing.strap(column, 0, nmos.top - 0.07)
    drawing.strap(column, pmos.bottom + 0.07, template.height)
    for finger in nmos.gates:
        drawing.rect("GatPoly", finger[0], nmos.top, finger[1], pmos.bottom)
    return nmos, pmos


def middle(device):
    return (device.top + device.bottom) / 2


def buffers(drawing, template):
    """CLK to CLKB and CLKI to CLKH on the narrow pair at the cell's edge, CLKB to CLKI and D to DB on the wide pair,
    DB to DI alone, and the D and CLK pins. Returns the x where the CLKI channel starts and of the CLKH, DB and DI
    drains."""
    cell = drawing.cell
    clock_n, clock_p = inverters(drawing, template, CLOCK_PAIR, NARROW, 2, 1)
    driver_n, driver_p = inverters(drawing, template, DRIVER_PAIR, WIDE, 2, 1)
    data_n, _ = inverters(drawing, template, DATA_INVERTER, NARROW, 1, 0)
    clkb, _, clkh = clock_n.columns
    clki, _, db_drain = driver_n.columns
    di = data_n.columns[1]

    # CLKB joined on Metal1 at the edge, which keeps Metal2 off the edge's tracks, and over to the CLKI driver's gate
    drawing.strap(clkb, clock_n.bottom + 0.07, clock_p.top - 0.07)
    link = driver_n.gates[0][1] - 0.15
    cell.poly_contact(link, LINK_ROW)
    drawing.pad(link, LINK_ROW)
    drawing.metal1((clkb, LINK_ROW), (link, LINK_ROW))
    drawing.node("CLKB", link, LINK_ROW, 0.21, 0.69, upper="v")

    # CLKI: the NMOS drain up to the channel on Metal1 and over the CLKB link to the PMOS drain on Metal2; the
    # channel starts at the CLKH inverter's gate
    drawing.strap(clki, driver_n.bottom + 0.07, CHANNEL + 0.10)
    for device in (driver_n, driver_p):
        drawing.via(clki, middle(device), upper="v")
    drawing.metal2((clki, middle(driver_n)), (clki, middle(driver_p)))
    channel = (clock_n.gates[1][0] + clock_n.gates[1][1]) / 2
    cell.poly_contact(channel, CHANNEL)
    drawing.pad(channel, CHANNEL)

    # CLKH drains joined on Metal2, down to its track
    for device in (clock_n, clock_p):
        drawing.via(clkh, middle(device), upper="v")
    drawing.metal2((clkh, middle(clock_p)), (clkh, TRACKS["clkh"]))

    # DB up to its track, and across to the DI inverter's gate
    drawing.via(db_drain, BAND_VIA, upper="v")
    drawing.via(db_drain, middle(driver_p), upper="v")
    drawing.metal2((db_drain, BAND_VIA), (db_drain, TRACKS["db"]))
    link = (data_n.gates[0][0] + data_n.gates[0][1]) / 2
    cell.poly_contact(link, LINK_ROW)
    hop(drawing, db_drain, link, LINK_ROW, end_via=False)

    # DI drains joined on Metal2, down to its track
    drawing.via(di, BAND_VIA, upper="v")
    drawing.via(di, DI_VIA, upper="v")
    drawing.metal2((di, DI_VIA), (di, TRACKS["di"]))
    drawing.name("DI", di, 3.0)

    # each pin holds at least a track pitch where a router's Via1 clears the drains' Metal2, wherever the cell sits
    clock_x = clock_n.gates[0][1] - 0.15
    data_x = driver_n.gates[1][0] + 0.15
    for x in (clock_x, data_x):
        cell.poly_contact(x, PIN_ROW)
    cell.pin("CLK", clock_x - 0.18, PIN_ROW - 0.15, clock_x + 0.53, PIN_ROW + 0.15)
    cell.pin("D", data_x - 0.53, PIN_ROW - 0.15, data_x + 0.18, PIN_ROW + 0.15)
    return channel, clkh, db_drain, di


def branch(drawing, template, centre, name):
    """One storage pair in its rings: the stack under the precharge PMOS with the keeper stacked above it.
    The line's side faces the branch's capacitor (right for set, left for reset)."""
    cell = drawing.cell
    side = 1 if name == "set" else -1
    line = "SB" if name == "set" else "RB"
    stack = cell.device("sg13_hv_nmos", 0.3, 0.7, 2, centre, STACK[0])
    low, middle, high = stack.columns
    source, drain = (low, high) if side > 0 else (high, low)
    left_gate, right_gate = stack.gates
    clock_gate, data_gate = (left_gate, right_gate) if side > 0 else (right_gate, left_gate)
    drawing.strap(source, 0, STACK[1] - 0.07)
    drawing.rect("Metal1", middle - 0.13, 1.30, middle + 0.13, STACK[1] - 0.07)
    drawing.rect("Metal1", drain - 0.155, STACK[0], drain + 0.155, STACK[1])
    drawing.via(drain, 1.6, lower="h", upper="v")
    for finger in (clock_gate, data_gate):
        drawing.gate_via(centre + (0.54 if finger == right_gate else -0.54), NMOS_GATE, finger, STACK[1])
    drawing.node("XS" if name == "set" else "XR", middle, 1.56, 0.30, 0.49, upper="v")

    # precharge at the bottom of the PMOS band, keeper at its top, drains on the line's side
    precharge = cell.device("sg13_hv_pmos", 0.5, 0.45, 1, centre, PMOS_BOTTOM)
    keeper = cell.device("sg13_hv_pmos", 0.3, 2.0, 1, centre, KEEPER_TOP, anchor="top")
    supply_side = -side
    supply_column = centre + supply_side * 1.19
    line_column = centre + side * 1.19
    for column, near in ((supply_column, centre + supply_side * 0.415), (line_column, centre + side * 0.415)):
        drawing.rect("Metal1", min(column, near) - 0.13, PRECHARGE_ROW - 0.13, max(column, near) + 0.13, PRECHARGE_ROW + 0.13)
    drawing.strap(supply_column, PRECHARGE_ROW - 0.13, template.height)
    drawing.strap(line_column, PRECHARGE_ROW - 0.13, keeper.top - 0.07)

    # CLKI at the precharge gate, beside the supply, and the other line at the keeper gate, beside the line
    clock_x = centre - side * 0.54
    finger = precharge.gates[0]
    drawing.rect("GatPoly", min(clock_x - 0.15, finger[0]), PMOS_GATE - 0.15, max(clock_x + 0.15, finger[1]), PMOS_GATE + 0.15)
    drawing.rect("GatPoly", finger[0], PMOS_GATE, finger[1], PMOS_BOTTOM)
    cell.poly_contact(clock_x, PMOS_GATE)
    drawing.pad(clock_x, PMOS_GATE)
    drawing.via(clock_x, PMOS_GATE, upper="v")
    keeper_x, keeper_y = centre + side * 0.5, KEEPER_GATE[name]
    drawing.rect("GatPoly", keeper_x - 0.15, keeper_y - 0.15, keeper_x + 0.15, keeper.bottom)
    cell.poly_contact(keeper_x, keeper_y)
    drawing.pad(keeper_x, keeper_y)
    drawing.via(keeper_x, keeper_y, upper="v")

    # CLKI from the Metal1 channel to both gates; the line from the stack drain to the PMOS drains
    drawing.metal2((clock_x, NMOS_GATE), (clock_x, PMOS_GATE))
    drawing.via(clock_x, CHANNEL)
    drawing.metal2((drain, 1.6), (drain, STRAP_VIA), (line_column, STRAP_VIA))
    drawing.via(line_column, STRAP_VIA, lower="v")
    drawing.name(line, drain, 3.0)


def capacitor(drawing, template, x, line):
    """A filter capacitor of three fingers, VSS on every diffusion, its gates joined by a poly bar contacted at
    the branch's end. Returns the x of the bar contact."""
    cell = drawing.cell
    capacitor = cell.device("sg13_hv_nmos", 1.5, 2.0, CAP_FINGERS, x + CAP_WIDTH / 2, template.nmos_band[0])
    for column in capacitor.columns:
        drawing.strap(column, 0, capacitor.top - 0.07)
    drawing.rect("GatPoly", capacitor.gates[0][0], GATE_BAR - 0.15, capacitor.gates[-1][1], GATE_BAR + 0.15)
    contact = capacitor.gates[0][0] + 0.35 if line == "set" else capacitor.gates[-1][1] - 0.35
    cell.contact(contact, GATE_BAR)
    drawing.pad(contact, GATE_BAR)
    return contact


def quantizer_block(drawing, template, centre):
    """Cross-coupled NAND2 pair and its CLKH hold stacks inside one pair of rings. NMOS from the left: hold stack
    of SQ (VSS, N3, SQ), the NAND2 pull-downs (SQ, N1, VSS, N2, RQ) and the hold stack of RQ (RQ, N4, VSS). PMOS:
    ten fingers, SQ on the left (four gated by SB, one by RQ), RQ on the right (one by SQ, four by RB)."""
    cell = drawing.cell
    top = template.height
    base = template.nmos_band[0]
    hold_sq = cell.device("sg13_hv_nmos", 1.0, 0.45, 2, centre - HOLD_OFFSET, base)
    nand = cell.device("sg13_hv_nmos", 0.3, 0.5, 4, centre, base)
    hold_rq = cell.device("sg13_hv_nmos", 1.0, 0.45, 2, centre + HOLD_OFFSET, base)
    pullups = cell.device("sg13_hv_pmos", QUANTIZER_PULLUP_W, 0.45, 10, centre, KEEPER_TOP, anchor="top")

    # NMOS supplies and drain bridges across the Activ gaps
    for column in (hold_sq.columns[0], nand.columns[2], hold_rq.columns[2]):
        drawing.strap(column, 0, base + 0.23)
    drawing.rect("Metal1", hold_sq.columns[2] - 0.13, BRIDGE - 0.11, nand.columns[0] + 0.13, BRIDGE + 0.11)
    drawing.rect("Metal1", nand.columns[4] - 0.13, BRIDGE - 0.11, hold_rq.columns[0] + 0.13, BRIDGE + 0.11)

    # NMOS gates, each with its via: CLKH, RQ | SB, RQ, SQ, RB | SQ, CLKH
    gates = {}
    for label, device, index in (("clkh_left", hold_sq, 0), ("rq_hold", hold_sq, 1), ("sb", nand, 0), ("rq", nand, 1),
                                 ("sq", nand, 2), ("rb", nand, 3), ("sq_hold", hold_rq, 0), ("clkh_right", hold_rq, 1)):
        finger = device.gates[index]
        x = snap((finger[0] + finger[1]) / 2)
        if label in ("rq", "sq"):
            x = centre + (-0.43 if label == "rq" else 0.43)
        elif label in ("sb", "rb"):
            x = centre + (-1.28 if label == "sb" else 1.28)
        drawing.gate_via(x, NMOS_GATE, finger, device.top)
        gates[label] = x

    # PMOS: VDD up to the rail, SB and RB bars under their fingers, RQ and SQ gates in the middle
    columns = pullups.columns
    for column in columns[1::2]:
        drawing.strap(column, pullups.top - 0.07, top)
    for fingers, ends in ((pullups.gates[0:4], (centre - 3.735, centre - 1.28)), (pullups.gates[6:10], (centre + 1.28, centre + 3.735))):
        drawing.rect("GatPoly", fingers[0][0], PMOS_GATE - 0.15, fingers[-1][1], PMOS_GATE + 0.15)
        for finger in fingers:
            drawing.rect("GatPoly", finger[0], PMOS_GATE, finger[1], pullups.bottom)
        for x in ends:
            cell.contact(x, PMOS_GATE)
            drawing.pad(x, PMOS_GATE)
            drawing.via(x, PMOS_GATE, upper="v")
    for finger, x in ((pullups.gates[4], centre - 0.43), (pullups.gates[5], centre + 0.43)):
        drawing.gate_via(x, PMOS_GATE, finger, pullups.bottom)

    # SB and RB from the PMOS bars down to the NAND2 pull-downs
    drawing.metal2((centre - 1.28, PMOS_GATE), (centre - 1.28, NMOS_GATE))
    drawing.metal2((centre + 1.28, PMOS_GATE), (centre + 1.28, NMOS_GATE))

    # SQ: pull-up drains on a bus, down the left to the drain bridge, across to the cross-coupled gates
    for column in columns[0:5:2]:
        drawing.via(column, TRACKS["bus"])
    drawing.metal2((columns[0], TRACKS["bus"]), (columns[4], TRACKS["bus"]))
    drawing.via(centre - 2.0, BAND_VIA, upper="v")
    drawing.metal2((centre - 2.0, BAND_VIA), (centre - 2.0, TRACKS["bus"]))
    drawing.metal2((centre - 2.0, TRACKS["sq"]), (centre + 0.43, TRACKS["sq"]), (centre + 0.43, PMOS_GATE))
    drawing.name("SQ", centre - 2.0, 3.0)

    # RQ: the same on the right, and on Metal1 over the pull-downs to the RQ gates left of the middle
    for column in columns[6::2]:
        drawing.via(column, TRACKS["bus"])
    drawing.metal2((columns[6], TRACKS["bus"]), (columns[10], TRACKS["bus"]))
    drawing.via(centre + 2.0, BAND_VIA, upper="v")
    drawing.metal2((centre + 2.0, BAND_VIA), (centre + 2.0, TRACKS["bus"]))
    drawing.metal2((centre - 0.43, NMOS_GATE), (centre - 0.43, PMOS_GATE))
    drawing.strap(nand.columns[4], BRIDGE, RQ_LINK + 0.08, width=0.26)
    drawing.rect("Metal1", centre - 0.43 - 0.13, RQ_LINK - 0.08, nand.columns[4] + 0.13, RQ_LINK + 0.08)
    drawing.strap(centre - 0.43, RQ_LINK - 0.08, NMOS_GATE, width=0.26)
    drawing.name("RQ", centre + 2.0, 3.0)

    # the far hold gates cross the other node's riser on Metal1 between the inner strips
    for near, far in ((centre - 0.43, gates["rq_hold"]), (centre + 0.43, gates["sq_hold"])):
        drawing.via(near, CHANNEL)
        drawing.via(far, CHANNEL)
        drawing.rect("Metal1", min(near, far) - 0.145, CHANNEL - 0.105, max(near, far) + 0.145, CHANNEL + 0.105)
        drawing.metal2((far, NMOS_GATE), (far, CHANNEL))

    # CLKH up from its track to both hold stacks
    for label in ("clkh_left", "clkh_right"):
        drawing.metal2((gates[label], TRACKS["clkh"]), (gates[label], NMOS_GATE))

    # labels of the stack nodes, on narrow Metal2 pads clear of the CLKH risers
    for text, x in (("N1", nand.columns[1]), ("N2", nand.columns[3])):
        drawing.pad(x, BRIDGE)
        drawing.node(text, x, BAND_VIA, 0.49, 0.30)
    for text, x in (("N3", hold_sq.columns[1]), ("N4", hold_rq.columns[1])):
        drawing.via(x, 1.14, upper="v")
        drawing.rect("Metal2", x - 0.10, 0.78, x + 0.10, 1.50)
        drawing.name(text, x, 1.14)


def output_inverter(drawing, template, centre, ring_right, capacitor_strap):
    """Q from RQ over the reset capacitor: the NMOS in a notch of the NWell, the PMOS two fingers above it with
    its middle drain over the NMOS drain. Returns the x of the gate contact."""
    cell = drawing.cell
    nmos = cell.device("sg13_hv_nmos", 1.0, 0.45, 1, centre, OUTPUT_NMOS)
    source, drain = nmos.columns
    pmos = cell.device("sg13_hv_pmos", 1.5, 0.45, 2, drain, OUTPUT_PMOS)
    notch(cell, [(ring_right + NWELL_PAST_RING, template.nwell_edge, nmos.activ.right + NWELL_SPACE, nmos.top + NWELL_SPACE)])
    # the generator's pSD steps in at the ends, which leaves a notch against the band pSD beside it
    drawing.rect("pSD", pmos.activ.left - 0.18, pmos.bottom - 0.40, pmos.activ.right + 0.18, pmos.top + 0.40)

    # VSS down to the capacitor's first strap, VDD up to the rail, Q on one strap between the drains
    drawing.strap(source, 0, nmos.top - 0.07)
    drawing.rect("Metal1", capacitor_strap - 0.13, 0, source + 0.13, template.nmos_band[0] + 1.5 - 0.07)
    for column in (pmos.columns[0], pmos.columns[2]):
        drawing.strap(column, pmos.top - 0.07, template.height)
    drawing.strap(drain, nmos.bottom + 0.07, pmos.top - 0.07)

    # one poly bar joins the NMOS finger and both PMOS fingers, contacted beside the Q strap
    finger = nmos.gates[0]
    drawing.rect("GatPoly", finger[0], nmos.top, finger[1], pmos.bottom)
    gate_x = source + 0.04
    drawing.rect("GatPoly", gate_x - 0.15, OUTPUT_GATE - 0.15, pmos.gates[-1][1], OUTPUT_GATE + 0.15)
    for upper in pmos.gates:
        drawing.rect("GatPoly", upper[0], OUTPUT_GATE, upper[1], pmos.bottom)
    cell.poly_contact(gate_x, OUTPUT_GATE)
    drawing.pad(gate_x, OUTPUT_GATE)
    drawing.via(gate_x, OUTPUT_GATE, upper="v")
    # the pin reaches below the NMOS, so that a via on it keeps its Metal2 clear of the RB track
    cell.pin("Q", drain - template.pin_min_width / 2, nmos.bottom - 0.20, drain + template.pin_min_width / 2,
             nmos.bottom + 0.13)
    return gate_x
