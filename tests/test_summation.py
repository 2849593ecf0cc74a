# Summation stage fold rule, margin checks and supply budget

import math

import pytest

from lerailsizer.cells.summation import fold
from lerailsizer.cells.summation.size import (CASCODES, PAIR_RAILS, SOURCES, check_cascodes, check_greatest,
                                              check_least, check_margins, rail_margins)
from lerailsizer.errors import SizingError
from lerailsizer.sizing import budget

NAN = float("nan")
MARGIN, RESERVE = 0.1, 0.05

# Fold rule inputs at three corners, chosen so that each side is set at a different corner
ROOMS = {"tt": {"n": 0.65, "p": 0.62}, "ss_cold": {"n": 0.68, "p": 0.65}, "ff_hot": {"n": 0.55, "p": 0.90}}
FLOORS = {"tt": {"n": 0.20, "p": 0.25}, "ss_cold": {"n": 0.30, "p": 0.22}, "ff_hot": {"n": 0.17, "p": 0.30}}
SCALES = {"tt": {"n": 1.0, "p": 1.0}, "ss_cold": {"n": 1.25, "p": 0.8}, "ff_hot": {"n": 0.8, "p": 1.25}}


def copied(table, changes=()):
    """A copy of a corner table with (corner, side, value) changes."""
    found = {name: dict(sides) for name, sides in table.items()}
    for name, side, value in changes:
        found[name][side] = value
    return found


def ordered(table, order):
    return {name: table[name] for name in order}


# Fold rule

def test_fold_by_hand():
    print("fold rule at three corners, margin 0.1 V and reserve 0.05 V")
    found = fold.choose(ROOMS, FLOORS, SCALES, MARGIN, RESERVE)

    # n side: (floor + 0.15 V) / scale is 0.35, 0.36 and 0.40 V, so ff_hot sets the fold at 0.40 V. The sources
    # keep 0.20, 0.20 and 0.8 x 0.40 - 0.17 = 0.15 V, the pair 0.25, 0.68 - 0.50 = 0.18 and 0.23 V
    n_fold, n_pair, n_pair_at, n_sources, n_sources_at = found["n"]
    assert n_fold == pytest.approx(0.40)
    assert (n_pair, n_pair_at) == (pytest.approx(0.18), "ss_cold")
    assert (n_sources, n_sources_at) == (pytest.approx(0.15), "ff_hot")

    # p side: 0.40, 0.37 / 0.8 = 0.4625 and 0.45 / 1.25 = 0.36 V, so ss_cold sets 0.4625 V. The sources keep
    # 0.2125, 0.15 and 0.278125 V, the pair 0.62 - 0.4625 = 0.1575, 0.65 - 0.37 = 0.28 and 0.321875 V
    p_fold, p_pair, p_pair_at, p_sources, p_sources_at = found["p"]
    assert p_fold == pytest.approx(0.4625)
    assert (p_pair, p_pair_at) == (pytest.approx(0.1575), "tt")
    assert (p_sources, p_sources_at) == (pytest.approx(0.15), "ss_cold")


def test_fold_is_the_least_that_keeps_the_reserve():
    found = fold.choose(ROOMS, FLOORS, SCALES, MARGIN, RESERVE)
    for side in fold.SIDES:
        value = found[side][0]
        kept = [SCALES[name][side] * value - FLOORS[name][side] for name in ROOMS]
        lower = [SCALES[name][side] * (value - 0.001) - FLOORS[name][side] for name in ROOMS]
        print(f"{side} side at {value:.4f} V: sources keep {min(kept):.4f} V, and 1 mV less leaves {min(lower):.4f} V")
        assert min(kept) == pytest.approx(MARGIN + RESERVE)
        assert min(lower) < MARGIN + RESERVE


