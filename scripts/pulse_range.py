"""Check the stated pulse range of insh_pgen_1 against the latch it writes, the specification rows and the block's SDC.

    python scripts/pulse_range.py [--definition FILE] [--lib PATTERN] [--config FILE] [--sdc FILE]

At each corner the stated least width must be at least MARGIN times the least pulse width that writes
insh_plat_1, read from its Liberty at the stated P transition, which the pgen_pulse bench holds at the farthest
latch, and the stated load (the stated latches and wire) must lie within the generator's max_capacitance. The
spec rows of pulse_ps and p_slew_ps in signoff/insh.toml must state the same figures. The block's SDC must
extend each pulse clock past the pulse end of the Liberty so that it closes no earlier than the greatest
stated width, and limit borrowing to the least stated width less the latch's setup, taken at the corner where
that is least. Prints each figure, and exits 1 with the reasons otherwise.
"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from insh import ngspice
from insh.char import liberty

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "insh_pgen_1"
LATCH = "insh_plat_1"
MARGIN = 1.3
# the SDC's numbers are written to the picosecond
SDC_RESOLUTION_NS = 0.001
# the platform's wire capacitance per um (sky130hd setRC.tcl), as in the pgen_pulse bench
WIRE_FF_PER_UM = {"met1": 0.172375, "met2": 0.136233}


class RangeError(RuntimeError):
    pass


def _index(table, axis):
    try:
        return [float(value) for value in table.get_array(f"index_{axis}")[0]]
    except Exception:
        raise RangeError(f"a table has no index_{axis}") from None


def _values(table):
    try:
        return [[float(value) for value in row] for row in table.get_array("values")]
    except Exception:
        raise RangeError("a table has no readable values") from None


def interpolate(index, values, point):
    """Linear interpolation on one index; a point outside the index is an error, never an extrapolation."""
    if len(index) != len(values) or len(index) < 2 or index != sorted(index):
        raise RangeError(f"index {index} and values {values} do not form a table")
    if not index[0] - 1e-12 <= point <= index[-1] + 1e-12:
        raise RangeError(f"{point:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    for left in range(len(index) - 1):
        if point <= index[left + 1] + 1e-12:
            share = (point - index[left]) / (index[left + 1] - index[left])
            return values[left] + share * (values[left + 1] - values[left])
    raise RangeError(f"{point:g} lies outside the index")


def _pin(cell, name):
    for pin in cell.get_groups("pin"):
        if str(pin.args[0]).strip('"') == name:
            return pin
    raise RangeError(f"the cell has no pin {name}")


def _timing(pin, timing_type, related):
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') == timing_type and str(timing["related_pin"]).strip('"') == related:
            return timing
    raise RangeError(f"no {timing_type} timing related to {related}")


def total_load(pulse, library, latch=LATCH):
    """The stated load of a generator in pF: its wire and the P capacitance of its latches."""
    try:
        wire = sum(WIRE_FF_PER_UM[layer] * length for layer, length in pulse["wire_um"].items()) / 1e3
        latches = pulse["latches"]
    except (KeyError, TypeError, AttributeError):
        raise RangeError("the definition states no latches and wire_um of known layers") from None
    try:
        capacitance = float(_pin(liberty.find_cell(library, latch), "P")["capacitance"])
    except (TypeError, ValueError):
        raise RangeError(f"{latch} has no capacitance on P") from None
    return wire + latches * capacitance


def _table_at_load(timing, name, load):
    """One value for each CLK row of a table, interpolated at a load."""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise RangeError(f"no single {name} table")
    return [interpolate(_index(tables[0], 2), row, load) for row in _values(tables[0])]


def generator_width(library, generator, load):
    """Least pulse width of the generator's Liberty under a load, over its CLK rows: the pulse end less the
    rise. The load must lie within the max_capacitance of P."""
    cell = liberty.find_cell(library, generator)
    pin = _pin(cell, "P")
    try:
        limit = float(pin["max_capacitance"])
    except (TypeError, ValueError):
        raise RangeError(f"{generator} has no max_capacitance on P") from None
    if load > limit + 1e-12:
        raise RangeError(f"the stated load of {load * 1e3:.2f} fF passes the max_capacitance of {generator}'s P, "
                         f"{limit * 1e3:.2f} fF")
    rises = _table_at_load(_timing(pin, "combinational_rise", "CLK"), "cell_rise", load)
    ends = _table_at_load(_timing(pin, "combinational_fall", "CLK"), "cell_fall", load)
    return min(end - rise for rise, end in zip(rises, ends))


def least_write(library, latch, slew):
    """Least high pulse on P that writes the latch, interpolated at a P transition."""
    cell = liberty.find_cell(library, latch)
    timing = _timing(_pin(cell, "P"), "min_pulse_width", "P")
    tables = timing.get_groups("rise_constraint")
    if len(tables) != 1:
        raise RangeError(f"{latch} has no single rise_constraint of its min_pulse_width")
    return interpolate(_index(tables[0], 1), _values(tables[0])[0], slew)


def latch_setup(library, latch, slew):
    """The latch's largest setup over both data edges and every data transition of its table, interpolated at a
    P transition."""
    cell = liberty.find_cell(library, latch)
    timing = _timing(_pin(cell, "D"), "setup_falling", "P")
    worst = None
    for name in ("rise_constraint", "fall_constraint"):
        tables = timing.get_groups(name)
        if len(tables) != 1:
            raise RangeError(f"{latch} has no single {name} of its setup")
        rows = _values(tables[0])
        index = _index(tables[0], 1)
        for column in range(len(rows[0])):
            value = interpolate(index, [row[column] for row in rows], slew)
            worst = value if worst is None else max(worst, value)
    return worst


def _pair(value):
    return (isinstance(value, list) and len(value) == 2 and all(isinstance(number, (int, float)) for number in value)
            and 0 < value[0] < value[1])


def stated(definition):
    """The stated range and P transition of each corner, in ps, and the definition's pulse object."""
    try:
        data = json.loads(Path(definition).read_text())
        widths = data["pulse"]["width_ps"]
        edges = data["pulse"]["p_transition_ps"]
    except FileNotFoundError:
        raise RangeError(f"no definition at {definition}") from None
    except (json.JSONDecodeError, KeyError, TypeError):
        raise RangeError(f"{definition} states no pulse width_ps and p_transition_ps") from None
    if not widths or set(widths) != set(edges):
        raise RangeError(f"{definition}: width_ps and p_transition_ps must name the same corners")
    ranges = {}
    for corner, pair in widths.items():
        edge = edges[corner]
        if not _pair(pair) or not isinstance(edge, (int, float)) or edge <= 0:
            raise RangeError(f"{definition}: {corner} states {pair!r} and {edge!r}, not a least and a greatest "
                             "width and a P transition")
        ranges[corner] = (float(pair[0]), float(pair[1]), float(edge))
    return ranges, data["pulse"]


