# ac bench and loop probe on stand-in circuits

import math
import re
import shutil
from pathlib import Path

import pytest

from lerailsizer import spice
from lerailsizer.errors import LerailError, SpiceError
from lerailsizer.sizing.numeric import grid
from lerailsizer.spec import read_toml
from lerailsizer.verify import AC_FIGURES, AC_POINTS, ac_rows, compare_ac, compare_probe, read_points, read_probe

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"
PROBE = ROOT / "benches" / "loop_probe.sp"
TOLERANCES = read_toml(ROOT / "designs" / "rropamp" / "tolerances.toml")

# Stand-in values: gm into R1 || C1, a gain of A2 behind it, and Rout into the bench's 1 pF || 20 kOhm
GM = 300e-6
R1 = 1e6
C1 = 30e-12
A2 = 10.0
ROUT = 10e3
RSUPPLY = 33e3
CLOAD = 1e-12
RLOAD = 20e3

# Third pole of the buffered R3 C3 section
R3 = 10e3
C3 = 3.2e-12

# The stand-in references its output to VDD/2 and senses the common mode as the mean of inp and inn, so the
# servo holds the differential input at exactly zero and gm is that of the common mode alone. The inner nodes
# of the real cells exist only for the bench's nodesets and the levels that it reads back
STAND_IN = """
.subckt held_bias vss
Rnb nb vss 1meg
Rpb pb vss 1meg
Rsu su vss 1meg
.ends

.subckt held_input vss
Rvrefn vrefn vss 1meg
Rvrefp vrefp vss 1meg
Rpbg pbg vss 1meg
.ends

.subckt held_summation vss
Rm m vss 1meg
Rzn zn vss 1meg
Rzp zp vss 1meg
.ends

.subckt held_output vss
Rzc zc vss 1meg
.ends

.subckt rropamp vdd vss pd inp inn out
Rsupply vdd vss {supply:g}
Rpd pd vss 1meg
Emid mid vss vdd vss 0.5
Bgm mid n1 I = ({gm})*(v(inp) - v(inn))
R1 n1 mid {r1:g}
C1 n1 mid {c1:g}
{section}
Edrive drive mid {sense} mid {a2:g}
Rout drive out {rout:g}
{inputs}
{held}
Xbias vss held_bias
Xinput vss held_input
Xsummation vss held_summation
Xoutput vss held_output
.ends
"""

HELD = "\n".join(f"R{name} {name} vss 1meg" for name in
                 ("sum", "ib_input", "ib_ncas", "ib_pcas", "ib_psrc", "ib_out", "n1d", "n2d", "p1d", "p2d"))

COMMON_MODE = "(v(inp) + v(inn))/2"
SLOPED = f"{GM:g}*(1 + {{slope}}*{COMMON_MODE})"
THIRD_POLE = f"Ebuffer n1b mid n1 mid 1\nR3 n1b n3 {R3:g}\nC3 n3 mid {C3:g}"


def stand_in(gm=SLOPED.format(slope=0.1), r1=R1, c1=C1, third=False, cin=0.0, rin=math.inf):
    inputs = []
    if cin:
        inputs.append(f"Cin inn vss {cin:g}")
    if math.isfinite(rin):
        inputs.append(f"Rin inn mid {rin:g}")
    return STAND_IN.format(supply=RSUPPLY, gm=gm, r1=r1, c1=c1, section=THIRD_POLE if third else "",
                           sense="n3" if third else "n1", a2=A2, rout=ROUT, inputs="\n".join(inputs),
                           held=HELD)


def run_deck(folder, deck_path, vdd=3.3, **changes):
    """A bench on the stand-in, from a copy of the deck beside a params.spice of its own."""
    shutil.copy(deck_path, folder / deck_path.name)
    (folder / "params.spice").write_text("* bench parameters for the stand-in runs\n"
                                         f".param cload = {CLOAD:g}\n.param rload = {RLOAD:g}\n")
    title, _, body = spice.read_deck(folder / deck_path.name).partition("\n")
    deck = f"{title}\n.param vdd={vdd}\n{stand_in(**changes)}\n{body}"
    return spice.run(deck, folder=folder, name="stand_in")


def run_bench(folder, vdd=3.3, **changes):
    return read_points(run_deck(folder, BENCH, vdd, **changes), AC_POINTS)


