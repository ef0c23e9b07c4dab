Cells
=====

The recipes in cells/ are drawn on the frame of doc/template.rst. Values are in um and rule names are those of the kit's DRC deck.

AOI221_X1
---------

AOI221_X1 is the single-stage Y = !(A·B + C·D + E) in the chapter's networks (``MODE = "chapter"`` in cells/AOI221_X1.py). The pull-down stacks are Y, A, B, VSS and Y, C, D, VSS beside a single E device, and the pull-up chain is VDD, A‖B, C‖D, E, Y, so A, C and E drive the devices on the output. The recipe builds the networks with hitox.network and sizes them at the measured mu of tech/mu.toml. Every device is one finger, each pull-down in the column of its pull-up.

======  ==========  ===================  =====  =======
Device  Input       Between              Width  Fingers
======  ==========  ===================  =====  =======
MNA     A           Y and n1             0.60   1
MNB     B           n1 and VSS           0.60   1
MNC     C           Y and n2             0.60   1
MND     D           n2 and VSS           0.60   1
MNE     E           Y and VSS            0.30   1
MPA     A           VDD and p1           3.08   1
MPB     B           VDD and p1           3.08   1
MPC     C           p1 and p2            3.08   1
MPD     D           p1 and p2            3.08   1
MPE     E           p2 and Y             3.08   1
======  ==========  ===================  =====  =======

Column order and break
~~~~~~~~~~~~~~~~~~~~~~

The recipe takes its columns from ``hitox.euler.search`` unfolded, the same search as ``python -m hitox.euler "A*B + C*D + E" --mode chapter``. Its best order is A B D C E with one break, and the strips are:

.. code-block:: text

   p   VDD -A- p1 -B- VDD ][ p2 -D- p1 -C- p2 -E- Y
   n    Y  -A- n1 -B- VSS    VSS -D- n2 -C- Y  -E- VSS

The break lies between the second column (B) and the third (D), in the p strip only. The n strip shares VSS there, and its Activ is bridged across the wider step, so it has no gap. The Metal1 wiring is planned for these strips, and the recipe stops with an error if the tool's best order ever gives different ones.

Width
~~~~~

The cell is 11 sites (5.28) wide. The table gives the least width that the rules allow for this column sequence, summed across the row. Every diffusion node has its own contact column, shared by the fingers on either side, half of Act.b is kept to each side of the cell so that any two cells abut, and the drain and source extension Cnt.f + Cnt.a + Cnt.c (0.34) already meets Act.c (0.23).

=====================================  ==========================================  =====  =====  =====
Stretch                                Rules                                       Each   Count  Sum
=====================================  ==========================================  =====  =====  =====
cell side to the first gate (n strip)  Act.b/2 + Cnt.c + Cnt.a + Cnt.f + Gat.a3/2  0.670  1      0.670
gate to gate over a shared contact     Gat.a3 + 2 Cnt.f + Cnt.a                    0.830  3      2.490
gate to gate across the break (B, D)   Gat.a3 + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b  1.340  1      1.340
last gate to the cell side (n strip)   Gat.a3/2 + Cnt.f + Cnt.a + Cnt.c + Act.b/2  0.670  1      0.670
least width                                                                                      5.170
=====================================  ==========================================  =====  =====  =====

The rule values are Gat.a3 = 0.45, Gat.a4 = 0.40, Cnt.a = 0.16, Cnt.f = 0.11, Cnt.c = 0.07 and Act.b = 0.21. Poly spacing is not binding, because gates over a shared contact stand 0.38 apart against Gat.b1 (0.25). The least width is 10.77 sites, so 11 sites is the narrowest cell for this sequence. The drawn columns take exactly the least width, and the remaining 0.11 is split between the two sides, so the first gate is centred at x = 0.725.

On the first frame (doc/template.rst) the same networks took 20 sites (9.60, 72.6 um2), because the p zone of 2.12 held each 3.08 pull-up only as two fingers of 1.54 and the row had ten columns. The cell is now 39.9 um2, against 41.1 um2 for the public thick-oxide port of the kit's sg13g2_a221oi_1 (design-review row R5.1).

Wiring
~~~~~~

The cell uses Metal1 only. n1 and n2 are single nodes of the n strip and need no wire. The pull-up sources are contacted below and under the VDD rail, three contacts a node, and the rail's Metal1 covers them. p2 and Y are contacted below the rail, two contacts a node, and joined between the strips. p1 is contacted above the rail, four contacts a node, and joined over the fingers, because its two nodes and p2's alternate along the p strip and cannot both be joined between the strips.

================  ==========================  ==================================================================
Net               y                           Route
================  ==========================  ==================================================================
Y                 1.575 to 1.785              the output pin on the Metal1 track at 1.68, joining both n drains
                                              and the p drain beside E
p2                1.965 to 2.125              the two p2 nodes, M1.b above the Y pin
p1                4.54 to 4.70                the two p1 nodes, on the track at 4.62 above the VDD rail
A to E            6.155 to 6.865              each gate contact with its pin over the tracks at 6.30 and 6.72,
                                              widened where needed to the nearest Metal2 track
================  ==========================  ==================================================================

The n strip starts at the floor of the n zone, y = 0.58. The n nodes that no wire joins (n1 and n2) have their Metal1 lengthened upward to M1.d (0.09 um2).

Every signal pin holds Via1 access points on the track grid (hitox.access on lef/AOI221_X1.lef of commit 67c3a17):

====  ================================
Pin   Access points
====  ================================
A     2, at x = 0.72
B     2, at x = 1.68
C     2, at x = 3.60
D     2, at x = 3.12
E     2, at x = 4.56
Y     9, on the track at 1.68
====  ================================

tests/test_aoi221.py compares the devices with hitox.network, counts the diffusion gaps between poly columns in each strip of the drawn GDS against the tool's break, and checks that every pull-up is one finger across the VDD rail. It also checks the width in sites and the access points of every signal pin.

AOI221_SPLIT_X1
---------------

AOI221_SPLIT_X1 is the single-stage Y = !(A·B + C·D + E) with E split into two halves, E1 and E2, in both networks, and with the order that the ordering tool ranks first in the free mode (``MODE = "free"`` and ``SPLIT = ("E",)`` in cells/AOI221_SPLIT_X1.py). Both halves take their gate from pin E. The pull-down stacks are those of AOI221_X1 beside two E devices, and the pull-up chain is VDD, A‖B, p1, E1‖E2, p2, C‖D, Y, so C and D drive the devices on the output and E the middle ones. The devices are sized at the measured mu of tech/mu.toml, and the CDL is written from the networks. Every device is one finger, and each E half is a column of its own.

======  =====  ===================  =====  =======
Device  Input  Between              Width  Fingers
======  =====  ===================  =====  =======
MNA     A      Y and n1             0.60   1
MNB     B      n1 and VSS           0.60   1
MNC     C      Y and n2             0.60   1
MND     D      n2 and VSS           0.60   1
MNE1    E      Y and VSS            0.30   1
MNE2    E      Y and VSS            0.30   1
MPA     A      VDD and p1           3.08   1
MPB     B      VDD and p1           3.08   1
MPE1    E      p1 and p2            1.54   1
MPE2    E      p1 and p2            1.54   1
MPC     C      p2 and Y             3.08   1
MPD     D      p2 and Y             3.08   1
======  =====  ===================  =====  =======

The chapter's rule gives each pull-down half u/2 = 0.15, below the models' range (design-review finding 4), so each half is 0.30 and E's pull-down is 0.60 in all, twice that of AOI221_X1.

Column order
~~~~~~~~~~~~

The recipe takes its columns from ``hitox.euler.search`` unfolded, the same search as ``python -m hitox.euler "A*B + C*D + E" --mode free --split E``. The first of the orders without a break is A E1 D C E2 B, and the strips are:

.. code-block:: text

   p   VDD -A- p1 -E1- p2 -D- Y -C- p2 -E2- p1 -B- VDD
   n    n1 -A- Y  -E1- VSS -D- n2 -C- Y  -E2- VSS -B- n1

The recipe stops with an error if the tool ranks another order first or gives other strips, because the wiring is drawn for these.

Width
~~~~~

With no break every step between gates is the nMOS pitch over a shared contact, so the least width for this sequence is set by the same rules as for AOI221_X1:

=====================================  ==========================================  =====  =====  =====
Stretch                                Rules                                       Each   Count  Sum
=====================================  ==========================================  =====  =====  =====
cell side to the first gate (n strip)  Act.b/2 + Cnt.c + Cnt.a + Cnt.f + Gat.a3/2  0.670  1      0.670
gate to gate over a shared contact     Gat.a3 + 2 Cnt.f + Cnt.a                    0.830  5      4.150
last gate to the cell side (n strip)   Gat.a3/2 + Cnt.f + Cnt.a + Cnt.c + Act.b/2  0.670  1      0.670
least width                                                                                      5.490
=====================================  ==========================================  =====  =====  =====

================  =======  ======  ===========  =====  =======================
Cell              Columns  Breaks  Least width  Sites  Sites on the first frame
================  =======  ======  ===========  =====  =======================
AOI221_X1         5        1       5.170        11     20
AOI221_SPLIT_X1   6        0       5.490        12     19
================  =======  ======  ===========  =====  =======================

The least width is 11.44 sites, so the cell is 12 sites (5.76) wide, one site more than AOI221_X1, because E's second column costs a step of 0.83 and the missing break saves only 0.51. The drawn columns take exactly the least width, and the remaining 0.27 is split between the two sides.

Wiring
~~~~~~

The cell uses Metal1 only. With this order the n1 nodes stand at both ends of the n strip, the p1 nodes outside the p2 nodes, and the Y nodes between them in both strips. Only Y is joined between the strips. n1 passes under the n strip, and climbs over the VSS drains on a level above it, crossing the strip over the E1, D and E2 gates. The E halves' pull-ups stand at the top of the p zone, from y = 4.26 to 5.80, so that p1 and p2, the nodes beside them, can be contacted above the VDD rail and joined there on two tracks. The recipe gives the band's wiring as a picture (``WIRING``), one point at each contact column and each gate column, which ``hitox.layout.wiring`` draws and checks for a net in more than one piece.

======  ==========================  ==================================================================
Level   y                           Nets
======  ==========================  ==================================================================
UNDER   0.44 to 0.60                n1 under the first Y node and under n2 and the second Y node,
                                    M1.e (0.22) from the VSS rail
L1      1.37 to 1.53                n1 over the two VSS drains, and the risers of Y
L2      1.995 to 2.205              Y, the output pin on the track at 2.10, joining both n drains and
                                    the p drain between D and C
p2      4.54 to 4.70                the two p2 nodes, on the track at 4.62 above the VDD rail
p1      5.38 to 5.54                the two p1 nodes, on the track at 5.46, over the p2 contacts,
                                    which end M1.b below it
A, B    6.155 to 6.865              gate contact and pin over the tracks at 6.30 and 6.72
C, D    6.09 to 6.405               gate contact and pin on the track at 6.30, below the E pin
E       6.615 to 6.825              pin on the track at 6.72, joining E1 and E2 past C and D
======  ==========================  ==================================================================

The n strip is raised to y = 0.76 to make room for the n1 strap beneath it. Pins are widened where needed to the nearest Metal2 track.

Every signal pin holds Via1 access points on the track grid (hitox.access on lef/AOI221_SPLIT_X1.lef of commit 67c3a17):

====  ================================
Pin   Access points
====  ================================
A     2, at x = 0.72
B     2, at x = 5.04
C     1, at (3.12, 6.30)
D     1, at (2.64, 6.30)
E     4, on the track at 6.72
Y     4, on the track at 2.10
====  ================================

tests/test_aoi221_split.py compares the devices with the split networks, checks the recipe's order against the tool's first and its stop on another, finds one Activ island in each strip of the drawn GDS and nothing above Metal1, and checks the width in sites and the access points. tests/test_wiring.py covers the wiring picture.

What the split adds
~~~~~~~~~~~~~~~~~~~

Moving E to the middle of the pull-up chain removes the break, and the split removes none by itself (doc/ordering.rst). What AOI221_SPLIT_X1 adds is E's second pull-down finger. Two cells cannot separate the two effects, so the study has a third point, E moved and whole, derived from AOI221_SPLIT_X1's extracted netlist by removing the second of E's pull-down halves (``python -m hitox.study moved``). The derived netlist keeps AOI221_SPLIT_X1's wiring, so the move's figures hold the change of layout as well as of the chain. The E pin, for example, couples 0.099 fF to B in the extracted AOI221_SPLIT_X1 and not at all in AOI221_X1 (``signoff extract`` on the sources of commit 67c3a17). The moved point's devices have the same widths as AOI221_X1's, with E's pull-up in two columns of one finger each.

The tables are written by ``make study`` (``python -m hitox.study gain``). The derived point is run at the nominal point only (0.1 ns and four INV_X1 loads), with every sensitising side state of the A, C and E arcs and the leakage task of hitox.char, and the figures of AOI221_X1 and AOI221_SPLIT_X1 are read from their Liberty at the same point. Delays are those of the default arcs (the slowest side state), the capacitance is the Liberty's pin capacitance, and the leakage is that of the state in which only E is high, so that E alone holds Y low. The committed tables were written on the sources of commit 67c3a17, with the cells unfolded, and its two-core CI run (doc/ci_budget.rst) rebuilt them unchanged, as sign-off's rebuilt check requires.

.. include:: split_gain.rst

The move lengthens E's fall delay by 56 to 57%, where E's single 0.30 pull-down discharges Y while C‖D keep p2 and their pull-up diffusions on it (design-review row R3.2), and lengthens E's rise delay by 30 to 33%, because E no longer drives the device on Y. C's rise delay shortens by 17 to 18%, as the latest-input rule predicts for an input moved next to Y, and A's fall delay grows by about 4%. E's pin capacitance grows by 26 to 27% with the move, part of which is the wiring above. The split then halves E's fall delay (48 to 49%) and adds 11% to E's pin capacitance, the gate of the second finger, and moves the other figures by at most 1.8%. Against AOI221_X1 the cell as a whole has a 19% shorter E fall, a 32 to 36% longer E rise and 39 to 40% more E capacitance.

With only E high the leakage falls by 36% with the move at tt and doubles at ss. The second pull-down half is on in that state and changes it by less than 0.1%.

On the first frame, with the cells folded by two, the move lengthened E's fall by 73 to 74% and the split shortened it by 49%, so the signs and the split's share are unchanged.

The critical charge of Y with E holding it low on the same three points belongs to the study's benches, which are not built yet (pending row plan:study:qcrit_e_holds_y_low).

AOI221_NAND_X1
--------------

AOI221_NAND_X1 builds Y = !(A·B + C·D + E) in stages (cells/AOI221_NAND_X1.py). NAND2(A, B), NAND2(C, D) and an inverter of E feed a NAND3, whose output an inverter turns into Y:

.. code-block:: text

   ab_y  = !(A·B)        NAND2, stage ab
   cd_y  = !(C·D)        NAND2, stage cd
   e_y   = !E            inverter, stage e
   sum_y = !(ab_y·cd_y·e_y) = A·B + C·D + E     NAND3, stage sum
   Y     = !sum_y        inverter, stage out

Each stage is built by hitox.network from its own expression in the chapter's mode (``MODE = "chapter"``), so the first factor of each product drives the device on the stage's output. The internal nets carry the stage's name (ab_y, ab_n1, cd_y, cd_n1, e_y, sum_y, sum_n1, sum_n2), and the CDL is written from the stages' networks.

Sizing
~~~~~~

Every stage follows the chapter's rule at its own scale s: Wn = kn·u·s and Wp = mu·kp·u·s, at u = 0.30 and the measured mu of 3.422 (tech/mu.toml), with each device rounded to whole fingers on the 5 nm grid. The scales of the two NAND2 and of the E inverter set pins A to E at AOI221_X1's pin capacitance. The NAND3 and the output inverter are sized by logical effort for a load of four INV_X1 inputs on the path from A, with g = (n + mu)/(1 + mu) for n devices in series (1.226 for the NAND2 and 1.452 for the NAND3). With the NAND2 fixed, the path effort is F = g(NAND3)·4/s(ab) = 3.677, every stage effort is F^(1/3) = 1.543, and the scales follow from the load backwards (``effort()`` in the recipe).

=====  ========  ========================================  =====  =====  =====  =====
Stage  Gate      Devices (um)                              s      g      h      g·h
=====  ========  ========================================  =====  =====  =====  =====
ab     NAND2     n 0.95 (2 of 0.475), p 1.62 (2 of 0.81)   1.58   1.226  1.259  1.543
cd     NAND2     n 1.04 (2 of 0.52), p 1.78 (2 of 0.89)    1.74   1.226  1.143  1.401
e      inverter  n 0.60 (2 of 0.30), p 2.06 (2 of 1.03)    2.00   1      1.219  1.219
sum    NAND3     n 1.515 (3 of 0.505), p 1.725 (3 of       1.679  1.452  1.063  1.543
                 0.575)
out    inverter  n 0.78 (2 of 0.39), p 2.66 (2 of 1.33)    2.592  1      1.543  1.543
=====  ========  ========================================  =====  =====  =====  =====

The NAND2 widths are those of one device each (two in series in n, two in parallel in p), and the NAND3 widths those of each of its three inputs. h is the stage's load over its input capacitance in units of INV_X1's input, so the cd and e rows give the efforts of the side branches into the NAND3. Logical effort predicts the delay from A as D = 3·1.543 + P = 10.63 τ, with P = 2 + 3 + 1. With τ = 32.4 ps from the mu bench's fan-out-of-four delay (161.8 ps = 5 τ), that is 344 ps, against 202.5 ps (rise) and 241.1 ps (fall) in the typical Liberty of commit 67c3a17 at 0.1 ns and four loads. The prediction is a comparison and sets no limit.

The NAND3 input nearest its output takes ab_y, by the latest-input rule. Its driver, the NAND2 of A and B, has the greatest logical-effort delay of the three drivers (g·h + p = 3.54 τ against 3.40 τ for the larger NAND2 of C and D and 2.22 τ for the inverter of E), so ab_y arrives last and finds sum_n1 and sum_n2 already discharged. e_y arrives first and drives the device on VSS.

The scales of the first stages were found on the extracted cell, because a gate-area estimate was far off. A NAND2 at s = 2.4 gave 8.5 fF a pin in a schematic run of the whole cell (a script that was not committed, on the sources of commit d24a57a with this recipe added), where AOI221_X1's A, whose pull-up sits in a series chain, had 6.34 fF on the first frame. On the raised band AOI221_X1's pins carry 0.2 to 0.8 fF less wiring, so the scales were set again, from 1.80, 2.05 and 2.07, by runs of every arc at the nominal point on the extracted cell (a script that was not committed). The E inverter stands at 2.00, the least scale that keeps its pull-down fingers at 0.30. The table gives the pin capacitance of the typical Liberty that ``make liberty`` wrote on the sources of commit 67c3a17 beside AOI221_X1's. The datasheet sets both corners side by side, and tests/test_aoi221_nand.py fails if a pin at tt lies outside 5%.

===  ==============  ===================  ==========
Pin  AOI221_X1 (fF)  AOI221_NAND_X1 (fF)  Difference
===  ==============  ===================  ==========
A    5.740           5.687                -0.9%
B    5.780           5.922                +2.4%
C    5.867           5.906                +0.7%
D    5.845           5.837                -0.1%
E    5.212           5.331                +2.3%
===  ==============  ===================  ==========

The wiring of each pin is part of its capacitance (1.25 to 1.76 fF in the netlist that ``signoff extract`` wrote on the sources of commit 4c3b97c). C and D use the NAND2 order C C D D, in which both pins join two neighbouring gates on the lowest track. In the order D C C D, D's pin had to pass above C's, which gave D 0.33 fF more wiring than C in the extracted netlist of that layout (an earlier draft of this recipe, not committed), and no single scale put both within 5% of AOI221_X1's C and D (C is the larger there).

Column order
~~~~~~~~~~~~

The recipe takes each stage's columns from ``hitox.euler.search`` with the stage's folding, in an order that the tool ranks first, and stops with an error otherwise. The stages are placed side by side in the lower half of the cell, in the order ab, sum, out, e, cd, with the gate contacts and pins above the p strip as in the single-stage cells. The upper half holds no devices.

=====  ===================================================  ============================================================
Stage  Gates in column order                                Strips (n, then p)
=====  ===================================================  ============================================================
ab     B A A B                                              VSS ab_n1 ab_y ab_n1 VSS, VDD ab_y VDD ab_y VDD
sum    ab_y three times, cd_y three times, e_y three times  sum_y n1 sum_y n1 n2 n1 n2 VSS n2 VSS, VDD and sum_y in turn
out    sum_y sum_y                                          VSS Y VSS, VDD Y VDD
e      E E                                                  VSS e_y VSS, VDD e_y VDD
cd     C C D D                                              cd_n1 cd_y cd_n1 VSS cd_n1, VDD cd_y VDD cd_y VDD
=====  ===================================================  ============================================================

The NAND3's n1 and n2 are sum_n1 and sum_n2. The NAND3 is folded three times, so that its 0.55 fingers fit the n zone above the strap beneath it, and its order groups each input's three columns. Neighbouring stages share a supply node where both end on it. The strips break three times: the n strip between ab and sum and between e and cd, and the p strip between sum and out.

Width
~~~~~

The cell is 41 sites (19.68) wide, against AOI221_X1's 20. Its 21 gate columns need 19.47 by the rules of AOI221_X1's width table: two cell ends of 0.670, 17 steps of 0.830 over a shared contact and three of 1.340 across a break, with half of Act.b at each side. The least width is 40.6 sites. The nine columns of the NAND3 set most of it, and the three breaks cost 1.53 (3.2 sites). The remaining 0.21 is split between the two sides, so the first gate is centred at x = 0.775.

Where a shared node joins fingers of different widths (out and e, e and cd), the wider finger's Activ above the narrower one stops Gat.d (0.07) from the neighbour's poly, and the node's contacts lie in the width that both share.

Wiring
~~~~~~

Each stage's output joins its n and p drains across the band between the strips, so a wire in that band reaches only the stages beside its own, and no Metal1 wire crosses the VDD rail to the gate contacts above it. ab_y and sum_y reach the NAND3 and the output inverter beside them in the band, where a gate contact on the level takes them into the poly column. cd_y and e_y cannot: the NAND3 has three inputs and an output but only two neighbours. Each climbs on Metal2 from its stage, over the VDD rail, to a Metal1 track above the rail that runs to its NAND3 columns. The two Metal2 runs are drawn whole as obstructions in the LEF (Via1 and Metal2), and they take two of the cell's 41 Metal2 tracks from the router over their length.

=====  ==========  =================  =========================================
Net    Metal2 x    y                  From, to
=====  ==========  =================  =========================================
e_y    14.64       1.945 to 5.605     e's drains on L3, track T3 at 5.46
cd_y   17.52       2.285 to 6.025     cd's drain run on L4, track T4 at 5.88
=====  ==========  =================  =========================================

The band between the strips is drawn from a wiring picture (``BAND`` in the recipe), and the zone above the VDD rail from a second one (``UPPER``), each one point at every contact and gate column, as for AOI221_SPLIT_X1. The NAND's tallest pull-up finger, the output inverter's 1.39, ends at y = 4.11, so its gates are contacted over the p zone, on the first Metal1 track whose wiring keeps M1.e (0.22) above the VDD rail, at 4.62. On the first frame the same picture stood above the p zone, from the track at 5.04, and on the raised band its two upper tracks would have reached the upper VSS rail.

======  ===============  ===================================================================
Level   y                Nets
======  ===============  ===================================================================
UNDER   0.44 to 0.60     ab_n1, sum_n1 and cd_n1 under the n strip, M1.e from the VSS rail
L1      1.33 to 1.49     sum_n2, and cd_n1 between its last two nodes
L2      1.67 to 1.83     sum_y, from its drains to the output inverter's gate contact
L3      2.01 to 2.17     ab_y, from its drains to the NAND3's first gate contact, and e_y's
                         Via1
L4      2.35 to 2.51     cd_y's drains and its Via1
T1      4.49 to 4.725    gate contacts, pins A, C, D and E, and the NAND3 and inverter groups
T2      4.935 to 5.145   pin B, above A
T3      5.355 to 5.565   e_y, from its Metal2 to the NAND3's E columns
T4      5.775 to 5.985   cd_y, from its Metal2 to the NAND3's C·D columns
======  ===============  ===================================================================

The n strip lies 0.76 above its zone's floor, as in the single-stage cells, to make room for UNDER. Y is the output inverter's drain column, with a bar on the Metal1 track at 2.52 (12.43 to 13.57) for its access points.

Every signal pin holds Via1 access points on the track grid clear of the two Metal2 runs (hitox.access on lef/AOI221_NAND_X1.lef of commit 67c3a17):

====  ================================
Pin   Access points
====  ================================
A     2, on the track at 4.62
B     4, on the track at 5.04
C     2, on the track at 4.62
D     1, at (18.48, 4.62)
E     2, on the track at 4.62
Y     2, on the track at 2.52
====  ================================

tests/test_aoi221_nand.py compares the devices with the stages' networks and the chapter's rule, the scales with a hand calculation of logical effort, the NAND3's order with the latest-input rule and each stage's order with the tool's first rank, and checks the width in sites, the four Activ islands of each strip, the two Metal2 runs and their LEF obstructions, the access points and the pin capacitance against AOI221_X1.

AOI221_HARD_X1
--------------

AOI221_HARD_X1 draws the circuit of AOI221_X1 for upset tolerance (cells/AOI221_HARD_X1.py). The networks, the sizes, the chapter's mode and the input order are those of AOI221_X1, and the CDL differs from cdl/AOI221_X1.cdl only in the subcircuit's name. The nMOS devices lie inside a closed ptap ring and the pMOS devices inside a closed ntap ring, every gate is a straight poly bar inside one ring, and drains of different nets stand farther apart than in the plain cell. The area, the pin capacitance and the router tracks that this costs are results of the study.

======  ==========  ===================  =====  ==========
Device  Input       Between              Width  Fingers
======  ==========  ===================  =====  ==========
MNA     A           Y and n1             0.60   2 of 0.30
MNB     B           n1 and VSS           0.60   2 of 0.30
MNC     C           Y and n2             0.60   2 of 0.30
MND     D           n2 and VSS           0.60   2 of 0.30
MNE     E           Y and VSS            0.30   1 of 0.30
MPA     A           VDD and p1           3.08   4 of 0.77
MPB     B           VDD and p1           3.08   4 of 0.77
MPC     C           p1 and p2            3.08   4 of 0.77
MPD     D           p1 and p2            3.08   4 of 0.77
MPE     E           p2 and Y             3.08   4 of 0.77
======  ==========  ===================  =====  ==========

Inside the rings the n channel may span y = 0.58 to 0.89 and the p channel 3.31 to 5.46 (doc/template.rst), so a pull-down finger is 0.30. The cell is still drawn as on the first frame, whose guarded p zone of 0.95 took each pull-up of 3.08 as four fingers of 0.77. The raised band moves only its rings' upper segment and the levels above its drains, and the taller zone, which holds two fingers of 1.54, is left for the cell's redraw.

Column order
~~~~~~~~~~~~

The recipe takes its order from ``hitox.euler.first`` with its own folding, the same as ``python -m hitox.euler "A*B + C*D + E" --mode chapter --fold 4 --fingers n:A=2 --fingers n:B=2 --fingers n:C=2 --fingers n:D=2 --fingers n:E=1 --first``. The listing of every order does not end in useful time at this folding (doc/ordering.rst). The first order is A A A A B B B B C C C D D C E E D D E E, with one break and five contacts on Y, and the strips are:

.. code-block:: text

   p   VDD A p1 A VDD A p1 A VDD B p1 B VDD B p1 B VDD ][ p2 C p1 C p2 C p1 D p2 D p1 C p2 E Y E p2 D p1 D p2 E Y E p2
   n           .    .   n1 A Y A n1 B VSS B n1  .   .   .   .   Y C n2 D VSS D n2 C Y E VSS   .   .   .   .

Each column has a p bar, and the nine columns with a pull-down finger have an n bar at the same x. The p strip breaks once, between the B and C groups, and the n strip has two islands. The recipe stops with an error if the tool ranks another order first or gives other strips, because the wiring is drawn for these.

Rings
~~~~~

Both rings span the cell, their sides 0.30 wide and contacted, with their outer edges 0.62 from the cell's sides so that the ntap keeps NW.e1 inside the well of a cell standing alone. Outside the n+ ring, pSD covers the band only at the cell's sides (0 to 0.59), where a neighbour's P+ Activ 0.155 from its side needs it, as in doc/template.rst.

============  ======================================  ===============================================
Ring          Segments                                Contacts
============  ======================================  ===============================================
p+ (ptap)     lower: the ptap under the VSS rail;     the rail's ptap on site centres, and a column on
              upper: 0.15 at y = 1.33 to 1.48, its    each side joined to the VSS rail
              pSD widened upward to 1.61 (pSD.a)
n+ (ntap)     0.15 at y = 2.72 to 2.87 and 5.89 to    a column on each side joined to the VDD rail, and
              6.04, pSD cut 0.03 round the ring       two ties on the upper segment (below)
============  ======================================  ===============================================

The kit's LU.d allows at most 6 um of ntap Activ beyond a contact. With contacts on its sides only, the middle of the upper segment lay 9 um from one, and sign-off's drc flagged it. A 0.15 segment cannot hold a contact, so the upper segment is widened downward to 0.30 at two ties, above the VDD source at x = 6.19 and above the Y drain at x = 14.20, where no drain reaches above the channel. Each tie has one contact under a Metal1 pad, capped sideways and lengthened to M1.d, and the ring's diffusion joins it to the sides, because on the raised band a strap down to the VDD rail would cross the wiring levels U1 to U3 (on the first frame the segment lay just above the rail, at 4.69 to 4.84, and each tie's Metal1 ran down to it). Sign-off's drc flagged the upper segment only. The lower segment could not widen anyway, because the pull-up gate contacts and the Y drains lie Cnt.e (0.14) and Act.b (0.21) above it.

