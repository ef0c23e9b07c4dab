CI budget
=========

CI runs ``.ci/run``, which checks that the machine's tools are present and calls ``make test`` with an empty HOME. The limit is 60 minutes on a two-core machine. Each step of the Makefile writes its wall time to build/times/STEP, and the figures below come from such runs. Each run was a clean clone started as ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` on an eight-core machine held to two cores, where ``nproc`` reports 2 and every step's JOBS is 2.

Run with the slew index by two
------------------------------

A clean clone of commit 5572585 was run beside the project's folder, so that sign-off found ../shared/lock. The commit characterises every cell on a 7 by 5 grid, with the slews 0.2 and 0.8 ns added (doc/characterisation.rst, section Interpolation between grid points), and adds the test of the shipped tables between slews to the tests of build/. The run ended with exit status 0 and SIGNOFF OPEN, with 12 groups passing, and routed, spec and goals open only on the rows of signoff/pending. Short test runs used other cores of the machine during its first 20 minutes.

===========================  ===============================================  ==========
Step                         Command (a Makefile target)                      5572585
===========================  ===============================================  ==========
environment                  ``make .venv/ready``                             24 s
unit tests                   ``make unit`` (912 tests)                        140 s
views                        ``make views``: GDS, CDL and LEF of 8 cells      52 s
characterisation             ``make liberty``                                 2453 s
block                        ``make block``: OpenROAD and the stream          13 s
tests of build/              ``make extracted-tests`` (54 tests, 2 listed     129 s
                             misses)
tie distance                 ``make ties``                                    0 s
datasheets                   ``make datasheets``: 8 pages and pictures        13 s
mu                           ``make mu``                                      26 s
study                        ``make study``: the derived point at both        20 s
                             corners
sign-off                     ``make signoff``                                 310 s
sum of the steps                                                              3180 s
whole run                    ``bash .ci/run``                                 3194 s
===========================  ===============================================  ==========

A second clone, of commit ea817ee (manuals, pending rows and README since 5572585), ended the same way in 2865 s on a quiet machine, with 2157 s of characterisation, 111 s of unit tests (912), 135 s of tests of build/ and 321 s of sign-off.

Characterisation grew from the 1566 s of the run of 31619e4 to 2453 s, by 57%, and to 2157 s, by 38%, in the second clone, for 40% more transients. Side by side on cores 2 and 3 of the same machine, ``python -m hitox.char --corner tt --jobs 1`` took 128 s for AOI221_X1 and INV_X1 on the former five slews and 186 s on the seven, from the extracted cells of commit 5572585, so the grid accounts for a factor of 1.45 and the rest lies within this machine's spread between runs (1500 to 1621 s for the same work on the raised band). The other steps took what they took in the run of 31619e4. The run ended 6 minutes inside the 60-minute limit.

The estimate for the whole library scales this run:

============================================  ========  ======================================================
Step                                          Estimate  From
============================================  ========  ======================================================
environment, views, unit tests                3.6 min   this run's 216 s
characterisation of the eight cells so far    40.9 min  this run's 2453 s
characterisation of TIEH and BUF_X2           3 min     BUF_X2 at a drive of 2, with smaller steps, on the
                                                        7 by 5 grid
study's derived point                         0.3 min   this run's 20 s
block, tests of build/, ties, datasheets, mu  3.5 min   this run's 181 s, with more cells
sign-off checks                               5.7 min   this run's 310 s and 30 s for the three new cells
critical-charge benches                       7.5 min   the plan's 15 core-minutes on two cores
leakage-per-vector bench                      0.5 min   32 DC operating points a variant and corner
sum                                           65 min
============================================  ========  ======================================================

On this day's machine the estimate is above the 60-minute limit, so signoff/pending keeps the row plan:ci:budget with the new figure. Scaled to the speed of the run of 32b198f it is about 36 minutes. The next lever is still ngspice's ``reset`` before each edge, about 30% of characterisation (section Runs with the load-only step limit below), about 12 minutes on this day's machine, which would bring the estimate to about 53 minutes.

Run on the raised band
----------------------

