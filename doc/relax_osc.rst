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
then runs 75 µs at a 50 ns maximum step, skips the first two periods and takes ``freq_khz`` and
``duty_pct`` as the means of the next three, from the second to the fifth rising edge of ``CLK`` at half the supply. A block that makes
fewer than five rising edges in the window (below about 67 kHz) prints ``freq_khz = 0`` and
``duty_pct = 0``, so the row fails rather than the run. You run it at one corner with::

    signoff sim signoff/relax_osc.toml freq --corner tt --schematic --samples 0

``signoff run`` runs it at all 18 lock corners for ``freq_range`` and the stretch row ``duty``, and at
40 mismatch samples at ``tt`` for the stretch row ``mc_sigma``. Because ``relax_osc`` is not laid out
yet, signoff holds the rows on the schematic, which places the schematics of every cell.
``tests/test_freq_bench.py`` runs the bench's measurements on a stand-in clock of known period and duty,
on one whose first periods differ, on a dead clock and on one too slow for the window.

The supply bench
----------------

``benches/supply.spice`` runs the freq bench's window at 2.5, 3.0, 3.3, 3.5, 4.0, 4.5 and 5.0 V in one
ngspice run at a 10 ns maximum step, with ``alterparam vdd`` and ``reset`` before each point. Every point writes its own
starting point (``start_2v5.raw`` and so on), and the ``post`` (``abiwake.supply``) checks each against
the rails of its own supply. It prints the frequency at each point (``freq_2v5_khz`` to
``freq_5v0_khz``) and ``slope_pct_per_v``, the largest change between neighbouring points over their
voltage step, divided by the frequency at 3.3 V. A point at which the block is dead reads 0 kHz and sets
the slope to 1000 %/V. ``supply_slope`` is judged at ``tt`` only. ``tests/test_supply_bench.py`` runs the
measurement on a straight line of 2 %/V, on a largest step placed first and last, and on a dead point.

The current bench
-----------------

``benches/current.spice`` places ``relax_osc`` as ``xdut`` and names no other cell, so ``signoff run``
hands it the schematic of the block with one definition of each cell. The ``post`` (``abiwake.current``)
checks the starting point against the rails and takes ``idd_ua`` as the mean ``VDD`` current over three
whole periods, from the second to the fifth rising edge of ``CLK``. A block that makes fewer than five
rising edges is read over the last 30 µs of the run. ``tests/test_current_bench.py`` runs the measurement
on a stand-in block of known current, on a dead block and on missing or garbled output.

The bench runs at a 50 ns maximum step, chosen against a 2 ns reference at ``ff_hot``, the corner with the
largest ``idd_ua``. The deck that ``signoff sim signoff/relax_osc.toml current --schematic --samples 0
--corner ff_hot`` wrote was rerun with each step. A step passes when ``idd_ua`` moves by less than a tenth
of its distance to the 3 µA limit, which is 0.144 µA.

=============== ====== ====== ====== ====== ====== ====== ======
step (ns)       2      5      10     20     50     100    200
idd_ua (µA)     1.5563 1.5539 1.5543 1.5545 1.5626 1.5270 1.9052
=============== ====== ====== ====== ====== ====== ====== ======

At 200 ns the block made spurious ``CLK`` edges, so the step is held a factor of two inside 100 ns, the
coarsest step that passed. At ``ff_cold`` and ``tt`` the 50 ns step gave 1.1425 and 1.3385 µA against
1.1563 and 1.3387 µA at 2 ns.

Shares of the supply current
----------------------------

``make shares`` runs ``relax_osc`` beside a copy built of its five cells, wired as the top schematic wires
them, at the 15 corners of ``idd``. It is not part of CI. Each cell of the copy draws its supply through a
0 V source, so the run reads each part's current directly. The corners run two at a time, each in its own
folder under ``build/shares/runs``, and the table is written to ``build/shares/shares.md``. A corner fails
when the parts add up to more than 1 % away from the block's own current, or when the copy oscillates
where the block does not, because the copy is then not the same circuit. The run keeps a 10 ns step.

For each comparator the run gives its least 1 µs mean (the tail) and the charge per period that it draws
above that. The second stage and the output inverter draw that charge while the comparator switches at
the block's own ramp slope, so it holds the output stage's crossover (design review DR-15). The latch's
figure is its whole charge per period. The parts are read from a copy because the transient device
currents of the kit's BSIM4 models (``@m...[id]``) do not add up to the supply current. In a trial deck at
``tt`` that is not committed, the latch's devices summed to 0.83 µA against the 0.04 µA of its ammeter.
``tests/test_shares.py`` runs the deck on stand-in cells of known currents and checks the copy's wiring
against the top schematic.

