Oscillation checks
==================

``abiwake.theory`` turns the oscillation theory of the Foundations of Oscillator Circuit Design (Sections
1.2 to 1.6 and 5.2) into checks that return figures and verdicts. Each check takes plain data, such as
polynomial coefficients, a sampled or computed response or an impedance, and knows nothing of
``relax_osc``. ``abiwake.loops`` applies them to the block (section The loops of relax_osc).

The conventions follow the book. A loop gain is ``L(jw) = beta(jw) A(jw)`` with the closed loop
``A / (1 - L)`` of positive feedback (Equation (1.4)), so the Barkhausen condition is ``L = 1``.
Frequencies are in hertz. Polynomials are lists of coefficients from the highest power of ``s`` down, in
rad/s.

A bad input raises ``InputError`` with a message that names it. A case that a check can't decide, such as
samples too sparse to place a crossing or a Routh-Hurwitz array that no rule settles, raises
``UndecidedError``. Neither is ever returned as a pass.

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - call
     - book
     - input
     - returns
   * - ``barkhausen(loop, span=None, points_per_decade=50, tolerance=1e-3)``
     - Section 1.2, Equations (1.8) and (1.9)
     - ``L`` as a function of frequency with ``span=(f_min, f_max)``, or samples ``(frequencies, values)``
     - every frequency where the phase crosses 0 mod 360 degrees, the gain there, and ``holds`` when a
       crossing has ``abs(L) >= 1``
   * - ``routh_hurwitz(coefficients)``, ``routh_array(coefficients)``
     - Section 1.5
     - numbers or sympy expressions whose signs sympy can decide
     - the exact array, its first column, and the roots in the right half plane, on the axis and in the
       left half
   * - ``RootLocus(polynomial)``, ``RootLocus.affine(base, slope)``
     - Section 1.4
     - ``D(s, K)`` as a sympy polynomial in ``theory.S`` and ``theory.GAIN``, or ``base(s) + K slope(s)``
     - ``roots(K)``, ``tracks(gains)``, ``meetings()`` on the real axis and ``crossings()`` of the
       imaginary axis, solved exactly
   * - ``negative_resistance(device, load, ...)``, ``negative_conductance(device, load, ...)``
     - Section 5.2, Equations (5.5) and (5.8), and the shunt dual
     - ``Z_in(0, w)`` and ``Z_L(w)`` (or ``Y_in`` and ``Y_L``), each a constant, a function or samples
     - each frequency where the total reactance (susceptance) crosses zero, the kind of resonance, and
       whether the oscillation starts there
   * - ``relaxation_period(c, dv, i_up, i_dn, t_dh, t_dl)``
     - the plan's relaxation loop (Chapter 6 is not in the project's copy)
     - capacitance, threshold step, the two currents and the two comparator delays
     - period, frequency, duty (share with ``i_up`` on), and the two ramp times
   * - ``fit_loop(loop, zeros, poles)``
     - Section 1.2, Equation (1.11)
     - samples of ``L(jw)``, such as an ngspice AC sweep
     - ``N(s) / D(s)`` with ``characteristic()`` for Routh-Hurwitz and ``locus()`` for the root locus
   * - ``operating_region(points, saturated, minimum=0.1)``
     - the plan's operating-region check
     - ``{state: {device: (vds, vdsat)}}`` in each device's forward sense
     - each marked device's smaller margin ``vds - vdsat`` over the states, worst first, and ``holds``

Barkhausen
----------

Give the loop as a function when you have one, because the crossing is then solved with Brent's method to
a thousandth of the tolerance::

    from abiwake import theory
    result = theory.barkhausen(lambda f: 3.2 * beta(f), span=(100, 1e6))
    result.crossings[0].frequency, result.crossings[0].gain, result.holds

With samples, the unwrapped phase is interpolated by a cubic spline in log frequency, and the distance to
the linear root bounds the error of each crossing. The check fails when that bound exceeds
``tolerance`` or when the phase moves more than 90 degrees between two samples. ``turns`` counts whole
turns from the first sample, whose phase is taken in (-180, 180] degrees. A gain within 1e-9 of one counts
as one, so that ``A = 3`` on the Wien bridge holds. ``best`` is the crossing with the largest gain.

