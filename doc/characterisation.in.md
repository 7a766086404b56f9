# Characterisation

The Liberty files lib/insh__tt_025C_1v80.lib and lib/insh__ss_100C_1v60.lib are written by the project's own characteriser, the package insh.char, from the netlists that `signoff extract` writes (build/extracted/CELL.spice), which carry the wiring's resistance and capacitance (parasitics = "rc" in signoff/insh.toml). `make lib` runs it for every cell at both corners. It simulates in ngspice through libngspice, with the kit's combined models (libs.tech/combined) and the start-up settings that signoff gives ngspice on sky130.

## Parts and tools

lctime, the LibreCell characteriser, is not served by the package registry that this machine reaches (README, Packages), so every part of the characteriser is the project's own code. Liberty files are read back with the liberty-parser package, by the datasheet and Verilog generators, the kit comparison and the tests.

| Module | Does |
|---|---|
| insh/char/session.py | holds one ngspice in the process through libngspice, checks every printed line for errors, runs transients that pause at their end and can be carried on, with a schedule of step limits, and operating points |
| insh/char/models.py | the corner's section of the kit's combined models with only the FET models that a netlist uses |
| insh/char/stimulus.py | straight input ramps as PWL sources, the fixture deck around a cell, the deck of leakage states |
| insh/char/flipflop.py | the measurements of a flip-flop: delay and slew points, energies, capacitance, leakage walk, setup, hold and pulse-width searches |
| insh/char/latch.py | the measurements of a latch that differ from a flip-flop's: the data-to-output arc, the constraints at the closing edge, six leakage states |
| insh/char/pulse.py | the measurements of a pulse generator: the pulse at each clock slew and load, the clock's capacitance, two leakage states |
| insh/char/search.py | the bracket-and-bisect search for the least passing value, guided by the runs' margins |
| insh/char/worker.py | one job: a list of tasks in one ngspice, run as its own process |
| insh/char/library.py | the jobs of a cell at a corner, the pool that runs them, and the Liberty cell group |
| insh/char/liberty.py | the library header and templates, and the Liberty reader |
| insh/char/high_phase.py | the high-phase bench: captures at a Liberty file's setup and hold times through the long high phase |
| insh/char/profile.py | the time of each job by part of the method, for the benchmark of doc/budget.md |

## Method

Each job is a separate process that loads libngspice once, with one thread (num_threads=1) and the settings that signoff gives ngspice on sky130, reads the kit's models once and then runs all of its tasks by altering sources and loads between runs. Every job has its own folder, build/char/insh/CORNER/CELL/JOB, with its deck, the ngspice log and its result. Jobs run in parallel, as many at once as there are cores (INSH_JOBS overrides it). A flip-flop or latch has two jobs at each corner: the tables, followed by the pulse widths, whose references are delay points of the tables where they share a slew and load, and last the leakage operating points; and the four setup and hold tables. A pulse generator has one. The fixture selects ngspice's KLU solver, which runs the RC netlist of insh_tspc_dff_1 about twice as fast as the default sparse solver and gives the same delays to 0.01 ps (the extraction study below). A failed job stops the others and fails the run, and no Liberty file is written.

The deck holds the corner's section of the kit's combined models, libs.tech/combined/sky130.lib.spice, line for line, except that its include of continuous/models_fet.spice becomes the subcircuits of that file which the cell's netlist names (and any they call). That file is about 2 MB of binned FET models, and reading it whole took 7 to 10 s for every job, most of the old cost of a job. The session reads the chosen subcircuits from the kit's own file and sends the deck to ngspice from memory, so no part of the models is copied. A job now loads its models in 0.3 to 0.5 s, and the delays are those of the whole section (the model study below).

