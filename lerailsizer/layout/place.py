# Placement: rows, groups and stacking

import math

import klayout.db as db

from lerailsizer.layout import layers
from lerailsizer.layout.passives import mim_capacitor, poly_resistor
from lerailsizer.layout.primitives import (
    CONTENT, HVI_CLEAR, TRACK, TRACK_OVERHANG, Finger, LayoutError, mos_group, mos_row, snap, split)

# n-wells on different nets keep this far apart, in nm
WELL_GAP = 2000

# Passive blocks keep this far from a group's outermost layer and from each other
PASSIVE_CLEAR = 2000

# A block nested between another's tracks keeps this far from them
NEST_GAP = 500

# Capacitor terminal tracks, below and above its via stacks
CAPACITOR_TRACK_GAP = 300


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

def rows_of(cell, quiet=()):
    """One row per matched set, body and finger length, in order of first appearance.

    A matched set must use one device and one finger width. A member of another length (a long
    replica, say) gets a row of its own. A row with a diffusion that ends on a quiet net is drawn
    without dummies, as Magic puts the whole of a net's diffusion on a dummy shorted to it, which
    then couples the net to the dummy's body.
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
            fingers = split(fingers)
            row = mos_row(members[0].device, members[0].w, members[0].l, fingers, join=False)
            if set(ends(row, fingers)) & set(quiet):
                row = mos_row(members[0].device, members[0].w, members[0].l, fingers, dummies=0, join=False)
            row.match, row.body, row.arrangement, row.groups = match, body, kind, [group.name for group in members]
            rows.append(row)
    return rows


def ends(row, fingers):
    """Nets at the outer columns of every diffusion of a row drawn from fingers (None between diffusions)."""
    found, cursor, count = [], 0, 0
    for finger in list(fingers) + [None]:
        if finger is not None:
            count += 1
            continue
        if count:
            columns = count + 1 + 2 * row.dummies
            found += [row.diffusions[cursor], row.diffusions[cursor + columns - 1]]
            cursor += columns
        count = 0
    return found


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


def _carry(row, net, box, left, right):
    """Replace a track of a row by one from x = left to right."""
    wide = db.Box(left, box.bottom, right, box.top)
    metal = row.shapes[layers.MET1]
    metal[metal.index(box)] = wide
    for terminal in row.terminals:
        if terminal.net == net and terminal.box == box:
            terminal.box = wide
    return wide


def flush(row, zone, width):
    """Tracks of a row cut back to their last contact and carried left across a zone of zone nm.

    The zone is left for the met2 columns. The track of the body net runs on to a content width of
    width nm, so that rows of any length stand flush left in their group. A row with no track on
    its body net has every track carried across the width instead.
    """
    content = row.bbox(CONTENT)
    if content.width() + zone > width:
        raise LayoutError(f"a row {content.width() / 1000} um wide and its columns' zone of {zone / 1000} um "
                          f"do not fit in {width / 1000} um")
    left = content.left - zone
    if row.body not in row.sd_tracks:
        for tracks in (row.gate_tracks, row.sd_tracks):
            for net, box in tracks.items():
                tracks[net] = _carry(row, net, box, left, left + width)
        return
    cuts = row.shapes.get(layers.MCON, [])
    for tracks in (row.gate_tracks, row.sd_tracks):
        for net, box in tracks.items():
            if net == row.body:
                right = left + width
            else:
                on = [cut.right for cut in cuts if box.bottom <= cut.center().y <= box.top
                      and cut.left >= box.left and cut.right <= box.right]
                right = max(on, default=box.right - TRACK_OVERHANG) + TRACK_OVERHANG
            tracks[net] = _carry(row, net, box, left, right)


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
    return column(groups)


# Passive blocks

def _block(part, element, kind):
    part.element, part.kind, part.core = element, kind, part.bbox()
    return part


def _capacitor_tracks(part):
    """met1 tracks on a MIM capacitor: the bottom plate's below its via stacks, the top plate's above them."""
    stacks = {net: part.boxes(net, "met1")[0] for net in (part.bottom, part.top)}
    low = min(box.bottom for box in stacks.values()) - CAPACITOR_TRACK_GAP
    high = max(box.top for box in stacks.values()) + CAPACITOR_TRACK_GAP
    left = min(box.left for box in stacks.values()) - TRACK_OVERHANG
    right = max(box.right for box in stacks.values()) + TRACK_OVERHANG
    part.tracks = {}
    for net, box, y in ((part.bottom, stacks[part.bottom], low - TRACK), (part.top, stacks[part.top], high)):
        track = part.add_box(layers.MET1, db.Box(left, y, right, y + TRACK))
        part.add_box(layers.MET1, db.Box(box.left, min(box.bottom, track.bottom), box.right, max(box.top, track.top)))
        part.add_terminal(net, "met1", track)
        part.tracks[net] = track


def passives_of(cell):
    """A block for every resistor and capacitor of the cell, resistors first.

    Each block is the primitive's Part with element (the schematic name), kind, tracks (net ->
    met1 box) and core (its bounding box before its tracks are carried across the rows). A
    resistor's body is the substrate, so it must be on the body net of the n-channel devices,
    whose ring taps it.
    """
    substrate = sorted({group.b for group in cell.groups if group.polarity == "n"})
    blocks = []
    for resistor in cell.resistors:
        if resistor.body not in substrate:
            tied = ", ".join(substrate) or "no net, as the cell has no n-channel device"
            raise LayoutError(f"resistor {resistor.name} has its body on {resistor.body}, but the substrate "
                              f"under it is tied to {tied}")
        part = poly_resistor(resistor.device, resistor.segments, resistor.l, resistor.a, resistor.b, resistor.body)
        blocks.append(_block(part, resistor.name, "resistor"))
    for capacitor in cell.capacitors:
        part = mim_capacitor(capacitor.w, capacitor.l, capacitor.top, capacitor.bottom, capacitor.device)
        _capacitor_tracks(part)
        blocks.append(_block(part, capacitor.name, "capacitor"))
    return blocks


def _is_group(item):
    return not isinstance(item, list) and item.kind in ("n", "p")


def _inside(block):
    """The y range between a block's lowest and highest tracks, where a shorter block may nest."""
    boxes = sorted(block.tracks.values(), key=lambda box: box.bottom)
    return boxes[0].top, boxes[-1].bottom


