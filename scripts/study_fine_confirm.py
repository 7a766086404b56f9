"""Captures at every setup and hold value of the committed Liberty through the long high phase at a fine step.

    python scripts/study_fine_confirm.py STEP_PS [CORNER ...]

The high-phase bench of tests/test_high_phase.py runs the long high phase after the capture at the
characteriser's step (LONG_PHASE_STEP); this study runs the same captures of insh_tspc_dff_1 with steps of up to
STEP_PS there (the capture itself always at 10 ps), on the extracted netlist, one job for each table, and prints
the points that lose their capture. Run folders are build/study/fine/.
"""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char import high_phase, library  # noqa: E402

CELL = "insh_tspc_dff_1"


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    step = float(argv[1])
    corners = argv[2:] or ["tt_025C_1v80", "ss_100C_1v60"]
    definition = json.loads((ROOT / "cells" / CELL / "definition.json").read_text())
    cell = cells.parse(definition, CELL)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    jobs = []
    for corner in corners:
        tables = high_phase.stated(ROOT / "lib" / f"insh__{corner}.lib", cell)
        jobs += high_phase.plan(cell, ngspice.corner(corner), netlist, definition, tables)
    for job in jobs:
        for task in job["tasks"]:
            task["max_step_ps"] = step
    results, seconds = library.run(jobs, ROOT / "build" / "study" / "fine",
                                   int(os.environ.get("INSH_JOBS", len(os.sched_getaffinity(0)))))
    lines, lost = high_phase.judge(jobs, results)
    print(f"{CELL}, long high phase of {cell.long_phase_ns:g} ns at a {step:g} ps step")
    print("\n".join(lines))
    print(f"{len(lost)} points lost their capture; {len(jobs)} jobs in {seconds:.0f} s")
    return 1 if lost else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
