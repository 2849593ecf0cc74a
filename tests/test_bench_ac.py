# ac bench and follower bench on stand-in circuits

import math
import re
import shutil
from pathlib import Path

import pytest

from lerailsizer import spice
from lerailsizer.errors import LerailError, SpiceError
from lerailsizer.sizing.numeric import follower_grid, grid
from lerailsizer.spec import read_toml
from lerailsizer import verify
from lerailsizer.verify import (AC_FIGURES, AC_POINTS, FOLLOWER_FIGURES, ac_rows, compare_ac, compare_follower,
                                follower_pairs, read_ac, read_follower, worst_pair)

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ac.sp"
FOLLOWER = ROOT / "benches" / "follower.sp"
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

# The ac bench's servo inductor
LSERVO = 1e6

# Third pole of the buffered R3 C3 section
R3 = 10e3
C3 = 3.2e-12

# The stand-in references its output to VDD/2 and senses the common mode as the mean of inp and inn, so the
# servo holds the differential input at exactly zero and gm is that of the common mode alone; with the servo's
# shift at 0 V it follows inp. Voffset is an input offset in series with inp. The inner nodes of the real cells
# exist only for the bench's nodesets and the levels that it reads back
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
{offset}
Bgm mid n1 I = ({gm})*(v(shifted) - v(inn))
R1 n1 mid {r1:g}
C1 n1 mid {c1:g}
{section}
Edrive drive mid {sense} mid {a2:g}
Rout drive out {rout:g}
{inputs}
{extra}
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


def stand_in(gm=SLOPED.format(slope=0.1), r1=R1, c1=C1, third=False, cin=0.0, rin=math.inf, offset=0.0,
             offset_rule=None, extra=""):
    inputs = []
    if cin:
        inputs.append(f"Cin inn vss {cin:g}")
    if math.isfinite(rin):
        inputs.append(f"Rin inn mid {rin:g}")
    source = f"Boffset shifted inp V = {offset_rule}" if offset_rule else f"Voffset shifted inp dc {offset:g}"
    return STAND_IN.format(supply=RSUPPLY, offset=source, gm=gm, r1=r1, c1=c1, section=THIRD_POLE if third else "",
                           sense="n3" if third else "n1", a2=A2, rout=ROUT, inputs="\n".join(inputs), extra=extra,
                           held=HELD)


def run_deck(folder, deck_path, vdd=3.3, sampled=0, **changes):
    """A bench on the stand-in, from a copy of the deck beside a params.spice of its own. The kit's model header
    sets MC_MM_SWITCH, 1 in a mismatch sample and 0 otherwise, so the stand-in's header sets it too."""
    shutil.copy(deck_path, folder / deck_path.name)
    (folder / "params.spice").write_text("* bench parameters for the stand-in runs\n"
                                         f".param cload = {CLOAD:g}\n.param rload = {RLOAD:g}\n")
    title, _, body = spice.read_deck(folder / deck_path.name).partition("\n")
    deck = f"{title}\n.param vdd={vdd}\n.param MC_MM_SWITCH={sampled}\n{stand_in(**changes)}\n{body}"
    return spice.run(deck, folder=folder, name="stand_in")


def run_bench(folder, vdd=3.3, **changes):
    return read_ac(run_deck(folder, BENCH, vdd, **changes))


def run_follower(folder, vdd=3.3, **changes):
    return read_follower(run_deck(folder, FOLLOWER, vdd, **changes), FOLLOWER_FIGURES)


def stopped(folder, deck_path, message, **changes):
    """Run a bench that must stop with an ngspice error, check its message and return what it printed."""
    with pytest.raises(SpiceError, match=r"\(exit 1\)"):
        run_deck(folder, deck_path, **changes)
    output = (folder / "stand_in.out").read_text()
    assert re.search(rf"^{re.escape(message)}$", output, re.M), f"no line '{message}'"
    return spice.figures(output)


def count(printed, name):
    return sum(key == name for key, _ in printed)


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


def loop_at_1hz(gm, r1, servo):
    """Magnitude of the stand-in's loop gain at 1 Hz, with the servo's inductor on out in the ac bench."""
    omega = 2 * math.pi
    first = r1 / (1 + 1j * omega * r1 * C1)
    shunt = 1 / (1 / RLOAD + 1j * omega * CLOAD + (1 / (1j * omega * LSERVO) if servo else 0))
    return abs(gm * first * A2 * shunt / (ROUT + shunt))


def follower_error_mv(vcm, gain_of, vdd=3.3, offset=0.0):
    """Follower error 1000 (out - Vcm) of the stand-in, out - VDD/2 = dc (Vcm + offset - out), where the DC gain
    gain_of(cm) follows the common mode (Vcm + out) / 2."""
    error = 0.0
    for _ in range(50):
        dc = gain_of(vcm + error / 2)
        error = (dc * offset + vdd / 2 - vcm) / (1 + dc)
    return 1000 * error


def sloped(vcm, slope=0.1):
    return GM * (1 + slope * vcm)


def held_inputs(follower):
    return [round(vcm, 3) for vcm, value in zip(follower["follow_v"], follower["pm_deg"]) if value is not None]


@pytest.mark.parametrize("vdd, points, inputs", [(3.3, 67, 32), (3.0, 61, 29), (3.6, 73, 35)])
def test_two_pole_loop_of_known_crossing_and_margin(tmp_path, vdd, points, inputs):
    print(f"ac bench at {vdd} V on gm = 300 uS (1 + 0.1 Vcm) into 1 MOhm || 30 pF, x10 and 10 kOhm into the load")
    measured, once, follower = run_bench(tmp_path, vdd=vdd)
    assert len(measured["vcm_v"]) == points
    assert measured["vcm_v"] == pytest.approx(grid(vdd).tolist(), abs=1e-6)

    # DC gain gm R1 A2 x 20k / 30k is 2000 (66.02 dB) at 0 V. The first pole is 5.305 kHz, the second
    # 1 / (2 pi x 6.667 kOhm x 1 pF) = 23.87 MHz, which gives 9.81 MHz at 0 V
    for index, vcm in enumerate(measured["vcm_v"]):
        dc, first, second = loop(sloped(vcm))
        ugf, _ = two_pole(dc, first, second)
        assert measured["ugf_mhz"][index] == pytest.approx(ugf / 1e6, rel=0.01)
        assert measured["gain_db"][index] == pytest.approx(gain_at_1hz(dc, (first, second)), abs=0.05)
    assert measured["gain_db"][0] == pytest.approx(66.02, abs=0.01)

    # The stand-in draws VDD / 33 kOhm: 100 uA at 3.3 V, 90.91 uA at 3.0 V
    assert measured["idd_ua"] == pytest.approx([vdd / RSUPPLY * 1e6] * points, rel=1e-4)
    assert once["gm_ratio"] == pytest.approx(1 + 0.1 * vdd, rel=2e-3)

    # The follower holds every input within (VDD/2 - Vcm) / (1 + dc), under 1 mV, and its margin is the two-pole
    # loop's with gm at that input: 67.5 deg at 0.1 V, 65.0 deg at 1.6 V
    assert len(follower["follow_v"]) == inputs
    assert follower["follow_v"] == pytest.approx(follower_grid(vdd).tolist(), abs=1e-6)
    for vcm, error, margin in zip(follower["follow_v"], follower["follow_err_mv"], follower["pm_deg"]):
        dc, first, second = loop(sloped(vcm))
        _, pm = two_pole(dc, first, second)
        assert error == pytest.approx(follower_error_mv(vcm, lambda cm: loop(sloped(cm))[0], vdd), abs=1e-4)
        assert abs(error) < 1.0
        assert margin == pytest.approx(pm, abs=0.5)
    worst = max(map(abs, follower["follow_err_mv"]))
    print(f"follower: {len(follower['follow_v'])} inputs held, worst error {worst:.3f} mV, margins "
          f"{min(follower['pm_deg']):.2f} to {max(follower['pm_deg']):.2f} deg")


def test_gain_of_a_high_gain_loop(tmp_path):
    print("ac bench on the two-pole stand-in with R1 of 500 MOhm, 120 dB")
    measured, _, _ = run_bench(tmp_path, gm=f"{GM:g}", r1=500e6)

    # 300 uS x 500 MOhm x 10 x 2/3 is 1e6, with its first pole at 10.6 Hz
    dc, first, second = loop(GM, r1=500e6)
    expected = gain_at_1hz(dc, (first, second))
    print(f"gain at 1 Hz {measured['gain_db'][0]:.3f} dB, {expected:.3f} dB by hand")
    assert measured["gain_db"] == pytest.approx([expected] * len(measured["gain_db"]), abs=0.05)


