# insh

insh is a library of sequential standard cells for SkyWater SKY130. The cells are drawn for sky130_fd_sc_hd rows and are placed beside the kit's own cells, which they abut in every flip. They add what the kit's library does not have: true single-phase clock (TSPC) flip-flops, pulsed latches written by a local pulse generator, and Razor flip-flops that flag data arriving late. They are meant for dense datapaths, such as multiply-heavy loop accelerators with Razor registers on their critical paths, where a register has to be small, fast and easy to route.

Every view is built from the sources in this repository. The layout is generated in Python with klayout.db and the library's own PCells, and Magic writes the LEF from it. The netlists used for characterisation are extracted from the layout by `signoff extract`, with the wiring's resistance and capacitance, and simulated in ngspice with the kit's models by the project's characteriser, which writes the Liberty files. The Verilog models and the datasheets are generated from the Liberty files. Sign-off is the machine's `signoff` command, configured in signoff/insh.toml.

## Cells

| Cell | Function | Ports | Nearest kit cell |
|---|---|---|---|
| insh_tspc_dff_1 | positive-edge TSPC D flip-flop with a conditional keeper | D, CLK, Q, VPWR, VGND, VPB, VNB | sky130_fd_sc_hd__dfxtp_1 |
| insh_plat_1 | static latch written by a positive pulse on P | D, P, Q, VPWR, VGND, VPB, VNB | sky130_fd_sc_hd__dlxtp_1 |
| insh_pgen_1 | pulse generator that drives the P pins of up to eight insh_plat_1 | CLK, P, VPWR, VGND, VPB, VNB | none |

insh_tspc_dff_1 is 14 sites wide (17.517 um2, against 20.019 um2 for dfxtp_1, as `signoff run signoff/insh.toml` measured it on commit a881e3b). It is wired on poly and li1 only, and each signal pin is an li1 area of 0.52 by 0.51 um that spans two met1 rows clear of the rails. Its timing, energy and leakage at tt_025C_1v80 and ss_100C_1v60 are in doc/datasheets/insh_tspc_dff_1.md, beside dfxtp_1 measured by the same runs. insh_plat_1 (11 sites, 13.763 um2 against 15.014 um2 for dlxtp_1) is transparent while P is high and makes the inverse of P inside, so a register of pulsed latches needs one pulse wire, driven by an insh_pgen_1 placed among its latches. The pulse widths that insh_pgen_1 delivers at each corner, the number of latches and the wire they were stated for are in doc/datasheets/insh_pgen_1.md. insh_razor_tspc_1 completes the first release, and insh_tspc_dff_2, insh_tspc_dffrn_1, insh_plat_2, insh_razor_plat_1 and insh_cdly_1 follow. Pin directions and uses are taken from each cell's definition.json.

## Building and testing

On a fresh machine the library is built and tested with two commands:

```
make
make test
```

`make` creates the Python environment in build/venv and builds every view. `make test` runs the unit tests, then `signoff run signoff/insh.toml`, and prints signoff/pending. A run is signed off only when the last line of `signoff run signoff/insh.toml` is `SIGNOFF PASS`. SIGNOFF OPEN means that every failure is listed in signoff/pending, which still leaves work to do.

| Target | Does |
|---|---|
| make | the environment, then every view below |
| make gds | runs cells/CELL/layout.py for every cell and writes build/gds/CELL.gds |
| make lef | writes build/lef/CELL.lef from the GDS with Magic and scripts/lef_write.tcl |
| make extract | runs `signoff extract signoff/insh.toml`, which writes build/extracted/CELL.spice |
| make lib | characterises every cell at both corners and writes build/lib/insh__CORNER.lib |
| make kit | extracts sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__dlxtp_1 the same way (signoff/kit.toml) and characterises them at the points that the comparison and the datasheets read, into build/kit/kit__CORNER.lib |
| make verilog | writes build/verilog/CELL.v, the model with a specify block from the Liberty files |
| make datasheets | writes build/datasheets/CELL.md and build/doc/characterisation.md, the comparison with the kit |
| make block | counts the pin access points of every cell, runs the multiply-accumulate block and its dfxtp_1 copy through OpenROAD-flow-scripts (block/flow.sh) with the layouts as built and the committed LEF and Liberty, and writes build/block/report.md |
| make update | copies the built LEF, Liberty, search seeds, Verilog, datasheets, comparison and block report over the committed ones after a change |
| make test | pytest, then `signoff run signoff/insh.toml`, then prints signoff/pending |
| make bench | characterises each cell alone on 8 workers, as a new cell and then from its own seeds, and writes build/doc/budget.md with the time of the ngspice jobs by part of the method; a benchmark that CI does not run |

