timing_ramp
===========

``timing_ramp`` charges and discharges the timing capacitor of ``relax_osc``. A source of four copies of
the ``pbias`` diode unit (``MPS1`` to ``MPS4``) feeds the net ``up`` at all times, and a sink of two
copies of the ``nbias`` diode unit (``MNK1``, ``MNK2``) draws from ``ramp`` at all times. A steering pair
decides where the source current goes. While ``qb`` is low, ``MPP`` passes it onto ``ramp``. While ``qb``
is high, ``MPP`` is off, ``MND`` holds ``dump`` at ``VSS`` and ``MPR``, whose gate is on ``VSS``, takes
the current into ``dump``. The ramp therefore charges with ``I_up = I_S - I_dn`` (about ``2 I_B``) while
``qb`` is low and discharges with ``I_dn`` (about ``2 I_B``) while ``qb`` is high. ``C_T`` is a
``cap_mim_m3_1`` plate from ``ramp`` to ``VSS``. The cell has no ``q`` input, because only ``qb`` drives
it.

No mirror device is ever switched, so the gates on ``pbias`` and ``nbias`` stay put at the edges. In the
first trial of the design the sources were switched at their source terminals instead, and the gate
charge of the copies kicked ``pbias`` and ``nbias`` so that ``ramp`` moved by 20 to 24 mV at each edge.

The steering pair then sat in its own n-well on ``up``. With ``qb`` high, ``up`` falls to the
source-gate voltage of ``MPR`` above ``dump`` (0.93 V at ``tt``), below ``vhigh`` (1.05 V), so the drain
of ``MPP`` in that well was forward biased near the top of the swing. The testbench below, run on that
netlist (digest ``c40e47ffcadf``), found ``up`` at 0.78 V with ``ramp`` held at ``vhigh`` (1.35 V) at
``ff_hot_5v0`` and ``qb`` high, and 8.4 nA leaving ``ramp`` besides the 208.7 nA of the sink. Both bodies
of the pair are now on ``VDD``. The steps of the two versions differ by at most 0.07 mV at ``tt``.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (µm)
     - count
   * - source ``MPS1`` to ``MPS4``, gate ``pbias``
     - 2/8
     - 4
   * - pass ``MPP``, gate ``qb``, and dump ``MPR``, gate ``VSS``
     - 0.42/0.5
     - 1 each
   * - dump switch ``MND``, gate ``qb``
     - 1/0.5
     - 1
   * - sink ``MNK1``, ``MNK2``, gate ``nbias``
     - 10/2
     - 2
   * - ``C_T``
     - 22.1 by 22.1
     - 1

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
     - input
     - gate line of the PMOS mirrors, from ``beta_bias``
   * - ``nbias``
     - input
     - gate line of the NMOS mirrors, from ``beta_bias``
   * - ``qb``
     - input
     - low to charge ``ramp``, high to discharge it, full swing
   * - ``ramp``
     - inout
     - timing node, the top plate of ``C_T``

Testbench
---------

You run the cell's own testbench with::

    .venv/bin/python -m abiwake.timing_ramp build/schematic/timing_ramp.spice \
        --bias build/extracted/beta_bias.spice --delays build/comparator/delay.json \
        --folder build/timing_ramp/runs --table build/timing_ramp/ramp

It places the cell on the extracted ``beta_bias`` with nothing else on ``ramp`` and writes
``build/timing_ramp/ramp.md`` and ``ramp.json``. ``--corners`` limits the lock corners. The run copies both
netlists into its run folder before the first deck and prints the first 12 hex digits of their SHA-256
with the tables, so a netlist written anew during the run can't mix two designs in one table.

