import copy
import importlib.util
import json
import math

import pytest

from insh.char import cell as cells
from insh.char.cell import CONSTRAINT_SLEWS_NS, SLEWS_NS, DefinitionError

DEFINITION = {
    "name": "insh_test_dff",
    "description": "Test flip-flop.",
    "equivalent": "sky130_fd_sc_hd__dfxtp_1",
    "ports": [
        {"name": "D", "direction": "input", "use": "signal", "max_transition_ns": 0.5},
        {"name": "CLK", "direction": "input", "use": "clock"},
        {"name": "VGND", "direction": "inout", "use": "ground"},
        {"name": "VPWR", "direction": "inout", "use": "power"},
        {"name": "Q", "direction": "output", "use": "signal"},
    ],
    "function": {"Q": "IQ"},
    "state": {"kind": "ff", "variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D"},
    "characterisation": {"settled": {"1": {"X": 0}, "0": {"Y": 0, "Z": 1}}, "long_phase_ns": 1000},
}


def definition(**changes):
    data = copy.deepcopy(DEFINITION)
    data.update(changes)
    return data


def with_port(index, **changes):
    data = definition()
    data["ports"][index].update(changes)
    return data


def write(root, name, text):
    folder = root / "cells" / name
    folder.mkdir(parents=True)
    (folder / "definition.json").write_text(text)


# the project's flip-flop

def test_real_definition():
    cell = cells.load("insh_tspc_dff_1")
    assert cell.name == "insh_tspc_dff_1"
    assert cell.equivalent == "sky130_fd_sc_hd__dfxtp_1"
    assert cell.inputs == ["D", "CLK"]
    assert cell.outputs == ["Q"]
    assert cell.clock == "CLK"
    assert cell.data == ["D"]
    assert cell.function == {"Q": "IQ"}
    assert cell.port("VPWR").direction == "inout"

    path = cells.ROOT / "cells" / "insh_tspc_dff_1" / "definition.json"
    assert cells.parse(json.loads(path.read_text()), str(path)) == cell


# parse

def test_parse():
    cell = cells.parse(definition())
    assert cell.inputs == ["D", "CLK"]
    assert cell.outputs == ["Q"]
    assert cell.clock == "CLK"
    assert cell.data == ["D"]
    assert cell.port("D").max_transition_ns == 0.5
    assert cell.port("CLK").max_transition_ns is None
    assert cell.settled == {1: {"X": 0}, 0: {"Y": 0, "Z": 1}}
    assert cell.long_phase_ns == 1000.0


def test_power_input_is_no_signal():
    data = definition()
    data["ports"].append({"name": "VPB", "direction": "input", "use": "power"})
    assert cells.parse(data).inputs == ["D", "CLK"]


def test_no_characterisation():
    data = definition()
    del data["characterisation"]
    cell = cells.parse(data)
    assert cell.settled == {}
    assert cell.long_phase_ns == 0.0


@pytest.mark.parametrize("key", ["name", "description", "ports", "function"])
def test_missing_key(key):
    data = definition()
    del data[key]
    with pytest.raises(DefinitionError, match=f"has no '{key}'"):
        cells.parse(data)


@pytest.mark.parametrize("key", ["name", "direction", "use"])
def test_missing_port_key(key):
    data = definition()
    del data["ports"][4][key]
    with pytest.raises(DefinitionError, match=f"port has no '{key}'"):
        cells.parse(data)


@pytest.mark.parametrize("direction", ["in", "Input", "", None])
def test_wrong_direction(direction):
    with pytest.raises(DefinitionError, match="has direction"):
        cells.parse(with_port(0, direction=direction))


@pytest.mark.parametrize("limit", [1.5, 1.0, 0.001])
def test_max_transition_inside_the_grid(limit):
    assert cells.parse(with_port(1, max_transition_ns=limit)).port("CLK").max_transition_ns == limit


@pytest.mark.parametrize("limit", [1.5001, 2.0, 0, -0.1])
def test_max_transition_outside_the_grid(limit):
    with pytest.raises(DefinitionError, match="outside the grid"):
        cells.parse(with_port(1, max_transition_ns=limit))


@pytest.mark.parametrize("level", ["2", "high", "", "01"])
def test_settled_level(level):
    data = definition()
    data["characterisation"]["settled"][level] = {"X": 1}
    with pytest.raises(DefinitionError, match="settled level"):
        cells.parse(data)


