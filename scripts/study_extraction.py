"""Clock-to-Q delays and run time of one cell on one netlist and solver at one corner.

    python scripts/study_extraction.py CELL CORNER NETLIST[@sparse]

The netlist is loaded with the characteriser's fixture (KLU solver), or with the default sparse solver where
the name ends in @sparse; a process holds one ngspice, so each netlist or solver is a run of its own. It runs
the characteriser's delay point at three (CLK transition, Q load) points and prints the delays and transitions
in ps and the seconds that the three runs took. A netlist without resistors comes from `signoff extract` on a copy of signoff/insh.toml without its
parasitics line.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char.flipflop import NS, PF, FlipFlop  # noqa: E402
from insh.char.session import Session  # noqa: E402
from insh.char.stimulus import fixture  # noqa: E402

POINTS = ((0.01, 0.0005), (0.5, 0.05), (1.5, 0.2))
KLU = ".options klu"


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name, corner = argv[1], ngspice.corner(argv[2])
    cell = cells.load(name)
    print(f"{name} {corner.name}: cell_rise, rise_transition, cell_fall, fall_transition (ps) at CLK transition "
          "(ns) and Q load (pF)")
    for index, given in enumerate(argv[3:4]):
        path, _, solver = given.partition("@")
        if solver not in ("", "sparse"):
            print(f"unknown solver {solver!r}", file=sys.stderr)
            return 2
        deck = fixture(name, Path(path), corner, cell.inputs, cell.outputs)
        if KLU not in deck:
            raise ngspice.NgspiceError(f"the fixture no longer holds {KLU!r}")
        if solver:
            deck = deck.replace(KLU, ".options sparse")
        session = Session(ROOT / "build" / "study" / f"extraction_{corner.name}_{index}")
        session.load(deck)
        flop = FlipFlop(session, cell, corner.vdd)
        started = time.monotonic()
        lines = []
        for slew, load in POINTS:
            point = flop.delay_point(slew * NS, load * PF)[flop.outputs[0]]
            lines.append(f"  {slew:g} ns, {load:g} pF: " + ", ".join(
                f"{point[key] / 1e-12:.2f}" for key in ("cell_rise", "rise_transition", "cell_fall",
                                                        "fall_transition")))
        print(f"{path} ({solver or 'klu'}): {time.monotonic() - started:.2f} s")
        print("\n".join(lines), flush=True)
        session.close()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
