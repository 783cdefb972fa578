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

The deck is rendered from ``testbenches/bias_loop.sp.j2`` for each corner. It holds two broken copies of the cell, one with the injector's drain on ``pbias`` and one with it opened, so both sweeps of a corner run in one ngspice process, and two corners run at a time. Every node of both copies must stay within 10 mV of the rails at every point of the sweep, and a log with an error, fatal or missing-model line fails the corner.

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

Each corner is one ngspice process, rendered from ``testbenches/beta_bias.sp.j2``, with two corners run at a time. The live operating point comes first, and every node must then lie within 10 mV of the rails (design review DR-12). ``alterparam held=1`` and ``reset`` then switch in the holds, each a conductance of ``held`` times 10 S behind a 0 V source that reads its current. At 405 uA, the largest drive, a hold leaves its line 41 uV off the rail. The held current is read across the hold, so a larger conductance resolves it worse. With 1 kS, one bit of a 3.3 V node was 0.44 pA, and the opened injector at ``tt`` read 5.0 pA where ideal holds give 2.4 pA. Each point starts from a nodeset of its own state, the live guesses or the held lines with the bias off. Started from the live guesses, the held point at ``tt`` read 203499 nA where ideal holds give 203424 nA, a difference inside ``reltol`` that a run at ``reltol`` = 1e-7 removed. Both points print the same figures, and a held point that repeats the live one fails the corner.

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

The test also requires the injector to carry less than 1 % of ``I_B`` while the bias runs, so that the start-up branch is known to let go. ``python -m abiwake.celltest beta_bias build/extracted/beta_bias.spice --all-corners`` runs the same test at all 18 corners of the specification. In that run the injector carried at most 0.027 nA with the bias running (``sf_hot``), ``x`` stayed at or below 0.018 V (``ff_hot_5v0``), and ``I_B`` ranged from 57.7 nA (``ss_cold_2v5``) to 93.2 nA (``ff_hot_5v0``).

With the injector's drain opened (``tests/faults/startup_opened.patch``), the same test reads 0.0024 nA at ``tt`` and fails at all three corners. ``signoff run signoff/relax_osc.toml`` gives the cell 4348.8 um² and clean DRC, LVS and extraction.

Note that ``vlow`` at ``ss_cold_2v5`` is 0.264 V, above the 0.2 V that the down source of ``timing_ramp`` needs at -40 °C.

Deck templates against the earlier runs
---------------------------------------

Before the deck templates, the cell test ran two ngspice processes a corner, one for the live point and one held dead, and the bias loop question built its deck in Python. Both checks were run on the same build of ``make schematic layout extract``, pinned to two cores with ``taskset -c 0,1``. The earlier figures are from ``make celltest`` and ``make loops`` on the code before the templates. The template figures are from the two commands that those targets run, ``python -m abiwake.celltest beta_bias build/extracted/beta_bias.spice`` and ``python -m abiwake.loops build/schematic/beta_bias.spice --folder build/loops/runs --table build/loops/bias``. The cell test figures are read from the ngspice logs, where they are printed to six significant digits. The loop figures are read from ``build/loops/bias.json`` at full precision. ``make loops`` has since taken the block's netlist, which holds the same ``beta_bias``, and writes its tables with ``--tables build/loops``.

A figure must agree with its earlier value to within ``reltol`` (1e-3) of that value plus an absolute term, which is ``abstol`` (1 pA) for a current, ``vntol`` (1 uV) for a voltage, 0.001 for the slope, and 0.1 percentage points for the difference with and without the branch, because that figure is the relative difference of two currents that are each held to ``reltol``. These are ngspice's default tolerances, to which every operating point and sweep point is solved.

Every figure is inside its tolerance. The rendered loop decks are byte for byte the decks that the earlier code wrote, so their sweep tables and every loop figure are identical. The live point of the cell test is identical too, because a hold stamps nothing while ``held`` is 0. The held point can differ, because its holds are 10 S conductances rather than ideal sources, and the largest difference at the three corners is 2e-8 nA in the ``nbias`` hold current at ``ff_hot_5v0``. With ``--all-corners`` the largest of the 180 differences is 1 nA of the 191391 nA ``pbias`` hold current at ``ff_hot``, 0.005 of its tolerance. The earlier code was run there one corner at a time to keep to two ngspice processes.

