# Output stage sizing and the whole amplifier's prediction

import math
import time

import numpy as np

from lerailsizer import kit
from lerailsizer.cells import Sized
from lerailsizer.cells.bias.model import SUNK
from lerailsizer.cells.bias.size import OUTPUTS
from lerailsizer.cells.output_stage.model import OutputStage, body_capacitance
from lerailsizer.cells.rropamp.model import Amplifier
from lerailsizer.cells.summation.model import received
from lerailsizer.cells.summation.size import operating_point
from lerailsizer.circuit import Capacitor, Cell, Resistor, groups_of
from lerailsizer.errors import LerailError, SizingError
from lerailsizer.sizing.numeric import FOLLOWER_INSET_V, Device, bisect, follower_grid

PORTS = ["vdd", "vss", "pd", "ib_out", "sum", "out"]

# Terminals (d, g, s, b), unit (a design entry's name, or a unit) and matched group of every device
TOPOLOGY = {
    "PB15": ("ib_out", "ib_out", "vdd", "vdd", "p_unit", "pout"),
    "P15": ("out", "ib_out", "vdd", "vdd", "p_unit", "pout"),
    "N15": ("out", "sum", "vss", "vss", "n_unit", "nout"),
    "NC15": ("sum", "pd", "vss", "vss", "n_ref", "nclamp"),
    "NI15": ("pdb", "pd", "vss", "vss", "n_ref", "nclamp"),
    "PC15": ("ib_out", "pdb", "vdd", "vdd", "p_ref", "pclamp"),
    "PI15": ("pdb", "pd", "vdd", "vdd", "p_ref", "pclamp"),
}

# Rc from the summation node to the zero node, Cc from the zero node (top plate) to the output (bottom plate)
RC = ("RC", "sum", "zc")
CC = ("CC", "zc", "out")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Bias outputs that the first stage receives, and the one that this cell receives
FIRST_STAGE_OUTPUTS = ("ib_input", "ib_ncas", "ib_psrc", "ib_pcas")
OWN_OUTPUT = "ib_out"

FINGER_SEARCH = range(1, 121)
SIDE_BISECTIONS = 40
SIDE_GRID_UM = 0.01
SUMMARY_CORNERS = ("tt", "ss_cold", "ff_cold", "ff_hot")

# Points at the top of the follower's range at which the search for P15 reads the margin
TOP_POINTS = 4

# Passes that shrink Cc toward the model's unity-gain frequency, each a little past the square root of the shortfall
TRIM_PASSES = 3
TRIM_SHRINK = 0.999


