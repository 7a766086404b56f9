"""Hold captures near the hold boundary, judged at the end of a long high phase, at several maximum steps.

    python scripts/study_long_step.py CELL CORNER CLOCK_SLEW_NS HOLD_NS [HOLD_NS ...]

Prints one line per hold time: the outcome and the final Y voltage at each step. The runs take the data
edge falling (a stored 1), the data slew 10 ps and the constraint load of the characteriser.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char.flipflop import CONSTRAINT_LOAD_PF, NS, PF, FlipFlop  # noqa: E402
from insh.char.session import Session  # noqa: E402
from insh.char.stimulus import fixture  # noqa: E402

STEPS = (10e-12, 50e-12, 100e-12, 200e-12)


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name, corner_name, slew = argv[1], argv[2], float(argv[3]) * NS
    holds = [float(word) * NS for word in argv[4:]]
    cell = cells.load(name)
    corner = ngspice.corner(corner_name)
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    session = Session(ROOT / "build" / "study" / f"long_step_{corner_name}_{argv[3]}")
    session.load(fixture(name, netlist, corner, cell.inputs, cell.outputs))
    flop = FlipFlop(session, cell, corner.vdd)
    load = CONSTRAINT_LOAD_PF * PF
    references = flop.reference_delay(slew, load)

    last = {}
    original = FlipFlop._run

    def keep(self, *arguments, **options):
        last["run"] = original(self, *arguments, **options)
        return last["run"]

    FlipFlop._run = keep
    print(f"{name} {corner_name}, CLK slew {argv[3]} ns, D falling at 10 ps, high phase "
          f"{cell.long_phase_ns:g} ns")
    for hold in holds:
        cells_out = []
        for step in STEPS:
            started = time.monotonic()
            held = flop.hold_passes(hold, slew, 0.01 * NS, "fall", references, load,
                                    high=cell.long_phase_ns * NS, judge_delay=False, max_step=step)
            run = last["run"]
            final = run.at("xdut.y", run.time[-1])
            cells_out.append(f"{step / 1e-12:.0f} ps: {'holds' if held else 'lost'}, Y {final:.3f} V, "
                             f"{time.monotonic() - started:.1f} s")
        print(f"hold {hold / NS * 1000:.0f} ps | " + " | ".join(cells_out), flush=True)
    FlipFlop._run = original
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
