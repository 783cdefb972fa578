sr_latch
========

``sr_latch`` holds the phase of ``relax_osc``. It is two cross-coupled NOR2 gates, ``q = NOR(reset, qb)``
and ``qb = NOR(set, q)``, in 5 V devices. Each gate has two ``pfet_g5v0d10v5`` pull-ups of 0.84/1 µm in
series, with the latch input on the outer device at ``VDD``, and two ``nfet_g5v0d10v5`` pull-downs of
0.42/1 µm in parallel. Two inverters buffer ``q`` onto ``CLK``: 0.84/0.42 µm and then 2/1 µm, both at
L = 0.5 µm.

In the block the lower comparator asserts ``set`` when ``ramp`` falls past ``vlow``, and the upper one
asserts ``reset`` when ``ramp`` rises past ``vhigh``. Each assertion is a pulse of about 0.75 µs, once
per period of about 10 µs. ``qb`` drives the steering of ``timing_ramp``. While ``qb`` is low, ``MPP``
passes the source of four ``pbias`` copies onto ``ramp``, which charges by ``I_S - I_dn`` against the
sink of two ``nbias`` copies. While ``qb`` is high, ``MND`` opens the dump and ``MPR`` carries the
source to ``VSS``, so the sink discharges ``ramp`` by ``I_dn``. ``set`` therefore starts the rising ramp
and raises ``CLK``, and ``reset`` starts the falling ramp and lowers ``CLK``.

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
   * - ``set``
     - input
     - from the lower comparator, asserted high while ``ramp`` is below ``vlow``
   * - ``reset``
     - input
     - from the upper comparator, asserted high while ``ramp`` is above ``vhigh``
   * - ``q``
     - output
     - high after ``set``, low after ``reset``
   * - ``qb``
     - output
     - low after ``set``, high after ``reset``, to ``qb`` of ``timing_ramp``
   * - ``CLK``
     - output
     - ``q`` buffered, full swing

Both inputs asserted
--------------------

Both comparators can assert together while the bias wakes up. A NOR output is low whenever one of its
inputs is high, so with ``set`` and ``reset`` both high both outputs are low (``q = qb = 0``). Reset
wins at ``q`` and ``CLK``, which are both low, and set wins at ``qb``.

The ramp is then safe because ``qb`` is driven low by its NOR, not left floating. ``MPP`` is fully on and
``MND`` is off, so the dump has no path to ``VSS`` and ``MPR`` carries nothing once the dump has charged
to ``up``. The whole source goes onto ``ramp``, which charges by ``I_S - I_dn``.

When the inputs release one after the other, the input that stays asserted sets the state. With
``reset`` released first the latch goes to the set state (``q`` high), and with ``set`` released first
it goes to the reset state (``q`` low). The state after both inputs release at the same instant is not
defined, and the testbench does not run that case.

Testbench
---------

``python -m abiwake.latch`` places the latch on its own ammeter in ``VDD``, with 100 fF on ``CLK``. The
load on ``qb`` is ``timing_ramp`` itself, on the extracted ``beta_bias``, with ``ramp`` held at 0.7 V
(mid-swing) by a voltage source so that the current into it can be read. Every deck starts the bias from
the nodeset of ``abiwake.celltest.bias_guesses`` and the latch from its reset state, and the run fails
when a node of the operating point lies more than 10 mV outside the rails. Each supply (2.5, 3.3 and
5.0 V at ``tt``, 27 °C) gets two decks, which run in parallel, each in its own folder with one ngspice
thread.

The delay deck drives ``set`` and ``reset`` from pulse sources with 20 ns edges. Each pulse lasts
0.75 µs between its 50 % points, ``set`` starts at 1 µs and ``reset`` at 6 µs, and both repeat every
10 µs for two periods. Every figure is taken from the edges of the second period:

* Each delay runs from the input's crossing of ``VDD/2`` to the output's crossing of ``VDD/2``. The
  output is searched from the moment the input passes 10 % of its swing, so a delay is negative when
  the output crosses before the input does.
* The ``CLK`` rise and fall times are taken between 10 and 90 % of ``VDD``.
* The charge is the integral of the latch's ``VDD`` current over the second period (10 to 20 µs). It
  includes the 100 fF on ``CLK``, whose share is ``100 fF x VDD`` per period, and the gates of
  ``MPP`` and ``MND`` on ``qb``. The mean current is that charge times 98 kHz.

Note that ngspice does not cut its step below the maximum (5 ns here) through the latch's edges, which
take about 1 ns. The delay deck therefore contains an idle PWL source whose corners, 50 ps apart from 2 ns before
to 40 ns after each input edge of the second period, cut the step there. At 3.3 V a 20 ps pitch changed
no delay by more than 1 ps, and a 1 ns maximum step without the corners moved the ``CLK`` times by up to
0.64 ns.

The both-asserted deck steps the inputs through eight phases of 1 µs each, with 20 ns edges, and takes
the mean of every waveform from 0.6 to 0.95 µs into each phase.

.. list-table::
   :header-rows: 1

   * - phase
     - ``set``
     - ``reset``
     - ``q``, ``CLK`` due
     - ``qb`` due
   * - set
     - 1
     - 0
     - 1
     - 0
   * - both after set
     - 1
     - 1
     - 0
     - 0
   * - reset released first
     - 1
     - 0
     - 1
     - 0
   * - neither after set
     - 0
     - 0
     - 1
     - 0
   * - reset
     - 0
     - 1
     - 0
     - 1
   * - both after reset
     - 1
     - 1
     - 0
     - 0
   * - set released first
     - 0
     - 1
     - 0
     - 1
   * - neither after reset
     - 0
     - 0
     - 0
     - 1