Routh-Hurwitz
-------------

``routh_hurwitz`` builds the array with exact rationals. A float is taken at its exact binary value. A
zero leading entry is replaced by a small positive epsilon and every sign is read as epsilon goes to zero.
A zero row is replaced by the derivative of the auxiliary polynomial of the row above. The roots on the
axis are those of the first auxiliary polynomial less twice the sign changes below it.

The epsilon rule can't see a root on the axis that makes no zero row. Where a leading entry vanishes with
epsilon, or a second zero leading entry appears, the check counts the reciprocal polynomial
``s^n D(1/s)`` instead, then ``(s + 1) D(s)``, because neither moves a root across the axis. The
``notes`` of the result say which rule was used. What none of them settles raises ``UndecidedError``.
``test_small_polynomials_against_the_roots`` runs 448 monic integer polynomials of degree 3 to 5 with
small entries. 447 are decided, each in agreement with 50-digit roots, and one raises. ``s^5 - 1`` is a
case that raises.

Use ``routh_array`` to read the conditions of a symbolic polynomial. For Equation (1.18) the first column
is ``1, 3 - A, w0^2``, so the roots stay in the left half plane for ``A < 3``. Note that Example 1.4
prints the last entry as 2. ``routh_hurwitz`` raises on that polynomial until ``A`` has a value.

Root locus
----------

Meetings on the real axis are the real roots of the discriminant of ``D`` in ``s``, and crossings of the
imaginary axis the real roots of the resultant of ``Re D(jw)`` and ``Im D(jw) / w`` in ``w^2``, with the
roots at the origin from ``D(0, K) = 0``. The gains come from sympy's exact real roots, rounded to the
relative ``tolerance`` (1e-9 by default), never from a grid. ``direction`` is +1 where the root enters the
right half plane as ``K`` rises. The leading coefficient in ``s`` must not depend on the gain. With float
coefficients a multiple root can split into close complex roots, and no meeting is reported there, so
give exact rationals where you expect one (``sympy.Rational``).

Negative resistance
-------------------

At each frequency where ``X_in + X_L`` crosses zero (Equation (5.5)), ``negative_resistance`` reads
``R_in`` and ``R_L`` and the slope of the total reactance. The oscillation starts where ``R_in < 0`` and
the net resistance and that slope have opposite signs, because the nearby natural frequency then lies
at ``s = jw0 - (R_in + R_L) / (dX/dw)``, in the right half plane. At a series resonance (rising
reactance) this is Equation (5.8), ``abs(R_in) > R_L``. At a parallel resonance seen in series form the
condition turns into ``abs(R_in) < R_L``, which is what the shunt form ``abs(G_in) > G_L`` gives there.
The book asks you to pick the form that matches the circuit. The sign rule makes both forms give the same
verdict on one circuit, which the tests show on a series and a parallel RLC and on the Colpitts input
impedance of Equation (5.21). The load must be passive. A lossless pole of the reactance, where its sign
flips through infinity, is passed over when the sides are functions. Give sampled data fine enough to
resolve a parallel resonance.

Relaxation period
-----------------

A comparator decides ``t_dh`` after the ramp passes ``vhigh``, so the ramp overshoots by
``i_up t_dh / C``. That overshoot is then taken back at the down slope. Each ramp therefore covers
``dV + i_up t_dh / C + i_dn t_dl / C``, and::

    t_up = C (dV + i_up t_dh / C + i_dn t_dl / C) / i_up       period = t_up + t_down

With ``i_up = i_dn`` this is the plan's ``C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL)``. The two forms agree
whenever the overshoots are equal (``i_up t_dh = i_dn t_dl``). The duty is ``i_dn / (i_up + i_dn)``
whatever the delays, because both ramps cover the same swing. ``t_dh`` and ``t_dl`` run from the
threshold crossing to the reversal of the ramp current, so they include the latch and switch delays.

Rational fit
------------

