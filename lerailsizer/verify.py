# Prediction against ngspice on the schematic

import json
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lerailsizer import cells, kit, spec, spice
from lerailsizer.cells.bias import size as bias_cell
from lerailsizer.cells.output_stage import size as output_cell
from lerailsizer.cells.summation import size as summation_cell
from lerailsizer.errors import LerailError
from lerailsizer.sizing.run import PARAMS

MISSES = "verify_misses.toml"


def options(parser):
    parser.add_argument("--bench", default="input", help="a bench whose figures the sizer predicts (default input)")
    parser.add_argument("--corner", action="append", help="only these corners (default: every corner)")
    parser.add_argument("--misses", help=f"known misses, relative to the root (default designs/<design>/{MISSES})")
    parser.add_argument("--netlist", help="netlist to simulate (default build/cells/<cell>.spice)")
    parser.add_argument("--runs", default="runs", help="folder of the short reports, relative to the root")


def header(corner):
    lines = kit.model_lines(corner.process, corner.res, corner.cap)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def deck(bench_text, corner, netlists):
    """The bench with the corner's header and every cell netlist included after its title."""
    title, _, body = bench_text.partition("\n")
    if isinstance(netlists, (str, Path)):
        netlists = [netlists]
    includes = "".join(f".include {netlist}\n" for netlist in netlists)
    return f"{title}\n{header(corner)}{includes}{body}"


def read_points(output, names=("vcm_v", "idd_ua", "gm_us")):
    """The bench's per-point figures in order, and its once-printed figures."""
    points, once = {name: [] for name in names}, {}
    for name, value in spice.figures(output):
        if name in points:
            points[name].append(value)
        else:
            once[name] = value
    counts = {name: len(values) for name, values in points.items()}
    if len(set(counts.values())) != 1 or not counts[names[0]]:
        raise LerailError(f"the bench printed unequal or no point counts: {counts}")
    return points, once


def simulate(job):
    text, corner, netlist, folder = job
    output = spice.run(deck(text, corner, netlist), folder=folder, name=corner.name)
    return corner.name, output


def same_grid(predicted, points):
    """Refuse a bench whose common-mode points are not the predicted ones."""
    if len(points["vcm_v"]) != len(predicted["vcm"]):
        raise LerailError(f"the bench measured {len(points['vcm_v'])} points where {len(predicted['vcm'])} were predicted")
    for vcm_predicted, vcm in zip(predicted["vcm"], points["vcm_v"]):
        if abs(vcm_predicted - vcm) > 1e-6:
            raise LerailError(f"the bench's common mode {vcm} V differs from the predicted grid ({vcm_predicted} V)")


def compare(predicted, measured, tolerances):
    """Every point outside its tolerance, as (figure, vcm, predicted, measured, allowed) rows."""
    points, once = measured
    misses = []
    same_grid(predicted, points)
    for figure, key in (("gm_us", "gm_us"), ("idd_ua", "idd_ua")):
        tolerance = tolerances[figure]
        for vcm, guess, value in zip(predicted["vcm"], predicted[key], points[figure]):
            allowed = tolerance.get("absolute", 0.0) + tolerance.get("relative", 0.0) * abs(value)
            if not (math.isfinite(value) and abs(guess - value) <= allowed):
                misses.append((figure, round(vcm, 3), guess, value, allowed))
    if "gm_ratio" not in once:
        raise LerailError("the bench printed no gm_ratio")
    allowed = tolerances["gm_ratio"]["absolute"]
    if not abs(predicted["gm_ratio"] - once["gm_ratio"]) <= allowed:
        misses.append(("gm_ratio", None, predicted["gm_ratio"], once["gm_ratio"], allowed))
    return misses


# Bias bench: outputs by the name that the bench prints, and the tolerance of each kind of figure
OUTPUTS = tuple(port.removeprefix("ib_") for port in bias_cell.OUTPUTS)
BIAS_PHASES = ("after the ramp", "after pd falls")
PHASES = len(BIAS_PHASES)
TOLERANCE_OF = {"current": "idd_ua", "startup_us": "settle_us"}


def read_bias(output):
    """The bias bench's figures: each output's currents and start-up times by phase, and its supply currents."""
    found = {}
    for name, value in spice.figures(output):
        found.setdefault(name, []).append(value)
    figures = {"current": {}, "startup_us": {}}
    startups = found.get("startup_us", [])
    if len(startups) != PHASES * len(OUTPUTS):
        raise LerailError(f"the bias bench printed {len(startups)} start-up times where {PHASES * len(OUTPUTS)} "
                          "were expected")
    for index, name in enumerate(OUTPUTS):
        currents = found.get(f"i_{name}_ua", [])
        if len(currents) != PHASES:
            raise LerailError(f"the bias bench printed {len(currents)} currents of output {name}, not {PHASES}")
        figures["current"][name] = currents
        figures["startup_us"][name] = startups[PHASES * index:PHASES * (index + 1)]
    for name in ("idd_ua", "idd_pd_na"):
        if len(found.get(name, [])) != 1:
            raise LerailError(f"the bias bench printed {name} {len(found.get(name, []))} times, not once")
        figures[name] = found[name][0]
    values = [figures["idd_ua"], figures["idd_pd_na"]]
    for group in ("current", "startup_us"):
        for series in figures[group].values():
            values += series
    if not all(math.isfinite(value) for value in values):
        raise LerailError("the bias bench printed a figure that is not a number")
    return figures


def within(guess, value, tolerance):
    allowed = tolerance.get("absolute", 0.0) + tolerance.get("relative", 0.0) * abs(value)
    return abs(guess - value) <= allowed, allowed


