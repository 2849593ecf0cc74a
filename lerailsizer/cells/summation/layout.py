# Summation stage floorplan

import klayout.db as db

from lerailsizer.layout import layers, place
from lerailsizer.layout.passives import poly_resistor
from lerailsizer.layout.primitives import (
    CONTENT, HVI_CLEAR, LICON_IN_POLY_END, M1_OVER_MCON, MCON, NWELL_OVER_DIFF, RING_GAP, SD_TRACK,
    TAP_WIDTH, TRACK_OVERHANG, TRACK_PITCH, Finger, LayoutError, Part, guard_ring, mos_row, pin, pin_at_end, ring_out,
    snap, split, tap_strip)

# Rows of each group, from the bottom up, and the devices of each row from left to right. The
# side-2 devices (n2d, p2d, m) stand left of the bias devices in the middle and the side-1
# devices (n1d, p1d, out) right of them, so that no track of one side runs beside its opposite.
SUBSTRATE = [["N9"], ["N5", "N6"], ["N7", "NC1", "N8"], ["N12", "N14", "N10", "N13", "N11"]]
SUPPLY = [["P14", "P12", "P10", "P11", "P13"], ["P5", "PB5", "P6"], ["P9"]]
CASCODES = {"n2d": ["P7"], "zp": ["PC1"], "n1d": ["P8"]}

# Centre of each cascode well across the cell, as a fraction of the widest row: P7 and P8 over
# the drains of N7 and N8 and the gates of N5 and N6, so that m and out stay short
CASCODE_PLACE = {"n2d": 0.45, "zp": 0.15, "n1d": 0.62}

# Centre of each resistor block below the substrate ring, as a fraction of the widest row
RESISTOR_PLACE = {"RN": 0.42, "RP": 0.58}

# Tracks on one level keep this far apart end to end, and a track's shapes lie this close to it, in nm
LEVEL_GAP = 1000
TRACK_BAND = 185

# A free range open at one end reaches this far, in nm
FAR = 10 ** 7

# Carried tracks stop this far inside a ring or short of a neighbouring block, in nm
REACH_MARGIN = 200

# A cascode well's taps keep this far from its diffusion, in nm
TAP_GAP = 550

# n-wells on different nets keep this far apart, and passives this far from groups, in nm
WELL_GAP = place.WELL_GAP
PASSIVE_CLEAR = place.PASSIVE_CLEAR

# Spines: vertical met2 per net, with via1 onto every met1 track of the net
SPINE = 300
SPINE_SPACE = 460
SPINE_END = 160
SPINE_STEP = 115
VIA1 = 150
VIA1_REACH = 250

# Two sets of wires share a spine unless that carries more than this much further met1
MERGE_CARRY = 3000

# Buses: horizontal met3 between spines of one net, with via2 onto each spine
BUS = 400
BUS_SPACE = 400
VIA2 = 200

# Spines keep this far from a resistor's poly
BODY_CLEAR = 450

# Supply rails' width
RAIL = 1000

# Opposite nets, whose spines keep apart
OPPOSITE = {"n1d": "n2d", "n2d": "n1d", "p1d": "p2d", "p2d": "p1d", "m": "out", "out": "m"}
OPPOSITE_CLEAR = 5000

# Nets routed first, the folding nodes before the rest
FIRST = ["n2d", "n1d", "m", "out", "p2d", "p1d"]


# Rows

def _row(cell, names):
    """One row of the named devices, fingers side by side, with short tracks on few levels.

    The folding nodes lose their met1 straps, every track is cut to the contacts it joins, and
    the tracks move up to the fewest levels. row.content keeps the row's full width.
    """
    fingers = []
    for name in names:
        group = cell.group(name)
        fingers += [Finger(group.d, group.g, group.s, group.name) for _ in range(group.fingers)]
    first = cell.group(names[0])
    for name in names[1:]:
        other = cell.group(name)
        if (other.device, float(other.w), float(other.l)) != (first.device, float(first.w), float(first.l)):
            raise LayoutError(f"devices {first.name} and {name} share a row but differ in device or finger size")

    # Dummies only where every diffusion ends on the body net, as Magic puts the whole area of a
    # net's diffusion on a dummy shorted to it, which then couples the net to the dummy's body
    fingers = split(fingers)
    row = mos_row(first.device, first.w, first.l, fingers, join=False)
    if any(net != first.b for net in _ends(row, fingers)):
        row = mos_row(first.device, first.w, first.l, fingers, dummies=0, join=False)
    row.match, row.body, row.arrangement, row.groups = first.match, first.b, "plain", list(names)
    content = row.bbox(CONTENT)
    _unstrap(row)
    _clip(row)
    _retrack(row)
    low = row.bbox(CONTENT)
    row.content = db.Box(content.left, low.bottom, content.right, content.top)
    return row


