# Layout build

from pathlib import Path

import klayout.db as db

from lerailsizer.layout import devices, input_stage, latchup
from lerailsizer.layout.primitives import LayoutError

# Cell name -> generator(layout, args) that draws the cell and returns its top cell
GENERATORS = {"devices": devices.generate, "input_stage": input_stage.generate}


def options(parser):
    parser.add_argument("--cell", action="append", choices=sorted(GENERATORS),
                        help="draw only this cell (may be repeated; default: every cell)")
    parser.add_argument("--cells", metavar="PATH",
                        help="sized cells, relative to the root (default: <build>/sizing/<design>.json)")


def command(args):
    root = Path(args.root)
    folder = root / args.build / "gds"
    folder.mkdir(parents=True, exist_ok=True)
    names = getattr(args, "cell", None) or list(GENERATORS)
    for name in names:
        layout = db.Layout()
        layout.dbu = 0.001
        top = GENERATORS[name](layout, args)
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
