import numpy
import pytest

from insh.char import measure
from insh.char.library import CharacterisationError, max_capacitance
from insh.char.measure import MeasureError

NS = 1e-9
VDD = 1.8

# a pulse of 1.2 V with unequal edges
PULSE_TIME = numpy.array([0, 1, 2, 3, 4, 5]) * NS
PULSE = numpy.array([0, 0.2, 1.0, 1.2, 0.4, 0.0])


def ramp(start, length, rising=True, stop=4 * NS, step=0.05 * NS):
    """A straight full-swing ramp sampled on a uniform grid that holds both corners."""
    time = numpy.arange(0, stop + step / 2, step)
    share = numpy.clip((time - start) / length, 0, 1)
    return time, VDD * (share if rising else 1 - share)


# crossings

def test_rise_interpolated():
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise") == pytest.approx(1.25 * NS, rel=1e-12)


def test_fall_interpolated():
    assert measure.crossing(PULSE_TIME, PULSE, 0.6, "fall") == pytest.approx(3.75 * NS, rel=1e-12)


def test_crossing_on_a_sample():
    assert measure.crossing(PULSE_TIME, PULSE, 1.0, "rise") == pytest.approx(2 * NS, rel=1e-12)
    assert measure.crossing(PULSE_TIME, PULSE, 0.2, "rise") == pytest.approx(1 * NS, rel=1e-12)


def test_first_crossing_after():
    time = numpy.array([0, 1, 2, 3, 4]) * NS
    values = numpy.array([0, 1, 0, 1, 0])
    assert measure.crossing(time, values, 0.5, "rise") == pytest.approx(0.5 * NS)
    assert measure.crossing(time, values, 0.5, "rise", after=0.6 * NS) == pytest.approx(2.5 * NS)
    assert measure.crossing(time, values, 0.5, "fall", after=0.6 * NS) == pytest.approx(1.5 * NS)


def test_crossing_at_after():
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise", after=1.25 * NS) == pytest.approx(1.25 * NS)
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise", after=1.26 * NS) is None


def test_crossing_before_on_a_sample():
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise", before=2 * NS) == pytest.approx(1.25 * NS)
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise", before=1.2 * NS) is None


def test_crossing_before_between_samples():
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise", before=1.5 * NS) == pytest.approx(1.25 * NS)


def test_no_crossing():
    assert measure.crossing(PULSE_TIME, PULSE, 1.3, "rise") is None
    assert measure.crossing(PULSE_TIME, PULSE, 0.6, "fall", before=3 * NS) is None
    assert measure.crossing(PULSE_TIME, PULSE, 0.4, "rise", after=3 * NS) is None


def test_must_cross():
    assert measure.must_cross(PULSE_TIME, PULSE, 0.4, "rise") == pytest.approx(1.25 * NS)
    with pytest.raises(MeasureError, match="Q does not rise through 1.3 V"):
        measure.must_cross(PULSE_TIME, PULSE, 1.3, "rise", what="Q")
    with pytest.raises(MeasureError, match="between 0 and 3e-09 s"):
        measure.must_cross(PULSE_TIME, PULSE, 0.6, "fall", after=0, before=3 * NS)


def test_bad_direction():
    with pytest.raises(ValueError, match="direction"):
        measure.crossing(PULSE_TIME, PULSE, 0.4, "up")


# transitions

def test_rise_transition():
    time, values = ramp(1 * NS, 1 * NS)
    slew, middle = measure.transition(time, values, VDD, "rise", after=0)
    assert slew == pytest.approx(0.6 * NS, rel=1e-6)
    assert middle == pytest.approx(1.5 * NS, rel=1e-6)


def test_fall_transition():
    time, values = ramp(1 * NS, 0.5 * NS, rising=False)
    slew, middle = measure.transition(time, values, VDD, "fall", after=0)
    assert slew == pytest.approx(0.3 * NS, rel=1e-6)
    assert middle == pytest.approx(1.25 * NS, rel=1e-6)


