Cell frame
==========

Every hitox33 cell is drawn on one frame, whose numbers live in tech/template.toml. The generators, the site LEF and the budget test read that file and nothing else. The NWell and pSD edges are the same in every cell so that cells abut. The lower edge is set by the guard rings of AOI221_HARD_X1 and the upper edge by the well of the flipped row above. Rule names are those of the SG13G2 Layout Rules (sections 5.1, 5.5, 5.7, 5.8, 5.10, 5.14 and 5.16) as the kit's DRC deck names them.

Frame
-----

All values are in um.

============================  ===========================================  ================================================
Item                          Value                                        Reason
============================  ===========================================  ================================================
Site                          hitox33_site, 0.48 by 7.56, CLASS CORE       two of the kit's 3.78 um rows
Rails                         Metal1, 0.44 wide, VSS at y = 0 and 7.56,    one 3.3 V domain on the rail pattern of a pair
                              VDD at 3.78                                  of kit rows
NWell band                    y = 2.10 to 6.66, full width, 1.68 below     lower edge: the guard-ring budget below; upper
                              the VDD rail and 2.88 above it               edge: NW.b1 to the flipped row's band
pSD                           the NWell band; a TAP cuts it 0.03 round     P+ Activ of a neighbour 0.155 from the side
                              its ntap (pSD.d1)                            needs pSD.c
ThickGateOx                   the cell grown by 0.43 on every side         TGO.a, TGO.e: abutted cells merge
n zone                        channels from y = 0.58 to 1.48 (0.90)        pSD.j1 from a TAP's ptap pSD at 0.18, NW.d1
p zone                        P+ Activ from y = 2.72 to 6.04 (3.32),       NW.c1; holds 3·mu·u in one finger
                              continuous under the VDD rail
Upper zone                    above y = 6.04                               gate contacts and input pins on the tracks at
                                                                           6.30 and 6.72
Tracks                        Metal1 horizontal, pitch 0.42 from y = 0;    the kit's technology LEF
                              Metal2 vertical, pitch 0.48 from x = 0.24
Gate length                   0.45 nMOS, 0.40 pMOS                         Gat.a3, Gat.a4
Device width                  0.30 to 10 a device or finger                range of the sg13_hv models
Unit width                    u = 0.30 nMOS, mu·u pMOS                     least legal width
============================  ===========================================  ================================================

In plain cells a pull-up finger starts at the bottom of the p zone and runs under the VDD rail. Its source contacts sit below and under the rail, whose Metal1 covers them, and its drain contacts below the rail, where their Metal1 stays 0.18 (M1.b) below it. Where a drain must be joined above the rail, its contacts start M1.b and M1.c1 above the rail (the lowest Activ edge for them is 4.16), and Metal1 over the fingers runs on the tracks from 4.62 to 5.88. The track at 4.20 lies 0.12 from the rail, inside M1.b. Gate poly runs straight from the n strip through the p strip into the upper zone, where it is contacted 0.14 (Cnt.e) above the highest P+ Activ, at y = 6.26, and pinned on the tracks at 6.30 and 6.72. A landing on the track at 7.14 breaks M1.b against the upper VSS rail.

Budget
------

tests/test_template.py checks four inequalities for every planned cell (INV_X1, AOI221_X1, AOI221_SPLIT_X1, AOI221_NAND_X1, AOI221_HARD_X1 and BUF_X2) at the mu of tech/mu.toml, and that every device and finger lies between 0.30 and 10 um. The planned devices come from hitox.plan, which sizes each device as kn·u or mu·kp·u. The single-stage cells plan every device as one finger. AOI221_NAND_X1 and AOI221_HARD_X1 are drawn, so their devices and fingers are taken from their recipes (doc/cells.rst).

=============================  ===================  ==============================================
Inequality                     Zone                 Limit at the committed frame
=============================  ===================  ==============================================
plain n zone holds 2u          0.90                 holds up to 3u unfolded
plain p zone holds 3·mu·u      3.32                 mu = 3.69 (3.320) fits, 3.695 (3.325) does not
in one finger
upper edge keeps NW.b1 to      2 × (7.56 − 6.66)    6.66 holds (1.80), 6.665 fails (1.79)
the flipped row's band         = 1.80
guarded n zone holds one       0.31                 lower edge 2.09 or more
0.30 finger
guarded p zone holds the       2.15                 drain-contact clearance needs a lower edge of
drawn fingers, its drain                            2.12 or less
contacts clear of the rail
=============================  ===================  ==============================================

Rows alternate upright and flipped, in OpenROAD and in sign-off's abutment array, so two rows meet along their upper VSS rail with their bands 2 × (7.56 − 6.66) = 1.80 apart. In the abutment array each row's well is tied to a VDD rail of its own, which the kit's deck reads as another net, so NW.b1 (1.80 between wells of different nets) sets the upper edge. It is tighter than NW.f1 to the ptap of a TAP under the upper rail, which would allow 6.79.

