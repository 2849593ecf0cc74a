# Placement: rows, groups and stacking

import math

import klayout.db as db

from lerailsizer.layout import layers
from lerailsizer.layout.primitives import CONTENT, HVI_CLEAR, Finger, LayoutError, mos_group, mos_row, snap, split

# n-wells on different nets keep this far apart, in nm
WELL_GAP = 2000


# Finger orders

def _fingers(group, count):
    return [Finger(group.d, group.g, group.s, group.name) for _ in range(count)]


def _mirror(reference, output):
    """Units of the greatest common finger count, the smaller side spread evenly among the larger."""
    unit = math.gcd(reference.fingers, output.fingers)
    few, many = sorted((reference, output), key=lambda group: group.fingers)
    total = (reference.fingers + output.fingers) // unit
    spread = few.fingers // unit
    places = {math.floor((index + 0.5) * total / spread) for index in range(spread)}
    fingers = []
    for place in range(total):
        fingers += _fingers(few if place in places else many, unit)
    return fingers


def _pair(first, second):
    """A A B B B B A A in units of two fingers, so that both ends are sources; A B B A for odd counts."""
    if first.fingers % 2 == 0:
        units = first.fingers // 2
        order = "ABBA" * (units // 2) + "AB" * (units % 2)
        size = 2
    else:
        order = "ABBA" * (first.fingers // 2) + "AB"
        size = 1
    fingers = []
    for letter in order:
        fingers += _fingers(first if letter == "A" else second, size)
    return fingers


def arrange(groups):
    """(kind, fingers) of one row: a mirror in units, a pair interdigitated, others side by side."""
    if len(groups) == 2:
        first, second = groups
        for reference, output in ((first, second), (second, first)):
            if reference.d == reference.g and output.g == reference.d:
                return "mirror", _mirror(reference, output)
        if first.fingers == second.fingers and first.s == second.s and first.g != second.g:
            return "pair", _pair(first, second)
    fingers = []
    for group in groups:
        fingers += _fingers(group, group.fingers)
    return "plain", fingers


# Rows and groups

def rows_of(cell):
    """One row per matched set, body and finger length, in order of first appearance.

    A matched set must use one device and one finger width. A member of another length (a long
    replica, say) gets a row of its own.
    """
    rows = []
    for match, groups in cell.matched().items():
        widths = {(group.model, float(group.w)) for group in groups}
        if len(widths) > 1:
            names = ", ".join(group.name for group in groups)
            raise LayoutError(f"matched devices {names} ({match}) differ in device or finger width, so they "
                              "cannot be drawn from one unit finger")
        units = {}
        for group in groups:
            units.setdefault((group.polarity, group.b, float(group.l)), []).append(group)
        for (_, body, _), members in units.items():
            kind, fingers = arrange(members)
            row = mos_row(members[0].device, members[0].w, members[0].l, split(fingers), join=False)
            row.match, row.body, row.arrangement, row.groups = match, body, kind, [group.name for group in members]
            rows.append(row)
    return rows


def widen(row, width):
    """Carry every track of a row out to a content width of width nm, centred on the row."""
    content = row.bbox(CONTENT)
    left = content.left - snap((width - content.width()) / 2)
    for tracks in (row.gate_tracks, row.sd_tracks):
        for net, box in tracks.items():
            wide = row.add_box(layers.MET1, db.Box(left, box.bottom, left + width, box.top))
            for terminal in row.terminals:
                if terminal.net == net and terminal.box == box:
                    terminal.box = wide
            tracks[net] = wide


def groups_of(cell, rows):
    """n rows in one substrate ring, p rows in one n-well ring per body net, from the bottom up.

    The pairs sit next to the middle of the cell: at the top of the n group and at the bottom of
    their p group. n-wells on a port (the supply) go on top.
    """
    n_rows = [row for row in rows if row.kind == "n"]
    p_rows = [row for row in rows if row.kind == "p"]
    groups = []
    if n_rows:
        bodies = sorted({row.body for row in n_rows})
        if len(bodies) > 1:
            raise LayoutError(f"n-channel bodies are on {', '.join(bodies)}, but the substrate is one net")
        n_rows.sort(key=lambda row: row.arrangement == "pair")
        groups.append(mos_group(n_rows, bodies[0]))
    wells = {}
    for row in p_rows:
        wells.setdefault(row.body, []).append(row)
    for body in sorted(wells, key=lambda net: net in cell.ports):
        members = sorted(wells[body], key=lambda row: row.arrangement != "pair")
        groups.append(mos_group(members, body))
    return groups


def stack(groups):
    """Groups moved into one column, their rings' left sides on x = 0."""
    placed, cursor, previous = [], 0, None
    for group in groups:
        if previous is not None:
            cursor += WELL_GAP if previous == group.kind == "p" else HVI_CLEAR
        box = group.bbox()
        moved = group.moved(-group.ring.outer.left, cursor - box.bottom)
        placed.append(moved)
        cursor = moved.bbox().top
        previous = group.kind
    return placed