def test_transition_picks_the_edge_asked_for():
    time = numpy.arange(0, 4.001 * NS, 0.05 * NS)
    values = VDD * numpy.interp(time, numpy.array([0, 0.5, 1.5, 2.5, 3.0]) * NS, [0, 0, 1, 1, 0])
    rise, rise_middle = measure.transition(time, values, VDD, "rise", after=0)
    fall, fall_middle = measure.transition(time, values, VDD, "fall", after=0)
    assert rise == pytest.approx(0.6 * NS, rel=1e-6)
    assert rise_middle == pytest.approx(1.0 * NS, rel=1e-6)
    assert fall == pytest.approx(0.3 * NS, rel=1e-6)
    assert fall_middle == pytest.approx(2.75 * NS, rel=1e-6)


def test_transition_skips_a_runt():
    time = numpy.arange(0, 4.001 * NS, 0.05 * NS)
    shape = numpy.interp(time, numpy.array([0, 0.2, 0.4, 0.6, 1.0, 2.0]) * NS, [0, 0, 0.3, 0, 0, 1])
    slew, middle = measure.transition(time, VDD * shape, VDD, "rise", after=0)
    assert slew == pytest.approx(0.6 * NS, rel=1e-6)
    assert middle == pytest.approx(1.5 * NS, rel=1e-6)


def test_transition_of_a_ramp_sampled_at_its_corners():
    time = numpy.array([0, 1, 2, 3]) * NS
    values = numpy.array([0, 0, VDD, VDD])
    slew, middle = measure.transition(time, values, VDD, "rise", after=0)
    assert slew == pytest.approx(0.6 * NS, rel=1e-6)
    assert middle == pytest.approx(1.5 * NS, rel=1e-6)


def test_transition_without_an_edge():
    time, values = ramp(1 * NS, 1 * NS)
    with pytest.raises(MeasureError, match="Q does not fall"):
        measure.transition(time, values, VDD, "fall", after=0, what="Q")
    with pytest.raises(MeasureError, match="does not rise"):
        measure.transition(time, values, VDD, "rise", after=2 * NS)


def test_transition_of_a_short_swing():
    time, values = ramp(1 * NS, 1 * NS)
    with pytest.raises(MeasureError, match="does not rise through 1.44 V"):
        measure.transition(time, 0.7 * values, VDD, "rise", after=0)


# values and integrals

def test_value_at():
    assert measure.value_at(PULSE_TIME, PULSE, 1.25 * NS) == pytest.approx(0.4)
    assert measure.value_at(PULSE_TIME, PULSE, 0) == 0
    assert measure.value_at(PULSE_TIME, PULSE, 5 * NS) == 0


def test_value_at_the_rounded_end():
    assert measure.value_at(PULSE_TIME, PULSE + 1, 5 * NS + 0.5e-15) == pytest.approx(1)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at(PULSE_TIME, PULSE, 5 * NS + 2e-15)


def test_value_at_outside():
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at(PULSE_TIME, PULSE, 6 * NS)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at(PULSE_TIME, PULSE, -1e-15)


def test_integral_of_a_trapezoid():
    time = numpy.array([0, 1, 2, 3]) * NS
    values = numpy.array([0, 2, 2, 0])
    assert measure.integral(time, values, 0, 3 * NS) == pytest.approx(4 * NS, rel=1e-12)
    assert measure.integral(time, values, 0.5 * NS, 1.5 * NS) == pytest.approx(1.75 * NS, rel=1e-12)
    assert measure.mean(time, values, 0.5 * NS, 1.5 * NS) == pytest.approx(1.75, rel=1e-12)


def test_integral_within_one_interval():
    time = numpy.array([0, 1, 2]) * NS
    values = numpy.array([0, 2, 2])
    assert measure.integral(time, values, 0.25 * NS, 0.75 * NS) == pytest.approx(0.5 * NS, rel=1e-12)


