"""Measurements of a pulse generator: one clock input, one output that pulses high after each rising edge and is
low otherwise."""

from insh.char import measure
from insh.char.flipflop import (CAPACITANCE_SLEW, CONSTRAINT_LOAD_PF, FAST_SLEW, LEAKAGE_HOLD, PF, SETTLE, START,
                                FlipFlop, phase)
from insh.char.measure import MeasureError
from insh.char.stimulus import Edge, ramp_time


class PulseGenerator(FlipFlop):
    """A fixture around one pulse generator in a held ngspice session."""

    KIND = "pulse"

    def __init__(self, session, cell, vdd):
        if cell.kind != self.KIND or cell.data or len(cell.outputs) != 1:
            raise MeasureError(f"{cell.name} is not a pulse generator with one input and one output")
        self.session = session
        self.cell = cell
        self.vdd = vdd
        self.clock = cell.clock.lower()
        self.data = None
        self.outputs = [pin.lower() for pin in cell.outputs]
        self.output = self.outputs[0]
        self.settled = {}
        self.nodes = []
        self.long_decided = False
        self.spent = {}

    def delay_point(self, slew, load):
        """Delay from the clock's rise to the pulse's rise and to its fall, the pulse's 20-80% slews, its width
        between 50% points, and the supply energy of the rising and the falling clock edge."""
        span = phase(slew, load)
        ramp = ramp_time(slew)
        rise = START + ramp / 2
        fall = rise + span
        stop = fall + span - ramp / 2
        run = self._run(stop, [Edge(rise, 1, slew), Edge(fall, 0, slew)], None, load)
        pin = self.output
        self._done(run, rise - ramp / 2, 0, "before the pulse")
        self._done(run, fall - ramp / 2, 0, "after the pulse")
        self._done(run, stop, 0, "after the falling clock")
        rise_slew, up = measure.transition(run.time, run[pin], self.vdd, "rise", rise - ramp / 2, fall, what=pin)
        fall_slew, down = measure.transition(run.time, run[pin], self.vdd, "fall", up, fall - ramp / 2, what=pin)
        if measure.crossing(run.time, run[pin], 0.5 * self.vdd, "rise", fall - ramp / 2, stop) is not None:
            raise MeasureError(f"{pin} pulses at the falling clock edge")
        return {
            pin: {"cell_rise": up - rise, "rise_transition": rise_slew, "pulse_end": down - rise,
                  "fall_transition": fall_slew, "width": down - up},
            "energy": {"rise": run.supply_energy(rise - ramp / 2, rise - ramp / 2 + span),
                       "fall": run.supply_energy(fall - ramp / 2, fall - ramp / 2 + span), "window": span},
        }

    def capacitance(self, pin, slew=CAPACITANCE_SLEW):
        """Charge drawn from the clock's source over each edge, over the swing."""
        if pin != self.clock:
            raise MeasureError(f"{pin} is no input of {self.cell.name}")
        ramp = ramp_time(slew)
        rise = START + ramp / 2 + SETTLE
        fall = rise + ramp + 2 * SETTLE
        stop = fall + ramp / 2 + 2 * SETTLE
        run = self._run(stop, [Edge(rise, 1, slew), Edge(fall, 0, slew)], None, CONSTRAINT_LOAD_PF * PF,
                        extra=[f"v{pin}#branch"])
        current = run[f"v{pin}#branch"]
        charge_rise = -measure.integral(run.time, current, rise - ramp / 2, fall - ramp / 2)
        charge_fall = measure.integral(run.time, current, fall - ramp / 2, stop)
        return {"rise": charge_rise / self.vdd, "fall": charge_fall / self.vdd}

    def leakage_walk(self):
        """The clock low and then high, the output low in both, with every node's voltage late in each."""
        margin = ramp_time(FAST_SLEW)
        low = START + margin
        high = low + LEAKAGE_HOLD
        stop = high + LEAKAGE_HOLD
        run = self._run(stop, [Edge(high, 1, FAST_SLEW)], None, CONSTRAINT_LOAD_PF * PF, extra=None)
        inner = [name for name in run.waves if name.startswith("xdut.") or name == self.output]
        if not inner:
            raise MeasureError("the transient gave no node of the cell")
        walk = []
        for level, start in ((0, low), (1, high)):
            end = start + LEAKAGE_HOLD - margin
            self._done(run, end, 0, f"leakage with the clock at {level}")
            walk.append({"clock": level, "stored": 0, "nodes": {name: run.at(name, end) for name in inner}})
        return walk
