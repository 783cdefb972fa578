comparator
==========

``comparator`` decides when ``ramp`` crosses a threshold. ``relax_osc`` places it twice: one instance
compares ``ramp`` on ``inp`` with ``vhigh`` on ``inn`` and asserts ``reset``, and the other compares
``vlow`` on ``inp`` with ``ramp`` on ``inn`` and asserts ``set``. The output is high when ``inp`` is above
``inn``.

The first stage is a PMOS pair with an NMOS mirror load. Its tail is four copies of the 2/8 µm
``pbias`` diode unit of ``beta_bias``, so it carries four times ``I_B`` (300 nA at ``tt``, 27 °C). The
pair and the load are each laid out as one row in the order dummy, A, B, B, A, dummy, with the pair's
bulk on its own n-well tied to ``tail``. The second stage is a small NMOS (``MNS``) on the first-stage
output ``first`` against one ``pbias`` copy (``MPS``), which carries the current of one load unit. A
long-channel inverter (0.42/4 µm) drives ``out``, to limit its crossover current while the second stage
slews.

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
   * - ``inp``
     - input
     - non-inverting input
   * - ``inn``
     - input
     - inverting input
   * - ``out``
     - output
     - high when ``inp`` is above ``inn``, full swing

Sizes
-----

``abiwake size`` writes the table ``[comparator]`` of ``design/sizes.toml``. It counts the tail as
``round(300 nA / I_B)`` copies of the ``pbias`` unit and the second-stage source as the tail count over
twice the load units per side, so that ``MPS`` carries one load unit's current. Every copy has the unit's
own width and length, because the kit's models are binned.

The pair is sized first at the hot, low-supply crossing: 85 °C and 2.5 V, with ``vhigh`` at 1.25 V and
1.38 times the 27 °C unit current. There the input range ``VDD - vhigh - V_SG(pair) - V_SDsat(tail)``
must keep 0.1 V at all five MOS corners. The tool starts from a 4 µm unit, so that the one-eighth cut
lands at 0.5 µm inside the 0.42 µm model bin, and widens the unit until the range holds. The 4 µm unit
holds.

======== ============= ================ ===============
process  V_SG pair (V) V_SDsat tail (V) input range (V)
======== ============= ================ ===============
tt       0.823         0.163            0.264
ss       0.870         0.165            0.215
ff       0.777         0.160            0.313
sf       0.913         0.164            0.173
fs       0.734         0.161            0.355
======== ============= ================ ===============

.. list-table::
   :header-rows: 1

   * - device
     - W/L (µm)
     - count
   * - tail ``MT1`` to ``MT4``
     - 2/8
     - 4
   * - pair ``MPA*``, ``MPB*``, dummies ``MPD*``
     - 4/1
     - 2 per side, 2 dummies
   * - load ``MNA*``, ``MNB*``, dummies ``MND*``
     - 1/4
     - 2 per side, 2 dummies
   * - second stage ``MNS``
     - 0.42/1
     - 1
   * - second-stage source ``MPS``
     - 2/8
     - 1
   * - inverter ``MPI``, ``MNI``
     - 0.42/4
     - 1 each

``MNS`` is smaller than a load unit on purpose. Its gate is most of the load on ``first``, and with a
load unit there ``make characterise`` put the decision delay of the extracted cell at 362 ns at ``tt``.
``MNS`` of 0.42/1 µm gives up matching to the load, which leaves a systematic offset of 0.07 to 1.5 mV
(table below), small against the 0.7 V between the thresholds.

Layout
------

``layout/comparator.py`` writes the Magic script from the sizes, with the shared helpers of
``abiwake/magic.py``. The mirror load forms the bottom row and the input pair sits above it on the same
centre axis. ``MNS`` and ``MNI`` are stacked to the left of the pair, and ``MPI``, ``MPS`` and the tail
share one ``VDD`` n-well on top, 3 µm from the pair's well. Every device carries its own guard ring,
which gives the cell its substrate and well taps. ``first`` is a metal2 bar that drops onto the load row
on the axis, and ``mirror`` is a metal3 bar that drops at the two outer A drains. All six ports are
labelled on metal, and ``tail``, ``mirror``, ``first`` and ``second`` are labelled as inner nets.

``signoff run signoff/relax_osc.toml`` passes DRC, LVS and extraction of the cell, which is 35.1 by
21.1 µm (738.7 µm²) with 88.6 fF of wiring capacitance.

Characterisation
----------------

``make characterise`` runs ``python -m abiwake.comparator build/extracted/comparator.spice --sized``, which
simulates the extracted comparator on the extracted ``beta_bias`` at every corner of the specification
and writes ``build/comparator/delay.md`` and ``delay.json``. The testbench is the deck template
``testbenches/comparator.sp.j2``. It is rendered for each corner and run as one ngspice process a corner,
two corners at a time, each in its own folder under ``build/comparator/runs``. The bench wires two
comparators as the block does, each with its own ammeter on ``VDD`` and 5 fF on ``out``. One swept source
moves both ramps, which are the threshold plus the sweep, so both inputs sit exactly at their threshold at
the operating point. The deck does the following:

#. Take the operating point from a nodeset near the live point and list every node.
#. Read ``V_SD`` and ``V_DSsat`` of every tail, pair and load device of both comparators, the tail
   currents, and the capacitances and ``gm`` of the devices on ``first``.
#. Sweep the input in DC (the slow limit of a sweep) from -20 to +20 mV in 20 µV steps, count how often
   each ``out`` crosses ``VDD/2``, and measure where it first does. The offset is ``inp - inn`` there.
#. Run the ramp from the threshold down by 0.15 V, up through the threshold to +0.15 V and back down,
   at the design ramp slope.
#. Measure each delay from the ramp's crossing to ``out`` passing ``VDD/2``, together with the time to the
   ramp's next crossing.
#. Print one point for each comparator (``point = 1`` for the upper one and ``point = 2`` for the lower
   one), each with its figures as ``name = number`` lines.

``abiwake.comparator`` then judges each corner. It fails the run on an error, fatal or missing-model
line in the log (a measurement that finds no crossing prints an error), on a missing, repeated, garbled
or non-finite figure, on a point that repeats the previous one, on a node more than 10 mV outside the
rails, on an output that trips other than once in the sweep or decides only after the ramp has crossed
back, and on a transient that starts more than 10 mV away from the operating point.

``t_dH`` is the upper comparator's decision as ``ramp`` rises through ``vhigh``, and ``t_dL`` the
lower one's as ``ramp`` falls through ``vlow``. These are the delays the period takes. The releases are
the opposite edges, which the period does not take. The slope is 0.13 V/µs at 27 °C, 0.09 V/µs at
-40 °C and 0.18 V/µs at 85 °C, which follows ``I_B`` with the resistor's temperature coefficient
(1.38 times the 27 °C value at 85 °C). The run fails when ``t_dH`` or ``t_dL`` leaves 230 to 300 ns at
``tt``, or when the input range or a saturation margin falls below 0.1 V at any corner. With ``--sized``
it also fails when the delays at ``tt`` differ by more than 2 % from those the timing ramp was sized with.