A clean clone of commit 67c3a17 was run beside the project's folder, so that sign-off found ../shared/lock. The commit raises the NWell band to 6.66 (doc/template.rst), draws AOI221_X1 and AOI221_SPLIT_X1 unfolded and rebuilds every view. The run ended with exit status 0 and SIGNOFF OPEN, with 12 groups passing, and routed, spec and goals open only on the rows of signoff/pending. The routed group, which passed in the runs below, is open on the block's M2.b item (doc/block.rst).

===========================  ===============================================  ==========
Step                         Command (a Makefile target)                      67c3a17
===========================  ===============================================  ==========
environment                  ``make .venv/ready``                             24 s
unit tests                   ``make unit`` (867 tests)                        110 s
views                        ``make views``: GDS, CDL and LEF of 8 cells      54 s
characterisation             ``make liberty``                                 1621 s
block                        ``make block``: OpenROAD and the stream          9 s
tests of build/              ``make extracted-tests`` (51 tests, 1 listed     143 s
                             miss)
tie distance                 ``make ties``                                    0 s
datasheets                   ``make datasheets``: 8 pages and pictures        14 s
mu                           ``make mu``                                      25 s
study                        ``make study``: the derived point at both        20 s
                             corners
sign-off                     ``make signoff``                                 268 s
sum of the steps                                                              2288 s
whole run                    ``bash .ci/run``                                 2301 s
===========================  ===============================================  ==========

A second clone, of commit 26ddca6 (the step test on the survey's new worst points, and manuals), ended the same way in 2144 s, with 1532 s of characterisation (while AOI221_HARD_X1's survey ran on four other cores for its first 8 minutes), 108 s of unit tests (867), 118 s of tests of build/ and 241 s of sign-off. A third clone, of commit e8c80ae (AOI221_HARD_X1's survey in the manuals and a test comment), ended the same way in 2097 s on a quiet machine, with 1500 s of characterisation, 96 s of unit tests, 90 s of tests of build/ and 271 s of sign-off. A fourth clone, of commit 31619e4 (the helpers of a second reading, with every cell's GDS and LEF unchanged), ended the same way in 2307 s, with 1566 s of characterisation, 134 s of unit tests (871), 134 s of tests of build/ and 304 s of sign-off.

The machine was slower on the day of this run than on those of the runs below, so the characterisation of each cell was timed on both frames on the same day. Each figure is one ``python -m hitox.char --jobs 1`` run of the cell with INV_X1, less INV_X1 alone, on one of cores 2 to 7 while others ran the same, from the extracted netlists of commit 1ac9ff3 (first frame) and of 67c3a17 (raised band). Times are in seconds.

================  ==================  ==================  ======
Cell              First frame         Raised band         Change
                  tt / ss             tt / ss
================  ==================  ==================  ======
INV_X1 alone      9.9 / 9.2           9.7 / 9.4           0%
TIEL              below 1             below 1
AOI221_X1         254 / 270           127 / 127           -52%
AOI221_SPLIT_X1   277 / 286           159 / 174           -41%
AOI221_NAND_X1    961 / 943           929 / 935           -2%
AOI221_HARD_X1    408 / 391           399 / 467           +8%
sum               3811                3336                -12%
================  ==================  ==================  ======

The unfolded single-stage cells halve their time, because AOI221_X1's extracted netlist holds ten devices instead of nineteen, and AOI221_SPLIT_X1's twelve instead of twenty. AOI221_NAND_X1 and AOI221_HARD_X1 keep their first drawings, so their differences are the machine's (one run each, AOI221_HARD_X1's ss run beside the start of a characterisation on other cores). The whole characterisation is therefore 12% shorter than the first frame's on the same machine. On this day that is 1621 s on two cores. The run of 32b198f took 820 s for the first frame, so this day's machine was about 1.7 to 2.3 times slower for the same work.

The estimate for the whole library scales this run:

============================================  ========  ======================================================
Step                                          Estimate  From
============================================  ========  ======================================================
environment, views, unit tests                3.1 min   this run's 188 s
characterisation of the eight cells so far    27.0 min  this run's 1621 s
characterisation of TIEH and BUF_X2           2 min     BUF_X2 at a drive of 2, with smaller steps, at this
                                                        day's speed
