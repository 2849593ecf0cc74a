# gm/ID tables

import copy
import hashlib
import json
import os
from pathlib import Path

import numpy as np
import pytest

from lerailsizer import kit as kits
from lerailsizer import spec, spice
from lerailsizer.errors import AxisError, KitError, LerailError, SpiceError
from lerailsizer.gmid import catalogue, library, sweep
from lerailsizer.gmid.table import AXES, DIGEST, QUANTITIES, StorageError, Table, stored

ROOT = spec.ROOT
UNITS = sorted(spec.load().choices["unit"])
CORNERS = ("tt", "ss_cold")
STEP = catalogue.GATE[0][2]

# Slope factor times thermal voltage of the synthetic device, in volts
SLOPE = 0.04

# The points sit on the vds and vsb grid and halfway between vgs grid points, where interpolation is worst.
# Log ID there is off by about step²/8 times its curvature, which is 0.1% for a square law 0.4 V above Vth.
# The worst point seen on the current tables is 0.3% (p_bias at ss_cold), and 1% is still far below a factor of 2.
TOLERANCE = 0.01


# Synthetic tables

def synthetic(vsb_stop=2.0):
    """An exponential device on a coarse grid, with vsb from 0 V to vsb_stop."""
    axes = {
        "vgs": np.round(np.arange(0.0, 3.6 + 1e-9, 0.1), 9),
        "vds": np.round(np.arange(0.0, 3.6 + 1e-9, 0.1), 9),
        "vsb": np.round(np.arange(0.0, vsb_stop + 1e-9, 0.25), 9),
    }
    gate, drain, body = np.meshgrid(axes["vgs"], axes["vds"], axes["vsb"], indexing="ij")
    current = 1e-12 * np.exp((gate - 0.2 * body) / SLOPE) * (1 + 0.05 * drain)
    data = {name: 1e-15 * (1 + gate + drain + body) for name in QUANTITIES}
    data.update(id=current, isub=1e-9 * current, gm=current / SLOPE, gds=0.05 * current, gmb=0.2 * current / SLOPE,
                vth=0.8 + 0.1 * body, vdsat=0.05 + 0.0 * gate)
    meta = {"unit": "synthetic", "corner": "tt", "polarity": "n", "l": 1.0, "w": 1.0}
    return Table(axes, data, meta)


def expected_current(vgs, vds, vsb):
    return 1e-12 * np.exp((vgs - 0.2 * vsb) / SLOPE) * (1 + 0.05 * vds)


# Axis limits (R6)

def test_body_voltage_past_a_two_volt_axis_is_refused():
    print("asking a 0 V to 2 V vsb axis for 2.5 V")
    table = synthetic(vsb_stop=2.0)
    with pytest.raises(AxisError, match=r"vsb = 2\.5 V is outside the vsb axis"):
        table.lookup("id", 1.0, 1.0, 2.5)


