# Summation stage sizing and prediction

import math
import time

import numpy as np

from lerailsizer.cells import Sized
from lerailsizer.cells.bias.model import SOURCED
from lerailsizer.cells.bias.size import OUTPUTS
from lerailsizer.cells.input_stage.model import InputStage
from lerailsizer.cells.summation.model import Summation
from lerailsizer.circuit import Cell, Resistor, groups_of
from lerailsizer.errors import LerailError, SizingError
from lerailsizer.sizing.numeric import Device, grid

PORTS = ["vdd", "vss", "n1d", "n2d", "p1d", "p2d", "n3g", "p3g", "out", "ib_ncas", "ib_psrc", "ib_pcas"]

# The mirror takes the side-2 folding nodes, so the held node sinks current as inp rises and the
# output stage's common source turns that into a rising output.
# Terminals (d, g, s, b), unit and matched group of every device
TOPOLOGY = {
    "PB5": ("ib_psrc", "ib_psrc", "vdd", "vdd", "p_src", "psrc"),
    "P5": ("n2d", "ib_psrc", "vdd", "vdd", "p_src", "psrc"),
    "P6": ("n1d", "ib_psrc", "vdd", "vdd", "p_src", "psrc"),
    "P7": ("m", "ib_pcas", "n2d", "n2d", "p_casc", "pcasc"),
    "P8": ("out", "ib_pcas", "n1d", "n1d", "p_casc", "pcasc"),
    "PC1": ("ib_pcas", "ib_pcas", "zp", "zp", "p_casc", "pcasc"),
    "N7": ("m", "ib_ncas", "p2d", "vss", "n_casc", "ncasc"),
    "N8": ("out", "ib_ncas", "p1d", "vss", "n_casc", "ncasc"),
    "NC1": ("ib_ncas", "ib_ncas", "zn", "vss", "n_casc", "ncasc"),
    "N5": ("p2d", "m", "vss", "vss", "n_fast", "nmirror"),
    "N6": ("p1d", "m", "vss", "vss", "n_fast", "nmirror"),
    "N9": ("cpn", "n3g", "vss", "vss", "n_bias", "ncopy"),
    "P10": ("cpn", "cpn", "vdd", "vdd", "p_src", "pcomp"),
    "P11": ("p1d", "cpn", "vdd", "vdd", "p_src", "pcomp"),
    "P12": ("p2d", "cpn", "vdd", "vdd", "p_src", "pcomp"),
    "P13": ("n1d", "cpn", "vdd", "vdd", "p_src", "pcomp"),
    "P14": ("n2d", "cpn", "vdd", "vdd", "p_src", "pcomp"),
    "P9": ("cnn", "p3g", "vdd", "vdd", "p_bias", "pcopy"),
    "N10": ("cnn", "cnn", "vss", "vss", "n_src", "ncomp"),
    "N11": ("n1d", "cnn", "vss", "vss", "n_src", "ncomp"),
    "N12": ("n2d", "cnn", "vss", "vss", "n_src", "ncomp"),
    "N13": ("p1d", "cnn", "vss", "vss", "n_src", "ncomp"),
    "N14": ("p2d", "cnn", "vss", "vss", "n_src", "ncomp"),
}

# The fold resistors: the n-channel cascode bias stands on RN and sets the p-pair drains, the
# p-channel one hangs from RP and sets the n-pair drains
RESISTORS = {"RN": ("zn", "vss", "p"), "RP": ("zp", "vdd", "n")}

# Devices held beyond saturation by the fold rule, and where: both rails, or only the rail at which they conduct
SOURCES = {"P5": "both", "P6": "both", "N5": "both", "N6": "both",
           "P11": "upper", "P12": "upper", "P13": "upper", "P14": "upper",
           "N11": "lower", "N12": "lower", "N13": "lower", "N14": "lower"}
PAIR_RAILS = {"N1": "upper", "N2": "upper", "P1": "lower", "P2": "lower"}
CASCODES = ("P7", "P8", "N7", "N8")

