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

The testbench is the deck template ``testbenches/sr_latch.sp.j2``, with its measures in
``testbenches/sr_latch_measures.j2``. The deck places the latch on its own ammeter in ``VDD``, with
100 fF on ``CLK``. The load on ``qb`` is ``timing_ramp`` itself, on the extracted ``beta_bias``, with
``ramp`` held at 0.7 V (mid-swing) by a voltage source so that the current into it can be read.

``python -m abiwake.latch`` renders the deck for each supply (2.5, 3.3 and 5.0 V at ``tt``, 27 °C) and
runs one ngspice process for each, in its own folder with one thread, two supplies at a time. A deck
runs two drives one after the other, the delay drive and the both-asserted drive, and the parameter
``both`` switches between them through ``alterparam`` and ``reset``. The sources of the drive that is
not running are held off by a delay of 1 s, so they add no breakpoints to the other's transient. Each
drive starts from its own operating point, with the bias at the nodeset of
``abiwake.celltest.bias_guesses`` and the latch in its reset state. The run fails when a node of either
operating point lies more than 10 mV outside the rails, or when a transient starts with ``pbias`` more
than 10 mV away from its operating point.

The delay drive drives ``set`` and ``reset`` from pulse sources with 20 ns edges. Each pulse lasts
0.75 µs between its 50 % points, ``set`` starts at 1 µs and ``reset`` at 6 µs, and both repeat every
10 µs for two periods. Every figure is taken from the edges of the second period:

* Each delay runs from the input's crossing of ``VDD/2`` to the output's crossing of ``VDD/2``. The
  output is searched from the moment the input passes 10 % of its swing, so a delay is negative when
  the output crosses before the input does. The output must cross before the input crosses back.
* The ``CLK`` rise and fall times are taken between 10 and 90 % of ``VDD``.
* The charge is the integral of the latch's ``VDD`` current over the second period (10 to 20 µs). It
  includes the 100 fF on ``CLK``, whose share is ``100 fF x VDD`` per period, and the gates of
  ``MPP`` and ``MND`` on ``qb``. The mean current is that charge times 98 kHz.

Note that ngspice does not cut its step below the maximum (5 ns here) through the latch's edges, which
take about 1 ns. The deck therefore contains an idle PWL source whose corners, 50 ps apart from 2 ns before
to 40 ns after each input edge of the second period, cut the step there. At 3.3 V a 20 ps pitch changed
no delay by more than 1 ps, and a 1 ns maximum step without the corners moved the ``CLK`` times by up to
0.64 ns. The corners take about 70 % of the time steps of a supply's run (14,783 of 20,912 at 3.3 V).

The both-asserted drive steps the inputs through eight phases of 1 µs each, with 20 ns edges, and takes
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

The deck measures with ngspice's ``meas`` and prints its figures as ``name = number`` lines, each drive
after a ``point = K`` line: one point for the delay drive and one for each phase. ``meas`` keeps a time
to seven digits, which is 10 ps at 10 µs, so the delays come from ``meas ... trig ... targ``, which keeps
the delay itself to seven digits. ``meas ... integ`` silently stops at the end of the run, so the deck
fails a window that leaves it. The module reads the figures with ``abiwake.testbench.points`` and fails the
run on an error, fatal or missing-model line in the log, on a missing, repeated, garbled or non-finite
figure, and on a phase whose figures repeat those of the phase before.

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
``beta_bias``, all netlisted from the same build::

   python -m abiwake.latch build/schematic/sr_latch.spice --ramp build/schematic/timing_ramp.spice \
       --bias build/extracted/beta_bias.spice --folder build/sr_latch/runs --table build/sr_latch/latch

``make latchtest`` runs it, and it passed. On two otherwise idle cores (``taskset -c 6,7``) it took
61 s of wall time and 91 s of CPU time. Delays are in ns at 50 % of ``VDD``.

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

The both-asserted drive at 3.3 V gave the following (voltages in V, currents in nA).

