"""Measurements of a rising-edge flip-flop (one clock, one data pin, outputs equal to the state)."""

import math
import time
from dataclasses import dataclass

from insh.char import measure, stimulus
from insh.char.measure import MeasureError
from insh.char.search import FIRST_STEP, RESOLUTION, Search
from insh.char.stimulus import Edge, pwl, pwl_vector, ramp_time

NS = 1e-9
PF = 1e-12

# pass rule: the output reaches its new value within 10% more than its delay with relaxed timing
DELAY_DEGRADE = 1.10
# a node or output counts as settled within 10% of a rail
RAIL_SHARE = 0.10
# an output counts as done before the next edge within 2% of a rail
DONE_SHARE = 0.02
# a search's margin treats an excess below this share of its allowance as this share
MARGIN_FLOOR = 1e-4
# where the long high phase decides, a search is guided toward a named node this share of the swing from its
# rail, until a boundary found in the same table gives a better share
LONG_SHARE = 0.30

START = 0.2 * NS
FAST_SLEW = 0.01 * NS
DATA_SLEW = 0.05 * NS
SETTLE = 1.0 * NS
SETTLE_PER_PF = 35.0 * NS
# the data may move this long after the edge that stores the opposite level, past any hold of that edge
PRESET_HOLD = 0.5 * NS
# a capture is judged this long after the later of its delay limit and the end of the data ramp
TAIL = 0.5 * NS
CONSTRAINT_LOAD_PF = 0.0034346
PULSE_LOAD_PF = 0.1620583
CAPACITANCE_SLEW = 0.0531329 * NS
PULSE_FIRST_STEP = 16e-12
PULSE_CEILING = 20.0 * NS
LEAKAGE_HOLD = 5.0 * NS
LEAKAGE_GMIN = 1e-15


FINE_STEP = 10e-12
# once the short run's judging time has passed, the long high phase runs at steps of up to 2 ns, which the step
# study of doc/characterisation.md found to give the outcome of a 10 ps step at every boundary it ran
LONG_PHASE_STEP = 2e-9
# added to a value that the long high phase decided
LONG_PHASE_GUARD = 10e-12


def settle(load):
    """Time for the output to settle under the load once its clock edge has passed."""
    return SETTLE + SETTLE_PER_PF * load / PF


def phase(slew, load):
    """Length of one clock phase: the ramp, then time for the output to settle under the load."""
    return ramp_time(slew) + settle(load)


@dataclass
class Run:
    waves: dict
    vdd: float

    def __getitem__(self, name):
        return self.waves[name]

    @property
    def time(self):
        return self.waves["time"]

    def at(self, name, when):
        return measure.value_at(self.time, self.waves[name], when)

    def level(self, name, when, share=RAIL_SHARE):
        """0 or 1 where the net lies within share of a rail, or past it, at a time, else None."""
        value = self.at(name, when)
        if value <= share * self.vdd:
            return 0
        if value >= (1 - share) * self.vdd:
            return 1
        return None

    def supply_energy(self, start, stop):
        """Energy drawn from VPWR over a window; the source's branch current is negative when it delivers."""
        return -self.vdd * measure.integral(self.time, self.waves["vpwr#branch"], start, stop)


