# CI time budget

The whole CI run is held to 15 minutes on 8 cores, so that it ends within the specification's 60 minutes on a machine of two cores, where the ngspice work takes about four times as long. The figures below come from runs of `.ci/run` on clean clones with an empty HOME on this machine (8 cores), one of them restricted to two cores with `taskset -c 0,1`, and from `make bench`. The characteriser records the time of every job in build/char/insh/insh__corners.summary.json and build/char/kit/kit__corners.summary.json, and the flow's step times are those at the end of build/block/VARIANT/flow.log.

## Characterisation

Characterisation is most of the ngspice work. `make bench` characterises each cell alone at both corners on 8 workers, twice: as a new cell, with no seeds, and then from the seeds that the first run wrote, as an unchanged cell is characterised in CI. It splits the time of every job into the model load, the tables (delay, slew, energy, capacitance and the leakage walk), the short runs of the setup and hold searches, the long high phases inside them, the confirming runs, the pulse-width searches, the leakage operating points, and the rest (process start and files).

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
| long high phases | 0.8 us at a 100 ps step, about 2.5 s a run, 497 s with the confirmations | the search's own run carried on from its judging time at steps of up to 2 ns, about 0.1 s, stopping once Q has left its value |
| searches | a rough search at 30% of the swing and then the full search, 12 to 16 runs a point | one search, guided by the runs' margins, seeded from the last characterisation: two runs a point where the cell has not changed |
| kit cells | whole 7x7 and 3x3 tables, 1,114 s | only the points that the comparison and the datasheets read |

The jobs were also merged into two for each cell and corner (the tables with the pulse widths and the leakage, and the four constraint tables), so that every reference delay is found once and a pulse width takes its reference from the tables where they share a point. Every Liberty file came out identical, seeded and unseeded, and the characteriser's Liberty files regenerate within signoff's rebuilt tolerance except five holds of D falling of insh_tspc_dff_1, which moved by 2 to 6 ps for the reason given in doc/characterisation.md. The kit cells gave the same figures at every table point that they share with the run over whole tables.

The timings of a run of jobs in parallel vary by about a quarter from one run to the next on this machine, so one run's figures are not a hard bound.

<!-- runs -->
