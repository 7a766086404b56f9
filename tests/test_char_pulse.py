import copy
import json
from pathlib import Path

import pytest

from insh import ngspice
from insh.char import cell as cells
from insh.char.flipflop import CAPACITANCE_SLEW, CONSTRAINT_LOAD_PF, NS, PF, FlipFlop, leakage_states, phase
from insh.char.measure import MeasureError
from insh.char.pulse import PulseGenerator
from insh.char.stimulus import ramp_time
from test_char_flipflop import VDD, Points, Session, near, ramps
from test_char_flipflop import definition as flip_flop_definition
from test_char_latch import crossings

CASES = Path(__file__).parent / "cases" / "char"
DEFINITION = json.loads((CASES / "insh_test_pgen.json").read_text())
PS = 1e-12
LOAD = CONSTRAINT_LOAD_PF * PF


class Model:
    """An ideal pulse generator. P rises `delay` after each rise of CLK and falls `width` later, each edge a
    straight ramp of `ramp` up to `peak` of VDD, and a rise of the input capacitance draws `charge` from the
    clock's source over its ramp. Where `falling` is set, each fall of CLK sends a pulse too.
    """

    def __init__(self, delay=87.5 * PS, width=193.2 * PS, ramp=30 * PS, peak=1.0, falling=False, charge=None):
        self.delay, self.width, self.ramp, self.peak, self.falling = delay, width, ramp, peak, falling
        self.charge = charge or {"rise": 3.6e-15, "fall": 2.7e-15}

    def __call__(self, nets):
        clock = nets["clk"]
        top = self.peak * VDD
        p = [(0.0, 0.0)]
        for time, level in crossings(clock):
            if level or self.falling:
                up = time + self.delay
                p += [(up - self.ramp / 2, 0.0), (up + self.ramp / 2, top),
                      (up + self.width - self.ramp / 2, top), (up + self.width + self.ramp / 2, 0.0)]
        # the source delivers a triangle of current over each rising ramp and takes one back over each fall
        current = [(0.0, 0.0)]
        for (begin, end), (_, level) in zip(ramps(clock), crossings(clock)):
            charge = self.charge["rise" if level else "fall"]
            peak = 2 * charge / (end - begin) * (-1 if level else 1)
            current += [(begin, 0.0), ((begin + end) / 2, peak), (end, 0.0)]
        return {"p": p, "xdut.clkdb": [(time, VDD - volts) for time, volts in clock], "vclk#branch": current}


def generator(session=None, cell=None):
    return PulseGenerator(session or Session(model=Model()), cell or cells.parse(copy.deepcopy(DEFINITION)), VDD)


# construction

def test_fixture_names():
    dut = generator()
    assert (dut.clock, dut.data, dut.outputs, dut.output) == ("clk", None, ["p"], "p")


def test_not_a_pulse_generator():
    with pytest.raises(MeasureError, match="insh_test_dff is not a pulse generator with one input and one output"):
        PulseGenerator(Session(), cells.parse(flip_flop_definition()), VDD)
    with pytest.raises(MeasureError, match="insh_test_pgen is not a .* with one data pin"):
        FlipFlop(Session(), cells.parse(copy.deepcopy(DEFINITION)), VDD)


def test_two_outputs():
    data = copy.deepcopy(DEFINITION)
    data["ports"].append({"name": "PB", "direction": "output", "use": "signal"})
    with pytest.raises(MeasureError, match="is not a pulse generator with one input and one output"):
        generator(cell=cells.parse(data))


# the pulse

@pytest.mark.parametrize("slew", [0.01 * NS, 0.2 * NS])
@pytest.mark.parametrize("load", [0.0005 * PF, 0.03 * PF])
def test_delay_point(slew, load):
    session = Session(model=Model())
    point = generator(session).delay_point(slew, load)
    assert set(point) == {"p", "energy"}
    assert point["p"]["cell_rise"] == pytest.approx(87.5 * PS, abs=0.01 * PS)
    assert point["p"]["pulse_end"] == pytest.approx(280.7 * PS, abs=0.01 * PS)
    assert point["p"]["rise_transition"] == pytest.approx(18 * PS, abs=0.01 * PS)
    assert point["p"]["fall_transition"] == pytest.approx(18 * PS, abs=0.01 * PS)
    assert point["energy"] == {"rise": 0.0, "fall": 0.0, "window": near(phase(slew, load))}
    assert session.loads == {"p": near(load)}
    assert len(session.runs) == 1
    assert session.runs[0]["names"] == ["clk", "p", "vpwr#branch"]
    assert [level for _, level in crossings(session.sources["clk"])] == [1, 0]


@pytest.mark.parametrize("width", [150 * PS, 193.2 * PS, 400 * PS])
def test_width_by_hand(width):
    # the model's P is high for exactly its width between 50% points, so half or twice the width lies at least 75 ps away
    point = generator(Session(model=Model(width=width))).delay_point(0.0531329 * NS, 0.0090016 * PF)
    assert point["p"]["width"] == pytest.approx(width, abs=1e-15)
    assert point["p"]["pulse_end"] - point["p"]["cell_rise"] == pytest.approx(width, abs=1e-15)