class FlipFlop:
    """A fixture around one flip-flop in a held ngspice session."""

    KIND = "ff"
    WHAT = "flip-flop"

    def __init__(self, session, cell, vdd):
        if cell.kind != self.KIND or len(cell.data) != 1:
            raise MeasureError(f"{cell.name} is not a {self.WHAT} with one data pin")
        for output, function in cell.function.items():
            if function != cell.state["variables"][0]:
                raise MeasureError(f"{cell.name}: output {output} = {function} is not the state")
        self.session = session
        self.cell = cell
        self.vdd = vdd
        self.clock = cell.clock.lower()
        self.data = cell.data[0].lower()
        self.outputs = [pin.lower() for pin in cell.outputs]
        self.settled = {level: {f"xdut.{node.lower()}": rail for node, rail in nodes.items()}
                        for level, nodes in cell.settled.items()}
        self.nodes = sorted({node for nodes in self.settled.values() for node in nodes})
        self.long_decided = False
        self.spent = {}
        # long-phase outcomes by stimulus, the paused run that may be carried on, and how a confirmation was had
        self.long_outcomes = {}
        self.resumable = None
        self.halted = False
        self.confirmed_by = None
        self.margin = None
        self.long_run = None
        self.capture_edge = None
        # a search's guide where the long phase decides, and what a search learnt for the next point
        self.long_share = LONG_SHARE
        self.distance = None
        self.found_slope = None
        self.found_share = None

    # fixture

    def _drive(self, pin, start, edges):
        points = pwl(start, edges, self.vdd)
        self.session.command(f"alter @v{pin}[pwl] = {pwl_vector(points)}")
        return points

    def _load(self, farads):
        for pin in self.outputs:
            self.session.command(f"alter c{pin} c={farads:.6e}")

    def _run(self, stop, clock, data, load, extra=(), end=None, coarse=None):
        """A run to stop. With an end, the run stays paused at stop, to be carried on to end at steps of up to
        coarse, and follows a run at FINE_STEP exactly until stop."""
        self.resumable = None
        driven = {self.clock: self._drive(self.clock, 0, clock)}
        if data is not None:
            driven[self.data] = self._drive(self.data, *data)
        self._load(load)
        names = None if extra is None else [*driven, *self.outputs, "vpwr#branch", *extra]
        began = time.monotonic()
        if end is None:
            waves = self.session.transient(stop, names, FINE_STEP)
        else:
            waves = self.session.start(stop, names, coarse, [(stop, FINE_STEP)], end=end)
        run = Run(waves, self.vdd)
        seconds, count = self.spent.get("short", (0.0, 0))
        self.spent["short"] = (seconds + time.monotonic() - began, count + 1)
        # each input must follow the waveform just set, in case ngspice kept an older one
        for pin, points in driven.items():
            for when, value in points:
                if when <= stop and abs(run.at(pin, when) - value) > 0.01 * self.vdd:
                    raise MeasureError(f"{pin} is at {run.at(pin, when):.3f} V at {when / NS:.4f} ns, "
                                       f"not at {value:.3f} V as driven")
        return run

    def _clock(self, rises, width_high, slew):
        """Clock edges: a rise at each time in rises, each followed by a fall width_high later."""
        edges = []
        for rise in rises:
            edges += [Edge(rise, 1, slew), Edge(rise + width_high, 0, slew)]
        return edges

    def _done(self, run, when, level, what):
        for pin in self.outputs:
            got = run.level(pin, when, DONE_SHARE)
            if got != level:
                raise MeasureError(f"{what}: {pin} is at {run.at(pin, when):.3f} V at {when / NS:.3f} ns, "
                                   f"not settled at {level}; the phase is too short")

    # delay, slew and output energy

    def _preset(self, level, load):
        """Clock edges and time that store a level with a fast edge: the first clock rise, its fall, and the
        earliest time at which the data may leave that level."""
        first = START + ramp_time(FAST_SLEW) / 2
        fall = first + settle(load)
        return [Edge(first, 1, FAST_SLEW), Edge(fall, 0, FAST_SLEW)], first, fall, first + PRESET_HOLD

    def delay_point(self, slew, load):
        """Clock-to-output delay and 20-80% slew for both output edges, with the supply energy of each edge.

        A fast edge stores 0, then two edges at the slew under test capture 1 and 0, each high phase long
        enough for the output to settle.
        """
        span = phase(slew, load)
        ramp = ramp_time(slew)
        clock, first, fall, free = self._preset(0, load)
        rises = [fall + SETTLE + ramp / 2]
        rises.append(rises[0] + span + SETTLE + ramp)
        for rise in rises:
            clock += [Edge(rise, 1, slew), Edge(rise + span, 0, slew)]
        data = (0, [Edge(free, 1, DATA_SLEW), Edge(rises[0] + ramp / 2 + PRESET_HOLD, 0, DATA_SLEW)])
        stop = rises[1] + span - ramp / 2
        run = self._run(stop, clock, data, load)

        self._done(run, rises[0] - ramp / 2, 0, "first capture")
        self._done(run, rises[1] - ramp / 2, 1, "capture of 1")
        self._done(run, stop, 0, "capture of 0")
        return self._edge_figures(run, rises[0], rises[1], ramp, span, stop)

    def _edge_figures(self, run, rise, fall, ramp, span, stop):
        """Delay and 20-80% slew of each output's rise, caused by the input edge at rise, and of its fall, caused
        by the one at fall, with the supply energy in the window of each edge."""
        result = {}
        for pin in self.outputs:
            rise_slew, rise_middle = measure.transition(run.time, run[pin], self.vdd, "rise", rise - ramp / 2,
                                                         fall - ramp / 2, what=pin)
            fall_slew, fall_middle = measure.transition(run.time, run[pin], self.vdd, "fall", fall - ramp / 2,
                                                         stop, what=pin)
            result[pin] = {"cell_rise": rise_middle - rise, "rise_transition": rise_slew,
                           "cell_fall": fall_middle - fall, "fall_transition": fall_slew}
        result["energy"] = {"rise": run.supply_energy(rise - ramp / 2, rise - ramp / 2 + span),
                            "fall": run.supply_energy(fall - ramp / 2, fall - ramp / 2 + span), "window": span}
        return result

    # clock and data energy with the output still

    def clock_energy(self, slew, load):
        """Supply energy of each clock edge that leaves the output unchanged, with 0 and then 1 stored.

        The data moves in a low phase of its own between the two measured pairs of edges, so that neither
        window holds its energy.
        """
        span = phase(slew, load)
        ramp = ramp_time(slew)
        rises = [START + ramp / 2 + 2 * span * index for index in range(2)]
        rises += [rise + 4 * span + SETTLE for rise in rises]
        clock = self._clock(rises, span, slew)
        data = (0, [Edge(rises[1] + 2 * span + SETTLE / 2 - ramp / 2, 1, DATA_SLEW)])
        stop = rises[3] + 2 * span - ramp / 2
        run = self._run(stop, clock, data, load)
        self._done(run, rises[2] - ramp / 2, 0, "stored 0")
        self._done(run, stop, 1, "stored 1")
        energy = {}
        for level, rise in ((0, rises[1]), (1, rises[3])):
            energy[level] = {
                "rise": run.supply_energy(rise - ramp / 2, rise - ramp / 2 + span),
                "fall": run.supply_energy(rise + span - ramp / 2, rise + 2 * span - ramp / 2),
                "window": span,
            }
        return energy

    def data_energy(self, slew, load):
        """Supply energy of each data edge, with the clock low and then high, the output unchanged."""
        span = phase(slew, load)
        ramp = ramp_time(slew)
        first = START + ramp_time(FAST_SLEW) / 2
        clock = self._clock([first], span, FAST_SLEW)
        low = first + span + SETTLE
        # the clock rises between the two pairs of data edges, outside every window, and settles first
        rise = low + 2 * span + SETTLE / 2
        high = rise + SETTLE + ramp / 2
        clock.append(Edge(rise, 1, FAST_SLEW))
        edges = [Edge(low, 1, slew), Edge(low + span, 0, slew), Edge(high, 1, slew), Edge(high + span, 0, slew)]
        stop = high + 2 * span
        run = self._run(stop, clock, (0, edges), load)
        self._done(run, stop, 0, "data energy")
        energy = {}
        for state, start in (("clock_low", low), ("clock_high", high)):
            energy[state] = {
                "rise": run.supply_energy(start - ramp / 2, start - ramp / 2 + span),
                "fall": run.supply_energy(start + span - ramp / 2, start + 2 * span - ramp / 2),
                "window": span,
            }
        return energy

    # input capacitance

    def capacitance(self, pin, slew=CAPACITANCE_SLEW):
        """Charge drawn from an input's source over each edge, over the swing, with the clock low and 0 stored."""
        ramp = ramp_time(slew)
        first = START + ramp_time(0.01 * NS) / 2
        store = first + SETTLE
        rise = store + SETTLE + ramp
        fall = rise + ramp + SETTLE
        stop = fall + ramp / 2 + SETTLE
        clock_edges = [Edge(first, 1, 0.01 * NS), Edge(store, 0, 0.01 * NS)]
        if pin == self.clock:
            clock_edges += [Edge(rise, 1, slew), Edge(fall, 0, slew)]
            data = (0, [])
        elif pin == self.data:
            data = (0, [Edge(rise, 1, slew), Edge(fall, 0, slew)])
        else:
            raise MeasureError(f"{pin} is no input of {self.cell.name}")
        run = self._run(stop, clock_edges, data, CONSTRAINT_LOAD_PF * PF, extra=[f"v{pin}#branch"])
        current = run[f"v{pin}#branch"]
        charge_rise = -measure.integral(run.time, current, rise - ramp / 2, fall - ramp / 2)
        charge_fall = measure.integral(run.time, current, fall - ramp / 2, stop)
        return {"rise": charge_rise / self.vdd, "fall": charge_fall / self.vdd}

    # leakage

    # from 0 stored with the clock low, each step leads to a state of (CLK, D, Q) not yet visited
    LEAKAGE_STEPS = (("clock", 1), ("data", 1), ("clock", 0), ("clock", 1), ("data", 0), ("clock", 0), ("data", 1))

    def _stores(self, clock_level, data_level, stored, rose):
        """The stored level after a step: a flip-flop takes D at a rising clock."""
        return data_level if rose else stored

    def leakage_walk(self):
        """Each state of clock, data and output that LEAKAGE_STEPS visits, with every node's voltage late in the
        state.

        A transient walks the states; the voltages start the operating points of leakage_states.
        """
        fast = FAST_SLEW
        margin = ramp_time(fast)
        clock = [Edge(START + margin, 1, fast), Edge(START + margin + SETTLE, 0, fast)]
        data = []
        t = START + margin + SETTLE
        states = [(0, 0, 0)]
        starts = [t]
        clock_level, data_level, stored = 0, 0, 0
        for which, level in self.LEAKAGE_STEPS:
            t += LEAKAGE_HOLD
            rose = which == "clock" and level == 1
            if which == "clock":
                clock.append(Edge(t, level, fast))
                clock_level = level
            else:
                data.append(Edge(t, level, fast))
                data_level = level
            stored = self._stores(clock_level, data_level, stored, rose)
            states.append((clock_level, data_level, stored))
            starts.append(t)
        stop = t + LEAKAGE_HOLD
        run = self._run(stop, clock, (0, data), CONSTRAINT_LOAD_PF * PF, extra=None)
        inner = [name for name in run.waves if name.startswith("xdut.") or name in self.outputs]
        if not inner:
            raise MeasureError("the transient gave no node of the cell")
        walk = []
        for state, start in zip(states, starts):
            end = start + LEAKAGE_HOLD - margin
            self._done(run, end, state[2], f"leakage state {state}")
            walk.append({"clock": state[0], "data": state[1], "stored": state[2],
                         "nodes": {name: run.at(name, end) for name in inner}})
        return walk

    # constraints

    def _capture(self, slew_clock, second, clock, data_start, data_edges, load, expected, reference, high=None,
                 judge_delay=True, max_step=None, deep=True, share=RAIL_SHARE):
        """Pass or fail of a capture at the clock rise at `second`, which the edges in clock precede.

        The short run passes when each output crosses 50% toward the expected level within DELAY_DEGRADE times
        the reference delay and lies within RAIL_SHARE of that rail when judged, and every node that the
        definition names for that level lies at its rail then. The judging time is TAIL after the later of the
        delay limit and the end of the last data ramp, with more time under a heavy load. Where a named node is
        left between its rails, the same run goes on through the cell's long high phase, which decides.
        With high given, the run always goes on through a high phase of that length, and only the outputs'
        levels at its end decide. long_decided tells afterwards whether a long high phase gave the outcome.
        """
        self.long_decided = False
        ramp = ramp_time(slew_clock)
        deadline = second + DELAY_DEGRADE * reference
        ends = [edge.time + ramp_time(edge.slew) / 2 for edge in data_edges]
        judged = max([deadline, second + ramp / 2, *ends]) + TAIL + SETTLE_PER_PF * load / PF
        clock = clock + [Edge(second, 1, slew_clock)]
        self.capture_edge = second
        long = high if high is not None else (self.cell.long_phase_ns * NS if deep else 0.0)
        coarse = max_step or LONG_PHASE_STEP
        key = (tuple(clock), data_start, tuple(data_edges), load, second + long, coarse)
        if high is not None and key in self.long_outcomes:
            self.confirmed_by = "search"
            return self.long_outcomes[key]
        if high is not None and self.resumable and self.resumable[0] == key:
            self.confirmed_by = "resumed"
            return self._long_phase(key, expected, self.resumable[1])
        run = self._run(judged, clock, (data_start, data_edges), load, extra=self.nodes,
                        end=second + long if long else None, coarse=coarse)
        self.resumable = (key, run) if long else None
        self._done(run, second - ramp / 2, 1 - expected, "first capture")
        if high is not None:
            self.confirmed_by = "run"
            return self._long_phase(key, expected, run)
        direction = "rise" if expected else "fall"
        self.distance = max([abs(run.at(node, judged) / self.vdd - rail)
                             for node, rail in self.settled.get(expected, {}).items()], default=0.0)
        # where the long phase may decide, a node counts toward the margin as far as that phase is expected to allow
        self.margin = self._margin(run, second - ramp / 2, second, judged, expected, reference, judge_delay,
                                   self.long_share if long else share)
        for pin in self.outputs:
            if judge_delay and measure.crossing(run.time, run[pin], 0.5 * self.vdd, direction, second - ramp / 2,
                                                deadline) is None:
                return False
            if run.level(pin, judged) != expected:
                return False
        if self._settled(run, judged, expected, share):
            return True
        # a node left between the rails may still hold the value; the long high phase decides
        if not long:
            return False
        self.long_decided = True
        return self._long_phase(key, expected, run)

    def _margin(self, run, after, edge, judged, expected, reference, judge_delay=True, share=RAIL_SHARE, nodes=True):
        """How far a short run lies inside its pass rule, as the least of the logarithms of the allowed over the
        found excess: of each output's delay over the reference, of its distance from the rail when judged, and
        of the named nodes' distances. It is positive where the run passes by the short rule and falls
        steadily toward the boundary; None where an output never crosses 50% toward the level."""
        direction = "rise" if expected else "fall"
        terms = []
        for pin in self.outputs:
            if judge_delay:
                crossed = measure.crossing(run.time, run[pin], 0.5 * self.vdd, direction, after, judged)
                if crossed is None:
                    return None
                terms.append(math.log((DELAY_DEGRADE - 1) * reference / max(crossed - edge - reference,
                                                                             MARGIN_FLOOR * reference)))
            terms.append(math.log(RAIL_SHARE / max(abs(run.at(pin, judged) / self.vdd - expected), MARGIN_FLOOR)))
        for node, rail in self.settled.get(expected, {}).items() if nodes else ():
            terms.append(math.log(share / max(abs(run.at(node, judged) / self.vdd - rail), MARGIN_FLOOR)))
        return min(terms)

    def _long_phase(self, key, expected, run):
        """Carry the paused capture (its short run given) on through its long high phase: whether every output
        holds the captured level at the end. The run stops, lost, once an output that had passed 50% toward the
        level when the run paused crosses 50% away from it again."""
        away = "<" if expected else ">"
        reached = [pin for pin in self.outputs if (run[pin][-1] > 0.5 * self.vdd) == bool(expected)]
        began = time.monotonic()
        waves, halted = self.session.resume([f"v({pin}) {away} {0.5 * self.vdd:g}" for pin in reached])
        seconds, count = self.spent.get("long_phase", (0.0, 0))
        self.spent["long_phase"] = (seconds + time.monotonic() - began, count + 1)
        self.resumable = None
        self.halted = halted
        run = self.long_run = Run(waves, self.vdd)
        held = not halted and all(run.level(pin, run.time[-1]) == expected for pin in self.outputs)
        self.long_outcomes[key] = held
        return held

    def _settled(self, run, when, captured, share=RAIL_SHARE):
        """Every node that the definition names for the captured level lies within share of its rail."""
        return all(run.level(node, when, share) == rail for node, rail in self.settled.get(captured, {}).items())

    def reference_delay(self, slew_clock, load):
        """Clock-to-output delay of both edges with the data settled long before the edge."""
        return reference_delays(self.delay_point(slew_clock, load), self.outputs)

    def _reference(self, references, expected):
        return max(references[pin][expected] for pin in self.outputs)

    def _constraint_clock(self, slew_clock, slew_data, load, stored):
        """Edges that store a level, and the time of the clock rise under test after a low phase long
        enough for the slowest data ramp."""
        clock, first, fall, free = self._preset(stored, load)
        second = fall + SETTLE + ramp_time(slew_data) + ramp_time(slew_clock) / 2
        return clock, second, free

    def setup_passes(self, setup, slew_clock, slew_data, direction, references, load, high=None, **options):
        """The data edge (rise or fall) reaches 50% setup seconds before the clock rise under test."""
        expected = 1 if direction == "rise" else 0
        clock, second, free = self._constraint_clock(slew_clock, slew_data, load, 1 - expected)
        if second - setup - ramp_time(slew_data) / 2 < free:
            raise MeasureError(f"a setup of {setup / NS:.3f} ns moves the data before the first capture")
        edges = [Edge(second - setup, expected, slew_data)]
        return self._capture(slew_clock, second, clock, 1 - expected, edges, load, expected,
                             self._reference(references, expected), high, **options)

    def hold_passes(self, hold, slew_clock, slew_data, direction, references, load, high=None, **options):
        """The data holds its level until hold seconds after the clock rise under test, then moves."""
        moved = 1 if direction == "rise" else 0
        expected = 1 - moved
        clock, second, free = self._constraint_clock(slew_clock, slew_data, load, moved)
        arrive = free + ramp_time(DATA_SLEW) / 2
        if second + hold - ramp_time(slew_data) / 2 < arrive + ramp_time(DATA_SLEW) / 2:
            raise MeasureError(f"a hold of {hold / NS:.3f} ns moves the data before it has arrived")
        edges = [Edge(arrive, expected, DATA_SLEW), Edge(second + hold, moved, slew_data)]
        return self._capture(slew_clock, second, clock, moved, edges, load, expected,
                             self._reference(references, expected), high, **options)

    def search(self, kind, direction, slew_clock, slew_data, references, seed, load=CONSTRAINT_LOAD_PF * PF,
               first_step=FIRST_STEP, slope=None, exact=False):
        """Least passing value of a setup or hold point, the runs taken, and whether the long high phase
        decided the value found.

        A point passes where every named node lies within RAIL_SHARE of its rail in a short run, or, where a
        node is left between its rails, where the value still holds at the end of the long high phase. The
        slope of the margin at the boundary, and the node's share of the swing where the long phase decided
        both sides of it, are kept in found_slope and found_share to guide the next point. An exact seed, the
        value an earlier characterisation found, is checked first from just below.
        """
        test = self.setup_passes if kind == "setup" else self.hold_passes
        decided = {}

        search = Search(None, first_step=first_step, margin=lambda: self.margin, slope=slope)

        def passes(value):
            passed = test(value, slew_clock, slew_data, direction, references, load)
            decided[round(value / search.resolution)] = (self.long_decided, passed, self.distance)
            return passed

        search.passes = passes
        value = search.least_passing(seed, exact=exact)
        self.found_slope = search.found_slope
        step = round(value / search.resolution)
        below = decided.get(step - 1)
        # where the long phase decided both sides of the boundary, the nodes there give the next point's guide
        self.found_share = (decided[step][2] + below[2]) / 2 if decided[step][0] and below and below[0] else None
        return value, search.runs, decided[step][0]

    def confirm(self, kind, value, slew_clock, slew_data, direction, references, load=CONSTRAINT_LOAD_PF * PF,
                max_step=LONG_PHASE_STEP):
        """The capture at a constraint's value still holds at the end of the long high phase. A value that the
        search has already run through the phase is not run again, and the run is carried on where it is still
        paused at the end of its short part; confirmed_by tells which ('search', 'resumed' or 'run')."""
        if not self.cell.long_phase_ns:
            raise MeasureError(f"{self.cell.name} states no long high phase to confirm at")
        test = self.setup_passes if kind == "setup" else self.hold_passes
        return test(value, slew_clock, slew_data, direction, references, load,
                    high=self.cell.long_phase_ns * NS, judge_delay=False, max_step=max_step)

    # pulse width

    def pulse_passes(self, width, level, slew, expected, reference, load=PULSE_LOAD_PF * PF):
        """A clock pulse of the level ('high' or 'low') and width between 50% points still captures.

        A high pulse passes when the output crosses 50% toward the data within DELAY_DEGRADE times the
        reference delay and holds that level to the end of the following low phase. A low pulse passes
        when the rise that ends it captures new data as a setup point would.
        """
        ramp = ramp_time(slew)
        self.margin = None
        if width < ramp:
            return False
        clock, first, fall, free = self._preset(1 - expected, load)
        data = [Edge(free, expected, DATA_SLEW)]
        if level == "low":
            # the data moves while the clock is high, so only the short low phase can pass it on
            down = max(first + settle(load), free + ramp_time(DATA_SLEW) / 2 + SETTLE) + ramp / 2
            clock[1] = Edge(down, 0, slew)
            return self._capture(slew, down + width, clock, 1 - expected, data, load, expected, reference)
        second = fall + SETTLE + ramp / 2
        clock += [Edge(second, 1, slew), Edge(second + width, 0, slew)]
        deadline = second + DELAY_DEGRADE * reference
        stop = max(deadline, second + width + ramp / 2) + settle(load)
        run = self._run(stop, clock, (1 - expected, data), load)
        self._done(run, second - ramp / 2, 1 - expected, "first capture")
        self.margin = self._margin(run, second - ramp / 2, second, stop, expected, reference, nodes=False)
        direction = "rise" if expected else "fall"
        for pin in self.outputs:
            if measure.crossing(run.time, run[pin], 0.5 * self.vdd, direction, second - ramp / 2, deadline) is None:
                return False
            if run.level(pin, stop) != expected:
                return False
        return True

    def pulse_width(self, level, slew, references, seed, load=PULSE_LOAD_PF * PF, previous=None):
        """Least pulse width that captures both levels, the runs it took, and the width of each level that a
        search found ({1: width, 0: width or None}).

        The search starts no lower than the clock ramp itself, the least width that can pass. Only the worse
        of the two levels is stated, so the second level is searched only where it fails at the width that
        the first one needs. Widths that an earlier characterisation found (previous) are checked first.
        """
        previous = previous or {}
        least = math.ceil(ramp_time(slew) / RESOLUTION - 1e-6) * RESOLUTION
        width, runs, found = max(seed, least), 0, {}
        for expected in (1, 0):
            reference = self._reference(references, expected)
            search = Search(lambda width: self.pulse_passes(width, level, slew, expected, reference, load),
                            first_step=PULSE_FIRST_STEP, ceiling=PULSE_CEILING, margin=lambda: self.margin)
            earlier = previous.get(expected)
            if expected == 1:
                width = found[1] = search.least_passing(earlier or width, exact=bool(earlier))
            elif earlier and round(earlier / RESOLUTION) > round(width / RESOLUTION):
                found[0] = search.least_passing(earlier, exact=True)
                width = max(width, found[0])
            elif not search.ask(width):
                width = found[0] = search.least_passing(width, failing=width)
            else:
                found[0] = None
            runs += search.runs
        return width, runs, found