def test_integral_outside():
    for start, stop in ((-1 * NS, 2 * NS), (0, 6 * NS), (2 * NS, 1 * NS), (2 * NS, 2 * NS)):
        with pytest.raises(MeasureError, match="outside the run"):
            measure.integral(PULSE_TIME, PULSE, start, stop)


def test_integral_to_the_rounded_end():
    constant = numpy.ones(len(PULSE_TIME))
    assert measure.integral(PULSE_TIME, constant, 0, 5 * NS + 0.5e-15) == pytest.approx(5 * NS, rel=1e-12)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.integral(PULSE_TIME, constant, 0, 5 * NS + 2e-15)


def test_excursion():
    time = numpy.array([0, 1, 2]) * NS
    assert measure.excursion(time, numpy.array([0.5, 1.0, 1.1]), 0.9, 0, 2 * NS) == pytest.approx(0.4)
    assert measure.excursion(time, numpy.array([1.1, 1.0, 0.5]), 0.9, 0, 2 * NS) == pytest.approx(0.4)
    assert measure.excursion(time, numpy.array([1.0, 1.4, 0.5]), 0.9, 0, 2 * NS) == pytest.approx(0.5)
    assert measure.excursion(time, numpy.array([1.0, 1.4, 0.5]), 0.9, 0, 1 * NS) == pytest.approx(0.5)
    assert measure.excursion(time, numpy.array([1.0, 1.4, 0.5]), 0.9, 0, 0.9 * NS) == pytest.approx(0.1)


def test_excursion_without_a_sample():
    with pytest.raises(MeasureError, match="no sample"):
        measure.excursion(PULSE_TIME, PULSE, 0, 1.2 * NS, 1.8 * NS)


# garbled waveforms

@pytest.mark.parametrize("call", [
    lambda time, values: measure.crossing(time, values, 0.4, "rise"),
    lambda time, values: measure.value_at(time, values, 1 * NS),
    lambda time, values: measure.integral(time, values, 0, 1 * NS),
    lambda time, values: measure.excursion(time, values, 0, 0, 1 * NS),
])
def test_mismatched_lengths(call):
    with pytest.raises(MeasureError, match="samples against"):
        call(PULSE_TIME, PULSE[:-1])
    with pytest.raises(MeasureError, match="samples against"):
        call(PULSE_TIME[:-1], PULSE)
    with pytest.raises(MeasureError, match="samples against"):
        call(PULSE_TIME[:1], PULSE[:1])


# max capacitance

LOADS = [1.0, 2.0, 3.0, 4.0]
SLOW = [0.2, 0.6, 1.0, 1.4]
FAST = [0.1, 0.3, 0.5, 0.7]


def test_max_capacitance_follows_the_slowest_row():
    assert max_capacitance(LOADS, [SLOW, FAST], 0.8) == pytest.approx(2.5)
    assert max_capacitance(LOADS, [FAST, SLOW], 0.8) == pytest.approx(2.5)


def test_max_capacitance_of_crossing_rows():
    early = [0.3, 0.5, 1.2, 1.5]
    late = [0.2, 0.9, 0.95, 1.0]
    assert max_capacitance(LOADS, [early, late], 0.8) == pytest.approx(1 + 0.5 / 0.6)
    assert max_capacitance(LOADS, [late, early], 0.8) == pytest.approx(1 + 0.5 / 0.6)


def test_max_capacitance_never_reached():
    assert max_capacitance(LOADS, [SLOW, FAST], 1.4) == 4.0
    assert max_capacitance(LOADS, [SLOW, FAST], 1.39) == pytest.approx(3 + 0.39 / 0.4)


def test_max_capacitance_at_the_lightest_load():
    assert max_capacitance(LOADS, [SLOW, FAST], 0.2) == pytest.approx(1.0)
    with pytest.raises(CharacterisationError, match="lightest load"):
        max_capacitance(LOADS, [FAST, SLOW], 0.19)
