# Output stage operating point from the tables

import numpy as np

from lerailsizer.cells.summation.model import received
from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import Device, bisect

GATE_BISECTIONS = 40

# Resistor bodies load each end with half their poly-to-substrate capacitance, in F per um squared
POLY_FIELD_CAPACITANCE = 0.106e-15

# The model takes this much off the drawn width and adds this much to the length of each half
POLY_WIDTH_LOSS = 0.056
POLY_LENGTH_GAIN = 2.08


class OutputStage:
    """The sized output stage at one corner, fed by ib_out, with the output held at VDD/2 by the servo."""

    def __init__(self, sizes, tables, corner, feed, rc_ohms, cc_farads, rc_body):
        self.corner = corner
        self.vdd = corner.vdd
        self.vout = corner.vdd / 2
        self.rc = rc_ohms
        self.cc = cc_farads
        self.rc_body = rc_body
        self.dev = {name: Device(tables[(entry["unit"], corner.name)], entry["fingers"])
                    for name, entry in sizes["devices"].items()}
        self.terminals = sizes["terminals"]

        # Diode PB15 takes ib_out, P15 copies it into N15 at the servo's output level
        diode = self.dev["PB15"]
        self.i_out_bias, self.vsg = received(feed, lambda current: float(diode.diode(current)), 1.2)
        self.current = float(self.dev["P15"].current(self.vsg, self.vdd - self.vout))
        if not self.current > 0:
            raise SizingError(f"at {corner.name} P15 carries no current")
        n15 = self.dev["N15"]
        self.vg15 = float(bisect(lambda v: self.current - n15.current(v, self.vout), 0.0, self.vdd,
                                 steps=GATE_BISECTIONS))
        self.gm15 = float(n15.gm(self.vg15, self.vout))

    def nodes(self):
        """DC voltage of every net of the cell, with pd low."""
        return {"vdd": self.vdd, "vss": 0.0, "pd": 0.0, "pdb": self.vdd, "ib_out": self.vdd - self.vsg,
                "sum": self.vg15, "zc": self.vg15, "out": self.vout}

    def bias_of(self, name, nodes):
        d, g, s, b = self.terminals[name]
        if self.dev[name].table.polarity == "n":
            return nodes[g] - nodes[s], nodes[d] - nodes[s], nodes[s] - nodes[b]
        return nodes[s] - nodes[g], nodes[s] - nodes[d], 0.0

    def margin(self, name):
        """Drain-source voltage beyond saturation of a device, in volts."""
        vgs, vds, vsb = self.bias_of(name, self.nodes())
        return float(vds - self.dev[name].vdsat(vgs, vds, vsb))

    def supply(self):
        """Current drawn from VDD by P15 and the diode that ib_out runs through."""
        return self.current + self.i_out_bias

    def elements(self):
        """Every device as (terminal nets, small-signal figures), at the operating point."""
        nodes = self.nodes()
        return [(self.terminals[name], self.dev[name].small(*self.bias_of(name, nodes))) for name in self.terminals]

    def output_conductance(self):
        """Conductance of N15 and P15 at the output, in S."""
        nodes = self.nodes()
        return sum(float(self.dev[name].small(*self.bias_of(name, nodes))["gds"]) for name in ("N15", "P15"))


def body_capacitance(resistor):
    """Poly-to-substrate capacitance of a resistor's whole body in F, which the kit's model puts at its ends."""
    width = resistor.w - POLY_WIDTH_LOSS
    return resistor.segments * width * (resistor.l + POLY_LENGTH_GAIN) * POLY_FIELD_CAPACITANCE
