# Input stage sizing

import math

import numpy as np

from lerailsizer.circuit import Cell, Group
from lerailsizer.errors import SizingError
from lerailsizer.sizing.stage import InputStage, grid

PORTS = ["vdd", "vss", "ibias", "inp", "inn", "n1d", "n2d", "p1d", "p2d", "n3g", "p3g"]

# Bias branches in fingers of one bias unit, each finger carrying Inom/4
BIAS_FINGERS = {"NB": 4, "NT": 4, "NP": 2, "NR": 1, "PB": 2, "PT": 4, "PR": 1}

# Terminals (d, g, s, b), unit and matched group of every device
TOPOLOGY = {
    "NB": ("ibias", "ibias", "vss", "vss", "n_bias", "nbias"),
    "NT": ("tailn", "ibias", "vss", "vss", "n_bias", "nbias"),
    "NP": ("pbg", "ibias", "vss", "vss", "n_bias", "nbias"),
    "NR": ("vrefp", "ibias", "vss", "vss", "n_bias", "nbias"),
    "N3": ("n3g", "n3g", "vss", "vss", "n_bias", "nmirror"),
    "N4": ("tailn", "n3g", "vss", "vss", "n_bias", "nmirror"),
    "MRN2": ("xn", "vrefn", "vss", "vss", "n_ref", "nref"),
    "N1": ("n1d", "inp", "tailn", "vss", "n_fast", "npair"),
    "N2": ("n2d", "inn", "tailn", "vss", "n_fast", "npair"),
    "SWN": ("p3g", "vrefn", "tailn", "vss", "n_fast", "nswitch"),
    "MRN1": ("vrefn", "vrefn", "xn", "vss", "n_fast", "nswitch"),
    "PB": ("pbg", "pbg", "vdd", "vdd", "p_bias", "pbias"),
    "PT": ("tailp", "pbg", "vdd", "vdd", "p_bias", "pbias"),
    "PR": ("vrefn", "pbg", "vdd", "vdd", "p_bias", "pbias"),
    "P3": ("p3g", "p3g", "vdd", "vdd", "p_bias", "pmirror"),
    "P4": ("tailp", "p3g", "vdd", "vdd", "p_bias", "pmirror"),
    "MRP2": ("xp", "vrefp", "vdd", "vdd", "p_ref", "pref"),
    "P1": ("p1d", "inp", "tailp", "tailp", "p_fast", "ppair"),
    "P2": ("p2d", "inn", "tailp", "tailp", "p_fast", "ppair"),
    "SWP": ("n3g", "vrefp", "tailp", "tailp", "p_fast", "pswitch"),
    "MRP1": ("vrefp", "vrefp", "xp", "xp", "p_fast", "preplica"),
}

REPLICA_SEARCH = range(1, 17)


