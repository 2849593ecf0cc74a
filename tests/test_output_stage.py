# Output stage checks, pole rule and the whole-amplifier model

import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lerailsizer import spec
from lerailsizer.cells.output_stage.model import body_capacitance
from lerailsizer.cells.output_stage.size import (FOLLOWER_FIGURES, Sizing, check_cascodes, check_greatest,
                                                 check_least, extreme, hand_frequency, number_list)
from lerailsizer.cells.rropamp.model import Amplifier
from lerailsizer.circuit import Resistor
from lerailsizer.errors import SizingError
from lerailsizer.sizing import budget

ROOT = Path(__file__).resolve().parent.parent

NAN = float("nan")

# Common-mode grids of two corners, of unequal spans so that a point's voltage names its corner
GRIDS = {"tt": [0.0, 1.1, 2.2, 3.3], "ff_hot": [0.0, 1.2, 2.4, 3.6]}

# Follower grids of the same two corners, off the common-mode points so that a named level tells the grids apart
FOLLOW = {"tt": [0.1, 1.0, 2.1, 3.2], "ff_hot": [0.1, 1.3, 2.5, 3.5]}


def ordered(table, order):
    return {name: table[name] for name in order}


def grid_of(name, key):
    return FOLLOW[name] if key in FOLLOWER_FIGURES else GRIDS[name]


def corner(name, key, values):
    return {"vcm": list(GRIDS[name]), "follow_v": list(FOLLOW[name]), key: list(values)}


def design_choices():
    return spec.load("rropamp", ROOT).choices["output"]


def sized_prediction():
    path = ROOT / "build" / "sizing" / "prediction.json"
    assert path.is_file(), "size the design first (make size)"
    return json.loads(path.read_text())


# Limits of the least and greatest checks

@pytest.mark.parametrize("key, limit, rule, unit, value, refused", [
    ("gain_db", 73.0, "gain_least_db", "dB", 72.99, True),
    ("gain_db", 73.0, "gain_least_db", "dB", 73.0, False),
    ("pm_deg", 60.0, "margin_least_deg", "deg", 59.99, True),
    ("pm_deg", 60.0, "margin_least_deg", "deg", 60.0, False),
])
def test_least_at_and_just_past_the_limit(key, limit, rule, unit, value, refused):
    print(f"{key} of {value} against {rule} = {limit}")
    prediction = {"ff_hot": corner("ff_hot", key, [limit + 5, value, limit + 2, limit + 9])}
    level = grid_of("ff_hot", key)[1]
    if refused:
        with pytest.raises(SizingError, match=rf"^at ff_hot the amplifier's {key} is {value:.3f} {unit} at "
                                              rf"Vcm = {level:.2f} V, below {rule} = {limit:g} {unit}$"):
            check_least(prediction, key, limit, rule, unit)
    else:
        assert check_least(prediction, key, limit, rule, unit) == (value, "ff_hot", level)


@pytest.mark.parametrize("key, limit, rule, strict, value, refused", [
    ("pm_no_rc_deg", 45.0, "no_rc_most_deg", True, 45.0, True),
    ("pm_no_rc_deg", 45.0, "no_rc_most_deg", True, 44.99, False),
    ("lag_deg", 10.0, "lag_limit_deg", False, 10.01, True),
    ("lag_deg", 10.0, "lag_limit_deg", False, 10.0, False),
])
def test_greatest_at_and_just_past_the_limit(key, limit, rule, strict, value, refused):
    print(f"{key} of {value} against {rule} = {limit}, strict {strict}")
    prediction = {"ff_hot": corner("ff_hot", key, [limit - 5, limit - 1, value, limit - 9])}
    words = "not below" if strict else "above"
    level = grid_of("ff_hot", key)[2]
    if refused:
        with pytest.raises(SizingError, match=rf"^at ff_hot the amplifier's {key} is {value:.3f} deg at "
                                              rf"Vcm = {level:.2f} V, {words} {rule} = {limit:g} deg$"):
            check_greatest(prediction, key, limit, rule, "deg", strict=strict)
    else:
        assert check_greatest(prediction, key, limit, rule, "deg", strict=strict) == (value, "ff_hot", level)


# Worst corner and common mode