``fit_loop`` fits ``N(s) / D(s)`` with ``D`` monic by Levy's least squares, repeated with the weights of
Sanathanan and Koerner, on ``s`` scaled to the geometric mean of the sample frequencies. A fit whose
largest relative error over the samples exceeds ``tolerance`` (1e-3) fails, so choose the orders from the
circuit. ``characteristic(gain)`` returns ``D - gain N`` from ``1 - gain L = 0``, and ``locus()`` the root
locus in the loop's gain.

Operating region
----------------

``operating_region`` keeps each marked device's smaller margin over the held states and compares it with
0.1 V. ``abiwake.ngspice.saturation_voltages`` reads the voltages of the kit's 5 V devices from an
ngspice operating point, in each device's forward sense, and with ``rails=(low, high)`` fails the run when
a node lies more than 10 mV outside them. On the block, ``abiwake.region`` reads the same two voltages
along DC sweeps (section The loops of relax_osc).

The loops of relax_osc
----------------------

``make loops`` asks five questions of the block's schematic netlist at the 18 lock corners and at
``sf``, 85 °C, 2.5 V, and writes each question's table to ``build/loops/QUESTION.md`` and ``.json``. It
runs ``python -m abiwake.loops build/schematic/relax_osc.spice --folder build/loops/runs --tables
build/loops --figures doc/figures``. Run ``make characterise`` first, because the operating-region check
takes the comparator delays from ``build/comparator/delay.json``. Every question is a DC sweep or an AC
run, one ngspice process a corner and two corners at a time, and every node of every run is checked against
the rails. A question that can't run fails ``make loops`` with status 2. Give ``--questions`` and
``--corners`` to run a part.

=============== ============================================ ============================================
question        where the block is broken or held            passes when
=============== ============================================ ============================================
``bias``        ``nbias`` fed by ``I_in``, the mirror output  one live crossing of ``I_out = I_in`` above
                into a replica diode (``abiwake.loops``)       1 nA with a slope below 1, the two sides
                                                               within 1 %, escape margin at least 10 nA
``bias_ac``     the same break inside the block at the live  no phase crossing of 0 with ``abs(L) >= 1``,
                current, ``ramp`` held mid-swing              no right-half-plane root of ``1 - L(s)``
``latch``       the gates on ``q`` of the NOR that makes     gain above 1 at the balance point,
                ``qb``, with ``set`` and ``reset`` low        ``G_in < 0`` and ``abs(G_in) > G_L``
``relaxation``  none, ``ramp`` held by a swept source          the current into ``C_T`` keeps its sign
                                                               until the latch flips, on each sweep
``region``      ``ramp`` at its extremes with the latch      every marked device at least 0.1 V above
                forced, each comparator at its own trip       ``V_DSsat``
=============== ============================================ ============================================

The figures below come from ``make loops`` on the schematic at commit 09f3cb3, pinned to two cores
(``taskset -c 4,5``), which also drew the plots. The bias loop's DC question is described in the ``beta_bias`` guide.

Bias loop
~~~~~~~~~

The AC question breaks the loop as the DC question does, but places the broken ``beta_bias`` in a copy of
the block, so that ``pbias`` and ``nbias`` carry the gates of both comparators and of ``timing_ramp``. A
bench source feeds ``nbias`` with the live current of the DC question plus a unit AC current, and
``L(jw)`` is the current into the replica diode from 1 Hz to 100 MHz at 20 points a decade. ``ramp`` is
held by a source between ``vlow`` and ``vhigh``, because the block without it has no operating point
(design review DR-21). The rational fit takes the least order, up to four poles, whose largest relative
error over the samples is within 5 %. Every corner needs three poles and three zeros, with errors of 2.3 to
3.0 %. A fit over its tolerance, or a Routh-Hurwitz array that no rule settles, fails the corner.

.. image:: figures/bias_loop_dc.png
   :alt: I_out against I_in of the bias loop broken at nbias, at tt

.. image:: figures/bias_loop_ac.png
   :alt: gain and phase of L(jw) of the bias loop at tt

The loop gain at 1 Hz equals the DC slope at the live point (0.29 to 0.31), and ``abs(L)`` never exceeds
it, so no phase crossing of 0 can meet the gain condition. The phase falls to about -350 degrees at 100
MHz, where ``abs(L)`` is below 1e-3. At ``tt`` the fit has poles at 167 kHz, 257 kHz and 1.95 MHz and
zeros at +1.01 MHz, -4.91 MHz and +20.1 MHz, where the right-half zeros come from the gate-drain
capacitance. The roots of ``1 - L`` lie at -83 kHz, -362 kHz and -1.93 MHz.

