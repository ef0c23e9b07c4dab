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
     - 0.025, 0.05, 0.1, 0.2, 0.4, 0.8 and 1.6 ns
   * - Loads
     - 1, 2, 4, 6, 8, 12 and 16 unit loads, ideal capacitors
   * - Unit load
     - INV_X1's input charge over swing at tt on a 0.1 ns ramp with its output unloaded (2.734 fF)
   * - Side states
     - one timing group for each side state that lets the pin switch the output, with its ``when`` and ``sdf_cond``, and a default group holding the slowest state at every grid point; a pin with one such state gets one group without ``when``
   * - Pin capacitance
     - charge drawn from the input source over the swing, on each edge, at 0.1 ns and four unit loads; the greatest over side states, ``capacitance`` being the mean of rise and fall
   * - Leakage
     - VDD times the supply current in a DC operating point at ngspice's default tolerances, for every input vector as a ``when`` state; ``cell_leakage_power`` is their mean
   * - Energy
     - supply energy over each edge's window, less the leakage of the state after the edge and, where the output rises, the load's C·V²; the mean over side states, as ``internal_power`` of the output pin

Physical-only cells (TAP, FILL1) appear with their area only.

Runs
----

For each cell and corner, one ngspice process computes every input vector's operating point, and one process for each arc (a pin and a side state) sweeps the whole 7 by 7 grid. Each grid point is one transient in which the pin rises and then falls, so both output edges come from one run. Between points the process changes the slew, load and edge times with ``alterparam`` and ``reset``. The step limit of each transient is a twentieth of the input ramp in whole picoseconds, from 2 to 20 ps, and 1 fs. Against a uniform 5 ps limit, which itself stayed within 0.4% of a 2 ps run of INV_X1, it moved no delay of AOI221_X1 by more than 0.2% and no slew by more than 1.3%, and cut the characterisation time by a sixth. A flat stretch that ends on a breakpoint or on the stop time after a whole number of steps can end in a last step of a few ulps, which ngspice reports as 'Timestep too small'. The extra femtosecond keeps the steps off the deck's whole-picosecond times, and a window end that still lies on a whole number of steps is moved on by 1 ps (design-review row C1). Each edge has a window of the ramp plus 5 times 25 kOhm times the load, at least 1 ns, and the output must be within 2% of its rail at the end of the window. A pool of worker processes, one a core (``--jobs``), runs the processes, and every ngspice run has one thread.

A run counts only if ngspice exits with status 0, its log holds no error and no 'Timestep too small', every measurement succeeds, and each transient's last time point equals its stop time. Anything else stops the characteriser with the run folder named. The leakage run also checks that the output in every vector is the value the cell's function gives.

``make liberty`` extracts the cells, runs both corners into build/lib and writes build/verilog/hitox33.v. ``make update-views`` copies them over lib/ and verilog/, and sign-off's rebuilt check holds the committed files to the built ones within 1% or 0.5 ps.

Verilog specify delays
----------------------

``python -m hitox.views.verilog --liberty LIB`` reads the typical Liberty with liberty-parser. Each timing group becomes one specify path, with the cell_rise and cell_fall values at the grid point nearest a 0.1 ns slew and a load of four INV_X1 inputs (4 times INV_X1's pin A capacitance), in log scale. A group with a ``when`` becomes an ``if`` path and the default group ``ifnone``. A cell with an input and a function but no timing group in the Liberty is an error.

Results
-------

The figures below come from the committed Liberty files, which ``make update-views`` last wrote for commit bf93bb8 (its CI run rebuilt them within the rebuilt check's tolerance), and from ``signoff run signoff/hitox33.toml --only arcs`` on those files at commit 31f71bc.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14

   * - INV_X1, 0.1 ns slew, 4 unit loads
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - delay (ns)
     - 0.106
     - 0.143
     - 0.155
     - 0.203
   * - output slew (ns)
     - 0.193
     - 0.260
     - 0.307
     - 0.384

INV_X1's pin A has 2.733 fF at tt and 2.642 fF at ss. Its leakage is 0.152 pW with A low and 0.523 pW with A high at tt, and 13.6 and 66.3 pW at ss. TIEL leaks 1.3e-5 pW at tt, because both of its devices are on with no voltage across them. With a ramp input the pull-down of INV_X1 is 35% slower than its pull-up at the nominal point, while the FO4 chain that sets mu (doc/mu.rst) has them within 6%: the chain's real input edges load the two devices differently from a ramp.

AOI221_X1 has 21 arcs a corner: three side states for each of A to D and nine for E, each with its ``when``, and a default arc a pin that holds the slowest state at every grid point. Its leakage covers all 32 input vectors. Its figures at the nominal point are in doc/datasheets/AOI221_X1.rst, which also sets A against B and C against D for the latest-input rule.

Sign-off's arcs check re-simulated one point of each table and found every delay and slew within 1% (for example INV_X1's tt fall delay at 0.8 ns and 10.94 fF, 250.9 ps in the table and 250.8 ps in its own run), INV_X1's pin capacitance within 0.2%, its leakage states within 0.1% and its rise plus fall energy within 0.7%. All 245 items passed, AOI221_X1's 21 arcs at both corners among them.

Second opinions
---------------

``tests/test_char_built.py`` runs after ``make liberty`` and compares the typical Liberty of the extracted INV_X1 with hand figures. The oxide thicknesses are the kit's toxo (7.43 nm for sg13_hv_nmos, 6.95 nm for sg13_hv_pmos).

.. list-table::
   :header-rows: 1
   :widths: 24 34 12 12 18

   * - Figure
     - Hand calculation
     - Hand
     - Liberty
     - Accepted
   * - pin A capacitance
     - Cox·(Wn·Ln + Wp·Lp) plus the extracted wiring on A
     - 3.411 fF
     - 2.733 fF
     - 0.65 to 1.0 of hand
   * - fall delay, 25 ps, 4 loads
     - 0.69·Rn·(C_load + wiring on Y), Rn = 0.75·VDD/Idsat_n of a 0.30 um nMOS
     - 0.121 ns
     - 0.133 ns
     - 0.83 to 1.33 of hand
   * - rise delay, 25 ps, 4 loads
     - the same with Rp of the 1.025 um pMOS
     - 0.075 ns
     - 0.092 ns
     - 0.83 to 1.33 of hand

The hand capacitance runs high because a channel holds charge only above its threshold. The hand delays run low because the drain junctions are left out. The saturation currents are those of the mu bench (tech/mu.toml). A factor of 2 or an edge compared with the other edge's device falls outside each band.

The unit tests (``tests/test_char.py``) add these cases:

- an aborted transient (a 1 ps step limit under abstol and gmin of 1e-18) stops the characteriser;
- an inverter with a weak pull-up gives a rise delay and slew more than three times its fall;
- a cell whose output contradicts its function fails the leakage run;
- the leakage of INV_X1's schematic is equal, to 0.1%, at the default tolerances and at an abstol and gmin of 1e-18 in a DC operating point (design-review finding 1);
- the default arc takes the slowest state and the pin capacitance the greatest, with the states in both orders.

``tests/test_char_built.py`` also runs the whole grid of INV_X1's arc at tt under the exact [spice] section of signoff/hitox33.toml, which holds no section and so adds nothing, and requires its nominal fall delay to equal the Liberty's within 1%.