def test_phase_past_minus_180_gives_a_negative_margin(tmp_path):
    print("ac bench on three poles: 1 MOhm || 6 pF, a buffered 10 kOhm 3.2 pF section and the output")
    measured, _, follower = run_bench(tmp_path, gm=f"{GM:g}", c1=6e-12, third=True)

    # Poles at 26.5 kHz, 4.97 MHz and 23.87 MHz on a DC gain of 2000: the loop crosses at 14.6 MHz
    # with the phase at -192.5 deg, so the margin is -12.5 deg at every input
    dc, first, second = loop(GM, c1=6e-12)
    ugf, pm = crossing(dc, (first, second, 1 / (2 * math.pi * R3 * C3)))
    assert pm == pytest.approx(-12.5, abs=0.1)
    for frequency in measured["ugf_mhz"]:
        assert frequency == pytest.approx(ugf / 1e6, rel=0.01)
    assert len(held_inputs(follower)) == len(follower_grid(3.3))
    for value in follower["pm_deg"]:
        assert value == pytest.approx(pm, abs=1.0)
    assert max(follower["pm_deg"]) < 0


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
    printed = stopped(tmp_path, BENCH, f"ac: {message}", gm=gm)
    counts = {key: count(printed, key) for key in ("gain_db", "ugf_mhz", "gm_ratio", "follow_v", "pm_deg")}
    print(f"{case}: {counts} printed, {bad} points before the bad one")
    assert counts == {"gain_db": bad, "ugf_mhz": bad, "gm_ratio": 0, "follow_v": 0, "pm_deg": 0}
    assert count(printed, "vcm_v") == len(grid(3.3))


def test_inverted_stand_in_stops_the_bench(tmp_path):
    print("ac bench on the stand-in with its inputs swapped, gm = -300 uS")
    printed = stopped(tmp_path, BENCH, "ac: the gain at 1 Hz is inverted at Vcm = 0 V", gm=f"-{GM:g}")
    assert count(printed, "gain_db") == 0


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
    _, once, _ = run_bench(tmp_path, gm=gm)
    assert once["gm_ratio"] == pytest.approx(ratio, rel=2e-3)


def centre_of(vdd):
    """The follower input nearest VDD/2, the lower of two at equal distance, whose error is the reference."""
    return min(follower_grid(vdd).tolist(), key=lambda vcm: (round(abs(vcm - vdd / 2), 6), vcm))


# Follower hold limits. The high-gain stand-in (120 dB, flat gm) follows with its offset less a part in a
# million, so each input's error is its offset to within 2 uV. The offset is 3 mV from 1.05 V to 2.25 V, around
# 1.6 V, and 9.9 mV more below that span and 10.1 mV more above it, or as much less
HIGH_GAIN = {"gm": f"{GM:g}", "r1": 500e6}
BASE_OFFSET = 3e-3
LOWER_SPAN = 1.05
UPPER_SPAN = 2.25


def window_offset(vcm, sign):
    step = 9.9e-3 if vcm < LOWER_SPAN else 10.1e-3 if vcm > UPPER_SPAN else 0.0
    return BASE_OFFSET + sign * step


def window_rule(sign):
    lower, upper = (BASE_OFFSET + sign * step for step in (9.9e-3, 10.1e-3))
    return {"offset_rule": f"v(inp) < {LOWER_SPAN} ? {lower:g} : (v(inp) > {UPPER_SPAN} ? {upper:g} : "
                           f"{BASE_OFFSET:g})"}


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_follower_error_either_side_of_its_window(tmp_path, deck, sign):
    print(f"{deck} bench on the high-gain stand-in with an offset of 3 mV, {sign * 9.9:+.1f} mV more below "
          f"{LOWER_SPAN} V and {sign * 10.1:+.1f} mV more above {UPPER_SPAN} V")
    follower = (run_bench(tmp_path, **window_rule(sign), **HIGH_GAIN)[2] if deck == "ac" else
                run_follower(tmp_path, **window_rule(sign), **HIGH_GAIN))
    inputs = follower_grid(3.3).tolist()
    dc, first, second = loop(GM, r1=500e6)
    _, pm = two_pole(dc, first, second)
    assert follower["follow_v"] == pytest.approx(inputs, abs=1e-6)
    reference = follower["follow_err_mv"][inputs.index(centre_of(3.3))]

    # Against the absolute error instead, the lower inputs would fail at 12.9 mV with the steps added, and the
    # upper ones would hold at -7.1 mV with them taken away
    for vcm, error, margin in zip(follower["follow_v"], follower["follow_err_mv"], follower["pm_deg"]):
        expected = follower_error_mv(vcm, lambda cm: dc, offset=window_offset(vcm, sign))
        assert error == pytest.approx(expected, abs=1e-4)
        if vcm < UPPER_SPAN:
            assert margin == pytest.approx(pm, abs=0.5), f"no margin at {vcm} V, {error - reference:.4f} mV off"
        else:
            assert margin is None, f"a margin at {vcm} V, {error - reference:.4f} mV off"
    held = held_inputs(follower)
    print(f"{deck}: held {held[0]} V to {held[-1]} V, {len(held)} of {len(inputs)} inputs, reference "
          f"{reference:.4f} mV")
    assert held == [round(vcm, 3) for vcm in inputs if vcm < UPPER_SPAN]


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_follower_with_a_uniform_offset_holds_every_input(tmp_path, deck):
    print(f"{deck} bench on the high-gain stand-in with an offset of 15 mV at every input")
    follower = (run_bench(tmp_path, offset=15e-3, **HIGH_GAIN)[2] if deck == "ac" else
                run_follower(tmp_path, offset=15e-3, **HIGH_GAIN))
    _, pm = two_pole(*loop(GM, r1=500e6))
    assert follower["follow_v"] == pytest.approx(follower_grid(3.3).tolist(), abs=1e-6)
    assert follower["follow_err_mv"] == pytest.approx([15.0] * len(follower_grid(3.3)), abs=1e-2)
    assert follower["pm_deg"] == pytest.approx([pm] * len(follower_grid(3.3)), abs=0.5)
    print(f"{deck}: {len(held_inputs(follower))} inputs held, errors {min(follower['follow_err_mv']):.4f} to "
          f"{max(follower['follow_err_mv']):.4f} mV")


# The loop gain's limit: gm falls by half its value a volt, about the gain's 20 dB at 1.7 V, where the follower
# is 8.9 mV off its error at 1.6 V. R1 is set so that the bench's own loop gain at 1 Hz is 20.05 dB or 19.95 dB
# there
GAIN_CENTRE = 1.7
GAIN_SLOPE = -0.5
GAIN_GM = f"{GM:g}*(1 + {GAIN_SLOPE}*({COMMON_MODE} - {GAIN_CENTRE}))"


def gain_gm(cm):
    return GM * (1 + GAIN_SLOPE * (cm - GAIN_CENTRE))


def gain_r1(level_db, servo):
    return 10 ** (level_db / 20) / loop_at_1hz(GM, 1.0, servo)