def loop(gm, r1=R1, c1=C1, cin=0.0, rin=math.inf):
    """DC gain and the two poles of the stand-in with its load, and with whatever else hangs on out."""
    shunt = 1 / (1 / RLOAD + 1 / rin)
    dc = gm * r1 * A2 * shunt / (ROUT + shunt)
    first = 1 / (2 * math.pi * r1 * c1)
    second = 1 / (2 * math.pi * (ROUT * shunt / (ROUT + shunt)) * (CLOAD + cin))
    return dc, first, second


def two_pole(dc, first, second):
    """Unity crossing (Hz) and phase margin (deg) of dc / ((1 + jf/p1)(1 + jf/p2))."""
    # |T| = 1 is a quadratic in f^2: f^4 / (p1 p2)^2 + f^2 (1/p1^2 + 1/p2^2) + 1 - dc^2 = 0
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc ** 2
    frequency = math.sqrt(-2 * c / (b + math.sqrt(b * b - 4 * a * c)))
    return frequency, 180 - math.degrees(math.atan(frequency / first) + math.atan(frequency / second))


def crossing(dc, poles):
    """Unity crossing (Hz) and phase margin (deg) of dc over real poles, by bisection in log frequency."""
    low, high = 0.0, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        magnitude = dc / math.prod(math.hypot(1, 10 ** middle / pole) for pole in poles)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    frequency = 10 ** low
    return frequency, 180 - sum(math.degrees(math.atan(frequency / pole)) for pole in poles)


def gain_at_1hz(dc, poles):
    return 20 * math.log10(dc / math.prod(math.hypot(1, 1 / pole) for pole in poles))


@pytest.mark.parametrize("vdd, count", [(3.3, 67), (3.0, 61)])
def test_two_pole_loop_of_known_crossing_and_margin(tmp_path, vdd, count):
    print(f"ac bench at {vdd} V on gm = 300 uS (1 + 0.1 Vcm) into 1 MOhm || 30 pF, x10 and 10 kOhm into the load")
    points, once = run_bench(tmp_path, vdd=vdd)
    assert len(points["vcm_v"]) == count
    assert points["vcm_v"] == pytest.approx(grid(vdd).tolist(), abs=1e-6)

    # DC gain gm R1 A2 x 20k / 30k is 2000 (66.02 dB) at 0 V. The first pole is 5.305 kHz, the second
    # 1 / (2 pi x 6.667 kOhm x 1 pF) = 23.87 MHz, which gives 9.81 MHz and 67.7 deg at 0 V
    for index, vcm in enumerate(points["vcm_v"]):
        dc, first, second = loop(GM * (1 + 0.1 * vcm))
        ugf, pm = two_pole(dc, first, second)
        assert points["ugf_mhz"][index] == pytest.approx(ugf / 1e6, rel=0.01)
        assert points["pm_deg"][index] == pytest.approx(pm, abs=0.5)
        assert points["gain_db"][index] == pytest.approx(gain_at_1hz(dc, (first, second)), abs=0.05)
    assert points["gain_db"][0] == pytest.approx(66.02, abs=0.01)

    # The stand-in draws VDD / 33 kOhm: 100 uA at 3.3 V, 90.91 uA at 3.0 V
    assert points["idd_ua"] == pytest.approx([vdd / RSUPPLY * 1e6] * count, rel=1e-4)
    assert once["gm_ratio"] == pytest.approx(1 + 0.1 * vdd, rel=2e-3)


def test_gain_of_a_high_gain_loop(tmp_path):
    print("ac bench on the two-pole stand-in with R1 of 500 MOhm, 120 dB")
    points, _ = run_bench(tmp_path, gm=f"{GM:g}", r1=500e6)

    # 300 uS x 500 MOhm x 10 x 2/3 is 1e6, with its first pole at 10.6 Hz
    dc, first, second = loop(GM, r1=500e6)
    expected = gain_at_1hz(dc, (first, second))
    print(f"gain at 1 Hz {points['gain_db'][0]:.3f} dB, {expected:.3f} dB by hand")
    assert points["gain_db"] == pytest.approx([expected] * len(points["gain_db"]), abs=0.05)


