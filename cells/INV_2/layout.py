from crivet.layout import Cell

SITES = 5
WN = 1.0
WP = 3.48
PIN_HEIGHT = 0.40


def draw(template=None):
    cell = Cell("INV_2", SITES, template)
    t = cell.template
    cell.frame()
    x = cell.width / 2

    nmos = cell.device("sg13_hv_nmos", WN, 0.45, 2, x, t.nmos_band[0])
    pmos = cell.device("sg13_hv_pmos", WP, 0.45, 2, x, t.pmos_band[1], anchor="top")
    source_left, drain, source_right = nmos.columns
    strip = 0.13

    # sources to the rails
    for column in (source_left, source_right):
        cell.rect("Metal1", column - strip, 0, column + strip, nmos.top - 0.07)
        cell.rect("Metal1", column - strip, pmos.bottom + 0.07, column + strip, t.height)

    # gates joined by a bar halfway between the devices
    bar = round((nmos.top + pmos.bottom) / 2, 3)
    for x1, x2 in nmos.gates:
        cell.rect("GatPoly", x1, nmos.top, x2, pmos.bottom)
    cell.rect("GatPoly", source_left - 0.15, bar - 0.15, nmos.gates[-1][1], bar + 0.15)
    cell.poly_contact(source_left, bar)

    # output joins the drains
    cell.rect("Metal1", drain - strip, nmos.bottom + 0.07, drain + strip, pmos.top - 0.07)

    low, high = bar - PIN_HEIGHT / 2, bar + PIN_HEIGHT / 2
    cell.pin("A", t.pin_edge_clearance, low, drain - strip - 0.18, high)
    cell.pin("Y", drain - strip, low, cell.width - t.pin_edge_clearance, high)
    return cell
