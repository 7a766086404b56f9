"""The Verilog model of a cell, written from its definition.json and its Liberty files."""

import argparse
import json
import re
import shlex
import sys
from pathlib import Path

import numpy

from insh import ngspice
from insh.char import liberty

ROOT = Path(__file__).resolve().parents[1]

# table point of every specify number
TRANSITION_NS = 0.1
LOAD_FF = 3.4

# a pulse generator's model gives the pulse of this corner
TYPICAL_CORNER = "tt_025C_1v80"

TIME_UNITS_NS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}
LOAD_UNITS_FF = {"pf": 1000.0, "ff": 1.0}
TRANSITIONS = {"input_net_transition", "related_pin_transition", "constrained_pin_transition"}
LOADS = {"total_output_net_capacitance"}

# xor is left out, because Liberty binds it tighter than an AND and Verilog looser
OPERATORS = {"!": "~", "*": "&", "&": "&", "+": "|", "|": "|", "(": "(", ")": ")"}
BINARY = {"&", "|"}
SUPPLIES = {"power", "ground"}


class ModelError(Exception):
    pass


def text(value):
    return str(value).strip('"')


# liberty expressions

def expression(written, names, where):
    """A Liberty function of the given names, in Verilog."""
    tokens = []
    for token in re.findall(r"[A-Za-z_]\w*|\d+|\S", written):
        if token in OPERATORS:
            word = OPERATORS[token]
        elif token in names:
            word = token
        elif token in ("0", "1"):
            word = f"1'b{token}"
        else:
            raise ModelError(f"{where}: {token!r} in {written!r} is neither a known name nor an operator")

        # juxtaposition is an AND in Liberty
        if tokens and tokens[-1] not in BINARY | {"~", "("} and word not in BINARY | {")"}:
            tokens.append("&")
        tokens.append(word)

    if not tokens:
        raise ModelError(f"{where}: the function is empty")
    return "".join(f" {token} " if token in BINARY else token for token in tokens)


# liberty tables

class Library:
    def __init__(self, path, cell):
        self.path = path
        self.group = liberty.read(path)
        try:
            self.cell = liberty.find_cell(self.group, cell)
        except ngspice.NgspiceError as error:
            raise ModelError(f"{path}: {error}") from None
        self.cell_name = cell
        self.corner = text(self.group.get("default_operating_conditions") or self.group.args[0])

        unit = text(self.group.get("time_unit", "1ns"))
        if unit not in TIME_UNITS_NS:
            raise ModelError(f"{path}: time_unit {unit} is not one of {', '.join(TIME_UNITS_NS)}")
        self.time_ns = TIME_UNITS_NS[unit]
        scale, name = self.group.get("capacitive_load_unit", [1.0, "pf"])
        if text(name).lower() not in LOAD_UNITS_FF:
            raise ModelError(f"{path}: capacitive_load_unit {text(name)} is neither pf nor ff")
        self.load_ff = float(scale) * LOAD_UNITS_FF[text(name).lower()]

        self.templates = {text(template.args[0]): template for template in self.group.get_groups("lu_table_template")}

    def arc(self, pin, related, kind, sense=None):
        for group in self.cell.get_groups("pin"):
            if text(group.args[0]) != pin:
                continue
            for timing in group.get_groups("timing"):
                if text(timing.get("timing_type", "")) == kind and text(timing.get("related_pin", "")) == related \
                        and (sense is None or text(timing.get("timing_sense", "")) == sense):
                    return timing
        kind = f"{sense} {kind}" if sense else kind
        raise ModelError(f"{self.path}: {self.cell_name} has no {kind} arc of {pin} from {related}")

    def value(self, timing, table, where):
        """The table's value in ns at the index nearest TRANSITION_NS or LOAD_FF on each axis."""
        found = timing.get_groups(table)
        if not found:
            raise ModelError(f"{self.path}: {where} has no {table}")
        group = found[0]
        template = self.templates.get(text(group.args[0]))
        if template is None:
            raise ModelError(f"{self.path}: {where} {table} names no template of the library")

        positions, shape = [], []
        for axis in (1, 2, 3):
            variable = template.get(f"variable_{axis}")
            if variable is None:
                break
            variable = text(variable)
            if variable in TRANSITIONS:
                target = TRANSITION_NS / self.time_ns
            elif variable in LOADS:
                target = LOAD_FF / self.load_ff
            else:
                raise ModelError(f"{self.path}: {where} {table} varies with {variable}, which has no chosen point")
            index = group.get_array(f"index_{axis}").ravel()
            positions.append(int(numpy.argmin(numpy.abs(index - target))))
            shape.append(len(index))

        values = group.get_array("values")
        if values.size != numpy.prod(shape):
            raise ModelError(f"{self.path}: {where} {table} holds {values.size} values for indexes of {shape}")
        return float(values.reshape(shape)[tuple(positions)]) * self.time_ns


