# CI time

## Budget

CI must finish within 60 minutes on the smallest CI machine, which has 2
cores. That is 120 core-minutes at most, shared among the steps below. The
shares are set now, before most steps exist, and each is restated from a
timed run when its step lands.

| step | share (core-minutes) | measured on 2 cores (wall) |
|---|---|---|
| Python environment (pip into .venv) | 5 | not timed apart: with `signoff run` it takes the 305 s that pytest and the cell rebuild leave of the run of bf7e762 below |
| pytest | 5 | 187 s, which is over its share: it builds each of the four cells twice, two at a time, then extracts lsdrv_lv_2, lsrx_pdiff_1 and sg13g2_buf_4 and runs them on the benchmark line at 1.0 pF |
| cell rebuild (`make cells`, two cells at once) | 5 | about 64 s, the longer of its two threads: lclayout 31 s for lsdrv_lv_2, then 32 s for lsrx_slc_1, while the other thread took 10 s for lsdrv_ssd_2, then 49 s for lsrx_pdiff_1 |
| benches on extracted netlists | 10 | 202 s for signoff's spec check, the ssdlc and pdiff decks at tt and ss, at most 6.7 core-minutes on the two cores |
| characterisation, both configurations | 55 | 21.4 core-minutes of ngspice, 11.1 minutes on the two cores (`make lib JOBS=2` in the run of f4c2a0e below) |
| routed bus block | 15 | `make block` 138 s in the run of 5b01905 below, and signoff's routed check inside signoff's time |
| the block's timing (`make timing`) | 1 | 17 s in the run of 7ced4a7 below: OpenSTA at tt and ss about 1 s, `signoff extract` of four cells 3 s, ngspice on two bits 13 s |
| `signoff run`, both configurations | 20 | not timed apart (see the Python environment); its logic check took 203 s beside the spec check on the same two cores, and its abutment checks 38 s and 22 s |
| margin | 4 | |

The plan's own estimate for characterisation is about 70 core-minutes, more
than its 55 share, so that step must either come in faster or take the
margin and part of another share when it is timed.

## Whole run on 2 cores

Commit bf7e762, the first with the benchmark, was cloned afresh and run with
an empty HOME, CI=true and the process held to two cores:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 556 s (9.3 minutes) |
| CPU time | user 953 s, sys 16 s: 16.2 core-minutes |
| largest resident set | 0.42 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

The step times come from the same run: pytest's own summary, the step
times that `nimbleswing.layout` prints and the check times that `signoff
run` prints. The Python environment and `signoff run` together are the
wall time left over, and that includes downloading every package. A rerun
of `make bench JOBS=6` on cores 2 to 7 went on at the same time.

That is 15.4% of the 60-minute limit, and 13.5% of the 120 core-minutes.
The run of acb31d1, before the benchmark, took 419 s and 12.0 core-minutes.
pytest's share of 5 core-minutes still does not hold, and the benchmark's
spec check fits its share of 10.

`make bench` itself is not part of CI. On 8 cores it takes about 4.5 minutes
(267 s at 2991592), most of it the three pdiff runs of 6 loads with 8
transients each.

## Run with characterisation

Commit f4c2a0e, the first with Liberty, was cloned afresh with a copy of
shared/ beside it and run with an empty HOME and CI=true, pinned to two
cores of the 8-core machine. A probe of the characteriser's tests ran on
cores 2 to 7 for part of the time:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 32.2 minutes, of which `make check` took 1934 s |
| CPU time | user 2976 s, sys 125 s: 51.7 core-minutes |
| pytest | 385 s, 495 tests passed and 1 listed miss |
| cell rebuild, two at a time | lclayout 9 s (lsdrv_lv_2), 11 s (lsdrv_ssd_2), 75 s (lsrx_pdiff_1), 3 s (lsrx_slc_1) |
| characterisation (`make lib`) | 11.1 minutes, 21.4 core-minutes of ngspice, as the characteriser prints them |
| signoff's checks of lowswing | spec 275 s, arcs 277 s and faults 392 s, as signoff prints them; it runs its checks side by side |
| largest resident set | 0.43 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

That is 54% of the 60-minute limit and 43% of the 120 core-minutes.
Characterisation took 21.4 core-minutes against its share of 55, and the
faults check now rebuilds lsrx_pdiff_1 for the swap fault.

## Run after the loop repair

Commit 8be4961, with the loop's repair and a second real candidate in the
loop test, was cloned afresh with a copy of shared/ beside it and run with
an empty HOME and CI=true, pinned to two cores of the 8-core machine. A
resumed loop run of lsrx_pdiff_1 went on at the same time on cores 2 to 7,
and for most of the CI run it had one candidate running:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 19.1 minutes, of which `make check` took 1148 s |
| CPU time | user 1470 s, sys 91 s: 26.0 core-minutes |
| pytest | 402 s, 426 tests passed |
| cell rebuild, two at a time | lclayout 8 s (lsdrv_lv_2), 10 s (lsdrv_ssd_2), 53 s (lsrx_pdiff_1), 2 s (lsrx_slc_1) |
| signoff's spec check | 243 s |
| largest resident set | 0.42 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