With ``tests/faults/startup_opened.patch`` applied to a copy, the escape drive at ``tt``, ``ss_cold_2v5`` and ``ff_hot_5v0`` read 0.00243, 2.08e-5 and 0.194 nA with the earlier code and 0.00244, 2.13e-5 and 0.194 nA with the template, and both fail at all three corners.

.. csv-table:: Cell test on the extracted netlist (``make celltest``)
   :header: "corner", "figure", "earlier", "template", "difference"

   ``tt``, I_B (nA), 74.9824, 74.9824, 0
   ``tt``, injector live (nA), 0.000288412, 0.000288412, 0
   ``tt``, x (V), 0.0073337, 0.0073337, 0
   ``tt``, vhigh (V), 1.04943, 1.04943, 0
   ``tt``, vlow (V), 0.349873, 0.349873, 0
   ``tt``, I_VDD (uA), 0.327804, 0.327804, 0
   ``tt``, pbias held (nA), 203424, 203424, 0
   ``tt``, nbias held (nA), 3.32952e-06, 3.32952e-06, 0
   ``tt``, injector held (nA), 203423, 203423, 0
   ``tt``, escape drive (nA), 203424, 203424, 0
   ``ss_cold_2v5``, I_B (nA), 57.6662, 57.6662, 0
   ``ss_cold_2v5``, injector live (nA), 3.26774e-07, 3.26774e-07, 0
   ``ss_cold_2v5``, x (V), 0.00395803, 0.00395803, 0
   ``ss_cold_2v5``, vhigh (V), 0.792979, 0.792979, 0
   ``ss_cold_2v5``, vlow (V), 0.264363, 0.264363, 0
   ``ss_cold_2v5``, I_VDD (uA), 0.221769, 0.221769, 0
   ``ss_cold_2v5``, pbias held (nA), 121140, 121140, 0
   ``ss_cold_2v5``, nbias held (nA), 2.5e-06, 2.5e-06, 0
   ``ss_cold_2v5``, injector held (nA), 121140, 121140, 0
   ``ss_cold_2v5``, escape drive (nA), 121140, 121140, 0
   ``ff_hot_5v0``, I_B (nA), 93.1683, 93.1683, 0
   ``ff_hot_5v0``, injector live (nA), 0.0175555, 0.0175555, 0
   ``ff_hot_5v0``, x (V), 0.0176799, 0.0176799, 0
   ``ff_hot_5v0``, vhigh (V), 1.34972, 1.34972, 0
   ``ff_hot_5v0``, vlow (V), 0.450016, 0.450016, 0
   ``ff_hot_5v0``, I_VDD (uA), 0.535782, 0.535782, 0
   ``ff_hot_5v0``, pbias held (nA), 404954, 404954, 0
   ``ff_hot_5v0``, nbias held (nA), 0.000182553, 0.000182533, -2e-08
   ``ff_hot_5v0``, injector held (nA), 404765, 404765, 0
   ``ff_hot_5v0``, escape drive (nA), 404954, 404954, 0

