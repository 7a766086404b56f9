"""The hold of D that the delay rule alone gives, and whether the capture at it lasts the long high phase.

    python scripts/study_delay_hold.py CELL CORNER CLOCK_SLEW_NS DATA_SLEW_NS SEED_NS

The search bisects to 1 ps for the least hold of D falling (a stored 1) at which Q still crosses 50% within
10% more than its relaxed delay and lies within 10% of its rail shortly after, with no test of the inner
nodes; it then runs one transient at that hold through the cell's long high phase. Runs on the extracted
netlist with the characteriser's constraint load.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char.flipflop import CONSTRAINT_LOAD_PF, NS, PF, FlipFlop  # noqa: E402
from insh.char.search import Search  # noqa: E402
from insh.char.session import Session  # noqa: E402
from insh.char.stimulus import fixture  # noqa: E402

# a share of 1 counts every node as at its rail, which leaves the delay and the output's level as the rule
NO_NODE_TEST = 1.0


def main(argv):
    if len(argv) != 6:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name, corner_name = argv[1], argv[2]
    slew_clock, slew_data, seed = (float(word) * NS for word in argv[3:6])
    cell = cells.load(name)
    corner = ngspice.corner(corner_name)
    session = Session(ROOT / "build" / "study" / f"delay_hold_{corner_name}")
    session.load(fixture(name, ROOT / "build" / "extracted" / f"{name}.spice", corner, cell.inputs, cell.outputs))
    flop = FlipFlop(session, cell, corner.vdd)
    load = CONSTRAINT_LOAD_PF * PF
    references = flop.reference_delay(slew_clock, load)
    search = Search(lambda hold: flop.hold_passes(hold, slew_clock, slew_data, "fall", references, load,
                                                  deep=False, share=NO_NODE_TEST))
    hold = search.least_passing(seed)
    lasts = flop.confirm("hold", hold, slew_clock, slew_data, "fall", references, load)
    print(f"{name} {corner_name}, CLK slew {argv[3]} ns, D slew {argv[4]} ns, D falling: delay-rule hold "
          f"{hold / NS * 1000:.0f} ps after {search.runs} runs; through {cell.long_phase_ns:g} ns of CLK high the "
          f"stored 1 {'holds' if lasts else 'is lost'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
