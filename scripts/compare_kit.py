"""The characteriser's sky130_fd_sc_hd__dfxtp_1 against the kit's own Liberty, in the characterisation page."""

import argparse
import math
import os
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from insh import ngspice
from insh.char import liberty

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
MARKER = "<!-- kit comparison -->"
LIMIT_PERCENT = 10.0
UNITS = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit")
THRESHOLDS = tuple(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct",
                                                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
                   for edge in ("rise", "fall")) + ("slew_derate_from_library",)

# the kit prints its indexes with more digits than the characteriser (0.1620580 against 0.1620583)

# The kit's ss_100C_1v60 grids run to 5 ns and 0.346 pF and share only their first index values with the
# characteriser's grid, so every table is read at its first point.
TRANSITION_NS = 0.01
LOAD_PF = 0.0005

DEFAULT_KIT = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
DEFAULT_OURS = "build/kit/kit__{corner}.lib"
DEFAULT_TEMPLATE = "doc/characterisation.in.md"
DEFAULT_NOTES = "doc/kit_comparison_notes.toml"


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Quantity:
    name: str
    unit: str
    scale: float
    pin: str = None
    timing_type: str = None
    table: str = None
    point: tuple = ()
    attribute: str = None

    def where(self):
        """The point in words, with the pin that each index belongs to."""
        if not self.point:
            return ""
        if self.timing_type in ("setup_rising", "hold_rising"):
            pins = ("CLK", "D")
        elif self.pin == "Q":
            pins = ("CLK", "Q")
        elif self.timing_type:
            pins = ("CLK",)
        else:
            pins = (self.pin,)
        units = ("ns", "pF" if self.pin == "Q" else "ns")
        return ", ".join(f"{pin} {value:g} {unit}" for pin, value, unit in zip(pins, self.point, units))


