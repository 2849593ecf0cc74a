# gm/ID characterisation sweeps

import re
import shutil
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from lerailsizer import kit as kits
from lerailsizer import spec, spice
from lerailsizer.errors import SpiceError
from lerailsizer.gmid import resistor
from lerailsizer.gmid.catalogue import DRAIN, PARAMETERS, body_grid, drain_grid, gate_grid, plans
from lerailsizer.gmid.table import QUANTITIES, Table, stored
from lerailsizer.gmid.table import fresh as table_fresh

VECTOR = re.compile(r"@([^\[\s]+)\[(\w+)\]")


# Raw files

def read_raw(data, source="raw file"):
    """Plots of an ngspice binary raw file, each a dict of vector name to values."""
    plots = []
    position = 0
    while position < len(data):
        start = data.find(b"Binary:\n", position)
        if start < 0:
            raise SpiceError(f"{source}: no binary section after byte {position}")
        try:
            header = data[position:start].decode("ascii").splitlines()
        except UnicodeDecodeError as error:
            raise SpiceError(f"{source}: header is not text") from error
        start += len(b"Binary:\n")
        fields = {}
        names = []
        listing = False
        for line in header:
            if listing:
                words = line.split()
                if len(words) < 3 or words[0] != str(len(names)):
                    raise SpiceError(f"{source}: garbled variable line {line!r}")
                names.append(words[1])
            elif line.startswith("Variables:"):
                listing = True
            elif ":" in line:
                name, value = line.split(":", 1)
                fields[name.strip()] = value.strip()
            elif line.strip():
                raise SpiceError(f"{source}: garbled header line {line!r}")
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError) as error:
            raise SpiceError(f"{source}: header lacks a variable or point count") from error
        if fields.get("Flags") != "real" or count != len(names) or count < 1 or points < 1:
            raise SpiceError(f"{source}: header does not describe real data of {len(names)} vectors")
        size = count * points * 8
        if start + size > len(data):
            raise SpiceError(f"{source}: data ends early, {points} points of {count} vectors announced")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=start).reshape(points, count)
        plots.append({name: values[:, index] for index, name in enumerate(names)})
        position = start + size
    if not plots:
        raise SpiceError(f"{source}: no plots")
    return plots


