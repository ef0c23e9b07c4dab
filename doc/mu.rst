Unit inverter width ratio (mu)
==============================

The unit inverter has an ``sg13_hv_nmos`` with W = u = 0.30 um and
L = 0.45 um and an ``sg13_hv_pmos`` with W = mu * u and L = 0.40 um. mu is the
pMOS-to-nMOS width ratio at which the unit inverter has equal rise and fall
delays inside a chain of like stages. It is measured at the typical corner
(``mos_tt``), 3.3 V and 25 C.

Testbench
---------

The bench (``hitox/mu.py``) drives a chain of five unit inverters from an ideal
source. Every stage is loaded by four copies of itself, which are the next stage
and three dummy inverters whose outputs carry only their own drains. The fifth
stage drives four dummies. The source steps from 0 V to 3.3 V at 0.2 ns with
0.1 ns edges and returns after 1.5 ns, so every edge after the first stage comes
from a real stage with a real FO4 slope.

The delays are taken on the third stage from its input crossing VDD/2 to its
output crossing VDD/2, as tplh (output rising) and tphl (output falling). The
transient runs to 3 ns with a 3 ps step limit. All inverters in the chain share
one pMOS width.

The width is found by bisection on tplh - tphl. The two ends of the bracket
(mu = 1.5 and 4.5) must show opposite signs, otherwise the bench fails. Twelve
halvings follow, which leaves a bracket 0.0007 wide in mu, and the midpoint is
reported. One more run at that midpoint gives the reported delays.

Two further figures are reported beside mu:

- mu_vm is the ratio at which the switching threshold of a single inverter lies
  at VDD/2. The gate is tied to the drain, so the operating point is the point
  Vin = Vout. It is found by bisection on Vout - VDD/2 over mu = 1.0 to 6.0,
  again with twelve halvings.
- mu_isat is Idsat_n / abs(Idsat_p), both devices 1 um wide (nMOS L = 0.45 um,
  pMOS L = 0.40 um), at abs(VGS) = abs(VDS) = VDD. The two currents are printed
  as idsat_n_ua and idsat_p_ua in uA per um.

Running the bench
-----------------

The bench is run from the repository root as ``python -m hitox.mu``. At commit
11714f3 the run at tt without a netlist (``python -m hitox.mu --dir build/mu
--out build/mu/mu.toml``, as ``make mu`` runs it) took 26 s on one core of an
eight-core machine at 2.0 GHz.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``--corner``
     - ``tt``
     - tt (``mos_tt``, 3.3 V, 25 C) or ss (``mos_ss``, 3.0 V, 125 C)
   * - ``--out``
     - none
     - TOML file for the results
   * - ``--dir``
     - ``build/mu``
     - Folder that holds one run folder per simulation
   * - ``--netlist``
     - ``$SIGNOFF_NETLIST``
     - Netlist with the subcircuit INV_X1, run in the same chain

The figures are printed on stdout as ``name = value`` lines (mu, mu_vm,
mu_isat, tplh_ps, tphl_ps, idsat_n_ua, idsat_p_ua). The TOML file starts with a
comment line holding the command that wrote it and contains the same figures
with corner, vdd and u_um. mu is rounded to 3 decimals and the other figures to
4 significant digits. ``make mu`` writes build/mu/mu.toml, and tech/mu.toml is
its committed copy, which every generator sizes from and which sign-off's
rebuilt check compares with the fresh one.

With a netlist, the chain is also built from the cell INV_X1 of that netlist
(ports A Y VDD VSS), and the bench prints drawn_tplh_ps, drawn_tphl_ps and
drawn_skew_pct, which is 100 * (tplh - tphl) over their mean. On the netlist
that ``signoff extract`` writes this shows how well the drawn cell keeps the
balance that mu was chosen for.

The run folders have fixed names. ``chain_lo``, ``chain_hi`` and
``chain_01`` to ``chain_12`` hold the bisection of the chain, ``chain_final``
the run at the reported mu, ``vm_lo`` to ``vm_12`` the threshold bisection,
``isat`` the current run and ``drawn`` the chain of the netlist's cell. Each
folder contains ``deck.sp``, the kit's ``.spiceinit`` and ``ngspice.log``.

Simulator runs
~~~~~~~~~~~~~~