class Sizing:
    """Sizes of the output stage and its compensation, with the record of every choice."""

    def __init__(self, design, tables, earlier):
        self.design = design
        self.tables = tables
        self.choices = design.choices["output"]
        self.units = design.choices["unit"]
        for key in ("n_unit", "p_unit"):
            if self.choices[key] not in self.units:
                raise LerailError(f"[output] {key} names unit {self.choices[key]}, which design.toml does not define")
        bias = design.choices["bias"]
        self.branch = bias["inom_ua"] * 1e-6 / bias["branch_ratio"]
        load = design.choices["load"]
        self.load = (load["cload_pf"] * 1e-12, load["rload_kohm"] * 1e3)
        self.corners = design.corners
        self.typical = self.corners[0]
        self.record = []
        self.fingers = {}
        for needed in ("bias", "input_stage", "summation"):
            if not earlier or needed not in earlier:
                raise SizingError("the output stage is sized on the bias cell, the input stage and the summation "
                                  "stage, so all three must be sized first")
        self.bias_cell = earlier["bias"].cell
        self.bias = earlier["bias"].prediction["bias"]
        self.first = earlier["summation"].sizing
        self.first_stage = earlier["summation"].prediction["first_stage"]
        if self.first is None:
            raise SizingError("the summation stage's sizing was not handed on")
        unit = design.choices.get("resistor", {}).get(self.choices["resistor"])
        key = ("resistor", self.choices["resistor"])
        if unit is None or key not in tables:
            raise LerailError(f"no resistor unit {self.choices['resistor']} for Rc")
        self.resistor_device = unit["device"]
        self.resistor = tables[key]
        self.rc = None
        self.side = None
        self.c_first = {}

        # Least unity-gain frequency that the worst corner must predict, from the row and both allowances
        rows = {entry["name"]: entry for entry in design.limits.get("spec", [])}
        try:
            self.row_mhz = float(rows["unity_gain_frequency"]["min"])
        except (KeyError, TypeError, ValueError) as error:
            raise LerailError(f"the limits give no least unity_gain_frequency: {error}") from error
        self.target_hz = (self.row_mhz * 1e6 * (1 + self.choices["extraction_allowance"])
                          * (1 + self.choices["prediction_allowance"]))

    def note(self, choice, rule, figures):
        self.record.append((choice, rule, figures))

    def unit_of(self, name):
        """The unit of a device, with the design's choice for N15 and for P15 and its diode."""
        unit = TOPOLOGY[name][4]
        return self.choices[unit] if unit in ("n_unit", "p_unit") else unit

    def sizes(self):
        return {"devices": {name: {"unit": self.unit_of(name), "fingers": count} for name, count in self.fingers.items()},
                "terminals": {name: entry[:4] for name, entry in TOPOLOGY.items()}}

    def feed(self, corner):
        """ib_out as its current at the voltage of the diode that it pulls down from VDD."""
        name, kind = OUTPUTS[OWN_OUTPUT][:2]
        if kind != SUNK:
            raise LerailError(f"{OWN_OUTPUT} must be sunk by the bias cell")
        group = self.bias_cell.group(name)
        device = Device(self.tables[(group.role, corner.name)], group.fingers)
        vgs = self.bias[corner.name]["nbd"]
        return lambda vsg: device.drain(vgs, corner.vdd - vsg)

    def capacitance(self, corner, side=None):
        side = self.side if side is None else side
        return kit.mim_capacitance(side, side, corner.cap)

    def rc_ohms(self, corner):
        return self.resistor.value(corner, *self.rc) if self.rc else 0.0

    def rc_part(self):
        return Resistor(RC[0], self.resistor_device, self.rc[0], self.rc[1], RC[1], RC[2], "vss")

    def output(self, corner, rc=True, vout=None):
        body = body_capacitance(self.rc_part()) if self.rc else 0.0
        return OutputStage(self.sizes(), self.tables, corner, self.feed(corner),
                           self.rc_ohms(corner) if rc else 0.0, self.capacitance(corner), body, vout, self.load[1])

    # Hand figures of the frequency rules at one corner
    def load_factor(self, output):
        conductance = 1 / self.load[1] + output.output_conductance()
        gain = output.gm15 / conductance
        return gain / (1 + gain), gain

    def first_capacitance(self, corner):
        """Greatest capacitance that the first stage puts on the summation node over the common mode, in F.

        It is read once a corner at the summation sizing's held level, because N15's gate level moves it
        by a few femtofarads only.
        """
        if corner.name not in self.c_first:
            model, stage, points, nodes, _ = operating_point(self.first, corner)
            found = 0.0
            for terminals, figures in model.elements(stage, points, nodes):
                for position, net in enumerate((terminals[1], terminals[0], terminals[2], terminals[3])):
                    if net == "out":
                        found = found + figures["capacitance"][..., position, position]
            self.c_first[corner.name] = float(np.max(found))
        return self.c_first[corner.name]

    def nodes_capacitance(self, corner, output):
        """Capacitance at the summation node (C1) and at the output (C2), from the tables, in F."""
        c1 = self.first_capacitance(corner)
        c2 = self.load[0]
        for terminals, figures in output.elements():
            for position, net in enumerate((terminals[1], terminals[0], terminals[2], terminals[3])):
                if net == "sum":
                    c1 += float(np.max(figures["capacitance"][..., position, position]))
                elif net == "out":
                    c2 += float(np.max(figures["capacitance"][..., position, position]))
        return c1 + output.rc_body / 2, c2

    def gm_range(self, corner):
        gm = np.asarray(self.first_stage[corner.name]["gm_us"]) * 1e-6
        return float(gm.min()), float(gm.max())

    # Devices
    def pole_ratio(self):
        """Worst output pole over highest unity-gain frequency by the hand rules, as (ratio, corner, pole, ugf, gm15)."""
        worst = None
        for corner in self.corners:
            output = self.output(corner)
            factor, _ = self.load_factor(output)
            cc = self.capacitance(corner)
            ugf = self.gm_range(corner)[1] * factor / (2 * math.pi * cc)
            c1, c2 = self.nodes_capacitance(corner, output)
            pole = output.gm15 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
            if worst is None or pole / ugf < worst[0]:
                worst = (pole / ugf, corner.name, pole, ugf, output.gm15)
        return worst

    def top_start(self):
        """The fewest P15 fingers whose current, with the follower's output at the top of its range, is more than
        the load takes there, at every corner, as (fingers, binding corner)."""
        need = (FINGER_SEARCH[0], self.typical.name)
        for corner in self.corners:
            top = float(follower_grid(corner.vdd)[-1])
            table = self.tables[(self.choices["p_unit"], corner.name)]
            diode = Device(table, self.fingers["PB15"])
            _, vsg = received(self.feed(corner), lambda current: float(diode.diode(current)), 1.2)
            finger = Device(table, 1).current(vsg, corner.vdd - top)
            load = (top - corner.vdd / 2) / self.load[1]
            fingers = math.floor(load / float(finger)) + 1
            if fingers > need[0]:
                need = (fingers, corner.name)
        return need

    def follower_margin(self, least=None):
        """Least predicted margin of the follower over the top of its range and edge_inset_v below VDD, past it,
        at every corner, where N15 carries least, as (margin, corner, vcm), or the reason that it does not hold
        its input somewhere there. Given a least margin, it stops at the first corner that falls under it,
        trying the last such corner first."""
        worst = None
        for corner in sorted(self.corners, key=lambda corner: corner.name != getattr(self, "short_corner", None)):
            try:
                entry = predict_follower(self, corner, plain=False, top=TOP_POINTS, edge=self.choices["edge_inset_v"])
            except SizingError as error:
                self.short_corner = corner.name
                return None, str(error)
            index = int(np.argmin(entry["pm_deg"]))
            found = (entry["pm_deg"][index], corner.name, entry["follow_v"][index])
            if worst is None or found[0] < worst[0]:
                worst = found
            if least is not None and found[0] < least:
                self.short_corner = corner.name
                return worst, None
        return worst, None

    def size_devices(self, start):
        """P15 and N15 from the pole rule at every corner, with Cc from the unity-gain frequency rule each time."""
        self.fingers.update(PB15=1, NC15=1, NI15=1, PC15=1, PI15=1)
        unit = self.units[self.choices["n_unit"]]
        squares = unit["w"] / unit["l"]
        density = self.choices["n15_ua_per_square"] * 1e-6
        ratio = self.choices["pole_ratio"]
        for count in range(start, FINGER_SEARCH[-1] + 1):
            self.fingers["P15"] = count
            self.fingers["N15"] = max(1, round(count * self.branch / (density * squares)))
            self.rc = None
            self.size_capacitor()
            worst = self.pole_ratio()
            if worst[0] >= ratio:
                return worst
        raise SizingError(f"no P15 of up to {FINGER_SEARCH[-1]} fingers puts the output pole {ratio:g} times "
                          f"above the highest unity-gain frequency; the worst is {worst[0]:.2f} times at {worst[1]}")

    def size_capacitor(self):
        """The largest square Cc whose least unity-gain frequency, by the hand rule, reaches the target everywhere."""
        # The output stage's operating point does not depend on Cc, so any side serves for the load factor
        if self.side is None:
            self.side = kit.CAPACITORS["cap_mim_m3_1"]["wmin"]
        allowed = []
        for corner in self.corners:
            factor, _ = self.load_factor(self.output(corner, rc=False))
            allowed.append((self.gm_range(corner)[0] * factor / (2 * math.pi * self.target_hz), corner))
        least = kit.CAPACITORS["cap_mim_m3_1"]["wmin"]

        def fits(side):
            return all(self.capacitance(corner, side) <= farads for farads, corner in allowed)

        low, high = least, 200.0
        if not fits(low):
            raise SizingError(f"even the least MIM capacitor gives less than {self.target_hz / 1e6:.2f} MHz")
        side = float(bisect(lambda value: 1.0 if fits(value) else -1.0, low, high, steps=SIDE_BISECTIONS))
        self.side = math.floor(side / SIDE_GRID_UM) * SIDE_GRID_UM
        self.side = round(self.side, 6)
        worst = min(allowed, key=lambda entry: entry[0] / self.capacitance(entry[1]))
        self.cc_worst = worst[1].name

    def size_resistor(self):
        """Rc that puts the zero zero_ratio times above the output pole at the typical corner, with the
        follower's output at the top of its range, where N15 carries least."""
        corner = self.typical
        top = float(follower_grid(corner.vdd)[-1])
        output = self.output(corner, rc=False, vout=[top])
        c1, c2 = self.nodes_capacitance(corner, output)
        cc = self.capacitance(corner)
        gm15 = float(output.gm15[0])
        pole = gm15 * cc / (c1 * c2 + cc * (c1 + c2))
        zero = self.choices["zero_ratio"] * pole
        ohms = 1 / gm15 + 1 / (cc * zero)
        self.rc = self.resistor.segments_for(corner, ohms, self.choices["resistor_segment_um"])
        segments, length = self.rc
        count = f"{segments} segment" + ("s" if segments != 1 else "")
        self.rc_note = (f"Rc: {count} of {self.resistor_device}, {length:g} um each",
                        f"the zero 1 / (Cc (Rc - 1/gm15)) at zero_ratio = {self.choices['zero_ratio']:g} times the output "
                        f"pole at {corner.name}, with the follower's output at {top:g} V, the top of its range",
                        f"{ohms / 1e3:.2f} kOhm wanted, {self.rc_ohms(corner) / 1e3:.2f} kOhm drawn; C1 "
                        f"{c1 * 1e15:.0f} fF, C2 {c2 * 1e15:.0f} fF, gm15 {gm15 * 1e6:.0f} uS")

    def run(self):
        """P15 and N15, Cc by the hand rule and trimmed on the model, then Rc, until the pole rule holds at the end."""
        ratio = self.choices["pole_ratio"]
        least = self.choices["margin_least_deg"]
        self.fingers.update(PB15=1)
        self.top = self.top_start()
        start = self.top[0]
        while True:
            self.size_devices(start)
            self.hand_side = self.side
            self.size_resistor()
            self.trimmed = trim_capacitor(self)
            self.size_resistor()
            self.pole = self.pole_ratio()
            if self.pole[0] >= ratio:
                self.follower, reason = self.follower_margin(least)
                if self.follower is not None and self.follower[0] >= least:
                    break
            if self.fingers["P15"] >= FINGER_SEARCH[-1]:
                said = reason if self.follower is None else (f"the least is {self.follower[0]:.1f} deg at "
                                                             f"{self.follower[1]}, Vcm = {self.follower[2]:.2f} V")
                raise SizingError(f"no P15 of up to {FINGER_SEARCH[-1]} fingers gives the follower "
                                  f"margin_least_deg = {least:g} deg over its whole range; {said}")
            start = self.fingers["P15"] + 1
            self.record.clear()
        worst = self.pole
        self.note(f"P15: {self.fingers['P15']} fingers, PB15: 1 finger of {self.choices['p_unit']}",
                  f"the fewest fingers at the bias cell's branch current whose gm15 puts the output pole, "
                  f"gm15 Cc / (C1 C2 + Cc (C1 + C2)), at least pole_ratio = {ratio:g} times above each corner's "
                  "own highest unity-gain frequency by the hand rule, with the final Cc (design entry)",
                  f"least {worst[0]:.2f} times, at {worst[1]}: pole {worst[2] / 1e6:.1f} MHz, highest unity-gain "
                  f"frequency {worst[3] / 1e6:.1f} MHz, gm15 {worst[4] * 1e6:.0f} uS")
        top_fingers, top_corner = self.top
        self.note("P15 at the top of the follower's range",
                  f"at least the fewest fingers whose current, with the follower's output {FOLLOWER_INSET_V:g} V below VDD, is "
                  f"more than the load to VDD/2 takes there at every corner, and then the fewest from there whose "
                  f"predicted follower margin reaches margin_least_deg = {least:g} deg at the top {TOP_POINTS} points "
                  f"of its range and at edge_inset_v = {self.choices['edge_inset_v']:g} V below VDD, past it",
                  f"{top_fingers} fingers to carry the load at {top_corner}; least follower margin "
                  f"{self.follower[0]:.1f} deg at {self.follower[1]}, Vcm = {self.follower[2]:.2f} V")
        self.note(f"N15: {self.fingers['N15']} fingers of {self.choices['n_unit']}",
                  f"P15's typical current at n15_ua_per_square = {self.choices['n15_ua_per_square']:g} uA per square "
                  "(design entry), which sets the summation node's level", "")
        cc = {corner.name: self.capacitance(corner) for corner in self.corners}
        self.note(f"Cc: {self.side:g} um square of {MIM}",
                  f"by the hand rule, the largest whose least unity-gain frequency gm A2 / ((1 + A2) 2 pi Cc) reaches "
                  f"the {self.row_mhz:g} MHz row with extraction_allowance = {self.choices['extraction_allowance']:g} "
                  f"and prediction_allowance = {self.choices['prediction_allowance']:g}, {self.target_hz / 1e6:.2f} MHz, "
                  f"at every corner ({self.hand_side:g} um square, binding at {self.cc_worst}); then trimmed until the "
                  "amplifier model's least unity-gain frequency at that corner reaches it too, because the hand rule "
                  "leaves out the output pole and the zero",
                  f"{cc[self.typical.name] * 1e12:.3f} pF at {self.typical.name}; "
                  f"{self.trimmed / 1e6:.2f} MHz at {self.cc_worst} on the model")
        self.note(*self.rc_note)
        return self

    def cell(self):
        topology = ((name, *entry[:4], self.unit_of(name), entry[5]) for name, entry in TOPOLOGY.items())
        groups = groups_of(topology, self.units, self.fingers)
        capacitors = [Capacitor(CC[0], MIM, self.side, self.side, CC[1], CC[2])]
        return Cell("output_stage", list(PORTS), groups, "lerailsizer size", [self.rc_part()], capacitors)


