import copy
import json
import math
from itertools import product
from pathlib import Path

import numpy
import pytest

from insh import ngspice
from insh.char import cell as cells
from insh.char import worker
from insh.char.flipflop import CONSTRAINT_LOAD_PF, NS, PF, FlipFlop, Run, leakage_states, phase
from insh.char.latch import Latch
from insh.char.measure import MeasureError
from insh.char.pulse import PulseGenerator
from insh.char.search import SearchError
from test_char_flipflop import VDD, Points, Session, near, ramps
from test_char_flipflop import Model as FlipFlopModel
from test_char_flipflop import definition as flip_flop_definition

CASES = Path(__file__).parent / "cases" / "char"
DEFINITION = json.loads((CASES / "insh_test_latch.json").read_text())
PS = 1e-12
LOAD = CONSTRAINT_LOAD_PF * PF
# the PWL is read back at 7 digits, which moves an edge by a few fs
TOLERANCE = 10e-15
# a capture lost inside the window falls back this long after the enable closes
LOST = 200 * PS


def definition(**characterisation):
    data = copy.deepcopy(DEFINITION)
    data["characterisation"].update(characterisation)
    return data


def crossings(points):
    """50% crossings of a PWL, each as (time, level after)."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < VDD / 2) != (v1 < VDD / 2):
            found.append((t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0), int(v1 >= VDD / 2)))
    return found


def levels(first, second):
    return {1: first * PS, 0: second * PS}


class Model:
    """An ideal latch, open while P is high. Q starts at 0 and moves in a straight ramp of `ramp`: `opening`
    after P rises where D differs from Q, and `passing` after each D edge while P is high.

    A D edge at least `setup` before P falls is kept, and one from `hold` after the fall on is ignored. An
    edge between the two is followed and then lost, Q falling back LOST after the later of its move and the
    fall of P. A pulse of P narrower than `width` writes nothing. Each figure is keyed by the level that D or
    Q moves to, and `width` by the level that the pulse writes.
    """

    def __init__(self, opening=levels(310, 265), passing=levels(142, 118), setup=levels(52.6, 37.3),
                 hold=levels(-11.2, -20.4), width=levels(212.4, 148.7), ramp=40 * PS):
        self.opening, self.passing, self.setup, self.hold, self.width = opening, passing, setup, hold, width
        self.ramp = ramp

    def __call__(self, nets):
        data = crossings(nets["d"])
        enable = crossings(nets["p"])
        opens = [time for time, level in enable if level]
        closes = [time for time, level in enable if not level]

        def level(when):
            return int(numpy.interp(when, *zip(*nets["d"])) > VDD / 2)

        events = []
        stored = 0
        for index, opened in enumerate(opens):
            closed = min([time for time in closes if time > opened], default=math.inf)
            reopened = opens[index + 1] if index + 1 < len(opens) else math.inf
            if closed - opened < self.width[level(opened)] - TOLERANCE:
                continue
            if level(opened) != stored:
                stored = level(opened)
                events.append((opened + self.opening[stored], stored))
            for time, new in data:
                if not opened < time < reopened or new == stored:
                    continue
                middle = time + self.passing[new]
                if time <= closed - self.setup[new] + TOLERANCE:
                    stored = new
                    events.append((middle, new))
                    continue
                if time < closed + self.hold[new] - TOLERANCE:
                    events += [(middle, new), (max(middle, closed) + LOST, stored)]
                break
        return self.waves(sorted(events))

    def waves(self, events):
        q = [(0.0, 0.0)]
        for middle, new in events:
            begin, end = middle - self.ramp / 2, middle + self.ramp / 2
            assert begin >= q[-1][0] and q[-1][1] == (1 - new) * VDD, "the model's output edges overlap"
            q += [(begin, (1 - new) * VDD), (end, new * VDD)]
        return {"q": q, "xdut.s": [(time, VDD - volts) for time, volts in q]}


def stuck(nets):
    return {"q": [(0.0, 0.0)]}


def latch(session=None, cell=None):
    return Latch(session or Session(model=Model()), cell or cells.parse(definition()), VDD)


def least(value):
    """The least passing value on the search's 1 ps grid where the boundary lies off the grid."""
    return math.ceil(value / PS) * PS


