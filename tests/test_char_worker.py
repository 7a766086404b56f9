"""The worker's tasks and jobs on stand-in flip-flops."""

import copy
import json
from pathlib import Path

import pytest

from insh import ngspice
from insh.char import worker
from insh.char.flipflop import LONG_PHASE_GUARD, LONG_SHARE
from test_char_flipflop import Model
from test_char_flipflop import Session as ModelSession
from test_char_flipflop import flop as model_flop
from test_char_flipflop import pulse_boundaries

NS = 1e-9
PS = 1e-12
CASES = Path(__file__).parent / "cases" / "char"


class Flop:
    """Answers a search with a fixed value, or one for each point, and records the seeds and the values
    confirmed. A search finds the slope and the share given for its point (slews in ns), or none."""

    KIND = "ff"

    class cell:
        long_phase_ns = 800.0

    def __init__(self, found, long, holds=True, by="run", slopes=None, shares=None):
        self.found, self.long, self.holds, self.by = found, long, holds, by
        self.slopes, self.shares = slopes or {}, shares or {}
        self.confirmed = []
        self.seeds = []
        self.searches = []
        self.confirmed_by = None
        self.long_share = None
        self.found_slope = self.found_share = None

    def reference_delay(self, slew, load):
        return {"q": {1: 0.3 * NS, 0: 0.25 * NS}}

    def search(self, kind, direction, slew_clock, slew_data, references, seed, load, step, slope=None, exact=False):
        self.seeds.append((seed, step))
        self.searches.append({"seed": seed, "slope": slope, "exact": exact, "long_share": self.long_share})
        point = (slew_clock / NS, slew_data / NS)
        self.found_slope, self.found_share = self.slopes.get(point), self.shares.get(point)
        found = self.found[point] if isinstance(self.found, dict) else self.found
        return found, 7, self.long

    def confirm(self, kind, value, slew_clock, slew_data, direction, references, load, **options):
        self.confirmed.append((kind, value, direction, options))
        self.confirmed_by = self.by
        return self.holds

    def hold_passes(self, value, slew_clock, slew_data, direction, references, load):
        self.confirmed.append(("search rule", value, direction, {}))
        return self.holds


TASK = {"kind": "hold", "direction": "fall", "slew_clock": 0.5, "slew_data": 0.01, "load": 0.0034346, "seed": 0.0}
CONFIRM = {"kind": "confirm", "of": "hold", "direction": "fall", "slew_clock": 0.5, "slew_data": 0.01,
           "load": 0.0034346}


@pytest.mark.parametrize("long, added", [(True, LONG_PHASE_GUARD), (False, 0.0)])
def test_constraint_states_the_guard_where_the_long_phase_decided(long, added):
    flop, memory = Flop(-225 * PS, long), {}
    result = worker._constraint(flop, TASK, memory)
    assert result == {"value": pytest.approx(-225 * PS + added, abs=1e-18), "found": -225 * PS, "long": long,
                      "runs": 7}
    # the neighbours are seeded from the value found; the confirm runs at the stated value
    assert memory[("hold", "fall")][(0.5, 0.01)] == -225 * PS
    worker._confirm(flop, CONFIRM, memory)
    assert flop.confirmed == [("hold", pytest.approx(-225 * PS + added, abs=1e-18), "fall", {})]


def test_guard_is_ten_ps():
    assert LONG_PHASE_GUARD == pytest.approx(10 * PS)


@pytest.mark.parametrize("long", [True, False])
def test_constraint_seeded_from_the_values_found(long):
    # the stated value of the first point carries the guard where long, and the seed of the next never does
    flop, memory = Flop({(0.5, 0.01): -225 * PS, (0.5, 0.5): -180 * PS}, long), {}
    worker._constraint(flop, TASK, memory)
    worker._constraint(flop, dict(TASK, slew_data=0.5), memory)
    assert flop.seeds[0] == (0.0, worker.LONE_STEP)
    assert flop.seeds[1][0] == -225 * PS