Gates and drains
~~~~~~~~~~~~~~~~

======================  ==============  ===============================================================
Item                    y               Placement
======================  ==============  ===============================================================
n channel               0.58 to 0.88    one 0.30 finger a column
n gate contact          1.02 to 1.18    between the channel and the ring, Cnt.e to each
n bar                   0.40 to 1.25    0.45 wide, Gat.c below the channel
n drain contact         0.65 to 0.81    on the shared node, 0.415 or more from each bar
p gate contact          3.01 to 3.17    between the ring and the channel, Cnt.e to each
p bar                   2.94 to 4.26    0.40 wide, Gat.d from the ring, Gat.c above the channel
p channel               3.31 to 4.08    0.77 fingers under the VDD rail
VDD source              3.49 to 3.99    two contacts in the channel, Metal1 into the rail
Y drain                 3.15 to 3.31    below the channel in Activ beside the bars (3.08 up)
p1 and p2 drains        4.23 to 4.39    above the channel past the bars' ends, in Activ up to 4.46,
                                        Metal1 M1.b above the rail
======================  ==============  ===============================================================

A drain contact beside two bars needs the bar's half width, Gat.d (0.07), Cnt.c (0.07) and Cnt.a on each side, so shared drain columns stand at 0.84, the pitch of design-review row R3.5, where a source under the rail stands at 0.78. The Y drains lie below the channel because Y must reach the n strip. The p1 and p2 drains lie above it, because they join only each other and the upper zone has room for their wires.