The table is from ``make shares`` on the schematic. Currents are in µA. The charges per period are in pC,
above the tail for each comparator and whole for the latch.

=========== ===== ========= =========== ===== ===== ======== ========== ========== ==========
corner      I_DD  beta_bias timing_ramp upper lower sr_latch upper (pC) lower (pC) latch (pC)
=========== ===== ========= =========== ===== ===== ======== ========== ========== ==========
tt          1.337 0.328     0.309       0.327 0.331 0.041    0.257      0.259      0.411
tt_cold     1.123 0.305     0.244       0.265 0.268 0.040    0.277      0.277      0.413
tt_hot      1.532 0.356     0.365       0.382 0.387 0.043    0.254      0.261      0.427
ss          1.313 0.316     0.307       0.322 0.326 0.041    0.223      0.223      0.413
ss_cold     1.094 0.290     0.242       0.260 0.263 0.040    0.234      0.237      0.408
ss_hot      1.509 0.345     0.362       0.377 0.381 0.043    0.229      0.222      0.420
ff          1.367 0.340     0.311       0.333 0.337 0.045    0.299      0.300      0.450
ff_cold     1.155 0.321     0.246       0.272 0.275 0.041    0.329      0.330      0.412
ff_hot      1.555 0.367     0.367       0.387 0.392 0.043    0.291      0.294      0.418
sf          1.325 0.321     0.307       0.326 0.329 0.041    0.264      0.259      0.411
sf_cold     1.107 0.296     0.242       0.263 0.266 0.040    0.276      0.275      0.408
sf_hot      1.520 0.350     0.363       0.380 0.384 0.043    0.257      0.254      0.420
fs          1.352 0.335     0.311       0.330 0.334 0.042    0.263      0.261      0.421
fs_cold     1.138 0.314     0.246       0.267 0.270 0.040    0.278      0.271      0.412
fs_hot      1.545 0.362     0.367       0.383 0.388 0.045    0.253      0.255      0.447
=========== ===== ========= =========== ===== ===== ======== ========== ========== ==========

The comparators' tails are 0.236 to 0.362 µA. The former current bench simulated this copy beside the
block, and ``signoff run`` then gave it the extracted ``beta_bias`` and ``comparator`` ahead of the
schematic of ``relax_osc``. ngspice keeps a subcircuit's first definition, so ``idd`` was judged on a
mixed netlist. The table gives ``idd_ua`` in µA from the former bench at 10 ns, from ``signoff sim
signoff/relax_osc.toml current --samples 0`` without and with ``--schematic``, and from the new bench at
50 ns, from ``signoff run signoff/relax_osc.toml --only spec`` and ``signoff sim ... current --schematic
--samples 0``, which agree at every corner. The last column is ``make shares``.

=========== ============= ================= =========== ===========
corner      former, mixed former, schematic new         make shares
=========== ============= ================= =========== ===========
tt          1.3622        1.3373            1.3385      1.3372
tt_cold     1.1478        1.1231            1.1143      1.1231
tt_hot      1.5671        1.5321            1.5314      1.5321
ss          1.3361        1.3139            1.3142      1.3130
ss_cold     1.1171        1.0942            1.0975      1.0944
ss_hot      1.5283        1.5084            1.5129      1.5087
ff          1.3909        1.3649            1.3661      1.3672
ff_cold     1.1850        1.1529            1.1425      1.1546
ff_hot      1.5805        1.5543            1.5626      1.5550
sf          1.3487        1.3251            1.3276      1.3251
sf_cold     1.1339        1.1071            1.1120      1.1071
sf_hot      1.5440        1.5202            1.5270      1.5202
fs          1.3745        1.3522            1.3476      1.3522
fs_cold     1.1631        1.1383            1.1407      1.1383
fs_hot      1.5665        1.5447            1.5460      1.5447
=========== ============= ================= =========== ===========

The startup bench
-----------------

