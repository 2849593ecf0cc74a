# Kit facts and model loading

import os
import re
from pathlib import Path

from lerailsizer.errors import KitError

DEVICES = {
    "nfet_g5v0d10v5": {"model": "sky130_fd_pr__nfet_g5v0d10v5", "polarity": "n", "lmin": 0.5, "wmin": 0.42},
    "pfet_g5v0d10v5": {"model": "sky130_fd_pr__pfet_g5v0d10v5", "polarity": "p", "lmin": 0.5, "wmin": 0.42},
}

# High-resistance poly comes in fixed body widths, each its own model (urpm rules, Magic's extraction).
# Magic's rules take the body as the marker less 0.08 um at each end and hold it to 0.35 um (poly.1a),
# so the least marker length is 0.51 um.
RESISTORS = {
    f"res_xhigh_po_{label}": {"model": f"sky130_fd_pr__res_xhigh_po_{label}", "w": width, "lmin": 0.51}
    for label, width in (("0p35", 0.35), ("0p69", 0.69), ("1p41", 1.41), ("2p85", 2.85), ("5p73", 5.73))
}

# MIM capacitor between met3 and its capm top plate (capm.1 sets the width)
CAPACITORS = {
    "cap_mim_m3_1": {"model": "sky130_fd_pr__cap_mim_m3_1", "wmin": 1.0},
}

# The model card sets each device's own inner name
INNER = "m.{instance}.m{model}"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(root)


def kit_folder(kit="sky130A"):
    folder = pdk_root() / kit
    if not (folder / "libs.tech").is_dir():
        raise KitError(f"kit {kit} is not installed under {pdk_root()}")
    return folder


def combined_library(kit="sky130A"):
    path = kit_folder(kit) / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit {kit} has no combined model library at {path}")
    return path


def device(name):
    key = name.removeprefix("sky130_fd_pr__")
    if key not in DEVICES:
        raise KitError(f"unknown device {name}; known: {', '.join(sorted(DEVICES))}")
    return key, DEVICES[key]


def resistor(name):
    key = name.removeprefix("sky130_fd_pr__")
    if key not in RESISTORS:
        raise KitError(f"unknown resistor {name}; known: {', '.join(sorted(RESISTORS))}")
    return key, RESISTORS[key]


def capacitor(name):
    key = name.removeprefix("sky130_fd_pr__")
    if key not in CAPACITORS:
        raise KitError(f"unknown capacitor {name}; known: {', '.join(sorted(CAPACITORS))}")
    return key, CAPACITORS[key]


def _section(path, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(process, res="typ", cap="typ", mismatch=False, kit="sky130A"):
    """The combined library's process section, with the passive corner swapped in where one is named."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise KitError(f"unknown process corner {process}")
    if (res == "typ") != (cap == "typ"):
        raise KitError("the kit moves resistor and capacitor corners together")
    text = "\n".join(_section(combined_library(kit), process + ("_mm" if mismatch else "")))

    # The kit pairs passive corners with typical devices only, so they are swapped in by name
    if res != "typ":
        if "res_nom" not in text:
            raise KitError(f"section {process} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text.split("\n")


def model_files(kit="sky130A"):
    """Every file that the combined library can load, for table keys."""
    folder = combined_library(kit).parent
    return sorted(path for path in folder.rglob("*.spice") if path.is_file())


def mim_capacitance(w, l, cap="typ", kit="sky130A"):
    """Capacitance in farads of a cap_mim_m3_1 of w by l um, from the kit's parameters of the capacitor corner."""
    name = {"typ": "nom"}.get(cap, cap)
    path = combined_library(kit).parent / "continuous" / f"parameters_cap_{name}.spice"
    if not path.is_file():
        raise KitError(f"the kit has no capacitor parameters {path.name}")
    text = path.read_text()
    found = {}
    for key in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {key} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", text, re.M)
        if not match:
            raise KitError(f"{path.name} gives no {key} in a form that can be read")
        found[key] = float(match[1]) + float(match[2])
    widen = found["sw_cap_mim_dw"] * 1e6
    return found["sw_cap_mim_ca"] * (w + widen) * (l + widen)