@pytest.mark.parametrize("level_db", [20.05, 19.95], ids=["above", "below"])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_loop_gain_either_side_of_its_limit(tmp_path, deck, level_db):
    servo = deck == "ac"
    r1 = gain_r1(level_db, servo)
    print(f"{deck} bench on a stand-in of {level_db} dB at {GAIN_CENTRE} V, R1 = {r1:.1f} Ohm")
    follower = (run_bench(tmp_path, gm=GAIN_GM, r1=r1)[2] if servo else
                run_follower(tmp_path, gm=GAIN_GM, r1=r1))

    # Held where the error is within 10 mV of the error at 1.6 V and the gain above 20 dB: 1.5 V and 1.6 V,
    # with 1.7 V held only at 20.05 dB
    errors = [follower_error_mv(vcm, lambda cm: loop(gain_gm(cm), r1=r1)[0]) for vcm in follower["follow_v"]]
    reference = errors[follower_grid(3.3).tolist().index(centre_of(3.3))]
    expected = []
    for index, vcm in enumerate(follower["follow_v"]):
        error = errors[index]
        gm = gain_gm(vcm + error / 2000)

        # The common mode moves by half the injected signal, which the slope of gm turns into a current of its
        # own across the input's DC difference: -error at the ac bench's inp, +error at the follower bench's inn
        drift = GAIN_SLOPE * GM * error / 2000
        level = 20 * math.log10(loop_at_1hz(gm - drift if servo else gm + drift, r1, servo))
        assert follower["follow_err_mv"][index] == pytest.approx(error, abs=1e-3)
        if abs(error - reference) <= 10 and level > 20:
            expected.append(round(vcm, 3))
            _, pm = two_pole(*loop(gm, r1=r1))
            assert follower["pm_deg"][index] == pytest.approx(pm, abs=0.5)
            if not servo:
                assert follower["gain_db"][index] == pytest.approx(level, abs=0.01)
    held = held_inputs(follower)
    print(f"{deck}: held at {held}, by hand {expected}")
    assert held == expected
    assert held == [1.5, 1.6] + ([GAIN_CENTRE] if level_db > 20 else [])


# A flat loop of 19.95 dB holds no input
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_follower_that_holds_no_input_stops_the_bench(tmp_path, deck):
    changes = {"gm": f"{GM:g}", "r1": gain_r1(19.95, deck == "ac")}
    print(f"{deck} bench on a flat loop of 19.95 dB, {changes}")
    printed = stopped(tmp_path, BENCH if deck == "ac" else FOLLOWER,
                      f"{deck}: the follower holds its input at no point", **changes)
    inputs = len(follower_grid(3.3))
    assert count(printed, "follow_v") == inputs and count(printed, "follow_err_mv") == inputs
    assert count(printed, "pm_deg") == 0


# A band of common mode 60 mV wide where gm gives the loop 15 dB at 1 Hz, and 66 dB elsewhere. At 3.3 V the
# follower is 7.5 mV off at the band's input, 1.6 V, and at 3.0 V on its input at 1.5 V; elsewhere it is within
# 0.8 mV, so every other input lies within 10 mV of the band's and only the gain limit tells the band apart
BAND_DB = 15.0


def band(where, servo):
    low = 10 ** (BAND_DB / 20) / loop_at_1hz(1.0, R1, servo)
    return {"gm": f"(abs({COMMON_MODE} - {where}) < 0.03 ? {low:g} : {GM:g})"}


MIDDLE_MESSAGES = {"ac": "ac: the follower's gain at 1 Hz is not above its limit at Vcm = {} V, nearest VDD/2, so "
                         "no point is judged",
                   "follower": "follower: the loop gain at 1 Hz is not above its limit at Vcm = {} V, nearest "
                               "VDD/2, so no point is judged"}


@pytest.mark.parametrize("vdd, middle", [(3.3, 1.6), (3.0, 1.5)])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_follower_whose_middle_input_does_not_hold_stops_the_bench(tmp_path, deck, vdd, middle):
    print(f"{deck} bench at {vdd} V on the flat stand-in with a {BAND_DB:g} dB band at {middle} V")
    printed = stopped(tmp_path, BENCH if deck == "ac" else FOLLOWER,
                      f"{deck}: the follower holds its input at no point", vdd=vdd, **band(middle, deck == "ac"))
    output = (tmp_path / "stand_in.out").read_text()
    assert re.search(rf"^{re.escape(MIDDLE_MESSAGES[deck].format(middle))}$", output, re.M)
    inputs = follower_grid(vdd).tolist()
    errors = [value for key, value in printed if key == "follow_err_mv"]
    assert [value for key, value in printed if key == "follow_v"] == pytest.approx(inputs, abs=1e-6)
    assert count(printed, "pm_deg") == 0

    # Every other input lies within the window of the band's error
    reference = errors[inputs.index(middle)]
    others = [error for vcm, error in zip(inputs, errors) if vcm != middle]
    print(f"{deck}: error {reference:.3f} mV at {middle} V, {min(others):.3f} to {max(others):.3f} mV elsewhere")
    assert all(abs(error - reference) < 10.0 for error in others)


# At 3.3 V the inputs 1.6 V and 1.7 V lie equally far from VDD/2, and the lower one is the reference
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_follower_holds_all_but_a_band_beside_the_middle_input(tmp_path, deck):
    print(f"{deck} bench on the flat stand-in with a {BAND_DB:g} dB band at 1.7 V, beside the middle input 1.6 V")
    follower = (run_bench(tmp_path, **band(1.7, True))[2] if deck == "ac" else
                run_follower(tmp_path, **band(1.7, False)))
    held = held_inputs(follower)
    print(f"{deck}: {len(held)} of {len(follower['follow_v'])} inputs held")
    assert held == [round(vcm, 3) for vcm in follower_grid(3.3).tolist() if abs(vcm - 1.7) > 1e-6]


# Stand-ins that misbehave only with the output near 2.5 V, which the ac bench's servo pass never sees. A second
# gm behind a 1.6 mHz high-pass acts at 1 Hz and above but not at DC, where the follower still holds its input:
# a hundred thousand times the first, so the loop is still above 0 dB at 1 GHz, or twice it with the opposite
# sign, so the loop is inverted at 1 Hz
BUMP = "exp(-((v(out) - 2.5)/0.01)*((v(out) - 2.5)/0.01))"


def second_gm(factor):
    return {"gm": f"{GM:g}", "extra": f"""Ediff difference mid shifted inn 1
Chigh difference passed 1
Rhigh passed mid 100
Bsecond mid n1 I = {factor:g}*{GM:g}*{BUMP}*(v(passed) - v(mid))"""}


AT_2V5 = {"no_crossing": second_gm(1e5), "inverted": second_gm(-2)}
MESSAGES = {("ac", "no_crossing"): "ac: the follower has no unity-gain crossing at Vcm = 2.5 V",
            ("ac", "inverted"): "ac: the follower's gain at 1 Hz is inverted at Vcm = 2.5 V",
            ("follower", "no_crossing"): "follower: the loop gain has no unity-gain crossing at Vcm = 2.5 V",
            ("follower", "inverted"): "follower: the loop gain at 1 Hz is inverted at Vcm = 2.5 V"}


@pytest.mark.parametrize("case", sorted(AT_2V5))
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_held_input_without_a_sound_loop_stops_the_bench(tmp_path, deck, case):
    print(f"{deck} bench on the stand-in whose loop is {case} with the output at 2.5 V")
    printed = stopped(tmp_path, BENCH if deck == "ac" else FOLLOWER, MESSAGES[deck, case], **AT_2V5[case])
    inputs = [vcm for vcm in follower_grid(3.3) if vcm < 2.499]
    print(f"{deck}: {count(printed, 'pm_deg')} margins before the stop")
    assert count(printed, "pm_deg") == len(inputs)
    assert count(printed, "follow_v") == len(inputs) + 1
    if deck == "ac":
        assert count(printed, "gm_ratio") == 1


# Operating points found with the amplifier off. Each window lies on the stand-in's common-mode sense: the supply
# current there is a factor of its own times VDD / 33 kOhm, or gm there is cut so that the gain at 1 Hz has a
# level of its own while a second gm behind a 16 uHz low-pass keeps the DC gain whole. A gain window also needs
# out on inp, so that only the follower sees it and the ac bench's servo pass runs clean
SUPPLY_MESSAGES = {"ac": "ac: every operating point of the follower at Vcm = {} V was found with the amplifier off",
                   "follower": "follower: every operating point at Vcm = {} V was found with the amplifier off"}
GAIN_MESSAGES = {"ac": "ac: every operating point for the follower's gain at Vcm = {} V was found with the amplifier "
                       "off",
                 "follower": "follower: every operating point for the loop gain at Vcm = {} V was found with the "
                             "amplifier off"}
OFF_AT = 1.2
WIDE = 5e-3
NARROW = 0.3e-3
LAG_SECONDS = 1e4


def inside(where, half_width):
    return f"({COMMON_MODE} > {where - half_width:.6f} && {COMMON_MODE} < {where + half_width:.6f})"


def supply_window(factor, where=OFF_AT, half_width=WIDE):
    return {"extra": f"Bsupply vdd vss I = {inside(where, half_width)} ? {factor - 1:g}*v(vdd, vss)/{RSUPPLY:g} : 0"}


