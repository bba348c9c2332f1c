Finishing fixes
===============

lclayout 0.0.18 draws transistors, poly, contacts, Metal1 and Metal2 wiring
and a pair of rails as wide as its own placement. Everything else that the
kit's rules and the row template need is added or repaired by
``tech/finish.py`` with klayout.db. Each case below names the rule that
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
   * - Draw prBoundary on 189/4 over the cell
     - boundary as the kit's cells draw it
   * - Put pin shapes on 8/2 and labels on 8/25, dropping every text that
       lclayout writes on other layers
     - the kit's pin and label purposes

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

Settings forced by lclayout
---------------------------

Three settings of the technology file exist because of how lclayout routes,
and cost area.

* The gate pitch is 0.96 um. The router spaces nodes by the distance
  between grid points and by wire width, so square contact and via pads on
  diagonal neighbours came out 0.135 um to 0.175 um apart at a 0.72 um and
  a 0.74 um pitch (M1.b, Gat.b). On a 0.48 um grid no diagonal neighbour is
  close enough to matter.
* Metal1 wires are 0.26 um wide, the width of a contact with its M1.c1
  endcaps, so that the router spaces a pad from a wire on the next track as
  it spaces two pads.
* Both transistor rows start 0.48 um from the cell edge, so that the NFET
  gates keep pSD.j (0.30 um) from the tie's pSD and the PFET gates keep pSD.i
  inside the PMOS pSD.

The cells are therefore wider than the plan's budget (``signoff/pending``,
``nimble:area`` rows).
