import klayout.db as db

from crivet.layout import Cell, box, nm

SITES = 77
STRIP = 0.30
RING_GAP = 0.21
RING_INSIDE = 3.09
RING_WIDTH = RING_INSIDE + 2 * STRIP
CONTACT_PITCH = 0.60
WIRE = 0.20
VIA = 0.19

# Activ of a filter capacitor (four 2.0 um fingers) and half the quantizer's NMOS row
CAP_WIDTH = 9.82
QUANTIZER_HALF = 1.91

# ring bands, y from the VSS boundary
STACK = (1.45, 1.75)
INNER_P = (2.23, 2.53)
INNER_N = (3.01, 3.31)
PMOS_BOTTOM = 3.90
NMOS_GATE = 1.97
PMOS_GATE = 3.68

# logic bands
GATE_BAR = 2.30
QUANTIZER_N = (0.58, 0.88)
QUANTIZER_P = 3.08

# Metal2 tracks, CLK kept off the lines by a VDD shield
TRACKS = {"low": 1.0, "drain": 2.7, "set": 3.87, "reset": 4.52, "shield": 4.94, "clock": 5.36, "output": 5.78, "inverse": 6.48}

VIA_COLUMN = 2.50
SET_RING = 2.81
SQ_TRACK = 3.45

# second line-gated pull-ups of the quantizer, two fingers each over the filter capacitors
PULLUP_W = 3.4
# half the Activ width of a two-finger device
PULLUP_HALF = 0.98
PULLUP_GAP = 0.40
# Activ of the reset one from the hold block's CLK strap: Metal1 space to its supply column, and NW.c1.dig to the notch
PULLUP_CLEAR = 0.70
PULLUP_SQ = 2.85

# hold devices over the reset capacitor, in a notch of the NWell
HOLD_BOTTOM = 2.88
HOLD_GATE = 4.10
HOLD_PMOS = 4.18
HOLD_CLOCK = 3.78
CLOCKB_RAIL = 6.405
NWELL_SPACE = 0.31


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
            self.cell.contact(round(x1 + (x2 - x1) * k / count, 3), round(y1 + (y2 - y1) * k / count, 3))


def side_start(template, x, y):
    """First contact of a ring side strip that meets a tie strip at y, clear of the tie contacts."""
    near = min(abs(x - grid) for grid in template.contacts(x + 1.0))
    if near < 0.005:
        return y
    return y + 0.34 if y == 0 else y - 0.34


def ring(drawing, template, x, kind):
    """A closed tap ring between the tie strip and the inner strip, covered by Metal1 over its contacts."""
    left, right = x + STRIP / 2, x + RING_WIDTH - STRIP / 2
    if kind == "p":
        tie, inner = 0.0, INNER_P
        strip_y = (inner[0] + inner[1]) / 2
        drawing.rect("Activ", x, -STRIP / 2, x + STRIP, inner[1])
        drawing.rect("Activ", x + RING_WIDTH - STRIP, -STRIP / 2, x + RING_WIDTH, inner[1])
        drawing.rect("Activ", x, inner[0], x + RING_WIDTH, inner[1])
        for side in (x, x + RING_WIDTH - STRIP):
            drawing.rect("pSD", side - 0.03, -template.psd_vss_strip, side + STRIP + 0.03, inner[1] + 0.03)
        drawing.rect("pSD", x - 0.03, inner[0] - 0.03, x + RING_WIDTH + 0.03, template.psd_edge)
    else:
        tie, inner = template.height, INNER_N
        strip_y = (inner[0] + inner[1]) / 2
        drawing.rect("Activ", x, inner[0], x + STRIP, tie + STRIP / 2)
        drawing.rect("Activ", x + RING_WIDTH - STRIP, inner[0], x + RING_WIDTH, tie + STRIP / 2)
        drawing.rect("Activ", x, inner[0], x + RING_WIDTH, inner[1])
        drawing.rect("pSD", x + STRIP + 0.03, inner[1] + 0.03, x + RING_WIDTH - STRIP - 0.03, tie - template.psd_below_top)

    half = 0.08
    for column in (left, right):
        drawing.contacts(column, side_start(template, column, tie), column, strip_y)
        drawing.rect("Metal1", column - half, min(tie, strip_y), column + half, max(tie, strip_y))
        drawing.rect("Metal1", column - 0.13, strip_y - 0.13, column + 0.13, strip_y + 0.13)
    drawing.contacts(left, strip_y, right, strip_y)
    drawing.rect("Metal1", left, strip_y - half, right, strip_y + half)