def gain_window(level_db, servo, where=OFF_AT, half_width=WIDE):
    # Solve |k + (1 - k) lag| = target for the share k of gm that acts at 1 Hz
    target = 10 ** (level_db / 20) / loop_at_1hz(GM, R1, servo)
    lag = 1 / (1 + 2j * math.pi * LAG_SECONDS)
    low, high = 0.0, 1.0
    for _ in range(100):
        share = (low + high) / 2
        low, high = (share, high) if abs(share + (1 - share) * lag) < target else (low, share)
    window = f"({inside(where, half_width)} && abs(v(out) - v(inp)) < 0.01)"
    return {"gm": f"({window} ? {share:.12g} : 1)*{GM:g}",
            "extra": f"""Ediff difference mid shifted inn 1
Rlag difference lagged 1meg
Clag lagged mid {LAG_SECONDS / 1e6:g}
Blag mid n1 I = ({window} ? {1 - share:.12g} : 0)*{GM:g}*(v(lagged) - v(mid))"""}


def deck_of(deck):
    return BENCH if deck == "ac" else FOLLOWER


def follower_of(folder, deck, **changes):
    return run_bench(folder, **changes)[2] if deck == "ac" else run_follower(folder, **changes)


@pytest.mark.parametrize("factor", [0.29, 3.01])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_supply_off_at_every_nudge_stops_the_bench(tmp_path, deck, factor):
    print(f"{deck} bench on the stand-in whose supply current is {factor} times its own from 1.195 V to 1.205 V")
    printed = stopped(tmp_path, deck_of(deck), SUPPLY_MESSAGES[deck].format(OFF_AT), **supply_window(factor))
    assert count(printed, "follow_v") == 0 and count(printed, "pm_deg") == 0

    # The servo pass prints the supply current of the window as it found it
    if deck == "ac":
        supplies = dict(zip((value for key, value in printed if key == "vcm_v"),
                            (value for key, value in printed if key == "idd_ua")))
        print(f"ac: servo pass drew {supplies[OFF_AT]:.2f} uA at {OFF_AT} V and {supplies[1.65]:.2f} uA at 1.65 V")
        assert supplies[OFF_AT] == pytest.approx(factor * 3.3 / RSUPPLY * 1e6, rel=1e-4)
        assert count(printed, "gm_ratio") == 1


@pytest.mark.parametrize("factor", [0.31, 2.99])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_supply_inside_its_window_is_judged_like_any_other(tmp_path, deck, factor):
    print(f"{deck} bench on the stand-in whose supply current is {factor} times its own from 1.195 V to 1.205 V")
    follower = follower_of(tmp_path, deck, **supply_window(factor))
    inputs = follower_grid(3.3).tolist()
    assert follower["follow_v"] == pytest.approx(inputs, abs=1e-6)
    for vcm, error, margin in zip(inputs, follower["follow_err_mv"], follower["pm_deg"]):
        assert error == pytest.approx(follower_error_mv(vcm, lambda cm: loop(sloped(cm))[0]), abs=1e-4)
        assert margin == pytest.approx(two_pole(*loop(sloped(vcm)))[1], abs=0.5)
    index = [round(vcm, 3) for vcm in inputs].index(OFF_AT)
    print(f"{deck}: {len(held_inputs(follower))} inputs held, {follower['pm_deg'][index]:.3f} deg at {OFF_AT} V")
    assert len(held_inputs(follower)) == len(inputs)


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_supply_off_only_at_the_grid_value_is_solved_again(tmp_path, deck):
    print(f"{deck} bench on the stand-in whose supply current is a tenth of its own within 0.3 mV of {OFF_AT} V")
    follower = follower_of(tmp_path, deck, **supply_window(0.1, half_width=NARROW))
    inputs = [round(vcm, 3) for vcm in follower_grid(3.3).tolist()]
    index = inputs.index(OFF_AT)
    assert follower["follow_v"][index] == pytest.approx(OFF_AT, abs=1e-6)

    # The error is read at the first nudge, 1.201 V, 0.45 uV less than at 1.2 V itself
    nudged, plain = (follower_error_mv(OFF_AT + shift, lambda cm: loop(sloped(cm))[0]) for shift in (1e-3, 0.0))
    _, pm = two_pole(*loop(sloped(OFF_AT)))
    error, margin = follower["follow_err_mv"][index], follower["pm_deg"][index]
    print(f"{deck}: {error:.6f} mV at {OFF_AT} V, {nudged:.6f} mV by hand at 1.201 V and {plain:.6f} mV at "
          f"{OFF_AT} V; margin {margin} deg, {pm:.3f} deg by hand")
    assert error == pytest.approx(nudged, abs=1e-4)
    assert margin == pytest.approx(pm, abs=0.5)
    assert held_inputs(follower) == inputs


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_gain_below_0db_at_every_nudge_stops_the_bench(tmp_path, deck):
    print(f"{deck} bench on the flat stand-in whose gain at 1 Hz is -1 dB from 1.195 V to 1.205 V")
    printed = stopped(tmp_path, deck_of(deck), GAIN_MESSAGES[deck].format(OFF_AT),
                      **gain_window(-1.0, deck == "ac"))
    inputs = [vcm for vcm in follower_grid(3.3).tolist() if vcm < OFF_AT - 1e-6]
    errors = [value for key, value in printed if key == "follow_err_mv"]
    print(f"{deck}: {count(printed, 'pm_deg')} margins before the stop, error {errors[-1]:.4f} mV at {OFF_AT} V")
    assert count(printed, "pm_deg") == len(inputs)
    assert count(printed, "follow_v") == len(inputs) + 1
    assert errors[-1] == pytest.approx(follower_error_mv(OFF_AT, lambda cm: loop(GM)[0]), abs=1e-4)


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_gain_above_0db_but_under_its_limit_is_not_held(tmp_path, deck):
    print(f"{deck} bench on the flat stand-in whose gain at 1 Hz is +1 dB from 1.195 V to 1.205 V")
    follower = follower_of(tmp_path, deck, **gain_window(1.0, deck == "ac"))
    inputs = [round(vcm, 3) for vcm in follower_grid(3.3).tolist()]
    held = held_inputs(follower)
    error = follower["follow_err_mv"][inputs.index(OFF_AT)]
    print(f"{deck}: {len(held)} of {len(inputs)} inputs held, error {error:.4f} mV at {OFF_AT} V")
    assert error == pytest.approx(follower_error_mv(OFF_AT, lambda cm: loop(GM)[0]), abs=1e-4)
    assert held == [vcm for vcm in inputs if vcm != OFF_AT]


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_middle_input_off_only_at_its_grid_value_is_solved_again(tmp_path, deck):
    middle = centre_of(3.3)
    print(f"{deck} bench on the flat stand-in whose gain at 1 Hz is -1 dB within 0.3 mV of {middle} V")
    follower = follower_of(tmp_path, deck, **gain_window(-1.0, deck == "ac", where=middle, half_width=NARROW))
    _, pm = two_pole(*loop(GM))
    index = [round(vcm, 3) for vcm in follower_grid(3.3).tolist()].index(middle)
    print(f"{deck}: margin {follower['pm_deg'][index]} deg at {middle} V, {pm:.3f} deg by hand")
    assert follower["pm_deg"] == pytest.approx([pm] * len(follower_grid(3.3)), abs=0.5)


# Follower errors off over a window of inp alone, by a step in the stand-in's offset. The window lies on inp and
# not on the common mode, which the step itself would move
HOLD_MESSAGES = {"ac": "ac: the follower holds its input on both sides of Vcm = {} V but at no attempt there",
                 "follower": "follower: the follower holds its input on both sides of Vcm = {} V but at no attempt "
                             "there"}
STEP_AT = 2.2
STEP_MV = 12.0


def on_inp(where, half_width):
    return f"(v(inp) > {where - half_width:.6f} && v(inp) < {where + half_width:.6f})"


def step_rule(step_mv, where=STEP_AT, half_width=WIDE, base=BASE_OFFSET):
    return {"offset_rule": f"{on_inp(where, half_width)} ? {base + step_mv / 1000:g} : {base:g}"}


