# Resistor segments at each corner

import copy
import json

import klayout.db as db
import numpy as np
import pytest

from lerailsizer import kit as kits
from lerailsizer import resistors, spec, spice
from lerailsizer.layout import devices
from lerailsizer.errors import AxisError, LerailError, SpiceError
from lerailsizer.gmid import resistor, sweep
from lerailsizer.gmid.resistor import GRID, LENGTHS, RESIDUAL, Resistor, SegmentTable
from lerailsizer.gmid.table import StorageError

UNIT = "xhigh"
MODEL = "sky130_fd_pr__res_xhigh_po_1p41"

# Figures of a 1.41 um by 20 um resistor from the architecture's section on the specification, in ohms
ARCHITECTURE = {"typ": 29.6e3, "low": 25.1e3, "high": 34.0e3}

# A dropped head moves 3 segments of 5 um by 0.5 % and the ss_cold temperature in place of ss_hot by 0.08 %,
# while the fitted model and the direct run agree within 0.001 %
DIRECT_TOLERANCE = 2e-4

# Typical corners at the ends of the temperature range, beside those of the limits
EXTRA_CORNERS = [
    {"name": "tt_cold", "process": "tt", "vdd": 3.3, "temp": -40},
    {"name": "tt_hot", "process": "tt", "vdd": 3.3, "temp": 85},
]


@pytest.fixture(scope="module")
def design():
    return spec.load()


@pytest.fixture(scope="module")
def widened(design):
    """The design with the typical corner also at -40 C and 85 C."""
    changed = copy.copy(design)
    changed.limits = dict(design.limits, corner=design.limits["corner"] + EXTRA_CORNERS)
    return changed


@pytest.fixture(scope="module")
def model(widened, tmp_path_factory):
    """The resistor unit characterised afresh at every corner of the widened design."""
    build = tmp_path_factory.mktemp("resistor")
    found = resistor.plans(widened, build)
    print(f"characterising {len(found)} resistor corners into {build}")
    for plan in found:
        seconds = resistor.measure(plan)
        print(f"  {plan.label} in {seconds:.1f} s")
    return resistor.load(widened, build)[UNIT]


# Figures of the architecture

@pytest.mark.parametrize("corner", ["tt", "tt_cold", "tt_hot", "sf_cold", "fs_cold", "ss_cold", "ss_hot", "ff_cold",
                                    "ff_hot"])
def test_twenty_micron_resistor_matches_the_architecture(widened, model, corner):
    res = widened.corner(corner).res
    expected = ARCHITECTURE[res]
    table = model.table(corner)
    found = model.value(corner, 1, 20.0)
    print(f"{corner} ({res}): offset {table.offset:.2f} ohm, body {table.per_um:.3f} ohm/um, "
          f"1.41 um x 20 um {found:.1f} ohm against {expected:.0f} ohm")
    assert found == pytest.approx(expected, rel=0.01)


def test_fit_is_close_at_every_corner(model):
    print("worst departure of a segment from its fit")
    for corner, table in model.tables.items():
        print(f"  {corner}: {table.residual:.2e}")
        assert table.residual < RESIDUAL / 10


# Direct run of the segments in series

def direct(corner, segments, length):
    """Resistance of segments in series in ngspice, with 10 mV across each and the substrate at 0 V."""
    return direct_lengths(corner, [length] * segments)


def direct_lengths(corner, lengths):
    """Resistance of segments of the given lengths in series in ngspice."""
    segments = len(lengths)
    bias = 0.01 * segments
    nodes = ["a", *[f"m{index}" for index in range(1, segments)], "0"]
    instances = [f"xr{index} {nodes[index]} {nodes[index + 1]} 0 {MODEL} l={length:g} mult=1 m=1"
                 for index, length in enumerate(lengths)]
    deck = "\n".join([f"* {segments} segments of {MODEL} in series at {corner.name}",
                      *kits.model_lines(corner.process, corner.res, corner.cap), f".temp {corner.temp:g}",
                      f"vin a 0 dc {bias:g}", *instances,
                      ".control", "op", "let current = i(vin)", "print current", ".endc", ".end", ""])
    figures = dict(spice.figures(spice.run(deck, name="series")))
    assert "current" in figures, "ngspice printed no current"
    return bias / -figures["current"]


