The sizing loop
===============

The loop sizes one cell at a time. A candidate is a vector of widths, one
for each ``[[width]]`` entry of ``cells/CELL/ranges.toml``, and every other
device keeps its committed size. Each candidate is laid out, checked with the
kit's DRC, extracted and run on the review's benchmark line, and the loop
keeps the candidates that no other candidate beats. It runs with::

    make loop CELL=lsrx_slc_1 N=32 JOBS=8

and writes ``runs/loop/CELL.md`` (the Pareto set), ``CELL.csv`` (every
candidate), ``CELL.dropped.md`` (drops by DRC or pin access, and failures) and ``CELL.png``,
then copies the chosen sizes to ``cells/CELL/sizes.toml`` and the layout's
placement to ``cells/CELL/placement.json``. ``python -m nimbleswing.loop
CELL --report`` writes the four reports again from the results that the
cell's last run recorded, and runs and adopts nothing. The reports in
``runs/loop/`` were written again so after the runs, to give the paths in
the failure reasons relative to the project. ``python -m nimbleswing.loop
timing`` writes ``runs/loop/timing.md``.

Candidates
----------

The first candidate, ``c000``, holds the committed widths, so the Pareto
set contains the cell as it stands whenever that works, and the loop never
adopts sizes that it beats. The rest of the first three quarters of the count
come from a scrambled Sobol sequence (``scipy.stats.qmc.Sobol``) with the
seed of ``ranges.toml`` (``s000`` on). The last quarter (``r000`` on) is
drawn around the Pareto set of the first: each new vector takes
a member of the set in turn and moves every width by a normal step of a
tenth of its range, from a second fixed seed. Widths are snapped to 0.01 um
and clipped to their range. A range may name several devices, which then
share one width (the four input devices of ``lsrx_pdiff_1``).

Every range keeps the committed number of fingers of its devices, so that a
candidate can use the committed placement. In the first trial runs,
candidates of ``lsdrv_lv_2`` with a third output finger gave lclayout
routes that ``finish.py`` could not complete at any of three seeds.
``lsrx_pdiff_1`` did not route away from its committed widths in those
trials, except with a wider spare column set, which is why the spare
column sets below were added.

Steps
-----

Each candidate runs in ``build/loop/CELL/ID/`` in a process of its own, and
the loop stops after the stated count, whatever the time. Step by step:

1. ``nimbleswing.netlist`` writes the CDL and the lclayout netlist from the
   candidate's sizes.
2. lclayout places and routes the cell and ``finish.py`` completes it. The
   loop tries layouts in a fixed order: the committed placement with the
   committed seed, then lclayout's placer with each seed of
   ``lclayout_seeds``, or, for ``lsrx_pdiff_1``, its groups placed once and
   joined with each spare column set of ``nimbleswing.placement.RECIPES``.
   The router stops after ``route_max_iter`` iterations of ``ranges.toml``,
   because on widths that it cannot route it would otherwise run for the
   committed 1000.
3. Each layout is renamed ``CELL__ID`` (top cell and CDL subcircuit) and
   run through the kit's ``run_drc.py`` with every rule but the density
   rules. A clean layout then goes through the pin-access run of
   ``nimbleswing.pinaccess`` (``doc/layout.rst``, "Pin access"), which
   places its LEF between kit cells at every Metal2 track offset and
   orientation and lets OpenROAD's detailed router look for an access point
   on every signal pin. A layout with violations, an unreachable pin or a
   pin-access run that failed goes
   on to the next attempt. A candidate whose every layout has one or the
   other is dropped, and ``CELL.dropped.md`` lists each attempt's rules and
   counts, or the pins with the number of placements at which they were
   not reached.
4. ``signoff extract`` extracts the clean layout in the candidate's own
   folder with a configuration of its own, so that parallel candidates never
   write the same file.