def draw(template=None):
    cell = Cell("DFLAT_1", SITES, template)
    t = cell.template
    top = t.height
    drawing = Drawing(cell)

    set_ring = SET_RING
    set_centre = set_ring + RING_WIDTH / 2
    set_cap = set_ring + RING_WIDTH + RING_GAP
    quantizer = set_cap + CAP_WIDTH + RING_GAP + QUANTIZER_HALF
    reset_cap = quantizer + QUANTIZER_HALF + RING_GAP
    reset_ring = reset_cap + CAP_WIDTH + RING_GAP
    reset_centre = reset_ring + RING_WIDTH / 2
    right = reset_ring + RING_WIDTH
    output = right + 0.68

    # no band pSD from the quantizer PMOS's own to the reset ring, over the hold NMOS
    cuts = [(set_ring - 0.34, t.psd_edge, set_ring + RING_WIDTH + 0.34, top),
            (reset_ring - 0.34, t.psd_edge, reset_ring + RING_WIDTH + 0.34, top),
            (quantizer + QUANTIZER_HALF + 0.08, t.psd_edge, reset_ring, top)]
    cell.frame(psd_cuts=cuts)
    for x in (set_ring, reset_ring):
        ring(drawing, t, x, "p")
        ring(drawing, t, x, "n")

    # input inverter, DB on the left column
    inverter = 0.11 + 0.565
    nmos = cell.device("sg13_hv_nmos", 0.5, 0.45, 1, inverter, t.nmos_band[0])
    pmos = cell.device("sg13_hv_pmos", 1.5, 0.45, 1, inverter, t.pmos_band[1], anchor="top")
    drain, source = nmos.columns
    drawing.strap(source, 0, nmos.top - 0.07)
    drawing.strap(source, pmos.bottom + 0.07, top)
    drawing.strap(drain, nmos.bottom + 0.07, pmos.top - 0.07)
    finger = nmos.gates[0]
    drawing.rect("GatPoly", finger[0], nmos.top, finger[1], pmos.bottom)
    drawing.rect("GatPoly", finger[0], 1.65, source + 0.15, 1.95)
    cell.poly_contact(source, 1.80)
    cell.pin("D", drain + 0.13 + 0.18, 1.65, drain + 0.31 + t.pin_min_width, 1.95)
    drawing.rect("Metal1", source, 1.65, VIA_COLUMN + 0.145, 1.95)
    drawing.rect("Metal1", VIA_COLUMN - 0.145, TRACKS["low"] - 0.105, VIA_COLUMN + 0.145, 1.95)
    drawing.via(VIA_COLUMN, TRACKS["low"])
    cell.pin("CLK", 1.45, 2.55, 2.14, 2.85)
    drawing.rect("Metal1", 2.14, 2.55, VIA_COLUMN + 0.145, 2.85)
    drawing.via(VIA_COLUMN, TRACKS["drain"])
    drawing.rect("Metal1", drain - 0.13, 4.395, VIA_COLUMN + 0.145, 4.605)
    drawing.rect("Metal1", VIA_COLUMN - 0.145, 4.395, VIA_COLUMN + 0.145, TRACKS["inverse"] + 0.105)
    drawing.via(VIA_COLUMN, TRACKS["inverse"])

    branch(drawing, t, set_centre, "set")
    branch(drawing, t, reset_centre, "reset")

    # filter capacitors, gates joined by a poly bar above the Activ
    capacitors = {}
    for centre, line in ((set_cap + CAP_WIDTH / 2, "set"), (reset_cap + CAP_WIDTH / 2, "reset")):
        capacitor = cell.device("sg13_hv_nmos", 1.5, 2.0, 4, centre, t.nmos_band[0])
        capacitors[line] = capacitor
        for column in capacitor.columns:
            drawing.strap(column, 0, capacitor.top - 0.07)
        drawing.rect("GatPoly", capacitor.gates[0][0], GATE_BAR - 0.15, capacitor.gates[-1][1], GATE_BAR + 0.15)
        for x1, x2 in capacitor.gates:
            for x in (x1 + 0.5, (x1 + x2) / 2, x2 - 0.5):
                cell.contact(x, GATE_BAR)
        if line == "set":
            drawing.rect("Metal1", capacitor.gates[0][0] + 0.37, GATE_BAR - 0.105, quantizer - 1.15, GATE_BAR + 0.105)
            tap = capacitor.activ.left + 1.0
            drawing.via(tap, GATE_BAR, upper="v")
            drawing.metal2((tap, GATE_BAR), (tap, TRACKS["drain"]))
            jog = capacitor.activ.right - 0.4
            drawing.metal2((set_centre - 0.1, TRACKS["drain"]), (jog, TRACKS["drain"]), (jog, TRACKS["set"]),
                           (reset_centre - 0.67, TRACKS["set"]))
        else:
            drawing.rect("Metal1", quantizer + 1.15, GATE_BAR - 0.105, capacitor.gates[-1][1] - 0.37, GATE_BAR + 0.105)
            tap = capacitor.activ.right - 1.0
            drawing.via(tap, GATE_BAR, upper="v")
            drawing.metal2((tap, GATE_BAR), (tap, TRACKS["drain"]), (reset_centre - 1.08, TRACKS["drain"]))

    sq_column = quantizer_block(drawing, t, quantizer)
    clock_strap = hold_block(drawing, t, capacitors["reset"], quantizer)
    line_pullups(drawing, t, quantizer, sq_column, clock_strap)

    # long tracks between the branches
    drawing.metal2((set_centre + 0.67, TRACKS["reset"]), (reset_centre + 0.1, TRACKS["reset"]))
    drawing.metal2((set_centre + 0.1, TRACKS["shield"]), (reset_centre + 0.1, TRACKS["shield"]))
    drawing.via(quantizer, TRACKS["shield"])
    drawing.metal2((set_centre - 0.68, TRACKS["clock"]), (reset_centre + 0.68, TRACKS["clock"]))
    drawing.metal2((VIA_COLUMN, TRACKS["inverse"]), (right + 0.31, TRACKS["inverse"]))
    drawing.metal2((quantizer + 0.83, TRACKS["output"]), (output + 0.17, TRACKS["output"]), (output + 0.17, 2.5))

    # DB drops outside the reset ring on Metal1
    drop = right + 0.31
    drawing.via(drop, TRACKS["inverse"])
    drawing.rect("Metal1", drop - 0.145, TRACKS["low"] - 0.105, drop + 0.145, TRACKS["inverse"] + 0.105)
    drawing.via(drop, TRACKS["low"])
    drawing.name("DB", drop, TRACKS["low"])
    drawing.metal2((reset_centre - 0.54, TRACKS["low"]), (drop, TRACKS["low"]))

    # output inverter, gate contact over the source column; a narrow NMOS keeps Q from following a partial rise of RQ
    nmos = cell.device("sg13_hv_nmos", 0.5, 0.45, 1, output + 0.565, t.nmos_band[0])
    pmos = cell.device("sg13_hv_pmos", 3.0, 0.45, 1, output + 0.565, t.pmos_band[1], anchor="top")
    source, drain = nmos.columns
    drawing.strap(source, 0, nmos.top - 0.07)
    drawing.strap(source, pmos.bottom + 0.07, top)
    drawing.strap(drain, nmos.bottom + 0.07, pmos.top - 0.07)
    finger = nmos.gates[0]
    drawing.rect("GatPoly", finger[0], nmos.top, finger[1], pmos.bottom)
    drawing.rect("GatPoly", source - 0.15, 2.35, finger[1], 2.65)
    cell.poly_contact(source, 2.5)
    drawing.via(source, 2.5, upper="v")
    drawing.pad(source + 0.07, 2.5)
    cell.pin("Q", drain - 0.13, 2.35, drain - 0.13 + t.pin_min_width, 2.65)
    return cell