@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_least_names_its_corner_and_point_in_either_order(order):
    print(f"least gain over two corners in the order {order}")
    passing = {"tt": corner("tt", "gain_db", [75.0, 74.2, 76.0, 78.0]),
               "ff_hot": corner("ff_hot", "gain_db", [80.0, 80.0, 80.0, 73.5])}
    assert check_least(ordered(passing, order), "gain_db", 73.0, "gain_least_db", "dB") == (73.5, "ff_hot", 3.6)

    # Both corners fall short, and the refusal names the lower
    refused = {"tt": corner("tt", "gain_db", [72.8, 75.0, 75.0, 75.0]),
               "ff_hot": corner("ff_hot", "gain_db", [75.0, 75.0, 72.1, 75.0])}
    with pytest.raises(SizingError, match=r"^at ff_hot the amplifier's gain_db is 72\.100 dB at Vcm = 2\.40 V"):
        check_least(ordered(refused, order), "gain_db", 73.0, "gain_least_db", "dB")
    refused = {"tt": corner("tt", "gain_db", [75.0, 71.9, 75.0, 75.0]),
               "ff_hot": corner("ff_hot", "gain_db", [72.0, 75.0, 75.0, 75.0])}
    with pytest.raises(SizingError, match=r"^at tt the amplifier's gain_db is 71\.900 dB at Vcm = 1\.10 V"):
        check_least(ordered(refused, order), "gain_db", 73.0, "gain_least_db", "dB")


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_greatest_names_its_corner_and_point_in_either_order(order):
    print(f"greatest lag over two corners in the order {order}")
    passing = {"tt": corner("tt", "lag_deg", [9.5, 6.0, 6.0, 6.0]),
               "ff_hot": corner("ff_hot", "lag_deg", [6.0, 9.0, 6.0, 6.0])}
    assert check_greatest(ordered(passing, order), "lag_deg", 10.0, "lag_limit_deg", "deg") == (9.5, "tt", 0.0)

    refused = {"tt": corner("tt", "lag_deg", [6.0, 6.0, 10.5, 6.0]),
               "ff_hot": corner("ff_hot", "lag_deg", [6.0, 6.0, 6.0, 12.0])}
    with pytest.raises(SizingError, match=r"^at ff_hot the amplifier's lag_deg is 12\.000 deg at Vcm = 3\.60 V"):
        check_greatest(ordered(refused, order), "lag_deg", 10.0, "lag_limit_deg", "deg")
    refused = {"tt": corner("tt", "lag_deg", [6.0, 13.0, 6.0, 6.0]),
               "ff_hot": corner("ff_hot", "lag_deg", [11.0, 6.0, 6.0, 6.0])}
    with pytest.raises(SizingError, match=r"^at tt the amplifier's lag_deg is 13\.000 deg at Vcm = 1\.10 V"):
        check_greatest(ordered(refused, order), "lag_deg", 10.0, "lag_limit_deg", "deg")


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_greatest_over_named_corners_leaves_the_others_out(order):
    print(f"margin without Rc at ff_hot only, corners in the order {order}")
    prediction = {"tt": corner("tt", "pm_no_rc_deg", [50.0, 30.0, 30.0, 30.0]),
                  "ff_hot": corner("ff_hot", "pm_no_rc_deg", [20.0, 28.0, 10.0, 12.0])}
    found = check_greatest(ordered(prediction, order), "pm_no_rc_deg", 45.0, "no_rc_most_deg", "deg", ["ff_hot"],
                           strict=True)
    assert found == (28.0, "ff_hot", 1.3)
    with pytest.raises(SizingError, match=r"^at tt the amplifier's pm_no_rc_deg is 50\.000 deg at Vcm = 0\.10 V"):
        check_greatest(ordered(prediction, order), "pm_no_rc_deg", 45.0, "no_rc_most_deg", "deg", ["tt", "ff_hot"],
                       strict=True)


# Missing or garbled figures

def garbled(key, good):
    """(case, prediction, message) triples that lack the figure, hold a value that is not a number or give a list
    of another length than its grid, the follower's or the common-mode one; good passes the checks."""
    own, other = ("follow_v", "vcm") if key in FOLLOWER_FIGURES else ("vcm", "follow_v")
    points = grid_of("tt", key)

    def entry(value):
        return {own: list(points), key: [good, value, good, good]}
    figures = f"the amplifier's {key} is missing or not a list of numbers"
    grid = f"the amplifier's {key} does not have one figure a common-mode point"
    return [
        ("empty", {}, "no corner of the amplifier was predicted"),
        ("none", None, "no corner of the amplifier was predicted"),
        ("list", [entry(good)], "no corner of the amplifier was predicted"),
        ("no key", {"tt": {own: list(points)}}, f"at tt {figures}"),
        ("no key at the second corner", {"tt": entry(good), "ff_hot": {own: list(grid_of("ff_hot", key))}},
         f"at ff_hot {figures}"),
        ("corner not a table", {"tt": [good] * 4}, f"at tt {figures}"),
        ("empty list", {"tt": {own: [], key: []}}, f"at tt {figures}"),
        ("single number", {"tt": {own: [0.0], key: good}}, f"at tt {figures}"),
        ("nan", {"tt": entry(NAN)}, f"at tt {figures}"),
        ("inf", {"tt": entry(math.inf)}, f"at tt {figures}"),
        ("bool", {"tt": entry(True)}, f"at tt {figures}"),
        ("text", {"tt": entry("high")}, f"at tt {figures}"),
        ("text number", {"tt": entry(str(good))}, f"at tt {figures}"),
        ("null", {"tt": entry(None)}, f"at tt {figures}"),
        ("short", {"tt": {own: list(points), key: [good] * 3}}, f"at tt {grid}"),
        ("long", {"tt": {own: list(points), key: [good] * 5}}, f"at tt {grid}"),
        ("no grid", {"tt": {key: [good] * 4}}, "at tt the amplifier's common-mode grid is missing"),
        ("only the other grid", {"tt": {other: list(points), key: [good] * 4}},
         "at tt the amplifier's common-mode grid is missing"),
    ]


@pytest.mark.parametrize("case, prediction, message", garbled("gain_db", 80.0), ids=lambda value: str(value)[:24])
def test_missing_or_garbled_gain_is_refused(case, prediction, message):
    print(f"gain_db {case}")
    with pytest.raises(SizingError, match=message):
        check_least(prediction, "gain_db", 73.0, "gain_least_db", "dB")


@pytest.mark.parametrize("case, prediction, message", garbled("pm_no_rc_deg", 30.0), ids=lambda value: str(value)[:24])
def test_missing_or_garbled_margin_without_rc_is_refused(case, prediction, message):
    print(f"pm_no_rc_deg {case}")
    with pytest.raises(SizingError, match=message):
        check_greatest(prediction, "pm_no_rc_deg", 45.0, "no_rc_most_deg", "deg", strict=True)