5. The benchmark runs on the extracted netlist, with the cell's partner at
   its committed sizes: ``lsdrv_ssd_2`` and ``lsrx_slc_1`` on the
   ``ssdlc_rated`` deck (0.5, 1.0 and 3.0 pF with 10, 20 and 60 ns bits),
   ``lsdrv_lv_2`` and ``lsrx_pdiff_1`` on the ``pdiff`` deck (six loads with
   the bisected clock). A screen at 1.0 pF and tt comes first, and only a
   candidate that works there runs every load at tt and at ss, each corner
   in one ngspice process.

A candidate works when every load at both corners receives every periodic
bit and both lone bits, and, for the PDIFF pair, when its eye reaches the
least swing of the swing row in signoff. Every run of a candidate records
the sha256 of the candidate's subcircuit as ngspice read it from
``cells.spice`` and the sum of its parasitic capacitance.

A crash anywhere in these steps (lclayout, ``finish.py``, extraction, an
ngspice run that stops with "timestep too small", a width vector of the
wrong length or out of range, a figure that is not a finite number) marks
the candidate failed with its reason, and the loop goes on. A DRC run that
cannot finish (``run_drc.py`` missing, ``PYTHON_EXE`` unset, a crash or a
time-out) counts as a failed attempt, and the loop goes on to the next
layout.

Each tool runs in a process group of its own (``nimbleswing.proc``), and a
time-out kills the whole group, because ``run_drc.py`` and ``signoff``
start klayout and Magic as children that would otherwise go on running.

Selection
---------

``nimbleswing.pareto`` keeps the working candidates that no other working
candidate beats in all four figures at 1.0 pF and tt: the pair's energy of
one rise and one fall, the pair's delay, the cell's area and the cell's
peak VDD current. Of that set the loop chooses the candidate with the least
product of energy and delay. The lv driver is judged at VDDL = 0.30 V only.

Resume
------

A finished candidate's folder holds ``result.json`` with a digest of the
loop's code (``nimbleswing/*.py`` and ``tech/``), ``ranges.toml``, the
committed sizes that the candidate keeps, the committed placement, the
limits and configuration files of ``signoff/lowswing``, the partner's
schematic and extracted netlist, the candidate's own widths, and every kit
file that ngspice reads. The kit files are found by following the
``.include`` and ``.lib`` lines from ``cornerMOSlv.lib`` (which brings in
``sg13g2_moslv_mod.lib``, ``sg13g2_moslv_parm.lib`` and the statistical
and mismatch files), then the kit's ``.spiceinit`` with each OSDI file it
loads, and the sg13g2_stdcell SPICE netlist of the bench inverters.

A result is reused only while that digest matches, and only when it is a
verdict on the candidate itself. These verdicts are reused:

.. list-table::
   :header-rows: 1

   * - verdict
     - status
   * - DRC violations or an unreachable pin in every layout
     - dropped
   * - lclayout stopped at ``route_max_iter`` ("Failed to route: reached
       maximum iterations"), gave up with its own error ("failed to create
       layout: ..." or "LVS check failed!" in its log, exit 1), or
       ``finish.py`` stopped, in every attempt
     - failed
   * - ngspice stopped with "Timestep too small" on the candidate's netlist
     - failed
   * - a figure at 1.0 pF and tt that is not finite
     - failed
   * - the candidate was scored
     - scored

lclayout, ``finish.py`` and the candidate's netlist are fixed by the
digest and by ``PYTHONHASHSEED``, so such a failure comes back on every
run. Anything else runs again on the next run: a missing tool or variable,
a time-out, an lclayout exit without one of those log lines, a DRC,
pin-access or extraction run that did not finish, any other crash, and a
candidate that has such a failure in any of its layout attempts, even if a
later attempt went through. A pin-access run that fails moves on to the
next layout like a DRC violation, and marks the candidate to be run again,
because it may be the machine's (no OpenROAD, a time-out). A worker that
was killed leaves no ``result.json``, so its candidate runs again too.

``run.json``, written when a run ends, lists the run's candidates with the
digest of each. ``--report`` and the timing table read a candidate's
``result.json`` only when its digest is the one that ``run.json``
records, so a run that was stopped after it rewrote some candidates cannot
put its figures under the finished run's commit.

Runs
----

Each cell ran with its partner at the sizes committed at the time. The
SSDLC cells went first. ``lsdrv_ssd_2`` ran against ``lsrx_slc_1`` as drawn
(at dfb9f37, with plain trapezoidal integration) and kept c000,
``lsrx_slc_1`` then ran against it, and ``lsdrv_ssd_2`` ran again against
the adopted receiver. The table gives that second run. ``lsdrv_lv_2`` ran against ``lsrx_pdiff_1`` as drawn, and
``lsrx_pdiff_1`` against the adopted driver. Two loops shared the 8 cores of
this machine at a time (2 and 6 jobs).

.. list-table::
   :header-rows: 1

   * - cell
     - run
     - candidates
     - scored
     - dropped by DRC
     - failed
     - work at tt and ss
     - Pareto set
     - chosen
   * - lsdrv_ssd_2
     - ``make loop CELL=lsdrv_ssd_2 N=32 JOBS=2`` at 023b176
     - 32
     - 24
     - 0
     - 8
     - 21
     - 15
     - c000
   * - lsrx_slc_1
     - ``make loop CELL=lsrx_slc_1 N=32 JOBS=2`` at efc2898
     - 32
     - 32
     - 0
     - 0
     - 25
     - 6
     - r002
   * - lsdrv_lv_2
     - ``make loop CELL=lsdrv_lv_2 N=24 JOBS=6`` at 192150e
     - 24
     - 6
     - 10
     - 8
     - 6
     - 6
     - r005
   * - lsrx_pdiff_1
     - ``make loop CELL=lsrx_pdiff_1 N=16 JOBS=6`` at 2addb21
     - 16
     - 1
     - 0
     - 15
     - 1
     - 1
     - c000

The run of ``lsdrv_ssd_2`` reports uncommitted changes. That was
``lsdrv_lv_2``'s adopted ``sizes.toml``, written by the other loop as this
one started, which the SSDLC loop does not read.

The adopted sizes, at 1.0 pF and tt with the partner as adopted:

.. list-table::
   :header-rows: 1

   * - cell
     - widths (um)
     - pair energy, one rise and one fall (fJ)
     - pair delay (ns)
     - against the drawn sizes
   * - lsrx_slc_1 (r002)
     - MP2 0.65, MN2 0.39 (both 0.26 um long), MNX 0.64, MPX 0.98
     - 379.2
     - 5.308
     - 370.6 fJ and 5.572 ns, so 2.3% more energy for 4.7% less delay
   * - lsdrv_ssd_2 (c000)
     - MNF 2.88, MPF 3.60, MN2 0.74, MP2 1.12, as drawn
     - 379.2
     - 5.308
     - no candidate had a lower energy-delay product
   * - lsdrv_lv_2 (r005)
     - MNU 1.67, MPU 2.48, MND 1.87
     - 217.8
     - 1.710
     - 220.1 fJ and 1.707 ns, so 1.0% less energy for 0.2% more delay
   * - lsrx_pdiff_1 (c000)
     - MPT 2.00, inputs 0.80, MP6 and MP7 0.80, MN1 and MN2 0.50, as drawn
     - 217.8
     - 1.710
     - no other candidate routed

The pair figures agree across runs where the same pair was simulated. The
``lsdrv_ssd_2`` run's c000 and the ``lsrx_slc_1`` run's r002 are the same
pair at different commits and both give 379.2 fJ and 5.308 ns, and so do
the ``lsdrv_lv_2`` run's r005 and the ``lsrx_pdiff_1`` run's c000 (217.8 fJ,
1.710 ns). The first run of ``lsdrv_ssd_2`` (dfb9f37, with the trapezoidal
integration and the drawn receiver) gave 372.2 fJ for the drawn pair,
against 372 fJ in the rating that ``make bench`` wrote at cf0b8fd. With the
damped trapezoidal integration that the decks use now (see below),
``make bench`` at 1226eba gives 222.9 fJ and 1.720 ns for the adopted PDIFF
pair and 383.1 fJ for the adopted SSDLC pair, 2.3% and 1.0% more energy
than the loop's gear runs of the same netlists.

Every candidate of a range has the committed number of fingers, so every
candidate of a cell has the same width, and area did not separate any of
them in these runs.

Layout yield
------------

The loop can only size a cell whose layout step holds away from the widths
it was drawn at, so the layout step is measured on its own::

    make yield CELL=lsrx_pdiff_1 N=32 JOBS=5 LABEL=before

``nimbleswing.layout_yield`` draws N points of the cell's ranges from the
same fixed-seed Sobol sequence as the loop (``p000`` on) and lays out each
point once, with the loop's first attempt: the committed placement and seed
where the fingers match, as they do over every range. Each layout then goes
through ``run_drc.py`` and the pin-access run. Nothing is simulated, so a
point costs one layout step. A point counts when it is clean in DRC and
every signal pin is reached at all 28 placements. For every other point
``runs/loop/yield.md`` gives its first failure, as one of lclayout's route
limit, another lclayout exit with its log line, each ``finish.py`` error
with its coordinates taken out, the DRC rules with their counts, a failed
pin-access run, or the unreachable pins. A failure of the machine (a missing
tool, a DRC run that did not finish) stops the sweep, because it says
nothing about the layout. The run keeps its record in
``runs/loop/yield/LABEL/CELL.json`` and writes ``runs/loop/yield.md`` from
all records. Since the report is a committed file, a second run on the
same tree records its commit "with uncommitted changes". Each cell's run
therefore starts from a clean tree, as the runs below did.

Before any mend, at 2aa384d with 5 jobs:

.. list-table::
   :header-rows: 1

   * - cell
     - clean and reachable
     - first failures of the other points
   * - lsdrv_ssd_2
     - 3 of 32
     - 19 route limit (60 iterations), 4 lclayout exits in its last pass, 4
       with A unreachable, 2 Gat.d cuts that take a contact's Cnt.c
   * - lsrx_slc_1
     - 22 of 32
     - 7 with A unreachable, 1 Gat.d cut that would narrow a gate, 1 where
       lclayout's own LVS failed, 1 lclayout exit in its last pass
   * - lsdrv_lv_2
     - 0 of 32
     - 16 Gat.b, 5 route limit (150 iterations), 6 with A unreachable, 2 Gat.d
       cuts that take a contact's Cnt.c, 1 with no Metal2 track for VDDL, 2
       where lclayout's own LVS of its result failed
   * - lsrx_pdiff_1
     - 0 of 32
     - 31 route limit (40 iterations), 1 lclayout exit in its last pass

After the mends, at c7a598f with 6 jobs, the counts are the same: 22, 3,
0 and 0 of 32. The one mend that changes a layout, the contact that slides
away from a Gat.d cut (``doc/klayout_fixes.rst``), finished the four points
where ``finish.py`` had stopped on it. Each of them is then clean in DRC and
leaves A unreachable, at all 28 placements or, at one point of
lsdrv_ssd_2, at 18. lclayout's exits in its last pass now name the
AssertionError. No cell reaches the 24 of 32 that the plan asks for, and
each stands in ``signoff/pending`` with its count.

Why lclayout gives up on the receiver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

lclayout routes with PathFinder: every net is routed on its own, nodes that
two nets share get a higher cost, and the nets are routed again until no
node is shared. At the receiver's committed widths and seed this ends after
8 iterations. At 31 of the 32 points it does not end within 40. The log of
``p000`` (2.04, 0.68, 0.84, 0.73 um) shows nothing but the iterations::

    pathfinder     INFO: Routing iteration 38
    pathfinder     INFO: Routing iteration 39
    pathfinder  WARNING: Failed to route: reached maximum iterations (40)
    router      WARNING: Routing failed

A copy of lclayout's pathfinder with one extra log line, run outside the
project on the committed placement with MPT at 2.04 um and every other width
as committed, counted the shared nodes in each iteration: 584, 207, 208,
144, 55, 119, 106 and so on, between 31 and 230 up to iteration 47, with no
downward trend. They lay all over the cell, between the amplifier's nets
(OA, OB, SA, SB, TAIL, D, CLKB) and the latch's (LQ, LQB, Q), so no one
spot is short of tracks. The committed widths are not a safe point either:
doc/layout.rst records that 10 of 12 seeds did not route them in 40
iterations. Each width adds lclayout's own grid lines at its diffusion
edges, 0.15 um inside the far edge, so a width that differs by 0.02 um
already gives a different routing graph, and each graph is a fresh draw on
a negotiation that rarely settles. A change of one range at a time (MPT to
2.04 um, the inputs to 0.68 um, MP6 and MP7 to 0.84 um, MN1 and MN2 to
0.73 um) failed in every case.

The one other point, ``p002``, routed in 25 iterations and then stopped in
lclayout's own last pass, which routes each net again with the other nets'
nodes taken away::

    pathfinder     INFO: Global routing done in 25 iterations
    pathfinder     INFO: Run single-net optimizations.
    ...
      File ".../lclayout/graphrouter/signal_router.py", line 430, in shortest_path
        assert len(closest_terminal) == 1

Four points of ``lsdrv_ssd_2`` stop in the same assertion.

These mends were tried on the receiver and none is kept, because none
routed:

* 200 iterations in place of 40, on the point above: still 31 to 230
  shared nodes at iteration 47, when it was stopped.
* More spare columns, on MPT at 2.04 um with fresh group placements: the
  recipe's widest set (24 columns) and three more spare columns in the latch
  (25 columns) found no routing in 40 iterations, and a set of 26 columns,
  the most within the width of sg13g2_dfrbp_1, was stopped unrouted at
  iteration 33.
* lclayout's Steiner tree signal router in place of Dijkstra's. On MP6 and
  MP7 at 0.84 um it routed in 11 iterations and then stopped in the last
  pass with the same kind of assertion. On MPT at 2.04 um it came down to
  one shared node, D's gate terminal against TAIL, which stayed for every
  later iteration. Two other points did not settle in 31 and 35 iterations.
* A routing graph that does not change with the widths, from a technology
  file that drops the lines lclayout adds 0.15 um inside each far
  diffusion edge: no routing in 40 iterations at ``p000``, at MPT 2.04 um,
  nor at the committed widths.
* A y grid at half the pitch (0.21 um): lclayout stopped before routing,
  with OA or OB cut off by the pins' reserved nodes, at the same three
  points.

The mend therefore is not found yet, and lsrx_pdiff_1 stays a listed miss
(``nimble:yield:lsrx_pdiff_1``). A mend needs lclayout's router to settle,
which is inside lclayout itself, or a receiver placement with far fewer
nets crossing each column.

lsdrv_lv_2's Gat.b
~~~~~~~~~~~~~~~~~~

Where a narrower PMOS shares a diffusion with a wider one, lclayout can put
a poly contact in the diffusion column below the narrower device. Its pad
(0.30 um) then stands in the 0.38 um between two gates of the 0.51 um pitch,
0.04 um from the gate beside it. lclayout spaces a via from the shapes of
other layers only, so nothing stops it. At ``p000`` (1.58, 1.58, 1.48 um),
``run_drc.py`` marks the pad's left edge at x = 1.125 um against the gate's
right edge at 1.085 um. A technology file that takes such contacts out of
lclayout's routing graph was tried. At ``p000``, ``p002``, ``p003`` and
``p005`` lclayout then found no routing in 150 iterations, so each of these
routings needed the crowded contact. It also changed the routing of all four
committed cells, and lsrx_pdiff_1 no longer routed at its committed seed, so
it is not kept. ``tests/test_layout_cases.py`` keeps this point and one
point of each ``finish.py`` error as listed misses.

Known limits
------------

* Away from its drawn widths ``lsdrv_lv_2`` lays out poorly. 10 of 24
  candidates had DRC violations at every attempt, most of them Gat.b: where
  a narrower PMOS leaves room, lclayout puts a poly contact on the diffusion
  column beside a gate, 0.04 um from that gate's poly. 2 more found no
  layout at all.
* 6 ``lsdrv_lv_2`` candidates that were clean in DRC stopped in ngspice
  with "timestep too small" at tt or ss, even with gear integration, so
  they have no figures. The drawn pair stopped the same way at ss and
  3.0 pF with plain trapezoidal integration. After the runs, signoff's own
  run of the PDIFF deck stopped at tt with gear, so the decks now use
  trapezoidal integration damped with ``xmu=0.4``, which finished the
  PDIFF deck at tt, ss and ss_cold on our bench, at tt and ss in signoff's
  setup, and the drawn pair's ss run that had stopped. The loop runs above
  used gear. Once lsrx_pdiff_1 was laid out again for pin access
  (``doc/layout.rst``), that deck stopped at its latch at tt, and the
  decks now also set ``reltol=1e-4``, a tenth of the default, which
  finished it. On that run the tighter tolerance took 208 s against 150 s.
* ``lsrx_pdiff_1`` lays out only at its drawn widths. Every other
  candidate failed in lclayout at every attempt but two, where the widest
  spare column set routed and ``finish.py`` found no Metal2 track for REF.
  For the other 13 the lclayout logs kept, those of the last attempts,
  show the router at its limit of 40 iterations, where the drawn cell
  needs 8.
* The lv driver is judged at VDDL = 0.30 V only. Its 0.80 V configuration
  sees the adopted sizes only in signoff's drawn and logic checks.
* A candidate costs more than the plan's 2 core-minutes for three of the
  four cells (``runs/loop/timing.md``, from runs of eight candidates each
  with ``build/timing`` as the loop folder, which adopted nothing). The
  PDIFF deck bisects the clock in seven extra transients at each of six
  loads, and in that run each candidate of ``lsrx_pdiff_1`` that did not
  route spent 650 to 703 s in lclayout. This stands in ``signoff/pending``.

Faults and tests
----------------

.. list-table::
   :header-rows: 1

   * - fault
     - planted by
     - caught by
   * - the loop scores the schematic
     - ``tests/faults/pre_layout_scoring.patch``, which hands the CDL (with
       its MOSFETs called as the kit's model subcircuits) to the benchmark;
       its build removes ``build/loop``
     - ``tests/test_loop_candidate.py``, which extracts the candidate's GDS
       again in a folder the loop never saw and compares the digest and
       parasitic sum of every run and of the CSV row
   * - the Pareto comparison reversed
     - ``tests/faults/reversed_pareto.patch``
     - ``tests/test_pareto.py`` (``test_a_known_front``)

Both are ``[[fault]]`` entries of ``signoff/lowswing.toml``. CI runs
``tests/test_loop_candidate.py``, one candidate of ``lsrx_slc_1`` (a count
of one, so the committed widths) through every step from an empty loop
folder, then a second candidate at widths that are not the committed ones
(0.92, 0.67, 0.63 and 1.04 um, r001 of the loop run at efc2898). For both,
the widths and gate nets of the transistors in the extracted netlist must
be those of the candidate's vector. ``tests/test_loop.py`` covers the
ranges, the width vectors, the draws, the netlist record, the choice and
each way a candidate can fail, with lclayout, DRC, extraction and ngspice
replaced where a test only needs their outcome.
