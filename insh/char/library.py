"""Jobs of a flip-flop's characterisation at one corner, their parallel runs, and the Liberty cell they give."""

import json
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy

from insh.char import liberty
from insh.char.cell import LOADS_PF
from insh.char.flipflop import CONSTRAINT_LOAD_PF, PULSE_LOAD_PF

NS = 1e-9
PF = 1e-12
PJ = 1e-12
NW = 1e-9

SETUP_SEED_NS = 0.0
HOLD_SEED_NS = 0.0
PULSE_SEED_NS = 0.1
ENERGY_LOAD_PF = LOADS_PF[0]
# a latch is written by a high pulse on its enable; a low one only holds it
PULSE_LEVELS = {"ff": ("high", "low"), "latch": ("high",)}
# constraint timing types by the edge that stores
CONSTRAINT_TYPES = {"ff": ("setup_rising", "hold_rising"), "latch": ("setup_falling", "hold_falling")}
# a worker that runs this long has hung; its job fails
WORKER_TIMEOUT_SECONDS = 3600


class CharacterisationError(RuntimeError):
    pass


def serpentine(rows, columns):
    """Grid points in an order where each point follows a neighbour, so that searches seed each other."""
    order = []
    for row, first in enumerate(rows):
        line = list(columns) if row % 2 == 0 else list(reversed(columns))
        order += [(first, second) for second in line]
    return order


def plan(cell, corner, netlist, definition, seeds=None):
    """The jobs of one cell at one corner, each a list of tasks for one ngspice. Each search task carries what
    an earlier characterisation of the cell at the corner found there, where seeds hold it."""
    jobs = _pulse_jobs(cell) if cell.kind == "pulse" else _register_jobs(cell)
    earlier = (seeds or {}).get(cell.name, {}).get(corner.name, {})
    for tasks in jobs.values():
        for task in tasks:
            found = earlier.get(seed_key(task), {}).get(seed_point(task))
            if found is not None:
                task["previous"] = found
    planned = [{"name": name, "cell": cell.name, "corner": corner.name, "netlist": str(Path(netlist).resolve()),
                "definition": definition, "tasks": tasks} for name, tasks in jobs.items()]
    return planned


def seed_key(task):
    """The table of a search task in a seeds file: setup_rise, hold_fall, pulse_high and so on."""
    if task["kind"] in ("setup", "hold"):
        return f"{task['kind']}_{task['direction']}"
    if task["kind"] == "pulse":
        return f"pulse_{task['level']}"
    return None


def seed_point(task):
    if task["kind"] in ("setup", "hold"):
        return f"{task['slew_clock']:g},{task['slew_data']:g}"
    return f"{task['slew']:g}" if task["kind"] == "pulse" else None


def seeds(results, command):
    """What the searches found, by cell, corner, table and point, for a later characterisation to start from."""
    found = {}
    for result in results:
        for item in result["results"]:
            task, value = item["task"], item["result"]
            key = seed_key(task)
            if key is None:
                continue
            # values in ns, to the femtosecond, well below the searches' resolution
            if task["kind"] == "pulse":
                entry = {level: None if width is None else round(width, 6) for level, width in value["levels"].items()}
            else:
                entry = {"found": round(value["found"] / NS, 6), "long": value["long"]}
            found.setdefault(result["cell"], {}).setdefault(result["corner"], {}).setdefault(key, {})[
                seed_point(task)] = entry
    return {"generated_by": command, "cells": _sorted(found)}


def _sorted(table):
    return {key: _sorted(value) if isinstance(value, dict) else value for key, value in sorted(table.items())}


def read_seeds(path):
    """The cells of a seeds file. A file that is named but missing or unreadable fails; a characterisation
    without seeds names none."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise CharacterisationError(f"no seeds at {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CharacterisationError(f"{path} is not JSON: {error}") from None
    cells = data.get("cells") if isinstance(data, dict) else None
    if not isinstance(cells, dict):
        raise CharacterisationError(f"{path} holds no cells")
    for cell, corners in cells.items():
        tables = corners.values() if isinstance(corners, dict) else [None]
        if not all(isinstance(table, dict) and all(isinstance(points, dict) for points in table.values())
                   for table in tables):
            raise CharacterisationError(f"{path}: the seeds of {cell} are not tables of points by corner")
    return cells


def _pulse_jobs(cell):
    """A pulse generator: the pulse at every clock slew and load, the clock's capacitance and the leakage."""
    tables = [{"kind": "delay", "slew": slew, "load": load} for slew in cell.slews(cell.clock)
              for load in cell.loads()]
    tables += [{"kind": "capacitance", "pin": cell.clock}, {"kind": "leakage_walk"}, {"kind": "leakage"}]
    return {"tables": tables}


