"""What the characteriser reads from a cell's definition.json."""

import json
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# the kit's grid, in ns and pF; the loads are those of sky130_fd_sc_hd__dfxtp_1's output tables
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS_PF = (0.0005, 0.0013104, 0.0034346, 0.0090016, 0.0235923, 0.0618331, 0.1620583)
CONSTRAINT_SLEWS_NS = (0.01, 0.5, 1.5)


class DefinitionError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str
    max_transition_ns: float = None


@dataclass(frozen=True)
class Cell:
    name: str
    description: str
    equivalent: str
    ports: tuple
    function: dict
    state: dict
    settled: dict
    static: dict
    long_phase_ns: float
    pulse: dict = None
    pulse_slews_ns: tuple = None

    @property
    def inputs(self):
        return [port.name for port in self.ports if port.direction == "input" and port.use != "power"]

    @property
    def outputs(self):
        return [port.name for port in self.ports if port.direction == "output"]

    @property
    def kind(self):
        return self.state["kind"] if self.state else "pulse"

    @property
    def clock(self):
        """The pin whose edge stores or launches: a flip-flop's clock, a latch's enable, a generator's input."""
        if self.kind == "ff":
            return self.state["clocked_on"]
        if self.kind == "latch":
            return self.state["enable"]
        return self.pulse["input"]

    @property
    def data(self):
        return [pin for pin in self.inputs if pin != self.clock]

    def port(self, name):
        for port in self.ports:
            if port.name == name:
                return port
        raise DefinitionError(f"{self.name} has no port {name}")

    def slews(self, pin):
        """The kit's transition index, stopped at the pin's max_transition, which ends the index."""
        limit = self.port(pin).max_transition_ns
        if limit is None:
            return SLEWS_NS
        index = tuple(slew for slew in SLEWS_NS if slew < limit - 1e-9)
        return index + (limit,)

    def pulse_slews(self, pin):
        """Transition index of the least pulse width: the constraint index, or the definition's own points where
        the width bends sharply (where the ramp itself becomes the least width)."""
        return self.pulse_slews_ns or self.constraint_slews(pin)

    def loads(self):
        """The kit's load index, stopped at a pulse output's largest load, which ends the index."""
        limit = (self.pulse or {}).get("max_load_pf")
        if limit is None:
            return LOADS_PF
        return tuple(load for load in LOADS_PF if load < limit - 1e-9) + (limit,)

    def constraint_slews(self, pin):
        limit = self.port(pin).max_transition_ns or CONSTRAINT_SLEWS_NS[-1]
        return (CONSTRAINT_SLEWS_NS[0], round(limit / 3, 4), limit) if limit < CONSTRAINT_SLEWS_NS[-1] \
            else CONSTRAINT_SLEWS_NS


def _require(data, key, where):
    if key not in data:
        raise DefinitionError(f"{where} has no {key!r}")
    return data[key]


def load(name, root=ROOT):
    path = Path(root, "cells", name, "definition.json")
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise DefinitionError(f"no definition at {path}") from None
    except json.JSONDecodeError as error:
        raise DefinitionError(f"{path} is not JSON: {error}") from None
    return parse(data, str(path))


def _settled(data, where):
    """Inner nodes and the rail each must reach once the state has taken a level, keyed by that level."""
    settled = {}
    for level, nodes in data.items():
        if level not in ("0", "1"):
            raise DefinitionError(f"{where}: settled level {level!r} is not '0' or '1'")
        for node, rail in nodes.items():
            if rail not in (0, 1):
                raise DefinitionError(f"{where}: settled rail {rail!r} of {node} is not 0 or 1")
        settled[int(level)] = dict(nodes)
    return settled


def parse(data, where="definition"):
    name = _require(data, "name", where)
    ports = []
    for entry in _require(data, "ports", where):
        direction = _require(entry, "direction", f"{where} port")
        if direction not in ("input", "output", "inout"):
            raise DefinitionError(f"{where}: port {entry.get('name')} has direction {direction!r}")
        limit = entry.get("max_transition_ns")
        if limit is not None and not 0 < limit <= SLEWS_NS[-1]:
            raise DefinitionError(f"{where}: max_transition_ns {limit} of {entry['name']} is outside the grid")
        ports.append(Port(_require(entry, "name", f"{where} port"), direction,
                          _require(entry, "use", f"{where} port"), limit))
    state = data.get("state")
    pulse = data.get("pulse")
    if (state is None) == (pulse is None):
        raise DefinitionError(f"{where} must have either a state or a pulse")
    if state is not None:
        needed = {"ff": ("variables", "clocked_on", "next_state"), "latch": ("variables", "enable", "data_in")}
        if state.get("kind") not in needed:
            raise DefinitionError(f"{where}: state kind {state.get('kind')!r} is not characterised yet")
        for key in needed[state["kind"]]:
            _require(state, key, f"{where} state")
    else:
        for key in ("input", "output"):
            _require(pulse, key, f"{where} pulse")
        limit = pulse.get("max_load_pf")
        if limit is not None and not LOADS_PF[0] < limit <= LOADS_PF[-1]:
            raise DefinitionError(f"{where}: max_load_pf {limit} is outside the grid")
    characterisation = data.get("characterisation", {})
    cell = Cell(
        name=name,
        description=_require(data, "description", where),
        equivalent=data.get("equivalent"),
        ports=tuple(ports),
        function=_require(data, "function", where),
        state=state,
        settled=_settled(characterisation.get("settled", {}), where),
        static=dict(characterisation.get("static", {})),
        long_phase_ns=float(characterisation.get("long_phase_ns", 0)),
        pulse=pulse,
        pulse_slews_ns=tuple(characterisation["pulse_slews_ns"]) if "pulse_slews_ns" in characterisation else None,
    )
    for pin, level in cell.static.items():
        if pin not in cell.inputs or level not in (0, 1):
            raise DefinitionError(f"{where}: static level {pin} = {level!r} is not 0 or 1 of an input")
    for pin in cell.function:
        if pin not in cell.outputs:
            raise DefinitionError(f"{where}: function of {pin}, which is no output")
    if cell.clock not in cell.inputs:
        raise DefinitionError(f"{where}: clock {cell.clock} is no input")
    if cell.pulse_slews_ns is not None:
        limit = cell.port(cell.clock).max_transition_ns or SLEWS_NS[-1]
        points = list(cell.pulse_slews_ns)
        if not points or points != sorted(set(points)) or points[0] <= 0 or abs(points[-1] - limit) > 1e-9:
            raise DefinitionError(f"{where}: pulse_slews_ns {points} must rise and end at the clock's limit {limit}")
    if pulse is not None and pulse["output"] not in cell.outputs:
        raise DefinitionError(f"{where}: pulse output {pulse['output']} is no output")
    return cell