def spec_rows(config):
    """The least and greatest pulse_ps and the greatest p_slew_ps of each corner, from the pgen_pulse rows."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except FileNotFoundError:
        raise RangeError(f"no configuration at {config}") from None
    except tomllib.TOMLDecodeError as error:
        raise RangeError(f"{config} is not TOML: {error}") from None
    rows = {}
    for row in data.get("spec", []):
        figure = row.get("figure")
        if figure not in ("pgen_pulse.pulse_ps", "pgen_pulse.p_slew_ps"):
            continue
        corners = row.get("corners")
        keys = ("min", "max") if figure == "pgen_pulse.pulse_ps" else ("max",)
        if not corners or len(corners) != 1 or any(key not in row for key in keys):
            raise RangeError(f"{config}: row {row.get('name')} must name one corner and give {' and '.join(keys)}")
        entry = rows.setdefault(corners[0], {})
        if figure in entry:
            raise RangeError(f"{config}: two rows of {figure} at {corners[0]}")
        entry[figure] = tuple(float(row[key]) for key in keys)
    return {corner: (entry.get("pgen_pulse.pulse_ps", (None, None)) + entry.get("pgen_pulse.p_slew_ps", (None,)))
            for corner, entry in rows.items()}


def sdc_values(sdc):
    try:
        text = Path(sdc).read_text()
    except FileNotFoundError:
        raise RangeError(f"no SDC at {sdc}") from None
    found = {}
    for name in ("pulse_margin", "borrow_limit"):
        matches = re.findall(rf"^\s*set\s+{name}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise RangeError(f"{sdc} sets {name} {len(matches)} times, not once")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise RangeError(f"{sdc}: {name} is {matches[0]!r}, not a number") from None
    return found


def check(pulse, ranges, rows, sdc, libraries, generator=GENERATOR, latch=LATCH):
    """Figures of each corner and the reasons the range fails, if any."""
    reasons, figures, borrows, margins = [], {}, [], []
    if set(rows) != set(ranges):
        reasons.append(f"spec rows cover {sorted(rows)}, the definition {sorted(ranges)}")
    for corner, (least, greatest, edge) in sorted(ranges.items()):
        if corner not in libraries:
            raise RangeError(f"no Liberty of {corner}")
        library = libraries[corner]
        load = total_load(pulse, library, latch)
        width = generator_width(library, generator, load) * 1e3
        write = least_write(library, latch, edge / 1e3) * 1e3
        setup = latch_setup(library, latch, edge / 1e3) * 1e3
        figures[corner] = {"load_ff": load * 1e3, "liberty_width_ps": width, "p_slew_ps": edge,
                           "least_write_ps": write, "setup_ps": setup, "least_ps": least, "greatest_ps": greatest}
        if least < MARGIN * write - 1e-6:
            reasons.append(f"{corner}: the least stated width {least:g} ps is below {MARGIN} times the "
                           f"{write:.1f} ps that writes {latch} at a P transition of {edge:g} ps")
        if corner in rows and rows[corner] != (least, greatest, edge):
            reasons.append(f"{corner}: the spec rows state {rows[corner]}, the definition {(least, greatest, edge)}")
        if least < setup:
            reasons.append(f"{corner}: the least stated width {least:g} ps is shorter than the latch's setup of "
                           f"{setup:.1f} ps, so data at the opening edge is lost")
        if width > greatest:
            reasons.append(f"{corner}: the Liberty's pulse of {width:.1f} ps at the stated load passes the greatest "
                           f"stated width {greatest:g} ps")
        borrows.append(least - setup)
        margins.append(greatest - width)
    margin = math.ceil(max(margins) / 1e3 / SDC_RESOLUTION_NS - 1e-9) * SDC_RESOLUTION_NS
    borrow = math.floor(max(0.0, min(borrows)) / 1e3 / SDC_RESOLUTION_NS + 1e-9) * SDC_RESOLUTION_NS
    if abs(sdc["pulse_margin"] - margin) > 1e-9:
        reasons.append(f"the SDC extends the pulse clocks by {sdc['pulse_margin']} ns, not by {margin:.3f} ns, the "
                       "greatest stated width less the Liberty's pulse, rounded up to the picosecond")
    if abs(sdc["borrow_limit"] - borrow) > 1e-9:
        reasons.append(f"the SDC limits borrowing to {sdc['borrow_limit']} ns, not to {borrow:.3f} ns, the least "
                       "stated width less the setup, rounded down to the picosecond")
    return figures, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/pulse_range.py", description=__doc__.splitlines()[0])
    parser.add_argument("--definition", default=str(ROOT / "cells" / GENERATOR / "definition.json"))
    parser.add_argument("--lib", default=str(ROOT / "lib" / "insh__{corner}.lib"))
    parser.add_argument("--config", default=str(ROOT / "signoff" / "insh.toml"))
    parser.add_argument("--sdc", default=str(ROOT / "block" / "constraint.sdc"))
    options = parser.parse_args(argv)
    try:
        ranges, pulse = stated(options.definition)
        libraries = {corner: liberty.read(options.lib.format(corner=corner)) for corner in ranges}
        figures, reasons = check(pulse, ranges, spec_rows(options.config), sdc_values(options.sdc), libraries)
    except (RangeError, ngspice.NgspiceError) as error:
        print(f"pulse_range: {error}", file=sys.stderr)
        return 1
    for corner, values in figures.items():
        print(f"{corner}: " + ", ".join(f"{name} = {value:.1f}" for name, value in values.items()))
    for reason in reasons:
        print(f"pulse_range: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