def test_three_segments_of_five_microns_match_ngspice(design, model):
    corner = design.corner("ss_hot")
    measured = direct(corner, 3, 5.0)
    found = model.value(corner, 3, 5.0)
    print(f"3 x 5 um at ss_hot: model {found:.2f} ohm, ngspice {measured:.2f} ohm, "
          f"{(found - measured) / measured:.2e} apart")
    assert found == pytest.approx(measured, rel=DIRECT_TOLERANCE)

    # Plant each fault, which must miss
    table = model.table("ss_hot")
    planted = {
        "doubled": 2 * found,
        "typical corner": model.value("tt", 3, 5.0),
        "cold corner": model.value("ss_cold", 3, 5.0),
        "no head": 3 * table.per_um * 5.0,
    }
    for fault, value in planted.items():
        print(f"  {fault}: {value:.2f} ohm, {(value - measured) / measured:.2e} apart")
        assert value != pytest.approx(measured, rel=DIRECT_TOLERANCE), fault


def test_drawn_segments_of_the_devices_cell_match_the_model(design, model, tmp_path):
    print("devices cell drawn, its resistor bodies read back from the GDS and run in series in ngspice")
    layout = db.Layout()
    layout.dbu = 0.001
    devices.generate(layout)
    path = tmp_path / "devices.gds"
    layout.write(str(path))
    drawn = resistors.bodies(path, "devices")
    widths = {float(body.width) for body in drawn}
    lengths = [float(body.length) for body in drawn]
    print(f"  {len(drawn)} bodies, widths {widths} um, lengths {lengths} um")
    assert widths == {kits.RESISTORS["res_xhigh_po_1p41"]["w"]}
    corner = design.corner("tt")
    measured = direct_lengths(corner, lengths)
    found = model.value(corner, len(lengths), lengths[0])
    print(f"  tt: model {found:.2f} ohm, ngspice on the drawn segments {measured:.2f} ohm")
    assert len(set(lengths)) == 1
    assert found == pytest.approx(measured, rel=DIRECT_TOLERANCE)


# Inverse

@pytest.mark.parametrize("ohms", [800.0, 2.3e3, 7.4e3, 29.6e3, 1.0e5, 4.5e5])
@pytest.mark.parametrize("corners", ["tt", ("ss_cold", "ff_hot")])
def test_inverse_lies_within_one_grid_step(model, ohms, corners):
    longest = 20.0
    segments, length = model.segments_for(corners, ohms, longest)
    chosen = [corners] if isinstance(corners, str) else list(corners)
    value = np.mean([model.value(corner, segments, length) for corner in chosen])
    step = segments * np.mean([model.table(corner).per_um for corner in chosen]) * GRID
    print(f"{ohms:g} ohm at {corners}: {segments} x {length:g} um gives {value:.2f} ohm, grid step {step:.2f} ohm")
    assert abs(value - ohms) <= step
    assert abs(length / GRID - round(length / GRID)) < 1e-6
    assert kits.RESISTORS["res_xhigh_po_1p41"]["lmin"] <= length <= longest

    # Check that one segment fewer at the longest length falls short
    if segments > 1:
        assert np.mean([model.value(corner, segments - 1, longest) for corner in chosen]) < ohms


def test_inverse_adds_a_segment_just_past_the_longest(model):
    longest = 20.0
    top = model.value("tt", 1, longest)
    print(f"one 20 um segment at tt is {top:.3f} ohm")
    assert model.segments_for("tt", top, longest) == (1, longest)
    assert model.segments_for("tt", top * (1 + 1e-6), longest)[0] == 2