study's derived point                         0.3 min   this run's 20 s
block, tests of build/, ties, datasheets, mu  3.5 min   this run's 191 s, with more cells
sign-off checks                               5 min     this run's 268 s and 30 s for the three new cells
critical-charge benches                       7.5 min   the plan's 15 core-minutes on two cores
leakage-per-vector bench                      0.5 min   32 DC operating points a variant and corner
sum                                           49 min
============================================  ========  ======================================================

On this day's machine the estimate is above the 45 minutes at which the plan must change, and below the 60-minute limit, so signoff/pending holds the row plan:ci:budget again. Scaled to the speed of the run of 32b198f it is about 27 minutes. The next lever is ngspice's ``reset`` before each edge, about 30% of characterisation (section Runs with the load-only step limit below: 2.2 of the 7.1 CPU-seconds of AOI221_X1's B arc at tt), about 8 minutes on this day's machine.

Run with AOI221_HARD_X1
-----------------------

A clean clone of commit 32b198f was run beside the project's folder, so that sign-off found ../shared/lock. The commit adds AOI221_HARD_X1 with its Liberty at both corners, puts it in the routed block and retires the guarded-ring slice with hitox.kitdrc. The run ended with exit status 0 and SIGNOFF OPEN, with 13 groups passing and spec and goals open only on the rows of signoff/pending.

===========================  ===============================================  ==========
Step                         Command (a Makefile target)                      32b198f
===========================  ===============================================  ==========
environment                  ``make .venv/ready``                             11 s
unit tests                   ``make unit`` (836 tests)                        65 s
views                        ``make views``: GDS, CDL and LEF of 8 cells      25 s
characterisation             ``make liberty``                                 820 s
block                        ``make block``: OpenROAD and the stream          5 s
tests of build/              ``make extracted-tests`` (49 tests)              58 s
tie distance                 ``make ties``                                    0 s
datasheets                   ``make datasheets``: 8 pages and pictures        9 s
mu                           ``make mu``                                      11 s
study                        ``make study``: the derived point at both        9 s
                             corners
sign-off                     ``make signoff``                                 128 s
sum of the steps                                                              1141 s
whole run                    ``bash .ci/run``                                 1146 s
===========================  ===============================================  ==========

Against the clone of 2317ab1 (939 s), characterisation grew by 196 s and sign-off by 23 s, to 128 s for eight cells. On cores 2 and 3 of the same machine, during this run, ``python -m hitox.char --jobs 2`` took 189 s for AOI221_HARD_X1 and INV_X1 at both corners and 118 s for AOI221_X1 and INV_X1, so the guarded cell with INV_X1 costs 1.6 times the plain one with INV_X1, near the plan's 1.56. Its windows of at least 2 ns (doc/characterisation.rst, section Guarded cell) are part of that cost. The views took 25 s against 8 s in the run of b7d1b7f, because the recipe asks hitox.euler for its first order, which takes about 20 s of one core. The guarded-ring slice, which took 56 s in the run of b7d1b7f, is gone, and the unit tests lost those of hitox.kitdrc and gained those of the new cell, the first-order search, the drain spacing and the settling window.

A second clone, of commit 156d209 (two points of AOI221_HARD_X1 added to the step test, and manuals), ended the same way in 1405 s, with 979 s of characterisation, 50 s of unit tests, 93 s of tests of build/ (51 tests) and 201 s of sign-off. Nothing in the characterised cells changed between the two commits, so the difference is the machine's, as in earlier runs, except for about 10 s of the two new step points. A third clone, of commit 95d5f12 (the helpers of a second reading, with every cell's GDS, LEF and CDL unchanged), ended the same way in 1586 s, with 1109 s of characterisation, 95 s of unit tests (838 tests), 83 s of tests of build/ and 198 s of sign-off, on the same machine at a slower hour.

The estimate for the whole library scales the run of 32b198f:

============================================  ========  ======================================================
Step                                          Estimate  From
============================================  ========  ======================================================
environment, views, unit tests                1.7 min   this run's 101 s
characterisation of the eight cells so far    13.7 min  this run's 820 s
characterisation of TIEH and BUF_X2           1 min     BUF_X2 at a drive of 2, with smaller steps
study's derived point                         0.2 min   this run's 9 s
block, tests of build/, ties, datasheets, mu  1.7 min   this run's 83 s, with more cells
sign-off checks                               2.5 min   this run's 128 s and 20 s for the three new cells
critical-charge and leakage benches           8 min     the plan
sum                                           29 min
============================================  ========  ======================================================