REFERENCES = {"q": {1: 310 * PS, 0: 265 * PS}}
LEVEL = {"rise": 1, "fall": 0}
# setup and hold of each data edge, larger for the rise and then for the fall
WINDOWS = [
    {"setup": levels(52.6, 37.3), "hold": levels(-11.2, -20.4)},
    {"setup": levels(37.3, 52.6), "hold": levels(-20.4, -11.2)},
]


# construction

def test_fixture_names():
    dut = latch()
    assert (dut.clock, dut.data, dut.outputs) == ("p", "d", ["q"])
    assert dut.transparent_delays == {}


def test_not_a_latch():
    with pytest.raises(MeasureError, match="insh_test_dff is not a latch with one data pin"):
        Latch(Session(), cells.parse(flip_flop_definition()), VDD)
    with pytest.raises(MeasureError, match="insh_test_latch is not a .* with one data pin"):
        FlipFlop(Session(), cells.parse(definition()), VDD)
    with pytest.raises(MeasureError, match="insh_test_latch is not a pulse generator"):
        PulseGenerator(Session(), cells.parse(definition()), VDD)


def test_output_not_the_state():
    data = definition()
    data["function"] = {"Q": "IQN"}
    with pytest.raises(MeasureError, match="output Q = IQN is not the state"):
        Latch(Session(), cells.parse(data), VDD)


def test_worker_picks_the_fixture_by_kind():
    assert worker.FIXTURES == {"ff": FlipFlop, "latch": Latch, "pulse": PulseGenerator}
    assert worker.TASKS["transparent"] is worker._transparent


# delays

@pytest.mark.parametrize("opening", [levels(310, 265), levels(265, 310)])
def test_delay_point(opening):
    session = Session(model=Model(opening=opening))
    point = latch(session).delay_point(0.05 * NS, 0.0090016 * PF)
    assert point["q"]["cell_rise"] == pytest.approx(opening[1], abs=0.01 * PS)
    assert point["q"]["cell_fall"] == pytest.approx(opening[0], abs=0.01 * PS)
    assert point["q"]["rise_transition"] == pytest.approx(24 * PS, abs=0.01 * PS)
    assert point["q"]["fall_transition"] == pytest.approx(24 * PS, abs=0.01 * PS)
    assert point["energy"] == {"rise": 0.0, "fall": 0.0, "window": near(phase(0.05 * NS, 0.0090016 * PF))}
    assert session.loads == {"q": near(0.0090016 * PF)}
    assert len(session.runs) == 1


def test_delay_point_moves_the_data_with_the_enable_low():
    session = Session(model=Model())
    latch(session).delay_point(0.05 * NS, LOAD)
    enable, data = crossings(session.sources["p"]), crossings(session.sources["d"])
    assert [level for _, level in enable] == [1, 0, 1, 0, 1, 0]
    pulses = list(zip([time for time, level in enable if level], [time for time, level in enable if not level]))
    for time, _ in data:
        assert not any(opened - 0.4 * NS < time < closed + 0.4 * NS for opened, closed in pulses), time


@pytest.mark.parametrize("passing", [levels(142, 118), levels(118, 142)])
def test_transparent_point(passing):
    session = Session(model=Model(passing=passing))
    point = latch(session).transparent_point(0.05 * NS, 0.0090016 * PF)
    assert point["q"]["cell_rise"] == pytest.approx(passing[1], abs=0.01 * PS)
    assert point["q"]["cell_fall"] == pytest.approx(passing[0], abs=0.01 * PS)
    assert point["q"]["rise_transition"] == pytest.approx(24 * PS, abs=0.01 * PS)
    assert point["energy"]["window"] == near(phase(0.05 * NS, 0.0090016 * PF))
    assert [level for _, level in crossings(session.sources["p"])] == [1]
    assert len(session.runs) == 1


def test_transparent_delay_by_hand():
    # D rises 50% at a time t and the model's Q crosses 50% at t + 142 ps, whatever the enable did; the
    # enable-to-output delay of 310 ps and twice or half the 142 ps all lie more than 70 ps away
    point = latch().transparent_point(0.0531329 * NS, LOAD)
    assert point["q"]["cell_rise"] == pytest.approx(142e-12, abs=1e-15)
    assert point["q"]["cell_fall"] == pytest.approx(118e-12, abs=1e-15)


