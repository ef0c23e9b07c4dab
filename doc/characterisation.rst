Characterisation
================

Every cell with logic is characterised from the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's .spiceinit and cornerMOShv.lib, at two corners. The characteriser is ``hitox/char.py``. It writes one Liberty file a corner, and the Verilog view takes its specify delays from the typical one. Sign-off's liberty, arcs and logic checks simulate the same netlists again and compare.

.. list-table::
   :header-rows: 1
   :widths: 16 20 40

   * - Corner
     - Models
     - Liberty
   * - tt
     - ``mos_tt``, 3.3 V, 25 C
     - lib/hitox33_tt_3p30V_25C.lib
   * - ss
     - ``mos_ss``, 3.0 V, 125 C
     - lib/hitox33_ss_3p00V_125C.lib

Conventions
-----------

The Liberty header states these conventions, and sign-off's arcs check simulates with them.

.. list-table::
   :header-rows: 1
   :widths: 20 50

   * - Item
     - Value
   * - Units
     - ns, pF, V, uA, pW for leakage, pJ (V times pF) for energy
   * - Delay
     - 50% of the input to 50% of the output
   * - Slew
     - 20% to 80%, divided by ``slew_derate_from_library`` (0.6), so the table holds full-swing times
   * - Input waveform
     - straight ramp from rail to rail, its duration equal to the table's slew
   * - Slews
     - 0.025, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns, each twice the one before
   * - Loads
     - 1, 2, 4, 8 and 16 unit loads, ideal capacitors
   * - Unit load
     - INV_X1's input charge over swing at tt on a 0.1 ns ramp with its output unloaded
   * - Edge history
     - every measured edge starts from the DC operating point of the input vector before it
   * - Side states
     - one timing group for each side state that lets the pin switch the output, with its ``when`` and ``sdf_cond``, and a default group holding the slowest state at every grid point; a pin with one such state gets one group without ``when``
   * - Pin capacitance
     - charge drawn from the input source over the swing, on each edge, at 0.1 ns and four unit loads; the greatest over side states, ``capacitance`` being the mean of rise and fall
   * - Leakage
     - VDD times the supply current in a DC operating point at ngspice's default tolerances, for every input vector as a ``when`` state; ``cell_leakage_power`` is their mean
   * - Energy
     - supply energy over each edge's window, less the leakage of the state after the edge and, where the output rises, the load's charge at the window's end times VDD; the mean over side states, as ``internal_power`` of the output pin

0.1 ns and four unit loads are grid points, because the specify blocks, the datasheets and the comparison read there. Adjacent slews differ by a factor of two, because delay bends with input slew, and across a step of four the straight line that a timing tool draws between two grid points falls more than 5% below the transistors (section Interpolation between grid points). Physical-only cells (TAP, FILL1) appear with their area only.

Runs
----

For each cell and corner, one ngspice process computes every input vector's operating point, and one process for each arc (a pin and a side state) runs the whole 7 by 5 grid. Each grid point takes two transients, one for each input edge. A transient begins at the DC operating point of the vector before its edge (no ``uic``), holds the input for 20 ps and then ramps it. Between transients the process changes the slew, load and edge direction with ``alterparam`` and ``reset``.

Inner nodes of a series stack keep the charge of an earlier edge for a long time. A pull-up node that only pMOS devices pull low stalls near their threshold and then decays over microseconds, so an edge measured shortly after another one starts from a state that slow-control inputs, which sit still for seconds, never leave. Starting from the operating point gives the settled state that the tables must hold.

Each edge's window is the ramp plus 5 times 25 kOhm times the load, at least 1 ns or the recipe's ``SETTLE`` (1 to 10 ns), and the output must be within 2% of its rail at the end. A rising output's transient ends earlier, at the first time point after the ramp at which the output lies within 0.5% of VDD (ngspice's ``stop when``), and its energy then takes off the load's charge as delivered by that time. A falling output runs its whole window, because the inner nodes of its stack go on drawing supply charge after it arrives (section Step control and windows). So does every output of a cell whose recipe sets ``INNER_STAGES``, because its inner stages go on charging their nodes after Y has arrived. The step limit of each transient is 3 ps a unit load for each INV_X1 of the output's drive (``DRIVE`` in the recipe, 1 unless set), in whole picoseconds from 2 to 20 ps, plus 1 fs, with ``.options trtol=1 chgtol=1e-18``. The ramp needs no term of its own, because ngspice breaks at its corners. A pool of worker processes, one a core that the process may use (``--jobs``), runs the processes, and every ngspice run has one thread.

A run counts only if ngspice exits with status 0, its log holds no error and no 'Timestep too small', every measurement succeeds, and each transient's last time point equals its stop time. A rising output's transient may instead end after its ramp and before its stop time, but only where the log shows its stop condition met and the output lies within 0.5% of VDD, and the number of transients that end early must equal the number of stop conditions met. Anything else stops the characteriser with the run folder named. Every delay and slew must be positive. The leakage run also checks that the output in every vector is the value the cell's function gives, within 2% of VDD.