def compare_bias(predicted, measured, tolerances):
    """Every figure of the bias bench outside its tolerance, as (figure, phase, predicted, measured, allowed) rows.

    Delivered currents are judged after both the ramp and the restart, the supply current once and the
    start-up time after pd falls, which is the one that the estimate models.
    """
    misses = []
    current = tolerances[TOLERANCE_OF["current"]]
    for name in OUTPUTS:
        guess = predicted["outputs"][f"ib_{name}"]["ua"]
        for phase, value in enumerate(measured["current"][name]):
            good, allowed = within(guess, value, current)
            if not good:
                misses.append((f"i_{name}_ua", phase, guess, value, allowed))
    good, allowed = within(predicted["idd_ua"], measured["idd_ua"], current)
    if not good:
        misses.append(("idd_ua", None, predicted["idd_ua"], measured["idd_ua"], allowed))
    settle = tolerances[TOLERANCE_OF["startup_us"]]
    for name in OUTPUTS:
        value = measured["startup_us"][name][1]
        good, allowed = within(predicted["startup_us"], value, settle)
        if not good:
            misses.append((f"startup_us_{name}", 1, predicted["startup_us"], value, allowed))
    return misses


MISS_KEYS = {"bench", "corner", "figure", "reason", "vcm"}

def known_misses(path, corners=None, benches=None):
    """Listed misses keyed by (bench, corner, figure, vcm); a miss that names no such bench or corner is refused."""
    table = spec.read_toml(path)
    found = {}
    for number, entry in enumerate(table.get("miss", []), 1):
        where = f"{path}: miss {number}"
        for key in ("bench", "corner", "figure", "reason"):
            if key not in entry:
                raise LerailError(f"{where} lacks {key}")
        unknown = sorted(set(entry) - MISS_KEYS)
        if unknown:
            raise LerailError(f"{where} has unknown keys {', '.join(unknown)}")
        if benches is not None and entry["bench"] not in benches:
            raise LerailError(f"{where} names bench {entry['bench']}, which the sizer does not predict")
        if corners is not None and entry["corner"] not in corners:
            raise LerailError(f"{where} names corner {entry['corner']}, which the limits do not hold")
        if entry["figure"] not in FIGURES:
            raise LerailError(f"{where} names figure {entry['figure']}; known: {', '.join(FIGURES)}")
        key = (entry["bench"], entry["corner"], entry["figure"], entry.get("vcm"))
        if key in found:
            raise LerailError(f"{where} lists {key} a second time")
        found[key] = entry["reason"]
    return found


def fresh_params(root, build):
    """Refuse a run whose committed bench parameters are not the ones that the sizer just wrote."""
    committed = Path(root) / "benches" / PARAMS
    built = Path(root) / build / "sizing" / PARAMS
    for path in (committed, built):
        if not path.is_file():
            raise LerailError(f"{path} is missing; run 'lerailsizer size' first")
    if committed.read_text() != built.read_text():
        raise LerailError(f"benches/{PARAMS} differs from {build}/sizing/{PARAMS}, so the benches would run at "
                          f"parameters that the sizer did not choose; copy the built file over the committed one")


def judge(bench, results, listed):
    """Unlisted misses and listed misses that now pass; both fail."""
    unlisted, passing = [], []
    seen = set()
    for corner, misses in results.items():
        for figure, vcm, guess, value, allowed in misses:
            key = (bench, corner, figure, vcm)
            seen.add(key)
            if key not in listed:
                unlisted.append((corner, figure, vcm, guess, value, allowed))
    for key, reason in listed.items():
        if key[0] == bench and key[1] in results and key not in seen:
            passing.append((key, reason))
    return unlisted, passing


def netlists(root, build, design, cell, given=None):
    """The bench's own cell first (or the netlist given for it), then every other cell of the design."""
    found = [Path(given).resolve() if given else (root / build / "cells" / f"{cell}.spice").resolve()]
    choices = spec.read_toml(root / "designs" / design / "design.toml")
    found += [(root / build / "cells" / f"{entry.name}.spice").resolve()
              for entry in cells.of_design(choices, design) if entry.name != cell]
    for path in found:
        if not path.is_file():
            raise LerailError(f"{path} is missing; run 'lerailsizer views' first")
    return found


def input_rows(name, predicted, output, tolerances):
    measured = read_points(output)
    misses = compare(predicted, measured, tolerances)
    ratio = measured[1]["gm_ratio"]
    worst_gm = max(abs(g - m) / m for g, m in zip(predicted["gm_us"], measured[0]["gm_us"]))
    worst_idd = max(abs(g - m) / m for g, m in zip(predicted["idd_ua"], measured[0]["idd_ua"]))
    line = (f"| {name} | {predicted['gm_ratio']:.3f} | {ratio:.3f} | {worst_gm:.1%} | {worst_idd:.1%} | "
            f"{len(misses)} |")
    said = f"gm ratio {predicted['gm_ratio']:.3f} predicted, {ratio:.3f} simulated"
    return misses, line, said


def bias_rows(name, predicted, output, tolerances):
    measured = read_bias(output)
    misses = compare_bias(predicted, measured, tolerances)
    simulated = measured["current"]["input"][1]
    worst = max(abs(predicted["outputs"][f"ib_{port}"]["ua"] - value) / value
                for port in OUTPUTS for value in measured["current"][port])
    startup = max(measured["startup_us"][port][1] for port in OUTPUTS)
    ramp = max(measured["startup_us"][port][0] for port in OUTPUTS)
    line = (f"| {name} | {predicted['outputs']['ib_input']['ua']:.3f} | {simulated:.3f} | {worst:.1%} | "
            f"{predicted['idd_ua']:.2f} | {measured['idd_ua']:.2f} | {predicted['startup_us']:.3f} | {startup:.3f} | "
            f"{ramp:.3f} | {measured['idd_pd_na']:.3f} | {len(misses)} |")
    said = (f"ib_input {predicted['outputs']['ib_input']['ua']:.3f} uA predicted, {simulated:.3f} uA simulated; "
            f"start-up {predicted['startup_us']:.3f} us estimated, {startup:.3f} us simulated")
    return misses, line, said