The estimate stays well below the 45 minutes at which the plan must change. Scaled from the slower run of 156d209 instead, it is about 34 minutes. On a machine as slow as the one of the earlier runs, whose characterisation of the same cells took 1.8 times as long, the steps other than the plan's 8 minutes would bring it to about 42 minutes. The next lever is still ngspice's ``reset`` before each edge, about 30% of an arc's time (section Runs with the load-only step limit).

Runs with AOI221_NAND_X1
------------------------

Two clean clones were run beside the project's folder, so that sign-off found ../shared/lock. Commit 298a4e4 adds AOI221_NAND_X1 with its Liberty from the rules of the single-stage cells. Commit b7d1b7f (the code of 4c3b97c) characterises it with the step limit over its output's drive and whole windows (design-review row N1). Both ended with exit status 0 and SIGNOFF OPEN, with 13 groups passing and spec and goals open only on the rows of signoff/pending.

===========================  ===============================================  ==========  ==========
Step                         Command (a Makefile target)                      298a4e4     b7d1b7f
===========================  ===============================================  ==========  ==========
environment                  ``make .venv/ready``                             15 s        12 s
unit tests                   ``make unit`` (757 and 782 tests)                78 s        53 s
views                        ``make views``: GDS, CDL and LEF of 7 cells      10 s        8 s
characterisation             ``make liberty``                                 709 s       812 s
block                        ``make block``: OpenROAD and the stream          5 s         5 s
tests of build/              ``make extracted-tests`` (41 and 47 tests)       62 s        79 s
tie distance                 ``make ties``                                    1 s         1 s
guarded-ring slice           ``make ring-slice``                              65 s        56 s
datasheets                   ``make datasheets``: 7 pages and pictures        13 s        9 s
mu                           ``make mu``                                      14 s        10 s
study                        ``make study``: the derived point at both        13 s        8 s
                             corners
sign-off                     ``make signoff``                                 158 s       115 s
sum of the steps                                                              1143 s      1168 s
whole run                    ``bash .ci/run``                                 1156 s      1178 s
===========================  ===============================================  ==========  ==========

A third clone, of commit 5d1bd32 (manuals only since b7d1b7f, and a comment in block/flow.tcl), ended with exit status 0 and SIGNOFF OPEN with the same 13 groups passing, in 1030 s, with 661 s of characterisation, 46 s of unit tests, 71 s of tests of build/ and 139 s of sign-off.

A fourth clone, of commit 2317ab1 (the strap beneath the n strip from one helper, with every drawn cell unchanged), ended the same way in 939 s, with 624 s of characterisation, 54 s of unit tests (784 tests), 56 s of tests of build/ and 105 s of sign-off.

AOI221_NAND_X1 added about 370 s of characterisation to the run of 298a4e4 and about 460 s to the run of b7d1b7f, against the 328 to 355 s that the six cells took in the runs below. On cores 2 and 3 of the same machine, ``python -m hitox.char --jobs 2`` took 390 s for AOI221_NAND_X1 and INV_X1 at both corners with the first rules and 631 s with the step limit over the drive, on the same extracted cells, so the run of b7d1b7f took less than those figures predict, as this machine's runs have varied by up to 1.8 times. Sign-off took 158 s and 115 s, against 112 to 122 s for six cells. The tests of build/ grew by 17 s with the six points of AOI221_NAND_X1 in the step test.

The estimate for the whole library scales the run of b7d1b7f:

============================================  ========  ======================================================
Step                                          Estimate  From
============================================  ========  ======================================================
environment, views, unit tests                1.5 min   this run's 73 s
characterisation of the seven cells so far    13.5 min  this run's 812 s
rest of AOI221_NAND_X1's characterisation     3 min     631 s on cores 2 and 3 against about 460 s in this run
characterisation of AOI221_HARD_X1            4.5 min   1.56 times AOI221_X1's 167 s
characterisation of TIEH and BUF_X2           1 min     BUF_X2 at a drive of 2, with smaller steps
study's derived point                         0.5 min   this run's 8 s
block, tests of build/, ties, datasheets, mu  2 min     this run's 104 s, with more cells
guarded-ring slice                            0         retired with AOI221_HARD_X1 (56 s until then)
sign-off checks                               3 min     this run's 115 s and 40 s for each further variant
critical-charge and leakage benches           8 min     the plan
sum                                           37 min
============================================  ========  ======================================================

The estimate stays below the 45 minutes at which the plan must change. The row for AOI221_NAND_X1 covers the rest of its measured cost beyond this run's share. On a machine as slow as the one of the earlier runs, whose characterisation of the same cells took 1.8 times as long, the steps other than the plan's 8 minutes would bring it to about 60 minutes, at the limit. The next lever is the one measured below, ngspice's ``reset`` before each edge, which takes about 30% of an arc's time.

Runs with the load-only step limit
----------------------------------

Three clean clones were run: one of commit 77f700d (every Liberty rebuilt with the load-only step limit and the early end of rising outputs, the unit tests and the tests of build/ on both cores through pytest-xdist), one of commit 84ed667, which adds two cases to the step test, and one of commit 6c41a43, which changes only this manual, the developers' notes and the pending list. All three ended with exit status 0 and SIGNOFF OPEN, with 12 groups passing and spec and goals open only on the rows of signoff/pending. Sign-off's lock check had nothing to judge, because a clone outside the project's folder has no ../shared/lock beside it. The machine was the same in every run and ran nothing else of the project's during the last two, yet every step of those took 1.1 to 1.8 times as long as in the first, so the table gives all three.

===========================  ===============================================  ==========  ==========  ==========
Step                         Command (a Makefile target)                      77f700d     84ed667     6c41a43
===========================  ===============================================  ==========  ==========  ==========
environment                  ``make .venv/ready``                             9 s         14 s        16 s
unit tests                   ``make unit`` (699 tests, two workers)           49 s        73 s        69 s
views                        ``make views``: GDS, CDL and LEF of 6 cells      8 s         11 s        10 s
characterisation             ``make liberty``                                 273 s       344 s       328 s
block                        ``make block``: OpenROAD and the stream          4 s         4 s         4 s
tests of build/              ``make extracted-tests`` (39, 41 and 41 tests)   43 s        60 s        62 s
tie distance                 ``make ties``                                    2 s         2 s         2 s
guarded-ring slice           ``make ring-slice``                              51 s        66 s        79 s
datasheets                   ``make datasheets``: 6 pages and pictures        7 s         13 s        15 s
mu                           ``make mu``                                      12 s        15 s        17 s
study                        ``make study``: the derived point at both        9 s         14 s        14 s
                             corners
sign-off                     ``make signoff``                                 62 s        112 s       122 s
sum of the steps                                                              529 s       728 s       738 s
whole run                    ``bash .ci/run``                                 539 s       741 s       753 s
===========================  ===============================================  ==========  ==========  ==========

