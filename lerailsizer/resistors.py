# Resistor sizes, layout against schematic

from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from lerailsizer import cells as registry
from lerailsizer import kit, spec
from lerailsizer.errors import KitError, LerailError
from lerailsizer.layout import layers

DEVICES_CELL = "devices"
DEVICES_SCHEMATIC = "cells/devices.spice"

# Largest difference between a drawn body and its schematic line, as a share of the schematic value
TOLERANCE = Fraction(1, 100)

KIT_PREFIX = "sky130_fd_pr__"

# Layers above met4 in the kit's GDS map, which the project does not draw but a net may use
VIA4 = (71, 44)
MET5 = (72, 20)

# Routing layers from li up, each with the layers whose texts name its nets
ROUTING = [
    ("li", layers.LI, [layers.LI, layers.PIN["li"], layers.LABEL["li"]]),
    ("met1", layers.MET1, [layers.MET1, layers.PIN["met1"], layers.LABEL["met1"]]),
    ("met2", layers.MET2, [layers.MET2, layers.PIN["met2"], layers.LABEL["met2"]]),
    ("met3", layers.MET3, [layers.MET3, layers.PIN["met3"], layers.LABEL["met3"]]),
    ("met4", layers.MET4, [layers.MET4, layers.PIN["met4"], layers.LABEL["met4"]]),
    ("met5", MET5, [MET5, (72, 16), (72, 5)]),
]
ROUTING_CUTS = [layers.MCON, layers.VIA1, layers.VIA2, layers.VIA3, VIA4]


@dataclass
class Body:
    """One drawn resistor body: width and length in um, and its lower left corner.

    ends holds a point inside the head at each end, in database units, and nets the net of each
    head once the layout's nets are traced.
    """
    width: Fraction
    length: Fraction
    x: Fraction
    y: Fraction
    ends: tuple = ()
    nets: tuple = ()

    def place(self):
        return f"({float(self.x):.3f}, {float(self.y):.3f}) um"


@dataclass
class Line:
    """One resistor line of a schematic: instance, model, width from the model and L, in um.

    ends are the nets of its two terminals and body the net of its body, all with the path of the
    calls that lead to it.
    """
    name: str
    model: str
    width: Fraction
    length: Fraction
    where: str
    ends: tuple = ()
    body: str = ""


@dataclass
class Schematic:
    """Resistor lines of a cell through its calls, its ports, and how many terminals other than
    resistor ends (resistor bodies included) land on each net."""
    lines: list
    ports: list
    others: Counter = field(default_factory=Counter)


@dataclass
class Net:
    """What a layout net carries beside resistor heads: the labels that name schematic ports, and
    whether it reaches another device."""
    labels: frozenset
    device: bool = False


@dataclass
class Chain:
    """Resistors in series through nets that reach nothing else, in order, with the two end nets."""
    members: list
    ends: tuple


def options(parser):
    parser.add_argument("--cell", action="append",
                        help="check only this cell (may be repeated; default: devices and the design's cells)")