Width
~~~~~

The cell is 41 sites (19.68) wide. The table sums the least width that the rules allow for this order.

========================================  ========================================  =====  =====  ======
Stretch                                   Rules                                     Each   Count  Sum
========================================  ========================================  =====  =====  ======
cell side to the n+ ring                  NW.e1                                     0.620  2      1.240
ring side                                 contacted ntap                            0.300  2      0.600
ring to P+ Activ                          pSD.d1 + pSD.c                            0.210  2      0.420
P+ Activ end to the first gate (VDD)      Cnt.c + Cnt.a + Cnt.f + Gat.a4/2          0.540  1      0.540
last gate to the P+ Activ end (p2 drain)  Gat.a4/2 + Gat.d + Cnt.c + Cnt.a + Cnt.c  0.570  1      0.570
gate to gate over a shared drain          Gat.a4 + 2 (Gat.d + Cnt.c) + Cnt.a        0.840  15     12.600
gate to gate over a VDD source            Gat.a4 + 2 Cnt.f + Cnt.a                  0.780  2      1.560
gate to gate over a VDD source and n1     Gat.a3 + 2 Cnt.f + Cnt.a                  0.830  1      0.830
gate to gate across the break             0.540 + Act.b + 0.570                     1.320  1      1.320
least width                                                                                       19.680
========================================  ========================================  =====  =====  ======

