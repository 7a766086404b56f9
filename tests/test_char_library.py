import copy
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from insh import ngspice
from insh.char import cell as cells
from insh.char import liberty, library
from insh.char.__main__ import main as command_line
from insh.char.cell import LOADS_PF
from insh.char.library import CharacterisationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "char"
DEFINITION = json.loads((CASES / "insh_test_dff.json").read_text())
NETLIST = CASES / "dff_stub.spice"
CORNER = ngspice.corner("tt_025C_1v80")
NS = 1e-9
PF = 1e-12
WALK_ORDER = [(0, 0, 0), (1, 0, 0), (1, 1, 0), (0, 1, 0), (1, 1, 1), (1, 0, 1), (0, 0, 1), (0, 1, 1)]


def cell(**characterisation):
    data = copy.deepcopy(DEFINITION)
    data["characterisation"].update(characterisation)
    return cells.parse(data)


def item(kind, result, **task):
    return {"task": {"kind": kind, **task}, "result": result}


def energy(rise, fall, window=1.8 * NS):
    return {"rise": rise, "fall": fall, "window": window}


def leakage_states(lost=(), scale=1.0):
    """The eight walked states, drawing 10 nW and more: 4 nW more with CLK high, 2 nW with D high, 1 nW with
    1 stored, each times the scale."""
    return [{"clock": clock, "data": data, "stored": stored,
             "power": scale * (10 + 4 * clock + 2 * data + stored) * 1e-9, "kept": (clock, data, stored) not in lost}
            for clock, data, stored in WALK_ORDER]


# the test flip-flop plans CLK on the kit's 7 slews and cuts D at its 0.5 ns limit
CELL = cells.parse(DEFINITION)


def gathered(lost=(), leakage=1.0, planned=CELL):
    """Task results of one cell and corner by kind, as gather returns them, on the planned grid of a cell."""
    clock_slews, data_slews = planned.slews("CLK"), planned.slews("D")
    constraint_clock, constraint_data = planned.constraint_slews("CLK"), planned.constraint_slews("D")
    delays = [item("delay", {"q": {"cell_rise": (0.3 + 0.1 * slew + 2 * load) * NS,
                                   "rise_transition": (0.03 + 5 * load) * NS,
                                   "cell_fall": (0.25 + 0.1 * slew + 2 * load) * NS,
                                   "fall_transition": (0.02 + 5 * load) * NS},
                             "energy": energy(20e-15, 15e-15)}, slew=slew, load=load)
              for slew in clock_slews for load in planned.loads()]
    constraints = {kind: [item(kind, {"value": (base + 0.1 * slew_clock - 0.05 * slew_data) * NS, "runs": 9},
                               direction=direction, slew_clock=slew_clock, slew_data=slew_data)
                          for direction, base in (("rise", offset), ("fall", offset + 0.02))
                          for slew_clock in constraint_clock for slew_data in constraint_data]
                   for kind, offset in (("setup", 0.04), ("hold", -0.02))}
    return {
        "delay": delays,
        "clock_energy": [item("clock_energy", {"0": energy(10e-15, 12e-15), "1": energy(14e-15, 16e-15)},
                              slew=slew) for slew in clock_slews],
        "data_energy": [item("data_energy", {"clock_low": energy(6e-15, 7e-15), "clock_high": energy(8e-15, 9e-15)},
                             slew=slew) for slew in data_slews],
        "capacitance": [item("capacitance", {"rise": 1.6e-15, "fall": 1.8e-15}, pin="D"),
                        item("capacitance", {"rise": 2.0e-15, "fall": 2.2e-15}, pin="CLK")],
        "leakage_walk": [item("leakage_walk", [])],
        **constraints,
        "confirm": [item("confirm", {"value": 0.05 * NS, "long_phase_ns": 1000}, of="setup", direction="rise")],
        "pulse": [item("pulse", {"value": (0.2 + slew + 0.01 * (level == "low")) * NS, "runs": 7}, level=level,
                       slew=slew) for level in ("high", "low") for slew in planned.pulse_slews("CLK")],
        "leakage": [item("leakage", leakage_states(lost, leakage))],
    }


def without(items, **task):
    return [entry for entry in items if any(entry["task"].get(key) != value for key, value in task.items())]


def read_back(tmp_path, lines, sizes):
    path = tmp_path / "insh_test.lib"
    text = liberty.header("insh_test", CORNER, "pytest") + liberty.templates(sizes) + lines + ["}", ""]
    path.write_text("\n".join(text))
    return liberty.find_cell(liberty.read(path), "insh_test_dff")


def pin(group, name):
    return next(entry for entry in group.get_groups("pin") if str(entry.args[0]).strip('"') == name)


def mean_power(group):
    """The internal_power group of a pin without a `when`, the mean over the states measured."""
    return next(entry for entry in group.get_groups("internal_power") if entry.get("when") is None)


def whens(group):
    return {str(entry["when"]).strip('"'): entry["value"] for entry in group.get_groups("leakage_power")}


# Liberty cell group

