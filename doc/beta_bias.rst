beta_bias
=========

``beta_bias`` makes the bias current of ``relax_osc`` and the two thresholds of its comparators. A weak-inversion NMOS pair (one unit ``MN1`` against eight units ``MN2`` with ``R_B`` in the source) sets the current, and a 1:1 PMOS mirror (``MP1``, ``MP2``) closes the loop. ``MPT`` copies the current into the string ``R_2`` over ``R_1``, which gives ``vhigh`` and ``vlow``. Every mirror uses L = 8 um to keep its output conductance low. The four MIM capacitors decouple ``pbias`` to ``VDD`` and ``nbias``, ``vhigh`` and ``vlow`` to ``VSS``.

Both bulks of the pair sit on ``VSS``, so the pure weak-inversion drop across ``R_B`` is ``U_T ln(K)`` rather than ``n U_T ln(K)``. Drain-induced barrier lowering in ``MN2`` raises it from there. Abiwake therefore solves the loop on ngspice tables of the pair unit, including the ratio of the ``MP2`` copy to its diode, instead of using either closed form.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - ``VDD``
     - supply
     - storage rail, 2.5 to 5.0 V
   * - ``VSS``
     - supply
     - ground and substrate
   * - ``pbias``
     - output
     - gate line of the PMOS mirrors
   * - ``nbias``
     - output
     - gate line of the NMOS mirrors
   * - ``vhigh``
     - output
     - upper threshold, ``I_B (R_1 + R_2)``
   * - ``vlow``
     - output
     - lower threshold, ``I_B R_1``

Start-up
--------

The start-up branch compares the loop's own current with a fixed pull-up. A stack of sixteen long PMOS devices ``MS1_*`` with their gates on ``VSS`` pulls node ``x`` up, and the sense ``MS2``, six units of the pair's 10/2 um device on ``nbias``, pulls it down. While the loop carries less than the stack current over six units, ``x`` stays high and the injector ``MS3`` pulls current out of ``pbias``, which turns the mirrors on. Once the loop runs, the sense carries six times ``I_B`` against the stack and holds ``x`` within about 2 ``U_T`` of ``VSS``, so ``MS3`` is off.

Because the sense is built of the pair's unit device, it reads the same current as the ``nbias`` diode whatever voltage ``nbias`` sits at. A supply ramp that lifts ``nbias`` through gate capacitance therefore cannot shut the injector off while the loop still carries picoamperes (design review DR-19). The stack's gates sit on ``VSS`` for the same reason, since on ``nbias`` they pumped 0.34 pC onto it during a 10 us ramp.

``abiwake size`` counts the sense units. It runs the bias core and the stack at every lock corner and at every process at -40, 27 and 85 °C at both 2.5 and 5.0 V. It takes the fewest units for which the stack current is at most 0.85 of the sense current at the live point everywhere, so that ``x`` sits at most ``U_T ln(1 / 0.15)`` above ``VSS``. At the lock corners the injector must then still run up to a tenth of the live current. The stack current grows with the square of its overdrive, so the ratio spans 0.065 to 0.845 over the 45 corners, and the release at ``ff``, -40 °C, 5.0 V sets the count. An earlier count of three, taken over the lock corners alone, left the injector carrying 20 to 36 nA at -40 °C and 5.0 V, and moved the frequency at ``tt`` and 5.0 V by 0.3 %.

.. list-table::
   :header-rows: 1

   * - corner
     - live I_B (nA)
     - stack (nA)
     - ratio
   * - ``tt``
     - 79.3
     - 95.7
     - 0.201
   * - ``ss_cold_2v5``
     - 59.0
     - 46.2
     - 0.130
   * - ``sf_cold_2v5``
     - 59.2
     - 47.8
     - 0.135
   * - ``ff_hot_5v0``
     - 102.8
     - 239.2
     - 0.388
   * - ``ff``, -40 °C, 5.0 V
     - 71.8
     - 363.6
     - 0.845
   * - ``ss``, 85 °C, 2.5 V
     - 89.2
     - 34.9
     - 0.065

The stack draws its full current while the bias runs, about 96 nA at 3.3 V and ``tt`` and up to 364 nA at 5.0 V. The threshold filter was left at 0.32 pF on each threshold, because the block meets ``startup_edge`` at the 2.5 V corners with the new branch (the relax_osc guide), and a smaller filter would pass more supply ripple to the thresholds. No smaller filter was simulated.

Bias loop question
------------------

``make loops`` (``abiwake loops``) breaks the loop at ``nbias`` on the schematic. A bench source feeds ``I_in`` into the ``nbias`` diode and every gate on ``nbias``, and ``MP2`` drives a replica of the diode, whose current is ``I_out``. One DC sweep takes ``I_in`` from 1 pA to 10 uA with and without the injector's drain, at every lock corner and at ``sf``, 85 °C, 2.5 V. Each corner must show exactly one crossing of ``I_out = I_in`` above 1 nA with a slope below 1, ``I_out`` with and without the branch within 1 % there, and an escape margin (the least ``I_out - I_in`` from 1 pA to a tenth of the live current) of at least the 10 nA of ``startup_escape``. The loop gain without the branch is well above 1 at picoamperes, so only the escape margin tells a working branch from a missing one (design review DR-22). The table is from ``make loops``.