def rounded_inputs(vdd=3.3):
    return [round(vcm, 3) for vcm in follower_grid(vdd).tolist()]


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_error_off_only_at_the_grid_value_is_solved_again(tmp_path, deck):
    print(f"{deck} bench on the stand-in whose offset is {STEP_MV:g} mV within 0.3 mV of {STEP_AT} V")
    follower = follower_of(tmp_path, deck, **step_rule(STEP_MV, half_width=NARROW, base=0.0))
    inputs = rounded_inputs()
    index = inputs.index(STEP_AT)

    # The error is read at the first nudge, 2.201 V, 0.39 uV less than at 2.2 V without the step
    gain = lambda cm: loop(sloped(cm))[0]
    nudged, plain = (follower_error_mv(STEP_AT + shift, gain) for shift in (1e-3, 0.0))
    stepped = follower_error_mv(STEP_AT, gain, offset=STEP_MV / 1000)
    _, pm = two_pole(*loop(sloped(STEP_AT)))
    error, margin = follower["follow_err_mv"][index], follower["pm_deg"][index]
    print(f"{deck}: {error:.6f} mV at {STEP_AT} V, by hand {nudged:.6f} mV at 2.201 V, {plain:.6f} mV at "
          f"{STEP_AT} V and {stepped:.4f} mV with the step; margin {margin} deg, {pm:.3f} deg by hand")
    assert abs(nudged - plain) > 3e-4
    assert error == pytest.approx(nudged, abs=1e-4)
    assert margin == pytest.approx(pm, abs=0.5)
    assert held_inputs(follower) == inputs


@pytest.mark.parametrize("step_mv", [STEP_MV, -STEP_MV])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_error_off_at_every_nudge_between_held_inputs_stops_the_bench(tmp_path, deck, step_mv):
    print(f"{deck} bench on the high-gain stand-in whose offset steps by {step_mv:+g} mV from 2.195 V to 2.205 V")
    printed = stopped(tmp_path, deck_of(deck), HOLD_MESSAGES[deck].format(STEP_AT), **step_rule(step_mv),
                      **HIGH_GAIN)
    print(f"{deck}: {count(printed, 'follow_v')} inputs and {count(printed, 'pm_deg')} margins before the stop")
    assert count(printed, "follow_v") == 0 and count(printed, "pm_deg") == 0
    if deck == "ac":
        assert count(printed, "gm_ratio") == 1


@pytest.mark.parametrize("end", [0.1, 3.2], ids=["first", "last"])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_error_off_at_an_end_of_the_grid_is_not_held(tmp_path, deck, end):
    print(f"{deck} bench on the high-gain stand-in whose offset steps by {STEP_MV:g} mV within 5 mV of {end} V")
    follower = follower_of(tmp_path, deck, **step_rule(STEP_MV, where=end), **HIGH_GAIN)
    inputs = rounded_inputs()
    error = follower["follow_err_mv"][inputs.index(end)]
    print(f"{deck}: {len(held_inputs(follower))} of {len(inputs)} inputs held, error {error:.4f} mV at {end} V")
    assert error == pytest.approx(1000 * BASE_OFFSET + STEP_MV, abs=1e-2)
    assert held_inputs(follower) == [vcm for vcm in inputs if vcm != end]


@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_two_adjacent_inputs_off_are_not_held(tmp_path, deck):
    print(f"{deck} bench on the high-gain stand-in whose offset steps by {STEP_MV:g} mV from 2.195 V to 2.305 V")
    follower = follower_of(tmp_path, deck, **step_rule(STEP_MV, where=2.25, half_width=0.055), **HIGH_GAIN)
    inputs = rounded_inputs()
    errors = [follower["follow_err_mv"][inputs.index(vcm)] for vcm in (2.2, 2.3)]
    print(f"{deck}: {len(held_inputs(follower))} of {len(inputs)} inputs held, errors {errors[0]:.4f} mV and "
          f"{errors[1]:.4f} mV at 2.2 V and 2.3 V")
    assert errors == pytest.approx([1000 * BASE_OFFSET + STEP_MV] * 2, abs=1e-2)
    assert held_inputs(follower) == [vcm for vcm in inputs if vcm not in (2.2, 2.3)]


def held_or_stopped_at_the_step(tmp_path, deck, changes, stops, error_mv):
    """The run stops naming the step's input, or holds every input with the given error at the step."""
    if stops:
        printed = stopped(tmp_path, deck_of(deck), HOLD_MESSAGES[deck].format(STEP_AT), **changes)
        print(f"{deck}: stopped at {STEP_AT} V")
        assert count(printed, "follow_v") == 0
        return
    follower = follower_of(tmp_path, deck, **changes)
    inputs = rounded_inputs()
    error = follower["follow_err_mv"][inputs.index(STEP_AT)]
    print(f"{deck}: {len(held_inputs(follower))} of {len(inputs)} inputs held, error {error:.4f} mV at {STEP_AT} V")
    assert error == pytest.approx(error_mv, abs=1e-2)
    assert held_inputs(follower) == inputs


# Steps of the offset either side of the 10 mV hold limit, against the 3 mV error at 1.6 V
@pytest.mark.parametrize("step_mv", [9.9, -9.9, 10.1, -10.1])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_error_step_either_side_of_the_hold_limit_between_held_inputs(tmp_path, deck, step_mv):
    print(f"{deck} bench on the high-gain stand-in whose offset steps by {step_mv:+g} mV from 2.195 V to 2.205 V")
    changes = {**step_rule(step_mv), **HIGH_GAIN}
    held_or_stopped_at_the_step(tmp_path, deck, changes, abs(step_mv) > 10, 1000 * BASE_OFFSET + step_mv)


# The step is 12 mV at 2.2 V itself and smaller at every nudge, either side of the hold limit
@pytest.mark.parametrize("nudged_mv", [9.9, -9.9, 10.1, -10.1])
@pytest.mark.parametrize("deck", ["ac", "follower"])
def test_error_at_the_nudges_either_side_of_the_hold_limit(tmp_path, deck, nudged_mv):
    print(f"{deck} bench on the high-gain stand-in whose offset steps by {STEP_MV:g} mV within 0.3 mV of "
          f"{STEP_AT} V and by {nudged_mv:+g} mV elsewhere from 2.195 V to 2.205 V")
    step, nudged = (BASE_OFFSET + value / 1000 for value in (STEP_MV, nudged_mv))
    rule = (f"{on_inp(STEP_AT, NARROW)} ? {step:g} : ({on_inp(STEP_AT, WIDE)} ? {nudged:g} : "
            f"{BASE_OFFSET:g})")
    changes = {"offset_rule": rule, **HIGH_GAIN}
    held_or_stopped_at_the_step(tmp_path, deck, changes, abs(nudged_mv) > 10, 1000 * nudged)


# Stand-ins for the follower bench: the case-1 stand-in, the same with 1 fF at inn, and one whose inn loads
# the output with 3 pF and 60 kOhm
PROBE_CASES = {
    "ideal_input": {},
    "femtofarad_input": {"cin": 1e-15},
    "loaded_input": {"cin": 3e-12, "rin": 60e3},
}


@pytest.mark.parametrize("case", ["ideal_input", "femtofarad_input", "loaded_input"])
def test_follower_bench_against_the_hand_loop_gain(tmp_path, case):
    changes = PROBE_CASES[case]
    print(f"follower bench on the {case} stand-in, {changes}")
    follower = run_follower(tmp_path, **changes)
    assert follower["follow_v"] == pytest.approx(follower_grid(3.3).tolist(), abs=1e-6)

    # In the follower the loop is gm(Vcm), R1 and A2, with Rout into 20 kOhm || Rin and 1 pF + Cin: at 1.6 V,
    # 11.15 MHz and 65.0 deg with the ideal input, 7.40 MHz and 41.9 deg with the loaded one
    for index, vcm in enumerate(follower["follow_v"]):
        dc, first, second = loop(sloped(vcm), **changes)
        ugf, pm = two_pole(dc, first, second)
        error = follower_error_mv(vcm, lambda cm: loop(sloped(cm), **changes)[0])
        assert follower["follow_err_mv"][index] == pytest.approx(error, abs=1e-4)
        assert follower["pm_deg"][index] == pytest.approx(pm, abs=0.5)
        assert follower["ugf_mhz"][index] == pytest.approx(ugf / 1e6, rel=0.01)
        assert follower["gain_db"][index] == pytest.approx(gain_at_1hz(dc, (first, second)), abs=0.05)
        if abs(vcm - 1.6) < 1e-6:
            print(f"{case} at 1.6 V: bench {follower['ugf_mhz'][index]:.4f} MHz, {follower['pm_deg'][index]:.3f} deg; "
                  f"hand {ugf / 1e6:.4f} MHz, {pm:.3f} deg")


