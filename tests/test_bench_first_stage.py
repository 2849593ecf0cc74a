# First stage bench measurement on stand-in circuits

import math
import re
import shutil
from pathlib import Path

import pytest

from lerailsizer import spice
from lerailsizer.errors import SpiceError
from lerailsizer.sizing.numeric import grid
from lerailsizer.verify import read_points

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "first_stage.sp"
POINTS = ("vcm_v", "idd_ua", "v_n1d", "v_n2d", "v_p1d", "v_p2d", "gm_us", "gout_ns", "gain_db", "lag_deg")

# The input stage passes inp - inn to n1d and n2d through equal RC filters of 1 kOhm and cap, on top of known
# folding-node voltages that move with the common mode, and gives the common mode itself on n3g. The
# summation stage turns the difference of n1d and n2d into a current drawn from out, with gm in terms of
# v(n3g). The bias cell sources and sinks fixed currents, and draws 330 uA from its own supply.
STAND_IN = """
.subckt input_stage vdd vss ibias inp inn n1d n2d p1d p2d n3g p3g
Rbias ibias vss 10k
Rsupply vdd vss {input_load}
Bn1 n1s vss V = 2.90 - 0.02*(v(inp) + v(inn))/2 + (v(inp) - v(inn))/2
Bn2 n2s vss V = 2.75 - 0.02*(v(inp) + v(inn))/2 - (v(inp) - v(inn))/2
Rn1 n1s n1d 1k
Cn1 n1d vss {cap}
Rn2 n2s n2d 1k
Cn2 n2d vss {cap}
Bp1 p1d vss V = 0.40 + 0.03*(v(inp) + v(inn))/2
Bp2 p2d vss V = 0.55 + 0.03*(v(inp) + v(inn))/2
Bcm n3g vss V = (v(inp) + v(inn))/2
Rp3 p3g vss 1meg
.ends

.subckt summation vdd vss n1d n2d p1d p2d n3g p3g out ib_ncas ib_psrc ib_pcas
Bgm out vss I = {gm}*(v(n1d) - v(n2d) - 0.15)
{out_load}
Rncas ib_ncas vss 10k
Rpsrc vdd ib_psrc 100k
Rpcas vdd ib_pcas 100k
Rsupply vdd vss {summation_load}
.ends

.subckt bias vdd vss pd ib_input ib_ncas ib_psrc ib_pcas ib_out
Iinput vdd ib_input 5u
Incas vdd ib_ncas 7u
Ipsrc ib_psrc vss 2u
Ipcas ib_pcas vss 3u
Rown vdd vss 10k
Rnb nb vss 1meg
Rpb pb vss 1meg
Rsu su vss 1meg
.ends
"""

GM = "300u*(1 + {slope}*v(n3g))"


def run_stand_in(folder, vdd=3.3, gm=GM.format(slope=0.1), out_load="Rout out vss 2meg", cap="1a",
                 input_load="33k", summation_load="66k", vsum="1.2", fugf="30meg", params=None):
    """The bench on the stand-ins, from a copy of the deck beside a params.spice of its own."""
    shutil.copy(BENCH, folder / BENCH.name)
    if params is None:
        params = f".param vsum = {vsum}\n.param fugf = {fugf}\n"
    (folder / "params.spice").write_text(f"* bench parameters for the stand-in runs\n{params}")
    title, _, body = spice.read_deck(folder / BENCH.name).partition("\n")
    circuit = STAND_IN.format(gm=gm, out_load=out_load, cap=cap, input_load=input_load,
                              summation_load=summation_load)
    deck = f"{title}\n.param vdd={vdd}\n{circuit}\n{body}"
    return spice.run(deck, folder=folder, name="stand_in")