def test_inverse_refuses_a_value_below_the_shortest_segment(model):
    least = kits.RESISTORS["res_xhigh_po_1p41"]["lmin"]
    shortest = model.value("tt", 1, least)
    just_under = model.value("tt", 1, least - GRID)
    print(f"one {least} um segment at tt is {shortest:.3f} ohm, one {least - GRID:g} um segment {just_under:.3f} ohm")
    assert model.segments_for("tt", shortest, 20.0) == (1, least)
    for ohms in (just_under, model.value("tt", 1, LENGTHS[0])):
        with pytest.raises(LerailError, match="shorter than the shortest drawable and characterised length"):
            model.segments_for("tt", ohms, 20.0)


@pytest.mark.parametrize("ohms", [0.0, -1.0, float("nan"), float("inf")])
def test_inverse_refuses_a_value_that_is_not_a_resistance(model, ohms):
    print(f"asking for {ohms} ohm")
    with pytest.raises(LerailError, match="is not a resistance to draw"):
        model.segments_for("tt", ohms, 20.0)


# Limits of the look-up

@pytest.mark.parametrize("length, taken", [(LENGTHS[0], True), (LENGTHS[0] - 0.001, False),
                                           (LENGTHS[-1], True), (LENGTHS[-1] + 0.001, False)])
def test_length_at_and_just_past_each_end(model, length, taken):
    print(f"length {length} um")
    if taken:
        assert model.value("tt", 1, length) > 0

        # The inverse draws nothing shorter than the kit allows, which is longer than the table's first point
        drawable = max(length, kits.RESISTORS["res_xhigh_po_1p41"]["lmin"])
        assert model.segments_for("tt", 3 * model.value("tt", 1, drawable), drawable) == (3, drawable)
    else:
        with pytest.raises(AxisError, match=f"length = {length:g} um is outside the lengths"):
            model.value("tt", 1, length)
        with pytest.raises(AxisError, match=f"length = {length:g} um is outside the lengths"):
            model.segments_for("tt", 1e3, length)


@pytest.mark.parametrize("segments", [0, -1, 2.0, True, "3"])
def test_segment_count_that_is_not_a_count_is_refused(model, segments):
    print(f"segments = {segments!r}")
    with pytest.raises(LerailError, match="is not a count of segments"):
        model.value("tt", segments, 5.0)


def test_one_segment_is_a_count(model):
    print("three segments against one")
    assert model.value("tt", 1, 5.0) * 3 == pytest.approx(model.value("tt", 3, 5.0), rel=1e-12)


def test_corner_that_was_not_characterised_is_refused(model, design):
    print("asking for corner nocorner")
    with pytest.raises(LerailError, match="resistor xhigh was not characterised at corner nocorner"):
        model.value("nocorner", 1, 5.0)
    with pytest.raises(LerailError, match="not characterised at corner nocorner"):
        model.segments_for(["tt", "nocorner"], 1e4, 20.0)
    with pytest.raises(LerailError, match="not characterised at corner ss_warm"):
        model.value(spec.Corner("ss_warm", "ss", 3.0, 50.0, "high", "high"), 1, 5.0)
    assert model.value(design.corner("tt"), 1, 5.0) == model.value("tt", 1, 5.0)


def line(head, per_um, lengths=LENGTHS):
    return [head + per_um * length for length in lengths]


def synthetic(name, lengths=LENGTHS, head=50.0, per_um=1500.0):
    return SegmentTable(lengths, line(head, per_um, lengths),
                        {"unit": "synthetic", "corner": name, "device": "res_xhigh_po_1p41"})


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_inverse_over_corners_keeps_to_the_lengths_of_every_corner(order):
    print(f"corners in the order {order}")
    model = Resistor("synthetic", {"wide": synthetic("wide"), "narrow": synthetic("narrow", (1.0, 2.0, 5.0, 50.0))})
    assert model.segments_for(list(order), 1e4, 50.0)[0] == 1
    with pytest.raises(AxisError, match="run from 1 um to 50 um"):
        model.segments_for(list(order), 1e4, 50.005)
    with pytest.raises(LerailError, match="shorter than the shortest drawable and characterised length of 1 um"):
        model.segments_for(list(order), 900.0, 50.0)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_inverse_over_corners_matches_the_mean(order):
    print(f"corners in the order {order}")
    model = Resistor("synthetic", {"low": synthetic("low", per_um=1000.0), "high": synthetic("high", per_um=2000.0)})
    segments, length = model.segments_for(list(order), 15050.0, 20.0)
    assert (segments, length) == (1, 10.0)


