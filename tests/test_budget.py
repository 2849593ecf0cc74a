# Whole-amplifier supply current and the generator's current at ff_hot

import json
from pathlib import Path

import pytest

from lerailsizer import spec, spice
from lerailsizer.errors import SizingError
from lerailsizer.sizing import budget
from lerailsizer.verify import compare_bias, deck, read_bias

ROOT = Path(__file__).resolve().parent.parent

CHOICES = {"bias": {"inom_ua": 30.0, "branch_ratio": 8},
           "budget": {"summation_upper_inom": 6.9, "summation_lower_inom": 2.9, "output_stage_ua": 90.0}}


def prediction(corners):
    """A prediction with the given (ib_input uA, bias supply uA, input-stage supply at 0 V and VDD) per corner."""
    bias, stage = {}, {}
    for name, (current, generator, lower, upper) in corners.items():
        bias[name] = {"outputs": {"ib_input": {"ua": current}}, "idd_ua": generator}
        stage[name] = {"idd_ua": [lower, 50.0, upper]}
    return {"bias": {"bias": bias}, "input_stage": {"input": stage}}


def test_supply_by_hand():
    print("whole supply at 1.4 times the typical current, by hand")
    # Inom = 5.25 uA x 8 = 42 uA, scale 1.4: upper 100 + 6.9 x 42 + 90 x 1.4 + (40 - 5.25) = 550.55 uA, where
    # the input stage already counts the 5.25 uA of ib_input
    found = budget.whole_supply(CHOICES, prediction({"ff_hot": (5.25, 40.0, 120.0, 100.0)}))
    assert found["ff_hot"]["upper"]["total"] == pytest.approx(100 + 6.9 * 42 + 126 + 40 - 5.25)
    assert found["ff_hot"]["lower"]["total"] == pytest.approx(120 + 2.9 * 42 + 126 + 40 - 5.25)


def test_just_under_the_limit_passes_and_just_over_fails():
    found = budget.whole_supply(CHOICES, prediction({"ff_hot": (5.25, 40.0, 120.0, 100.0)}))
    total = found["ff_hot"]["upper"]["total"]
    budget.check(found, total + 0.05)
    with pytest.raises(SizingError, match="at ff_hot .* upper common-mode extreme, over supply_limit_ua"):
        budget.check(found, total - 0.05)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_the_greatest_is_named_in_either_order(order):
    corners = {"tt": (3.75, 30.0, 80.0, 70.0), "ff_hot": (5.25, 40.0, 120.0, 100.0)}
    found = budget.whole_supply(CHOICES, prediction({name: corners[name] for name in order}))
    assert budget.worst(found) == ("ff_hot", "upper")
    with pytest.raises(SizingError, match="at ff_hot"):
        budget.check(found, 500.0)


@pytest.mark.parametrize("rail, lower, upper", [("lower", 400.0, 100.0), ("upper", 100.0, 400.0)])
def test_either_rail_can_be_the_worst(rail, lower, upper):
    found = budget.whole_supply(CHOICES, prediction({"ff_hot": (5.25, 40.0, lower, upper)}))
    assert budget.worst(found) == ("ff_hot", rail)


@pytest.mark.parametrize("broken", ["no budget", "no input stage corner", "no current", "nan"])
def test_missing_or_garbled_inputs_fail(broken):
    choices = dict(CHOICES)
    found = prediction({"ff_hot": (5.25, 40.0, 120.0, 100.0)})
    if broken == "no budget":
        del choices["budget"]
    elif broken == "no input stage corner":
        found["input_stage"]["input"] = {}
    elif broken == "no current":
        del found["bias"]["bias"]["ff_hot"]["outputs"]["ib_input"]
    with pytest.raises(SizingError):
        supplies = budget.whole_supply(choices, found)
        if broken == "nan":
            supplies["ff_hot"]["lower"]["total"] = float("nan")
        budget.check(supplies, 620.0)


def test_empty_budget_fails():
    with pytest.raises(SizingError):
        budget.check({}, 620.0)


# R3 on the design as sized

def sized_prediction():
    path = ROOT / "build" / "sizing" / "prediction.json"
    assert path.is_file(), "size the design first (make size)"
    return json.loads(path.read_text())


def test_r3_whole_supply_at_ff_hot_stays_under_620_ua():
    choices = spec.load("rropamp", ROOT).choices
    found = budget.whole_supply(choices, sized_prediction())
    for rail in budget.RAILS:
        total = found["ff_hot"][rail]["total"]
        print(f"ff_hot, {rail} extreme: {total:.1f} uA predicted for the whole amplifier")
        assert total < 620.0


def test_r3_generator_current_at_ff_hot_matches_the_bias_bench(tmp_path):
    print("bias bench at ff_hot on the schematic against the predicted currents")
    design = spec.load("rropamp", ROOT)
    corner = design.corner("ff_hot")
    netlist = ROOT / "build" / "cells" / "bias.spice"
    assert netlist.is_file(), "build the views first (make views)"
    text = spice.read_deck(ROOT / "benches" / "bias.sp")
    measured = read_bias(spice.run(deck(text, corner, [netlist]), folder=tmp_path, name="ff_hot"))
    predicted = sized_prediction()["bias"]["bias"]["ff_hot"]
    simulated = measured["current"]["input"][1]
    print(f"ib_input: {predicted['outputs']['ib_input']['ua']:.3f} uA predicted, {simulated:.3f} uA simulated")
    currents = [miss for miss in compare_bias(predicted, measured, design.tolerances) if miss[0].startswith("i")]
    assert currents == []