@pytest.mark.parametrize("axis, value", [
    ("vgs", -0.001), ("vgs", 3.601),
    ("vds", -0.001), ("vds", 3.601),
    ("vsb", -0.001), ("vsb", 2.001),
])
def test_just_past_each_axis_end_is_refused(axis, value):
    print(f"{axis} = {value} V, just past the end of its axis")
    table = synthetic()
    point = {"vgs": 1.0, "vds": 1.0, "vsb": 1.0, axis: value}
    with pytest.raises(AxisError, match=rf"{axis} = {value:g} V is outside the {axis} axis"):
        table.lookup("id", point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("axis, value", [
    ("vgs", 0.0), ("vgs", 3.6),
    ("vds", 0.0), ("vds", 3.6),
    ("vsb", 0.0), ("vsb", 2.0),
])
def test_exactly_at_each_axis_end_is_looked_up(axis, value):
    print(f"{axis} = {value} V, exactly at the end of its axis")
    table = synthetic()
    point = {"vgs": 1.0, "vds": 1.0, "vsb": 1.0, axis: value}
    found = table.lookup("id", point["vgs"], point["vds"], point["vsb"])
    assert found == pytest.approx(expected_current(**point), rel=1e-9)


def test_array_look_up_names_the_point_outside():
    print("array look-up with one point past the vds axis")
    table = synthetic()
    with pytest.raises(AxisError, match=r"vds = 3\.7 V"):
        table.lookup("gm", 1.0, np.array([0.5, 3.7, 1.0]), 0.0)


# Weak-inversion interpolation

def test_weak_inversion_look_up_is_the_geometric_mean():
    print("look-up halfway between vgs grid points of an exponential table")
    table = synthetic()
    low = expected_current(0.5, 1.0, 0.5)
    high = expected_current(0.6, 1.0, 0.5)
    found = table.lookup("id", 0.55, 1.0, 0.5)
    assert found == pytest.approx(np.sqrt(low * high), rel=1e-9)
    assert abs(found - (low + high) / 2) > 0.5 * found


def test_body_interpolation_is_the_geometric_mean():
    print("look-up halfway between vsb grid points of an exponential table")
    table = synthetic()
    low = expected_current(0.5, 1.0, 0.5)
    high = expected_current(0.5, 1.0, 0.75)
    assert table.lookup("id", 0.5, 1.0, 0.625) == pytest.approx(np.sqrt(low * high), rel=1e-9)


def test_gate_voltage_for_the_geometric_mean_is_halfway():
    print("vgs_for inverts the weak-inversion look-up")
    table = synthetic()
    middle = np.sqrt(expected_current(0.5, 1.0, 0.5) * expected_current(0.6, 1.0, 0.5))
    assert table.vgs_for(middle, 1.0, 0.5) == pytest.approx(0.55, abs=1e-9)


def test_linear_quantity_is_the_arithmetic_mean():
    print("vth halfway between vsb grid points")
    table = synthetic()
    assert table.lookup("vth", 0.5, 1.0, 0.625) == pytest.approx(0.8625, rel=1e-9)


# Tables against ngspice (R11)

@pytest.fixture(scope="module")
def design():
    return spec.load()


@pytest.fixture(scope="module")
def tables(design, tmp_path_factory):
    """Tables of every unit at the tested corners, from build/tables when current, else swept afresh."""
    subset = copy.copy(design)
    subset.limits = dict(design.limits, corner=[entry for entry in design.limits["corner"]
                                                if entry["name"] in CORNERS])
    plans = catalogue.plans(subset, ROOT / "build")
    try:
        found = {(plan.unit, plan.corner.name): stored(plan) for plan in plans}
    except LerailError as error:
        print(f"build/tables holds a refused table: {error}")
        found = {}
    if found and all(table is not None for table in found.values()):
        print(f"reusing {len(plans)} current tables from build/tables")
        return found
    folder = tmp_path_factory.mktemp("gmid")
    print(f"build/tables is missing or stale, sweeping {len(plans)} tables into {folder}")
    plans = sweep.build(subset, folder, jobs=2)
    return {(plan.unit, plan.corner.name): Table.read(plan.stem, plan) for plan in plans}


def bias_points(table):
    """A weak and a strong inversion point at Vds = 1 V, also at Vsb = 1.5 V for the n-channel device."""
    points = []
    for vsb in (0.0, 1.5) if table.polarity == "n" else (0.0,):
        threshold = table.lookup("vth", 1.5, 1.0, vsb)
        for offset in (-0.15, 0.4):
            vgs = (np.floor((threshold + offset) / STEP) + 0.5) * STEP
            points.append((round(float(vgs), 6), 1.0, vsb))
    return points


def operating_points(facts, l, w, corner, points):
    """ID and gm of one finger from an ngspice operating point at each (vgs, vds, vsb)."""
    model = facts["model"]
    n = facts["polarity"] == "n"
    instance = "xn" if n else "xp"
    inner = kits.INNER.format(instance=instance, model=model)
    geometry = catalogue.GEOMETRY.format(a=f"{0.29 * w:.6g}", p=f"{2 * (w + 0.29):.6g}", r=f"{0.29 / w:.6g}")

    # Hang the p-channel source from a 3.6 V rail, unlike the sweep, so a sign slip in either shows
    if n:
        circuit = ["vs s 0 dc 0", "vg g 0 dc 0", "vd d 0 dc 0", f"xn d g s 0 {model} l={l:g} w={w:g} nf=1 {geometry}"]
    else:
        circuit = ["vs s 0 dc 3.6", "vg g 0 dc 0", "vd d 0 dc 0", f"xp d g s s {model} l={l:g} w={w:g} nf=1 {geometry}"]
    control = []
    for index, (vgs, vds, vsb) in enumerate(points):
        source, gate, drain = (vsb, vsb + vgs, vsb + vds) if n else (3.6, 3.6 - vgs, 3.6 - vds)
        control += [f"alter vs dc={source:.6f}", f"alter vg dc={gate:.6f}", f"alter vd dc={drain:.6f}", "op",
                    f"let id{index} = @{inner}[id]", f"let gm{index} = @{inner}[gm]", f"print id{index} gm{index}"]
    deck = "\n".join([f"* operating points of {model} L={l:g} W={w:g} at {corner.name}",
                      *kits.model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
                      *circuit, ".control", *control, ".endc", ".end", ""])

    # Read every figure back, so a point that ngspice did not print fails
    figures = dict(spice.figures(spice.run(deck, name="op")))
    measured = []
    for index in range(len(points)):
        lacking = [name for name in (f"id{index}", f"gm{index}") if name not in figures]
        assert not lacking, f"ngspice printed no {', '.join(lacking)}"
        measured.append({"id": figures[f"id{index}"], "gm": figures[f"gm{index}"]})
    return measured


def disagreements(table, points, measured, tolerance=TOLERANCE):
    """Every (quantity, point, table value, ngspice value) that differs by more than the tolerance."""
    misses = []
    for point, figures in zip(points, measured, strict=True):
        for quantity, expected in figures.items():
            found = table.lookup(quantity, *point)
            if not abs(found - expected) <= tolerance * abs(expected):
                misses.append((quantity, point, found, expected))
    return misses


@pytest.mark.parametrize("corner_name", CORNERS)
@pytest.mark.parametrize("unit", UNITS)
def test_table_matches_an_operating_point(design, tables, unit, corner_name):
    device, facts, l, w = catalogue.units(design)[unit]
    corner = design.corner(corner_name)
    table = tables[unit, corner_name]
    print(f"{unit} ({device}, L = {l:g} um, W = {w:g} um) at {corner_name}")

    # Check the table is keyed by the unit's own finger
    assert (table.meta["model"], table.meta["l"], table.meta["w"], table.meta["corner"]) == \
        (facts["model"], l, w, corner_name)
    assert table.meta["nf"] == 1

    points = bias_points(table)
    measured = operating_points(facts, l, w, corner, points)
    for point, figures in zip(points, measured):
        print(f"  vgs {point[0]:.4f} V, vsb {point[2]:g} V: table ID {table.lookup('id', *point):.5g} A, "
              f"ngspice {figures['id']:.5g} A")
    assert disagreements(table, points, measured) == []

    # Plant a doubled ID, which must miss at every point and leave gm alone
    doubled = Table(table.axes, dict(table.data, id=2 * table.data["id"]), table.meta)
    misses = disagreements(doubled, points, measured)
    assert [miss[0] for miss in misses] == ["id"] * len(points)


def test_n_tables_reach_the_top_rail_in_vsb(tables):
    print("vsb axes of the real tables")
    for (unit, corner), table in tables.items():
        top = 3.6 if table.polarity == "n" else 0.0
        assert table.axes["vsb"][0] == 0.0 and table.axes["vsb"][-1] == pytest.approx(top), f"{unit} at {corner}"
        assert table.axes["vgs"][-1] == pytest.approx(3.6) and table.axes["vds"][-1] == pytest.approx(3.6)

        # Look up the far corner, then just past it
        assert np.isfinite(table.lookup("id", 3.6, 3.6, top))
        with pytest.raises(AxisError, match="vsb = "):
            table.lookup("id", 3.6, 3.6, top + 0.001)


# Bad input

@pytest.fixture
def folder(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    return tables


def empty(folder):
    return not any(folder.rglob("*"))


def test_unknown_device_is_refused(design, folder):
    print("a unit on a device the kit does not have")
    changed = copy.copy(design)
    changed.choices = copy.deepcopy(design.choices)
    changed.choices["unit"]["n_fast"]["device"] = "nfet_g9v9"
    with pytest.raises(KitError, match="unknown device nfet_g9v9"):
        sweep.build(changed, folder.parent, jobs=1)
    assert empty(folder)


def test_missing_kit_is_refused(design, folder):
    print("kit nokit")
    with pytest.raises(KitError, match="kit nokit is not installed"):
        sweep.build(design, folder.parent, jobs=1, kit="nokit")
    with pytest.raises(KitError, match="kit nokit is not installed"):
        kits.model_lines("tt", kit="nokit")
    assert empty(folder)


@pytest.fixture
def plan(design, folder):
    """The short p-channel sweep at tt, storing into the test's own folder."""
    chosen = [plan for plan in catalogue.plans(design, folder.parent)
              if plan.unit == "p_bias" and plan.corner.name == "tt"]
    assert len(chosen) == 1
    return chosen[0]


def test_missing_ngspice_is_refused(design, plan, folder, tmp_path, monkeypatch):
    print("PATH without ngspice")
    bare = tmp_path / "bin"
    bare.mkdir()
    monkeypatch.setenv("PATH", str(bare))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        sweep.build(design, folder.parent, jobs=1)
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        sweep.measure(plan)
    assert empty(folder)


@pytest.fixture(scope="module")
def raw(design, tmp_path_factory):
    """Raw bytes of a real p_bias sweep at tt."""
    work = tmp_path_factory.mktemp("raw")
    chosen = [plan for plan in catalogue.plans(design, work) if plan.unit == "p_bias" and plan.corner.name == "tt"][0]
    print("sweeping p_bias at tt for its raw file")
    spice.run(chosen.deck, folder=work, name="table")
    return (work / "table.raw").read_bytes()


def collect_bytes(data, plan):
    return sweep.collect(sweep.read_raw(data, "test raw"), plan, "test raw")


def test_real_raw_file_is_collected(raw, plan):
    print("collecting the untouched raw file")
    table = collect_bytes(raw, plan)
    assert table.data["id"].shape == tuple(len(table.axes[name]) for name in AXES)


def truncated(data):
    return data[:-1000]


def last_plot_dropped(data):
    return data[:data.rfind(b"Title:")]


def garbage(data):
    return b"\x00\xffnot a raw file\n" * 40


def header_garbled(data):
    return data.replace(b"No. Points:", b"No. Pints:", 1)


def gm_not_a_number(data):
    plot = sweep.read_raw(data)[0]
    column = next(index for index, name in enumerate(plot) if name.endswith("[gm]"))
    start = data.find(b"Binary:\n") + len(b"Binary:\n") + 8 * column
    return data[:start] + b"\xff" * 8 + data[start + 8:]


def no_file(data):
    return None


@pytest.mark.parametrize("spoil, message", [
    (truncated, "data ends early"),
    (last_plot_dropped, "plots, the sweep makes"),
    (garbage, "no binary section"),
    (header_garbled, "lacks a variable or point count"),
    (gm_not_a_number, "gm has points that are not numbers"),
    (no_file, "ngspice wrote no raw file"),
])
def test_unreadable_sweep_output_writes_no_table(raw, plan, folder, monkeypatch, spoil, message):
    print(f"sweep output spoiled by {spoil.__name__}")
    spoiled = spoil(raw)

    # Stand in for ngspice with a run that leaves the spoiled raw file
    def run(deck, folder=None, timeout=600, name="run"):
        if spoiled is not None:
            (Path(folder) / f"{name}.raw").write_bytes(spoiled)
        return ""

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(SpiceError, match=message):
        sweep.measure(plan)
    assert empty(folder)


# Storage

def test_table_round_trips_through_storage(tmp_path):
    print("save and read a synthetic table")
    table = synthetic()

    # Store float32 values, because the tables keep their quantities in float32
    table.data = {name: values.astype(np.float32) for name, values in table.data.items()}
    table.save(tmp_path / "round")
    again = Table.read(tmp_path / "round")
    for name in AXES:
        assert np.array_equal(again.axes[name], table.axes[name])
    for name in QUANTITIES:
        assert np.array_equal(again.data[name], table.data[name])
    assert again.meta == table.meta
    assert sorted(path.name for path in tmp_path.iterdir()) == ["round.json", "round.npz"]


def test_real_table_round_trips_through_storage(tables, tmp_path):
    print("save and read a real table")
    table = tables["n_fast", "tt"]
    table.save(tmp_path / "copy")
    again = Table.read(tmp_path / "copy")
    assert all(np.array_equal(again.axes[name], table.axes[name]) for name in AXES)
    assert all(np.array_equal(again.data[name], table.data[name]) for name in QUANTITIES)
    assert again.meta == table.meta
    assert again.lookup("gm", 1.2345, 1.05, 1.65) == table.lookup("gm", 1.2345, 1.05, 1.65)


def rewrite(stem, change):
    """Change the stored arrays and record their new digest, so that the read reaches the arrays' own checks."""
    with np.load(stem.with_suffix(".npz")) as stored:
        arrays = dict(stored)
    change(arrays)
    np.savez(stem.with_suffix(".npz"), **arrays)
    meta = json.loads(stem.with_suffix(".json").read_text())
    meta[DIGEST] = hashlib.sha256(stem.with_suffix(".npz").read_bytes()).hexdigest()
    stem.with_suffix(".json").write_text(json.dumps(meta))


@pytest.mark.parametrize("name", ["gds", "cgg", "axis_vsb"])
def test_stored_table_lacking_an_array_is_refused(tmp_path, name):
    print(f"stored table without {name}")
    stem = tmp_path / "table"
    synthetic().save(stem)
    rewrite(stem, lambda arrays: arrays.pop(name))
    with pytest.raises(LerailError, match=name):
        Table.read(stem)


@pytest.mark.parametrize("axis", AXES)
def test_stored_table_with_a_falling_axis_is_refused(tmp_path, axis):
    print(f"stored table whose {axis} axis falls once")
    stem = tmp_path / "table"
    synthetic().save(stem)

    def swap(arrays):
        grid = arrays[f"axis_{axis}"].copy()
        grid[[1, 2]] = grid[[2, 1]]
        arrays[f"axis_{axis}"] = grid

    rewrite(stem, swap)
    with pytest.raises(LerailError, match=f"axis {axis} is not a rising"):
        Table.read(stem)


def test_stored_table_with_a_repeated_axis_value_is_refused(tmp_path):
    print("stored table whose vds axis repeats a value")
    stem = tmp_path / "table"
    synthetic().save(stem)

    def repeat(arrays):
        grid = arrays["axis_vds"].copy()
        grid[3] = grid[2]
        arrays["axis_vds"] = grid

    rewrite(stem, repeat)
    with pytest.raises(LerailError, match="axis vds is not a rising"):
        Table.read(stem)


def half_npz(stem):
    path = stem.with_suffix(".npz")
    path.write_bytes(path.read_bytes()[:path.stat().st_size // 2])


def empty_npz(stem):
    stem.with_suffix(".npz").write_bytes(b"")


def garbled_json(stem):
    stem.with_suffix(".json").write_text('{"unit": ')


def no_json(stem):
    stem.with_suffix(".json").unlink()


@pytest.mark.parametrize("spoil", [half_npz, empty_npz, garbled_json, no_json])
def test_unreadable_stored_table_is_refused(tmp_path, spoil):
    print(f"stored table spoiled by {spoil.__name__}")
    stem = tmp_path / "table"
    synthetic().save(stem)
    spoil(stem)
    with pytest.raises(LerailError, match="cannot be read"):
        Table.read(stem)


# Values that are not numbers

@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("quantity", ["id", "cgg"])
def test_table_with_a_value_that_is_not_a_number_is_refused(quantity, value):
    print(f"{quantity} set to {value} at one point")
    table = synthetic()
    spoiled = table.data[quantity].copy()
    spoiled[3, 4, 1] = value
    with pytest.raises(LerailError, match=rf"table synthetic at tt: {quantity} is not a finite number at 1 of"):
        Table(table.axes, dict(table.data, **{quantity: spoiled}), table.meta)


def test_table_with_every_value_a_number_is_taken():
    print("the same table without a spoiled point")
    table = synthetic()
    assert Table(table.axes, dict(table.data), table.meta).lookup("id", 1.0, 1.0, 0.0) > 0


def test_stored_table_with_a_value_that_is_not_a_number_is_refused(tmp_path):
    print("stored table with one gds value set to NaN")
    stem = tmp_path / "table"
    synthetic().save(stem)

    def spoil(arrays):
        values = arrays["gds"].copy()
        values[0, 0, 0] = np.nan
        arrays["gds"] = values

    rewrite(stem, spoil)
    with pytest.raises(LerailError, match="synthetic at tt: gds is not a finite number"):
        Table.read(stem)


def test_stored_axis_that_is_not_a_number_is_refused(tmp_path):
    print("stored table with one vds axis value set to NaN")
    stem = tmp_path / "table"
    synthetic().save(stem)

    def spoil(arrays):
        grid = arrays["axis_vds"].copy()
        grid[5] = np.nan
        arrays["axis_vds"] = grid

    rewrite(stem, spoil)
    with pytest.raises(LerailError, match="axis vds is not a rising"):
        Table.read(stem)


def test_stored_array_of_text_is_refused(tmp_path):
    print("stored table whose vth is an array of text")
    stem = tmp_path / "table"
    synthetic().save(stem)
    rewrite(stem, lambda arrays: arrays.update(vth=arrays["vth"].astype(str)))
    with pytest.raises(LerailError, match="vth is not an array of numbers"):
        Table.read(stem)


# Stored tables against their plans

@pytest.fixture
def small(design):
    """The design cut down to p_bias at tt, so that it has exactly one gm/ID plan."""
    changed = copy.copy(design)
    changed.choices = dict(design.choices, unit={"p_bias": design.choices["unit"]["p_bias"]})
    changed.limits = dict(design.limits, corner=[entry for entry in design.limits["corner"] if entry["name"] == "tt"])
    return changed


@pytest.fixture
def small_plan(small, folder):
    found = catalogue.plans(small, folder.parent)
    assert [plan.label for plan in found] == ["p_bias tt"]
    return found[0]


def plant(plan, **changes):
    """A synthetic table stored for a plan, with the plan's own meta except where changed."""
    table = synthetic()
    table.meta = {**table.meta, **plan.expected(), **changes}
    plan.stem.parent.mkdir(parents=True, exist_ok=True)
    table.save(plan.stem)
    return table


def test_planted_table_matches_its_plan(small_plan):
    print("synthetic table stored with the plan's meta")
    plant(small_plan)
    assert stored(small_plan) is not None
    assert Table.read(small_plan.stem, small_plan).meta["unit"] == "p_bias"


@pytest.mark.parametrize("name, value", [
    ("unit", "n_bias"), ("corner", "ss_cold"), ("device", "nfet_g5v0d10v5"), ("l", 2.505), ("w", 19.995),
])
def test_stored_table_that_disagrees_with_its_plan_is_refused(small, small_plan, folder, name, value):
    print(f"stored table of p_bias at tt with {name} = {value!r}")
    plant(small_plan, **{name: value})
    with pytest.raises(LerailError, match=rf"disagrees with its plan in {name} \(stored {name} {value!r}\)"):
        Table.read(small_plan.stem, small_plan)
    with pytest.raises(LerailError, match=f"disagrees with its plan in {name}"):
        library.load(small, folder.parent)


def test_stored_table_under_another_key_is_refused(small, small_plan, folder):
    print("stored table of p_bias at tt whose key names another deck")
    plant(small_plan, key=dict(small_plan.key, deck="0" * 64))
    with pytest.raises(LerailError, match=r"disagrees with its plan in key$"):
        Table.read(small_plan.stem, small_plan)
    assert not small_plan.current() and stored(small_plan) is None
    with pytest.raises(LerailError, match="missing or out of date; run `python -m lerailsizer characterise`"):
        library.load(small, folder.parent)


def test_missing_table_is_refused_on_load(small, folder):
    print("no stored table")
    with pytest.raises(LerailError, match="p_bias at tt is missing or out of date; run `python -m lerailsizer "
                                          "characterise`"):
        library.load(small, folder.parent)
    assert empty(folder)


def test_stored_value_that_is_not_a_number_is_refused_on_load(small, small_plan, folder):
    print("current stored table with one NaN, which load refuses without sweeping")
    plant(small_plan)
    rewrite(small_plan.stem, lambda arrays: arrays["gm"].__setitem__((0, 0, 0), np.nan))
    before = small_plan.stem.with_suffix(".npz").read_bytes()
    with pytest.raises(LerailError, match="p_bias at tt: gm is not a finite number"):
        library.load(small, folder.parent)
    assert small_plan.stem.with_suffix(".npz").read_bytes() == before


# Damaged tables

def not_a_zip(stem):
    stem.with_suffix(".npz").write_bytes(b"not a zip archive\n" * 20)


def gm_dropped(stem):
    rewrite(stem, lambda arrays: arrays.pop("gm"))


@pytest.mark.parametrize("spoil", [half_npz, not_a_zip, gm_dropped, garbled_json])
def test_damaged_table_is_refused_as_damaged(small_plan, spoil):
    print(f"stored table spoiled by {spoil.__name__}")
    plant(small_plan)
    spoil(small_plan.stem)
    with pytest.raises(StorageError, match="cannot be read"):
        stored(small_plan)


def real(table):
    return np.array_equal(table.axes["vgs"], catalogue.gate_grid()) and table.axes["vsb"].tolist() == [0.0]


@pytest.mark.parametrize("spoil", [half_npz, not_a_zip, gm_dropped, garbled_json])
def test_damaged_table_is_swept_again_on_load(small, small_plan, folder, capsys, spoil):
    print(f"load with the stored table spoiled by {spoil.__name__}")
    plant(small_plan)
    spoil(small_plan.stem)
    tables = library.load(small, folder.parent)
    printed = capsys.readouterr().out
    assert "gm/ID table p_bias tt is damaged, sweeping it again" in printed
    assert real(tables["p_bias", "tt"])
    assert real(Table.read(small_plan.stem, small_plan))


@pytest.mark.parametrize("spoil", [half_npz, "nan"])
def test_characterise_sweeps_a_refused_table_again(small, small_plan, folder, capsys, spoil):
    print(f"characterise with the stored table spoiled by {getattr(spoil, '__name__', spoil)}")
    plant(small_plan)
    if spoil == "nan":
        rewrite(small_plan.stem, lambda arrays: arrays["cgg"].__setitem__((1, 1, 1), np.nan))
    else:
        spoil(small_plan.stem)
    sweep.build(small, folder.parent, jobs=1)
    printed = capsys.readouterr().out
    assert "p_bias tt is refused and will be swept again" in printed
    assert "0 of 1 gm/ID tables" in printed
    assert real(stored(small_plan))


# Crash during save

def test_characterise_removes_what_a_killed_save_left(small, small_plan, folder, capsys):
    print("characterise with a .part file that a killed save left beside a current table")
    plant(small_plan)
    leftover = small_plan.stem.with_name(f".{small_plan.stem.name}.npz.4242.0badcafe.part")
    leftover.write_bytes(b"PK\x03\x04")
    sweep.build(small, folder.parent, jobs=1)
    assert "removing" in capsys.readouterr().out
    assert not leftover.exists()
    assert stored(small_plan).meta["unit"] == "p_bias"


def crash_in_arrays(monkeypatch):
    def savez(stream, **arrays):
        stream.write(b"PK\x03\x04 half an archive")
        raise OSError("no space left on device")
    monkeypatch.setattr(np, "savez", savez)
    return OSError


def interrupt_in_arrays(monkeypatch):
    def savez(stream, **arrays):
        stream.write(b"PK\x03\x04")
        raise KeyboardInterrupt
    monkeypatch.setattr(np, "savez", savez)
    return KeyboardInterrupt


def replace_failing(suffix):
    def patch(monkeypatch):
        original = os.replace

        def replace(source, target):
            if str(target).endswith(suffix):
                raise OSError(f"cannot move into {target}")
            return original(source, target)

        monkeypatch.setattr(os, "replace", replace)
        return OSError
    patch.__name__ = f"move_of_{suffix.strip('.')}_failing"
    return patch


def meta_not_serialisable(monkeypatch):
    return TypeError


@pytest.mark.parametrize("crash", [crash_in_arrays, interrupt_in_arrays, replace_failing(".npz"),
                                   replace_failing(".json"), meta_not_serialisable])
@pytest.mark.parametrize("earlier", [True, False])
def test_crash_during_save_leaves_the_earlier_table_or_none(tmp_path, monkeypatch, crash, earlier):
    print(f"save interrupted by {crash.__name__}, {'over an earlier table' if earlier else 'into an empty folder'}")
    stem = tmp_path / "table"
    old = synthetic()
    if earlier:
        old.save(stem)
    new = synthetic()
    new.data = {name: 2 * values for name, values in new.data.items()}
    if crash is meta_not_serialisable:
        new.meta["unit"] = object()
    error = crash(monkeypatch)
    with pytest.raises(error):
        new.save(stem)
    monkeypatch.undo()

    names = sorted(path.name for path in tmp_path.iterdir())
    print(f"  left: {names}")
    assert not [name for name in names if "part" in name]
    assert not ("table.json" in names and "table.npz" not in names)
    if "table.json" in names:
        again = Table.read(stem)
        assert earlier
        assert all(np.array_equal(again.data[name], old.data[name].astype(np.float32)) for name in QUANTITIES)


# Arrays of another table

def test_arrays_swapped_in_from_another_table_are_refused(tmp_path):
    print("the arrays of one stored table copied over those of another")
    first, second = synthetic(), synthetic()
    second.data = {name: 2 * values for name, values in second.data.items()}
    first.save(tmp_path / "first")
    second.save(tmp_path / "second")
    Table.read(tmp_path / "first")
    (tmp_path / "first.npz").write_bytes((tmp_path / "second.npz").read_bytes())
    with pytest.raises(StorageError, match="not the one that its meta records"):
        Table.read(tmp_path / "first")