.. list-table:: Transients a corner
   :header-rows: 1
   :widths: 24 10 24

   * - Cell
     - Arcs
     - Transients, 7 by 5, one an edge
   * - INV_X1
     - 1
     - 70
   * - each AOI221 variant
     - 21
     - 1470
   * - unit load (INV_X1)
     - 1
     - 2

TIEL has no arc, and its leakage is one operating point. doc/ci_budget.rst gives the characterisation time of the library and of each cell.

``make liberty`` extracts the cells, runs both corners into build/lib and writes build/verilog/hitox33.v. ``make update-views`` copies them over lib/ and verilog/, and sign-off's rebuilt check holds the committed files to the built ones within 1% or 0.5 ps.

Verilog specify delays
----------------------

``python -m hitox.views.verilog --liberty LIB`` reads the typical Liberty with liberty-parser. Each timing group becomes one specify path, with the cell_rise and cell_fall values at the grid point nearest a 0.1 ns slew and a load of four INV_X1 inputs (4 times INV_X1's pin A capacitance), in log scale. A group with a ``when`` becomes an ``if`` path and the default group ``ifnone``. A cell with an input and a function but no timing group in the Liberty is an error.

Results
-------

The figures below are read from the Liberty files that ``make liberty`` wrote on the sources of commit 5572585 (unit load 2.895 fF), which that commit also committed.

.. list-table:: INV_X1 at 0.1 ns and four unit loads
   :header-rows: 1
   :widths: 28 14 14 14 14

   * - Figure
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - delay (ps)
     - 110.7
     - 149.5
     - 162.2
     - 212.4
   * - output slew (ps)
     - 203.9
     - 274.4
     - 323.8
     - 405.1

INV_X1's pin A has 2.895 fF at tt and 2.803 fF at ss. Its leakage is 0.152 pW with A low and 0.523 pW with A high at tt, and 13.6 and 66.3 pW at ss. With a ramp input the pull-down of INV_X1 is 35% slower than its pull-up at the nominal point, while in the FO4 chain that sets mu (doc/mu.rst) the extracted INV_X1 of commit 5572585 rises 6.2% faster than it falls (``python -m hitox.mu --netlist build/extracted/INV_X1.spice``), because the chain's real input edges load the two devices differently from a ramp.

Each AOI221 variant has 21 arcs a corner: three side states for each of A to D and nine for E, each with its ``when``, and a default arc a pin that holds the slowest state at every grid point. The leakage covers all 32 input vectors. The figures at the nominal point are in the datasheets (doc/datasheets), which also set A against B and C against D for the latest-input rule.

Because every edge starts from the operating point, a rise of AOI221_X1 through its pull-up stack is slower than the same edge shortly after an earlier one. ``tests/test_char_built.py`` (test_rise_from_the_operating_point_matches_a_deck_written_apart) compares three rises at 0.1 ns and four unit loads with an own deck from the operating point and with the same deck after a 10 ns hold, on the Liberty of commit 5572585.

.. list-table:: AOI221_X1 rise delay at 0.1 ns and four unit loads (ps)
   :header-rows: 1
   :widths: 26 18 18 18

   * - Arc
     - Liberty
     - Own deck, from the operating point
     - Own deck, 10 ns hold
   * - A to Y, B high, tt
     - 159.2
     - 159.1
     - 156.2
   * - B to Y, A high, tt
     - 165.7
     - 165.6
     - 162.8
   * - B to Y, A high, ss
     - 246.9
     - 246.8
     - 243.5

At the operating point p1 lies at 0.904 V in the schematic (``tests/test_char.py``). After a 10 ns hold p1 and p2 are still well above it, so the same rise comes out 1.3 to 1.8% faster.

Interpolation between grid points
---------------------------------

A timing tool reads between grid points by bilinear interpolation, and ``hitox.liberty.interpolate`` reads a table the same way. The specification bounds every reading inside a table's index to 5% or 2 ps of a new simulation, so the slews step by a factor of two. ``tests/test_between_slews_built.py`` (test_shipped_tables_hold_between_slews, in CI) reads the shipped Liberty of each corner at the geometric midpoint of every pair of adjacent slews, at one unit load, for INV_X1's A arc and AOI221_X1's E arc with A and C high. It compares each delay and transition with the characteriser's own run at that point, against 5% of the simulation or 2 ps, whichever is larger.

.. list-table:: Worst reading of each case, as a share of the bound (table against simulation)
   :header-rows: 1
   :widths: 24 8 34 34

   * - Arc
     - Corner
     - Slews 0.025, 0.05, 0.1, 0.4, 1.6 ns (commit bd57102)
     - Slews by two (commit 5572585)
   * - INV_X1 A
     - tt
     - 1.22, rise at 0.8 ns (100.4 against 106.9 ps)
     - 0.33, rise at 1.131 ns (118.0 against 120.0 ps)
   * - INV_X1 A
     - ss
     - 1.19, rise at 0.8 ns (129.1 against 137.3 ps)
     - 0.36, rise transition at 0.283 ns (142.2 against 144.8 ps)
   * - AOI221_X1 E, A&!B&C&!D
     - tt
     - 1.42, rise at 0.8 ns (126.1 against 135.7 ps)
     - 0.41, rise at 1.131 ns (142.6 against 145.6 ps)
   * - AOI221_X1 E, A&!B&C&!D
     - ss
     - 1.28, rise at 0.8 ns (173.5 against 185.4 ps)
     - 0.52, rise transition at 0.566 ns (309.4 against 317.7 ps)

Every grid point of the former index kept its value to the last printed digit in the rewritten tables, so the Verilog specify delays, the pin capacitances and the leakage are unchanged.

The test's survey (``pytest -m survey -n 6 tests/test_between_slews_built.py``, 26 minutes on six cores, on the Liberty and extracted cells of commit 5572585) reads every side state's table and every pin's default table of INV_X1 and the four AOI221 variants, at every slew midpoint on every load column and at every load midpoint, 54 points a table, and simulates each side state there. The default table is compared with the state whose simulated delay is the greatest at the point, with that state's own transition, as the characteriser builds it. Every side state's table lies inside the bound at both corners, the worst at 0.86 of it (AOI221_X1's E rise with the other inputs low, 1.131 ns and 1.41 unit loads, tt, 4.3% below the simulation).

