The bus block
=============

The block is an 8-bit bus across a 3.4 mm run. Kit flip-flops
(``sg13g2_dfrbp_1``) launch each bit at the left end of a long core, our
drivers drive eight parallel Metal3 wires, and our receivers restore the
bits at the right end. ``block/nimble_bus.v`` is the structural netlist,
``block/nimble_bus.sdc`` its constraints, and ``block/config.mk`` the design
configuration for the flow in ``FLOW_HOME`` on the kit's own ``ihp-sg13g2``
platform.

.. list-table::
   :header-rows: 1

   * - bits
     - launch
     - driver
     - receiver
     - capture
   * - 0 to 3
     - sg13g2_dfrbp_1
     - lsdrv_ssd_2
     - lsrx_slc_1
     - sg13g2_dfrbp_1, Q to q[0..3]
   * - 4 to 7
     - sg13g2_dfrbp_1
     - lsdrv_lv_2
     - lsrx_pdiff_1, CLK from clk_rx
     - its own latch, Q to q[4..7]

.. list-table::
   :header-rows: 1

   * - port
     - end
     - use
   * - d[7:0], clk_tx, rst_n_tx
     - left
     - data in, clock and reset of the launch flops
   * - q[7:0], clk_rx, rst_n_rx
     - right
     - data out, clock of the pdiff receivers and the capture flops, their reset
   * - VDD, VSS
     - ring and straps
     - the platform's grid
   * - VDDL, REF
     - top and bottom edges
     - 0.30 V each, Metal4 pins at the ends of their straps

``make block`` runs the flow into ``build/block/flow`` after emptying it,
copies ``6_final.odb``, ``6_final.gds`` and ``6_final.v`` to
``build/block/``, and runs the block's own checks. ``make check`` runs it
after the cells and before signoff, whose routed check reads the block. Only
the short reports in ``runs/block/`` are committed (``flow.md`` and
``wires.md``, written by ``python -m nimbleswing.block --report runs/block``).

Clock and period
----------------

One clock, ``clk``, runs the block at 20 ns, the SSDLC pair's rated bit time
at 1.0 pF (``doc/ssdlc.rst``), which covers a run of 0.5 to 1.0 pF a wire. It
enters at each end through a port of its own, ``clk_tx`` and ``clk_rx``,
both named in one ``create_clock``, and so does the reset. A chip feeds each
end from its own part of the clock tree, and the run then carries nothing
but the bus: with one clock port, CTS ran the clock and the reset across
the run beside the bus.

The run
-------

The core is 3520 um by 90.7 um, 24 rows of 3.78 um. ``block/floorplan.tcl``
(``POST_FLOORPLAN_TCL``) cuts every row at x 78.24 um and 3478.56 um, so the
run between holds no cell and no fill, and places bit b's driver at the end
of the left row and its receiver at the start of the right row, both FIRM,
in the rows that ``block/geometry.tcl`` lists for the bits. It stops the
flow with the cell's name when a cell lands outside a row of its site, off
the site grid or over another cell. Over the run, from 10 um inside each
row end, Metal2, Metal4 and Metal5 are obstructed, and Metal3 is open only
on nine tracks at 0.48 um: the grounded shield in the middle, bits 0 to 3
below it and bits 4 to 7 above. The eight wires therefore run side by side
on adjacent tracks for the whole run, with the shield between bit 3's
neighbours and bit 4's, because a 0.30 V PDIFF edge couples about 0.10 V onto
a neighbour on the next track while the SSDLC eye at ss, 0.5 pF and 10 ns is
0.133 V.

The run's length comes from the platform's RC. ``setRC.tcl`` gives
0.183 fF/um on Metal3 and its OpenRCX rules about 0.16 fF/um for a wire with
one neighbour, so 3.3 mm or more is needed for 0.5 pF, the least load at
which both pairs are rated. In the run of ``runs/block/wires.md`` the two
outer bits, with one bus neighbour each, extract 530 fF and 533 fF, and the
six inner bits, which have a neighbour or the shield on both sides, 794 fF
to 805 fF.

The obstructions stop 0.44 um short of the outer open wires' edges, so that
they cover the next track's wire and the detailed router cannot use it.
Stopped at 0.24 um, they cost the global router one of the band's eight
tracks and it ran a bit through the die's margin (GRT-0116). The band lies
inside one row of the global router's 6.3 um cells (50.4 um to 56.7 um)
because across a cell's edge the shield cost a track in the cell above it.
``block/fastroute.tcl`` takes the platform's settings and removes the 5%
reserve on Metal3, which rounds four tracks a cell down to three.

The run's nets and our cells are ``dont_touch`` from before the floorplan
(``PRE_FLOORPLAN_TCL``), so no repeater or resize lands on them. Two steps
need a way round that:

- ``global_connect`` skips a ``dont_touch`` instance (ODB-0383), so
  ``block/pdn.tcl`` releases our cells for it and sets them again.
- CTS must join the pdiff receivers' CLK pins to the tree, which a
  ``dont_touch`` instance refuses (ODB-0370). ``block/cts_release.tcl``
  releases those four cells for ``clock_tree_synthesis`` alone, with
  ``SKIP_CTS_REPAIR_TIMING = 1``, and ``block/cts_hold.tcl`` sets them again.

The flow's timing repair after global routing stops with RSZ-3009 when it
tries to buffer a net whose one load is a ``dont_touch`` cell (the hold
repair at ``rcv_5/D``, where the pdiff receiver's hold time of about 3.3 ns
from our Liberty exceeds the launch path), so the block sets
``SKIP_INCREMENTAL_REPAIR = 1`` and repairs no hold. The hold slacks that
this leaves are in "Timing" below.

Reaching lsrx_pdiff_1's D
-------------------------

D is a Metal2 bar (x 4.955 um to 7.285 um, y 1.58 um to 1.78 um) between
two Metal2 obstructions of the cell, with Metal1 at both of its ends. The
detailed router's pin access stops at a pin's lowest layer once it has a
few access points there, so every route entered D through Metal1 and left on
Metal2 through an obstruction, a short at every pdiff receiver after all 64
iterations. With ``-min_access_points 4`` in ``DETAILED_ROUTE_ARGS`` it also
finds vias from Metal3 onto the bar, and the block routes with no violation.
Ten also routed it with no violation, but its pin access took 200 s of the 208 s of
detailed routing in the 2-core CI run of 2eec3fd; four, five and six each
routed the block with no violation in a trial on 2 threads, four in the
least time (41 s of pin access).
The pdiff receivers also stand in rows where a Metal3 track runs along the
middle of the bar: the platform's Metal3 tracks run every 0.48 um from y 0
and the rows every 3.78 um from the core's edge at 22.68 um, which brings a
track onto D in rows 5, 6, 13, 14, 21 and 22 (every eighth row and the one
below it). Bits 4 to 7 use rows 13, 14, 21 and 22, above the band, and bits
0 to 3 rows 3 to 6 below it. These rows came first and still left the four
shorts; the setting then cleared them. Whether the setting alone would
route D from rows off that grid was not tried.

The cell's own pin-access check (``make pinaccess``) passed D, because the
router found access points through Metal1; it does not ask whether a route
can leave them. That weakness of the check is listed in ``signoff/pending``
as ``nimble:pinaccess:escape``.

Supplies
--------

VDD and VSS come from the platform's ``pdn.tcl``, which ``block/pdn.tcl``
sources unchanged. VDDL and REF are supplies of their own, 0.30 V each, and
never share metal. The platform's core grid finds no Metal2 shape to join on
our cells (PDN-0112), and as ordinary nets their POWER pins cannot be routed
by the detailed router (DRT-0305), so ``block/pdn.tcl`` builds them with
pdngen in a second pass:

- ``VDDL`` and ``REF`` are global-connected to the cells' pins and made
  secondary supplies of the core domain.
- Each has one Metal4 strap across the die's height, over the lv drivers'
  column and over the pdiff receivers' column, with the block's pin at each
  end.
- Instance grids over those cells put one Metal3 stripe across each cell,
  joined by a via to the pin's Metal2 and by another to the strap. On the
  pdiff receivers the stripe keeps away from D's height (0.45 um to 0.85 um
  above the cell's lower edge in R0 rows, 2.93 um to 3.33 um in mirrored
  rows).

The first pass is the platform's grid with one more VSS stripe, the shield,
tied to the TopMetal1 VSS straps at both ends. pdngen is run for it inside
``block/pdn.tcl`` and reset, because the domain with the secondary supplies
replaces the platform's and its grid with it. The straps exist before the IO
pins are placed (``PRE_IO_PLACEMENT_TCL`` constrains the ports to their
ends), so no strap runs through a pin.

An unjoined VDDL or REF pin would pass the routed LVS as a net of its own,
so the block's own check carries that case.

Fill and abutment
-----------------

The flow fills the rows with ``sg13g2_decap_8``, ``sg13g2_decap_4`` and
``sg13g2_fill_*``. signoff's abutment check sets our cells beside the kit's
fill and decap cells and ``sg13g2_dfrbp_1`` as well as its own three
(``library.abuts`` in ``signoff/lowswing.toml``). In the 2-core CI run of
cac969a the routed check took 52 s with the decap cells in the block, so
they stay, and the abutment check took 290 s with nine kit neighbours,
against 38 s with its own three in earlier runs (``runs/ci_time.md``).

