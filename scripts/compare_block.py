"""Compare the routed insh block with its dfxtp_1 copy and write the block report.

    python scripts/compare_block.py --insh build/block/insh --copy build/block/copy \\
        --pins build/block/pins_insh.json --kit-pins build/block/pins_kit.json --out build/block/report.md

Fails when the insh block ends with more detailed-routing violations or more pins without an access point
than the copy, when a pin of a library cell has no preferred access point (access.txt, which block/access.tcl
writes from the detailed router's database), when a report is missing or cannot be read, or when the register
area that the flow reports differs from the register counts of the final netlist times the register cells'
LEF areas.
"""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from block_cells import BlockCellError, instances  # noqa: E402

PLATFORM, DESIGN = "sky130hd", "mac"
NO_ACCESS = re.compile(r"^#stdCellPinNoAp\s*=\s*(\d+)\s*$", re.MULTILINE)
PIN_COUNT = re.compile(r"^#stdCellPinCnt\s*=\s*(\d+)\s*$", re.MULTILINE)
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)
# register area may differ from count times LEF area by rounding alone
AREA_TOLERANCE = 0.001

ROUTE_KEYS = {"drc_errors": "detailedroute__route__drc_errors", "wirelength_um": "detailedroute__route__wirelength"}
FINISH_KEYS = {
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "register_area_um2": "finish__design__instance__area__class:sequential_cell",
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
}


class BlockError(RuntimeError):
    pass


def _json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise BlockError(f"no report at {path}") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path} is not readable JSON: {error}") from None


def _number(data, key, path, integer=False):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or (integer and value != int(value)):
        raise BlockError(f"{path} has no {'whole ' if integer else ''}number {key}")
    return int(value) if integer else float(value)


def _last(pattern, text, path, what):
    found = pattern.findall(text)
    if not found:
        raise BlockError(f"{path} does not give {what}")
    return int(found[-1])


def lef_area(path, cell):
    """Width times height of a macro in a LEF file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BlockError(f"no LEF at {path}") from None
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    size = SIZE.search(match.group(1)) if match else None
    if not size:
        raise BlockError(f"{path} gives no SIZE for {cell}")
    return float(size.group(1)) * float(size.group(2))


def unreached(path):
    """(master, pin, instance, net) of every instance pin that access.txt lists."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BlockError(f"no pin-access list at {path}") from None
    lines = text.splitlines()
    if not lines or not lines[0].startswith("# instance pins without a preferred access point"):
        raise BlockError(f"{path} is not a pin-access list")
    found = []
    for line in lines[1:]:
        words = line.split()
        if len(words) != 4:
            raise BlockError(f"{path}: unreadable line {line!r}")
        found.append(tuple(words))
    return found


def figures(work, variant, registers, register_lef):
    """The figures of one finished run of the flow in its work folder."""
    logs = Path(work) / "logs" / PLATFORM / DESIGN / variant
    results = Path(work) / "results" / PLATFORM / DESIGN / variant
    route = _json(logs / "5_2_route.json")
    found = {name: _number(route, key, logs / "5_2_route.json", integer=(name == "drc_errors"))
             for name, key in ROUTE_KEYS.items()}
    finish = _json(logs / "6_report.json")
    found.update({name: _number(finish, key, logs / "6_report.json") for name, key in FINISH_KEYS.items()})
    try:
        log = (logs / "5_2_route.log").read_text()
    except FileNotFoundError:
        raise BlockError(f"no log at {logs / '5_2_route.log'}") from None
    found["pins_without_access"] = _last(NO_ACCESS, log, logs / "5_2_route.log", "#stdCellPinNoAp")
    found["pins"] = _last(PIN_COUNT, log, logs / "5_2_route.log", "#stdCellPinCnt")

    found["unreached"] = unreached(Path(work) / "access.txt")
    found["unreached_on_nets"] = sum(1 for *_, net in found["unreached"] if net != "-")

    try:
        counts = instances(results / "6_final.v")
    except BlockCellError as error:
        raise BlockError(str(error)) from None
    found["registers"] = sum(counts.get(cell, 0) for cell in registers)
    expected = sum(counts.get(cell, 0) * lef_area(register_lef.format(cell=cell), cell) for cell in registers)
    if abs(found["register_area_um2"] - expected) > AREA_TOLERANCE * max(expected, 1.0):
        held = ", ".join(f"{counts.get(cell, 0)} {cell}" for cell in registers)
        raise BlockError(f"{variant}: the flow reports {found['register_area_um2']:.2f} um2 of registers, but the "
                         f"final netlist holds {held} of {expected:.2f} um2 in all")
    return found


def verdict(insh, copy, library_cells=()):
    """Reasons the insh block fails against the copy."""
    reasons = [f"{master} {pin} of {instance} has no preferred access point"
               for master, pin, instance, _ in insh["unreached"] if master in library_cells]
    if insh["drc_errors"] > copy["drc_errors"]:
        reasons.append(f"the insh block ends with {insh['drc_errors']} detailed-routing violations, the copy with "
                       f"{copy['drc_errors']}")
    if insh["pins_without_access"] > copy["pins_without_access"]:
        reasons.append(f"the insh block has {insh['pins_without_access']} pins without an access point, the copy "
                       f"{copy['pins_without_access']}")
    return reasons