def test_constraint_seeded_from_its_own_table_only():
    flop, memory = Flop(-225 * PS, False), {}
    worker._constraint(flop, TASK, memory)
    worker._constraint(flop, dict(TASK, direction="rise", slew_data=0.5, seed=0.02), memory)
    worker._constraint(flop, dict(TASK, kind="setup", slew_data=0.5, seed=0.03), memory)
    assert flop.seeds[1:] == [(pytest.approx(20 * PS), worker.LONE_STEP), (pytest.approx(30 * PS), worker.LONE_STEP)]


# searches from what an earlier characterisation found

def test_constraint_from_a_previous_value():
    flop, memory = Flop(-225 * PS, True), {}
    worker._constraint(flop, dict(TASK, previous={"found": -0.201, "long": True}), memory)
    worker._constraint(flop, dict(TASK, slew_data=0.5), memory)
    assert flop.searches[0]["seed"] == pytest.approx(-201 * PS) and flop.searches[0]["exact"] is True
    # a point without one is seeded from the table, and not exact
    assert flop.searches[1]["seed"] == -225 * PS and flop.searches[1]["exact"] is False


def test_previous_value_before_the_neighbours():
    flop, memory = Flop(-225 * PS, False), {}
    worker._constraint(flop, TASK, memory)
    worker._constraint(flop, dict(TASK, slew_data=0.5, previous={"found": -0.19, "long": False}), memory)
    assert flop.searches[1]["seed"] == pytest.approx(-190 * PS)
    assert flop.searches[1]["exact"] is True


def model_task(kind, direction, **changes):
    return dict(TASK, kind=kind, direction=direction, slew_clock=0.01, slew_data=0.01, **changes)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
@pytest.mark.parametrize("model", [{}, {"weak": 10 * PS, "lost": 5 * PS}])
def test_seeded_search_of_the_model_finds_the_unseeded_value(kind, direction, model):
    found = worker._constraint(model_flop(ModelSession(model=Model(**model))), model_task(kind, direction), {})
    for offset in (0.0, 0.001, -0.001, 0.007, -0.007):
        previous = {"found": found["found"] / NS + offset, "long": found["long"]}
        seeded = worker._constraint(model_flop(ModelSession(model=Model(**model))),
                                    model_task(kind, direction, previous=previous), {})
        assert seeded["found"] == pytest.approx(found["found"], abs=1e-18)
        assert seeded["value"] == pytest.approx(found["value"], abs=1e-18)
        assert seeded["long"] is found["long"]
        if offset == 0.0:
            assert seeded["runs"] == 2


# guides from one point of a table to the next

def test_guides_pass_to_the_next_point():
    slopes = {(0.5, 0.01): 2e10, (0.5, 0.5): None}
    shares = {(0.5, 0.01): 0.22, (0.5, 0.5): None}
    flop, memory = Flop(-225 * PS, True, slopes=slopes, shares=shares), {}
    for slew_data in (0.01, 0.5, 0.1667):
        worker._constraint(flop, dict(TASK, slew_data=slew_data), memory)
    first, second, third = flop.searches
    assert (first["slope"], first["long_share"]) == (None, LONG_SHARE)
    assert (second["slope"], second["long_share"]) == (2e10, 0.22)
    # a point that finds neither keeps the guides of the one before
    assert (third["slope"], third["long_share"]) == (2e10, 0.22)


@pytest.mark.parametrize("later", [(1e10, 0.12), (5e10, 0.41)])
def test_guides_of_the_latest_point(later):
    # a later point's guides take the place of the earlier ones, whether smaller or larger
    slopes = {(0.5, 0.01): 2e10, (0.5, 0.5): later[0]}
    shares = {(0.5, 0.01): 0.22, (0.5, 0.5): later[1]}
    flop, memory = Flop(-225 * PS, True, slopes=slopes, shares=shares), {}
    for slew_data in (0.01, 0.5, 0.1667):
        worker._constraint(flop, dict(TASK, slew_data=slew_data), memory)
    assert (flop.searches[2]["slope"], flop.searches[2]["long_share"]) == later