A fourth clone, of commit a7dece2 (the ramp end as a property of the grid point, and the characteriser's nominal point read from hitox.liberty), was run beside the project's folder, so that sign-off found ../shared/lock. It ended with exit status 0 and SIGNOFF OPEN with 13 groups passing, lock among them, in 748 s, with 355 s of characterisation, 63 s of unit tests and 119 s of sign-off.

This machine is faster than the one of the earlier runs below. The characteriser of commit 54bba40 took 223 s of wall time and 438 CPU-seconds for the six cells at tt alone, on two other cores of this machine, where the run of 2bb162e took 807 s for both corners. The figures of this section are therefore compared with each other and with the measurements of the next table, not with the runs below.

Each lever was measured on its own. The arc times are the CPU time of ngspice for one arc over the 25 grid points and both edges (doc/characterisation.rst, section Step control and windows). The whole characteriser ran at tt with two workers on cores 2 and 3, one commit after the other, with the CPU time read from /proc/stat.

=================================================  ==================================================  ==========
Lever                                              Measured                                            Saving
=================================================  ==================================================  ==========
load-only step limit with ``trtol=1`` and          AOI221_X1's B arc at tt, full windows: 8.4 core-s   20%
``chgtol=1e-18``                                   against 10.5 for the earlier rule
early end of rising outputs                        the same arc: 6.14 core-s against 7.35              16%
both, the whole characteriser at tt                commit 77f700d's sources against 54bba40's:         30%
                                                   305 against 438 CPU-s (157 against 223 s)
unit tests on both cores (``pytest -n 2``)         699 tests on cores 4 and 5: 36.7 s against 52.7 s   30%
                                                   in one process, sources of 77f700d
=================================================  ==================================================  ==========

Estimate for the whole library
------------------------------

The estimate scales the slower run, of 84ed667. Each AOI221 variant of the run takes about 167 s of characterisation for both corners on two cores. The plan's factors are kept for AOI221_NAND_X1 (1.5 times AOI221_X1's transient cost) and AOI221_HARD_X1 (1.56 times). AOI221_X1 added about 68 s to a sign-off of 76 s in the run of bf93bb8, on the slower machine, and sign-off here took 112 s against that machine's 165 s for the same cells, so 60 s is taken for each further variant. The critical-charge and leakage benches keep the plan's 8 minutes (about 15 core-minutes of strike runs for the four variants at both corners), because neither is built. The plan's figure was made on the slower machine of the earlier runs.

==================================================  =========  ===============================================
Step                                                Estimate   From
==================================================  =========  ===============================================
environment, views, unit tests                      2.5 min    this run's 98 s, views and tests for 11 cells
characterisation of AOI221_X1, AOI221_SPLIT_X1      6 min      this run's 344 s
and the small cells so far
characterisation of AOI221_NAND_X1                  4.5 min    1.5 times 167 s
characterisation of AOI221_HARD_X1                  4.5 min    1.56 times 167 s
characterisation of TIEH and BUF_X2                 0.5 min    INV_X1 and TIEL of this run
study's derived point                               0.5 min    this run's 14 s
block, tests of build/, ties, datasheets, mu        2 min      this run's 94 s, with more cells
guarded-ring slice                                  0          retired with AOI221_HARD_X1 (66 s until then)
sign-off checks                                     4.5 min    112 s and 60 s for each further variant
critical-charge and leakage benches                 8 min      the plan
sum                                                 33 min
==================================================  =========  ===============================================

The estimate is below the 45 minutes at which the plan must change and below the 60-minute limit, so the pending list no longer holds the row plan:ci:budget. On a machine as slow as the one of the earlier runs, whose characterisation of the same cells took 1.8 times as long, the steps other than the plan's 8 minutes would bring it to about 53 minutes. The next lever measured is ngspice's ``reset`` before each edge, which reloads the circuit. It takes 2.2 of the 7.1 CPU-seconds of AOI221_X1's B arc at tt (50 resets, the operating points and 1 ps transients took 3.7 s, the operating points and transients alone 1.5 s), so altering the sources and the load in place would save about 30% of characterisation, if its figures are shown to be unchanged.

Run with AOI221_SPLIT_X1
------------------------