# Fit

def bent(scale):
    """Points of a straight line with the 5 um point raised by a share of its value."""
    ohms = line(50.0, 1500.0)
    index = LENGTHS.index(5.0)
    ohms[index] *= 1 + scale
    return ohms


def departure(ohms):
    slope, intercept = np.polyfit(LENGTHS, ohms, 1)
    return max(abs(intercept + slope * length - value) / value for length, value in zip(LENGTHS, ohms))


@pytest.mark.parametrize("target, taken", [(RESIDUAL * 0.999, True), (RESIDUAL * 1.001, False)])
def test_fit_just_inside_and_just_past_its_residual(target, taken):
    scale = 1e-3 * target / departure(bent(1e-3))
    ohms = bent(scale)
    print(f"5 um point raised by {scale:.4%}, fit departs by {departure(ohms):.5%}")
    assert (departure(ohms) <= RESIDUAL) == taken
    if taken:
        assert SegmentTable(LENGTHS, ohms, {"unit": "synthetic", "corner": "tt"}).residual == \
            pytest.approx(departure(ohms), rel=1e-6)
    else:
        with pytest.raises(LerailError, match="straight-line fit departs from the 0.5 um segment by 0.100"):
            SegmentTable(LENGTHS, ohms, {"unit": "synthetic", "corner": "tt"})


@pytest.mark.parametrize("raised, worst", [({0.5: 0.05, 2.0: 0.02}, 0.5), ({0.5: 0.02, 2.0: 0.05}, 2.0)])
def test_fit_names_the_worst_segment(raised, worst):
    ohms = line(50.0, 1500.0)
    for length, share in raised.items():
        ohms[LENGTHS.index(length)] *= 1 + share
    slope, intercept = np.polyfit(LENGTHS, ohms, 1)
    shares = [abs(intercept + slope * length - value) / value for length, value in zip(LENGTHS, ohms)]
    print(f"points raised by {raised}, worst departure {max(shares):.4%} at {worst:g} um")
    assert LENGTHS[int(np.argmax(shares))] == worst
    with pytest.raises(LerailError, match=f"departs from the {worst:g} um segment by {max(shares):.4%}"):
        SegmentTable(LENGTHS, ohms, {"unit": "synthetic", "corner": "tt"})


@pytest.mark.parametrize("ohms, message", [
    (line(50.0, 1500.0)[:-1], "needs at least three lengths"),
    ([float("nan")] + line(50.0, 1500.0)[1:], "ohms is not a finite number at 1 of 8 points"),
    ([-1.0] + line(50.0, 1500.0)[1:], "a segment measures -1 ohm"),
    (line(5000.0, -1.0), "the body measures -1 ohm per um"),
])
def test_garbled_points_are_refused(ohms, message):
    print(f"points refused with {message!r}")
    with pytest.raises(LerailError, match=message):
        SegmentTable(LENGTHS, ohms, {"unit": "synthetic", "corner": "tt"})


# Stored tables

@pytest.fixture
def stored_tt(design, tmp_path):
    """The resistor stored at tt alone, in a build folder of its own."""
    changed = copy.copy(design)
    changed.limits = dict(design.limits, corner=[entry for entry in design.limits["corner"] if entry["name"] == "tt"])
    found = resistor.plans(changed, tmp_path)
    assert [plan.label for plan in found] == ["resistor xhigh tt"]
    resistor.measure(found[0])
    return changed, found[0], tmp_path


