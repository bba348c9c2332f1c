Characterisation
================

Each configuration ships one NLDM Liberty file per corner:

.. list-table::
   :header-rows: 1

   * - file
     - cells
     - VDDL, REF
   * - ``lib/lowswing_tt.lib``, ``lib/lowswing_ss.lib``
     - lsdrv_ssd_2, lsrx_slc_1, lsdrv_lv_2, lsrx_pdiff_1
     - 0.30 V
   * - ``lib/lowswing_clc_tt.lib``, ``lib/lowswing_clc_ss.lib``
     - lsdrv_lv_2
     - 0.80 V

``make lib`` writes them into ``build/lib`` from ngspice runs of
``nimbleswing/characterise.py``, and ``nimbleswing/verilog.py`` then writes the
specify blocks of ``cells/CELL/CELL.v`` from their tables. ``make views``
copies both over the committed files, and signoff's rebuilt check keeps the
committed ones equal to a fresh build. ``make check`` rebuilds them on every
CI run. The header of each file is the kit's for that corner (tt: 1.20 V,
25 C; ss: 1.08 V, 125 C), every cell is ``dont_use``, and ``voltage_map``,
``pg_pin`` and ``related_power_pin`` name VDD, VDDL and REF for power.

Netlist and runs
----------------

Every run simulates the netlist that ``signoff extract`` writes from the
rebuilt GDS, which is also the netlist that signoff's arcs check simulates.
Each arc is one ngspice process holding all of its grid points, with one
thread, in its own folder under ``build/characterise/CONFIG/CORNER/CELL/ARC``.
A run that stops on its time step, a run whose waveform ends before its
window, any ngspice error line (a failed ``meas`` leaves its last value
standing) and a crossing that is never reached each stop the whole run with
the cell, arc, corner and point named. The four files are written only
after every run has been read, so a failed run leaves the old files in place.

Tables
------

.. list-table::
   :header-rows: 1

   * - cell
     - table
     - index 1 (ns)
     - index 2
   * - drivers
     - A to Y, 7 by 7
     - the kit's input slews, 0.0186 to 2.5074
     - load 0.001, 0.05, 0.2, 0.5, 1.0, 2.0, 3.2 pF
   * - lsrx_slc_1
     - A to X, 7 by 7
     - 0.0186, 0.1, 0.3, 1.0, 2.5, 6.0, 12
     - the kit's drive-1 loads, 0.001 to 0.3 pF
   * - lsrx_pdiff_1
     - CLK to Q, 7 by 7
     - the kit's input slews
     - the kit's drive-1 loads
   * - lsrx_pdiff_1
     - setup and hold of D, 4 by 4
     - D: 0.0186, 1.0, 4.0, 12
     - CLK: the kit's 0.0186, 0.51636, 1.263, 2.5074 ns

A 13 mm wire of the benchmark is 3.0 pF, inside the drivers' load index, and
its far-end slew at ss is about 11 ns, inside the receivers' slew index. The
load index is denser below 0.5 pF, where the delay bends. Every input is a
straight ramp whose 20% to 80% time is the index value. Each combinational
point runs twice, once from the DC point with the input at its first level
and once right after the opposite edge has settled, and the table keeps the
slower of the two. For lsdrv_ssd_2 the DC start was the slower at every
point, by up to 35% at tt and 42% at ss, because the idle wire creeps
furthest towards the rail. For the other cells the two starts differ by
less than 1% at most points and by up to 11% at ss in ``lowswing_clc``.

Each input pin has rise and fall capacitance, from the charge that its
source delivers over the fastest edge divided by its swing. Internal power
is the energy drawn from all the cell's supplies over the edge, less the
leakage at both ends of the window, and for a rising output less the load's
C times the output's supply times its swing. CLK has its own energy for
clock edges that leave Q alone, and D for edges while CLK is low. Leakage is
one operating point of a copy of the cell for each state, with the latch
started at the stored level.

Levels and thresholds
---------------------

OpenSTA reads thresholds once per library and ignores the pins' signal
levels, so every file states the kit's thresholds exactly (delay at 50%,
slew from 20% to 80%, slew derate 1). Each crossing is then measured as that
fraction of its own pin's swing:

.. list-table::
   :header-rows: 1

   * - pin
     - swing at tt
     - swing at ss
   * - lsdrv_lv_2 Y, lsrx_pdiff_1 D
     - 0 to VDDL (0.30 V, or 0.80 V in lowswing_clc)
     - the same
   * - lsdrv_ssd_2 Y, lsrx_slc_1 A
     - 0.503 V to 0.715 V
     - 0.492 V to 0.609 V
   * - every other pin
     - 0 to 1.20 V
     - 0 to 1.08 V

