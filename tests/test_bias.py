# Bias cell sizing rules and kit figures

import json
import math
from pathlib import Path

import pytest

from lerailsizer import kit
from lerailsizer.cells.bias.size import OUTPUTS, check_inversion
from lerailsizer.errors import KitError, SizingError

ROOT = Path(__file__).resolve().parent.parent


def test_weak_inversion_just_over_the_limit_passes():
    check_inversion({"tt": {"inversion_n2": 0.901}, "ff_hot": {"inversion_n2": 0.95}}, 0.9)


def test_weak_inversion_just_under_the_limit_is_refused():
    with pytest.raises(SizingError, match=r"at ff_hot N2 .* 0\.899 .* below core_weak_least = 0\.9"):
        check_inversion({"tt": {"inversion_n2": 0.95}, "ff_hot": {"inversion_n2": 0.899}}, 0.9)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_refused_corner_is_named_in_either_order(order):
    figures = {"tt": 0.95, "ss_cold": 0.85}
    with pytest.raises(SizingError, match="at ss_cold"):
        check_inversion({name: {"inversion_n2": figures[name]} for name in order}, 0.9)


@pytest.mark.parametrize("prediction", [{}, {"tt": {}}, {"tt": {"inversion_n2": "high"}},
                                        {"tt": {"inversion_n2": float("nan")}}])
def test_missing_or_garbled_inversion_is_refused(prediction):
    with pytest.raises(SizingError):
        check_inversion(prediction, 0.9)


def test_mim_capacitance_by_hand():
    # 2 fF/um2 at the typical corner, each side widened by 0.15 um: 2e-15 x 8.15 x 8.15
    print("cap_mim_m3_1 8 um x 8 um at the typical, high and low capacitor corners")
    assert kit.mim_capacitance(8, 8) == pytest.approx(2e-15 * 8.15 ** 2, rel=1e-9)
    assert kit.mim_capacitance(8, 8, "high") == pytest.approx(2.23e-15 * 8.245 ** 2, rel=1e-9)
    assert kit.mim_capacitance(8, 8, "low") == pytest.approx(1.78e-15 * 8.055 ** 2, rel=1e-9)


def test_mim_capacitance_of_an_unknown_corner_fails():
    with pytest.raises(KitError, match="parameters_cap_nokit"):
        kit.mim_capacitance(8, 8, "nokit")


def test_every_output_is_predicted_at_every_corner():
    path = ROOT / "build" / "sizing" / "prediction.json"
    assert path.is_file(), "size the design first (make size)"
    prediction = json.loads(path.read_text())["bias"]["bias"]
    print(f"bias outputs predicted at {', '.join(prediction)}")
    assert len(prediction) == 7
    for name, entry in prediction.items():
        assert set(entry["outputs"]) == set(OUTPUTS)
        assert all(math.isfinite(output["ua"]) and output["ua"] > 0 for output in entry["outputs"].values())
