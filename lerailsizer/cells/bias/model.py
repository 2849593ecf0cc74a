# Bias cell operating point from the tables

import math

import numpy as np

from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import Device, bisect, settle, stamp_devices

# Gate voltages of the core searched for its operating point, in volts
SEARCH = np.round(np.arange(0.2, 2.0, 0.01), 6)

# Kinds of output: sourced from vdd into an n-channel diode, or sunk from a p-channel diode
SOURCED = "sourced"
SUNK = "sunk"

# Start-up transient: the longest step, the largest move of a node in one step, how far a device's terminals
# move before its conductances and capacitances are read again, the count of steps allowed, the rate below
# which the cell rests, and the band around its final current in which an output counts as started
STEP_S = 1e-9
STEP_V = 0.01
SHORTENINGS = 8
RECAP_V = 0.01
STEPS = 20000
RESTING_V_PER_S = 500.0
BAND = 0.01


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
    def injected(self, injector, gate):
        """Current of the injector with its gate at vss, through the pd switch gate, into nb at its operating point."""
        d, vdd = self.dev, self.vdd
        low, high = np.array(self.nb), np.array(vdd)
        sx = float(bisect(lambda x: d[gate].current(vdd, vdd - x) - d[injector].current(x, x - self.nb), low, high))
        return float(d[injector].current(sx, sx - self.nb))

    def startup(self, topology, start, capacitors, resistor, injector):
        """Time from pd falling to every output within 1% of its final current, in seconds.

        A transient of the whole cell on the tables. Every net but the rails, pd and the outputs is a node, whose
        charge follows the devices' capacitance matrices and the capacitors to vss, and whose current is the
        devices' drain currents and the resistor's. The nodes start where pd holds them (start), and the
        injector's source a threshold above su, where the injector stops conducting; pd then falls to vss. Each
        step is backward Euler on the devices' conductances, no longer than STEP_S and moving no node more than
        STEP_V. An output's current is its mirror device's, at the gate voltage of the moment, into its load
        held at the operating point. The transient ends once no node moves faster than RESTING_V_PER_S; an
        output that then lies off its operating current by more than the band, or a transient that needs more
        than STEPS steps, is refused.
        """
        vdd = self.vdd

        # Each output at its load's operating level, with its mirror device, the net of its gate and its current
        fixed = {"vdd": vdd, "vss": 0.0, "pd": 0.0}
        watched = []
        for port, entry in self.outputs.items():
            current, diode = self.delivered(port)
            sourced = entry["kind"] == SOURCED
            fixed[port] = diode if sourced else vdd - diode
            drive = (lambda v: vdd - v) if sourced else (lambda v: v)
            watched.append((self.dev[entry["device"]], topology[entry["device"]][1], vdd - diode, drive, current))

        # Starting levels, with the injector's source a threshold above its gate
        nodes = sorted({net for name in self.dev for net in topology[name][:4]} - set(fixed))
        index = {net: k for k, net in enumerate(nodes)}
        node, ohms = resistor
        gate, source = topology[injector][1:3]
        missing = sorted(set(nodes) - set(start) - {source})
        if missing:
            raise SizingError(f"the start-up transient has no starting level for {', '.join(missing)}")
        volts = {**fixed, **{net: float(value) for net, value in start.items()}}
        threshold = 1.0
        for _ in range(3):
            threshold = abs(float(self.dev[injector].table.lookup("vth", threshold, threshold)))
        volts[source] = volts[gate] + threshold

        size = len(nodes)
        charge = np.zeros((size, size))
        for net, farads in capacitors.items():
            charge[index[net], index[net]] += farads
        conductance = np.zeros((size, size))
        conductance[index[node], index[node]] += 1.0 / ohms
        held = {}
        v = np.array([volts[net] for net in nodes])
        time_s, times, levels = 0.0, [], []
        for _ in range(STEPS):
            flow = np.zeros(size)
            flow[index[node]] -= volts[node] / ohms
            for name, device in self.dev.items():
                terminals, bias, sign = oriented(device, topology[name][:4], volts)

                # Conductances and capacitances, read again once a terminal has moved by RECAP_V
                last = held.get(name)
                if last is None or max(abs(volts[net] - level) for net, level in last[0]) > RECAP_V:
                    small = device.small(*bias)
                    stamped = np.zeros((2, size, size))
                    stamp_devices(stamped[:1], index, [(terminals, small)], 0.0)
                    stamp_devices(stamped[1:], index, [(terminals, {**small, "gm": 0.0, "gds": 0.0, "gmb": 0.0})], 1.0)
                    if last is not None:
                        conductance -= last[1][0]
                        charge -= last[1][1]
                    conductance += stamped[0]
                    charge += stamped[1]
                    held[name] = ([(net, volts[net]) for net in terminals], stamped)

                # Drain current into the drain's node and channel current out of the source's
                vgs, vds, vsb = bias
                drain, source_net = terminals[0], terminals[2]
                if vgs > 0.0 and vds > 0.0 and (drain in index or source_net in index):
                    if drain in index:
                        flow[index[drain]] -= sign * float(device.drain(vgs, vds, vsb))
                    if source_net in index:
                        flow[index[source_net]] += sign * float(device.current(vgs, vds, vsb))

            # The longest step that moves no node by more than STEP_V
            step = STEP_S
            for _ in range(SHORTENINGS):
                move = np.linalg.solve(charge / step + conductance, flow)
                largest = float(np.max(np.abs(move)))
                if largest <= STEP_V:
                    break
                step *= 0.9 * STEP_V / largest
            if time_s > 0.0 and largest / step < RESTING_V_PER_S:
                break
            v = v + move
            volts.update(zip(nodes, v.tolist()))
            time_s += step
            times.append(time_s)
            levels.append(v.copy())
        else:
            raise SizingError(f"at {self.corner.name} the start-up transient still moved after {STEPS} steps")

        # Each output's current over the transient
        levels = np.array(levels)
        currents = [device.drain(np.maximum(drive(levels[:, index[net]]), 0.0), vds)
                    for device, net, vds, drive, _ in watched]
        return settled_after(times, currents, [entry[4] for entry in watched], self.corner.name)


