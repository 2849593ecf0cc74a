# Poly resistor segments at each corner

import json
import math
import numbers
import shutil
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lerailsizer import kit as kits
from lerailsizer import spec, spice
from lerailsizer.errors import AxisError, LerailError, SpiceError
from lerailsizer.gmid.catalogue import key, models
from lerailsizer.gmid.table import StorageError, stored_key, write_file
from lerailsizer.gmid.table import fresh as table_fresh

FORMAT = 2

# Body lengths of the characterised segment, in um
LENGTHS = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)

# Hold 10 mV across each segment, with its far end and the substrate at 0 V. The model's voltage coefficient
# grows with the field along the body, and at 10 mV it moves even the 0.5 um segment by about 0.002 %. With the
# far end at the substrate's potential, the substrate term of the model is exactly one.
BIAS = 0.01

# Drawn lengths lie on the manufacturing grid, in um
GRID = 0.005

# Largest departure of a measured segment from the straight-line fit, as a share of its value
RESIDUAL = 1e-3

# Lengths come back through JSON and float arithmetic, so an end of the range is matched within this margin
SLACK = 1e-9


def units(design):
    entries = design.choices.get("resistor", {})
    if not isinstance(entries, dict):
        raise LerailError("design.toml has a [resistor] entry that is not a table of units")
    found = {}
    for name, entry in entries.items():
        if not isinstance(entry, dict) or "device" not in entry:
            raise LerailError(f"resistor unit {name} needs a device")
        found[name] = kits.resistor(entry["device"])
    return found


def deck(unit, facts, corner, lines):
    model = facts["model"]
    circuit = []
    control = ["op"]
    for index, length in enumerate(LENGTHS):
        circuit += [f"v{index} a{index} 0 dc {BIAS:g}", f"xr{index} a{index} 0 0 {model} l={length:g} mult=1 m=1"]
        control += [f"let current{index} = i(v{index})", f"print current{index}"]
    return "\n".join([
        f"* lerailsizer characterisation of resistor unit {unit}: {model} W={facts['w']:g} at {corner.name}",
        *lines,
        f".temp {corner.temp:g}",
        *circuit,
        ".control",
        *control,
        ".endc",
        ".end",
        "",
    ])


@dataclass
class Plan:
    unit: str
    device: str
    model: str
    w: float
    corner: spec.Corner
    deck: str
    key: dict
    path: Path

    @property
    def label(self):
        return f"resistor {self.unit} {self.corner.name}"

    def expected(self):
        """Meta entries that a stored table of this plan must carry."""
        return {"unit": self.unit, "corner": self.corner.name, "device": self.device, "w": self.w, "key": self.key}


def plans(design, build_folder, kit="sky130A"):
    if isinstance(design, str):
        design = spec.load(design)
    kits.kit_folder(kit)
    folder = Path(build_folder) / "tables" / "resistor"
    chosen = units(design)
    found = []
    if not chosen:
        return found
    for corner in design.corners:
        lines = kits.model_lines(corner.process, corner.res, corner.cap, kit=kit)
        digests = models(lines)
        for unit, (device, facts) in chosen.items():
            text = deck(unit, facts, corner, lines)
            found.append(Plan(unit, device, facts["model"], facts["w"], corner, text, key(text, digests, FORMAT),
                              folder / f"{unit}__{corner.name}.json"))
    return found


# One corner