The table below is from ``make characterise`` on this revision. Supply is the mean ``VDD`` current of the
upper comparator over one ramp cycle of the bench.

=========== ====== ====== ====== ===== ====== ===== ====== ======= ======= ===== ======
corner      slope  vhigh  vlow   t_dH  rel.   t_dL  rel.   offset  offset  range supply
            (V/µs) (V)    (V)    (ns)  (ns)   (ns)  (ns)   H (mV)  L (mV)  (V)   (nA)
=========== ====== ====== ====== ===== ====== ===== ====== ======= ======= ===== ======
tt          0.13   1.049  0.350  271.2 568.2  257.4 480.9  -0.53   -0.83   1.203 411
tt_cold     0.09   0.841  0.281  322.8 664.6  305.6 578.0  -0.45   -0.67   1.312 324
tt_hot      0.18   1.227  0.409  233.8 505.8  222.6 420.2  -0.61   -1.01   1.110 493
ss          0.13   1.046  0.349  283.2 576.2  269.7 485.7  -0.33   -0.55   1.159 398
ss_cold     0.09   0.838  0.279  336.9 674.6  320.3 584.8  -0.27   -0.43   1.268 313
ss_hot      0.18   1.223  0.408  244.3 512.6  233.4 424.1  -0.39   -0.67   1.065 477
ff          0.13   1.053  0.351  259.3 560.4  244.9 476.4  -0.75   -1.17   1.247 426
ff_cold     0.09   0.845  0.282  308.6 654.9  290.9 571.8  -0.65   -0.95   1.355 338
ff_hot      0.18   1.231  0.410  223.3 499.0  211.7 416.7  -0.85   -1.39   1.154 511
sf          0.13   1.046  0.349  257.6 580.9  246.0 502.5  -0.91   -1.27   1.116 411
sf_cold     0.09   0.838  0.279  308.0 682.0  293.8 604.4  -0.79   -1.05   1.226 323
sf_hot      0.18   1.224  0.408  221.1 515.3  211.8 438.2  -1.03   -1.49   1.022 493
fs          0.13   1.053  0.351  283.4 552.6  267.3 450.4  -0.11   -0.25   1.289 412
fs_cold     0.09   0.845  0.282  335.7 644.4  314.7 540.1  -0.07   -0.15   1.397 326
fs_hot      0.18   1.230  0.410  245.0 493.8  233.7 395.1  -0.17   -0.37   1.197 493
ss_cold_2v5 0.09   0.793  0.264  344.9 616.9  327.7 525.8  -0.27   -0.41   0.516 264
sf_cold_2v5 0.09   0.793  0.264  315.0 625.5  300.5 547.2  -0.79   -1.05   0.474 266
ff_hot_5v0  0.18   1.350  0.450  219.8 581.7  208.8 500.9  -0.86   -1.39   2.728 963
=========== ====== ====== ====== ===== ====== ===== ====== ======= ======= ===== ======

The columns marked rel. are the releases. The decision delays lie between 209 and 345 ns and are 230 to 300 ns
at ``tt`` only. The cold corners are slower, because the ramp there is slower. The offsets are
systematic, because no mismatch is simulated here. The supply at ``ff_hot_5v0`` doubles because the
output inverter conducts longer at 5 V while the second stage releases. The crossover charge per period
is measured in the block's current bench.

The same run holds the input range at 85 °C and 2.5 V with the upper threshold held by a source at
1.25 V, at all five MOS corners (``sf`` is the least).

=========== ============= ============= ================ =============== ===========================
corner      V_SG pair (V) V_SD tail (V) V_SDsat tail (V) input range (V) least saturation margin (V)
=========== ============= ============= ================ =============== ===========================
tt_hot_2v5  0.809         0.441         0.151            0.290           0.290
ss_hot_2v5  0.855         0.395         0.153            0.242           0.242
ff_hot_2v5  0.762         0.488         0.149            0.339           0.339
sf_hot_2v5  0.898         0.352         0.152            0.200           0.200
fs_hot_2v5  0.720         0.530         0.150            0.380           0.216
=========== ============= ============= ================ =============== ===========================

The deck template against the former bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck template replaced a bench that Python wrote for each corner, which took the offset and the
delays from ``wrdata`` files. Both ran on the same extraction. The former run is ``make characterise``
at commit e00ec1c, whose ``build/comparator`` folder was kept as ``old/``. The template's run is the
following command on this revision, which characterises every corner and holds each figure to the former
table:

.. code-block:: sh

   python -m abiwake.comparator build/extracted/comparator.spice --sized --compare old/delay.json

Each figure must agree within the tolerance below, or the run fails.

.. list-table::
   :header-rows: 1

   * - figures
     - tolerance
     - reason
   * - ``t_dH``, ``t_dL`` and both releases
     - 2 ns
     - a crossing is placed within one maximum time step of the transient
   * - both offsets
     - 0.02 mV
     - one step of the DC sweep
   * - ``vhigh``, ``vlow``, threshold, ``V_SG``, ``V_SD`` and ``V_SDsat`` of the tail, input range,
       saturation margin and the swing of ``first``
     - 1 mV
     - the same operating point, solved to ngspice's reltol of 1e-3
   * - ``I_B``, tail current, input and ``first`` capacitances, ``gm``, supplies and the hand delay
     - 0.1 %
     - ngspice's reltol
   * - process, temperature, supply, slope and the device with the least margin
     - exact
     -

Every figure holds. The operating-point figures agree exactly, because both benches solve the same
deck and print these figures to the same six digits. The delays move by at most 0.001 ns (the release at
``vlow`` at ``sf_hot``), the offsets by at most 5 nV and the supplies by at most 0.001 nA. These are the
rounding of the printed figures and the ends of the averaging window, which ngspice takes at a time
point of the transient. The table gives every figure at every corner, with its unit in its name
(``_ns``, ``_mv``, ``_na``, ``_ff`` and ``_us`` for µS) or in volts. The hot, low-supply corners have no
transient, so they give the operating-point figures only.