def branch(drawing, template, centre, name):
    """The devices and wiring of one storage pair inside its rings."""
    cell = drawing.cell
    stack = cell.device("sg13_hv_nmos", 0.3, 0.7, 2, centre, STACK[0])

    # set: VSS, CLK, XS, D, SB from the left; reset: RB, DB, XR, CLK, VSS
    if name == "set":
        source, middle, drain = stack.columns
        clock_gate, data_gate = stack.gates
    else:
        drain, middle, source = stack.columns
        data_gate, clock_gate = stack.gates
    drawing.strap(source, 0, STACK[1] - 0.07)
    drawing.rect("Metal1", middle - 0.13, 1.30, middle + 0.13, STACK[1] - 0.07)
    drawing.rect("Metal1", drain - 0.155, STACK[0], drain + 0.155, STACK[1])
    drawing.via(drain, 1.6, lower="h", upper="v")
    for finger in (clock_gate, data_gate):
        x = (finger[0] + finger[1]) / 2
        drawing.gate(x, NMOS_GATE, finger, STACK[1])
        drawing.via(x, NMOS_GATE, upper="v")

    # precharge and keeper, drains facing each other
    if name == "set":
        precharge = cell.device("sg13_hv_pmos", 0.5, 0.45, 1, centre - 0.77, PMOS_BOTTOM)
        keeper = cell.device("sg13_hv_pmos", 0.3, 0.5, 1, centre + 0.67, PMOS_BOTTOM)
        supplies = (precharge.columns[0], keeper.columns[1])
        drains = (precharge.columns[1], keeper.columns[0])
    else:
        keeper = cell.device("sg13_hv_pmos", 0.3, 0.5, 1, centre - 0.67, PMOS_BOTTOM)
        precharge = cell.device("sg13_hv_pmos", 0.5, 0.45, 1, centre + 0.77, PMOS_BOTTOM)
        supplies = (keeper.columns[0], precharge.columns[1])
        drains = (keeper.columns[1], precharge.columns[0])
    for column in supplies:
        drawing.strap(column, PMOS_BOTTOM + 0.07, template.height)
    drawing.rect("Metal1", min(drains) - 0.13, 3.97, max(drains) + 0.13, 4.23)
    for device in (precharge, keeper):
        finger = device.gates[0]
        x = (finger[0] + finger[1]) / 2
        drawing.gate(x, PMOS_GATE, finger, PMOS_BOTTOM)
        drawing.pad(x, PMOS_GATE)
        drawing.via(x, PMOS_GATE, upper="v")
    for finger in (clock_gate, data_gate):
        drawing.pad((finger[0] + finger[1]) / 2, NMOS_GATE)

    clock_x = (clock_gate[0] + clock_gate[1]) / 2
    data_x = (data_gate[0] + data_gate[1]) / 2
    precharge_x = (precharge.gates[0][0] + precharge.gates[0][1]) / 2
    keeper_x = (keeper.gates[0][0] + keeper.gates[0][1]) / 2
    tap = snap((drains[0] + drains[1]) / 2)
    drawing.via(tap, 4.1)

    # clock bar joins both gates and climbs to the clock track
    low, high = min(clock_x, precharge_x) - WIRE / 2, max(clock_x, precharge_x) + WIRE / 2
    drawing.rect("Metal2", low, NMOS_GATE - 0.145, high, TRACKS["clock"] + WIRE / 2)

    # drain of the stack up to the drain track, then to the PMOS drains
    drawing.metal2((drain, 1.6), (drain, TRACKS["drain"]), (tap, TRACKS["drain"]), (tap, 4.1))
    drawing.metal2((data_x, NMOS_GATE), (data_x, TRACKS["low"]))
    if name == "set":
        drawing.metal2((VIA_COLUMN, TRACKS["low"]), (data_x, TRACKS["low"]))
        drawing.metal2((VIA_COLUMN, TRACKS["drain"]), (low, TRACKS["drain"]))
        drawing.metal2((keeper_x, PMOS_GATE), (keeper_x, TRACKS["reset"]))
    else:
        drawing.metal2((tap, 4.1), (tap, TRACKS["reset"]))
        drawing.metal2((keeper_x, PMOS_GATE), (keeper_x, TRACKS["set"]))

    drawing.name("SB" if name == "set" else "RB", tap, 4.1)

    # stack node label, on a via clear of the D track and the clock bar
    drawing.node("XS" if name == "set" else "XR", middle, 1.56, 0.30, 0.49, upper="v")