# model

def ports_of(definition):
    lines = []
    ports = definition["ports"]
    for number, port in enumerate(ports):
        supply = port["use"] in SUPPLIES
        later = ports[number + 1:]
        direction = "input" if supply else port["direction"]
        line = f"    {direction:<6} wire {port['name']}"
        signal_later = any(other["use"] not in SUPPLIES for other in later)

        # a run of supplies after the last signal carries the comma that the signal could not
        if supply and not signal_later and number and ports[number - 1]["use"] not in SUPPLIES:
            line = "  , " + line.lstrip()
        if later if supply else signal_later:
            line += ","

        if supply and (not number or ports[number - 1]["use"] not in SUPPLIES):
            lines.append("`ifdef USE_POWER_PINS")
        lines.append(line)
        if supply and not (later and later[0]["use"] in SUPPLIES):
            lines.append("`endif")
    return lines


def outputs_of_state(name, definition, inputs, outputs, stored, inverse):
    functions = definition.get("function", {})
    if set(functions) != set(outputs):
        raise ModelError(f"{name}: the functions are of {sorted(functions)}, and the outputs are {sorted(outputs)}")
    assigns = {port: expression(functions[port], [*inputs, stored, inverse], f"{name} function of {port}")
               for port in outputs}
    for port, assigned in assigns.items():
        if not re.search(rf"\b({stored}|{inverse})\b", assigned):
            raise ModelError(f"{name}: {port} does not follow the state, and combinational paths are not modelled")
    return assigns


def variables_of(name, state, kind):
    if len(state.get("variables", [])) != 2:
        raise ModelError(f"{name}: {kind} state has two variables, the stored value and its inverse")
    return state["variables"]


def state_lines(stored, inverse, assigns, storing):
    lines = [f"    reg {stored};", ""]
    if any(re.search(rf"\b{inverse}\b", assigned) for assigned in assigns.values()):
        lines += [f"    wire {inverse} = ~{stored};", ""]
    lines += storing + [""]
    lines += [f"    assign {port} = {assigned};" for port, assigned in assigns.items()]
    return lines


def at_corners(paths, name, read):
    """The specify numbers of every library, so that each corner is checked, with the corner of each."""
    corners = []
    for path in paths:
        library = Library(path, name)
        corners.append((library.corner, read(library)))
    return corners


def constraint_values(library, name, data, clock, edge):
    """Setup and hold of each data pin against a clock edge ("rising" or "falling"), rise and fall."""
    found = {"setup": {}, "hold": {}}
    for port in data:
        for check in ("setup", "hold"):
            arc = library.arc(port, clock, f"{check}_{edge}")
            where = f"{name} {port} {check}_{edge}"
            found[check][port] = [library.value(arc, table, where) for table in ("rise_constraint", "fall_constraint")]
    return found


def setuphold_lines(clock, clock_edge, data, found):
    return [f"        $setuphold({clock_edge} {clock}, {edge} {port}, {setup!r}, {hold!r});"
            for port in data
            for edge, setup, hold in zip(("posedge", "negedge"), found["setup"][port], found["hold"][port])]