SUMMARY_CORNERS = ("tt", "ss_cold", "ff_hot")
REFOLDS = 1


class Sizing:
    """Sizes of the summation stage, with the record of every choice."""

    def __init__(self, design, tables, earlier):
        self.design = design
        self.tables = tables
        self.choices = design.choices["summation"]
        self.units = design.choices["unit"]
        bias = design.choices["bias"]
        self.inom = bias["inom_ua"] * 1e-6
        self.ratio = bias["branch_ratio"]
        self.branch = self.inom / self.ratio
        self.mirror_ratio = design.choices["input"]["mirror_ratio"]
        self.typical = design.corners[0]
        self.record = []
        self.fingers = {}
        self.drawn = {}
        if not earlier or "bias" not in earlier or "input_stage" not in earlier:
            raise SizingError("the summation stage is sized at the bias cell's currents and on the input stage, "
                              "so both must be sized first")
        self.bias_cell = earlier["bias"].cell
        self.bias = earlier["bias"].prediction["bias"]
        self.stage_cell = earlier["input_stage"].cell
        self.stage_prediction = earlier["input_stage"].prediction["input"]
        try:
            entry = self.stage_prediction[self.typical.name]
            self.fold = {"n": float(entry["fold_n"]), "p": float(entry["fold_p"])}
        except (KeyError, TypeError, ValueError) as error:
            raise SizingError(f"the input stage's prediction gives no fold: {error}") from error
        unit = design.choices.get("resistor", {}).get(self.choices["resistor"])
        key = ("resistor", self.choices["resistor"])
        if unit is None or key not in tables:
            raise LerailError(f"no resistor unit {self.choices['resistor']} for the fold resistors")
        self.resistor_device = unit["device"]
        self.resistor = tables[key]

    def note(self, choice, rule, figures):
        self.record.append((choice, rule, figures))

    def sizes(self):
        return {"devices": {name: {"unit": TOPOLOGY[name][4], "fingers": count} for name, count in self.fingers.items()},
                "terminals": {name: entry[:4] for name, entry in TOPOLOGY.items()}}

    def stage_sizes(self):
        return {"mirror_ratio": self.mirror_ratio,
                "devices": {group.name: {"unit": group.role, "fingers": group.fingers} for group in self.stage_cell.groups}}

    def ohms(self, corner):
        """Fold resistance of each side at a corner: "n" (RP, n-pair drains) and "p" (RN, p-pair drains)."""
        return {side: self.resistor.value(corner, *self.drawn[side]) for side in self.drawn}

    def feeds(self, corner):
        """Each bias output that this cell receives, as its current at a given node voltage."""
        entry = self.bias[corner.name]
        vdd = corner.vdd
        found = {}
        for port in ("ib_ncas", "ib_psrc", "ib_pcas"):
            name, kind = OUTPUTS[port][:2]
            group = self.bias_cell.group(name)
            device = Device(self.tables[(group.role, corner.name)], group.fingers)
            if kind == SOURCED:
                vsg = vdd - entry["pb"]
                found[port] = (lambda v, device=device, vsg=vsg: device.drain(vsg, vdd - v))
            else:
                vgs = entry["nbd"]
                found[port] = (lambda v, device=device, vgs=vgs: device.drain(vgs, v))
        return found

    def model(self, corner, ohms=None, out_level=None):
        return Summation(self.sizes(), self.tables, corner, self.feeds(corner),
                         self.ohms(corner) if ohms is None else ohms,
                         self.choices["out_level_v"] if out_level is None else out_level)

    def stage(self, corner, folds):
        ibias = self.bias[corner.name]["outputs"]["ib_input"]["ua"] * 1e-6
        return InputStage(self.stage_sizes(), self.tables, corner, ibias, folds)

    # Devices
    def size_devices(self):
        share = self.choices["source_inom"]
        copy = self.choices["copy_share"]
        sources = round(share * self.ratio)
        cascodes = round((share - 0.5) * self.ratio)
        if sources < 1 or cascodes < 1:
            raise SizingError(f"source_inom = {share} leaves the folding sources or cascodes without a finger")
        self.fingers.update(PB5=1, P5=sources, P6=sources, PC1=1, NC1=1,
                            P7=cascodes, P8=cascodes, N7=cascodes, N8=cascodes)
        self.note(f"P5, P6: {sources} fingers, PB5: 1 finger", "every source finger at the bias cell's branch "
                  f"current, so P5 and P6 carry source_inom = {share} times Inom (design entry)",
                  f"branch current Inom/{self.ratio} = {self.branch * 1e6:.2f} uA")
        self.note(f"P7, P8, N7, N8: {cascodes} fingers; PC1, NC1: 1 finger", "the cascodes carry what the sources "
                  "give less the pair's half tail, source_inom - 0.5 times Inom, at the branch current a finger, so "
                  "the one-finger replicas PC1 and NC1 in the cascode bias branches run at their density", "")
        mirror = self.choices["mirror_fingers"]
        self.fingers.update(N5=mirror, N6=mirror)
        self.note(f"N5, N6: {mirror} fingers of the pairs' unit", "short mirror devices (design entry "
                  "mirror_fingers), so that the mirror node's pole stays far above the unity-gain frequency", "")

        n3 = self.stage_cell.group("N3").fingers
        p3 = self.stage_cell.group("P3").fingers
        n9, p9 = n3 * copy, p3 * copy
        if n9 != round(n9) or p9 != round(p9) or n9 < 1 or p9 < 1:
            raise SizingError(f"copy_share = {copy} of N3 ({n3} fingers) or P3 ({p3} fingers) is not a whole "
                              "number of fingers")
        diode = round(self.ratio * copy)
        outer = round(diode * 0.5 / copy)
        inner = round(diode * self.mirror_ratio * 0.5 / copy)
        self.fingers.update(N9=int(n9), P9=int(p9), P10=diode, N10=diode, P11=outer, P12=outer, N11=outer, N12=outer,
                            P13=inner, P14=inner, N13=inner, N14=inner)
        self.note(f"N9: {int(n9)}, P9: {int(p9)} fingers; P10, N10: {diode}; P11, P12, N11, N12: {outer}; "
                  f"P13, P14, N13, N14: {inner}",
                  f"the copies of SW_P and SW_N run at copy_share = {copy} of the switch current (design entry), "
                  "P11, P12 (N11, N12) give back the other pair's half tail and P13, P14 (N13, N14) the mirror's "
                  f"extra {self.mirror_ratio} halves, every finger at the branch current at full steering", "")

    # Fold resistors
    def size_resistors(self):
        corner = self.typical
        longest = self.choices["resistor_segment_um"]
        ohms = {side: self.fold[side] / self.branch for side in ("n", "p")}
        for _ in range(20):
            model = self.model(corner, ohms)
            realised = {"n": corner.vdd - model.zp, "p": model.zn}
            if all(abs(realised[side] / self.fold[side] - 1) < 1e-6 for side in ohms):
                break
            ohms = {side: value * self.fold[side] / realised[side] for side, value in ohms.items()}
        for name, (_, _, side) in RESISTORS.items():
            self.drawn[side] = self.resistor.segments_for(corner, ohms[side], longest)
        drawn = self.model(corner)
        for name, (_, _, side) in RESISTORS.items():
            segments, length = self.drawn[side]
            count = f"{segments} segment" + ("s" if segments != 1 else "")
            got = corner.vdd - drawn.zp if side == "n" else drawn.zn
            self.note(f"{name}: {count} of {self.resistor_device}, {length:g} um each",
                      f"the {side}-side fold, {self.fold[side]:.3f} V at {corner.name} from the input stage's fold "
                      "rule, across the resistor at the bias current that reaches it; the one-finger replica on it "
                      f"holds the {side}-pair's folding nodes there",
                      f"{self.ohms(corner)[side] / 1e3:.1f} kOhm drawn, {got:.3f} V realised")

    def run(self):
        self.size_devices()
        self.size_resistors()
        return self

    def cell(self):
        groups = groups_of(((name, *entry) for name, entry in TOPOLOGY.items()), self.units, self.fingers)
        resistors = [Resistor(name, self.resistor_device, *self.drawn[side], a, b, "vss")
                     for name, (a, b, side) in RESISTORS.items()]
        return Cell("summation", list(PORTS), groups, "lerailsizer size", resistors)


