# Follower operating points of the output stage

import math
from types import SimpleNamespace

import numpy as np
import pytest

from lerailsizer.cells.output_stage import size
from lerailsizer.cells.output_stage.model import OutputStage
from lerailsizer.cells.output_stage.size import TOPOLOGY, Sizing, predict_follower
from lerailsizer.errors import SizingError
from lerailsizer.sizing.numeric import FOLLOWER_INSET_V, follower_grid

RLOAD = 20e3


class SquareLaw:
    """One finger by the square law, with no channel-length modulation and no capacitance."""

    def __init__(self, polarity, k=1e-3, vt=0.5):
        self.polarity = polarity
        self.k = k
        self.vt = vt

    def lookup(self, quantity, vgs, vds, vsb=0.0):
        vgs, vds = np.asarray(vgs, float), np.asarray(vds, float)
        vov = np.maximum(vgs - self.vt, 0.0)
        triode = vds < vov
        if quantity == "id":
            return np.where(triode, self.k * (vov * vds - vds ** 2 / 2), self.k / 2 * vov ** 2)
        if quantity == "gm":
            return np.where(triode, self.k * vds, self.k * vov)
        if quantity == "vdsat":
            return vov + 0 * vds
        return np.zeros(np.broadcast(vgs, vds, np.asarray(vsb, float)).shape)


# Output stage on square-law devices

# ib_out of 10 uA into PB15, copied three times by P15
FEED_A = 10e-6
FINGERS = {"PB15": 1, "P15": 3, "N15": 4, "NC15": 1, "NI15": 1, "PC15": 1, "PI15": 1}
TT = SimpleNamespace(name="tt", vdd=3.3)

# P15 is saturated there, so the load takes all of its 30 uA at VDD/2 + 30 uA x 20 kOhm
STARVED_V = TT.vdd / 2 + FINGERS["P15"] * FEED_A * RLOAD


def output_stage(vout=None, rload=RLOAD):
    tables = {("n_square", "tt"): SquareLaw("n"), ("p_square", "tt"): SquareLaw("p")}
    sizes = {"devices": {name: {"unit": f"{TOPOLOGY[name][4][0]}_square", "fingers": count}
                         for name, count in FINGERS.items()},
             "terminals": {name: entry[:4] for name, entry in TOPOLOGY.items()}}
    return OutputStage(sizes, tables, TT, lambda voltage: FEED_A, 3e3, 2e-12, 0.0, vout, rload)


def test_n15_carries_p15_current_less_the_load():
    levels = [0.5, TT.vdd / 2, 2.0, STARVED_V - 0.01]
    print(f"follower's output at {levels} V, load {RLOAD / 1e3:g} kOhm to VDD/2")
    stage = output_stage(levels)
    assert stage.points == len(levels)
    assert stage.source == pytest.approx([FINGERS["P15"] * FEED_A] * len(levels), rel=1e-9)
    for index, level in enumerate(levels):
        expected = FINGERS["P15"] * FEED_A - (level - TT.vdd / 2) / RLOAD
        n15 = float(stage.dev["N15"].current(stage.vg15[index], level))
        print(f"{level:.2f} V: N15 {stage.current[index] * 1e6:.3f} uA (hand {expected * 1e6:.3f}), read back at "
              f"its gate {n15 * 1e6:.3f} uA")
        assert stage.current[index] == pytest.approx(expected, rel=1e-6)
        assert n15 == pytest.approx(expected, rel=1e-6)

    # One figure set a point, and N15's gate rises as it carries more
    assert np.all(np.diff(stage.vg15) < 0)
    assert stage.gm15.shape == stage.margin("P15").shape == (len(levels),)
    for _, figures in stage.elements():
        assert figures["gm"].shape == (len(levels),) and figures["capacitance"].shape == (len(levels), 4, 4)


@pytest.mark.parametrize("levels", [[1.0, STARVED_V + 0.01], [STARVED_V + 0.3, STARVED_V + 0.01, 1.0]],
                         ids=["just past", "least of two past"])
def test_level_where_the_load_takes_all_of_p15_is_refused(levels):
    print(f"starved at {STARVED_V:.2f} V; follower's output at {levels} V")
    with pytest.raises(SizingError, match=rf"^at tt the load takes all of P15's current with the follower's output "
                                          rf"at {STARVED_V + 0.01:.2f} V, so N15 is off"):
        output_stage(levels)


def test_level_just_inside_is_held():
    stage = output_stage([1.0, STARVED_V - 0.01])
    print(f"N15 at {STARVED_V - 0.01:.2f} V carries {stage.current[1] * 1e6:.3f} uA")
    assert stage.current[1] == pytest.approx(0.01 / RLOAD, rel=1e-6)


def test_follower_without_a_load_resistance_is_refused():
    print("follower's output levels without the load resistance")
    with pytest.raises(SizingError, match="the follower's output stage needs the load resistance"):
        output_stage([1.0, 2.0], rload=None)


