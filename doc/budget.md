# CI time budget

The whole CI run is held to 15 minutes on 8 cores, so that it ends within 60 minutes on a machine of two cores, where ngspice work takes about four times as long. The figures below come from two runs of `.ci/run` on clean clones of commit 74e8305 with an empty HOME on this machine (8 cores), one of them restricted to two cores with `taskset -c 0,1`. The times of the steps inside `make` are those printed by the characteriser and recorded in build/char/insh/insh__corners.summary.json and build/char/kit/kit__corners.summary.json.

## Whole CI runs

| Run | `make` | `make test` | Whole run |
|---|---|---|---|
| 8 cores | 254 s | 90 s | 352 s |
| 2 cores (`taskset -c 0,1`) | 462 s | 100 s | 570 s |

## Steps on 8 cores

| Step | Measured | Planned for the whole library |
|---|---|---|
| build/venv: venv, pip install of requirements.txt and the package | about 20 s | |
| layout, LEF and extraction of insh_tspc_dff_1 (`make gds lef extract`) | 2 s | 1 min for 9 cells |
| characterisation of insh_tspc_dff_1 at both corners (`make lib`) | 113 s, with 508 s in ngspice jobs | 5 min for 9 cells |
| extraction and characterisation of dfxtp_1 at both corners (`make kit`) | 84 s, with 349 s in ngspice jobs | |
| Verilog model, datasheet and comparison page | 3 s | |
| insh block and dfxtp_1 copy through OpenROAD | not built yet | 3 min |
| unit tests (522) | 77 s | 1 min |
| `signoff run signoff/insh.toml` (one cell, no benches, block or faults) | 13 s | 5 min |

On two cores the characterisation of insh_tspc_dff_1 took 257 s (438 s in ngspice jobs) and that of dfxtp_1 150 s (289 s).

The characterisation of insh_tspc_dff_1 is 10 jobs (5 at each corner) and 1,373 transients. Each job spends 9 to 11 s loading the kit's models, and the leakage jobs, whose deck holds eight copies of the cell, about 10 s in all. The two hold jobs with D falling take 104 and 113 s, most of it in 1 us high phases at a 100 ps step, because the long high phase decides every point near the boundary of that table (finding R12). The other jobs take 41 to 55 s each.

The unit tests are dominated by the capture benches of tests/test_capture.py, which load the kit's models once for each transient (5 to 9 s each). Their cost does not grow with the number of cells, because the benches of later cells run inside `signoff run`.

## Nine cells

The nine cells of the plan are four TSPC cells, which need the long high phase of finding R12 (insh_tspc_dff_1, insh_tspc_dff_2, insh_tspc_dffrn_1 and insh_razor_tspc_1), and five cells that do not (insh_plat_1, insh_plat_2, insh_razor_plat_1, insh_pgen_1 and insh_cdly_1). Taking 508 s of ngspice jobs for each TSPC flip-flop, twice that for insh_razor_tspc_1 (a main stage, a shadow latch and the window searches), and 349 s, the cost of dfxtp_1, for each of the others, the library costs about 4,300 s of ngspice jobs, or about 9 minutes on 8 cores and 30 minutes on two. That is nearly twice the 5 minutes that the plan gives characterisation. The whole run would then take about 21 minutes on 8 cores, inside the 30 minutes that the characterisation issue allows but over the plan's 15, so the overrun is on signoff/pending (plan:budget:characterisation). The hold searches with D falling are where the method has to change, for example with a seed that needs fewer long runs, or with a shorter long high phase once the retention bench has stated it.
