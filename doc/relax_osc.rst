relax_osc
=========

``relax_osc`` is the start-up clock of the harvester. The top schematic ``design/relax_osc.sch`` is
rendered from ``design/templates/relax_osc.sch.j2`` and places five instances of the project's cells.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - connections
   * - ``xbias``
     - ``beta_bias``
     - makes ``pbias``, ``nbias``, ``vhigh`` and ``vlow``
   * - ``xramp``
     - ``timing_ramp``
     - charges ``ramp`` while ``qb`` is low and discharges it while ``qb`` is high
   * - ``xupper``
     - ``comparator``
     - ``inp`` on ``ramp``, ``inn`` on ``vhigh``, ``out`` on ``reset``
   * - ``xlower``
     - ``comparator``
     - ``inp`` on ``vlow``, ``inn`` on ``ramp``, ``out`` on ``set``
   * - ``xlatch``
     - ``sr_latch``
     - ``set`` and ``reset`` in, ``q`` and ``qb`` out, ``q`` buffered to ``CLK``

The two comparators are two instances of one cell, never one instance with a multiplier. When ``ramp``
rises past ``vhigh``, the upper comparator asserts ``reset``, ``qb`` goes high and the ramp turns down.
When ``ramp`` falls past ``vlow``, the lower comparator asserts ``set``, ``qb`` goes low and the ramp
turns up. ``CLK`` is high while the ramp rises. The cells are described in their own guides: the
beta_bias guide, the comparator guide, the timing_ramp guide and the sr_latch guide.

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
   * - ``CLK``
     - output
     - clock, full swing between ``VSS`` and ``VDD``

The nets ``ramp``, ``vhigh``, ``vlow``, ``pbias``, ``nbias``, ``set``, ``reset``, ``q`` and ``qb`` are
labelled in the top cell, so a bench can probe them as ``v(xdut.ramp)``.

The freq bench
--------------

``benches/freq.spice`` places ``relax_osc`` on ``{vdd}`` with 100 fF on ``CLK``. It starts from a
``.nodeset`` of the bias nodes and an ``.ic`` that puts ``ramp`` at ``vlow`` and ``q`` high, so ``CLK``
starts high. A 2 ns transient first writes the starting point to ``start.raw``, and the bench's
``post`` (``abiwake.rails``) fails the run when any node of it lies more than 10 mV outside the rails,
because the kit's ``res_xhigh_po`` can settle on kilovolt nodes at 85 °C and 5.0 V otherwise. The bench
then runs 75 µs, skips the first two periods and takes ``freq_khz`` and ``duty_pct`` as the means of the
next three, from the second to the fifth rising edge of ``CLK`` at half the supply. A block that makes
fewer than five rising edges in the window (below about 67 kHz) prints ``freq_khz = 0`` and
``duty_pct = 0``, so the row fails rather than the run. You run it at one corner with::

    signoff sim signoff/relax_osc.toml freq --corner tt --schematic --samples 0

``signoff run`` runs it at all 18 lock corners for ``freq_range`` and the stretch row ``duty``, and at
40 mismatch samples at ``tt`` for the stretch row ``mc_sigma``. Because ``relax_osc`` is not laid out
yet, signoff holds the rows on the schematic, which places the schematics of every cell.
``tests/test_freq_bench.py`` runs the bench's measurements on a stand-in clock of known period and duty,
on one whose first periods differ, on a dead clock and on one too slow for the window.

Frequency and duty
------------------

The table is from ``make signoff`` (``signoff run signoff/relax_osc.toml``) on the schematic, read from
``build/signoff/relax_osc/spec/values.csv``.

=========== ========= ========
corner      f (kHz)   duty (%)
=========== ========= ========
tt          100.27    51.25
tt_cold     98.01     51.17
tt_hot      101.58    51.37
ss          99.90     51.30
ss_cold     97.59     51.21
ss_hot      101.19    51.40
ff          100.61    51.21
ff_cold     98.48     51.10
ff_hot      101.92    51.38
sf          100.00    51.61
sf_cold     97.70     51.62
sf_hot      101.46    51.71
fs          100.50    50.88
fs_cold     98.42     50.71
fs_hot      101.70    51.09
ss_cold_2v5 97.43     50.95
sf_cold_2v5 97.63     51.36
ff_hot_5v0  101.75    51.83
=========== ========= ========