def test_phase_past_minus_180_gives_a_negative_margin(tmp_path):
    print("ac bench on three poles: 1 MOhm || 6 pF, a buffered 10 kOhm 3.2 pF section and the output")
    points, _ = run_bench(tmp_path, gm=f"{GM:g}", c1=6e-12, third=True)

    # Poles at 26.5 kHz, 4.97 MHz and 23.87 MHz on a DC gain of 2000: the loop crosses at 14.6 MHz
    # with the phase at -192.5 deg, so the margin is -12.5 deg
    dc, first, second = loop(GM, c1=6e-12)
    ugf, pm = crossing(dc, (first, second, 1 / (2 * math.pi * R3 * C3)))
    assert pm == pytest.approx(-12.5, abs=0.1)
    for value, frequency in zip(points["pm_deg"], points["ugf_mhz"]):
        assert value == pytest.approx(pm, abs=1.0)
        assert frequency == pytest.approx(ugf / 1e6, rel=0.01)
    assert max(points["pm_deg"]) < 0


# Stand-ins whose loop never reaches 0 dB, with the point where the bench must stop and what it says there;
# 75 nS gives a DC gain of 0.5
WEAK = "75n"
NO_CROSSING = {
    "weak": (WEAK, 0, "no unity-gain crossing at Vcm = 0 V"),
    "dead": ("0", 0, "no magnitude at 1 MHz at Vcm = 0 V"),
    "weak_mid_rail": (f"({COMMON_MODE} > 1.62 && {COMMON_MODE} < 1.68 ? {WEAK} : {GM:g})", 33,
                      "no unity-gain crossing at Vcm = 1.65 V"),
}


@pytest.mark.parametrize("case", sorted(NO_CROSSING))
def test_loop_without_a_crossing_is_an_ngspice_error(tmp_path, case):
    gm, bad, message = NO_CROSSING[case]
    print(f"ac bench on the {case} stand-in, gm = {gm}")
    with pytest.raises(SpiceError, match=r"\(exit 1\)"):
        run_deck(tmp_path, BENCH, gm=gm)
    output = (tmp_path / "stand_in.out").read_text()
    assert re.search(rf"^ac: {re.escape(message)}$", output, re.M)
    printed = spice.figures(output)
    counts = {key: sum(name == key for name, _ in printed) for key in ("gain_db", "ugf_mhz", "pm_deg", "gm_ratio")}
    print(f"{case}: {counts} printed, {bad} points before the bad one")
    assert counts == {"gain_db": bad, "ugf_mhz": bad, "pm_deg": bad, "gm_ratio": 0}
    assert sum(name == "vcm_v" for name, _ in printed) == len(grid(3.3))


def test_inverted_stand_in_stops_the_bench(tmp_path):
    print("ac bench on the stand-in with its inputs swapped, gm = -300 uS")
    with pytest.raises(SpiceError, match=r"\(exit 1\)"):
        run_deck(tmp_path, BENCH, gm=f"-{GM:g}")


# gm against the common mode, and the ratio of its greatest to its least over 0 V to 3.3 V
PEAK = f"{GM:g}*(1 + 0.2*(1 - ({COMMON_MODE} - 1.65)*({COMMON_MODE} - 1.65)/2.7225))"
RATIOS = {"rising": (SLOPED.format(slope=0.1), 1.33),
          "falling": (SLOPED.format(slope=-0.1), 1 / 0.67),
          "peaked": (PEAK, 1.2)}


@pytest.mark.parametrize("case", sorted(RATIOS))
def test_gm_ratio_from_the_magnitude_at_1mhz(tmp_path, case):
    gm, ratio = RATIOS[case]
    print(f"ac bench on a {case} gm, {gm}")

    # The magnitude at 1 MHz is gm times a network that does not move, so the ratio is that of gm:
    # 1 + 0.1 x 3.3 rising, 1 / (1 - 0.33) falling, and 1.2 / 1.0 for the peak at mid-rail
    _, once = run_bench(tmp_path, gm=gm)
    assert once["gm_ratio"] == pytest.approx(ratio, rel=2e-3)


# Stand-ins for the loop probe: the case-1 stand-in, the same with 1 fF at inn, and one whose inn loads
# the output with 3 pF and 60 kOhm
PROBE_CASES = {
    "ideal_input": {},
    "femtofarad_input": {"cin": 1e-15},
    "loaded_input": {"cin": 3e-12, "rin": 60e3},
}