=========== ========= ===== =========== ========= ============== ========= === ========= ================== ========= =======
corner      live (nA) slope escape (nA) L at 1 Hz largest abs(L) crossings fit error (%) slowest root (kHz) RHP roots verdict
=========== ========= ===== =========== ========= ============== ========= === ========= ================== ========= =======
tt          79.0      0.305 1.54e+04    0.3034    0.3034         0         3/3 2.83      83                 0         PASS
tt_cold     62.7      0.304 1.896e+04   0.3019    0.3019         0         3/3 2.44      82                 0         PASS
tt_hot      92.9      0.306 1.349e+04   0.3043    0.3043         0         3/3 2.88      84                 0         PASS
ss          78.6      0.305 1.44e+04    0.3041    0.3041         0         3/3 2.79      83                 0         PASS
ss_cold     62.4      0.303 1.774e+04   0.3027    0.3027         0         3/3 2.44      81                 0         PASS
ss_hot      92.5      0.306 1.256e+04   0.3049    0.3049         0         3/3 2.83      84                 0         PASS
ff          79.4      0.299 1.643e+04   0.3026    0.3026         0         3/3 2.86      84                 0         PASS
ff_cold     63.1      0.298 2.024e+04   0.3010    0.3010         0         3/3 2.29      82                 0         PASS
ff_hot      93.3      0.300 1.442e+04   0.3036    0.3036         0         3/3 2.94      85                 0         PASS
sf          78.9      0.305 1.43e+04    0.3035    0.3035         0         3/3 2.81      83                 0         PASS
sf_cold     62.6      0.303 1.75e+04    0.3021    0.3021         0         3/3 2.38      81                 0         PASS
sf_hot      92.8      0.306 1.259e+04   0.3043    0.3043         0         3/3 2.89      84                 0         PASS
fs          79.2      0.306 1.653e+04   0.3031    0.3031         0         3/3 2.85      84                 0         PASS
fs_cold     62.9      0.304 2.047e+04   0.3016    0.3016         0         3/3 2.42      82                 0         PASS
fs_hot      93.0      0.307 1.442e+04   0.3042    0.3042         0         3/3 2.89      85                 0         PASS
ss_cold_2v5 58.9      0.309 7507        0.3117    0.3117         0         3/3 2.78      78                 0         PASS
sf_cold_2v5 59.2      0.309 7310        0.3111    0.3111         0         3/3 2.77      78                 0         PASS
ff_hot_5v0  102.8     0.287 3.825e+04   0.2887    0.2887         0         3/3 2.61      92                 0         PASS
sf_hot_2v5  89.5      0.308 22.06       0.3102    0.3102         0         3/3 2.97      82                 0         PASS
=========== ========= ===== =========== ========= ============== ========= === ========= ================== ========= =======

``tests/test_bias_ac.py`` holds the figures against a hand calculation at ``tt``. The ``nbias`` pole
``gm(MN1) / (2 pi C)`` with the MIM capacitor and the gate capacitance on the line (1.435 µS over 1018 fF)
gives 224 kHz against 257 kHz fitted, and the ``pbias`` pole (0.938 µS over 754 fF) 198 kHz against
167 kHz. The test allows a ratio of 1.4. The -3 dB frequency of the two hand poles, 135 kHz, lies 3 %
from the samples' 131 kHz, and ``L`` at 1 Hz lies 0.62 % from the DC question's slope at ``tt`` (1.07 %
at worst, ``ff_hot``), where a swapped sense would be 200 % off.

Latch
~~~~~