Inputs are straight ramps from rail to rail in 5/3 of the 20-80% slew, which is the kit's "ramp" driver waveform. Delays are taken at 50% and slews from 20% to 80% of the supply. Every run of the tables and searches has a maximum time step of 10 ps up to the time at which it is judged, and after each run the characteriser checks that every input followed the waveform it was given. A run ends by pausing at an edge of a source of its own (insh_arm) rather than at the analysis's final time, because with the step-size callback that the long high phase needs, libngspice cuts the last step of an analysis to nothing and stops with "timestep too small".

| Table | Index | Measured |
|---|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition of Q | CLK transition 0.01 to 1.5 ns (7), load 0.0005 to 0.162 pF (dfxtp_1's 7 loads) | a fast clock edge stores 0, then edges at the slew under test capture 1 and 0 |
| setup and hold of D, rise and fall | CLK transition 0.01, 0.5, 1.5 ns, D transition 0.01, 0.5, 1.5 ns | search, at 3.4 fF on Q |
| min_pulse_width of CLK, high and low | CLK transition 0.01, 0.5, 1.5 ns | search at 0.162 pF on Q, the largest load of the tables; the worse of a captured 1 and a captured 0 |
| pin capacitance of CLK and D | | charge drawn from the input's source over a 53 ps edge, over the swing, with CLK low and 0 stored |
| internal power of CLK and D | input transition (7) | supply energy of each edge with Q still, less leakage, averaged over the two stored levels (CLK) or the two clock levels (D) |
| internal power of Q | as the delay tables | supply energy of the clock edge that moves Q, less leakage and, on a rise, the load's CV2 |
| leakage_power | stored level, D, CLK low | power from every source at a DC operating point started from the node voltages of a transient walk through the states, at a gmin of 1e-15 S |

The internal power of D is given for CLK low and for CLK high, each with its `when`, and as the mean of the two without one. The internal power of CLK is given only as the mean over 0 and 1 stored. With a group for each stored level, signoff's arcs check on the capacitance-only netlist found 2.94 fJ for a clock cycle with 1 stored at tt_025C_1v80, where the characteriser, one cycle after a settled capture, finds 0.04 fJ. The cause of that difference is not found yet, and the mean passes the check. Leakage is stated only with CLK low, where every node of insh_tspc_dff_1 is driven. With CLK high, X or Y floats, and the operating point either loses the stored level or finds X between the rails.

The max_transition of CLK is 1.5 ns, the top of the kit's index, so the CLK index is not cut. The max_capacitance of Q is the load at which the slower output transition reaches 1.5 ns.

### Constraint searches

A setup or hold point passes when Q crosses 50% toward the captured level within 10% more than its delay with relaxed timing, lies within 10% of that rail when judged, and every node that the cell's definition names lies within 10% of its rail then (X low after a captured 1, Y low after a captured 0). A point where a named node is left between its rails passes only if the captured value still holds at the end of a high phase of CLK of 0.8 us, which is the long_phase_ns of the definition. That is half the least retention found so far, 1.6 us for a stored 1 at ff, 100 C and 1.95 V in the simulation of design review finding S3; the retention study below found more on this netlist, and the retention bench that will state the longest high phase is not built yet. This is the rule of finding R12: with D falling just before the rising edge, X is left partly charged, Y discharges slowly, and Q loses the stored 1 long after the edge, while every short run looks clean.

Each point is one search, bracketing by doubling steps and bisecting to 1 ps, and its value is the least that passes the whole rule. The long high phase is not a run of its own. A run of a point that may need it pauses at its judging time, having followed a 10 ps step exactly until then, and where a named node is left between its rails the same run is carried on through the 0.8 us with steps of up to 2 ns (LONG_PHASE_STEP). A carried-on run stops as lost once Q crosses 50% away from the level that it had reached at the pause. Where the long phase decided the value found, the stated value is 10 ps later than it (LONG_PHASE_GUARD). Every stated value is then confirmed through the long high phase, and a value that loses its capture there fails the characterisation. A value that the search has already run through the phase is not run again, and where the last run of the search is the stated value and still paused, that run is carried on.

The search asks its values where they are most telling. Each short run gives a margin, the least of the logarithms of allowed over found excess of Q's delay, of Q's distance from its rail and of the named nodes' distances (for a cell with a long phase, as far from the rail as the long phase is expected to allow, 30% of the swing until a boundary found in the same table gives a closer share). The search steps to where the line through two margins crosses zero, and a first step can use the slope that the previous point of the table found. Only the outcome of a run decides, so the value found is the one that a plain bisection would find. Each point is seeded from the points of its table found before it, in a serpentine order so that each point has a neighbour, from a plane through three neighbours where they exist.

Every search also starts from what the last characterisation found. `make lib` reads seeds/insh.json and `make kit` seeds/kit.json, which `make update` copies from the files that the same targets write beside their Liberty files. A point with a seed asks the value 1 ps below it and then the seed, and where the cell is unchanged that settles the point in two runs. A seed that is wrong or missing costs runs and never changes a value: the Liberty files of every cell came out identical, seeded and unseeded, in the runs of doc/budget.md.

The least pulse width is searched from no less than the clock ramp rounded up to 1 ps, because no narrower pulse can pass. Only the worse of a captured 1 and a captured 0 is stated, so the second level is asked once at the width that the first needs and searched only where it fails there.

The long phase's steps were chosen by the step study below, which ran every point of both hold tables at both corners where the long phase decided the value, at the value found, 3 and 1 ps below and above it and 10 ps above it. Each value ran once with a 10 ps step through the whole phase and without the early stop, and once at each coarse step as the characteriser runs it. Of the 204 values, 168 held through the phase at the 10 ps step and 36 were lost: 34 of those ended it with Q within 5 mV of the other rail, and two part way (0.265 and 1.147 V). Steps of 0.1, 1 and 2 ns gave the 10 ps outcome at every value. Steps of 5 and 10 ns called one held value lost (tt_025C_1v80, CLK and D slews of 1.5 ns, -610 ps), where Q ends the phase at 1.627 V with a 10 ps step, just inside the 10% of its rail. Before this change the whole phase ran at 100 ps, across the capture as well, and that is what moved the boundary by up to 9 ps and called for the guard. With the capture at 10 ps, five stated holds of D falling moved by 2 to 6 ps at the grid points where the long phase decides: -56 to -54, -182 to -188 and -334 to -328 ps at tt_025C_1v80, and -102 to -100 and -275 to -279 ps at ss_100C_1v60. The guard stays.

| Step after the judging time | Values with the outcome of the 10 ps step | Largest shift of Q's 50% crossing in a lost run (ns) | Mean time of a held run (s) |
|---|---|---|---|
| 10 ps, without the early stop (reference) | 204 of 204 | | 31.4 |
| 0.1 ns | 204 of 204 | 0.1 | 3.4 |
| 1 ns | 204 of 204 | 0.7 | 0.6 |
| 2 ns (LONG_PHASE_STEP) | 204 of 204 | 1.4 | 0.5 |
| 5 ns | 203 of 204 | 3.6 | 0.4 |
| 10 ns | 203 of 204 | 6.2 | 0.4 |

Run by `python scripts/study_long_step.py insh_tspc_dff_1 CORNER hold DIRECTION CLOCK_SLEW_NS DATA_SLEW_NS VALUE_NS ...` on the RC netlist, once for each of the 34 table points (17 at each corner), with the values taken from a characterisation of this method and the constraint load of the characteriser. The times are of runs that shared the machine with six others and a block run.

## Latches and pulse generators

A latch (insh_plat_1, and the kit's dlxtp_1 beside it) is characterised by the same jobs as a flip-flop, with the enable in place of the clock. Its tables job also measures the data-to-output arc with the enable held high, over the D index and every load, and its pulse job searches only the least high pulse on the enable. Setup and hold are taken at the falling edge of the enable (setup_falling and hold_falling).

| Table | Index | Measured |
|---|---|---|
| cell_rise, cell_fall and transitions of Q from P (rising_edge) | P transition 0.01 to 0.2 ns (5), load as a flip-flop's | a fast pulse stores 0, D moves while P is low, and pulses at the slew under test pass 1 and then 0 |
| the same from D (combinational, positive_unate) | D transition 0.01 to 0.15 ns (5), load as above | P held high, D rises and falls |
| setup_falling and hold_falling of D | P transition 0.01, 0.0667, 0.2 ns, D transition 0.01, 0.05, 0.15 ns | search at 3.4 fF on Q |
| min_pulse_width of P (rise_constraint only) | P transition 0.01, 0.05, 0.075, 0.1, 0.15, 0.2 ns | search at 0.162 pF on Q; the worse of a written 1 and a written 0 |
| internal power of D | D transition | supply energy of each D edge with P low |
| leakage_power | the six states of P, D and Q that a latch can hold | as a flip-flop's |

A setup point passes when Q crosses 50% toward the new level within 10% more than its data-to-output delay with relaxed timing and keeps that level once P has fallen. A hold point passes only when Q, once at the held level, never strays more than 10% of the swing toward the moved level after P falls. Signoff's arcs check allows half the swing, but a closed latch must not pass a glitch on to the logic it drives, and a first characterisation with the 50% rule stated holds that signoff found to move Q by 56 to 65% at both corners. The least pulse width bends where it meets the ramp of the P edge itself (about 0.06 ns at tt), so its index has points at 0.075 and 0.1 ns that a 3-point index would leave out. D of insh_plat_1 has a max_transition of 0.15 ns, because the latch's setup at a slower edge would use up the least pulse, and P one of 0.2 ns, above the 168 ps that insh_pgen_1 delivers to eight latches at ss.

A pulse generator (insh_pgen_1) has two jobs at each corner. The tables job measures, at each CLK transition up to its max_transition of 0.2 ns and each load up to 0.045 pF, the delay from the rising CLK edge to the rise of P, the rise and fall transitions of P, the width of the pulse between its 50% crossings and the supply energy of each CLK edge. The Liberty states the rise of P as a combinational_rise arc, and the end of the pulse as a negative-unate combinational_fall arc from the same CLK edge, so that a clock generated at P closes the latches where the pulse ends. The max_capacitance of P is the load at which a transition of P reaches 0.2 ns, the max_transition of the latches' P, and the min_pulse_width of CLK, high and low, is the pulse end at the largest load, because a shorter CLK phase cuts or narrows the next pulse. P has no function, because it is low under every held input.

## Pulse width: second simulation

The pgen_pulse bench measures pulse_ps as the time that P spends above half of VDD at the farthest of eight insh_plat_1 on 30 um of met1 and 30 um of met2. scripts/study_pulse.py measures the same width a second way: the extracted insh_pgen_1 alone in the characteriser's fixture, driving one capacitor equal to the stated load (the wire and eight times the P capacitance of insh_plat_1 in the Liberty), with the width taken between the 50% crossings of P.

| Corner | Load (fF) | CLK transition (ns) | pgen_pulse (ps) | Fixture (ps) | Ratio |
|---|---|---|---|---|---|
| tt_025C_1v80 | 36.69 | 0.01 | 387.9 | 382.4 | 1.014 |
| tt_025C_1v80 | 36.69 | 0.2 | 367.5 | 367.4 | 1.000 |
| ss_100C_1v60 | 36.19 | 0.01 | 627.9 | 626.3 | 1.003 |
| ss_100C_1v60 | 36.19 | 0.2 | 618.8 | 623.3 | 0.993 |

The bench figures are those of `signoff sim signoff/insh.toml pgen_pulse` on the working tree committed as 0f3a57f, and the fixture figures are from `python scripts/study_pulse.py CORNER --bench-log build/signoff/insh.sim.pgen_pulse/spec/pgen_pulse/CORNER/run.log` on the same netlists. The study fails outside a ratio of 0.85 to 1.15, which a swapped edge or a factor of 2 would leave far behind. The same run measured the 20-80% rise of P at the farthest latch as 137.9 to 139.1 ps at tt and 167.8 ps at ss, which the rows pgen_p_slew_tt and pgen_p_slew_ss hold below 150 and 180 ps.

## High-phase bench

tests/test_high_phase.py runs `python -m insh.char.high_phase` on the committed Liberty files at both corners: for every point of the four setup and hold tables, D moves exactly at the stated time and CLK stays high for the long high phase, and Q must still hold the captured level at its end. The same bench must call two holds of D falling at ss_100C_1v60 (CLK and D slews of 0.06 ns, 100 ps ramps) lost: -241 ps, the delay-based hold of finding R12 on the capacitance-only netlist, and -201 ps, the hold that the delay rule alone gives on the RC netlist (`python scripts/study_delay_hold.py insh_tspc_dff_1 ss_100C_1v60 0.06 0.06 -0.2`, which also finds that the capture at -201 ps is lost in the long phase). At each corner it also runs cases around the sharpest point of the hold tables (CLK and D slews of 0.01 ns). D falling 2 ps before the hold that the search found (the stated value less the 10 ps guard, less 2 ps) must lose the stored 1 through the long phase. D rising 2 ps before the found hold keeps the stored 0 through the phase but brings Q late, so that case is judged by the search's whole rule, which must fail it, while the same rule must pass D rising at the stated hold. At ss_100C_1v60, D falling at the hold that static timing interpolates between the grid points at slews of 0.06 ns (-141 ps) must keep the stored 1. The bench is a second run of the characteriser's own confirmation, from the Liberty text rather than from the values in memory, so it also catches a table written at the wrong point or with the wrong sign.

The bench and the confirming runs use the long phase's 2 ns step after the capture, so they cannot see that step's own error. `python scripts/study_fine_confirm.py 10` ran every one of the 72 stated setup and hold values of the committed Liberty once more through the 0.8 us high phase at a 10 ps step throughout, at both corners. All 72 kept their capture (8 jobs, 286 s on 8 workers, on the Liberty files of this method).

## Extraction

The cells are extracted with the wiring's resistance as well as its capacitance. signoff's pex figure of insh_tspc_dff_1 is 7.90 fF of wiring capacitance (`signoff run signoff/insh.toml --only pex`), the same as without resistance; the RC netlist adds 113 resistors. At tt_025C_1v80 the RC netlist is slower by 7 to 10%:

| CLK transition (ns), Q load (pF) | Netlist | cell_rise (ps) | rise_transition (ps) | cell_fall (ps) | fall_transition (ps) |
|---|---|---|---|---|---|
| 0.01, 0.0005 | capacitance only | 104.66 | 34.68 | 219.38 | 33.38 |
| 0.01, 0.0005 | RC | 115.24 | 40.25 | 235.23 | 38.55 |
| 0.5, 0.05 | capacitance only | 612.46 | 540.89 | 531.80 | 231.91 |
| 0.5, 0.05 | RC | 663.49 | 590.43 | 568.67 | 253.20 |
| 1.5, 0.2 | capacitance only | 1808.15 | 2114.03 | 1067.53 | 854.49 |
| 1.5, 0.2 | RC | 1957.08 | 2304.60 | 1139.64 | 926.68 |

The sparse solver gave the RC netlist's figures to the same 0.01 ps.

Run by `python scripts/study_extraction.py insh_tspc_dff_1 tt_025C_1v80 NETLIST[@sparse]`, once on the capacitance-only netlist (from `signoff extract` with a copy of signoff/insh.toml without its parasitics line) and twice on the RC netlist, with the KLU and the sparse solver. The three runs took 0.78 s on the capacitance-only netlist, 1.28 s on the RC netlist with KLU and 2.49 s with the sparse solver, while three step-study runs shared the machine.

## Models cut to the cell's devices

`python scripts/study_models.py CORNER insh_tspc_dff_1 insh_plat_1 insh_pgen_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dlxtp_1` runs one delay point of each cell (CLK or enable transition 0.122474 ns, 9.0 fF on the output) on the extracted netlist twice, each in a process of its own: with the corner's whole section of the combined models, and with the FET models cut to the devices that the netlist names. Every delay and transition agreed to the printed 0.0001 ps at both corners, against a limit of 0.01 ps, and the study fails beyond that limit. One case of it runs in the unit tests.

| Cell | Load at tt_025C_1v80, whole and cut (s) | Load at ss_100C_1v60, whole and cut (s) | Largest difference of a delay or transition (ps) |
|---|---|---|---|
| insh_tspc_dff_1 | 11.29 and 0.52 | 9.92 and 0.51 | 0.0000 |
| insh_plat_1 | 12.94 and 0.56 | 9.20 and 0.40 | 0.0000 |
| insh_pgen_1 | 11.19 and 0.57 | 9.43 and 0.48 | 0.0000 |
| sky130_fd_sc_hd__dfxtp_1 | 11.81 and 0.65 | 10.41 and 0.50 | 0.0000 |
| sky130_fd_sc_hd__dlxtp_1 | 10.68 and 0.53 | 9.97 and 0.35 | 0.0000 |

The load times are those of the study's own run, one process at a time.

## Retention study

With CLK held high and D moved 0.5 ns after the capturing edge, `python scripts/study_retention.py insh_tspc_dff_1 CORNER both 100 1000 0.5` on the RC netlist (0.1 ns CLK slew, 10 ps steps through the capture, then steps of up to 1 ns) found:

| Corner | Stored 1 | Stored 0 |
|---|---|---|
| tt_025C_1v80 | holds through 100 us | holds through 100 us |
| ss_100C_1v60 | holds through 100 us | holds through 100 us |
| ff_100C_1v95 | lost after 16.86 us | holds through 100 us |

At ff_100C_1v95 a second run with steps of up to 100 ps through 20 us also lost the stored 1 after 16.86 us. Design review finding S3 records a stored 1 lost after 1.6 us at that point, ten times sooner. That run's D timing is not recorded, and with D moved inside the boundary band of finding R12 the retention falls without limit (5.81 us with D falling 50 ps before the edge, 0.94 us at 60 ps, at ff_100C_1v95, `python scripts/study_retention.py insh_tspc_dff_1 ff_100C_1v95 1 20 1000 -0.05 -0.06`), so the two figures need not disagree, and the longer one must not lengthen the long high phase. The characteriser takes the shorter. At the holds of the step study above, the named node ends the 0.8 us phase well inside its rails (X at 0.37 to 0.42 V after a captured 1, Y at 0.13 to 0.50 V after a captured 0, in the held runs at the 10 ps step), so the margin of 2 on the retention time does not carry over to the Liberty's points; the retention bench must run with D at the stated hold.

## Second simulation: sky130_fd_sc_hd__dfxtp_1

The same characteriser, with the same pass rules, is run on the kit's dfxtp_1, extracted by `signoff extract` from the kit's own layout (`make kit`). It runs only at the points that this comparison and the datasheets read, which kit/sky130_fd_sc_hd__dfxtp_1.json and kit/sky130_fd_sc_hd__dlxtp_1.json list, and each of them is a point of the full grid, where it gave the same figures as a run over the whole grid (commit abbda44 against this one, in the runs of doc/budget.md). The max_capacitance in those Liberty files is the largest of their loads, and nothing reads it. The tables are compared below with the kit's Liberty at one grid point of each table. A difference of more than 10% is explained in the last column. The kit's tables were made by another simulator on another extraction, so they are a check on the characteriser's definitions (edges, thresholds, units and sense), not a reference for its accuracy.

<!-- kit comparison -->