Every target writes only under build/, except `make update`. The committed LEF, Liberty, Verilog models, datasheets and doc/characterisation.md must equal the built ones (Liberty figures within 1% or 0.5 ps), because signoff's rebuilt check compares them. After a change to a layout, a schematic, the characteriser or a generator, `make update` must be run and its outputs committed.

## Characterisation

The characteriser is the package insh.char, run as `python -m insh.char`. It is the project's own code throughout, because lctime is not served here (see below). Each job is a process that holds one ngspice through libngspice, with one thread, loads the kit's models once (only the FET models that the cell uses, read from the kit's own files) and runs many grid points and searches by altering sources between runs. Jobs run in parallel, one for each core (INSH_JOBS sets the number), each in its own folder under build/char/. Every search starts from the value that the last characterisation found, kept in seeds/, which saves most of its runs where a cell has not changed and never changes a value. The method, the pass rules of the searches and the comparison of the same characteriser on dfxtp_1 with the kit's own Liberty are in doc/characterisation.md, and the time it takes in doc/budget.md.

## Tools

The build needs the tools below on PATH, PDK_ROOT set to the folder that holds sky130A, and FLOW_HOME set to the flow folder of OpenROAD-flow-scripts.

| Tool | Used for |
|---|---|
| Magic, with tcllib's json package | LEF writing, and extraction inside signoff |
| ngspice, with libngspice | simulation inside signoff and the benches, and the characteriser (through the shared library) |
| netgen | LVS inside signoff |
| OpenROAD-flow-scripts, with Yosys and OpenROAD | the block and its copy (sky130hd platform) |
| KLayout's Python module | layout generation (klayout==0.30.12, installed into build/venv) |
| NumPy and liberty-parser | the characteriser's waveforms and the Liberty reader (installed into build/venv) |
| signoff | extraction and sign-off |
| Python 3.11 or later | build/venv |

The `signoff` command belongs to the machine and is not part of this repository. The project needs it for `make extract` and `make test`. CI runs .ci/run, which installs what the machine lacks and then runs `make` and `make test`.

## Repository

| Path | Contains |
|---|---|
| insh/ | the Python package: rules and row template, PCells, cell layout helpers, and the characteriser (insh/char) |
| cells/CELL/ | definition.json, the schematic CELL.spice, layout.py and the Verilog model CELL.v |
| lef/ | the committed LEF of every cell, copied from build/lef |
| lib/ | the committed Liberty files, copied from build/lib |
| seeds/ | what the searches of the last characterisation found, for the library (insh.json) and the kit cells (kit.json), copied from build/lib and build/kit |
| kit/ | the ports and state of the kit cells that are characterised for comparison, and the points of their tables that the comparison and the datasheets read |
| scripts/ | the Magic LEF writer, the Verilog, datasheet and comparison generators, the characterisation benchmark, and studies |
| benches/ | the ngspice decks of signoff's specification rows (tspc_glitch and pgen_pulse so far) |
| block/ | the multiply-accumulate block: RTL, SDC, the flow configuration of both variants, the flow script and the committed report |
| signoff/ | insh.toml, the locked insh.limits.toml, kit.toml (extraction of the kit's dfxtp_1 and dlxtp_1 only) and the pending list |
| doc/ | the design review table (design_review.rst), the CI time budget (budget.md, which `make bench` writes from budget.in.md), the characterisation report and the datasheets |
| tests/ | pytest tests, with project-written inputs in tests/cases and outside files in tests/fixtures |
| build/ | everything built, never committed |

## Packages not served here

Characterisation named two Python packages. Their availability from the package registry reached by this machine was checked with `pip download --no-deps` before the characteriser was written.

| Package | Purpose | Served |
|---|---|---|
| lctime 0.0.26 (LibreCell) | characterisation of the flip-flops | no, pip finds no distribution of it, so the characteriser is the project's own |
| liberty-parser 0.0.29 | reading Liberty files | yes, in requirements.txt |