def generator_share(entry):
    """Supply current of the bias cell less every output that a stage receives and counts, in A."""
    counted = (*FIRST_STAGE_OUTPUTS, OWN_OUTPUT)
    return (entry["idd_ua"] - sum(entry["outputs"][port]["ua"] for port in counted)) * 1e-6


def predict_follower(sizing, corner, plain=True, top=None, edge=None):
    """The unity-gain follower's margin at its own operating point, output at the input, at each follower point
    (or the top few, and a point this far below VDD), and without Rc where plain."""
    vcm = follower_grid(corner.vdd)
    if top:
        vcm = vcm[-top:]
    if edge:
        vcm = np.append(vcm, round(corner.vdd - edge, 6))
    output = sizing.output(corner, vout=vcm)
    model, stage, points, nodes, _ = operating_point(sizing.first, corner, output.vg15, vcm)
    figures = Amplifier(model, stage, points, nodes, output, sizing.load).figures()
    found = {"follow_v": vcm.tolist(), "pm_deg": figures["pm_deg"].tolist(),
             "follow_ugf_mhz": (figures["ugf_hz"] / 1e6).tolist(), "follow_gain_db": figures["gain_db"].tolist(),
             "follow_vsum": output.vg15.tolist(), "follow_i15_ua": (output.current * 1e6).tolist(),
             "follow_p15_margin": output.margin("P15").tolist()}
    if plain:
        bare = Amplifier(model, stage, points, nodes, sizing.output(corner, rc=False, vout=vcm), sizing.load,
                         with_rc=False).figures()
        found["pm_no_rc_deg"] = bare["pm_deg"].tolist()
        found["follow_margins"] = {name: model.margin_of(name, nodes).tolist() for name in ("P7", "P8", "N7", "N8")}
    return found


