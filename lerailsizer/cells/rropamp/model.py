# Whole amplifier small-signal model

import math

import numpy as np

from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import stamp_devices

# Nodes solved in the ac bench's open loop; inp and inn are driven, every other net is AC ground
NODES = ("n1d", "n2d", "p1d", "p2d", "m", "sum", "zc", "out", "ib_out")
DRIVEN = ("inp", "inn")

# The summation cell calls the summation node out, which is the amplifier's sum
RENAMED = {"out": "sum"}

# Servo inductor that closes the ac bench's loop at DC, in H
SERVO_HENRY = 1e6

# Frequencies that the ac bench computes: ten a decade from 1 Hz to 1 GHz
DECADE_POINTS = 10
LOWEST_HZ = 1.0
HIGHEST_HZ = 1e9
RATIO_HZ = 1e6

CROSSING_BISECTIONS = 30


def frequencies():
    count = int(round(math.log10(HIGHEST_HZ / LOWEST_HZ) * DECADE_POINTS))
    return LOWEST_HZ * 10 ** (np.arange(count + 1) / DECADE_POINTS)


class Amplifier:
    """The open loop of the ac bench at one corner and every common-mode point."""

    def __init__(self, first, stage, points, nodes, output, load, with_rc=True):
        self.count = len(points["vcm"])
        self.solved = NODES if with_rc else tuple(net for net in NODES if net != "zc")
        self.devices = []
        for terminals, figures in first.elements(stage, points, nodes):
            self.devices.append((tuple(RENAMED.get(net, net) for net in terminals), figures))
        rename = {} if with_rc else {"zc": "sum"}
        for terminals, figures in output.elements():
            if output.points is None:
                figures = _repeat(figures, self.count)
            elif output.points != self.count:
                raise SizingError(f"the output stage has {output.points} points and the first stage {self.count}")
            self.devices.append((tuple(rename.get(net, net) for net in terminals), figures))

        # Two-terminal parts as (a, b, conductance, capacitance)
        cload_f, rload_ohm = load
        body = output.rc_body / 2
        self.parts = [("out", "gnd", 1 / rload_ohm, cload_f), ("zc" if with_rc else "sum", "out", 0.0, output.cc),
                      ("sum", "gnd", 0.0, body), ("zc" if with_rc else "sum", "gnd", 0.0, body)]
        if with_rc:
            self.parts.append(("sum", "zc", 1 / output.rc, 0.0))

    def admittance(self, omega):
        """Nodal admittance over the solved and driven nodes, one matrix a point, at omega (a scalar or one a point)."""
        names = self.solved + DRIVEN
        index = {net: position for position, net in enumerate(names)}
        size = len(names)
        omega = np.broadcast_to(np.asarray(omega, float), (self.count,))
        jw = 1j * omega
        matrix = np.zeros((self.count, size, size), complex)

        def stamp(row_net, column_net, value):
            if row_net in index and column_net in index:
                matrix[:, index[row_net], index[column_net]] += value

        stamp_devices(matrix, index, self.devices, jw)
        for a, b, conductance, capacitance in self.parts:
            value = conductance + jw * capacitance
            stamp(a, a, value)
            stamp(b, b, value)
            stamp(a, b, -value)
            stamp(b, a, -value)

        # The servo's inductor from out to the AC-grounded inn side
        stamp("out", "out", 1 / (jw * SERVO_HENRY))
        return matrix

    def gain(self, frequency):
        """v(out) over v(inp) - v(inn), at one frequency or one a point."""
        matrix = self.admittance(2 * math.pi * np.asarray(frequency, float))
        solved = len(self.solved)
        known = np.array([0.5, -0.5], complex)
        right = -matrix[:, :solved, solved:] @ known
        voltages = np.linalg.solve(matrix[:, :solved, :solved], right[..., None])[..., 0]
        return voltages[:, self.solved.index("out")]

    def sweep(self, grid):
        return np.stack([self.gain(frequency) for frequency in grid], axis=1)

    def figures(self):
        """gain_db at 1 Hz, ugf_mhz and pm_deg at the first unity crossing, and |gain| at 1 MHz, at each point."""
        grid = frequencies()
        response = self.sweep(grid)
        magnitude = np.abs(response)
        phase = np.unwrap(np.angle(response), axis=1)
        gain_db = 20 * np.log10(magnitude[:, 0])
        ratio_at = int(np.argmin(np.abs(np.log10(grid / RATIO_HZ))))
        # Bracket the first fall below unity at each point, then bisect in log frequency
        below = magnitude < 1
        if not np.all(below.any(axis=1)) or np.any(below[:, 0]):
            points = np.nonzero(~below.any(axis=1) | below[:, 0])[0]
            raise SizingError(f"the open loop has no unity-gain crossing between {LOWEST_HZ:g} Hz and "
                              f"{HIGHEST_HZ:g} Hz at points {points.tolist()}")
        after = np.argmax(below, axis=1)
        rows = np.arange(self.count)
        low, high = np.log10(grid[after - 1]), np.log10(grid[after])
        for _ in range(CROSSING_BISECTIONS):
            middle = 0.5 * (low + high)
            above = np.abs(self.gain(10 ** middle)) >= 1
            low = np.where(above, middle, low)
            high = np.where(above, high, middle)
        ugf = 10 ** (0.5 * (low + high))
        value = self.gain(ugf)
        angle = phase[rows, after - 1] + np.angle(value / response[rows, after - 1])
        margin = 180 + np.degrees(angle)
        return {"gain_db": gain_db, "ugf_hz": ugf, "pm_deg": margin, "ratio_gain": magnitude[:, ratio_at]}


def _repeat(figures, count):
    """Figures of one operating point, repeated for every common-mode point."""
    found = {}
    for name, value in figures.items():
        value = np.asarray(value, float)
        found[name] = np.broadcast_to(value, (count,) + value.shape).copy()
    return found