.. list-table:: Worst side-state reading a cell, as a share of the bound
   :header-rows: 1
   :widths: 22 38 38

   * - Cell
     - tt
     - ss
   * - INV_X1
     - 0.56, rise at 1.131 ns
     - 0.56, rise at 1.131 ns
   * - AOI221_X1
     - 0.86, E rise at 1.131 ns
     - 0.73, E rise transition at 0.283 ns
   * - AOI221_SPLIT_X1
     - 0.83, C rise transition at 0.283 ns
     - 0.59, D rise transition at 0.566 ns
   * - AOI221_NAND_X1
     - 0.20, B fall at 1.131 ns
     - 0.18, E rise at 1.131 ns
   * - AOI221_HARD_X1
     - 0.58, E rise at 1.131 ns
     - 0.52, E rise at 1.131 ns

The default tables miss on their transition at 1.131 ns. AOI221_SPLIT_X1's E fall transition reads 8.2% below the simulated slowest state at tt and one unit load (1.65 of the bound) and 7.9% at ss, AOI221_X1's C and D 6.2% and 5.6% at tt, and AOI221_HARD_X1's D comes within 0.95 of the bound. The cause is not the index. The state with the greatest fall delay of AOI221_SPLIT_X1's E changes from A&!B&!C&!D at 0.8 ns to !A&!B&!C&!D at 1.6 ns, whose delays lie within 1.5% of each other there while their fall transitions lie 16 to 17% apart, so the default transition steps between the two grid points. Every default delay lies inside the bound. test_default_transition_holds_where_the_slowest_state_changes holds the case at tt as a listed miss (signoff/pending, plan:review:default_transition).

test_reading_between_grid_points_matches_a_direct_run reads AOI221_X1's A arc with B high at 0.3 ns and six unit loads, between grid points in both indices, and holds it to a direct run within 2% in delay and 4% in transition. On the Liberty of commit 5572585 the rise delay reads 209.30 ps against 210.39 ps (-0.52%), the fall delay 365.92 against 365.57 ps (+0.09%), the rise transition 309.60 against 306.81 ps (+0.91%) and the fall transition 603.76 against 604.57 ps (-0.13%).

Sign-off's arcs check
---------------------

Sign-off's arcs check simulates one point of each table again under the configuration's own [spice] section, which signoff/hitox33.toml leaves out, so the project keeps no copy of that simulation. In the two-core CI run of commit 5572585 all 929 items passed: 420 delays and 420 slews at slews from 25 to 800 ps, 42 pin capacitances, 37 leakage states and 10 energies. Each delay and slew that it compared with one run of its own lay within 0.25% and 0.63% of the table (INV_X1's fall at ss, 25 ps and eight unit loads, 366.0 ps against 366.9 ps, and AOI221_NAND_X1's E fall slew with the other inputs low at ss, 0.1 ns and one unit load, 95.24 ps against 95.84 ps). Every pin capacitance agreed within 0.11%. The rise plus fall energy, which the table holds as a mean over side states, agreed within 0.1% for INV_X1 and within 0.0% to 15.7% for the AOI221 variants (AOI221_SPLIT_X1 at ss, 57.29 fJ in the table against 67.92 fJ from pin D at 25 ps and one unit load).

Second opinions
---------------

``tests/test_char_built.py`` runs after ``make liberty`` and compares the typical Liberty of the extracted INV_X1 and AOI221_X1 with hand figures and with decks written apart from the characteriser. The oxide thicknesses are the kit's toxo (7.43 nm for sg13_hv_nmos, 6.95 nm for sg13_hv_pmos). The figures are those of commit 5572585.