def quantizer_block(drawing, template, centre):
    """Cross-coupled NAND2 pair: gates SB, RQ, SQ, RB from the left, NMOS stacks under one PMOS row."""
    cell = drawing.cell
    nmos = cell.device("sg13_hv_nmos", 0.3, 0.5, 4, centre, QUANTIZER_N[0])
    pmos = cell.device("sg13_hv_pmos", 3.0, 0.45, 4, centre, QUANTIZER_P)
    n = nmos.columns
    p = pmos.columns
    join = 2.0
    for lower, upper in zip(nmos.gates, pmos.gates):
        drawing.rect("GatPoly", lower[0], QUANTIZER_N[1], lower[1], join + 0.05)
        drawing.rect("GatPoly", upper[0], join - 0.05, upper[1], QUANTIZER_P)
    gates = [snap((lower[0] + lower[1] + upper[0] + upper[1]) / 4) for lower, upper in zip(nmos.gates, pmos.gates)]

    # supplies
    drawing.strap(n[2], 0, 0.81)
    for column in (p[0], p[2], p[4]):
        drawing.strap(column, pmos.top - 0.07, template.height)
    for column, node in ((n[1], "N1"), (n[3], "N2")):
        drawing.rect("Metal1", column - 0.155, 0.50, column + 0.155, 0.81)
        drawing.node(node, column, 0.655, 0.49, 0.30)

    # SB and RB gates take the capacitor bars
    for x in (gates[0], gates[3]):
        cell.poly_contact(x, GATE_BAR)

    # SQ: left NMOS drain and PMOS drain on Metal1, its gate through Metal2
    drawing.strap(n[0], 0.50, 1.78)
    drawing.rect("Metal1", n[0] - 0.13, 1.62, p[1] + 0.13, 1.78)
    drawing.strap(p[1], 1.62, pmos.bottom + 0.07)
    drawing.via(p[1], SQ_TRACK)
    cell.poly_contact(gates[2], GATE_BAR)
    drawing.via(gates[2], GATE_BAR)
    drawing.pad(gates[2], GATE_BAR)
    drawing.metal2((p[1], SQ_TRACK), (gates[2], SQ_TRACK), (gates[2], GATE_BAR))

    # RQ: gate line to the right NMOS drain, up to the PMOS drain through Metal2
    cell.poly_contact(gates[1], 1.10)
    drawing.rect("Metal1", gates[1] - 0.13, 1.02, n[4] + 0.145, 1.18)
    drawing.rect("Metal1", n[4] - 0.145, 0.50, n[4] + 0.145, 1.18)
    drawing.via(n[4], 1.0)
    drawing.strap(p[3], 2.795, pmos.bottom + 0.07)
    drawing.via(p[3] + 0.27, 2.9)
    drawing.metal2((n[4], 1.0), (n[4], 2.9), (p[3] + 0.27, 2.9))
    drawing.via(p[3], TRACKS["output"])
    return p[1]


