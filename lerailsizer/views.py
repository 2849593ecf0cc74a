# Schematics, symbols and netlists

import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from lerailsizer import circuit
from lerailsizer.errors import KitError, LerailError
from lerailsizer.kit import capacitor as kit_capacitor
from lerailsizer.kit import device as kit_device
from lerailsizer.kit import kit_folder
from lerailsizer.kit import resistor as kit_resistor

GENERATOR = "lerailsizer views"
VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"
NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")
TIMEOUT = 300

# Symbols that the schematics take from xschem's own library, which a cell may not shadow
XSCHEM_SYMBOLS = ("ipin", "opin", "iopin", "lab_pin")

# Grid of the schematic, in xschem units
PIN_PITCH = 40
FINGER_PITCH = 160
ROW_PITCH = 200
STUB = 20


def options(parser):
    parser.add_argument("--cells", metavar="FILE",
                        help="sized cells, relative to the root (default: <build>/sizing/<design>.json)")


# Kit files

def xschemrc(kit="sky130A"):
    path = kit_folder(kit) / "libs.tech/xschem/xschemrc"
    if not path.is_file():
        raise KitError(f"kit {kit} has no xschem setup at {path}")
    return path


def kit_symbol(name, kit="sky130A", lookup=kit_device):
    key, _ = lookup(name)
    return key, f"sky130_fd_pr/{key}.sym", kit_folder(kit) / "libs.tech/xschem/sky130_fd_pr" / f"{key}.sym"


def symbol_pins(path, needed="dgsb"):
    """Pin centres of a symbol, by lower-case pin name."""
    if not path.is_file():
        raise KitError(f"the kit's symbol {path} is missing")
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)", path.read_text(), re.M):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        pins[match[5].lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    missing = [pin for pin in needed if pin not in pins]
    if missing:
        raise KitError(f"symbol {path} has no pin {', '.join(missing)}")
    return pins


# Input checks

def number(value):
    return repr(float(value))


def plain(name):
    return isinstance(name, str) and NAME.match(name) is not None


def length(value, least, where, key):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LerailError(f"{where}: {key} is not a number ({value!r})")
    if value < least:
        raise LerailError(f"{where}: {key} = {value} um is below the kit's {least} um")


