# Prediction comparison

from pathlib import Path

import pytest

from lerailsizer import cells, spec
from lerailsizer.errors import LerailError
from lerailsizer.verify import compare, compare_bias, fresh_params, judge, known_misses, read_bias, read_points

ROOT = Path(__file__).resolve().parent.parent

TOLERANCES = {"gm_us": {"relative": 0.10}, "idd_ua": {"relative": 0.05}, "gm_ratio": {"absolute": 0.05}}


def measured(gm, idd, ratio, vcm=(0.0, 0.05)):
    lines = []
    for v, g, i in zip(vcm, gm, idd):
        lines += [f"vcm_v = {v}", f"idd_ua = {i}", f"gm_us = {g}"]
    if ratio is not None:
        lines.append(f"gm_ratio = {ratio}")
    return read_points("\n".join(lines))


def predicted(gm, idd, ratio, vcm=(0.0, 0.05)):
    return {"vcm": list(vcm), "gm_us": list(gm), "idd_ua": list(idd), "gm_ratio": ratio}


def test_points_inside_tolerance_pass():
    print("prediction inside every tolerance")
    misses = compare(predicted([109.9, 300], [104.9, 100], 1.049), measured([100, 300], [100, 100], 1.0), TOLERANCES)
    assert misses == []


@pytest.mark.parametrize("gm, idd, ratio, figure", [
    ([110.1, 300], [100, 100], 1.0, "gm_us"),
    ([89.9, 300], [100, 100], 1.0, "gm_us"),
    ([100, 300], [105.1, 100], 1.0, "idd_ua"),
    ([100, 300], [94.9, 100], 1.0, "idd_ua"),
    ([100, 300], [100, 100], 1.051, "gm_ratio"),
    ([100, 300], [100, 100], 0.949, "gm_ratio"),
])
def test_just_past_each_tolerance_is_a_miss(gm, idd, ratio, figure):
    print(f"{figure} just past its tolerance")
    misses = compare(predicted(gm, idd, ratio), measured([100, 300], [100, 100], 1.0), TOLERANCES)
    assert [miss[0] for miss in misses] == [figure]


def test_miss_names_its_point_in_either_order():
    first = compare(predicted([120, 300], [100, 100], 1.0), measured([100, 300], [100, 100], 1.0), TOLERANCES)
    second = compare(predicted([100, 360], [100, 100], 1.0), measured([100, 300], [100, 100], 1.0), TOLERANCES)
    assert first[0][1] == 0.0 and second[0][1] == 0.05


def test_garbled_and_missing_figures_fail():
    print("garbled bench output")
    with pytest.raises(LerailError):
        read_points("vcm_v = 0\ngm_us = 1\n")
    with pytest.raises(LerailError):
        read_points("nothing here")
    with pytest.raises(LerailError):
        compare(predicted([100, 300], [100, 100], 1.0), measured([100, 300], [100, 100], None), TOLERANCES)
    with pytest.raises(LerailError):
        compare(predicted([100], [100], 1.0, vcm=(0.0,)), measured([100, 300], [100, 100], 1.0), TOLERANCES)
    with pytest.raises(LerailError):
        compare(predicted([100, 300], [100, 100], 1.0, vcm=(0.0, 0.1)), measured([100, 300], [100, 100], 1.0), TOLERANCES)


def test_nan_is_not_a_figure():
    with pytest.raises(LerailError):
        measured([float("nan"), 300], [100, 100], 1.0)


def test_listed_misses_are_strict(tmp_path):
    print("a listed miss that passes fails too")
    path = tmp_path / "misses.toml"
    path.write_text('[[miss]]\nbench = "input"\ncorner = "tt"\nfigure = "gm_us"\nvcm = 0.05\nreason = "edge of the table"\n')
    listed = known_misses(path)
    row = ("gm_us", 0.05, 1.0, 2.0, 0.2)
    assert judge("input", {"tt": [row]}, listed) == ([], [])
    unlisted, passing = judge("input", {"tt": []}, listed)
    assert unlisted == [] and len(passing) == 1
    unlisted, passing = judge("input", {"tt": [("gm_us", 0.1, 1.0, 2.0, 0.2)]}, listed)
    assert len(unlisted) == 1 and len(passing) == 1
    unlisted, passing = judge("input", {"ss_cold": [row]}, listed)
    assert len(unlisted) == 1 and passing == []