def test_guides_stay_in_their_table():
    flop, memory = Flop(-225 * PS, True, slopes={(0.5, 0.01): 2e10}, shares={(0.5, 0.01): 0.22}), {}
    worker._constraint(flop, TASK, memory)
    worker._constraint(flop, dict(TASK, direction="rise", slew_data=0.5), memory)
    worker._constraint(flop, dict(TASK, kind="setup", slew_data=0.5), memory)
    worker._constraint(flop, dict(TASK, slew_data=0.5), memory)
    assert [(search["slope"], search["long_share"]) for search in flop.searches] == [
        (None, LONG_SHARE), (None, LONG_SHARE), (None, LONG_SHARE), (2e10, 0.22)]


# pulse widths

class Pulser:
    """Answers a pulse width search with fixed widths of each level, and records what it was given."""

    def __init__(self, found):
        self.found = found
        self.given = []

    def reference_delay(self, slew, load):
        return {"q": {1: 0.3 * NS, 0: 0.25 * NS}}

    def pulse_width(self, level, slew, references, seed, load, previous=None):
        self.given.append({"level": level, "seed": seed, "previous": previous})
        return max(value for value in self.found.values() if value is not None), 9, dict(self.found)


PULSE = {"kind": "pulse", "level": "high", "slew": 0.5, "load": 0.1620583, "seed": 0.1}


@pytest.mark.parametrize("found, levels", [({1: 213 * PS, 0: None}, {"1": 0.213, "0": None}),
                                           ({1: 149 * PS, 0: 213 * PS}, {"1": 0.149, "0": 0.213})])
def test_pulse_result_gives_each_level(found, levels):
    memory = {}
    result = worker._pulse(Pulser(found), PULSE, memory)
    assert result == {"value": 213 * PS, "runs": 9, "levels": {level: pytest.approx(value) if value else None
                                                              for level, value in levels.items()}}
    assert memory[("pulse", "high")] == 213 * PS


@pytest.mark.parametrize("previous, given", [
    (None, {}),
    ({"1": 0.213, "0": None}, {1: 213 * PS}),
    ({"1": 0.149, "0": 0.213}, {1: 149 * PS, 0: 213 * PS}),
    ({"0": 0.213, "1": 0.261}, {1: 261 * PS, 0: 213 * PS}),
])
def test_pulse_from_previous_widths(previous, given):
    pulser = Pulser({1: 213 * PS, 0: None})
    task = PULSE if previous is None else dict(PULSE, previous=previous)
    worker._pulse(pulser, task, {})
    assert pulser.given[0]["previous"] == {level: pytest.approx(value) for level, value in given.items()}


@pytest.mark.parametrize("width", [213, 256, 292])
def test_pulse_with_both_levels_at_the_same_previous_width(width):
    # a level 0 that needed no more than level 1 was written at level 1's width; it is not above that width,
    # so level 0 is asked once there
    dut = model_flop(ModelSession(model=Model()))
    asked = []
    pulse_boundaries(dut, {1: (width - 0.6) * PS, 0: 148.7 * PS}, asked)
    previous = {"1": width * PS / NS, "0": width * PS / NS}
    result = worker._pulse(dut, dict(PULSE, slew=0.01, previous=previous), {})
    assert result["value"] == pytest.approx(width * PS, abs=1e-18)
    assert [(expected, round(value / PS, 6)) for expected, value, _ in asked] == [(1, width - 1), (1, width),
                                                                               (0, width)]


def test_pulse_seeded_from_the_width_before():
    pulser = Pulser({1: 213 * PS, 0: None})
    memory = {}
    worker._pulse(pulser, PULSE, memory)
    worker._pulse(pulser, dict(PULSE, slew=1.5), memory)
    worker._pulse(pulser, dict(PULSE, level="low"), memory)
    assert [given["seed"] for given in pulser.given] == [pytest.approx(100 * PS), 213 * PS, pytest.approx(100 * PS)]


@pytest.mark.parametrize("by", ["search", "resumed", "run"])
def test_confirm_says_how_it_was_had(by):
    flop, memory = Flop(-225 * PS, True, by=by), {}
    worker._constraint(flop, TASK, memory)
    assert worker._confirm(flop, CONFIRM, memory) == {"value": pytest.approx(-215 * PS, abs=1e-18),
                                                      "long_phase_ns": 800.0, "by": by}


