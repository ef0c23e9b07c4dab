CI budget
=========

CI runs ``.ci/run``, which checks that the machine's tools are present and calls ``make test`` with an empty HOME. The limit is 60 minutes on a two-core machine. Each step of the Makefile writes its wall time to build/times/STEP, and the figures below come from one such run.

Measured run
------------

The run was a clean clone of commit 7a9dcd6 (INV_X1 and TAP), started as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on an eight-core machine held to two cores, where ``nproc`` reports 2 and every step's JOBS is 2. It ended with exit status 0 and SIGNOFF OPEN.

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

The plan's estimate is for the whole library of 11 cells on two cores. Where this run measured a step, its figure stands beside the estimate. Steps that are not built yet keep the plan's figure.

==============================================  ======================  ==========================================
Step                                            Plan, whole library     This run, two cells
==============================================  ======================  ==========================================
environment                                     1 min                   8 s
unit tests                                      1 min                   14 s
layouts, LEF, CDL for 11 cells                  1 min                   6 s for 2 cells
guarded-ring slice through the kit's DRC        not in the plan         50 s
extraction                                      1 min                   0.9 s for 2 cells, inside sign-off
characterisation (7 by 7, all side states)      21 min, 11 on 5 by 5    not built
block place and route and stream                3 min                   not built
sign-off checks                                 15 to 20 min            32 s for 2 cells with the mu bench
sign-off benches (critical charge, leakage,     5 min                   mu only, inside sign-off
mu)
faults                                          3 min                   4 s for one own test
report                                          under 1 min             not built
sum                                             52 to 57 min (7 by 7)   2.1 min
==============================================  ======================  ==========================================

The measured sum is far below the 45 minutes at which the plan must change before more cells are added. With this run's figures in place of the estimates that it measured, and the guarded-ring slice added, the whole library still comes to about 50 to 55 minutes on the 7 by 7 grid and 40 to 45 minutes on 5 by 5, because the characteriser and the sign-off of nine more cells carry almost all of the time. The grid stays the first lever. The characterisation step measures the time of one transient of its own and sets the grid from it, and each later step adds its own figures here.