def predict_corner(sizing, corner, plain=True):
    """The ac bench's figures at one corner and every common-mode point, and without Rc where plain."""
    output = sizing.output(corner)
    model, stage, points, nodes, folds = operating_point(sizing.first, corner, output.vg15)
    amplifier = Amplifier(model, stage, points, nodes, output, sizing.load)
    figures = amplifier.figures()
    if not plain:
        return {"ugf_mhz": (figures["ugf_hz"] / 1e6).tolist()}
    follower = predict_follower(sizing, corner)
    factor, gain2 = sizing.load_factor(output)
    highest = float(np.max(figures["ugf_hz"]))
    _, _, lag = model.small_signal(stage, points, nodes, highest)
    first = model.supply(points, nodes)
    generator = generator_share(sizing.bias[corner.name])
    idd = first + output.supply() + generator
    gm = model.small_signal(stage, points, nodes, 1e3)[0]
    margins = {name: model.margin_of(name, nodes).tolist() for name in ("P7", "P8", "N7", "N8")}
    return {
        "vdd": corner.vdd, "vcm": points["vcm"].tolist(),
        "gain_db": figures["gain_db"].tolist(), "ugf_mhz": (figures["ugf_hz"] / 1e6).tolist(),
        "servo_pm_deg": figures["pm_deg"].tolist(), **follower,
        "idd_ua": (idd * 1e6).tolist(), "gm_us": (gm * 1e6).tolist(),
        "gm_ratio": float(np.max(figures["ratio_gain"]) / np.min(figures["ratio_gain"])),
        "lag_deg": lag.tolist(), "highest_ugf_mhz": highest / 1e6,
        "first_stage_ua": (first * 1e6).tolist(), "output_ua": output.supply() * 1e6, "generator_ua": generator * 1e6,
        "vsum": output.vg15, "i15_ua": output.current * 1e6, "ib_out_ua": output.i_out_bias * 1e6,
        "gm15_us": output.gm15 * 1e6, "a2": gain2, "load_factor": factor,
        "cc_pf": output.cc * 1e12, "rc_kohm": output.rc / 1e3, "folds": list(folds),
        "margins": margins, "n15_margin": output.margin("N15"), "p15_margin": output.margin("P15"),
    }


