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
from insh.char.flipflop import CONSTRAINT_LOAD_PF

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


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    """Every job of the bench on the committed Liberty, and one job of the delay-only holds, in one pool."""
    definition = json.loads((ROOT / "cells" / CELL / "definition.json").read_text())
    cell = cells.parse(definition, CELL)
    jobs = []
    for corner in CORNERS:
        tables = high_phase.stated(ROOT / "lib" / f"insh__{corner}.lib", cell)
        jobs += high_phase.plan(cell, ngspice.corner(corner), netlist, definition, tables)
    negative = {"name": "delay_only", "cell": CELL, "corner": "ss_100C_1v60", "netlist": str(netlist),
                "definition": definition,
                "tasks": [{"kind": "capture", "of": "hold", "direction": "fall", "slew_clock": 0.06,
                           "slew_data": 0.06, "value": hold, "load": CONSTRAINT_LOAD_PF}
                          for hold in DELAY_ONLY_HOLDS_NS]}
    folder = tmp_path_factory.mktemp("high_phase")
    results, _ = library.run(jobs + [negative], folder, len(os.sched_getaffinity(0)))
    return jobs, negative, results, folder


def test_committed_liberty_holds_through_the_high_phase(bench):
    jobs, _, results, folder = bench
    assert len(jobs) == 2 * 4
    lines, lost = high_phase.judge(jobs, results[:len(jobs)])
    assert not lost, "a point of the committed Liberty lost its capture:\n" + "\n".join(lines) + f"\n(runs in {folder})"


def test_delay_only_holds_lose_the_capture(bench):
    _, negative, results, folder = bench
    lines, lost = high_phase.judge([negative], results[-1:])
    assert [task["value"] for task in lost] == list(DELAY_ONLY_HOLDS_NS), \
        "a delay-only hold still holds through the high phase: " + " ".join(lines) + f" (runs in {folder})"
