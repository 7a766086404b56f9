# CI time budget

The whole CI run is held to 15 minutes on 8 cores, so that it ends within the specification's 60 minutes on a machine of two cores, where the ngspice work takes about four times as long. The figures below come from runs of `.ci/run` on clean clones with an empty HOME on this machine (8 cores), one of them restricted to two cores with `taskset -c 0,1`, and from `make bench`. The characteriser records the time of every job in build/char/insh/insh__corners.summary.json and build/char/kit/kit__corners.summary.json, and the flow's step times are those at the end of build/block/VARIANT/flow.log.

## Characterisation

Characterisation is most of the ngspice work. `make bench` characterises each cell alone at both corners on 8 workers, twice: as a new cell, with no seeds, and then from the seeds that the first run wrote, as an unchanged cell is characterised in CI. It splits the time of every job into the model load, the tables (delay, slew, energy, capacitance and the leakage walk), the short runs of the setup and hold searches, the long high phases inside them, the confirming runs, the pulse-width searches, the leakage operating points, and the rest (process start and files). The tables are those of `make bench` on commit b8b71d2, and the page was written again from that run's summaries.

<!-- profile -->

Before this method, the same benchmark on commit abbda44 (the characteriser of commit 43dea8f with the profile added, each cell alone on 8 workers) took 2,554 s of ngspice jobs for the five cells:

| Cell | Corner | Jobs | Transients | Models | Tables | Searches, short runs | Searches, long phases | Confirming runs | Pulse widths | Leakage | Process and files | All |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| insh_tspc_dff_1 | tt_025C_1v80 | 7 | 711 | 68 | 39 | 126 | 153 | 102 | 51 | 0 | 3 | 542 |
| insh_tspc_dff_1 | ss_100C_1v60 | 7 | 735 | 68 | 37 | 122 | 140 | 102 | 63 | 0 | 3 | 536 |
| insh_plat_1 | tt_025C_1v80 | 7 | 395 | 50 | 21 | 52 | 0 | 0 | 32 | 0 | 3 | 158 |
| insh_plat_1 | ss_100C_1v60 | 7 | 427 | 49 | 20 | 51 | 0 | 0 | 41 | 0 | 3 | 164 |
| insh_pgen_1 | tt_025C_1v80 | 2 | 32 | 13 | 7 | 0 | 0 | 0 | 0 | 0 | 1 | 21 |
| insh_pgen_1 | ss_100C_1v60 | 2 | 32 | 13 | 6 | 0 | 0 | 0 | 0 | 0 | 1 | 20 |
| sky130_fd_sc_hd__dfxtp_1 | tt_025C_1v80 | 7 | 444 | 58 | 58 | 121 | 0 | 0 | 83 | 0 | 3 | 324 |
| sky130_fd_sc_hd__dfxtp_1 | ss_100C_1v60 | 7 | 474 | 58 | 52 | 122 | 0 | 0 | 98 | 0 | 3 | 334 |
| sky130_fd_sc_hd__dlxtp_1 | tt_025C_1v80 | 7 | 381 | 64 | 35 | 72 | 0 | 0 | 48 | 0 | 3 | 222 |
| sky130_fd_sc_hd__dlxtp_1 | ss_100C_1v60 | 7 | 422 | 61 | 32 | 73 | 0 | 0 | 64 | 0 | 3 | 234 |
| all | | 60 | 4,053 | 502 | 308 | 740 | 293 | 204 | 480 | 1 | 25 | 2,554 |

Its wall times were 239, 70, 21, 147 and 102 s in the order of the table.

The old profile pointed at four costs, and each was cut:

| Cost | Before | Change |
|---|---|---|
| model load | 7 to 10 s a job, 502 s in all | only the FET models of the cell's devices, 0.3 to 0.5 s a job (doc/characterisation.md, the model study) |
| long high phases | 0.8 us at a 100 ps step, about 2.5 s a run, 497 s with the confirmations | the search's own run carried on from its judging time at steps of up to 2 ns, 0.1 to 0.3 s, stopping once Q has left its value |
| searches | a rough search at 30% of the swing and then the full search, 10 to 16 runs a point | one search, guided by the runs' margins, seeded from the last characterisation: two runs a point where the cell has not changed |
| kit cells | whole 7x7 and 3x3 tables, 1,114 s | only the points that the comparison and the datasheets read |

The jobs were also merged into two for each cell and corner (the tables with the pulse widths and the leakage, and the four constraint tables), so that every reference delay is found once and a pulse width takes its reference from the tables where they share a point. Every Liberty file came out identical, seeded and unseeded, and the characteriser's Liberty files regenerate within signoff's rebuilt tolerance except five holds of D falling of insh_tspc_dff_1, which moved by 2 to 6 ps for the reason given in doc/characterisation.md. The kit cells gave the same figures at every table point that they share with the run over whole tables.

The timings of a run of jobs in parallel vary by about a quarter from one run to the next on this machine, so one run's figures are not a hard bound.

## Whole CI runs

| Run | Commit | `make` | `make test` | Whole run |
|---|---|---|---|---|
| 8 cores | b8b71d2 | 334 s | 246 s | 589 s |
| 2 cores (`taskset -c 0,1`) | 47da7dd | 821 s | 356 s | 1,184 s |
| 8 cores | 74d5f2b | 291 s | 266 s | 566 s |
| 8 cores | 8c9c793 | 321 s | 290 s | 617 s |