def test_worker_transparent_task():
    dut = latch()
    result = worker._transparent(dut, {"kind": "transparent", "slew": 0.05, "load": 0.0034346}, {})
    assert result["q"]["cell_rise"] == pytest.approx(142 * PS, abs=0.01 * PS)


def test_transparent_delay_measured_once_for_each_point():
    session = Session(model=Model())
    dut = latch(session)
    assert dut._transparent_delay(0.05 * NS, LOAD, 1) == pytest.approx(142 * PS, abs=0.01 * PS)
    assert dut._transparent_delay(0.05 * NS, LOAD, 0) == pytest.approx(118 * PS, abs=0.01 * PS)
    assert len(session.runs) == 1
    dut._transparent_delay(0.5 * NS, LOAD, 1)
    assert len(session.runs) == 2


# setup and hold at the falling enable

@pytest.mark.parametrize("window", WINDOWS)
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_setup_search(window, direction):
    session = Session(model=Model(**window))
    value, runs, long = latch(session).search("setup", direction, 0.01 * NS, 0.05 * NS, REFERENCES, 0.0)
    assert value == near(least(window["setup"][LEVEL[direction]]))
    assert not long
    # one more run gives the data-to-output delay of the pass rule
    assert runs + 1 == len(session.runs)


@pytest.mark.parametrize("window", WINDOWS)
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_hold_search(window, direction):
    session = Session(model=Model(**window))
    value, runs, long = latch(session).search("hold", direction, 0.5 * NS, 0.01 * NS, REFERENCES, 0.0)
    assert value == near(least(window["hold"][LEVEL[direction]]))
    assert not long
    assert runs == len(session.runs)


@pytest.mark.parametrize("window", WINDOWS)
@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("slews", [(0.01 * NS, 0.5 * NS), (0.15 * NS, 0.01 * NS)])
def test_setup_limit(window, direction, slews):
    dut = latch(Session(model=Model(**window)))
    limit = window["setup"][LEVEL[direction]]
    assert dut.setup_passes(limit, *slews, direction, REFERENCES, LOAD)
    assert not dut.setup_passes(limit - 2 * PS, *slews, direction, REFERENCES, LOAD)


@pytest.mark.parametrize("window", WINDOWS)
@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("slews", [(0.01 * NS, 0.5 * NS), (0.15 * NS, 0.01 * NS)])
def test_hold_limit(window, direction, slews):
    dut = latch(Session(model=Model(**window)))
    limit = window["hold"][LEVEL[direction]]
    assert dut.hold_passes(limit, *slews, direction, REFERENCES, LOAD)
    assert not dut.hold_passes(limit - 2 * PS, *slews, direction, REFERENCES, LOAD)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_setup_lost_inside_the_window(direction):
    # 30 ps lies between the hold and the setup of either edge, so Q follows the data and falls back once the
    # latch closes
    session = Session(model=Model())
    dut = latch(session)
    assert not dut.setup_passes(30 * PS, 0.01 * NS, 0.05 * NS, direction, REFERENCES, LOAD)
    expected = LEVEL[direction]
    assert [level for _, level in crossings(session.model(session.sources)["q"])][-2:] == [expected, 1 - expected]


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_setup_too_early(direction):
    dut = latch()
    with pytest.raises(MeasureError, match="moves the data before the latch has opened"):
        dut.setup_passes(2 * NS, 0.01 * NS, 0.05 * NS, direction, REFERENCES, LOAD)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_hold_too_early(direction):
    dut = latch()
    with pytest.raises(MeasureError, match="moves the data before the latch has opened"):
        dut.hold_passes(-2 * NS, 0.01 * NS, 0.05 * NS, direction, REFERENCES, LOAD)


# pulse width

@pytest.mark.parametrize("width", [levels(212.4, 148.7), levels(148.7, 212.4)])
def test_pulse_width(width):
    session = Session(model=Model(width=width))
    dut = latch(session)
    value, runs, found = dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    assert value == near(213 * PS)
    assert runs == len(session.runs)
    assert found == ({1: near(213 * PS), 0: None} if width[1] > width[0] else {1: near(149 * PS), 0: near(213 * PS)})
    for expected in (1, 0):
        assert dut.pulse_passes(width[expected], "high", 0.01 * NS, expected, REFERENCES["q"][expected])
        assert not dut.pulse_passes(width[expected] - 2 * PS, "high", 0.01 * NS, expected,
                                    REFERENCES["q"][expected])