@pytest.mark.parametrize("rail", [2, "0", -1, None])
def test_settled_rail(rail):
    data = definition()
    data["characterisation"]["settled"]["0"]["Y"] = rail
    with pytest.raises(DefinitionError, match="settled rail"):
        cells.parse(data)


def test_state_kind():
    with pytest.raises(DefinitionError, match="state kind 'flop'"):
        cells.parse(definition(state={**DEFINITION["state"], "kind": "flop"}))
    data = definition()
    del data["state"]["kind"]
    with pytest.raises(DefinitionError, match="state kind None"):
        cells.parse(data)


def test_function_of_an_input():
    with pytest.raises(DefinitionError, match="function of D, which is no output"):
        cells.parse(definition(function={"Q": "IQ", "D": "IQN"}))


def test_clock_not_an_input():
    with pytest.raises(DefinitionError, match="clock Q is no input"):
        cells.parse(definition(state={**DEFINITION["state"], "clocked_on": "Q"}))
    with pytest.raises(DefinitionError, match="clock VPWR is no input"):
        cells.parse(definition(state={**DEFINITION["state"], "clocked_on": "VPWR"}))


def test_unknown_port():
    with pytest.raises(DefinitionError, match="insh_test_dff has no port E"):
        cells.parse(definition()).port("E")


# load

def test_load(tmp_path):
    write(tmp_path, "insh_test_dff", json.dumps(DEFINITION))
    assert cells.load("insh_test_dff", root=tmp_path) == cells.parse(DEFINITION)


def test_load_garbled(tmp_path):
    write(tmp_path, "insh_test_dff", json.dumps(DEFINITION)[:-20])
    with pytest.raises(DefinitionError, match="is not JSON"):
        cells.load("insh_test_dff", root=tmp_path)


def test_load_empty(tmp_path):
    write(tmp_path, "insh_test_dff", "")
    with pytest.raises(DefinitionError, match="is not JSON"):
        cells.load("insh_test_dff", root=tmp_path)


def test_load_missing(tmp_path):
    with pytest.raises(DefinitionError, match="no definition at"):
        cells.load("insh_test_dff", root=tmp_path)


def test_load_names_the_file(tmp_path):
    data = definition()
    del data["description"]
    write(tmp_path, "insh_test_dff", json.dumps(data))
    with pytest.raises(DefinitionError, match="insh_test_dff/definition.json has no 'description'"):
        cells.load("insh_test_dff", root=tmp_path)


# slews

def test_slews_without_a_limit():
    assert cells.parse(definition()).slews("CLK") == SLEWS_NS


def test_slews_cut_between_grid_points():
    assert cells.parse(definition()).slews("D") == (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.5)


def test_slews_cut_just_past_a_grid_point():
    cell = cells.parse(with_port(0, max_transition_ns=0.2824))
    assert cell.slews("D") == (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.2824)


def test_slews_cut_on_a_grid_point():
    assert cells.parse(with_port(0, max_transition_ns=0.282311)).slews("D") == SLEWS_NS[:5]
    assert cells.parse(with_port(0, max_transition_ns=1.5)).slews("D") == SLEWS_NS


def test_slews_cut_below_the_grid():
    assert cells.parse(with_port(0, max_transition_ns=0.005)).slews("D") == (0.005,)


def test_slews_of_an_unknown_pin():
    with pytest.raises(DefinitionError, match="has no port E"):
        cells.parse(definition()).slews("E")


def test_constraint_slews():
    cell = cells.parse(with_port(0, max_transition_ns=0.6))
    assert cell.constraint_slews("D") == (0.01, 0.2, 0.6)
    assert cell.constraint_slews("CLK") == CONSTRAINT_SLEWS_NS
    assert cells.parse(with_port(0, max_transition_ns=1.5)).constraint_slews("D") == CONSTRAINT_SLEWS_NS


# latches and pulse generators

CASES = cells.ROOT / "tests" / "cases" / "char"
LATCH = json.loads((CASES / "insh_test_latch.json").read_text())
GENERATOR = json.loads((CASES / "insh_test_pgen.json").read_text())


def latch_definition(**changes):
    data = copy.deepcopy(LATCH)
    data.update(changes)
    return data


def generator_definition(**pulse):
    data = copy.deepcopy(GENERATOR)
    data["pulse"].update(pulse)
    return data


