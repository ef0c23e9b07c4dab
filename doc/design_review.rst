Design review
=============

This table follows every fault that was found in the plan before or while it was built, with the test or run that now covers it. Rows 1 to 8 are the findings of the first review of the plan. Row R2.1 is a case from a second reading of the plan. Rows S1 and S2 were found when a guarded-ring slice was run through the kit's DRC deck before AOI221_HARD_X1 was drawn, row O1 by the ordering tool, and row C1 by the characteriser's test of an AOI221_X1 arc. Rows C2 and B1 came from the built project (an own deck on the extracted AOI221_X1 and the two-core CI run), rows R3.1 to R3.5 from a third review of the plan, row H1 from sign-off's drc of the drawn AOI221_HARD_X1, rows S4.1 and R4.2 from runs of a fourth review against transients at a 0.25 ps step, row N1 from the survey of AOI221_NAND_X1's arcs against such transients, rows R5.1 and R5.3 from a fifth review of the built library and of the plan as changed by it, and row L1 from a reading of the shipped Liberty between grid points.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - gmin and abstol of 1e-18 in the [spice] section reach every sign-off simulation, so transients abort with 'Timestep too small' and most leakage vectors fall back to a transient operating point far too high.
     - high
     - signoff/hitox33.toml has no [spice] section. Leakage is taken from DC operating points at default tolerances.
     - Sign-off's arcs check, which simulates every arc under the configuration's own [spice] section, and tests/test_char.py (INV_X1's leakage states are equal to 0.1% at the default tolerances and at an abstol and gmin of 1e-18 in DC). tests/test_char_built.py runs AOI221_X1's A arc with B high over the whole grid at tt with no aborted run (test_aoi221_arc_runs_its_whole_grid).
   * - 2
     - An aborted transient leaves one time point at 3.3 V, which reads as 'no upset', so the critical-charge bisection climbs to the top of its range.
     - high
     - A run counts only with exit status 0, no error or 'Timestep too small' in its log and its last time point at the stop time. hitox.spice enforces this for every ngspice run of the project.
     - tests/test_spice.py (an aborted transient, a short last time point, a non-zero exit and a failed measurement each raise) and tests/test_char.py (a transient aborted by a 1 ps step limit under tight tolerances stops the characteriser). The critical-charge bench and its own aborted-run test are not built yet (plan:review:aborted_qcrit).
   * - 3
     - With the NWell band at 3.78 ± 2.05 um no legal nMOS fits inside the guard rings of AOI221_HARD_X1, and straight poly from n to p crosses the ring segments.
     - high
     - Frame sized from the hardest cell, with separate poly bars inside each ring, joined on Metal2 (row R3.1). The band's lower edge is 2.10 (row R2.1) and its upper edge 6.66 (row R5.3).
     - tests/test_template.py (test_first_plan_well_leaves_no_ringed_nmos and the ring budget cases), sign-off's drc and lvs of the drawn AOI221_HARD_X1, and tests/test_aoi221_hard.py (each ring closed round its devices, every gate a straight bar inside one ring, fingers of 0.30 and 0.77 inside their zones).
   * - 4
     - Halving E for AOI221_SPLIT_X1 gives nMOS halves below the 0.30 um model range, where ngspice gives no warning.
     - medium
     - Every device and finger is 0.30 to 10 um. The pull-down halves of E are 0.30 um each.
     - tests/test_template.py (0.29, 0.295 and 10.01 um fail, 0.30 and 10.0 um pass, and the planned E halves are 0.30 um). The E pin's capacitance rise is reported with AOI221_SPLIT_X1.
   * - 5
     - In the free mode AOI221 has no break with E in the middle of the pull-up chain, so AOI221_X1 would lose its break and the split would be credited with the move's gain.
     - medium
     - The ordering mode is an explicit input of every recipe.
     - tests/test_euler.py: the chapter's mode keeps one break for AOI221 in every order, split or not, unfolded, folded by two and with the first frame's folding of AOI221_X1 (test_first_frame_aoi221_x1_folding_has_exactly_one_break), while the free mode has none. tests/test_aoi221.py reads the drawn AOI221_X1, now unfolded, and finds exactly one break, in the p strip between its second and third columns where the tool puts it, and ``MODE = "chapter"`` stands in the recipe.
   * - 6
     - The equal-delay pMOS width depends on the input edge, and the first frame had 0.01 um of margin in the p zone.
     - medium
     - mu is measured in a chain of five inverters, each loaded by four copies. The measured mu is 3.422 at tt (doc/mu.rst), above the 2.6 that the plan expected, and the frame holds the pull-up of a stack of three in one finger up to mu = 3.69 (row R5.1).
     - The mu bench in sign-off (row mu_within_frame at both corners), tests/test_mu.py, and tests/test_template.py (test_plain_p_zone_limit_on_mu at 3.69 and 3.695).
   * - 7
     - filler_placement fails with DPL-0002 on the CoreSite rows that ``-additional_sites`` keeps, and tapcell's checkerboard leaves a pMOS 39.8 um from its tie.
     - high
     - CoreSite rows deleted after pdngen, and TAPs placed by the flow in every double row at most 38 um apart. Sign-off's routed check runs the kit's LU.a and LU.b on the block (doc/block.rst, section Latch-up, from its logs). hitox.ties stands in on the routed GDS only for what the kit's LU.b does not judge, which is the distance from every portion of an N+ strip to a ptap.
     - The routed block in CI (doc/block.rst): the flow places a TAP at both ends of every double row, tests/test_block_built.py holds the rows to that and to 38 um, sign-off's DRC of the block runs the kit's LU.a and LU.b with no error, and ``make ties`` measures every portion of N+ Activ against its ptap (hitox.ties, tests/test_ties.py with devices at 19.9 and 20.1 um in x and in y, and a layout with no N+ Activ outside NWell, which fails), because the kit's LU.b flags only a shape that no grown ptap touches (pending row plan:tool:lu_b).
   * - 8
     - Node spacing as the least distance between drain diffusions of different nets always equals the gate length, so it cannot show the hardened layout.
     - medium
     - Spacing is measured across field oxide or a break, and pairs facing each other across one channel are listed apart.
     - hitox.spacing and tests/test_spacing.py (a pair across one gate is left out and listed apart, one off the channel is counted, the least of two pairs in both orders, missing, garbled and unlabelled layouts fail), and its figures from the built GDS: 0.975 for AOI221_X1 on the raised band (0.21 on the first frame) and 0.95 for AOI221_HARD_X1, still drawn for the first frame, which is below AOI221_X1 now and held as a listed miss (doc/cells.rst, pending row plan:review:hard_drain_spacing). The study's table of every variant is not built yet (plan:study:node_spacing).
   * - R2.1
     - With the band at 3.78 ± 1.55 um, the lowest drain contact of a pull-up inside the n+ ring has its Metal1 0.07 um below the VDD rail, where M1.b needs 0.18, and a Metal1-only cell has no other way out. The budget test passed, because it only asked whether a 0.30 um finger fits.
     - high
     - The ring inequality now includes the drain contact's Metal1 clearance from the VDD rail and the gate contacts' clearance from each ring (Cnt.e). They hold together only for a lower edge of 2.09 to 2.12 um, and 2.10 was taken (doc/template.rst).
     - tests/test_template.py (a lower edge of 2.13 fails and 2.12 passes on the rail clearance, 2.09 passes and 2.08 fails on the guarded n zone, the first plan's 2.23 fails), the sign-off fault first_plan_well, which plants the first plan's band of 2.23 to 5.33 in a copy and must be caught by the budget test, and sign-off's drc of the drawn AOI221_HARD_X1, whose Y drain contacts below the channel keep their Metal1 0.185 below the VDD rail. Before the cell was drawn, a guarded slice drawn at 1.55 failed the kit's deck on M1.b and pSD.i1.
   * - S1
     - A pSD strip outside the n+ ring along a 0.15 um segment stands 0.21 um from the pSD inside the ring, less than pSD.b (0.31 um).
     - medium
     - Outside the n+ ring, pSD is drawn only at the cell's sides, where a neighbour's P+ Activ needs it.
     - Sign-off's drc of AOI221_HARD_X1, which draws the fix (no violation). The guarded slice that first showed the case is retired.
   * - S2
     - The pSD over a 0.15 um ptap ring segment, with 0.03 um on each side, is 0.21 um wide, less than pSD.a (0.31 um).
     - medium
     - The segment's pSD is widened away from the nMOS, towards the NWell, where no rule limits it.
     - Sign-off's drc of AOI221_HARD_X1, which draws the fix (no violation). The guarded slice that first showed the case is retired.
   * - R3.1
     - AOI221_HARD_X1 cannot be wired in Metal1 alone. The guarded n zone holds one 0.30 um finger a column, so n1 needs two or more diffusion columns with an A or B gate between them, the strip cannot be raised to free a strap beneath it, and round the band between the strips the terminals of n1 and gate A alternate, so their paths must cross.
     - high
     - The cell joins its gate bars and the nets that cross them on Metal2, declared with its Via1 as obstructions in its LEF, and doc/cells.rst lists the runs and the 20 Metal2 tracks they take from the router. Y's drain between the A bars and the four p1 drains right of the p strip's break reach their wires on Metal2 too.
     - Sign-off's drc, lvs, lef and routed checks of the drawn AOI221_HARD_X1 (the block holds u_vote_hard), and tests/test_aoi221_hard.py (the LEF declares one obstruction for each Metal2 run, and every signal pin keeps a Via1 access point clear of them).
   * - R3.5
     - In the guarded p zone a shared drain contact lies below the channel in Activ beside the poly bars. At a 0.78 um pitch the Activ between bars is 0.24 um wide after Gat.d, where a contact with its Cnt.c enclosure needs 0.30.
     - medium
     - Shared drain columns stand at 0.84 um, below the channel for Y and above it for p1 and p2, and sources under the rail at 0.78 um. The width budget of doc/cells.rst carries the 0.90 um that this costs over 15 drains.
     - Sign-off's drc of the drawn AOI221_HARD_X1, and tests/test_aoi221_hard.py (every shared drain step is 0.84 and every source step without an n node 0.78).
   * - H1
     - The ntap ring of AOI221_HARD_X1, contacted on its sides only, left the middle of its upper segment about 9 um from a contact, where the kit's LU.d allows 6 um. A 0.15 um segment cannot hold a contact.
     - medium
     - The upper segment widens downward to 0.30 um at two ties, above a VDD source and above a Y drain, where no drain reaches above the channel, each with a contact and Metal1 to the VDD rail.
     - Sign-off's drc of AOI221_HARD_X1 (the kit's maximal deck runs LU.d, no violation), and the recipe, which stops if a tie stands above a drain that reaches above the channel.
   * - O1
     - The plan holds that in the folded AOI221 an unsplit E in the middle of the pull-up chain leaves a pull-down column empty in mid-row, so that only the split removes the break. In the free mode the search finds A, B, B, A, E, D, C, C, D, E with no break, because one of E's two pull-up fingers can close the p strip at the row's end, where the E column without a pull-down finger stands.
     - medium
     - Moving E to the middle of the pull-up chain removes the break, and the split removes none by itself. AOI221_SPLIT_X1 is built as step 4 asks, and what its second pull-down finger adds is measured against the derived point with E moved and whole (row R3.2).
     - The break table of doc/ordering.rst (eight counts, E whole and split, unfolded and with the cells' folding, in both modes), held by test_break_table of tests/test_euler.py. tests/test_aoi221_split.py finds no break in either strip of the drawn AOI221_SPLIT_X1.
   * - C1
     - A characteriser transient whose flat stretch after a breakpoint ended on a whole number of step limits ended with a last step of a few ulps, which ngspice reports as 'Timestep too small'. The run checks failed such runs, so no figure was taken from one, but whether it happened depended on the unit load's last digits. The stop times of the original finding name no run, and the deck of commit 694ef3e did not abort at any of 41 stop times from 5.600 to 5.640 ns with a limit of exactly 2 ps (doc/characterisation.rst).
     - medium
     - The step limit is a whole number of picoseconds (2 to 20 ps) and 1 fs, and every window end is moved on by 1 ps while its stretch lies on a whole number of steps.
     - tests/test_char.py (no window of the grid ends on a whole number of steps, for four unit loads) and tests/test_char_built.py (test_aoi221_arc_runs_its_whole_grid).
   * - C2
     - In each grid transient the falling input edge came 1.37 ns after the rising one, before the inner pull-up nodes of a series stack had settled. AOI221_X1's B to Y rise with A high was 158.1 ps at tt in the Liberty of commit 11714f3, against 160.4 ps after a 10 ns hold and 163.4 ps from the operating point (doc/characterisation.rst, runs of commit 694ef3e).
     - medium
     - Each measured edge starts from the settled state of its pre-edge vector, which row R3.4 sets as its DC operating point.
     - tests/test_char.py (test_inner_nodes_start_at_the_operating_point_of_the_vector_before_the_edge) and tests/test_char_built.py (test_rise_from_the_operating_point_matches_a_deck_written_apart, at tt and ss).
   * - B1
     - The CI estimate assumed 0.15 s a transient, where the extracted AOI221_X1 costs 0.72 core-seconds, so the four variants on the 7 by 7 grid needed about 62 minutes on two cores.
     - high
     - The 5 by 5 grid before the next variant, then the step limit and window lengths at a measured accuracy cost.
     - doc/ci_budget.rst (the two-core run of this change) and doc/characterisation.rst (section Step limit and windows).
   * - R3.3
     - The CI estimate treated AOI221_HARD_X1 like AOI221_X1 and every variant as five drain nodes, which left about three minutes of the 60.
     - medium
     - Levers before the variants: the 5 by 5 grid, one transient an edge at no more cost than the two-edge runs, the step limit at a measured cost, and a critical-charge search that bisects later vectors inside [0, least so far]. Each variant re-estimates from its own netlist.
     - doc/ci_budget.rst. The grid, the one-edge transients and the step limit are taken. The critical-charge search is not built yet (pending row plan:bench:qcrit).
   * - R3.4
     - No finite hold gives the settled state. A pull-up node pulled low only through pMOS stalls near the threshold and decays over microseconds, so a 10 ns hold is itself optimistic.
     - medium
     - Every measured edge starts from the DC operating point of its pre-edge vector, one transient an edge.
     - tests/test_char.py (the inner nodes at the first time point equal the operating point) and tests/test_char_built.py (B to Y rise with A high at tt and ss and A to Y rise with B high at tt within 0.5% of an own deck started the same way, and at least 1% slower than after a 10 ns hold).
   * - R3.2
     - Comparing only AOI221_X1 and AOI221_SPLIT_X1 credits the move of E to the split. With E in the middle, E's fall delay grows because C‖D keep p2 and its pull-up diffusions on Y, while the second pull-down finger shortens it, so the two effects pull in opposite directions.
     - high
     - A third point, E moved and whole, is derived from AOI221_SPLIT_X1's extracted netlist by removing the second of E's two pull-down halves. The move is read as that point against AOI221_X1 and the split as AOI221_SPLIT_X1 against that point.
     - hitox.study and tests/test_study.py (the derivation removes the later half and keeps every other line, and fails with no half, one, three, unequal halves or a garbled netlist), tests/test_study_built.py (the one-point runs reproduce AOI221_X1's Liberty, and the derived point's E fall agrees with an own deck within 1%), and doc/split_gain.rst, whose figures doc/cells.rst reads. At tt the move lengthens E's fall delay from 204.6 to 319.7 ps and the split shortens it to 165.5 ps (``python -m hitox.study gain`` on the sources of commit 67c3a17; 205.0, 354.0 and 182.3 ps on the first frame). The critical charge of Y with E holding it low is not measured yet (pending row plan:study:qcrit_e_holds_y_low).
   * - S4.1
     - Against every transient at a 0.25 ps step, the step limit of a tenth of the ramp or 4 ps a unit load, with ngspice's default tolerances, was 0.71% off in transition (AOI221_X1's E with the other inputs low, input fall, 0.4 ns, four loads) and 0.82% in supply charge at tt (1.12% at ss), beyond the characteriser's goals of 0.5% and 1%. ngspice's default chgtol of 1e-14 C is larger than any charge in these cells.
     - medium
     - The step limit follows the load alone, 3 ps a unit load from 2 to 20 ps, with ``.options trtol=1 chgtol=1e-18``. The worst figures were 0.43, 0.76 and 0.63 of the delay, transition and energy goals on the first frame and are 0.30, 0.68 and 0.64 on the raised band (doc/characterisation.rst, section Step control and windows), at 0.77 to 0.80 of the earlier rule's time.
     - tests/test_step_built.py (test_worst_point_meets_the_accuracy_goal, the worst grid points of AOI221_X1's B and E arcs and INV_X1's A arc at both corners against a deck written apart at 0.25 ps, in CI) and its survey of every grid point, and tests/test_char.py (test_step_limit_follows_the_load_within_its_bounds and test_every_arc_transient_runs_with_the_tight_charge_tolerance).
   * - R4.2
     - A relative energy goal cannot hold where the energy is near zero. An output-fall edge of INV_X1 draws a fraction of a femtocoulomb of net supply charge, so a few attocoulombs of step error is several percent of it.
     - low
     - The energy goal is 1% or 0.01 fC of supply charge, whichever is larger, and INV_X1 is in the step test.
     - tests/test_step_built.py (test_energy_goal_takes_the_larger_of_one_percent_and_the_floor, and INV_X1's worst energy point, 0.4 ns and sixteen loads with the output falling, at 0.55 of its goal at tt). BUF_X2 joins the step test when it is built (pending row plan:cell:BUF_X2).
   * - N1
     - The survey of AOI221_NAND_X1 against 0.25 ps runs missed the characteriser's goals with the rules set on the single-stage cells: 1.76 times the transition goal at 0.025 ns and two loads (rising output, tt), because its output inverter of 2.7 INV_X1 makes the output's time constant 2.7 times shorter, and 3.7 times the energy goal at one load, because its inner stages are still charging when a rising Y comes within 0.5% of VDD.
     - medium
     - The step limit is 3 ps a load over the output's drive (``DRIVE`` in the recipe), and a cell whose recipe sets ``INNER_STAGES`` runs every window whole. The worst figures are 0.12, 0.55 and 0.04 of the delay, transition and energy goals (doc/characterisation.rst, section Staged cells), for 1.6 times the characterisation time of AOI221_NAND_X1.
     - tests/test_step_built.py (AOI221_NAND_X1's four worst transitions and the two points where the first rules missed most, in CI) and its survey, and tests/test_char.py and tests/test_char_limits.py (the step limit over the drive, whole windows and the DRIVE range).
   * - R5.1
     - The first frame, symmetric about the VDD rail (2.10 to 5.46), left a p zone of 2.12, so each 3.08 um pull-up of a stack of three took two fingers and the single-stage AOI221 cells drew ten gate columns for five inputs, with the 2.7 um above the p zone holding only gate contacts and pins. AOI221_X1 was 72.6 um2, and at the fifth review's load 1.70 times the area times worst delay of the public thick-oxide port of the kit's a221oi_1, which draws its pull-ups as one finger on a 7.14 um row (41.1 um2).
     - high
     - The NWell band keeps its lower edge at 2.10 and rises to 6.66 (row R5.3). The p zone is 3.32 um, every single-stage pull-up is one finger up to mu = 3.69, and the guarded p zone gains 1.20 um, to 2.15. AOI221_X1 is 11 sites (39.9 um2) and AOI221_SPLIT_X1 12 (43.5 um2), against 20 and 19 on the first frame (doc/cells.rst).
     - tests/test_template.py (test_plain_p_zone_holds_a_stack_of_three_in_one_finger, and test_plain_p_zone_limit_on_mu: mu = 3.69 fits and 3.695, one 5 nm step of finger width past the zone, fails), tests/test_aoi221.py and tests/test_aoi221_split.py (every device one finger, widths of 11 and 12 sites, every pull-up across the VDD rail), and sign-off's drc, lvs and abutment of every cell on the new frame. AOI221_HARD_X1 and AOI221_NAND_X1 are still drawn with their first fingers, and their redraw is the next issue.
   * - R5.3
     - A first raise of the band to 6.79, the NW.f1 limit to the ptap under the upper VSS rail, fails because rows alternate upright and flipped in OpenROAD and in sign-off's abutment array, so two rows meet along their upper rail with bands 1.54 um apart, and in the abutment array each row's well hangs on a VDD rail of its own, another net to the kit's deck. Sign-off's abutment check of INV_X1, TAP and FILL1 drawn at 6.79 and at 6.67 reported NW.b1 (1.80 um) at y = 7.56, and at 6.79 INV_X1's pin on the track at 7.14 broke M1.b and Cnt.h.
     - high
     - The upper edge is 7.56 − 1.80/2 = 6.66: p zone 3.32 um, guarded gain 1.20 um, pin tracks 6.30 and 6.72 above the gate contacts, and Metal1 over the fingers on 4.62 to 5.88.
     - tests/test_template.py (test_upper_edge_keeps_nw_b1_at_limit at 6.66, test_upper_edge_one_step_past_nw_b1_fails at 6.665, and test_first_fix_edge_fails_nw_b1 at 6.79), and sign-off's abutment check of every cell at 6.66. Scratch copies of the working tree with INV_X1, TAP and FILL1 drawn at 6.67 and at 6.79 failed sign-off's abutment check on NW.b1 at y = 7.56, and at 6.79 its drc also failed INV_X1 on M1.b, Cnt.h and M1.c at the gate contact and pin, as the review found.
   * - L1
     - Slews stepping by four (0.1, 0.4, 1.6 ns) left interpolated delays up to 7% below simulation near 0.8 ns.
     - high
     - Slews step by two, 0.025 to 1.6 ns.
     - tests/test_between_slews_built.py and its survey.
