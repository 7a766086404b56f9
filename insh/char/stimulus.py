"""Input ramps and the fixture deck around one cell."""

from dataclasses import dataclass
from pathlib import Path

from insh import ngspice
from insh.char import models

# 20% to 80% of a straight ramp, as in the kit's "ramp" driver waveform
SLEW_SHARE = 0.6


def ramp_time(slew):
    """Full 0 to 100% time of a straight ramp with the given 20% to 80% slew."""
    if slew <= 0:
        raise ValueError(f"slew {slew} is not positive")
    return slew / SLEW_SHARE


@dataclass(frozen=True)
class Edge:
    time: float     # 50% crossing, s
    level: int      # level after the edge, 0 or 1
    slew: float     # 20% to 80%, s


def pwl(start, edges, vdd):
    """PWL points of an input that starts at level start and follows the edges, which must not overlap."""
    points = [(0.0, start * vdd)]
    level = start
    for edge in edges:
        if edge.level not in (0, 1):
            raise ValueError(f"edge level {edge.level} is not 0 or 1")
        if edge.level == level:
            raise ValueError(f"edge at {edge.time:.4g} s does not change the level {level}")
        half = ramp_time(edge.slew) / 2
        begin, end = edge.time - half, edge.time + half
        if begin < points[-1][0] - 1e-15:
            raise ValueError(f"edge at {edge.time:.4g} s begins before the previous one has ended")
        if begin <= points[-1][0]:
            points.pop()
        points += [(begin, level * vdd), (end, edge.level * vdd)]
        level = edge.level
    return points


# ngspice drops an alter line longer than this without a word, so longer vectors are refused
ALTER_LIMIT = 1000


def pwl_vector(points):
    vector = "[ " + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + " ]"
    if len(vector) > ALTER_LIMIT:
        raise ValueError(f"a PWL of {len(points)} points is too long for one alter line")
    return vector


def subckt_ports(netlist, cell):
    """Port order of the cell's subcircuit in a netlist."""
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ngspice.NgspiceError(f"no subcircuit {cell} in {netlist}")


SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


def header(netlist, corner, whole=False):
    """Models, temperature and the cell's netlist. The models are the corner's section with only the FET models
    that the netlist uses, or the whole section where asked. KLU solves the RC netlist about twice as fast as the
    default sparse solver, to the same printed digits (doc/characterisation.md)."""
    library = [f'.lib "{ngspice.model_library()}" {corner.section}'] if whole else models.section(corner, [netlist])
    return [
        *library,
        f".temp {corner.temp}",
        ".options klu",
        f'.include "{Path(netlist).resolve()}"',
    ]


def _nodes(cell, netlist, inputs, outputs):
    ports = subckt_ports(netlist, cell)
    missing = [name for name in [*inputs, *outputs, *SUPPLY_NODES] if name not in ports]
    if missing:
        raise ngspice.NgspiceError(f"{cell} in {netlist} has no port {', '.join(missing)}")
    return [SUPPLY_NODES.get(port, port.lower()) for port in ports]


def states(cell, netlist, corner, inputs, outputs, levels, nodesets):
    """Deck with one copy of the cell for each state, its inputs held at the state's levels and its nodes
    started from the voltages given, for operating points in every state at once.

    Copy n sits in subcircuit state<n> as x<n>, so that its nets read x<n>.q and x<n>.xdut.<node>, and its
    sources x<n>.vpwr and x<n>.v<pin>.
    """
    nodes = _nodes(cell, netlist, inputs, outputs)
    lines = [f"* {cell} leakage states at {corner.name}", *header(netlist, corner)]
    for index, (state, voltages) in enumerate(zip(levels, nodesets)):
        lines += [f".subckt state{index}", f"vpwr vpwr 0 {corner.vdd}"]
        lines += [f"v{pin.lower()} {pin.lower()} 0 {state[pin] * corner.vdd}" for pin in inputs]
        lines += [f"xdut {' '.join(nodes)} {cell}", ".ends", f"x{index} state{index}"]
        lines += [f".nodeset v(x{index}.{name})={value:.6g}" for name, value in sorted(voltages.items())]
    lines += [".end", ""]
    return "\n".join(lines)


def fixture(cell, netlist, corner, inputs, outputs, whole=False):
    """Deck with the kit's models, the cell, one PWL source per input and a capacitor on each output.

    Sources are named v<pin> and capacitors c<pin>, in lower case, so that runs can alter them.
    """
    nodes = _nodes(cell, netlist, inputs, outputs)
    lines = [f"* {cell} characterisation fixture at {corner.name}", *header(netlist, corner, whole),
             f"vpwr vpwr 0 {corner.vdd}"]
    lines += [f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in inputs]
    lines += [f"c{pin.lower()} {pin.lower()} 0 1f" for pin in outputs]
    lines += [f"xdut {' '.join(nodes)} {cell}", ".end", ""]
    return "\n".join(lines)
