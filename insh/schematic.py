"""Reads device sizes and connections from a hand-written cell schematic."""

import re
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float


_SIZE = re.compile(r"^(w|l)=([0-9.eE+-]+)(u?)$", re.IGNORECASE)


def _size(token):
    match = _SIZE.match(token)
    if not match:
        raise ValueError(f"unreadable size {token!r}")
    value = float(match.group(2))
    if match.group(3):
        value *= 1e-6
    value = round(value, 6)
    if value <= 0:
        raise ValueError(f"size {token!r} is not a positive length in um")
    return match.group(1).lower(), value


def read_subckt(path, name=None):
    """Ports and devices of one subcircuit, joined over '+' continuation lines."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    ports, devices, inside = None, {}, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise ValueError(f"{path}: nested .subckt")
            if name is None or words[1] == name:
                inside, ports = True, words[2:]
            continue
        if keyword == ".ends":
            if inside:
                inside = False
                break
            continue
        if not inside:
            continue
        if keyword[0] != "x" or len(words) < 6:
            raise ValueError(f"{path}: unexpected line {line!r}")
        sizes = dict(_size(word) for word in words[6:] if word.lower().startswith(("w=", "l=")))
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"{path}: device {words[0]} lacks w or l")
        devices[words[0]] = Device(words[0], words[1], words[2], words[3], words[4], words[5],
                                   sizes["w"], sizes["l"])
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name or ''}".strip())
    if inside:
        raise ValueError(f"{path}: subcircuit has no .ends")
    return ports, devices