The block's own checks
----------------------

``nimbleswing/blockcheck.py`` reads the final database through
``nimbleswing/blockfacts.py`` in OpenROAD's Python, extracts it with OpenRCX
and the platform's rules, and fails when:

- a bus bit carries less than 0.5 pF;
- a driver or receiver is not FIRM where ``block/floorplan.tcl`` put it, or
  is not the netlist's cell;
- anything but the driver and the receiver lies on a bus net (a kit antenna
  diode would be listed, not failed);
- a bit leaves Metal3 inside the run, or does not lie on one of the four
  tracks on its side of the shield, or the shield is missing;
- a VDDL or REF pin touches no special wire of its own net, touches
  another net's, or either net has no block pin;
- the bit with the least capacitance, the one the 0.5 pF limit bears on,
  differs by more than 20% from its routed length times the platform's
  Metal3 capacitance per um.

The first run of this check compared bit 0 instead, an inner bit, and found
it 26.6% over the hand figure. Every inner bit is 25% to 27% over, because
with a neighbour on each side at the least spacing it couples more than the
average wire of the correlation behind ``setRC.tcl``. The check now bears on
the least bit, 15.0% under, and the table gives every bit's ratio.

``make block`` stops with the cell and the step named when one of our cells
has no LEF, no Liberty at either corner or no GDS, when a step of the flow
fails, and when the detailed router ends with a violation, with the count.

Timing
------

``make timing`` times the block that ``make block`` leaves, at tt and ss
(``nimbleswing/blocktiming.py`` running ``block/timing.tcl`` in OpenSTA).
Each run reads the kit's Liberty for the corner
(``sg13g2_stdcell_typ_1p20V_25C.lib`` or ``sg13g2_stdcell_slow_1p08V_125C.lib``)
and ours (``lib/lowswing_tt.lib`` or ``lib/lowswing_ss.lib``), the routed
netlist ``build/block/6_final.v``, ``block/nimble_bus.sdc`` with the clock
propagated, and the SPEF that the block's own check writes with OpenRCX and
the platform's ``rcx_patterns.rules``. The platform has one nominal rule
file, so the ss timing runs on nominal wiring, and its report says so. The
delay calculator is arnoldi, because the default one puts a PDIFF receiver's
D 13.5% early (``nimble:sta:default_calculator`` in ``signoff/pending``).

One OpenSTA run links a cell name to one Liberty cell, so each configuration
is timed in a run of its own. Every bit of the block is a ``lowswing`` bit
(VDDL and REF at 0.30 V), so there is one run per corner; ``lowswing_clc``
has no bit until ``lsrx_clc_1`` exists.

``runs/block/timing_tt.md`` and ``timing_ss.md`` give, for every bit and
each edge at the driver's input, the path from the launch flop's clock to
the capture point stage by stage (clock, clock to Q, the Q net, the driver,
the bus wire, and for an SSDLC bit the receiver and the net to the kit
capture flop), the capture clock, the setup or hold time, the required time
and the slack, and the driver's load and the slews on the bus wire. In the
run of those reports the worst setup slack is 14.08 ns at tt and 8.52 ns at
ss, both on the SSDLC bits, whose driver takes 2.0 ns to 3.2 ns at tt and
4.2 ns to 6.9 ns at ss into 0.54 pF to 0.80 pF.

The PDIFF bits miss hold at both corners, by 0.10 ns to 0.31 ns at tt and
0.02 ns to 0.28 ns at ss. ``lsrx_pdiff_1``'s hold time grows with the slew
at D, from 0.94 ns to 1.61 ns at tt and from 1.12 ns to 2.02 ns at ss, and
the launch flop's clock to Q plus the bus wire comes to less. A repair would
delay the Q net ahead of the driver, which the flow's repair refuses while
the driver is ``dont_touch`` (RSZ-3009), so no hold is repaired yet and each
bit's miss is a row of ``signoff/pending`` with its slack.
``nimbleswing.blocktiming`` fails when a bit's slack is negative and has no
row, and when a row's bit no longer misses.

The script stops with the name when OpenSTA warns or fails (a SPEF net that
is not in the netlist, a cell in no Liberty), when ``check_setup`` reports
anything (an output without a delay, an unclocked register, a loop), when a
driver other than those below has no parasitics, when a report line cannot
be read, and when ``report_checks -unconstrained`` lists an endpoint outside
this table:

.. list-table::
   :header-rows: 1

   * - pins
     - why they are unconstrained
   * - ``launch_*/CLK``, ``capture_*/CLK``, ``rcv_*/CLK``
     - clock pins, where the clock paths end; their arrival enters the checks
       of their cell
   * - ``launch_*/Q_N``, ``capture_*/Q_N``
     - the kit flop's inverted output, which drives nothing and so has no
       parasitics either
   * - ``clkload*/X``
     - a load cell that CTS hangs on a clock net; its output drives nothing
       and has no parasitics

