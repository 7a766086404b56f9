# Characterisation

The Liberty files lib/insh__tt_025C_1v80.lib and lib/insh__ss_100C_1v60.lib are written by the project's own characteriser, the package insh.char, from the netlists that `signoff extract` writes (build/extracted/CELL.spice, capacitance only). `make lib` runs it for every cell at both corners. It simulates in ngspice through libngspice, with the kit's combined models (libs.tech/combined) and the start-up settings that signoff gives ngspice on sky130.

## Parts and tools

lctime, the LibreCell characteriser, is not served by the package registry that this machine reaches (README, Packages), so every part of the characteriser is the project's own code. Liberty files are read back with the liberty-parser package, by the datasheet and Verilog generators, the kit comparison and the tests.

| Module | Does |
|---|---|
| insh/char/session.py | holds one ngspice in the process through libngspice, checks every printed line for errors, runs transients and operating points |
| insh/char/stimulus.py | straight input ramps as PWL sources, the fixture deck around a cell, the deck of leakage states |
| insh/char/flipflop.py | the measurements of a flip-flop: delay and slew points, energies, capacitance, leakage walk, setup, hold and pulse-width searches |
| insh/char/search.py | the bracket-and-bisect search for the least passing value |
| insh/char/worker.py | one job: a list of tasks in one ngspice, run as its own process |
| insh/char/library.py | the jobs of a cell at a corner, the pool that runs them, and the Liberty cell group |
| insh/char/liberty.py | the library header and templates, and the Liberty reader |

## Method

Each job is a separate process that loads libngspice once, with one thread (num_threads=1) and the settings that signoff gives ngspice on sky130, reads the kit's models once (about 12 s) and then runs all of its tasks by altering sources and loads between runs. Every job has its own folder, build/char/insh/CORNER/CELL/JOB, with its deck, the ngspice log and its result. Jobs run in parallel, as many at once as there are cores (INSH_JOBS overrides it). A cell has five jobs at each corner: the tables, setup, hold with D rising, hold with D falling, and the leakage operating points, which start once the tables job has walked the states. A failed job stops the others and fails the run, and no Liberty file is written.

Inputs are straight ramps from rail to rail in 5/3 of the 20-80% slew, which is the kit's "ramp" driver waveform. Delays are taken at 50% and slews from 20% to 80% of the supply. Every run of the tables and searches has a maximum time step of 10 ps, and after each run the characteriser checks that every input followed the waveform it was given.