``benches/startup.spice`` first runs an ``.op`` in which bench sources hold ``pbias`` at ``VDD`` and
``nbias`` at ``VSS`` through 1 mΩ. It prints both held currents (``pbias_held_na`` and
``nbias_held_na``) and ``dead_drive_na``, the larger of the two. The two are never added, because the
injector runs from ``pbias`` to ``VSS`` and so shows in the ``pbias`` source alone (design review SR-3).
The bench then opens the holds to 1e15 Ω and runs 110 µs at a 50 ns maximum step with ``uic`` and every
node at zero while ``VDD`` ramps from 0 to ``{vdd}`` in 10 µs. The ``post`` (``abiwake.startup``) checks the held point
against the rails and times ``first_edge_us`` from ``VDD`` passing 2.5 V (2.499 V, so that the 2.5 V
corners start at the end of the ramp). It counts the first falling ``CLK`` edge that swings past 90 % and
10 % of ``VDD`` and is followed by two full periods, each with a frequency inside the 70 to 130 kHz of
``freq_range``, which the ``post`` reads from the specification (design review DR-2 and DR-16). The two
periods must end within 100 µs of the start, or the figure reads the 100 µs window. The bench also
prints ``first_period_khz`` and ``second_period_khz``, the two periods after the first full-swing
falling edge, whether they count or not. ``tests/test_startup_bench.py`` times waveforms whose first
counting edge is known, after a runt pulse, after a fast first period and on either side of each limit.

The ripple bench
----------------

``benches/ripple.spice`` feeds the block from a clean source in series with a square ripple of
``ripple_mv`` peak to peak (100 mV) at ``ripple_mhz`` (1.3 MHz), centred on the supply and with 10 ns
edges. It first runs 50 µs without ripple, and the ``post`` (``abiwake.ripple``) takes ``T_0`` from this
clean run as the mean of its first two settled periods, from the second to the fourth rising edge of
``CLK``. The deck finds the second rising edge in the clean run, where the block has settled, and then makes
four phase runs from the same start. Each switches the ripple on 50 ns after that edge, and the phase is
stepped by a quarter of the ripple period (192 ns at 1.3 MHz) from run to run. A phase run stops a quarter of
the clean period after the seventh rising edge that clean periods would give, so the six rippled periods may
together run 25 % long.

The post compares each of the six periods that follow the one holding the onset with ``T_0``. It prints
``T_0`` (``t0_us``), the largest deviation of each phase (``dev_0_pct`` to ``dev_3_pct``) and
``period_dev_pct``, the largest of the four. A block reads 100 % when its clean run has no fourth rising
edge within 50 µs (below about 80 kHz), when a phase run's ripple comes before its second rising edge, or
when a phase run makes fewer than six whole periods after the onset. The post fails the run when the clean
run's supply moves by more than 1 µV. You rerun the bench at another ripple with ``--at ripple_mhz=0.5`` or
``--at ripple_mv=200``. ``tests/test_ripple_bench.py`` runs the deck on a stand-in clock whose period grows
by a known 1 % after its fourth rising edge, and checks the ripple, the windows and the step that the deck
writes.

The bench runs at an 8 ns maximum step. At ``ss_cold_2v5``, the corner with the largest figure at 10 ns,
``period_dev_pct`` read 0.353, 0.200 and 0.172 % at 10, 8 and 2 ns (``signoff sim signoff/relax_osc.toml
ripple --schematic --samples 0`` at 10 and 8 ns, and the deck that it wrote for that corner run with plain
ngspice at 2 ns). At 10 ns it moved 0.180, more than a tenth of the 1.647 that it leaves to the 2 % limit, and
at 8 ns it moved 0.028. At 8 ns the largest figures are at ``sf_cold`` and ``ff_cold``, 0.277 and 0.273 %,
which moved by 0.039 and 0.084 from 0.238 and 0.189 % at 2 ns, against the 0.176 and 0.181 that a tenth of
their margins allows. The former bench took ``T_0`` from the first 42 µs of each of four 125 µs runs and
switched the ripple on at 42 µs plus the phase, at 10 ns. The table compares it with this bench at 10 and
8 ns. The two benches place the ripple against the clock at other times, and at one step each edge is
placed to within about one step (0.1 % of a 10 µs period), so the two agree only to about 0.1 percentage
points.

=============== ============ ============== =============
corner          former (%)   new, 10 ns (%) new, 8 ns (%)
=============== ============ ============== =============
tt              0.224        0.248          0.203
ss_cold_2v5     0.360        0.353          0.200
tt at 0.5 MHz   0.319        -              0.283
=============== ============ ============== =============