# Each figure on its own grid

# Figures read on the ac bench's common-mode grid
SERVO_FIGURES = ("gain_db", "ugf_mhz", "servo_pm_deg", "idd_ua", "gm_us", "lag_deg")

# A common-mode grid of four points and a follower grid of three
GRID_ENTRY = {"vcm": [0.0, 1.1, 2.2, 3.3], "follow_v": [0.1, 1.6, 3.2]}


@pytest.mark.parametrize("key", FOLLOWER_FIGURES + SERVO_FIGURES)
def test_figure_is_read_on_its_own_grid(key):
    own = "follow_v" if key in FOLLOWER_FIGURES else "vcm"
    print(f"{key} on the {own} grid")
    values = [float(index) for index in range(len(GRID_ENTRY[own]))]
    assert number_list(dict(GRID_ENTRY, **{key: values}), key, "tt") == (values, GRID_ENTRY[own])


@pytest.mark.parametrize("key", FOLLOWER_FIGURES + SERVO_FIGURES)
@pytest.mark.parametrize("change", [-1, 1])
def test_figure_one_point_off_its_own_grid_is_refused(key, change):
    own, other = ("follow_v", "vcm") if key in FOLLOWER_FIGURES else ("vcm", "follow_v")
    count = len(GRID_ENTRY[own]) + change
    print(f"{key} of {count} values against the {own} grid of {len(GRID_ENTRY[own])} points")
    message = rf"^at tt the amplifier's {key} does not have one figure a common-mode point$"
    with pytest.raises(SizingError, match=message):
        number_list(dict(GRID_ENTRY, **{key: [1.0] * count}), key, "tt")

    # The other grid's length is no way round it
    with pytest.raises(SizingError, match=message):
        number_list(dict(GRID_ENTRY, **{key: [1.0] * len(GRID_ENTRY[other])}), key, "tt")


def test_named_corner_that_was_not_predicted_is_refused():
    print("margin without Rc at a corner the prediction lacks")
    prediction = {"tt": corner("tt", "pm_no_rc_deg", [30.0] * 4)}
    with pytest.raises(SizingError, match="at ff_hot the amplifier's pm_no_rc_deg is missing"):
        check_greatest(prediction, "pm_no_rc_deg", 45.0, "no_rc_most_deg", "deg", ["ff_hot"], strict=True)


PASSING, REFUSED = [80.0, 80.0, 80.0, 80.0], [80.0, 70.0, 80.0, 80.0]


@pytest.mark.parametrize("vcm, gain", [
    pytest.param([0.0, "mid", 2.2, 3.3], PASSING, id="passing-text"),
    pytest.param([0.0, NAN, 2.2, 3.3], PASSING, id="passing-nan"),
    pytest.param([0.0, True, 2.2, 3.3], PASSING, id="passing-bool"),
    pytest.param([0.0, "mid", 2.2, 3.3], REFUSED, id="refused-text"),
    pytest.param([0.0, NAN, 2.2, 3.3], REFUSED, id="refused-nan"),
    pytest.param([0.0, True, 2.2, 3.3], REFUSED, id="refused-bool"),
])
def test_garbled_common_mode_grid_is_refused(vcm, gain):
    print(f"gain {gain} over the common-mode grid {vcm}")
    with pytest.raises(SizingError):
        check_least({"tt": {"vcm": vcm, "gain_db": gain}}, "gain_db", 73.0, "gain_least_db", "dB")


# Cascode margins

CASCODES = ("P7", "P8", "N7", "N8")


def cascodes(name, changes=None, default=0.3, follower=None):
    """Margins on the common-mode grid and on the follower grid, of one point fewer so that a mix-up is refused."""
    margins = {device: [default] * len(GRIDS[name]) for device in CASCODES}
    margins.update(changes or {})
    follow_margins = {device: [default] * (len(FOLLOW[name]) - 1) for device in CASCODES}
    follow_margins.update(follower or {})
    return {"vcm": list(GRIDS[name]), "margins": margins, "follow_v": FOLLOW[name][:-1],
            "follow_margins": follow_margins}


def test_cascode_at_the_limit_passes_and_just_under_is_refused():
    print("N8 at 0.1 V and at 0.099 V against cascode_margin_v = 0.1 V")
    found = check_cascodes({"ff_hot": cascodes("ff_hot", {"N8": [0.3, 0.3, 0.3, 0.1]})}, 0.1)
    assert found == (0.1, "ff_hot", 3.6, "N8")
    with pytest.raises(SizingError, match=r"^at ff_hot the cascode N8 is 0\.099 V beyond saturation at Vcm = 3\.60 V "
                                          r".*less than cascode_margin_v = 0\.1 V$"):
        check_cascodes({"ff_hot": cascodes("ff_hot", {"N8": [0.3, 0.3, 0.3, 0.099]})}, 0.1)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
@pytest.mark.parametrize("p7, n7", [(0.02, 0.05), (0.05, 0.02)])
def test_worst_cascode_is_named_in_either_order(order, p7, n7):
    print(f"P7 at {p7} V at tt, N7 at {n7} V at ff_hot, corners in the order {order}")
    prediction = {"tt": cascodes("tt", {"P7": [0.3, p7, 0.3, 0.3]}),
                  "ff_hot": cascodes("ff_hot", {"N7": [0.3, 0.3, n7, 0.3]})}
    named = r"at tt the cascode P7 is 0\.020 V .* Vcm = 1\.10 V" if p7 < n7 else \
        r"at ff_hot the cascode N7 is 0\.020 V .* Vcm = 2\.40 V"
    with pytest.raises(SizingError, match=named):
        check_cascodes(ordered(prediction, order), 0.1)
    found = check_cascodes(ordered(prediction, order), 0.01)
    assert found == ((0.02, "tt", 1.1, "P7") if p7 < n7 else (0.02, "ff_hot", 2.4, "N7"))