The testbench is the deck template ``testbenches/timing_ramp.sp.j2``. It is rendered once for each corner
and run as one ngspice process, two corners at a time, so the kit's library is read once a corner. The
deck holds every point of its corner. Each point sets the sources with ``alterparam`` and ``reset`` and
solves a fresh operating point from the nodeset of the bias nodes, so no device's geometry is ever
altered. ``ramp`` is held through 1 mΩ from a source at ``vlow`` or ``vhigh`` plus a shift, and is freed
for the transient by raising that resistor to 1e18 Ω, which leaks less than 1e-17 A. Each point prints
``point = K``, the list of its node voltages and then its figures, and the run fails when a node lies
more than 10 mV outside the rails at any point. It also fails on an error, fatal or missing-model line
in the log, on a missing, repeated or garbled figure, and on a point whose ``ramp``, net current and
capacitance all repeat the previous point's, since a point whose analysis failed can print the
previous figures again. It does the following:

#. Hold ``ramp`` with a source at the bias cell's own ``vlow`` and ``vhigh``, with ``qb`` low and high,
   at the 18 lock corners, at ``tt`` 27 °C at 2.5 and 5.0 V, and at ``sf`` 85 °C 2.5 V. Read ``I_S``
   (the ``MPS`` drain currents), ``I_dn`` (the ``MNK`` drain currents), the diode currents on ``pbias``
   (``I_B``) and ``nbias`` (``I_B(n)``) and the net current into ``ramp``. Read C on ``ramp`` from an AC
   point at 10 MHz, because below about 1 MHz the held ramp moves ``nbias`` through the sinks'
   gate-drain capacitance and the reading grows by up to 2 %.
#. At ``tt`` 27 °C at 2.5, 3.3 and 5.0 V, start ``ramp`` at ``vlow`` and drive ``qb`` with 10 ns edges,
   4.4 µs low and 4.4 µs high, for two cycles. The transient must start within 10 mV of ``pbias``,
   ``nbias``, ``vlow`` and ``vhigh`` of the held point with ``ramp`` at ``vlow`` and ``qb`` low. At each ``qb`` edge, fit straight lines to ``ramp`` from
   1.2 to 0.1 µs before the edge and from 0.3 to 1.4 µs after it, and take the step as the difference of
   the two lines at the edge. C on ``ramp`` is ``I_dn`` over the discharge slope in the same windows, and
   must agree with the 10 MHz reading at ``tt`` to 2 %. The charge is C times the step, and its share of
   ``C dV`` is the step over ``dV = vhigh - vlow``.
#. Hold ``ramp`` at ``vhigh`` plus the overshoot with ``qb`` low, and at ``vlow`` less the overshoot with
   ``qb`` low and high, at the 18 lock corners and at ``sf`` 85 °C 2.5 V. The overshoot past ``vhigh``
   is the up slope (net current at ``vhigh`` over C) times ``t_dH``, and the one past ``vlow`` the down
   slope times ``t_dL``, with the delays of the same corner from ``build/comparator/delay.json``. That
   table has no delays at 85 °C and 2.5 V, so the run takes those of ``sf_hot`` there. The deck works
   out the overshoots from its own held figures with ``let``, and the run fails when one of these
   points holds ``ramp`` more than 10 µV away from the level plus or less the overshoot that the judge
   works out from the same printed figures. Read ``V_DS - V_DSsat`` of every ``MPS`` and ``MNK`` unit in
   its forward sense.

.. list-table::
   :header-rows: 1

   * - check
     - limit
     - where
   * - ``I_S/I_B``, ``I_dn/I_B(n)``, net current over ``I_B``
     - within 3 % of the ``tt``, 27 °C value at the same supply in the same state
     - 18 lock corners, both ramp levels, both ``qb`` states
   * - step at a ``qb`` edge
     - at most 1 % of ``C dV``
     - every edge at 2.5, 3.3 and 5.0 V
   * - ``V_DS - V_DSsat``
     - at least 0.1 V
     - every ``MPS`` and ``MNK`` unit, 19 corners