The 8 ns figures at the 18 lock corners are in the Results below. At 0.5 MHz the bench gives 0.283 % at
``tt`` against the 2 % of ``ripple_dev`` (design review DR-17), from ``signoff sim signoff/relax_osc.toml
ripple --corner tt --schematic --samples 0 --at ripple_mhz=0.5``. With the start-up stack's gates on
``nbias``, the former bench gave 2.28 % there, because the stack's 0.4 pF of gate capacitance coupled the
ripple from ``VDD`` onto ``nbias``. The stack's gates are now on ``VSS`` (the beta_bias guide).

Mismatch Monte Carlo
--------------------

``make mc`` runs mismatch samples of the freq bench on the schematic at ``tt`` with ``signoff sim``,
40 unless you give another number. ``SEED`` gives you another draw of samples::

    make mc SAMPLES=200
    make mc SAMPLES=200 SEED=3

The target runs ``signoff sim signoff/relax_osc.toml freq --corner tt --schematic --samples N`` into
``build/mc/signoff``, with ``--seed`` when you give ``SEED`` and ``-j`` set to the cores the process may
use. ``signoff sim`` also runs the bench once without mismatch, for the ``freq_range`` and ``duty`` rows.
Without ``SEED``, sample ``K`` has seed ``K``, so the first 40 samples are those of ``mc_sigma`` in
``signoff run``: the decks are the same. With ``SEED=S``, sample ``K`` has seed ``10000 S + K``. Give
``S`` from 0 to 99999, where 0 is the default draw, and at most 10000 samples, since other values give
you samples of another draw again. The bench's post checks each starting point against the rails, as in
``signoff run``.

Because signoff's table of values keeps only the sigma over mean of the samples, ``abiwake.montecarlo``
reads ``freq_khz`` and ``duty_pct`` from each sample's ``run.log``. It prints a row for each sample with
its seed, frequency and duty, then the mean, sigma, sigma over mean and worst sample (the least margin to
the ``freq_range`` and ``duty`` rows) of both figures, and the count and list of samples whose duty lies
outside the ``duty`` row. It writes the same to ``build/mc/mc.md`` and ``mc.json``. If ``signoff sim``
fails, a sample is missing, or a sample's figure is missing or not a number, ``make mc`` stops with an
error and writes no table.

On two cores, these runs took the following times. The wall time includes the netlisting and the run
without mismatch.

============================================== ======= ======== ========== ================
command                                        samples wall     CPU        wall per sample
============================================== ======= ======== ========== ================
``taskset -c 3,4 make mc SAMPLES=10``          10      66 s     121 s      6.6 s
``taskset -c 3,4 make mc SAMPLES=3 SEED=2``    3       23 s     44 s       7.6 s
============================================== ======= ======== ========== ================

With the freq bench at its former 10 ns step, the 40 samples of ``mc_sigma`` gave a sigma over mean of
0.044994 in ``signoff run`` at ``tt``, against the stretch row's 0.05, and ``make mc SAMPLES=40`` gave these
figures for the same samples. At the bench's 50 ns step ``signoff run`` gives 0.04523 (the CI budget page).

=========== ======= ======= ========== ============== =============== ==============
figure      mean    sigma   sigma/mean least (seed)   greatest (seed) limits
=========== ======= ======= ========== ============== =============== ==============
f (kHz)     100.307 4.513   0.0450     90.042 (7)     109.929 (4)     70 to 130
duty (%)    51.00   2.88    0.0564     45.49 (20)     59.41 (7)       45 to 55
=========== ======= ======= ========== ============== =============== ==============

Three of the 40 samples have a duty outside the stretch row: seed 7 (59.41 %), seed 23 (55.97 %) and
seed 31 (56.72 %). The up current is the difference of a four-unit source and a two-unit sink, so their
mismatch adds (design review DR-18, ``abiwake:misses:mc_duty``). No sample was dead.

The review's draw of 200 samples, ``make mc SAMPLES=200 SEED=14437``, took about 8 minutes on five cores
and gave the following figures.

=========== ======= ======= ========== =============== =============== ==============
figure      mean    sigma   sigma/mean least           greatest        limits
=========== ======= ======= ========== =============== =============== ==============
f (kHz)     100.255 4.465   0.0445     88.568          112.817         70 to 130
duty (%)    51.27   3.08    0.0601     42.29           60.76           45 to 55
=========== ======= ======= ========== =============== =============== ==============

