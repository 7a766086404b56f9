import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
RUNNER = CASES / "session_run.py"
RC_DECK = CASES / "rc_charge.sp"
TAU = 1e-9
# v(b) of the rc charge passes 0.9 V at tau ln 10
NINE_TENTHS = TAU * math.log(10)
ARM_LINE = "vinsh_arm insh_arm 0 pwl(0 0 1 0)"


def run(folder, deck, *arguments):
    """Run the session helper in its own process, because libngspice can be held only once per process. It runs
    in the project's folder, against which a model directive's file is read."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, str(RUNNER), str(folder), str(deck), *arguments], capture_output=True,
                          text=True, env=environment, timeout=20, cwd=ROOT)


def calls(folder, deck, *steps):
    """The process's answers to session calls, each given as (method, arguments, options), with waves as arrays."""
    done = run(folder, deck, "calls", json.dumps(steps))
    assert done.returncode == 0, done.stderr
    return [arrays(answer) for answer in json.loads(done.stdout)]


def arrays(answer):
    if isinstance(answer, dict):
        return {name: numpy.array(values) for name, values in answer.items()}
    if isinstance(answer, list):
        return [arrays(item) for item in answer]
    return answer


def failed_calls(folder, deck, *steps):
    return run(folder, deck, "calls", json.dumps(steps))


def assert_fails(done, message):
    assert done.returncode != 0
    assert f"NgspiceError: {message}" in done.stderr


def test_rc_charge(tmp_path):
    done = run(tmp_path, RC_DECK, "transient", "5e-9", "v(b)")
    assert done.returncode == 0, done.stderr
    waves = {name: numpy.array(values) for name, values in json.loads(done.stdout).items()}
    assert set(waves) == {"time", "v(b)"}
    assert waves["time"][-1] == pytest.approx(5e-9, rel=1e-9)
    assert numpy.all(waves["time"] <= 5e-9 * (1 + 1e-9))
    assert len(waves["v(b)"]) == len(waves["time"])
    for when in (1e-9, 2e-9):
        hand = 1 - math.exp(-when / TAU)
        assert numpy.interp(when, waves["time"], waves["v(b)"]) == pytest.approx(hand, rel=0.01)
    assert (tmp_path / "run.log").is_file()
    # the deck as given, with the source that ends every run before its .end
    lines = RC_DECK.read_text().splitlines()
    assert (tmp_path / "deck.sp").read_text().splitlines() == lines[:-1] + [ARM_LINE, ".end"]


def test_missing_vector(tmp_path):
    done = run(tmp_path, RC_DECK, "transient", "5e-9", "v(b)", "v(nosuch)")
    assert_fails(done, "ngspice has no vector 'v(nosuch)'")


def test_ngspice_error(tmp_path):
    done = run(tmp_path, RC_DECK, "command", "alter nosuch c=1")
    assert_fails(done, "ngspice error on 'alter nosuch c=1'")
    assert "no such device or model name nosuch" in done.stderr


def test_good_command(tmp_path):
    done = run(tmp_path, RC_DECK, "command", "alter c1 c=2p")
    assert done.returncode == 0, done.stderr


def test_deck_error(tmp_path):
    done = run(tmp_path, CASES / "unknown_subckt.sp", "transient", "5e-9", "v(b)")
    assert_fails(done, "ngspice error on the deck: Error: unknown subckt")
    assert "unknown subckt" in done.stderr


def test_second_session(tmp_path):
    done = run(tmp_path, RC_DECK, "second")
    assert_fails(done, "libngspice is already held by a session in this process")


def test_deck_without_its_end(tmp_path):
    done = run(tmp_path, CASES / "rc_no_end.sp", "transient", "5e-9", "v(b)")
    assert_fails(done, "the deck has no .end line")


def test_model_directive_expanded(tmp_path):
    # the directive reads the same resistor and capacitor from rc_load.spice, so the waves are those of the
    # rc charge to every digit
    deck = CASES / "rc_subckt.sp"
    (through,) = calls(tmp_path / "directive", deck, ("transient", [5e-9, ["v(b)"]], {}))
    (direct,) = calls(tmp_path / "direct", RC_DECK, ("transient", [5e-9, ["v(b)"]], {}))
    assert numpy.array_equal(through["time"], direct["time"])
    assert through["v(b)"] == pytest.approx(direct["v(b)"], rel=1e-12, abs=1e-15)
    lines = deck.read_text().splitlines()
    assert (tmp_path / "directive" / "deck.sp").read_text().splitlines() == lines[:-1] + [ARM_LINE, ".end"]


def test_malformed_directive(tmp_path):
    done = run(tmp_path, CASES / "rc_bad_directive.sp", "transient", "5e-9", "v(b)")
    assert done.returncode != 0
    assert "ModelError: unreadable model directive '*@subckt insh_rc_load'" in done.stderr


