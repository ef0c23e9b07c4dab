Routed block
============

The block hitox33_demo (``block/hitox33_demo.v``) is a structural netlist of the library's row cells, placed and routed by OpenROAD and streamed with the cells' own layouts. It shows that the cells abut on double-height rows, that a router reaches their Metal1 pins, and that the result passes the kit's DRC and a transistor-level LVS. It holds the slow-control enable and select decoding, and it grows to every row cell as cells are added.

.. list-table::
   :header-rows: 1
   :widths: 22 12 40

   * - Port
     - Direction
     - Function
   * - enable_n
     - input
     - enable, active low
   * - select[3:0]
     - input
     - select lines
   * - enable
     - output
     - enable, active high
   * - enable_buffered
     - output
     - enable through two more inverters
   * - select_n[3:0]
     - output
     - select lines, active low
   * - spare_low
     - output
     - 0 from a TIEL
   * - spare_high
     - output
     - 1, a TIEL through an INV_X1
   * - vote_n
     - output
     - !(select[0]·select[1] + select[2]·select[3] + enable), from an AOI221_X1
   * - vote_cross_n
     - output
     - !(select[0]·select[2] + select[1]·select[3] + enable), from an AOI221_SPLIT_X1
   * - vote_staged_n
     - output
     - !(select[0]·select[3] + select[1]·select[2] + enable), from an AOI221_NAND_X1
   * - vote_hard_n
     - output
     - !(select[1]·select[2] + select[0]·select[3] + enable), from an AOI221_HARD_X1

Flow
----

``make block`` runs ``openroad -exit -no_init block/flow.tcl`` and then ``block/stream.py``. The flow reads the kit's technology LEF, the kit's cell LEF for its CoreSite alone, the project's LEF and the typical Liberty.

1. ``initialize_floorplan -site CoreSite -additional_sites hitox33_site`` makes CoreSite rows of 3.78 um and, on every other one, a double-height hitox33_site row. Because every cell has VSS at both edges and VDD in the middle, a double row may be flipped.
2. ``block/make_tracks.tcl`` puts horizontal tracks at 0.42 um from y = 0 and vertical tracks at 0.48 um from x = 0.24, the cells' own grid.
3. ``block/pdn.tcl`` draws Metal1 rails of 0.44 um along every CoreSite row edge, which gives VSS, VDD and VSS across each double row, and straps of 1.0 um on Metal4 (15.36 um pitch) and Metal5 (15.12 um pitch).
4. The CoreSite rows are deleted, so that filler placement sees only the double rows (DPL-0002 otherwise).
5. ``block/tapcell.tcl`` places a TAP at both ends of every double row and more between them where the ends lie over 38 um apart. The kit's tapcell is not used, because its checkerboard assumes that neighbouring rows share a well, and each double row has an NWell band of its own (design-review finding 7).
6. Global and detailed placement, global and detailed routing on Metal2 to Metal5, and FILL1 in every gap. The flow stops with an error if the detailed router leaves a violation.

   The target density of global placement is the block's utilisation plus 0.25, at most 1. The flow computes the utilisation from the area of the movable instances and the core area that the TAPs leave free, and prints both figures. A fixed target does not hold as the block grows, because global placement raises any target below the utilisation (warning GPL-0302), and OpenROAD's default of 0.7 would be raised in the same way above 70%. At the present utilisation of 0.527 the target is 0.777.

No step draws random numbers (``place_pins`` runs without ``-random``), so the block is the same on every run. ``block/stream.py`` reads build/block/6_final.def with KLayout, with the kit's sg13g2.map for the layers and each cell's GDS from build/gds in place of its LEF abstract, and writes build/block/6_final.gds. A cell in the DEF with no layout stops it. It also renders build/block/6_final.png, which is not committed.

Results
-------

The figures below come from ``make block``, ``make ties`` and sign-off's routed check in the working tree of commit 67c3a17 before it was committed, on cores 0 and 1, where the block holds all four AOI221 variants. The core is 80 sites a row, so that AOI221_NAND_X1 and AOI221_HARD_X1, of 41 sites each, fit their rows. On the first frame the block held 65 FILL1 at a utilisation of 0.590, with 624 um of wire.

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Item
     - Value
   * - Die
     - 48.00 by 34.02 um
   * - Core
     - 38.40 by 26.46 um, from (4.80, 3.78)
   * - Rows
     - three double rows of 80 hitox33_site each, at y = 3.78, 11.34 and 18.90 um, the middle one flipped
   * - Instances
     - 101: 8 INV_X1, 2 TIEL, 1 AOI221_X1, 1 AOI221_SPLIT_X1, 1 AOI221_NAND_X1, 1 AOI221_HARD_X1, 6 TAP and 81 FILL1
   * - Taps
     - two a row, 36.48 um apart, so no device lies more than 18.24 um along the row from a TAP
   * - Wire length
     - 625 um after detailed routing (420 um on Metal2, 188 um on Metal3, 15 um on Metal4)
   * - Detailed routing
     - 0 violations
   * - Sign-off, routed
     - every row cell used as now drawn and LVS matches. The kit's KLayout DRC finds one M2.b violation at (31.20, 22.68): u_vote_hard stands under a Metal4 strap, and the Metal2 pad of the strap's via stack on its VDD rail lies 0.115 um from the cell's D run across the rail (design-review row R5.2). The item stands on signoff/pending until every cell keeps its Metal2 out of the rail bands.

.. image:: ../build/block/6_final.png
   :alt: routed block hitox33_demo

Latch-up
--------

Sign-off's routed check runs the kit's KLayout deck on the block's GDS twice. The main run's log (build/signoff/hitox33/routed/front.log) shows the 7.2 Latch-up table executing LU.b, and the run of the kit's maximal deck (extra.log) lists LU.a, LU.c, LU.c1, LU.d and LU.d1. All report 0 errors, so both LU.a and LU.b ran on the block.

LU.a grows every ntap by 20 um inside its NWell and flags any P+ Activ left outside, which judges every portion as the rule asks. The kit's LU.b flags only N+ Activ that no ptap grown by 20 um touches, so an N+ strip whose near end lies in reach passes whatever its far end. ``make ties`` therefore runs the project's own check on build/block/6_final.gds: ``python -m hitox.ties`` measures the greatest straight distance from any point of N+ Activ outside NWell to the nearest ptap and fails beyond 20 um. On the block it reports 14.39 um, at (25.12, 4.36), an nMOS diffusion in the lower row. The item stays on the pending list as plan:tool:lu_b, with hitox.ties standing in.

The check is tested (tests/test_ties.py) with devices 19.9, 20.0 and 20.1 um from their ptap in x and in y, diagonal offsets of 14 and 15 um, a strip that reaches 19 or 21 um, a device midway between two ties, the worst of two devices in both orders, a layout with no ptap, a row of TAP and nine INV_X1 with and without its TAP, and missing, garbled and ambiguous files and layouts with no N+ Activ outside NWell (a TAP alone, or N+ Activ that ends on the NWell edge, where a strip 5 nm past it is measured), which fail with exit code 2.
