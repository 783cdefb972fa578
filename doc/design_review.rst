Design review
=============

Before any design work, the Design review of the plan raised the findings DR-1 to DR-10 against the
plan of ``relax_osc``, and each was worked into the plan and the locked specification. A second review,
filed as an issue, raised three more cases (SR-1 to SR-3). Building the oscillation checks raised four
more against the plan and the book (TR-1 to TR-4). The Review of the step to the top schematic raised
DR-11 to DR-15, the Review after the top schematic raised DR-16 to DR-25, and the Review of the CI
budget and the layout check raised DR-26 to DR-31. Building the comparator raised CR-1, building the
timing ramp and the top schematic raised RR-1 and RR-2, and writing the block's faults raised FT-1 and
FT-2, choosing each bench's step raised CB-1, and building the loop questions raised LQ-1 to LQ-5.
The table tells you what was changed for each and which test or run covers it. Where that test belongs
to a later part, the row names its open item of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR-1
     - The escape figure could not fail. Without its start-up branch the bias still reaches the live
       point at ``.op`` from a nodeset, and the ``VDD`` current there is set by resting logic.
     - high
     - ``startup.dead_drive_na`` is the start-up drive while sources hold ``pbias`` at ``VDD`` and
       ``nbias`` at ``VSS``, and it must be at least 10 nA (the plan, section Benches).
     - ``abiwake.celltest`` on the extracted ``beta_bias`` (``make celltest``), which must fail with
       the injector drain opened by ``tests/faults/startup_opened.patch`` (``tests/test_fault_startup.py``).
       The startup bench prints ``dead_drive_na`` at all 18 lock corners on the schematic block (120 to
       404 µA, the relax_osc guide). The fault entries ``startup_opened`` and ``startup_opened_edge`` of
       ``signoff run`` fail ``startup_escape/schematic`` (0.020 to 0.32 nA) and ``startup_edge/schematic``
       at all 18 corners (the relax_osc guide, section Faults).
   * - DR-2
     - ``first_edge_us`` timed the rising edge that power-up forces, which comes about 1.4 µs after
       ``VDD`` passes 2.5 V even with ``ramp`` grounded.
     - high
     - Timing starts at the first falling full-swing edge followed by two full periods, or reads the
       100 µs window (DR-14). ``timing_cap_shorted`` must also fail ``spec:startup_edge``.
     - The startup bench's ``post`` (``abiwake.startup``). ``tests/test_startup_bench.py`` times a
       waveform whose forced rising edge and runt come before the counted falling edge, and a run with
       no counted edge reads 100 µs. The fault entry ``timing_cap_shorted_edge`` of ``signoff run``
       fails ``startup_edge/schematic`` with no counted edge at all 18 corners. Its layout half comes with
       the layout of ``timing_ramp``. Open: ``abiwake:fault:timing_cap_shorted``.
   * - DR-3
     - Both input pairs cut to one eighth trip no locked row, and units under 3.36 µm push W/8 below
       the 0.42 µm model bin.
     - high
     - The design is not weakened. The operating-region check is the catch only if it fails on the
       patch and passes on the design, else both entries stay listed misses. Units are 3.4 µm or wider
       (the comparator's are 4 µm, so the cut lands at 0.5 µm).
     - ``make eighth`` runs ``tests/faults/comparator_eighth.patch`` on the schematics at every lock
       corner, and the comparator guide records what it moves. ``test_eighth_patch_cuts_both_pairs`` checks
       that the patch applies and cuts the width to one eighth. The entries ``comparator_eighth_supply``
       and ``comparator_eighth_freq`` of ``signoff run`` are not caught (FT-2). Open:
       ``relax_osc:faults:comparator_eighth_supply`` and ``relax_osc:faults:comparator_eighth_freq``.
   * - DR-4
     - The CI budget did not close, and the power-good co-simulation was not counted.
     - high
     - The budget is built from measured rates and fits two cores only when signoff runs corners in
       parallel (the plan, section Repository). Simulated time is cut before corners are.
     - Signoff's parallelism is measured in this issue on the CI budget page of this guide. Bench
       times are measured as each bench is added, under ``relax_osc:spec``.
   * - DR-5
     - A 150 ns delay and a 1.2 µA block cannot both hold, because a 300 nA tail gives about 232 ns.
     - medium
     - ``t_d`` is 230 to 300 ns and predicted with the period. The block budget is 1.8 µA at 27 °C. The
       comparator's tail is four copies of the 75 nA pbias unit.
     - ``make characterise`` fails when ``t_dH`` or ``t_dL`` of the extracted comparator leaves 230 to
       300 ns at ``tt`` (``test_delay_budget_just_past_each_end``). The prediction and the block current
       come later. Open: ``abiwake:predict``, ``relax_osc:spec:idd``.
   * - DR-6
     - The 2000 ohm sheet value is 29 % low for a 0.35 µm ``res_xhigh_po`` strip (0.775 of target f).
     - medium
     - Fixed in this issue. ``abiwake.devices`` takes lengths from an ngspice table of that strip.
     - ``tests/test_devices.py`` compares the table with a direct ngspice run of one strip.
   * - DR-7
     - The Wien-bridge poles meet at A = 1 and 5 only with s normalised to w0.
     - medium
     - The tests also run Equation (1.23) at w0 other than 1 (Foundations of Oscillator Circuit
       Design, Section 1.6).
     - ``test_wien_bridge_right_half_roots`` and ``test_wien_bridge_locus`` in ``tests/test_theory.py``,
       at w0 = 1 and w0 = 2 pi 5 kHz.
   * - DR-8
     - A counter that starts at zero counts 64 edges even when ``rst_n`` is missing.
     - medium
     - The bench drives ``rst_n`` from a power-on reset model and starts from all ones and from random
       states. The Icarus test checks ``pgood`` low from an unknown state.
     - Later part. Open: ``abiwake:sequencer:icarus``, ``abiwake:sequencer:cosim``.
   * - DR-9
     - The supply budget left out the output conductance of uncascoded mirrors (about 1.5 %/V).
     - medium
     - The budget is 2 %/V with long-channel mirrors, and the ``beta_bias`` mirrors use L = 8 µm.
     - The supply bench gives 0.27 %/V at ``tt`` on the schematic block (the relax_osc guide).
   * - DR-10
     - The supply bench divided by the frequency at 3.3 V, which its sweep left out.
     - low
     - 3.3 V is in the sweep (the plan, section Benches).
     - ``test_the_deck_sweeps_the_supplies_of_the_post``, ``test_the_slope_is_over_the_reference_frequency`` and ``test_a_sweep_without_its_reference_fails`` in
       ``tests/test_supply_bench.py``.
   * - DR-11
     - ngspice drops ``tc1`` and ``tc2`` of ``res_xhigh_po``, because the body depends on its own
       voltage, so no bench shows the resistor's share of the frequency drift (about 0.85 to 1.16).
     - high
     - The benches are run as the simulator gives them, and the project's own study applies the
       coefficients by scaling each strip's length at -40 and 85 °C.
     - ``make tempco`` (the relax_osc guide, section The resistor's temperature coefficient) gives 83.3
       to 84.2 kHz at -40 °C and 117.3 to 118.0 kHz at 85 °C on the scaled basis, against 97.6 to 101.8
       kHz plain, and at most 1.78 µA. ``tests/test_resistor_tc.py`` checks the kit's coefficients and
       one scaled strip against a hand calculation.
   * - DR-12
     - An unguided ``.op`` of the extracted ``beta_bias`` at 85 °C and 5.0 V lands on non-physical
       points with resistor nodes at kilovolts.
     - high
     - Every bench and cell test starts from ``.nodeset`` of the bias nodes (``celltest.bias_guesses``)
       and fails a run with a node more than 10 mV outside the rails.
     - The freq bench starts from the nodeset, writes its starting point, and its ``post``
       (``abiwake.rails``) fails the run when any node of it lies outside the rails
       (``tests/test_rails.py``, with a node at 9.2 kV and nodes just past each rail). The comparator
       bench, the ``timing_ramp`` and ``sr_latch`` testbenches and the live run of ``make celltest``
       check the rails of their operating points.
   * - DR-13
     - A copy of another length or width does not copy, because the models are binned.
     - high
     - Every mirror output is built of its reference's unit device, and ratios are set by counting units.
     - The comparator's tail and second-stage source and the timing ramp's source and sink are copies of
       the 2/8 µm pbias and 10/2 µm nbias diode units, counted by ``abiwake size``
       (``test_size_timing_ramp_on_the_kit``, ``test_timing_ramp_netlist``). ``make ramptest`` prints
       ``I_S/I_B``, ``I_dn/I_B`` and the net ``I_up/I_B`` at all 18 lock corners and at 2.5, 3.3 and
       5.0 V against the 3 % budget (the timing_ramp guide).
   * - DR-14
     - The CI budget undercounted the ripple bench, the start-up window and the co-simulation.
     - medium
     - The ripple bench takes ``T_0`` from one clean run of its own deck, and each phase run ripples
       from its first settled edge. The start-up window is 100 µs. Each bench's time is measured when it
       is added.
     - The ripple bench's ``post`` (``abiwake.ripple``) takes ``T_0`` from the clean run, and
       ``tests/test_ripple_bench.py`` leaves the onset period out and reads a phase run rippled before
       its second rising edge as a dead block. Each stage's time on two cores is on the CI budget page.
   * - DR-15
     - The current budget left out each comparator's output-inverter crossover charge.
     - medium
     - The output inverter is long-channel (0.42/4 µm) to limit its crossover current while the second
       stage slews, and the latch's NOR gates are 1 µm long.
     - The current bench prints each comparator's charge per period above its tail at the block's own
       slope, and the latch's, at the 15 corners at 3.3 V (0.26 and 0.26 pC for the schematic comparators
       at ``tt``, 0.41 pC for the extracted ones). ``tests/test_current_bench.py`` reads a known charge.
   * - DR-16
     - The thresholds settle slowly, so the first periods after the first falling edge run at 118 and
       133 kHz at ``tt``, and an edge that counts as a start can be followed by periods outside
       ``freq_range``.
     - medium
     - The two periods that follow the counted edge must be full-swing and inside the ``freq_range``
       limits, and the bench prints the frequency of the first two periods. With the start-up branch of
       DR-19 the 2.5 V corners start in 31.5 and 31.6 µs, so the threshold filter was not resized.
     - The startup bench at all 18 lock corners (23.9 to 34.5 µs, the relax_osc guide).
       ``tests/test_startup_bench.py`` holds a fast first period and frequencies on either side of 70
       and 130 kHz.
   * - DR-17
     - Ripple below the specified frequency moves the period more. The review read 1.14 % at 1.3 MHz
       and 2.45 % at 0.5 MHz with 100 mV square ripple at ``tt``.
     - medium
     - The ripple bench takes ``ripple_mhz`` and ``ripple_mv`` as parameters, so ``signoff sim --at``
       reaches the 0.5 MHz case. Moving the gates of the start-up stack from ``nbias`` to ``VSS`` (DR-19)
       took away the largest path from ``VDD`` to ``nbias``.
     - The ripple bench at 0.5 MHz at ``tt`` (``signoff sim ... --at ripple_mhz=0.5``) gave 2.28 % with the
       old branch and 0.32 % with the new one, so ``abiwake:misses:ripple_0m5`` is closed. The bench of
       the CI budget's step study gives 0.28 % there at 8 ns, and its figures at 1.3 MHz at the 18 lock
       corners are in the relax_osc guide.
   * - DR-18
     - Mismatch spreads the frequency and the duty. The review's 200 samples put 23 outside the duty
       row, because the up current is the difference of a four-unit source and a two-unit sink.
     - medium
     - The duty of every sample is printed and the samples outside 45 to 55 % are listed as a miss.
       The up and down currents from their own units come with corner closure.
     - ``make mc SAMPLES=200 SEED=14437`` repeats the review: 88.57 to 112.82 kHz, sigma over mean
       4.45 %, duty 42.29 to 60.76 % with 23 of 200 samples outside (the relax_osc guide). Open:
       ``abiwake:misses:mc_duty``.
   * - DR-19
     - The block starts late at ``sf_cold_2v5``. The supply ramp lifts ``nbias`` through the gates of
       the start-up pull-up stack, so the injector stays off while the loop carries picoamperes.
     - high
     - The stack's gates are on ``VSS``, and the sense is six units of the pair's device, so it reads the
       loop's own current at any ``nbias`` voltage. ``abiwake size`` counts the units so that the injector
       runs up to at least 0.13 of the live current at every lock corner and lets go at every process,
       temperature and supply end (the beta_bias guide).
     - The startup bench from all-zero nodes at every lock corner: ``sf_cold_2v5`` starts in 31.6 µs. The
       bias loop question's escape margin (DR-22) at DC.
   * - DR-20
     - ``CLK`` makes fast pulses while the block powers up, so a counter clocked by it can count them as
       cycles.
     - medium
     - The co-simulation counts the edges that the sequencer itself sees, and ``pgood_early`` is judged on
       that count.
     - The startup bench prints the first two periods after the first full-swing falling edge. With the
       new start-up branch the first of them runs at 14 to 31 MHz at four lock corners (``tt``,
       ``ff_hot``, ``ss_cold_2v5`` and ``ff_hot_5v0``). Open: ``relax_osc:spec:pgood_early`` and
       ``abiwake:sequencer:cosim``.
   * - DR-21
     - The relaxation question found no equilibrium by ``.op``. ngspice's transient fallback returned a
       point with 158 nA unbalanced at ``ramp``, and two runs at ``ff``, 85 °C, 5.0 V gave two points.
     - high
     - A source holds ``ramp`` and DC sweeps take it up with the latch set and down with it reset. An
       ``.op`` that converges only through the fallback, or leaves more than 1 nA at ``ramp``, fails.
     - ``make loops`` (``abiwake.relaxation``) at every lock corner and ``sf_hot_2v5``: the least current
       before the flip is 110.6 nA up and 115.1 nA down, the largest residual below 2 fA, and no operating
       point used the fallback. ``tests/test_relaxation.py`` (``test_one_sign_change_before_the_flip_fails``,
       ``test_least_drive_around_one_nanoampere``, ``test_residual_around_one_nanoampere``,
       ``test_the_transient_fallback_fails``, ``test_a_sweep_without_a_flip_fails``, and
       ``test_shorted_timing_capacitor``, where ``timing_cap_shorted`` fails on both).
   * - DR-22
     - The bias DC crossing count cannot see the dead state. The loop gain at 1 pA is 23 to 308, so the
       copy without the branch gets the same single crossing as the good block.
     - high
     - The bias loop question judges the branch by its escape margin, the least ``I_out - I_in`` from 1 pA
       to a tenth of the live current, against the 10 nA of ``startup_escape``, and needs ``I_out`` with
       and without the branch within 1 % at the crossing.
     - ``make loops`` at every lock corner and ``sf_hot_2v5`` (escape margin 22 nA at ``sf_hot_2v5`` and 7310 nA or more at the lock corners), and
       ``tests/test_loops.py``, where ``startup_opened`` fails on the escape margin and an ``.op`` with
       ``nbias`` held checks the margin.
   * - DR-23
     - ``predict_error_pct`` divided by the bench's frequency, so a dead block voided the run.
     - medium
     - The error is taken over the predicted frequency and printed as its size, with
       ``predict_signed_pct`` beside it.
     - Not built yet. Open: ``abiwake:predict``.
   * - DR-24
     - The loop checks by ``.op`` from many nodesets took about 15 CPU minutes on the schematic.
     - medium
     - Every question is a DC sweep or an AC run, with its own line in the CI budget.
     - ``make loops`` runs one ngspice process a corner for each of its five questions, each a DC sweep
       or an AC run, 5 min 59 s on two cores in ``.ci/run`` (the CI budget). No question runs an ``.op`` search from
       nodesets.
   * - DR-25
     - Holding ``ramp`` 30 mV above ``vhigh`` put the upper comparator's input pair in triode, so the
       operating-region check read margins that the one-eighth cut cannot use up.
     - medium
     - Each comparator is checked at its own trip point, found by a short DC search, and the ramp
       sources at the ramp's extremes, at every lock corner and at ``sf_hot_2v5``.
     - ``make loops`` (``abiwake.region``) at every lock corner and ``sf_hot_2v5``: least margin 0.198 V
       (``MNK1`` at ``ss_cold_2v5``), and at the trip points 0.230 V (``MPA1`` of the lower comparator at
       ``fs_hot``). ``tests/test_region.py`` (``test_margin_just_over_and_just_under_the_minimum``,
       ``test_trip_point_is_placed_between_samples``, ``test_a_trip_point_not_found_once_in_the_sweep_fails``,
       ``test_comparator_margins_agree_with_the_comparator_bench``). On the one-eighth cut the least margin
       is 0.199 V (FT-2).
   * - DR-26
     - Signoff's DRC does not see the guard ring's p+ tap 0 to 0.1 µm from the moat's n-well. Magic
       paints p-well around every p+ tap when it reads a GDS, and the kit's KLayout deck has no
       tap-to-well rule, so ``guard_ring_spacing`` would be caught only by other rules, if at all.
     - high
     - The layout check gets a spacing question, and the ``drc`` entry of the fault stays a ``tool:``
       row with the trial's figures unless the patch breaks a rule that the decks see by itself.
     - Comes with the top layout (issue 25). Open: ``abiwake:fault:guard_ring_spacing`` and
       ``abiwake:layout_check``.
   * - DR-27
     - The projected CI did not fit. The stages of ``make check`` run one after another, so adding CPU
       minutes and halving them undercounts, and the finished CI came to about 67 to 70 minutes on two
       cores.
     - high
     - The budget is kept in wall minutes on two cores, stage by stage. The cell testbenches run one
       ngspice process a corner, two corners at a time, pytest runs two wide, the ripple bench takes
       ``T_0`` from one clean run, the current bench simulates the block alone, each bench's step comes
       from a convergence run (DR-29), and ``make`` rebuilds only the cells that a fault's patch touches.
     - The measured lines of the CI budget page, for each stage of ``.ci/run`` on two cores, and the
       projection redone from them.
   * - DR-28
     - ``alter`` of a device's width in a ``.control`` loop keeps the model bin of the old width, and
       gave a current 4.9 times low with exit 0. A point whose ``op`` failed printed the previous point's
       current, also with exit 0.
     - high
     - Geometry moves only through ``alterparam`` and ``reset``. Every cell testbench is a deck template
       run through ``abiwake.testbench``, which refuses a rendered deck that alters ``w``, ``l`` or
       ``nf``, fails a log with an error, fatal or missing-model line, and fails a point whose figures
       repeat the previous point's.
     - ``tests/test_testbench.py`` (``test_alter_of_geometry_is_refused``,
       ``test_no_template_alters_geometry``, ``test_a_repeated_point_fails`` and
       ``test_a_log_with_an_error_or_missing_model_fails``), and each judge's own test with a
       missing-model line and a repeated point.
   * - DR-29
     - A coarser step can move ``first_edge_us`` by whole periods, because the start-up bench's
       frequency window tests periods that run up to 33 % fast and the step error biases every
       frequency upwards.
     - medium
     - Each bench's step is chosen on every figure it prints and every threshold test inside it, at
       the corner where each is nearest its limit, against a 2 ns reference. The run is repeated when a
       margin falls below ten times its recorded step error.
     - The convergence runs recorded in each bench's comment and on the CI budget page.
   * - DR-30
     - The ring question counted holes, and a cell's own tap ring that shares a side with the top
       ring adds a hole to a closed ring, so a legal ring failed.
     - medium
     - A ring is closed when no gate lies in any part of a frame around the cell that the ring does
       not cut off. The moat is judged the same way.
     - Comes with the top layout and the layout check (issue 25). Open: ``abiwake:layout_check``.
   * - DR-31
     - ``CLK`` still makes fast pulses while the repaired block powers up. 13 of 90 cold starts have a
       first or second period under 1 µs, down to 22 ns, and at ``ss``, -40 °C, 2.5 V two full-swing
       pulses of 17 and 8 ns come while ``set`` and ``reset`` are asserted together. A sequencer that
       counts ``CLK`` edges would count them.
     - high
     - Not mended yet. The block must make no phase shorter than a tenth of the nominal period from its
       first rising edge on, and the ``startup`` bench will print the count of such phases.
     - Comes with its own repair (issue 23). Open: ``abiwake:misses:clk_runt`` and
       ``relax_osc:spec:pgood_early``.
   * - SR-1
     - Taking ``sf`` as the fast PMOS, a pair sized at ``sf`` for the 2.5 V, 85 °C input range would
       lose it at ``ss`` or ``fs``.
     - low
     - The premise does not hold on the kit model, where ``sf`` gives the largest V_SG (table below).
       The rule is kept: the 0.1 V input-range budget at 2.5 V and 85 °C applies at all five MOS
       corners, and the pair is sized at the worst.
     - ``abiwake size`` widens the pair until the range holds at all five corners
       (``test_size_comparator_on_the_kit``). ``make characterise`` holds the extracted comparator to
       0.1 V at every lock corner and at the five hot, low-supply corners with ``vhigh`` at 1.25 V.
   * - SR-2
     - The saturation check reads an ``.op`` where the comparators rest, not where they switch.
     - medium
     - Run the check with ``ramp`` at ``vhigh`` and at ``vlow`` less the overshoot, the latch forced
       to match, and keep each device's smaller margin.
     - ``abiwake.theory.operating_region`` keeps each device's smaller margin over the held states
       (``test_smaller_margin_over_states_in_both_orders``), and ``abiwake.region`` holds the states on
       the block in ``make loops`` (DR-25).
   * - SR-3
     - A start-up current from ``pbias`` to ``nbias`` is counted twice when both currents are summed.
     - medium
     - In ``beta_bias`` the injector runs from ``pbias`` to ``VSS``, so only one source carries it. The
       cell test prints the larger source current and compares it with the injector's drain current.
     - ``abiwake.celltest``, and the startup bench, which prints both held currents and the larger as
       ``dead_drive_na`` (``test_the_larger_held_current_in_the_other_order_and_never_the_sum`` in ``tests/test_startup_bench.py``, in
       both orders).
   * - TR-1
     - The plan's period ``C dV (1/I_up + 1/I_dn) + 2 (t_dH + t_dL)`` holds only when the two
       overshoots are equal (``I_up t_dH = I_dn t_dL``), because each overshoot builds at one slope and
       is taken back at the other. With currents of 4:1 the ideal deck puts it 3.0 to 7.0 % off.
     - medium
     - ``relaxation_period`` carries the overshoots, and equals the plan's form at equal currents. The
       block's two sources are equal copies, so the difference there is their mismatch times
       ``(t_dH - t_dL) / T``.
     - ``tests/test_relaxation_deck.py`` on ``tests/cases/relaxation_ideal.sp``, and
       ``test_relaxation_period_in_both_orders``.
   * - TR-2
     - Example 1.4 prints the first column of the array of Equation (1.18) as 1, 3 - A0 and 2. The array
       gives w0^2 as the last entry.
     - low
     - The test recomputes the column from the array, and the guide notes the print.
     - ``test_example_1_4_leading_entries``.
   * - TR-3
     - The series condition ``abs(R_in) > R_L`` and the shunt condition ``abs(G_in) > G_L``, applied to
       one circuit at their own frequency conditions, disagree. On a series RLC with ``R_in = -51`` ohm
       against ``R_L = 50`` ohm the series form starts and the shunt form, read as written, does not.
     - medium
     - Both forms take the slope of the total reactance or susceptance, and a start needs the net part
       and that slope of opposite signs. At the matching resonance this is the book's condition.
     - ``test_example_5_1_series_circuit``, ``test_parallel_circuit_in_both_forms`` and
       ``test_colpitts_gain_condition``, each held against the Routh-Hurwitz count of the circuit's
       natural frequencies or Equation (5.23).
   * - TR-4
     - The epsilon rule of Routh-Hurwitz can miscount when a root on the axis makes no zero row.
       ``s^5 - s^2 - s - 1`` has two roots on the axis and a leading entry that vanishes with epsilon.
     - medium
     - Such a case is refused, then counted on ``s^n D(1/s)`` or ``(s + 1) D(s)``. What none settles
       raises ``UndecidedError`` and is never reported as stable.
     - ``test_reciprocal_and_extended_polynomials_settle_a_doubt``, ``test_undecided_cases_raise`` and
       ``test_small_polynomials_against_the_roots`` (447 of 448 decided, each against 50-digit roots).
   * - CR-1
     - The plan expects the one-eighth cut to add about 35 ns of delay. On the extracted comparator it
       takes 20 to 34 ns off at every lock corner, and it moves V_SG by 1 to 56 mV rather than 30 to
       100 mV. The least input range on the cut is 0.145 V, so the input-range and saturation margins
       can't catch it either.
     - low
     - No change. The narrower pair takes 36 % of the capacitance off the first-stage node and only 18 %
       of its gm. The block's fault entries must be written from these figures, not the plan's.
     - ``make eighth``, recorded in the comparator guide. The block's entries are FT-2.
   * - RR-1
     - Switching the ramp's mirrors at their sources moved 20 to 24 mV of ``ramp`` at each edge (3 to
       3.4 % of ``C_T dV``) in a first trial at ``tt``, because the copies' gate charge kicked ``pbias``
       and ``nbias`` by 13 to 22 mV, and each source took about 2 µs to recover.
     - high
     - The sink stays on ``ramp``, and a source of twice as many units is steered onto ``ramp`` or into
       a dump, so no copy ever turns off. The pass device and its replica in the dump have the same
       size, so ``up`` keeps its level in both states.
     - ``make ramptest`` prints the step at each edge at 2.5 and 5.0 V against 1 % of ``C_T dV``
       (the timing_ramp guide).
   * - RR-2
     - With the steering pair in an n-well on ``up``, ``ramp`` rises past ``up`` near ``vhigh`` and
       forward-biases the pass device's drain junction. At ``ff``, 85 °C, 5.0 V with ``ramp`` at 1.40 V
       and ``up`` at 0.78 V it carried 25 nA, 12 % of the sink.
     - high
     - Both bodies are on ``VDD``. The replica then has the pass device's body effect too, so ``up``
       still keeps its level, and the steps stayed within 2.5 mV at 5.0 V.
     - ``test_timing_ramp_netlist`` holds both bodies on ``VDD``.
   * - FT-1
     - A metal tie from ``ramp`` to ``VSS`` fights the freq bench's ``.ic`` of ``ramp`` at 0.35 V. With a
       1 by 1 µm metal-1 strip (0.1 ohm) the bench ran for over 6 minutes on 2 µs at ``ss`` after its
       2 ns starting run, against 9 s for a whole run. With a 0.14 by 10 µm strip (9 ohm) ``ramp`` fell
       0.35 V within picoseconds, and the pair's gate-drain charge pulled ``xupper.first`` to -46 mV at
       the starting point, so the rails check voided all 18 runs and ``signoff run`` counted no catch.
     - low
     - ``timing_cap_shorted.patch`` shorts ``C_T`` with a 0.35 by 1.75 µm ``res_xhigh_po`` strip (about
       13 kohm), a resistive short of the capacitor. ``ramp`` then falls over about 13 ns and settles
       within about 4 mV of ``VSS``. The bench and its rails check are unchanged.
     - The fault entries ``timing_cap_shorted`` (0 kHz at all 18 corners) and ``timing_cap_shorted_edge``
       of ``signoff run``, and ``test_shorted_capacitor_ties_ramp_to_vss``.
   * - FT-2
     - The one-eighth cut of both comparator input pairs trips no locked row. On the patched schematic
       the block runs at 101.0 to 105.3 kHz (the design 97.6 to 101.8) with a supply slope of 0.755 %/V
       at ``tt`` (the design 0.206). The operating-region check of ``make characterise`` keeps at least
       0.199 V above saturation on the cut (``lower.pair`` at ``fs_cold``, the design 0.232 V).
     - medium
     - No change to the design. The cut touches only the comparators, whose margins the check already
       holds at their thresholds, so no own check catches it, and both entries stay listed misses.
     - The entries ``comparator_eighth_supply`` and ``comparator_eighth_freq`` run in ``signoff run``
       and fail to catch it. ``make loops`` on a patched copy fails none of its questions, and its
       operating-region check at the trip points keeps 0.199 V. Open:
       ``relax_osc:faults:comparator_eighth_supply`` and ``relax_osc:faults:comparator_eighth_freq``.
   * - CB-1
     - No maximum step holds the start-up bench's first edge at ``ss_cold_2v5`` to a tenth of its
       margin from a 2 ns run. The first cycles at power-up change with the step, and ``first_edge_us``
       reads 29.07 µs at 2 ns and 31.53 to 31.54 µs at 10, 20 and 50 ns, a move of 2.46 µs where a tenth
       of the margin allows 2.09 µs. At ``sf_cold_2v5`` it reads 27.6 to 31.6 µs at steps from 1 to
       100 ns. Every other corner holds every figure and window test to a tenth of its margin at 50 ns.
     - medium
     - The bench takes 50 ns, which holds each figure at the corner where it is nearest its limit and
       moves the first edge at ``ss_cold_2v5`` no more than 10 ns does. The miss is listed. The scatter
       comes from the first cycles at power-up, where DR-31 also finds fast ``CLK`` pulses, so the study is
       repeated when the block is mended.
     - ``make steps`` (``abiwake.steps``, ``tests/test_steps.py``) and the comment of the start-up bench.
       Open: ``abiwake:misses:startup_step``.
   * - LQ-1
     - A DC sweep of the held ``ramp`` from 0 V lost the latch's state at ``ff_hot_5v0``. ngspice starts
       each point from the two before it extrapolated, so when a comparator output snaps within one step,
       Newton settles on the latch's balance point (``q = qb = 2.057`` V from ``vlow`` to ``vhigh``).
     - medium
     - Each direction starts between the thresholds with the latch given its state and sweeps outwards,
       so every comparator edge asserts ``set`` or ``reset``. A segment that does not start in its state,
       or a point with the latch between its states, fails the corner.
     - ``test_a_latch_that_does_not_take_its_start_state_fails`` and
       ``test_a_latch_between_its_states_fails`` in ``tests/test_relaxation.py``, and ``make loops``.
   * - LQ-2
     - BSIM4's ``id`` leaves out the substrate current, so a residual at ``ramp`` summed from ``id`` left
       0.48 nA at ``tt`` and 21 nA at ``ff_hot_5v0`` with ``ramp`` at the supply, and would fail a good block.
     - medium
     - The currents into the diffusions on ``ramp`` are read through 0 V sources in series with them.
     - ``test_bench_senses_every_diffusion_on_ramp`` and ``test_a_swapped_device_is_sensed_on_its_source``
       in ``tests/test_relaxation.py``.
   * - LQ-3
     - The load on ``q`` is gates alone, so the latch question's ``G_L`` reads 0 at every corner and its
       shunt-form start condition is decided by the sign of ``G_in`` alone.
     - low
     - No change. The load copy's ``CLK`` must switch as ``q`` is swept, so that a miswired copy can't
       pass on a zero.
     - ``test_a_load_copy_off_the_buffer_fails`` in ``tests/test_latch_loop.py``.
   * - LQ-4
     - The operating-region marks of ``design/sizes.toml`` name the schematic's instances, which an
       extraction does not keep, so the check can't run on the extracted block yet.
     - medium
     - When the top is laid out, each mark is to be found through the LVS pairing of extracted and
       schematic devices. Until then a mark that names no device fails the check.
     - ``test_a_mark_naming_no_device_fails`` in ``tests/test_region.py``. Open:
       ``abiwake:loops:extracted``.
   * - LQ-5
     - Fits of the bias loop gain with four poles and four zeros at ``tt`` placed a spurious right-half
       pole and zero near 549 Hz in a trial, so a corner that needs more than three poles could fail on a
       false root.
     - low
     - The fit takes the least order within its 5 % tolerance, which is three poles at every corner
       (2.3 to 3.0 %). A false root fails the corner, never passes it.
     - ``test_the_least_order_that_fits_is_picked`` and ``test_one_right_half_root_fails`` in
       ``tests/test_bias_ac.py``.

Input pair at 2.5 V and 85 °C
-----------------------------

The SR-1 deck feeds 150 nA into the source of one ``pfet_g5v0d10v5`` unit (W = 4 µm, gate at 1.25 V,
drain at ``VSS``, body tied or at 2.5 V). The table gives V_SG in volts. The tail keeps 1.25 V less
V_SG, which is least at ``sf`` (0.20 V at L = 2 µm, body at 2.5 V). ``ss`` is 32 to 45 mV below ``sf``.

====== =============== =============== =============== ===============
corner L = 1 µm, tied  L = 1 µm, 2.5 V L = 2 µm, tied  L = 2 µm, 2.5 V
====== =============== =============== =============== ===============
tt     0.839           0.936           0.897           0.981
ss     0.885           0.972           0.936           1.015
ff     0.792           0.900           0.853           0.948
sf     0.928           1.006           0.981           1.046
fs     0.749           0.867           0.812           0.916
====== =============== =============== =============== ===============

Note that the kit's model library calls ``sf`` slow NMOS and fast PMOS in its header, while its
``sf`` parameters raise the PMOS threshold magnitude and lower its mobility.