def _ends(row, fingers):
    """Nets of the outer columns of every diffusion of a row drawn from fingers (None between diffusions)."""
    sizes, count = [], 0
    for finger in fingers + [None]:
        if finger is None:
            if count:
                sizes.append(count)
            count = 0
        else:
            count += 1
    ends, cursor = [], 0
    for size in sizes:
        columns = size + 1 + 2 * row.dummies
        ends += [row.diffusions[cursor], row.diffusions[cursor + columns - 1]]
        cursor += columns
    return ends


def _unstrap(row):
    """Take the met1 strap and its mcons off every contact column of a folding node, leaving its li.

    The li column already joins the column's licons to its track; the met1 strap over the
    diffusion only lowers a resistance that the high-impedance folding nodes do not feel, while
    its edges couple to the gates beside it and to the well.
    """
    levels = {box.center().y - MCON // 2: net for net, box in row.sd_tracks.items() if net in FIRST}
    columns = [box for box in row.shapes[layers.LI]
               if box.width() == MCON and box.bottom in levels and box.top > 0]
    straps = []
    for column in columns:
        for box in row.shapes[layers.MET1]:
            if (box.left == column.left - M1_OVER_MCON and box.right == column.right + M1_OVER_MCON
                    and box.bottom >= 0 and box.top <= row.w + MCON):
                straps.append(box)
    row.shapes[layers.MET1] = [box for box in row.shapes[layers.MET1] if box not in straps]
    row.shapes[layers.MCON] = [cut for cut in row.shapes[layers.MCON]
                               if not any(strap.contains(cut.center()) for strap in straps)]


def _clip(row):
    """Shorten every met1 track of a row to the span of the contacts on it."""
    mcons = row.shapes.get(layers.MCON, [])
    metal = row.shapes[layers.MET1]
    for tracks in (row.gate_tracks, row.sd_tracks):
        for net, box in list(tracks.items()):
            on = [cut for cut in mcons if box.bottom <= cut.center().y <= box.top
                  and cut.left >= box.left and cut.right <= box.right]
            if not on:
                continue
            short = db.Box(min(cut.left for cut in on) - TRACK_OVERHANG, box.bottom,
                           max(cut.right for cut in on) + TRACK_OVERHANG, box.top)
            metal[metal.index(box)] = short
            for terminal in row.terminals:
                if terminal.net == net and terminal.box == box:
                    terminal.box = short
            tracks[net] = short


def _retrack(row):
    """Source/drain tracks moved up to the fewest levels under the row, nets whose spans keep apart sharing one.

    The folding nodes take the level nearest the diffusion first, so that their contact columns
    are the shortest. The row's own well or substrate net takes a level of its own, the last, as
    its track runs on across the ring. Every shape at a track's old height moves with it, and the
    contact columns and dummy gates that end there are cut to the new height. Each track's free
    range along its level is kept in row.free, as a box.
    """
    ring = row.body
    nets = sorted(row.sd_tracks, key=lambda net: (net == ring, FIRST.index(net) if net in FIRST else len(FIRST),
                                                  row.sd_tracks[net].left))
    levels, level_of = [], {}
    for net in nets:
        box = row.sd_tracks[net]
        for index, used in enumerate(levels):
            apart = all(box.left > other.right + LEVEL_GAP or box.right < other.left - LEVEL_GAP for other in used)
            if net != ring and apart:
                break
        else:
            index = len(levels)
            levels.append([])
        levels[index].append(box)
        level_of[net] = index
    old = {net: box.center().y for net, box in row.sd_tracks.items()}
    new = {net: -SD_TRACK - level_of[net] * TRACK_PITCH for net in nets}
    for layer, boxes in row.shapes.items():
        for index, box in enumerate(boxes):
            for net, y in old.items():
                shift = new[net] - y
                if shift == 0:
                    continue
                if box.bottom >= y - TRACK_BAND and box.top <= y + TRACK_BAND:
                    boxes[index] = box.moved(0, shift)
                    break
                if box.bottom in (y - MCON // 2, y - MCON // 2 - LICON_IN_POLY_END) and box.top > y + TRACK_BAND:
                    boxes[index] = db.Box(box.left, box.bottom + shift, box.right, box.top)
                    break
    for terminal in row.terminals:
        for net, y in old.items():
            if terminal.net == net and terminal.box == row.sd_tracks[net]:
                terminal.box = terminal.box.moved(0, new[net] - y)
    row.free = {}
    for net in nets:
        box = row.sd_tracks[net].moved(0, new[net] - old[net])
        row.sd_tracks[net] = box
        same = [row.sd_tracks[other] for other in nets if other != net and level_of.get(other) == level_of[net]]
        low = max([other.right + LEVEL_GAP for other in same if other.right < box.left], default=-FAR)
        high = min([other.left - LEVEL_GAP for other in same if other.left > box.right], default=FAR)
        row.free[net] = db.Box(low, box.bottom, high, box.top)


# Groups

def _group(rows, lefts, net, inner_x):
    """Rows stacked upwards at the given content lefts, inside one guard ring on net.

    inner_x is the (left, right) of the rows' area inside the ring. A p-channel group gets an
    n-well ring, the n-well 0.33 um beyond it and the thick oxide over the well; an n-channel
    group a substrate ring with its thick oxide 0.18 um beyond. Source tracks on net run across
    to both sides of the ring (group.joined holds them and the ring's long sides), and the other
    tracks may be carried anywhere in group.reach.
    """
    kind = rows[0].kind
    placed, bars, cursor = [], [], 0
    for row, left in zip(rows, lefts):
        if placed:
            bars.append(cursor + RING_GAP)
            cursor += 2 * RING_GAP + TAP_WIDTH
        content = row.content
        moved = row.moved(left - content.left, cursor - content.bottom)
        placed.append(moved)
        cursor += content.height()
    group = Part(f"{kind} group {net}")
    for row in placed:
        group.add(row)
    low = min(row.content.bottom for row in placed)
    high = max(row.content.top for row in placed)
    inner = db.Box(inner_x[0], low, inner_x[1], high).enlarged(RING_GAP, RING_GAP)
    ring = guard_ring("p" if kind == "n" else "n", inner, net, bars)
    group.add(ring)
    group.joined = [ring.metal["bottom"], ring.metal["top"], *ring_out(group, ring, placed, kind, net)]
    group.reach = (ring.outer.left + TAP_WIDTH + REACH_MARGIN, ring.outer.right - TAP_WIDTH - REACH_MARGIN)
    return group


def _well(row, net, left):
    """One p-channel row in the least n-well its taps allow, on net, its content's left at x = left.

    An n-tap stands upright at each end of the diffusion, and the n-well and thick oxide cover the
    diffusion and both taps by 0.33 um and no more, so the row's tracks lie outside the well. The
    source track on net runs out to both taps and up into their metal.
    """
    row = row.moved(left - row.content.left, -row.content.bottom)
    diffusion = row.bbox([layers.DIFF])
    group = Part(f"p well {net}")
    group.add(row)
    track = row.sd_tracks[net]
    metals = []
    for x in (diffusion.left - TAP_GAP - TAP_WIDTH, diffusion.right + TAP_GAP):
        tap = tap_strip("n", diffusion.height() / 1000, net, vertical=True).moved(x, diffusion.bottom)
        group.add(tap)
        metal = tap.boxes(net, "met1")[0]
        metals.append(group.add_box(layers.MET1, db.Box(metal.left, track.bottom, metal.right, metal.top)))
    carried = group.add_box(layers.MET1, db.Box(metals[0].left, track.bottom, metals[1].right, track.top))
    well = db.Box(diffusion.left - TAP_GAP - TAP_WIDTH, diffusion.bottom, diffusion.right + TAP_GAP + TAP_WIDTH,
                  diffusion.top).enlarged(NWELL_OVER_DIFF, NWELL_OVER_DIFF)
    group.add_box(layers.NWELL, well)
    group.add_box(layers.HVI, well)
    group.kind, group.rows, group.net, group.joined, group.well = "p", [row], net, [carried], well
    box = group.bbox()
    group.reach = (box.left + REACH_MARGIN, box.right - REACH_MARGIN)
    return group


# Routing

class Wire:
    """A met1 box of a net, which may be carried along x between low and high to meet a spine."""

    def __init__(self, net, box, low, high, owner):
        self.net, self.box, self.low, self.high, self.owner = net, box, low, high, owner


def _wires(groups, blocks):
    """Every track of the groups and blocks as a Wire, a group's joined boxes under one owner."""
    wires = []
    for number, group in enumerate(groups):
        low, high = group.reach
        for index, row in enumerate(group.rows):
            for side, tracks in (("gate", row.gate_tracks), ("sd", row.sd_tracks)):
                for net, box in tracks.items():
                    if net == group.net:
                        continue
                    free = row.free[net] if side == "sd" else db.Box(low, box.bottom, high, box.top)
                    left, right = max(low, free.left), min(high, free.right)
                    owner = ("track", number, index, side)
                    wires.append(Wire(net, box, min(left, box.left), max(right, box.right), owner))
        for box in group.joined:
            wires.append(Wire(group.net, box, box.left, box.right, ("ring", number)))
    for number, block in enumerate(blocks):
        for net, box in block.tracks.items():
            wires.append(Wire(net, box, block.reach[0], block.reach[1], ("block", number)))
    return wires


def _span(wires, extra=()):
    """(low, high) of a spine that lands on every wire and reaches the heights extra."""
    ys = [wire.box.center().y for wire in wires] + list(extra)
    return min(ys) - VIA1 // 2 - SPINE_END, max(ys) + VIA1 // 2 + SPINE_END


def _cost(wires, x):
    """Length of met1 carried to a spine at x, or None where a wire cannot reach it."""
    cost = 0
    for wire in wires:
        if x - VIA1_REACH < wire.low or x + VIA1_REACH > wire.high:
            return None
        cost += max(0, wire.box.left + VIA1_REACH - x) + max(0, x - wire.box.right + VIA1_REACH)
    return cost


def _free(net, x, low, high, spines, keepout):
    """Whether a spine of net at x from low to high clears the other spines and the resistors."""
    box = db.Box(x - SPINE // 2, low, x + SPINE // 2, high)
    for other, (ox, olow, ohigh) in spines:
        if olow - SPINE_SPACE < high and low < ohigh + SPINE_SPACE and abs(ox - x) < SPINE_SPACE + SPINE:
            return False
        if OPPOSITE.get(net) == other and olow < high and low < ohigh and abs(ox - x) < OPPOSITE_CLEAR:
            return False
    return not any(box.overlaps(area) for area in keepout)


def _spine(net, wires, spines, keepout, left, right, extra=()):
    """(carry, x) of the cheapest free spine that reaches every wire (and the heights extra), or None."""
    low, high = _span(wires, extra)
    best = None
    for x in range(snap(left), right, SPINE_STEP):
        cost = _cost(wires, x)
        if cost is None or not _free(net, x, low, high, spines, keepout):
            continue
        if best is None or cost < best[0]:
            best = (cost, x)
    return best


def _nearest(wires):
    """One wire of each ring, the one nearest the net's other wires, as a ring's sides are joined already."""
    kept = [wire for wire in wires if wire.owner[0] != "ring"]
    rings = {}
    for wire in wires:
        if wire.owner[0] == "ring":
            rings.setdefault(wire.owner, []).append(wire)
    for owner, found in rings.items():
        others = [wire.box.center().y for wire in wires if wire.owner != owner]
        middle = sum(others) / len(others) if others else 0
        kept.append(min(found, key=lambda wire: abs(wire.box.center().y - middle)))
    return kept


def _clusters(net, wires, spines, keepout, left, right):
    """Wires of one net in sets that one spine each reaches, two sets merged where that carries little more met1."""
    owners = {}
    for wire in wires:
        owners.setdefault(wire.owner, []).append(wire)
    sets = [list(found) for found in owners.values()]
    merged = True
    while merged and len(sets) > 1:
        merged = False
        for a in range(len(sets)):
            for b in range(a + 1, len(sets)):
                joined = _spine(net, sets[a] + sets[b], spines, keepout, left, right)
                alone = [_spine(net, found, spines, keepout, left, right) for found in (sets[a], sets[b])]
                if joined is not None and (None in alone or joined[0] <= alone[0][0] + alone[1][0] + MERGE_CARRY):
                    sets[a] += sets.pop(b)
                    merged = True
                    break
            if merged:
                break
    return sets


def _bridges(net, sets, spines, keepout, left, right):
    """Sets each given one wire of another set where their spine reaches it, if that joins them all.

    Returns the sets (with the wires added) and whether they are all joined, in which case the
    net needs no bus. Otherwise the sets come back as they were.
    """
    if len(sets) < 2:
        return sets, False
    joined = list(range(len(sets)))

    def root(index):
        while joined[index] != index:
            index = joined[index]
        return index

    grown = [list(found) for found in sets]
    for index, found in enumerate(sets):
        best = None
        for other, others in enumerate(sets):
            if other == index or root(other) == root(index):
                continue
            for wire in others:
                reach = _spine(net, found + [wire], spines, keepout, left, right)
                if reach is not None and (best is None or reach[0] < best[0]):
                    best = (reach[0], other, wire)
        if best is not None:
            grown[index].append(best[2])
            joined[root(index)] = root(best[1])
    if len({root(index) for index in range(len(sets))}) == 1:
        return grown, True
    return sets, False


def route(part, wires, keepout, order, left, right):
    """A met2 spine per set of wires of each net, carried met1 to the spine, met3 buses between a net's spines."""
    by_net = {}
    for wire in wires:
        by_net.setdefault(wire.net, []).append(wire)
    owners = {net: {wire.owner for wire in found} for net, found in by_net.items()}
    nets = [net for net in order if net in by_net] + sorted(net for net in by_net if net not in order)
    spines, buses, chosen = [], [], {}
    for net in nets:
        if len(owners[net]) < 2:
            continue
        sets = _clusters(net, _nearest(by_net[net]), spines, keepout, left, right)
        sets, bridged = _bridges(net, sets, spines, keepout, left, right)
        extra = [_bus(net, sets, buses)] if len(sets) > 1 and not bridged else []
        placed = []
        for found in sets:
            best = _spine(net, found, spines, keepout, left, right, extra)
            if best is None:
                raise LayoutError(f"no free spine reaches the tracks of net {net}")
            x = best[1]
            low, high = _span(found, extra)
            spines.append((net, (x, low, high)))
            placed.append((x, low, high, found))
        if extra:
            xs = [x for x, _, _, _ in placed]
            buses.append((net, extra[0], min(xs), max(xs)))
        chosen[net] = placed
    for net, placed in chosen.items():
        for x, low, high, found in placed:
            part.add_box(layers.MET2, db.Box(x - SPINE // 2, low, x + SPINE // 2, high))
            part.add_terminal(net, "met2", db.Box(x - SPINE // 2, low, x + SPINE // 2, high))
            for wire in found:
                box = wire.box
                y = box.center().y
                reach = db.Box(min(box.left, x - VIA1_REACH), box.bottom, max(box.right, x + VIA1_REACH), box.top)
                if reach != box:
                    part.add_box(layers.MET1, reach)
                part.add_box(layers.VIA1, db.Box(x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
    for net, y, low, high in buses:
        part.add_box(layers.MET3, db.Box(low - BUS // 2, y - BUS // 2, high + BUS // 2, y + BUS // 2))
        for x, _, _, _ in chosen[net]:
            part.add_box(layers.VIA2, db.Box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))
    part.spines, part.buses = chosen, buses
    return chosen


def _bus(net, sets, buses):
    """The height of a met3 bus between a net's sets of wires, in the gap between them where it can."""
    spans = sorted(_span(found) for found in sets)
    low = max(high for _, high in spans[:-1])
    high = spans[-1][0]
    middle = (low + high) // 2
    for shift in range(0, 40000, 100):
        for y in (middle + shift, middle - shift):
            if all(abs(y - other) >= BUS + BUS_SPACE for _, other, _, _ in buses):
                return snap(y)
    raise LayoutError(f"no height is free for the met3 bus of net {net}")


# Floorplan

def build(cell):
    """The summation stage as a Part, with groups and blocks (placed) and spines (net -> x, low, high, wires).

    The n-channel rows share one substrate ring, with the fold resistors below it. The cascodes
    P7, P8 and the bias diode PC1 stand in one band above it, each in the least n-well its row
    needs on its own body net, under the folded sources P5, P6 of the supply well on top. Every
    track stops at the last contact on it, and each net climbs met2 spines placed where its tracks
    need the least carrying, joined on met3 where one spine cannot reach them all.
    """
    substrate = [_row(cell, names) for names in SUBSTRATE]
    supply = [_row(cell, names) for names in SUPPLY]
    cascodes = {net: _row(cell, names) for net, names in CASCODES.items()}
    widest = max(row.content.width() for row in substrate + supply)

    def lefts(rows):
        return [snap((widest - row.content.width()) / 2) for row in rows]

    bottom = _group(substrate, lefts(substrate), "vss", (0, widest))
    top = _group(supply, lefts(supply), "vdd", (0, widest))

    # Cascode wells in one band above the substrate ring
    band_y = bottom.bbox().top + HVI_CLEAR
    wells = []
    for net, row in cascodes.items():
        width = row.content.width()
        group = _well(row, net, snap(widest * CASCODE_PLACE[net] - width / 2))
        wells.append(group.moved(0, band_y - group.bbox().bottom))
    # Push a well to the right of its left neighbour where a narrow sizing brings them too close
    wells.sort(key=lambda group: group.bbox().left)
    for index in range(1, len(wells)):
        short = wells[index - 1].well.right + WELL_GAP - wells[index].well.left
        if short > 0:
            shift = -snap(-short)
            low, high = wells[index].reach
            wells[index] = wells[index].moved(shift, 0)
            wells[index].reach = (low + shift, high + shift)
    band_top = max(group.bbox().top for group in wells)
    top = top.moved(0, band_top + WELL_GAP - top.bbox().bottom)

    # Resistors below the substrate ring
    blocks = []
    floor = bottom.bbox().bottom - PASSIVE_CLEAR
    for resistor in cell.resistors:
        part = poly_resistor(resistor.device, resistor.segments, resistor.l, resistor.a, resistor.b, resistor.body)
        box = part.bbox()
        x = snap(widest * RESISTOR_PLACE[resistor.name] - box.width() / 2)
        block = part.moved(x - box.left, floor - box.top)
        block.element, block.kind, block.core = resistor.name, "resistor", block.bbox()
        blocks.append(block)
    for block in blocks:
        others = [other.core for other in blocks if other is not block]
        low = max([other.right + REACH_MARGIN for other in others if other.right <= block.core.left] + [bottom.reach[0]])
        high = min([other.left - REACH_MARGIN for other in others if other.left >= block.core.right] + [bottom.reach[1]])
        block.reach = (low, high)
    keepout = [block.bbox([layers.POLY]).enlarged(BODY_CLEAR, BODY_CLEAR) for block in blocks]

    groups = [bottom] + wells + [top]
    part = Part(cell.name)
    for item in groups + blocks:
        part.add(item)
    wires = _wires(groups, blocks)
    route(part, wires, keepout, FIRST, bottom.ring.outer.left, bottom.ring.outer.right)

    # Supply rails on the outer rings, and a pin on every port
    rails = {}
    metal = bottom.ring.metal["bottom"]
    outer = bottom.ring.outer
    rails["vss"] = part.add_box(layers.MET1, db.Box(outer.left, metal.top - RAIL, outer.right, metal.top))
    metal, outer = top.ring.metal["top"], top.ring.outer
    rails["vdd"] = part.add_box(layers.MET1, db.Box(outer.left, metal.bottom, outer.right, metal.bottom + RAIL))
    for port in cell.ports:
        if port in rails:
            part.add(pin("met1", rails[port], port))
            continue
        tracks = [wire.box for wire in wires if wire.net == port]
        if not tracks:
            raise LayoutError(f"port {port} reaches no device of the cell")
        part.add(pin_at_end(tracks[0], port))
    part.groups, part.blocks = groups, blocks
    return part


def draw(layout, cell):
    return place.draw_cell(layout, cell, build(cell))