def test_stored_table_round_trips(stored_tt):
    changed, plan, build = stored_tt
    print(f"reading back {plan.path.name}")
    again = resistor.load(changed, build)[UNIT].table("tt")
    assert again.meta["key"] == plan.key and again.meta["bias_v"] == resistor.BIAS
    assert again.value(3, 5.0) == pytest.approx(SegmentTable.read(plan.path).value(3, 5.0), rel=1e-15)


def edit(path, change):
    stored = json.loads(path.read_text())
    change(stored)
    path.write_text(json.dumps(stored))


def test_missing_stored_table_fails(stored_tt):
    changed, plan, build = stored_tt
    print("stored table removed")
    plan.path.unlink()
    with pytest.raises(LerailError, match="xhigh at tt is missing or out of date; run `python -m lerailsizer "
                                          "characterise`"):
        resistor.load(changed, build)


@pytest.mark.parametrize("spoil", [
    lambda path: path.write_text(path.read_text()[:200]),
    lambda path: path.write_text("[1, 2, 3]\n"),
    lambda path: edit(path, lambda stored: stored.pop("ohms")),
    lambda path: edit(path, lambda stored: stored.update(lengths_um="five")),
], ids=["truncated", "not_a_table", "ohms_dropped", "lengths_garbled"])
def test_garbled_stored_table_fails(stored_tt, spoil):
    changed, plan, build = stored_tt
    print(f"stored table {plan.path.name} spoiled")
    spoil(plan.path)
    with pytest.raises(StorageError, match="cannot be read.*run `python -m lerailsizer characterise`"):
        resistor.load(changed, build)


def test_stored_value_that_is_not_a_number_fails(stored_tt):
    changed, plan, build = stored_tt
    print("one stored resistance set to NaN")
    edit(plan.path, lambda stored: stored["ohms"].__setitem__(2, float("nan")))
    with pytest.raises(LerailError, match="xhigh at tt: ohms is not a finite number at 1 of 8 points"):
        resistor.load(changed, build)


def test_stored_fit_that_disagrees_with_its_points_fails(stored_tt):
    changed, plan, build = stored_tt
    print("stored body per um raised by 1 %")
    edit(plan.path, lambda stored: stored.update(body_ohms_per_um=stored["body_ohms_per_um"] * 1.01))
    with pytest.raises(LerailError, match="stored offset and body disagree with its points"):
        resistor.load(changed, build)


@pytest.mark.parametrize("name, value", [("unit", "other"), ("corner", "ss_cold"), ("device", "res_xhigh_po_0p69"),
                                         ("w", 0.69)])
def test_stored_table_that_disagrees_with_its_plan_fails(stored_tt, name, value):
    changed, plan, build = stored_tt
    print(f"stored {name} set to {value!r}")
    edit(plan.path, lambda stored: stored.update({name: value}))
    with pytest.raises(LerailError, match=f"disagrees with its plan in {name}"):
        resistor.load(changed, build)


def test_stored_table_under_another_key_is_out_of_date(stored_tt):
    changed, plan, build = stored_tt
    print("stored key names another model digest")
    edit(plan.path, lambda stored: stored["key"]["models"].update({"some/model.spice": "0" * 64}))
    assert resistor.stored(plan) is None
    with pytest.raises(LerailError, match="missing or out of date"):
        resistor.load(changed, build)
    with pytest.raises(LerailError, match="disagrees with its plan in key"):
        SegmentTable.read(plan.path, plan)


# Running

