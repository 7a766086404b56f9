"""Characterise cells at one corner and write their Liberty library.

    python -m insh.char --corner tt_025C_1v80 --out lib/insh__tt_025C_1v80.lib insh_tspc_dff_1
"""

import argparse
import json
import os
import shlex
import sys
from pathlib import Path

from insh import ngspice
from insh.char import cell as cells
from insh.char import library, liberty, profile

ROOT = Path(__file__).resolve().parents[2]


def lef_area(path, name):
    """Width times height of the macro's SIZE statement in a LEF file."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise cells.DefinitionError(f"no LEF at {path}") from None
    inside = False
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:2] == ["MACRO", name]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            try:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError
                return float(words[1]) * float(words[3])
            except ValueError:
                raise cells.DefinitionError(f"{path}: unreadable SIZE of {name}: {line.strip()!r}") from None
        elif inside and words[:2] == ["END", name]:
            break
    raise cells.DefinitionError(f"{path} gives no SIZE for {name}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m insh.char", description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", required=True, action="append", choices=sorted(ngspice.CORNERS),
                        help="a corner; repeat for more, which share one pool of workers")
    parser.add_argument("--out", required=True, help="Liberty file to write, with {corner} where there are several")
    parser.add_argument("--definition", default="cells/{cell}/definition.json")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--folder", default="build/char", help="run folders, one for each job")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("INSH_JOBS", len(os.sched_getaffinity(0)))),
                        help="jobs at once (default: the cores this process may run on)")
    parser.add_argument("--seeds", help="what an earlier characterisation found, where each search starts")
    parser.add_argument("--seeds-out", help="the file to write what the searches found to")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    if options.jobs < 1:
        print("--jobs must be at least 1", file=sys.stderr)
        return 2
    if len(set(options.corner)) != len(options.corner):
        print("a corner is given twice", file=sys.stderr)
        return 2
    if len(options.corner) > 1 and "{corner}" not in options.out:
        print("--out must hold {corner} when there are several corners", file=sys.stderr)
        return 2
    words = []
    skip = False
    for word in argv:
        if skip:
            skip = False
        elif word == "--jobs":
            skip = True
        elif not word.startswith("--jobs="):
            words.append(word)
    command = "python -m insh.char " + " ".join(shlex.quote(word) for word in words)
    corners = [ngspice.corner(name) for name in options.corner]

    try:
        cell_list = []
        for cell_name in options.cells:
            path = Path(options.definition.format(cell=cell_name))
            definition = json.loads(path.read_text())
            cell = cells.parse(definition, str(path))
            netlist = Path(options.netlist.format(cell=cell_name))
            if not netlist.is_file():
                raise cells.DefinitionError(f"no extracted netlist at {netlist}; run `make extract`")
            area = lef_area(options.lef.format(cell=cell_name), cell_name)
            cell_list.append((cell, area, netlist, definition))

        earlier = library.read_seeds(options.seeds) if options.seeds else {}
        jobs = [job for corner in corners for cell, _, netlist, definition in cell_list
                for job in library.plan(cell, corner, netlist, definition, earlier)]
        results, seconds = library.run(jobs, options.folder, options.jobs)

        texts = {}
        for corner in corners:
            out = Path(options.out.format(corner=corner.name))
            lines = liberty.header(out.stem, corner, command)
            body, sizes = [], set()
            for cell, area, _, _ in cell_list:
                mine = [result for result in results
                        if result["cell"] == cell.name and result["corner"] == corner.name]
                cell_body, cell_sizes = library.cell_lines(cell, corner, library.gather(mine), area)
                body += cell_body
                sizes |= cell_sizes
            texts[out] = "\n".join(lines + liberty.templates(sizes) + body + ["}", ""])
    except (cells.DefinitionError, ngspice.NgspiceError, library.CharacterisationError, OSError,
            json.JSONDecodeError) as error:
        print(f"insh.char: {error}", file=sys.stderr)
        return 1

    for out, text in texts.items():
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    if options.seeds_out:
        root = os.environ.get("PDK_ROOT", "").rstrip("/")
        shown = command.replace(root, "$PDK_ROOT") if root else command
        Path(options.seeds_out).parent.mkdir(parents=True, exist_ok=True)
        Path(options.seeds_out).write_text(json.dumps(library.seeds(results, shown), indent=1) + "\n")
    summary = {
        "command": command,
        "corners": options.corner,
        "cells": options.cells,
        "workers": options.jobs,
        "wall_seconds": round(seconds, 1),
        "jobs": [{key: result[key] for key in ("cell", "corner", "transients", "load_seconds", "run_seconds",
                                               "job_seconds")}
                 | {"name": job["name"], "parts": profile.parts(result)} for job, result in zip(jobs, results)],
    }
    Path(options.folder).mkdir(parents=True, exist_ok=True)
    stem = Path(options.out).stem.replace("{corner}", "corners")
    Path(options.folder, f"{stem}.summary.json").write_text(json.dumps(summary, indent=1))
    transients = sum(result["transients"] for result in results)
    print(f"wrote {', '.join(str(out) for out in texts)}: {len(results)} jobs, {transients} transients, "
          f"{seconds:.0f} s on {options.jobs} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
