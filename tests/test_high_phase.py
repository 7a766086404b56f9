"""The high-phase bench on the extracted netlist of insh_tspc_dff_1 (finding R12).

At both corners, for every point of the committed Liberty's setup and hold tables of D, D moves exactly at the
stated time and CLK then stays high for the cell's long high phase; Q must still hold the captured level at
its end. The negative cases move D falling at holds that a delay-based rule allows at ss_100C_1v60, and the
same bench must call them lost.
"""

import json
from pathlib import Path

import pytest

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


def test_committed_liberty_holds_through_the_high_phase(netlist, tmp_path):
    code = high_phase.main(["--corner", CORNERS[0], "--corner", CORNERS[1], "--lib", "lib/insh__{corner}.lib",
                            "--folder", str(tmp_path), "--netlist", str(netlist), CELL])
    assert code == 0, f"a point of the committed Liberty lost its capture; see the lines above and {tmp_path}"


# Holds of D falling at ss_100C_1v60 with 100 ps ramps on CLK and D (slews of 0.06 ns): -0.241 ns is the
# delay-based hold of finding R12, found on the capacitance-only netlist; -0.201 ns is the hold that the delay
# rule alone gives on the RC netlist (scripts/study_delay_hold.py, recorded in doc/characterisation.md).
DELAY_ONLY_HOLDS_NS = (-0.241, -0.201)


@pytest.mark.parametrize("hold", DELAY_ONLY_HOLDS_NS)
def test_delay_only_hold_loses_the_capture(netlist, tmp_path, hold):
    definition = json.loads((ROOT / "cells" / CELL / "definition.json").read_text())
    cell = cells.parse(definition, CELL)
    job = {"name": "hold_fall", "cell": CELL, "corner": "ss_100C_1v60", "netlist": str(netlist),
           "definition": definition,
           "tasks": [{"kind": "capture", "of": "hold", "direction": "fall", "slew_clock": 0.06, "slew_data": 0.06,
                      "value": hold, "load": CONSTRAINT_LOAD_PF}]}
    results, _ = library.run([job], tmp_path, 1)
    lines, lost = high_phase.judge([job], results)
    assert len(lost) == 1, f"D falling {hold} ns after the edge still holds through {cell.long_phase_ns} ns: {lines}"
