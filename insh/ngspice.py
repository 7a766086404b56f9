"""Batch ngspice runs on the kit's models, one thread each, with their printed figures."""

import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path


class NgspiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = {
    "tt_025C_1v80": Corner("tt_025C_1v80", "tt", 1.80, 25.0),
    "ss_100C_1v60": Corner("ss_100C_1v60", "ss", 1.60, 100.0),
    "ff_n40C_1v95": Corner("ff_n40C_1v95", "ff", 1.95, -40.0),
    # fast silicon at 100 C, where leakage is highest: the retention point of finding S3, run by studies only
    "ff_100C_1v95": Corner("ff_100C_1v95", "ff", 1.95, 100.0),
}

# the same start-up settings that signoff gives ngspice on sky130
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
set norefvalue
set numdgt=10
"""

TIMEOUT_SECONDS = 3600

_PLACEHOLDER = re.compile(r"@([A-Z][A-Z0-9_]*)@")
_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE)
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation interrupted|simulation\(s\) aborted|timestep too small"
    r"|unable to open|could not find a valid modelname|no such command|unknown subckt"
    r"|^too (few|many) parameters|is not a valid .* line",
    re.IGNORECASE,
)


def corner(name):
    if name not in CORNERS:
        raise NgspiceError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    return CORNERS[name]


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NgspiceError("PDK_ROOT is not set")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise NgspiceError(f"no model library at {path}")
    return path


def fill(template, values):
    """Replace every @NAME@ of a deck template. A placeholder left open or a value never used is an error."""
    wanted = set(_PLACEHOLDER.findall(template))
    given = set(values)
    if wanted - given:
        raise NgspiceError(f"no value for placeholder {', '.join(sorted(wanted - given))}")
    if given - wanted:
        raise NgspiceError(f"the template has no placeholder {', '.join(sorted(given - wanted))}")
    return _PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def errors(text):
    return [line.strip() for line in text.splitlines() if _ERROR.search(line)]


def failed_measures(text):
    return sorted({match.group(1).lower() for match in map(_FAILED_MEASURE.match, text.splitlines()) if match})


def figures(text, names):
    """The named figures printed as 'name = number', in lower case. Each must appear once, as a number."""
    wanted = {name.lower() for name in names}
    if not wanted:
        raise ValueError("ask for at least one figure")
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if name in found:
            raise NgspiceError(f"{name} is printed more than once")
        if word.lower() == "failed":
            raise NgspiceError(f"measure {name} failed")
        if not _NUMBER.fullmatch(word):
            raise NgspiceError(f"garbled value for {name}: {line.strip()!r}")
        value = float(word)
        if not math.isfinite(value):
            raise NgspiceError(f"{name} is not finite: {line.strip()!r}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise NgspiceError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def run(deck, folder, names, timeout=TIMEOUT_SECONDS):
    """Run the deck text with `ngspice -b` in folder and return the named figures as floats."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")

    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice ran past {timeout} s in {folder}") from None
    (folder / "run.log").write_text(done.stdout)
    (folder / "run.err").write_text(done.stderr)

    text = done.stdout + "\n" + done.stderr
    failed = failed_measures(text)
    if failed:
        raise NgspiceError(f"failed measure {', '.join(failed)} in {folder}")
    found = errors(text)
    if found:
        raise NgspiceError(f"ngspice error in {folder}: {'; '.join(found[:3])}")
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with code {done.returncode} in {folder}")
    try:
        return figures(done.stdout, names)
    except NgspiceError as error:
        raise NgspiceError(f"{error} (see {folder / 'run.log'})") from None
