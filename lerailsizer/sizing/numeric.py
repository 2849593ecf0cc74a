# Solvers and table-backed devices

import numpy as np

from lerailsizer.errors import AxisError
from lerailsizer.gmid.table import JUNCTIONS, MATRIX, OVERLAPS, POINTWISE, single

BISECTIONS = 40

# Small-signal figures of a group, each summed over its fingers
CONDUCTANCES = ("gm", "gds", "gmb")

# Boltzmann constant over the electron charge, in V/K
K_OVER_Q = 8.617333e-5


def bisect(function, low, high, steps=BISECTIONS):
    """Root of a function that falls from positive at low to negative at high, element-wise."""
    low = np.array(low, dtype=float) + 0.0
    high = np.array(high, dtype=float) + 0.0
    low, high = np.broadcast_arrays(low, high)
    low, high = low.copy(), high.copy()
    for _ in range(steps):
        middle = 0.5 * (low + high)
        above = function(middle) > 0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def grid(vdd, step=0.05):
    """The benches' common-mode points, 0 V to VDD with VDD included."""
    count = int(round(vdd / step))
    return np.round(np.arange(count + 1) * step, 6)


# The follower is judged this far inside each rail
FOLLOWER_INSET_V = 0.1


def follower_grid(vdd, step=0.1):
    """The unity-gain follower's input points, FOLLOWER_INSET_V to VDD less it, in 0.1 V steps unless told."""
    points = grid(vdd, step)
    return points[(points >= FOLLOWER_INSET_V - 1e-9) & (points <= vdd - FOLLOWER_INSET_V + 1e-9)]


class Device:
    """A group of unit fingers in one corner's table; voltages in magnitudes, so a p-channel group reads Vsg and Vsd."""

    def __init__(self, table, fingers):
        self.table = table
        self.fingers = fingers
        self._last_diode = None

    def _read(self, quantity, vgs, vds, vsb):
        if single(vgs) and single(vds) and single(vsb):
            return self._read_point(quantity, float(vgs), float(vds), float(vsb))

        # Read a few points one at a time; one off the axes goes by the array path, which names it
        points = np.broadcast(vgs, vds, vsb)
        if points.size <= POINTWISE:
            try:
                found = [self._read_point(quantity, float(g), float(d), float(b)) for g, d, b in points]
            except AxisError:
                pass
            else:
                return np.array(found, dtype=float).reshape(points.shape)
        vgs, vds, vsb = np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float)

        # Reverse or cut-off bias carries no current here, because the tables start at 0 V
        off = (vgs <= 0.0) | (vds <= 0.0)
        if not off.any():
            return self.table.lookup(quantity, vgs, vds, vsb)
        vgs, vds, vsb, off = np.broadcast_arrays(vgs, vds, vsb, off)
        value = self.table.lookup(quantity, np.where(off, 0.0, vgs), np.where(off, 0.0, vds), vsb)
        return np.where(off, 0.0, value)

    def _read_point(self, quantity, vgs, vds, vsb):
        """_read at a single point, without the array set-up that costs more than the look-up itself."""
        if vgs <= 0.0 or vds <= 0.0:
            self.table.lookup(quantity, 0.0, 0.0, vsb)
            return np.float64(0.0)
        return np.float64(self.table.lookup(quantity, vgs, vds, vsb))

    def current(self, vgs, vds, vsb=0.0):
        return self.fingers * self._read("id", vgs, vds, vsb)

    def drain(self, vgs, vds, vsb=0.0):
        """Current at the drain terminal: the channel's and the impact-ionisation current that leaves by the body."""
        return self.fingers * (self._read("id", vgs, vds, vsb) + self._read("isub", vgs, vds, vsb))

    def gm(self, vgs, vds, vsb=0.0):
        return self.fingers * self._read("gm", vgs, vds, vsb)

    def vdsat(self, vgs, vds, vsb=0.0):
        return self._read("vdsat", vgs, vds, vsb)

    def small(self, vgs, vds, vsb=0.0):
        """Small-signal conductances and the capacitance matrix of the whole group.

        The matrix is dQi/dVj over gate, drain, source and body (in that order), the model's intrinsic part
        with the body row and column closed by charge conservation, plus the overlaps and junctions. A device
        that is off conducts nothing but keeps its capacitances, read at the table's 0 V edge.
        """
        figures = {name: self.fingers * self._read(name, vgs, vds, vsb) for name in CONDUCTANCES}
        vgs, vds, vsb = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float), np.asarray(vsb, float))
        edge = (np.maximum(vgs, 0.0), np.maximum(vds, 0.0), vsb)
        read = {name: self.fingers * self.table.lookup(name, *edge) for name in (*MATRIX, *OVERLAPS, *JUNCTIONS)}
        matrix = np.zeros(vgs.shape + (4, 4))
        for row, first in enumerate("gds"):
            for column, second in enumerate("gds"):
                matrix[..., row, column] = read[f"c_{first}{second}"]
        matrix[..., :3, 3] = -matrix[..., :3, :3].sum(axis=-1)
        matrix[..., 3, :] = -matrix[..., :3, :].sum(axis=-2)
        for (one, two), name in (((0, 2), "ov_gs"), ((0, 1), "ov_gd"), ((0, 3), "ov_gb"),
                                 ((1, 3), "j_db"), ((2, 3), "j_sb")):
            value = read[name]
            matrix[..., one, one] += value
            matrix[..., two, two] += value
            matrix[..., one, two] -= value
            matrix[..., two, one] -= value
        figures["capacitance"] = matrix
        return figures

    def diode(self, current, vsb=0.0, top=3.6):
        """Gate voltage of the group wired as a diode at the given current."""
        current = np.asarray(current, float)

        # Return the last solve again when asked the same, as the loops of the stage models often do
        asked = tuple((np.shape(value), np.asarray(value, float).tobytes()) for value in (current, vsb, top))
        if self._last_diode is not None and self._last_diode[0] == asked:
            return self._last_diode[1].copy()
        found = bisect(lambda v: current - self.current(v, v, vsb), np.zeros_like(current), np.full_like(current, top))
        self._last_diode = (asked, found.copy())
        return found