def test_confirm_that_loses_the_capture_fails():
    flop, memory = Flop(-225 * PS, True, holds=False), {}
    worker._constraint(flop, TASK, memory)
    with pytest.raises(Exception, match="loses the capture in the long high phase of 800.0 ns"):
        worker._confirm(flop, CONFIRM, memory)


def test_confirm_without_its_search():
    with pytest.raises(KeyError):
        worker._confirm(Flop(-225 * PS, True), CONFIRM, {})


def test_capture_reports_the_outcome_at_the_given_value():
    for holds in (True, False):
        flop = Flop(0.0, False, holds=holds)
        task = dict(CONFIRM, kind="capture", value=-0.201)
        assert worker._capture(flop, task, {}) == {"holds": holds, "long_phase_ns": 800.0}
        assert flop.confirmed == [("hold", pytest.approx(-201 * PS), "fall", {})]


def test_capture_at_another_step():
    flop = Flop(0.0, False)
    worker._capture(flop, dict(CONFIRM, kind="capture", value=-0.201, max_step_ps=10), {})
    assert flop.confirmed == [("hold", pytest.approx(-201 * PS), "fall", {"max_step": pytest.approx(10e-12)})]


def test_capture_by_the_search_rule():
    flop = Flop(0.0, False, holds=False)
    assert worker._capture(flop, dict(CONFIRM, kind="capture", value=0.062, rule="search"), {})["holds"] is False
    assert flop.confirmed == [("search rule", pytest.approx(62 * PS), "fall", {})]


def test_capture_by_an_unknown_rule():
    with pytest.raises(Exception, match="unknown capture rule 'nokit'"):
        worker._capture(Flop(0.0, False), dict(CONFIRM, kind="capture", value=0.062, rule="nokit"), {})


# seconds of each task by part

class Session:
    def __init__(self, folder):
        self.runs = 0

    def load(self, deck):
        pass

    def close(self):
        pass


class Spender(Flop):
    """Adds fixed seconds to the short runs and long phases of each search and confirmation."""

    SPENDS = {"hold": {"short": 1.5, "long_phase": 0.25}, "confirm": {"long_phase": 2.0}, "delay": {}}

    def __init__(self, session, cell, vdd):
        super().__init__(-225 * PS, True)
        self.session = session
        self.spent = {}

    def _spend(self, kind):
        for part, seconds in self.SPENDS[kind].items():
            total, count = self.spent.get(part, (0.0, 0))
            self.spent[part] = (total + seconds, count + 1)
        self.session.runs += 1

    def search(self, *arguments, **options):
        self._spend("hold")
        return super().search(*arguments, **options)

    def confirm(self, *arguments, **options):
        self._spend("confirm")
        return super().confirm(*arguments, **options)

    outputs = ["q"]

    def delay_point(self, slew, load):
        self._spend("delay")
        return {"q": {"cell_rise": 300 * PS, "cell_fall": 250 * PS}}


def test_task_parts(tmp_path, monkeypatch):
    monkeypatch.setattr(worker, "Session", Session)
    monkeypatch.setattr(worker, "fixture", lambda *arguments: ".end")
    monkeypatch.setattr(worker, "FIXTURES", {"ff": Spender})
    definition = json.loads((CASES / "insh_test_dff.json").read_text())
    job = {"cell": "insh_test_dff", "corner": "tt_025C_1v80", "netlist": str(CASES / "dff_stub.spice"),
           "definition": definition, "tasks": [TASK, CONFIRM, dict(TASK, slew_data=0.5),
                                               {"kind": "delay", "slew": 0.01, "load": 0.0005}]}
    path = tmp_path / "job.json"
    path.write_text(json.dumps(job))
    summary = worker.run(path)
    assert [item["parts"] for item in summary["results"]] == [{"short": 1.5, "long_phase": 0.25},
                                                              {"long_phase": 2.0},
                                                              {"short": 1.5, "long_phase": 0.25}, {}]
    assert [item["transients"] for item in summary["results"]] == [1, 1, 1, 1]
    assert json.loads((tmp_path / "result.json").read_text()) == summary