@pytest.mark.parametrize("width", [levels(212.4, 148.7), levels(148.7, 212.4)])
def test_pulse_width_from_previous_widths(width):
    # each level's least width, found before, is asked from just below it
    plain = latch(Session(model=Model(width=width)))
    value, runs, found = plain.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    session = Session(model=Model(width=width))
    previous = {level: found[level] for level in (1, 0) if found[level] is not None}
    seeded, seeded_runs, seeded_found = latch(session).pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS,
                                                                   previous=previous)
    assert seeded == near(value)
    assert seeded_found == found
    assert seeded_runs == len(session.runs) == 2 * len(previous) + (1 if found[0] is None else 0)


def test_pulse_width_of_a_slow_enable():
    # every width that the ramps allow writes, so the least is the full ramp of 0.25 ns
    dut = latch()
    value, _, found = dut.pulse_width("high", 0.15 * NS, REFERENCES, 0.1 * NS)
    assert value == near(250 * PS)
    assert found == {1: near(250 * PS), 0: None}


# energy

def energy_windows(monkeypatch, dut, method, slew, load):
    windows = []
    monkeypatch.setattr(Run, "supply_energy", lambda run, start, stop: windows.append((start, stop)) or 0.0)
    getattr(dut, method)(slew, load)
    return windows


def flip_flop():
    return FlipFlop(Session(model=FlipFlopModel()), cells.parse(flip_flop_definition()), VDD)


def outside(ramp, window):
    return ramp[1] < window[0] or ramp[0] > window[1]


@pytest.mark.parametrize("make", [latch, flip_flop])
@pytest.mark.parametrize("slew", [0.01 * NS, 0.15 * NS, 1.5 * NS])
def test_clock_energy_windows_hold_no_data_edge(monkeypatch, make, slew):
    dut = make()
    windows = energy_windows(monkeypatch, dut, "clock_energy", slew, 0.0005 * PF)
    assert len(windows) == 4
    sources = dut.session.sources
    output = dut.session.model(sources)["q"]
    for window in windows:
        assert all(outside(ramp, window) for ramp in ramps(sources["d"])), window
        assert all(outside(ramp, window) for ramp in ramps(output)), window
        # each window holds exactly one clock edge
        assert sum(window[0] - 1e-14 <= begin and end <= window[1] for begin, end in ramps(sources[dut.clock])) == 1


@pytest.mark.parametrize("slew", [0.01 * NS, 0.122474 * NS, 0.5 * NS])
@pytest.mark.parametrize("load", [0.0005 * PF, 0.1620583 * PF])
def test_data_energy_with_the_enable_low(monkeypatch, slew, load):
    dut = latch()
    windows = energy_windows(monkeypatch, dut, "data_energy", slew, load)
    assert len(windows) == 2
    enable, data = dut.session.sources["p"], dut.session.sources["d"]
    for window in windows:
        assert all(outside(ramp, window) for ramp in ramps(enable))
        assert numpy.interp(window[0], *zip(*enable)) == 0.0
    assert [sum(start - 1e-14 <= begin and end <= stop for begin, end in ramps(data)) for start, stop in windows] \
        == [1, 1]


def test_data_energy_has_the_low_state_only():
    energy = latch().data_energy(0.05 * NS, LOAD)
    assert list(energy) == ["clock_low"]
    assert energy["clock_low"]["window"] == near(phase(0.05 * NS, LOAD))


# leakage