def predict(sizing):
    return {corner.name: predict_corner(sizing, corner) for corner in sizing.corners}


# Checks on the prediction

def numbers(values):
    """True for a non-empty list of finite numbers that are not booleans."""
    return isinstance(values, list) and bool(values) and all(
        isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values)


# Figures read at the follower's points rather than on the ac bench's common-mode grid
FOLLOWER_FIGURES = ("pm_deg", "pm_no_rc_deg", "follow_ugf_mhz", "follow_gain_db", "follow_vsum", "follow_i15_ua",
                    "follow_p15_margin")


def number_list(entry, key, name):
    """entry[key] and its grid, the follower's or the common-mode one, as equal lists of finite numbers, or a
    sizing error naming the corner."""
    values = entry.get(key) if isinstance(entry, dict) else None
    if not numbers(values):
        raise SizingError(f"at {name} the amplifier's {key} is missing or not a list of numbers")
    vcm = entry.get("follow_v" if key in FOLLOWER_FIGURES else "vcm")
    if not numbers(vcm):
        raise SizingError(f"at {name} the amplifier's common-mode grid is missing or not a list of numbers")
    if len(vcm) != len(values):
        raise SizingError(f"at {name} the amplifier's {key} does not have one figure a common-mode point")
    return values, vcm


def extreme(prediction, key, greatest, corners=None):
    """The least (or greatest) figure over the corners and points, as (value, corner, vcm)."""
    if not isinstance(prediction, dict) or not prediction:
        raise SizingError("no corner of the amplifier was predicted")
    if corners is not None and not corners:
        raise SizingError("no corner was named for the amplifier's check")
    chosen = prediction if corners is None else {name: prediction.get(name) for name in corners}
    found = []
    for name, entry in chosen.items():
        values, vcm = number_list(entry, key, name)
        index = int(np.argmax(values) if greatest else np.argmin(values))
        found.append((values[index], name, vcm[index]))
    return max(found) if greatest else min(found)


