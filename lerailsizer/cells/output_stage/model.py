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
    """The sized output stage at one corner, fed by ib_out.

    With no output level given, the output rests at VDD/2, as the ac bench's servo holds it, and N15 carries
    all of P15's current. Given the follower's output levels, one a point, the load to VDD/2 takes
    (vout - VDD/2)/rload of P15's current, and N15 carries the rest.
    """

    def __init__(self, sizes, tables, corner, feed, rc_ohms, cc_farads, rc_body, vout=None, rload=None):
        self.corner = corner
        self.vdd = corner.vdd
        self.points = None if vout is None else len(np.atleast_1d(vout))
        self.vout = corner.vdd / 2 if vout is None else np.atleast_1d(np.asarray(vout, float))
        self.rc = rc_ohms
        self.cc = cc_farads
        self.rc_body = rc_body
        self.dev = {name: Device(tables[(entry["unit"], corner.name)], entry["fingers"])
                    for name, entry in sizes["devices"].items()}
        self.terminals = sizes["terminals"]

        # Diode PB15 takes ib_out, P15 copies it into N15 and the load
        diode = self.dev["PB15"]
        self.i_out_bias, self.vsg = received(feed, lambda current: float(diode.diode(current)), 1.2)
        self.source = self.dev["P15"].current(self.vsg, self.vdd - self.vout)
        if self.points is None:
            self.source = float(self.source)
            self.load_current = 0.0
        else:
            if rload is None:
                raise SizingError("the follower's output stage needs the load resistance")
            self.load_current = (self.vout - self.vdd / 2) / rload
        self.current = self.source - self.load_current
        if not np.all(self.current > 0):
            if self.points is None:
                raise SizingError(f"at {corner.name} P15 carries no current")
            starved = self.vout[self.current <= 0]
            raise SizingError(f"at {corner.name} the load takes all of P15's current with the follower's output at "
                              f"{starved.min():.2f} V, so N15 is off and the follower does not hold its input there")
        n15 = self.dev["N15"]
        self.vg15 = bisect(lambda v: self.current - n15.current(v, self.vout), np.zeros_like(self.vout),
                           np.full_like(self.vout, self.vdd), steps=GATE_BISECTIONS)
        self.gm15 = n15.gm(self.vg15, self.vout)
        if self.points is None:
            self.vg15, self.gm15 = float(self.vg15), float(self.gm15)

    def nodes(self):
        """DC voltage of every net of the cell, with pd low, at each point where the output moves."""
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
        margin = vds - self.dev[name].vdsat(vgs, vds, vsb)
        return float(margin) if self.points is None else np.broadcast_to(margin, (self.points,)).copy()

    def supply(self):
        """Current drawn from VDD by P15 and the diode that ib_out runs through."""
        return self.current + self.i_out_bias

    def elements(self):
        """Every device as (terminal nets, small-signal figures), at the operating point, one set a point where
        the output moves."""
        nodes = self.nodes()
        found = []
        for name in self.terminals:
            figures = self.dev[name].small(*self.bias_of(name, nodes))
            if self.points is not None:
                figures = {key: np.broadcast_to(value, (self.points,) + np.shape(value)[-2:] if key == "capacitance"
                                                else (self.points,)).copy() for key, value in figures.items()}
            found.append((self.terminals[name], figures))
        return found

    def output_conductance(self):
        """Conductance of N15 and P15 at the output, in S."""
        nodes = self.nodes()
        total = sum(self.dev[name].small(*self.bias_of(name, nodes))["gds"] for name in ("N15", "P15"))
        return float(total) if self.points is None else total


def body_capacitance(resistor):
    """Poly-to-substrate capacitance of a resistor's whole body in F, which the kit's model puts at its ends."""
    width = resistor.w - POLY_WIDTH_LOSS
    return resistor.segments * width * (resistor.l + POLY_LENGTH_GAIN) * POLY_FIELD_CAPACITANCE