def test_kinds():
    assert cells.parse(definition()).kind == "ff"
    assert cells.parse(latch_definition()).kind == "latch"
    assert cells.parse(generator_definition()).kind == "pulse"


def test_parse_latch():
    cell = cells.parse(latch_definition())
    assert (cell.clock, cell.data, cell.inputs, cell.outputs) == ("P", ["D"], ["D", "P"], ["Q"])
    assert cell.state["enable"] == "P"
    assert cell.pulse is None
    assert cell.pulse_slews("P") == (0.01, 0.05, 0.1, 0.15)
    assert cell.slews("P") == (0.01, 0.0230506, 0.0531329, 0.122474, 0.15)
    assert cell.loads() == cells.LOADS_PF


def test_latch_pulse_slews_default_to_the_constraint_index():
    data = latch_definition()
    del data["characterisation"]["pulse_slews_ns"]
    cell = cells.parse(data)
    assert cell.pulse_slews_ns is None
    assert cell.pulse_slews("P") == cell.constraint_slews("P") == (0.01, 0.05, 0.15)


def test_parse_generator():
    cell = cells.parse(generator_definition())
    assert (cell.clock, cell.data, cell.inputs, cell.outputs) == ("CLK", [], ["CLK"], ["P"])
    assert cell.state is None
    assert cell.function == {}
    assert cell.slews("CLK") == (0.01, 0.0230506, 0.0531329, 0.122474, 0.2)


def test_generator_loads_stop_at_the_largest_load():
    assert cells.parse(generator_definition()).loads() == (0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.03)
    assert cells.parse(generator_definition(max_load_pf=0.0090016)).loads() == cells.LOADS_PF[:4]
    assert cells.parse(generator_definition(max_load_pf=0.1620583)).loads() == cells.LOADS_PF
    assert cells.parse(generator_definition(max_load_pf=0.0006)).loads() == (0.0005, 0.0006)
    data = generator_definition()
    del data["pulse"]["max_load_pf"]
    assert cells.parse(data).loads() == cells.LOADS_PF


@pytest.mark.parametrize("key", ["variables", "enable", "data_in"])
def test_latch_without_a_state_key(key):
    data = latch_definition()
    del data["state"][key]
    with pytest.raises(DefinitionError, match=f"state has no '{key}'"):
        cells.parse(data)


def test_latch_enable_not_an_input():
    with pytest.raises(DefinitionError, match="clock Q is no input"):
        cells.parse(latch_definition(state={**LATCH["state"], "enable": "Q"}))


def test_state_and_pulse():
    with pytest.raises(DefinitionError, match="definition must have either a state or a pulse"):
        cells.parse(latch_definition(pulse=GENERATOR["pulse"]))
    data = latch_definition()
    del data["state"]
    with pytest.raises(DefinitionError, match="definition must have either a state or a pulse"):
        cells.parse(data)


@pytest.mark.parametrize("key", ["input", "output"])
def test_pulse_without_a_key(key):
    data = generator_definition()
    del data["pulse"][key]
    with pytest.raises(DefinitionError, match=f"pulse has no '{key}'"):
        cells.parse(data)


def test_pulse_pins():
    with pytest.raises(DefinitionError, match="clock P is no input"):
        cells.parse(generator_definition(input="P"))
    with pytest.raises(DefinitionError, match="pulse output CLK is no output"):
        cells.parse(generator_definition(output="CLK"))


@pytest.mark.parametrize("limit", [0.0005, 0.0004, 0, -0.03, 0.1620584, 0.2])
def test_max_load_outside_the_grid(limit):
    with pytest.raises(DefinitionError, match=f"max_load_pf {limit} is outside the grid"):
        cells.parse(generator_definition(max_load_pf=limit))


@pytest.mark.parametrize("points", [
    [0.01, 0.05, 0.1],
    [0.01, 0.05, 0.15, 0.2],
    [0.05, 0.01, 0.15],
    [0.01, 0.01, 0.15],
    [0, 0.05, 0.15],
])
def test_pulse_slews_must_rise_to_the_limit(points):
    data = latch_definition()
    data["characterisation"]["pulse_slews_ns"] = points
    with pytest.raises(DefinitionError, match=r"pulse_slews_ns .* must rise and end at the clock's limit 0.15"):
        cells.parse(data)