def oriented(device, terminals, volts):
    """Terminals (drain, gate, source, body) with drain and source swapped where the device runs in reverse,
    its bias as magnitudes inside the table's axes, and the sign of its channel current (1 for n-channel)."""
    drain, gate, source, body = terminals
    sign = 1.0 if device.table.polarity == "n" else -1.0
    if sign * (volts[drain] - volts[source]) < 0.0:
        drain, source = source, drain
    axes = device.table.axes
    vgs = min(max(sign * (volts[gate] - volts[source]), 0.0), float(axes["vgs"][-1]))
    vds = min(max(sign * (volts[drain] - volts[source]), 0.0), float(axes["vds"][-1]))
    vsb = min(max(sign * (volts[source] - volts[body]), 0.0), float(axes["vsb"][-1]))
    return (drain, gate, source, body), (vgs, vds, vsb), sign


def settled_after(times, currents, operating, corner):
    """The last time at which some output lies outside BAND of its final current, or 0 when none does.

    currents holds each output's current at the times, and operating its current at the operating point; an
    output whose final current lies off that by more than BAND, or a figure that is not a number, is refused.
    """
    times = np.asarray(times, dtype=float)
    if not len(times) or not np.all(np.isfinite(times)):
        raise SizingError(f"at {corner} the start-up transient gave no times, or times that are not numbers")
    if len(currents) != len(operating) or not len(currents):
        raise SizingError(f"at {corner} the start-up transient gave {len(currents)} output currents for "
                          f"{len(operating)} operating currents")
    outside = np.zeros(len(times), dtype=bool)
    for current, level in zip(currents, operating):
        current = np.asarray(current, dtype=float)
        if current.shape != times.shape or not np.all(np.isfinite(current)) or not math.isfinite(level) or level <= 0:
            raise SizingError(f"at {corner} the start-up transient gave an output current that is not a number "
                              f"at every step, or an operating current of {level}")
        if abs(current[-1] / level - 1) > BAND:
            raise SizingError(f"at {corner} the start-up transient ends with an output at {current[-1] * 1e6:.3f} uA, "
                              f"off its operating current {level * 1e6:.3f} uA by more than {BAND:.0%}")
        outside |= np.abs(current / current[-1] - 1) > BAND
    return float(times[outside].max()) if outside.any() else 0.0
