# CI time

## Budget

CI must finish within 60 minutes on the smallest CI machine, which has 2
cores. That is 120 core-minutes at most, shared among the steps below. The
shares are set now, before most steps exist, and each is restated from a
timed run when its step lands.

| step | share (core-minutes) | measured on 2 cores (wall) |
|---|---|---|
| Python environment (pip into .venv) | 5 | about 79 s, what the other steps leave of the run below |
| pytest | 5 | 69 s |
| cell rebuild (`make cells`, two cells at once) | 5 | 54 s (lclayout 53 s for lsrx_slc_1) |
| benches on extracted netlists | 10 | not built |
| characterisation, both configurations | 55 | not built |
| routed bus block | 15 | not built |
| `signoff run`, both configurations | 20 | about 40 s (abutment, the slowest check, 37 s) |
| margin | 5 | |

The plan's own estimate for characterisation is about 70 core-minutes, more
than its 55 share, so that step must either come in faster or take the
margin and part of another share when it is timed.

## Whole run on 2 cores

Commit 01aa745 was cloned afresh and run with an empty HOME, CI=true and
the process held to two cores:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 242 s (4.0 minutes) |
| CPU time | user 340 s, sys 10 s: 5.8 core-minutes |
| largest resident set | 0.40 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

The step times come from the same run: pytest's own summary, the step
times that `nimbleswing.layout` prints and the check times that `signoff
run` prints. The Python environment, which prints none, is the wall time
left over, and it includes downloading every package. No other heavy job
ran on the machine meanwhile.

That is 6.7% of the 60-minute limit, and 4.8% of the 120 core-minutes. Since
lsrx_slc_1 moved to the 0.51 um pitch with its keeper gates in four series
segments, its lclayout run takes about 53 s instead of 8.5 s, and pytest
builds each cell twice for its determinism test, two at a time.