The least and greatest frequency are samples 19 and 105 (seeds 144370019 and 144370105), and the duty's
are samples 13 and 56. 23 of the 200 samples have a duty outside 45 to 55 %, which is the review's count.

Results
-------

The table gives each row's figure from two runs of ``signoff run signoff/relax_osc.toml`` on the schematic,
read from ``build/signoff/relax_osc/spec/values.csv``. The former column is the run of commit f657de1, with
every bench at 10 ns and the former ripple and current benches. The second is the two-core ``.ci/run`` of
commit 27c754f, with the ``freq``, ``current`` and ``startup`` benches at 50 ns and the ``ripple`` bench at
8 ns (the CI budget page). The frequencies move by -0.06 to +1.00 kHz, mostly upwards, because the step
error biases a frequency upwards. ``idd`` is judged at the 15 corners at 3.3 V, and the former ``I_DD`` was
judged on the mixed netlist of the section The current bench. The dead drive is ``dead_drive_na`` in µA.

=========== ============== ====== =============== ===== ================= ==== ================ ===== ================ ==== ================= ===
corner      f (kHz) former now    duty (%) former now   ripple (%) former now  I_DD (µA) former now   edge (µs) former now  drive (µA) former now
=========== ============== ====== =============== ===== ================= ==== ================ ===== ================ ==== ================= ===
tt          100.29         100.84 51.26           51.32 0.22              0.20 1.362            1.339 28.4             28.4 203               203
tt_cold     98.01          99.01  51.18           51.27 0.33              0.20 1.148            1.114 33.4             33.4 241               241
tt_hot      101.64         102.18 51.37           51.39 0.20              0.17 1.567            1.531 25.3             25.3 177               177
ss          99.84          99.78  51.30           51.31 0.27              0.25 1.336            1.314 29.3             28.9 188               188
ss_cold     97.68          97.92  51.20           51.31 0.27              0.17 1.117            1.097 34.5             34.5 223               223
ss_hot      101.23         101.91 51.38           51.40 0.24              0.21 1.528            1.513 26.2             26.0 163               163
ff          100.73         101.25 51.22           51.27 0.33              0.21 1.391            1.366 27.6             27.5 219               219
ff_cold     98.42          99.28  51.08           51.23 0.27              0.27 1.185            1.142 32.2             32.1 259               259
ff_hot      101.84         102.21 51.38           51.45 0.13              0.21 1.580            1.563 24.5             24.3 191               191
sf          100.06         100.33 51.63           51.71 0.18              0.11 1.349            1.328 29.1             29.1 216               216
sf_cold     97.77          98.07  51.63           51.72 0.27              0.28 1.134            1.112 34.3             34.2 255               255
sf_hot      101.47         101.61 51.72           51.85 0.25              0.26 1.544            1.527 26.0             25.9 188               188
fs          100.39         100.76 50.88           50.97 0.21              0.17 1.375            1.348 27.7             27.7 191               191
fs_cold     98.34          98.43  50.72           50.81 0.25              0.19 1.163            1.141 32.5             32.4 226               226
fs_hot      101.67         102.16 51.10           51.11 0.19              0.20 1.567            1.546 24.6             24.5 166               166
ss_cold_2v5 97.64          98.21  50.95           51.04 0.36              0.20 -                -     31.5             31.5 120               120
sf_cold_2v5 97.67          98.13  51.35           51.47 0.20              0.18 -                -     31.6             28.7 144               144
ff_hot_5v0  101.82         102.34 51.81           51.92 0.13              0.21 -                -     23.9             24.0 404               404
=========== ============== ====== =============== ===== ================= ==== ================ ===== ================ ==== ================= ===

Every corner meets ``freq_range`` (97.9 to 102.3 kHz against 70 to 130), ``duty`` (50.8 to 51.9 %
against 45 to 55), ``ripple_dev`` (0.11 to 0.28 % against 2), ``idd`` (at most 1.56 µA against 3),
``startup_edge`` (24.0 to 34.5 µs against 50) and ``startup_escape`` (at least 120 µA against 10 nA).
With the start-up branch of the first top schematic, ``sf_cold_2v5`` made no falling edge by the end of
the run, because the gates of the branch's pull-up stack lifted ``nbias`` during the ramp and the
injector stayed off while the loop carried picoamperes (design review DR-19). The redesigned branch
(the beta_bias guide) starts that corner in 28.7 µs (31.6 µs at the former 10 ns step, design review
CB-1). The first periods after the first full-swing
falling edge still run fast while the thresholds settle (design review DR-16), and at ``tt``,
``ff_hot``, ``ss_cold_2v5`` and ``ff_hot_5v0`` the first of them is a pulse of 14 to 31 MHz (DR-20), so
the counted edge comes later.

