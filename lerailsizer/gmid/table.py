# gm/ID table look-up

import hashlib
import io
import json
import os
import secrets
import zipfile
from bisect import bisect_right
from pathlib import Path

import numpy as np

from lerailsizer.errors import AxisError, LerailError

# Meta entry that holds the digest of the stored array file
DIGEST = "arrays_sha256"

AXES = ("vgs", "vds", "vsb")

# The intrinsic capacitance matrix dQi/dVj over gate, drain and source, as the model gives it, then the
# overlap capacitances of the gate and the junctions of drain and source to the body
MATRIX = ("c_gg", "c_gd", "c_gs", "c_dg", "c_dd", "c_ds", "c_sg", "c_sd", "c_ss")
OVERLAPS = ("ov_gs", "ov_gd", "ov_gb")
JUNCTIONS = ("j_db", "j_sb")
QUANTITIES = ("id", "isub", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cgb", "cdd", "css", "cdb", "csb",
              *MATRIX, *OVERLAPS, *JUNCTIONS)
DERIVED = {"gm_id": ("gm", "id")}

# Quantities that grow exponentially in weak inversion, so they are blended in log along vgs and vsb
LOGARITHMIC = {"id", "isub", "gm", "gmb", "gds"}

# Grid values come back from ngspice with rounding noise, so an axis end is matched within this margin
SLACK = 1e-9

# Arrays of up to this many points are looked up point by point, which costs less than the array path's set-up
POINTWISE = 8