class SegmentTable:
    """Resistance of one segment against its body length at one corner, fitted as an offset plus a body per um.

    The offset is the fit's value at zero drawn length: both heads, less the body that the model's
    length offset takes off. It is not the contact resistance of a head.
    """

    def __init__(self, lengths, ohms, meta):
        self.meta = dict(meta)
        self.lengths = np.asarray(lengths, dtype=float)
        self.ohms = np.asarray(ohms, dtype=float)
        if self.lengths.ndim != 1 or self.lengths.shape != self.ohms.shape or len(self.lengths) < 3:
            raise LerailError(f"resistor table {self.name} needs at least three lengths, each with one value")
        for label, values in (("lengths", self.lengths), ("ohms", self.ohms)):
            bad = ~np.isfinite(values)
            if np.any(bad):
                raise LerailError(f"resistor table {self.name}: {label} is not a finite number at "
                                  f"{np.count_nonzero(bad)} of {bad.size} points")
        if self.lengths[0] <= 0 or np.any(np.diff(self.lengths) <= 0):
            raise LerailError(f"resistor table {self.name}: lengths are not a rising list of positive lengths")
        if np.any(self.ohms <= 0):
            raise LerailError(f"resistor table {self.name}: a segment measures {self.ohms.min():.6g} ohm")

        # Fit a straight line and refuse it where any segment departs from it
        self.per_um, self.offset = (float(value) for value in np.polyfit(self.lengths, self.ohms, 1))
        departure = np.abs(self.offset + self.per_um * self.lengths - self.ohms) / self.ohms
        worst = int(np.argmax(departure))
        self.residual = float(departure[worst])
        if not self.residual <= RESIDUAL:
            raise LerailError(f"resistor table {self.name}: the straight-line fit departs from the "
                              f"{self.lengths[worst]:g} um segment by {self.residual:.4%}, more than {RESIDUAL:.2%}")
        if self.per_um <= 0:
            raise LerailError(f"resistor table {self.name}: the body measures {self.per_um:.6g} ohm per um")

    @property
    def name(self):
        return f"{self.meta.get('unit', '?')} at {self.meta.get('corner', '?')}"

    @property
    def shortest(self):
        return float(self.lengths[0])

    @property
    def longest(self):
        return float(self.lengths[-1])

    def value(self, segments, length_um):
        """Resistance in ohms of segments in series, each of body length length_um."""
        if isinstance(segments, bool) or not isinstance(segments, numbers.Integral) or segments < 1:
            raise LerailError(f"resistor {self.name}: {segments!r} is not a count of segments")
        length = float(length_um)
        if not (self.shortest - SLACK <= length <= self.longest + SLACK):
            raise AxisError(f"length = {length:g} um is outside the lengths of resistor {self.name}, "
                            f"which run from {self.shortest:g} um to {self.longest:g} um")
        return int(segments) * (self.offset + self.per_um * length)

    # Storage

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        stored = dict(self.meta, lengths_um=self.lengths.tolist(), ohms=self.ohms.tolist(), offset_ohms=self.offset,
                      body_ohms_per_um=self.per_um, residual=self.residual)
        text = json.dumps(stored, indent=1, sort_keys=True) + "\n"
        write_file(path, lambda stream: stream.write(text.encode()))

    @classmethod
    def read(cls, path, plan=None):
        """A stored table; with a plan, its meta must match the plan's unit, corner, device, width and key."""
        path = Path(path)
        try:
            stored = json.loads(path.read_text())
            if not isinstance(stored, dict):
                raise ValueError("the file holds no table of facts")
            lengths, ohms = stored.pop("lengths_um"), stored.pop("ohms")
            fit = stored.pop("offset_ohms"), stored.pop("body_ohms_per_um")
            stored.pop("residual")
        except (OSError, KeyError, ValueError) as error:
            raise StorageError(f"resistor table {path} cannot be read: {error}") from error
        try:
            table = cls(lengths, ohms, stored)
        except (TypeError, ValueError) as error:
            raise StorageError(f"resistor table {path} cannot be read: {error}") from error

        # Check the stored fit against the points, to catch an edit of one without the other
        if not all(isinstance(value, (int, float)) and math.isclose(value, found, rel_tol=1e-9)
                   for value, found in zip(fit, (table.offset, table.per_um))):
            raise LerailError(f"resistor table {path}: the stored offset and body disagree with its points")
        if plan is not None:
            wrong = [name for name, value in plan.expected().items() if stored.get(name) != value]
            if wrong:
                found = ", ".join(f"{name} {stored.get(name)!r}" for name in wrong if name != "key")
                raise LerailError(f"resistor table {path} disagrees with its plan in {', '.join(wrong)}"
                                  + (f" (stored {found})" if found else ""))
        return table


def collect(output, plan, source="ngspice output"):
    """Segment resistances from the printed source currents of one run."""
    figures = spice.figures(output)
    names = [name for name, _ in figures]
    ohms = []
    for index, length in enumerate(LENGTHS):
        name = f"current{index}"
        if names.count(name) != 1:
            raise SpiceError(f"{source}: {name} is printed {names.count(name)} times, the deck prints it once")
        current = -figures[names.index(name)][1]
        if not current > 0:
            raise SpiceError(f"{source}: the {length:g} um segment of {plan.label} draws {current:.6g} A "
                             f"at {BIAS:g} V")
        ohms.append(BIAS / current)
    meta = {"generator": "lerailsizer characterise", "unit": plan.unit, "device": plan.device, "model": plan.model,
            "w": plan.w, "corner": plan.corner.name, "process": plan.corner.process, "temp": plan.corner.temp,
            "res": plan.corner.res, "cap": plan.corner.cap, "bias_v": BIAS, "key": plan.key}
    return SegmentTable(LENGTHS, ohms, meta)


