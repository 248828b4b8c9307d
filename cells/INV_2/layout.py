from crivet.layout import Cell

SITES = 5


def draw(template=None):
    cell = Cell("INV_2", SITES, template)
    t = cell.template
    cell.frame()
    x = cell.width / 2

    nmos = cell.device("sg13_hv_nmos", 1.0, 0.45, 2, x, t.nmos_band[0])
    pmos = cell.device("sg13_hv_pmos", 3.6, 0.45, 2, x, t.pmos_band[1], anchor="top")
    source_left, drain, source_right = nmos.columns
    strip = 0.13

    # sources to the rails
    for column in (source_left, source_right):
        cell.rect("Metal1", column - strip, 0, column + strip, nmos.top - 0.07)
        cell.rect("Metal1", column - strip, pmos.bottom + 0.07, column + strip, t.height)

    # gates joined by a bar under the output
    (left1, left2), (right1, right2) = nmos.gates
    bar = 2.60
    for x1, x2 in nmos.gates:
        cell.rect("GatPoly", x1, nmos.top, x2, pmos.bottom)
    cell.rect("GatPoly", source_left - 0.15, bar - 0.15, right2, bar + 0.15)
    cell.poly_contact(source_left, bar)

    # output joins the drains
    cell.rect("Metal1", drain - strip, nmos.bottom + 0.07, drain + strip, pmos.top - 0.07)

    cell.pin("A", 0.10, bar - 0.30, source_left + 0.48, bar + 0.30)
    cell.pin("Y", drain - strip, bar - 0.30, drain - strip + 0.73, bar + 0.30)
    return cell