def reference_delays(point, outputs):
    """The reference delays of a delay point: each output's delay to a rise (1) and to a fall (0)."""
    return {pin: {1: point[pin]["cell_rise"], 0: point[pin]["cell_fall"]} for pin in outputs}


def leakage_states(session, cell, netlist, corner, walk):
    """Power drawn from every source in each walked state, at the operating point that starts from the
    walk's voltages, at a gmin of 1e-15 S, and whether that point kept the stored level.

    The deck holds one copy of the cell for each state and takes the place of the session's deck.
    """
    vdd = corner.vdd
    outputs = [pin.lower() for pin in cell.outputs]
    levels = [{cell.clock: state["clock"]} | ({cell.data[0]: state["data"]} if cell.data else {}) for state in walk]
    session.load(stimulus.states(cell.name, netlist, corner, cell.inputs, cell.outputs, levels,
                                 [state["nodes"] for state in walk]))
    session.command(f"option gmin={LEAKAGE_GMIN:g}")
    names = [f"i(v.x{index}.v{pin})" for index in range(len(walk))
             for pin in ("pwr", *[name.lower() for name in cell.inputs])]
    names += [f"x{index}.{pin}" for index in range(len(walk)) for pin in outputs]
    values = session.operating_point(names)
    result = []
    for index, (state, level) in enumerate(zip(walk, levels)):
        power = -vdd * values[f"i(v.x{index}.vpwr)"]
        power -= sum(level[pin] * vdd * values[f"i(v.x{index}.v{pin.lower()})"] for pin in cell.inputs)
        kept = all(round(values[f"x{index}.{pin}"] / vdd) == state["stored"] for pin in outputs)
        result.append({key: state[key] for key in ("clock", "data", "stored") if key in state}
                      | {"power": power, "kept": kept})
    return result
