# Fold voltage of the summation stage

import math

import numpy as np

from lerailsizer.errors import SizingError

SIDES = ("n", "p")

# Sources whose drain sits at a folding node, by the side of the pair that folds there: P5, P6 and P13, P14
# from VDD to the n-pair drains, N5, N6 and N13, N14 from the p-pair drains to VSS
FLOOR_DEVICES = {"n": ("P5", "P13"), "p": ("N5", "N13")}


def floors(design, tables, corner, branch, folds):
    """Greatest saturation voltage of the sources at each side's folding nodes, at full conduction, with
    their drains at that side's fold in folds (n side, p side)."""
    from lerailsizer.cells.summation.size import TOPOLOGY
    choices = design.choices["summation"]
    ratio = design.choices["bias"]["branch_ratio"]
    found = {}
    for side, names in FLOOR_DEVICES.items():
        fold = folds[SIDES.index(side)]
        values = []
        for name in names:
            table = tables[(TOPOLOGY[name][4], corner.name)]
            current = branch * (choices["source_inom"] * ratio / choices["mirror_fingers"] if name == "N5" else 1.0)
            vgs = float(table.vgs_for(current, fold))
            values.append(float(table.lookup("vdsat", vgs, fold)))
        found[side] = max(values)
    return found


def checked(table, what):
    """A table of corner -> side -> finite number, or a sizing error that names what is missing."""
    if not isinstance(table, dict) or not table:
        raise SizingError(f"no {what} were given for the fold")
    for name, sides in table.items():
        for side in SIDES:
            try:
                value = float(sides[side])
            except (KeyError, TypeError, ValueError) as error:
                raise SizingError(f"at {name} the {side}-side {what} is missing or not a number") from error
            if not math.isfinite(value):
                raise SizingError(f"at {name} the {side}-side {what} is not a number")
    return {name: {side: float(sides[side]) for side in SIDES} for name, sides in table.items()}


def choose(rooms, floors, scales, margin, reserve):
    """Typical fold of each side: the least that keeps its folding sources margin + reserve beyond saturation
    at every corner, so that all the rest of the room goes to its pair, whose gm suffers first.

    rooms[corner][side] is the fold at which that side's pair, at its rail, would just leave saturation,
    floors[corner][side] the greatest saturation voltage of the sources at that side's folding nodes, and
    scales[corner][side] the realised fold at that corner over the typical one. Returns side -> (fold, the
    pair's least margin, the corner of it, the sources' least margin, the corner of it); refused when the pair
    is left less than margin at some corner.
    """
    for value, what in ((margin, "margin"), (reserve, "reserve")):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SizingError(f"the fold's {what} {value!r} is not a voltage")
    rooms, floors, scales = checked(rooms, "pair rooms"), checked(floors, "source floors"), checked(scales, "fold scales")
    for table, what in ((floors, "source floors"), (scales, "fold scales")):
        if set(table) != set(rooms):
            raise SizingError(f"the {what} name corners {sorted(table)}, the pair rooms {sorted(rooms)}")
    if any(value <= 0 for sides in scales.values() for value in sides.values()):
        raise SizingError("a fold scale is not positive")
    found = {}
    for side in SIDES:
        fold = max((floors[name][side] + margin + reserve) / scales[name][side] for name in rooms)
        pair = min((rooms[name][side] - scales[name][side] * fold, name) for name in rooms)
        sources = min((scales[name][side] * fold - floors[name][side], name) for name in rooms)
        if pair[0] < margin:
            raise SizingError(f"the {side}-side fold of {fold:.3f} V that keeps the folding sources "
                              f"{margin + reserve:.3f} V beyond saturation leaves the {side}-pair {pair[0]:.3f} V "
                              f"at {pair[1]}, less than {margin} V")
        found[side] = (fold, *pair, *sources)
    return found


def kind_name(kind):
    return "pair" if kind == "pair" else "folding sources"