@pytest.mark.parametrize("case", ["ideal_input", "femtofarad_input", "loaded_input"])
def test_loop_probe_against_the_hand_loop_gain(tmp_path, case):
    changes = PROBE_CASES[case]
    print(f"loop probe on the {case} stand-in at VDD/2, {changes}")
    found = read_probe(run_deck(tmp_path, PROBE, **changes))

    # In the follower the loop is gm(1.65 V) = 349.5 uS, R1 and A2, with Rout into 20 kOhm || Rin and 1 pF + Cin:
    # 11.19 MHz and 64.9 deg with the ideal input, 7.42 MHz and 41.8 deg with the loaded one
    dc, first, second = loop(GM * (1 + 0.1 * 1.65), **changes)
    ugf, pm = two_pole(dc, first, second)
    print(f"{case}: probe {found['probe_ugf_mhz']:.4f} MHz, {found['probe_pm_deg']:.3f} deg; "
          f"hand {ugf / 1e6:.4f} MHz, {pm:.3f} deg")
    assert found["probe_pm_deg"] == pytest.approx(pm, abs=0.5)
    assert found["probe_ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.01)
    assert found["probe_gain_db"] == pytest.approx(gain_at_1hz(dc, (first, second)), abs=0.05)


def middle_point(points, vdd=3.3):
    return min(range(len(points["vcm_v"])), key=lambda index: abs(points["vcm_v"][index] - vdd / 2))


@pytest.mark.parametrize("case", ["ideal_input", "femtofarad_input"])
def test_bench_and_probe_agree_on_an_unloaded_input(tmp_path, case):
    changes = PROBE_CASES[case]
    print(f"ac bench at Vcm = VDD/2 against the loop probe on the {case} stand-in")
    (tmp_path / "bench").mkdir()
    (tmp_path / "probe").mkdir()
    points, _ = run_bench(tmp_path / "bench", **changes)
    found = read_probe(run_deck(tmp_path / "probe", PROBE, **changes))
    bench_pm = points["pm_deg"][middle_point(points)]
    print(f"{case}: bench {bench_pm:.3f} deg, probe {found['probe_pm_deg']:.3f} deg")
    assert found["probe_pm_deg"] == pytest.approx(bench_pm, abs=1.0)
    assert compare_probe(bench_pm, found["probe_pm_deg"]) == []


def test_probe_sees_the_input_load_that_the_bench_grounds(tmp_path):
    print("ac bench and loop probe on the stand-in with 3 pF and 60 kOhm at inn")
    changes = PROBE_CASES["loaded_input"]
    (tmp_path / "bench").mkdir()
    (tmp_path / "probe").mkdir()
    points, _ = run_bench(tmp_path / "bench", **changes)
    found = read_probe(run_deck(tmp_path / "probe", PROBE, **changes))

    # The bench's 1 F shorts Cin and Rin, so it reads the unloaded 64.9 deg where the probe reads 41.8 deg
    bench_pm = points["pm_deg"][middle_point(points)]
    _, unloaded = two_pole(*loop(GM * (1 + 0.1 * 1.65)))
    assert bench_pm == pytest.approx(unloaded, abs=0.5)
    misses = compare_probe(bench_pm, found["probe_pm_deg"])
    assert [(figure, guess, value) for figure, _, guess, value, _ in misses] == [
        ("probe_pm_deg", bench_pm, found["probe_pm_deg"])]


# Comparison of the ac bench with its prediction
POINT = 20


def figures_of(vdd=3.3):
    """A prediction and the bench points and ratio that match it exactly."""
    vcm = grid(vdd).tolist()
    points = {"vcm_v": list(vcm),
              "idd_ua": [360.0 - 2.0 * value for value in vcm],
              "gain_db": [85.0 + value for value in vcm],
              "ugf_mhz": [17.8 + 0.1 * value for value in vcm],
              "pm_deg": [62.0 - value for value in vcm]}
    predicted = {"vcm": list(vcm), **{figure: list(points[figure]) for figure in AC_FIGURES},
                 "pm_no_rc_deg": [28.0] * len(vcm), "gm_ratio": 1.16}
    return predicted, (points, {"gm_ratio": 1.16})


def allowed(figure, value):
    tolerance = TOLERANCES[figure]
    return tolerance.get("absolute", 0.0) + tolerance.get("relative", 0.0) * abs(value)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("figure", AC_FIGURES)
def test_compare_ac_just_inside_each_tolerance(figure, sign):
    print(f"compare_ac: predicted {figure} just inside its tolerance, {'above' if sign > 0 else 'below'}")
    predicted, measured = figures_of()
    value = measured[0][figure][POINT]
    predicted[figure][POINT] = value + sign * 0.999 * allowed(figure, value)
    assert compare_ac(predicted, measured, TOLERANCES) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("figure", AC_FIGURES)
def test_compare_ac_just_past_each_tolerance(figure, sign):
    print(f"compare_ac: predicted {figure} just past its tolerance, {'above' if sign > 0 else 'below'}")
    predicted, measured = figures_of()
    value = measured[0][figure][POINT]
    guess = value + sign * 1.001 * allowed(figure, value)
    predicted[figure][POINT] = guess
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert misses == [(figure, 1.0, guess, value, pytest.approx(allowed(figure, value)))]


@pytest.mark.parametrize("guess, missed", [(1.16 + 0.0499, False), (1.16 - 0.0499, False),
                                           (1.16 + 0.0501, True), (1.16 - 0.0501, True)])
def test_compare_ac_gm_ratio_either_side(guess, missed):
    print(f"compare_ac: gm_ratio {guess:.4f} predicted, 1.16 simulated")
    predicted, measured = figures_of()
    predicted["gm_ratio"] = guess
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert misses == ([("gm_ratio", None, guess, 1.16, 0.05)] if missed else [])


@pytest.mark.parametrize("change", ["moved", "short", "other_supply"])
def test_compare_ac_refuses_another_grid(change):
    print(f"compare_ac on a bench grid that differs from the prediction: {change}")
    predicted, measured = figures_of()
    if change == "moved":
        measured[0]["vcm_v"][POINT] += 1e-5
    elif change == "short":
        measured = ({name: values[:-1] for name, values in measured[0].items()}, measured[1])
    else:
        measured = figures_of(3.0)[1]
    with pytest.raises(LerailError):
        compare_ac(predicted, measured, TOLERANCES)


def test_compare_ac_refuses_a_missing_gm_ratio():
    print("compare_ac on a bench that printed no gm_ratio")
    predicted, (points, _) = figures_of()
    with pytest.raises(LerailError, match="gm_ratio"):
        compare_ac(predicted, (points, {}), TOLERANCES)


@pytest.mark.parametrize("side", ["measured", "predicted"])
@pytest.mark.parametrize("figure", AC_FIGURES)
def test_compare_ac_reports_a_figure_that_is_not_a_number(figure, side):
    print(f"compare_ac with the {side} {figure} at {POINT * 0.05:.2f} V not a number")
    predicted, measured = figures_of()
    (measured[0] if side == "measured" else predicted)[figure][POINT] = math.nan
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert [(name, vcm) for name, vcm, *_ in misses] == [(figure, 1.0)]


@pytest.mark.parametrize("figure", ["ugf_mhz", "idd_ua"])
def test_compare_ac_reports_an_infinite_figure_of_relative_tolerance(figure):
    print(f"compare_ac with the measured {figure} infinite, where the allowance grows with the value")
    predicted, measured = figures_of()
    measured[0][figure][POINT] = math.inf
    assert [(name, vcm) for name, vcm, *_ in compare_ac(predicted, measured, TOLERANCES)] == [(figure, 1.0)]


@pytest.mark.parametrize("side", ["measured", "predicted"])
def test_compare_ac_reports_a_gm_ratio_that_is_not_a_number(side):
    print(f"compare_ac with the {side} gm_ratio not a number")
    predicted, measured = figures_of()
    if side == "measured":
        measured[1]["gm_ratio"] = math.nan
    else:
        predicted["gm_ratio"] = math.nan
    assert [miss[0] for miss in compare_ac(predicted, measured, TOLERANCES)] == ["gm_ratio"]


@pytest.mark.parametrize("figure", AC_FIGURES)
def test_compare_ac_refuses_a_short_predicted_series(figure):
    print(f"compare_ac with the predicted {figure} one point short and off by 50 at the last point")
    predicted, measured = figures_of()
    measured[0][figure][-1] += 50.0
    predicted[figure] = predicted[figure][:-1]
    with pytest.raises(LerailError):
        compare_ac(predicted, measured, TOLERANCES)


def bench_output(vcm, idd, gain, ugf, pm, ratio):
    lines = [f"vcm_v = {value}\nidd_ua = {supply}" for value, supply in zip(vcm, idd)]
    lines += [f"gain_db = {g}\nugf_mhz = {u}\npm_deg = {p}" for g, u, p in zip(gain, ugf, pm)]
    return "\n".join(lines) + f"\ngm_ratio = {ratio}\n"


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_ac_rows_take_the_least_and_greatest_in_either_order(order):
    print(f"ac_rows on two points, {order}")
    idd, gain, ugf, pm = [350.0, 370.0], [80.0, 90.0], [15.0, 19.0], [56.0, 66.0]
    if order == "reversed":
        idd, gain, ugf, pm = idd[::-1], gain[::-1], ugf[::-1], pm[::-1]
    predicted = {"vcm": [0.0, 0.05], "gain_db": [85.0, 85.0], "ugf_mhz": [17.0, 17.0], "pm_deg": [60.0, 60.0],
                 "pm_no_rc_deg": [30.0, 25.0], "idd_ua": [360.0, 360.0], "gm_ratio": 1.2}
    misses, line, _ = ac_rows("tt", predicted, bench_output([0.0, 0.05], idd, gain, ugf, pm, 1.2), TOLERANCES)
    cells = [cell.strip() for cell in line.strip().strip("|").split("|")]

    # Least gain 80 dB, least ugf 15 MHz, least margin 56 deg, greatest supply 370 uA; the worst errors are
    # 5 dB, 2/15, 6 deg and 10/350, and both gains and the 66 deg margin lie outside
    assert cells[2] == "80.0" and cells[4] == "15.00" and cells[6] == "56.0" and cells[9] == "370.0"
    assert cells[7] == "25.0"
    assert cells[12:] == ["5.00", "13.3%", "6.00", "2.9%", "3"]
    assert sorted(miss[0] for miss in misses) == ["gain_db", "gain_db", "pm_deg"]


@pytest.mark.parametrize("probe_pm, missed", [(62.99, False), (57.01, False), (63.01, True), (56.99, True)])
def test_compare_probe_either_side(probe_pm, missed):
    print(f"compare_probe: bench 60 deg, probe {probe_pm} deg")
    misses = compare_probe(60.0, probe_pm)
    assert misses == ([("probe_pm_deg", None, 60.0, probe_pm, 3.0)] if missed else [])


@pytest.mark.parametrize("bench_pm, probe_pm", [(math.nan, 60.0), (60.0, math.nan), (math.inf, 60.0),
                                                (60.0, -math.inf)])
def test_compare_probe_refuses_a_margin_that_is_not_a_number(bench_pm, probe_pm):
    print(f"compare_probe: bench {bench_pm}, probe {probe_pm}")
    with pytest.raises(LerailError):
        compare_probe(bench_pm, probe_pm)


PROBE_OUTPUT = "probe_gain_db = 66.02\nprobe_ugf_mhz = 9.81\nprobe_pm_deg = 67.66\n"


def test_read_probe_reads_each_figure():
    print("read_probe on a whole probe output")
    assert read_probe(PROBE_OUTPUT) == {"probe_gain_db": 66.02, "probe_ugf_mhz": 9.81, "probe_pm_deg": 67.66}


@pytest.mark.parametrize("figure", ["probe_gain_db", "probe_ugf_mhz", "probe_pm_deg"])
def test_read_probe_refuses_a_missing_figure(figure):
    print(f"read_probe on output without {figure}")
    output = "\n".join(line for line in PROBE_OUTPUT.splitlines() if not line.startswith(figure))
    with pytest.raises(LerailError, match=figure):
        read_probe(output)


def test_read_probe_refuses_a_figure_printed_twice():
    print("read_probe on output that prints probe_pm_deg twice")
    with pytest.raises(LerailError, match="twice"):
        read_probe(PROBE_OUTPUT + "probe_pm_deg = 67.66\n")


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "1e999"])
def test_read_probe_refuses_a_figure_that_is_not_a_number(text):
    print(f"read_probe on probe_pm_deg = {text}")
    with pytest.raises(LerailError, match="probe_pm_deg|not a number"):
        read_probe(PROBE_OUTPUT.replace("67.66", text))