Every lock corner lies within 97.4 to 101.9 kHz against the 70 to 130 kHz of ``freq_range``, and the
duty within 50.7 to 51.8 % against the 45 to 55 % of ``duty``. Note that this spread holds the
transistors and the comparator delay alone. ngspice drops the temperature coefficient of
``res_xhigh_po`` (design review DR-11), which by the plan's figures moves the frequency to about 0.85 of
its 27 °C value at -40 °C and 1.16 at 85 °C. The study that applies it is not run yet
(``abiwake:crossings:resistor_tc`` in ``signoff/pending``). The same run gave a ``mc_sigma`` of 0.0448 at
``tt`` over 40 samples, against the stretch row's 0.05.

The frequency barely follows the supply. The run ``signoff sim signoff/relax_osc.toml freq --corner tt
--schematic --samples 0 --at vdd=2.5,3.0,3.3,3.5,4.0,4.5,5.0`` gave 100.34, 100.25, 100.27, 100.30,
100.16, 100.21 and 100.23 kHz, whose largest step is 0.28 %/V (from 3.5 to 4.0 V). The ramp currents
move by 7 % from 2.5 to 5.0 V (the timing_ramp guide, section Results), but the threshold string's copy
and the ``nbias`` diode's feed move with them. The supply bench, which judges ``supply_slope``, is not
written yet.

The schematic's comparators decide sooner than the extracted cell. At the block's slope the schematic
comparator takes 155 and 145 ns (below), against 271 and 257 ns for the extraction at 0.13 V/µs, because
the schematic has none of the wiring on the first-stage node. ``abiwake size`` sized ``C_T`` with the
extracted delays for 98 kHz, so the block on its schematic runs about 2 % fast.

Period against the cell figures
-------------------------------

``make period`` computes the plan's relaxation period ``C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL)`` at
``tt`` from the cell figures and compares it with the freq bench's period from the last signoff run.

* ``C`` is the cell's own capacitance on ``ramp`` from the timing_ramp testbench (``C_T`` and its
  devices, from the discharge slope), plus the gate capacitance of both comparators' ramp inputs at
  balance and their wiring from the comparator table.
* ``dV``, ``I_up`` and ``I_dn`` come from the timing_ramp testbench, each current the mean of its values
  with ``ramp`` held at ``vlow`` and at ``vhigh``.
* ``t_dH`` and ``t_dL`` come from the comparator table of the extracted cell. Because the block on its
  schematic places the schematic comparator, the run also characterises that comparator at ``tt`` at the
  block's own slope (the mean of ``I_up`` and ``I_dn`` over ``C``), and then adds the latch's delays from
  ``reset`` and ``set`` to ``qb`` from the sr_latch testbench.

It also gives the period with each overshoot carried (``abiwake.theory.relaxation_period``), which
differs from the plan's form only by the inequality of the two currents. The table is from ``make
period`` after ``make signoff``, ``make ramptest``, ``make latchtest`` and ``make characterise``. The
bench gave 9.9736 µs (100.27 kHz). ``C`` was 997.4 fF of the cell and 24.4 fF of the comparator inputs.

========================================= ======= ====== ====== ====== ====== ====== ======= ==========
basis                                     C (fF)  dV (V) I_up   I_dn   t_dH   t_dL   T (µs)  against
                                                         (nA)   (nA)   (ns)   (ns)           the bench
========================================= ======= ====== ====== ====== ====== ====== ======= ==========
comparator table                          1021.8  0.6995 151.32 157.70 271.2  257.4  10.3138 +3.41 %
schematic comparator at the block's slope 1021.8  0.6995 151.32 157.70 154.8  145.3  9.8568  -1.17 %
the same with the latch's delays to qb    1021.8  0.6995 151.32 157.70 155.9  145.7  9.8599  -1.14 %
========================================= ======= ====== ====== ====== ====== ====== ======= ==========

With the delays of the comparator table, the computed period is 3.4 % long. Nearly all of that is the
comparators' delay, because the table is of the extracted comparator at 0.13 V/µs and the block places
the schematic one at 0.151 V/µs. With that comparator's own delays at the block's slope, the computed
period is 1.2 % short of the bench's, and the latch's delays to ``qb`` (about 1 ns) take only 0.03 % of
that off. The remaining 1.1 % was not broken down further. The formula leaves out the steps that
switching leaves on ``ramp``, 1 to 2 mV at each edge (the timing_ramp guide), and it takes the
comparators' input capacitance at balance, where both sides of each pair conduct. The carried overshoots change the period by 0.2 ns,
because the two currents differ by 4 %. The computed duty is 51.03 % against the bench's 51.25 %.