def pair_margins(stage, points, nodes):
    """Drain-source voltage beyond saturation of each pair device, in volts."""
    vcm = points["vcm"]
    found = {}
    for name, drain in (("N1", "n1d"), ("N2", "n2d")):
        vs = points["vs_n"]
        vds = nodes[drain] - vs
        found[name] = vds - stage.dev[name].vdsat(vcm - vs, vds, vs)
    for name, drain in (("P1", "p1d"), ("P2", "p2d")):
        vs = points["vs_p"]
        vsd = vs - nodes[drain]
        found[name] = vsd - stage.dev[name].vdsat(vs - vcm, vsd)
    return found


def operating_point(sizing, corner, out_level=None, vcm=None):
    """The summation model, the input stage and their solved points at every common mode of the grid, or of the
    points given, with the summation node at one level or at one a point."""
    vcm = grid(corner.vdd) if vcm is None else np.asarray(vcm, float)
    model = sizing.model(corner, out_level=out_level)
    folds = (corner.vdd - model.zp, model.zn)
    for _ in range(REFOLDS):
        stage = sizing.stage(corner, folds)
        points, nodes = model.solve(stage, vcm)
        folds = (float(np.median(corner.vdd - (nodes["n1d"] + nodes["n2d"]) / 2)),
                 float(np.median((nodes["p1d"] + nodes["p2d"]) / 2)))
    return model, stage, points, nodes, folds


