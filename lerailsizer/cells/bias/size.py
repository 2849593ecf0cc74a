# Bias cell sizing and prediction

import math
import time

from lerailsizer import kit
from lerailsizer.cells import Sized
from lerailsizer.cells.bias.model import SOURCED, SUNK, BiasCell
from lerailsizer.circuit import Capacitor, Cell, Resistor, groups_of
from lerailsizer.errors import LerailError, SizingError
from lerailsizer.sizing.numeric import thermal_voltage

PORTS = ["vdd", "vss", "pd", "ib_input", "ib_ncas", "ib_psrc", "ib_pcas", "ib_out"]

# Outputs: port, mirror device, kind, receiving cell and what the current sets there
OUTPUTS = {
    "ib_input": ("PO1", SOURCED, "input_stage", "the diode NB, which biases the tails and references"),
    "ib_ncas": ("PO2", SOURCED, "summation", "the gate of the n-channel cascodes N7, N8"),
    "ib_psrc": ("NO1", SUNK, "summation", "the gate of the folded sources P5, P6"),
    "ib_pcas": ("NO2", SUNK, "summation", "the gate of the p-channel cascodes P7, P8"),
    "ib_out": ("NO3", SUNK, "output_stage", "the gate of the output current source P15"),
}

# A receiving cell's diode, as the bench loads each kind of output
LOADS = {SOURCED: ("n_bias", 1), SUNK: ("p_bias", 1)}

# Terminals (d, g, s, b), unit and matched group; None fingers are sized
TOPOLOGY = {
    "N1": ("nb", "nb", "vss", "vss", "n_core", "ncore", None),
    "N2": ("pb", "nb", "rs", "vss", "n_core", "ncore", None),
    "P1": ("nb", "pb", "vdd", "vdd", "p_bias", "pmirror", 1),
    "P2": ("pb", "pb", "vdd", "vdd", "p_bias", "pmirror", 1),
    "PN": ("nbd", "pb", "vdd", "vdd", "p_bias", "pmirror", 1),
    "PO1": ("ib_input", "pb", "vdd", "vdd", "p_bias", "pmirror", 1),
    "PO2": ("ib_ncas", "pb", "vdd", "vdd", "p_bias", "pmirror", 1),
    "PS1": ("su", "pb", "vdd", "vdd", "p_bias", "pmirror", None),
    "ND": ("nbd", "nbd", "vss", "vss", "n_bias", "nmirror", 1),
    "NO1": ("ib_psrc", "nbd", "vss", "vss", "n_bias", "nmirror", 1),
    "NO2": ("ib_pcas", "nbd", "vss", "vss", "n_bias", "nmirror", 1),
    "NO3": ("ib_out", "nbd", "vss", "vss", "n_bias", "nmirror", 1),
    "PS3": ("nb", "su", "sx", "vdd", "p_bias", "pgate", 1),
    "PS4": ("sx", "pdn", "vdd", "vdd", "p_bias", "pgate", 1),
    "NS": ("su", "pdn", "vss", "vss", "n_core", "nreset", 1),
    "PI": ("pdb", "pd", "vdd", "vdd", "p_ref", "pstart", 1),
    "NI": ("pdb", "pd", "vss", "vss", "n_ref", "nclamp", 1),
    "PI2": ("pdn", "pdb", "vdd", "vdd", "p_ref", "pstart", 1),
    "NI2": ("pdn", "pdb", "vss", "vss", "n_ref", "nclamp", 1),
    "NC1": ("nb", "pdn", "vss", "vss", "n_ref", "nclamp", 1),
    "NC2": ("nbd", "pdn", "vss", "vss", "n_ref", "nclamp", 1),
    "PC": ("pb", "pdb", "vdd", "vdd", "p_ref", "pstart", 1),
}


def held_levels(vdd):
    """The nets with pd asserted, where the start-up transient begins: pd's inverters at their rails, NC1 and NC2
    holding the n-channel gates at vss, PC the p-channel gates at vdd, and NS emptying su."""
    return {"pdb": 0.0, "pdn": vdd, "nb": 0.0, "nbd": 0.0, "pb": vdd, "su": 0.0, "rs": 0.0}


RESISTOR = "R1"
CAPACITOR = "CS"
RESISTOR_PASSES = 30


