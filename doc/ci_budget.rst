CI budget
=========

CI runs ``.ci/run``, which checks that the machine's tools are present and calls ``make test`` with an empty HOME. The limit is 60 minutes on a two-core machine. Each step of the Makefile writes its wall time to build/times/STEP, and the figures below come from such runs. Each run was a clean clone started as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on an eight-core machine held to two cores, where ``nproc`` reports 2 and every step's JOBS is 2.

Run with the characteriser
--------------------------

The run was a clean clone of commit 9e37eb5 (INV_X1, TAP, TIEL and FILL1, with Liberty at both corners and datasheets). It ended with exit status 0 and SIGNOFF OPEN.

===========================  ===============================================  =========
Step                         Command (a Makefile target)                      Wall time
===========================  ===============================================  =========
environment                  ``make .venv/ready``                             22 s
unit tests                   ``make unit`` (327 tests)                        84 s
views                        ``make views``: GDS, CDL and LEF of 4 cells      7 s
characterisation             ``make liberty``: extraction, hitox.char at      23 s
                             tt and ss, the Verilog view
tests of the Liberty         ``make extracted-tests`` (5 tests)               11 s
guarded-ring slice           ``make ring-slice``                              105 s
datasheets                   ``make datasheets``: 4 pages and pictures        7 s
mu                           ``make mu``                                      21 s
sign-off                     ``make signoff``                                 76 s
sum of the steps                                                              356 s
===========================  ===============================================  =========

The characterisation step ran four ngspice processes a corner: INV_X1's one arc (49 transients), the leakage of INV_X1 and TIEL, and the unit load. The arc is the longest process, at about 10 s, so one transient of INV_X1 costs about 0.2 s of one core. Of the unit tests, about 20 s are the mu bench that tests/test_mu.py runs once and about 20 s the ordering tool's searches. Inside the sign-off step, arcs took 34 s, logic 33 s and spec 67 s (the mu bench at both corners and the two supply benches).

First run
---------

The run was a clean clone of commit 7a9dcd6 (INV_X1 and TAP). It ended with exit status 0 and SIGNOFF OPEN.

===========================  ===============================================  =========
Step                         Command (a Makefile target)                      Wall time
===========================  ===============================================  =========
environment                  ``make .venv/ready``: venv, uv from PyPI,        8 s
                             ``uv pip sync requirements.txt``
unit tests                   ``make unit`` (183 tests)                        14 s
guarded-ring slice           ``make ring-slice``: the kit's DRC deck on       50 s
                             RING_SLICE, 862 rules, two parts
views                        ``make views``: GDS, CDL, LEF and Verilog of     6 s
                             INV_X1 and TAP
mu                           ``make mu``: 31 ngspice runs at tt               10 s
sign-off                     ``make signoff``: ``signoff run                  32 s
                             signoff/hitox33.toml``
whole run                    ``bash .ci/run``                                 126 s
===========================  ===============================================  =========

Inside the sign-off step the checks overlap. Its report gave drc 22.5 s, abutment 27.0 s, spec 24.2 s (the mu bench on the extracted INV_X1 at both corners and the TAP bench), faults 4.0 s (one own test in a copy of the project), logic 3.2 s, lvs 0.9 s, pex 0.9 s, and less than 0.2 s for each other check.

Against the plan
----------------

The plan's estimate is for the whole library of 11 cells on two cores. Where the run with the characteriser measured a step, its figure stands beside the estimate. Steps that are not built yet keep the plan's figure.

==============================================  ======================  ==========================================
Step                                            Plan, whole library     Run of 9e37eb5, four cells
==============================================  ======================  ==========================================
environment                                     1 min                   22 s
unit tests                                      1 min                   84 s
layouts, LEF, CDL for 11 cells                  1 min                   7 s for 4 cells
guarded-ring slice through the kit's DRC        not in the plan         105 s
extraction                                      1 min                   under 3 s for 4 cells, in characterisation
characterisation (7 by 7, all side states)      21 min, 11 on 5 by 5    23 s, one arc a corner
tests of the Liberty and datasheets             not in the plan         18 s
block place and route and stream                3 min                   not built
sign-off checks                                 15 to 20 min            76 s for 4 cells with the mu bench
sign-off benches (critical charge, leakage,     5 min                   mu only, inside sign-off
mu)
faults                                          3 min                   8 s for one own test
report                                          under 1 min             not built
sum                                             52 to 57 min (7 by 7)   6 min
==============================================  ======================  ==========================================

The measured sum is far below the 45 minutes at which the plan must change before more cells are added. The characterisation figure gives the first measured projection. Each AOI221 variant has 21 arcs (three side states for each of A to D and nine for E), so the four variants need 84 arcs, or 8,232 transients at both corners. At 0.2 s each that is about 14 minutes on two cores. A cell of ten transistors simulates more slowly than INV_X1, and a factor of 1.5 gives about 21 minutes, the plan's figure. With this run's figures in place of the estimates that it measured, the whole library still comes to about 50 to 55 minutes on the 7 by 7 grid and 40 to 45 minutes on 5 by 5. The grid stays the first lever, and AOI221_X1's own run will replace the factor with a measured time.
