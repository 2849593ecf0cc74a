# Summation stage operating point and small-signal figures from the tables

import math

import numpy as np

from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import Device, bisect, stamp_devices

NODE_BISECTIONS = 22
MIRROR_BISECTIONS = 24
FEED_PASSES = 30
COPY_PASSES = 30

# Nodes solved in the small-signal model; out, the inputs and every bias node are driven or AC ground
NODES = ("n1d", "n2d", "p1d", "p2d", "m")
DRIVEN = ("out", "inp", "inn")

# Pair devices of the input stage, as the summation stage sees them: drain node, gate, and the side
PAIRS = {"N1": ("n1d", "inp", "n"), "N2": ("n2d", "inn", "n"), "P1": ("p1d", "inp", "p"), "P2": ("p2d", "inn", "p")}


def received(feed, stack, start, passes=FEED_PASSES):
    """A bias output feed(v) into a stack of this cell whose node voltage is stack(i), settled by passes."""
    voltage = start
    for _ in range(passes):
        current = float(feed(voltage))
        settled = float(stack(current))
        if abs(settled - voltage) < 1e-7:
            break
        voltage = settled
    return current, settled


class Summation:
    """The sized summation stage at one corner, fed by the bias cell and driven by the input stage."""

    def __init__(self, sizes, tables, corner, feeds, ohms, out_level):
        self.corner = corner
        self.vdd = corner.vdd
        self.out = out_level
        self.ohms = ohms
        self.dev = {name: Device(tables[(entry["unit"], corner.name)], entry["fingers"])
                    for name, entry in sizes["devices"].items()}
        self.terminals = sizes["terminals"]
        self._bias(feeds)

    # Bias branches, each fed by one output of the bias cell
    def _bias(self, feeds):
        d, vdd, ohms = self.dev, self.vdd, self.ohms

        def ncas(current):
            zn = current * ohms["p"]
            return zn + float(d["NC1"].diode(current, vsb=zn))

        def pcas(current):
            zp = vdd - current * ohms["n"]
            return zp - float(d["PC1"].diode(current))

        def psrc(current):
            return vdd - float(d["PB5"].diode(current))

        self.i_ncas, self.vncas = received(feeds["ib_ncas"], ncas, 1.5)
        self.i_pcas, self.vpcas = received(feeds["ib_pcas"], pcas, vdd - 1.5)
        self.i_psrc, self.vpsrc = received(feeds["ib_psrc"], psrc, vdd - 1.2)
        self.zn = self.i_ncas * ohms["p"]
        self.zp = vdd - self.i_pcas * ohms["n"]
        self.vsg_src = vdd - self.vpsrc

    # Second compensation network, copying the switch currents
    def _copies(self, stage, points):
        d, vdd = self.dev, self.vdd
        n3g = stage.dev["N3"].diode(points["switch_p"])
        vsg_p3 = stage.dev["P3"].diode(points["switch_n"])
        vsg10 = np.full_like(n3g, 0.9)
        vgs10 = np.full_like(n3g, 0.9)
        for _ in range(COPY_PASSES):
            i9n = d["N9"].current(n3g, vdd - vsg10)
            i9p = d["P9"].current(vsg_p3, vdd - vgs10)
            vsg10 = d["P10"].diode(i9n)
            vgs10 = d["N10"].diode(i9p)
        return {"n3g": n3g, "p3g": vdd - vsg_p3, "cpn": vdd - vsg10, "cnn": vgs10, "i_n9": i9n, "i_p9": i9p}

    # Folding nodes
    def _upper(self, v, pair, copies, drain, cascode, source, comp_p, comp_n):
        """Current into an n-pair folding node at voltage v, less what leaves by its cascode into drain."""
        d, vdd = self.dev, self.vdd
        vsg10, vgs10 = vdd - copies["cpn"], copies["cnn"]
        inflow = d[source].current(self.vsg_src, vdd - v) + d[comp_p].current(vsg10, vdd - v)
        outflow = d[comp_n].current(vgs10, v) + pair + d[cascode].current(v - self.vpcas, v - drain)
        return inflow - outflow

    def _lower(self, v, pair, copies, drain, gate, cascode, sink, comp_p, comp_n):
        """Current into a p-pair folding node at voltage v from its pair, compensation source and cascode,
        less what its sink and compensation sink take."""
        d, vdd = self.dev, self.vdd
        vsg10, vgs10 = vdd - copies["cpn"], copies["cnn"]
        inflow = pair + d[comp_p].current(vsg10, vdd - v) + d[cascode].current(self.vncas - v, drain - v, v)
        outflow = d[sink].current(gate, v) + d[comp_n].current(vgs10, v)
        return inflow - outflow

    def _node(self, function, low, high):
        return bisect(function, low, high, steps=NODE_BISECTIONS)

    def solve(self, stage, vcm):
        """Node voltages and branch currents at each common mode, with the input stage's pair currents."""
        vcm = np.atleast_1d(np.asarray(vcm, float))
        points = stage.solve(vcm)
        copies = self._copies(stage, points)
        d, vdd = self.dev, self.vdd
        half_n, half_p = points["pair_n"] / 2, points["pair_p"] / 2
        zeros, tops = np.zeros_like(vcm), np.full_like(vcm, vdd)

        def mirror_side(vm):
            n2d = self._node(lambda v: self._upper(v, half_n, copies, vm, "P7", "P5", "P14", "N12"),
                             np.full_like(vm, self.vpcas), tops)
            p2d = self._node(lambda v: self._lower(v, half_p, copies, vm, vm, "N7", "N5", "P12", "N14"),
                             zeros, np.full_like(vm, self.vncas))
            return n2d, p2d

        def imbalance(vm):
            n2d, p2d = mirror_side(vm)
            return d["P7"].current(n2d - self.vpcas, n2d - vm) - d["N7"].current(self.vncas - p2d, vm - p2d, p2d)

        vm = bisect(imbalance, zeros, tops, steps=MIRROR_BISECTIONS)
        n2d, p2d = mirror_side(vm)
        out = np.full_like(vcm, self.out)
        n1d = self._node(lambda v: self._upper(v, half_n, copies, out, "P8", "P6", "P13", "N11"),
                         np.full_like(vcm, self.vpcas), tops)
        p1d = self._node(lambda v: self._lower(v, half_p, copies, out, vm, "N8", "N6", "P11", "N13"),
                         zeros, np.full_like(vcm, self.vncas))
        nodes = {"n1d": n1d, "n2d": n2d, "p1d": p1d, "p2d": p2d, "m": vm, "out": out,
                 "ib_ncas": np.full_like(vcm, self.vncas), "ib_pcas": np.full_like(vcm, self.vpcas),
                 "ib_psrc": np.full_like(vcm, self.vpsrc), "zn": np.full_like(vcm, self.zn),
                 "zp": np.full_like(vcm, self.zp), "vdd": tops, "vss": zeros, **copies}
        return points, nodes

    # Device bias
    def bias_of(self, name, nodes):
        """(vgs, vds, vsb) magnitudes of a device of this cell from the node voltages."""
        d, g, s, b = self.terminals[name]
        if self.dev[name].table.polarity == "n":
            return nodes[g] - nodes[s], nodes[d] - nodes[s], nodes[s] - nodes[b]
        return nodes[s] - nodes[g], nodes[s] - nodes[d], np.zeros_like(nodes[s])

    def current_of(self, name, nodes):
        return self.dev[name].current(*self.bias_of(name, nodes))

    def margin_of(self, name, nodes):
        """Drain-source voltage beyond saturation of a device, in volts."""
        vgs, vds, vsb = self.bias_of(name, nodes)
        return vds - self.dev[name].vdsat(vgs, vds, vsb)

    def supply(self, points, nodes):
        """Current that the input stage and this cell draw from VDD, with the sourced bias outputs."""
        total = points["idd"] + self.i_psrc + self.i_pcas + self.i_ncas
        for name in ("P5", "P6", "P9", "P10", "P11", "P12", "P13", "P14"):
            total = total + self.current_of(name, nodes)
        return total

    # Small-signal
    def elements(self, stage, points, nodes):
        """Every device that touches a solved node, as (terminal nodes, small-signal figures)."""
        found = []
        for name in self.terminals:
            terminals = self.terminals[name]
            if not any(net in NODES or net in DRIVEN for net in terminals):
                continue
            found.append((terminals, self.dev[name].small(*self.bias_of(name, nodes))))
        vcm = points["vcm"]
        for name, (drain, gate, side) in PAIRS.items():
            device = stage.dev[name]
            if side == "n":
                vs = points["vs_n"]
                figures = device.small(vcm - vs, nodes[drain] - vs, vs)
                found.append(((drain, gate, "tailn", "vss"), figures))
            else:
                vs = points["vs_p"]
                figures = device.small(vs - vcm, vs - nodes[drain], np.zeros_like(vs))
                found.append(((drain, gate, "tailp", "tailp"), figures))
        return found

    def admittance(self, elements, omega, count):
        """Nodal admittance over the solved and driven nodes, one matrix a point; other nodes are AC ground."""
        names = NODES + DRIVEN
        index = {net: position for position, net in enumerate(names)}
        size = len(names)
        matrix = np.zeros((count, size, size), complex)
        return stamp_devices(matrix, index, elements, 1j * omega)

    def response(self, elements, frequency, driven, count):
        """Current leaving the held output node into the devices, with the driven nodes at the given volts."""
        matrix = self.admittance(elements, 2 * math.pi * frequency, count)
        solved = len(NODES)
        known = np.array([driven[net] for net in DRIVEN], complex)
        inner = matrix[:, :solved, :solved]
        right = -matrix[:, :solved, solved:] @ known
        voltages = np.linalg.solve(inner, right[..., None])[..., 0]
        out = solved + DRIVEN.index("out")
        return np.einsum("pj,pj->p", matrix[:, out, :solved], voltages) + matrix[:, out, solved:] @ known

    def small_signal(self, stage, points, nodes, high):
        """Transconductance into the held node at 1 kHz, its lag at high hertz, and the node's conductance."""
        count = len(points["vcm"])
        elements = self.elements(stage, points, nodes)
        differential = {"out": 0.0, "inp": 0.5, "inn": -0.5}
        low = self.response(elements, 1e3, differential, count)
        fast = self.response(elements, high, differential, count)
        held = self.response(elements, 1e3, {"out": 1.0, "inp": 0.0, "inn": 0.0}, count)
        gm = low.real
        if np.any(gm <= 0):
            raise SizingError(f"at {self.corner.name} the first stage's transconductance is not positive at some "
                              "common mode")
        lag = -np.degrees(np.angle(fast / low))
        return gm, held.real, lag