def predict_corner(sizing, corner):
    """The first_stage bench's figures at one corner, at its common-mode points."""
    model, stage, points, nodes, folds = operating_point(sizing, corner)
    vcm = points["vcm"]
    gm, gout, lag = model.small_signal(stage, points, nodes, sizing.choices["ugf_mhz"] * 1e6)
    margins = {name: model.margin_of(name, nodes) for name in (*SOURCES, *CASCODES)}
    margins.update(pair_margins(stage, points, nodes))
    currents = {name: model.current_of(name, nodes) for name in SOURCES}
    return {
        "vdd": corner.vdd, "ohms": model.ohms, "fold_n": folds[0], "fold_p": folds[1],
        "received_ua": {"ib_ncas": model.i_ncas * 1e6, "ib_psrc": model.i_psrc * 1e6, "ib_pcas": model.i_pcas * 1e6},
        "vncas": model.vncas, "vpcas": model.vpcas, "vpsrc": model.vpsrc,
        "vcm": vcm.tolist(), "gm_us": (gm * 1e6).tolist(), "input_gm_us": (points["gm"] * 1e6).tolist(),
        "gout_ns": (gout * 1e9).tolist(), "gain_db": (20 * np.log10(gm / gout)).tolist(),
        "lag_deg": lag.tolist(), "idd_ua": (model.supply(points, nodes) * 1e6).tolist(),
        "nodes": {net: nodes[net].tolist() for net in ("n1d", "n2d", "p1d", "p2d", "m")},
        "margins": {name: values.tolist() for name, values in margins.items()},
        "currents_ua": {name: (values * 1e6).tolist() for name, values in currents.items()},
        "gm_ratio": float(np.max(gm) / np.min(gm)),
    }


def predict(sizing):
    return {corner.name: predict_corner(sizing, corner) for corner in sizing.design.corners}