def test_pulse_slews_without_a_clock_limit():
    data = latch_definition()
    del data["ports"][1]["max_transition_ns"]
    data["characterisation"]["pulse_slews_ns"] = [0.01, 0.5, 1.5]
    assert cells.parse(data).pulse_slews("P") == (0.01, 0.5, 1.5)
    data["characterisation"]["pulse_slews_ns"] = [0.01, 0.5]
    with pytest.raises(DefinitionError, match="end at the clock's limit 1.5"):
        cells.parse(data)


def test_empty_pulse_slews():
    data = latch_definition()
    data["characterisation"]["pulse_slews_ns"] = []
    with pytest.raises(DefinitionError, match="pulse_slews_ns"):
        cells.parse(data)


def test_real_latch_and_generator():
    latch = cells.load("insh_plat_1")
    assert (latch.kind, latch.clock, latch.data, latch.outputs) == ("latch", "P", ["D"], ["Q"])
    assert latch.pulse_slews("P")[-1] == latch.port("P").max_transition_ns
    generator = cells.load("insh_pgen_1")
    assert (generator.kind, generator.clock, generator.data, generator.outputs) == ("pulse", "CLK", [], ["P"])
    assert generator.loads()[-1] == generator.pulse["max_load_pf"]


# points of the grid

def with_points(points, data=None):
    data = copy.deepcopy(data or DEFINITION)
    data.setdefault("characterisation", {})["points"] = points
    return data


def test_points_restrict_each_index_in_its_order():
    cell = cells.parse(with_points({"slews_ns": {"CLK": [1.5, 0.01, 0.122474], "D": [0.5, 0.0230506]},
                                    "constraint_slews_ns": {"CLK": [1.5, 0.01], "D": [0.1667]},
                                    "loads_pf": [0.1620583, 0.0005], "pulse_slews_ns": [1.5, 0.5]}))
    assert cell.slews("CLK") == (0.01, 0.122474, 1.5)
    assert cell.slews("D") == (0.0230506, 0.5)
    assert cell.constraint_slews("CLK") == (0.01, 1.5)
    assert cell.constraint_slews("D") == (0.1667,)
    assert cell.loads() == (0.0005, 0.1620583)
    assert cell.pulse_slews("CLK") == (0.5, 1.5)


def test_points_of_one_pin_leave_the_other_whole():
    cell = cells.parse(with_points({"slews_ns": {"D": [0.5]}, "constraint_slews_ns": {"CLK": [0.5]}}))
    assert cell.slews("CLK") == SLEWS_NS
    assert cell.slews("D") == (0.5,)
    assert cell.constraint_slews("CLK") == (0.5,)
    assert cell.constraint_slews("D") == (0.01, 0.1667, 0.5)
    assert cell.loads() == cells.LOADS_PF
    assert cell.pulse_slews("CLK") == CONSTRAINT_SLEWS_NS


def test_points_match_within_a_millionth():
    cell = cells.parse(with_points({"loads_pf": [0.1620583 * (1 + 0.9e-6)]}))
    assert cell.loads() == (0.1620583,)
    with pytest.raises(DefinitionError, match="lie off the index"):
        cells.parse(with_points({"loads_pf": [0.1620583 * (1 + 1.1e-6)]}))


def test_points_of_a_latch_and_a_generator():
    latch = cells.parse(with_points({"pulse_slews_ns": [0.15, 0.05], "slews_ns": {"P": [0.15]}}, LATCH))
    assert latch.pulse_slews("P") == (0.05, 0.15)
    assert latch.slews("P") == (0.15,)
    generator = cells.parse(with_points({"loads_pf": [0.03, 0.0005]}, GENERATOR))
    assert generator.loads() == (0.0005, 0.03)


