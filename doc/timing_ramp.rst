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
``build/timing_ramp/ramp.md`` and ``ramp.json``. ``--corners`` limits the lock corners. Every deck starts
from the nodeset of the bias nodes, and every operating point fails the run when a node lies more than
10 mV outside the rails. The run copies both netlists into its run folder before the first deck and
prints the first 12 hex digits of their SHA-256 with the tables, so a netlist written anew during the
run can't mix two designs in one table. It does the following:

#. Hold ``ramp`` with a source at the bias cell's own ``vlow`` and ``vhigh``, with ``qb`` low and high,
   at the 18 lock corners, at ``tt`` 27 °C at 2.5 and 5.0 V, and at ``sf`` 85 °C 2.5 V. Read ``I_S``
   (the ``MPS`` drain currents), ``I_dn`` (the ``MNK`` drain currents), the diode currents on ``pbias``
   (``I_B``) and ``nbias`` (``I_B(n)``) and the net current into ``ramp``. Read C on ``ramp`` from an AC
   point at 10 MHz, because below about 1 MHz the held ramp moves ``nbias`` through the sinks'
   gate-drain capacitance and the reading grows by up to 2 %.
#. At ``tt`` 27 °C at 2.5, 3.3 and 5.0 V, start ``ramp`` at ``vlow`` and drive ``qb`` with 10 ns edges,
   4.4 µs low and 4.4 µs high, for two cycles. At each ``qb`` edge, fit straight lines to ``ramp`` from
   1.2 to 0.1 µs before the edge and from 0.3 to 1.4 µs after it, and take the step as the difference of
   the two lines at the edge. C on ``ramp`` is ``I_dn`` over the discharge slope in the same windows, and
   must agree with the 10 MHz reading at ``tt`` to 2 %. The charge is C times the step, and its share of
   ``C dV`` is the step over ``dV = vhigh - vlow``.
#. Hold ``ramp`` at ``vhigh`` plus the overshoot with ``qb`` low, and at ``vlow`` less the overshoot with
   ``qb`` low and high, at the 18 lock corners and at ``sf`` 85 °C 2.5 V. The overshoot past ``vhigh``
   is the up slope (net current at ``vhigh`` over C) times ``t_dH``, and the one past ``vlow`` the down
   slope times ``t_dL``, with the delays of the same corner from ``build/comparator/delay.json``. That
   table has no delays at 85 °C and 2.5 V, so the run takes those of ``sf_hot`` there. Read
   ``V_DS - V_DSsat`` of every ``MPS`` and ``MNK`` unit in its forward sense.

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
``tests/test_timing_ramp.py`` holds the measurement code to each limit on made-up data and runs the bench
at ``tt`` on freshly netlisted schematics.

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