Timing against ngspice
----------------------

OpenSTA's figure for a low-swing wire is only as good as our Liberty and its
thresholds, so ``nimbleswing/blockspice.py`` runs ngspice on bit 1 (SSDLC) and
bit 6 (PDIFF) at tt. Both are inner bits with a bus neighbour on each side
and 0.80 pF, like six of the eight. Bit 1 has the SSDLC bits' least setup
slack, and bit 6 ties for the PDIFF bits' least hold slack. The deck holds
the kit's ``sg13g2_inv_1`` as input stage, the bit's Q net and bus net
written from the SPEF as subcircuits (``nimbleswing/spef.py``) with every
coupling capacitor grounded, as OpenSTA takes it, the driver and receiver
from ``signoff extract``, and 10 fF on the receiver's output. The bit is in
the deck twice, and each copy starts from its own DC point, as the Liberty's
follower arcs do: in one the driver's input rises, in the other it falls,
0.1 ns after the clock's second rise, so a PDIFF receiver's CLK is high, as
in the block.

Every crossing is taken at the Liberty's fractions of its own pin's levels,
which the script reads from the Liberty: the driver's input at 50% of VDD,
an SSDLC receiver's A at 50% of the follower levels (0.609 V at tt), a PDIFF
receiver's D at 50% of 0 to VDDL (0.15 V), and the slews from 20% to 80%.
OpenSTA's delay from the driver's input to the receiver's input and its slew
there, both from the setup paths of ``make timing``, must lie within 10% of
ngspice's, with the receiver's input moving the same way. A crossing at 50%
of VDD on a 0.30 V wire never happens and fails the check, and a swapped edge
fails it as well.

In the run of ``runs/block/timing_spice_tt.md`` neither bit agrees:

.. list-table::
   :header-rows: 1

   * - bit
     - edge at the driver's input
     - delay, OpenSTA / ngspice (ns)
     - slew at the receiver, OpenSTA / ngspice (ns)
   * - 1 (SSDLC)
     - rise
     - 3.853 / 6.270 (-38.5%)
     - 6.366 / 7.455 (-14.6%)
   * - 1 (SSDLC)
     - fall
     - 4.117 / 6.384 (-35.5%)
     - 6.520 / 7.371 (-11.5%)
   * - 6 (PDIFF)
     - rise
     - 1.138 / 1.285 (-11.5%)
     - 1.936 / 2.278 (-15.0%)
   * - 6 (PDIFF)
     - fall
     - 1.025 / 1.064 (-3.7%)
     - 1.804 / 1.839 (-1.9%)

The driver's input slew is 25 ps to 44 ps on both sides, so the difference
lies in the driver and the wire. OpenRCX writes each bus wire as one
1.49 kohm segment with about a sixth of its capacitance at the driver's end
and the rest, the coupling to both neighbours included, at the receiver's
end. A source follower's current falls as its output nears its level, so the
resistance in front of most of the load slows the wire. OpenSTA instead
drives an effective capacitance, smaller than the wire's, from the driver's
NLDM table, which speeds it. Three probes were run once each on bit 1's deck
with edited netlists:

.. list-table::
   :header-rows: 1

   * - bit 1's deck
     - rise (ns)
     - fall (ns)
   * - as checked
     - 6.27
     - 6.38
   * - receiver replaced by its Liberty pin capacitance
     - 6.64
     - 5.58
   * - that, and the wire as one 0.795 pF capacitor at the driver
     - 3.46
     - 3.38
   * - each coupling capacitor split between the segment's two ends
     - 4.96
     - 5.16

With the wire as one capacitor, the driver lies within 10% of its Liberty
table (3.40 ns and 3.73 ns at 0.8 pF), so the table holds for the load it
was characterised with. The receiver sets the idle levels: with it, the wire
idles at 0.12 V and 1.08 V, without it at 0.002 V and 0.93 V. Both bits are
listed misses (``nimble:block:spice:tt/bit1`` and ``bit6``). The SSDLC setup
slack of 14 ns at tt covers the 2.4 ns that OpenSTA leaves out, and the
pair's rating rests on the ngspice benchmark, not on OpenSTA. At bit 6, ngspice
puts D's rise 0.15 ns and its fall 0.04 ns later than OpenSTA, so the hold
miss, set by the fall, would narrow from 0.31 ns to about 0.27 ns and stay. ``nimbleswing.blockspice`` fails
when a bit disagrees without a row, and when a row's bit agrees.
