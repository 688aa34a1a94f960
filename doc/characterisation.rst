Characterisation
================

The characteriser char/characterise.py writes the Liberty of the two CI corners, and the README's Characterisation section describes its method, grid and failure rules. This document states the five corners of the plan and the rule that keeps every corner's Liberty current. The three extra corners are not built yet, and signoff/pending lists them.

Corners
-------

Each corner has its own Liberty file, lib/baud_slice_CORNER.lib. The models are the kit's ngspice models, and the res and cap columns name the kit's parasitic corners.

.. list-table::
   :header-rows: 1
   :widths: 25 10 10 15 15 25

   * - corner
     - process
     - VDD (V)
     - temperature (C)
     - res, cap
     - run by
   * - typ_1p20V_27C
     - tt
     - 1.20
     - 27
     - typ
     - CI
   * - slow_1p08V_125C
     - ss
     - 1.08
     - 125
     - wcs
     - CI
   * - slow_1p08V_m40C
     - ss
     - 1.08
     - -40
     - wcs
     - ``make corners``
   * - fast_1p32V_m40C
     - ff
     - 1.32
     - -40
     - bcs
     - ``make corners``
   * - fast_1p32V_125C
     - ff
     - 1.32
     - 125
     - bcs
     - ``make corners``

CI characterises the typical and the slow 125 C corner on every change and compares their Liberty with the committed files. ``make corners`` characterises all five and runs signoff with the corners configuration, which judges all five corners.

CI does not rebuild the other three corners, so a change to a cell could leave their Liberty describing the old cell while every check passes. Each of the three files therefore carries, for every cell, a digest of the cell's sources, which are its folder under cells/ and the core and characteriser sources that draw and measure it. CI computes the digests again and fails on any mismatch, unless signoff/pending has a row for that cell and corner. ``make corners`` must pass on every release commit.