def test_cell_lines_read_back(tmp_path):
    lines, sizes = library.cell_lines(cell(), CORNER, gathered(), 15.0144)
    assert sizes == {("delay", (7, 7)), ("power_output", (7, 7)), ("power_input", (7,)), ("power_input", (6,)),
                     ("constraint", (3, 3)), ("pulse", (3,))}
    group = read_back(tmp_path, lines, sizes)
    assert group["area"] == pytest.approx(15.0144)
    assert group["cell_leakage_power"] == pytest.approx(11.5)

    clock = pin(group, "CLK")
    assert clock["capacitance"] == pytest.approx(0.0021)
    assert clock["rise_capacitance"] == pytest.approx(0.002)
    assert clock["fall_capacitance"] == pytest.approx(0.0022)
    assert clock["max_transition"] == pytest.approx(1.5)
    assert mean_power(clock).get_group("rise_power").get_array("index_1")[0] == \
        pytest.approx([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
    pulse = clock.get_group("timing")
    assert str(pulse["timing_type"]).strip('"') == "min_pulse_width"
    assert pulse.get_group("rise_constraint").get_array("index_1")[0] == pytest.approx([0.01, 0.5, 1.5])
    assert pulse.get_group("rise_constraint").get_array("values")[0] == pytest.approx([0.21, 0.7, 1.7])
    assert pulse.get_group("fall_constraint").get_array("values")[0] == pytest.approx([0.22, 0.71, 1.71])

    data = pin(group, "D")
    assert data["max_transition"] == pytest.approx(0.5)
    assert mean_power(data).get_group("fall_power").get_array("index_1")[0] == \
        pytest.approx([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.5])
    timings = {str(entry["timing_type"]).strip('"'): entry for entry in data.get_groups("timing")}
    setup = timings["setup_rising"]
    assert setup.get_group("rise_constraint").get_array("index_1")[0] == pytest.approx([0.01, 0.5, 1.5])
    assert setup.get_group("rise_constraint").get_array("index_2")[0] == pytest.approx([0.01, 0.1667, 0.5])
    assert setup.get_group("rise_constraint").get_array("values") == pytest.approx(numpy.array(
        [[0.0405, 0.032665, 0.016], [0.0895, 0.081665, 0.065], [0.1895, 0.181665, 0.165]]))
    assert setup.get_group("fall_constraint").get_array("values") == pytest.approx(numpy.array(
        [[0.0605, 0.052665, 0.036], [0.1095, 0.101665, 0.085], [0.2095, 0.201665, 0.185]]))
    assert timings["hold_rising"].get_group("rise_constraint").get_array("values")[0] == \
        pytest.approx([-0.0195, -0.027335, -0.044])

    output = pin(group, "Q")
    # the slowest transition, 0.84 ns at the heaviest load, stays under the 1.5 ns limit
    assert output["max_capacitance"] == pytest.approx(0.1620583)
    assert output["max_transition"] == pytest.approx(1.5)
    delay = output.get_group("timing")
    cell_rise = delay.get_group("cell_rise")
    assert cell_rise.get_array("index_1")[0] == \
        pytest.approx([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
    assert cell_rise.get_array("index_2")[0] == \
        pytest.approx([0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583])
    values = cell_rise.get_array("values")
    assert [values[0][0], values[0][6], values[6][0], values[6][6]] == \
        pytest.approx([0.302, 0.6251166, 0.451, 0.7741166])
    assert delay.get_group("cell_fall").get_array("values")[5][:2] == pytest.approx([0.3160743, 0.3176951])
    assert delay.get_group("rise_transition").get_array("values")[0][:3] == \
        pytest.approx([0.0325, 0.036552, 0.047173])


def energies(tmp_path, results):
    """Rise and fall internal energies (pJ) of CLK, D and Q at the first slew, and for Q the first two loads,
    read back."""
    lines, sizes = library.cell_lines(cell(), CORNER, results, 15.0144)
    group = read_back(tmp_path, lines, sizes)
    found = {}
    for name in ("CLK", "D", "Q"):
        power = mean_power(pin(group, name))
        found[name] = [list(power.get_group(f"{edge}_power").get_array("values")[0][:2])
                       for edge in ("rise", "fall")]
    return found


def test_energies_without_leakage(tmp_path):
    # CLK and D average their two states, and Q takes off the 0.012 pJ of the clock's rise, and on a rise
    # the load's CV2 (0.00162 pJ at 0.5 fF, 0.0042457 pJ at 1.3104 fF)
    found = energies(tmp_path, gathered(leakage=0.0))
    assert found["CLK"] == [pytest.approx([0.012, 0.012]), pytest.approx([0.014, 0.014])]
    assert found["D"] == [pytest.approx([0.007, 0.007]), pytest.approx([0.008, 0.008])]
    assert found["Q"] == [pytest.approx([0.00638, 0.0037543], abs=1e-7), pytest.approx([0.003, 0.003])]


def test_energies_less_leakage(tmp_path):
    # 11.5 nW of leakage over each 1.8 ns window is 2.07e-5 pJ; Q loses it once from its own event and gives
    # it back with the clock's rise, whose window is as long, so Q is as without leakage
    found = energies(tmp_path, gathered())
    assert found["CLK"] == [pytest.approx([0.0119793, 0.0119793]), pytest.approx([0.0139793, 0.0139793])]
    assert found["D"] == [pytest.approx([0.0069793, 0.0069793]), pytest.approx([0.0079793, 0.0079793])]
    assert found["Q"] == [pytest.approx([0.00638, 0.0037543], abs=1e-7), pytest.approx([0.003, 0.003])]


def test_output_energy_by_hand(tmp_path):
    # Q at a slew of 0.0531329 ns and a load of 9.0016 fF, under 1150 nW of static leakage:
    #   event      rise 60 fJ, fall 30 fJ, window 2.5 ns, so leakage 2.875 fJ
    #   clock rise 16 and 22 fJ over 1.8 ns windows, so (16 + 22) / 2 - 2.07 = 16.93 fJ
    #   load       9.0016 fF * 1.8 V * 1.8 V = 29.165184 fJ, on the rise only
    #   rise       60 - 2.875 - 16.93 - 29.165184 = 11.029816 fJ
    #   fall       30 - 2.875 - 16.93 = 10.195 fJ
    results = gathered(leakage=100.0)
    point = next(entry for entry in results["delay"] if entry["task"] == {"kind": "delay", "slew": 0.0531329,
                                                                          "load": 0.0090016})
    point["result"]["energy"] = energy(60e-15, 30e-15, 2.5 * NS)
    clock = next(entry for entry in results["clock_energy"] if entry["task"]["slew"] == 0.0531329)
    clock["result"] = {"0": energy(16e-15, 40e-15), "1": energy(22e-15, 50e-15)}
    lines, sizes = library.cell_lines(cell(), CORNER, results, 15.0144)
    power = mean_power(pin(read_back(tmp_path, lines, sizes), "Q"))
    assert power.get_group("rise_power").get_array("values")[2][3] == pytest.approx(0.0110298, abs=1e-7)
    assert power.get_group("fall_power").get_array("values")[2][3] == pytest.approx(0.010195, abs=1e-7)


def test_static_leakage_states_only():
    lines, _ = library.cell_lines(cell(), CORNER, gathered(), 15.0144)
    text = "\n".join(lines)
    assert text.count("leakage_power ()") == 4
    for when, value in (("!CLK&!D&!Q", 10), ("!CLK&D&!Q", 12), ("!CLK&!D&Q", 11), ("!CLK&D&Q", 13)):
        assert f'            value : {value:.10f};\n            when : "{when}";' in text
    assert "        cell_leakage_power : 11.5000000000;" in lines


def test_every_state_without_static_levels(tmp_path):
    lines, sizes = library.cell_lines(cell(static={}), CORNER, gathered(), 15.0144)
    group = read_back(tmp_path, lines, sizes)
    assert len(whens(group)) == 8
    assert whens(group)["CLK&D&Q"] == pytest.approx(17)
    assert group["cell_leakage_power"] == pytest.approx(13.5)


def test_two_static_levels(tmp_path):
    lines, sizes = library.cell_lines(cell(static={"CLK": 0, "D": 1}), CORNER, gathered(), 15.0144)
    group = read_back(tmp_path, lines, sizes)
    assert whens(group) == {"!CLK&D&!Q": pytest.approx(12), "!CLK&D&Q": pytest.approx(13)}
    assert group["cell_leakage_power"] == pytest.approx(12.5)


def test_static_state_lost():
    with pytest.raises(CharacterisationError, match=r"states lost at DC: \[\{'clock': 0, 'data': 1, 'stored': 1"):
        library.cell_lines(cell(), CORNER, gathered(lost=[(0, 1, 1)]), 15.0144)


def test_lost_state_outside_the_static_levels(tmp_path):
    lines, sizes = library.cell_lines(cell(), CORNER, gathered(lost=[(1, 1, 1)]), 15.0144)
    assert "CLK&D&Q" not in whens(read_back(tmp_path, lines, sizes))


def test_no_static_state():
    results = gathered()
    results["leakage"][0]["result"] = [state for state in results["leakage"][0]["result"] if state["clock"] == 1]
    with pytest.raises(CharacterisationError, match="no static leakage state"):
        library.cell_lines(cell(), CORNER, results, 15.0144)


@pytest.mark.parametrize("count", [0, 2])
def test_leakage_not_measured_once(count):
    results = gathered()
    results["leakage"] = results["leakage"] * count
    with pytest.raises(CharacterisationError, match="leakage was not measured exactly once"):
        library.cell_lines(cell(), CORNER, results, 15.0144)


@pytest.mark.parametrize("limits", [(0.5, 1.0), (1.0, 0.5)])
def test_output_limit_is_its_own_or_the_default(limits):
    # the inputs' limits, in either order, do not set the output's
    data = copy.deepcopy(DEFINITION)
    data["ports"][0]["max_transition_ns"], data["ports"][1]["max_transition_ns"] = limits
    limited = cells.parse(data)
    lines, _ = library.cell_lines(limited, CORNER, gathered(planned=limited), 15.0144)
    output = lines.index('        pin ("Q") {')
    assert "            max_transition : 1.5000000000;" in lines[output:]
    own = copy.deepcopy(data)
    next(port for port in own["ports"] if port["name"] == "Q")["max_transition_ns"] = 0.75
    limited = cells.parse(own)
    lines, _ = library.cell_lines(limited, CORNER, gathered(planned=limited), 15.0144)
    output = lines.index('        pin ("Q") {')
    assert "            max_transition : 0.7500000000;" in lines[output:]


def test_missing_delay_point():
    results = gathered()
    results["delay"] = without(results["delay"], slew=0.650743, load=0.0034346)
    with pytest.raises(CharacterisationError, match=r"table lacks points \[\(0.650743, 0.0034346\)\] or has "
                                                    r"unplanned points \[\]"):
        library.cell_lines(cell(), CORNER, results, 15.0144)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_missing_constraint_point(kind, direction):
    results = gathered()
    results[kind] = without(results[kind], direction=direction, slew_clock=0.01, slew_data=0.5)
    with pytest.raises(CharacterisationError, match=r"table lacks points \[\(0.01, 0.5\)\]"):
        library.cell_lines(cell(), CORNER, results, 15.0144)


def test_missing_constraint_row():
    results = gathered()
    results["setup"] = without(results["setup"], direction="fall", slew_clock=0.5)
    with pytest.raises(CharacterisationError):
        library.cell_lines(cell(), CORNER, results, 15.0144)


def test_missing_pulse_point():
    results = gathered()
    results["pulse"] = without(results["pulse"], level="low", slew=0.5)
    with pytest.raises(CharacterisationError):
        library.cell_lines(cell(), CORNER, results, 15.0144)


@pytest.mark.parametrize("kind, task, message", [
    ("delay", {"slew": 0.75, "load": 0.0005}, "table lacks points [] or has unplanned points [(0.75, 0.0005)]"),
    ("delay", {"slew": 0.01, "load": 0.002}, "table lacks points [] or has unplanned points [(0.01, 0.002)]"),
    ("setup", {"slew_clock": 1.0}, "table lacks points [] or has unplanned points [(1.0, 0.01)]"),
    ("pulse", {"slew": 1.0}, "table has points [0.01, 0.5, 1.0, 1.5], planned [0.01, 0.5, 1.5]"),
    ("data_energy", {"slew": 0.650743}, "table has points [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.5, "
                                        "0.650743], planned [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.5]"),
])
def test_unplanned_point(kind, task, message):
    results = gathered()
    first = results[kind][0]
    results[kind].append(dict(first, task=dict(first["task"], **task)))
    with pytest.raises(CharacterisationError, match=re.escape(message)):
        library.cell_lines(cell(), CORNER, results, 15.0144)


@pytest.mark.parametrize("kind, message", [
    ("delay", "table has point (0.01, 0.0005) twice"),
    ("hold", "table has point (0.01, 0.01) twice"),
    ("pulse", "table has point 0.01 twice"),
    ("clock_energy", "table has point 0.01 twice"),
])
def test_point_given_twice(kind, message):
    results = gathered()
    results[kind].append(copy.deepcopy(results[kind][0]))
    with pytest.raises(CharacterisationError, match=re.escape(message)):
        library.cell_lines(cell(), CORNER, results, 15.0144)


@pytest.mark.parametrize("kind, message", [
    ("delay", "no delay points"),
    ("clock_energy", "no clock_energy measured for CLK"),
    ("data_energy", "no data_energy measured for D"),
    ("setup", "no setup rise points"),
    ("hold", "no hold rise points"),
    ("pulse", "no high pulse width"),
])
def test_missing_kind(kind, message):
    results = gathered()
    del results[kind]
    with pytest.raises(CharacterisationError, match=message):
        library.cell_lines(cell(), CORNER, results, 15.0144)


def test_missing_direction_and_level():
    results = gathered()
    results["hold"] = without(results["hold"], direction="fall")
    with pytest.raises(CharacterisationError, match="no hold fall points"):
        library.cell_lines(cell(), CORNER, results, 15.0144)
    results = gathered()
    results["pulse"] = without(results["pulse"], level="low")
    with pytest.raises(CharacterisationError, match="no low pulse width"):
        library.cell_lines(cell(), CORNER, results, 15.0144)


def test_missing_capacitance():
    results = gathered()
    results["capacitance"] = without(results["capacitance"], pin="D")
    with pytest.raises(CharacterisationError, match="no capacitance of D"):
        library.cell_lines(cell(), CORNER, results, 15.0144)


def test_gather():
    first = {"results": [item("delay", 1, slew=0.01), item("leakage_walk", 2)]}
    second = {"results": [item("delay", 3, slew=0.5)]}
    assert library.gather([first, second]) == {"delay": [first["results"][0], second["results"][0]],
                                               "leakage_walk": [first["results"][1]]}


# plan

TABLES = [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall")]


def pulses(jobs):
    return [task for job in jobs for task in job["tasks"] if task["kind"] == "pulse"]


def test_plan():
    jobs = library.plan(cell(), CORNER, NETLIST, DEFINITION)
    assert all(job["netlist"] == str(NETLIST.resolve()) and job["definition"] == DEFINITION for job in jobs)
    assert all((job["cell"], job["corner"]) == ("insh_test_dff", "tt_025C_1v80") for job in jobs)
    assert [job["name"] for job in jobs] == ["tables", "constraints"]
    assert all(set(job) == {"name", "cell", "corner", "netlist", "definition", "tasks"} for job in jobs)

    kinds = [task["kind"] for task in jobs[0]["tasks"]]
    # CLK keeps the kit's 7 slews, and the index of D ends at its 0.5 ns limit
    assert kinds.count("delay") == 7 * 7
    assert kinds.count("clock_energy") == 7
    assert [task["slew"] for task in jobs[0]["tasks"] if task["kind"] == "data_energy"] == \
        [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.5]
    assert [task["pin"] for task in jobs[0]["tasks"] if task["kind"] == "capacitance"] == ["D", "CLK"]
    assert {task["load"] for task in jobs[0]["tasks"] if task["kind"] == "delay"} == set(LOADS_PF)
    # the leakage states load a deck of their own after their walk, so they end the job
    assert jobs[0]["tasks"][-2:] == [{"kind": "leakage_walk"}, {"kind": "leakage"}]
    assert kinds.count("leakage_walk") == kinds.count("leakage") == 1

    # the pulse widths follow every delay point, whose runs are their references where they share a point
    assert [(task["level"], task["slew"]) for task in pulses(jobs)] == \
        [("high", 0.01), ("high", 0.5), ("high", 1.5), ("low", 0.01), ("low", 0.5), ("low", 1.5)]
    assert kinds.index("pulse") > max(index for index, kind in enumerate(kinds) if kind == "delay")

    # every point of the four constraint tables is searched, then confirmed through the long high phase
    constraints = jobs[1]["tasks"]
    assert len(constraints) == 4 * 2 * 9
    assert constraints[1] == {"kind": "confirm", "of": "setup", "direction": "rise", "slew_clock": 0.01,
                              "slew_data": 0.01, "load": 0.0034346}
    for index, (kind, direction) in enumerate(TABLES):
        table = constraints[18 * index:18 * (index + 1)]
        assert [task["kind"] for task in table] == [kind, "confirm"] * 9
        assert {task["direction"] for task in table} == {direction}
        assert [(task["slew_clock"], task["slew_data"]) for task in table[::2]] == library.serpentine(
            (0.01, 0.5, 1.5), (0.01, 0.1667, 0.5))
        assert all((confirm["of"], confirm["slew_clock"], confirm["slew_data"]) ==
                   (search["kind"], search["slew_clock"], search["slew_data"])
                   for search, confirm in zip(table[::2], table[1::2]))
    assert all("previous" not in task for job in jobs for task in job["tasks"])


# a part of the grid, listed out of order where it may be
POINTS = {"slews_ns": {"CLK": [0.122474, 0.01], "D": [0.5]}, "loads_pf": [0.0090016, 0.0005],
          "constraint_slews_ns": {"CLK": [1.5, 0.01], "D": [0.5]}, "pulse_slews_ns": [0.5]}


def test_plan_of_the_points():
    jobs = library.plan(cell(points=POINTS), CORNER, NETLIST, DEFINITION)
    tables = jobs[0]["tasks"]
    assert [(task["slew"], task["load"]) for task in tables if task["kind"] == "delay"] == \
        [(0.01, 0.0005), (0.01, 0.0090016), (0.122474, 0.0005), (0.122474, 0.0090016)]
    assert [task["slew"] for task in tables if task["kind"] == "clock_energy"] == [0.01, 0.122474]
    assert [task["slew"] for task in tables if task["kind"] == "data_energy"] == [0.5]
    searches = [task for task in jobs[1]["tasks"] if task["kind"] != "confirm"]
    assert [(task["kind"], task["direction"], task["slew_clock"], task["slew_data"]) for task in searches] == \
        [(kind, direction, slew, 0.5) for kind, direction in TABLES for slew in (0.01, 1.5)]
    assert [(task["level"], task["slew"]) for task in pulses(jobs)] == [("high", 0.5), ("low", 0.5)]


def test_cell_lines_of_the_points_read_back(tmp_path):
    planned = cell(points=POINTS)
    lines, sizes = library.cell_lines(planned, CORNER, gathered(planned=planned), 15.0144)
    assert sizes == {("delay", (2, 2)), ("power_output", (2, 2)), ("power_input", (2,)), ("power_input", (1,)),
                     ("constraint", (2, 1)), ("pulse", (1,))}
    group = read_back(tmp_path, lines, sizes)
    clock = pin(group, "CLK")
    assert mean_power(clock).get_group("rise_power").get_array("index_1")[0] == pytest.approx([0.01, 0.122474])
    assert clock.get_group("timing").get_group("rise_constraint").get_array("index_1")[0] == pytest.approx([0.5])
    setup = {str(entry["timing_type"]).strip('"'): entry for entry in pin(group, "D").get_groups("timing")}
    assert setup["setup_rising"].get_group("rise_constraint").get_array("index_1")[0] == pytest.approx([0.01, 1.5])
    assert setup["setup_rising"].get_group("rise_constraint").get_array("index_2")[0] == pytest.approx([0.5])
    cell_rise = pin(group, "Q").get_group("timing").get_group("cell_rise")
    assert cell_rise.get_array("index_2")[0] == pytest.approx([0.0005, 0.0090016])
    assert cell_rise.get_array("values")[1] == pytest.approx([0.3132474, 0.3302506])


def test_cell_lines_of_the_points_with_the_whole_grid():
    with pytest.raises(CharacterisationError, match="planned"):
        library.cell_lines(cell(points=POINTS), CORNER, gathered(), 15.0144)


def test_plan_without_a_long_phase():
    jobs = library.plan(cell(long_phase_ns=0), CORNER, NETLIST, DEFINITION)
    assert all(task["kind"] != "confirm" for job in jobs for task in job["tasks"])
    assert [(task["kind"], task["direction"]) for task in jobs[1]["tasks"]] == \
        [table for table in TABLES for _ in range(9)]


# seeds from an earlier characterisation

SEEDS = CASES / "seeds"


@pytest.mark.parametrize("task, key, point", [
    ({"kind": "setup", "direction": "rise", "slew_clock": 0.0531329, "slew_data": 0.5}, "setup_rise", "0.0531329,0.5"),
    ({"kind": "hold", "direction": "fall", "slew_clock": 1.5, "slew_data": 0.1667}, "hold_fall", "1.5,0.1667"),
    ({"kind": "pulse", "level": "low", "slew": 0.01}, "pulse_low", "0.01"),
    ({"kind": "confirm", "of": "setup", "direction": "rise", "slew_clock": 0.01, "slew_data": 0.01}, None, None),
    ({"kind": "delay", "slew": 0.01, "load": 0.0005}, None, None),
    ({"kind": "leakage"}, None, None),
])
def test_seed_key_and_point(task, key, point):
    assert (library.seed_key(task), library.seed_point(task)) == (key, point)


def searches(jobs):
    return {(library.seed_key(task), library.seed_point(task)): task for job in jobs for task in job["tasks"]
            if library.seed_key(task)}


def test_plan_with_seeds():
    earlier = library.read_seeds(SEEDS / "earlier.json")
    jobs = library.plan(cell(), CORNER, NETLIST, DEFINITION, earlier)
    given = {point: task["previous"] for point, task in searches(jobs).items() if "previous" in task}
    assert given == {("setup_rise", "0.01,0.01"): {"found": 0.038, "long": False},
                     ("setup_rise", "1.5,0.5"): {"found": 0.061, "long": True},
                     ("hold_fall", "0.5,0.1667"): {"found": -0.02, "long": False},
                     ("pulse_high", "0.5"): {"0": None, "1": 0.213},
                     ("pulse_low", "1.5"): {"0": 0.31, "1": 0.3}}
    # confirmations and the tables have no search to seed
    others = [task for job in jobs for task in job["tasks"] if task["kind"] not in ("setup", "hold", "pulse")]
    assert others and all("previous" not in task for task in others)


def test_plan_with_seeds_of_another_corner():
    earlier = library.read_seeds(SEEDS / "earlier.json")
    jobs = library.plan(cell(), ngspice.corner("ss_100C_1v60"), NETLIST, DEFINITION, earlier)
    given = {point: task["previous"] for point, task in searches(jobs).items() if "previous" in task}
    assert given == {("setup_rise", "0.01,0.1667"): {"found": 0.072, "long": False}}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ff_n40C_1v95"])
def test_plan_with_seeds_of_another_cell_or_corner(corner):
    # the seeds hold insh_test_dff_2 at tt_025C_1v80 and insh_test_dff at two other corners
    earlier = library.read_seeds(SEEDS / "earlier.json")
    other = {"insh_test_dff_2": earlier["insh_test_dff_2"],
             "insh_test_dff": {name: tables for name, tables in earlier["insh_test_dff"].items()
                               if name != "tt_025C_1v80"} if corner == "tt_025C_1v80" else earlier["insh_test_dff"]}
    jobs = library.plan(cell(), ngspice.corner(corner), NETLIST, DEFINITION, other)
    assert all("previous" not in task for job in jobs for task in job["tasks"])
    assert jobs == library.plan(cell(), ngspice.corner(corner), NETLIST, DEFINITION)


@pytest.mark.parametrize("seeds", [None, {}])
def test_plan_without_seeds(seeds):
    assert library.plan(cell(), CORNER, NETLIST, DEFINITION, seeds) == library.plan(cell(), CORNER, NETLIST,
                                                                                   DEFINITION)


def found_results(corner, shift=0.0):
    """Worker results of every search that the test flip-flop plans at a corner, with values that differ by
    point, and by shift ns between corners."""
    results = []
    for planned in library.plan(cell(), ngspice.corner(corner), NETLIST, DEFINITION):
        items = []
        for index, task in enumerate(planned["tasks"]):
            if task["kind"] in ("setup", "hold"):
                found = (0.001 * index - 0.02 + shift) * NS
                result = {"value": found + 10e-12 * (index % 2), "found": found, "long": index % 2 == 1, "runs": 5}
            elif task["kind"] == "pulse":
                levels = {"1": 0.2 + 0.01 * index + shift, "0": None if index % 2 else 0.25 + shift}
                result = {"value": max(value for value in levels.values() if value) * NS, "runs": 7, "levels": levels}
            else:
                result = {}
            items.append({"task": task, "result": result})
        results.append({"cell": planned["cell"], "corner": corner, "name": planned["name"], "results": items})
    return results


def test_seeds_round_trip(tmp_path):
    results = found_results("tt_025C_1v80") + found_results("ss_100C_1v60", shift=0.1)
    written = library.seeds(results, "python -m insh.char --corner tt_025C_1v80 insh_test_dff")
    assert written["generated_by"] == "python -m insh.char --corner tt_025C_1v80 insh_test_dff"
    assert list(written["cells"]) == ["insh_test_dff"]
    assert sorted(written["cells"]["insh_test_dff"]) == ["ss_100C_1v60", "tt_025C_1v80"]
    assert sorted(written["cells"]["insh_test_dff"]["tt_025C_1v80"]) == [
        "hold_fall", "hold_rise", "pulse_high", "pulse_low", "setup_fall", "setup_rise"]
    path = tmp_path / "seeds.json"
    path.write_text(json.dumps(written))
    earlier = library.read_seeds(path)
    for corner, result in (("tt_025C_1v80", results[:2]), ("ss_100C_1v60", results[2:])):
        found = {(library.seed_key(item["task"]), library.seed_point(item["task"])): item["result"]
                 for job in result for item in job["results"] if library.seed_key(item["task"])}
        planned = searches(library.plan(cell(), ngspice.corner(corner), NETLIST, DEFINITION, earlier))
        assert set(planned) == set(found)
        for point, task in planned.items():
            if task["kind"] == "pulse":
                assert task["previous"] == {level: None if width is None else pytest.approx(width, abs=1e-9)
                                            for level, width in found[point]["levels"].items()}
            else:
                assert task["previous"]["found"] * NS == pytest.approx(found[point]["found"], abs=1e-18)
                assert task["previous"]["long"] is found[point]["long"]


def test_seeds_to_the_femtosecond():
    results = found_results("tt_025C_1v80")
    written = library.seeds(results, "python -m insh.char")
    for table in written["cells"]["insh_test_dff"]["tt_025C_1v80"].values():
        for entry in table.values():
            for value in ([entry["found"]] if "found" in entry else entry.values()):
                assert value is None or value == round(value, 6)


def test_seeds_of_nothing_found():
    assert library.seeds([], "python -m insh.char") == {"generated_by": "python -m insh.char", "cells": {}}
    tables = [{"cell": "insh_test_dff", "corner": "tt_025C_1v80",
               "results": [{"task": {"kind": "delay", "slew": 0.01, "load": 0.0005}, "result": {}}]}]
    assert library.seeds(tables, "python -m insh.char")["cells"] == {}


def test_read_seeds_of_a_missing_file(tmp_path):
    with pytest.raises(CharacterisationError, match="no seeds at"):
        library.read_seeds(tmp_path / "seeds.json")


def test_read_seeds_without_a_cell():
    assert library.read_seeds(SEEDS / "empty.json") == {}


def test_read_seeds_garbled():
    with pytest.raises(CharacterisationError, match=re.escape(f"{SEEDS / 'garbled.json'} is not JSON: ")):
        library.read_seeds(SEEDS / "garbled.json")


@pytest.mark.parametrize("name", ["no_cells.json", "list.json", "cells_list.json"])
def test_read_seeds_without_cells(name):
    with pytest.raises(CharacterisationError, match=re.escape(f"{SEEDS / name} holds no cells")):
        library.read_seeds(SEEDS / name)


# the command line with seeds

def characterised(corner):
    """A finished job of the test flip-flop at a corner, as the pool returns it, with every result that the
    Liberty cell needs."""
    items = []
    for kind, entries in gathered().items():
        for entry in copy.deepcopy(entries):
            if kind in ("setup", "hold"):
                entry["result"] |= {"found": entry["result"]["value"], "long": False}
            elif kind == "pulse":
                entry["result"]["levels"] = {"1": entry["result"]["value"] / NS, "0": None}
            items.append(entry | {"seconds": 0.5})
    return {"cell": "insh_test_dff", "corner": corner, "results": items, "transients": 3, "load_seconds": 0.25,
            "run_seconds": 1.0, "job_seconds": 60.0}


def main(tmp_path, monkeypatch, *options):
    """The command line on the test flip-flop, with the pool standing in; its return code and the jobs planned."""
    planned = []

    def run(jobs, root, workers):
        planned.extend(jobs)
        return [characterised(job["corner"]) for job in jobs[:1]], 1.0

    monkeypatch.setattr(library, "run", run)
    code = command_line(["insh_test_dff", "--corner", "tt_025C_1v80", "--out", str(tmp_path / "insh_test.lib"),
                         "--definition", str(CASES / "insh_test_dff.json"), "--netlist", str(NETLIST), "--lef",
                         str(CASES / "cells.lef"), "--folder", str(tmp_path / "char"), "--jobs", "1", *options])
    return code, planned


def test_command_line_with_seeds(tmp_path, monkeypatch):
    out = tmp_path / "found" / "seeds.json"
    code, planned = main(tmp_path, monkeypatch, "--seeds", str(SEEDS / "earlier.json"), "--seeds-out", str(out))
    assert code == 0
    assert searches(planned)[("setup_rise", "1.5,0.5")]["previous"] == {"found": 0.061, "long": True}
    written = json.loads(out.read_text())
    assert written["generated_by"] == (
        f"python -m insh.char insh_test_dff --corner tt_025C_1v80 --out {tmp_path / 'insh_test.lib'} --definition "
        f"{CASES / 'insh_test_dff.json'} --netlist {NETLIST} --lef {CASES / 'cells.lef'} --folder "
        f"{tmp_path / 'char'} --seeds {SEEDS / 'earlier.json'} --seeds-out {out}")
    tables = written["cells"]["insh_test_dff"]["tt_025C_1v80"]
    assert tables["setup_rise"]["0.01,0.01"] == {"found": pytest.approx(0.0405), "long": False}
    assert tables["pulse_low"]["0.5"] == {"1": pytest.approx(0.71), "0": None}


def test_command_line_without_seeds(tmp_path, monkeypatch):
    code, planned = main(tmp_path, monkeypatch)
    assert code == 0
    assert planned and all("previous" not in task for job in planned for task in job["tasks"])
    assert not list(tmp_path.glob("**/seeds.json"))


def test_command_line_with_a_missing_seeds_file(tmp_path, monkeypatch, capsys):
    code, planned = main(tmp_path, monkeypatch, "--seeds", str(tmp_path / "seeds.json"))
    assert code == 1
    assert planned == []
    assert capsys.readouterr().err.startswith(f"insh.char: no seeds at {tmp_path / 'seeds.json'}: ")
    assert not (tmp_path / "insh_test.lib").exists()


def test_command_line_with_garbled_seeds(tmp_path, monkeypatch, capsys):
    code, planned = main(tmp_path, monkeypatch, "--seeds", str(SEEDS / "garbled.json"))
    assert code == 1
    assert planned == []
    assert capsys.readouterr().err.startswith(f"insh.char: {SEEDS / 'garbled.json'} is not JSON: ")
    assert not (tmp_path / "insh_test.lib").exists()


# worker pool

class Clock:
    """Stands in for the time module: each sleep moves the time on by the seconds asked."""

    def __init__(self):
        self.ticks = 0
        self.now = 0.0

    def sleep(self, seconds):
        self.ticks += 1
        self.now = self.ticks * seconds

    def monotonic(self):
        return self.now


class Process:
    def __init__(self, pool, job, folder, polls, returncode, results, error):
        self.pool, self.job, self.folder = pool, job, folder
        self.polls, self.code, self.results, self.error = polls, returncode, results, error
        self.returncode = None
        self.asked = 0

    def poll(self):
        if self.returncode is None:
            self.asked += 1
            if self.asked < self.polls:
                return None
            if self.error is not None:
                (self.folder / "error.txt").write_text(self.error)
            if self.code == 0:
                results = [{"task": task, "result": 0} for task in self.job["tasks"]][:self.results]
                (self.folder / "result.json").write_text(json.dumps({"cell": self.job["cell"],
                                                                     "corner": self.job["corner"],
                                                                     "name": self.job["name"],
                                                                     "results": results}))
            self.returncode = self.code
            self.pool.log.append(("finish", self.job["name"]))
        return self.returncode

    def kill(self):
        self.pool.log.append(("kill", self.job["name"]))

    def wait(self):
        return self.returncode


class Pool:
    """Stands in for the worker processes. A job finishes at its polls'th poll with its return code, writing
    result.json with the first `results` of its tasks, and error.txt where an error is given."""

    def __init__(self, **behaviour):
        self.behaviour = behaviour
        self.log = []
        self.started = {}

    def __call__(self, job, folder):
        folder.mkdir(parents=True, exist_ok=True)
        self.log.append(("start", job["name"]))
        self.started[job["name"]] = job
        given = self.behaviour.get(job["name"], {})
        return Process(self, job, folder, given.get("polls", 1), given.get("returncode", 0),
                       given.get("results", len(job["tasks"])), given.get("error"))

    def running_at_most(self):
        running, most = 0, 0
        for event, _ in self.log:
            running += {"start": 1, "finish": -1, "kill": -1}[event]
            most = max(most, running)
        return most


def job(name, tasks=({"kind": "delay"},), cell_name="insh_test_dff"):
    return {"name": name, "cell": cell_name, "corner": "tt_025C_1v80", "netlist": str(NETLIST),
            "definition": DEFINITION, "tasks": [dict(task) for task in tasks]}


@pytest.fixture
def pool(monkeypatch):
    def start(**behaviour):
        fake = Pool(**behaviour)
        monkeypatch.setattr(library, "_start", fake)
        monkeypatch.setattr(library, "time", Clock())
        return fake
    return start


def test_results_in_job_order(pool, tmp_path):
    fake = pool(slow={"polls": 3}, quick={"polls": 1})
    results, seconds = library.run([job("slow"), job("quick")], tmp_path, 2)
    assert [result["name"] for result in results] == ["slow", "quick"]
    assert fake.log.index(("finish", "quick")) < fake.log.index(("finish", "slow"))
    assert (tmp_path / "tt_025C_1v80" / "insh_test_dff" / "slow" / "result.json").is_file()
    assert seconds == pytest.approx(0.6)
    # each job's own time, from its start to the poll that finds it done
    assert [result["job_seconds"] for result in results] == pytest.approx([0.6, 0.2])


def test_workers_limit(pool, tmp_path):
    fake = pool(first={"polls": 2}, second={"polls": 4}, third={"polls": 1})
    results, _ = library.run([job("first"), job("second"), job("third")], tmp_path, 2)
    assert len(results) == 3
    assert fake.running_at_most() == 2
    assert fake.log.index(("start", "third")) > fake.log.index(("finish", "first"))


def test_failure_stops_the_rest(pool, tmp_path):
    fake = pool(tables={"polls": 10}, setup={"polls": 2, "returncode": 1, "error": "NgspiceError: boom\n"})
    jobs = [job("tables"), job("setup"), job("hold_rise")]
    folder = tmp_path / "tt_025C_1v80" / "insh_test_dff" / "setup"
    with pytest.raises(CharacterisationError) as raised:
        library.run(jobs, tmp_path, 2)
    assert str(raised.value) == f"job {folder} failed: NgspiceError: boom"
    assert ("kill", "tables") in fake.log
    assert ("start", "hold_rise") not in fake.log


def test_failure_without_a_reason(pool, tmp_path):
    pool(setup={"returncode": 3})
    with pytest.raises(CharacterisationError, match="setup failed: exit status 3"):
        library.run([job("setup")], tmp_path, 1)


def test_fewer_results_than_tasks(pool, tmp_path):
    pool(setup={"results": 1})
    with pytest.raises(CharacterisationError, match="setup returned 1 of 2 tasks"):
        library.run([job("setup", [{"kind": "setup"}, {"kind": "setup"}])], tmp_path, 1)


def test_timeout(pool, tmp_path):
    # the pool looks every 0.2 s, so the 18000th look is at 3600.0 s and the next past the limit
    pool(slow={"polls": 18001})
    library.run([job("slow")], tmp_path, 1)
    fake = pool(slow={"polls": 18002})
    with pytest.raises(CharacterisationError, match=r"slow ran past 3600 s"):
        library.run([job("slow")], tmp_path, 1)
    assert fake.log == [("start", "slow"), ("kill", "slow")]


def test_failing_worker_through_the_pool(tmp_path):
    folder = tmp_path / "tt_025C_1v80" / "insh_test_dff" / "tables"
    folder.mkdir(parents=True)
    (folder / "error.txt").write_text("stale\n")
    (folder / "result.json").write_text("{}")
    planned = dict(job("tables"), netlist=str(tmp_path / "nosuch.spice"))
    with pytest.raises(CharacterisationError, match=f"job {folder} failed: FileNotFoundError: .*nosuch.spice"):
        library.run([planned], tmp_path, 1)
    assert not (folder / "result.json").exists()
    assert json.loads((folder / "job.json").read_text()) == planned


# worker process

def worker(folder, job_text, **environment):
    path = folder / "job.json"
    path.write_text(job_text)
    done = subprocess.run([sys.executable, "-m", "insh.char.worker", str(path)], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT), **environment), timeout=60)
    error = folder / "error.txt"
    return done, error.read_text() if error.is_file() else None


def test_worker_usage():
    done = subprocess.run([sys.executable, "-m", "insh.char.worker"], capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=60)
    assert done.returncode == 2
    assert "usage: python -m insh.char.worker JOB.json" in done.stderr


def test_worker_bad_json(tmp_path):
    done, error = worker(tmp_path, json.dumps(job("tables"))[:-1])
    assert done.returncode == 1
    assert error.startswith("JSONDecodeError: ")
    assert f"{tmp_path / 'job.json'}: JSONDecodeError" in done.stderr


@pytest.mark.parametrize("change, message", [
    ({"corner": "nokit_025C_1v80"},
     "NgspiceError: unknown corner 'nokit_025C_1v80'; known: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95"),
    ({"definition": {key: value for key, value in DEFINITION.items() if key != "state"}},
     "DefinitionError: insh_test_dff must have either a state or a pulse"),
])
def test_worker_garbled_job(tmp_path, change, message):
    done, error = worker(tmp_path, json.dumps(dict(job("tables"), **change)))
    assert done.returncode == 1
    assert error == message + "\n"
    assert not (tmp_path / "result.json").exists()


def test_worker_missing_netlist(tmp_path):
    # a missing file is a foreseen error, written without a traceback
    done, error = worker(tmp_path, json.dumps(dict(job("tables"), netlist="nosuch.spice")))
    assert done.returncode == 1
    assert error.splitlines() == ["FileNotFoundError: [Errno 2] No such file or directory: 'nosuch.spice'"]
    assert not (tmp_path / "result.json").exists()


# the kit's models take seconds to load, so the made-up models of the stub's one device stand in for them
MADE_UP_PDK = CASES / "pdk"


def test_worker_unknown_task_kind(tmp_path):
    fets = MADE_UP_PDK / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    text = json.dumps(job("tables", [{"kind": "nokind"}]))
    done, error = worker(tmp_path, text, PDK_ROOT=str(MADE_UP_PDK))
    assert done.returncode == 1
    assert error == "NgspiceError: unknown task kind 'nokind'\n"
    assert f"*@subckt insh_fet_n {fets}" in (tmp_path / "deck.sp").read_text().splitlines()


def test_worker_netlist_without_a_device_of_the_kit(tmp_path):
    done, error = worker(tmp_path, json.dumps(job("tables", [{"kind": "delay"}])))
    assert done.returncode == 1
    assert error.startswith("ModelError: no netlist names a device of ")
    assert not (tmp_path / "result.json").exists()


def test_worker_leakage_without_a_walk(tmp_path):
    done, error = worker(tmp_path, json.dumps(job("tables", [{"kind": "leakage"}])), PDK_ROOT=str(MADE_UP_PDK))
    assert done.returncode == 1
    assert error == 'NgspiceError: task {"kind": "leakage"}: the leakage states come before their walk\n'
    assert not (tmp_path / "result.json").exists()


def test_worker_unforeseen_error_has_a_traceback(tmp_path):
    # a delay task without its slew
    done, error = worker(tmp_path, json.dumps(job("tables", [{"kind": "delay", "load": 0.0005}])),
                         PDK_ROOT=str(MADE_UP_PDK))
    assert done.returncode == 1
    lines = error.rstrip().splitlines()
    assert lines[:2] == ["KeyError: 'slew'", "Traceback (most recent call last):"]
    assert lines[-1] == "KeyError: 'slew'"
    assert f"{tmp_path / 'job.json'}: KeyError" in done.stderr


# latches and pulse generators

LATCH_DEFINITION = json.loads((CASES / "insh_test_latch.json").read_text())
LATCH = cells.parse(LATCH_DEFINITION)
GENERATOR_DEFINITION = json.loads((CASES / "insh_test_pgen.json").read_text())
GENERATOR = cells.parse(GENERATOR_DEFINITION)
# the six states of enable, data and output that a latch can hold, in the order walked
LATCH_WALK = [(0, 0, 0), (0, 1, 0), (1, 1, 1), (0, 1, 1), (0, 0, 1), (1, 0, 0)]


def read_cell(tmp_path, lines, sizes, name):
    path = tmp_path / f"{name}.lib"
    path.write_text("\n".join(liberty.header("insh_test", CORNER, "pytest") + liberty.templates(sizes) + lines
                              + ["}", ""]))
    return liberty.find_cell(liberty.read(path), name)


def timings(group):
    return {str(entry["timing_type"]).strip('"'): entry for entry in group.get_groups("timing")}


def related(group):
    return str(group["related_pin"]).strip('"')


def latch_results(leakage=1.0):
    """Task results of the test latch on its planned grid: the delays and energies of gathered(), and a
    data-to-output arc 0.16 ns faster than the enable's."""
    clock_slews, data_slews = LATCH.slews("P"), LATCH.slews("D")
    constraint_clock, constraint_data = LATCH.constraint_slews("P"), LATCH.constraint_slews("D")

    def arc(base, slew, load):
        return {"cell_rise": (base + 0.1 * slew + 2 * load) * NS, "rise_transition": (0.03 + 5 * load) * NS,
                "cell_fall": (base - 0.05 + 0.1 * slew + 2 * load) * NS, "fall_transition": (0.02 + 5 * load) * NS}

    constraints = {kind: [item(kind, {"value": (base + 0.1 * slew_clock - 0.05 * slew_data) * NS, "runs": 9},
                               direction=direction, slew_clock=slew_clock, slew_data=slew_data)
                          for direction, base in (("rise", offset), ("fall", offset + 0.02))
                          for slew_clock in constraint_clock for slew_data in constraint_data]
                   for kind, offset in (("setup", 0.04), ("hold", -0.02))}
    walk = [{"clock": clock, "data": data, "stored": stored,
             "power": leakage * (10 + 4 * clock + 2 * data + stored) * 1e-9, "kept": True}
            for clock, data, stored in LATCH_WALK]
    return {
        "delay": [item("delay", {"q": arc(0.3, slew, load), "energy": energy(20e-15, 15e-15)}, slew=slew, load=load)
                  for slew in clock_slews for load in LOADS_PF],
        "transparent": [item("transparent", {"q": arc(0.14, slew, load), "energy": energy(25e-15, 18e-15)},
                             slew=slew, load=load) for slew in data_slews for load in LOADS_PF],
        "clock_energy": [item("clock_energy", {"0": energy(10e-15, 12e-15), "1": energy(14e-15, 16e-15)},
                              slew=slew) for slew in clock_slews],
        "data_energy": [item("data_energy", {"clock_low": energy(6e-15, 7e-15)}, slew=slew) for slew in data_slews],
        "capacitance": [item("capacitance", {"rise": 1.6e-15, "fall": 1.8e-15}, pin="D"),
                        item("capacitance", {"rise": 2.0e-15, "fall": 2.2e-15}, pin="P")],
        "leakage_walk": [item("leakage_walk", [])],
        **constraints,
        "pulse": [item("pulse", {"value": (0.2 + slew) * NS, "runs": 7}, level="high", slew=slew)
                  for slew in LATCH.pulse_slews("P")],
        "leakage": [item("leakage", walk)],
    }


def generator_results():
    """Task results of the test pulse generator on its planned grid. P's rise and fall take 0.02 ns and 5 ns
    for each pF, so they reach P's limit of 0.15 ns at 0.026 pF."""
    delays = [item("delay", {"p": {"cell_rise": (0.09 + 0.1 * slew + 2 * load) * NS,
                                   "rise_transition": (0.02 + 5 * load) * NS,
                                   "pulse_end": (0.29 + 0.1 * slew + 2 * load) * NS,
                                   "fall_transition": (0.02 + 5 * load) * NS, "width": 0.2 * NS},
                             "energy": energy(40e-15, 9e-15)}, slew=slew, load=load)
              for slew in GENERATOR.slews("CLK") for load in GENERATOR.loads()]
    walk = [{"clock": 0, "stored": 0, "power": 5e-9, "kept": True}, {"clock": 1, "stored": 0, "power": 7e-9,
                                                                      "kept": True}]
    return {"delay": delays, "capacitance": [item("capacitance", {"rise": 2.0e-15, "fall": 2.2e-15}, pin="CLK")],
            "leakage_walk": [item("leakage_walk", [])], "leakage": [item("leakage", walk)]}


def test_plan_latch():
    jobs = library.plan(LATCH, CORNER, NETLIST, LATCH_DEFINITION)
    assert [job["name"] for job in jobs] == ["tables", "constraints"]
    tables = jobs[0]["tasks"]
    assert [(task["slew"], task["load"]) for task in tables if task["kind"] == "transparent"] == \
        [(slew, load) for slew in LATCH.slews("D") for load in LOADS_PF]
    assert [(task["slew"], task["load"]) for task in tables if task["kind"] == "delay"] == \
        [(slew, load) for slew in (0.01, 0.0230506, 0.0531329, 0.122474, 0.15) for load in LOADS_PF]
    assert [task["slew"] for task in tables if task["kind"] == "clock_energy"] == list(LATCH.slews("P"))
    assert [task["pin"] for task in tables if task["kind"] == "capacitance"] == ["D", "P"]
    assert tables[-2:] == [{"kind": "leakage_walk"}, {"kind": "leakage"}]

    # without a long phase each constraint point is searched once, with no confirm
    constraints = jobs[1]["tasks"]
    assert len(constraints) == 4 * 9
    for index, (kind, direction) in enumerate(TABLES):
        table = constraints[9 * index:9 * (index + 1)]
        assert [(task["kind"], task["direction"]) for task in table] == [(kind, direction)] * 9
        assert [(task["slew_clock"], task["slew_data"]) for task in table] == \
            library.serpentine((0.01, 0.05, 0.15), (0.01, 0.1667, 0.5))
    assert [(task["kind"], task["level"], task["slew"]) for task in pulses(jobs)] == \
        [("pulse", "high", slew) for slew in (0.01, 0.05, 0.1, 0.15)]


def test_plan_latch_pulse_slews_without_their_own_points():
    data = copy.deepcopy(LATCH_DEFINITION)
    del data["characterisation"]["pulse_slews_ns"]
    jobs = library.plan(cells.parse(data), CORNER, NETLIST, data)
    assert [(task["level"], task["slew"]) for task in pulses(jobs)] == [("high", 0.01), ("high", 0.05),
                                                                         ("high", 0.15)]


def test_plan_generator():
    jobs = library.plan(GENERATOR, CORNER, NETLIST, GENERATOR_DEFINITION)
    assert [job["name"] for job in jobs] == ["tables"]
    assert all((job["cell"], job["definition"]) == ("insh_test_pgen", GENERATOR_DEFINITION) for job in jobs)
    tables = jobs[0]["tasks"]
    assert {task["kind"] for task in tables} == {"delay", "capacitance", "leakage_walk", "leakage"}
    delays = [(task["slew"], task["load"]) for task in tables if task["kind"] == "delay"]
    assert delays == [(slew, load) for slew in (0.01, 0.0230506, 0.0531329, 0.122474, 0.2)
                      for load in (0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.03)]
    assert tables[-3:] == [{"kind": "capacitance", "pin": "CLK"}, {"kind": "leakage_walk"}, {"kind": "leakage"}]


def test_latch_cell_lines_read_back(tmp_path):
    lines, sizes = library.cell_lines(LATCH, CORNER, latch_results(), 15.0144)
    assert sizes == {("delay", (5, 7)), ("delay", (6, 7)), ("power_output", (5, 7)), ("power_output", (6, 7)),
                     ("power_input", (5,)), ("power_input", (6,)), ("constraint", (3, 3)), ("pulse", (4,))}
    group = read_cell(tmp_path, lines, sizes, "insh_test_latch")
    assert group.get_groups("ff") == []
    state = group.get_group("latch")
    assert [str(name).strip('"') for name in state.args] == ["IQ", "IQN"]
    assert (str(state["data_in"]).strip('"'), str(state["enable"]).strip('"')) == ("D", "P")
    assert len(whens(group)) == 6
    assert whens(group)["P&D&Q"] == pytest.approx(17)
    assert group["cell_leakage_power"] == pytest.approx(77 / 6)

    enable = pin(group, "P")
    assert str(enable["clock"]).strip('"') == "true"
    pulse = timings(enable)["min_pulse_width"]
    assert pulse.get_groups("fall_constraint") == []
    assert pulse.get_group("rise_constraint").get_array("index_1")[0] == pytest.approx([0.01, 0.05, 0.1, 0.15])
    assert pulse.get_group("rise_constraint").get_array("values")[0] == pytest.approx([0.21, 0.25, 0.3, 0.35])

    data = pin(group, "D")
    constraints = timings(data)
    assert set(constraints) == {"setup_falling", "hold_falling"}
    assert {related(entry) for entry in constraints.values()} == {"P"}
    assert constraints["setup_falling"].get_group("rise_constraint").get_array("values")[0] == \
        pytest.approx([0.0405, 0.032665, 0.016])
    assert constraints["hold_falling"].get_group("fall_constraint").get_array("index_1")[0] == \
        pytest.approx([0.01, 0.05, 0.15])
    # with the enable high the data's energy belongs to the data-to-output arc
    assert [str(entry["when"]).strip('"') for entry in data.get_groups("internal_power")] == ["!P"]

    output = pin(group, "Q")
    arcs = timings(output)
    assert set(arcs) == {"rising_edge", "combinational"}
    assert related(arcs["rising_edge"]) == "P"
    assert related(arcs["combinational"]) == "D"
    assert str(arcs["combinational"]["timing_sense"]).strip('"') == "positive_unate"
    transparent = arcs["combinational"].get_group("cell_rise")
    assert transparent.get_array("index_1")[0] == pytest.approx([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311,
                                                                 0.5])
    assert transparent.get_array("values")[0][0] == pytest.approx(0.142)
    assert arcs["rising_edge"].get_group("cell_rise").get_array("values")[0][0] == pytest.approx(0.302)
    assert sorted(related(entry) for entry in output.get_groups("internal_power")) == ["D", "P"]


def test_latch_transparent_energy_by_hand(tmp_path):
    # D to Q at a slew of 0.0531329 ns and a load of 9.0016 fF, under 1283.33 nW of static leakage:
    #   event      rise 60 fJ, fall 30 fJ, window 2.5 ns, so leakage 3.208333 fJ
    #   own        rise 6 fJ and fall 7 fJ with the enable low, over 1.8 ns, less 2.31 fJ of leakage
    #   load       9.0016 fF * 1.8 V * 1.8 V = 29.165184 fJ, on the rise only
    #   rise       60 - 3.208333 - 3.69 - 29.165184 = 23.936483 fJ
    #   fall       30 - 3.208333 - 4.69 = 22.101667 fJ
    results = latch_results(leakage=100.0)
    point = next(entry for entry in results["transparent"] if entry["task"] == {
        "kind": "transparent", "slew": 0.0531329, "load": 0.0090016})
    point["result"]["energy"] = energy(60e-15, 30e-15, 2.5 * NS)
    lines, sizes = library.cell_lines(LATCH, CORNER, results, 15.0144)
    output = pin(read_cell(tmp_path, lines, sizes, "insh_test_latch"), "Q")
    power = next(entry for entry in output.get_groups("internal_power") if related(entry) == "D")
    assert power.get_group("rise_power").get_array("values")[2][3] == pytest.approx(0.0239365, abs=1e-7)
    assert power.get_group("fall_power").get_array("values")[2][3] == pytest.approx(0.0221017, abs=1e-7)


def test_latch_without_data_to_output_points():
    results = latch_results()
    del results["transparent"]
    with pytest.raises(CharacterisationError, match="no data-to-output points"):
        library.cell_lines(LATCH, CORNER, results, 15.0144)


def test_latch_without_a_high_pulse_width():
    results = latch_results()
    del results["pulse"]
    with pytest.raises(CharacterisationError, match="no high pulse width"):
        library.cell_lines(LATCH, CORNER, results, 15.0144)


def test_generator_cell_lines_read_back(tmp_path):
    lines, sizes = library.cell_lines(GENERATOR, CORNER, generator_results(), 9.3840)
    assert sizes == {("delay", (5, 6)), ("power_output", (5, 6)), ("power_input", (5,)), ("pulse", (5,))}
    group = read_cell(tmp_path, lines, sizes, "insh_test_pgen")
    assert group.get_groups("ff") == [] and group.get_groups("latch") == []
    assert whens(group) == {"!CLK": pytest.approx(5), "CLK": pytest.approx(7)}
    assert group["cell_leakage_power"] == pytest.approx(6)

    clock = pin(group, "CLK")
    assert str(clock["clock"]).strip('"') == "true"
    assert clock["capacitance"] == pytest.approx(0.0021)
    assert clock["max_transition"] == pytest.approx(0.2)
    # each phase of CLK outlasts the pulse at the largest load: 0.29 + 0.1 * slew + 2 * 0.03 ns
    phases = clock.get_group("timing")
    assert str(phases["timing_type"]).strip('"') == "min_pulse_width"
    for name in ("rise_constraint", "fall_constraint"):
        assert phases.get_group(name).get_array("values")[0] == pytest.approx(
            [0.35 + 0.1 * slew for slew in (0.01, 0.0230506, 0.0531329, 0.122474, 0.2)])
    assert clock.get_group("internal_power").get_groups("rise_power") == []

    output = pin(group, "P")
    assert output.get("function") is None
    assert output["max_transition"] == pytest.approx(0.15)
    assert output["max_capacitance"] == pytest.approx(0.026)
    arcs = {str(entry["timing_type"]).strip('"'): entry for entry in output.get_groups("timing")}
    assert sorted(arcs) == ["combinational_fall", "combinational_rise"]
    end = arcs["combinational_fall"]
    assert str(end["timing_sense"]).strip('"') == "negative_unate" and related(end) == "CLK"
    assert end.get_groups("cell_rise") == [] and end.get_groups("rise_transition") == []
    assert end.get_group("cell_fall").get_array("values")[4][5] == pytest.approx(0.37)
    assert end.get_group("fall_transition").get_array("values")[4][5] == pytest.approx(0.17)
    arc = arcs["combinational_rise"]
    assert str(arc["timing_type"]).strip('"') == "combinational_rise"
    assert str(arc["timing_sense"]).strip('"') == "positive_unate"
    assert related(arc) == "CLK"
    assert arc.get_groups("cell_fall") == [] and arc.get_groups("fall_transition") == []
    cell_rise = arc.get_group("cell_rise")
    assert cell_rise.get_array("index_1")[0] == pytest.approx([0.01, 0.0230506, 0.0531329, 0.122474, 0.2])
    assert cell_rise.get_array("index_2")[0] == pytest.approx([0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923,
                                                               0.03])
    assert cell_rise.get_array("values")[4][5] == pytest.approx(0.17)
    assert output.get_group("internal_power").get_groups("fall_power") == []


def test_generator_energy_by_hand(tmp_path):
    # under 6 nW of leakage, a 2.5 ns window loses 0.015 fJ and a 1.8 ns one 0.0108 fJ:
    #   P rise   60 fJ at 9.0016 fF, less 29.165184 fJ of load, so 60 - 0.015 - 29.165184 = 30.819816 fJ
    #   CLK fall 12 fJ at the lightest load, so 11.985 fJ; the 30 fJ at 9.0016 fF is not read
    #   CLK fall 9 fJ over 1.8 ns at the other slews, so 8.9892 fJ
    results = generator_results()
    points = {(entry["task"]["slew"], entry["task"]["load"]): entry for entry in results["delay"]}
    points[(0.0531329, 0.0090016)]["result"]["energy"] = energy(60e-15, 30e-15, 2.5 * NS)
    points[(0.0531329, 0.0005)]["result"]["energy"] = energy(40e-15, 12e-15, 2.5 * NS)
    lines, sizes = library.cell_lines(GENERATOR, CORNER, results, 9.3840)
    group = read_cell(tmp_path, lines, sizes, "insh_test_pgen")
    rise = pin(group, "P").get_group("internal_power").get_group("rise_power").get_array("values")
    assert rise[2][3] == pytest.approx(0.0308198, abs=1e-7)
    fall = pin(group, "CLK").get_group("internal_power").get_group("fall_power").get_array("values")[0]
    assert fall[2] == pytest.approx(0.011985, abs=1e-7)
    assert fall[0] == pytest.approx(0.0089892, abs=1e-7)


def test_generator_missing_delay_point():
    results = generator_results()
    results["delay"] = without(results["delay"], slew=0.2, load=0.03)
    with pytest.raises(CharacterisationError, match=r"table lacks points \[\(0.2, 0.03\)\]"):
        library.cell_lines(GENERATOR, CORNER, results, 9.3840)


def test_generator_point_past_the_largest_load():
    results = generator_results()
    results["delay"].append(item("delay", results["delay"][0]["result"], slew=0.01, load=0.0618331))
    with pytest.raises(CharacterisationError, match=re.escape("unplanned points [(0.01, 0.0618331)]")):
        library.cell_lines(GENERATOR, CORNER, results, 9.3840)
