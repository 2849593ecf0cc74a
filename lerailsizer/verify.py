# Prediction against ngspice on the schematic

import json
import math
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lerailsizer import cells, kit, spec, spice
from lerailsizer.errors import LerailError
from lerailsizer.sizing.run import PARAMS

MISSES = "verify_misses.toml"


def options(parser):
    parser.add_argument("--bench", default="input", help="a bench whose figures the sizer predicts (default input)")
    parser.add_argument("--corner", action="append", help="only these corners (default: every corner)")
    parser.add_argument("--misses", help=f"known misses, relative to the root (default designs/<design>/{MISSES})")
    parser.add_argument("--netlist", help="netlist to simulate (default build/cells/<cell>.spice)")


def header(corner):
    lines = kit.model_lines(corner.process, corner.res, corner.cap)
    lines += [f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    lines += [f".param {name}={value}" for name, value in corner.params.items()]
    return "\n".join(lines) + "\n"


def deck(bench_text, corner, netlist):
    title, _, body = bench_text.partition("\n")
    return f"{title}\n{header(corner)}.include {netlist}\n{body}"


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


def compare(predicted, measured, tolerances):
    """Every point outside its tolerance, as (figure, vcm, predicted, measured, allowed) rows."""
    points, once = measured
    misses = []
    if len(points["vcm_v"]) != len(predicted["vcm"]):
        raise LerailError(f"the bench measured {len(points['vcm_v'])} points where {len(predicted['vcm'])} were predicted")
    for vcm_predicted, vcm in zip(predicted["vcm"], points["vcm_v"]):
        if abs(vcm_predicted - vcm) > 1e-6:
            raise LerailError(f"the bench's common mode {vcm} V differs from the predicted grid ({vcm_predicted} V)")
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


MISS_KEYS = {"bench", "corner", "figure", "reason", "vcm"}
FIGURES = ("gm_us", "idd_ua", "gm_ratio")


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


def command(args):
    started = time.time()
    root = Path(args.root)
    design = spec.load(args.design, root)
    entry, bench_path = cells.bench(args.bench)
    if args.bench not in entry.predicted:
        raise LerailError(f"the sizer predicts no figure of bench {args.bench}")
    cell = entry.name
    text = spice.read_deck(root / bench_path)
    netlist = Path(args.netlist or root / args.build / "cells" / f"{cell}.spice").resolve()
    if not netlist.is_file():
        raise LerailError(f"{netlist} is missing; run 'lerailsizer views' first")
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

    folder = root / args.build / "verify" / args.bench
    jobs = [(text, corner, str(netlist), str(folder / corner.name)) for corner in corners]
    results, lines = {}, []
    with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(jobs)))) as pool:
        for name, output in pool.map(simulate, jobs):
            measured = read_points(output)
            results[name] = compare(prediction[name], measured, design.tolerances)
            ratio = measured[1]["gm_ratio"]
            worst_gm = max(abs(g - m) / m for g, m in zip(prediction[name]["gm_us"], measured[0]["gm_us"]))
            worst_idd = max(abs(g - m) / m for g, m in zip(prediction[name]["idd_ua"], measured[0]["idd_ua"]))
            lines.append(f"| {name} | {prediction[name]['gm_ratio']:.3f} | {ratio:.3f} | {worst_gm:.1%} | {worst_idd:.1%} | {len(results[name])} |")
            print(f"verify: {name}: gm ratio {prediction[name]['gm_ratio']:.3f} predicted, {ratio:.3f} simulated; "
                  f"{len(results[name])} points outside tolerance", flush=True)

    unlisted, passing = judge(args.bench, results, listed)
    report = [f"# Prediction against ngspice: {args.bench} bench", "",
              f"`lerailsizer verify` on {netlist.name}, {time.time() - started:.0f} s.", "",
              "| corner | gm ratio predicted | gm ratio simulated | worst gm error | worst supply current error | points outside tolerance |",
              "|---|---|---|---|---|---|", *lines, ""]
    for corner, figure, vcm, guess, value, allowed in unlisted:
        report.append(f"- unlisted miss: {corner} {figure} at {vcm} V: predicted {guess:.4g}, simulated {value:.4g}, allowed {allowed:.3g}")
    for key, reason in passing:
        report.append(f"- listed miss now passes: {key} ({reason})")
    (root / args.build / "verify").mkdir(parents=True, exist_ok=True)
    (root / args.build / "verify" / f"{args.bench}.md").write_text("\n".join(report) + "\n")
    for line in report[6:]:
        print(f"verify: {line}")
    if unlisted or passing:
        raise LerailError(f"{len(unlisted)} unlisted misses and {len(passing)} listed misses that now pass; "
                          f"see {args.build}/verify/{args.bench}.md")
    print(f"verify: {args.bench} within tolerance at {len(results)} corners, listed misses aside")