The run was a clean clone of commit 2bb162e (the cells of the run of 2a23b2b and AOI221_SPLIT_X1, the block with an AOI221_SPLIT_X1 instance, and the study's derived point with E moved and whole). It ended with exit status 0 and SIGNOFF OPEN, with 13 groups passing and spec and goals open only on the rows of signoff/pending.

===========================  ===============================================  =========
Step                         Command (a Makefile target)                      Wall time
===========================  ===============================================  =========
environment                  ``make .venv/ready``                             23 s
views                        ``make views``: GDS, CDL and LEF of 6 cells      26 s
unit tests                   ``make unit`` (578 tests)                        126 s
characterisation             ``make liberty``                                 807 s
block                        ``make block``: OpenROAD and the stream          6 s
tests of build/              ``make extracted-tests`` (21 tests)              73 s
tie distance                 ``make ties``                                    3 s
guarded-ring slice           ``make ring-slice``                              109 s
datasheets                   ``make datasheets``: 6 pages and pictures        19 s
mu                           ``make mu``                                      23 s
study                        ``make study``: the derived point at both        15 s
                             corners
sign-off                     ``make signoff``                                 165 s
sum of the steps                                                              1395 s
===========================  ===============================================  =========

AOI221_SPLIT_X1 added 344 s to characterisation (807 s against the 463 s of the run of 2a23b2b) and 4 s to the views, most of it the ordering tool's free-mode search in its recipe. Pinned to their own cores at tt on the sources of 2bb162e, its B arc (A high) and E arc (the other inputs low) each cost 0.38 core-seconds an edge, against 0.38 and 0.31 for the same arcs of AOI221_X1. The derived point costs 15 s for both corners, because it runs the 15 arcs of A, C and E at the nominal point only. The unit tests grew by 38 s. Of that, the eight searches of the ordering tool's break table took 27 s in a run of tests/test_euler.py on the same sources with two workers. Inside sign-off, arcs took 117 s for 581 items, logic 91 s and spec 91 s, in parallel, so sign-off took 10 s less than in the run of 2a23b2b with one variant fewer.

Estimate from the run of 2bb162e
--------------------------------

The estimate scales the run of 2bb162e. AOI221_SPLIT_X1, with one device more than AOI221_X1, added 344 s against AOI221_X1's 410 s. The plan's factors are kept for AOI221_NAND_X1 (1.5 times AOI221_X1's transient cost, nine drain nodes) and AOI221_HARD_X1 (1.56 times, about 34 fingers), on the 410 s that AOI221_X1 takes on two cores. Sign-off is taken at 90 s for each further variant. The critical-charge benches keep the plan's 15 minutes, because none is built.

==================================================  =========  ===============================================
Step                                                Estimate   From
==================================================  =========  ===============================================
environment, views, unit tests                      4 min      this run's 175 s, views and tests for 11 cells
characterisation of AOI221_X1, AOI221_SPLIT_X1      14 min     this run's 807 s
and the small cells so far
characterisation of AOI221_NAND_X1                  10 min     1.5 times AOI221_X1
characterisation of AOI221_HARD_X1                  11 min     1.56 times AOI221_X1
characterisation of TIEH and BUF_X2                 1 min      INV_X1 and TIEL of this run
study's derived point                               0.3 min    this run
block, tests of build/, ties, datasheets, mu        2.5 min    this run's 124 s, with more cells
guarded-ring slice                                  0          retired with AOI221_HARD_X1
sign-off checks                                     6 min      165 s and 90 s for each further variant
critical-charge benches                             15 min     the plan (29 core-minutes at a 10 ps step limit)
sum                                                 64 min
==================================================  =========  ===============================================

The estimate is above both the 45 minutes at which the plan must change and the 60-minute limit, so the pending list keeps the row plan:ci:budget. It is 1 minute below the estimate from the run of 2a23b2b, because sign-off and the derived point cost less than assumed there. The next lever measured is still the edge window: four time constants instead of five cut the time of AOI221_X1's B arc (A high) by 10% at tt and 2% at ss, and of its E arc (all other inputs low) by 7% at tt, in runs pinned to their own cores on the sources of commit 2a23b2b, and moved the falling output's energy by up to 2.4% against a 1 ps run. On the four variants that is 1 to 4 minutes, so it cannot close the gap alone. The critical-charge search's levers (later vectors bisected inside [0, least so far], skips only where a bound proves them safe) are not built and so not measured.

Run with the 5 by 5 grid and settled edges
------------------------------------------

The run was a clean clone of commit 2a23b2b (the cells of the run of bf93bb8, every Liberty rebuilt on the 5 by 5 grid with each edge started from the operating point of the vector before it). It ended with exit status 0 and SIGNOFF OPEN, with 13 groups passing and spec and goals open only on the rows of signoff/pending.

===========================  ===============================================  =========
Step                         Command (a Makefile target)                      Wall time
===========================  ===============================================  =========
environment                  ``make .venv/ready``                             25 s
views                        ``make views``: GDS, CDL and LEF of 5 cells      22 s
unit tests                   ``make unit`` (463 tests)                        88 s
characterisation             ``make liberty``                                 463 s
block                        ``make block``: OpenROAD and the stream          5 s
tests of build/              ``make extracted-tests`` (15 tests)              50 s
tie distance                 ``make ties``                                    1 s
guarded-ring slice           ``make ring-slice``                              122 s
datasheets                   ``make datasheets``: 5 pages and pictures        9 s
mu                           ``make mu``                                      28 s
sign-off                     ``make signoff``                                 175 s
sum of the steps                                                              988 s
===========================  ===============================================  =========

Characterisation fell from 769 s to 463 s. Inside sign-off, arcs took 132 s for 353 items, logic 122 s and spec 103 s, in parallel.

The cost of one edge was measured on one core for each cell, with the runs pinned to their own cores of the eight-core machine at the same time, on the sources of commit 694ef3e (doc/characterisation.rst, section Runs). TIEL has no arc.

=========  ==============================  =====================  ==================================
Cell       Edges a corner (5 by 5)         Core-seconds an edge   Core-seconds for both corners
=========  ==============================  =====================  ==================================
INV_X1     50                              0.05                   5
AOI221_X1  1050 (21 arcs)                  0.39                   820
=========  ==============================  =====================  ==================================

On two cores AOI221_X1's 820 core-seconds take about 410 s, and extraction, the unit load, the leakage runs, INV_X1 and the Verilog view the other 53 s of the step.

Run with AOI221_X1
------------------

The run was a clean clone of commit bf93bb8 (INV_X1, TAP, TIEL, FILL1 and AOI221_X1, Liberty at both corners, the routed block with its tie check, datasheets). It ended with exit status 0 and SIGNOFF OPEN.

===========================  ===============================================  =========
Step                         Command (a Makefile target)                      Wall time
===========================  ===============================================  =========
environment                  ``make .venv/ready``                             23 s
views                        ``make views``: GDS, CDL and LEF of 5 cells      19 s
unit tests                   ``make unit``                                    80 s
characterisation             ``make liberty``                                 769 s
block                        ``make block``: OpenROAD and the stream          5 s
tests of build/              ``make extracted-tests`` (9 tests)               41 s
tie distance                 ``make ties``                                    1 s
guarded-ring slice           ``make ring-slice``                              114 s
datasheets                   ``make datasheets``: 5 pages and pictures        9 s
mu                           ``make mu``                                      25 s
sign-off                     ``make signoff``                                 144 s
sum of the steps                                                              1230 s
===========================  ===============================================  =========

AOI221_X1 has 21 arcs a corner, so its characterisation is 2,058 transients, against INV_X1's 98, which took about 24 s in the run below. AOI221_X1 therefore took about 745 s on two cores, or 0.72 core-seconds a transient, 3.6 times INV_X1's figure. In sign-off it added about 68 s, most of it in arcs (111 s against 34 s) and logic (98 s against 33 s), which simulate its 21 arcs and 32 vectors again.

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

Against the plan, before the levers
-----------------------------------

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

The run of 9e37eb5 took 6 minutes and the run of bf93bb8, with AOI221_X1, 20.5 minutes. The four AOI221 variants then need about 4 times 745 s, or 50 minutes, of characterisation on the 7 by 7 grid, and about 5 minutes more of sign-off. With the other steps of the run of bf93bb8 (about 7 minutes, the ring slice included) the estimate for the four variants is about 62 minutes, over the 60-minute limit and well over the 45 minutes at which the plan must change before more cells are added. AOI221_NAND_X1 and AOI221_HARD_X1 have more devices than AOI221_X1, so the figure is a lower bound, and the critical-charge benches (about 10 minutes in the plan) are not in it.

The plan's first lever is the grid. On 5 by 5 the characterisation of the four variants falls to about 25 minutes and the estimate to about 37 minutes, or about 47 with the critical-charge benches, and the ring slice (2 minutes) goes once AOI221_HARD_X1 is drawn. The grid is therefore to be changed to 5 by 5 before the next variant is added. The step limit is the next lever: a uniform 20 ps limit with trtol = 1 halved the run time of one AOI221_X1 arc and moved its slews by up to 2.2%, against the 5% or 2 ps that sign-off's arcs check allows.

The grid lever was taken in the run of 2a23b2b. Its estimate above comes out higher than this section's, because the variants no longer count as four copies of AOI221_X1 and the critical-charge benches are counted.
