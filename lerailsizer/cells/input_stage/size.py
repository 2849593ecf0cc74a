# Input stage sizing and prediction

import math
import time

import numpy as np

from lerailsizer.cells import Sized
from lerailsizer.cells.input_stage.model import CENTRE_STEP, InputStage, overlap
from lerailsizer.cells.summation import fold as folding
from lerailsizer.circuit import Cell, groups_of
from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import grid

PORTS = ["vdd", "vss", "ibias", "inp", "inn", "n1d", "n2d", "p1d", "p2d", "n3g", "p3g"]

# Bias and reference branches of one finger each, at the bias cell's output current
BRANCHES = ("NB", "NP", "NR", "PB", "PR")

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

# Fold at which the pairs are first sized, and the passes allowed for the fold rule to settle
FIRST_FOLD = 0.5
FOLD_PASSES = 4


SUMMARY_CORNERS = ("tt", "ss_cold", "ff_hot")


class Sizing:
    """Sizes of the input stage, with the record of every choice."""

    def __init__(self, design, tables, currents, bias=None):
        self.design = design
        self.bias = bias
        self.tables = tables
        self.choices = design.choices["input"]
        self.units = design.choices["unit"]
        self.inom = design.choices["bias"]["inom_ua"] * 1e-6
        self.branch_ratio = design.choices["bias"]["branch_ratio"]
        self.fold = (FIRST_FOLD, FIRST_FOLD)
        self.record = []
        self.fingers = {}
        missing = [corner.name for corner in design.corners if corner.name not in currents]
        if missing:
            raise SizingError(f"the bias cell predicts no input-stage current at {', '.join(missing)}")
        self.currents = dict(currents)

    def note(self, choice, rule, figures):
        self.record.append((choice, rule, figures))

    def unit_table(self, unit, corner):
        return self.tables[(unit, corner)]

    def sizes(self):
        return {"mirror_ratio": self.choices["mirror_ratio"],
                "devices": {name: {"unit": TOPOLOGY[name][4], "fingers": count} for name, count in self.fingers.items()}}

    # Pairs
    def size_pairs(self, quiet=False):
        level = self.choices["n_pair_ua_per_square"] * 1e-6
        unit = self.units["n_fast"]
        squares = (self.inom / 2) / level
        count = max(1, round(squares * unit["l"] / unit["w"]))
        self.fingers["N1"] = self.fingers["N2"] = count
        if not quiet:
            self.note(f"N1, N2: {count} fingers of {unit['w']} um / {unit['l']} um",
                  "inversion level of the pairs (design entry n_pair_ua_per_square)",
                      f"{level * 1e6:.2f} uA per square at Inom/2 = {self.inom / 2 * 1e6:.1f} uA gives {squares:.2f} "
                      f"squares; drawn {count * unit['w'] / unit['l']:.2f} squares")

        # Equal gm at equal current at tt, mid-range, so that Kn = Kp
        typical = self.design.corners[0].name
        vdd = self.design.corners[0].vdd
        n_table = self.unit_table("n_fast", typical)
        p_table = self.unit_table("p_fast", typical)
        per_finger = self.inom / 2 / count
        vs = vdd / 2 - 1.0
        vgs = float(n_table.vgs_for(per_finger, vdd - self.fold[0] - vs, vs))
        gm_n = count * float(n_table.lookup("gm", vgs, vdd - self.fold[0] - vs, vs))
        # The fewest fingers whose gm reaches the n-pair's, so that a rounding tie never leaves the p-pair,
        # which alone sets gm at the lower rail, the weaker one
        best = None
        for p_count in range(1, 6 * count + 1):
            current = self.inom / 2 / p_count
            vsd = vdd / 2 + 1.0 - self.fold[1]
            vsg = float(p_table.vgs_for(current, vsd))
            gm_p = p_count * float(p_table.lookup("gm", vsg, vsd))
            best = (p_count, gm_p)
            if gm_p >= gm_n:
                break
        self.fingers["P1"] = self.fingers["P2"] = best[0]
        p_unit = self.units["p_fast"]
        if quiet:
            return
        self.note(f"P1, P2: {best[0]} fingers of {p_unit['w']} um / {p_unit['l']} um",
                  "equal gm at equal current (Kn = Kp), at tt and mid-range: the fewest fingers whose gm reaches "
                  "the n-pair's",
                  f"gm of one n device {gm_n * 1e6:.1f} uS, of one p device {best[1] * 1e6:.1f} uS at Inom/2; "
                  f"p current per square {self.inom / 2 / (best[0] * p_unit['w'] / p_unit['l']) * 1e6:.2f} uA")

    # Switches, mirrors and bias
    def size_switches(self):
        density = self.choices["switch_density"]
        for switch, pair in (("SWN", "N1"), ("SWP", "P1")):
            raw = 2 * self.fingers[pair] / density
            step = self.branch_ratio
            count = step * max(1, math.ceil(raw / step - 1e-9))
            self.fingers[switch] = count
            self.note(f"{switch}: {count} fingers", "switch current per finger at Inom is switch_density times a "
                      f"pair finger's at Inom/2, rounded up to a multiple of {step} so that the replica runs at "
                      f"Inom/{step}", f"switch_density {density}, {raw:.1f} fingers before rounding")
        self.fingers["MRN1"] = self.fingers["SWN"] // self.branch_ratio
        self.fingers["MRP1"] = self.fingers["SWP"] // self.branch_ratio
        self.note(f"MRN1: {self.fingers['MRN1']} fingers, MRP1: {self.fingers['MRP1']} fingers",
                  f"replicas of the switches at the switches' current density, fed Inom/{self.branch_ratio} "
                  "by PR and NR", "")

        ratio = self.choices["mirror_ratio"]
        unit = self.choices["mirror_unit_fingers"]
        self.fingers.update(N3=unit, N4=ratio * unit, P3=unit, P4=ratio * unit)
        self.note(f"N3:N4 = {unit}:{ratio * unit} fingers, P3:P4 = {unit}:{ratio * unit} fingers",
                  f"mirror ratio {ratio} (design entry mirror_ratio), {unit} fingers a unit", "")
        self.fingers.update({name: 1 for name in BRANCHES})
        self.fingers.update(NT=self.branch_ratio, PT=self.branch_ratio)
        self.note(f"NB, NP, NR, PB, PR: 1 finger each; NT, PT: {self.branch_ratio} fingers",
                  f"bias unit of Inom/{self.branch_ratio} a finger, the bias cell's output current into NB: "
                  "tails at Inom, the bias and reference branches at one finger's current",
                  f"Inom {self.inom * 1e6:.1f} uA (design entry inom_ua) at tt; "
                  f"the branch ratio is the bias cell's branch_ratio")
        shown = ", ".join(f"{name} {value * 1e6:.3f}" for name, value in self.currents.items())
        self.note("current into ibias at each corner", "the bias cell's predicted ib_input current, about which "
                  "every check of this stage is made", f"uA: {shown}")

    # References
    def stage(self, corner, fingers=None, scale=1.0):
        """The stage at one corner at the bias cell's current there, with some finger counts changed or the
        current scaled."""
        saved = dict(self.fingers)
        if fingers:
            self.fingers.update(fingers)
        try:
            return InputStage(self.sizes(), self.tables, corner, self.currents[corner.name] * scale, self.fold)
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
                  f"at once, at every corner and at its own bias current times 1 - bias_spread, 1 and 1 + bias_spread",
                  f"greatest {overlaps[worst][0]:.1%}, at {worst[0]} with {worst[1]:g} times its bias current, "
                  f"Vcm {overlaps[worst][1]:.3f} V")

    # Fold
    def fold_figures(self):
        """Pair rooms, source floors and realised-fold scales at every corner, for the fold rule."""
        if not self.bias:
            raise SizingError("the fold rule needs the bias cell's prediction")
        typical = self.design.corners[0].name
        rooms, floors, scales = {}, {}, {}
        for corner in self.design.corners:
            stage = self.stage(corner)
            points = stage.solve([0.0, corner.vdd])
            vdd, vs_n, vs_p = corner.vdd, points["vs_n"][1], points["vs_p"][0]
            vds = vdd - stage.fold_n - vs_n
            room_n = vdd - vs_n - float(stage.dev["N1"].vdsat(vdd - vs_n, vds, vs_n))
            room_p = vs_p - float(stage.dev["P1"].vdsat(vs_p, vs_p - stage.fold_p))
            rooms[corner.name] = {"n": room_n, "p": room_p}
            floors[corner.name] = folding.floors(self.design, self.tables, corner, self.currents[corner.name], self.fold)
            scales[corner.name] = {}
            for side, port in (("n", "ib_pcas"), ("p", "ib_ncas")):
                here, there = self.bias[corner.name], self.bias[typical]
                scales[corner.name][side] = ((here["outputs"][port]["ua"] * here["ohms"])
                                             / (there["outputs"][port]["ua"] * there["ohms"]))
        return rooms, floors, scales

    def size_fold(self):
        margin = self.design.choices["summation"]["sat_margin_v"]
        reserve = self.design.choices["summation"]["source_reserve_v"]
        for _ in range(FOLD_PASSES):
            rooms, floors, scales = self.fold_figures()
            found = folding.choose(rooms, floors, scales, margin, reserve)
            fold = tuple(round(found[side][0], 3) for side in folding.SIDES)
            if max(abs(new - old) for new, old in zip(fold, self.fold)) < 1e-3:
                break
            self.fold = fold
            self.size_pairs(quiet=True)
        else:
            raise SizingError(f"the folds did not settle in {FOLD_PASSES} passes: last {self.fold[0]:.3f} V and "
                              f"{self.fold[1]:.3f} V")
        self.fold = fold
        for side, what in (("n", "n-pair drains from VDD"), ("p", "p-pair drains from VSS")):
            _, pair, pair_at, sources, sources_at = found[side]
            self.note(f"{side}-side fold {found[side][0]:.3f} V at the typical corner ({what})",
                      f"the least fold that keeps the folding sources at the {side}-pair's drains sat_margin_v + "
                      f"source_reserve_v = {margin + reserve:.3f} V beyond saturation at every corner, so that the "
                      f"rest goes to the pair; the pair must keep sat_margin_v = {margin} V at its rail. The fold at "
                      "each corner follows the bias current times the fold resistor",
                      f"sources least {sources:.3f} V at {sources_at}, pair least {pair:.3f} V at {pair_at}")

    def run(self):
        self.size_pairs(quiet=True)
        self.size_switches()
        self.fingers.setdefault("MRN2", 1)
        self.fingers.setdefault("MRP2", 1)
        self.size_fold()
        record, self.record = self.record, []
        self.size_pairs()
        self.record += record
        self.size_references()
        return self

    def cell(self):
        groups = groups_of(((name, *entry) for name, entry in TOPOLOGY.items()), self.units, self.fingers)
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
            raise SizingError(f"at {name} with {scale:g} times the bias current the handover overlap {share!r} is not a share")
        if share > limit:
            raise SizingError(f"at {name} with {scale:g} times the bias current both switches steer {share:.1%} of their tails at "
                              f"Vcm = {vcm:.3f} V, more than handover_overlap = {limit:.0%}")