The least width is exactly 41 sites, and the drawn columns take it. On the first frame AOI221_X1 was 20 sites, with a least width of 9.245. Of the 10.435 more, the fold of four cost 7.48, because the guarded p zone held 0.95 where the plain one held 2.12, so the row had 20 columns instead of 10. The rings and their clearances cost 2.055 more at the cell's sides than the plain cell's Act.b/2 and contact extensions. The drain pitch of design-review row R3.5 costs 0.06 at each of the 15 shared drains, 0.90 in all.

Wiring
~~~~~~

The gate bars of one input inside one ring are joined on Metal1 at their contacts where no Y drain lies between them. Metal1 alone cannot join the n bars with the p bars or n1's nodes past the A gates (design-review row R3.1), so the gate joins and the nets that cross them run on Metal2, with a Via1 on each Metal1 level that they join. The band between the rings and the zone above the n+ ring hold these Metal1 levels.

======  ==============  ===================================================================
Level   y               Nets
======  ==============  ===================================================================
NG      1.02 to 1.18    pull-down gate rows: A (two bars over the Y drain), B and D (over
                        VSS), and C, C and E alone
L1      1.575 to 1.785  n1 and n2, from their drains
L2      1.995 to 2.205  Y from its right n drains to its Metal2 at x = 10.00, and pin E
                        from E's four pull-up groups