def test_misses_file_must_exist_and_parse(tmp_path):
    with pytest.raises(LerailError):
        known_misses(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[miss]\n")
    with pytest.raises(LerailError):
        known_misses(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[miss]]\nbench = "input"\n')
    with pytest.raises(LerailError):
        known_misses(partial)


MISS = '[[miss]]\nbench = "{bench}"\ncorner = "{corner}"\nfigure = "{figure}"\nvcm = 0.05\nreason = "edge"\n'


@pytest.mark.parametrize("change, message", [
    ({"corner": "ss_cld"}, "names corner ss_cld"),
    ({"bench": "inptu"}, "names bench inptu"),
    ({"figure": "gm"}, "names figure gm"),
])
def test_a_miss_that_names_nothing_known_is_refused(tmp_path, change, message):
    fields = {"bench": "input", "corner": "tt", "figure": "gm_us", **change}
    path = tmp_path / "misses.toml"
    path.write_text(MISS.format(**fields))
    print(f"miss with {change}")
    with pytest.raises(LerailError, match=message):
        known_misses(path, {"tt", "ss_cold"}, {"input"})


def test_a_miss_with_an_unknown_key_or_listed_twice_is_refused(tmp_path):
    path = tmp_path / "misses.toml"
    path.write_text(MISS.format(bench="input", corner="tt", figure="gm_us").replace("vcm", "vmc"))
    with pytest.raises(LerailError, match="unknown keys vmc"):
        known_misses(path, {"tt"}, {"input"})
    path.write_text(2 * MISS.format(bench="input", corner="tt", figure="gm_us"))
    with pytest.raises(LerailError, match="a second time"):
        known_misses(path, {"tt"}, {"input"})


def test_the_design_misses_file_reads(tmp_path):
    design = spec.load("rropamp", ROOT)
    benches = {name for entry in cells.REGISTRY.values() for name in entry.predicted}
    listed = known_misses(ROOT / "designs" / "rropamp" / "verify_misses.toml", {c.name for c in design.corners},
                          benches)
    print(f"{len(listed)} listed misses")
    assert isinstance(listed, dict)


@pytest.mark.parametrize("state", ["equal", "differs", "not built"])
def test_bench_parameters_must_be_the_ones_just_sized(tmp_path, state):
    (tmp_path / "benches").mkdir()
    (tmp_path / "build" / "sizing").mkdir(parents=True)
    text = "* bench parameters generated by lerailsizer size\n.param fold = 0.35\n"
    (tmp_path / "benches" / "params.spice").write_text(text)
    if state != "not built":
        built = text if state == "equal" else text.replace("0.35", "0.45")
        (tmp_path / "build" / "sizing" / "params.spice").write_text(built)
    print(f"built parameters {state}")
    if state == "equal":
        fresh_params(tmp_path, "build")
    else:
        with pytest.raises(LerailError, match="differs|missing"):
            fresh_params(tmp_path, "build")


# Bias bench

BIAS_TOLERANCES = {"idd_ua": {"relative": 0.05}, "settle_us": {"relative": 0.30}}
OUTPUTS = ("input", "ncas", "psrc", "pcas", "out")


def bias_output(currents=None, startups=None, idd=30.0, idd_pd=0.3):
    currents = currents or {name: (3.75, 3.75) for name in OUTPUTS}
    startups = startups or {name: (0.02, 0.27) for name in OUTPUTS}
    lines = [f"idd_ua = {idd}", f"idd_pd_na = {idd_pd}"]
    for name in OUTPUTS:
        for phase in range(2):
            lines += [f"i_{name}_ua = {currents[name][phase]}", f"startup_us = {startups[name][phase]}"]
    return "\n".join(lines)


def bias_prediction(current=3.75, idd=30.0, startup=0.27):
    return {"outputs": {f"ib_{name}": {"ua": current} for name in OUTPUTS}, "idd_ua": idd, "startup_us": startup}


def test_bias_inside_every_tolerance_passes():
    measured = read_bias(bias_output())
    assert compare_bias(bias_prediction(3.75 * 1.049, 30 * 0.951, 0.27 * 1.29), measured, BIAS_TOLERANCES) == []


@pytest.mark.parametrize("changes, figure", [
    ({"current": 3.75 * 1.051}, "i_input_ua"),
    ({"current": 3.75 * 0.949}, "i_input_ua"),
    ({"idd": 30 * 1.051}, "idd_ua"),
    ({"startup": 0.27 * 1.31}, "startup_us_input"),
    ({"startup": 0.27 * 0.69}, "startup_us_input"),
])
def test_bias_just_past_each_tolerance_is_a_miss(changes, figure):
    misses = compare_bias(bias_prediction(**changes), read_bias(bias_output()), BIAS_TOLERANCES)
    print(f"{figure} just past its tolerance: {[miss[0] for miss in misses]}")
    assert figure in [miss[0] for miss in misses]


@pytest.mark.parametrize("order", [("psrc", "out"), ("out", "psrc")])
def test_bias_miss_names_its_output_and_phase(order):
    first, second = order
    currents = {name: (3.75, 3.75) for name in OUTPUTS}
    currents[first] = (3.0, 3.75)
    currents[second] = (3.75, 4.5)
    misses = compare_bias(bias_prediction(), read_bias(bias_output(currents=currents)), BIAS_TOLERANCES)
    assert sorted((miss[0], miss[1]) for miss in misses) == sorted([(f"i_{first}_ua", 0), (f"i_{second}_ua", 1)])


def test_bias_start_up_is_judged_after_pd_falls_only():
    startups = {name: (3.0, 0.27) for name in OUTPUTS}
    assert compare_bias(bias_prediction(), read_bias(bias_output(startups=startups)), BIAS_TOLERANCES) == []


@pytest.mark.parametrize("text", [
    "",
    "idd_ua = 30\nidd_pd_na = 0.3",
    bias_output().replace("idd_pd_na = 0.3\n", ""),
    bias_output() + "\nidd_ua = 31",
    bias_output().replace("i_out_ua = 3.75\n", "", 1),
    bias_output().rsplit("\n", 1)[0],
])
def test_garbled_or_missing_bias_figures_fail(text):
    with pytest.raises(LerailError):
        read_bias(text)


# First stage bench

from lerailsizer import verify  # noqa: E402

TOLERANCES = {"gm_us": {"relative": 0.10}, "gain_db": {"absolute": 3.0}, "idd_ua": {"relative": 0.05},
              "gm_ratio": {"absolute": 0.05}}


def first_stage_prediction():
    return {"vcm": [0.0, 1.65, 3.3], "gm_us": [300.0, 350.0, 300.0], "gain_db": [65.0, 70.0, 64.0],
            "idd_ua": [280.0, 150.0, 270.0], "gm_ratio": 350.0 / 300.0,
            "nodes": {net: [value] * 3 for net, value in (("n1d", 2.8), ("n2d", 2.8), ("p1d", 0.5), ("p2d", 0.5))}}


def first_stage_measured(**changes):
    points = {"vcm_v": [0.0, 1.65, 3.3], "gm_us": [300.0, 350.0, 300.0], "gain_db": [65.0, 70.0, 64.0],
              "idd_ua": [280.0, 150.0, 270.0], "gout_ns": [1.0] * 3, "lag_deg": [5.0] * 3,
              **{f"v_{net}": [value] * 3 for net, value in (("n1d", 2.8), ("n2d", 2.8), ("p1d", 0.5), ("p2d", 0.5))}}
    once = {"gm_ratio": 350.0 / 300.0}
    for key, (index, value) in changes.items():
        if key == "gm_ratio":
            once["gm_ratio"] = value
        else:
            points[key][index] = value
    return points, once


def test_first_stage_inside_every_tolerance_passes():
    print("first_stage figures equal to the prediction")
    assert verify.compare_first_stage(first_stage_prediction(), first_stage_measured(), TOLERANCES) == []


@pytest.mark.parametrize("key, index, inside, outside", [
    ("gm_us", 1, 350.0 / 1.0999, 350.0 / 1.1001), ("gain_db", 2, 61.001, 60.999), ("idd_ua", 0, 280 / 1.0499, 280 / 1.0501),
    ("v_p1d", 1, 0.5199, 0.5201), ("v_n2d", 2, 2.7801, 2.7799), ("gm_ratio", None, 350 / 300 + 0.0499, 350 / 300 + 0.0501)])
def test_first_stage_just_past_each_tolerance_is_a_miss(key, index, inside, outside):
    print(f"first_stage {key} just inside and just past its tolerance")
    assert verify.compare_first_stage(first_stage_prediction(), first_stage_measured(**{key: (index, inside)}),
                                      TOLERANCES) == []
    misses = verify.compare_first_stage(first_stage_prediction(), first_stage_measured(**{key: (index, outside)}),
                                        TOLERANCES)
    assert [miss[0] for miss in misses] == [key]


def test_first_stage_miss_names_its_point_in_either_order():
    for first, second in ((0, 2), (2, 0)):
        measured = first_stage_measured(gm_us=(first, 200.0))
        measured[0]["gm_us"][second] = 260.0
        misses = verify.compare_first_stage(first_stage_prediction(), measured, TOLERANCES)
        print(f"gm misses at points {first} and {second}: {misses}")
        assert sorted(miss[1] for miss in misses) == [0.0, 3.3]


def test_first_stage_nan_or_other_grid_fails():
    misses = verify.compare_first_stage(first_stage_prediction(), first_stage_measured(gain_db=(1, float("nan"))),
                                        TOLERANCES)
    assert [miss[0] for miss in misses] == ["gain_db"]
    with pytest.raises(LerailError, match="common mode"):
        verify.compare_first_stage(first_stage_prediction(), first_stage_measured(vcm_v=(1, 1.6)), TOLERANCES)
    points, once = first_stage_measured()
    with pytest.raises(LerailError, match="no gm_ratio"):
        verify.compare_first_stage(first_stage_prediction(), (points, {}), TOLERANCES)


def margin_output(values):
    return "\n".join(f"margin_{where}_{device} = {values.get((where, device), 0.3)}"
                     for device, (_, rails) in verify.MARGIN_DEVICES.items() for where in verify.RAIL_POINTS[rails])


def margin_prediction(value=0.3):
    vcm = [round(0.05 * index, 2) for index in range(67)]
    return {"vcm": vcm, "margins": {device: [value] * 67 for device in verify.MARGIN_DEVICES}}


def test_margins_within_tolerance_pass_and_just_past_fail():
    print("margin probe 29 mV and 31 mV from the prediction")
    inside = verify.read_margins(margin_output({("upper", "P13"): 0.329}))
    assert verify.compare_margins(margin_prediction(), inside, 3.3) == []
    outside = verify.read_margins(margin_output({("upper", "P13"): 0.331, ("middle", "N7"): 0.269}))
    misses = verify.compare_margins(margin_prediction(), outside, 3.3)
    assert sorted((miss[0], miss[1]) for miss in misses) == [("margin_N7", 1.65), ("margin_P13", 3.3)]


@pytest.mark.parametrize("case", ["empty", "missing", "nan"])
def test_missing_or_garbled_margins_fail(case):
    output = {"empty": "", "missing": margin_output({}).replace("margin_lower_P5 = 0.3\n", ""),
              "nan": margin_output({}).replace("margin_lower_P5 = 0.3", "margin_lower_P5 = nan")}[case]
    print(f"margin probe output that is {case}")
    with pytest.raises(LerailError):
        verify.read_margins(output)


def test_dc_step_gm_is_the_current_change_per_volt():
    # 1 mV either way: 0.3 uA more and 0.3 uA less drawn gives 300 uS
    output = "\n".join(f"step_{where}_up = {1e-6 + 0.3e-6}\nstep_{where}_down = {1e-6 - 0.3e-6}"
                       for where in ("lower", "middle", "upper"))
    steps = verify.read_steps(output)
    print(f"step gm: {steps}")
    assert all(value == pytest.approx(300e-6, rel=1e-9) for value in steps.values())


@pytest.mark.parametrize("ac, failing", [((300e-6 * 1.0299, 300e-6, 300e-6), []),
                                         ((300e-6 * 1.0301, 300e-6, 300e-6), ["lower"]),
                                         ((300e-6, 300e-6, 300e-6 * 0.9699), ["upper"]),
                                         ((600e-6, 300e-6, 300e-6), ["lower"]),
                                         ((300e-6, -300e-6, 300e-6), ["middle"])])
def test_dc_step_catches_a_factor_of_two_and_a_swapped_sense(ac, failing):
    steps = {"lower": 300e-6, "middle": 300e-6, "upper": 300e-6}
    table = dict(zip(("lower", "middle", "upper"), ac))
    misses = verify.compare_steps(table, steps)
    print(f"AC {table}: misses {[miss[1] for miss in misses]}")
    assert [miss[1] for miss in misses] == failing


def test_dc_step_with_the_other_sense_fails():
    steps = {"lower": -300e-6, "middle": 300e-6, "upper": 300e-6}
    misses = verify.compare_steps({"lower": -300e-6, "middle": 300e-6, "upper": 300e-6}, steps)
    assert [miss[1] for miss in misses] == ["lower"]


@pytest.mark.parametrize("output", ["", "step_lower_up = 1e-6\nstep_lower_down = 0.9e-6",
                                    "\n".join(f"step_{w}_up = nan\nstep_{w}_down = 1e-6" for w in ("lower", "middle", "upper"))])
def test_missing_or_garbled_steps_fail(output):
    with pytest.raises(LerailError):
        verify.read_steps(output)


# Closing sentence of a run report

def test_closing_sentence_with_no_figure_outside():
    from lerailsizer.verify import closing_sentence
    sentence = closing_sentence("bias", {"tt": [], "ss_cold": []}, {}, "30% for the start-up time")
    assert sentence == "Every figure lay within the locked tolerances: 30% for the start-up time."


def test_closing_sentence_names_listed_and_unlisted_figures():
    from lerailsizer.verify import closing_sentence
    results = {"tt": [("startup_us_out", 1, 0.3, 0.2, 0.06)], "ss_cold": [("idd_ua", None, 20.0, 25.0, 1.25)]}
    listed = {("bias", "tt", "startup_us_out", 1): "slow estimate"}
    sentence = closing_sentence("bias", results, listed, "5% for currents")
    print(sentence)
    assert sentence.startswith("2 figures lie outside the locked tolerances (5% for currents): ")
    assert "startup_us_out at tt after pd falls (listed as a known miss)" in sentence
    assert "idd_ua at ss_cold (not listed)" in sentence
    assert "Every figure" not in sentence


def test_closing_sentence_names_the_input_of_an_ac_figure():
    from lerailsizer.verify import closing_sentence
    sentence = closing_sentence("ac", {"tt": [("pm_deg", 2.9, 60.0, 50.0, 5.0)]}, {}, "5 deg")
    assert sentence == "1 figure lies outside the locked tolerances (5 deg): pm_deg at tt at 2.9 V (not listed)."