@pytest.mark.parametrize("case", ["ideal_input", "femtofarad_input"])
def test_ac_bench_and_follower_bench_agree_on_an_unloaded_input(tmp_path, case):
    changes = PROBE_CASES[case]
    print(f"ac bench's follower pass against the follower bench on the {case} stand-in")
    (tmp_path / "bench").mkdir()
    (tmp_path / "follower").mkdir()
    bench = run_bench(tmp_path / "bench", **changes)[2]
    follower = run_follower(tmp_path / "follower", **changes)
    pairs = follower_pairs(bench, follower)
    worst = max(abs(bench_pm - probe_pm) for _, bench_pm, probe_pm in pairs)
    print(f"{case}: {len(pairs)} inputs, worst difference {worst:.3f} deg")
    assert len(pairs) == 32 and worst < 1.0
    assert compare_follower(pairs) == []


def test_follower_bench_sees_the_input_load_that_the_ac_bench_grounds(tmp_path):
    print("ac bench and follower bench on the stand-in with 3 pF and 60 kOhm at inn")
    changes = PROBE_CASES["loaded_input"]
    (tmp_path / "bench").mkdir()
    (tmp_path / "follower").mkdir()
    bench = run_bench(tmp_path / "bench", **changes)[2]
    follower = run_follower(tmp_path / "follower", **changes)

    # The bench's 1 F shorts Cin and Rin, so it reads the unloaded 65.0 deg at 1.6 V where the follower bench
    # reads 41.9 deg; every input is a miss, each about 23 deg apart
    pairs = follower_pairs(bench, follower)
    for vcm, bench_pm, probe_pm in pairs:
        assert bench_pm == pytest.approx(two_pole(*loop(sloped(vcm)))[1], abs=0.5)
        assert probe_pm == pytest.approx(two_pole(*loop(sloped(vcm), **changes))[1], abs=0.5)
    misses = compare_follower(pairs)
    assert [(figure, vcm) for figure, vcm, *_ in misses] == [("follower_pm_deg", round(vcm, 3)) for vcm, _, _ in pairs]
    _, bench_pm, probe_pm = worst_pair(pairs)
    print(f"worst: {bench_pm:.2f} deg on the ac bench, {probe_pm:.2f} deg on the follower bench")
    assert bench_pm - probe_pm == pytest.approx(max(a - b for _, a, b in pairs)) and bench_pm - probe_pm > 22


# Comparison of the ac bench with its prediction
POINT = 20
INPUT = 30


def figures_of(vdd=3.3):
    """A prediction and the bench points, ratio and follower pass that match it exactly."""
    vcm = grid(vdd).tolist()
    inputs = follower_grid(vdd).tolist()
    points = {"vcm_v": list(vcm),
              "idd_ua": [360.0 - 2.0 * value for value in vcm],
              "gain_db": [85.0 + value for value in vcm],
              "ugf_mhz": [17.8 + 0.1 * value for value in vcm]}
    follower = {"follow_v": list(inputs), "follow_err_mv": [0.01] * len(inputs),
                "pm_deg": [62.0 - value for value in inputs]}
    predicted = {"vcm": list(vcm), **{figure: list(points[figure]) for figure in AC_FIGURES},
                 "follow_v": list(inputs), "pm_deg": list(follower["pm_deg"]),
                 "pm_no_rc_deg": [28.0] * len(inputs), "gm_ratio": 1.16}
    return predicted, (points, {"gm_ratio": 1.16}, follower)


def allowed(figure, value):
    tolerance = TOLERANCES[figure]
    return tolerance.get("absolute", 0.0) + tolerance.get("relative", 0.0) * abs(value)


def series_of(measured, figure):
    return measured[2][figure] if figure == "pm_deg" else measured[0][figure]


def where(figure):
    return (INPUT, round(follower_grid(3.3)[INPUT], 3)) if figure == "pm_deg" else (POINT, 1.0)


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("figure", [*AC_FIGURES, "pm_deg"])
def test_compare_ac_just_inside_each_tolerance(figure, sign):
    print(f"compare_ac: predicted {figure} just inside its tolerance, {'above' if sign > 0 else 'below'}")
    predicted, measured = figures_of()
    index, _ = where(figure)
    value = series_of(measured, figure)[index]
    predicted[figure][index] = value + sign * 0.999 * allowed(figure, value)
    assert compare_ac(predicted, measured, TOLERANCES) == []


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
@pytest.mark.parametrize("figure", [*AC_FIGURES, "pm_deg"])
def test_compare_ac_just_past_each_tolerance(figure, sign):
    print(f"compare_ac: predicted {figure} just past its tolerance, {'above' if sign > 0 else 'below'}")
    predicted, measured = figures_of()
    index, vcm = where(figure)
    value = series_of(measured, figure)[index]
    guess = value + sign * 1.001 * allowed(figure, value)
    predicted[figure][index] = guess
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert misses == [(figure, vcm, guess, value, pytest.approx(allowed(figure, value)))]


@pytest.mark.parametrize("guess, missed", [(1.16 + 0.0499, False), (1.16 - 0.0499, False),
                                           (1.16 + 0.0501, True), (1.16 - 0.0501, True)])
def test_compare_ac_gm_ratio_either_side(guess, missed):
    print(f"compare_ac: gm_ratio {guess:.4f} predicted, 1.16 simulated")
    predicted, measured = figures_of()
    predicted["gm_ratio"] = guess
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert misses == ([("gm_ratio", None, guess, 1.16, 0.05)] if missed else [])


@pytest.mark.parametrize("inputs", [[0], [0, INPUT], [len(follower_grid(3.3)) - 1]], ids=["lowest", "two", "highest"])
def test_compare_ac_counts_an_input_that_did_not_hold_as_a_miss(inputs):
    print(f"compare_ac with the follower not holding at inputs {inputs}")
    predicted, measured = figures_of()
    for index in inputs:
        measured[2]["pm_deg"][index] = None
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert [(figure, vcm, guess) for figure, vcm, guess, _, _ in misses] == [
        ("pm_deg", round(predicted["follow_v"][index], 3), predicted["pm_deg"][index]) for index in inputs]
    assert all(math.isnan(value) and limit == 5.0 for _, _, _, value, limit in misses)


@pytest.mark.parametrize("change", ["moved", "short", "other_supply"])
def test_compare_ac_refuses_another_grid(change):
    print(f"compare_ac on a bench grid that differs from the prediction: {change}")
    predicted, measured = figures_of()
    if change == "moved":
        measured[0]["vcm_v"][POINT] += 1e-5
    elif change == "short":
        measured = ({name: values[:-1] for name, values in measured[0].items()}, *measured[1:])
    else:
        measured = figures_of(3.0)[1]
    with pytest.raises(LerailError):
        compare_ac(predicted, measured, TOLERANCES)


@pytest.mark.parametrize("change", ["moved", "short", "long", "other_supply", "servo_grid", "none_predicted"])
def test_compare_ac_refuses_another_follower_grid(change):
    print(f"compare_ac on a follower grid that differs from the prediction: {change}")
    predicted, (points, once, follower) = figures_of()
    if change == "moved":
        follower["follow_v"][INPUT] += 1e-5
    elif change == "short":
        follower = {name: values[:-1] for name, values in follower.items()}
    elif change == "long":
        follower = {name: values + [values[-1]] for name, values in follower.items()}
        follower["follow_v"][-1] = 3.25
    elif change == "other_supply":
        follower = figures_of(3.0)[1][2]
    elif change == "servo_grid":
        predicted["follow_v"] = list(predicted["vcm"])
    else:
        del predicted["follow_v"]
    with pytest.raises(LerailError):
        compare_ac(predicted, (points, once, follower), TOLERANCES)


def test_compare_ac_refuses_a_missing_gm_ratio():
    print("compare_ac on a bench that printed no gm_ratio")
    predicted, (points, _, follower) = figures_of()
    with pytest.raises(LerailError, match="gm_ratio"):
        compare_ac(predicted, (points, {}, follower), TOLERANCES)


