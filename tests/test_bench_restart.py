# Restart bench measurement on stand-in circuits

from pathlib import Path

import pytest

from lerailsizer import spice
from lerailsizer.errors import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "input_restart.sp"

# A load of known current: a resistor across the supply, the bias cell's 5 uA into the bias input, and a
# step after the dip
STAND_IN = """
.subckt input_stage vdd vss ibias inp inn n1d n2d p1d p2d n3g p3g
Rload vdd vss {load}
Rbias ibias vss 10k
Bstep vdd vss I = (time > 75u) ? {step} : 0
Rn1 n1d vss 1meg
Rn2 n2d vss 1meg
Rp1 p1d vss 1meg
Rp2 p2d vss 1meg
Rn3 n3g vss 1meg
Rp3 p3g vss 1meg
.ends

* A bias cell whose input-stage output is a fixed 5 uA from its own supply
.subckt bias vdd vss pd ib_input ib_ncas ib_psrc ib_pcas ib_out
Iinput vdd ib_input 5u
.ends
"""


def run_stand_in(tmp_path, vdd=3.3, load="33k", step="0", circuit=None):
    title, _, body = spice.read_deck(BENCH).partition("\n")
    circuit = circuit if circuit is not None else STAND_IN.format(load=load, step=step)
    deck = f"{title}\n.param vdd={vdd}\n{circuit}\n{body}"
    return [value for name, value in spice.figures(spice.run(deck, folder=tmp_path, name="stand_in"))
            if name == "idd_ua"]


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_current_of_a_known_load(tmp_path, vdd):
    print(f"restart bench on 33 kOhm at {vdd} V")
    after_ramp, after_dip = run_stand_in(tmp_path, vdd=vdd)
    expected = vdd / 33e3 * 1e6 + 5.0
    assert after_ramp == pytest.approx(expected, rel=1e-3)
    assert after_dip == pytest.approx(expected, rel=1e-3)


def test_dip_window_comes_after_the_dip(tmp_path):
    print("restart bench on a load that draws 50 uA more after the dip")
    after_ramp, after_dip = run_stand_in(tmp_path, step="50u")
    assert after_ramp == pytest.approx(100.0 + 5.0, rel=1e-3)
    assert after_dip == pytest.approx(150.0 + 5.0, rel=1e-3)


def test_missing_cell_is_an_error(tmp_path):
    print("restart bench without the cell it instantiates")
    with pytest.raises(SpiceError):
        run_stand_in(tmp_path, circuit="")

