import copy
import json
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from insh import ngspice
from insh.char import cell as cells
from insh.char.flipflop import (CONSTRAINT_LOAD_PF, DELAY_DEGRADE, DONE_SHARE, LONG_PHASE_STEP, NS, PF,
                                RAIL_SHARE, SEED_SHARE, SETTLE_PER_PF, TAIL, FlipFlop, Run, leakage_states)
from insh.char.measure import MeasureError
from insh.char.stimulus import Edge, ramp_time

CASES = Path(__file__).parent / "cases" / "char"
DEFINITION = json.loads((CASES / "insh_test_dff.json").read_text())
NETLIST = CASES / "dff_stub.spice"
VDD = 1.8
PS = 1e-12
LOAD = CONSTRAINT_LOAD_PF * PF
ALTER_SOURCE = re.compile(r"alter @v(\w+)\[pwl\] = \[ (.*) \]")
ALTER_LOAD = re.compile(r"alter c(\w+) c=(\S+)")


def near(value):
    """Within 1 ppm, without the absolute floor of 1e-12 that pytest.approx adds by default, because that floor
    is as large as the times, energies and capacitances compared here."""
    return pytest.approx(value, rel=1e-6, abs=0)


def definition(**characterisation):
    data = copy.deepcopy(DEFINITION)
    data["characterisation"].update(characterisation)
    return data


def two_outputs():
    data = definition()
    data["ports"].append({"name": "Q1", "direction": "output", "use": "signal"})
    data["function"]["Q1"] = "IQ"
    return cells.parse(data)


class Session:
    """Stands in for ngspice. Each input follows the PWL last altered on it, plus any drift given, and every
    other net follows the waves given as (time, volts) points or made by the model from the inputs."""

    def __init__(self, waves=None, model=None, drift=None):
        self.waves = waves or {}
        self.model = model
        self.drift = drift or {}
        self.sources = {}
        self.loads = {}
        self.runs = []

    def command(self, text):
        source = ALTER_SOURCE.fullmatch(text)
        load = ALTER_LOAD.fullmatch(text)
        if source:
            numbers = [float(word) for word in source.group(2).split()]
            self.sources[source.group(1)] = list(zip(numbers[0::2], numbers[1::2]))
        elif load:
            self.loads[load.group(1)] = float(load.group(2))
        else:
            raise AssertionError(f"unexpected command {text!r}")
        return []

    def transient(self, stop, names, max_step=10e-12):
        self.runs.append({"stop": stop, "max_step": max_step, "names": names})
        nets = dict(self.sources)
        if self.model:
            nets.update(self.model(nets))
        nets.update(self.waves)
        breaks = [when for points in nets.values() for when, _ in points if 0 < when < stop]
        time = numpy.unique(numpy.concatenate([numpy.arange(0, stop, max_step), breaks, [stop]]))
        waves = {"time": time, "vpwr#branch": numpy.zeros(len(time))}
        for name, points in nets.items():
            times, volts = zip(*points)
            waves[name] = numpy.interp(time, times, volts) + self.drift.get(name, 0.0)
        if names is None:
            return waves
        return {"time": time, **{name: waves[name] for name in names}}