The ripple deviation of 0.11 to 0.28 % is inside the plan's budget of 0.5 %. With the start-up stack's
gates on ``nbias`` it was 0.48 to 0.82 %. At ``tt`` the block's current divides as follows, from the former current bench's copy on the
schematic (``signoff sim ... current --schematic``), which ``make shares`` repeats within 0.32 % on each
current and 3.3 % on each charge.

================ ====== =================================
part             I (µA) charge per period
================ ====== =================================
``beta_bias``    0.328
``timing_ramp``  0.309
upper comparator 0.327  0.256 pC above a tail of 0.302 µA
lower comparator 0.332  0.261 pC above a tail of 0.305 µA
``sr_latch``     0.041  0.411 pC
all              1.337
================ ====== =================================

The start-up stack adds about 96 nA to ``beta_bias`` while the bias runs. With the extracted comparators,
which ``signoff run`` handed the former current bench, the charge above the tail was 0.413 and 0.420 pC,
and the block drew 1.362 µA.

The supply bench gave the following frequencies at ``tt`` in ``signoff run``.

======= ====== ====== ====== ====== ====== ====== ====== ===============
VDD (V) 2.5    3.0    3.3    3.5    4.0    4.5    5.0    slope (%/V)
======= ====== ====== ====== ====== ====== ====== ====== ===============
f (kHz) 100.35 100.31 100.29 100.25 100.15 100.21 100.30 0.206
======= ====== ====== ====== ====== ====== ====== ====== ===============

The largest step is from 3.5 to 4.0 V. The ramp currents move by 7 % from 2.5 to 5.0 V (the timing_ramp
guide, section Results), but the threshold string's copy and the ``nbias`` diode's feed move with them.

Note that this spread holds the transistors and the comparator delay alone, because ngspice drops the
temperature coefficient of ``res_xhigh_po`` (design review DR-11). The section The resistor's temperature
coefficient below gives the frequency and current with it.

The schematic's comparators decide sooner than the extracted cell. At the block's slope the schematic
comparator takes 155 and 145 ns (below), against 271 and 257 ns for the extraction at 0.13 V/µs, because
the schematic has none of the wiring on the first-stage node. ``abiwake size`` sized ``C_T`` with the
extracted delays for 98 kHz, so the block on its schematic runs about 2 % fast.

The resistor's temperature coefficient
--------------------------------------

The kit's ``res_xhigh_po`` body resistor depends on its own voltage, so ngspice makes it a behavioural
source and drops its ``tc1`` and ``tc2`` (design review DR-11). Every bench therefore holds the strips at
their nominal value at every temperature. ``make tempco`` (``python -m abiwake.resistor_tc``, outside CI)
applies the coefficients by scaling the strips instead:

#. Read the body model of ``sky130_fd_pr__res_xhigh_po`` from the kit's
   ``libs.tech/combined/continuous/models_resistors.spice``: the effective length ``l - 0.0592``, the
   sheet resistance parameter, and ``tc1 = -1.47e-3 - 5e-7 rs``, ``tc2 = 2.7e-6``, ``tnom = 25``.
#. Evaluate the expressions with ngspice at each process corner. Every lock corner uses the kit's
   nominal resistance, so ``rs`` is 2000 ohm and ``tc1`` is -2.47e-3 at all five.
#. Scale the effective length of every ``res_xhigh_po`` strip in ``design/sizes.toml`` by the body's
   factor ``1 + tc1 (T - tnom) + tc2 (T - tnom)^2``: 1.1720 at -40 °C and 0.8615 at 85 °C. ``R_B``
   goes from 50.17 to 58.787 µm and 43.231 µm, and the threshold string's strips from 55.3 to 64.799 µm
   and 47.65 µm.
#. Render the scaled schematics into ``build/resistor_tc/runs`` and run the ``freq`` and ``current``
   benches through ``signoff sim`` with ``-D schematics=FOLDER``, on the plain and the scaled
   schematics, at the 13 lock corners at -40 and 85 °C (``idd`` at the 10 of them at 3.3 V).

