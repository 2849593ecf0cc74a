# Command line

import argparse
import importlib
import os
import sys

from lerailsizer.errors import LerailError

COMMANDS = {
    "characterise": ("lerailsizer.gmid.sweep", "measure the gm/ID tables in ngspice"),
    "size": ("lerailsizer.sizing.run", "size the devices and predict the figures"),
    "views": ("lerailsizer.views", "write schematics, symbols and netlists"),
    "layout": ("lerailsizer.layout.build", "draw the layouts"),
    "verify": ("lerailsizer.verify", "compare predictions with ngspice on the schematic"),
    "resistors": ("lerailsizer.resistors", "compare drawn resistor bodies with the schematics"),
}


def parser():
    top = argparse.ArgumentParser(prog="lerailsizer", description="Sizing of duty-cycled analog blocks on SKY130.")
    top.add_argument("--design", default="rropamp", help="design under designs/ (default rropamp)")
    top.add_argument("--root", default=os.getcwd(), help="project root (default: the current folder)")
    top.add_argument("--build", default="build", help="build folder, relative to the root")
    top.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice runs")
    commands = top.add_subparsers(dest="command", required=True)
    for name, (module, about) in COMMANDS.items():
        sub = commands.add_parser(name, help=about)
        options = getattr(importlib.import_module(module), "options", None)
        if options:
            options(sub)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    module = importlib.import_module(COMMANDS[args.command][0])
    try:
        return module.command(args) or 0
    except LerailError as error:
        print(f"lerailsizer {args.command}: {error}", file=sys.stderr)
        return 1
