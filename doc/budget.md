# CI time budget

The whole CI run is held to 30 minutes on the 8-core machine, so that it stays inside the 120-minute limit on a machine of two cores, where ngspice work takes about four times as long. Each step below was timed on this machine (8 cores) on a clean clone of commit a881e3b, run as `.ci/run` with an empty HOME on 2026-12-19. The whole run took 70 s. The steps of `make` were then timed one by one in the same clone.

| Step | Measured on 8 cores | Planned on 8 cores, whole library |
|---|---|---|
| build/venv: venv, pip install of requirements.txt and the package | 12 s | |
| layout of insh_tspc_dff_1 (`make gds`) | 0.2 s | 1 min for layout, LEF and extraction of 9 cells |
| LEF by Magic (`make lef`) | 0.6 s | (in the line above) |
| `signoff extract` | 1.5 s | (in the line above) |
| characterisation | not built yet | 6 min |
| insh block and dfxtp_1 copy through OpenROAD | not built yet | 5 min |
| unit tests (190 tests, five of them transients with the kit's models) | 39 s in the CI run, 58 s in the repeat | 1 min |
| `signoff run signoff/insh.toml` (one cell, no benches, block or faults) | 11 s | 10 min |

The unit tests are dominated by the capture benches in tests/test_capture.py, which load the kit's models once per transient (5 to 9 s each). Their cost does not grow with the number of cells, because the benches of later cells run inside `signoff run`. The time of one whole run restricted to two cores is measured with characterisation, which is the first step whose cost depends on the core count.
