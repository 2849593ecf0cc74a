# Layout build

from pathlib import Path

import klayout.db as db

from lerailsizer import cells, circuit, spec, views
from lerailsizer.errors import LerailError
from lerailsizer.layout import devices, latchup, layers
from lerailsizer.layout.primitives import LayoutError

# The primitives' own cell, drawn apart from the design
DEVICES = "devices"


def options(parser):
    parser.add_argument("--cell", action="append", metavar="NAME",
                        help="draw only this cell (devices or a cell of the design; may be repeated)")
    parser.add_argument("--cells", metavar="PATH",
                        help="sized cells, relative to the root (default: <build>/sizing/<design>.json)")


def cells_path(args):
    root = Path(args.root)
    given = getattr(args, "cells", None)
    if given:
        return root / given
    return root / args.build / "sizing" / f"{args.design}.json"


def load(path, name):
    """The sized cell called name from a device list, checked as the views step checks it."""
    try:
        found = circuit.read(path)
        if name not in found:
            raise LayoutError(f"{path} holds no cell {name}")
        cell = found[name]
        views.check(cell, found)
    except LayoutError:
        raise
    except LerailError as error:
        raise LayoutError(str(error)) from None
    return cell


def count(top, *layer_pairs):
    """Merged polygons where every given layer is drawn, through the hierarchy."""
    layout = top.layout()
    found = None
    for layer in layer_pairs:
        index = layout.find_layer(*layer)
        region = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        found = region if found is None else found & region
    return found.count()


def placed(cell, top):
    """Refuse a layout that leaves out a resistor segment, a capacitor or an instance of the sized cell."""
    segments = sum(resistor.segments for resistor in cell.resistors)
    bodies = count(top, layers.POLYRES, layers.POLY)
    if bodies != segments:
        raise LayoutError(f"the layout of {cell.name} draws {bodies} resistor bodies where its "
                          f"{len(cell.resistors)} resistors have {segments} segments")
    plates = count(top, layers.CAPM)
    if plates != len(cell.capacitors):
        raise LayoutError(f"the layout of {cell.name} draws {plates} MIM top plates where it has "
                          f"{len(cell.capacitors)} capacitors")
    children = {top.layout().cell(index).name for index in top.called_cells()}
    missing = sorted({instance.cell for instance in cell.instances} - children)
    if missing:
        raise LayoutError(f"the layout of {cell.name} places no instance of {', '.join(missing)}")


def generators(args):
    """Cell name -> function(layout) that draws the cell and returns its top cell, devices first."""
    found = {DEVICES: lambda layout: devices.generate(layout)}
    choices = spec.read_toml(Path(args.root) / "designs" / args.design / "design.toml")
    for entry in cells.of_design(choices, args.design):
        if entry.drawn:
            found[entry.name] = lambda layout, entry=entry: draw(entry, layout, load(cells_path(args), entry.name))
    return found


def draw(entry, layout, cell):
    top = entry.draw(layout, cell)
    placed(cell, top)
    return top


def command(args):
    root = Path(args.root)
    folder = root / args.build / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    every = generators(args)
    names = getattr(args, "cell", None) or list(every)
    unknown = [name for name in names if name not in every]
    if unknown:
        raise LayoutError(f"no cell {', '.join(unknown)} to draw; known: {', '.join(every)}")
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        top = every[name](layout)
        if top.name != name:
            raise LayoutError(f"generator of {name} drew a top cell named {top.name}")

        # Refuse a cell with diffusion too far from its taps before it is written
        found = latchup.check(top)
        shown = ", ".join(f"{kind}-diffusion {distance / 1000:.2f} um" for kind, distance in sorted(found.items()))
        print(f"layout: {name}: farthest from a tap: {shown}")
        path = folder / f"{name}.gds"
        saving = db.SaveLayoutOptions()
        saving.gds2_libname = "lerailsizer.layout.build"
        layout.write(str(path), saving)
        box = top.dbbox()
        shown = path.relative_to(root) if path.is_relative_to(root) else path
        print(f"layout: {name}: {box.width():.2f} um x {box.height():.2f} um -> {shown}")
    return 0