def ramps(points):
    """Begin and end of each ramp of a PWL."""
    return [(t0, t1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def rises(points):
    """50% rising crossings of a PWL."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 < VDD / 2 <= v1:
            found.append(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0))
    return found


class Model:
    """An ideal flip-flop. A clock rise stores D where D has one level from `setup` before the rise to `hold`
    after it, and Q moves to it `rise` or `fall` later in a straight ramp of `ramp`. Node X is low while 1 is
    stored and Y low while 0 is stored.

    Where D arrives less than `weak` past the setup, the stored level's node is left at 20% of VDD, and where
    it arrives less than `lost` past the setup, Q also returns to the old level 500 ns after the rise.
    """

    def __init__(self, setup=37.3 * PS, hold=-20.4 * PS, rise=300 * PS, fall=250 * PS, ramp=50 * PS,
                 weak=0.0, lost=0.0):
        self.setup, self.hold, self.rise, self.fall, self.ramp = setup, hold, rise, fall, ramp
        self.weak, self.lost = weak, lost

    def __call__(self, nets):
        data = nets["d"]

        def level(when):
            return int(numpy.interp(when, *zip(*data)) > VDD / 2)

        stored = 0
        q, x, y = [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
        for edge in rises(nets["clk"]):
            new = level(edge - self.setup)
            if new != level(edge + self.hold) or new == stored:
                continue
            stored = new
            middle = edge + (self.rise if stored else self.fall)
            begin, end = middle - self.ramp / 2, middle + self.ramp / 2
            node = 0.2 * VDD if level(edge - self.setup - self.weak) != new else 0.0
            q += [(begin, (1 - stored) * VDD), (end, stored * VDD)]
            x += [(begin, x[-1][1]), (end, VDD if stored == 0 else node)]
            y += [(begin, y[-1][1]), (end, VDD if stored == 1 else node)]
            if level(edge - self.setup - self.lost) != new:
                q += [(edge + 500 * NS, stored * VDD), (edge + 500 * NS + self.ramp, (1 - stored) * VDD)]
        return {"q": q, "xdut.x": x, "xdut.y": y}


def flop(session=None, cell=None):
    return FlipFlop(session or Session(), cell or cells.parse(definition()), VDD)


REFERENCES = {"q": {1: 300 * PS, 0: 250 * PS}}


# construction

def test_fixture_names():
    dut = flop()
    assert (dut.clock, dut.data, dut.outputs) == ("clk", "d", ["q"])
    assert dut.settled == {1: {"xdut.x": 0}, 0: {"xdut.y": 0}}
    assert dut.nodes == ["xdut.x", "xdut.y"]


def test_not_a_flip_flop():
    cell = cells.parse(definition())
    with pytest.raises(MeasureError, match="is not a flip-flop with one data pin"):
        FlipFlop(Session(), replace(cell, state=dict(cell.state, kind="latch")), VDD)
    data = definition()
    data["ports"].append({"name": "E", "direction": "input", "use": "signal"})
    with pytest.raises(MeasureError, match="is not a flip-flop with one data pin"):
        FlipFlop(Session(), cells.parse(data), VDD)


def test_output_not_the_state():
    data = definition()
    data["function"] = {"Q": "IQN"}
    with pytest.raises(MeasureError, match="output Q = IQN is not the state"):
        FlipFlop(Session(), cells.parse(data), VDD)


# levels and supply of a run

def test_level_limits():
    run = Run({"time": numpy.array([0, 1 * NS]), "n": numpy.array([0.0, 0.0])}, VDD)
    cases = [(RAIL_SHARE * VDD, 0), (RAIL_SHARE * VDD + 1e-6, None), ((1 - RAIL_SHARE) * VDD - 1e-6, None),
             ((1 - RAIL_SHARE) * VDD, 1), (0.5 * VDD, None)]
    for value, expected in cases:
        run.waves["n"] = numpy.array([value, value])
        assert run.level("n", 0.5 * NS) == expected, value


def test_level_past_a_rail():
    run = Run({"time": numpy.array([0, 1 * NS]), "low": numpy.array([-0.05, -0.05]),
               "high": numpy.array([VDD + 0.05, VDD + 0.05])}, VDD)
    assert run.level("low", 0.5 * NS) == 0
    assert run.level("high", 0.5 * NS) == 1
    assert run.level("low", 0.5 * NS, DONE_SHARE) == 0
    assert run.level("high", 0.5 * NS, DONE_SHARE) == 1


def test_level_with_another_share():
    run = Run({"time": numpy.array([0, 1 * NS]), "n": numpy.array([0.2 * VDD, 0.2 * VDD])}, VDD)
    assert run.level("n", 0.5 * NS) is None
    assert run.level("n", 0.5 * NS, SEED_SHARE) == 0


def test_supply_energy():
    # 1 mA delivered by VPWR, so its branch current is -1 mA
    time = numpy.array([0, 1 * NS, 3 * NS])
    run = Run({"time": time, "vpwr#branch": numpy.array([-1e-3, -1e-3, -1e-3])}, VDD)
    assert run.supply_energy(1 * NS, 2 * NS) == near(1.8e-12)


# inputs as driven

def driven_run(drift):
    session = Session(waves={"q": [(0, 0)]}, drift={"d": drift})
    dut = flop(session)
    return dut._run(2 * NS, [Edge(0.5 * NS, 1, 0.05 * NS)], (0, [Edge(1 * NS, 1, 0.05 * NS)]), LOAD)


def test_inputs_as_driven():
    run = driven_run(0.009 * VDD)
    assert run.at("clk", 0.5 * NS) == pytest.approx(0.9, abs=1e-3)
    assert run.at("d", 1 * NS) == pytest.approx(0.9 + 0.009 * VDD, abs=1e-3)


def test_input_off_its_waveform():
    with pytest.raises(MeasureError, match="d is at .* not at 0.000 V as driven"):
        driven_run(0.011 * VDD)


def test_loads_altered():
    session = Session(waves={"q": [(0, 0)], "q1": [(0, 0)]})
    dut = flop(session, two_outputs())
    dut._run(2 * NS, [Edge(0.5 * NS, 1, 0.05 * NS)], (0, []), 0.0618331 * PF)
    assert session.loads == {"q": near(0.0618331 * PF), "q1": near(0.0618331 * PF)}


# judging a capture

SECOND = 3 * NS
REFERENCE = 0.3 * NS
DEADLINE = SECOND + DELAY_DEGRADE * REFERENCE
JUDGED = DEADLINE + TAIL + SETTLE_PER_PF * CONSTRAINT_LOAD_PF
CLOCK = [Edge(0.5 * NS, 1, 0.01 * NS), Edge(1.5 * NS, 0, 0.01 * NS)]
DATA = [Edge(2 * NS, 1, 0.05 * NS)]


def output(expected, crossing, later=()):
    """Q moving to the expected level with its 50% point at crossing, then through the later points."""
    old, new = (1 - expected) * VDD, expected * VDD
    return [(0, old), (crossing - 5 * PS, old), (crossing + 5 * PS, new), *later]


def nodes(x=0.0, y=0.0):
    return {"xdut.x": [(0, x)], "xdut.y": [(0, y)]}


def capture(waves, expected=1, data=None, **options):
    session = Session(waves=waves)
    dut = flop(session)
    data = data if data is not None else [Edge(2 * NS, expected, 0.05 * NS)]
    passed = dut._capture(0.01 * NS, SECOND, CLOCK, 1 - expected, data, LOAD, expected, REFERENCE, **options)
    return passed, session.runs


@pytest.mark.parametrize("expected", [1, 0])
def test_crossing_before_the_deadline(expected):
    passed, runs = capture({"q": output(expected, DEADLINE - 1 * PS), **nodes()}, expected)
    assert passed
    assert runs[0]["stop"] == near(JUDGED)
    assert runs[0]["names"] == ["clk", "d", "q", "vpwr#branch", "xdut.x", "xdut.y"]


@pytest.mark.parametrize("expected", [1, 0])
def test_crossing_after_the_deadline(expected):
    passed, runs = capture({"q": output(expected, DEADLINE + 1 * PS), **nodes()}, expected)
    assert not passed
    assert len(runs) == 1


def test_crossing_late_without_the_delay_judged():
    passed, _ = capture({"q": output(1, DEADLINE + 1 * PS), **nodes()}, judge_delay=False)
    assert passed


def test_level_when_judged():
    edge = DEADLINE - 100 * PS
    held = output(1, edge, [(JUDGED - 0.2 * NS, VDD), (JUDGED - 0.1 * NS, (1 - RAIL_SHARE) * VDD)])
    assert capture({"q": held, **nodes()})[0]
    sagged = output(1, edge, [(JUDGED - 0.2 * NS, VDD), (JUDGED - 0.1 * NS, (1 - RAIL_SHARE) * VDD - 1e-3)])
    assert not capture({"q": sagged, **nodes()}, deep=False)[0]


def test_output_moving_when_the_edge_begins():
    begins = SECOND - ramp_time(0.01 * NS) / 2
    early = [(0, 0), (begins, DONE_SHARE * VDD), (SECOND + 0.1 * NS, VDD)]
    assert capture({"q": early, **nodes()})[0]
    early = [(0, 0), (begins, DONE_SHARE * VDD + 1e-3), (SECOND + 0.1 * NS, VDD)]
    with pytest.raises(MeasureError, match="first capture: q is at .* the phase is too short"):
        capture({"q": early, **nodes()})


@pytest.mark.parametrize("expected, node", [(1, "x"), (0, "y")])
def test_node_at_its_rail_share(expected, node):
    waves = {"q": output(expected, DEADLINE - 50 * PS), **nodes(**{node: RAIL_SHARE * VDD})}
    passed, runs = capture(waves, expected, deep=False)
    assert passed
    assert len(runs) == 1


@pytest.mark.parametrize("expected, node", [(1, "x"), (0, "y")])
def test_node_past_its_rail_share(expected, node):
    waves = {"q": output(expected, DEADLINE - 50 * PS), **nodes(**{node: RAIL_SHARE * VDD + 1e-3})}
    passed, runs = capture(waves, expected, deep=False)
    assert not passed
    assert len(runs) == 1


def test_node_of_the_other_level_is_not_judged():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(y=0.5 * VDD)}
    assert capture(waves, deep=False)[0]


def test_seed_share():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=SEED_SHARE * VDD)}
    assert capture(waves, deep=False, share=SEED_SHARE)[0]
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=SEED_SHARE * VDD + 1e-3)}
    assert not capture(waves, deep=False, share=SEED_SHARE)[0]


def test_long_phase_decides_a_node_between_rails():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.5 * VDD)}
    passed, runs = capture(waves)
    assert passed
    assert len(runs) == 2
    assert runs[1]["stop"] == near(SECOND + 1000 * NS)
    assert runs[1]["max_step"] == LONG_PHASE_STEP


def test_long_phase_loses_the_value():
    lost = output(1, DEADLINE - 50 * PS, [(SECOND + 600 * NS, VDD), (SECOND + 601 * NS, 0)])
    passed, runs = capture({"q": lost, **nodes(x=0.5 * VDD)})
    assert not passed
    assert len(runs) == 2


def test_no_long_phase_without_its_length():
    session = Session(waves={"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.5 * VDD)})
    dut = flop(session, cells.parse(definition(long_phase_ns=0)))
    assert not dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    assert len(session.runs) == 1


def test_judged_after_a_late_data_ramp():
    # the data moves after the edge, as in a hold run, and its ramp ends after the deadline
    late = [Edge(SECOND + 0.5 * NS, 0, 0.05 * NS)]
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes()}
    session = Session(waves=waves)
    flop(session)._capture(0.01 * NS, SECOND, CLOCK, 1, late, LOAD, 1, REFERENCE)
    ramp_end = SECOND + 0.5 * NS + ramp_time(0.05 * NS) / 2
    assert session.runs[0]["stop"] == near(ramp_end + TAIL + SETTLE_PER_PF * CONSTRAINT_LOAD_PF)


def test_judged_later_under_a_heavy_load():
    session = Session(waves={"q": output(1, DEADLINE - 50 * PS), **nodes()})
    flop(session)._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, 0.1620583 * PF, 1, REFERENCE)
    assert session.runs[0]["stop"] == near(DEADLINE + TAIL + SETTLE_PER_PF * 0.1620583)


def test_every_output_judged():
    waves = {"q": output(1, DEADLINE - 50 * PS), "q1": output(1, DEADLINE + 1 * PS), **nodes()}
    session = Session(waves=waves)
    dut = flop(session, two_outputs())
    assert not dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    session.waves["q1"] = output(1, DEADLINE - 1 * PS)
    assert dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)


@pytest.mark.parametrize("delays", [(300 * PS, 350 * PS), (350 * PS, 300 * PS)])
def test_reference_is_the_slowest_output(delays):
    dut = flop(cell=two_outputs())
    references = {"q": {1: delays[0], 0: 100 * PS}, "q1": {1: delays[1], 0: 90 * PS}}
    assert dut._reference(references, 1) == 350 * PS
    assert dut._reference(references, 0) == 100 * PS


# setup and hold runs

def recorded(dut):
    calls = []
    dut._capture = lambda *arguments, **options: calls.append(arguments) or True
    return calls


def setup_limit(slew_clock, slew_data):
    """Greatest setup that leaves the data ramp after the preset's hold, by hand from the constants."""
    first = 0.2 * NS + ramp_time(0.01 * NS) / 2
    fall = first + 1.0 * NS + SETTLE_PER_PF * CONSTRAINT_LOAD_PF
    second = fall + 1.0 * NS + ramp_time(slew_data) + ramp_time(slew_clock) / 2
    return second - ramp_time(slew_data) / 2 - (first + 0.5 * NS), second


def test_setup_edges():
    dut = flop()
    calls = recorded(dut)
    _, second = setup_limit(0.5 * NS, 0.01 * NS)
    dut.setup_passes(40 * PS, 0.5 * NS, 0.01 * NS, "fall", REFERENCES, LOAD)
    slew, at, clock, start, edges, load, expected, reference, high = calls[0]
    assert at == near(second)
    assert (start, expected, reference, high) == (1, 0, 250 * PS, None)
    assert [edge.level for edge in clock] == [1, 0]
    assert edges == [Edge(near(second - 40 * PS), 0, 0.01 * NS)]


def test_setup_limit():
    dut = flop()
    calls = recorded(dut)
    limit, _ = setup_limit(0.5 * NS, 0.01 * NS)
    dut.setup_passes(limit - 1 * PS, 0.5 * NS, 0.01 * NS, "rise", REFERENCES, LOAD)
    assert len(calls) == 1
    with pytest.raises(MeasureError, match="moves the data before the first capture"):
        dut.setup_passes(limit + 1 * PS, 0.5 * NS, 0.01 * NS, "rise", REFERENCES, LOAD)


def test_hold_edges_and_limit():
    dut = flop()
    calls = recorded(dut)
    first = 0.2 * NS + ramp_time(0.01 * NS) / 2
    arrive = first + 0.5 * NS + ramp_time(0.05 * NS) / 2
    _, second = setup_limit(0.01 * NS, 0.5 * NS)
    least = arrive + ramp_time(0.05 * NS) / 2 + ramp_time(0.5 * NS) / 2 - second
    dut.hold_passes(least + 1 * PS, 0.01 * NS, 0.5 * NS, "rise", REFERENCES, LOAD)
    _, at, _, start, edges, _, expected, reference, _ = calls[0]
    assert (start, expected, reference) == (1, 0, 250 * PS)
    assert edges == [Edge(near(arrive), 0, 0.05 * NS), Edge(near(second + least + 1 * PS), 1,
                                                                      0.5 * NS)]
    with pytest.raises(MeasureError, match="moves the data before it has arrived"):
        dut.hold_passes(least - 1 * PS, 0.01 * NS, 0.5 * NS, "rise", REFERENCES, LOAD)


# searches

def boundary_test(rough, full, asked):
    def passes(value, slew_clock, slew_data, direction, references, load, deep=True, share=RAIL_SHARE):
        asked.append((value, deep, share))
        return value >= (rough if share == SEED_SHARE else full)
    return passes


@pytest.mark.parametrize("rough, full", [(37.3 * PS, 52.6 * PS), (52.6 * PS, 37.3 * PS)])
def test_search_returns_the_full_boundary(rough, full):
    dut = flop()
    asked = []
    dut.setup_passes = boundary_test(rough, full, asked)
    value, start, runs, _ = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(round(full / PS + 0.5) * PS)
    assert start == near(round(rough / PS + 0.5) * PS)
    assert runs == len(asked)
    rough_runs = [item for item in asked if item[1:] == (False, SEED_SHARE)]
    assert asked[:len(rough_runs)] == rough_runs
    assert all(item[1:] == (True, RAIL_SHARE) for item in asked[len(rough_runs):])


def test_search_full_starts_at_the_offset():
    dut = flop()
    asked = []
    dut.hold_passes = boundary_test(-20.4 * PS, -11.2 * PS, asked)
    dut.setup_passes = None
    value, start, _, _ = dut.search("hold", "fall", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0, offset=9 * PS,
                                 offset_step=2 * PS)
    assert (round(value / PS), round(start / PS)) == (-11, -20)
    full = [item[0] for item in asked if item[2] == RAIL_SHARE]
    assert [round(value / PS) for value in full[:2]] == [-11, -13]


def test_search_without_a_long_phase():
    dut = flop(cell=cells.parse(definition(long_phase_ns=0)))
    asked = []

    def passes(value, slew_clock, slew_data, direction, references, load, **options):
        asked.append(options)
        return value >= 37.3 * PS

    dut.setup_passes = passes
    value, start, runs, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == start == near(38 * PS)
    assert not long
    assert runs == len(asked)
    assert all(options == {} for options in asked)


def test_confirm():
    dut = flop()
    calls = []
    dut.hold_passes = lambda *arguments, **options: calls.append((arguments, options)) or False
    assert not dut.confirm("hold", -20 * PS, 0.5 * NS, 0.01 * NS, "fall", REFERENCES)
    arguments, options = calls[0]
    assert arguments == (-20 * PS, 0.5 * NS, 0.01 * NS, "fall", REFERENCES, LOAD)
    assert options == {"high": 1000 * NS, "judge_delay": False, "max_step": LONG_PHASE_STEP}
    with pytest.raises(MeasureError, match="states no long high phase"):
        flop(cell=cells.parse(definition(long_phase_ns=0))).confirm("hold", 0, 0.5 * NS, 0.01 * NS, "fall",
                                                                     REFERENCES)


# pulse width

@pytest.mark.parametrize("boundaries", [{1: 212.4 * PS, 0: 148.7 * PS}, {1: 148.7 * PS, 0: 212.4 * PS}])
def test_pulse_width_takes_the_worse_level(boundaries):
    dut = flop()
    asked = []

    def passes(width, level, slew, expected, reference, load):
        asked.append((expected, reference))
        return width >= boundaries[expected]

    dut.pulse_passes = passes
    width, runs = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    assert width == near(213 * PS)
    assert runs == len(asked)
    assert {expected: reference for expected, reference in asked} == {1: 300 * PS, 0: 250 * PS}


def test_pulse_width_seeded_at_least_at_the_ramp():
    dut = flop()
    asked = []
    dut.pulse_passes = lambda width, *rest: asked.append(width) or width >= 900 * PS
    dut.pulse_width("low", 0.5 * NS, REFERENCES, 0.1 * NS)
    assert asked[0] == near(round(ramp_time(0.5 * NS) / PS) * PS)


def test_pulse_shorter_than_its_ramp():
    session = Session(model=Model())
    dut = flop(session)
    assert not dut.pulse_passes(ramp_time(0.5 * NS) - 1 * PS, "high", 0.5 * NS, 1, 300 * PS)
    assert session.runs == []


def test_low_pulse_edges():
    dut = flop()
    calls = recorded(dut)
    width = ramp_time(0.5 * NS)
    dut.pulse_passes(width, "low", 0.5 * NS, 1, 300 * PS)
    slew, second, clock, start, edges, load, expected, reference = calls[0]
    assert clock[1].level == 0 and clock[1].slew == 0.5 * NS
    assert second == near(clock[1].time + width)
    assert (start, expected, load) == (0, 1, near(0.1620583 * PF))


@pytest.mark.parametrize("expected", [1, 0])
def test_high_pulse_of_the_model(expected):
    dut = flop(Session(model=Model()))
    assert dut.pulse_passes(ramp_time(0.5 * NS), "high", 0.5 * NS, expected, 300 * PS)
    assert not flop(Session(model=Model(rise=400 * PS, fall=400 * PS))).pulse_passes(
        ramp_time(0.5 * NS), "high", 0.5 * NS, expected, 300 * PS)


# measurements of the model flip-flop

@pytest.mark.parametrize("rise, fall", [(300 * PS, 250 * PS), (250 * PS, 300 * PS)])
def test_delay_point(rise, fall):
    session = Session(model=Model(rise=rise, fall=fall, ramp=50 * PS))
    point = flop(session).delay_point(0.5 * NS, 0.0090016 * PF)
    assert point["q"]["cell_rise"] == pytest.approx(rise, abs=0.01 * PS)
    assert point["q"]["cell_fall"] == pytest.approx(fall, abs=0.01 * PS)
    assert point["q"]["rise_transition"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert point["q"]["fall_transition"] == pytest.approx(30 * PS, abs=0.01 * PS)
    assert point["energy"] == {"rise": 0.0, "fall": 0.0,
                               "window": near(ramp_time(0.5 * NS) + 1 * NS + SETTLE_PER_PF * 0.0090016)}
    assert session.loads == {"q": near(0.0090016 * PF)}
    assert len(session.runs) == 1


def test_delay_point_without_a_capture():
    # a setup of 3 ns is more than the data is given before the capture of 1
    session = Session(model=Model(setup=3 * NS))
    with pytest.raises(MeasureError, match="capture of 1: q is at"):
        flop(session).delay_point(0.5 * NS, LOAD)


def test_reference_delay():
    dut = flop(Session(model=Model(rise=320 * PS, fall=270 * PS)))
    references = dut.reference_delay(0.01 * NS, LOAD)
    assert references["q"][1] == pytest.approx(320 * PS, abs=0.01 * PS)
    assert references["q"][0] == pytest.approx(270 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_setup_search_of_the_model(direction):
    dut = flop(Session(model=Model()))
    value, start, runs, long = dut.search("setup", direction, 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(38 * PS)
    assert start == near(38 * PS)
    assert not long
    assert runs == len(dut.session.runs)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_hold_search_of_the_model(direction):
    dut = flop(Session(model=Model()))
    value, _, _, long = dut.search("hold", direction, 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert not long
    assert value == near(-20 * PS)


def test_setup_search_where_the_long_phase_decides():
    # nodes are left at 20% of VDD from 37.3 to 47.3 ps of setup, and the value is lost below 42.3 ps
    session = Session(model=Model(weak=10 * PS, lost=5 * PS))
    dut = flop(session)
    value, start, _, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert start == near(38 * PS)
    assert value == near(43 * PS)
    assert long
    assert any(run["max_step"] == LONG_PHASE_STEP for run in session.runs)
    assert dut.confirm("setup", value, 0.01 * NS, 0.01 * NS, "rise", REFERENCES)
    assert not dut.confirm("setup", value - 1 * PS, 0.01 * NS, 0.01 * NS, "rise", REFERENCES)


def data_energy_windows(monkeypatch, slew, load):
    """The clock and data PWLs that data_energy sets, and the windows it integrates, in the order asked."""
    windows = []
    monkeypatch.setattr(Run, "supply_energy", lambda run, start, stop: windows.append((start, stop)) or 0.0)
    session = Session(waves={"q": [(0, 0)]})
    flop(session).data_energy(slew, load)
    return session.sources["clk"], session.sources["d"], windows


@pytest.mark.parametrize("slew", [0.01 * NS, 0.122474 * NS, 0.5 * NS])
@pytest.mark.parametrize("load", [0.0005 * PF, 0.1620583 * PF])
def test_no_clock_edge_inside_a_data_energy_window(monkeypatch, slew, load):
    clock, data, windows = data_energy_windows(monkeypatch, slew, load)
    assert len(windows) == 4
    clock_ramps = ramps(clock)
    assert len(clock_ramps) == 3
    for start, stop in windows:
        for begin, end in clock_ramps:
            assert end < start or begin > stop, (begin, end, start, stop)
    # the PWL is read back at 7 digits, so a data ramp that begins with its window may start 10 fs early
    data_ramps = ramps(data)
    assert [sum(start - 1e-14 <= begin and end <= stop for begin, end in data_ramps)
            for start, stop in windows] == [1, 1, 1, 1]
    assert [numpy.interp(start, *zip(*clock)) for start, _ in windows] == pytest.approx([0, 0, VDD, VDD])


def test_data_energy_leaves_out_the_clock_edges():
    # VPWR delivers a triangle of 1 mA peak over every input ramp, so each data edge at a slew of 0.5 ns
    # (a ramp of 0.8333 ns) draws 1.8 V * 1 mA * 0.8333 ns / 2 = 0.75 pJ, and a clock edge adds 0.015 pJ.
    # The PWL times are read back at 7 digits, which moves the result by a few ppm.
    def supply(nets):
        points = [(0.0, 0.0)]
        for begin, end in sorted(ramps(nets["clk"]) + ramps(nets["d"])):
            points += [(begin, 0.0), ((begin + end) / 2, -1e-3), (end, 0.0)]
        return {"vpwr#branch": points, "q": [(0, 0)]}

    energy = flop(Session(model=supply)).data_energy(0.5 * NS, 0.0005 * PF)
    assert set(energy) == {"clock_low", "clock_high"}
    for state in energy.values():
        assert [state["rise"], state["fall"]] == pytest.approx([0.75e-12, 0.75e-12], rel=1e-4, abs=0)


def test_leakage_walk():
    walk = flop(Session(model=Model())).leakage_walk()
    states = [(state["clock"], state["data"], state["stored"]) for state in walk]
    assert states == [(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1)]
    for state in walk:
        assert set(state["nodes"]) == {"q", "xdut.x", "xdut.y"}
        stored = state["stored"]
        assert state["nodes"]["q"] == pytest.approx(stored * VDD)
        assert state["nodes"]["xdut.x"] == pytest.approx((1 - stored) * VDD)
        assert state["nodes"]["xdut.y"] == pytest.approx(stored * VDD)


def test_leakage_walk_without_nodes():
    session = Session(model=lambda nets: {"vq": [(0, 0)]})
    with pytest.raises(MeasureError, match="gave no node of the cell"):
        flop(session).leakage_walk()


def test_capacitance_of_no_input():
    with pytest.raises(MeasureError, match="q is no input of insh_test_dff"):
        flop().capacitance("q")


# leakage operating points

class Points:
    """Stands in for the session of leakage_states: keeps the deck and answers the operating point."""

    def __init__(self, values):
        self.values = values
        self.decks = []
        self.commands = []

    def load(self, deck):
        self.decks.append(deck)

    def command(self, text):
        self.commands.append(text)

    def operating_point(self, names):
        return {name: self.values[name] for name in names}


def test_leakage_states():
    cell = cells.parse(definition())
    corner = ngspice.corner("tt_025C_1v80")
    walk = [{"clock": 0, "data": 0, "stored": 0, "nodes": {"xdut.x": 1.8}},
            {"clock": 1, "data": 1, "stored": 1, "nodes": {"xdut.x": 0.0}}]
    values = {"i(v.x0.vpwr)": -10e-12, "i(v.x0.vd)": 1e-12, "i(v.x0.vclk)": 2e-12, "x0.q": 0.49 * VDD,
              "i(v.x1.vpwr)": -10e-12, "i(v.x1.vd)": -1e-12, "i(v.x1.vclk)": -3e-12, "x1.q": 0.51 * VDD}
    session = Points(values)
    states = leakage_states(session, cell, NETLIST, corner, walk)
    # only the inputs held at VDD add the power of their sources, which deliver 1 and 3 pA
    assert states[0]["power"] == near(18e-12)
    assert states[1]["power"] == near(18e-12 + 1.8 * 4e-12)
    assert [state["kept"] for state in states] == [True, True]
    assert [(state["clock"], state["data"], state["stored"]) for state in states] == [(0, 0, 0), (1, 1, 1)]
    assert session.commands == ["option gmin=1e-15"]
    assert ".nodeset v(x0.xdut.x)=1.8" in session.decks[0]


def test_leakage_state_lost():
    cell = cells.parse(definition())
    corner = ngspice.corner("tt_025C_1v80")
    walk = [{"clock": 0, "data": 0, "stored": 0, "nodes": {}}, {"clock": 0, "data": 1, "stored": 1, "nodes": {}}]
    values = {"i(v.x0.vpwr)": 0.0, "i(v.x0.vd)": 0.0, "i(v.x0.vclk)": 0.0, "x0.q": 0.51 * VDD,
              "i(v.x1.vpwr)": 0.0, "i(v.x1.vd)": 0.0, "i(v.x1.vclk)": 0.0, "x1.q": 0.49 * VDD}
    states = leakage_states(Points(values), cell, NETLIST, corner, walk)
    assert [state["kept"] for state in states] == [False, False]