L3      2.415 to 2.625  pins A and B, on their Metal2 between the gate rows
PG      3.01 to 3.17    pull-up gate rows: A and B (four bars each), C (three), D (two), C,
                        E, E, D (two), E and E
U1      4.595 to 4.755  p2 from its seven drains, a line of M1.a, as no Via1 lands on it
U2      4.935 to 5.145  p1 from its eight drains, the four right of the break over Metal2
U3      5.355 to 5.565  pin Y, joining its four Metal2 climbs
U4      6.195 to 6.405  pin C
U5      6.615 to 6.825  pin D
======  ==============  ===================================================================

Pins A to E and Y lie on Metal1 tracks. U1 is off the track grid, M1.b above the Metal1 of the drain row beneath it, whose landings under a Metal2 climb are lengthened sideways to M1.d. On the first frame U1 to U3 lay at 5.07, 5.46 and 5.88, above the n+ ring, where the raised ring now lies.

=======  ====================  ===============  ============================================
Metal2   x                     y                Joins
=======  ====================  ===============  ============================================
A        4.13                  0.955 to 3.235   A's gate rows and pin
Y        3.71                  0.585 to 5.605   the Y drain between the A bars to pin Y
B        5.38                  0.955 to 3.235   B's gate rows and pin
Y        10.00                 1.955 to 5.605   Y of the n strip's second island to pin Y
C        10.42, 12.94          0.955 to 6.445   C's gate rows to pin C
D        11.68                 0.955 to 6.865   D's left gate rows to pin D
D        15.46                 2.945 to 6.865   D's right pull-up row to pin D
E        13.78                 0.955 to 3.235   E's pull-down bar, its first pull-up bar and pin E
Y        14.20, 17.56          3.085 to 5.605   the pull-up Y drains to pin Y
p1       9.16, 10.84, 12.52,   4.165 to 5.185   p1 drains right of the break, over p2, to U2
         15.88
