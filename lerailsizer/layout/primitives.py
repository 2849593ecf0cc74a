# Device primitives

import copy
from dataclasses import dataclass

import klayout.db as db

from lerailsizer.errors import LerailError
from lerailsizer.kit import device as kit_device
from lerailsizer.layout import layers

GRID = 5

# Contacts and their enclosures
LICON = 170
LICON_PITCH = 340
MCON = 170
MCON_PITCH = 360
LICON_IN_DIFF = 60
LICON_IN_TAP = 120
LICON_IN_POLY_END = 80
LI_OVER_LICON = 80
M1_OVER_MCON = 30
M1_OVER_MCON_END = 60
NPC_OVER_LICON = 100

# Finger row
SD = LICON + 2 * LICON_IN_DIFF
ENDCAP = 130
TRACK = 290
TRACK_PITCH = 460
TRACK_OVERHANG = 100
GATE_TRACK = 385
SD_TRACK = 500

# Space between two diffusions of one row
BREAK = 600

# Poly contacts keep 130 nm from the finger's sides, so that their li and mcon clear the
# neighbouring source/drain columns at the minimum 5 V length of 0.5 um.
POLY_LICON_SIDE = 130

# Implants, thick oxide and wells
IMPLANT_OVER_DIFF = 125
HVNTM_OVER_DIFF = 185
HVI_OVER_TAP = 180
NWELL_OVER_DIFF = 330

# Taps, guard rings and groups
TAP_WIDTH = LICON + 2 * LICON_IN_TAP
TAP_LI = 330
TAP_MET1 = 290
RING_GAP = 450

# Clearances between groups: thick oxide apart by more than hvi.2a; and a pin's length
HVI_CLEAR = 800
PIN_LENGTH = 500

# Vias: cut, pitch, and the enclosure kept on every side of the cut array
CUT = {
    "met1": (MCON, MCON_PITCH, M1_OVER_MCON_END),
    "met2": (150, 320, 85),
    "met3": (200, 400, 85),
    "met4": (200, 400, 90),
}
METAL_MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}

# Shapes that a guard ring must clear
CONTENT = [layers.DIFF, layers.POLY, layers.LICON, layers.NPC, layers.LI, layers.MCON,
           layers.MET1, layers.VIA1, layers.MET2]


class LayoutError(LerailError):
    pass


@dataclass
class Terminal:
    """A box of metal on a named net, where a router may connect."""
    net: str
    layer: str
    box: db.Box


@dataclass
class Finger:
    """One unit finger: its drain, gate and source nets, and the schematic device it belongs to."""
    drain: str
    gate: str
    source: str
    name: str = ""