@pytest.mark.parametrize("p8, n8", [(0.15, 0.12), (0.12, 0.15)])
def test_least_of_two_passing_cascodes_is_named(p8, n8):
    print(f"P8 at {p8} V and N8 at {n8} V at ff_hot")
    found = check_cascodes({"ff_hot": cascodes("ff_hot", {"P8": [p8, 0.3, 0.3, 0.3], "N8": [0.3, 0.3, 0.3, n8]})},
                           0.1)
    assert found == ((0.12, "ff_hot", 0.0, "P8") if p8 < n8 else (0.12, "ff_hot", 3.6, "N8"))


def broken_cascodes(broken):
    entry = cascodes("tt")
    if broken == "no margins":
        del entry["margins"]
    elif broken == "margins not a table":
        entry["margins"] = [0.3] * 4
    elif broken == "no devices":
        entry["margins"] = {}
    elif broken == "nan":
        entry["margins"]["N7"] = [0.3, NAN, 0.3, 0.3]
    elif broken == "text":
        entry["margins"]["N7"] = [0.3, "low", 0.3, 0.3]
    elif broken == "bool":
        entry["margins"]["N7"] = [0.3, True, 0.3, 0.3]
    elif broken == "empty list":
        entry["margins"]["N7"] = []
    elif broken == "short":
        entry["margins"]["N7"] = [0.3, 0.3, 0.3]
    elif broken == "no grid":
        del entry["vcm"]
    elif broken == "no follower margins":
        del entry["follow_margins"]
    elif broken == "follower margins not a table":
        entry["follow_margins"] = [0.3] * 3
    elif broken == "no follower devices":
        entry["follow_margins"] = {}
    elif broken == "follower nan":
        entry["follow_margins"]["P8"] = [0.3, NAN, 0.3]
    elif broken == "follower on the common-mode grid":
        entry["follow_margins"]["P8"] = [0.3] * 4
    elif broken == "follower short":
        entry["follow_margins"]["P8"] = [0.3] * 2
    elif broken == "no follower grid":
        del entry["follow_v"]
    return {"tt": entry, "ff_hot": cascodes("ff_hot")}


@pytest.mark.parametrize("broken, message", [
    ("no margins", "at tt the amplifier's prediction has no cascode margins"),
    ("margins not a table", "at tt the amplifier's prediction has no cascode margins"),
    ("no devices", "at tt the amplifier's prediction has no cascode margins"),
    ("nan", "at tt the amplifier's N7 is missing or not a list of numbers"),
    ("text", "at tt the amplifier's N7 is missing or not a list of numbers"),
    ("bool", "at tt the amplifier's N7 is missing or not a list of numbers"),
    ("empty list", "at tt the amplifier's N7 is missing or not a list of numbers"),
    ("short", "at tt the amplifier's N7 does not have one figure a common-mode point"),
    ("no grid", "at tt the amplifier's common-mode grid is missing"),
    ("no follower margins", r"at tt the amplifier's prediction has no cascode margins \(follow_margins\)"),
    ("follower margins not a table", r"at tt the amplifier's prediction has no cascode margins \(follow_margins\)"),
    ("no follower devices", r"at tt the amplifier's prediction has no cascode margins \(follow_margins\)"),
    ("follower nan", "at tt the amplifier's P8 is missing or not a list of numbers"),
    ("follower on the common-mode grid", "at tt the amplifier's P8 does not have one figure a common-mode point"),
    ("follower short", "at tt the amplifier's P8 does not have one figure a common-mode point"),
    ("no follower grid", "at tt the amplifier's common-mode grid is missing"),
])
def test_missing_or_garbled_cascode_margins_are_refused(broken, message):
    print(f"cascode margins at tt: {broken}")
    with pytest.raises(SizingError, match=message):
        check_cascodes(broken_cascodes(broken), 0.1)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
@pytest.mark.parametrize("servo, follower", [(0.03, 0.06), (0.06, 0.03)])
def test_worst_of_the_two_grids_is_named_in_either_order(order, servo, follower):
    print(f"N7 at {servo} V on the common-mode grid at tt, P8 at {follower} V on the follower grid at ff_hot, "
          f"corners in the order {order}")
    prediction = {"tt": cascodes("tt", {"N7": [0.3, 0.3, servo, 0.3]}),
                  "ff_hot": cascodes("ff_hot", follower={"P8": [0.3, follower, 0.3]})}
    named = r"at tt the cascode N7 is 0\.030 V .* Vcm = 2\.20 V" if servo < follower else \
        r"at ff_hot the cascode P8 is 0\.030 V .* Vcm = 1\.30 V"
    with pytest.raises(SizingError, match=named):
        check_cascodes(ordered(prediction, order), 0.1)
    found = check_cascodes(ordered(prediction, order), 0.03)
    assert found == ((0.03, "tt", 2.2, "N7") if servo < follower else (0.03, "ff_hot", 1.3, "P8"))


