Finishing fixes
===============

lclayout 0.0.18 draws transistors, poly, contacts, Metal1 and Metal2 wiring
and a pair of rails as wide as its own placement. Everything else that the
kit's rules and the row template need is added or repaired by
``nimbleswing.finish`` with klayout.db. Each case below names the rule that
forces it. ``tests/test_finish.py`` holds a case on each side of every
limit that finish.py applies.

Row template
------------

The template numbers are measured from seven ``sg13g2_stdcell`` cells by
``tech/measure_kit.py`` and kept in ``tech/template.toml``. No kit geometry
is copied.

.. list-table::
   :header-rows: 1

   * - fix
     - rule or reason
   * - Widen the cell to a whole number of 0.48 um CoreSite sites and draw
       both Metal1 rails (0.44 um, centred on the cell edges) across it
     - CoreSite of the kit's technology LEF
   * - Draw a substrate tie (Activ with pSD) under VSS and an NWell tie under
       VDD along the whole cell, with a contact every site
     - LU.a and LU.b (largest distance to a tie), so that no tap cell is needed
   * - Refuse any well tap that lclayout places itself (they come out on
       layers 255/1 and 255/2)
     - the ties above replace them, and lclayout's taps lack pSD
   * - Draw NWell from 1.75 um to 4.17 um and pSD from 1.76 um to 3.60 um and
       under the VSS tie, past the side edges as the kit's cells do
     - NW.c, NW.d, pSD.c, pSD.d, and abutment with the kit's cells
   * - Take the PMOS pSD further past a side edge where a PMOS diffusion stands
       closer to that edge than 0.18 um less the kit's 0.065 um overhang (the
       first diffusion of a 0.51 um pitch starts 0.105 um in)
     - pSD.c; the kit's own cells reach up to 0.16 um past their edges
   * - Draw prBoundary on 189/4 over the cell
     - boundary as the kit's cells draw it
   * - Put pin shapes on 8/2 and labels on 8/25, dropping every text that
       lclayout writes on other layers
     - the kit's pin and label purposes
   * - Draw each extra supply (VDDL of lsdrv_lv_2, REF of lsrx_pdiff_1) as a
       vertical Metal2 pin, 0.20 um wide, on a track at a whole number of
       0.48 um from the origin. The pin runs along the track as far as the
       cell's other Metal2 leaves free, between a Metal2 space above the VSS
       rail and one below the VDD rail. A Via1 with a 0.29 by 0.21 um Metal1
       pad joins it to the supply's Metal1, through a stub along the via's
       row where the pad does not reach. The longest pin wins, then the one
       that adds the least Metal1. Pin and label go on 10/2 and 10/25, and
       the supply's Metal1 carries no pin
     - the row template (a vertical Metal2 pin on a Metal2 routing track of
       the kit's technology LEF, clear of the rails); Mn.b, Mn.d, V1.b, V1.c,
       V1.c1 and M2.c1 for the pin and its via
   * - Where no Metal1 stub reaches a track, put the Via1 on the supply's own
       Metal1 and run a 0.20 um Metal2 jog along its row to the pin
       (lsrx_pdiff_1's REF, whose Metal1 is a short pad between other nets)
     - the same rules

Repairs of lclayout's wiring
----------------------------

.. list-table::
   :header-rows: 1

   * - fix
     - rule or reason
   * - Remove a diffusion contact whose Metal1 is a bare square, where another
       contact reaches the same source or drain, and move a pin label that
       lclayout hung on it to that other contact
     - M1.d and M1.c1 (the square is too small and often has no room)
   * - Replace two contacts that overlap or stand closer than Cnt.b on one
       Metal1 shape by a single square
     - Cnt.b, CntB.a1, CntB.h1 (two overlapping contacts merge into a bar)
   * - Join two Metal1 shapes of one net that lclayout left closer than M1.b
     - M1.b (the router does not space shapes of one net)
   * - Add Metal2 endcaps of 0.05 um on two opposite sides of each Via1 (lclayout
       draws Mn.c all round), searched together over all cuts
     - M2.c1
   * - Add Metal1 endcaps where lclayout's pads lack them, searched the same way
     - M1.c1 and V1.c1
   * - Grow every Metal1 and Metal2 shape below the minimum area along its free
       direction
     - M1.d and Mn.d (lclayout's own SMT clean-up reports the constraints as
       unsatisfiable for these cells)
   * - Where two devices of unequal width share a diffusion, cut the step of
       the wider diffusion back to 0.07 um from the narrower gate's poly
     - Gat.d (lclayout draws each diffusion one pitch plus 0.30 um wide, so
       the step stands 0.04 um from the poly at a 0.51 um pitch)
   * - A diffusion contact that the Gat.d cut leaves without its enclosure
       slides away from the cut, by the least whole grid step up to
       0.06 um, where it keeps Cnt.f from every gate and Cnt.b from every
       other contact and stays under its own Metal1. Otherwise the build
       stops, and the cell needs another placement or seed. In the layout
       yield this came up at 2 of 32 points of lsdrv_lv_2 and 2 of
       lsdrv_ssd_2, each a step of 0.025 to 0.03 um, and the contacts moved
       by that much. ``tests/test_finish.py`` and
       ``tests/test_layout_cases.py`` (``p001`` of lsdrv_lv_2) cover it
     - Cnt.c (a 0.025 um step of two devices that differ by that much in
       width takes the corner of the enclosure of a contact on the wider one)
   * - Keep one of two Via1 cuts closer than V1.b that join the same Metal1 and
       Metal2 shapes
     - V1.b (the router does not space the cuts of one net, and puts a second
       Via1 on a diagonal neighbour)
   * - Where two pads of one Metal1 or Metal2 shape meet only at a corner,
       add a block across the sliver, as wide as the metal's minimum width,
       where it keeps the spacing to every other shape
     - M1.a and Mn.a (the same diagonal neighbours)

Settings forced by lclayout
---------------------------

These settings of the technology file exist because of how lclayout draws
and routes.

* The gate pitch is the kit's contacted pitch, 0.51 um: a 0.13 um gate,
  Cnt.f on each side and a 0.16 um contact. ``tech/measure_kit.py`` measures
  it between the NMOS gates of sg13g2_inv_4 and sg13g2_buf_8 and keeps it in
  ``tech/template.toml``, and a test holds the technology file to it.
* lclayout widens the diffusion of a gate longer than 0.13 um past the pitch,
  into its neighbours' gates. ``nimbleswing.netlist`` therefore splits a
  longer gate into a series stack of 0.13 um segments, rounded up to whole
  segments, and the CDL holds the stack. The first lsrx_slc_1's 0.52 um keepers were four
  segments each, and the present one's 0.26 um first stage is two.
* Metal1 wires are 0.26 um wide, the width of a contact with its M1.c1
  endcaps, so that the router spaces a pad from a wire on the next track as
  it spaces two pads.
* Both transistor rows start 0.48 um from the cell edge, so that the NFET
  gates keep pSD.j (0.30 um) from the tie's pSD and the PFET gates keep pSD.i
  inside the PMOS pSD.
* Metal2 stays 0.105 um, half of Mn.b, inside every cell edge. lclayout
  surrounds the cell with a ring on each layer, half that layer's largest
  spacing outside the boundary, but checks a wire only against the rings of
  other layers. The technology file therefore gives Metal2 a spacing of Mn.b
  to lclayout's border layer (``neighbour_cells_vertical``), whose ring then
  keeps Metal2 wires inside. Without it the router ran Metal2 along the rail
  rows, 0.10 um past the top and bottom edges, and signoff's abutment check
  found an M2.b fault where a mirrored row above met lsdrv_lv_2 and
  lsrx_slc_1. lsdrv_ssd_2 and lsdrv_lv_2 routed again with their committed
  placements. The first lsrx_slc_1 did not route within 1000 iterations with its old
  placement, so it had a placement set column by column (``doc/layout.rst``).
* lsrx_pdiff_1 is placed in two groups, amplifier and latch, by
  ``nimbleswing.placement``, with spare empty columns, and lclayout routes
  the joined placement as one cell (``doc/layout.rst``). The issue that
  asked for it named sub-cells joined by finish.py instead. Such a join was
  written and tried on two copies of the routed latch, and it found no free
  Metal2 path from either copy's pins, which lclayout's own Metal2 encloses.
  The amplifier did not route on its own either, so the join was dropped.

Gate pitch search
-----------------

The first cells were drawn at a 0.96 um pitch. ``tech/pitch_search.py``
builds each cell at a trial pitch, with the x routing grid at half the pitch
and the y grid unchanged at 0.42 um, and runs the kit's ``run_drc.py`` on it
without the density rules. The first search (run A) kept the 0.96 um
placements and the finishing of that time. The second (run B) came after the
series segments and the pSD, Gat.d, Via1 and corner-pad repairs above, with a
fresh placement from lclayout's SMT placer at each pitch.

Run A is commit 32ee4dc, ``.venv/bin/python tech/pitch_search.py --pitch
510 540 570 600 630 660 720 --jobs 7``. Run B ran the code of commit
ac76040, which brought the 0.51 um pitch, ``.venv/bin/python
tech/pitch_search.py --pitch 510 540 570 600 660 720 --placement placer
--jobs 6``. Widths are those of the finished cell, a whole number of sites.

.. list-table::
   :header-rows: 1

   * - run
     - pitch (um)
     - lsdrv_ssd_2
     - lsrx_slc_1
   * - A
     - 0.51
     - 3.36 um, Gat.d (2), pSD.c (1)
     - not routed in 1000 iterations
   * - A
     - 0.54
     - 3.36 um, Gat.d (2)
     - not routed in 1000 iterations
   * - A
     - 0.57
     - 3.84 um, clean
     - not routed in 1000 iterations
   * - A
     - 0.60, 0.63
     - 3.84 um, M1.a (1), V1.b (1)
     - not routed in 1000 iterations
   * - A
     - 0.66
     - 4.32 um, M1.a (1), V1.b (1)
     - not routed in 1000 iterations
   * - A
     - 0.72
     - 4.32 um, clean
     - not routed in 1000 iterations
   * - B
     - 0.51
     - 3.36 um, clean
     - 5.28 um, clean
   * - B
     - 0.54
     - 3.36 um, clean
     - 5.76 um, clean
   * - B
     - 0.57, 0.60
     - 3.84 um, clean
     - routed, but lclayout's own LVS found the layout unlike its netlist
   * - B
     - 0.66
     - the router stopped on an assertion (a net with no reachable
       terminal)
     - not routed in 1000 iterations
   * - B
     - 0.72
     - 4.32 um, clean
     - not routed in 1000 iterations

In run A, lsrx_slc_1 still had its single 0.50 um keeper gates. lclayout
draws their diffusions 1.18 um wide, and below a 0.94 um pitch the
neighbour's diffusion comes within Gat.d of such a gate or runs under it, so
the router found no legal wiring. The Gat.d faults of lsdrv_ssd_2 are the
diffusion steps that finish.py now cuts back, pSD.c is the first PMOS
diffusion at 0.105 um from the edge, and M1.a and V1.b are the diagonal
Via1 pairs of one net. Above 0.54 um, run B's series segments are longer
than 0.13 um (three of 0.175 um at 0.57 and 0.60 um, two of 0.26 um above),
and lsrx_slc_1 did not come out clean at any of those pitches.

At 0.51 um both cells are clean and within their area budgets, so the
technology file uses the kit's pitch. lsdrv_ssd_2 went from 5.76 um to
3.36 um and lsrx_slc_1 from 6.72 um to 5.28 um (both before the redesign
of ``doc/ssdlc.rst``). In the CI run of
``runs/ci_time.md``, ``signoff run signoff/lowswing.toml`` passed drc, lvs,
pex, lef, original, logic and rebuilt for both cells, and the abutment rows.

The Gat.d cut is the repair most likely to stop a future cell: it fails
wherever lclayout puts a contact of the wider device beside the narrower
gate's poly, and such a cell needs another placement or seed.