def nm(value, what="a dimension"):
    """Micrometres to nanometres on the 5 nm grid; off-grid values raise LayoutError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LayoutError(f"{what} must be a number of micrometres, not {value!r}") from None
    scaled = round(number * 1000)
    if abs(number * 1000 - scaled) > 1e-6 or scaled % GRID:
        raise LayoutError(f"{what} of {number} um is off the 5 nm grid")
    return scaled


def snap(value):
    return int(value // GRID * GRID)


def fit(low, high, cut, pitch):
    """Lower edges of as many cuts as fit between low and high, centred, on the grid."""
    room = high - low
    if room < cut:
        return []
    count = (room - cut) // pitch + 1
    span = cut + (count - 1) * pitch
    start = low + snap((room - span) / 2)
    return [start + index * pitch for index in range(count)]


def _shifted(value, shift):
    if isinstance(value, Part):
        return value.moved(shift.disp.x, shift.disp.y)
    if isinstance(value, db.Box):
        return value.transformed(shift)
    if isinstance(value, list):
        return [_shifted(item, shift) for item in value]
    if isinstance(value, dict):
        return {key: _shifted(item, shift) for key, item in value.items()}
    return value


class Part:
    """Shapes, texts and terminals of a primitive, in nanometres (database units of 1 nm).

    A placer moves parts with moved() and draws them flat into one cell with draw(). Terminals
    are metal boxes per net, where a router lands its vias. Pieces of one net that a primitive
    leaves apart are several terminals of that net, which the router must join.
    """

    def __init__(self, name):
        self.name = name
        self.shapes = {}
        self.texts = []
        self.terminals = []

    def add_box(self, layer, box):
        if box.width() <= 0 or box.height() <= 0:
            raise LayoutError(f"{self.name}: empty box {box} on {layers.NAMES.get(layer, layer)}")
        self.shapes.setdefault(layer, []).append(box)
        return box

    def add_text(self, layer, text, point):
        self.texts.append((layer, text, point))

    def add_terminal(self, net, layer, box):
        self.terminals.append(Terminal(net, layer, box))

    def add(self, other):
        for layer, boxes in other.shapes.items():
            self.shapes.setdefault(layer, []).extend(boxes)
        self.texts.extend(other.texts)
        self.terminals.extend(other.terminals)
        return self

    def moved(self, dx, dy):
        """A copy shifted by dx, dy nanometres."""
        shift = db.Trans(int(dx), int(dy))
        part = copy.copy(self)
        for key, value in vars(self).items():
            if key not in ("shapes", "texts", "terminals"):
                setattr(part, key, _shifted(value, shift))
        part.shapes = {layer: [box.transformed(shift) for box in boxes] for layer, boxes in self.shapes.items()}
        part.texts = [(layer, text, shift * point) for layer, text, point in self.texts]
        part.terminals = [Terminal(t.net, t.layer, t.box.transformed(shift)) for t in self.terminals]
        return part

    def bbox(self, only=None):
        """Bounding box of every shape, or of those on the given layers."""
        total = db.Box()
        for layer, boxes in self.shapes.items():
            if only is None or layer in only:
                for box in boxes:
                    total += box
        return total

    def nets(self):
        return sorted({terminal.net for terminal in self.terminals})

    def boxes(self, net, layer=None):
        """Terminal boxes of one net, optionally on one layer."""
        return [t.box for t in self.terminals if t.net == net and (layer is None or t.layer == layer)]

    def draw(self, cell):
        layout = cell.layout()
        for (number, datatype), boxes in self.shapes.items():
            shapes = cell.shapes(layout.layer(number, datatype))
            for box in boxes:
                shapes.insert(box)
        for (number, datatype), text, point in self.texts:
            cell.shapes(layout.layer(number, datatype)).insert(db.Text(text, db.Trans(point.x, point.y)))
        return cell


class Row(Part):
    """A row of unit fingers on one diffusion, from mos_row."""

    def devices(self):
        """(name, drain, gate, source) of every active finger, left to right."""
        return [(finger.name, finger.drain, finger.gate, finger.source) for finger in self.active]


def pattern(units, order, fingers_per_unit=1):
    """Fingers for a row from units and their order.

    units maps a letter to (drain, gate, source); order is a string such as "A B B A"
    (letters alone, "ABBA", also work). Each unit becomes fingers_per_unit fingers named by its letter.
    """
    letters = order.split() if " " in order.strip() else list(order.strip())
    if not letters:
        raise LayoutError("the unit order is empty")
    if fingers_per_unit < 1:
        raise LayoutError(f"a unit needs at least one finger, not {fingers_per_unit}")
    fingers = []
    for letter in letters:
        if letter not in units:
            raise LayoutError(f"unit {letter!r} of order {order!r} is not defined")
        drain, gate, source = units[letter]
        fingers.extend(Finger(drain, gate, source, letter) for _ in range(fingers_per_unit))
    return fingers


def _chain(fingers):
    """Orientation of each finger so that neighbours share a diffusion, preferring sources at both ends."""
    best = {}
    last = len(fingers) - 1
    for index, finger in enumerate(fingers):
        reached = {}
        for left, right, flipped in ((finger.source, finger.drain, False), (finger.drain, finger.source, True)):
            if index == 0:
                score, ways = int(left == finger.source), []
            elif left in best:
                score, ways = best[left]
            else:
                continue
            score += int(index == last and right == finger.source)
            if right not in reached or score > reached[right][0]:
                reached[right] = (score, ways + [flipped])
        if not reached:
            previous = fingers[index - 1]
            raise LayoutError(
                f"fingers {index} ({previous.name or '?'}) and {index + 1} ({finger.name or '?'}) share no "
                "source or drain net, so they cannot share a diffusion; reorder them or use two fingers per unit")
        best = reached
    return max(best.values(), key=lambda entry: entry[0])[1]


def split(fingers):
    """Fingers with a break (None) put in wherever the next finger cannot share the diffusion so far."""
    result, segment = [], []
    for finger in fingers:
        if finger is None:
            result.append(None)
            segment = []
            continue
        if segment:
            try:
                _chain(segment + [finger])
            except LayoutError:
                result.append(None)
                segment = []
        segment.append(finger)
        result.append(finger)
    return result


def _segments(fingers):
    segments, current = [], []
    for finger in fingers:
        if finger is None:
            if current:
                segments.append(current)
            current = []
        else:
            current.append(finger)
    if current:
        segments.append(current)
    return segments


def mos_row(device, w, l, fingers, dummies=1, join=True):
    """A row of unit fingers of width w and length l (um), on one diffusion or several.

    device is nfet_g5v0d10v5 or pfet_g5v0d10v5 (with or without the kit prefix); fingers is a list
    of Finger, for example from pattern(), where None starts a new diffusion (see split()). Fingers
    are flipped so that neighbours share a diffusion. dummies fingers are added at both ends of
    every diffusion, with gate and both diffusions on the net of the end diffusion. The first
    diffusion runs from x = 0 and y = 0 to y = w; gate nets get met1 tracks above the row,
    source/drain nets met1 tracks below it, in order of first use. With join, a net that is both a
    gate and a source/drain (a diode) gets a met2 jumper between its two tracks.

    Returns a Row: a Part with the extra attributes kind ("n" or "p"), model, w and l (nm),
    active (the fingers as drawn), diffusions (net of each source/drain column, dummies included),
    gate_tracks and sd_tracks (net -> met1 box), and terminals on every track and jumper.
    """
    try:
        key, facts = kit_device(device)
    except LerailError as error:
        raise LayoutError(str(error)) from None
    kind = facts["polarity"]
    width, length = nm(w, "finger width"), nm(l, "finger length")
    if width < nm(facts["wmin"]):
        raise LayoutError(f"finger width {w} um is under the kit minimum of {facts['wmin']} um for {key}")
    if length < nm(facts["lmin"]):
        raise LayoutError(f"finger length {l} um is under the kit minimum of {facts['lmin']} um for {key}")
    segments = _segments(fingers or [])
    if not segments:
        raise LayoutError("a row needs at least one finger")
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 0:
        raise LayoutError(f"dummies must be a whole number of fingers at each end, not {dummies!r}")
    for finger in fingers:
        if finger is None:
            continue
        for net in (finger.drain, finger.gate, finger.source):
            if not isinstance(net, str) or not net or any(char.isspace() for char in net):
                raise LayoutError(f"finger {finger.name or '?'} has a bad net name {net!r}")

    # Orient the fingers of each diffusion and add the dummies
    pitch = SD + length
    active, diffusions, column_x, gates = [], [], [], []
    cursor = 0
    diff_boxes = []
    for segment in segments:
        flips = _chain(segment)
        nets = [segment[0].drain if flips[0] else segment[0].source]
        for finger, flipped in zip(segment, flips):
            nets.append(finger.source if flipped else finger.drain)
            active.append(finger)
        nets = [nets[0]] * dummies + nets + [nets[-1]] * dummies
        segment_gates = ([(nets[0], True)] * dummies + [(finger.gate, False) for finger in segment]
                         + [(nets[-1], True)] * dummies)
        for index, net in enumerate(nets):
            diffusions.append(net)
            column_x.append(cursor + index * pitch + SD // 2)
        for index, (net, dummy) in enumerate(segment_gates):
            gates.append((cursor + index * pitch + SD, net, dummy))
        right = cursor + len(segment_gates) * pitch + SD
        diff_boxes.append(db.Box(cursor, 0, right, width))
        cursor = right + BREAK
    total = diff_boxes[-1].right

    gate_nets = list(dict.fromkeys(net for _, net, dummy in gates if not dummy))
    sd_nets = list(dict.fromkeys(diffusions))
    gate_y = {net: width + GATE_TRACK + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
    sd_y = {net: -SD_TRACK - index * TRACK_PITCH for index, net in enumerate(sd_nets)}

    row = Row(f"{key} w={w} l={l}")
    row.kind, row.model, row.w, row.l = kind, facts["model"], width, length
    row.active, row.diffusions, row.dummies = active, diffusions, dummies
    row.segments = len(segments)

    # Diffusions, with the implant and the n-channel tip implant across the breaks between them
    for diff in diff_boxes:
        row.add_box(layers.DIFF, diff)
    span = db.Box(0, 0, total, width)
    row.add_box(layers.NSDM if kind == "n" else layers.PSDM, span.enlarged(IMPLANT_OVER_DIFF, IMPLANT_OVER_DIFF))
    if kind == "n":
        row.add_box(layers.HVNTM, span.enlarged(HVNTM_OVER_DIFF, HVNTM_OVER_DIFF))

    # Source/drain columns down to their tracks
    licons = fit(LICON_IN_DIFF, width - LICON_IN_DIFF, LICON, LICON_PITCH)
    for centre, net in zip(column_x, diffusions):
        left, right = centre - LICON // 2, centre + LICON // 2
        for y in licons:
            row.add_box(layers.LICON, db.Box(left, y, right, y + LICON))
        track = sd_y[net]
        column = row.add_box(layers.LI, db.Box(left, track - MCON // 2, right, licons[-1] + LICON + LI_OVER_LICON))

        # Keep the mcons under the li column, which the licon pitch can leave short of the diffusion's end
        mcons = fit(LICON_IN_DIFF, min(width - LICON_IN_DIFF, column.top), MCON, MCON_PITCH)
        for y in mcons + [track - MCON // 2]:
            row.add_box(layers.MCON, db.Box(left, y, right, y + MCON))
        row.add_box(layers.MET1, db.Box(left - M1_OVER_MCON, mcons[0] - M1_OVER_MCON_END,
                                        right + M1_OVER_MCON, mcons[-1] + MCON + M1_OVER_MCON_END))

    # Gates, each contacted on the track of its net
    for left, net, dummy in gates:
        right = left + length
        track = sd_y[net] if dummy else gate_y[net]
        if dummy:
            poly = db.Box(left, track - LICON // 2 - LICON_IN_POLY_END, right, width + ENDCAP)
        else:
            poly = db.Box(left, -ENDCAP, right, track + LICON // 2 + LICON_IN_POLY_END)
        row.add_box(layers.POLY, poly)
        contacts = fit(left + POLY_LICON_SIDE, right - POLY_LICON_SIDE, LICON, LICON_PITCH)
        if not contacts:
            raise LayoutError(f"finger length {l} um leaves no room for a gate contact")
        bottom, top = track - LICON // 2, track + LICON // 2
        for x in contacts:
            row.add_box(layers.LICON, db.Box(x, bottom, x + LICON, top))
        pad = row.add_box(layers.LI, db.Box(contacts[0], bottom - LI_OVER_LICON, contacts[-1] + LICON, top + LI_OVER_LICON))
        for x in fit(pad.left, pad.right, MCON, MCON_PITCH):
            row.add_box(layers.MCON, db.Box(x, bottom, x + MCON, top))
        if dummy:
            row.add_box(layers.NPC, db.Box(contacts[0] - NPC_OVER_LICON, bottom - NPC_OVER_LICON,
                                           contacts[-1] + LICON + NPC_OVER_LICON, top + NPC_OVER_LICON))

    # Nitride cut over every gate contact above the diffusion
    low, high = min(gate_y.values()), max(gate_y.values())
    row.add_box(layers.NPC, db.Box(0, low - LICON // 2 - NPC_OVER_LICON, total, high + LICON // 2 + NPC_OVER_LICON))

    # Tracks, full length so that a router may land anywhere
    row.gate_tracks, row.sd_tracks = {}, {}
    for tracks, places in ((row.gate_tracks, gate_y), (row.sd_tracks, sd_y)):
        for net, y in places.items():
            box = row.add_box(layers.MET1, db.Box(-TRACK_OVERHANG, y - TRACK // 2, total + TRACK_OVERHANG, y + TRACK // 2))
            tracks[net] = box
            row.add_terminal(net, "met1", box)

    # Join the two tracks of a diode with met2 above its first source/drain column
    if join:
        for net in gate_nets:
            if net not in sd_y:
                continue
            centre = column_x[diffusions.index(net)]
            for y in (sd_y[net], gate_y[net]):
                row.add_box(layers.VIA1, db.Box(centre - 75, y - 75, centre + 75, y + 75))
            jumper = row.add_box(layers.MET2, db.Box(centre - 150, sd_y[net] - 160, centre + 150, gate_y[net] + 160))
            row.add_terminal(net, "met2", jumper)
    return row


def _band_contacts(part, band, along_x, low, high):
    """Licons, li, mcons and met1 along a tap band, with cuts between low and high."""
    if along_x:
        middle = (band.bottom + band.top) // 2
        for x in fit(low, high, LICON, LICON_PITCH):
            part.add_box(layers.LICON, db.Box(x, middle - LICON // 2, x + LICON, middle + LICON // 2))
        for x in fit(low, high, MCON, MCON_PITCH):
            part.add_box(layers.MCON, db.Box(x, middle - MCON // 2, x + MCON, middle + MCON // 2))
    else:
        middle = (band.left + band.right) // 2
        for y in fit(low, high, LICON, LICON_PITCH):
            part.add_box(layers.LICON, db.Box(middle - LICON // 2, y, middle + LICON // 2, y + LICON))
        for y in fit(low, high, MCON, MCON_PITCH):
            part.add_box(layers.MCON, db.Box(middle - MCON // 2, y, middle + MCON // 2, y + MCON))


def _band_metal(part, band, along_x, net):
    """li and met1 centred on a tap band, ending short of its ends by the same margins."""
    li_margin = (TAP_WIDTH - TAP_LI) // 2
    m1_margin = (TAP_WIDTH - TAP_MET1) // 2
    part.add_box(layers.LI, band.enlarged(-li_margin, -li_margin))
    metal = part.add_box(layers.MET1, band.enlarged(-m1_margin, -m1_margin))
    part.add_terminal(net, "met1", metal)
    return metal


def _check_kind(kind):
    if kind not in ("n", "p"):
        raise LayoutError(f"a tap is 'p' (substrate) or 'n' (n-well), not {kind!r}")


def tap_strip(kind, length, net, vertical=False):
    """A straight tap, 0.41 um wide and length um long, from the origin along x (or y).

    kind "p" is a substrate tap (p+ implant), "n" an n-well tap (n+ implant in its own n-well).
    Both carry licons, li, mcons, a met1 terminal on net, and the thick-oxide marker.
    """
    _check_kind(kind)
    size = nm(length, "tap length")
    if size < TAP_WIDTH:
        raise LayoutError(f"tap length {length} um is under the tap width of {TAP_WIDTH / 1000} um")
    part = Part(f"{kind}tap {length}")
    band = db.Box(0, 0, TAP_WIDTH, size) if vertical else db.Box(0, 0, size, TAP_WIDTH)
    part.add_box(layers.TAP, band)
    part.add_box(layers.PSDM if kind == "p" else layers.NSDM, band.enlarged(IMPLANT_OVER_DIFF, IMPLANT_OVER_DIFF))
    _band_contacts(part, band, not vertical, LICON_IN_TAP, size - LICON_IN_TAP)
    _band_metal(part, band, not vertical, net)
    if kind == "n":
        well = part.add_box(layers.NWELL, band.enlarged(NWELL_OVER_DIFF, NWELL_OVER_DIFF))
        part.add_box(layers.HVI, well)
    else:
        part.add_box(layers.HVI, band.enlarged(HVI_OVER_TAP, HVI_OVER_TAP))
    return part


def guard_ring(kind, inner, net, bars=()):
    """A closed tap ring, 0.41 um wide, around the clear area inner (a db.Box in nm).

    kind "p" is a substrate ring, "n" an n-well ring; the caller draws the well and thick oxide.
    bars are the lower edges of tap bars, 0.41 um tall, that cross the ring from side to side.
    Returns a Part with the ring's met1 sides and bars as terminals on net, metal (side name ->
    met1 box), bars (the bars' tap boxes) and outer (the tap's outer box).
    """
    _check_kind(kind)
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise LayoutError("a guard ring needs a clear area inside")
    part = Part(f"{kind} ring")
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    width = TAP_WIDTH
    sides = {
        "bottom": db.Box(x0 - width, y0 - width, x1 + width, y0),
        "top": db.Box(x0 - width, y1, x1 + width, y1 + width),
        "left": db.Box(x0 - width, y0, x0, y1),
        "right": db.Box(x1, y0, x1 + width, y1),
    }
    crossing = []
    for y in sorted(bars):
        if y < y0 or y + width > y1:
            raise LayoutError(f"a tap bar at y = {y / 1000} um lies outside the ring")
        if crossing and y < crossing[-1].top:
            raise LayoutError(f"tap bars at y = {crossing[-1].bottom / 1000} um and {y / 1000} um overlap")
        crossing.append(db.Box(x0 - width, y, x1 + width, y + width))
    for band in list(sides.values()) + crossing:
        part.add_box(layers.TAP, band)

    # Implant over the ring, as four boxes around a hole, and over every bar
    implant = layers.PSDM if kind == "p" else layers.NSDM
    edge = IMPLANT_OVER_DIFF
    outer = inner.enlarged(width, width)
    big = outer.enlarged(edge, edge)
    part.add_box(implant, db.Box(big.left, big.bottom, big.right, y0 + edge))
    part.add_box(implant, db.Box(big.left, y1 - edge, big.right, big.top))
    part.add_box(implant, db.Box(big.left, y0 + edge, x0 + edge, y1 - edge))
    part.add_box(implant, db.Box(x1 - edge, y0 + edge, big.right, y1 - edge))
    for band in crossing:
        part.add_box(implant, band.enlarged(edge, edge))

    # Contacts: the long sides run corner to corner, the short sides stop short of them
    part.metal = {}
    for name, band in sides.items():
        if name in ("bottom", "top"):
            _band_contacts(part, band, True, band.left + LICON_IN_TAP, band.right - LICON_IN_TAP)
            part.metal[name] = _band_metal(part, band, True, net)
        else:
            _band_contacts(part, band, False, y0 + 80, y1 - 80)
            tall = db.Box(band.left, band.bottom - width, band.right, band.top + width)
            part.metal[name] = _band_metal(part, tall, False, net)

    # Bars: contacts between the sides' contact columns, metal merged into the sides' metal
    for band in crossing:
        _band_contacts(part, band, True, x0 + LICON_IN_TAP, x1 - LICON_IN_TAP)
        _band_metal(part, band, True, net)
    part.bars, part.outer = crossing, outer
    return part


def mos_group(rows, net):
    """Rows of one polarity stacked upwards in the order given, centred, inside a guard ring.

    An n-channel group gets a substrate ring on net (its body); a p-channel group an n-well ring on
    net (its well), the n-well 0.33 um beyond the ring, and the thick oxide over the well. A tap
    bar crosses the ring between every two rows, so that no diffusion is further from a tap than
    about half its finger width plus its tracks. The thick oxide of an n-channel group ends 0.18 um
    beyond its ring. Source/drain tracks on net run on across the ring on met1. Returns a Part
    with rows (the moved Rows), ring, and the terminals of both.
    """
    if not rows:
        raise LayoutError("a group needs at least one row")
    kinds = {row.kind for row in rows}
    if len(kinds) != 1:
        raise LayoutError("a group holds rows of one polarity only")
    kind = kinds.pop()

    # Stack the rows by their content boxes, a tap bar and its clearances apart
    widest = max(row.bbox(CONTENT).width() for row in rows)
    placed, bars, cursor = [], [], 0
    for row in rows:
        if placed:
            bars.append(cursor + RING_GAP)
            cursor += 2 * RING_GAP + TAP_WIDTH
        content = row.bbox(CONTENT)
        dx = snap((widest - content.width()) / 2) - content.left
        dy = cursor - content.bottom
        placed.append(row.moved(dx, dy))
        cursor += content.height()

    group = Part(f"{kind} group")
    for row in placed:
        group.add(row)
    content = group.bbox(CONTENT)
    ring = guard_ring("p" if kind == "n" else "n", content.enlarged(RING_GAP, RING_GAP), net, bars)
    group.add(ring)

    ring_out(group, ring, placed, kind, net)
    return group


def ring_out(group, ring, placed, kind, net):
    """Carry the rows' source tracks on the ring's net across both sides of the ring, and add the n-well
    (p-channel group) and thick oxide; returns the carried tracks."""
    left, right = ring.metal["left"].left, ring.metal["right"].right
    carried = []
    for row in placed:
        track = row.sd_tracks.get(net)
        if track is not None:
            carried.append(group.add_box(layers.MET1, db.Box(left, track.bottom, right, track.top)))
    if kind == "p":
        well = group.add_box(layers.NWELL, ring.outer.enlarged(NWELL_OVER_DIFF, NWELL_OVER_DIFF))
        group.add_box(layers.HVI, well)
    else:
        group.add_box(layers.HVI, ring.outer.enlarged(HVI_OVER_TAP, HVI_OVER_TAP))
    group.kind, group.rows, group.ring, group.net = kind, placed, ring, net
    return carried


def via_stack(net, width=0.8, height=0.8, bottom="li", top="met4"):
    """Stacked vias from bottom to top (li, met1, met2, met3, met4), centred on the origin.

    Every layer gets a width x height pad, and every cut layer as many cuts as fit. Returns a Part
    with terminals on net on the bottom and top layers.
    """
    if bottom not in layers.STACK or top not in layers.STACK:
        raise LayoutError(f"via stacks run between {', '.join(layers.STACK)}, not {bottom} and {top}")
    first, last = layers.STACK.index(bottom), layers.STACK.index(top)
    if first >= last:
        raise LayoutError(f"a via stack runs upwards, so {bottom} to {top} is not one")
    across, up = nm(width, "via stack width"), nm(height, "via stack height")
    pad = db.Box(-snap(across / 2), -snap(up / 2), -snap(across / 2) + across, -snap(up / 2) + up)
    part = Part(f"via stack {bottom}-{top}")
    for name in layers.STACK[first:last + 1]:
        if min(across, up) < METAL_MIN_WIDTH[name]:
            raise LayoutError(f"a {width} x {height} um pad is narrower than {name} allows")
        part.add_box(layers.METALS[name], pad)
    for name in layers.STACK[first + 1:last + 1]:
        cut, pitch, margin = CUT[name]
        xs = fit(pad.left + margin, pad.right - margin, cut, pitch)
        ys = fit(pad.bottom + margin, pad.top - margin, cut, pitch)
        if not xs or not ys:
            raise LayoutError(f"a {width} x {height} um via stack has no room for a cut onto {name}")
        for x in xs:
            for y in ys:
                part.add_box(layers.CUTS[name], db.Box(x, y, x + cut, y + cut))
    part.add_terminal(net, bottom, pad)
    part.add_terminal(net, top, pad)
    return part


def pin(layer, box, net):
    """A labelled pin: metal, pin shape and label text of net on layer (li or met1 to met4)."""
    if layer not in layers.PIN:
        raise LayoutError(f"pins go on {', '.join(layers.PIN)}, not {layer}")
    part = Part(f"pin {net}")
    part.add_box(layers.METALS[layer], box)
    part.add_box(layers.PIN[layer], box)
    part.add_text(layers.LABEL[layer], net, box.center())
    part.add_terminal(net, layer, box)
    return part


def pin_on(part, net, layer="met1"):
    """A labelled pin at one end of the first terminal of net on layer."""
    boxes = part.boxes(net, layer)
    if not boxes:
        raise LayoutError(f"no {layer} terminal of net {net} to put a pin on")
    return pin_at_end(boxes[0], net, layer)


def pin_at_end(box, net, layer="met1"):
    """A labelled pin over the left or bottom end of a wire box, along its longer side."""
    if box.width() >= box.height():
        end = db.Box(box.left, box.bottom, box.left + min(PIN_LENGTH, box.width()), box.top)
    else:
        end = db.Box(box.left, box.bottom, box.right, box.bottom + min(PIN_LENGTH, box.height()))
    return pin(layer, end, net)