def test_without_levels_the_output_rests_at_half_the_supply():
    stage, follower = output_stage(), output_stage([TT.vdd / 2])
    print(f"servo: N15 {stage.current * 1e6:.3f} uA, gate {stage.vg15:.4f} V, gm15 {stage.gm15 * 1e6:.1f} uS")
    assert stage.points is None and stage.vout == TT.vdd / 2
    for value in (stage.current, stage.vg15, stage.gm15, stage.margin("P15"), stage.output_conductance()):
        assert isinstance(value, float)
    assert stage.current == pytest.approx(FINGERS["P15"] * FEED_A, rel=1e-9)
    for _, figures in stage.elements():
        assert np.shape(figures["gm"]) == () and np.shape(figures["capacitance"]) == (4, 4)

    # At VDD/2 the load takes nothing, so the follower's point is the servo's
    assert follower.current[0] == stage.current and follower.vg15[0] == stage.vg15


# P15 at the top of the follower's range

# ib_out a corner, and the fingers that carry the load at VDD - 0.1 V by hand: P15 is in triode there, a finger
# carrying k (Vov 0.1 - 0.005) with Vov = sqrt(2 ib_out / k)
TOP_CORNERS = {
    # 77.5 uA / 15 uA = 5.17, so 6
    "tt": (3.3, 20e-6, 6),
    # 70 uA / 10.81 uA = 6.47, so 7
    "ss_cold": (3.0, 12.5e-6, 7),
    # 85 uA / 25 uA = 3.4, so 4
    "ff_hot": (3.6, 45e-6, 4),
}


def top_sizing(order, corners=TOP_CORNERS, k=1e-3):
    sizing = object.__new__(Sizing)
    sizing.corners = [SimpleNamespace(name=name, vdd=corners[name][0]) for name in order]
    sizing.typical = sizing.corners[0]
    sizing.choices = {"p_unit": "p_square"}
    sizing.tables = {("p_square", name): SquareLaw("p", k=k) for name in order}
    sizing.fingers = {"PB15": 1}
    sizing.feed = lambda corner: (lambda voltage: corners[corner.name][1])
    sizing.load = (1e-12, RLOAD)
    return sizing


@pytest.mark.parametrize("name", list(TOP_CORNERS))
def test_top_start_at_one_corner_by_hand(name):
    vdd, feed, fingers = TOP_CORNERS[name]
    finger = 1e-3 * (math.sqrt(2 * feed / 1e-3) * 0.1 - 0.005)
    print(f"{name}: load {(vdd / 2 - 0.1) / RLOAD * 1e6:.1f} uA, a finger {finger * 1e6:.2f} uA, {fingers} fingers")
    assert top_sizing([name]).top_start() == (fingers, name)


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt"),
                                   ("ss_cold", "tt", "ff_hot")])
def test_top_start_takes_the_greatest_over_corners(order):
    print(f"P15 to carry the load at VDD - {FOLLOWER_INSET_V:g} V, corners in the order {order}")
    assert top_sizing(order).top_start() == (7, "ss_cold")


@pytest.mark.parametrize("share, fingers", [(1 - 1e-6, 4), (1 + 1e-6, 5)], ids=["just under", "just over"])
def test_top_start_needs_more_current_than_the_load(share, fingers):
    # A steep finger is saturated at 0.1 V, so each carries exactly ib_out, and the load is 4 x ib_out times share
    load = (3.3 / 2 - 0.1) / RLOAD
    corners = {"tt": (3.3, load / (4 * share), fingers)}
    print(f"the load at {share:.6f} times 4 fingers' current")
    assert top_sizing(["tt"], corners, k=1e-2).top_start() == (fingers, "tt")


# Least follower margin over the corners

MARGINS = {"tt": [70.0, 66.0, 68.0, 72.0], "ss_cold": [64.0, 61.5, 63.0, 67.0], "ff_hot": [75.0, 62.0, 69.0, 80.0]}


def margin_sizing(order, monkeypatch, refused=None):
    sizing = object.__new__(Sizing)
    sizing.corners = [SimpleNamespace(name=name, vdd=3.3) for name in order]
    sizing.choices = {"edge_inset_v": 0.08}
    sizing.visited = []

    def follower(where, corner, plain=True, top=None, edge=None):
        assert where is sizing and not plain and top == size.TOP_POINTS and edge == 0.08
        sizing.visited.append(corner.name)
        if corner.name == refused:
            raise SizingError(f"at {corner.name} the load takes all of P15's current")
        return {"follow_v": [2.9, 3.0, 3.1, 3.2], "pm_deg": MARGINS[corner.name]}

    monkeypatch.setattr(size, "predict_follower", follower)
    return sizing


@pytest.mark.parametrize("order", [("tt", "ss_cold", "ff_hot"), ("ff_hot", "ss_cold", "tt")])
def test_follower_margin_names_the_least_corner(order, monkeypatch):
    print(f"follower margins over the top points, corners in the order {order}")
    assert margin_sizing(order, monkeypatch).follower_margin() == ((61.5, "ss_cold", 3.0), None)