The scaling was checked once against a hand calculation of one 50.17 µm strip at ``tt``
(``tests/test_resistor_tc.py``). The body is 2000 × 50.1108 / 0.271152 = 369.6 kohm, so the scaled strip
must read 63.56 kohm more than the plain one at -40 °C and 51.2 kohm less at 85 °C. ngspice agrees
within 0.5 %. The table is from ``make tempco`` on the schematics of this design, with the ``freq`` and
``current`` benches at their former 10 ns step. It was not rerun at their 50 ns step.

=========== ====== ========= ========= ====== ========= ========= ======
corner      body   f plain   f scaled  change I_DD      I_DD      change
            factor (kHz)     (kHz)     (%)    plain     scaled    (%)
                                              (µA)      (µA)
=========== ====== ========= ========= ====== ========= ========= ======
tt_cold     1.1720 98.01     83.75     -14.5  1.123     0.986     -12.2
tt_hot      0.8615 101.64    117.69    +15.8  1.532     1.750     +14.2
ss_cold     1.1720 97.68     83.32     -14.7  1.094     0.958     -12.4
ss_hot      0.8615 101.23    117.27    +15.8  1.508     1.727     +14.5
ff_cold     1.1720 98.42     84.15     -14.5  1.153     1.016     -11.9
ff_hot      0.8615 101.84    117.99    +15.9  1.554     1.778     +14.4
sf_cold     1.1720 97.77     83.42     -14.7  1.107     0.974     -12.0
sf_hot      0.8615 101.47    117.47    +15.8  1.520     1.743     +14.7
fs_cold     1.1720 98.34     84.05     -14.5  1.138     1.000     -12.1
fs_hot      0.8615 101.67    117.82    +15.9  1.545     1.761     +14.0
ss_cold_2v5 1.1720 97.64     83.26     -14.7  -         -         -
sf_cold_2v5 1.1720 97.67     83.36     -14.7  -         -         -
ff_hot_5v0  0.8615 101.82    117.96    +15.8  -         -         -
=========== ====== ========= ========= ====== ========= ========= ======

Every corner still meets ``freq_range`` (83.3 to 118.0 kHz against 70 to 130) and ``idd`` (at most
1.78 µA against 3), so the study adds nothing to ``signoff/pending``. The margins shrink from 27 to
13.3 kHz at the low end and from 28 to 12.0 kHz at the high end.

By hand, the frequency follows ``1/R`` of the threshold string. The ramp's currents are copies of
``I_B`` and ``vhigh - vlow`` is a copy of ``I_B`` times the string's resistance, so ``I_B`` cancels from
``f = I / (C dV)`` whatever ``R_B`` makes of it. A body 1.172 times as long then gives 1/1.172 = 0.853
of the frequency (-14.7 %), and one 0.8615 times as long 1.161 (+16.1 %). The table's -14.5 to -14.7 %
and +15.8 to +15.9 % lie within 0.3 % of that, since the strips' heads keep their own coefficient. The
current's change of -11.9 to -12.4 % and +14.0 to +14.7 % was not broken down into the cells.

The plain figures stand for the body at ``tnom`` (25 °C), and the benches at 27 °C leave the body 0.5 %
above the kit's value there. The scaling also lengthens the strips' parasitic capacitance and shortens
their voltage coefficient's ``1/leff``, which the kit ties to the drawn length. Neither was separated
from the table.

Faults
------

Each fault of the plan (section Faults) is a ``[[fault]]`` entry in ``signoff/relax_osc.toml``. Signoff
plants its patch from ``tests/faults/`` in a copy of the project, runs its ``build`` there and simulates
the one row item that the entry names. The rows are held on the schematic until the block is laid out,
so each entry names the item ``ROW/schematic``.

======================== ============================= ============================ ==========================
fault                    patch                         must fail                    on the patched schematic
======================== ============================= ============================ ==========================
startup_opened           ``startup_opened.patch``      ``startup_escape/schematic`` 0.020 to 0.32 nA at all 18
                                                                                    corners (120 µA or more)
startup_opened_edge      the same                      ``startup_edge/schematic``   no falling edge in the run
                                                                                    (100 µs) at all 18