def predict(sizing):
    """Operating point, gm curve, handover centres and overlap at every corner."""
    found = {}
    for corner in sizing.design.corners:
        stage = sizing.stage(corner)
        fine = stage.solve(grid(corner.vdd, CENTRE_STEP))
        centre_n, centre_p = stage.centres(fine)
        bench = np.isin(np.round(fine["vcm"], 6), grid(corner.vdd))
        points = {name: values[bench] for name, values in fine.items()}

        gm = points["gm"]
        found[corner.name] = {
            "vdd": corner.vdd,
            "ibias_ua": stage.ibias * 1e6,
            "vcm": points["vcm"].tolist(),
            "gm_us": (gm * 1e6).tolist(),
            "idd_ua": (points["idd"] * 1e6).tolist(),
            "switch_n_ua": (points["switch_n"] * 1e6).tolist(),
            "switch_p_ua": (points["switch_p"] * 1e6).tolist(),
            "gm_ratio": float(np.max(gm) / np.min(gm)),
            "centre_n": centre_n,
            "centre_p": centre_p,
            "vrefn": stage.vrefn,
            "vrefp": stage.vrefp,
            "headroom_n": float(np.min(points["headroom_n"])),
            "headroom_p": float(np.min(points["headroom_p"])),
            "fold_n": sizing.fold[0],
            "fold_p": sizing.fold[1],
            "bias_spread": {"1": spread_entry(fine)},
        }
    return found