=========== ================= ========== ========== ========== =========
corner      figure            former     template   difference tolerance
=========== ================= ========== ========== ========== =========
tt          t_dh_ns           271.217    271.217    -0.000392  2
tt          upper_release_ns  568.19     568.19     -0.000183  2
tt          t_dl_ns           257.355    257.355    -0.000124  2
tt          lower_release_ns  480.896    480.896    -0.000283  2
tt          offset_upper_mv   -0.528984  -0.528984  -2.47e-07  0.02
tt          offset_lower_mv   -0.831935  -0.831935  -3.45e-07  0.02
tt          vhigh             1.04942    1.04942    0          0.001
tt          vlow              0.349873   0.349873   0          0.001
tt          threshold         1.04942    1.04942    0          0.001
tt          vsg_pair          0.92319    0.92319    0          0.001
tt          vsd_tail          1.32739    1.32739    0          0.001
tt          vdsat_tail        0.124618   0.124618   0          0.001
tt          input_range       1.20277    1.20277    0          0.001
tt          saturation_margin 0.380977   0.380977   0          0.001
tt          first_swing       0.844099   0.844099   0          0.001
tt          i_b_na            75.587     75.587     0          0.0756
tt          tail_na           302.348    302.348    0          0.302
tt          upper_input_ff    12.3558    12.3558    0          0.0124
tt          lower_input_ff    12.0733    12.0733    0          0.0121
tt          upper_supply_na   411.043    411.043    -3.5e-05   0.411
tt          lower_supply_na   417.496    417.496    0.000349   0.417
tt          first_ff          10.5504    10.5504    0          0.0106
tt          side_gm_us        2.95536    2.95536    0          0.00296
tt          t_d_hand_ns       216.658    216.658    0          0.217
tt_cold     t_dh_ns           322.781    322.781    6.6e-06    2
tt_cold     upper_release_ns  664.633    664.633    0.000338   2
tt_cold     t_dl_ns           305.573    305.573    -0.0004    2
tt_cold     lower_release_ns  578.026    578.026    0.000171   2
tt_cold     offset_upper_mv   -0.449391  -0.449391  3.87e-07   0.02
tt_cold     offset_lower_mv   -0.669884  -0.669884  3.37e-07   0.02
tt_cold     vhigh             0.841497   0.841497   0          0.001
tt_cold     vlow              0.280541   0.280541   0          0.001
tt_cold     threshold         0.841497   0.841497   0          0.001
tt_cold     vsg_pair          1.05338    1.05338    0          0.001
tt_cold     vsd_tail          1.40512    1.40512    0          0.001
tt_cold     vdsat_tail        0.0933712  0.0933712  0          0.001
tt_cold     input_range       1.31175    1.31175    0          0.001
tt_cold     saturation_margin 0.381284   0.381284   0          0.001
tt_cold     first_swing       0.915802   0.915802   0          0.001
tt_cold     i_b_na            59.6993    59.6993    0          0.0597
tt_cold     tail_na           238.797    238.797    0          0.239
tt_cold     upper_input_ff    11.9995    11.9995    0          0.012
tt_cold     lower_input_ff    11.7125    11.7125    0          0.0117
tt_cold     upper_supply_na   324.469    324.469    0.000441   0.324
tt_cold     lower_supply_na   330.118    330.118    -0.000166  0.33
tt_cold     first_ff          10.5744    10.5744    0          0.0106
tt_cold     side_gm_us        2.94742    2.94742    0          0.00295
tt_cold     t_d_hand_ns       272.244    272.244    0          0.272
tt_hot      t_dh_ns           233.827    233.828    0.000774   2
tt_hot      upper_release_ns  505.781    505.781    -0.000339  2
tt_hot      t_dl_ns           222.553    222.553    0.000233   2
tt_hot      lower_release_ns  420.214    420.214    7.42e-05   2
tt_hot      offset_upper_mv   -0.608392  -0.608392  1e-08      0.02
tt_hot      offset_lower_mv   -1.00968   -1.00968   3.64e-06   0.02
tt_hot      vhigh             1.22681    1.22681    0          0.001
tt_hot      vlow              0.409027   0.409027   0          0.001
tt_hot      threshold         1.22681    1.22681    0          0.001
tt_hot      vsg_pair          0.81135    0.81135    0          0.001
tt_hot      vsd_tail          1.26184    1.26184    0          0.001
tt_hot      vdsat_tail        0.151962   0.151962   0          0.001
tt_hot      input_range       1.10988    1.10988    0          0.001
tt_hot      saturation_margin 0.379505   0.379505   0          0.001
tt_hot      first_swing       0.783321   0.783321   0          0.001
tt_hot      i_b_na            89.1187    89.1187    0          0.0891
tt_hot      tail_na           356.475    356.475    0          0.356
tt_hot      upper_input_ff    12.5734    12.5734    0          0.0126
tt_hot      lower_input_ff    12.2944    12.2944    0          0.0123
tt_hot      upper_supply_na   492.632    492.632    -0.000116  0.493
tt_hot      lower_supply_na   500.217    500.216    -0.000564  0.5
tt_hot      first_ff          10.5206    10.5206    0          0.0105
tt_hot      side_gm_us        2.94079    2.94079    0          0.00294
tt_hot      t_d_hand_ns       177.467    177.467    0          0.177
ss          t_dh_ns           283.153    283.153    -0.000171  2
ss          upper_release_ns  576.197    576.197    1.56e-05   2
ss          t_dl_ns           269.706    269.706    0.000449   2
ss          lower_release_ns  485.715    485.715    -8.51e-05  2
ss          offset_upper_mv   -0.329926  -0.329926  -3.55e-07  0.02
ss          offset_lower_mv   -0.548735  -0.548735  1.27e-07   0.02
ss          vhigh             1.04554    1.04554    0          0.001
ss          vlow              0.348578   0.348578   0          0.001
ss          threshold         1.04554    1.04554    0          0.001
ss          vsg_pair          0.96924    0.96924    0          0.001
ss          vsd_tail          1.28522    1.28522    0          0.001
ss          vdsat_tail        0.126417   0.126417   0          0.001
ss          input_range       1.1588     1.1588     0          0.001
ss          saturation_margin 0.39515    0.39515    0          0.001
ss          first_swing       0.87406    0.87406    0          0.001
ss          i_b_na            75.2085    75.2085    0          0.0752
ss          tail_na           300.834    300.834    0          0.301
ss          upper_input_ff    12.3746    12.3746    0          0.0124
ss          lower_input_ff    12.0871    12.0871    0          0.0121
ss          upper_supply_na   397.774    397.774    -0.000313  0.398
ss          lower_supply_na   403.942    403.942    -8.45e-05  0.404
ss          first_ff          10.8172    10.8172    0          0.0108
ss          side_gm_us        2.94069    2.94069    0          0.00294
ss          t_d_hand_ns       223.889    223.889    0          0.224
ss_cold     t_dh_ns           336.916    336.916    -2.15e-05  2
ss_cold     upper_release_ns  674.637    674.637    -0.000152  2
ss_cold     t_dl_ns           320.269    320.269    0.00044    2
ss_cold     lower_release_ns  584.768    584.768    -0.000428  2
ss_cold     offset_upper_mv   -0.270376  -0.270376  -2.04e-07  0.02
ss_cold     offset_lower_mv   -0.429097  -0.429097  -1.8e-07   0.02
ss_cold     vhigh             0.837679   0.837679   0          0.001
ss_cold     vlow              0.279267   0.279267   0          0.001
ss_cold     threshold         0.837679   0.837679   0          0.001
ss_cold     vsg_pair          1.09917    1.09917    0          0.001
ss_cold     vsd_tail          1.36315    1.36315    0          0.001
ss_cold     vdsat_tail        0.0947018  0.0947018  0          0.001
ss_cold     input_range       1.26845    1.26845    0          0.001
ss_cold     saturation_margin 0.396227   0.396227   0          0.001
ss_cold     first_swing       0.94472    0.94472    0          0.001
ss_cold     i_b_na            59.3298    59.3298    0          0.0593
ss_cold     tail_na           237.319    237.319    0          0.237
ss_cold     upper_input_ff    12.0211    12.0211    0          0.012
ss_cold     lower_input_ff    11.7263    11.7263    0          0.0117
ss_cold     upper_supply_na   312.826    312.827    0.000509   0.313
ss_cold     lower_supply_na   318.25     318.25     0.000203   0.318
ss_cold     first_ff          10.8418    10.8418    0          0.0108
ss_cold     side_gm_us        2.94048    2.94048    0          0.00294
ss_cold     t_d_hand_ns       280.457    280.457    0          0.28
ss_hot      t_dh_ns           244.306    244.307    0.000564   2
ss_hot      upper_release_ns  512.623    512.623    0.000298   2
ss_hot      t_dl_ns           233.45     233.45     -0.000325  2
ss_hot      lower_release_ns  424.07     424.07     4.9e-05    2
ss_hot      offset_upper_mv   -0.388834  -0.388834  -5.75e-08  0.02
ss_hot      offset_lower_mv   -0.668729  -0.668729  -4.08e-07  0.02
ss_hot      vhigh             1.22275    1.22275    0          0.001
ss_hot      vlow              0.407671   0.407671   0          0.001
ss_hot      threshold         1.22275    1.22275    0          0.001
ss_hot      vsg_pair          0.85778    0.85778    0          0.001
ss_hot      vsd_tail          1.21947    1.21947    0          0.001
ss_hot      vdsat_tail        0.154161   0.154161   0          0.001
ss_hot      input_range       1.06531    1.06531    0          0.001
ss_hot      saturation_margin 0.392929   0.392929   0          0.001
ss_hot      first_swing       0.814229   0.814229   0          0.001
ss_hot      i_b_na            88.7232    88.7232    0          0.0887
ss_hot      tail_na           354.893    354.893    0          0.355
ss_hot      upper_input_ff    12.5921    12.5921    0          0.0126
ss_hot      lower_input_ff    12.3082    12.3082    0          0.0123
ss_hot      upper_supply_na   476.704    476.704    1.88e-05   0.477
ss_hot      lower_supply_na   483.977    483.977    3.75e-05   0.484
ss_hot      first_ff          10.7857    10.7857    0          0.0108
ss_hot      side_gm_us        2.9283     2.9283     0          0.00293
ss_hot      t_d_hand_ns       183.664    183.664    0          0.184
ff          t_dh_ns           259.291    259.291    -0.00042   2
ff          upper_release_ns  560.36     560.36     0.000352   2
ff          t_dl_ns           244.927    244.927    -0.000478  2
ff          lower_release_ns  476.409    476.409    0.000216   2
ff          offset_upper_mv   -0.749717  -0.749717  -3.08e-07  0.02
ff          offset_lower_mv   -1.17023   -1.17023   8.41e-07   0.02
ff          vhigh             1.05339    1.05339    0          0.001
ff          vlow              0.351195   0.351195   0          0.001
ff          threshold         1.05339    1.05339    0          0.001
ff          vsg_pair          0.87709    0.87709    0          0.001
ff          vsd_tail          1.36952    1.36952    0          0.001
ff          vdsat_tail        0.122876   0.122876   0          0.001
ff          input_range       1.24664    1.24664    0          0.001
ff          saturation_margin 0.366713   0.366713   0          0.001
ff          first_swing       0.81423    0.81423    0          0.001
ff          i_b_na            75.9742    75.9742    0          0.076
ff          tail_na           303.897    303.897    0          0.304
ff          upper_input_ff    12.337     12.337     0          0.0123
ff          lower_input_ff    12.0597    12.0597    0          0.0121
ff          upper_supply_na   426.35     426.35     0.000309   0.426
ff          lower_supply_na   433.128    433.128    0.000453   0.433
ff          first_ff          10.2486    10.2486    0          0.0102
ff          side_gm_us        2.97024    2.97024    0          0.00297
ff          t_d_hand_ns       209.11     209.11     0          0.209
ff_cold     t_dh_ns           308.589    308.589    0.000122   2
ff_cold     upper_release_ns  654.938    654.938    -0.00016   2
ff_cold     t_dl_ns           290.892    290.892    5.13e-05   2
ff_cold     lower_release_ns  571.834    571.834    0.000455   2
ff_cold     offset_upper_mv   -0.649137  -0.649137  4.04e-07   0.02
ff_cold     offset_lower_mv   -0.950193  -0.950193  -5.02e-08  0.02
ff_cold     vhigh             0.845386   0.845386   0          0.001
ff_cold     vlow              0.281837   0.281837   0          0.001
ff_cold     threshold         0.845386   0.845386   0          0.001
ff_cold     vsg_pair          1.00773    1.00773    0          0.001
ff_cold     vsd_tail          1.44688    1.44688    0          0.001
ff_cold     vdsat_tail        0.0920833  0.0920833  0          0.001
ff_cold     input_range       1.3548     1.3548     0          0.001
ff_cold     saturation_margin 0.366309   0.366309   0          0.001
ff_cold     first_swing       0.88692    0.88692    0          0.001
ff_cold     i_b_na            60.0762    60.0762    0          0.0601
ff_cold     tail_na           240.305    240.305    0          0.24
ff_cold     upper_input_ff    11.9808    11.9808    0          0.012
ff_cold     lower_input_ff    11.6991    11.6991    0          0.0117
ff_cold     upper_supply_na   338.053    338.053    -0.000365  0.338
ff_cold     lower_supply_na   343.943    343.943    0.000151   0.344
ff_cold     first_ff          10.2721    10.2721    0          0.0103
ff_cold     side_gm_us        2.96676    2.96676    0          0.00297
ff_cold     t_d_hand_ns       263.068    263.068    0          0.263
ff_hot      t_dh_ns           223.33     223.331    0.000719   2
ff_hot      upper_release_ns  498.965    498.965    0.000342   2
ff_hot      t_dl_ns           211.739    211.739    9.71e-05   2
ff_hot      lower_release_ns  416.66     416.66     7.79e-06   2
ff_hot      offset_upper_mv   -0.850613  -0.850613  1.94e-07   0.02
ff_hot      offset_lower_mv   -1.39236   -1.39236   1.12e-06   0.02
ff_hot      vhigh             1.23103    1.23103    0          0.001
ff_hot      vlow              0.410432   0.410432   0          0.001
ff_hot      threshold         1.23103    1.23103    0          0.001
ff_hot      vsg_pair          0.76486    0.76486    0          0.001
ff_hot      vsd_tail          1.30411    1.30411    0          0.001
ff_hot      vdsat_tail        0.149833   0.149833   0          0.001
ff_hot      input_range       1.15428    1.15428    0          0.001
ff_hot      saturation_margin 0.365954   0.365954   0          0.001
ff_hot      first_swing       0.752554   0.752554   0          0.001
ff_hot      i_b_na            89.5282    89.5282    0          0.0895
ff_hot      tail_na           358.113    358.113    0          0.358
ff_hot      upper_input_ff    12.5545    12.5545    0          0.0126
ff_hot      lower_input_ff    12.2808    12.2808    0          0.0123
ff_hot      upper_supply_na   510.903    510.903    -0.000403  0.511
ff_hot      lower_supply_na   518.856    518.856    0.000315   0.519
ff_hot      first_ff          10.2205    10.2205    0          0.0102
ff_hot      side_gm_us        2.95359    2.95359    0          0.00295
ff_hot      t_d_hand_ns       171.007    171.007    0          0.171
sf          t_dh_ns           257.558    257.558    0.000185   2
sf          upper_release_ns  580.939    580.939    -0.00036   2
sf          t_dl_ns           246.036    246.036    0.000189   2
sf          lower_release_ns  502.497    502.497    7.66e-05   2
sf          offset_upper_mv   -0.909563  -0.909563  -3.23e-07  0.02
sf          offset_lower_mv   -1.27006   -1.27006   -1.36e-06  0.02
sf          vhigh             1.04603    1.04603    0          0.001
sf          vlow              0.348742   0.348742   0          0.001
sf          threshold         1.04603    1.04603    0          0.001
sf          vsg_pair          1.01192    1.01192    0          0.001
sf          vsd_tail          1.24205    1.24205    0          0.001
sf          vdsat_tail        0.125678   0.125678   0          0.001
sf          input_range       1.11637    1.11637    0          0.001
sf          saturation_margin 0.530875   0.530875   0          0.001
sf          first_swing       0.7813     0.7813     0          0.001
sf          i_b_na            75.128     75.128     0          0.0751
sf          tail_na           300.512    300.512    0          0.301
sf          upper_input_ff    12.3427    12.3427    0          0.0123
sf          lower_input_ff    12.0471    12.0471    0          0.012
sf          upper_supply_na   410.573    410.573    -3.17e-05  0.411
sf          lower_supply_na   417.088    417.088    0.000107   0.417
sf          first_ff          10.5982    10.5982    0          0.0106
sf          side_gm_us        2.93399    2.93399    0          0.00293
sf          t_d_hand_ns       209.588    209.588    0          0.21
sf_cold     t_dh_ns           308.003    308.003    -0.000231  2
sf_cold     upper_release_ns  682.019    682.019    -0.000389  2
sf_cold     t_dl_ns           293.845    293.845    -0.000432  2
sf_cold     lower_release_ns  604.439    604.439    0.000442   2
sf_cold     offset_upper_mv   -0.789869  -0.789869  -1e-07     0.02
sf_cold     offset_lower_mv   -1.0501    -1.0501    -8.12e-07  0.02
sf_cold     vhigh             0.83775    0.83775    0          0.001
sf_cold     vlow              0.279291   0.279291   0          0.001
sf_cold     threshold         0.83775    0.83775    0          0.001
sf_cold     vsg_pair          1.14196    1.14196    0          0.001
sf_cold     vsd_tail          1.32029    1.32029    0          0.001
sf_cold     vdsat_tail        0.0941735  0.0941735  0          0.001
sf_cold     input_range       1.22612    1.22612    0          0.001
sf_cold     saturation_margin 0.530828   0.530828   0          0.001
sf_cold     first_swing       0.853215   0.853215   0          0.001
sf_cold     i_b_na            59.2163    59.2163    0          0.0592
sf_cold     tail_na           236.865    236.865    0          0.237
sf_cold     upper_input_ff    11.9834    11.9834    0          0.012
sf_cold     lower_input_ff    11.6844    11.6844    0          0.0117
sf_cold     upper_supply_na   323.477    323.477    -0.000198  0.323
sf_cold     lower_supply_na   329.132    329.132    -0.000425  0.329
sf_cold     first_ff          10.6204    10.6204    0          0.0106
sf_cold     side_gm_us        2.91965    2.91965    0          0.00292
sf_cold     t_d_hand_ns       264.482    264.482    0          0.264
sf_hot      t_dh_ns           221.125    221.126    0.000731   2
sf_hot      upper_release_ns  515.313    515.313    0.000291   2
sf_hot      t_dl_ns           211.785    211.785    0.000172   2
sf_hot      lower_release_ns  438.223    438.224    0.000961   2
sf_hot      offset_upper_mv   -1.02998   -1.02998   -3.8e-06   0.02
sf_hot      offset_lower_mv   -1.49313   -1.49313   4.45e-06   0.02
sf_hot      vhigh             1.2241     1.2241     0          0.001
sf_hot      vlow              0.408121   0.408121   0          0.001
sf_hot      threshold         1.2241     1.2241     0          0.001
sf_hot      vsg_pair          0.90023    0.90023    0          0.001
sf_hot      vsd_tail          1.17567    1.17567    0          0.001
sf_hot      vdsat_tail        0.153254   0.153254   0          0.001
sf_hot      input_range       1.02242    1.02242    0          0.001
sf_hot      saturation_margin 0.529898   0.529898   0          0.001
sf_hot      first_swing       0.720274   0.720274   0          0.001
sf_hot      i_b_na            88.7075    88.7075    0          0.0887
sf_hot      tail_na           354.83     354.83     0          0.355
sf_hot      upper_input_ff    12.5622    12.5622    0          0.0126
sf_hot      lower_input_ff    12.2693    12.2693    0          0.0123
sf_hot      upper_supply_na   492.546    492.546    -0.000463  0.493
sf_hot      lower_supply_na   500.638    500.638    -0.000293  0.501
sf_hot      first_ff          10.5706    10.5706    0          0.0106
sf_hot      side_gm_us        2.9242     2.9242     0          0.00292
sf_hot      t_d_hand_ns       170.992    170.992    0          0.171
fs          t_dh_ns           283.36     283.36     -0.000224  2
fs          upper_release_ns  552.615    552.615    -0.000233  2
fs          t_dl_ns           267.289    267.289    -0.00024   2
fs          lower_release_ns  450.372    450.372    0.000376   2
fs          offset_upper_mv   -0.111143  -0.111143  -3.31e-07  0.02
fs          offset_lower_mv   -0.250351  -0.250351  1.64e-07   0.02
fs          vhigh             1.05299    1.05299    0          0.001
fs          vlow              0.351062   0.351062   0          0.001
fs          threshold         1.05299    1.05299    0          0.001
fs          vsg_pair          0.83453    0.83453    0          0.001
fs          vsd_tail          1.41248    1.41248    0          0.001
fs          vdsat_tail        0.123548   0.123548   0          0.001
fs          input_range       1.28893    1.28893    0          0.001
fs          saturation_margin 0.2314     0.2314     0          0.001
fs          first_swing       0.906946   0.906946   0          0.001
fs          i_b_na            76.0625    76.0625    0          0.0761
fs          tail_na           304.25     304.25     0          0.304
fs          upper_input_ff    12.3699    12.3699    0          0.0124
fs          lower_input_ff    12.1177    12.1177    0          0.0121
fs          upper_supply_na   411.661    411.661    -0.00031   0.412
fs          lower_supply_na   418.222    418.222    -5.51e-05  0.418
fs          first_ff          10.3935    10.3935    0          0.0104
fs          side_gm_us        2.97732    2.97732    0          0.00298
fs          t_d_hand_ns       222.153    222.153    0          0.222
fs_cold     t_dh_ns           335.691    335.691    -0.000467  2
fs_cold     upper_release_ns  644.414    644.414    0.000446   2
fs_cold     t_dl_ns           314.664    314.664    0.000287   2
fs_cold     lower_release_ns  540.132    540.132    0.000172   2
fs_cold     offset_upper_mv   -0.0697362 -0.0697362 -2.05e-08  0.02
fs_cold     offset_lower_mv   -0.148039  -0.148039  -3.28e-07  0.02
fs_cold     vhigh             0.84537    0.84537    0          0.001
fs_cold     vlow              0.281832   0.281832   0          0.001
fs_cold     threshold         0.84537    0.84537    0          0.001
fs_cold     vsg_pair          0.96489    0.96489    0          0.001
fs_cold     vsd_tail          1.48974    1.48974    0          0.001
fs_cold     vdsat_tail        0.092565   0.092565   0          0.001
fs_cold     input_range       1.39717    1.39717    0          0.001
fs_cold     saturation_margin 0.232018   0.232018   0          0.001
fs_cold     first_swing       0.978435   0.978435   0          0.001
fs_cold     i_b_na            60.196     60.196     0          0.0602
fs_cold     tail_na           240.784    240.784    0          0.241
fs_cold     upper_input_ff    12.0171    12.0171    0          0.012
fs_cold     lower_input_ff    11.7569    11.7569    0          0.0118
fs_cold     upper_supply_na   325.644    325.644    -0.000356  0.326
fs_cold     lower_supply_na   331.281    331.281    0.000312   0.331
fs_cold     first_ff          10.3198    10.3198    0          0.0103
fs_cold     side_gm_us        2.97579    2.97579    0          0.00298
fs_cold     t_d_hand_ns       276.736    276.736    0          0.277
fs_hot      t_dh_ns           245.003    245.004    0.00057    2
fs_hot      upper_release_ns  493.839    493.839    0.000148   2
fs_hot      t_dl_ns           233.686    233.686    -0.000355  2
fs_hot      lower_release_ns  395.086    395.087    0.000618   2
fs_hot      offset_upper_mv   -0.169145  -0.169145  -4.21e-07  0.02
fs_hot      offset_lower_mv   -0.369975  -0.369975  -1.44e-07  0.02
fs_hot      vhigh             1.23002    1.23002    0          0.001
fs_hot      vlow              0.410095   0.410095   0          0.001
fs_hot      threshold         1.23002    1.23002    0          0.001
fs_hot      vsg_pair          0.72253    0.72253    0          0.001
fs_hot      vsd_tail          1.34745    1.34745    0          0.001
fs_hot      vdsat_tail        0.150665   0.150665   0          0.001
fs_hot      input_range       1.19678    1.19678    0          0.001
fs_hot      saturation_margin 0.229558   0.229558   0          0.001
fs_hot      first_swing       0.846429   0.846429   0          0.001
fs_hot      i_b_na            89.5693    89.5693    0          0.0896
fs_hot      tail_na           358.277    358.277    0          0.358
fs_hot      upper_input_ff    12.5852    12.5852    0          0.0126
fs_hot      lower_input_ff    12.3402    12.3402    0          0.0123
fs_hot      upper_supply_na   492.904    492.904    8.95e-05   0.493
fs_hot      lower_supply_na   500.632    500.631    -0.000603  0.501
fs_hot      first_ff          10.3913    10.3913    0          0.0104
fs_hot      side_gm_us        2.95861    2.95861    0          0.00296
fs_hot      t_d_hand_ns       182.853    182.853    0          0.183
ss_cold_2v5 t_dh_ns           344.94     344.94     -0.000212  2
ss_cold_2v5 upper_release_ns  616.886    616.886    8.19e-06   2
ss_cold_2v5 t_dl_ns           327.707    327.707    -9.5e-05   2
ss_cold_2v5 lower_release_ns  525.81     525.81     -0.000413  2
ss_cold_2v5 offset_upper_mv   -0.269988  -0.269988  -4.93e-08  0.02
ss_cold_2v5 offset_lower_mv   -0.410083  -0.410083  3.14e-07   0.02
ss_cold_2v5 vhigh             0.792979   0.792979   0          0.001
ss_cold_2v5 vlow              0.264363   0.264363   0          0.001
ss_cold_2v5 threshold         0.792979   0.792979   0          0.001
ss_cold_2v5 vsg_pair          1.09692    1.09692    0          0.001
ss_cold_2v5 vsd_tail          0.6101     0.6101     0          0.001
ss_cold_2v5 vdsat_tail        0.093829   0.093829   0          0.001
ss_cold_2v5 input_range       0.516271   0.516271   0          0.001
ss_cold_2v5 saturation_margin 0.382322   0.382322   0          0.001
ss_cold_2v5 first_swing       0.941923   0.941923   0          0.001
ss_cold_2v5 i_b_na            56.0185    56.0185    0          0.056
ss_cold_2v5 tail_na           224.074    224.074    0          0.224
ss_cold_2v5 upper_input_ff    11.9828    11.9828    0          0.012
ss_cold_2v5 lower_input_ff    11.6891    11.6891    0          0.0117
ss_cold_2v5 upper_supply_na   264.485    264.485    0.000493   0.264
ss_cold_2v5 lower_supply_na   269.436    269.436    0.000272   0.269
ss_cold_2v5 first_ff          10.8665    10.8665    0          0.0109
ss_cold_2v5 side_gm_us        2.77088    2.77088    0          0.00277
ss_cold_2v5 t_d_hand_ns       288.943    288.943    0          0.289
sf_cold_2v5 t_dh_ns           315.003    315.003    -0.000415  2
sf_cold_2v5 upper_release_ns  625.514    625.514    -0.000494  2
sf_cold_2v5 t_dl_ns           300.467    300.467    -0.00044   2
sf_cold_2v5 lower_release_ns  547.159    547.159    0.000359   2
sf_cold_2v5 offset_upper_mv   -0.79      -0.79      4.23e-07   0.02
sf_cold_2v5 offset_lower_mv   -1.04996   -1.04996   -2.28e-07  0.02
sf_cold_2v5 vhigh             0.792997   0.792997   0          0.001
sf_cold_2v5 vlow              0.264369   0.264369   0          0.001
sf_cold_2v5 threshold         0.792997   0.792997   0          0.001
sf_cold_2v5 vsg_pair          1.14018    1.14018    0          0.001
sf_cold_2v5 vsd_tail          0.56682    0.56682    0          0.001
sf_cold_2v5 vdsat_tail        0.0933056  0.0933056  0          0.001
sf_cold_2v5 input_range       0.473514   0.473514   0          0.001
sf_cold_2v5 saturation_margin 0.473501   0.473501   0          0.001
sf_cold_2v5 first_swing       0.850421   0.850421   0          0.001
sf_cold_2v5 i_b_na            55.8963    55.8963    0          0.0559
sf_cold_2v5 tail_na           223.585    223.585    0          0.224
sf_cold_2v5 upper_input_ff    11.9533    11.9533    0          0.012
sf_cold_2v5 lower_input_ff    11.6467    11.6467    0          0.0116
sf_cold_2v5 upper_supply_na   266.289    266.289    0.000472   0.266
sf_cold_2v5 lower_supply_na   271.388    271.388    -0.000111  0.271
sf_cold_2v5 first_ff          10.6436    10.6436    0          0.0106
sf_cold_2v5 side_gm_us        2.78359    2.78359    0          0.00278
sf_cold_2v5 t_d_hand_ns       270.851    270.851    0          0.271
ff_hot_5v0  t_dh_ns           219.796    219.796    2.01e-06   2
ff_hot_5v0  upper_release_ns  581.654    581.654    0.000447   2
ff_hot_5v0  t_dl_ns           208.81     208.81     -0.000329  2
ff_hot_5v0  lower_release_ns  500.917    500.917    3.61e-05   2
ff_hot_5v0  offset_upper_mv   -0.864941  -0.864941  -1.74e-07  0.02
ff_hot_5v0  offset_lower_mv   -1.39242   -1.39242   -1.88e-06  0.02
ff_hot_5v0  vhigh             1.34972    1.34972    0          0.001
ff_hot_5v0  vlow              0.450016   0.450016   0          0.001
ff_hot_5v0  threshold         1.34972    1.34972    0          0.001
ff_hot_5v0  vsg_pair          0.76977    0.76977    0          0.001
ff_hot_5v0  vsd_tail          2.88051    2.88051    0          0.001
ff_hot_5v0  vdsat_tail        0.152982   0.152982   0          0.001
ff_hot_5v0  input_range       2.72753    2.72753    0          0.001
ff_hot_5v0  saturation_margin 0.402386   0.402386   0          0.001
ff_hot_5v0  first_swing       0.759791   0.759791   0          0.001
ff_hot_5v0  i_b_na            98.2635    98.2635    0          0.0983
ff_hot_5v0  tail_na           393.054    393.054    0          0.393
ff_hot_5v0  upper_input_ff    12.6091    12.6091    0          0.0126
ff_hot_5v0  lower_input_ff    12.3378    12.3378    0          0.0123
ff_hot_5v0  upper_supply_na   963.424    963.425    0.000939   0.963
ff_hot_5v0  lower_supply_na   994.342    994.342    4.99e-05   0.994
ff_hot_5v0  first_ff          10.1704    10.1704    0          0.0102
ff_hot_5v0  side_gm_us        3.23272    3.23272    0          0.00323
ff_hot_5v0  t_d_hand_ns       163.763    163.763    0          0.164
tt_hot_2v5  vhigh             1.18305    1.18305    0          0.001
tt_hot_2v5  vlow              0.394431   0.394431   0          0.001
tt_hot_2v5  threshold         1.25       1.25       0          0.001
tt_hot_2v5  vsg_pair          0.80876    0.80876    0          0.001
tt_hot_2v5  vsd_tail          0.44124    0.44124    0          0.001
tt_hot_2v5  vdsat_tail        0.151021   0.151021   0          0.001
tt_hot_2v5  input_range       0.290219   0.290219   0          0.001
tt_hot_2v5  saturation_margin 0.290202   0.290202   0          0.001
tt_hot_2v5  first_swing       0.780205   0.780205   0          0.001
tt_hot_2v5  i_b_na            85.5927    85.5927    0          0.0856
tt_hot_2v5  tail_na           342.371    342.371    0          0.342
tt_hot_2v5  upper_input_ff    12.5444    12.5444    0          0.0125
tt_hot_2v5  lower_input_ff    12.2718    12.2718    0          0.0123
ss_hot_2v5  vhigh             1.17938    1.17938    0          0.001
ss_hot_2v5  vlow              0.39321    0.39321    0          0.001
ss_hot_2v5  threshold         1.25       1.25       0          0.001
ss_hot_2v5  vsg_pair          0.85515    0.85515    0          0.001
ss_hot_2v5  vsd_tail          0.39485    0.39485    0          0.001
ss_hot_2v5  vdsat_tail        0.153205   0.153205   0          0.001
ss_hot_2v5  input_range       0.241645   0.241645   0          0.001
ss_hot_2v5  saturation_margin 0.241624   0.241624   0          0.001
ss_hot_2v5  first_swing       0.811064   0.811064   0          0.001
ss_hot_2v5  i_b_na            85.1788    85.1788    0          0.0852
ss_hot_2v5  tail_na           340.715    340.715    0          0.341
ss_hot_2v5  upper_input_ff    12.5626    12.5626    0          0.0126
ss_hot_2v5  lower_input_ff    12.2855    12.2855    0          0.0123
ff_hot_2v5  vhigh             1.18684    1.18684    0          0.001
ff_hot_2v5  vlow              0.395697   0.395697   0          0.001
ff_hot_2v5  threshold         1.25       1.25       0          0.001
ff_hot_2v5  vsg_pair          0.7623     0.7623     0          0.001
ff_hot_2v5  vsd_tail          0.4877     0.4877     0          0.001
ff_hot_2v5  vdsat_tail        0.148906   0.148906   0          0.001
ff_hot_2v5  input_range       0.338794   0.338794   0          0.001
ff_hot_2v5  saturation_margin 0.338775   0.338775   0          0.001
ff_hot_2v5  first_swing       0.749475   0.749475   0          0.001
ff_hot_2v5  i_b_na            86.0055    86.0055    0          0.086
ff_hot_2v5  tail_na           344.022    344.022    0          0.344
ff_hot_2v5  upper_input_ff    12.526     12.526     0          0.0125
ff_hot_2v5  lower_input_ff    12.2584    12.2584    0          0.0123
sf_hot_2v5  vhigh             1.18057    1.18057    0          0.001
sf_hot_2v5  vlow              0.393604   0.393604   0          0.001
sf_hot_2v5  threshold         1.25       1.25       0          0.001
sf_hot_2v5  vsg_pair          0.89755    0.89755    0          0.001
sf_hot_2v5  vsd_tail          0.35245    0.35245    0          0.001
sf_hot_2v5  vdsat_tail        0.1523     0.1523     0          0.001
sf_hot_2v5  input_range       0.20015    0.20015    0          0.001
sf_hot_2v5  saturation_margin 0.200126   0.200126   0          0.001
sf_hot_2v5  first_swing       0.717073   0.717073   0          0.001
sf_hot_2v5  i_b_na            85.096     85.096     0          0.0851
sf_hot_2v5  tail_na           340.384    340.384    0          0.34
sf_hot_2v5  upper_input_ff    12.5323    12.5323    0          0.0125
sf_hot_2v5  lower_input_ff    12.2458    12.2458    0          0.0122
fs_hot_2v5  vhigh             1.18595    1.18595    0          0.001
fs_hot_2v5  vlow              0.395401   0.395401   0          0.001
fs_hot_2v5  threshold         1.25       1.25       0          0.001
fs_hot_2v5  vsg_pair          0.71998    0.71998    0          0.001
fs_hot_2v5  vsd_tail          0.53002    0.53002    0          0.001
fs_hot_2v5  vdsat_tail        0.149735   0.149735   0          0.001
fs_hot_2v5  input_range       0.380285   0.380285   0          0.001
fs_hot_2v5  saturation_margin 0.216129   0.216129   0          0.001
fs_hot_2v5  first_swing       0.843347   0.843347   0          0.001
fs_hot_2v5  i_b_na            86.07      86.07      0          0.0861
fs_hot_2v5  tail_na           344.28     344.28     0          0.344
fs_hot_2v5  upper_input_ff    12.5568    12.5568    0          0.0126
fs_hot_2v5  lower_input_ff    12.3214    12.3214    0          0.0123
=========== ================= ========== ========== ========== =========