timing_cap_shorted       ``timing_cap_shorted.patch``  ``freq_range/schematic``     0 kHz at all 18
timing_cap_shorted_edge  the same                      ``startup_edge/schematic``   no falling edge at all 18
comparator_eighth_supply ``comparator_eighth.patch``   ``supply_slope/schematic``   0.755 %/V against 3, not
                                                                                    caught (0.206 %/V)
comparator_eighth_freq   the same                      ``freq_range/schematic``     100.9 to 105.4 kHz, not
                                                                                    caught (97.9 to 102.3)
======================== ============================= ============================ ==========================

The figures of the last column are from the fault copies of ``signoff run`` in the two-core ``.ci/run``
of commit 27c754f (``build/signoff/relax_osc/faults/NAME/run/report.json``), with the benches at the steps of
the CI budget page. The design's figures are in brackets. At the former 10 ns step the one-eighth cut gave
101.0 to 105.3 kHz against the design's 97.6 to 101.8 kHz.

* ``startup_opened`` opens the drain of the start-up injector ``MS3`` from ``pbias`` in the schematic
  template and leaves out the via to the ``pbias`` bar in the layout generator of ``beta_bias``. The own
  cell test and the bias loop question fail on it too.
* ``timing_cap_shorted`` shorts ``C_T`` with a ``res_xhigh_po`` strip of 0.35 by 1.75 µm (about 13 kohm)
  from ``ramp`` to ``VSS`` in the schematic template of ``timing_ramp``, which holds ``ramp`` within about
  4 mV of ``VSS``. That cell has no layout yet, so the patch has no layout half
  (``abiwake:fault:timing_cap_shorted``). Two metal ties were tried first and failed as faults:
  the freq bench crawled with a 0.1 ohm strip, and with a 9 ohm strip its rails check voided every run
  (design review FT-1).
* ``comparator_eighth`` cuts both input pairs to one eighth of their width (4.0 to 0.5 µm) in
  ``design/sizes.toml``, so the schematic and the layout follow it. It raises the frequency by 3.3 to
  3.5 % and the supply slope by 0.55 %/V, far inside both rows. By hand, the narrower gates take about
  21 of the 24.4 fF that the comparator inputs add to ``ramp`` (section Period against the cell figures),
  2.1 % of ``C``, and the 17 to 34 ns shorter delays (the comparator guide) about 0.5 % of the period;
  the rest was not broken down. The operating-region check was tried as
  the catch on the comparator as ``make characterise`` holds it, both inputs at their thresholds with
  the bias of ``beta_bias``: the cut leaves at least 0.199 V above each saturation voltage (at
  ``fs_cold``, where the design keeps 0.232 V), against the check's 0.1 V. The cut changes no device outside the comparators,
  so no own check catches it, and both entries stay as listed misses (design review FT-2).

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
bench gave 9.9708 µs (100.29 kHz). ``C`` was 997.4 fF of the cell and 24.4 fF of the comparator inputs.

========================================= ======= ====== ====== ====== ====== ====== ======= ==========
basis                                     C (fF)  dV (V) I_up   I_dn   t_dH   t_dL   T (µs)  against
                                                         (nA)   (nA)   (ns)   (ns)           the bench
========================================= ======= ====== ====== ====== ====== ====== ======= ==========
comparator table                          1021.8  0.6996 151.32 157.70 271.2  257.4  10.3138 +3.44 %
schematic comparator at the block's slope 1021.8  0.6996 151.32 157.70 154.8  145.3  9.8568  -1.14 %
the same with the latch's delays to qb    1021.8  0.6996 151.32 157.70 155.9  145.7  9.8599  -1.11 %
========================================= ======= ====== ====== ====== ====== ====== ======= ==========

With the delays of the comparator table, the computed period is 3.4 % long. Nearly all of that is the
comparators' delay, because the table is of the extracted comparator at 0.13 V/µs and the block places
the schematic one at 0.151 V/µs. With that comparator's own delays at the block's slope, the computed
period is 1.1 % short of the bench's, and the latch's delays to ``qb`` (about 1 ns) take only 0.03 % of
that off. The remaining 1.1 % was not broken down further. The formula leaves out the steps that
switching leaves on ``ramp``, 1 to 2 mV at each edge (the timing_ramp guide), and it takes the
comparators' input capacitance at balance, where both sides of each pair conduct. The carried overshoots change the period by 0.2 ns,
because the two currents differ by 4 %. The computed duty is 51.03 % against the bench's 51.26 %.