pytest took 402 s against 178 s in the run of fc0aff1. The loop test now
runs a second candidate of lsrx_slc_1 through every step. The tests were
not timed one by one, so the share of each in the difference is not known.
The job averaged 136% of one core.

## Run with the pin-access check

Commit fc0aff1, with the cells laid out again for pin access, the check in
`make check` and the decks at reltol=1e-4, was cloned afresh with a copy of
shared/ beside it and run with an empty HOME and CI=true, pinned to two
cores of the 8-core machine with nothing else running:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 11.1 minutes, of which `make check` took 663 s |
| CPU time | user 956 s, sys 48 s: 16.7 core-minutes |
| pytest | 178 s, 354 tests passed |
| cell rebuild, two at a time | lclayout 8 s (lsdrv_lv_2), 9 s (lsdrv_ssd_2), 53 s (lsrx_pdiff_1), 2 s (lsrx_slc_1) |
| `make pinaccess`, four cells at 28 placements | not printed in the run; 27 s wall and 52 core-s when run alone on two cores at the same commit |
| signoff's spec check | 204 s |
| largest resident set | 0.42 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

pytest now holds the pin-access fixtures and one real candidate's pin
access in the loop test. The spec check took 204 s with the tighter
reltol, against 295 s in the run of 086ff0b. The two runs were not
compared step by step, so the reason for the difference is not known.

## Run after the benchmark repair

Commit 4ee9b7e, with one clock offset for every bit of the pdiff deck, was
cloned afresh with a copy of shared/ beside it and run with an empty HOME
and CI=true, not pinned to cores, on the 8-core machine with nothing else
running:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 11.0 minutes, of which `make check` took 662 s |
| CPU time | user 1292 s, sys 22 s: 21.9 core-minutes |
| pytest | 225 s, 186 tests passed |
| cell rebuild, two at a time | lclayout 43 s (lsdrv_lv_2), 14 s (lsdrv_ssd_2), 64 s (lsrx_pdiff_1), 42 s (lsrx_slc_1) |
| signoff's spec check | 252 s |
| largest resident set | 0.41 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

The job averaged 198% of one core, because the cells build two at a time
and every ngspice run has one thread, so its wall time is close to that of
a 2-core run. pytest took 225 s against 187 s in the run of bf7e762, and is
still over its share of 5 core-minutes.

## Run after the SSDLC redesign

Commit 086ff0b, with the redesigned SSDLC pair and its rated deck, was
cloned afresh with a copy of shared/ beside it and run with an empty HOME
and CI=true, pinned to two cores of the 8-core machine:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | value |
|---|---|
| wall time | 11.7 minutes, of which `make check` took 703 s |
| CPU time | user 1153 s, sys 21 s: 19.6 core-minutes |
| pytest | 196 s, 229 tests passed |
| cell rebuild, two at a time | lclayout 42 s (lsdrv_lv_2), 12 s (lsdrv_ssd_2), 71 s (lsrx_pdiff_1), 5 s (lsrx_slc_1) |
| signoff's spec check | 295 s, with the ssdlc_rated deck at tt and ss and at 25 C and -40 C |
| largest resident set | 0.41 GB |
| exit | 0, both configurations SIGNOFF OPEN with every failure in signoff/pending |

The spec check passed the three locked PDIFF rows and the six rated SSDLC
rows. The four-device lsrx_slc_1 routes in 5 s against 42 s for the first
one.

## Runs with the bus block

Three clean clones, each with a copy of shared/ beside it, run with an
empty HOME and CI=true, pinned to two cores of the 8-core machine:

    HOME=$(mktemp -d) CI=true /usr/bin/time -v taskset -c 0,1 bash .ci/run < /dev/null

| figure | cac969a | 2eec3fd | 5b01905 |
|---|---|---|---|
| wall time | 50.6 minutes | 63.4 minutes | 50.3 minutes |
| `make check` | 3034 s | 3802 s | 3020 s |
| CPU time | 83.8 core-minutes | 105.2 core-minutes | 86.2 core-minutes |
| pytest | 550 s, 569 passed, 3 skipped, 2 listed misses | 665 s, 574 passed, 2 listed misses | 682 s, 574 passed, 2 listed misses |
| lclayout of lsrx_pdiff_1 in `make cells` | 72.9 s | 116.0 s | 106.0 s |
| characterisation | 37.3 core-minutes, 19.1 minutes | 44.4 core-minutes, 22.7 minutes | 38.6 core-minutes, 19.7 minutes |
| the block's flow (`make block`) | 203 s, 131 s of it detailed routing | 296 s, 208 s of it detailed routing, 200 s of that pin access | 138 s, 50 s of it detailed routing |
| signoff's routed check | 52 s | 75 s | 386 s, as signoff prints it beside its other checks |
| signoff's abutment check (nine kit neighbours) | 290 s | 439 s | 401 s |
| signoff's faults check | 526 s | 654 s | 230 s |
| largest resident set | 0.60 GB | 0.61 GB | 0.60 GB |
| exit | 0, both configurations SIGNOFF OPEN | 0, both SIGNOFF OPEN | 0, both SIGNOFF OPEN |

