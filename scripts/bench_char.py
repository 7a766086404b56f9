"""Characterise each cell alone and write where the ngspice job time goes into the budget page.

    python scripts/bench_char.py --out build/doc/budget.md --template doc/budget.in.md \\
        --cells insh_tspc_dff_1 --kit-cells sky130_fd_sc_hd__dfxtp_1

The page is the template with the line <!-- profile --> replaced by the table; without a template the table
alone is written. With --reuse the page is written from the summaries that an earlier run of the same command
left in the folder, without characterising again.
"""

import argparse
import json
import os
import shlex
import subprocess
import sys
from pathlib import Path

from insh.char import profile

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
MARKER = "<!-- profile -->"
STARTS = ("new", "seeded")
KIT_LEF = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def summary(folder, cell):
    path = folder / f"{cell}__corners.summary.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise profile.ProfileError(f"no readable summary at {path}: {error}") from None


def characterise(cell, kit, folder, workers, corners, seeds=None):
    """One cell alone at every corner, in a folder of its own, from the seeds given or from none, writing what
    its searches found beside the Liberty; the summary that the characteriser writes."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "insh.char", *[word for corner in corners for word in ("--corner", corner)],
               "--out", str(folder / f"{cell}__{{corner}}.lib"), "--folder", str(folder), "--jobs", str(workers),
               "--seeds-out", str(folder / "seeds.json")]
    if seeds:
        command += ["--seeds", str(seeds)]
    if kit:
        command += ["--definition", "kit/{cell}.json", "--lef", os.path.expandvars(KIT_LEF)]
    else:
        command += ["--lef", "build/lef/{cell}.lef"]
    done = subprocess.run(command + [cell], capture_output=True, text=True)
    if done.returncode != 0:
        raise profile.ProfileError(f"the characterisation of {cell} failed: {done.stderr.strip()}")
    return summary(folder, cell)


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python scripts/bench_char.py", description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True, help="the page, or the table alone, to write")
    parser.add_argument("--template", help="the page with the line <!-- profile --> where the table goes")
    parser.add_argument("--cells", nargs="*", default=[], help="library cells")
    parser.add_argument("--kit-cells", nargs="*", default=[], help="kit cells characterised for comparison")
    parser.add_argument("--folder", default="build/bench")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--reuse", action="store_true",
                        help="write the page from the summaries that an earlier run left in the folder")
    return parser.parse_args(argv)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    corners = options.corner or list(CORNERS)
    cells = [(cell, False) for cell in options.cells] + [(cell, True) for cell in options.kit_cells]
    if not cells:
        print("bench_char: name at least one cell", file=sys.stderr)
        return 2
    template = None
    if options.template:
        try:
            template = Path(options.template).read_text().splitlines()
        except OSError:
            print(f"bench_char: no template at {options.template}", file=sys.stderr)
            return 1
        if template.count(MARKER) != 1:
            print(f"bench_char: {options.template} must hold the line {MARKER} exactly once", file=sys.stderr)
            return 1

    # each cell twice: as a new cell, then from what that run found, as an unchanged cell in a later run
    summaries, walls = {start: [] for start in STARTS}, {}
    try:
        for cell, kit in cells:
            folder = Path(options.folder, cell)
            for start in STARTS:
                seeds = Path(options.folder, cell, STARTS[0], "seeds.json") if start == STARTS[1] else None
                found = summary(folder / start, cell) if options.reuse else \
                    characterise(cell, kit, folder / start, options.workers, corners, seeds)
                summaries[start].append(found)
                walls.setdefault(cell, []).append(found["wall_seconds"])
                print(f"{cell}, {start}: {found['wall_seconds']:.0f} s on {options.workers} workers", flush=True)
        lines = []
        for start in STARTS:
            found = profile.rows(summaries[start])
            lines += profile.table(found, [(cell, corner) for cell, _ in cells for corner in corners],
                                   start)[0 if not lines else 2:]
    except profile.ProfileError as error:
        print(f"bench_char: {error}", file=sys.stderr)
        return 1
    command = "python scripts/bench_char.py " + " ".join(shlex.quote(word) for word in argv)
    lines += ["", f"| Cell | Wall time on {options.workers} workers, {STARTS[0]} (s) | {STARTS[1]} (s) |",
              "|---|---|---|"]
    lines += [f"| {cell} | {seconds[0]:.0f} | {seconds[1]:.0f} |" for cell, seconds in walls.items()]
    if template:
        at = template.index(MARKER)
        lines = template[:at] + lines + template[at + 1:]
    lines = [f"<!-- generated by {command} -->"] + lines
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