@pytest.mark.parametrize("vdd, count", [(3.3, 67), (3.0, 61)])
def test_gm_gout_and_gain_of_a_known_transconductor(tmp_path, vdd, count):
    print(f"first_stage bench at {vdd} V on gm = 300 uS (1 + 0.1 Vcm) into 2 MOhm")
    points, once = read_points(run_stand_in(tmp_path, vdd=vdd), POINTS)
    assert len(points["vcm_v"]) == count
    assert points["vcm_v"] == pytest.approx(grid(vdd).tolist(), abs=1e-6)
    assert points["vcm_v"][-1] == pytest.approx(vdd)
    for vcm, gm, gout, gain in zip(points["vcm_v"], points["gm_us"], points["gout_ns"], points["gain_db"]):
        assert gm == pytest.approx(300 * (1 + 0.1 * vcm), rel=1e-4)
        assert gout == pytest.approx(500, rel=1e-4)

        # Gain is gm x 2 MOhm, 600 (1 + 0.1 Vcm), which is 55.563 dB at 0 V
        assert gain == pytest.approx(20 * math.log10(600 * (1 + 0.1 * vcm)), abs=1e-3)
    assert points["gain_db"][0] == pytest.approx(55.563, abs=1e-3)

    # The ratio is 1 + 0.1 VDD: 1.33 at 3.3 V, 1.30 at 3.0 V
    assert once == {"gm_ratio": pytest.approx(1 + 0.1 * vdd, rel=1e-4)}


def test_gm_ratio_of_a_falling_gm(tmp_path):
    print("first_stage bench on gm = 300 uS (1 - 0.1 Vcm), greatest at 0 V")
    points, once = read_points(run_stand_in(tmp_path, gm=GM.format(slope=-0.1)), POINTS)
    assert points["gm_us"][0] == pytest.approx(300, rel=1e-4)
    assert points["gm_us"][-1] == pytest.approx(201, rel=1e-4)

    # 300 uS / 201 uS
    assert once["gm_ratio"] == pytest.approx(1.492537, rel=1e-4)


@pytest.mark.parametrize("vsum, gout", [("1.2", 2400), ("0.9", 1800)])
def test_summation_node_is_held_at_vsum(tmp_path, vsum, gout):
    print(f"first_stage bench with vsum = {vsum} V on a load of 1 uA/V2 x v(out)^2")
    # The load draws 1e-6 v(out)^2, so its conductance is 2e-6 v(out): 2.4 uS at 1.2 V, 1.8 uS at 0.9 V
    points, _ = read_points(run_stand_in(tmp_path, out_load="Bload out vss I = 1u*v(out)*v(out)", vsum=vsum), POINTS)
    assert all(value == pytest.approx(gout, rel=1e-4) for value in points["gout_ns"])


@pytest.mark.parametrize("fugf, pole", [("30meg", 100e6), ("30meg", 10e6), ("10meg", 10e6)])
def test_lag_of_a_single_pole(tmp_path, fugf, pole):
    high = float(fugf.removesuffix("meg")) * 1e6
    cap = 1 / (2 * math.pi * 1e3 * pole)
    print(f"first_stage bench on a pole at {pole / 1e6:g} MHz (1 kOhm, {cap * 1e12:.4f} pF), lag read at {fugf}")
    points, _ = read_points(run_stand_in(tmp_path, cap=f"{cap:.6e}", fugf=fugf), POINTS)

    # The lag at fugf against 1 kHz is atan(fugf / fp) - atan(1 kHz / fp): 16.699 deg for 30 MHz on 100 MHz,
    # 71.565 deg for 30 MHz on 10 MHz and 45 deg for 10 MHz on 10 MHz, less at most 0.006 deg at 1 kHz
    expected = math.degrees(math.atan(high / pole) - math.atan(1e3 / pole))
    for lag in points["lag_deg"]:
        assert abs(lag - math.degrees(math.atan(high / pole))) < 1.0
        assert lag == pytest.approx(expected, abs=1e-3)

    # The filter has unit gain at DC, so gm at 1 kHz is that of the transconductor
    assert points["gm_us"][0] == pytest.approx(300, rel=1e-4)


def test_supply_counts_the_stages_and_the_sourced_bias_outputs(tmp_path):
    print("first_stage bench on stages of 100 uA and 50 uA, bias outputs of 5, 7, 2 and 3 uA")
    points, _ = read_points(run_stand_in(tmp_path), POINTS)

    # 3.3 V / 33 kOhm + 3.3 V / 66 kOhm = 150 uA, plus ib_input 5 uA and ib_ncas 7 uA through Vmb and Vmc,
    # plus ib_psrc 2 uA and ib_pcas 3 uA that the summation stand-in draws from vdd. The bias cell's own
    # 330 uA from Vddb is left out
    assert all(idd == pytest.approx(167.0, rel=1e-4) for idd in points["idd_ua"])


def test_supply_follows_the_stages_at_three_volts(tmp_path):
    points, _ = read_points(run_stand_in(tmp_path, vdd=3.0), POINTS)

    # 3.0 V / 33 kOhm + 3.0 V / 66 kOhm = 136.364 uA, plus the 17 uA of the bias outputs
    assert all(idd == pytest.approx(153.364, rel=1e-4) for idd in points["idd_ua"])