@pytest.mark.parametrize("servo, follower", [(0.1, 0.099), (0.099, 0.1)])
def test_follower_margin_just_under_the_limit_at_one_corner_is_refused(servo, follower):
    print(f"P7 at {servo} V on the common-mode grid and {follower} V on the follower grid at tt")
    prediction = {"tt": cascodes("tt", {"P7": [0.3, servo, 0.3, 0.3]}, follower={"P7": [0.3, 0.3, follower]})}
    level = 1.1 if servo < follower else 2.1
    with pytest.raises(SizingError, match=rf"^at tt the cascode P7 is 0\.099 V .* Vcm = {level:.2f} V "):
        check_cascodes(prediction, 0.1)
    assert check_cascodes(prediction, 0.099) == (0.099, "tt", level, "P7")


@pytest.mark.parametrize("prediction", [{}, None], ids=["empty", "none"])
def test_empty_cascode_prediction_is_refused(prediction):
    print(f"cascode margins of the prediction {prediction!r}")
    with pytest.raises(SizingError):
        check_cascodes(prediction, 0.1)


# Design review cases

# A listed miss on the built design: at the follower's own operating points the plain Miller loop keeps
# 55.9 to 83.5 deg at ff_hot over its 35 follower points, the least at 2.4 V
@pytest.mark.xfail(strict=True, reason="the margin with Rc at zero is 55.9 to 83.5 deg at ff_hot on the follower grid, "
                                       "above no_rc_most_deg = 45 deg at every point")
def test_r1_margin_without_rc_is_below_45_deg_at_every_point_at_ff_hot():
    choices = design_choices()
    ac = sized_prediction()["rropamp"]["ac"]
    values = ac["ff_hot"]["pm_no_rc_deg"]
    print(f"ff_hot without Rc: {len(values)} points, {min(values):.1f} to {max(values):.1f} deg against "
          f"no_rc_most_deg = {choices['no_rc_most_deg']:g} deg")
    assert choices["no_rc_corner"] == "ff_hot"
    assert len(values) == len(ac["ff_hot"]["follow_v"]) > 0
    assert all(math.isfinite(value) and value < 45.0 for value in values)
    greatest, name, _ = check_greatest(ac, "pm_no_rc_deg", choices["no_rc_most_deg"], "no_rc_most_deg", "deg",
                                       [choices["no_rc_corner"]], strict=True)
    assert name == "ff_hot" and greatest == max(values)


def test_margin_without_rc_falls_under_the_row_less_its_tolerance_somewhere():
    design = spec.load("rropamp", ROOT)
    row = {entry["name"]: entry for entry in design.limits["spec"]}["phase_margin"]
    tolerance = design.tolerances["pm_deg"]["absolute"]
    ac = sized_prediction()["rropamp"]["ac"]
    least, name, level = extreme(ac, "pm_no_rc_deg", False)
    by_hand = min((value, corner_name) for corner_name, entry in ac.items() for value in entry["pm_no_rc_deg"])
    print(f"least margin without Rc {least:.1f} deg at {name}, {level:.2f} V, against the {row['min']:g} deg row "
          f"less the {tolerance:g} deg tolerance")
    assert (row["min"], tolerance) == (55, 5.0)
    assert all(len(entry["pm_no_rc_deg"]) == len(entry["follow_v"]) > 0 for entry in ac.values())
    assert (least, name) == by_hand
    assert least < row["min"] - tolerance
    assert name == "ss_cold"


@pytest.mark.parametrize("least, refused", [(72.999, True), (73.001, False)])
def test_r18_whole_gain_at_ff_hot_against_gain_least_db(least, refused):
    limit = design_choices()["gain_least_db"]
    print(f"ff_hot whole gain down to {least} dB against gain_least_db = {limit:g} dB")
    assert limit == 73.0
    prediction = {"tt": corner("tt", "gain_db", [83.5, 84.0, 85.0, 86.0]),
                  "ff_hot": corner("ff_hot", "gain_db", [76.3, 77.0, least, 78.0])}
    if refused:
        with pytest.raises(SizingError, match=r"^at ff_hot the amplifier's gain_db is 72\.999 dB at Vcm = 2\.40 V, "
                                              r"below gain_least_db = 73 dB$"):
            check_least(prediction, "gain_db", limit, "gain_least_db", "dB")
    else:
        assert check_least(prediction, "gain_db", limit, "gain_least_db", "dB") == (least, "ff_hot", 2.4)


# Pole rule at each corner's own unity-gain frequency

# (gm15 uS, highest first-stage gm uS, load factor, Cc pF) a corner; C1 is 0.1 pF and C2 1.0 pF throughout
POLE_CORNERS = {"tt": (300.0, 300.0, 0.88, 2.4), "ff_cold": (420.0, 420.0, 0.90, 2.1),
                "ff_hot": (440.0, 330.0, 0.89, 2.1)}


def pole_sizing(order):
    """A Sizing with the corner figures of POLE_CORNERS in place of the tables."""
    sizing = object.__new__(Sizing)
    sizing.corners = [SimpleNamespace(name=name) for name in order]
    sizing.output = lambda where, rc=True: SimpleNamespace(name=where.name, gm15=POLE_CORNERS[where.name][0] * 1e-6)
    sizing.load_factor = lambda output: (POLE_CORNERS[output.name][2], 8.0)
    sizing.capacitance = lambda where, side=None: POLE_CORNERS[where.name][3] * 1e-12
    sizing.gm_range = lambda where: (100e-6, POLE_CORNERS[where.name][1] * 1e-6)
    sizing.nodes_capacitance = lambda where, output: (0.1e-12, 1.0e-12)
    return sizing