.. list-table::
   :header-rows: 1
   :widths: 24 34 12 12 18

   * - Figure
     - Second opinion
     - Second
     - Liberty
     - Accepted
   * - INV_X1 pin A capacitance
     - Cox·(Wn·Ln + Wp·Lp) plus the extracted wiring on A
     - 3.571 fF
     - 2.895 fF
     - 0.65 to 1.0 of hand
   * - INV_X1 fall delay, 25 ps, 4 loads
     - 0.69·Rn·(C_load + wiring on Y), Rn = 0.75·VDD/Idsat_n of a 0.30 um nMOS
     - 0.127 ns
     - 0.139 ns
     - 0.83 to 1.33 of hand
   * - INV_X1 rise delay, 25 ps, 4 loads
     - the same with Rp of the 1.025 um pMOS
     - 0.079 ns
     - 0.097 ns
     - 0.83 to 1.33 of hand
   * - AOI221_X1 rise, 0.1 ns, 4 loads: B with A high at tt and ss, A with B high at tt
     - own deck from the same operating point, 1 ps step limit
     - 165.6, 246.8 and 159.1 ps
     - 165.7, 246.9 and 159.2 ps
     - within 0.5%
   * - INV_X1 internal energy, 0.1 ns, 4 loads
     - own deck from the operating point, supply energy over the edge less C·V² on the rising output and the DC leakage of the state after the edge (``tests/test_energy_built.py``)
     - 24.88 fJ rise, -7.64 fJ fall
     - 24.80 fJ, -7.64 fJ
     - within 1 fJ on each edge

The rising and falling edges' energies lie 32.4 fJ apart and half of the load's C·V² is 63 fJ, so a swapped edge, a halved figure or C·V² taken off the wrong edge falls outside the 1 fJ band. The falling output's energy is negative because the supply takes back the charge that the rising input couples onto VDD through the pMOS gate, and the rising output draws it again. Sign-off compares only the sum of the two edges.

The hand capacitance runs high because a channel holds charge only above its threshold. The hand delays run low because the drain junctions are left out. The saturation currents are those of the mu bench (tech/mu.toml). A factor of 2 or an edge compared with the other edge's device falls outside each band.

The unit tests (``tests/test_char.py``, ``tests/test_char_limits.py``, ``tests/test_spice.py`` and ``tests/test_liberty.py``) add these cases:

- an aborted transient (a 1 ps step limit under abstol and gmin of 1e-18) stops the characteriser;
- the inner nodes of the schematic AOI221_X1 at the first time point of an edge equal their operating point;
- an inverter with a weak pull-up gives a rise delay and slew more than three times its fall;
- a cell whose output contradicts its function fails the leakage run, just outside 2% of VDD and not just inside;
- an output 97.9% of the way to its rail fails the settled check and 98.1% passes, on both edges;
- a delay of 0, a negative delay and a slew of 0 fail;
- the leakage of INV_X1's schematic is equal, to 0.1%, at the default tolerances and at an abstol and gmin of 1e-18 in a DC operating point (design-review finding 1);
- the Liberty writer puts unequal rise and fall energies, delays and slews into their own groups and unequal leakage states under their own ``when``, with ``cell_leakage_power`` their mean;
- the default arc takes the slowest state and the pin capacitance the greatest, with the states in both orders.
- the pin capacitance is read at the nominal point of a two-point table, not at its first point;
- the step limit is 3 ps a unit load, 18 ps at six loads and 20 ps from seven, and 2 ps at none, and every arc deck carries ``trtol=1`` and ``chgtol=1e-18``; on an output of 2.7 INV_X1 it is 2 ps at one and two loads and 18 ps at sixteen, and the drive that turns 16 loads from 20 ps to 19 ps lies between 2.46 and 2.47;
- ``on_step`` holds within a thousandth of a whole number of steps and not at 0.0011, and a window end that lies on a whole number of steps from zero (120 ps and 1881 ps at 2.001 ps) is moved on to 2002 ps;
- a stop condition stands only before a rising output's transient and only after its ramp; a rising output that ends early passes 0.49% from VDD and fails 0.51% from it, a falling output that ends early fails, and an early rise takes off the load's charge at its end; a cell with ``INNER_STAGES`` declares no stop condition, and its rising output fails if it ends early; a ``DRIVE`` below 0.5 or above 16 INV_X1, or one that is not a number, fails;
- a rising output's stop condition is written rounded up at six digits, so that with a slew of many digits (0.8·√2 ns) it still lies at or after the ramp's end;
- ``hitox.spice`` accepts a halt only where the deck declares it, the log shows its stop condition met and the transient ends inside its declared span, and fails an early end that no stop condition explains.

Step control and windows
------------------------

The characteriser's goal is 0.5% in delay and transition, and 1% or 0.01 fC of supply charge in energy, whichever is larger, against every transient at a 0.25 ps step limit from the same operating point over the same window (design-review rows S4.1 and R4.2). The floor is needed because an output-fall edge draws almost no net supply charge. The reference deck is written apart from the characteriser's deck builder, in ``tests/test_step_built.py``.

The first table compares the step rule of commit 54bba40, a tenth of the ramp or 4 ps a unit load with ngspice's default tolerances, with the load-only rule that replaced it, for AOI221_X1's B arc (A high), its E arc (the other inputs low) and INV_X1's A arc. Each figure is the greatest deviation over the 25 grid points and both edges. Both rules ran full windows. The figures come from a script that was not committed, which ran the characteriser of commit 77f700d, before its early end of rising outputs, with each rule against reference decks of the same form as the test's, on the extracted cells of commit 54bba40. The time is the arc's CPU time in ngspice, with five runs sharing the eight-core machine.