def number_list(entry, key, name, what):
    """entry[key] as a non-empty list of finite numbers, or a sizing error naming the corner."""
    values = entry.get(key) if isinstance(entry, dict) else None
    if not isinstance(values, list) or not values or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise SizingError(f"at {name} the first stage's {what} is missing or not a list of numbers")
    return values


def common_modes(entry, name, count):
    vcm = number_list(entry, "vcm", name, "common-mode grid")
    if len(vcm) != count:
        raise SizingError(f"at {name} the first stage has {count} figures for {len(vcm)} common-mode points")
    return vcm


def rail_margins(entry, name="a corner"):
    """Least margin beyond saturation of each held device at the rails where the rule holds it, with the rail."""
    margins = entry.get("margins") if isinstance(entry, dict) else None
    if not isinstance(margins, dict):
        raise SizingError(f"at {name} the first stage's prediction has no margins")
    found = {}
    for device, rails in (*SOURCES.items(), *PAIR_RAILS.items()):
        values = number_list(margins, device, name, f"margin of {device}")
        common_modes(entry, name, len(values))
        chosen = {"lower": [(values[0], "lower")], "upper": [(values[-1], "upper")],
                  "both": [(values[0], "lower"), (values[-1], "upper")]}[rails]
        found[device] = min(chosen)
    return found


def worst_of(prediction, figures):
    """The worst (value, corner, detail) over corners, from figures(name, entry) -> (value, detail) of each."""
    if not isinstance(prediction, dict) or not prediction:
        raise SizingError("no summation corner was predicted")
    return min((*figures(name, entry), name) for name, entry in prediction.items())


def check_margins(prediction, least):
    """Refuse a source or pair nearer saturation than least at a rail at some corner, naming the worst."""
    def figures(name, entry):
        value, device, rail = min((margin, device, rail) for device, (margin, rail) in rail_margins(entry, name).items())
        return value, (device, rail)

    value, (device, rail), name = worst_of(prediction, figures)
    if value < least:
        raise SizingError(f"at {name} {device} is {value:.3f} V beyond saturation at the {rail} rail, "
                          f"less than sat_margin_v = {least} V")
    return value, device, name


def least_of(prediction, key):
    """The least figure over corners and common modes, as (value, corner)."""
    def figures(name, entry):
        values = number_list(entry, key, name, key)
        vcm = common_modes(entry, name, len(values))
        index = int(np.argmin(values))
        return values[index], vcm[index]

    value, _, name = worst_of(prediction, figures)
    return value, name


def check_least(prediction, key, limit, rule, unit):
    """Refuse a figure below limit at some corner and common mode, naming the worst."""
    def figures(name, entry):
        values = number_list(entry, key, name, key)
        vcm = common_modes(entry, name, len(values))
        index = int(np.argmin(values))
        return values[index], vcm[index]

    value, vcm, name = worst_of(prediction, figures)
    if value < limit:
        raise SizingError(f"at {name} the first stage's {key} is {value:.3f} {unit} at Vcm = {vcm:.2f} V, "
                          f"below {rule} = {limit:g} {unit}")
    return value, name


def check_greatest(prediction, key, limit, rule, unit):
    """Refuse a figure above limit at some corner and common mode, naming the worst."""
    def figures(name, entry):
        values = number_list(entry, key, name, key)
        vcm = common_modes(entry, name, len(values))
        index = int(np.argmax(values))
        return -values[index], vcm[index]

    value, vcm, name = worst_of(prediction, figures)
    if -value > limit:
        raise SizingError(f"at {name} the first stage's {key} is {-value:.3f} {unit} at Vcm = {vcm:.2f} V, "
                          f"above {rule} = {limit:g} {unit}")
    return -value, name


