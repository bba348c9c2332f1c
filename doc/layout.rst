Layout generation
=================

A cell is rebuilt from ``cells/CELL/sizes.toml`` by ``make cells``, a file
that the sizing loop writes (``doc/loop.rst``). The
``[devices]`` table gives each transistor's total width and length, and
``nimbleswing.netlist`` folds a device wider than its row into equal
parallel fingers on the 5 nm grid. The widest finger is 0.96 um for NMOS and
1.24 um for PMOS, set by the transistor offset and the NWell edge in the
technology file. A gate longer than one column holds (0.13 um at the 0.51 um
gate pitch) becomes a series stack of equal segments in every finger, with
internal nets named after the device (``mn1_1``, ``mn1_2``). The same fingers go into the CDL schematic and into
lclayout's netlist, so neither is read back from the layout.

lclayout 0.0.18 then places and routes the fingers, and
``nimbleswing.finish`` adds the row template and repairs what lclayout
cannot express (``doc/klayout_fixes.rst``). The LEF and the Verilog model
are written from the finished GDS.

Repeatable output
-----------------

lclayout's output changes from run to run unless all of the following are
fixed, and ``tests/test_rebuild.py`` builds each cell twice and compares the
GDS and LEF byte for byte.

.. list-table::
   :header-rows: 1

   * - setting
     - where
     - why
   * - Python 3.12
     - ``pyproject.toml``, ``.ci/run``
     - under Python 3.11 the routing changed between identical runs with the
       same seed and placement, and under 3.12, where ``hash(None)`` no
       longer depends on the object's address, it did not
   * - ``pythonhashseed``
     - ``[layout]`` of sizes.toml
     - string hashing orders lclayout's sets and dictionaries
   * - ``placement.json``
     - ``cells/CELL/``
     - the placers choose among equal candidates in an order that changes
       between runs, so the chosen transistor order is committed
   * - placer, signal router, iteration limits
     - ``[layout]`` of sizes.toml
     - passed to lclayout as they are
   * - package versions
     - ``constraints.txt``
     - networkx, numpy, scipy and z3 take part in placement and routing

A seed and placement are kept only when lclayout routes the cell and the
finished layout is clean in the kit's DRC. For the two first cells several
seeds failed to route (the pathfinder gave up or a net was blocked by other
nets' terminals) before the committed ones were found.

Placements without a placer
---------------------------

lclayout reads a placement file in place of running its placer, so a
placement can also be set directly in that format: each transistor's
column and row (0 for NMOS, 1 for PMOS) and its nets from left to right.
Neighbours in a row must share the net between them, and any other change
of net needs an empty column. The first lsrx_slc_1 had such a placement.
Once Metal2 had to stay inside the cell, its old placement from the SMT placer did not
route within 1000 iterations, and a fresh SMT placement had not routed
after 350 iterations when it was stopped. Two rules came out of the
attempts:

* A gate tied to the opposite rail (MN3 to VDD, MP3 to VSS) needs the
  column above or below it empty. With MN3 and MP3 in one column, lclayout
  stopped at once, with a net cut off by other nets' reserved terminals.
* Devices that share a gate net (the keeper stacks and the output
  inverter) go in the same column of both rows, and the two ends of a net
  that crosses between the rows (A, between MN3 and MP3) on one vertical
  line.

That placement routed in about 45 s. The present lsrx_slc_1, four devices
after the redesign of ``doc/ssdlc.rst``, has an SMT placement again. With
its committed seed and placement it routes in about 4 s. Seeds 0 to 12
were tried, and 9 of them stopped in lclayout's minimum-area fixing (the
SMT solver found its constraints unsatisfiable). The three-finger
lsdrv_ssd_2 stopped there with 4 of seeds 0 to 5 and routes in about 13 s
with the committed seed 4.

Placement in groups
-------------------

lsrx_pdiff_1 has 26 fingers, and lclayout's placers did not place it
whole. The SMT placer ran for 39 minutes on all 26 without a result, and
the hierarchical placer had none after 15 minutes. Of the whole-cell
placements set column by column, one failed after 300 routing iterations
and two were stopped unrouted after about 290 and 600. The amplifier alone,
16 fingers as the SMT placer put them, was stopped unrouted after 270
iterations. Routing came once the placement had spare empty columns, each
of which adds a free Metal1 and Metal2 track across the rows.

``nimbleswing.placement`` therefore places the cell in two groups, the
amplifier with its clock inverter and the latch with the output inverter
(the ``parts`` of the topology in ``nimbleswing/cells.py``). Each group goes
through lclayout's SMT placer on its own, with the cell's seed and one
routing iteration, because lclayout writes the placement file before it
routes. The script then inserts spare columns into the amplifier before its
columns 1, 5 and 10, sets the latch two empty columns to its right and
writes the cell's ``placement.json``. lclayout routes that placement whole
in about a minute, and the cell is 12.00 um wide, within the 13.92 um of
sg13g2_dfrbp_1. The script takes about 70 s:

    .venv/bin/python -m nimbleswing.placement lsrx_pdiff_1

Of the other spare-column choices tried with the same group placements,
columns 1 and 5 with a gap of two (one column narrower) also routed, in
3 minutes 40 s, and columns 1, 3, 5 and 8 with a gap of two (one column
wider) in 1 minute 50 s. Columns 1 and 5 with a gap of one or three were
stopped unrouted after 87 and 75 iterations.

