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

With no current in the loop, ``nbias`` is at ``VSS``, so the sense device ``MS2`` is off and the chain of sixteen long PMOS devices ``MS1_*`` pulls node ``x`` up. The injector ``MS3`` then pulls current out of ``pbias``, which turns the mirrors on. Once the loop runs, ``MS2`` carries up to sixteen times the unit current and holds ``x`` near ``VSS``, so ``MS3`` is off. The chain draws about 50 nA at 3.3 V while the bias runs. Its gates sit on ``nbias`` rather than ``VSS`` to halve that current.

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
     - 0.284
     - 2.03e5
   * - ``ss_cold_2v5``
     - 57.7
     - 0.793
     - 0.264
     - 0.185
     - 1.21e5
   * - ``ff_hot_5v0``
     - 93.2
     - 1.350
     - 0.450
     - 0.482
     - 4.01e5

The test also requires the injector to carry less than 1 % of ``I_B`` while the bias runs, so that the start-up branch is known to let go. ``python -m abiwake.celltest beta_bias build/extracted/beta_bias.spice --all-corners`` runs the same test at all 18 corners of the specification. In that run the injector carried at most 0.025 nA with the bias running (``sf_hot``), ``x`` stayed below 0.011 V, and ``I_B`` ranged from 57.7 nA (``ss_cold_2v5``) to 93.2 nA (``ff_hot_5v0``).

With the injector's drain opened (``tests/faults/startup_opened.patch``), the same test reads 0.0024 nA at ``tt`` and fails at all three corners. ``signoff run signoff/relax_osc.toml`` gives the cell 4116.5 um² and clean DRC, LVS and extraction.

Note that ``vlow`` at ``ss_cold_2v5`` is 0.264 V, above the 0.2 V that the down source of ``timing_ramp`` needs at -40 °C.
