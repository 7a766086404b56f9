"""Stop the block flow after synthesis when its netlist lacks a required cell or has a register of another kind.

    python scripts/block_cells.py NETLIST --lib LIB [LIB ...] --require CELL [CELL ...] --registers CELL [CELL ...]

Registers are the instances of every cell that one of the Liberty files gives an ff, latch or statetable
group. Every cell named by --require must appear in the netlist, and every register must be one of the cells
named by --registers. Prints the count of each register cell, and exits 1 with the reason otherwise.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

INSTANCE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(", re.MULTILINE)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule", "parameter", "localparam"}
CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)
SEQUENTIAL = re.compile(r"^\s*(ff|ff_bank|latch|latch_bank|statetable)\s*\(", re.MULTILINE)


class BlockCellError(RuntimeError):
    pass


def instances(path):
    """Count of instances of each cell type in a flat gate-level Verilog netlist."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BlockCellError(f"no netlist at {path}") from None
    if "module" not in text or "endmodule" not in text:
        raise BlockCellError(f"{path} holds no Verilog module")
    counts = Counter(match.group(1) for match in INSTANCE.finditer(text) if match.group(1) not in KEYWORDS)
    if not counts:
        raise BlockCellError(f"{path} holds no cell instance")
    return counts


def registers(paths):
    """Names of the cells that the Liberty files give a storage group."""
    found = set()
    for path in paths:
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise BlockCellError(f"no Liberty file at {path}") from None
        starts = [(match.start(), match.group(1)) for match in CELL.finditer(text)]
        if not starts:
            raise BlockCellError(f"{path} holds no cell group")
        for index, (start, name) in enumerate(starts):
            end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
            if SEQUENTIAL.search(text, start, end):
                found.add(name)
    return found


def check(counts, sequential, required, allowed):
    """Reasons the netlist fails, and the count of each register cell."""
    reasons = [f"the netlist has no {name}" for name in required if not counts.get(name)]
    used = {name: count for name, count in sorted(counts.items()) if name in sequential}
    reasons += [f"{count} registers are {name}, which is not one of {', '.join(allowed)}"
                for name, count in used.items() if name not in allowed]
    if not used:
        reasons.append("the netlist has no register")
    return reasons, used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python scripts/block_cells.py", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--lib", nargs="+", required=True)
    parser.add_argument("--require", nargs="+", required=True)
    parser.add_argument("--registers", nargs="+", required=True)
    options = parser.parse_args(argv)
    try:
        reasons, used = check(instances(options.netlist), registers(options.lib), options.require,
                              options.registers)
    except BlockCellError as error:
        print(f"block_cells: {error}", file=sys.stderr)
        return 1
    for name, count in used.items():
        print(f"{options.netlist}: {count} {name}")
    for reason in reasons:
        print(f"block_cells: {options.netlist}: {reason}", file=sys.stderr)
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