def line_pullups(drawing, template, quantizer, sq_column, clock_strap):
    """The second line-gated pull-ups of the quantizer (XP1C, XP2C), two fingers each, in the PMOS band over the filter
    capacitors: gate SB over the set capacitor with its drain on SQ, gate RB over the reset capacitor with its drain on
    RQ. Their poly drops onto the capacitor's gate bar, which is the line itself."""
    cell = drawing.cell
    top = template.height
    # the set one ends clear of the quantizer's PMOS; the reset one starts clear of the CLK strap of the hold block
    for line, x in (("set", quantizer - QUANTIZER_HALF - PULLUP_GAP - PULLUP_HALF), ("reset", clock_strap + PULLUP_CLEAR + PULLUP_HALF)):
        pmos = cell.device("sg13_hv_pmos", PULLUP_W, 0.45, 2, x, QUANTIZER_P)
        supply_left, drain, supply_right = pmos.columns
        for finger in pmos.gates:
            drawing.rect("GatPoly", finger[0], GATE_BAR, finger[1], pmos.bottom + 0.05)
        for column in (supply_left, supply_right):
            drawing.strap(column, pmos.top - 0.07, top)
        if line == "set":
            # SQ on Metal1 under the quantizer's VDD column to its SQ column
            drawing.strap(drain, PULLUP_SQ - 0.105, pmos.bottom + 0.07)
            drawing.rect("Metal1", drain - 0.13, PULLUP_SQ - 0.105, sq_column + 0.13, PULLUP_SQ + 0.105)
        else:
            drawing.via(drain, TRACKS["output"])


def notch(cell, boxes):
    """Cuts boxes out of the template's NWell, for NMOS placed above the logic band."""
    layer = cell.layer("NWell")
    nwell = db.Region(cell.top.shapes(layer))
    for corners in boxes:
        nwell -= db.Region(box(*corners))
    cell.top.shapes(layer).clear()
    cell.top.shapes(layer).insert(nwell.merged())


