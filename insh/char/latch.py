"""Measurements of a latch that is transparent while its enable is high (one enable, one data pin, outputs equal
to the state)."""

from insh.char import measure
from insh.char.flipflop import (DATA_SLEW, DELAY_DEGRADE, FAST_SLEW, NS, PRESET_HOLD, RAIL_SHARE, SETTLE, START,
                                TAIL, FlipFlop, phase, settle)
from insh.char.measure import MeasureError
from insh.char.stimulus import Edge, ramp_time


class Latch(FlipFlop):
    """A fixture around one latch in a held ngspice session. The flip-flop's clock is the enable here."""

    KIND = "latch"
    WHAT = "latch"

    def __init__(self, session, cell, vdd):
        super().__init__(session, cell, vdd)
        self.transparent_delays = {}

    def _preset(self, level, load):
        """Enable edges that store a level with a fast pulse, and the earliest time at which the data may leave
        that level, once the enable has closed."""
        first = START + ramp_time(FAST_SLEW) / 2
        fall = first + settle(load)
        return [Edge(first, 1, FAST_SLEW), Edge(fall, 0, FAST_SLEW)], first, fall, fall + PRESET_HOLD

    # delay, slew and output energy

    def delay_point(self, slew, load):
        """Enable-to-output delay and 20-80% slew for both output edges, with the supply energy of each edge.

        A fast pulse stores 0; the data then moves while the enable is low, and two enable pulses at the slew
        under test pass 1 and then 0 to the output.
        """
        span = phase(slew, load)
        ramp = ramp_time(slew)
        clock, first, fall, free = self._preset(0, load)
        rises = [free + SETTLE + ramp / 2]
        rises.append(rises[0] + span + ramp / 2 + PRESET_HOLD + SETTLE + ramp / 2)
        for rise in rises:
            clock += [Edge(rise, 1, slew), Edge(rise + span, 0, slew)]
        data = (0, [Edge(free, 1, DATA_SLEW), Edge(rises[0] + span + ramp / 2 + PRESET_HOLD, 0, DATA_SLEW)])
        stop = rises[1] + span - ramp / 2
        run = self._run(stop, clock, data, load)

        self._done(run, rises[0] - ramp / 2, 0, "stored 0")
        self._done(run, rises[1] - ramp / 2, 1, "passed 1")
        self._done(run, stop, 0, "passed 0")
        return self._edge_figures(run, rises[0], rises[1], ramp, span, stop)

    def transparent_point(self, slew, load):
        """Data-to-output delay and slew with the enable held high, for both edges, with the supply energy of
        each data edge."""
        span = phase(slew, load)
        ramp = ramp_time(slew)
        opened = START + ramp_time(FAST_SLEW) / 2
        rise = opened + settle(load) + ramp / 2
        fall = rise + span
        stop = fall + span - ramp / 2
        run = self._run(stop, [Edge(opened, 1, FAST_SLEW)], (0, [Edge(rise, 1, slew), Edge(fall, 0, slew)]), load)

        self._done(run, rise - ramp / 2, 0, "open with 0")
        self._done(run, fall - ramp / 2, 1, "passed 1")
        self._done(run, stop, 0, "passed 0")
        return self._edge_figures(run, rise, fall, ramp, span, stop)

    def _transparent_delay(self, slew, load, expected):
        """Data-to-output delay toward a level with relaxed timing, the reference of the setup rule."""
        key = (slew, load)
        if key not in self.transparent_delays:
            point = self.transparent_point(slew, load)
            self.transparent_delays[key] = {1: max(point[pin]["cell_rise"] for pin in self.outputs),
                                            0: max(point[pin]["cell_fall"] for pin in self.outputs)}
        return self.transparent_delays[key][expected]

    # data energy with the output still

    def data_energy(self, slew, load):
        """Supply energy of each data edge with the enable low, the output unchanged. With the enable high the
        output follows, and that energy belongs to the data-to-output arc."""
        span = phase(slew, load)
        ramp = ramp_time(slew)
        clock, first, fall, free = self._preset(0, load)
        low = free + ramp / 2
        edges = [Edge(low, 1, slew), Edge(low + span, 0, slew)]
        stop = low + 2 * span
        run = self._run(stop, clock, (0, edges), load)
        self._done(run, stop, 0, "data energy")
        return {"clock_low": {
            "rise": run.supply_energy(low - ramp / 2, low - ramp / 2 + span),
            "fall": run.supply_energy(low + span - ramp / 2, low + 2 * span - ramp / 2),
            "window": span,
        }}

    # leakage

    # from 0 stored with the enable low: the six states of (enable, data, output) that a latch can hold
    LEAKAGE_STEPS = (("data", 1), ("clock", 1), ("clock", 0), ("data", 0), ("clock", 1))

    def _stores(self, clock_level, data_level, stored, rose):
        """The stored level after a step: a latch follows D while its enable is high."""
        return data_level if clock_level else stored

    # constraints at the closing edge

    def _closing(self, slew_clock, slew_data, load, stored):
        """Edges that store a level, then open the latch again, and the time of the closing edge under test,
        a high phase later that lets the output settle after the slowest data ramp."""
        clock, first, fall, free = self._preset(stored, load)
        ramp = ramp_time(slew_clock)
        opened = free + ramp_time(DATA_SLEW) + SETTLE + ramp / 2
        closing = opened + ramp / 2 + SETTLE + ramp_time(slew_data) + settle(load) + ramp / 2
        return clock + [Edge(opened, 1, slew_clock)], opened, closing, free

    def _judge(self, run, pin, level, after, when, share=0.5):
        """The output ends at a level's rail and never strays more than a share of the swing from it after a
        time."""
        away = "fall" if level else "rise"
        bound = (1 - share) * self.vdd if level else share * self.vdd
        if measure.crossing(run.time, run[pin], bound, away, after, when) is not None:
            return False
        return run.level(pin, when) == level

    def setup_passes(self, setup, slew_clock, slew_data, direction, references, load, **options):
        """The data edge (rise or fall) reaches 50% setup seconds before the enable falls. It passes when the
        output crosses 50% toward the data within DELAY_DEGRADE times the relaxed data-to-output delay, and
        keeps that level once the latch has closed."""
        expected = 1 if direction == "rise" else 0
        clock, opened, closing, free = self._closing(slew_clock, slew_data, load, 1 - expected)
        edge = Edge(closing - setup, expected, slew_data)
        if edge.time - ramp_time(slew_data) / 2 < opened + ramp_time(slew_clock) / 2 + SETTLE / 2:
            raise MeasureError(f"a setup of {setup / NS:.3f} ns moves the data before the latch has opened")
        deadline = edge.time + DELAY_DEGRADE * self._transparent_delay(slew_data, load, expected)
        judged = max(deadline, closing + ramp_time(slew_clock) / 2) + TAIL + settle(load)
        run = self._run(judged, clock + [Edge(closing, 0, slew_clock)], (1 - expected, [edge]), load)
        self._done(run, opened - ramp_time(slew_clock) / 2, 1 - expected, "stored level")
        direction = "rise" if expected else "fall"
        for pin in self.outputs:
            reached = measure.crossing(run.time, run[pin], 0.5 * self.vdd, direction,
                                       edge.time - ramp_time(slew_data) / 2, deadline)
            if reached is None or not self._judge(run, pin, expected, reached, judged):
                return False
        return True

    def hold_passes(self, hold, slew_clock, slew_data, direction, references, load, **options):
        """The data holds its level until hold seconds after the enable falls, then moves (rise or fall). It
        passes when the output, once at the held level, never strays more than RAIL_SHARE of the swing toward
        the moved level: a latch that has closed must not pass a glitch on."""
        moved = 1 if direction == "rise" else 0
        expected = 1 - moved
        clock, opened, closing, free = self._closing(slew_clock, slew_data, load, moved)
        edges = [Edge(free + ramp_time(DATA_SLEW) / 2, expected, DATA_SLEW), Edge(closing + hold, moved, slew_data)]
        if edges[1].time - ramp_time(slew_data) / 2 < opened + ramp_time(slew_clock) / 2 + SETTLE / 2:
            raise MeasureError(f"a hold of {hold / NS:.3f} ns moves the data before the latch has opened")
        judged = max(edges[1].time + ramp_time(slew_data) / 2, closing + ramp_time(slew_clock) / 2) \
            + TAIL + settle(load)
        run = self._run(judged, clock + [Edge(closing, 0, slew_clock)], (moved, edges), load)
        self._done(run, opened - ramp_time(slew_clock) / 2, moved, "stored level")
        settled = min(closing - ramp_time(slew_clock) / 2, edges[1].time - ramp_time(slew_data) / 2)
        self._done(run, settled, expected, "held level")
        return all(self._judge(run, pin, expected, closing - ramp_time(slew_clock) / 2, judged, RAIL_SHARE)
                   for pin in self.outputs)

    def confirm(self, *arguments, **options):
        raise MeasureError(f"{self.cell.name} is a static latch, which has no long high phase to confirm at")
