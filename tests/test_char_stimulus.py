from pathlib import Path

import numpy
import pytest

from insh import ngspice
from insh.char import stimulus
from insh.char.stimulus import Edge
from insh.ngspice import NgspiceError

CASES = Path(__file__).parent / "cases" / "char"
NETLIST = CASES / "cells.spice"
# the same inverter on the made-up models, whose library stands in for the kit's
MADE_UP_NETLIST = CASES / "models" / "inverter.spice"
MADE_UP_PDK = CASES / "pdk"
NS = 1e-9
VDD = 1.8


def assert_points(points, expected):
    assert len(points) == len(expected)
    for (time, value), (expected_time, expected_value) in zip(points, expected):
        assert time == pytest.approx(expected_time, abs=1e-18)
        assert value == pytest.approx(expected_value, abs=1e-12)


# ramps

def test_ramp_time():
    assert stimulus.ramp_time(0.6 * NS) == pytest.approx(1 * NS)
    assert stimulus.ramp_time(0.03 * NS) == pytest.approx(0.05 * NS)
    for slew in (0, -0.1 * NS):
        with pytest.raises(ValueError, match="not positive"):
            stimulus.ramp_time(slew)


def test_two_edges():
    points = stimulus.pwl(0, [Edge(1 * NS, 1, 0.3 * NS), Edge(3 * NS, 0, 0.6 * NS)], VDD)
    assert_points(points, [(0, 0), (0.75 * NS, 0), (1.25 * NS, VDD), (2.5 * NS, VDD), (3.5 * NS, 0)])


def test_starting_high():
    points = stimulus.pwl(1, [Edge(2 * NS, 0, 0.06 * NS)], 1.6)
    assert_points(points, [(0, 1.6), (1.95 * NS, 1.6), (2.05 * NS, 0)])


def test_no_edge():
    assert stimulus.pwl(1, [], VDD) == [(0.0, VDD)]


def test_edges_that_touch():
    points = stimulus.pwl(0, [Edge(1 * NS, 1, 0.3 * NS), Edge(1.5 * NS, 0, 0.3 * NS)], VDD)
    times = numpy.array([time for time, _ in points])
    values = numpy.array([value for _, value in points])
    assert numpy.all(numpy.diff(times) >= 0)
    assert times[-1] == pytest.approx(1.75 * NS, abs=1e-18)
    hand = {0.5: 0, 0.75: 0, 1.0: 0.5 * VDD, 1.25: VDD, 1.5: 0.5 * VDD, 1.75: 0}
    for when, value in hand.items():
        assert numpy.interp(when * NS, times, values) == pytest.approx(value, abs=1e-9)


def test_edge_from_time_zero():
    points = stimulus.pwl(0, [Edge(0.5 * NS, 1, 0.6 * NS)], VDD)
    assert_points(points, [(0, 0), (1 * NS, VDD)])


def test_overlapping_edges():
    with pytest.raises(ValueError, match="before the previous one has ended"):
        stimulus.pwl(0, [Edge(1 * NS, 1, 0.3 * NS), Edge(1.499 * NS, 0, 0.3 * NS)], VDD)
    with pytest.raises(ValueError, match="before the previous one has ended"):
        stimulus.pwl(0, [Edge(3 * NS, 1, 0.3 * NS), Edge(1 * NS, 0, 0.3 * NS)], VDD)


def test_edge_before_time_zero():
    with pytest.raises(ValueError, match="before the previous one has ended"):
        stimulus.pwl(0, [Edge(0.499 * NS, 1, 0.6 * NS)], VDD)


def test_edge_without_a_change():
    with pytest.raises(ValueError, match="does not change the level 0"):
        stimulus.pwl(0, [Edge(1 * NS, 0, 0.3 * NS)], VDD)
    with pytest.raises(ValueError, match="does not change the level 1"):
        stimulus.pwl(0, [Edge(1 * NS, 1, 0.3 * NS), Edge(3 * NS, 1, 0.3 * NS)], VDD)


def test_edge_to_a_third_level():
    with pytest.raises(ValueError, match="is not 0 or 1"):
        stimulus.pwl(0, [Edge(1 * NS, 2, 0.3 * NS)], VDD)


def test_pwl_vector():
    points = [(0.0, 0.0), (0.75 * NS, 0.0), (1.25 * NS, VDD)]
    assert stimulus.pwl_vector(points) == "[ 0.000000e+00 0 7.500000e-10 0 1.250000e-09 1.8 ]"