def settle(feed, load, start=1.0, passes=40):
    """A current source feed(v) into the diode load, where v is the diode's voltage from its own rail.

    Returns the current and the diode voltage once the voltage moves less than 0.1 uV in a pass.
    """
    voltage = start
    for _ in range(passes):
        current = float(feed(voltage))
        settled = float(load.diode(current))
        if abs(settled - voltage) < 1e-7:
            break
        voltage = settled
    return current, settled


def thermal_voltage(temp_c):
    """kT/q in volts at a temperature in degrees Celsius."""
    return K_OVER_Q * (temp_c + 273.15)


def stamp_devices(matrix, index, devices, jw):
    """Adds each device's small-signal figures to a nodal admittance matrix, one matrix a point.

    devices holds ((d, g, s, b), figures) with gm, gds, gmb and the 4x4 capacitance matrix; a net that is not
    in index is AC ground. jw is j omega, a scalar or one a point.
    """
    def stamp(row_net, column_net, value):
        if row_net in index and column_net in index:
            matrix[:, index[row_net], index[column_net]] += value

    for (d, g, s, b), f in devices:
        # Drain-to-source current gm (vg - vs) + gds (vd - vs) + gmb (vb - vs), for either polarity
        for net, sign in ((d, 1.0), (s, -1.0)):
            stamp(net, g, sign * f["gm"])
            stamp(net, d, sign * f["gds"])
            stamp(net, b, sign * f["gmb"])
            stamp(net, s, -sign * (f["gm"] + f["gds"] + f["gmb"]))

        # Charge currents: into terminal i, j omega times dQi/dVj times vj
        for row, row_net in enumerate((g, d, s, b)):
            for column, column_net in enumerate((g, d, s, b)):
                stamp(row_net, column_net, jw * f["capacitance"][..., row, column])
    return matrix