==================== ===== ===== ===== ===== ===== ======= ======= ===== ===== ====== ====
phase                set   reset q     qb    CLK   MPP     MPR     I_S   I_dn  net    path
==================== ===== ===== ===== ===== ===== ======= ======= ===== ===== ====== ====
set                  3.300 0.000 3.300 0.000 3.300 309     0.104   309.0 158.2 150.8  ramp
both after set       3.300 3.300 0.000 0.000 0.000 309     0.00206 309.0 158.2 150.8  ramp
reset released first 3.300 0.000 3.300 0.000 3.300 309     0.00335 309.0 158.2 150.8  ramp
neither after set    0.000 0.000 3.300 0.000 3.300 309     0.00202 309.0 158.2 150.8  ramp
reset                0.000 3.300 0.000 3.300 0.000 4.1e-29 309     309.2 158.2 -158.2 dump
both after reset     3.300 3.300 0.000 0.000 0.000 309     0.0709  309.0 158.2 150.8  ramp
set released first   0.000 3.300 0.000 3.300 0.000 4.1e-29 309     309.2 158.2 -158.2 dump
neither after reset  0.000 0.000 0.000 3.300 0.000 4.1e-29 309     309.2 158.2 -158.2 dump
==================== ===== ===== ===== ===== ===== ======= ======= ===== ===== ====== ====

With both inputs asserted, ``q``, ``qb`` and ``CLK`` sat at ``VSS`` at all three supplies, and the
source was on ``ramp``. ``MPR`` carried at most 0.023 % of the ``MPP`` current there (0.071 nA of
309 nA at 3.3 V), and the net current into ``ramp`` was 145.3, 150.8 and 164.8 to 164.9 nA at 2.5, 3.3
and 5.0 V, which is ``I_S - I_dn`` to within 0.5 nA. The largest share of the idle path in any phase was
0.05 %, in the set phase at 5.0 V. ``build/sr_latch/latch.md`` holds the rows of all three supplies.

Agreement with the testbench of one deck a drive
------------------------------------------------

Before the deck template, the module wrote each drive as a deck of its own (six decks for the three
supplies), saved the waveforms and measured them in Python. Both versions were run on the netlists of
the same build, the old one with ``make latchtest`` at the commit before the template and the new one
with the command above. Each figure of the new run is held to the old one within a tolerance:

.. list-table::
   :header-rows: 1

   * - figures
     - tolerance
     - reason
   * - delays and ``CLK`` rise and fall times
     - 1 ps
     - At 3.3 V a 20 ps pitch changed no delay by more than 1 ps, so that is the step error of the 50 ps
       corners, and both decks take their steps from the same corners.
   * - charge per period and rest of the cell
     - 0.1 % of the charge per period
     - The charge integrates the supply current, which ngspice holds to its relative tolerance
       (``reltol``) of 0.1 %.
   * - mean current at 98 kHz
     - 0.1 %
     - It is the charge per period times 98 kHz.
   * - ``CLK`` load ``C VDD``
     - 1e-6 pC
     - It is arithmetic, printed to six digits.
   * - levels of ``set``, ``reset``, ``q``, ``qb`` and ``CLK``
     - 1 mV
     - The table gives them to 1 mV, and the judge compares them with 10 % of ``VDD``.
   * - currents of the both-asserted drive
     - 0.1 % of the current plus 1 pA
     - ngspice holds a current to ``reltol`` times its value plus its absolute tolerance (``abstol``) of
       1 pA. The idle path's current settles slowly after each switch, so its figure is within a few pA
       of zero and the 1 pA term sets its tolerance.

Every figure lies within its tolerance. The largest difference against its tolerance is the net current
into ``ramp`` in the set phase at 5.0 V, 164.857 nA before and 164.808 nA after, 0.049 nA against
0.166 nA. The delays moved by at most 0.044 ps (``CLK`` fall at 3.3 V), the charge by at most
0.019 fC (3.3 V) and the levels by at most 3 µV. The table below is generated by
``python -m abiwake.latch --compare OLD.json --table build/sr_latch/latch``, where ``OLD.json`` is a copy
of the old run's ``build/sr_latch/latch.json``. It writes ``build/sr_latch/latch.compare.rst``, and it
exits with 1 when a figure lies outside its tolerance. Delays are in ns, charge in pC, levels in V and
currents in nA.

