# CI time budget

The whole CI run is held to 15 minutes on 8 cores, so that it ends within the specification's 60 minutes on a machine of two cores, where the ngspice work takes about four times as long. The figures below come from runs of `.ci/run` on clean clones with an empty HOME on this machine (8 cores), one of them restricted to two cores with `taskset -c 0,1`. The characteriser's own times are those it prints and records in build/char/insh/insh__corners.summary.json and build/char/kit/kit__corners.summary.json, and the flow's step times are those at the end of build/block/VARIANT/flow.log.

## Whole CI runs

| Run | Commit | `make` | `make test` | Whole run |
|---|---|---|---|---|
| 8 cores | 8956410 | 490 s | 170 s | 668 s |
| 2 cores (`taskset -c 0,1`) | 8956410 | 1,622 s | 450 s | 2,081 s |
| 8 cores, beside other work | f84fbba | 700 s | 222 s | 928 s |
| 8 cores | 1127858 | 599 s | 232 s | 836 s |
| 8 cores | 8a286a5 | 571 s | 219 s | 797 s |
| 8 cores | 4ee7674 | 658 s | 243 s | 908 s |

Commit f84fbba added insh_plat_1 and insh_pgen_1, the kit's dlxtp_1 beside them, the pgen_pulse bench and its fault, and pulsed latches in the block. Its run shared the machine with other work and took 928 s. The runs of 1127858, 8a286a5 and 4ee7674, which changed no view, had the machine to themselves and took 836, 797 and 908 s, so the 15 minutes is not held reliably, and the overrun is on signoff/pending (plan:budget:ci). The ratio of the two-core run of 8956410 puts the slowest of them near 47 minutes on two cores. In that run the characterisation of the library took 558 s and that of the two kit cells 467 s, side by side with the two flows (404 and 423 s), and `make test` spent 110 s in the unit tests (868) and the rest in `signoff run`.

`make` builds its views three at a time, so the characterisation of insh_tspc_dff_1, that of dfxtp_1 and the block share the cores. On two cores that gains nothing, because each of them already takes every core, and the whole run took 35 minutes, within the 60 of the specification. Commit 446c749 added seven runs to the high-phase bench and a read of the router's access points (under 1 s) to each flow, which these runs do not include.

## Steps on 8 cores

| Step | Measured (commit 8956410) | Planned for the whole library |
|---|---|---|
| build/venv: venv, pip install of requirements.txt and the package | 49 s | |
| layout, LEF and extraction of insh_tspc_dff_1 | 3 s | 1 min for 9 cells |
| characterisation of insh_tspc_dff_1 at both corners (`make lib`) | 442 s beside the other two steps | 5 min for 9 cells |
| extraction and characterisation of dfxtp_1 at both corners (`make kit`) | 354 s beside the other two steps | |
| insh block and dfxtp_1 copy through OpenROAD-flow-scripts (`make block`) | 307 and 323 s side by side, beside the characterisation | 3 min |
| unit tests (620) | 103 s | 1 min |
| `signoff run signoff/insh.toml` (one cell, one bench, the routed block and one fault) | 67 s | 5 min |

Alone, after the characterisation had ended (commit bcabbb2, which ran the block after the library's characterisation), the two flows took 159 and 170 s side by side with four cores each, and `make block` 214 s, within the 5 minutes that the block issue allows for both. Detailed routing (64 to 67 s) and global routing with its repairs (38 to 57 s) take most of it.

The characterisation of insh_tspc_dff_1 is 14 jobs (7 at each corner) and 1,446 transients on the RC netlist. Run alone on this machine with the characteriser of commit 8956410 (`make lib` in a working tree), it took 237 s on 8 workers and 1,074 s in ngspice jobs, and that of dfxtp_1 132 s and 582 s. Each job spends 9 to 11 s loading the kit's models. The two hold jobs with D falling took 175 and 189 s of it, most of it in 0.8 us high phases at a 100 ps step, because the long high phase decides every point near the boundary of that table and then confirms each value (finding R12). In the CI run the jobs share the cores with the other steps, and the same jobs took 2,389 and 1,884 s in all. The RC netlist costs about twice as much per transient as the capacitance-only one, with ngspice's KLU solver, and about four times as much with the default solver.

The unit tests are dominated by the high-phase bench (44 s alone, 72 long runs of the committed Liberty and 2 delay-only holds in one pool) and the capture benches (13 s, five ngspice runs side by side).

## Nine cells

The nine cells of the plan are four TSPC cells, which need the long high phase of finding R12 (insh_tspc_dff_1, insh_tspc_dff_2, insh_tspc_dffrn_1 and insh_razor_tspc_1), and five cells that do not (insh_plat_1, insh_plat_2, insh_razor_plat_1, insh_pgen_1 and insh_cdly_1). Run alone on this machine at commit 0f3a57f (`make lib` and `make kit` in the working tree, 8 workers), the ngspice jobs took 890 s for insh_tspc_dff_1, 335 s for insh_plat_1 and 51 s for insh_pgen_1, and 573 s for dfxtp_1 and 424 s for dlxtp_1; the library took 248 s and the kit cells 160 s. Taking 890 s for each TSPC flip-flop, twice that for insh_razor_tspc_1, 335 s for insh_plat_2, about 500 s for insh_razor_plat_1 (a latch and a transition detector), 51 s for insh_cdly_1, and the two kit cells, the library costs about 6,700 s of ngspice jobs, about 14 minutes on 8 cores and 56 minutes on two. That is still nearly three times the 5 minutes that the plan gives characterisation, so the overrun stays on signoff/pending (plan:budget:characterisation). The method has to change before the next TSPC cell is characterised: the hold searches with D falling spend most of their time in long high phases, and the confirming run of each value repeats a run that the search has often already made.