.. list-table::
   :header-rows: 1
   :widths: 30 18 8 11 11 12 10

   * - Rule
     - Arc
     - Corner
     - Delay
     - Transition
     - Supply charge
     - Time (s)
   * - a tenth of the ramp or 4 ps a unit load, default tolerances
     - AOI221_X1 B
     - tt
     - 0.14%
     - 0.40%
     - 0.33%
     - 10.5
   * - the same
     - AOI221_X1 B
     - ss
     - 0.07%
     - 0.09%
     - 0.21%
     - 10.6
   * - the same
     - AOI221_X1 E
     - tt
     - 0.09%
     - 0.71%
     - 0.84%
     - 10.1
   * - the same
     - AOI221_X1 E
     - ss
     - 0.05%
     - 0.16%
     - 1.12%
     - 10.3
   * - the same
     - INV_X1 A
     - tt
     - 0.05%
     - 0.54%
     - 1.67%
     - 1.3
   * - the same
     - INV_X1 A
     - ss
     - 0.06%
     - 0.19%
     - 1.15%
     - 1.3
   * - 3 ps a unit load, ``trtol=1 chgtol=1e-18``
     - AOI221_X1 B
     - tt
     - 0.10%
     - 0.16%
     - 0.11%
     - 8.4
   * - the same
     - AOI221_X1 B
     - ss
     - 0.04%
     - 0.11%
     - 0.08%
     - 8.4
   * - the same
     - AOI221_X1 E
     - tt
     - 0.22%
     - 0.38%
     - 0.46%
     - 7.8
   * - the same
     - AOI221_X1 E
     - ss
     - 0.10%
     - 0.22%
     - 0.46%
     - 7.9
   * - the same
     - INV_X1 A
     - tt
     - 0.08%
     - 0.24%
     - 0.61%
     - 1.0
   * - the same
     - INV_X1 A
     - ss
     - 0.04%
     - 0.09%
     - 0.26%
     - 1.0

The earlier rule missed the transition goal on E (0.71% at 0.4 ns and four loads, tt) and the energy goal on INV_X1 (1.67% of 2.03 fC at 0.1 ns and four loads, tt, 1.3 times its goal). Its 1.12% on E at ss lies on 0.72 fC and so inside the 0.01 fC floor. The load-only rule meets every goal and costs 0.77 to 0.80 of the earlier rule's time. ngspice's default chgtol of 1e-14 C is larger than any charge in these cells, so without ``chgtol=1e-18`` the first steps after each ramp corner lose several 1e-17 C.

The second table is the test's survey, ``pytest -m survey tests/test_step_built.py``, of the characteriser as built (load-only rule and the early end of rising outputs below) on the sources and extracted cells of commit 77f700d (run before that commit, whose characteriser differs only in its worker pool). It gives each arc's worst figure as a share of its goal, 1.0 being the goal, with the grid point where it lies. It covers AOI221_SPLIT_X1's B and E arcs as well.

.. list-table::
   :header-rows: 1
   :widths: 20 8 24 24 24

   * - Arc
     - Corner
     - Delay
     - Transition
     - Energy
   * - AOI221_X1 B
     - tt
     - 0.19 (0.05 ns, 8, rise)
     - 0.33 (0.1 ns, 8, rise)
     - 0.37 (0.1 ns, 1, rise)
   * - AOI221_X1 B
     - ss
     - 0.08 (0.1 ns, 8, rise)
     - 0.22 (1.6 ns, 8, rise)
     - 0.43 (1.6 ns, 1, rise)
   * - AOI221_X1 E
     - tt
     - 0.43 (0.025 ns, 4, rise)
     - 0.76 (0.4 ns, 4, rise)
     - 0.63 (0.05 ns, 1, rise)
   * - AOI221_X1 E
     - ss
     - 0.21 (0.025 ns, 4, rise)
     - 0.45 (0.4 ns, 8, rise)
     - 0.61 (0.025 ns, 1, rise)
   * - INV_X1 A
     - tt
     - 0.12 (0.05 ns, 4, rise)
     - 0.48 (0.025 ns, 4, rise)
     - 0.55 (0.4 ns, 16, fall)
   * - INV_X1 A
     - ss
     - 0.07 (0.025 ns, 8, rise)
     - 0.18 (0.05 ns, 4, rise)
     - 0.28 (0.4 ns, 8, fall)
   * - AOI221_SPLIT_X1 B
     - tt
     - 0.21 (0.025 ns, 8, rise)
     - 0.27 (0.05 ns, 8, rise)
     - 0.42 (0.1 ns, 1, rise)
   * - AOI221_SPLIT_X1 B
     - ss
     - 0.09 (0.025 ns, 8, rise)
     - 0.15 (1.6 ns, 8, rise)
     - 0.46 (1.6 ns, 1, rise)
   * - AOI221_SPLIT_X1 E
     - tt
     - 0.33 (0.05 ns, 8, rise)
     - 0.52 (0.4 ns, 8, rise)
     - 0.45 (0.1 ns, 1, rise)
   * - AOI221_SPLIT_X1 E
     - ss
     - 0.13 (0.1 ns, 8, rise)
     - 0.21 (1.6 ns, 8, rise)
     - 0.44 (0.1 ns, 1, rise)

