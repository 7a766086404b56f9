"""What the characteriser reads from a cell's definition.json."""

import json
import math
from dataclasses import dataclass, replace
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
    points: dict = None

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

    def _picked(self, index, kind, pin=None):
        """The index, or only those of its points that the definition's points name for the kind."""
        wanted = (self.points or {}).get(kind)
        if wanted is not None and pin is not None:
            wanted = wanted.get(pin)
        if wanted is None:
            return index
        return tuple(value for value in index if any(math.isclose(value, point, rel_tol=1e-6) for point in wanted))

    def slews(self, pin):
        """The kit's transition index, stopped at the pin's max_transition, which ends the index."""
        limit = self.port(pin).max_transition_ns
        if limit is None:
            return self._picked(SLEWS_NS, "slews_ns", pin)
        index = tuple(slew for slew in SLEWS_NS if slew < limit - 1e-9)
        return self._picked(index + (limit,), "slews_ns", pin)

    def pulse_slews(self, pin):
        """Transition index of the least pulse width: the constraint index, or the definition's own points where
        the width bends sharply (where the ramp itself becomes the least width)."""
        return self._picked(self.pulse_slews_ns or self._constraint_index(pin), "pulse_slews_ns")

    def loads(self):
        """The kit's load index, stopped at a pulse output's largest load, which ends the index."""
        limit = (self.pulse or {}).get("max_load_pf")
        if limit is None:
            return self._picked(LOADS_PF, "loads_pf")
        return self._picked(tuple(load for load in LOADS_PF if load < limit - 1e-9) + (limit,), "loads_pf")

    def _constraint_index(self, pin):
        limit = self.port(pin).max_transition_ns or CONSTRAINT_SLEWS_NS[-1]
        return (CONSTRAINT_SLEWS_NS[0], round(limit / 3, 4), limit) if limit < CONSTRAINT_SLEWS_NS[-1] \
            else CONSTRAINT_SLEWS_NS

    def constraint_slews(self, pin):
        return self._picked(self._constraint_index(pin), "constraint_slews_ns", pin)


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
        points=characterisation.get("points"),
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
    _check_points(cell, where)
    return cell


POINT_KINDS = {"slews_ns": "pins", "constraint_slews_ns": "pins", "loads_pf": "list", "pulse_slews_ns": "list"}


def _check_points(cell, where):
    """Each point that a definition names must lie on the index it picks from, so that every table stays a
    part of the whole grid; a point off the grid, an unknown kind or pin, or a kind left empty is an error."""
    points = cell.points
    if points is None:
        return
    if not isinstance(points, dict) or set(points) - set(POINT_KINDS):
        raise DefinitionError(f"{where}: points must be a table of {', '.join(POINT_KINDS)}")
    full = replace(cell, points=None)
    for kind, shape in POINT_KINDS.items():
        if kind not in points:
            continue
        lists = points[kind] if shape == "pins" else {None: points[kind]}
        if not isinstance(lists, dict):
            raise DefinitionError(f"{where}: points {kind} must name pins")
        for pin, wanted in lists.items():
            if pin is not None and pin not in cell.inputs:
                raise DefinitionError(f"{where}: points {kind} names {pin}, which is no input")
            index = {"slews_ns": lambda: full.slews(pin), "constraint_slews_ns": lambda: full.constraint_slews(pin),
                     "loads_pf": full.loads, "pulse_slews_ns": lambda: full.pulse_slews(cell.clock)}[kind]()
            if not isinstance(wanted, list) or not wanted:
                raise DefinitionError(f"{where}: points {kind} {pin or ''} must list at least one value")
            off = [value for value in wanted
                   if not any(math.isclose(value, point, rel_tol=1e-6) for point in index)]
            if off:
                raise DefinitionError(f"{where}: points {kind} {pin or ''} {off} lie off the index {list(index)}")