``abiwake.latch_loop`` finds the NOR gate that makes ``qb`` by its diffusions on ``qb`` and breaks the
gates of it that ``q`` drives. A DC sweep of the broken input from 0 to ``VDD`` at 1 mV finds the balance
point, where ``q`` equals the input, and sweeps at 10 and 5 µV around it read the gain there from a cubic
through the four nearest samples. Both steps must agree within 1 %. A second copy holds ``q`` of the
closed pair with a swept source, and its current gives ``G_in`` at the middle of its three zeros. A third
copy takes the diffusions of the NOR gate that makes ``q`` off ``q`` and reads the load conductance
``G_L`` of what is left (the clock buffer and the broken gate). The book's negative-conductance check
looks for a zero of the total susceptance over frequency, which a latch's DC instability does not have,
so the conductances are compared at DC.

=========== =========== ========= ========= ======== =======
corner      balance (V) gain      G_in (uS) G_L (uS) verdict
=========== =========== ========= ========= ======== =======
tt          1.421       1819      -1603     0        PASS
tt_cold     1.407       2780      -2453     0        PASS
tt_hot      1.436       1312      -1169     0        PASS
ss          1.446       2167      -1520     0        PASS
ss_cold     1.430       3122      -2252     0        PASS
ss_hot      1.463       1596      -1123     0        PASS
ff          1.396       1501      -1652     0        PASS
ff_cold     1.385       2287      -2528     0        PASS
ff_hot      1.410       1083      -1203     0        PASS
sf          1.304       1651      -1522     0        PASS
sf_cold     1.292       2520      -2324     0        PASS
sf_hot      1.318       1195      -1113     0        PASS
fs          1.537       1926      -1651     0        PASS
fs_cold     1.522       2954      -2535     0        PASS
fs_hot      1.553       1381      -1199     0        PASS
ss_cold_2v5 1.118       1.163e+04 -2224     0        PASS
sf_cold_2v5 0.993       7219      -2209     0        PASS
ff_hot_5v0  2.057       610.1     -1368     0        PASS
sf_hot_2v5  1.007       2483      -1058     0        PASS
=========== =========== ========= ========= ======== =======

The load on ``q`` is gates alone, and the models give no gate current, so ``G_L`` reads 0 at every corner
and the start condition is decided by the sign of ``G_in``. The load copy's ``CLK`` must switch as ``q``
is swept, or the corner fails, so that a miswired copy can't pass on a zero. At ``tt`` the gain of 1819
lies 5.3 % from the product of the two stages' ``(gm_n + gm_p) / (gds_n + gds_p)`` read at the balance
point (1728), and an AC run at 1 Hz at the balance point reads the same gain and ``G_in`` to the printed
digits (``tests/test_latch_loop.py``).

Relaxation
~~~~~~~~~~

``abiwake.relaxation`` holds ``ramp`` of the block with a source and reads the current that the block
drives into ``C_T``. The deck places two copies of the block, one with the latch given the set state by a
nodeset (``q`` high, for the way up) and one with it reset, each fed from the one swept source through a
0 V source of its own. Two DC sweeps at 2 mV go out from a point between ``vlow`` and ``vhigh`` to 0 V
and to ``VDD``, and each copy's points are read in rising ``ramp``. A plain sweep from 0 V lost the latch's state at ``ff_hot_5v0``, where
ngspice's extrapolated start of the next point let Newton settle on the latch's balance point once a
comparator output snapped, so every comparator edge along the outward sweeps asserts ``set`` or
``reset`` instead. The bias nodes of the nodeset come from an operating point at the start of the same
run (``alterparam`` and ``reset``), because with the bias guesses the latch did not take its nodeset at
-40 °C. A current within 1 nA of zero, or of the wrong sign, before
the latch flips is a point where the block can rest and fails the sweep, and so does a sweep without a
flip.

An operating point that ngspice reaches only through its transient fallback fails the question (design
review DR-21), and so does a point where the holding source's current and the currents into the
diffusions on ``ramp``, read through 0 V sources in series with them, differ by more than 1 nA. BSIM4's
``id`` leaves out the substrate current, which alone left 21 nA at ``ff_hot_5v0`` with ``ramp`` at 5 V,
so the sense sources are used instead.