On the raised band (doc/template.rst) the single-stage cells are drawn unfolded and AOI221_NAND_X1 takes new first-stage scales, so the survey was run again: ``pytest -m survey -n 4 -k "survey and not HARD" tests/test_step_built.py`` on the sources and extracted cells of commit 67c3a17 (run before that commit), in 28 minutes on four cores, and AOI221_HARD_X1's two arcs afterwards on the same extracted cells, in 8 minutes on four cores. Every grid point meets the goals. The worst figure is 0.68 of the transition goal, on AOI221_X1's E at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 8 24 24 24

   * - Arc
     - Corner
     - Delay
     - Transition
     - Energy
   * - AOI221_X1 B
     - tt
     - 0.18 (0.05 ns, 4, rise)
     - 0.32 (0.025 ns, 8, rise)
     - 0.38 (0.1 ns, 1, rise)
   * - AOI221_X1 B
     - ss
     - 0.09 (0.05 ns, 4, rise)
     - 0.17 (1.6 ns, 8, rise)
     - 0.38 (1.6 ns, 1, rise)
   * - AOI221_X1 E
     - tt
     - 0.30 (0.05 ns, 8, rise)
     - 0.68 (0.4 ns, 8, rise)
     - 0.64 (0.1 ns, 1, rise)
   * - AOI221_X1 E
     - ss
     - 0.21 (0.025 ns, 4, rise)
     - 0.44 (0.4 ns, 4, rise)
     - 0.63 (0.1 ns, 1, rise)
   * - INV_X1 A
     - tt
     - 0.14 (0.05 ns, 4, rise)
     - 0.44 (0.4 ns, 4, rise)
     - 0.45 (0.4 ns, 16, fall)
   * - INV_X1 A
     - ss
     - 0.07 (0.025 ns, 4, rise)
     - 0.21 (0.4 ns, 8, rise)
     - 0.21 (0.4 ns, 8, fall)
   * - AOI221_SPLIT_X1 B
     - tt
     - 0.23 (0.05 ns, 4, rise)
     - 0.29 (0.05 ns, 8, rise)
     - 0.45 (0.4 ns, 1, rise)
   * - AOI221_SPLIT_X1 B
     - ss
     - 0.11 (0.4 ns, 8, rise)
     - 0.16 (1.6 ns, 8, rise)
     - 0.50 (1.6 ns, 1, rise)
   * - AOI221_SPLIT_X1 E
     - tt
     - 0.46 (0.025 ns, 4, rise)
     - 0.53 (0.4 ns, 8, rise)
     - 0.42 (0.025 ns, 1, rise)
   * - AOI221_SPLIT_X1 E
     - ss
     - 0.20 (0.05 ns, 4, rise)
     - 0.26 (1.6 ns, 8, rise)
     - 0.44 (0.4 ns, 1, rise)
   * - AOI221_NAND_X1 A
     - tt
     - 0.12 (0.025 ns, 16, rise)
     - 0.50 (0.05 ns, 4, rise)
     - 0.04 (0.4 ns, 16, fall)
   * - AOI221_NAND_X1 A
     - ss
     - 0.08 (0.025 ns, 16, rise)
     - 0.20 (1.6 ns, 8, rise)
     - 0.03 (0.4 ns, 8, fall)
   * - AOI221_NAND_X1 E
     - tt
     - 0.10 (0.025 ns, 16, rise)
     - 0.55 (1.6 ns, 4, rise)
     - 0.04 (0.05 ns, 4, fall)
   * - AOI221_NAND_X1 E
     - ss
     - 0.07 (0.025 ns, 16, rise)
     - 0.23 (0.1 ns, 4, rise)
     - 0.04 (0.05 ns, 8, fall)
   * - AOI221_HARD_X1 A
     - tt
     - 0.16 (0.025 ns, 8, rise)
     - 0.30 (1.6 ns, 8, rise)
     - 0.34 (0.4 ns, 1, rise)
   * - AOI221_HARD_X1 A
     - ss
     - 0.07 (0.05 ns, 8, rise)
     - 0.16 (1.6 ns, 8, rise)
     - 0.36 (0.4 ns, 1, rise)
   * - AOI221_HARD_X1 E
     - tt
     - 0.24 (0.025 ns, 4, rise)
     - 0.66 (0.4 ns, 8, rise)
     - 0.52 (0.1 ns, 1, rise)
   * - AOI221_HARD_X1 E
     - ss
     - 0.11 (0.025 ns, 8, rise)
     - 0.22 (1.6 ns, 8, rise)
     - 0.53 (0.05 ns, 1, rise)

The slews 0.2 and 0.8 ns joined the grid after this survey, so the same test ran the points of those two rows alone for every arc of the table at both corners (``pytest -m survey -n 2 -k survey tests/test_step_built.py`` in a scratch copy whose survey kept only those rows, on the extracted cells of commit bd57102, 22 minutes on two cores). Every point meets the goals. Six figures are worse there than on the other rows, and they replace the earlier worst points in the step test:

.. list-table:: Worst figures on the rows 0.2 and 0.8 ns that exceed the other rows' worst, share of the goal
   :header-rows: 1
   :widths: 22 8 12 30 30

   * - Arc
     - Corner
     - Figure
     - Rows 0.2 and 0.8 ns
     - Other rows
   * - AOI221_X1 B
     - tt
     - transition
     - 0.373 (0.8 ns, 4, rise)
     - 0.317 (0.025 ns, 8, rise)
   * - AOI221_X1 E
     - tt
     - transition
     - 0.932 (0.2 ns, 4, rise)
     - 0.681 (0.4 ns, 8, rise)
   * - INV_X1 A
     - tt
     - transition
     - 0.458 (0.8 ns, 8, rise)
     - 0.437 (0.4 ns, 4, rise)
   * - INV_X1 A
     - ss
     - energy
     - 0.230 (0.8 ns, 8, fall)
     - 0.214 (0.4 ns, 8, fall)
   * - AOI221_NAND_X1 A
     - tt
     - transition
     - 0.503 (0.8 ns, 4, rise)
     - 0.499 (0.05 ns, 4, rise)
   * - AOI221_NAND_X1 A
     - ss
     - transition
     - 0.218 (0.8 ns, 8, rise)
     - 0.199 (1.6 ns, 8, rise)

The other rows' figures are those of the step test's run of its earlier points on the same cells. AOI221_X1's E transition at 0.2 ns and four loads, at 0.93 of its goal, is now the tightest point of the library.

The worst points of AOI221_X1 and INV_X1 are run again in every CI run by test_worst_point_meets_the_accuracy_goal, with the two points at which an early end of AOI221_X1's falling output missed the energy goal most (table below), so that a falling output's full window stays under test. The test also holds the built Liberty's delay and transition to the characteriser's run at each point.

The windows were studied on the same reference runs, by ending each edge once the output, after the input ramp, lies within 0.5% of its rail and taking off the load's charge as delivered by then. The third table gives the worst energy deviation from the full window, as a share of the energy goal, and the time of the characteriser's arc with and without the early end of rising outputs (CPU time in ngspice, six runs sharing the machine). The study used a script that was not committed, on the sources of commit 77f700d before the early end was built in.

.. list-table::
   :header-rows: 1
   :widths: 20 8 18 18 18

   * - Arc
     - Corner
     - Rising output
     - Falling output
     - Time, full and early rise (s)
   * - AOI221_X1 B
     - tt
     - 0.37
     - 4.85
     - 7.35, 6.14
   * - AOI221_X1 B
     - ss
     - 0.44
     - 3.21
     - 7.42, 6.42
   * - AOI221_X1 E
     - tt
     - 0.63
     - 5.21
     - 6.50, 5.27
   * - AOI221_X1 E
     - ss
     - 0.62
     - 2.99
     - 6.73, 5.17
   * - INV_X1 A
     - tt
     - 0.11
     - 0.62
     - 0.86, 0.59
   * - INV_X1 A
     - ss
     - 0.11
     - 0.60
     - 0.86, 0.65

A falling output of AOI221_X1 misses the energy goal by 3 to 5 times when its window ends early (4.9% at 0.1 ns and eight loads on B at tt, where the output is within 0.5% of ground at 1.23 ns of a 2.86 ns window), because the inner nodes of the stack go on drawing supply charge. The early end is therefore taken on rising outputs only, where it saves 13 to 23% of AOI221_X1's arc time and 24 to 31% of INV_X1's. Without the condition that the ramp has ended, INV_X1 missed the goal by up to 6.9 times at 1.6 ns, where its output reaches its rail before the input does.

The early end also leaves out the input charge that the last 0.5% of the output swing couples back through the gates. On AOI221_X1's E with the other inputs low, at the nominal point at tt, it takes about 0.25% off the input-fall charge, so E's pin capacitance reads 5.435 fF against 5.442 fF with every transient at 0.25 ps and full windows (runs on the sources of commit 77f700d). The Liberty of commit 54bba40 gave 5.480 fF, 0.7% high, with the earlier step rule.

A flat stretch that ends on a breakpoint or on the stop time after a whole number of steps can end in a last step of a few ulps, which ngspice reports as 'Timestep too small' (design-review row C1). The extra femtosecond of the step limit keeps the steps off the deck's whole-picosecond times, and a window end that still lies on a whole number of steps is moved on by 1 ps. The stop times of the original finding name no run. On the deck of commit 694ef3e (AOI221_X1's A arc with B high, 0.025 ns and 16 unit loads, at tt) all 41 stop times from 5.600 to 5.640 ns in 1 ps steps ran clean both with a limit of exactly 2 ps and with 2.001 ps, so the abort was not reproduced there, and the guard was kept because it costs nothing.

Staged cells
~~~~~~~~~~~~

