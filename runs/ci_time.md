# CI time

## Budget

CI must finish within 60 minutes on the smallest CI machine, which has 2
cores. That is 120 core-minutes at most, shared among the steps below. The
shares are set now, before most steps exist, and each is restated from a
timed run when its step lands.

| step | share (core-minutes) | measured now (core-minutes) |
|---|---|---|
| Python environment (pip into .venv) | 5 | in the whole run below |
| pytest | 5 | 0.7 |
| cell rebuild (`make cells`) | 5 | 0.3 |
| benches on extracted netlists | 10 | not built |
| characterisation, both configurations | 55 | not built |
| routed bus block | 15 | not built |
| `signoff run`, both configurations | 20 | 1.3 |
| margin | 5 | |

The plan's own estimate for characterisation is about 70 core-minutes, more
than its 55 share, so that step must either come in faster or take the
margin and part of another share when it is timed.

## Measured on this machine (8 cores)

| figure | value | command |
|---|---|---|
| lclayout, lsdrv_ssd_2 | 5.6 s | `make cells` in the CI run below (step times printed by `nimbleswing.layout`) |
| lclayout, lsrx_slc_1 | 8.5 s | the same |
| run_drc.py, lsdrv_ssd_2 | 22.7 s | `/usr/bin/time $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path build/gds/lsdrv_ssd_2.gds --topcell lsdrv_ssd_2 --no_density` |
| run_drc.py, lsrx_slc_1 | 27.8 s | the same for lsrx_slc_1 |
| whole CI run | 156 s wall, 3.6 core-minutes (user 206 s, sys 12 s) | `time bash .ci/run` in a fresh clone with an empty HOME |
| pytest | 34.7 s | printed by pytest in that run |

run_drc.py ran with every rule but the density rules, one at a time on an
otherwise idle machine. The whole CI run included creating the Python
environment and downloading its packages.