@pytest.mark.parametrize("side", ["measured", "predicted"])
@pytest.mark.parametrize("figure", [*AC_FIGURES, "pm_deg"])
def test_compare_ac_reports_a_figure_that_is_not_a_number(figure, side):
    print(f"compare_ac with the {side} {figure} not a number")
    predicted, measured = figures_of()
    index, vcm = where(figure)
    (series_of(measured, figure) if side == "measured" else predicted[figure])[index] = math.nan
    misses = compare_ac(predicted, measured, TOLERANCES)
    assert [(name, point) for name, point, *_ in misses] == [(figure, vcm)]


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


@pytest.mark.parametrize("figure", [*AC_FIGURES, "pm_deg", "pm_no_rc_deg"])
def test_compare_ac_refuses_a_short_predicted_series(figure):
    print(f"compare_ac with the predicted {figure} one point short")
    predicted, measured = figures_of()
    if figure in AC_FIGURES:
        measured[0][figure][-1] += 50.0
    predicted[figure] = predicted[figure][:-1]
    with pytest.raises(LerailError):
        compare_ac(predicted, measured, TOLERANCES)


@pytest.mark.parametrize("figure", ["pm_deg", "pm_no_rc_deg"])
def test_compare_ac_refuses_a_predicted_margin_that_is_not_a_number(figure):
    print(f"compare_ac with a predicted {figure} that is text")
    predicted, measured = figures_of()
    predicted[figure][INPUT] = "62"
    with pytest.raises(LerailError, match=figure):
        compare_ac(predicted, measured, TOLERANCES)