def _register_jobs(cell):
    """A flip-flop or a latch: delay and energy tables, each constraint table, the pulse widths and leakage."""
    clock, data = cell.clock, cell.data[0]
    slews = cell.slews(clock)
    jobs = {
        "tables": [{"kind": "delay", "slew": slew, "load": load} for slew in slews for load in cell.loads()],
        "constraints": [],
    }
    if cell.kind == "latch":
        jobs["tables"] += [{"kind": "transparent", "slew": slew, "load": load} for slew in cell.slews(data)
                           for load in cell.loads()]
    jobs["tables"] += [{"kind": "clock_energy", "slew": slew, "load": ENERGY_LOAD_PF} for slew in slews]
    jobs["tables"] += [{"kind": "data_energy", "slew": slew, "load": ENERGY_LOAD_PF} for slew in cell.slews(data)]
    jobs["tables"] += [{"kind": "capacitance", "pin": pin} for pin in cell.inputs]
    for kind, seed in (("setup", SETUP_SEED_NS), ("hold", HOLD_SEED_NS)):
        for direction in ("rise", "fall"):
            # one job for the four tables, which finds the reference delays once for all
            job = jobs["constraints"]
            points = serpentine(cell.constraint_slews(clock), cell.constraint_slews(data))
            for slew_clock, slew_data in points:
                job.append({"kind": kind, "direction": direction, "slew_clock": slew_clock,
                            "slew_data": slew_data, "load": CONSTRAINT_LOAD_PF, "seed": seed})
                # each value found is confirmed by one run through the long high phase (finding R12)
                if cell.long_phase_ns and cell.kind == "ff":
                    job.append({"kind": "confirm", "of": kind, "direction": direction, "slew_clock": slew_clock,
                                "slew_data": slew_data, "load": CONSTRAINT_LOAD_PF})
    # the pulse-width searches follow the delay points, whose runs at the heaviest load are their references
    for level in PULSE_LEVELS[cell.kind]:
        for slew in cell.pulse_slews(clock):
            jobs["tables"].append({"kind": "pulse", "level": level, "slew": slew, "load": PULSE_LOAD_PF,
                                   "seed": PULSE_SEED_NS})
    # the operating points of the walked states load a deck of their own, so they come last
    jobs["tables"] += [{"kind": "leakage_walk"}, {"kind": "leakage"}]
    return jobs