The same steps ran at different speeds in the three runs. In the run of
cac969a, other work ran on cores 2 to 7, including two runs of the block's
flow on six cores and the block's tests. The run of 2eec3fd had the machine
to itself, yet lclayout took 116 s for lsrx_pdiff_1 against 73 s, and
ngspice's characterisation 44.4 core-minutes against 24.7 at af12fb9. A
quick lclayout of lsrx_slc_1 and lsdrv_lv_2 right after that run took
4.6 s and 12.6 s, against 2.7 s and 9.2 s in the run of cac969a, so the
machine itself ran slower then. At that speed the run overshot the
60-minute limit by 3.4 minutes.

Two changes followed, both in bd4ac9e, and neither changes a figure:

- The block's router asks for four access points instead of ten. Pin
  access took 200 s of the flow's 208 s of detailed routing in the run of
  2eec3fd. With four it routes the block with no violation, as ten did.
- The loop's fault (pre_layout_scoring) runs only the test that catches it.
  That test re-derives each result row's netlist from the extraction of the
  candidate's layout. The second candidate's run in the same file (161 s of
  set-up on 6 cores) is no longer part of the fault.

The run of 5b01905, on a machine still slow (lclayout 106 s for
lsrx_pdiff_1), took 50.3 minutes, 84% of the limit, and 86.2 of the 120
core-minutes. The block's own share, `make block` with its checks, was
about 2.5 minutes, and the routed and abutment checks run inside signoff's
time. Characterisation is still the largest step at 19.7 minutes.

## Run with the block's timing

A clean clone of 7ced4a7, run as those above, with `make timing` between
`make block` and `make signoff`:

| figure | 7ced4a7 |
|---|---|
| wall time | 49.5 minutes |
| `make check` | 2967 s |
| CPU time | 84.3 core-minutes |
| pytest | 695 s, 689 passed, 2 listed misses |
| lclayout of lsrx_pdiff_1 in `make cells` | 111.9 s |
| characterisation | 37.2 core-minutes, 19.0 minutes |
| the block's flow (`make block`) | 136 s, 48 s of it detailed routing |
| the block's timing (`make timing`) | 17 s, from the end of the block's check to the ngspice report, by the files' modification times |
| `make signoff`, both configurations | 693 s by the same measure; signoff prints the routed check at 359 s and the abutment check at 375 s beside its other checks |
| largest resident set | 0.60 GB |
| exit | 0, both configurations SIGNOFF OPEN |

The timing adds about a third of a minute, so the run stays at 82% of the
60-minute limit. Characterisation, pytest and signoff are still the three
largest steps.

## Run with the layout yield's cases

A clean clone of c1d40c7, run as those above. Its pytest adds
`tests/test_layout_cases.py`, which lays out five points of the layout
yield two at a time, the receiver among them at its route limit of 40
iterations. That file took 135 s of setup in a local pytest run on two
cores of a busy machine.

| figure | c1d40c7 |
|---|---|
| wall time | 45.0 minutes |
| `make check` | 2702 s |
| CPU time | 77.3 core-minutes |
| pytest | 728 s, 732 passed, 6 listed misses |
| lclayout of lsrx_pdiff_1 in `make cells` | 73.6 s |
| characterisation | 31.2 core-minutes, 15.9 minutes |
| the block's timing | 1 s of OpenSTA and 16 s of ngspice, as the scripts print them |
| largest resident set | 0.60 GB |
| exit | 0, both configurations SIGNOFF OPEN |

pytest took 33 s more than in the run of 7ced4a7, while characterisation
took 3 minutes less there, so the machine was faster this time and the
new cases cost more than the difference. The run stays at 75% of the
60-minute limit.

## Build and DRC of lsdrv_lv_2 and lsrx_pdiff_1

Commit acb31d1, each cell alone on one core, from the project's root:

    taskset -c 5 .venv/bin/python -m nimbleswing.layout lsdrv_lv_2 --jobs 1
    taskset -c 5 .venv/bin/python -m nimbleswing.layout lsrx_pdiff_1 --jobs 1
    taskset -c 5 $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=build/gds/CELL.gds --topcell=CELL --no_density --run_dir=/tmp/drct/CELL

| cell | lclayout | finish | run_drc.py (wall) | DRC result |
|---|---|---|---|---|
| lsdrv_lv_2 | 47.1 s | 0.2 s | 22.9 s | clean |
| lsrx_pdiff_1 | 73.6 s | 0.5 s | 23.2 s | clean |

lclayout's time moves with the load on the machine: the same cells took
31 s and 49 s in the CI run of bf7e762 above, 30 s and 58 s in the 2-core
CI run of acb31d1, and 27 s and 50 s on an idle machine before acb31d1.
All of it is routing, since the placements are read from the committed
files. The placement of lsrx_pdiff_1 itself (`nimbleswing.placement`, then
`tech/place_in_parts.py`, about 70 s at acb31d1) is not part of CI.
