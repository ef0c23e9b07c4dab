Sign-off
========

The library is signed off by ``signoff run signoff/hitox33.toml``, which ``make`` and ``make test`` run after every view has been rebuilt from source. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN, and CI fails on SIGNOFF FAIL or ERROR.

The configuration has kind "cells" and kit "ihp-sg13g2" and includes signoff/hitox33.limits.toml, the locked copy of the specification's corners, rows and goal. It has no [spice] section, so every sign-off simulation runs at ngspice's default tolerances.

Library
-------

=================  ==============================================================
Key                Value
=================  ==============================================================
cells              INV_X1, TAP, TIEL, FILL1, AOI221_X1, AOI221_SPLIT_X1
layout             build/gds/{cell}.gds, written by ``python -m hitox.build``
schematic          cdl/{cell}.cdl, written from each recipe's devices
lef                lef/{cell}.lef and lef/hitox33_site.lef
verilog            verilog/hitox33.v
tap                TAP
routed             build/block/6_final.odb and build/block/6_final.gds, written
                   by ``make block`` (doc/block.rst)
corners' Liberty   lib/hitox33_tt_3p30V_25C.lib and lib/hitox33_ss_3p00V_125C.lib,
                   the paths of the locked limits file
=================  ==============================================================

Benches and rows of the project
-------------------------------

===================  ==============================  =================================================
Row                  Figure and bound                Bench
===================  ==============================  =================================================
tap_supply_current   tap_supply.supply_pa ≤ 1 pA     benches/tap_supply.sp, the stated bench of TAP,
                                                     which has no logic. Its ties extract as wires,
                                                     so it reads zero.
fill_supply_current  fill_supply.supply_pa ≤ 1 pA    benches/fill_supply.sp, the stated bench of
                                                     FILL1, which has no device, so it reads zero.
mu_within_frame      mu.mu ≤ 3.69                    ``python -m hitox.mu`` on the extracted INV_X1
inv_skew             mu.drawn_skew_pct, -10 to       the same run (doc/mu.rst)
                     10 %
===================  ==============================  =================================================

Rebuilt views and faults
------------------------

The rebuilt check compares ``cdl/*.cdl``, ``lef/*.lef``, ``lib/*.lib``, verilog/hitox33.v, tech/mu.toml and doc/split_gain.rst with the files that the same run rebuilt in build/, the Liberty figures within 1% or 0.5 ps. ``make update-views`` copies them over after a change.

=================  ===========================================  =====================================
Fault              Planted                                      Caught by
=================  ===========================================  =====================================
first_plan_well    tests/faults/first_plan_well.patch sets the  tests/test_template.py, which must
                   NWell band back to the first plan's 2.23     report a drain contact too close to
                   to 5.33 um                                   the VDD rail
swap_a_e           tests/faults/swap_a_e.patch swaps A and E    lvs: the subcircuit line's port order
                   in the subcircuit line of                    differs from the LEF's pins
                   cdl/AOI221_X1.cdl, the body unchanged
cut_cd_node        tests/faults/cut_cd_node.patch cuts the n2   lvs: 13 nets in the layout against 12
                   diffusion that the D and C pull-downs of     in the schematic, the two halves of n2
                   the AOI221_X1 recipe share by an Act.b gap   unmatched
=================  ===========================================  =====================================

Each fault runs in a copy of the project. swap_a_e is caught by lvs alone, not only by the rebuilt check, and cut_cd_node is planted in the recipe and rebuilt with ``make views`` before the check.