def bench_output(vcm, idd, gain, ugf, ratio, inputs, errors, margins):
    lines = [f"vcm_v = {value}\nidd_ua = {supply}" for value, supply in zip(vcm, idd)]
    lines += [f"gain_db = {g}\nugf_mhz = {u}" for g, u in zip(gain, ugf)]
    lines.append(f"gm_ratio = {ratio}")
    for value, error, margin in zip(inputs, errors, margins):
        lines += [f"follow_v = {value}", f"follow_err_mv = {error}"]
        lines += [] if margin is None else [f"pm_deg = {margin}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_ac_rows_take_the_least_and_greatest_in_either_order(order):
    print(f"ac_rows on two common-mode points and three follower inputs, {order}")
    idd, gain, ugf, pm, guess = [350.0, 370.0], [80.0, 90.0], [15.0, 19.0], [56.0, 66.0, 40.0], [60.0, 60.0, 59.0]
    if order == "reversed":
        idd, gain, ugf, pm, guess = idd[::-1], gain[::-1], ugf[::-1], pm[::-1], guess[::-1]
    predicted = {"vcm": [0.0, 0.05], "gain_db": [85.0, 85.0], "ugf_mhz": [17.0, 17.0], "idd_ua": [360.0, 360.0],
                 "follow_v": [0.1, 0.2, 0.3], "pm_deg": guess, "pm_no_rc_deg": [30.0, 25.0, 27.0], "gm_ratio": 1.2}
    output = bench_output([0.0, 0.05], idd, gain, ugf, 1.2, [0.1, 0.2, 0.3], [0.1, -0.2, 0.3], pm)
    misses, line, _ = ac_rows("tt", predicted, output, TOLERANCES)
    cells = [cell.strip() for cell in line.strip().strip("|").split("|")]

    # Least gain 80 dB, least ugf 15 MHz, least margin 59 deg predicted and 40 deg simulated over three held
    # inputs, greatest supply 370 uA; the worst errors are 5 dB, 2/15, 19 deg and 10/350, and both gains and the
    # 66 deg and 40 deg margins lie outside
    assert cells[2] == "80.0" and cells[4] == "15.00" and cells[5] == "59.0" and cells[6] == "40.0"
    assert cells[7] == "3 of 3" and cells[8] == "25.0" and cells[10] == "370.0"
    assert cells[13:] == ["5.00", "13.3%", "19.00", "2.9%", "4"]
    assert sorted(miss[0] for miss in misses) == ["gain_db", "gain_db", "pm_deg", "pm_deg"]


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_ac_rows_leave_out_an_input_that_did_not_hold(order):
    print(f"ac_rows with the least margin at an input that did not hold, {order}")
    pm, guess = [56.0, None, 58.0], [57.0, 50.0, 58.5]
    if order == "reversed":
        pm, guess = pm[::-1], guess[::-1]
    predicted = {"vcm": [0.0, 0.05], "gain_db": [85.0, 85.0], "ugf_mhz": [17.0, 17.0], "idd_ua": [360.0, 360.0],
                 "follow_v": [0.1, 0.2, 0.3], "pm_deg": guess, "pm_no_rc_deg": [30.0] * 3, "gm_ratio": 1.2}
    output = bench_output([0.0, 0.05], [360.0] * 2, [85.0] * 2, [17.0] * 2, 1.2, [0.1, 0.2, 0.3], [0.1, 12.0, 0.3], pm)
    misses, line, said = ac_rows("tt", predicted, output, TOLERANCES)
    cells = [cell.strip() for cell in line.strip().strip("|").split("|")]

    # The margin of 50 deg predicted at 0.2 V has no simulated value there, so it is a miss, the least simulated
    # margin is 56 deg over the two held inputs, and the worst error is 1 deg
    assert cells[5] == "50.0" and cells[6] == "56.0" and cells[7] == "2 of 3" and cells[15] == "1.00"
    assert [(figure, vcm) for figure, vcm, *_ in misses] == [("pm_deg", 0.2)]
    assert "2 of 3" in said


# Follower bench against the ac bench's follower pass
def pairs_of(bench_pm, probe_pm):
    return [(0.1 * (index + 1), a, b) for index, (a, b) in enumerate(zip(bench_pm, probe_pm))]


@pytest.mark.parametrize("probe_pm, missed", [(62.99, False), (57.01, False), (63.01, True), (56.99, True)])
def test_compare_follower_either_side(probe_pm, missed):
    print(f"compare_follower: ac bench 60 deg, follower bench {probe_pm} deg")
    misses = compare_follower(pairs_of([50.0, 60.0], [50.5, probe_pm]))
    assert misses == ([("follower_pm_deg", 0.2, 60.0, probe_pm, 3.0)] if missed else [])


@pytest.mark.parametrize("held_by", ["ac", "follower"])
def test_compare_follower_counts_an_input_held_by_one_bench_only(held_by):
    print(f"compare_follower with an input held by the {held_by} bench only")
    bench_pm, probe_pm = [50.0, 60.0, None], [50.5, 60.5, None]
    if held_by == "ac":
        probe_pm[1] = None
    else:
        bench_pm[1] = None
    misses = compare_follower(pairs_of(bench_pm, probe_pm))
    assert [(figure, vcm) for figure, vcm, *_ in misses] == [("follower_pm_deg", 0.2)]
    _, _, guess, value, _ = misses[0]
    assert (math.isnan(value), math.isnan(guess)) == ((True, False) if held_by == "ac" else (False, True))


@pytest.mark.parametrize("bench_pm, probe_pm", [(math.nan, 60.0), (60.0, math.nan), (math.inf, 60.0),
                                                (60.0, -math.inf)])
def test_compare_follower_refuses_a_margin_that_is_not_a_number(bench_pm, probe_pm):
    print(f"compare_follower: ac bench {bench_pm}, follower bench {probe_pm}")
    with pytest.raises(LerailError):
        compare_follower(pairs_of([bench_pm], [probe_pm]))


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_pair_in_either_order(order):
    print(f"worst_pair over 1 deg and 2.5 deg apart and an input held by neither, {order}")
    pairs = pairs_of([50.0, 60.0, None], [51.0, 57.5, None])
    if order == "reversed":
        pairs = pairs[::-1]
    assert worst_pair(pairs) == pairs_of([50.0, 60.0], [51.0, 57.5])[1]


@pytest.mark.parametrize("order", ["as_given", "reversed"])
def test_worst_pair_puts_an_input_held_by_one_bench_first(order):
    print(f"worst_pair over margins 20 deg apart and an input held by one bench only, {order}")
    pairs = pairs_of([50.0, 60.0], [70.0, None])
    if order == "reversed":
        pairs = pairs[::-1]
    assert worst_pair(pairs)[1:] == (60.0, None)
    assert worst_pair(pairs_of([None], [None])) is None


def follower_pass(inputs, margins):
    return {"follow_v": list(inputs), "follow_err_mv": [0.0] * len(inputs), "pm_deg": list(margins)}


@pytest.mark.parametrize("vdd, inputs", [(3.3, 32), (3.0, 29), (3.6, 35)])
def test_follower_pairs_take_the_benches_point_by_point(vdd, inputs):
    print(f"follower_pairs on the {inputs} inputs that both benches run at {vdd} V")
    grid_inputs = follower_grid(vdd).tolist()
    bench = follower_pass(grid_inputs, [60.0 + index for index in range(len(grid_inputs))])
    follower = follower_pass(grid_inputs, [61.0 + index for index in range(len(grid_inputs))])
    bench["pm_deg"][3] = None
    pairs = follower_pairs(bench, follower)
    assert len(pairs) == inputs
    assert [vcm for vcm, _, _ in pairs] == grid_inputs
    assert pairs[3][1:] == (None, 64.0)
    assert all(probe_pm - bench_pm == pytest.approx(1.0) for _, bench_pm, probe_pm in pairs if bench_pm is not None)
    assert pairs[-1][0] == pytest.approx(vdd - 0.1)


@pytest.mark.parametrize("side", ["ac", "follower"])
@pytest.mark.parametrize("change", ["half_steps", "every_second_input", "short", "long", "moved"])
def test_follower_pairs_refuse_another_grid(change, side):
    print(f"follower_pairs with the {side} bench's grid {change}")
    inputs = follower_grid(3.3).tolist()
    chosen = {"half_steps": follower_grid(3.3, 0.05).tolist(), "every_second_input": inputs[::2],
              "short": inputs[:-1], "long": inputs + [3.25],
              "moved": [value + (1e-5 if index == 5 else 0.0) for index, value in enumerate(inputs)]}[change]
    given, other = follower_pass(chosen, [60.0] * len(chosen)), follower_pass(inputs, [60.0] * len(inputs))
    with pytest.raises(LerailError):
        follower_pairs(*((given, other) if side == "ac" else (other, given)))


# Reader of the follower pass
FOLLOWER_OUTPUT = """gain_db = 85.0
ugf_mhz = 17.8
gm_ratio = 1.16
follow_v = 0.1
follow_err_mv = 0.152928
pm_deg = 83.7776
follow_v = 0.15
follow_err_mv = -48.5
follow_v = 0.2
follow_err_mv = 0.0511779
pm_deg = 87.9513
"""
PROBE_OUTPUT = """follow_v = 0.1
follow_err_mv = 0.15
gain_db = 53.03
ugf_mhz = 2.13
pm_deg = 83.74
follow_v = 0.2
follow_err_mv = -48.5
"""


def test_read_follower_reads_each_point():
    print("read_follower on an ac bench output whose middle input did not hold")
    assert read_follower(FOLLOWER_OUTPUT) == {"follow_v": [0.1, 0.15, 0.2],
                                              "follow_err_mv": [0.152928, -48.5, 0.0511779],
                                              "pm_deg": [83.7776, None, 87.9513]}
    print("read_follower on a follower bench output whose second input did not hold")
    assert read_follower(PROBE_OUTPUT, FOLLOWER_FIGURES) == {
        "follow_v": [0.1, 0.2], "follow_err_mv": [0.15, -48.5], "gain_db": [53.03, None], "ugf_mhz": [2.13, None],
        "pm_deg": [83.74, None]}


def test_read_ac_keeps_the_passes_apart():
    print("read_ac on an ac bench output of two common-mode points and three follower inputs")
    points, once, follower = read_ac(bench_output([0.0, 0.05], [350.0, 351.0], [80.0, 81.0], [15.0, 16.0], 1.2,
                                                  [0.1, 0.15, 0.2], [0.1, 0.2, 0.3], [60.0, None, 61.0]))
    assert set(points) == set(AC_POINTS) and points["gain_db"] == [80.0, 81.0]
    assert once == {"gm_ratio": 1.2}
    assert follower["pm_deg"] == [60.0, None, 61.0]


GARBLED = {
    "pm_deg_before_any_point": ("pm_deg = 80\n" + FOLLOWER_OUTPUT, "before any follow_v"),
    "error_before_any_point": ("follow_err_mv = 0.1\n" + FOLLOWER_OUTPUT, "before any follow_v"),
    "two_margins": (FOLLOWER_OUTPUT + "pm_deg = 87.9513\n", "twice"),
    "margin_before_error": ("follow_v = 0.1\npm_deg = 80\nfollow_err_mv = 0.1\n", "where follow_err_mv was due"),
    "two_inputs": ("follow_v = 0.1\nfollow_v = 0.15\nfollow_err_mv = 0.1\npm_deg = 80\n",
                   "where follow_err_mv was due"),
    "two_errors": ("follow_v = 0.1\nfollow_err_mv = 0.1\nfollow_err_mv = 0.1\npm_deg = 80\n", "twice"),
    "no_error_at_the_end": (FOLLOWER_OUTPUT + "follow_v = 0.25\n", "ends without follow_err_mv"),
    "nan": (FOLLOWER_OUTPUT.replace("87.9513", "nan"), "does not read as a number"),
    "minus_nan": (FOLLOWER_OUTPUT.replace("87.9513", "-nan"), "does not read as a number"),
    "unit": (FOLLOWER_OUTPUT.replace("87.9513", "87.9513 deg"), "does not read as a number"),
    "empty": (FOLLOWER_OUTPUT.replace("= 0.0511779", "="), "does not read as a number"),
    "overflow": (FOLLOWER_OUTPUT.replace("87.9513", "1e999"), "not a finite number"),
    "no_point": ("gain_db = 85.0\nugf_mhz = 17.8\ngm_ratio = 1.16\n", "no follower point"),
    "none_held": ("follow_v = 0.1\nfollow_err_mv = 12\nfollow_v = 0.15\nfollow_err_mv = 11\n", "at no point"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_follower_refuses_garbled_output(case):
    output, message = GARBLED[case]
    print(f"read_follower on output with {case}")
    with pytest.raises(LerailError, match=message):
        read_follower(output)


PROBE_GARBLED = {
    "gain_before_any_point": ("gain_db = 53\n" + PROBE_OUTPUT, "before any follow_v"),
    "margin_without_gain": (PROBE_OUTPUT.replace("gain_db = 53.03\nugf_mhz = 2.13\n", ""), "where follow_v or gain_db"),
    "figures_swapped": (PROBE_OUTPUT.replace("gain_db = 53.03\nugf_mhz = 2.13", "ugf_mhz = 2.13\ngain_db = 53.03"),
                        "where follow_v or gain_db"),
    "gain_only_at_the_end": (PROBE_OUTPUT + "gain_db = 40\n", "ends without ugf_mhz"),
    "margin_twice": (PROBE_OUTPUT.replace("pm_deg = 83.74", "pm_deg = 83.74\npm_deg = 83.74"), "twice"),
    "inf": (PROBE_OUTPUT.replace("2.13", "inf"), "does not read as a number"),
}


@pytest.mark.parametrize("case", sorted(PROBE_GARBLED))
def test_read_follower_refuses_garbled_follower_bench_output(case):
    output, message = PROBE_GARBLED[case]
    print(f"read_follower on follower bench output with {case}")
    with pytest.raises(LerailError, match=message):
        read_follower(output, FOLLOWER_FIGURES)


def test_mismatch_sample_runs_the_first_pass_only(tmp_path):
    print("ac bench on the two-pole stand-in as a mismatch sample (MC_MM_SWITCH = 1)")
    output = run_deck(tmp_path, BENCH, sampled=1)
    points, once = verify.read_points(output, AC_POINTS)
    printed = [name for name, _ in spice.figures(output)]

    # The first pass prints all of its points and the gm ratio; the follower pass prints nothing
    assert len(points["vcm_v"]) == len(grid(3.3))
    assert once["gm_ratio"] == pytest.approx(1 + 0.1 * 3.3, rel=2e-3)
    assert not {"follow_v", "follow_err_mv", "pm_deg"} & set(printed)


def test_corner_run_takes_the_follower_pass(tmp_path):
    print("ac bench on the two-pole stand-in at a corner (MC_MM_SWITCH = 0)")
    printed = [name for name, _ in spice.figures(run_deck(tmp_path, BENCH, sampled=0))]
    assert printed.count("follow_v") == len(follower_grid(3.3))
    assert printed.count("pm_deg") == len(follower_grid(3.3))
