"""Captures at the setup and hold times of a Liberty file, judged at the end of the long high phase.

    python -m insh.char.high_phase --corner tt_025C_1v80 --corner ss_100C_1v60 \\
        --lib 'lib/insh__{corner}.lib' --folder build/high_phase insh_tspc_dff_1

For every point of the setup and hold tables of the data pin, one transient on the extracted netlist moves D
exactly at the stated time (50% of D to 50% of CLK), then holds CLK high for the cell's long high phase, and
the point passes when every output still holds the captured level at its end (finding R12). Each table is a
job of its own in the characteriser's pool. The command prints one line per table and fails when any point
loses its capture, or when a table, a value or a run is missing.
"""

import argparse
import json
import os
import sys
from pathlib import Path

from insh import ngspice
from insh.char import cell as cells
from insh.char import liberty, library
from insh.char.flipflop import CONSTRAINT_LOAD_PF

TABLES = (("setup", "setup_rising"), ("hold", "hold_rising"))
KINDS = {timing_type: kind for kind, timing_type in TABLES}
DIRECTIONS = (("rise", "rise_constraint"), ("fall", "fall_constraint"))


class HighPhaseError(RuntimeError):
    pass


def stated(path, cell):
    """{(kind, direction): {(clock slew, data slew): value in ns}} of the data pin's setup and hold tables.

    Each table must cover the cell's planned constraint grid; a missing table or point is an error."""
    group = liberty.find_cell(liberty.read(path), cell.name)
    pins = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == cell.data[0]]
    if len(pins) != 1:
        raise HighPhaseError(f"{path}: {cell.name} has {len(pins)} pin groups for {cell.data[0]}")
    found = {}
    for timing in pins[0].get_groups("timing"):
        kind = KINDS.get(str(timing["timing_type"]).strip('"'))
        if kind is None:
            continue
        for direction, table_name in DIRECTIONS:
            tables = timing.get_groups(table_name)
            if len(tables) != 1:
                raise HighPhaseError(f"{path}: {cell.name} {kind} has {len(tables)} {table_name} tables")
            if (kind, direction) in found:
                raise HighPhaseError(f"{path}: {cell.name} states {kind} {direction} twice")
            where = f"{path}: {cell.name} {kind} {table_name}"
            found[(kind, direction)] = {
                (row, column): liberty.table_value(tables[0], (row, column), where)
                for row in cell.constraint_slews(cell.clock) for column in cell.constraint_slews(cell.data[0])}
    missing = [f"{kind} {direction}" for kind, _ in TABLES for direction, _ in DIRECTIONS
               if (kind, direction) not in found]
    if missing:
        raise HighPhaseError(f"{path}: {cell.name} has no {', '.join(missing)} table")
    return found


def plan(cell, corner, netlist, definition, tables):
    """One job for each table: a capture at each of its points."""
    return [{"name": f"{kind}_{direction}", "cell": cell.name, "corner": corner.name,
             "netlist": str(Path(netlist).resolve()), "definition": definition,
             "tasks": [{"kind": "capture", "of": kind, "direction": direction, "slew_clock": row,
                        "slew_data": column, "value": value, "load": CONSTRAINT_LOAD_PF}
                       for (row, column), value in sorted(points.items())]}
            for (kind, direction), points in tables.items()]


def judge(jobs, results):
    """Lines to print and the points that lost their capture, from finished jobs."""
    lines, lost = [], []
    if len(results) != len(jobs):
        raise HighPhaseError(f"{len(results)} results for {len(jobs)} jobs")
    for job, result in zip(jobs, results):
        items = result["results"] if result else []
        if len(items) != len(job["tasks"]):
            raise HighPhaseError(f"{job['corner']} {job['name']}: {len(items)} results for {len(job['tasks'])} points")
        failed = []
        for task, item in zip(job["tasks"], items):
            if item["task"] != task or not isinstance(item["result"].get("holds"), bool):
                raise HighPhaseError(f"{job['corner']} {job['name']}: a result does not answer its point")
            if not item["result"]["holds"]:
                failed.append(task)
        phase = items[0]["result"]["long_phase_ns"]
        lines.append(f"{job['corner']} {job['cell']} {job['name'].replace('_', ' ')}: "
                     f"{len(items) - len(failed)} of {len(items)} points hold through {phase:g} ns of CLK high"
                     + "".join(f"; lost at CLK {task['slew_clock']:g} ns, D {task['slew_data']:g} ns, "
                               f"{task['value']:+.4f} ns" for task in failed))
        lost += [dict(task, corner=job["corner"], cell=job["cell"]) for task in failed]
    return lines, lost


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m insh.char.high_phase", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, action="append", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--lib", required=True, help="Liberty file, with {corner}")
    parser.add_argument("--definition", default="cells/{cell}/definition.json")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--folder", default="build/high_phase", help="run folders, one for each job")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("INSH_JOBS", len(os.sched_getaffinity(0)))))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    jobs = []
    for name in options.cells:
        path = Path(options.definition.format(cell=name))
        if not path.is_file():
            raise HighPhaseError(f"no definition of {name} at {path}")
        definition = json.loads(path.read_text())
        cell = cells.parse(definition, name)
        if not cell.long_phase_ns:
            raise HighPhaseError(f"{name} states no long high phase")
        netlist = Path(options.netlist.format(cell=name))
        if not netlist.is_file():
            raise HighPhaseError(f"no netlist at {netlist}")
        for corner_name in options.corner:
            tables = stated(options.lib.format(corner=corner_name), cell)
            jobs += plan(cell, ngspice.corner(corner_name), netlist, definition, tables)
    results, seconds = library.run(jobs, options.folder, options.jobs)
    lines, lost = judge(jobs, results)
    print("\n".join(lines))
    print(f"{len(lost)} points lost their capture; {len(jobs)} jobs in {seconds:.0f} s")
    return 1 if lost else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HighPhaseError, ngspice.NgspiceError, cells.DefinitionError, library.CharacterisationError) as error:
        print(f"high_phase: {error}", file=sys.stderr)
        sys.exit(1)