.. csv-table:: Bias loop question on the schematic netlist (``make loops``)
   :header: "corner", "figure", "earlier", "template", "difference"

   ``tt``, live current (nA), 79.0303, 79.0303, 0
   ``tt``, slope, 0.305244, 0.305244, 0
   ``tt``, with against without (%), 0.000390172, 0.000390172, 0
   ``tt``, escape margin (nA), 15398.5, 15398.5, 0
   ``tt``, at I_in (nA), 7.90303, 7.90303, 0
   ``tt``, nbias there (V), 0.53947, 0.53947, 0
   ``tt_cold``, live current (nA), 62.7491, 62.7491, 0
   ``tt_cold``, slope, 0.303634, 0.303634, 0
   ``tt_cold``, with against without (%), 2.16726e-05, 2.16726e-05, 0
   ``tt_cold``, escape margin (nA), 18958.7, 18958.7, 0
   ``tt_cold``, at I_in (nA), 6.27491, 6.27491, 0
   ``tt_cold``, nbias there (V), 0.673136, 0.673136, 0
   ``tt_hot``, live current (nA), 92.8846, 92.8846, 0
   ``tt_hot``, slope, 0.306289, 0.306289, 0
   ``tt_hot``, with against without (%), 0.00808017, 0.00808017, 0
   ``tt_hot``, escape margin (nA), 13492.5, 13492.5, 0
   ``tt_hot``, at I_in (nA), 9.28846, 9.28846, 0
   ``tt_hot``, nbias there (V), 0.425196, 0.425196, 0
   ``ss``, live current (nA), 78.6489, 78.6489, 0
   ``ss``, slope, 0.304583, 0.304583, 0
   ``ss``, with against without (%), 0.000195064, 0.000195064, 0
   ``ss``, escape margin (nA), 14402.8, 14402.8, 0
   ``ss``, at I_in (nA), 7.86489, 7.86489, 0
   ``ss``, nbias there (V), 0.565391, 0.565391, 0
   ``ss_cold``, live current (nA), 62.3818, 62.3818, 0
   ``ss_cold``, slope, 0.302831, 0.302831, 0
   ``ss_cold``, with against without (%), 2.04235e-05, 2.04235e-05, 0
   ``ss_cold``, escape margin (nA), 17738.9, 17738.9, 0
   ``ss_cold``, at I_in (nA), 6.23818, 6.23818, 0
   ``ss_cold``, nbias there (V), 0.698868, 0.698868, 0
   ``ss_hot``, live current (nA), 92.4818, 92.4818, 0
   ``ss_hot``, slope, 0.305719, 0.305719, 0
   ``ss_hot``, with against without (%), 0.00429737, 0.00429737, 0
   ``ss_hot``, escape margin (nA), 12563.7, 12563.7, 0
   ``ss_hot``, at I_in (nA), 9.24818, 9.24818, 0
   ``ss_hot``, nbias there (V), 0.451274, 0.451274, 0
   ``ff``, live current (nA), 79.4225, 79.4225, 0
   ``ff``, slope, 0.29945, 0.29945, 0
   ``ff``, with against without (%), 0.000800514, 0.000800514, 0
   ``ff``, escape margin (nA), 16429.7, 16429.7, 0
   ``ff``, at I_in (nA), 7.94225, 7.94225, 0
   ``ff``, nbias there (V), 0.513563, 0.513563, 0
   ``ff_cold``, live current (nA), 63.1256, 63.1256, 0
   ``ff_cold``, slope, 0.298007, 0.298007, 0
   ``ff_cold``, with against without (%), 2.39204e-05, 2.39204e-05, 0
   ``ff_cold``, escape margin (nA), 20235.3, 20235.3, 0
   ``ff_cold``, at I_in (nA), 6.31256, 6.31256, 0
   ``ff_cold``, nbias there (V), 0.647416, 0.647416, 0
   ``ff_hot``, live current (nA), 93.3039, 93.3039, 0
   ``ff_hot``, slope, 0.300389, 0.300389, 0
   ``ff_hot``, with against without (%), 0.0152148, 0.0152148, 0
   ``ff_hot``, escape margin (nA), 14420.1, 14420.1, 0
   ``ff_hot``, at I_in (nA), 9.33039, 9.33039, 0
   ``ff_hot``, nbias there (V), 0.399122, 0.399122, 0
   ``sf``, live current (nA), 78.9076, 78.9076, 0
   ``sf``, slope, 0.304977, 0.304977, 0
   ``sf``, with against without (%), 0.00176857, 0.00176857, 0
   ``sf``, escape margin (nA), 14299.4, 14299.4, 0
   ``sf``, at I_in (nA), 7.89076, 7.89076, 0
   ``sf``, nbias there (V), 0.481686, 0.481686, 0
   ``sf_cold``, live current (nA), 62.6118, 62.6118, 0
   ``sf_cold``, slope, 0.303297, 0.303297, 0
   ``sf_cold``, with against without (%), 3.16216e-05, 3.16216e-05, 0
   ``sf_cold``, escape margin (nA), 17503.9, 17503.9, 0
   ``sf_cold``, at I_in (nA), 6.26118, 6.26118, 0
   ``sf_cold``, nbias there (V), 0.615504, 0.615504, 0
   ``sf_hot``, live current (nA), 92.8063, 92.8063, 0
   ``sf_hot``, slope, 0.306026, 0.306026, 0
   ``sf_hot``, with against without (%), 0.0296387, 0.0296387, 0
   ``sf_hot``, escape margin (nA), 12590.7, 12590.7, 0
   ``sf_hot``, at I_in (nA), 9.28063, 9.28063, 0
   ``sf_hot``, nbias there (V), 0.367279, 0.367279, 0
   ``fs``, live current (nA), 79.1638, 79.1638, 0
   ``fs``, slope, 0.305508, 0.305508, 0
   ``fs``, with against without (%), 9.57994e-05, 9.57994e-05, 0
   ``fs``, escape margin (nA), 16534.4, 16534.4, 0
   ``fs``, at I_in (nA), 7.91638, 7.91638, 0
   ``fs``, nbias there (V), 0.597297, 0.597297, 0
   ``fs_cold``, live current (nA), 62.8931, 62.8931, 0
   ``fs_cold``, slope, 0.303975, 0.303975, 0
   ``fs_cold``, with against without (%), 1.97358e-05, 1.97358e-05, 0
   ``fs_cold``, escape margin (nA), 20472.5, 20472.5, 0
   ``fs_cold``, at I_in (nA), 6.28931, 6.28931, 0
   ``fs_cold``, nbias there (V), 0.730804, 0.730804, 0
   ``fs_hot``, live current (nA), 92.9992, 92.9992, 0
   ``fs_hot``, slope, 0.30653, 0.30653, 0
   ``fs_hot``, with against without (%), 0.00220688, 0.00220688, 0
   ``fs_hot``, escape margin (nA), 14416, 14416, 0
   ``fs_hot``, at I_in (nA), 9.29992, 9.29992, 0
   ``fs_hot``, nbias there (V), 0.483194, 0.483194, 0
   ``ss_cold_2v5``, live current (nA), 58.9492, 58.9492, 0
   ``ss_cold_2v5``, slope, 0.30878, 0.30878, 0
   ``ss_cold_2v5``, with against without (%), 1.9508e-05, 1.9508e-05, 0
   ``ss_cold_2v5``, escape margin (nA), 7507.35, 7507.35, 0
   ``ss_cold_2v5``, at I_in (nA), 5.89492, 5.89492, 0
   ``ss_cold_2v5``, nbias there (V), 0.696339, 0.696339, 0
   ``sf_cold_2v5``, live current (nA), 59.1692, 59.1692, 0
   ``sf_cold_2v5``, slope, 0.309251, 0.309251, 0
   ``sf_cold_2v5``, with against without (%), 2.90679e-05, 2.90679e-05, 0
   ``sf_cold_2v5``, escape margin (nA), 7309.7, 7309.7, 0
   ``sf_cold_2v5``, at I_in (nA), 5.91692, 5.91692, 0
   ``sf_cold_2v5``, nbias there (V), 0.61299, 0.61299, 0
   ``ff_hot_5v0``, live current (nA), 102.816, 102.816, 0
   ``ff_hot_5v0``, slope, 0.286908, 0.286908, 0
   ``ff_hot_5v0``, with against without (%), 0.0183201, 0.0183201, 0
   ``ff_hot_5v0``, escape margin (nA), 38254, 38254, 0
   ``ff_hot_5v0``, at I_in (nA), 10.2816, 10.2816, 0
   ``ff_hot_5v0``, nbias there (V), 0.405718, 0.405718, 0
   ``sf_hot_2v5``, live current (nA), 89.4607, 89.4607, 0
   ``sf_hot_2v5``, slope, 0.308047, 0.308047, 0
   ``sf_hot_2v5``, with against without (%), 0.0275894, 0.0275894, 0
   ``sf_hot_2v5``, escape margin (nA), 22.0589, 22.0589, 0
   ``sf_hot_2v5``, at I_in (nA), 6.30957, 6.30957, 0
   ``sf_hot_2v5``, nbias there (V), 0.341037, 0.341037, 0