# First stage bench: per-point figures, and the project's own tolerances for what the locked table lacks
FIRST_STAGE_POINTS = ("vcm_v", "idd_ua", "gm_us", "gout_ns", "gain_db", "lag_deg", "v_n1d", "v_n2d", "v_p1d", "v_p2d")
FOLDING_NODES = ("n1d", "n2d", "p1d", "p2d")
NODE_TOLERANCE_V = 0.02
MARGIN_TOLERANCE_V = 0.03
STEP_TOLERANCE = 0.03
STEP_VOLTS = 1e-3
STEP_CORNER = "tt"


def compare_first_stage(predicted, measured, tolerances):
    """Every point of the first_stage bench outside its tolerance, as (figure, vcm, predicted, measured, allowed)."""
    points, once = measured
    misses = []
    same_grid(predicted, points)
    checks = [("gm_us", predicted["gm_us"], tolerances["gm_us"]), ("gain_db", predicted["gain_db"], tolerances["gain_db"]),
              ("idd_ua", predicted["idd_ua"], tolerances["idd_ua"])]
    checks += [(f"v_{net}", predicted["nodes"][net], {"absolute": NODE_TOLERANCE_V}) for net in FOLDING_NODES]
    for figure, guesses, tolerance in checks:
        for vcm, guess, value in zip(predicted["vcm"], guesses, points[figure]):
            good, allowed = within(guess, value, tolerance)
            if not (math.isfinite(value) and good):
                misses.append((figure, round(vcm, 3), guess, value, allowed))
    if "gm_ratio" not in once:
        raise LerailError("the bench printed no gm_ratio")
    good, allowed = within(predicted["gm_ratio"], once["gm_ratio"], tolerances["gm_ratio"])
    if not good:
        misses.append(("gm_ratio", None, predicted["gm_ratio"], once["gm_ratio"], allowed))
    return misses


# Devices whose margin beyond saturation verify reads on the schematic, by instance and where it is judged
MARGIN_DEVICES = {**{name: ("xsum", rails) for name, rails in summation_cell.SOURCES.items()},
                  **{name: ("xin", rails) for name, rails in summation_cell.PAIR_RAILS.items()},
                  **{name: ("xsum", "all") for name in summation_cell.CASCODES}}
RAIL_POINTS = {"lower": ("lower",), "upper": ("upper",), "both": ("lower", "upper"), "all": ("lower", "middle", "upper")}


def probe_points(vdd):
    """The lower, middle and upper common-mode points of the margin probe, on the bench's grid."""
    middle = round(round(vdd / 2 / 0.05) * 0.05, 6)
    return {"lower": 0.0, "middle": middle, "upper": vdd}


def circuit_of(bench_text):
    """The bench without its control block."""
    start = bench_text.find(".control")
    if start < 0:
        raise LerailError("the bench has no .control block")
    return bench_text[:start]


def margin_deck(bench_text, corner):
    """The first_stage circuit with a control block that prints each held device's vds and vdsat."""
    lines = [".control"]
    for where, vcm in probe_points(corner.vdd).items():
        lines += [f"alter Vcm dc = {vcm:.6f}", "op"]
        for name, (instance, _) in MARGIN_DEVICES.items():
            kind = "nfet" if name.startswith("N") else "pfet"
            inner = f"@m.{instance}.x{name.lower()}_1.msky130_fd_pr__{kind}_g5v0d10v5"
            lines += [f"let margin = abs({inner}[vds]) - abs({inner}[vdsat])",
                      f'echo "margin_{where}_{name} = $&margin"']
    return circuit_of(bench_text) + "\n".join(lines) + "\n.endc\n.end\n"


