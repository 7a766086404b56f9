"""One characterisation job: a list of tasks on one cell at one corner, in one ngspice with the models loaded once.

Run as `python -m insh.char.worker JOB.json`. The results go to result.json in the job's folder; any failure
ends the process with a non-zero status and the reason on stderr.
"""

import json
import sys
import time
import traceback
from pathlib import Path

from insh import ngspice
from insh.char import cell as cells
from insh.char.flipflop import LONG_PHASE_GUARD, LONG_SHARE, NS, PF, FlipFlop, leakage_states, reference_delays
from insh.char.latch import Latch
from insh.char.pulse import PulseGenerator
from insh.char.search import SearchError
from insh.char.session import Session
from insh.char.stimulus import fixture, ramp_time


def _delay(flop, task, memory):
    point = flop.delay_point(task["slew"] * NS, task["load"] * PF)
    # a register's run is also the reference of its searches at this slew and load
    if flop.KIND != "pulse":
        memory[(task["slew"], task["load"])] = reference_delays(point, flop.outputs)
    return point


def _transparent(flop, task, memory):
    return flop.transparent_point(task["slew"] * NS, task["load"] * PF)


def _clock_energy(flop, task, memory):
    return {str(level): value for level, value in flop.clock_energy(task["slew"] * NS, task["load"] * PF).items()}


def _data_energy(flop, task, memory):
    return flop.data_energy(task["slew"] * NS, task["load"] * PF)


def _capacitance(flop, task, memory):
    return flop.capacitance(task["pin"].lower())


def _leakage_walk(flop, task, memory):
    memory["walk"] = flop.leakage_walk()
    return memory["walk"]


def _leakage(flop, task, memory):
    """Operating points of the walked states, in a deck of their own that takes the cell's place."""
    if "walk" not in memory:
        raise ngspice.NgspiceError("the leakage states come before their walk")
    cell = flop.cell
    memory["left"] = True
    return leakage_states(flop.session, cell, memory["netlist"], memory["corner"], memory["walk"])


def _references(flop, slew, load, memory):
    key = (slew, load)
    if key not in memory:
        memory[key] = flop.reference_delay(slew * NS, load * PF)
    return memory[key]


# first steps of a search: after a plane through three neighbours, after one neighbour (and a share of the
# change in ramp time between them), and with no neighbour at all
PLANE_STEP = 2e-12
NEIGHBOUR_STEP = 4e-12
NEIGHBOUR_SHARE = 0.1
LONE_STEP = 16e-12


def predict(table, row, column, default):
    """Seed and first step for a table point (clock and data slews, ns) from the points already found.

    A plane through the nearest three neighbours that complete a rectangle with the point comes first,
    then the nearest point of the same row, then of the same column, then the default.
    """
    planes = [(abs(other_row - row) + abs(other_column - column), other_row, other_column)
              for other_row, other_column in table
              if other_row != row and other_column != column
              and (other_row, column) in table and (row, other_column) in table]
    if planes:
        _, other_row, other_column = min(planes)
        seed = table[(other_row, column)] + table[(row, other_column)] - table[(other_row, other_column)]
        return seed, PLANE_STEP
    same_row = [(abs(key[1] - column), key) for key in table if key[0] == row and key[1] != column]
    same_column = [(abs(key[0] - row), key) for key in table if key[1] == column and key[0] != row]
    for near in (same_row, same_column):
        if near:
            distance, key = min(near)
            step = max(NEIGHBOUR_STEP, NEIGHBOUR_SHARE * ramp_time(distance * NS))
            return table[key], round(step / 1e-12) * 1e-12
    return default, LONE_STEP


def _constraint(flop, task, memory):
    """A setup or hold point, seeded from the points of the same table found before it in this job."""
    references = _references(flop, task["slew_clock"], task["load"], memory)
    point = (task["slew_clock"], task["slew_data"])
    table = memory.setdefault((task["kind"], task["direction"]), {})
    seed, step = predict(table, *point, task["seed"] * NS)
    previous = task.get("previous")
    guides = memory.setdefault((task["kind"], task["direction"], "guides"), {})
    flop.long_share = guides.get("share", LONG_SHARE)
    value, runs, long = flop.search(task["kind"], task["direction"], task["slew_clock"] * NS,
                                    task["slew_data"] * NS, references,
                                    previous["found"] * NS if previous else seed, task["load"] * PF, step,
                                    guides.get("slope"), exact=bool(previous))
    guides.update({name: found for name, found in (("slope", flop.found_slope), ("share", flop.found_share))
                   if found is not None})
    table[point] = value
    # the stated value, with the guard where the long high phase decided
    stated = value + (LONG_PHASE_GUARD if long else 0.0)
    memory.setdefault((task["kind"], task["direction"], "stated"), {})[point] = stated
    return {"value": stated, "found": value, "long": long, "runs": runs}


