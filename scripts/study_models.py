"""Delays with the whole model section against delays with only the FET models that the netlist uses.

    python scripts/study_models.py CORNER CELL [CELL ...]

For each cell, one delay point (CLK or enable transition 0.122474 ns, 9.0 fF on the output) is run twice on the
extracted netlist, each in a process of its own because libngspice is held once per process: once with the
corner's whole section of the combined models and once with the FET models cut to the devices the netlist
names. Prints the load time and every delay and transition of both, and fails where any differs by more than
0.01 ps.
"""

import json
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char.flipflop import NS, PF  # noqa: E402
from insh.char.worker import FIXTURES  # noqa: E402

SLEW_NS = 0.122474
LOAD_PF = 0.0090016
LIMIT_PS = 0.01
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "pulse_end")


def measure(name, corner_name, whole):
    """Load time and the figures of one delay point, in this process."""
    from insh.char.session import Session
    from insh.char.stimulus import fixture

    kit = ROOT / "kit" / f"{name}.json"
    cell = cells.parse(json.loads(kit.read_text()), str(kit)) if kit.is_file() else cells.load(name)
    corner = ngspice.corner(corner_name)
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not netlist.is_file():
        raise ngspice.NgspiceError(f"no netlist at {netlist}; run `make extract`")
    session = Session(ROOT / "build" / "study" / f"models_{name}_{corner_name}_{'whole' if whole else 'cut'}")
    started = time.monotonic()
    session.load(fixture(name, netlist, corner, cell.inputs, cell.outputs, whole=whole))
    loaded = time.monotonic() - started
    point = FIXTURES[cell.kind](session, cell, corner.vdd).delay_point(SLEW_NS * NS, LOAD_PF * PF)
    session.close()
    output = cell.outputs[0].lower()
    return {"load_seconds": loaded, **{key: value / 1e-12 for key, value in point[output].items() if key in FIGURES}}


def compare(corner_name, names):
    lines, worst = [], 0.0
    for name in names:
        found = {}
        for variant in ("whole", "cut"):
            done = subprocess.run([sys.executable, __file__, "--one", name, corner_name, variant],
                                  capture_output=True, text=True)
            if done.returncode != 0:
                raise ngspice.NgspiceError(f"{name} with the {variant} models failed: {done.stderr.strip()}")
            found[variant] = json.loads(done.stdout)
        keys = sorted(set(found["whole"]) - {"load_seconds"})
        if not keys or keys != sorted(set(found["cut"]) - {"load_seconds"}):
            raise ngspice.NgspiceError(f"{name}: the two runs give different figures")
        for key in keys:
            difference = found["cut"][key] - found["whole"][key]
            worst = max(worst, abs(difference))
            lines.append(f"{name} {corner_name} {key}: whole {found['whole'][key]:.4f} ps, cut "
                         f"{found['cut'][key]:.4f} ps, difference {difference:+.4f} ps")
        lines.append(f"{name} {corner_name} load: whole {found['whole']['load_seconds']:.2f} s, cut "
                     f"{found['cut']['load_seconds']:.2f} s")
    return lines, worst


def main(argv):
    if len(argv) >= 2 and argv[1] == "--one":
        print(json.dumps(measure(argv[2], argv[3], argv[4] == "whole")))
        return 0
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lines, worst = compare(argv[1], argv[2:])
    except ngspice.NgspiceError as error:
        print(f"study_models: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"largest difference {worst:.4f} ps, limit {LIMIT_PS} ps")
    return 0 if worst <= LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