def read_margins(output):
    """Margins beyond saturation printed by the margin probe, keyed by (point, device)."""
    found = {}
    for name, value in spice.figures(output):
        if name.startswith("margin_"):
            _, where, device = name.split("_", 2)
            found[where, device] = value
    wanted = {(where, device) for device, (_, rails) in MARGIN_DEVICES.items() for where in RAIL_POINTS[rails]}
    lacking = sorted(wanted - set(found))
    if lacking:
        raise LerailError(f"the margin probe printed no margin of {', '.join(f'{d} at {w}' for w, d in lacking)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise LerailError("the margin probe printed a margin that is not a number")
    return found


def margin_errors(predicted, measured, vdd):
    """(device, vcm, predicted, simulated) of every held device at each probe point where it is judged."""
    index = {"lower": 0, "upper": len(predicted["vcm"]) - 1}
    middle = probe_points(vdd)["middle"]
    index["middle"] = min(range(len(predicted["vcm"])), key=lambda k: abs(predicted["vcm"][k] - middle))
    return [(device, round(predicted["vcm"][index[where]], 3), predicted["margins"][device][index[where]],
             measured[where, device])
            for device, (_, rails) in MARGIN_DEVICES.items() for where in RAIL_POINTS[rails]]


def compare_margins(predicted, measured, vdd, tolerance=MARGIN_TOLERANCE_V):
    """Every held device whose predicted margin is off the schematic's by more than tolerance volts."""
    return [(f"margin_{device}", vcm, guess, value, tolerance)
            for device, vcm, guess, value in margin_errors(predicted, measured, vdd)
            if not abs(guess - value) <= tolerance]


def step_deck(bench_text, corner):
    """The first_stage circuit with a DC step of the differential input at the probe points."""
    lines = [".control"]
    half = STEP_VOLTS / 2
    for where, vcm in probe_points(corner.vdd).items():
        lines += [f"alter Vcm dc = {vcm:.6f}"]
        for sign, label in ((1, "up"), (-1, "down")):
            lines += [f"alter Vip dc = {sign * half:.6g}", f"alter Vin dc = {-sign * half:.6g}", "op",
                      "let drawn = -i(Vout)", f'echo "step_{where}_{label} = $&drawn"']
    return circuit_of(bench_text) + "\n".join(lines) + "\n.endc\n.end\n"


def read_steps(output, volts=STEP_VOLTS):
    """gm from the DC step at each probe point: the change of the current drawn from the held node per volt."""
    found = dict(spice.figures(output))
    steps = {}
    for where in ("lower", "middle", "upper"):
        try:
            up, down = found[f"step_{where}_up"], found[f"step_{where}_down"]
        except KeyError as error:
            raise LerailError(f"the step run printed no current at the {where} point: {error}") from error
        if not (math.isfinite(up) and math.isfinite(down)):
            raise LerailError(f"the step run's current at the {where} point is not a number")
        steps[where] = (up - down) / (2 * volts)
    return steps


def compare_steps(ac, steps, tolerance=STEP_TOLERANCE):
    """Every probe point whose AC gm (in S) differs from the DC step's by more than the relative tolerance.

    A swapped sense gives the two figures opposite signs and a factor of 2 a 50% or 100% error, so both fail.
    """
    misses = []
    for where in ("lower", "middle", "upper"):
        if where not in ac or where not in steps:
            raise LerailError(f"no AC or step gm at the {where} point")
        value, guess = steps[where], ac[where]
        if not (math.isfinite(value) and math.isfinite(guess)):
            raise LerailError(f"the AC or step gm at the {where} point is not a number")
        if value <= 0 or not abs(guess - value) <= tolerance * abs(value):
            misses.append((f"step_gm_{where}", where, guess, value, tolerance * abs(value)))
    return misses


def first_stage_rows(name, predicted, output, tolerances):
    measured = read_points(output, FIRST_STAGE_POINTS)
    misses = compare_first_stage(predicted, measured, tolerances)
    points, once = measured
    worst_gm = max(abs(g - m) / m for g, m in zip(predicted["gm_us"], points["gm_us"]))
    worst_gain = max(abs(g - m) for g, m in zip(predicted["gain_db"], points["gain_db"]))
    worst_idd = max(abs(g - m) / m for g, m in zip(predicted["idd_ua"], points["idd_ua"]))
    worst_node = max(abs(g - m) for net in FOLDING_NODES for g, m in zip(predicted["nodes"][net], points[f"v_{net}"]))
    line = (f"| {name} | {predicted['gm_ratio']:.3f} | {once['gm_ratio']:.3f} | {worst_gm:.1%} | "
            f"{min(predicted['gain_db']):.1f} | {min(points['gain_db']):.1f} | {worst_gain:.2f} | "
            f"{max(predicted['lag_deg']):.2f} | {max(points['lag_deg']):.2f} | {worst_idd:.1%} | "
            f"{worst_node * 1e3:.1f} | {len(misses)} |")
    said = (f"gm ratio {predicted['gm_ratio']:.3f} predicted, {once['gm_ratio']:.3f} simulated; least gain "
            f"{min(predicted['gain_db']):.1f} dB predicted, {min(points['gain_db']):.1f} dB simulated")
    return misses, line, said


# ac bench: the servo pass's figures at every common-mode point, and the follower pass's margins; the
# follower bench checks those margins at one corner
AC_POINTS = ("vcm_v", "idd_ua", "gain_db", "ugf_mhz")
AC_FIGURES = ("gain_db", "ugf_mhz", "idd_ua")
FOLLOWER_POINT = ("follow_v", "follow_err_mv")
FOLLOWER_DECK = "benches/follower.sp"
FOLLOWER_FIGURES = ("gain_db", "ugf_mhz", "pm_deg")
PROBE_TOLERANCE_DEG = 3.0
PROBE_CORNER = "tt"
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_follower(output, figures=("pm_deg",)):
    """The follower pass's points in order: follow_v, follow_err_mv and each figure, None where it did not hold.

    follow_v starts a point, follow_err_mv follows it, and the figures come after it in their order, all of them
    or none. Any other order, a line of these names that does not read as a number, or no held point fails.
    """
    names = (*FOLLOWER_POINT, *figures)
    line_of = re.compile(rf"^\s*({'|'.join(names)})\s*=(.*)$")
    found = {name: [] for name in names}
    due = ("follow_v",)
    for number, line in enumerate(output.splitlines(), 1):
        match = line_of.match(line)
        if not match:
            continue
        name, text = match[1], match[2].strip()
        if not NUMBER.fullmatch(text):
            raise LerailError(f"line {number} of the follower pass does not read as a number: {line.strip()!r}")
        value = float(text)
        if not math.isfinite(value):
            raise LerailError(f"line {number} of the follower pass is not a finite number: {line.strip()!r}")
        if name not in due:
            if not found["follow_v"]:
                raise LerailError(f"the follower pass printed {name} before any follow_v (line {number})")
            where = found["follow_v"][-1]
            if name != "follow_v" and found[name][-1] is not None:
                raise LerailError(f"the follower pass printed {name} twice at follow_v = {where} (line {number})")
            raise LerailError(f"the follower pass printed {name} where {' or '.join(due)} was due, at follow_v = "
                              f"{where} (line {number})")
        if name == "follow_v":
            for series in found.values():
                series.append(None)
        found[name][-1] = value
        if name == "follow_v":
            due = ("follow_err_mv",)
        elif name == "follow_err_mv":
            due = ("follow_v", figures[0]) if figures else ("follow_v",)
        else:
            following = names.index(name) + 1
            due = (names[following],) if following < len(names) else ("follow_v",)
    if not found["follow_v"]:
        raise LerailError("the bench printed no follower point")
    if len(due) == 1 and due[0] != "follow_v":
        raise LerailError(f"the follower pass ends without {due[0]} at follow_v = {found['follow_v'][-1]}")
    if figures and all(value is None for value in found[figures[-1]]):
        raise LerailError("the follower held its input at no point")
    return found


def read_ac(output):
    """The ac bench's servo-pass points, its once-printed figures and its follower pass."""
    points, once = read_points(output, AC_POINTS)
    follower = read_follower(output)
    return points, {name: value for name, value in once.items() if name not in follower}, follower


def same_follower_grid(guesses, values, what="the bench's"):
    """Refuse follower inputs that are not the predicted ones."""
    if len(values) != len(guesses):
        raise LerailError(f"{what} follower pass has {len(values)} points where {len(guesses)} were predicted")
    for guess, value in zip(guesses, values):
        if abs(guess - value) > 1e-6:
            raise LerailError(f"{what} follower input {value} V differs from the predicted grid ({guess} V)")


def compare_ac(predicted, measured, tolerances):
    """Every point of the ac bench outside its tolerance, as (figure, vcm, predicted, measured, allowed).

    The servo pass is judged on the common-mode grid and the margin on the follower grid, where an input that
    the follower did not hold is a miss whose measured value is nan.
    """
    points, once, follower = measured
    misses = []
    same_grid(predicted, points)
    for figure in AC_FIGURES:
        for name, series in (("predicted", predicted.get(figure)), ("measured", points.get(figure))):
            if not isinstance(series, list) or len(series) != len(predicted["vcm"]):
                raise LerailError(f"the {name} {figure} does not have one figure a common-mode point")
    inputs = predicted.get("follow_v")
    if not isinstance(inputs, list) or not inputs:
        raise LerailError("the prediction has no follower grid (follow_v)")
    same_follower_grid(inputs, follower["follow_v"])
    for figure in ("pm_deg", "pm_no_rc_deg"):
        series = predicted.get(figure)
        if not (isinstance(series, list) and len(series) == len(inputs)
                and all(isinstance(value, (int, float)) for value in series)):
            raise LerailError(f"the predicted {figure} does not have one number a follower input")
    if len(follower["pm_deg"]) != len(inputs):
        raise LerailError("the measured pm_deg does not have one entry a follower input")

    for figure in AC_FIGURES:
        for vcm, guess, value in zip(predicted["vcm"], predicted[figure], points[figure]):
            good, allowed = within(guess, value, tolerances[figure])
            if not (math.isfinite(value) and good):
                misses.append((figure, round(vcm, 3), guess, value, allowed))
    tolerance = tolerances["pm_deg"]
    for vcm, guess, value in zip(inputs, predicted["pm_deg"], follower["pm_deg"]):
        if value is None:
            allowed = tolerance.get("absolute", 0.0) + tolerance.get("relative", 0.0) * abs(guess)
            misses.append(("pm_deg", round(vcm, 3), guess, math.nan, allowed))
            continue
        good, allowed = within(guess, value, tolerance)
        if not (math.isfinite(value) and good):
            misses.append(("pm_deg", round(vcm, 3), guess, value, allowed))
    if "gm_ratio" not in once:
        raise LerailError("the bench printed no gm_ratio")
    good, allowed = within(predicted["gm_ratio"], once["gm_ratio"], tolerances["gm_ratio"])
    if not (math.isfinite(once["gm_ratio"]) and good):
        misses.append(("gm_ratio", None, predicted["gm_ratio"], once["gm_ratio"], allowed))
    return misses


def least(values):
    values = [value for value in values if value is not None]
    return min(values) if values else math.nan


def ac_rows(name, predicted, output, tolerances):
    measured = read_ac(output)
    misses = compare_ac(predicted, measured, tolerances)
    points, once, follower = measured
    held = [(guess, value) for guess, value in zip(predicted["pm_deg"], follower["pm_deg"]) if value is not None]
    worst_ugf = max(abs(g - m) / m for g, m in zip(predicted["ugf_mhz"], points["ugf_mhz"]))
    worst_pm = max((abs(g - m) for g, m in held), default=math.nan)
    worst_gain = max(abs(g - m) for g, m in zip(predicted["gain_db"], points["gain_db"]))
    worst_idd = max(abs(g - m) / m for g, m in zip(predicted["idd_ua"], points["idd_ua"]))
    margin, simulated = min(predicted["pm_deg"]), least(follower["pm_deg"])
    count = f"{len(held)} of {len(follower['follow_v'])}"
    line = (f"| {name} | {min(predicted['gain_db']):.1f} | {min(points['gain_db']):.1f} | "
            f"{min(predicted['ugf_mhz']):.2f} | {min(points['ugf_mhz']):.2f} | {margin:.1f} | {simulated:.1f} | "
            f"{count} | {min(predicted['pm_no_rc_deg']):.1f} | {max(predicted['idd_ua']):.1f} | "
            f"{max(points['idd_ua']):.1f} | {predicted['gm_ratio']:.3f} | {once['gm_ratio']:.3f} | "
            f"{worst_gain:.2f} | {worst_ugf:.1%} | {worst_pm:.2f} | {worst_idd:.1%} | {len(misses)} |")
    said = (f"least phase margin {margin:.1f} deg predicted, {simulated:.1f} deg simulated at the {count} follower "
            f"inputs that held; least unity-gain frequency {min(predicted['ugf_mhz']):.2f} MHz predicted, "
            f"{min(points['ugf_mhz']):.2f} MHz simulated")
    return misses, line, said


def follower_pairs(bench, follower):
    """(Vcm, ac bench margin, follower bench margin) at each follower input, None where one bench did not hold it.

    Both benches run the same follower grid, and a follower bench on any other grid is refused.
    """
    same_follower_grid(bench["follow_v"], follower["follow_v"], "the follower bench's")
    return list(zip(follower["follow_v"], bench["pm_deg"], follower["pm_deg"]))


def compare_follower(pairs, tolerance=PROBE_TOLERANCE_DEG):
    """A miss at each input held by one bench only, or held by both with margins more than tolerance apart."""
    misses = []
    for vcm, bench_pm, probe_pm in pairs:
        if not all(value is None or math.isfinite(value) for value in (bench_pm, probe_pm)):
            raise LerailError(f"a phase margin at Vcm = {vcm} V is not a number")
        if bench_pm is None and probe_pm is None:
            continue
        if bench_pm is None or probe_pm is None or not abs(bench_pm - probe_pm) <= tolerance:
            misses.append(("follower_pm_deg", round(vcm, 3), math.nan if bench_pm is None else bench_pm,
                           math.nan if probe_pm is None else probe_pm, tolerance))
    return misses


def worst_pair(pairs):
    """The input held by one bench only, or failing that the one whose two margins lie furthest apart."""
    held = [pair for pair in pairs if pair[1] is not None or pair[2] is not None]
    if not held:
        return None
    return max(held, key=lambda pair: math.inf if None in pair[1:] else abs(pair[1] - pair[2]))


def follower_job(text_root, corners, included, folder):
    """The follower bench's run at the probe's corner, or None where that corner is not selected."""
    chosen = [corner for corner in corners if corner.name == PROBE_CORNER]
    if not chosen:
        return None
    corner = chosen[0]
    deck_text = spice.read_deck(Path(text_root) / FOLLOWER_DECK)
    return deck_text, corner, [str(path) for path in included], str(folder / f"{corner.name}_follower")


def ac_follower_probe(corner, outputs, results, output):
    """The follower bench's output at one corner against the ac bench's follower pass there."""
    pairs = follower_pairs(read_ac(outputs[corner.name])[2], read_follower(output, FOLLOWER_FIGURES))
    misses = compare_follower(pairs)
    results[corner.name] += misses
    both = sum(bench_pm is not None and probe_pm is not None for _, bench_pm, probe_pm in pairs)
    one = sum((bench_pm is None) != (probe_pm is None) for _, bench_pm, probe_pm in pairs)
    lines = ["", f"Phase margin of the ac bench's follower pass against the closed follower by double injection "
             f"({FOLLOWER_DECK}) at {corner.name}, at the {len(pairs)} inputs of the follower grid, 0.1 V to "
             f"VDD - 0.1 V in 0.1 V steps, that both benches run (tolerance {PROBE_TOLERANCE_DEG:g} deg): {both} "
             f"held by both benches, {one} by one bench only, {len(misses)} outside tolerance."]
    worst = worst_pair(pairs)
    if worst:
        shown = ["not held" if value is None else f"{value:.2f}" for value in worst[1:]]
        lines += ["", "| worst input (V) | ac bench (deg) | follower bench (deg) |", "|---|---|---|",
                  f"| {worst[0]:.2f} | {shown[0]} | {shown[1]} |"]
    return lines


# Figures that a listed miss may name
FIGURES = ("gm_us", "idd_ua", "gm_ratio", "ugf_mhz", "pm_deg", "follower_pm_deg", *(f"i_{name}_ua" for name in OUTPUTS),
           *(f"startup_us_{name}" for name in OUTPUTS), "gain_db", *(f"v_{net}" for net in FOLDING_NODES),
           *(f"margin_{name}" for name in MARGIN_DEVICES), *(f"step_gm_{where}" for where in ("lower", "middle", "upper")))


BENCHES = {
    "input": (input_rows, "| corner | gm ratio predicted | gm ratio simulated | worst gm error | "
                          "worst supply current error | points outside tolerance |", 6),
    "first_stage": (first_stage_rows, "| corner | gm ratio predicted | gm ratio simulated | worst gm error | "
                                      "least gain predicted (dB) | least gain simulated (dB) | worst gain error (dB) | "
                                      "greatest lag predicted (deg) | greatest lag simulated (deg) | "
                                      "worst supply current error | worst folding-node error (mV) | "
                                      "figures outside tolerance |", 12),
    "ac": (ac_rows, "| corner | least gain predicted (dB) | least gain simulated (dB) | least unity-gain frequency "
                    "predicted (MHz) | simulated (MHz) | least phase margin predicted (deg) | simulated (deg) | "
                    "follower inputs held | phase margin without Rc predicted (deg) | greatest supply predicted (uA) | "
                    "simulated (uA) | gm ratio predicted | simulated | worst gain error (dB) | worst unity-gain "
                    "frequency error | worst phase margin error (deg) | worst supply error | figures outside "
                    "tolerance |", 18),
    "bias": (bias_rows, "| corner | ib_input predicted (uA) | ib_input simulated (uA) | worst output current error | "
                        "supply predicted (uA) | supply simulated (uA) | start-up estimated (us) | "
                        "start-up simulated, slowest output (us) | after the ramp (us) | pd asserted (nA) | "
                        "figures outside tolerance |", 11),
}


def first_stage_probes(pool, text, corners, included, folder, prediction, outputs, results):
    """Margins beyond saturation at every corner and the DC-step gm at one corner, on the schematic; their
    misses join the corner's, and the lines say what was found."""
    netlists = [str(path) for path in included]
    jobs = [(margin_deck(text, corner), corner, netlists, str(folder / f"{corner.name}_margins")) for corner in corners]
    lines = ["", "Margins beyond saturation of the held devices on the schematic, at Vcm = 0 V, mid-range and VDD "
             f"(tolerance {MARGIN_TOLERANCE_V * 1e3:.0f} mV):", ""]
    for (name, output), corner in zip(pool.map(simulate, jobs), corners):
        measured = read_margins(output)
        misses = compare_margins(prediction[name], measured, corner.vdd)
        results[name] += misses
        worst = max(abs(guess - value) for _, _, guess, value in margin_errors(prediction[name], measured, corner.vdd))
        least = min(measured.values())
        lines.append(f"- {name}: least margin {least:.3f} V on the schematic, worst prediction error "
                     f"{worst * 1e3:.1f} mV, {len(misses)} outside tolerance")
    chosen = [corner for corner in corners if corner.name == STEP_CORNER]
    if chosen:
        corner = chosen[0]
        output = simulate((step_deck(text, corner), corner, netlists, str(folder / f"{corner.name}_step")))[1]
        steps = read_steps(output)
        points, _ = read_points(outputs[corner.name], FIRST_STAGE_POINTS)
        where = probe_points(corner.vdd)
        ac = {key: points["gm_us"][min(range(len(points["vcm_v"])), key=lambda k: abs(points["vcm_v"][k] - vcm))] * 1e-6
              for key, vcm in where.items()}
        misses = compare_steps(ac, steps)
        results[corner.name] += [(figure, where[key], guess * 1e6, value * 1e6, allowed * 1e6)
                                 for figure, key, guess, value, allowed in misses]
        lines += ["", f"gm at the summation node from the AC run against a DC step of {STEP_VOLTS * 1e3:g} mV "
                  f"either way at {corner.name} (tolerance {STEP_TOLERANCE:.0%}):", "",
                  "| Vcm (V) | AC gm (uS) | DC step gm (uS) |", "|---|---|---|"]
        lines += [f"| {where[key]:.2f} | {ac[key] * 1e6:.2f} | {steps[key] * 1e6:.2f} |" for key in where]
    return lines


# Benches whose comparison is also kept as a short report of the run
RUN_REPORTS = {"bias": "bias_prediction.md", "ac": "ac_prediction.md"}

# Corner of the hand figure of the unity-gain frequency in the ac report
HAND_CORNER = "ss_cold"


def hand_lines(prediction, outputs):
    """The hand figure gm A2 / ((1 + A2) 2 pi Cc) at one corner against the model and the bench, as report lines."""
    if HAND_CORNER not in prediction or HAND_CORNER not in outputs:
        return []
    entry = prediction[HAND_CORNER]
    hand = output_cell.hand_frequency(entry)
    points, _ = read_points(outputs[HAND_CORNER], AC_POINTS)
    return ["", f"At {HAND_CORNER} the least first-stage gm, {min(entry['gm_us']):.1f} uS, gives "
            f"gm A2 / ((1 + A2) 2 pi Cc) = {hand:.2f} MHz by hand, with A2 = {entry['a2']:.2f} and "
            f"Cc = {entry['cc_pf']:.3f} pF. The sizer's model predicts a least unity-gain frequency of "
            f"{min(entry['ugf_mhz']):.2f} MHz there, and the bench gave {min(points['ugf_mhz']):.2f} MHz."]


def run_report(args, shown, lines, columns, heading, results, listed, extra=()):
    """A bench's prediction against ngspice, as a report that names its run."""
    if args.bench == "ac":
        title = "Amplifier: prediction against ngspice"
        about = ("The sizer's prediction of the ac bench, against `lerailsizer verify --bench ac` on {shown} (the "
                 "schematic netlists) at every corner, run on {day}. The gain, the unity-gain frequency and the supply "
                 "current are taken with a DC servo that holds the output at VDD/2, at every common-mode point from "
                 "0 V to VDD, and each is the least (or, for the supply current, the greatest) over those points. "
                 "The phase margin is taken in the unity-gain follower at its own operating point, at every input "
                 "from 0.1 V to VDD - 0.1 V in 0.1 V steps. The follower holds an input where its error lies within "
                 "10 mV of its error at the input nearest VDD/2, which carries its offset, and its loop gain at 1 Hz "
                 "is above 20 dB. The margin is the least over the inputs that the follower holds, their count is "
                 "given, and an input that it does not hold counts as a figure outside tolerance. The errors are "
                 "the worst over the points. The phase margin without Rc is predicted only; the no_rc fault runs "
                 "it on the bench.")
        tolerances = "3 dB for the gain, 15% for the unity-gain frequency, 5 deg for the phase margin, 5% for the "
        tolerances += "supply current and 0.05 for the gm ratio"
    else:
        title = "Bias cell: prediction against ngspice"
        about = ("The sizer's prediction of the bias cell, against `lerailsizer verify --bench {bench}` on {shown} "
                 "(the schematic netlists) at every corner, run on {day}. Currents are the ib_input output into its "
                 "diode load after pd falls; the worst output error is over all five outputs and both phases. The "
                 "start-up time is the slowest output's after pd falls, against the sizer's estimate; the time after "
                 "the ramp is counted from the moment VDD reaches its final value.")
        tolerances = "5% for currents, 30% for the start-up time"
    text = [f"<!-- generated by lerailsizer verify --bench {args.bench} -->", "", f"# {title}", "",
            about.format(bench=args.bench, shown=shown, day=time.strftime('%Y-%m-%d')), "",
            heading, "|---" * columns + "|", *lines, *extra, ""]
    text.append(closing_sentence(args.bench, results, listed, tolerances))
    return "\n".join(text) + "\n"


def closing_sentence(bench, results, listed, tolerances):
    """The report's last sentence: every figure outside its tolerance by corner, and whether it is listed."""
    outside = [(corner, figure, vcm) for corner, misses in results.items() for figure, vcm, *_ in misses]
    if not outside:
        return f"Every figure lay within the locked tolerances: {tolerances}."
    named = []
    for corner, figure, vcm in outside:
        where = f"{figure} at {corner}"
        if vcm is not None:
            where += f" {BIAS_PHASES[vcm]}" if bench == "bias" else f" at {vcm:g} V"
        kind = "listed as a known miss" if (bench, corner, figure, vcm) in listed else "not listed"
        named.append(f"{where} ({kind})")
    count = f"{len(outside)} figure" + (" lies" if len(outside) == 1 else "s lie")
    return f"{count} outside the locked tolerances ({tolerances}): {'; '.join(named)}."


def command(args):
    started = time.time()
    root = Path(args.root)
    design = spec.load(args.design, root)
    entry, bench_path = cells.bench(args.bench)
    if args.bench not in entry.predicted or args.bench not in BENCHES:
        raise LerailError(f"the sizer predicts no figure of bench {args.bench}")
    cell = entry.name
    text = spice.read_deck(root / bench_path)
    included = netlists(root, args.build, args.design, cell, args.netlist)
    prediction_file = root / args.build / "sizing" / "prediction.json"
    if not prediction_file.is_file():
        raise LerailError(f"{prediction_file} is missing; run 'lerailsizer size' first")
    try:
        prediction = json.loads(prediction_file.read_text())[cell][args.bench]
    except (KeyError, ValueError) as error:
        raise LerailError(f"{prediction_file} holds no prediction of bench {args.bench} of {cell}: {error}") from error
    corners = [corner for corner in design.corners if not args.corner or corner.name in args.corner]
    if not corners:
        raise LerailError("no corner was selected")
    fresh_params(root, args.build)
    benches = {name for found in cells.REGISTRY.values() for name in found.predicted}
    listed = known_misses(root / (args.misses or Path("designs") / args.design / MISSES),
                          {corner.name for corner in design.corners}, benches)

    rows, heading, columns = BENCHES[args.bench]
    folder = root / args.build / "verify" / args.bench
    jobs = [(text, corner, [str(path) for path in included], str(folder / corner.name)) for corner in corners]
    results, lines = {}, []
    outputs = {}
    extra = 1 if args.bench == "ac" else 0
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(jobs) + extra))) as pool:
        # The follower bench runs beside the ac bench's corners
        follower = None
        if args.bench == "ac":
            job = follower_job(root, corners, included, folder)
            follower = pool.submit(simulate, job) if job else None
        for name, output in pool.map(simulate, jobs):
            if name not in prediction:
                raise LerailError(f"{prediction_file} holds no prediction of bench {args.bench} at {name}")
            results[name], line, said = rows(name, prediction[name], output, design.tolerances)
            outputs[name] = output
            lines.append(line)
            print(f"verify: {name}: {said}; {len(results[name])} figures outside tolerance", flush=True)
        if args.bench == "first_stage":
            lines += first_stage_probes(pool, text, corners, included, folder, prediction, outputs, results)
        if follower is not None:
            lines += ac_follower_probe(design.corner(PROBE_CORNER), outputs, results, follower.result()[1])

    unlisted, passing = judge(args.bench, results, listed)
    shown = ", ".join(path.name for path in included)
    report = [f"# Prediction against ngspice: {args.bench} bench", "",
              f"`lerailsizer verify --bench {args.bench}` on {shown}, {time.time() - started:.0f} s.", "",
              heading, "|---" * columns + "|", *lines, ""]
    for corner, figure, vcm, guess, value, allowed in unlisted:
        report.append(f"- unlisted miss: {corner} {figure} at {vcm}: predicted {guess:.4g}, simulated {value:.4g}, "
                      f"allowed {allowed:.3g}")
    for key, reason in passing:
        report.append(f"- listed miss now passes: {key} ({reason})")
    (root / args.build / "verify").mkdir(parents=True, exist_ok=True)
    (root / args.build / "verify" / f"{args.bench}.md").write_text("\n".join(report) + "\n")
    if args.bench in RUN_REPORTS:
        runs = root / args.runs
        runs.mkdir(parents=True, exist_ok=True)
        extra = hand_lines(prediction, outputs) if args.bench == "ac" else ()
        (runs / RUN_REPORTS[args.bench]).write_text(run_report(args, shown, lines, columns, heading, results, listed, extra))
    for line in report[6:]:
        print(f"verify: {line}")
    if unlisted or passing:
        raise LerailError(f"{len(unlisted)} unlisted misses and {len(passing)} listed misses that now pass; "
                          f"see {args.build}/verify/{args.bench}.md")
    print(f"verify: {args.bench} within tolerance at {len(results)} corners, listed misses aside")