AOI221_NAND_X1 drove Y from an inverter of 2.7 INV_X1 on the first frame and drives it from one of 2.6 on the raised band (doc/cells.rst), and its inner stages switch before Y does. The survey of its A arc (B high, the others low) and E arc (the others low) with the rules above missed the goals at both corners. At 0.025 ns and two loads at tt, its rising output's transition was 1.76 times the goal, because the output's time constant is 2.7 times shorter than the 3 ps a load was set for. At one load its rising output's energy was 2.3 to 3.7 times the goal, because ab_y and e_y are still charging when Y comes within 0.5% of VDD, so the early end leaves their last supply charge out. Four variants were run at eleven points of the survey (a script that was not committed, on the sources and extracted cells of commit 298a4e4):

.. list-table:: AOI221_NAND_X1, share of each goal at the points where the first rules missed most
   :header-rows: 1

   * - Point
     - Load only, early rise
     - Load only, whole windows
     - Load over drive, whole windows
   * - A, tt, 0.025 ns, 2 loads, rise
     - transition 1.76, energy 2.26
     - transition 1.76, energy 0.01
     - transition 0.22, energy 0.00
   * - A, tt, 0.025 ns, 1 load, rise
     - transition 0.80, energy 3.67
     - transition 0.80, energy 0.01
     - transition 0.34, energy 0.00
   * - A, ss, 0.1 ns, 1 load, rise
     - energy 3.69
     - energy 0.00
     - energy 0.00
   * - E, tt, 1.6 ns, 2 loads, rise
     - transition 1.68
     - transition 1.68
     - transition 0.23
   * - E, ss, 1.6 ns, 4 loads, rise
     - transition 1.19
     - transition 1.19
     - transition 0.16

A fourth variant with a floor of 1 ps instead of 2 ps brought the transitions at one load down to 0.03 to 0.09 but changed no worst figure, so the floor stays. The recipe therefore sets ``DRIVE = 2.7`` and ``INNER_STAGES = True``: the step limit is 3 ps a load over the drive, and every window runs whole. The other cells keep their rules and their Liberty figures.

The survey of both arcs at both corners with these rules, on the sources of commit 4c3b97c, puts every grid point inside the goals:

.. list-table:: AOI221_NAND_X1, worst share of each goal over the grid, both edges
   :header-rows: 1

   * - Arc
     - Corner
     - Delay
     - Transition
     - Energy
   * - A
     - tt
     - 0.12 (0.05 ns, 16 loads, rise)
     - 0.51 (0.025 ns, 16 loads, rise)
     - 0.04 (0.025 ns, 16 loads, rise)
   * - A
     - ss
     - 0.08 (0.025 ns, 16 loads, rise)
     - 0.25 (0.05 ns, 8 loads, rise)
     - 0.04 (0.4 ns, 16 loads, fall)
   * - E
     - tt
     - 0.12 (0.025 ns, 16 loads, rise)
     - 0.55 (1.6 ns, 8 loads, rise)
     - 0.04 (0.1 ns, 16 loads, rise)
   * - E
     - ss
     - 0.07 (0.05 ns, 16 loads, rise)
     - 0.24 (0.025 ns, 16 loads, rise)
     - 0.04 (0.1 ns, 8 loads, fall)

CI runs the four worst transitions again in test_worst_point_meets_the_accuracy_goal, with the two points where the first rules missed most, so that a lost ``DRIVE`` or ``INNER_STAGES`` fails it. The smaller steps and whole windows cost time: the characteriser took 390 s for AOI221_NAND_X1 and INV_X1 at both corners on two cores with the first rules and 631 s with these (``python -m hitox.char --jobs 2`` on cores 2 and 3, on the same extracted cells).

Guarded cell
~~~~~~~~~~~~

AOI221_HARD_X1, drawn as in commit 32b198f, failed the settled check at ss with the 1 ns least window in a run of ``make liberty`` before that commit. Its A arc with B high, at 0.025 ns and two loads, left Y at 0.064 V (2.1% of VDD) when its falling window ended. After Y falls, p1 and p2 go on sharing their charge with it through the pull-ups that are on, and in this cell their diffusion and wiring hold more than in AOI221_X1. An own run of the same deck at one load, continued to 4 ns (a deck that was not committed), read 41, 13.8, 7.4 and 3.3 mV at 1.045, 1.5, 2 and 3 ns. The recipe therefore sets ``SETTLE = 2e-9``, which lengthens the windows at one, two and four loads and leaves those at eight and sixteen loads, which are longer already. tests/test_char.py checks the range of ``SETTLE`` (0.99 and 10.01 ns, a string, None and a boolean fail), the grid's windows with it, and that each cell is run on the windows of its own ``SETTLE``.

The survey of tests/test_step_built.py (``pytest -m survey``) ran AOI221_HARD_X1's A arc (B high, the others low) and E arc (the others low) at every grid point and both corners against 0.25 ps runs, on the sources and extracted cell of commit 31c0b05 with the 2 ns windows. Every point met the goals. The worst figures were 0.25 of the delay goal (E, tt, 0.05 ns, eight loads), 0.53 of the transition goal (E, tt, 0.4 ns, eight loads) and 0.54 of the energy goal (E, ss, 0.05 ns, one load), all with the output rising. The last two points are in the step test that CI runs. On the raised band the same two points are still the worst transition and energy, at 0.66 and 0.53 of their goals (table above).
