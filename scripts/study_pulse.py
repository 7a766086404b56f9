"""Second simulation of the pulse width of insh_pgen_1 beside the pgen_pulse bench.

    python scripts/study_pulse.py [--bench-log DIR] [--folder DIR]

The bench integrates the time that P spends above half of VDD at the farthest of eight latches on the stated
wire. This study runs the characteriser's own fixture instead: the extracted generator alone, with one lumped
capacitor equal to the wire and the eight latches' P capacitance from the Liberty, and the width between the
50% crossings of P. For each corner and CLK transition it prints both widths and their ratio, and exits 1 when
a ratio lies outside RATIO_LIMITS or an input is missing.
"""

import argparse
import json
import re
import sys
from pathlib import Path

from insh import ngspice
from insh.char import cell as cells
from insh.char import liberty
from insh.char.pulse import PulseGenerator
from insh.char.session import Session
from insh.char.stimulus import fixture

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pulse_range import RangeError, total_load  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
# the CLK transitions of the bench's two bytes, in the order that it prints pulse_ps
SLEWS_NS = (0.01, 0.2)
# the two methods agree within this ratio; a swapped edge or a factor of 2 falls far outside
RATIO_LIMITS = (0.85, 1.15)
FIGURE = re.compile(r"^\s*pulse_ps\s*=\s*(\S+)", re.MULTILINE)


class StudyError(RuntimeError):
    pass


def bench_widths(log):
    """The pulse_ps values of one bench run, in the order printed."""
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise StudyError(f"no bench log at {log}") from None
    words = FIGURE.findall(text)
    if len(words) != len(SLEWS_NS):
        raise StudyError(f"{log} prints pulse_ps {len(words)} times, not {len(SLEWS_NS)}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise StudyError(f"{log}: garbled pulse_ps {words}") from None


def compare(bench, fixture_widths, limits=RATIO_LIMITS):
    """Ratio of each bench width to the fixture's, and the reasons any lies outside the limits."""
    if len(bench) != len(fixture_widths):
        raise StudyError(f"{len(bench)} bench widths against {len(fixture_widths)} of the fixture")
    ratios, reasons = [], []
    for slew, measured, second in zip(SLEWS_NS, bench, fixture_widths):
        if second <= 0:
            raise StudyError(f"the fixture gives a width of {second} ps at a CLK transition of {slew} ns")
        ratio = measured / second
        ratios.append(ratio)
        if not limits[0] <= ratio <= limits[1]:
            reasons.append(f"at a CLK transition of {slew} ns the bench gives {measured:.1f} ps and the fixture "
                           f"{second:.1f} ps, a ratio of {ratio:.3f}")
    return ratios, reasons


def fixture_widths(corner, netlist, definition, load, folder):
    cell = cells.parse(definition, "insh_pgen_1")
    session = Session(Path(folder) / corner.name)
    session.load(fixture(cell.name, netlist, corner, cell.inputs, cell.outputs))
    generator = PulseGenerator(session, cell, corner.vdd)
    widths = [generator.delay_point(slew * 1e-9, load * 1e-12)["p"]["width"] * 1e12 for slew in SLEWS_NS]
    session.close()
    return widths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/study_pulse.py", description=__doc__.splitlines()[0])
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--bench-log", required=True, help="run.log of the pgen_pulse bench at the corner")
    parser.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "insh_pgen_1.spice"))
    parser.add_argument("--definition", default=str(ROOT / "cells" / "insh_pgen_1" / "definition.json"))
    parser.add_argument("--lib", default=str(ROOT / "lib" / "insh__{corner}.lib"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "study_pulse"))
    options = parser.parse_args(argv)
    try:
        corner = ngspice.corner(options.corner)
        definition = json.loads(Path(options.definition).read_text())
        load = total_load(definition["pulse"], liberty.read(options.lib.format(corner=corner.name)))
        bench = bench_widths(options.bench_log)
        second = fixture_widths(corner, options.netlist, definition, load, options.folder)
        ratios, reasons = compare(bench, second)
    except (StudyError, RangeError, ngspice.NgspiceError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"study_pulse: {error}", file=sys.stderr)
        return 1
    print(f"{corner.name}: lumped load {load * 1e3:.2f} fF")
    for slew, measured, width, ratio in zip(SLEWS_NS, bench, second, ratios):
        print(f"{corner.name}: CLK {slew} ns: bench {measured:.1f} ps, fixture {width:.1f} ps, ratio {ratio:.3f}")
    for reason in reasons:
        print(f"study_pulse: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