def check_least(prediction, key, limit, rule, unit):
    """Refuse a figure below limit at some corner and point, naming the worst."""
    value, name, vcm = extreme(prediction, key, False)
    if value < limit:
        raise SizingError(f"at {name} the amplifier's {key} is {value:.3f} {unit} at Vcm = {vcm:.2f} V, below "
                          f"{rule} = {limit:g} {unit}")
    return value, name, vcm


def check_greatest(prediction, key, limit, rule, unit, corners=None, strict=False):
    """Refuse a figure above limit (or at it, where strict) at some corner and point, naming the worst."""
    value, name, vcm = extreme(prediction, key, True, corners)
    if value > limit or (strict and value >= limit):
        raise SizingError(f"at {name} the amplifier's {key} is {value:.3f} {unit} at Vcm = {vcm:.2f} V, "
                          f"{'not below' if strict else 'above'} {rule} = {limit:g} {unit}")
    return value, name, vcm


def check_cascodes(prediction, least):
    """Refuse a cascode of the summation stage nearer saturation than least at N15's gate level, naming the worst."""
    if not isinstance(prediction, dict) or not prediction:
        raise SizingError("no corner of the amplifier was predicted")
    found = []
    for name, entry in prediction.items():
        for key, grid_key in (("margins", "vcm"), ("follow_margins", "follow_v")):
            margins = entry.get(key) if isinstance(entry, dict) else None
            if not isinstance(margins, dict) or not margins:
                raise SizingError(f"at {name} the amplifier's prediction has no cascode margins ({key})")
            for device, values in margins.items():
                found.append((*extreme({name: {"vcm": entry.get(grid_key), device: values}}, device, False), device))
    value, name, vcm, device = min(found)
    if value < least:
        raise SizingError(f"at {name} the cascode {device} is {value:.3f} V beyond saturation at Vcm = {vcm:.2f} V "
                          f"with the summation node at N15's gate level, less than cascode_margin_v = {least} V")
    return value, name, vcm, device