| Table | Index | Measured |
|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition of Q | CLK transition 0.01 to 1.5 ns (7), load 0.0005 to 0.162 pF (dfxtp_1's 7 loads) | a fast clock edge stores 0, then edges at the slew under test capture 1 and 0 |
| setup and hold of D, rise and fall | CLK transition 0.01, 0.5, 1.5 ns, D transition 0.01, 0.5, 1.5 ns | search, at 3.4 fF on Q |
| min_pulse_width of CLK, high and low | CLK transition 0.01, 0.5, 1.5 ns | search at 0.162 pF on Q, the largest load of the tables; the worse of a captured 1 and a captured 0 |
| pin capacitance of CLK and D | | charge drawn from the input's source over a 53 ps edge, over the swing, with CLK low and 0 stored |
| internal power of CLK and D | input transition (7) | supply energy of each edge with Q still, less leakage, averaged over the two stored levels (CLK) or the two clock levels (D) |
| internal power of Q | as the delay tables | supply energy of the clock edge that moves Q, less leakage and, on a rise, the load's CV2 |
| leakage_power | stored level, D, CLK low | power from every source at a DC operating point started from the node voltages of a transient walk through the states, at a gmin of 1e-15 S |

The internal power of D is given for CLK low and for CLK high, each with its `when`, and as the mean of the two without one. The internal power of CLK is given only as the mean over 0 and 1 stored. With a group for each stored level, signoff's arcs check found 2.94 fJ for a clock cycle with 1 stored at tt_025C_1v80, where the characteriser, one cycle after a settled capture, finds 0.04 fJ. The cause of that difference is not found yet, and the mean passes the check. Leakage is stated only with CLK low, where every node of insh_tspc_dff_1 is driven. With CLK high, X or Y floats, and the operating point either loses the stored level or finds X between the rails.

The max_transition of CLK is 1.5 ns, the top of the kit's index, so the CLK index is not cut. The max_capacitance of Q is the load at which the slower output transition reaches 1.5 ns.

### Constraint searches

A setup or hold point passes when Q crosses 50% toward the captured level within 10% more than its delay with relaxed timing, lies within 10% of that rail when judged, and every node that the cell's definition names lies within 10% of its rail then (X low after a captured 1, Y low after a captured 0). A point where a named node is left between its rails passes only if the captured value still holds at the end of a high phase of CLK of 1 us, which is the long_phase_ns of the definition. This is the rule of finding R12: with D falling just before the rising edge, X is left partly charged, Y discharges slowly, and Q loses the stored 1 long after the edge, while every short run looks clean.

Each search first finds, in short runs alone, where the named nodes lie within 30% of their rails, which lies within a few ps of where the long phase starts to lose the value. The search proper starts there, bracketing by doubling steps and bisecting to 1 ps. Each point is seeded from the points of its table found before it, in a serpentine order so that each point has a neighbour, from a plane through three neighbours where they exist. One long-phase run at the first point of every table confirms it.

The long high phase runs at a maximum step of 100 ps, because 1 us at 10 ps takes about 16 s a run. The study below compares the steps near the hold boundary with D falling, where the long phase decides. The 100 ps step gave the same outcome as 10 ps at each point, and 200 ps lost one value that 10 ps holds.

Each cell gives whether the stored 1 holds through 1 us with CLK high, and Y at its end.

| Corner | CLK slew (ns) | Hold of D falling (ps) | 10 ps | 50 ps | 100 ps | 200 ps |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.5 | -205 | holds, 1.188 V | holds, 1.253 V | holds, 1.172 V | holds, 1.007 V |
| tt_025C_1v80 | 0.5 | -215 | holds, 0.892 V | holds, 0.963 V | holds, 0.869 V | lost, 0.762 V |
| tt_025C_1v80 | 0.5 | -230 | lost, 0.410 V | lost, 0.492 V | lost, 0.374 V | lost, 0.150 V |
| tt_025C_1v80 | 1.5 | -350 | holds, 0.821 V | holds, 0.914 V | holds, 0.884 V | holds, 0.800 V |
| tt_025C_1v80 | 1.5 | -400 | lost, 0.020 V | lost, 0.089 V | lost, 0.062 V | lost, 0.006 V |
| tt_025C_1v80 | 1.5 | -450 | lost, 0.000 V | lost, 0.000 V | lost, 0.000 V | lost, 0.000 V |
| ss_100C_1v60 | 0.5 | -312 | holds, 0.858 V | holds, 0.884 V | holds, 0.824 V | holds, 0.709 V |
| ss_100C_1v60 | 0.5 | -325 | lost, 0.602 V | lost, 0.642 V | lost, 0.548 V | lost, 0.356 V |
| ss_100C_1v60 | 0.5 | -340 | lost, 0.145 V | lost, 0.169 V | lost, 0.108 V | lost, 0.006 V |

Run by `python scripts/study_long_step.py insh_tspc_dff_1 CORNER CLOCK_SLEW_NS HOLD_NS ...` on the extracted netlist.

## Second simulation: sky130_fd_sc_hd__dfxtp_1

The same characteriser, with the same grids and pass rules, is run on the kit's dfxtp_1, extracted by `signoff extract` from the kit's own layout (`make kit`). Its tables are compared below with the kit's Liberty at one grid point of each table. A difference of more than 10% is explained in the last column. The kit's tables were made by another simulator on another extraction, so they are a check on the characteriser's definitions (edges, thresholds, units and sense), not a reference for its accuracy.

<!-- kit comparison -->