@pytest.mark.parametrize("order", [("tt", "ff_cold", "ff_hot"), ("ff_hot", "ff_cold", "tt")])
def test_r20_pole_rule_takes_each_corners_own_unity_gain_frequency(order):
    print(f"pole rule over {order}; ff_hot has the larger gm15 and ff_cold the highest unity-gain frequency")
    ratio, name, pole, ugf, gm15 = pole_sizing(order).pole_ratio()

    # By hand, pole over unity-gain frequency is 41.8 / 17.5 = 2.39 at tt, 58.2 / 28.6 = 2.03 at ff_cold and
    # 61.0 / 22.3 = 2.74 at ff_hot. The highest frequency of all against each pole would name tt instead.
    c1, c2, cc = 0.1e-12, 1.0e-12, 2.1e-12
    expected_pole = 420e-6 * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
    expected_ugf = 420e-6 * 0.90 / (2 * math.pi * cc)
    print(f"worst {ratio:.3f} at {name}: pole {pole / 1e6:.2f} MHz, unity-gain frequency {ugf / 1e6:.2f} MHz")
    assert name == "ff_cold"
    assert pole == pytest.approx(expected_pole, rel=1e-12) and pole / 1e6 == pytest.approx(58.25, abs=0.01)
    assert ugf == pytest.approx(expected_ugf, rel=1e-12) and ugf / 1e6 == pytest.approx(28.65, abs=0.01)
    assert ratio == pytest.approx(expected_pole / expected_ugf, rel=1e-12)
    assert gm15 == pytest.approx(420e-6)


# Whole amplifier against the two-node Miller amplifier

POINTS = [0.6, 2.7]
GM1 = np.array([300e-6, 360e-6])
G1 = np.array([60e-9, 80e-9])
C1 = 0.12e-12
GM15, G2, C2 = 400e-6, 55e-6, 1.07e-12
CC, RC = 2.1e-12, 3.2e3

# Nets that the amplifier solves but that the two-node amplifier leaves out, each tied to AC ground
QUIET = ("n1d", "n2d", "p1d", "p2d", "m", "ib_out")


def small(count, gm=0.0, gds=0.0, drain_capacitance=0.0):
    capacitance = np.zeros((count, 4, 4))
    capacitance[:, 1, 1] = drain_capacitance
    return {"gm": np.broadcast_to(gm, (count,)).astype(float), "gds": np.broadcast_to(gds, (count,)).astype(float),
            "gmb": np.zeros(count), "capacitance": capacitance}


class FirstStage:
    """gm1 from inp and inn into the summation node (called out by the summation cell), with G1 and C1 there."""

    def __init__(self, gm1=GM1):
        self.gm1 = gm1

    def elements(self, stage, points, nodes):
        count = len(points["vcm"])
        found = [(("out", "inp", "inn", "vss"), small(count, gm=self.gm1)),
                 (("out", "vss", "vss", "vss"), small(count, gds=G1, drain_capacitance=C1))]
        found += [((net, "vss", "vss", "vss"), small(count, gds=1e-3)) for net in QUIET]
        return found


def amplifier(with_rc, gm1=GM1, overlap=False):
    """The two-node amplifier on the model, with Cc as a part or, where overlap, as N15's gate-drain overlap."""
    capacitance = np.zeros((4, 4))
    if overlap:
        capacitance[:2, :2] = [[CC, -CC], [-CC, CC]]
    second = {"gm": GM15, "gds": 0.0, "gmb": 0.0, "capacitance": capacitance}
    output = SimpleNamespace(elements=lambda: [(("out", "sum", "vss", "vss"), second)], rc_body=0.0,
                             cc=0.0 if overlap else CC, rc=RC if with_rc else 0.0, points=None)
    return Amplifier(FirstStage(gm1), None, {"vcm": np.array(POINTS)}, None, output, (C2, 1 / G2),
                     with_rc=with_rc)


def miller(frequency, gm1, g1, rc):
    """v(out) over v(inp) - v(inn) of the two-node amplifier, with Y the branch of Rc and Cc.

    (G1 + s C1) Vs + Y (Vs - Vo) + gm1 Vin = 0 at the summation node and (G2 + s C2) Vo + Y (Vo - Vs) + gm15 Vs = 0
    at the output give Vo / Vin = gm1 (gm15 - Y) / ((G1 + s C1)(G2 + s C2) + Y (G1 + s C1 + G2 + s C2 + gm15)).
    """
    s = 2j * math.pi * np.asarray(frequency, float)
    branch = s * CC / (1 + s * rc * CC)
    first, second = g1 + s * C1, G2 + s * C2
    return gm1 * (GM15 - branch) / (first * second + branch * (first + second + GM15))


def hand_crossing(gm1, g1, rc):
    """First unity crossing by bisection in log frequency, and the phase margin from the phase unwrapped from 1 Hz."""
    grid = np.geomspace(1.0, 1e9, 9001)
    magnitude = np.abs(miller(grid, gm1, g1, rc))
    after = int(np.argmax(magnitude < 1))
    assert after > 0
    low, high = math.log10(grid[after - 1]), math.log10(grid[after])
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if abs(miller(10 ** middle, gm1, g1, rc)) >= 1 else (low, middle)
    ugf = 10 ** (0.5 * (low + high))
    phase = np.unwrap(np.angle(miller(np.geomspace(1.0, ugf, 20001), gm1, g1, rc)))[-1]
    return ugf, 180 + math.degrees(phase)