@pytest.mark.parametrize("side, corner, taken", [("n", "ss_cold", 0.50), ("p", "tt", 0.4625)])
def test_pair_margin_just_above_the_limit_passes(side, corner, taken):
    # The pair keeps its room less scale x fold, which is 1.25 x 0.40 V (n side) and 1.0 x 0.4625 V (p side)
    rooms = copied(ROOMS, [(corner, side, taken + MARGIN + 0.001)])
    found = fold.choose(rooms, FLOORS, SCALES, MARGIN, RESERVE)
    print(f"{side}-pair keeps {found[side][1]:.4f} V at {found[side][2]}")
    assert found[side][1:3] == (pytest.approx(0.101), corner)


@pytest.mark.parametrize("side, corner, taken", [("n", "ss_cold", 0.50), ("p", "tt", 0.4625)])
def test_pair_margin_just_below_the_limit_is_refused(side, corner, taken):
    rooms = copied(ROOMS, [(corner, side, taken + MARGIN - 0.001)])
    with pytest.raises(SizingError, match=rf"leaves the {side}-pair 0\.099 V at {corner}, less than 0\.1 V"):
        fold.choose(rooms, FLOORS, SCALES, MARGIN, RESERVE)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_fold_corner_is_found_in_either_order(order):
    print(f"two corners in the order {order}")
    rooms = {"tt": {"n": 0.9, "p": 0.9}, "ff_hot": {"n": 0.9, "p": 0.9}}
    floors = {"tt": {"n": 0.20, "p": 0.35}, "ff_hot": {"n": 0.30, "p": 0.25}}
    scales = {"tt": {"n": 1.0, "p": 1.0}, "ff_hot": {"n": 1.0, "p": 1.0}}
    found = fold.choose(ordered(rooms, order), ordered(floors, order), ordered(scales, order), MARGIN, RESERVE)

    # The n side is set by ff_hot (0.30 + 0.15 V), the p side by tt (0.35 + 0.15 V)
    assert found["n"][0] == pytest.approx(0.45) and found["n"][4] == "ff_hot"
    assert found["p"][0] == pytest.approx(0.50) and found["p"][4] == "tt"


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_refused_pair_corner_is_named_in_either_order(order):
    rooms = {"tt": {"n": 0.53, "p": 0.9}, "ff_hot": {"n": 0.52, "p": 0.9}}
    floors = {"tt": {"n": 0.25, "p": 0.25}, "ff_hot": {"n": 0.25, "p": 0.25}}
    scales = {"tt": {"n": 1.0, "p": 1.0}, "ff_hot": {"n": 1.0, "p": 1.0}}

    # At a fold of 0.40 V the n-pair keeps 0.13 V at tt and 0.12 V at ff_hot, both under a 0.15 V margin, and
    # the refusal names the least
    with pytest.raises(SizingError, match=r"n-pair 0\.120 V at ff_hot"):
        fold.choose(ordered(rooms, order), ordered(floors, order), ordered(scales, order), 0.15, 0.0)


def test_sides_are_independent():
    print("a change of every n-side input leaves the p side as it was")
    changed = [(name, "n", value) for name, value in (("tt", 0.21), ("ss_cold", 0.31), ("ff_hot", 0.18))]
    before = fold.choose(ROOMS, FLOORS, SCALES, MARGIN, RESERVE)
    after = fold.choose(copied(ROOMS, [(name, "n", 0.9) for name in ROOMS]), copied(FLOORS, changed),
                        copied(SCALES, [("ss_cold", "n", 1.1)]), MARGIN, RESERVE)
    assert after["p"] == before["p"]
    assert after["n"][0] != pytest.approx(before["n"][0])


def test_refusal_of_one_side_names_that_side():
    rooms = copied(ROOMS, [("tt", "p", 0.5125)])
    with pytest.raises(SizingError, match=r"p-side fold .* leaves the p-pair 0\.050 V at tt"):
        fold.choose(rooms, FLOORS, SCALES, MARGIN, RESERVE)


def without(table, name, side=None):
    found = copied(table)
    if side is None:
        del found[name]
    else:
        del found[name][side]
    return found