DELAY = (TRANSITION_NS, LOAD_PF)
CONSTRAINT = (TRANSITION_NS, TRANSITION_NS)
QUANTITIES = [
    *(Quantity(name, "ps", 1e3, "Q", "rising_edge", name, DELAY)
      for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")),
    *(Quantity(f"{kind} {table}", "ps", 1e3, "D", f"{kind}_rising", table, CONSTRAINT)
      for kind in ("setup", "hold") for table in ("rise_constraint", "fall_constraint")),
    Quantity("min_pulse_width high", "ps", 1e3, "CLK", "min_pulse_width", "rise_constraint", (TRANSITION_NS,)),
    Quantity("min_pulse_width low", "ps", 1e3, "CLK", "min_pulse_width", "fall_constraint", (TRANSITION_NS,)),
    *(Quantity(f"{pin} {attribute}", "fF", 1e3, pin, attribute=attribute)
      for pin in ("CLK", "D") for attribute in ("rise_capacitance", "fall_capacitance")),
    Quantity("CLK internal power", "fJ", 1e3, "CLK", point=(TRANSITION_NS,)),
    Quantity("D internal power", "fJ", 1e3, "D", point=(TRANSITION_NS,)),
    Quantity("Q internal power", "fJ", 1e3, "Q", point=DELAY),
    Quantity("cell_leakage_power", "pW", 1e3, attribute="cell_leakage_power"),
]


def unquoted(value):
    return str(value).strip('"')


# reading liberty

def cut(content, name, where):
    """The text of one cell group, found by counting braces outside strings and comments."""
    found = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', content)
    if not found:
        raise CompareError(f"{where} has no cell {name}")
    depth, position, end = 0, found.end() - 1, len(content)
    while position < end:
        character = content[position]
        if content.startswith("/*", position):
            position = content.find("*/", position + 2)
            if position < 0:
                break
            position += 2
            continue
        if character == '"':
            position = content.find('"', position + 1)
            if position < 0:
                break
        elif character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return content[found.start():position + 1]
        position += 1
    raise CompareError(f"{where}: the group of cell {name} is not closed")


def definitions(content, where):
    """Units, thresholds and slew derating stated in the library header, before its first cell."""
    header = re.split(r"\bcell\s*\(", content, maxsplit=1)[0]
    found = {}
    match = re.search(r'capacitive_load_unit\s*\(\s*([-+.\deE]+)\s*,\s*"?(\w+)"?\s*\)', header)
    if match:
        found["capacitive_load_unit"] = f"{float(match.group(1)):g}{match.group(2).lower()}"
    for name in UNITS[:-1] + THRESHOLDS:
        match = re.search(rf'\b{name}\s*:\s*"?([^";\s]+)"?\s*;', header)
        if match:
            found[name] = float(match.group(1)) if name in THRESHOLDS else match.group(1).lower()
    missing = [name for name in UNITS + THRESHOLDS if name not in found]
    if missing:
        raise CompareError(f"{where} states no {', '.join(missing)}")
    return found


def first_line_command(content, where):
    match = re.match(r"/\*\s*generated by (.+?)\s*\*/", content)
    if not match:
        raise CompareError(f"{where} does not name the command that wrote it on its first line")
    return match.group(1)


def load(path, whole):
    """Header definitions and the cell group of dfxtp_1; a large file is cut down to the cell before it is
    parsed."""
    try:
        content = Path(path).read_text()
    except OSError:
        raise CompareError(f"no Liberty file at {path}") from None
    stated = definitions(content, path)
    if whole:
        try:
            library = liberty.read(path)
        except ngspice.NgspiceError as error:
            raise CompareError(str(error)) from None
        try:
            return stated, liberty.find_cell(library, CELL), content
        except ngspice.NgspiceError as error:
            raise CompareError(f"{path}: {error}") from None
    group = cut(content, CELL, path)
    try:
        library = parse_liberty("library (kit) {\n" + group + "\n}\n")
    except Exception as error:
        raise CompareError(f"{path} is not readable Liberty: {str(error).splitlines()[0]}") from None
    return stated, liberty.find_cell(library, CELL), content


def pin_group(cell, name, where):
    for group in cell.get_groups("pin"):
        if unquoted(group.args[0]) == name:
            return group
    raise CompareError(f"{where} has no pin {name}")


def only(groups, what, where):
    if len(groups) != 1:
        raise CompareError(f"{where} has {len(groups)} {what} groups, not one")
    return groups[0]


def at_point(table, point, where):
    """The table's value where each index holds the point's value."""
    try:
        return liberty.table_value(table, point, where)
    except liberty.LibertyError as error:
        raise CompareError(str(error)) from None


def value(cell, quantity, where):
    """A quantity of the cell, in Liberty units."""
    where = f"{where} {CELL}"
    if quantity.pin is None:
        found = cell.get(quantity.attribute)
        if found is None:
            raise CompareError(f"{where} has no {quantity.attribute}")
        return float(found)
    pin = pin_group(cell, quantity.pin, where)
    where = f"{where} pin {quantity.pin}"
    if quantity.attribute:
        found = pin.get(quantity.attribute)
        if found is None:
            raise CompareError(f"{where} has no {quantity.attribute}")
        return float(found)
    if quantity.timing_type:
        timing = only([group for group in pin.get_groups("timing")
                       if unquoted(group.get("timing_type")) == quantity.timing_type],
                      f"{quantity.timing_type} timing", where)
        where = f"{where} {quantity.timing_type}"
        return at_point(only(timing.get_groups(quantity.table), quantity.table, where), quantity.point,
                        f"{where} {quantity.table}")
    # the group without a `when` is the mean over the states, which is what the kit's single group is compared to
    groups = [group for group in pin.get_groups("internal_power")
              if (quantity.pin != "Q" or unquoted(group.get("related_pin")) == "CLK") and group.get("when") is None]
    power = only(groups, "internal_power", where)
    return sum(at_point(only(power.get_groups(edge), edge, where), quantity.point, f"{where} {edge}")
               for edge in ("rise_power", "fall_power"))


# the comparison

def difference(kit, ours):
    """Percent of the kit's value by which the characteriser's lies above it."""
    if kit == 0:
        return math.inf if ours != 0 else 0.0
    return (ours - kit) / abs(kit) * 100.0


def number(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def read_notes(path):
    try:
        notes = tomllib.loads(Path(path).read_text())
    except OSError:
        raise CompareError(f"no notes file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path} is not TOML: {error}") from None
    names = {quantity.name for quantity in QUANTITIES}
    for corner, entries in notes.items():
        if not isinstance(entries, dict):
            raise CompareError(f"{path}: {corner} is not a table of notes")
        for name, note in entries.items():
            if name not in names or not isinstance(note, str):
                raise CompareError(f"{path}: [{corner}] {name!r} is not a quantity with a sentence")
    return notes


def compare(corners, kit_pattern, ours_pattern, notes):
    """Rows of the table, the unexplained rows, and the command of each characteriser run."""
    rows, unexplained, commands, used = [], [], {}, set()
    for corner in corners:
        kit_path = kit_pattern.format(corner=corner)
        ours_path = ours_pattern.format(corner=corner)
        kit_terms, kit_cell, _ = load(kit_path, whole=False)
        ours_terms, ours_cell, content = load(ours_path, whole=True)
        commands[ours_path] = first_line_command(content, ours_path)
        differing = [f"{name} {kit_terms[name]} against {ours_terms[name]}" for name in kit_terms
                     if kit_terms[name] != ours_terms[name]]
        if differing:
            raise CompareError(f"{kit_path} and {ours_path} differ in {', '.join(differing)}")

        for quantity in QUANTITIES:
            kit = value(kit_cell, quantity, kit_path) * quantity.scale
            ours = value(ours_cell, quantity, ours_path) * quantity.scale
            percent = difference(kit, ours)
            note = notes.get(corner, {}).get(quantity.name)
            if abs(percent) <= LIMIT_PERCENT:
                verdict = f"within {LIMIT_PERCENT:g}%"
            elif note:
                verdict = note
                used.add((corner, quantity.name))
            else:
                verdict = "unexplained"
                unexplained.append(f"{quantity.name} at {corner}: kit {number(kit)} {quantity.unit}, "
                                   f"characteriser {number(ours)} {quantity.unit}")
            shown = f"{percent:+.1f}" if math.isfinite(percent) else "n/a"
            # a point just past the limit would otherwise read as exactly at it
            if shown.lstrip("+-") == f"{LIMIT_PERCENT:.1f}" and abs(percent) != LIMIT_PERCENT:
                shown = f"{percent:+.2f}"
            rows.append([f"{quantity.name} ({quantity.unit})", corner, quantity.where(), number(kit), number(ours),
                         shown, verdict])
    unused = [f"[{corner}] {name}" for corner, entries in notes.items() for name in entries
              if (corner, name) not in used]
    return rows, unexplained, commands, unused


def shown_path(path):
    """A path as written in the page, with the PDK's folder as $PDK_ROOT so that the page is the same on
    every machine."""
    root = os.environ.get("PDK_ROOT", "").rstrip("/")
    return str(path).replace(root, "$PDK_ROOT") if root else str(path)


def section(rows, commands, kit_pattern, corners, notes_path, command):
    runs = {}
    for path, run in commands.items():
        runs.setdefault(shown_path(run), []).append(path)
    sources = " ".join(f"`make kit` wrote {' and '.join(paths)} with `{run}`." for run, paths in runs.items())
    kit_files = " and ".join(Path(kit_pattern.format(corner=corner)).name for corner in corners)
    lines = [
        f"`make datasheets` writes this table with `{command}`. The characteriser's figures come from its "
        f"runs on the extracted dfxtp_1 at the corners named in the table. {sources} The kit's figures are "
        f"read from {kit_files} in {shown_path(Path(kit_pattern).parent)}.",
        "",
        f"Each table is read at its first grid point, a CLK transition of {TRANSITION_NS:g} ns with a load of "
        f"{LOAD_PF:g} pF, or CLK and D transitions of {TRANSITION_NS:g} ns for setup and hold, because the "
        "kit's ss_100C_1v60 tables share no other point with the characteriser's grid. Internal power is the "
        "sum of rise_power and fall_power, which is the energy of a whole cycle of the pin. The difference is "
        "taken against the kit's value and is positive where the characteriser states more. The explanations "
        f"of differences beyond {LIMIT_PERCENT:g}% are kept in {notes_path}.",
        "",
        "| Quantity | Corner | Point | Kit | insh characteriser | Difference (%) | Verdict |",
        "|---|---|---|---|---|---|---|",
    ]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python scripts/compare_kit.py", description=__doc__.splitlines()[0])
    parser.add_argument("out", help="the page to write, such as build/doc/characterisation.md")
    parser.add_argument("--template", default=DEFAULT_TEMPLATE)
    parser.add_argument("--notes", default=DEFAULT_NOTES)
    parser.add_argument("--kit", default=DEFAULT_KIT, help="the kit's Liberty, with {corner}")
    parser.add_argument("--ours", default=DEFAULT_OURS, help="the characteriser's Liberty of dfxtp_1, with {corner}")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="a corner; both when none is given")
    parser.add_argument("--pending", default="signoff/pending", help="the list that holds each unexplained point")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    command = "python scripts/compare_kit.py " + " ".join(shlex.quote(word) for word in argv)
    corners = options.corner or list(CORNERS)
    kit_pattern = os.path.expandvars(options.kit)
    try:
        if "$PDK_ROOT" in kit_pattern:
            raise CompareError("PDK_ROOT must name the folder that holds sky130A")
        try:
            template = Path(options.template).read_text()
        except OSError:
            raise CompareError(f"no template at {options.template}") from None
        if template.splitlines().count(MARKER) != 1:
            raise CompareError(f"{options.template} must hold the line {MARKER} exactly once")
        notes = read_notes(options.notes)
        rows, unexplained, commands, unused = compare(corners, kit_pattern, options.ours, notes)
    except CompareError as error:
        print(f"compare_kit: {error}", file=sys.stderr)
        return 1

    lines = [f"<!-- generated by {command} from {options.template} -->"]
    for line in template.splitlines():
        lines += section(rows, commands, kit_pattern, corners, options.notes, command) if line == MARKER else [line]
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")

    for note in unused:
        print(f"compare_kit: note {note} explains no point beyond {LIMIT_PERCENT:g}%", file=sys.stderr)

    # each unexplained point stays open as a row of the pending list, and a row may not outlive its point
    try:
        listed = pending_points(options.pending)
    except CompareError as error:
        print(f"compare_kit: {error}", file=sys.stderr)
        return 1
    keys = {pending_key(entry): entry for entry in unexplained}
    unlisted = sorted(set(keys) - listed)
    stale = sorted(listed - set(keys))
    if unlisted or stale:
        for key in unlisted:
            print(f"compare_kit: {keys[key]} is beyond {LIMIT_PERCENT:g}% with no note and no row {key} in "
                  f"{options.pending}", file=sys.stderr)
        for key in stale:
            print(f"compare_kit: {options.pending} lists {key}, which is no longer an unexplained point",
                  file=sys.stderr)
        return 1
    print(f"wrote {out}; {len(unexplained)} unexplained points, each listed in {options.pending}")
    return 0


PENDING_PREFIX = "plan:kit:"


def pending_key(entry):
    """The pending row of an unexplained point, from its 'QUANTITY at CORNER: ...' description."""
    quantity, corner = entry.split(":")[0].rsplit(" at ", 1)
    return f"{PENDING_PREFIX}{corner}/{quantity.replace(' ', '_')}"


def pending_points(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise CompareError(f"no pending list at {path}") from None
    return {line.split()[0] for line in text.splitlines() if line.startswith(PENDING_PREFIX)}


if __name__ == "__main__":
    sys.exit(main())