def check_cascodes(prediction, least):
    """Refuse a cascode nearer saturation than least anywhere at some corner, naming the worst."""
    def figures(name, entry):
        margins = entry.get("margins") if isinstance(entry, dict) else None
        if not isinstance(margins, dict):
            raise SizingError(f"at {name} the first stage's prediction has no margins")
        found = []
        for device in CASCODES:
            values = number_list(margins, device, name, f"margin of {device}")
            vcm = common_modes(entry, name, len(values))
            index = int(np.argmin(values))
            found.append((values[index], (device, vcm[index])))
        return min(found)

    value, (device, vcm), name = worst_of(prediction, figures)
    if value < least:
        raise SizingError(f"at {name} the cascode {device} is {value:.3f} V beyond saturation at Vcm = {vcm:.2f} V, "
                          f"less than cascode_margin_v = {least} V")
    return value, device, name


def report(sizing, prediction, seconds):
    lines = [f"# Sizing report: {sizing.design.name} summation stage", "",
             f"Written by `lerailsizer size` in {seconds:.1f} s from designs/{sizing.design.name}/design.toml, "
             "the gm/ID tables, the resistor tables and the bias cell's and input stage's predictions.", "",
             "| choice | rule | figures |", "|---|---|---|"]
    lines += [f"| {choice} | {rule} | {figures} |" for choice, rule, figures in sizing.record]
    lines += ["", "## Prediction of the first_stage bench", "",
              "gm is the transconductance into the held summation node, the lag that of gm at "
              f"{sizing.choices['ugf_mhz']:g} MHz; margins are beyond saturation, least over the rails where "
              "the rule holds each device.", "",
              "| corner | fold n, p (V) | gm least (uS) | gm greatest (uS) | gm ratio | input-stage gm ratio | "
              "least gain (dB) | greatest lag (deg) | greatest supply (uA) | least source margin (V) | "
              "least pair margin (V) | least cascode margin (V) |", "|---" * 12 + "|"]
    for name, entry in prediction.items():
        margins = rail_margins(entry)
        sources = min((margins[device][0], device) for device in SOURCES)
        pairs = min((margins[device][0], device) for device in PAIR_RAILS)
        cascodes = min((min(entry["margins"][device]), device) for device in CASCODES)
        ratio = max(entry["input_gm_us"]) / min(entry["input_gm_us"])
        lines.append(f"| {name} | {entry['fold_n']:.3f}, {entry['fold_p']:.3f} | {min(entry['gm_us']):.1f} | "
                     f"{max(entry['gm_us']):.1f} | {entry['gm_ratio']:.3f} | {ratio:.3f} | {min(entry['gain_db']):.1f} | "
                     f"{max(entry['lag_deg']):.2f} | {max(entry['idd_ua']):.1f} | {sources[0]:.3f} ({sources[1]}) | "
                     f"{pairs[0]:.3f} ({pairs[1]}) | {cascodes[0]:.3f} ({cascodes[1]}) |")
    lines += ["", "## Bias currents received", "", "| corner | ib_ncas (uA) | ib_psrc (uA) | ib_pcas (uA) | "
              "vncas (V) | VDD - vpcas (V) | VDD - vpsrc (V) |", "|---" * 7 + "|"]
    for name, entry in prediction.items():
        got = entry["received_ua"]
        lines.append(f"| {name} | {got['ib_ncas']:.3f} | {got['ib_psrc']:.3f} | {got['ib_pcas']:.3f} | "
                     f"{entry['vncas']:.3f} | {entry['vdd'] - entry['vpcas']:.3f} | {entry['vdd'] - entry['vpsrc']:.3f} |")
    return "\n".join(lines) + "\n"


