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
