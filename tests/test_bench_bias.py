# Bias bench measurement on stand-in circuits

import math
import re
from pathlib import Path

import pytest

from lerailsizer import spec, spice, verify
from lerailsizer.errors import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bias.sp"
PARAMS = ROOT / "benches" / "params.spice"

OUTPUTS = ("input", "ncas", "psrc", "pcas", "out")
PORTS = "vdd vss pd ib_input ib_ncas ib_psrc ib_pcas ib_out"
VDD = 3.3

# Rise and fall of every step, in us
EDGE = 0.1

# The n-channel loads take current from their outputs and the p-channel loads push it in
TERMINALS = {"input": "vdd ib_input", "ncas": "vdd ib_ncas", "psrc": "ib_psrc vss", "pcas": "ib_pcas vss",
             "out": "ib_out vss"}
ENABLED = "(v(pd) < 0.5*v(vdd))"
ASSERTED = "(v(pd) > 0.5*v(vdd))"

# Phase windows of the bench in us: start, settled window and its end
PHASES = {0: (10.0, 28.0, 29.9), 1: (40.0, 45.5, 46.0)}


def steps(*points):
    """A pwl of time through (us, uA) points, from zero at 0 s and flat after the last point."""
    pairs = [(0.0, 0.0), *points, (50.0, points[-1][1])]
    return "pwl(time, " + ", ".join(f"{time:.9g}u,{current:.9g}u" for time, current in pairs) + ")"


def switched(current, on, restart):
    """An output that rises to current uA at on us and again at restart us, each in one edge."""
    return steps((on, 0), (on + EDGE, current), (35, current), (35 + EDGE, 0), (restart, 0), (restart + EDGE, current))


def drifting(current, phase, share):
    """An output that passes current uA at the middle of the phase's window and is off by share at its end."""
    _, settled, stop = PHASES[phase]
    middle, half = (settled + stop) / 2, (stop - settled) / 2
    sign = -1 if phase == 0 else 1

    def at(time):
        return current * (1 + sign * share * (time - middle) / half)

    if phase == 0:
        return steps((11, 0), (11 + EDGE, at(11 + EDGE)), (35, at(35)), (35 + EDGE, 0), (42, 0), (42 + EDGE, current))
    return steps((12, 0), (12 + EDGE, current), (35, current), (35 + EDGE, 0), (41, 0), (41 + EDGE, at(41 + EDGE)),
                 (50, at(50)))


def drift_start_up(phase, share):
    """Start-up of a drifting output, where it enters the 1% band on its way through the window."""
    begin, settled, stop = PHASES[phase]
    return (settled + stop) / 2 - (stop - settled) / 2 * 0.01 / share - begin