class Sizing:
    """Sizes of the input stage, with the record of every choice."""

    def __init__(self, design, tables):
        self.design = design
        self.tables = tables
        self.choices = design.choices["input"]
        self.units = design.choices["unit"]
        self.inom = design.choices["bias"]["inom_ua"] * 1e-6
        self.fold = self.choices["fold_headroom_v"]
        self.record = []
        self.fingers = {}

    def note(self, choice, rule, figures):
        self.record.append((choice, rule, figures))

    def unit_table(self, unit, corner):
        return self.tables[(unit, corner)]

    def sizes(self):
        return {"mirror_ratio": self.choices["mirror_ratio"],
                "devices": {name: {"unit": TOPOLOGY[name][4], "fingers": count} for name, count in self.fingers.items()}}

    # Pairs
    def size_pairs(self):
        level = self.choices["n_pair_ua_per_square"] * 1e-6
        unit = self.units["n_fast"]
        squares = (self.inom / 2) / level
        count = max(1, round(squares * unit["l"] / unit["w"]))
        self.fingers["N1"] = self.fingers["N2"] = count
        self.note(f"N1, N2: {count} fingers of {unit['w']} um / {unit['l']} um",
                  "inversion level of the pairs (design entry n_pair_ua_per_square)",
                  f"{level * 1e6:.2f} uA per square at Inom/2 = {self.inom / 2 * 1e6:.1f} uA gives {squares:.2f} squares; "
                  f"drawn {count * unit['w'] / unit['l']:.2f} squares")

        # Equal gm at equal current at tt, mid-range, so that Kn = Kp
        typical = self.design.corners[0].name
        vdd = self.design.corners[0].vdd
        n_table = self.unit_table("n_fast", typical)
        p_table = self.unit_table("p_fast", typical)
        per_finger = self.inom / 2 / count
        vs = vdd / 2 - 1.0
        vgs = float(n_table.vgs_for(per_finger, vdd - self.fold - vs, vs))
        gm_n = count * float(n_table.lookup("gm", vgs, vdd - self.fold - vs, vs))
        best = None
        for p_count in range(1, 6 * count + 1):
            current = self.inom / 2 / p_count
            vsd = vdd / 2 + 1.0 - self.fold
            vsg = float(p_table.vgs_for(current, vsd))
            gm_p = p_count * float(p_table.lookup("gm", vsg, vsd))
            if best is None or abs(gm_p - gm_n) < abs(best[1] - gm_n):
                best = (p_count, gm_p)
        self.fingers["P1"] = self.fingers["P2"] = best[0]
        p_unit = self.units["p_fast"]
        self.note(f"P1, P2: {best[0]} fingers of {p_unit['w']} um / {p_unit['l']} um",
                  "equal gm at equal current (Kn = Kp), at tt and mid-range",
                  f"gm of one n device {gm_n * 1e6:.1f} uS, of one p device {best[1] * 1e6:.1f} uS at Inom/2; "
                  f"p current per square {self.inom / 2 / (best[0] * p_unit['w'] / p_unit['l']) * 1e6:.2f} uA")

    # Switches, mirrors and bias
    def size_switches(self):
        density = self.choices["switch_density"]
        for switch, pair in (("SWN", "N1"), ("SWP", "P1")):
            raw = 2 * self.fingers[pair] / density
            count = 4 * max(1, math.ceil(raw / 4 - 1e-9))
            self.fingers[switch] = count
            self.note(f"{switch}: {count} fingers", "switch current per finger at Inom is switch_density times a "
                      "pair finger's at Inom/2, rounded up to a multiple of 4 so that the replica runs at Inom/4",
                      f"switch_density {density}, {raw:.1f} fingers before rounding")
        self.fingers["MRN1"] = self.fingers["SWN"] // 4
        self.fingers["MRP1"] = self.fingers["SWP"] // 4
        self.note(f"MRN1: {self.fingers['MRN1']} fingers, MRP1: {self.fingers['MRP1']} fingers",
                  "replicas of the switches at the switches' current density, fed Inom/4 by PR and NR", "")

        ratio = self.choices["mirror_ratio"]
        unit = self.choices["mirror_unit_fingers"]
        self.fingers.update(N3=unit, N4=ratio * unit, P3=unit, P4=ratio * unit)
        self.note(f"N3:N4 = {unit}:{ratio * unit} fingers, P3:P4 = {unit}:{ratio * unit} fingers",
                  f"mirror ratio {ratio} (design entry mirror_ratio), {unit} fingers a unit", "")
        self.fingers.update(BIAS_FINGERS)
        self.note("NB, NT, NP, NR, PB, PT, PR: " + ", ".join(f"{k} {v}" for k, v in BIAS_FINGERS.items()),
                  "bias unit of Inom/4 a finger: tails at Inom, the p-side diode at Inom/2, references at Inom/4",
                  f"Inom {self.inom * 1e6:.1f} uA (design entry inom_ua)")

    # References
    def stage(self, corner, fingers=None, scale=1.0):
        """The stage at one corner, with some finger counts changed or the bias current scaled."""
        saved = dict(self.fingers)
        if fingers:
            self.fingers.update(fingers)
        try:
            return InputStage(self.sizes(), self.tables, corner, self.inom * scale, self.fold)
        finally:
            self.fingers = saved

    def size_references(self):
        margin = self.choices["tail_margin_v"]
        forced = {name: self.choices[key] for name, key in (("MRN2", "ref_fingers_n"), ("MRP2", "ref_fingers_p"))
                  if key in self.choices}
        for name, side in (("MRN2", "n"), ("MRP2", "p")):
            if name in forced:
                self.fingers[name] = forced[name]
                self.note(f"{name}: {forced[name]} fingers", "fixed by the design entry", "")
                continue

            def worst(count):
                figures = [(self.stage(corner, {name: count}).headroom_at_centre(side), corner.name)
                           for corner in self.design.corners]
                return min(figures)

            # Headroom falls as fingers are added, so the largest count that keeps it is found by halving
            chosen = None
            low, high = REPLICA_SEARCH[0], REPLICA_SEARCH[-1]
            while low <= high:
                middle = (low + high) // 2
                figure = worst(middle)
                if figure[0] >= margin:
                    chosen = (middle, figure)
                    low = middle + 1
                else:
                    high = middle - 1
            if chosen is None:
                figure = worst(REPLICA_SEARCH[0])
                raise SizingError(f"{name}: even {REPLICA_SEARCH[0]} finger leaves the {side}-pair tail "
                                  f"{figure[0]:.3f} V from saturation at its handover centre at {figure[1]}, "
                                  f"below tail_margin_v = {margin} V")
            self.fingers[name] = chosen[0]
            self.note(f"{name}: {chosen[0]} fingers", "the most fingers (reference nearest its rail) that keep the "
                      f"{side}-pair tail at least tail_margin_v = {margin} V above saturation at its handover "
                      "centre at every corner",
                      f"least headroom {chosen[1][0]:.3f} V, at {chosen[1][1]}")

    def check_separation(self, centres):
        """Refuse handover centres closer than the design's separation at any corner."""
        limit = self.choices["centre_separation_v"]
        check_separation(centres, limit)
        worst = min(centres, key=lambda name: centres[name][1] - centres[name][0])
        self.note("handover centres", f"at least {limit} V apart at every corner",
                  f"least {centres[worst][1] - centres[worst][0]:.3f} V, at {worst}")

    def check_overlap(self, overlaps):
        """Refuse switches that steer both tails at once beyond the design's share, at any corner and bias."""
        limit = self.choices["handover_overlap"]
        check_overlap(overlaps, limit)
        worst = max(overlaps, key=lambda key: overlaps[key][0])
        self.note("handover overlap", f"at most handover_overlap = {limit:.0%} of each tail steered by both switches "
                  f"at once, at every corner and at Inom times 1 - bias_spread, 1 and 1 + bias_spread",
                  f"greatest {overlaps[worst][0]:.1%}, at {worst[0]} with {worst[1]:g} Inom, Vcm {overlaps[worst][1]:.3f} V")

    def run(self):
        self.size_pairs()
        self.size_switches()
        self.fingers.setdefault("MRN2", 1)
        self.fingers.setdefault("MRP2", 1)
        self.size_references()
        return self

    def cell(self):
        groups = []
        for name, (d, g, s, b, unit, match) in TOPOLOGY.items():
            entry = self.units[unit]
            groups.append(Group(name, entry["device"], entry["l"], entry["w"], self.fingers[name], d, g, s, b, match, unit))
        return Cell("input_stage", list(PORTS), groups, "lerailsizer size")