def shown(path):
    """A path relative to the current folder where it lies below it."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve())
    except ValueError:
        return path


def _um(value, dbu):
    return Fraction(value) * Fraction(repr(dbu))


def _at(x, y, dbu):
    return f"({float(_um(x, dbu)):.3f}, {float(_um(y, dbu)):.3f}) um"


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def _open(path, name):
    """The layout of GDS file path with cell name flattened in memory."""
    path = Path(path)
    if not path.is_file():
        raise LerailError(f"layout {shown(path)} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LerailError(f"layout {shown(path)} cannot be read: {str(error).splitlines()[0]}") from None
    cell = layout.cell(name)
    if cell is None:
        raise LerailError(f"layout {shown(path)} holds no cell {name}")
    cell.flatten(True)
    return layout, cell


def bodies(path, name):
    """Every resistor body of cell name in the GDS file path, through its hierarchy."""
    layout, cell = _open(path, name)
    return _bodies(layout, cell, path)


def _bodies(layout, cell, path):
    """A body is high-resistance poly under the poly resistor marker, inside the URPM implant, one
    rectangle with a head of plain poly at each of two opposite ends and no contact on it. Its
    length runs between the heads.
    """
    dbu = layout.dbu
    poly = _region(layout, cell, layers.POLY)
    marker = _region(layout, cell, layers.POLYRES)
    implant = _region(layout, cell, layers.URPM)
    licon = _region(layout, cell, layers.LICON)
    heads = poly - marker
    found = []
    for polygon in (marker & poly).each():
        box = polygon.bbox()
        corner = _at(box.left, box.bottom, dbu)
        if not polygon.is_box():
            raise LerailError(f"{shown(path)}: the resistor body at {corner} is not one rectangle")
        if not (db.Region(box) - implant).is_empty():
            raise LerailError(f"{shown(path)}: the resistor body at {corner} is not wholly inside the URPM implant")

        # Refuse a contact on the body, which Magic still reads as full length
        inside = licon & db.Region(box)
        if not inside.is_empty():
            contact = inside.bbox()
            raise LerailError(f"{shown(path)}: the resistor body at {corner} has a licon inside it at "
                              f"{_at(contact.left, contact.bottom, dbu)}, which shorts part of its length")

        # Find the sides where a head of plain poly touches the body
        sides = {}
        for head in heads.interacting(db.Region(box.enlarged(1, 1))).each():
            around = head.bbox()
            if around.bottom >= box.top:
                side = "top"
            elif around.top <= box.bottom:
                side = "bottom"
            elif around.left >= box.right:
                side = "right"
            elif around.right <= box.left:
                side = "left"
            else:
                continue
            sides[side] = sides.get(side, 0) + 1
        if set(sides) == {"top", "bottom"}:
            width, length = box.width(), box.height()
            strips = [db.Box(box.left, box.bottom - 2, box.right, box.bottom),
                      db.Box(box.left, box.top, box.right, box.top + 2)]
        elif set(sides) == {"left", "right"}:
            width, length = box.height(), box.width()
            strips = [db.Box(box.left - 2, box.bottom, box.left, box.top),
                      db.Box(box.right, box.bottom, box.right + 2, box.top)]
        else:
            named = ", ".join(sorted(sides)) or "no side"
            raise LerailError(f"{shown(path)}: the resistor body at {corner} has heads on {named}, "
                              "not at two opposite ends")
        split = sorted(side for side, count in sides.items() if count > 1)
        if split:
            raise LerailError(f"{shown(path)}: the resistor body at {corner} has more than one head "
                              f"on its {split[0]} end")

        # Keep a point inside each head for tracing its net
        ends = []
        for strip in strips:
            touching = heads & db.Region(strip)
            if touching.is_empty():
                raise LerailError(f"{shown(path)}: the resistor body at {corner} has a head that meets it "
                                  "only at a corner")
            ends.append(touching.bbox().center())
        found.append(Body(_um(width, dbu), _um(length, dbu), _um(box.left, dbu), _um(box.bottom, dbu),
                          tuple(ends)))
    return found


def _layer(extractor, layout, layer, name):
    index = layout.find_layer(*layer)
    if index is None:
        return extractor.make_layer(name)
    return extractor.make_layer(index, name)


def trace(layout, cell, found, ports, path):
    """Trace the net of every head of the bodies found, set each body's nets and return what each
    of those nets carries (net key -> Net)."""
    if not found:
        return {}
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    poly = _layer(extractor, layout, layers.POLY, "poly")
    marker = _layer(extractor, layout, layers.POLYRES, "marker")
    diff = _layer(extractor, layout, layers.DIFF, "diff")
    tap = _layer(extractor, layout, layers.TAP, "tap")
    licon = _layer(extractor, layout, layers.LICON, "licon")
    capm = _layer(extractor, layout, layers.CAPM, "capm")
    metals = [_layer(extractor, layout, layer, name) for name, layer, _ in ROUTING]
    cuts = [_layer(extractor, layout, layer, f"cut{index}") for index, layer in enumerate(ROUTING_CUTS)]

    # Split poly into resistor heads and other poly, and licon by what it lands on
    heads = (poly - marker).interacting(poly & marker)
    head_licon = licon.interacting(heads)
    other_licon = licon - head_licon
    gates = heads & (diff + tap)

    # Split off via3 on capm, which lands on the top plate and not on met3
    cut3 = ROUTING_CUTS.index(layers.VIA3)
    plate_via = cuts[cut3] & capm
    cuts[cut3] = cuts[cut3] - capm
    bottom_plate = metals[3] & capm
    for region, name in ((heads, "heads"), (head_licon, "head_licon"), (other_licon, "other_licon"),
                         (gates, "gates"), (plate_via, "plate_via"), (cuts[cut3], "via3_plain"),
                         (bottom_plate, "bottom_plate")):
        extractor.register(region, name)

    # Connect heads up through the metal stack, with the marks of other devices on it
    extractor.connect(heads)
    extractor.connect(heads, head_licon)
    extractor.connect(head_licon, metals[0])
    extractor.connect(heads, gates)
    extractor.connect(metals[0], other_licon)
    extractor.connect(metals[3], bottom_plate)
    extractor.connect(metals[4], plate_via)
    for index, metal in enumerate(metals):
        extractor.connect(metal)
        if index + 1 < len(metals):
            extractor.connect(metal, cuts[index])
            extractor.connect(cuts[index], metals[index + 1])
    texts = []
    for (name, _, sources), metal in zip(ROUTING, metals):
        for number, datatype in sources:
            index = layout.find_layer(number, datatype)
            if index is not None:
                text_name = f"text_{name}_{number}_{datatype}"
                extractor.connect(metal, extractor.make_text_layer(index, text_name))
                texts.append(text_name)
    extractor.extract_netlist()

    # Find the net under each head and what else it reaches
    marks = [other_licon, gates, bottom_plate, plate_via]
    carried, dbu = {}, layout.dbu
    for body in found:
        nets = []
        for point in body.ends:
            net = extractor.probe_net(heads, point)
            if net is None:
                raise LerailError(f"{shown(path)}: the head of the resistor body at {body.place()} "
                                  f"near {_at(point.x, point.y, dbu)} cannot be traced")
            key = net.cluster_id
            if key not in carried:
                named = set()
                for text_name in texts:
                    named.update(text.string for text in
                                 extractor.texts_of_net(net, extractor.layer_index(text_name)).each())
                device = any(not extractor.shapes_of_net(net, region).is_empty() for region in marks)
                carried[key] = Net(frozenset(named & set(ports)), device)
            nets.append(key)
        body.nets = tuple(nets)
    return carried


def _number(text, what, where):
    try:
        value = Fraction(text)
    except (ValueError, ZeroDivisionError):
        raise LerailError(f"{where}: {what} {text!r} is not a plain number") from None
    return value


def _logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped, with their line numbers."""
    joined = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";", 1)[0].split(" $ ", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise LerailError(f"{shown(path)}, line {number}: a continuation with no line before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text.strip()))
    return joined


def lines(path, name, folder=None):
    """Every resistor line of subcircuit name in the SPICE file path, and of the own cells it calls."""
    return schematic(path, name, folder).lines


def schematic(path, name, folder=None):
    """The resistor lines, ports and other terminals of subcircuit name in the SPICE file path.

    Calls of other cells are followed into folder/<cell>.spice, and the nets and instances inside
    a call are named by the path of calls, such as X1/b.
    """
    found = Schematic([], [])
    found.ports = _read(Path(path), name, folder, (), "", None, found)
    return found


@dataclass
class _Call:
    """A call of an own cell: its instance path, the nets that it gives and its place."""
    name: str
    nets: list
    where: str


def _read(path, name, folder, trail, prefix, outside, found):
    """Add the lines of subcircuit name to found; outside maps its ports to the caller's nets.

    Returns the subcircuit's ports.
    """
    if not path.is_file():
        raise LerailError(f"schematic {shown(path)} is missing")
    if name in trail:
        raise LerailError(f"schematic {shown(path)}: cell {name} calls itself through {' -> '.join(trail)}")
    inside, ports, body = False, None, []
    for number, text in _logical_lines(path):
        words = text.split()
        where = f"{shown(path)}, line {number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise LerailError(f"{where}: a .subckt line with no name")
            inside = words[1] == name
            if inside:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if not head.startswith("x"):
            raise LerailError(f"{where}: only subcircuit calls (X lines) can be read here: {text}")
        body.append((words, where))
    if ports is None:
        raise LerailError(f"schematic {shown(path)} holds no subcircuit {name}")

    # Map the ports to the caller's nets and name the inner nets by the call path
    if outside is not None and len(outside.nets) != len(ports):
        raise LerailError(f"{outside.where}: {outside.name} gives {len(outside.nets)} nets to cell {name}, "
                          f"which has {len(ports)} ports ({' '.join(ports)})")
    mapped = dict(zip(ports, outside.nets)) if outside is not None else {}

    def net(word):
        return mapped.get(word, prefix + word)

    for words, where in body:
        _instance(words, where, folder, trail + (name,), prefix, net, found)
    return ports


def _instance(words, where, folder, trail, prefix, net, found):
    """Add what one X line stands for to found."""
    plain = [word for word in words if "=" not in word]
    settings = words[len(plain):]
    if len(plain) < 2 or any("=" not in word for word in settings):
        raise LerailError(f"{where}: the nets and the model or cell name must come before the settings: "
                          f"{' '.join(words)}")
    model = plain[-1]
    nets = [net(word) for word in plain[1:-1]]
    fields = {}
    for word in settings:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or key in fields:
            raise LerailError(f"{where}: setting {word!r} is garbled or repeated")
        fields[key] = value
    for key in ("mult", "m"):
        if key in fields and _number(fields[key], key, where) != 1:
            raise LerailError(f"{where}: {words[0]} has {key}={fields[key]}; every resistor is a line of its own")

    if not model.lower().startswith(KIT_PREFIX):
        if fields.keys() - {"m", "mult"}:
            raise LerailError(f"{where}: a call of cell {model} carries settings: {' '.join(words)}")
        if folder is None:
            raise LerailError(f"{where}: {words[0]} calls cell {model}, which this schematic cannot follow")
        call = _Call(prefix + words[0], nets, where)
        _read(Path(folder) / f"{model}.spice", model, folder, trail, f"{call.name}/", call, found)
        return

    if not model.lower().startswith(KIT_PREFIX + "res_"):
        found.others.update(nets)
        return
    try:
        key, facts = kit.resistor(model)
    except KitError as error:
        raise LerailError(f"{where}: {error}") from None
    if len(plain) != 5:
        raise LerailError(f"{where}: a resistor has two ends and a body net before its model: {' '.join(words)}")
    extra = fields.keys() - {"l", "mult", "m"}
    if extra:
        raise LerailError(f"{where}: {words[0]} carries {', '.join(sorted(extra))}; a {key} takes only L")
    if "l" not in fields:
        raise LerailError(f"{where}: {words[0]} has no L")
    length = _number(fields["l"], "L", where)
    if length <= 0:
        raise LerailError(f"{where}: {words[0]} has L={fields['l']}, which is no length")
    found.others[nets[2]] += 1
    found.lines.append(Line(prefix + words[0], key, Fraction(str(facts["w"])), length, where,
                            (nets[0], nets[1]), nets[2]))


def chains(members, ends, elsewhere, short, loop):
    """Join members (resistor lines or bodies) in series through nets that reach exactly two of
    their ends and nothing else.

    ends(member) gives its two end nets and elsewhere(net) whether a net also reaches a port or
    another device. short(members, net) gives the error for members in series with both ends on
    one net, and loop(members) for members that close a loop.
    """
    reach = {}
    for index, member in enumerate(members):
        first, second = ends(member)
        if first == second:
            raise short([member], first)
        reach.setdefault(first, []).append(index)
        reach.setdefault(second, []).append(index)

    def inner(net):
        return len(reach[net]) == 2 and not elsewhere(net)

    # Walk each chain from a member with an outer end
    found, used = [], set()
    for start, member in enumerate(members):
        if start in used:
            continue
        first, second = ends(member)
        if inner(first) and inner(second):
            continue
        begin, net = (second, first) if inner(first) else (first, second)
        order, current = [start], start
        used.add(start)
        while inner(net):
            current = next(index for index in reach[net] if index != current)
            order.append(current)
            used.add(current)
            first, second = ends(members[current])
            net = second if first == net else first
        if begin == net:
            raise short([members[index] for index in order], net)
        found.append(Chain([members[index] for index in order], (begin, net)))

    # Members left over close a loop
    left = [member for index, member in enumerate(members) if index not in used]
    if left:
        raise loop(left)
    return found


def _off(drawn, meant):
    return abs(drawn - meant) / meant


def _names(chain):
    return ", ".join(line.name for line in chain.members)


def _between(pins):
    """The ends of a chain by the ports that they carry, for messages."""
    named = ["=".join(sorted(pin)) if pin else "" for pin in pins]
    if all(named):
        return f"between pins {named[0]} and {named[1]}"
    if any(named):
        return f"between pin {max(named)} and an inner net"
    return "between two inner nets"


def _shape(widths):
    """How many segments of each width a chain holds, for messages."""
    counted = Counter(widths)
    parts = [f"{count} segment{'s' if count > 1 else ''} {float(width):g} um wide"
             for width, count in sorted(counted.items())]
    return " and ".join(parts)


def _matching(size, fits):
    """A perfect matching of rows to columns where fits(row, column), by augmenting paths, or None.

    Returns the row of each column.
    """
    owner = [None] * size

    def grab(row, seen):
        for column in range(size):
            if column not in seen and fits(row, column):
                seen.add(column)
                if owner[column] is None or grab(owner[column], seen):
                    owner[column] = row
                    return True
        return False

    for row in range(size):
        if not grab(row, set()):
            return None
    return owner


def _worst(chain, drawn, snapped):
    """How far a drawn chain is from a schematic chain of the same shape, their segments each sorted
    by width and length: (largest share of width or length, and the body, line and share of length
    of the pair furthest apart in length)."""
    meant = sorted(chain.members, key=lambda line: (line.width, line.length))
    laid = sorted(drawn.members, key=lambda body: (snapped[id(body)], body.length))
    pairs = [(_off(body.length, line.length), body, line) for line, body in zip(meant, laid)]
    share = max(max(length, _off(body.width, line.width)) for length, body, line in pairs)
    length, body, line = max(pairs, key=lambda pair: pair[0])
    return share, body, line, length


def compare(found, circuit, carried, cell):
    """Pair drawn chains of bodies with schematic chains of resistor lines and refuse any segment
    more than 1% apart. Returns the largest share by which a pair of segments differs."""
    listed = circuit.lines
    if len(found) != len(listed):
        raise LerailError(f"{cell}: {len(found)} resistor bodies in the layout, "
                          f"{len(listed)} resistor lines in the schematic")

    # Give every body the nearest schematic width
    widths = sorted({line.width for line in listed})
    snapped = {}
    for body in found:
        near = [width for width in widths if _off(body.width, width) <= TOLERANCE]
        if not near:
            known = ", ".join(f"{float(width):g}" for width in widths)
            raise LerailError(f"{cell}: the body at {body.place()} is {float(body.width):g} um wide, more than 1% "
                              f"off every resistor width of the schematic ({known} um)")
        snapped[id(body)] = min(near, key=lambda width: _off(body.width, width))
    for width in widths:
        drawn = sum(1 for body in found if snapped[id(body)] == width)
        meant = sum(1 for line in listed if line.width == width)
        if drawn != meant:
            raise LerailError(f"{cell}: {drawn} bodies {float(width):g} um wide in the layout, "
                              f"{meant} such resistor lines in the schematic")

    # Join both sides into series chains
    ports = set(circuit.ports)

    def line_short(short, net):
        joined = "in series have" if len(short) > 1 else "has"
        return LerailError(f"{cell}: {', '.join(line.name for line in short)} {joined} both ends on net {net} "
                           f"({short[0].where})")

    def line_loop(left):
        return LerailError(f"{cell}: {', '.join(line.name for line in left)} close a loop of resistors "
                           f"through nets that reach nothing else ({left[0].where})")

    def body_short(short, net):
        what = "bodies" if len(short) > 1 else "body"
        joined = " in series" if len(short) > 1 else ""
        return LerailError(f"{cell}: both ends of the {what} at {', '.join(body.place() for body in short)}"
                           f"{joined} are on one net")

    def body_loop(left):
        return LerailError(f"{cell}: the bodies at {', '.join(body.place() for body in left)} close a loop "
                           "through nets that reach nothing else")

    meant = chains(listed, lambda line: line.ends, lambda net: net in ports or circuit.others[net] > 0,
                   line_short, line_loop)
    drawn = chains(found, lambda body: body.nets, lambda key: bool(carried[key].labels) or carried[key].device,
                   body_short, body_loop)

    # Sort the chains by the ports at their ends
    def pins_of_line(chain):
        return tuple(sorted((tuple(sorted({net} & ports)) for net in chain.ends)))

    def pins_of_body(chain):
        return tuple(sorted(tuple(sorted(carried[key].labels)) for key in chain.ends))

    def shape_of_line(chain):
        return tuple(sorted(line.width for line in chain.members))

    def shape_of_body(chain):
        return tuple(sorted(snapped[id(body)] for body in chain.members))

    classes = {}
    for chain in meant:
        classes.setdefault(pins_of_line(chain), ([], []))[0].append(chain)
    for chain in drawn:
        classes.setdefault(pins_of_body(chain), ([], []))[1].append(chain)

    # Check the classes that the schematic has. Both sides hold as many bodies, so once these
    # match, no layout chain is left in a class of its own.
    worst = Fraction(0)
    for pins, (schematic_chains, layout_chains) in classes.items():
        if not schematic_chains:
            continue
        between = _between(pins)
        if len(schematic_chains) != len(layout_chains):
            first = schematic_chains[0]
            count = len(schematic_chains)
            raise LerailError(f"{cell}: the schematic has {count} chain{'s' if count > 1 else ''} of resistors "
                              f"{between} ({_names(first)} at {first.members[0].where}"
                              f"{' first' if count > 1 else ''}), the layout {len(layout_chains)}")

        # Pair chains of the same widths and segment count
        wanted = Counter(shape_of_line(chain) for chain in schematic_chains)
        present = Counter(shape_of_body(chain) for chain in layout_chains)
        for chain in schematic_chains:
            shape = shape_of_line(chain)
            if present[shape] < wanted[shape]:
                extra = [other for other in present if present[other] > wanted[other]]
                drawn_as = " or ".join(_shape(other) for other in extra)
                raise LerailError(f"{cell}: {_names(chain)} ({chain.members[0].where}) is "
                                  f"{_shape(shape)} in series {between}, but the layout draws "
                                  f"{drawn_as} there")

        # Match the lengths, keeping the largest difference of any pair as small as it can be
        for shape in wanted:
            rows = [chain for chain in schematic_chains if shape_of_line(chain) == shape]
            columns = [chain for chain in layout_chains if shape_of_body(chain) == shape]
            table = [[_worst(row, column, snapped) for column in columns] for row in rows]
            limits = sorted({entry[0] for entries in table for entry in entries})
            low, high = 0, len(limits) - 1
            while low < high:
                middle = (low + high) // 2
                if _matching(len(rows), lambda row, column: table[row][column][0] <= limits[middle]):
                    high = middle
                else:
                    low = middle + 1
            owner = _matching(len(rows), lambda row, column: table[row][column][0] <= limits[low])
            share, body, line, length = max((table[row][column] for column, row in enumerate(owner)),
                                            key=lambda entry: entry[0])
            if share > TOLERANCE:
                raise LerailError(f"{cell}: the body at {body.place()} is {float(body.length):g} um long where "
                                  f"{line.name} has L={float(line.length):g} ({line.where}), "
                                  f"{float(length) * 100:.1f}% off")
            worst = max(worst, share)
    return worst


def check(cell, layout_path, schematic_path, folder=None):
    """Compare one cell's drawn resistor chains with its schematic; returns the line to print."""
    layout, top = _open(layout_path, cell)
    found = _bodies(layout, top, layout_path)
    circuit = schematic(schematic_path, cell, folder)
    carried = trace(layout, top, found, circuit.ports, layout_path)
    worst = compare(found, circuit, carried, cell)
    listed = circuit.lines
    if not listed:
        return f"resistors: {cell}: 0 resistors"
    counted = "1 resistor matches" if len(listed) == 1 else f"{len(listed)} resistors match"
    return f"resistors: {cell}: {counted} the schematic within 1% (largest difference {float(worst) * 100:.2f}%)"


def cells(args):
    """(cell, layout, schematic, folder of own cells' schematics) for the devices cell and each design cell."""
    root = Path(args.root)
    build = root / args.build
    design = spec.read_toml(root / "designs" / args.design / "design.toml")
    names = design.get("cells")
    if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
        raise LerailError(f"design {args.design} lists no cells (top-level key cells)")
    found = [(DEVICES_CELL, build / "gds" / f"{DEVICES_CELL}.gds", root / DEVICES_SCHEMATIC, None)]
    for name in names:
        if name in registry.REGISTRY and not registry.entry(name).drawn:
            continue
        found.append((name, build / "gds" / f"{name}.gds", build / "cells" / f"{name}.spice", build / "cells"))
    chosen = getattr(args, "cell", None)
    if chosen:
        unknown = sorted(set(chosen) - {entry[0] for entry in found})
        if unknown:
            raise LerailError(f"no such cell: {', '.join(unknown)}")
        found = [entry for entry in found if entry[0] in chosen]
    return found


def command(args):
    for cell, layout_path, schematic_path, folder in cells(args):
        print(check(cell, layout_path, schematic_path, folder), flush=True)
    return 0