def test_folding_node_voltages_are_printed(tmp_path):
    print("first_stage bench on folding nodes at 2.90, 2.75, 0.40 and 0.55 V, moving with Vcm")
    points, _ = read_points(run_stand_in(tmp_path), POINTS)
    for index, vcm in enumerate(points["vcm_v"]):
        assert points["v_n1d"][index] == pytest.approx(2.90 - 0.02 * vcm, abs=1e-5)
        assert points["v_n2d"][index] == pytest.approx(2.75 - 0.02 * vcm, abs=1e-5)
        assert points["v_p1d"][index] == pytest.approx(0.40 + 0.03 * vcm, abs=1e-5)
        assert points["v_p2d"][index] == pytest.approx(0.55 + 0.03 * vcm, abs=1e-5)


# A non-inverting stand-in, one without output conductance, and one whose gm is zero near mid-rail
BAD = {"inverted": ({"gm": "-" + GM.format(slope=0.1)}, "0", "gm"),
       "open": ({"out_load": ""}, "0", "the output conductance"),
       "dead": ({"gm": "300u*(v(n3g) > 1.62 && v(n3g) < 1.68 ? 0 : 1)"}, "1.65", "gm")}


def run_bad(folder, changes):
    """The bench's output on a stand-in that must make it quit with exit 1."""
    with pytest.raises(SpiceError, match=r"\(exit 1\)"):
        run_stand_in(folder, **changes)
    return (folder / "stand_in.out").read_text()


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_point_is_an_ngspice_error(tmp_path, case):
    print(f"first_stage bench on the {case} stand-in")
    output = run_bad(tmp_path, BAD[case][0])
    _, vcm, what = BAD[case]
    assert re.search(rf"^first_stage: {what} is not positive at Vcm = {vcm} V$", output, re.M)


@pytest.mark.parametrize("case", [
    "dead",
    "inverted",
    "open",
])
def test_bad_point_stops_without_an_ngspice_error_line(tmp_path, case):
    output = run_bad(tmp_path, BAD[case][0])
    errors = re.findall(r"^Error: .*$", output, re.M)
    print(f"{case}: {errors}")
    assert not errors


@pytest.mark.parametrize("case", sorted(BAD))
def test_bad_point_prints_no_gm_ratio(tmp_path, case):
    output = run_bad(tmp_path, BAD[case][0])
    assert "gm_ratio" not in dict(spice.figures(output))


@pytest.mark.parametrize("case", sorted(BAD))
def test_no_gm_is_printed_from_the_bad_point_on(tmp_path, case):
    printed = spice.figures(run_bad(tmp_path, BAD[case][0]))
    good = grid(3.3).tolist().index(float(BAD[case][1]))
    counts = {key: sum(name == key for name, _ in printed) for key in ("gm_us", "gout_ns", "gain_db", "lag_deg")}
    print(f"{case}: {counts} printed, {good} points before the bad one")
    assert counts == dict.fromkeys(counts, good)

    # The operating points of the whole sweep come before the first bad point
    assert sum(name == "vcm_v" for name, _ in printed) == len(grid(3.3))


@pytest.mark.parametrize("vdd, sweep, count", [(3.33, 67, 68), (3.28, 66, 67)])
def test_sweep_of_another_point_count_is_refused(tmp_path, vdd, sweep, count):
    # The sweep steps 50 mV from 0 V up to VDD, the bench's count rounds VDD / 50 mV
    print(f"first_stage bench at {vdd} V: the sweep gives {sweep} points, the grid has {count}")
    output = run_bad(tmp_path, {"vdd": vdd})
    assert re.search(r"^first_stage: the sweep gave a point count other than the grid's$", output, re.M)
    assert not [name for name, _ in spice.figures(output) if name in POINTS]


def test_missing_bench_parameters_fail(tmp_path):
    shutil.copy(BENCH, tmp_path / BENCH.name)
    with pytest.raises(SpiceError, match="params.spice, which is missing"):
        spice.read_deck(tmp_path / BENCH.name)


def test_bench_without_fugf_fails(tmp_path):
    with pytest.raises(SpiceError, match="fugf"):
        run_stand_in(tmp_path, params=".param vsum = 1.2\n")