class Sizing:
    """Sizes of the bias cell, with the record of every choice."""

    def __init__(self, design, tables):
        self.design = design
        self.tables = tables
        self.choices = design.choices["bias"]
        self.units = design.choices["unit"]
        self.inom = self.choices["inom_ua"] * 1e-6
        self.ratio = self.choices["branch_ratio"]
        self.branch = self.inom / self.ratio
        self.typical = design.corners[0]
        unit = design.choices.get("resistor", {}).get(self.choices["resistor"])
        if unit is None:
            raise LerailError(f"design.toml has no [resistor.{self.choices['resistor']}] for the bias core")
        self.resistor_unit = self.choices["resistor"]
        self.resistor_device = unit["device"]
        key = ("resistor", self.resistor_unit)
        if key not in tables:
            raise LerailError(f"no resistor table of unit {self.resistor_unit} was loaded")
        self.resistor = tables[key]
        self.record = []
        self.fingers = {name: entry[6] for name, entry in TOPOLOGY.items() if entry[6] is not None}
        self.segments = self.length = None

    def note(self, choice, rule, figures):
        self.record.append((choice, rule, figures))

    def sizes(self):
        devices = {name: {"unit": TOPOLOGY[name][4], "fingers": count} for name, count in self.fingers.items()}
        outputs = {port: {"device": device, "kind": kind} for port, (device, kind, _, _) in OUTPUTS.items()}
        loads = {kind: {"unit": unit, "fingers": count} for kind, (unit, count) in LOADS.items()}
        return {"devices": devices, "outputs": outputs, "loads": loads}

    def ohms(self, corner):
        return self.resistor.value(corner, self.segments, self.length)

    def cell_at(self, corner, ohms=None):
        return BiasCell(self.sizes(), self.tables, corner, self.ohms(corner) if ohms is None else ohms)

    # Core devices
    def size_core(self):
        unit = self.units["n_core"]
        level = self.choices["core_ua_per_square"] * 1e-6
        squares = self.branch / level
        count = max(1, math.ceil(squares * unit["l"] / unit["w"] - 1e-9))
        ratio = self.choices["core_ratio"]
        self.fingers["N1"] = count
        self.fingers["N2"] = ratio * count
        self.note(f"N1: {count} fingers, N2: {ratio * count} fingers of {unit['w']} um / {unit['l']} um",
                  "N1 at no more than core_ua_per_square at the branch current, N2 core_ratio times as wide "
                  "(K, design entries)",
                  f"branch current Inom/{self.ratio} = {self.branch * 1e6:.2f} uA, {squares:.1f} squares wanted, "
                  f"{count * unit['w'] / unit['l']:.1f} drawn; K = {ratio}, ln K = {math.log(ratio):.3f}")
        self.fingers["PS1"] = self.choices["charger_fingers"]
        self.note(f"PS1: {self.fingers['PS1']} fingers", "start-up charger, a copy of the p mirror at "
                  "charger_fingers times the branch current while the start-up node is low", "")

    # Resistor
    def size_resistor(self):
        corner = self.typical
        first = thermal_voltage(corner.temp) * math.log(self.choices["core_ratio"]) / self.branch

        def delivered(ohms):
            return BiasCell(self.sizes(), self.tables, corner, ohms).delivered("ib_input")[0]

        # The delivered current goes nearly as 1/R, so R is scaled by the current's error until it settles
        ohms = first
        for _ in range(RESISTOR_PASSES):
            current = delivered(ohms)
            if abs(current / self.branch - 1) < 1e-5:
                break
            ohms *= current / self.branch
        else:
            raise SizingError(f"the bias core's resistor did not settle at {corner.name}: {ohms:.1f} Ohm gives "
                              f"{current * 1e6:.4f} uA against {self.branch * 1e6:.4f} uA")
        longest = self.choices["resistor_segment_um"]
        self.segments, self.length = self.resistor.segments_for(corner, ohms, longest)
        drawn = self.ohms(corner)
        count = f"{self.segments} segment" + ("s" if self.segments != 1 else "")
        self.note(f"{RESISTOR}: {count} of {self.resistor_device}, {self.length:g} um each",
                  f"ib_input delivers Inom/{self.ratio} into its load at {corner.name}, from the tables and the "
                  f"kit's resistor model; segments no longer than resistor_segment_um = {longest:g} um",
                  f"UT ln K / I gives {first / 1e3:.2f} kOhm, the tables {ohms / 1e3:.2f} kOhm, so the branch "
                  f"carries m UT ln K / R with m = {ohms / first:.2f}; "
                  f"drawn {drawn / 1e3:.2f} kOhm at {corner.name}")

    def run(self):
        self.size_core()
        self.size_resistor()
        side = self.choices["startup_cap_um"]
        self.note(f"{CAPACITOR}: cap_mim_m3_1 {side:g} um by {side:g} um",
                  "holds the start-up node low while VDD ramps, against the coupling of PS1 and PS3 to VDD",
                  f"{kit.mim_capacitance(side, side) * 1e15:.1f} fF at the typical capacitor corner")
        self.note("PS3, PS4, NS", "PS3 injects into nb while the start-up node is low; PS4 opens that path "
                  "and NS, wide and short, empties the start-up node while pd is asserted, so that even a pd pulse "
                  "of a few nanoseconds arms the start-up again", "")
        self.note("NC1, NC2, PC, PI, NI, PI2, NI2", "while pd is asserted NC1 and NC2 hold the n-channel gates at vss "
                  "and PC the p-channel gates at vdd. PI, NI invert pd for PC, and PI2, NI2 invert it again for NC1, "
                  "NC2, NS and PS4, so that every pd switch changes at one threshold even on a slow pd edge", "")
        return self

    def cell(self):
        groups = groups_of(((name, *entry[:6]) for name, entry in TOPOLOGY.items()), self.units, self.fingers)
        side = self.choices["startup_cap_um"]
        resistors = [Resistor(RESISTOR, self.resistor_device, self.segments, self.length, "rs", "vss", "vss")]
        capacitors = [Capacitor(CAPACITOR, "sky130_fd_pr__cap_mim_m3_1", side, side, "su", "vss")]
        return Cell("bias", list(PORTS), groups, "lerailsizer size", resistors, capacitors)