# paused runs

def test_start_pauses_at_its_stop(tmp_path):
    (waves,) = calls(tmp_path, RC_DECK, ("start", [2e-9, ["v(b)"]], {"end": 5e-9}))
    assert set(waves) == {"time", "v(b)"}
    assert waves["time"][-1] == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert numpy.all(waves["time"][:-1] < 2e-9)
    assert waves["v(b)"][-1] == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_resume_runs_to_the_end(tmp_path):
    paused, (waves, halted) = calls(tmp_path, RC_DECK, ("start", [2e-9, ["v(b)"]], {"end": 5e-9}),
                                    ("resume", [], {}))
    assert halted is False
    assert waves["time"][-1] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert numpy.all(waves["time"][:-1] < 5e-9)
    # the resumed run holds the paused one, from time zero
    count = len(paused["time"])
    assert numpy.array_equal(waves["time"][:count], paused["time"])
    assert numpy.array_equal(waves["v(b)"][:count], paused["v(b)"])
    assert numpy.interp(4e-9, waves["time"], waves["v(b)"]) == pytest.approx(1 - math.exp(-4), rel=0.01)


def test_halt_stops_the_run_early(tmp_path):
    _, (waves, halted) = calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {"end": 5e-9}),
                               ("resume", [], {"halt": ["v(b) > 0.9"]}))
    assert halted is True
    # the run stops at the first step past the crossing, and steps are at most 10 ps here
    assert NINE_TENTHS < waves["time"][-1] <= NINE_TENTHS + 10e-12
    assert waves["v(b)"][-1] > 0.9 >= waves["v(b)"][-2]


def test_first_of_two_halts(tmp_path):
    for halt in (["v(b) > 0.99", "v(b) > 0.9"], ["v(b) > 0.9", "v(b) > 0.99"]):
        _, (waves, halted) = calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {"end": 5e-9}),
                                   ("resume", [], {"halt": halt}))
        assert halted is True
        assert NINE_TENTHS < waves["time"][-1] <= NINE_TENTHS + 10e-12


def test_halt_never_met(tmp_path):
    _, (waves, halted) = calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {"end": 3e-9}),
                               ("resume", [], {"halt": ["v(b) < 0.1"]}))
    assert halted is False
    assert waves["time"][-1] == pytest.approx(3e-9, rel=1e-9, abs=0)


def test_halt_that_holds_at_the_pause(tmp_path):
    # a condition is a level, not a crossing, so one that already holds stops the run at its first step
    _, (waves, halted) = calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {"end": 5e-9}),
                               ("resume", [], {"halt": ["v(b) > 0.1"]}))
    assert halted is True
    assert 1e-9 < waves["time"][-1] <= 1e-9 + 10e-12


def test_resume_without_an_end(tmp_path):
    done = failed_calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {}), ("resume", [], {}))
    assert_fails(done, "no paused run to resume to an end")


def test_resume_after_a_transient(tmp_path):
    done = failed_calls(tmp_path, RC_DECK, ("transient", [1e-9, ["v(b)"]], {}), ("resume", [], {}))
    assert_fails(done, "no paused run to resume to an end")


def test_resume_twice(tmp_path):
    done = failed_calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {"end": 2e-9}), ("resume", [], {}),
                        ("resume", [], {}))
    assert_fails(done, "no paused run to resume to an end")


def test_resume_after_free(tmp_path):
    done = failed_calls(tmp_path, RC_DECK, ("start", [1e-9, ["v(b)"]], {"end": 2e-9}), ("free", [], {}),
                        ("resume", [], {}))
    assert_fails(done, "no paused run to resume to an end")


@pytest.mark.parametrize("end", [2e-9, 1.999e-9])
def test_end_not_after_the_pause(tmp_path, end):
    done = failed_calls(tmp_path, RC_DECK, ("start", [2e-9, ["v(b)"]], {"end": end}))
    assert_fails(done, f"the run would end at {end:.6g} s, not after its pause at 2e-09 s")


def test_end_just_after_the_pause(tmp_path):
    _, (waves, halted) = calls(tmp_path, RC_DECK, ("start", [2e-9, ["v(b)"]], {"end": 2.01e-9}),
                               ("resume", [], {}))
    assert halted is False
    assert waves["time"][-1] == pytest.approx(2.01e-9, rel=1e-9, abs=0)


def test_runs_one_after_another(tmp_path):
    # a new start drops the paused run, and the same run again gives the same waves
    first, second, (waves, _) = calls(tmp_path, RC_DECK, ("start", [2e-9, ["v(b)"]], {"end": 5e-9}),
                                      ("start", [2e-9, ["v(b)"]], {"end": 3e-9}), ("resume", [], {}))
    assert numpy.array_equal(first["time"], second["time"])
    assert numpy.array_equal(first["v(b)"], second["v(b)"])
    assert waves["time"][-1] == pytest.approx(3e-9, rel=1e-9, abs=0)


