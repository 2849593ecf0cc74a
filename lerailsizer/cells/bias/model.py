# Bias cell operating point from the tables

import math

import numpy as np

from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import Device, bisect, settle

# Gate voltages of the core searched for its operating point, in volts
SEARCH = np.round(np.arange(0.2, 2.0, 0.01), 6)

# Kinds of output: sourced from vdd into an n-channel diode, or sunk from a p-channel diode
SOURCED = "sourced"
SUNK = "sunk"


class BiasCell:
    """The sized bias cell at one corner: the core loop, the n-side diode and every output into its load."""

    def __init__(self, sizes, tables, corner, ohms):
        self.corner = corner
        self.vdd = corner.vdd
        self.ohms = float(ohms)
        self.outputs = sizes["outputs"]
        self.loads = {kind: Device(tables[(entry["unit"], corner.name)], entry["fingers"])
                      for kind, entry in sizes["loads"].items()}
        self.dev = {name: Device(tables[(entry["unit"], corner.name)], entry["fingers"])
                    for name, entry in sizes["devices"].items()}
        self._core()
        self._n_side()

    # Core loop
    def _pb_for(self, nb):
        """VDD less the gate voltage of the p mirror at which P1 carries N1's current into nb."""
        d, vdd = self.dev, self.vdd
        i1 = d["N1"].drain(nb, nb)
        vsg = bisect(lambda v: i1 - d["P1"].drain(v, vdd - nb), np.zeros_like(nb), np.full_like(nb, vdd))
        return i1, vsg

    def _rs_for(self, nb, pb):
        """Source node of N2 at which its channel current equals the resistor's."""
        d = self.dev
        return bisect(lambda rs: d["N2"].current(nb - rs, pb - rs, rs) - rs / self.ohms,
                      np.zeros_like(nb), nb.copy())

    def _excess(self, nb):
        """Drain current of the diode P2 less that of N2, for gate voltages nb of N1."""
        nb = np.atleast_1d(np.asarray(nb, float))
        _, vsg = self._pb_for(nb)
        pb = self.vdd - vsg
        rs = self._rs_for(nb, pb)
        return self.dev["P2"].drain(vsg, vsg) - self.dev["N2"].drain(nb - rs, pb - rs, rs)

    def _core(self):
        excess = self._excess(SEARCH)

        # The loop has the zero state below its operating point, where N2 outruns the diode
        rises = np.flatnonzero((excess[:-1] < 0) & (excess[1:] >= 0))
        if len(rises) != 1:
            raise SizingError(f"at {self.corner.name} the bias core has {len(rises)} operating points between "
                              f"{SEARCH[0]} V and {SEARCH[-1]} V on its n-channel gate, not one")
        low, high = SEARCH[rises[0]], SEARCH[rises[0] + 1]
        nb = float(bisect(lambda v: -self._excess(v), np.array([low]), np.array([high]))[0])
        i1, vsg = self._pb_for(np.array([nb]))
        self.nb = nb
        self.pb = self.vdd - float(vsg[0])
        self.rs = float(self._rs_for(np.array([nb]), np.array([self.pb]))[0])
        self.i_n1 = float(i1[0])
        self.i_n2 = float(self.dev["N2"].drain(nb - self.rs, self.pb - self.rs, self.rs))

    def _n_side(self):
        """The diode ND, fed by PN from the p mirror, that the sunk outputs copy."""
        d, vsg = self.dev, self.vdd - self.pb
        self.i_nd, self.nbd = settle(lambda nbd: d["PN"].drain(vsg, self.vdd - nbd), d["ND"])

    # Outputs
    def delivered(self, port):
        """Current that an output gives into its load, and the load's diode voltage from its own rail."""
        entry = self.outputs[port]
        device = self.dev[entry["device"]]
        load = self.loads[entry["kind"]]
        gate = self.vdd - self.pb if entry["kind"] == SOURCED else self.nbd
        return settle(lambda diode: device.drain(gate, self.vdd - diode), load)

    def currents(self):
        return {port: self.delivered(port)[0] for port in self.outputs}

    def supply(self):
        """Current drawn from VDD by the core, the n-side diode and every output with its load."""
        return self.i_n1 + self.i_n2 + self.i_nd + sum(self.currents().values())

    def inversion(self):
        """gm/ID of N1 and N2 at the operating point over their gm/ID at a hundredth of the current.

        Both are near 1 in weak inversion, where gm/ID no longer rises as the current falls.
        """
        d = self.dev
        figures = []
        for name, vgs, vds, vsb, current in (("N1", self.nb, self.nb, 0.0, self.i_n1),
                                             ("N2", self.nb - self.rs, self.pb - self.rs, self.rs, self.i_n2)):
            device = d[name]
            here = float(device.gm(vgs, vds, vsb)) / current
            low = float(device.table.vgs_for(current / device.fingers / 100, vds, vsb))
            below = float(device.table.lookup("gm", low, vds, vsb) / device.table.lookup("id", low, vds, vsb))
            figures.append(here / below)
        return tuple(figures)

    # Start-up
    def gate_charge(self, names, vgs, vds, vsb=0.0):
        """Gate capacitance of some devices at one bias, in farads."""
        return sum(float(self.dev[name].fingers * self.dev[name].table.lookup("cgg", vgs, vds, vsb)) for name in names)

    def injected(self, injector, gate):
        """Current of the injector with its gate at vss, through the pd switch gate, into nb at its operating point."""
        d, vdd = self.dev, self.vdd
        low, high = np.array(self.nb), np.array(vdd)
        sx = float(bisect(lambda x: d[gate].current(vdd, vdd - x) - d[injector].current(x, x - self.nb), low, high))
        return float(d[injector].current(sx, sx - self.nb))

    def startup(self, p_gates, n_gates, capacitance, charger, injector):
        """Estimated time from pd falling to the core at its operating point, in seconds.

        The injector first lifts the n-channel gates, where N1 takes its current. N2, overdriven at that gate
        voltage, then pulls the p-channel gates from VDD to their operating point, the charger lifts the
        start-up node until the injector is off, and the loop settles to 1%.
        """
        d, vdd = self.dev, self.vdd
        vsg = vdd - self.pb

        # Injector at full drive, and the gate voltage at which N1 sinks its current
        injected = float(d[injector].current(vdd, vdd - self.nb))
        lifted = float(d["N1"].diode(injected))
        c_nb = self.gate_charge(n_gates, self.nb, self.nb)
        rising = c_nb * self.nb / injected

        # N2 at the lifted gate voltage, with its drain halfway down
        drain = vdd - vsg / 2
        rs = float(bisect(lambda x: d["N2"].current(lifted - x, drain - x, x) - x / self.ohms,
                          np.array(0.0), np.array(lifted)))
        c_pb = self.gate_charge(p_gates, vsg, vsg)
        falling = c_pb * vsg / (rs / self.ohms)

        # The injector is off once its gate is within its threshold of VDD
        threshold = float(d[injector].table.lookup("vth", vdd - self.nb, vdd - self.nb))
        swing = max(vdd - abs(threshold), 0.0)
        c_su = capacitance + self.gate_charge([injector], vdd - self.nb, vdd - self.nb)
        charging = float(d[charger].current(vsg, vdd / 2))

        # The loop then settles to 1% on the time constants of its two gate nodes
        tau = c_pb / float(d["P2"].gm(vsg, vsg)) + c_nb / float(d["N1"].gm(self.nb, self.nb))
        return rising + falling + c_su * swing / charging + math.log(100) * tau
