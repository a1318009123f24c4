Cell template
=============

Every cell is drawn on the row template of the kit's own cells, so it abuts
sg13g2_stdcell cells in the same rows. The figures below are read from the
kit's sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_fill_1 (GDS and LEF) by
``python3 -m ncl.template``, which also checks that the three cells agree. The
generator takes its template from the same code and never from this page.
``tests/test_template.py`` compares this table with the script's output and
the drawn rails, wells and implants of every built cell with the kit figures.

.. list-table::
   :header-rows: 1

   * - item
     - value read from the kit
   * - row height
     - 3.78 um
   * - site
     - CoreSite, 0.48 um by 3.78 um
   * - VSS rail, Metal1
     - y = -0.22 to 0.22 um, full width
   * - VDD rail, Metal1
     - y = 3.56 to 4.00 um, full width
   * - NWell
     - y = 1.75 to 4.17 um, 0.24 um past each side
   * - pSD, PMOS region
     - y = 1.76 to 3.60 um, 0.07 um past each side
   * - pSD, substrate tap
     - y = -0.18 to 0.18 um, 0.07 um past each side
   * - substrate tap, Activ
     - y = -0.15 to 0.15 um, full width
   * - well tap, Activ
     - y = 3.63 to 3.93 um, full width
   * - tap contacts
     - 0.16 um, pitch 0.48 um, first at x = 0.16 um, on the rail centre lines
   * - pins
     - Metal1 8/0, pin 8/2, label 8/25
   * - boundary
     - prBoundary 189/4

Cell plan
---------

The template fixes the frame. Inside it the generator places one NMOS and one
PMOS diffusion row. NMOS devices share a top edge at y = 1.255 um and PMOS
devices a bottom edge at y = 2.145 um, so the two rows meet the channel between
them and a narrow device leaves Metal1 free along its rail. Contacts of signal
nodes sit on the channel side of each row (y = 1.105 um and 2.295 um). Gate
columns of the two rows that carry one signal share an x position, and the
router joins them through the channel.

Wiring uses GatPoly, Cont, Metal1 and, where two nets must cross, short
upright Metal2 jumpers through Via1. Every Metal2 shape is an OBS in the
cell's LEF and keeps 0.105 um, half the Metal2 spacing, from the cell's left
and right sides. Pins are on Metal1. Each signal pin has a bar 0.29 um wide and
at least 0.375 um tall, which holds a Via1 with its enclosure, and no Metal2 of
the cell comes within 0.21 um of a landing pad on it, so the block router can
reach every pin from any Metal2 track offset. Cell widths are whole sites, and the Activ of a row ends at
least 0.11 um inside the cell, which the pSD enclosure at the cell edge needs.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - wiring grid
     - 0.085 um in x and y, from the cell origin
   * - Metal1 wire, space
     - 0.16 um, 0.18 um; 0.22 um from the rails (M1.e)
   * - Metal2 wire, space
     - 0.20 um, 0.21 um
   * - contacted gate pitch
     - 0.51 um
   * - uncontacted gate pitch
     - 0.34 um, or 0.425 um between devices of unequal width
