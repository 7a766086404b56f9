# CI time budget

The whole CI run is held to 15 minutes on 8 cores, so that it ends within 60 minutes on a machine of two cores, where ngspice work takes about four times as long. The steps below were timed on this machine (8 cores).

## Steps

| Step | Measured on 8 cores | Planned on 8 cores, whole library |
|---|---|---|
| build/venv: venv, pip install of requirements.txt and the package | 20 s | |
| layout, LEF and extraction of insh_tspc_dff_1 (`make gds lef extract`) | 2 s | 1 min for 9 cells |
| characterisation of insh_tspc_dff_1 at both corners (`make lib`) | 129 s wall, 584 s of ngspice processes | 5 min for 9 cells |
| extraction and characterisation of dfxtp_1 at both corners (`make kit`) | 70 s wall, 306 s of ngspice processes | |
| Verilog model, datasheet and comparison page | 3 s | |
| insh block and dfxtp_1 copy through OpenROAD | not built yet | 3 min |
| unit tests | see the CI runs below | 1 min |
| `signoff run signoff/insh.toml` (one cell, no benches, block or faults) | see the CI runs below | 5 min |

The characterisation times are those of `make` on commit 46a6db9 with the characteriser of this change, as the summaries build/char/insh/insh__corners.summary.json and build/char/kit/kit__corners.summary.json record them. The characterisation of insh_tspc_dff_1 is 10 jobs (5 at each corner) and 1,373 transients. Each job spends 8 to 13 s loading the kit's models. The two hold jobs with D falling take 110 to 117 s each, most of it in 1 us high phases at a 100 ps step, because the long high phase decides every point near that table's boundary (finding R12). The other jobs take 12 to 50 s each.

## Whole CI runs

<!-- ci runs -->

## Nine cells

The nine cells of the plan are four TSPC cells, which need the long high phase of finding R12 (insh_tspc_dff_1, insh_tspc_dff_2, insh_tspc_dffrn_1 and insh_razor_tspc_1), and five cells that do not (insh_plat_1, insh_plat_2, insh_razor_plat_1, insh_pgen_1 and insh_cdly_1). Taking 584 s of ngspice processes for each TSPC flip-flop, twice that for insh_razor_tspc_1 (a main stage, a shadow latch and the window searches), and 306 s, the cost of dfxtp_1, for each of the others, the library costs about 4,450 s of ngspice processes, or about 9.5 minutes on 8 cores. That is about twice the 5 minutes that the plan gives characterisation. The whole run would then take about 21 minutes on 8 cores, inside the 30 minutes that the characterisation issue allows but over the plan's 15, so the overrun is on signoff/pending (plan:budget:characterisation). The hold searches with D falling are where the method has to change, for example with a seed that needs fewer long runs, or with a shorter long high phase once the retention bench has stated it.