@pytest.mark.parametrize("rooms, floors, scales, message", [
    (without(ROOMS, "ff_hot"), FLOORS, SCALES, "source floors name corners"),
    (ROOMS, without(FLOORS, "ff_hot"), SCALES, "source floors name corners"),
    (ROOMS, FLOORS, without(SCALES, "ss_cold"), "fold scales name corners"),
    (without(ROOMS, "tt", "p"), FLOORS, SCALES, "p-side pair rooms is missing"),
    ({}, FLOORS, SCALES, "no pair rooms"),
    (ROOMS, None, SCALES, "no source floors"),
    (copied(ROOMS, [("ss_cold", "n", NAN)]), FLOORS, SCALES, "n-side pair rooms is not a number"),
    (ROOMS, copied(FLOORS, [("tt", "p", NAN)]), SCALES, "p-side source floors is not a number"),
    (ROOMS, copied(FLOORS, [("tt", "n", math.inf)]), SCALES, "n-side source floors is not a number"),
    (ROOMS, FLOORS, copied(SCALES, [("ff_hot", "p", "high")]), "p-side fold scales is missing or not a number"),
    (ROOMS, FLOORS, copied(SCALES, [("ff_hot", "p", 0.0)]), "fold scale is not positive"),
    (ROOMS, FLOORS, copied(SCALES, [("tt", "n", -1.0)]), "fold scale is not positive"),
])
def test_missing_or_garbled_fold_inputs_are_refused(rooms, floors, scales, message):
    with pytest.raises(SizingError, match=message):
        fold.choose(rooms, floors, scales, MARGIN, RESERVE)


@pytest.mark.parametrize("margin, reserve, what", [(NAN, RESERVE, "margin"), (MARGIN, NAN, "reserve"),
                                                   (-0.001, RESERVE, "margin"), (MARGIN, -0.001, "reserve"),
                                                   (MARGIN, math.inf, "reserve"), (True, RESERVE, "margin"),
                                                   ("0.1", RESERVE, "margin"), (MARGIN, None, "reserve")])
def test_nan_margin_or_reserve_is_refused(margin, reserve, what):
    print(f"fold rule with margin {margin!r} and reserve {reserve!r}")
    with pytest.raises(SizingError, match=rf"the fold's {what} .* is not a voltage"):
        fold.choose(ROOMS, FLOORS, SCALES, margin, reserve)


def test_zero_margin_and_reserve_pass():
    # n side: the fold is the greatest floor over scale, 0.30 / 1.25 = 0.24 V at ss_cold, where the sources keep 0 V
    found = fold.choose(ROOMS, FLOORS, SCALES, 0.0, 0.0)
    print(f"n side at {found['n'][0]:.4f} V with no margin and no reserve")
    assert found["n"][0] == pytest.approx(0.24)
    assert (found["n"][3], found["n"][4]) == (pytest.approx(0.0), "ss_cold")


# Margins beyond saturation at the rails

VCM = [0.0, 0.8, 1.6, 2.4, 3.3]


def margins(changes=None, default=0.3):
    """Margins of every held device and cascode at the five points of VCM, with {device: values} changes."""
    found = {name: [default] * len(VCM) for name in (*SOURCES, *PAIR_RAILS, *CASCODES)}
    found.update(changes or {})
    return {"vcm": list(VCM), "margins": found}


