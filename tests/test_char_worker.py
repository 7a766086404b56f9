"""The worker's constraint and capture tasks on a stand-in flip-flop."""

import pytest

from insh.char import worker
from insh.char.flipflop import LONG_PHASE_GUARD

NS = 1e-9
PS = 1e-12


class Flop:
    """Answers a search with a fixed value, and records the values confirmed."""

    class cell:
        long_phase_ns = 800.0

    def __init__(self, found, long, holds=True):
        self.found, self.long, self.holds = found, long, holds
        self.confirmed = []

    def reference_delay(self, slew, load):
        return {"q": {1: 0.3 * NS, 0: 0.25 * NS}}

    def search(self, kind, direction, slew_clock, slew_data, references, seed, load, step, offset, offset_step):
        return self.found, self.found - 5 * PS, 7, self.long

    def confirm(self, kind, value, slew_clock, slew_data, direction, references, load, **options):
        self.confirmed.append((kind, value, direction, options))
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
    assert result["found"] == -225 * PS
    assert result["value"] == pytest.approx(-225 * PS + added, abs=1e-18)
    assert result["long"] is long
    # the neighbours are seeded from the value found; the confirm runs at the stated value
    assert memory[("hold", "fall")][(0.5, 0.01)] == -225 * PS
    worker._confirm(flop, CONFIRM, memory)
    assert flop.confirmed == [("hold", pytest.approx(-225 * PS + added, abs=1e-18), "fall", {})]


def test_guard_is_ten_ps():
    """The step study found a boundary up to 9 ps on the optimistic side at the long phase's step."""
    assert LONG_PHASE_GUARD == pytest.approx(10 * PS)


def test_confirm_that_loses_the_capture_fails():
    flop, memory = Flop(-225 * PS, True, holds=False), {}
    worker._constraint(flop, TASK, memory)
    with pytest.raises(Exception, match="loses the capture in the long high phase of 800.0 ns"):
        worker._confirm(flop, CONFIRM, memory)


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