The follower levels are those of ``runs/ssdlc/levels.md`` (Y 20 ns after a
step into 1.0 pF), written as the line through both corners in VDD, so that
``signoff/lowswing.toml`` can give the same levels as expressions of the
corner. A driver and its receiver share their wire's swing, so the driver's
output slew is exactly the receiver's input-transition index.
``tests/test_characterise.py`` checks both pairs and the configuration's
expressions against the characteriser.

The clocked receiver
--------------------

The clock-to-Q runs store the other level with a short clock pulse, move D
3 ns before the measured edge, and then raise CLK. For setup and hold, D
moves before (setup) or after (hold) CLK's 50% crossing by an offset that is
bisected. A capture counts when Q passes 50% towards the expected level
within 1% of the clock-to-Q delay of a run with D settled long before, never
falls back past 50% and ends beyond 90%. This is the criterion that
signoff's arcs check applies, which in our runs tried the cell 5% over each
table value and expected it disturbed 30% under.

The 16 points of a table are taken in a snake order, so each starts from its
neighbour's answer. The bracket opens by 20 ps, plus a fortieth of D's
ramp, plus a tenth of the change in both ramps from the neighbour, and
doubles up to six times until its low end fails and its high end captures.
Six bisection steps follow, and the capturing bound is the table value. The
first point runs twice, the second time from its own answer, so it starts
from a narrow bracket too. A point that is never bracketed stops the run.

Setup plus hold is about 0.14 ns for fast D edges at tt and grows to about
19 ns at D's 12 ns slew. Under the 1% push-out criterion the amplifier needs
nearly the whole of D's 0.30 V step before and after the edge, because a
smaller input resolves more slowly. At the slow D edges the answer is also
sensitive: moving D's first step of the clock-to-Q runs from inside the
storing pulse to just after it moved the reference clock-to-Q by a few
picoseconds and the setup at D's 12 ns slew by up to 0.27 ns, because the
push-out then grows only slowly with the offset. The benchmark's own capture asks only that
every bit arrives by the next clock edge (``doc/bench.rst``).

Sign-off
--------

In ``make signoff`` on the commit that added this step, signoff's liberty
and arcs checks pass for lsdrv_lv_2 and lsrx_pdiff_1 in both configurations,
and for lsrx_slc_1, whose input signoff drives between the follower levels
that its ``[[cell]]`` entry gives. Four arcs of lsdrv_ssd_2 miss: signoff
reads its output against 0 V and VDD, the swing of its related power pin,
while the tables read it between the follower levels. In signoff's own tt
run at 1263 ps and 500 fF, Y passes VDD/2 at 2169 ps and 0.609 V at 2358 ps,
against 2375 ps in the table. Those four items stand in ``signoff/pending``
with their figures, and ``tests/test_follower_arcs.py`` runs the same grid
points again in a deck of its own, measured by ngspice's ``meas`` at the
follower levels, within 5% of the tables.

OpenSTA against the benchmark
-----------------------------

``tests/test_sta_bench.py`` times the benchmark's PDIFF line at 1.0 pF and
tt in OpenSTA (sg13g2_inv_1, lsdrv_lv_2, the π3 wire as a SPEF, and D of
lsrx_pdiff_1) and compares the arrival at D with the 50% far-end crossing of
the benchmark's own ngspice run. A threshold taken at 50% of VDD on the
0.30 V wire, or a swapped edge, would show as an error far over 10%. With
OpenSTA's arnoldi delay calculator the arrivals are 1.2% and 7.5% early, and
with its default calculator 9.5% and 13.5% early. The default's wire model
is too fast for the lv driver's weak pull-up on a 1.3 kohm line, so the
block is to be timed with arnoldi, and the default case stays a listed miss
(``nimble:sta:default_calculator``).

The SSDLC line does not compare. Its wire never settles within a bit, so
each edge starts from a level that the bits before it set, which a delay
table cannot hold. At the rated 20 ns bits OpenSTA's arrival is 34% to 44%
late against the periodic part and about 20% early against the lone bit
after the DC start.

The swap fault
--------------

``tests/faults/pdiff_in_ref_swap.patch`` swaps D and REF at the input pairs
of lsrx_pdiff_1 (MP1 and MP3 on REF, MP2 on D) in ``nimbleswing/cells.py``,
the committed schematic and lclayout netlist, and the gate nets of the
committed placement. The swapped placement routes only with
``pythonhashseed = 0``, which the patch sets too. Its ``[[fault]]`` entry
rebuilds the cell, and signoff's logic check fails
``lsrx_pdiff_1/tt/verilog/Q``: the amplifier compares 2·I(REF) with
I(D) + I(0), so Q no longer follows D. The faults check passed it in
``make signoff`` on the commit that added it.

Run time
--------

``make lib JOBS=6`` took 3.8 minutes and 20.3 core-minutes of ngspice for
both configurations at both corners, with the test suite running beside it.
The eight constraint runs of lsrx_pdiff_1 take most of it.
In the 2-core CI run of f4c2a0e it took 11.1 minutes and 21.4
core-minutes (``runs/ci_time.md``).