The 3 % budget covers the spread of the ratios over the MOS corners and temperatures. How they move
with the supply belongs to the supply bench, so the lock corners at 2.5 V and 5.0 V are held to the
``tt`` rows at 2.5 V and 5.0 V. Those rows and the one at ``sf`` 85 °C 2.5 V are printed but not judged.
The command exits with 1 when a check fails and with 2 when a measurement can't be made, such as a
missing input, a missing figure in ngspice's output, an ngspice failure or a node outside the rails.
``tests/test_timing_ramp.py`` holds the measurement code to each limit on made-up data and logs, and runs
the bench at ``tt`` on freshly netlisted schematics.

With ``--against`` and the ``ramp.json`` of an earlier run, the command also compares every figure with
that run and lists the old value, the new one and the difference, with the largest move of each kind of
figure first. A figure that moves past its tolerance, or that is in one run only, fails the run. Both
runs solve the same netlists from the same nodeset and ngspice prints six digits, so a figure read from
an operating point, or worked out from such figures, agrees to about 1e-5 of itself. It may move by 1e-4
of itself, a tenth of ngspice's ``reltol``, and a deviation from ``tt``, which is made of two ratios, by
0.02 percentage points. A step is the difference of two lines fitted through ``ramp``, so it may move by
``vntol`` (1 µV), its charge by 1 µV on 1 pF, its share of ``C dV`` by 1 µV of the 0.67 V swing at 2.5 V
(1.5e-4 %), and the growth of the step by 2 µV.

Deck against the earlier testbench
----------------------------------

The earlier testbench started an ngspice process for each of its 141 held and saturation points and
each of its three transients, and every process read the kit's library first. The deck testbench starts
one process a corner (21 in all). Both were run on the same inputs (digests ``5fdc7bc498f2`` for
``timing_ramp``, ``881520822c44`` for ``beta_bias`` and ``c4adbb1015bf`` for ``delay.json``), on cores
0 and 1 of a machine that other jobs kept loaded, so the wall times are an upper bound:

.. list-table::
   :header-rows: 1

   * - testbench
     - command
     - wall time
     - user CPU time
   * - one process a point (commit ``e00ec1c``)
     - ``taskset -c 0,1 make ramptest``
     - 27 min 57 s
     - 13 min 23 s
   * - one deck a corner
     - the command above with ``--against build/old/ramp.json``, under ``taskset -c 0,1``
     - 3 min 51 s
     - 2 min 28 s

The first run's ``ramp.json`` was copied to ``build/old/ramp.json`` before the second. The second run
compared 1331 figures at every corner with the first, and none moved past its tolerance. The table gives
the largest move of each kind of figure over all corners, states and edges.