def spread_entry(points):
    """Overlap and gm ratio of one fine solve."""
    share, where = overlap(points)
    return {"overlap": share, "overlap_vcm": where, "gm_ratio": float(np.max(points["gm"]) / np.min(points["gm"]))}


def predict_spread(sizing, prediction):
    """Overlap and gm ratio with the bias current off its predicted value by the design's spread, added to the prediction."""
    spread = sizing.choices["bias_spread"]
    for corner in sizing.design.corners:
        figures = prediction[corner.name]["bias_spread"]
        for scale in (1.0 - spread, 1.0 + spread):
            figures[f"{scale:g}"] = spread_entry(sizing.stage(corner, scale=scale).solve(grid(corner.vdd, CENTRE_STEP)))
        prediction[corner.name]["bias_spread"] = dict(sorted(figures.items(), key=lambda item: float(item[0])))


def gm_steps(sizing):
    """gm at 4 Inom over gm at Inom for each pair, from the tables, at every corner."""
    rows = []
    for corner in sizing.design.corners:
        stage = sizing.stage(corner)
        vdd = corner.vdd
        figures = []
        for name, unit in (("N1", "n_fast"), ("P1", "p_fast")):
            device = stage.dev[name]
            table = sizing.tables[(unit, corner.name)]
            values = []
            for share in (1, 4):
                per_finger = stage.inom * share / 2 / device.fingers
                if unit == "n_fast":
                    vs = vdd / 2 - 1.0
                    vds = vdd - sizing.fold[0] - vs
                    vgs = float(table.vgs_for(per_finger, vds, vs))
                    values.append(float(table.lookup("gm", vgs, vds, vs)))
                else:
                    vsd = vdd / 2 + 1.0 - sizing.fold[1]
                    vgs = float(table.vgs_for(per_finger, vsd))
                    values.append(float(table.lookup("gm", vgs, vsd)))
            figures.append(values[1] / values[0])
        rows.append((corner.name, *figures))
    return rows