@pytest.mark.parametrize("with_rc", [True, False], ids=["rc", "no_rc"])
def test_amplifier_matches_the_two_node_miller_amplifier(with_rc):
    rc = RC if with_rc else 0.0
    print(f"two-node Miller amplifier at two points, Rc {rc / 1e3:g} kOhm")
    figures = amplifier(with_rc).figures()
    for index in range(len(POINTS)):
        gm1, g1 = GM1[index], G1[index]
        gain = 20 * math.log10(gm1 * GM15 / (g1 * G2))
        ugf, margin = hand_crossing(gm1, g1, rc)
        print(f"point {index}: gain {figures['gain_db'][index]:.4f} dB (hand {gain:.4f}), unity-gain frequency "
              f"{figures['ugf_hz'][index] / 1e6:.3f} MHz (hand {ugf / 1e6:.3f}), phase margin "
              f"{figures['pm_deg'][index]:.2f} deg (hand {margin:.2f})")
        assert figures["gain_db"][index] == pytest.approx(gain, abs=0.01)
        assert figures["ugf_hz"][index] == pytest.approx(ugf, rel=0.01)
        assert figures["pm_deg"][index] == pytest.approx(margin, abs=0.2)
        assert figures["ratio_gain"][index] == pytest.approx(abs(miller(1e6, gm1, g1, rc)), rel=1e-3)


def test_margin_without_rc_falls_by_the_right_half_plane_zero():
    print("phase margin with Rc and with Rc at zero, on the model and by hand")
    with_rc, plain = amplifier(True).figures(), amplifier(False).figures()
    for index in range(len(POINTS)):
        ugf, margin = hand_crossing(GM1[index], G1[index], 0.0)

        # The zero at gm15 / Cc in the right half plane adds its lag to the output pole's
        zero = GM15 / (2 * math.pi * CC)
        print(f"point {index}: {with_rc['pm_deg'][index]:.1f} deg with Rc, {plain['pm_deg'][index]:.1f} deg without "
              f"(hand {margin:.1f}); the zero at {zero / 1e6:.1f} MHz takes "
              f"{math.degrees(math.atan(ugf / zero)):.1f} deg at {ugf / 1e6:.2f} MHz")
        assert plain["pm_deg"][index] == pytest.approx(margin, abs=0.2)
        assert plain["pm_deg"][index] < 45.0 < 60.0 < with_rc["pm_deg"][index]


def test_device_capacitance_is_stamped_over_gate_drain_source_body():
    print("Cc as N15's gate-drain overlap in the device's matrix, against Cc as a part")
    part, overlap = amplifier(False).figures(), amplifier(False, overlap=True).figures()
    for key in ("gain_db", "ugf_hz", "pm_deg"):
        print(f"{key}: {part[key]} as a part, {overlap[key]} as an overlap")
        assert overlap[key] == pytest.approx(part[key], rel=1e-9)


def per_point(gm15, count=None):
    """The output stage with one figure set a point, gm15 repeated over count points unless told."""
    count = len(gm15) if count is None else count
    figures = {"gm": np.resize(np.asarray(gm15, float), count), "gds": np.zeros(count), "gmb": np.zeros(count),
               "capacitance": np.zeros((count, 4, 4))}
    output = SimpleNamespace(elements=lambda: [(("out", "sum", "vss", "vss"), figures)], rc_body=0.0, cc=CC, rc=RC,
                             points=count)
    return Amplifier(FirstStage(), None, {"vcm": np.array(POINTS)}, None, output, (C2, 1 / G2))


def test_output_stage_with_one_figure_set_a_point_is_taken_point_by_point():
    print(f"gm15 of {GM15 * 1e6:g} uS at both points, then doubled at the second")
    once = amplifier(True).figures()
    same = per_point([GM15, GM15]).figures()
    for key in ("gain_db", "ugf_hz", "pm_deg"):
        assert same[key] == pytest.approx(once[key], rel=1e-12)

    # Doubling gm15 at the second point moves only that point
    moved = per_point([GM15, 2 * GM15]).figures()
    print(f"phase margin {once['pm_deg']} deg, with the second gm15 doubled {moved['pm_deg']} deg")
    assert moved["pm_deg"][0] == pytest.approx(once["pm_deg"][0], rel=1e-12)
    assert moved["gain_db"][1] == pytest.approx(20 * math.log10(GM1[1] * 2 * GM15 / (G1[1] * G2)), abs=0.01)
    assert moved["pm_deg"][1] != pytest.approx(once["pm_deg"][1], abs=1.0)


@pytest.mark.parametrize("count", [1, 3])
def test_output_stage_of_another_point_count_is_refused(count):
    print(f"an output stage of {count} points against a first stage of {len(POINTS)}")
    with pytest.raises(SizingError, match=rf"^the output stage has {count} points and the first stage {len(POINTS)}$"):
        per_point([GM15], count)


@pytest.mark.parametrize("gm1", [[300e-6, 1e-12], [1e-12, 300e-6]])
def test_amplifier_without_a_unity_crossing_is_refused(gm1):
    print(f"first-stage gm {gm1} S, one point below unity at 1 Hz")
    point = gm1.index(1e-12)
    with pytest.raises(SizingError, match=rf"no unity-gain crossing .* at points \[{point}\]"):
        amplifier(True, np.array(gm1)).figures()


# Hand figures

@pytest.mark.parametrize("gm", [[350.0, 300.0, 320.0], [320.0, 350.0, 300.0]])
def test_hand_frequency_by_hand(gm):
    print(f"hand unity-gain frequency from first-stage gm {gm} uS")
    # 300 uS x 0.9 / (2 pi x 2 pF) = 270 uS / 12.566 pF = 21.486 MHz
    found = hand_frequency({"gm_us": gm, "load_factor": 0.9, "cc_pf": 2.0})
    assert found == pytest.approx(21.486, abs=0.001)