def test_pulse_at_the_falling_clock_edge():
    with pytest.raises(MeasureError, match="p pulses at the falling clock edge"):
        generator(Session(model=Model(falling=True))).delay_point(0.05 * NS, LOAD)


@pytest.mark.parametrize("peak", [0.79, 0.6])
def test_pulse_short_of_eighty_percent(peak):
    with pytest.raises(MeasureError, match="p does not rise through 1.44 V"):
        generator(Session(model=Model(peak=peak))).delay_point(0.05 * NS, LOAD)


def test_pulse_short_of_half_the_supply():
    with pytest.raises(MeasureError, match="p does not rise through 0.9 V"):
        generator(Session(model=Model(peak=0.45))).delay_point(0.05 * NS, LOAD)


def test_output_that_never_moves():
    with pytest.raises(MeasureError, match="p does not rise through 0.9 V"):
        generator(Session(model=lambda nets: {"p": [(0.0, 0.0)]})).delay_point(0.05 * NS, LOAD)


def test_output_stuck_high():
    with pytest.raises(MeasureError, match="before the pulse: p is at 1.800 V"):
        generator(Session(model=lambda nets: {"p": [(0.0, VDD)]})).delay_point(0.05 * NS, LOAD)


def test_pulse_longer_than_the_high_phase():
    with pytest.raises(MeasureError, match="after the pulse: p is at 1.800 V"):
        generator(Session(model=Model(width=3 * NS))).delay_point(0.05 * NS, LOAD)


# capacitance

def test_capacitance():
    # 3.6 fC over the rise and 2.7 fC over the fall of a 1.8 V swing
    session = Session(model=Model())
    capacitance = generator(session).capacitance("clk")
    assert capacitance["rise"] == pytest.approx(2e-15, rel=1e-4)
    assert capacitance["fall"] == pytest.approx(1.5e-15, rel=1e-4)
    assert session.runs[0]["names"] == ["clk", "p", "vpwr#branch", "vclk#branch"]
    assert [end - begin for begin, end in ramps(session.sources["clk"])] == \
        pytest.approx([ramp_time(CAPACITANCE_SLEW)] * 2, rel=1e-5)


def test_capacitance_of_no_input():
    with pytest.raises(MeasureError, match="p is no input of insh_test_pgen"):
        generator().capacitance("p")


# leakage

def test_leakage_walk():
    session = Session(model=Model())
    walk = generator(session).leakage_walk()
    assert [(state["clock"], state["stored"]) for state in walk] == [(0, 0), (1, 0)]
    assert all("data" not in state for state in walk)
    for state in walk:
        assert set(state["nodes"]) == {"p", "xdut.clkdb"}
        assert state["nodes"]["p"] == pytest.approx(0.0)
        assert state["nodes"]["xdut.clkdb"] == pytest.approx((1 - state["clock"]) * VDD)
    # the walk sends one pulse, at the clock's rise
    assert [level for _, level in crossings(Model()(session.sources)["p"])] == [1, 0]


def test_leakage_walk_with_the_output_high():
    with pytest.raises(MeasureError, match="leakage with the clock at 1: p is at 1.800 V"):
        generator(Session(model=Model(width=10 * NS))).leakage_walk()


def test_leakage_walk_without_nodes():
    with pytest.raises(MeasureError, match="gave no node of the cell"):
        generator(Session(model=lambda nets: {"vp": [(0.0, 0.0)]})).leakage_walk()


# leakage operating points

def test_leakage_states(monkeypatch):
    # the stub names a device of the made-up models, not of the kit
    monkeypatch.setenv("PDK_ROOT", str(CASES / "pdk"))
    corner = ngspice.corner("tt_025C_1v80")
    walk = [{"clock": 0, "stored": 0, "nodes": {"xdut.clkdb": 1.8}}, {"clock": 1, "stored": 0, "nodes": {}}]
    values = {"i(v.x0.vpwr)": -10e-12, "i(v.x0.vclk)": 2e-12, "x0.p": 0.49 * VDD,
              "i(v.x1.vpwr)": -10e-12, "i(v.x1.vclk)": -3e-12, "x1.p": 0.51 * VDD}
    session = Points(values)
    states = leakage_states(session, cells.parse(copy.deepcopy(DEFINITION)), CASES / "pgen_stub.spice", corner, walk)
    # only the clock held at VDD adds the power of its source, which delivers 3 pA
    assert states == [{"clock": 0, "stored": 0, "power": near(18e-12), "kept": True},
                      {"clock": 1, "stored": 0, "power": near(18e-12 + 1.8 * 3e-12), "kept": False}]
    deck = session.decks[0]
    assert "vclk clk 0 0.0" in deck and "vclk clk 0 1.8" in deck
    assert ".nodeset v(x0.xdut.clkdb)=1.8" in deck