# step schedules

def steps_within(waves, begin, end):
    """Lengths of the steps that start at or after begin and before end."""
    time = waves["time"]
    inside = (time[:-1] >= begin) & (time[:-1] < end)
    return numpy.diff(time)[inside]


def crossed(waves, until, step):
    """Whether a step crosses the time until by more than the sliver that the schedule allows."""
    time = waves["time"]
    return bool(numpy.any((time[:-1] < until - step * 1e-3) & (time[1:] > until + step * 1e-3)))


def test_schedule_follows_a_run_at_its_step(tmp_path):
    scheduled, plain, coarse = calls(
        tmp_path, RC_DECK,
        ("start", [2e-9, ["v(b)"]], {"max_step": 1e-9, "schedule": [[2e-9, 10e-12]], "end": 6e-9}),
        ("transient", [2e-9, ["v(b)"]], {"max_step": 10e-12}),
        ("start", [2e-9, ["v(b)"]], {"max_step": 1e-9, "end": 6e-9}))
    assert numpy.array_equal(scheduled["time"], plain["time"])
    assert scheduled["v(b)"] == pytest.approx(plain["v(b)"], rel=1e-12, abs=1e-15)
    # without the schedule the same run takes far longer steps
    assert len(coarse["time"]) < len(scheduled["time"]) / 4


def test_first_part_follows_a_run_at_its_step(tmp_path):
    # the run pauses at 3 ns, and only its first nanosecond is at 10 ps. The step that ends the part is cut to
    # reach 1 ns from the time before it, which may land a rounding error away from the plain run's 1 ns.
    scheduled, plain = calls(
        tmp_path, RC_DECK,
        ("start", [3e-9, ["v(b)"]], {"max_step": 1e-9, "schedule": [[1e-9, 10e-12], [2e-9, 100e-12]], "end": 5e-9}),
        ("transient", [1e-9, ["v(b)"]], {"max_step": 10e-12}))
    count = len(plain["time"])
    assert plain["time"][-1] == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert numpy.array_equal(scheduled["time"][:count - 1], plain["time"][:-1])
    assert scheduled["time"][count - 1] == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert scheduled["v(b)"][:count] == pytest.approx(plain["v(b)"], rel=1e-12, abs=1e-15)
    assert scheduled["time"][count] > 1e-9


@pytest.mark.parametrize("first, second", [(10e-12, 100e-12), (100e-12, 10e-12)])
def test_schedule_parts(tmp_path, first, second):
    (waves,) = calls(tmp_path, RC_DECK, ("start", [4e-9, ["v(b)"]], {
        "max_step": 1e-9, "schedule": [[1e-9, first], [2e-9, second]], "end": 6e-9}))
    assert numpy.max(steps_within(waves, 0, 1e-9)) <= first * (1 + 1e-9)
    assert numpy.max(steps_within(waves, 1e-9, 2e-9)) <= second * (1 + 1e-9)
    assert numpy.max(steps_within(waves, 2e-9, 4e-9)) > 100e-12
    assert not crossed(waves, 1e-9, first)
    assert not crossed(waves, 2e-9, second)


def test_schedule_holds_for_its_own_run_only(tmp_path):
    scheduled, later = calls(
        tmp_path, RC_DECK,
        ("start", [3e-9, ["v(b)"]], {"max_step": 1e-9, "schedule": [[3e-9, 10e-12]], "end": 5e-9}),
        ("start", [3e-9, ["v(b)"]], {"max_step": 1e-9, "end": 5e-9}))
    assert numpy.max(steps_within(scheduled, 0, 3e-9)) <= 10e-12 * (1 + 1e-9)
    assert numpy.max(steps_within(later, 0, 3e-9)) > 100e-12


@pytest.mark.parametrize("schedule", [[[2e-9, 10e-12], [1e-9, 100e-12]], [[1e-9, 10e-12], [1e-9, 100e-12]]])
def test_schedule_that_does_not_rise(tmp_path, schedule):
    done = failed_calls(tmp_path, RC_DECK, ("start", [3e-9, ["v(b)"]], {"max_step": 1e-9, "schedule": schedule,
                                                                        "end": 5e-9}))
    assert_fails(done, "the step schedule ")
    assert "does not rise in time" in done.stderr


def test_schedule_rising_by_one_ps(tmp_path):
    (waves,) = calls(tmp_path, RC_DECK, ("start", [3e-9, ["v(b)"]], {
        "max_step": 1e-9, "schedule": [[1e-9, 10e-12], [1.001e-9, 100e-12]], "end": 5e-9}))
    assert numpy.max(steps_within(waves, 0, 1e-9)) <= 10e-12 * (1 + 1e-9)
