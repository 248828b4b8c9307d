from crivet.layout import Cell

SITES = 15
# select inverter and the A1 NAND share one diffusion, the output NAND and the A0 NAND the other
LEFT = {"x": 1.64, "wn": 1.0, "wp": 1.2, "fingers": 3}
RIGHT = {"x": 5.145, "wn": 1.4, "wp": 2.4, "fingers": 4}
STRIP = 0.13
# drain straps between two gate contacts are drawn at the Metal1 minimum, so that a contact pad fits beside them
NARROW = 0.08
PAD = 0.13
PIN_HALF = 0.15

# Metal1 levels in the band between the devices
Y_LEVEL = 2.24
N0_LEVEL = 2.30
N1_LEVEL = 2.90
A0_LEVEL = 3.30
SB_LEVEL = 3.80
INPUT_LEVEL = 4.30


def draw(template=None):
    cell = Cell("MUX2_1", SITES, template)
    t = cell.template
    cell.frame()

    devices = {}
    for side, group in (("left", LEFT), ("right", RIGHT)):
        nmos = cell.device("sg13_hv_nmos", group["wn"], 0.45, group["fingers"], group["x"], t.nmos_band[0])
        pmos = cell.device("sg13_hv_pmos", group["wp"], 0.45, group["fingers"], group["x"], t.pmos_band[1], anchor="top")
        devices[side] = (nmos, pmos)
        for (x1, x2) in nmos.gates:
            cell.rect("GatPoly", x1, nmos.top, x2, pmos.bottom)
    (nmos_left, pmos_left), (nmos_right, pmos_right) = devices["left"], devices["right"]
    columns = nmos_left.columns + nmos_right.columns
    gates = [sum(gate) / 2 for gate in nmos_left.gates + nmos_right.gates]
    c0, c1, c2, c3, c4, c5, c6, c7, c8 = columns
    select_inverter, select, a1, n1, n0, a0, select_bar = gates

    def vertical(x, y1, y2, half=STRIP):
        cell.rect("Metal1", x - half, y1, x + half, y2)

    def contact(x, y, tall=PAD):
        cell.poly_contact(x, y, (x - PAD, y - tall, x + PAD, y + tall))

    # rails
    for column, nmos in ((c1, nmos_left), (c6, nmos_right)):
        vertical(column, 0, nmos.top - 0.07)
    for column, pmos in ((c1, pmos_left), (c3, pmos_left), (c4, pmos_right), (c6, pmos_right), (c8, pmos_right)):
        vertical(column, pmos.bottom + 0.07, t.height)

    # select inverter output, carried to the A0 NAND on Metal2
    vertical(c0, nmos_left.bottom + 0.07, pmos_left.top - 0.07)
    # the pad is taller here for the Via1 end enclosure and the Metal1 minimum area
    contact(select_bar, SB_LEVEL, 0.175)
    for x in (c0, select_bar):
        cell.rect("Via1", x - 0.095, SB_LEVEL - 0.095, x + 0.095, SB_LEVEL + 0.095)
    cell.rect("Metal2", c0 - 0.145, SB_LEVEL - 0.10, select_bar + 0.145, SB_LEVEL + 0.10)

    # S drives the inverter and the A1 NAND through one poly bar
    cell.rect("GatPoly", nmos_left.gates[0][0], INPUT_LEVEL - 0.15, nmos_left.gates[1][1], INPUT_LEVEL + 0.15)
    cell.poly_contact(c1, INPUT_LEVEL)
    cell.pin("S", c1 - 0.345, INPUT_LEVEL - PIN_HALF, c1 + 0.345, INPUT_LEVEL + PIN_HALF)

    # A1 pin reaches past the N1 strap of the NMOS, which ends below it
    cell.poly_contact(a1, INPUT_LEVEL)
    left = c2 + STRIP + 0.18
    cell.pin("A1", left, INPUT_LEVEL - PIN_HALF, left + 0.69, INPUT_LEVEL + PIN_HALF)

    # N1 joins its drains and the output NAND
    vertical(c2, N1_LEVEL - STRIP, pmos_left.bottom + 0.07)
    vertical(c3, nmos_left.top - 0.07, N1_LEVEL + STRIP)
    cell.rect("Metal1", c2 - STRIP, N1_LEVEL - STRIP, n1 + PAD, N1_LEVEL + STRIP)
    contact(n1, N1_LEVEL)

    # Y joins its drains low in the band and is the output pin
    vertical(c4, nmos_right.top - 0.07, Y_LEVEL + PIN_HALF)
    vertical(c5, Y_LEVEL - PIN_HALF, pmos_right.bottom + 0.07, NARROW)
    cell.pin("Y", c4 - STRIP, Y_LEVEL - PIN_HALF, c5 + NARROW, Y_LEVEL + PIN_HALF)

    # N0 joins its drains and the output NAND
    contact(n0, N0_LEVEL)
    cell.rect("Metal1", n0 - PAD, N0_LEVEL - STRIP, c8 + STRIP, N0_LEVEL + STRIP)
    vertical(c7, N0_LEVEL - STRIP, pmos_right.bottom + 0.07, NARROW)
    vertical(c8, nmos_right.top - 0.07, N0_LEVEL + STRIP)

    # A0 pin between the output NAND and the N0 strap
    cell.poly_contact(a0, A0_LEVEL)
    right = c7 - NARROW - 0.195
    cell.pin("A0", right - 0.69, A0_LEVEL - PIN_HALF, right, A0_LEVEL + PIN_HALF)
    return cell