def test_follower_margin_stops_at_the_first_corner_under_the_least_and_tries_it_first_next(monkeypatch):
    print("follower margins against a least of 62 deg: ss_cold (61.5 deg) stops the search")
    sizing = margin_sizing(("tt", "ss_cold", "ff_hot"), monkeypatch)
    assert sizing.follower_margin(62.0) == ((61.5, "ss_cold", 3.0), None)
    assert sizing.visited == ["tt", "ss_cold"]
    sizing.visited.clear()
    assert sizing.follower_margin(62.0) == ((61.5, "ss_cold", 3.0), None)
    assert sizing.visited == ["ss_cold"]


def test_follower_margin_at_the_least_passes_every_corner(monkeypatch):
    sizing = margin_sizing(("tt", "ss_cold", "ff_hot"), monkeypatch)
    assert sizing.follower_margin(61.5) == ((61.5, "ss_cold", 3.0), None)
    assert sizing.visited == ["tt", "ss_cold", "ff_hot"]


def test_follower_margin_gives_the_reason_where_a_level_is_not_held(monkeypatch):
    found = margin_sizing(("tt", "ss_cold", "ff_hot"), monkeypatch, refused="ff_hot").follower_margin()
    print(f"ff_hot refused: {found}")
    assert found == (None, "at ff_hot the load takes all of P15's current")


# The follower's points

@pytest.mark.parametrize("vdd, count", [(3.0, 29), (3.3, 32), (3.6, 35)])
def test_follower_grid_runs_inside_each_rail_in_0_1_v_steps(vdd, count):
    points = follower_grid(vdd)
    print(f"VDD {vdd} V: {len(points)} points, {points[0]} to {points[-1]} V")
    assert len(points) == count
    assert points[0] == pytest.approx(FOLLOWER_INSET_V) and points[-1] == pytest.approx(vdd - FOLLOWER_INSET_V)
    assert np.diff(points) == pytest.approx(np.full(count - 1, 0.1))


class Stand:
    """Output stage, operating point and amplifier of predict_follower, each giving figures of the levels it gets."""

    def __init__(self, monkeypatch):
        self.asked = []
        monkeypatch.setattr(size, "operating_point", self.operating_point)
        monkeypatch.setattr(size, "Amplifier", self.amplifier)
        self.sizing = SimpleNamespace(first="first stage", load=(1e-12, RLOAD), output=self.output)

    def output(self, corner, rc=True, vout=None):
        levels = np.asarray(vout, float)
        self.asked.append(("output", rc, levels.tolist()))
        return SimpleNamespace(vg15=0.8 + 0.01 * levels, current=(40 - levels) * 1e-6,
                               margin=lambda name: 0.5 - 0.1 * levels, rc=rc, levels=levels)

    def operating_point(self, first, corner, out_level, vcm):
        levels = np.asarray(vcm, float)
        self.asked.append(("operating point", first, levels.tolist()))
        assert np.array_equal(out_level, 0.8 + 0.01 * levels)
        model = SimpleNamespace(margin_of=lambda name, nodes: 0.2 + 0.0 * nodes)
        return model, None, {"vcm": levels}, levels, None

    def amplifier(self, model, stage, points, nodes, output, load, with_rc=True):
        assert np.array_equal(points["vcm"], output.levels) and output.rc == with_rc
        margin = 60 + points["vcm"] if with_rc else 40 + points["vcm"]
        return SimpleNamespace(figures=lambda: {"pm_deg": margin, "ugf_hz": 1e7 + 0 * margin,
                                                "gain_db": 80 + 0 * margin})


@pytest.mark.parametrize("top", [1, 4, 31, 32])
def test_predict_follower_takes_the_top_points(top, monkeypatch):
    stand = Stand(monkeypatch)
    expected = follower_grid(TT.vdd)[-top:].tolist()
    found = predict_follower(stand.sizing, TT, top=top)
    print(f"top {top}: {found['follow_v'][0]} to {found['follow_v'][-1]} V, {len(found['follow_v'])} points")
    assert found["follow_v"] == expected and len(expected) == top
    assert found["follow_v"][-1] == pytest.approx(TT.vdd - FOLLOWER_INSET_V)
    assert [levels for _, _, levels in stand.asked] == [expected] * 3
    assert found["pm_deg"] == pytest.approx([60 + level for level in expected])
    assert found["pm_no_rc_deg"] == pytest.approx([40 + level for level in expected])
    assert found["follow_vsum"] == pytest.approx([0.8 + 0.01 * level for level in expected])
    for key in ("follow_ugf_mhz", "follow_gain_db", "follow_i15_ua", "follow_p15_margin"):
        assert len(found[key]) == top
    assert set(found["follow_margins"]) == {"P7", "P8", "N7", "N8"}
    assert all(len(values) == top for values in found["follow_margins"].values())


def test_predict_follower_takes_the_whole_grid_unless_told(monkeypatch):
    stand = Stand(monkeypatch)
    found = predict_follower(stand.sizing, TT, plain=False)
    print(f"whole grid: {len(found['follow_v'])} points")
    assert found["follow_v"] == follower_grid(TT.vdd).tolist()
    assert "pm_no_rc_deg" not in found and "follow_margins" not in found