def test_rails_are_taken_where_each_device_conducts():
    entry = margins({"N11": [0.21, 0.1, 0.1, 0.1, 0.25], "P11": [0.25, 0.1, 0.1, 0.1, 0.22],
                     "N1": [0.25, 0.1, 0.1, 0.1, 0.23], "P1": [0.24, 0.1, 0.1, 0.1, 0.26],
                     "P5": [0.20, 0.1, 0.1, 0.1, 0.27], "N5": [0.28, 0.1, 0.1, 0.1, 0.19]})
    found = rail_margins(entry)
    print(f"rail margins: N11 {found['N11']}, P11 {found['P11']}, P5 {found['P5']}, N5 {found['N5']}")

    # The middle points are below every rail value, and no rule holds there
    assert found["N11"] == (0.21, "lower")
    assert found["P11"] == (0.22, "upper")
    assert found["N1"] == (0.23, "upper")
    assert found["P1"] == (0.24, "lower")
    assert found["P5"] == (0.20, "lower")
    assert found["N5"] == (0.19, "upper")
    assert set(found) == {*SOURCES, *PAIR_RAILS}


def test_margin_at_the_limit_passes():
    check_margins({"tt": margins({"P13": [0.3, 0.3, 0.3, 0.3, 0.101], "N1": [0.3, 0.3, 0.3, 0.3, 0.1]})}, 0.1)


@pytest.mark.parametrize("device, values, rail", [
    ("P13", [0.3, 0.3, 0.3, 0.3, 0.099], "upper"),
    ("N13", [0.099, 0.3, 0.3, 0.3, 0.3], "lower"),
    ("N6", [0.3, 0.3, 0.3, 0.3, 0.099], "upper"),
    ("P6", [0.099, 0.3, 0.3, 0.3, 0.3], "lower"),
    ("N2", [0.3, 0.3, 0.3, 0.3, 0.099], "upper"),
    ("P2", [0.099, 0.3, 0.3, 0.3, 0.3], "lower"),
])
def test_margin_just_under_the_limit_is_refused(device, values, rail):
    with pytest.raises(SizingError, match=rf"at tt {device} is 0\.099 V beyond saturation at the {rail} rail, "
                                          r"less than sat_margin_v = 0\.1 V"):
        check_margins({"tt": margins({device: values})}, 0.1)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_refused_margin_corner_is_named_in_either_order(order):
    prediction = {"tt": margins(), "ss_cold": margins({"P14": [0.3, 0.3, 0.3, 0.3, 0.05]})}
    with pytest.raises(SizingError, match=r"at ss_cold P14 is 0\.050 V"):
        check_margins(ordered(prediction, order), 0.1)


@pytest.mark.parametrize("order", [("ss_cold", "tt"), ("tt", "ss_cold")])
def test_worst_of_two_refused_margins_is_named(order):
    prediction = {"tt": margins({"N11": [0.08, 0.3, 0.3, 0.3, 0.3]}),
                  "ss_cold": margins({"N12": [0.03, 0.3, 0.3, 0.3, 0.3]})}
    with pytest.raises(SizingError, match=r"at ss_cold N12 is 0\.030 V"):
        check_margins(ordered(prediction, order), 0.1)


@pytest.mark.parametrize("p5, n1", [(0.02, 0.09), (0.09, 0.02)])
def test_least_of_two_refused_devices_is_named(p5, n1):
    entry = margins({"P5": [p5, 0.3, 0.3, 0.3, 0.3], "N1": [0.3, 0.3, 0.3, 0.3, n1]})
    device, value = ("P5", p5) if p5 < n1 else ("N1", n1)
    with pytest.raises(SizingError, match=rf"at tt {device} is {value:.3f} V"):
        check_margins({"tt": entry}, 0.1)


NOT_NUMBERS = "at tt the first stage's margin of {} is missing or not a list of numbers"


@pytest.mark.parametrize("prediction, message", [
    ({}, "no summation corner was predicted"),
    (None, "no summation corner was predicted"),
    ({"tt": margins({"N14": [NAN, 0.3, 0.3, 0.3, 0.3]})}, NOT_NUMBERS.format("N14")),
    ({"tt": margins({"P1": [NAN, 0.3, 0.3, 0.3, 0.3]})}, NOT_NUMBERS.format("P1")),
])
def test_empty_or_nan_margins_are_refused(prediction, message):
    with pytest.raises(SizingError, match=message):
        check_margins(prediction, 0.1)


