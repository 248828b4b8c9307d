import klayout.db as db

from .layout import LAYERS
from .lef import LefError, connectivity, read_cell

SUPPLIES = {"VDD", "VSS"}
FAR_UM = 100.0


class DrainError(ValueError):
    pass


def nets(layout, cell):
    """Labelled nets of the cell with their source and drain diffusion, and the cell's Activ and Metal1."""
    l2n, layers = connectivity(layout, cell, (("Metal1.label", LAYERS["Metal1.label"], "Metal1"),
                                             ("Metal2.label", LAYERS["Metal2.label"], "Metal2")))
    found = {}
    for circuit in l2n.netlist().each_circuit():
        for net in circuit.each_net():
            if net.name:
                found[net.name] = l2n.shapes_of_net(net, layers["diffusion"], True).dup()

    def whole(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    return found, whole("Activ"), whole("Metal1")


def distance(first, second):
    """Least edge-to-edge distance between two regions in um, or None beyond FAR_UM."""
    pairs = first.separation_check(second, int(FAR_UM * 1000), False, db.Metrics.Euclidian)
    values = [pair.distance() for pair in pairs.each()]
    if (first & second).count():
        return 0.0
    return min(values) / 1000 if values else None


def enclosed(region, rings):
    """True when every polygon of region lies inside a hole of one polygon of rings."""
    holes = db.Region()
    for polygon in rings.each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return region.count() > 0 and (region - holes).is_empty()


def facts(gds, name):
    """{node: {"distance": um to the nearest drain of another labelled node, "ring": which closed rings enclose it}}."""
    try:
        layout, cell = read_cell(gds, name)
    except LefError as error:
        raise DrainError(str(error)) from None
    found, activ, metal1 = nets(layout, cell)
    signals = {node: region for node, region in found.items() if node not in SUPPLIES and not region.is_empty()}
    result = {}
    for node, region in signals.items():
        others = [distance(region, other) for key, other in signals.items() if key != node]
        others = [value for value in others if value is not None]
        rings = [label for label, layer in (("Activ", activ), ("Metal1", metal1)) if enclosed(region, layer)]
        result[node] = {"distance": round(min(others), 3) if others else None,
                        "ring": " and ".join(rings) + " rings" if rings else "none"}
    return result