Every simulation goes through ``hitox/spice.py``, which runs ``ngspice -b`` in
the run folder with PDK=ihp-sg13g2 and one thread. A run counts only if all of
these hold, otherwise an error names the run folder and the reason:

- ngspice exits with status 0.
- The log holds no error line, no "Timestep too small", no aborted or
  interrupted analysis, no missing vector and no non-finite figure.
- No measurement failed, except those the caller allows to fail.
- A transient prints ``tlast``, its last time point, and it equals the stop
  time of the deck's ``tran`` line within 1e-6 relative.
- Every figure the caller needs was printed.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt (3.3 V, 25 C)
     - ss (3.0 V, 125 C)
   * - mu
     - 3.422
     - 3.178
   * - mu_vm
     - 2.987
     - 2.682
   * - mu_isat
     - 2.118
     - 2.335
   * - tplh (ps)
     - 161.8
     - 234.6
   * - tphl (ps)
     - 161.8
     - 234.6
   * - Idsat_n (uA/um)
     - 534.2
     - 343.8
   * - abs(Idsat_p) (uA/um)
     - 252.2
     - 147.3
   * - drawn INV_X1 tplh (ps)
     - 151.2
     - 223.0
   * - drawn INV_X1 tphl (ps)
     - 160.4
     - 241.4
   * - drawn INV_X1 skew (%)
     - -5.86
     - -7.94

The table was printed at commit 11714f3, the tt column by ``python -m hitox.mu
--dir build/mu_drawn --netlist build/extracted/INV_X1.spice`` and the ss column
by ``python -m hitox.mu --corner ss --dir build/mu_ss --netlist
build/extracted/INV_X1.spice``, after ``signoff extract signoff/hitox33.toml
INV_X1`` had written the netlist of the drawn cell (pMOS 1.025 um, from
mu = 3.422). The sweep figures of the tt column equal those of tech/mu.toml,
which commit 28fc277 wrote. The drawn cell rises 6 to 8 % faster than it falls
at both corners. Its layout adds drain area and wiring that the sweep's
schematic devices do not have, and the committed mu is kept from the sweep, as
the sizing method defines it.

Hand comparison
---------------

To first order, an inverter output is switched by a device of effective
resistance R = k * VDD / (Idsat * W), with the same k for both devices. Equal
rise and fall delays need equal resistances, so

    mu = Wp / Wn = Idsat_n / abs(Idsat_p) = 534.2 / 252.2 = 2.118

using the currents of the tt run above. The chain gives 3.422, which is 1.62
times this hand calculation, and mu_vm gives 2.987, where the chain is 1.15
times mu_vm.

The first-order model underestimates mu because it takes both devices at full
gate drive. The nMOS saturates in velocity more strongly than the pMOS, so the
n to p current ratio grows as the gate drive falls. With real FO4 edges the
output crosses VDD/2 while the input still gives only partial drive, and the
pMOS must be wider than the full-drive ratio suggests. mu_vm, where both devices see half the supply, lies
between the two for the same reason.

``tests/test_mu.py::test_mu_against_hand_calculation`` keeps mu / mu_isat
between 1.40 and 1.86 and mu / mu_vm between 1.00 and 1.32. These bands are the
measured ratios 15 % either way, which allows for model updates, while a factor
of 2 in any one figure puts mu / mu_isat at 0.81 or 3.2 and mu / mu_vm at 0.57
or 2.3.

Sign-off use
------------

The bench runs in sign-off as bench mu (``command = ".venv/bin/python -m
hitox.mu"``, cell INV_X1) once at each corner. Sign-off sets
``SIGNOFF_HEADER``, which every deck includes in place of its own ``.lib`` and
``.temp`` lines, ``SIGNOFF_VDD``, the supply, ``SIGNOFF_DIR``, the default run
folder, and ``SIGNOFF_NETLIST``, the extracted netlist whose INV_X1 is run in
the chain. Two rows of the project's configuration read its figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Bound
     - Reason
   * - mu_within_frame
     - mu.mu
     - at most 3.69
     - the plain p zone holds AOI221's pull-up, 3 * mu * u, in one finger
   * - inv_skew
     - mu.drawn_skew_pct
     - -10 to 10 %
     - the drawn INV_X1 stays close to the balance it was sized for