def test_delay_point_is_the_reference_at_its_slew_and_load():
    flop, memory = Flop(-225 * PS, False), {}
    flop.outputs = ["q"]
    flop.delay_point = lambda slew, load: {"q": {"cell_rise": 310 * PS, "cell_fall": 240 * PS}}
    worker._delay(flop, {"kind": "delay", "slew": 0.01, "load": 0.1620583}, memory)
    flop.reference_delay = lambda slew, load: pytest.fail("a reference that a delay point gave was run again")
    assert worker._references(flop, 0.01, 0.1620583, memory) == {"q": {1: 310 * PS, 0: 240 * PS}}
    flop.reference_delay = lambda slew, load: {"q": {1: 1 * PS, 0: 1 * PS}}
    assert worker._references(flop, 0.5, 0.1620583, memory) == {"q": {1: 1 * PS, 0: 1 * PS}}


def test_delay_point_of_a_pulse_generator_is_no_reference():
    flop, memory = Flop(0.0, False), {}
    flop.KIND, flop.outputs = "pulse", ["p"]
    flop.delay_point = lambda slew, load: {"p": {"cell_rise": 140 * PS, "pulse_end": 530 * PS}}
    worker._delay(flop, {"kind": "delay", "slew": 0.01, "load": 0.0005}, memory)
    assert memory == {}


# the leakage states

class Walker(Flop):
    """Walks two states of the cell."""

    WALK = [{"clock": 0, "data": 0, "stored": 0, "nodes": {"q": 0.0}},
            {"clock": 1, "data": 0, "stored": 0, "nodes": {"q": 0.0}}]

    def __init__(self, session, cell, vdd):
        super().__init__(0.0, False)
        self.session, self.cell, self.spent = session, cell, {}

    outputs = ["q"]

    def leakage_walk(self):
        self.session.runs += 1
        return copy.deepcopy(self.WALK)

    def delay_point(self, slew, load):
        return {"q": {"cell_rise": 300 * PS, "cell_fall": 250 * PS}}


def run_job(tmp_path, monkeypatch, tasks):
    """Run a job of the test flip-flop's tasks on the walker; the leakage states' calls."""
    calls = []
    monkeypatch.setattr(worker, "Session", Session)
    monkeypatch.setattr(worker, "fixture", lambda *arguments: ".end")
    monkeypatch.setattr(worker, "FIXTURES", {"ff": Walker})
    monkeypatch.setattr(worker, "leakage_states", lambda *arguments: calls.append(arguments) or [{"power": 1e-9}])
    definition = json.loads((CASES / "insh_test_dff.json").read_text())
    job = {"cell": "insh_test_dff", "corner": "tt_025C_1v80", "netlist": str(CASES / "dff_stub.spice"),
           "definition": definition, "tasks": tasks}
    path = tmp_path / "job.json"
    path.write_text(json.dumps(job))
    return worker.run(path), calls


def test_leakage_after_its_walk(tmp_path, monkeypatch):
    summary, calls = run_job(tmp_path, monkeypatch, [{"kind": "delay", "slew": 0.01, "load": 0.0005},
                                                     {"kind": "leakage_walk"}, {"kind": "leakage"}])
    assert summary["results"][2]["result"] == [{"power": 1e-9}]
    (arguments,) = calls
    session, cell, netlist, corner, walk = arguments
    assert (cell.name, netlist, corner) == ("insh_test_dff", str(CASES / "dff_stub.spice"),
                                            ngspice.corner("tt_025C_1v80"))
    assert walk == Walker.WALK


def test_leakage_before_its_walk(tmp_path, monkeypatch):
    with pytest.raises(ngspice.NgspiceError, match="the leakage states come before their walk"):
        run_job(tmp_path, monkeypatch, [{"kind": "leakage"}, {"kind": "leakage_walk"}])


@pytest.mark.parametrize("after", [{"kind": "delay", "slew": 0.01, "load": 0.0005}, {"kind": "leakage_walk"},
                                   {"kind": "leakage"}])
def test_task_after_the_leakage_states(tmp_path, monkeypatch, after):
    with pytest.raises(ngspice.NgspiceError, match=f"task {after['kind']} comes after the leakage states"):
        run_job(tmp_path, monkeypatch, [{"kind": "leakage_walk"}, {"kind": "leakage"}, after])
    assert not (tmp_path / "result.json").exists()