=======  ====================  ===============  ============================================

The LEF declares this Metal2 and its Via1 as obstructions (``OBSTRUCTIONS`` in the recipe). In lef/AOI221_HARD_X1.lef, as of commit 32b198f and on the raised band, fifteen runs at 0.42 or more apart lie near 20 of the cell's 41 Metal2 tracks: 3.60, 4.08, 5.04, 5.52, 8.88, 9.36, 9.84, 10.32, 10.80, 11.28, 11.76, 12.24, 12.72, 13.20, 13.68, 14.16, 15.12, 15.60, 16.08 and 17.52. A wire of 0.20 on any of them would stand closer than M2.b (0.21) to a run, so the router cannot cross the cell on those tracks. No run spans the cell's height, and the other 21 tracks stay free. Because the cell's least width fills its 41 sites, the columns cannot be shifted to put more runs on tracks.

Every signal pin holds Via1 access points on the track grid clear of the Metal2 (hitox.access on lef/AOI221_HARD_X1.lef of commit 67c3a17):

====  ================================
Pin   Access points
====  ================================
A     4, on the track at 2.52
B     3, on the track at 2.52
C     1, at (12.24, 6.30)
D     4, on the track at 6.72
E     7, on the track at 2.10
Y     13, on the track at 5.46
====  ================================