.. list-table::
   :header-rows: 1

   * - corner
     - live current (nA)
     - slope
     - with against without (%)
     - escape margin (nA)
     - at I_in (nA)
   * - ``tt``
     - 79.03
     - 0.305
     - 0.000
     - 1.54e+04
     - 7.9
   * - ``tt_cold``
     - 62.75
     - 0.304
     - 0.000
     - 1.896e+04
     - 6.27
   * - ``tt_hot``
     - 92.88
     - 0.306
     - 0.008
     - 1.349e+04
     - 9.29
   * - ``ss``
     - 78.65
     - 0.305
     - 0.000
     - 1.44e+04
     - 7.86
   * - ``ss_cold``
     - 62.38
     - 0.303
     - 0.000
     - 1.774e+04
     - 6.24
   * - ``ss_hot``
     - 92.48
     - 0.306
     - 0.004
     - 1.256e+04
     - 9.25
   * - ``ff``
     - 79.42
     - 0.299
     - 0.001
     - 1.643e+04
     - 7.94
   * - ``ff_cold``
     - 63.13
     - 0.298
     - 0.000
     - 2.024e+04
     - 6.31
   * - ``ff_hot``
     - 93.30
     - 0.300
     - 0.015
     - 1.442e+04
     - 9.33
   * - ``sf``
     - 78.91
     - 0.305
     - 0.002
     - 1.43e+04
     - 7.89
   * - ``sf_cold``
     - 62.61
     - 0.303
     - 0.000
     - 1.75e+04
     - 6.26
   * - ``sf_hot``
     - 92.81
     - 0.306
     - 0.030
     - 1.259e+04
     - 9.28
   * - ``fs``
     - 79.16
     - 0.306
     - 0.000
     - 1.653e+04
     - 7.92
   * - ``fs_cold``
     - 62.89
     - 0.304
     - 0.000
     - 2.047e+04
     - 6.29
   * - ``fs_hot``
     - 93.00
     - 0.307
     - 0.002
     - 1.442e+04
     - 9.3
   * - ``ss_cold_2v5``
     - 58.95
     - 0.309
     - 0.000
     - 7507
     - 5.89
   * - ``sf_cold_2v5``
     - 59.17
     - 0.309
     - 0.000
     - 7310
     - 5.92
   * - ``ff_hot_5v0``
     - 102.82
     - 0.287
     - 0.018
     - 3.825e+04
     - 10.3
   * - ``sf_hot_2v5``
     - 89.46
     - 0.308
     - 0.028
     - 22.06
     - 6.31

The least margin falls at a tenth of the live current at the lock corners, where the injector still runs. At ``sf``, 85 °C, 2.5 V the injector lets go at about 0.07 of the live current, and the loop's own gain gives the 22 nA there. With ``tests/faults/startup_opened.patch`` the margin at ``tt`` is 0.012 nA at 1 pA, and the question fails (``tests/test_loops.py``).

Results
-------

The table is printed by ``make celltest``, which runs ``abiwake.celltest`` on the netlist that ``signoff extract`` writes from the layout. The escape figure is the larger of the two currents that sources pull from ``pbias`` (held at ``VDD``) and push into ``nbias`` (held at ``VSS``). It must be at least 10 nA and must flow in the injector.

.. list-table::
   :header-rows: 1

   * - corner
     - I_B (nA)
     - vhigh (V)
     - vlow (V)
     - I_VDD (uA)
     - escape drive (nA)
   * - ``tt``, 27 °C, 3.3 V
     - 75.0
     - 1.049
     - 0.350
     - 0.328
     - 2.03e5
   * - ``ss_cold_2v5``
     - 57.7
     - 0.793
     - 0.264
     - 0.222
     - 1.21e5
   * - ``ff_hot_5v0``
     - 93.2
     - 1.350
     - 0.450
     - 0.536
     - 4.05e5

The test also requires the injector to carry less than 1 % of ``I_B`` while the bias runs, so that the start-up branch is known to let go. ``python -m abiwake.celltest beta_bias build/extracted/beta_bias.spice --all-corners`` runs the same test at all 18 corners of the specification. In that run the injector carried at most 0.030 nA with the bias running and ``x`` stayed at or below 0.055 V, both at ``ff_hot_5v0``, and ``I_B`` ranged from 57.7 nA (``ss_cold_2v5``) to 93.2 nA (``ff_hot_5v0``).

With the injector's drain opened (``tests/faults/startup_opened.patch``), the same test reads 0.0024 nA at ``tt`` and fails at all three corners. ``signoff run signoff/relax_osc.toml`` gives the cell 4348.8 um² and clean DRC, LVS and extraction.

Note that ``vlow`` at ``ss_cold_2v5`` is 0.264 V, above the 0.2 V that the down source of ``timing_ramp`` needs at -40 °C.