def test_nan_at_the_second_rail_of_a_source_is_refused():
    # P5 is held at both rails; the lower rail is finite and the upper one is not
    with pytest.raises(SizingError, match=NOT_NUMBERS.format("P5")):
        check_margins({"tt": margins({"P5": [0.3, 0.3, 0.3, 0.3, NAN]})}, 0.1)


def broken_margins(device, broken):
    """A corner's margins with one device's list broken, or without its margins."""
    entry = margins()
    if broken == "no margins":
        del entry["margins"]
    elif broken == "missing":
        del entry["margins"][device]
    elif broken == "empty":
        entry["margins"][device] = []
    elif broken == "text":
        entry["margins"][device] = [0.3, "high", 0.3, 0.3, 0.3]
    elif broken == "bool":
        entry["margins"][device] = [True, 0.3, 0.3, 0.3, True]
    else:
        entry["margins"][device] = [0.3, 0.3, 0.3, 0.3]
    return entry


@pytest.mark.parametrize("broken, message", [
    ("no margins", "at tt the first stage's prediction has no margins"),
    ("missing", NOT_NUMBERS.format("N5")),
    ("empty", NOT_NUMBERS.format("N5")),
    ("text", NOT_NUMBERS.format("N5")),
    ("bool", NOT_NUMBERS.format("N5")),
    ("short", "^at tt the first stage has 4 figures for 5 common-mode points"),
])
def test_missing_or_garbled_margins_are_refused(broken, message):
    print(f"N5 margins {broken}")
    with pytest.raises(SizingError, match=message):
        check_margins({"tt": broken_margins("N5", broken)}, 0.1)


# Gain and lag over the common mode

def figure(values):
    return {"vcm": list(VCM), "gain_db": list(values), "lag_deg": list(values)}


def test_gain_at_the_limit_passes():
    check_least({"tt": figure([70.0, 60.001, 60.0, 65.0, 70.0])}, "gain_db", 60.0, "gain_least_db", "dB")


@pytest.mark.parametrize("values, least, vcm", [([59.999, 61.0, 62.0, 63.0, 64.0], "59.999", "0.00"),
                                                ([64.0, 63.0, 62.0, 61.0, 59.999], "59.999", "3.30"),
                                                ([61.0, 59.5, 62.0, 59.999, 64.0], "59.500", "0.80")])
def test_gain_just_under_the_limit_is_refused_at_its_least_point(values, least, vcm):
    print(f"gain {values} against 60 dB")
    with pytest.raises(SizingError, match=rf"at tt the first stage's gain_db is {least} dB at Vcm = {vcm} V, "
                                          r"below gain_least_db = 60 dB"):
        check_least({"tt": figure(values)}, "gain_db", 60.0, "gain_least_db", "dB")


def test_lag_at_the_limit_passes():
    check_greatest({"tt": figure([3.0, 4.999, 5.0, 2.0, 1.0])}, "lag_deg", 5.0, "lag_limit_deg", "deg")


@pytest.mark.parametrize("values, greatest, vcm", [([5.001, 4.0, 3.0, 2.0, 1.0], "5.001", "0.00"),
                                                   ([1.0, 2.0, 3.0, 4.0, 5.001], "5.001", "3.30"),
                                                   ([4.0, 5.001, 3.0, 5.5, 1.0], "5.500", "2.40")])