A phase fails when any of the following holds:

* ``q``, ``qb`` or ``CLK`` lies more than 10 % of ``VDD`` from a rail, or at the rail that is not due.
* The lesser of the ``MPP`` and ``MPR`` currents is 1 % of the greater or more, so the source is not on
  exactly one path.
* The source is not on the path that ``qb`` selects (``ramp`` while ``qb`` is low).
* The net current into ``ramp`` is less than 90 % of ``I_S - I_dn`` (charging) or of ``I_dn``
  (discharging), or flows the other way. ``I_S`` is the sum of the four ``pbias`` copies and ``I_dn``
  that of the two ``nbias`` copies.

The module writes its tables to ``latch.md`` and ``latch.json`` and prints a ``latch FAIL`` line for
each fault. It exits with 1 on a fault, and with 2 when a measurement could not be made (a missing or
garbled netlist, an ngspice error, a node outside the rails, or a waveform that lacks an edge).

Results
-------

The tables below are from this run on the schematic latch and ``timing_ramp`` and the extracted
``beta_bias``::

   python -m abiwake.latch build/schematic/sr_latch.spice --ramp build/schematic/timing_ramp.spice \
       --bias build/extracted/beta_bias.spice --folder build/sr_latch/runs --table build/sr_latch/latch

``make latchtest`` runs it. It took 43 s on eight cores (146 s of CPU time) and passed. Delays are in ns at 50 % of ``VDD``.

======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
VDD (V) set to  set to  reset   reset   q to    q to    set to  reset   CLK     CLK
        qb fall q rise  to q    to qb   CLK     CLK     CLK     to CLK  rise    fall
                        fall    rise    rise    fall    rise    fall    10-90 % 90-10 %
======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======
2.5     1.17    2.11    1.11    2.13    1.10    1.19    3.22    2.30    1.69    1.20
3.3     0.41    1.12    0.40    1.15    0.77    0.94    1.89    1.34    1.23    0.95
5.0     -0.24   0.34    -0.23   0.38    0.53    0.77    0.86    0.54    0.88    0.78
======= ======= ======= ======= ======= ======= ======= ======= ======= ======= =======

At 5.0 V the first NOR output crosses ``VDD/2`` about 0.2 ns before the 20 ns input edge does, because
the gate trips below half the supply there. Every delay is below 3.3 ns, which is under 0.04 % of the
period.

======= ============ ============== ============ ==============
VDD (V) charge (pC)  CLK load (pC)  rest (pC)    mean at 98 kHz
                                                 (nA)
======= ============ ============== ============ ==============
2.5     0.318        0.250          0.068        31.1
3.3     0.481        0.330          0.151        47.1
5.0     0.991        0.500          0.491        97.1
======= ============ ============== ============ ==============

The rest covers the charge of the latch's own nodes and the ``qb`` gates, together with the crossover
current of the NOR gates while the inputs pass through their 20 ns edges. It grows faster than the
supply.

The both-asserted deck at 3.3 V gave the following (voltages in V, currents in nA).

==================== ===== ===== ===== ===== ===== ======= ======= ===== ===== ====== ====
phase                set   reset q     qb    CLK   MPP     MPR     I_S   I_dn  net    path
==================== ===== ===== ===== ===== ===== ======= ======= ===== ===== ====== ====
set                  3.300 0.000 3.300 0.000 3.300 309     0.104   309.0 158.2 150.8  ramp
both after set       3.300 3.300 0.000 0.000 0.000 309     0.00202 309.0 158.2 150.8  ramp
reset released first 3.300 0.000 3.300 0.000 3.300 309     0.00343 309.0 158.2 150.8  ramp
neither after set    0.000 0.000 3.300 0.000 3.300 309     0.00203 309.0 158.2 150.8  ramp
reset                0.000 3.300 0.000 3.300 0.000 4.1e-29 309     309.2 158.2 -158.2 dump
both after reset     3.300 3.300 0.000 0.000 0.000 309     0.0709  309.0 158.2 150.8  ramp
set released first   0.000 3.300 0.000 3.300 0.000 4.1e-29 309     309.2 158.2 -158.2 dump
neither after reset  0.000 0.000 0.000 3.300 0.000 4.1e-29 309     309.2 158.2 -158.2 dump
==================== ===== ===== ===== ===== ===== ======= ======= ===== ===== ====== ====

With both inputs asserted, ``q``, ``qb`` and ``CLK`` sat at ``VSS`` at all three supplies, and the
source was on ``ramp``. ``MPR`` carried at most 0.023 % of the ``MPP`` current there (0.071 nA of
309 nA at 3.3 V), and the net current into ``ramp`` was 145.3, 150.8 and 164.9 nA at 2.5, 3.3 and
5.0 V, which is ``I_S - I_dn`` to within 0.5 nA. The largest share of the idle path in any phase was
0.05 %, in the set phase at 5.0 V. ``build/sr_latch/latch.md`` holds the
rows of all three supplies.

``tests/test_latch.py`` checks the delay and charge measures on synthetic waveforms against hand
figures, and each limit of the both-asserted verdict just inside and just past it. It also runs both
decks of the schematic latch at 3.3 V.