def count(value, where, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise LerailError(f"{where}: {key} must be a whole number of at least 1, not {value!r}")


def wired(nets, where):
    for terminal, net in nets:
        if not plain(net):
            raise LerailError(f"{where}: net {net!r} on {terminal} is not a plain identifier")


def check(cell, cells=None):
    """Refuse a cell that the views cannot draw exactly; cells holds the cells that it instantiates."""
    if not plain(cell.name):
        raise LerailError(f"cell name {cell.name!r} is not a plain identifier")
    if cell.name in XSCHEM_SYMBOLS:
        raise LerailError(f"cell name {cell.name} would shadow xschem's own {cell.name}.sym")
    if not isinstance(cell.ports, list) or not cell.ports:
        raise LerailError(f"cell {cell.name} has no list of ports")
    for port in cell.ports:
        if not plain(port):
            raise LerailError(f"cell {cell.name}: port {port!r} is not a plain identifier")

    # SPICE ignores case, so names are compared in lower case
    if len({port.lower() for port in cell.ports}) != len(cell.ports):
        raise LerailError(f"cell {cell.name} lists a port twice")
    for key in ("groups", "resistors", "capacitors", "instances"):
        if not isinstance(getattr(cell, key), list):
            raise LerailError(f"cell {cell.name}: {key} is not a list")
    if not cell.elements():
        raise LerailError(f"cell {cell.name} has no devices")

    names = set()
    for element in cell.elements():
        where = f"cell {cell.name}, device {element.name}"
        if not plain(element.name):
            raise LerailError(f"{where}: the name is not a plain identifier")
        if element.name.lower() in names:
            raise LerailError(f"{where}: the name is used twice")
        names.add(element.name.lower())

    # Check each kind of element
    for group in cell.groups:
        where = f"cell {cell.name}, device {group.name}"
        if not isinstance(group.device, str):
            raise LerailError(f"{where}: the device is not a name ({group.device!r})")
        _, facts = kit_device(group.device)
        count(group.fingers, where, "fingers")
        for key, least in (("w", facts["wmin"]), ("l", facts["lmin"])):
            length(getattr(group, key), least, where, key)
        wired([(terminal, getattr(group, terminal)) for terminal in "dgsb"], where)
    for resistor in cell.resistors:
        where = f"cell {cell.name}, resistor {resistor.name}"
        if not isinstance(resistor.device, str):
            raise LerailError(f"{where}: the device is not a name ({resistor.device!r})")
        _, facts = kit_resistor(resistor.device)
        count(resistor.segments, where, "segments")
        if "lmin" not in facts:
            raise KitError(f"{where}: the kit facts give no least length for {resistor.device}")
        length(resistor.l, facts["lmin"], where, "l")
        wired([("a", resistor.a), ("b", resistor.b), ("body", resistor.body)], where)
        if str(resistor.a).lower() == str(resistor.b).lower():
            raise LerailError(f"{where}: both ends are on net {resistor.a}")
    for capacitor in cell.capacitors:
        where = f"cell {cell.name}, capacitor {capacitor.name}"
        if not isinstance(capacitor.device, str):
            raise LerailError(f"{where}: the device is not a name ({capacitor.device!r})")
        _, facts = kit_capacitor(capacitor.device)
        for key in ("w", "l"):
            length(getattr(capacitor, key), facts["wmin"], where, key)
        wired([("top", capacitor.top), ("bottom", capacitor.bottom)], where)
        if str(capacitor.top).lower() == str(capacitor.bottom).lower():
            raise LerailError(f"{where}: both plates are on net {capacitor.top}")
    for instance in cell.instances:
        check_instance(cell, instance, cells)

    # Inner resistor nets must be new nets
    taken = [*cell.ports, *(getattr(group, terminal) for group in cell.groups for terminal in "dgsb")]
    taken = {net.lower() for net in taken + other_terminals(cell)}
    for resistor in cell.resistors:
        for net in resistor.inner():
            if net.lower() in taken:
                raise LerailError(f"cell {cell.name}, resistor {resistor.name}: inner net {net} is already a net")
            taken.add(net.lower())

    # Netlist names of fingers, segments and instances must differ too
    seen = set()
    for name, _ in netlist_lines(cell):
        if name.lower() in seen:
            raise LerailError(f"cell {cell.name}: two devices give the netlist name {name}")
        seen.add(name.lower())


def check_instance(cell, instance, cells):
    where = f"cell {cell.name}, instance {instance.name}"
    if not plain(instance.cell):
        raise LerailError(f"{where}: cell {instance.cell!r} is not a plain identifier")
    if cells is None:
        raise LerailError(f"{where}: the cells that it instantiates were not given")
    if instance.cell not in cells:
        raise LerailError(f"{where}: there is no cell {instance.cell}")
    if not isinstance(instance.nets, list):
        raise LerailError(f"{where}: nets is not a list")
    ports = cells[instance.cell].ports
    if not isinstance(ports, list):
        raise LerailError(f"{where}: cell {instance.cell} has no list of ports")
    if len(instance.nets) != len(ports):
        raise LerailError(f"{where}: {len(instance.nets)} nets for the {len(ports)} ports of {instance.cell}")
    wired(zip(ports, instance.nets), where)
    if cell.name in below(cells, instance.cell):
        raise LerailError(f"{where}: {instance.cell} instantiates {cell.name} in turn")


def below(cells, name, trail=()):
    """Every cell that the cell called name instantiates, at any depth."""
    found = set()
    for instance in getattr(cells.get(name), "instances", []):
        if instance.cell in found or instance.cell in trail:
            continue
        found.add(instance.cell)
        found |= below(cells, instance.cell, trail + (name,))
    return found


def order(cells):
    """Cell names with every instantiated cell ahead of the cells that use it, otherwise in file order."""
    placed = []

    def place(name, trail):
        if name in placed:
            return
        if name in trail:
            raise LerailError(f"cells instantiate each other in a loop: {' -> '.join(trail + (name,))}")
        for instance in cells[name].instances:
            if instance.cell in cells:
                place(instance.cell, trail + (name,))
        placed.append(name)

    for name in cells:
        place(name, ())
    return placed


def other_terminals(cell):
    """Outer nets of the passives and instances, with repeats."""
    found = [net for resistor in cell.resistors for net in (resistor.a, resistor.b, resistor.body)]
    found += [net for capacitor in cell.capacitors for net in (capacitor.top, capacitor.bottom)]
    found += [net for instance in cell.instances for net in instance.nets]
    return found


def directions(cell):
    """Pin kind of each port, from the device terminals that it reaches; passives and instances count as inout."""
    reached = {port: set() for port in cell.ports}
    for group in cell.groups:
        for terminal in "dgsb":
            net = getattr(group, terminal)
            if net in reached:
                reached[net].add(terminal)
    for net in other_terminals(cell):
        if net in reached:
            reached[net].add("other")
    kinds = {}
    for port, terminals in reached.items():
        if terminals == {"g"}:
            kinds[port] = "ipin"
        elif terminals == {"d"}:
            kinds[port] = "opin"
        else:
            kinds[port] = "iopin"
    return kinds


def netlist_lines(cell):
    """Expected netlist line of each instance as (name, (kind, terminals, model or cell, sizes))."""
    found = []
    for group in cell.groups:
        for finger in range(1, group.fingers + 1):
            found.append((f"X{group.name}_{finger}", ("mos", (group.d, group.g, group.s, group.b), group.model,
                                                      (float(group.l), float(group.w)))))

    # xschem writes a resistor's pins as M, P, B, and the a side is on M
    for resistor in cell.resistors:
        for segment, (a_side, b_side) in enumerate(resistor.chain(), 1):
            found.append((f"X{resistor.name}_{segment}", ("resistor", (a_side, b_side, resistor.body),
                                                          resistor.model, (float(resistor.l),))))
    for capacitor in cell.capacitors:
        found.append((f"X{capacitor.name}", ("capacitor", (capacitor.top, capacitor.bottom), capacitor.model,
                                             (float(capacitor.w), float(capacitor.l)))))
    for instance in cell.instances:
        found.append((f"X{instance.name}", ("instance", tuple(instance.nets), instance.cell, ())))
    return found


# Schematic and symbol text

def shown(path, root):
    path = Path(os.path.abspath(path))
    try:
        return path.relative_to(root).as_posix()
    except ValueError:
        return path.name


def outward(px, py):
    """End of a short wire from a kit symbol's pin, away from the body, and the label's rotation."""
    if px < 0:
        return px - STUB, py, 0
    if py < 0:
        return px, py - STUB, 0
    if py > 0:
        return px, py + STUB, 0
    return px + STUB, py, 2


def sideways(px, py):
    """End of a short wire from a cell symbol's pin, to its own side."""
    if px < 0:
        return px - STUB, py, 0
    return px + STUB, py, 2


class Labels:
    """Net labels at the ends of short wires, numbered through the schematic."""

    def __init__(self, lines):
        self.lines = lines
        self.count = 0

    def add(self, x, y, pins, nets, rule=outward):
        for terminal, net in nets:
            px, py = pins[terminal]
            ex, ey, rotation = rule(px, py)
            start = f"{coordinate(x + px)} {coordinate(y + py)}"
            end = f"{coordinate(x + ex)} {coordinate(y + ey)}"
            self.count += 1
            self.lines.append(f"N {start} {end} {{lab={net}}}")
            self.lines.append(f"C {{lab_pin.sym}} {end} {rotation} 0 "
                              f"{{name=l{self.count} sig_type=std_logic lab={net}}}")


def schematic(cell, source, kit="sky130A", cells=None):
    kinds = directions(cell)
    lines = [f"T {{{cell.name} schematic generated by {GENERATOR} from {source}}} -400 -160 0 0 0.4 0.4 {{}}",
             VERSION_LINE, "G {}", "K {}", "V {}", "S {}", "E {}"]

    # Place the ports in one column
    for index, port in enumerate(cell.ports):
        lines.append(f"C {{{kinds[port]}.sym}} -400 {index * PIN_PITCH} 0 0 {{name=p{index + 1} lab={port}}}")

    # Place one row of fingers per device
    labels = Labels(lines)
    for row, group in enumerate(cell.groups):
        key, symbol, path = kit_symbol(group.device, kit)
        pins = symbol_pins(path)
        top = row * ROW_PITCH
        title = f"{group.name} {group.fingers} x {number(group.w)}/{number(group.l)}"
        if group.match:
            title += f" ({group.match})"
        lines.append(f"T {{{title}}} -60 {top - 90} 0 0 0.3 0.3 {{}}")
        for finger in range(1, group.fingers + 1):
            x = (finger - 1) * FINGER_PITCH
            y = top
            lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={group.name}_{finger}\nL={number(group.l)}\n"
                         f"W={number(group.w)}\nnf=1\nmodel={key}\n"
                         f"spiceprefix=X\n}}")

            # Label each terminal at the end of a short wire
            labels.add(x, y, pins, [(terminal, getattr(group, terminal)) for terminal in "dgsb"])
    top = len(cell.groups) * ROW_PITCH

    # Place one row of segments per resistor
    for resistor in cell.resistors:
        key, symbol, path = kit_symbol(resistor.device, kit, kit_resistor)
        pins = symbol_pins(path, ("p", "m", "b"))
        lines.append(f"T {{{resistor.name} {resistor.segments} x {number(resistor.w)}/{number(resistor.l)}}} "
                     f"-60 {top - 90} 0 0 0.3 0.3 {{}}")
        for segment, (a_side, b_side) in enumerate(resistor.chain(), 1):
            x = (segment - 1) * FINGER_PITCH
            lines.append(f"C {{{symbol}}} {x} {top} 0 0 {{name={resistor.name}_{segment}\n"
                         f"L={number(resistor.l)}\nmodel={key}\nspiceprefix=X\nmult=1\n}}")
            labels.add(x, top, pins, [("m", a_side), ("p", b_side), ("b", resistor.body)])
        top += ROW_PITCH

    # Place one capacitor per row
    for capacitor in cell.capacitors:
        key, symbol, path = kit_symbol(capacitor.device, kit, kit_capacitor)
        pins = symbol_pins(path, ("c0", "c1"))
        lines.append(f"T {{{capacitor.name} {number(capacitor.w)}/{number(capacitor.l)}}} "
                     f"-60 {top - 90} 0 0 0.3 0.3 {{}}")
        lines.append(f"C {{{symbol}}} 0 {top} 0 0 {{name={capacitor.name}\nW={number(capacitor.w)}\n"
                     f"L={number(capacitor.l)}\nMF=1\nmodel={key}\nspiceprefix=X\n}}")
        labels.add(0, top, pins, [("c0", capacitor.top), ("c1", capacitor.bottom)])
        top += ROW_PITCH

    # Place one instance per row, below the last
    for instance in cell.instances:
        if cells is None or instance.cell not in cells:
            raise LerailError(f"cell {cell.name}: the cell {instance.cell} of instance {instance.name} was not given")
        below_cell = cells[instance.cell]
        places, half = pin_places(below_cell)
        pins = {port.lower(): (x, y) for port, (x, y) in places.items()}
        centre = top - 60 + half
        lines.append(f"T {{{instance.name} ({instance.cell})}} -60 {centre - half - 70} 0 0 0.3 0.3 {{}}")
        lines.append(f"C {{{instance.cell}.sym}} 0 {centre} 0 0 {{name=X{instance.name}}}")
        labels.add(0, centre, pins, [(port.lower(), net) for port, net in zip(below_cell.ports, instance.nets)],
                   sideways)
        top = centre + half + ROW_PITCH
    return "\n".join(lines) + "\n"