def test_lag_just_over_the_limit_is_refused_at_its_greatest_point(values, greatest, vcm):
    print(f"lag {values} against 5 deg")
    with pytest.raises(SizingError, match=rf"at tt the first stage's lag_deg is {greatest} deg at Vcm = {vcm} V, "
                                          r"above lag_limit_deg = 5 deg"):
        check_greatest({"tt": figure(values)}, "lag_deg", 5.0, "lag_limit_deg", "deg")


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_refused_gain_and_lag_corner_is_named_in_either_order(order):
    gains = {"tt": figure([65.0] * 5), "ff_hot": figure([65.0, 58.0, 65.0, 65.0, 65.0])}
    with pytest.raises(SizingError, match=r"at ff_hot .* 58\.000 dB at Vcm = 0\.80 V"):
        check_least(ordered(gains, order), "gain_db", 60.0, "gain_least_db", "dB")
    lags = {"tt": figure([1.0] * 5), "ff_hot": figure([1.0, 1.0, 1.0, 7.0, 1.0])}
    with pytest.raises(SizingError, match=r"at ff_hot .* 7\.000 deg at Vcm = 2\.40 V"):
        check_greatest(ordered(lags, order), "lag_deg", 5.0, "lag_limit_deg", "deg")


@pytest.mark.parametrize("order", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_worst_of_two_refused_gains_is_named(order):
    gains = {"tt": figure([59.0] * 5), "ff_hot": figure([65.0, 65.0, 52.0, 65.0, 65.0])}
    with pytest.raises(SizingError, match=r"at ff_hot .* 52\.000 dB at Vcm = 1\.60 V"):
        check_least(ordered(gains, order), "gain_db", 60.0, "gain_least_db", "dB")


@pytest.mark.parametrize("order", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_worst_of_two_refused_lags_is_named(order):
    lags = {"tt": figure([6.0] * 5), "ff_hot": figure([1.0, 9.0, 1.0, 1.0, 1.0])}
    with pytest.raises(SizingError, match=r"at ff_hot .* 9\.000 deg at Vcm = 0\.80 V"):
        check_greatest(ordered(lags, order), "lag_deg", 5.0, "lag_limit_deg", "deg")


def garbled(key, good):
    """(prediction, message) pairs that lack the figure key, hold a value that is not a number or give a grid of
    another length; good passes the check."""
    def entry(value):
        return {"vcm": list(VCM), key: [good, value, good, good, good]}
    figures = f"the first stage's {key} is missing or not a list of numbers"
    return [({}, "no summation corner was predicted"), (None, "no summation corner was predicted"),
            ({"tt": {}}, f"at tt {figures}"), ({"tt": {"vcm": list(VCM), key: []}}, f"at tt {figures}"),
            ({"tt": entry(NAN)}, f"at tt {figures}"), ({"tt": entry(math.inf)}, f"at tt {figures}"),
            ({"tt": entry("high")}, f"at tt {figures}"), ({"tt": entry(None)}, f"at tt {figures}"),
            ({"tt": entry(True)}, f"at tt {figures}"),
            ({"tt": entry(good), "ff_hot": {"vcm": list(VCM)}}, f"at ff_hot {figures}"),
            ({"tt": {key: [good] * 5}}, "at tt the first stage's common-mode grid is missing or not a list of numbers"),
            ({"tt": {"vcm": VCM[:4], key: [good] * 5}}, "at tt the first stage has 5 figures for 4 common-mode points"),
            ({"tt": {"vcm": VCM, key: [good] * 4}}, "at tt the first stage has 4 figures for 5 common-mode points")]


@pytest.mark.parametrize("prediction, message", garbled("gain_db", 65.0))
def test_missing_or_garbled_gain_is_refused(prediction, message):
    with pytest.raises(SizingError, match=message):
        check_least(prediction, "gain_db", 60.0, "gain_least_db", "dB")


@pytest.mark.parametrize("prediction, message", garbled("lag_deg", 1.0))
def test_missing_or_garbled_lag_is_refused(prediction, message):
    with pytest.raises(SizingError, match=message):
        check_greatest(prediction, "lag_deg", 5.0, "lag_limit_deg", "deg")


# Cascodes over the whole common-mode range

def test_cascode_at_the_limit_passes():
    check_cascodes({"tt": margins({"P7": [0.3, 0.1, 0.3, 0.3, 0.3], "N8": [0.3, 0.3, 0.101, 0.3, 0.3]})}, 0.1)


@pytest.mark.parametrize("device", CASCODES)
@pytest.mark.parametrize("values, vcm", [([0.3, 0.099, 0.3, 0.3, 0.3], "0.80"),
                                         ([0.3, 0.3, 0.3, 0.15, 0.099], "3.30"),
                                         ([0.3, 0.3, 0.099, 0.2, 0.3], "1.60")])
def test_cascode_just_under_the_limit_is_refused_at_its_least_point(device, values, vcm):
    with pytest.raises(SizingError, match=rf"at tt the cascode {device} is 0\.099 V beyond saturation at "
                                          rf"Vcm = {vcm} V, less than cascode_margin_v = 0\.1 V"):
        check_cascodes({"tt": margins({device: values})}, 0.1)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_refused_cascode_corner_is_named_in_either_order(order):
    prediction = {"tt": margins(), "ff_hot": margins({"N7": [0.3, 0.3, 0.3, 0.3, 0.04]})}
    with pytest.raises(SizingError, match=r"at ff_hot the cascode N7 is 0\.040 V .* Vcm = 3\.30 V"):
        check_cascodes(ordered(prediction, order), 0.1)


@pytest.mark.parametrize("order", [("ff_hot", "tt"), ("tt", "ff_hot")])
def test_worst_of_two_refused_cascodes_is_named(order):
    prediction = {"tt": margins({"P8": [0.09, 0.3, 0.3, 0.3, 0.3]}),
                  "ff_hot": margins({"P8": [0.3, 0.02, 0.3, 0.3, 0.3]})}
    with pytest.raises(SizingError, match=r"at ff_hot the cascode P8 is 0\.020 V"):
        check_cascodes(ordered(prediction, order), 0.1)


def test_nan_cascode_margin_is_refused():
    with pytest.raises(SizingError, match=NOT_NUMBERS.format("P7")):
        check_cascodes({"tt": margins({"P7": [0.3, 0.3, NAN, 0.3, 0.3]})}, 0.1)


@pytest.mark.parametrize("prediction", [{}, None])
def test_empty_cascode_prediction_is_refused(prediction):
    with pytest.raises(SizingError, match="no summation corner was predicted"):
        check_cascodes(prediction, 0.1)


@pytest.mark.parametrize("broken, message", [
    ("no margins", "at tt the first stage's prediction has no margins"),
    ("missing", NOT_NUMBERS.format("N8")),
    ("empty", NOT_NUMBERS.format("N8")),
    ("text", NOT_NUMBERS.format("N8")),
    ("bool", NOT_NUMBERS.format("N8")),
    ("short", "at tt the first stage has 4 figures for 5 common-mode points"),
])
def test_missing_or_garbled_cascode_margins_are_refused(broken, message):
    print(f"N8 margins {broken}")
    with pytest.raises(SizingError, match=message):
        check_cascodes({"tt": broken_margins("N8", broken)}, 0.1)


# Whole supply with the first stage predicted

CHOICES = {"bias": {"inom_ua": 30.0, "branch_ratio": 8},
           "budget": {"summation_upper_inom": 6.9, "summation_lower_inom": 2.9, "output_stage_ua": 90.0}}

# Per corner: ib_input, ib_ncas, ib_psrc, ib_pcas and ib_out in uA, the bias supply, the input stage's supply at
# both rails and the first stage's at both rails
CORNERS = {"ff_hot": ((5.25, 5.0, 5.5, 5.4, 5.3), 40.0, (120.0, 100.0), (210.0, 190.0)),
           "tt": ((3.75, 3.6, 3.9, 3.8, 3.7), 30.0, (80.0, 70.0), (150.0, 160.0))}


def supply_prediction(corners, first_corners=None):
    bias, stage, first = {}, {}, {}
    for name, (outputs, generator, (stage_lower, stage_upper), (first_lower, first_upper)) in corners.items():
        ports = ("ib_input", "ib_ncas", "ib_psrc", "ib_pcas", "ib_out")
        bias[name] = {"outputs": {port: {"ua": value} for port, value in zip(ports, outputs)}, "idd_ua": generator}
        stage[name] = {"idd_ua": [stage_lower, 50.0, stage_upper]}
        first[name] = {"idd_ua": [first_lower, 120.0, first_upper]}
    if first_corners is not None:
        first = {name: first[name] for name in first_corners}
    return {"bias": {"bias": bias}, "input_stage": {"input": stage}, "summation": {"first_stage": first}}


def test_first_stage_supply_by_hand():
    print("whole supply at ff_hot with the first stage predicted")
    found = budget.whole_supply(CHOICES, supply_prediction({"ff_hot": CORNERS["ff_hot"]}))["ff_hot"]

    # Scale 5.25 / 3.75 = 1.4, so the output stage takes 90 x 1.4 = 126 uA. The generator keeps
    # 40 - (5.25 + 5.0 + 5.5 + 5.4) = 18.85 uA, with ib_out still in it. The input stage's 120 and 100 uA
    # and the plan shares (2.9 and 6.9 times 42 uA) are not counted
    assert found["lower"]["parts"] == {"first_stage": 210.0, "output_stage": pytest.approx(126.0),
                                       "bias": pytest.approx(18.85)}
    assert found["upper"]["parts"] == {"first_stage": 190.0, "output_stage": pytest.approx(126.0),
                                       "bias": pytest.approx(18.85)}
    assert found["lower"]["total"] == pytest.approx(354.85)
    assert found["upper"]["total"] == pytest.approx(334.85)
    assert found["lower"]["inom"] == pytest.approx(42.0)


def test_first_stage_needs_no_plan_share():
    choices = {"bias": CHOICES["bias"], "budget": {"output_stage_ua": 90.0}}
    found = budget.whole_supply(choices, supply_prediction({"tt": CORNERS["tt"]}))["tt"]

    # Scale 1, so 160 + 90 + 30 - (3.75 + 3.6 + 3.9 + 3.8) = 264.95 uA at the upper rail
    print(f"tt upper: {found['upper']['total']:.2f} uA")
    assert found["upper"]["total"] == pytest.approx(264.95)
    assert found["lower"]["total"] == pytest.approx(254.95)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_greatest_first_stage_supply_is_named_in_either_order(order):
    found = budget.whole_supply(CHOICES, supply_prediction(ordered(CORNERS, order)))
    assert budget.worst(found) == ("ff_hot", "lower")
    with pytest.raises(SizingError, match=r"at ff_hot the whole amplifier is predicted to draw 354\.\d uA "
                                          r"at the lower"):
        budget.check(found, 354.8)
    budget.check(found, 354.9)


@pytest.mark.parametrize("first_corners", [("tt",), ()])
def test_first_stage_without_a_corner_fails(first_corners):
    with pytest.raises(SizingError, match="no prediction at ff_hot"):
        budget.whole_supply(CHOICES, supply_prediction(CORNERS, first_corners))


@pytest.mark.parametrize("broken", ["no ib_ncas", "no ib_pcas", "empty idd", "nan idd"])
def test_missing_or_garbled_first_stage_figures_fail(broken):
    found = supply_prediction({"ff_hot": CORNERS["ff_hot"]})
    if broken == "no ib_ncas":
        del found["bias"]["bias"]["ff_hot"]["outputs"]["ib_ncas"]
    elif broken == "no ib_pcas":
        del found["bias"]["bias"]["ff_hot"]["outputs"]["ib_pcas"]
    elif broken == "empty idd":
        found["summation"]["first_stage"]["ff_hot"]["idd_ua"] = []
    else:
        found["summation"]["first_stage"]["ff_hot"]["idd_ua"] = [NAN, 120.0, 190.0]
    with pytest.raises(SizingError):
        budget.check(budget.whole_supply(CHOICES, found), 620.0)
