"""The high-phase bench on the extracted netlist of insh_tspc_dff_1 (finding R12).

At both corners, for every point of the committed Liberty's setup and hold tables of D, D moves exactly at the
stated time and CLK then stays high for the cell's long high phase; Q must still hold the captured level at
its end. The negative cases move D falling at holds that a delay-based rule allows at ss_100C_1v60, and the
same bench must call them lost.
"""

import json
import os
from pathlib import Path

import pytest

from insh import ngspice
from insh.char import cell as cells
from insh.char import high_phase, library
from insh.char.flipflop import CONSTRAINT_LOAD_PF, LONG_PHASE_GUARD

ROOT = Path(__file__).resolve().parents[1]
CELL = "insh_tspc_dff_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"no netlist at {NETLIST}; run `make extract` first")
    return NETLIST


# Holds of D falling at ss_100C_1v60 with 100 ps ramps on CLK and D (slews of 0.06 ns): -0.241 ns is the
# delay-based hold of finding R12, found on the capacitance-only netlist; -0.201 ns is the hold that the delay
# rule alone gives on the RC netlist (scripts/study_delay_hold.py, recorded in doc/characterisation.md).
DELAY_ONLY_HOLDS_NS = (-0.241, -0.201)
# just past the limit: 2 ps before the value that the search found, which is the stated value less the guard
# where the long high phase decided it
JUST_PAST_NS = LONG_PHASE_GUARD / 1e-9 + 0.002
SHARP = (0.01, 0.01)
# a point between the grid, as static timing reads it
BETWEEN = (0.06, 0.06)


def bilinear(table, point):
    """The value of a 3x3 table at a point, by the interpolation that static timing uses inside the grid."""
    rows = sorted({row for row, _ in table})
    columns = sorted({column for _, column in table})
    low_row = max(row for row in rows if row <= point[0])
    high_row = min(row for row in rows if row > point[0])
    low_column = max(column for column in columns if column <= point[1])
    high_column = min(column for column in columns if column > point[1])
    share_row = (point[0] - low_row) / (high_row - low_row)
    share_column = (point[1] - low_column) / (high_column - low_column)
    low = table[(low_row, low_column)] * (1 - share_column) + table[(low_row, high_column)] * share_column
    high = table[(high_row, low_column)] * (1 - share_column) + table[(high_row, high_column)] * share_column
    return low * (1 - share_row) + high * share_row


def test_bilinear_by_hand():
    table = {(0.01, 0.01): -0.102, (0.01, 0.5): -0.275, (0.5, 0.01): -0.315, (0.5, 0.5): -0.474}
    # t = u = 0.05 / 0.49 along each index: -0.102 - 0.173 t - 0.213 u + 0.014 t u = -0.14124
    assert bilinear(table, (0.06, 0.06)) == pytest.approx(-0.14124, abs=1e-5)


def task(hold, direction, point, rule="long_phase"):
    return {"kind": "capture", "of": "hold", "direction": direction, "slew_clock": point[0], "slew_data": point[1],
            "value": round(hold, 6), "load": CONSTRAINT_LOAD_PF, "rule": rule}


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    """Every job of the bench on the committed Liberty, and one job of cases around it, in one pool.

    The cases that must lose the capture: at each corner, D falling 2 ps before the found hold at the sharpest
    point, through the long phase; D rising 2 ps before the found hold there, by the search's whole rule,
    because Q then holds through the phase but arrives late; and the delay-only holds. The cases that must
    keep it: D rising at the stated hold by the search's rule, and the interpolated hold of D falling between
    the grid points at ss_100C_1v60."""
    definition = json.loads((ROOT / "cells" / CELL / "definition.json").read_text())
    cell = cells.parse(definition, CELL)
    jobs, cases = [], []
    for corner in CORNERS:
        tables = high_phase.stated(ROOT / "lib" / f"insh__{corner}.lib", cell)
        jobs += high_phase.plan(cell, ngspice.corner(corner), netlist, definition, tables)
        lost = [task(tables[("hold", "fall")][SHARP] - JUST_PAST_NS, "fall", SHARP),
                task(tables[("hold", "rise")][SHARP] - JUST_PAST_NS, "rise", SHARP, rule="search")]
        kept = [task(tables[("hold", "rise")][SHARP], "rise", SHARP, rule="search")]
        if corner == "ss_100C_1v60":
            lost += [task(hold, "fall", BETWEEN) for hold in DELAY_ONLY_HOLDS_NS]
            kept += [task(bilinear(tables[("hold", "fall")], BETWEEN), "fall", BETWEEN)]
        cases.append(({"name": "cases", "cell": CELL, "corner": corner, "netlist": str(netlist),
                       "definition": definition, "tasks": lost + kept}, len(lost)))
    folder = tmp_path_factory.mktemp("high_phase")
    results, _ = library.run(jobs + [job for job, _ in cases], folder, len(os.sched_getaffinity(0)))
    return jobs, cases, results, folder


def test_committed_liberty_holds_through_the_high_phase(bench):
    jobs, _, results, folder = bench
    assert len(jobs) == 2 * 4
    lines, lost = high_phase.judge(jobs, results[:len(jobs)])
    assert not lost, "a point of the committed Liberty lost its capture:\n" + "\n".join(lines) + f"\n(runs in {folder})"


def test_cases_around_the_limits(bench):
    jobs, cases, results, folder = bench
    for (job, count), result in zip(cases, results[len(jobs):]):
        lines, lost = high_phase.judge([job], [result])
        outcomes = [item["result"]["holds"] for item in result["results"]]
        assert outcomes == [False] * count + [True] * (len(job["tasks"]) - count), \
            f"{job['corner']}: {' '.join(lines)} (runs in {folder})"