=========== ============= =========== ========= =============== ============= ======== ============= ======== =======
corner      least up (nA) flip up (V) vhigh (V) least down (nA) flip down (V) vlow (V) residual (nA) fallback verdict
=========== ============= =========== ========= =============== ============= ======== ============= ======== =======
tt          149.6         1.049       1.049     156.1           0.351         0.350    1e-06         no       PASS
tt_cold     118.2         0.841       0.841     122.8           0.281         0.281    1e-06         no       PASS
tt_hot      175.7         1.227       1.227     184.6           0.409         0.409    1e-06         no       PASS
ss          148.6         1.045       1.046     155.2           0.349         0.349    1e-06         no       PASS
ss_cold     117.1         0.837       0.838     122.0           0.279         0.279    1e-06         no       PASS
ss_hot      174.9         1.223       1.223     183.7           0.409         0.408    1e-06         no       PASS
ff          150.7         1.053       1.053     157.0           0.353         0.351    1e-06         no       PASS
ff_cold     119.3         0.845       0.845     123.6           0.283         0.282    1e-06         no       PASS
ff_hot      176.3         1.231       1.231     185.6           0.411         0.410    1e-06         no       PASS
sf          147.4         1.045       1.046     156.1           0.351         0.349    1e-06         no       PASS
sf_cold     116.0         0.837       0.838     122.7           0.281         0.279    1e-06         no       PASS
sf_hot      173.6         1.223       1.224     184.8           0.409         0.408    1e-06         no       PASS
fs          151.8         1.053       1.053     156.1           0.351         0.351    1e-06         no       PASS
fs_cold     120.5         0.845       0.845     122.9           0.281         0.282    1e-06         no       PASS
fs_hot      177.2         1.229       1.230     184.5           0.411         0.410    1e-06         no       PASS
ss_cold_2v5 111.8         0.793       0.793     115.1           0.265         0.264    1e-06         no       PASS
sf_cold_2v5 110.6         0.793       0.793     115.8           0.265         0.264    1e-06         no       PASS
ff_hot_5v0  191.4         1.349       1.350     204.8           0.451         0.450    1.5e-06       no       PASS
sf_hot_2v5  168.3         1.179       1.180     178.0           0.395         0.394    1e-06         no       PASS
=========== ============= =========== ========= =============== ============= ======== ============= ======== =======

The residual stays below 2 fA. The flips lie within 2.3 mV of ``vhigh`` and ``vlow`` read in the same
sweep, against an offset below 1.2 mV and the 2 mV step. At ``tt``, with ``ramp`` at the middle of its
swing, the block drives 150.8 nA up and 158.2 nA down, 0.31 % from the timing_ramp testbench's 151.3 and
157.7 nA (``tests/test_relaxation.py``, which allows 2 %). At 1 mV no least current moved by more than
0.012 % and no flip by more than 0.5 mV.

Operating region
~~~~~~~~~~~~~~~~

``design/sizes.toml`` lists the instances of each cell that must be saturated (``saturated``, written by
``abiwake size``): ``MP1``, ``MP2``, ``MPT``, ``MN1`` and ``MN2`` of ``beta_bias``, the tail, pair, load,
``MPS1`` and ``MNS`` of each comparator, and the four sources and two sinks of ``timing_ramp``.
``abiwake.region`` breaks the comparator outputs off ``set`` and ``reset``, forces the latch with bench
sources, and reads ``vds`` and ``vdsat`` of every marked device along DC sweeps of ``ramp``. The ramp
sources are read with ``ramp`` at ``vhigh`` plus the overshoot and ``q`` high, and the sinks with ``ramp``
at ``vlow`` less the overshoot and ``q`` low. The overshoot is the ramp's slope times the comparator delay
of ``make characterise`` at that corner (the delays of ``sf_hot`` stand in at ``sf_hot_2v5``). Each
comparator is read at its own trip point, where its output crosses half the supply, found by a sweep of
±20 mV at 1 mV and then at 20 µV, and read at a 0.1 µV step, because ``MNS`` and ``MPS1`` move about
21 mV a microvolt there (design review DR-25). A device is judged at the worst of its points.