The runs of 74d5f2b and 8c9c793 passed every test (1,450 and 1,452) and ended SIGNOFF OPEN alike; 8c9c793 changed no characterised value, and its run took 51 s longer, 17 s above the 10 minutes that the issue on characterisation at library scale asks for, which puts the whole run on 8 cores at the limit and not within it. Both ended with 12 checks passed, spec and goals open with the items of signoff/pending, and the lock check not applicable. The run of b8b71d2 ended with one failure of signoff's rebuilt check, because doc/characterisation.md had not been rebuilt after a sentence of its template changed; commit 47da7dd rebuilt it, and every other check and figure of that run stands. In that run the characterisation of the library took 84 s on the clock and 518 s of ngspice jobs, and that of the two kit cells 54 s and 247 s, side by side with the two flows of the block (201 and 226 s), which are now the longest step of `make`. The jobs cost more than in `make bench` because they share the cores with the flows. `make test` spent 99 s in the unit tests (1,448) and the rest in `signoff run`. On two cores the whole run took 19.7 minutes, against 35 before (8956410), and ended SIGNOFF OPEN: 12 checks passed, spec and goals open with items that are all on signoff/pending, and the lock check not applicable. There the library took 444 s on the clock and 871 s of jobs, the kit cells 234 and 433 s, and the flows 574 and 671 s, all on the same two cores; the ratio of two cores to eight is 2.0 for the whole run.

| Step, in the run of b8b71d2 on 8 cores | Measured | Planned for nine cells at three corners |
|---|---|---|
| characterisation of the library and of the kit cells (`make lib`, `make kit`) | 84 and 54 s beside the flows, 518 and 247 s of ngspice jobs | 6 min |
| insh block and dfxtp_1 copy through OpenROAD-flow-scripts (`make block`) | 201 and 226 s side by side | 3 min |
| unit tests (1,448) | 99 s | 1 min |
| `signoff run signoff/insh.toml` | about 147 s | 4 min |

The unit tests are over their minute. The capture benches, the high-phase bench and the study of the cut models, which loads the whole model section once, take about 50 s of it (`pytest --durations`).

Earlier runs with three cells, on the characteriser of 43dea8f and before:

| Run | Commit | `make` | `make test` | Whole run |
|---|---|---|---|---|
| 8 cores | 8956410 | 490 s | 170 s | 668 s |
| 2 cores (`taskset -c 0,1`) | 8956410 | 1,622 s | 450 s | 2,081 s |
| 8 cores | 1127858 | 599 s | 232 s | 836 s |
| 8 cores | 8a286a5 | 571 s | 219 s | 797 s |
| 8 cores | 4ee7674 | 658 s | 243 s | 908 s |
| 8 cores | 43dea8f | 597 s | 264 s | 869 s |

## Nine cells at three corners

The plan counts a TSPC flip-flop as one unit, insh_razor_tspc_1 as two and insh_tspc_dffrn_1 as 1.3. From `make bench` above, an unchanged insh_tspc_dff_1 costs 169 s of ngspice jobs at two corners, insh_plat_1 134 s, insh_pgen_1 20 s and the two kit cells 64 and 63 s. The issue after this one adds the joint rule of setup and hold and the runs at the centres of the grid cells, which the plan allows 50 s for each TSPC unit at two corners; 25 s is counted for each latch and each kit cell. The extrapolation takes insh_tspc_dff_2 as insh_tspc_dff_1, insh_plat_2 as insh_plat_1, insh_razor_plat_1 as 1.5 latches, insh_cdly_1 as insh_pgen_1, and the third corner as half again.

| Cells | At two corners (s) | At three corners (s) |
|---|---|---|
| insh_tspc_dff_1, insh_tspc_dff_2, insh_tspc_dffrn_1, insh_razor_tspc_1 (5.3 units of 219 s) | 1,161 | 1,741 |
| insh_plat_1, insh_plat_2, insh_razor_plat_1 (3.5 latches of 159 s) | 557 | 835 |
| insh_pgen_1, insh_cdly_1 | 40 | 60 |
| the two kit cells, with the joint rule | 177 | 266 |
| all | 1,935 | 2,902 |

That is 6.0 minutes of 8 cores if the jobs were packed without a gap, against the 6 minutes of the plan's budget, and about 7.5 minutes at the packing that the plan assumes (2,300 of the 2,900 s usable). A cell that changed in the commit under test runs as a new cell: insh_tspc_dff_1 then costs 276 s instead of 169 s, and its constraint job of about 90 s becomes the longest job of the run. With the block's flows (about 4 minutes beside the characterisation), `signoff run` (about 2.5 minutes now and 4 in the plan), the unit tests (about 1.7 minutes now) and the layouts, the whole run of nine cells at three corners comes to about 15 minutes on 8 cores, at the limit and not within it. The cost of a TSPC flip-flop at two corners, 169 s seeded and 276 s new against 150 s, and of the kit cells, 64 and 63 s seeded against 60 s, stay on signoff/pending (plan:budget:characterisation).