def _confirm(flop, task, memory):
    """A found constraint point still captures when the clock then stays high for the long phase."""
    references = _references(flop, task["slew_clock"], task["load"], memory)
    value = memory[(task["of"], task["direction"], "stated")][(task["slew_clock"], task["slew_data"])]
    if not flop.confirm(task["of"], value, task["slew_clock"] * NS, task["slew_data"] * NS, task["direction"],
                        references, task["load"] * PF):
        raise ngspice.NgspiceError(
            f"{task['of']} {task['direction']} of {value / NS:.4f} ns passes the search but loses the "
            f"capture in the long high phase of {flop.cell.long_phase_ns} ns")
    return {"value": value, "long_phase_ns": flop.cell.long_phase_ns, "by": flop.confirmed_by}


def _capture(flop, task, memory):
    """A capture with D moved at a given setup or hold value, judged at the end of the long high phase, or by
    the search's own rule where the task says so."""
    references = _references(flop, task["slew_clock"], task["load"], memory)
    arguments = (task["value"] * NS, task["slew_clock"] * NS, task["slew_data"] * NS, task["direction"],
                 references, task["load"] * PF)
    rule = task.get("rule", "long_phase")
    if rule == "search":
        test = flop.setup_passes if task["of"] == "setup" else flop.hold_passes
        holds = test(*arguments)
    elif rule == "long_phase":
        options = {"max_step": task["max_step_ps"] * 1e-12} if "max_step_ps" in task else {}
        holds = flop.confirm(task["of"], *arguments, **options)
    else:
        raise ngspice.NgspiceError(f"unknown capture rule {rule!r}")
    return {"holds": bool(holds), "long_phase_ns": flop.cell.long_phase_ns}


def _pulse(flop, task, memory):
    references = _references(flop, task["slew"], task["load"], memory)
    key = ("pulse", task["level"])
    seed = memory.get(key, task["seed"] * NS)
    previous = {int(level): width * NS for level, width in task.get("previous", {}).items() if width is not None}
    width, runs, found = flop.pulse_width(task["level"], task["slew"] * NS, references, seed, task["load"] * PF,
                                          previous)
    memory[key] = width
    return {"value": width, "runs": runs,
            "levels": {str(level): None if value is None else value / NS for level, value in found.items()}}


TASKS = {
    "delay": _delay,
    "transparent": _transparent,
    "clock_energy": _clock_energy,
    "data_energy": _data_energy,
    "capacitance": _capacitance,
    "leakage_walk": _leakage_walk,
    "leakage": _leakage,
    "setup": _constraint,
    "hold": _constraint,
    "pulse": _pulse,
    "confirm": _confirm,
    "capture": _capture,
}


FIXTURES = {"ff": FlipFlop, "latch": Latch, "pulse": PulseGenerator}


def run(job_path):
    job_path = Path(job_path)
    job = json.loads(job_path.read_text())
    folder = job_path.parent
    cell = cells.parse(job["definition"], job["cell"])
    corner = ngspice.corner(job["corner"])

    started = time.monotonic()
    session = Session(folder)
    session.load(fixture(cell.name, job["netlist"], corner, cell.inputs, cell.outputs))
    loaded = time.monotonic()
    flop = FIXTURES[cell.kind](session, cell, corner.vdd)

    memory = {"netlist": job["netlist"], "corner": corner}
    results = []
    for task in job["tasks"]:
        if task["kind"] not in TASKS:
            raise ngspice.NgspiceError(f"unknown task kind {task['kind']!r}")
        if memory.get("left"):
            raise ngspice.NgspiceError(f"task {task['kind']} comes after the leakage states, which replace the cell")
        began, transients, spent = time.monotonic(), session.runs, dict(flop.spent)
        try:
            result = TASKS[task["kind"]](flop, task, memory)
        except (ngspice.NgspiceError, SearchError) as error:
            raise type(error)(f"task {json.dumps(task)}: {error}") from None
        parts = {part: round(seconds - spent.get(part, (0.0, 0))[0], 3)
                 for part, (seconds, _) in flop.spent.items() if seconds > spent.get(part, (0.0, 0))[0]}
        results.append({"task": task, "result": result, "transients": session.runs - transients,
                        "seconds": round(time.monotonic() - began, 3), "parts": parts})
    session.close()

    summary = {
        "cell": cell.name,
        "corner": corner.name,
        "results": results,
        "transients": session.runs,
        "load_seconds": loaded - started,
        "run_seconds": time.monotonic() - loaded,
    }
    (folder / "result.json").write_text(json.dumps(summary, indent=1))
    return summary


def main(argv):
    if len(argv) != 2:
        print("usage: python -m insh.char.worker JOB.json", file=sys.stderr)
        return 2
    # every failure, foreseen or not, leaves its reason beside the job for the pool to report
    try:
        run(argv[1])
    except Exception as error:
        message = f"{type(error).__name__}: {error}"
        if not isinstance(error, (ngspice.NgspiceError, cells.DefinitionError, SearchError, OSError,
                                  json.JSONDecodeError)):
            message += "\n" + traceback.format_exc()
        print(f"{argv[1]}: {message}", file=sys.stderr)
        Path(argv[1]).with_name("error.txt").write_text(message + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
