# Bias cell sizing rules and kit figures

import json
import math
from pathlib import Path

import pytest

from lerailsizer import kit
from lerailsizer.cells.bias.size import OUTPUTS, check_figure, check_inversion
from lerailsizer.errors import KitError, SizingError

ROOT = Path(__file__).resolve().parent.parent


def shares(n1, n2):
    return {"inversion_n1": n1, "inversion_n2": n2}


def test_weak_inversion_just_over_the_limit_passes():
    check_inversion({"tt": shares(0.901, 0.95), "ff_hot": shares(0.95, 0.901)}, 0.9)


@pytest.mark.parametrize("device, n1, n2", [("N1", 0.899, 0.95), ("N2", 0.95, 0.899)])
def test_weak_inversion_just_under_the_limit_is_refused(device, n1, n2):
    with pytest.raises(SizingError, match=rf"at ff_hot {device} .* 0\.899 .* below core_weak_least = 0\.9"):
        check_inversion({"tt": shares(0.95, 0.95), "ff_hot": shares(n1, n2)}, 0.9)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_the_refused_corner_is_named_in_either_order(order):
    figures = {"tt": shares(0.95, 0.95), "ss_cold": shares(0.95, 0.85)}
    with pytest.raises(SizingError, match="at ss_cold"):
        check_inversion({name: figures[name] for name in order}, 0.9)


@pytest.mark.parametrize("prediction", [{}, {"tt": {}}, {"tt": shares(0.95, "high")},
                                        {"tt": shares(float("nan"), 0.95)}, {"tt": {"inversion_n2": 0.95}}])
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


@pytest.mark.parametrize("least, key, limit, passing, failing", [
    (True, "injection", 4.0, 4.01, 3.99),
    (False, "startup_us", 0.5, 0.499, 0.501),
])
def test_startup_figures_just_either_side_of_their_limits(least, key, limit, passing, failing):
    print(f"{key} at {passing} passes and at {failing} is refused, against {limit}")
    check_figure({"tt": {key: passing}}, key, limit, least, "rule")
    with pytest.raises(SizingError, match=f"at tt the bias cell's {key}"):
        check_figure({"tt": {key: failing}}, key, limit, least, "rule")


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_startup_refusal_names_its_corner_in_either_order(order):
    figures = {"tt": 0.3, "ss_cold": 0.6}
    with pytest.raises(SizingError, match="at ss_cold"):
        check_figure({name: {"startup_us": figures[name]} for name in order}, "startup_us", 0.5, False, "rule")


@pytest.mark.parametrize("prediction", [{}, {"tt": {}}, {"tt": {"startup_us": None}}, {"tt": {"startup_us": math.inf}}])
def test_missing_or_garbled_startup_figures_are_refused(prediction):
    with pytest.raises(SizingError):
        check_figure(prediction, "startup_us", 0.5, False, "rule")


# Reported figures against a second simulation

def sized_bias():
    cells = json.loads((ROOT / "build" / "sizing" / "rropamp.json").read_text())["cells"]
    groups = {group["name"]: group for cell in cells if cell["name"] == "bias" for group in cell["groups"]}
    prediction = json.loads((ROOT / "build" / "sizing" / "prediction.json").read_text())["bias"]["bias"]
    return groups, prediction


def instances(group, d, g, s, b):
    model = f"sky130_fd_pr__{group['device']}"
    return [f"X{group['name']}_{index} {d} {g} {s} {b} {model} L={group['l']} W={group['w']} nf=1"
            for index in range(1, group["fingers"] + 1)]


def test_injected_current_matches_an_operating_point(tmp_path):
    from lerailsizer import spec, spice
    from lerailsizer.verify import header
    groups, prediction = sized_bias()
    corner = spec.load("rropamp", ROOT).corner("ss_cold")
    entry = prediction["ss_cold"]
    lines = [f"* injector at ss_cold\n{header(corner)}", "Vdd vdd 0 {vdd}", f"Vnb nb 0 {entry['nb']}",
             *instances(groups["PS4"], "sx", "0", "vdd", "vdd"), *instances(groups["PS3"], "nb", "0", "sx", "vdd"),
             ".control", "op", "let injected = i(Vnb) * 1e6", 'echo "injected = $&injected"', ".endc", ".end"]
    simulated = dict(spice.figures(spice.run("\n".join(lines), folder=tmp_path, name="injector")))["injected"]
    predicted = entry["injection"] * entry["core_ua"]
    print(f"injector at ss_cold: {predicted:.2f} uA predicted, {simulated:.2f} uA simulated")
    # The p-channel tables have no body axis, so PS3, whose source sits below its well, reads about 10% high
    assert predicted == pytest.approx(simulated, rel=0.15)