def predict(sizing):
    """Core, outputs, supply current and start-up estimate at every corner."""
    found = {}
    side = sizing.choices["startup_cap_um"]
    for corner in sizing.design.corners:
        model = sizing.cell_at(corner)
        outputs = {}
        for port in OUTPUTS:
            current, diode = model.delivered(port)
            outputs[port] = {"ua": current * 1e6, "load_v": diode}
        n1, n2 = model.inversion()
        startup = model.startup(TOPOLOGY, held_levels(corner.vdd), {"su": kit.mim_capacitance(side, side, corner.cap)},
                                ("rs", model.ohms), "PS3")
        injected = model.injected("PS3", "PS4")
        found[corner.name] = {
            "vdd": corner.vdd, "ohms": sizing.ohms(corner),
            "nb": model.nb, "pb": model.pb, "rs": model.rs, "nbd": model.nbd,
            "core_ua": model.i_n1 * 1e6, "n2_ua": model.i_n2 * 1e6, "nd_ua": model.i_nd * 1e6,
            "outputs": outputs, "idd_ua": model.supply() * 1e6,
            "inversion_n1": n1, "inversion_n2": n2,
            "startup_us": startup * 1e6,
            "injection": injected / model.i_n1,
            "slope": model.rs / (thermal_voltage(corner.temp) * math.log(sizing.choices["core_ratio"])),
            "scale": outputs["ib_input"]["ua"] * 1e-6 / sizing.branch,
        }
    return found


def check_figure(prediction, key, limit, least, rule):
    """Refuse a figure below (least) or above (not least) its limit at some corner, or one that is not a number."""
    if not prediction:
        raise SizingError("no bias corner was predicted")
    for name, entry in prediction.items():
        figure = entry.get(key)
        if not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise SizingError(f"at {name} the bias cell's {key} is not a number: {figure!r}")
        if (figure < limit) if least else (figure > limit):
            raise SizingError(f"at {name} the bias cell's {key} is {figure:.3f}, {'below' if least else 'over'} "
                              f"{rule} = {limit:g}")


def check_inversion(prediction, least):
    """Refuse a core whose N1 or N2 is not in weak inversion at some corner: its gm/ID share below least."""
    if not prediction:
        raise SizingError("no bias corner was predicted")
    for name, entry in prediction.items():
        for device in ("N1", "N2"):
            figure = entry.get(f"inversion_{device.lower()}")
            if not isinstance(figure, (int, float)) or not math.isfinite(figure):
                raise SizingError(f"at {name} the inversion figure of {device} is not a number: {figure!r}")
            if figure < least:
                raise SizingError(f"at {name} {device} has gm/ID {figure:.3f} times its value at a hundredth of its "
                                  f"current, below core_weak_least = {least}, so it is not in weak inversion")


