# Output stage floorplan

from lerailsizer.layout import place, route
from lerailsizer.layout.primitives import CONTENT, Part


def compensation(cell):
    """(quiet, output) nets: the ends of the resistors and the capacitors' top plates, then their bottom plates.

    In the output stage these are sum and zc, which the layout keeps short, and out.
    """
    output = list(dict.fromkeys(capacitor.bottom for capacitor in cell.capacitors))
    ends = [net for resistor in cell.resistors for net in (resistor.a, resistor.b)]
    ends += [capacitor.top for capacitor in cell.capacitors]
    bodies = {group.b for group in cell.groups}
    quiet = [net for net in dict.fromkeys(ends) if net not in output and net not in bodies]
    return quiet, output


def outward(row, output):
    """Sort key that puts rows on the output at the bottom of the n group and the top of the p group."""
    drives = any(net in row.sd_tracks for net in output)
    return drives if row.kind == "p" else not drives


def build(cell):
    """The output stage as a Part, with groups and blocks (placed) and columns (net -> x, low, high, tracks).

    The n rows share one substrate ring at the bottom and the p rows one n-well on top, as in the
    bias cell, with Rc and Cc in a band between them. The rows and the band stand flush left,
    just right of the met2 columns, and every track stops at its last contact, so that the tracks
    of sum and zc stay short. Their columns take the leftmost slot and the output's the last, with
    the columns of the other nets between them. The output rows keep to the outer ends of their
    groups, away from the band and the tracks of sum.
    """
    quiet, output = compensation(cell)
    nets = cell.nets()
    zone = route.zone(nets)

    # Cut the rows' tracks short and stand the rows flush left of the columns' zone
    rows = place.rows_of(cell, quiet)
    blocks = place.passives_of(cell)
    width = max([zone + row.bbox(CONTENT).width() for row in rows] + [route.room(blocks, nets)])
    for row in rows:
        place.flush(row, zone, width)
    rows.sort(key=lambda row: outward(row, output))

    # Stack the groups with the band of Rc and Cc between them
    groups, blocks = place.stack_passives(place.groups_of(cell, rows), blocks, inset=zone)
    part = Part(cell.name)
    for item in groups + blocks:
        part.add(item)

    # Route the quiet nets' columns first and the output's last
    chosen = route.columns(groups, blocks, cell.ports, first=quiet, last=output)
    route.route(part, chosen)
    route.pins(part, groups, cell.ports, route.rails(part, groups, cell.ports), blocks)
    part.groups, part.blocks, part.columns = groups, blocks, chosen
    return part


def draw(layout, cell):
    return place.draw_cell(layout, cell, build(cell))