def test_leakage_walk():
    walk = latch().leakage_walk()
    states = [(state["clock"], state["data"], state["stored"]) for state in walk]
    assert states == [(0, 0, 0), (0, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (1, 0, 0)]
    # with the enable high the output equals the data, so these are every state, each once
    possible = [state for state in product((0, 1), repeat=3) if not state[0] or state[1] == state[2]]
    assert sorted(states) == possible
    for state in walk:
        assert set(state["nodes"]) == {"q", "xdut.s"}
        assert state["nodes"]["q"] == pytest.approx(state["stored"] * VDD)
        assert state["nodes"]["xdut.s"] == pytest.approx((1 - state["stored"]) * VDD)


# an output that never moves

def setup_with_the_delay_known(dut, direction):
    dut.transparent_delays[(0.05 * NS, LOAD)] = {1: 142 * PS, 0: 118 * PS}
    return dut.setup_passes(60 * PS, 0.01 * NS, 0.05 * NS, direction, REFERENCES, LOAD)


@pytest.mark.parametrize("call, message", [
    (lambda dut: dut.delay_point(0.05 * NS, LOAD), "passed 1: q is at"),
    (lambda dut: dut.transparent_point(0.05 * NS, LOAD), "passed 1: q is at"),
    (lambda dut: dut.leakage_walk(), r"leakage state \(1, 1, 1\)"),
    (lambda dut: dut.search("setup", "rise", 0.01 * NS, 0.05 * NS, REFERENCES, 0.0), "passed 1: q is at"),
    (lambda dut: dut.search("setup", "fall", 0.01 * NS, 0.05 * NS, REFERENCES, 0.0), "passed 1: q is at"),
    (lambda dut: setup_with_the_delay_known(dut, "fall"), "stored level: q is at"),
    # stuck at the held level, the preset never stores the moved level
    (lambda dut: dut.search("hold", "rise", 0.01 * NS, 0.05 * NS, REFERENCES, 0.0), "stored level: q is at"),
    (lambda dut: dut.search("hold", "fall", 0.01 * NS, 0.05 * NS, REFERENCES, 0.0), "held level: q is at"),
    (lambda dut: dut.pulse_passes(300 * PS, "high", 0.01 * NS, 0, 265 * PS), "first capture: q is at"),
])
def test_output_that_never_moves(call, message):
    with pytest.raises(MeasureError, match=message):
        call(latch(Session(model=stuck)))


def test_pulse_width_of_an_output_that_never_moves():
    with pytest.raises(SearchError, match="no pass up to the ceiling"):
        latch(Session(model=stuck)).pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)


def test_hold_point_of_an_output_stuck_at_the_held_level():
    # the preset stores 1 and the latch then opens on 0, so Q must fall; an output stuck at 0 never does
    dut = latch(Session(model=stuck))
    with pytest.raises(MeasureError):
        dut.hold_passes(0.0, 0.01 * NS, 0.05 * NS, "rise", REFERENCES, LOAD)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_confirm_of_a_latch_runs_the_long_phase_or_refuses(kind):
    session = Session(model=Model())
    dut = latch(session, cells.parse(definition(long_phase_ns=1000)))
    value = {"setup": 60 * PS, "hold": 0.0}[kind]
    try:
        dut.confirm(kind, value, 0.01 * NS, 0.05 * NS, "rise", REFERENCES)
    except MeasureError:
        return
    assert max(run["stop"] for run in session.runs) > 1000 * NS


# leakage operating points

def test_leakage_states(monkeypatch):
    # the stub names a device of the made-up models, not of the kit
    monkeypatch.setenv("PDK_ROOT", str(CASES / "pdk"))
    corner = ngspice.corner("tt_025C_1v80")
    walk = [{"clock": clock, "data": data, "stored": stored, "nodes": {"xdut.s": (1 - stored) * VDD}}
            for clock, data, stored in [(0, 1, 0), (1, 1, 1)]]
    values = {"i(v.x0.vpwr)": -10e-12, "i(v.x0.vd)": -1e-12, "i(v.x0.vp)": 0.0, "x0.q": 0.0,
              "i(v.x1.vpwr)": -10e-12, "i(v.x1.vd)": -1e-12, "i(v.x1.vp)": -2e-12, "x1.q": VDD}
    session = Points(values)
    states = leakage_states(session, cells.parse(definition()), CASES / "latch_stub.spice", corner, walk)
    assert states == [{"clock": 0, "data": 1, "stored": 0, "power": near(18e-12 + 1.8e-12), "kept": True},
                      {"clock": 1, "data": 1, "stored": 1, "power": near(18e-12 + 5.4e-12), "kept": True}]
    assert ".nodeset v(x1.xdut.s)=0" in session.decks[0]


def test_search_after_a_pulse_width():
    # the pulse runs leave a margin behind, which the latch's own setup runs never set
    session = Session(model=Model())
    dut = latch(session)
    dut.pulse_width("high", 0.01 * NS, REFERENCES, 0.1 * NS)
    value, _, _ = dut.search("setup", "rise", 0.01 * NS, 0.05 * NS, REFERENCES, 0.0)
    assert value == near(least(52.6 * PS))