def test_weak_inversion_share_matches_operating_points(tmp_path):
    from lerailsizer import spec, spice
    from lerailsizer.verify import header
    groups, prediction = sized_bias()
    corner = spec.load("rropamp", ROOT).corner("tt")
    entry = prediction["tt"]
    unit = groups["N2"]
    current = entry["n2_ua"] * 1e-6 / unit["fingers"]

    # One finger of N2 at its drain and source voltages, its gate swept, gm/ID read where ID is its current
    # and a hundredth of it
    lines = [f"* N2 gm/ID at tt\n{header(corner)}", f"Vd d 0 {entry['pb'] - entry['rs']}", f"Vs s 0 {entry['rs']}",
             "Vg g 0 0", f"XM d g s 0 sky130_fd_pr__{unit['device']} L={unit['l']} W={unit['w']} nf=1", ".control",
             "dc Vg 0 1.2 0.5m", "let drain = -i(Vd)", "let ratio = deriv(drain) / drain"]
    for name, share in (("here", 1.0), ("below", 0.01)):
        lines += [f"meas dc {name} find ratio when drain={current * share:.6e}"]
    lines += [".endc", ".end"]
    figures = dict(spice.figures(spice.run("\n".join(lines), folder=tmp_path, name="inversion")))
    simulated = figures["here"] / figures["below"]
    print(f"N2 gm/ID share at tt: {entry['inversion_n2']:.3f} predicted, {simulated:.3f} simulated")
    assert entry["inversion_n2"] == pytest.approx(simulated, abs=0.02)


# The start-up transient's settling time

def test_settling_time_is_the_last_step_outside_the_band():
    from lerailsizer.cells.bias.model import settled_after
    times = [1e-9, 2e-9, 3e-9, 4e-9]
    # 1.0101 lies just outside 1% of the final 1.0, 1.0099 just inside
    assert settled_after(times, [[0.0, 1.0101, 1.0099, 1.0]], [1.0], "tt") == pytest.approx(2e-9)
    assert settled_after(times, [[1.0099, 1.0099, 0.9901, 1.0]], [1.0], "tt") == 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settling_time_is_the_slowest_output_in_either_order(order):
    from lerailsizer.cells.bias.model import settled_after
    times = [1e-9, 2e-9, 3e-9, 4e-9]
    # The first output is last outside its band at 1 ns, the second at 3 ns
    outputs, operating = [[0.5, 1.0, 1.0, 1.0], [0.5, 0.5, 0.5, 2.0]], [1.0, 2.0]
    found = settled_after(times, [outputs[k] for k in order], [operating[k] for k in order], "tt")
    assert found == pytest.approx(3e-9)


@pytest.mark.parametrize("final, passing", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_an_output_that_ends_off_its_operating_current_is_refused(final, passing):
    from lerailsizer.cells.bias.model import settled_after
    if passing:
        settled_after([1e-9, 2e-9], [[0.0, final]], [1.0], "tt")
    else:
        with pytest.raises(SizingError, match="at ss_cold .* off its operating current"):
            settled_after([1e-9, 2e-9], [[0.0, final]], [1.0], "ss_cold")


@pytest.mark.parametrize("times, currents, operating", [
    ([], [[]], [1.0]), ([1e-9, math.nan], [[0.0, 1.0]], [1.0]), ([1e-9, 2e-9], [[0.0, math.nan]], [1.0]),
    ([1e-9, 2e-9], [[0.0]], [1.0]), ([1e-9, 2e-9], [[0.0, 1.0]], [1.0, 1.0]), ([1e-9, 2e-9], [[0.0, 1.0]], [0.0]),
    ([1e-9, 2e-9], [], [])])
def test_missing_or_garbled_transient_figures_are_refused(times, currents, operating):
    from lerailsizer.cells.bias.model import settled_after
    with pytest.raises(SizingError):
        settled_after(times, currents, operating, "tt")


def bias_model(corner_name):
    from lerailsizer import spec
    from lerailsizer.cells.bias import size
    from lerailsizer.sizing.run import load_tables
    design = spec.load("rropamp", ROOT)
    sizing = size.Sizing(design, load_tables(design, ROOT / "build")).run()
    corner = design.corner(corner_name)
    side = sizing.choices["startup_cap_um"]
    return sizing.cell_at(corner), corner, {"su": kit.mim_capacitance(side, side, corner.cap)}


def test_a_transient_that_outlasts_its_step_count_is_refused(monkeypatch):
    from lerailsizer.cells.bias import model
    from lerailsizer.cells.bias.size import TOPOLOGY, held_levels
    cell, corner, capacitors = bias_model("tt")
    monkeypatch.setattr(model, "STEPS", 50)
    with pytest.raises(SizingError, match="at tt the start-up transient still moved after 50 steps"):
        cell.startup(TOPOLOGY, held_levels(corner.vdd), capacitors, ("rs", cell.ohms), "PS3")


def test_a_transient_without_a_starting_level_is_refused():
    from lerailsizer.cells.bias.size import TOPOLOGY, held_levels
    cell, corner, capacitors = bias_model("tt")
    start = held_levels(corner.vdd)
    del start["pb"]
    with pytest.raises(SizingError, match="no starting level for pb"):
        cell.startup(TOPOLOGY, start, capacitors, ("rs", cell.ohms), "PS3")