class Table:
    """One finger of one unit at one corner, on a (vgs, vds, vsb) grid.

    A p-channel table holds magnitudes (vsg, vsd, drain current flowing out of the drain)
    under the same names, and its vsb axis is the single point 0 V.
    """

    def __init__(self, axes, data, meta):
        self.meta = dict(meta)
        self.axes = {name: np.asarray(axes[name], dtype=float) for name in AXES}
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name, grid in self.axes.items():
            if grid.ndim != 1 or len(grid) == 0 or not np.all(np.isfinite(grid)) or np.any(np.diff(grid) <= 0):
                raise LerailError(f"table {self.name}: axis {name} is not a rising list of voltages")
        self._points = {name: grid.tolist() for name, grid in self.axes.items()}
        self._widths = {name: np.diff(grid) for name, grid in self.axes.items()}
        self.data = {}
        for quantity in QUANTITIES:
            if quantity not in data:
                raise LerailError(f"table {self.name} lacks {quantity}")
            values = np.asarray(data[quantity])
            if values.dtype.kind != "f":
                raise LerailError(f"table {self.name}: {quantity} is not an array of numbers")
            if values.shape != shape:
                raise LerailError(f"table {self.name}: {quantity} has shape {values.shape}, axes give {shape}")
            bad = ~np.isfinite(values)
            if np.any(bad):
                raise LerailError(f"table {self.name}: {quantity} is not a finite number at "
                                  f"{np.count_nonzero(bad)} of {bad.size} points")
            self.data[quantity] = values

    @property
    def name(self):
        return f"{self.meta.get('unit', '?')} at {self.meta.get('corner', '?')}"

    @property
    def polarity(self):
        return self.meta.get("polarity")

    # Storage

    def save(self, stem):
        """Store the arrays, then the meta that makes them current; a failure leaves the earlier table or none."""
        stem = Path(stem)
        arrays = {f"axis_{name}": grid for name, grid in self.axes.items()}
        arrays.update({name: values.astype(np.float32) for name, values in self.data.items()})
        buffer = io.BytesIO()
        np.savez(buffer, **arrays)
        packed = buffer.getvalue()

        # Record the arrays' digest in the meta, so arrays swapped in from another table are refused
        meta = dict(self.meta, **{DIGEST: hashlib.sha256(packed).hexdigest()})
        text = json.dumps(meta, indent=1, sort_keys=True) + "\n"

        # Drop the meta first, so the stored pair is never a new array file beside old meta
        stem.with_suffix(".json").unlink(missing_ok=True)
        write_file(stem.with_suffix(".npz"), lambda stream: stream.write(packed))
        write_file(stem.with_suffix(".json"), lambda stream: stream.write(text.encode()))

    @classmethod
    def read(cls, stem, plan=None):
        """A stored table; with a plan, its meta must match the plan's unit, corner, device, l, w and key."""
        stem = Path(stem)
        try:
            meta = json.loads(stem.with_suffix(".json").read_text())
            if not isinstance(meta, dict):
                raise ValueError("the meta file holds no table of facts")
            digest = hashlib.sha256(stem.with_suffix(".npz").read_bytes()).hexdigest()
            if meta.pop(DIGEST, None) != digest:
                raise ValueError("the array file is not the one that its meta records")
            with np.load(stem.with_suffix(".npz")) as stored:
                axes = {name: stored[f"axis_{name}"] for name in AXES}
                data = {name: stored[name] for name in QUANTITIES}
        except (OSError, KeyError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise StorageError(f"table {stem} cannot be read: {error}") from error
        table = cls(axes, data, meta)
        if plan is not None:
            expected = plan.expected()
            wrong = [name for name, value in expected.items() if meta.get(name) != value]
            if wrong:
                found = ", ".join(f"{name} {meta.get(name)!r}" for name in wrong if name != "key")
                raise LerailError(f"table {stem} disagrees with its plan in {', '.join(wrong)}"
                                  + (f" (stored {found})" if found else ""))
        return table

    # Look-up

    def _locate(self, axis, values):
        grid = self.axes[axis]
        values = np.asarray(values, dtype=float)

        # Check the extremes first, and look for the first point outside only when one is; NaN fails both
        inside = True
        if values.size:
            least, most = values.min(), values.max()
            if not (grid[0] - SLACK <= least and most <= grid[-1] + SLACK):
                outside = ~np.isfinite(values) | (values < grid[0] - SLACK) | (values > grid[-1] + SLACK)
                wrong = float(values[outside].flat[0])
                raise AxisError(f"{axis} = {wrong:.6g} V is outside the {axis} axis of {self.name}, "
                                f"which runs from {grid[0]:g} V to {grid[-1]:g} V")
            inside = grid[0] <= least and most <= grid[-1]
        if len(grid) == 1:
            return np.zeros(values.shape, dtype=int), np.zeros(values.shape), 0

        # Searching the inner points gives the lower end's index already held to 0 .. len(grid) - 2
        index = np.searchsorted(grid[1:-1], values, side="right")
        fraction = (values - grid.take(index)) / self._widths[axis].take(index)

        # Only a voltage in the margin beyond an axis end gives a fraction outside 0 to 1. np.clip keeps a
        # fraction of -0.0, where np.maximum would turn it to +0.0
        if not inside:
            fraction = np.clip(fraction, 0.0, 1.0)
        return index, fraction, 1

    def _reduce(self, quantity, vds, vsb, shape):
        """Blend along vds (linear) and vsb (log where positive) at every vgs grid point."""
        values = self.data[quantity]
        drain, drain_fraction, drain_step = self._locate("vds", np.broadcast_to(vds, shape))
        body, body_fraction, body_step = self._locate("vsb", np.broadcast_to(vsb, shape))
        logarithmic = quantity in LOGARITHMIC

        # Blend along vds
        rows = []
        for step in (0, body_step):
            low = values[:, drain, body + step]
            high = values[:, drain + drain_step, body + step]
            rows.append(_blend(low, high, drain_fraction, False))

        # Blend along vsb
        return _blend(rows[0], rows[1], body_fraction, logarithmic)

    def _place(self, axis, value):
        """_locate for one voltage, in plain floats, with the same index, fraction and step."""
        grid = self._points[axis]
        if not grid[0] - SLACK <= value <= grid[-1] + SLACK:
            raise AxisError(f"{axis} = {value:.6g} V is outside the {axis} axis of {self.name}, "
                            f"which runs from {grid[0]:g} V to {grid[-1]:g} V")
        last = len(grid) - 2
        if last < 0:
            return 0, 0.0, 0
        index = min(max(bisect_right(grid, value) - 1, 0), last)
        fraction = (value - grid[index]) / (grid[index + 1] - grid[index])
        return index, min(max(fraction, 0.0), 1.0), 1

    def _point(self, quantity, vgs, vds, vsb):
        """lookup at a single point, in plain floats, step for step as the array path computes it."""
        values = self.data[quantity]
        logarithmic = quantity in LOGARITHMIC
        gate, gate_fraction, gate_step = self._place("vgs", vgs)
        drain, drain_fraction, drain_step = self._place("vds", vds)
        body, body_fraction, body_step = self._place("vsb", vsb)

        # Subtract in the table's single precision, as the array path does
        ends = []
        for gate_offset in (0, gate_step):
            rows = []
            for body_offset in (0, body_step):
                low = values[gate + gate_offset, drain, body + body_offset]
                high = values[gate + gate_offset, drain + drain_step, body + body_offset]
                rows.append(float(low) + drain_fraction * float(high - low))
            ends.append(_blend_point(rows[0], rows[-1], body_fraction, logarithmic))
        return _blend_point(ends[0], ends[-1], gate_fraction, logarithmic)

    def lookup(self, quantity, vgs, vds, vsb=0.0):
        """Interpolated value at (vgs, vds, vsb); scalars or numpy arrays that broadcast together."""
        if quantity in DERIVED:
            numerator, denominator = DERIVED[quantity]
            return self.lookup(numerator, vgs, vds, vsb) / self.lookup(denominator, vgs, vds, vsb)
        if quantity not in self.data:
            raise LerailError(f"no quantity {quantity} in the tables; known: {', '.join(QUANTITIES)}")
        if single(vgs) and single(vds) and single(vsb):
            return self._point(quantity, float(vgs), float(vds), float(vsb))
        points = np.broadcast(vgs, vds, vsb)
        if points.size <= POINTWISE:
            found = self._pointwise(quantity, points)
            if found is not None:
                return found
        return self._array(quantity, vgs, vds, vsb, points.shape)

    def _pointwise(self, quantity, points):
        """The values at a few broadcast points, one at a time, or None when one lies off the axes.

        The array path then raises, so that the error names the same point as for a long array.
        """
        try:
            found = [self._point(quantity, float(vgs), float(vds), float(vsb)) for vgs, vds, vsb in points]
        except AxisError:
            return None
        return np.array(found, dtype=float).reshape(points.shape)

    def _array(self, quantity, vgs, vds, vsb, shape):
        values = self.data[quantity]
        logarithmic = quantity in LOGARITHMIC

        # Locate each voltage in its own shape, so that one held fixed is located once; the gathers broadcast
        if not all(shape):
            vgs, vds, vsb = (np.broadcast_to(voltage, shape) for voltage in (vgs, vds, vsb))
        gate, gate_fraction, gate_step = self._locate("vgs", vgs)
        drain, drain_fraction, drain_step = self._locate("vds", vds)
        body, body_fraction, body_step = self._locate("vsb", vsb)

        # Gather the four (vgs, vsb) corners at both vds ends by flat index, corners along a new first axis
        _, drains, bodies = values.shape
        start = (gate * drains + drain) * bodies + body
        corners = np.array([gate_offset * drains * bodies + body_offset
                            for gate_offset in (0, gate_step) for body_offset in (0, body_step)])
        corners = corners.reshape((4,) + (1,) * len(shape)) + start
        low = values.take(corners)
        high = values.take(corners + drain_step * bodies)

        # Blend along vds, then vsb, then vgs, in the order that vgs_for inverts
        rows = _blend(low, high, drain_fraction, False).reshape((2, 2) + shape)
        ends = _blend(rows[:, 0], rows[:, 1], body_fraction, logarithmic)
        return _blend(ends[0], ends[1], gate_fraction, logarithmic)

    def vgs_for(self, id, vds, vsb=0.0):
        """Gate voltage at which the drain current equals id; the inverse of lookup("id", ...)."""
        shape = np.broadcast_shapes(np.shape(id), np.shape(vds), np.shape(vsb))
        target = np.broadcast_to(np.asarray(id, dtype=float), shape)
        curve = self._reduce("id", vds, vsb, shape)
        grid = self.axes["vgs"]
        count = len(grid)

        # Take the highest crossing, because leakage can make the current fall with vgs near 0 V
        below = curve <= target[np.newaxis]
        last = count - 1 - np.argmax(below[::-1], axis=0)
        missing = ~below.any(axis=0) | ~np.isfinite(target)
        top = last == count - 1
        over = top & (target > curve[-1])
        if np.any(missing | over):
            wrong = float(target[missing | over].flat[0])
            raise AxisError(f"id = {wrong:.6g} A is outside the drain current range of {self.name} "
                            f"over its vgs axis at the given vds and vsb")

        index = np.minimum(last, count - 2)
        low = np.take_along_axis(curve, index[np.newaxis], axis=0)[0]
        high = np.take_along_axis(curve, (index + 1)[np.newaxis], axis=0)[0]
        positive = (low > 0) & (high > 0) & (target > 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            logarithmic = np.log(target / low) / np.log(high / low)
            linear = (target - low) / (high - low)
        fraction = np.clip(np.where(positive, logarithmic, linear), 0.0, 1.0)
        fraction = np.where(top, 1.0, fraction)
        result = grid[index] + fraction * (grid[index + 1] - grid[index])
        return result if shape else float(result)


def single(value):
    """Whether a voltage is one number: a float, a numpy scalar or a 0-d array."""
    return isinstance(value, float) or np.ndim(value) == 0


def _blend_point(low, high, fraction, logarithmic):
    """_blend of two plain floats; numpy's log and exp, so the result matches the array path bit for bit."""
    linear = low + fraction * (high - low)
    if not logarithmic or not (low > 0 and high > 0):
        return linear
    start = np.log(low)
    return float(np.exp(start + fraction * (np.log(high) - start)))


def _blend(low, high, fraction, logarithmic):
    # Skip the linear blend when every value is positive, because the log blend is then taken at every point
    if logarithmic and np.size(low) and np.size(high) and np.min(low) > 0 and np.min(high) > 0:
        start = np.log(low)
        return np.exp(start + fraction * (np.log(high) - start))
    linear = low + fraction * (high - low)
    if not logarithmic:
        return linear
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        start = np.log(low)
        logs = np.exp(start + fraction * (np.log(high) - start))
    return np.where(positive, logs, linear)


class StorageError(LerailError):
    """A stored table whose files cannot be read back, which characterise sweeps again."""


def write_file(path, write):
    """Write through a temporary file beside path and move it into place, removing it on any failure."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.part")
    try:
        with open(temporary, "xb") as stream:
            write(stream)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def stored(plan):
    """The stored table of a plan, or None when it is missing or out of date.

    Damaged files raise StorageError, and a table that disagrees with its plan or holds values that are not
    numbers raises LerailError.
    """
    meta = plan.stem.with_suffix(".json")
    if not meta.is_file() or not plan.stem.with_suffix(".npz").is_file():
        return None
    if stored_key(meta, f"table {plan.stem}") != plan.key:
        return None
    return Table.read(plan.stem, plan)


def stored_key(path, what):
    """The key recorded in a stored JSON file of facts; a file that does not parse raises StorageError."""
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise StorageError(f"{what} cannot be read: {error}") from error
    if not isinstance(found, dict):
        raise StorageError(f"{what} cannot be read: the file holds no table of facts")
    return found.get("key")


def fresh(plan, read, again="swept again"):
    """Whether the stored table of a plan is current and reads back whole; prints why it is not."""
    try:
        table = read(plan)
    except LerailError as error:
        print(f"characterise: {plan.label} is refused and will be {again}: {error}", flush=True)
        return False
    return table is not None