The guarded zones are built up as follows. A horizontal ptap ring segment costs 0.15 of Activ, 0.03 of pSD (pSD.c1), 0.40 of space to the NFET gate (pSD.j1) and 0.62 to the NWell (NW.f1). The nMOS gate contact sits between the channel and that segment, 0.14 from each (Cnt.e), so the channel must end 0.44 below the segment. On the other side, the ptap under the shared VSS rail is the ring's lower segment, and every cell already keeps its gates 0.40 clear of it. An ntap segment costs 0.62 to the NWell edge (NW.e1), 0.15 of Activ and a 0.03 cut of pSD (pSD.d1). P+ Activ then starts 0.18 further in (pSD.c), so the lowest drain contact spans y = 3.15 to 3.31 and its Metal1, with its 0.05 end cap (M1.c1), ends at 3.36, which is 0.20 below the VDD rail. The pMOS gate contact sits below the channel, 0.14 from the ring and from the channel, and the drain diffusion that reaches below the channel stands 0.07 from the poly (Gat.d). The two limits meet for a lower edge between 2.09 and 2.12, and 2.10 was taken. The guarded p zone runs from 3.31 to 5.46, 0.62 + 0.15 + 0.03 + 0.40 below the upper edge.

First frame
-----------

The first frame was symmetric about the VDD rail, with the band from 2.10 to 5.46 (3.78 ± 1.68). Its p zone of 2.12 held a pull-up of a stack of three (3.08 at the measured mu) only as two fingers of 1.54, so every single-stage AOI221 drew ten gate columns for five inputs, and the 2.7 above the p zone held nothing but gate contacts and pins. AOI221_X1 took 20 sites (72.6 um2) and AOI221_SPLIT_X1 19, where they now take 11 and 12 (doc/cells.rst). The guarded p zone was 0.95, so AOI221_HARD_X1 drew four fingers of 0.77 a pull-up in 41 sites. The band now rises by 1.20 and the lower edge, the n zone, the rails and the site are unchanged. A first raise to 6.79, the NW.f1 limit, fails sign-off's abutment check on NW.b1 at y = 7.56 and puts INV_X1's pin and gate contact against the upper rail, and an edge at 6.67 still fails NW.b1 (design-review row R5.3, reproduced on INV_X1, TAP and FILL1 in scratch copies of the project).

The first plan before it had a half height of 1.55 (2.23 to 5.33). Its n zone held a guarded finger, but the lowest drain contact inside the n+ ring left 0.07 of Metal1 space below the VDD rail, and a Metal1-only cell has no other way out. The budget test holds that frame as a failing case, and the sign-off fault first_plan_well plants it in a copy of the project and checks that the test catches it.

Guarded cell
------------

AOI221_HARD_X1 (doc/cells.rst) is drawn on this frame with both rings, and sign-off's drc judges it with the kit's KLayout deck like every other cell. Its ptap ring has the VSS rail's ptap as its lower side, its ntap ring has contacts on its sides and the pSD cut, both gate contacts sit between channel and ring, and the lowest drain contacts inside the n+ ring keep their Metal1 0.185 below the VDD rail. A guarded slice with one finger of each kind stood in for the cell until it was drawn, and it was retired once sign-off's drc passed on the cell.

Two points of the plan did not survive the slice, and the cell keeps both fixes. A pSD strip outside the n+ ring along a 0.15 um segment stands 0.21 from the pSD inside the ring, less than pSD.b (0.31), so pSD outside the ring is drawn only at the cell's sides. The pSD over a 0.15 um ptap segment is 0.21 wide, less than pSD.a (0.31), so it is widened away from the nMOS, towards the NWell, where nothing limits it. The drawn cell added a third. The ntap ring's upper segment lay more than 6 um from a contact (LU.d), so it is widened to a contact at two ties. On the raised band the segment lies at y = 5.89 to 6.04, across the cell's wiring levels, so each tie's Metal1 is a pad of its own, capped sideways and lengthened to M1.d, and the ring's diffusion joins it to the contacted sides, whose Metal1 crosses the VDD rail.

Pins
----

Pins are drawn on Metal1 over the track grid. Every signal pin must hold at least one crossing of a Metal1 track and a Metal2 track at which a Via1 (0.19 um, V1.a) fits with 0.01 um of Metal1 round it (V1.c) and 0.05 um on two opposite sides (V1.c1). hitox.access finds these crossings on the Metal1 rectangles of each pin, and tests/test_access.py requires one for every signal pin of the committed LEF. The signal pins are taken from the cell's recipe, so a pin that the LEF lacks, holds on another layer only, or adds beyond the recipe fails.