def flip_flop(name, definition, inputs, outputs, paths):
    state = definition["state"]
    extra = set(state) - {"kind", "variables", "clocked_on", "next_state"}
    if extra:
        raise ModelError(f"{name}: an ff with {', '.join(sorted(extra))} is not modelled")
    stored, inverse = variables_of(name, state, "an ff")
    clock = state.get("clocked_on")
    if clock not in inputs:
        raise ModelError(f"{name}: clocked_on must name one input port, not {clock!r}")
    next_state = expression(state.get("next_state", ""), inputs, f"{name} next_state")
    data = [port for port in inputs if port != clock and re.search(rf"\b{port}\b", next_state)]
    assigns = outputs_of_state(name, definition, inputs, outputs, stored, inverse)

    def read(library):
        found = constraint_values(library, name, data, clock, "rising") | {"delays": {}}
        for port in outputs:
            arc = library.arc(port, clock, "rising_edge")
            where = f"{name} {port} rising_edge"
            found["delays"][port] = [library.value(arc, table, where) for table in ("cell_rise", "cell_fall")]
        arc = library.arc(clock, clock, "min_pulse_width")
        where = f"{name} {clock} min_pulse_width"
        found["width"] = [library.value(arc, table, where) for table in ("rise_constraint", "fall_constraint")]
        return found

    corner, found = at_corners(paths, name, read)[0]
    body = state_lines(stored, inverse, assigns,
                       [f"    always @(posedge {clock})", f"        {stored} <= {next_state};"])

    specify = []
    for port, (rise, fall) in found["delays"].items():
        specify.append(f"        (posedge {clock} => ({port} : {next_state})) = ({rise!r}, {fall!r});")
    specify += setuphold_lines(clock, "posedge", data, found)
    high, low = found["width"]
    specify += [f"        $width(posedge {clock}, {high!r});", f"        $width(negedge {clock}, {low!r});"]
    return corner, body, [], specify


def latch(name, definition, inputs, outputs, paths):
    state = definition["state"]
    extra = set(state) - {"kind", "variables", "enable", "data_in"}
    if extra:
        raise ModelError(f"{name}: a latch with {', '.join(sorted(extra))} is not modelled")
    stored, inverse = variables_of(name, state, "a latch")
    enable = state.get("enable")
    if enable not in inputs:
        raise ModelError(f"{name}: enable must name one input port, not {enable!r}")
    data_in = expression(state.get("data_in", ""), inputs, f"{name} data_in")
    data = [port for port in inputs if port != enable and re.search(rf"\b{port}\b", data_in)]
    assigns = outputs_of_state(name, definition, inputs, outputs, stored, inverse)

    def read(library):
        found = constraint_values(library, name, data, enable, "falling") | {"enable": {}, "data": {}}
        for port in outputs:
            arc = library.arc(port, enable, "rising_edge")
            where = f"{name} {port} rising_edge"
            found["enable"][port] = [library.value(arc, table, where) for table in ("cell_rise", "cell_fall")]
            for source in data:
                arc = library.arc(port, source, "combinational", "positive_unate")
                where = f"{name} {port} combinational from {source}"
                found["data"][source, port] = [library.value(arc, table, where) for table in ("cell_rise", "cell_fall")]
        arc = library.arc(enable, enable, "min_pulse_width")
        found["width"] = library.value(arc, "rise_constraint", f"{name} {enable} min_pulse_width")
        return found

    corner, found = at_corners(paths, name, read)[0]
    body = state_lines(stored, inverse, assigns,
                       ["    always @*", f"        if ({enable})", f"            {stored} <= {data_in};"])

    specify = []
    for port, (rise, fall) in found["enable"].items():
        specify.append(f"        (posedge {enable} => ({port} : {data_in})) = ({rise!r}, {fall!r});")
    for (source, port), (rise, fall) in found["data"].items():
        specify.append(f"        ({source} => {port}) = ({rise!r}, {fall!r});")
    specify += setuphold_lines(enable, "negedge", data, found)
    specify.append(f"        $width(posedge {enable}, {found['width']!r});")
    return corner, body, [], specify


def widths_of(name, pulse):
    """The stated pulse range of each corner, in ps."""
    widths = pulse.get("width_ps")
    if not isinstance(widths, dict) or not widths:
        raise ModelError(f"{name}: the pulse states no width_ps for any corner")
    for corner, stated in widths.items():
        if (not isinstance(stated, list) or len(stated) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in stated)
                or not 0 < stated[0] <= stated[1]):
            raise ModelError(f"{name}: width_ps of {corner} must be the least and the greatest width, "
                             f"both above 0 ps, not {stated!r}")
    return widths