# Reports

def hand_frequency(entry):
    """Least unity-gain frequency at a corner by gm A2 / ((1 + A2) 2 pi Cc), from the least first-stage gm, in MHz."""
    return min(entry["gm_us"]) * 1e-6 * entry["load_factor"] / (2 * math.pi * entry["cc_pf"] * 1e-12) / 1e6


def report(sizing, prediction, seconds):
    lines = [f"# Sizing report: {sizing.design.name} output stage", "",
             f"Written by `lerailsizer size` in {seconds:.1f} s from designs/{sizing.design.name}/design.toml, "
             "the gm/ID tables, the resistor tables and the other cells' sizing.", "",
             "| choice | rule | figures |", "|---|---|---|"]
    lines += [f"| {choice} | {rule} | {figures} |" for choice, rule, figures in sizing.record]
    lines += ["", "## Output stage at each corner", "",
              "The output rests at VDD/2, as the ac bench's servo holds it. A2 is gm15 over the load and the output "
              "devices' conductance, and the load factor A2/(1 + A2).", "",
              "| corner | ib_out (uA) | I15 (uA) | summation node (V) | gm15 (uS) | A2 | load factor | Cc (pF) | "
              "Rc (kOhm) | N15 margin (V) | P15 margin (V) |", "|---" * 11 + "|"]
    for name, entry in prediction.items():
        lines.append(f"| {name} | {entry['ib_out_ua']:.3f} | {entry['i15_ua']:.1f} | {entry['vsum']:.3f} | "
                     f"{entry['gm15_us']:.0f} | {entry['a2']:.2f} | {entry['load_factor']:.3f} | {entry['cc_pf']:.3f} | "
                     f"{entry['rc_kohm']:.2f} | {entry['n15_margin']:.3f} | {entry['p15_margin']:.3f} |")
    lines += ["", "## Prediction of the ac bench", "",
              "Least and greatest over the points. The gain, the unity-gain frequency, the supply current and the "
              "gm ratio are read with the output held at VDD/2, at the common-mode points; the phase margins are the "
              "follower's, at its own operating points from 0.1 V to VDD - 0.1 V, and the margin without Rc is that "
              "of the same follower with Rc shorted. The cascode margin is the least over both. The lag is the first stage's, into the summation node held at N15's gate "
              "level, at the corner's own highest unity-gain frequency. The hand figure is gm A2 / ((1 + A2) 2 pi Cc) "
              "at the least first-stage gm.", "",
              "| corner | least gain (dB) | unity-gain frequency (MHz) | hand figure (MHz) | least phase margin (deg) | "
              "phase margin without Rc (deg) | greatest supply (uA) | gm ratio | first-stage lag (deg) | "
              "least cascode margin (V) |", "|---" * 10 + "|"]
    for name, entry in prediction.items():
        cascode = min(min(values) for table in (entry["margins"], entry["follow_margins"]) for values in table.values())
        lines.append(f"| {name} | {min(entry['gain_db']):.1f} | {min(entry['ugf_mhz']):.2f} to "
                     f"{max(entry['ugf_mhz']):.2f} | {hand_frequency(entry):.2f} | {min(entry['pm_deg']):.1f} | "
                     f"{min(entry['pm_no_rc_deg']):.1f} to {max(entry['pm_no_rc_deg']):.1f} | {max(entry['idd_ua']):.1f} | "
                     f"{entry['gm_ratio']:.3f} | {max(entry['lag_deg']):.2f} at {entry['highest_ugf_mhz']:.1f} MHz | "
                     f"{cascode:.3f} |")
    return "\n".join(lines) + "\n"


def trim_capacitor(sizing):
    """Shrink Cc where the amplifier model's least unity-gain frequency at the binding corner falls short."""
    corner = sizing.design.corner(sizing.cc_worst)
    for _ in range(TRIM_PASSES):
        least = min(predict_corner(sizing, corner, plain=False)["ugf_mhz"]) * 1e6
        if least >= sizing.target_hz:
            return least
        sizing.side = round(math.floor(sizing.side * math.sqrt(least / sizing.target_hz) * TRIM_SHRINK / SIDE_GRID_UM)
                            * SIDE_GRID_UM, 6)
    return min(predict_corner(sizing, corner, plain=False)["ugf_mhz"]) * 1e6