def check_separation(centres, limit):
    """centres maps a corner's name to its (n-side, p-side) handover centres in volts."""
    if not centres:
        raise SizingError("no handover centres were predicted")
    for name, pair in centres.items():
        try:
            low, high = (float(value) for value in pair)
        except (TypeError, ValueError) as error:
            raise SizingError(f"at {name} the handover centres {pair!r} are not two numbers") from error
        if not (math.isfinite(low) and math.isfinite(high)):
            raise SizingError(f"at {name} a handover centre is not a number")
        if high - low < limit:
            raise SizingError(f"at {name} the predicted handover centres {low:.3f} V and {high:.3f} V lie "
                              f"{high - low:.3f} V apart, closer than {limit} V")


def check_overlap(overlaps, limit):
    """overlaps maps (corner, bias scale) to (share steered by both switches, common mode in volts)."""
    if not overlaps:
        raise SizingError("no handover overlap was predicted")
    for (name, scale), entry in overlaps.items():
        try:
            share, vcm = (float(value) for value in entry)
        except (TypeError, ValueError) as error:
            raise SizingError(f"at {name} the handover overlap {entry!r} is not a share and a voltage") from error
        if not (math.isfinite(share) and 0.0 <= share <= 1.0):
            raise SizingError(f"at {name} with {scale:g} Inom the handover overlap {share!r} is not a share")
        if share > limit:
            raise SizingError(f"at {name} with {scale:g} Inom both switches steer {share:.1%} of their tails at "
                              f"Vcm = {vcm:.3f} V, more than handover_overlap = {limit:.0%}")