====== ==================== ================= ============ ============ ========== =========
corner phase                figure            old          new          difference tolerance
====== ==================== ================= ============ ============ ========== =========
tt_2v5 delay run            set_qb_fall_ns    1.17148      1.17147      -5.09e-06  0.001
tt_2v5 delay run            set_q_rise_ns     2.1129       2.1129       +2.41e-06  0.001
tt_2v5 delay run            reset_q_fall_ns   1.11215      1.11212      -2.88e-05  0.001
tt_2v5 delay run            reset_qb_rise_ns  2.12892      2.12892      +9.97e-07  0.001
tt_2v5 delay run            q_clk_rise_ns     1.10458      1.10457      -1.22e-05  0.001
tt_2v5 delay run            q_clk_fall_ns     1.18711      1.18714      +3.24e-05  0.001
tt_2v5 delay run            set_clk_rise_ns   3.21748      3.21746      -1.98e-05  0.001
tt_2v5 delay run            reset_clk_fall_ns 2.29926      2.29926      +3.56e-06  0.001
tt_2v5 delay run            clk_rise_ns       1.69048      1.69048      -4.11e-07  0.001
tt_2v5 delay run            clk_fall_ns       1.20041      1.20041      -2.51e-06  0.001
tt_2v5 delay run            charge_pc         0.317801     0.31781      +9.1e-06   0.000318
tt_2v5 delay run            clk_load_pc       0.25         0.25         +0         1e-06
tt_2v5 delay run            cell_pc           0.0678009    0.0678099    +9e-06     0.000318
tt_2v5 delay run            mean_na           31.1445      31.1454      +0.000912  0.0311
tt_3v3 delay run            set_qb_fall_ns    0.412924     0.412899     -2.48e-05  0.001
tt_3v3 delay run            set_q_rise_ns     1.11953      1.11957      +3.74e-05  0.001
tt_3v3 delay run            reset_q_fall_ns   0.396344     0.396344     +2.49e-07  0.001
tt_3v3 delay run            reset_qb_rise_ns  1.14572      1.14572      +3.71e-06  0.001
tt_3v3 delay run            q_clk_rise_ns     0.768573     0.768532     -4.08e-05  0.001
tt_3v3 delay run            q_clk_fall_ns     0.939461     0.939438     -2.31e-05  0.001
tt_3v3 delay run            set_clk_rise_ns   1.88811      1.88811      +4.63e-06  0.001
tt_3v3 delay run            reset_clk_fall_ns 1.3358       1.33578      -2.49e-05  0.001
tt_3v3 delay run            clk_rise_ns       1.22567      1.22568      +8.07e-06  0.001
tt_3v3 delay run            clk_fall_ns       0.954211     0.954255     +4.39e-05  0.001
tt_3v3 delay run            charge_pc         0.481006     0.480987     -1.89e-05  0.000481
tt_3v3 delay run            clk_load_pc       0.33         0.33         +0         1e-06
tt_3v3 delay run            cell_pc           0.151006     0.150987     -1.89e-05  0.000481
tt_3v3 delay run            mean_na           47.1386      47.1368      -0.00178   0.0471
tt_5v0 delay run            set_qb_fall_ns    -0.239111    -0.239111    -1.13e-07  0.001
tt_5v0 delay run            set_q_rise_ns     0.336103     0.336106     +3.25e-06  0.001
tt_5v0 delay run            reset_q_fall_ns   -0.229763    -0.2298      -3.69e-05  0.001
tt_5v0 delay run            reset_qb_rise_ns  0.378112     0.378112     -3.2e-07   0.001
tt_5v0 delay run            q_clk_rise_ns     0.528598     0.528627     +2.85e-05  0.001
tt_5v0 delay run            q_clk_fall_ns     0.769762     0.769799     +3.72e-05  0.001
tt_5v0 delay run            set_clk_rise_ns   0.864701     0.864733     +3.17e-05  0.001
tt_5v0 delay run            reset_clk_fall_ns 0.539999     0.539999     +2.22e-07  0.001
tt_5v0 delay run            clk_rise_ns       0.879523     0.879497     -2.59e-05  0.001
tt_5v0 delay run            clk_fall_ns       0.775803     0.775795     -8.01e-06  0.001
tt_5v0 delay run            charge_pc         0.99058      0.990552     -2.8e-05   0.000991
tt_5v0 delay run            clk_load_pc       0.5          0.5          +0         1e-06
tt_5v0 delay run            cell_pc           0.49058      0.490552     -2.8e-05   0.000991
tt_5v0 delay run            mean_na           97.0768      97.0741      -0.00274   0.0971
tt_2v5 set                  set               2.5          2.5          +0         0.001
tt_2v5 set                  reset             0            0            +0         0.001
tt_2v5 set                  q                 2.5          2.5          +3.7e-07   0.001
tt_2v5 set                  qb                -1.6439e-07  7.01113e-07  +8.66e-07  0.001
tt_2v5 set                  clk               2.5          2.5          +1.97e-08  0.001
tt_2v5 set                  steer_na          296.632      296.628      -0.00361   0.298
tt_2v5 set                  dump_na           0.0646024    0.0645706    -3.18e-05  0.00106
tt_2v5 set                  source_na         296.634      296.634      -6.91e-05  0.298
tt_2v5 set                  sink_na           151.345      151.345      -6.17e-05  0.152
tt_2v5 set                  net_na            145.288      145.277      -0.0107    0.146
tt_2v5 both after set       set               2.5          2.5          +0         0.001
tt_2v5 both after set       reset             2.5          2.5          +0         0.001
tt_2v5 both after set       q                 -5.18243e-09 8.08251e-08  +8.6e-08   0.001
tt_2v5 both after set       qb                -1.85141e-09 3.8855e-08   +4.07e-08  0.001
tt_2v5 both after set       clk               -8.06247e-11 1.93935e-09  +2.02e-09  0.001
tt_2v5 both after set       steer_na          296.66       296.66       +0.000272  0.298
tt_2v5 both after set       dump_na           0.00286953   0.00283965   -2.99e-05  0.001
tt_2v5 both after set       source_na         296.662      296.662      +0.000246  0.298
tt_2v5 both after set       sink_na           151.352      151.352      +0.000466  0.152
tt_2v5 both after set       net_na            145.308      145.31       +0.00171   0.146
tt_2v5 reset released first set               2.5          2.5          +0         0.001
tt_2v5 reset released first reset             0            0            +0         0.001
tt_2v5 reset released first q                 2.5          2.5          +1.41e-07  0.001
tt_2v5 reset released first qb                2.5999e-09   1.76818e-07  +1.74e-07  0.001
tt_2v5 reset released first clk               2.5          2.5          +1.74e-08  0.001
tt_2v5 reset released first steer_na          296.669      296.669      -0.000427  0.298
tt_2v5 reset released first dump_na           0.00688134   0.00682599   -5.54e-05  0.00101
tt_2v5 reset released first source_na         296.672      296.671      -0.000509  0.298
tt_2v5 reset released first sink_na           151.359      151.359      +0.000327  0.152
tt_2v5 reset released first net_na            145.311      145.307      -0.00383   0.146
tt_2v5 neither after set    set               0            0            +0         0.001
tt_2v5 neither after set    reset             0            0            +0         0.001
tt_2v5 neither after set    q                 2.5          2.5          +3.09e-08  0.001
tt_2v5 neither after set    qb                -1.89176e-09 9.63112e-09  +1.15e-08  0.001
tt_2v5 neither after set    clk               2.5          2.5          +1.54e-08  0.001
tt_2v5 neither after set    steer_na          296.674      296.674      -0.000284  0.298
tt_2v5 neither after set    dump_na           0.00189678   0.00188016   -1.66e-05  0.001
tt_2v5 neither after set    source_na         296.676      296.676      -0.00013   0.298
tt_2v5 neither after set    sink_na           151.363      151.363      -7.51e-05  0.152
tt_2v5 neither after set    net_na            145.311      145.311      -0.000252  0.146
tt_2v5 reset                set               0            0            +0         0.001
tt_2v5 reset                reset             2.5          2.5          +0         0.001
tt_2v5 reset                q                 8.31658e-08  -8.93156e-07 -9.76e-07  0.001
tt_2v5 reset                qb                2.5          2.5          +8.66e-07  0.001
tt_2v5 reset                clk               2.56184e-10  -2.60458e-09 -2.86e-09  0.001
tt_2v5 reset                steer_na          2.24153e-24  2.24153e-24  -4e-30     0.001
tt_2v5 reset                dump_na           296.864      296.864      +0.000134  0.298
tt_2v5 reset                source_na         296.863      296.863      -0.000331  0.298
tt_2v5 reset                sink_na           151.389      151.389      -0.000356  0.152
tt_2v5 reset                net_na            -151.389     -151.394     -0.00473   0.152
tt_2v5 both after reset     set               2.5          2.5          +0         0.001
tt_2v5 both after reset     reset             2.5          2.5          +0         0.001
tt_2v5 both after reset     q                 3.5027e-08   -5.9321e-08  -9.43e-08  0.001
tt_2v5 both after reset     qb                1.33259e-07  -2.00222e-07 -3.33e-07  0.001
tt_2v5 both after reset     clk               -8.53172e-12 1.56712e-10  +1.65e-10  0.001
tt_2v5 both after reset     steer_na          296.648      296.65       +0.00159   0.298
tt_2v5 both after reset     dump_na           0.0289053    0.0289151    +9.83e-06  0.00103
tt_2v5 both after reset     source_na         296.652      296.652      +1.49e-05  0.298
tt_2v5 both after reset     sink_na           151.36       151.36       -0.000402  0.152
tt_2v5 both after reset     net_na            145.287      145.289      +0.00152   0.146
tt_2v5 set released first   set               0            0            +0         0.001
tt_2v5 set released first   reset             2.5          2.5          +0         0.001
tt_2v5 set released first   q                 -1.6182e-08  1.26163e-07  +1.42e-07  0.001
tt_2v5 set released first   qb                2.5          2.5          +6.36e-08  0.001
tt_2v5 set released first   clk               -4.16916e-11 6.75625e-10  +7.17e-10  0.001
tt_2v5 set released first   steer_na          2.24146e-24  2.24146e-24  +4.1e-30   0.001
tt_2v5 set released first   dump_na           296.857      296.857      +0.000283  0.298
tt_2v5 set released first   source_na         296.856      296.856      -0.000235  0.298
tt_2v5 set released first   sink_na           151.384      151.384      -0.000273  0.152
tt_2v5 set released first   net_na            -151.384     -151.384     +0.000219  0.152
tt_2v5 neither after reset  set               0            0            +0         0.001
tt_2v5 neither after reset  reset             0            0            +0         0.001
tt_2v5 neither after reset  q                 -1.44118e-09 6.67869e-09  +8.12e-09  0.001
tt_2v5 neither after reset  qb                2.5          2.5          +2.87e-08  0.001
tt_2v5 neither after reset  clk               4.59005e-11  5.55121e-11  +9.61e-12  0.001
tt_2v5 neither after reset  steer_na          2.24128e-24  2.24128e-24  +3.28e-30  0.001
tt_2v5 neither after reset  dump_na           296.834      296.834      +1.53e-05  0.298
tt_2v5 neither after reset  source_na         296.834      296.834      +0.000174  0.298
tt_2v5 neither after reset  sink_na           151.381      151.381      -2.79e-05  0.152
tt_2v5 neither after reset  net_na            -151.381     -151.381     +9.46e-05  0.152
tt_3v3 set                  set               3.3          3.3          +2.22e-15  0.001
tt_3v3 set                  reset             0            0            +0         0.001
tt_3v3 set                  q                 3.3          3.3          +1.4e-07   0.001
tt_3v3 set                  qb                -4.17898e-08 -2.67659e-07 -2.26e-07  0.001
tt_3v3 set                  clk               3.3          3.3          +1.74e-08  0.001
tt_3v3 set                  steer_na          308.974      308.975      +0.000835  0.31
tt_3v3 set                  dump_na           0.103599     0.103618     +1.94e-05  0.0011
tt_3v3 set                  source_na         308.977      308.977      +0.000175  0.31
tt_3v3 set                  sink_na           158.153      158.153      +0.000386  0.159
tt_3v3 set                  net_na            150.822      150.825      +0.00305   0.152
tt_3v3 both after set       set               3.3          3.3          +1.33e-15  0.001
tt_3v3 both after set       reset             3.3          3.3          +1.33e-15  0.001
tt_3v3 both after set       q                 -7.47081e-08 -1.51922e-07 -7.72e-08  0.001
tt_3v3 both after set       qb                2.12765e-07  1.78174e-07  -3.46e-08  0.001
tt_3v3 both after set       clk               2.56548e-10  -6.41154e-10 -8.98e-10  0.001
tt_3v3 both after set       steer_na          309.004      309.004      -8.55e-05  0.31
tt_3v3 both after set       dump_na           0.00201967   0.00205804   +3.84e-05  0.001
tt_3v3 both after set       source_na         309.006      309.006      -0.000203  0.31
tt_3v3 both after set       sink_na           158.16       158.16       -1.26e-05  0.159
tt_3v3 both after set       net_na            150.844      150.844      -0.000117  0.152
tt_3v3 reset released first set               3.3          3.3          +8.88e-16  0.001
tt_3v3 reset released first reset             0            0            +0         0.001
tt_3v3 reset released first q                 3.3          3.3          +2.78e-07  0.001
tt_3v3 reset released first qb                -8.83052e-09 9.54258e-08  +1.04e-07  0.001
tt_3v3 reset released first clk               3.3          3.3          +1.47e-08  0.001
tt_3v3 reset released first steer_na          309.014      309.014      -0.000441  0.31
tt_3v3 reset released first dump_na           0.00342605   0.00335271   -7.33e-05  0.001
tt_3v3 reset released first source_na         309.016      309.017      +0.00053   0.31
tt_3v3 reset released first sink_na           158.168      158.168      +0.000279  0.159
tt_3v3 reset released first net_na            150.847      150.849      +0.00224   0.152
tt_3v3 neither after set    set               0            0            +0         0.001
tt_3v3 neither after set    reset             0            0            +0         0.001
tt_3v3 neither after set    q                 3.3          3.3          +2.11e-08  0.001
tt_3v3 neither after set    qb                -1.2351e-09  3.6716e-09   +4.91e-09  0.001
tt_3v3 neither after set    clk               3.3          3.3          +1.5e-08   0.001
tt_3v3 neither after set    steer_na          309.019      309.019      -0.000312  0.31
tt_3v3 neither after set    dump_na           0.00203188   0.00202163   -1.02e-05  0.001
tt_3v3 neither after set    source_na         309.021      309.021      -0.000292  0.31
tt_3v3 neither after set    sink_na           158.172      158.172      -0.000335  0.159
tt_3v3 neither after set    net_na            150.847      150.847      -7.17e-06  0.152
tt_3v3 reset                set               0            0            +0         0.001
tt_3v3 reset                reset             3.3          3.3          +1.33e-15  0.001
tt_3v3 reset                q                 -1.12489e-07 5.32926e-07  +6.45e-07  0.001
tt_3v3 reset                qb                3.3          3.3          +4.14e-07  0.001
tt_3v3 reset                clk               -4.35342e-10 2.24997e-09  +2.69e-09  0.001
tt_3v3 reset                steer_na          4.07781e-29  4.07781e-29  +4.6e-35   0.001
tt_3v3 reset                dump_na           309.22       309.22       +0.00037   0.31
tt_3v3 reset                source_na         309.219      309.219      -5.82e-05  0.31
tt_3v3 reset                sink_na           158.201      158.201      +0.00039   0.159
tt_3v3 reset                net_na            -158.201     -158.2       +0.00075   0.159
tt_3v3 both after reset     set               3.3          3.3          +1.33e-15  0.001
tt_3v3 both after reset     reset             3.3          3.3          +1.33e-15  0.001
tt_3v3 both after reset     q                 2.32326e-07  1.93451e-07  -3.89e-08  0.001
tt_3v3 both after reset     qb                1.41048e-07  -3.0761e-07  -4.49e-07  0.001
tt_3v3 both after reset     clk               -1.8291e-10  4.19871e-10  +6.03e-10  0.001
tt_3v3 both after reset     steer_na          308.99       308.992      +0.00188   0.31
tt_3v3 both after reset     dump_na           0.0709403    0.0709433    +2.99e-06  0.00107
tt_3v3 both after reset     source_na         308.995      308.995      -0.00042   0.31
tt_3v3 both after reset     sink_na           158.169      158.169      +0.000334  0.159
tt_3v3 both after reset     net_na            150.82       150.826      +0.00571   0.152
tt_3v3 set released first   set               0            0            +0         0.001
tt_3v3 set released first   reset             3.3          3.3          -8.88e-16  0.001
tt_3v3 set released first   q                 -2.47712e-08 8.70048e-08  +1.12e-07  0.001
tt_3v3 set released first   qb                3.3          3.3          +4.06e-07  0.001
tt_3v3 set released first   clk               -5.09962e-11 7.90001e-10  +8.41e-10  0.001
tt_3v3 set released first   steer_na          4.0778e-29   4.0778e-29   -2.6e-35   0.001
tt_3v3 set released first   dump_na           309.212      309.212      -8.3e-05   0.31
tt_3v3 set released first   source_na         309.212      309.212      +0.000422  0.31
tt_3v3 set released first   sink_na           158.195      158.195      +0.000121  0.159
tt_3v3 set released first   net_na            -158.195     -158.194     +0.000707  0.159
tt_3v3 neither after reset  set               0            0            +0         0.001
tt_3v3 neither after reset  reset             0            0            +0         0.001
tt_3v3 neither after reset  q                 -6.68655e-10 1.81628e-09  +2.48e-09  0.001
tt_3v3 neither after reset  qb                3.3          3.3          +2.01e-08  0.001
tt_3v3 neither after reset  clk               3.83728e-11  7.83819e-11  +4e-11     0.001
tt_3v3 neither after reset  steer_na          4.07779e-29  4.07779e-29  -3.55e-35  0.001
tt_3v3 neither after reset  dump_na           309.188      309.188      +0.000297  0.31
tt_3v3 neither after reset  source_na         309.188      309.187      -0.000532  0.31
tt_3v3 neither after reset  sink_na           158.191      158.191      +1.06e-05  0.159
tt_3v3 neither after reset  net_na            -158.191     -158.191     +6.76e-05  0.159
tt_5v0 set                  set               5            5            +0         0.001
tt_5v0 set                  reset             0            0            +0         0.001
tt_5v0 set                  q                 5            5            +3.81e-07  0.001
tt_5v0 set                  qb                -2.72914e-07 2.74488e-06  +3.02e-06  0.001
tt_5v0 set                  clk               5            5            +3.26e-08  0.001
tt_5v0 set                  steer_na          340.575      340.562      -0.013     0.342
tt_5v0 set                  dump_na           0.172169     0.172112     -5.73e-05  0.00117
tt_5v0 set                  source_na         340.51       340.51       +0.000294  0.342
tt_5v0 set                  sink_na           175.721      175.721      -0.000428  0.177
tt_5v0 set                  net_na            164.857      164.808      -0.049     0.166
tt_5v0 both after set       set               5            5            +0         0.001
tt_5v0 both after set       reset             5            5            +0         0.001
tt_5v0 both after set       q                 -8.7847e-08  -8.24675e-08 +5.38e-09  0.001
tt_5v0 both after set       qb                1.81671e-07  2.10099e-07  +2.84e-08  0.001
tt_5v0 both after set       clk               7.46188e-10  -4.81363e-10 -1.23e-09  0.001
tt_5v0 both after set       steer_na          340.611      340.611      -0.00016   0.342
tt_5v0 both after set       dump_na           0.0023039    0.00226389   -4e-05     0.001
tt_5v0 both after set       source_na         340.545      340.545      -0.000471  0.342
tt_5v0 both after set       sink_na           175.732      175.732      +0.000141  0.177
tt_5v0 both after set       net_na            164.879      164.867      -0.0125    0.166
tt_5v0 reset released first set               5            5            +0         0.001
tt_5v0 reset released first reset             0            0            +0         0.001
tt_5v0 reset released first q                 5            5            +2.77e-07  0.001
tt_5v0 reset released first qb                5.89887e-08  -3.21375e-07 -3.8e-07   0.001
tt_5v0 reset released first clk               5            5            +2.78e-08  0.001
tt_5v0 reset released first steer_na          340.623      340.624      +0.00129   0.342
tt_5v0 reset released first dump_na           0.0168867    0.0169358    +4.91e-05  0.00102
tt_5v0 reset released first source_na         340.558      340.558      +0.000276  0.342
tt_5v0 reset released first sink_na           175.742      175.742      +0.000478  0.177
tt_5v0 reset released first net_na            164.881      164.882      +0.00108   0.166
tt_5v0 neither after set    set               0            0            +0         0.001
tt_5v0 neither after set    reset             0            0            +0         0.001
tt_5v0 neither after set    q                 5            5            +2.02e-08  0.001
tt_5v0 neither after set    qb                -7.73852e-10 2.39899e-08  +2.48e-08  0.001
tt_5v0 neither after set    clk               5            5            +2.08e-08  0.001
tt_5v0 neither after set    steer_na          340.629      340.629      -1.62e-05  0.342
tt_5v0 neither after set    dump_na           0.00238739   0.00235712   -3.03e-05  0.001
tt_5v0 neither after set    source_na         340.563      340.563      -0.00021   0.342
tt_5v0 neither after set    sink_na           175.747      175.747      +2.27e-05  0.177
tt_5v0 neither after set    net_na            164.882      164.882      -9.51e-05  0.166
tt_5v0 reset                set               0            0            +0         0.001
tt_5v0 reset                reset             5            5            +0         0.001
tt_5v0 reset                q                 1.31601e-08  6.76884e-08  +5.45e-08  0.001
tt_5v0 reset                qb                5            5            +3.66e-07  0.001
tt_5v0 reset                clk               5.62171e-10  4.30477e-10  -1.32e-10  0.001
tt_5v0 reset                steer_na          4.3238e-29   4.3238e-29   -1.85e-35  0.001
tt_5v0 reset                dump_na           340.871      340.871      +9.05e-05  0.342
tt_5v0 reset                source_na         340.798      340.798      +6.38e-05  0.342
tt_5v0 reset                sink_na           175.782      175.782      +0.000184  0.177
tt_5v0 reset                net_na            -175.782     -175.782     -0.000205  0.177
tt_5v0 both after reset     set               5            5            +0         0.001
tt_5v0 both after reset     reset             5            5            +0         0.001
tt_5v0 both after reset     q                 -7.05445e-08 -1.42615e-07 -7.21e-08  0.001
tt_5v0 both after reset     qb                3.70125e-09  6.56045e-07  +6.52e-07  0.001
tt_5v0 both after reset     clk               8.44596e-10  -2.29824e-10 -1.07e-09  0.001
tt_5v0 both after reset     steer_na          340.597      340.594      -0.00312   0.342
tt_5v0 both after reset     dump_na           0.0673086    0.067306     -2.59e-06  0.00107
tt_5v0 both after reset     source_na         340.531      340.531      -0.000314  0.342
tt_5v0 both after reset     sink_na           175.741      175.741      +0.00043   0.177
tt_5v0 both after reset     net_na            164.858      164.85       -0.00775   0.166
tt_5v0 set released first   set               0            0            +0         0.001
tt_5v0 set released first   reset             5            5            +0         0.001
tt_5v0 set released first   q                 2.23246e-08  -1.51801e-08 -3.75e-08  0.001
tt_5v0 set released first   qb                5            5            +2.38e-08  0.001
tt_5v0 set released first   clk               6.02389e-10  2.74069e-10  -3.28e-10  0.001
tt_5v0 set released first   steer_na          4.3238e-29   4.3238e-29   +7.14e-36  0.001
tt_5v0 set released first   dump_na           340.863      340.863      -0.000169  0.342
tt_5v0 set released first   source_na         340.79       340.79       -0.000226  0.342
tt_5v0 set released first   sink_na           175.774      175.774      -0.000265  0.177
tt_5v0 set released first   net_na            -175.774     -175.773     +0.00147   0.177
tt_5v0 neither after reset  set               0            0            +0         0.001
tt_5v0 neither after reset  reset             0            0            +0         0.001
tt_5v0 neither after reset  q                 -1.98544e-11 2.07592e-08  +2.08e-08  0.001
tt_5v0 neither after reset  qb                5            5            +1.77e-08  0.001
tt_5v0 neither after reset  clk               4.86998e-10  6.17849e-10  +1.31e-10  0.001
tt_5v0 neither after reset  steer_na          4.32379e-29  4.32379e-29  +9.57e-36  0.001
tt_5v0 neither after reset  dump_na           340.832      340.832      -0.000262  0.342
tt_5v0 neither after reset  source_na         340.76       340.76       +0.000253  0.342
tt_5v0 neither after reset  sink_na           175.769      175.769      +0.000379  0.177
tt_5v0 neither after reset  net_na            -175.769     -175.769     -0.000287  0.177
====== ==================== ================= ============ ============ ========== =========

Tests
-----

``tests/test_latch.py`` runs the measures of the template in ngspice on piecewise-linear waveforms and
checks them against hand figures, including a negative delay, an output that answers too early or too
late, and a window that leaves the run. It reads made-up logs of a supply, which must fail on a
missing-model line, an error line, a repeated point, a missing or garbled figure, a missing phase or
drive, a node outside the rails and a transient that starts away from its operating point. It checks
each limit of the both-asserted verdict and each tolerance of the comparison just inside and just past
it, and it runs the deck of the schematic latch at 3.3 V.
