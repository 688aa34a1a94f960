Slice template
==============

Every row cell of baud-slice is drawn on one template, so that cells abut each other and the kit's sg13g2_stdcell cells in flipped rows that share rails. The template is coded once in core/src/slice.cpp. Its edges are the library's choice, and the finger limits follow from them and from the kit's rule values, which the engine reads at run time.

Outline
-------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - item
     - value (um)
     - reason
   * - site
     - CoreSite, 0.48 by 3.78, SYMMETRY Y
     - the kit's site
   * - height
     - 3.78, nine Metal1 tracks of 0.42
     - Metal1 and Metal3 pitch of the kit's technology LEF
   * - width
     - a whole number of 0.48 sites
     - Metal2 pitch
   * - boundary
     - prBoundary (189/4) from (0, 0) to (W, 3.78)
     - LEF SIZE and abutment
   * - VSS rail
     - Metal1, y from -0.22 to 0.22, full width
     - half of each rail belongs to the abutting row
   * - VDD rail
     - Metal1, y from 3.56 to 4.00, full width
     - as VSS
   * - Metal2 pin tracks
     - vertical, 0.20 wide, centred on x = 0.24 + 0.48 k, at least 0.72 long
     - Mn.a and Mn.d, on the block's routing grid
   * - Metal2 keep-out
     - no Metal2 within 0.36 of either rail centre line
     - the block's power grid stacks a Via1 on every rail, whose Metal2 pad reaches 0.145 from the centre, and 0.36 is the first 5 nm grid point past that reach plus M2.b (0.21)

Wells, implants and taps
------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - item
     - value (um)
     - reason
   * - ptap1 strip
     - Activ y from -0.15 to 0.15, full width, one contact on every site at x = 0.24 + 0.48 k
     - each cell ties its substrate, LU.b holds everywhere
   * - pSD over the ptap strip
     - y from -0.18 to 0.18, x from -0.07 to W + 0.07
     - pSD.c1 and Cnt.g2, merges with the neighbour's
   * - ntap1 strip
     - Activ y from 3.63 to 3.93, no pSD, contacts as for ptap1
     - each cell ties its NWell, LU.a holds everywhere
   * - NWell
     - y from 1.75 to 4.17, x from -0.24 to W + 0.24
     - NW.e around the ntap strip, merges across abutment and flipped rows
   * - pSD over the PMOS row
     - y from 1.76 to 3.60, x from -0.07 to W + 0.07
     - pSD.d1 keeps 0.03 from the ntap strip

The NWell and pSD edges are the same as those of the kit's cells, so the implant and well edges line up when a baud-slice cell abuts a kit cell.

Device rows
-----------

Gates run vertically. NMOS fingers stand below the NWell edge and are aligned to the top of their row, PMOS fingers stand above it and are aligned to the bottom of theirs, so that the band between the rows is the same in every cell.

.. list-table::
   :header-rows: 1
   :widths: 25 20 15 40

   * - row
     - Activ y span
     - tallest finger
     - rules that set the edges
   * - NMOS
     - 0.48 to 1.44
     - 0.96
     - pSD.j (0.30 from the ptap pSD to an NFET gate) below, NW.d (0.31) above
   * - PMOS
     - 2.06 to 3.30
     - 1.24
     - NW.c (0.31) and pSD.i (0.30) below, pSD.i (0.30 inside the pSD edge at 3.60) above

The plan gave 1.04 and 1.32 for these two heights. It left out pSD.j and pSD.i, which the kit's DRC deck checks, so the template's rows are each 0.08 shorter.

Every Activ shape keeps 0.11 from the left and right edges (half of Act.b, raised so that pSD.c holds with the pSD edge at 0.07 outside the cell), and every GatPoly and Metal1 shape keeps half of Gat.b and of M1.b, 0.09. A cell then abuts any cell that keeps the same half spacings.

The band
--------

The band between the rows carries gate contacts and the Metal1 that joins NMOS and PMOS nodes.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - item
     - y span (um)
     - reason
   * - band Metal1
     - 1.60 to 1.90
     - M1.b from the contact Metal1 of a full-height finger in either row
   * - gate contact
     - Cont 1.67 to 1.83 on a GatPoly pad from 1.60 to 1.90
     - Cnt.e keeps 0.23 from both rows
   * - Via1 of a pin
     - 1.655 to 1.845
     - V1.c1 endcaps inside the band Metal1

Supply nodes connect straight down to VSS or up to VDD, and every other node reaches the band. A cell whose wiring needs two tracks in the band shortens the contact column under the lower track, as XOR2_X1 does.

Cells at more fingers
---------------------

Fingers at nf = 2 and above are short, which leaves room outside the rows. XOR2_X1 then stands its NMOS fingers above a GatPoly line that joins its B gates, hangs its PMOS fingers below a line that joins its A gates, and straps the inner nodes of its series branches in Metal1 between each row and its rail. Those straps keep M1.e (0.22 um) from the 0.44 um rails, which they run beside for more than 1 um. The band between the rows then holds three Metal1 tracks.

Picture
-------

``make picture`` renders INV_X1 and XOR2_X1 with the kit's layer colours into build/picture/, which is not committed.
