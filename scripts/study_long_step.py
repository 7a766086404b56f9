"""Captures near a constraint boundary, judged at the end of the long high phase, at several coarse steps.

    python scripts/study_long_step.py CELL CORNER KIND DIRECTION CLOCK_SLEW_NS DATA_SLEW_NS VALUE_NS [VALUE_NS ...]

KIND is setup or hold and DIRECTION rise or fall, the data edge. Each value is run once with a 10 ps maximum
step through the whole high phase and without the early stop, the reference, and once for each coarse step as
the characteriser runs it: 10 ps up to the short run's judging time, then steps of up to the coarse step,
stopping once Q crosses 50% away from the captured level. Prints one line per value: the outcome, the time
at which a lost run stopped or the voltage of the node that the definition names for the captured level at
the end (for the reference always the voltage, and Q's), and the seconds each run took.
"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from insh import ngspice  # noqa: E402
from insh.char import cell as cells  # noqa: E402
from insh.char import measure  # noqa: E402
from insh.char.flipflop import CONSTRAINT_LOAD_PF, FINE_STEP, NS, PF, FlipFlop  # noqa: E402
from insh.char.session import Session  # noqa: E402
from insh.char.stimulus import fixture  # noqa: E402

COARSE_STEPS = (100e-12, 1e-9, 2e-9, 5e-9, 10e-9)


def main(argv):
    if len(argv) < 8 or argv[3] not in ("setup", "hold") or argv[4] not in ("rise", "fall"):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    name, corner_name, kind, direction = argv[1:5]
    slew_clock, slew_data = float(argv[5]) * NS, float(argv[6]) * NS
    values = [float(word) * NS for word in argv[7:]]
    cell = cells.load(name)
    corner = ngspice.corner(corner_name)
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    session = Session(ROOT / "build" / "study" / f"long_step_{corner_name}_{kind}_{direction}_{argv[5]}_{argv[6]}")
    session.load(fixture(name, netlist, corner, cell.inputs, cell.outputs))
    flop = FlipFlop(session, cell, corner.vdd)
    load = CONSTRAINT_LOAD_PF * PF
    references = flop.reference_delay(slew_clock, load)
    test = flop.setup_passes if kind == "setup" else flop.hold_passes
    captured = (1 if direction == "rise" else 0) if kind == "setup" else (0 if direction == "rise" else 1)
    node = next(iter(cell.settled[captured]))

    print(f"{name} {corner_name} {kind} {direction}, CLK slew {argv[5]} ns, D slew {argv[6]} ns, high phase "
          f"{cell.long_phase_ns:g} ns, {node} at the end")
    resume = session.resume
    output = cell.outputs[0].lower()
    for value in values:
        outcomes = []
        for step in (FINE_STEP, *COARSE_STEPS):
            # the reference runs to the end of the phase, whatever Q does
            session.resume = (lambda halt=None: resume()) if step == FINE_STEP else resume
            started = time.monotonic()
            held = test(value, slew_clock, slew_data, direction, references, load,
                        high=cell.long_phase_ns * NS, judge_delay=False, max_step=step)
            waves = flop.long_run.waves
            seconds = time.monotonic() - started
            if flop.halted:
                seen = f"lost at {waves['time'][-1] / NS:.1f} ns"
            else:
                seen = f"{'holds' if held else 'lost'}, {node} {waves[f'xdut.{node.lower()}'][-1]:.3f} V"
                if step == FINE_STEP:
                    away = "fall" if captured else "rise"
                    edge = flop.capture_edge + cell.long_phase_ns * NS
                    crossed = measure.crossing(waves["time"], waves[output], 0.5 * corner.vdd, away,
                                               edge - cell.long_phase_ns * NS + 1 * NS, edge)
                    seen += f", Q {waves[output][-1]:.3f} V" + (f", Q crossed 50% at {crossed / NS:.1f} ns"
                                                               if crossed is not None else "")
            outcomes.append(f"{step / 1e-12:.0f} ps: {seen}, {seconds:.1f} s")
        print(f"{kind} {value / NS * 1000:.0f} ps | " + " | ".join(outcomes), flush=True)
    session.resume = resume
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