=========== ================== ===================== =============== ========== =============== =============== ============ ========== =======
corner      overshoot top (mV) overshoot bottom (mV) extremes: worst margin (V) upper trip (mV) lower trip (mV) trips: worst margin (V) verdict
=========== ================== ===================== =============== ========== =============== =============== ============ ========== =======
tt          39.7               39.3                  xramp.MNK1      0.272      -0.52           +0.84           xlower.MPA1  0.381      PASS
tt_cold     37.4               36.7                  xramp.MNK1      0.214      -0.45           +0.67           xlower.MPA1  0.381      PASS
tt_hot      40.1               40.2                  xramp.MNK1      0.322      -0.60           +1.01           xlower.MPA1  0.379      PASS
ss          41.1               41.0                  xramp.MNK1      0.269      -0.33           +0.54           xlower.MPA1  0.395      PASS
ss_cold     38.6               38.2                  xramp.MNK1      0.211      -0.27           +0.42           xlower.MPA1  0.396      PASS
ss_hot      41.7               42.0                  xramp.MNK1      0.319      -0.38           +0.66           xlower.MPA1  0.393      PASS
ff          38.2               37.6                  xramp.MNK1      0.275      -0.75           +1.17           xlower.MPA1  0.367      PASS
ff_cold     36.1               35.2                  xramp.MNK1      0.217      -0.64           +0.95           xlower.MPA1  0.366      PASS
ff_hot      38.4               38.5                  xramp.MNK1      0.325      -0.86           +1.40           xlower.MPA2  0.366      PASS
sf          37.2               37.6                  xramp.MNK1      0.272      -0.91           +1.27           xlower.MPA1  0.531      PASS
sf_cold     35.0               35.3                  xramp.MNK1      0.214      -0.79           +1.05           xlower.MPA1  0.531      PASS
sf_hot      37.5               38.3                  xramp.MNK1      0.323      -1.03           +1.50           xlower.MNB1  0.490      PASS
fs          41.8               40.8                  xramp.MNK1      0.271      -0.12           +0.26           xlower.MPA2  0.231      PASS
fs_cold     39.5               37.8                  xramp.MNK1      0.214      -0.07           +0.14           xlower.MPA1  0.232      PASS
fs_hot      42.0               42.1                  xramp.MNK1      0.321      -0.17           +0.37           xlower.MPA1  0.230      PASS
ss_cold_2v5 37.8               36.9                  xramp.MNK1      0.198      -0.27           +0.41           xlower.MPA2  0.382      PASS
sf_cold_2v5 34.2               34.0                  xramp.MNK1      0.201      -0.79           +1.05           xupper.MT1   0.475      PASS
ff_hot_5v0  41.0               41.9                  xramp.MNK1      0.361      -0.86           +1.40           xlower.MPA2  0.402      PASS
sf_hot_2v5  36.4               36.9                  xramp.MNK1      0.310      -1.02           +1.49           xupper.MT1   0.270      PASS
=========== ================== ===================== =============== ========== =============== =============== ============ ========== =======

The least margin is 0.198 V, on ``MNK1`` at ``vlow`` less the overshoot at ``ss_cold_2v5``. At ``tt`` the
sources read 1.8228 V and ``MNK1`` 0.2717 V against 1.8227 V and 0.2708 V in the timing_ramp testbench,
and at every corner the tail, pair and load margins lie within 1.0 mV of the comparator characterisation,
which holds both inputs at the threshold. The pair's second side and ``MNB`` differ by about 70 mV from it,
because at the trip point the node ``first`` sits that much lower than at balance (``tests/test_region.py``).

Faults
~~~~~~

Each circuit fault of ``tests/faults/`` was applied to a copy of the project, its schematics were
netlisted, and ``make loops`` ran on the copy at every corner, with the design's comparator delays
(commit 2646f58 and before, two cores).

====================== ========================================================================
fault                  questions that fail
====================== ========================================================================
``startup_opened``     ``bias`` at all 19 corners, on the escape margin (0.0087 to 0.36 nA against
                       10 nA). The other four pass, because the loop at its live point is unchanged
``timing_cap_shorted`` ``relaxation`` at all 19 corners: the current into ``C_T`` falls below 1 nA
                       at 4 mV going up (-82,770 nA at 1.048 V at ``tt``), and 270,353 nA is left
                       unbalanced at ``ramp`` at ``tt``. ``region`` can't run, because the held
                       ramp would fall at 85 V/µs where it must rise, and fails ``make loops`` with
                       status 2. ``bias``, ``bias_ac`` and ``latch`` pass
