# Routing: met2 columns, supply rails and pins

import klayout.db as db

from lerailsizer.layout import layers, place
from lerailsizer.layout.primitives import CONTENT, LayoutError, pin, pin_at_end

# Supply rails' width, in nm
RAIL = 1000

# Vertical met2 columns, one per net and slot, with via1 onto every met1 track of the net
COLUMN = 300
COLUMN_PITCH = 460
COLUMN_MARGIN = 600
COLUMN_END = 160
COLUMN_SPACE = 300
VIA1 = 150


def zone(nets):
    """Width at the rows' left side that holds one column for every net and keeps blocks clear of them."""
    return COLUMN_MARGIN + len(nets) * COLUMN_PITCH + COLUMN_SPACE


def room(blocks, nets):
    """Content width that leaves one column for every net left of the widest band of blocks."""
    widest = max((place.extent(band, core=True).width() for band in place.bands(blocks)), default=0)
    return zone(nets) + widest


def columns(groups, blocks=(), ports=(), first=(), last=()):
    """Net -> (x, low, high, tracks) for every net whose tracks are not already joined, by the left-edge rule.

    The tracks of passive blocks are joined as the rows' are. A block's net that reaches nothing
    else is refused unless it is a port, and no column may come within COLUMN_SPACE of a block.
    Nets in first take their slots before the others, in the order given, and nets in last after
    them, so that the first lie at the left and the last away from them where other columns fill
    the slots between.
    """
    tracks, pieces = {}, {}
    for number, group in enumerate(groups):
        for index, row in enumerate(group.rows):
            for side, found in (("gate", row.gate_tracks), ("sd", row.sd_tracks)):
                for net, box in found.items():
                    tracks.setdefault(net, []).append(box)
                    joined = side == "sd" and net == group.net
                    pieces.setdefault(net, set()).add(("ring", number) if joined else (number, index, side))
    for number, block in enumerate(blocks):
        for net, box in block.tracks.items():
            tracks.setdefault(net, []).append(box)
            pieces.setdefault(net, set()).add(("block", number, net))

    # Land a ring's net that a block shares on the ring's side nearest the blocks
    if blocks:
        middle = sum(block.core.center().y for block in blocks) / len(blocks)
        shared = {net for block in blocks for net in block.tracks}
        for number, group in enumerate(groups):
            if group.net in shared:
                side = "top" if group.ring.outer.center().y < middle else "bottom"
                tracks[group.net].append(group.ring.metal[side])
                pieces[group.net].add(("ring", number))

    # Refuse a passive terminal left on its own
    for block in blocks:
        for net in block.tracks:
            if len(pieces[net]) == 1 and net not in ports:
                raise LayoutError(f"net {net} of {block.kind} {block.element} reaches nothing else in the cell")
    spans = []
    for net, boxes in tracks.items():
        if len(pieces[net]) > 1:
            low = min(box.center().y for box in boxes) - VIA1 // 2 - COLUMN_END
            high = max(box.center().y for box in boxes) + VIA1 // 2 + COLUMN_END
            spans.append((low, high, net))

    def rank(span):
        net = span[2]
        if net in first:
            return (0, list(first).index(net), span)
        return (2 if net in last else 1, 0, span)

    spans.sort(key=rank)

    # Left-edge assignment: each net takes the first slot that is free along it
    content = groups[0].rows[0].bbox(CONTENT)
    slots, chosen = [], {}
    for low, high, net in spans:
        for slot, taken in enumerate(slots):
            if all(top + COLUMN_SPACE <= low or high + COLUMN_SPACE <= bottom for bottom, top in taken):
                break
        else:
            slot = len(slots)
            slots.append([])
        slots[slot].append((low, high))
        x = content.left + COLUMN_MARGIN + slot * COLUMN_PITCH + COLUMN // 2
        if x + COLUMN // 2 + COLUMN_MARGIN > content.right:
            raise LayoutError(f"{len(slots)} met2 columns do not fit across rows {content.width() / 1000} um wide")
        column = db.Box(x - COLUMN // 2, low, x + COLUMN // 2, high)
        for block in blocks:
            if column.enlarged(COLUMN_SPACE, COLUMN_SPACE).overlaps(block.core):
                raise LayoutError(f"the met2 column of net {net} at x = {x / 1000} um runs into {block.kind} "
                                  f"{block.element}, whose left side is at {block.core.left / 1000} um")
        chosen[net] = (x, low, high, tracks[net])
    return chosen


def route(part, chosen):
    for net, (x, low, high, boxes) in chosen.items():
        column = part.add_box(layers.MET2, db.Box(x - COLUMN // 2, low, x + COLUMN // 2, high))
        part.add_terminal(net, "met2", column)
        for box in boxes:
            y = box.center().y
            part.add_box(layers.VIA1, db.Box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))


def rails(part, groups, ports):
    """met1 rails under the bottom ring and over the top ring, where their nets are ports."""
    found = {}
    bottom, top = groups[0], groups[-1]
    if bottom.net in ports:
        metal, outer = bottom.ring.metal["bottom"], bottom.ring.outer
        found[bottom.net] = part.add_box(layers.MET1, db.Box(outer.left, metal.top - RAIL, outer.right, metal.top))
    if top.net in ports and top.net not in found:
        metal, outer = top.ring.metal["top"], top.ring.outer
        found[top.net] = part.add_box(layers.MET1, db.Box(outer.left, metal.bottom, outer.right, metal.bottom + RAIL))
    return found


def pins(part, groups, ports, rail_boxes, blocks=()):
    for port in ports:
        if port in rail_boxes:
            part.add(pin("met1", rail_boxes[port], port))
            continue
        tracks = [box for group in groups for row in group.rows
                  for found in (row.gate_tracks, row.sd_tracks) for net, box in found.items() if net == port]
        tracks += [box for block in blocks for net, box in block.tracks.items() if net == port]
        rings = [group.ring.metal["left"] for group in groups if group.net == port]
        boxes = tracks or rings
        if not boxes:
            raise LayoutError(f"port {port} reaches no device of the cell")
        part.add(pin_at_end(boxes[0], port))
