# Top cell of the amplifier

from lerailsizer.cells import Sized
from lerailsizer.circuit import Cell, Instance
from lerailsizer.errors import SizingError

PORTS = ["vdd", "vss", "pd", "inp", "inn", "out"]

# Instances in the cells' port order; sum is the summation node and N15's gate
INSTANCES = {
    "bias": ("bias", ["vdd", "vss", "pd", "ib_input", "ib_ncas", "ib_psrc", "ib_pcas", "ib_out"]),
    "input": ("input_stage", ["vdd", "vss", "ib_input", "inp", "inn", "n1d", "n2d", "p1d", "p2d", "n3g", "p3g"]),
    "summation": ("summation", ["vdd", "vss", "n1d", "n2d", "p1d", "p2d", "n3g", "p3g", "sum", "ib_ncas", "ib_psrc",
                          "ib_pcas"]),
    "output": ("output_stage", ["vdd", "vss", "pd", "ib_out", "sum", "out"]),
}


def size(design, tables, earlier=None):
    """The amplifier from its cells, with the ac bench's prediction that the output stage's sizing made."""
    earlier = earlier or {}
    missing = [cell for cell, _ in INSTANCES.values() if cell not in earlier]
    if missing:
        raise SizingError(f"the amplifier needs its cells sized first: {', '.join(missing)}")
    for name, (cell, nets) in INSTANCES.items():
        ports = earlier[cell].cell.ports
        if len(ports) != len(nets):
            raise SizingError(f"instance {name} gives {len(nets)} nets to the {len(ports)} ports of {cell}")
    prediction = getattr(earlier["output_stage"].sizing, "ac", None)
    if not prediction:
        raise SizingError("the output stage's sizing gives no prediction of the ac bench")
    instances = [Instance(name, cell, list(nets)) for name, (cell, nets) in INSTANCES.items()]
    cell = Cell("rropamp", list(PORTS), generator="lerailsizer size", instances=instances)
    report = ("# Sizing report: rropamp\n\nThe amplifier places the bias cell, the input stage, the summation stage "
              "and the output stage; the output stage's report gives the prediction of the ac bench.\n")
    return Sized(cell, {"ac": prediction}, report)
