# Input stage floorplan

from lerailsizer.layout import place, route
from lerailsizer.layout.primitives import CONTENT, Part


def build(cell):
    """The input stage as a Part, with groups (placed) and columns (net -> x, low, high, tracks).

    Every row is widened to the widest, the n group sits at the bottom with the pairs on top, and
    the p groups stack above it with the pairs at their bottom.
    """
    rows = place.rows_of(cell)
    width = max(row.bbox(CONTENT).width() for row in rows)
    for row in rows:
        place.widen(row, width)
    groups = place.stack(place.groups_of(cell, rows))

    part = Part(cell.name)
    for group in groups:
        part.add(group)
    chosen = route.columns(groups)
    route.route(part, chosen)
    route.pins(part, groups, cell.ports, route.rails(part, groups, cell.ports))
    part.groups, part.columns = groups, chosen
    return part


def draw(layout, cell):
    return place.draw_cell(layout, cell, build(cell))
