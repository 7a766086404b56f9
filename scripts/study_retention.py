"""Retention of a stored level with CLK held high and D switched to the opposite level after the edge.

    python scripts/study_retention.py CELL CORNER LEVEL HIGH_US STEP_PS DATA_AFTER_NS [DATA_AFTER_NS ...]

For the stored LEVEL (0, 1 or both) and each time at which D moves after the rising edge of CLK (50% to 50%), one transient
holds CLK high for HIGH_US, at steps of 10 ps through the capture and of up to STEP_PS after it, and prints the
time from the edge at which Q first crosses 50% toward the level that D moved to, or that it still holds the
stored level at the end. The run stops at that crossing. The runs
use the extracted netlist, the CLK slew of 0.1 ns, the data slew of 10 ps and the characteriser's
constraint load.
"""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char import measure  # noqa: E402
from insh.char.flipflop import CONSTRAINT_LOAD_PF, NS, PF, FlipFlop  # noqa: E402
from insh.char.session import Session  # noqa: E402
from insh.char.stimulus import fixture  # noqa: E402

CLOCK_SLEW = 0.1 * NS
DATA_SLEW = 0.01 * NS


def retention(flop, level, data_after, high, step):
    """Seconds from the capturing edge to Q's first 50% crossing away from the stored level, None where it
    holds to the end, or "not captured" where Q never reached the level."""
    references = flop.reference_delay(CLOCK_SLEW, CONSTRAINT_LOAD_PF * PF)
    flop.hold_passes(data_after, CLOCK_SLEW, DATA_SLEW, "fall" if level else "rise", references,
                     CONSTRAINT_LOAD_PF * PF, high=high, judge_delay=False, max_step=step)
    run = flop.long_run
    edge = flop.capture_edge
    output = flop.outputs[0]
    settled = measure.crossing(run.time, run[output], 0.5 * flop.vdd, "rise" if level else "fall", edge)
    if settled is None:
        return "not captured"
    lost = measure.crossing(run.time, run[output], 0.5 * flop.vdd, "fall" if level else "rise", settled)
    return None if lost is None else lost - edge


def main(argv):
    if len(argv) < 7 or argv[3] not in ("0", "1", "both"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name, corner_name = argv[1], argv[2]
    levels = (1, 0) if argv[3] == "both" else (int(argv[3]),)
    argv = argv[:3] + argv[4:]
    high, step = float(argv[3]) * 1e-6, float(argv[4]) * 1e-12
    afters = [float(word) * NS for word in argv[5:]]
    cell = cells.load(name)
    corner = ngspice.corner(corner_name)
    netlist = Path(os.environ.get("INSH_STUDY_NETLIST", ROOT / "build" / "extracted" / f"{name}.spice"))
    session = Session(ROOT / "build" / "study" / f"retention_{corner_name}_{argv[4]}_{os.getpid()}")
    session.load(fixture(name, netlist, corner, cell.inputs, cell.outputs))
    flop = FlipFlop(session, cell, corner.vdd)
    print(f"{name} {corner_name}, CLK high {argv[3]} us at {argv[4]} ps, CLK slew 0.1 ns, D slew 10 ps")
    for level in levels:
        for after in afters:
            started = time.monotonic()
            lost = retention(flop, level, after, high, step)
            if lost is None:
                kept = f"holds through {argv[3]} us"
            elif isinstance(lost, str):
                kept = f"{lost}: the stored level never crossed 50%"
            else:
                kept = f"lost after {lost * 1e6:.3f} us"
            print(f"stored {level}, D moves {after / NS:+.3f} ns after the edge: {kept} "
                  f"({time.monotonic() - started:.1f} s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
