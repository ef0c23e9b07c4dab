Sign-off
========

The library is signed off by ``signoff run signoff/hitox33.toml``, which ``make`` and ``make test`` run after every view has been rebuilt from source. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN, and CI fails on SIGNOFF FAIL or ERROR.

The configuration has kind "cells" and kit "ihp-sg13g2" and includes signoff/hitox33.limits.toml, the locked copy of the specification's corners, rows and goal. It has no [spice] section, so every sign-off simulation runs at ngspice's default tolerances.

Library
-------

=================  ==============================================================
Key                Value
=================  ==============================================================
cells              INV_X1, TAP, TIEL, FILL1, AOI221_X1
layout             build/gds/{cell}.gds, written by ``python -m hitox.build``
schematic          cdl/{cell}.cdl, written from each recipe's devices
lef                lef/{cell}.lef and lef/hitox33_site.lef
verilog            verilog/hitox33.v
tap                TAP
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
mu_within_frame      mu.mu ≤ 4.71                    ``python -m hitox.mu`` on the extracted INV_X1
inv_skew             mu.drawn_skew_pct, -10 to       the same run (doc/mu.rst)
                     10 %
===================  ==============================  =================================================

Rebuilt views and faults
------------------------

The rebuilt check compares cdl/*.cdl, lef/*.lef, verilog/hitox33.v and tech/mu.toml with the files that the same run rebuilt in build/. ``make update-views`` copies them over after a change.

=================  ===========================================  =====================================
Fault              Planted                                      Caught by
=================  ===========================================  =====================================
first_plan_well    tests/faults/first_plan_well.patch sets the  tests/test_template.py, which must
                   NWell half height back to 1.55 um            report a drain contact too close to
                                                                the VDD rail
=================  ===========================================  =====================================