def bands(blocks):
    """Blocks in bands side by side from the right, tallest first, each band moved so its right side is on x = 0.

    A block joins the band whose leftmost block it fits inside, between that block's tracks and
    NEST_GAP from them, PASSIVE_CLEAR to its left. Otherwise it starts a band of its own.
    """
    found = []
    for block in sorted(blocks, key=lambda block: -block.core.height()):
        for band in found:
            outer = band[-1]
            low, high = _inside(outer)
            spare = high - low - 2 * NEST_GAP - block.core.height()
            if spare >= 0:
                dx = outer.core.left - PASSIVE_CLEAR - block.core.right
                dy = low + NEST_GAP + snap(spare / 2) - block.core.bottom
                band.append(block.moved(dx, dy))
                break
        else:
            found.append([block.moved(-block.core.right, 0)])
    return found


def _beside_rows(block, dx, content):
    """A block moved dx across, its tracks carried left to the rows' left side."""
    moved = block.moved(dx, 0)
    for net, box in moved.tracks.items():
        wide = moved.add_box(layers.MET1, db.Box(content.left, box.bottom, box.right, box.top))
        for terminal in moved.terminals:
            if terminal.net == net and terminal.box == box:
                terminal.box = wide
        moved.tracks[net] = wide
    return moved


def extent(band, core=False):
    """Bounding box of a band's blocks, or of their cores."""
    total = db.Box()
    for block in band:
        total += block.core if core else block.bbox()
    return total


def column(items, inset=None):
    """Groups and bands of passive blocks moved into one column from the bottom up, in the order given.

    Groups have their rings' left sides on x = 0. A band (a list of blocks, as bands() gives)
    keeps PASSIVE_CLEAR from its neighbours and stands against the right side of the rows, or with
    inset its left side that many nm right of the rows' left side, with its tracks carried left
    across the rows, so that the met2 columns at the rows' left side can land on them. Returns the
    groups and blocks placed, in order, the bands flattened.
    """
    placed, cursor, previous = [], 0, None
    for item in items:
        kind = "band" if isinstance(item, list) else item.kind
        if previous is not None:
            if kind == "band" or previous == "band":
                cursor += PASSIVE_CLEAR
            else:
                cursor += WELL_GAP if previous == kind == "p" else HVI_CLEAR
        if kind == "band":
            box = extent(item)
            placed.append([block.moved(0, cursor - box.bottom) for block in item])
            cursor = extent(placed[-1]).top
        else:
            box = item.bbox()
            moved = item.moved(-item.ring.outer.left, cursor - box.bottom)
            placed.append(moved)
            cursor = moved.bbox().top
        previous = kind
    groups = [item for item in placed if _is_group(item)]
    if len(groups) == len(placed):
        return placed
    if not groups:
        raise LayoutError("passive blocks stand beside rows of transistors, and the cell has none")

    # Right-align each band on the rows, or inset it from their left side
    content = groups[0].rows[0].bbox(CONTENT)
    found = []
    for item in placed:
        if _is_group(item):
            found.append(item)
            continue
        core = extent(item, core=True)
        if core.width() + (inset or 0) > content.width():
            names = ", ".join(f"{block.kind} {block.element}" for block in item)
            kept = f" less the {inset / 1000} um kept for the columns" if inset else ""
            raise LayoutError(f"{names}: {core.width() / 1000} um wide, wider than the rows of "
                              f"{content.width() / 1000} um beside them{kept}")
        dx = content.right - core.right if inset is None else content.left + inset - core.left
        found += [_beside_rows(block, dx, content) for block in item]
    return found


def stack_passives(groups, blocks, inset=None):
    """Groups and bands of blocks in one column, the bands above the first group; returns both, placed."""
    placed = column(groups[:1] + bands(blocks) + groups[1:], inset)
    return [item for item in placed if _is_group(item)], [item for item in placed if not _is_group(item)]


def draw_cell(layout, cell, part):
    """Draws a built part as the cell's top cell, after a line that counts what the cell holds."""
    fingers = sum(group.fingers for group in cell.groups)
    segments = sum(resistor.segments for resistor in cell.resistors)
    print(f"layout: {cell.name}: {len(cell.groups)} devices, {fingers} fingers, "
          f"{segments} resistor segments, {len(cell.capacitors)} capacitors")
    top = layout.create_cell(cell.name)
    part.draw(top)
    return top