def summary(sizing, prediction, design_name):
    shown = [name for name in SUMMARY_CORNERS if name in prediction]
    lines = ["<!-- generated by lerailsizer size -->", "", "# First stage prediction", "",
             f"Predicted by the `lerailsizer size` run of {time.strftime('%Y-%m-%d')} from the gm/ID tables for the "
             "first_stage bench: the bias cell, the "
             f"input stage and the summation stage, with the summation node held at {sizing.choices['out_level_v']:g} V. "
             "gm at the summation node is beside the input stage's own gm at the same common mode, which the "
             "folding nodes pass on less their conductances' share. The sizing report in build/sizing gives every "
             "choice.", "",
             "| corner | gm ratio at the summation node | input stage's gm ratio | least gain (dB) | "
             f"greatest lag at {sizing.choices['ugf_mhz']:g} MHz (deg) |", "|---|---|---|---|---|"]
    for name, entry in prediction.items():
        ratio = max(entry["input_gm_us"]) / min(entry["input_gm_us"])
        lines.append(f"| {name} | {entry['gm_ratio']:.3f} | {ratio:.3f} | {min(entry['gain_db']):.1f} | "
                     f"{max(entry['lag_deg']):.2f} |")
    lines += ["", "## gm curve (uS)", "",
              "| Vcm (V) | " + " | ".join(f"{name} summation | {name} input" for name in shown) + " |",
              "|---" * (2 * len(shown) + 1) + "|"]
    longest = max(len(prediction[name]["vcm"]) for name in shown)
    for index in range(0, longest, 2):
        cells, vcm = [], None
        for name in shown:
            entry = prediction[name]
            if index < len(entry["vcm"]):
                vcm = entry["vcm"][index]
                cells += [f"{entry['gm_us'][index]:.1f}", f"{entry['input_gm_us'][index]:.1f}"]
            else:
                cells += ["", ""]
        lines.append(f"| {vcm:.2f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def size(design, tables, earlier=None):
    """Size the summation stage and predict the first_stage bench at every corner."""
    started = time.time()
    sizing = Sizing(design, tables, earlier).run()
    print("size: summation: devices chosen; predicting every corner", flush=True)
    prediction = predict(sizing)
    choices = sizing.choices
    try:
        worst = check_margins(prediction, choices["sat_margin_v"])
        sizing.note("margins beyond saturation", f"every folding and compensation source and both pairs at least "
                    f"sat_margin_v = {choices['sat_margin_v']} V beyond saturation at the rails where they conduct, "
                    "at every corner", f"least {worst[0]:.3f} V, {worst[1]} at {worst[2]}")
        worst = check_cascodes(prediction, choices["cascode_margin_v"])
        sizing.note("cascode margins", f"P7, P8, N7 and N8 at least cascode_margin_v = {choices['cascode_margin_v']} V "
                    "beyond saturation over the whole common-mode range at every corner",
                    f"least {worst[0]:.3f} V, {worst[1]} at {worst[2]}")
        worst = least_of(prediction, "gain_db")
        sizing.note("first-stage gain", f"reported against gain_least_db = {choices['gain_least_db']:g} dB, the own "
                    "row first_stage_gain at the bench's held level; the output stage's sizing holds the whole gain",
                    f"least {worst[0]:.1f} dB, at {worst[1]}")
        worst = check_greatest(prediction, "lag_deg", choices["lag_limit_deg"], "lag_limit_deg", "deg")
        sizing.note("first-stage lag", f"gm lags at most lag_limit_deg = {choices['lag_limit_deg']:g} deg at "
                    f"ugf_mhz = {choices['ugf_mhz']:g} MHz, the highest unity-gain frequency that the output stage "
                    "will reach, at every corner and common mode", f"greatest {worst[0]:.2f} deg, at {worst[1]}")
    except SizingError as error:
        error.report = report(sizing, prediction, time.time() - started)
        raise
    log = [f"{name}: gm ratio {entry['gm_ratio']:.3f}, least gain {min(entry['gain_db']):.1f} dB, greatest lag "
           f"{max(entry['lag_deg']):.2f} deg" for name, entry in prediction.items()]
    params = {"vsum": (f"{choices['out_level_v']:g}", "summation node held at the output stage's gate voltage, in volts"),
              "fugf": (f"{choices['ugf_mhz']:g}meg", "highest unity-gain frequency, at which the first stage's lag is read")}
    return Sized(sizing.cell(), {"first_stage": prediction}, report(sizing, prediction, time.time() - started),
                 {"first_stage_prediction.md": summary(sizing, prediction, design.name)}, params, log, sizing)
