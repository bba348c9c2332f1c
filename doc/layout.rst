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


Pin access
----------

The block's router reaches a Metal1 pin from Metal2, the lowest routing
layer of the platform, through a Via1 whose Metal2 pad (0.20 by 0.29 um)
must keep M2.b (0.21 um) from every other net's Metal2. The platform's
Metal2 tracks are 0.42 um apart from the die origin and the sites 0.48 um,
so a cell meets the tracks at seven offsets, repeating every 3.36 um.
lclayout routes our cells on Metal1 and Metal2, and wherever its Metal2
crosses a pin, that pin may have no landing left. The kit's cells leave
Metal2 to the router (one of its 84 cells has any).

The LEF is written from the finished GDS by ``nimbleswing.views``. A label
picks its net, and every Metal1 and Metal2 shape of that net goes into the
pin's PORT. Nets are traced through Via1, contacts, poly and source/drain
diffusion. Only other nets' metal goes into OBS, because the router takes
OBS as a blockage that belongs to no net. This holds for VDDL and REF too.
Each input carries ANTENNAGATEAREA (gate poly over Activ on its net) and
each output ANTENNADIFFAREA (source and drain diffusion on its net), in
um2 on Metal1 as the kit's LEF gives them. ``tests/test_views.py`` checks
the gate areas of the committed LEFs against W times L from sizes.toml.

``nimbleswing.pinaccess`` is the check. For each cell it reads the
platform's technology LEF, the kit's cell LEF and ours into OpenROAD,
places the cell between two sg13g2_inv_1 at each of the seven offsets and
in R0, MX, MY and R180 (28 placements), connects every signal pin and runs
the detailed router's ``pin_access``. The platform's Metal1 and Metal3
tracks (0.48 um pitch) meet the rows of one orientation at four heights,
so the offsets take turns over four rows of each orientation. Not every
pairing of offset and height is tried. DRT-0073 names a pin with no access
point, and the run is repeated without that pin, so every pin is judged.
DRT-0085 (no clean combination of access points) counts as a miss of the
whole cell when OpenROAD names the instance with DRT-0087, and fails the
check otherwise. Any other error, a non-zero exit, a run that does not
reach the end of its script, a run past its time (which is ended with
every process it started), a LEF that is not one complete CORE macro of
one row, or a missing tool or file fails the check. ``make pinaccess`` runs
it on every cell, and ``make check`` runs it after the cells are rebuilt.
The sizing loop runs it on every layout that is clean in DRC and treats an
unreachable pin like a DRC violation (``doc/loop.rst``).

The routed probe of the design review found six pins that the router could
not reach. The check gives the same six on the LEFs of that time:

.. list-table::
   :header-rows: 1

   * - cell
     - LEF of the time
     - own net in the PORT, same layout
     - cause
   * - lsdrv_ssd_2
     - A
     - A; also no clean pattern for Y alone at 0.96 um R0 and 2.40 um MY
     - another net's Metal2 covers the pin
   * - lsrx_slc_1
     - X
     - reached
     - X's own Metal2 was in OBS
   * - lsdrv_lv_2
     - A, Y
     - A
     - Metal2 of another net 0.025 um from A; Y's own Metal2 was in OBS
   * - lsrx_pdiff_1
     - D, Q
     - D
     - Metal2 straps above and below D leave a window 20 nm tall; Q's own
       Metal2 was in OBS

Each failing pin failed at all 28 placements. The three layouts that still
failed had to change. A technology file that routes on poly and Metal1
only did not route lsdrv_ssd_2, lsdrv_lv_2 or lsrx_pdiff_1 with their
committed placements, nor lsdrv_ssd_2 with lclayout's placer at seeds 0 to
11 or lsdrv_lv_2 at seeds 0 to 5. No finishing step was found for the
three pins either, since each is boxed in by other nets' Metal1 and
Metal2. So each cell was laid out again at its committed widths, with
other lclayout seeds, and a layout was kept only when it routed, passed
the pin-access check at every placement and was clean in ``run_drc.py``:

.. list-table::
   :header-rows: 1

   * - cell
     - tried
     - outcome
     - kept
   * - lsdrv_ssd_2
     - placer, seeds 0 to 11
     - 7 did not lay out, 4 left A unreachable, seed 11 passed
     - seed 11
   * - lsdrv_lv_2
     - placer, seeds 0 to 9
     - 4 left A unreachable, seed 9 found no Metal2 track for VDDL, seeds 1,
       2, 3, 5 and 8 passed and were clean in DRC
     - seed 2, with the least Metal2 of the five (2.09 um2 against up to
       2.27 um2)
   * - lsrx_pdiff_1
     - committed placement, seeds 1 to 12
     - seed 1 found no Metal2 track for REF, 10 did not route in 40
       iterations, seed 6 passed
     - seed 6

The widths and the cell widths are unchanged. The sizes.toml of each cell
names its new seed, and the placements of the two drivers are new. The
search ran from scripts outside the project with ``layout.build_cell``,
``pinaccess.check`` and ``drc.run_drc``. Nothing in the technology file or
in ``finish.py`` guarantees a landing, so a future cell or candidate can
fail the check again, and the loop then drops it.

Pin access is still not kept by construction. A landing needs a Via1 site
on the pin's Metal1 whose Metal2 pad keeps M2.b from every other Metal2 of
the cell, on a track that the row offers at each of the seven offsets.
lclayout draws that other Metal2 itself. It knows nothing of the
platform's tracks, whose position in the cell changes with the cell's site
in the row, and it has no way to keep a window over a pin free of other
nets. ``finish.py`` cannot take another net's Metal2 away without routing
that net again, which lclayout alone does. Routing without Metal2 did not
route three of the cells (above). So the loop runs the check on every clean
layout and drops a candidate with an unreachable pin. In the layout yield
before any mend (``doc/loop.rst``), A was unreachable at all 28 placements
at 6 of 32 points of lsdrv_lv_2 and 4 of lsdrv_ssd_2.
