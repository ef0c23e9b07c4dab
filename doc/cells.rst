Cells
=====

The recipes in cells/ are drawn on the frame of doc/template.rst. Values are in um and rule names are those of the kit's DRC deck.

AOI221_X1
---------

AOI221_X1 is the single-stage Y = !(A·B + C·D + E) in the chapter's networks (``MODE = "chapter"`` in cells/AOI221_X1.py). The pull-down stacks are Y, A, B, VSS and Y, C, D, VSS beside a single E device, and the pull-up chain is VDD, A‖B, C‖D, E, Y, so A, C and E drive the devices on the output. The recipe builds the networks with hitox.network and sizes them at the measured mu of tech/mu.toml. The CDL holds one device a transistor at its full width, and LVS merges the drawn fingers.

======  ==========  ===================  =====  =======
Device  Input       Between              Width  Fingers
======  ==========  ===================  =====  =======
MNA     A           Y and n1             0.60   2 of 0.30
MNB     B           n1 and VSS           0.60   2 of 0.30
MNC     C           Y and n2             0.60   2 of 0.30
MND     D           n2 and VSS           0.60   2 of 0.30
MNE     E           Y and VSS            0.30   1 of 0.30
MPA     A           VDD and p1           3.08   2 of 1.54
MPB     B           VDD and p1           3.08   2 of 1.54
MPC     C           p1 and p2            3.08   2 of 1.54
MPD     D           p1 and p2            3.08   2 of 1.54
MPE     E           p2 and Y             3.08   2 of 1.54
======  ==========  ===================  =====  =======

Column order and break
~~~~~~~~~~~~~~~~~~~~~~

The recipe takes its columns from ``hitox.euler.search`` with the plan's folding, the same search as ``python -m hitox.euler "A*B + C*D + E" --mode chapter --fold 2 --fingers n:E=1``. Its best order is A A B B C D D C E E with one break, and the strips are:

.. code-block:: text

   p   VDD -A- p1 -A- VDD -B- p1 -B- VDD ][ p2 -C- p1 -D- p2 -D- p1 -C- p2 -E- Y -E- p2
   n    n1 -A- Y  -A- n1  -B- VSS -B- n1  ][ Y  -C- n2 -D- VSS -D- n2 -C- Y  -E- VSS  .

The break lies between the fourth column (B) and the fifth (C). Both strips are interrupted at that one boundary, the n strip between n1 and Y and the p strip between VDD and p2, so each strip has one diffusion gap there and nowhere else. The last E column has a pull-up finger only, and the n strip ends under the column before it. The Metal1 wiring is planned for these strips, and the recipe stops with an error if the tool's best order ever gives different ones.

Width
~~~~~

The cell is 20 sites (9.60) wide. The table gives the least width that the rules allow for this column sequence, summed across the row. Every diffusion node has its own contact column, shared by the fingers on either side, half of Act.b is kept to each side of the cell so that any two cells abut, and the drain and source extension Cnt.f + Cnt.a + Cnt.c (0.34) already meets Act.c (0.23).

=====================================  ==========================================  =====  =====  =====
Stretch                                Rules                                       Each   Count  Sum
=====================================  ==========================================  =====  =====  =====
cell side to the first gate (n strip)  Act.b/2 + Cnt.c + Cnt.a + Cnt.f + Gat.a3/2  0.670  1      0.670
gate to gate over a shared contact     Gat.a3 + 2 Cnt.f + Cnt.a                    0.830  7      5.810
gate to gate across the break (B, C)   Gat.a3 + 2 (Cnt.f + Cnt.a + Cnt.c) + Act.b  1.340  1      1.340
E to E, p strip only                   Gat.a4 + 2 Cnt.f + Cnt.a                    0.780  1      0.780
last gate to the cell side (p strip)   Gat.a4/2 + Cnt.f + Cnt.a + Cnt.c + Act.b/2  0.645  1      0.645
least width                                                                                      9.245
=====================================  ==========================================  =====  =====  =====

The rule values are Gat.a3 = 0.45, Gat.a4 = 0.40, Cnt.a = 0.16, Cnt.f = 0.11, Cnt.c = 0.07 and Act.b = 0.21. Poly spacing is not binding, because gates over a shared contact stand 0.38 apart against Gat.b1 (0.25). The least width is 19.26 sites, so 20 sites is the narrowest cell for this sequence.

The drawn cell keeps the nMOS pitch of 0.83 for the last step and the nMOS end at both sides, although the last column has no pull-down finger. Its columns need 9.32, which costs 0.075 over the least width and no site. The remaining 0.28 is the rounding to whole sites and is split equally between the two sides, so the first gate is centred at x = 0.81 and the last at 8.79.

Wiring
~~~~~~

The cell uses Metal1 only. Every diffusion node is contacted: one contact on each 0.30 n node, four contacts on each VDD node with a strap to the rail, and one or two on the other p nodes below the VDD rail. The nets that occupy several nodes are joined on the levels below, from the VSS rail up.

================  ==========================  ==================================================================
Net               y                           Route
================  ==========================  ==================================================================
n1                0.44 to 0.60                first two n1 nodes, under the n strip and M1.e (0.22) from the VSS
                                              rail, because the rail is 0.44 wide and the strap runs beside it for
                                              more than 1 um
n1, n2            1.22 to 1.38                last two n1 nodes, and the two n2 nodes of the C·D stack, above the
                                              n strip
Y                 1.575 to 1.785              the output pin on the Metal1 track at 1.68, joining the three n
                                              drains and the p drain between the E columns
p1                1.965 to 2.125              the four p1 nodes
p2                3.18 to 3.34                the four p2 nodes, above their contacts and M1.e below the VDD rail
A, B, D, E        4.935 to 5.145              gate contacts and pin on the track at 5.04
C                 5.355 to 5.565              pin on the track at 5.46, reached from both C gate contacts past the
                                              D pin below it
================  ==========================  ==================================================================

The n strip is raised to y = 0.76 to make room for the lower n1 strap. The p drains under the p2 wire keep a single contact, because their Metal1 must end M1.b (0.18) below the wire.

Every signal pin holds Via1 access points on the track grid (hitox.access):

====  ================================
Pin   Access points
====  ================================
A     1, at (1.20, 5.04)
B     2
C     4, on the track at 5.46
D     2
E     1, at (8.40, 5.04)
Y     14, on the track at 1.68
====  ================================

tests/test_aoi221.py compares the devices with hitox.network and counts the diffusion gaps between poly columns in each strip of the drawn GDS against the tool's break. It also checks the width in sites and the access points of every signal pin.

AOI221_SPLIT_X1
---------------

AOI221_SPLIT_X1 is the single-stage Y = !(A·B + C·D + E) with E split into two halves, E1 and E2, in both networks, and with the order that the ordering tool ranks first in the free mode (``MODE = "free"`` and ``SPLIT = ("E",)`` in cells/AOI221_SPLIT_X1.py). Both halves take their gate from pin E. The pull-down stacks are those of AOI221_X1 beside two E devices, and the pull-up chain is VDD, A‖B, p1, E1‖E2, p2, C‖D, Y, so C and D drive the devices on the output and E the middle ones. The devices are sized at the measured mu of tech/mu.toml, and the CDL is written from the networks.

======  =====  ===================  =====  =======
Device  Input  Between              Width  Fingers
======  =====  ===================  =====  =======
MNA     A      Y and n1             0.60   2 of 0.30
MNB     B      n1 and VSS           0.60   2 of 0.30
MNC     C      Y and n2             0.60   2 of 0.30
MND     D      n2 and VSS           0.60   2 of 0.30
MNE1    E      Y and VSS            0.30   1 of 0.30
MNE2    E      Y and VSS            0.30   1 of 0.30
MPA     A      VDD and p1           3.08   2 of 1.54
MPB     B      VDD and p1           3.08   2 of 1.54
MPE1    E      p1 and p2            1.54   1 of 1.54
MPE2    E      p1 and p2            1.54   1 of 1.54
MPC     C      p2 and Y             3.08   2 of 1.54
MPD     D      p2 and Y             3.08   2 of 1.54
======  =====  ===================  =====  =======

The chapter's rule gives each pull-down half u/2 = 0.15, below the models' range (design-review finding 4), so each half is 0.30 and E's pull-down is 0.60 in all, twice that of AOI221_X1.

Column order
~~~~~~~~~~~~

The recipe takes its columns from ``hitox.euler.search`` with its own folding, the same search as ``python -m hitox.euler "A*B + C*D + E" --mode free --split E --fold 2 --fingers n:E1=1 --fingers n:E2=1 --fingers p:E1=1 --fingers p:E2=1``. The first of the 80 orders without a break is A A B E1 C D D C E2 B, and the strips are:

.. code-block:: text

   p   VDD -A- p1 -A- VDD -B- p1 -E1- p2 -C- Y -D- p2 -D- Y -C- p2 -E2- p1 -B- VDD
   n    n1 -A- Y  -A- n1  -B- VSS -E1- Y  -C- n2 -D- VSS -D- n2 -C- Y  -E2- VSS -B- n1

The recipe stops with an error if the tool ranks another order first or gives other strips, because the wiring is drawn for these.

Width
~~~~~

With no break every step between gates is the nMOS pitch over a shared contact, so the least width for this sequence is set by the same rules as for AOI221_X1:

=====================================  ==========================================  =====  =====  =====
Stretch                                Rules                                       Each   Count  Sum
=====================================  ==========================================  =====  =====  =====
cell side to the first gate (n strip)  Act.b/2 + Cnt.c + Cnt.a + Cnt.f + Gat.a3/2  0.670  1      0.670
gate to gate over a shared contact     Gat.a3 + 2 Cnt.f + Cnt.a                    0.830  9      7.470
last gate to the cell side (n strip)   Gat.a3/2 + Cnt.f + Cnt.a + Cnt.c + Act.b/2  0.670  1      0.670
least width                                                                                      8.810
=====================================  ==========================================  =====  =====  =====

================  =======  ======  ===========  =====
Cell              Columns  Breaks  Least width  Sites
================  =======  ======  ===========  =====
AOI221_X1         10       1       9.245        20
AOI221_SPLIT_X1   10       0       8.810        19
================  =======  ======  ===========  =====

The least width is 18.35 sites, so the cell is 19 sites (9.12) wide, one site less than AOI221_X1. The drawn columns take exactly the least width, and the remaining 0.31 is split between the two sides.

Wiring
~~~~~~

The cell uses Metal1 only. With this order the n1 nodes stand at both ends of the n strip and the p1 nodes near both ends of the p strip, while the Y nodes lie between them in both strips. Y, n1 and p1 cannot all be joined in the band between the strips, so n1 passes under the Y nodes of the n strip, and Y runs under the VDD rail over the p drains of the other nets. The recipe gives the wiring as a picture (``WIRING``), one point at each contact column and each gate column, which ``hitox.layout.wiring`` draws and checks for a net in more than one piece. A wire crosses a strip over a gate, between two contact columns.

======  ==========================  ==================================================================
Level   y                           Nets
======  ==========================  ==================================================================
UNDER   0.44 to 0.60                n1, under the first Y node and under the Y nodes beside the C columns,
                                    entered over the E1, D, D and E2 gates, M1.e (0.22) from the VSS
                                    rail
L1      1.22 to 1.38                n1 between its passes, and the risers of n2 and Y
L2      1.60 to 1.76                Y of the n strip, left and right, and n2 over the n1 wire; the
                                    left Y run is the output pin, 1.575 to 1.785 on the track at 1.68
L3      1.965 to 2.125              p1 from its first node to its last
L4      2.305 to 2.465              p2, the last p1 node, and Y between the A and B gates
POCKET  3.18 to 3.34                Y over the p strip from the A gates to the last B gate, joining
                                    both Y drains, M1.e below the VDD rail
A, D    4.935 to 5.145              gate contacts and pin on the track at 5.04
C       5.355 to 5.565              pin on the track at 5.46, past the D pin
E       5.775 to 5.985              pin on the track at 5.88, joining E1 and E2 past C and D
B       6.195 to 6.405              pin on the track at 6.30, past E, C and D
======  ==========================  ==================================================================

The n strip is raised to y = 0.76, as in AOI221_X1. The p drains under the Y wire keep a single contact, because their Metal1 must end M1.b (0.18) below it, and the two Y drains keep two.

Every signal pin holds Via1 access points on the track grid (hitox.access on lef/AOI221_SPLIT_X1.lef of commit 2bb162e):

====  ================================
Pin   Access points
====  ================================
A     1, at (1.20, 5.04)
B     12, on the track at 6.30
C     4, on the track at 5.46
D     2, on the track at 5.04
E     8, on the track at 5.88
Y     5, on the track at 1.68
====  ================================

tests/test_aoi221_split.py compares the devices with the split networks, checks the recipe's order against the tool's first and its stop on another, finds one Activ island in each strip of the drawn GDS and nothing above Metal1, and checks the width in sites and the access points. tests/test_wiring.py covers the wiring picture.

What the split adds
~~~~~~~~~~~~~~~~~~~

Moving E to the middle of the pull-up chain removes the break, and the split removes none by itself (doc/ordering.rst). What AOI221_SPLIT_X1 adds is E's second pull-down finger. Two cells cannot separate the two effects, so the study has a third point, E moved and whole, derived from AOI221_SPLIT_X1's extracted netlist by removing the second of E's pull-down halves (``python -m hitox.study moved``). The derived netlist keeps AOI221_SPLIT_X1's wiring, so the move's figures hold the change of layout as well as of the chain. The E wiring, for example, couples 1.04 fF to B in the extracted AOI221_SPLIT_X1 and not at all in AOI221_X1. The moved point's devices have the same widths as AOI221_X1's, with E's pull-up in two columns of one finger each.

The tables are written by ``make study`` (``python -m hitox.study gain``). The derived point is run at the nominal point only (0.1 ns and four INV_X1 loads), with every sensitising side state of the A, C and E arcs and the leakage task of hitox.char, and the figures of AOI221_X1 and AOI221_SPLIT_X1 are read from their Liberty at the same point. Delays are those of the default arcs (the slowest side state), the capacitance is the Liberty's pin capacitance, and the leakage is that of the state in which only E is high, so that E alone holds Y low. The committed tables were written on the sources of commit 2bb162e, and the two-core CI run of that commit (doc/ci_budget.rst) rebuilt them unchanged, as sign-off's rebuilt check requires.

.. include:: split_gain.rst

The move lengthens E's fall delay by 73 to 74%, where E's single 0.30 pull-down discharges Y while C‖D keep p2 and its pull-up diffusions on it (design-review row R3.2), and lengthens E's rise delay by 48 to 52%, because E no longer drives the device on Y. C's rise delay shortens by 7 to 8%, as the latest-input rule predicts for an input moved next to Y, and A's fall delay grows by 7%. E's pin capacitance grows by 36 to 38% with the move, part of which is the wiring above. The split then halves E's fall delay (49%) and adds 9% to E's pin capacitance, the gate of the second finger, and moves the other figures by at most 1.4%. Against AOI221_X1 the cell as a whole has an 11% shorter E fall, a 50 to 54% longer E rise and 49 to 50% more E capacitance.

With only E high the leakage falls by 43% with the move at tt and rises by 87% at ss. The second pull-down half is on in that state and changes it by less than 0.1%.

The critical charge of Y with E holding it low on the same three points belongs to the study's benches, which are not built yet (pending row plan:study:qcrit_e_holds_y_low).