@pytest.mark.parametrize("points, message", [
    # off the index, just past a pin's limit and off its own index
    ({"slews_ns": {"D": [0.650743]}}, r"points slews_ns D \[0.650743\] lie off the index"),
    ({"slews_ns": {"D": [0.01, 0.3]}}, r"points slews_ns D \[0.3\] lie off the index"),
    ({"constraint_slews_ns": {"D": [1.5]}}, r"points constraint_slews_ns D \[1.5\] lie off"),
    ({"constraint_slews_ns": {"CLK": [0.1667]}}, r"points constraint_slews_ns CLK \[0.1667\] lie off"),
    ({"loads_pf": [0.001]}, r"points loads_pf  \[0.001\] lie off the index"),
    ({"pulse_slews_ns": [0.122474]}, r"points pulse_slews_ns  \[0.122474\] lie off the index"),
    # unknown kinds and pins
    ({"slews": {"D": [0.5]}}, "points must be a table of slews_ns, constraint_slews_ns, loads_pf, pulse_slews_ns"),
    ([0.5], "points must be a table of"),
    ({"slews_ns": {"Q": [0.01]}}, "points slews_ns names Q, which is no input"),
    ({"slews_ns": {"VPWR": [0.01]}}, "points slews_ns names VPWR, which is no input"),
    ({"constraint_slews_ns": {"E": [0.01]}}, "points constraint_slews_ns names E, which is no input"),
    ({"slews_ns": [0.01]}, "points slews_ns must name pins"),
    # empty or not a list
    ({"slews_ns": {"D": []}}, "points slews_ns D must list at least one value"),
    ({"loads_pf": []}, "points loads_pf  must list at least one value"),
    ({"loads_pf": 0.0005}, "points loads_pf  must list at least one value"),
    ({"pulse_slews_ns": {"CLK": [0.01]}}, "points pulse_slews_ns  must list at least one value"),
])
def test_points_garbled(points, message):
    with pytest.raises(DefinitionError, match=message):
        cells.parse(with_points(points))


def test_points_off_a_generator_index():
    with pytest.raises(DefinitionError, match=r"points loads_pf  \[0.0618331\] lie off the index"):
        cells.parse(with_points({"loads_pf": [0.0618331]}, GENERATOR))


# the points that the comparison and the datasheets read

def script(name):
    spec = importlib.util.spec_from_file_location(name, cells.ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def kit_cell(name):
    path = cells.ROOT / "kit" / f"{name}.json"
    return cells.parse(json.loads(path.read_text()), str(path))


def on(index, value):
    return any(math.isclose(value, point, rel_tol=1e-6) for point in index)


def test_kit_cells_parse():
    assert sorted(path.stem for path in (cells.ROOT / "kit").glob("*.json")) == \
        ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"]
    for path in (cells.ROOT / "kit").glob("*.json"):
        assert kit_cell(path.stem).points


def test_kit_comparison_reads_the_kit_cells_points():
    compare_kit = script("compare_kit")
    cell = kit_cell(compare_kit.CELL)
    read = []
    for quantity in compare_kit.QUANTITIES:
        point = quantity.point
        if not point:
            continue
        if quantity.timing_type in ("setup_rising", "hold_rising"):
            indexes = [cell.constraint_slews("CLK"), cell.constraint_slews("D")]
        elif quantity.timing_type == "min_pulse_width":
            indexes = [cell.pulse_slews("CLK")]
        elif quantity.pin == "Q":
            indexes = [cell.slews("CLK"), cell.loads()]
        else:
            indexes = [cell.slews(quantity.pin)]
        assert len(indexes) == len(point), quantity.name
        read.append(quantity.name)
        assert all(on(index, value) for index, value in zip(indexes, point)), quantity.name
    assert len(read) == 13


@pytest.mark.parametrize("name", ["insh_tspc_dff_1", "insh_plat_1"])
def test_datasheet_reads_the_kit_cells_points(name):
    datasheet = script("datasheet")
    ours = cells.load(name)
    cell = kit_cell(ours.equivalent)
    assert cell.kind == ours.kind
    clock, data = cell.clock, cell.data[0]
    assert on(cell.slews(clock), datasheet.DELAY_POINT[0])
    assert on(cell.loads(), datasheet.DELAY_POINT[1])
    if ours.kind == "ff":
        assert on(cell.constraint_slews(clock), datasheet.CONSTRAINT_POINT[0])
        assert on(cell.constraint_slews(data), datasheet.CONSTRAINT_POINT[1])
        assert on(cell.pulse_slews(clock), datasheet.PULSE_POINT[0])
        return
    # the latch page reads data to output at the delay point, setup and hold at the middle of the library latch's
    # own constraint index, and the pulse width at each of its slews
    assert name == datasheet.LATCH
    assert on(cell.slews(data), datasheet.DELAY_POINT[0])
    enable_index, data_index = ours.constraint_slews(ours.clock), ours.constraint_slews(ours.data[0])
    assert on(cell.constraint_slews(clock), enable_index[len(enable_index) // 2])
    assert on(cell.constraint_slews(data), data_index[len(data_index) // 2])
    assert all(on(cell.pulse_slews(clock), slew) for slew in ours.pulse_slews(ours.clock))
