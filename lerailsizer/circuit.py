# Sized cells

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from lerailsizer.errors import LerailError
from lerailsizer.kit import capacitor as kit_capacitor
from lerailsizer.kit import device as kit_device
from lerailsizer.kit import resistor as kit_resistor


@dataclass
class Group:
    """One schematic device, drawn as `fingers` unit fingers of width w, each its own nf=1 instance."""
    name: str
    device: str
    l: float
    w: float
    fingers: int
    d: str
    g: str
    s: str
    b: str
    match: str = ""
    role: str = ""

    @property
    def model(self):
        return kit_device(self.device)[1]["model"]

    @property
    def polarity(self):
        return kit_device(self.device)[1]["polarity"]


@dataclass
class Resistor:
    """High-resistance poly between a and b, drawn as `segments` series bodies of length l at the model's width."""
    name: str
    device: str
    segments: int
    l: float
    a: str
    b: str
    body: str

    @property
    def model(self):
        return kit_resistor(self.device)[1]["model"]

    @property
    def w(self):
        return kit_resistor(self.device)[1]["w"]

    def inner(self):
        """Nets between the segments, from the a end."""
        return [f"{self.name}_n{index}" for index in range(1, self.segments)]

    def chain(self):
        """(a side, b side) of each segment, from the a end."""
        nets = [self.a] + self.inner() + [self.b]
        return list(zip(nets[:-1], nets[1:]))


@dataclass
class Capacitor:
    """MIM capacitor, top plate on capm and bottom plate on met3."""
    name: str
    device: str
    w: float
    l: float
    top: str
    bottom: str

    @property
    def model(self):
        return kit_capacitor(self.device)[1]["model"]


@dataclass
class Instance:
    """One instance of another cell of the project, nets in that cell's port order."""
    name: str
    cell: str
    nets: list


@dataclass
class Cell:
    name: str
    ports: list
    groups: list = field(default_factory=list)
    generator: str = ""
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    instances: list = field(default_factory=list)

    def group(self, name):
        for group in self.groups:
            if group.name == name:
                return group
        raise LerailError(f"cell {self.name} has no device {name}")

    def elements(self):
        return [*self.groups, *self.resistors, *self.capacitors, *self.instances]

    def nets(self):
        found = list(self.ports)
        wanted = []
        for group in self.groups:
            wanted += [group.d, group.g, group.s, group.b]
        for resistor in self.resistors:
            wanted += [resistor.a, *resistor.inner(), resistor.b, resistor.body]
        for capacitor in self.capacitors:
            wanted += [capacitor.top, capacitor.bottom]
        for instance in self.instances:
            wanted += list(instance.nets)
        for net in wanted:
            if net not in found:
                found.append(net)
        return found

    def matched(self):
        """Devices by matched group, in order of first appearance."""
        found = {}
        for group in self.groups:
            found.setdefault(group.match or group.name, []).append(group)
        return found


def groups_of(topology, units, fingers):
    """A Group for each (name, d, g, s, b, unit, match) row, drawn in its unit with its finger count."""
    found = []
    for name, d, g, s, b, unit, match in topology:
        entry = units[unit]
        found.append(Group(name, entry["device"], entry["l"], entry["w"], fingers[name], d, g, s, b, match, unit))
    return found


KINDS = {"groups": Group, "resistors": Resistor, "capacitors": Capacitor, "instances": Instance}


def as_json(cell):
    """JSON form of a cell, with lists of passives and instances only where the cell has some."""
    table = asdict(cell)
    for key in ("resistors", "capacitors", "instances"):
        if not table[key]:
            del table[key]
    return table


def write(cells, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cells": [as_json(cell) for cell in cells]}, indent=1) + "\n")


def parts(table, key):
    found = table.get(key, [])
    if not isinstance(found, list):
        raise TypeError(f"{key} of cell {table['name']} is not a list")
    return [KINDS[key](**part) for part in found]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LerailError(f"{path} is missing; run 'lerailsizer size' first")
    try:
        table = json.loads(path.read_text())
        cells = [Cell(entry["name"], entry["ports"], parts(entry, "groups"), entry.get("generator", ""),
                      parts(entry, "resistors"), parts(entry, "capacitors"), parts(entry, "instances"))
                 for entry in table["cells"]]
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise LerailError(f"{path} cannot be read as sized cells: {error}") from error

    for cell in cells:
        if not isinstance(cell.name, str):
            raise LerailError(f"{path} holds a cell whose name is not text ({cell.name!r})")

    # SPICE ignores case, so two cells may not differ in case alone
    names = [cell.name.lower() for cell in cells]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LerailError(f"{path} holds more than one cell called {', '.join(twice)}")
    return {cell.name: cell for cell in cells}