def size(design, tables, earlier=None):
    """Size the output stage, Cc and Rc, and predict the ac bench at every corner."""
    started = time.time()
    sizing = Sizing(design, tables, earlier).run()
    print("size: output_stage: devices chosen; predicting the ac bench at every corner", flush=True)
    prediction = predict(sizing)
    choices = sizing.choices
    cascode_least = design.choices["summation"]["cascode_margin_v"]
    lag_limit = design.choices["summation"]["lag_limit_deg"]
    try:
        worst = check_least(prediction, "gain_db", choices["gain_least_db"], "gain_least_db", "dB")
        sizing.note("whole DC gain", f"at least gain_least_db = {choices['gain_least_db']:g} dB at every corner and "
                    "common mode, the first stage at N15's gate level times the output stage",
                    f"least {worst[0]:.1f} dB, at {worst[1]}, Vcm = {worst[2]:.2f} V")
        worst = check_least(prediction, "ugf_mhz", sizing.target_hz / 1e6, "the row with both allowances", "MHz")
        sizing.note("unity-gain frequency", f"at least {sizing.target_hz / 1e6:.2f} MHz at every corner and common mode",
                    f"least {worst[0]:.2f} MHz, at {worst[1]}, Vcm = {worst[2]:.2f} V")
        worst = check_least(prediction, "pm_deg", choices["margin_least_deg"], "margin_least_deg", "deg")
        sizing.note("phase margin", f"at least margin_least_deg = {choices['margin_least_deg']:g} deg in the "
                    "follower at every corner and every point of its range, counting the first stage's lag, the pole of Rc and the summation node, and the "
                    "load", f"least {worst[0]:.1f} deg, at {worst[1]}, Vcm = {worst[2]:.2f} V")
        corner = choices["no_rc_corner"]
        worst = extreme(prediction, "pm_no_rc_deg", True, [corner])
        least = extreme(prediction, "pm_no_rc_deg", False)
        sizing.note("phase margin with Rc at zero", f"the follower's margin with Rc shorted, reported against "
                    f"no_rc_most_deg = {choices['no_rc_most_deg']:g} deg at every follower point at {corner}; the "
                    "sizer does not stop on it, because the mirror_one_to_one fault moves it, and a test holds the "
                    "built design to it. The no_rc fault fails the margin row wherever it falls under the row",
                    f"greatest {worst[0]:.1f} deg at {corner}, Vcm = {worst[2]:.2f} V; least {least[0]:.1f} deg, at "
                    f"{least[1]}, Vcm = {least[2]:.2f} V")
        worst = check_greatest(prediction, "lag_deg", lag_limit, "lag_limit_deg", "deg")
        sizing.note("first-stage lag", f"at most lag_limit_deg = {lag_limit:g} deg at each corner's own highest "
                    "unity-gain frequency", f"greatest {worst[0]:.2f} deg, at {worst[1]}, Vcm = {worst[2]:.2f} V")
        worst = check_cascodes(prediction, cascode_least)
        sizing.note("cascode margins at N15's gate level", f"P7, P8, N7 and N8 at least cascode_margin_v = "
                    f"{cascode_least} V beyond saturation", f"least {worst[0]:.3f} V, {worst[3]} at {worst[1]}, "
                    f"Vcm = {worst[2]:.2f} V")
    except SizingError as error:
        error.report = report(sizing, prediction, time.time() - started)
        raise
    log = [f"{name}: least gain {min(entry['gain_db']):.1f} dB, unity-gain frequency {min(entry['ugf_mhz']):.2f} MHz, "
           f"phase margin {min(entry['pm_deg']):.1f} deg ({min(entry['pm_no_rc_deg']):.1f} deg without Rc), "
           f"supply {max(entry['idd_ua']):.1f} uA" for name, entry in prediction.items()]
    load = design.choices["load"]
    params = {"cload": (f"{load['cload_pf']:g}p", "load capacitance, returned to VDD/2"),
              "rload": (f"{load['rload_kohm']:g}k", "load resistance, returned to VDD/2")}
    output = {name: {key: entry[key] for key in ("vsum", "i15_ua", "ib_out_ua", "gm15_us", "cc_pf", "rc_kohm",
                                                  "output_ua", "generator_ua")} for name, entry in prediction.items()}
    sizing.ac = prediction
    return Sized(sizing.cell(), {"output": output}, report(sizing, prediction, time.time() - started), {}, params,
                 log, sizing)
