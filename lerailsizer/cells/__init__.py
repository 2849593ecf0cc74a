# Cell registry

import importlib
from dataclasses import dataclass, field

from lerailsizer.errors import LerailError


@dataclass(frozen=True)
class Entry:
    """A cell of the project: its package (with size, model and layout modules) and its benches."""
    name: str
    package: str
    benches: dict
    predicted: tuple = ()
    drawn: bool = True

    def module(self, part):
        return importlib.import_module(f"{self.package}.{part}")

    def size(self, design, tables, earlier):
        return self.module("size").size(design, tables, earlier)

    def draw(self, layout, cell):
        return self.module("layout").draw(layout, cell)


@dataclass
class Sized:
    """What sizing one cell gives: the cell, its predictions by bench, its report and its bench parameters."""
    cell: object
    prediction: dict
    report: str
    runs: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    log: list = field(default_factory=list)
    sizing: object = None


REGISTRY = {
    "bias": Entry("bias", "lerailsizer.cells.bias", {"bias": "benches/bias.sp"}, ("bias",)),
    "input_stage": Entry("input_stage", "lerailsizer.cells.input_stage",
                         {"input": "benches/input.sp", "restart": "benches/input_restart.sp"}, ("input",)),
    "summation": Entry("summation", "lerailsizer.cells.summation", {"first_stage": "benches/first_stage.sp"},
                       ("first_stage",)),
    "output_stage": Entry("output_stage", "lerailsizer.cells.output_stage", {}),
    "rropamp": Entry("rropamp", "lerailsizer.cells.rropamp", {"ac": "benches/ac.sp"}, ("ac",), drawn=False),
}


def entry(name):
    if name not in REGISTRY:
        raise LerailError(f"no cell {name} in the registry; known: {', '.join(REGISTRY)}")
    return REGISTRY[name]


def of_design(choices, design="rropamp"):
    """The design's cells, in its order, from the cells list of its design.toml choices."""
    names = choices.get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise LerailError(f"designs/{design}/design.toml needs a cells list of cell names")
    if len(set(names)) != len(names):
        raise LerailError(f"designs/{design}/design.toml lists a cell twice: {names}")
    return [entry(name) for name in names]


def bench(name):
    """The cell entry and deck of a bench, by bench name."""
    for found in REGISTRY.values():
        if name in found.benches:
            return found, found.benches[name]
    raise LerailError(f"no cell has a bench {name}")
