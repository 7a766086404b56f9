"""The kit's combined models for one corner, with only the FET models that a netlist uses.

The corner's section of libs.tech/combined/sky130.lib.spice is followed line by line, except that its include of
continuous/models_fet.spice (about 2 MB, most of a 10 s load) becomes one directive for each device subcircuit
that the netlists name. The session reads each such subcircuit from the kit's file when it loads the deck, so
no part of the models is written anywhere.
"""

import re
from functools import lru_cache
from pathlib import Path

from insh import ngspice

FET_FILE = "continuous/models_fet.spice"
# a deck line that the session replaces by one subcircuit of a model file
DIRECTIVE = "*@subckt"

_INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?\s*$", re.IGNORECASE)
_WORD = re.compile(r"[A-Za-z0-9_]+")


class ModelError(ngspice.NgspiceError):
    pass


@lru_cache(maxsize=None)
def subcircuits(path):
    """{name: (first, last)} line numbers, from 0, of every .subckt block of a model file."""
    found, name, first = {}, None, None
    for number, line in enumerate(_lines(path)):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            if name is not None:
                raise ModelError(f"{path}: .subckt {words[1]} opens inside {name}")
            name, first = words[1], number
        elif keyword == ".ends":
            if name is None or (len(words) > 1 and words[1] != name):
                raise ModelError(f"{path}: line {number + 1} closes no open subcircuit")
            found[name] = (first, number)
            name = None
    if name is not None:
        raise ModelError(f"{path}: {name} is never closed")
    return found


@lru_cache(maxsize=None)
def _lines(path):
    return tuple(Path(path).read_text().splitlines())


def block(path, name):
    """The lines of one subcircuit of a model file, from .subckt to .ends."""
    blocks = subcircuits(str(path))
    if name not in blocks:
        raise ModelError(f"{path} has no subcircuit {name}")
    first, last = blocks[name]
    return list(_lines(str(path))[first:last + 1])


def used(netlists, path):
    """Names of the model file's subcircuits that appear as a word in any of the netlists, or in a subcircuit
    so chosen, in sorted order. ngspice reads names without regard to case, and so does this."""
    names = {name.lower(): name for name in subcircuits(str(path))}
    words = set()
    for netlist in netlists:
        words |= {word.lower() for word in _WORD.findall(Path(netlist).read_text())}
    chosen, new = set(), names.keys() & words
    while new:
        chosen |= new
        called = {word.lower() for name in new for line in block(path, names[name])[1:]
                  for word in _WORD.findall(line)}
        new = (names.keys() & called) - chosen
    return sorted(names[name] for name in chosen)


def section(corner, netlists, library=None):
    """Deck lines of the corner's model section, with the FET models cut to those the netlists use."""
    library = Path(library or ngspice.model_library())
    lines = library.read_text().splitlines()
    opening = [index for index, line in enumerate(lines) if line.split()[:2] == [".lib", corner.section]]
    if len(opening) != 1:
        raise ModelError(f"{library} has {len(opening)} sections {corner.section}")
    out = [f"* {library.name} section {corner.section}, with the FET models that the cell uses"]
    fets = 0
    for line in lines[opening[0] + 1:]:
        if line.split()[:2] == [".endl", corner.section]:
            break
        match = _INCLUDE.match(line.strip())
        if match and match.group(1) == FET_FILE:
            path = library.parent / FET_FILE
            devices = used(netlists, path)
            if not devices:
                raise ModelError(f"no netlist names a device of {path}")
            out += [f"{DIRECTIVE} {name} {path}" for name in devices]
            fets += 1
        elif match:
            out.append(f'.include "{library.parent / match.group(1)}"')
        elif line.strip() and not line.startswith("*"):
            out.append(line)
    else:
        raise ModelError(f"{library}: section {corner.section} is never closed")
    if fets != 1:
        raise ModelError(f"{library}: section {corner.section} includes {FET_FILE} {fets} times")
    return out


def expand(text):
    """The deck with each directive replaced by the subcircuit it names."""
    lines = []
    for line in text.splitlines():
        words = line.strip().split(maxsplit=2)
        if words[:1] == [DIRECTIVE]:
            if len(words) != 3 or not Path(words[2]).is_file():
                raise ModelError(f"unreadable model directive {line!r}")
            lines += block(words[2], words[1])
        else:
            lines.append(line)
    return lines