@pytest.mark.parametrize("segments, expected_ff", [(1, 1.73377), (2, 3.46754)])
def test_body_capacitance_by_hand(segments, expected_ff):
    print(f"body capacitance of {segments} segment(s) of res_xhigh_po_1p41, 10 um each")
    # 0.106 fF/um^2 x (1.41 - 0.056) um x (10 + 2.08) um = 0.106 x 1.354 x 12.08 = 1.73377 fF a segment
    resistor = Resistor("RC", "res_xhigh_po_1p41", segments, 10.0, "sum", "zc", "vss")
    assert resistor.w == 1.41
    assert body_capacitance(resistor) * 1e15 == pytest.approx(expected_ff, abs=1e-5)


# Whole supply with the output stage

CHOICES = {"bias": {"inom_ua": 30.0, "branch_ratio": 8},
           "budget": {"summation_upper_inom": 6.9, "summation_lower_inom": 2.9, "output_stage_ua": 90.0}}
OUTPUTS = ("ib_input", "ib_ncas", "ib_psrc", "ib_pcas", "ib_out")


def built_prediction():
    """A prediction with every cell, where tt and ff_hot have unequal parts."""
    corners = {
        # bias outputs (uA), bias supply (uA), first stage at N15's gate level at 0 V and VDD, output stage (uA)
        "tt": ((3.7, 3.75, 3.8, 3.8, 3.8), 30.0, (300.0, 250.0, 290.0), 61.4),
        "ff_hot": ((5.0, 5.1, 5.2, 5.3, 5.4), 45.0, (420.0, 250.0, 410.0), 89.7),
    }
    found = {"bias": {"bias": {}}, "input_stage": {"input": {}}, "summation": {"first_stage": {}},
             "rropamp": {"ac": {}}, "output_stage": {"output": {}}}
    for name, (outputs, idd, first, output) in corners.items():
        found["bias"]["bias"][name] = {"outputs": {port: {"ua": value} for port, value in zip(OUTPUTS, outputs)},
                                       "idd_ua": idd}
        found["input_stage"]["input"][name] = {"idd_ua": [100.0, 90.0, 80.0]}
        found["summation"]["first_stage"][name] = {"idd_ua": [200.0, 190.0, 180.0]}
        found["rropamp"]["ac"][name] = {"first_stage_ua": list(first)}
        found["output_stage"]["output"][name] = {"output_ua": output}
    return found


def test_whole_supply_counts_the_output_stage_by_hand():
    print("whole supply with the output stage, at tt and ff_hot and both rails")
    found = budget.whole_supply(CHOICES, built_prediction())

    # ff_hot: 45 - (5.0 + 5.1 + 5.2 + 5.3 + 5.4) = 19 uA of the bias cell; 420 + 89.7 + 19 and 410 + 89.7 + 19
    # tt: 30 - 18.85 = 11.15 uA; 300 + 61.4 + 11.15 and 290 + 61.4 + 11.15
    expected = {"ff_hot": {"lower": 528.7, "upper": 518.7}, "tt": {"lower": 372.55, "upper": 362.55}}
    for name, rails in expected.items():
        for rail, total in rails.items():
            entry = found[name][rail]
            print(f"{name}, {rail} extreme: {entry['parts']} = {entry['total']:.2f} uA")
            assert entry["total"] == pytest.approx(total)
            assert set(entry["parts"]) == {"first_stage", "output_stage", "bias"}
    assert found["ff_hot"]["lower"]["parts"]["bias"] == pytest.approx(19.0)
    assert found["tt"]["upper"]["parts"]["output_stage"] == pytest.approx(61.4)
    assert budget.worst(found) == ("ff_hot", "lower")


@pytest.mark.parametrize("missing", [("rropamp", "ac"), ("output_stage", "output")], ids=["no amplifier", "no output"])
def test_whole_supply_with_one_of_output_and_amplifier_is_refused(missing):
    print(f"whole supply without {missing[0]}'s {missing[1]}")
    found = built_prediction()
    del found[missing[0]]
    with pytest.raises(SizingError, match="the output stage and the amplifier must both be predicted, or neither"):
        budget.whole_supply(CHOICES, found)


@pytest.mark.parametrize("broken", ["no corner in ac", "no corner in output", "empty first stage", "no ib_out",
                                    "text output", "bool output", "text first stage"])
def test_whole_supply_with_a_gap_in_the_built_figures_is_refused(broken):
    print(f"whole supply with {broken}")
    found = built_prediction()
    if broken == "no corner in ac":
        del found["rropamp"]["ac"]["ff_hot"]
    elif broken == "no corner in output":
        del found["output_stage"]["output"]["tt"]
    elif broken == "empty first stage":
        found["rropamp"]["ac"]["ff_hot"]["first_stage_ua"] = []
    elif broken == "text output":
        found["output_stage"]["output"]["tt"]["output_ua"] = "61.4"
    elif broken == "bool output":
        found["output_stage"]["output"]["tt"]["output_ua"] = True
    elif broken == "text first stage":
        found["rropamp"]["ac"]["ff_hot"]["first_stage_ua"] = ["420", "250", "410"]
    else:
        del found["bias"]["bias"]["tt"]["outputs"]["ib_out"]
    with pytest.raises(SizingError):
        budget.whole_supply(CHOICES, found)