def test_characterise_runs_the_resistor_once(design, tmp_path, capsys):
    print("characterise on p_bias and the resistor at tt, twice")
    changed = copy.copy(design)
    changed.choices = dict(design.choices, unit={"p_bias": design.choices["unit"]["p_bias"]})
    changed.limits = dict(design.limits, corner=[entry for entry in design.limits["corner"] if entry["name"] == "tt"])
    sweep.build(changed, tmp_path, jobs=2)
    first = capsys.readouterr().out
    assert "0 of 1 resistor tables current" in first and "resistor xhigh tt swept" in first
    sweep.build(changed, tmp_path, jobs=2)
    second = capsys.readouterr().out
    assert "1 of 1 gm/ID tables and 1 of 1 resistor tables current, 0 to run" in second
    assert resistor.load(changed, tmp_path)[UNIT].value("tt", 1, 20.0) == pytest.approx(29.6e3, rel=0.01)

    # Spoil the stored table, which the next run must replace
    path = tmp_path / "tables" / "resistor" / "xhigh__tt.json"
    path.write_text("{")
    sweep.build(changed, tmp_path, jobs=2)
    third = capsys.readouterr().out
    assert "resistor xhigh tt is refused and will be run again" in third
    assert resistor.load(changed, tmp_path)[UNIT].value("tt", 1, 20.0) == pytest.approx(29.6e3, rel=0.01)


def test_unknown_resistor_device_is_refused(design, tmp_path):
    print("a resistor unit on a device the kit does not have")
    changed = copy.copy(design)
    changed.choices = dict(design.choices, resistor={"xhigh": {"device": "res_xhigh_po_9p99"}})
    with pytest.raises(LerailError, match="unknown resistor res_xhigh_po_9p99"):
        resistor.plans(changed, tmp_path)
    changed.choices = dict(design.choices, resistor={"xhigh": {"model": "res_xhigh_po_1p41"}})
    with pytest.raises(LerailError, match="resistor unit xhigh needs a device"):
        resistor.plans(changed, tmp_path)
    assert not any(tmp_path.rglob("*"))


def test_missing_kit_is_refused(design, tmp_path):
    print("kit nokit")
    with pytest.raises(LerailError, match="kit nokit is not installed"):
        resistor.plans(design, tmp_path, kit="nokit")


def test_missing_ngspice_is_refused(stored_tt, tmp_path, monkeypatch):
    changed, plan, build = stored_tt
    plan.path.unlink()
    print("PATH without ngspice")
    bare = tmp_path / "bin"
    bare.mkdir()
    monkeypatch.setenv("PATH", str(bare))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        resistor.measure(plan)
    assert not plan.path.exists()


def printed(currents):
    return "".join(f"current{index} = {value}\n" for index, value in enumerate(currents))


GOOD = [-resistor.BIAS / value for value in line(50.0, 1500.0)]


@pytest.mark.parametrize("output, message", [
    (printed(GOOD[:-1]), "current7 is printed 0 times"),
    (printed(GOOD) + "current3 = -1e-6\n", "current3 is printed 2 times"),
    (printed(GOOD).replace(f"current4 = {GOOD[4]}", "current4 = nan"), "current4 is printed 0 times"),
    (printed([-value for value in GOOD]), "the 0.5 um segment .* draws"),
    (printed([0.0] + GOOD[1:]), "the 0.5 um segment .* draws -?0 A"),
    ("", "current0 is printed 0 times"),
])
def test_unreadable_ngspice_output_writes_no_table(stored_tt, monkeypatch, output, message):
    changed, plan, build = stored_tt
    plan.path.unlink()
    print(f"ngspice output refused with {message!r}")
    monkeypatch.setattr(spice, "run", lambda deck, folder=None, timeout=600, name="run": output)
    with pytest.raises(SpiceError, match=message):
        resistor.measure(plan)
    assert not plan.path.exists()
    assert not [path for path in plan.path.parent.iterdir() if "part" in path.name]


def test_readable_ngspice_output_writes_the_table(stored_tt, monkeypatch):
    changed, plan, build = stored_tt
    print("ngspice output of a straight line")
    plan.path.unlink()
    monkeypatch.setattr(spice, "run", lambda deck, folder=None, timeout=600, name="run": printed(GOOD))
    resistor.measure(plan)
    table = resistor.stored(plan)
    assert table.offset == pytest.approx(50.0, rel=1e-9) and table.per_um == pytest.approx(1500.0, rel=1e-12)
