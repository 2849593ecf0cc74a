# Bias cell floorplan

from lerailsizer.layout import place, route
from lerailsizer.layout.primitives import CONTENT, Part


def build(cell):
    """The bias cell as a Part, with groups and blocks (placed) and columns (net -> x, low, high, tracks).

    The core, mirror and clamp rows share one substrate ring at the bottom, the resistor and the
    start-up capacitor stand above it, and the p-channel rows share one n-well on top. Every row
    is widened to the widest, or further where the passives and a column for every net need it.
    """
    rows = place.rows_of(cell)
    blocks = place.passives_of(cell)
    width = max([row.bbox(CONTENT).width() for row in rows] + [route.room(blocks, cell.nets())])
    for row in rows:
        place.widen(row, width)
    groups, blocks = place.stack_passives(place.groups_of(cell, rows), blocks)

    part = Part(cell.name)
    for item in groups + blocks:
        part.add(item)
    chosen = route.columns(groups, blocks, cell.ports)
    route.route(part, chosen)
    route.pins(part, groups, cell.ports, route.rails(part, groups, cell.ports), blocks)
    part.groups, part.blocks, part.columns = groups, blocks, chosen
    return part


def draw(layout, cell):
    return place.draw_cell(layout, cell, build(cell))