def stand_in(outputs, quiescent=0.0, leakage="1e15", ports=PORTS):
    lines = [f".subckt bias {ports}"]
    for name, expression in outputs.items():
        lines.append(f"B{name} {TERMINALS[name]} I = {ENABLED} * ({expression})")
    lines.append(f"Bquiescent vdd vss I = {ENABLED} * {quiescent}u")
    lines.append(f"Bleakage vdd vss I = {ASSERTED} * v(vdd)/{leakage}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def ordinary(**changed):
    outputs = {"input": switched(5, 11, 43), "ncas": switched(3, 13, 41), "psrc": switched(7, 12, 42),
               "pcas": switched(4, 14, 44), "out": switched(6, 12, 40.5)}
    outputs.update(changed)
    return outputs


def sized_floor_ua():
    match = re.search(r"^\.param ibranch = ([0-9.eE+-]+)u$", PARAMS.read_text(), re.M)
    assert match, "benches/params.spice sets no ibranch in uA"
    return float(match[1]) / 10


# Hand answers: current in uA, start-up in us after the ramp and after pd falls
KNOWN = {
    "input": (5.0, 1.099, 3.099),
    "ncas": (3.0, 3.099, 1.099),
    "psrc": (7.0, 0.5 * math.log(100), 2.099),
    "pcas": (4.0, 0.0, 0.5 + 0.3 * math.log(100)),
    "out": (6.0, 4.098, 2.598),
}
KNOWN_QUIESCENT_UA = 12.0
KNOWN_LEAKAGE_OHMS = 13.2e6


def known_stand_in():
    outputs = {
        "input": switched(5, 11, 43),
        "ncas": switched(3, 13, 41),
        "psrc": f"time < 35u ? 7u*(1 - exp(-max(time - 10u, 0)/0.5u)) : {steps((42, 0), (42 + EDGE, 7))}",
        "pcas": f"time < 35u ? 4u*min(v(vdd)/{VDD}, 1) : 4u*(1 - exp(-max(time - 40.5u, 0)/0.3u))",
        "out": steps((12, 0), (12.1, 9), (14, 9), (14.1, 6), (35, 6), (35.1, 0), (40.5, 0), (40.6, 6), (42, 6),
                     (42.1, 3), (42.5, 3), (42.6, 6)),
    }
    return stand_in(outputs, quiescent=KNOWN_QUIESCENT_UA, leakage=f"{KNOWN_LEAKAGE_OHMS:g}")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Runs the bench on a stand-in once per module, giving its output text and its error if it failed."""
    done = {}

    def run(circuit, text=None):
        key = (circuit, text)
        if key not in done:
            title, _, body = (text or spice.read_deck(BENCH)).partition("\n")
            header = verify.header(spec.load("rropamp", ROOT).corners[0])
            folder = tmp_path_factory.mktemp("bias")
            try:
                done[key] = (spice.run(f"{title}\n{header}{circuit}\n{body}", folder=folder, name="stand_in"), None)
            except SpiceError as error:
                done[key] = ((folder / "stand_in.out").read_text(), error)
        return done[key]

    return run


def measured(output):
    """The supply currents, and each output's current and start-up time by phase, in the order the bench prints."""
    names = ["idd_ua", "idd_pd_na"] + [name for out in OUTPUTS for _ in (0, 1) for name in (f"i_{out}_ua", "startup_us")]
    found = [(name, value) for name, value in spice.figures(output)
             if name in ("idd_ua", "idd_pd_na", "startup_us") or re.fullmatch(r"i_\w+_ua", name)]
    assert [name for name, _ in found] == names, f"the bench printed {found}"
    values = [value for _, value in found]
    supply = dict(zip(names[:2], values[:2]))
    outputs = {}
    for index, out in enumerate(OUTPUTS):
        for phase in (0, 1):
            start = 2 + 4 * index + 2 * phase
            outputs[out, phase] = tuple(values[start:start + 2])
    return supply, outputs


def times_after_stop(output):
    """Every start-up time that the bench prints after its first stop message."""
    stopped, times = False, []
    for line in output.splitlines():
        if line.startswith("bias: "):
            stopped = True
        elif stopped and re.match(r"^\s*startup_us\s*=", line):
            times.append(line.strip())
    return times


# Known answers

def test_each_output_prints_its_own_current(bench):
    output, error = bench(known_stand_in())
    assert error is None, error
    _, outputs = measured(output)
    for out, (current, *_) in KNOWN.items():
        for phase in (0, 1):
            print(f"{out} phase {phase}: {outputs[out, phase][0]} uA, by hand {current} uA")
            assert outputs[out, phase][0] == pytest.approx(current, rel=1e-4)


def test_each_output_prints_its_own_start_up_time(bench):
    output, error = bench(known_stand_in())
    assert error is None, error
    _, outputs = measured(output)
    for out, (_, *times) in KNOWN.items():
        for phase in (0, 1):
            print(f"{out} phase {phase}: start-up {outputs[out, phase][1]} us, by hand {times[phase]:.5g} us")
            assert outputs[out, phase][1] == pytest.approx(times[phase], abs=0.003)


def test_supply_current_enabled_and_with_pd_asserted(bench):
    output, error = bench(known_stand_in())
    assert error is None, error
    supply, _ = measured(output)
    enabled = KNOWN_QUIESCENT_UA + sum(current for current, *_ in KNOWN.values())
    asserted = VDD / KNOWN_LEAKAGE_OHMS * 1e9
    print(f"idd {supply['idd_ua']} uA, by hand {enabled} uA")
    print(f"idd with pd {supply['idd_pd_na']} nA, by hand {asserted} nA")
    assert supply["idd_ua"] == pytest.approx(enabled, rel=1e-4)
    assert supply["idd_pd_na"] == pytest.approx(asserted, rel=1e-4)


def test_output_on_from_the_first_time_step_starts_at_once(bench):
    output, error = bench(stand_in(ordinary(out="time < 35u ? 6u : " + steps((40.5, 0), (40.5 + EDGE, 6)))))
    print(f"output on from the first time step: {error}")
    assert error is None
    _, outputs = measured(output)
    assert outputs["out", 0][1] == 0


# Settling just inside the band at the end of each window

def test_drift_just_inside_the_band_runs(bench):
    output, error = bench(stand_in(ordinary(psrc=drifting(7, 0, 0.009), ncas=drifting(3, 1, 0.009))))
    assert error is None, error
    _, outputs = measured(output)
    for out, phase, current in (("psrc", 0, 7.0), ("ncas", 1, 3.0)):
        expected = drift_start_up(phase, 0.009)
        print(f"{out} drifting 0.9% in phase {phase}: {outputs[out, phase]}, by hand {current} uA, {expected:.5g} us")
        assert outputs[out, phase][0] == pytest.approx(current, rel=1e-4)
        assert outputs[out, phase][1] == pytest.approx(expected, abs=0.003)


def test_output_just_above_the_floor_runs(bench):
    floor = sized_floor_ua()
    output, error = bench(stand_in(ordinary(psrc=switched(1.005 * floor, 12, 42))))
    assert error is None, error
    _, outputs = measured(output)
    for phase in (0, 1):
        print(f"psrc at 1.005 of the {floor} uA floor, phase {phase}: {outputs['psrc', phase]}")
        assert outputs["psrc", phase][0] == pytest.approx(1.005 * floor, rel=1e-4)
        assert outputs["psrc", phase][1] == pytest.approx(2.099, abs=0.003)


# Stand-ins that must stop the run

STOPS = {
    "all_dead": (lambda: stand_in({name: "0" for name in OUTPUTS}), "the input output rests at 0 uA in phase 0"),
    "pcas_dead": (lambda: stand_in(ordinary(pcas="0")), "the pcas output rests at 0 uA in phase 0"),
    "below_floor": (lambda: stand_in(ordinary(psrc=steps((12, 0), (12 + EDGE, 7), (35, 7), (35 + EDGE, 0), (42, 0),
                                                         (42 + EDGE, 0.995 * sized_floor_ua())))),
                    "the psrc output rests at"),
    "moving_phase_0": (lambda: stand_in(ordinary(psrc=drifting(7, 0, 0.011))),
                       "the psrc output is not within 1% of its final current at the end of phase 0"),
    "moving_phase_1": (lambda: stand_in(ordinary(ncas=drifting(3, 1, 0.011))),
                       "the ncas output is not within 1% of its final current at the end of phase 1"),
}

@pytest.mark.parametrize("case", STOPS)
def test_stand_in_stops_the_run(bench, case):
    build, message = STOPS[case]
    output, error = bench(build())
    print(f"{case}: {error}")
    assert isinstance(error, SpiceError)
    assert "divide" in str(error)
    assert f"bias: {message}" in output


@pytest.mark.parametrize("case", STOPS)
def test_stopped_run_prints_no_start_up_time(bench, case):
    build, _ = STOPS[case]
    output, error = bench(build())
    times = times_after_stop(output)
    print(f"{case}: start-up times after the stop {times}")
    assert error is not None
    assert times == []


# Missing or garbled input

def test_cell_without_an_output_port_fails(bench):
    circuit = stand_in({name: value for name, value in ordinary().items() if name != "out"},
                       ports=PORTS.removesuffix(" ib_out"))
    output, error = bench(circuit)
    print(f"stand-in without ib_out: {error}")
    assert isinstance(error, SpiceError)
    assert 'Too many parameters for subcircuit type "bias"' in output


def test_bench_without_its_cell_fails(bench):
    output, error = bench("")
    print(f"no cell: {error}")
    assert isinstance(error, SpiceError)
    assert "unknown subckt" in output


def test_bench_without_the_sized_parameters_fails(bench):
    lines = spice.read_deck(BENCH).splitlines()
    include = f".include {PARAMS.resolve()}"
    assert include in lines
    text = "\n".join(line for line in lines if line != include) + "\n"
    output, error = bench(stand_in(ordinary()), text)
    print(f"no params.spice: {error}")
    assert isinstance(error, SpiceError)
    assert "Undefined parameter [ibranch]" in output


def test_bench_reads_the_sized_branch_current():
    text = BENCH.read_text()
    print("bias.sp includes params.spice and takes its floor from ibranch")
    assert re.search(r"^\.include params\.spice$", text, re.M)
    assert re.search(r"^\.csparam floor = \{ibranch / 10\}$", text, re.M)
    assert not re.search(r"^\.param\s+ibranch\b", text, re.M | re.I)