def coordinate(value):
    return str(int(value)) if float(value).is_integer() else repr(float(value))


def pin_places(cell):
    """Pin centre of each port on the cell's symbol, and the half height of its box."""
    kinds = directions(cell)
    left = [port for port in cell.ports if kinds[port] == "ipin"]
    right = [port for port in cell.ports if kinds[port] != "ipin"]
    half = 10 * (max(len(left), len(right)) + 1)
    places = {}
    for port in cell.ports:
        if kinds[port] == "ipin":
            places[port] = (-120, -half + 20 * (left.index(port) + 1))
        else:
            places[port] = (120, -half + 20 * (right.index(port) + 1))
    return places, half


def symbol(cell):
    kinds = directions(cell)
    places, half = pin_places(cell)
    lines = [f"T {{{cell.name} symbol generated by {GENERATOR}}} -100 {-half - 40} 0 0 0.2 0.2 {{hide=true}}",
             VERSION_LINE, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -100 {-half} 100 {-half} {{}}", f"L 4 -100 {half} 100 {half} {{}}",
             f"L 4 -100 {-half} -100 {half} {{}}", f"L 4 100 {-half} 100 {half} {{}}"]

    # Write the pins in port order, inputs on the left
    side = {"ipin": "in", "opin": "out", "iopin": "inout"}
    for port in cell.ports:
        x, y = places[port]
        if x < 0:
            lines.append(f"L 7 -120 {y} -100 {y} {{}}")
            lines.append(f"T {{{port}}} -95 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"L 7 100 {y} 120 {y} {{}}")
            lines.append(f"T {{{port}}} 95 {y - 6} 0 1 0.2 0.2 {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={side[kinds[port]]}}}")
    lines.append(f"T {{@symname}} -60 {-half - 25} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} -60 {half + 5} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


# Netlisting

def xschem():
    path = shutil.which("xschem")
    if not path:
        raise LerailError("xschem is not on PATH")
    return path


def home_for(build):
    """HOME for xschem, with the .xschem folder that it needs."""
    home = os.environ.get("HOME", "")

    # An unset or empty HOME would have xschem make its folder at the file system root
    if not home:
        home = str(Path(build) / "xschem-home")
    try:
        (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise LerailError(f"cannot make the .xschem folder in {home}: {error}") from error
    return home


def command_line(schematic_path, folder, kit="sky130A", library=None):
    script = "set undo_type memory; set lvs_netlist 1"

    # Find the cells' own symbols first, and write each instantiated cell to a file of its own,
    # so the netlist holds the top subcircuit alone
    if library is not None:
        text = str(Path(library).resolve())
        if any(character in text for character in "{}\\:"):
            raise LerailError(f"xschem cannot take the folder {text} into its library path")
        script += f"; set split_files 1; set XSCHEM_LIBRARY_PATH [join [list {{{text}}} $XSCHEM_LIBRARY_PATH] :]"
    return [xschem(), "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc(kit)),
            "--tcl", script,
            "-o", str(folder), "-N", f"{Path(schematic_path).stem}.spice", str(schematic_path)]


def run_xschem(schematic_path, build, kit="sky130A", library=None):
    """Netlist one schematic; returns xschem's text, paths untouched."""
    name = Path(schematic_path).stem
    with tempfile.TemporaryDirectory(prefix="lerail-xschem-") as folder:
        arguments = command_line(schematic_path, folder, kit, library)

        # The kit's xschemrc picks the kit variant from PDK, so it is pinned here
        environment = dict(os.environ, HOME=home_for(build), PDK=kit)
        try:
            done = subprocess.run(arguments, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise LerailError(f"xschem ran past {TIMEOUT} s on {schematic_path}") from error
        output = Path(folder) / f"{name}.spice"
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-10:])
        if done.returncode != 0:
            raise LerailError(f"xschem failed on {schematic_path} (exit {done.returncode}):\n{tail}")
        if not output.is_file():
            raise LerailError(f"xschem wrote no netlist for {schematic_path}:\n{tail}")
        return output.read_text()


def relocate(text, root):
    """Rewrite the sch_path comments relative to the project root."""
    root = Path(root).resolve()
    lines = []
    for line in text.splitlines():
        if line.startswith("** sch_path:"):
            path = Path(line.split(":", 1)[1].strip()).resolve()
            line = f"** sch_path: {Path(os.path.relpath(path, root)).as_posix()}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def settings(words, where, line, allowed):
    """The name=value words of an instance line, each name exactly once and the fixed ones at their value."""
    fields = dict(word.split("=", 1) for word in words if "=" in word)
    if len(fields) != len(words) or set(fields) != set(allowed):
        raise LerailError(f"{where} should carry {', '.join(allowed)} only: {line}")
    for key, value in allowed.items():
        if value is not None and fields[key] != value:
            raise LerailError(f"{where} should carry {key}={value}: {line}")
    try:
        return {key: float(fields[key]) for key, value in allowed.items() if value is None}
    except ValueError as error:
        raise LerailError(f"{where} cannot be read: {line}") from error


def reading(kind, words, where, line):
    """What an instance line of the given kind says, in the form that netlist_lines() gives."""
    if kind == "instance":
        if len(words) < 3 or any("=" in word for word in words):
            raise LerailError(f"{where} should call a cell with its nets only: {line}")
        return (kind, tuple(words[1:-1]), words[-1], ())
    size = {"mos": 4, "resistor": 3, "capacitor": 2}[kind]
    allowed = {"mos": {"L": None, "W": None, "nf": "1", "m": "1"},
               "resistor": {"L": None, "mult": "1", "m": "1"},
               "capacitor": {"W": None, "L": None, "m": "1"}}[kind]
    if len(words) != 2 + size + len(allowed):
        raise LerailError(f"{where} cannot be read: {line}")
    fields = settings(words[2 + size:], where, line, allowed)
    return (kind, tuple(words[1:1 + size]), words[1 + size], tuple(fields[key] for key in allowed if key in fields))


def compare(cell, text, places):
    """Compare the netlist with the cell, line by line."""
    kinds = {"ipin": "I", "opin": "O", "iopin": "B"}
    directions_found = directions(cell)
    subckt = f".subckt {cell.name} {' '.join(cell.ports)}"
    pininfo = "*.PININFO " + " ".join(f"{port}:{kinds[directions_found[port]]}" for port in cell.ports)
    expected = dict(netlist_lines(cell))
    found = {}
    seen = []
    for index, line in enumerate(text.splitlines(), 1):
        where = f"netlist of {cell.name}, line {index}"
        if not line.strip():
            continue
        if line.startswith("** sch_path: "):
            if line.split(":", 1)[1].strip().startswith("/"):
                raise LerailError(f"{where} keeps an absolute path: {line}")
            seen.append("path")
            continue
        for place in places:
            if place in line:
                raise LerailError(f"{where} holds the absolute path {place}: {line}")
        if line.startswith(".subckt "):
            if line != subckt:
                raise LerailError(f"{where}: '{line}' should be '{subckt}'")
            seen.append("subckt")
        elif line.startswith("*.PININFO"):
            if line != pininfo:
                raise LerailError(f"{where}: '{line}' should be '{pininfo}'")
        elif line == ".ends":
            seen.append("ends")
        elif line.startswith("X"):
            words = line.split()
            name = words[0]
            if name in found:
                raise LerailError(f"{where}: {name} appears twice")
            found[name] = reading(expected[name][0], words, where, line) if name in expected else None
        else:
            raise LerailError(f"{where} is not expected: {line}")
    if seen != ["path", "subckt", "ends"]:
        raise LerailError(f"netlist of {cell.name} is not one subcircuit with its sch_path line ({seen})")
    missing = sorted(set(expected) - set(found))
    extra = sorted(set(found) - set(expected))
    if missing or extra:
        raise LerailError(f"netlist of {cell.name} lacks {missing} and has extra {extra}")
    for name, entry in expected.items():
        if found[name] != entry:
            raise LerailError(f"netlist of {cell.name}: {name} is {found[name]}, expected {entry}")


def netlist(cell, schematic_path, root, build, kit="sky130A", library=None):
    root = Path(root)
    text = relocate(run_xschem(schematic_path, build, kit, library), root)
    places = sorted({str(root.resolve()), os.path.abspath(root)})
    compare(cell, text, places)
    header = f"* {cell.name} netlist generated by {GENERATOR} with xschem from {shown(schematic_path, root.resolve())}\n"
    return header + text


# Command

def write_views(cells_path, root, build, kit="sky130A"):
    """Write the views of every cell, instantiated cells first; returns the paths written."""
    root = Path(root).resolve()
    build = root / build
    kit_folder(kit)
    cells = circuit.read(cells_path)
    if not cells:
        raise LerailError(f"{cells_path} holds no cells")
    for cell in cells.values():
        check(cell, cells)

    folder = build / "cells"
    folder.mkdir(parents=True, exist_ok=True)
    source = shown(cells_path, root)
    written = []
    for name in order(cells):
        cell = cells[name]
        schematic_path = folder / f"{cell.name}.sch"
        symbol_path = folder / f"{cell.name}.sym"
        netlist_path = folder / f"{cell.name}.spice"

        # Remove the old netlist first, so a failed run leaves none behind
        netlist_path.unlink(missing_ok=True)
        schematic_path.write_text(schematic(cell, source, kit, cells))
        symbol_path.write_text(symbol(cell))
        written += [schematic_path, symbol_path]

        # A cell with instances finds their symbols and schematics in the same folder
        library = folder if cell.instances else None
        netlist_path.write_text(netlist(cell, schematic_path, root, build, kit, library))
        written.append(netlist_path)
    return written


def command(args):
    root = Path(args.root).resolve()
    cells_path = root / (getattr(args, "cells", None) or Path(args.build) / "sizing" / f"{args.design}.json")
    for path in write_views(cells_path, root, args.build):
        print(f"wrote {shown(path, root)}")
    return 0
