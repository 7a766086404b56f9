import copy
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from insh import ngspice
from insh.char import cell as cells
from insh.char.flipflop import (CONSTRAINT_LOAD_PF, DELAY_DEGRADE, DONE_SHARE, FINE_STEP, LONG_PHASE_STEP,
                                LONG_SHARE, MARGIN_FLOOR, NS, PF, RAIL_SHARE, SETTLE_PER_PF, TAIL, FlipFlop, Run,
                                leakage_states)
from insh.char.measure import MeasureError
from insh.char.search import Search
from insh.char.stimulus import Edge, ramp_time
from insh.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases" / "char"
DEFINITION = json.loads((CASES / "insh_test_dff.json").read_text())
NETLIST = CASES / "dff_stub.spice"
# the stubs name a device of these made-up models, not of the kit
MADE_UP_PDK = CASES / "pdk"
VDD = 1.8
PS = 1e-12
LOAD = CONSTRAINT_LOAD_PF * PF
ALTER_SOURCE = re.compile(r"alter @v(\w+)\[pwl\] = \[ (.*) \]")
ALTER_LOAD = re.compile(r"alter c(\w+) c=(\S+)")
HALT = re.compile(r"v\((\S+)\) ([<>]) (\S+)")
# a share of the swing other than RAIL_SHARE, for the options that take one
OTHER_SHARE = 0.30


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
    other net follows the waves given as (time, volts) points or made by the model from the inputs.

    A run started with an end stays paused at its stop. resume carries it on to the end, or to the first point
    past the pause where a halt condition holds. Every run is kept in runs and every resume in resumed."""

    def __init__(self, waves=None, model=None, drift=None):
        self.waves = waves or {}
        self.model = model
        self.drift = drift or {}
        self.sources = {}
        self.loads = {}
        self.runs = []
        self.resumed = []
        self.paused = None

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

    def _waves(self, stop, end, max_step, schedule):
        nets = dict(self.sources)
        if self.model:
            nets.update(self.model(nets))
        nets.update(self.waves)
        breaks = [when for points in nets.values() for when, _ in points if 0 < when < end]
        steps = [numpy.arange(0, end, max_step)]
        begin = 0.0
        for until, step in schedule or ():
            steps.append(numpy.arange(begin, min(until, end), step))
            begin = until
        time = numpy.unique(numpy.concatenate([*steps, breaks, [stop, end]]))
        waves = {"time": time, "vpwr#branch": numpy.zeros(len(time))}
        for name, points in nets.items():
            times, volts = zip(*points)
            waves[name] = numpy.interp(time, times, volts) + self.drift.get(name, 0.0)
        return waves

    @staticmethod
    def _kept(waves, names, count):
        names = [name for name in waves if name != "time"] if names is None else names
        return {"time": waves["time"][:count], **{name: waves[name][:count] for name in names}}

    def start(self, stop, names, max_step=10e-12, schedule=None, end=None):
        self.paused = None
        if end is not None and end <= stop:
            raise NgspiceError(f"the run would end at {end:.6g} s, not after its pause at {stop:.6g} s")
        self.runs.append({"stop": stop, "max_step": max_step, "names": names, "schedule": schedule, "end": end})
        waves = self._waves(stop, stop if end is None else end, max_step, schedule)
        self.paused = {"stop": stop, "end": end, "names": names, "waves": waves}
        return self._kept(waves, names, numpy.searchsorted(waves["time"], stop, side="right"))

    def resume(self, halt=None):
        if self.paused is None or self.paused["end"] is None:
            raise NgspiceError("no paused run to resume to an end")
        paused, self.paused = self.paused, None
        waves, time = paused["waves"], paused["waves"]["time"]
        met = numpy.zeros(len(time), dtype=bool)
        for condition in halt or ():
            name, sign, level = HALT.fullmatch(condition).groups()
            values = waves[name]
            met |= (time > paused["stop"]) & (values < float(level) if sign == "<" else values > float(level))
        halted = bool(met.any())
        self.resumed.append({"end": paused["end"], "halt": list(halt or ()), "halted": halted})
        count = int(numpy.argmax(met)) + 1 if halted else len(time)
        return self._kept(waves, paused["names"], count), halted

    def free(self):
        self.paused = None

    def transient(self, stop, names, max_step=10e-12):
        try:
            return self.start(stop, names, max_step)
        finally:
            self.free()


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
    assert run.level("n", 0.5 * NS, OTHER_SHARE) == 0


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
    assert runs[0]["end"] is None


def test_node_of_the_other_level_is_not_judged():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(y=0.5 * VDD)}
    assert capture(waves, deep=False)[0]


def test_capture_with_another_share():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=OTHER_SHARE * VDD)}
    assert capture(waves, deep=False, share=OTHER_SHARE)[0]
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=OTHER_SHARE * VDD + 1e-3)}
    assert not capture(waves, deep=False, share=OTHER_SHARE)[0]


def test_long_phase_decides_a_node_between_rails():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.5 * VDD)}
    session = Session(waves=waves)
    dut = flop(session)
    assert dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    assert dut.long_decided
    # one run, paused at the judging time at the fine step and carried on at the coarse step
    assert session.runs == [{"stop": near(JUDGED), "max_step": LONG_PHASE_STEP, "schedule": [(near(JUDGED), FINE_STEP)],
                             "end": near(SECOND + 1000 * NS),
                             "names": ["clk", "d", "q", "vpwr#branch", "xdut.x", "xdut.y"]}]
    assert session.resumed == [{"end": near(SECOND + 1000 * NS), "halt": ["v(q) < 0.9"], "halted": False}]
    assert [dut.spent[part][1] for part in ("short", "long_phase")] == [1, 1]


def test_long_phase_loses_the_value():
    lost = output(1, DEADLINE - 50 * PS, [(SECOND + 600 * NS, VDD), (SECOND + 601 * NS, 0)])
    session = Session(waves={"q": lost, **nodes(x=0.5 * VDD)})
    dut = flop(session)
    assert not dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    assert dut.long_decided and dut.halted
    assert len(session.runs) == 1
    assert session.resumed[0]["halted"]


def test_no_long_phase_without_its_length():
    session = Session(waves={"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.5 * VDD)})
    dut = flop(session, cells.parse(definition(long_phase_ns=0)))
    assert not dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    assert len(session.runs) == 1
    # with nothing to carry on to, the run is not paused and keeps the fine step throughout
    assert (session.runs[0]["end"], session.runs[0]["max_step"]) == (None, FINE_STEP)
    assert session.resumed == []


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

def test_search_asks_the_full_rule_only():
    dut = flop()
    asked = []

    def passes(value, slew_clock, slew_data, direction, references, load, **options):
        asked.append(options)
        return value >= 52.6 * PS

    dut.setup_passes = passes
    value, runs, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(53 * PS)
    assert not long
    assert runs == len(asked)
    assert all(options == {} for options in asked)


def test_search_without_a_long_phase():
    dut = flop(cell=cells.parse(definition(long_phase_ns=0)))
    asked = []

    def passes(value, slew_clock, slew_data, direction, references, load, **options):
        asked.append(options)
        return value >= 37.3 * PS

    dut.setup_passes = passes
    value, runs, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(38 * PS)
    assert not long
    assert runs == len(asked)
    assert all(options == {} for options in asked)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("seed", [0.0, 100 * PS, -60 * PS])
@pytest.mark.parametrize("model", [{}, {"weak": 10 * PS, "lost": 5 * PS}, {"weak": 10 * PS, "lost": 10 * PS}])
def test_search_finds_the_value_of_the_plain_search(kind, seed, model):
    # the margins move the values asked, never the value found
    dut = flop(Session(model=Model(**model)))
    value, runs, _ = dut.search(kind, "rise", 0.01 * NS, 0.01 * NS, REFERENCES, seed)
    plain = flop(Session(model=Model(**model)))
    test = plain.setup_passes if kind == "setup" else plain.hold_passes
    expected = Search(lambda value: test(value, 0.01 * NS, 0.01 * NS, "rise", REFERENCES, LOAD)).least_passing(seed)
    assert value == near(expected)
    assert runs == len(dut.session.runs)


@pytest.mark.parametrize("kind, answer", [("setup", 38), ("hold", -20)])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_exact_seed_of_the_model(kind, answer, direction):
    dut = flop(Session(model=Model()))
    value, runs, long = dut.search(kind, direction, 0.01 * NS, 0.01 * NS, REFERENCES, answer * PS, exact=True)
    assert value == near(answer * PS)
    assert runs == 2 == len(dut.session.runs)
    assert not long


def test_exact_seed_where_the_long_phase_decides():
    dut = weak_flop()
    value, runs, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 43 * PS, exact=True)
    assert (value, runs, long) == (near(43 * PS), 2, True)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("offset", [1, -1, 7, -7, 2.5])
@pytest.mark.parametrize("model", [{}, {"weak": 10 * PS, "lost": 5 * PS}])
def test_exact_seed_off_the_value_of_the_model(kind, offset, model):
    plain = flop(Session(model=Model(**model)))
    value, _, long = plain.search(kind, "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    dut = flop(Session(model=Model(**model)))
    seeded = dut.search(kind, "rise", 0.01 * NS, 0.01 * NS, REFERENCES, value + offset * PS, exact=True)
    assert seeded[0] == near(value)
    assert seeded[2] is long


def margined_flop(boundary, long_from=math.inf, long_below=-math.inf, distances=None, margined=True):
    """The test flip-flop with a setup rule that passes from a boundary, with a margin of one per 10 ps, or none.
    A value at or above long_from or below long_below is decided by the long phase, with the node's distance from
    its rail given for each value (ps) in distances, 0.1 elsewhere. The values asked are kept in asked."""
    dut = flop()
    dut.asked = []

    def passes(value, slew_clock, slew_data, direction, references, load):
        dut.asked.append(round(value / PS, 6))
        dut.long_decided = value >= long_from or value < long_below
        dut.distance = (distances or {}).get(round(value / PS), 0.1)
        dut.margin = (value - boundary) / (10 * PS) if margined else None
        return value >= boundary

    dut.setup_passes = passes
    return dut


def test_search_keeps_the_slope_found():
    dut = margined_flop(42.3 * PS)
    value, _, _ = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(43 * PS)
    assert dut.found_slope == pytest.approx(1 / (10 * PS))


def test_search_without_margins_finds_no_slope():
    dut = flop()
    dut.found_slope = 1.0
    dut.setup_passes = lambda value, *rest: value >= 42.3 * PS
    dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert dut.found_slope is None


def test_search_follows_the_slope_given():
    # the failure at 0 ps and the slope put the boundary at 42.3 ps at once
    dut = margined_flop(42.3 * PS)
    dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0, slope=1 / (10 * PS))
    assert dut.asked[:2] == [0, 54]
    plain = margined_flop(42.3 * PS)
    plain.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert plain.asked[:2] == [0, 4]


@pytest.mark.parametrize("shares", [(0.2, 0.3), (0.3, 0.2)])
@pytest.mark.parametrize("found", [43, 42, 38, -23, -20])
@pytest.mark.parametrize("margined", [True, False])
def test_found_share_where_the_long_phase_decided_both_sides(shares, found, margined):
    # the node's distance at the value found and at the one a resolution below, in either order
    distances = {found: shares[0], found - 1: shares[1]}
    dut = margined_flop((found - 0.7) * PS, long_below=50 * PS, distances=distances, margined=margined)
    value, _, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert (value, long) == (near(found * PS), True)
    assert dut.found_share == pytest.approx(0.25)


@pytest.mark.parametrize("options, long", [
    ({"long_below": 43 * PS}, False),
    ({"long_from": 43 * PS}, True),
    ({}, False),
])
def test_no_found_share_unless_both_sides_were_long(options, long):
    dut = margined_flop(42.3 * PS, distances={43: 0.2, 42: 0.3}, **options)
    dut.found_share = 0.5
    value, _, decided = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert (value, decided) == (near(43 * PS), long)
    assert dut.found_share is None


@pytest.mark.parametrize("setup, found", [(37.3 * PS, 43), (32.3 * PS, 38)])
def test_found_share_of_the_model(setup, found):
    # the model leaves the node at 20% of VDD on both sides of its boundary, 5 ps past the setup
    dut = flop(Session(model=Model(setup=setup, weak=10 * PS, lost=5 * PS)))
    value, _, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert (value, long) == (near(found * PS), True)
    assert dut.found_share == pytest.approx(0.2)
    plain = flop(Session(model=Model()))
    plain.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert plain.found_share is None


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


# the long high phase

LONG_END = SECOND + 1000 * NS


def long_capture(q, expected=1, outputs=None):
    """A capture whose named node is left between its rails, so that the long phase decides, with the output's
    waves given; the fixture and its session afterwards."""
    waves = {"q": q, **nodes(x=0.5 * VDD, y=0.5 * VDD)}
    if outputs:
        waves.update(outputs)
    session = Session(waves=waves)
    dut = flop(session, two_outputs() if outputs else None)
    data = [Edge(2 * NS, expected, 0.05 * NS)]
    passed = dut._capture(0.01 * NS, SECOND, CLOCK, 1 - expected, data, LOAD, expected, REFERENCE)
    assert dut.long_decided
    return passed, dut


def leaving(expected, when):
    """The output captures the expected level, then crosses 50% away from it at `when` in a ramp of 1 ps."""
    return output(expected, DEADLINE - 50 * PS, [(when - 0.5 * PS, expected * VDD),
                                                 (when + 0.5 * PS, (1 - expected) * VDD)])


def dipping(expected, depth):
    """The output captures the expected level, then moves `depth` volts toward the other one halfway through the
    phase and comes back within 2 ns."""
    level = expected * VDD
    bottom = level - depth if expected else level + depth
    middle = SECOND + 500 * NS
    return output(expected, DEADLINE - 50 * PS, [(middle - 1 * NS, level), (middle, bottom), (middle + 1 * NS, level)])


@pytest.mark.parametrize("expected", [1, 0])
def test_long_phase_lost_just_before_its_end(expected):
    passed, dut = long_capture(leaving(expected, LONG_END - 1 * PS), expected)
    assert not passed
    assert dut.halted
    assert dut.session.resumed[0]["halted"]


@pytest.mark.parametrize("expected", [1, 0])
def test_long_phase_left_just_after_its_end(expected):
    passed, dut = long_capture(leaving(expected, LONG_END + 1 * PS), expected)
    assert passed
    assert not dut.halted


@pytest.mark.parametrize("expected", [1, 0])
def test_long_phase_stops_where_the_output_crosses(expected):
    passed, dut = long_capture(leaving(expected, SECOND + 300 * NS), expected)
    assert not passed and dut.halted
    away = "<" if expected else ">"
    assert dut.session.resumed == [{"end": near(LONG_END), "halt": [f"v(q) {away} 0.9"], "halted": True}]


@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("depth, held", [(0.5 * VDD - 1e-3, True), (0.5 * VDD + 1e-3, False)])
def test_long_phase_dip_toward_half_the_supply(expected, depth, held):
    passed, dut = long_capture(dipping(expected, depth), expected)
    assert passed is held
    assert dut.halted is not held


@pytest.mark.parametrize("dips", [("q",), ("q1",)])
def test_long_phase_lost_on_either_output(dips):
    waves = {pin: dipping(1, 0.5 * VDD + 1e-3 if pin in dips else 0.1) for pin in ("q", "q1")}
    passed, dut = long_capture(waves["q"], outputs={"q1": waves["q1"]})
    assert not passed and dut.halted
    assert dut.session.resumed[0]["halt"] == ["v(q) < 0.9", "v(q1) < 0.9"]


def confirmation(waves, expected=1):
    """A confirmation of a capture by the test flip-flop with two outputs, whose waves are given; the outcome
    and the resumes."""
    session = Session(waves={**waves, **nodes()})
    dut = flop(session, two_outputs())
    data = [Edge(2 * NS, expected, 0.05 * NS)]
    passed = dut._capture(0.01 * NS, SECOND, CLOCK, 1 - expected, data, LOAD, expected, REFERENCE, high=1000 * NS,
                          judge_delay=False)
    return passed, session.resumed


@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("late", ["q", "q1"])
def test_halt_only_for_an_output_past_half_the_swing(expected, late):
    # the late output reaches its level after the pause and holds it, so only the other one may halt the run
    waves = {pin: output(expected, JUDGED + 1 * NS if pin == late else DEADLINE - 50 * PS) for pin in ("q", "q1")}
    passed, resumed = confirmation(waves, expected)
    assert passed
    other = "q1" if late == "q" else "q"
    assert resumed == [{"end": near(LONG_END), "halt": [f"v({other}) {'<' if expected else '>'} 0.9"],
                        "halted": False}]


def test_no_halt_where_no_output_has_moved():
    waves = {pin: output(1, JUDGED + 1 * NS) for pin in ("q", "q1")}
    passed, resumed = confirmation(waves)
    assert passed
    assert resumed[0]["halt"] == []


def test_late_output_that_never_arrives():
    waves = {"q": output(1, DEADLINE - 50 * PS), "q1": [(0, 0)]}
    passed, resumed = confirmation(waves)
    assert not passed
    assert resumed[0] == {"end": near(LONG_END), "halt": ["v(q) < 0.9"], "halted": False}


@pytest.mark.parametrize("expected", [1, 0])
@pytest.mark.parametrize("past, halts", [(1e-3, True), (-1e-3, False)])
def test_halt_for_an_output_just_past_half_the_swing(expected, past, halts):
    # q1 lies 1 mV past or short of 50% toward the level when the run pauses, and then goes on to the level
    middle = 0.5 * VDD + (past if expected else -past)
    q1 = [(0, (1 - expected) * VDD), (JUDGED - 10 * PS, (1 - expected) * VDD), (JUDGED, middle),
          (JUDGED + 10 * PS, expected * VDD)]
    passed, resumed = confirmation({"q": output(expected, DEADLINE - 50 * PS), "q1": q1}, expected)
    assert passed
    away = "<" if expected else ">"
    assert resumed[0]["halt"] == [f"v(q) {away} 0.9"] + ([f"v(q1) {away} 0.9"] if halts else [])


def test_long_phase_ends_below_the_rail():
    # the output never crosses 50% but ends 10% of the swing and 1 mV away from its rail
    q = output(1, DEADLINE - 50 * PS, [(LONG_END - 10 * NS, VDD), (LONG_END - 1 * NS, 0.9 * VDD - 1e-3)])
    passed, dut = long_capture(q)
    assert not passed and not dut.halted
    q = output(1, DEADLINE - 50 * PS, [(LONG_END - 10 * NS, VDD), (LONG_END - 1 * NS, 0.9 * VDD)])
    assert long_capture(q)[0]


# confirmation

def weak_flop():
    """The model flip-flop whose nodes are left between the rails from 37.3 to 47.3 ps of setup, and which loses
    the value below 42.3 ps."""
    return flop(Session(model=Model(weak=10 * PS, lost=5 * PS)))


def setup_at(dut, value):
    return dut.setup_passes(value, 0.01 * NS, 0.01 * NS, "rise", REFERENCES, LOAD)


def confirm_at(dut, value, kind="setup", **options):
    """The confirmation, with the runs started and resumed for it."""
    session = dut.session
    runs, resumed = len(session.runs), len(session.resumed)
    holds = dut.confirm(kind, value, 0.01 * NS, 0.01 * NS, "rise", REFERENCES, **options)
    return holds, dut.confirmed_by, len(session.runs) - runs, len(session.resumed) - resumed


@pytest.mark.parametrize("value, holds", [(43 * PS, True), (42 * PS, False)])
def test_confirm_takes_the_outcome_of_the_search(value, holds):
    dut = weak_flop()
    assert setup_at(dut, value) is holds
    assert dut.long_decided
    assert confirm_at(dut, value) == (holds, "search", 0, 0)


def test_confirm_runs_a_value_one_ps_away_from_the_search():
    dut = weak_flop()
    setup_at(dut, 43 * PS)
    assert confirm_at(dut, 44 * PS) == (True, "run", 1, 1)
    assert confirm_at(dut, 42 * PS) == (False, "run", 1, 1)


def test_confirm_resumes_the_paused_run():
    # 60 ps passes by the short rule, and its run stays paused at the judging time
    dut = weak_flop()
    assert setup_at(dut, 60 * PS)
    assert not dut.long_decided
    assert confirm_at(dut, 60 * PS) == (True, "resumed", 0, 1)
    # the phase's outcome is kept, so the same value again needs no run
    assert confirm_at(dut, 60 * PS) == (True, "search", 0, 0)


def test_resumable_run_is_the_paused_short_run():
    dut = weak_flop()
    assert dut.resumable is None
    setup_at(dut, 60 * PS)
    key, run = dut.resumable
    assert isinstance(run, Run)
    assert run.time[-1] == near(dut.session.runs[-1]["stop"])
    assert key[-2:] == (near(dut.capture_edge + 1000 * NS), LONG_PHASE_STEP)
    dut.delay_point(0.01 * NS, LOAD)
    assert dut.resumable is None


def test_nothing_resumable_after_the_long_phase():
    dut = weak_flop()
    setup_at(dut, 43 * PS)
    assert dut.long_decided
    assert dut.resumable is None


def test_confirm_resumes_a_failed_run():
    # at 30 ps the data misses the edge, so the output never captures and the phase is lost at once
    dut = weak_flop()
    assert not setup_at(dut, 30 * PS)
    assert confirm_at(dut, 30 * PS) == (False, "resumed", 0, 1)


def test_confirm_runs_where_the_paused_run_is_another_value():
    dut = weak_flop()
    setup_at(dut, 60 * PS)
    setup_at(dut, 70 * PS)
    assert confirm_at(dut, 60 * PS) == (True, "run", 1, 1)
    dut = weak_flop()
    setup_at(dut, 60 * PS)
    assert confirm_at(dut, 61 * PS) == (True, "run", 1, 1)


def test_confirm_runs_another_stimulus_at_the_same_value():
    dut = weak_flop()
    setup_at(dut, 60 * PS)
    holds, by, runs, resumed = confirm_at(dut, 60 * PS, kind="hold")
    assert (by, runs, resumed) == ("run", 1, 1)
    dut = weak_flop()
    dut.setup_passes(60 * PS, 0.01 * NS, 0.01 * NS, "fall", REFERENCES, LOAD)
    assert confirm_at(dut, 60 * PS) == (True, "run", 1, 1)


def test_confirm_at_another_step_runs():
    dut = weak_flop()
    setup_at(dut, 43 * PS)
    assert confirm_at(dut, 43 * PS, max_step=10 * PS) == (True, "run", 1, 1)
    assert dut.session.runs[-1]["max_step"] == 10 * PS


def test_confirm_after_a_transient_runs():
    # a run without an end leaves nothing paused
    dut = weak_flop()
    setup_at(dut, 60 * PS)
    dut.delay_point(0.01 * NS, LOAD)
    assert confirm_at(dut, 60 * PS) == (True, "run", 1, 1)


@pytest.mark.parametrize("expected", [1, 0])
def test_confirm_of_a_late_output(expected):
    # the output reaches its level only after the short part, which the confirmation does not judge, and holds
    # it to the end of the phase
    waves = {"q": output(expected, JUDGED + 1 * NS), **nodes()}
    passed, runs = capture(waves, expected, high=1000 * NS, judge_delay=False)
    assert passed


# margins of the short runs

def margin_of(waves, expected=1, cell=None, long_share=None, **options):
    session = Session(waves=waves)
    dut = flop(session, cell)
    if long_share is not None:
        dut.long_share = long_share
    data = [Edge(2 * NS, expected, 0.05 * NS)]
    passed = dut._capture(0.01 * NS, SECOND, CLOCK, 1 - expected, data, LOAD, expected, REFERENCE, **options)
    return passed, dut.margin


@pytest.mark.parametrize("expected", [1, 0])
def test_margin_far_inside_the_rule(expected):
    # every excess lies below the floor, so each term is the log of the inverse floor
    passed, margin = margin_of({"q": output(expected, DEADLINE - 50 * PS), **nodes()}, expected)
    assert passed
    assert margin == pytest.approx(math.log(RAIL_SHARE / MARGIN_FLOOR))


@pytest.mark.parametrize("late, passes", [(-1 * PS, True), (1 * PS, False)])
def test_margin_of_the_delay_at_its_limit(late, passes):
    passed, margin = margin_of({"q": output(1, DEADLINE + late), **nodes()})
    assert passed is passes
    allowed = (DELAY_DEGRADE - 1) * REFERENCE
    assert margin == pytest.approx(math.log(allowed / (allowed + late)), rel=1e-6)
    assert (margin > 0) is passes


def test_margin_of_a_node_at_its_limit():
    passed, margin = margin_of({"q": output(1, DEADLINE - 50 * PS), **nodes(x=RAIL_SHARE * VDD - 1e-3)}, deep=False)
    assert passed
    assert margin == pytest.approx(math.log(RAIL_SHARE / (RAIL_SHARE - 1e-3 / VDD)), rel=1e-6)
    # without the long phase the node just past its share fails, and the margin turns negative there
    passed, margin = margin_of({"q": output(1, DEADLINE - 50 * PS), **nodes(x=RAIL_SHARE * VDD + 1e-3)}, deep=False)
    assert not passed
    assert margin == pytest.approx(math.log(RAIL_SHARE / (RAIL_SHARE + 1e-3 / VDD)), rel=1e-6)
    assert margin < 0


def test_margin_where_the_output_never_crosses():
    passed, margin = margin_of({"q": [(0, 0)], **nodes()})
    assert not passed
    assert margin is None


@pytest.mark.parametrize("long_share", [None, 0.2, 0.45])
def test_margin_where_the_long_phase_decides(long_share):
    # the node term is the one that the short run would have had, against the share that the phase is expected
    # to allow
    passed, margin = margin_of({"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.5 * VDD)}, long_share=long_share)
    assert passed
    assert margin == pytest.approx(math.log((long_share or LONG_SHARE) / 0.5))


def test_margin_where_the_long_phase_loses_the_value():
    lost = output(1, DEADLINE - 50 * PS, [(SECOND + 600 * NS, VDD), (SECOND + 601 * NS, 0)])
    passed, margin = margin_of({"q": lost, **nodes(x=0.5 * VDD)})
    assert not passed
    assert margin == pytest.approx(math.log(LONG_SHARE / 0.5))


@pytest.mark.parametrize("node", [0.05, 0.15])
def test_node_term_against_the_long_share_in_every_short_run(node):
    # a node that the short rule passes (5%) and one that it leaves to the long phase (15%), in a cell with a
    # long phase, at the default share and at another, and in a cell without one
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=node * VDD)}
    for long_share in (LONG_SHARE, 0.2):
        passed, margin = margin_of(waves, long_share=long_share)
        assert passed
        assert margin == pytest.approx(math.log(long_share / node), rel=1e-6)
    passed, margin = margin_of(waves, cell=cells.parse(definition(long_phase_ns=0)), long_share=0.2)
    assert passed is (node < RAIL_SHARE)
    assert margin == pytest.approx(math.log(RAIL_SHARE / node), rel=1e-6)


def test_node_term_without_the_deep_phase():
    waves = {"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.05 * VDD)}
    assert margin_of(waves, deep=False)[1] == pytest.approx(math.log(RAIL_SHARE / 0.05), rel=1e-6)
    assert margin_of(waves, deep=False, share=OTHER_SHARE)[1] == pytest.approx(math.log(OTHER_SHARE / 0.05), rel=1e-6)


# distance of the nodes from their rails

def two_nodes(level="1"):
    """The test flip-flop with two named nodes for a level, X at 0 and Y at 1."""
    data = definition()
    data["characterisation"]["settled"][level] = {"X": 0, "Y": 1}
    return cells.parse(data)


def distance_of(waves, expected=1, cell=None, **options):
    session = Session(waves=waves)
    dut = flop(session, cell)
    data = [Edge(2 * NS, expected, 0.05 * NS)]
    dut._capture(0.01 * NS, SECOND, CLOCK, 1 - expected, data, LOAD, expected, REFERENCE, **options)
    return dut.distance


@pytest.mark.parametrize("x, y, largest", [(0.15, 0.75, 0.25), (0.25, 0.85, 0.25)])
def test_distance_is_the_largest_of_the_nodes(x, y, largest):
    waves = {"q": output(1, DEADLINE - 50 * PS), "xdut.x": [(0, x * VDD)], "xdut.y": [(0, y * VDD)]}
    assert distance_of(waves, cell=two_nodes()) == pytest.approx(largest)


@pytest.mark.parametrize("expected, x, y, distance", [(1, 0.15, 0.4, 0.15), (0, 0.15, 0.4, 0.4)])
def test_distance_of_the_level_captured(expected, x, y, distance):
    waves = {"q": output(expected, DEADLINE - 50 * PS), **nodes(x=x * VDD, y=y * VDD)}
    assert distance_of(waves, expected) == pytest.approx(distance)


def test_distance_at_the_judging_time():
    # the node is 15% from its rail when judged, and halfway a nanosecond later
    x = [(0, 0.15 * VDD), (JUDGED, 0.15 * VDD), (JUDGED + 1 * NS, 0.5 * VDD)]
    assert distance_of({"q": output(1, DEADLINE - 50 * PS), "xdut.x": x, "xdut.y": [(0, 0.0)]}) == \
        pytest.approx(0.15)


def test_distance_of_the_last_short_run():
    session = Session(waves={"q": output(1, DEADLINE - 50 * PS), **nodes(x=0.3 * VDD)})
    dut = flop(session)
    dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    assert dut.distance == pytest.approx(0.3)
    session.waves.update(nodes(x=0.02 * VDD))
    dut._capture(0.01 * NS, SECOND, CLOCK, 0, DATA, LOAD, 1, REFERENCE)
    assert dut.distance == pytest.approx(0.02)


def test_no_margin_for_a_pulse_shorter_than_its_ramp():
    dut = flop(Session(model=Model()))
    dut.margin = 1.0
    assert not dut.pulse_passes(ramp_time(0.5 * NS) - 1 * PS, "high", 0.5 * NS, 1, 300 * PS)
    assert dut.margin is None


@pytest.mark.parametrize("rise, passes", [(300 * PS, True), (400 * PS, False)])
def test_margin_of_a_pulse(rise, passes):
    dut = flop(Session(model=Model(rise=rise)))
    assert dut.pulse_passes(ramp_time(0.5 * NS), "high", 0.5 * NS, 1, 300 * PS) is passes
    assert (dut.margin > 0) is passes


# pulse width

def pulse_boundaries(dut, boundaries, asked):
    def passes(width, level, slew, expected, reference, load):
        asked.append((expected, width, reference))
        return width >= boundaries[expected]
    dut.pulse_passes = passes


@pytest.mark.parametrize("boundaries", [{1: 212.4 * PS, 0: 148.7 * PS}, {1: 148.7 * PS, 0: 212.4 * PS}])
def test_pulse_width_takes_the_worse_level(boundaries):
    dut = flop()
    asked = []
    pulse_boundaries(dut, boundaries, asked)
    width, runs, found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    assert width == near(213 * PS)
    assert runs == len(asked)
    assert {expected: reference for expected, _, reference in asked} == {1: 300 * PS, 0: 250 * PS}
    # the second level is searched only where the first one's width fails it
    assert found == ({1: near(213 * PS), 0: None} if boundaries[1] > boundaries[0]
                     else {1: near(149 * PS), 0: near(213 * PS)})


@pytest.mark.parametrize("low", [148.7 * PS, 212.4 * PS, 212 * PS])
def test_pulse_width_asks_the_easier_level_once(low):
    dut = flop()
    asked = []
    pulse_boundaries(dut, {1: 212.4 * PS, 0: low}, asked)
    width, _, found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    assert width == near(213 * PS)
    assert found[0] is None
    assert [(expected, round(value / PS)) for expected, value, _ in asked if expected == 0] == [(0, 213)]
    assert all(expected == 1 for expected, _, _ in asked[:-1])


@pytest.mark.parametrize("low", [213.4 * PS, 260.2 * PS])
def test_pulse_width_searches_the_harder_level(low):
    dut = flop()
    asked = []
    pulse_boundaries(dut, {1: 212.4 * PS, 0: low}, asked)
    width, _, found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    assert width == near(math.ceil(low / PS) * PS)
    assert found == {1: near(213 * PS), 0: width}
    lows = [round(value / PS, 6) for expected, value, _ in asked if expected == 0]
    assert lows[0] == 213
    # the test is monotonic, so 213 ps and every width below it are known to fail and are not asked again
    assert all(value > 213 for value in lows[1:]), lows


def widths_asked(asked):
    return [(expected, round(value / PS, 6)) for expected, value, _ in asked]


@pytest.mark.parametrize("boundaries, previous, widths, found", [
    # level 0 needs more, so both levels are searched exact from the widths found before
    ({1: 212.4, 0: 260.2}, {1: 213, 0: 261}, [(1, 212), (1, 213), (0, 260), (0, 261)], {1: 213, 0: 261}),
    # level 1 needs more, so level 0 is asked once at level 1's width
    ({1: 260.2, 0: 212.4}, {1: 261, 0: 213}, [(1, 260), (1, 261), (0, 261)], {1: 261, 0: None}),
    ({1: 212.4, 0: 148.7}, {1: 213}, [(1, 212), (1, 213), (0, 213)], {1: 213, 0: None}),
    # level 0 at level 1's width is not above it, so it is asked once there
    ({1: 212.4, 0: 212.4}, {1: 213, 0: 213}, [(1, 212), (1, 213), (0, 213)], {1: 213, 0: None}),
])
def test_pulse_width_from_previous_widths(boundaries, previous, widths, found):
    dut = flop()
    asked = []
    pulse_boundaries(dut, {level: value * PS for level, value in boundaries.items()}, asked)
    width, runs, got = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS,
                                       previous={level: value * PS for level, value in previous.items()})
    assert widths_asked(asked) == widths
    assert runs == len(widths)
    assert got == {level: None if value is None else near(value * PS) for level, value in found.items()}
    assert width == near(max(value for value in found.values() if value is not None) * PS)


def test_pulse_width_of_level_zero_just_above_level_one():
    # a previous width of level 0 one step above level 1's is searched exact, from just below it
    dut = flop()
    asked = []
    pulse_boundaries(dut, {1: 212.4 * PS, 0: 148.7 * PS}, asked)
    width, _, found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS, previous={1: 213 * PS, 0: 214 * PS})
    # the stated width is the worse level's; each level keeps what its own search found
    assert width == near(213 * PS)
    assert found == {1: near(213 * PS), 0: near(149 * PS)}
    assert widths_asked(asked)[:4] == [(1, 212), (1, 213), (0, 213), (0, 197)]


def test_pulse_width_where_level_zero_now_fails_at_level_one():
    # level 0 was easier before, but fails at level 1's width now: it is searched upward from that width,
    # which is not asked again
    dut = flop()
    asked = []
    pulse_boundaries(dut, {1: 212.4 * PS, 0: 230.5 * PS}, asked)
    width, _, found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS, previous={1: 213 * PS, 0: 200 * PS})
    assert width == near(231 * PS)
    assert found == {1: near(213 * PS), 0: near(231 * PS)}
    lows = [value for expected, value in widths_asked(asked) if expected == 0]
    assert lows[0] == 213 and lows.count(213) == 1 and 200 not in lows


@pytest.mark.parametrize("boundaries", [{1: 212.4, 0: 260.2}, {1: 260.2, 0: 212.4}, {1: 212.4, 0: 148.7}])
@pytest.mark.parametrize("offsets", [(1, 1), (-1, -7), (7, -1), (-7, 7), (1.4, -7.6)])
def test_pulse_width_from_previous_widths_off_the_answer(boundaries, offsets):
    # widths found before that are now a few ps off still give the widths of a search without them
    plain = flop()
    pulse_boundaries(plain, {level: value * PS for level, value in boundaries.items()}, [])
    width, _, found = plain.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    dut = flop()
    pulse_boundaries(dut, {level: value * PS for level, value in boundaries.items()}, [])
    answers = {level: math.ceil(value) for level, value in boundaries.items()}
    previous = {level: (answers[level] + offset) * PS for level, offset in zip((1, 0), offsets)}
    seeded, _, seeded_found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS, previous=previous)
    assert seeded == near(width)
    assert seeded_found == {level: None if value is None else near(value) for level, value in found.items()}


def test_pulse_width_seeded_at_least_at_the_ramp():
    # the ramp at 0.5 ns is 833.3 ps, and no width below it can pass
    dut = flop()
    asked = []
    dut.pulse_passes = lambda width, *rest: asked.append(width) or width >= 900 * PS
    dut.pulse_width("low", 0.5 * NS, REFERENCES, 0.1 * NS)
    assert asked[0] == near(834 * PS)
    assert min(asked) >= ramp_time(0.5 * NS)


@pytest.mark.parametrize("slew, first", [(0.06 * NS, 100), (0.0606 * NS, 101), (0.0594 * NS, 99)])
def test_pulse_width_starts_at_the_ramp_rounded_up(slew, first):
    dut = flop()
    asked = []
    dut.pulse_passes = lambda width, *rest: asked.append(width) or width >= 150 * PS
    dut.pulse_width("high", slew, REFERENCES, 0.0)
    assert round(asked[0] / PS, 6) == first


def test_pulse_width_seeded_above_the_ramp():
    dut = flop()
    asked = []
    dut.pulse_passes = lambda width, *rest: asked.append(width) or width >= 150 * PS
    dut.pulse_width("high", 0.06 * NS, REFERENCES, 140.4 * PS)
    assert round(asked[0] / PS, 6) == 140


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
    value, runs, long = dut.search("setup", direction, 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(38 * PS)
    assert not long
    assert runs == len(dut.session.runs)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_hold_search_of_the_model(direction):
    dut = flop(Session(model=Model()))
    value, _, long = dut.search("hold", direction, 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert not long
    assert value == near(-20 * PS)


def test_setup_search_where_the_long_phase_decides():
    # nodes are left at 20% of VDD from 37.3 to 47.3 ps of setup, and the value is lost below 42.3 ps
    session = Session(model=Model(weak=10 * PS, lost=5 * PS))
    dut = flop(session)
    value, _, long = dut.search("setup", "rise", 0.01 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(43 * PS)
    assert long
    assert any(run["max_step"] == LONG_PHASE_STEP for run in session.runs)
    assert dut.confirm("setup", value, 0.01 * NS, 0.01 * NS, "rise", REFERENCES)
    assert dut.confirmed_by == "search"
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


def test_leakage_states(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_PDK))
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
    fets = ngspice.model_library().parent / "continuous" / "models_fet.spice"
    assert session.decks[0].splitlines().count(f"*@subckt insh_fet_n {fets}") == 1


def test_leakage_state_lost(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_PDK))
    cell = cells.parse(definition())
    corner = ngspice.corner("tt_025C_1v80")
    walk = [{"clock": 0, "data": 0, "stored": 0, "nodes": {}}, {"clock": 0, "data": 1, "stored": 1, "nodes": {}}]
    values = {"i(v.x0.vpwr)": 0.0, "i(v.x0.vd)": 0.0, "i(v.x0.vclk)": 0.0, "x0.q": 0.51 * VDD,
              "i(v.x1.vpwr)": 0.0, "i(v.x1.vd)": 0.0, "i(v.x1.vclk)": 0.0, "x1.q": 0.49 * VDD}
    states = leakage_states(Points(values), cell, NETLIST, corner, walk)
    assert [state["kept"] for state in states] == [False, False]