.. list-table::
   :header-rows: 1

   * - figure
     - count
     - largest move at
     - old
     - new
     - difference
     - tolerance
   * - ``capacitance_ff``
     - 1
     - ``capacitance_ff``
     - 997.372
     - 997.372
     - +4.45e-07
     - 0.0997
   * - ``capacitance_read_ff``
     - 1
     - ``capacitance_read_ff``
     - 997.308
     - 997.308
     - +0
     - 0.0997
   * - ``growth_mv``
     - 4
     - ``growth_mv/4``
     - -0.710141
     - -0.710141
     - +5.25e-07
     - 0.002
   * - ``ratios/i_b_na``
     - 21
     - ``ratios/tt/i_b_na``
     - 74.9824
     - 74.9824
     - +0
     - 0.0075
   * - ``ratios/i_bn_na``
     - 21
     - ``ratios/tt/i_bn_na``
     - 79.0277
     - 79.0277
     - +0
     - 0.0079
   * - ``ratios/states/capacitance_ff``
     - 84
     - ``ratios/tt/states/vlow_qb_low/capacitance_ff``
     - 998.061
     - 998.061
     - +0
     - 0.0998
   * - ``ratios/states/deviation_pct/net``
     - 84
     - ``ratios/sf_cold_2v5/states/vhigh_qb_low/deviation_pct/net``
     - -2.17601
     - -2.1769
     - -0.000884
     - 0.02
   * - ``ratios/states/deviation_pct/sink``
     - 84
     - ``ratios/tt/states/vlow_qb_low/deviation_pct/sink``
     - 0
     - 0
     - +0
     - 0.02
   * - ``ratios/states/deviation_pct/source``
     - 84
     - ``ratios/tt/states/vlow_qb_low/deviation_pct/source``
     - 0
     - 0
     - +0
     - 0.02
   * - ``ratios/states/i_dn_na``
     - 84
     - ``ratios/tt/states/vlow_qb_low/i_dn_na``
     - 156.085
     - 156.085
     - +0
     - 0.0156
   * - ``ratios/states/i_s_na``
     - 84
     - ``ratios/tt/states/vlow_qb_low/i_s_na``
     - 309.105
     - 309.105
     - +0
     - 0.0309
   * - ``ratios/states/net``
     - 84
     - ``ratios/sf_cold_2v5/states/vhigh_qb_low/net``
     - 1.91491
     - 1.91489
     - -1.73e-05
     - 0.000191
   * - ``ratios/states/net_na``
     - 84
     - ``ratios/sf_cold_2v5/states/vhigh_qb_low/net_na``
     - 110.626
     - 110.625
     - -0.001
     - 0.0111
   * - ``ratios/states/sink``
     - 84
     - ``ratios/tt/states/vlow_qb_low/sink``
     - 1.97507
     - 1.97507
     - +0
     - 0.000198
   * - ``ratios/states/source``
     - 84
     - ``ratios/tt/states/vlow_qb_low/source``
     - 4.12237
     - 4.12237
     - +0
     - 0.000412
   * - ``ratios/temp``
     - 21
     - ``ratios/tt/temp``
     - 27
     - 27
     - +0
     - 0.0027
   * - ``ratios/vdd``
     - 21
     - ``ratios/tt/vdd``
     - 3.3
     - 3.3
     - +0
     - 0.00033
   * - ``ratios/vhigh``
     - 21
     - ``ratios/tt/vhigh``
     - 1.04943
     - 1.04943
     - +0
     - 0.000105
   * - ``ratios/vlow``
     - 21
     - ``ratios/tt/vlow``
     - 0.349873
     - 0.349873
     - +0
     - 3.5e-05
   * - ``saturation/bottom``
     - 19
     - ``saturation/tt/bottom``
     - 0.309624
     - 0.309624
     - +0
     - 3.1e-05
   * - ``saturation/down_slope_v_per_us``
     - 19
     - ``saturation/tt/down_slope_v_per_us``
     - 0.156396
     - 0.156396
     - +0
     - 1.56e-05
   * - ``saturation/overshoot_bottom_mv``
     - 19
     - ``saturation/tt/overshoot_bottom_mv``
     - 40.2493
     - 40.2493
     - +0
     - 0.00402
   * - ``saturation/overshoot_top_mv``
     - 19
     - ``saturation/sf_cold_2v5/overshoot_top_mv``
     - 34.9577
     - 34.9574
     - -0.000316
     - 0.0035
   * - ``saturation/sink_margin``
     - 19
     - ``saturation/tt/sink_margin``
     - 0.270814
     - 0.270814
     - +0
     - 2.71e-05
   * - ``saturation/sink_vds``
     - 19
     - ``saturation/tt/sink_vds``
     - 0.309623
     - 0.309623
     - +0
     - 3.1e-05
   * - ``saturation/sink_vdsat``
     - 19
     - ``saturation/tt/sink_vdsat``
     - 0.0388094
     - 0.0388094
     - +0
     - 3.88e-06
   * - ``saturation/source_margin``
     - 19
     - ``saturation/tt/source_margin``
     - 1.82274
     - 1.82274
     - +0
     - 0.000182
   * - ``saturation/source_vds``
     - 19
     - ``saturation/tt/source_vds``
     - 1.94736
     - 1.94736
     - +0
     - 0.000195
   * - ``saturation/source_vdsat``
     - 19
     - ``saturation/tt/source_vdsat``
     - 0.124618
     - 0.124618
     - +0
     - 1.25e-05
   * - ``saturation/t_dh_ns``
     - 19
     - ``saturation/tt/t_dh_ns``
     - 271.217
     - 271.217
     - +0
     - 0.0271
   * - ``saturation/t_dl_ns``
     - 19
     - ``saturation/tt/t_dl_ns``
     - 257.355
     - 257.355
     - +0
     - 0.0257
   * - ``saturation/top``
     - 19
     - ``saturation/tt/top``
     - 1.09014
     - 1.09014
     - +0
     - 0.000109
   * - ``saturation/up_slope_v_per_us``
     - 19
     - ``saturation/sf_cold_2v5/up_slope_v_per_us``
     - 0.110976
     - 0.110975
     - -1e-06
     - 1.11e-05
   * - ``steps/capacitance_ff``
     - 3
     - ``steps/tt/capacitance_ff``
     - 997.372
     - 997.372
     - +4.45e-07
     - 0.0997
   * - ``steps/charging_capacitance_ff``
     - 3
     - ``steps/tt_5v0/charging_capacitance_ff``
     - 997.369
     - 997.369
     - +1.84e-06
     - 0.0997
   * - ``steps/dv``
     - 3
     - ``steps/tt_2v5/dv``
     - 0.670055
     - 0.670055
     - +0
     - 6.7e-05
   * - ``steps/edges/charge_fc``
     - 12
     - ``steps/tt_5v0/edges/4/charge_fc``
     - -1.41237
     - -1.41237
     - +3.9e-07
     - 0.001
   * - ``steps/edges/share_pct``
     - 12
     - ``steps/tt_5v0/edges/4/share_pct``
     - -0.183016
     - -0.183016
     - +5.06e-08
     - 0.00015
   * - ``steps/edges/slope_after_v_per_us``
     - 12
     - ``steps/tt_5v0/edges/4/slope_after_v_per_us``
     - 0.165781
     - 0.165781
     - -2.07e-09
     - 1.66e-05
   * - ``steps/edges/slope_before_v_per_us``
     - 12
     - ``steps/tt_5v0/edges/1/slope_before_v_per_us``
     - 0.162921
     - 0.162921
     - -1.81e-09
     - 1.63e-05
   * - ``steps/edges/step_mv``
     - 12
     - ``steps/tt_5v0/edges/4/step_mv``
     - -1.41619
     - -1.41619
     - +3.92e-07
     - 0.001
   * - ``steps/edges/time_us``
     - 12
     - ``steps/tt_2v5/edges/1/time_us``
     - 4.405
     - 4.405
     - +0
     - 0.000441
   * - ``steps/start``
     - 3
     - ``steps/tt_2v5/start``
     - 0.335115
     - 0.335115
     - +0
     - 3.35e-05
   * - ``steps/vdd``
     - 3
     - ``steps/tt_2v5/vdd``
     - 2.5
     - 2.5
     - +0
     - 0.00025
   * - ``steps/vhigh``
     - 3
     - ``steps/tt_2v5/vhigh``
     - 1.00517
     - 1.00517
     - +0
     - 0.000101
   * - ``steps/vlow``
     - 3
     - ``steps/tt_2v5/vlow``
     - 0.335115
     - 0.335115
     - +0
     - 3.35e-05