def hold_block(drawing, template, capacitor, quantizer):
    """CLK inverter and the two CLKB pull-down stacks of the quantizer, in the NWell notch over the reset capacitor.
    Stack from the left: RQ, SQ gate, N4, CLKB, VSS, CLKB, N3, RQ gate, SQ. Returns the x of the CLK strap."""
    cell = drawing.cell
    ground = capacitor.columns[1]
    stack = cell.device("sg13_hv_nmos", 1.0, 0.45, 4, ground, HOLD_BOTTOM)
    inverter = stack.activ.right + 2 * NWELL_SPACE + 0.565
    nmos = cell.device("sg13_hv_nmos", 0.5, 0.45, 1, inverter, HOLD_BOTTOM)
    pmos = cell.device("sg13_hv_pmos", 1.0, 0.45, 1, inverter, HOLD_PMOS)
    column = stack.columns
    centres = [(x1 + x2) / 2 for x1, x2 in stack.gates]

    # n+ Activ keeps NW.d1.dig to the NWell, the CLK PMOS keeps NW.c1.dig inside it
    step = stack.activ.right + NWELL_SPACE
    notch(cell, [(stack.activ.left - NWELL_SPACE, template.nwell_edge, step, stack.top + NWELL_SPACE),
                 (step, template.nwell_edge, nmos.activ.right + NWELL_SPACE, HOLD_CLOCK)])

    # VSS from the capacitor's source columns over the RB bar on Metal2
    low = 1.85
    drawing.via(ground, low)
    drawing.via(ground, 3.0)
    drawing.metal2((ground, low), (ground, 3.0))
    source, tie = nmos.columns[1], capacitor.columns[2]
    drawing.via(tie, low)
    drawing.via(source, 3.0)
    drawing.metal2((tie, low), (tie, 2.55), (source, 2.55), (source, 3.0))

    # gate contacts above the stack, CLKB fingers joined over the VSS column
    for index in (0, 3):
        drawing.gate(centres[index], HOLD_GATE, stack.gates[index], stack.top)
    drawing.rect("GatPoly", stack.gates[1][0], HOLD_GATE - 0.15, stack.gates[2][1], HOLD_GATE + 0.15)
    cell.poly_contact(ground, HOLD_GATE)
    drawing.pad(ground, HOLD_GATE)

    # SQ from the quantizer on its track, to the right end column and the left gate
    drawing.metal2((quantizer, SQ_TRACK), (column[4], SQ_TRACK))
    drawing.via(column[4], SQ_TRACK)
    drawing.name("SQ", column[4], SQ_TRACK)
    drawing.via(centres[0], SQ_TRACK, lower="v")
    drawing.strap(centres[0], SQ_TRACK - 0.145, HOLD_GATE + 0.145, width=0.21)

    # RQ from the output track, to the left end column and the right gate
    output = TRACKS["output"]
    drawing.strap(column[0], stack.top - 0.07, output + 0.105)
    drawing.via(column[0], output)
    drawing.strap(centres[3], HOLD_GATE - 0.145, output + 0.145, width=0.21)
    drawing.via(centres[3], output, lower="v")
    drawing.name("RQ", centres[3], output)

    # CLK inverter, NMOS below the PMOS on one gate, contact past the source column
    finger = nmos.gates[0]
    drawing.rect("GatPoly", finger[0], nmos.top, finger[1], pmos.bottom)
    clock = nmos.columns[1] + 0.44
    drawing.rect("GatPoly", finger[0], HOLD_CLOCK - 0.15, clock + 0.15, HOLD_CLOCK + 0.15)
    cell.poly_contact(clock, HOLD_CLOCK)
    drawing.strap(clock, HOLD_CLOCK - 0.145, TRACKS["clock"] + 0.145, width=0.21)
    drawing.via(clock, TRACKS["clock"], lower="v")
    drawing.strap(nmos.columns[1], pmos.top - 0.07, template.height)

    # CLKB from the inverter drains over the stack to its gate contact
    drain = nmos.columns[0]
    drawing.strap(drain, nmos.bottom + 0.07, CLOCKB_RAIL + 0.105)
    drawing.strap(ground, HOLD_GATE, CLOCKB_RAIL + 0.105, width=0.21)
    drawing.rect("Metal1", ground - 0.105, CLOCKB_RAIL - 0.105, drain + 0.13, CLOCKB_RAIL + 0.105)

    # node labels on Metal2 pads of their own
    for x, node in ((drain, "CLKB"), (column[1], "N4"), (column[3], "N3")):
        drawing.node(node, x, 3.0, 0.74, 0.20)
    return clock