``comparator_eighth``  none. The least trip-point margin falls from 0.232 to 0.199 V (``MPA1`` of
                       the lower comparator at ``fs_cold``), and by 55 mV at most (``MT1`` of the
                       upper comparator at ``sf_hot_2v5``, 0.270 to 0.215 V). The flips move by
                       2 mV or less, and ``bias``, ``bias_ac`` and ``latch`` are unchanged
====================== ========================================================================

``tests/test_loops.py`` and ``tests/test_relaxation.py`` repeat the first two at ``tt``. The cut stays
a listed miss (design review FT-2).

Book results
------------

The tests recompute these from the book's equations. The run is ``pytest tests/test_theory.py
tests/test_wien_network.py tests/test_relaxation_deck.py tests/test_saturation.py``.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - case
     - figure
     - test
   * - Wien bridge of Example 1.5 (``C = 0.01 µF``, ``R`` from Equation (1.22) for 5 kHz)
     - phase crossing at 5 kHz with ``beta = 1/3``, gain condition at ``A >= 3``
     - ``test_wien_bridge_phase_crossing_example_1_5``, ``test_wien_bridge_gain_condition_at_three``
   * - the same network in an ngspice AC sweep, 20 points a decade
     - crossing at 5000.00 Hz placed to 2.2e-6, loop gain ``A/3``
     - ``tests/test_wien_network.py``
   * - Equation (1.23), normalised and at ``w0 = 2 pi 5 kHz``
     - right-half roots exactly for ``A > 3``, two on the axis at 3, poles meet at ``-w0`` (``A = 1``)
       and ``+w0`` (``A = 5``), axis crossing at ``A = 3``, ``w = w0``
     - ``test_wien_bridge_right_half_roots``, ``test_wien_bridge_locus``
   * - Example 1.3, Equations (1.16) and (1.17)
     - no right-half root, and two
     - ``test_example_1_3_a``, ``test_example_1_3_b``
   * - Example 1.4, Equation (1.18)
     - first column ``1, 3 - A, w0^2``
     - ``test_example_1_4_leading_entries``
   * - Example 1.2, Equation (1.15)
     - axis crossing at ``A0 = 10,100``, ``w = 3.18e8`` rad/s
     - ``test_example_1_2_axis_crossing``
   * - Section 1.4, two-pole amplifier
     - poles meet at ``A'0 = (1/b0) (1 - 0.25 (w1 + w2)^2 / (w1 w2))``
     - ``test_two_pole_meeting_in_both_orders``
   * - rational fit of sampled ``A beta(jw)``
     - Equation (1.23) recovered, the same Routh-Hurwitz count at ``A`` = 2.9, 2.99, 3.01 and 3.1
     - ``test_fit_recovers_the_wien_bridge``, ``tests/test_wien_network.py``
   * - Example 5.1 and the Colpitts input of Equations (5.21) to (5.23)
     - start just past ``abs(R_in) = R_L`` and ``g_m = w0^2 C1 C2 R_s``, in both forms
     - ``test_example_5_1_series_circuit``, ``test_colpitts_gain_condition``

The relaxation period is held against ``tests/cases/relaxation_ideal.sp``, an ngspice deck with an ideal
capacitor, a behavioural current source and XSPICE comparators with fixed delays. At 0.7 pF, 0.7 V,
currents of 80 and 20 nA and delays of 1.0 and 0.6 µs in every order, the formula is within 0.03 % of the
simulated period and within 2e-6 of its duty. The plan's simpler form misses by 3.0 to 7.0 %, the delays
counted once by 7.6 to 11.4 %.

The vdsat that ngspice reports was compared with the knee of a drain sweep in ``tests/test_saturation.py``
(4/2 µm units at ``tt``, 27 °C, ``abs(V_GS) = 1.5`` V). The output conductance halves at
``V_DS = V_DSsat / 2`` for a long channel, and twice the knee gives 0.507 V against 0.496 V for the NMOS
and 0.422 V against 0.420 V for the PMOS. The test allows 10 %.