def pulse_generator(name, definition, inputs, outputs, paths):
    pulse = definition["pulse"]
    source, output = pulse.get("input"), pulse.get("output")
    if inputs != [source]:
        raise ModelError(f"{name}: the pulse input must be the one input port, not {source!r}")
    if outputs != [output]:
        raise ModelError(f"{name}: the pulse output must be the one output port, not {output!r}")
    if definition.get("function"):
        raise ModelError(f"{name}: a pulse generator has no function of its output")
    widths = widths_of(name, pulse)
    if TYPICAL_CORNER not in widths:
        raise ModelError(f"{name}: width_ps states no width at {TYPICAL_CORNER}")

    def read(library):
        rise = library.arc(output, source, "combinational_rise")
        fall = library.arc(output, source, "combinational_fall")
        return (library.value(rise, "cell_rise", f"{name} {output} combinational_rise"),
                library.value(fall, "cell_fall", f"{name} {output} combinational_fall"))

    corners = dict(at_corners(paths, name, read))
    if TYPICAL_CORNER not in corners:
        raise ModelError(f"{name}: the pulse is modelled at {TYPICAL_CORNER}, and no Liberty file is of that corner")
    rise, fall = corners[TYPICAL_CORNER]
    if not 0 < rise < fall:
        raise ModelError(f"{name}: the pulse ends {fall} ns after {source} rises, not after it begins at {rise} ns")

    # a path delay holds an output edge back only to the delay after the input's edge, so the timer runs to the
    # end of the pulse; without timing the pulse begins at the edge and is the rise delay wider
    body = ["    reg pulse = 1'b0;", "",
            f"    // the pulse ends on its own timer, so {output} is low whenever {source} is held",
            f"    always @(posedge {source}) begin",
            "        pulse <= 1'b1;",
            f"        pulse <= #{fall!r} 1'b0;",
            "    end", "",
            f"    assign {output} = pulse;"]
    note = [f"    // {output} rises after the rise of {source} and falls at the end of the pulse, both from the Liberty"]
    specify = [f"        (posedge {source} => ({output} +: {source})) = ({rise!r}, {fall!r});"]
    return TYPICAL_CORNER, body, note, specify


KINDS = {"ff": flip_flop, "latch": latch}


def model(definition, paths, command):
    name = definition["name"]
    ports = {port["name"]: port for port in definition["ports"]}
    inputs = [port for port, found in ports.items() if found["direction"] == "input" and found["use"] not in SUPPLIES]
    outputs = [port for port, found in ports.items() if found["direction"] == "output"]

    state = definition.get("state")
    if state is None and "pulse" in definition:
        build = pulse_generator
    else:
        kind = (state or {}).get("kind")
        if kind not in KINDS:
            raise ModelError(f"{name}: state kind {kind} is not modelled, only ff and latch")
        build = KINDS[kind]
    corner, body, note, specify = build(name, definition, inputs, outputs, paths)

    lines = [f"// generated by {command}", "", "`timescale 1ns / 1ps", "`default_nettype none", "",
             "`celldefine", f"module {name} (", *ports_of(definition), ");", ""]
    lines += body
    lines += ["",
              f"    // {corner} values at the transition index nearest {TRANSITION_NS:g} ns "
              f"and the load index nearest {LOAD_FF:g} fF of each table",
              *note,
              "    specify",
              *specify,
              "    endspecify", "", "endmodule", "`endcelldefine", "", "`default_nettype wire"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="verilog_model.py", description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("lib", nargs="+")
    arguments = parser.parse_args(argv)
    command = "python scripts/verilog_model.py " + " ".join(shlex.quote(word) for word in argv)

    definition = ROOT / "cells" / arguments.cell / "definition.json"
    try:
        written = model(json.loads(definition.read_text()), arguments.lib, command)
    except FileNotFoundError:
        raise SystemExit(f"verilog_model.py: no definition at {definition}") from None
    except (ModelError, ngspice.NgspiceError) as error:
        raise SystemExit(f"verilog_model.py: {error}") from None

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(written)


if __name__ == "__main__":
    main(sys.argv[1:])