Hand calculation
----------------

The first stage steers ``I_tail tanh(gm v / I_tail)`` into ``first`` as the overdrive ``v = S t``
grows, where ``gm`` is the transconductance of one side of the pair. That covers both its gain-bandwidth
response and its slewing. ``first`` rests near ``VSS`` and must rise to the balance voltage of the load
(the second stage's trip), so the first-stage delay solves

    I_tail (I_tail / (gm S)) ln cosh(gm S t / I_tail) = C_first V_mirror

``abiwake.comparator`` reads ``C_first`` at the operating point from the devices on ``first`` and the
extracted wiring, and prints the result beside the simulated delay. At ``tt`` the extracted cell has
``C_first`` = 10.55 fF, ``gm`` = 2.96 µS and ``V_mirror`` = 0.84 V, and the hand calculation gives
217 ns against 271 ns simulated. Over the corners it gives 0.74 to 0.86 of ``t_dH``. The second stage and
the inverter take the rest. ``tests/test_comparator.py`` holds the ratio to 0.7 to 1.0 on the schematic
with 10 fF added on ``first``. It also lifts the ``inp`` gates by a planted 5 mV, which must move both
offsets by -5 mV and bring each decision 38 ns earlier and each release as much later, and it holds the
bench's V_SG at the five hot, low-supply corners to 10 mV of the diode tables that the sizing reads.

The one-eighth cut
------------------

``tests/faults/comparator_eighth.patch`` cuts both input pairs to one eighth of their width (0.5 µm).
``make eighth`` runs it on the schematics and on the extraction of a patched copy of the project, at
every lock corner and at the five hot, low-supply corners. The design itself is not changed. The table
gives the extracted figures from that run on this revision.

=========== ======== ========= ========== =========== ========== ========= ========== ==========
corner      V_SG (V) V_SG cut  shift (mV) range cut   t_dH (ns)  t_dH cut  t_dL (ns)  t_dL cut
                     (V)                  (V)                    (ns)                 (ns)
=========== ======== ========= ========== =========== ========== ========= ========== ==========
tt          0.923    0.952     29.2       1.174       271.2      244.5     257.4      231.7
tt_cold     1.054    1.063     8.3        1.302       322.8      291.4     305.6      275.0
tt_hot      0.811    0.859     47.5       1.062       233.8      211.1     222.5      200.9
ss          0.969    1.005     36.0       1.123       283.2      255.7     269.7      243.4
ss_cold     1.099    1.115     15.6       1.253       336.9      304.4     320.3      288.7
ss_hot      0.858    0.913     54.9       1.010       244.3      221.1     233.4      211.4
ff          0.877    0.899     22.4       1.224       259.3      233.3     244.9      219.7
ff_cold     1.008    1.011     3.0        1.352       308.6      278.0     290.9      260.8
ff_hot      0.765    0.805     40.0       1.114       223.3      201.0     211.7      190.4
sf          1.012    1.050     37.6       1.079       257.6      231.8     246.0      221.2
sf_cold     1.142    1.160     17.3       1.209       308.0      277.5     293.8      264.1
sf_hot      0.900    0.956     56.0       0.966       221.1      199.3     211.8      190.8
fs          0.835    0.855     20.8       1.268       283.4      256.2     267.3      241.6
fs_cold     0.965    0.966     1.0        1.396       335.7      304.1     314.7      283.8
fs_hot      0.723    0.762     39.0       1.158       245.0      221.9     233.7      211.6
ss_cold_2v5 1.097    1.112     14.8       0.501       344.9      310.6     327.7      294.5
sf_cold_2v5 1.140    1.157     16.7       0.457       315.0      282.9     300.5      269.2
ff_hot_5v0  0.770    0.811     41.2       2.686       219.8      199.2     208.8      189.1
sf_hot_2v5  0.898    0.953     55.4       0.145
=========== ======== ========= ========== =========== ========== ========= ========== ==========

The cut raises ``V_SG`` by 1 to 56 mV, least at cold and most at 85 °C, and the input range falls by as
much. The least range is 0.145 V at ``sf``, 85 °C, 2.5 V, still above 0.1 V, and no tail, pair or load
device loses its saturation margin. The delay falls by 20 to 34 ns rather than rising by the 35 ns that
the plan expects. The narrower pair takes 3.8 fF of drain capacitance off ``first`` (10.55 to 6.77 fF at
``tt``, 36 %) and loses 18 % of its ``gm``, and the hand calculation above gives 12 % less delay from
those two alone. On the schematics, which lack the wiring, the delay falls by 17 to 34 ns, and the
``V_SG`` and input-range figures agree with the table above to 1.1 mV.

=========== ========== ========= ========== =========
corner      t_dH (ns)  t_dH cut  t_dL (ns)  t_dL cut
                       (ns)                 (ns)
=========== ========== ========= ========== =========
tt          162.3      138.3     151.6      127.5
tt_cold     190.2      160.4     177.1      146.8
tt_hot      142.1      122.3     133.2      113.7
ss          168.1      142.1     157.9      132.0
ss_cold     197.3      164.5     184.9      151.7
ss_hot      147.0      125.9     138.7      117.9
ff          156.6      134.1     145.4      122.6
ff_cold     183.2      155.4     169.4      141.1
ff_hot      137.1      118.5     128.0      109.4
sf          156.8      135.3     148.3      126.4
sf_cold     184.9      157.9     174.5      146.8
sf_hot      136.7      118.9     129.7      112.1
fs          166.8      141.0     154.1      128.5
fs_cold     194.7      162.7     177.9      145.6
fs_hot      146.6      125.1     137.3      116.4
ss_cold_2v5 202.5      168.5     189.7      155.4
sf_cold_2v5 189.6      161.7     179.1      150.4
ff_hot_5v0  134.1      116.5     125.3      108.1
=========== ========== ========= ========== =========

Neither the operating-region margins nor the input range fail on the cut at any lock corner, so they
can't catch it (see the design review, CR-1). In the block the cut is two fault entries of ``signoff
run``, which it does not fail either (the relax_osc guide, section Faults).

``make loops`` on a patched copy fails none of its five questions. Its operating-region check reads
each comparator at its own trip point in the block, where the least margin falls from 0.232 to 0.199 V
(``MPA1`` of the lower comparator at ``fs_cold``) and by 55 mV at most (``MT1`` of the upper comparator
at ``sf_hot_2v5``), against the 0.1 V minimum (the theory guide, section The loops of relax_osc). The
cut therefore stays a listed miss.

Note that the tables of ``build/eighth/`` name the base and the changed netlist in their shift columns.