def report(sizing, prediction, steps, seconds):
    lines = [f"# Sizing report: {sizing.design.name} input stage", "",
             f"Written by `lerailsizer size` in {seconds:.1f} s from designs/{sizing.design.name}/design.toml, "
             f"signoff/{sizing.design.name}.limits.toml and the gm/ID tables.", "",
             "| choice | rule | figures |", "|---|---|---|"]
    lines += [f"| {choice} | {rule} | {figures} |" for choice, rule, figures in sizing.record]
    lines += ["", "## gm at 4 Inom over gm at Inom, mid-range", "", "| corner | n-pair | p-pair |", "|---|---|---|"]
    lines += [f"| {name} | {n:.3f} | {p:.3f} |" for name, n, p in steps]
    lines += ["", "## Prediction", "",
              "| corner | VDD | ibias (uA) | Vref_n | Vref_p | n centre | p centre | separation | gm least (uS) | gm greatest (uS) | gm ratio | least tail headroom n, p, over 0 V to VDD |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, entry in prediction.items():
        lines.append(f"| {name} | {entry['vdd']:.2f} | {entry['ibias_ua']:.3f} | {entry['vrefn']:.3f} | {entry['vrefp']:.3f} | "
                     f"{entry['centre_n']:.3f} | {entry['centre_p']:.3f} | {entry['centre_p'] - entry['centre_n']:.3f} | "
                     f"{min(entry['gm_us']):.1f} | {max(entry['gm_us']):.1f} | {entry['gm_ratio']:.3f} | "
                     f"{entry['headroom_n']:.3f}, {entry['headroom_p']:.3f} |")
    scales = sorted({scale for entry in prediction.values() for scale in entry["bias_spread"]}, key=float)
    lines += ["", "## Bias current off its predicted value", "",
              "Share of each tail that both switches steer at once (greatest over the common mode), and the gm ratio, "
              "with the bias current at each multiple of the bias cell's predicted current at that corner.", "",
              "| corner | " + " | ".join(f"overlap at {scale} times" for scale in scales) + " | "
              + " | ".join(f"gm ratio at {scale} times" for scale in scales) + " |",
              "|---" * (1 + 2 * len(scales)) + "|"]
    for name, entry in prediction.items():
        figures = entry["bias_spread"]
        overlaps = [f"{figures[scale]['overlap']:.1%}" if scale in figures else "not run" for scale in scales]
        ratios = [f"{figures[scale]['gm_ratio']:.3f}" if scale in figures else "not run" for scale in scales]
        lines.append(f"| {name} | " + " | ".join(overlaps) + " | " + " | ".join(ratios) + " |")
    return "\n".join(lines) + "\n"


def summary(sizing, prediction):
    lines = [f"# Input stage prediction", "",
             "Predicted by `lerailsizer size` from the gm/ID tables, for the input bench (the bias cell's current into ibias, "
             f"n-pair drains held {sizing.fold[0]} V below VDD and p-pair drains {sizing.fold[1]} V above VSS). The "
             "sizing report in build/sizing gives every choice.", "",
             "| corner | n centre (V) | p centre (V) | gm ratio |", "|---|---|---|---|"]
    for name, entry in prediction.items():
        lines.append(f"| {name} | {entry['centre_n']:.3f} | {entry['centre_p']:.3f} | {entry['gm_ratio']:.3f} |")
    shown = [name for name in SUMMARY_CORNERS if name in prediction]
    lines += ["", "## gm curve (uS)", "", "| Vcm (V) | " + " | ".join(shown) + " |", "|---" * (len(shown) + 1) + "|"]
    longest = max(len(prediction[name]["vcm"]) for name in shown)
    for index in range(0, longest, 2):
        cells = []
        vcm = None
        for name in shown:
            entry = prediction[name]
            if index < len(entry["vcm"]):
                vcm = entry["vcm"][index]
                cells.append(f"{entry['gm_us'][index]:.1f}")
            else:
                cells.append("")
        lines.append(f"| {vcm:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def bias_currents(earlier):
    """The bias cell's predicted current into ibias at each corner, in amperes."""
    if not earlier or "bias" not in earlier:
        raise SizingError("the input stage is sized at the bias cell's current, so the bias cell must be sized first")
    try:
        return {name: entry["outputs"]["ib_input"]["ua"] * 1e-6
                for name, entry in earlier["bias"].prediction["bias"].items()}
    except (KeyError, TypeError) as error:
        raise SizingError(f"the bias cell's prediction gives no ib_input current: {error}") from error


def size(design, tables, earlier=None):
    """Size the input stage, predict the input bench at every corner and check the handovers."""
    started = time.time()
    sizing = Sizing(design, tables, bias_currents(earlier), earlier["bias"].prediction["bias"]).run()
    print("size: input_stage: devices chosen; predicting every corner", flush=True)
    prediction = predict(sizing)
    steps = gm_steps(sizing)
    centres = {name: (entry["centre_n"], entry["centre_p"]) for name, entry in prediction.items()}
    try:
        sizing.check_separation(centres)
        print("size: input_stage: predicting with the bias current off its predicted value", flush=True)
        predict_spread(sizing, prediction)
        overlaps = {(name, float(scale)): (figures["overlap"], figures["overlap_vcm"])
                    for name, entry in prediction.items() for scale, figures in entry["bias_spread"].items()}
        sizing.check_overlap(overlaps)
    except SizingError as error:
        error.report = report(sizing, prediction, steps, time.time() - started)
        raise

    log = [f"{name}: centres {entry['centre_n']:.3f} V and {entry['centre_p']:.3f} V, gm ratio {entry['gm_ratio']:.3f}"
           for name, entry in prediction.items()]
    params = {"fold_n": (f"{sizing.fold[0]:g}", "n-pair drains held this far below VDD, in volts"),
              "fold_p": (f"{sizing.fold[1]:g}", "p-pair drains held this far above VSS, in volts")}
    return Sized(sizing.cell(), {"input": prediction}, report(sizing, prediction, steps, time.time() - started),
                 {"input_stage_prediction.md": summary(sizing, prediction)}, params, log)