def measure(plan):
    """Run one corner and store its table; returns the wall time in seconds."""
    began = time.monotonic()
    folder = Path(tempfile.mkdtemp(prefix="lerail-resistor-"))
    try:
        output = spice.run(plan.deck, folder=folder, name="segments")
        table = collect(output, plan, f"ngspice output of {plan.label}")
        table.save(plan.path)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return time.monotonic() - began


def stored(plan):
    """The stored table of a plan, or None when it is missing or out of date; damage and disagreement raise."""
    if not plan.path.is_file():
        return None
    if stored_key(plan.path, f"resistor table {plan.path}") != plan.key:
        return None
    return SegmentTable.read(plan.path, plan)


def fresh(plan):
    return table_fresh(plan, stored, "run again")


# Every corner

class Resistor:
    """One resistor unit at every characterised corner, drawn as equal segments in series."""

    def __init__(self, unit, tables):
        self.unit = unit
        self.tables = dict(tables)
        if not self.tables:
            raise LerailError(f"resistor {unit} has no characterised corner")

    def table(self, corner):
        name = corner.name if isinstance(corner, spec.Corner) else corner
        if name not in self.tables:
            raise LerailError(f"resistor {self.unit} was not characterised at corner {name}; "
                              f"it was at {', '.join(self.tables)}")
        return self.tables[name]

    def value(self, corner, segments, length_um):
        """Resistance in ohms at a corner (its name or Corner) of segments in series of body length length_um."""
        return self.table(corner).value(segments, length_um)

    def segments_for(self, corners, ohms, longest_um):
        """The fewest segments no longer than longest_um, and their length on the grid, that give ohms.

        With several corners the value is matched on the mean over them, which is linear in the length.
        """
        chosen = [corners] if isinstance(corners, (str, spec.Corner)) else list(corners)
        if not chosen:
            raise LerailError(f"resistor {self.unit}: no corner to size it at")
        tables = [self.table(corner) for corner in chosen]
        ohms = float(ohms)
        if not (math.isfinite(ohms) and ohms > 0):
            raise LerailError(f"resistor {self.unit}: {ohms:g} ohm is not a resistance to draw")
        offset = float(np.mean([table.offset for table in tables]))
        per_um = float(np.mean([table.per_um for table in tables]))

        # Hold the length to what the kit lets the primitive draw as well as to the characterised range
        if any("device" not in table.meta for table in tables):
            raise LerailError(f"resistor {self.unit}: a table does not name its device, so its least length is unknown")
        least = max(kits.resistor(table.meta["device"])[1]["lmin"] for table in tables)
        shortest = max(max(table.shortest for table in tables), least)
        longest = min(table.longest for table in tables)
        if not (shortest - SLACK <= float(longest_um) <= longest + SLACK):
            raise AxisError(f"length = {float(longest_um):g} um is outside the lengths of resistor {self.unit}, "
                            f"which run from {shortest:g} um to {longest:g} um")

        # Count the segments at the longest length on the grid, then share the value among them
        top = math.floor(float(longest_um) / GRID + SLACK) * GRID
        segments = max(1, math.ceil(ohms / (offset + per_um * top) * (1 - SLACK)))
        length = round(round((ohms / segments - offset) / per_um / GRID) * GRID, 6)
        length = min(length, round(top, 6))
        if length < shortest - SLACK:
            raise LerailError(f"resistor {self.unit}: {ohms:g} ohm needs one segment of {length:g} um, "
                              f"shorter than the shortest drawable and characterised length of {shortest:g} um")
        return segments, length


def load(design, build_folder, kit="sky130A"):
    """Every resistor unit of the design at every corner, keyed by unit name; a table not current is an error."""
    found = {}
    for plan in plans(design, build_folder, kit):
        try:
            table = stored(plan)
        except StorageError as error:
            raise StorageError(f"{error}; run `python -m lerailsizer characterise` to run it again") from error
        if table is None:
            raise LerailError(f"resistor table for {plan.unit} at {plan.corner.name} is missing or out of date; "
                              "run `python -m lerailsizer characterise`")
        found.setdefault(plan.unit, {})[plan.corner.name] = table
    return {unit: Resistor(unit, tables) for unit, tables in found.items()}