def _start(job, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("result.json", "error.txt"):
        (folder / name).unlink(missing_ok=True)
    path = folder / "job.json"
    path.write_text(json.dumps(job, indent=1))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    return subprocess.Popen([sys.executable, "-m", "insh.char.worker", str(path)], env=environment,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def _finish(job, folder, process):
    if process.returncode != 0:
        error = folder / "error.txt"
        reason = error.read_text().strip() if error.is_file() else f"exit status {process.returncode}"
        raise CharacterisationError(f"job {folder} failed: {reason}")
    result = json.loads((folder / "result.json").read_text())
    if len(result["results"]) != len(job["tasks"]):
        raise CharacterisationError(f"job {folder} returned {len(result['results'])} of {len(job['tasks'])} tasks")
    return result


def run(jobs, root, workers):
    """Run the jobs, at most `workers` at once, each in its own folder under root.

    The first failure stops every other job and is raised. Results come back in the order of the jobs.
    """
    root = Path(root)
    started = time.monotonic()
    waiting = list(enumerate(jobs))
    running = {}
    results = [None] * len(jobs)
    try:
        while waiting or running:
            for index, job in waiting[:max(0, workers - len(running))]:
                waiting.remove((index, job))
                folder = root / job["corner"] / job["cell"] / job["name"]
                running[index] = (job, folder, _start(job, folder), time.monotonic())
            time.sleep(0.2)
            for index, (job, folder, process, began) in list(running.items()):
                if process.poll() is None:
                    if time.monotonic() - began > WORKER_TIMEOUT_SECONDS:
                        raise CharacterisationError(f"job {folder} ran past {WORKER_TIMEOUT_SECONDS} s")
                    continue
                del running[index]
                results[index] = _finish(job, folder, process) | {"job_seconds": time.monotonic() - began}
    finally:
        for _, _, process, _ in running.values():
            process.kill()
            process.wait()
    return results, time.monotonic() - started


def gather(results):
    """Task results of one cell and corner, by kind."""
    gathered = {}
    for result in results:
        for item in result["results"]:
            gathered.setdefault(item["task"]["kind"], []).append(item)
    return gathered


def _leakage(gathered):
    items = gathered.get("leakage")
    if not items or len(items) != 1:
        raise CharacterisationError("leakage was not measured exactly once")
    return items[0]["result"]


def _grid(items, first, second, value, rows, columns):
    """A table of value(item) over the planned values of two task keys; every point must be present once."""
    table = {}
    for item in items:
        key = (item["task"][first], item["task"][second])
        if key in table:
            raise CharacterisationError(f"table has point {key} twice")
        table[key] = value(item)
    missing = [(row, column) for row in rows for column in columns if (row, column) not in table]
    extra = sorted(set(table) - {(row, column) for row in rows for column in columns})
    if missing or extra:
        raise CharacterisationError(f"table lacks points {missing} or has unplanned points {extra}")
    return list(rows), list(columns), [[table[(row, column)] for column in columns] for row in rows]


def _line(items, key, value, index):
    """A table of value(item) over the planned values of one task key; every point must be present once."""
    table = {}
    for item in items:
        if item["task"][key] in table:
            raise CharacterisationError(f"table has point {item['task'][key]} twice")
        table[item["task"][key]] = value(item)
    if sorted(table) != sorted(index):
        raise CharacterisationError(f"table has points {sorted(table)}, planned {list(index)}")
    return list(index), [table[point] for point in index]


def max_capacitance(loads, transitions, limit):
    """The load at which the slowest output transition reaches the limit, or the largest load if it never does."""
    worst = numpy.max(numpy.array(transitions), axis=0)
    if worst[-1] <= limit:
        return loads[-1]
    if worst[0] > limit:
        raise CharacterisationError(f"output transition {worst[0]:.3f} ns passes {limit} ns at the lightest load")
    index = int(numpy.argmax(worst > limit))
    fraction = (limit - worst[index - 1]) / (worst[index] - worst[index - 1])
    return loads[index - 1] + fraction * (loads[index] - loads[index - 1])


def _leakage_lines(cell, gathered, names):
    """Leakage groups of the states where every node is driven, and their mean power; elsewhere a node floats
    for at most the long phase. names maps a state's keys to the pins that its `when` names."""
    leakage = [state for state in _leakage(gathered)
               if all(state[key] == cell.static.get(pin, state[key]) for key, pin in names.items()
                      if key != "stored")]
    lost = [state for state in leakage if not state["kept"]]
    if not leakage or lost:
        raise CharacterisationError(f"no static leakage state, or states lost at DC: {lost}")
    mean_power = sum(state["power"] for state in leakage) / len(leakage)
    lines = []
    for state in leakage:
        when = "&".join(f"{'' if state[key] else '!'}{pin}" for key, pin in names.items())
        lines += ["        leakage_power () {", f"            value : {state['power'] / NW:.10f};",
                  f'            when : "{when}";', "        }"]
    lines.append(f"        cell_leakage_power : {mean_power / NW:.10f};")
    return lines, mean_power


def _pg_lines():
    lines = []
    for name, pg_type, bias in (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
                                ("VPWR", "primary_power", "VPB")):
        lines += [f'        pg_pin ("{name}") {{', f'            pg_type : "{pg_type}";']
        lines += [f'            related_bias_pin : "{bias}";'] if bias else \
            ['            physical_connection : "device_layer";']
        lines += [f'            voltage_name : "{name}";', "        }"]
    return lines


def _capacitance(gathered, pin):
    capacitance = {item["task"]["pin"]: item["result"] for item in gathered.get("capacitance", [])}
    if pin not in capacitance:
        raise CharacterisationError(f"no capacitance of {pin}")
    return capacitance[pin]["rise"] / PF, capacitance[pin]["fall"] / PF


def cell_lines(cell, corner, gathered, area):
    """The Liberty cell group of a flip-flop, a latch or a pulse generator, and the templates it uses."""
    if cell.kind == "pulse":
        return _pulse_cell_lines(cell, corner, gathered, area)
    vdd = corner.vdd
    clock, data = cell.clock, cell.data[0]
    sizes = set()
    names = {"clock": clock, "data": data, "stored": cell.outputs[0]}
    leakage_lines, mean_power = _leakage_lines(cell, gathered, names)
    lines = [f'    cell ("{cell.name}") {{', f"        area : {area:.10f};"] + leakage_lines
    variables = cell.state["variables"]
    lines.append(f'        {cell.kind} ("{variables[0]}", "{variables[1]}") {{')
    if cell.kind == "ff":
        lines += [f'            clocked_on : "{cell.state["clocked_on"]}";',
                  f'            next_state : "{cell.state["next_state"]}";', "        }"]
    else:
        lines += [f'            data_in : "{cell.state["data_in"]}";',
                  f'            enable : "{cell.state["enable"]}";', "        }"]
    lines += _pg_lines()

    for pin in cell.inputs:
        rise, fall = _capacitance(gathered, pin)
        lines += [f'        pin ("{pin}") {{', f"            capacitance : {(rise + fall) / 2:.10f};",
                  f'            clock : "{"true" if pin == clock else "false"}";', '            direction : "input";',
                  f"            fall_capacitance : {fall:.10f};"]
        lines += _input_power(cell, pin, gathered, mean_power, sizes)
        limit = cell.port(pin).max_transition_ns
        lines += [f"            max_transition : {limit if limit else 1.5:.10f};",
                  '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";',
                  f"            rise_capacitance : {rise:.10f};"]
        if pin == clock:
            lines += _pulse_lines(cell, gathered, sizes)
        else:
            lines += _constraint_lines(cell, gathered, sizes)
        lines.append("        }")

    for pin in cell.outputs:
        lines += _output_lines(cell, pin, gathered, mean_power, vdd, sizes)
    lines.append("    }")
    return lines, sizes


def _input_power(cell, pin, gathered, mean_power, sizes):
    """Internal power groups of an input: for the data pin one for each clock level, with its `when`, and for
    every input one without, the mean over the states measured.

    The clock's energy is stated as the mean over the two stored levels alone (see doc/characterisation.md).
    """
    kind = "clock_energy" if pin == cell.clock else "data_energy"
    items = gathered.get(kind)
    if not items:
        raise CharacterisationError(f"no {kind} measured for {pin}")
    clock, data, stored = cell.clock, cell.data[0], cell.outputs[0]
    whens = {"0": f"!{data}&!{stored}", "1": f"{data}&{stored}", "clock_low": f"!{clock}", "clock_high": clock}
    states = sorted(items[0]["result"])
    if any(sorted(item["result"]) != states for item in items) or any(state not in whens for state in states):
        raise CharacterisationError(f"{kind} states differ between slews or are unknown: {states}")

    def energy(item, edge, chosen):
        return sum(item["result"][state][edge] - mean_power * item["result"][state]["window"]
                   for state in chosen) / len(chosen) / PJ

    template = f"power_input_{len(cell.slews(pin))}"
    sizes.add(("power_input", (len(cell.slews(pin)),)))
    lines = []
    separate = [[state] for state in states] if pin != cell.clock else []
    groups = separate if len(separate) == 1 else separate + [states]
    for chosen in groups:
        slews, rises = _line(items, "slew", lambda item: energy(item, "rise", chosen), cell.slews(pin))
        _, falls = _line(items, "slew", lambda item: energy(item, "fall", chosen), cell.slews(pin))
        lines.append("            internal_power () {")
        lines += liberty.table_lines(16, "fall_power", template, slews, falls)
        lines += liberty.table_lines(16, "rise_power", template, slews, rises)
        if len(chosen) == 1:
            lines.append(f'                when : "{whens[chosen[0]]}";')
        lines.append("            }")
    return lines


def _constraint_lines(cell, gathered, sizes):
    clock, data = cell.clock, cell.data[0]
    rows, columns = cell.constraint_slews(clock), cell.constraint_slews(data)
    lines = []
    for kind, timing_type in zip(("setup", "hold"), CONSTRAINT_TYPES[cell.kind]):
        items = gathered.get(kind, [])
        tables = {}
        for direction in ("rise", "fall"):
            chosen = [item for item in items if item["task"]["direction"] == direction]
            if not chosen:
                raise CharacterisationError(f"no {kind} {direction} points")
            tables[direction] = _grid(chosen, "slew_clock", "slew_data", lambda item: item["result"]["value"] / NS,
                                      rows, columns)
        sizes.add(("constraint", (len(rows), len(columns))))
        template = f"constraint_{len(rows)}x{len(columns)}"
        lines.append("            timing () {")
        lines += liberty.table_lines(16, "fall_constraint", template, rows, tables["fall"][2], columns)
        lines.append(f'                related_pin : "{clock}";')
        lines += liberty.table_lines(16, "rise_constraint", template, rows, tables["rise"][2], columns)
        lines += [f'                timing_type : "{timing_type}";', "            }"]
    return lines


def _pulse_lines(cell, gathered, sizes):
    clock = cell.clock
    items = gathered.get("pulse", [])
    lines = ["            timing () {"]
    widths = {}
    for level in PULSE_LEVELS[cell.kind]:
        chosen = [item for item in items if item["task"]["level"] == level]
        if not chosen:
            raise CharacterisationError(f"no {level} pulse width")
        widths[level] = _line(chosen, "slew", lambda item: item["result"]["value"] / NS, cell.pulse_slews(clock))
    slews = widths["high"][0]
    sizes.add(("pulse", (len(slews),)))
    template = f"pulse_{len(slews)}"
    if "low" in widths:
        lines += liberty.table_lines(16, "fall_constraint", template, slews, widths["low"][1])
    lines.append(f'                related_pin : "{clock}";')
    lines += liberty.table_lines(16, "rise_constraint", template, slews, widths["high"][1])
    lines += ['                timing_type : "min_pulse_width";', "            }"]
    return lines


def _output_lines(cell, pin, gathered, mean_power, vdd, sizes):
    key = pin.lower()
    items = gathered.get("delay", [])
    if not items:
        raise CharacterisationError("no delay points")
    index = (cell.slews(cell.clock), cell.loads())
    tables = {name: _grid(items, "slew", "load", lambda item, name=name: item["result"][key][name] / NS, *index)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    slews, loads, _ = tables["cell_rise"]

    # the clock pin's own energy for a rising edge is counted at every edge, so the output's excludes it
    clock_rise = {}
    for entry in gathered.get("clock_energy", []):
        states = entry["result"].values()
        clock_rise[entry["task"]["slew"]] = sum(state["rise"] - mean_power * state["window"]
                                                for state in states) / len(states)
    missing = sorted(set(index[0]) - set(clock_rise))
    if missing:
        raise CharacterisationError(f"no clock energy at slews {missing}")

    def energy(item, edge):
        spent = item["result"]["energy"][edge] - mean_power * item["result"]["energy"]["window"]
        spent -= clock_rise[item["task"]["slew"]]
        if edge == "rise":
            spent -= item["task"]["load"] * PF * vdd * vdd
        return spent / PJ

    rises = _grid(items, "slew", "load", lambda item: energy(item, "rise"), *index)[2]
    falls = _grid(items, "slew", "load", lambda item: energy(item, "fall"), *index)[2]
    sizes.add(("delay", (len(slews), len(loads))))
    sizes.add(("power_output", (len(slews), len(loads))))
    delay_template = f"delay_{len(slews)}x{len(loads)}"
    power_template = f"power_output_{len(slews)}x{len(loads)}"
    # an output's own limit, or the library's default
    limit = cell.port(pin).max_transition_ns or 1.5
    capacitance = max_capacitance(loads, tables["rise_transition"][2] + tables["fall_transition"][2], limit)

    transparent = _transparent_arc(cell, pin, gathered, mean_power, vdd, sizes) if cell.kind == "latch" else None
    if transparent:
        transitions = transparent["tables"]["rise_transition"][2] + transparent["tables"]["fall_transition"][2]
        capacitance = min(capacitance, max_capacitance(loads, transitions, limit))

    lines = [f'        pin ("{pin}") {{', '            direction : "output";',
             f'            function : "{cell.function[pin]}";', "            internal_power () {"]
    lines += liberty.table_lines(16, "fall_power", power_template, slews, falls, loads)
    lines.append(f'                related_pin : "{cell.clock}";')
    lines += liberty.table_lines(16, "rise_power", power_template, slews, rises, loads)
    lines.append("            }")
    if transparent:
        lines += transparent["power"]
    lines += [f"            max_capacitance : {capacitance:.10f};",
              f"            max_transition : {limit:.10f};",
              '            power_down_function : "(!VPWR + VGND)";',
              '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";']
    if transparent:
        lines += transparent["timing"]
    lines.append("            timing () {")
    for name in ("cell_fall", "cell_rise", "fall_transition"):
        lines += liberty.table_lines(16, name, delay_template, slews, tables[name][2], loads)
    lines.append(f'                related_pin : "{cell.clock}";')
    lines += liberty.table_lines(16, "rise_transition", delay_template, slews, tables["rise_transition"][2], loads)
    lines += ['                timing_sense : "non_unate";', '                timing_type : "rising_edge";',
              "            }", "        }"]
    return lines


def _transparent_arc(cell, pin, gathered, mean_power, vdd, sizes):
    """A latch's data-to-output arc with the enable high: its tables, timing group and internal power. The
    data pin's own energy with the enable low is taken out, because it is counted at every data edge."""
    key = pin.lower()
    data = cell.data[0]
    items = gathered.get("transparent", [])
    if not items:
        raise CharacterisationError("no data-to-output points")
    index = (cell.slews(data), cell.loads())
    tables = {name: _grid(items, "slew", "load", lambda item, name=name: item["result"][key][name] / NS, *index)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    own = {}
    for entry in gathered.get("data_energy", []):
        state = entry["result"]["clock_low"]
        own[entry["task"]["slew"]] = {edge: state[edge] - mean_power * state["window"] for edge in ("rise", "fall")}
    missing = sorted(set(index[0]) - set(own))
    if missing:
        raise CharacterisationError(f"no data energy at slews {missing}")

    def energy(item, edge):
        spent = item["result"]["energy"][edge] - mean_power * item["result"]["energy"]["window"]
        spent -= own[item["task"]["slew"]][edge]
        if edge == "rise":
            spent -= item["task"]["load"] * PF * vdd * vdd
        return spent / PJ

    slews, loads, _ = tables["cell_rise"]
    rises = _grid(items, "slew", "load", lambda item: energy(item, "rise"), *index)[2]
    falls = _grid(items, "slew", "load", lambda item: energy(item, "fall"), *index)[2]
    sizes.add(("delay", (len(slews), len(loads))))
    sizes.add(("power_output", (len(slews), len(loads))))
    delay_template = f"delay_{len(slews)}x{len(loads)}"
    power_template = f"power_output_{len(slews)}x{len(loads)}"
    power = ["            internal_power () {"]
    power += liberty.table_lines(16, "fall_power", power_template, slews, falls, loads)
    power.append(f'                related_pin : "{data}";')
    power += liberty.table_lines(16, "rise_power", power_template, slews, rises, loads)
    power.append("            }")
    timing = ["            timing () {"]
    for name in ("cell_fall", "cell_rise", "fall_transition"):
        timing += liberty.table_lines(16, name, delay_template, slews, tables[name][2], loads)
    timing.append(f'                related_pin : "{data}";')
    timing += liberty.table_lines(16, "rise_transition", delay_template, slews, tables["rise_transition"][2], loads)
    timing += ['                timing_sense : "positive_unate";', '                timing_type : "combinational";',
               "            }"]
    return {"tables": tables, "power": power, "timing": timing}


def _pulse_cell_lines(cell, corner, gathered, area):
    """The Liberty cell group of a pulse generator. Its output is low whenever the clock is held, so it has no
    function; the clock's rise starts the pulse (combinational_rise) and ends it (combinational_fall)."""
    vdd = corner.vdd
    clock, pin = cell.clock, cell.outputs[0]
    sizes = set()
    leakage_lines, mean_power = _leakage_lines(cell, gathered, {"clock": clock})
    lines = [f'    cell ("{cell.name}") {{', f"        area : {area:.10f};"] + leakage_lines + _pg_lines()

    items = gathered.get("delay", [])
    if not items:
        raise CharacterisationError("no pulse points")
    key = pin.lower()
    index = (cell.slews(clock), cell.loads())
    tables = {name: _grid(items, "slew", "load", lambda item, name=name: item["result"][key][name] / NS, *index)
              for name in ("cell_rise", "rise_transition", "pulse_end", "fall_transition")}
    slews, loads, _ = tables["cell_rise"]
    # each CLK phase must outlast the pulse at the largest load, or the next pulse is cut or narrowed
    phases = [max(row) for row in tables["pulse_end"][2]]

    def energy(item, edge):
        spent = item["result"]["energy"][edge] - mean_power * item["result"]["energy"]["window"]
        if edge == "rise":
            spent -= item["task"]["load"] * PF * vdd * vdd
        return spent / PJ

    # the clock's fall moves only the delay stages; its rise also sends the pulse, counted at the output
    falls = _line([item for item in items if item["task"]["load"] == loads[0]], "slew",
                  lambda item: energy(item, "fall"), slews)[1]
    rises = _grid(items, "slew", "load", lambda item: energy(item, "rise"), *index)[2]
    rise, fall = _capacitance(gathered, clock)
    limit = cell.port(clock).max_transition_ns or 1.5
    output_limit = cell.port(pin).max_transition_ns or limit
    sizes |= {("power_input", (len(slews),)), ("delay", (len(slews), len(loads))),
              ("power_output", (len(slews), len(loads)))}
    delay_template = f"delay_{len(slews)}x{len(loads)}"
    power_template = f"power_output_{len(slews)}x{len(loads)}"
    lines += [f'        pin ("{clock}") {{', f"            capacitance : {(rise + fall) / 2:.10f};",
              '            clock : "true";', '            direction : "input";',
              f"            fall_capacitance : {fall:.10f};", "            internal_power () {"]
    lines += liberty.table_lines(16, "fall_power", f"power_input_{len(slews)}", slews, falls)
    sizes.add(("pulse", (len(slews),)))
    lines += ["            }", f"            max_transition : {limit:.10f};",
              '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";',
              f"            rise_capacitance : {rise:.10f};", "            timing () {"]
    lines += liberty.table_lines(16, "fall_constraint", f"pulse_{len(slews)}", slews, phases)
    lines.append(f'                related_pin : "{clock}";')
    lines += liberty.table_lines(16, "rise_constraint", f"pulse_{len(slews)}", slews, phases)
    lines += ['                timing_type : "min_pulse_width";', "            }", "        }"]
    capacitance = max_capacitance(loads, tables["rise_transition"][2] + tables["fall_transition"][2], output_limit)
    lines += [f'        pin ("{pin}") {{', '            direction : "output";', "            internal_power () {",
              f'                related_pin : "{clock}";']
    lines += liberty.table_lines(16, "rise_power", power_template, slews, rises, loads)
    lines += ["            }", f"            max_capacitance : {capacitance:.10f};",
              f"            max_transition : {output_limit:.10f};",
              '            power_down_function : "(!VPWR + VGND)";',
              '            related_ground_pin : "VGND";', '            related_power_pin : "VPWR";',
              "            timing () {"]
    lines += liberty.table_lines(16, "cell_rise", delay_template, slews, tables["cell_rise"][2], loads)
    lines.append(f'                related_pin : "{clock}";')
    lines += liberty.table_lines(16, "rise_transition", delay_template, slews, tables["rise_transition"][2], loads)
    lines += ['                timing_sense : "positive_unate";', '                timing_type : "combinational_rise";',
              "            }"]
    # the same rising CLK edge ends the pulse, so the end is a negative-unate arc of its own; a pulse clock
    # generated at P then closes the latches at the pulse's real end
    lines.append("            timing () {")
    lines += liberty.table_lines(16, "cell_fall", delay_template, slews, tables["pulse_end"][2], loads)
    lines += liberty.table_lines(16, "fall_transition", delay_template, slews, tables["fall_transition"][2], loads)
    lines.append(f'                related_pin : "{clock}";')
    lines += ['                timing_sense : "negative_unate";', '                timing_type : "combinational_fall";',
              "            }", "        }", "    }"]
    return lines, sizes
