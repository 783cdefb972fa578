Oscillation checks
==================

``abiwake.theory`` turns the oscillation theory of the Foundations of Oscillator Circuit Design (Sections
1.2 to 1.6 and 5.2) into checks that return figures and verdicts. Each check takes plain data, such as
polynomial coefficients, a sampled or computed response or an impedance, and knows nothing of
``relax_osc``. The block applies them later through ``abiwake.loops``.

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
a node lies more than 10 mV outside them. The states of ``relax_osc`` (``ramp`` held at ``vhigh`` and at
``vlow`` less the overshoot, the latch forced to match) come with ``abiwake.loops``.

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