# subcircuit ports

def test_subckt_ports():
    assert stimulus.subckt_ports(NETLIST, "insh_test_inv") == ["VPWR", "A", "VGND", "VNB", "Y", "VPB"]
    assert stimulus.subckt_ports(NETLIST, "insh_test_inv_2") == ["A", "Y", "VGND", "VNB", "VPB", "VPWR"]


def test_subckt_missing():
    with pytest.raises(NgspiceError, match="no subcircuit insh_test_nand2"):
        stimulus.subckt_ports(NETLIST, "insh_test_nand2")
    with pytest.raises(NgspiceError, match="no subcircuit insh_test"):
        stimulus.subckt_ports(NETLIST, "insh_test")


def test_netlist_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        stimulus.subckt_ports(tmp_path / "nosuch.spice", "insh_test_inv")


# fixture deck

def test_fixture_with_the_whole_section():
    corner = ngspice.corner("ss_100C_1v60")
    lines = stimulus.fixture("insh_test_inv", NETLIST, corner, ["A"], ["Y"], whole=True).splitlines()
    assert lines[0] == "* insh_test_inv characterisation fixture at ss_100C_1v60"
    assert lines[1] == f'.lib "{ngspice.model_library()}" ss'
    assert lines[2:] == [
        ".temp 100.0",
        ".options klu",
        f'.include "{NETLIST.resolve()}"',
        "vpwr vpwr 0 1.6",
        "va a 0 pwl(0 0 1 0)",
        "cy y 0 1f",
        "xdut vpwr a 0 0 y vpwr insh_test_inv",
        ".end",
    ]


def test_fixture(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_PDK))
    corner = ngspice.corner("ss_100C_1v60")
    lines = stimulus.fixture("insh_test_inv", MADE_UP_NETLIST, corner, ["A"], ["Y"]).splitlines()
    fets = ngspice.model_library().parent / "continuous" / "models_fet.spice"
    assert lines == [
        "* insh_test_inv characterisation fixture at ss_100C_1v60",
        "* sky130.lib.spice section ss, with the FET models that the cell uses",
        ".param insh_corner=2",
        f'.include "{fets.parent / "parameters_ss.spice"}"',
        f"*@subckt insh_fet_n {fets}",
        f"*@subckt insh_fet_p {fets}",
        ".temp 100.0",
        ".options klu",
        f'.include "{MADE_UP_NETLIST.resolve()}"',
        "vpwr vpwr 0 1.6",
        "va a 0 pwl(0 0 1 0)",
        "cy y 0 1f",
        "xdut vpwr a 0 0 y vpwr insh_test_inv",
        ".end",
    ]


def test_header_models_of_the_netlist(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_PDK))
    corner = ngspice.corner("tt_025C_1v80")
    cut = stimulus.header(MADE_UP_NETLIST, corner)
    whole = stimulus.header(MADE_UP_NETLIST, corner, whole=True)
    assert whole[0] == f'.lib "{ngspice.model_library()}" tt'
    assert cut[-3:] == whole[-3:] == [".temp 25.0", ".options klu", f'.include "{MADE_UP_NETLIST.resolve()}"']
    assert len(cut) == 9 and len(whole) == 4


def test_header_of_a_netlist_without_a_device(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_PDK))
    with pytest.raises(NgspiceError, match="no netlist names a device"):
        stimulus.header(NETLIST, ngspice.corner("tt_025C_1v80"))
    assert stimulus.header(NETLIST, ngspice.corner("tt_025C_1v80"), whole=True)[0].startswith(".lib ")


def test_states_with_the_models_of_the_netlist(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(MADE_UP_PDK))
    corner = ngspice.corner("tt_025C_1v80")
    deck = stimulus.states("insh_test_inv", MADE_UP_NETLIST, corner, ["A"], ["Y"], [{"A": 0}], [{}]).splitlines()
    fets = ngspice.model_library().parent / "continuous" / "models_fet.spice"
    assert f"*@subckt insh_fet_n {fets}" in deck
    assert not any(line.startswith(".lib ") for line in deck)


def test_fixture_port_missing():
    corner = ngspice.corner("tt_025C_1v80")
    with pytest.raises(NgspiceError, match="has no port D"):
        stimulus.fixture("insh_test_inv", NETLIST, corner, ["A", "D"], ["Y"])
    with pytest.raises(NgspiceError, match="has no port Q"):
        stimulus.fixture("insh_test_inv", NETLIST, corner, ["A"], ["Q"])