def report(sizing, prediction, seconds):
    lines = [f"# Sizing report: {sizing.design.name} bias cell", "",
             f"Written by `lerailsizer size` in {seconds:.1f} s from designs/{sizing.design.name}/design.toml, "
             "the gm/ID tables and the resistor tables.", "",
             "| choice | rule | figures |", "|---|---|---|"]
    lines += [f"| {choice} | {rule} | {figures} |" for choice, rule, figures in sizing.record]
    lines += ["", "## Outputs", "", "| port | kind | receiving cell | sets |", "|---|---|---|---|"]
    lines += [f"| {port} | {kind} | {cell} | {sets} |" for port, (_, kind, cell, sets) in OUTPUTS.items()]
    ports = list(OUTPUTS)
    lines += ["", "## Prediction", "",
              "Delivered currents into the bench's loads (uA), the supply current with every output loaded, "
              "the gm/ID of N1 and N2 as a share of their gm/ID at a hundredth of the current, and the estimated start-up "
              "time after pd falls, from a transient of the cell on the tables.", "",
              "| corner | R (kOhm) | nb (V) | VDD - pb (V) | " + " | ".join(ports)
              + " | scale of Inom | supply (uA) | N1, N2 gm/ID share | start-up estimate (us) |",
              "|---" * (9 + len(ports)) + "|"]
    for name, entry in prediction.items():
        currents = " | ".join(f"{entry['outputs'][port]['ua']:.3f}" for port in ports)
        lines.append(f"| {name} | {entry['ohms'] / 1e3:.2f} | {entry['nb']:.3f} | {entry['vdd'] - entry['pb']:.3f} | "
                     f"{currents} | {entry['scale']:.3f} | {entry['idd_ua']:.2f} | "
                     f"{entry['inversion_n1']:.2f}, {entry['inversion_n2']:.2f} | {entry['startup_us']:.3f} |")
    return "\n".join(lines) + "\n"


def size(design, tables, earlier=None):
    """Size the bias cell and predict its currents at every corner."""
    started = time.time()
    sizing = Sizing(design, tables).run()
    print("size: bias: devices chosen; predicting every corner", flush=True)
    prediction = predict(sizing)
    try:
        least = sizing.choices["core_weak_least"]
        check_inversion(prediction, least)
        worst = min(((prediction[name][f"inversion_{device}"], name, device.upper()) for name in prediction
                     for device in ("n1", "n2")))
        sizing.note("weak inversion of N1 and N2", f"gm/ID at least core_weak_least = {least} of its value at a "
                    "hundredth of the current, at every corner", f"least {worst[0]:.3f}, {worst[2]} at {worst[1]}")
        injection = sizing.choices["startup_injection"]
        check_figure(prediction, "injection", injection, True, "startup_injection")
        worst = min(prediction, key=lambda name: prediction[name]["injection"])
        sizing.note("PS3: 1 finger of p_bias, PS4: 1 finger of p_bias", "the injector, through the pd switch PS4, "
                    f"gives at least startup_injection = {injection:g} times the branch current into nb at every "
                    "corner, so that N2 is overdriven and pulls the p-channel gates down quickly",
                    f"least {prediction[worst]['injection']:.1f} times, at {worst}")
        budget = sizing.choices["startup_budget_us"]
        check_figure(prediction, "startup_us", budget, False, "startup_budget_us")
        worst = max(prediction, key=lambda name: prediction[name]["startup_us"])
        sizing.note("start-up", f"estimated time from pd falling to every output within 1% of its final current, "
                    f"from a transient of the cell on the tables, at most startup_budget_us = {budget:g} us at every "
                    "corner",
                    f"greatest {prediction[worst]['startup_us']:.3f} us, at {worst}")
    except SizingError as error:
        error.report = report(sizing, prediction, time.time() - started)
        raise
    log = [f"{name}: ib_input {entry['outputs']['ib_input']['ua']:.3f} uA ({entry['scale']:.3f} of the branch "
           f"current), supply {entry['idd_ua']:.1f} uA" for name, entry in prediction.items()]
    params = {"ibranch": (f"{sizing.branch * 1e6:.6g}u", "current of every bias output at the typical corner")}
    return Sized(sizing.cell(), {"bias": prediction}, report(sizing, prediction, time.time() - started), {},
                 params, log)