def pin_rows(path):
    data = _json(path)
    try:
        return [(cell, pin, entry["least"], entry["offset"], entry["orientation"])
                for cell, found in data["cells"].items() for pin, entry in found["pins"].items()]
    except (KeyError, TypeError, AttributeError):
        raise BlockError(f"{path} is not a pin-access report") from None


def run_name(root):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if dirty else "")


ROWS = [
    ("Registers", "registers", "{:d}"),
    ("Register area (um2)", "register_area_um2", "{:.1f}"),
    ("Cell area, without fill (um2)", "cell_area_um2", "{:.1f}"),
    ("Core area (um2)", "core_area_um2", "{:.1f}"),
    ("Detailed-route wire length (um)", "wirelength_um", "{:.0f}"),
    ("Detailed-routing violations", "drc_errors", "{:d}"),
    ("Cell pins", "pins", "{:d}"),
    ("Cell pins without an access point (detailed router's count)", "pins_without_access", "{:d}"),
    ("Instance pins without a preferred access point, on a net", "unreached_on_nets", "{:d}"),
    ("Worst setup slack (ns)", "setup_slack_ns", "{:.3f}"),
    ("Worst hold slack (ns)", "hold_slack_ns", "{:.3f}"),
]


def report(insh, copy, ours, kit, command, run):
    lines = [
        f"<!-- generated by {command} -->",
        "# Multiply-accumulate block",
        "",
        "block/mac.v is one stage of an 8x8 multiply-accumulate pipeline: operand registers, a 16-bit product "
        "register and a 20-bit accumulator. It is run through OpenROAD-flow-scripts on sky130hd twice: with the "
        "operand bytes as insh_plat_1 on an insh_pgen_1 each and every other register mapped to the insh Liberty, "
        "and with every register a sky130_fd_sc_hd__dfxtp_1, at 40% core "
        "utilisation, a placement density of 0.60, seed 1, the slow (ss_100C_1v60) and typical (tt_025C_1v80) "
        "corners and a 12 ns clock (block/config.mk and block/constraint.sdc).",
        "",
        f"Figures of `make block` on {run}.",
        "",
        "| Figure | insh block | dfxtp_1 copy |",
        "|---|---|---|",
    ]
    lines += [f"| {label} | {form.format(insh[key])} | {form.format(copy[key])} |" for label, key, form in ROWS]
    for name, found in (("insh block", insh), ("dfxtp_1 copy", copy)):
        pins = ", ".join(f"{master} {pin} ({instance}, {'no net' if net == '-' else 'net ' + net})"
                         for master, pin, instance, net in found["unreached"])
        lines += ["", f"Instance pins of the {name} without a preferred access point: {pins or 'none'}."]
    lines += [
        "",
        "## Pin access",
        "",
        "Least number of legal li1-to-met1 access points of each signal pin over the 17 site offsets against the "
        "met1 tracks and the four orientations (scripts/pin_access.py).",
        "",
        "| Cell | Pin | Least | Offset | Orientation |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {cell} | {pin} | {least} | {offset} | {orientation} |"
              for cell, pin, least, offset, orientation in ours + kit]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/compare_block.py", description=__doc__.splitlines()[0])
    parser.add_argument("--insh", required=True, help="work folder of the insh run")
    parser.add_argument("--copy", required=True, help="work folder of the dfxtp_1 copy")
    parser.add_argument("--pins", required=True, help="pin-access JSON of the library's cells")
    parser.add_argument("--kit-pins", required=True, help="pin-access JSON of the kit's flip-flops")
    parser.add_argument("--cells", nargs="+", required=True, help="the library's cells, which every pin must reach")
    parser.add_argument("--insh-registers", nargs="+", required=True, help="register cells of the insh block")
    parser.add_argument("--insh-lef", default="lef/{cell}.lef", help="LEF of each insh register cell, with {cell}")
    parser.add_argument("--copy-registers", nargs="+", default=["sky130_fd_sc_hd__dfxtp_1"])
    parser.add_argument("--copy-lef", required=True, help="the kit's cell LEF")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    try:
        insh = figures(options.insh, "insh", options.insh_registers, options.insh_lef)
        copy = figures(options.copy, "copy", options.copy_registers, options.copy_lef)
        ours, kit = pin_rows(options.pins), pin_rows(options.kit_pins)
    except BlockError as error:
        print(f"compare_block: {error}", file=sys.stderr)
        return 1
    command = "python scripts/compare_block.py " + " ".join(argv if argv is not None else sys.argv[1:])
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text("\n".join(report(insh, copy, ours, kit, command, run_name(root))) + "\n")
    reasons = verdict(insh, copy, options.cells)
    for reason in reasons:
        print(f"compare_block: {reason}", file=sys.stderr)
    print(f"wrote {options.out}; insh block {insh['drc_errors']} violations and {insh['pins_without_access']} pins "
          f"without access, copy {copy['drc_errors']} and {copy['pins_without_access']}")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