def collect(plots, plan, source="raw file"):
    """Arrange the plots of one sweep into table arrays, checking every bias against the grid."""
    gates = gate_grid()
    drains = drain_grid()
    bodies = body_grid(plan.polarity)
    inner = kits.INNER.format(instance="xn" if plan.polarity == "n" else "xp", model=plan.model)
    expected = len(bodies) * len(DRAIN)
    if len(plots) != expected:
        raise SpiceError(f"{source}: {len(plots)} plots, the sweep makes {expected}")

    columns = {name: [] for name in ("vgs", "vds", "vsb", "terminal", *PARAMETERS)}
    for body_index in range(len(bodies)):
        segment = []
        for drain_index, (start, stop, step) in enumerate(DRAIN):
            plot = plots[body_index * len(DRAIN) + drain_index]
            count = int(round((stop - start) / step)) + 1
            found = {}
            for name, values in plot.items():
                match = VECTOR.search(name)
                if match and match[1] == inner:
                    found[match[2]] = values
                elif name in ("v(g)", "v(d)", "v(s)", "i(vd)"):
                    found[name] = values
            lacking = [name for name in ("v(g)", "v(d)", "v(s)", "i(vd)", *PARAMETERS) if name not in found]
            if lacking:
                raise SpiceError(f"{source}: plot lacks {', '.join(lacking)}")
            if len(found["v(g)"]) != len(gates) * count:
                raise SpiceError(f"{source}: plot has {len(found['v(g)'])} points, the sweep makes "
                                 f"{len(gates) * count}")
            segment.append({name: values.reshape(count, len(gates)).T for name, values in found.items()})
        joined = {name: np.concatenate([part[name] for part in segment], axis=1) for name in segment[0]}
        sign = 1.0 if plan.polarity == "n" else -1.0
        columns["vgs"].append(sign * (joined["v(g)"] - joined["v(s)"]))
        columns["vds"].append(sign * (joined["v(d)"] - joined["v(s)"]))
        columns["vsb"].append(joined["v(s)"])
        columns["terminal"].append(-joined["i(vd)"])
        for name in PARAMETERS:
            columns[name].append(joined[name])
    raw = {name: np.stack(parts, axis=2) for name, parts in columns.items() if parts}

    # Check that every point sits where the grid says
    for axis, grid, shape in (("vgs", gates, (-1, 1, 1)), ("vds", drains, (1, -1, 1)), ("vsb", bodies, (1, 1, -1))):
        error = np.max(np.abs(raw[axis] - grid.reshape(shape)))
        if not np.isfinite(error) or error > 1e-6:
            raise SpiceError(f"{source}: {axis} departs from the grid by {error:.3g} V")
    for name in PARAMETERS:
        if not np.all(np.isfinite(raw[name])):
            raise SpiceError(f"{source}: {name} has points that are not numbers")

    # Check the channel and substrate currents against the drain source current to catch a polarity slip.
    # Junction and GIDL leakage reaches tens of nA at 3.6 V, so small currents are skipped.
    large = np.abs(raw["terminal"]) > 1e-6
    mismatch = np.abs(raw["id"] + raw["isub"] - raw["terminal"]) > 0.05 * np.abs(raw["terminal"])
    if np.any(large & mismatch):
        raise SpiceError(f"{source}: the reported drain current departs from the drain source current")

    # Total node capacitances, positive, with overlap and junction parts
    data = {
        "id": raw["id"], "isub": raw["isub"], "gm": raw["gm"], "gds": raw["gds"], "gmb": raw["gmbs"],
        "vth": raw["vth"] if plan.polarity == "n" else np.abs(raw["vth"]),
        "vdsat": raw["vdsat"] if plan.polarity == "n" else np.abs(raw["vdsat"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cgb": -raw["cgb"] + raw["cgbo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "css": raw["css"] + raw["cgso"] + raw["capbs"],
        "cdb": -raw["cdb"] + raw["capbd"],
        "csb": -raw["csb"] + raw["capbs"],
        "ov_gs": raw["cgso"], "ov_gd": raw["cgdo"], "ov_gb": raw["cgbo"], "j_db": raw["capbd"], "j_sb": raw["capbs"],
    }
    data.update({f"c_{row}{column}": raw[f"c{row}{column}"] for row in "gds" for column in "gds"})
    meta = {"generator": "lerailsizer characterise", "unit": plan.unit, "device": plan.device, "model": plan.model,
            "polarity": plan.polarity, "l": plan.l, "w": plan.w, "nf": 1, "corner": plan.corner.name,
            "process": plan.corner.process, "temp": plan.corner.temp, "res": plan.corner.res,
            "cap": plan.corner.cap, "key": plan.key}
    return Table({"vgs": gates, "vds": drains, "vsb": bodies}, {name: data[name] for name in QUANTITIES}, meta)


# Running

def measure(plan):
    """Run one sweep and store its table; returns the wall time in seconds."""
    began = time.monotonic()
    folder = Path(tempfile.mkdtemp(prefix="lerail-gmid-"))
    try:
        spice.run(plan.deck, folder=folder, name="table")
        raw = folder / "table.raw"
        if not raw.is_file():
            raise SpiceError(f"ngspice wrote no raw file for {plan.label}")
        table = collect(read_raw(raw.read_bytes(), f"raw file of {plan.label}"), plan, f"raw file of {plan.label}")
        plan.stem.parent.mkdir(parents=True, exist_ok=True)
        table.save(plan.stem)
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    return time.monotonic() - began


def fresh(plan):
    return table_fresh(plan, stored)


def build(design, build_folder, jobs=1, kit="sky130A", force=False):
    """Sweep every gm/ID table and resistor table that is missing, out of date or damaged; returns the gm/ID plans."""
    spice.ngspice()
    every = plans(design, build_folder, kit)
    segments = resistor.plans(design, build_folder, kit)

    # Remove what a save that was killed outright left behind; nothing reads it
    for leftover in sorted((Path(build_folder) / "tables").rglob(".*.part")):
        print(f"characterise: removing {leftover.name}, left by an interrupted save", flush=True)
        leftover.unlink()
    stale = [plan for plan in every if force or not fresh(plan)]
    stale_segments = [plan for plan in segments if force or not resistor.fresh(plan)]
    print(f"characterise: {len(every) - len(stale)} of {len(every)} gm/ID tables and "
          f"{len(segments) - len(stale_segments)} of {len(segments)} resistor tables current, "
          f"{len(stale) + len(stale_segments)} to run on {jobs} workers", flush=True)
    if not stale and not stale_segments:
        return every

    # Submit the short resistor runs after the long sweeps
    began = time.monotonic()
    work = [(measure, plan) for plan in stale] + [(resistor.measure, plan) for plan in stale_segments]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(function, plan): plan for function, plan in work}
        try:
            for done, future in enumerate(as_completed(futures), 1):
                plan = futures[future]
                seconds = future.result()
                print(f"characterise: {plan.label} swept in {seconds:.1f} s ({done}/{len(work)})", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    print(f"characterise: {len(work)} tables in {time.monotonic() - began:.1f} s", flush=True)
    return every


def options(parser):
    parser.add_argument("--kit", default="sky130A", help="kit under PDK_ROOT (default sky130A)")
    parser.add_argument("--force", action="store_true", help="sweep every table again")


def command(args):
    design = spec.load(args.design, args.root)
    build(design, Path(args.root) / args.build, jobs=args.jobs, kit=args.kit, force=args.force)
    return 0