Drain spacing
~~~~~~~~~~~~~

``python -m hitox.spacing`` reads a cell's GDS (here build/gds of commit 67c3a17), joins its diffusion to the nets through Cont, Metal1, Via1 and Metal2, and gives the least distance between drain diffusions of different nets, leaving out supplies and pairs that face each other across one channel, which it gives apart.

================  =============  =============================================  =======================================
Cell              Least          Pair, and the rules that set it                Across one channel
================  =============  =============================================  =======================================
AOI221_X1         0.975          p1 and p2 either side of the p strip's break:  0.40 (Gat.a4)
                                 Gat.a4, the VDD source's extension at the
                                 nMOS pitch (0.365), and Act.b
AOI221_SPLIT_X1   1.23           p1 and Y with the E1 and D gates and p2's      0.40 (Gat.a4)
                                 node between: the gate pitch (0.83) and
                                 Gat.a4
AOI221_HARD_X1    0.95           p1 and p2 either side of the p strip's break:  0.40 (Gat.a4)
                                 Gat.a4, the VDD source's Cnt.f + Cnt.a +
                                 Cnt.c, and Act.b
================  =============  =============================================  =======================================

On the first frame AOI221_X1 measured 0.21, n1 and Y across the n strip's break (Act.b). Unfolded, its n strip has no break and the p strip's break has a VDD source on one side, so its least spacing rose to 0.975, above AOI221_HARD_X1's 0.95. AOI221_HARD_X1 is still drawn for the first frame, and its redraw must keep more than AOI221_X1. tests/test_spacing.py holds that comparison as a listed miss (strict xfail) and signoff/pending holds the row plan:review:hard_drain_spacing.

In AOI221_HARD_X1 the break has a VDD source on one side, so no two drains face each other across it, and the n and p drains stand 2.20 or more apart across both rings (from the n channel's top at 0.88 to the Y drains at 3.08). tests/test_spacing.py reads both figures from the built GDS and compares them with these rule sums.

Timing and loads against AOI221_X1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures come from the Liberty that ``make liberty`` wrote on the sources of commit 67c3a17, characterised from each cell's extracted netlist, and the datasheets set them out in full (doc/datasheets). Delays are the default arcs at tt, at 0.1 ns and four INV_X1 loads, in ps.

=====  ==========================  ==========================  =================  =================
Pin    AOI221_X1 rise / fall       AOI221_HARD_X1 rise / fall  Rise difference    Fall difference
=====  ==========================  ==========================  =================  =================
A      181.1 / 287.8               216.5 / 335.6               +20%               +17%
B      188.8 / 292.4               223.9 / 340.9               +19%               +17%
C      163.1 / 222.8               222.5 / 302.9               +36%               +36%
D      170.6 / 226.6               220.5 / 297.3               +29%               +31%
E      134.8 / 204.6               167.1 / 273.7               +24%               +34%
=====  ==========================  ==========================  =================  =================

The pin capacitance at tt rises by 25% (B) to 88% (C), because each input now carries its gate bars' contacts, rows and Metal2 as well as its gates. C carries the most, two Metal2 runs from the pull-down bars past the VDD rail and the longest pin wire. The same wiring loads Y and the inner nodes, which lengthens every delay. The cell's leakage is 1.303 pW at tt and 213.6 pW at ss, against 0.962 and 183.8 pW for AOI221_X1. In the datasheet's check of the latest-input rule, A falls faster than B, as the rule predicts, and C, the input nearest Y, falls 5.6 ps slower than D, where AOI221_X1 has C 3.8 ps faster. C's pin carries 1.75 fF more than D's. Why the order flips was not measured apart.

On the first frame, where AOI221_X1 was folded by two, the differences were +21% to +35% rising and +23% to +40% falling (Liberty of commit 32b198f). Unfolded on the raised band, AOI221_X1's A and B fall more slowly and its pins carry less wiring, while AOI221_HARD_X1 is drawn as before, so the gap narrows for A and B.
