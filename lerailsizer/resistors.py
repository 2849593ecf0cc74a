# Resistor sizes, layout against schematic

from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from lerailsizer import kit, spec
from lerailsizer.errors import KitError, LerailError
from lerailsizer.layout import layers

DEVICES_CELL = "devices"
DEVICES_SCHEMATIC = "cells/devices.spice"

# Largest difference between a drawn body and its schematic line, as a share of the schematic value
TOLERANCE = Fraction(1, 100)

KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Body:
    """One drawn resistor body: width and length in um, and its lower left corner."""
    width: Fraction
    length: Fraction
    x: Fraction
    y: Fraction

    def place(self):
        return f"({float(self.x):.3f}, {float(self.y):.3f}) um"


@dataclass
class Line:
    """One resistor line of a schematic: instance, model, width from the model and L, in um."""
    name: str
    model: str
    width: Fraction
    length: Fraction
    where: str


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


def _region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def bodies(path, name):
    """Every resistor body of cell name in the GDS file path, through its hierarchy.

    A body is high-resistance poly under the poly resistor marker, inside the URPM implant, one
    rectangle with a head of plain poly at each of two opposite ends. Its length runs between
    the heads.
    """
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
    dbu = layout.dbu

    poly = _region(layout, cell, layers.POLY)
    marker = _region(layout, cell, layers.POLYRES)
    implant = _region(layout, cell, layers.URPM)
    heads = poly - marker
    found = []
    for polygon in (marker & poly).each():
        box = polygon.bbox()
        corner = f"({float(_um(box.left, dbu)):.3f}, {float(_um(box.bottom, dbu)):.3f}) um"
        if not polygon.is_box():
            raise LerailError(f"{shown(path)}: the resistor body at {corner} is not one rectangle")
        if not (db.Region(box) - implant).is_empty():
            raise LerailError(f"{shown(path)}: the resistor body at {corner} is not wholly inside the URPM implant")

        # Find the sides where a head of plain poly touches the body
        sides = set()
        for head in heads.interacting(db.Region(box.enlarged(1, 1))).each():
            around = head.bbox()
            if around.bottom >= box.top:
                sides.add("top")
            elif around.top <= box.bottom:
                sides.add("bottom")
            elif around.left >= box.right:
                sides.add("right")
            elif around.right <= box.left:
                sides.add("left")
        if sides == {"top", "bottom"}:
            width, length = box.width(), box.height()
        elif sides == {"left", "right"}:
            width, length = box.height(), box.width()
        else:
            named = ", ".join(sorted(sides)) or "no side"
            raise LerailError(f"{shown(path)}: the resistor body at {corner} has heads on {named}, "
                              "not at two opposite ends")
        found.append(Body(_um(width, dbu), _um(length, dbu), _um(box.left, dbu), _um(box.bottom, dbu)))
    return found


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


def lines(path, name, folder=None, trail=()):
    """Every resistor line of subcircuit name in the SPICE file path, and of the own cells it calls.

    Calls of other cells are followed into folder/<cell>.spice.
    """
    path = Path(path)
    if not path.is_file():
        raise LerailError(f"schematic {shown(path)} is missing")
    if name in trail:
        raise LerailError(f"schematic {shown(path)}: cell {name} calls itself through {' -> '.join(trail)}")
    inside, seen, found = False, False, []
    for number, text in _logical_lines(path):
        words = text.split()
        where = f"{shown(path)}, line {number}"
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise LerailError(f"{where}: a .subckt line with no name")
            inside = words[1] == name
            seen = seen or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if not head.startswith("x"):
            raise LerailError(f"{where}: only subcircuit calls (X lines) can be read here: {text}")
        found.extend(_instance(words, where, folder, trail + (name,)))
    if not seen:
        raise LerailError(f"schematic {shown(path)} holds no subcircuit {name}")
    return found


def _instance(words, where, folder, trail):
    """The resistor lines that one X line stands for."""
    plain = [word for word in words if "=" not in word]
    settings = words[len(plain):]
    if len(plain) < 2 or any("=" not in word for word in settings):
        raise LerailError(f"{where}: the nets and the model or cell name must come before the settings: "
                          f"{' '.join(words)}")
    model = plain[-1]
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
        return lines(Path(folder) / f"{model}.spice", model, folder, trail)

    if not model.lower().startswith(KIT_PREFIX + "res_"):
        return []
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
    return [Line(words[0], key, Fraction(str(facts["w"])), length, where)]


def _off(drawn, meant):
    return abs(drawn - meant) / meant


def compare(found, listed, cell):
    """Pair bodies with schematic lines by width, then by length in order, and refuse any pair more
    than 1% apart. Returns the largest share by which a pair differs."""
    if len(found) != len(listed):
        raise LerailError(f"{cell}: {len(found)} resistor bodies in the layout, "
                          f"{len(listed)} resistor lines in the schematic")
    widths = sorted({line.width for line in listed})
    groups = {width: [] for width in widths}
    for body in found:
        near = [width for width in widths if _off(body.width, width) <= TOLERANCE]
        if not near:
            known = ", ".join(f"{float(width):g}" for width in widths)
            raise LerailError(f"{cell}: the body at {body.place()} is {float(body.width):g} um wide, more than 1% "
                              f"off every resistor width of the schematic ({known} um)")
        groups[min(near, key=lambda width: _off(body.width, width))].append(body)

    worst = Fraction(0)
    for width in widths:
        drawn = sorted(groups[width], key=lambda body: body.length)
        meant = sorted((line for line in listed if line.width == width), key=lambda line: line.length)
        if len(drawn) != len(meant):
            raise LerailError(f"{cell}: {len(drawn)} bodies {float(width):g} um wide in the layout, "
                              f"{len(meant)} such resistor lines in the schematic")
        for body, line in zip(drawn, meant):
            off = _off(body.length, line.length)
            if off > TOLERANCE:
                raise LerailError(f"{cell}: the body at {body.place()} is {float(body.length):g} um long where "
                                  f"{line.name} has L={float(line.length):g} ({line.where}), {float(off) * 100:.1f}% off")
            worst = max(worst, off, _off(body.width, width))
    return worst


def check(cell, layout_path, schematic_path, folder=None):
    """Compare one cell's drawn resistor bodies with its schematic; returns the line to print."""
    found = bodies(layout_path, cell)
    listed = lines(schematic_path, cell, folder)
    worst = compare(found, listed, cell)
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