The largest moves are one unit in the sixth printed digit of a current (the net current at
``sf_cold_2v5`` with ``ramp`` at ``vhigh`` and ``qb`` low), which carries into its ratio, its deviation
from ``tt_2v5``, the up slope and the overshoot past ``vhigh`` at that corner. The transient figures
agree to better than 1e-6 mV.



Results
-------

The tables below are from ``make ramptest``, which runs the command above, on netlist digests
``5fdc7bc498f2`` (``timing_ramp``, the pair's bodies on ``VDD``), ``678aba7fe14c`` (``beta_bias``) and
``78fc69c1d06f`` (``delay.json``). It took 1 min 42 s on eight cores (12 min of CPU time) and passed.

The ratios at ``tt`` against the supply, and at the hot low-supply corner:

========== ======= ======== ======== ========= =========== ========= ==========
corner     ramp at ramp (V) I_B (nA) I_S/I_B   I_dn/I_B(n) net/I_B   net/I_B
                                     (qb low)              (qb low)  (qb high)
========== ======= ======== ======== ========= =========== ========= ==========
tt_2v5     vlow    0.335    73.7     4.027     1.973       2.002     -2.025
tt_2v5     vhigh   1.005    73.7     4.025     2.014       1.958     -2.067
tt         vlow    0.350    75.0     4.122     1.975       2.041     -2.082
tt         vhigh   1.049    75.0     4.120     2.016       1.995     -2.125
tt_5v0     vlow    0.387    78.8     4.322     1.979       2.118     -2.205
tt_5v0     vhigh   1.161    78.8     4.319     2.019       2.070     -2.250
sf_hot_2v5 vlow    0.394    87.2     4.016     1.989       1.972     -2.040
sf_hot_2v5 vhigh   1.181    87.2     4.011     2.027       1.929     -2.079
========== ======= ======== ======== ========= =========== ========= ==========

Over all 21 corners, ``I_S/I_B`` moves by at most 0.017 with ``qb``, and ``I_dn/I_B(n)`` not at all. The
largest deviation from ``tt`` at the same supply over both ramp levels and both ``qb`` states, at each
lock corner:

=========== =========== =========== =============== ===========
corner      held to     I_S/I_B (%) I_dn/I_B(n) (%) net/I_B (%)
=========== =========== =========== =============== ===========
tt_cold     tt          +0.19       -0.94           +0.55
tt_hot      tt          -0.22       +0.62           -0.51
ss          tt          -0.43       -0.08           -0.52
ss_cold     tt          -0.37       -1.00           -0.61
ss_hot      tt          -0.52       +0.54           -0.85
ff          tt          +0.44       +0.08           +0.37
ff_cold     tt          +0.74       -0.87           +1.24
ff_hot      tt          +0.27       +0.70           +0.51
sf          tt          -0.70       +0.15           -1.84
sf_cold     tt          -0.73       -0.81           -1.57
sf_hot      tt          -0.71       +0.80           -1.80
fs          tt          +0.71       -0.14           +1.45
fs_cold     tt          +1.10       -1.07           +2.38
fs_hot      tt          +0.49       +0.46           +0.75
ss_cold_2v5 tt_2v5      -1.07       -1.07           -1.45
sf_cold_2v5 tt_2v5      -1.44       -0.87           -2.18
ff_hot_5v0  tt_5v0      -0.58       +0.65           -0.78
=========== =========== =========== =============== ===========

Every lock corner holds the 3 % budget. The net ratio is the tightest (2.38 % at ``fs_cold``), because
``I_up = I_S - I_dn`` doubles the share of a move in ``I_S``. The ratios do move with the supply, because
the copies' source-drain voltage follows ``VDD`` while the diode's does not: ``I_S/I_B`` at ``tt`` is
4.027 at 2.5 V and 4.322 at 5.0 V. The threshold string's copy and the ``nbias`` diode's feed move with
it, so the frequency does not (the relax_osc guide, section Frequency and duty). The net current at ``qb`` high is ``-I_dn`` over
the ``pbias`` diode current, so it also carries the ratio of the bias cell's own ``nbias`` and ``pbias``
diode currents, which is 1.026 at 2.5 V, 1.054 at 3.3 V and 1.114 at 5.0 V.

The steps at ``tt``, where edges 1 and 3 turn the ramp from charging to discharging:

======= ==== ======= ========= =========== ==============
VDD (V) edge qb      step (mV) charge (fC) share of C dV
======= ==== ======= ========= =========== ==============
2.5     1    rising  -2.09     -2.08       -0.31 %
2.5     2    falling -0.80     -0.80       -0.12 %
2.5     3    rising  -2.07     -2.07       -0.31 %
2.5     4    falling -0.72     -0.72       -0.11 %
3.3     1    rising  -2.16     -2.16       -0.31 %
3.3     2    falling -1.17     -1.17       -0.17 %
3.3     3    rising  -2.15     -2.15       -0.31 %
3.3     4    falling -1.07     -1.07       -0.15 %
5.0     1    rising  -2.34     -2.33       -0.30 %
5.0     2    falling -1.61     -1.60       -0.21 %
5.0     3    rising  -2.33     -2.33       -0.30 %
5.0     4    falling -1.45     -1.44       -0.19 %
======= ==== ======= ========= =========== ==============

Every step leaves ``ramp`` lower and stays below a third of the 1 % budget. From 2.5 to 5.0 V the step
grows by 0.25 and 0.26 mV at the rising edges of ``qb`` and by 0.81 and 0.73 mV at the falling ones. C on
``ramp`` at ``tt``, 3.3 V is 997.4 fF from the discharge slope and 997.3 fF at 10 MHz. This is ``C_T``
plus the cell's own devices, and the period comparison takes it.

The least saturation margins, with ``ramp`` past ``vlow`` and ``vhigh`` by the overshoot:

=========== =========== ========== ========== ========== ========== ============ ==========
corner      delays      below      above      bottom (V) top (V)    source (V)   sink (V)
            from        vlow (mV)  vhigh (mV)
=========== =========== ========== ========== ========== ========== ============ ==========
tt          tt          40.3       40.7       0.310      1.090      1.823        0.271
tt_cold     tt_cold     37.5       38.3       0.243      0.880      1.780        0.213
tt_hot      tt_hot      41.2       41.2       0.368      1.268      1.798        0.321
ss          ss          42.0       42.2       0.307      1.088      1.744        0.268
ss_cold     ss_cold     39.1       39.6       0.240      0.877      1.704        0.210
ss_hot      ss_hot      43.0       42.9       0.365      1.266      1.752        0.318
ff          ff          38.5       39.2       0.313      1.093      1.899        0.274
ff_cold     ff_cold     36.0       36.9       0.246      0.882      1.855        0.216
ff_hot      ff_hot      39.4       39.4       0.371      1.270      1.826        0.324
sf          sf          38.5       38.1       0.310      1.084      1.708        0.272
sf_cold     sf_cold     36.1       35.8       0.243      0.874      1.664        0.213
sf_hot      sf_hot      39.2       38.5       0.369      1.263      1.732        0.322
fs          fs          41.8       43.2       0.309      1.096      1.933        0.270
fs_cold     fs_cold     38.7       40.6       0.243      0.886      1.895        0.213
fs_hot      fs_hot      43.2       43.4       0.367      1.273      1.827        0.320
ss_cold_2v5 ss_cold_2v5 37.7       38.7       0.227      0.832      1.032        0.197
sf_cold_2v5 sf_cold_2v5 34.8       35.0       0.230      0.828      0.990        0.200
ff_hot_5v0  ff_hot_5v0  42.9       42.1       0.407      1.392      3.361        0.360
sf_hot_2v5  sf_hot      37.8       37.3       0.356      1.218      1.032        0.309
=========== =========== ========== ========== ========== ========== ============ ==========

The sink is the tighter role. Its least margin is 0.197 V at ``ss_cold_2v5``, with ``ramp`` at 0.227 V,
at the bottom of the swing and the same in both ``qb`` states. The source keeps at least 0.990 V, least
at ``sf_cold_2v5`` at the top of the swing.
