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

``make characterise`` runs ``python -m abiwake.comparator build/extracted/comparator.spice``, which
simulates the extracted comparator on the extracted ``beta_bias`` at every corner of the specification
and writes ``build/comparator/delay.md`` and ``delay.json``. The bench wires two comparators as the block
does, each with its own ammeter on ``VDD`` and 5 fF on ``out``. One swept source moves both ramps, which
are the threshold plus the sweep, so both inputs sit exactly at their threshold at the operating point.
The run does the following:

#. Take the operating point from a nodeset near the live point, and fail when a node lies more than
   10 mV outside the rails.
#. Read ``V_SD`` and ``V_DSsat`` of every tail, pair and load device of both comparators, and fail when
   one keeps less than 0.1 V.
#. Sweep the input in DC (the slow limit of a sweep) from -20 to +20 mV in 20 µV steps, and take the
   offset as ``inp - inn`` where ``out`` crosses ``VDD/2``.
#. Run the ramp from the threshold down by 0.15 V, up through the threshold to +0.15 V and back down,
   at the design ramp slope.
#. Take each delay from the ramp's crossing to ``out`` passing ``VDD/2``, which must come before the
   ramp crosses back.

``t_dH`` is the upper comparator's decision as ``ramp`` rises through ``vhigh``, and ``t_dL`` the
lower one's as ``ramp`` falls through ``vlow``. These are the delays the period takes. The releases are
the opposite edges, which the period does not take. The slope is 0.13 V/µs at 27 °C, 0.09 V/µs at
-40 °C and 0.18 V/µs at 85 °C, which follows ``I_B`` with the resistor's temperature coefficient
(1.38 times the 27 °C value at 85 °C). The run fails when ``t_dH`` or ``t_dL`` leaves 230 to 300 ns at
``tt``, or when the input range or a saturation margin falls below 0.1 V at any corner.

The table below is from ``make check`` on this revision. Supply is the mean ``VDD`` current of the upper
comparator over one ramp cycle of the bench.

=========== ====== ====== ====== ===== ====== ===== ====== ======= ======= ===== ======
corner      slope  vhigh  vlow   t_dH  rel.   t_dL  rel.   offset  offset  range supply
            (V/µs) (V)    (V)    (ns)  (ns)   (ns)  (ns)   H (mV)  L (mV)  (V)   (nA)
=========== ====== ====== ====== ===== ====== ===== ====== ======= ======= ===== ======
tt          0.13   1.049  0.350  271.2 568.2  257.4 480.9  -0.53   -0.83   1.203 411
tt_cold     0.09   0.842  0.281  322.8 664.6  305.6 577.9  -0.45   -0.67   1.311 324
tt_hot      0.18   1.227  0.409  233.8 505.7  222.5 420.2  -0.61   -1.01   1.110 493
ss          0.13   1.046  0.349  283.2 576.2  269.7 485.7  -0.33   -0.55   1.159 398
ss_cold     0.09   0.838  0.279  336.9 674.6  320.3 584.7  -0.27   -0.43   1.269 313
ss_hot      0.18   1.223  0.408  244.3 512.6  233.4 424.1  -0.39   -0.67   1.065 477
ff          0.13   1.053  0.351  259.3 560.3  244.9 476.4  -0.75   -1.17   1.247 426
ff_cold     0.09   0.845  0.282  308.6 654.9  290.9 571.7  -0.65   -0.95   1.355 338
ff_hot      0.18   1.231  0.410  223.3 498.9  211.7 416.7  -0.85   -1.39   1.154 511
sf          0.13   1.046  0.349  257.6 580.9  246.0 502.5  -0.91   -1.27   1.116 411
sf_cold     0.09   0.838  0.279  308.0 682.0  293.8 604.3  -0.79   -1.05   1.226 323
sf_hot      0.18   1.224  0.408  221.1 515.3  211.8 438.2  -1.03   -1.49   1.022 493
fs          0.13   1.053  0.351  283.4 552.6  267.3 450.3  -0.11   -0.25   1.289 412
fs_cold     0.09   0.845  0.282  335.7 644.4  314.7 540.0  -0.07   -0.15   1.397 326
fs_hot      0.18   1.230  0.410  245.0 493.8  233.7 395.1  -0.17   -0.37   1.197 493
ss_cold_2v5 0.09   0.793  0.264  344.9 616.8  327.7 525.7  -0.27   -0.41   0.516 265
sf_cold_2v5 0.09   0.793  0.264  315.0 625.5  300.5 547.1  -0.79   -1.05   0.474 266
ff_hot_5v0  0.18   1.350  0.450  219.8 581.7  208.8 501.0  -0.87   -1.39   2.728 963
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

Note that the tables of ``build/eighth/`` name the base and the changed netlist in their shift columns.
